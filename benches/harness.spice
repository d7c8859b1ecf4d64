* Column with its bank

* Supplies rising from zero. Every deck that includes this runs its transient
* with uic, so the run starts from a powered-down chip with every node at 0 V.
* An operating point in power-down does not converge reliably, because the
* nodes behind cut devices sit on leakage alone, and the transient fallback
* leaves about three times gmin on the photodiode for the whole run.
.param tsupply=50n
Vdda vdda 0 PWL(0 0 {tsupply} {vdda})
Vramp vdda_ramp 0 PWL(0 0 {tsupply} {vdda})
Vddc vddc 0 PWL(0 0 {tsupply} {vdd})
Vdd vdd 0 PWL(0 0 {tsupply} {vdd})

* bank's and row's supplies through 0 V sources that read their currents
Vbank_vdda vdda vdda_bank 0
Vbank_vddc vddc vddc_bank 0
Vrow_vdda vdda vdda_row 0
Vrow_vddc vddc vddc_row 0

* Reference current, arriving at the latest moment the interface allows,
* 2 us after pd falls, behind its source impedance
Iref vdda_bank iref PWL(0 0 {tpd+1.9u} 0 {tpd+2u} 1u)
Rref iref 0 50Meg
Cref iref 0 0.5p

* photodiode capacitance
XCPD pd 0 cap_cmim w=3.65u l=3.65u

* Every node gets 100 TOhm to ground. It adds under 0.04 pA a node.
.option rshunt=1e14

* column
XCOL vdda vdda_ramp vddc vdd vdda_bank vddc_bank vdda_row vddc_row 0 iref pd rst_in sel_in az_in run_in en_in
+ slope8x_in decision_n col ramp vbn column

* Comparator bias entry of each other column of the bank: its pmos diode
* behind the cut device, and the device that parks the diode in power-down
.subckt bias_entry vdd ibp en vss
XMB0 pb pb vdd vdd sg13_lv_pmos w=5u l=2u ng=5
XMB1 pb en ibp vss sg13_lv_nmos w=2u l=0.5u
XMB2 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
.ends bias_entry

* Enable of the bank's comparators, through its own boundary buffer. The
* other columns draw from their own supplies, so the column's power is apart.
Vbank vbank 0 PWL(0 0 {tsupply} {vdd})
XBANKEN bank_en en_in vbank 0 sg13g2_buf_2

* Column lines of the other 15 columns, held at a reset level through the
* follower's output resistance and the column wire
.param column_reset=1.3
Vline line 0 PWL(0 0 {tsupply} {column_reset})
.subckt bank_column line vbn en vdd vss
RL line col 20k
CL col vss 1p
XSINK col ibp vbn vss colsink
XBIAS vdd ibp en vss bias_entry
.ends bank_column

* the other 15 columns on vbn
XK1 line vbn bank_en vbank 0 bank_column
XK2 line vbn bank_en vbank 0 bank_column
XK3 line vbn bank_en vbank 0 bank_column
XK4 line vbn bank_en vbank 0 bank_column
XK5 line vbn bank_en vbank 0 bank_column
XK6 line vbn bank_en vbank 0 bank_column
XK7 line vbn bank_en vbank 0 bank_column
XK8 line vbn bank_en vbank 0 bank_column
XK9 line vbn bank_en vbank 0 bank_column
XK10 line vbn bank_en vbank 0 bank_column
XK11 line vbn bank_en vbank 0 bank_column
XK12 line vbn bank_en vbank 0 bank_column
XK13 line vbn bank_en vbank 0 bank_column
XK14 line vbn bank_en vbank 0 bank_column
XK15 line vbn bank_en vbank 0 bank_column
