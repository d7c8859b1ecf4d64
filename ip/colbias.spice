* Bank bias
.subckt colbias vdda iref en vbn iramp vss

* enable inverter
XMI1 enb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u     $ full vdda on the gates, minimum safe lengths
XMI2 enb en vss vss sg13_hv_nmos w=0.3u l=0.6u

* reference diode
XMS1 iref en vbn vss sg13_hv_nmos w=2u l=0.6u        $ cut of the reference branch
XMR vbn vbn vss vss sg13_hv_nmos w=4u l=4u           $ the unit that every sink copies
XMP vbn enb vss vss sg13_hv_nmos w=0.5u l=0.6u       $ parks vbn at vss in power-down

* ramp current, one unit
XMS2 iramp en ira vss sg13_hv_nmos w=2u l=0.6u       $ cut of the ramp branch
XMM ira vbn vss vss sg13_hv_nmos w=4u l=4u           $ the same unit, 1 uA

* Kick vbn towards its level when en rises. The 1 uA reference alone needs
* over 2 us to charge the gates of the bank's 80 sink units.
XMK1 kick enb vdda vdda sg13_hv_pmos w=1u l=0.5u     $ fast rise gives the kick
XMK2 kick enb vss vss sg13_hv_nmos w=0.3u l=20u       $ slow fall keeps vbn from being kicked below vss
XCK kick vbn cap_cmim w=21u l=21u                     $ about 0.65 pF against some 3 pF of sink gates

.ends colbias
