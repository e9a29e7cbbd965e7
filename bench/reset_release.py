import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from tx16 import measure, spice  # noqa: E402
from tx16.stimulus import D8_WINDOW  # noqa: E402

PERIOD = 125e-12
SLOT = 4 * PERIOD
DIVIDED = ["ck4", "ck2", "ck1", "ck500"]
PROBES = ["ck8", *DIVIDED, "rst_n", "odd", "even"]

# thirteen steps of 9.6 ps, so the last release is the first one a ck8 period later and must
# come out exactly one period later
STEPS = 13
FIRST_RELEASE = 0.5e-9
RELEASES = [FIRST_RELEASE + number * PERIOD / STEPS for number in range(STEPS + 1)]

# the logic's flops and 16:8 mux change d8 after every ck1 edge. 200 ps after the ck1 crossing
# puts the change about 230 to 260 ps after ck2 rising, inside d8's window, and the window check
# fails a run that misses it
D8_DELAY = 200e-12
WINDOW = D8_WINDOW

# a launch may sit this far from D8_DELAY after the ck1 of the run that it drives
LAUNCH_SLIP = 5e-12

# the tree is full well inside 1 ns after the first slot, and 32 slots give 64 line bits and
# three ck500 periods after the last release. A word reaches odd about 0.9 ns after its launch,
# so the run for ck1 can stop 1 ns short of the full run
FILL = 1.0e-9
SLOTS = 32
STOP = 7.0e-9
CLOCK_STOP = STOP - FILL

# a chain that starts on the right ck8 edge repeats the first release's delays within a few ps,
# and the next whole-period phase is 125 ps away, so a tenth of the period parts the two
SHIFT_TOLERANCE = PERIOD / 10

# the clock path bench's 5 ps step, which moved the ff ck8 duty by -0.38 % against 2 ps with
# the fewest Newton iterations. The tree bench's 6 ps moved its delays by at most 0.26 ps
STEP = 5e-12
SOLVER_SETS = ["gminsteps=0 noopiter", "gminsteps=1"]

DCC_CODE = 32
LOGIC_LOAD = lane.LOGIC_LOAD


def data_sources(vdd, line, launches):
    """d8[j] carries line bits j, j+8, ... from the launch of each 500 ps slot, low before the first."""
    lines = []
    for lane_number in range(8):
        level = 0.0
        points = [(0, 0.0)]
        for slot, launch in enumerate(launches):
            value = vdd * line[8 * slot + lane_number]
            if value != level:
                points += [(launch, level), (launch + lane.DATA_EDGE, value)]
                level = value
        lines += [f"vd{lane_number} d{lane_number}_src 0 {lane.pwl(points)}",
                  f"rd{lane_number} d{lane_number}_src d{lane_number} {lane.DATA_SOURCE_OHM}"]
    return lines


def deck(vdd, release, stop, line=(), launches=()):
    title = f"reset release at {release * 1e12:.1f} ps: clock path and tree"
    probes = " ".join(f"v({name})" for name in PROBES)
    lines = [title, spice.corner_header(), spice.cell_netlist(), spice.level("clockpath"),
             spice.level("tree8to2"), "Vdd vdd 0 {vdd}", "Vss vss 0 0"]

    lines += ["* input clock and reset"]
    lines += lane.clock_sources(vdd, 0.5, STOP)[0] + lane.reset_source(vdd, release)

    lines += ["* dcc code and bias"]
    lines += lane.code_sources("dcc", lane.DCC_BITS, DCC_CODE, vdd)
    lines += ["Iref vdd iref 50u", "Rref vdd iref 10meg", "Xbias iref vb_cml vb_drv vb_dac vdd vss bias"]

    lines += ["* line data"]
    lines += data_sources(vdd, line, launches)

    lines += [
        "Xpath ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac rst_n ck8 ck8b ck4 ck4b",
        "+ ck2 ck2b ck1 ck1b ck500 ck500b vdd vss clockpath",
        "Xtree d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b odd even vdd vss tree8to2",
        "* loads: final-stage clocks, duty filter, cmos2cml inputs, logic clock pins",
        "Cck8 ck8 vss 60f",
        "Cck8b ck8b vss 60f",
        "Xfilter ck8 ck8b vss fp fn vdd vss duty_filter",
        "Codd odd vss 2f",
        "Ceven even vss 2f",
        *(f"C{name} {name} vss {LOGIC_LOAD}" for name in ("ck1", "ck1b", "ck500", "ck500b")),
        f".option {spice.SOLVER}",
        f".save {probes}",
        f".tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}",
        ".control",
        "run",
        "set filetype=ascii",
        f"write reset_release.raw {probes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(text, name, stop, folder):
    spice.run_with_retry(text, name, SOLVER_SETS, folder)
    (folder / "reset_release.raw").replace(folder / f"{name}.raw")
    waves = spice.read_raw_ascii(folder / f"{name}.raw")
    if waves["time"][-1] < stop * 0.999:
        raise spice.SimulationError(f"{name}: transient stopped at {waves['time'][-1]:.4g} s")
    return waves


def crossings(waves, name, vdd, direction="rise"):
    return measure.edges(waves["time"], waves[f"v({name})"], vdd / 2, direction, 0.1 * vdd)


def ck1_edges(waves, vdd, release):
    """Rising and falling ck1 crossings after release, from the first falling one on."""
    rises = crossings(waves, "ck1", vdd)
    falls = crossings(waves, "ck1", vdd, "fall")
    falls = falls[falls > release]
    if falls.size == 0:
        raise ValueError("ck1 never falls after the release")
    found = np.sort(np.concatenate((rises[rises >= falls[0]], falls)))
    gaps = np.diff(found)
    if found.size < 2 or np.any(np.abs(gaps - SLOT) > SLOT / 5):
        raise ValueError("ck1 edges are not 500 ps apart after the release")
    return found


def launch_times(edges):
    """d8 launches, the logic's output delay after each ck1 edge, the first at a falling edge.

    The logic sends half[7:0] while ck1 is low, so a word's first byte starts at a falling edge.
    """
    launches = edges + D8_DELAY
    return launches[launches + lane.DATA_EDGE < STOP]


def release_point(vdd, release, folder):
    name = f"release_{round(release * 1e13):05d}"

    # the logic's ck1, from the clock path with d8 held low as in reset
    clocks = simulate(deck(vdd, release, CLOCK_STOP), f"{name}_clocks", CLOCK_STOP, folder)
    launches = launch_times(ck1_edges(clocks, vdd, release))
    line = measure.prbs7(8 * launches.size)

    waves = simulate(deck(vdd, release, STOP, line, launches), name, STOP, folder)
    time = waves["time"]
    level = vdd / 2
    ck8 = crossings(waves, "ck8", vdd)
    rst = crossings(waves, "rst_n", vdd)
    if rst.size != 1:
        raise ValueError(f"{name}: rst_n rises {rst.size} times")
    divided = [crossings(waves, clock, vdd) for clock in DIVIDED]
    phases = measure.chain_phases(ck8, divided, FIRST_RELEASE, release)
    second = measure.chain_phases(ck8, [rises[rises > release][1:] for rises in divided],
                                  FIRST_RELEASE, release)
    after_ck8 = float(measure.delays(ck8, rst)[0])

    # d8 must follow this run's own ck1
    ck1 = ck1_edges(waves, vdd, release)
    if ck1.size < launches.size:
        raise ValueError(f"{name}: ck1 has fewer edges than the run before it")
    slip = np.abs(launches - ck1[:launches.size] - D8_DELAY)
    if slip.max() > LAUNCH_SLIP:
        raise ValueError(f"{name}: d8 launches lie up to {slip.max() * 1e12:.1f} ps off this run's ck1")
    changes = launches + lane.DATA_EDGE / 2
    offsets = measure.delays(divided[1], changes)
    if offsets.min() < WINDOW[0] or offsets.max() > WINDOW[1]:
        raise ValueError(f"{name}: d8 changes {offsets.min() * 1e12:.0f} to {offsets.max() * 1e12:.0f} ps "
                         f"after ck2, outside {WINDOW[0] * 1e12:.0f} to {WINDOW[1] * 1e12:.0f} ps")

    # odd and even sampled as the tree bench does
    start = launches[0] + FILL
    medians = {}
    for stream in ("odd", "even"):
        events = np.concatenate((crossings(waves, stream, vdd), crossings(waves, stream, vdd, "fall")))
        events = measure.within(events, start, STOP)
        if events.size == 0:
            raise ValueError(f"{name}: {stream} never changes after the tree has filled")
        medians[stream] = float(np.median(measure.delays(ck8, events)))
    slots = measure.within(ck8, start, STOP)[:SLOTS]
    if slots.size < SLOTS:
        raise ValueError(f"{name}: only {slots.size} ck8 edges to sample")
    odd = measure.sample_at(time, waves["v(odd)"], slots + medians["odd"] + PERIOD / 2, level)
    even = measure.sample_at(time, waves["v(even)"], slots + medians["even"] + PERIOD / 2, level)
    offset, errors = measure.align_pair(odd, even, line)

    # latency from the d8 change of a word to its first bit on odd
    first = next(index for index in range(SLOTS) if (offset + index) % 4 == 0)
    word = (offset + first) // 4
    latency = slots[first] + medians["odd"] - changes[word]

    return {"release_ps": (release - FIRST_RELEASE) * 1e12, "after_ck8_ps": after_ck8 * 1e12,
            "phases": phases, "second": second,
            "ck2_to_d8_ps": (offsets.min() * 1e12, offsets.max() * 1e12),
            "bit_errors": errors, "bits": 2 * SLOTS, "latency_ps": float(latency) * 1e12}


def judge(points):
    """Chain shift of every release against the first, on each clock's first and second edges."""
    first, second = points[0]["phases"], points[0]["second"]
    for point in points:
        point["shift"], point["held"] = measure.chain_shift(point["phases"], first, SHIFT_TOLERANCE)
        shift, kept = measure.chain_shift(point["second"], second, SHIFT_TOLERANCE)
        point["second_held"] = kept and shift == point["shift"]
        point["moved_ps"] = max(abs(delay - first_delay) * 1e12
                                for (_, delay), (_, first_delay) in zip(point["phases"], first))


def write_table(path, points):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["release_ps", "after_ck8_ps", "shift_periods", "first_edges_held",
                        "second_edges_held"]
                       + [f"{clock}_{part}" for clock in DIVIDED for part in ("edge", "delay_ps")]
                       + ["bit_errors", "bits", "latency_ps"])
        for point in points:
            phases = [value for count, delay in point["phases"] for value in (count, f"{delay * 1e12:.2f}")]
            table.writerow([f"{point['release_ps']:.1f}", f"{point['after_ck8_ps']:.1f}", point["shift"],
                            int(point["held"]), int(point["second_held"])]
                           + phases + [point["bit_errors"], point["bits"], f"{point['latency_ps']:.1f}"])


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.workdir()

    # one release at a time, since signoff runs the two corners side by side
    points = [release_point(vdd, release, folder) for release in RELEASES]
    judge(points)
    write_table(folder / "reset_release.csv", points)

    print(f"releases = {len(points)}")
    for number, point in enumerate(points):
        print(f"after_ck8_ps_r{number:02d} = {point['after_ck8_ps']:.1f}")
        print(f"shift_r{number:02d} = {point['shift']}")
    for index, clock in enumerate(DIVIDED):
        counts = [point["phases"][index][0] - point["shift"] for point in points]
        delays = [point["phases"][index][1] * 1e12 for point in points]
        print(f"{clock}_edge = {counts[0]}")
        print(f"{clock}_edges_apart = {max(counts) - min(counts)}")
        print(f"{clock}_delay_min_ps = {min(delays):.2f}")
        print(f"{clock}_delay_max_ps = {max(delays):.2f}")
    print(f"phase_errors = {sum(not point['held'] for point in points)}")
    print(f"first_edge_moved_max_ps = {max(point['moved_ps'] for point in points):.2f}")
    print(f"second_edge_errors = {sum(not point['second_held'] for point in points)}")
    print(f"bit_errors = {sum(point['bit_errors'] for point in points)}")
    print(f"bits = {sum(point['bits'] for point in points)}")
    print(f"latency_min_ps = {min(point['latency_ps'] for point in points):.1f}")
    print(f"latency_max_ps = {max(point['latency_ps'] for point in points):.1f}")
    print(f"ck2_to_d8_min_ps = {min(point['ck2_to_d8_ps'][0] for point in points):.1f}")
    print(f"ck2_to_d8_max_ps = {max(point['ck2_to_d8_ps'][1] for point in points):.1f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"reset_release: {error}", file=sys.stderr)
        sys.exit(1)
