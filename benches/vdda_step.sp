dipslope column with a step on vdda in mid-convert at 8x

.param slope8x=1
.param tpd=0.3u
.param clock_pulses=0
.param tconv=1.4u

* Step size on vdda, 0 for the reference run. The ramp keeps its own quiet
* supply vdda_ramp, so only the bias, the sinks, the pixel and the level
* shifters see the step.
.param vdda_step=10m

* conversion starts, the first straight after pd falls
.param tstart1=0.4u
.param tstart2={tstart1 + 11.5u + tconv}
.param tstop={tstart2 + 3.5u + tconv}

* The second convert's ramp starts 3.2 us after its start pulse, so the step
* falls 64 counts into it and the level below decides about 30 counts later.
.param tstep={tstart2 + 3.84u}
.param level=6.8n
.param tint2={tstart2 + 1.3u}

.include $ROOT/ip/column.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/logic.spice

Vrst rst_n 0 PWL(0 0 0.1u 0 {0.1u+1n} {vdd})
Vpd pd_logic 0 PWL(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
Vstart start 0 PWL(0 0
+ {tstart1} 0 {tstart1+1n} {vdd} {tstart1+50n} {vdd} {tstart1+51n} 0
+ {tstart2} 0 {tstart2+1n} {vdd} {tstart2+50n} {vdd} {tstart2+51n} 0)

* dark first frame, then the level under test
Iph pd 0 PWL(0 0 {tint2} 0 {tint2+20n} {level} {tint2+1.8u} {level} {tint2+1.82u} 0)

* Mark the step's moment for the measurement, also when the step is 0
Bmark mark 0 V = 0.5 * (1 + tanh((time - tstep) / 0.2n))

* values the control block needs to redraw vdda
.csparam supply_rise={tsupply}
.csparam supply={vdda}
.csparam step_size={vdda_step}
.csparam step_start={tstep}
.csparam step_end={tstep + 1n}

.tran 1n {tstop} uic

.control
* Add the step to the harness's vdda source, which rises from 0 as before
let supply_stepped = supply + step_size
alter @vdda[pwl] = [ 0 0 $&supply_rise $&supply $&step_start $&supply $&step_end $&supply_stepped ]
save ramp col xcol.az_lv run_in xcol.cmp_out slope8x c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 overflow underflow valid
+ vdda vbn mark
run
wrdata column.txt ramp col xcol.az_lv run_in xcol.cmp_out slope8x
wrdata code.txt c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 overflow underflow valid
wrdata bias.txt vdda vbn mark
.endc
.end
