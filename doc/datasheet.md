# dipslope datasheet

dipslope converts one column of a 3T CMOS image sensor from the pixel's reset level to a 10-bit code
by the single-slope method. The reset level is stored on the comparator's auto-zero, so the converted
quantity is the column's fall below its reset level, which carries the photo signal and the reset
feedthrough. A ramp shared by a bank of 16 columns rises from vss while the column stays at its
signal level, and a counter shared by the bank is captured by each column when its comparator
decides. The code is the captured count less the latency L, saturated at 0 and 1023.

The comparator is drawn (layout/comparator.py) and every bench that contains it simulates its
C-only extraction, with the pixel, sink, bias, ramp and level shifters as schematics with estimated
wire loads. A figure marked "extracted" comes from such a run, one marked "schematic" from a run of
the schematic comparator, and one marked "model" from the real-number model. Unless a run is named,
a figure comes from CI's `signoff run signoff/dipslope.toml` on a clean clone of the design as
committed (2026-12-27, 32.1 minutes for the whole of CI on 8 cores, with nothing else running),
one run per corner.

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


## Operating conditions

| condition | range | signed-off corners |
| --- | --- | --- |
| vdda, vdda_ramp | 3.0 to 3.6 V | 3.3 V (tt), 3.0 V (ss_cold), 3.6 V (ff_hot) |
| vddc, vdd | 1.08 to 1.32 V | 1.2 V (tt), 1.08 V (ss_cold), 1.32 V (ff_hot) |
| temperature | -20 to 85 C | 27 C (tt), -20 C (ss_cold), 85 C (ff_hot) |
| iref | 1 uA into the IP | settled within 2 us of pd falling, off while pd is asserted |
| clk | 100 MHz | |

ss_cold takes the passives at their worst and ff_hot at their best. The crossings of these ranges
that CI does not run are listed under Crossings.

## Conversion sequence

| phase | length | what happens |
| --- | --- | --- |
| wake | 8 us, only for the first start after pd or reset | bias, reference and auto-zero settle with az closed |
| reset | 1 us | photodiode reset, preamplifier auto-zeroed at the column's reset level |
| release | 0.2 us | az opens, then rst falls one cycle (10 ns) later |
| integrate | 2 us | photocurrent discharges the photodiode |
| convert | 128 + L counts at 8x, 1024 + L at 1x | ramp and counter run, each column captures at its first synchronised decision |
| done | until the next start | code, valid and the flags are held |

L is 8 counts at 8x, with the ramp released on the rising clock edge, and 13 counts at 1x, with the
ramp released on the falling edge half a cycle before the count starts. The 8x latency was set from
the extracted comparator in the `column` bench at tt, ss_cold, ff_hot and the six crossings, where
it gives the smaller worst 8x code error of the two nearest counts (1.47 counts, against 1.62 at 9,
which is the same runs less one count), and the 1x latency from the `column_1x` bench at tt, ss_cold
and ff_hot in the same way. The wake is long enough for the bank's bias to settle from a reference
that arrives 2 us after pd falls and for y to settle within 0.1 mV.

## Performance

The corners are tt (27 C, vdda 3.3 V, vdd 1.2 V), ss_cold (-20 C, 3.0 V, 1.08 V, passives at their
worst) and ff_hot (85 C, 3.6 V, 1.32 V, passives at their best).

| figure | limit | tt | ss_cold | ff_hot | bench | source |
| --- | --- | --- | --- | --- | --- | --- |
| code error at 8x, three levels | within 2 counts, 1.8 own row | -0.21 to 0.29 | 0.25 to 1.14 | -0.53 to 0.13 | column | extracted |
| decisions per conversion | exactly 1 | 1 | 1 | 1 | column | extracted |
| column drift during convert, 8x | 0.1 count, own row | -0.003 to 0.037 | -0.011 to 0.031 | 0.007 to 0.041 | column | extracted |
| rst and sel above vdda | at most 0 mV, own row | -1.83, -1.82 | -1.90, -1.89 | -1.79, -1.78 | column | extracted |
| sink headroom at full scale | above 0 V | 0.73 V | 0.41 V | 1.07 V | column | extracted |
| ramp INL at 1x, 10 to 90 % of the 0.5 V swing (50 to 450 mV above its reset level) | 0.49 mV (stretch 0.245 mV) | 0.231 | 0.192 | 0.262 | ramp | extracted |
| 8x slope over eight times 1x | 0.99 to 1.01, own row | 0.9999 | 0.9999 | 0.9999 | ramp | extracted |
| comparators of 16 that decide, 1x and 8x | 16, own rows | 16, 16 | 16, 16 | 16, 16 | ramp | extracted |
| slope over the last 5 % of convert | at least 0.95, own row | 0.995 | 0.997 | 0.988 | ramp | extracted |
| comparator delay at 1x, mean of five levels | | 99.5 ns | 102.9 ns | 92.7 ns | cmp_delay | extracted |
| comparator delay at 8x, mean of five levels | | 58.8 ns | 62.5 ns | 56.5 ns | cmp_delay | extracted |
| comparator delay spread at 1x, column falls of 25 to 475 mV | under 10 ns | 0.54 | 1.17 | 3.59 | cmp_delay | extracted |
| comparator noise at the column | within 300 uV rms, 270 own row | 218 | 190 | 252 | cmp_noise | extracted |
| residual offset, mean and 3 sigma, 30 seeds | within 3 mV, 2.4 own row | -0.09 to 1.87 | | | cmp_offset | extracted |
| nominal offset, extracted less schematic | within 0.3 mV, own row | 0.047 | -0.036 | 0.140 | extraction | extracted, schematic |
| 8x delay, extracted less schematic | within 10 ns, own row | 7.57 | 8.53 | 7.46 | extraction | extracted, schematic |
| auto-zero loop phase margin | at least 60 deg | 74.9 | 71.4 | 78.0 | az_loop | extracted |
| auto-zero loop gain | | 19.8 | 22.9 | 17.0 | az_loop | extracted |
| y at az opening after pd, from its final value | within 0.1 mV, own row | 0.063 | 0.055 | 0.062 | az_settling | extracted |
| column power, ramp excluded, 1x level near code 413 | within 90 uW | 73.0 | | | power | extracted and routed logic |
| column power, ramp excluded, 1x level near code 908 | within 90 uW, own row | 70.6 | | | power | extracted and routed logic |
| analog power-down current | within 100 nA | 3.4 | 0.5 | 87.0 | pd | extracted |
| model less transistors, 8x, three levels | within 1 count | 0, 0, 0 | | | model | model and extracted |
| INL of the model's 1x histogram, 16 hits a code | 1 LSB, own row at ff_hot | 0.33 | 0.36 | 0.39 | model | model |
| dynamic range with the pixel's reset noise | stretch, at least 54 dB | 63.9 | 64.4 | 63.3 | model | model |
| failures of the logic bench | 0 | 0 | | | logic | RTL around the model |
| outputs unknown after reset | 0 | 0 | | | logic_reset | RTL and netlist |
| violations after routing | 0 | 0 | | | flow | routed bank |
| worst setup slack, slow and fast, 5 % derate | at least 0 | 0.979 ns | | | flow | routed bank |
| worst hold slack, slow and fast, 5 % derate | at least 0 | 0.104 ns | | | flow | routed bank |

The expected code is the column's fall from its level when az opens, over one count of the ramp's
slope fitted on 10 to 90 % of its convert swing, so the ramp's release delay counts as code error.
The ramp INL figures hold for one scene: the bank's 16 columns spread evenly from 30 to 530 mV below
their reset level. A bank whose columns sit at one level bows the ramp more than this spread does.

The model rows judge tt (agreement) and ff_hot (INL), and the logic and flow rows run once with no
analog corner, so their values sit in the tt column.

At 1x the `column_1x` bench converts the same three levels with a code error of -0.33 to -0.03
count at tt, 0.44 to 0.63 at ss_cold and -1.53 to -1.08 at ff_hot (`column_1x` at each corner,
2026-12-27, in the working tree on the committed design), with one decision in every conversion.

![Three conversions at 8x](column_tt.png)

The plot shows the `column` bench at tt with the extracted comparator, from the CI run: the column falls by the photo
signal during integrate, the ramp rises during convert, and the comparator decides once in each
conversion. Both plots are generated by `doc/plots.py` from the benches' waveforms.

![Ramp INL at 1x](ramp_inl_tt.png)

The plot shows the ramp's deviation from its best-fit line in the `ramp` bench at tt (CI run), with all 16
extracted comparators on the bus and their columns spread evenly from 30 to 530 mV below their reset
level. The bow is larger than with the first drawn core (0.174 mV at tt,
0.204 mV at ff_hot), so the stretch row of 0.245 mV is missed at ff_hot (0.262 mV). Its cause in the
new comparator's load on the bus has not been separated.

### Input range and gain

The input is the column's fall from its level when az opens. A code is one clock period of ramp, so
the gain follows the ramp's slope, which the model bench fits on the column's bus at each corner.

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| ramp slope at 1x | 63.0 mV/us | 57.1 mV/us | 70.0 mV/us |
| 1x code | 0.630 mV | 0.571 mV | 0.700 mV |
| 8x code | 5.04 mV | 4.57 mV | 5.60 mV |
| input range at 1x, 1023 codes | 645 mV | 584 mV | 716 mV |
| photodiode capacitance | 22.6 fF | 24.7 fF | 20.6 fF |
| follower gain | 0.842 | 0.834 | 0.847 |
| conversion gain at the column | 5.96 uV/e | 5.42 uV/e | 6.59 uV/e |

Figures come from the model bench's block runs in the CI run (schematic pixel and ramp, extracted
comparator on the bus). The `ramp` bench, with all 16 comparators on the bus, takes 8.0, 8.9 and
7.1 us to swing 0.5 V at tt, ss_cold and ff_hot, so the whole 0.5 V pixel swing and a dark pedestal
convert at every corner. The gain moves by about 23 % from ss_cold to ff_hot, mostly with the
integrating capacitor and the bias current.

### Code error over levels and corners

`make levels` converts eight levels from the dark pedestal to the top of the pixel's swing at 8x at
each corner (`levels`, extracted comparator, 2026-12-26, in the working tree, on the comparator
before its decision stage and post-amplifier got fixed tails, with L at 9 counts at 8x). It was not
run again on the present comparator, so this table is of the earlier one.

| corner | expected codes | code error | worst |
| --- | --- | --- | --- |
| tt | 4.9 to 107.7 | -0.91 to 0.18 | -0.91 at code 4 |
| ss_cold | 4.5 to 107.4 | -0.45 to 0.73 | 0.73 at code 95 |
| ff_hot | 5.3 to 107.8 | -0.99 to -0.21 | -0.99 at code 78 |

The worst code error over the levels and corners is -0.99 count at ff_hot, against the limit of 2, and
every conversion decides exactly once. The tt and ss_cold sweeps stopped at the bench's 30-minute
limit the first time, with other sweeps sharing the cores, and were run again with fewer beside them,
with the same bench and design.

`make steps` steps the middle level at tt and 8x over 12 levels 7 pA of photocurrent apart, which
spans 51.21 to 52.23 expected counts (`column`, extracted comparator, 2026-12-26, in the working tree
on the earlier comparator, not run again on the present one). The codes read 51 and 52, with code errors from -0.68 to 0.23 count, within
the design review's target of +-0.75 count at tt.

The comparator's delay at 8x changes by 6.0 ns over the three corners on the extracted core (58.8,
62.5 and 56.5 ns), against the 5 ns that the design review asked for, and by 17.2 ns over the six
crossings (50.8 ns at fast_cold_high to 68.0 ns at slow_hot, `make crossings`). About half of the
change over the corners comes from the real 8x ramp, whose slope is 19 % lower at ss_cold than at
ff_hot. The miss stands in `signoff/pending`. On the schematic the delay reads 51.2, 54.0 and
49.1 ns (`extraction`, CI run).

### Mismatch

`make mc` runs 200 seeded offset samples at tt on the extracted comparator and prints their summary
with `doc/mc_summary.py`. On the present comparator it does not complete: in the run of 2026-12-27
on the committed design, in the working tree, 3 of the 200 runs (seeds 147, 178 and 194) stopped with
ngspice's 'timestep too small' as the decision stage flipped, and the summary script refuses an
incomplete set, so no 200-sample figures are given. This stands in `signoff/pending`.

CI's 30 samples read 0.33 to 1.93 mV (mean 0.89 mV, sigma 0.33 mV, mean less and plus 3 sigma -0.09
to 1.87 mV), within the specification's 3 mV and the 2.4 mV that the core is held to. The offset is
the rising trip less the az level, so about half of the hysteresis, 1.81 to 2.42 mV over the same
samples (mean 2.11 mV), sits in its mean. On an earlier decision stage (2.4/8 um devices on a 4:1
mirror, before the auto-zero drivers were widened), mismatch on one group of devices at a time (30
samples each, schematic) read a column-referred sigma of 0.19 mV for the input pair, 0.18 mV for the
auto-zero switches, 0.14 mV for the decision stage, 0.08 mV for the bias and 0.06 mV for the loads.
The breakdown was not repeated on the present stage. Without mismatch the extracted core reads 0.87,
0.57 and 1.08 mV at tt, ss_cold and ff_hot, within 0.14 mV of its schematic at every corner
(`extraction`, CI run).

### Power

The column power at tt is 73.0 uW over a 1x conversion of 3.5 nA during the first 1.8 us of
integrate (code 413), and 70.6 uW at 8.2 nA (code 908), where the comparator waits for the ramp
through most of convert (`power`, extracted core, CI run). The
comparator's decision stage and post-amplifier run on fixed tails, so its draw hardly depends on
whether it waits, has decided, or sees the ramp reset. At code 413 the figure is made of 47.1 uW that
the column's own transistors draw over one 1x conversion, 1.07 uW as its share of the blocks it
shares, and 24.9 uW of logic, one column's logic and a sixteenth of the bank's. The bank's colbias,
reference and three level shifters draw 17.0 uW, of which a column is charged a sixteenth, and the
row's two level shifters and line drivers draw 9.0 uW, of which a column is charged a 640th. The
harness feeds the shared blocks through their own supply sources, so the power bench prints the own
and shared parts apart (`own_uw`, `shared_uw`, `bank_uw`, `row_uw`). The logic figure comes from
OpenROAD's power report on the stock flow's routed bank of 16 columns, with its clock tree and
extracted parasitics, at the activity of a 16-column 1x conversion.

### Noise

The comparator's noise is an estimate from `.noise` at the operating point after auto-zero, with the
kT/C of x, y and the ramp added, because ngspice has no periodic noise analysis. At ff_hot it is made
of the preamplifier (145 uV), the kT/C of x (182 uV) and y (88 uV), and the ramp (43 uV), 252 uV in
all. Below 400 kHz the held comparator's coupling from its later stages back to x reads as negative
capacitance on the drawn core, so the capacitances are taken above it.

## Real-number model

The model in `model/` is SystemVerilog with real-valued ports, one module a block, around the RTL of
the bank and column, which it runs unchanged in Icarus. Its parameters come from block runs that the
`model` bench makes at the same corner through the corner's models and the extracted comparator.

| module | law | parameters and the run that gives them |
| --- | --- | --- |
| `pixel_model` | soft reset pd = A + S ln(t + t0), with t0 = exp((pd0 + F - A) / S) from the level pd0 that the last frame left; rst's fall takes F off pd and adds a reset noise sample of sqrt(kT/2C); the photocurrent discharges C; col = V0 + G (pd - pr) + B (pd - pr)^2 about a reference level pr | `benches/model_pixel.sp`: A and S from a 9 us reset, checked on 1 us resets after a bright and a dark frame; F at rst's fall; C, G and B from settled levels between three equal charge steps |
| `ramp_model` | ramp = S t + K t^2 from a start delay after ramp_run, up to the level that the run reached | `benches/model_ramp.sp`: the column's ramp bus (the same estimate as the column level, with one comparator), 1x and 8x |
| `comparator_model` | decides when (ramp - ramp_az) - (col_az - col - Tf dramp/dt) crosses the offset plus one noise sample a decision; out rises D (s / s8)^-n later and falls when the balance drops by the hysteresis | offset and hysteresis from `cmp_offset` without mismatch, noise from `cmp_noise`, D and n from the ten delays of `cmp_delay` at both slopes less the time the ramp takes to cover the offset, Tf from a ramp coupled into the pixel run's column through the extracted comparator |
| `channel`, `tb_model` | one column, and the bank of 16 around the RTL | the column bench's starts and photocurrent pulses, read from `benches/conversions.spice` |

The parameters of the CI run are:

| parameter | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| soft reset slope S | 25.6 mV | 22.3 mV | 28.8 mV |
| reset law against the short resets | 0.10 mV | 1.35 mV | 3.69 mV |
| rst feedthrough F | 31.7 mV | 26.4 mV | 38.0 mV |
| pixel reset noise at pd | 303 uV | 266 uV | 346 uV |
| column's rise while the 8x ramp runs | 2.01 mV | 1.77 mV | 2.29 mV |
| ramp start delay, 1x and 8x | 17.4 ns, 8.2 ns | 17.7 ns, 9.8 ns | 18.0 ns, 7.4 ns |
| ramp INL of the fitted law | 0.013 LSB | 0.013 LSB | 0.013 LSB |
| residual offset, nominal | 0.87 mV | 0.57 mV | 1.08 mV |
| hysteresis | 2.12 mV | 2.10 mV | 1.12 mV |
| comparator noise | 218 uV | 190 uV | 252 uV |
| delay at 8x, offset's share taken out | 57.0 ns | 61.1 ns | 54.5 ns |
| delay exponent n | 0.195 | 0.200 | 0.167 |

At ff_hot x drifts over the offset bench's 100 us sweep at 85 C, which moves the falling trip, so
the hysteresis read there is not the decision stage's own.

At tt the model's codes for the column bench's three levels at 8x differ from the column on
transistors in the same run by 0, 0 and 0 counts. In CI the column
on transistors runs beside the model only at tt, where the agreement is judged, because it takes
about 7 minutes. `make model` compares the other corners as well.

The model leaves out the ramp's kickback from the bank's other comparators (the `ramp` bench has it),
the column's settling after the photocurrent, the photodiode's leakage, mismatch, and the delay's
change with the column level. The reset law's largest miss against the short resets, 3.69 mV at
ff_hot in the CI run, sits in the reset level that az stores, and moves the code only through the
creep in the 10 ns before rst falls.

### Ramp histogram and dynamic range

`make model` runs the model bench at the three corners with 64 hits a code: the column of each of
the 16 model columns is driven evenly from 4 LSB above its level at az to 4 LSB past the top code at
1x, one level a column and conversion, and 66,048 codes from 4,128 conversions of the bank give the
histogram. DNL is each code's share against the mean, and INL is the sum of the DNL less its
best-fit line. The
dynamic range is the range from the mean dark code to code 1023 over the rms spread of 128 dark
codes with the pixel's reset noise and the comparator's noise, quantisation included.

| corner | INL (LSB) | DNL (LSB) | dark rms (LSB) | dynamic range | model less transistors, 8x, three levels |
| --- | --- | --- | --- | --- | --- |
| tt | 0.19 | 0.25 | 0.63 | 63.9 dB | 0, 0, 0 |
| ss_cold | 0.18 | 0.27 | 0.60 | 64.4 dB | 1, 0, 0 |
| ff_hot | 0.21 | 0.27 | 0.67 | 63.3 dB | 1, 0, 0 |

`make model` ran in the working tree on the committed design on 2026-12-27, with the crossings
sharing the cores. With `compare=1` it also runs the column on transistors beside the model at
ss_cold and ff_hot, where CI does not, and the agreement holds within one count at all three corners.

![Model histogram INL and DNL at 1x](model_histogram.png)

The plot is generated by `doc/model_summary.py` from the `make model` run. CI runs the same bench
with 16 hits a code, where the spread of the estimate is twice as large and the INL read 0.33, 0.36
and 0.39 LSB at tt, ss_cold and ff_hot. The ramp law's own INL is under 0.01 LSB at every corner.

## Logic

The bank's sequencer and counter and each column's synchroniser and capture are SystemVerilog
(`rtl/`). The `logic` bench runs `tb/tb_logic.sv` in Icarus around the model with exact, noiseless
parameters (`tb/logic_parameters.sv`), so each decision lands in a chosen clock cycle and the
expected code is exact. It makes 414 checks in 11 cases, a number that follows L:

| case | what is checked |
| --- | --- |
| reset and power-down | outputs known in reset, en low in power-down and following pd |
| 8x after power-down | codes 0, 1, 2, 31, 63, 64, 95, 125, 126 and 127, underflow and overflow, with the wake |
| 8x, first counts | decisions at counts 0 to L+1 |
| 8x, last counts | decisions in the last L counts of the convert give their codes, and overflow only past 127 |
| 1x | codes 0, 1, 2, 255, 511, 512, 767, 1021, 1022 and 1023, underflow and overflow |
| 1x, first and last counts | decisions at counts 0 to L+1 and in the last L counts |
| pd with the clock stopped | clock stopped at count 60 of an 8x convert, pd raised: en, ramp_run, az, rst_in, sel_in and convert fall at once, captured codes hold |
| restart after pd | 8x conversion with its wake after the stopped clock returns |
| reset in convert | rst_n pulled low at count 500 of a 1x convert: controls fall at once, columns clear |
| restart after reset | 1x conversion with its wake |

Every conversion also checks the widths of az, rst_in, sel_in and ramp_run, ramp_run's release half
a cycle before convert, the count bus at every falling edge, and that each column's outputs hold
from the end of a conversion to the next convert. The `logic_reset` bench holds rst_n low from time
0 with every input known and counts the output bits of the bank and 16 columns that are unknown, at
four moments through reset and power-down, on the RTL and on the Yosys netlist with the kit's cell
models.

The `flow` bench runs the kit's stock OpenROAD flow on the bank of 16 columns (`flow/run.py`,
`flow/config.mk`) and times the routed result with its parasitics at the slow and fast corners, each
in its own session, at 100 MHz with a 5 % derate.

| figure | value |
| --- | --- |
| failures of the logic bench | 0 of 414 checks |
| unknown outputs after reset, RTL and netlist | 0 and 0 |
| standard cells, fillers excluded | 1,685 cells, 27,056 um2 |
| violations after detailed routing | 0 |
| setup slack, slow and fast | 0.979 ns and 1.881 ns |
| hold slack, slow and fast | 0.255 ns and 0.104 ns |
| clock gating and latch checks, each corner | 33 and 33, none unchecked |

The clock tree is built only on clk, the bank's gated clock and the 16 columns' capture clocks, with
no delay chains to balance the gated trees, because those chains put each clock gate's latch late
against its AND gate and toggled on every edge. Each column's synchroniser clock drives four pins and
hangs on its AND gate.

## Image lag and supply step

The soft reset still creeps when az opens, faster after a bright frame, and the creep until rst
falls counts as signal. rst falls one cycle after az, through the row driver, 12.5 to 13.2 ns after
the auto-zero switches are open. The `image_lag` bench (`make lag`, benches/jobs.toml) converts a
dark frame after a dark one and a dark frame after a bright one (7.8 nA, near the top of the swing)
at 8x, and prints their difference (2026-12-26, extracted comparator, in the working tree on the
earlier comparator with L at 9 counts at 8x; not run again on the present one).

| corner | dark after bright less dark after dark | code errors of the four conversions |
| --- | --- | --- |
| tt | -0.74 mV (0 counts) | -0.91, -0.91, 0.02, -0.77 |
| ss_cold | -0.62 mV (-1 count) | -0.45, 0.56, 0.33, -0.31 |
| ff_hot | -0.86 mV (-1 count) | -0.34, -0.35, -0.09, -1.20 |

With rst falling 10 cycles after az the lag read -2.09 mV at tt. The remaining lag is about 0.15
count at 8x, and about 1.2 codes at 1x.

colbias kicks vbn towards its level when en rises. The kick is a pulse of about 100 ns, after which
its node is tied to vbn, so the kick capacitor holds no supply. The `vdda_step` bench (`make supply`)
converts at 8x with and without a 10 mV step on vdda with a 1 ns edge in the middle of a convert,
with the ramp's own supply left quiet.

| tt | vbn peak | column shift | code | expected | code error |
| --- | --- | --- | --- | --- | --- |
| no step | 0.001 mV | -0.188 mV | 95 | 94.84 | 0.16 |
| 10 mV step | 0.052 mV | 0.208 mV | 95 | 94.75 | 0.25 |
| 10 mV step, kick node held at vdda, earlier core | 1.39 mV | -0.099 mV | 95 | 94.57 | 0.43 |

The step moves the expected code by 0.09 count. The first two rows come from `make supply` on
2026-12-26 in the working tree on the earlier comparator, and were not run again on the present one. The last row is the same bench on 2026-12-25 with the earlier core and colbias before the
kick became a pulse, where the step moved the expected code by 0.22 count.

## Power-down and wake

In power-down every bias branch is cut, the preamplifier's loads are cut at their sources, and x and
y are parked at vss through the closed auto-zero switches, so the column's rise at wake cannot lift x
past the lv rating. The level shifters come up low without vdd and fall low if vdd is lost while their
outputs are high. A ramp left running stops between 1.07 V (ff_hot) and 1.48 V (ss_cold).

| case | limit | tt | ss_cold | ff_hot | bench |
| --- | --- | --- | --- | --- | --- |
| peak x and lv gate stress, clock stopped in convert | 1.5 V | 1.32 V | 1.21 V | 1.42 V | runaway_clock |
| peak x and lv gate stress, vdd lost in convert | 1.5 V | 1.26 V | 1.16 V | 1.36 V | runaway_vdd |
| highest level shifter output without vdd | 0.3 V | 27 nV | 23 nV | 92 nV | runaway_vdd |
| highest x of 16 comparators, ramp left running | 1.5 V | 1.15 V | 1.09 V | 1.22 V | ramp |

x itself stays at or below 1.22 V in every case. The rest of each figure is the gate stress of the
auto-zero devices while az switches. Before the az input was given empty tracks in the drawn core, its
edge pulled azb 0.19 V below vss through 11 fF of coupling, and the clock-stopped case read 1.51 V at
ff_hot.

## Device stress

rst and sel drive a row line of 640 pixels (40 banks of 16 columns at a 10 um pitch), modelled as the
other pixels' reset and select gates on four pi sections of an estimated 1.2 kOhm and 1.2 pF of
Metal2, with the column's own pixel at the far end. `rowdriver` turns a pre-pull-down on while its
pull-up is still fully on, so the line is 74 to 93 mV below vdda before the pull-up's gate rises, and
the line rises through the pull-up alone, so neither edge lifts it above vdda. A long diode holds the
high line about 1.8 mV below vdda. The `column` bench prints the excess of each line over vdda at
the driver and at the pixel as an own row (at most 0 mV), and the peak gate and drain stress of the
pixel's devices. The 3T pixel drives its reset and select gates to vdda with the bulk at vss, so
their gates see the whole analog supply.

| device | tt | ss_cold | ff_hot | rating |
| --- | --- | --- | --- | --- |
| reset gate | 3.30 V | 3.00 V | 3.60 V | 3.3 V |
| source follower gate | 3.21 V | 2.92 V | 3.49 V | 3.3 V |
| select gate | 3.30 V | 3.00 V | 3.60 V | 3.3 V |

The reset and select gates exceed the kit's 3.3 V rating (process specification, HV-NMOS section,
VGS at 27 C for L of at least 0.6 um) at ff_hot by the supply, and the reset gate exceeds it at tt by
4 mV because the photodiode sits a few mV below vss when rst rises. The source follower's gate
exceeds it at ff_hot. This is unmet, and it is forced by the 3T pixel with its gates driven to vdda.
The level shifters and row drivers that drive those gates swing the whole of vdda, so in block runs
outside CI at ff_hot the shifter's latch sees 4.01 V from gate to drain while its internal node
undershoots to -0.41 V during a write, its output stage 3.72 V, and the row driver 3.70 V of gate
stress. That is unmet as well.

The bench does not show the row line's coupling from the array. In a block run at tt with every
other column rising 0.5 V in 50 ns while sel is high, sel rises 27.6 mV above vdda at the driver and
57.8 mV at the far end, which the 1.8 mV hold does not cover. This stands in `signoff/pending`.

## Drawn comparator

The comparator sums the column and the ramp onto x through two 400 fF caps. Its preamplifier is an
nmos pair on a 12 uA tail whose pmos diodes are shunted by bleeders carrying 87 % of each branch and
by a cross-coupled pair at three quarters of the diode's size, so the input devices' own output
conductance sets a gain of about 20 (loop gain 19.8, 22.9 and 17.0 at tt, ss_cold and ff_hot on the
schematic). Auto-zero shorts each gate to its own drain through a split switch whose midpoint is tied
to the tail while az is open. The phases are break-before-make: the switches next to x and y open,
and only then do the midpoint ties close, and on the way back the ties open before the switches
close. The y side is the x side at twice the width and half the resistance, and both sides carry
half-size dummies, so no device is trimmed to one extraction. The decision stage is a 16/1 um pmos
pair on the preamplifier's outputs that steers a fixed 9.6 uA tail into a pair of 1.2/4 um diodes
beside a cross-coupled pair 30 % stronger, which gives the hysteresis. The post-amplifier is an nmos
pair on the latch's outputs with a mirror load on a fixed 4 uA tail, and drives out through two
inverters. Its mirror load shares the cut device of the preamplifier's loads, so it leaks little in
power-down. With every tail fixed the comparator draws about the same in each state of a conversion.

The core is 102.1 um by 144.3 um (14,728 um2), against 29,918 um2 for the first drawn core. The
hold cap lies over the switch, input and tail rows, the pole caps over the loads, and C1 and C2 beside
the array. The input pair and the decision pair are common-centroid with dummies, the bleeders and
the decision stage's pmos pair are mirrored about the axis, and x and y run as mirror images with two empty tracks beside
them. `make layout` draws it, checks LU.b and the wide-metal spacing with the project's own script
(the largest distance from N+ diffusion to a substrate tie is 8.73 um against 20 um), runs DRC, LVS
and the extraction through `signoff/comparator.toml`, and prints the extracted wiring capacitance of
each mirrored pair with `layout/pairs.py`, which fails when a judged pair differs by more than 5 %.

| pair | wiring capacitance, extracted | difference |
| --- | --- | --- |
| x, y | 37.31 fF, 37.36 fF | 0.1 % |
| d1, d2 | 24.84 fF, 25.13 fF | 1.1 % |
| v1, v2 | 12.33 fF, 12.41 fF | 0.6 % |
| o1, o2 | 6.76 fF, 6.74 fF | 0.3 % |
| z1, z2 | 9.00 fF, 9.27 fF | 2.9 % |
| m1, m2, printed and not judged | 12.27 fF, 13.15 fF | 6.7 % |

m1 and m2 are the midpoints of the auto-zero switches, where the y side's devices are twice as wide.
The bias reference pr couples into no output, and no d net couples into o1 or o2.

Only the comparator is drawn, so a column's area is an estimate from the drawn core, the routed
logic and the capacitors and devices of the schematic blocks, without their wiring:

| part | area | basis |
| --- | --- | --- |
| comparator core | 14,728 um2 | drawn |
| column logic and a sixteenth of the bank's | 1,691 um2 | 27,056 um2 of standard cells for the bank of 16 in the stock flow, over 16 |
| column sink | about 400 um2 | five 4/4 um hv devices with spacing |
| a sixteenth of the ramp | about 1,000 um2 | four 59.5 um cap_cmim squares (14,161 um2) and about 1,500 um2 of devices, over 16 |
| a sixteenth of colbias | about 60 um2 | its 0.65 pF kick capacitor and devices, over 16 |
| column, estimated | about 18,000 um2 | |

The pixel and the row's level shifters and drivers belong to the array and are not counted.

![Drawn comparator](comparator_layout.png)

The picture is generated from the GDS by `layout/snapshot.py` (`make doc/comparator_layout.png`).

## Crossings

`make crossings` runs each block's shortest bench at six crossings of the corners in
`benches/crossings.toml`, once and outside CI. The figures below come from those benches run through
`signoff sim` on 2026-12-27 with the extracted comparator of the committed design, in the working
tree, with other sweeps sharing the cores; pd and the ramp at fast_hot_wcs were run in a separate
call of the same benches. The ramp and delay benches ran there before their decks got the 100 TOhm
node shunt (see Not run or not met).

| crossing | process, temperature, vdd, vdda, passives |
| --- | --- |
| slow_cold | ss, -20 C, 1.08 V, 3.0 V, typical |
| slow_hot | ss, 85 C, 1.08 V, 3.0 V, typical |
| fast_cold_high | ff, -20 C, 1.32 V, 3.6 V, typical |
| fast_hot_low | ff, 85 C, 1.08 V, 3.0 V, typical |
| slow_cold_bcs | ss, -20 C, 1.08 V, 3.0 V, best case |
| fast_hot_wcs | ff, 85 C, 1.32 V, 3.6 V, worst case |

| figure | limit | slow_cold | slow_hot | fast_cold_high | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| code error at 8x, three levels (column) | within 2 counts | 0.16 to 0.93 | 1.12 to 1.47 | -0.62 to -0.29 | 0.37 to 0.98 | -0.05 to 0.69 | -0.04 to 0.70 |
| decisions per conversion (column) | exactly 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| rst and sel above vdda (column) | at most 0 mV | -1.89 | -1.65 | -2.10 | -1.40 | -1.89 | -1.78 |
| comparator delay at 8x (cmp_delay) | | 60.8 ns | 68.0 ns | 50.8 ns | 60.7 ns | 59.0 ns | 59.3 ns |
| delay spread at 1x, column falls of 25 to 475 mV (cmp_delay) | under 10 ns | 1.16 | 0.25 | 1.77 | 3.32 | 1.19 | 4.39 |
| auto-zero phase margin (az_loop) | at least 60 deg | 71.0 | 78.9 | 71.9 | 75.8 | 71.0 | 75.0 |
| power-down current (pd) | within 100 nA | 0.52 | 5.50 | 8.28 | 69.4 | 0.52 | 87.0 |
| ramp INL at 1x, 10 to 90 % of the 0.5 V swing (ramp) | 0.49 mV | 0.205 | 0.189 | 0.260 | 0.236 | 0.220 | 0.229 |
| highest x with the ramp left running (ramp) | 1.5 V | 1.08 V | 1.00 V | 1.29 V | 1.00 V | 1.07 V | 1.23 V |

Every row is met at every crossing, and all 16 comparators of the ramp bench decide at both slopes.
The comparator's 8x delay changes by 17.2 ns over the crossings, from 50.8 ns at fast_cold_high to
68.0 ns at slow_hot, and with the ramp's later release at slow_hot the code error at 8x sits between
-0.62 counts at the fast, cold end and 1.47 counts at the slow, hot end. Three levels do not show the
whole quantisation: a level between them may read up to one count further from the expected code
than these three do, and no timing of each decision before quantisation was made on this
comparator. The stretch row of ramp INL (0.245 mV) is missed at fast_cold_high (0.260 mV), as it is
at ff_hot.

## Planted faults

Each fault is a patch in `tests/faults/` that sign-off applies to a copy of the project, and each
must turn a passing item into a failing one.

| fault | slip | caught by | seen in CI |
| --- | --- | --- | --- |
| `short_tie_strip` | layout: one tie cell at the end of each row in place of a tie strip | DRC LU.b and `layout/rules.py` (`signoff/comparator.toml`) | caught |
| `lvlshift_release_on_input` | circuit: the level shifter's release device gated from the input in place of the held node | `runaway_vdd_shifters` | caught |
| `ramp_stop_on_vss` | circuit: the ramp's stop device with its gate on vss | `model_inl`: the model's ramp stops near 0.4 V, 430 codes are missing and the INL reads 121 LSB | caught |
| `short_convert_8x` | logic: the 8x convert ends at the last code | `logic_bench` | caught |

## Not run or not met

- The column power at ss_cold and ff_hot, and at 1x levels other than codes 413 and 908.
- The pixel's gates above the kit's 3.3 V rating at ff_hot (3.60 V) and by 4 mV at tt, and the level
  shifters' and row drivers' gate stress at ff_hot (unmet, forced by the 3T pixel's gates at vdda).
- The row line's rise above vdda when the whole array's columns move while sel is high (27.6 mV in a
  block run outside CI), which the column bench cannot show.
- The stretch row of ramp INL at ff_hot (0.262 mV against 0.245 mV).
- The model's agreement at ss_cold and ff_hot in CI, where the column on transistors is not run
  beside it. `make model` runs it (1, 0, 0 counts at ss_cold and at ff_hot).
- Mismatch at ss_cold and ff_hot, and mismatch of the ramp and the bias.
- The vdda step away from tt.
- The code error at 8x at crossings of the stated ranges other than the six in `benches/crossings.toml`,
  and at levels other than the three of the `column` bench there.
- The level sweep, the middle-level steps, the image lag and the vdda step on the present
  comparator (`make levels`, `make steps`, `make lag` and `make supply`; their tables are of the
  comparator before the fixed tails).
- `make mc`: 3 of its 200 seeded runs stop with 'timestep too small' as the decision stage flips, so
  no 200-sample summary is given. The offset, ramp and delay decks carry a 100 TOhm shunt on every
  node, which let the runs that stopped before run, but the cause of the stops is not found.
- The mismatch breakdown by device group on the present decision stage (the one given under Mismatch
  is of the earlier 2.4/8 um stage).
