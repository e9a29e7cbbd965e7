Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding is a failing case worked through the
plan by reading and arithmetic. A second reading of the plan and the
specification added the cases R1 to R4. The table keeps each finding, its fix
and the test or run that covers it. A run named here is a bench of
``signoff/tx16.toml`` unless it is called a pytest test. Where the covering
part is not built yet, the row says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The odd retiming latch closed on ck8 falling while the 4:2 streams
       change about 60 ps after ck8 rising at ss, so odd bits moved by two UI
       between corners and 28 of 127 PRBS7 bits failed.
     - serious
     - Both streams are captured on ck8 rising by an L then H latch pair; the
       even stream passes one more L latch. ``latch_mux2`` captures both
       inputs on one edge.
     - Bench ``finalstage`` (stream delay 15 to 105 ps after ck8 rising, rows
       ``finalstage_errors`` and ``finalstage_order`` at tt, ss and ff); bench
       ``tree`` (delay of the 4:2 outputs, rows ``tree_delay_min`` and
       ``tree_delay_max``); the lane at every corner.
   * - O2
     - A word clock divided apart from ck500 lands at one of sixteen ck8
       phases, so about one reset in sixteen samples ``word`` inside its setup
       and hold window.
     - major
     - ``tx16_logic`` drives ``word_clk`` (ck500) to the host, which launches
       ``word`` on it; the flow holds the port budgets.
     - Not built yet: the flow's slack rows on the ``word`` inputs and a
       logic-bench case that sends words on ``word_clk``.
   * - L1
     - A delay-based DAC step scales about 2:1 between ss and ff, so a DAC
       sized for range at ss keeps 6.9 % at ff, and one sized at ff has a
       0.55 % LSB at ss.
     - serious
     - The step is a current into a resistor against a clock edge whose slope
       gate delay does not set. With the 15 ps edges of the clock source a
       threshold shift of about 0.6 V would be needed for 10.5 %, so the edge
       is shaped on chip by a passive R-C and the DAC current offsets the
       threshold against it.
     - Bench ``dcc_transfer`` (range and LSB at each corner); the ``dcc``
       bench with its seeds is not built yet.
   * - L2
     - With 36 % input duty at ss the first divider, targeted to 40 %, drops
       edges, ck500 stops and no time-out can run. A calibration short across
       ck8 would stop the clock the same way.
     - serious
     - ``div2`` toggles for 30 to 70 % duty; ``dcc_code`` resets to 32; the
       short joins the comparator inputs behind the filter resistors.
     - Bench ``clockpath`` at ss and ff with 32 % and 68 % input duty (rows
       ``clockpath_starts`` and ``clockpath_divides``). The logic-bench case
       at 15 % is not built yet.
   * - L3
     - A duty drifting past the range walks a wrapping counter from 63 to 0;
       a saturating one leaves 2.2 % with no flag. A 50 mV comparator offset
       leaves 10 mV after trim with no flag.
     - major
     - Tracking saturates and sets a sticky ``dcc_range_error``; a trim that
       ends at a limit sets ``cal_range_error``.
     - Not built yet: logic-bench cases for a drift past the range and a
       50 mV model comparator offset.
   * - L4 and B1
     - A closed-loop transistor DCC search over ten seeds and two duties is
       about 38,000 CPU seconds against 300.
     - serious
     - The ``dcc`` bench characterises each seed open loop and replays the
       search with the real logic; a closed-loop search is a make target.
     - Not built yet: the ``dcc`` bench and the closed-loop make target,
       which must agree within 0.2 %.
   * - L5
     - A binary DAC flips all six bits at the 31/32 carry; with 10 ps of bit
       skew it passes through 0 or 63 and one ck8 edge moves by up to 15 ps.
     - major
     - Segmented DAC (seven thermometer units of 8 LSB, binary units below)
       and control lines filtered with at least 1 ns.
     - Bench ``ckbuf_step`` at ss and ff, 31 to 32 and back with 20 ps of
       skew in both orders (row ``ckbuf_step_jump``).
   * - B2
     - With 1-fin binary units the mid-scale step has a sigma of 0.79 LSB and
       the residual reaches 1.64 %.
     - major
     - Units of at least 4 fins and a budget line of one LSB with 0.3 LSB
       of DNL.
     - Not built yet: the ``dcc`` bench with the worst step of each seed.
   * - B3
     - The plan's runs came to 65 minutes of CI on 2 cores, and about 110
       with the DCC fix.
     - major
     - The lane trains codes only, ``ffe`` steps every code in one
       transient, and the closed-loop search is a make target.
     - The CPU seconds that each bench prints (``cpu_s``) in the sign-off
       report of every CI run.
   * - B4
     - A frequency-domain pulse response gives about 195 mV and 0.82 UI at
       ss, not 130 mV, so an uncrossed post pair could not serve as the
       planted model fault.
     - minor
     - The corrected eye budget; two swapped DAC bits are the model fault.
     - Pytest ``tests/test_linkbudget.py`` (195 +- 20 mV at ss with the best
       code). The planted fault is not built yet.
   * - R1
     - The final stage sends the odd stream first. With the usual naming
       (d8[0] even) the line would carry bits 1, 0, 3, 2, and no document
       fixed the order between host, logic and tree, so the lane bench and
       the logic could each pass with their own order.
     - major
     - The order is fixed in the datasheet: ``word[0]`` is sent first, d8[j]
       carries word bits j, j+8, j+16 and j+24, every 2:1 stage sends its
       ``a`` input first, and the earlier bit of each pair rides the odd
       stream. The lane bench drives d8 by that map.
     - Bench ``tree`` (odd carries line bits 0, 2, 4 and even 1, 3, 5);
       bench ``finalstage`` (row ``finalstage_order``); the lane. Driving the
       lane's d8 from a recording of the real logic is not built yet.
   * - R2
     - A DAC step made against the clock source's edge scales with the PLL's
       edge rate, which the clock port did not bound; resistor and supply
       spread alone move the LSB by 1.50 against a window of 1.38.
     - major
     - The edge that the DAC offsets against is shaped on chip, so a source
       edge faster than the shaping sets neither range nor step. The
       datasheet bounds the ck8 edge time. The passive spread of the shaping
       R-C remains.
     - Bench ``dcc_transfer`` at each corner. Not built yet: the ``dcc``
       bench at both edge-time limits with resistor and supply spread.
   * - R3
     - The residual is sampled at -8, 0 and +8 % input only, so a bad DAC
       step near 3 % input (3 LSB at two sigma for a 4-fin unit) is never
       visited and the row passes at 2.0 %.
     - major
     - For each seed the ``dcc`` bench measures every unit's weight and
       reports the largest adjacent-code step within the +-8 % range plus the
       trimmed detector error.
     - Not built yet: the ``dcc`` bench.
   * - R4
     - The offset trim runs at mid-scale before the DCC search; at ss with
       8 % input error about 5 mV of the filter's difference reaches the
       comparator through the short and is trimmed in as offset, leaving
       0.38 % of duty error.
     - major
     - The trim search is repeated after the DCC search, with the filter
       difference near zero, and the last DCC bits are searched again.
     - The lane's search (trim, DCC, trim again, last three DCC bits again)
       on the transistor detector and comparator. Not built yet: the
       sequencer in the logic and the ``dcc`` bench's trim search with the
       filter and short driven at +-8 %.
