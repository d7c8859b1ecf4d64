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

Every figure below comes from a schematic simulation through `signoff sim`, one run per corner, with
the logic running in Icarus through d_cosim where the column is simulated. Nothing is drawn or extracted
yet. The corners are tt (27 C, 3.3 V and 1.2 V), ss_cold (-20 C, 3.0 V and 1.08 V) and ff_hot (85 C,
3.6 V and 1.32 V).

| figure | limit | tt | ss_cold | ff_hot | bench |
| --- | --- | --- | --- | --- | --- |
| code error, 8x, three levels | within 2 counts | -1.00 to -0.17 | 0.99 to 1.51 | -0.92 to -0.87 | column |
| decisions per conversion | exactly 1 | 1 | 1 | 1 | column |
| column drift during convert, 8x | 0.1 count, own row | 0.08 to 0.12 | 0.01 to 0.03 | 0.03 to 0.04 | column |
| ramp INL, 1x, 10 to 90 % | 0.49 mV | 0.219 | 0.215 | 0.223 | ramp |
| comparator delay spread, 1x | under 10 ns | 1.03 | 0.58 | 8.24 | cmp_delay |
| comparator noise at the column | 300 uV rms | 228 | 186 | 275 | cmp_noise |
| residual offset, mean and 3 sigma, 30 seeds | within 3 mV | -2.42 to 1.71 | | | cmp_offset |
| auto-zero loop phase margin | at least 60 deg | 83 | 76 | 88 | az_loop |
| column power, ramp excluded | 90 uW | 51.6 | | | power |
| analog power-down current | 100 nA | 2.8 | 1.1 | 50.2 | pd |

The datasheet (doc/datasheet.md) gives every figure with its run, and lists what was not run. The rows
still open stand in `signoff/pending`, which CI prints.

## Set-up

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its XSPICE code models and Icarus
support for d_cosim, Icarus Verilog, Yosys with `read_slang`, OpenSTA (`sta`), Python 3 with numpy and
pytest, and `signoff`, the project's sign-off tool.

Convert three pixel levels with the whole column on transistors at typical:

    make typ SLOPE=8x

`make typ` alone runs the 1x slope. `make corners` runs every bench at the slow and fast corners, and
`make mc` runs the 30 seeded offset samples.

Run the measurement tests, after building the logic:

    make test

Sign-off is `signoff run signoff/dipslope.toml`, and CI runs it on every configuration in `signoff/`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the repository

| folder | holds |
| --- | --- |
| ip | one hand-written SPICE subcircuit a block, and column.spice, which wires a column and its bank |
| benches | ngspice decks, one a bench, and the harness that the column decks share |
| measure | Python measurements that the benches call |
| rtl, tb | bank and column logic, the d_cosim top, and the logic's testbenches |
| flow | Yosys synthesis and OpenSTA power scripts |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design notes and the design review table |
| tests | measurement tests, with their inputs in tests/cases |
