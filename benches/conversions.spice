* Three conversions of the column, the first straight after pd falls

.param tpd=0.3u
.param clock_pulses=0
.param tconv={slope8x > 0.5 ? 1.4u : 10.6u}

* conversion starts, the first straight after pd falls
.param tstart1=0.4u
.param tstart2={tstart1 + 11.5u + tconv}
.param tstart3={tstart2 + 3.5u + tconv}
.param tstop={tstart3 + 3.5u + tconv}

* integrate windows, inside the logic's 2 us phase
.param tint1={tstart1 + 9.3u}
.param tint2={tstart2 + 1.3u}
.param tint3={tstart3 + 1.3u}
.param iph1=0.7n iph2=3.5n iph3=6.2n

.include $ROOT/ip/column.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/logic.spice

Vrst rst_n 0 PWL(0 0 0.1u 0 {0.1u+1n} {vdd})
Vpd pd_logic 0 PWL(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
Vstart start 0 PWL(0 0
+ {tstart1} 0 {tstart1+1n} {vdd} {tstart1+50n} {vdd} {tstart1+51n} 0
+ {tstart2} 0 {tstart2+1n} {vdd} {tstart2+50n} {vdd} {tstart2+51n} 0
+ {tstart3} 0 {tstart3+1n} {vdd} {tstart3+50n} {vdd} {tstart3+51n} 0)

* photocurrent pulses
Iph pd 0 PWL(0 0
+ {tint1} 0 {tint1+20n} {iph1} {tint1+1.8u} {iph1} {tint1+1.82u} 0
+ {tint2} 0 {tint2+20n} {iph2} {tint2+1.8u} {iph2} {tint2+1.82u} 0
+ {tint3} 0 {tint3+20n} {iph3} {tint3+1.8u} {iph3} {tint3+1.82u} 0)

.tran 1n {tstop} uic

.control
save ramp col xcol.az_lv run_in xcol.cmp_out slope8x c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 overflow underflow valid
+ vdda xcol.rst xcol.sel pd xcol.xpix.follow xcol.col_pixel xcol.rst_drive xcol.sel_drive
+ vddc xcol.xcmp.x xcol.xcmp.y xcol.xcmp.d1 xcol.xcmp.d2 xcol.xcmp.tail xcol.xcmp.m1 xcol.xcmp.m2
+ xcol.xcmp.z1 xcol.xcmp.z2 xcol.xcmp.azp xcol.xcmp.azb xcol.xcmp.azt
run
wrdata column.txt ramp col xcol.az_lv run_in xcol.cmp_out slope8x
wrdata code.txt c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 overflow underflow valid
wrdata stress.txt vdda xcol.rst xcol.sel pd xcol.xpix.follow xcol.col_pixel
wrdata row.txt vdda xcol.rst_drive xcol.rst xcol.sel_drive xcol.sel
wrdata comparator.txt vddc xcol.xcmp.x xcol.xcmp.y xcol.xcmp.d1 xcol.xcmp.d2 xcol.xcmp.tail xcol.xcmp.m1 xcol.xcmp.m2
+ xcol.xcmp.z1 xcol.xcmp.z2 xcol.xcmp.azp xcol.xcmp.azb xcol.xcmp.azt
.endc
