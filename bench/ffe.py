import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import measure, spice, stimulus  # noqa: E402

PERIOD = 125e-12
UI = PERIOD / 2
EDGE = 15e-12
FIRST_EDGE = 250e-12
DATA_DELAY = 60e-12
UNITS = 15
CODES = UNITS + 1

# runs of three: the post tap acts on one UI only, so the third bit of a run is steady
PATTERN = [1, 1, 1, 0, 0, 0]
MIN_RUN = 3
LEAD_BITS = 4
# two bits settle after a code change, then one whole pattern is measured
SEGMENT_BITS = 8
FLUSH_BITS = 2

TARGET_DB = 6.0
# one unit moved is 0.37 dB or more, so a step below this moved none
STEP_FLOOR_DB = 0.1

LINE_BITS = LEAD_BITS + CODES * SEGMENT_BITS + FLUSH_BITS
T_START = FIRST_EDGE + PERIOD + UI

# tail run: data held, each code for two holds, the post pair first pulling the main pair's pad
# (a transition bit) and then the other pad (a steady bit); the bias loop settles within 20 ns
CML_SWING = 0.3
HOLD = 30e-9
READ_BEFORE = 1e-9
STATES = ["transition", "steady"]
TAIL_CURRENTS = ["@r.xdriver.rp[i]", "@r.xdriver.rn[i]"]
# a 3 ns step against 1 ns moved no tail figure by more than 0.003 mA or 0.1 mV at
# tt, ss and ff, with 840 time points against 1,426 at tt
TAIL_STEP = 3e-9


def pwl(times, values):
    points = " ".join(f"{time * 1e12:.3f}p {value}" for time, value in zip(times, values))
    return f"pwl({points})"


def data_wave(bits):
    times = [0.0]
    values = [0]
    for index, bit in enumerate(bits):
        centre = FIRST_EDGE + index * PERIOD + DATA_DELAY
        times += [centre - EDGE / 2, centre + EDGE / 2]
        values += [values[-1], "{vdd}" if bit else 0]
    return pwl(times, values)


def segment_start(code):
    """First line bit sent with the given code."""
    return LEAD_BITS + code * SEGMENT_BITS


def measured_bits(line, code):
    """Bits, time of the first and settle count for the de-emphasis of one code.

    The window is one whole pattern at the end of the code's segment, and the
    run before it is handed over too, so that its first transition counts.
    """
    first = segment_start(code) - MIN_RUN
    bits = line[first:segment_start(code) + SEGMENT_BITS]
    return bits, T_START + first * UI, bits.size - len(PATTERN)


def enable_wave(unit):
    """pe<unit> rises as code unit + 1 begins and stays set, a thermometer code.

    It rises half a UI into the segment, so that the last bit of the code
    before is read before the units move.
    """
    switch = T_START + (segment_start(unit + 1) + 0.5) * UI
    return pwl([0.0, switch - EDGE / 2, switch + EDGE / 2], [0, 0, "{vdd}"])


# de-emphasis is the transmitter's own figure, so it is read into the pads and the
# 100 ohm reference load that stands for the channel, not through the channel's response
def reference_load():
    return ["cpadp txp 0 150f", "cpadn txn 0 150f", "rload txp txn 100"]


def deck(line, stop, raw):
    enables = " ".join(f"pe{k}" for k in range(UNITS))
    lines = [
        "ffe: every FFE code in one transient, final stage and driver into the pads and a 100 ohm load",
        spice.corner_header(), spice.cell_netlist(), spice.level("finalstage"),
        "vsupply vdd 0 {vdd}",
        "iref vdd iref 50u",
        "rshunt vdd iref 1meg",
        "xbias iref vb_cml vb_drv vb_dac vdd 0 bias",
        f"vck8 ck8_src 0 {stimulus.clock_pwl(0.5, False, stop, first=FIRST_EDGE)}",
        f"vck8b ck8b_src 0 {stimulus.clock_pwl(0.5, True, stop, first=FIRST_EDGE)}",
        "rck8 ck8_src ck8 50",
        "rck8b ck8b_src ck8b 50",
        f"vodd odd_src 0 {data_wave(line[0::2])}",
        f"veven even_src 0 {data_wave(line[1::2])}",
        "rodd odd_src odd 200",
        "reven even_src even 200",
    ]
    for unit in range(UNITS):
        lines += [f"vpe{unit} pe{unit}_src 0 {enable_wave(unit)}", f"rpe{unit} pe{unit}_src pe{unit} 1k"]
    lines += [
        f"xfinal odd even ck8 ck8b {enables} vb_cml vb_drv txp txn vdd 0 finalstage",
    ] + reference_load() + [
        "* a 3 ps step moved no de-emphasis by more than 0.01 dB against 2 ps at ss",
        ".save v(txp) v(txn)",
        f".tran 2p {stop * 1e12:.1f}p 0 3p",
        ".control",
        "run",
        "set filetype=ascii",
        f"write {raw} v(txp) v(txn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_end(code, state):
    """End of the hold of one code and post state in the tail run."""
    return (2 * code + STATES.index(state) + 1) * HOLD


def tail_deck(vdd, raw):
    """Driver, predrivers and bias with the data held and the code stepped slowly.

    The bias loop settles over tens of nanoseconds, far longer than a code
    segment of the de-emphasis run, so the tail is read in this run instead.
    """
    low = vdd - CML_SWING
    post_p = [0.0], [low]
    post_n = [0.0], [vdd]
    for code in range(CODES):
        for state, (p_level, n_level) in zip(STATES, ((low, vdd), (vdd, low))):
            start = hold_end(code, state) - HOLD
            post_p[0].extend([start, start + EDGE])
            post_p[1].extend([post_p[1][-1], p_level])
            post_n[0].extend([start, start + EDGE])
            post_n[1].extend([post_n[1][-1], n_level])
    lines = [
        "ffe tail: driver tail at every FFE code with the bias loop settled",
        spice.corner_header(), spice.cell_netlist(),
        "vsupply vdd 0 {vdd}",
        "iref vdd iref 50u",
        "rshunt vdd iref 1meg",
        "xbias iref vb_cml vb_drv vb_dac vdd 0 bias",
        f"vmain_p main_p 0 {vdd}",
        f"vmain_n main_n 0 {low}",
        f"vpost_p post_p 0 {pwl(*post_p)}",
        f"vpost_n post_n 0 {pwl(*post_n)}",
        "xmain main_p main_n vb_cml mp mn vdd 0 predriver",
        "xpost post_p post_n vb_cml pp pn vdd 0 predriver",
    ]
    for unit in range(UNITS):
        switch = hold_end(unit + 1, STATES[0]) - HOLD
        lines.append(f"vpe{unit} pe{unit} 0 {pwl([0.0, switch, switch + EDGE], [0, 0, vdd])}")
    enables = " ".join(f"pe{k}" for k in range(UNITS))
    lines += [
        f"xdriver mp mn pp pn {enables} vb_drv txp txn vdd 0 driver",
    ] + reference_load() + [
        f".tran 0.1n {2 * CODES * HOLD * 1e9:.0f}n 0 {TAIL_STEP * 1e9:.0f}n",
        ".control",
        "save v(xdriver.main) " + " ".join(TAIL_CURRENTS),
        "run",
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def held_values(t, y):
    """A signal of the tail run read at the end of every hold.

    Returns its value for each code, the mean of the two post states, and
    the smallest and the largest value read.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    times = np.array([[hold_end(code, state) - READ_BEFORE for state in STATES] for code in range(CODES)])
    if t.size < 2 or t.size != y.size or times.max() > t[-1] or not np.all(np.isfinite(y)):
        raise ValueError("tail run is garbled or ends before the last hold")
    read = np.interp(times, t, y)
    if np.any(read <= 0):
        raise ValueError("a value read in the tail run is not positive")
    return [float(value) for value in read.mean(axis=1)], float(read.min()), float(read.max())


def monotonic_steps(levels_db, target_db=TARGET_DB, floor_db=STEP_FLOOR_DB):
    """Code steps from the lowest code up to the first code at or above target_db.

    Every step on that path must rise by at least floor_db. When one does
    not, or no code reaches target_db, there is no monotonic path and the
    count is 0.
    """
    levels = np.asarray(levels_db, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("need a finite de-emphasis for two codes or more")
    reached = np.flatnonzero(levels >= target_db)
    if reached.size == 0:
        return 0
    path = np.diff(levels[:reached[0] + 1])
    if np.any(path < floor_db):
        return 0
    return int(path.size)


def smallest_step(levels_db):
    """Smallest change of de-emphasis from one code to the next, negative for a reversal."""
    levels = np.asarray(levels_db, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("need a finite de-emphasis for two codes or more")
    return float(np.min(np.diff(levels)))


def main():
    folder = spice.workdir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    line = np.resize(np.asarray(PATTERN, dtype=np.int8), LINE_BITS)
    stop = T_START + (LINE_BITS + 2) * UI
    # gmin stepping fails at tt and ff ahead of source stepping, so the operating point
    # goes to source stepping first (7.9 to 1.2 CPU s at tt), the deck as written behind it
    spice.run_first_clean(spice.source_stepping_first(deck(line, stop, "ffe.raw")), "ffe", folder)
    vectors = spice.read_raw_ascii(folder / "ffe.raw")
    t = np.asarray(vectors["time"])
    v = np.asarray(vectors["v(txp)"]) - np.asarray(vectors["v(txn)"])

    # one sampling phase for every code, from the whole record
    delay = measure.eye(t, v, UI, line, t_start=T_START, settle_ui=LEAD_BITS, max_delay_ui=4).center
    levels = []
    for code in range(CODES):
        bits, start, settle = measured_bits(line, code)
        levels.append(measure.deemphasis_db(t, v, UI, bits, t_start=start, delay=delay,
                                            settle_ui=settle, min_run=MIN_RUN))

    spice.run_first_clean(spice.source_stepping_first(tail_deck(vdd, "ffe_tail.raw")), "ffe_tail", folder)
    held = spice.read_raw_ascii(folder / "ffe_tail.raw")
    t_held = np.asarray(held["time"])
    tails, tail_min, tail_max = held_values(
        t_held, sum(np.asarray(held[f"i({name})"]) for name in TAIL_CURRENTS))
    _, tail_vds, _ = held_values(t_held, held["v(xdriver.main)"])

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for code, (level, current) in enumerate(zip(levels, tails)):
        print(f"deemph_{code}_db = {level:.3f}")
        print(f"tail_{code}_ma = {current * 1e3:.3f}")
    print(f"zero_code_db = {levels[0]:.3f}")
    print(f"max_db = {levels[-1]:.3f}")
    print(f"steps = {monotonic_steps(levels)}")
    print(f"min_step_db = {smallest_step(levels):.3f}")
    print(f"tail_min_ma = {tail_min * 1e3:.3f}")
    print(f"tail_max_ma = {tail_max * 1e3:.3f}")
    print(f"tail_vds_min_mv = {tail_vds * 1e3:.1f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"ffe: {failure}", file=sys.stderr)
        sys.exit(1)
