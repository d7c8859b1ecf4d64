Pixel and column line for the model's pixel law

* supplies from 0 V, run with uic like the column harness
Vdda vdda 0 PWL(0 0 50n {vdda})
Vddc vddc 0 PWL(0 0 50n {vdd})
Vdd vdd 0 PWL(0 0 50n {vdd})

* reference behind its source impedance
Iref vdda iref PWL(0 0 0.2u 0 0.3u 1u)
Rref iref 0 50Meg
Cref iref 0 0.5p

* photodiode capacitance and a node shunt as the column harness has them
XCPD pd 0 cap_cmim w=3.65u l=3.65u
.option rshunt=1e14

* controls through the kit's buffers and the level shifters
* A long first reset, a bright frame, a reset after it, a dark frame and a
* reset after that. Resets after a frame last 1 us, as in the sequencer.
Ven en_in 0 PWL(0 0 0.1u 0 0.1005u {vdd})
Vsel sel_in 0 PWL(0 0 0.1u 0 0.1005u {vdd})
Vrst rst_in 0 PWL(0 0 0.2u 0 0.2005u {vdd} 9.2u {vdd} 9.2005u 0
+ 12.4u 0 12.4005u {vdd} 13.4u {vdd} 13.4005u 0
+ 16.4u 0 16.4005u {vdd} 17.4u {vdd} 17.4005u 0)
XBR rst_lv rst_in vdd 0 sg13g2_buf_2
XBS sel_lv sel_in vdd 0 sg13g2_buf_2
XBE en_lv en_in vdd 0 sg13g2_buf_2
XLR vddc vdda rst_lv rst 0 lvlshift
XLS vddc vdda sel_lv sel 0 lvlshift
XLE vddc vdda en_lv en_hv 0 lvlshift

* bright frame in three steps of 6.2 nA for 0.6 us, with settled levels between them
Iph pd 0 PWL(0 0 9.5u 0 9.52u 6.2n 10.1u 6.2n 10.12u 0
+ 10.4u 0 10.42u 6.2n 11.0u 6.2n 11.02u 0
+ 11.3u 0 11.32u 6.2n 11.9u 6.2n 11.92u 0)

* pixel, column wire and sink
XPIX vdda rst sel pd col_pixel 0 pixel3t
CW1 col_pixel 0 0.5p
RW col_pixel col 2k
CW2 col 0 0.5p
XSINK col ibp vbn 0 colsink

* the column's comparator, auto-zeroed 100 ns before each rst falls
* A ramp at the 8x slope after the last reset shows how far the column
* follows the ramp through C2 and C1.
Vaz az_in 0 PWL(0 0 0.25u 0 0.2505u {vdd} 9.1u {vdd} 9.1005u 0
+ 12.4u 0 12.4005u {vdd} 13.3u {vdd} 13.3005u 0
+ 16.4u 0 16.4005u {vdd} 17.3u {vdd} 17.3005u 0)
XBA az_lv az_in vdd 0 sg13g2_buf_2
Vrs ramp_src 0 PWL(0 0 18u 0 19u 0.5)
Rrs ramp_src ramp_in 200
CRS ramp_in 0 4p
XCMP vddc col ramp_in az_lv en_lv ibp out 0 comparator
XINV out_n out vdd 0 sg13g2_inv_1

* bank bias, with the ramp held in reset on its current
XBIAS vdda iref en_hv vbn iramp 0 colbias
XRAMP vdda iramp 0 0 en_hv ramp 0 ramp
CB ramp 0 4p

.tran 1n 19.2u uic

.control
save rst_in pd col ramp_in
run
wrdata pixel.txt rst_in pd col ramp_in
.endc
.end
