import os
import stat
from pathlib import Path

import pytest

from tx16 import spice

DECK = """retry
v1 a 0 1
r1 a 0 1k
.option __solver_options__
.end
"""

# a stand-in for ngspice: the option text in the deck picks what it prints
FAKE = """#!/bin/sh
deck="$1"
[ "$1" = "-b" ] && deck="$2"
echo "$deck" >> calls
if grep -q "opfail" "$deck"; then
  echo "Warning: source stepping failed"
  echo "Error: Transient op failed, timestep too small"
  exit 1
fi
if grep -q "stepfail" "$deck"; then
  echo "doAnalyses: TRAN:  Timestep too small; time = 1e-10"
  echo "run simulation(s) aborted"
  exit 0
fi
if grep -q "typo" "$deck"; then
  echo "Error on line 3 or its substitute:"
  exit 1
fi
echo "vb = 0.75"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    runs = tmp_path / "runs"
    runs.mkdir()
    return runs


def calls(folder):
    path = folder / "calls"
    return path.read_text().split() if path.is_file() else []


def test_first_set_that_converges_is_run_once(fake_ngspice):
    text, number = spice.run_with_retry(DECK, "deck", ["rshunt=1e7", "opfail"], fake_ngspice)
    assert number == 1
    assert spice.measures(text, ["vb"])["vb"] == 0.75
    assert len(calls(fake_ngspice)) == 1


@pytest.mark.parametrize("failure", ["opfail", "stepfail"])
def test_operating_point_or_time_step_failure_moves_on(fake_ngspice, failure):
    text, number = spice.run_with_retry(DECK, "deck", [failure, "rshunt=1e7"], fake_ngspice)
    assert number == 2
    assert "vb = 0.75" in text
    assert "rshunt=1e7" in (fake_ngspice / "deck.sp").read_text()
    assert spice.CONVERGENCE.search((fake_ngspice / "deck.set1.log").read_text())


def test_any_other_error_is_not_retried(fake_ngspice):
    with pytest.raises(spice.SimulationError) as raised:
        spice.run_with_retry(DECK, "deck", ["typo", "rshunt=1e7"], fake_ngspice)
    assert "Error on line" in raised.value.log
    assert len(calls(fake_ngspice)) == 1


def test_every_set_failing_to_converge_fails(fake_ngspice):
    with pytest.raises(spice.SimulationError, match="no option set converged"):
        spice.run_with_retry(DECK, "deck", ["opfail", "stepfail opfail"], fake_ngspice)
    assert len(calls(fake_ngspice)) == 2


def test_retry_needs_the_solver_line_and_a_set(fake_ngspice):
    with pytest.raises(spice.SimulationError):
        spice.run_with_retry(DECK.replace(".option __solver_options__\n", ""), "deck", ["rshunt=1e7"],
                             fake_ngspice)
    with pytest.raises(spice.SimulationError):
        spice.run_with_retry(DECK, "deck", [], fake_ngspice)


TABLE = """Circuit: lane

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xsense.fp                             0.340266
vdd#branch                          -0.0166108

No. of Data Rows : 12
"""


def test_operating_point_table():
    assert spice.operating_point(TABLE) == {"vdd": 0.7, "xsense.fp": 0.340266}


def test_operating_point_missing_or_garbled():
    with pytest.raises(spice.SimulationError):
        spice.operating_point("Circuit: lane\nNo. of Data Rows : 12\n")
    with pytest.raises(spice.SimulationError):
        spice.operating_point(TABLE.replace("0.340266", "nan?"))
    with pytest.raises(spice.SimulationError):
        spice.operating_point(TABLE.replace("vdd                                        0.7\n", "")
                              .replace("xsense.fp                             0.340266\n", ""))


RC = """session
v1 a 0 0.2
r1 a b 1k
c1 b 0 10f
.option __solver_options__
.tran 1p 1n 0 1p
.end
"""


def test_session_pauses_alters_and_resumes(tmp_path):
    session = spice.Session(RC, "rc", "reltol=1e-4", tmp_path)
    try:
        session.run_to(300e-12)
        assert session.measure("meas tran early find v(b) at=290p") == pytest.approx(0.2, abs=1e-4)
        session.command("alter v1 dc = 0.7")
        session.run_to(600e-12)
        assert session.measure("meas tran late find v(b) at=590p") == pytest.approx(0.7, abs=1e-3)
    finally:
        session.close()
    assert "alter v1" in (tmp_path / "rc.log").read_text()


def test_session_error_raises_and_ends(tmp_path):
    session = spice.Session(RC, "rc", "reltol=1e-4", tmp_path)
    session.run_to(100e-12)
    with pytest.raises(spice.SimulationError):
        session.measure("meas tran missing find v(nowhere) at=50p")
    assert session.process.poll() is not None


def test_session_needs_the_solver_line(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Session(RC.replace(".option __solver_options__\n", ""), "rc", "reltol=1e-4", tmp_path)


def test_cut_point_drops_the_start_time_and_reads_the_operating_point(monkeypatch, tmp_path):
    decks = []

    def run(deck, name, folder=None, timeout=3600):
        decks.append(deck)
        return "Initial Transient Solution\n\nNode Voltage\n---- -------\na 0.5\nvdd#branch -1e-3\n\n"

    monkeypatch.setattr(spice, "run", run)
    deck = f"title\n.option {spice.SOLVER}\n.tran 2e-12 1e-9 7.4e-10 2e-12\n.end\n"
    assert spice.cut_point(deck, "gminsteps=0", "table", tmp_path) == {"a": 0.5}
    assert ".tran 2e-12 4.0000e-12\n" in decks[0] and "7.4e-10" not in decks[0]
    assert ".option gminsteps=0" in decks[0]
    with pytest.raises(spice.SimulationError):
        spice.cut_point(deck.replace(".tran", "* .tran"), "gminsteps=0", "table", tmp_path)
