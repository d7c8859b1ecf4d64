dipslope auto-zero settling from pd release

.param tpd=0.3u

* The logic closes az 105 ns after pd falls and opens it 9 us later. Here az
* stays closed to the end, so y at the end stands for its final value.
.param tclose={tpd+105n} topen={tpd+9.105u} tstop=24u

.include $ROOT/ip/column.spice
.include $ROOT/benches/harness.spice

* controls as the logic drives them in the wake and reset phases
Ven en_src 0 PWL(0 0 {tpd} 0 {tpd+1n} {vdd})
Vaz az_src 0 PWL(0 0 {tclose} 0 {tclose+1n} {vdd})
Vrs rst_src 0 PWL(0 0 {tclose} 0 {tclose+1n} {vdd})
Vsl sel_src 0 PWL(0 0 {tclose} 0 {tclose+1n} {vdd})
Ren en_src en_in 1k
Raz az_src az_in 1k
Rrs rst_src rst_in 1k
Rsl sel_src sel_in 1k
Rrn run_in 0 1k
Rsp slope8x_in 0 1k

* Mark the moment at which the logic would open az. A smooth step sets no time
* breakpoint, and a PWL breakpoint there stalled the tt run with the drawn core.
Bmark mark 0 V = 0.5 * (1 + tanh((time - topen) / 2n))

.tran 2n {tstop} uic

.control
save xcol.az_lv xcol.xcmp.y mark
run
wrdata settling.txt xcol.az_lv xcol.xcmp.y mark
.endc
.end
