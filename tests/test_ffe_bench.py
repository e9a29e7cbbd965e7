import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ffe_bench", ROOT / "bench" / "ffe.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# 20 log10(48 / (48 - 2k)) for k = 0 .. 15
DESIGNED = [20 * np.log10(48 / (48 - 2 * k)) for k in range(16)]


def test_designed_codes_give_twelve_steps_to_6_db():
    assert bench.monotonic_steps(DESIGNED) == 12
    assert bench.smallest_step(DESIGNED) == pytest.approx(0.370, abs=0.001)


@pytest.mark.parametrize("code", [3, 10])
def test_a_flat_step_leaves_no_monotonic_path(code):
    levels = list(DESIGNED)
    levels[code + 1:] = levels[code:-1]
    assert bench.monotonic_steps(levels) == 0
    assert bench.smallest_step(levels) == pytest.approx(0.0, abs=1e-9)


def test_a_reversal_fails_both_figures():
    levels = list(DESIGNED)
    levels[5], levels[6] = levels[6], levels[5]
    assert bench.monotonic_steps(levels) == 0
    assert bench.smallest_step(levels) < -0.3


def test_a_flat_step_past_6_db_shows_only_in_the_smallest_step():
    levels = list(DESIGNED)
    levels[14] = levels[13]
    assert bench.monotonic_steps(levels) == 12
    assert bench.smallest_step(levels) == pytest.approx(0.0, abs=1e-9)


def test_no_steps_when_6_db_is_never_reached():
    levels = [level / 2 for level in DESIGNED]
    assert bench.monotonic_steps(levels) == 0
    assert bench.monotonic_steps(levels, target_db=3.0) == 12


def test_steps_reject_garbled_levels():
    with pytest.raises(ValueError):
        bench.monotonic_steps([0.0])
    with pytest.raises(ValueError):
        bench.smallest_step([0.0, float("nan"), 1.0])


def held_run(per_code):
    """A tail run holding per_code[code][state] through each hold, with a slow settle after each step."""
    t = np.linspace(0.0, 2 * bench.CODES * bench.HOLD, 2 * bench.CODES * 600 + 1)
    levels = np.asarray(per_code, dtype=float).reshape(-1)
    index = np.minimum((t // bench.HOLD).astype(int), levels.size - 1)
    since = t - index * bench.HOLD
    previous = levels[np.maximum(index - 1, 0)]
    return t, levels[index] + (previous - levels[index]) * np.exp(-since / 2e-9)


def test_held_values_reads_each_code_after_it_settles():
    per_code = [[8.0e-3 + 1e-5 * code, 8.0e-3 - 2e-5 * code] for code in range(bench.CODES)]
    tails, smallest, largest = bench.held_values(*held_run(per_code))
    assert tails == pytest.approx([np.mean(states) for states in per_code], rel=1e-6)
    assert smallest == pytest.approx(8.0e-3 - 2e-5 * 15, rel=1e-6)
    assert largest == pytest.approx(8.0e-3 + 1e-5 * 15, rel=1e-6)


def test_held_values_keeps_codes_in_order():
    per_code = [[1e-3 * (code + 1)] * 2 for code in range(bench.CODES)]
    tails, _, _ = bench.held_values(*held_run(per_code))
    assert tails == pytest.approx([1e-3 * (code + 1) for code in range(bench.CODES)], rel=1e-6)


def test_held_values_fails_on_a_short_or_dead_run():
    t, y = held_run([[8e-3, 8e-3]] * bench.CODES)
    with pytest.raises(ValueError):
        bench.held_values(t[: t.size // 2], y[: t.size // 2])
    with pytest.raises(ValueError):
        bench.held_values(t, np.zeros(t.size))
    y[10] = np.nan
    with pytest.raises(ValueError):
        bench.held_values(t, y)


def pwl_times(text):
    return [float(value) * 1e-12 for value in re.findall(r"([-0-9.]+)p ", text + " ")]


def test_each_enable_rises_between_its_two_codes():
    for unit in range(bench.UNITS):
        rise = pwl_times(bench.enable_wave(unit))[-1]
        settled = bench.T_START + (bench.segment_start(unit) + bench.SEGMENT_BITS - len(bench.PATTERN)) * bench.UI
        measured = bench.T_START + (bench.segment_start(unit + 1) + bench.SEGMENT_BITS - len(bench.PATTERN)) * bench.UI
        assert settled + len(bench.PATTERN) * bench.UI < rise < measured


def ffe_wave(line, step=0.5e-12, rise=0.4):
    """Ideal two-tap launch of the bench's line, each code in its own segment, raised-cosine edges.

    Bit n carries ((48 - k) s[n] - k s[n-1]) / 48 with s = +-1 and k the code
    of the segment that bit n is launched in.
    """
    symbols = 2.0 * np.asarray(line) - 1.0
    codes = np.clip((np.arange(line.size) - bench.LEAD_BITS) // bench.SEGMENT_BITS, 0, bench.CODES - 1)
    previous = np.concatenate(([symbols[0]], symbols[:-1]))
    levels = ((48 - codes) * symbols - codes * previous) / 48 * 0.2
    t = np.arange(bench.T_START - bench.UI, bench.T_START + (line.size + 1) * bench.UI, step)
    position = (t - bench.T_START) / bench.UI
    index = np.clip(np.floor(position).astype(int), 0, line.size - 1)
    before = levels[np.maximum(index - 1, 0)]
    phase = position - np.floor(position)
    blend = np.where(phase < rise, (1 - np.cos(np.pi * phase / rise)) / 2, 1.0)
    return t, before + (levels[index] - before) * blend


def test_every_code_reads_its_own_de_emphasis():
    line = np.resize(np.asarray(bench.PATTERN, dtype=np.int8), bench.LINE_BITS)
    t, v = ffe_wave(line)
    for code in range(bench.CODES):
        bits, start, settle = bench.measured_bits(line, code)
        level = bench.measure.deemphasis_db(t, v, bench.UI, bits, t_start=start, delay=0.7 * bench.UI,
                                            settle_ui=settle, min_run=bench.MIN_RUN)
        assert level == pytest.approx(DESIGNED[code], abs=0.01)


def test_measured_window_is_one_whole_pattern_after_the_settle():
    line = np.resize(np.asarray(bench.PATTERN, dtype=np.int8), bench.LINE_BITS)
    for code in range(bench.CODES):
        bits, start, settle = bench.measured_bits(line, code)
        assert sorted(bits[settle:]) == sorted(bench.PATTERN)
        assert start == pytest.approx(bench.T_START + (bench.segment_start(code) - bench.MIN_RUN) * bench.UI)
        assert settle - bench.MIN_RUN == bench.SEGMENT_BITS - len(bench.PATTERN)


def test_driver_drives_the_pads_and_the_reference_load(signoff_files):
    line = np.resize(np.asarray(bench.PATTERN, dtype=np.int8), bench.LINE_BITS)
    text = bench.deck(line, 1e-9, "ffe.raw")
    for device in ("cpadp txp 0 150f", "cpadn txn 0 150f", "rload txp txn 100"):
        assert re.search(rf"^{device}$", text, re.MULTILINE)
    assert "write ffe.raw v(txp) v(txn)" in text
    tail = bench.tail_deck(0.7, "tail.raw")
    assert re.search(r"^rload txp txn 100$", tail, re.MULTILINE)

