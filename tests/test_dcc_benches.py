import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import ckbuf_step
from tx16 import stimulus

PERIOD = 125e-12


def clock(high_times, vdd=0.7, edge=10e-12, step=0.25e-12):
    """Trapezoidal clock, one period per entry, each high for the given time at vdd/2."""
    times, levels = [0.0], [0.0]
    for index, high in enumerate(high_times):
        start = (index + 0.5) * PERIOD
        times += [start - edge / 2, start + edge / 2, start + high - edge / 2, start + high + edge / 2]
        levels += [0, 1, 1, 0]
    t = np.arange(0, PERIOD * (len(high_times) + 1), step)
    return t, np.interp(t, times, levels) * vdd


# jump ratio

def test_jump_ratio_known_step():
    highs = [62.5e-12] * 6 + [65e-12] * 6
    t, v = clock(highs)
    ratio = ckbuf_step.jump_ratio(t, v, 0.35, lsb=0.004)
    assert ratio == pytest.approx(0.02 / 0.005, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_jump_ratio_takes_the_largest_step_in_either_order(order):
    steps = [1e-12, 3e-12][::order]
    highs = [60e-12 + sum(steps[:k]) for k in range(3) for _ in range(4)]
    t, v = clock(highs)
    ratio = ckbuf_step.jump_ratio(t, v, 0.35, lsb=0.004)
    assert ratio == pytest.approx(3e-12 / PERIOD / 0.005, rel=0.03)


def test_jump_ratio_rejects_bad_lsb_and_flat_input():
    t, v = clock([62.5e-12] * 6)
    with pytest.raises(ValueError):
        ckbuf_step.jump_ratio(t, v, 0.35, lsb=0.0)
    with pytest.raises(ValueError):
        ckbuf_step.jump_ratio(t, np.zeros_like(t), 0.35, lsb=0.004)


# carry step against the LSB away from the carry

def held(lsb=0.004, carry_lsb=1.0, base=0.45):
    duties = {24: base, 31: base + 7 * lsb}
    duties[32] = duties[31] + carry_lsb * lsb
    duties[40] = duties[32] + 8 * lsb
    return duties


@pytest.mark.parametrize("carry_lsb", [1.0, 5.0, 0.2])
def test_carry_figures_known_carry(carry_lsb):
    lsb, carry = ckbuf_step.carry_figures(held(carry_lsb=carry_lsb))
    assert lsb == pytest.approx(0.004)
    assert carry == pytest.approx(carry_lsb)


def test_carry_figures_lsb_is_not_a_factor_of_two_off():
    lsb, carry = ckbuf_step.carry_figures(held(lsb=0.0045, carry_lsb=5.0))
    assert lsb * 100 == pytest.approx(0.45)
    assert carry == pytest.approx(5.0)


def test_carry_against_the_code_reads_negative():
    lsb, carry = ckbuf_step.carry_figures(held(carry_lsb=-1.0))
    assert carry == pytest.approx(-1.0)
    assert lsb == pytest.approx(0.004)


def test_carry_figures_reversed_dac_fails():
    duties = held()
    reversed_duties = {code: 1.0 - duty for code, duty in duties.items()}
    with pytest.raises(ValueError):
        ckbuf_step.carry_figures(reversed_duties)


@pytest.mark.parametrize("code", [24, 31, 32, 40])
def test_carry_figures_missing_or_garbled_duty_fails(code):
    duties = held()
    del duties[code]
    with pytest.raises(ValueError):
        ckbuf_step.carry_figures(duties)
    duties = held()
    duties[code] = float("nan")
    with pytest.raises(ValueError):
        ckbuf_step.carry_figures(duties)


# settled duty

def test_window_duty_uses_cycles_before_stop():
    highs = [50e-12] * 10 + [75e-12] * 10
    t, v = clock(highs)
    before = ckbuf_step.window_duty(t, v, 0.35, 10.5 * PERIOD, cycles=6)
    after = ckbuf_step.window_duty(t, v, 0.35, t[-1], cycles=6)
    assert before == pytest.approx(0.4, abs=0.002)
    assert after == pytest.approx(0.6, abs=0.002)


def test_window_duty_needs_enough_cycles():
    t, v = clock([62.5e-12] * 4)
    with pytest.raises(ValueError):
        ckbuf_step.window_duty(t, v, 0.35, t[-1], cycles=8)


# code sources

def test_code_pwl_leading_group_moves_first():
    steps = [(31, 32, "rise"), (32, 31, "fall")]
    rising = ckbuf_step.code_pwl(5, steps, 1e-9, 8e-9)
    falling = ckbuf_step.code_pwl(0, steps, 1e-9, 8e-9)
    assert "1.00000e-09 {1*vdd}" not in rising
    assert rising.split()[2] == "1.00000e-09" and falling.split()[2] == "1.02000e-09"
    # back to 31 with the falling bit (dcc5) first
    assert rising.split()[6] == "9.00000e-09" and falling.split()[6] == "9.02000e-09"


def test_clock_pwl_start_high_keeps_the_edges():
    normal = stimulus.clock_pwl(0.5, False, 1e-9).split()
    high = stimulus.clock_pwl(0.5, False, 1e-9, start_high=True).split()
    assert normal[1] == "0" and high[1] == "{vdd}"
    assert high[4:] == normal[2:]
    inverted = stimulus.clock_pwl(0.5, True, 1e-9, start_high=True).split()
    assert inverted[1] == "0" and inverted[3] == "0"
