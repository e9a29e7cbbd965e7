import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tx16 import measure

ROOT = Path(__file__).resolve().parent.parent
LINEAR = ROOT / "tests" / "cases" / "model_linear.params"
LSB_PCT = 0.4
UI_PS = 62.5
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="session")
def model():
    folder = Path(os.environ.get("MODEL_DIR", ROOT / "build" / "model"))
    build = subprocess.run(["make", "-C", str(ROOT), "model-build", f"MODEL_DIR={folder}"],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    return folder / "Vmodel_tb"


def run(binary, params, *arguments):
    result = subprocess.run([str(binary), f"+params={params}", *arguments],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return result, figures


def train(binary, params, duty, *arguments):
    result, figures = run(binary, params, f"+input_duty_pct={duty}", "+train_only",
                          "+pattern=prbs7", *arguments)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "MISSING" not in result.stdout
    return figures


@pytest.fixture(scope="session")
def linear(model, tmp_path_factory):
    """Training runs on the linear table at -8, 0 and +8 %, each with its d8 recording."""
    folder = tmp_path_factory.mktemp("linear")
    runs = {}
    for duty in (-8, 0, 8):
        record = folder / f"d8_{duty}.txt"
        runs[duty] = (train(model, LINEAR, duty, f"+record={record}"), record)
    return runs


def edited(tmp_path, name, change):
    """model_linear.params with each line passed through change (None drops it)."""
    lines = []
    for line in LINEAR.read_text().splitlines():
        line = change(line)
        if line is not None:
            lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_step(line, skew_ps=0.0):
    """A step that settles at once, its swing shrinking with the FFE code as the main tap does."""
    fields = line.split()
    if fields and fields[0] == "step":
        swing = 200.0 * (48 - 2 * int(fields[1])) / 48
        return f"step {fields[1]} 4 {-swing} {swing} {swing} {swing}"
    if fields and fields[0] == "odd_skew_ps":
        return f"odd_skew_ps {skew_ps}"
    return line


# training on the linear table

@pytest.mark.parametrize("duty, code", [(-8, 52), (0, 32), (8, 12)])
def test_trained_duty_within_one_lsb(linear, duty, code):
    figures, record = linear[duty]
    assert abs(figures["ck8_duty_pct"] - 50.0) < LSB_PCT
    assert abs(figures["dcc_code"] - code) <= 1
    assert figures["dcc_residual_pct"] <= LSB_PCT + 1e-6
    assert figures["errors"] == 0 and figures["bits"] >= 2048
    assert 0 < figures["dcc_lock_us"] < 20
    assert int(figures["flags"]) & 0x07 == 0x01

    # d8[j] of each slot is line bit j of that slot, and the line carries PRBS7
    slots = [int(line, 16) for line in record.read_text().split()]
    assert len(slots) >= 64
    line = np.array([(value >> bit) & 1 for value in slots for bit in range(8)])
    _, errors = measure.align(line, np.tile(measure.prbs7(127), 2 + line.size // 127), 127)
    assert errors == 0


def test_residual_follows_the_table_not_the_detector(model, linear, tmp_path):
    # the duty column moves by 2 LSB while the detector column stays, as a mis-measured DAC would
    def shift(line):
        fields = line.split()
        if fields and fields[0] == "dcc":
            fields[3] = f"{float(fields[3]) + 2 * LSB_PCT:.2f}"
            return " ".join(fields)
        return line

    base = linear[0][0]
    shifted = train(model, edited(tmp_path, "shifted.params", shift), 0)
    assert shifted["dcc_code"] == base["dcc_code"]
    assert shifted["ck8_duty_pct"] - base["ck8_duty_pct"] == pytest.approx(2 * LSB_PCT, abs=0.05)
    assert shifted["dcc_residual_pct"] - base["dcc_residual_pct"] > LSB_PCT - 0.05


# eye

def test_ideal_step_gives_the_full_swing(model, tmp_path):
    figures = train(model, edited(tmp_path, "ideal.params", ideal_step), 0)
    assert figures["ffe_code"] == 0
    assert figures["eye_height_mv"] == pytest.approx(400.0, abs=2.0)
    assert 0.99 <= figures["eye_width_ui"] <= 1.0


def test_late_odd_bits_close_the_width(model, tmp_path):
    # odd bits leave 10 ps late and the trained duty dithers 1 to 2 LSB high, which moves
    # the falling ck8 edge a further 0.5 to 1.0 ps later; the eye keeps what every bit shares
    def late(line):
        line = ideal_step(line, skew_ps=10.0)
        fields = line.split()
        if fields and fields[0] == "dcc":
            fields[3] = f"{float(fields[3]) + 2 * LSB_PCT:.2f}"
            return " ".join(fields)
        return line

    figures = train(model, edited(tmp_path, "late.params", late), 0)
    assert figures["eye_height_mv"] == pytest.approx(400.0, abs=2.0)
    assert figures["eye_width_ui"] == pytest.approx(1.0 - 11.0 / UI_PS, abs=0.005)
    assert figures["eye_width_1e12_ui"] == pytest.approx(
        figures["eye_width_ui"] - (2.0 + 2 * 7.03 * 0.3) / UI_PS, abs=1e-3)


def test_slow_step_closes_the_eye_and_counts_errors(model, tmp_path):
    def slow(line):
        fields = line.split()
        if fields and fields[0] == "step":
            values = [-200 + 400 * (1 - np.exp(-2.0 * index / 300.0)) for index in range(800)]
            return f"step {fields[1]} 800 " + " ".join(f"{value:.2f}" for value in values)
        return line

    figures = train(model, edited(tmp_path, "slow.params", slow), 0)
    assert figures["eye_height_mv"] < 0
    assert figures["eye_width_ui"] == 0
    assert figures["errors"] > 100 and figures["bits"] >= 2048


def test_exponential_step_loses_its_tail(linear):
    figures = linear[0][0]
    assert figures["ffe_code"] == 0
    assert 370.0 < figures["eye_height_mv"] < 395.0


def test_divider_holding_stops_the_run(model, tmp_path):
    narrow = edited(tmp_path, "narrow.params",
                    lambda line: line.replace("div_min_duty_pct 18.0", "div_min_duty_pct 55.0"))
    result, figures = run(model, narrow, "+train_only")
    assert result.returncode != 0
    assert "ck500 stopped" in result.stdout + result.stderr
    assert not figures


# table gaps and garbled files

def test_missing_code_stops_with_its_entry(model, tmp_path):
    gap = edited(tmp_path, "gap.params", lambda line: None if line.startswith("dcc 1 52 ") else line)
    result, figures = run(model, gap, "+input_duty_pct=-8", "+train_only")
    assert result.returncode == 0
    assert "MISSING dcc_code=52 input_pct=-8" in result.stdout.splitlines()
    assert "model: stopped on a missing table entry" in result.stdout
    assert "dcc_code" not in figures


def test_input_between_columns_needs_both(model, tmp_path):
    gap = edited(tmp_path, "gap.params", lambda line: None if line.startswith("dcc 2 32 ") else line)
    result, _ = run(model, gap, "+input_duty_pct=-4", "+train_only")
    assert "MISSING dcc_code=32 input_pct=0" in result.stdout.splitlines()


@pytest.mark.parametrize("change", [
    lambda line: line.replace("short_ratio", "short_fraction"),
    lambda line: "dcc 2 32 50.00" if line.startswith("dcc 2 32 ") else line,
    lambda line: line.replace("cmp_delay_ps 60", "cmp_delay_ps 60ps"),
    lambda line: line.replace("step 3 200 ", "step 3 201 "),
    lambda line: None if line.startswith("step 7 ") else line,
    lambda line: None if line.startswith("vdd ") else line,
    lambda line: line.replace("dcc_input 3 8.0", "dcc_input 3 -1.0"),
], ids=["unknown key", "short line", "unit on a number", "short step", "missing step",
        "missing scalar", "columns out of order"])
def test_garbled_file_fails(model, tmp_path, change):
    result, figures = run(model, edited(tmp_path, "garbled.params", change), "+train_only")
    assert result.returncode != 0
    assert "params:" in result.stdout + result.stderr
    assert not figures


def test_missing_file_fails(model, tmp_path):
    result, figures = run(model, tmp_path / "absent.params", "+train_only")
    assert result.returncode != 0
    assert not figures
