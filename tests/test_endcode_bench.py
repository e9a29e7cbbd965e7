import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import endcodes
from tx16 import measure, spice

LINE = measure.prbs7(80)


def pairs(line, offset, count):
    return line[2 * offset:2 * (offset + count):2], line[2 * offset + 1:2 * (offset + count):2]


# captured pairs against the line

def test_pairs_in_order_have_no_errors_at_their_offset():
    odd, even = pairs(LINE, 5, 16)
    assert endcodes.capture_errors(odd, even, LINE) == (5, 0, 0, 32)


def test_swapped_streams_are_order_errors():
    odd, even = pairs(LINE, 5, 16)
    differ = int(np.count_nonzero(odd != even))
    assert differ >= 4
    _, errors, order_errors, bits = endcodes.capture_errors(even, odd, LINE)
    assert 0 < order_errors <= errors <= 2 * differ
    assert bits == 32


def test_one_flipped_bit_is_an_error_but_no_order_error():
    odd, even = pairs(LINE, 5, 16)
    slot = int(np.flatnonzero(odd == even)[3])
    odd = odd.copy()
    odd[slot] ^= 1
    assert endcodes.capture_errors(odd, even, LINE) == (5, 1, 0, 32)


def test_a_stream_one_cycle_late_is_caught():
    odd, _ = pairs(LINE, 4, 16)
    _, even = pairs(LINE, 5, 16)
    _, errors, _, _ = endcodes.capture_errors(odd, even, LINE)
    assert errors > 4


def test_bits_count_the_pairs_compared():
    odd, even = pairs(LINE, 2, 11)
    assert endcodes.capture_errors(odd, even, LINE)[3] == 22


@pytest.mark.parametrize("odd, even", [
    ([0, 1, 1], [1, 0]),
    ([0, 2, 1], [1, 0, 0]),
    ([], []),
])
def test_garbled_pairs_fail(odd, even):
    with pytest.raises(ValueError):
        endcodes.capture_errors(np.array(odd), np.array(even), LINE)


def test_pairs_longer_than_the_line_fail():
    odd, even = pairs(LINE, 0, 40)
    with pytest.raises(ValueError):
        endcodes.capture_errors(odd, even, LINE[:60])


# latches behind the capture pair

def latch_reads(cycles=12):
    odd2, even2 = pairs(LINE, 3, cycles)
    high = {"odd2": odd2, "even2": even2, "even4": np.concatenate(([0], even2[:-1]))}
    low = {"odd3": odd2.copy(), "even3": even2.copy()}
    return high, low


def test_faithful_copies_have_no_retiming_errors():
    assert endcodes.retiming_errors(*latch_reads()) == 0


@pytest.mark.parametrize("phase, name", [("low", "odd3"), ("low", "even3"), ("high", "even4")])
def test_each_wrong_copy_counts_once(phase, name):
    high, low = latch_reads()
    reads = high if phase == "high" else low
    reads[name] = reads[name].copy()
    reads[name][5] ^= 1
    expected = 2 if name == "even3" else 1
    assert endcodes.retiming_errors(high, low) == expected


def test_even4_without_its_cycle_of_delay_is_caught():
    high, low = latch_reads()
    high["even4"] = high["even2"].copy()
    assert endcodes.retiming_errors(high, low) > 2


def test_latch_reads_that_do_not_pair_fail():
    high, low = latch_reads()
    low["odd3"] = low["odd3"][:-1]
    with pytest.raises(ValueError):
        endcodes.retiming_errors(high, low)
    high, low = latch_reads(0)
    with pytest.raises(ValueError):
        endcodes.retiming_errors(high, low)


def test_falls_after_takes_the_fall_of_each_cycle():
    rises = np.array([1.0, 2.0, 3.0])
    falls = np.array([0.7, 1.2, 2.8, 3.5])
    assert list(endcodes.falls_after(rises, falls)) == [1.2, 2.8, 3.5]
    assert list(endcodes.falls_after(rises, falls[::-1])) == [1.2, 2.8, 3.5]


@pytest.mark.parametrize("falls", [[1.2, 3.5], [1.2, 2.8], []])
def test_a_cycle_without_its_fall_fails(falls):
    with pytest.raises(ValueError):
        endcodes.falls_after(np.array([1.0, 2.0, 3.0]), np.array(falls))


# clock chain

def divided(period, count, delay):
    return delay + period * np.arange(count)


def chain(drop=None):
    rises = {name: divided(125e-12 * 2 ** stage, 64 >> stage, 30e-12 * stage)
             for stage, name in enumerate(endcodes.CLOCKS)}
    if drop:
        rises[drop] = np.delete(rises[drop], 1)
    return rises


def test_an_exact_chain_has_no_divide_errors():
    assert endcodes.chain_errors(chain(), 0, 8e-9) == 0


@pytest.mark.parametrize("name", ["ck4", "ck2", "ck1"])
def test_a_missing_edge_is_a_divide_error(name):
    assert endcodes.chain_errors(chain(name), 0, 8e-9) > 0


def test_a_stopped_stage_fails():
    rises = chain()
    rises["ck1"] = rises["ck1"][:2]
    with pytest.raises(ValueError):
        endcodes.chain_errors(rises, 0, 8e-9)


# reset release and d8

def test_release_sits_half_a_period_before_the_start_edge():
    start = endcodes.start_edge()
    assert start - endcodes.release_time() == pytest.approx(endcodes.PERIOD / 2)
    source = endcodes.FIRST_CK8 + endcodes.START_EDGE * endcodes.PERIOD + endcodes.EDGE / 2
    assert start - source == pytest.approx(endcodes.BUFFER_DELAY)


def test_the_run_covers_four_ck1_periods_after_the_start():
    assert endcodes.stop_time() - endcodes.start_edge() > 3.2e-9


def points(pwl, vdd=0.7):
    fields = pwl[len("PWL("):-1].replace("{vdd}", str(vdd)).split()
    return np.array([float(value) for value in fields[0::2]]), \
        np.array([float(value) for value in fields[1::2]])


def test_data_lines_carry_their_bits():
    bits = [1, 0, 0, 1, 1, 0]
    time, value = points(endcodes.data_pwl(bits, 1e-9))
    instants = 1e-9 + endcodes.WORD * (np.arange(len(bits) - 1) - 0.5)
    assert list(measure.sample_at(time, value, instants, 0.35)) == bits[:-1]
    assert value[-1] == pytest.approx(0.7 * bits[-1])


def test_d8_lane_j_carries_line_bits_j_plus_8n(signoff_files):
    stop = endcodes.stop_time()
    words, line = endcodes.line_words(stop)
    deck = endcodes.capture_deck(32, 0.5, stop, {"xpath.node": 0.1})
    first = endcodes.start_edge() + endcodes.LAUNCH
    instants = first + endcodes.WORD * (np.arange(words - 1) - 0.5)
    for lane in range(8):
        pwl = re.search(rf"^Vd{lane} d{lane}_source 0 (PWL\(.*\))$", deck, re.MULTILINE).group(1)
        time, value = points(pwl)
        sent = list(line[lane::8][:words])
        assert list(measure.sample_at(time, value, instants, 0.35)) == sent[:-1]
        assert value[-1] == pytest.approx(0.7 * sent[-1])


def test_the_code_sets_the_dac_lines(signoff_files):
    deck = endcodes.chain_deck(37, 0.35, endcodes.stop_time())
    levels = {line: source for source, line in re.findall(r"^Rdcc\d (\w+) (dcc\d) 1k$", deck,
                                                           re.MULTILINE)}
    assert [levels.get(f"dcc{bit}") for bit in range(6)] == \
        ["dcc_high", "vss", "dcc_high", "vss", "vss", "dcc_high"]


# operating point of the clock path

OPERATING_POINT = """Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
ck8 = 3.1e-07
ck8_p = 2.0e-03
ck8_p_source = 0.0e+00
vdd = 6.65e-01
vdd#branch = -8.6e-04
xpath.xdiv4.master = 6.6e-01
n.xpath.xbuffer.nin_p#di = 1.2e-01
"""


def test_held_nodes_keep_inner_and_top_nodes_but_not_sources():
    deck = "title\nVdd vdd 0 {vdd}\nVck8_p ck8_p_source 0 PWL(0 0)\nRck8_p ck8_p_source ck8_p 100\n"
    held = endcodes.held_nodes(OPERATING_POINT, deck)
    assert held == {"ck8": 3.1e-07, "ck8_p": 2.0e-03, "xpath.xdiv4.master": 0.66}


def test_an_operating_point_without_the_clock_path_fails():
    with pytest.raises(spice.SimulationError):
        endcodes.held_nodes("ck8 = 3.1e-07\n", "title\n")
    with pytest.raises(spice.SimulationError):
        endcodes.held_nodes("xpath.xdiv4.master = nan\n", "title\n")


@pytest.mark.parametrize("code, duty", [("64", "8"), ("-1", "-8"), ("3.5", "0")])
def test_codes_outside_the_dac_fail(monkeypatch, code, duty):
    monkeypatch.setenv("SIGNOFF_CODE", code)
    monkeypatch.setenv("SIGNOFF_DUTY", duty)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(ValueError):
        endcodes.environment()


def test_duty_error_is_in_percent(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "63")
    monkeypatch.setenv("SIGNOFF_DUTY", "15")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert endcodes.environment() == (63, pytest.approx(0.65), 0.665)


def ck8_edges(last=None):
    edges = endcodes.start_edge() + endcodes.PERIOD * np.arange(-4, 40)
    return edges if last is None else edges[edges < last]


def test_capture_reads_a_pair_at_each_ck8_edge_once_the_tree_has_filled():
    slots = endcodes.capture_slots(ck8_edges())
    assert slots.size == endcodes.CYCLES
    assert slots[0] >= endcodes.start_edge() + endcodes.FILL
    assert np.allclose(np.diff(slots), endcodes.PERIOD)


def test_a_ck8_that_stops_leaves_fewer_slots():
    stop = endcodes.start_edge() + endcodes.FILL + 5.5 * endcodes.PERIOD
    assert endcodes.capture_slots(ck8_edges(stop)).size == 6


def test_edges_count_only_after_release():
    release = endcodes.release_time()
    edges = np.array([release - 10e-12, release + 20e-12, endcodes.stop_time() - 1e-12,
                      endcodes.stop_time() + 1e-12])
    assert endcodes.after_release(edges).size == 2


@pytest.mark.parametrize("text, code", [("0", 0), ("63", 63), ("0.0", 0), ("63.0", 63)])
def test_code_and_duty_from_the_environment(monkeypatch, text, code):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    monkeypatch.setenv("SIGNOFF_DUTY", "-15")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert endcodes.environment() == (code, pytest.approx(0.35), 0.665)


@pytest.mark.parametrize("text", ["2.5", "64", "-1", "low"])
def test_a_code_outside_the_dac_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    monkeypatch.setenv("SIGNOFF_DUTY", "8")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(ValueError):
        endcodes.environment()


def test_the_capture_deck_saves_what_it_writes(signoff_files):
    deck = endcodes.capture_deck(0, 0.42, endcodes.stop_time(), {"xpath.node": 0.1})
    saved = re.search(r"^\.save (.*)$", deck, re.MULTILINE).group(1).split()
    written = re.search(r"^write endcodes\.raw (.*)$", deck, re.MULTILINE).group(1).split()
    assert saved == written
    assert {"v(ck8b)", "v(xfinal.even4n)"} <= set(saved)
