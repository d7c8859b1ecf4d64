* Bank bias
.subckt colbias vdda iref en vbn iramp vss

* enable inverter
XMI1 enb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u     $ full vdda on the gates, minimum safe lengths
XMI2 enb en vss vss sg13_hv_nmos w=0.3u l=0.6u

* reference diode
XMS1 iref en r vss sg13_hv_nmos w=2u l=0.6u          $ cut of the reference branch
XMR r r vss vss sg13_hv_nmos w=4u l=4u               $ the unit that every sink copies
XMPR r enb vss vss sg13_hv_nmos w=0.5u l=0.6u        $ parks r at vss in power-down

* Copy the reference twice into vbn through a pmos mirror. The bank's sink
* gates hang on vbn, some 80 units, and a lone 1 uA diode took about 2.7 us
* after iref arrived to settle them within 1 %. With twice the current and
* two diodes in parallel vbn settles within 1 % in 1.7 us. Four times
* settled in 1.2 us but cost 26 uW, all of it in the column's power row.
XMN1 p r vss vss sg13_hv_nmos w=4u l=4u
XMN2 p r vss vss sg13_hv_nmos w=4u l=4u
XMPD p p vdda vdda sg13_hv_pmos w=4u l=2u            $ 2 uA diode
XMPU p en vdda vdda sg13_hv_pmos w=0.5u l=0.5u       $ parks the mirror gates at vdda in power-down
XMPM vbn p vdda vdda sg13_hv_pmos w=4u l=2u          $ 2 uA into vbn

* vbn diode, two units
XMV1 vbn vbn vss vss sg13_hv_nmos w=4u l=4u
XMV2 vbn vbn vss vss sg13_hv_nmos w=4u l=4u
XMP vbn enb vss vss sg13_hv_nmos w=0.5u l=0.6u       $ parks vbn at vss in power-down

* ramp current, one unit
XMS2 iramp en ira vss sg13_hv_nmos w=2u l=0.6u       $ cut of the ramp branch
XMM ira vbn vss vss sg13_hv_nmos w=4u l=4u           $ the same unit, 1 uA

* Kick vbn towards its level when en rises, for a reference that arrives
* early. One that arrives late finds vbn drained again, and the mirror then
* does the work. The kick lasts until kd rises, about 100 ns at tt, and the
* kick node is then tied to vbn. The capacitor is left with no charge and no
* supply on it, because a kick node held at vdda passed some 18 % of every
* fast vdda disturbance to vbn and with it to every sink of the bank. While
* kd rises, XMKS conducts before XMK3 is off, which adds a short charging
* current into vbn.
XMK3 mid kd vdda vdda sg13_hv_pmos w=1u l=0.5u       $ supply side of the kick path, off once kd is high
XMK1 kick enb mid vdda sg13_hv_pmos w=1u l=0.5u      $ fast rise gives the kick
XMKS kick kd vbn vss sg13_hv_nmos w=0.5u l=0.6u      $ ties the kick node to vbn after the kick
XMK2 kick enb vss vss sg13_hv_nmos w=0.3u l=20u       $ slow fall keeps vbn from being kicked below vss
XCK kick vbn cap_cmim w=21u l=21u                     $ about 0.65 pF against some 3 pF of sink gates

* kick timer
XMD1 kd enb vdda vdda sg13_hv_pmos w=0.3u l=10u      $ weak pull-up sets the kick's length with XCD
XMD2 kd enb vss vss sg13_hv_nmos w=0.3u l=0.6u       $ clears the timer at once when en falls
XCD kd vss cap_cmim w=8u l=8u                         $ about 0.1 pF, large against XMD1's gate so kd barely dips as enb falls

.ends colbias
