Design failures
===============

Each entry is a circuit, bench or model that did not work the first time,
with its cause and the fix that is now in the design.

Final stage and driver
----------------------

Tail currents moved with the corner
   A plain diode bias gave 6.5 mA of driver current at ss against 9.9 mA at
   ff. At 20 nm the drain conductance is about half of gm, so the mirrored
   current followed the tail's drain voltage. Each bias replica now has a
   series device with its gate at vdd, a copy of a switched pair device, so
   the replica's drain tracks the real tail node.

CML latch lost its state at ss
   The 16-fin cross-coupled pair had a loop gain below one at ss, and the held
   outputs drifted to the common mode (4 errors in the ``finalstage`` bench).
   The pair is 36 fins and the clock switches 48 fins.

Driver tail at 84 mV at ss
   The 480-fin pair needed too much gate-source voltage under the predriver's
   30 ohm common-mode shift. The pair is 560 fins and the shift 10 ohm, which
   leaves 0.12 V on the tail.

Final-stage bench ran past its time-out
   Seven separate runs at a 0.5 ps step took about 90 CPU seconds each. The
   bench is one run with the capture delay stepped between segments, at a
   2 ps step, and the driver's unit selectors use four devices instead of
   eight.

Clock buffer and DCC
--------------------

CML stage straight into inverters
   ck8's duty was 41 % at mid-scale, because the inverter threshold (about
   0.35 V) sits far below the CML mid level (0.51 V). A mirror amplifier on
   each side now turns the CML crossing into a CMOS edge.

AC coupling erased the DAC step
   With AC coupling into a self-biased inverter the feedback forced the output
   duty back to the trip point. With a replica bias instead, ±16 % at the input
   stage came through as ±6 %. The coupling was removed.

Cross-coupled output pair latched
   ck8 stuck because the pair between the two sides was stronger than the
   inverter driving it. It is now weaker than its driver.

DNL at the 31/32 carry
   With 2-fin switches on every unit the large and small units sat at
   different drain voltages, and the mid-scale step was 0.11 % against 0.44 %
   elsewhere. Each switch now has a quarter of its unit's fins.

Calibration short too weak
   A 2-fin short (about 4 kohm) left 9 % of the filter difference between the
   comparator inputs. It is 16 fins (about 0.5 kohm) and leaves 0.86 mV at 5 %
   duty error.

Dividers and tree
-----------------

Dynamic latches floated at the operating point
   In reset ck rests low, so the two H latch outputs of ``latch_mux2`` had no
   DC path and the operating point failed. Each H latch has a keeper.

First divider divided by three behind the clock buffer
   At ss with 32 % input duty the buffer's runt pulses drove the divider's
   transmission gates directly (76 divide errors). ``div2`` has its own clock
   receiver, an inverter per phase with a weak cross-coupled pair.

ck8 to 4:2 data reached 116 ps at ss
   qb lagged q by 16 ps through a NOR, the twin slave was fed from a node held
   by a 1-fin keeper, and the output selector was weak. The twin slave is
   driven by its own inverter and the gates and selector were resized, which
   gives 58 to 72 ps at ss against the 15 to 105 ps window.

Lane
----

Operating point of the whole lane
   The lane's operating point failed in gmin and source stepping because
   several dynamic nodes have no DC path while the dividers are held in
   reset. Every node now has a 1 Gohm shunt (``rshunt``), under 1 nA a node,
   and the operating point converges by source stepping.

Operating point at ff
   At ff the lane's operating point diverged with the 1 Gohm shunt alone,
   while more Newton iterations a gmin step made the search decks, whose
   filter nodes are held by ``.ic``, fail in their first time step. Each deck
   now tries a short list of solver option sets in turn, and only a failed
   operating point or transient moves on to the next.

Lane run took 680 CPU seconds
   At a 0.5 ps step and 14.5 ns the lane cost 680 CPU seconds against a 250 s
   budget. The step is 2 ps, which moved the eye height by about 2 mV, and the
   run stops when the last compared bit has crossed the channel.

Stand-in search took 190 CPU seconds
   Each search step simulated the clock buffer until the duty filter settled.
   Each step now starts the filter balanced at mid-supply, where its difference
   only grows towards its sign, and decides after 1.5 ns, so the search
   resolves about one LSB and costs about 60 CPU seconds.

Link budget
-----------

Eye height above the budget at ss
   The link budget first left out the driver's own output capacitance and
   gave 215 mV at ss. The ``driver_output`` bench gives 43 to 44 fF on each
   output, which is now in the near end of the link budget.

Channel ladder resonance
   With 12 lossy sections the lumped losses resonated near 20 GHz and left
   1.7 dB of error there. With 16 sections the resonance is at 27 GHz.
