import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erf

from tx16 import measure

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "bench" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

VDD = 0.7


def source_waves(lines):
    """Time and value arrays of every PWL voltage source in bench lines, by source name."""
    waves = {}
    for line in lines:
        match = re.match(r"(v\w+) \S+ 0 pwl\((.*)\)", line)
        if match:
            numbers = np.array(match.group(2).split(), dtype=float)
            waves[match.group(1)] = (numbers[0::2], numbers[1::2])
    return waves


def static_levels(lines):
    levels = {}
    for line in lines:
        match = re.match(r"v(\w+) \S+ 0 ([-+0-9.e]+)$", line)
        if match:
            levels[match.group(1)] = float(match.group(2))
    return levels


# d8 map

def test_d8_carries_line_bits_j_plus_8k_word_0_first():
    bits = measure.prbs7(64)
    launch = 1e-9
    waves = source_waves(lane.data_sources(VDD, bits, launch))
    for lane_index in range(8):
        times, values = waves[f"vd{lane_index}"]
        for word in range(8):
            middle = launch + word * 4 * lane.CK8 + 2 * lane.CK8
            level = np.interp(middle, times, values)
            assert level == pytest.approx(VDD * bits[8 * word + lane_index])


def test_d8_symbol_is_one_word_slot_long():
    bits = np.zeros(32, dtype=int)
    bits[8 + 3] = 1
    times, values = source_waves(lane.data_sources(VDD, bits, 0.5e-9))["vd3"]
    high = times[values > VDD / 2]
    assert high.max() - high.min() == pytest.approx(4 * lane.CK8 - lane.DATA_EDGE, rel=1e-6)
    assert high.min() == pytest.approx(0.5e-9 + 4 * lane.CK8 + lane.DATA_EDGE, rel=1e-6)


# clock source

@pytest.mark.parametrize("duty", [0.42, 0.58])
def test_source_duty_reads_back_from_the_clock_pwl(duty):
    lines, first_rise = lane.clock_sources(VDD, duty, 3e-9)
    waves = source_waves(lines)
    grid = np.linspace(0, 3e-9, 60001)
    positive = np.interp(grid, *waves["vck8p"])
    negative = np.interp(grid, *waves["vck8n"])
    assert measure.duty(grid, positive, VDD / 2) == pytest.approx(duty, abs=1e-4)
    assert measure.duty(grid, negative, VDD / 2) == pytest.approx(1 - duty, abs=1e-4)
    assert measure.edges(grid, positive, VDD / 2, "rise")[0] == pytest.approx(first_rise, abs=1e-14)


# comparator trim

def test_trim_is_sign_magnitude_with_bit_4_the_sign():
    assert lane.trim_bits(0) == 0
    assert lane.trim_bits(5) == 0b00101
    assert lane.trim_bits(-5) == 0b10101
    assert lane.trim_bits(-15) == 0b11111
    assert lane.trim_bits(15) == 0b01111
    for wrong in (16, -16):
        with pytest.raises(ValueError):
            lane.trim_bits(wrong)


def test_trim_lines_driven_from_the_code():
    levels = static_levels(lane.code_sources("trim", 5, lane.trim_bits(-3), VDD))
    assert [levels[f"trim{bit}"] for bit in range(5)] == [VDD, VDD, 0, 0, VDD]


# searches against a fake comparator

class Fake:
    """Comparator high when trim reaches threshold (shorted) or the code reaches centre + 1/2."""

    def __init__(self, threshold, centre, lsb=5e-3):
        self.threshold, self.centre, self.lsb = threshold, centre, lsb
        self.calls = []
        self.ends = []
        self.phase = ""

    def difference(self, code):
        return self.lsb * (code - self.centre)

    def __call__(self, code, trim, cal_short):
        self.calls.append((self.phase, code, trim, cal_short))
        if cal_short:
            return trim >= self.threshold
        return self.difference(code) > 0

    def trim_ended(self, trim):
        self.ends.append(trim)


@pytest.mark.parametrize("threshold", [-15, -9, -1, 0, 6, 15])
def test_trim_search_finds_lowest_trim_called_high(threshold):
    fake = Fake(threshold, 32)
    assert lane.trim_search(fake, 32) == threshold
    assert 4 <= len(fake.calls) <= 5


@pytest.mark.parametrize("centre", [0.2, 12.6, 31.5, 40.3, 55.8, 62.9])
def test_dcc_search_ends_on_last_code_called_low(centre):
    fake = Fake(0, centre)
    assert lane.dcc_search(fake, 0) == int(np.floor(centre))


def test_dcc_search_at_the_ends_of_the_range():
    assert lane.dcc_search(Fake(0, -3.0), 0) == 0
    assert lane.dcc_search(Fake(0, 70.0), 0) == 63


@pytest.mark.parametrize("centre, picked", [(50.3, 50), (50.7, 51), (20.45, 20), (20.55, 21), (63.4, 63)])
def test_search_order_and_final_pick(centre, picked):
    fake = Fake(-2, centre)
    code, trim, bracket = lane.search(fake)
    assert (code, trim, bracket) == (picked, -2, min(int(np.floor(centre)), 63))
    phases = [call[0] for call in fake.calls]
    assert phases == ["trim"] * 5 + ["dcc"] * 6 + ["trim again"] * 5 + ["dcc again"] * 3
    first = [call[1] for call in fake.calls if call[0] == "dcc"]
    trim_code = {call[1] for call in fake.calls if call[0] == "trim again"}
    assert trim_code == {lane.dcc_search(Fake(-2, centre), -2)}
    assert {call[1] for call in fake.calls if call[0] == "trim"} == {32}
    assert first[0] == 32
    again = [call[1] for call in fake.calls if call[0] == "dcc again"]
    assert all(code >> 3 == again[0] >> 3 for code in again)
    assert all(call[3] == (call[0].startswith("trim")) for call in fake.calls)
    assert fake.ends == [-2, -2]


@pytest.mark.parametrize("source_duty, centre", [(0.42, 51.4), (0.58, 13.6)])
def test_search_follows_either_input_duty(source_duty, centre):
    fake = Fake(1, centre)
    code, trim, _ = lane.search(fake)
    assert code == round(centre) and trim == 1


def test_stand_in_takes_clear_decisions_from_the_settled_difference(tmp_path):
    stand_in = lane.StandIn(VDD, 0.42, folder=tmp_path)
    stand_in.means = {40: (0.36, 0.34), 20: (0.34, 0.36)}
    stand_in.trimmed = True
    assert stand_in(40, 0, False) is True
    assert stand_in(20, 0, False) is False
    assert [step["strobed"] for step in stand_in.trace] == [False, False]


def test_filter_start_with_and_without_the_short():
    ripple = {"midp": 1e-3, "midn": -1e-3}
    open_filter = lane.filter_start((0.30, 0.38), ripple, False)
    assert open_filter["xsense.xfilter.midp"] == pytest.approx(0.301)
    assert open_filter["xsense.fn"] == pytest.approx(0.38)
    shorted = lane.filter_start((0.30, 0.38), {}, True)
    assert shorted["xsense.fp"] == shorted["xsense.fn"] == pytest.approx(0.34)
    assert shorted["xsense.xfilter.midp"] == pytest.approx(0.32)
    assert shorted["xsense.xfilter.midn"] == pytest.approx(0.36)


def test_ripple_offset_at_an_instant_with_drift():
    period = lane.CK8
    t = np.linspace(0, 4 * period, 40001)
    values = 0.3 + 1e6 * t + 5e-3 * np.sin(2 * np.pi * t / period + 0.7)
    instant = 3 * period
    assert lane.ripple(t, values, instant) == pytest.approx(5e-3 * np.sin(0.7), abs=2e-5)


# far-end comparison

def far_end(bits, t_start, delay, amplitude=0.15, sigma=6e-12, flip=None, stop=None):
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    if flip is not None:
        symbols[flip] = -symbols[flip]
    t = np.arange(0, stop or t_start + delay + (len(bits) + 2) * lane.UI, 0.5e-12)
    v = np.full(t.size, symbols[0])
    for n in range(1, len(bits)):
        if symbols[n] != symbols[n - 1]:
            crossing = t_start + delay + (n - 0.5) * lane.UI
            v += (symbols[n] - symbols[n - 1]) / 2 * (1 + erf((t - crossing) / sigma))
    return t, amplitude * v


SENT = lane.line_bits(148)


def test_score_counts_every_bit_compared():
    t, v = far_end(SENT, 1e-9, 20.3 * lane.UI)
    result = lane.score(t, v, SENT, 1e-9, 8)
    assert result.errors == 0
    assert result.bits == 140
    assert result.height == pytest.approx(0.3, rel=0.01)
    assert result.delay / lane.UI == pytest.approx(20.3, abs=0.1)


@pytest.mark.parametrize("where", [8, 77, 147])
def test_score_counts_a_wrong_bit(where):
    t, v = far_end(SENT, 1e-9, 20.3 * lane.UI, flip=where)
    result = lane.score(t, v, SENT, 1e-9, 8)
    assert result.errors == 1
    assert result.bits == 140


def test_score_bits_come_from_the_samples_inside_the_run():
    stop = 1e-9 + 20.3 * lane.UI + 120.5 * lane.UI
    t, v = far_end(SENT, 1e-9, 20.3 * lane.UI, stop=stop)
    result = lane.score(t, v, SENT, 1e-9, 8)
    assert result.bits == 113
    assert result.errors == 0


def test_far_end_duty_error_sign_follows_the_ck8_high_slot():
    # compared bits starting on an even line bit: the odd-index slots ride the even stream
    assert lane.far_end_duty_error_pct(-4e-12, 8) == pytest.approx(1.6)
    assert lane.far_end_duty_error_pct(4e-12, 8) == pytest.approx(-1.6)
    assert lane.far_end_duty_error_pct(4e-12, 9) == pytest.approx(1.6)


@pytest.mark.parametrize("high", [0.47, 0.53])
def test_ck8_duty_error_of_a_differential_clock(high):
    t = np.linspace(0, 3e-9, 30001)
    phase = (t - 10e-12) % lane.CK8
    ck8 = np.where(phase < high * lane.CK8, VDD, 0.0)
    error = lane.ck8_duty_error_pct(t, ck8, VDD - ck8, 0.2e-9, 2.9e-9)
    assert error == pytest.approx(100 * (high - 0.5), abs=0.05)


def test_environment_needs_the_corner_and_duty(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DUTY", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(Exception):
        lane.environment()
    monkeypatch.setenv("SIGNOFF_DUTY", "-8")
    monkeypatch.setenv("SIGNOFF_SEARCH_SETTLE", "0.5")
    with pytest.raises(ValueError):
        lane.environment()
    monkeypatch.setenv("SIGNOFF_SEARCH_SETTLE", "2")
    assert lane.environment() == ("tt", 0.7, pytest.approx(0.42), 2.0)
