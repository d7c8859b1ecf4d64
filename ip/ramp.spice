* Ramp generator
.subckt ramp vdda iramp ramp_run slope8x en ramp vss

* control gates on vdda
XMI1 enb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u      $ full vdda on every control gate, minimum safe lengths
XMI2 enb en vss vss sg13_hv_nmos w=0.3u l=0.6u
XMI3 runb ramp_run vdda vdda sg13_hv_pmos w=1u l=0.5u    $ wider, drives the reset switch
XMI4 runb ramp_run vss vss sg13_hv_nmos w=0.6u l=0.6u
XMI5 fastb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u    $ nand of en and slope8x
XMI6 fastb slope8x vdda vdda sg13_hv_pmos w=0.5u l=0.5u
XMI7 fastb en fastn vss sg13_hv_nmos w=0.6u l=0.6u
XMI8 fastn slope8x vss vss sg13_hv_nmos w=0.6u l=0.6u

* reference diode, 1 uA drawn by colbias
XMSD sd enb vdda vdda sg13_hv_pmos w=1u l=0.5u m=4    $ one source switch per unit, as in the legs
XMD iramp iramp sd vdda sg13_hv_pmos w=2u l=8u m=4    $ four 0.25 uA units, long L for output resistance and 1/f
XMU iramp en vdda vdda sg13_hv_pmos w=0.3u l=0.5u     $ parks the mirror gates at vdda in power-down

* cascode and clamp bias referred to vss
XMSB sb enb vdda vdda sg13_hv_pmos w=1u l=0.5u
XMB n3 iramp sb vdda sg13_hv_pmos w=2u l=8u           $ one unit, 0.25 uA into the stack
XMK3 n3 n3 n2 vss sg13_hv_nmos w=1u l=4u              $ three equal diodes put the clamp gate near 2.4 to 2.9 V
XMK2 n2 n2 n1 vss sg13_hv_nmos w=1u l=4u
XMK1 n1 n1 vss vss sg13_hv_nmos w=1u l=4u              $ cascode gate near 0.7 V ends compliance near 1.6 V

* 1x leg, five units for 1.25 uA
XMS1 s1 enb vdda vdda sg13_hv_pmos w=1u l=0.5u m=5
XMC1 c1 iramp s1 vdda sg13_hv_pmos w=2u l=8u m=5      $ same unit as the diode, 5:4 of 1 uA
XMA1 d n1 c1 vdda sg13_hv_pmos w=2u l=2u m=5           $ cascode, gain near 100 keeps the current flat

* 8x legs, 35 units more
XMS8 s8 fastb vdda vdda sg13_hv_pmos w=1u l=0.5u m=35
XMC8 c8 iramp s8 vdda sg13_hv_pmos w=2u l=8u m=35     $ same units and density as the 1x leg, so the ratio is exact
XMA8 d n1 c8 vdda sg13_hv_pmos w=2u l=2u m=35

* Clamp the output below its gate at n3. It conducts in triode over the
* ramp's range and cuts the current as a runaway ramp nears 1.6 V.
XMQ d n3 ramp vss sg13_hv_nmos w=2u l=2u               $ sets the stop, 1.60 V at ff and 85 C

* reset switch
XMR ramp runb vss vss sg13_hv_nmos w=4u l=0.6u         $ 1 kOhm holds the 10 uA of 8x within 10 mV of vss

* Integrating cap. The bank's C2 load is nonlinear, as each comparator's x
* moves and decides, so it is diluted in 22 pF to keep the INL small.
XCR1 ramp vss cap_cmim w=60.7u l=60.7u
XCR2 ramp vss cap_cmim w=60.7u l=60.7u
XCR3 ramp vss cap_cmim w=60.7u l=60.7u
XCR4 ramp vss cap_cmim w=60.7u l=60.7u

.ends ramp
