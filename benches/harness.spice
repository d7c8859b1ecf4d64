* Column with its logic

* supplies
Vdda vdda 0 {vdda}
Vramp vdda_ramp 0 {vdda}
Vddc vddc 0 {vdd}
Vdd vdd 0 {vdd}

* clock and static pins, with real edges
Vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Vslope slope8x 0 {slope8x*vdd}

* reference current, following pd behind its source impedance
Iref vdda iref PWL(0 0 {tpd} 0 {tpd+100n} 1u)
Rref iref 0 50Meg
Cref iref 0 0.5p

* photodiode capacitance
XCPD pd 0 cap_cmim w=3.65u l=3.65u

* bank and column logic through d_cosim
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim.vvp"] delay=200p
.model toadc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model todac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p
abridge [clk rst_n start pd_logic slope8x decision_n] [dclk drst_n dstart dpd dslope ddecision_n] toadc
acosim [ddecision_n dslope dpd dstart drst_n dclk]
+ [dunf dovf dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dconv dslope_out den drun daz dsel drst] logic
adac [dunf dovf dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dconv dslope_out den drun daz dsel drst]
+ [underflow overflow valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 convert slope8x_in en_in run_in az_in sel_in rst_in] todac

* Every node gets 100 TOhm to ground, so the power-down operating point
* converges. It adds under 0.04 pA a node.
.option rshunt=1e14

* column
XCOL vdda vdda_ramp vddc vdd 0 iref pd rst_in sel_in az_in run_in en_in slope8x_in decision_n col ramp column
