import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ("slow", "fast")
SEED = 1
CORES = 2
DESIGN = "tx16_logic"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+data arrival time\s*$")
PIN = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+[\^v]\s+\S+")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)
UNIT = re.compile(r"^\s*time\s+1(\S+)\s*$")
DRC_METRIC = "detailedroute__route__drc_errors"
# the kit's Liberty has timing groups on some output pins, which OpenSTA skips
KIT_WARNINGS = ("STA-1212",)
MESSAGE = re.compile(r"^\[(WARNING|ERROR) (\S+)\]")


class BenchError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no report {path}")
    return path.read_text()


def time_unit(text):
    units = [match.group(1) for match in map(UNIT.match, text.splitlines()) if match]
    if len(units) != 1:
        raise BenchError(f"{len(units)} time units reported")
    return units[0]


def check_log(text):
    """A timing session's log may hold no warning or error but the kit's own."""
    for line in text.splitlines():
        match = MESSAGE.match(line)
        if match and match.group(2) not in KIT_WARNINGS:
            raise BenchError(f"timing session: {line.strip()}")


def worst_slack(text):
    """Least slack over every path group of an OpenSTA report, in the report's unit."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise BenchError(f"unreadable slack line '{line.strip()}'")
        value = float(match.group(1))
        if (match.group(2) == "MET") != (value >= 0):
            raise BenchError(f"slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise BenchError("the report holds no path")
    return min(slacks)


def data_delay(text):
    """Delay of the one path in a report from its startpoint pin to its data arrival."""
    lines = text.splitlines()
    paths = sum(1 for line in lines if line.startswith("Startpoint:"))
    if paths != 1:
        raise BenchError(f"{paths} paths where one was asked for")
    arrivals = [float(match.group(1)) for match in map(ARRIVAL.match, lines) if match]
    # the summary repeats the arrival with its sign turned
    if not arrivals or any(abs(abs(value) - arrivals[0]) > 1e-6 for value in arrivals):
        raise BenchError(f"data arrival times {arrivals}")
    start = None
    for line in lines:
        match = PIN.match(line)
        if match:
            start = float(match.group(2))
            break
        if ARRIVAL.match(line):
            break
    if start is None:
        raise BenchError("the path has no startpoint pin")
    delay = arrivals[0] - start
    if not delay > 0:
        raise BenchError(f"data path delay {delay} is not positive")
    return delay


def derate_pct(late_derated, late_plain, early_derated, early_plain):
    """Smaller of the late and early derates, each from one path's delay with and without it."""
    late = (data_delay(late_derated) / data_delay(late_plain) - 1) * 100
    early = (1 - data_delay(early_derated) / data_delay(early_plain)) * 100
    return min(late, early)


def route_violations(metrics_text, drc_text=None):
    """The detailed router's count from its metrics, checked against its DRC report where one is left."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable route metrics: {error}") from None
    if DRC_METRIC not in metrics:
        raise BenchError(f"the route metrics have no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BenchError(f"{DRC_METRIC} is {count!r}")
    if drc_text is not None:
        listed = sum(1 for line in drc_text.splitlines() if VIOLATION.match(line))
        if listed != count:
            raise BenchError(f"the DRC report lists {listed} violations, the metrics {count}")
    return count


# a make above the sign-off run (make test) leaves its job server in MAKEFLAGS, and the flow's
# make then ran its steps side by side and stopped at once on a floorplan file not yet written
PARENT_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def flow_environment(base, work, **extra):
    env = {name: value for name, value in base.items() if name not in PARENT_MAKE}
    env.update(TMPDIR="/tmp", NUM_CORES=str(CORES), OR_SEED=str(SEED), WORK_HOME=str(work))
    env.update(extra)
    return env


def orfs(work, target, log, **extra):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold the OpenROAD flow")
    env = flow_environment(os.environ, work, **extra)
    command = ["make", "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", target]
    with open(log, "w") as handle:
        code = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise BenchError(f"make {target} exit {code}, see {log}")


def folders(work):
    tail = Path("asap7") / DESIGN / "base"
    return work / "results" / tail, work / "logs" / tail, work / "reports" / tail


# the database timed after each stage, with its parasitics (none: estimated from placement)
STAGES = {"cts": ("4_cts.odb", ""), "finish": ("6_final.odb", "6_final.spef")}


def run_stage(work, stage):
    if stage == "cts":
        for name in ("results", "logs", "reports", "objects", "timing"):
            shutil.rmtree(work / name, ignore_errors=True)
    orfs(work, stage, work / f"flow_{stage}.log")


def misses(timing):
    """True when any corner's setup or hold slack is negative."""
    return any(figures[kind] < 0 for figures in timing.values() for kind in ("setup", "hold"))


def time_corner(work, corner, stage="finish"):
    odb, spef = STAGES[stage]
    reports = work / "timing" / stage
    reports.mkdir(parents=True, exist_ok=True)
    orfs(work, "run", reports / f"{corner}.log", RUN_SCRIPT=str(ROOT / "flow" / "timing.tcl"),
         TX16_CORNER=corner, TX16_SDC=str(ROOT / "flow" / "constraint.sdc"), TX16_REPORTS=str(reports),
         TX16_ODB=odb, TX16_SPEF=spef)
    check_log(read_report(reports / f"{corner}.log"))
    prefix = reports / corner
    unit = time_unit(read_report(f"{prefix}.units.rpt"))
    if unit != "ps":
        raise BenchError(f"the {corner} reports are in {unit}, not ps")
    return {
        "setup": worst_slack(read_report(f"{prefix}.setup.rpt")),
        "hold": worst_slack(read_report(f"{prefix}.hold.rpt")),
        "derate": derate_pct(*(read_report(f"{prefix}.{name}.rpt")
                               for name in ("late_derated", "late_plain", "early_derated", "early_plain"))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="time the routed logic left by the last run")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    results, logs, reports = folders(work)

    # the logic is timed once the tree is built, and routing only follows if it meets timing
    # there: a miss after the tree is printed as the figures, since routing does not mend it
    if not args.reuse:
        run_stage(work, "cts")
    timing = {corner: time_corner(work, corner, "cts") for corner in CORNERS}
    stage = "cts"
    violations = None
    if not misses(timing):
        if not args.reuse:
            run_stage(work, "finish")
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            if not (results / name).is_file():
                raise BenchError(f"the flow left no {name}")
        drc = reports / "5_route_drc.rpt"
        violations = route_violations(read_report(logs / "5_2_route.json"),
                                      drc.read_text() if drc.is_file() else None)
        timing = {corner: time_corner(work, corner) for corner in CORNERS}
        stage = "finish"

    print(f"timed after {stage}", file=sys.stderr)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ps = {timing[corner]['setup']:.1f}")
        print(f"hold_slack_{corner}_ps = {timing[corner]['hold']:.1f}")
    if violations is not None:
        print(f"route_violations = {violations}")
    print(f"derate_pct = {min(timing[corner]['derate'] for corner in CORNERS):.2f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
