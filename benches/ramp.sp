Ramp generator at 1x and 8x loaded by the bank, then left running

* Every node gets 100 TOhm to ground. It adds under 0.04 pA a node, and without it ngspice
* stopped with 'timestep too small' during the 1x ramp at ff_hot.
.option rshunt=1e14

* supplies
VA vdda 0 {vdda}
VD vdd 0 {vdd}
VS vss 0 0

* Bank reference, switched on as pd falls. The parallel resistor and
* capacitor stand for the output of the reference that feeds iref.
IREF vss iref PULSE(0 1u 0.2u 10n 10n 100u 200u)
RREF iref vss 30meg
CREF iref vss 0.2p

* Logic controls: wake and reset, 1x conversion, reset, 8x conversion, then
* ramp_run left high at 8x as with the clock stopped in convert. Each run
* lasts its convert, 1024 + 13 counts at 1x and 128 + 8 at 8x. slope8x is
* a static pin, so it changes 4 us before the 8x run, after which its
* mirror gates have settled to 0.01 %.
VEN en_in vss PULSE(0 {vdd} 0.2u 1n 1n 100u 200u)
VAZ az_in vss PWL(0 0 0.2u 0 0.201u {vdd} 5.2u {vdd} 5.201u 0 19.0u 0 19.001u {vdd} 20.0u {vdd} 20.001u 0)
VRUN run_in vss PWL(0 0 7.4u 0 7.401u {vdd} 17.77u {vdd} 17.771u 0 22.2u 0 22.201u {vdd} 23.56u {vdd} 23.561u 0 24.2u 0 24.201u {vdd})
VFAST fast_in vss PWL(0 0 18.1u 0 18.101u {vdd})

* boundary buffers and level shifters
XBE en_lv en_in vdd vss sg13g2_buf_2
XBA az_lv az_in vdd vss sg13g2_buf_2
XBR run_lv run_in vdd vss sg13g2_buf_2
XBF fast_lv fast_in vdd vss sg13g2_buf_2
XLE vdd vdda en_lv en vss lvlshift
XLR vdd vdda run_lv run vss lvlshift
XLF vdd vdda fast_lv fast vss lvlshift

* bias and ramp
XBIAS vdda iref en vbn iramp vss colbias
XRAMP vdda iramp run fast en ramp vss ramp

* Estimated bus wire, not extracted
CBUS ramp vss 0.3p

* Bank of 16 comparators, each with its own sink and output inverter.
* Column sources step from the reset level by 30 to 530 mV after az opens,
* a dark pixel's pedestal up to the whole 0.5 V swing on top of it, so the
* decisions spread over the ramp and kick back onto it. They step 2 us
* before the ramp starts, as in integrate, because the step disturbs vbn
* and with it the ramp's reference. The 20 kOhm stands for the pixel
* follower's output and the column wire.
.param reset_level=1.3
VC1 src1 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.0300} 18.1u {reset_level-0.0300} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.0300})
RC1 src1 col1 20k
XS1 col1 sink1 vbn vss colsink
VB1 ibp1 sink1 0
XC1 vdd col1 ramp az_lv en_lv ibp1 out1 vss comparator
XI1 decided1 out1 vdd vss sg13g2_inv_1
VC2 src2 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.0633} 18.1u {reset_level-0.0633} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.0633})
RC2 src2 col2 20k
XS2 col2 sink2 vbn vss colsink
VB2 ibp2 sink2 0
XC2 vdd col2 ramp az_lv en_lv ibp2 out2 vss comparator
XI2 decided2 out2 vdd vss sg13g2_inv_1
VC3 src3 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.0967} 18.1u {reset_level-0.0967} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.0967})
RC3 src3 col3 20k
XS3 col3 sink3 vbn vss colsink
VB3 ibp3 sink3 0
XC3 vdd col3 ramp az_lv en_lv ibp3 out3 vss comparator
XI3 decided3 out3 vdd vss sg13g2_inv_1
VC4 src4 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.1300} 18.1u {reset_level-0.1300} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.1300})
RC4 src4 col4 20k
XS4 col4 sink4 vbn vss colsink
VB4 ibp4 sink4 0
XC4 vdd col4 ramp az_lv en_lv ibp4 out4 vss comparator
XI4 decided4 out4 vdd vss sg13g2_inv_1
VC5 src5 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.1633} 18.1u {reset_level-0.1633} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.1633})
RC5 src5 col5 20k
XS5 col5 sink5 vbn vss colsink
VB5 ibp5 sink5 0
XC5 vdd col5 ramp az_lv en_lv ibp5 out5 vss comparator
XI5 decided5 out5 vdd vss sg13g2_inv_1
VC6 src6 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.1967} 18.1u {reset_level-0.1967} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.1967})
RC6 src6 col6 20k
XS6 col6 sink6 vbn vss colsink
VB6 ibp6 sink6 0
XC6 vdd col6 ramp az_lv en_lv ibp6 out6 vss comparator
XI6 decided6 out6 vdd vss sg13g2_inv_1
VC7 src7 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.2300} 18.1u {reset_level-0.2300} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.2300})
RC7 src7 col7 20k
XS7 col7 sink7 vbn vss colsink
VB7 ibp7 sink7 0
XC7 vdd col7 ramp az_lv en_lv ibp7 out7 vss comparator
XI7 decided7 out7 vdd vss sg13g2_inv_1
VC8 src8 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.2633} 18.1u {reset_level-0.2633} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.2633})
RC8 src8 col8 20k
XS8 col8 sink8 vbn vss colsink
VB8 ibp8 sink8 0
XC8 vdd col8 ramp az_lv en_lv ibp8 out8 vss comparator
XI8 decided8 out8 vdd vss sg13g2_inv_1
VC9 src9 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.2967} 18.1u {reset_level-0.2967} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.2967})
RC9 src9 col9 20k
XS9 col9 sink9 vbn vss colsink
VB9 ibp9 sink9 0
XC9 vdd col9 ramp az_lv en_lv ibp9 out9 vss comparator
XI9 decided9 out9 vdd vss sg13g2_inv_1
VC10 src10 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.3300} 18.1u {reset_level-0.3300} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.3300})
RC10 src10 col10 20k
XS10 col10 sink10 vbn vss colsink
VB10 ibp10 sink10 0
XC10 vdd col10 ramp az_lv en_lv ibp10 out10 vss comparator
XI10 decided10 out10 vdd vss sg13g2_inv_1
VC11 src11 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.3633} 18.1u {reset_level-0.3633} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.3633})
RC11 src11 col11 20k
XS11 col11 sink11 vbn vss colsink
VB11 ibp11 sink11 0
XC11 vdd col11 ramp az_lv en_lv ibp11 out11 vss comparator
XI11 decided11 out11 vdd vss sg13g2_inv_1
VC12 src12 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.3967} 18.1u {reset_level-0.3967} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.3967})
RC12 src12 col12 20k
XS12 col12 sink12 vbn vss colsink
VB12 ibp12 sink12 0
XC12 vdd col12 ramp az_lv en_lv ibp12 out12 vss comparator
XI12 decided12 out12 vdd vss sg13g2_inv_1
VC13 src13 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.4300} 18.1u {reset_level-0.4300} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.4300})
RC13 src13 col13 20k
XS13 col13 sink13 vbn vss colsink
VB13 ibp13 sink13 0
XC13 vdd col13 ramp az_lv en_lv ibp13 out13 vss comparator
XI13 decided13 out13 vdd vss sg13g2_inv_1
VC14 src14 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.4633} 18.1u {reset_level-0.4633} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.4633})
RC14 src14 col14 20k
XS14 col14 sink14 vbn vss colsink
VB14 ibp14 sink14 0
XC14 vdd col14 ramp az_lv en_lv ibp14 out14 vss comparator
XI14 decided14 out14 vdd vss sg13g2_inv_1
VC15 src15 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.4967} 18.1u {reset_level-0.4967} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.4967})
RC15 src15 col15 20k
XS15 col15 sink15 vbn vss colsink
VB15 ibp15 sink15 0
XC15 vdd col15 ramp az_lv en_lv ibp15 out15 vss comparator
XI15 decided15 out15 vdd vss sg13g2_inv_1
VC16 src16 vss PWL(0 {reset_level} 5.3u {reset_level} 5.4u {reset_level-0.5300} 18.1u {reset_level-0.5300} 18.2u {reset_level} 20.1u {reset_level} 20.2u {reset_level-0.5300})
RC16 src16 col16 20k
XS16 col16 sink16 vbn vss colsink
VB16 ibp16 sink16 0
XC16 vdd col16 ramp az_lv en_lv ibp16 out16 vss comparator
XI16 decided16 out16 vdd vss sg13g2_inv_1

.control

* run both conversions and the hold, one 10 ns count as the largest step
save i(VB1) i(VB2) i(VB3) i(VB4) i(VB5) i(VB6) i(VB7) i(VB8) i(VB9) i(VB10) i(VB11) i(VB12) i(VB13) i(VB14) i(VB15) i(VB16) v(ramp) v(run) v(fast) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16) v(xc1.x) v(xc2.x) v(xc3.x) v(xc4.x) v(xc5.x) v(xc6.x) v(xc7.x) v(xc8.x) v(xc9.x) v(xc10.x) v(xc11.x) v(xc12.x) v(xc13.x) v(xc14.x) v(xc15.x) v(xc16.x)
tran 5n 30.2u 0 10n

* each comparator's own bias current, from its column's sink
meas tran ibias1 avg i(VB1) from=8u to=18u
meas tran ibias2 avg i(VB2) from=8u to=18u
meas tran ibias3 avg i(VB3) from=8u to=18u
meas tran ibias4 avg i(VB4) from=8u to=18u
meas tran ibias5 avg i(VB5) from=8u to=18u
meas tran ibias6 avg i(VB6) from=8u to=18u
meas tran ibias7 avg i(VB7) from=8u to=18u
meas tran ibias8 avg i(VB8) from=8u to=18u
meas tran ibias9 avg i(VB9) from=8u to=18u
meas tran ibias10 avg i(VB10) from=8u to=18u
meas tran ibias11 avg i(VB11) from=8u to=18u
meas tran ibias12 avg i(VB12) from=8u to=18u
meas tran ibias13 avg i(VB13) from=8u to=18u
meas tran ibias14 avg i(VB14) from=8u to=18u
meas tran ibias15 avg i(VB15) from=8u to=18u
meas tran ibias16 avg i(VB16) from=8u to=18u
let bias = vector(16)
let bias[0] = ibias1
let bias[1] = ibias2
let bias[2] = ibias3
let bias[3] = ibias4
let bias[4] = ibias5
let bias[5] = ibias6
let bias[6] = ibias7
let bias[7] = ibias8
let bias[8] = ibias9
let bias[9] = ibias10
let bias[10] = ibias11
let bias[11] = ibias12
let bias[12] = ibias13
let bias[13] = ibias14
let bias[14] = ibias15
let bias[15] = ibias16
let bias_low = vecmin(bias)
let bank_bias_ua = bias_low * 1e6
echo "bank_bias_ua = $&bank_bias_ua"

* write the tables
wrdata ramp.txt v(ramp) v(run) v(fast)
wrdata decisions.txt v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16)
wrdata summing.txt v(xc1.x) v(xc2.x) v(xc3.x) v(xc4.x) v(xc5.x) v(xc6.x) v(xc7.x) v(xc8.x) v(xc9.x) v(xc10.x) v(xc11.x) v(xc12.x) v(xc13.x) v(xc14.x) v(xc15.x) v(xc16.x)
.endc

.end
