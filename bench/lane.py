#!/usr/bin/env python3
"""tx16 lane: PRBS7 through the whole transistor lane, pads, channel and receiver."""

import json
import os
import resource
import sys
from dataclasses import dataclass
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
RESET_RELEASE = 0.3e-9
D8_LAUNCH = 300e-12
LOGIC_LOAD = "5f"
COMPARED = 140
WARMUP_BITS = 16
SETTLE_BITS = 8
LATENCY_UI = 24
# a 3 ps step against 2 ps moved the tt eye by -0.55 mV and the far-end duty error by +0.05 %
# for 28 % fewer time points
MAX_STEP = 3e-12

TRIM_LIMIT = 15
DCC_BITS = 6
DCC_START = 32
REFINED_BITS = 3
SEARCH_STEP = 4e-12
CLOCK_PERIODS = 1
MEAN_PERIODS = 1
STROBE_START = 0.05e-9
STROBE_SPACING = 0.2e-9
DECISION_DELAY = 0.15e-9
SESSION_STROBES = 7
OPEN_SESSIONS = 4
DIRECT_MARGIN = 10e-3
DETECTOR = ("trim", "cal_short", "cmp_")

# dynamic nodes float while the dividers are held in reset, so every node gets a 1 nS shunt
# (0.7 nA at vdd). Gmin stepping on that shunt converges in most runs; where it fails, the
# operating point is taken from Newton started at that of a stronger shunt, found by source or
# gmin stepping. A 100 nS shunt itself loads the bias lines (vb_drv 31 mV low, eye 17 % low at
# tt). A later set runs only after a failed operating point or time step
SOLVER_SETS = ["rshunt=1e9 itl1=500 gminsteps=100",
               ("rshunt=1e9", "rshunt=1e7 noopiter gminsteps=0"),
               ("rshunt=1e9", "rshunt=1e7 noopiter"),
               ("rshunt=1e9", "rshunt=5e6 noopiter gminsteps=0")]
# comparator sessions hold every node but the detector's, so their operating point is easy
SESSION_SETS = ["rshunt=1e9", "rshunt=1e9 itl1=500"]


def environment():
    corner = os.environ.get("SIGNOFF_CORNER")
    vdd = os.environ.get("SIGNOFF_VDD")
    duty = os.environ.get("SIGNOFF_DUTY")
    if not corner or not vdd or duty is None:
        raise spice.SimulationError("SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_DUTY must be set")
    settle = float(os.environ.get("SIGNOFF_SEARCH_SETTLE") or 1)
    if not settle >= 1:
        raise ValueError(f"search_settle {settle} must be at least 1")
    return corner, float(vdd), 0.5 + float(duty) / 100, settle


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


# stand-in search on the transistor clock path, detector and comparator

FILTER_NODES = {"midp": "xsense.xfilter.midp", "midn": "xsense.xfilter.midn",
                "fp": "xsense.fp", "fn": "xsense.fn"}


def filter_start(means, ripple, cal_short):
    """Filter node voltages in steady state at the start of a run, from the ck8 and ck8b means.

    ripple holds each node's offset from its mean at that phase of the clock.
    With the short on, the two equal sections a side put the outputs halfway
    between the means and each middle node halfway to them.
    """
    high, low = means
    if cal_short:
        shorted = (high + low) / 2
        levels = {"midp": (high + shorted) / 2, "midn": (low + shorted) / 2, "fp": shorted, "fn": shorted}
    else:
        levels = {"midp": high, "midn": low, "fp": high, "fn": low}
    return {FILTER_NODES[name]: level + ripple.get(name, 0.0) for name, level in levels.items()}


def search_deck(vdd, duty, code, trim, cal_short, stop, strobes, filter_nodes, snapshot=None):
    """ckbuf_dcc with the lane's ck8 loads, the duty filter and the comparator.

    The filter nodes start at the voltages of filter_nodes. A clock run
    (no snapshot) starts from its operating point with the dividers in
    reset and saves every node. A comparator run continues from snapshot,
    the node voltages of a clock run at a whole number of periods, so that
    the clock path carries on where that run left it; it has no control
    block, because a session drives it. Nodes missing from the snapshot are
    left to the operating point.
    """
    lines = common_deck("tx16 lane: dcc and trim search step")
    lines += supply_lines(vdd) + ["xbias iref vb_cml vb_drv vb_dac vdd 0 bias"]
    lines += clock_sources(vdd, duty, stop)[0]
    lines += static_source("rst", "rst_n", vdd) if snapshot else reset_source(vdd, 0.1e-9)
    lines += code_sources("dcc", DCC_BITS, code, vdd) + code_sources("trim", 5, trim_bits(trim), vdd)
    lines += static_source("short", "cal_short", vdd if cal_short else 0)
    lines += static_source("odd", "odd", 0) + static_source("even", "even", 0)
    lines += code_sources("pe", 15, 0, vdd)
    strobe_points = [(0, 0)]
    for edge in strobes:
        strobe_points += [(edge, 0), (edge + 15e-12, vdd), (edge + 100e-12, vdd), (edge + 115e-12, 0)]
    lines += [f"vstrobe cmp_clk_src 0 {pwl(strobe_points)}", f"rstrobe cmp_clk_src cmp_clk {DATA_SOURCE_OHM}"]
    lines += [
        "xclock ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac rst_n ck8 ck8b ck4 ck4b ck2 ck2b",
        "+ ck1 ck1b ck500 ck500b vdd 0 clockpath",
        "* nine cml clock pairs with the data held",
        "xfinal odd even ck8 ck8b pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 pe8 pe9 pe10 pe11 pe12 pe13 pe14",
        "+ vb_cml vb_drv txp txn vdd 0 finalstage",
        "cpadp txp 0 150f",
        "cpadn txn 0 150f",
        "rload txp txn 100",
        f"cck1 ck1 0 {LOGIC_LOAD}",
        f"cck500 ck500 0 {LOGIC_LOAD}",
        "xsense ck8 ck8b cal_short cmp_clk trim0 trim1 trim2 trim3 trim4 cmp_out vdd 0 dccsense",
    ]

    nodes = dict(snapshot or {})
    nodes.update(filter_nodes)
    items = [f"v({node})={value:.6g}" for node, value in nodes.items()]
    lines += [".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]
    vectors = " ".join(f"v({name})" for name in ("ck8", "ck8b", "cmp_out", *FILTER_NODES.values()))
    lines += [f".option {spice.SOLVER}", f".tran {SEARCH_STEP:.1e} {stop:.4e} 0 {SEARCH_STEP:.1e}"]
    if snapshot:
        lines += [f".save {vectors}", ".end", ""]
    else:
        lines += [".control", "set filetype=ascii", "run", "write search.raw all", ".endc", ".end", ""]
    return "\n".join(lines)


def ripple(time, values, instant):
    """Offset of a slowly settling clock-filtered node from its mean at instant, over the two periods before."""
    last = measure.mean_over(time, values, instant - CK8, instant)
    before = measure.mean_over(time, values, instant - 2 * CK8, instant - CK8)
    return float(np.interp(instant, time, values)) - (last + (last - before) / 2)


def detector_node(node):
    """A node of the detector or its controls, device-internal ones (n.xsense...#di) too."""
    return "xsense." in node or node.startswith(DETECTOR)


class StandIn:
    """Comparator decisions on the transistor circuit, each with the filter settled.

    A short run of the clock path with its real loads gives the means of ck8
    and ck8b at a code, the filter's ripple about them and a snapshot of
    every node. A comparator session then continues from that snapshot with
    the filter nodes at their steady-state voltages, so that the comparator
    sees the settled difference at once. It stays open for later decisions
    at its code and short, between which only the trim lines change.

    Once a trim search has ended inside its range, a DCC decision whose
    settled difference lies further from zero than DIRECT_MARGIN is taken
    from its sign without a strobe. The circuit is noiseless, so a decision
    asked again at the same code, trim and short is the one strobed before.
    """

    def __init__(self, vdd, duty, settle=1.0, folder=None):
        self.vdd, self.duty, self.settle = vdd, duty, settle
        self.folder = Path(folder or spice.workdir())
        self.means = {}
        self.ripple = {}
        self.snapshot = {}
        self.trimmed = False
        self.decided = {}
        self.sessions = {}
        self.trace = []
        self.runs = 0
        self.solver_sets = []
        self.phase = ""

    def guess(self, code):
        """Filter start for a clock run, from the means of the measured codes or else the source duty."""
        known = sorted(self.means, key=lambda other: abs(other - code))[:2]
        if not known:
            means = (self.vdd * self.duty, self.vdd * (1 - self.duty))
        elif len(known) == 1:
            means = self.means[known[0]]
        else:
            first, second = known
            weight = (code - first) / (second - first)
            means = tuple(a + weight * (b - a) for a, b in zip(self.means[first], self.means[second]))
        return filter_start(means, self.ripple[known[0]] if known else {}, False)

    def settled(self, code):
        if code not in self.means:
            end = CK8 * round(self.settle * CLOCK_PERIODS + MEAN_PERIODS)
            begin = end - MEAN_PERIODS * CK8
            deck = search_deck(self.vdd, self.duty, code, 0, False, end + 5e-12, [], self.guess(code))
            _, used = spice.run_with_retry(deck, f"clock{code}", SOLVER_SETS, self.folder)
            self.runs += 1
            self.solver_sets.append(used)
            wave = {name: np.asarray(values)
                    for name, values in spice.read_raw_ascii(self.folder / "search.raw").items()}
            time = wave["time"]
            self.means[code] = tuple(measure.mean_over(time, wave[f"v({node})"], begin, end)
                                     for node in ("ck8", "ck8b"))
            self.ripple[code] = {name: ripple(time, wave[f"v({node})"], end) for name, node in FILTER_NODES.items()}
            self.snapshot[code] = {name[2:-1]: float(np.interp(end, time, values)) for name, values in wave.items()
                                   if name.startswith("v(") and not detector_node(name[2:-1])}
        return self.means[code]

    def difference(self, code):
        high, low = self.settled(code)
        return high - low

    def strobe_time(self, index):
        return self.settle * STROBE_START + index * STROBE_SPACING

    def open(self, code, trim, cal_short):
        """A comparator session at code, past its first strobe, which only leaves the latch in a
        state that a decision left (the operating point's is not one)."""
        strobes = [self.strobe_time(index) for index in range(SESSION_STROBES)]
        nodes = dict(self.snapshot[code])
        nodes.update(filter_start(self.means[code], self.ripple[code], cal_short))
        deck = search_deck(self.vdd, self.duty, code, trim, cal_short, strobes[-1] + DECISION_DELAY + 5e-12,
                           strobes, {}, snapshot=nodes)
        name = f"{'short' if cal_short else 'dcc'}{code}_trim{trim:+d}"
        failures = []
        for number, options in enumerate(SESSION_SETS, start=1):
            session = spice.Session(deck, name, options, self.folder)
            try:
                session.run_to(strobes[0] + DECISION_DELAY)
            except spice.SimulationError as error:
                session.close()
                if not spice.CONVERGENCE.search(error.log):
                    raise
                failures.append(str(error))
                continue
            self.runs += 1
            self.solver_sets.append(number)
            return session
        raise spice.SimulationError(f"{name}: no option set converged: " + "; ".join(failures))

    def close(self):
        for session, _ in self.sessions.values():
            session.close()
        self.sessions = {}

    def __call__(self, code, trim, cal_short):
        difference = self.difference(code)
        step = {"phase": self.phase, "dcc_code": code, "trim": trim, "difference_mv": difference * 1e3}
        if not cal_short and self.trimmed and abs(difference) > DIRECT_MARGIN:
            self.trace.append({**step, "high": bool(difference > 0), "strobed": False})
            return difference > 0
        if (code, trim, cal_short) in self.decided:
            high = self.decided[(code, trim, cal_short)]
            self.trace.append({**step, "high": high, "strobed": False})
            return high

        # a session stays open for later strobes at its code and short, with the trim lines changed
        key = (code, cal_short)
        session, strobe = self.sessions.pop(key, (None, SESSION_STROBES))
        if strobe >= SESSION_STROBES:
            if session:
                session.close()
            if len(self.sessions) >= OPEN_SESSIONS:
                oldest = next(iter(self.sessions))
                self.sessions.pop(oldest)[0].close()
            session, strobe = self.open(code, trim, cal_short), 1
        else:
            for bit in range(5):
                level = self.vdd if (trim_bits(trim) >> bit) & 1 else 0
                session.command(f"alter vtrim{bit} dc = {level:.6g}")
        self.sessions[key] = (session, strobe + 1)
        edge = self.strobe_time(strobe)
        session.run_to(edge + DECISION_DELAY)
        decision = session.measure(f"meas tran decision find v(cmp_out) at={edge + DECISION_DELAY:.6e}")
        seen = (session.measure(f"meas tran positive find v(xsense.fp) at={edge:.6e}")
                - session.measure(f"meas tran negative find v(xsense.fn) at={edge:.6e}"))
        if abs(decision - self.vdd / 2) < 0.3 * self.vdd:
            raise spice.SimulationError(f"comparator output {decision:.3f} V at code {code}, trim {trim} "
                                        "has not resolved")
        high = bool(decision > self.vdd / 2)
        self.decided[(code, trim, cal_short)] = high
        self.trace.append({**step, "high": high, "strobed": True, "input_mv": seen * 1e3})
        return high

    def trim_ended(self, trim):
        self.trimmed = -TRIM_LIMIT < trim < TRIM_LIMIT


def trim_search(high, code):
    """Lowest signed trim at which the shorted comparator says high."""
    low, top = -TRIM_LIMIT, TRIM_LIMIT
    while low < top:
        middle = (low + top) // 2
        if high(code, middle, True):
            top = middle
        else:
            low = middle + 1
    return low


def dcc_search(high, trim, start=0, first_bit=DCC_BITS - 1):
    """Successive approximation: a bit stays set while ck8's duty is still called low."""
    code = start
    for bit in range(first_bit, -1, -1):
        trial = code | (1 << bit)
        if not high(trial, trim, False):
            code = trial
    return code


def nearest(code, difference):
    """Of the bracket code, code + 1 the one with the smaller settled filter difference.

    The search leaves code called low and code + 1 called high, so both lie
    within one LSB of the comparator's threshold; keeping the nearer one
    halves the quantisation error, as the logic's tracking dither does.
    """
    if code + 1 >= 1 << DCC_BITS:
        return code
    return code + 1 if abs(difference(code + 1)) < abs(difference(code)) else code


def search(comparator):
    """Trim, DCC search, trim again and the last DCC bits again, as the sequencer runs them.

    Returns the code, the trim and the low code of the final bracket.
    """
    comparator.phase = "trim"
    trim = trim_search(comparator, DCC_START)
    comparator.trim_ended(trim)
    comparator.phase = "dcc"
    code = dcc_search(comparator, trim)
    comparator.phase = "trim again"
    trim = trim_search(comparator, code)
    comparator.trim_ended(trim)
    comparator.phase = "dcc again"
    code = dcc_search(comparator, trim, start=code & ~((1 << REFINED_BITS) - 1), first_bit=REFINED_BITS - 1)
    return nearest(code, comparator.difference), trim, code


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


def main():
    corner, vdd, duty, settle = environment()
    if not CHANNEL.is_file():
        raise spice.SimulationError(f"no channel netlist at {CHANNEL}; run make channel")
    folder = spice.workdir()

    before = cpu_seconds()
    stand_in = StandIn(vdd, duty, settle, folder)
    dcc_code, trim, bracket = search(stand_in)
    stand_in.close()
    search_cpu = cpu_seconds() - before
    (folder / "search_trace.json").write_text(json.dumps(stand_in.trace, indent=1))
    residual = stand_in.difference(dcc_code)
    lsb = stand_in.difference(min(bracket + 1, 63)) - stand_in.difference(bracket)

    ffe_code = best_code(corner)
    total_bits = 8 * int(np.ceil((WARMUP_BITS + COMPARED + 2) / 8))
    bits = line_bits(total_bits)
    deck, first_launch = lane_deck(vdd, duty, dcc_code, trim, ffe_code, bits)
    before = cpu_seconds()
    _, solver_set = spice.run_with_retry(deck, "lane", SOLVER_SETS, folder)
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
    print(f"ffe_code = {ffe_code}")
    print(f"dcc_code = {dcc_code}")
    print(f"trim_code = {trim}")
    print(f"search_residual_pct = {100 * residual / (2 * vdd):.3f}")
    print(f"search_lsb_pct = {100 * lsb / (2 * vdd):.3f}")
    print(f"search_runs = {stand_in.runs}")
    print(f"solver_set = {solver_set}")
    print(f"search_solver_set = {max(stand_in.solver_sets)}")
    print(f"cpu_s = {lane_cpu:.1f}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
