import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bias_loops_bench", ROOT / "bench" / "bias_loops.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FREQUENCY = np.logspace(3, 11, 801)


def two_pole(dc_gain, first, second):
    s = 1j * FREQUENCY
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_margins_of_a_two_pole_loop():
    # 100 dB with poles at 10 kHz and 1 GHz: crossover at 786 MHz, margin 90 - atan(0.786)
    dc_db, unity, margin = bench.margins(FREQUENCY, two_pole(1e5, 1e4, 1e9))
    assert dc_db == pytest.approx(100.0, abs=0.1)
    assert unity == pytest.approx(786e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=0.5)


def test_margins_fall_with_a_lower_second_pole():
    _, _, wide = bench.margins(FREQUENCY, two_pole(1e5, 1e4, 1e9))
    _, _, narrow = bench.margins(FREQUENCY, two_pole(1e5, 1e4, 1e8))
    assert narrow < wide - 30


def test_a_loop_below_unity_has_no_crossover():
    dc_db, unity, margin = bench.margins(FREQUENCY, two_pole(0.5, 1e6, 1e9))
    assert dc_db == pytest.approx(-6.02, abs=0.01)
    assert unity is None and margin is None


def test_positive_feedback_is_refused():
    with pytest.raises(ValueError):
        bench.margins(FREQUENCY, -two_pole(1e5, 1e4, 1e9))


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[::-1], two_pole(10, 1e6, 1e9)),
    (FREQUENCY[:10], two_pole(10, 1e6, 1e9)),
    (FREQUENCY, np.full(FREQUENCY.size, np.nan)),
])
def test_margins_reject_garbled_input(frequency, gain):
    with pytest.raises(ValueError):
        bench.margins(frequency, gain)


def test_settle_time_of_an_exponential():
    t = np.linspace(0.0, 100e-9, 20001)
    y = 0.5 * (1 - np.exp(-t / 4e-9))
    settled, final = bench.settle_time(t, y, window=0.1e-9)
    assert final == pytest.approx(0.5, rel=1e-4)
    assert settled == pytest.approx(4e-9 * math.log(100), rel=0.01)
    ringing = 0.5 * (1 - np.exp(-t / 8e-9) * np.cos(2 * np.pi * t / 20e-9))
    assert bench.settle_time(t, ringing, window=0.1e-9)[0] > settled


def test_settle_time_ignores_a_ripple_at_the_clock_period():
    t = np.linspace(0.0, 100e-9, 40001)
    y = 0.5 * (1 - np.exp(-t / 4e-9)) * (1 + 0.03 * np.sin(2 * np.pi * t / bench.CLOCK_PERIOD))
    settled, final = bench.settle_time(t, y)
    assert final == pytest.approx(0.5, rel=2e-3)
    assert settled < 30e-9


def test_settle_time_fails_while_still_drifting():
    t = np.linspace(0.0, 100e-9, 20001)
    with pytest.raises(ValueError):
        bench.settle_time(t, 0.5 * (1 - np.exp(-t / 30e-9)))


def test_settle_time_fails_on_a_dead_or_garbled_wave():
    t = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(ValueError):
        bench.settle_time(t, np.zeros(t.size))
    with pytest.raises(ValueError):
        bench.settle_time(t[:3], t[:3])
    y = np.ones(t.size)
    y[50] = np.nan
    with pytest.raises(ValueError):
        bench.settle_time(t, y)


NETLIST = """.subckt bias iref vb_cml vdd vss
Ncml_drive vb_cml ota_out vdd vdd pmos_lvt l=20n nfin=24
Ncml_diode vb_cml vb_cml vss vss nmos_lvt l=20n nfin=1
.ends bias
.subckt other a vdd vss
Ncml_drive a ota_out vdd vdd pmos_lvt l=20n nfin=2
.ends other
"""


def test_break_loop_opens_only_the_named_gate():
    broken = bench.break_loop(NETLIST, "bias", "Ncml_drive", "ota_out")
    assert "Ncml_drive vb_cml ota_out_break vdd vdd" in broken
    assert "Lbreak ota_out ota_out_break 1k" in broken
    assert broken.index("Vinject") < broken.index(".ends bias")
    assert "Ncml_drive a ota_out vdd vdd" in broken


@pytest.mark.parametrize("cell, device", [("bias", "Nmissing"), ("nocell", "Ncml_drive")])
def test_break_loop_fails_without_its_device(cell, device):
    with pytest.raises(ValueError):
        bench.break_loop(NETLIST, cell, device, "ota_out")


def write_ac(path, rows, cut=False):
    lines = ["Title: t", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2",
             f"No. Points: {len(rows)}", "Variables:", "\t0\tfrequency\tfrequency", "\t1\tv(x)\tvoltage",
             "Values:"]
    for index, (frequency, value) in enumerate(rows):
        lines += [f" {index}\t{frequency:.6e},0.000000e+00", f"\t{value.real:.6e},{value.imag:.6e}"]
    text = "\n".join(lines) + "\n"
    path.write_text(text[:-40] if cut else text)


def test_read_ac_returns_the_complex_vector(tmp_path):
    write_ac(tmp_path / "a.raw", [(1e3, 2 - 1j), (1e4, -0.5 + 0.25j)])
    frequency, value = bench.read_ac(tmp_path / "a.raw")
    assert list(frequency) == [1e3, 1e4]
    assert list(value) == [2 - 1j, -0.5 + 0.25j]


def test_read_ac_fails_on_a_cut_file(tmp_path):
    write_ac(tmp_path / "a.raw", [(1e3, 2 - 1j), (1e4, -0.5 + 0.25j)], cut=True)
    with pytest.raises(Exception):
        bench.read_ac(tmp_path / "a.raw")
    (tmp_path / "b.raw").write_text("Title: t\nFlags: real\nValues:\n 0 1.0 2.0\n")
    with pytest.raises(Exception):
        bench.read_ac(tmp_path / "b.raw")
