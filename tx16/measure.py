"""Waveform measurements for the tx16 benches and the model.

Every function raises ValueError on an input it cannot measure (empty, NaN,
too short, out of order, or not a bit sequence) rather than return zero.
"""

from dataclasses import dataclass
from numbers import Integral

import numpy as np

MIN_PHASES = 64
MIN_EYE_BITS = 16


@dataclass(frozen=True)
class Eye:
    height: float
    width: float
    delay: float
    center: float
    samples: int
    errors: int


# input checks

def _waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and %s must be one-dimensional" % name)
    if t.size != v.size:
        raise ValueError("t has %d points but %s has %d" % (t.size, name, v.size))
    if t.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time must be increasing")
    return t, v


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError("%s must be positive and finite, got %r" % (name, value))
    return value


def _finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError("%s must be finite, got %r" % (name, value))
    return value


def _count(value, name, minimum=1):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < minimum:
        raise ValueError("%s must be an integer of at least %d, got %r" % (name, minimum, value))
    return int(value)


def _times(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError("%s must be one-dimensional" % name)
    if not np.all(np.isfinite(times)):
        raise ValueError("%s contains NaN or infinity" % name)
    return times


def _bits(bits, name="bits"):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("%s must be a non-empty one-dimensional sequence" % name)
    if array.dtype == bool:
        return array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError("%s must hold the numbers 0 and 1" % name)
    if not np.all(np.isin(array, (0, 1))):
        raise ValueError("%s must hold only 0 and 1" % name)
    return array.astype(np.int8)


# crossings and clocks

def edges(t, v, threshold, direction, hysteresis=0.0):
    """Times at which v crosses threshold in the given direction ("rise" or "fall").

    Each time is linearly interpolated between the two samples on either side
    of the crossing, and a sample exactly at the threshold counts as below it.
    With a hysteresis, an edge counts only once v has gone from at or below
    threshold - hysteresis to above threshold + hysteresis (or back), so a runt
    pulse is no edge, and nothing is reported before v first leaves that band.
    The time given is that of the last pass through threshold.
    """
    t, v = _waveform(t, v)
    threshold = _finite(threshold, "threshold")
    hysteresis = _finite(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative, got %r" % hysteresis)
    if direction not in ("rise", "fall"):
        raise ValueError("direction must be 'rise' or 'fall', got %r" % (direction,))

    # samples outside the band decide the state
    state = np.zeros(v.size, dtype=np.int8)
    state[v > threshold + hysteresis] = 1
    state[v <= threshold - hysteresis] = -1
    known = np.flatnonzero(state)
    step = 2 if direction == "rise" else -2
    turns = known[1:][np.diff(state[known]) == step]

    above = v > threshold
    before = np.flatnonzero(~above if direction == "rise" else above)
    index = before[np.searchsorted(before, turns) - 1]
    span = v[index + 1] - v[index]
    return t[index] + (threshold - v[index]) / span * (t[index + 1] - t[index])


def within(times, start, stop):
    """The times that lie in [start, stop], in their given order."""
    times = _times(times, "times")
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if stop <= start:
        raise ValueError("window %.4g to %.4g s is empty" % (start, stop))
    return times[(times >= start) & (times <= stop)]


def _periods(rises, falls, minimum):
    if rises.size < minimum + 1:
        raise ValueError("need %d whole periods, found %d" % (minimum, max(rises.size - 1, 0)))
    starts = rises[:-1]
    ends = rises[1:]
    after = np.searchsorted(falls, starts, side="right")
    if np.any(after >= falls.size) or np.any(falls[np.minimum(after, falls.size - 1)] >= ends):
        raise ValueError("a period has no falling edge")
    return starts, falls[after], ends


def _cycles(t, v, threshold, minimum):
    rises = edges(t, v, threshold, "rise")
    falls = edges(t, v, threshold, "fall")
    return _periods(rises, falls, minimum)


def duty_per_cycle(t, v, threshold):
    """High fraction of each whole period of a clock, from one rising crossing to the next."""
    starts, falls, ends = _cycles(t, v, threshold, 1)
    return (falls - starts) / (ends - starts)


def duty(t, v, threshold):
    """High fraction of a clock over all whole periods, from its first to its last rising crossing."""
    starts, falls, ends = _cycles(t, v, threshold, 1)
    return float(np.sum(falls - starts) / (ends[-1] - starts[0]))


def cycle_to_cycle_duty_step(t, v, threshold):
    """Largest absolute change of per-period duty between consecutive periods."""
    starts, falls, ends = _cycles(t, v, threshold, 2)
    per_cycle = (falls - starts) / (ends - starts)
    return float(np.max(np.abs(np.diff(per_cycle))))


def cycle_duties(rises, falls):
    """High fraction of each whole period, from lists of rising and falling edge times."""
    rises = np.sort(_times(rises, "rises"))
    falls = np.sort(_times(falls, "falls"))
    starts, falls, ends = _periods(rises, falls, 1)
    return (falls - starts) / (ends - starts)


def divide_errors(parent_rises, child_rises, start, stop):
    """Child rising edges missing or extra against exact division by two in [start, stop].

    Every child period must hold exactly two parent rising edges (a parent
    edge at the same time as the closing child edge counts in that period),
    and the child must have half as many rising edges as the parent, within one.
    """
    parent = np.sort(within(parent_rises, start, stop))
    child = np.sort(within(child_rises, start, stop))
    if parent.size < 4:
        raise ValueError("parent has %d rising edges in the window, fewer than 4" % parent.size)
    counts = np.diff(np.searchsorted(parent, child, side="right"))
    errors = int(np.sum(np.abs(counts - 2)))
    return errors + max(0, int(np.ceil(abs(child.size - parent.size / 2) - 1)))


def delays(reference, events):
    """Time from the last reference edge before each event to that event."""
    reference = np.sort(_times(reference, "reference"))
    events = _times(events, "events")
    if reference.size == 0 or events.size == 0:
        raise ValueError("need reference edges and events, got %d and %d"
                         % (reference.size, events.size))
    index = np.searchsorted(reference, events) - 1
    if np.any(index < 0):
        raise ValueError("event at %.4g s precedes every reference edge" % events[index < 0][0])
    return events - reference[index]


def chain_phases(reference, chain, origin, start):
    """Reference edge and delay of the first rising edge after start of each clock of a ripple chain.

    chain holds the rising edges of each divided clock in chain order, the
    first clocked by reference and each later one by the clock before it. An
    edge is traced back through the last rising edge of its parent before it,
    down to a reference edge. Reference edges are counted from the last one at
    or before origin, which is 0. Returns one (count, delay) a clock, the
    delay running from the counted reference edge to the clock's first edge,
    so it can exceed a reference period further down the chain.
    """
    reference = np.sort(_times(reference, "reference"))
    origin = _finite(origin, "origin")
    start = _finite(start, "start")
    if len(chain) == 0:
        raise ValueError("the chain holds no clock")
    base = int(np.searchsorted(reference, origin, side="right")) - 1
    if base < 0:
        raise ValueError("no reference edge at or before the origin %.4g s" % origin)

    parent, source = reference, np.arange(reference.size)
    phases = []
    for number, rises in enumerate(chain):
        rises = np.sort(_times(rises, "clock %d" % number))
        rises = rises[rises > start]
        if rises.size == 0:
            raise ValueError("clock %d has no rising edge after %.4g s" % (number, start))
        index = np.searchsorted(parent, rises, side="left") - 1
        if np.any(index < 0):
            raise ValueError("clock %d rises at %.4g s before its parent does"
                             % (number, rises[index < 0][0]))
        source = source[index]
        phases.append((int(source[0]) - base, float(rises[0] - reference[source[0]])))
        parent = rises
    return phases


def chain_shift(phases, first, tolerance):
    """Whole reference periods by which a chain moved against the first release, and whether it held.

    phases and first are lists of (count, delay) from chain_phases. The
    shift is the count change of the first clock. The chain held when every
    clock's count changed by that shift and every delay by at most tolerance.
    """
    tolerance = _finite(tolerance, "tolerance")
    if tolerance < 0:
        raise ValueError("tolerance must not be negative, got %r" % tolerance)
    if len(phases) == 0 or len(phases) != len(first):
        raise ValueError("phases of %d clocks against %d" % (len(phases), len(first)))
    for pair in list(phases) + list(first):
        if len(pair) != 2:
            raise ValueError("a phase must be a (count, delay) pair, got %r" % (pair,))
        _count(pair[0], "count", minimum=-(1 << 30))
        _finite(pair[1], "delay")
    shift = phases[0][0] - first[0][0]
    held = all(count - first_count == shift and abs(delay - first_delay) <= tolerance
               for (count, delay), (first_count, first_delay) in zip(phases, first))
    return shift, held


# decisions and alignment

def sample_at(t, v, times, threshold=0.0):
    """Decisions v > threshold at the given times, every one within the waveform.

    Values are linearly interpolated.
    """
    t, v = _waveform(t, v)
    times = _times(times, "times")
    threshold = _finite(threshold, "threshold")
    if times.size == 0:
        raise ValueError("no sampling times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sampling times %.4g to %.4g s fall outside the waveform %.4g to %.4g s"
                         % (times.min(), times.max(), t[0], t[-1]))
    return (np.interp(times, t, v) > threshold).astype(np.int8)


def sample_bits(t, v, ui, t_first, count, threshold=0.0):
    """Decisions v > threshold taken at t_first + n*ui for n = 0 .. count-1."""
    ui = _positive(ui, "ui")
    t_first = _finite(t_first, "t_first")
    count = _count(count, "count")
    return sample_at(t, v, t_first + ui * np.arange(count), threshold)


def count_errors(sent, received, lag):
    """Bits where received[n + lag] differs from sent[n], over every n where both exist."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    lag = _count(lag, "lag", minimum=0)
    overlap = min(sent.size, received.size - lag)
    if overlap <= 0:
        raise ValueError("sent and received do not overlap at lag %d" % lag)
    return int(np.count_nonzero(sent[:overlap] != received[lag:lag + overlap]))


def align(sent, received, max_lag, min_overlap=16):
    """Lag (0 to max_lag bits) with the lowest error rate of received[n + lag] against sent[n].

    Returns (lag, errors), errors being counted over the overlapping bits at
    that lag. An inverted stream counts as errors. Ties go to the smaller lag,
    and lags leaving fewer than min_overlap overlapping bits are not tried.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_lag = _count(max_lag, "max_lag", minimum=0)
    best = None
    for lag in range(max_lag + 1):
        overlap = min(sent.size, received.size - lag)
        if overlap < min_overlap:
            break
        errors = int(np.count_nonzero(sent[:overlap] != received[lag:lag + overlap]))
        if best is None or errors * best[2] < best[1] * overlap:
            best = (lag, errors, overlap)
    if best is None:
        raise ValueError("fewer than %d bits overlap at every lag" % min_overlap)
    return best[0], best[1]


def align_pair(first, second, line):
    """Offset k and error count of two half-rate streams against a line sequence.

    Slot i of first must carry line bit 2(k + i) and slot i of second line bit
    2(k + i) + 1. The offset with the fewest errors is returned, ties going to
    the smaller one.
    """
    first = _bits(first, "first")
    second = _bits(second, "second")
    line = _bits(line, "line")
    if first.size != second.size:
        raise ValueError("first has %d bits but second has %d" % (first.size, second.size))
    received = np.empty(2 * first.size, dtype=np.int8)
    received[0::2] = first
    received[1::2] = second
    last = (line.size - received.size) // 2
    if last < 0:
        raise ValueError("line has %d bits, fewer than the %d of both streams"
                         % (line.size, received.size))
    errors = [int(np.count_nonzero(received != line[2 * offset:2 * offset + received.size]))
              for offset in range(last + 1)]
    best = int(np.argmin(errors))
    return best, errors[best]


# pattern generators

def _lfsr(count, seed, order, tap):
    count = _count(count, "count")
    seed = _count(seed, "seed")
    if seed >= 1 << order:
        raise ValueError("seed must be 1 to %d, got %d" % ((1 << order) - 1, seed))
    history = [(seed >> (order - 1 - index)) & 1 for index in range(order)]
    line = np.zeros(order + count, dtype=np.int8)
    line[:order] = history
    for start in range(order, order + count, tap):
        stop = min(start + tap, order + count)
        line[start:stop] = line[start - tap:stop - tap] ^ line[start - order:stop - order]
    return line[order:].copy()


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1, period 127), from the recurrence x[n] = x[n-6] xor x[n-7].

    In register form, new = s[6] xor s[5] and s = (s << 1 | new) & 0x7F, and
    each output bit is new. Seed bit k is x[-1-k], so bit 0 is the most
    recent. The default all-ones seed starts 0000001000001100.
    """
    return _lfsr(count, seed, 7, 6)


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31 (x^31 + x^28 + 1, period 2^31 - 1), from x[n] = x[n-28] xor x[n-31].

    In register form, new = s[30] xor s[27] and s = (s << 1 | new) & 0x7FFFFFFF,
    and each output bit is new. Seed bit k is x[-1-k].
    """
    return _lfsr(count, seed, 31, 28)


# eye and FFE

def _sweep(t, v, ui, bits, t_start, delays, settle_ui, threshold):
    used = np.arange(settle_ui, bits.size)
    if used.size == 0:
        raise ValueError("settle_ui=%d leaves no bits of %d" % (settle_ui, bits.size))
    ones = bits[used] == 1
    low = np.full(delays.size, np.nan)
    high = np.full(delays.size, np.nan)
    samples = np.zeros(delays.size, dtype=int)
    errors = np.zeros(delays.size, dtype=int)

    # chunked so that long PRBS31 records stay within memory
    rows = max(1, 2_000_000 // used.size)
    for first in range(0, delays.size, rows):
        block = delays[first:first + rows]
        times = t_start + ui * used[None, :] + block[:, None]
        inside = (times >= t[0]) & (times <= t[-1])
        values = np.interp(times, t, v)
        one_in = inside & ones[None, :]
        zero_in = inside & ~ones[None, :]
        enough = (inside.sum(axis=1) >= MIN_EYE_BITS) & one_in.any(axis=1) & zero_in.any(axis=1)
        low_block = np.where(one_in, values, np.inf).min(axis=1)
        high_block = np.where(zero_in, values, -np.inf).max(axis=1)
        low[first:first + rows] = np.where(enough, low_block, np.nan)
        high[first:first + rows] = np.where(enough, high_block, np.nan)
        samples[first:first + rows] = inside.sum(axis=1)
        wrong = (one_in & (values <= threshold)) | (zero_in & (values >= threshold))
        errors[first:first + rows] = wrong.sum(axis=1)
    return low, high, samples, errors


def _crossing(margin, inner, outer):
    if np.isnan(margin[outer]):
        return float(inner)
    fraction = margin[inner] / (margin[inner] - margin[outer])
    return inner + fraction * (outer - inner)


def open_span(margin, best):
    """Fractional indices where a positive margin around index best crosses zero.

    The edges are interpolated between samples. An edge that is still open at
    the end of the array is returned as None.
    """
    margin = np.asarray(margin, dtype=float)
    if not 0 <= best < margin.size or not margin[best] > 0:
        raise ValueError("the margin is not open at the given index")
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < margin.size - 1 and margin[right + 1] > 0:
        right += 1
    start = _crossing(margin, left, left - 1) if left > 0 else None
    stop = _crossing(margin, right, right + 1) if right < margin.size - 1 else None
    return start, stop


def eye(t, v, ui, bits, *, t_start, delay=None, settle_ui=8, phases=128,
        max_delay_ui=32, threshold=0.0):
    """Eye height (V) and width (UI) of a differential waveform carrying a known bit sequence.

    Bit n is sampled at t_start + n*ui + d. The delay d is swept in steps of
    ui/phases over 1.5 UI either side of the given delay, or from -1 UI to
    max_delay_ui when none is given. At each d the opening is the lowest
    sample of the ones minus the highest sample of the zeros. The height is
    the largest opening, and the width is the contiguous span of d around
    that point where every one is above and every zero below threshold.
    Because d runs on across bit boundaries, an eye that straddles the edge
    of the nominal bit window is measured whole. A closed eye gives a height
    of zero or less and a width of 0.

    The first settle_ui bits are left out, and so is every sampling time
    outside the waveform. A delay from align() is t_first - t_start + lag*ui.
    The result holds the delay of the largest opening, the center of the
    open span (the largest opening when closed), and the number of samples
    and of wrong decisions at the delay with the fewest wrong decisions per
    sample, which is the largest opening wherever that one has none.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    bits = _bits(bits)
    t_start = _finite(t_start, "t_start")
    settle_ui = _count(settle_ui, "settle_ui", minimum=0)
    phases = _count(phases, "phases", minimum=MIN_PHASES)
    threshold = _finite(threshold, "threshold")
    step = ui / phases
    if delay is None:
        max_delay_ui = _count(max_delay_ui, "max_delay_ui")
        delays = step * np.arange(-phases, (max_delay_ui + 1) * phases)
    else:
        delay = _finite(delay, "delay")
        delays = delay + step * np.arange(-3 * phases // 2, 3 * phases // 2 + 1)

    low, high, samples, errors = _sweep(t, v, ui, bits, t_start, delays, settle_ui, threshold)
    valid = ~np.isnan(low)
    if not valid.any():
        raise ValueError("too few samples of both values at every delay (waveform too short?)")
    opening = np.where(valid, low - high, -np.inf)
    best = int(np.argmax(opening))
    margin = np.minimum(low - threshold, threshold - high)

    # span of open delays around the best one, edges interpolated
    width = 0.0
    center = delays[best]
    if margin[best] > 0:
        start, stop = open_span(margin, best)
        start = 0.0 if start is None else start
        stop = float(delays.size - 1) if stop is None else stop
        width = (stop - start) / phases
        center = delays[0] + step * (start + stop) / 2

    # with ISI a closed eye can open widest where half the bits are wrong, so errors are
    # counted at the best decision phase, as a receiver would sample
    rate = np.where(valid, errors / np.maximum(samples, 1), np.inf)
    counted = int(np.lexsort((-opening, rate))[0])

    return Eye(height=float(opening[best]), width=float(width), delay=float(delays[best]),
               center=float(center), samples=int(samples[counted]),
               errors=int(errors[counted]))


def deemphasis_db(t, v, ui, bits, *, t_start, delay=None, settle_ui=8, min_run=4,
                  max_delay_ui=32):
    """De-emphasis of a two-tap FFE output, 20 log10 of transition over steady amplitude.

    The pattern must hold runs of at least min_run equal bits, for example
    eight ones then eight zeros repeated. A transition bit is the first bit
    of a run that follows such a run, and a steady bit is the last bit of
    such a run. Each amplitude is half the difference between the mean
    sample of its ones and of its zeros, so an offset cancels. Samples are
    taken at the eye center found by eye(), or at t_start + n*ui + delay
    when a delay is given. The result is positive when the post tap
    subtracts.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    bits = _bits(bits)
    t_start = _finite(t_start, "t_start")
    settle_ui = _count(settle_ui, "settle_ui", minimum=0)
    min_run = _count(min_run, "min_run", minimum=2)
    if delay is None:
        found = eye(t, v, ui, bits, t_start=t_start, settle_ui=settle_ui,
                    max_delay_ui=max_delay_ui)
        if found.width <= 0:
            raise ValueError("eye is closed, so the bits cannot be placed in the waveform")
        delay = found.center
    delay = _finite(delay, "delay")

    # runs of equal bits
    change = np.flatnonzero(np.diff(bits)) + 1
    run_start = np.concatenate(([0], change))
    run_stop = np.concatenate((change, [bits.size]))
    long_run = (run_stop - run_start) >= min_run
    steady = run_stop[long_run] - 1
    transition = run_start[1:][long_run[:-1]]

    times = t_start + ui * np.arange(bits.size) + delay
    usable = (np.arange(bits.size) >= settle_ui) & (times >= t[0]) & (times <= t[-1])
    values = np.interp(times, t, v)

    def amplitude(index, label):
        index = index[usable[index]]
        ones = values[index[bits[index] == 1]]
        zeros = values[index[bits[index] == 0]]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError("pattern has no %s bits of both values with runs of %d" % (label, min_run))
        return (ones.mean() - zeros.mean()) / 2

    steady_amplitude = amplitude(steady, "steady")
    transition_amplitude = amplitude(transition, "transition")
    if steady_amplitude <= 0 or transition_amplitude <= 0:
        raise ValueError("amplitude is not positive (steady %.4g V, transition %.4g V)"
                         % (steady_amplitude, transition_amplitude))
    return float(20 * np.log10(transition_amplitude / steady_amplitude))


# supply energy

def energy_pj_per_bit(t, i_supply, vdd, bits, *, t0=None, t1=None):
    """Supply energy over [t0, t1] in pJ, divided by the bits sent in that interval.

    i_supply is positive when current is drawn from the supply (an ngspice
    source current i(vvdd) must be negated). vdd is a number or a waveform on
    the same time points, and bits is the count of bits sent in [t0, t1],
    which defaults to the whole waveform. Energy that is zero or negative
    means a wrong sign or a dead supply and raises.
    """
    t, current = _waveform(t, i_supply, "i_supply")
    if np.ndim(vdd) == 0:
        supply = np.full(t.size, _finite(vdd, "vdd"))
    else:
        _, supply = _waveform(t, vdd, "vdd")
    bits = _count(bits, "bits")
    t0 = t[0] if t0 is None else _finite(t0, "t0")
    t1 = t[-1] if t1 is None else _finite(t1, "t1")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("interval %.4g to %.4g s is empty or outside the waveform" % (t0, t1))

    power = supply * current
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inner], [np.interp(t1, t, power)]))
    energy = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))
    if energy <= 0:
        raise ValueError("supply energy is %.4g J, check the sign of i_supply" % energy)
    return energy / bits * 1e12


# far-end slot timing

@dataclass(frozen=True)
class Slots:
    difference: float
    crossings: int
    rms: float


RUN_CLASSES = 3


def slot_difference(t, v, ui, bits, *, t_center, settle_ui=8, threshold=0.0):
    """Even-index bit slot minus odd-index bit slot of an NRZ waveform, in seconds.

    Bit n of bits is centred near t_center + n*ui. Every change of value from
    bit n-1 to bit n gives one threshold crossing, the one in its direction
    nearest t_center + (n - 1/2)*ui and within half a UI of it. The crossing
    times are fit by least squares to a + n*ui + s*[n odd] + c(k), where k
    groups the crossings by direction and by the run of equal bits before
    them (1, 2, 3 or more), so that first-postcursor ISI drops out of s. The
    slot of an even bit then exceeds that of an odd bit by 2s.

    The first settle_ui bits are left out, and so is every change whose
    window leaves the waveform. The result holds the difference, the number
    of crossings fitted and the rms of the fit's residuals.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    bits = _bits(bits)
    t_center = _finite(t_center, "t_center")
    settle_ui = _count(settle_ui, "settle_ui", minimum=1)
    threshold = _finite(threshold, "threshold")

    rises = edges(t, v, threshold, "rise")
    falls = edges(t, v, threshold, "fall")
    index, times, groups = [], [], []
    run = 1
    for n in range(1, bits.size):
        if bits[n] == bits[n - 1]:
            run += 1
            continue
        length, run = min(run, RUN_CLASSES), 1
        if n < settle_ui:
            continue
        expected = t_center + (n - 0.5) * ui
        if expected - ui / 2 < t[0] or expected + ui / 2 > t[-1]:
            continue
        found = rises if bits[n] else falls
        if found.size == 0:
            raise ValueError("no %s crossing in the waveform" % ("rising" if bits[n] else "falling"))
        nearest = found[np.argmin(np.abs(found - expected))]
        if abs(nearest - expected) > ui / 2:
            raise ValueError("no crossing within half a UI of the change into bit %d" % n)
        index.append(n)
        times.append(nearest)
        groups.append(2 * (length - 1) + int(bits[n]))

    index = np.asarray(index)
    if np.count_nonzero(index % 2 == 0) < 8 or np.count_nonzero(index % 2 == 1) < 8:
        raise ValueError("fewer than 8 crossings into even or odd bits")

    # one offset per group, the slot term on odd bits
    used = sorted(set(groups))
    design = np.zeros((index.size, len(used) + 1))
    design[np.arange(index.size), [used.index(group) for group in groups]] = 1.0
    design[:, -1] = index % 2
    target = np.asarray(times) - index * ui
    solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("crossings of some run class fall on one parity only, so the slots cannot be separated")
    residual = target - design @ solution
    return Slots(difference=float(2 * solution[-1]), crossings=int(index.size),
                 rms=float(np.sqrt(np.mean(residual ** 2))))


def mean_over(t, v, start, stop):
    """Time average of v over [start, stop], the ends interpolated."""
    t, v = _waveform(t, v)
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("window %.4g to %.4g s is empty or outside the waveform" % (start, stop))
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))
