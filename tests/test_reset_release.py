import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import reset_release
from tx16 import measure, spice

PERIOD = 125e-12
STAGE = 40e-12
CK8 = 0.1e-9 + PERIOD * np.arange(80)
ORIGIN = 0.5e-9


def ripple(start_edge, stages=4, miss=None):
    """Rising edges of a divide-by-two chain started by ck8 edge start_edge, STAGE per stage.

    With miss, that stage lets its parent's first edge pass and divides from the second.
    """
    parent = CK8[start_edge:]
    chain = []
    for stage in range(stages):
        first = 1 if stage == miss else 0
        edges = parent[first::2] + STAGE
        chain.append(edges)
        parent = edges
    return chain


# phases of the divided clocks

def test_phases_count_ck8_edges_from_the_origin():
    phases = measure.chain_phases(CK8, ripple(7), ORIGIN, 0.6e-9)
    assert [count for count, _ in phases] == [4, 4, 4, 4]
    assert [delay for _, delay in phases] == pytest.approx([40e-12, 80e-12, 120e-12, 160e-12])


def test_ck500_past_one_period_stays_on_its_edge():
    _, _, _, (count, delay) = measure.chain_phases(CK8, ripple(7), ORIGIN, 0.6e-9)
    assert count == 4
    assert delay > PERIOD


def test_stage_that_lets_an_edge_pass_moves_two_periods():
    phases = measure.chain_phases(CK8, ripple(7, miss=1), ORIGIN, 0.6e-9)
    assert [count for count, _ in phases] == [4, 6, 6, 6]


def test_origin_on_an_edge_counts_that_edge():
    phases = measure.chain_phases(CK8, ripple(7), CK8[3], 0.6e-9)
    assert phases[0][0] == 4


def test_edges_before_start_are_not_counted():
    chain = ripple(7)
    chain[0] = np.concatenate(([CK8[2] + STAGE], chain[0]))
    assert measure.chain_phases(CK8, chain, ORIGIN, 0.6e-9)[0][0] == 4


def test_clock_without_edge_after_start_fails():
    chain = ripple(7)
    chain[2] = chain[2][chain[2] < 0.6e-9]
    with pytest.raises(ValueError, match="clock 2"):
        measure.chain_phases(CK8, chain, ORIGIN, 0.6e-9)


def test_clock_ahead_of_its_parent_fails():
    chain = ripple(7)
    chain[1] = np.concatenate(([chain[0][0] - 10e-12], chain[1]))
    with pytest.raises(ValueError, match="before its parent"):
        measure.chain_phases(CK8, chain, ORIGIN, 0.6e-9)


@pytest.mark.parametrize("chain, origin", [([], ORIGIN), (ripple(7), 0.05e-9),
                                           ([[np.nan]], ORIGIN)])
def test_phases_of_garbled_input_fail(chain, origin):
    with pytest.raises(ValueError):
        measure.chain_phases(CK8, chain, origin, 0.6e-9)


# shift against the first release

def test_whole_period_shift_holds():
    first = measure.chain_phases(CK8, ripple(7), ORIGIN, 0.6e-9)
    later = measure.chain_phases(CK8, ripple(8), ORIGIN, 0.6e-9)
    assert measure.chain_shift(later, first, 12.5e-12) == (1, True)
    assert measure.chain_shift(first, later, 12.5e-12) == (-1, True)


def test_stage_moved_apart_does_not_hold():
    first = measure.chain_phases(CK8, ripple(7), ORIGIN, 0.6e-9)
    later = measure.chain_phases(CK8, ripple(7, miss=2), ORIGIN, 0.6e-9)
    assert measure.chain_shift(later, first, 12.5e-12) == (0, False)


def test_late_first_edge_does_not_hold():
    first = measure.chain_phases(CK8, ripple(7), ORIGIN, 0.6e-9)
    later = [(count, delay + 20e-12) for count, delay in first]
    assert measure.chain_shift(later, first, 12.5e-12) == (0, False)
    assert measure.chain_shift(later, first, 25e-12) == (0, True)


@pytest.mark.parametrize("phases", [[], [(4, 40e-12)], [(4.5, 40e-12)] * 4, [(4, np.nan)] * 4,
                                    [(4,)] * 4])
def test_shift_of_garbled_phases_fails(phases):
    first = measure.chain_phases(CK8, ripple(7), ORIGIN, 0.6e-9)
    with pytest.raises(ValueError):
        measure.chain_shift(phases, first, 12.5e-12)


# the bench's sweep and d8

def test_releases_span_one_period_in_steps_under_10_ps():
    releases = np.array(reset_release.RELEASES)
    assert np.all(np.diff(releases) <= 10e-12)
    assert releases[-1] - releases[0] == pytest.approx(PERIOD)


def test_ck1_edges_start_at_a_falling_edge():
    time = np.linspace(0, 4e-9, 4001)
    ck1 = 0.7 * ((time // 0.5e-9) % 2 == 1)
    edges = reset_release.ck1_edges({"time": time, "v(ck1)": ck1}, 0.7, 0.2e-9)
    assert edges[0] == pytest.approx(1.0e-9, abs=1e-12)
    assert np.diff(edges) == pytest.approx(0.5e-9)


def test_ck1_with_a_missing_edge_fails():
    time = np.linspace(0, 4e-9, 4001)
    ck1 = 0.7 * ((time // 0.5e-9) % 2 == 1)
    ck1[(time > 1.4e-9) & (time < 2.1e-9)] = 0
    with pytest.raises(ValueError, match="500 ps"):
        reset_release.ck1_edges({"time": time, "v(ck1)": ck1}, 0.7, 0.2e-9)


def test_d8_carries_each_slot_from_its_launch():
    line = measure.prbs7(8 * 6)
    launches = 1e-9 + 0.5e-9 * np.arange(6) + 3e-12
    lines = reset_release.data_sources(0.7, line, launches)
    for lane in (0, 5):
        text = lines[2 * lane].split("pwl(")[1].rstrip(")").split()
        time = np.array([float(value) for value in text[0::2]] + [5e-9])
        level = np.array([float(value) for value in text[1::2]] + [float(text[-1])])
        sampled = measure.sample_at(time, level, launches + 0.25e-9, 0.35)
        assert list(sampled) == list(line[lane::8][:6])


def point(start_edge, late=0.0, miss=None):
    chain = ripple(start_edge, miss=miss)
    first = measure.chain_phases(CK8, chain, ORIGIN, 0.6e-9)
    second = measure.chain_phases(CK8, [edges[1:] for edges in chain], ORIGIN, 0.6e-9)
    return {"phases": [(count, delay + late) for count, delay in first], "second": second}


def test_judge_tells_late_first_edges_from_a_moved_chain():
    points = [point(7), point(8), point(7, late=20e-12), point(7, miss=1)]
    reset_release.judge(points)
    assert [entry["shift"] for entry in points] == [0, 1, 0, 0]
    assert [entry["held"] for entry in points] == [True, True, False, False]
    assert [entry["second_held"] for entry in points] == [True, True, True, False]
    assert points[2]["moved_ps"] == pytest.approx(20)


def test_deck_saves_what_it_writes(signoff_files):
    text = reset_release.deck(0.7, 0.5e-9, reset_release.STOP)
    saved = re.search(r"^\.save (.*)$", text, re.MULTILINE).group(1).split()
    written = re.search(r"^write reset_release\.raw (.*)$", text, re.MULTILINE).group(1).split()
    assert saved == written == [f"v({name})" for name in reset_release.PROBES]
    assert f".option {spice.SOLVER}" in text
