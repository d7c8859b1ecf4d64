* Row line driver
.subckt rowdriver vdda in out vss

* input inverter
XMI1 inb in vdda vdda sg13_hv_pmos w=1u l=0.5u       $ full vdda on every gate here, minimum safe lengths
XMI2 inb in vss vss sg13_hv_nmos w=0.6u l=0.6u

* Pull gpd down with a pmos whose gate is the input itself. The input's fall
* reaches gpd first and pulls it down, where an inverter's rising input would
* kick gpd above vdda and, through the pre-pull-down, lift the row line.
XMG3 gpd in vss vdda sg13_hv_pmos w=1u l=0.5u        $ takes gpd to about 1 V, enough to turn on the pre-pull-down
XMG1 gpd inb vdda vdda sg13_hv_pmos w=0.5u l=0.5u    $ narrow, little kick while gpd falls, still high long before pu falls
XMG2 gpd inb vss vss sg13_hv_nmos w=0.3u l=0.6u      $ finishes gpd to vss

* Delay the input through a resistor, so no node floats between a switch and
* a starving device. Starved inverters kicked such nodes 0.3 V past the rails.
XMD1 early inb vdda vdda sg13_hv_pmos w=0.5u l=0.5u
XMD2 early inb vss vss sg13_hv_nmos w=0.3u l=0.6u
XRD early late vss rhigh w=0.5u l=31u               $ about 100 kOhm, pull-up off 1.8 to 3.4 ns after the pre-pull-down is on
XCD late vss cap_cmim w=2u l=2u                     $ about 6 fF
XME1 lateb late vdda vdda sg13_hv_pmos w=1u l=0.5u
XME2 lateb late vss vss sg13_hv_nmos w=0.6u l=0.6u

* Non-overlap latch. pu (pull-up off when high) rises only once late has
* fallen, and falls only once the pull-down is off. neb turns the pull-down
* on only once pu is high.
XMA1 pu late vdda vdda sg13_hv_pmos w=1u l=0.5u
XMA2 pu neb vdda vdda sg13_hv_pmos w=1u l=0.5u
XMA3 pu late na vss sg13_hv_nmos w=1.2u l=0.6u       $ wider for the stack of two
XMA4 na neb vss vss sg13_hv_nmos w=1.2u l=0.6u
XMB1 neb lateb vdda vdda sg13_hv_pmos w=1u l=0.5u
XMB2 neb pu vdda vdda sg13_hv_pmos w=1u l=0.5u
XMB3 neb lateb nb vss sg13_hv_nmos w=1.2u l=0.6u
XMB4 nb pu vss vss sg13_hv_nmos w=1.2u l=0.6u
XMC1 gn neb vdda vdda sg13_hv_pmos w=2u l=0.5u       $ drives the 8 um pull-down's gate
XMC2 gn neb vss vss sg13_hv_nmos w=1u l=0.6u

* Output. On a falling edge the pre-pull-down turns on while the pull-up is
* still fully on, so the line is some 70 mV below vdda before the pull-up's
* gate rises, and the pull-down follows. The line rises through the pull-up
* alone.
XMPU out pu vdda vdda sg13_hv_pmos w=8u l=0.5u       $ far end of the select line at 90 % within 32 ns of the input
XMPD out gpd vss vdda sg13_hv_pmos w=1u l=0.5u       $ pre-pull-down, its gate falls, so it only kicks the line down
XMN out gn vss vss sg13_hv_nmos w=8u l=0.6u          $ far end of the select line at 50 % within 10 ns of the input

* Hold the high level below vdda. About 2.5 uA through the pull-up keeps the
* line near 1.8 mV below vdda at every corner, so what the driver's inputs
* still couple onto it, some 0.3 uV, stays under vdda. It draws nothing while
* the line is low, in power-down too.
XMK out out vss vss sg13_hv_nmos w=0.3u l=40u        $ long, a few uA at full vdda

.ends rowdriver
