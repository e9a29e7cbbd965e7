import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("finalstage_bench", ROOT / "bench" / "finalstage.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UI = 62.5e-12


def test_score_counts_errors_and_separates_swapped_order():
    line = np.array([0, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1], dtype=np.int8)
    assert bench.score(line[2:10], line, 2) == (0, 0)

    swapped = bench.swapped(line)
    errors, misordered = bench.score(swapped[2:10], line, 2)
    assert errors == 4
    assert misordered == 4

    flipped = line[2:10].copy()
    flipped[3] ^= 1
    assert bench.score(flipped, line, 2) == (1, 0)


def test_swapped_exchanges_each_odd_even_pair():
    assert list(bench.swapped(np.array([1, 0, 0, 0, 1, 1]))) == [0, 1, 0, 0, 1, 1]


def test_common_delays_keep_phase_and_one_latency():
    centres = [50e-12, 52e-12, 50e-12 + 2 * UI]
    reference, delays = bench.common_delays(centres, UI)
    assert reference == pytest.approx(52e-12)
    assert delays == pytest.approx([50e-12, 52e-12, 50e-12])

    reference, delays = bench.common_delays(centres[::-1], UI)
    assert delays == pytest.approx([50e-12, 52e-12, 50e-12][::-1])


def test_a_stream_two_ui_late_is_caught():
    line = bench.measure.prbs7(40)
    late = line[2:34]
    errors, _ = bench.score(late, line, 0)
    assert errors > 8


@pytest.mark.parametrize("decided, first_bit", [([], 0), ([0, 1], -1), ([0, 1, 0], 10)])
def test_score_rejects_decisions_outside_the_line(decided, first_bit):
    with pytest.raises(ValueError):
        bench.score(np.array(decided, dtype=np.int8), np.zeros(12, dtype=np.int8), first_bit)


def test_common_delays_reject_missing_centres():
    with pytest.raises(ValueError):
        bench.common_delays([], UI)
    with pytest.raises(ValueError):
        bench.common_delays([50e-12, float("nan")], UI)
