#!/usr/bin/env python3
"""Comparator decisions on the transistor detector, and the sequencer's search order."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from tx16 import measure, spice  # noqa: E402
from lane import (CK8, DATA_SOURCE_OHM, DCC_BITS, LOGIC_LOAD, SOLVER_SETS, TRIM_LIMIT, clock_sources,  # noqa: E402
                  code_sources, common_deck, pwl, reset_source, static_source, supply_lines, trim_bits)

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

# comparator sessions hold every node but the detector's, so their operating point is easy
SESSION_SETS = ["rshunt=1e9", "rshunt=1e9 itl1=500"]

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
