dipslope column losing vdd during convert

.include $ROOT/ip/column.spice

* Analog supply first, then the core supply, which is lost 0.7 us into convert
.param tvdd=3u tpd=4u taz=13.1u trun=15.4u tloss=16.1u tfall=1u tstop=30u
Vdda vdda 0 PWL(0 0 1u {vdda})
Vramp vdda_ramp 0 PWL(0 0 1u {vdda})
Vddc vddc 0 PWL(0 0 {tvdd} 0 {tvdd+0.2u} {vdd} {tloss} {vdd} {tloss+tfall} 0)
Vdd vdd 0 PWL(0 0 {tvdd} 0 {tvdd+0.2u} {vdd} {tloss} {vdd} {tloss+tfall} 0)

* Controls as the logic drives them: wake and reset with az closed, then
* convert with ramp_run high. Every control that is high when vdd goes
* collapses with it, since the logic shares that supply.
Ven en_src 0 PWL(0 0 {tpd} 0 {tpd+1n} {vdd} {tloss} {vdd} {tloss+tfall} 0)
Vaz az_src 0 PWL(0 0 {tpd} 0 {tpd+1n} {vdd} {taz} {vdd} {taz+1n} 0)
Vrs rst_src 0 PWL(0 0 {tpd} 0 {tpd+1n} {vdd} {taz+0.1u} {vdd} {taz+0.1u+1n} 0)
Vsl sel_src 0 PWL(0 0 {tpd} 0 {tpd+1n} {vdd} {tloss} {vdd} {tloss+tfall} 0)
Vrn run_src 0 PWL(0 0 {trun} 0 {trun+1n} {vdd} {tloss} {vdd} {tloss+tfall} 0)
Vsp slope_src 0 PWL(0 0 {tvdd+0.5u} 0 {tvdd+0.5u+1n} {vdd} {tloss} {vdd} {tloss+tfall} 0)
Ren en_src en_in 1k
Raz az_src az_in 1k
Rrs rst_src rst_in 1k
Rsl sel_src sel_in 1k
Rrn run_src run_in 1k
Rsp slope_src slope8x_in 1k

* Bank reference, which stays on as it comes from vdda
Iref vdda iref PWL(0 0 {tpd} 0 {tpd+100n} 1u)
Rref iref 0 50Meg
Cref iref 0 0.5p

* dark pixel
XCPD pd 0 cap_cmim w=3.65u l=3.65u

* Every node gets 100 TOhm to ground. It adds under 0.04 pA a node.
.option rshunt=1e14

XCOL vdda vdda_ramp vddc vdd vdda vddc vdda vddc 0 iref pd rst_in sel_in az_in run_in en_in slope8x_in decision_n
+ col ramp vbn column

.tran 2n {tstop}

.control
save vdda vddc ramp xcol.rst xcol.sel xcol.ramp_run xcol.en_hv xcol.slope8x
+ xcol.xcmp.x xcol.xcmp.y xcol.xcmp.d1 xcol.xcmp.d2 xcol.xcmp.tail
+ xcol.xcmp.m1 xcol.xcmp.m2 xcol.xcmp.z1 xcol.xcmp.z2 xcol.xcmp.azp xcol.xcmp.azb xcol.xcmp.azt
run
wrdata supplies.txt vdda vddc ramp
wrdata shifters.txt xcol.rst xcol.sel xcol.ramp_run xcol.en_hv xcol.slope8x
wrdata comparator.txt vddc xcol.xcmp.x xcol.xcmp.y xcol.xcmp.d1 xcol.xcmp.d2 xcol.xcmp.tail xcol.xcmp.m1 xcol.xcmp.m2
+ xcol.xcmp.z1 xcol.xcmp.z2 xcol.xcmp.azp xcol.xcmp.azb xcol.xcmp.azt
.endc
.end
