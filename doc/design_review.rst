Design review
=============

The plan was reviewed before design work started, by reviewers who worked concrete cases through it
and recomputed its budgets. A second set of cases was raised later against the plan. Each case that
held is listed here with the fix and the test or run that covers it. A case whose run is not built yet
says so, and its part stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The ramp's 8x and power-down controls arrived at 1.2 V on hv pmos legs whose sources sit at vdda,
       so no leg turned off, and the ramp had no source for its gate biases.
     - serious
     - The ramp's controls pass through ``lvlshift`` and switch each leg at its source. The ramp derives
       its biases from ``iramp`` of ``colbias``.
     - ``ramp`` bench drives its controls through ``sg13g2_buf_2`` and ``lvlshift`` and prints
       ``slope_ratio``. The ``pd`` bench includes the ramp. The ss run of the slope ratio comes with the
       corners.
   * - R2
     - At ss, -20 C, 1.08 V an auto-zero switch near 0.53 V is slow, so the auto-zero does not settle
       within the reset phase.
     - serious
     - Transmission gates sized at ss, with dummies, and a wake phase after power-down.
     - ``az_loop`` bench at every corner. Own row ``az_settling``: y within 0.1 mV of its final value
       when az opens after pd, on the bank's harness with iref 2 us after pd, at every corner.
   * - R3
     - A counter, synchroniser and sequencer per column cost more than the column's power limit.
     - serious
     - One counter and sequencer per bank of 16 columns. Each column keeps a synchroniser clocked only
       during convert and a capture register.
     - ``power`` bench prints ``logic_uw`` apart from ``analog_uw``, from OpenROAD's power report on
       the stock flow's routed bank with its clock tree and parasitics and the activity of a 16-column
       1x conversion.
   * - R4
     - A photocurrent that kept flowing during convert moved the column while the ramp rose, and bright
       levels never decided.
     - serious
     - The bench photocurrent is a pulse with real edges inside the integrate phase.
     - ``column`` bench prints ``drift_counts`` for each conversion, judged by the own row
       ``column_drift`` against the review's 0.1 count at every corner. The earlier droop came from the
       transient operating point (S3).
   * - R5
     - The column was feared to reset too low at ss for the sink to stay saturated. An operating point
       did not confirm it.
     - checked
     - None needed.
     - ``column`` bench prints ``sink_headroom_v`` at every corner.
   * - R6
     - After power-down the bias and auto-zero loop need more than the reset phase to settle, and the
       remainder becomes offset.
     - serious
     - A counted wake phase with az closed follows power-down.
     - ``column`` bench starts its first conversion straight after pd falls, and its code error is judged
       with the others.
   * - R7
     - A ramp left running charges towards vdda and drives x past the lv gate rating.
     - serious
     - A pmos clamp stops the ramp between 1.07 and 1.48 V over the corners, and every control is safe
       at 0. The level shifters fall low without vdd (S9).
     - Own rows ``runaway_clock`` (clock stopped 0.5 us into an 8x convert), ``runaway_vdd`` (vdd lost
       during convert with vdda up), ``runaway_vdd_shifters`` and ``runaway_x`` (the ramp bench's 16
       comparators with the ramp left running), at every corner.
   * - R8
     - At 3.6 V the level shifters and pixel devices see more than the 3.3 V gate rating.
     - serious
     - hv devices that see the whole supply use the longer lengths, and ``lvlshift`` keeps its gates
       within the rating. Stress the 3T pixel forces is listed in the datasheet as unmet.
     - ``column`` bench prints ``stress_gate_*`` and ``stress_drain_*`` for each device at risk.
   * - R9
     - A plain diode-loaded preamplifier left a quarter of its offset after auto-zero, and a random
       hysteresis was absent in many samples.
     - serious
     - Current-source bleeders raise the gain to about 8, and the decision pair is large and in strong
       inversion.
     - ``cmp_offset`` prints ``offset_mv`` and ``hysteresis_mv`` for each of 30 samples.
   * - R10
     - At ff, 85 C the noise budget reached its limit.
     - serious
     - Budget at ff, y on 4 pF, a pole near 10 MHz, and the referral from the operating point.
     - ``cmp_noise`` at every corner.
   * - R11
     - With a whole-cycle latency the quantisation error spans a full count.
     - serious
     - ramp_run is released on the clock edge that leaves about half a cycle over at tt.
     - ``make steps``: the ``column`` bench at tt, 8x, with the middle level at 12 levels about 0.09
       count apart, on the extracted comparator. The errors span -0.41 to 0.50 count, within the
       review's +-0.75 count, with L at 16 cycles and the ramp released on the falling edge, on the
       first drawn core. Rerun on the new comparator, with L at 14 cycles on the rising edge: -0.67
       to 0.23 count.
   * - R12
     - With code = count - L, late crossings read as overflow and early ones wrapped.
     - moderate
     - The counter and count bus are 11 bits, run L counts past the last code, and the code saturates
       at 0 and 1023 with flags.
     - ``logic`` bench (row ``logic_bench``): ``tb/tb_logic.sv`` around the model places decisions at
       counts 0 to L+1 and in the last L counts of the convert at both slopes, and checks codes 0, 1,
       1022 and 1023 at 1x, 0, 1, 126 and 127 at 8x, and both flags. The planted fault
       ``short_convert_8x`` (the 8x convert ending at the last code) makes it fail. The model's
       histogram at 1x (``make model``) shows no missing top code.
   * - R13
     - Kickback from the bank's comparators onto the shared ramp.
     - noted
     - None in the circuit.
     - ``ramp`` bench loads the ramp with 16 comparators at transistor level.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - Leakage through an open auto-zero switch moves x during a slow, hot conversion.
     - serious
     - Each auto-zero switch is split in two, and the midpoint is tied to the preamplifier's tail while
       az is open. The spread at ff_hot fell from 340 ns to 8.24 ns (cmp_delay, schematic).
     - ``cmp_delay`` with the real ramp at 1x, timed from the moment the ramp's rise equals the
       column's fall, at every corner (row ``delay_spread``).
   * - L2
     - One 2 uA bias output cannot bias the bank's 16 comparators.
     - serious
     - vbn is distributed, and each column's ``colsink`` has its own 2 uA leg for its comparator.
     - ``ramp`` bench biases its 16 comparators from their own sinks on one ``colbias`` and prints the
       smallest bias current (own row ``bank_bias``, at least 1.5 uA).
   * - L3
     - A 10-bit counter wraps before the last codes are captured at 1x.
     - serious
     - The counter, count bus and capture register are 11 bits.
     - ``logic`` bench (row ``logic_bench``) checks codes up to 1023 at 1x with both flags, with the
       count bus checked at every falling edge.
   * - L4
     - With the clock stopped, pd does not reach the analog blocks.
     - serious
     - pd and rst_n force en, ramp_run, rst, sel and az low after the registers.
     - ``logic`` bench (row ``logic_bench``) stops the clock at count 60 of an 8x convert, raises pd,
       and checks that en, ramp_run, az, rst_in, sel_in and convert fall at once and that the next
       conversion starts cleanly with its wake. ``logic_reset`` counts unknown outputs after reset on
       the RTL and the gate-level netlist.
   * - L5
     - The column formed its code with the latency of the bank's current slope, which the bank changes
       at the next start and clears in power-down while the last code is still shown, so an 8x code
       could read 14 counts off with valid high.
     - serious
     - The column captures the slope with the count and takes the latency from it.
     - ``logic`` bench checks that every column's outputs hold from the end of a conversion to the
       next convert, across a change of slope, pd in convert and reset in convert.
   * - L6
     - The 8x code error read -2.28 counts at ff, -20 C, 1.32 V and 3.6 V, because the delay changed
       32 ns over the stated ranges.
     - serious
     - Faster decision stage, latency re-centred.
     - ``make crossings``, ``column`` at fast_cold_high and slow_hot.

Review of the schematic column
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The comparator's delay, about 190 ns at 8x, changed by about 21 ns over the corners, so the code
       error at unused levels came near 2 counts and the quantisation target was missed at tt.
     - serious
     - Decision stage on a 2:1 copy of the diode current with 2.4/8 um devices and a 6 % latch excess,
       a 2 uA post-amplifier, a tail of 4/4 um units and bleeders biased from a replica of the tail.
       L re-centred on the extracted delays at 16 cycles (8x) and 30 (1x), both on the falling edge.
     - ``cmp_delay`` prints ``delay_1x_ns``, ``delay_8x_ns`` and ``spread_ns`` at every corner.
       ``make levels`` converts eight levels at 8x at each corner and ``make steps`` steps the middle
       level at tt. The corner change of the 8x delay is recorded in the datasheet, and where it misses
       5 ns it stands in ``signoff/pending``.
   * - S2
     - Noise and delay spread had little margin on the schematic, and the drawn core adds capacitance.
     - serious
     - Margins of at least 10 % on the binding rows, schematic and extracted, or the shortfall
       written down.
     - The rows themselves, on the extracted comparator in ``signoff/dipslope.toml``. The datasheet
       gives each margin.
   * - S3
     - Benches fell back to a transient operating point, which left a gmin leak on the floating
       photodiode and caused the column's drift.
     - serious
     - Column, power-down and runaway decks power up from 0 V with ``uic``. The ramp cuts only its 8x
       leg. Floating nodes in the comparator's power-down have pull-downs.
     - Own row ``column_drift`` at every corner. Every bench log of the sign-off run is free of the
       fallback.
   * - S4
     - x was parked at vdd in power-down and rose about 0.3 V above vdd when the column came up.
     - serious
     - The preamplifier's loads are cut at their sources and d1, d2 are pulled to vss in power-down,
       so x and y park at vss through the closed az. The ramp stops between 1.07 and 1.48 V.
     - ``column`` prints ``peak_x_v``, ``peak_y_v`` and the lv gate stress at every corner. Own rows
       ``runaway_clock``, ``runaway_vdd`` and ``runaway_x``.
   * - S5
     - The wake was tested with one column's sinks on vbn and iref 100 ns after pd.
     - serious
     - The harness loads vbn with the bank's other 15 sinks, iref arrives 2 us after pd, colbias copies
       the reference twice into vbn, and the wake is 8 us.
     - ``column``'s first conversion after pd at every corner, and own row ``az_settling`` at every
       corner.
   * - S6
     - At ss_cold the 1x ramp reached only 0.468 V by the end of convert.
     - serious
     - More ramp current and a slightly smaller cap, 9.14 us per 0.5 V at ss_cold.
     - Own rows ``ramp_decided`` and ``ramp_decided_8x`` (all 16 comparators decide) and
       ``ramp_end_slope``. The crossings run the ramp bench as well.
   * - S7
     - The soft reset still creeps when az opens, so the dark level moves with the previous frame.
     - moderate
     - rst falls one cycle after az, 9.2 to 9.6 ns after the auto-zero switches are open, so the
       reset feedthrough stays in the signal. The lag at 8x fell from 2.09 mV to 0.66 mV at tt.
     - ``image_lag`` bench (``make lag``): a dark conversion after a bright one and after a dark one,
       at tt, ss_cold and ff_hot, recorded in the datasheet. The model's pixel law reproduces the
       reset level after both frames within 0.3 mV.
   * - S8
     - colbias's kick node couples vdda into vbn.
     - moderate
     - The kick is a pulse of about 100 ns, after which its node is tied to vbn, so the capacitor
       holds no supply. vbn moves 0.054 mV under a 10 mV step where it moved 1.39 mV.
     - ``vdda_step`` bench (``make supply``) with and without a 10 mV, 1 ns step in mid-convert at tt,
       recorded in the datasheet. ``az_settling`` at every corner shows the wake unchanged.
   * - S9
     - A level shifter whose output was high held it on vdda after vdd was lost.
     - serious
     - A release device whose source is vdd and whose gate holds the input's last level pulls the
       latch low once vdd has gone.
     - Own row ``runaway_vdd_shifters``, with a planted fault that moves the release gate to the input.

Review of the drawn comparator
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - Residual offset of -3.86 to 2.78 mV at mean and 3 sigma on the extracted core. The slow
       extracted az edges left the inner switch on while the midpoint tie closed, the gain of 8 left
       the input pair's and the decision stage's mismatch large at the column, and a dummy trimmed
       on one extraction centred the offset.
     - serious
     - Break-before-make az phases from drivers sized for their drawn wires, a preamplifier gain of
       about 20 from cross-coupled loads, a mirror into the decision stage, the y side of the
       auto-zero drawn as the x side at twice the width and half the resistance, and half-size
       dummies on both sides.
     - Rows ``offset`` and ``offset_margin`` (30 seeds in CI, within 2.4 mV), ``make mc`` with 200
       seeds, and own row ``extraction_offset``, which runs the offset bench on the extracted core
       and on the schematic without mismatch at every corner (within 0.3 mV).
   * - T2
     - The extracted 8x delay was 143 ns against 98 ns on the schematic, and it changed by 12.6 ns
       over the corners, which is why the slow and hot crossing missed the code error.
     - serious
     - The post-amplifier copies the decision diodes with no tail and sits beside the decision pair,
       and the core is redrawn with short d, v and o nets. With the faster decision stage of L6 the
       extracted 8x delay is 64.2, 67.7 and 61.8 ns at tt, ss_cold and ff_hot.
     - Own row ``extraction_delay_8x`` (extracted less schematic at every corner, within 10 ns): 7.58,
       8.56 and 7.35 ns. ``cmp_delay`` at both slopes at every corner, and ``make crossings``.
   * - T3
     - The mirror-image core was not symmetric: v1 and v2, o1 and o2, and d1's and d2's coupling into
       the bleeder gate differed by up to 65 %, and out and o2 coupled into pr.
     - serious
     - The core is redrawn with each mirrored pair routed as mirror images and pr kept away from the
       outputs.
     - ``make layout`` prints the extracted capacitance of each mirrored pair (``layout/pairs.py``) and
       fails when one differs by more than 5 %.
   * - T4
     - rst and sel overshot vdda by 48 to 64 mV on their falling edges, with one pixel gate as their
       only load.
     - serious
     - rst and sel drive a modelled row line of 640 pixels (the other pixels' gates as real hv gates
       and an estimated 1.2 kOhm, 1.2 pF wire) from ``rowdriver``: a pre-pull-down turns on while the
       pull-up is still fully on, so the line is 74 to 93 mV below vdda before the pull-up's gate
       rises, and the line rises through the pull-up alone. A long diode holds the high line about
       1.8 mV below vdda. The excess of the pixel's gates above the kit's 3.3 V rating at vdda of 3.6 V
       stays listed as unmet, with the level shifter's own stress.
     - Own row ``row_overshoot`` (rst and sel above vdda at the driver and at the pixel, at most 0 mV)
       in the ``column`` bench at every corner. ``pixel_stress`` and ``shifter_stress`` stand in
       ``signoff/pending``.
   * - T5
     - The power bench charged the whole bank's bias and level shifters to one column.
     - moderate
     - The harness feeds colbias, the reference and the bank's three level shifters, and the row's
       shifters and drivers, through their own supply sources. The column is charged a sixteenth of
       the bank's part and a 640th of the row's, as the logic is charged a sixteenth of the bank.
     - ``power`` bench at tt prints the column's own and shared parts.
   * - T6
     - On a fresh clone ``make typ`` stopped at once, because the extracted core did not exist yet.
     - serious
     - Every make target that simulates depends on the extracted core, which is drawn and extracted
       when it is missing or older than the circuit or the layout script.
     - A fresh clone with an empty HOME runs ``make typ`` and then ``make test``.
   * - T7
     - Column power rose with the 1x level: 95.9 uW at tt near code 908.
     - serious
     - Decision stage and post-amplifier on fixed tails.
     - Own row ``column_power_levels``, ``power`` bench at codes 413 and 908.
