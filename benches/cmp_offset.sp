Comparator offset and hysteresis after auto-zero

.param vcol0 = {ternary_fcn(vdda < 3.2, 1.08, ternary_fcn(vdda > 3.4, 1.97, 1.5))}
.param span = 6m

* Every node gets 100 TOhm to ground. It adds under 0.04 pA a node, and without it ngspice
* stopped with 'timestep too small' as the decision stage flipped, in two seeds of 200.
.option rshunt=1e14

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* column bias from a 1 uA reference
iref vdda vbn dc 1u
rref vdda vbn 100meg
xmref vbn vbn 0 0 sg13_hv_nmos w=4u l=4u
xsink col ibp vbn 0 colsink

* column at reset during az, then swept at 0.25 mV/us up through the trip point and back
* Sweep slowly because the balanced decision stage integrates the input, so its lag grows with the slope.
vcol colsrc 0 pwl(0 {vcol0} 5u {vcol0} 5.5u {vcol0 - span} 53.5u {vcol0 + span} 101.5u {vcol0 - span})
rcol colsrc col 20k
ccol col 0 1p

* ramp bus held at vss by its reset switch
vramp rampsrc 0 0
rramp rampsrc ramp 1k
cramp ramp 0 5p

* controls through the kit's buffers
vazin azin 0 pulse(0 {vdd} 50n 500p 500p 4u 1)
venin enin 0 pulse(0 {vdd} 20n 500p 500p 1 2)
xbaz az azin vdd 0 sg13g2_buf_2
xben en enin vdd 0 sg13g2_buf_2

* comparator loaded by the column's inverter
xdut vdd col ramp az en ibp out 0 comparator
xload outb out vdd 0 sg13g2_inv_1

.control
save col out az
tran 5n 102u 0 20n
wrdata offset.txt v(col) v(out) v(az)
.endc
.end
