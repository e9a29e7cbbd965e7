import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tx16 import plots

ROOT = Path(__file__).resolve().parent.parent
LINEAR = ROOT / "tests" / "cases" / "model_linear.params"

KNOWN = """\
# time_us state dcc_code trim cal_short cmp_out ck8_duty_pct
0.00000 0 32 0 0 0 41.812
0.00421 1 32 0 1 0 41.812
0.01022 1 32 -3 1 0 41.812
0.13834 1 32 -3 1 1 41.812
0.56822 2 32 -3 0 1 41.812
0.75234 2 32 -3 0 0 41.812
0.76622 2 48 -3 0 0 41.812
0.90034 2 48 -3 0 1 48.050
"""


def write(tmp_path, text, name="training.trace"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_trace(tmp_path):
    trace = plots.read_trace(write(tmp_path, KNOWN))
    assert trace["time_us"].size == 8
    assert trace["time_us"][-1] == pytest.approx(0.90034)
    assert list(trace["state"]) == [0, 1, 1, 1, 2, 2, 2, 2]
    assert list(trace["trim"][:4]) == [0, 0, -3, -3]
    assert list(trace["dcc_code"][-2:]) == [48, 48]
    assert list(trace["cal_short"][:5]) == [0, 1, 1, 1, 0]
    assert list(trace["cmp_out"][-3:]) == [0, 0, 1]
    assert trace["ck8_duty_pct"][-1] == pytest.approx(48.05)


def test_decision_lines(tmp_path):
    trace = plots.read_trace(write(tmp_path, KNOWN))
    assert list(np.flatnonzero(plots.decisions(trace))) == [3, 5, 7]


@pytest.mark.parametrize("line", [
    "0.95 2 48 -3 0 1",
    "0.95 2 48 -3 0 1 48.0 7",
    "0.95 2 48 -3.5 0 1 48.0",
    "0.95 2 48 -3 0 2 48.0",
    "0.95 9 48 -3 0 1 48.0",
    "0.95 2 48 -3 0 1 nan",
    "0.95 2 48 -3 0 1 100.0",
    "0.50 2 48 -3 0 1 48.0",
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(ValueError):
        plots.read_trace(write(tmp_path, KNOWN + line + "\n"))


def test_missing_or_empty_trace_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_trace(tmp_path / "absent.trace")
    with pytest.raises(ValueError):
        plots.read_trace(write(tmp_path, "# time_us state dcc_code trim cal_short cmp_out ck8_duty_pct\n"))


def test_training_plot(tmp_path):
    out = tmp_path / "training.png"
    plots.training_plot(write(tmp_path, KNOWN), out, "training")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_model_writes_trace(tmp_path):
    """The model bench's trace on the linear table runs through every stage into tracking."""
    folder = Path(os.environ.get("MODEL_DIR", ROOT / "build" / "model"))
    build = subprocess.run(["make", "-C", str(ROOT), "model-build", f"MODEL_DIR={folder}"],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    path = tmp_path / "linear.trace"
    result = subprocess.run([str(folder / "Vmodel_tb"), f"+params={LINEAR}", "+input_duty_pct=-8",
                             "+train_only", "+pattern=prbs7", f"+trace={path}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    lock_us = float(next(line.split()[-1] for line in result.stdout.splitlines()
                         if line.startswith("dcc_lock_us = ")))

    trace = plots.read_trace(path)
    stages = [int(state) for index, state in enumerate(trace["state"])
              if index == 0 or state != trace["state"][index - 1]]
    assert stages == [0, 1, 2, 3, 4, 5]
    assert trace["time_us"][0] == 0.0
    assert trace["time_us"][trace["state"] == 5][0] == pytest.approx(lock_us, abs=0.01)
    assert lock_us + 2.5 < trace["time_us"][-1] <= lock_us + 3.0
    decided = plots.decisions(trace)
    trimming = (trace["state"] == 1) | (trace["state"] == 3)
    assert np.all(trace["cal_short"][decided & trimming] == 1)
    assert np.all(trace["cal_short"][decided & ~trimming] == 0)
    assert np.count_nonzero(decided & (trace["state"] == 2)) >= 6 * 8
