import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import model
from tx16 import blocks

FIGURES = {"dcc_code": 30, "trim_code": -2, "ffe_code": 3, "ck8_duty_pct": 50.1, "dcc_residual_pct": 0.4,
           "dcc_lock_us": 6.5, "eye_height_mv": 180.0, "eye_width_ui": 0.8, "eye_width_1e12_ui": 0.7,
           "errors": 0, "bits": 100000, "flags": 33}

# fake model binary that asks for code 40 until the table holds it
FAKE = """#!{python}
import sys
arguments = dict(item[1:].split("=", 1) for item in sys.argv[1:] if "=" in item)
text = open(arguments["params"]).read()
duty = float(arguments["input_duty_pct"])
{body}
"""
ASKS = """if " 40 " not in "".join(line for line in text.splitlines() if line.startswith("dcc ")):
    print(f"MISSING dcc_code=40 input_pct={duty:g}")
    print("model: stopped on a missing table entry")
    sys.exit(0)
""" + "".join(f'print("{name} = {value}")\n' for name, value in FIGURES.items())


def fake_binary(folder, body):
    path = Path(folder) / "Vmodel_tb"
    path.write_text(FAKE.format(python=sys.executable, body=body))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def parameters():
    scalars = dict.fromkeys(blocks.SCALARS, 1.0)
    return blocks.Parameters(0.7, scalars, [np.zeros(4)] * 16)


# worst of the inputs

RUNS = {
    -8.0: dict(FIGURES, eye_height_mv=150.0, eye_width_ui=0.82, dcc_residual_pct=0.9, errors=0, bits=100000,
               dcc_lock_us=7.0, eye_width_1e12_ui=0.71),
    0.0: dict(FIGURES, eye_height_mv=170.0, eye_width_ui=0.75, dcc_residual_pct=0.3, errors=2, bits=100032,
              dcc_lock_us=5.0, eye_width_1e12_ui=0.66),
    8.0: dict(FIGURES, eye_height_mv=160.0, eye_width_ui=0.80, dcc_residual_pct=1.2, errors=0, bits=100064,
              dcc_lock_us=9.0, eye_width_1e12_ui=0.69),
}


@pytest.mark.parametrize("order", [[-8.0, 0.0, 8.0], [8.0, 0.0, -8.0], [0.0, 8.0, -8.0]])
def test_worst_takes_each_figure_at_its_worst(order):
    summary = model.worst({duty: RUNS[duty] for duty in order})
    assert summary == {"eye_height_mv": 150.0, "eye_width_ui": 0.75, "dcc_residual_pct": 1.2, "errors": 2,
                       "bits": 100032, "dcc_lock_us": 9.0, "eye_width_1e12_ui": 0.66}


@pytest.mark.parametrize("order", [[-8.0, 8.0], [8.0, -8.0]])
def test_worst_run_without_errors_is_the_lowest_eye(order):
    assert model.worst({duty: RUNS[duty] for duty in order})["bits"] == 100000


def test_worst_needs_a_run():
    with pytest.raises(ValueError):
        model.worst({})


# model runs

def test_model_run_reports_a_missing_entry_and_a_clean_end(tmp_path):
    binary = fake_binary(tmp_path, ASKS)
    params = tmp_path / "model.params"
    params.write_text("dcc 0 32 50.0 1.0\n")
    assert model.run_model(binary, params, -8.0, tmp_path, "first") [0] == (40, -8.0)
    params.write_text("dcc 0 32 50.0 1.0\ndcc 0 40 51.0 2.0\n")
    entry, text = model.run_model(binary, params, -8.0, tmp_path, "second")
    assert entry is None and "eye_height_mv = 180.0" in text
    assert (tmp_path / "second.log").is_file()


@pytest.mark.parametrize("body", [
    "sys.exit(3)",
    'print("%Error: model/tx16_line.sv:40: Assertion failed")',
    'print("MISSING dcc_code=40 input_pct=0")',
])
def test_model_run_fails_on_an_error_or_a_stray_missing_line(tmp_path, body):
    binary = fake_binary(tmp_path, body)
    params = tmp_path / "model.params"
    params.write_text("")
    with pytest.raises((model.ModelError, ValueError)):
        model.run_model(binary, params, 0.0, tmp_path, "run")


def test_model_run_fails_without_its_binary(tmp_path):
    with pytest.raises(OSError):
        model.run_model(tmp_path / "Vmodel_tb", tmp_path / "model.params", 0.0, tmp_path, "run")


def test_model_task_measures_each_missing_entry_and_reruns(tmp_path, monkeypatch):
    measured = []

    def measure_code(column, code, vdd, folder):
        measured.append(code)
        column.figures[code] = (51.0, 0.002)
        return column.figures[code]

    monkeypatch.setattr(blocks, "measure_code", measure_code)
    column = blocks.Column(-8.0, {32: (50.0, 0.001)})
    figures, column, _, attempts = model.model_task(fake_binary(tmp_path, ASKS), parameters(), column, 0.7,
                                                    tmp_path / "run", (), model.FIGURES, "test")
    assert measured == [40] and attempts == 1
    assert figures["eye_height_mv"] == 180.0 and figures["bits"] == 100000
    assert sorted(column.figures) == [32, 40]


def test_model_task_fails_when_the_entry_is_already_there(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "measure_code", lambda column, code, vdd, folder: None)
    column = blocks.Column(-8.0, {32: (50.0, 0.001)})
    with pytest.raises(model.ModelError):
        model.model_task(fake_binary(tmp_path, ASKS), parameters(), column, 0.7, tmp_path / "run", (),
                         model.FIGURES, "test")


def test_model_task_fails_on_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "measure_code", lambda column, code, vdd, folder: None)
    column = blocks.Column(-8.0, {32: (50.0, 0.001), 40: (51.0, 0.002)})
    binary = fake_binary(tmp_path, 'print("dcc_code = 30")')
    with pytest.raises(model.ModelError):
        model.model_task(binary, parameters(), column, 0.7, tmp_path / "run", (), model.FIGURES, "test")


def test_common_parameters_take_each_block(monkeypatch):
    results = {"dcc_tau": 1.9, "detector": (7.2, 0.005), "comparator": (0.06, 2.5, 122.0, {}),
               "dividers": (10.0, 91.0),
               "step0": {(0, "rising"): np.linspace(-0.2, 0.2, blocks.STEP_SAMPLES),
                         (0, "falling"): np.linspace(-0.2, 0.2, blocks.STEP_SAMPLES)},
               "step15": {(15, "rising"): np.linspace(-0.08, 0.08, blocks.STEP_SAMPLES)}}
    parameters = model.common_parameters(0.7, results)
    assert parameters.scalars["cmp_trim_step_mv"] == 2.5 and parameters.scalars["div_max_duty_pct"] == 91.0
    assert parameters.scalars["short_ratio"] == 0.005 and parameters.scalars["odd_skew_ps"] == pytest.approx(0)
    assert parameters.steps[15] == pytest.approx(np.linspace(-0.08, 0.08, blocks.STEP_SAMPLES))
