import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic


def project_copy(folder, patch=None):
    """The RTL and the logic benches in a folder of their own, with a planted bug if given."""
    for part in ("rtl", "bench", "model"):
        shutil.copytree(ROOT / part, folder / part)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=folder, check=True)
    return folder


@pytest.fixture(scope="module")
def clean_model(tmp_path_factory):
    work = tmp_path_factory.mktemp("clean")
    return logic.built.logic(ROOT), work


def run_case(binary, work, name, *extra):
    entry = {case[0]: case for case in logic.CASES}[name]
    return logic.run_case(binary, logic.default_params(ROOT), work, *entry, extra=extra)


# reset test

def test_reset_test_passes_on_the_design(tmp_path):
    figures = logic.reset_test(ROOT, ROOT / "rtl", tmp_path)
    assert figures == {"reset_unknowns": 0, "reset_bits": 53}


def test_reset_test_finds_a_register_without_reset(tmp_path):
    root = project_copy(tmp_path / "copy", "tests/faults/logic_reset.patch")
    figures = logic.reset_test(root, root / "rtl", tmp_path)
    # post_en and the FFE read-back
    assert figures["reset_unknowns"] >= 15
    assert figures["reset_bits"] == 53


@pytest.mark.parametrize("text", [
    "",
    "reset_unknowns = 0\n",
    "reset_bits = 53\n",
    "reset_unknowns = 0\nreset_unknowns = 1\nreset_bits = 53\n",
    "reset_unknowns = x\nreset_bits = 53\n",
])
def test_reset_figures_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.reset_figures(text)


def test_reset_figures_read():
    text = "unknown output bit 3 at 100 ps\nreset_unknowns = 2\nreset_bits = 53\n"
    assert logic.reset_figures(text) == {"reset_unknowns": 2, "reset_bits": 53}


# verdicts

@pytest.mark.parametrize("code, output, expected", [
    (0, "case train_zero pass\n", "pass"),
    (0, "case train_zero fail: no lock\n", "fail: no lock"),
    (1, "case train_zero pass\n", "fail: exit 1"),
    (0, "", "fail: 0 verdict lines, exit 0"),
    (0, "case train_zero pass\ncase train_zero pass\n", "fail: 2 verdict lines, exit 0"),
    (0, "case registers pass\n", "fail: verdict for registers"),
    (0, "MISSING dcc_code=9 input_pct=-8\ncase train_zero pass\n",
     "fail: the model stopped on a missing table entry"),
    (0, "case train_zero passed\n", "fail: 0 verdict lines, exit 0"),
])
def test_verdict(code, output, expected):
    assert logic.verdict("train_zero", code, output) == expected


def test_params_copy_replaces_one_line_a_key(tmp_path):
    base = tmp_path / "base.params"
    base.write_text("vdd 0.7\ncmp_offset_mv 0.4  # mV\nshort_ratio 0.02\n")
    changes = {"short_ratio": 0.29, "cmp_offset_mv": 50.0}
    text = logic.write_params(base, changes, tmp_path / "out.params").read_text()
    assert text.splitlines() == ["vdd 0.7", "cmp_offset_mv 50.0", "short_ratio 0.29"]
    assert base.read_text().startswith("vdd 0.7\ncmp_offset_mv 0.4")


@pytest.mark.parametrize("text", ["vdd 0.7\n", "short_ratio 0.02\nshort_ratio 0.03\n"])
def test_params_copy_needs_exactly_one_line(tmp_path, text):
    base = tmp_path / "base.params"
    base.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.write_params(base, {"short_ratio": 0.29}, tmp_path / "out.params")


def test_bench_needs_the_tt_table(tmp_path, monkeypatch):
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "model_linear.params").write_text("vdd 0.7\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    with pytest.raises(logic.BenchError, match="model_tt.params"):
        logic.main(["--root", str(tmp_path)])


# cases on the model

def test_training_passes_and_a_tight_limit_fails(clean_model):
    binary, work = clean_model
    assert run_case(binary, work, "train_minus8") == "pass"
    result = run_case(binary, work, "train_minus8", "+duty_limit_pct=0.05")
    assert result.startswith("fail: ck8 duty")


TABLE = """vdd 0.7
dcc_input 0 -15.0
dcc_input 1 -8.0
dcc 0 32 30.0 -300.0
dcc 1 32 41.5 -120.0
dcc 1 33 41.9 -115.0
cmp_trim_step_mv 2.0
"""


def test_leak_ratio_lets_the_steps_through_at_the_code_and_input():
    assert logic.leak_ratio(TABLE, 13.5, -8.0, 32) == pytest.approx(13.5 * 2.0 / 120.0)
    assert logic.leak_ratio(TABLE, 13.5, -8.0, 33) == pytest.approx(13.5 * 2.0 / 115.0)
    assert logic.leak_ratio(TABLE, 10, -15.0, 32) == pytest.approx(10 * 2.0 / 300.0)


@pytest.mark.parametrize("garble", ["no step", "no input", "no code", "text"])
def test_leak_ratio_needs_its_table_lines(garble):
    text = {"no step": TABLE.replace("cmp_trim_step_mv 2.0\n", ""),
            "no input": TABLE.replace("dcc_input 1 -8.0\n", ""),
            "no code": TABLE.replace("dcc 1 32 41.5 -120.0\n", ""),
            "text": TABLE.replace("-120.0", "-12o.0")}[garble]
    with pytest.raises(logic.BenchError):
        logic.leak_ratio(text, 13.5, -8.0, 32)
