import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import clockpath
import tree
from tx16 import measure, spice, stimulus


def waveform(pwl, vdd=0.7):
    pairs = pwl[len("PWL("):-1].replace("{vdd}", str(vdd)).split()
    time = np.array([float(value) for value in pairs[0::2]])
    value = np.array([float(value) for value in pairs[1::2]])
    return time, value


@pytest.mark.parametrize("duty", [0.32, 0.68])
def test_input_clock_duty(duty):
    time, value = waveform(stimulus.clock_pwl(duty, False, 5e-9))
    rises = measure.edges(time, value, 0.35, "rise")
    falls = measure.edges(time, value, 0.35, "fall")
    assert np.mean(measure.cycle_duties(rises, falls)) == pytest.approx(duty, abs=1e-3)
    assert np.allclose(np.diff(rises), clockpath.PERIOD)


def test_input_clock_complement():
    time, value = waveform(stimulus.clock_pwl(0.32, False, 5e-9))
    time_n, value_n = waveform(stimulus.clock_pwl(0.32, True, 5e-9))
    assert np.allclose(time, time_n)
    assert np.allclose(value + value_n, 0.7)


def test_data_lines_carry_their_bits():
    bits = [1, 0, 0, 1, 1, 0]
    time, value = waveform(tree.data_pwl(bits, 1e-9))
    instants = 1e-9 + tree.WORD * (np.arange(len(bits) - 1) - 0.5)
    assert list(measure.sample_at(time, value, instants, 0.35)) == bits[:-1]
    assert value[-1] == pytest.approx(0.7 * bits[-1])


def test_first_edge_after_release():
    edge = tree.first_edge_after(1.05e-9)
    assert edge > 1.05e-9
    assert edge - 1.05e-9 < tree.PERIOD
    assert (edge - tree.FIRST_CK8 - tree.EDGE / 2) / tree.PERIOD == pytest.approx(8)


def test_clockpath_runs_19_ns_after_release():
    assert clockpath.STOP - clockpath.RELEASE == pytest.approx(19e-9)


def test_clockpath_release_keeps_its_clock_phase():
    phase = (clockpath.RELEASE - stimulus.FIRST_EDGE) / clockpath.PERIOD
    assert phase - math.floor(phase) == pytest.approx(0.2)


def test_clockpath_saves_what_it_writes(signoff_files):
    text = clockpath.deck(0.32)
    saved = re.search(r"^\.save (.*)$", text, re.MULTILINE).group(1).split()
    written = re.search(r"^write clockpath\.raw (.*)$", text, re.MULTILINE).group(1).split()
    assert saved == written == [f"v({name})" for name in clockpath.CLOCKS]
    assert f".option {spice.SOLVER}" in text


def test_tree_launch_setting(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LAUNCH_PS", raising=False)
    assert tree.launch_setting() == tree.LAUNCH

    monkeypatch.setenv("SIGNOFF_LAUNCH_PS", "110.0")
    assert tree.launch_setting() == pytest.approx(110e-12)

    for text in ("0", "500", "-20"):
        monkeypatch.setenv("SIGNOFF_LAUNCH_PS", text)
        with pytest.raises(ValueError):
            tree.launch_setting()
