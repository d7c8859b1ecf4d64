dipslope column with the clock stopped during convert

.param slope8x=1
.param tpd=0.3u
.param tstart=0.4u

* Stop the clock about 0.5 us into the first convert, which starts near
* 11.7 us. The logic then holds ramp_run high and the ramp runs to its stop.
.param clock_pulses=1220
.param tstop=24u

.include $ROOT/ip/column.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/logic.spice

Vrst rst_n 0 PWL(0 0 0.1u 0 {0.1u+1n} {vdd})
Vpd pd_logic 0 PWL(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
Vstart start 0 PWL(0 0 {tstart} 0 {tstart+1n} {vdd} {tstart+50n} {vdd} {tstart+51n} 0)

* dark pixel, so the column stays at reset and x climbs with the whole ramp
Iph pd 0 0

.tran 1n {tstop} uic

.control
save ramp run_in vddc xcol.ramp_run xcol.xcmp.x xcol.xcmp.y xcol.xcmp.d1 xcol.xcmp.d2 xcol.xcmp.tail
+ xcol.xcmp.m1 xcol.xcmp.m2 xcol.xcmp.z1 xcol.xcmp.z2 xcol.xcmp.azp xcol.xcmp.azb xcol.xcmp.azt
run
wrdata runaway.txt ramp xcol.ramp_run run_in
wrdata comparator.txt vddc xcol.xcmp.x xcol.xcmp.y xcol.xcmp.d1 xcol.xcmp.d2 xcol.xcmp.tail xcol.xcmp.m1 xcol.xcmp.m2
+ xcol.xcmp.z1 xcol.xcmp.z2 xcol.xcmp.azp xcol.xcmp.azb xcol.xcmp.azt
.endc
.end
