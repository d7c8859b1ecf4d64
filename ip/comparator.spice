* Auto-zeroed column comparator
.subckt comparator vdd col ramp az en ibp out vss

* control inverters and az gate
XMI1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMI2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI3 azn1 az vdd vdd sg13_lv_pmos w=1u l=0.13u        $ nor: az closed while en is low
XMI4 azb enb azn1 vdd sg13_lv_pmos w=1u l=0.13u
XMI5 azb az vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI6 azb enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI7 azp azb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI8 azp azb vss vss sg13_lv_nmos w=0.5u l=0.13u

* summing node and hold cap
XC1 x col cap_cmim w=16.3u l=16.3u                     $ 400 fF column branch
XC2 x ramp cap_cmim w=16.3u l=16.3u                    $ 400 fF ramp branch
XCY y vss cap_cmim w=51.6u l=51.6u                     $ 4 pF hold keeps kT/C of y small

* bias reference
XMB0 pb pb vdd vdd sg13_lv_pmos w=5u l=2u ng=5          $ 2 uA reference, five 0.4 uA units
XMB1 pb en ibp vss sg13_lv_nmos w=2u l=0.5u             $ cut of the ibp branch
XMB2 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u           $ parks mirror gates at vdd in power-down
XMB3 nr pb vdd vdd sg13_lv_pmos w=5u l=2u ng=5          $ 2 uA into the nmos reference
XMB4 nr en nb vss sg13_lv_nmos w=2u l=0.5u              $ cut of the nmos reference
XMB5 nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2          $ 2 uA nmos reference, two units
XMB6 nb enb vss vss sg13_lv_nmos w=0.5u l=0.5u          $ parks tail gates at vss in power-down
XMB7 nr enb vss vss sg13_lv_nmos w=0.3u l=0.5u          $ holds the cut stack's midpoint in power-down

* preamplifier
XMT1 tail en tailc vss sg13_lv_nmos w=2u l=1u           $ narrow cut, 14 mV at ss and little leakage in power-down
XMT2 tailc nb vss vss sg13_lv_nmos w=16u l=1u ng=8      $ 8 uA tail, eight units
XMT3 tailc enb vss vss sg13_lv_nmos w=0.3u l=0.5u       $ holds the cut stack's midpoint in power-down
XMN1 d1 x tail vss sg13_lv_nmos w=12u l=1u ng=4         $ weak inversion for gm, area for matching
XMN2 d2 y tail vss sg13_lv_nmos w=12u l=1u ng=4
XML1 d1 d1 vdd vdd sg13_lv_pmos w=2u l=4u               $ strong inversion diode, low gm for gain 8
XML2 d2 d2 vdd vdd sg13_lv_pmos w=2u l=4u
XMS1 d1 pb vdd vdd sg13_lv_pmos w=8u l=2u ng=8          $ 3.2 uA bleeder, eight units
XMS2 d2 pb vdd vdd sg13_lv_pmos w=8u l=2u ng=8
XMU1 d1 en vdd vdd sg13_lv_pmos w=0.3u l=0.5u           $ holds the loads off in power-down
XMU2 d2 en vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XCP1 d1 vss cap_cmim w=12u l=12u                        $ output pole near 5 MHz limits noise
XCP2 d2 vss cap_cmim w=12u l=12u

* Auto-zero switches, each split in two. While az is open the midpoint is
* tied to the tail, so the half next to x or y sees a reverse gate bias on
* both devices and the drain's leakage goes into the tail instead.
XRZ1 d1 z1 vss rhigh w=0.5u l=40u                       $ slows the az loop at x for phase margin
XSN1 z1 azp m1 vss sg13_lv_nmos w=2u l=0.13u            $ outer half, wide since its charge never reaches x
XSP1 z1 azb m1 vdd sg13_lv_pmos w=2u l=0.13u
XSN3 m1 azp x vss sg13_lv_nmos w=1u l=0.13u             $ inner half, sized for 0.53 V at ss and -20 C
XSP3 m1 azb x vdd sg13_lv_pmos w=1u l=0.13u
XST1 m1 azb tail vss sg13_lv_nmos w=1u l=0.13u          $ midpoint tie
XDN1 x azb x vss sg13_lv_nmos w=0.5u l=0.13u
XDP1 x azp x vdd sg13_lv_pmos w=0.5u l=0.13u
XRZ2 d2 z2 vss rhigh w=0.5u l=10u                       $ the hold cap at y needs less
XSN2 z2 azp m2 vss sg13_lv_nmos w=2u l=0.13u
XSP2 z2 azb m2 vdd sg13_lv_pmos w=2u l=0.13u
XSN4 m2 azp y vss sg13_lv_nmos w=1u l=0.13u
XSP4 m2 azb y vdd sg13_lv_pmos w=1u l=0.13u
XST2 m2 azb tail vss sg13_lv_nmos w=1u l=0.13u
XDN3 y azb y vss sg13_lv_nmos w=0.5u l=0.13u
XDP3 y azp y vdd sg13_lv_pmos w=0.5u l=0.13u

* decision stage
XMM1 v1 d1 vdd vdd sg13_lv_pmos w=2u l=4u               $ 1:1 copy of the diode current, area for matching
XMM2 v2 d2 vdd vdd sg13_lv_pmos w=2u l=4u
XMO1 v1 v1 ds vss sg13_lv_nmos w=1.2u l=16u             $ strong inversion, area for matching
XMO2 v2 v2 ds vss sg13_lv_nmos w=1.2u l=16u
XMH1 v1 v2 ds vss sg13_lv_nmos w=1.23u l=16u            $ 2.5 % stronger than the diodes sets hysteresis
XMH2 v2 v1 ds vss sg13_lv_nmos w=1.23u l=16u
XMD1 ds en vss vss sg13_lv_nmos w=2u l=0.5u             $ cut of the decision stage
XMP1 v1 enb vss vss sg13_lv_nmos w=0.3u l=0.5u          $ clears the latch in power-down
XMP2 v2 enb vss vss sg13_lv_nmos w=0.3u l=0.5u

* differential to single-ended stage
XMA1 o1 v1 ta vss sg13_lv_nmos w=1u l=1u
XMA2 o2 v2 ta vss sg13_lv_nmos w=1u l=1u
XMA3 o2 o2 vdd vdd sg13_lv_pmos w=1u l=0.5u
XMA4 o1 o2 vdd vdd sg13_lv_pmos w=1u l=0.5u
XMA5 ta en tac vss sg13_lv_nmos w=1u l=0.5u             $ cut of the post-amplifier
XMA6 tac nb vss vss sg13_lv_nmos w=1u l=1u              $ 1 uA, half a unit
XMA8 tac enb vss vss sg13_lv_nmos w=0.3u l=0.5u         $ holds the cut stack's midpoint in power-down
XMA7 o1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ holds out low in power-down

* output inverter
XMX1 out o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMX2 out o1 vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
