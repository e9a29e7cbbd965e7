Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding is a failing case worked through the
plan by reading and arithmetic. A second reading of the plan and the
specification added the cases R1 to R4. A reading of the first transistor lane
(netlists, decks, saved waveforms and short runs of single cells) added C1 to
C7, and a reading of that lane's tests, benches and documents added T1 to T4.
A reading of the trained lane, the ``dcc`` bench and the comparator's netlist
after the logic and model were built added D1 to D6, and a held-out input
duty error tried as a new user would added N1. The routed logic's timing
against the plan's ``d8`` window added F1.
The table keeps each finding, its fix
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
     - Logic-bench case ``host_words`` (the testbench as host launches
       PRBS31 words on ``word_clk``, and a PRBS31 checker on the far-end
       receiver sees them in order with no error), and the flow's slack
       rows, which time the ``word`` inputs against ``word_clk`` with input
       delays of 100 and 1,000 ps on ck500 at the kit's slow and fast
       corners.
   * - L1
     - A delay-based DAC step scales about 2:1 between ss and ff, so a DAC
       sized for range at ss keeps 6.9 % at ff, and one sized at ff has a
       0.55 % LSB at ss.
     - serious
     - The step is a current into a resistor against a clock edge whose slope
       gate delay does not set. With the 15 ps edges of the clock source a
       threshold shift of about 0.6 V would be needed for 10.5 %, so the edge
       is shaped on chip by a passive R-C and the DAC current offsets the
       threshold against it. The unit current is k·vdd/R of the same resistor
       kind (C3).
     - Bench ``dcc`` at tt, ss and ff with ten seeds (rows ``dcc_range``,
       ``dcc_residual`` and their wire-doubled copies; it prints the LSB and
       the span); bench ``ckbuf_step`` (row ``ckbuf_step_lsb``, 0.34 to
       0.47 % at tt, ss and ff).
   * - L2
     - With 36 % input duty at ss the first divider, targeted to 40 %, drops
       edges, ck500 stops and no time-out can run. A calibration short across
       ck8 would stop the clock the same way.
     - serious
     - ``div2`` toggles for 30 to 70 % duty; ``dcc_code`` resets to 32; the
       short joins the comparator inputs behind the filter resistors.
     - Bench ``clockpath`` at ss and ff with 32 % and 68 % input duty (rows
       ``clockpath_starts`` and ``clockpath_divides``); bench ``endcodes``
       at ss at codes 8 and 56 with 15 % input, the ends of the logic's code
       window (rows ``endcode_window_*``); logic-bench cases
       ``range_minus15`` and ``range_plus15`` (``dcc_range_error`` set in
       the search or the refine, before any time-out, with ck500 running).
   * - L3
     - A duty drifting past the range walks a wrapping counter from 63 to 0;
       a saturating one leaves 2.2 % with no flag. A 50 mV comparator offset
       leaves 10 mV after trim with no flag.
     - major
     - Tracking saturates and sets a sticky ``dcc_range_error``; a trim that
       ends at a limit sets ``cal_range_error``.
     - Logic-bench cases ``drift_past_range`` (input from -10 to -14 %
       while tracking: the code saturates at 56 and never wraps,
       ``dcc_range_error`` is set and ck500 runs), ``offset_50mv``
       (``cal_range_error`` set, the sequence reaches tracking). The planted
       fault ``tests/faults/logic_wrap.patch`` fails ``drift_past_range``
       (pytest
       ``tests/test_logic_bench.py::test_wrapping_code_fails_the_drift_case``).
   * - L4 and B1
     - A closed-loop transistor DCC search over ten seeds and two duties is
       about 38,000 CPU seconds against 300.
     - serious
     - The ``dcc`` bench characterises each seed open loop and runs the
       real logic on it; a closed-loop search is a make target.
     - Bench ``dcc`` (open loop per seed, ``tx16_logic`` in
       ``bench/dcc_tb.sv`` on each seed's transistor decisions at every input
       of the grid, its CPU seconds printed) and the make target
       ``dcc-closed-loop`` (one seed, ss, -8 %, the logic on the transistor
       clock path and detector), whose result and agreement are recorded in
       the datasheet.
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
     - Bench ``dcc``, which prints the worst adjacent-code step of every
       seed in LSBs and holds the residual with it (row ``dcc_residual``).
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
     - Pytest ``tests/test_linkbudget.py`` holds the computed eye at each
       corner within 1 % of its height and 0.01 UI of its width, with the
       best code. The planted fault ``tests/faults/dac_bits.patch`` swaps
       the ``dcc3`` and ``dcc4`` pins of ``ckbuf_dcc`` and must fail
       ``model_dcc_residual`` in the sign-off run.
   * - R1
     - The final stage sends the odd stream first. With the usual naming
       (d8[0] even) the line would carry bits 1, 0, 3, 2, and no document
       fixed the order between host, logic and tree, so the lane bench and
       the logic could each pass with their own order.
     - major
     - The order is fixed in the datasheet: ``word[0]`` is sent first, d8[j]
       carries word bits j, j+8, j+16 and j+24, the tree's 2:1 stages send
       their ``a`` input first, the earlier bit of each pair rides the odd
       stream, and the main CML mux sends odd before even. The lane bench
       drives d8 by that map.
     - Bench ``tree`` (odd carries line bits 0, 2, 4 and even 1, 3, 5);
       bench ``finalstage`` (row ``finalstage_order``); logic-bench case
       ``host_words`` (host words through the logic's serialiser, the model's
       tree and final mux and the far-end receiver, in order with no error).
       The lane drives d8 from a recording of the logic's d8 in PRBS7 mode,
       read by the datasheet's map, and fails unless it is PRBS7 in order
       (pytest
       ``tests/test_lane.py::test_recording_reads_back_by_the_datasheet_map``
       and ``test_recording_with_two_d8_lines_swapped_is_not_prbs7``).
   * - R2
     - A DAC step made against the clock source's edge scales with the PLL's
       edge rate, which the clock port did not bound; resistor and supply
       spread alone move the LSB by 1.50 against a window of 1.38.
     - major
     - The edge that the DAC offsets against is shaped on chip, so a source
       edge faster than the shaping sets neither range nor step. The
       datasheet bounds the ck8 source edge at 10 to 25 ps. The passive
       spread of the shaping R-C remains and the unit current follows it.
     - Bench ``dcc``, whose transfer runs at both edge limits at each
       corner's resistor, capacitor and supply setting, and reports the worse
       of the two.
   * - R3
     - The residual is sampled at -8, 0 and +8 % input only, so a bad DAC
       step near 3 % input (3 LSB at two sigma for a 4-fin unit) is never
       visited and the row passes at 2.0 %.
     - major
     - For each seed the ``dcc`` bench measures every unit's weight and
       reports the largest adjacent-code step within the +-8 % range plus the
       trimmed detector error.
     - Bench ``dcc`` (every unit's weight per seed, input error from -8 to
       +8 % in 0.5 % steps, row ``dcc_residual``).
   * - R4
     - The offset trim runs at mid-scale before the DCC search; at ss with
       8 % input error about 5 mV of the filter's difference reaches the
       comparator through the short and is trimmed in as offset, leaving
       0.38 % of duty error.
     - major
     - The trim search is repeated after the DCC search, with the filter
       difference near zero, and the last DCC bits are searched again.
     - The logic's own stages (trim, DCC, trim again, last DCC bits again,
       states 1 to 4) in the make target ``dcc-closed-loop`` on the
       transistor clock path, detector and comparator, and in the ``dcc``
       bench on each seed's filter, short and comparator at every input from
       -8 to +8 %; pytest
       ``tests/test_dcc_logic.py::test_the_second_trim_removes_what_the_short_passed_at_code_32``.
       The logic-bench case ``short_leak_minus8`` runs them on the model at
       -8 % input with ``short_ratio`` raised until 13.5 trim steps of the
       filter difference at code 32 pass the short, so that the first trim
       settles on +14. On the current tt table the second trim came back to
       +4 steps and tracking ended at code 50 with a largest ck8 duty error
       of 0.954 % (limit 1.5 %). With the second trim left out
       (``tests/faults/logic_one_trim.patch``) the trim stayed at +14, the
       code at 47 to 48 and the largest error at 2.287 %, so the case
       failed. The patch is a fault
       entry of the sign-off run, which must fail ``logic_failures``.
   * - C1
     - Far-end crossing fits of the first lane gave odd and even bit slots
       differing by 1.2 to 7.3 ps, a duty error of up to 2.9 %, while every
       lane row passed. The stand-in search decided 1.5 ns after each code
       change while the filter's slow pole is 3 to 4 ns, loaded ck8 with an
       ideal 60 fF, and ended on the last code called low.
     - serious
     - The lane prints ``duty_error_pct`` (half the even-minus-odd slot
       difference at the far-end pad over the period) and
       ``ck8_duty_error_pct``. The lane's codes come from the logic trained
       on the model, whose DCC table and detector difference are measured
       settled with ck8 on its real loads; the stand-in search is no longer
       part of the lane.
     - Rows ``far_end_duty`` and ``far_end_duty_wire2x`` (at most 1.5 % at
       every corner and duty); pytest ``tests/test_lane_slots.py`` (crossings
       shifted by +2 and -2 ps, with and without ISI) and
       ``tests/test_lane.py::test_far_end_duty_error_sign_follows_the_ck8_high_slot``.
   * - C2
     - At ss code 63 gave no ck8 and code 3 a 9 % duty, so ck500 stopped in
       exactly the cases the loop must flag, and only a reset recovered.
     - serious
     - ``div2`` has its own clock receiver and divides from 18 to 84 % ck8
       duty at ss and 12 to 88 % at ff; the buffer keeps ck8 toggling at the
       end codes with the input at +-8 % and +-15 %.
     - Bench ``endcodes`` at ss and ff, codes 0 and 63 with the input at
       +-8 % and +-15 % (rows ``endcode_low_*`` and ``endcode_high_*``: ck500
       runs, every divider divides, the final stage captures in order). At ss
       with 15 % the end codes still stop ck8 (rows ``endcode_*15_*`` in
       ``signoff/pending``), so the logic keeps its code within 8 to 56, and
       rows ``endcode_window_*`` hold ck500 and the capture at codes 8 and 56
       with 15 % at ss.
   * - C3
     - The DAC units ran at 0.58 uA per fin in weak inversion, 13.5 % sigma
       for a 32-fin unit, so a carry step was 1 +- 1.5 LSB; the step was
       iref·R against a vdd-scaled edge and spread 1.5:1 from ss to ff.
     - serious
     - Source-degenerated units in strong inversion, a unit current of
       k·vdd/R from the load resistor's own kind, and edge-time limits on the
       ck8 port.
     - Bench ``dcc`` (rows ``dcc_residual``, ``dcc_range``, ``dcc_seeds``);
       bench ``ckbuf_step`` (rows ``ckbuf_step_lsb`` and
       ``ckbuf_step_carry``).
   * - C4
     - Single-fin bias replicas sat in triode, so the CML swing was 0.276 V
       at ss and shrank from stage to stage, and the driver tail ranged from
       7.4 to 8.8 mA and rose with the FFE code at ss.
     - serious
     - A quarter-scale replica half latch with its clock device held on,
       regulated against a fraction of vdd; a driver tail loop that senses
       the mean unit drain-source voltage.
     - Rows ``finalstage_cml_swing`` (every CML latch and mux output at least
       0.3 V at every corner), ``ffe_tail_min``, ``ffe_tail_max`` and
       ``ffe_tail_vds`` (every FFE code at every corner), and
       ``bias_startup`` and ``bias_drive_margin`` of bench ``bias_loops``.
   * - C5
     - A settled transient per code, seed and edge limit is about 3.7 us of
       simulated time a run, 12,000 CPU seconds or more.
     - serious
     - Unit weights per seed from operating points; the transfer at five
       codes, each from its own operating point with the input duty stepped
       within the run, at both edge limits (one transient through the codes
       took 8 ns a code to settle); the transfer composed on a 0.5 % input
       grid, and the closed-loop make target to show the composition holds.
     - The CPU seconds that bench ``dcc`` prints in every CI run (budget
       500 s), and the make target ``dcc-closed-loop``.
   * - C6
     - A model that sums unit weights can be 2 % off at the trained code
       while both eye agreement rows pass.
     - serious
     - The model's DCC transfer is a measured table of ck8 duty at every code
       in use and each input duty, with the real clock loads.
     - Bench ``model``: the DCC table is measured on transistors with the
       real ck8 loads at every code that the logic applies in its run. Bench
       ``lane``: row ``model_ck8_agreement`` (and its wire-doubled copy) holds
       the table's ck8 duty at the trained code within 0.3 % of the ck8 duty
       of the transistor lane at every corner and input duty.
   * - C7
     - All leaf schematics were written by a program, with no wires, a label
       on every pin and one sizing note for every nine devices.
     - serious for review
     - Every schematic is the source, drawn by hand with wires, vector
       instances for repeated units and sizing notes beside the devices; the
       drawing scripts are gone.
     - ``make netlists`` from the schematics. Compared device by device with
       the netlists of the drawn schematics, ``strongarm``, ``latch_mux2``,
       ``duty_filter`` and ``cmos2cml`` are the same circuit (the strongarm's
       trim devices renamed by their vector instances); the other cells
       differ by the fixes of C2, C3 and C4 and the predriver's resize.
   * - T1
     - Forcing the eye's error count to 0 or its bit count to the list's
       length, deleting the log scan of ``spice.run``, the failed- and
       missing-measure checks or the cut-short raw-file check left every test
       passing.
     - serious
     - Tests with one flipped bit of each value in both orders, an inverted
       and a shifted stream, a waveform shorter than the bits, a log with
       ``failed``, a missing name, ``simulation(s) aborted`` with exit 0 and a
       raw file cut inside a point; unit tests of ``bench/lane.py``.
     - Pytest ``tests/test_measure.py`` (``test_eye_counts_*``,
       ``test_one_flipped_bit_of_either_value_is_one_error``),
       ``tests/test_spice.py`` (``test_fatal_line_fails_despite_exit_0``,
       ``test_missing_measure_fails``, ``test_raw_file_cut_short_fails``) and
       ``tests/test_lane.py``.
   * - T2
     - ``ckbuf_step`` took its LSB from the 31/32 steps it judged, so a clean
       carry of five LSBs read 0.95 and passed.
     - major
     - The LSB comes from codes away from the carry in the same run, and the
       carry step is printed in LSBs as its own figure.
     - Bench ``ckbuf_step`` (row ``ckbuf_step_carry``) and its pytest tests.
   * - T3
     - The lane's extra CPU at ff was failed operating points: the first two
       solver sets failed after about 40 and 65 s before the third ran.
     - major
     - A list of solver sets tried in turn, led by source stepping on the
       1 nS shunt (gmin stepping failed ahead of it in every lane run of the
       CI run of ff5353a); a later set runs only after an operating point or
       time-step failure, and the set that ran is printed.
     - Pytest ``tests/test_spice_retry.py``; the lane's CPU seconds in every
       CI run, with what is over budget in ``signoff/pending``.
   * - T4
     - Documents claimed runs that were not made: a search order the code did
       not follow, ``dcc_transfer`` "at each corner", two LSB definitions, an
       unbounded ck8 edge, a stale bathtub, an unnamed driver capacitance and
       a bit-order rule that the main mux broke.
     - major
     - Each statement was made true or removed: R4 and R1 above, the ck8
       edge limits and the run behind each figure in the datasheet, the
       bathtub redrawn after the link-budget change.
     - This table and the datasheet, each figure with the run that made it.
   * - D1
     - The comparator's trim added input devices of 1, 2, 4 and 8 fins
       beside the 12-fin pair. Under mismatch it was not monotone: one seed
       at ss stepped about 12 mV at the 7 to 8 carry against 2.6 mV nominal,
       trained to trim 8 with an open-input flip of -12.24 mV, and the ss
       residual was 1.5025 % against 1.5 %.
     - serious
     - A signed thermometer trim of 15 equal units a side on the
       integration nodes, behind the static decoder ``trim_decode`` (one
       NAND2 a line), so every step adds one unit on one side. Matched
       inverters now buffer ``op`` and ``on`` ahead of a NOR latch, which
       took out the comparator's memory (the flip after a 0 lay 1.3 to
       3.4 mV above that after a 1).
     - Bench ``dcc`` at tt, ss and ff with both wire settings: rows
       ``trim_reversals`` and ``trim_largest_step`` over ten seeds, each
       seed's flip point at all 31 trims from ``bench/cmptrim.py``, row
       ``cmp_memory`` (flip after a forced 0 against a forced 1, nominal and
       every seed) and row ``dcc_residual``; the decoder is held to the
       thermometer levels at all 32 codes in the same run. Pytest
       ``tests/test_cmptrim.py`` and the decoder tests of
       ``tests/test_dcc_bench.py``.
   * - D2
     - A 1-fin trim unit has a threshold sigma of 25 mV, so each 2.6 mV step
       would carry a sigma of about 2 mV, and over 30 units and ten seeds a
       step above twice nominal is almost certain.
     - serious
     - Each unit is a 4-fin NMOS varactor whose source and drain sit on its
       enable line. With the line at vss the channel stays inverted while
       the node falls from vdd to about 0.4 V, so the unit's charge hardly
       depends on its threshold; with the line at vdd only overlap is left.
       The step's sigma under mismatch is about 2 % of the step.
     - Bench ``dcc``, row ``trim_largest_step`` (at most twice the nominal
       comparator's mean step), at every corner and wire setting.
   * - D3
     - The logic's code window of 8 to 56 did not reach the input range at
       every seed: the worst seed ended 0.53 % short of the 8 % input at tt
       and 0.26 % short at ss, and in the logic's runs it set
       ``dcc_range_error`` at a legal input.
     - serious
     - ``ckbuf_dcc`` rebuilt to cut its own offset from 1.07 to 0.51 % for
       one sigma (wider limiters at 1.2 mA, a 128-fin shaping pair, 24/64-fin
       first inverters) and to square the input with three inverters a side,
       which takes out the source edge's 0.48 %; the window is 6 to 57, where
       ck8 runs with 15 % input at ss at every seed.
     - Bench ``dcc``, rows ``dcc_window_reach`` and ``dcc_range_flags`` (and
       their wire-doubled copies) at tt, ss and ff over ten seeds; bench
       ``endcodes``, rows ``endcode_window_*`` at codes 6 and 57 with 15 %
       input at ss.
   * - D4
     - The ``dcc`` bench replayed the sequencer's search in Python over codes
       0 to 63 and ignored the logic's window, clamps, majority, trim search,
       refine and tracking, so a slip in the RTL left its residual unchanged.
     - major
     - The bench runs ``tx16_logic`` itself in ``bench/dcc_tb.sv`` against
       each seed's composed transfer at every input of the -8 to +8 % grid;
       every decision near the flip point is a transistor strobe of the
       seed's filter and comparator, and the residual is read at the codes
       the logic applies.
     - Bench ``dcc`` (rows ``dcc_residual`` and ``dcc_range_flags``); pytest
       ``tests/test_dcc_logic.py`` (known-answer transfers through the RTL,
       a middle outside the window, a known comparator offset); the make
       target ``dcc-closed-loop`` (seed 1, ss, -8 %), whose agreement with
       the bench is recorded in the datasheet.
   * - D5
     - The logic's flow adds about 1,000 CPU seconds to CI, and a planted
       fault that reruns it about 10 minutes more, on a CI that already
       took 1,295 s of wall time (8,912 CPU seconds) alone on eight cores.
     - serious
     - CPU cut from the rows where the figures hold, each cut with its
       measured reason beside the constant: the ``dcc`` bench's stepped runs
       without the driver and ``trim_decode``, its decoder and detector
       operating points without the failing Newton start, narrower
       trim-curve searches and a 0.15 ns trim strobe; the comparator block
       run strobed every 0.7 ns; the DAC settling run at a 4 ps step. No row
       left CI.
     - The CPU seconds that every bench run of CI's sign-off report prints.
       In the CI run of 4d3e2cd they summed to 7,817 (9,585 with the lane's
       block runs and training), 1,893 fewer than in the CI run of c1138bd,
       but only 1,095 fewer than the 8,912 given for ca9201e against the
       1,500 needed; the shortfall stands in ``signoff/pending`` as
       ``ci-cpu``. CI took 1,695 s of wall time. With the wire-2 copies and
       the flow, the CI run of 19265f5 took 1,831 s (``ci-time`` in
       ``signoff/pending``), and the flow's planted fault, the post-tree
       step left out, failed ``flow_setup_slow`` after the clock tree in
       123 s beside the other faults.
   * - D6
     - A retimer on ``rst_n`` was planned because a release near a ck8 edge
       could shift the divider chain by one ck8 period.
     - withdrawn
     - No retimer. The dividers form a ripple chain, each stage toggling on
       its own input's rising edge, so a late release delays the chain by
       whole ck8 periods and the divided clocks keep their phases and the
       tree its bit order.
     - ``make reset-release`` (bench ``reset_release``): 14 releases 9.6 ps
       apart across one ck8 period at ss and ff on the transistor clock path
       and tree, with ``d8`` launched from each run's own ck1. No divided
       clock changed its phase to the others by other than whole ck8
       periods, and no bit of 896 at each corner came out wrong or out of
       order. At ss a release 0.7 ps after a ck8 rising edge still started
       the chain on that edge, with each divided clock's first edge 18 to
       29 ps late and its second edge on time. The result is in the
       datasheet under Dividers and reset release.
   * - N1
     - With an input duty error inside the specification but not one of
       CI's inputs (-4, +1, +5 and +7 % at ff, +2 % at tt), the lane's
       training stopped: the DCC table's first run found no operating point
       under any of its solver sets, with either wire setting.
     - serious
     - The first table run holds the duty filter at mid-rail through the
       operating point, as the lane does, so the DC problem is the same at
       every input and CI's runs at -8, 0 and +8 % prove it; the cause is a
       note under Lane in the design failures.
     - ``make training-sweep`` (bench ``training``): the lane's block runs and
       training at every input from -8 to +8 % in 1 % steps at ss, tt and
       ff; all 51 points trained on commit e29bf4a. The points are in the
       datasheet under Training across the input range.
   * - F1
     - The plan gave ``d8`` a window of 150 to 350 ps after ck2 rising. The
       routed logic changes ``d8`` 74 ps after ck1 at ff (99 ps after ck2),
       a hold slack of -60.8 ps, while the same paths are 2.6 times slower at
       ss. With jitter and derate the window allows a ratio of 2.10, and the
       kit's buffers and inverters add delay 2.1 to 4.3 times slower at ss,
       so no padding in the flow fits both corners.
     - serious
     - The window's early end is taken from the tree's own margin. The tree
       made no error with every ``d8`` line changing 13 ps after ck2 at ss
       and 50 ps at ff, so the early end is 60 ps, and the late end stays at
       350 ps, where the tree ran to 355 ps at ss and 395 ps at ff. The
       flow's constraints, the benches' window checks and the datasheet
       follow; the flow's attempts are notes under Logic flow in the design
       failures.
     - ``make d8-window`` (bench ``tree`` at ss and ff, both wire settings,
       launches of 90, 110, 400 and 430 ps, 0 errors in every run on commit
       33fff7e) and the flow's row ``flow_hold_fast``, 21.1 ps in ``make
       flow`` on the same commit.
