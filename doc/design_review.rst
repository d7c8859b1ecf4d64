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
     - ``az_loop`` bench at every corner. The settling transient at ss from power-down comes with the
       corners.
   * - R3
     - A counter, synchroniser and sequencer per column cost more than the column's power limit.
     - serious
     - One counter and sequencer per bank of 16 columns. Each column keeps a synchroniser clocked only
       during convert and a capture register.
     - ``power`` bench prints ``logic_uw`` apart from ``analog_uw``.
   * - R4
     - A photocurrent that kept flowing during convert moved the column while the ramp rose, and bright
       levels never decided.
     - serious
     - The bench photocurrent is a pulse with real edges inside the integrate phase.
     - ``column`` bench prints ``drift_counts`` for each conversion, judged by the own row
       ``column_drift`` against the review's 0.1 count. Missed at tt: 0.08 to 0.12 count from a droop of
       the photodiode during convert whose cause is open (see the design notes). Listed in
       ``signoff/pending``.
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
     - The ramp's cascode compliance ends near 1.6 V, and every control is safe at 0.
     - Not built yet. The runaway runs (clock stopped, vdd absent) come with the corners.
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
     - A run of the ``column`` bench at tt, 8x, with the middle level at 11 levels 0.094 count apart
       (``make steps``, schematic). Every step read code 66, with errors from -1.11 to -0.17 count:
       the review's +-0.75 count is missed, because L centres the error over the corners rather than
       at tt. Listed in ``signoff/pending`` as ``review_quantisation``.
   * - R12
     - With code = count - L, late crossings read as overflow and early ones wrapped.
     - moderate
     - The counter and count bus are 11 bits, run L counts past the last code, and the code saturates
       at 0 and 1023 with flags.
     - ``tb/tb_logic.sv`` covers crossings at the first and last counts in Icarus, run by ``make test``.
       As a sign-off row it comes with the logic's bench, and stands in ``signoff/pending``.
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
     - ``tb/tb_logic.sv`` checks codes at 1x with both flags in Icarus. As a sign-off row it comes with
       the logic's bench, and stands in ``signoff/pending``.
   * - L4
     - With the clock stopped, pd does not reach the analog blocks.
     - serious
     - pd and rst_n force en, ramp_run, rst, sel and az low after the registers.
     - ``tb/tb_logic.sv`` raises pd with the clock stopped mid-convert. As a sign-off row it comes with
       the logic's bench, and stands in ``signoff/pending``.
