* Auto-zeroed column comparator
.subckt comparator vdd col ramp az en ibp out vss

* enable inverter
XMI1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMI2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* az request, closed while en is low
XMI3 azn1 az vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI4 azo enb azn1 vdd sg13_lv_pmos w=1u l=0.13u
XMI5 azo az vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI6 azo enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI9 azc azo vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMI10 azc azo vss vss sg13_lv_nmos w=0.3u l=0.13u

* Break-before-make phases. The midpoint ties close only once azp has
* fallen, so the switches next to x and y are open by then, and the switches
* close only once the ties have opened.
XMJ1 azt1 azc vdd vdd sg13_lv_pmos w=1u l=0.13u        $ tie phase, nor of azc and azp
XMJ2 azt azp azt1 vdd sg13_lv_pmos w=1u l=0.13u
XMJ3 azt azc vss vss sg13_lv_nmos w=0.3u l=0.13u
XMJ4 azt azp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMJ5 azx1 azo vdd vdd sg13_lv_pmos w=1u l=0.13u        $ switch phase, nor of azo and azt
XMJ6 azx azt azx1 vdd sg13_lv_pmos w=1u l=0.13u
XMJ7 azx azo vss vss sg13_lv_nmos w=0.3u l=0.13u
XMJ8 azx azt vss vss sg13_lv_nmos w=0.3u l=0.13u

* switch drivers
XMI7 azb azx vdd vdd sg13_lv_pmos w=3u l=0.13u         $ sized for the drawn azb wire, so extraction leaves the offset
XMI8 azb azx vss vss sg13_lv_nmos w=1.8u l=0.13u
XMI11 azp azb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMI12 azp azb vss vss sg13_lv_nmos w=1.8u l=0.13u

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
* The tail's drain sits 0.1 to 0.5 V above vss over the corners, so its copy
* of nb moves by 15 %. The replica sees the same drain voltage, and the
* bleeders, set at 2.6 times its current, move with the tail.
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
XMK vl enb vdd vdd sg13_lv_pmos w=4u l=0.3u             $ cut of the preamplifier's and post-amplifier's loads
XMV vl enb vss vss sg13_lv_nmos w=0.3u l=0.5u           $ holds the cut loads' sources low in power-down
XMS1 d1 pb vdd vdd sg13_lv_pmos w=13u l=2u ng=13        $ 5.2 uA bleeder, 87 % of the branch
XMS2 d2 pb vdd vdd sg13_lv_pmos w=13u l=2u ng=13
XML1 d1 d1 vl vdd sg13_lv_pmos w=1u l=6u                $ long diode, shares the last 0.8 uA with the cross pair
XML2 d2 d2 vl vdd sg13_lv_pmos w=1u l=6u

* Cross-coupled loads cancel three quarters of the diodes' conductance, so
* the input devices' own output conductance sets a gain of about 20. The
* preamplifier stays far from latching because that conductance is larger
* than the diodes' remaining quarter at every corner.
XMC1 d1 d2 vl vdd sg13_lv_pmos w=0.75u l=6u
XMC2 d2 d1 vl vdd sg13_lv_pmos w=0.75u l=6u
XMU1 d1 enb vss vss sg13_lv_nmos w=0.3u l=0.5u          $ parks d1, and x through az, at vss in power-down
XMU2 d2 enb vss vss sg13_lv_nmos w=0.3u l=0.5u
XCP1 d1 vss cap_cmim w=3u l=3u                          $ trims the output pole, which the mirror and load gates mostly set
XCP2 d2 vss cap_cmim w=3u l=3u

* Auto-zero switches, each split in two. While az is open the midpoint is
* tied to the tail, so the half next to x or y sees a reverse gate bias on
* both devices and the drain's leakage goes into the tail instead. The y side
* is the x side at twice the width and half the resistance, which balances
* the step that opening az leaves on x and y at every corner.
XRZ1 d1 z1 vss rhigh w=0.5u l=10u                       $ keeps the az loop's pole at x above the one at d1
XSN1 z1 azp m1 vss sg13_lv_nmos w=2u l=0.13u            $ outer half, wide since its charge never reaches x
XSP1 z1 azb m1 vdd sg13_lv_pmos w=2u l=0.13u
XSN3 m1 azp x vss sg13_lv_nmos w=1u l=0.13u             $ inner half, sized for 0.5 V at ss and -20 C
XSP3 m1 azb x vdd sg13_lv_pmos w=1u l=0.13u
XST1 m1 azt tail vss sg13_lv_nmos w=1u l=0.13u          $ midpoint tie
XDN1 x azb x vss sg13_lv_nmos w=0.5u l=0.13u            $ half-size dummies
XDP1 x azp x vdd sg13_lv_pmos w=0.5u l=0.13u
XRZ2 d2 z2 vss rhigh w=0.5u l=5u
XSN2 z2 azp m2 vss sg13_lv_nmos w=4u l=0.13u
XSP2 z2 azb m2 vdd sg13_lv_pmos w=4u l=0.13u
XSN4 m2 azp y vss sg13_lv_nmos w=2u l=0.13u
XSP4 m2 azb y vdd sg13_lv_pmos w=2u l=0.13u
XST2 m2 azt tail vss sg13_lv_nmos w=2u l=0.13u
XDN3 y azb y vss sg13_lv_nmos w=1u l=0.13u
XDP3 y azp y vdd sg13_lv_pmos w=1u l=0.13u

* Decision stage. A pmos pair on a fixed tail steers its current between the
* two sides, so the stage draws the same while it waits as once it has decided.
XMW vw pr vdd vdd sg13_lv_pmos w=24u l=2u ng=24         $ 9.6 uA, 24 units of the reference, so the drawn wiring adds little delay
XMM1 v1 d1 vw vdd sg13_lv_pmos w=16u l=1u ng=4         $ wide for weak inversion and the tail's headroom at ss; at 0.5 um x's impedance varied over frequency
XMM2 v2 d2 vw vdd sg13_lv_pmos w=16u l=1u ng=4
XMO1 v1 v1 ds vss sg13_lv_nmos w=1.2u l=4u              $ small gates for a fast latch
XMO2 v2 v2 ds vss sg13_lv_nmos w=1.2u l=4u
XMH1 v1 v2 ds vss sg13_lv_nmos w=1.56u l=4u             $ 1.3 times the diodes, for the hysteresis
XMH2 v2 v1 ds vss sg13_lv_nmos w=1.56u l=4u
XMD1 ds en vss vss sg13_lv_nmos w=2u l=0.5u             $ cut of the decision stage
XMP1 v1 enb vss vss sg13_lv_nmos w=0.3u l=0.5u          $ clears the latch in power-down
XMP2 v2 enb vss vss sg13_lv_nmos w=0.3u l=0.5u

* Post-amplifier on a fixed tail, so its draw does not follow the latch.
XMA1 o1 v1 ta vss sg13_lv_nmos w=0.5u l=1u              $ small gates on the latch's outputs
XMA2 o2 v2 ta vss sg13_lv_nmos w=0.5u l=1u
XMA3 o1 o1 vl vdd sg13_lv_pmos w=1u l=0.5u              $ mirror load behind the cut, which stops its leakage in power-down
XMA4 o2 o1 vl vdd sg13_lv_pmos w=1u l=0.5u
XMA5 ta nb vss vss sg13_lv_nmos w=16u l=4u ng=4         $ 4 uA tail, four units of the reference
XMA7 o2 enb vss vss sg13_lv_nmos w=0.3u l=0.5u          $ holds out low in power-down

* output buffer
XMX1 ob o2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ small, a light load on o2
XMX2 ob o2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMX3 out ob vdd vdd sg13_lv_pmos w=1u l=0.13u           $ drives the column's inverter
XMX4 out ob vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
