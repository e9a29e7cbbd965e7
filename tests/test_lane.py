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


SENT = measure.prbs7(148)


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
    assert lane.environment() == ("tt", 0.7, pytest.approx(0.42))


def test_lane_skips_gmin_stepping_first_and_keeps_every_shared_set():
    assert "gminsteps=0" in lane.LANE_SOLVER_SETS[0]
    assert lane.LANE_SOLVER_SETS[1:] == lane.SOLVER_SETS


# the logic's d8 recording

def recording(path, bits):
    slots = [sum(int(bit) << lane_index for lane_index, bit in enumerate(bits[start:start + 8]))
             for start in range(0, len(bits), 8)]
    path.write_text("\n".join(f"{slot:02x}" for slot in slots) + "\n")
    return path


def test_recording_reads_back_by_the_datasheet_map(tmp_path):
    line = measure.prbs7(40 + 160)[40:]
    bits = lane.recorded_bits(recording(tmp_path / "d8.txt", line[:160]), 150)
    assert np.array_equal(bits, line[:150])
    assert lane.prbs7_phase(bits) == 40


def test_recording_with_two_d8_lines_swapped_is_not_prbs7(tmp_path):
    line = measure.prbs7(160).reshape(-1, 8).copy()
    line[:, [0, 1]] = line[:, [1, 0]]
    bits = lane.recorded_bits(recording(tmp_path / "d8.txt", line.ravel()), 160)
    with pytest.raises(ValueError):
        lane.prbs7_phase(bits)


def test_recording_short_or_garbled_fails(tmp_path):
    path = recording(tmp_path / "d8.txt", measure.prbs7(64))
    with pytest.raises(ValueError):
        lane.recorded_bits(path, 160)
    path.write_text("4f\n1z\n" * 20)
    with pytest.raises(ValueError):
        lane.recorded_bits(path, 160)
    with pytest.raises(FileNotFoundError):
        lane.recorded_bits(tmp_path / "none.txt", 16)


@pytest.mark.parametrize("model, transistor, expected", [(110.0, 100.0, 10.0), (90.0, 100.0, 10.0),
                                                         (0.5, 0.8, 37.5), (0.8, 0.5, 60.0)])
def test_agreement_counts_either_sign_against_the_transistor_figure(model, transistor, expected):
    assert lane.agreement_pct(model, transistor) == pytest.approx(expected)


def test_agreement_needs_a_transistor_figure():
    with pytest.raises(ValueError):
        lane.agreement_pct(100.0, 0.0)


def test_start_state_sets_the_filter_at_mid_rail_and_the_final_stage_to_zeros():
    line = lane.start_state(0.7)
    assert line.startswith(".ic ")
    nodes = {item.split("=")[0]: float(item.split("=")[1]) for item in line.split()[1:]}
    filter_nodes = {f"v(xdut.{node})" for node in lane.FILTER_NODES}
    held = {f"v(xdut.xfinal.{name}n)" for name in
            ("odd1", "odd2", "odd3", "even1", "even2", "even3", "even4", "main", "post")}
    assert set(nodes) == filter_nodes | held
    assert all(nodes[node] == pytest.approx(0.35) for node in filter_nodes)
    assert all(nodes[node] == pytest.approx(0.7) for node in held)


def test_lane_deck_carries_the_start_state(signoff_files):
    bits = np.zeros(152, dtype=np.int8)
    deck, _ = lane.lane_deck(0.7, 0.5, 32, 0, 4, bits)
    assert lane.start_state(0.7) in deck.splitlines()
