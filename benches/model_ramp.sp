Ramp on the column's bus for the model's ramp law

* supplies from 0 V, run with uic
Vdda vdda 0 PWL(0 0 50n {vdda})
Vdd vdd 0 PWL(0 0 50n {vdd})

* reference behind its source impedance
Iref vdda iref PWL(0 0 0.2u 0 0.3u 1u)
Rref iref 0 50Meg
Cref iref 0 0.5p

* controls through the kit's buffers, the ramp's through level shifters
* en at 0.1 us, az open at 5.2 us, a 1x run from 6.2 us for 1054 counts,
* the slope pin raised at 17 us, and an 8x run from 21.2 us for 144 counts
Ven en_in 0 PWL(0 0 0.1u 0 0.1005u {vdd})
Vaz az_in 0 PWL(0 0 0.25u 0 0.2505u {vdd} 5.2u {vdd} 5.2005u 0)
Vrun run_in 0 PWL(0 0 6.2u 0 6.2005u {vdd} 16.74u {vdd} 16.7405u 0 21.2u 0 21.2005u {vdd} 22.64u {vdd} 22.6405u 0)
Vfast fast_in 0 PWL(0 0 17u 0 17.0005u {vdd})
XBE en_lv en_in vdd 0 sg13g2_buf_2
XBA az_lv az_in vdd 0 sg13g2_buf_2
XBN run_lv run_in vdd 0 sg13g2_buf_2
XBP fast_lv fast_in vdd 0 sg13g2_buf_2
XLE vdd vdda en_lv en_hv 0 lvlshift
XLN vdd vdda run_lv run 0 lvlshift
XLP vdd vdda fast_lv fast 0 lvlshift

* bias and ramp
XBIAS vdda iref en_hv vbn iramp 0 colbias
XRAMP vdda iramp run fast en_hv ramp_gen 0 ramp

* the column's bus: the same estimate as the column level, and one comparator
RB ramp_gen ramp 200
CB ramp 0 3.8p
Vcol colsrc 0 {ternary_fcn(vdda < 3.2, 1.08, ternary_fcn(vdda > 3.4, 1.97, 1.5))}
Rcol colsrc col 20k
Ccol col 0 1p
XSINK col ibp vbn 0 colsink
XCMP vdd col ramp az_lv en_lv ibp out 0 comparator

.tran 1n 23u uic

.control
save run_in fast_in ramp
run
wrdata ramp.txt run_in fast_in ramp
.endc
.end
