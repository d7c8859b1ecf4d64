# Design notes

Each note records a failure met while designing, with its cause and the fix. Figures come from
schematic runs of the named bench through `signoff sim`.

## Column and its bench

**Power-down operating point did not converge.** The column bench starts in power-down, where the
comparator's internal nodes float behind its cut devices, and ngspice failed every gmin and source
step. A shunt on every node (`rshunt`) of 100 TOhm converges and adds under 0.04 pA a node, and the
column and power-down benches use it. 1 TOhm converged too, but a shunt that size is comparable with
the leakage that the power-down and drift figures look for.

**Code 15 counts high at 8x.** The first column run at tt read codes about 14.7 counts above the
expected ones, because the latency L of 4 cycles did not cover the comparator's delay of about 150 ns
at 8x. The brightest level never decided, because convert ended before the comparator did. L at 8x was
set to 18 cycles from that run.

**Code error of 1.99 counts at ss_cold.** After the comparator's pole capacitors grew, the delay at
8x was about 190 ns at tt and 19 ns longer at ss_cold. With L centred at tt (19 cycles, falling edge)
the code error spanned -0.44 to 0 at tt but 1.39 to 1.99 at ss_cold, at the limit. L is now 20 cycles
on the rising edge, which centres the error across the corners (-1.00 to -0.17 at tt, 0.99 to 1.51 at
ss_cold, -0.92 to -0.87 at ff_hot). The corner change of the delay is about six times the plan's
budget, and a faster decision stage is the fix at the cause.

**Column drift read as 0.3 count.** The ramp's slope drives about 80 nA into the column line through
C2 and C1 in series, so the column steps by about 1 mV when the ramp starts. That step is the same for
every level. The drift figure is now taken from a tenth of the way into convert to its end, so it
shows what the photocurrent and the line still do during the ramp.

**Photodiode droop during convert, open.** In the column bench the photodiode falls by about
0.3 mV/us during convert at both slopes, about 7 pA into its 24 fF, which reads as 0.08 to 0.12 count
at 8x and 4 to 5 counts over a 1x convert. The pixel alone with its sink and a discharge pulse shows no
such droop, and the shunt was ruled out by runs at 1 TOhm and 100 TOhm that gave the same drift. The
cause is not found yet. Diagnostic copies of the column deck at tt and 8x, with 0 V sources splitting
the photodiode node, show that the source follower's gate draws about 4 pA on average during convert,
the reset device under 0.1 pA, and that the droop stays the same with absolute tolerances a thousand
times tighter, with method=trap set in place of gear, and with a time step of 0.1 ns. With the comparator's
column input tied to a fixed source at the column's level the droop falls to 0.006 mV/us, so the
comparator's side of the column drives it; the follower alone draws no DC gate current at that bias.
These diagnostic decks were copies, not committed. The drift at tt reads 0.08 to 0.12 count at 8x
against the review's 0.1 count, and the own row `column_drift` stands in `signoff/pending` until the
cause is found and fixed.

**Quantisation error at tt outside +-0.75 count.** `make steps` (column bench, tt, 8x, middle level
over 11 levels 0.094 count apart, schematic) read code 66 at every level, errors -1.11 to -0.17
count. Cause: L and the release edge centre the code error over the three corners, because the
comparator's delay at 8x changes by about 1.9 counts from tt to ss_cold, so tt sits half a count low.
Releasing the ramp on the falling edge would centre tt but move ss_cold (0.99 to 1.51 count at three
levels) towards and past 2 counts. Fixed with the faster comparator: with L at 16 cycles on the
falling edge, `make steps` on the extracted comparator reads -0.41 to 0.50 count at tt, and the code
error at ss_cold stays within 1.70 counts over eight levels.

**rst and sel overshot vdda by 48 to 64 mV.** Each column drove its own pixel's reset and select
gates from a level shifter, whose output inverter couples its rising input through gate-drain
capacitance onto the output while the output is still high (3.359 V at tt, 3.664 V at ff_hot).
Hanging the shifter on a 640-pixel row line cut the excess to 2.5 mV but left it above vdda, and its
1 um output pmos took 36 ns to pull the select line down. rst and sel now come from `rowdriver` on a
modelled row line. A pmos pre-pull-down, whose gate only falls, turns on while the pull-up is still
fully on, so the line is 74 to 93 mV below vdda before the pull-up's gate rises, and the nmos
pull-down follows. The line rises through the pull-up alone.

**The first sequenced row driver was still 0.34 mV above vdda.** The pre-pull-down's gate and the
delay node were each driven by an inverter, and each pushed its output above vdda as the input rose
(gpd by 105 mV, the delay node by 0.33 V through its long devices' gate capacitance). A pmos whose
gate is the driver's input now pulls gpd down first, and the latch that times the pull-up and
pull-down sees only the delayed input.

**A starved delay put 3.90 V on its devices.** An inverter starved by long devices left nodes
floating between the switches and the starving devices, and the input edge kicked them 0.3 V past
the rails (3.90 V of gate stress at ff_hot). The delay is now an inverter into about 100 kOhm of
rhigh and 6 fF of cap_cmim, and no driver device sees more than 3.70 V of gate stress at ff_hot.

**A line held at vdda cannot read at or below vdda.** With the pull-up fully on and no load, a
steady-high line reads some tens of nV either side of vdda from numerical noise, so a sub-uV
residue reads as overshoot. A diode-connected 0.3/40 um nmos on the driver output draws about 2.5 uA
while the line is high and holds it about 1.8 mV below vdda at every corner. It draws nothing while
the line is low, and costs a column about 0.013 uW as its 640th share of the row.

**Column power charged the whole bank's bias to one column.** The bank's colbias and level shifters,
about 16.5 uW, were charged to one column while the logic counted a sixteenth of the bank, which
gave 84.5 uW. The harness now feeds the bank's and the row's blocks through 0 V sources, and the
power bench charges a column a sixteenth of the bank's part and a 640th of the row's.

**Codes 2.5 counts low at 8x and 8 counts low at 1x on the new comparator.** The extracted 8x delay
fell from 143 to 114 ns and the 1x delay from 267 to about 185 ns. L is now 14 counts at 8x, released
on the rising edge, and 22 at 1x on the falling edge. The first change set the new defaults in
rtl/bank.sv only, and the column bench still read the old ones, because the column and the d_cosim
top carry their own defaults. The latency reader now reads all three and fails when they differ.

## Logic

**Underflow also set overflow.** The captured count less L wrapped below zero and read as more than
1023. The underflow test now takes priority, and a capture flag keeps both flags low after reset.

**Column logic power was 85 uW.** All 17 column flip-flops ran on the convert-gated clock for most of a
1x conversion. The synchroniser now stops after capture, and the capture register has its own gate.

**Bank logic power was 156 uW.** The phase and control registers were clocked on every edge. They are
now clock-gated, which brought the bank to 94.5 uW. Most of what is left is the free-running 11-bit
counter and the count bus into 16 columns.

**Code shown with the wrong latency while valid was high.** The column took L from the bank's
slope8x output when forming the code, but the bank loads a new slope at the next start and clears it
in power-down, both while the last code is still shown. The logic bench caught it as 44 failures
(an 8x code read with the 1x latency, 14 counts off). The column now captures the slope with the count.

**Stock flow's clock tree cost 134 uW a column.** The first run of the stock flow on the bank gave
about 134 uW of logic for each column, above what the column's power row leaves. The tree builder had
added 70 to 81 delay buffers to balance the gated trees against the free-running one, which put each
clock gate's latch about 1.2 ns late against its AND gate and kept chains of large buffers toggling on
every edge. The tree now has no delay chains and only sg13g2_buf_1 and buf_2, and each column's
synchroniser clock, with four loads, hangs on its AND gate. About 0.9 ns of skew remains between the
free-running and the gated registers, timed and repaired, and the logic is 24.9 uW a column.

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

**Delay spread of 340 ns at ff_hot.** x drifted by about 17 mV at the column over 9 us after az opened
at 85 C, through the open 0.13 um auto-zero switches and their dummies, and the high levels decided
early. Each auto-zero switch is now two in series (outer 2 um, inner 1 um), and while az is open a 1 um
nmos ties their midpoint to the preamplifier's tail, so both devices next to x are reverse biased and
the outer one leaks into the tail. The spread at ff_hot fell to 8.3 ns (`cmp_delay`, real ramp at 1x).
About 19 pA still reaches x at ff_hot, mostly the input transistor's gate-drain overlap and the pmos
junctions, about 0.4 mV at the column over the ramp. The tie turns on as the inner switch turns off,
with no break-before-make, and only the 30-seed run at tt covers its spread.

**Outer auto-zero switches at 4 um.** One of 30 offset seeds read about -4 mV, outside the sweep, most
likely from the outer switch's charge reaching x through the inner one as it turns off. They are back
at 2 um, and all 30 seeds pass.

**Tie switches at 0.3 um.** The noise bench's held operating point at ss_cold failed Newton, and the
transient fallback landed off the auto-zero point, which the bench's hold check caught. They are 1 um.

**y on 6 pF.** The ff_hot spread only went from 8.24 to 7.71 ns and the noise from 275 to 271 uV, while
the auto-zero residual at ss_cold grew about tenfold to 0.27 mV. y stays on 4 pF.

**Noise of 319 uV at ff_hot.** The preamplifier's share was 253 uV with its output pole near 6 MHz. The
pole capacitors are now 12 um square (about 216 fF each), which puts the pole near 5 MHz at ff and the
preamplifier's share at 194 uV. Flicker noise is only about 2 % of it. The rest is the channel noise of
the input pair and the bleeders and the gates' shot noise. The noise at ff_hot is now 275 uV. The
delay grew by about 8 ns at 1x and stays nearly equal across levels.

**Power-down operating point.** The comparator's cut stacks left nr, tailc, tac and the decision latch
floating in power-down. Pull-downs driven from en now hold them, and the comparator alone converges
with en low at every corner. The tail's cut had to shrink to 2u/1u, because the pull-down on tailc
doubled the leakage through the old 8u/0.5u cut at ff_hot. The whole column still failed its operating
point at tt without help, so its benches keep a 100 TOhm shunt on every node.

## Comparator, faster decision stage

The notes below come from a diagnostic copy of the comparator driven by a linear 8x ramp (0.39 V/us
at the column) and from the `cmp_delay`, `cmp_noise`, `az_loop` and `cmp_offset` benches, all on the
schematic. The diagnostic decks were scratch copies and are not committed.

**Delay of 190 ns at 8x, most of it in the decision stage.** With the comparator alone at tt, the
preamplifier's outputs crossed 23 ns after the ramp met the column, the decision stage 130 ns later and
out 16 ns after that. The decision stage ran on a 1:1 copy of the 0.8 uA diode current through
1.2/16 um devices whose cross-coupled pair was only 2.5 % stronger than the diodes, so it integrated its
input for a long time before it regenerated. The mirrors now copy the diode current at 2:1, the
decision devices are 2.4/8 um (the same gate area) and the post-amplifier runs on 2 uA.

**Hysteresis lost with 4 um decision devices.** The first shorter decision stage (2.4/4 um with a
2.5 % excess) read 0.004 mV of hysteresis at tt, because the devices' output conductance cancelled the
small excess of the cross-coupled pair. At L = 8 um a 4 % excess gave 0.73 mV at tt but about 0.15 mV at
ff_hot. The excess is now 6 %, which keeps 0.68 mV at ff_hot and gives 1.66 mV at tt (nominal runs of
the offset bench).

**Diode current moved sixfold over the corners.** The preamplifier's 8 uA tail was a weak-inversion
copy of its reference at L = 1 um, with its drain 0.21 V above vss at ss_cold and 0.48 V at ff_hot
while the reference diode sat near 0.3 V. Drain-induced threshold shift moved the tail to 6.97, 8.57
and 10.27 uA at ss_cold, tt and ff_hot, and because the bleeders take a fixed 80 % of each branch the
diode currents were 0.32, 1.07 and 1.87 uA. The preamplifier's pole, and so its delay, followed them
(51, 23 and 13 ns). A longer tail alone (L = 4 um) still gave 7.45 to 9.93 uA. Two changes fixed it:
the tail and its reference are 4/4 um units in moderate inversion, and the bleeders' gate is set by a
replica of the tail and an input device, whose drain sits where the tail's does, so the bleeders move
with the tail. The diode currents are now 0.70, 1.06 and 1.26 uA.

**Delay spread of 9.4 ns at ff_hot with 12/0.5 um input devices.** Shortening the input devices
raised the leakage into x while x waits below its trip point: x rose by 19 to 43 uV/us at ff_hot with
the column 0.2 to 0.45 V below reset, against 0.6 uV/us at the trip point. Most of it follows the
input device's gate-drain overlap, as a 3/0.5 um device showed. The input devices are now 8/0.4 um,
and the spread at ff_hot is 3.8 ns.

**Tail starved at ss_cold.** With 0.25 um input devices the tail's drain fell to 0.09 V at ss_cold,
because the short device's threshold is higher. 0.4 um keeps it near 0.15 V. The tail's cut device
was removed, since parking nb at vss already turns the tail off in power-down, and a pull-down holds
the tail instead.

**Operating point failed at tt in `cmp_delay`.** The cut loads' source node, the replica's source and
the tail floated in power-down between devices that were all off. Each now has a small pull-down
driven from en.

**Noise bench's hold check failed at ff_hot with a 2/0.25 um replica input.** The held operating point
landed with y 76 mV below its az value. A 2.7/0.4 um replica device, matched to the input devices'
length, holds within 0.3 mV.

**Mean offset of -1.0 mV.** The first faster comparator read -2.58 to 0.50 mV over 30 seeds at tt,
with a 3-sigma bound of -3.33 mV. The net charge that the inner switch, its tie and its dummies leave
on x when az opens was positive. The pmos dummy at x is now 0.67 um instead of half the switch
(3.1 mV/um at tt), which centres the offset with the hysteresis included.

**Delay at 8x over the corners.** The review's target is a change of at most 5 ns across tt, ss_cold
and ff_hot (`cmp_delay`, mean of five levels at 8x, schematic). Recorded attempts: 2:1 mirrors with
12/0.5 um input devices and a 12 uA tail, 112.0 ns at ss_cold and 95.4 ns at ff_hot (tt failed its
operating point); 6/0.25 um input devices, 95.7, 114.3 and 92.2 ns (22 ns); replica-biased bleeders
with 8/0.4 um input devices, 96.0, 101.3 and 95.0 ns (6.3 ns); the same with the 6 % latch excess,
98.4, 103.3 and 97.8 ns (5.4 ns). The rest is the ramp's lower slope at ss_cold and the
preamplifier's lower diode current there.

## Comparator for the compact core

The figures in this section come from the comparator's benches on the schematic (`signoff sim
signoff/dipslope.toml BENCH --schematic`), at tt unless a corner is named, while the core was being
redrawn. The extracted figures are in the datasheet.

**Extracted offset spread twice the schematic's.** The extracted az nets carried 56 fF (azb) and
32 fF (azp), so the inner auto-zero switch was still on when the midpoint tie closed and pulled x
toward the tail. How far x moved then depended on each switch's threshold, so the x-side inner
nmos's share of the offset sigma doubled. The az phases are now break-before-make: a nor of azo and
the tie phase drives the switches, and a nor of azc and azp drives the ties, so a tie closes only
once azp has fallen and a switch closes only once the ties are open. With every other part as
before, the nominal offset moved from -0.96 to 0.09 mV at tt.

**Preamplifier gain of 14 with more bleeding.** Raising the bleeders from 80 to 93 % of the branch
and lengthening the diode to 1/6 um gave a loop gain of 14, not 20. The operating point showed why:
the input devices' own output conductance, 4.8 uS at 0.33 V across them, was larger than the diode's
3.2 uS. Longer input devices (2 um) cut it only to 3.5 uS. The loads now carry a cross-coupled pmos
pair at three quarters of the diode's size, which cancels most of the diode's conductance, and the
bleeders take 87 %. The loop gain reads 19.8, 22.9 and 17.0 at tt, ss_cold and ff_hot (`az_loop`).
The preamplifier stays far from latching, because the input devices' conductance alone exceeds the
diodes' remaining quarter.

**Post-amplifier starved.** The decision stage's outputs sit at 0.15 to 0.35 V, below what an nmos
pair with a tail needs, so the 2 uA tail passed 1.05 uA at tt and 0.48 uA at ss_cold, and the stage
slewed. A pmos pair fixed the bias but left out high at ff_hot, where the latch swings only 70 mV.
The post-amplifier now has no tail: each input device copies its side's decision diode at about 1.7
times, so it carries 3 uA a side at balance and its output swings to the rail from the latch's
current ratio at every corner.

**Balanced auto-zero sides.** Opening az leaves the same charge on x (0.87 pF) and y (4.1 pF), so x
stepped 0.61 mV and y 0.13 mV at tt, a difference of 0.48 mV (probe copy of `cmp_offset`). Scaling
the y side's switches, ties, dummies and resistor to the capacitance ratio (4.7 times the x side)
overshot, with y stepping 0.26 mV more than x, and the nominal offset moved to 1.62 mV. The y side is
now the x side at twice the width and half the resistance: the nominal offset reads -0.04, -0.06 and
0.03 mV at tt, ss_cold and ff_hot, within 0.1 mV over the corners, where the unscaled sides read
-0.16, -0.18 and -0.06 mV. A y hold of 2 pF with switches at 2.35 times was tried as well. It read
1.05 mV nominal and raised the noise at ff_hot from 241 to 254 uV, so y keeps its 4 pF.

**Delay of 121 ns at 8x and ss_cold after the gain rose.** The higher gain slowed the preamplifier's
output. With the 13 um pole caps the 8x delay rose from 102 to 132 ns at tt, and with 8 um caps it
read 114.9, 120.9 and 113.2 ns at tt, ss_cold and ff_hot, a change of 7.7 ns (`cmp_delay`). A ramp lags a single pole by its time constant, and that time
constant follows the gain over the corners. The pole caps are now 3 um, the mirrors copy the diode 4:1
(their gates set most of d1's capacitance and their area halves the decision stage's offset), and
the auto-zero resistors are 10 and 5 um, which lifted the az loop's phase margin from 61.7 to 68.7
degrees at ss_cold. The 8x delay reads 104.1, 106.9 and 104.2 ns, a change of 2.7 ns. A shorter
decision stage (2.4/4 um) was faster, 83.5 ns at tt, but changed by 10.7 ns over the corners and
raised the offset sigma from 0.39 to 0.51 mV, so the 8 um devices stay.

**Offset budget of the new comparator.** With mismatch on one group of devices at a time (30 seeds
each, tt), the column-referred sigma reads 0.19 mV for the input pair, 0.18 mV for the auto-zero
switches, 0.14 mV for the decision stage, 0.08 mV for the bias, 0.06 mV for the loads and under
0.04 mV for each other group. All devices together read 0.36 mV, with -0.08 mV nominal.

**Extracted offset of -3.74 mV after the compact redraw.** The schematic read -0.08 mV. The drain
stubs of the x-side dummies ran beside the gate stubs of the azp drivers at the axis, and the azb
spine ran between the x and y spines, so x had 2.09 fF of wiring to azb against 0.62 fF to azp.
Because x holds on 0.87 pF and y on 4.1 pF, mirror-equal coupling leaves a step on x only. Grounded
dummies now sit at the axis beside the x and y dummies, the azp drivers sit at the outer ends of the
switch groups, and no spine runs between x and y. x then had 0.56 fF to both azb and azp, and the
extracted offset read -0.72 mV (`cmp_offset`, tt).

**Extracted offset 0.64 mV from the schematic's, from the az edges.** Removing every parasitic
capacitor that touches azb, azp or azt from the extracted netlist moved the nominal offset from
-0.72 to 0.84 mV, while removing only their coupling into x and y moved it by 0.07 mV. The charge
that the inner switches leave on x and y follows their gates' edge rate, and the drawn wires (azb
27 fF, azp 29 fF) slowed the edges. The switch drivers are now three times wider (3 and 1.8 um), and
the nominal offset reads 0.20 mV on the schematic and 0.18 mV extracted at tt (probe copies of the
netlists in the offset bench).

**x and y 20 % apart with mirror-image routing.** The hold cap's 206 um plate edge adds TopMetal1
fringe to y that x's two 16.3 um caps do not match. x's strap and its link to the island now lie
over a vss Metal5 shield, with widths set to balance the two nets (37.3 fF each).

**d1 coupled 7.2 fF to o2.** The post-amplifier's pmos shared a routing band with the mirror gates.
It now has its own place beside the decision pair, and no d net couples into o1 or o2.

**Pair members 10 % apart where both cross the axis.** In the common-centroid patterns x/y, d1/d2
and v1/v2 cannot share a track, and the right member always took the higher track and the longer
stubs. The member with the shorter stubs so far now takes the higher track, band by band.

**Extracted 8x delay 16.6 ns above the schematic's.** All of the excess was wiring: with every
wiring capacitor removed, the extracted core read 103.5 ns against 104.7 ns on the schematic. Each
unit took its gate and first drain out at its outer edge, so the d, v and o tracks ran across whole
rows, the tail row sat between the input pair and the bleeders, and every gate bar carried metal
over its full length. The rows on d1 and d2 are now stacked together with the tail row at the
bottom, the units take their pins on the axis side, the input pair's drains go to the band below,
the post-amplifier and inverter sit at the decision pair, and the gate bars are contacted only near
their pin. The wiring fell from 46 to 28 fF on d1 and d2, from 29 to 15 fF on v1 and v2, and from 30
to 11 fF on o1, o2, out and ta. The difference reads 9.80, 11.29 and 9.37 ns at tt, ss_cold and
ff_hot (`extraction`). Two more attempts at ss_cold are recorded: mirrors in two fingers instead of
four cut d1 to 25.8 fF and read 10.80 ns, but put v1 and v2 5.0 % apart, and the cross pair at
0.65 um (gain 18.7) read 11.12 ns. Neither was kept, and the row stands in `signoff/pending`.

## Ramp

**Ramp short of the swing at ss_cold.** The ramp took 11.36 us per 0.5 V at ss_cold, because
cap_cmim is 10 % above typical there and the slope tracks the caps. At the end of a 1x convert it had
reached 0.468 V, and one of the ramp bench's 16 comparators never decided. A 6-unit 1x leg, a 42-unit
8x leg and 59.5 um caps give 9.14 us per 0.5 V at ss_cold and 0.560 V at code 1023 (`ramp` bench,
schematic). The price is a faster ramp at tt, where 0.5 V spans 826 codes (0.605 mV a code at 1x).
The plan's figure of about 10 % faster at tt cannot hold with the caps' spread.

**Operating point fell back at ss_cold.** The source nodes s1, sd, sb and s8 sat between a cut source
switch and a mirror whose gate was parked at vdda, so two cut devices in series left each node
defined only by a few fA of leakage at -20 C. Only the 8x switch cuts now, and only in 1x mode while en
is high. In power-down the parked mirror gates cut every leg. The operating point converges at every
corner that was run.

**The 1.6 V stop was soft.** The nmos follower clamp only slowed the ramp. A DC operating point with
ramp_run held high put the ramp at 2.15 V at tt and 1.86 V at ff_hot, because the follower kept passing
subthreshold current. A pmos from the ramp to vss, with its gate on its own diode bias and its well on
the ramp, now takes the whole leg current, a hard stop at 0.97 to 1.41 V over the corners (a scratch
DC deck of ramp and colbias, not committed). With its well at vdda the stop sat about 0.6 V higher.

**Slope ratio of 0.988 in the ramp bench.** The bench stepped its columns 0.3 us before the 8x run,
which disturbed vbn through the sinks' gate-drain capacitance, and colbias's ramp mirror carried the
disturbance into iramp (a 1.8 % dip that recovered over about 2 us). slope8x also switched only 1.9 us
before the run. The bench now steps the columns 2 us before each run, as the integrate phase does,
and switches slope8x 4 us before. The ratio is 0.999.

**Ramp bent at the end of a 1x convert at ff_hot.** With L at 30 cycles the 1x convert ends 70 ns
later, and at ff_hot the stop pmos already took part of the current there, so the slope over the last
5 % fell to 0.947 against the own row's 0.95 (CI run on a clean clone). The stop's bias diode is now
1/2 um in place of 4/1 um, which raises the stop by about 90 mV to 1.07 V at ff_hot and 1.48 V at
ss_cold, and the end slope reads 0.987 at ff_hot (`ramp`, extracted comparators).

## Column, wake and power-down

**Operating points fell back to a transient start.** The nodes behind cut devices sit on leakage
only, and after the fallback about three times gmin stayed on the photodiode, which was the whole
0.3 mV/us droop behind the old column drift. Nodesets worked until the ramp changed. The decks that use
the harness, and `pd`, now power the supplies up from 0 V over 50 ns and run with `uic`, so no
operating point is solved. `pd` closes az while awake, because with az open x and y had no DC level.
The column's drift is now -0.007 to 0.028 count at the three corners (`column`, 8x, schematic).

**Bank bias slow after a late reference.** With iref arriving 2 us after pd and the bank's 15 other
sinks on vbn, the lone 1 uA diode took about 2.7 us to bring the sinks within 1 %, whatever the kick.
colbias now copies the reference twice into vbn through a pmos mirror into two diode units, which
settles within 1 % in 1.7 us. A copy of four settled in 1.2 us but cost 26 uW in the column's power.

**Auto-zero not settled when az opened.** With the bank's bias settling about 3.7 us after pd, y was
still 1.44 mV from its final value at ss_cold when az opened 5 us after pd (`az_settling`). y's
common-mode settling in az runs through the diode loads alone, because the tail fixes the pair's total
current, so its time constant on 4 pF is about 0.45 us, with a slower tail. The wake phase is now
800 cycles (8 us) in place of 400, and y is within 0.066 mV at ss_cold when az opens.

**Level shifter held its output when vdd was lost.** The cross-coupled latch kept a high output on
vdda with the logic dead. A node g now keeps the input's high level through a pmos diode on 96 fF, and
an hv nmos whose source is vdd and whose gate is g pulls the latch low once vdd has gone. Its first
version leaked 4.9 nA at ff_hot through an lv pull-down on g, which is now an hv device.

**make typ failed at 1x.** Every row is judged on every run, so a 1x run of the column bench failed
the 8x drift target. 1x has its own bench, `column_1x`, with no rows, and the measurement prints
`drift_1x_counts` there.

**Codes 8 counts low after the faster comparator.** The comparator's delay at 8x fell from about
190 ns to about 98 ns, so L of 20 cycles overshot. L is now 12 cycles at 8x and 23 at 1x, both released
on the rising edge (`column` and `column_1x`, tt, schematic).

**Image lag of 2.1 mV.** rst stayed high 100 ns after az opened, so the soft reset's creep in that
time counted as signal, 2.7 mV/us after a dark frame and 24.3 mV/us after a bright one at tt. A dark
frame after a bright one read 2.09 mV more fall than one after a dark frame (`image_lag`, tt). rst
now falls one cycle after az, 9.2 to 9.6 ns after the auto-zero switches are open, and the lag reads
0.57 to 0.79 mV over the three corners.

**vdda reached vbn through the kick.** The kick node sat at vdda while en was high, so a 10 mV, 1 ns
step on vdda moved vbn by 1.39 mV and the expected code by 0.22 count at tt (`vdda_step`). The kick
now lasts about 100 ns, set by a weak pull-up charging 0.1 pF, and the node is then tied to vbn, so
the capacitor holds no supply. vbn moves 0.054 mV, and az_settling is unchanged within 0.001 mV.
A node left floating after the kick was estimated to rise about 0.2 V above vdda, and a scratch
run of colbias without the kick read az_settling of 0.077 mV at tt against 0.072 mV.

## Drawn comparator

**Contacts on 0.13 um gates stuck out of Metal1.** The PCell has no gate contact and the gate is
narrower than a contact, so a poly pad was added and the Metal1 bar extended.

**Drain pads of 0.3 um devices below the Metal1 minimum area.** The pad is 0.32 x 0.29 um.

**Lone stack pads, short spines and pin boxes failed M2.d, M3.d, M4.d and Pin.f_M4.** Pads were
enlarged, spines have a 1.2 um minimum length, and pin boxes stay inside their spine.

**Via1 of 0.185 um on the decision units.** Each via corner was snapped on its own. The script now
snaps the via's centre first.

**Extracted comparator never left the high state.** The x spine ran beside the d1 and azn1 spines,
25.6 fF to d1 and 13 fF to azn1. x and y now have an empty track and spine slot on each side.

**x stepped 4 mV more than y when az opened, extracted.** The nor's internal node azn1 had a Metal3
track 52 um long beside x (2.2 fF), and it rises about 1.2 V when az opens. o1 had 4.77 fF to x and
out 2.3 fF to y, which made the comparator oscillate after az at ff_hot. x and y now run on short
spines next to the axis with two empty tracks on each side, and the switch rows are ordered so that
each x stub has one azp and one azb neighbour. The step fell to 0.24 mV at tt, 0.39 mV at ss_cold and
0.36 mV at ff_hot (a probe deck of the extracted core).

**Faster az drivers moved the offset.** Drivers at twice the size, or a balanced nor and nand, moved
the extracted offset by 1 to 2 mV, because the dummies' centring assumes that azb leads azp by one
inverter delay. The drivers stay as drawn, with only the azp inverter's nmos split in two halves.

**Gate stress of 1.51 V at ff_hot in the clock-stopped runaway.** x peaked at only 1.19 V, but azb
fell to -0.19 V when az switched, so the auto-zero pmos devices saw 1.51 V from gate to bulk. The az
input's track ran beside azb with 11 fF of coupling, and azb is held only weakly while the nor's
pull-down turns off. The az input now keeps two empty tracks on each side, like x and y, and the case
reads 1.36 V. The re-route moved the nominal offset by 0.2 to 0.3 mV.

**Offset spread larger on the extracted core.** The 30-seed offset at tt read sigma 0.76 mV on the
schematic and 1.14 mV on the extracted core with 8/0.4 um input devices. The extracted netlist draws
its mismatch device by device in another order, so the two runs have different samples. Recorded
attempts on the extracted core: 8/0.4 um input devices, -2.84 to 4.00 mV at 3 sigma with one sample
outside the 4 mV sweep; 8/0.8 um, -2.06 to 3.51 mV (sigma 0.93); 8/1.2 um with the x-side pmos dummy
at 0.3 um, which centres the nominal offset on the extracted core, and a sweep of 6 mV, -2.85 to
3.02 mV (sigma 0.98). The same 8/0.8 um comparator read -1.83 to 1.88 mV (sigma 0.62) on the
schematic. After the az re-route the extracted core reads -3.86 to 2.78 mV (sigma 1.11). The cause of
the wider spread is not found, and the row stands in `signoff/pending`. The cause was later found in the az timing
(the inner switch still on while the tie closed), and the comparator for the compact core mends it.

**Offset bench could not measure a large negative offset.** With a 4 mV sweep and about 1.8 mV of
hysteresis, a sample whose rising trip lies below about -2.2 mV stays high through the whole sweep.
The sweep is 6 mV now, at the same rate.

## Crossings

**Code error of 2.6 counts at the slow and hot crossing.** `make crossings` ran the column at ss,
85 C and the low supplies with the extracted comparator, and the code error read 2.53 to 2.67 counts.
The comparator's 8x delay there is 164 ns, against 142.8 ns at tt and 152.5 ns at ss_cold, because
the slow devices at 85 C are slow in both the preamplifier and the decision stage. The latency that
centres tt, ss_cold and ff_hot cannot also cover it. Over every 8x run recorded (the three corners,
the level sweep and the five crossings) the code error spans -0.78 to 2.67 counts, so one more count
of latency would put every run within -1.78 to 1.67. That was not made, because it misses the design
review's quantisation target at tt (-1.41 to -0.50 against +-0.75) and leaves 0.2 count of margin.
The real cure is a delay that changes less over the corners, on which four schematic attempts are
recorded above, so the crossing stands in `signoff/pending` with its figure.

**Code error of -2.28 counts at the fast and cold crossing.** The crossings paired fast devices only
with 85 C, so the other end of the delay was never run. At ff, -20 C, 1.32 V and 3.6 V the column
read -2.28 to -1.50 counts (`column`, extracted comparator), with the comparator's 8x delay at
99.8 ns against 132.0 ns at slow_hot (`cmp_delay`). A diagnostic deck of the release path (boundary
buffer, level shifter, the ramp's inverter and reset switch) put the ramp's start 6.4 ns after the
convert edge there and 11.6 ns at slow_hot, almost all of it in the level shifter's slow rise
through its weak pmos load. The crossing is now in `benches/crossings.toml`.

## Delay over the stated ranges

The figures below come from a diagnostic copy of the comparator alone on a linear 8x ramp, on the
schematic at tt, ss_cold, ff_hot and the crossings fast_cold_high and slow_hot, unless a bench is
named. The diagnostic decks were scratch copies and are not committed.

**8x delay changing by 32 ns over the stated ranges.** On the extracted core the 8x delay read 99.8 ns
at fast_cold_high and 132.0 ns at slow_hot (`cmp_delay`). On the schematic the preamplifier's outputs
crossed 40.5 to
51.1 ns after the ramp met the column, the decision stage took 47.0 to 62.1 ns more and the
post-amplifier 5.6 to 7.1 ns, 93.0 ns at fast_cold_high and 120.6 ns at slow_hot in all. The decision
stage integrated the mirrored current on 2.4/8 um gates before it regenerated, and its time grew with
temperature and with slow devices. The supplies moved the preamplifier's share by about 3 ns. The
decision devices are now 1.2/4 um with a cross-coupled excess of 10 %, since 4 um devices lose more
of the excess to their own conductance, and the mirrors copy the diode 8:1 at half their former gate
area. The delay reads 50.4 to 64.9 ns on the schematic. Extracted, it reads 56.1 ns at fast_cold_high
and 73.5 ns at slow_hot (`make crossings`, `cmp_delay`), and 64.2, 67.7 and 61.8 ns at tt, ss_cold and
ff_hot (CI run), 7.3 to 8.6 ns above the schematic, so the own row on the extracted delay is met at
every corner. With L at 9 counts on the rising edge the 8x code error reads -1.62 to 1.48 counts over
the six crossings. The price is about 12 uW of column power (83.4 uW at tt), a noise of 254 uV at
ff_hot against 244 uV, an offset sigma of 0.48 mV against 0.39 mV over 200 seeds, and a change of
5.9 ns over the three corners, against the 5 ns that the schematic column's review asked for, about
half of it from the ramp's lower slope at ss_cold.

**Recorded attempts on the delay.** The 1.2/4 um pair at a 6 % excess on the old 4:1 mirror read 70.4
to 90.2 ns. A 0.6/2 um pair read 60.8 to 77.6 ns, with the nominal hysteresis at tt down from 0.86
to 0.51 mV (`cmp_offset` without mismatch). A 0.85/2.8 um pair on the 8:1 mirror read 45.3 to
58.2 ns with 0.63 mV of hysteresis at tt. Neither was kept, so that the hysteresis stays near its
former value. Mirrors at a quarter of their area halved the preamplifier's share, but its noise at
ff_hot rose to 268 uV (`cmp_noise`, schematic), against the 270 uV that the core is held to. Larger
pole caps on the 8:1 mirror (6 and 8 um) widened the change to 16.6 and 18.8 ns, because the
preamplifier's conductance, not its capacitance, moves over the corners. Loads at 0.5/3 um, at the
mirror's length, left the decision stage's share as it was and raised the noise to 272 uV.

**Ramp released 5.2 ns later at slow_hot than at fast_cold_high.** The release follows the level
shifter's output, whose latch side b rises through the 0.3/3 um load, 3.9 ns after the input at
fast_cold_high and 9.0 ns at slow_hot. Loads of 0.3/1 um with 12 um pull-downs brought the release to
4.1 to 6.4 ns, but with vdd lost at ss_cold the ramp_run shifter then stayed high (`runaway_vdd`): its
release device, whose gate holds about 0.76 V there, could not pull b past the stronger load. Loads of
0.3/1.5 um with 8 um pull-downs, and release devices of 20 and 30 um, failed in the same way. A lower
threshold on the output inverter gave 5.3 to 9.8 ns. The shifter is unchanged. Note that even the
unchanged shifter holds b near 2.2 V for about 0.4 us in that case before it flips.

## Column power over the 1x range

The figures below come from the named benches, on the extracted core where a figure says so and on
the schematic otherwise. A scratch deck that read the comparator's supply current in each state
(az closed, waiting during convert, decided, and with the ramp reset after convert) was not
committed.

**Column power of 95.9 uW at tt near code 908.** The power bench converted only 3.5 nA (code 413),
where the column read 83.4 uW; at 8.2 nA (code 908) it read 95.9 uW against 90 uW (`power`,
extracted). The decision stage took an 8:1 copy of the preamplifier's diode currents and the
post-amplifier copied the decision diodes with no tail, so both followed the preamplifier's
imbalance: at tt the comparator drew 26 uA with az closed, 60 uA while it waited for the ramp, 34 uA
once decided and 55 uA with the ramp reset (scratch deck, schematic), and a bright column waits
through most of convert. The decision stage is now a pmos pair that steers a fixed tail into the
diode latch, and the post-amplifier runs on a fixed 4 uA tail and drives out through two inverters.
With a 3.2 uA decision tail the same deck read 23.6, 21.4, 25.0 and 19.8 uA. The column now reads
73.0 uW at code 413 and 70.6 uW at code 908 (`power`, extracted, with the 9.6 uA tail below).

**Hysteresis set by the latch's excess.** With the pair on the tail, the cross-coupled devices'
excess over the diodes sets the hysteresis alone. Recorded cuts on the schematic (a 32 um pair on
an 18-unit tail): 10 % excess, 0.2 mV of hysteresis; 40 %, 2.0 mV; 60 %, 3.1 mV. 25 % gave 0.9 to
1.3 mV over 30 seeds with an 8-unit tail. The excess is 30 %.

**x's impedance not capacitive over the noise bench's band.** At the held trip point the latch sits
at its balance, and the pair's gate-drain capacitance couples it back onto d1 and d2. With a 25 %
excess, x's capacitance rose from 804 to 864 fF over 400 kHz to 2.5 MHz at ff_hot (`cmp_noise`,
schematic), so the bench refused to give a figure; a 10 % excess failed the same way at tt, and so did an
8/0.25 um pair with the 25 % excess at ff_hot. A 30 % excess with 16/0.5 um devices on a 3.2 uA tail passed (262 uV at
ff_hot, 264 uV extracted), but with the 9.6 uA tail below x rose from 848 to 895 fF at ff_hot
(extracted). Of single changes to that stage at ff_hot on the schematic, 16/1 um pair devices gave a flat
capacitance (0.3 %) and 248 uV, 2 um latch devices 3.1 % and 254 uV, a 45 % excess 3.6 % and
274 uV, and 16/0.75 um or 24/1 um pair devices 5.2 and 5.0 %. The pair is 16/1 um; extracted, x
varies by 0.4, 3.8 and 3.6 % at tt, ss_cold and ff_hot.

**8x delay 10.7 ns slower extracted than on the schematic.** With the 3.2 uA decision tail the
extracted core read 57.5 ns at tt against 46.8 ns (`extraction`), and 12.4 ns more at ss_cold,
against the own row's 10 ns. A diagnostic copy of the delay deck at tt put 5.5 ns of the difference
in the preamplifier, 1.8 ns in the decision stage and 3.9 ns in the post-amplifier; the v and o nets
carry 12.4 and 6.8 fF of wiring, against 9.6 and 4.0 fF before. At ss_cold an 8 uA post-amplifier tail gave 12.0 ns, and decision tails of 4.8, 6.4 and
9.6 uA 10.2, 9.2 and 8.3 ns. The tail is 9.6 uA and the post-amplifier's 4 uA. With the 16/1 um
pair the difference reads 8.5 ns at ss_cold.

**Power-down current of 99.6 nA at ff, 85 C.** With the post-amplifier's mirror load on vdd, the
power-down current read 99.57 nA at ff, 85 C, 1.32 V, 3.6 V with worst-case passives (`pd`,
extracted) and 100.01 nA on the schematic, against 100 nA. In power-down o1 sat below vdd, so the
mirror copied the off input device's leakage into o2, which is held at vss. Schematic runs with one
group of devices removed at a time put 12.6 nA in the mirror loads, 7.7 nA in the post-amplifier's
tail, 3.0 nA in the decision pair and 2.5 nA in the decision tail. A pull-up on o1 gave 92.4 nA. The
mirror loads now sit behind the preamplifier's cut device, 85.8 nA on the schematic and 87.0 nA
extracted (86.99 nA at ff_hot).

**Ramp bench stopped at ff, 85 C with worst-case passives.** On the cut with the mirror load on
vdd, ngspice stopped with 'timestep too small' 22.54 us into the `ramp` bench at fast_hot_wcs, as one
comparator's latch flipped during the 8x ramp (a diagnostic copy of the deck that saved the latch's
nodes; signoff already runs every deck with gear integration at a reltol of 1e-4). The present cut
runs there. The cause of the stop was not found, so it may come back with another cut. On the
present cut CI's ramp bench stopped in the same way at ff_hot during the 1x ramp, and the offset
bench at seeds 15 and 74 of 200 as the decision stage flipped (a copy of the failing offset run with
the comparator's nodes saved). A 100 TOhm shunt on every node (`rshunt`), as the power-down and
runaway benches have, let both seeds run, and both decks now carry it. The next CI run stopped in
the same way in the delay deck at ff_hot under the planted fault that ties the ramp's stop device to
vss, and that deck carries the shunt as well. With the shunt, `make mc` stopped at three other seeds
(147, 178 and 194) of 200, so the shunt moves the stops rather than removing their cause, which is
not found. A 300 fF cap from pr to vdd, tried on copies of the failing runs, let four of five offset
seeds and the faulted delay deck run; it is not drawn.

**Latency after the new stage.** The extracted 8x delay is about 5.5 ns shorter than before (58.7
against 64.2 ns at tt and 62.4 against 67.7 ns at ss_cold, `cmp_delay`), so L is 8 counts at 8x,
one less, and the 8x code error reads -0.62 to 1.47 counts over the six crossings (`column`,
extracted) against -1.62 to 1.48 with L at 9. At 1x the delay fell by only 2 ns (99.6 against
101.6 ns at tt). With L at 12 at 1x the code error read 0.66 to 0.97 counts at tt, 1.44 to 1.62 at
ss_cold and -0.53 to -0.08 at ff_hot (`column_1x`, extracted), less centred than at 13, so L stays
13 at 1x.

## Model

**Reset level after a dark frame 11 mV off.** The first pixel law started the soft reset from the
level that the last frame left. The model bench's pixel run showed pd 11 mV higher after a dark frame
than the law gave, while the law held after a bright one. rst's rise couples the same 31.7 mV step
onto pd that its fall takes off, which matters only when pd starts near its reset level. The law
now adds the step before it starts, and both short resets then agree within 0.3 mV (`model` at tt).

**Dark codes underflowed on the model.** The comparator model tripped on the soft reset's creep in the
100 ns between az opening and rst falling, and skipped the column's drop at rst's fall because it
came at the same moment as the last update, so out stayed high into convert. The model now evaluates
every change, and takes a step within one moment as a steep edge.

**Model codes up to one count high.** Two small terms were missing. The follower's gain fitted while
pd swept under the photocurrent read 0.3 % high because the column lags pd by about 40 ns, so the
gain is now fitted from settled levels between three charge steps. The column also rises by about
2 mV at 8x while the ramp runs, coupled through C2 and C1 into the follower's output resistance. A
first estimate with ideal capacitors read 1.4 mV, and the pixel run now loads the column with the
extracted comparator itself, which reads 2.0 mV.

**The model bench stopped on a ramp that stops early.** With the ramp's stop device planted on vss,
the ramp stopped near 0.4 V at ff_hot and the model's ramp fit found no 95 % point, so the bench
failed instead of giving a figure. The ramp law now fits up to 90 % of what the ramp reaches and
stops the model's ramp there, and the histogram counts a code never hit as a DNL of -1. The fault
then reads an INL of 121 LSB with 427 missing codes.

