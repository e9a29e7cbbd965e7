# tx16

tx16 is a 16 Gb/s NRZ current-mode serialiser transmitter for the host-side
chip of an optical module. It takes a 32-bit word on a 500 MHz word clock and
drives the laser driver's CML input through an organic package trace and
module flex. It is a pre-layout design on the ASAP7 predictive low-threshold
FinFETs (`nmos_lvt`, `pmos_lvt`) at 0.7 V ±5 % from 0 to 100 °C. The data path
is a CMOS 8:2 tree of latch-based 2:1 muxes followed by a half-rate CML 2:1 mux
clocked at 8 GHz. Duty-cycle correction (DCC) of the half-rate clock, closed by
a duty detector and a StrongARM comparator, sets this design apart: a half-rate
mux turns any duty error of its clock straight into unequal even and odd bits.

```
d8[7:0] 8 x 2 Gb/s --> tree8to2 (latch_mux2 @ck2, @ck4) --> odd, even 8 Gb/s
odd, even --> cmos2cml --> cml_latch L/H(/L) --> cml_mux2 main --> predriver --> driver main pair
                                   one UI later --> cml_mux2 post --> predriver --> driver post pair
driver --> txp/txn pads --> channel (coupled RLGC, -5 dB at 8 GHz) --> pads --> 100 ohm receiver
ck8_p/n --> ckbuf_dcc (6-bit DAC) --> ck8 --> div2 x 4 --> ck4, ck2, ck1, ck500
ck8 --> duty_filter --> strongarm (trim_decode: 5-bit code to 15 units a side) --> cmp_out
iref --> bias --> vb_cml, vb_drv, vb_dac
```

## Results

tx16 is not released. `signoff run signoff/tx16.toml --release` was run once,
on a clean clone of commit 0c2d803 after `make all`, and ended SIGNOFF FAIL:
a release admits no open item, and the seven end-code items at ss with the
wire loads doubled were open (154 of the 161 items of its rows passed, and
6 of 6 planted faults were caught).

The figures below are from one run of `.ci/run` (its `signoff run
signoff/tx16.toml`) on a clean clone of commit 19265f5, which ended
SIGNOFF OPEN with 154 of the 161 items of its rows passed and 6 of 6 planted
faults caught; the seven items
left are end-code rows at ss with the wire loads doubled, which stand in
`signoff/pending`. It took 1,831 s of wall time on eight cores (1,574 s
for the rows, 219 s for the planted faults) and 13,415 CPU seconds (user and
system), 31 s over CI's aim of 30 minutes; the same run on 5dee109, whose
changes after 19265f5 are documents only, took 1,735 s. That item stands in
`signoff/pending`. Each figure says whether it comes from the schematic
(transistor-level ngspice with estimated wire loads), from the real-number
model or from the routed logic, and names the bench that made it. Every row
with its worst figure is in the datasheet, `doc/datasheet.rst`, under
Results, and the move of every margin with the wire loads doubled under
Doubled wire loads.

The lane bench `lane` first measures the model's parameters on transistors
at its corner, trains the real logic `tx16_logic` on the model at its input
duty error, and takes the logic's DCC code, comparator trim and FFE code.
It then runs the whole transistor lane with those codes and with `d8` from a
recording of the logic's own serialiser in PRBS7 mode, through the pads, the
channel and the receiver, at a clock source duty error of -8 % and +8 %. The
transient starts from the state that training leaves, with the duty filter
at mid-rail and the final stage holding a line of zeros. No noise is
simulated, so the bit counts prove no low error rate.

| Lane figure | Source | tt, -8 % | tt, +8 % | ss, -8 % | ss, +8 % | ff, -8 % | ff, +8 % | Limit |
|---|---|---|---|---|---|---|---|---|
| bit errors | schematic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | schematic | 128 | 128 | 128 | 128 | 128 | 128 | at least 127 |
| eye height at the far-end pad (mV) | schematic | 243.1 | 243.1 | 231.4 | 231.4 | 239.5 | 239.6 | at least 100 |
| eye width at the far-end pad (UI) | schematic | 0.938 | 0.936 | 0.922 | 0.921 | 0.947 | 0.952 | at least 0.55 |
| far-end duty error (%) | schematic | -0.23 | 0.22 | 0.10 | 0.40 | 0.18 | -0.16 | within 1.5 |
| ck8 duty error at the trained code (%) | schematic | -0.12 | 0.07 | 0.24 | 0.26 | 0.15 | -0.08 | |
| energy (pJ/bit) | schematic | 1.004 | 1.004 | 0.854 | 0.855 | 1.188 | 1.188 | at most 2.0 at tt |
| eye height, same codes and PRBS7 (mV) | model | 250.7 | 250.7 | 245.7 | 245.7 | 241.9 | 241.7 | |
| eye width, same codes and PRBS7 (UI) | model | 0.953 | 0.953 | 0.943 | 0.942 | 0.957 | 0.955 | |
| model against schematic, eye height (%) | both | 3.1 | 3.1 | 6.2 | 6.2 | 1.0 | 0.9 | at most 20 |
| model against schematic, eye width (%) | both | 1.6 | 1.9 | 2.3 | 2.3 | 1.0 | 0.4 | at most 20 |
| model's ck8 duty at the trained code against the lane's (%) | both | 0.00 | 0.00 | 0.04 | 0.03 | 0.06 | 0.07 | at most 0.3 |
| FFE code, chosen on the model | model | 5 | 5 | 6 | 6 | 4 | 4 | |
| DCC code, trained by the logic | model | 52 | 11 | 53 | 11 | 51 | 12 | |
| comparator trim, trained by the logic | model | 1 | 1 | 1 | 1 | 1 | 1 | |

With every wire load doubled the lane runs error-free at every corner and
input and the logic trains to the same codes:

| Lane figure, wire loads doubled | Source | tt, -8 % | tt, +8 % | ss, -8 % | ss, +8 % | ff, -8 % | ff, +8 % | Limit |
|---|---|---|---|---|---|---|---|---|
| bit errors in 128 bits | schematic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height (mV) | schematic | 242.9 | 243.1 | 231.3 | 231.2 | 239.5 | 239.5 | at least 100 |
| eye width (UI) | schematic | 0.938 | 0.938 | 0.919 | 0.919 | 0.951 | 0.952 | at least 0.55 |
| far-end duty error (%) | schematic | -0.07 | 0.09 | 0.12 | 0.49 | 0.03 | -0.04 | within 1.5 |
| energy (pJ/bit) | schematic | 1.006 | 1.006 | 0.857 | 0.857 | 1.190 | 1.190 | at most 2.0 at tt |
| model against schematic, eye height (%) | both | 3.2 | 3.1 | 6.1 | 6.1 | 1.0 | 0.9 | at most 20 |
| model against schematic, eye width (%) | both | 1.5 | 1.5 | 2.6 | 2.4 | 0.6 | 0.4 | at most 20 |
| model's ck8 duty against the lane's (%) | both | 0.04 | 0.06 | 0.01 | 0.07 | 0.04 | 0.17 | at most 0.3 |

At ss the model's eye reads about 6 % above the transistors', well inside
the 20 % of the agreement rows; once the lane started from its trained
state the transistor eye at ss fell by about 15 mV, and what is left of the
difference has not been traced. The lane's run cost 319 to 374 CPU seconds
(transient and block runs with training together), against a budget of 250.
`plots/eye_worst.png` is the far-end eye of the lane run with the least eye
height of that CI run, and `plots/training_tt.png` a training trace of the
model at tt and -8 % on the tt table of `tests/cases/model_tt.params`.

The model bench `model` measures the same parameters at each corner, trains
the logic at -8, 0 and +8 % input duty error, chooses the FFE code on the
model and runs 100,032 bits of PRBS31. Its figures are model estimates, the
worst over the three inputs; the 1e-12 eye width assumes 0.3 ps rms of
random jitter and 2 ps of other deterministic jitter besides what the model
computes. A run took 210 to 269 CPU seconds against a budget of 150.

| Model bench figure | tt | tt, wire 2 | ss | ss, wire 2 | ff | ff, wire 2 | Limit |
|---|---|---|---|---|---|---|---|
| eye height at the far-end pad (mV) | 244.1 | 244.2 | 238.7 | 238.2 | 232.2 | 232.3 | at least 100 |
| eye width at the far-end pad (UI) | 0.933 | 0.933 | 0.926 | 0.925 | 0.933 | 0.935 | at least 0.55 |
| ck8 duty error after training (%) | 0.38 | 0.35 | 0.32 | 0.59 | 0.59 | 0.53 | at most 1.5 |
| PRBS31 errors in 100,032 bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| DCC lock time from reset (us) | 2.96 | 2.96 | 2.96 | 2.96 | 2.96 | 2.96 | at most 20 (stretch) |
| eye width at 1e-12, estimate (UI) | 0.834 | 0.833 | 0.827 | 0.826 | 0.834 | 0.835 | at least 0.55 (stretch) |

The `dcc` bench runs `tx16_logic` itself on ten fixed mismatch seeds. The
logic trains at every input duty error from -8 to +8 % in 0.5 % steps at both
limits of the clock source edge, and every comparator decision near its flip
point is a transistor session of the seed's filter and comparator at a 5 ps
step. The residual is the largest ck8 duty error over the codes that the
logic applies after lock. The bench also bisects every seed's comparator at
all 31 trims and measures its memory (the flip point after a 0 against after
a 1), and it holds the code window's reach. The figures are from the
schematic.

| dcc bench figure | tt | tt, wire 2 | ss | ss, wire 2 | ff | ff, wire 2 | Limit |
|---|---|---|---|---|---|---|---|
| residual duty error (%) | 0.785 | 0.859 | 0.895 | 0.992 | 0.763 | 0.758 | at most 1.5 |
| runs of the logic with a range flag | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| DAC span, smaller direction (%) | 13.36 | 13.12 | 13.18 | 13.14 | 14.04 | 14.19 | at least 10 |
| code window's reach past the input (%) | 1.22 | 1.24 | 1.03 | 0.88 | 1.68 | 1.83 | at least 0.5 |
| trim steps that reverse, ten seeds | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| largest trim step over the nominal step | 1.51 | 1.50 | 1.47 | 1.47 | 1.57 | 1.56 | at most 2 |
| comparator memory (mV) | 0.023 | 0.023 | 0.023 | 0.023 | 0.023 | 0.023 | at most 0.5 |
| nominal trim step (mV) | 2.17 | 2.07 | 1.96 | 1.85 | 2.72 | 2.63 | |

The memory figure is the bisection's resolution, brackets 0.045 mV wide; the
comparator with its earlier NAND latch on `op` and `on` gave 1.3 to 3.4 mV.
The closed-loop check (`make dcc-closed-loop`, seed 1, ss, -8 %) settles one
code away from the bench's run of that seed, 0.424 % apart against the
0.2 % it is meant to hold; that item stands in `signoff/pending`.

The logic's flow bench `flow` takes `tx16_logic` through the stock OpenROAD
flow on asap7 and times the routed logic one corner at a time with a 5 %
derate: a worst setup slack of 70.7 ps at the slow corner and
178.3 ps at the fast, a worst hold slack of 45.9 and 21.1 ps, no violation
left by the router and a measured derate of 5.00 %, on 2,325 cells in a
core of 584 um². The run took 663 CPU seconds on two threads. These figures are from the routed logic. `d8` must
change 60 to 350 ps after ck2 rising; the tree made no error with `d8`
changing as early as 13 ps after ck2 at ss and as late as 395 ps at ff
(`make d8-window`), and the early end of 150 ps that was first planned
could not be met by the kit's cells at both corners.

The logic bench `logic` passes all 14 of its cases on the model with the tt
table of `tests/cases/model_tt.params`, and its reset test in Icarus finds
no unknown bit among the 53 output bits of `tx16_logic`. Six planted faults
come with their parts, and each fails its row: two swapped DAC pins in
`ckbuf_dcc` leave the model's residual at 2.29 to 2.59 % over tt, ss and ff
(`model_dcc_residual`, limit 1.5 %), a post unit on the wrong enable leaves
no monotonic de-emphasis step (`deemph_steps`), a tracking code that wraps
and a skipped second trim fail 4 and 1 cases (`logic_failures`), a
register without reset leaves 19 output bits unknown
(`logic_reset_unknowns`), and the flow's post-tree step left out gives a
slow setup slack of -184.1 ps once the clock tree is built, before routing
(`flow_setup_slow`, 123 s).

The block benches, the logic's registers and sequence, the logic's
implementation, the model's equations and parameters, the link budget and
the ports are in the datasheet.

What is not met stands in `signoff/pending`, each with its best figure:
the end-code rows at ss with the wire loads doubled and 15 % input at
codes 0 and 63 (codes that the logic never applies), the DAC's LSB and
31/32 jump at ff with high resistors (a crossed corner outside CI), the CPU
time of the lane and the model bench against their budgets, CI's CPU and
wall time against its aim, and the closed-loop DCC check.

## Use

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem,
Verilator 5, Icarus Verilog, Yosys with `read_slang`, OpenROAD with the
OpenROAD flow scripts and their asap7 platform in `$FLOW_HOME`, KLayout's
Python module (for the routed logic's picture), Python 3.11 and `signoff`,
the project's sign-off tool. `signoff run` ends in one verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list `signoff/pending`, which CI prints.

Run the whole transistor lane at the typical corner and print its figures:

    make lane

Pass the tests (the build, then the project's own pytest tests, the logic's
lint and synthesis and `signoff run` on every configuration in `signoff/`):

    make test

`make all` writes the leaf-cell netlists from the xschem schematics into
`build/cells/`, the channel netlist and its Touchstone file, and the
Verilator binaries of the model bench, the logic bench and the dcc bench into
`build/model/`, `build/logic/` and `build/dcc/`; the benches use these
binaries and stop if one is older than its sources. `make rtl-check` lints and synthesises the
logic, and `make logic` runs the logic bench by hand. `make flow` takes the
logic through the stock OpenROAD flow on asap7 and times it, and `make
flow-image` draws the routed logic. `make datasheet RUN=<folder>` redraws every
committed plot and writes the datasheet's generated tables from one sign-off
run (by default `build/signoff/tx16`, the last `make test`), and `make
margins` writes the tables alone. `make dcc-closed-loop` runs the logic on one seed's
transistor clock path and detector at ss, `make training-sweep` makes the
lane's block runs and training at every input duty error from -8 to +8 % in
1 % steps at ss, tt and ff, `make reset-release` sweeps the release of
`rst_n` over one ck8 period on the transistor clock path and tree at ss and
ff, `make d8-window` launches `d8` early and late into the transistor tree at
ss and ff, and `make crossed` runs each block's shortest bench at the crossed
corners; none of these is part of CI.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/cells/` | the 12 leaf cells, one schematic each |
| `xschem/symbols/` | the project's `nmos_lvt` and `pmos_lvt` symbols |
| `spice/` | the levels above the leaf cells: `tree8to2`, `clockpath`, `finalstage`, `dccsense`, `tx16_analog` |
| `rtl/` | the synthesisable logic, `tx16_logic` and its blocks |
| `model/` | the real-number model `tx16_model` around `tx16_logic` |
| `bench/` | the command benches of `signoff/tx16.toml` and the SystemVerilog tops of the model and logic benches |
| `tx16/` | netlister, channel and receiver models, link budget, block measurements for the model, measurements, plots |
| `tests/` | pytest tests of the project's own code, the planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | datasheet, design review, design failures |
| `flow/` | the logic's OpenROAD flow: configuration, constraints and the flow's own Tcl steps |
| `plots/` | channel loss, bathtub, far-end eye at the run's least eye height, the model's training trace, the margin scan across wire settings and the routed logic, drawn by `tx16/channel.py`, `tx16/linkbudget.py`, `tx16/plots.py`, `tx16/margins.py` and `tx16/layout_image.py` (`make datasheet`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
