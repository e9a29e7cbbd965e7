import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import measure, spice
from tx16.stimulus import D8_WINDOW, clock_pwl

PERIOD = 125e-12
EDGE = 15e-12
WORD = 4 * PERIOD
RELEASE = 1e-9
FIRST_CK8 = 0.1e-9
SLOTS = 66

# d8 is launched 300 ps after the source edge that makes ck2. The two divider
# delays (about 50 ps) put that change 250 ps after ck2 rising. A launch given
# as launch_ps probes the tree's own margin, so that run prints where d8 changed
# instead of holding it to the window
LAUNCH = 300e-12
FILL = 1.25e-9

# a 6 ps step against 2 ps moved the delays by at most 0.26 ps at tt, ss and ff
# (4 ps at tt: 0.09 ps) and cut the tt run from 257 to 97 CPU s
STEP = 6e-12


def first_edge_after(instant):
    count = math.ceil((instant - FIRST_CK8) / PERIOD)
    return FIRST_CK8 + count * PERIOD + EDGE / 2


def data_pwl(bits, first_change):
    """One d8 line: bits[n] from the change at first_change + (n - 1) * WORD."""
    level = lambda bit: "{vdd}" if bit else "0"
    points = [f"0 {level(bits[0])}"]
    for index in range(1, len(bits)):
        start = first_change + (index - 1) * WORD
        points += [f"{start:.5e} {level(bits[index - 1])}",
                   f"{start + EDGE:.5e} {level(bits[index])}"]
    return "PWL(" + " ".join(points) + ")"


def deck(line, words, edge0, stop, launch=LAUNCH):
    sources = []
    for lane in range(8):
        bits = [line[8 * word + lane] for word in range(words)]
        sources.append(f"Vd{lane} d{lane}_source 0 {data_pwl(bits, edge0 + launch)}")
        sources.append(f"Rd{lane} d{lane}_source d{lane} 200")
    measure_from = edge0 + FILL
    return f"""CMOS 8:2 tree on divided clocks
{spice.corner_header()}
{spice.cell_netlist()}
{spice.level("tree8to2")}

Vss vss 0 0
Vdd_div4 vdd_div4 0 {{vdd}}
Vdd_div2 vdd_div2 0 {{vdd}}
Vdd_div1 vdd_div1 0 {{vdd}}
Vdd_div500 vdd_div500 0 {{vdd}}
Vdd_tree vdd_tree 0 {{vdd}}

* clock and reset
Vck8 ck8_source 0 {clock_pwl(0.5, False, stop, first=FIRST_CK8)}
Vck8b ck8b_source 0 {clock_pwl(0.5, True, stop, first=FIRST_CK8)}
Rck8 ck8_source ck8 100
Rck8b ck8b_source ck8b 100
Vrst rst_source 0 PWL(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {{vdd}})
Rrst rst_source rst_n 100

* divider chain
Xdiv4 ck8 ck8b rst_n ck4 ck4b vdd_div4 vss div2
Xdiv2 ck4 ck4b rst_n ck2 ck2b vdd_div2 vss div2
Xdiv1 ck2 ck2b rst_n ck1 ck1b vdd_div1 vss div2
Xdiv500 ck1 ck1b rst_n ck500 ck500b vdd_div500 vss div2
Cck1 ck1 vss 2f
Cck1b ck1b vss 2f
Cck500 ck500 vss 2f
Cck500b ck500b vss 2f

* line data
{chr(10).join(sources)}

Xtree d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b odd even vdd_tree vss tree8to2

* cmos2cml inputs
Codd odd vss 2f
Ceven even vss 2f

.save v(ck8) v(ck2) v(odd) v(even) i(Vdd_div4) i(Vdd_div2) i(Vdd_div1) i(Vdd_div500) i(Vdd_tree)
.tran {STEP:.3g} {stop:.4e} 0 {STEP:.3g}
.meas tran div4_current avg i(Vdd_div4) from={measure_from:.4e} to={stop:.4e}
.meas tran div2_current avg i(Vdd_div2) from={measure_from:.4e} to={stop:.4e}
.meas tran div1_current avg i(Vdd_div1) from={measure_from:.4e} to={stop:.4e}
.meas tran div500_current avg i(Vdd_div500) from={measure_from:.4e} to={stop:.4e}
.meas tran tree_current avg i(Vdd_tree) from={measure_from:.4e} to={stop:.4e}
.control
run
set filetype=ascii
write tree.raw v(ck8) v(ck2) v(odd) v(even)
.endc
.end
"""


def launch_setting():
    """d8 launch after the source edge that makes ck2, from launch_ps when it is given."""
    text = os.environ.get("SIGNOFF_LAUNCH_PS")
    if text is None:
        return LAUNCH
    value = float(text) * 1e-12
    if not 0 < value < WORD:
        raise ValueError(f"launch_ps {text} is outside one d8 bit")
    return value


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    launch = launch_setting()
    edge0 = first_edge_after(RELEASE + 50e-12)
    stop = edge0 + FILL + (SLOTS + 2) * PERIOD
    words = math.ceil((stop - edge0) / WORD) + 2
    line = measure.prbs7(8 * words)

    folder = spice.workdir()
    log = spice.run(deck(line, words, edge0, stop, launch), "tree", folder)
    figures = spice.measures(log, ["div4_current", "div2_current", "div1_current",
                                   "div500_current", "tree_current"])
    waves = spice.read_raw_ascii(folder / "tree.raw")
    time = waves["time"]
    if time[-1] < stop * 0.999:
        raise spice.SimulationError(f"transient stopped at {time[-1]:.4g} s")

    level = vdd / 2
    hysteresis = 0.1 * vdd
    ck8 = measure.edges(time, waves["v(ck8)"], level, "rise", hysteresis)
    ck2 = measure.edges(time, waves["v(ck2)"], level, "rise", hysteresis)

    # d8 must change inside its window after ck2 rising
    changes = [edge0 + launch + EDGE / 2 + index * WORD for index in range(words - 1)]
    changes = [change for change in changes if ck2[0] < change < stop]
    if not changes:
        raise ValueError("no d8 change follows a ck2 rising edge")
    offsets = measure.delays(ck2, changes)
    low, high = D8_WINDOW
    if launch == LAUNCH and (offsets.min() < low or offsets.max() > high):
        raise ValueError(
            f"d8 changes {offsets.min() * 1e12:.0f} to {offsets.max() * 1e12:.0f} ps after "
            f"ck2, outside the {low * 1e12:.0f} to {high * 1e12:.0f} ps window")

    start = edge0 + FILL
    found = []
    medians = {}
    for name in ("odd", "even"):
        rises = measure.edges(time, waves[f"v({name})"], level, "rise", hysteresis)
        falls = measure.edges(time, waves[f"v({name})"], level, "fall", hysteresis)
        events = measure.within(np.concatenate((rises, falls)), start, stop)
        if events.size == 0:
            raise ValueError(f"{name} never changes after the tree has filled")
        delays = measure.delays(ck8, events)
        found.extend(delays)
        medians[name] = float(sorted(delays)[len(delays) // 2])

    slots = measure.within(ck8, start, stop)[:SLOTS]
    if slots.size < SLOTS:
        raise ValueError(f"only {slots.size} ck8 edges to sample")
    odd = measure.sample_at(time, waves["v(odd)"], slots + medians["odd"] + PERIOD / 2, level)
    even = measure.sample_at(time, waves["v(even)"], slots + medians["even"] + PERIOD / 2, level)
    _, errors = measure.align_pair(odd, even, line)

    print(f"d8_offset_min_ps = {offsets.min() * 1e12:.1f}")
    print(f"d8_offset_max_ps = {offsets.max() * 1e12:.1f}")
    print(f"errors = {errors}")
    print(f"bits = {2 * SLOTS}")
    print(f"delay_min_ps = {min(found) * 1e12:.2f}")
    print(f"delay_max_ps = {max(found) * 1e12:.2f}")
    divider = -sum(figures[f"div{stage}_current"] for stage in (4, 2, 1, 500))
    print(f"divider_ua = {divider * 1e6:.2f}")
    print(f"tree_ua = {-figures['tree_current'] * 1e6:.2f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"tree: {error}", file=sys.stderr)
        sys.exit(1)
