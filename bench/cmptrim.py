"""tx16 cmptrim: the comparator's flip point at every trim, nominal and over fixed-seed mismatch."""

import resource
import sys
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from tx16 import spice  # noqa: E402

UNITS = lane.TRIM_LIMIT
TRIMS = tuple(range(-UNITS, UNITS + 1))
ENDS = (-UNITS, UNITS)

# inputs from dc sources through the filter's output section
SOURCE_OHM = 500
SOURCE_CAP = "{480f*cscale}"

# 500 ohm and 480 fF (0.24 ns) held for 0.26 ns from a change to the next strobe left a third of each
# input step there (a 10 mV step arrived as 6.6 mV). The sources drop to 10 ohm (4.8 ps, 5.5 ps at ss)
# from the read of one decision to 20 ps before the next strobe, which then sees 500 ohm again
SETTLE_OHM = 10
RESTORE_DELAY = 0.48e-9
# gate leakage through 500 ohm moves an input by about 1 uV
SETTLED = 10e-6

# a unit's channel charge leaves through its line, so the line's resistance weighs the unit (trim +15
# flipped 1.5 mV further with 1 kohm than with 10 kohm). 10 kohm stands for the two 1-fin devices in
# series of a trim_decode line: through the decoder every flip came within 0.2 mV at tt, 0.5 mV at ss
ENABLE_OHM = 10000

# the strobe of the dcc bench's detector sessions too. Taking 0.1 ns off the time from the fall to the
# next strobe (a 0.4 ns period, cmp_out read at 0.3 ns) moved the flips at trims +-15 by 0.3 mV toward
# zero and the mean step by -0.95 % at tt, for a nominal curve of 39 cpu s against 42 s
STROBE_PERIOD = 0.5e-9
STROBE_HIGH = 0.25e-9
STROBE_EDGE = 15e-12
FIRST_EDGE = 0.1e-9
# op and on must have parted just before the strobe falls; cmp_out is read later, from the latch,
# because within microvolts of the flip point it followed them only after 0.24 ns at ss with wire 2
READ_DELAY = STROBE_HIGH - 0.01e-9
OUTPUT_DELAY = 0.4e-9
SESSION_STROBES = 400

# the trim curves strobe high for 0.15 ns, with every time from the fall on as above. Every bracket of the
# nominal curve and seeds 2 and 5 came out the same at ss with wire 2, and of the nominal curve and seed 2
# at tt, where op and on parted 110 to 150 ps after the strobe within 25 uV of the flip at ss with wire 2;
# a decision still open at 0.14 ns is taken again a nudge away. The nominal curve took 17,839 time points
# and 51,481 iterations against 21,479 and 59,048 (tt), and seeds 2 and 5 at ss with wire 2 took 13.4 and
# 13.2 cpu s against 16.6 and 15.1 s. The delays are measured on the detector's strobe
CURVE_HIGH = 0.15e-9

# against 2.5 ps, 5 ps moved the mean step by 0.14, 0.22 and 0.35 % at tt, ss and ff and no single
# step by more than 0.06 mV; 2.5 ps against 1.25 ps at tt moved no flip by more than 0.04 mV. 10 ps
# lost its time step at tt. A nominal curve took 42 cpu s at 5 ps and 67 s at 2.5 ps. The fallback
# gear at 2.5 ps moved no flip by more than 0.07 mV against 5 ps at tt. 6.25 ps moved the mean step by
# +0.57 % against 5 ps at tt
STEP = 5e-12
SOLVER_SETS = [("rshunt=1e9", STEP), ("rshunt=1e9", STEP / 2), ("rshunt=1e9 method=gear", STEP / 2)]

FLIP_SPAN = 60e-3
RESOLUTION = 50e-6
STEP_GUESS = 2.3e-3
# the nominal curve's trims from +-2 on are searched 0.19 mV either side of the flip that the last
# step predicts. The prediction missed by up to 0.14 mV at tt (trim -5) as the steps compress, and
# from there three halvings reach the resolution against five from a quarter step
NOMINAL_WINDOW = 0.19e-3
# a seed's trims 0 and +-15 are bracketed from the nominal curve, its other trims verified an eighth
# of the nominal step either side of the prediction, so a step under a quarter of it is bisected.
# Trims +-15 missed the nominal offsets from trim 0 by up to 0.8 mV at tt (seeds 2 and 9), and from
# +-1.5 mV six halvings reach the resolution against nine from +-8 mV; a miss costs one strobe
END_WINDOW = 1.5e-3
MARGIN = 0.125
# memory: flip points after a forced 0 and a forced 1, 20 mV either side of a coarse bracket of
# 0.13 mV found 16 mV either side of the nominal flip (seed offsets reached 13.5 mV at tt). Both lie
# within 0.09 mV of it, because the memory was within the 0.05 mV resolution in every run, so each is
# bisected from +-0.09 mV in four forced decisions against seven and five from +-0.5 and +-0.2 mV
MEMORY_WINDOW = 16e-3
COARSE = 0.13e-3
AFTER_WINDOW = 0.09e-3
# with these windows, and a strobe dropped after each change of more than one enable line (decide()),
# a seed's curve took 102 strobes against 111 and the nominal curve 181 against 243 (tt), and every
# bracket overlapped the one from the earlier windows
FORCE = 20e-3
DELAY_OVERDRIVE = 3e-3


# flip-point brackets

def middle(bracket):
    low, high = bracket
    return (low + high) / 2


def checked(flips):
    """The (low, high) brackets of every trim from -15 to +15 in order; a missing or garbled one raises."""
    if not isinstance(flips, Mapping) or sorted(flips) != list(TRIMS):
        raise ValueError(f"flip points must cover trims {TRIMS[0]} to {TRIMS[-1]}")
    brackets = []
    for trim in TRIMS:
        low, high = (float(value) for value in flips[trim])
        if not (np.isfinite(low) and np.isfinite(high) and low < high):
            raise ValueError(f"trim {trim}: ({low}, {high}) is not a bracket")
        brackets.append((low, high))
    return brackets


def nominal_step(flips):
    """Mean step (V) of a flip curve, (flip(-15) - flip(+15)) / 30."""
    brackets = checked(flips)
    step = (middle(brackets[0]) - middle(brackets[-1])) / (len(brackets) - 1)
    if not step > 0:
        raise ValueError(f"the trim does not lower the flip point (mean step {step * 1e3:.3f} mV)")
    return step


def reversals(flips):
    """Trim steps not shown to lower the flip point.

    A positive trim lowers the flip point, so the bracket of trim t+1 must
    lie wholly below that of trim t. A step whose brackets overlap counts.
    """
    brackets = checked(flips)
    return sum(1 for (low, _), (_, high) in zip(brackets, brackets[1:]) if not high < low)


def largest_step_ratio(flips, step):
    """Upper bound of the largest move of the flip point in one trim step, over the nominal mean step."""
    if not (np.isfinite(step) and step > 0):
        raise ValueError(f"the nominal step must be positive, got {step}")
    brackets = checked(flips)
    largest = max(max(high - next_low, next_high - low)
                  for (low, high), (next_low, next_high) in zip(brackets, brackets[1:]))
    return largest / step


def memory(after_low, after_high):
    """Flip point at trim 0 after a forced 0 less that after a forced 1 (V); positive is hysteresis."""
    for name, bracket in (("after a 0", after_low), ("after a 1", after_high)):
        low, high = (float(value) for value in bracket)
        if not (np.isfinite(low) and np.isfinite(high) and low < high):
            raise ValueError(f"flip bracket {name} ({low}, {high}) is not a bracket")
    return middle(after_low) - middle(after_high)


def compression(flips):
    """First and last step of each side over the mean step: (+1, +15, -1, -15)."""
    step = nominal_step(flips)
    ends = (1, UNITS, -1, -UNITS)
    return tuple(abs(middle(flips[trim]) - middle(flips[trim - (1 if trim > 0 else -1)])) / step for trim in ends)


def predictions(nominal, measured):
    """Flip points (V) of every trim from the nominal curve, scaled on each side to the measured ones.

    nominal holds the nominal brackets at every trim, measured the seed's
    flip points at trims -15, 0 and +15.
    """
    curve = {trim: middle(bracket) for trim, bracket in zip(TRIMS, checked(nominal))}
    if sorted(measured) != sorted((0,) + ENDS):
        raise ValueError(f"measured flips at trims {sorted(measured)}, not -15, 0 and +15")
    predicted = {}
    for end in ENDS:
        span = curve[end] - curve[0]
        if span == 0:
            raise ValueError(f"the nominal flip does not move from trim 0 to {end:+d}")
        scale = (measured[end] - measured[0]) / span
        sign = 1 if end > 0 else -1
        for trim in range(0, end + sign, sign):
            predicted[trim] = measured[0] + scale * (curve[trim] - curve[0])
    return predicted


# searches on a comparator decide(level) -> True, False or None (not resolved)

def decided(decide, level, resolution=RESOLUTION):
    """The level used and its decision. Where the comparator does not resolve, its flip lies within
    microvolts, and the decision is taken a fraction of the resolution away."""
    for nudge in (0.0, resolution / 8, -resolution / 8, resolution / 4):
        decision = decide(level + nudge)
        if decision is not None:
            return level + nudge, decision
    raise spice.SimulationError(f"the comparator resolves no decision near {level * 1e3:.4f} mV")


def bracket(decide, centre, window, span=FLIP_SPAN):
    """Levels at which decide gives 0 and 1, from centre +- window, moving out until they hold the flip."""
    low, low_decision = decided(decide, centre - window)
    high, high_decision = decided(decide, centre + window)
    reach = window
    while low_decision:
        if low <= -span:
            raise spice.SimulationError(f"the comparator decides 1 down to {low * 1e3:.1f} mV")
        high, high_decision = low, True
        reach *= 2
        low, low_decision = decided(decide, max(low - reach, -span))
    while not high_decision:
        if high >= span:
            raise spice.SimulationError(f"the comparator decides 0 up to {high * 1e3:.1f} mV")
        low = high
        reach *= 2
        high, high_decision = decided(decide, min(high + reach, span))
    return low, high


def bisect(decide, low, high, resolution=RESOLUTION):
    """The bracket (low, high), 0 at low and 1 at high, narrowed to resolution."""
    while high - low > resolution:
        level, high_decision = decided(decide, (low + high) / 2, resolution)
        if not low < level < high:
            break
        if high_decision:
            high = level
        else:
            low = level
    return low, high


def flip(decide, centre, window, resolution=RESOLUTION):
    return bisect(decide, *bracket(decide, centre, window), resolution)


def verified(decide, centre, margin):
    """Bracket of the flip from one decision each side of a predicted flip point, searched where it missed."""
    high, high_decision = decided(decide, centre + margin)
    low, low_decision = decided(decide, centre - margin)
    if high_decision and not low_decision:
        return low, high
    return flip(decide, centre, margin)


def forced(decide, level, high):
    """decide() with a decision of high strobed at level just before each one."""
    def after(trial):
        if decide(level) is not high:
            raise spice.SimulationError(f"the comparator did not decide {int(high)} at {level * 1e3:+.2f} mV")
        return decide(trial)
    return after


def memory_brackets(decide, centre, window):
    """Flip brackets after a forced 0 and after a forced 1, near a coarse flip found from centre +- window."""
    coarse = middle(flip(decide, centre, window, COARSE))
    after_low = flip(forced(decide, coarse - FORCE, False), coarse, AFTER_WINDOW)
    after_high = flip(forced(decide, coarse + FORCE, True), middle(after_low), AFTER_WINDOW)
    return after_low, after_high


@dataclass
class Curve:
    """Flip brackets (V) at every trim and the trim-0 brackets after a forced 0 and a forced 1."""
    flips: dict
    after_low: tuple
    after_high: tuple
    strobes: int = 0
    cpu: float = 0.0

    @property
    def step(self):
        return nominal_step(self.flips)

    @property
    def memory(self):
        return memory(self.after_low, self.after_high)


def nominal_curve(decide):
    """Every trim bisected, trim 0 after a forced 0 and 1, the others bracketed from their neighbour's step."""
    after_low, after_high = memory_brackets(lambda level: decide(level, 0), 0.0, MEMORY_WINDOW)
    flips = {0: (min(after_low[0], after_high[0]), max(after_low[1], after_high[1]))}
    for sign in (1, -1):
        step, window = STEP_GUESS, STEP_GUESS / 4
        for trim in range(sign, sign * (UNITS + 1), sign):
            centre = middle(flips[trim - sign]) - sign * step
            flips[trim] = flip(lambda level, trim=trim: decide(level, trim), centre, window)
            step = sign * (middle(flips[trim - sign]) - middle(flips[trim]))
            window = NOMINAL_WINDOW
    return Curve(flips, after_low, after_high)


def seed_curve(decide, nominal):
    """A mismatched comparator's curve from trims 0 and +-15 and the nominal shape.

    Trim 0 is bisected after a forced 0 and after a forced 1, and its
    bracket holds both. Trims +-15 are bisected near the nominal offsets
    from it, every other trim is verified a margin either side of its
    prediction, and where a step is not shown to lower the flip point
    both of its trims are bisected to the resolution.
    """
    step = nominal_step(nominal.flips)
    after_low, after_high = memory_brackets(lambda level: decide(level, 0), middle(nominal.flips[0]),
                                            MEMORY_WINDOW)
    flips = {0: (min(after_low[0], after_high[0]), max(after_low[1], after_high[1]))}
    for end in ENDS:
        centre = middle(flips[0]) + middle(nominal.flips[end]) - middle(nominal.flips[0])
        flips[end] = flip(lambda level, end=end: decide(level, end), centre, END_WINDOW)
    predicted = predictions(nominal.flips, {trim: middle(flips[trim]) for trim in (0,) + ENDS})
    for trim in [trim for trim in TRIMS if trim > 0] + [trim for trim in reversed(TRIMS) if trim < 0]:
        if trim not in flips:
            flips[trim] = verified(lambda level, trim=trim: decide(level, trim), predicted[trim], MARGIN * step)
    for trim in TRIMS[:-1]:
        if not flips[trim + 1][1] < flips[trim][0]:
            for near in (trim, trim + 1):
                flips[near] = bisect(lambda level, near=near: decide(level, near), *flips[near])
    return Curve(flips, after_low, after_high)


# the comparator alone in an ngspice session

def enable_levels(trim, vdd):
    """Levels of pos_b1..15 and neg_b1..15: a line at vss puts its unit on."""
    if not -UNITS <= trim <= UNITS:
        raise ValueError(f"trim {trim} out of range")
    return ([0.0 if trim >= unit else vdd for unit in range(1, UNITS + 1)]
            + [0.0 if -trim >= unit else vdd for unit in range(1, UNITS + 1)])


ENABLES = [f"pos_b{unit}" for unit in range(1, UNITS + 1)] + [f"neg_b{unit}" for unit in range(1, UNITS + 1)]


def timing(high):
    """Period and read, output and restore delays (s) of a strobe high for high, the detector's from its fall on."""
    shift = high - STROBE_HIGH
    return STROBE_PERIOD + shift, READ_DELAY + shift, OUTPUT_DELAY + shift, RESTORE_DELAY + shift


def block_deck(vdd, netlist, step, strobes=SESSION_STROBES, high=STROBE_HIGH):
    """strongarm alone: inputs through the filter's 480 fF, enable lines from sources, the logic's load."""
    period = timing(high)[0]
    stop = FIRST_EDGE + strobes * period
    lines = ["tx16 cmptrim: comparator flip points by trim", spice.corner_header(), netlist,
             f".param supply={vdd}", "vdd vdd 0 {supply}"]
    for side in ("inp", "inn"):
        lines += [f"v{side} {side}_src 0 {vdd / 2:.6g}", f"r{side} {side}_src {side} {SOURCE_OHM}",
                  f"c{side} {side} 0 {SOURCE_CAP}"]
    for line in ENABLES:
        lines += [f"v{line} {line}_src 0 {vdd:.6g}", f"r{line} {line}_src {line} {ENABLE_OHM}"]
    lines += [f"vstrobe cmp_clk_src 0 pulse(0 {vdd:.6g} {FIRST_EDGE:.4e} {STROBE_EDGE:.4e} {STROBE_EDGE:.4e} "
              f"{high - STROBE_EDGE:.4e} {period:.4e})",
              f"rstrobe cmp_clk_src cmp_clk {lane.DATA_SOURCE_OHM}",
              "xcmp inp inn cmp_clk " + " ".join(ENABLES) + " cmp_out vdd 0 strongarm",
              f"ccmp cmp_out 0 {lane.LOGIC_LOAD}",
              f".option {spice.SOLVER}",
              ".save v(cmp_out) v(cmp_clk) v(xcmp.op) v(xcmp.on) v(inp) v(inn)",
              f".tran {step:.1e} {stop:.4e} 0 {step:.1e}", ".end", ""]
    return "\n".join(lines)


class Strobes:
    """Decisions of strongarm in a held-open session, the inputs and enables altered between strobes.

    A session that loses its time step is closed, and the decision is
    strobed again in a new session under the next solver set.
    """

    def __init__(self, vdd, netlist, folder, name, high=STROBE_HIGH):
        self.vdd, self.netlist, self.folder, self.name = vdd, netlist, Path(folder), name
        self.high = high
        self.period, self.read_delay, self.output_delay, self.restore_delay = timing(high)
        self.sets = list(SOLVER_SETS)
        self.session = None
        self.used = 0
        self.opened = 0
        self.strobed = 0
        self.levels = {}
        self.edge = None

    def open(self):
        options, step = self.sets[0]
        deck = block_deck(self.vdd, self.netlist, step, high=self.high)
        self.session = spice.Session(deck, f"{self.name}{self.opened}", options, self.folder)
        self.opened += 1
        self.used = 0
        self.levels = {}
        # the first decision from the dc start is off by mV, so each session throws one away
        self.strobe(-FLIP_SPAN, 0)

    def alter(self, source, value):
        if self.levels.get(source) != value:
            self.session.command(f"alter {source} = {value:.6g}" if source.startswith("r")
                                 else f"alter {source} dc = {value:.6g}")
            self.levels[source] = value

    def apply(self, level, trim):
        self.alter("vinp", self.vdd / 2 + level / 2)
        self.alter("vinn", self.vdd / 2 - level / 2)
        for line, value in zip(ENABLES, enable_levels(trim, self.vdd)):
            self.alter(f"v{line}", value)

    def strobe(self, level, trim):
        edge = FIRST_EDGE + self.used * self.period
        if self.used:
            self.alter("rinp", SETTLE_OHM)
            self.alter("rinn", SETTLE_OHM)
            self.apply(level, trim)
            self.session.run_to(edge - self.period + self.restore_delay)
            self.alter("rinp", SOURCE_OHM)
            self.alter("rinn", SOURCE_OHM)
        else:
            self.apply(level, trim)
        self.session.run_to(edge + self.output_delay)
        self.used += 1
        self.edge = edge
        self.settled(level, edge)
        return self.read(edge)

    def settled(self, level, edge):
        """The input difference at the strobe edge must be the level asked for."""
        applied = (self.session.measure(f"meas tran applied_p find v(inp) at={edge:.6e}")
                   - self.session.measure(f"meas tran applied_n find v(inn) at={edge:.6e}"))
        if abs(applied - level) > SETTLED:
            raise spice.SimulationError(f"{self.name}: inputs {applied * 1e3:.4f} mV apart at the strobe, "
                                        f"not {level * 1e3:.4f} mV")

    def read(self, edge):
        """The decision of the strobe at edge: None unless op and on have parted before the strobe falls,
        and cmp_out must then hold the same decision."""
        output, side_p, side_n = (self.session.measure(f"meas tran {name} find v({node}) at={edge + delay:.6e}")
                                  for name, node, delay in (("output", "cmp_out", self.output_delay),
                                                            ("side_p", "xcmp.op", self.read_delay),
                                                            ("side_n", "xcmp.on", self.read_delay)))
        if abs(side_p - side_n) < 0.6 * self.vdd:
            return None
        high = side_p < side_n
        if abs(output - self.vdd / 2) < 0.3 * self.vdd or (output > self.vdd / 2) != high:
            raise spice.SimulationError(f"{self.name}: cmp_out at {output:.3f} V does not follow op and on")
        return high

    def moved(self, trim):
        """Enable lines that a change to trim would switch."""
        levels = enable_levels(trim, self.vdd)
        return sum(self.levels.get(f"v{line}") != value for line, value in zip(ENABLES, levels))

    def decide(self, level, trim):
        """True where the comparator decides 1 at input level (V) and trim, None where it does not resolve.

        Where the trim switches more than one enable line, the first strobe
        at it is dropped: after trim 0, seed 7 decided 1 at trim -15 0.7 mV
        below its flip point (tt), and decided it right from the next strobe.
        """
        while True:
            try:
                if self.session is None or self.used >= SESSION_STROBES - 2:
                    self.close()
                    self.open()
                if self.moved(trim) > 1:
                    self.strobe(level, trim)
                    self.strobed += 1
                decision = self.strobe(level, trim)
                self.strobed += 1
                return decision
            except spice.SimulationError as error:
                self.close()
                if not spice.CONVERGENCE.search(error.log):
                    raise
                self.sets.pop(0)
                if not self.sets:
                    raise spice.SimulationError(f"{self.name}: every solver set lost its time step") from error

    def delay(self, rising):
        """Strobe at vdd/2 to cmp_out at vdd/2 for the last decision, both at the comparator's pins."""
        half = self.vdd / 2
        start = self.edge - STROBE_EDGE
        kind = "rise" if rising else "fall"
        return self.session.measure(f"meas tran delay trig v(cmp_clk) val={half:.4g} td={start:.6e} rise=1 "
                                    f"targ v(cmp_out) val={half:.4g} td={start:.6e} {kind}=1")

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measured(vdd, netlist, folder, name, procedure):
    before = cpu_seconds()
    strobes = Strobes(vdd, netlist, folder, name, CURVE_HIGH)
    try:
        curve = procedure(strobes.decide)
    finally:
        strobes.close()
    curve.strobes = strobes.strobed
    curve.cpu = cpu_seconds() - before
    return curve


def trim_curve(vdd, netlist, folder):
    """The nominal comparator's Curve, every trim bisected."""
    return measured(vdd, netlist, folder, "nominal", nominal_curve)


def seed_trim(vdd, netlist, folder, nominal, name="seed"):
    """A mismatched comparator's Curve, predicted from the nominal one and verified."""
    return measured(vdd, netlist, folder, name, lambda decide: seed_curve(decide, nominal))


def delays(vdd, netlist, folder, curve, trims=(0,) + ENDS, overdrive=DELAY_OVERDRIVE):
    """Rising and falling decision delays (s) at each trim, overdrive from its flip point."""
    strobes = Strobes(vdd, netlist, folder, "delay")
    found = {}
    try:
        for trim in trims:
            centre = middle(curve.flips[trim])
            times = []
            for level, rising in ((-overdrive, None), (overdrive, True), (-overdrive, False)):
                if strobes.decide(centre + level, trim) is not (level > 0):
                    raise spice.SimulationError(f"trim {trim}: the comparator did not decide {int(level > 0)} "
                                                f"{level * 1e3:+.1f} mV from its flip point")
                if rising is not None:
                    times.append(strobes.delay(rising))
            found[trim] = tuple(times)
    finally:
        strobes.close()
    return found


# figures

def reach(flips):
    """How far (V) trims -15 and +15 carry the flip point past zero, the smaller side."""
    brackets = checked(flips)
    return min(brackets[0][0], -brackets[-1][1])


def seed_figures(curve, step):
    return reversals(curve.flips), largest_step_ratio(curve.flips, step), curve.memory, reach(curve.flips)
