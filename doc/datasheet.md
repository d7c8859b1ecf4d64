# dipslope datasheet

dipslope converts one column of a 3T CMOS image sensor from the pixel's reset level to a 10-bit code
by the single-slope method. The reset level is stored on the comparator's auto-zero, so the converted
quantity is the column's fall below its reset level, which carries the photo signal and the reset
feedthrough. A ramp shared by a bank of 16 columns rises from vss while the column stays at its
signal level, and a counter shared by the bank is captured by each column when its comparator
decides. The code is the captured count less the latency L, saturated at 0 and 1023.

Every figure here comes from schematic simulation. Nothing is drawn or extracted yet, and the
real-number model is not built. Each figure names its bench, run through `signoff sim` on the
configuration `signoff/dipslope.toml`, one run per corner.

## Pins of one column and its bank

| pin | domain | direction | function |
| --- | --- | --- | --- |
| vdda | 3.3 V | supply | pixel, column sink, bias, level shifters |
| vdda_ramp | 3.3 V | supply | ramp generator, kept apart as a quiet supply |
| vddc | 1.2 V | supply | comparator and the level shifters' input side |
| vdd | 1.2 V | supply | logic and boundary cells |
| iref | vdda | input current | 1 uA into the bank's bias, off while pd is asserted |
| clk | vdd | input | 100 MHz |
| rst_n | vdd | input | asynchronous reset, active low |
| start | vdd | input | level sampled while idle, starts one conversion |
| pd | vdd | input | power-down, takes effect without the clock |
| slope8x | vdd | input | static test pin, ramp eight times steeper |
| code[9:0] | vdd | output | the column's code |
| valid | vdd | output | asserted when convert ends, held until the next convert |
| overflow, underflow | vdd | output | code saturated at 1023 or at 0 |

## Conversion sequence

| phase | length | what happens |
| --- | --- | --- |
| wake | 4 us, only for the first start after pd or reset | bias, reference and auto-zero settle with az closed |
| reset | 1 us | photodiode reset, preamplifier auto-zeroed at the column's reset level |
| release | 0.2 us | az opens, then rst falls 0.1 us later |
| integrate | 2 us | photocurrent discharges the photodiode |
| convert | 128 + L counts at 8x, 1024 + L at 1x | ramp and counter run, each column captures at its first synchronised decision |
| done | until the next start | code, valid and the flags are held |

L is 20 counts at 8x and 39 at 1x, set from the comparator's delay in the `column` bench, and the ramp
is released on the rising clock edge at both slopes.

## Performance

| figure | limit | tt | ss_cold | ff_hot | bench |
| --- | --- | --- | --- | --- | --- |
| code error at 8x, three levels | within 2 counts | -1.00 to -0.17 | 0.99 to 1.51 | -0.92 to -0.87 | column |
| decisions per conversion | exactly 1 | 1 | 1 | 1 | column |
| column drift during convert, 8x | 0.1 count, design target | 0.08 to 0.12 | 0.01 to 0.03 | 0.03 to 0.04 | column |
| sink headroom at full scale | above 0 V | 0.74 V | 0.42 V | 1.08 V | column |
| ramp INL at 1x, 10 to 90 % | 0.49 mV (stretch 0.245 mV) | 0.219 | 0.215 | 0.223 | ramp |
| ramp INL at 8x | | 0.313 | 0.363 | 0.248 | ramp |
| 8x slope over eight times 1x | 0.99 to 1.01 | 0.992 | 0.994 | 0.990 | ramp |
| smallest comparator bias in a bank | at least 1.5 uA | 1.95 | 1.93 | 1.98 | ramp |
| comparator delay spread at 1x | under 10 ns | 1.03 | 0.58 | 8.24 | cmp_delay |
| comparator noise at the column | within 300 uV rms | 228 | 186 | 275 | cmp_noise |
| residual offset, mean + 3 sigma, 30 seeds | within 3 mV | -2.42 to 1.71 | | | cmp_offset |
| auto-zero loop phase margin | at least 60 deg | 83 | 76 | 88 | az_loop |
| column power, ramp excluded | within 90 uW | 51.6 | | | power |
| analog power-down current | within 100 nA | 2.8 | 1.1 | 50.2 | pd |

The corners are tt (27 C, vdda 3.3 V, vdd 1.2 V), ss_cold (-20 C, 3.0 V, 1.08 V, passives at their
worst) and ff_hot (85 C, 3.6 V, 1.32 V, passives at their best). At 1x the column bench converts the
same three levels at tt with a code error of -0.35 to 0.05 count (`make typ`).

![Three conversions at 8x](column_tt.png)

The plot shows the `column` bench at tt on the schematic: the column falls by the photo signal during
integrate, the ramp rises during convert, and the comparator decides once in each conversion.

![Ramp INL at 1x](ramp_inl_tt.png)

The plot shows the ramp's deviation from its best-fit line in the `ramp` bench at tt on the schematic,
with all 16 comparators on the bus.

### Latency and the code error over corners

The comparator's delay at 8x is about 190 ns at tt and about 19 ns longer at ss_cold, so the code
error moves by about 1.9 counts between those corners, against 0.3 count in the plan's budget. L is
therefore set to centre the error across the corners, not at tt alone. At 8x L is 20 counts with the
ramp released on the rising edge, and at 1x it is 39 counts on the rising edge. A level stepped in
tenths of a count across one count at tt (`make steps`) gives the quantisation's own spread, listed
below.

### Power

Column power at tt is 31.9 uW from the transistors over one 1x conversion (13.2 uW from vdda and
18.7 uW from the 1.2 V supplies) and 19.6 uW of logic, one column's logic and a sixteenth of the bank's,
from OpenSTA's `report_power` on the synthesised netlist with the activity of a 16-column conversion.
The clock tree is not counted yet, and the logic exceeds the 9 uW that the plan allotted it.

### Noise

The comparator's noise is an estimate from `.noise` at the operating point after auto-zero, with the
kT/C of x, y and the ramp added, because ngspice has no periodic noise analysis. The ramp's share is
taken with 5.4 pF on the ramp, which overstates it now that the ramp carries about 25 pF.

## Device stress

The `column` bench prints the peak gate and drain stress of the pixel's devices. The 3T pixel drives
its reset and select gates to vdda with the bulk at vss, so their gates see the whole analog supply.

| device | tt | ss_cold | ff_hot | rating |
| --- | --- | --- | --- | --- |
| reset gate | 3.37 V | 3.05 V | 3.68 V | 3.3 V |
| source follower gate | 3.30 V | 2.91 V | 3.39 V | 3.3 V |
| select gate | 3.35 V | 3.05 V | 3.66 V | 3.3 V |

The reset and select gates exceed the 3.3 V rating at tt by the buffer's overshoot and at ff_hot by
the supply, and the source follower's gate exceeds it at ff_hot. This is unmet, and it is forced by the
3T pixel with its gates driven to vdda. The level shifters, the bias and the ramp park their control
and mirror gates at vdda, which is up to 3.6 V at ff_hot, with every such device at the longer lengths
of the hv rating.

## Not run

- The drawn comparator core, its DRC, LVS and extraction, and the extracted delay spread.
- The real-number model, its agreement with the transistors and the dynamic range.
- The logic's self-checking bench and reset test as sign-off rows, and the stock OpenROAD flow.
- Mismatch at ss_cold and ff_hot, and mismatch of the ramp and the bias.
- The crossings of the corners (slow and cold, fast and hot at low supply, passives against
  transistors), apart from one ramp run at ff_hot with the low supplies (INL 0.244 mV).
- The runaway runs with the clock stopped during convert and with vdd absent.
