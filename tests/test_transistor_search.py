import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import transistor_search as search  # noqa: E402

VDD = 0.7


def test_stand_in_takes_clear_decisions_from_the_settled_difference(tmp_path):
    stand_in = search.StandIn(VDD, 0.42, folder=tmp_path)
    stand_in.means = {40: (0.36, 0.34), 20: (0.34, 0.36)}
    stand_in.trimmed = True
    assert stand_in(40, 0, False) is True
    assert stand_in(20, 0, False) is False
    assert [step["strobed"] for step in stand_in.trace] == [False, False]


def test_filter_start_with_and_without_the_short():
    ripple = {"midp": 1e-3, "midn": -1e-3}
    open_filter = search.filter_start((0.30, 0.38), ripple, False)
    assert open_filter["xsense.xfilter.midp"] == pytest.approx(0.301)
    assert open_filter["xsense.fn"] == pytest.approx(0.38)
    shorted = search.filter_start((0.30, 0.38), {}, True)
    assert shorted["xsense.fp"] == shorted["xsense.fn"] == pytest.approx(0.34)
    assert shorted["xsense.xfilter.midp"] == pytest.approx(0.32)
    assert shorted["xsense.xfilter.midn"] == pytest.approx(0.36)


def test_ripple_offset_at_an_instant_with_drift():
    period = search.CK8
    t = np.linspace(0, 4 * period, 40001)
    values = 0.3 + 1e6 * t + 5e-3 * np.sin(2 * np.pi * t / period + 0.7)
    instant = 3 * period
    assert search.ripple(t, values, instant) == pytest.approx(5e-3 * np.sin(0.7), abs=2e-5)


def test_search_deck_strobes_the_comparator(signoff_files):
    deck = search.search_deck(VDD, 0.42, 40, -3, False, 1e-9, [0.05e-9, 0.25e-9], {}, snapshot={"ck8": 0.3})
    strobe = [line for line in deck.splitlines() if line.startswith("vstrobe ")]
    assert len(strobe) == 1 and "pwl(" in strobe[0] and "2.500000e-10" in strobe[0]
    assert "vtrim4 trim4_src 0 0.7" in deck


class RecordingSession:
    def __init__(self):
        self.commands = []
        self.reads = []

    def command(self, line):
        self.commands.append(line)

    def run_to(self, when):
        pass

    def measure(self, line):
        when = float(line.split("at=")[1])
        self.reads.append((line.split()[2], when))
        return VDD if "decision" in line else 0.0

    def close(self):
        pass


def test_a_trim_change_lets_the_next_strobe_pass(tmp_path):
    stand_in = search.StandIn(VDD, 0.42, folder=tmp_path)
    stand_in.means = {40: (0.3501, 0.3499)}
    session = RecordingSession()
    stand_in.open = lambda code, trim, cal_short: session
    stand_in(40, 0, False)
    stand_in.decided.clear()
    stand_in(40, 0, False)
    stand_in.decided.clear()
    stand_in(40, 5, False)
    reads = [when for name, when in session.reads if name == "decision"]
    strobes = [stand_in.strobe_time(index) + search.DECISION_DELAY for index in (1, 2, 4)]
    assert reads == pytest.approx(strobes)
    assert sum("alter vtrim" in line for line in session.commands) == 5
