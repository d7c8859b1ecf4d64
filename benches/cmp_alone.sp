Comparator alone on a slow ramp after auto-zero

.param vcol0 = 1.2
.param step = 0.05

* supplies
vdd vdd 0 {vdd}

* controls through the kit's buffers
* en rises at 0.2 us and az opens at 3.2 us.
venin enin 0 pulse(0 {vdd} 0.2u 500p 500p 1 2)
vazin azin 0 pulse(0 {vdd} 0.25u 500p 500p 2.95u 1)
xben en enin vdd 0 sg13g2_buf_2
xbaz az azin vdd 0 sg13g2_buf_2

* bias current of the column's colbias leg, behind its source impedance
iibp ibp 0 pulse(0 2u 0.2u 10n 10n 1 2)
ribp ibp 0 30meg
cibp ibp 0 0.2p

* column falls by one step after az opens, then the ramp rises 150 mV in 2 us
vcol colsrc 0 pwl(0 {vcol0} 3.5u {vcol0} 3.6u {vcol0 - step})
rcol colsrc col 20k
ccol col 0 1p
vramp rampsrc 0 pwl(0 0.5 4.2u 0.5 6.2u 0.65)
rramp rampsrc ramp 200
cramp ramp 0 2.85p

xdut vdd col ramp az en ibp out 0 comparator
xload outb out vdd 0 sg13g2_inv_1

* Every node gets 100 TOhm to ground, so the operating point converges
* without the transient fallback.
.option rshunt=1e14

.control
save ramp az col out
tran 1n 7u 0 2n
wrdata alone.txt v(ramp) v(az) v(col) v(out)
.endc
.end
