import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import measure, spice
from tx16.stimulus import clock_pwl

PERIOD = 125e-12
EDGE = 15e-12

# release four periods earlier than at 1 ns, at the same clock phase; at ff, 68 % input
# and a 4 ps step the ck8 duty moved by -0.01 % and ck500 kept its 10 edges
RELEASE = 0.5e-9
STOP = RELEASE + 19e-9
CLOCKS = ["ck8", "ck4", "ck2", "ck1", "ck500"]

# a 5 ps step against 2 ps moved the ff ck8 duty at 68 % input by -0.38 % for half the
# time points; over 6 ns it took 11 % fewer Newton iterations than 4 ps and 25 % fewer
# than 3 ps, and 6 or 8 ps rejected time points and saved no more
STEP = 5e-12

# source stepping alone found the operating point in 1,064 iterations where dynamic gmin
# stepping took 1,922; the default gmin stepping stays behind it in case it fails
SOLVER_SETS = ["gminsteps=0 noopiter", "gminsteps=1"]


def deck(duty):
    dcc = "\n".join(f"Rdcc{bit} {'dcc_high' if bit == 5 else 'vss'} dcc{bit} 1k"
                    for bit in range(6))
    return f"""clockpath with a {duty * 100:.0f} % input clock
{spice.corner_header()}
{spice.cell_netlist()}
{spice.level("clockpath")}
{spice.level("tree8to2")}

Vdd vdd 0 {{vdd}}
Vss vss 0 0

* input clock and reset
Vck8_p ck8_p_source 0 {clock_pwl(duty, False, STOP)}
Vck8_n ck8_n_source 0 {clock_pwl(duty, True, STOP)}
Rck8_p ck8_p_source ck8_p 100
Rck8_n ck8_n_source ck8_n 100
Vrst rst_source 0 PWL(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {{vdd}})
Rrst rst_source rst_n 100

* dcc code 32
Vdcc_high dcc_high 0 {{vdd}}
{dcc}

* bias
Iref vdd iref 50u
Rref vdd iref 10meg
Xbias iref vb_cml vb_drv vb_dac vdd vss bias

Xpath ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac rst_n ck8 ck8b ck4 ck4b
+ ck2 ck2b ck1 ck1b ck500 ck500b vdd vss clockpath

* loads: final-stage clocks, duty filter, tree, logic clock pins
Cck8 ck8 vss 60f
Cck8b ck8b vss 60f
Xfilter ck8 ck8b vss fp fn vdd vss duty_filter
Xtree vss vss vss vss vss vss vss vss ck2 ck2b ck4 ck4b odd even vdd vss tree8to2
Cck1 ck1 vss 2f
Cck1b ck1b vss 2f
Cck500 ck500 vss 2f
Cck500b ck500b vss 2f

.option {spice.SOLVER}
.save {" ".join(f"v({name})" for name in CLOCKS)}
.tran {STEP:.1e} {STOP:.4e} 0 {STEP:.1e}
.control
run
set filetype=ascii
write clockpath.raw {" ".join(f"v({name})" for name in CLOCKS)}
.endc
.end
"""


def main():
    duty = float(os.environ["SIGNOFF_DUTY_IN"]) / 100
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.workdir()
    spice.run_with_retry(deck(duty), "clockpath", SOLVER_SETS, folder)
    waves = spice.read_raw_ascii(folder / "clockpath.raw")
    time = waves["time"]
    if time[-1] < STOP * 0.999:
        raise spice.SimulationError(f"transient stopped at {time[-1]:.4g} s")

    level = vdd / 2
    hysteresis = 0.1 * vdd
    rises = {name: measure.edges(time, waves[f"v({name})"], level, "rise", hysteresis)
             for name in CLOCKS}
    ck8_falls = measure.edges(time, waves["v(ck8)"], level, "fall", hysteresis)

    # window opens at reset release
    start = RELEASE + 2 * EDGE
    stop = STOP
    errors = 0
    for parent, child in zip(CLOCKS[:-1], CLOCKS[1:]):
        errors += measure.divide_errors(rises[parent], rises[child], start, stop)
    ck500_edges = measure.within(rises["ck500"], start, stop).size
    duty_out = float(np.mean(measure.cycle_duties(measure.within(rises["ck8"], start, stop),
                                                  ck8_falls)))

    print(f"ck500_edges = {ck500_edges}")
    print(f"divide_errors = {errors}")
    print(f"ck8_duty_pct = {duty_out * 100:.2f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"clockpath: {error}", file=sys.stderr)
        sys.exit(1)
