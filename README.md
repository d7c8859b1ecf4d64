# dipslope

dipslope is a 10-bit single-slope column converter for a 3T CMOS image sensor in IHP SG13G2. One
column takes a pixel from reset to a code. The pixel, the column sink, the bias and the ramp generator
are sg13_hv devices on the 3.3 V analog supply. The comparator is sg13_lv on the 1.2 V core supply and
sees the column and the ramp only through two 400 fF cap_cmim capacitors that sum them onto its input
x. Its preamplifier alone is auto-zeroed at the pixel's reset level, so x returns to the same trip point
at every decision, and a decision stage with internal hysteresis keeps a slow ramp from chattering. A
bank of 16 columns shares one ramp generator, one bias block, one counter and one sequencer, written in
SystemVerilog for sg13g2_stdcell at 100 MHz.

```
               vdda 3.3 V                                         vdd 1.2 V
  rst, sel <--[lvlshift]<--+            ramp bus (one per bank of 16 columns)
           +-----------+   |   col     +------------+-------------+  out   +------------------+
  pd node  |  pixel3t  |---+---+------>| comparator               |------->| column logic:    |--> code[9:0]
  (bench   | reset, sf |       |       | C1 col, C2 ramp -> x     |        | sync, capture,   |--> valid, overflow,
  I and C) |  select   |   +---+---+   | preamplifier (az) ->     |<- az --| flags            |    underflow
           +-----------+   |colsink|   | decision (hysteresis) -> |<- en --| bank logic:      |<-- start, pd, clk
                           +---+---+   | post-amplifier           |        | sequencer,       |
  iref -->[colbias]--vbn-------+       +------------^-------------+        | 11-bit counter   |
              |                                     |                      +--------+---------+
              +--iramp-->[ramp]---------------------+                               |
                           ^---[lvlshift]<-- ramp_run, slope8x, en <----------------+
```

## Results

Every figure below comes from CI's `signoff run signoff/dipslope.toml` on a clean clone
(2026-12-27), with the comparator's C-only extraction and the other blocks as schematics with
estimated wire loads, one run per corner, and the logic running in Icarus through d_cosim where the
column is simulated. The corners are tt (27 C, 3.3 V and 1.2 V), ss_cold (-20 C, 3.0 V and 1.08 V)
and ff_hot (85 C, 3.6 V and 1.32 V). The source column says whether a figure comes from the
extracted comparator with the schematic blocks, from the real-number model, or from the logic.

| figure | limit | tt | ss_cold | ff_hot | bench | source |
| --- | --- | --- | --- | --- | --- | --- |
| code error, 8x, three levels | within 2 counts (1.8, own row) | -0.21 to 0.29 | 0.25 to 1.14 | -0.53 to 0.13 | column | extracted |
| decisions per conversion | exactly 1 | 1 | 1 | 1 | column | extracted |
| column drift during convert, 8x | 0.1 count, own row | -0.003 to 0.037 | -0.011 to 0.031 | 0.007 to 0.041 | column | extracted |
| rst and sel above vdda, 640-pixel row line | at most 0 mV, own row | -1.83, -1.82 | -1.90, -1.89 | -1.79, -1.78 | column | extracted |
| ramp INL at 1x, 10 to 90 % of the 0.5 V swing (50 to 450 mV above its reset level) | 0.49 mV | 0.231 | 0.192 | 0.262 | ramp | extracted |
| comparator delay spread at 1x, column falls of 25 to 475 mV | under 10 ns | 0.54 | 1.17 | 3.59 | cmp_delay | extracted |
| comparator delay, 8x, mean of five levels | | 58.8 ns | 62.5 ns | 56.5 ns | cmp_delay | extracted |
| comparator noise at the column | 300 uV rms (270, own row) | 218 | 190 | 252 | cmp_noise | extracted |
| residual offset, mean and 3 sigma, 30 seeds | within 3 mV (2.4, own row) | -0.09 to 1.87 | | | cmp_offset | extracted |
| nominal offset, extracted less schematic | within 0.3 mV, own row | 0.047 | -0.036 | 0.140 | extraction | extracted and schematic |
| 8x delay, extracted less schematic | within 10 ns, own row | 7.57 | 8.53 | 7.46 | extraction | extracted and schematic |
| auto-zero loop phase margin | at least 60 deg | 74.9 | 71.4 | 78.0 | az_loop | extracted |
| column power, ramp excluded, 1x level near code 413 | 90 uW | 73.0 | | | power | extracted, routed logic |
| column power, ramp excluded, 1x level near code 908 | 90 uW, own row | 70.6 | | | power | extracted, routed logic |
| analog power-down current | 100 nA | 3.4 | 0.5 | 87.0 | pd | extracted |
| model less transistors, 8x, three levels | within 1 count | 0, 0, 0 | | | model | model and extracted |
| INL of the model's 1x histogram, 16 hits a code | 1 LSB, own row at ff_hot | 0.33 | 0.36 | 0.39 | model | model |
| dynamic range, pixel reset noise included | stretch, 54 dB | 63.9 | 64.4 | 63.3 | model | model |
| logic bench failures | 0 | 0 | | | logic | RTL around the model |
| outputs unknown after reset | 0 | 0 | | | logic_reset | RTL and netlist |
| violations after routing | 0 | 0 | | | flow | routed bank |
| setup and hold slack, slow and fast, 5 % derate | at least 0 | 0.979 and 0.104 ns | | | flow | routed bank |

The expected code is the column's fall from its level when az opens, over one count of the ramp's
slope fitted on 10 to 90 % of its convert swing, so the ramp's release delay counts as code error.
The ramp INL figures hold for one scene: the bank's 16 columns spread evenly from 30 to 530 mV below
their reset level. A bank whose columns sit at one level bows the ramp more than this spread does.

Every binding row of the specification is met at the three corners, and both `signoff run
signoff/dipslope.toml` and `signoff run signoff/comparator.toml`, the drawn core's own configuration,
end SIGNOFF PASS. `make crossings` runs the column, ramp, delay, auto-zero loop and power-down
benches outside CI at six crossings of the stated ranges (extracted comparator, 2026-12-27). Every
binding and own row that they print is met there, and the 8x code error reads -0.62 counts at its
fast end (ff, -20 C, 1.32 V, 3.6 V) and 1.47 counts at its slow end (ss, 85 C, 1.08 V, 3.0 V).

What is not met stands in `signoff/pending`, which CI prints:

- the stretch row of ramp INL, missed at ff_hot (0.262 mV against 0.245 mV) and at ff, -20 C (0.260 mV)
- the design review's target of 5 ns for the change of the 8x delay over the three corners (6.0 ns)
- `make mc`, where 3 of 200 seeded offset runs stop with 'timestep too small' as the decision stage flips
- the stress of the pixel's gates and the level shifters, which the 3T pixel forces at vdda of 3.6 V
- the row line's coupling from the array

The datasheet (doc/datasheet.md) gives every figure with its run, the model's parameters and
histogram, the logic and its flow, the drawn core with its pair capacitances, the runaway, wake,
image lag and supply cases, and what was not run or not met.

## Set-up

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its XSPICE code models and Icarus
support for d_cosim, Icarus Verilog, Yosys with `read_slang`, OpenSTA (`sta`), OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, Python 3 with numpy, pytest, pyyaml and the
klayout module, Magic and Netgen for the layout checks, and `signoff`, the project's sign-off tool.
The plots of `doc/plots.py` and `make model` need matplotlib as well.

Convert three pixel levels with the whole column on transistors at typical:

    make typ SLOPE=8x

`make typ` alone runs the 1x slope. Both print each conversion's code. `make corners` runs every bench
at the slow and fast corners, `make levels` converts eight levels across the range at 8x at each
corner, `make steps` steps the middle level across one count at tt, `make lag` converts a dark frame
after a dark and after a bright one at each corner, `make supply` converts with and without a 10 mV
step on vdda at tt, `make crossings` runs each block's shortest bench at the crossings of the corners
(benches/crossings.toml), and `make mc` runs 200 seeded offset samples and prints their summary.
`make layout` draws the comparator, checks LU.b and the wide-metal spacing with layout/rules.py, runs
DRC, LVS and the extraction, and prints the extracted wiring capacitance of each mirrored net pair
with layout/pairs.py. Every configuration simulates the extracted comparator, so every target that
simulates draws and extracts the core first when it is missing or older than the circuit or the
layout script.

`make model` runs the model bench at the three corners with a 1024-code histogram of 64 hits a code
at 1x and the column on transistors beside it, and prints INL, DNL, the dynamic range and the
agreement with their plot (doc/model_histogram.png). It takes about 12 minutes on three cores.
`make flow` runs the kit's stock OpenROAD flow on the bank into build/flow.

Run the measurement tests, after building the logic:

    make test

Sign-off is `signoff run signoff/dipslope.toml` for the column and `signoff run
signoff/comparator.toml` for the drawn core (DRC, LVS and one row on the comparator alone), and CI
(`.ci/run`) runs `make test`, `make layout` and then sign-off on every configuration in `signoff/`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| folder | holds |
| --- | --- |
| ip | one hand-written SPICE subcircuit a block, and column.spice, which wires a column and its bank |
| layout | the comparator's klayout.db script, the own LU.b and wide-metal check, and the snapshot script |
| benches | ngspice decks, one a bench, and the harness that the column decks share |
| measure | Python measurements that the benches call |
| rtl, tb | bank and column logic, the d_cosim top, and the logic's testbenches |
| model | the real-number model of the pixel, ramp and comparator, and its testbench |
| flow | the stock OpenROAD flow's configuration and script, Yosys synthesis, and the power script |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design notes and the design review table |
| tests | measurement tests, with their inputs in tests/cases |
