import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import transistor_search as search  # noqa: E402

VDD = 0.7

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
    assert search.trim_search(fake, 32) == threshold
    assert 4 <= len(fake.calls) <= 5


@pytest.mark.parametrize("centre", [0.2, 12.6, 31.5, 40.3, 55.8, 62.9])
def test_dcc_search_ends_on_last_code_called_low(centre):
    fake = Fake(0, centre)
    assert search.dcc_search(fake, 0) == int(np.floor(centre))


def test_dcc_search_at_the_ends_of_the_range():
    assert search.dcc_search(Fake(0, -3.0), 0) == 0
    assert search.dcc_search(Fake(0, 70.0), 0) == 63


@pytest.mark.parametrize("centre, picked", [(50.3, 50), (50.7, 51), (20.45, 20), (20.55, 21), (63.4, 63)])
def test_search_order_and_final_pick(centre, picked):
    fake = Fake(-2, centre)
    code, trim, bracket = search.search(fake)
    assert (code, trim, bracket) == (picked, -2, min(int(np.floor(centre)), 63))
    phases = [call[0] for call in fake.calls]
    assert phases == ["trim"] * 5 + ["dcc"] * 6 + ["trim again"] * 5 + ["dcc again"] * 3
    first = [call[1] for call in fake.calls if call[0] == "dcc"]
    trim_code = {call[1] for call in fake.calls if call[0] == "trim again"}
    assert trim_code == {search.dcc_search(Fake(-2, centre), -2)}
    assert {call[1] for call in fake.calls if call[0] == "trim"} == {32}
    assert first[0] == 32
    again = [call[1] for call in fake.calls if call[0] == "dcc again"]
    assert all(code >> 3 == again[0] >> 3 for code in again)
    assert all(call[3] == (call[0].startswith("trim")) for call in fake.calls)
    assert fake.ends == [-2, -2]


@pytest.mark.parametrize("source_duty, centre", [(0.42, 51.4), (0.58, 13.6)])
def test_search_follows_either_input_duty(source_duty, centre):
    fake = Fake(1, centre)
    code, trim, _ = search.search(fake)
    assert code == round(centre) and trim == 1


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
