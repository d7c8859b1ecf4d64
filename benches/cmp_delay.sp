Comparator delay on the ramp at 1x and 8x

.param vcol0 = {ternary_fcn(vdda < 3.2, 1.08, ternary_fcn(vdda > 3.4, 1.97, 1.5))}

* Every node gets 100 TOhm to ground. It adds under 0.04 pA a node, and without it ngspice
* stopped with 'timestep too small' in this deck at ff_hot with the ramp's stop device on vss.
.option rshunt=1e14

* supplies, ramped up from 0 V so the run starts from a defined state
vdd vdd 0 pwl(0 0 50n {vdd})
vdda vdda 0 pwl(0 0 50n {vdda})

* bank reference behind its source impedance, on with en
iref 0 iref pulse(0 1u 0.2u 10n 10n 1 2)
rref iref 0 30meg
cref iref 0 0.2p

* controls through the kit's buffers, and the ramp's through level shifters
* The 1x conversion: en rises at 0.2 us, az opens at 5.2 us, ramp released at 6.2 us.
* The 8x conversion: slope8x set at 16.4 us, after the last 1x decision, so its legs settle for 4 us.
* Then the ramp is reset at 18.5 us, az closed from 18.6 to 19.6 us and the ramp released at 20.4 us.
venin enin 0 pulse(0 {vdd} 0.2u 500p 500p 1 2)
vazin azin 0 pwl(0 0 0.25u 0 0.2505u {vdd} 5.2u {vdd} 5.2005u 0 18.6u 0 18.6005u {vdd} 19.6u {vdd} 19.6005u 0)
vrunin runin 0 pwl(0 0 6.2u 0 6.2005u {vdd} 18.5u {vdd} 18.5005u 0 20.4u 0 20.4005u {vdd})
vfastin fastin 0 pwl(0 0 16.4u 0 16.4005u {vdd})
xben en enin vdd 0 sg13g2_buf_2
xbaz az azin vdd 0 sg13g2_buf_2
xbrun run_lv runin vdd 0 sg13g2_buf_2
xbfast fast_lv fastin vdd 0 sg13g2_buf_2
xlen vdd vdda en en_hv 0 lvlshift
xlrun vdd vdda run_lv run 0 lvlshift
xlfast vdd vdda fast_lv fast 0 lvlshift

* bias and ramp
xbias vdda iref en_hv vbn iramp 0 colbias
xramp vdda iramp run fast en_hv ramp_gen 0 ramp

* Estimated bus of 200 Ohm and 2.85 pF, the wire and the C2 load of the
* bank's other 11 comparators. Not extracted.
rbus ramp_gen ramp 200
cbus ramp 0 2.85p

* Five columns fall by 5, 25, 50, 75 and 95 % of the swing after each az opens.
.param t1 = 5.5u t2 = 5.6u t3 = 18.6u t4 = 18.7u t5 = 19.9u t6 = 20.0u
vcol1 colsrc1 0 pwl(0 {vcol0} {t1} {vcol0} {t2} {vcol0-0.025} {t3} {vcol0-0.025} {t4} {vcol0} {t5} {vcol0} {t6} {vcol0-0.025})
rcol1 colsrc1 col1 20k
ccol1 col1 0 1p
xsink1 col1 ibp1 vbn 0 colsink
xdut1 vdd col1 ramp az en ibp1 out1 0 comparator
xload1 outb1 out1 vdd 0 sg13g2_inv_1
vcol2 colsrc2 0 pwl(0 {vcol0} {t1} {vcol0} {t2} {vcol0-0.125} {t3} {vcol0-0.125} {t4} {vcol0} {t5} {vcol0} {t6} {vcol0-0.125})
rcol2 colsrc2 col2 20k
ccol2 col2 0 1p
xsink2 col2 ibp2 vbn 0 colsink
xdut2 vdd col2 ramp az en ibp2 out2 0 comparator
xload2 outb2 out2 vdd 0 sg13g2_inv_1
vcol3 colsrc3 0 pwl(0 {vcol0} {t1} {vcol0} {t2} {vcol0-0.25} {t3} {vcol0-0.25} {t4} {vcol0} {t5} {vcol0} {t6} {vcol0-0.25})
rcol3 colsrc3 col3 20k
ccol3 col3 0 1p
xsink3 col3 ibp3 vbn 0 colsink
xdut3 vdd col3 ramp az en ibp3 out3 0 comparator
xload3 outb3 out3 vdd 0 sg13g2_inv_1
vcol4 colsrc4 0 pwl(0 {vcol0} {t1} {vcol0} {t2} {vcol0-0.375} {t3} {vcol0-0.375} {t4} {vcol0} {t5} {vcol0} {t6} {vcol0-0.375})
rcol4 colsrc4 col4 20k
ccol4 col4 0 1p
xsink4 col4 ibp4 vbn 0 colsink
xdut4 vdd col4 ramp az en ibp4 out4 0 comparator
xload4 outb4 out4 vdd 0 sg13g2_inv_1
vcol5 colsrc5 0 pwl(0 {vcol0} {t1} {vcol0} {t2} {vcol0-0.475} {t3} {vcol0-0.475} {t4} {vcol0} {t5} {vcol0} {t6} {vcol0-0.475})
rcol5 colsrc5 col5 20k
ccol5 col5 0 1p
xsink5 col5 ibp5 vbn 0 colsink
xdut5 vdd col5 ramp az en ibp5 out5 0 comparator
xload5 outb5 out5 vdd 0 sg13g2_inv_1


.control
save ramp az col1 col2 col3 col4 col5 out1 out2 out3 out4 out5
tran 1n 22.5u 0 2n uic
wrdata delay.txt v(ramp) v(az) v(col1) v(out1) v(col2) v(out2) v(col3) v(out3) v(col4) v(out4) v(col5) v(out5)
.endc
.end
