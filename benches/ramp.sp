Ramp generator at 1x and 8x loaded by the bank

* supplies
VA vdda 0 {vdda}
VD vdd 0 {vdd}
VS vss 0 0

* Bank reference, switched on as pd falls. The parallel resistor and
* capacitor stand for the output of the reference that feeds iref.
IREF vss iref PULSE(0 1u 0.2u 10n 10n 100u 200u)
RREF iref vss 30meg
CREF iref vss 0.2p

* logic controls: wake and reset, 1x conversion, reset, 8x conversion
VEN en_in vss PULSE(0 {vdd} 0.2u 1n 1n 100u 200u)
VAZ az_in vss PWL(0 0 0.2u 0 0.201u {vdd} 5.2u {vdd} 5.201u 0 18.6u 0 18.601u {vdd} 19.6u {vdd} 19.601u 0)
VRUN run_in vss PWL(0 0 7.4u 0 7.401u {vdd} 18.4u {vdd} 18.401u 0 20.4u 0 20.401u {vdd} 21.9u {vdd} 21.901u 0)
VFAST fast_in vss PWL(0 0 18.5u 0 18.501u {vdd})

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
* Column sources step from the reset level by 16 to 484 mV after az opens,
* so the decisions spread over the ramp and kick back onto it. The 20 kOhm
* stands for the pixel follower's output and the column wire.
.param reset_level=1.3
VC1 src1 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.0156} 18.4u {reset_level-0.0156} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.0156})
RC1 src1 col1 20k
XS1 col1 ibp1 vbn vss colsink
XC1 vdd col1 ramp az_lv en_lv ibp1 out1 vss comparator
XI1 decided1 out1 vdd vss sg13g2_inv_1
VC2 src2 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.0469} 18.4u {reset_level-0.0469} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.0469})
RC2 src2 col2 20k
XS2 col2 ibp2 vbn vss colsink
XC2 vdd col2 ramp az_lv en_lv ibp2 out2 vss comparator
XI2 decided2 out2 vdd vss sg13g2_inv_1
VC3 src3 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.0781} 18.4u {reset_level-0.0781} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.0781})
RC3 src3 col3 20k
XS3 col3 ibp3 vbn vss colsink
XC3 vdd col3 ramp az_lv en_lv ibp3 out3 vss comparator
XI3 decided3 out3 vdd vss sg13g2_inv_1
VC4 src4 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.1094} 18.4u {reset_level-0.1094} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.1094})
RC4 src4 col4 20k
XS4 col4 ibp4 vbn vss colsink
XC4 vdd col4 ramp az_lv en_lv ibp4 out4 vss comparator
XI4 decided4 out4 vdd vss sg13g2_inv_1
VC5 src5 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.1406} 18.4u {reset_level-0.1406} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.1406})
RC5 src5 col5 20k
XS5 col5 ibp5 vbn vss colsink
XC5 vdd col5 ramp az_lv en_lv ibp5 out5 vss comparator
XI5 decided5 out5 vdd vss sg13g2_inv_1
VC6 src6 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.1719} 18.4u {reset_level-0.1719} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.1719})
RC6 src6 col6 20k
XS6 col6 ibp6 vbn vss colsink
XC6 vdd col6 ramp az_lv en_lv ibp6 out6 vss comparator
XI6 decided6 out6 vdd vss sg13g2_inv_1
VC7 src7 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.2031} 18.4u {reset_level-0.2031} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.2031})
RC7 src7 col7 20k
XS7 col7 ibp7 vbn vss colsink
XC7 vdd col7 ramp az_lv en_lv ibp7 out7 vss comparator
XI7 decided7 out7 vdd vss sg13g2_inv_1
VC8 src8 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.2344} 18.4u {reset_level-0.2344} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.2344})
RC8 src8 col8 20k
XS8 col8 ibp8 vbn vss colsink
XC8 vdd col8 ramp az_lv en_lv ibp8 out8 vss comparator
XI8 decided8 out8 vdd vss sg13g2_inv_1
VC9 src9 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.2656} 18.4u {reset_level-0.2656} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.2656})
RC9 src9 col9 20k
XS9 col9 ibp9 vbn vss colsink
XC9 vdd col9 ramp az_lv en_lv ibp9 out9 vss comparator
XI9 decided9 out9 vdd vss sg13g2_inv_1
VC10 src10 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.2969} 18.4u {reset_level-0.2969} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.2969})
RC10 src10 col10 20k
XS10 col10 ibp10 vbn vss colsink
XC10 vdd col10 ramp az_lv en_lv ibp10 out10 vss comparator
XI10 decided10 out10 vdd vss sg13g2_inv_1
VC11 src11 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.3281} 18.4u {reset_level-0.3281} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.3281})
RC11 src11 col11 20k
XS11 col11 ibp11 vbn vss colsink
XC11 vdd col11 ramp az_lv en_lv ibp11 out11 vss comparator
XI11 decided11 out11 vdd vss sg13g2_inv_1
VC12 src12 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.3594} 18.4u {reset_level-0.3594} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.3594})
RC12 src12 col12 20k
XS12 col12 ibp12 vbn vss colsink
XC12 vdd col12 ramp az_lv en_lv ibp12 out12 vss comparator
XI12 decided12 out12 vdd vss sg13g2_inv_1
VC13 src13 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.3906} 18.4u {reset_level-0.3906} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.3906})
RC13 src13 col13 20k
XS13 col13 ibp13 vbn vss colsink
XC13 vdd col13 ramp az_lv en_lv ibp13 out13 vss comparator
XI13 decided13 out13 vdd vss sg13g2_inv_1
VC14 src14 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.4219} 18.4u {reset_level-0.4219} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.4219})
RC14 src14 col14 20k
XS14 col14 ibp14 vbn vss colsink
XC14 vdd col14 ramp az_lv en_lv ibp14 out14 vss comparator
XI14 decided14 out14 vdd vss sg13g2_inv_1
VC15 src15 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.4531} 18.4u {reset_level-0.4531} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.4531})
RC15 src15 col15 20k
XS15 col15 ibp15 vbn vss colsink
XC15 vdd col15 ramp az_lv en_lv ibp15 out15 vss comparator
XI15 decided15 out15 vdd vss sg13g2_inv_1
VC16 src16 vss PWL(0 {reset_level} 5.6u {reset_level} 6.1u {reset_level-0.4844} 18.4u {reset_level-0.4844} 18.5u {reset_level} 19.8u {reset_level} 20.0u {reset_level-0.4844})
RC16 src16 col16 20k
XS16 col16 ibp16 vbn vss colsink
XC16 vdd col16 ramp az_lv en_lv ibp16 out16 vss comparator
XI16 decided16 out16 vdd vss sg13g2_inv_1

.control

* run both conversions, one 10 ns count as the largest step
save v(ramp) v(run) v(fast) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16)
tran 5n 22u 0 10n

* write the tables
wrdata ramp.txt v(ramp) v(run) v(fast)
wrdata decisions.txt v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16)
.endc

.end
