import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import flow


def setup_path(slack, start="regs.ffe_code[3]$_DFFE_PP0P_", delay=150.0, network=230.0):
    arrival = network + delay
    required = arrival + slack
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: {start} (rising edge-triggered flip-flop clocked by ck500)
Endpoint: dcc.code[2]$_DFF_PP0_ (rising edge-triggered flip-flop clocked by ck500)
Path Group: ck500
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock ck500 (rise edge)
 {network:7.3f}  {network:7.3f}   clock network delay (propagated)
   0.000  {network:7.3f} ^ {start}/CLK (DFFASRHQNx1_ASAP7_75t_R)
 {delay - 40:7.3f}  {network + delay - 40:7.3f} ^ {start}/QN (DFFASRHQNx1_ASAP7_75t_R)
  40.000  {arrival:7.3f} v dcc.code[2]$_DFF_PP0_/D (DFFASRHQNx1_ASAP7_75t_R)
          {arrival:7.3f}   data arrival time

2000.000 2000.000   clock ck500 (rise edge)
-----------------------------------------------------------
          {required:7.3f}   data required time
         {-arrival:8.3f}   data arrival time
-----------------------------------------------------------
          {slack:7.3f}   slack ({state})

"""


# worst slack

def test_worst_slack_reads_the_value_in_ps():
    assert flow.worst_slack(setup_path(123.456)) == pytest.approx(123.456)


@pytest.mark.parametrize("first, second", [(87.5, -12.25), (-12.25, 87.5)])
def test_worst_slack_takes_the_least_of_all_groups(first, second):
    text = setup_path(first) + setup_path(second)
    assert flow.worst_slack(text) == -12.25


def test_worst_slack_keeps_a_violation_negative():
    assert flow.worst_slack(setup_path(-3.5)) == -3.5


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    setup_path(10.0).replace("slack (MET)", "slack (PENDING)"),
    setup_path(10.0).replace("slack (MET)", "slack (VIOLATED)"),
    setup_path(10.0).replace("  10.000   slack", "  ten   slack"),
])
def test_worst_slack_refuses_an_unreadable_report(text):
    with pytest.raises(flow.BenchError):
        flow.worst_slack(text)


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read_report(tmp_path / "slow.setup.rpt")


# timing session log

def test_kit_liberty_warning_passes():
    flow.check_log("read_liberty x.lib\n[WARNING STA-1212] x.lib line 13156, timing group from output port.\n")


@pytest.mark.parametrize("line", [
    "[WARNING STA-0366] port 'ck2' not found.",
    "[WARNING STA-0337] instance 'reset1[1]' not found.",
    "[ERROR STA-0564] report_units positional arguments not supported.",
])
def test_any_other_warning_fails(line):
    with pytest.raises(flow.BenchError):
        flow.check_log(f"read_sdc constraint.sdc\n{line}\n")


# units

def test_time_unit_is_read():
    text = " time 1ps\n capacitance 1fF\n resistance 1kohm\n"
    assert flow.time_unit(text) == "ps"


def test_time_unit_in_ns_is_reported_as_such():
    assert flow.time_unit(" time 1ns\n capacitance 1pF\n") == "ns"


@pytest.mark.parametrize("text", ["", " capacitance 1fF\n", " time 1ps\n time 1ns\n"])
def test_time_unit_missing_or_twice_raises(text):
    with pytest.raises(flow.BenchError):
        flow.time_unit(text)


# derate

def test_data_delay_counts_from_the_startpoint_pin():
    assert flow.data_delay(setup_path(50.0, delay=150.0, network=230.0)) == pytest.approx(150.0)


def test_derate_is_measured_from_the_delays():
    late = flow.derate_pct(setup_path(5, delay=157.5), setup_path(5, delay=150.0),
                           setup_path(5, delay=95.0), setup_path(5, delay=100.0))
    assert late == pytest.approx(5.0)


@pytest.mark.parametrize("late, early, expected", [(1.10, 0.95, 5.0), (1.05, 0.90, 5.0), (1.05, 0.98, 2.0)])
def test_derate_reports_the_smaller_side(late, early, expected):
    value = flow.derate_pct(setup_path(5, delay=200.0 * late), setup_path(5, delay=200.0),
                            setup_path(5, delay=80.0 * early), setup_path(5, delay=80.0))
    assert value == pytest.approx(expected)


def test_no_derate_reads_zero_not_five():
    path = setup_path(5, delay=120.0)
    assert flow.derate_pct(path, path, path, path) == pytest.approx(0.0)


@pytest.mark.parametrize("text", [
    "",
    setup_path(5) + setup_path(6),
    "\n".join(line for line in setup_path(5).splitlines() if "^" not in line and " v " not in line),
])
def test_data_delay_refuses_anything_but_one_path(text):
    with pytest.raises(flow.BenchError):
        flow.data_delay(text)


# route violations

def drc_report(count):
    entry = ("violation type: Short\n\tsrcs: net12 net40\n"
             "\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer M2\n")
    return entry * count


def metrics(count):
    return json.dumps({"detailedroute__route__wirelength": 5120, flow.DRC_METRIC: count})


def test_violations_are_counted_not_forced():
    assert flow.route_violations(metrics(3), drc_report(3)) == 3


def test_clean_route_reads_zero():
    assert flow.route_violations(metrics(0), "") == 0


def test_report_and_metrics_must_agree():
    with pytest.raises(flow.BenchError):
        flow.route_violations(metrics(0), drc_report(3))


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"detailedroute__route__wirelength": 5120}),
    json.dumps({flow.DRC_METRIC: "ERR"}),
    json.dumps({flow.DRC_METRIC: -1}),
    json.dumps({flow.DRC_METRIC: 2.5}),
])
def test_unreadable_route_metrics_raise(text):
    with pytest.raises(flow.BenchError):
        flow.route_violations(text)


# whole bench on reports left in a run folder, the flow itself not run

def leave_timing(folder, stage, slacks):
    reports = folder / "timing" / stage
    reports.mkdir(parents=True)
    for corner in flow.CORNERS:
        prefix = reports / corner
        (reports / f"{corner}.log").write_text("read_sdc constraint.sdc\n")
        Path(f"{prefix}.units.rpt").write_text(" time 1ps\n capacitance 1fF\n")
        Path(f"{prefix}.setup.rpt").write_text(setup_path(400.0) + setup_path(slacks[corner, "setup"]))
        Path(f"{prefix}.hold.rpt").write_text(setup_path(slacks[corner, "hold"]) + setup_path(300.0))
        Path(f"{prefix}.late_derated.rpt").write_text(setup_path(5, delay=210.0))
        Path(f"{prefix}.late_plain.rpt").write_text(setup_path(5, delay=200.0))
        Path(f"{prefix}.early_derated.rpt").write_text(setup_path(5, delay=57.0))
        Path(f"{prefix}.early_plain.rpt").write_text(setup_path(5, delay=60.0))


def leave_run(folder, slacks, violations, tree_slacks=None):
    results, logs, reports = flow.folders(folder)
    for path in (results, logs, reports):
        path.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        (results / name).write_text("")
    (logs / "5_2_route.json").write_text(metrics(violations))
    (reports / "5_route_drc.rpt").write_text(drc_report(violations))
    leave_timing(folder, "cts", tree_slacks or {key: value + 1.0 for key, value in slacks.items()})
    leave_timing(folder, "finish", slacks)


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_bench_prints_each_corner_and_check_in_its_place(tmp_path, monkeypatch, capsys):
    slacks = {("slow", "setup"): 11.5, ("slow", "hold"): 22.5, ("fast", "setup"): 33.5, ("fast", "hold"): 44.5}
    leave_run(tmp_path, slacks, 3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "orfs", lambda *args, **kwargs: None)
    flow.main(["--reuse"])
    printed = figures(capsys.readouterr().out)
    assert printed["setup_slack_slow_ps"] == "11.5"
    assert printed["hold_slack_slow_ps"] == "22.5"
    assert printed["setup_slack_fast_ps"] == "33.5"
    assert printed["hold_slack_fast_ps"] == "44.5"
    assert printed["route_violations"] == "3"
    assert printed["derate_pct"] == "5.00"


def test_bench_stops_on_a_missing_corner_report(tmp_path, monkeypatch):
    slacks = {(corner, check): 10.0 for corner in flow.CORNERS for check in ("setup", "hold")}
    leave_run(tmp_path, slacks, 0)
    (tmp_path / "timing" / "finish" / "fast.hold.rpt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "orfs", lambda *args, **kwargs: None)
    with pytest.raises(flow.BenchError):
        flow.main(["--reuse"])


def test_flow_environment_drops_the_parent_make():
    base = {"PATH": "/usr/bin", "MAKEFLAGS": " -j3 --jobserver-auth=fifo:/tmp/x", "MFLAGS": "-j3",
            "MAKELEVEL": "2", "MAKEOVERRIDES": "", "TMPDIR": "/a/long/folder"}

    env = flow.flow_environment(base, "/work/run", TX16_CORNER="slow")

    assert not {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"} & set(env)
    assert env["PATH"] == "/usr/bin" and env["TMPDIR"] == "/tmp" and env["WORK_HOME"] == "/work/run"
    assert env["NUM_CORES"] == str(flow.CORES) and env["TX16_CORNER"] == "slow"
    assert base["MAKEFLAGS"].startswith(" -j3")


@pytest.mark.parametrize("corner, kind", [("slow", "setup"), ("slow", "hold"), ("fast", "setup"), ("fast", "hold")])
def test_a_negative_slack_after_the_tree_stops_the_flow(corner, kind):
    timing = {name: {"setup": 12.0, "hold": 3.0, "derate": 5.0} for name in flow.CORNERS}
    assert not flow.misses(timing)

    timing[corner][kind] = -0.1
    assert flow.misses(timing)


def test_zero_slack_routes_on():
    assert not flow.misses({name: {"setup": 0.0, "hold": 0.0} for name in flow.CORNERS})


def run_stages(folder, monkeypatch, capsys):
    """The bench's main on a left run, its flow stages recorded instead of run."""
    stages = []
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(flow, "orfs", lambda *args, **kwargs: None)
    monkeypatch.setattr(flow, "run_stage", lambda work, stage: stages.append(stage))
    flow.main([])
    return stages, figures(capsys.readouterr().out)


def test_bench_prints_the_tree_stage_when_it_misses(tmp_path, monkeypatch, capsys):
    slacks = {(corner, check): 10.0 for corner in flow.CORNERS for check in ("setup", "hold")}
    tree = {("slow", "setup"): -41.5, ("slow", "hold"): 2.5, ("fast", "setup"): 63.5, ("fast", "hold"): 4.5}
    leave_run(tmp_path, slacks, 0, tree)
    stages, printed = run_stages(tmp_path, monkeypatch, capsys)

    assert stages == ["cts"]
    assert printed["setup_slack_slow_ps"] == "-41.5"
    assert printed["hold_slack_fast_ps"] == "4.5"
    assert "route_violations" not in printed


def test_bench_routes_when_the_tree_stage_meets(tmp_path, monkeypatch, capsys):
    slacks = {(corner, check): 7.0 for corner in flow.CORNERS for check in ("setup", "hold")}
    leave_run(tmp_path, slacks, 2)
    stages, printed = run_stages(tmp_path, monkeypatch, capsys)

    assert stages == ["cts", "finish"]
    assert printed["setup_slack_slow_ps"] == "7.0"
    assert printed["route_violations"] == "2"
