* One column with its bank
.subckt column vdda vdda_ramp vddc vdd vss iref pd rst_in sel_in az_in run_in en_in slope8x_in decision_n col ramp vbn

* boundary buffers
XBR rst_lv rst_in vdd vss sg13g2_buf_2
XBS sel_lv sel_in vdd vss sg13g2_buf_2
XBA az_lv az_in vdd vss sg13g2_buf_2
XBN run_lv run_in vdd vss sg13g2_buf_2
XBE en_lv en_in vdd vss sg13g2_buf_2
XBP slope8x_lv slope8x_in vdd vss sg13g2_buf_2

* level shifters into vdda, on the analog core supply
XLR vddc vdda rst_lv rst vss lvlshift
XLS vddc vdda sel_lv sel vss lvlshift
XLN vddc vdda run_lv ramp_run vss lvlshift
XLE vddc vdda en_lv en_hv vss lvlshift
XLP vddc vdda slope8x_lv slope8x vss lvlshift

* pixel and column line
XPIX vdda rst sel pd col_pixel vss pixel3t
XSINK col ibp vbn vss colsink

* Estimated column wire of 2 kOhm and 1 pF for a tall column of off
* pixels, split as a pi section. Not extracted.
CW1 col_pixel vss 0.5p
RW col_pixel col 2k
CW2 col vss 0.5p

* bank bias, and the ramp on its own quiet supply
XBIAS vdda iref en_hv vbn iramp vss colbias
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
