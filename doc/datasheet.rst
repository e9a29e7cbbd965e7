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

Clock buffer and DCC DAC
------------------------

An inverter on each of ``ck8_p`` and ``ck8_n`` squares the source edge. A
differential pair then switches its tail current into 250 ohm loads that
carry 880-fin gate capacitors, and this sets a slow edge of known slope. The
DAC units are steered between the two loads, so the code moves the crossing
along that edge. Two resistor-loaded limiters and three inverters a side
turn the crossing into ck8 and ck8b, and a weak cross-coupled pair on the
first inverters holds the two outputs complementary.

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
current against the tail current into the gate capacitance. Six copies of a
thermometer unit carry a third of the tail current and a ``vb_dac`` mirror
the rest, which keeps the LSB within 13 % across the corners.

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
     - 0.58
     - 0.60
   * - one load device of the reference amplifier (two in all)
     - 0.56
     - 0.56
   * - ``Nref``
     - 0.80
     - 0.80
   * - ``Ntail1``
     - 2.1
     - 1.4
   * - the 10-fin reference device of ``bias`` behind ``vb_dac``
     - 7.2
     - 5.1

The gain sigma is therefore 7.6 % at tt and 5.6 % at ss, most of it from the
``vb_dac`` mirror.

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
     - ``d8[7:0]``, 2 Gb/s CMOS, changing 150 to 350 ps after ck2 rising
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
       The logic resets it to 32; until the logic exists the lane takes it
       from a stand-in search.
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

Results
-------

The lane's figures, run by the ``lane`` bench at every corner and at both
clock duty errors, are in the README. The block benches give:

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
     - near-end eye height (mV)
     - 422.7
     - 386.5
     - 361.6
     -
   * - ``finalstage``
     - supply current of the final stage and bias (mA)
     - 16.30
     - 14.03
     - 15.89
     -
   * - ``tree``
     - bit errors in 132 bits, odd and even order checked
     - 0
     - 0
     - 0
     - 0
   * - ``tree``
     - ck8 rising to odd/even change (ps)
     - 43.7 to 52.4
     - 58.3 to 71.6
     - 34.3 to 40.9
     - 15 to 105
   * - ``clockpath``
     - ck500 rising edges in 18 ns, 32 % / 68 % input duty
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
     - 30.9 / 75.8
     - 29.7 / 68.2
     -
   * - ``ckbuf_step``
     - largest cycle-to-cycle duty change over one LSB plus 0.1 %, codes 31 and 32 with 20 ps bit skew
     - 0.34
     - 0.58
     - 0.50
     - at most 1
   * - ``ckbuf_step``
     - DAC LSB, mean settled step of codes 24 to 40 other than the carry (% of 125 ps)
     - 0.393
     - 0.444
     - 0.431
     - 0.34 to 0.47
   * - ``ckbuf_step``
     - settled 31 to 32 carry step (LSB)
     - 1.02
     - 1.05
     - 1.01
     - 0.5 to 1.5
   * - ``endcodes``
     - ck8 duty at code 0, 42 % / 35 % input (%)
     -
     - 28.9 / stopped
     - 22.8 / 9.0
     - ck8 toggles
   * - ``endcodes``
     - ck8 duty at code 63, 58 % / 65 % input (%)
     -
     - 78.1 / stopped
     - 73.4 / 82.9
     - ck8 toggles
   * - ``endcodes``
     - divide and capture errors at codes 0 and 63 where ck8 runs
     -
     - 0
     - 0
     - 0

The ``finalstage`` and ``tree`` figures are from one run of ``.ci/run`` on
commit 518cc58, which also made the lane figures in the README. The
``clockpath``, ``ckbuf_step`` and ``endcodes`` figures are from ``signoff sim``
runs of each bench on commit 7891fc3, ``ckbuf_step`` at every corner and the
others at ss and ff. With every wire load doubled (``--at wire=2``),
``ckbuf_step`` gives an LSB of 0.449 % at ss and 0.430 % at ff and a carry
step of 1.04 and 1.01 LSB. At ss ck8 stops at code 0 with 35 % input and at
code 63 with 65 % input, so those two ``endcodes`` cases fail there. Every
other case passes. The lane at tt and ss on the same commit carries its 140 bits with no
error at both duty errors and both wire loads, with a far-end duty error of
-0.33 % to 0.26 % and 0.93 pJ/bit at tt.

The bench ``dcc_transfer`` is not run by CI, as no row uses it. Run with
``signoff sim signoff/tx16.toml dcc_transfer --corner C``, with
``--at edge_ps=10`` or ``25`` for the input edge, on commit 7891fc3 and the
reset change to its divider load that follows it, it gives:

.. list-table::
   :header-rows: 1

   * - Corner and input edge
     - LSB, mean step of codes 30 to 34 (%)
     - span below and above code 32 (%)
   * - tt, 15 ps
     - 0.399
     - 15.0 / 14.2
   * - tt, 25 ps
     - 0.384
     - 14.5 / 13.6
   * - ss, 15 ps
     - 0.454
     - 16.5 / 16.3
   * - ss, 10 ps
     - 0.456
     - 16.6 / 16.4
   * - ff, 15 ps
     - 0.434
     - 17.8 / 16.2
   * - ff, 10 ps
     - 0.448
     - 18.3 / 16.7

The sampled codes are monotonic and none stops ck8 at 50 % input. The span
exceeds 31 LSB because the step grows towards the end codes. At a gain
3 sigma (22.8 %) low the smallest span, 13.6 % at tt with 25 ps edges, is
10.5 %.

The link budget (``python3 -m tx16.linkbudget``) is a model estimate. It uses
the channel's analytic response, the driver's output capacitance from the
``driver_output`` bench (42.8 fF at tt, 43.9 fF at ss) and an assumed 0.5 ps
rms random jitter. With its best FFE code it gives an eye of 210 mV and
0.91 UI at tt and 213 mV and 0.90 UI at ss, and 0.69 UI at a bit error ratio
of 1e-12 at ss. The transistor lane's far-end eye at tt is 260 mV, so the link
budget is about 20 % below the schematic there; the model's agreement rows
wait for the real-number model.

Crossed corners
---------------

The locked corners pair slow devices with high resistors and a hot die, and
fast devices with low resistors and a cold die. The specification's ranges
also allow the crossings below. Each block's shortest bench was run once
at each of them outside CI, by ``signoff sim`` with the corner's settings
changed by ``--at``, on commit 579b871; ``make crossed`` repeats these runs.
Each entry is the figure of the bench's row, and the limits are the rows'.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss, 0 °C
     - ff, 100 °C, 0.665 V
     - ss, R and C -15 %
     - ff, R and C +15 %
   * - ``bias_loops`` start-up (ns), at most 100
     - 91.1
     - 39.4
     - 64.4
     - 50.9
   * - ``bias_loops`` driver tail loop phase margin (deg), at least 45
     - 99.1
     - 85.2
     - 92.4
     - 70.7
   * - ``bias_loops`` CML swing loop phase margin (deg)
     - 58.7
     - 73.2
     - saturated
     - 37.4
   * - ``finalstage`` bit errors in 448 bits, order errors
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``finalstage`` smallest CML output swing (mV), at least 300
     - 326.7
     - 322.4
     - **264.8**
     - 365.8
   * - ``ffe`` de-emphasis at code 0 (dB), -0.3 to 0.3
     - -0.288
     - 0.109
     - -0.048
     - -0.265
   * - ``ffe`` largest de-emphasis (dB), at least 6; steps; smallest step (dB)
     - 8.20; 13; 0.421
     - 8.69; 12; 0.417
     - 8.47; 12; 0.458
     - 8.38; 13; 0.417
   * - ``ffe`` driver tail over every code (mA), 7.6 to 8.4
     - 7.91 to 7.99
     - 8.18 to 8.31
     - 8.03 to 8.10
     - 8.06 to 8.19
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

The ffe figures with every wire load doubled differ by at most 0.007 dB.
At slow devices with low resistors the CML swing loop runs out of range:
vb_cml reaches 0.64 V, the limit of its drive, while the latches need about
35 % more tail current than at the ss corner, and the smallest swing is
264.8 mV. The final stage still captures every bit there. This case stands
in ``signoff/pending`` with two attempts (1.5 times wider tails, 294.7 mV;
a wider vb_cml drive on top, 295.9 mV). With high resistors at ff the CML
swing loop keeps 37.4 degrees of phase margin, which no row holds.

Open items
----------

Every row of the specification that is not met yet, and every bench, cell and
planted fault not built yet, is listed with its reason in ``signoff/pending``,
which CI prints. The real-number model, the logic, the ``dcc`` and ``ffe``
benches and the logic's flow are not built, so no figure here comes from the
model except the link budget's, which is called an estimate where it is given.
