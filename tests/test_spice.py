import os

import pytest

from tx16 import spice

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.option __solver_options__
.control
op
let vb = v(b)
print vb
.endc
.end
"""

BROKEN = "rshunt=1e9\nr3 b 0 {undefined_parameter}"


def test_fallback_moves_on_only_after_a_failure(tmp_path):
    text = spice.run_with_fallback(DIVIDER, "divider", [BROKEN, "rshunt=1e9"], tmp_path)
    assert spice.measures(text, ["vb"])["vb"] == pytest.approx(0.75, rel=1e-6)
    deck = (tmp_path / "divider.sp").read_text()
    assert "rshunt=1e9" in deck and "undefined_parameter" not in deck


def test_first_good_set_is_kept(tmp_path):
    spice.run_with_fallback(DIVIDER, "divider", ["rshunt=1e9", BROKEN], tmp_path)
    assert "undefined_parameter" not in (tmp_path / "divider.sp").read_text()


def test_fallback_fails_when_every_set_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="every alternative failed"):
        spice.run_with_fallback(DIVIDER, "divider", [BROKEN], tmp_path)


def test_deck_without_the_solver_line_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_with_fallback(DIVIDER.replace(".option __solver_options__\n", ""), "divider",
                                ["rshunt=1e9"], tmp_path)


def test_first_clean_of_several_decks_is_run(tmp_path):
    good = DIVIDER.replace("__solver_options__", "rshunt=1e9")
    bad = DIVIDER.replace("__solver_options__", BROKEN)
    text = spice.run_first_clean([("bad", bad), ("good", good), ("bad again", bad)], "divider", tmp_path)
    assert spice.measures(text, ["vb"])["vb"] == pytest.approx(0.75, rel=1e-6)


def test_no_deck_at_all_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_first_clean([], "divider", tmp_path)


@pytest.fixture(autouse=True)
def single_thread(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")


# log scan

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts a shell script with the given body on PATH as ngspice."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")

    def install(body):
        program = folder / "ngspice"
        program.write_text(f"#!/bin/sh\n{body}\n")
        program.chmod(0o755)

    return install


def printing(log, code):
    return f"cat <<'LOG'\n{log}LOG\nexit {code}"


CLEAN_LOG = "Circuit: divider\n\nNo. of Data Rows : 1\nvb = 7.500000e-01\n"


@pytest.mark.parametrize("line", [
    "tran simulation(s) aborted",
    'doAnalyses: TRAN:  Timestep too small; time = 1.25e-10, timestep = 1.25e-22: '
    'trouble with node "xlane.xdrv.n3"',
    "Error: unknown subckt: x1 a b nothing",
    "Error on line 3 : r3 b 0 {undefined_parameter}",
    "Fatal error: out of memory",
])
def test_fatal_line_fails_despite_exit_0(fake_ngspice, tmp_path, line):
    fake_ngspice(printing(CLEAN_LOG + line + "\n", 0))
    with pytest.raises(spice.SimulationError):
        spice.run("* deck\n.end\n", "fake", tmp_path)


def test_clean_log_with_exit_0_is_returned_and_kept(fake_ngspice, tmp_path):
    fake_ngspice(printing(CLEAN_LOG, 0))
    text = spice.run("* deck\n.end\n", "fake", tmp_path)
    assert spice.measures(text, ["vb"]) == {"vb": 0.75}
    assert (tmp_path / "fake.log").read_text() == CLEAN_LOG


def test_nonzero_exit_fails_with_a_clean_log(fake_ngspice, tmp_path):
    fake_ngspice(printing(CLEAN_LOG, 1))
    with pytest.raises(spice.SimulationError, match="exit 1"):
        spice.run("* deck\n.end\n", "fake", tmp_path)


def test_run_past_the_time_limit_fails(fake_ngspice, tmp_path):
    fake_ngspice("exec sleep 30")
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run("* deck\n.end\n", "slow", tmp_path, timeout=0.5)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        spice.run(DIVIDER, "divider", tmp_path)


FAILED_MEASURE = """failed measure
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 10p 5n
.meas tran vmax max v(b)
.meas tran tcross when v(b)=2 rise=1
.end
"""


def test_failed_measure_fails_the_run(tmp_path):
    # ngspice 45 exits 0 here and reports the failure only in its log
    with pytest.raises(spice.SimulationError):
        spice.run(FAILED_MEASURE, "failed", tmp_path)


def test_unknown_subcircuit_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("unknown subckt\nx1 a b nothing\nr1 a 0 1\n.op\n.end\n", "unknown", tmp_path)


# measures

def test_missing_measure_fails():
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.measures("vmax = 9.685e-01 at= 5.0e-09\n", ["vmax", "tcross"])


@pytest.mark.parametrize("line", [
    " .meas tran tcross when v(b)=0.5 rise=2 failed!",
    "Error: measure  tcross  when(WHEN) : out of interval",
])
def test_failed_measure_fails_even_with_an_earlier_value(line):
    # the second of two analyses failed, and the log still holds the first one's value
    text = f"tcross = 1.2e-09\nvmax = 9.7e-01\n{line}\n"
    with pytest.raises(spice.SimulationError, match="tcross failed"):
        spice.measures(text, ["vmax", "tcross"])


def test_failure_of_another_measure_is_not_this_one():
    text = "tcross = 1.2e-09\ntcross_late = 3.4e-09\n .meas tran tcross_late when v(b)=2 failed!\n"
    assert spice.measures(text, ["tcross"]) == {"tcross": pytest.approx(1.2e-9)}
    with pytest.raises(spice.SimulationError):
        spice.measures(text, ["tcross", "tcross_late"])


def test_measures_known_values_in_any_case():
    text = "VMAX = 9.685e-01 at= 5.0e-09\ncapacitance = 4.278e-14\nconductance = -2.0e-02\n"
    assert spice.measures(text, ["vmax", "conductance", "capacitance"]) == {
        "vmax": pytest.approx(0.9685), "conductance": pytest.approx(-0.02),
        "capacitance": pytest.approx(42.78e-15)}


@pytest.mark.parametrize("text", ["vb = failed\n", "vb = nan\n", "vb =\n", "", "vb = 0.7.5\n"])
def test_garbled_measure_fails(text):
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.measures(text, ["vb"])


# raw files

RAW_DECK = """raw file
v1 a 0 pwl(0 0 0.4n 0.8)
r1 a b 1k
r2 b 0 3k
.control
tran 0.1n 0.4n 0 0.1n
set filetype=ascii
write out.raw v(a) v(b)
.endc
.end
"""


@pytest.fixture
def raw_text(tmp_path):
    spice.run(RAW_DECK, "raw", tmp_path)
    return (tmp_path / "out.raw").read_text()


def points_of(text):
    return int(text.split("No. Points:")[1].split()[0])


def test_raw_file_known_values(raw_text, tmp_path):
    path = tmp_path / "whole.raw"
    path.write_text(raw_text)
    vectors = spice.read_raw_ascii(path)
    assert list(vectors) == ["time", "v(a)", "v(b)"]
    assert len(vectors["time"]) == points_of(raw_text)
    assert vectors["time"][-1] == pytest.approx(0.4e-9)
    assert vectors["v(a)"] == pytest.approx([2e9 * time for time in vectors["time"]], abs=1e-9)
    assert vectors["v(b)"] == pytest.approx([0.75 * value for value in vectors["v(a)"]], abs=1e-9)


@pytest.mark.parametrize("keep", [
    lambda text: text[:text.rstrip().rfind("\n")],
    lambda text: text.rstrip()[:-4],
    lambda text: text.rstrip()[:text.rstrip().rfind("\n\n")] + "\n\n",
    lambda text: text[:text.find("Values:") + len("Values:\n")],
])
def test_raw_file_cut_short_fails(raw_text, tmp_path, keep):
    # cut inside the last point, inside its last number, between two points, before any point
    path = tmp_path / "cut.raw"
    path.write_text(keep(raw_text))
    with pytest.raises(spice.SimulationError, match="cut short"):
        spice.read_raw_ascii(path)


@pytest.mark.parametrize("text", ["", "Title: raw file\nValues:\n 0\t0\n",
                                  "garbage\n" * 5])
def test_raw_file_without_header_fails(tmp_path, text):
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_raw_ascii(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        spice.read_raw_ascii(tmp_path / "absent.raw")


def test_source_stepping_first_skips_gmin_stepping_then_keeps_the_deck():
    text = "title\nr1 a 0 1k\n.tran 2p 1n 0 3p\n.end\n"
    (first_label, first), (second_label, second) = spice.source_stepping_first(text)
    assert first == "title\nr1 a 0 1k\n.options gminsteps=0\n.tran 2p 1n 0 3p\n.end\n"
    assert second == text
    assert (first_label, second_label) == ("gminsteps=0", "default")
    with pytest.raises(spice.SimulationError):
        spice.source_stepping_first("title\nr1 a 0 1k\n.op\n.end\n")
