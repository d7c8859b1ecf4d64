Comparator delay on a 1x ramp

.param vcol0 = {ternary_fcn(vdda < 3.2, 1.08, ternary_fcn(vdda > 3.4, 1.97, 1.5))}

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* column bias from a 1 uA reference
iref vdda vbn dc 1u
rref vdda vbn 100meg
xmref vbn vbn 0 0 sg13_hv_nmos w=4u l=4u

* stand-in ramp of kit devices, 0.27 uA into the bank's 5.4 pF
* It is a pmos mirror into a cap_cmim with an nmos reset, used until the ramp generator lands.
iramp rb 0 dc 0.27u
rramp rb 0 1g
xmrd rb rb vdda vdda sg13_hv_pmos w=2u l=4u
xmrs ramp rb vdda vdda sg13_hv_pmos w=2u l=4u
xcr ramp 0 cap_cmim w=53u l=53u
xmrr ramp rst 0 0 sg13_hv_nmos w=1u l=0.6u

* controls through the kit's buffers, ramp released 1 us after az opens
vazin azin 0 pulse(0 {vdd} 50n 500p 500p 4u 1)
venin enin 0 pulse(0 {vdd} 20n 500p 500p 1 2)
vrstin rstin 0 pulse({vdd} 0 5u 500p 500p 1 2)
xbaz az azin vdd 0 sg13g2_buf_2
xben en enin vdd 0 sg13g2_buf_2
xbrst rst rstin vdd 0 sg13g2_buf_2

* five columns falling by 5, 25, 50, 75 and 95 % of the swing after az opens
vcol1 colsrc1 0 pwl(0 {vcol0} 4.3u {vcol0} 4.4u {vcol0 - 0.025})
rcol1 colsrc1 col1 20k
ccol1 col1 0 1p
xsink1 col1 ibp1 vbn 0 colsink
xdut1 vdd col1 ramp az en ibp1 out1 0 comparator
xload1 outb1 out1 vdd 0 sg13g2_inv_1
vcol2 colsrc2 0 pwl(0 {vcol0} 4.3u {vcol0} 4.4u {vcol0 - 0.125})
rcol2 colsrc2 col2 20k
ccol2 col2 0 1p
xsink2 col2 ibp2 vbn 0 colsink
xdut2 vdd col2 ramp az en ibp2 out2 0 comparator
xload2 outb2 out2 vdd 0 sg13g2_inv_1
vcol3 colsrc3 0 pwl(0 {vcol0} 4.3u {vcol0} 4.4u {vcol0 - 0.25})
rcol3 colsrc3 col3 20k
ccol3 col3 0 1p
xsink3 col3 ibp3 vbn 0 colsink
xdut3 vdd col3 ramp az en ibp3 out3 0 comparator
xload3 outb3 out3 vdd 0 sg13g2_inv_1
vcol4 colsrc4 0 pwl(0 {vcol0} 4.3u {vcol0} 4.4u {vcol0 - 0.375})
rcol4 colsrc4 col4 20k
ccol4 col4 0 1p
xsink4 col4 ibp4 vbn 0 colsink
xdut4 vdd col4 ramp az en ibp4 out4 0 comparator
xload4 outb4 out4 vdd 0 sg13g2_inv_1
vcol5 colsrc5 0 pwl(0 {vcol0} 4.3u {vcol0} 4.4u {vcol0 - 0.475})
rcol5 colsrc5 col5 20k
ccol5 col5 0 1p
xsink5 col5 ibp5 vbn 0 colsink
xdut5 vdd col5 ramp az en ibp5 out5 0 comparator
xload5 outb5 out5 vdd 0 sg13g2_inv_1

.control
save ramp az col1 col2 col3 col4 col5 out1 out2 out3 out4 out5
tran 1n 16u 0 2n
wrdata delay.txt v(ramp) v(az) v(col1) v(out1) v(col2) v(out2) v(col3) v(out3) v(col4) v(out4) v(col5) v(out5)
.endc
.end
