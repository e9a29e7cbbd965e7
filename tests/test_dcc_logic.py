import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import dcc
from tx16 import built

MV = 1e-3


@pytest.fixture(scope="module")
def binary():
    return built.dcc()


@pytest.fixture
def logic(binary, tmp_path):
    return dcc.Logic(binary, tmp_path)


class Line:
    """ck8 duty error lsb % a code from zero at centre, plus the input error; the detector reads volts_per_pct of it."""

    extrapolated = ()

    def __init__(self, centre, lsb=0.4, volts_per_pct=12.5 * MV, duties=None):
        self.centre, self.lsb, self.volts_per_pct = centre, lsb, volts_per_pct
        self.duties = duties or {}

    def linear(self, error, code):
        return self.lsb * (code - self.centre) + error

    def difference(self, error, code):
        return self.volts_per_pct * self.linear(error, code)

    def duty(self, error, code):
        return self.duties.get(code, self.linear(error, code))


def comparator(offset=0.0, step=2.6 * MV, short_ratio=0.0, strobes=None):
    """An ideal comparator with an offset, a trim step and the share of the difference that the short passes."""
    def strobe(difference, trim, cal_short):
        if strobes is not None:
            strobes.append((difference, trim, cal_short))
        seen = short_ratio * difference if cal_short else difference
        return seen + offset + trim * step > 0
    return strobe


def run(logic, transfer, strobe, error=0.0):
    return dcc.logic_run(logic, transfer, dcc.Decisions(strobe), error)


# known answers from the logic

@pytest.mark.parametrize("centre, pair", [(40.3, {40, 41}), (20.6, {20, 21}), (51.8, {51, 52})])
def test_a_line_settles_on_the_pair_around_its_middle(logic, centre, pair):
    found = run(logic, Line(centre), comparator(step=0.1 * MV))
    assert not found.flagged
    assert set(found.codes[-4:]) == pair
    assert found.turns() >= 2


@pytest.mark.parametrize("error, centre", [(4.0, 50.3), (-4.0, 30.3)])
def test_the_input_error_moves_the_pair(logic, error, centre):
    # 4 % of input error is 10 codes of 0.4 %
    found = run(logic, Line(centre), comparator(step=0.1 * MV), error)
    assert set(found.codes[-4:]) == {40, 41}


@pytest.mark.parametrize("centre, end", [(62.2, dcc.WINDOW[1]), (2.5, dcc.WINDOW[0])])
def test_a_middle_outside_the_window_ends_at_its_end_with_the_flag(logic, centre, end):
    found = run(logic, Line(centre), comparator(step=0.1 * MV))
    assert found.codes == (end,)
    assert found.flags == (1, 0, 0, 0)


@pytest.mark.parametrize("offset, trim", [(-7.9 * MV, 4), (5.5 * MV, -2), (-15.4 * MV, 6), (0.5 * MV, 0)])
def test_an_offset_is_trimmed_to_the_trim_it_implies(logic, offset, trim):
    found = run(logic, Line(32.4), comparator(offset))
    assert (found.first_trim, found.trim) == (trim, trim)
    assert not found.flagged


def test_an_offset_past_the_trim_range_sets_the_flag(logic):
    found = run(logic, Line(32.4), comparator(-45 * MV))
    assert found.trim == 15
    assert found.flags[1] == 1


def test_the_second_trim_removes_what_the_short_passed_at_code_32(logic):
    # at code 32 the line is 20 codes low, -100 mV, of which the short passes -10 mV: four steps of trim
    found = run(logic, Line(52.0), comparator(short_ratio=0.1))
    assert (found.first_trim, found.trim) == (4, 1)
    assert set(found.codes[-4:]) == {51, 52}


# residual from the codes applied

@pytest.mark.parametrize("low, high", [(0.3, -0.45), (-0.45, 0.3)])
def test_residual_is_the_worst_code_the_logic_applied(logic, low, high):
    transfer = Line(40.5, duties={40: low, 41: high})
    found = run(logic, transfer, comparator(step=0.1 * MV))
    assert set(found.codes) == {40, 41}
    assert dcc.run_residual(transfer, 0.0, found) == pytest.approx(0.45)


def test_residual_follows_the_input_error(logic):
    transfer = Line(40.5)
    found = run(logic, transfer, comparator(step=0.1 * MV), -2.0)
    # 2 % low is five codes up, 45 and 46 at -0.2 and +0.2 %
    assert set(found.codes) == {45, 46}
    assert dcc.run_residual(transfer, -2.0, found) == pytest.approx(0.2)


def test_a_flagged_run_keeps_its_residual_at_the_window_end(logic):
    # the middle 4 codes of 0.4 % past the window's top end
    transfer = Line(dcc.WINDOW[1] + 4.0)
    found = run(logic, transfer, comparator(step=0.1 * MV))
    assert found.codes == (dcc.WINDOW[1],)
    assert dcc.run_residual(transfer, 0.0, found) == pytest.approx(1.6)


# decisions answered from those strobed

def test_decisions_strobe_only_where_monotonicity_leaves_them_open():
    strobes = []
    decisions = dcc.Decisions(comparator(strobes=strobes))
    assert decisions(2 * MV, 0, False) is True
    assert decisions(3 * MV, 0, False) is True
    assert decisions(-1 * MV, 0, False) is False
    assert decisions(-2 * MV, 0, False) is False
    assert decisions(0.5 * MV, 0, False) is True
    assert decisions(0.5 * MV, 1, False) is True
    assert decisions(0.5 * MV, 0, True) is False
    assert [strobe[0] for strobe in strobes] == pytest.approx([2 * MV, -1 * MV, 0.5 * MV, 0.5 * MV, 0.5 * MV])


def test_decisions_table_holds_only_decided_codes():
    decisions = dcc.Decisions(comparator())
    decisions(1 * MV, 0, False)
    decisions(-1 * MV, 0, False)
    table = decisions.table(lambda code: (code - 40) * MV, codes=range(38, 43))
    assert table == {(38, 0, 0): False, (39, 0, 0): False, (41, 0, 0): True, (42, 0, 0): True}


@pytest.mark.parametrize("first, second", [((1 * MV, True), (2 * MV, False)), ((2 * MV, False), (1 * MV, True))])
def test_a_contradicting_decision_fails(first, second):
    decisions = dcc.Decisions(comparator())
    decisions.record(first[0], 3, False, first[1])
    decisions.record(1.5 * MV, 2, False, False)
    with pytest.raises(dcc.Contradiction):
        decisions.record(second[0], 3, False, second[1])


# the table protocol

LOCKED = ["lock 900 40 1 2", "code 900 40", "code 1200 41", "code 1500 40", "flags 0 0 0 0",
          "end 640 5000", "- bench/dcc_tb.sv:150: Verilog $finish"]


def test_output_reads_a_finished_run():
    outcome = dcc.logic_output("\n".join(LOCKED), 640)
    assert outcome == ("end", (40, 41, 40), 1, 2, (0, 0, 0, 0))


def test_output_reads_a_query():
    assert dcc.logic_output("query 32 -1 1\n- bench/dcc_tb.sv:90: Verilog $finish\n", 640) == ("query", (32, -1, 1))
    assert dcc.logic_output("\n".join(LOCKED[:3] + ["query 41 2 0"]), 640) == ("query", (41, 2, 0))


@pytest.mark.parametrize("index", [0, 1, 4, 5])
def test_output_with_a_missing_line_fails(index):
    lines = LOCKED[:index] + LOCKED[index + 1:]
    with pytest.raises(dcc.LogicError):
        dcc.logic_output("\n".join(lines), 640)


@pytest.mark.parametrize("index, garbled", [(0, "lock 900 40 1"), (1, "code 900"), (2, "code 1200 x41"),
                                            (4, "flags 0 0 2 0"), (5, "end 640"), (5, "end 639 5000"),
                                            (1, "code 900 41"), (2, "code 800 41"), (0, "lock 900 40 16 2"),
                                            (4, "Flags 0 0 0 0")])
def test_output_with_a_garbled_line_fails(index, garbled):
    lines = list(LOCKED)
    lines[index] = garbled
    with pytest.raises(dcc.LogicError):
        dcc.logic_output("\n".join(lines), 640)


@pytest.mark.parametrize("text", ["", "query 32 -1 1\nquery 32 0 1", "query 64 0 1", "query 32 -16 1",
                                  "\n".join(LOCKED[:-1] + ["query 40 2 0"]), "lock 900 40 1 2\nstray"])
def test_output_with_a_misplaced_or_broken_query_fails(text):
    with pytest.raises(dcc.LogicError):
        dcc.logic_output(text, 640)


def test_a_garbled_table_stops_the_bench(logic):
    with pytest.raises(dcc.LogicError, match="exited"):
        logic.simulate({(32, -1, 1): True, (32, 40, 1): False})


def test_the_bench_reads_every_entry_of_its_table(logic):
    assert logic.simulate({}) == ("query", (32, -1, 1))
    assert logic.simulate({(32, -1, 1): True}) == ("query", (32, -9, 1))
    assert logic.simulate({(32, -1, 1): False}) == ("query", (32, 7, 1))


def test_a_query_for_an_entry_the_table_holds_fails(logic, monkeypatch):
    monkeypatch.setattr(logic, "simulate", lambda table: ("query", (32, -1, 1)))
    with pytest.raises(dcc.LogicError, match="holds"):
        logic.run(lambda code, trim, cal_short: True)


def test_reruns_past_the_limit_fail(binary, tmp_path):
    with pytest.raises(dcc.LogicError, match="more than 5"):
        dcc.Logic(binary, tmp_path, reruns=5).run(lambda code, trim, cal_short: code < 40 if not cal_short else trim > 0)


def test_reruns_are_counted(logic):
    found = run(logic, Line(40.3), comparator(step=0.1 * MV))
    assert found.reruns + 1 == logic.runs
    assert logic.cpu > 0


# figures of a seed's runs

def test_turns_counts_each_change_of_direction():
    assert dcc.Run((39, 40, 41, 40, 41), 0, 0, (0, 0, 0, 0), 640, 0).turns() == 2
    assert dcc.Run((44, 43, 42, 41), 0, 0, (0, 0, 0, 0), 640, 0).turns() == 0
    assert dcc.Run((56,), 0, 0, (1, 0, 0, 0), 640, 0).turns() == 0


def test_a_run_that_never_turns_fails_unless_flagged():
    transfer = Line(40.0)
    decisions = dcc.Decisions(comparator())
    decisions.record(0.0, 0, False, True)
    walking = dcc.Run((44, 43, 42, 41), 0, 0, (0, 0, 0, 0), 640, 0)
    with pytest.raises(dcc.LogicError, match="turn round"):
        dcc.edge_figures(transfer, {0.0: walking}, decisions)
    ended = dcc.Run((56, 55, 56), 0, 0, (1, 0, 0, 0), 640, 0)
    figures = dcc.edge_figures(transfer, {0.0: ended}, decisions)
    assert figures[6] == 1


def test_detector_error_at_the_middle_of_the_flip_bracket():
    # the line crosses zero at 40.25; strobes bracket the flip between -0.5 and +1.5 mV, whose middle
    # +0.5 mV is 0.04 % of duty above zero
    transfer = Line(40.25)
    decisions = dcc.Decisions(comparator())
    decisions.record(-0.5 * MV, 2, False, False)
    decisions.record(1.5 * MV, 2, False, True)
    found = dcc.Run((39, 40, 41, 40, 41), 0, 2, (0, 0, 0, 0), 640, 0)
    assert dcc.detector_error(transfer, 0.0, found, decisions) == pytest.approx(0.04)
    assert dcc.detector_error(transfer, 0.0, dataclasses.replace(found, codes=(40, 41)), decisions) is None


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_edge_figures_take_the_worst_run_in_either_order(first, second):
    transfer = Line(40.5, duties={40: first, 41: -0.1, 45: second, 46: 0.1})
    decisions = dcc.Decisions(comparator())
    decisions.record(0.0, 0, False, True)
    runs = {0.0: dcc.Run((40, 41, 40, 41), 0, 0, (0, 0, 0, 0), 640, 0),
            -2.0: dcc.Run((45, 46, 45, 46), 0, 0, (0, 0, 0, 0), 640, 0)}
    worst = dcc.edge_figures(transfer, runs, decisions)[0]
    assert worst["residual"] == pytest.approx(0.5)
    assert worst["error"] == (-2.0 if second == -0.5 else 0.0)


def test_expected_levels_are_code_32_and_the_low_code_around_zero_shorted_and_every_code_open():
    levels = [(code - 40.5) * MV for code in range(dcc.WINDOW[0], dcc.WINDOW[1] + 1)]
    expected = dcc.expected_levels(levels)
    assert expected[True] == pytest.approx((-8.5 * MV, -0.5 * MV))
    assert expected[False] == pytest.approx(levels)


def decided(bounds):
    decisions = dcc.Decisions(comparator())
    decisions.bounds = dict(bounds)
    return decisions


def test_next_run_is_the_first_before_any_strobe():
    expected = {("a",): {True: (0.0, 0.0), False: (0.0, 0.0)}, ("b",): {True: (0.0, 0.0), False: (0.0, 0.0)}}
    assert dcc.next_run([("b",), ("a",)], expected, decided({})) == ("b",)


@pytest.mark.parametrize("bounds, chosen", [((-np.inf, 5 * MV), "lowest"), ((-5 * MV, np.inf), "highest"),
                                             ((-5 * MV, 5 * MV), "middle")])
def test_next_run_reaches_past_a_one_sided_bound_and_halves_a_bracket(bounds, chosen):
    levels = {"lowest": -4 * MV, "low": -1 * MV, "middle": 0.5 * MV, "high": 2 * MV, "highest": 4 * MV}
    expected = {name: {True: (9.0, 9.0), False: (level, level)} for name, level in levels.items()}
    pending = ["low", "highest", "middle", "lowest", "high"]
    assert dcc.next_run(pending, expected, decided({(0, False): bounds})) == chosen


def test_next_run_serves_the_trim_with_most_left_open():
    expected = {"shorted": {True: (0.5 * MV, 0.6 * MV), False: (9.0, 9.0)},
                "open": {True: (9.0, 9.0), False: (0.1 * MV, 0.2 * MV)},
                "also_open": {True: (9.0, 9.0), False: (0.3 * MV, 0.4 * MV)}}
    bounds = {(2, True): (0.0, 1 * MV), (2, False): (0.0, 1 * MV)}
    assert dcc.next_run(["shorted", "open", "also_open"], expected, decided(bounds)) in ("open", "also_open")
    bounds[(2, False)] = (0.45 * MV, 1 * MV)
    assert dcc.next_run(["shorted", "open", "also_open"], expected, decided(bounds)) == "shorted"


def test_runs_start_low_then_at_both_ends_of_code_32(monkeypatch):
    order = []

    def logic_run(logic, transfer, decisions, error):
        order.append((error, transfer.centre))
        return dcc.Run((40, 41, 40, 41), 0, 0, (0, 0, 0, 0), 640, 0)

    monkeypatch.setattr(dcc, "logic_run", logic_run)
    # the higher the centre, the lower the difference at code 32
    transfers = {10e-12: Line(40.3), 15e-12: Line(40.8), 25e-12: Line(41.3)}
    runs = dcc.logic_runs(None, transfers, dcc.Decisions(comparator()), [1.0, -2.0, 0.0, 2.0])
    assert order[:3] == [(-2.0, 40.3), (2.0, 40.3), (-2.0, 41.3)]
    assert sorted(order) == sorted((error, line.centre) for error in (-2.0, 0.0, 1.0, 2.0) for line in transfers.values())
    assert sorted(runs[25e-12]) == [-2.0, 0.0, 1.0, 2.0]
