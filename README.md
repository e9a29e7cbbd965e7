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
ck8 --> duty_filter --> strongarm (5-bit trim) --> cmp_out
iref --> bias --> vb_cml, vb_drv, vb_dac
```

## Results

Every figure below comes from the schematic (transistor-level ngspice with
estimated wire loads), from one run of `.ci/run` (its `signoff run
signoff/tx16.toml`) on a clean clone of commit 8fd4b93. The lane bench `lane`
runs the whole transistor lane with PRBS7 through the pads, the channel and
the receiver, at a clock source duty error of -8 % and +8 %. Until the logic
exists, the DCC code and the comparator trim used by the lane come from a
stand-in search that the lane bench runs on the transistor clock buffer,
detector and comparator in the sequencer's order. No figure here comes from
the real-number model, which is not built yet, and no noise is simulated, so
the bit counts prove no low error rate.

| Lane figure | tt, -8 % | tt, +8 % | ss, -8 % | ss, +8 % | ff, -8 % | ff, +8 % | Limit |
|---|---|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | 140 | 140 | 140 | 140 | 140 | 140 | at least 127 |
| eye height at the far-end pad (mV) | 239.9 | 239.7 | 237.8 | 237.8 | 222.7 | 222.9 | at least 100 |
| eye width at the far-end pad (UI) | 0.935 | 0.940 | 0.921 | 0.927 | 0.952 | 0.946 | at least 0.55 |
| far-end duty error (%) | 0.19 | -0.34 | -0.40 | -0.13 | -0.23 | 0.19 | within 1.5 |
| corrected ck8 duty error (%) | 0.22 | -0.36 | -0.29 | -0.05 | -0.23 | 0.17 | |
| energy (pJ/bit) | 0.937 | 0.937 | 0.815 | 0.815 | 1.101 | 1.101 | at most 2.0 at tt |
| FFE code, from the link budget | 6 | 6 | 7 | 7 | 6 | 6 | |
| DCC code, stand-in search | 53 | 10 | 51 | 12 | 50 | 13 | |
| comparator trim, stand-in search | 0 | 1 | 1 | 0 | 0 | 0 | |
| CPU seconds, lane transient | 248 | 251 | 261 | 245 | 264 | 268 | budget 250 |
| CPU seconds, stand-in search | 203 | 210 | 171 | 176 | 202 | 199 | budget 100 |

With every wire load doubled the lane also runs error-free at every corner:
the eye height moves by less than 0.3 mV, the width by at most 0.003 UI and
the far-end duty error by at most 0.1 %, and the search finds the same DCC
codes. The CPU seconds were read with the runs of CI sharing eight cores;
every run's operating point converged with the first solver set. The whole
CI took 1781 s of wall time. `plots/eye_tt.png` is the tt, -8 % far-end eye
and `plots/search_tt.png` the search trace of the same run.

The block benches, the link budget and the ports are in the datasheet,
`doc/datasheet.rst`.

What is not met or not built yet stands in `signoff/pending`: the
real-number model, the logic and its flow, the planted faults that need them,
the end codes at ss with a 15 % input duty error, where ck8 stops, the lane's
CPU time, and what missed at the crossed corners outside CI (the DAC step, the
31/32 jump and the DCC residual at some of them).

## Use

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem,
Verilator 5, Icarus Verilog, Yosys with `read_slang`, Python 3.11 and
`signoff`, the project's sign-off tool. `signoff run` ends in one verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list `signoff/pending`, which CI prints.

Run the whole transistor lane at the typical corner and print its figures:

    make lane

Pass the tests (the build, then the project's own pytest tests, the logic's
lint and synthesis and `signoff run` on every configuration in `signoff/`):

    make test

`make all` writes the leaf-cell netlists from the xschem schematics into
`build/cells/`, the channel netlist and its Touchstone file, and the
Verilator binaries of the model bench and the logic bench into
`build/model/` and `build/logic/`; the benches use these binaries and stop if
one is older than its sources. `make rtl-check` lints and synthesises the
logic, and `make logic` runs the logic bench by hand. `make plots` redraws the
committed plots. `make dcc-closed-loop` runs the closed-loop transistor DCC
search of one seed at ss, and `make crossed` runs each block's shortest bench
at the crossed corners; neither is part of CI.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/cells/` | the 11 leaf cells, one schematic each |
| `xschem/symbols/` | the project's `nmos_lvt` and `pmos_lvt` symbols |
| `spice/` | the levels above the leaf cells: `tree8to2`, `clockpath`, `finalstage`, `dccsense`, `tx16_analog` |
| `rtl/` | the synthesisable logic, `tx16_logic` and its blocks |
| `model/` | the real-number model `tx16_model` around `tx16_logic` |
| `bench/` | the command benches of `signoff/tx16.toml` and the SystemVerilog tops of the model and logic benches |
| `tx16/` | netlister, channel and receiver models, link budget, block measurements for the model, measurements, plots |
| `tests/` | pytest tests of the project's own code, the planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | datasheet, design review, design failures |
| `plots/` | channel loss, bathtub, far-end eye and the model's training trace, drawn by `tx16/channel.py`, `tx16/linkbudget.py` and `tx16/plots.py` (`make plots`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
