#!/usr/bin/env python3
"""tx16 dcc: residual duty error and DAC span over fixed-seed mismatch runs."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cmptrim  # noqa: E402
import lane  # noqa: E402
import transistor_search  # noqa: E402
from tx16 import built, measure, spice  # noqa: E402
from tx16.stimulus import CK8_EDGE_MAX, CK8_EDGE_MIN  # noqa: E402

CK8 = lane.CK8
CLOCK_SOURCE_OHM = 100
CODE_EDGE = 20e-12
FIRST_RISE = 20e-12
# against 1 ps at ss (25 ps edge, the stepped codes at -8, 0 and +8 % input) a 4 ps step moved the ck8
# duty by at most 0.14 % and the detector difference by up to 2.1 mV, and 2 ps by at most 0.03 %
STEP = 4e-12

SEEDS = tuple(range(1, 11))
MISMATCHED = ("ckbuf_dcc", "duty_filter", "strongarm")
EDGES = (CK8_EDGE_MIN, CK8_EDGE_MAX)
GRID_STEP = 0.5
GRID_LIMIT = 8.0

# codes that tx16_dcc applies, DCC_LOW and DCC_HIGH of the logic
WINDOW = (6, 57)
RTL_WINDOW = re.compile(r"localparam\s+logic\s*\[5:0\]\s*DCC_(LOW|HIGH)\s*=\s*6'd(\d+)\s*;")

# the transfer is measured at these codes, each from its own operating point, and the input
# duty errors within each run; the first segment settles from the operating point, the others
# from an input step
STEPPED_CODES = (32, 16, 48, 0, 63)
STEPPED_ERRORS = (0.0, -8.0, 8.0)
FIRST_SETTLE_PERIODS = 1
SETTLE_PERIODS = 1
MEASURED_PERIODS = 1
LSB_GUESS = 0.4

# every stepped run's gmin stepping failed before source stepping found the operating point, so the
# first edge at a code takes it from source stepping alone in a run cut to two time steps (5.7 s
# against 15.8 s at ss, code 32, every node within 1 uV). KLU's source stepping failed at tt, codes
# 0, 16 and 48
GUIDE_SETS = ["rshunt=1e9 noopiter gminsteps=0"]

# each run starts Newton at that operating point with KLU, which left every figure of the run within
# 0.0001 % and 1 uV, and took 9.4 s against 12.3 s for the transient at tt, code 32. No gmin
# stepping, because dynamic gmin stepping lands on another operating point (nodes up to 0.18 V apart)
STARTED_SET = "rshunt=1e9 gminsteps=0 klu"
START_TOLERANCE = 1e-3

ALONE_CODES = (16, 32, 48)

# one period against two moved the ck8 duty at code 48 by -0.0032 % nominal and -0.0029 % at seed
# 10 (tt), so a seed's offset from the nominal buffer by 0.0003 %
ALONE_PERIODS = 1

# detector sessions, strobed as the comparator alone in cmptrim
STROBE_EDGE = cmptrim.STROBE_EDGE
STROBE_START = 0.05e-9
STROBE_PERIOD = cmptrim.STROBE_PERIOD
STROBE_HIGH = cmptrim.STROBE_HIGH
DECISION_DELAY = STROBE_PERIOD - 0.05e-9

# the output latch holds the decision until the next strobe, so a decision is read 0.15 ns after
# its strobe once the comparator has regenerated, and the session runs on to DECISION_DELAY, where
# the trim lines change, only when it strobes again. A bisection at seed 2, trim 0 (tt) took 5.4 s
# against 6.7 s and ended at the same flip point (-10.90 mV)
READ_DELAY = 0.15e-9
FLIP_RESOLUTION = 0.3e-3
FLIP_SPAN = 60e-3
BISECTIONS = 14
OP_SETS = ["rshunt=1e9", "rshunt=1e9 gminsteps=0", "rshunt=1e9 noopiter", "rshunt=1e9 itl1=500 gminsteps=100"]

# KLU took 1.7 s against 2.0 s for an alone run at tt, code 32, and a seed's alone run starts
# Newton at the nominal operating point
ALONE_SETS = [f"{options} klu" for options in OP_SETS]

# a 10 ps step moved flip points by up to 2.3 mV (seed 1, trim 0 at tt: -0.59 mV against -2.93 mV). 5 ps
# against 2.5 ps gave the same flip point for seeds 1, 3 and 4 at tt (-2.93, -3.87 and -2.23 mV) and seeds 1
# and 2 at ss (-3.16 and -2.93 mV). Seed 2 at tt (trim -3) gave 0.59 mV at 5 ps and at 1.2 ps but 0.12 mV at
# 2.5 ps, because decisions within about 0.5 mV of its flip point change with the step at every step tried.
# Gear at 2.5 ps gave the flips of 5 ps (seeds 1 and 3 at tt) and gear at 5 ps did not (-0.59 mV), so the
# fallbacks are trap and gear at 2.5 ps. A bisection of 11 decisions took 8.1 s at 5 ps against 5.4 s at
# 10 ps, and KLU gave the same flips in the same time. No session lost its step in the six dcc runs at 5 ps
DETECTOR_SETS = [("rshunt=1e9", 5e-12), ("rshunt=1e9", 2.5e-12), ("rshunt=1e9 method=gear", 2.5e-12)]

# Newton from the dc start failed at every session's operating point before dynamic gmin stepping found it,
# so the sessions go straight to gmin stepping, which took the operating point from 0.12 to 0.08 cpu s at
# tt (seed 3), for some 220 sessions a run. The filter and comparator nodes came out the same to the last
# digit; only the output latch, which the session's first strobe sets, came up the other way at -20 mV.
# Newton from the operating point of the seed's first session took 0.02 s, but the sessions took longer
# (14.7 cpu s against 13.7 s for seed 2's decisions at tt), and source stepping at once (0.04 s) saved
# nothing over seeds 2, 5 and 7 (34.3 cpu s against 34.5 s)
DETECTOR_START = "noopiter"

UNIT = re.compile(r"^(nunit_(therm|bin)(?:\[(\d+)\]|(\d+)))\s", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE | re.MULTILINE)
NFIN = re.compile(r"\bnfin\s*=\s*\{?\s*([0-9.]+)\s*\}?", re.IGNORECASE)
MULTIPLE = re.compile(r"\bm\s*=\s*\{?\s*([0-9.]+)\s*\}?", re.IGNORECASE)
THERM_UNITS = tuple(("therm", index) for index in range(1, 8))
BIN_UNITS = tuple(("bin", index) for index in range(3))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# netlist copies with mismatch

def resolved(text, depth=0):
    """Netlist text with every .include replaced by the text of its file."""
    if depth > 4:
        raise spice.SimulationError("netlist includes nest too deep")

    def expand(match):
        path = Path(match.group(1))
        if not path.is_file():
            raise spice.SimulationError(f"netlist includes {path}, which is not there")
        return resolved(path.read_text(), depth + 1)

    return INCLUDE.sub(expand, text)


def cell_lines(text):
    """Each netlist line with its fields and the subcircuit it lies in, None outside one.

    A .subckt or .ends line itself is given with None.
    """
    cell = None
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            yield None, line, fields
            cell = fields[1].lower()
        elif keyword == ".ends":
            cell = None
            yield None, line, fields
        else:
            yield cell, line, fields


def mismatched(text, cells, avt_mv, draw):
    """Netlist text in which every device of the named cells carries a delvtrand.

    The threshold shift of a device is draw() times avt_mv / sqrt(nfin) mV
    (nfin times m where a multiplier is given), in the order of the netlist,
    so a seeded generator gives the same copy each time. Returns the text
    and the number of devices shifted per cell.
    """
    if not avt_mv > 0:
        raise ValueError(f"avt_mv must be positive, got {avt_mv}")
    wanted = {cell.lower() for cell in cells}
    counts = {}
    lines = []
    for cell, line, fields in cell_lines(text):
        if cell in wanted and fields and fields[0].lower().startswith("n"):
            fins = NFIN.search(line)
            if not fins:
                raise ValueError(f"{cell}: device '{fields[0]}' has no nfin")
            multiple = MULTIPLE.search(line)
            count = float(fins.group(1)) * (float(multiple.group(1)) if multiple else 1.0)
            sigma = avt_mv / np.sqrt(count) * 1e-3
            line = f"{line} delvtrand={draw() * sigma:.6e}"
            counts[cell] = counts.get(cell, 0) + 1
        lines.append(line)
    missing = wanted - {cell for cell, count in counts.items() if count}
    if missing:
        raise ValueError(f"no devices found in {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n", counts


def unit_devices(text):
    """Instance names of the DAC units in ckbuf_dcc, keyed ('therm', 1..7) and ('bin', 0..2)."""
    units = {}
    for cell, line, _ in cell_lines(text):
        if cell == "ckbuf_dcc":
            match = UNIT.match(line)
            if match:
                key = (match.group(2).lower(), int(match.group(3) or match.group(4)))
                if key in units:
                    raise ValueError(f"DAC unit {key} appears twice")
                units[key] = match.group(1).lower()
    if set(units) != set(THERM_UNITS + BIN_UNITS):
        raise ValueError(f"ckbuf_dcc must hold units therm 1 to 7 and bin 0 to 2, found {sorted(units)}")
    return units


def input_pair(text):
    """Instance names of the devices that carry the first stage's tail current into the DAC's load nodes.

    The load nodes are the drains of the steering devices, whose sources are
    the DAC units' drains; the pair is every other device that drains into
    them, less any whose drain and source are joined (a MOS capacitor).
    """
    devices = [[field.lower() for field in fields[:4]] for cell, _, fields in cell_lines(text)
               if cell == "ckbuf_dcc" and len(fields) > 4 and fields[0].lower().startswith("n")]
    unit_drains = {fields[1] for fields in devices if UNIT.match(fields[0] + " ")}
    steering = [fields for fields in devices if fields[3] in unit_drains and not UNIT.match(fields[0] + " ")]
    loads = {fields[1] for fields in steering}
    pair = [fields[0] for fields in devices
            if fields[1] in loads and fields not in steering and fields[1] != fields[3]]
    if len(loads) != 2 or len(pair) < 2:
        raise ValueError(f"ckbuf_dcc: no input pair found on the DAC's load nodes {sorted(loads)}")
    return pair


# DAC unit weights from operating points

def unit_on(key, code):
    """Whether a unit steers its current to the side that raises the ck8 duty at this code."""
    kind, index = key
    if kind == "therm":
        return (code >> 3) >= index
    return bool((code >> index) & 1)


def dac_current(code, weights):
    """Differential DAC current: units on add their current at all-on, units off take theirs at all-off."""
    if not 0 <= code < 1 << transistor_search.DCC_BITS:
        raise ValueError(f"code {code} out of range")
    return sum(on if unit_on(key, code) else -off for key, (on, off) in weights.items())


def show_currents(text, names):
    """Drain currents of the named devices from the log of ngspice 'show NAME : ids' commands."""
    currents = {}
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "device":
            devices = fields[1:]
        elif len(fields) >= 2 and fields[0] == "ids" and devices:
            for device, value in zip(devices, fields[1:]):
                try:
                    currents[device.lower()] = float(value)
                except ValueError:
                    raise spice.SimulationError(f"unreadable drain current '{value}' of {device}") from None
            devices = []
    missing = [name for name in names if f"n.xbuf.{name}" not in currents]
    if missing:
        raise spice.SimulationError(f"no drain current for {', '.join(missing)}")
    values = {name: currents[f"n.xbuf.{name}"] for name in names}
    bad = [name for name, value in values.items() if not value > 0]
    if bad:
        raise spice.SimulationError(f"DAC units without drain current: {', '.join(bad)}")
    return values


def weights_deck(vdd, netlist, code, high, names, nodesets=None):
    lines = ["tx16 dcc: DAC unit currents", spice.corner_header(), netlist]
    lines += lane.supply_lines(vdd) + ["xbias iref vb_cml vb_drv vb_dac vdd 0 bias"]
    lines += lane.static_source("ck8p", "ck8_p", vdd if high else 0) + lane.static_source("ck8n", "ck8_n",
                                                                                          0 if high else vdd)
    lines += lane.code_sources("dcc", transistor_search.DCC_BITS, code, vdd)
    lines += ["xbuf ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac ck8 ck8b vdd 0 ckbuf_dcc",
              f".option {spice.SOLVER}"]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in (nodesets or {}).items()]
    lines += [".control", "op", "set filetype=ascii", "write weights.raw all"]
    lines += [f"show n.xbuf.{name} : ids" for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def unit_weights(vdd, netlist, folder, name, nodesets=None):
    """Each unit's drain current with every unit on (code 63) and every unit off (code 0), over the input pair's.

    Each current is the mean of two operating points, with ck8_p high and
    with it low, the states in which the clock spends most of its time; the
    crossing itself cannot be held against the receivers' gain and mismatch.
    The step is a threshold offset against an edge whose swing the pair's
    tail current sets, so each weight is taken relative to that current.
    Returns the weights and the node voltages of the operating points, which
    serve a mismatched copy as nodesets.
    """
    units = unit_devices(netlist)
    pair = input_pair(netlist)
    names = list(units.values()) + pair
    currents = {}
    voltages = {}
    for code in (0, (1 << transistor_search.DCC_BITS) - 1):
        states = []
        for high in (True, False):
            deck = weights_deck(vdd, netlist, code, high, names, (nodesets or {}).get((code, high)))
            text, _ = spice.run_with_retry(deck, f"{name}_code{code}_{'high' if high else 'low'}", OP_SETS, folder)
            states.append(show_currents(text, names))
            raw = spice.read_raw_ascii(Path(folder) / "weights.raw")
            voltages[(code, high)] = {key[2:-1] if key.startswith("v(") else key: values[0]
                                      for key, values in raw.items() if "#" not in key and key != "time"}
        tail = sum(state[device] for state in states for device in pair) / 2
        currents[code] = {device: sum(state[device] for state in states) / 2 / tail for device in names}
    weights = {key: (currents[63][device], currents[0][device]) for key, device in units.items()}
    return weights, voltages


# stepped ck8 duty transfer, nominal devices

@dataclass(frozen=True)
class Segment:
    code: int
    error_pct: float
    periods: int


def schedule_times(segments):
    """Start time of every segment and the end of the last, on whole clock periods."""
    starts = [FIRST_RISE]
    for segment in segments:
        starts.append(starts[-1] + segment.periods * CK8)
    return starts


def clock_sources(vdd, segments, edge):
    """ck8_p and ck8_n as linear ramps of the given edge through 100 ohm, the duty set per segment."""
    points_p, points_n = [(0, 0)], [(0, vdd)]
    starts = schedule_times(segments)
    for segment, start in zip(segments, starts):
        high = (0.5 + segment.error_pct / 100) * CK8
        for period in range(segment.periods):
            rise = start + period * CK8 - edge / 2
            fall = rise + high
            points_p += [(rise, 0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0)]
            points_n += [(rise, vdd), (rise + edge, 0), (fall, 0), (fall + edge, vdd)]
    return [f"vck8p ck8_p_src 0 {lane.pwl(points_p)}", f"rck8p ck8_p_src ck8_p {CLOCK_SOURCE_OHM}",
            f"vck8n ck8_n_src 0 {lane.pwl(points_n)}", f"rck8n ck8_n_src ck8_n {CLOCK_SOURCE_OHM}"]


def code_sources(vdd, segments):
    """dcc0 to dcc5 through the control source resistance, each changing at its segment's start."""
    starts = schedule_times(segments)
    lines = []
    for bit in range(transistor_search.DCC_BITS):
        level = vdd * ((segments[0].code >> bit) & 1)
        points = [(0, level)]
        for segment, start in zip(segments[1:], starts[1:]):
            new = vdd * ((segment.code >> bit) & 1)
            if new != level:
                points += [(start, level), (start + CODE_EDGE, new)]
                level = new
        lines += [f"vdcc{bit} dcc{bit}_src 0 {lane.pwl(points)}",
                  f"rdcc{bit} dcc{bit}_src dcc{bit} {lane.CONTROL_SOURCE_OHM}"]
    return lines


def stepped_deck(vdd, segments, edge, netlist, first_duty_error_pct=0.0, start=None):
    """ckbuf_dcc with the lane's ck8 loads, the code and the input duty stepped segment by segment.

    The filter starts at the ck8 means of the expected first duty error, so
    that its charging current does not pull the buffer's edges. start holds
    node voltages of an earlier operating point at the same code, given as
    nodesets. Parts that load no clock net are left out: the final stage's
    driver and pads (finalstage_without_driver()) and trim_decode, whose
    enable lines come from sources at trim 0 while the comparator is held
    in reset.
    """
    stop = schedule_times(segments)[-1]
    lines = ["tx16 dcc: stepped ck8 duty transfer", spice.corner_header(), netlist]
    loads, pins = finalstage_without_driver()
    lines += [spice.level(name) for name in lane.LEVELS] + [loads]
    lines += lane.supply_lines(vdd) + ["xbias iref vb_cml vb_drv vb_dac vdd 0 bias"]
    lines += clock_sources(vdd, segments, edge) + lane.reset_source(vdd, 0.1e-9)
    lines += code_sources(vdd, segments) + enable_sources(vdd, 0)
    lines += lane.static_source("short", "cal_short", 0) + lane.static_source("strobe", "cmp_clk", 0)
    lines += lane.static_source("odd", "odd", 0) + lane.static_source("even", "even", 0)
    lines += [
        "xclock ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac rst_n ck8 ck8b ck4 ck4b ck2 ck2b",
        "+ ck1 ck1b ck500 ck500b vdd 0 clockpath",
        "xfinal " + " ".join("0" if pin == "vss" else pin for pin in pins) + " finalstage_loads",
        f"cck1 ck1 0 {lane.LOGIC_LOAD}",
        f"cck500 ck500 0 {lane.LOGIC_LOAD}",
        f"xsense ck8 ck8b cal_short cmp_clk {' '.join(cmptrim.ENABLES)} cmp_out vdd 0 sense",
        SENSE.format(enables=" ".join(cmptrim.ENABLES)),
    ]
    first = 0.5 + first_duty_error_pct / 100
    nodes = transistor_search.filter_start((vdd * first, vdd * (1 - first)), {}, False)
    lines += [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in nodes.items())]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in (start or {}).items() if node not in nodes]
    lines += [
        f".option {spice.SOLVER}",
        ".save v(ck8) v(ck8b)",
        f".tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}",
        ".control",
        "set filetype=ascii",
        "run",
        "write stepped.raw v(ck8) v(ck8b)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def finalstage_without_driver():
    """finalstage less its driver, as the subcircuit finalstage_loads, and its pins.

    Unlike blocks.clock_loads(), which keeps only the CML clock pairs, this
    keeps the predrivers, as the runs below were measured with them.

    With the data held, the driver sees only the muxes' glitches through the
    predrivers. Without it and without trim_decode, every stepped point moved
    by at most 0.00008 % and 0.0007 mV at tt, and the nominal transfer took
    62 cpu s against 121 s (trim_decode alone: 0.000007 %, 85 s). At ff with
    wire 2 the segment that code 16 starts from its operating point moved by
    0.0006 % and 0.011 mV, and every other point by under 0.00004 %. The pins
    are those of finalstage that its other instances still use.
    """
    lines = spice.level("finalstage").splitlines()
    kept = [line for line in lines if not line.lower().startswith("xdriver ")]
    heads = [index for index, line in enumerate(kept) if line.lower().startswith(".subckt finalstage ")]
    if len(kept) != len(lines) - 1 or len(heads) != 1:
        raise spice.SimulationError("finalstage must hold one .subckt line and one xdriver line")
    used = {field for index, line in enumerate(kept) if index != heads[0] and not line.startswith("*")
            for field in line.split()[1:]}
    pins = [pin for pin in kept[heads[0]].split()[2:] if pin in used]
    kept[heads[0]] = ".subckt finalstage_loads " + " ".join(pins)
    text = "\n".join(".ends finalstage_loads" if line.strip().lower() == ".ends finalstage" else line
                     for line in kept)
    return text, pins


def segment_figures(time, ck8, ck8b, start, settle, measured):
    """ck8 duty error (%) and mean ck8 minus mean ck8b (V) over the measured periods of a segment.

    The measured periods follow settle periods from start, with a quarter
    period allowed for the delay from the source. Each one's duty is its
    high time, from a rising crossing of ck8 - ck8b to the next falling one,
    over the source period, because the rising edge that ends a segment
    moves with the next segment's duty. Returns None where ck8 has stopped.
    """
    difference = np.asarray(ck8) - np.asarray(ck8b)
    rises = measure.edges(time, difference, 0.0, "rise")
    falls = measure.edges(time, difference, 0.0, "fall")
    first = start + (settle - 0.25) * CK8
    inside = rises[(rises >= first) & (rises < first + measured * CK8)]
    if inside.size != measured or inside[-1] + CK8 > time[-1] or np.any(np.abs(np.diff(inside) - CK8) > CK8 / 4):
        return None
    after = np.searchsorted(falls, inside)
    if after[-1] >= falls.size or np.any(falls[after] - inside >= CK8):
        return None
    high = falls[after] - inside
    mean = measure.mean_over(time, difference, inside[0], inside[0] + measured * CK8)
    return 100 * (float(np.mean(high)) / CK8 - 0.5), mean


def same_point(voltages, start, tolerance=START_TOLERANCE):
    """Whether an operating point has every node of start within tolerance (V)."""
    missing = [node for node in start if node not in voltages]
    if missing:
        raise spice.SimulationError(f"operating point lacks {', '.join(missing[:3])}")
    return all(abs(voltages[node] - value) <= tolerance for node, value in start.items())


def first_point(deck, name, folder):
    """Node voltages of a deck's operating point from a run cut to two time steps, None where none converged."""
    for options in GUIDE_SETS:
        try:
            return spice.cut_point(deck, options, name, folder)
        except spice.SimulationError as error:
            if not spice.CONVERGENCE.search(error.log):
                raise
    return None


def code_run(vdd, code, edge, netlist, folder, solver_sets=lane.SOLVER_SETS, start=None):
    """Duty error and detector difference at one code for each stepped input error, or None where ck8 stopped.

    start holds the node voltages of an operating point at the same code,
    from which Newton starts; without it, first_point() finds one. Where
    neither converges or the run ends at another operating point, the run
    starts again from the solver sets. Also returns the solver set that ran
    (None for a run from start) and the operating point.
    """
    settles = [FIRST_SETTLE_PERIODS] + [SETTLE_PERIODS] * (len(STEPPED_ERRORS) - 1)
    segments = [Segment(code, error, settle + MEASURED_PERIODS) for error, settle in zip(STEPPED_ERRORS, settles)]
    segments.append(Segment(code, STEPPED_ERRORS[-1], 1))
    guess = float(np.clip(STEPPED_ERRORS[0] + (code - transistor_search.DCC_START) * LSB_GUESS, -40, 40))
    name = f"stepped_{edge * 1e12:.0f}ps_code{code}"
    log, ran = None, None
    plain = stepped_deck(vdd, segments, edge, netlist, guess)
    start = start or first_point(plain, name, folder)
    if start:
        deck = stepped_deck(vdd, segments, edge, netlist, guess, start)
        try:
            log = spice.run(deck.replace(spice.SOLVER, STARTED_SET), name, folder)
        except spice.SimulationError as error:
            if not spice.CONVERGENCE.search(error.log):
                raise
        if log and not same_point(spice.operating_point(log), start):
            log = None
    if log is None:
        log, used = spice.run_with_retry(plain, name, solver_sets, folder)
        ran = solver_sets[used - 1]
    waves = spice.read_raw_ascii(Path(folder) / "stepped.raw")
    time = np.asarray(waves["time"])
    starts = schedule_times(segments)
    figures = {(code, segment.error_pct): segment_figures(time, waves["v(ck8)"], waves["v(ck8b)"], begin, settle,
                                                          MEASURED_PERIODS)
               for segment, begin, settle in zip(segments[:-1], starts, settles)}
    return figures, ran, spice.operating_point(log)


def alone_deck(vdd, netlist, code, edge, start=None):
    """ckbuf_dcc alone at one code and zero input error, each output on 60 fF, nodesets from start."""
    segments = [Segment(code, 0.0, FIRST_SETTLE_PERIODS + ALONE_PERIODS), Segment(code, 0.0, 1)]
    stop = schedule_times(segments)[-1]
    lines = ["tx16 dcc: ckbuf_dcc alone", spice.corner_header(), netlist]
    lines += lane.supply_lines(vdd) + ["xbias iref vb_cml vb_drv vb_dac vdd 0 bias"]
    lines += clock_sources(vdd, segments, edge) + code_sources(vdd, segments)
    lines += ["xbuf ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac ck8 ck8b vdd 0 ckbuf_dcc",
              "cck8 ck8 0 60f", "cck8b ck8b 0 60f"]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in (start or {}).items()]
    lines += [f".option {spice.SOLVER}", ".save v(ck8) v(ck8b)", f".tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}",
              ".control", "set filetype=ascii", "run", "write alone.raw v(ck8) v(ck8b)", ".endc", ".end", ""]
    return "\n".join(lines)


def alone_runs(vdd, netlist, folder, starts=None):
    """Duty error and detector difference of ckbuf_dcc alone at each of ALONE_CODES, and the operating points.

    starts maps codes to the node voltages of operating points (the nominal
    ones for a mismatched copy), from which Newton starts.
    """
    figures = {}
    voltages = {}
    for code in ALONE_CODES:
        name = f"alone_code{code}"
        deck = alone_deck(vdd, netlist, code, EDGES[0], (starts or {}).get(code))
        log, _ = spice.run_with_retry(deck, name, ALONE_SETS, folder)
        voltages[code] = spice.operating_point(log)
        waves = spice.read_raw_ascii(Path(folder) / "alone.raw")
        figures[code] = segment_figures(np.asarray(waves["time"]), waves["v(ck8)"], waves["v(ck8b)"], FIRST_RISE,
                                        FIRST_SETTLE_PERIODS, ALONE_PERIODS)
        if figures[code] is None:
            raise spice.SimulationError(f"{name}: ck8 stopped")
    return figures, voltages


# composition

class Transfer:
    """Nominal ck8 duty error and detector difference over input error and DAC current.

    points maps (code, input error) to (duty error %, difference V), or None
    where ck8 stopped. At each code that ran at every input error a quadratic
    in the input error is fitted; its coefficients are interpolated over the
    code's DAC current (monotone cubic) and continued as straight lines
    beyond the codes measured.
    """

    def __init__(self, points, weights):
        codes = sorted({code for code, _ in points})
        errors = sorted({error for _, error in points})
        if len(errors) < 3:
            raise ValueError("the transfer needs at least three input errors")
        for code in codes:
            for error in errors:
                if (code, error) not in points:
                    raise ValueError(f"no point at code {code}, input error {error}")
        self.stopped = [code for code in codes if any(points[(code, error)] is None for error in errors)]
        running = [code for code in codes if code not in self.stopped]
        if len(running) < 3:
            raise ValueError(f"ck8 ran at only {len(running)} of the stepped codes")
        currents = np.array([dac_current(code, weights) for code in running])
        order = np.argsort(currents)
        self.currents = currents[order]
        if np.any(np.diff(self.currents) <= 0):
            raise ValueError("two stepped codes have the same DAC current")
        coefficients = []
        for index in order:
            code = running[index]
            duty = [points[(code, error)][0] for error in errors]
            difference = [points[(code, error)][1] for error in errors]
            coefficients.append(np.concatenate((np.polyfit(errors, duty, 2), np.polyfit(errors, difference, 2))))
        self.coefficients = np.array(coefficients)
        self.spline = PchipInterpolator(self.currents, self.coefficients, axis=0, extrapolate=False)
        self.slopes = (self.spline.derivative()(self.currents[0]), self.spline.derivative()(self.currents[-1]))

    def covers(self, current):
        return self.currents[0] <= current <= self.currents[-1]

    def _coefficients(self, current):
        if current < self.currents[0]:
            return self.coefficients[0] + self.slopes[0] * (current - self.currents[0])
        if current > self.currents[-1]:
            return self.coefficients[-1] + self.slopes[1] * (current - self.currents[-1])
        return self.spline(current)

    def duty(self, error, current):
        return float(np.polyval(self._coefficients(current)[:3], error))

    def difference(self, error, current):
        return float(np.polyval(self._coefficients(current)[3:], error))


class Composed:
    """A seed's transfer: the nominal one at each code's DAC current from the seed's unit weights.

    correction holds the seed's buffer gain, which scales its DAC current's
    departure from mid-scale, and its offset in duty error (%) and detector
    difference (V), added at every code.
    """

    def __init__(self, transfer, weights, correction=(1.0, 0.0, 0.0)):
        self.transfer = transfer
        self.gain, *self.offset = correction
        middle = dac_current(transistor_search.DCC_START, weights)
        self.currents = [middle + self.gain * (dac_current(code, weights) - middle)
                         for code in range(1 << transistor_search.DCC_BITS)]
        self.extrapolated = [code for code, current in enumerate(self.currents) if not transfer.covers(current)]

    def duty(self, error, code):
        return self.transfer.duty(error, self.currents[code]) + self.offset[0]

    def difference(self, error, code):
        return self.transfer.difference(error, self.currents[code]) + self.offset[1]


def buffer_correction(transfer, nominal_weights, weights, nominal, seed):
    """The seed's buffer gain and offset from ckbuf_dcc alone, nominal and with the seed's mismatch.

    nominal and seed map ALONE_CODES to alone_runs() figures. The gain is
    the seed's duty change between the outer codes over the nominal one, less
    the part that the seed's DAC currents explain. The offset is the seed's
    duty (and difference) at mid-scale less the nominal one, less the part of
    its DAC current at mid-scale along the nominal transfer.
    """
    low, middle, high = sorted(nominal)
    nominal_currents = [dac_current(code, nominal_weights) for code in (low, middle, high)]
    currents = [dac_current(code, weights) for code in (low, middle, high)]
    ratio = (seed[high][0] - seed[low][0]) / (nominal[high][0] - nominal[low][0])
    gain = ratio * (nominal_currents[2] - nominal_currents[0]) / (currents[2] - currents[0])
    offset = [seed[middle][index] - nominal[middle][index]
              - (figure(0.0, currents[1]) - figure(0.0, nominal_currents[1]))
              for index, figure in enumerate((transfer.duty, transfer.difference))]
    return gain, offset[0], offset[1]


# detector and comparator with mismatch

def decoder_deck(vdd, netlist, codes):
    """trim_decode alone, its trim pins through the control source resistance, an operating point at each code."""
    lines = ["tx16 dcc: trim decoder levels", spice.corner_header(), netlist,
             f".param supply={vdd}", "vdd vdd 0 {supply}"]
    lines += lane.code_sources("trim", 5, 0, vdd)
    lines += ["xdecode trim0 trim1 trim2 trim3 trim4 " + " ".join(cmptrim.ENABLES) + " vdd 0 trim_decode",
              f".option {spice.SOLVER}", ".control"]
    for code in codes:
        lines += [f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0:.6g}" for bit in range(5)]
        lines += ["op", f"echo levels {code} " + " ".join(f"$&v({line})" for line in cmptrim.ENABLES)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def decoder_levels(text, codes):
    """Enable line levels (V) by code from the echoed lines of decoder_deck()'s log."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["levels"]:
            continue
        if len(fields) != 2 + len(cmptrim.ENABLES):
            raise spice.SimulationError(f"unreadable decoder levels '{line.strip()}'")
        try:
            found[int(fields[1])] = [float(value) for value in fields[2:]]
        except ValueError:
            raise spice.SimulationError(f"unreadable decoder levels '{line.strip()}'") from None
    missing = sorted(set(codes) - set(found))
    if missing:
        raise spice.SimulationError(f"no decoder levels at codes {missing}")
    return found


def signed_trim(code):
    """The signed trim of a sign-magnitude cmp_trim code."""
    return -(code & 15) if code & 16 else code & 15


def decoder_check(vdd, netlist, folder):
    """trim_decode's lines at every cmp_trim code, which must be those the detector sessions drive.

    The detector sessions drive strongarm's enable lines from sources in
    place of the decoder, because the decoder's 188 devices tripled the
    cost of every strobe; this check makes a decoder that differs from the
    thermometer code fail the bench. A line counts as low under a tenth of
    vdd and as high above nine tenths.
    """
    codes = range(32)
    text = spice.run(decoder_deck(vdd, netlist, codes).replace(spice.SOLVER, DECODER_SET), "decoder", folder)
    levels = decoder_levels(text, codes)
    for code in codes:
        expected = cmptrim.enable_levels(signed_trim(code), vdd)
        wrong = [line for line, value, want in zip(cmptrim.ENABLES, levels[code], expected)
                 if abs(value - want) > 0.1 * vdd]
        if wrong:
            raise ValueError(f"trim_decode at code {code}: {', '.join(wrong)} not at the thermometer level")
    return len(codes)


# Newton failed from the dc start at every code before gmin stepping found the levels, so each operating
# point takes source stepping at once: the same levels to 0.1 uV, 3.6 cpu s against 11.9 s at tt
# (gmin stepping at once took 7.0 s)
DECODER_SET = "noopiter gminsteps=0"

SENSE = """.subckt sense ck8 ck8b cal_short cmp_clk {enables} cmp_out vdd vss
xfilter ck8 ck8b cal_short fp fn vdd vss duty_filter
xcmp fp fn cmp_clk {enables} cmp_out vdd vss strongarm
.ends sense"""


def enable_sources(vdd, trim):
    """strongarm's enable lines at trim from sources through the decoder's output resistance."""
    lines = []
    for line, level in zip(cmptrim.ENABLES, cmptrim.enable_levels(trim, vdd)):
        lines += [f"v{line} {line}_src 0 {level:.6g}", f"r{line} {line}_src {line} {cmptrim.ENABLE_OHM}"]
    return lines


def detector_deck(vdd, netlist, difference, trim, cal_short, strobes, step):
    """Duty filter, short and comparator fed with ck8 and ck8b means that differ by difference.

    The means come through 100 ohm onto the 60 fF of the ck8 net, and the
    filter starts at its steady state for them. The filter's ripple (under
    0.3 mV) is left out, which lets the solver take steps as long as step
    between strobes. The comparator's enable lines come from sources through
    the decoder's output resistance, at the levels that decoder_check() holds
    the decoder to.
    """
    means = (vdd + difference) / 2, (vdd - difference) / 2
    if min(means) < 0:
        raise ValueError(f"detector difference {difference:.4f} V is out of reach")
    stop = strobes[-1] + DECISION_DELAY + 5e-12
    enables = " ".join(cmptrim.ENABLES)
    lines = ["tx16 dcc: detector decision", spice.corner_header(), netlist, SENSE.format(enables=enables)]
    lines += [f".param supply={vdd}", "vdd vdd 0 {supply}",
              f"vck8 ck8_src 0 {means[0]:.6g}", f"rck8 ck8_src ck8 {CLOCK_SOURCE_OHM}",
              f"vck8b ck8b_src 0 {means[1]:.6g}", f"rck8b ck8b_src ck8b {CLOCK_SOURCE_OHM}",
              "cck8 ck8 0 60f", "cck8b ck8b 0 60f"]
    lines += enable_sources(vdd, trim)
    lines += lane.static_source("short", "cal_short", vdd if cal_short else 0)
    points = [(0, 0)]
    for edge in strobes:
        points += [(edge, 0), (edge + STROBE_EDGE, vdd), (edge + STROBE_HIGH, vdd),
                   (edge + STROBE_HIGH + STROBE_EDGE, 0)]
    lines += [f"vstrobe cmp_clk_src 0 {lane.pwl(points)}", f"rstrobe cmp_clk_src cmp_clk {lane.DATA_SOURCE_OHM}"]
    lines += [f"xsense ck8 ck8b cal_short cmp_clk {enables} cmp_out vdd 0 sense",
              f"ccmp cmp_out 0 {lane.LOGIC_LOAD}"]
    nodes = transistor_search.filter_start(means, {}, cal_short)
    lines += [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in nodes.items())]
    lines += [f".option {spice.SOLVER}", f".tran {step:.1e} {stop:.4e} 0 {step:.1e}",
              ".save v(cmp_out) v(xsense.xcmp.op) v(xsense.xcmp.on)", ".end", ""]
    return "\n".join(lines)


class Detector:
    """Decisions of the mismatched filter, short and comparator at a given detector difference.

    A session is held open per difference and short, and later decisions at
    it change only the trim lines, as in the lane's stand-in search.
    """

    def __init__(self, vdd, netlist, folder, prefix):
        self.vdd, self.netlist, self.folder, self.prefix = vdd, netlist, Path(folder), prefix
        self.sessions = {}
        self.decided = {}
        self.strobed = 0
        self.opened = 0

    def open(self, difference, trim, cal_short, solver):
        options, step = solver
        strobes = [STROBE_START + index * STROBE_PERIOD for index in range(transistor_search.SESSION_STROBES)]
        deck = detector_deck(self.vdd, self.netlist, difference, trim, cal_short, strobes, step)
        session = spice.Session(deck, f"{self.prefix}_{self.opened}", f"{options} {DETECTOR_START}", self.folder)
        self.opened += 1
        try:
            session.run_to(strobes[0] + DECISION_DELAY)
        except spice.SimulationError:
            session.close()
            raise
        return session, strobes

    def decide(self, session, strobes, used, trim, label):
        if used:
            session.run_to(strobes[used] + DECISION_DELAY)
            for line, level in zip(cmptrim.ENABLES, cmptrim.enable_levels(trim, self.vdd)):
                session.command(f"alter v{line} dc = {level:.6g}")
        edge = strobes[used + 1]
        session.run_to(edge + READ_DELAY)
        decision = self.early_decision(session, edge + READ_DELAY)
        if decision is not None:
            return decision
        session.run_to(edge + DECISION_DELAY)
        output = session.measure(f"meas tran decision find v(cmp_out) at={edge + DECISION_DELAY:.6e}")
        if abs(output - self.vdd / 2) < 0.3 * self.vdd:
            raise spice.SimulationError(f"comparator output {output:.3f} V at {label} has not resolved")
        return output > self.vdd / 2

    def early_decision(self, session, when):
        """The decision at when, or None unless the comparator has regenerated and its output agrees.

        The output latch still holds the last decision until the new one has
        passed through it, so the regenerated side decides and the output
        must already show it.
        """
        values = [session.measure(f"meas tran {name} find v({node}) at={when:.6e}")
                  for name, node in (("output", "cmp_out"), ("side_p", "xsense.xcmp.op"),
                                     ("side_n", "xsense.xcmp.on"))]
        output, side_p, side_n = values
        if abs(side_p - side_n) < 0.6 * self.vdd or abs(output - self.vdd / 2) < 0.3 * self.vdd:
            return None
        high = side_p < side_n
        return high if (output > self.vdd / 2) == high else None

    def high(self, difference, trim, cal_short):
        """The comparator's decision, strobed in an open session where there is one.

        A session that stops on a convergence failure (the solver can lose its
        step at a strobe after a resumed run) is closed, and the decision is
        strobed again in a new session with the next option set and step.
        """
        key = (round(difference, 7), trim, cal_short)
        if key in self.decided:
            return self.decided[key]
        place = key[0], cal_short
        label = f"{difference * 1e3:.3f} mV, trim {trim}, short {int(cal_short)}"
        failures = []
        for solver in [None] + DETECTOR_SETS:
            if solver is None:
                if place not in self.sessions:
                    continue
                session, strobes, used = self.sessions.pop(place)
                if used + 1 >= len(strobes):
                    session.close()
                    continue
            else:
                while len(self.sessions) >= transistor_search.OPEN_SESSIONS:
                    self.sessions.pop(next(iter(self.sessions)))[0].close()
                try:
                    (session, strobes), used = self.open(difference, trim, cal_short, solver), 0
                except spice.SimulationError as error:
                    if not spice.CONVERGENCE.search(error.log):
                        raise
                    failures.append(f"[{solver}] {error}")
                    continue
            try:
                decision = self.decide(session, strobes, used, trim, label)
            except spice.SimulationError as error:
                session.close()
                if not spice.CONVERGENCE.search(error.log):
                    raise
                failures.append(f"[{solver or 'open session'}] {error}")
                continue
            self.sessions[place] = (session, strobes, used + 1)
            self.strobed += 1
            self.decided[key] = decision
            return decision
        raise spice.SimulationError(f"no decision at {label}: " + "; ".join(failures))

    def close(self):
        for session, _, _ in self.sessions.values():
            session.close()
        self.sessions = {}


def flip_point(high, low, top, resolution=FLIP_RESOLUTION, limit=BISECTIONS):
    """Detector difference at which high() turns true, by bisection between low (false) and top (true)."""
    if high(low) or not high(top):
        raise ValueError(f"the comparator does not change between {low * 1e3:.2f} and {top * 1e3:.2f} mV")
    for _ in range(limit):
        if top - low <= resolution:
            return (low + top) / 2
        middle = (low + top) / 2
        if high(middle):
            top = middle
        else:
            low = middle
    raise ValueError(f"no flip point within {resolution * 1e3:.3f} mV after {limit} steps")


# the seed's comparator as the logic's plant

class Contradiction(ValueError):
    pass


class Decisions:
    """The seed's comparator decisions by trim and short, over the detector difference.

    A decision is taken from those already strobed at the same trim and
    short where the comparator's monotonicity in the difference decides it
    (a 1 at or below it, a 0 at or above it), and strobed otherwise.
    """

    def __init__(self, strobe):
        self.strobe = strobe
        self.bounds = {}

    def known(self, difference, trim, cal_short):
        low, high = self.bounds.get((trim, bool(cal_short)), (-np.inf, np.inf))
        if difference >= high:
            return True
        if difference <= low:
            return False
        return None

    def record(self, difference, trim, cal_short, decision):
        place = trim, bool(cal_short)
        expected = self.known(difference, trim, cal_short)
        if expected is not None and expected != decision:
            raise Contradiction(f"decision {int(decision)} at {difference * 1e3:.4f} mV, trim {trim}, short "
                                f"{int(cal_short)} contradicts those strobed before")
        low, high = self.bounds.get(place, (-np.inf, np.inf))
        self.bounds[place] = (low, min(high, difference)) if decision else (max(low, difference), high)

    def __call__(self, difference, trim, cal_short):
        decision = self.known(difference, trim, cal_short)
        if decision is None:
            decision = bool(self.strobe(difference, trim, cal_short))
            self.record(difference, trim, cal_short, decision)
        return decision

    def table(self, difference, codes=range(1 << transistor_search.DCC_BITS)):
        """Every (code, trim, short) entry that the decisions strobed so far decide, difference(code) given."""
        levels = {code: difference(code) for code in codes}
        entries = {}
        for trim, cal_short in self.bounds:
            for code, level in levels.items():
                decision = self.known(level, trim, cal_short)
                if decision is not None:
                    entries[(code, trim, int(cal_short))] = decision
        return entries


# tx16_logic on the plant

class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    codes: tuple
    first_trim: int
    trim: int
    flags: tuple
    decisions: int
    reruns: int

    @property
    def flagged(self):
        return any(self.flags)

    def turns(self):
        """Times the applied code turned from stepping up to stepping down or back."""
        moves = np.sign(np.diff(self.codes))
        return int(np.count_nonzero(np.diff(moves[moves != 0])))


QUERY = re.compile(r"^query (\d+) (-?\d+) ([01])$")
LOCK = re.compile(r"^lock (\d+) (\d+) (-?\d+) (-?\d+)$")
CODE = re.compile(r"^code (\d+) (\d+)$")
FLAGS = re.compile(r"^flags ([01]) ([01]) ([01]) ([01])$")
END = re.compile(r"^end (\d+) (\d+)$")
FINISHED = re.compile(r"^- \S+:\d+: Verilog \$finish$")
FLAG_NAMES = ("dcc_range_error", "cal_range_error", "trim_timeout", "dcc_timeout")

# tracking moves one code after 32 equal decisions, so a run takes 12 moves after lock. Seeds 1, 3, 4, 5
# and 9 at tt needed at most three to turn round twice, and a walk of up to nine codes still does
LOGIC_DECISIONS = 384
RERUNS = 64


def logic_output(text, decisions):
    """The bench top's output: ('query', (code, trim, short)) or ('end', codes, first trim, trim, flags).

    Every line must be one of the bench's own or the simulator's $finish
    line, a query ends the output, and a finished run has one lock line,
    the applied codes from it on, one flags line and the end line with the
    count of decisions asked for.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip() and not FINISHED.match(line.strip())]
    if not lines:
        raise LogicError("the logic bench printed nothing")
    query = QUERY.match(lines[-1])
    if query:
        code, trim, cal_short = (int(value) for value in query.groups())
        if code > 63 or abs(trim) > lane.TRIM_LIMIT:
            raise LogicError(f"query out of range: {lines[-1]}")
        parsed = lines[:-1]
    else:
        parsed = lines
    lock = [index for index, line in enumerate(parsed) if LOCK.match(line)]
    codes, cycles, flags, end = [], [], None, None
    for index, line in enumerate(parsed):
        if LOCK.match(line):
            if index != 0:
                raise LogicError(f"lock line after others: {line}")
        elif CODE.match(line) and lock and end is None and flags is None:
            cycle, code = (int(value) for value in CODE.match(line).groups())
            if cycles and cycle <= cycles[-1]:
                raise LogicError(f"applied codes out of order: {line}")
            cycles.append(cycle)
            codes.append(code)
        elif FLAGS.match(line) and lock and flags is None and end is None:
            flags = tuple(int(value) for value in FLAGS.match(line).groups())
        elif END.match(line) and flags is not None and end is None:
            end = tuple(int(value) for value in END.match(line).groups())
        else:
            raise LogicError(f"unreadable logic bench line: {line}")
    if query:
        if end is not None:
            raise LogicError("the logic bench asked for a decision after its end")
        return "query", (code, trim, cal_short)
    if len(lock) != 1 or end is None:
        raise LogicError("the logic bench ended without its lock or end line")
    _, lock_code, first_trim, trim = (int(value) for value in LOCK.match(parsed[0]).groups())
    if not codes or codes[0] != lock_code or int(LOCK.match(parsed[0]).group(1)) != cycles[0]:
        raise LogicError("the first applied code is not the one at lock")
    if any(abs(value) > lane.TRIM_LIMIT for value in (first_trim, trim)):
        raise LogicError(f"no trim applied before the search: {parsed[0]}")
    if end[0] != decisions:
        raise LogicError(f"the logic bench ended after {end[0]} decisions, not {decisions}")
    if any(code >= 1 << transistor_search.DCC_BITS for code in codes):
        raise LogicError("an applied code is out of range")
    return "end", tuple(codes), first_trim, trim, flags


class Logic:
    """tx16_logic in the bench top dcc_tb, its comparator answering from a table of decisions.

    Where the table has no entry, the bench prints the query and ends; the
    answer is added and the logic runs again from reset, which replays the
    same path because the logic is deterministic.
    """

    def __init__(self, binary, folder, decisions=LOGIC_DECISIONS, reruns=RERUNS):
        self.binary, self.folder = Path(binary), Path(folder)
        self.decisions, self.reruns = decisions, reruns
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.cpu = 0.0

    def simulate(self, table):
        path = self.folder / "decisions.table"
        path.write_text("".join(f"{code} {trim} {cal_short} {int(decision)}\n"
                                for (code, trim, cal_short), decision in sorted(table.items())))
        before = cpu_seconds()
        result = subprocess.run([str(self.binary), f"+table={path}", f"+decisions={self.decisions}",
                                 "+verilator+quiet"], cwd=self.folder, capture_output=True, text=True)
        self.cpu += cpu_seconds() - before
        self.runs += 1
        (self.folder / "logic.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise LogicError(f"the logic bench exited {result.returncode}: {result.stderr.strip()[-300:]}")
        return logic_output(result.stdout, self.decisions)

    def run(self, answer, known=None):
        """The logic's run from reset to its end, answer(code, trim, short) giving each decision it lacks.

        known() gives entries that need no answer, added before every run.
        """
        table = {}
        for rerun in range(self.reruns + 1):
            table.update(known() if known else {})
            outcome = self.simulate(table)
            if outcome[0] == "end":
                _, codes, first_trim, trim, flags = outcome
                return Run(codes, first_trim, trim, flags, self.decisions, rerun)
            key = outcome[1]
            if key in table:
                raise LogicError(f"the logic bench asked for {key}, which its table holds")
            table[key] = bool(answer(*key))
        raise LogicError(f"the logic asked for more than {self.reruns} decisions the table lacked")


# figures

def grid(limit=GRID_LIMIT, step=GRID_STEP):
    count = int(round(2 * limit / step))
    return [-limit + index * step for index in range(count + 1)]


def run_residual(composed, error, run):
    """Largest |ck8 duty error| over the codes that the logic applied from lock to the end of its run."""
    return max(abs(composed.duty(error, code)) for code in run.codes)


def detector_error(composed, error, run, decisions):
    """ck8 duty error at the flip of the trimmed detector, on the code pair that tracking turns round on.

    The flip lies between the highest difference decided 0 and the lowest
    decided 1 at the run's trim with the short open, over every strobe of
    the seed, and is taken at the middle; the duty error there is
    interpolated along the pair. None where the run does not turn round
    twice on one pair.
    """
    if run.turns() < 2:
        return None
    low, high = sorted(run.codes[-2:])
    if high != low + 1:
        return None
    bounds = decisions.bounds.get((run.trim, False))
    if bounds is None:
        raise ValueError(f"no strobe at trim {run.trim} with the short open")
    levels = composed.difference(error, low), composed.difference(error, high)
    if levels[1] <= levels[0]:
        raise ValueError(f"codes {low} and {high} give no rising detector difference")
    flip = (max(bounds[0], levels[0]) + min(bounds[1], levels[1])) / 2
    weight = (flip - levels[0]) / (levels[1] - levels[0])
    return composed.duty(error, low) + weight * (composed.duty(error, high) - composed.duty(error, low))


def span(composed):
    """Duty span from mid-scale at zero input error, each direction, over the codes the transfer covers."""
    covered = [code for code in range(1 << transistor_search.DCC_BITS) if code not in composed.extrapolated]
    if transistor_search.DCC_START not in covered:
        raise ValueError("the transfer does not cover mid-scale")
    middle = composed.duty(0.0, transistor_search.DCC_START)
    return middle - composed.duty(0.0, min(covered)), composed.duty(0.0, max(covered)) - middle


def steps(composed, codes):
    """Mean and largest adjacent-code step at zero input error over the span of codes in use."""
    first, last = min(codes), max(codes)
    if last <= first:
        raise ValueError("fewer than two codes in use")
    duties = [composed.duty(0.0, code) for code in range(first, last + 1)]
    return (duties[-1] - duties[0]) / (last - first), float(np.max(np.abs(np.diff(duties))))


def window_reach(composed, window=WINDOW, limit=GRID_LIMIT):
    """Smaller margin of the window's ends: duty error at the top code with -limit input, and less the one at the
    bottom code with +limit input. Both must stay positive for the logic to correct the whole input range."""
    low, high = window
    return min(composed.duty(-limit, high), -composed.duty(limit, low))


def rtl_window(text):
    """DCC_LOW and DCC_HIGH of tx16_dcc."""
    found = dict(RTL_WINDOW.findall(text))
    if set(found) != {"LOW", "HIGH"}:
        raise ValueError("tx16_dcc has no DCC_LOW and DCC_HIGH")
    return int(found["LOW"]), int(found["HIGH"])


def edge_figures(composed, runs, decisions):
    """Figures of one seed at one edge limit from the logic's runs over the input grid.

    runs maps each input error to its Run. Returns the worst run's record,
    the span down and up, the mean and largest step over the codes applied,
    the window reach, the count of flagged runs and the largest detector
    error.
    """
    worst = {"residual": -np.inf}
    applied = set()
    errors = []
    for error, run in runs.items():
        if not run.flagged and run.turns() < 2:
            raise LogicError(f"tracking did not turn round twice in {run.decisions} decisions at {error:+.1f} % "
                             f"(codes {' '.join(map(str, run.codes))})")
        value = run_residual(composed, error, run)
        applied.update(run.codes)
        if value > worst["residual"]:
            worst = {"residual": value, "error": error, "codes": run.codes, "trims": (run.first_trim, run.trim)}
        found = detector_error(composed, error, run, decisions)
        if found is not None:
            errors.append(abs(found))
    down, up = span(composed)
    lsb, largest = steps(composed, applied)
    flagged = sum(run.flagged for run in runs.values())
    return worst, down, up, lsb, largest, window_reach(composed), flagged, max(errors, default=0.0)


def summary(results):
    """Figures over seeds and edge limits from each seed's edge_figures() per edge limit.

    The residual and largest step take the worst seed and edge, the range
    the smaller direction of the worst, the LSB the larger edge mean, the
    window reach the smallest, and the flagged runs and detector error the
    sum and the largest.
    """
    if not results:
        raise ValueError("no seed completed")
    edges = sorted(results[0])
    if any(sorted(result) != edges for result in results):
        raise ValueError("a seed lacks an edge limit")
    lsb = {edge: float(np.mean([result[edge][3] for result in results])) for edge in edges}
    if min(lsb.values()) <= 0:
        raise ValueError("the DAC step is not positive")
    return {
        "residual_pct": max(result[edge][0]["residual"] for result in results for edge in edges),
        "range_pct": min(min(result[edge][1], result[edge][2]) for result in results for edge in edges),
        "lsb_pct": max(lsb.values()),
        "worst_step_lsb": max(result[edge][4] / lsb[edge] for result in results for edge in edges),
        "window_reach_pct": min(result[edge][5] for result in results for edge in edges),
        "range_flags": sum(result[edge][6] for result in results for edge in edges),
        "detector_error_pct": max(result[edge][7] for result in results for edge in edges),
        "seeds": len(results),
    }


def environment():
    vdd = os.environ.get("SIGNOFF_VDD")
    avt = os.environ.get("SIGNOFF_AVT_MV")
    if not vdd or not avt:
        raise spice.SimulationError("SIGNOFF_VDD and SIGNOFF_AVT_MV must be set")
    return float(vdd), float(avt)


def nominal_transfers(vdd, netlist, weights, folder, edges=EDGES):
    points = {edge: {} for edge in edges}
    # a failed operating point costs as much as a run, so the set that ran last is tried first
    solver_sets = list(lane.SOLVER_SETS)
    for code in STEPPED_CODES:
        start = None
        for edge in edges:
            figures, ran, start = code_run(vdd, code, edge, netlist, folder, solver_sets, start)
            points[edge].update(figures)
            if ran:
                solver_sets = [ran] + [other for other in solver_sets if other != ran]
    transfers = {}
    for edge in edges:
        transfers[edge] = Transfer(points[edge], weights)
        for code in transfers[edge].stopped:
            print(f"note: ck8 stopped at code {code} with a {edge * 1e12:.0f} ps edge", file=sys.stderr)
    return transfers


def seed_transfers(seed, vdd, avt_mv, netlist, nominal, folder):
    """One seed's mismatched netlist, folder and composed transfer per edge limit.

    nominal holds the nominal unit weights, their operating points, the
    transfers per edge limit and the nominal buffer's alone_runs() figures
    and operating points.
    """
    weights_nominal, voltages, transfers, (alone_nominal, alone_starts) = nominal
    seed_folder = Path(folder) / f"seed{seed}"
    seed_folder.mkdir(exist_ok=True)
    text, _ = mismatched(netlist, MISMATCHED, avt_mv, np.random.default_rng(seed).standard_normal)
    weights, _ = unit_weights(vdd, text, seed_folder, "weights", voltages)
    alone, _ = alone_runs(vdd, text, seed_folder, alone_starts)
    composed = {edge: Composed(transfer, weights,
                               buffer_correction(transfer, weights_nominal, weights, alone_nominal, alone))
                for edge, transfer in transfers.items()}
    return text, seed_folder, composed


def expected_levels(levels):
    """Differences that a run may strobe, by short, from its difference at every code of the window.

    With the short on, the trim searches at code 32 and at the code that
    the search ends on, taken as the low one of the pair around zero; with
    it open, any code of the window.
    """
    low = max([index for index, level in enumerate(levels) if level < 0], default=0)
    return {True: (levels[transistor_search.DCC_START - WINDOW[0]], levels[low]), False: tuple(levels)}


def next_run(pending, expected, decisions):
    """The pending (input error, edge limit) to run next, the first one where nothing has been strobed yet.

    Of the trims and shorts strobed so far, the one with the most expected
    differences still undecided is served: where its decisions are bounded
    on one side only, by the run with the difference furthest on the other
    side, whose strobe may decide all of them; where they are bounded on
    both sides, by the run nearest their median, so that each strobe halves
    what is left.
    """
    undecided = {}
    for key in pending:
        for (trim, cal_short), (low, high) in decisions.bounds.items():
            for level in expected[key][cal_short]:
                if low < level < high:
                    undecided.setdefault((trim, cal_short), []).append((level, key))
    if not undecided:
        return pending[0]
    place = max(sorted(undecided), key=lambda item: len(undecided[item]))
    levels = undecided[place]
    low, high = decisions.bounds[place]
    if high == np.inf:
        return max(levels)[1]
    if low == -np.inf:
        return min(levels)[1]
    middle = float(np.median([level for level, _ in levels]))
    return min(levels, key=lambda item: abs(item[0] - middle))[1]


def logic_run(logic, composed, decisions, error):
    """The logic's run at one input error on a seed's transfer at one edge limit and its decisions."""
    def difference(code):
        return composed.difference(error, code)

    return logic.run(lambda code, trim, cal_short: decisions(difference(code), trim, cal_short),
                     lambda: decisions.table(difference))


def logic_runs(logic, composed, decisions, errors):
    """The logic's run at each input error and edge limit on the seed's decisions, in the order of next_run().

    The first run is at the lowest input error with the first edge limit.
    The runs with the highest and the lowest difference at code 32 follow,
    since they bound every trim search, so that a trim that does not flip
    within the grid needs one or two strobes.
    """
    pending = [(error, edge) for error in sorted(errors) for edge in composed]
    expected = {(error, edge): expected_levels([composed[edge].difference(error, code)
                                                for code in range(WINDOW[0], WINDOW[1] + 1)])
                for error, edge in pending}
    middle = {key: levels[True][0] for key, levels in expected.items()}
    opening = [pending[0], max(pending, key=middle.get), min(pending, key=middle.get)]
    runs = {edge: {} for edge in composed}
    while pending:
        opening = [key for key in opening if key in pending]
        error, edge = opening[0] if opening else next_run(pending, expected, decisions)
        pending.remove((error, edge))
        runs[edge][error] = logic_run(logic, composed[edge], decisions, error)
    return runs


def run_seed(seed, vdd, avt_mv, netlist, nominal, folder, logic, trim_nominal, errors=None):
    """One seed: its composed transfers, its comparator's trim curve, then the logic over the input grid at both
    edge limits on its detector.

    The first run is at -8 % with the faster edge.
    """
    text, seed_folder, composed = seed_transfers(seed, vdd, avt_mv, netlist, nominal, folder)
    curve = cmptrim.seed_trim(vdd, text, seed_folder, trim_nominal, "trim")
    detector = Detector(vdd, text, seed_folder, "detector")
    decisions = Decisions(detector.high)
    try:
        runs = logic_runs(logic, composed, decisions, errors or grid())
    finally:
        detector.close()
    result = {edge: edge_figures(composed[edge], runs[edge], decisions) for edge in composed}
    return result, runs, composed, detector.strobed, curve


def trim_summary(nominal, curves):
    """Trim figures over the seeds' curves against the nominal curve's mean step.

    The reversals add up over the seeds; the largest step, the memory (by
    size, the nominal comparator's too) and the reach take the worst seed.
    """
    if not curves:
        raise ValueError("no seed's trim curve")
    step = nominal.step
    figures = [cmptrim.seed_figures(curve, step) for curve in curves]
    return {
        "trim_step_mv": step * 1e3,
        "trim_reversals": sum(figure[0] for figure in figures),
        "trim_largest_step": max(figure[1] for figure in figures),
        "cmp_memory_mv": max([abs(figure[2]) for figure in figures] + [abs(nominal.memory)]) * 1e3,
        "trim_reach_mv": min(figure[3] for figure in figures) * 1e3,
    }


def main():
    vdd, avt_mv = environment()
    if rtl_window((ROOT / "rtl" / "tx16_dcc.sv").read_text()) != WINDOW:
        raise ValueError(f"the bench's code window {WINDOW} is not the logic's")
    folder = spice.workdir()
    logic = Logic(built.dcc(ROOT), Path(folder) / "logic")
    netlist = resolved(spice.cell_netlist())

    decoded = decoder_check(vdd, netlist, folder)
    weights, voltages = unit_weights(vdd, netlist, folder, "nominal")
    transfers = nominal_transfers(vdd, netlist, weights, folder)
    nominal = (weights, voltages, transfers, alone_runs(vdd, netlist, folder))
    transfer_cpu = cpu_seconds()
    trim_nominal = cmptrim.trim_curve(vdd, netlist, folder)
    delays = cmptrim.delays(vdd, netlist, folder, trim_nominal)
    trim_cpu = cpu_seconds() - transfer_cpu

    results = []
    offsets = []
    gains = []
    extrapolated = 0
    strobes = 0
    curves = []
    for seed in SEEDS:
        before = cpu_seconds()
        result, runs, composed, strobed, curve = run_seed(seed, vdd, avt_mv, netlist, nominal, folder, logic,
                                                           trim_nominal)
        results.append(result)
        curves.append(curve)
        trim_cpu += curve.cpu
        reversed_steps, largest, memory, reach = cmptrim.seed_figures(curve, trim_nominal.step)
        print(f"seed {seed}: trim offset {-cmptrim.middle(curve.flips[0]) * 1e3:+.2f} mV, reversals "
              f"{reversed_steps}, largest step {largest:.3f} of nominal, memory {memory * 1e3:+.3f} mV, trim reach "
              f"{reach * 1e3:.2f} mV, {curve.strobes} trim strobes, {cpu_seconds() - before:.1f} cpu s",
              file=sys.stderr)
        offsets.append(abs(composed[EDGES[0]].offset[0]))
        gains.append(composed[EDGES[0]].gain)
        strobes += strobed
        extrapolated = max([extrapolated] + [len(seed_transfer.extrapolated) for seed_transfer in composed.values()])
        for edge, figures in result.items():
            worst = figures[0]
            print(f"seed {seed}, {edge * 1e12:.0f} ps: residual {worst['residual']:.3f} % at {worst['error']:+.1f} % "
                  f"(trims {worst['trims'][0]} then {worst['trims'][1]}, codes {' '.join(map(str, worst['codes']))}), "
                  f"window reach {figures[5]:.3f} %, flagged runs {figures[6]}", file=sys.stderr)
            for error, run in sorted(runs[edge].items()):
                if run.flagged:
                    raised = ", ".join(name for name, flag in zip(FLAG_NAMES, run.flags) if flag)
                    print(f"seed {seed}, {edge * 1e12:.0f} ps at {error:+.1f} %: {raised}, codes "
                          f"{' '.join(map(str, run.codes))}", file=sys.stderr)
        print(f"seed {seed}: {strobed} strobes, {logic.runs} logic runs so far", file=sys.stderr)

    figures = summary(results)
    trims = trim_summary(trim_nominal, curves)
    first_up, _, first_down, _ = cmptrim.compression(trim_nominal.flips)
    print(f"residual_pct = {figures['residual_pct']:.4f}")
    print(f"range_pct = {figures['range_pct']:.3f}")
    print(f"range_flags = {figures['range_flags']}")
    print(f"seeds = {figures['seeds']}")
    print(f"lsb_pct = {figures['lsb_pct']:.4f}")
    print(f"worst_step_lsb = {figures['worst_step_lsb']:.3f}")
    print(f"window_reach_pct = {figures['window_reach_pct']:.3f}")
    for edge in EDGES:
        label = f"{edge * 1e12:.0f}ps"
        print(f"residual_{label}_pct = {max(result[edge][0]['residual'] for result in results):.4f}")
        print(f"range_{label}_pct = {min(min(result[edge][1:3]) for result in results):.3f}")
    print(f"detector_error_pct = {figures['detector_error_pct']:.4f}")
    print(f"trim_reversals = {trims['trim_reversals']}")
    print(f"trim_largest_step = {trims['trim_largest_step']:.3f}")
    print(f"trim_step_mv = {trims['trim_step_mv']:.4f}")
    print(f"trim_first_step = {max(first_up, first_down):.3f}")
    print(f"trim_reach_mv = {trims['trim_reach_mv']:.3f}")
    print(f"cmp_memory_mv = {trims['cmp_memory_mv']:.4f}")
    print(f"cmp_delay_ps = {max(max(times) for times in delays.values()) * 1e12:.1f}")
    print(f"decoder_codes = {decoded}")
    print(f"buffer_offset_pct = {max(offsets):.3f}")
    print(f"buffer_gain_min = {min(gains):.3f}")
    print(f"buffer_gain_max = {max(gains):.3f}")
    print(f"stopped_codes = {max(len(transfer.stopped) for transfer in transfers.values())}")
    print(f"extrapolated_codes = {extrapolated}")
    print(f"strobes = {strobes}")
    print(f"logic_runs = {logic.runs}")
    print(f"logic_cpu_s = {logic.cpu:.1f}")
    print(f"transfer_cpu_s = {transfer_cpu:.1f}")
    print(f"trim_strobes = {trim_nominal.strobes + sum(curve.strobes for curve in curves)}")
    print(f"trim_cpu_s = {trim_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, built.StaleBinary) as error:
        print(f"dcc failed: {error}", file=sys.stderr)
        sys.exit(1)
