* One column with its bank and row
.subckt column vdda vdda_ramp vddc vdd vdda_bank vddc_bank vdda_row vddc_row vss iref pd rst_in sel_in az_in
+ run_in en_in slope8x_in decision_n col ramp vbn

* boundary buffers
XBR rst_lv rst_in vdd vss sg13g2_buf_2
XBS sel_lv sel_in vdd vss sg13g2_buf_2
XBA az_lv az_in vdd vss sg13g2_buf_2
XBN run_lv run_in vdd vss sg13g2_buf_2
XBE en_lv en_in vdd vss sg13g2_buf_2
XBP slope8x_lv slope8x_in vdd vss sg13g2_buf_2

* The bank's shared blocks and the row's drivers take their own supply
* ports, so the power bench can charge a column its share of each.

* bank's level shifters into vdda, on the analog core supply
XLN vddc_bank vdda_bank run_lv ramp_run vss lvlshift
XLE vddc_bank vdda_bank en_lv en_hv vss lvlshift
XLP vddc_bank vdda_bank slope8x_lv slope8x vss lvlshift

* row's level shifters and line drivers
XLR vddc_row vdda_row rst_lv rst_shift vss lvlshift
XLS vddc_row vdda_row sel_lv sel_shift vss lvlshift
XDR vdda_row rst_shift rst_drive vss rowdriver
XDS vdda_row sel_shift sel_drive vss rowdriver

* Estimated row lines of a 640-pixel row (40 banks of 16 columns) at a 10 um
* pitch, 6.4 mm of 0.5 um Metal2 each: 1.2 kOhm and 1.2 pF, split into four
* pi sections. The other 639 pixels' reset and select gates hang on the
* sections as one gate each, with their channel at vss, the most charge the
* gates can take. This column's pixel sits at the far end. Not extracted.
CR0 rst_drive vss 150f
RR1 rst_drive rst_1 300
CR1 rst_1 vss 300f
XGR1 vss rst_1 vss vss sg13_hv_nmos w=96u l=0.6u      $ 160 reset gates of 0.6/0.6 um
RR2 rst_1 rst_2 300
CR2 rst_2 vss 300f
XGR2 vss rst_2 vss vss sg13_hv_nmos w=96u l=0.6u      $ 160 reset gates
RR3 rst_2 rst_3 300
CR3 rst_3 vss 300f
XGR3 vss rst_3 vss vss sg13_hv_nmos w=96u l=0.6u      $ 160 reset gates
RR4 rst_3 rst 300
CR4 rst vss 150f
XGR4 vss rst vss vss sg13_hv_nmos w=95.4u l=0.6u     $ 159 beside this column's own

CS0 sel_drive vss 150f
RS1 sel_drive sel_1 300
CS1 sel_1 vss 300f
XGS1 vss sel_1 vss vss sg13_hv_nmos w=320u l=0.6u     $ 160 select gates of 2/0.6 um
RS2 sel_1 sel_2 300
CS2 sel_2 vss 300f
XGS2 vss sel_2 vss vss sg13_hv_nmos w=320u l=0.6u     $ 160 select gates
RS3 sel_2 sel_3 300
CS3 sel_3 vss 300f
XGS3 vss sel_3 vss vss sg13_hv_nmos w=320u l=0.6u     $ 160 select gates
RS4 sel_3 sel 300
CS4 sel vss 150f
XGS4 vss sel vss vss sg13_hv_nmos w=318u l=0.6u      $ 159 beside this column's own

* pixel and column line
XPIX vdda rst sel pd col_pixel vss pixel3t
XSINK col ibp vbn vss colsink

* Estimated column wire of 2 kOhm and 1 pF for a tall column of off
* pixels, split as a pi section. Not extracted.
CW1 col_pixel vss 0.5p
RW col_pixel col 2k
CW2 col vss 0.5p

* bank bias, and the ramp on its own quiet supply
XBIAS vdda_bank iref en_hv vbn iramp vss colbias
XRAMP vdda_ramp iramp ramp_run slope8x en_hv ramp_gen vss ramp

* Estimated ramp bus with 0.3 pF of wire and the C2 load of the bank's
* other 15 comparators (400 fF in series with about 550 fF at x each).
* Not extracted. The ramp bench loads the bus with all 16 comparators.
RB ramp_gen ramp 200
CB ramp vss 3.8p

* comparator and the logic's input inverter
XCMP vddc col ramp az_lv en_lv ibp cmp_out vss comparator
XINV decision_n cmp_out vdd vss sg13g2_inv_1

.ends column
