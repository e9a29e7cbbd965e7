#!/usr/bin/env python3
"""tx16 lane: PRBS7 through the whole transistor lane, pads, channel and receiver."""

import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import measure, spice  # noqa: E402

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
RESET_RELEASE = 0.3e-9
D8_LAUNCH = 300e-12
LOGIC_LOAD = "5f"
COMPARED = 128
WARMUP_BITS = 16
SETTLE_BITS = 8
LATENCY_UI = 24
# a 3 ps step against 2 ps moved the tt eye by -0.55 mV and the far-end duty error by +0.05 %
# for 28 % fewer time points. A 3.5 ps step moved the far-end duty error at tt, -8 % from
# +0.215 to -0.129 % and a 4 ps step to -0.084 %. The ck8 rise lands on the short steps that
# follow each corner of the clock source and the fall on full steps, so their errors differ
MAX_STEP = 3e-12

TRIM_LIMIT = 15
DCC_BITS = 6

# dynamic nodes float while the dividers are held in reset, so every node gets a 1 nS shunt
# (0.7 nA at vdd). Gmin stepping on that shunt converges in most runs; where it fails, the
# operating point is taken from Newton started at that of a stronger shunt, found by source or
# gmin stepping. A 100 nS shunt itself loads the bias lines (vb_drv 31 mV low, eye 17 % low at
# tt). A later set runs only after a failed operating point or time step
SOLVER_SETS = ["rshunt=1e9 itl1=500 gminsteps=100",
               ("rshunt=1e9", "rshunt=1e7 noopiter gminsteps=0"),
               ("rshunt=1e9", "rshunt=1e7 noopiter"),
               ("rshunt=1e9", "rshunt=5e6 noopiter gminsteps=0")]

# gmin stepping fails on the whole lane at every corner before source stepping converges, so the
# lane skips it first: 15 s of operating point against 22 s at tt, nodes within 17 uV
LANE_SOLVER_SETS = ["rshunt=1e9 gminsteps=0"] + SOLVER_SETS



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
    if not -TRIM_LIMIT <= signed <= TRIM_LIMIT:
        raise ValueError(f"trim {signed} out of range")
    return (16 if signed < 0 else 0) | abs(signed)


def supply_lines(vdd):
    return [f".param supply={vdd}", "vdd vdd 0 {supply}", "ibias vdd iref 50u", "riref vdd iref 200k"]


def reset_source(vdd, release):
    return [f"vrst rst_n_src 0 {pwl([(0, 0), (release, 0), (release + 20e-12, vdd)])}",
            f"rrst rst_n_src rst_n {CONTROL_SOURCE_OHM}"]


def common_deck(title):
    return [title, spice.corner_header(), spice.cell_netlist()] + [spice.level(name) for name in LEVELS]



# start state

# the duty filter's nodes, under the lane's tx16_analog instance
FILTER_NODES = ("xsense.xfilter.midp", "xsense.xfilter.midn", "xsense.fp", "xsense.fn")


def held_zero(vdd, prefix):
    """Final-stage latch and mux n outputs at vdd, a line of zeros, by node under prefix."""
    outputs = []
    for line in spice.level("finalstage").splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in ("cml_latch", "cml_mux2"):
            outputs.append(fields[-4])
    if len(outputs) != 9:
        raise spice.SimulationError(f"finalstage holds {len(outputs)} cml_latch and cml_mux2, not 9")
    return {f"{prefix}{node}": vdd for node in outputs}


def start_state(vdd):
    """.ic line for the trained state: the duty filter at mid-rail and the final stage holding zeros.

    The operating point leaves the filter at the rails, where it charges for
    about 7.5 ns and loads ck8 unevenly, and the final stage's latches
    balanced, where the driver's replica loop drifts for tens of ns.
    """
    nodes = {f"xdut.{node}": vdd / 2 for node in FILTER_NODES}
    nodes.update(held_zero(vdd, "xdut.xfinal."))
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in nodes.items())


# the lane itself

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


def launch_time():
    first_rise = clock_sources(1, 0.5, 0)[1]
    release_edge = first_rise + CK8 * np.ceil((RESET_RELEASE - first_rise) / CK8)
    return release_edge + D8_LAUNCH


def lane_deck(vdd, duty, dcc_code, trim, ffe_code, bits):
    first_launch = launch_time()
    stop = first_launch + (WARMUP_BITS + COMPARED + 2 + LATENCY_UI) * UI
    lines = common_deck("tx16 lane: prbs7 through pads and channel")
    lines.append(CHANNEL.read_text())
    lines += supply_lines(vdd) + clock_sources(vdd, duty, stop)[0] + reset_source(vdd, RESET_RELEASE)
    lines += data_sources(vdd, bits, first_launch)
    lines += code_sources("pe", 15, (1 << ffe_code) - 1, vdd)
    lines += code_sources("dcc", DCC_BITS, dcc_code, vdd)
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
        start_state(vdd),
        f".option {spice.SOLVER}",
        ".save v(rxp) v(rxn) i(vdd) v(xdut.ck8) v(xdut.ck8b)",
        f".tran {MAX_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
        ".control",
        "set filetype=ascii",
        "run",
        "write lane.raw v(rxp) v(rxn) i(vdd) v(xdut.ck8) v(xdut.ck8b)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), first_launch


@dataclass(frozen=True)
class Score:
    errors: int
    bits: int
    height: float
    width: float
    delay: float
    center: float
    window: tuple
    slot_difference: float


def score(time, differential, sent, t_start, settle):
    """Errors, bits compared, eye and slot timing of the far-end waveform against the bits sent."""
    opening = measure.eye(time, differential, UI, sent, t_start=t_start, settle_ui=settle,
                          max_delay_ui=LATENCY_UI)
    window_start = t_start + settle * UI + opening.delay - UI / 2

    # a wrong bit can take its crossing with it, and the error count then tells the story
    try:
        difference = measure.slot_difference(time, differential, UI, sent, t_center=t_start + opening.center,
                                             settle_ui=settle).difference
    except ValueError:
        if opening.errors == 0:
            raise
        difference = None
    return Score(errors=opening.errors, bits=opening.samples, height=opening.height, width=opening.width,
                 delay=opening.delay, center=opening.center,
                 window=(window_start, window_start + opening.samples * UI), slot_difference=difference)


def far_end_duty_error_pct(slot_difference, first_line_bit):
    """Duty error of ck8 seen at the far end, positive when the bits sent while ck8 is high are long.

    The even stream, sent while ck8 is high, carries the odd line bits, so
    the ck8-high slot is the odd-index slot when the compared bits start on
    an even line bit.
    """
    high_minus_low = -slot_difference if first_line_bit % 2 == 0 else slot_difference
    return 100 * high_minus_low / 2 / CK8


def ck8_duty_error_pct(time, ck8, ck8b, start, stop):
    """Duty error of the differential ck8 over whole periods in [start, stop]."""
    keep = (time >= start) & (time <= stop)
    return 100 * (measure.duty(time[keep], ck8[keep] - ck8b[keep], 0.0) - 0.5)


def recorded_bits(path, count):
    """Line bits of a d8 recording, one 500 ps slot a line in hex, by the datasheet's map.

    Slot w carries line bits 8w to 8w + 7, d8[j] the j-th of them.
    """
    slots = []
    for number, text in enumerate(Path(path).read_text().split("\n"), start=1):
        text = text.strip()
        if not text:
            continue
        if not re.fullmatch(r"[0-9a-fA-F]{1,2}", text):
            raise ValueError(f"{path}:{number}: '{text}' is not one d8 value in hex")
        slots.append(int(text, 16))
    needed = -(-count // 8)
    if len(slots) < needed:
        raise ValueError(f"{path} holds {len(slots)} slots, {needed} are needed")
    bits = np.array([(slot >> lane) & 1 for slot in slots[:needed] for lane in range(8)], dtype=np.int8)
    return bits[:count]


def prbs7_phase(bits):
    """Offset of a line sequence within the PRBS7 cycle; raises where it is not PRBS7 in order."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.size < 14:
        raise ValueError(f"{bits.size} bits cannot place a PRBS7 phase")
    reference = measure.prbs7(127 + bits.size)
    for offset in range(127):
        if np.array_equal(reference[offset:offset + bits.size], bits):
            return offset
    raise ValueError("the recorded line is not PRBS7 in order")


def agreement_pct(model, transistor):
    """Model against transistors, in per cent of the transistor figure, either sign counted."""
    if not transistor > 0:
        raise ValueError(f"transistor figure {transistor} cannot scale an agreement")
    return 100 * abs(model - transistor) / transistor


def main():
    corner, vdd, duty = environment()
    if not CHANNEL.is_file():
        raise spice.SimulationError(f"no channel netlist at {CHANNEL}; run make channel")
    folder = spice.workdir()

    # codes and d8 from the logic, trained on the model at this corner and input
    import model as model_bench

    before = cpu_seconds()
    trained = model_bench.train(100 * (duty - 0.5), folder)
    model_cpu = cpu_seconds() - before
    dcc_code, trim_code, ffe_code = (int(trained[name]) for name in ("dcc_code", "trim_code", "ffe_code"))

    total_bits = 8 * int(np.ceil((WARMUP_BITS + COMPARED + 2) / 8))
    bits = recorded_bits(trained["record"], total_bits)
    phase = prbs7_phase(bits)
    deck, first_launch = lane_deck(vdd, duty, dcc_code, trim_code, ffe_code, bits)
    before = cpu_seconds()
    _, solver_set = spice.run_with_retry(deck, "lane", LANE_SOLVER_SETS, folder)
    lane_cpu = cpu_seconds() - before

    wave = spice.read_raw_ascii(folder / "lane.raw")
    time = np.asarray(wave["time"])
    differential = np.asarray(wave["v(rxp)"]) - np.asarray(wave["v(rxn)"])
    supply = -np.asarray(wave["i(vdd)"])

    first = WARMUP_BITS - SETTLE_BITS
    sent = bits[first:first + SETTLE_BITS + COMPARED]
    t_start = first_launch + first * UI
    result = score(time, differential, sent, t_start, SETTLE_BITS)
    if result.bits < COMPARED:
        raise spice.SimulationError(f"only {result.bits} bits fell inside the run")
    energy = measure.energy_pj_per_bit(time, supply, vdd, result.bits, t0=result.window[0],
                                       t1=result.window[1])
    # ck8 over as many periods as bits compared, after the warm-up
    launch_start = first_launch + WARMUP_BITS * UI
    ck8_error = ck8_duty_error_pct(time, np.asarray(wave["v(xdut.ck8)"]), np.asarray(wave["v(xdut.ck8b)"]),
                                   launch_start, launch_start + COMPARED * UI)

    np.savez_compressed(folder / "lane_eye.npz", time=time, differential=differential, ui=UI,
                        bits=sent, t_start=t_start, delay=result.delay, settle=SETTLE_BITS)
    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print(f"eye_height_mv = {result.height * 1e3:.2f}")
    print(f"eye_width_ui = {result.width:.4f}")
    print(f"energy_pj_bit = {energy:.4f}")
    if result.slot_difference is not None:
        print(f"duty_error_pct = {far_end_duty_error_pct(result.slot_difference, first):.3f}")
    print(f"ck8_duty_error_pct = {ck8_error:.3f}")
    print(f"latency_ui = {result.delay / UI:.2f}")
    print(f"model_eye_height_mv = {trained['eye_height_mv']:.2f}")
    print(f"model_eye_width_ui = {trained['eye_width_ui']:.4f}")
    print(f"model_ck8_duty_pct = {trained['table_duty_pct']:.3f}")
    print(f"model_ck8_tracking_pct = {trained['ck8_duty_pct']:.3f}")
    print(f"model_height_error_pct = {agreement_pct(trained['eye_height_mv'], result.height * 1e3):.2f}")
    print(f"model_width_error_pct = {agreement_pct(trained['eye_width_ui'], result.width):.2f}")
    print(f"model_ck8_error_pct = {abs(trained['table_duty_pct'] - (50 + ck8_error)):.3f}")
    print(f"ffe_code = {ffe_code}")
    print(f"dcc_code = {dcc_code}")
    print(f"trim_code = {trim_code}")
    print(f"prbs7_phase = {phase}")
    print(f"solver_set = {solver_set}")
    print(f"cpu_s = {lane_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
