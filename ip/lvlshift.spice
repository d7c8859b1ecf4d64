* Level shifter to vdda
.subckt lvlshift vdd vdda in out vss

* input inverter on vdd
XMI1 inb in vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ minimum lv, drives one pull-down
XMI2 inb in vss vss sg13_lv_nmos w=0.4u l=0.13u

* pull-downs
XMN1 a in vss vss sg13_hv_nmos w=4u l=0.6u        $ wide, writes down to 0.85 V of vdd at ss, cold
XMN2 b inb vss vss sg13_hv_nmos w=4u l=0.6u

* cross-coupled loads
XMP1 a b vdda vdda sg13_hv_pmos w=0.3u l=3u       $ weak, so the pull-downs win the write
XMP2 b a vdda vdda sg13_hv_pmos w=0.3u l=3u

* Hold b low while a is high. With vdd absent both pull-downs are off, so
* this one-sided device and the two caps make the latch come up with b low.
XMN3 b a vss vss sg13_hv_nmos w=0.3u l=4u         $ long, so the write of b high wins easily
XCA a vdda cap_cmim w=3u l=3u                     $ 13 fF, lifts a with vdda at power-up
XCB b vss cap_cmim w=3u l=3u                      $ 13 fF, holds b down at power-up

* Release the latch when vdd is lost. g keeps the input's high level through
* a diode after vdd has gone, so the release device, whose source is vdd, then
* turns on and pulls b down. While vdd is up its gate sits below its source.
XMG1 g g in g sg13_lv_pmos w=2u l=0.3u             $ diode, own well so g cannot leak into vdd
XMG2 g inb vss vss sg13_hv_nmos w=0.3u l=0.6u       $ empties g while the input is low, hv for low leakage
XCG g vss cap_cmim w=8u l=8u                      $ 96 fF, so neither b nor the falling vdd drags g
XMN4 b g vdd vss sg13_hv_nmos w=10u l=0.6u        $ release device, wide for the slow corner

* output buffer from b
XMO1 c b vdda vdda sg13_hv_pmos w=0.5u l=0.5u     $ full vdda on every gate here, minimum safe lengths
XMO2 c b vss vss sg13_hv_nmos w=0.3u l=0.6u
XMO3 out c vdda vdda sg13_hv_pmos w=1u l=0.5u
XMO4 out c vss vss sg13_hv_nmos w=0.6u l=0.6u

.ends lvlshift
