import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import dcc
from tx16 import spice

PERIOD = 125e-12
CELLS = """.subckt ckbuf_dcc a b vdd vss
Nin_p x a t vss nmos_lvt l=20n nfin=16
Nunit_therm[7] u7 vb vss vss nmos_lvt l=20n nfin=4
.ends ckbuf_dcc
.subckt strongarm a b vdd vss
Ninp d a t vss nmos_lvt l=20n nfin=4
Rload d vdd 1k
.ends strongarm
.subckt div2 a b vdd vss
Nd q a vss vss nmos_lvt l=20n nfin=4
.ends div2
"""


# mismatch

def test_mismatch_sigma_is_avt_over_root_fins():
    text, counts = dcc.mismatched(CELLS, ["ckbuf_dcc", "strongarm"], 25, lambda: 1.0)
    assert counts == {"ckbuf_dcc": 2, "strongarm": 1}
    lines = text.splitlines()
    assert lines[1].endswith("delvtrand=6.250000e-03")
    assert lines[2].endswith("delvtrand=1.250000e-02")
    assert lines[5].endswith("delvtrand=1.250000e-02")
    assert "delvtrand" not in lines[6] and "delvtrand" not in lines[9]


def test_mismatch_counts_the_fins_of_a_multiplied_device():
    text, _ = dcc.mismatched(CELLS.replace("nfin=16", "nfin=4 m=4"), ["ckbuf_dcc"], 25, lambda: 1.0)
    assert text.splitlines()[1].endswith("delvtrand=6.250000e-03")


def test_mismatch_follows_the_draws_in_netlist_order():
    draws = iter([1.0, -2.0, 0.5])
    text, _ = dcc.mismatched(CELLS, ["ckbuf_dcc", "strongarm"], 20, lambda: next(draws))
    values = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand" in line]
    assert values == pytest.approx([5e-3, -20e-3, 5e-3])


def test_mismatch_needs_fins_and_the_named_cells():
    with pytest.raises(ValueError):
        dcc.mismatched(CELLS.replace("nfin=16", ""), ["ckbuf_dcc"], 25, lambda: 0.0)
    with pytest.raises(ValueError):
        dcc.mismatched(CELLS, ["ckbuf_dcc", "duty_filter"], 25, lambda: 0.0)
    with pytest.raises(ValueError):
        dcc.mismatched(CELLS, ["ckbuf_dcc"], 0, lambda: 0.0)


# DAC units

def unit_cell(vector):
    lines = [".subckt ckbuf_dcc a vdd vss"]
    for kind, index in dcc.THERM_UNITS + dcc.BIN_UNITS:
        name = f"Nunit_{kind}[{index}]" if vector else f"Nunit_{kind}{index}"
        lines.append(f"{name} d g vss vss nmos_lvt nfin=8")
    lines.append("Nsteer_therm1 d g s vss nmos_lvt nfin=8")
    return "\n".join(lines + [".ends ckbuf_dcc"])


@pytest.mark.parametrize("vector", [True, False])
def test_unit_devices_in_both_namings(vector):
    units = dcc.unit_devices(unit_cell(vector))
    assert units[("therm", 7)] == ("nunit_therm[7]" if vector else "nunit_therm7")
    assert units[("bin", 0)] == ("nunit_bin[0]" if vector else "nunit_bin0")
    assert len(units) == 10


def test_input_pair_is_found_on_the_dac_load_nodes():
    cell = """.subckt ckbuf_dcc ck8_p ck8_n dcc0 vdd vss
Nrx_p rx_p ck8_p vdd vdd pmos_lvt nfin=4
Nin_p shape_n rx_p tail vss nmos_lvt nfin=32
Nin_n shape_p rx_n tail vss nmos_lvt nfin=32
Ncap_n shape_n vss shape_n vss nmos_lvt nfin=8
Ntail tail vb vss vss nmos_lvt nfin=60
Nunit_therm[1] unit1 vb vss vss nmos_lvt nfin=32
Nsteer_therm1 shape_n on1 unit1 vss nmos_lvt nfin=8
Nsteer_therm_b1 shape_p off1 unit1 vss nmos_lvt nfin=8
Nlim_p lim_n shape_p tail2 vss nmos_lvt nfin=24
.ends ckbuf_dcc"""
    assert dcc.input_pair(cell) == ["nin_p", "nin_n"]
    with pytest.raises(ValueError):
        dcc.input_pair(cell.replace("Nsteer_therm_b1 shape_p", "Nsteer_therm_b1 shape_n"))
    with pytest.raises(ValueError):
        dcc.input_pair(cell.replace("Nin_n shape_p", "Nin_n other"))


def test_unit_devices_needs_every_unit():
    with pytest.raises(ValueError):
        dcc.unit_devices(unit_cell(False).replace("Nunit_bin2", "Nspare"))


def weights(therm=8.0, binary=(1.0, 2.0, 4.0)):
    result = {key: (therm, therm) for key in dcc.THERM_UNITS}
    result.update({("bin", index): (value, value) for index, value in enumerate(binary)})
    return result


def test_dac_current_of_a_segmented_code():
    assert dcc.dac_current(32, weights()) == pytest.approx(0.0 + 1.0)
    assert dcc.dac_current(0, weights()) == pytest.approx(-63.0)
    assert dcc.dac_current(63, weights()) == pytest.approx(63.0)
    assert dcc.dac_current(41, weights()) == pytest.approx(8 * 5 - 8 * 2 + 1 - 2 - 4)


def test_dac_current_takes_the_on_and_off_currents_apart():
    split = {key: (value[0], 2 * value[1]) for key, value in weights().items()}
    assert dcc.dac_current(0, split) == pytest.approx(-126.0)
    assert dcc.dac_current(8, split) == pytest.approx(8 - 6 * 16 - 14)


def test_show_currents_reads_every_unit():
    log = """     device     n.xbuf.nunit_bin0
      model              nmos_lvt
        ids           2.77e-06
     device     n.xbuf.nunit_therm[1]   n.xbuf.nunit_bin1
        ids           2.2e-05        5.5e-06
"""
    currents = dcc.show_currents(log, ["nunit_bin0", "nunit_therm[1]", "nunit_bin1"])
    assert currents == {"nunit_bin0": 2.77e-06, "nunit_therm[1]": 2.2e-05, "nunit_bin1": 5.5e-06}


def test_show_currents_fails_on_missing_or_garbled_values():
    log = "     device     n.xbuf.nunit_bin0\n        ids           ?????????\n"
    with pytest.raises(spice.SimulationError):
        dcc.show_currents(log, ["nunit_bin0"])
    with pytest.raises(spice.SimulationError):
        dcc.show_currents("     device     n.xbuf.nunit_bin0\n        ids 1e-6\n", ["nunit_bin0", "nunit_bin1"])
    with pytest.raises(spice.SimulationError):
        dcc.show_currents("     device     n.xbuf.nunit_bin0\n        ids 0\n", ["nunit_bin0"])


# stepped runs

def clock_pair(duties, vdd=0.7, step=0.5e-12, start=20e-12, offset=0.0):
    times, levels = [0.0], [0.0]
    for index, duty in enumerate(duties):
        rise = start + index * PERIOD
        times += [rise - 5e-12, rise + 5e-12, rise + duty * PERIOD - 5e-12, rise + duty * PERIOD + 5e-12]
        levels += [0, 1, 1, 0]
    t = np.arange(0, start + (len(duties) + 1) * PERIOD, step)
    ck8 = np.interp(t, times, levels) * vdd
    return t, ck8 + offset, vdd - ck8


def test_segment_figures_known_duty_and_difference():
    t, ck8, ck8b = clock_pair([0.5] * 4 + [0.42] * 4 + [0.3])
    first = dcc.segment_figures(t, ck8, ck8b, 20e-12, 2, 2)
    second = dcc.segment_figures(t, ck8, ck8b, 20e-12 + 4 * PERIOD, 2, 2)
    assert first[0] == pytest.approx(0.0, abs=0.01)
    assert second[0] == pytest.approx(-8.0, abs=0.01)
    assert second[1] == pytest.approx(0.7 * (0.42 - 0.58), abs=1e-3)


def test_segment_figures_skips_the_settling_periods():
    t, ck8, ck8b = clock_pair([0.5] * 4 + [0.3, 0.6, 0.6, 0.2])
    assert dcc.segment_figures(t, ck8, ck8b, 20e-12 + 4 * PERIOD, 1, 2)[0] == pytest.approx(10.0, abs=0.01)


def test_segment_figures_of_a_stopped_clock_is_none():
    t, ck8, ck8b = clock_pair([0.5] * 4)
    assert dcc.segment_figures(t, ck8, ck8b, 20e-12, 2, 2) is not None
    stopped = t > 20e-12 + 2.5 * PERIOD
    ck8[stopped], ck8b[stopped] = 0.7, 0.0
    assert dcc.segment_figures(t, ck8, ck8b, 20e-12, 2, 2) is None



def operating_point_log(voltages):
    rows = "\n".join(f"{node:38s}{value:>12.6g}" for node, value in voltages.items())
    return f"Initial Transient Solution\n--------------------------\n\nNode  Voltage\n----  -------\n{rows}\n\n"


def test_same_point_within_the_tolerance_only():
    start = {"ck8": 0.70, "xbuf.tail": 0.12}
    assert dcc.same_point({"ck8": 0.7004, "xbuf.tail": 0.1196, "other": 0.3}, start)
    assert not dcc.same_point({"ck8": 0.7020, "xbuf.tail": 0.12}, start)
    assert not dcc.same_point({"ck8": 0.70, "xbuf.tail": 0.1180}, start)
    with pytest.raises(spice.SimulationError):
        dcc.same_point({"ck8": 0.70}, start)


def test_first_point_cuts_the_run_and_reads_its_operating_point(monkeypatch, tmp_path):
    decks = []

    def run(deck, name, folder=None, timeout=3600):
        decks.append(deck)
        return operating_point_log({"ck8": 0.7, "ck8b": 0.0})

    monkeypatch.setattr(dcc.spice, "run", run)
    deck = f".option {spice.SOLVER}\n.tran 4.0e-12 8.9500e-10 0 4.0e-12\n.end\n"
    assert dcc.first_point(deck, "stepped", tmp_path) == {"ck8": 0.7, "ck8b": 0.0}
    assert ".tran 4.0e-12 8.0000e-12\n" in decks[0] and dcc.GUIDE_SETS[0] in decks[0]
    with pytest.raises(spice.SimulationError):
        dcc.first_point(deck.replace(".tran", "* .tran"), "stepped", tmp_path)


def test_first_point_is_none_only_after_convergence_failures(monkeypatch, tmp_path):
    deck = f".option {spice.SOLVER}\n.tran 4.0e-12 8.9500e-10 0 4.0e-12\n.end\n"

    def stuck(deck, name, folder=None, timeout=3600):
        raise spice.SimulationError("stuck", "Warning: source stepping failed\nTimestep too small")

    def broken(deck, name, folder=None, timeout=3600):
        raise spice.SimulationError("broken", "Error on line 3")

    monkeypatch.setattr(dcc.spice, "run", stuck)
    assert dcc.first_point(deck, "stepped", tmp_path) is None
    monkeypatch.setattr(dcc.spice, "run", broken)
    with pytest.raises(spice.SimulationError):
        dcc.first_point(deck, "stepped", tmp_path)


@pytest.mark.parametrize("shift, fallback", [(0.0, False), (0.05, True)])
def test_code_run_from_a_start_falls_back_where_it_lands_elsewhere(monkeypatch, tmp_path, shift, fallback):
    start = {"ck8": 0.7, "xbuf.tail": 0.12}
    retried = []
    monkeypatch.setattr(dcc, "stepped_deck", lambda *args: f".option {spice.SOLVER}\n.tran 4e-12 9e-10 0 4e-12\n")
    monkeypatch.setattr(dcc.spice, "run",
                        lambda *args, **kwargs: operating_point_log({"ck8": 0.7, "xbuf.tail": 0.12 + shift}))

    def run_with_retry(deck, name, option_sets, folder=None, timeout=3600):
        retried.append(name)
        return operating_point_log(start), 2

    monkeypatch.setattr(dcc.spice, "run_with_retry", run_with_retry)
    monkeypatch.setattr(dcc.spice, "read_raw_ascii", lambda path: {"time": [0.0], "v(ck8)": [0.0], "v(ck8b)": [0.0]})
    monkeypatch.setattr(dcc, "segment_figures", lambda *args: (0.1, 0.002))
    figures, ran, point = dcc.code_run(0.7, 32, 10e-12, "", tmp_path, ["first", "second"], start)
    assert retried == (["stepped_10ps_code32"] if fallback else [])
    assert ran == ("second" if fallback else None)
    assert point == start if fallback else point["xbuf.tail"] == pytest.approx(0.12)
    assert sorted(figures) == [(32, error) for error in sorted(dcc.STEPPED_ERRORS)]


# composition

def linear_points(gain=2.0, offset=0.3, slope=1.0e-2):
    """Duty error offset + gain * current + error, difference slope * that duty error."""
    points = {}
    for code in dcc.STEPPED_CODES:
        for error in dcc.STEPPED_ERRORS:
            duty = offset + gain * dcc.dac_current(code, weights()) / 10 + error
            points[(code, error)] = (duty, slope * duty)
    return points


def test_composition_known_weights_give_a_known_transfer():
    transfer = dcc.Transfer(linear_points(), weights())
    composed = dcc.Composed(transfer, weights(therm=9.0))
    # code 40: five thermometer units on, two off, binary units all off
    current = 9.0 * 5 - 9.0 * 2 - 7.0
    assert composed.duty(-8.0, 40) == pytest.approx(0.3 + 2.0 * current / 10 - 8.0, abs=1e-9)
    assert composed.difference(4.0, 40) == pytest.approx(1e-2 * (0.3 + 2.0 * current / 10 + 4.0), abs=1e-9)
    assert 0 in composed.extrapolated and 63 in composed.extrapolated
    assert 32 not in composed.extrapolated


def test_composition_bends_with_the_transfer():
    points = {key: (value[0] + 0.01 * value[0] ** 2, value[1]) for key, value in linear_points().items()}
    composed = dcc.Composed(dcc.Transfer(points, weights()), weights())
    for code in dcc.STEPPED_CODES:
        assert composed.duty(8.0, code) == pytest.approx(points[(code, 8.0)][0], abs=1e-9)


def test_transfer_leaves_out_stopped_codes_and_needs_enough():
    points = linear_points()
    points[(63, 0.0)] = None
    transfer = dcc.Transfer(points, weights())
    assert transfer.stopped == [63]
    assert not transfer.covers(dcc.dac_current(63, weights()))
    points[(0, 8.0)] = None
    points[(16, -8.0)] = None
    with pytest.raises(ValueError):
        dcc.Transfer(points, weights())
    del points[(32, 0.0)]
    with pytest.raises(ValueError):
        dcc.Transfer(points, weights())


# figures over seeds

def record(residual, down, up, lsb=0.4, largest=0.5, reach=1.0, flagged=0, detector=0.0):
    return ({"residual": residual}, down, up, lsb, largest, reach, flagged, detector)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_window_reach_is_the_smallest(order):
    results = [{10e-12: record(0.5, 12, 12, reach=1.2), 25e-12: record(0.5, 12, 12, reach=0.7)},
               {10e-12: record(0.5, 12, 12, reach=0.9), 25e-12: record(0.5, 12, 12, reach=-0.2)}][::order]
    assert dcc.summary(results)["window_reach_pct"] == pytest.approx(-0.2)


class LinearTransfer:
    """Duty error of input error plus gain times the code's distance from 32."""

    def __init__(self, gain, offset=0.0):
        self.gain, self.offset = gain, offset

    def duty(self, error, code):
        return error + self.offset + self.gain * (code - 32)


def test_window_reach_known_answer_at_both_ends():
    # 24 codes of 0.4 % reach 9.6 %, 1.6 % past the 8 % input at either end
    window = (8, 56)
    assert dcc.window_reach(LinearTransfer(0.4), window=window) == pytest.approx(1.6)
    # an offset of +1 % leaves 2.6 % at the top end and 0.6 % at the bottom
    assert dcc.window_reach(LinearTransfer(0.4, 1.0), window=window) == pytest.approx(0.6)
    assert dcc.window_reach(LinearTransfer(0.4, -1.0), window=window) == pytest.approx(0.6)
    # a gain too low leaves the window short of the input
    assert dcc.window_reach(LinearTransfer(0.3), window=window) == pytest.approx(-0.8)


def test_window_reach_uses_the_window_ends():
    assert dcc.window_reach(LinearTransfer(0.4), window=(0, 63)) == pytest.approx(4.4)
    assert dcc.window_reach(LinearTransfer(0.4), window=(16, 56)) == pytest.approx(-1.6)


def test_rtl_window_is_read_from_the_logic():
    text = (dcc.ROOT / "rtl" / "tx16_dcc.sv").read_text()
    assert dcc.rtl_window(text) == dcc.WINDOW
    low, high = dcc.WINDOW
    assert dcc.rtl_window(text.replace(f"6'd{high}", "6'd60")) == (low, 60)
    with pytest.raises(ValueError):
        dcc.rtl_window(text.replace("DCC_HIGH", "CODE_TOP"))


@pytest.mark.parametrize("order", [1, -1])
def test_summary_range_is_the_smaller_direction_of_the_worst_seed(order):
    results = [{10e-12: record(0.6, 12.0, 14.0), 25e-12: record(0.7, 13.0, 12.5)},
               {10e-12: record(0.9, 15.0, 11.0), 25e-12: record(0.8, 11.5, 16.0)}][::order]
    figures = dcc.summary(results)
    assert figures["range_pct"] == pytest.approx(11.0)
    assert figures["residual_pct"] == pytest.approx(0.9)
    assert figures["seeds"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_summary_largest_step_in_lsb_of_its_edge(order):
    results = [{10e-12: record(0.5, 12, 12, 0.4, 0.6), 25e-12: record(0.5, 12, 12, 0.3, 0.6)},
               {10e-12: record(0.5, 12, 12, 0.4, 0.5), 25e-12: record(0.5, 12, 12, 0.3, 0.3)}][::order]
    figures = dcc.summary(results)
    assert figures["worst_step_lsb"] == pytest.approx(0.6 / 0.3)
    assert figures["lsb_pct"] == pytest.approx(0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_adds_the_flagged_runs_and_takes_the_largest_detector_error(order):
    results = [{10e-12: record(0.5, 12, 12, flagged=2, detector=0.3), 25e-12: record(0.5, 12, 12, detector=0.7)},
               {10e-12: record(0.5, 12, 12, flagged=1, detector=0.2), 25e-12: record(0.5, 12, 12)}][::order]
    figures = dcc.summary(results)
    assert figures["range_flags"] == 3
    assert figures["detector_error_pct"] == pytest.approx(0.7)


def test_summary_counts_the_seeds_given_and_needs_one():
    results = [{10e-12: record(0.5, 12, 12)}] * 3
    assert dcc.summary(results)["seeds"] == 3
    with pytest.raises(ValueError):
        dcc.summary([])
    with pytest.raises(ValueError):
        dcc.summary([{10e-12: record(0.5, 12, 12)}, {25e-12: record(0.5, 12, 12)}])


def test_a_crashed_seed_fails_the_bench(monkeypatch, tmp_path):
    completed = []

    def run_seed(seed, *args):
        if seed == 3:
            raise spice.SimulationError("seed 3: ngspice exit 1")
        completed.append(seed)
        composed = SimpleNamespace(gain=1.0, offset=(0.0, 0.0), extrapolated=[])
        worst = {"residual": 0.5, "error": -8.0, "codes": (40, 41), "trims": (0, 0)}
        return ({10e-12: (worst, *record(0.5, 12, 12)[1:])}, {10e-12: {}}, {dcc.EDGES[0]: composed}, 0,
                straight_curve())

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dcc.built, "dcc", lambda root: tmp_path / "Vdcc_tb")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_AVT_MV", "25")
    monkeypatch.setattr(dcc, "resolved", lambda text: text)
    monkeypatch.setattr(dcc.spice, "cell_netlist", lambda: "")
    monkeypatch.setattr(dcc, "unit_weights", lambda *args: ({}, {}))
    monkeypatch.setattr(dcc, "nominal_transfers", lambda *args: {})
    monkeypatch.setattr(dcc, "alone_runs", lambda *args: {})
    monkeypatch.setattr(dcc, "decoder_check", lambda *args: 32)
    monkeypatch.setattr(dcc.cmptrim, "trim_curve", lambda *args: straight_curve())
    monkeypatch.setattr(dcc.cmptrim, "delays", lambda *args: {})
    monkeypatch.setattr(dcc, "run_seed", run_seed)
    with pytest.raises(spice.SimulationError):
        dcc.main()
    assert completed == [1, 2]


# detector flip point

def test_flip_point_bisects_to_the_threshold():
    assert dcc.flip_point(lambda level: level > 1.234e-3, -5e-3, 5e-3) == pytest.approx(1.234e-3, abs=0.1e-3)


def test_flip_point_fails_without_a_change():
    with pytest.raises(ValueError):
        dcc.flip_point(lambda level: True, -5e-3, 5e-3)
    with pytest.raises(ValueError):
        dcc.flip_point(lambda level: level < 0, -5e-3, 5e-3)



class ClosedSession:
    def close(self):
        pass


def failing_open(failures, tried):
    def open_session(difference, trim, cal_short, solver):
        tried.append(solver)
        if len(tried) <= failures:
            raise spice.SimulationError("detector: lost its step", "Timestep too small")
        return ClosedSession(), [0.0] * 7
    return open_session


def test_detector_takes_the_next_set_after_a_convergence_failure(monkeypatch):
    detector = dcc.Detector(0.7, "", ".", "detector")
    tried = []
    monkeypatch.setattr(detector, "open", failing_open(1, tried))
    monkeypatch.setattr(detector, "decide", lambda *args: True)
    assert detector.high(1e-3, 0, False) is True
    assert tried == dcc.DETECTOR_SETS[:2]


def test_detector_fails_when_every_set_fails(monkeypatch):
    detector = dcc.Detector(0.7, "", ".", "detector")
    monkeypatch.setattr(detector, "open", failing_open(len(dcc.DETECTOR_SETS), []))
    with pytest.raises(spice.SimulationError):
        detector.high(1e-3, 0, False)


def test_detector_fallbacks_are_no_coarser_than_the_first_set():
    steps = [step for _, step in dcc.DETECTOR_SETS]
    assert steps[0] <= 5e-12
    assert all(step <= steps[0] for step in steps[1:])


class ReadSession:
    def __init__(self, output, side_p, side_n):
        self.values = {"output": output, "side_p": side_p, "side_n": side_n}

    def measure(self, line):
        return self.values[line.split()[2]]


@pytest.mark.parametrize("output, side_p, side_n, expected", [
    (0.70, 0.01, 0.69, True),
    (0.00, 0.69, 0.01, False),
    (0.70, 0.69, 0.01, None),
    (0.00, 0.01, 0.69, None),
    (0.35, 0.01, 0.69, None),
    (0.70, 0.30, 0.55, None),
])
def test_early_decision_only_once_regenerated_and_latched(output, side_p, side_n, expected):
    detector = dcc.Detector(0.7, "", ".", "detector")
    assert detector.early_decision(ReadSession(output, side_p, side_n), 0.7e-9) is expected


def test_early_decision_fails_on_a_missing_reading():
    detector = dcc.Detector(0.7, "", ".", "detector")
    session = ReadSession(0.7, 0.01, 0.69)
    del session.values["side_n"]
    with pytest.raises(KeyError):
        detector.early_decision(session, 0.7e-9)


def test_buffer_correction_takes_out_the_dac_part():
    transfer = dcc.Transfer(linear_points(), weights())
    seed = weights(therm=10.0)
    nominal = {16: (-6.0, -0.06), 32: (0.2, 0.002), 48: (6.0, 0.06)}
    # the seed's DAC moves 80 units between the outer codes against 64 nominal and its buffer 10 % more per
    # unit; at mid-scale its DAC current is 2 units above nominal (0.4 %) and its buffer offset 0.25 % and 2 mV
    swing = 12.0 * 80 / 64 * 1.1
    measured = {16: (-swing / 2, 0.0), 32: (0.2 + 0.4 + 0.25, 0.002 + 0.004 + 0.002), 48: (swing / 2, 0.0)}
    gain, duty, difference = dcc.buffer_correction(transfer, weights(), seed, nominal, measured)
    assert gain == pytest.approx(1.1)
    assert duty == pytest.approx(0.25)
    assert difference == pytest.approx(0.002)
    composed = dcc.Composed(transfer, seed, (gain, duty, difference))
    plain = dcc.Composed(transfer, seed)
    assert composed.duty(0.0, 48) - composed.duty(0.0, 16) == pytest.approx(
        1.1 * (plain.duty(0.0, 48) - plain.duty(0.0, 16)))
    assert composed.duty(0.0, 32) == pytest.approx(plain.duty(0.0, 32) + 0.25)


# trim decoder and trim figures

def decoder_log(levels):
    return "\n".join(f"levels {code} " + " ".join(f"{value:.6g}" for value in values)
                     for code, values in levels.items())


def thermometer(vdd=0.7):
    return {code: dcc.cmptrim.enable_levels(dcc.signed_trim(code), vdd) for code in range(32)}


def test_signed_trim_of_sign_magnitude_codes():
    assert [dcc.signed_trim(code) for code in (0, 5, 15, 16, 21, 31)] == [0, 5, 15, 0, -5, -15]


def test_decoder_levels_read_every_code():
    levels = thermometer()
    found = dcc.decoder_levels(decoder_log(levels), range(32))
    assert sorted(found) == list(range(32))
    assert all(found[code] == pytest.approx(levels[code]) for code in range(32))


@pytest.mark.parametrize("garble", ["missing", "short", "text"])
def test_decoder_levels_fail_on_a_missing_or_garbled_line(garble):
    text = decoder_log(thermometer())
    if garble == "missing":
        text = text.replace("levels 7 ", "levelz 7 ")
    elif garble == "short":
        text = text.replace("levels 7 0 ", "levels 7 ")
    else:
        text = text.replace("levels 7 0 ", "levels 7 nan0x ")
    with pytest.raises(spice.SimulationError):
        dcc.decoder_levels(text, range(32))


@pytest.mark.parametrize("fault", [None, "swapped", "stuck", "sign"])
def test_decoder_check_holds_the_decoder_to_the_thermometer(monkeypatch, signoff_files, fault):
    tmp_path = signoff_files
    levels = thermometer()
    if fault == "swapped":
        levels[3][0], levels[3][15] = levels[3][15], levels[3][0]
    elif fault == "stuck":
        levels[12][11] = 0.7
    elif fault == "sign":
        levels[21] = levels[5]
    monkeypatch.setattr(dcc.spice, "run", lambda deck, name, folder: decoder_log(levels))
    if fault is None:
        assert dcc.decoder_check(0.7, "", tmp_path) == 32
    else:
        with pytest.raises(ValueError):
            dcc.decoder_check(0.7, "", tmp_path)


def test_decoder_deck_sets_every_code(signoff_files):
    deck = dcc.decoder_deck(0.7, "* cells", range(32))
    assert deck.count("\nop\n") == 32
    assert "alter vtrim4 dc = 0.7" in deck and "trim_decode" in deck
    assert deck.count("echo levels") == 32


def test_detector_deck_drives_the_enables_of_its_trim(signoff_files):
    deck = dcc.detector_deck(0.7, "* cells", 0.0, -3, False, [0.05e-9, 0.55e-9], 5e-12)
    levels = {line.split()[0][1:]: float(line.split()[3]) for line in deck.splitlines()
              if line.startswith(("vpos_b", "vneg_b"))}
    assert [name for name, level in levels.items() if level == 0] == ["neg_b1", "neg_b2", "neg_b3"]
    assert "trim_decode" not in deck and "xcmp fp fn cmp_clk pos_b1" in deck


def test_stepped_deck_keeps_the_clock_loads_only(signoff_files):
    text, pins = dcc.finalstage_without_driver()
    assert pins == ["odd", "even", "ck8", "ck8b", "vb_cml", "vdd", "vss"]
    assert "xdriver" not in text and text.count("cml_latch") == 7 and text.count("predriver") == 2
    segments = [dcc.Segment(32, 0.0, 2), dcc.Segment(32, 0.0, 1)]
    deck = dcc.stepped_deck(0.7, segments, 10e-12, "* cells")
    assert "xfinal odd even ck8 ck8b vb_cml vdd 0 finalstage_loads" in deck
    assert "cpadp" not in deck and "vtrim0" not in deck and "vneg_b15 neg_b15_src 0 0.7" in deck
    assert "xsense ck8 ck8b cal_short cmp_clk pos_b1" in deck and "xcmp fp fn cmp_clk pos_b1" in deck


def test_clock_loads_need_the_driver_line(monkeypatch):
    without = ".subckt finalstage a b vdd vss\nx1 a b vdd vss inv\n.ends finalstage"
    monkeypatch.setattr(dcc.spice, "level", lambda name: without)
    with pytest.raises(spice.SimulationError):
        dcc.finalstage_without_driver()


def curve(centres, memory=0.0):
    flips = {trim: (centre - 0.02e-3, centre + 0.02e-3) for trim, centre in zip(dcc.cmptrim.TRIMS, centres)}
    zero = flips[0]
    return dcc.cmptrim.Curve(flips, (zero[0] + memory / 2, zero[1] + memory / 2),
                             (zero[0] - memory / 2, zero[1] - memory / 2))


def straight_curve(step=2.0e-3, offset=0.0, memory=0.0):
    return curve([offset - trim * step for trim in dcc.cmptrim.TRIMS], memory)


@pytest.mark.parametrize("order", [1, -1])
def test_trim_summary_adds_reversals_and_takes_the_worst_seed(order):
    nominal = straight_curve()
    bent = [-trim * 2.0e-3 for trim in dcc.cmptrim.TRIMS]
    bent[20] = bent[19] + 0.5e-3
    large = [-trim * 2.0e-3 for trim in dcc.cmptrim.TRIMS]
    for index in range(5, 31):
        large[index] -= 4.0e-3
    seeds = [curve(bent), straight_curve(offset=3e-3, memory=-0.3e-3), curve(large)][::order]
    figures = dcc.trim_summary(nominal, seeds)
    assert figures["trim_reversals"] == 1
    assert figures["trim_largest_step"] == pytest.approx((6.0e-3 + 0.04e-3) / 2.0e-3, rel=1e-3)
    assert figures["cmp_memory_mv"] == pytest.approx(0.3)
    assert figures["trim_step_mv"] == pytest.approx(2.0)
    assert figures["trim_reach_mv"] == pytest.approx(30.0 - 3.0 - 0.02, rel=1e-3)


def test_trim_summary_counts_the_nominal_memory_and_needs_a_seed():
    figures = dcc.trim_summary(straight_curve(memory=0.8e-3), [straight_curve()])
    assert figures["cmp_memory_mv"] == pytest.approx(0.8)
    with pytest.raises(ValueError):
        dcc.trim_summary(straight_curve(), [])
