import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import measure, spice  # noqa: E402

PERIOD = 125e-12
UI = PERIOD / 2
EDGE = 15e-12
FIRST_EDGE = 250e-12
DELAYS_PS = [15, 30, 45, 60, 75, 90, 105]
SETTLE_PAIRS = 3
SEGMENT_PAIRS = 32
FLUSH_PAIRS = 2
UNITS = 15

CML_OUTPUTS = ["odd1", "odd2", "odd3", "even1", "even2", "even3", "even4", "main", "post"]

# settled levels are read this long before each ck8 edge
SETTLED_LEAD = 8e-12

# an 8 ps step against 3 ps moved the CML swing by 0.0, +0.5 and -0.8 mV at tt,
# ss and ff, and with the data corners below cut the tt run from 182 to 100 CPU s
# (6 ps at tt: +0.2 mV). A 10 ps step aborted at ff just after the operating
# point, with the time step too small at iref.
STEP = 8e-12


def pwl(times, values):
    points = " ".join(f"{time * 1e12:.3f}p {value}" for time, value in zip(times, values))
    return f"pwl({points})"


def clock_wave(inverted, stop):
    high, low = (0, "{vdd}") if inverted else ("{vdd}", 0)
    times = [0.0]
    values = [low]
    edge = FIRST_EDGE
    while edge + PERIOD < stop:
        for centre, level in ((edge, high), (edge + UI, low)):
            times += [centre - EDGE / 2, centre + EDGE / 2]
            values += [values[-1], level]
        edge += PERIOD
    return pwl(times, values)


def data_wave(bits, delays):
    times = [0.0]
    values = [0]
    for index, (bit, delay) in enumerate(zip(bits, delays)):
        centre = FIRST_EDGE + index * PERIOD + delay
        level = "{vdd}" if bit else 0
        # every corner is a breakpoint that restarts the time step, so a repeated bit adds none
        if level == values[-1]:
            continue
        times += [centre - EDGE / 2, centre + EDGE / 2]
        values += [values[-1], level]
    return pwl(times, values)


def deck(odd, even, delays, stop, raw):
    header = spice.corner_header()
    cells = spice.cell_netlist()
    level = spice.level("finalstage")
    enables = " ".join(f"pe{k}" for k in range(UNITS))
    lines = [
        "finalstage capture sweep, odd and even change 15 to 105 ps after ck8 rising",
        header, cells, level,
        "vsupply vdd 0 {vdd}",
        "iref vdd iref 50u",
        "rshunt vdd iref 1meg",
        "xbias iref vb_cml vb_drv vb_dac vdd 0 bias",
        f"vck8 ck8_src 0 {clock_wave(False, stop)}",
        f"vck8b ck8b_src 0 {clock_wave(True, stop)}",
        "rck8 ck8_src ck8 50",
        "rck8b ck8b_src ck8b 50",
        f"vodd odd_src 0 {data_wave(odd, delays)}",
        f"veven even_src 0 {data_wave(even, delays)}",
        "rodd odd_src odd 200",
        "reven even_src even 200",
        "vpe pe_low 0 0",
    ]
    lines += [f"rpe{k} pe_low pe{k} 1k" for k in range(UNITS)]
    lines += [
        f"xfinal odd even ck8 ck8b {enables} vb_cml vb_drv txp txn vdd 0 finalstage",

        "* pads and a resistive far end in place of the channel",
        "cpadp txp 0 150f",
        "cpadn txn 0 150f",
        "rload txp txn 100",
        f".save v(txp) v(txn) i(vsupply) v(vb_cml) {cml_probes()}",
        f".tran 2p {stop * 1e12:.1f}p 0 {STEP * 1e12:.0f}p",
        ".control",
        "run",
        "set filetype=ascii",
        f"write {raw} v(txp) v(txn) i(vsupply) v(vb_cml) {cml_probes()}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cml_probes():
    return " ".join(f"v(xfinal.{name}p) v(xfinal.{name}n)" for name in CML_OUTPUTS)


def settled_swing(t, v, times):
    """Smallest |v| of a differential output at the given times, inside runs only.

    A time counts when v has the same sign there as at the time before and
    the time after it, so no edge lies next to it. Taken just ahead of the
    clock edges, such times find every output settled and not yet disturbed
    by the next edge's kick.
    """
    signs = measure.sample_at(t, v, times)
    inside = (signs[1:-1] == signs[:-2]) & (signs[1:-1] == signs[2:])
    if not np.any(inside):
        raise ValueError("no sampling time lies inside a run of equal bits")
    values = np.interp(np.asarray(times, dtype=float)[1:-1][inside], t, v)
    return float(np.min(np.abs(values)))


def swapped(line):
    pairs = np.asarray(line).reshape(-1, 2)
    return pairs[:, ::-1].reshape(-1)


def score(decided, line, first_bit):
    """Wrong bits, and those of them that the odd-even swapped order would explain."""
    decided = np.asarray(decided)
    line = np.asarray(line)
    if decided.size == 0 or first_bit < 0 or first_bit + decided.size > line.size:
        raise ValueError("decisions fall outside the line sequence")
    expected = line[first_bit:first_bit + decided.size]
    other = swapped(line)[first_bit:first_bit + decided.size]
    wrong = decided != expected
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(wrong & (decided == other)))


def common_delays(centres, ui):
    """Sampling delays that keep each eye centre's phase but share one latency, the median's."""
    centres = np.asarray(centres, dtype=float)
    if centres.size == 0 or not np.all(np.isfinite(centres)):
        raise ValueError("no eye centres to align")
    reference = float(np.median(centres))
    offsets = (centres - reference + ui / 2) % ui - ui / 2
    return reference, reference + offsets


def main():
    folder = spice.workdir()
    pairs = SETTLE_PAIRS + SEGMENT_PAIRS * len(DELAYS_PS) + FLUSH_PAIRS
    line = measure.prbs7(2 * pairs)
    segment = np.clip((np.arange(pairs) - SETTLE_PAIRS) // SEGMENT_PAIRS, 0, len(DELAYS_PS) - 1)
    delays = np.asarray(DELAYS_PS)[segment] * 1e-12
    stop = FIRST_EDGE + (pairs + 1) * PERIOD
    # gmin stepping fails at tt and ff ahead of source stepping, so the operating point
    # goes to source stepping first (9.3 to 1.2 CPU s at tt), the deck as written behind it
    spice.run_first_clean(spice.source_stepping_first(deck(line[0::2], line[1::2], delays, stop, "finalstage.raw")),
                          "finalstage", folder)
    vectors = spice.read_raw_ascii(folder / "finalstage.raw")
    t = np.asarray(vectors["time"])
    v = np.asarray(vectors["v(txp)"]) - np.asarray(vectors["v(txn)"])
    supply = -np.asarray(vectors["i(vsupply)"])

    # line bit 0 (odd of pair 0) would leave at the ck8 falling edge after its capture
    t_start = FIRST_EDGE + PERIOD + UI
    bits_per_segment = 2 * SEGMENT_PAIRS
    spans = []
    for index in range(len(DELAYS_PS)):
        first_bit = 2 * SETTLE_PAIRS + index * bits_per_segment
        begin = t_start + (first_bit - 1) * UI
        end = t_start + (first_bit + bits_per_segment + 6) * UI
        inside = (t >= begin) & (t <= end)
        found = measure.eye(t[inside], v[inside], UI, line, t_start=t_start, settle_ui=0,
                            max_delay_ui=6)
        spans.append((first_bit, inside, found.center))

    # one latency for the whole sweep, so a stream that slips by whole UIs is caught
    reference, sampling = common_delays([centre for _, _, centre in spans], UI)
    errors = order_errors = bits = 0
    heights = []
    for (first_bit, inside, _), delay in zip(spans, sampling):
        first = t_start + delay + first_bit * UI
        decided = measure.sample_bits(t, v, UI, first, bits_per_segment)
        wrong, misordered = score(decided, line, first_bit)
        errors += wrong
        order_errors += misordered
        bits += bits_per_segment
        heights.append(measure.eye(t[inside], v[inside], UI, line, t_start=t_start, delay=delay,
                                   settle_ui=0).height)

    compared = t_start + reference + 2 * SETTLE_PAIRS * UI
    window = (t >= compared) & (t <= compared + bits * UI)
    clock_edges = FIRST_EDGE + UI * np.arange(int((t[-1] - FIRST_EDGE) / UI))
    before_edges = measure.within(clock_edges - SETTLED_LEAD, compared, compared + bits * UI)
    swings = {name: settled_swing(t, np.asarray(vectors[f"v(xfinal.{name}p)"])
                                  - np.asarray(vectors[f"v(xfinal.{name}n)"]), before_edges)
              for name in CML_OUTPUTS}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"delays = {len(DELAYS_PS)}")
    print(f"order_errors = {order_errors}")
    print(f"swing_mv = {min(heights) * 1e3:.1f}")
    print(f"latency_ps = {reference * 1e12:.1f}")
    print(f"supply_ma = {np.mean(supply[window]) * 1e3:.2f}")
    print(f"vb_cml_v = {np.mean(np.asarray(vectors['v(vb_cml)'])[window]):.4f}")
    for name, swing in swings.items():
        print(f"swing_{name}_mv = {swing * 1e3:.1f}")
    print(f"cml_swing_mv = {min(swings.values()) * 1e3:.1f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"finalstage: {failure}", file=sys.stderr)
        sys.exit(1)
