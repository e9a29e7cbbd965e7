tx16 datasheet
==============

tx16 is a 16 Gb/s NRZ current-mode serialiser transmitter on the ASAP7
low-threshold FinFETs at 0.7 V ±5 % from 0 to 100 °C. It is a pre-layout
design: the leaf cells are xschem schematics, the levels above them are SPICE,
and every local net carries an estimated wire load of 0.15 fF times the
corner's capacitor scale. Every figure below is from the schematic unless it
is called a model estimate, and each names the bench that made it.

Operation
---------

.. code-block:: text

   word[31:0] on ck500 --> tx16_logic: PRBS7/PRBS31 or data, 32:16 on ck500, 16:8 on ck1 --> d8[7:0]
   d8[7:0] 8 x 2 Gb/s --> tree8to2 (latch_mux2 on ck2, then on ck4) --> odd, even 8 Gb/s
   odd, even --> cmos2cml --> cml_latch L, H (and L for even) --> cml_mux2 main --> predriver --> main pair
                               one UI later --> cml_mux2 post --> predriver --> post pair
   driver --> txp/txn pads (150 fF) --> channel (coupled RLGC, 5 dB at 8 GHz) --> pads --> 100 ohm receiver
   ck8_p/n --> ckbuf_dcc (6-bit DAC) --> ck8 --> div2 x 4 --> ck4, ck2, ck1, ck500
   ck8 --> duty_filter --> strongarm (trim_decode: 15 units a side) --> cmp_out --> tx16_logic
   iref 50 uA --> bias --> vb_cml, vb_drv, vb_dac

The logic delivers eight 2 Gb/s CMOS streams ``d8[7:0]``. A CMOS tree of
latch-based 2:1 muxes, clocked at 2 and 4 GHz by divide-by-2 stages, turns
them into two 8 Gb/s streams, ``odd`` and ``even``. Both are captured on the
same ck8 rising edge by an L latch and then an H latch. The odd stream leaves
into the main CML mux while ck8 is low; the even stream passes one more L
latch and leaves while ck8 is high. The post mux takes the same streams one
latch later, so its output is the main output delayed by one UI. The
predrivers feed the main and post pairs of the driver, whose outputs share
50 ohm loads.

The 8 GHz clock enters ``ckbuf_dcc``, described under Clock buffer and DCC
DAC below. The buffered ck8 drives the CML clock pairs,
the divider chain and the duty detector. The detector is a two-section RC
filter on ck8 and ck8b into a StrongARM comparator with a 5-bit offset trim.
A calibration short joins the comparator inputs behind the filter resistors.

Bit order
---------

``word[0]`` is sent first and ``word[31]`` last. Each 2:1 stage of the CMOS
tree sends its ``a`` input first. The main CML mux takes the even stream on
its ``a`` input, selected while ck8 is high, and the odd stream on ``b``,
selected while ck8 is low; the odd stream leaves first.

.. list-table::
   :header-rows: 1

   * - Stage
     - Map
   * - logic to ``d8``
     - ``d8[j]`` carries ``word[j]``, ``word[j+8]``, ``word[j+16]``,
       ``word[j+24]`` in that order, one 500 ps symbol each
   * - 8:4, ck2
     - s0 = (a ``d8[0]``, b ``d8[4]``), s1 = (``d8[1]``, ``d8[5]``),
       s2 = (``d8[2]``, ``d8[6]``), s3 = (``d8[3]``, ``d8[7]``)
   * - 4:2, ck4
     - odd = (a s0, b s2), even = (a s1, b s3)
   * - 2:1, ck8
     - odd first, then even: the line carries ``word[0]``, ``word[1]``, ...

The ``tree`` bench checks that odd carries line bits 0, 2, 4 and even 1, 3, 5,
the ``finalstage`` bench that odd leaves first, and the lane drives ``d8`` by
this map and compares the line with the PRBS7 sent.

Corners
-------

Every row is judged at the three corners below. Resistors and capacitors are
ideal elements scaled by the corner, every local net carries 0.15 fF times
the wire setting and the capacitor scale, and each device's threshold is
offset by a seeded draw of sigma 25 mV divided by the square root of its fin
count where a bench runs mismatch seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd (V)
     - Temperature (°C)
     - R and C
   * - tt
     - typical
     - 0.700
     - 25
     - nominal
   * - ss
     - slow
     - 0.665
     - 100
     - +15 %
   * - ff
     - fast
     - 0.735
     - 0
     - -15 %

No analog block is drawn on this kit, so doubled wire loads (wire setting 2,
0.30 fF a net) stand in for layout. Every bench that holds a row runs at
both wire settings, and every row has a copy at wire 2 (the rows whose names
end in ``_wire2x``). The move of each margin is given under Doubled wire
loads. The specification's ranges also allow four crossings of these
corners (slow devices cold, fast devices hot at the low supply, and each with
the other extreme of R and C). They are run outside CI by ``make crossed``
and given under Crossed corners.

Clock buffer and DCC DAC
------------------------

Three inverters on each of ``ck8_p`` and ``ck8_n`` square the source edge,
so the edge that reaches the next stage does not follow the 10 to 25 ps
source edge. A differential pair then switches its tail current into 250 ohm
loads that carry 820-fin gate capacitors, and this sets a slow edge of known
slope. The DAC units are steered between the two loads, so the code moves
the crossing along that edge. Two resistor-loaded limiters and three
inverters a side turn the crossing into ck8 and ck8b, and a weak
cross-coupled pair on the first inverters holds the two outputs
complementary. The limiters are 256 and 128 fins at 1.2 mA each, into 375
and 550 ohm, because their threshold mismatch against the slow edge sets
most of the buffer's own duty offset, which uses up DAC range.

The DAC is segmented. ``dcc5`` to ``dcc3`` are decoded into seven
thermometer units of 8 LSB, and ``dcc2`` to ``dcc0`` switch binary units of
4, 2 and 1 LSB. Every control line passes a 20 kohm, 80 fF filter (1.6 ns at
tt, 1.16 ns at ff) before it reaches the steering pair, so a code change moves
the duty over many cycles. A higher code pulls more current from
``shape_n`` and raises the ck8 duty.

Each unit is a device with its own source resistor. An amplifier holds
0.35 vdd across ``Rref`` in series with ``Nref``, a copy of one thermometer
unit, so every unit sits at 0.2 vdd across its resistor and carries
k·vdd/R from a resistor of the same kind as the loads. The step is the unit
current against the tail current into the gate capacitance. Twelve copies
of a thermometer unit carry two thirds of the tail current and a ``vb_dac``
mirror the rest, which keeps the LSB within 5 % across the corners.

.. list-table::
   :header-rows: 1

   * - Units
     - Devices
     - Resistor
     - Current at tt
     - Current sigma
   * - thermometer, ``Nunit_therm[7:1]``
     - 128 fins
     - 3.125 kohm
     - 45 uA
     - 1.2 %
   * - binary, ``Nunit_bin[2]``, ``[1]``, ``[0]``
     - 64, 32, 16 fins
     - 6.25, 12.5, 25 kohm
     - 22, 11, 5.6 uA
     - 1.7, 2.5, 3.5 %
   * - reference, ``Nref`` with ``Rref`` 5.47 kohm
     - 128 fins
     - 3.125 kohm
     - 45 uA
     - 1.2 %

The units run near threshold (0.35 uA a fin), and their accuracy comes from
the 0.14 V across the source resistor. A current sigma above is the change
of that unit's current for a threshold shift of avt_mv/sqrt(nfin) on it, from
operating points of the schematic at code 32 (1.23 % at tt and 1.21 % at ss
for a thermometer unit). The binary values scale as one over the square root
of the fins.

The DAC gain, the ratio of unit current to tail current, moves by the
following for the same one-sigma shift on one device, from the same
operating points:

.. list-table::
   :header-rows: 1

   * - Device
     - tt (%)
     - ss (%)
   * - one input device of the reference amplifier (two in all)
     - 0.30
     - 0.30
   * - one load device of the reference amplifier (two in all)
     - 0.28
     - 0.29
   * - ``Nref``
     - 0.41
     - 0.43
   * - ``Ntail1``
     - 1.5
     - 1.3
   * - one of the twelve unit copies in the tail
     - 0.07
     - 0.06
   * - the 10-fin reference device of ``bias`` behind ``vb_dac``
     - 3.6
     - 3.1

The gain sigma is therefore 4.0 % at tt and 3.4 % at ss, most of it from the
``vb_dac`` mirror. These gain figures are from operating points of the
schematic of commit 3b42e69. The unit currents above did not change with
that commit.

The buffer's own duty offset, the mid-scale ck8 duty that the buffer adds
under mismatch, moves by the following for a one-sigma threshold shift on
each device of a group, summed as root of squares over the group. The
figures are from ``ckbuf_dcc`` alone at code 32 with 60 fF on each output, a
10 ps edge and a 1 ps step at tt, on the schematic of commit 3b42e69.

.. list-table::
   :header-rows: 1

   * - Devices
     - Duty offset sigma (%)
   * - first limiter, ``Nlim_n`` and ``Nlim_p``
     - 0.33
   * - shaping pair, ``Nin_n`` and ``Nin_p``
     - 0.26
   * - second limiter, ``Nlim2_n`` and ``Nlim2_p``
     - 0.18
   * - the three input inverters of each side
     - 0.16
   * - first CMOS inverters of ck8 and ck8b
     - 0.14
   * - second and third CMOS inverters
     - 0.12
   * - cross-coupled pair and tail devices
     - 0.02
   * - all of the above
     - 0.51

The shaping pair's part comes mostly from the tail node. Its threshold
mismatch moves ``tail1`` between the two half periods, and the charge of
that node (twelve 128-fin unit drains) flows into the load that the pair
switches to.

Dividers and reset release
~~~~~~~~~~~~~~~~~~~~~~~~~~

Four ``div2`` stages in a ripple chain make ck4, ck2, ck1 and ck500 from
ck8. Each stage toggles on the rising edge of its own input, and ``rst_n``
holds every stage's output low. After a release each stage starts at a
rising edge of its input, so the release can only move the whole chain by
whole ck8 periods, and the divided clocks keep their phases to each other.
The 8:2 tree takes its order from ck2 and ck4 and ``d8`` follows ck1, so the
bit order does not depend on when ``rst_n`` is released, and no retimer is
used.

The ``reset_release`` bench (``bench/reset_release.py``, run by ``make
reset-release`` at ss and ff) releases ``rst_n`` at 14 times 9.6 ps apart,
the last exactly one ck8 period after the first. The deck holds the clock
path at DCC code 32 and the tree, loaded as in the ``clockpath`` and
``tree`` benches (60 fF and the duty filter on ck8 and ck8b, 2 fF on odd and
even) and with 5 fF on ck1 and ck500 for the logic. ``ck8_p`` and ``ck8_n``
come from 50 % sources with 15 ps edges through 100 ohm, and ``rst_n`` from
a 20 ps edge through 1 kohm.

The logic is not in the deck, so the bench stands in for it. A first run
with ``d8`` held low finds the ck1 edges, and a second run launches each
500 ps slot of ``d8`` 200 ps after one of them, the first slot at a falling
edge, through 200 ohm with 15 ps edges. A launch more than 5 ps away from
the second run's own ck1 edge, or a ``d8`` change outside its window (60 to
350 ps after ck2 rising), fails the bench. Odd and even are sampled as in the ``tree``
bench over 32 ck8 periods and compared with the PRBS7 line sent.

The first rising edge of each divided clock after the release is traced
back through the last rising edge of its parent before it to a ck8 rising
edge. That edge is counted from the last ck8 rising edge before the first
release, which is 0, and the delay runs from it. The chain shift is the
change of the ck4 count against the first release. A release counts in
``phase_errors`` when any clock's count changes by another amount, or when a
first edge lies more than 12.5 ps (a tenth of the period) from its delay at
the first release. ``second_edge_errors`` makes the same test on the second
rising edge of each clock.

The figures below come from the schematic (transistor-level) netlists, run
by ``make reset-release`` on commit a55c1c7. The release is given as the
time from the ck8 rising crossing to the ``rst_n`` crossing, both at half
the supply, and each divided clock as the ck8 edge count and the delay of its
first rising edge. The bench writes the same table, with the second-edge
result and the latency, into ``reset_release.csv`` in each corner's run
folder.

.. list-table::
   :header-rows: 1

   * - Corner
     - rst_n after ck8 (ps)
     - Shift (periods)
     - ck4 edge, delay (ps)
     - ck2 edge, delay (ps)
     - ck1 edge, delay (ps)
     - ck500 edge, delay (ps)
     - Bit errors in 64
   * - ss
     - 29.5
     - 0
     - 1, 36.8
     - 1, 78.1
     - 1, 124.9
     - 1, 172.1
     - 0
   * - ss
     - 39.1
     - 0
     - 1, 36.7
     - 1, 78.1
     - 1, 124.9
     - 1, 172.0
     - 0
   * - ss
     - 48.8
     - 0
     - 1, 36.8
     - 1, 78.1
     - 1, 124.9
     - 1, 172.1
     - 0
   * - ss
     - 58.4
     - 0
     - 1, 36.8
     - 1, 78.1
     - 1, 124.9
     - 1, 172.1
     - 0
   * - ss
     - 68.0
     - 0
     - 1, 36.7
     - 1, 78.1
     - 1, 124.9
     - 1, 172.1
     - 0
   * - ss
     - 77.6
     - 0
     - 1, 36.7
     - 1, 78.1
     - 1, 124.9
     - 1, 172.1
     - 0
   * - ss
     - 87.2
     - 0
     - 1, 36.9
     - 1, 78.2
     - 1, 125.0
     - 1, 172.2
     - 0
   * - ss
     - 96.8
     - 0
     - 1, 37.0
     - 1, 78.3
     - 1, 125.1
     - 1, 172.3
     - 0
   * - ss
     - 106.4
     - 0
     - 1, 38.0
     - 1, 79.5
     - 1, 126.2
     - 1, 173.4
     - 0
   * - ss
     - 116.1
     - 0
     - 1, 40.6
     - 1, 86.1
     - 1, 131.9
     - 1, 179.1
     - 0
   * - ss
     - 0.7
     - 0
     - 1, 55.0
     - 1, 107.1
     - 1, 149.7
     - 1, 197.3
     - 0
   * - ss
     - 10.4
     - 1
     - 2, 36.7
     - 2, 78.1
     - 2, 124.9
     - 2, 172.0
     - 0
   * - ss
     - 19.9
     - 1
     - 2, 36.7
     - 2, 78.1
     - 2, 124.9
     - 2, 172.1
     - 0
   * - ss
     - 29.5
     - 1
     - 2, 36.8
     - 2, 78.1
     - 2, 124.9
     - 2, 172.1
     - 0
   * - ff
     - 50.8
     - 0
     - 1, 20.1
     - 1, 44.1
     - 1, 69.4
     - 1, 95.3
     - 0
   * - ff
     - 60.4
     - 0
     - 1, 20.2
     - 1, 44.2
     - 1, 69.5
     - 1, 95.4
     - 0
   * - ff
     - 70.1
     - 0
     - 1, 20.8
     - 1, 44.7
     - 1, 70.0
     - 1, 95.9
     - 0
   * - ff
     - 79.6
     - 0
     - 1, 20.0
     - 1, 44.0
     - 1, 69.3
     - 1, 95.2
     - 0
   * - ff
     - 89.3
     - 0
     - 1, 20.2
     - 1, 44.3
     - 1, 69.6
     - 1, 95.4
     - 0
   * - ff
     - 98.9
     - 0
     - 1, 20.1
     - 1, 44.1
     - 1, 69.4
     - 1, 95.2
     - 0
   * - ff
     - 108.5
     - 0
     - 1, 20.6
     - 1, 44.4
     - 1, 69.7
     - 1, 95.6
     - 0
   * - ff
     - 118.1
     - 0
     - 1, 23.7
     - 1, 50.1
     - 1, 74.7
     - 1, 100.9
     - 0
   * - ff
     - 3.1
     - 1
     - 2, 20.0
     - 2, 44.1
     - 2, 69.4
     - 2, 95.2
     - 0
   * - ff
     - 12.4
     - 1
     - 2, 20.0
     - 2, 44.0
     - 2, 69.3
     - 2, 95.2
     - 0
   * - ff
     - 22.0
     - 1
     - 2, 20.0
     - 2, 44.1
     - 2, 69.4
     - 2, 95.2
     - 0
   * - ff
     - 31.6
     - 1
     - 2, 20.1
     - 2, 44.1
     - 2, 69.4
     - 2, 95.3
     - 0
   * - ff
     - 41.2
     - 1
     - 2, 20.2
     - 2, 44.3
     - 2, 69.6
     - 2, 95.4
     - 0
   * - ff
     - 50.8
     - 1
     - 2, 20.1
     - 2, 44.1
     - 2, 69.4
     - 2, 95.3
     - 0

The divided clocks kept their phases to each other at every release, the
chain moved by 0 or 1 ck8 period, and no bit was wrong in 896 at either
corner. The latency from a word's ``d8`` change to its first bit on odd was
860.2 ps at every ss release and 883.9 to 884.0 ps at ff, and ``d8`` changed
254 to 258 ps (ss) and 233 to 235 ps (ff) after ck2 rising.

At ss the release 0.7 ps after a ck8 rising edge started the chain on that
edge, with the first edges 18 ps (ck4) to 29 ps (ck2) late against the first
release. This counts as the one phase error at ss (``phase_errors = 1``). The
second edge of every clock was on time at that release too
(``second_edge_errors = 0``), and its bit order and latency did not change.
At ff no release counted (``phase_errors = 0``), and the largest change of a
first edge was 6.0 ps, at the release 7 ps before a ck8 edge.

The sweep took 973 CPU seconds at ss and 1,138 at ff, one ngspice run at a
time at each corner and the two corners side by side, in about 20 minutes of
wall time. It was not run at tt, with mismatch, with another input duty or
DCC code, or with the final stage's CML clock inputs in place of the 60 fF
loads.

Comparator and trim
-------------------

``strongarm`` is a StrongARM latch. While ``cmp_clk`` is low, 2-fin devices
precharge ``dp``, ``dn``, ``op`` and ``on`` to vdd. On its rising edge a
16-fin clock device starts the 12-fin input pair, whose gates sit near
vdd/2 behind the duty filter, and the 4-fin regenerative pairs decide
``op`` and ``on``. Each of ``op`` and ``on`` drives a 1-fin inverter, and a
NOR SR latch of 2-fin devices behind the two inverters holds the decision
while the comparator precharges. A 3-fin inverter drives ``cmp_out`` into
the logic. ``cmp_out`` is high when ``inp`` lies above ``inn`` by more than
the flip point.

The offset trim adds capacitance to one integration node. Each of its 15
units a side is a 4-fin NMOS varactor whose gate is ``dn`` (positive trim)
or ``dp`` (negative trim) and whose source and drain are its enable line.
With the line at vss the channel stays inverted while the node falls from
vdd to about 0.4 V, so the unit's charge hardly depends on its threshold.
With the line at vdd only the overlap capacitance is left. A unit on ``dn``
slows that side, so a positive trim lowers the flip point, as in the
model's decision rule. No switch is in series and no node floats.

``trim_decode`` turns ``cmp_trim[4:0]`` into the 30 active-low lines. Each
line is a NAND2 of its own, of a row signal (the sign gated by ``trim3`` and
``trim2``) and a column signal of the magnitude, so an active unit's charge
leaves through two 1-fin devices in series at every code. The decoder has
188 devices, all of 1 fin. From a change of ``trim0`` to ``trim4`` through
1 kohm, every line is within 5 % of its rail after 96 to 266 ps at ss with
the wire loads doubled (266 ps from trim -15 to +15), so a bench must
change the trim at least 0.3 ns before the strobe that is to use it. The
logic waits 8 ck500 cycles after a trim change. The closed-loop check lets
the strobe after a trim change pass, and the ``dcc`` bench's detector
sessions drive the comparator's enable lines from sources through 10 kohm at
the levels to which it first holds ``trim_decode`` at all 32 codes (see
Duty-cycle correction).

.. list-table::
   :header-rows: 1

   * - Lines
     - Low while
   * - ``pos_b1`` to ``pos_b15``
     - ``trim4`` is 0 and ``trim3`` to ``trim0`` give at least k
   * - ``neg_b1`` to ``neg_b15``
     - ``trim4`` is 1 and ``trim3`` to ``trim0`` give at least k

The units are 4 fins because the trim must reach past the comparator's
offset at ss, where the step is smallest. There 15 units of 4 fins reach
29 mV against 24.7 mV of offset at the worst of the ten seeds that the
``dcc`` bench drew before the clock buffer's rebuild, while 3 fins would
reach 25.5 mV. The seeds now draw other thresholds (the buffer has more
devices), and the worst leaves 15.2 mV of reach at ss. The nominal step at tt is
1.90, 2.17 and 2.37 mV with units of 3, 4 and 5 fins.

``bench/cmptrim.py`` measures ``strongarm`` alone, for the ``dcc`` bench to
call. Its inputs come from dc sources through 500 ohm and 480 fF, which
drop to 10 ohm while the inputs move, so that every strobe sees its level
within 10 uV. Its enable lines come from sources through 10 kohm, which
stands for a decoder line: through ``trim_decode`` every flip point came
within 0.2 mV at tt and 0.5 mV at ss. The strobe has the edges of the
``dcc`` bench's (15 ps through 200 ohm) and its 0.25 ns from the fall to the
next strobe, but it is high for 0.15 ns in place of 0.25 ns (a 0.4 ns
period), which left every bracket the same at tt and at ss with wire 2.
``cmp_out`` is loaded with 5 fF, and the decisions run at a 5 ps step in
held-open sessions. A decision counts only if ``op`` and ``on`` have parted
before the strobe falls, and ``cmp_out`` must hold it 0.15 ns after the
fall. The first strobe after a change of more than one enable line is
dropped, because one seed decided 1 at trim -15 right after trim 0 with its
input 0.7 mV below its flip point. The delays are taken on the ``dcc``
bench's strobe. The nominal comparator's flip point is bisected to 0.05 mV
at all 31 trims, and the memory is the flip point at trim 0 after a forced 0 less
that after a forced 1. A seed bisects trims 0 and +-15, predicts the other
flip points from the nominal curve scaled on each side, and verifies each
prediction with a decision an eighth of the nominal step either side of
it. It bisects where a prediction misses or where a step is not shown to
lower the flip point. A reversal is a step whose brackets do not show the
flip point falling, and the largest step is the upper bound that the
brackets leave, over the nominal mean step.

The figures below are from the schematic. The nominal comparator's rows
are from ``cmptrim`` under ``signoff sim`` on commit 50dd0ad, and the
``dcc`` bench of the CI run of commit c1138bd gave the same mean steps,
first steps and delays at trim +-15. The seeds' rows are from that CI run's
``dcc`` bench, and its CPU row from the ``dcc`` bench of the CI run of
commit 4d3e2cd. A delay is the longer of a rising and a falling
decision 3 mV from the flip point, strobe at vdd/2 to ``cmp_out`` at vdd/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, wire 2
     - ss
     - ss, wire 2
     - ff
     - ff, wire 2
   * - mean step (mV)
     - 2.169
     - 2.068
     - 1.963
     - 1.847
     - 2.719
     - 2.625
   * - first step over the mean, trim +1 / -1
     - 1.27 / 1.27
     - 1.24 / 1.26
     - 1.22 / 1.24
     - 1.20 / 1.22
     - 1.33 / 1.32
     - 1.32 / 1.31
   * - last step over the mean, trim +15 / -15
     - 0.79 / 0.79
     - 0.80 / 0.81
     - 0.82 / 0.82
     - 0.84 / 0.81
     - 0.76 / 0.77
     - 0.77 / 0.77
   * - delay at trim 0 (ps)
     - 97.4
     - 108.2
     - 132.8
     - 150.0
     - 72.3
     - 78.6
   * - delay at trim +-15 (ps)
     - 107.7
     - 118.6
     - 143.3
     - 160.8
     - 81.8
     - 88.2
   * - seeds: reversed steps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - seeds: largest step over the nominal step, bound
     - 1.51
     - 1.51
     - 1.48
     - 1.48
     - 1.55
     - 1.54
   * - seeds: trim reach past the offset (mV)
     - 18.68
     - 17.22
     - 15.18
     - 13.50
     - 26.71
     - 25.40
   * - CPU seconds of the nominal curve and ten seeds
     - 167
     - 178
     - 166
     - 178
     - 168
     - 180

Each added unit loads its node, so the steps compress from the first to
the last. The largest step bound of a seed is that first step with the
verification margins on it; five seeds bisected at every trim on commit
50dd0ad gave true largest steps of 1.22 to 1.36 of the nominal step at ss
and ff. Their
steps departed from the nominal curve, scaled to each seed, by 0.034 mV
(1.7 %) at ss and 0.038 mV (1.4 %) at ff, one sigma, against a limit of a
quarter of the step. The trim reach is how far trims -15 and +15 carry the
worst seed's flip point past zero. Through ``trim_decode`` (the
comparator behind the decoder, nominal) the mean step is 2.160 mV at tt
and 1.931 mV at ss and the largest step is the first, 1.30 and 1.25 times
the mean.

The flip point after a forced 0 and after a forced 1 lie within the
0.05 mV resolution of the bisection at tt, ss and ff, in the nominal
comparator and in every seed. With the earlier NAND SR latch on ``op`` and
``on``, the same measurement gave the following.

.. list-table::
   :header-rows: 1

   * - Flip point after a 0 less after a 1 (mV)
     - tt
     - ss
     - ff
   * - NAND SR latch on ``op`` and ``on``
     - 2.01
     - 1.28
     - 3.38
   * - buffers and NOR SR latch
     - within 0.05
     - within 0.05
     - within 0.05

The model bench measures the comparator through ``trim_decode``, strobed
every 0.7 ns. At tt (``make model-table`` on commit 51e3795) it gave
``cmp_offset_mv`` -0.25, ``cmp_trim_step_mv`` 2.1542 and ``cmp_delay_ps``
96.1 in 22.6 CPU seconds, the values in ``tests/cases/model_tt.params``. With
a 1.25 ns strobe period it gave 2.1625 mV and 96.4 ps in 41.7 CPU seconds
(commit 50dd0ad).

Ports of tx16_analog
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5 %
   * - ``ck8_p``, ``ck8_n``
     - in
     - 8 GHz half-rate clock, CMOS levels, duty 42 to 58 %, edges of 10 ps
       minimum and 25 ps maximum (0 to 100 %, linear, through 100 ohm a side).
       The benches use 15 ps.
   * - ``rst_n``
     - in
     - asynchronous reset of the dividers, active low
   * - ``d0`` to ``d7``
     - in
     - ``d8[7:0]``, 2 Gb/s CMOS, changing 60 to 350 ps after ck2 rising
   * - ``ck1``, ``ck500``
     - out
     - 1 GHz and 500 MHz clocks to the logic
   * - ``pe0`` to ``pe14``
     - in
     - thermometer FFE code: code k sets ``pe0`` to ``pe(k-1)`` and moves k
       of 48 driver units to the post pair
   * - ``dcc0`` to ``dcc5``
     - in
     - DCC DAC code, 32 at mid-scale; a higher code gives a higher ck8 duty.
       The logic resets it to 32 and keeps it within 6 to 57. The lane takes
       it from the logic trained on the model.
   * - ``trim0`` to ``trim4``
     - in
     - comparator trim, sign and magnitude: ``trim4`` is the sign
   * - ``cmp_clk``, ``cal_short``
     - in
     - comparator strobe (rising edge) and calibration short
   * - ``cmp_out``
     - out
     - high when the filtered ck8 is above the filtered ck8b, so ck8's duty
       is above 50 %
   * - ``iref``
     - in
     - 50 uA bias reference, sunk by the IP
   * - ``txp``, ``txn``
     - out
     - driver outputs to the pads

FFE codes
~~~~~~~~~

The FFE code k (0 to 15) sets ``post_en[k-1:0]`` and moves k of the 48
driver units from the main pair to the post pair, which sends the line one
UI later with the opposite sign. The de-emphasis below is the ``ffe``
bench's, 20 log10 of the transition bit's amplitude over that of the last
bit of a run, at the pads (150 fF each) into a 100 ohm load, every code in
one transient of the final stage and driver. It is from the schematic, in
the run of ``.ci/run`` on a clean clone of commit 19265f5. The logic resets the code to 0, and the host writes it
through the FFE register; the lane uses the code that the model chose.

.. list-table::
   :header-rows: 1

   * - Code
     - Post units
     - tt (dB)
     - ss (dB)
     - ff (dB)
   * - 0
     - 0 of 48
     - -0.08
     - -0.25
     - 0.28
   * - 1
     - 1 of 48
     - 0.34
     - 0.17
     - 0.69
   * - 2
     - 2 of 48
     - 0.79
     - 0.64
     - 1.12
   * - 3
     - 3 of 48
     - 1.23
     - 1.09
     - 1.55
   * - 4
     - 4 of 48
     - 1.70
     - 1.57
     - 2.02
   * - 5
     - 5 of 48
     - 2.18
     - 2.06
     - 2.48
   * - 6
     - 6 of 48
     - 2.69
     - 2.55
     - 2.96
   * - 7
     - 7 of 48
     - 3.21
     - 3.08
     - 3.49
   * - 8
     - 8 of 48
     - 3.76
     - 3.62
     - 4.01
   * - 9
     - 9 of 48
     - 4.34
     - 4.17
     - 4.56
   * - 10
     - 10 of 48
     - 4.95
     - 4.77
     - 5.18
   * - 11
     - 11 of 48
     - 5.60
     - 5.38
     - 5.81
   * - 12
     - 12 of 48
     - 6.28
     - 6.02
     - 6.49
   * - 13
     - 13 of 48
     - 7.04
     - 6.72
     - 7.25
   * - 14
     - 14 of 48
     - 7.84
     - 7.46
     - 8.04
   * - 15
     - 15 of 48
     - 8.71
     - 8.24
     - 8.92

Logic
-----

``tx16_logic`` is synthesisable SystemVerilog that runs on ck500 and ck1
from the divider chain. It serialises the host word or a PRBS word onto
``d8``, holds the register port, and trains the DCC code and the comparator
trim after reset. Every control to the analog blocks (``post_en``,
``dcc_code``, ``cmp_trim``, ``cmp_clk`` and ``cal_short``) comes straight
from a flop on ck500, so no decode glitch reaches them.

``rst_n`` is asserted asynchronously and released through two flops on each
of ck500 and ck1. The synchronisers are set to ones while ``rst_n`` is low,
so the internal resets fall on every assertion, also in a simulator that
starts every flop at zero.

Serialiser
~~~~~~~~~~

``word_clk`` is ck500 itself. The host launches ``word`` on its rising edge
and the logic captures it on the next one. The word is handed on in two
halves on ck1, and eight latch muxes selected by ck1 make the 16:8 step, so
``d8`` changes on every ck1 edge. ``d8`` carries ``word[7:0]`` while ck1 is
low, ``word[15:8]`` while it is high, then ``word[23:16]`` and
``word[31:24]``, which is the map given under Bit order. The upper byte of
each half is caught in a latch while ck1 is low and held through the high
phase, so neither mux input moves while it is selected. These eight latches
are the only latches in the design, and ``make rtl-check`` fails on any
other.

A word launched at a ``word_clk`` rising edge reaches ``d8`` at the ck1
falling edge that follows the second rising edge after it. The pipeline is
therefore two words, and slot 0 starts 4.5 ns after the launching edge, less
the divider's delay from ck1 to ck500. The host must change ``word`` and
the register port's inputs no earlier than 100 ps and no later than 1 ns
after a ``word_clk`` rising edge (input delays of 100 and 1,000 ps on ck500
in the flow's constraints), and ``d8`` must change 35 to
303 ps after each ck1 edge, which is 60 to 350 ps after the ck2 rising
edge that the 8:4 stage samples against. Both are budgets of the logic's
flow, given under Logic implementation.

With ``prbs_en`` set, which is the reset state, a generator replaces the
host word. It makes PRBS7 (x^7 + x^6 + 1) or, with ``prbs31`` set, PRBS31
(x^31 + x^28 + 1), 32 bits a word, with the first generated bit in
``word[0]`` so that it leaves first. The seed is all ones, and the generator
restarts from it whenever ``prbs_en`` or ``prbs31`` changes. The sequences
are those of ``prbs7`` and ``prbs31`` in ``tx16.measure``.

The same source file holds ``tx16_prbs_check``, a checker that the logic
bench runs on the far-end decisions. It seeds its reference from the first
7 or 31 received bits and counts errors after that. An all-zero seed would
predict zeros for ever, so the checker never locks on a dead line.

Ports of tx16_logic
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Description
   * - ``ck500``
     - in
     - 500 MHz word clock from the divider chain
   * - ``ck1``
     - in
     - 1 GHz clock from the divider chain, selects the 16:8 latch muxes
   * - ``rst_n``
     - in
     - asynchronous reset, active low, released synchronously inside
   * - ``word_clk``
     - out
     - ck500 to the host, which launches ``word`` on its rising edge
   * - ``word[31:0]``
     - in
     - host word, ``word[0]`` sent first, unused while ``prbs_en`` is set
   * - ``reg_we``, ``reg_addr[3:0]``, ``reg_wdata[7:0]``
     - in
     - register write, taken at the ck500 rising edge while ``reg_we`` is
       high
   * - ``reg_rdata[7:0]``
     - out
     - register at ``reg_addr``, registered, one ck500 cycle after the
       address
   * - ``d8[7:0]``
     - out
     - to ``d0`` to ``d7`` of ``tx16_analog``, one 500 ps slot a ck1 phase
   * - ``post_en[14:0]``
     - out
     - thermometer FFE code, ``post_en[k-1:0]`` set for code k
   * - ``dcc_code[5:0]``
     - out
     - applied DCC code, 32 after reset and always within 6 to 57
   * - ``cmp_trim[4:0]``
     - out
     - comparator trim, sign and magnitude (bit 4 set for a negative trim,
       bits 3:0 the magnitude, -15 to +15), 0 after reset
   * - ``cmp_clk``
     - out
     - comparator strobe, high for three ck500 cycles
   * - ``cal_short``
     - out
     - high during the trim searches
   * - ``cmp_out``
     - in
     - comparator decision, high when the ck8 duty is above 50 %, sampled
       as the strobe falls
   * - ``status[7:0]``
     - out
     - state and sticky flags, see Status bits

Registers
~~~~~~~~~

Each register is 8 bits wide. A write takes effect at the ck500 rising edge
at which ``reg_we`` is high, and ``reg_rdata`` shows the register at
``reg_addr`` one rising edge later. Unused bits and addresses 8 to 15 read
0.

.. list-table::
   :header-rows: 1

   * - Addr
     - Name
     - Bits
     - Reset
   * - 0
     - ``ctrl``
     - 0 ``prbs_en``; 1 ``prbs31`` (0 for PRBS7); 2 ``dcc_override``;
       3 ``trim_override``; 4 ``restart``, self-clearing, reads 0;
       5 ``tracking_enable``
     - 0x21
   * - 1
     - ``ffe``
     - 3:0 FFE code
     - 0
   * - 2
     - ``dcc_value``
     - 5:0 override DCC code
     - 32
   * - 3
     - ``trim_value``
     - 4:0 override trim, sign and magnitude
     - 0
   * - 4
     - ``flags``
     - 4:1 sticky flags at their status bit positions, write 1 to clear
     - 0
   * - 5
     - ``dcc_code``
     - 5:0 applied DCC code, read only
     - 32
   * - 6
     - ``cmp_trim``
     - 4:0 applied trim, read only
     - 0
   * - 7
     - ``state``
     - 2:0 sequencer state, read only (see Bring-up sequence)
     - 0

A flag raised in the same cycle as a write that clears it stays set.
Setting ``restart`` reruns the sequence from the first trim search with the
code at 32 and the trim at 0 and keeps the flags. The write also loads the
other ``ctrl`` bits, so they must be written with their intended values.

``dcc_override`` applies ``dcc_value`` in place of the loop's code and stops
tracking. The override is clamped into the code window like every other
code. When it is cleared the loop's own code returns and tracking resumes.
``trim_override`` applies ``trim_value`` in place of the searched trim.

Status bits
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bit
     - Name
     - Meaning
   * - 0
     - ``locked``
     - the sequence has finished (state 5 or 6)
   * - 1
     - ``dcc_range_error``
     - sticky, a DCC decision at 6 or 57 asked to go further
   * - 2
     - ``cal_range_error``
     - sticky, a trim search ended at -15 or +15
   * - 3
     - ``trim_timeout``
     - sticky, a trim search timed out
   * - 4
     - ``dcc_timeout``
     - sticky, the DCC search or the refine timed out
   * - 5
     - ``tracking``
     - tracking runs (state 5 without ``dcc_override``)
   * - 7:6
     - 
     - 0

Bring-up sequence
~~~~~~~~~~~~~~~~~

After reset and after every restart the sequencer runs the stages below in
order. Each decision of a search is a majority of 8 strobes, taken as 1
when at least 5 of them give 1, so a tie of 4 counts as 0. In the DCC stages
a decision of 1 means that the duty is too high, so the search clears the
bit under trial and tracking steps down. The trim search finds the lowest
signed trim at which the shorted comparator gives 1.

.. list-table::
   :header-rows: 1

   * - State
     - Stage
     - Strobes
     - Time-out (ck500 cycles)
     - Flag
   * - 0
     - start, one cycle
     - 
     - 
     - 
   * - 1
     - trim search with ``cal_short`` high at code 32, four or five
       decisions over -15 to +15
     - 32 or 40
     - 1024
     - ``cal_range_error``, ``trim_timeout``
   * - 2
     - 6-bit DCC search from bit 5 with the short open, trial codes clamped
       into 6 to 57
     - 48
     - 2048
     - ``dcc_range_error``, ``dcc_timeout``
   * - 3
     - trim search again at the searched code, now that the filter
       difference is near zero
     - 32 or 40
     - 1024
     - ``cal_range_error``, ``trim_timeout``
   * - 4
     - refine, bits 2:0 searched again with bits 5:3 held
     - 24
     - 1024
     - ``dcc_range_error``, ``dcc_timeout``
   * - 5
     - tracking, one strobe a decision, one code up or down after 32
       equal decisions in a row, saturating at 6 and 57
     - one every 4 cycles or more
     - none
     - ``dcc_range_error``
   * - 6
     - hold, entered when ``tracking_enable`` is cleared, code kept and no
       strobes
     - 
     - 
     - 

A stage that times out stops its search, keeps the last code or trim it
applied, sets its flag and hands on to the next stage, so the sequence
never hangs. A time-out is three to four times the stage's own length.

Strobes are spaced for the analog settling. The strobe is high for three
ck500 cycles, and ``cmp_out`` is sampled at the edge where it falls. Strobes
are at least 4 cycles apart. No strobe rises within 64 cycles (128 ns) of a
change of the applied ``dcc_code`` or of ``cal_short``, or within 8 cycles of
a change of ``cmp_trim``, whichever block made the change. The 64 cycles
cover the DAC control filter (1.6 ns) and the duty filter, which settles in
25 ns at ss.

DCC window
~~~~~~~~~~

The logic never applies a code outside 6 to 57 (``DCC_LOW`` and
``DCC_HIGH`` in ``tx16_dcc``). The DAC's mid-scale lies between codes 31 and
32, so the window spans 25.5 codes on each side of it. Search trials, the
override and tracking are all clamped into the window, and tracking
saturates at its ends instead of wrapping. The window ends are codes at which
ck8 still runs with a 15 % input duty error at ss under the buffer's
mismatch, because a stopped ck8 would stop the dividers, ck500 and the
logic, so no time-out could run. The ``dcc`` bench checks that the window
reaches past the whole input range at every seed (row ``dcc_window_reach``,
under Duty-cycle correction).

The ``endcodes`` bench at ss (rows ``endcode_window_*``, run by ``signoff
sim`` on commit 3b42e69) gave the following at the window's ends. The same
bench run on the ten mismatched netlists of the ``dcc`` bench (the copies of
``mismatched()`` in ``bench/dcc.py``, seeds 1 to 10) ran at every seed, with
the ck8 duty in the range given and the same edge and error counts.

.. list-table::
   :header-rows: 1

   * - Code and input duty
     - ck8 duty (%)
     - ck8 duty over the ten seeds (%)
     - ck500 edges in 3.3 ns
     - Divide errors
     - Capture errors in 32 bits
   * - 6, 35 %
     - 23.67
     - 22.39 to 25.99
     - 2
     - 0
     - 0
   * - 57, 65 %
     - 81.21
     - 80.28 to 83.87
     - 2
     - 0
     - 0

Logic bench
~~~~~~~~~~~

The ``logic`` bench (``bench/logic.py``, ``make logic``) compiles
``tx16_logic`` unchanged inside the real-number model with Verilator, runs
the cases below, each from its own reset, and then runs the reset test in
Icarus. A case passes only on a clean exit with exactly one passing verdict.
The model stops on a DCC code that its table lacks, which fails the case.

.. list-table::
   :header-rows: 1
   :widths: 16 30 38 16

   * - Case
     - Drives
     - Expects
     - Finding
   * - ``train_minus8``, ``train_zero``, ``train_plus8``
     - input duty error of -8, 0 and +8 %
     - locked, tracking, no flag, ck8 duty within 1.5 % of 50 % over 3000
       cycles of tracking, no tracking step larger than one code
     - 
   * - ``offset_50mv``
     - comparator offset of +50 mV in the model
     - ``cal_range_error``, sequence reaches tracking
     - L3
   * - ``comparator_stuck_low``, ``comparator_stuck_high``
     - ``cmp_out`` forced to 0 or 1
     - ``cal_range_error`` and ``dcc_range_error``, code at 57 or 6 and
       never outside the window, sequence reaches tracking
     - 
   * - ``drift_in_range``
     - input from -6 to -8 % in 100 steps of 50 cycles while tracking
     - code follows by at least 3, no flag, ck8 duty within 1.5 % of 50 %
     - 
   * - ``drift_past_range``
     - input from -10 to -14 % in 100 steps of 50 cycles while tracking
     - code saturates at 57, never jumps or leaves the window,
       ``dcc_range_error``, ck500 keeps running
     - L3
   * - ``range_minus15``, ``range_plus15``
     - input duty error of -15 and +15 %
     - ``dcc_range_error`` first set in the search or refine, no
       ``dcc_timeout``, code at 57 or 6, ck500 keeps running
     - L2
   * - ``host_words``
     - PRBS31 words launched by the testbench on ``word_clk`` with
       ``prbs_en`` cleared
     - a PRBS31 checker on the far-end receiver locks and sees 4096 bits
       with no error
     - O2, R1
   * - ``registers``
     - FFE codes, DCC and trim overrides, restart with ``cmp_out`` forced
       to 0, flag clears
     - ``post_en``, ``dcc_code`` and ``cmp_trim`` follow the registers,
       overrides of 60 and 3 apply 57 and 6, read-back agrees, flags 0x06
       after the restart, each flag clears on its own write of 1
     - 
   * - ``timeouts``
     - override code moved between 30 and 34 every 32 cycles from reset
     - no strobe while the code moves, ``trim_timeout`` and
       ``dcc_timeout``, sequence reaches tracking, strobes once the code
       rests
     - 
   * - ``short_leak_minus8``
     - input duty error of -8 % with ``short_ratio`` raised in the case's
       own copy of the parameter file until it passes 13.5 trim steps of the
       detector difference at code 32
     - locked, tracking, no flag, ck8 duty within 1.5 % of 50 % over 3000
       cycles of tracking that start 2000 cycles after lock, no tracking
       step larger than one code
     - R4

The reset test (``bench/logic_reset_tb.sv``) starts every input of
``tx16_logic`` unknown, runs the divider clocks, and asserts and releases
``rst_n`` twice. It checks all 53 output bits every 125 ps over 5000 ck500
cycles. It prints ``reset_unknowns``, the number of output bits found
unknown at any check after the first release, and ``reset_bits``. No
register is written, ``word`` and ``reg_wdata`` stay unknown throughout,
and ``cmp_out`` stays unknown until the first strobe rises, because the
logic must not depend on them.

The bench runs on ``tests/cases/model_tt.params``, the full DCC table that
the model bench measured on transistors at tt, and fails when that file is
missing. The table is measured by ``make model-table`` (the bench
``model_table``, ``python3 bench/model.py --full-table``), last on the
rebuilt clock buffer and the thermometer comparator trim. The hand-written linear file
``tests/cases/model_linear.params`` serves only the model's own tests.

The case ``short_leak_minus8`` covers the second trim. Its short ratio is
set from the table, so that 13.5 trim steps of the detector difference at
code 32 and -8 % input reach the comparator (0.246 of -118.2 mV with the
2.1542 mV step of the current tt table), and the first trim settles on +14
steps. Without a second trim the DCC search then stops where the detector
difference is far from 0. In ``python3 bench/logic.py`` on the current tt
table the second trim, taken at the searched code, came back to +4 steps, the
code was 47 at lock and 50 after tracking, and the largest ck8 duty error was
0.954 % (mean duty 49.27 %). With ``tests/faults/logic_one_trim.patch`` the
trim stayed at +14, the code ended at 48 and the largest error was 2.287 %,
so the case failed. The refine searches only bits 2:0, so tracking finishes
the last codes, and the case measures the duty only from 2000 cycles after
lock. A leak of this size leaves up to about 1 % of duty error after both
trims, while the training cases at the table's own leak (0.0050) end within
0.3 %.

Three planted faults come with the bench. ``tests/faults/logic_wrap.patch``
drops the upper end of the window check in ``tx16_dcc``. No
``dcc_range_error`` is then set at 57, and the loop's own code runs on past
57 and wraps to 0, which the clamp of the applied code turns into a jump
from 57 to 6. ``tests/faults/logic_reset.patch`` removes the reset of the
FFE code register, and the reset test must then count at least 15 unknown
bits. ``tests/faults/logic_one_trim.patch`` makes the sequencer go from the
DCC search straight to the refine. Each is a fault entry of
``signoff/tx16.toml``, which the sign-off run applies to a copy of the
design, rebuilds and runs; the wrap and one-trim faults must fail
``logic_failures`` (the one-trim fault through ``short_leak_minus8``) and
the reset fault ``logic_reset_unknowns``. ``tests/test_logic_bench.py``
applies the reset fault to a copy for the reset test, shows that a training
case fails against a 0.05 % duty limit and that the bench stops when the tt
table is missing.

With the wrap fault on commit 3b42e69, 4 of the 14 cases failed.
``drift_past_range`` ended at code 19 after a jump with no flag,
``range_minus15`` at 57 without ``dcc_range_error`` and
``comparator_stuck_low`` at 6 instead of 57. ``registers`` read no
``dcc_range_error`` after its restart. With the one-trim fault on commit
bfdaa9b, ``short_leak_minus8`` kept +14 trim steps, locked at code 46 and
tracked between 46 and 47, giving a mean ck8 duty of 47.44 % and a largest
error of 2.76 %, so the case failed.

The figures below are from one run of ``python3 bench/logic.py`` on commit
3b42e69 with ``tests/cases/model_tt.params``. All 14 cases passed
(``failures = 0``, ``cases = 14``), and the reset test gave
``reset_unknowns = 0`` and ``reset_bits = 53``. The trained code is the
applied code at the end of the measurement. In the same run the stuck
comparator ended at code 57 with trim +15 (``cmp_out`` at 0) and at code 6
with trim -15 (at 1), ``offset_50mv`` at trim -15, ``drift_past_range`` and
``range_minus15`` at 57, ``range_plus15`` at 6, ``host_words`` checked 4096
bits with no error, and ``timeouts`` saw no strobe while the code moved.
``tests/test_logic_bench.py`` passed its 21 tests on the same commit.

.. list-table::
   :header-rows: 1

   * - Case
     - Trained code
     - ck8 duty (%)
     - Largest ck8 duty error while tracking (%)
   * - ``train_minus8``
     - 53
     - 50.04
     - 0.28
   * - ``train_zero``
     - 32
     - 50.01
     - 0.19
   * - ``train_plus8``
     - 11
     - 49.95
     - 0.28
   * - ``drift_in_range``
     - 47 to 52
     - 
     - 0.52
   * - ``short_leak_minus8``
     - 47 at lock, 50 tracked
     - 49.18
     - 1.04

Logic implementation
~~~~~~~~~~~~~~~~~~~~

``tx16_logic`` is taken through the kit's stock OpenROAD flow on its asap7
platform by one command bench, ``flow`` (``bench/flow.py``, ``make flow``).
Its configuration is ``flow/config.mk`` and its constraints
``flow/constraint.sdc``, in the kit's units (ps and fF). Synthesis uses the
slow Liberty corner, and placement, the clock tree and routing repair against
the slow and fast corners together. Once the clock tree is built, the logic
is timed one corner at a time with parasitics estimated from placement and
an on-chip-variation derate of 5 % (early 0.95, late 1.05). Where a slack
is negative there, the bench prints those figures and stops, because
routing does not mend a miss of the placed logic. Otherwise the flow
routes, and the final database and its parasitics are timed the same way.
The bench prints the worst setup and hold slack of each corner, the
detailed router's violations and the derate, which it measures as the
ratio of one register-to-register path's delay with and without it. A
missing report or an unread line fails the bench. The flow's LVS target
fails as installed on this machine and is not run. The planted fault of the
flow (``tests/faults/flow_post_cts.patch``) leaves the post-tree step out
of a copy of the configuration, and ``flow_setup_slow`` catches it before
routing.

The clocks are ck1 (1,000 ps) and ck500 (2,000 ps), which follows ck1 by one
divider delay of 26 ps at ff and 47 ps at ss, from the reset release runs,
with 20 ps of setup and 10 ps of hold uncertainty. The port budgets are
those given under Serialiser: the host's inputs change 100 to 1,000 ps after
``word_clk``, and ``d8`` must change 35 to 303 ps after each ck1 edge. The
``d8`` muxes take ck1 as their select, so after the clock tree is built the
delay buffers that the tree builder puts in front of them are removed
(``flow/post_cts.tcl``), and the paths from ``late`` and ``half`` into
``d8`` are false paths, because only the select moves ``d8``.

``make flow`` on commit 33fff7e (seed 1) gave the figures below. They are
from the routed logic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - worst setup slack (ps)
     - 70.7
     - 178.3
     - at least 0
   * - worst hold slack (ps)
     - 45.9
     - 21.1
     - at least 0
   * - detailed router's violations
     - 0
     -
     - 0
   * - derate applied (%)
     - 5.00
     - 5.00
     - at least 5

The routed logic holds 2,325 cells without fill (1,575 after synthesis, 323
of them flip-flops and latches), 282.0 um\ :sup:`2` of cells in a core of
583.9 um\ :sup:`2` (a die of 805.0 um\ :sup:`2`), 48.3 % utilised. One run
took 499 s of wall time and 677 CPU seconds on two threads.
``plots/routed_logic.png`` is drawn from the flow's own GDS by ``make
flow-image`` (``tx16/layout_image.py``, the KLayout module).

``d8`` window
^^^^^^^^^^^^^

``d8`` changes on every ck1 edge through the latch muxes, so its timing
rides on the ck1 select path, whose cells are 2.6 times slower at ss than at
ff once the derate is counted. The window that the 8:4 stage needs was
therefore measured on the tree. ``make d8-window`` runs the ``tree`` bench
at ss and ff, at both wire settings, with every ``d8`` line launched 90,
110, 400 and 430 ps after the source edge that makes ck2, and prints where
``d8`` changed after ck2 rising and the bit errors. On commit 33fff7e every
run was free of errors:

.. list-table::
   :header-rows: 1

   * - Corner, wire
     - Launch 90 ps
     - Launch 110 ps
     - Launch 400 ps
     - Launch 430 ps
   * - ss, 1
     - 23.9 to 26.6
     - 43.9 to 46.6
     - 333.9 to 336.6
     - 363.9 to 366.6
   * - ss, 2
     - 13.4 to 16.5
     - 33.4 to 36.5
     - 323.4 to 326.6
     - 353.4 to 356.6
   * - ff, 1
     - 53.2 to 55.0
     - 73.2 to 75.0
     - 363.2 to 365.0
     - 393.2 to 395.0
   * - ff, 2
     - 49.5 to 51.2
     - 69.5 to 71.2
     - 359.5 to 361.2
     - 389.5 to 391.2

The entries are the ``d8`` change after ck2 rising, in ps, with 0 errors in
132 bits each. ``d8``'s window is therefore 60 to 350 ps after ck2 rising.
The runs went 10 ps past its early end at ff and 46 ps at ss, and 3 ps past
its late end at ss and 39 ps at ff, without an error; where the tree starts
to fail was not searched. An early end of 150 ps, as first
planned, could not be met by the routed logic (a hold slack of -60.8 ps at
ff); the attempts are notes under Logic flow in the design failures.

Real-number model
-----------------

``tx16_model`` contains ``tx16_logic`` unchanged and one SystemVerilog module
for each analog block around it. Every analog parameter is read at time 0
from a text file named by the plusarg ``+params``, one key a line, as
measured on transistors at one corner. The model bench ``model_tb``
(``bench/model_tb.sv``) is its top. It is built with Verilator by
``make model-build`` into ``build/model``. Verilator is used because the
eye sums the steps of the recent bits at 256 phases of every bit, which was
too slow under Icarus Verilog, and Icarus Verilog 13 does not compile the
present sources.

.. list-table::
   :header-rows: 1

   * - Module
     - File
     - Models
   * - ``tx16_clock``
     - ``model/tx16_clock.sv``
     - ``ckbuf_dcc``, its DAC and control-line filter, and the ck8 edges
   * - ``tx16_dividers``
     - ``model/tx16_dividers.sv``
     - the four ``div2`` stages
   * - ``tx16_detector``
     - ``model/tx16_detector.sv``
     - ``duty_filter`` with its short, and ``strongarm`` with its offset
       and trim
   * - ``tx16_tree``
     - ``model/tx16_tree.sv``
     - the 8:4 and 4:2 latch muxes and the final stage's capture and launch
   * - ``tx16_line``
     - ``model/tx16_line.sv``
     - predriver, driver, pads and channel as the far-end step of each FFE
       code, the receiver's sampler and the eye
   * - ``tx16_params``
     - ``model/tx16_params.sv``
     - the parameter file, its checks and the table look-ups

Equations
~~~~~~~~~

The ck8 period is T (``period_ps``). The applied code c sets a target duty
D*(c, x) and a target detector difference V*(c, x) from the DCC table at the
input duty error x. At a column's own input the table entry is used, and
between two columns it is interpolated linearly. The table is never
extrapolated. Once a ck8 cycle, the duty and the difference settle towards
their targets through the DAC's control-line filter, and ck8 is high for
T·D/100 of the cycle::

   D[n] = D[n-1] + a·(D*(c, x) - D[n-1])      a = 1 - exp(-T / dcc_tau_ns)
   V[n] = V[n-1] + a·(V*(c, x) - V[n-1])

The duty filter settles once a ck8 cycle towards V, or towards
``short_ratio``·V while ``cal_short`` is asserted. On each rising edge of
``cmp_clk`` the comparator decides on the filtered difference F, and
``cmp_out`` follows ``cmp_delay_ps`` later and holds to the next strobe::

   F[n] = F[n-1] + b·(V[n] - F[n-1])          b = 1 - exp(-T / detector_tau_ns)
   cmp_out = F + cmp_offset_mv + trim·cmp_trim_step_mv > 0

Here trim is the signed value of ``cmp_trim`` (-15 to +15).

ck4 toggles on each ck8 rising edge while D stays within
``div_min_duty_pct`` to ``div_max_duty_pct`` and holds outside it. ck2, ck1
and ck500 toggle on the rising edge of the clock above. Each stage changes
25 ps after its parent rises, and the tree's latch muxes 30 ps after their
select or data. These two delays are nominal and set only the order of
events, because the line is retimed on ck8.

``d8`` reaches the 8:4 stage 225 ps after it changes, in the middle of its
window. The 8:4 stage captures it on ck2 rising and the 4:2 stage on ck4
rising, by the map under Bit order. The final stage takes both streams on a
ck8 rising edge. It launches the odd bit at the following falling edge plus
``odd_skew_ps`` and the even bit at the next rising edge.

Line bit n launched at t_n gives the far-end differential voltage by
superposition of the step s_k of the FFE code k, the number of ``post_en``
bits set::

   v(t) = s_k(0) + sum over n of (b_n - b_(n-1))·(s_k(t - t_n) - s_k(0))      b_n in {0, 1}

s_k(t) is sampled every ``step_dt_ps`` from ``step_start_ps`` after the
launching edge. It is linear between samples, its first sample before them
and its last after them. A bit older than the last sample adds its settled
term, so each sample sums about 20 bits.

The receiver samples bit n at g_n + c_k + (p - 128)·UI/128 for phases p = 0
to 255, where g_n is the bit's skew-free launch time, UI is T/2, and c_k is
the time at which s_k first passes halfway plus UI/2. For each phase the
lowest one L(p) and the highest zero H(p) are kept. The eye height is the
largest L(p) - H(p), found at phase p*. The eye width is the span around p*
over which min(L(p), -H(p)) stays above zero, with both ends interpolated
linearly to zero, in UI. A bit is decided as v > 0 at the sampling phase.

Model bench
~~~~~~~~~~~

The bench asserts ``rst_n`` 10 ps after time 0 and releases it 5 ns later.
It waits for status bit 0 (locked), at most 50,000 ck500 cycles. It then
writes each FFE code 0 to 15 into the ``ffe`` register and measures the eye
over 2,048 PRBS31 bits after 64 settling bits. The code with the largest
height wins, then the widest. The long run sends PRBS31 (or the pattern
given by ``+pattern``) at that code for ``+bits`` bits (100,000 by default)
and decides each bit at the winning phase into the PRBS checker of
``tx16_prbs``. With ``+train_only`` the last step is 2,048 bits long.

.. list-table::
   :header-rows: 1

   * - Figure
     - Computed as
   * - ``dcc_lock_us``
     - time from the release of ``rst_n`` to the first ck500 rising edge at
       which status bit 0 is set
   * - ``ck8_duty_pct``
     - mean of D over every ck8 cycle from lock to the end of the run
   * - ``dcc_residual_pct``
     - largest deviation of D from 50 over the same cycles
   * - ``eye_height_mv``, ``eye_width_ui``
     - the eye of the long run at the chosen FFE code
   * - ``eye_width_1e12_ui``
     - ``eye_width_ui`` - (DJ + 2·7.03·RJ)/UI, with an assumed RJ of 0.3 ps
       rms and DJ of 2 ps printed beside it as ``assumed_rj_ps`` and
       ``assumed_dj_ps``. They stand for the PLL and the supply, which no
       transistor bench has.
   * - ``errors``, ``bits``
     - the PRBS checker's counts after it has locked
   * - ``flags``
     - the status byte at the end of the run

The model stops with a failure on a garbled or missing parameter file, a
divided clock edge that is not 25 ps after its parent's rising edge, a
``dcc_code`` outside 6 to 57, an unknown value on any code or control into
the analog models, a ``post_en`` that is not a thermometer code, 64 ck8
cycles without a ck500 rising edge, or no lock in time. A code that the
table lacks at the columns in use stops the run without a failure after the
lines ``MISSING dcc_code=C input_pct=D`` and ``model: stopped on a missing
table entry``, so that the entry can be measured and the run repeated.

With ``+trace=FILE`` the bench writes one line for each comparator decision
and each change of state, code, trim or short, from the release of
``rst_n`` to 3 us after lock. Each line holds the time from release in us,
the sequencer state (register 7), ``dcc_code``, the signed trim,
``cal_short``, ``cmp_out`` and D in %. ``make datasheet`` draws it as
``plots/training_tt.png``.

Parameters
~~~~~~~~~~

The parameters are measured at the file's corner by ``tx16/blocks.py``,
which the model bench script runs, except those marked fixed.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Block run
   * - ``vdd``
     - V
     - supply
     - fixed, the corner's supply
   * - ``period_ps``
     - ps
     - ck8 period, 125
     - fixed
   * - ``dcc_input`` column x
     - %
     - input duty error of a table column, ascending
     - the inputs the bench chooses, -15, -8, 0, 8 and 15 for a full table
   * - ``dcc`` column code D V
     - %, mV
     - settled ck8 duty and detector difference at a code and column
     - ``table_run``: the clock path with its bias and real ck8 loads (the
       final stage's eleven CML clock cells with data held, the divider
       chain, the detector and the logic loads on ck1 and ck500). Code 32 runs
       8 periods from its operating point. Every other code runs 2 periods
       chained from the end state of the nearest measured code, with the
       code inputs, the decoder and the DAC control lines with their filters
       left to the operating point, which sets them from the new code through
       the circuit, and each other column starts from the code-32 state for
       3 periods. The duty is read over the last whole
       period of ck8 - ck8b and the difference is mean ck8 less mean ck8b
       over it.
   * - ``dcc_tau_ns``
     - ns
     - first-order settling of the DAC control lines
     - ``dcc_tau``: ``ckbuf_dcc`` alone with 60 fF a side, code stepped from
       24 to 40 (thermometer lines only), time to 63 % of the per-period
       duty's move
   * - ``detector_tau_ns``
     - ns
     - first-order settling of the duty filter
     - ``detector``: ``duty_filter`` alone, input duty stepped from 0 to
       4 %, a first-order fit to the per-period mean of fp - fn
   * - ``short_ratio``
     - 1
     - share of the detector difference left with ``cal_short`` asserted
     - ``detector``: the same step with the short on, the settled move over
       the last 16 periods against the move with it off
   * - ``cmp_offset_mv``
     - mV
     - comparator offset in the decision rule
     - ``comparator``: ``strongarm`` behind ``trim_decode``, fed from dc
       sources through 500 ohm and 480 fF (10 ohm while the inputs move,
       so that each strobe sees its level within 10 uV), strobed every
       1.25 ns in one ngspice session, flip point bisected to 0.5 mV at
       trim 0 (within 4 mV of zero, else 60 mV). The offset is minus the
       flip point, the middle of the last bracket.
   * - ``cmp_trim_step_mv``
     - mV
     - input-referred step of one trim LSB
     - ``comparator``: flip points at trims -15 and +15, bisected to
       0.5 mV near their expected places, their difference over 30
   * - ``cmp_delay_ps``
     - ps
     - strobe rising edge to ``cmp_out`` valid
     - ``comparator``: strobe at vdd/2 to ``cmp_out`` at vdd/2 with 5 mV of
       overdrive, the longer of a rising and a falling decision
   * - ``div_min_duty_pct``, ``div_max_duty_pct``
     - %
     - ck8 duty range over which the first ``div2`` divides
     - ``dividers``: the four ``div2`` stages with the logic loads, input
       duty stepped every 2 periods from 25 down to 9 % and from 75 up to
       91 % (4 % steps to 17 and 83 %, then 1 % steps), the last duty at
       which every ck4 period holds exactly two ck8 periods. A limit at the end of a sweep means that the chain still
       divided there.
   * - ``step_dt_ps``, ``step_start_ps``
     - ps
     - spacing and start of the step samples after the launching ck8 edge
     - fixed at 1 and 150
   * - ``step`` code count samples
     - mV
     - far-end step rxp - rxn of each FFE code 0 to 15
     - ``step``: one run for code 0 and one for code 15, side by side, each
       of the final stage with its bias, the channel and ``rx_term``, the
       post enables held through their 1 kohm sources, the latches and muxes
       starting from a held zero (each n output at vdd), ck8 through 50 ohm
       and ``odd`` and ``even`` through 200 ohm, runs of 18 ones and zeros
       after 4 lead bits, at code 0 a pair on each ck8 edge and at code 15 a
       pair on rising edges. The step is half the rising response less the
       falling one, each from its launching ck8 crossing
       at the final stage's pins. Codes 1 to 14 are built from codes 0 and
       15 with the 48 units adding linearly. The post pair's step is
       p = (48·s_15 - 33·s_0)/15 and s_k = ((48 - k)·s_0 + k·p)/48.
   * - ``odd_skew_ps``
     - ps
     - extra delay of a bit launched on a ck8 falling edge
     - ``step``: the halfway crossing of a code-0 step launched on a
       falling edge less that of one launched on a rising edge

Results at tt
~~~~~~~~~~~~~

The figures below are model estimates. They are from the model bench built
from commit c1138bd and run on the tt parameter file written by ``make
model-table`` (``tests/cases/model_tt.params`` of that commit), PRBS31
throughout. The training runs use ``+train_only``, so their eye is measured
over 2,048 bits. A long run took about 4.5 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Input duty error (%)
     - -15
     - -8
     - 0
     - +8
     - +15
   * - ``dcc_code``
     - 57
     - 52
     - 32
     - 11
     - 6
   * - ``trim_code``
     - 1
     - 1
     - 1
     - 1
     - 0
   * - ``ffe_code``
     - 5
     - 5
     - 5
     - 5
     - 6
   * - ``ck8_duty_pct``
     - 44.472
     - 49.711
     - 49.994
     - 49.838
     - 55.527
   * - ``dcc_residual_pct``
     - 5.528
     - 0.500
     - 0.217
     - 0.374
     - 5.527
   * - ``dcc_lock_us``
     - 2.432
     - 2.956
     - 2.956
     - 2.956
     - 2.432
   * - ``eye_height_mv``
     - 236.34
     - 245.94
     - 245.69
     - 245.75
     - 233.55
   * - ``eye_width_ui``
     - 0.8391
     - 0.9461
     - 0.9435
     - 0.9456
     - 0.8376
   * - ``eye_width_1e12_ui``
     - 0.7396
     - 0.8466
     - 0.8440
     - 0.8461
     - 0.7381
   * - ``flags``
     - 35
     - 33
     - 33
     - 33
     - 35

Flags 33 are locked and tracking (status bits 0 and 5). At -15 and +15 % the
code stops at the end of the window with ``dcc_range_error`` set as well
(35), because the DAC does not reach 50 % inside the window of 6 to 57 at
tt. The default runs of 100,000 bits at -8 and +8 % trained to the same
codes and gave:

.. list-table::
   :header-rows: 1

   * - Input duty error (%)
     - Errors in bits
     - ``eye_height_mv``
     - ``eye_width_ui``
     - ``eye_width_1e12_ui``
     - ``dcc_residual_pct``
   * - -8
     - 0 in 100,032
     - 244.17
     - 0.9342
     - 0.8347
     - 0.500
   * - +8
     - 0 in 100,032
     - 244.15
     - 0.9341
     - 0.8346
     - 0.374

The training trace at -8 % is ``plots/training_tt.png``. Once locked, the
code alternates between 51 and 52, whose duties lie either side of 50 %.

Results
-------

The table below holds every row of the sign-off configuration with its
worst figure over every corner, input duty error and wire setting of one run
of ``.ci/run`` on a clean clone of commit 19265f5, where that figure was
found, whether it comes from the schematic, the model or the routed logic,
and its status. It is generated from that run's ``spec/values.csv`` by
``make margins`` (``tx16/margins.py``). A row whose figure is missing or
missed stands in ``signoff/pending``. The lane's figures at each corner and
input are in the README, from the same run.

.. include:: results_table.rst

Further block figures
~~~~~~~~~~~~~~~~~~~~~

The figures below include some that no row holds. They are from the run of
``.ci/run`` on a clean clone of commit c1138bd, and the model bench's from
that of 4d3e2cd. The table above gives each row's figure of the run of
19265f5. The DAC's span, step and residual over mismatch are given under Duty-cycle
correction.

In the run of 4d3e2cd the model bench met its rows at every corner: eye
height 244.1, 238.7 and 232.2 mV and eye width 0.933, 0.926 and 0.933 UI at
tt, ss and ff, a ck8 duty error after training of 0.38, 0.32 and 0.59 %, and
no error in 100,032 bits of PRBS31 at each corner. These are model
estimates. The logic
bench passed its 14 cases, and each planted fault failed its row: two
swapped DAC pins gave model residuals of 2.29 to 2.59 % over tt, ss and ff
(limit 1.5 %), the wrapping code and the skipped second trim failed 4 and 1
cases, the register without reset left 19 unknown output bits, and the post
unit on the wrong enable left no monotonic de-emphasis step.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``finalstage``
     - bit errors, 4:2 streams changing 15 to 105 ps after ck8 rising, 448 bits
     - 0
     - 0
     - 0
     - 0
   * - ``finalstage``
     - bits that match only with odd and even swapped
     - 0
     - 0
     - 0
     - 0
   * - ``finalstage``
     - smallest CML latch or mux output swing (mV)
     - 347.0
     - 326.2
     - 367.7
     - at least 300
   * - ``finalstage``
     - supply current of the final stage and bias (mA)
     - 18.49
     - 16.45
     - 20.70
     - 
   * - ``ffe``
     - de-emphasis at code 0 (dB)
     - -0.077
     - -0.251
     - 0.276
     - -0.3 to 0.3
   * - ``ffe``
     - de-emphasis at code 15 (dB)
     - 8.71
     - 8.24
     - 8.92
     - at least 6
   * - ``ffe``
     - monotonic steps from 0 to 6 dB; smallest step (dB)
     - 12; 0.422
     - 12; 0.424
     - 12; 0.413
     - at least 8; 0.05
   * - ``ffe``
     - driver tail over codes 0 to 15 (mA)
     - 8.05 to 8.16
     - 8.03 to 8.09
     - 8.05 to 8.14
     - 7.6 to 8.4
   * - ``ffe``
     - smallest tail drain-source voltage (mV)
     - 243
     - 162
     - 312
     - at least 100
   * - ``bias_loops``
     - start-up to a settled tail (ns)
     - 53.7
     - 94.5
     - 39.4
     - at most 100
   * - ``bias_loops``
     - driver tail loop phase margin, worst code (deg)
     - 81.9
     - 99.1
     - 69.4
     - at least 45
   * - ``bias_loops``
     - CML swing loop phase margin (deg)
     - 61.7
     - 78.1
     - 56.1
     - 
   * - ``tree``
     - bit errors in 132 bits, odd and even order checked
     - 0
     - 0
     - 0
     - 0
   * - ``tree``
     - ck8 rising to odd/even change (ps)
     - 42.0 to 50.1
     - 55.6 to 68.6
     - 32.7 to 39.1
     - 15 to 105
   * - ``clockpath``
     - ck500 rising edges in 19 ns, 32 % / 68 % input duty
     - 
     - 10 / 10
     - 10 / 10
     - at least 9
   * - ``clockpath``
     - divide errors, 32 % / 68 % input duty
     - 
     - 0 / 0
     - 0 / 0
     - 0
   * - ``clockpath``
     - buffered ck8 duty at 32 % / 68 % input (%)
     - 
     - 29.6 / 74.6
     - 29.1 / 67.7
     - 
   * - ``ckbuf_step``
     - largest cycle-to-cycle duty change over one LSB plus 0.1 %, codes 31 and 32 with 20 ps bit skew
     - 0.69
     - 0.85
     - 0.64
     - at most 1 (ss, ff)
   * - ``ckbuf_step``
     - DAC LSB, mean settled step of codes 24 to 40 other than the carry (% of 125 ps)
     - 0.404
     - 0.421
     - 0.421
     - 0.34 to 0.47
   * - ``ckbuf_step``
     - settled 31 to 32 carry step (LSB)
     - 1.01
     - 1.06
     - 1.05
     - 0.5 to 1.5 (ss, ff)
   * - ``endcodes``
     - ck8 duty at code 0, 42 % / 35 % input (%)
     - 
     - 29.2 / 18.9
     - 23.0 / 13.9
     - ck8 toggles
   * - ``endcodes``
     - ck8 duty at code 63, 58 % / 65 % input (%)
     - 
     - 75.5 / 85.7
     - 72.6 / 80.8
     - ck8 toggles
   * - ``endcodes``
     - ck500 edges, divide and capture errors
     - 
     - 2, 0, 0
     - 2, 0, 0
     - at least 2, 0, 0

With every wire load doubled the ``ffe`` figures move by at most 0.005 dB.
Every case of ``endcodes`` passes, at ss with codes 0 and 63 and a 15 %
input error too, since the clock buffer's rebuild. The largest
cycle-to-cycle change of ``ckbuf_step`` is that of the first cycle after
the operating point at every corner; leaving that cycle out gave 0.29, 0.14
and 0.51 on commit 3b42e69, so the figure says little about the carry
itself. The code-0 de-emphasis depends on the sampling phase that the eye
search picks, and a 3 % change of the predriver tail moved it by about
0.3 dB at one crossed corner, so its margin is smaller than the figure
suggests.

CPU seconds a run in that CI run, with eight runs sharing eight cores:
``dcc`` 536 to 583 (budget 500), ``ffe`` 47 to 49 (budget 90),
``finalstage`` 79 to 85, ``tree`` 88 to 106, ``clockpath`` 123 to 136,
``endcodes`` 52 to 79, ``ckbuf_step`` 52 to 54 and ``bias_loops`` 27 to 38.
The lane's and the model bench's are in the README.

The link budget (``python3 -m tx16.linkbudget``) is a model estimate. It uses
the channel's analytic response, the driver's output capacitance from the
``driver_output`` bench (67.3, 75.9 and 62.9 fF at tt, ss and ff, on commit
47fcd2d) and an assumed 0.5 ps rms random jitter. With its best FFE code it
gives an eye of 208 mV and 0.912 UI at tt (code 6), 212 mV and 0.898 UI at ss
(code 7) and 210 mV and 0.918 UI at ff (code 6), and 0.706, 0.691 and
0.712 UI at a bit error ratio of 1e-12 (``plots/bathtub.png``). The
transistor lane's far-end eye is somewhat larger. The real-number model, not
this budget, is the one that the agreement rows hold against the lane.

Doubled wire loads
~~~~~~~~~~~~~~~~~~

Every bench that holds a row runs at wire 1 and again with every wire load
doubled (wire 2), and each row has a copy at wire 2. The table below is
generated by ``make margins`` from the values of the run of ``.ci/run`` on
a clean clone of commit 19265f5. For each row and its copy it gives the
limit, the worst figure at each wire setting over every corner and input,
the margin at each and how far the margin moved. ``plots/margin_scan.png``
draws the same margins against their limits.

.. include:: margins_table.rst

Two margins shrink by more than a third, and the end-code rows at code 0
with 15 % input have no figure at wire 2.

The model's ck8 duty against the lane's (``model_ck8_agreement``) keeps
0.233 % of margin at wire 1 and 0.125 % at wire 2, at ff and +8 % input.
There the lane's ck8 duty error moved from -0.08 to +0.04 % while the
model's table moved by 0.015 %. The move comes from the lane transient's
3 ps time step on the ck8 net out of ``ckbuf_dcc``, not from a load. The
same lane run with a 2 ps step (``signoff sim signoff/tx16.toml lane
--corner ff --at duty=8`` on a copy of commit 2a610b6 with ``MAX_STEP`` at
2 ps) gave ck8 duty errors of -0.090 and -0.100 % at wire 1 and 2 and
agreements of 0.059 and 0.034 %. A table run of ``ckbuf_dcc`` with the
final stage's clock loads at the trained code (12) moved by 0.006 % between
the wire settings, with the final stage's data held or toggling. The lane
keeps its 3 ps step, which holds the row, for its CPU time.

At ss with code 63 and 65 % input (``endcode_high15_errors``), three bits
are captured wrong at wire 2 against none at wire 1, and at code 0 with
35 % input (the ``endcode_low15`` rows) the bench stops at wire 2. Both
lie outside anything the logic applies, whose codes stay within 6 to 57,
and the window rows at codes 6 and 57 with 15 % input hold at wire 2. The
cause is the clock path's dividers with ck8 phases of 17 to 23 ps and the
doubled loads (``signoff sim signoff/tx16.toml endcodes --corner ss --at
wire=2`` on commit c302e33, with the nodes below read from copies of the
bench's own decks). At code 63, ck8 is low for 17.2 ps a cycle (86.18 %),
and ck4 and ck2 follow ck8 rising by 56 to 62 ps and 118 ps against 42 to
43 ps and 89 ps at wire 1. The tree's odd and even lines then change 13 ps
ahead of the next ck8 rise (41 ps at wire 1), and the ``cmos2cml`` outputs
cross up to 4.4 ps after it, when the final stage's first latches
(``xodd_l1``, ``xeven_l1``) have closed. At code 0, ck8 is high for 23.0 ps
and peaks at 0.620 V, and the first divider (``xpath.xdiv4``, ck8 to ck4)
toggles once after the release. Its slave node then rises to only 0.44 V in
each high phase, so ck4 stays high. These rows stand in
``signoff/pending``.

Figures
~~~~~~~

Every plot is drawn by ``make datasheet RUN=<run folder>`` from one
sign-off run, here the run of ``.ci/run`` on a clean clone of commit
19265f5, except the channel loss and the bathtub, which come from the
project's channel model and link budget alone, and the training trace, which
comes from the model on the committed tt table.

.. figure:: ../plots/channel_loss.png

   Channel loss: the differential insertion loss of the coupled RLGC channel
   with its pads, from the analytic model and from ngspice
   (``tx16/channel.py``).

.. figure:: ../plots/eye_worst.png

   Far-end eye of the transistor lane at the corner, input duty error and
   wire setting with the least eye height of the run, over its compared bits
   of PRBS7, from the schematic (``tx16/plots.py``). No noise is
   simulated.

.. figure:: ../plots/bathtub.png

   Bathtub at tt, ss and ff, a model estimate of the link budget with
   0.5 ps rms of random jitter assumed (``tx16/linkbudget.py``).

.. figure:: ../plots/training_tt.png

   DCC training trace of the real-number model with ``tx16_logic`` at tt and
   -8 % input duty error on ``tests/cases/model_tt.params``: the
   comparator trim, the DCC search, the second trim, the refine and the
   tracking, with the model's ck8 duty. It is a model result.

.. figure:: ../plots/margin_scan.png

   Margin of every row that has a wire-2 copy, at wire 1 and wire 2,
   normalised to its limit, from the run's values (``tx16/margins.py``).
   Rows with a zero limit are in the table under Doubled wire loads only.

.. figure:: ../plots/routed_logic.png

   ``tx16_logic`` routed by the stock flow on asap7, drawn from the flow's
   own GDS of the run's ``flow`` bench by the KLayout module
   (``tx16/layout_image.py``).

Crossed corners
---------------

The locked corners pair slow devices with high resistors and a hot die, and
fast devices with low resistors and a cold die. The specification's ranges
also allow the crossings below. Each block's shortest bench was run once at
each of them outside CI, by ``signoff sim`` with the corner's settings
changed by ``--at`` (``make crossed`` repeats these runs). The ``tree``
figures are from commit 579b871, the ``bias_loops``, ``finalstage`` and
``ffe`` figures from commit 3d6c75c (the wider CML tails), the ``clockpath``
and ``dcc`` figures from commit 9f6efa9, before the detector filter change
below and the clock buffer's rebuild (the ``dcc`` figures of the two middle
columns from commit ceba473), and the ``ckbuf_step`` figures from
commit 3b42e69, after that rebuild. Each entry is the figure of the bench's
row, and the limits are the rows'. A figure in bold misses its row.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss, 0 °C
     - ff, 100 °C, 0.665 V
     - ss, R and C -15 %
     - ff, R and C +15 %
   * - ``bias_loops`` start-up (ns), at most 100
     - 90.3
     - 39.1
     - 64.7
     - 50.3
   * - ``bias_loops`` driver tail loop phase margin (deg), at least 45
     - 101.1
     - 85.5
     - 93.2
     - 70.8
   * - ``bias_loops`` CML swing loop phase margin (deg)
     - 63.6
     - 73.6
     - 110.2
     - 51.0
   * - ``finalstage`` bit errors in 448 bits
     - 0
     - 0
     - 0
     - 0
   * - ``finalstage`` smallest CML output swing (mV), at least 300
     - 329.2
     - 325.7
     - 313.1
     - 367.5
   * - ``ffe`` de-emphasis at code 0 (dB), -0.3 to 0.3
     - 0.041
     - -0.124
     - 0.063
     - -0.263
   * - ``tree`` bit errors in 132 bits
     - 0
     - 0
     - 0
     - 0
   * - ``tree`` ck8 rising to odd/even change (ps), 15 to 105
     - 53.0 to 63.8
     - 38.7 to 47.0
     - 53.9 to 66.5
     - 33.5 to 40.1
   * - ``ckbuf_step`` LSB (%), 0.34 to 0.47
     - 0.393
     - 0.420
     - 0.378
     - **0.530**
   * - ``ckbuf_step`` carry step (LSB), 0.5 to 1.5
     - 1.03
     - 1.04
     - 1.04
     - 0.99
   * - ``ckbuf_step`` 31/32 jump over one LSB plus 0.1 %, at most 1
     - 0.76
     - 0.58
     - 0.34
     - **1.98**
   * - ``clockpath`` ck500 edges, divide errors, at 32 % / 68 % input
     - 10, 0 / 10, 0
     - 10, 0 / 10, 0
     - 10, 0 / 10, 0
     - 10, 0 / 10, 0
   * - ``clockpath`` buffered ck8 duty at 32 % / 68 % input (%)
     - 32.5 / 74.0
     - 30.3 / 69.3
     - 25.4 / 68.9
     - 32.8 / 74.6
   * - ``dcc`` residual (%), at most 1.5; wire loads doubled
     - 1.20; 1.17
     - 0.82; 0.78
     - 0.62; 0.84
     - 1.32; 1.40
   * - ``dcc`` range (%), at least 10
     - 11.6
     - 14.2
     - 12.0
     - 14.9
   * - ``dcc`` window reach (%), at least 0.5
     -
     - 1.90
     - 0.58
     -

Every other row of ``ffe`` holds at every crossing (at least 12 steps, the
largest de-emphasis at least 8.24 dB, the driver tail 7.91 to 8.31 mA and its
drain voltage at least 162 mV), with the wire loads doubled too, and the
``finalstage`` order is right at every crossing. The code-0 de-emphasis
depends on the sampling phase that the eye search picks: a 3 % change of the
predriver tail moved every code by about 0.3 dB at ss and 0 °C.

What missed. The DAC's LSB follows the shaping R-C beyond the locked
corners, from 0.378 % to 0.530 %. The unit current and two thirds of the
tail follow vdd/R, so their ratio holds, while the shaping capacitors are
MOS gates and do not follow the resistors. At ff with high resistors the
mid-scale duty is 53.5 % instead of near 50 %, and the 31/32 jump reaches
1.98 of its limit. That figure is the change over the first cycle after the
operating point, and without that cycle it is 0.29. At ff, hot and at low
supply the residual was 1.88 % on the detector filter before its change to
2.5 kohm and 480 fF, and at ss with low resistors, and at ff, hot, low supply
with the wire loads doubled, the ``dcc`` bench stopped, because the
comparator decided the same way across the whole bracket that its flip-point
search started from. On commit ceba473, with the thermometer trim and the
present filter, both crossings run at both wire settings and every row of
the ``dcc`` bench holds there: ``signoff sim signoff/tx16.toml dcc --corner
ff --at temp=100 --at vdd=0.665`` and ``--corner ss --at rscale=0.85 --at
cscale=0.85`` give the figures in the two middle columns (the trim's largest
step is 1.53 and 1.47 nominal steps, with no reversal, and the comparator's
memory 0.02 mV). The LSB and the jump at ff with high resistors stand in
``signoff/pending``. The ``ckbuf_step`` bench rerun there on ceba473
(``--corner ff --at rscale=1.15 --at cscale=1.15``) gave the same 0.530 %
and 1.98.

Duty-cycle correction
---------------------

The ``dcc`` bench (``bench/dcc.py``) judges the DCC over ten fixed-seed
mismatch runs, in one run a corner. Every device of ``ckbuf_dcc``,
``duty_filter`` and ``strongarm`` is given a threshold shift ``delvtrand``
drawn from a normal distribution of sigma ``avt_mv`` / sqrt(nfin) mV, where
``avt_mv`` is 25 at every corner. Seed k (1 to 10) draws from numpy's
``default_rng(k)`` in netlist order. The other blocks keep nominal devices.

The nominal circuit is characterised first:

- Each DAC unit's drain current and that of the input pair are read from
  operating points with every unit on (code 63) and every unit off (code 0),
  each the mean of ck8_p high and ck8_p low. A unit's weight is its current
  over the input pair's, because the step is a threshold offset against an
  edge whose swing the pair's tail current sets.
- The ck8 transfer is run at codes 0, 16, 32, 48 and 63, each from its own
  operating point, with the input duty error stepped through 0, -8 and +8 %,
  at both limits of the ck8 source edge (10 and 25 ps linear ramps through
  100 ohm). The lane's ck8 loads are in place: the divider chain, the final
  stage's latches, muxes and predrivers with the data held, the detector's
  filter and comparator and the logic loads on ck1 and ck500. The final
  stage's driver and pads and ``trim_decode`` load no clock net and are left
  out (the comparator's enable lines come from sources at trim 0). That
  moved no stepped point by more than 0.0001 % and 0.001 mV at tt, and at
  ff with wire 2 only the segment that code 16 starts from its operating
  point by more than 0.00004 % (0.0006 % and 0.011 mV), and it took the
  nominal transfer from 121 to 62 CPU seconds at tt. Each step settles one
  period and gives, over the next, the ck8 duty
  error from the crossings of ck8 - ck8b and the detector difference, mean
  ck8 minus mean ck8b. A quadratic in the input error is fitted at each code
  and its coefficients are interpolated over the DAC current. A code change
  took about 8 ns to settle on the earlier ``ckbuf_dcc``, because the control
  lines are filtered and the unit current follows its steering gate, so every
  code starts from its own operating point instead of being stepped in one
  transient.
- ``ckbuf_dcc`` alone, with 60 fF on each output, is run at codes 16, 32 and
  48 with a 10 ps edge.

Each seed then repeats the operating points and the three runs of the buffer
alone. Its transfer is the nominal one at the DAC current of its own unit
weights, with its buffer's gain (the duty change from code 16 to 48 that its
weights do not explain) and offset (at code 32) added. The detector
difference at a code is the mean of ck8 less that of ck8b on this transfer
at the run's input error.

The logic then trains on every seed. ``tx16_logic`` runs unchanged in the
bench top ``bench/dcc_tb.sv``, which ``make all`` compiles with Verilator into
``build/dcc/Vdcc_tb``, and the bench stops if that binary is older than the
RTL or the bench top. The bench top makes ck1 and ck500, pulses ``rst_n`` and
leaves the registers at their reset values, which enable tracking. It plays
the comparator: at every rising ``cmp_clk`` it looks up the applied
``dcc_code``, the signed trim of ``cmp_trim`` and ``cal_short`` in a table of
decisions, and drives the decision onto ``cmp_out`` 120 ps later, held until
the next strobe. The code window, the clamps, the majority of 8 strobes, both
trim searches, the refine and the tracking are therefore the logic's own.

The table and the bench top's output are lines of text:

.. list-table::
   :header-rows: 1

   * - Line
     - Written by
     - Meaning
   * - ``CODE TRIM SHORT DECISION``
     - the bench, file given as ``+table=FILE``
     - one decision, trim -15 to +15, short and decision 0 or 1
   * - ``query CODE TRIM SHORT``
     - the bench top
     - the table lacks this decision, and the run ends
   * - ``lock CYCLE CODE FIRST_TRIM TRIM``
     - the bench top
     - lock at this ck500 cycle after reset, with the applied code, the trim
       of the first strobe with the short open and the applied trim
   * - ``code CYCLE CODE``
     - the bench top
     - the applied code at lock and at every change after it
   * - ``flags DCC_RANGE CAL_RANGE TRIM_TIMEOUT DCC_TIMEOUT``
     - the bench top
     - the sticky flags of ``status`` at the end of the run
   * - ``end DECISIONS CYCLE``
     - the bench top
     - the end of the run, after the decisions asked for with
       ``+decisions=COUNT``

After a query the bench adds the answer and runs the logic again from reset,
which repeats the same path because the logic is deterministic. Every entry
that the decisions already strobed decide is written into the table before
each run, so a rerun costs one strobe. A line of any other form, a missing
lock, flags or end line, an end after another count of decisions, a query for
an entry that the table holds, more than 64 queries in one run or a nonzero
exit fails the bench. A run goes on for 384 decisions after lock, which is
12 tracking steps, and a run without a flag must turn round at least twice
in them.

Each decision comes from the seed's filter, short and comparator. The
detector is fed with the ck8 and ck8b means of the seed's transfer through
100 ohm, so the filter's ripple (under 0.3 mV) is left out, and it is
strobed every 0.5 ns in a session at a 5 ps step. The comparator's 30
enable lines come from sources through 10 kohm, the resistance of a decoder
line's two series devices, instead of ``trim_decode``, whose 188 devices
tripled the cost of every strobe. Before any other run the bench holds
``trim_decode`` to those levels: an operating point at each of the 32 codes
of ``cmp_trim`` must put every line within a tenth of vdd of its
thermometer level, or the bench fails (``decoder_codes`` counts the codes).
For seed 1 at ss the detector with the decoder flipped within 0.18 mV of
the one without it at trims -1, 0 and 1. For each trim and short
the decisions strobed so far are kept. A query is answered from them where
the comparator's monotonicity in the difference decides it (a 1 strobed at
or below the difference, or a 0 at or above it), and strobed otherwise, so
that every decision near a flip point is a transistor decision. A strobe that
contradicts an earlier one at the same trim and short fails the bench.

The logic runs at every input error from -8 to +8 % in 0.5 % steps at both
edge limits, 66 runs a seed. The first is at -8 % with the 10 ps edge. The
runs with the highest and the lowest difference at code 32 come next, since
they bound every trim search, and each later run is the one whose expected
differences best halve those still undecided at one trim and short. This
keeps the strobes near 28 a seed. The order decides which decisions are
strobed and which follow from others. With the comparator's earlier NAND
latch, whose memory moved a flip point by up to 3.4 mV, one seed's residual
at one input moved by 0.06 % between two orders (seed 9 at tt, +8 % input,
10 ps edge).

Each seed's comparator is also measured alone by ``bench/cmptrim.py`` (see
Comparator and trim): the nominal comparator is bisected at all 31 trims
and at trim 0 after a forced 0 and after a forced 1, and every seed's flip
points at all 31 trims are bisected or verified against the nominal curve,
with its memory at trim 0. The trim figures take the worst seed, and the
reversals add up over the seeds.

The residual of a run is the largest ck8 duty error, read from the seed's
transfer, over the codes that the logic applies from lock to the end of the
run. A run that ends with ``dcc_range_error``, ``cal_range_error`` or a
time-out set counts in ``range_flags``. At an input inside the range such a
flag is a design fault, whatever the residual.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``residual_pct``
     - worst residual over seeds, edge limits and input errors (row
       ``dcc_residual``, at most 1.5 %)
   * - ``range_flags``
     - runs over seeds, edge limits and input errors that end with a range
       flag or a time-out (row ``dcc_range_flags``, 0)
   * - ``range_pct``
     - smaller direction of the span from code 32 at zero input error, worst
       seed and edge limit, over the codes at which ck8 runs (row
       ``dcc_range``, at least 10 %)
   * - ``seeds``
     - seeds that completed (row ``dcc_seeds``, at least 10); a seed that
       fails fails the run
   * - ``lsb_pct``
     - mean step over the codes that the logic applied, the larger of the
       two edge limits
   * - ``worst_step_lsb``
     - largest adjacent-code step over the codes in use, in LSB, worst seed
   * - ``window_reach_pct``
     - smallest margin of the window's ends over seeds and edge limits: the
       ck8 duty error at code 57 with -8 % input, and minus that at code 6
       with +8 % input (row ``dcc_window_reach``, at least 0.5 %)
   * - ``trim_reversals``
     - trim steps over every seed whose brackets do not show the flip point
       moving the way of the trim (row ``trim_reversals``, 0)
   * - ``trim_largest_step``
     - upper bound of the largest move of a seed's flip point in one trim
       step, over the nominal comparator's mean step (row
       ``trim_largest_step``, at most 2)
   * - ``cmp_memory_mv``
     - flip point after a forced 0 less that after a forced 1 at trim 0, by
       size, the nominal comparator and every seed (row ``cmp_memory``, at
       most 0.5 mV, a fifth of a trim step)
   * - ``trim_step_mv``, ``trim_first_step``, ``trim_reach_mv``
     - the nominal comparator's mean step, its first step over the mean, and
       how far trims -15 and +15 carry the worst seed's flip point past zero
   * - ``cmp_delay_ps``
     - the nominal comparator's longest decision 3 mV from its flip point at
       trims 0 and +-15
   * - ``decoder_codes``
     - codes of ``cmp_trim`` at which ``trim_decode`` was held to the
       thermometer levels, 32
   * - ``detector_error_pct``
     - largest ck8 duty error at the trimmed detector's flip point, over the
       runs that turn round on one pair of codes; the flip is taken at the
       middle of what the seed's strobes at the run's trim leave open between
       the pair's differences, and its duty error is interpolated along the
       pair
   * - ``buffer_offset_pct``, ``buffer_gain_min``, ``buffer_gain_max``
     - spread of the seeds' buffer offset and gain
   * - ``stopped_codes``, ``extrapolated_codes``
     - stepped codes at which ck8 stopped, and codes whose DAC current lies
       outside the characterised span in some seed
   * - ``strobes``
     - transistor decisions over all seeds
   * - ``logic_runs``, ``logic_cpu_s``
     - runs of the logic, reruns included, and their CPU seconds
   * - ``transfer_cpu_s``
     - CPU seconds of the nominal characterisation
   * - ``trim_strobes``, ``trim_cpu_s``
     - strobes and CPU seconds of the comparator's trim curves and memory
   * - ``cpu_s``
     - CPU seconds of the run (budget 500)

The figures below are from the ``dcc`` bench of the run of ``.ci/run`` on a
clean clone of commit c1138bd, with the eight cores shared by the runs of
CI. They are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, wire 2
     - ss
     - ss, wire 2
     - ff
     - ff, wire 2
     - Limit
   * - ``residual_pct`` (%)
     - 0.785
     - 0.859
     - 0.895
     - 0.992
     - 0.763
     - 0.759
     - at most 1.5
   * - ``range_flags``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``range_pct`` (%)
     - 13.36
     - 13.12
     - 13.18
     - 13.14
     - 14.04
     - 14.19
     - at least 10
   * - ``seeds``
     - 10
     - 10
     - 10
     - 10
     - 10
     - 10
     - at least 10
   * - ``lsb_pct`` (%)
     - 0.427
     - 0.430
     - 0.423
     - 0.425
     - 0.436
     - 0.438
     - 0.34 to 0.47 (plan)
   * - ``worst_step_lsb``
     - 1.35
     - 1.35
     - 1.36
     - 1.35
     - 1.41
     - 1.39
     - 1.5 (plan)
   * - ``window_reach_pct`` (%)
     - 1.222
     - 1.240
     - 1.029
     - 0.877
     - 1.679
     - 1.833
     - at least 0.5
   * - ``trim_reversals``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``trim_largest_step``
     - 1.512
     - 1.507
     - 1.475
     - 1.477
     - 1.546
     - 1.540
     - at most 2
   * - ``cmp_memory_mv``
     - 0.025
     - 0.025
     - 0.025
     - 0.025
     - 0.025
     - 0.025
     - at most 0.5
   * - ``trim_step_mv``
     - 2.169
     - 2.068
     - 1.963
     - 1.847
     - 2.719
     - 2.625
     - 
   * - ``trim_reach_mv``
     - 18.68
     - 17.22
     - 15.18
     - 13.50
     - 26.71
     - 25.40
     - 
   * - ``cmp_delay_ps``
     - 107.7
     - 118.6
     - 143.3
     - 160.8
     - 81.7
     - 88.2
     - within the 250 ps strobe
   * - ``detector_error_pct`` (%)
     - 0.386
     - 0.389
     - 0.487
     - 0.609
     - 0.431
     - 0.313
     - 0.50 (plan: offset after trim and sense path)
   * - ``buffer_offset_pct`` (%)
     - 1.03
     - 1.06
     - 1.21
     - 1.25
     - 1.05
     - 1.07
     - 
   * - ``strobes``
     - 321
     - 301
     - 325
     - 349
     - 288
     - 284
     - 
   * - ``trim_strobes``
     - 1201
     - 1201
     - 1202
     - 1209
     - 1205
     - 1204
     - 
   * - ``transfer_cpu_s``
     - 93.8
     - 75.7
     - 76.1
     - 71.5
     - 86.6
     - 92.2
     - 
   * - ``trim_cpu_s``
     - 167.0
     - 177.5
     - 166.3
     - 177.6
     - 167.6
     - 180.1
     - 
   * - ``cpu_s``
     - 373.1
     - 368.5
     - 362.3
     - 385.6
     - 364.3
     - 384.9
     - 500

The strobe and CPU rows are from the ``dcc`` bench of the CI run of commit
4d3e2cd, and the other rows from the CI run of c1138bd. Between the two the
bench's stepped runs lost the final stage's driver and ``trim_decode``, which
load no clock net, its operating points the Newton start that always failed,
and its trim curves their wider searches and 0.1 ns of strobe. In the run of
4d3e2cd it gave the same span, window reach, flags and buffer figures at all
six settings, and the same residual and detector error but at ff with wire
2, where they read 0.0004 % and 0.0002 % lower (0.7584 and 0.3129 %). Its
trim figures moved within the brackets' resolution: the memory reads
0.0225 mV, the largest trim step moved by -0.012 to +0.023 and the mean step
by -0.0034 to +0.0012 mV. The bench took 536 to 583 CPU seconds a run in the
CI run of c1138bd and 362 to 386 in that of 4d3e2cd.

Every row holds at every corner and wire setting. The worst residual is at
ss with the wire loads doubled, 0.992 %, where the detector error of the
worst seed is 0.61 %; the plan budgets 0.5 % for the trimmed comparator and
the sense path. The memory figure is the bisection's resolution (brackets
at most 0.05 mV wide). No run of the logic ends with a flag, and the code window
reaches at least 0.88 % past the input at every seed. Against 1 ps, the
4 ps step of the stepped transfer runs moved the ck8 duty by up to 0.14 %
at ss (see the comment beside ``STEP``), which the window's reach and the
residual carry.

In the CI run of commit df83954 the bench replayed the search in Python on
the binary trim and the earlier clock buffer, and gave residuals of 1.25,
1.50 and 1.30 % at tt, ss and ff (1.5025 % at ss, against 1.5 %), because
one seed's trim stepped about 12 mV at its 7 to 8 carry. On commit 24ad7df,
with the logic in the loop but the binary trim and the window at 8 to 56,
it gave 1.130 % at tt with three runs flagged at two seeds whose window did
not reach the input and at the seed whose trim crossed the carry.

The closed-loop check (``make dcc-closed-loop``, ``bench/dcc_closed_loop.py``)
runs seed 1 at ss with -8 % input and a 10 ps edge. ``tx16_logic`` runs in
the same bench top, and every decision it lacks comes from the lane's
stand-in (``StandIn`` of ``bench/transistor_search.py``): the clock path with
the seed's mismatch and the lane's ck8 loads, run to its settled ck8 means at
the code, then a session of the seed's filter and comparator at the dcc
bench's strobe timing, through ``trim_decode``, with the strobe after a
trim change let pass while the decoder settles. Once a trim search has ended
inside its range, a decision whose settled difference lies more than 10 mV
from zero is taken from its sign. The settled ck8 duty error of every code that the logic
applies after lock is measured over 8 periods of a 16-period run with the
filter settled. The target also makes the dcc bench's run of the same seed,
input and edge, which is the first of the bench's runs for that seed, so
its decisions are the bench's own. The largest duty error over the codes
after lock must agree with the dcc bench's within 0.2 %.

Run on commit 24ad7df, the logic on the stand-in trained its trim to 0 and
then -1 and tracked between codes 52 and 53, whose settled ck8 duty errors
are -0.324 and +0.191 %, so 0.324 % after lock. The dcc bench's run of the
same seed came to the same trims and codes and reads 0.336 %, so the two
agree within 0.012 %. At those two codes the seed's composed transfer lies
within 0.148 % of the settled runs. The stand-in strobed 16 decisions, the
loop took 226 CPU seconds and the whole target 298, of which the 40 runs of
the logic took 0.2 s. On the earlier ``ckbuf_dcc``, whose DAC units ran in
weak inversion, a composition that left out the seed's buffer offset and gain
missed the check by 0.70 % (codes 47 and 52); with them it agreed within
0.08 % at code 52.

Run on commit 777723f, with the rebuilt clock buffer and the code window at 6
to 57 but the binary trim, it ended at code 50 (its bracket 49 and 50, trim
1) with a settled ck8 duty error of +0.13 %, against +0.18 % from the bench,
within 0.05 %.

Run on commit c1138bd, with the thermometer trim, the logic on the stand-in
trained both trims to 0 and tracked between codes 49 and 50, whose settled
ck8 duty errors are -0.286 and +0.133 %, so 0.286 % after lock. The dcc
bench's run of the same seed trained both trims to 1 and tracked between
codes 48 and 49, and reads 0.711 %, so the two are 0.424 % apart, more than
the 0.2 % they must hold, and the item stands in ``signoff/pending``. At
those codes the seed's composed transfer lies within 0.05 % of the settled
runs, so the transfer is not the cause. The trim searches run with the short
on, where the comparator sees only the short's residue of the filter
difference; a near tie there went one way on the transistor clock path and
the other on the bench's detector, whose ck8 means come in as dc levels
without the filter's ripple. One trim step (1.96 mV at ss) then moved the
tracked pair by one code, 0.42 % at ss. The loop took 498 CPU seconds and
the whole target 590.

Training across the input range
-------------------------------

The ``training`` bench (``bench/training.py``, run by ``make
training-sweep``) trains the lane at every input duty error from -8 to +8 %
in 1 % steps at ss, tt and ff. At each input it makes the lane's own block
runs on transistors and trains the logic on the model from them, as the
``lane`` bench does before its transient. The lane's transient is not run
at these inputs. The DCC table's first run at each input holds the duty
filter at mid-rail through the operating point, so that every input sets the
simulator the same DC problem (see the design failures under Lane).

The table gives the DCC code, comparator trim and FFE code that the logic
trained, and the ck8 duty error (%) at the trained code from the DCC table's
transistor run of the clock path at that code and input. The codes and the
trim come from the logic on the model, and the error from the schematic.
All 51 points trained, from ``make training-sweep`` on commit e29bf4a; the
table is printed by ``python -m tx16.sweeps training`` from that run's
folder.

======  =====  =====  ====  =======  =====  =====  ====  =======  =====  =====  ====  =======
Input   ss                           tt                           ff
------  ---------------------------  ---------------------------  ---------------------------
(%)     DCC    Trim   FFE   Error    DCC    Trim   FFE   Error    DCC    Trim   FFE   Error
======  =====  =====  ====  =======  =====  =====  ====  =======  =====  =====  ====  =======
-8      53     1      6     +0.202   52     1      5     -0.121   51     1      4     +0.093
-7      50     1      6     -0.003   50     1      5     +0.104   49     1      4     +0.218
-6      48     1      6     +0.136   47     1      5     -0.125   46     1      4     -0.092
-5      45     1      6     +0.036   45     1      5     +0.068   44     1      4     +0.001
-4      42     1      6     -0.102   42     1      5     -0.103   42     1      4     +0.245
-3      40     1      6     +0.115   40     1      5     +0.111   39     1      4     +0.039
-2      37     1      6     +0.015   37     1      5     +0.009   37     1      4     +0.158
-1      34     1      6     -0.089   34     1      5     -0.105   34     1      4     +0.005
+0      32     1      6     +0.209   32     1      5     +0.194   32     1      4     +0.219
+1      29     1      6     +0.063   29     1      5     +0.059   29     1      4     -0.034
+2      26     1      6     -0.040   26     1      5     -0.056   27     1      4     +0.249
+3      24     1      6     +0.206   24     1      5     +0.173   24     1      4     -0.116
+4      21     1      6     +0.078   21     1      5     +0.059   22     1      4     +0.132
+5      18     1      6     -0.057   18     1      5     -0.113   19     1      4     -0.055
+6      16     1      6     +0.265   16     1      5     +0.206   17     1      4     +0.064
+7      13     1      6     -0.026   14     1      4     +0.289   15     1      4     +0.225
+8      11     1      6     +0.238   11     1      5     +0.064   12     1      4     -0.149
======  =====  =====  ====  =======  =====  =====  ====  =======  =====  =====  ====  =======

The largest ck8 duty error at a trained code was 0.265, 0.289 and 0.249 % at
ss, tt and ff, within one DAC step. The trim was 1 at every point. The model's
eye height at the trained codes, a model estimate, stayed within 245.6 to
246.0 mV at ss, 250.7 to 252.7 mV at tt and 241.6 to 242.0 mV at ff. A point
took 96 to 191 CPU seconds (2,291, 2,501 and 2,686 CPU seconds for the 17
points at ss, tt and ff), with the three corners and other runs sharing the
machine.

Open items
----------

Every row of the specification and every project row that is not met is
listed with its best figure in ``signoff/pending``, which CI prints. In the
run of 19265f5 these are the end-code rows at ss with the wire loads
doubled and 15 % input at codes 0 and 63 (under Doubled wire loads), the
DAC's LSB and 31/32 jump at ff with high resistors, a crossed corner
outside CI (under Crossed corners), the CPU time of the lane and of the
model bench against their budgets, CI's CPU and wall time against its aim,
and the closed-loop DCC check, which settles one code away from the ``dcc``
bench's run of its seed.

The model's eye at ss reads about 6 % above the transistor lane's, inside
the 20 % that the agreement rows allow. Once the lane started from its
trained state (duty filter at mid-rail, final stage holding zeros) the
transistor eye at ss and +8 % fell from 247.3 to 232.2 mV at FFE code 6 and
its supply current settled 0.7 mA lower. The model read 5.9 % high there in
the CI run of df83954 once its code-15 step ran with the post enables held
from the start, and what is left of the difference has not been traced.
