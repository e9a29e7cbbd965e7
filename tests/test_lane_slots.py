import numpy as np
import pytest
from scipy.special import erf

from tx16 import measure

UI = 62.5e-12


def crossings_wave(bits, shift, isi=None, t0=100e-12, amplitude=0.2, step=0.25e-12, sigma=4e-12):
    """NRZ whose changes are smooth steps centred on given crossing times.

    Changes into odd-index bits (1, 3, ...) are moved by shift, and isi maps
    the run of equal bits before a change (1, 2, ...) to a further delay.
    """
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    grid = np.arange(t0 - UI, t0 + len(bits) * UI, step)
    v = np.full(grid.size, symbols[0])
    run = 1
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            run += 1
            continue
        crossing = t0 + (n - 0.5) * UI + (shift if n % 2 else 0.0) + (isi or {}).get(run, 0.0)
        v += (symbols[n] - symbols[n - 1]) / 2 * (1 + erf((grid - crossing) / sigma))
        run = 1
    return grid, amplitude * v


def one_pole(t, v, tau):
    out = np.empty_like(v)
    out[0] = v[0]
    for k in range(1, v.size):
        alpha = 1 - np.exp(-(t[k] - t[k - 1]) / tau)
        out[k] = out[k - 1] + alpha * (v[k] - out[k - 1])
    return out


BITS = measure.prbs7(127)


@pytest.mark.parametrize("shift", [2.0e-12, -2.0e-12])
def test_slot_difference_without_isi(shift):
    t, v = crossings_wave(BITS, shift)
    slots = measure.slot_difference(t, v, UI, BITS, t_center=100e-12)
    assert slots.difference == pytest.approx(2 * shift, abs=0.02e-12)
    assert slots.crossings == np.count_nonzero(np.diff(BITS[7:]))


@pytest.mark.parametrize("shift", [2.0e-12, -2.0e-12])
def test_slot_difference_with_run_length_isi(shift):
    t, v = crossings_wave(BITS, shift, isi={1: 5e-12, 2: 2e-12})
    slots = measure.slot_difference(t, v, UI, BITS, t_center=100e-12)
    assert slots.difference == pytest.approx(2 * shift, abs=0.05e-12)


def test_channel_isi_alone_gives_no_slot_difference():
    t, v = crossings_wave(BITS, 0.0)
    filtered = one_pole(t, v, 0.35 * UI)
    delay = 0.35 * UI * np.log(2)
    slots = measure.slot_difference(t, filtered, UI, BITS, t_center=100e-12 + delay)
    assert abs(slots.difference) < 0.1e-12


def test_even_slots_are_the_first_of_each_pair():
    # bits 0, 2, 4 long: boundaries into odd bits come late
    t, v = crossings_wave(BITS, 3e-12)
    assert measure.slot_difference(t, v, UI, BITS, t_center=100e-12).difference > 0
    t, v = crossings_wave(BITS, -3e-12)
    assert measure.slot_difference(t, v, UI, BITS, t_center=100e-12).difference < 0


def test_slot_difference_leaves_out_settle_bits():
    t, v = crossings_wave(BITS, 2e-12)
    all_bits = measure.slot_difference(t, v, UI, BITS, t_center=100e-12, settle_ui=1)
    later = measure.slot_difference(t, v, UI, BITS, t_center=100e-12, settle_ui=40)
    assert later.crossings < all_bits.crossings
    assert later.difference == pytest.approx(4e-12, abs=0.02e-12)


def test_slot_difference_rejects_missing_or_garbled_input():
    t, v = crossings_wave(BITS, 2e-12)
    with pytest.raises(ValueError):
        measure.slot_difference(t, np.full_like(v, 0.2), UI, BITS, t_center=100e-12)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure.slot_difference(t, bad, UI, BITS, t_center=100e-12)
    with pytest.raises(ValueError):
        measure.slot_difference(t, v, UI, np.ones(127, dtype=int), t_center=100e-12)
    with pytest.raises(ValueError):
        measure.slot_difference(t, v, UI, BITS, t_center=np.nan)
    with pytest.raises(ValueError):
        measure.slot_difference(t[:200], v[:200], UI, BITS, t_center=100e-12)


def test_slot_difference_rejects_an_inverted_stream():
    t, v = crossings_wave(BITS, 0.0)
    with pytest.raises(ValueError):
        measure.slot_difference(t, -v, UI, BITS, t_center=100e-12)


def test_mean_over_ramp_on_uneven_steps():
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(0.2e-12, 3e-12, 2000))
    v = 2e9 * t
    assert measure.mean_over(t, v, 1e-9, 2e-9) == pytest.approx(3.0, rel=1e-9)


def test_mean_over_whole_periods_of_a_clock():
    t = np.linspace(0, 1e-9, 20001)
    v = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * t / 125e-12 + 0.3))
    assert measure.mean_over(t, v, 0.2e-9, 0.2e-9 + 4 * 125e-12) == pytest.approx(0.35, abs=2e-4)


def test_mean_over_rejects_window_outside_or_empty():
    t = np.linspace(0, 1e-9, 101)
    v = np.ones_like(t)
    with pytest.raises(ValueError):
        measure.mean_over(t, v, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        measure.mean_over(t, v, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError):
        measure.mean_over(t, np.full_like(t, np.nan), 0.1e-9, 0.2e-9)
