import numpy as np
import pytest

from tx16 import linkbudget as budget

UI = budget.UNIT_INTERVAL
STEP = budget.STEP


def triangles(cursors, length=40):
    """Pulse of triangles one UI wide at half height, sampling exactly to the cursors."""
    time = np.arange(0, length * UI, STEP)
    pulse = np.zeros_like(time)
    for offset, height in cursors.items():
        centre = (5 + offset) * UI
        pulse += height * np.clip(1 - np.abs(time - centre) / UI, 0, None)
    return pulse


@pytest.mark.parametrize("name, code, height_mv, width_ui", [
    ("tt", 6, 208.4, 0.912),
    ("ss", 7, 211.6, 0.898),
    ("ff", 6, 210.4, 0.918),
])
def test_eye_with_best_code(name, code, height_mv, width_ui):
    # 1 % is far inside what a slip of a factor or a sign in the launch, channel or taps moves
    assert budget.best_code(name) == code
    time, pulse = budget.channel_pulse(name)
    height, width = budget.eye(budget.equalised(pulse, STEP, code), STEP)
    assert height * 1e3 == pytest.approx(height_mv, rel=0.01)
    assert width / UI == pytest.approx(width_ui, abs=0.01)


def test_best_code_every_corner():
    for name in ("tt", "ss", "ff"):
        code = budget.best_code(name)
        assert code in budget.CODES
        time, pulse = budget.channel_pulse(name)
        results = budget.sweep(pulse, STEP)
        assert all(results[code][0] >= value[0] for value in results.values())


def test_clean_pulse():
    height, width = budget.eye(triangles({0: 1.0}), STEP)
    assert height == pytest.approx(2.0, rel=1e-6)
    assert width == pytest.approx(UI, rel=1e-3)


@pytest.mark.parametrize("cursors, centre", [
    ({0: 1.0, 1: 0.2}, 0.05),
    ({0: 1.0, -1: 0.2}, -0.05),
    ({0: 1.0, 1: -0.2}, -0.05),
    ({0: 1.0, -1: -0.2}, 0.05),
])
def test_single_cursor(cursors, centre):
    # one cursor of 0.2 either way leaves 1.6 of height and 0.9 UI, set off by 0.05 UI
    pulse = triangles(cursors)
    height, width = budget.eye(pulse, STEP)
    assert height == pytest.approx(1.6, rel=1e-6)
    assert width == pytest.approx(0.9 * UI, rel=2e-3)
    time, heights = budget.height_curve(pulse, STEP)
    open_times = time[heights > 0] - 5 * UI
    middle = (open_times[0] + open_times[-1]) / 2
    assert middle == pytest.approx(centre * UI, abs=0.01 * UI)


def test_cursor_order():
    first = budget.eye(triangles({0: 1.0, -1: 0.1, 1: 0.3}), STEP)
    second = budget.eye(triangles({0: 1.0, -1: 0.3, 1: 0.1}), STEP)
    assert first[0] == pytest.approx(1.2, rel=1e-6)
    assert second[0] == pytest.approx(1.2, rel=1e-6)
    assert first[1] == pytest.approx(second[1], rel=1e-3)


def test_closed_eye():
    height, width = budget.eye(triangles({0: 1.0, 1: 0.6, 2: 0.5}), STEP)
    assert height == pytest.approx(-0.2, rel=1e-6)
    assert width == 0.0


def test_ffe_on_geometric_tail():
    # post cursors 0.5^n: code k leaves 2k/48 of the main, so the strongest code wins
    pulse = triangles({0: 1.0, **{n: 0.5 ** n for n in range(1, 30)}})
    results = budget.sweep(pulse, STEP)
    assert results[0][0] == pytest.approx(0.0, abs=1e-6)
    assert results[6][0] == pytest.approx(2 * 12 / 48, rel=1e-4)
    assert budget.pick_code(results) == 15
    assert results[15][0] == pytest.approx(2 * 30 / 48, rel=1e-4)


def test_ffe_on_clean_pulse():
    results = budget.sweep(triangles({0: 1.0}), STEP)
    assert budget.pick_code(results) == 0
    assert results[12][0] == pytest.approx(2 * 24 / 48, rel=1e-6)


def test_ffe_taps():
    pulse = triangles({0: 1.0})
    shaped = budget.equalised(pulse, STEP, 12)
    peak = int(np.argmax(pulse))
    per_unit = budget.samples_per_unit(STEP)
    assert shaped[peak] == pytest.approx(36 / 48)
    assert shaped[peak + per_unit] == pytest.approx(-12 / 48)


def test_pick_code_both_orders():
    assert budget.pick_code({3: (0.20, 50e-12), 5: (0.10, 55e-12)}) == 3
    assert budget.pick_code({3: (0.10, 55e-12), 5: (0.20, 50e-12)}) == 5
    assert budget.pick_code({3: (0.20, 50e-12), 5: (0.20, 55e-12)}) == 3


def test_source_edge_and_swing():
    time = np.arange(0, 1e-9, 0.01e-12)
    step = budget.source_pulse(time, 0.4, 20e-12)
    rising = time < budget.LAUNCH_START + UI / 2
    low, high = np.interp([0.2 * 0.4, 0.8 * 0.4], step[rising], time[rising])
    assert high - low == pytest.approx(20e-12, rel=0.01)
    assert step.max() == pytest.approx(0.4, rel=0.01)


def test_far_end_launch_is_half_the_source():
    time, pulse = budget.channel_pulse("tt")
    source = budget.source_pulse(time, 0.4, 16e-12)
    assert pulse.sum() == pytest.approx(source.sum() / 2 * 0.968, rel=0.01)


def test_bathtub_width():
    sigma = 0.5e-12
    assert budget.width_at_ber(0.0, sigma) == pytest.approx(UI - 2 * 7.034 * sigma, abs=0.05e-12)
    assert budget.width_at_ber(10e-12, sigma) == pytest.approx(
        UI - 10e-12 - 2 * 7.034 * sigma, abs=0.05e-12)
    edges = budget.bathtub(np.array([0.0, UI / 2, UI]), 10e-12, sigma)
    assert edges[0] == pytest.approx(0.5) and edges[2] == pytest.approx(0.5)
    assert edges[1] < 1e-30


def test_jitter_budget_rows():
    rows = budget.jitter_budget(5e-12, 0.5e-12)
    assert rows["duty error 1.5 %"] == pytest.approx(1.875e-12)
    assert rows["deterministic total"] == pytest.approx(5e-12 + 1.875e-12 + 4e-12)
    assert rows["width left, deterministic"] == pytest.approx(UI - 10.875e-12)


def test_refuses_bad_input():
    with pytest.raises(ValueError):
        budget.eye(np.array([]), STEP)
    with pytest.raises(ValueError):
        budget.eye(np.full(2000, np.nan), STEP)
    with pytest.raises(ValueError):
        budget.eye(triangles({0: 1.0}), 0.3e-12)
    with pytest.raises(ValueError):
        budget.equalised(triangles({0: 1.0}), STEP, 16)
    with pytest.raises(KeyError):
        budget.best_code("xx")
    with pytest.raises(ValueError):
        budget.bathtub([0.0], 10e-12, 0.0)
