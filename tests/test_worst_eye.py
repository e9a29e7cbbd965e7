import numpy as np
import pytest

from tx16 import margins, plots

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, lines, folders):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    for name in folders:
        folder = tmp_path / "spec" / "lane" / name
        folder.mkdir(parents=True)
        np.savez(folder / "lane_eye.npz", time=np.zeros(2))
    return tmp_path


def test_least_height_over_both_wire_settings(tmp_path):
    run = run_folder(tmp_path, [
        "eye_height,ss duty=8.0,231.4,mV,configured",
        "eye_height,tt duty=-8.0,243.1,mV,configured",
        "eye_height_wire2x,ss duty=-8.0 wire=2,228.9,mV,configured",
        "eye_width,ss duty=-8.0,0.5,UI,configured",
    ], ["ss_duty_8.0", "tt_duty_-8.0", "ss_duty_-8.0_wire_2"])

    folder, where, height = plots.worst_eye(run)

    assert folder == run / "spec" / "lane" / "ss_duty_-8.0_wire_2"
    assert (where, height) == ("ss duty=-8.0 wire=2", 228.9)


@pytest.mark.parametrize("order", [1, -1])
def test_order_does_not_pick(tmp_path, order):
    lines = ["eye_height,ff duty=8.0,239.6,mV,configured", "eye_height,ss duty=8.0,231.4,mV,configured"]
    run = run_folder(tmp_path, lines[::order], ["ff_duty_8.0", "ss_duty_8.0"])

    assert plots.worst_eye(run)[1:] == ("ss duty=8.0", 231.4)


def test_no_eye_row_fails(tmp_path):
    run = run_folder(tmp_path, ["eye_width,ss duty=8.0,0.9,UI,configured"], [])

    with pytest.raises(margins.MarginError):
        plots.worst_eye(run)


def test_missing_folder_fails(tmp_path):
    run = run_folder(tmp_path, ["eye_height,ss duty=8.0,231.4,mV,configured"], ["ss_duty_-8.0"])

    with pytest.raises(margins.MarginError):
        plots.worst_eye(run)


def test_garbled_value_fails(tmp_path):
    run = run_folder(tmp_path, ["eye_height,ss duty=8.0,wide,mV,configured"], ["ss_duty_8.0"])

    with pytest.raises(margins.MarginError):
        plots.worst_eye(run)
