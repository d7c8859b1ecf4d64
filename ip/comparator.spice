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
XMI8 azp azb vss vss sg13_lv_nmos w=0.6u l=0.13u

* summing node and hold cap
XC1 x col cap_cmim w=16.3u l=16.3u                     $ 400 fF column branch
XC2 x ramp cap_cmim w=16.3u l=16.3u                    $ 400 fF ramp branch
XCY y vss cap_cmim w=51.6u l=51.6u                     $ 4 pF hold keeps kT/C of y small

* bias reference from the column's ibp leg
XMB0 pr pr vdd vdd sg13_lv_pmos w=5u l=2u ng=5          $ 2 uA reference, five 0.4 uA units
XMB1 pr en ibp vss sg13_lv_nmos w=2u l=0.5u             $ cut of the ibp branch
XMB2 pr en vdd vdd sg13_lv_pmos w=0.5u l=0.5u           $ parks mirror gates at vdd in power-down
XMB3 nr pr vdd vdd sg13_lv_pmos w=5u l=2u ng=5          $ 2 uA into the nmos reference
XMB4 nr en nb vss sg13_lv_nmos w=2u l=0.5u              $ cut of the nmos reference
XMB5 nb nb vss vss sg13_lv_nmos w=8u l=4u ng=2          $ two 1 uA units, moderate inversion for a steady copy
XMB6 nb enb vss vss sg13_lv_nmos w=0.5u l=0.5u          $ parks tail gates at vss, which cuts every tail
XMB7 nr enb vss vss sg13_lv_nmos w=0.3u l=0.5u          $ holds the cut stack's midpoint in power-down

* Bleeder bias from a replica of the preamplifier's tail and input device.
* The tail's drain sits 0.09 to 0.5 V above vss over the corners, so its copy
* of nb moves by 15 %. The replica sees the same drain voltage, and the
* bleeders, set at 40 % of its current, move with the tail.
XMR1 rt nb vss vss sg13_lv_nmos w=8u l=4u ng=2          $ one sixth of the tail
XMR2 pb y rt vss sg13_lv_nmos w=2.7u l=1.2u             $ one third of an input device
XMR3 pb pb vdd vdd sg13_lv_pmos w=5u l=2u ng=5          $ bleeder reference, five units
XMR4 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u           $ parks the bleeder gates at vdd in power-down
XMR5 rt enb vss vss sg13_lv_nmos w=0.3u l=0.5u          $ holds the replica's source in power-down

* preamplifier
XMT2 tail nb vss vss sg13_lv_nmos w=48u l=4u ng=12      $ 12 uA tail, twelve units of the reference
XMT3 tail enb vss vss sg13_lv_nmos w=0.3u l=0.5u        $ holds the tail in power-down
XMN1 d1 x tail vss sg13_lv_nmos w=8u l=1.2u ng=4        $ weak inversion, narrow against gate-drain leakage, long for matching
XMN2 d2 y tail vss sg13_lv_nmos w=8u l=1.2u ng=4
XMK vl enb vdd vdd sg13_lv_pmos w=4u l=0.3u             $ cut of the loads and mirrors, 5 mV at ss
XMV vl enb vss vss sg13_lv_nmos w=0.3u l=0.5u           $ holds the cut loads' sources low in power-down
XML1 d1 d1 vl vdd sg13_lv_pmos w=2u l=4u                $ strong inversion diode, low gm for gain 8
XML2 d2 d2 vl vdd sg13_lv_pmos w=2u l=4u
XMS1 d1 pb vdd vdd sg13_lv_pmos w=12u l=2u ng=12        $ 4.8 uA bleeder, twelve units
XMS2 d2 pb vdd vdd sg13_lv_pmos w=12u l=2u ng=12
XMU1 d1 enb vss vss sg13_lv_nmos w=0.3u l=0.5u          $ parks d1, and x through az, at vss in power-down
XMU2 d2 enb vss vss sg13_lv_nmos w=0.3u l=0.5u
XCP1 d1 vss cap_cmim w=13u l=13u                        $ output pole near 5 MHz limits noise
XCP2 d2 vss cap_cmim w=13u l=13u

* Auto-zero switches, each split in two. While az is open the midpoint is
* tied to the tail, so the half next to x or y sees a reverse gate bias on
* both devices and the drain's leakage goes into the tail instead.
XRZ1 d1 z1 vss rhigh w=0.5u l=40u                       $ slows the az loop at x for phase margin
XSN1 z1 azp m1 vss sg13_lv_nmos w=2u l=0.13u            $ outer half, wide since its charge never reaches x
XSP1 z1 azb m1 vdd sg13_lv_pmos w=2u l=0.13u
XSN3 m1 azp x vss sg13_lv_nmos w=1u l=0.13u             $ inner half, sized for 0.5 V at ss and -20 C
XSP3 m1 azb x vdd sg13_lv_pmos w=1u l=0.13u
XST1 m1 azb tail vss sg13_lv_nmos w=1u l=0.13u          $ midpoint tie
XDN1 x azb x vss sg13_lv_nmos w=0.5u l=0.13u
XDP1 x azp x vdd sg13_lv_pmos w=0.3u l=0.13u             $ set on the extracted core to centre the offset at tt
XRZ2 d2 z2 vss rhigh w=0.5u l=10u                       $ the hold cap at y needs less
XSN2 z2 azp m2 vss sg13_lv_nmos w=2u l=0.13u
XSP2 z2 azb m2 vdd sg13_lv_pmos w=2u l=0.13u
XSN4 m2 azp y vss sg13_lv_nmos w=1u l=0.13u
XSP4 m2 azb y vdd sg13_lv_pmos w=1u l=0.13u
XST2 m2 azb tail vss sg13_lv_nmos w=1u l=0.13u
XDN3 y azb y vss sg13_lv_nmos w=0.5u l=0.13u
XDP3 y azp y vdd sg13_lv_pmos w=0.5u l=0.13u

* decision stage
XMM1 v1 d1 vl vdd sg13_lv_pmos w=4u l=4u ng=2           $ 2:1 copy of the diode current, area for matching
XMM2 v2 d2 vl vdd sg13_lv_pmos w=4u l=4u ng=2
XMO1 v1 v1 ds vss sg13_lv_nmos w=2.4u l=8u              $ strong inversion, a quarter of the old length at equal area
XMO2 v2 v2 ds vss sg13_lv_nmos w=2.4u l=8u
XMH1 v1 v2 ds vss sg13_lv_nmos w=2.55u l=8u             $ 6 % stronger than the diodes, hysteresis kept at ff and 85 C
XMH2 v2 v1 ds vss sg13_lv_nmos w=2.55u l=8u
XMD1 ds en vss vss sg13_lv_nmos w=2u l=0.5u             $ cut of the decision stage
XMP1 v1 enb vss vss sg13_lv_nmos w=0.3u l=0.5u          $ clears the latch in power-down
XMP2 v2 enb vss vss sg13_lv_nmos w=0.3u l=0.5u

* differential to single-ended stage
XMA1 o1 v1 ta vss sg13_lv_nmos w=1u l=1u
XMA2 o2 v2 ta vss sg13_lv_nmos w=1u l=1u
XMA3 o2 o2 vdd vdd sg13_lv_pmos w=1u l=0.5u
XMA4 o1 o2 vdd vdd sg13_lv_pmos w=1u l=0.5u
XMA5 ta en tac vss sg13_lv_nmos w=1u l=0.5u             $ cut of the post-amplifier
XMA6 tac nb vss vss sg13_lv_nmos w=8u l=4u ng=2         $ 2 uA, two units of the reference
XMA8 tac enb vss vss sg13_lv_nmos w=0.3u l=0.5u         $ holds the cut stack's midpoint in power-down
XMA7 o1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ holds out low in power-down

* output inverter
XMX1 out o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMX2 out o1 vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
