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

Bias replicas in triode
   Single-fin replicas with the gate at vdd carried 30 uA while the real
   pairs run at 14 to 18 uA a fin, so the replica tails sat in triode and the
   CML swing fell to 0.276 V at ss. The bias is now a quarter-scale replica
   half latch with its clock device held on, regulated against a fraction of
   vdd.

CML swing loop out of range at ss
   With 24-fin latch inputs the replica loop drove vb_cml to its limit at ss
   and the swing stayed under 0.3 V. The latch's input and cross pairs are
   48 fins and the mux's inputs 48, which leaves vb_cml at 0.55 V at ss. The
   ``cmos2cml`` inputs stay at their old size: at 24 fins the capture of a
   stream changing 105 ps after ck8 rising was lost at ss.

CML swing at ss with resistors -15 %
   At slow devices with the load resistors 15 % low (a crossed corner) the
   latch tails ran in triode on 0.12 V, the swing loop saturated with vb_cml
   at its 0.64 V limit, and the smallest swing was 264.8 mV. Tails 1.5 times
   wider gave 294.7 mV and a wider vb_cml drive on top 295.9 mV. The CML
   tails are now twice as wide, with the predriver's at 296 fins, and the
   ``cmos2cml`` loads are 900 ohm, since its 0.25 V output limited the first
   latch. That gives 313.1 mV.

Swing loop margin with the wider tails
   The doubled replica tail and the load on vb_cml cut the swing loop's phase
   margin to 34 degrees at tt and 27 at ff with resistors +15 %. The vb_cml
   diode and its drive are 4 and 48 fins, which gives 62, 56 and 51 degrees.

Bias power-on stalled on iref
   With the wider tails the power-on ramp's time step collapsed at ff (gear)
   and at ss with resistors -15 % (gear and trapezoidal). The bench falls
   back to trapezoidal steps, then to gear at a relative tolerance of 1e-4.

Driver tail followed the FFE code
   A replica unit at the main tail's drain voltage let the tail rise with the
   code at ss, where the units sit near triode. The tail loop now senses the
   mean drain-source voltage of all units through a switched network and
   drives them through a balanced mirror stage, with tail capacitors, and
   starts from power-on.

Bias start-up bench never resolved
   With the 8 GHz clock on the replica latches from the start, the latches
   did not resolve and the loops started from a wrong state. The bench
   starts with a slow clock.

De-emphasis at code 0 off by 0.4 dB at ss
   Into the channel the first bit of a run came out 0.81 dB below the
   settled level at ss, of which the channel alone (ideal driver) gives
   0.32 dB. Read into the pads and a 100 ohm reference load, the driver gave
   -0.42 dB at 200 ohm and 96 fins in the predriver, -0.37 at 160 ohm and
   120, -0.36 at 130 ohm and 144, -0.38 at 130 ohm and 120, and -0.26 dB at
   160 ohm and 144 fins, which is now the predriver.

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

DAC step spread with the corner
   With ideal shaping capacitors the LSB ran 0.59 % at ss and 0.33 % at ff:
   at ss the steering devices went into triode and added their drain
   capacitance to the shape node. The loads are 250 ohm, the shaping
   capacitors are MOS gates, and a third of the tail comes from copies of
   the thermometer unit, which gives 0.39 to 0.44 %.

LSB followed the input edge
   The LSB moved by 12 % between 10 and 25 ps source edges, because the
   first pair switched over part of the ramp. An inverter on each input now
   squares the edge (0.384 % at 25 ps against 0.399 % at 15 ps, tt).

CML-to-CMOS stage at narrow pulses
   The mirror amplifiers shrank narrow pulses at ss, and without the weak
   cross pair the mid-code duty moved by 3 % between corners. A second
   limiter drives the inverters directly and the cross pair averages the two
   paths.

ck8 stopped at ss with a 15 % input error
   At code 0 with 35 % input duty (and code 63 with 65 %) the shaped edge
   gave about 22.5 % duty, but the 32-fin limiters on 1.5 and 2.2 kohm and
   the inverters behind them lost pulses below about 20 % at ss. Five
   attempts did not mend it: a lower DAC full scale (ck8 stopped), a doubled
   tail (ck8 5.7 %, no division), inverters in place of the mirror
   amplifiers with faster limiters (13 to 19 %, no division), a resized
   first inverter (no change), and a four-inverter chain up to 160/200 fins
   (7 to 10 %, but only 0.43 to 0.47 V high). The limiters built for the
   window's reach (below) keep the narrow pulses, and ck8 now runs at
   18.9 % (code 0) and 85.7 % (code 63) at ss with ck500 dividing and no
   capture error.

``ckbuf_step`` took 324 CPU seconds
   Four 8 ns segments at a 0.5 ps step. Four buffers held at codes 24, 31,
   32 and 40 for 1.3 ns, then 3 ns skewed steps at 2 ps, take 67 to 70 s;
   the 1 ps step before it moved the LSB by at most 0.005 %.

Detector offset with the short open
   After the trim with the short on, the comparator flipped about 3 mV lower
   with the short off at most seeds and 12 mV lower at one, so the ``dcc``
   residual at ss was 1.86 %. A comparator strobed every 2 ns instead of
   0.5 ns gave 1.94 %, so charge building up between strobes was not the
   cause. With the filter's second section at 2.5 kohm and 480 fF (the same
   1.2 ns), four times the capacitance under the comparator's kickback, and
   the short at 64 fins, the residual is 1.49 % at ss. The largest detector
   error over the seeds rose from 0.87 to 1.05 % at the same time, so the
   worst case moved to another seed and code pair, and the margin is thin.

Binary comparator trim stepped 12 mV at its carry
   The trim added input devices of 1, 2, 4 and 8 fins beside the 12-fin
   pair, each behind its own switch. Under mismatch the binary weights did
   not add up, and at ss one seed's trim stepped about 12 mV at the 7 to 8
   carry against a nominal 2.6 mV. The trim is now a signed thermometer of
   15 equal units a side, each a 4-fin NMOS varactor on an integration node
   with its source and drain on an enable line, so every step adds one
   unit. Over seeds 1 to 10 at ss and ff no step reverses, and the step
   sigma under mismatch is about 2 % of the step.

Decoder lines shared their footers
   The first ``trim_decode`` let the lines of a bank share one footer and
   fed the lower seven lines from a single device once the upper bank was
   on. A unit's channel charge leaves through its line while the node falls,
   so an active line dipped 31 mV alone on its footer, 63 mV with six others
   and 16 mV from its own device. The steps shrank along each bank and the
   7 to 8 step was 1.94 times the mean at tt and 2.16 at ss. A footer shared
   with the gate that makes a row signal also held a second stable state at
   codes 14, 15, 30 and 31. Every line is now a NAND2 of its own, two 1-fin
   devices in series at every code, and through the decoder the largest step
   is the first one, 1.27 times the mean at tt.

Comparator memory from its NAND latch
   The NAND SR latch on ``op`` and ``on`` loaded them by its own state, so
   the flip point after a 0 lay above that after a 1, by 2.01 mV at tt,
   1.28 mV at ss and 3.38 mV at ff. Matched inverters now buffer ``op`` and
   ``on``, and a NOR SR latch behind them holds the decision. The two flip
   points now lie within the 0.05 mV resolution of the bisection at every
   corner.

Code window short of the input range
   With the window at 8 to 56 the worst seed of the ``dcc`` bench ended
   0.53 % short of the 8 % input at tt and 0.26 % short at ss (row
   ``dcc_window_reach`` asks for 0.5 % past it). Three things added up. The
   buffer's own threshold mismatch moved the mid-scale duty by up to 2.4 %
   (1.07 % for one sigma at tt), of which the 32-fin first limiter against
   the slow shaped edge gave 0.85 %, the second limiter 0.37 %, the first
   CMOS inverters 0.40 % and the shaping pair 0.22 % (``ckbuf_dcc`` alone,
   one device shifted at a time, 1 ps step). The single inverter on each
   input passed part of the source edge on to the shaping pair, so code 56
   with -8 % input gave 1.89 % with a 10 ps edge and 1.41 % with a 25 ps
   edge. And the DAC's mid-scale lies between codes 31 and 32, so code 8
   was one LSB nearer to it than code 56. Three 16/12-fin inverters a side
   now square the input (code 57 with -8 % input moves by 0.05 % between
   the two edges), the limiters are 256 and 128 fins, the shaping pair 128
   fins and the first CMOS inverters 24/64 fins, which gives 0.51 % for one
   sigma, and the window is 6 to 57. The worst seed now reaches 1.22, 1.03
   and 1.68 % past the input at tt, ss and ff, and 0.88 % at ss with the
   wire loads doubled.

Wider limiters at the old current lost narrow pulses
   A 256-fin first limiter on 750 ohm at 600 uA and a 128-fin second
   limiter on 1.1 kohm loaded their own outputs with their drain
   capacitance. At ss, code 6 with 35 % input gave 25.7 % ck8, but ck8b
   never fell below 0.15 V and ck500 gave one edge. Each limiter now runs at
   1.2 mA, into 375 and 550 ohm, which keeps the swing and makes the
   outputs faster than the old 32-fin stages.

Faster limiters lowered the LSB at ss
   The old limiters widened the duty at ss more than at tt, and that had
   held the LSB up at ss. With the faster limiters ``ckbuf_step`` gave
   0.372, 0.375 and 0.426 % at tt, ss and ff. The tail now takes two thirds
   of its current from twelve copies of a thermometer unit and one third
   from the ``vb_dac`` mirror (a third and two thirds before), and the
   shaping capacitors are 820 fins, which gives 0.404, 0.421 and 0.421 %.

The ``dcc`` bench
-----------------

One stepped transient through the codes
   A code change took about 8 ns to settle (filtered control lines, and a
   unit current that follows its steering gate), about 1,000 CPU seconds a
   run. Each code now runs from its own operating point and only the input
   duty is stepped.

Drift after the operating point
   Runs started from the operating point drifted by 0.2 % of duty over 6 ns
   while the duty filter charged from ck8. The filter nodes start at the
   expected ck8 means.

Duty read over a moving edge
   The rising edge that ends a step moves with the next step's duty, which
   biased that period by 0.07 %. Duty is taken as high time over the source
   period.

First strobe and short strobes
   The first comparator strobe after the operating point gave a flip point
   3 mV off, and decisions read 0.15 ns after a 100 ps strobe did not
   resolve near balance. Each session starts with one strobe that sets the
   latch, and strobes are 0.25 ns wide and read 0.45 ns later.

Composition without the buffer's own mismatch
   A transfer composed from the unit weights alone missed the closed-loop
   search by 0.70 % (codes 47 and 52). Each seed's buffer offset and gain,
   from ``ckbuf_dcc`` alone at codes 16, 32 and 48, and weights taken
   relative to the input pair's current brought the agreement to 0.08 %.

Unit weights at the crossing
   Operating points with ck8_p at vdd/2 put the mismatched receiver
   inverters at a rail, and weight ratios came out 0.3 to 23. The weights
   are the mean of operating points with ck8_p high and low.

Operating points at ff
   Gmin stepping failed on the weight operating points at ff, and detector
   sessions lost their time step at a strobe after resuming. Source stepping
   alone is tried as well, and sessions fall back to shorter steps.

Detector decisions not converged at 10 ps
   The detector sessions ran at a 10 ps step, which under-resolves the
   StrongARM's regeneration: a flip point moved by up to 2.3 mV against
   5 ps and 2.5 ps, a 1 uV shift of the input moved one by 0.235 mV, and
   the residual moved by 0.1 to 0.2 % under changes that left the circuit
   alone. The sessions run at 5 ps (checked against 2.5 ps on four seeds at
   tt and two at ss) with trap and gear fallbacks at 2.5 ps; gear at 5 ps is
   not converged. The ss residual is 1.5025 % at 5 ps against 1.4886 % at
   10 ps.

First strobe decided differently
   A decision at the first strobe from the DC start shifts the flip point by
   2 to 3 mV, because the comparator carries state from one strobe to the
   next. Every session keeps one warm-up strobe; a second changed nothing.

Trim carry set the ss residual
   At ss, seed 5 trained to trim 8, whose open-input flip was -12.24 mV
   (0.92 % of duty), because the comparator's trim stepped by about 12 mV at
   its 7 to 8 carry under that seed's mismatch (trims 5 to 8 flipped at about
   +2, +1, -1 and -13 mV) against a nominal step of 2.6 mV. Larger filter
   capacitors or smaller filter resistors did not move the flip. The
   residual at ss was 1.5025 % against 1.5 %. The trim is now a thermometer
   of equal units (see Binary comparator trim stepped 12 mV at its carry).
   With the thermometer trim and the rebuilt clock buffer the ten seeds
   give a residual of 0.895 % at ss (0.992 % with the wire loads doubled)
   in the CI run of commit c1138bd, and no trim step reverses.

Trim changed 50 ps before the strobe
   The detector sessions change the trim lines 0.45 ns after a strobe, 50 ps
   before the next one. ``trim_decode`` needs 96 to 266 ps at ss with the
   wire loads doubled to bring every line within 5 % of its rail, so a
   decision after a trim change still saw the old trim. At seed 1, ss, the
   trim search with the short on ended at -8 where about 0 was due (1.0 mV
   across the shorted filter), and a later bisection found no flip between
   4.46 and 10.65 mV and stopped the bench. With the decoder's 188 devices
   in every detector deck and one strobe skipped after each trim change the
   run at ss took 574 CPU seconds. The detector sessions now drive the
   comparator's 30 enable lines from sources through 10 kohm, the
   resistance of a decoder line's two series devices, and the bench first
   holds ``trim_decode`` to the same thermometer levels at all 32 codes by
   its operating points, so a decoder that differs fails the bench. The
   closed-loop search, which keeps the decoder, lets the strobe after a
   trim change pass. The logic itself waits 8 ck500 cycles after a trim
   change.

First decision after a large trim change
   With the trim curves' end searches narrowed from 8 to 1.5 mV, seed 7 at tt
   decided 1 at trim -15 right after trim 0 with its input 0.7 mV below its
   flip point, and decided right from the next strobe on, so its bracket
   came out wrong and the trim reach moved by about 0.7 mV. The wide
   search had hidden it by starting far from the flip. The first strobe
   after a change of more than one enable line is now dropped. The
   detector sessions of the DCC search change the trim 50 ps before a
   strobe as well and keep every strobe; whether their first decision after
   a trim change carries the same error has not been measured.

Stepped runs found a different operating point by gmin stepping
   In the stepped deck dynamic gmin stepping failed in every CI run and,
   where it converged, landed on a different operating point from source
   stepping (nodes up to 0.18 V apart). Each code now finds its operating
   point once by source stepping with the sparse solver (KLU's source
   stepping failed at tt codes 0, 16 and 48), both edges start Newton from
   it under KLU, and a run that ends more than 1 mV away reruns with the
   earlier solver sets.

Closed-loop target stopped at its first comparator session
   ``bench/transistor_search.py`` used ``pwl`` for the strobe source without
   importing it since the stand-in moved into that module, so every
   comparator session of ``make dcc-closed-loop`` stopped on a NameError.
   The import is in place, and a test builds a session's deck.

Strobes grew with the logic in the loop
   The logic runs 66 times a seed, at every input of the grid at both edge
   limits. Taken in grid order, ends first and then the middles of the gaps,
   the runs needed 363 strobes at tt against 304 for the replayed search,
   and up to 52 a seed where the first trim alternates between two values
   with the input. The runs now follow the differences still undecided: the
   highest and lowest difference at code 32 right after the first run, then
   the run nearest the median of what one trim and short leave open. That
   gave 276 strobes at tt. Each strobe at a new difference opens its own
   session, so the seeds' part of the run still took 3 to 7 % more CPU time
   than with the replayed search.

Logic runs cost 40 ms each
   The bench top first made ck1 and ck500 from a ck2 source through two
   divider flops, and ran 640 decisions after lock. A finished run took
   40 ms of CPU time and the logic 29 s a corner. One loop for both clocks
   halves the simulation time, and 384 decisions, 12 tracking steps, still
   turn round twice with room for a walk of nine codes; the logic takes
   10 s a corner.

Verilator could not write into a missing build folder
   Built alone in a fresh clone, the bench top's recipe stopped with "Can't
   write file" because ``build/`` did not exist yet. The Verilator recipe
   makes its folder before it runs.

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

Dividers at the DCC end codes
   With 2 and 3-fin clock receivers at a fan-out of 3.4 the internal clock
   of a 20 % ck8 peaked at 0.54 V at ss, the slave never flipped and ``div2``
   stopped. The receivers are 4 and 6 fins, and ``div2`` divides from 18 to
   84 % ck8 duty at ss.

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

Stand-in search decided before the filter settled
   Deciding 1.5 ns after each code change, with the filter's slow pole at 3
   to 4 ns and ck8 on an ideal 60 fF, left up to 2.9 % of duty error at the
   far end. The search now keeps one ngspice session per code and short,
   runs the filter to its settled difference and strobes the comparator
   there, with ck8 on its real loads. On the way a ``.meas`` average over a
   window of part periods read the clock ripple as a difference, and a
   filter started at mid-supply took longer to settle than one started at
   its guessed level.

Failed solver sets ahead of the one that converged
   With the drawn clock buffer the guided solver sets failed at ff, -8 %,
   after about 45, 75 and 35 s before gmin stepping on the 1 nS shunt ran
   (379 CPU seconds for the transient). Gmin stepping then led the list,
   but in every lane run of the CI run of ff5353a it failed before source
   stepping converged, about 7 CPU s a run. The lane's first set now goes
   straight to source stepping (15 s of operating point against 22 s at tt,
   nodes within 17 uV), and the earlier sets follow as fallbacks.

Operating point at inputs outside CI
   The DCC table's first run, part of the lane's training, found no operating
   point under any of its solver sets at -4, +1, +5 and +7 % input at ff and
   at +2 % at tt, with either wire setting; CI had only run -8, 0 and +8 %.
   The run held the duty filter's four nodes by ``.ic`` at the input's means
   through the operating point, so each input set ngspice a different DC
   problem while the circuit's own state in reset is the same at every input.
   That problem converges only narrowly at ff. KLU reports singular pivots at
   ``ck8`` and at device-internal nodes (the thermal node of the calibration
   short ``Nshort_n``, the drain nodes of the clock buffer's MOS capacitors),
   and gmin and source stepping then end with a time step too small at the
   bias replica. A 0.1 mV change of one held node (+8 % at ff), or another
   value of the reference resistor, turned a failure into a pass and back, and
   holding the final stage's latches at a line of zeros only moved the
   failures to other inputs. The first run now holds the filter at mid-rail
   through the operating point, as the lane does, so the DC problem is the
   same at every input and CI's own runs prove it. The filter then charges to
   the input's means in the run, which moved the ck8 duty at mid-scale by at
   most 0.02 % at the inputs that converged both ways. With the reference resistor
   varied, one of eight variants of that DC problem at ff still failed, so a
   later change of the circuit can break it at every input at once, where CI
   sees it.

A 100 nS shunt lowered the eye
   A shunt of 100 nS on every node made the ff operating point converge but
   pulled the far-end eye down. Source stepping with a 200 nS shunt serves
   only as a guide to the operating point, and the transient runs with the
   1 Gohm shunt.

Logic
-----

Reset lost in a two-state simulator
   The reset synchronisers were cleared while ``rst_n`` was low and shifted
   ones in. Verilator starts every flop at zero, so the internal resets
   started low and never fell, and the flops kept zero instead of their
   reset values until the first clock edge. ``dcc_code`` read 0, outside the
   table, and the model stopped on the missing entry at 125 ps. The
   Icarus reset test starts from unknown values and passed. The
   synchronisers are now set to ones while ``rst_n`` is low and shift zeros
   in, so the internal resets fall on every assertion.

Strobes raced a code change
   The wait before each strobe was set by the block that asked for it, and
   only for a code or trim that it had changed itself. A change made
   elsewhere started no wait, so a strobe could decide on a duty filter
   that was still settling. Two such changes are an override code written
   by the host during a search and an override set and cleared while a
   tracking decision was pending. The strobe block now watches the applied
   code, ``cal_short`` and ``cmp_trim`` itself and holds every strobe until
   64 cycles after a change of the code or the short and 8 after a trim
   change. The ``timeouts`` case of the logic bench moves an override code
   every 32 cycles and expects no strobe.

PRBS checker passed a dead line
   The checker locked on the first 7 or 31 received bits, whatever they
   were. A line that never toggled seeded it with zeros, from which the
   recursion predicts zeros, so every bit was counted with no error. The
   checker now locks only on a seed that is not all zero, and the
   ``host_words`` case fails when it has not locked.

Measurements
------------

Eye errors counted where the eye opened widest
   With ISI a closed eye can open widest at a phase where half the bits are
   wrong, and the errors were counted there. They are now counted at the
   phase with the fewest wrong decisions per sample, as a receiver would
   sample, and tests flip, shift, invert and cut the records.

Raw files cut inside a point
   A raw file cut in the middle of a point was read as a shorter run. The
   reader now compares the point count with its header and fails.

Model
-----

Reset never applied in a two-state simulator
   The model bench held ``rst_n`` low from time 0. Verilator starts every
   variable at zero, so ``rst_n`` never fell. The logic's clocks stand still
   while the dividers are in reset, so the logic's flops saw neither an edge
   of ``rst_n`` nor a clock edge and kept the simulator's zero state instead
   of their reset values. The bench now drives ``rst_n`` high at time 0 and
   low 10 ps later, and the model's checks start only after a reset has been
   applied and released.

Endless run when ck500 stops
   A ck8 duty outside ``div_min_duty_pct`` to ``div_max_duty_pct`` holds the
   first divider, so ck500 stops. Every wait of the bench on ``word_clk``
   then never returns, the lock time-out included, because it counts ck500
   cycles, and the run could go on for ever on ck8 events alone. The bench
   now counts ck8 rising edges since the last ``word_clk`` rising edge and
   stops with a failure after 64. A test raises ``div_min_duty_pct`` above
   the trained duty and expects that stop.

Slow eye arithmetic
   The eye sums the steps of the earlier bits at 256 phases of every bit,
   and under Icarus Verilog the FFE sweep's sixteen 2,048-bit eyes were far
   too slow. The model is built with Verilator, and a bit older than the
   step's last sample adds only its settled value, so each sample sums about
   20 bits. The default long run of 100,000 bits at tt and -8 % took 7.5 s.

Comparator session lost its time step
   With the trapezoidal method, and with gear at 20 ps, the comparator's
   session stopped at strobe edges near the flip point ("Timestep too small"
   on the input node). It now runs gear at 4 ps, and a failed session
   reopens under the next solver set and strobes the decision again. At
   10 ps the decisions at ff were inconsistent (+2 mV called low, -2 mV
   called high); at 4 ps they agree.

Comparator inputs not settled between strobes
   The comparator's session changed its inputs 0.3 ns after a strobe and
   strobed again 0.95 ns later, through 500 ohm and 480 fF (0.24 ns), so
   after the bisection's larger jumps an input arrived up to 1.2 mV (tt) and
   1.5 mV (ff) from its level. Most of the hysteresis of about 2 mV seen at
   ff was the latch's memory (a flip point of +1.69 mV after a 0 and
   -1.69 mV after a 1), and these errors came on top. The sources now drop
   to 10 ohm while the inputs move and return to 500 ohm 0.2 ns before the
   strobe, and each decision checks that its inputs arrived within 10 uV.

DAC time constant depended on the fit window
   A first-order fit of the ck8 duty after a code step gave 2.2 or 3.0 ns,
   because the steering pairs switch late and fast as the filtered lines
   cross. ``dcc_tau_ns`` is the time to 63 % of the duty's move instead,
   1.96 ns at tt.

Divider sweep too costly
   A sweep of the input duty in 1 % steps at a 1 ps time step took 154 CPU s,
   and 8 % duty with 10 ps edges gave a clock source whose times did not
   increase. The sweep now takes 4 % steps far from the limit and 1 % steps
   near it, two periods each, at a 6 ps step (15 to 24 CPU s), which gives
   the same limits as 3 ps at every corner.

Shorted filter carried an offset
   About 0.1 mV across the shorted filter outputs did not follow the duty,
   so a ratio of levels misread ``short_ratio``. It is the ratio of the step
   in the difference, after less before, with and without the short.

Step amplitude moved with the time in the run
   The step run's operating point left the final stage's holding latches and
   muxes balanced at 0.531 V on both outputs, so the driver started with both
   halves on and its replica sense node 83 mV low (0.158 V against 0.241 V),
   still drifting 9 ns later, and the code-0 steps read 11 to 17 mV high. At
   tt and +8 % the logic then chose FFE code 5 where 4 gives the wider eye.
   An initial condition now starts every n output of those latches and muxes
   at vdd, a line of zeros, and the sense node moves 2 mV in 7 ns, so four
   leading bits replace 24. The lane's transient starts from the same kind of
   operating point.

Chained table runs assumed the DAC's decoding
   Each chained run of the DCC table set the DAC's control lines by initial
   condition to the levels that the code should give. With the ``dcc3`` and
   ``dcc4`` pins of ``ckbuf_dcc`` swapped on purpose the model still trained
   to a residual of 0.27 % at tt, because the 1.6 ns filters held the
   assumed levels through the short run. The control lines, their filters and
   the decoder are now left to the operating point, which sets them from the
   code through the circuit as wired.

Model's ck8 duty compared as a tracking mean
   The lane first compared the model's ck8 duty averaged over tracking, where
   the code alternates between two neighbours, with the transistor lane held
   at one code. At tt and -8 % that left 0.217 % against the 0.3 % row,
   half an LSB of it from the alternation. The lane now compares the table's
   entry at the trained code, measured with the real ck8 loads, and prints
   the tracking mean beside it.

Model build in every run
   Each model and logic bench run first built its own Verilator binary, 45
   to 55 CPU s, in about twenty runs of CI. ``make all`` now builds the two
   binaries once from the committed sources, each bench checks that its
   binary is newer than every source and stops otherwise, and each planted
   fault that patches a source rebuilds in its copy.

Code-15 step measured after the enables switched
   The step run held code 0, then raised the 15 post enables in the run and
   measured code 15 after 18 bits. At ss the model's eye then read 8.7 %
   above the lane's, because the driver's replica loop was still settling
   from the switch. Codes 0 and 15 now run apart, side by side, each with its
   enables held from the start, and the model's eye at ss and +8 % came to
   245.9 mV against 232.2 mV on transistors (5.9 %). The two runs also halve
   the step's share of the model bench's wall time.

Simulation cost
---------------

Decks ran on the sparse solver
   ngspice here uses KLU only when a deck asks for it. With ``.option klu``
   a chained DCC table entry took 6.6 CPU s against 13.5 and the step run
   about 15 % less, with the same figures. KLU's source stepping fails on
   some decks where the sparse solver converges (the lane, the ``dcc``
   bench's stepped runs), so there the operating point is found first with
   the sparse solver.

Chained table runs without an operating point
   Each DCC table entry that the model asks for is a 250 ps run of the
   clock path with its ck8 loads and the detector, chained from the last
   entry's node voltages, about 4.8 CPU seconds. Started with ``uic`` from
   the same node voltages, which skips the operating point, it took
   3.3 CPU seconds, but the devices' internal nodes started from zero and
   the ck8 duty read 41.49 % against 49.88 % (tt, -8 % input, code 52), so
   the operating point stays.

Final stage aborted at a 10 ps step
   At ff the final-stage bench stopped 50 ps after its operating point with
   "timestep too small" at ``iref`` when its maximum step was raised to
   10 ps, while tt and ss ran. It runs at 8 ps, against 3 ps before, with
   every figure within 0.8 mV.

FFE tail as a DC sweep
   A DC sweep with one point per code lost the bias loop's operating point
   at the first enabled unit at tt, under both gmin and source stepping. The
   tail stays a transient, now at a 3 ns maximum step.

FFE de-emphasis and the time step
   A 6 ps step raised every code's de-emphasis by about 0.014 dB against
   3 ps, more than half of the 0.024 dB left at ff for code 0, so that run
   keeps its 3 ps step.

End codes at a 5 ps step
   A 5 ps step on the end-code capture moved the ck8 duty at ff, code 0 and
   -15 % from 8.95 to 11.11 % and at code 63 and +15 % from 82.79 to 81.60 %,
   where ck8's pulses are about 11 ps wide, and at ss it changed how ck8
   stops. The bench stays at 4 ps; the clock-path bench, whose pulses are
   wider, runs at 5 ps.

Source stepping first on the clock path's operating point
   Source stepping, which finds the capture deck's operating point in about
   11 s at ff against 115 s through plain Newton and gmin stepping, failed on
   the clock path's own deck at ss with code 63 and +8 %, and the fallback
   then took 167 s. That deck keeps gmin stepping first.

Lane started away from its trained state
   The lane's operating point left the duty filter at the rails and the
   final stage's latches balanced. The filter (about 7.5 ns) charged through
   the measured window and loaded ck8 unevenly, so the lane's ck8 duty rose
   by 0.06 to 0.15 % inside the window in every CI run, and the driver's
   replica loop drifted as in the step run. An initial condition now starts
   the filter at mid-rail and the final stage holding a line of zeros, the
   state that training leaves. At ss, +8 % with the wire loads doubled the
   ck8 duty error went from -0.141 to 0.054 % with the filter alone.

Far-end duty and the lane's time step
   At tt and -8 % a 3.5 and a 4 ps step moved the far-end duty error by
   -0.34 and -0.30 % against 3 ps. After each corner of the clock source the
   simulator restarts with very short steps, so the ck8 rise is finely
   resolved and the fall is not. The lane stays at 3 ps.

Link budget
-----------

Eye height above the budget at ss
   The link budget first left out the driver's own output capacitance and
   gave 215 mV at ss. The ``driver_output`` bench gives 43 to 44 fF on each
   output, which is now in the near end of the link budget.

Channel ladder resonance
   With 12 lossy sections the lumped losses resonated near 20 GHz and left
   1.7 dB of error there. With 16 sections the resonance is at 27 GHz.

Logic flow
----------

Register clocks left on the ck500 port
   ``word_clk`` is ck500 passed straight through. The flow's port buffer on
   ``word_clk`` sat on the ck500 net, so the tree builder took that net as
   already buffered and skipped it. About 280 registers were then driven by
   the input port itself, hold misses after the tree reached 720 ps, and the
   hold repair stopped at its buffer limit. Only the inputs get port
   buffers now (``BUFFER_PORTS_ARGS = -inputs``).

Flow stopped under make test
   The flow passed when run alone and stopped at once in CI with no rule
   for the floorplan's constraint file. ``make test`` runs the sign-off
   under ``make -j3``, whose job server reached the flow's own make through
   ``MAKEFLAGS``, so the flow's steps ran side by side. The bench now starts
   the flow without the parent make's variables.

Planted flow fault gave no figure
   A core too small for the cells stopped placement, so the bench exited
   without a figure, and the sign-off counts a row with no figure as an
   error, not as a fault caught. The bench now times the logic once the
   tree is built and routes only when that meets timing, printing the
   figures after the tree when it misses. The planted fault leaves out the
   post-tree step, which a slack row catches before routing.

Tree builder delayed the d8 selects
   The d8 muxes and the latch enable gate take ck1 as data, and the tree
   builder balanced them against the ck1 registers with seven delay buffers
   in series, which put d8 190 ps past its window at ss. The
   ``-delay_buffer_derate`` option did not stop it. The delay buffers are
   taken out of the netlist after the tree is built, before the timing
   repair.

Latch mux paths timed against the wrong edge
   The output budget of d8 timed the latch opening and the ``half[7:0]``
   change on ck1 rising as if they moved d8, which they cannot while the
   mux shows the other input, and left setup misses of 10 to 69 ps at ss.
   Only the select moves d8, so the paths from ``late`` and ``half`` to d8
   are false paths, and the latch's own setup and hold are timed at its
   closing edge.

d8 ahead of its window at ff
   d8 changes 74 to 105 ps after ck1 at ff, 99 to 130 ps after ck2, against
   150 to 350 ps. The select path from ck1 through the clock tree is about
   twice as slow at ss, where d8 changes 149 to 212 ps after ck1, so delay
   added for ff would carry ss past the window. The notes below record what
   was tried in the flow. The window itself was then measured on the tree,
   which made no error with every line changing 13 ps after ck2 at ss and
   50 ps at ff (``make d8-window``), so its early end is now 60 ps, and d8
   at ff meets it.

Hold repair skipped the d8 ports
   On the placed logic after the tree is built, ``repair_timing -hold``
   reports no hold violation although ``d8[0]`` has -58 ps of hold slack at
   ff. ck1 reaches d8 through the mux select as a clock, so the timer gives
   the arrival as clock network delay and takes the d8 ports for clock pins,
   and the hold repair leaves clock pins alone. Its own guard would refuse
   the bits anyway, because it pads only where the setup slack exceeds the
   missing hold slack plus both margins (79 ps against 58 ps and 40 ps of
   margin for ``d8[0]``). Not fixed.

Delay cells between the d8 muxes and their ports
   Buffers inserted on each d8 net after the tree is built add 2.1 to 2.9
   times as much delay at ss as at ff. Three BUFx2 and a BUFx6f add 32 ps at
   ff and 77 ps at ss, an HB4xp67 and a BUFx6f add 40 ps and 116 ps, and
   chains of two to six inverters add 2.8 to 4.3 times their ff delay at ss.
   The earliest bit lacks 58 ps at ff and has 79 ps of setup slack at ss,
   so its padding may grow by at most 1.36 times from ff to ss, and the
   padded bits changed 2.6 times as late at ss as at ff. No padding
   was kept.

d8 window against the kit's corner ratio
   With the jitter and the derate counted, d8 must change no earlier than
   135 ps after ck1 at ff and no later than 283 ps at ss, so the path may be
   at most 2.10 times slower at ss. On the routed logic the earliest change
   of each bit at ff and its latest at ss are 2.60 to 2.65 times apart
   (74.2 and 196.8 ps for ``d8[6]``). Before routing the earliest change at
   ff runs from ck1 rising into the AO21's A1 input and the latest at ss
   from ck1 falling through the NOR2 into its B input, and the ck1 tree
   alone, from the port to its leaf buffers, is 2.25 times slower at ss
   rising and 2.42 falling. The bits differ by no more than 8 ps at ff and
   16 ps at ss, so placing the ports, the muxes and the ck1 pin together
   was not run. An RTL retiming of d8 was not run either,
   because a change timed from ck1 still passes through the kit's cells. In
   a chain the ss slews are about twice those at ff, and the Liberty tables
   then give an INVx2 or a BUFx2 2.1 to 2.3 times the ff delay at ss, 2.3 to
   2.5 times with the derate, which is above the window's 2.10. The window's
   early end of 150 ps was a plan figure that no bench had probed. The tree
   takes d8 much earlier, so the early end moved to 60 ps (see d8 ahead of
   its window at ff above).
