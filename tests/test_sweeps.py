import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import training
from tx16 import sweeps


def write_corner(folder, corner, points):
    path = folder / corner / "training.csv"
    path.parent.mkdir(parents=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=training.COLUMNS)
        writer.writeheader()
        for duty, values in points.items():
            row = {"input_pct": duty, "failure": "", "cpu_s": 1.0}
            row.update(values)
            writer.writerow(row)


def point(dcc, error, failure=""):
    return {"dcc_code": dcc, "trim_code": 1, "ffe_code": 5, "table_duty_pct": 50 + error, "ck8_duty_pct": 50.1,
            "eye_height_mv": 240.0, "eye_width_ui": 0.93, "failure": failure}


def sweep(tmp_path, ff=None):
    for corner in ("ss", "tt"):
        write_corner(tmp_path, corner, {-1: point(40, 0.25), 1: point(24, -0.5)})
    write_corner(tmp_path, "ff", ff or {-1: point(41, 0.125), 1: point(23, -0.375)})
    return sweeps.training_table(tmp_path)


def test_training_table_keeps_each_input_on_its_line(tmp_path):
    lines = sweep(tmp_path).splitlines()
    assert lines[1].split() == ["Input", "ss", "tt", "ff"]
    assert lines[5].split() == ["-1", "40", "1", "5", "+0.250", "40", "1", "5", "+0.250", "41", "1", "5", "+0.125"]
    assert lines[6].split() == ["+1", "24", "1", "5", "-0.500", "24", "1", "5", "-0.500", "23", "1", "5", "-0.375"]
    assert lines[0] == lines[4] == lines[-1]


def test_a_failed_point_is_printed_as_a_failure(tmp_path):
    failed = {-1: {"input_pct": -1, "failure": "no operating point"}, 1: point(23, -0.375)}
    lines = sweep(tmp_path, failed).splitlines()
    assert lines[5].split()[-1] == "fail"


def test_corners_over_different_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="different inputs"):
        sweep(tmp_path, {-1: point(41, 0.1)})


def test_a_missing_or_garbled_corner_fails(tmp_path):
    with pytest.raises(OSError):
        sweeps.training_table(tmp_path)
    write_corner(tmp_path, "ss", {-1: {**point(40, 0.2), "dcc_code": "x"}})
    with pytest.raises(ValueError, match="garbled"):
        sweeps.training_rows(tmp_path / "ss" / "training.csv")


def test_training_runs_the_grid_or_one_input_on_it(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DUTY", raising=False)
    assert training.inputs() == tuple(range(-8, 9))
    monkeypatch.setenv("SIGNOFF_DUTY", "-3.0")
    assert training.inputs() == (-3,)
    monkeypatch.setenv("SIGNOFF_DUTY", "2.5")
    with pytest.raises(ValueError):
        training.inputs()


def launch_run(folder, name, low, high, errors, extra=""):
    run = folder / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"d8_offset_min_ps = {low}\nd8_offset_max_ps = {high}\n"
                                     f"errors = {errors}\n{extra}")
    return run


def test_d8_window_known_answer(tmp_path):
    launch_run(tmp_path, "ss_launch_ps_90.0_wire_2", 13.4, 16.5, 0)
    launch_run(tmp_path, "ff_launch_ps_90.0", 53.2, 55.0, 2)
    launch_run(tmp_path, "ss_launch_ps_90.0", 23.9, 26.6, 0)
    (tmp_path / "unrelated").mkdir()

    lines = sweeps.d8_window_table(tmp_path).splitlines()

    assert [line.split() for line in lines[3:6]] == [
        ["ss", "1", "90", "23.9", "to", "26.6", "0"],
        ["ss", "2", "90", "13.4", "to", "16.5", "0"],
        ["ff", "1", "90", "53.2", "to", "55.0", "2"],
    ]


@pytest.mark.parametrize("extra, message", [("errors = 0\n", "printed twice"), ("", None)])
def test_d8_window_repeated_or_missing_figure(tmp_path, extra, message):
    run = launch_run(tmp_path, "ff_launch_ps_110.0", 73.2, 75.0, 0, extra)
    if message is None:
        (run / "command.log").write_text("d8_offset_min_ps = 73.2\nerrors = 0\n")
        message = "not the d8 offsets"

    with pytest.raises(ValueError, match=message):
        sweeps.d8_window_table(tmp_path)


def test_d8_window_garbled_or_empty(tmp_path):
    with pytest.raises(ValueError, match="no launch run"):
        sweeps.d8_window_table(tmp_path)

    (tmp_path / "ff_launch_ps_110.0").mkdir()
    with pytest.raises(ValueError, match="no command.log"):
        sweeps.d8_window_table(tmp_path)
