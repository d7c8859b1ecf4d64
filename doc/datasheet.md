# dipslope datasheet

dipslope converts one column of a 3T CMOS image sensor from the pixel's reset level to a 10-bit code
by the single-slope method. The reset level is stored on the comparator's auto-zero, so the converted
quantity is the column's fall below its reset level, which carries the photo signal and the reset
feedthrough. A ramp shared by a bank of 16 columns rises from vss while the column stays at its
signal level, and a counter shared by the bank is captured by each column when its comparator
decides. The code is the captured count less the latency L, saturated at 0 and 1023.

The comparator is drawn (layout/comparator.py) and every bench that contains it simulates its
C-only extraction, with the pixel, sink, bias, ramp and level shifters as schematics with estimated
wire loads. A figure marked "extracted" comes from such a run, and one marked "schematic" from a run
of the schematic comparator. Unless a run is named, a figure comes from `signoff sim` of its bench
on `signoff/dipslope.toml`, one run per corner, made on 2026-12-25 with the design as committed. The
real-number model is not built. The performance table, the power-down and wake table and the
power and noise figures come from CI's `signoff run signoff/dipslope.toml` on a clean clone
(2026-12-25), which runs the same benches.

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
| wake | 8 us, only for the first start after pd or reset | bias, reference and auto-zero settle with az closed |
| reset | 1 us | photodiode reset, preamplifier auto-zeroed at the column's reset level |
| release | 0.2 us | az opens, then rst falls 0.1 us later |
| integrate | 2 us | photocurrent discharges the photodiode |
| convert | 128 + L counts at 8x, 1024 + L at 1x | ramp and counter run, each column captures at its first synchronised decision |
| done | until the next start | code, valid and the flags are held |

L is 16 counts at 8x and 30 at 1x, and at both slopes the ramp is released on the falling clock edge,
half a cycle before the count starts. Both were set from the extracted comparator's delay in the
`column` and `column_1x` benches at tt, ss_cold and ff_hot. The wake is long enough for the bank's bias
to settle from a reference that arrives 2 us after pd falls and for y to settle within 0.1 mV.

## Performance

The corners are tt (27 C, vdda 3.3 V, vdd 1.2 V), ss_cold (-20 C, 3.0 V, 1.08 V, passives at their
worst) and ff_hot (85 C, 3.6 V, 1.32 V, passives at their best).

| figure | limit | tt | ss_cold | ff_hot | bench | source |
| --- | --- | --- | --- | --- | --- | --- |
| code error at 8x, three levels | within 2 counts | -0.36 to 0.00 | 0.34 to 1.35 | -0.49 to -0.23 | column | extracted |
| decisions per conversion | exactly 1 | 1 | 1 | 1 | column | extracted |
| column drift during convert, 8x | 0.1 count, own row | 0.006 to 0.035 | -0.001 to 0.029 | 0.012 to 0.042 | column | extracted |
| sink headroom at full scale | above 0 V | 0.74 V | 0.42 V | 1.08 V | column | extracted |
| ramp INL at 1x, 10 to 90 % | 0.49 mV (stretch 0.245 mV) | 0.174 | 0.145 | 0.204 | ramp | extracted |
| 8x slope over eight times 1x | 0.99 to 1.01, own row | 0.9999 | 1.0000 | 0.9999 | ramp | extracted |
| comparators of 16 that decide, 1x and 8x | 16, own rows | 16, 16 | 16, 16 | 16, 16 | ramp | extracted |
| slope over the last 5 % of convert | at least 0.95, own row | 0.995 | 0.997 | 0.987 | ramp | extracted |
| comparator delay at 1x, mean of five levels | | 267.0 ns | 263.6 ns | 257.0 ns | cmp_delay | extracted |
| comparator delay at 8x, mean of five levels | | 143.1 ns | 152.9 ns | 140.3 ns | cmp_delay | extracted |
| comparator delay spread at 1x | under 10 ns | 2.34 | 1.95 | 5.33 | cmp_delay | extracted |
| comparator noise at the column | within 300 uV rms | 206 | 188 | 253 | cmp_noise | extracted |
| residual offset, mean and 3 sigma, 30 seeds | within 3 mV | -3.86 to 2.78, missed | | | cmp_offset | extracted |
| auto-zero loop phase margin | at least 60 deg | 79.5 | 80.1 | 80.1 | az_loop | extracted |
| y at az opening after pd, from its final value | within 0.1 mV, own row | 0.072 | 0.074 | 0.055 | az_settling | extracted |
| column power, ramp excluded | within 90 uW | 79.2 | | | power | extracted |
| analog power-down current | within 100 nA | 3.0 | 0.5 | 68.6 | pd | extracted |

At 1x the `column_1x` bench converts the same three levels at tt with a code error of
-0.99 to -0.13 count (`make typ`, extracted comparator).

![Three conversions at 8x](column_tt.png)

The plot shows the `column` bench at tt with the extracted comparator, from the CI run: the column falls by the photo
signal during integrate, the ramp rises during convert, and the comparator decides once in each
conversion. Both plots are generated by `doc/plots.py` from the benches' waveforms.

![Ramp INL at 1x](ramp_inl_tt.png)

The plot shows the ramp's deviation from its best-fit line in the `ramp` bench at tt (CI run), with all 16
extracted comparators on the bus.

### Input range and ramp

The ramp swings 0.5 V in about 8.0 us at tt, 8.9 us at ss_cold and 7.1 us at ff_hot at 1x (`ramp`), so
the whole 0.5 V pixel swing and a dark pedestal convert at every corner. A 1x code is therefore
0.63 mV at tt, and 0.5 V spans about 790 codes there,
and the gain moves by about 26 % from ss_cold to ff_hot, mostly with the integrating capacitor and
the bias current.

### Code error over levels and corners

`make levels` converts eight levels from the dark pedestal to the top of the pixel's swing at 8x at
each corner (`levels`, extracted comparator, run on 2026-12-25 before the az input's tracks were
re-routed, which moved the nominal offset by at most 0.3 mV, under 0.07 count at 8x, and before the
ramp's stop was raised, which lies above the 8x ramp's range).

| corner | expected codes | code error | worst |
| --- | --- | --- | --- |
| tt | 4.8 to 107.3 | -0.78 to 0.42 | -0.78 at code 4 |
| ss_cold | 4.3 to 107.0 | -0.34 to 1.70 | 1.70 at code 64 |
| ff_hot | 5.2 to 107.4 | -0.76 to 0.06 | -0.76 at code 62 |

The worst code error over the levels and corners is 1.70 counts at ss_cold, against the limit of 2.

`make steps` steps the middle level at tt and 8x over 12 levels 7 pA of photocurrent apart, which
spans 50.95 to 51.96 expected counts (`column`, extracted comparator, same run state as the level
sweep). The codes read 51 and 52, with code errors from -0.41 to 0.50 count, within the design
review's target of +-0.75 count at tt.

The comparator's delay at 8x changes by 12.6 ns over the three corners on the extracted core, against
the 5 ns that the design review asked for. On the schematic it changed by 5.6 ns (98.4, 103.3 and
97.7 ns). The drawn core's wiring adds about 45 ns at 8x and widens the change. This stands in
`signoff/pending`.

### Mismatch

`make mc` runs 200 seeded offset samples at tt on the extracted comparator and prints their summary
with `doc/mc_summary.py` (run on 2026-12-25 with the design as committed, before the ramp's stop was
raised, which the offset bench does not contain).

| figure | value |
| --- | --- |
| offset mean | -0.32 mV |
| offset sigma | 1.00 mV |
| mean minus and plus 3 sigma | -3.32 to 2.68 mV |
| worst sample | -2.91 mV (sample 82) |
| hysteresis | 1.01 to 2.82 mV, mean 1.77 mV, sigma 0.34 mV |
| samples without hysteresis | 0 of 200 |

The 3-sigma bound misses the 3 mV limit on the extracted core. CI's 30 samples read -3.86 to 2.78 mV.
The same comparator read a sigma of 0.62 mV on the schematic, and the cause of the wider spread after
extraction is not found (see the design notes).

### Power

Column power at tt is 79.2 uW: 59.6 uW from the transistors over one 1x conversion (27.3 uW from vdda
and 32.4 uW from the 1.2 V supplies) and 19.6 uW of logic, one column's logic and a sixteenth of the
bank's, from OpenSTA's `report_power` on the synthesised netlist with the activity of a 16-column
conversion. The clock tree is not counted yet. The power bench charges the whole bank's bias to one
column.

### Noise

The comparator's noise is an estimate from `.noise` at the operating point after auto-zero, with the
kT/C of x, y and the ramp added, because ngspice has no periodic noise analysis. At ff_hot it is made
of the preamplifier (159 uV), the kT/C of x (175 uV) and y (80 uV), and the ramp (43 uV). Below
400 kHz the held comparator's coupling from its later stages back to x reads as negative capacitance
on the drawn core, so the capacitances are taken above it.

## Power-down and wake

In power-down every bias branch is cut, the preamplifier's loads are cut at their sources, and x and
y are parked at vss through the closed auto-zero switches, so the column's rise at wake cannot lift x
past the lv rating. The level shifters come up low without vdd and fall low if vdd is lost while their
outputs are high. A ramp left running stops between 1.07 V (ff_hot) and 1.48 V (ss_cold).

| case | limit | tt | ss_cold | ff_hot | bench |
| --- | --- | --- | --- | --- | --- |
| peak x and lv gate stress, clock stopped in convert | 1.5 V | 1.25 V | 1.16 V | 1.36 V | runaway_clock |
| peak x and lv gate stress, vdd lost in convert | 1.5 V | 1.24 V | 1.15 V | 1.36 V | runaway_vdd |
| highest level shifter output without vdd | 0.3 V | 50 nV | 39 nV | 0.17 uV | runaway_vdd |
| highest x of 16 comparators, ramp left running | 1.5 V | 1.17 V | 1.10 V | 1.23 V | ramp |

x itself stays at or below 1.23 V in every case. The rest of each figure is the gate stress of the
auto-zero devices while az switches. Before the az input was given empty tracks in the drawn core, its
edge pulled azb 0.19 V below vss through 11 fF of coupling, and the clock-stopped case read 1.51 V at
ff_hot.

## Device stress

The `column` bench prints the peak gate and drain stress of the pixel's devices. The 3T pixel drives
its reset and select gates to vdda with the bulk at vss, so their gates see the whole analog supply.

| device | tt | ss_cold | ff_hot | rating |
| --- | --- | --- | --- | --- |
| reset gate | 3.36 V | 3.05 V | 3.66 V | 3.3 V |
| source follower gate | 3.21 V | 2.92 V | 3.49 V | 3.3 V |
| select gate | 3.35 V | 3.04 V | 3.65 V | 3.3 V |

The reset and select gates exceed the 3.3 V rating at tt by the buffer's overshoot and at ff_hot by
the supply, and the source follower's gate exceeds it at ff_hot. This is unmet, and it is forced by the
3T pixel with its gates driven to vdda. The level shifters' hv devices see 3.6 to 3.76 V at ff_hot in
a block run outside CI, which is unmet as well.

## Drawn comparator

The core is 156.2 um by 191.5 um (29,918 um2) and holds the comparator with its auto-zero switches,
the 400 fF caps C1 and C2, the 4 pF hold cap and the preamplifier's pole caps. The input pair, the
loads and bleeders, the mirrors and the decision pair are each common-centroid with dummies at both
ends, and x and y are routed as mirror images next to the axis. `make layout` draws it, checks LU.b
and the wide-metal spacing with the project's own script, and runs DRC, LVS and the extraction
through `signoff/comparator.toml`. The largest distance from N+ diffusion to a substrate tie is
10.95 um against 20 um. A column's estimated area is not given yet.

![Drawn comparator](comparator_layout.png)

The picture is generated from the GDS by `layout/snapshot.py` (`make doc/comparator_layout.png`).

## Crossings

`make crossings` runs each block's shortest bench at five crossings of the corners in
`benches/crossings.toml`, once and outside CI (run on 2026-12-25, extracted comparator). The ramp
bench ran before the ramp's stop was raised by about 90 mV, and the other benches after it.

| crossing | process, temperature, vdd, vdda, passives |
| --- | --- |
| slow_cold | ss, -20 C, 1.08 V, 3.0 V, typical |
| slow_hot | ss, 85 C, 1.08 V, 3.0 V, typical |
| fast_hot_low | ff, 85 C, 1.08 V, 3.0 V, typical |
| slow_cold_bcs | ss, -20 C, 1.08 V, 3.0 V, best case |
| fast_hot_wcs | ff, 85 C, 1.32 V, 3.6 V, worst case |

| figure | limit | slow_cold | slow_hot | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
| --- | --- | --- | --- | --- | --- | --- |
| code error at 8x, three levels (column) | within 2 counts | 0.24 to 1.13 | 2.53 to 2.67, missed | 0.39 to 0.59 | -0.13 to 0.18 | 0.32 to 0.82 |
| decisions per conversion (column) | exactly 1 | 1 | 1 | 1 | 1 | 1 |
| comparator delay at 8x (cmp_delay) | | 146.8 ns | 164.2 ns | 148.0 ns | 140.7 ns | 150.7 ns |
| delay spread at 1x (cmp_delay) | under 10 ns | 1.89 | 3.15 | 5.46 | 1.88 | 5.89 |
| auto-zero phase margin (az_loop) | at least 60 deg | 79.2 | 81.0 | 80.6 | 78.3 | 81.6 |
| power-down current (pd) | within 100 nA | 0.51 | 4.80 | 55.2 | 0.51 | 68.6 |
| ramp INL at 1x (ramp) | 0.49 mV | 0.149 to 0.203 over the five crossings | | | | |

Every row of the ramp bench is met at every crossing, all 16 comparators decide, and the highest x
with the ramp left running is 1.20 V. The column misses the code error at slow_hot, where the
comparator's delay at 8x is 164 ns, 21 ns above tt, so the latency that centres the three signed-off
corners leaves the code about 2.6 counts high. This is unmet and stands in `signoff/pending`.

## Not run or not met

- The real-number model, its agreement with the transistors and the dynamic range.
- The logic's self-checking bench and reset test as sign-off rows, and the stock OpenROAD flow.
- The residual offset on the extracted comparator (missed), the code error at the slow and hot
  crossing (missed), the design review's 5 ns corner change of the comparator's delay (missed), and
  the pixel's and level shifters' gate stress (unmet).
- Mismatch at ss_cold and ff_hot, and mismatch of the ramp and the bias.
- The image lag of the soft reset, and the column with a step on vdda.
