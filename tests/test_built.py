import os

import pytest

from tx16 import built


def project(tmp_path):
    for name in ("rtl/a.sv", "model/b.sv", "bench/model_tb.sv"):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("module m; endmodule\n")
        os.utime(path, (1000, 1000))
    return tmp_path


def binary(tmp_path, when):
    path = tmp_path / "build" / "model" / "Vmodel_tb"
    path.parent.mkdir(parents=True)
    path.write_text("")
    os.utime(path, (when, when))
    return path


def test_a_binary_newer_than_its_sources_is_used(tmp_path):
    root = project(tmp_path)
    path = binary(root, 2000)
    assert built.model(root) == path


def test_a_binary_older_than_one_source_fails(tmp_path):
    root = project(tmp_path)
    binary(root, 2000)
    os.utime(root / "model" / "b.sv", (3000, 3000))
    with pytest.raises(built.StaleBinary, match="b.sv"):
        built.model(root)


def test_a_missing_binary_or_source_fails(tmp_path):
    root = project(tmp_path)
    with pytest.raises(built.StaleBinary, match="not built"):
        built.model(root)
    binary(root, 2000)
    (root / "bench" / "model_tb.sv").unlink()
    with pytest.raises(built.StaleBinary, match="missing"):
        built.model(root)
    with pytest.raises(built.StaleBinary, match="missing"):
        built.logic(root)


def test_the_dcc_bench_binary_follows_the_logic_and_its_bench_top(tmp_path):
    root = project(tmp_path)
    (root / "bench" / "dcc_tb.sv").write_text("module dcc_tb; endmodule\n")
    os.utime(root / "bench" / "dcc_tb.sv", (1000, 1000))
    path = root / "build" / "dcc" / "Vdcc_tb"
    path.parent.mkdir(parents=True)
    path.write_text("")
    os.utime(path, (2000, 2000))
    assert built.dcc(root) == path
    os.utime(root / "model" / "b.sv", (3000, 3000))
    assert built.dcc(root) == path
    os.utime(root / "rtl" / "a.sv", (3000, 3000))
    with pytest.raises(built.StaleBinary, match="a.sv"):
        built.dcc(root)
    os.utime(root / "rtl" / "a.sv", (1000, 1000))
    os.utime(root / "bench" / "dcc_tb.sv", (3000, 3000))
    with pytest.raises(built.StaleBinary, match="dcc_tb.sv"):
        built.dcc(root)
