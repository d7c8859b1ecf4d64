# Design notes

Each note records a failure met while designing, with its cause and the fix. Figures come from
schematic runs of the named bench through `signoff sim`.

## Column and its bench

**Power-down operating point did not converge.** The column bench starts in power-down, where the
comparator's internal nodes float behind its cut devices, and ngspice failed every gmin and source
step. The bench now gives every node 1 TOhm to ground (`rshunt`), which converges at once and adds
about 1 pA at x. The comparator itself still needs a defined power-down level on those nodes.

**Code 15 counts high at 8x.** The first column run at tt read codes about 14.7 counts above the
expected ones, because the latency L of 4 cycles did not cover the comparator's delay of about 150 ns
at 8x. The brightest level never decided, because convert ended before the comparator did. L at 8x is
now 18 cycles, and the ramp is released on the rising edge, which centres the error at tt.

**Column drift read as 0.3 count.** The ramp's slope drives about 80 nA into the column line through
C2 and C1 in series, so the column steps by about 1 mV when the ramp starts. That step is the same for
every level. The drift figure is now taken from a tenth of the way into convert to its end, so it
shows what the photocurrent and the line still do during the ramp.

## Logic

**Underflow also set overflow.** The captured count less L wrapped below zero and read as more than
1023. The underflow test now takes priority, and a capture flag keeps both flags low after reset.

**Column logic power was 85 uW.** All 17 column flip-flops ran on the convert-gated clock for most of a
1x conversion. The synchroniser now stops after capture, and the capture register has its own gate.

**Bank logic power was 156 uW.** The phase and control registers were clocked on every edge. They are
now clock-gated, which brought the bank to 94.5 uW. Most of what is left is the free-running 11-bit
counter and the count bus into 16 columns.

## Comparator

**Low loop gain on a one-sided break.** Breaking only x's auto-zero loop, with y's still closed, gave a
loop gain of 1.24, because y's loop holds its side's current and the tail is fixed. The `az_loop` bench
breaks both gates at once and takes the characteristic loci of the two-by-two loop matrix. The
differential locus has a gain of 7.

**Preamplifier gain below 8.** The input pair's output conductance at L = 0.5 um pulled the gain down.
L = 1 um raised it to about 7, still short of 8 at tt and 5.9 at ff.

**Offset of 4.3 mV at mean plus 3 sigma.** Small pmos mirrors and decision-pair devices set the spread.
Larger mirrors (2u/4u) and decision devices (1.2u/16u), and a cross-coupled excess of 2.5 % in place of
4.2 %, brought it to 2.67 mV over 30 seeds at tt.

**Apparent hysteresis of 2.5 mV with equal pairs.** The balanced decision stage integrates its input,
so its lag grows with the sweep rate. The offset sweep runs at 0.25 mV/us, and part of the printed
hysteresis is still this lag.

**Delay spread of 340 ns at ff_hot, not fixed.** x drifts by about 17 mV at the column over 9 us after
az opens at 85 C, most likely leakage through the open 0.13 um auto-zero switches and their dummies.
The high levels decide early. A split switch with a quiet midpoint or longer switches are the next
step.

**Noise of 319 uV at ff_hot, not fixed.** The preamplifier's share is 253 uV there, because its output
pole sits near 6 MHz and flicker noise above 13 kHz adds to it.
