import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import cmptrim
from tx16 import spice

STEP = 2.2e-3
WIDTH = 0.04e-3


def brackets(centres, width=WIDTH):
    return {trim: (centre - width / 2, centre + width / 2) for trim, centre in centres.items()}


def straight(step=STEP, offset=0.0):
    return {trim: offset - trim * step for trim in cmptrim.TRIMS}


class Synthetic:
    """A comparator that decides 1 above its flip at each trim, shifted by half its hysteresis against the
    last decision."""

    def __init__(self, flips, hysteresis=0.0):
        self.flips, self.hysteresis = flips, hysteresis
        self.last = False
        self.decisions = 0

    def __call__(self, level, trim):
        self.decisions += 1
        shift = self.hysteresis / 2 if not self.last else -self.hysteresis / 2
        self.last = level > self.flips[trim] + shift
        return self.last


# pure figures

@pytest.mark.parametrize("reversed_at, large_at", [(3, -8), (-8, 3), (-15, 14), (14, -15)])
def test_one_reversal_and_one_large_step_are_found(reversed_at, large_at):
    centres = straight()
    for trim in cmptrim.TRIMS:
        if trim > reversed_at:
            centres[trim] += STEP + 0.3e-3
        if trim > large_at:
            centres[trim] -= 2.8e-3
    flips = brackets(centres)
    assert cmptrim.reversals(flips) == 1
    assert cmptrim.largest_step_ratio(flips, STEP) == pytest.approx((5.0e-3 + WIDTH) / STEP, rel=1e-9)


def test_a_large_move_the_wrong_way_is_the_largest_step():
    centres = straight()
    for trim in cmptrim.TRIMS:
        if trim > 6:
            centres[trim] += 6.6e-3
    flips = brackets(centres)
    assert cmptrim.reversals(flips) == 1
    assert cmptrim.largest_step_ratio(flips, STEP) == pytest.approx((4.4e-3 + WIDTH) / STEP, rel=1e-9)


def test_a_clean_curve_has_no_reversal_and_its_own_step():
    flips = brackets(straight())
    assert cmptrim.reversals(flips) == 0
    assert cmptrim.nominal_step(flips) == pytest.approx(STEP, rel=1e-9)
    assert cmptrim.largest_step_ratio(flips, STEP) == pytest.approx(1 + WIDTH / STEP, rel=1e-9)


def test_a_trim_that_raises_the_flip_reverses_every_step():
    flips = brackets(straight(step=-STEP))
    assert cmptrim.reversals(flips) == 30
    with pytest.raises(ValueError):
        cmptrim.nominal_step(flips)


def test_overlapping_brackets_count_as_a_reversal():
    centres = straight()
    centres[5] = centres[4] - 0.01e-3
    assert cmptrim.reversals(brackets(centres)) == 1


def test_compression_of_a_bowed_curve():
    centres = {trim: -math.copysign(1, trim) * (3.0 * abs(trim) - 0.05 * trim * trim) * 1e-3 for trim in cmptrim.TRIMS}
    first_up, last_up, first_down, last_down = cmptrim.compression(brackets(centres, width=1e-9))
    mean = (3.0 * 15 - 0.05 * 225) / 15
    assert first_up == pytest.approx(2.95 / mean, rel=1e-6)
    assert last_up == pytest.approx((3.0 - 0.05 * 29) / mean, rel=1e-6)
    assert (first_down, last_down) == pytest.approx((first_up, last_up), rel=1e-6)


def test_memory_is_the_flip_after_a_zero_less_that_after_a_one():
    assert cmptrim.memory((1.0e-3, 1.1e-3), (0.5e-3, 0.6e-3)) == pytest.approx(0.5e-3)
    assert cmptrim.memory((0.5e-3, 0.6e-3), (1.0e-3, 1.1e-3)) == pytest.approx(-0.5e-3)


@pytest.mark.parametrize("garble", ["missing", "extra", "inverted", "empty", "nan", "text"])
def test_garbled_flips_fail(garble):
    flips = brackets(straight())
    if garble == "missing":
        del flips[7]
    elif garble == "extra":
        flips[16] = (0.0, 1e-3)
    elif garble == "inverted":
        flips[-3] = flips[-3][::-1]
    elif garble == "empty":
        flips[0] = (0.0, 0.0)
    elif garble == "nan":
        flips[2] = (float("nan"), 1e-3)
    else:
        flips[2] = ("low", "high")
    for figure in (cmptrim.reversals, lambda flips: cmptrim.largest_step_ratio(flips, STEP)):
        with pytest.raises(ValueError):
            figure(flips)


@pytest.mark.parametrize("step", [0.0, -STEP, float("nan")])
def test_the_nominal_step_must_be_positive(step):
    with pytest.raises(ValueError):
        cmptrim.largest_step_ratio(brackets(straight()), step)


def test_memory_needs_brackets():
    with pytest.raises(ValueError):
        cmptrim.memory((1e-3, 0.9e-3), (0.0, 1e-4))
    with pytest.raises(ValueError):
        cmptrim.memory((0.0, float("nan")), (0.0, 1e-4))


def test_predictions_scale_each_side_of_the_nominal_curve():
    nominal = {trim: -trim * STEP * (1 - 0.01 * abs(trim)) for trim in cmptrim.TRIMS}
    measured = {0: 4e-3, 15: 4e-3 + 1.1 * nominal[15], -15: 4e-3 + 0.9 * nominal[-15]}
    predicted = cmptrim.predictions(brackets(nominal), measured)
    assert sorted(predicted) == list(cmptrim.TRIMS)
    assert predicted[7] == pytest.approx(4e-3 + 1.1 * nominal[7], rel=1e-9)
    assert predicted[-4] == pytest.approx(4e-3 + 0.9 * nominal[-4], rel=1e-9)
    with pytest.raises(ValueError):
        cmptrim.predictions(brackets(nominal), {0: 0.0, 15: -0.03})


def test_enable_lines_are_a_signed_thermometer():
    levels = cmptrim.enable_levels(3, 0.7)
    assert levels[:15] == [0.0] * 3 + [0.7] * 12
    assert levels[15:] == [0.7] * 15
    assert cmptrim.enable_levels(-15, 0.7) == [0.7] * 15 + [0.0] * 15
    assert cmptrim.enable_levels(0, 0.7) == [0.7] * 30
    with pytest.raises(ValueError):
        cmptrim.enable_levels(16, 0.7)


# searches on a synthetic comparator

def test_nominal_curve_finds_every_flip_and_the_memory():
    truth = {trim: 0.4e-3 - trim * STEP * (1 - 0.015 * abs(trim)) for trim in cmptrim.TRIMS}
    comparator = Synthetic(truth, hysteresis=0.3e-3)
    curve = cmptrim.nominal_curve(comparator)
    for trim in cmptrim.TRIMS:
        low, high = curve.flips[trim]
        if trim:
            assert high - low <= cmptrim.RESOLUTION
        assert low - 0.15e-3 <= truth[trim] <= high + 0.15e-3
    assert curve.memory == pytest.approx(0.3e-3, abs=2 * cmptrim.RESOLUTION)
    assert cmptrim.reversals(curve.flips) == 0


def test_seed_curve_verifies_predictions_and_finds_a_planted_reversal():
    nominal_truth = {trim: -trim * STEP * (1 - 0.015 * abs(trim)) for trim in cmptrim.TRIMS}
    nominal = cmptrim.nominal_curve(Synthetic(nominal_truth))
    seed_truth = {trim: 7e-3 + 1.08 * flip for trim, flip in nominal_truth.items()}
    comparator = Synthetic(seed_truth)
    clean = cmptrim.seed_curve(comparator, nominal)
    assert cmptrim.reversals(clean.flips) == 0
    assert all(low < seed_truth[trim] < high for trim, (low, high) in clean.flips.items())
    clean_decisions = comparator.decisions

    seed_truth = {trim: flip + (3.0e-3 if trim >= 9 else 0.0) for trim, flip in seed_truth.items()}
    comparator = Synthetic(seed_truth, hysteresis=0.2e-3)
    planted = cmptrim.seed_curve(comparator, nominal)
    assert cmptrim.reversals(planted.flips) == 1
    assert planted.memory == pytest.approx(0.2e-3, abs=2 * cmptrim.RESOLUTION)
    ratio = cmptrim.largest_step_ratio(planted.flips, nominal.step)
    true_ratio = max(abs(seed_truth[trim] - seed_truth[trim + 1]) for trim in cmptrim.TRIMS[:-1]) / nominal.step
    assert true_ratio <= ratio <= true_ratio + 4 * cmptrim.MARGIN
    assert comparator.decisions > clean_decisions
    assert clean_decisions <= 2 * 28 + 70


def test_a_comparator_that_never_resolves_raises():
    with pytest.raises(spice.SimulationError):
        cmptrim.bracket(lambda level: None, 0.0, 1e-3)


def test_a_flip_outside_the_span_raises():
    with pytest.raises(spice.SimulationError):
        cmptrim.bracket(lambda level: True, 0.0, 1e-3)
    with pytest.raises(spice.SimulationError):
        cmptrim.bracket(lambda level: False, 0.0, 1e-3)


def test_a_forced_decision_that_fails_raises():
    with pytest.raises(spice.SimulationError):
        cmptrim.forced(lambda level: level > 1.0, 0.5, True)(0.0)


# deck

def test_block_deck_drives_thirty_enable_lines(signoff_files):
    deck = cmptrim.block_deck(0.7, "* cells\n", 5e-12, strobes=4)
    instance = next(line for line in deck.splitlines() if line.startswith("xcmp "))
    fields = instance.split()
    assert fields[1:4] == ["inp", "inn", "cmp_clk"]
    assert fields[4:34] == [f"pos_b{unit}" for unit in range(1, 16)] + [f"neg_b{unit}" for unit in range(1, 16)]
    assert fields[-1] == "strongarm"
    assert spice.SOLVER in deck
    for line in cmptrim.ENABLES:
        assert f"r{line} {line}_src {line} {cmptrim.ENABLE_OHM}" in deck


def test_reach_is_the_smaller_margin_past_zero():
    flips = brackets(straight(offset=-4e-3))
    assert cmptrim.reach(flips) == pytest.approx(15 * STEP - 4e-3 - WIDTH / 2, rel=1e-9)
    flips = brackets(straight(offset=40e-3))
    assert cmptrim.reach(flips) < 0


def test_a_shorter_strobe_keeps_every_time_from_its_fall(signoff_files):
    assert cmptrim.timing(cmptrim.STROBE_HIGH) == (cmptrim.STROBE_PERIOD, cmptrim.READ_DELAY,
                                                   cmptrim.OUTPUT_DELAY, cmptrim.RESTORE_DELAY)
    period, read, output, restore = cmptrim.timing(0.15e-9)
    assert period == pytest.approx(0.4e-9)
    assert read == pytest.approx(0.14e-9)
    assert output == pytest.approx(0.3e-9)
    assert restore == pytest.approx(0.38e-9)
    deck = cmptrim.block_deck(0.7, "* cells\n", 5e-12, strobes=4, high=0.15e-9)
    assert "1.3500e-10 4.0000e-10)" in deck
