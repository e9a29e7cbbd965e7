import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("finalstage_bench", ROOT / "bench" / "finalstage.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UI = 62.5e-12


def test_score_counts_errors_and_separates_swapped_order():
    line = np.array([0, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1], dtype=np.int8)
    assert bench.score(line[2:10], line, 2) == (0, 0)

    swapped = bench.swapped(line)
    errors, misordered = bench.score(swapped[2:10], line, 2)
    assert errors == 4
    assert misordered == 4

    flipped = line[2:10].copy()
    flipped[3] ^= 1
    assert bench.score(flipped, line, 2) == (1, 0)


def test_swapped_exchanges_each_odd_even_pair():
    assert list(bench.swapped(np.array([1, 0, 0, 0, 1, 1]))) == [0, 1, 0, 0, 1, 1]


def test_common_delays_keep_phase_and_one_latency():
    centres = [50e-12, 52e-12, 50e-12 + 2 * UI]
    reference, delays = bench.common_delays(centres, UI)
    assert reference == pytest.approx(52e-12)
    assert delays == pytest.approx([50e-12, 52e-12, 50e-12])

    reference, delays = bench.common_delays(centres[::-1], UI)
    assert delays == pytest.approx([50e-12, 52e-12, 50e-12][::-1])


def test_a_stream_two_ui_late_is_caught():
    line = bench.measure.prbs7(40)
    late = line[2:34]
    errors, _ = bench.score(late, line, 0)
    assert errors > 8


@pytest.mark.parametrize("decided, first_bit", [([], 0), ([0, 1], -1), ([0, 1, 0], 10)])
def test_score_rejects_decisions_outside_the_line(decided, first_bit):
    with pytest.raises(ValueError):
        bench.score(np.array(decided, dtype=np.int8), np.zeros(12, dtype=np.int8), first_bit)


def test_common_delays_reject_missing_centres():
    with pytest.raises(ValueError):
        bench.common_delays([], UI)
    with pytest.raises(ValueError):
        bench.common_delays([50e-12, float("nan")], UI)


def settled_wave(levels, bit_time, step=0.5e-12, edge=10e-12, glitch=0.0):
    """Differential steps between the given bit levels, each edge linear over `edge`,
    with a dip of `glitch` volts toward zero just after every bit boundary."""
    times = np.arange(0.0, len(levels) * bit_time, step)
    index = np.minimum((times // bit_time).astype(int), len(levels) - 1)
    phase = times - index * bit_time
    previous = np.asarray(levels)[np.maximum(index - 1, 0)]
    current = np.asarray(levels)[index]
    blend = np.clip(phase / edge, 0.0, 1.0)
    wave = previous + (current - previous) * blend
    dip = glitch * np.clip(1 - np.abs(phase - 2 * edge) / edge, 0.0, 1.0)
    return times, wave - np.sign(wave) * dip


def ahead_of_edges(count, bit_time, lead=8e-12):
    return bit_time * np.arange(1, count) - lead


@pytest.mark.parametrize("high, low", [(0.35, -0.31), (0.31, -0.35)])
def test_settled_swing_is_the_smaller_plateau(high, low):
    levels = [high, high, high, low, low, low, high, high, high, low, low, low]
    t, v = settled_wave(levels, UI)
    assert bench.settled_swing(t, v, ahead_of_edges(len(levels), UI)) == pytest.approx(0.31, abs=1e-6)


def test_settled_swing_scales_with_the_wave():
    levels = [0.3, 0.3, 0.3, -0.3, -0.3, -0.3, 0.3, 0.3, 0.3]
    t, v = settled_wave(levels, UI)
    times = ahead_of_edges(len(levels), UI)
    assert bench.settled_swing(t, 2 * v, times) == pytest.approx(2 * bench.settled_swing(t, v, times))


def test_settled_swing_skips_samples_next_to_an_edge_and_edge_kicks():
    # single bits never settle far from an edge, and each edge's kick has passed 8 ps before the next
    levels = [0.34, 0.34, 0.34, -0.05, 0.34, 0.34, 0.34, -0.34, -0.34, -0.34]
    t, v = settled_wave(levels, UI, glitch=0.06)
    assert bench.settled_swing(t, v, ahead_of_edges(len(levels), UI)) == pytest.approx(0.34, abs=1e-6)


def test_settled_swing_fails_without_runs_or_inside_the_wave():
    t, v = settled_wave([0.3, -0.3] * 6, UI)
    with pytest.raises(ValueError):
        bench.settled_swing(t, v, ahead_of_edges(12, UI))
    t, v = settled_wave([0.3] * 6, UI)
    with pytest.raises(ValueError):
        bench.settled_swing(t, v, [t[-1] + UI])
    with pytest.raises(ValueError):
        bench.settled_swing(t, v, [])
    v[5] = np.nan
    with pytest.raises(ValueError):
        bench.settled_swing(t, v, ahead_of_edges(6, UI))


def pwl_points(text, vdd=0.7):
    pairs = text[len("pwl("):-1].replace("{vdd}", str(vdd)).split()
    return (np.array([float(value[:-1]) * 1e-12 for value in pairs[0::2]]),
            np.array([float(value) for value in pairs[1::2]]))


def test_data_wave_carries_each_bit_with_corners_only_at_changes():
    bits = [1, 1, 0, 0, 0, 1, 0, 1, 1]
    delays = [15e-12] * 4 + [105e-12] * 5
    times, values = pwl_points(bench.data_wave(bits, delays))
    assert times.size == 1 + 2 * 5
    centres = bench.FIRST_EDGE + np.arange(len(bits)) * bench.PERIOD + np.asarray(delays)
    read = np.interp(centres + bench.EDGE, times, values) > 0.35
    assert list(read.astype(int)) == bits
    assert np.interp(centres[5] - bench.EDGE, times, values) == pytest.approx(0.0)

