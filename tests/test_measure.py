import math

import numpy as np
import pytest

from tx16 import measure

UI = 62.5e-12
PERIOD = 125e-12


def nrz(times, bits, ui, t_start, delay, amplitude, post=0.0, rise=0.6, levels=None):
    """Two-level NRZ with raised-cosine transitions over the first `rise` of every UI.

    The level of bit n is amplitude * (a[n] + post * a[n-1]) with a = +-1, so a
    positive post adds first-postcursor ISI and a negative one is de-emphasis.
    """
    symbols = 2.0 * np.asarray(bits) - 1.0
    if levels is None:
        previous = np.concatenate(([symbols[0]], symbols[:-1]))
        levels = amplitude * (symbols + post * previous)
    levels = np.concatenate(([levels[0]], levels, [levels[-1]]))
    position = (times - t_start - delay) / ui
    index = np.clip(np.floor(position).astype(int), 0, len(bits))
    phase = position - np.floor(position)
    before = levels[index]
    after = levels[index + 1]
    blend = np.where(phase < rise, (1 - np.cos(np.pi * phase / rise)) / 2, 1.0)
    return before + (after - before) * blend


def uneven_times(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3 * step, 1.7 * step, int(2 * stop / step))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < stop], stop)


def trapezoid_clock(times, highs, period, ramp, vdd=0.7, t_first=50e-12):
    """Rail-to-rail clock whose cycle k is high for highs[k] seconds at vdd/2."""
    points_t = [0.0]
    points_v = [0.0]
    for cycle, high in enumerate(highs):
        rise = t_first + cycle * period
        fall = rise + high
        points_t += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(t_first + len(highs) * period - ramp / 2)
    points_v.append(0.0)
    points_t.append(t_first + len(highs) * period + ramp / 2)
    points_v.append(vdd)
    points_t.append(times[-1] + 1e-12)
    points_v.append(vdd)
    return np.interp(times, points_t, points_v)


def expected_width(post, rise):
    # latest crossing into a bit and earliest crossing out of it, for post > 0
    into = rise * math.acos(-post) / math.pi
    out = 1 + rise / 2
    return out - into


# edges

def test_edges_sine_crossings():
    frequency = 8e9
    times = np.linspace(0, 1e-9, 20001)
    wave = np.sin(2 * np.pi * frequency * times)
    rises = measure.edges(times, wave, 0.5, "rise")
    falls = measure.edges(times, wave, 0.5, "fall")
    cycles = np.arange(8)
    assert np.allclose(rises, (cycles + 1 / 12) / frequency, atol=5e-15)
    assert np.allclose(falls, (cycles + 5 / 12) / frequency, atol=5e-15)


def test_edges_linear_ramp_exact_on_uneven_steps():
    times = uneven_times(200e-12, 1e-12)
    wave = np.interp(times, [0, 40e-12, 60e-12, 140e-12, 160e-12, 1], [0, 0, 0.7, 0.7, 0, 0])
    assert measure.edges(times, wave, 0.35, "rise") == pytest.approx([50e-12], abs=1e-18)
    assert measure.edges(times, wave, 0.35, "fall") == pytest.approx([150e-12], abs=1e-18)


def test_edges_with_hysteresis_on_a_clock():
    times = uneven_times(1.1e-9, 0.5e-12)
    clock = trapezoid_clock(times, [0.3 * PERIOD] * 8, PERIOD, 10e-12, t_first=20e-12)
    rises = measure.edges(times, clock, 0.35, "rise", hysteresis=0.07)
    falls = measure.edges(times, clock, 0.35, "fall", hysteresis=0.07)
    assert rises == pytest.approx(20e-12 + PERIOD * np.arange(9), abs=1e-18)
    assert falls == pytest.approx(20e-12 + 0.3 * PERIOD + PERIOD * np.arange(8), abs=1e-18)


@pytest.mark.parametrize("rest, runt", [(0.0, 0.40), (0.7, 0.30)])
def test_runt_is_an_edge_only_without_hysteresis(rest, runt):
    # a runt pulse from low and a dip from high, each through the threshold
    times = np.arange(0, 100e-12, 1e-12)
    wave = np.where((times > 40e-12) & (times < 50e-12), runt, rest)
    assert measure.edges(times, wave, 0.35, "rise").size == 1
    assert measure.edges(times, wave, 0.35, "fall").size == 1
    assert measure.edges(times, wave, 0.35, "rise", hysteresis=0.07).size == 0
    assert measure.edges(times, wave, 0.35, "fall", hysteresis=0.07).size == 0


def test_hysteresis_edge_is_last_pass_through_threshold():
    # starts inside the band, so the first fall is not an edge
    times = np.array([0, 10, 20, 30, 40, 50, 60, 70, 80]) * 1e-12
    wave = np.array([0.4, 0.4, 0.0, 0.0, 0.4, 0.3, 0.7, 0.7, 0.0])
    assert measure.edges(times, wave, 0.35, "fall", hysteresis=0.07) == pytest.approx(
        [75e-12], abs=1e-18)
    assert measure.edges(times, wave, 0.35, "rise", hysteresis=0.07) == pytest.approx(
        [51.25e-12], abs=1e-18)
    assert measure.edges(times, wave, 0.35, "fall") == pytest.approx(
        [11.25e-12, 45e-12, 75e-12], abs=1e-18)
    assert measure.edges(times, wave, 0.35, "rise") == pytest.approx(
        [38.75e-12, 51.25e-12], abs=1e-18)


def test_noisy_crossing_is_one_edge_with_hysteresis():
    times = np.arange(0, 200e-12, 0.5e-12)
    ramp = np.interp(times, [0, 50e-12, 150e-12, 200e-12], [0.0, 0.0, 0.7, 0.7])
    noisy = ramp + 0.04 * np.sin(2 * np.pi * times / 4e-12)
    assert measure.edges(times, noisy, 0.35, "rise").size > 1
    rises = measure.edges(times, noisy, 0.35, "rise", hysteresis=0.07)
    assert rises.size == 1
    # the noise moves the last pass through 0.35 V by at most 0.04 V over 7 mV/ps
    assert rises[0] == pytest.approx(100e-12, abs=6e-12)
    assert measure.edges(times, noisy, 0.35, "fall", hysteresis=0.07).size == 0


@pytest.mark.parametrize("hysteresis", [0.0, 0.07])
@pytest.mark.parametrize("bad", [
    ([], []),
    ([0.0], [0.0]),
    ([0, 1e-12, 2e-12], [0.0, 0.5]),
    ([0, 1e-12, 2e-12], [0.0, np.nan, 0.7]),
    ([0, 2e-12, 1e-12], [0.0, 0.7, 0.0]),
    ([[0, 1e-12]], [[0.0, 0.7]]),
])
def test_edges_rejects_garbled_waveform(bad, hysteresis):
    with pytest.raises(ValueError):
        measure.edges(bad[0], bad[1], 0.35, "rise", hysteresis=hysteresis)


def test_edges_rejects_unknown_direction_or_bad_hysteresis():
    with pytest.raises(ValueError):
        measure.edges([0, 1e-12], [0, 0.7], 0.35, "up")
    with pytest.raises(ValueError):
        measure.edges([0, 1e-12], [0, 0.7], 0.35, "rise", hysteresis=-0.01)
    with pytest.raises(ValueError):
        measure.edges([0, 1e-12], [0, 0.7], 0.35, "rise", hysteresis=np.nan)


# duty

def test_duty_reads_high_fraction_not_low():
    times = uneven_times(1.4e-9, 0.5e-12)
    clock = trapezoid_clock(times, [0.42 * PERIOD] * 10, PERIOD, 10e-12)
    assert measure.duty(times, clock, 0.35) == pytest.approx(0.42, abs=1e-6)
    assert measure.duty_per_cycle(times, clock, 0.35) == pytest.approx([0.42] * 10, abs=1e-6)
    assert measure.duty(times, 0.7 - clock, 0.35) == pytest.approx(0.58, abs=1e-6)


def test_duty_ignores_partial_periods():
    times = np.linspace(0, 1.4e-9, 14001)
    clock = trapezoid_clock(times, [0.3 * PERIOD, 0.5 * PERIOD, 0.7 * PERIOD], PERIOD, 10e-12)
    assert measure.duty(times, clock, 0.35) == pytest.approx(0.5, abs=1e-6)
    assert measure.duty_per_cycle(times, clock, 0.35) == pytest.approx([0.3, 0.5, 0.7], abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_duty_step_finds_largest_in_either_order(order):
    highs = np.array([0.50, 0.50, 0.53, 0.53, 0.48, 0.48])[::order] * PERIOD
    times = np.linspace(0, 1.2e-9, 12001)
    clock = trapezoid_clock(times, list(highs), PERIOD, 10e-12)
    assert measure.cycle_to_cycle_duty_step(times, clock, 0.35) == pytest.approx(0.05, abs=1e-6)


def test_duty_rejects_too_short_or_flat():
    times = np.linspace(0, 300e-12, 301)
    one_period = trapezoid_clock(times, [0.5 * PERIOD], PERIOD, 10e-12)
    with pytest.raises(ValueError):
        measure.duty(times, np.zeros_like(times), 0.35)
    with pytest.raises(ValueError):
        measure.cycle_to_cycle_duty_step(times, one_period, 0.35)
    with pytest.raises(ValueError):
        measure.duty(times, one_period[:20], 0.35)
    with pytest.raises(ValueError):
        measure.duty(times, np.full_like(times, np.nan), 0.35)


@pytest.mark.parametrize("duty", [0.32, 0.68])
def test_cycle_duties_from_edge_lists(duty):
    times = uneven_times(1.4e-9, 0.5e-12)
    clock = trapezoid_clock(times, [duty * PERIOD] * 10, PERIOD, 10e-12)
    rises = measure.edges(times, clock, 0.35, "rise", hysteresis=0.07)
    falls = measure.edges(times, clock, 0.35, "fall", hysteresis=0.07)
    assert measure.cycle_duties(rises, falls) == pytest.approx([duty] * 10, abs=1e-6)
    inverted_rises = measure.edges(times, 0.7 - clock, 0.35, "rise", hysteresis=0.07)
    inverted_falls = measure.edges(times, 0.7 - clock, 0.35, "fall", hysteresis=0.07)
    assert measure.cycle_duties(inverted_rises, inverted_falls) == pytest.approx(
        [1 - duty] * 9, abs=1e-6)


@pytest.mark.parametrize("highs, expected", [([30e-12, 150e-12], [0.3, 0.75]),
                                             ([75e-12, 60e-12], [0.75, 0.3])])
def test_cycle_duties_known_periods_in_either_order(highs, expected):
    rises = np.array([0, 100e-12, 300e-12])
    falls = rises[:2] + highs
    assert measure.cycle_duties(rises, falls) == pytest.approx(expected, abs=1e-12)
    assert measure.cycle_duties(rises[::-1], falls[::-1]) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("rises, falls", [
    ([0.0], [60e-12]),
    ([0, 125e-12], []),
    ([0, 125e-12, 250e-12], [60e-12]),
    ([0, np.nan], [60e-12]),
    ([[0, 125e-12]], [60e-12]),
])
def test_cycle_duties_rejects_missing_or_garbled_edges(rises, falls):
    with pytest.raises(ValueError):
        measure.cycle_duties(rises, falls)


# clock division and delays

def test_within_keeps_bounds_and_order():
    times = [300e-12, 100e-12, 50e-12, 200e-12]
    assert list(measure.within(times, 100e-12, 300e-12)) == [300e-12, 100e-12, 200e-12]
    assert measure.within([], 0, 1e-9).size == 0
    with pytest.raises(ValueError):
        measure.within([0, np.nan], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.within(times, 1e-9, 0)


CHILD = list(2 * PERIOD * np.arange(20) + 30e-12)


@pytest.mark.parametrize("child, errors", [
    (CHILD, 0),
    (CHILD[:2] + CHILD[3:], 2),
    (CHILD[:16] + CHILD[17:], 2),
    (sorted(CHILD + [3 * PERIOD + 60e-12]), 2),
    (sorted(CHILD + [31 * PERIOD + 60e-12]), 2),
    (CHILD[:3], 16),
    (CHILD[::2], 9 * 2 + 9),
    (list(PERIOD * np.arange(40) + 30e-12), 39 + 19),
])
def test_divide_errors_counts_missing_and_extra_child_edges(child, errors):
    # dropped or extra edges early and late, a stopped child, division by four and by one
    parent = PERIOD * np.arange(40)
    assert measure.divide_errors(parent, child, 0, 40 * PERIOD) == errors


def test_divide_errors_rejects_too_few_or_garbled_edges():
    with pytest.raises(ValueError):
        measure.divide_errors([0, 125e-12], [30e-12], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.divide_errors(PERIOD * np.arange(8), [30e-12, np.nan], 0, 1e-9)


def test_delays_from_latest_reference():
    reference = np.array([0, 125e-12, 250e-12])
    events = np.array([300e-12, 140e-12, 230e-12])
    assert measure.delays(reference, events) == pytest.approx([50e-12, 15e-12, 105e-12], abs=1e-18)
    assert measure.delays(reference[::-1], events) == pytest.approx(
        [50e-12, 15e-12, 105e-12], abs=1e-18)


@pytest.mark.parametrize("reference, events", [
    ([0, 125e-12], [-1e-12]),
    ([0, 125e-12], []),
    ([], [10e-12]),
    ([0, np.nan], [10e-12]),
])
def test_delays_rejects_missing_or_garbled_edges(reference, events):
    with pytest.raises(ValueError):
        measure.delays(reference, events)


# prbs

def test_prbs7_first_bits_and_period():
    sequence = measure.prbs7(127 * 3)
    assert list(sequence[:16]) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert np.array_equal(sequence[:127], sequence[127:254])
    assert all(not np.array_equal(sequence[:127], sequence[shift:shift + 127])
               for shift in range(1, 127))
    assert int(sequence[:127].sum()) == 64
    assert len({tuple(sequence[start:start + 7]) for start in range(127)}) == 127


def test_prbs7_register_form():
    state = 0x7F
    expected = []
    for _ in range(200):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        expected.append(new)
    assert list(measure.prbs7(200)) == expected
    assert list(measure.prbs7(50, seed=0x35)) != expected[:50]


def runs(sequence):
    # runs of one period taken cyclically
    period = np.concatenate((sequence, sequence[:1]))
    change = np.flatnonzero(np.diff(period))
    lengths = np.diff(np.concatenate((change, [change[0] + len(sequence)])))
    values = period[change + 1]
    return lengths, values


def test_prbs7_run_lengths():
    lengths, values = runs(measure.prbs7(127))
    assert sorted(lengths[values == 1])[-1] == 7
    assert list(lengths[values == 1]).count(7) == 1
    assert sorted(lengths[values == 0])[-1] == 6
    assert list(lengths[values == 0]).count(6) == 1
    assert len(lengths) == 64


def test_prbs31_recurrence_and_balance():
    sequence = measure.prbs31(20000)
    assert list(sequence[:28]) == [0] * 28
    index = np.arange(31, sequence.size)
    assert np.array_equal(sequence[index], sequence[index - 28] ^ sequence[index - 31])
    assert abs(sequence.mean() - 0.5) < 0.02
    state = 0x7FFFFFFF
    for bit in sequence[:100]:
        new = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | new) & 0x7FFFFFFF
        assert bit == new


@pytest.mark.parametrize("call", [
    lambda: measure.prbs7(0),
    lambda: measure.prbs7(10, seed=0),
    lambda: measure.prbs7(10, seed=0x80),
    lambda: measure.prbs7(10.5),
    lambda: measure.prbs31(10, seed=0),
])
def test_prbs_rejects_bad_arguments(call):
    with pytest.raises(ValueError):
        call()


# sampling and alignment

def test_sample_bits_and_align_find_known_lag():
    sent = measure.prbs7(200)
    times = np.arange(0, 230 * UI, 1e-12)
    wave = nrz(times, sent, UI, 0.0, 7.3 * UI, 0.15)
    decisions = measure.sample_bits(times, wave, UI, 0.1 * UI, 220)
    lag, errors = measure.align(sent, decisions, 16)
    assert (lag, errors) == (8, 0)
    assert measure.count_errors(sent, decisions, 8) == 0
    assert measure.count_errors(sent, decisions, 7) > 50


def test_sample_at_levels():
    times = np.array([0, 1e-9, 2e-9])
    wave = np.array([0, 0.7, 0])
    assert list(measure.sample_at(times, wave, [1.6e-9, 0.1e-9, 1e-9], 0.35)) == [0, 0, 1]
    assert list(measure.sample_at(times, wave, [0.6e-9, 1.4e-9], 0.35)) == [1, 1]
    with pytest.raises(ValueError):
        measure.sample_at(times, wave, [3e-9], 0.35)
    with pytest.raises(ValueError):
        measure.sample_at(times, wave, [], 0.35)
    with pytest.raises(ValueError):
        measure.sample_at(times, wave, [np.nan], 0.35)
    with pytest.raises(ValueError):
        measure.sample_at(times, wave[:2], [0.5e-9], 0.35)


def test_sample_at_threshold_is_low_and_ends_are_inside():
    times = np.array([0, 10e-12, 20e-12])
    wave = np.array([0.0, 0.35, 0.7])
    assert list(measure.sample_at(times, wave, [10e-12, 10.1e-12, 0.0, 20e-12], 0.35)) == [0, 1, 0, 1]
    assert list(measure.sample_at(times, wave, [20e-12, 0.0, 10.1e-12, 10e-12], 0.35)) == [1, 0, 1, 0]


def test_sample_bits_threshold_and_range():
    times = np.linspace(0, 12e-12, 13)
    wave = np.linspace(-0.11, 0.13, 13)
    assert list(measure.sample_bits(times, wave, 2e-12, 1e-12, 6)) == [0, 0, 0, 1, 1, 1]
    assert list(measure.sample_bits(times, wave, 2e-12, 1e-12, 5, threshold=-0.03)) == [0, 0, 1, 1, 1]
    with pytest.raises(ValueError):
        measure.sample_bits(times, wave, 2e-12, 1e-12, 7)
    with pytest.raises(ValueError):
        measure.sample_bits(times, wave, 0.0, 1e-12, 3)
    with pytest.raises(ValueError):
        measure.sample_bits(times, wave, 2e-12, 1e-12, 0)


@pytest.mark.parametrize("where", [(10, 150), (150, 10)])
def test_align_counts_errors_wherever_they_fall(where):
    sent = measure.prbs7(300)
    received = np.concatenate(([1, 0, 1, 1, 0], sent))
    for position in where:
        received[5 + position] ^= 1
    assert measure.align(sent, received, 12) == (5, 2)


def flip(bits, value, start):
    """Copy of bits with the first bit of the given value at or after start inverted."""
    flipped = np.array(bits, dtype=np.int8)
    position = start + int(np.flatnonzero(flipped[start:] == value)[0])
    flipped[position] ^= 1
    return flipped


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("start", [20, 200])
def test_one_flipped_bit_of_either_value_is_one_error(value, start):
    sent = measure.prbs7(254)
    received = np.concatenate(([0, 1, 1], flip(sent, value, start)))
    assert measure.count_errors(sent, received, 3) == 1
    assert measure.align(sent, received, 10) == (3, 1)


@pytest.mark.parametrize("first, second", [(20, 200), (200, 20)])
def test_flipped_one_and_zero_in_either_order_are_two_errors(first, second):
    sent = measure.prbs7(254)
    received = flip(flip(sent, 1, first), 0, second)
    assert measure.count_errors(sent, received, 0) == 2
    assert measure.align(sent, received, 10) == (0, 2)


def test_count_errors_over_the_overlap_only():
    sent = measure.prbs7(127)
    received = np.concatenate(([1, 1], flip(sent[:60], 0, 30)))
    assert measure.count_errors(sent, received, 2) == 1
    assert measure.count_errors(sent, 1 - sent, 0) == 127


def test_align_ties_go_to_smaller_lag():
    clock_pattern = np.tile([1, 0], 50)
    assert measure.align(clock_pattern, np.concatenate(([1, 0], clock_pattern)), 6) == (0, 0)


def test_align_counts_inverted_stream_as_errors():
    sent = measure.prbs7(127)
    lag, errors = measure.align(sent, 1 - sent, 10)
    assert errors > 50


def test_align_and_count_reject_garbled_bits():
    sent = measure.prbs7(64)
    with pytest.raises(ValueError):
        measure.align(sent, [], 4)
    with pytest.raises(ValueError):
        measure.align(sent, [0, 1, 2] * 20, 4)
    with pytest.raises(ValueError):
        measure.align(sent, sent[:10], 4)
    with pytest.raises(ValueError):
        measure.align(sent, np.where(sent == 1, np.nan, 0.0), 4)
    with pytest.raises(ValueError):
        measure.count_errors(sent, sent, 64)
    with pytest.raises(ValueError):
        measure.count_errors(sent, sent, -1)


def half_rate_streams(line, offset, slots=60):
    return (line[2 * offset:2 * (offset + slots):2].copy(),
            line[2 * offset + 1:2 * (offset + slots) + 1:2].copy())


def test_align_pair_finds_order():
    line = measure.prbs7(200)
    first, second = half_rate_streams(line, 5)
    assert measure.align_pair(first, second, line) == (5, 0)


def test_align_pair_catches_swapped_streams():
    line = measure.prbs7(200)
    first, second = half_rate_streams(line, 5)
    assert measure.align_pair(second, first, line)[1] > 10


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("stream", [0, 1])
def test_align_pair_catches_one_bad_bit_of_either_value_in_either_stream(stream, value):
    line = measure.prbs7(200)
    streams = list(half_rate_streams(line, 3))
    streams[stream] = flip(streams[stream], value, 17)
    assert measure.align_pair(*streams, line) == (3, 1)


def test_align_pair_counts_bits_not_slots():
    line = measure.prbs7(200)
    first, second = half_rate_streams(line, 3)
    first[17] ^= 1
    second[17] ^= 1
    assert measure.align_pair(first, second, line) == (3, 2)


def test_align_pair_reaches_last_offset():
    line = measure.prbs7(200)
    first, second = half_rate_streams(line, 40)
    assert measure.align_pair(first, second, line) == (40, 0)


@pytest.mark.parametrize("first, second, count", [
    ([1, 0], [0], 20),
    ([], [], 20),
    ([1, 0, 1], [0, 2, 1], 20),
    ([1] * 11, [0] * 11, 20),
])
def test_align_pair_rejects_garbled_streams(first, second, count):
    with pytest.raises(ValueError):
        measure.align_pair(first, second, measure.prbs7(count))


# eye

def eye_case(delay_ui, post=0.2, rise=0.6, count=300, uneven=False):
    bits = measure.prbs7(count)
    stop = (count + 2) * UI + delay_ui * UI
    times = uneven_times(stop, 1e-12) if uneven else np.arange(0, stop, 1e-12)
    wave = nrz(times, bits, UI, 20e-12, delay_ui * UI, 0.15, post=post, rise=rise)
    return times, wave, bits


def test_eye_height_and_width_with_known_isi():
    times, wave, bits = eye_case(5.3)
    result = measure.eye(times, wave, UI, bits, t_start=20e-12)
    assert result.height == pytest.approx(2 * 0.15 * 0.8, rel=0.01)
    assert result.width == pytest.approx(expected_width(0.2, 0.6), rel=0.01)
    into = 0.6 * math.acos(-0.2) / math.pi
    assert result.center == pytest.approx((5.3 + (into + 1.3) / 2) * UI, abs=UI / 64)
    assert result.errors == 0
    assert result.samples > 250


def test_eye_height_without_isi_is_peak_to_peak():
    times, wave, bits = eye_case(2.0, post=0.0)
    result = measure.eye(times, wave, UI, bits, t_start=20e-12)
    assert result.height == pytest.approx(0.30, rel=0.01)
    assert result.width == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5, 0.75, 0.98])
def test_eye_wraps_across_ui_boundary(offset):
    times, wave, bits = eye_case(3 + offset, uneven=True)
    result = measure.eye(times, wave, UI, bits, t_start=20e-12)
    assert result.height == pytest.approx(0.24, rel=0.01)
    assert result.width == pytest.approx(expected_width(0.2, 0.6), rel=0.01)


def test_eye_with_delay_from_align_matches_search():
    times, wave, bits = eye_case(9.6)
    decisions = measure.sample_bits(times, wave, UI, 50e-12, 300)
    lag, errors = measure.align(bits, decisions, 20)
    assert errors == 0
    given = measure.eye(times, wave, UI, bits, t_start=20e-12, delay=50e-12 - 20e-12 + lag * UI)
    searched = measure.eye(times, wave, UI, bits, t_start=20e-12)
    assert given.height == pytest.approx(searched.height, rel=1e-6)
    assert given.width == pytest.approx(searched.width, rel=2e-3)
    assert given.center == pytest.approx(searched.center, abs=UI / 200)


@pytest.mark.parametrize("weak", [((20, 0.5), (250, 0.7)), ((20, 0.7), (250, 0.5))])
def test_eye_height_set_by_worst_bit_in_either_order(weak):
    bits = measure.prbs7(300)
    symbols = 2.0 * bits - 1
    levels = 0.15 * (symbols + 0.2 * np.concatenate(([symbols[0]], symbols[:-1])))
    after_zero = np.flatnonzero((bits[1:] == 1) & (bits[:-1] == 0)) + 1
    for position, scale in weak:
        levels[after_zero[after_zero >= position][0]] *= scale
    times = np.arange(0, 310 * UI, 1e-12)
    wave = nrz(times, bits, UI, 0.0, 4.5 * UI, 0.15, levels=levels)
    result = measure.eye(times, wave, UI, bits, t_start=0.0)
    assert result.height == pytest.approx(0.5 * 0.12 + 0.12, rel=0.01)


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("start", [20, 250])
def test_eye_counts_one_flipped_bit_of_either_value(value, start):
    # a one sampled low or a zero sampled high, early or late in the record
    bits = measure.prbs7(300)
    times = np.arange(0, 303 * UI, 1e-12)
    wave = nrz(times, flip(bits, value, start), UI, 20e-12, 2.0 * UI, 0.15, post=0.1)
    result = measure.eye(times, wave, UI, bits, t_start=20e-12)
    assert result.errors == 1
    assert result.samples == 300 - 8


@pytest.mark.parametrize("first, second", [(20, 250), (250, 20)])
def test_eye_counts_a_flipped_one_and_zero_in_either_order(first, second):
    bits = measure.prbs7(300)
    times = np.arange(0, 303 * UI, 1e-12)
    sent_wrong = flip(flip(bits, 1, first), 0, second)
    wave = nrz(times, sent_wrong, UI, 20e-12, 2.0 * UI, 0.15, post=0.1)
    assert measure.eye(times, wave, UI, bits, t_start=20e-12).errors == 2


def test_eye_counts_only_samples_inside_the_waveform():
    times, wave, bits = eye_case(2.0)
    short = times <= 20e-12 + (2.0 + 150.05) * UI
    result = measure.eye(times[short], wave[short], UI, bits, t_start=20e-12)
    assert result.samples == 150 - 8
    assert result.errors == 0
    assert result.height == pytest.approx(0.24, rel=0.01)
    too_short = times <= 20e-12 + (2.0 + 8 + 6) * UI
    with pytest.raises(ValueError):
        measure.eye(times[too_short], wave[too_short], UI, bits, t_start=20e-12)


@pytest.mark.parametrize("shift", [1, 6, 17, 31])
def test_eye_finds_a_stream_delayed_by_whole_ui(shift):
    times, wave, bits = eye_case(0.0)
    reference = measure.eye(times, wave, UI, bits, t_start=20e-12)
    times, wave, bits = eye_case(float(shift))
    result = measure.eye(times, wave, UI, bits, t_start=20e-12)
    assert result.errors == 0
    assert result.samples == 300 - 8
    assert result.delay == pytest.approx(reference.delay + shift * UI, abs=UI / 100)
    assert result.height == pytest.approx(reference.height, rel=1e-3)
    wrong = measure.eye(times, wave, UI, bits, t_start=20e-12, delay=result.delay - 3 * UI)
    assert wrong.errors > wrong.samples / 4


def test_eye_counts_an_inverted_stream_as_errors():
    times, wave, bits = eye_case(4.0)
    right = measure.eye(times, wave, UI, bits, t_start=20e-12)
    searched = measure.eye(times, -wave, UI, bits, t_start=20e-12)
    assert searched.errors > searched.samples / 4
    given = measure.eye(times, -wave, UI, bits, t_start=20e-12, delay=right.delay)
    assert given.errors > given.samples / 4


def test_eye_closed_gives_no_width():
    times, wave, bits = eye_case(4.0)
    inverted = measure.eye(times, -wave, UI, bits, t_start=20e-12)
    assert inverted.height <= 0
    assert inverted.width == 0
    unrelated = np.random.default_rng(5).integers(0, 2, 300)
    other = measure.eye(times, wave, UI, unrelated, t_start=20e-12)
    assert other.height <= 0
    assert other.width == 0


def test_eye_offset_waveform_is_not_open():
    times, wave, bits = eye_case(4.0)
    result = measure.eye(times, wave + 0.2, UI, bits, t_start=20e-12)
    assert result.height == pytest.approx(0.24, rel=0.01)
    assert result.width == 0


def test_eye_rejects_bad_input():
    times, wave, bits = eye_case(2.0, count=60)
    with pytest.raises(ValueError):
        measure.eye(times, wave, UI, bits, t_start=20e-12, settle_ui=60)
    with pytest.raises(ValueError):
        measure.eye(times[:200], wave[:200], UI, bits, t_start=20e-12)
    with pytest.raises(ValueError):
        measure.eye(times, wave, UI, [], t_start=20e-12)
    with pytest.raises(ValueError):
        measure.eye(times, wave, UI, bits * 3, t_start=20e-12)
    with pytest.raises(ValueError):
        measure.eye(times, np.where(times > 1e-9, np.nan, wave), UI, bits, t_start=20e-12)
    with pytest.raises(ValueError):
        measure.eye(times, wave, UI, bits, t_start=20e-12, phases=32)
    with pytest.raises(ValueError):
        measure.eye(times, wave, -UI, bits, t_start=20e-12)


# de-emphasis

def square_pattern(repeats=12, run=8):
    return np.tile(np.concatenate((np.ones(run, dtype=int), np.zeros(run, dtype=int))), repeats)


@pytest.mark.parametrize("post, expected", [(-0.25 / 0.75, 20 * math.log10(2)),
                                            (0.25 / 0.75, -20 * math.log10(2)),
                                            (0.0, 0.0)])
def test_deemphasis_known_taps(post, expected):
    bits = square_pattern()
    times = uneven_times((bits.size + 4) * UI, 1e-12)
    wave = nrz(times, bits, UI, 0.0, 2.2 * UI, 0.75 * 0.2, post=post) + 0.05
    result = measure.deemphasis_db(times, wave, UI, bits, t_start=0.0)
    assert result == pytest.approx(expected, abs=0.02)


def test_deemphasis_with_given_delay():
    bits = square_pattern()
    times = np.arange(0, (bits.size + 4) * UI, 1e-12)
    wave = nrz(times, bits, UI, 0.0, 1.0 * UI, 0.15, post=-0.2)
    result = measure.deemphasis_db(times, wave, UI, bits, t_start=0.0, delay=1.8 * UI)
    assert result == pytest.approx(20 * math.log10(1.2 / 0.8), abs=0.01)


def test_deemphasis_rejects_pattern_without_runs_or_closed_eye():
    alternating = np.tile([1, 0], 100)
    times = np.arange(0, 210 * UI, 1e-12)
    wave = nrz(times, alternating, UI, 0.0, UI, 0.15, post=-0.2)
    with pytest.raises(ValueError):
        measure.deemphasis_db(times, wave, UI, alternating, t_start=0.0)
    bits = square_pattern()
    times = np.arange(0, (bits.size + 4) * UI, 1e-12)
    wave = nrz(times, bits, UI, 0.0, UI, 0.15, post=-0.2)
    with pytest.raises(ValueError):
        measure.deemphasis_db(times, -wave, UI, bits, t_start=0.0)
    with pytest.raises(ValueError):
        measure.deemphasis_db(times, -wave, UI, bits, t_start=0.0, delay=1.8 * UI)


# energy

def test_energy_constant_current():
    times = uneven_times(1e-9, 2e-12)
    current = np.full(times.size, 10e-3)
    value = measure.energy_pj_per_bit(times, current, 0.7, 16, t0=0.0, t1=1e-9)
    assert value == pytest.approx(0.7 * 10e-3 * 1e-9 / 16 * 1e12, rel=1e-9)


def test_energy_window_and_supply_waveform():
    times = np.linspace(0, 2e-9, 2001)
    current = np.where(times < 1e-9, 5e-3, 20e-3)
    supply = np.full(times.size, 0.7)
    value = measure.energy_pj_per_bit(times, current, supply, 16, t0=1.2e-9, t1=1.8e-9)
    assert value == pytest.approx(0.7 * 20e-3 * 0.6e-9 / 16 * 1e12, rel=1e-9)


def test_energy_rejects_wrong_sign_and_bad_input():
    times = np.linspace(0, 1e-9, 101)
    current = np.full(times.size, 10e-3)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(times, -current, 0.7, 16)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(times, np.zeros(times.size), 0.7, 16)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(times, current, 0.7, 0)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(times, current, 0.7, 16, t0=0.5e-9, t1=2e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(times, current[:50], 0.7, 16)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(times, current, np.nan, 16)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit([], [], 0.7, 16)


def test_open_span_interpolates_both_edges():
    margin = np.array([-1.0, -0.5, 0.5, 1.0, 2.0, 1.0, -1.0, -2.0])
    start, stop = measure.open_span(margin, 4)
    assert start == pytest.approx(1.5)
    assert stop == pytest.approx(5.5)
    assert measure.open_span(margin, 2) == (start, stop)


def test_open_span_reports_an_edge_left_open():
    assert measure.open_span(np.array([1.0, 2.0, -2.0]), 1) == (None, pytest.approx(1.5))
    assert measure.open_span(np.array([-3.0, 1.0, 2.0]), 2) == (pytest.approx(0.75), None)


def test_open_span_refuses_a_closed_or_outside_index():
    with pytest.raises(ValueError):
        measure.open_span(np.array([-1.0, 1.0, -1.0]), 0)
    with pytest.raises(ValueError):
        measure.open_span(np.array([-1.0, 1.0, -1.0]), 5)
