dipslope image lag, dark conversions after a dark and a bright frame at 8x

.param slope8x=1
.param tpd=0.3u
.param clock_pulses=0
.param tconv=1.4u

* Frames in order: dark straight after pd, dark after dark, bright near the
* top of the 0.5 V swing, dark after bright
.param bright=7.8n

* conversion starts, the first straight after pd falls
.param tstart1=0.4u
.param tstart2={tstart1 + 11.5u + tconv}
.param tstart3={tstart2 + 3.5u + tconv}
.param tstart4={tstart3 + 3.5u + tconv}
.param tstop={tstart4 + 3.5u + tconv}

* integrate window of the bright frame, inside the logic's 2 us phase
.param tint3={tstart3 + 1.3u}

.include $ROOT/ip/column.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/logic.spice

Vrst rst_n 0 PWL(0 0 0.1u 0 {0.1u+1n} {vdd})
Vpd pd_logic 0 PWL(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
Vstart start 0 PWL(0 0
+ {tstart1} 0 {tstart1+1n} {vdd} {tstart1+50n} {vdd} {tstart1+51n} 0
+ {tstart2} 0 {tstart2+1n} {vdd} {tstart2+50n} {vdd} {tstart2+51n} 0
+ {tstart3} 0 {tstart3+1n} {vdd} {tstart3+50n} {vdd} {tstart3+51n} 0
+ {tstart4} 0 {tstart4+1n} {vdd} {tstart4+50n} {vdd} {tstart4+51n} 0)

* photocurrent of the bright frame
Iph pd 0 PWL(0 0 {tint3} 0 {tint3+20n} {bright} {tint3+1.8u} {bright} {tint3+1.82u} 0)

.tran 1n {tstop} uic

.control
save ramp col xcol.az_lv run_in xcol.cmp_out slope8x c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 overflow underflow valid
+ vddc vdda xcol.rst pd xcol.xcmp.azp xcol.xcmp.azb
run
wrdata column.txt ramp col xcol.az_lv run_in xcol.cmp_out slope8x
wrdata code.txt c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 overflow underflow valid
wrdata release.txt vddc vdda xcol.rst pd xcol.xcmp.azp xcol.xcmp.azb
.endc
.end
