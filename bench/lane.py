#!/usr/bin/env python3
"""tx16 lane: PRBS7 through the whole transistor lane, pads, channel and receiver."""

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import measure, spice  # noqa: E402
from tx16.linkbudget import best_code  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "build" / "channel.sp"
LEVELS = ["tree8to2", "clockpath", "finalstage", "dccsense", "tx16_analog"]

UI = 62.5e-12
CK8 = 2 * UI
CLOCK_EDGE = 15e-12
CLOCK_SOURCE_OHM = 100
DATA_EDGE = 15e-12
DATA_SOURCE_OHM = 200
CONTROL_SOURCE_OHM = 1000
RESET_RELEASE = 0.55e-9
D8_LAUNCH = 300e-12
LOGIC_LOAD = "5f"
COMPARED = 140
WARMUP_BITS = 16
LATENCY_UI = 28
MAX_STEP = 2e-12

DCC_SETTLE = 1.5e-9
TRIM_SETTLE = 0.4e-9
SEARCH_STEP = 4e-12
SEARCH_STROBES = 3
STROBE_SPACING = 0.25e-9
CLOCK_LOAD = "60f"

# dynamic latch nodes float at the operating point while the dividers are held in reset, so
# every node gets a 1 Gohm shunt (under 1 nA); some corners also need more newton iterations
# a gmin step, which in turn can stall the .ic-held search decks, so each set is tried in turn
TRACE = []
SEARCH_SOLVER = ["rshunt=1e9", "rshunt=1e9 itl1=500 gminsteps=100", "rshunt=1e8 itl1=500"]
LANE_SOLVER = ["rshunt=1e9 itl1=500 gminsteps=100", "rshunt=1e9", "rshunt=1e8 itl1=500"]


def environment():
    corner = os.environ.get("SIGNOFF_CORNER")
    vdd = os.environ.get("SIGNOFF_VDD")
    duty = os.environ.get("SIGNOFF_DUTY")
    if not corner or not vdd or duty is None:
        raise spice.SimulationError("SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_DUTY must be set")
    return corner, float(vdd), 0.5 + float(duty) / 100


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def clock_sources(vdd, duty, stop):
    """ck8_p and ck8_n with the source's duty error, complementary, through 100 ohm."""
    high = duty * CK8
    points_p, points_n = [(0, 0)], [(0, vdd)]
    start = 20e-12
    time = start
    while time < stop:
        rise, fall = time, time + high
        points_p += [(rise, 0), (rise + CLOCK_EDGE, vdd), (fall, vdd), (fall + CLOCK_EDGE, 0)]
        points_n += [(rise, vdd), (rise + CLOCK_EDGE, 0), (fall, 0), (fall + CLOCK_EDGE, vdd)]
        time += CK8
    first_rise = start + CLOCK_EDGE / 2
    return (
        [f"vck8p ck8_p_src 0 {pwl(points_p)}", f"rck8p ck8_p_src ck8_p {CLOCK_SOURCE_OHM}",
         f"vck8n ck8_n_src 0 {pwl(points_n)}", f"rck8n ck8_n_src ck8_n {CLOCK_SOURCE_OHM}"],
        first_rise,
    )


def static_source(name, node, level):
    return [f"v{name} {node}_src 0 {level:.6g}", f"r{name} {node}_src {node} {CONTROL_SOURCE_OHM}"]


def code_sources(prefix, count, code, vdd):
    lines = []
    for bit in range(count):
        lines += static_source(f"{prefix}{bit}", f"{prefix}{bit}", vdd if (code >> bit) & 1 else 0)
    return lines


def trim_bits(signed):
    """Sign-magnitude comparator trim: bit 4 is the sign, bits 3..0 the magnitude."""
    if not -15 <= signed <= 15:
        raise ValueError(f"trim {signed} out of range")
    return (16 if signed < 0 else 0) | abs(signed)


def common_deck(title):
    return [title, spice.corner_header(), spice.cell_netlist()] + [spice.level(name) for name in LEVELS]


# stand-in search on the transistor detector and comparator

def search_deck(vdd, duty, dcc_code, trim, cal_short, settle):
    stop = settle + (SEARCH_STROBES - 1) * STROBE_SPACING + 0.25e-9
    clocks = clock_sources(vdd, duty, stop)[0]
    lines = common_deck("tx16 lane: dcc and trim search step")
    lines += [
        f".param supply={vdd}",
        "vdd vdd 0 {supply}",
        "ibias vdd iref 50u",
        "riref vdd iref 200k",
        "xbias iref vb_cml vb_drv vb_dac vdd 0 bias",
    ] + clocks + code_sources("dcc", 6, dcc_code, vdd) + code_sources("trim", 5, trim_bits(trim), vdd)
    lines += static_source("short", "cal_short", vdd if cal_short else 0)
    strobe_points = [(0, 0)]
    for index in range(SEARCH_STROBES):
        edge = settle + index * STROBE_SPACING
        strobe_points += [(edge, 0), (edge + 15e-12, vdd), (edge + 100e-12, vdd), (edge + 115e-12, 0)]
    lines += [f"vstrobe cmp_clk_src 0 {pwl(strobe_points)}", f"rstrobe cmp_clk_src cmp_clk {DATA_SOURCE_OHM}"]
    middle = vdd / 2
    lines += [
        "xbuf ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac ck8 ck8b vdd 0 ckbuf_dcc",
        f"cloadp ck8 0 {CLOCK_LOAD}",
        f"cloadn ck8b 0 {CLOCK_LOAD}",
        "xsense ck8 ck8b cal_short cmp_clk trim0 trim1 trim2 trim3 trim4 cmp_out vdd 0 dccsense",
        "* the filter starts balanced at mid-supply, so its difference only grows towards its sign",
        f".ic v(xsense.fp)={middle} v(xsense.fn)={middle} "
        f"v(xsense.xfilter.midp)={middle} v(xsense.xfilter.midn)={middle}",
        f".option {spice.SOLVER}",
        f".tran {SEARCH_STEP:.1e} {stop:.4e} 0 {SEARCH_STEP:.1e}",
        ".control",
        "run",
    ]
    for index in range(SEARCH_STROBES):
        sample = settle + index * STROBE_SPACING + 0.2e-9
        lines.append(f"meas tran decision{index} find v(cmp_out) at={sample:.4e}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_says_high(vdd, duty, dcc_code, trim, cal_short, tag):
    settle = TRIM_SETTLE if cal_short else DCC_SETTLE
    text = spice.run_with_fallback(search_deck(vdd, duty, dcc_code, trim, cal_short, settle),
                                   f"search_{tag}", SEARCH_SOLVER)
    names = [f"decision{index}" for index in range(SEARCH_STROBES)]
    values = spice.measures(text, names)
    votes = sum(values[name] > vdd / 2 for name in names)
    high = votes * 2 > SEARCH_STROBES
    TRACE.append({"step": "trim" if cal_short else "dcc", "dcc_code": dcc_code, "trim": trim,
                  "votes": int(votes), "high": bool(high)})
    return high


def trim_search(vdd, duty, dcc_code, tag):
    """Binary search of the signed trim with the inputs shorted behind the filter."""
    low, high = -15, 15
    while low < high:
        middle = (low + high) // 2
        if comparator_says_high(vdd, duty, dcc_code, middle, True, f"{tag}_trim{middle:+d}"):
            high = middle
        else:
            low = middle + 1
    return low


def dcc_search(vdd, duty, trim, tag, start=0, first_bit=5):
    """Successive approximation of dcc_code: a bit stays set while ck8's duty is still low."""
    code = start
    for bit in range(first_bit, -1, -1):
        trial = code | (1 << bit)
        if not comparator_says_high(vdd, duty, trial, trim, False, f"{tag}_dcc{trial}"):
            code = trial
    return code


def search(vdd, duty):
    """Offset trim with the inputs shorted, then the DCC search with that trim."""
    trim = trim_search(vdd, duty, 32, "trim")
    code = dcc_search(vdd, duty, trim, "dcc")
    return code, trim


# the lane itself

def line_bits(count):
    pattern = measure.prbs7(127)
    return np.resize(pattern, count)


def data_sources(vdd, bits, first_launch):
    """d8[j] carries line bits j, j+8, ...: one 500 ps symbol per word slot."""
    lines = []
    words = len(bits) // 8
    for lane in range(8):
        level = 0.0
        points = [(0, 0.0)]
        for word in range(words):
            value = vdd * bits[8 * word + lane]
            time = first_launch + word * 4 * CK8
            if value != level:
                points += [(time, level), (time + DATA_EDGE, value)]
                level = value
        lines += [f"vd{lane} d{lane}_src 0 {pwl(points)}", f"rd{lane} d{lane}_src d{lane} {DATA_SOURCE_OHM}"]
    return lines


def lane_deck(vdd, duty, dcc_code, trim, ffe_code, bits, stop):
    first_rise = clock_sources(vdd, duty, 0)[1]
    release_edge = first_rise + CK8 * np.ceil((RESET_RELEASE - first_rise) / CK8)
    first_launch = release_edge + D8_LAUNCH
    if stop is None:
        stop = first_launch + (WARMUP_BITS + COMPARED + 2 + LATENCY_UI) * UI
    clocks = clock_sources(vdd, duty, stop)[0]
    lines = common_deck("tx16 lane: prbs7 through pads and channel")
    lines.append(CHANNEL.read_text())
    lines += [
        f".param supply={vdd}",
        "vdd vdd 0 {supply}",
        "ibias vdd iref 50u",
        "riref vdd iref 200k",
    ] + clocks
    lines += [f"vrst rst_n_src 0 {pwl([(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + 20e-12, vdd)])}",
              f"rrst rst_n_src rst_n {CONTROL_SOURCE_OHM}"]
    lines += data_sources(vdd, bits, first_launch)
    lines += code_sources("pe", 15, (1 << ffe_code) - 1, vdd)
    lines += code_sources("dcc", 6, dcc_code, vdd)
    lines += code_sources("trim", 5, trim_bits(trim), vdd)
    lines += static_source("clk", "cmp_clk", 0) + static_source("short", "cal_short", 0)
    lines += [
        "xdut vdd 0 ck8_p ck8_n rst_n d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck500",
        "+ pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 pe8 pe9 pe10 pe11 pe12 pe13 pe14",
        "+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 trim0 trim1 trim2 trim3 trim4 cmp_clk cal_short cmp_out",
        "+ iref txp txn tx16_analog",
        f"cck1 ck1 0 {LOGIC_LOAD}",
        f"cck500 ck500 0 {LOGIC_LOAD}",
        "xchannel txp txn rxp rxn channel",
        "xrx rxp rxn 0 rx_term",
        f".option {spice.SOLVER}",
        f".tran {MAX_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
        ".control",
        "set filetype=ascii",
        "run",
        "write lane.raw v(rxp) v(rxn) i(vdd) v(ck8_p)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), first_launch


def main():
    corner, vdd, duty = environment()
    if not CHANNEL.is_file():
        raise spice.SimulationError(f"no channel netlist at {CHANNEL}; run make channel")
    folder = spice.workdir()

    before = cpu_seconds()
    dcc_code, trim = search(vdd, duty)
    search_cpu = cpu_seconds() - before
    (folder / "search_trace.json").write_text(json.dumps(TRACE, indent=1))

    ffe_code = best_code(corner)
    total_bits = 8 * int(np.ceil((WARMUP_BITS + COMPARED + 2) / 8))
    bits = line_bits(total_bits)
    deck, first_launch = lane_deck(vdd, duty, dcc_code, trim, ffe_code, bits, None)
    before = cpu_seconds()
    spice.run_with_fallback(deck, "lane", LANE_SOLVER, folder)
    lane_cpu = cpu_seconds() - before

    wave = spice.read_raw_ascii(folder / "lane.raw")
    time = np.asarray(wave["time"])
    differential = np.asarray(wave["v(rxp)"]) - np.asarray(wave["v(rxn)"])
    supply = -np.asarray(wave["i(vdd)"])

    settle = 8
    first = WARMUP_BITS - settle
    sent = bits[first:first + settle + COMPARED]
    t_start = first_launch + first * UI
    opening = measure.eye(time, differential, UI, sent, t_start=t_start, settle_ui=settle,
                          max_delay_ui=LATENCY_UI)
    if opening.samples < COMPARED:
        raise spice.SimulationError(f"only {opening.samples} bits fell inside the run")
    errors, compared = opening.errors, opening.samples
    height, width = opening.height, opening.width
    window_start = t_start + settle * UI + opening.delay - UI / 2
    window_stop = window_start + compared * UI
    energy = measure.energy_pj_per_bit(time, supply, vdd, compared, t0=window_start, t1=window_stop)

    np.savez_compressed(folder / "lane_eye.npz", time=time, differential=differential, ui=UI,
                        bits=sent, t_start=t_start, delay=opening.delay, settle=settle)
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.4f}")
    print(f"energy_pj_bit = {energy:.4f}")
    print(f"ffe_code = {ffe_code}")
    print(f"dcc_code = {dcc_code}")
    print(f"trim_code = {trim}")
    print(f"cpu_s = {lane_cpu:.1f}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
