* Ramp generator
.subckt ramp vdda iramp ramp_run slope8x en ramp vss

* control gates on vdda
XMI1 enb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u      $ full vdda on every control gate, minimum safe lengths
XMI2 enb en vss vss sg13_hv_nmos w=0.3u l=0.6u
XMI3 runb ramp_run vdda vdda sg13_hv_pmos w=1u l=0.5u    $ wider, drives the reset switch
XMI4 runb ramp_run vss vss sg13_hv_nmos w=0.6u l=0.6u

* Cut the 8x leg only while en is high and slope8x low. In power-down its
* source switch stays on, so no node floats between two cut devices, and
* the parked mirror gate turns the leg off.
XMI5 slowp enb vdda vdda sg13_hv_pmos w=1u l=0.5u    $ nor of enb and slope8x
XMI6 slow slope8x slowp vdda sg13_hv_pmos w=1u l=0.5u
XMI7 slow enb vss vss sg13_hv_nmos w=0.3u l=0.6u
XMI8 slow slope8x vss vss sg13_hv_nmos w=0.3u l=0.6u

* reference diode, 1 uA drawn by colbias
XMSD sd vss vdda vdda sg13_hv_pmos w=1u l=0.5u m=4    $ always on, matches the 8x leg's switch
XMD iramp iramp sd vdda sg13_hv_pmos w=2u l=8u m=4    $ four 0.25 uA units, long L for output resistance and 1/f
XMU iramp en vdda vdda sg13_hv_pmos w=0.3u l=0.5u     $ parks the mirror gates at vdda in power-down

* cascode bias referred to vss
XMSB sb vss vdda vdda sg13_hv_pmos w=1u l=0.5u
XMB n1 iramp sb vdda sg13_hv_pmos w=2u l=8u           $ one unit, 0.25 uA
XMK1 n1 n1 vss vss sg13_hv_nmos w=1u l=4u              $ cascode gate near 0.6 to 0.8 V

* 1x leg, six units for 1.5 uA
XMS1 s1 vss vdda vdda sg13_hv_pmos w=1u l=0.5u m=6
XMC1 c1 iramp s1 vdda sg13_hv_pmos w=2u l=8u m=6      $ same unit as the diode, 6:4 of 1 uA
XMA1 ramp n1 c1 vdda sg13_hv_pmos w=2u l=2u m=6        $ cascode, gain near 100 keeps the current flat

* 8x legs, 42 units more
XMS8 s8 slow vdda vdda sg13_hv_pmos w=1u l=0.5u m=42
XMC8 c8 iramp s8 vdda sg13_hv_pmos w=2u l=8u m=42     $ same units and density as the 1x leg, so the ratio is exact
XMA8 ramp n1 c8 vdda sg13_hv_pmos w=2u l=2u m=42

* Stop. The pmos takes the whole leg current once the ramp reaches nv plus
* its threshold, near 1.0 V at ff and 85 C, so a ramp left running holds
* there however long the clock stops. Its own well sits on the ramp, because
* a well at vdda would raise the stop by about 0.6 V through body effect.
* nv comes from its own narrow diode.
XMSV sv vss vdda vdda sg13_hv_pmos w=1u l=0.5u
XMBV nv iramp sv vdda sg13_hv_pmos w=2u l=8u          $ one unit, 0.25 uA
XMKV nv nv vss vss sg13_hv_nmos w=1u l=2u             $ narrow, so the stop clears the 1x convert's end at ff
XMV ramp nv vss ramp sg13_hv_pmos w=80u l=0.5u ng=8

* reset switch
XMR ramp runb vss vss sg13_hv_nmos w=4u l=0.6u         $ 1 kOhm holds the 12 uA of 8x within 12 mV of vss

* Integrating cap. The bank's C2 load is nonlinear, as each comparator's x
* moves and decides, so it is diluted in 21 pF to keep the INL small.
XCR1 ramp vss cap_cmim w=59.5u l=59.5u
XCR2 ramp vss cap_cmim w=59.5u l=59.5u
XCR3 ramp vss cap_cmim w=59.5u l=59.5u
XCR4 ramp vss cap_cmim w=59.5u l=59.5u

.ends ramp
