dipslope column at eight pixel levels across the range

.param slope8x=1
.param tpd=0.3u
.param clock_pulses=0
.param tconv={slope8x > 0.5 ? 1.4u : 10.6u}

* Photocurrents from dark to near the top of the 0.5 V swing. A level can be
* set from the command line, for example --at level8=7.5n.
.param level1=0 level2=1n level3=2n level4=3.2n level5=4.4n level6=5.6n level7=6.8n level8=7.8n

* conversion starts, the first straight after pd falls
.param tstart1=0.4u
.param tstart2={tstart1 + 11.5u + tconv}
.param tstart3={tstart2 + 3.5u + tconv}
.param tstart4={tstart3 + 3.5u + tconv}
.param tstart5={tstart4 + 3.5u + tconv}
.param tstart6={tstart5 + 3.5u + tconv}
.param tstart7={tstart6 + 3.5u + tconv}
.param tstart8={tstart7 + 3.5u + tconv}
.param tstop={tstart8 + 3.5u + tconv}

* integrate windows, inside the logic's 2 us phase
.param tint1={tstart1 + 9.3u}
.param tint2={tstart2 + 1.3u}
.param tint3={tstart3 + 1.3u}
.param tint4={tstart4 + 1.3u}
.param tint5={tstart5 + 1.3u}
.param tint6={tstart6 + 1.3u}
.param tint7={tstart7 + 1.3u}
.param tint8={tstart8 + 1.3u}

.include $ROOT/ip/column.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/logic.spice

Vrst rst_n 0 PWL(0 0 0.1u 0 {0.1u+1n} {vdd})
Vpd pd_logic 0 PWL(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
Vstart start 0 PWL(0 0
+ {tstart1} 0 {tstart1+1n} {vdd} {tstart1+50n} {vdd} {tstart1+51n} 0
+ {tstart2} 0 {tstart2+1n} {vdd} {tstart2+50n} {vdd} {tstart2+51n} 0
+ {tstart3} 0 {tstart3+1n} {vdd} {tstart3+50n} {vdd} {tstart3+51n} 0
+ {tstart4} 0 {tstart4+1n} {vdd} {tstart4+50n} {vdd} {tstart4+51n} 0
+ {tstart5} 0 {tstart5+1n} {vdd} {tstart5+50n} {vdd} {tstart5+51n} 0
+ {tstart6} 0 {tstart6+1n} {vdd} {tstart6+50n} {vdd} {tstart6+51n} 0
+ {tstart7} 0 {tstart7+1n} {vdd} {tstart7+50n} {vdd} {tstart7+51n} 0
+ {tstart8} 0 {tstart8+1n} {vdd} {tstart8+50n} {vdd} {tstart8+51n} 0)

* photocurrent pulses
Iph pd 0 PWL(0 0
+ {tint1} 0 {tint1+20n} {level1} {tint1+1.8u} {level1} {tint1+1.82u} 0
+ {tint2} 0 {tint2+20n} {level2} {tint2+1.8u} {level2} {tint2+1.82u} 0
+ {tint3} 0 {tint3+20n} {level3} {tint3+1.8u} {level3} {tint3+1.82u} 0
+ {tint4} 0 {tint4+20n} {level4} {tint4+1.8u} {level4} {tint4+1.82u} 0
+ {tint5} 0 {tint5+20n} {level5} {tint5+1.8u} {level5} {tint5+1.82u} 0
+ {tint6} 0 {tint6+20n} {level6} {tint6+1.8u} {level6} {tint6+1.82u} 0
+ {tint7} 0 {tint7+20n} {level7} {tint7+1.8u} {level7} {tint7+1.82u} 0
+ {tint8} 0 {tint8+20n} {level8} {tint8+1.8u} {level8} {tint8+1.82u} 0)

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
.end
