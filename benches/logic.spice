* Bank and column logic

* Clock with real edges. A deck sets clock_pulses to stop it, or 0 to run free.
Vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n {clock_pulses})
Vslope slope8x 0 {slope8x*vdd}

* logic through d_cosim
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim.vvp"] delay=200p
.model toadc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model todac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p
abridge [clk rst_n start pd_logic slope8x decision_n] [dclk drst_n dstart dpd dslope ddecision_n] toadc
acosim [ddecision_n dslope dpd dstart drst_n dclk]
+ [dunf dovf dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dconv dslope_out den drun daz dsel drst] logic
adac [dunf dovf dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dconv dslope_out den drun daz dsel drst]
+ [underflow overflow valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 convert slope8x_in en_in run_in az_in sel_in rst_in] todac

