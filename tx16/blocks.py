"""Model parameters from transistor runs of each block at the sign-off corner."""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import cmptrim  # noqa: E402
import dcc  # noqa: E402
import ffe  # noqa: E402
import lane  # noqa: E402
import transistor_search  # noqa: E402
from tx16 import measure, spice  # noqa: E402
from tx16.stimulus import CK8_EDGE_MIN, clock_pwl  # noqa: E402

CK8 = lane.CK8
UI = lane.UI
CODES = 1 << lane.DCC_BITS
MIDDLE_CODE = transistor_search.DCC_START
LOGIC_LOAD = lane.LOGIC_LOAD

# dcc table: one long run at mid-scale, then each code chained from the nearest one measured.
# The table and step decks run under KLU, which took a chained entry from 13.5 to 6.6 cpu s and the
# first +0 % run from 27 to 19 s with the same duty to 1e-6 %; the smaller block decks gain nothing
TABLE_STEP = 2e-12
FIRST_PERIODS = 8
CHAINED_PERIODS = 2
INPUT_PERIODS = 3
RESET_RELEASE = 0.14e-9
CONTROL_LINE = re.compile(r"^xclock\.xbuffer\.(therm|therm_b|bin|bin_b)(_f)?\[\d\]$")
BUFFER = "xclock.xbuffer."
DECODER_INNER = re.compile(r"^xclock\.xbuffer\.dec\d_[a-z]$")
CLOCK_LOAD_CELLS = ("cmos2cml", "cml_latch", "cml_mux2")

# dac settling: a code step of the buffer alone, thermometer lines only. The steering pairs
# switch late and fast as the filtered lines cross, so an exponential fitted to the duty depends
# on its window; the time to 63 % of the move is taken as the time constant instead
TAU_CODES = (24, 40)
TAU_BEFORE = 8
TAU_AFTER = 32
# 4 ps against 2 ps moved the time constant by -0.7, +0.15 and 0.0 % at tt, ss and ff for 30 % less CPU
TAU_STEP = 4e-12

# duty filter: input duty stepped, ripple removed by a mean over each period
FILTER_FROM_PCT = 0.0
FILTER_TO_PCT = 4.0
FILTER_BEFORE = 16
FILTER_AFTER = 240
FILTER_STEP = 2e-12
SETTLED_PERIODS = 16

# comparator, fed through the filter's output section from dc sources
SOURCE_OHM = 500
SOURCE_CAP = "480f"
# with 500 ohm and 480 fF (0.24 ns) held for the 0.95 ns from a change to the next strobe of a 1.25 ns period, the inputs
# arrived up to 1.2 mV (tt) and 1.5 mV (ff) away from their level after the bisection's larger jumps.
# The sources drop to 10 ohm (4.8 ps) from the change to 0.2 ns before the next strobe, which then
# sees 500 ohm again; the inputs then arrive within 1.1 uV
SETTLE_OHM = 10
SETTLE_LEAD = 0.2e-9
# gate leakage through 500 ohm moves an input by about 1 uV
SETTLED = 10e-6
# 0.7 ns against 1.25 ns moved the trim step by -0.4, -1.2 and -0.3 % at tt, ss and ff (the trim ends
# by at most one 0.5 mV bracket), the offset not at all and the delay by -0.25 ps, for 45 to 55 % less
# CPU (tt 42 to 23 s). At 0.6 ns the strobe's fall came with the 500 ohm phase and the inputs arrived
# 21 uV off; it now falls while the sources are at 10 ohm
STROBE_PERIOD = 0.7e-9
STROBE_HIGH = 0.35e-9
STROBE_EDGE = 15e-12
DECISION_DELAY = 0.3e-9
STROBE_COUNT = 48
FLIP_SPAN = 60e-3
FLIP_RESOLUTION = 0.5e-3
BISECTIONS = 14
# each flip point is first bracketed near where it is expected, the offset near zero and the trim ends
# from the design step and then from each other; a bracket that misses falls back to the whole span
OFFSET_WINDOW = 4e-3
STEP_GUESS = 2.5e-3
END_WINDOW = 8e-3
MIRROR_WINDOW = 2e-3
TRIMS = (-15, 0, 15)
# with the earlier nand latch on op and on the decision after an opposite one needed about 2 mV more
# than the flip point at ff, so the delay is read 5 mV away from it
DELAY_OVERDRIVE = 5e-3
COMPARATOR_STEP = 1e-12
# near its flip point the comparator can lose the time step at a strobe edge under the default
# trapezoidal method and under gear with 20 ps steps, and at ff with 10 ps steps it decided +2 mV
# low and -2 mV high; each set below ran through those cases
COMPARATOR_SETS = [("rshunt=1e9 method=gear", 4e-12), ("rshunt=1e9 method=gear", 2e-12), ("rshunt=1e9", 2e-12)]

# dividers, duty stepped every few periods until ck4 stops
DIVIDER_PERIODS = 2
DIVIDER_LEAD = 4
DIVIDER_STEP_PCT = 1.0
# 4 % steps down to within 7 % of the sweep's end, which holds the limit at every corner
DIVIDER_COARSE_PCT = 4.0
DIVIDER_FINE_SPAN = 7.0
DIVIDER_DOWN = (25.0, 9.0)
DIVIDER_UP = (75.0, 91.0)
DIVIDER_EDGE = CK8_EDGE_MIN
# a 6 ps step against 3 ps kept the tt limits at 10 and 91 % for 36 % fewer time points (down and up
# sweeps 9.8 and 11.1 cpu s against 8.2 and 7.7)
DIVIDER_TIME_STEP = 6e-12

# driver and channel: transitions launched on either ck8 edge. A run of 18 bits clears the 1.3 ns
# step window, because the far end moves about 270 ps after the launch
RUN_BITS = 18
# the operating point leaves the final stage's latches in hold and its muxes balanced between two
# equal inputs, so the driver starts with both halves on and its replica sense node 83 mV low, still
# drifting 9 ns later, and the code-0 steps came out 11 to 17 mV high. Each n output of those latches
# and muxes starts at vdd, a line of zeros, and the sense node then moves 2 mV in 7 ns. Against 24
# leading bits, 4 moved the tt steps by at most 0.03 mV for 13 % fewer time points
LEAD_BITS = 4
STEP_DT = 1e-12
STEP_START = 150e-12
STEP_SAMPLES = 1150
POST_CODE = 15
TOTAL_UNITS = 48
# a 3 ps step against 2 ps moved the tt model eye by -1.2 mV and its width by +0.001 UI, the steps
# by at most 2 mV on their edges, for 26 % fewer time points; 1.5 ps against 2 ps moved them 0.8 mV
LINE_STEP = 3e-12
DATA_SOURCE_OHM = 200
CLOCK_SOURCE_OHM = 50
ENABLE_EDGE = 15e-12
# one run a code, so the two run side by side and the post enables never switch
STEP_KINDS = {0: ("falling", "rising"), POST_CODE: ("rising",)}

TABLE_SETS = ["rshunt=1e9", "rshunt=1e9 itl1=500 gminsteps=100",
              ("rshunt=1e9", "rshunt=1e7 noopiter gminsteps=0")]
# a chained run's operating point never converged by direct Newton and always went on to gmin
# stepping, so it starts there: the tt +0 % code 16 entry ran 5.5 s against 6.6 s, figures unchanged
CHAINED_SETS = ["rshunt=1e9 noopiter"] + TABLE_SETS
PLAIN_SETS = ["rshunt=1e9", "rshunt=1e9 itl1=500 gminsteps=100"]


def environment():
    vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not vdd or not corner:
        raise spice.SimulationError("SIGNOFF_VDD and SIGNOFF_CORNER must be set")
    return corner, float(vdd)


def ic_lines(nodes):
    items = [f"v({node})={value:.6g}" for node, value in nodes.items()]
    return [".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]


def snapshot(wave):
    """Every node voltage at the last time point of a run."""
    return {name[2:-1]: float(values[-1]) for name, values in wave.items()
            if name.startswith("v(") and "#" not in name}


# dcc table

def chained_start(previous):
    """Initial conditions for a chained run: the previous end state without the DAC's control lines.

    The code inputs, the decoder and every control line with its filter are
    left to the operating point, which sets them from the new code through
    the circuit itself, so that the 1.6 ns control filter starts settled.
    """
    nodes = {node: value for node, value in previous.items()
             if not (CONTROL_LINE.match(node) or DECODER_INNER.match(node)
                     or re.match(r"^(xclock\.)?dcc\d(_src)?$", node))}
    if not nodes:
        raise spice.SimulationError("the previous run left no node voltages to start from")
    return nodes


def clock_loads():
    """The nine CML clock pairs of the final stage, as placed in its SPICE level, data held."""
    lines = []
    for line in spice.level("finalstage").splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in CLOCK_LOAD_CELLS:
            lines.append(line)
    if len(lines) != 11:
        raise spice.SimulationError(f"finalstage holds {len(lines)} cmos2cml, cml_latch and cml_mux2, not 11")
    return lines


def table_deck(vdd, duty_pct, code, periods, start=None):
    """ckbuf_dcc with bias and its real ck8 loads at one code and input duty.

    Without start the run begins at its operating point with the dividers
    in reset; with start it carries on from those node voltages, released.
    Only the last two periods are written.
    """
    stop = periods * CK8
    duty = 0.5 + duty_pct / 100
    lines = ["tx16 blocks: ck8 duty and detector difference at one dac code", spice.corner_header(),
             spice.cell_netlist(), spice.level("clockpath"), spice.level("dccsense")]
    lines += lane.supply_lines(vdd) + ["vss vss 0 0", "xbias iref vb_cml vb_drv vb_dac vdd vss bias"]
    lines += lane.clock_sources(vdd, duty, stop + CK8)[0]
    lines += lane.static_source("rst", "rst_n", vdd) if start else lane.reset_source(vdd, RESET_RELEASE)
    lines += lane.code_sources("dcc", lane.DCC_BITS, code, vdd) + lane.code_sources("trim", 5, 0, vdd)
    lines += lane.static_source("short", "cal_short", 0) + lane.static_source("strobe", "cmp_clk", 0)
    lines += lane.static_source("odd", "odd", 0) + lane.static_source("even", "even", 0)
    lines += ["xclock ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac rst_n ck8 ck8b ck4 ck4b ck2 ck2b",
              "+ ck1 ck1b ck500 ck500b vdd vss clockpath"]
    lines += clock_loads()
    lines += [f"cck1 ck1 0 {LOGIC_LOAD}", f"cck500 ck500 0 {LOGIC_LOAD}",
              "xsense ck8 ck8b cal_short cmp_clk trim0 trim1 trim2 trim3 trim4 cmp_out vdd vss dccsense"]
    # the first run holds the filter at mid-rail through the operating point, as the lane does,
    # so that every input poses ngspice the same DC problem. Held at each input's means, four
    # of the 17 inputs of the 1 % grid at ff and one at tt found no operating point; mid-rail
    # moved the mid-scale ck8 duty by at most 0.02 % where both converged
    nodes = dict(start) if start else transistor_search.filter_start((vdd / 2, vdd / 2), {}, False)
    lines += ic_lines(nodes)
    written = stop - 2 * CK8 - 10e-12
    lines += [".option klu", f".option {spice.SOLVER}",
              f".tran {TABLE_STEP:.1e} {stop:.6e} {max(written, 0):.6e} {TABLE_STEP:.1e}",
              ".control", "set filetype=ascii", "run", "write table.raw all", ".endc", ".end", ""]
    return "\n".join(lines)


def period_figures(time, ck8, ck8b):
    """ck8 duty (%) and mean ck8 less mean ck8b (V) over the last whole period.

    A period runs from a rising crossing of ck8 - ck8b to the next one.
    """
    difference = np.asarray(ck8) - np.asarray(ck8b)
    rises = measure.edges(time, difference, 0.0, "rise")
    falls = measure.edges(time, difference, 0.0, "fall")
    if rises.size < 2:
        raise ValueError(f"only {rises.size} rising ck8 crossings, so ck8 has no whole period")
    start, end = rises[-2], rises[-1]
    inside = falls[(falls > start) & (falls < end)]
    if inside.size != 1:
        raise ValueError(f"the last ck8 period holds {inside.size} falling crossings")
    if abs(end - start - CK8) > CK8 / 8:
        raise ValueError(f"the last ck8 period lasts {(end - start) * 1e12:.1f} ps")
    duty = (inside[0] - start) / (end - start)
    mean = measure.mean_over(time, np.asarray(ck8), start, end) - measure.mean_over(time, np.asarray(ck8b),
                                                                                   start, end)
    return 100 * duty, mean


@dataclass
class Column:
    """Measured codes at one input duty: figures and the end state of each run."""

    duty_pct: float
    figures: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)
    runs: int = 0


def table_run(vdd, duty_pct, code, folder, start=None, periods=None):
    periods = periods or (CHAINED_PERIODS if start else FIRST_PERIODS)
    name = f"table_{duty_pct:+.0f}_code{code}"
    sets = CHAINED_SETS if start else TABLE_SETS
    spice.run_with_retry(table_deck(vdd, duty_pct, code, periods, start), name, sets, folder)
    wave = {key: np.asarray(values) for key, values in spice.read_raw_ascii(Path(folder) / "table.raw").items()}
    if wave["time"][-1] < periods * CK8 * 0.999:
        raise spice.SimulationError(f"{name}: the run stopped at {wave['time'][-1]:.4g} s")
    try:
        figures = period_figures(wave["time"], wave["v(ck8)"], wave["v(ck8b)"])
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    return figures, snapshot(wave)


def first_run(column, vdd, folder, start=None, periods=None):
    figures, state = table_run(vdd, column.duty_pct, MIDDLE_CODE, folder, start, periods)
    column.figures[MIDDLE_CODE], column.states[MIDDLE_CODE] = figures, state
    column.runs += 1
    return figures


def start_column(duty_pct, vdd, folder, seed=None):
    """A column with mid-scale measured, from its own operating point or chained from the seed column.

    From a seed the run carries on from the seed's mid-scale end state with
    the source at the new duty and the duty filter at its new means.
    """
    column = Column(duty_pct)
    if seed is None:
        first_run(column, vdd, folder)
        return column
    duty = 0.5 + duty_pct / 100
    start = dict(seed.states[MIDDLE_CODE])
    start.update(transistor_search.filter_start((vdd * duty, vdd * (1 - duty)), {}, False))
    first_run(column, vdd, folder, start, INPUT_PERIODS)
    return column


def measure_code(column, code, vdd, folder):
    """ck8 duty and detector difference at a code, chained from the nearest code measured at that input."""
    if code in column.figures:
        return column.figures[code]
    if not column.states:
        first_run(column, vdd, folder)
        if code == MIDDLE_CODE:
            return column.figures[code]
    nearest = min(column.states, key=lambda known: (abs(known - code), known))
    start = chained_start(column.states[nearest])
    figures, state = table_run(vdd, column.duty_pct, code, folder, start)
    column.figures[code], column.states[code] = figures, state
    column.runs += 1
    return figures


# first-order settling

def first_order(time, final, start, tau, t0):
    return final + (start - final) * np.exp(-(time - t0) / tau)


def fit_first_order(time, values, t0, tau_guess):
    """Final value, start value and time constant of a first-order settling from t0.

    Only the points at or after t0 are fitted.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("the settling record is garbled")
    keep = time >= t0
    if np.count_nonzero(keep) < 5:
        raise ValueError(f"only {np.count_nonzero(keep)} points after the step")
    time, values = time[keep], values[keep]
    span = values[-1] - values[0]
    if span == 0:
        raise ValueError("the record does not move after the step")
    try:
        (final, start, tau), _ = curve_fit(lambda t, final, start, tau: first_order(t, final, start, tau, t0),
                                           time, values, p0=(values[-1], values[0], tau_guess), maxfev=2000)
    except RuntimeError as error:
        raise ValueError(f"no first-order fit: {error}") from None
    if not tau > 0 or tau > 2 * (time[-1] - t0):
        raise ValueError(f"fitted time constant {tau:.3g} s is outside the record")
    return final, start, tau


def period_means(time, values, first, count):
    """Centre time and mean of each of count source periods starting at first."""
    starts = first + CK8 * np.arange(count)
    means = np.array([measure.mean_over(time, values, start, start + CK8) for start in starts])
    return starts + CK8 / 2, means


# dac settling

def tau_deck(vdd, segments):
    stop = dcc.schedule_times(segments)[-1]
    lines = ["tx16 blocks: ckbuf_dcc code step", spice.corner_header(), spice.cell_netlist()]
    lines += lane.supply_lines(vdd) + ["xbias iref vb_cml vb_drv vb_dac vdd 0 bias"]
    lines += dcc.clock_sources(vdd, segments, lane.CLOCK_EDGE) + dcc.code_sources(vdd, segments)
    lines += ["xbuf ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac ck8 ck8b vdd 0 ckbuf_dcc",
              "cck8 ck8 0 60f", "cck8b ck8b 0 60f",
              f".option {spice.SOLVER}", ".save v(ck8) v(ck8b)",
              f".tran {TAU_STEP:.1e} {stop:.6e} 0 {TAU_STEP:.1e}",
              ".control", "set filetype=ascii", "run", "write tau.raw v(ck8) v(ck8b)", ".endc", ".end", ""]
    return "\n".join(lines)


def time_constant(time, values, t0, before=2, after=4):
    """Time after t0 at which a settling has made 1 - 1/e of its move, the first-order time constant.

    The start is the mean of the last before points ahead of t0 and the
    final value the mean of the last after points.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("the settling record is garbled")
    ahead = np.flatnonzero(time < t0)
    if ahead.size < before or time.size - ahead.size < after + 2:
        raise ValueError("the record is too short around the step")
    start = float(np.mean(values[ahead[-before:]]))
    final = float(np.mean(values[-after:]))
    if final == start:
        raise ValueError("the record does not move after the step")
    share = (values - start) / (final - start)
    passed = np.flatnonzero((share >= 1 - np.exp(-1)) & (time >= t0))
    if passed.size == 0:
        raise ValueError("the record never makes 63 % of its move")
    index = passed[0]
    if index == 0 or time[index - 1] < t0:
        return float(time[index] - t0)
    fraction = (1 - np.exp(-1) - share[index - 1]) / (share[index] - share[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]) - t0)


def duty_settling(time, ck8, ck8b, t0):
    """Time constant of the per-period ck8 duty after a code step at t0."""
    difference = np.asarray(ck8) - np.asarray(ck8b)
    rises = measure.edges(time, difference, 0.0, "rise")
    falls = measure.edges(time, difference, 0.0, "fall")
    starts, ends = rises[:-1], rises[1:]
    after = np.searchsorted(falls, starts)
    if after.size == 0 or after[-1] >= falls.size or np.any(falls[after] >= ends):
        raise ValueError("a ck8 period has no falling crossing")
    duties = (falls[after] - starts) / (ends - starts)
    return time_constant(starts, duties, t0)


def dcc_tau(vdd, folder):
    """DAC control settling (ns) from a step between two codes that move thermometer lines only."""
    segments = [dcc.Segment(TAU_CODES[0], 0.0, TAU_BEFORE), dcc.Segment(TAU_CODES[1], 0.0, TAU_AFTER)]
    spice.run_with_retry(tau_deck(vdd, segments), "dcc_tau", PLAIN_SETS, folder)
    wave = {key: np.asarray(values) for key, values in spice.read_raw_ascii(Path(folder) / "tau.raw").items()}
    step = dcc.schedule_times(segments)[1] + dcc.CODE_EDGE / 2
    return duty_settling(wave["time"], wave["v(ck8)"], wave["v(ck8b)"], step) * 1e9


# duty filter

def filter_deck(vdd, segments, cal_short):
    stop = dcc.schedule_times(segments)[-1]
    first = 0.5 + segments[0].error_pct / 100
    lines = ["tx16 blocks: duty filter step", spice.corner_header(), spice.cell_netlist()]
    lines += [f".param supply={vdd}", "vdd vdd 0 {supply}"]
    lines += dcc.clock_sources(vdd, segments, lane.CLOCK_EDGE)
    lines += lane.static_source("short", "cal_short", vdd if cal_short else 0)
    lines += ["xfilter ck8_p ck8_n cal_short fp fn vdd 0 duty_filter"]
    nodes = transistor_search.filter_start((vdd * first, vdd * (1 - first)), {}, cal_short)
    lines += ic_lines({node.replace("xsense.xfilter.", "xfilter.").replace("xsense.", ""): value
                       for node, value in nodes.items()})
    lines += [f".option {spice.SOLVER}", ".save v(fp) v(fn)",
              f".tran {FILTER_STEP:.1e} {stop:.6e} 0 {FILTER_STEP:.1e}",
              ".control", "set filetype=ascii", "run", "write filter.raw v(fp) v(fn)", ".endc", ".end", ""]
    return "\n".join(lines)


def detector(vdd, folder):
    """Filter time constant (ns) and the share of a difference step left with the short on.

    Both figures come from the step of the input duty, so that an offset of
    the short itself cancels.
    """
    segments = [dcc.Segment(0, FILTER_FROM_PCT, FILTER_BEFORE), dcc.Segment(0, FILTER_TO_PCT, FILTER_AFTER)]
    step = dcc.schedule_times(segments)[1]
    settled = {}
    tau = None
    for cal_short in (False, True):
        spice.run_with_retry(filter_deck(vdd, segments, cal_short), f"filter_short{int(cal_short)}", PLAIN_SETS,
                             folder)
        wave = {key: np.asarray(values) for key, values in spice.read_raw_ascii(Path(folder) / "filter.raw").items()}
        count = FILTER_BEFORE + FILTER_AFTER - 1
        centres, means = period_means(wave["time"], wave["v(fp)"] - wave["v(fn)"], dcc.FIRST_RISE, count)
        before = float(np.mean(means[FILTER_BEFORE - 4:FILTER_BEFORE - 1]))
        if cal_short:
            settled[cal_short] = float(np.mean(means[-SETTLED_PERIODS:])) - before
        else:
            final, _, tau = fit_first_order(centres, means, step, 4e-9)
            settled[cal_short] = final - before
    if abs(settled[False]) < 1e-3:
        raise spice.SimulationError(f"the filter difference moves by only {settled[False] * 1e3:.3f} mV")
    return tau * 1e9, settled[True] / settled[False]


# comparator

def comparator_deck(vdd, strobes, max_step):
    """strongarm behind trim_decode, each input fed from a dc source through the filter's output section."""
    middle = vdd / 2
    stop = strobes[-1] + STROBE_PERIOD
    points = [(0, 0)]
    for edge in strobes:
        points += [(edge, 0), (edge + STROBE_EDGE, vdd), (edge + STROBE_HIGH, vdd),
                   (edge + STROBE_HIGH + STROBE_EDGE, 0)]
    lines = ["tx16 blocks: comparator offset, trim step and delay", spice.corner_header(), spice.cell_netlist()]
    lines += [f".param supply={vdd}", "vdd vdd 0 {supply}",
              f"vinp inp_src 0 {middle:.6g}", f"rinp inp_src inp {SOURCE_OHM}", f"cinp inp 0 {SOURCE_CAP}",
              f"vinn inn_src 0 {middle:.6g}", f"rinn inn_src inn {SOURCE_OHM}", f"cinn inn 0 {SOURCE_CAP}"]
    lines += lane.code_sources("trim", 5, 0, vdd)
    enables = " ".join(cmptrim.ENABLES)
    lines += [f"vstrobe cmp_clk_src 0 {lane.pwl(points)}",
              f"rstrobe cmp_clk_src cmp_clk {lane.DATA_SOURCE_OHM}",
              f"xdecode trim0 trim1 trim2 trim3 trim4 {enables} vdd 0 trim_decode",
              f"xcmp inp inn cmp_clk {enables} cmp_out vdd 0 strongarm",
              f"ccmp cmp_out 0 {LOGIC_LOAD}",
              f".option {spice.SOLVER}", ".save v(cmp_out) v(cmp_clk) v(inp) v(inn)",
              f".tran {COMPARATOR_STEP:.1e} {stop:.6e} 0 {max_step:.1e}", ".end", ""]
    return "\n".join(lines)


class Comparator:
    """Decisions of the comparator in an open session, the inputs and trim altered between strobes.

    A session that loses its time step at a strobe is closed, and the
    decision is strobed again in a new session under the next solver set.
    """

    def __init__(self, vdd, folder):
        self.vdd, self.folder = vdd, folder
        self.strobes = [STROBE_PERIOD * (index + 0.5) for index in range(STROBE_COUNT)]
        self.sets = list(COMPARATOR_SETS)
        self.session = None
        self.used = 0
        self.trim = 0
        self.level = 0.0
        self.opened = 0

    def open(self):
        if not self.sets:
            raise spice.SimulationError("the comparator ran out of solver sets")
        options, step = self.sets.pop(0)
        deck = comparator_deck(self.vdd, self.strobes, step)
        self.session = spice.Session(deck, f"comparator{self.opened}", options, self.folder)
        self.opened += 1
        self.used = 0
        self.apply(self.level, self.trim, every=True)

    def apply(self, level, trim, every=False):
        if every or trim != self.trim:
            bits = lane.trim_bits(trim)
            for bit in range(5):
                self.session.command(f"alter vtrim{bit} dc = {self.vdd if (bits >> bit) & 1 else 0:.6g}")
        for side in ("rinp", "rinn"):
            self.session.command(f"alter {side} = {SETTLE_OHM}")
        self.session.command(f"alter vinp dc = {self.vdd / 2 + level / 2:.6g}")
        self.session.command(f"alter vinn dc = {self.vdd / 2 - level / 2:.6g}")
        self.level, self.trim = level, trim

    def set(self, level, trim):
        if self.session is None:
            self.level, self.trim = level, trim
            self.open()
        else:
            self.apply(level, trim)

    def strobe(self):
        while True:
            if self.used >= len(self.strobes):
                raise spice.SimulationError(f"the comparator session has used all {len(self.strobes)} strobes")
            try:
                return self._strobe()
            except spice.SimulationError as error:
                if not spice.CONVERGENCE.search(error.log):
                    raise
                self.close()
                self.open()

    def _strobe(self):
        edge = self.strobes[self.used]
        self.used += 1
        self.session.run_to(edge - SETTLE_LEAD)
        for side in ("rinp", "rinn"):
            self.session.command(f"alter {side} = {SOURCE_OHM}")
        self.session.run_to(edge + DECISION_DELAY)
        applied = (self.session.measure(f"meas tran applied_p find v(inp) at={edge:.6e}")
                   - self.session.measure(f"meas tran applied_n find v(inn) at={edge:.6e}"))
        if abs(applied - self.level) > SETTLED:
            raise spice.SimulationError(f"comparator inputs {applied * 1e3:.4f} mV apart at the strobe, "
                                        f"not {self.level * 1e3:.4f} mV")
        decision = self.session.measure(f"meas tran decision find v(cmp_out) at={edge + DECISION_DELAY:.6e}")
        if abs(decision - self.vdd / 2) < 0.3 * self.vdd:
            raise spice.SimulationError(f"comparator output {decision:.3f} V at {self.level * 1e3:.3f} mV, "
                                        f"trim {self.trim} has not resolved")
        return decision > self.vdd / 2, edge

    def high(self, level, trim):
        self.set(level, trim)
        return self.strobe()[0]

    def delay(self, edge, rising):
        """Strobe rising edge to cmp_out crossing vdd/2, both at the comparator's pins."""
        half = self.vdd / 2
        start = edge - STROBE_EDGE
        kind = "rise" if rising else "fall"
        return self.session.measure(f"meas tran delay trig v(cmp_clk) val={half:.4g} td={start:.6e} rise=1 "
                                    f"targ v(cmp_out) val={half:.4g} td={start:.6e} {kind}=1")

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None


def bracketed_flip(high, centre, window):
    """Flip point of high() bisected from centre +- window, or from the whole span when that misses it."""
    decisions = {}

    def decided(level):
        if level not in decisions:
            decisions[level] = high(level)
        return decisions[level]

    low, top = max(centre - window, -FLIP_SPAN), min(centre + window, FLIP_SPAN)
    if not decided(low) and decided(top):
        return dcc.flip_point(decided, low, top, FLIP_RESOLUTION, BISECTIONS)
    return dcc.flip_point(decided, -FLIP_SPAN, FLIP_SPAN, FLIP_RESOLUTION, BISECTIONS)


def flip_points(high):
    """Flip points (V) at trims 0, +15 and -15 of high(level, trim)."""
    flips = {0: bracketed_flip(lambda level: high(level, 0), 0.0, OFFSET_WINDOW)}
    guess = flips[0] - TRIMS[-1] * STEP_GUESS
    flips[TRIMS[-1]] = bracketed_flip(lambda level: high(level, TRIMS[-1]), guess, END_WINDOW)
    mirror = 2 * flips[0] - flips[TRIMS[-1]]
    flips[TRIMS[0]] = bracketed_flip(lambda level: high(level, TRIMS[0]), mirror, MIRROR_WINDOW)
    return flips


def comparator(vdd, folder):
    """Offset (mV), trim step (mV) and delay (ps) in the model's decision rule.

    cmp_out = (v_in + offset + trim * step > 0), so the flip point at trim t
    lies at -(offset + t * step).
    """
    session = Comparator(vdd, folder)
    try:
        flips = flip_points(lambda level, trim: session.high(level, trim))
        delays = []
        for level, rising in ((-DELAY_OVERDRIVE, None), (DELAY_OVERDRIVE, True), (-DELAY_OVERDRIVE, False)):
            session.set(flips[0] + level, 0)
            high, edge = session.strobe()
            if high != (level > 0):
                raise spice.SimulationError(f"the comparator decided {int(high)} at {level * 1e3:+.1f} mV "
                                            "from its flip point")
            if rising is not None:
                delays.append(session.delay(edge, rising))
    finally:
        session.close()
    offset, step = trim_line(flips)
    return offset, step, max(delays) * 1e12, flips


def trim_line(flips):
    """Offset and trim step (mV) from the flip points (V) at trims -15, 0 and +15."""
    if set(flips) != set(TRIMS):
        raise ValueError(f"flip points at trims {sorted(flips)}, not {list(TRIMS)}")
    step = (flips[TRIMS[0]] - flips[TRIMS[-1]]) / (TRIMS[-1] - TRIMS[0])
    if step == 0:
        raise ValueError("the trim does not move the flip point")
    return -flips[0] * 1e3, step * 1e3


# dividers

def divider_segments(first_pct, last_pct):
    """Input duty held DIVIDER_PERIODS at each step after DIVIDER_LEAD periods at 50 %.

    The steps are coarse from first_pct and DIVIDER_STEP_PCT over the last
    DIVIDER_FINE_SPAN before last_pct.
    """
    sign = 1 if last_pct > first_pct else -1
    fine_start = last_pct - sign * DIVIDER_FINE_SPAN
    count = int(round(DIVIDER_FINE_SPAN / DIVIDER_STEP_PCT)) + 1
    duties = []
    duty = first_pct
    while sign * (fine_start - duty) > 0:
        duties.append(duty)
        duty += sign * DIVIDER_COARSE_PCT
    duties += [fine_start + sign * DIVIDER_STEP_PCT * index for index in range(count)]
    return [dcc.Segment(0, 0.0, DIVIDER_LEAD)] + [dcc.Segment(0, duty - 50, DIVIDER_PERIODS) for duty in duties]


def divider_deck(vdd, segments):
    stop = dcc.schedule_times(segments)[-1]
    lines = ["tx16 blocks: divider chain against input duty", spice.corner_header(), spice.cell_netlist()]
    lines += [f".param supply={vdd}", "vdd vdd 0 {supply}"]
    lines += dcc.clock_sources(vdd, segments, DIVIDER_EDGE) + lane.reset_source(vdd, RESET_RELEASE)
    lines += ["xdiv4 ck8_p ck8_n rst_n ck4 ck4b vdd 0 div2",
              "xdiv2 ck4 ck4b rst_n ck2 ck2b vdd 0 div2",
              "xdiv1 ck2 ck2b rst_n ck1 ck1b vdd 0 div2",
              "xdiv500 ck1 ck1b rst_n ck500 ck500b vdd 0 div2",
              f"cck1 ck1 0 {LOGIC_LOAD}", f"cck500 ck500 0 {LOGIC_LOAD}",
              f".option {spice.SOLVER}", ".save v(ck8_p) v(ck4)",
              f".tran {DIVIDER_TIME_STEP:.1e} {stop:.6e} 0 {DIVIDER_TIME_STEP:.1e}",
              ".control", "set filetype=ascii", "run", "write divider.raw v(ck8_p) v(ck4)", ".endc", ".end", ""]
    return "\n".join(lines)


def last_dividing(segments, ck8_rises, ck4_rises):
    """Input duty (%) of the last segment up to which ck4 still divides ck8 by two, or None.

    Each segment is judged with every one before it after the leading periods, so that
    each ck4 period must hold exactly two ck8 periods from the sweep's start
    to the segment's end.
    """
    starts = dcc.schedule_times(segments)
    first = starts[1] - CK8 / 4
    found = None
    for segment, end in zip(segments[1:], starts[2:]):
        parents = measure.within(ck8_rises, first, end - CK8 / 4)
        children = measure.within(ck4_rises, first, end - CK8 / 4)
        if parents.size < 2 or children.size != parents.size // 2:
            break
        counts = np.diff(np.searchsorted(parents, children, side="right"))
        if np.any(counts != 2):
            break
        found = 50 + segment.error_pct
    return found


def divider_limits(vdd, folder):
    """Lowest and highest input duty (%) at which the divider chain still divides."""
    limits = []
    for name, (first, last) in (("down", DIVIDER_DOWN), ("up", DIVIDER_UP)):
        segments = divider_segments(first, last)
        spice.run_with_retry(divider_deck(vdd, segments), f"divider_{name}", PLAIN_SETS, folder)
        wave = {key: np.asarray(values) for key, values in spice.read_raw_ascii(Path(folder) / "divider.raw").items()}
        band = 0.1 * vdd
        ck8 = measure.edges(wave["time"], wave["v(ck8_p)"], vdd / 2, "rise", band)
        ck4 = measure.edges(wave["time"], wave["v(ck4)"], vdd / 2, "rise", band)
        found = last_dividing(segments, ck8, ck4)
        if found is None:
            raise spice.SimulationError(f"divider_{name}: ck4 fails at {first:.0f} % input duty already")
        limits.append(found)
    return limits[0], limits[1]


# driver and channel

def step_line(code, run=RUN_BITS, lead=LEAD_BITS):
    """Runs of ones between runs of zeros: at code 0 a pair on each ck8 edge, at code 15 a pair on rising edges.

    Line bits 0, 2, 4 ... leave on a falling ck8 edge and the others on a
    rising one. Returns the bits and the indices of the rising and falling
    transition of each pair by (code, kind).
    """
    if run % 2:
        raise ValueError("a run of ones must be even to keep both its transitions on one edge")
    if code not in STEP_KINDS:
        raise ValueError(f"no step run at FFE code {code}")
    bits = [0] * lead
    transitions = {}
    for kind in STEP_KINDS[code]:
        if len(bits) % 2 != (0 if kind == "falling" else 1):
            bits.append(0)
        transitions[code, kind] = (len(bits), len(bits) + run)
        bits += [1] * run + [0] * run
    bits += [0] * 2
    if len(bits) % 2:
        bits.append(0)
    return np.asarray(bits, dtype=np.int8), transitions


def enable_sources(vdd, code):
    """pe0 to pe14 held for the code, each through its 1 kohm source."""
    lines = []
    for unit in range(POST_CODE):
        level = vdd if unit < code else 0
        lines += [f"vpe{unit} pe{unit}_src 0 {level:.6g}", f"rpe{unit} pe{unit}_src pe{unit} {lane.CONTROL_SOURCE_OHM}"]
    return lines


def data_start(vdd):
    """.ic line that starts the final stage's latches and muxes holding a zero, n output at vdd."""
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in lane.held_zero(vdd, "xfinal.").items())


def step_deck(vdd, line, code, stop):
    channel = ROOT / "build" / "channel.sp"
    if not channel.is_file():
        raise spice.SimulationError(f"no channel netlist at {channel}; run make channel")
    lines = [f"tx16 blocks: far-end step response at FFE code {code}", spice.corner_header(),
             spice.cell_netlist(), spice.level("finalstage"), channel.read_text()]
    lines += lane.supply_lines(vdd) + ["xbias iref vb_cml vb_drv vb_dac vdd 0 bias"]
    lines += [f"vck8 ck8_src 0 {clock_pwl(0.5, False, stop, first=ffe.FIRST_EDGE)}",
              f"vck8b ck8b_src 0 {clock_pwl(0.5, True, stop, first=ffe.FIRST_EDGE)}",
              f"rck8 ck8_src ck8 {CLOCK_SOURCE_OHM}", f"rck8b ck8b_src ck8b {CLOCK_SOURCE_OHM}",
              f"vodd odd_src 0 {ffe.data_wave(line[0::2])}", f"veven even_src 0 {ffe.data_wave(line[1::2])}",
              f"rodd odd_src odd {DATA_SOURCE_OHM}", f"reven even_src even {DATA_SOURCE_OHM}"]
    lines += enable_sources(vdd, code)
    enables = " ".join(f"pe{unit}" for unit in range(15))
    saved = "v(rxp) v(rxn) v(ck8) v(ck8b)"
    lines += [f"xfinal odd even ck8 ck8b {enables} vb_cml vb_drv txp txn vdd 0 finalstage",
              "xchannel txp txn rxp rxn channel", "xrx rxp rxn 0 rx_term", data_start(vdd),
              ".option klu", f".option {spice.SOLVER}", f".save {saved}",
              f".tran {LINE_STEP:.1e} {stop:.6e} 0 {LINE_STEP:.1e}",
              ".control", "set filetype=ascii", "run", f"write step.raw {saved}", ".endc",
              ".end", ""]
    return "\n".join(lines)


def launch_edges(time, ck8, ck8b, bits_at):
    """The ck8 crossing at the final stage's pins that launches each line bit.

    Line bit n leaves on the crossing nearest its nominal time; even bits on
    a falling crossing, odd bits on a rising one.
    """
    difference = np.asarray(ck8) - np.asarray(ck8b)
    crossings = {"rise": measure.edges(time, difference, 0.0, "rise"),
                 "fall": measure.edges(time, difference, 0.0, "fall")}
    edges = {}
    for index in bits_at:
        nominal = ffe.T_START + index * UI + ffe.EDGE / 2
        candidates = crossings["fall" if index % 2 == 0 else "rise"]
        if candidates.size == 0:
            raise ValueError("ck8 has no crossing")
        nearest = candidates[np.argmin(np.abs(candidates - nominal))]
        if abs(nearest - nominal) > UI / 2:
            raise ValueError(f"no ck8 crossing near the launch of line bit {index}")
        edges[index] = float(nearest)
    return edges


def averaged_step(time, differential, rise_at, fall_at, grid):
    """Half the rising response less the falling one, each from its launching edge, on the grid."""
    time = np.asarray(time, dtype=float)
    if grid[0] + rise_at < time[0] or grid[-1] + max(rise_at, fall_at) > time[-1]:
        raise ValueError("the step window runs outside the record")
    rising = np.interp(grid + rise_at, time, differential)
    falling = np.interp(grid + fall_at, time, differential)
    return (rising - falling) / 2


def step_grid():
    return STEP_START + STEP_DT * np.arange(STEP_SAMPLES)


def crossing_time(grid, step):
    """First time at which a step from low to high passes halfway."""
    middle = (step[0] + step[-1]) / 2
    found = measure.edges(grid, np.asarray(step) - middle, 0.0, "rise")
    if found.size == 0:
        raise ValueError("the step never passes halfway")
    return float(found[0])


def step_run(vdd, folder, code):
    """Averaged far-end steps by (code, kind) from one run at one FFE code held from the start."""
    line, transitions = step_line(code)
    stop = ffe.T_START + (line.size + 1) * UI
    spice.run_with_retry(step_deck(vdd, line, code, stop), "step", PLAIN_SETS, folder)
    wave = {key: np.asarray(values) for key, values in spice.read_raw_ascii(Path(folder) / "step.raw").items()}
    differential = wave["v(rxp)"] - wave["v(rxn)"]
    edges = launch_edges(wave["time"], wave["v(ck8)"], wave["v(ck8b)"],
                         [index for pair in transitions.values() for index in pair])
    grid = step_grid()
    return {key: averaged_step(wave["time"], differential, edges[rise], edges[fall], grid)
            for key, (rise, fall) in transitions.items()}


def ffe_steps(main, code15):
    """Step of every FFE code from those at code 0 and code 15, the units adding linearly.

    Code k leaves 48 - k units on the main pair and moves k to the post pair.
    """
    main = np.asarray(main, dtype=float)
    code15 = np.asarray(code15, dtype=float)
    if main.shape != code15.shape or main.ndim != 1:
        raise ValueError("the two steps differ in length")
    post = (TOTAL_UNITS * code15 - (TOTAL_UNITS - POST_CODE) * main) / POST_CODE
    return [((TOTAL_UNITS - code) * main + code * post) / TOTAL_UNITS for code in range(16)]


def step_figures(steps):
    """Far-end steps (V) of codes 0 to 15 and the extra delay (ps) of bits launched on a falling edge.

    steps holds the step_run() results of codes 0 and 15 together.
    """
    grid = step_grid()
    skew = crossing_time(grid, steps[0, "falling"]) - crossing_time(grid, steps[0, "rising"])
    return ffe_steps(steps[0, "rising"], steps[POST_CODE, "rising"]), skew * 1e12


# parameter file

SCALARS = ("dcc_tau_ns", "detector_tau_ns", "short_ratio", "cmp_offset_mv", "cmp_trim_step_mv", "cmp_delay_ps",
           "div_min_duty_pct", "div_max_duty_pct", "odd_skew_ps")


@dataclass
class Parameters:
    """Every model parameter at one corner; table maps input duty (%) to {code: (ck8 duty %, difference V)}."""

    vdd: float
    scalars: dict
    steps: list
    table: dict = field(default_factory=dict)


def parameter_text(parameters, title):
    """The model's parameter file: a comment line, then one key a line."""
    missing = [name for name in SCALARS if name not in parameters.scalars]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    values = dict(parameters.scalars)
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("a parameter is not finite")
    if len(parameters.steps) != 16 or len({len(step) for step in parameters.steps}) != 1:
        raise ValueError("the step table needs sixteen steps of one length")
    if not parameters.table or not all(parameters.table.values()):
        raise ValueError("the dcc table is empty")
    lines = [f"# {title}", f"vdd {parameters.vdd:.4g}", f"period_ps {CK8 * 1e12:.4g}",
             f"dcc_tau_ns {values['dcc_tau_ns']:.4f}"]
    columns = sorted(parameters.table)
    lines += [f"dcc_input {index} {duty:.1f}" for index, duty in enumerate(columns)]
    for index, duty in enumerate(columns):
        for code, (ck8_duty, difference) in sorted(parameters.table[duty].items()):
            lines.append(f"dcc {index} {code} {ck8_duty:.4f} {difference * 1e3:.4f}")
    lines += [f"{name} {values[name]:.5g}" for name in SCALARS[1:-1]]
    lines += [f"step_dt_ps {STEP_DT * 1e12:.4g}", f"step_start_ps {STEP_START * 1e12:.4g}"]
    for code, step in enumerate(parameters.steps):
        lines.append(f"step {code} {len(step)} " + " ".join(f"{value * 1e3:.3f}" for value in step))
    lines.append(f"odd_skew_ps {values['odd_skew_ps']:.4f}")
    return "\n".join(lines) + "\n"


def read_parameters(text):
    """A parameter file back into its keys; an unknown key, a short line or a bad number raises."""
    single = {"vdd", "period_ps", "step_dt_ps", "step_start_ps"} | set(SCALARS)
    found = {"dcc_input": {}, "dcc": {}, "step": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        key = fields[0]
        try:
            if key in single:
                if len(fields) != 2 or key in found:
                    raise ValueError
                found[key] = float(fields[1])
            elif key == "dcc_input" and len(fields) == 3:
                found["dcc_input"][int(fields[1])] = float(fields[2])
            elif key == "dcc" and len(fields) == 5:
                found["dcc"][(int(fields[1]), int(fields[2]))] = (float(fields[3]), float(fields[4]))
            elif key == "step" and len(fields) >= 3 and len(fields) == 3 + int(fields[2]):
                found["step"][int(fields[1])] = [float(value) for value in fields[3:]]
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"line {number} is garbled: '{line.strip()[:60]}'") from None
    absent = sorted(single - set(found))
    if absent:
        raise ValueError(f"the parameter file lacks {', '.join(absent)}")
    if sorted(found["step"]) != list(range(16)):
        raise ValueError("the parameter file lacks a step of some FFE code")
    if any(column not in found["dcc_input"] for column, _ in found["dcc"]):
        raise ValueError("a dcc entry names a column that no dcc_input line defines")
    return found


MISSING = re.compile(r"^MISSING\b.*$", re.MULTILINE)
MISSING_ENTRY = re.compile(r"^MISSING dcc_code=(\d+) input_pct=([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
MISSING_STOP = "model: stopped on a missing table entry"


def missing_entry(text):
    """(code, input duty %) of the table entry that stopped a model run, or None if none did."""
    lines = MISSING.findall(text)
    stopped = MISSING_STOP in text
    if not lines and not stopped:
        return None
    if len(lines) != 1 or not stopped:
        raise ValueError(f"the model printed {len(lines)} MISSING lines and "
                         f"{'a' if stopped else 'no'} stop line for a missing entry")
    match = MISSING_ENTRY.match(lines[0])
    if not match:
        raise ValueError(f"garbled MISSING line '{lines[0].strip()}'")
    code = int(match.group(1))
    if not 0 <= code < CODES:
        raise ValueError(f"MISSING names code {code}, outside the DAC")
    return code, float(match.group(2))
