#!/usr/bin/env python3
"""tx16 model: block parameters on transistors, then the real-number model with the real logic."""

import argparse
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import blocks, built, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INPUTS = (-8.0, 0.0, 8.0)
FULL_INPUTS = (-15.0, -8.0, 0.0, 8.0, 15.0)
WORKERS = 3
# the model bench's own runs spread wider, because a planted fault reruns it corner after corner
# and waits on its wall time; the lane keeps three, as twelve of its runs share CI's cores
BENCH_WORKERS = 5
MAX_MISSING = 64
MODEL_TIMEOUT = 600
MIN_BITS = 100000
RECORD = "d8_record.txt"
# the far-end steps of FFE codes 0 and 15, one run each so that they run side by side
STEP_TASKS = {"step0": 0, "step15": blocks.POST_CODE}

FIGURES = ("dcc_code", "trim_code", "ffe_code", "ck8_duty_pct", "dcc_residual_pct", "dcc_lock_us",
           "eye_height_mv", "eye_width_ui", "eye_width_1e12_ui", "errors", "bits", "flags")
TRAIN_FIGURES = ("dcc_code", "trim_code", "ffe_code", "ck8_duty_pct", "eye_height_mv", "eye_width_ui")
MODEL_FAILURE = re.compile(r"^%(Error|Fatal)|Assertion failed", re.MULTILINE)


class ModelError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# block runs, one folder a task

def block_task(name, vdd, folder, duty=None, seed=None):
    """One block measurement in its own folder; returns its name, result and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = cpu_seconds()
    if name == "dcc_tau":
        result = blocks.dcc_tau(vdd, folder)
    elif name == "detector":
        result = blocks.detector(vdd, folder)
    elif name == "comparator":
        result = blocks.comparator(vdd, folder)
    elif name == "dividers":
        result = blocks.divider_limits(vdd, folder)
    elif name in STEP_TASKS:
        result = blocks.step_run(vdd, folder, STEP_TASKS[name])
    elif name == "column":
        result = blocks.start_column(duty, vdd, folder, seed)
    else:
        raise ValueError(f"no block task {name}")
    return name, duty, result, cpu_seconds() - before


def column_task(vdd, folder, column, codes):
    """Every code of codes at one column's input, chained; codes at which ck8 stops are returned apart."""
    before = cpu_seconds()
    stopped = []
    for code in codes:
        if any((code - blocks.MIDDLE_CODE) * (other - blocks.MIDDLE_CODE) > 0 for other in stopped):
            stopped.append(code)
            continue
        try:
            blocks.measure_code(column, code, vdd, folder)
        except spice.SimulationError as error:
            if "ck8" not in str(error):
                raise
            print(f"note: ck8 stopped at code {code}, input {column.duty_pct:+.0f} %: {error}", file=sys.stderr)
            stopped.append(code)
    return column, stopped, cpu_seconds() - before


def common_parameters(vdd, results):
    """Parameters from the block tasks' results, the dcc table left empty."""
    tau = results["dcc_tau"]
    detector_tau, short_ratio = results["detector"]
    offset, trim_step, delay, _ = results["comparator"]
    low, high = results["dividers"]
    steps, skew = blocks.step_figures({**results["step0"], **results["step15"]})
    scalars = {"dcc_tau_ns": tau, "detector_tau_ns": detector_tau, "short_ratio": short_ratio,
               "cmp_offset_mv": offset, "cmp_trim_step_mv": trim_step, "cmp_delay_ps": delay,
               "div_min_duty_pct": low, "div_max_duty_pct": high, "odd_skew_ps": skew}
    return blocks.Parameters(vdd, scalars, steps)


def measure_blocks(vdd, folder, inputs, pool):
    """Every block task and mid-scale of each input, spread over the pool.

    The input nearest zero starts from its operating point and the others
    are chained from it. Returns the parameters, the columns by input and
    the CPU of the block runs.
    """
    names = [*STEP_TASKS, "dcc_tau", "comparator", "detector", "dividers"]
    seed_duty = min(inputs, key=abs)
    seeded = pool.submit(block_task, "column", vdd, folder / f"table_{seed_duty:+.0f}", seed_duty)
    futures = [pool.submit(block_task, name, vdd, folder / name) for name in names]
    results, columns, cpu = {}, {}, 0.0

    def collect(future):
        name, duty, result, used = future.result()
        print(f"{name}{'' if duty is None else f' {duty:+.0f} %'}: {used:.1f} cpu s", file=sys.stderr)
        if name == "column":
            columns[duty] = result
        else:
            results[name] = result
        return used

    cpu += collect(seeded)
    chained = [pool.submit(block_task, "column", vdd, folder / f"table_{duty:+.0f}", duty, columns[seed_duty])
               for duty in inputs if duty != seed_duty]
    for future in futures + chained:
        cpu += collect(future)
    return common_parameters(vdd, results), columns, cpu


# the model

def run_model(binary, params, duty, folder, name, extra=()):
    """One model run; returns the missing table entry that stopped it (or None) and its output."""
    command = [str(binary), f"+params={params}", f"+input_duty_pct={duty:g}", *extra]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: the model ran past {MODEL_TIMEOUT} s") from None
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    entry = blocks.missing_entry(text)
    if result.returncode != 0:
        raise ModelError(f"{name}: the model exited {result.returncode}, see {name}.log")
    if MODEL_FAILURE.search(text):
        raise ModelError(f"{name}: the model reported '{MODEL_FAILURE.search(text).group(0)}', see {name}.log")
    return entry, text


def model_task(binary, parameters, column, vdd, folder, extra, names, title):
    """The model at one input, each table entry it lacks measured and added before it runs again.

    Returns the figures, the column with its new entries and the CPU of
    the transistor runs and of the model runs.
    """
    folder = Path(folder)
    (folder / "table").mkdir(parents=True, exist_ok=True)
    spent = {"blocks": 0.0, "model": 0.0}
    for attempt in range(MAX_MISSING + 1):
        parameters.table = {column.duty_pct: dict(column.figures)}
        params = folder / "model.params"
        params.write_text(blocks.parameter_text(parameters, title))
        before = cpu_seconds()
        entry, text = run_model(binary, params, column.duty_pct, folder, f"model{attempt}", extra)
        spent["model"] += cpu_seconds() - before
        if entry is None:
            try:
                figures = spice.measures(text, names)
            except spice.SimulationError as error:
                raise ModelError(f"model at {column.duty_pct:+.0f} %: {error}") from None
            return figures, column, spent, attempt
        code, duty = entry
        if abs(duty - column.duty_pct) > 1e-6:
            raise ModelError(f"the model asked for input {duty} % in a run at {column.duty_pct} %")
        if code in column.figures:
            raise ModelError(f"the model reports code {code} missing, but the table holds it")
        before = cpu_seconds()
        blocks.measure_code(column, code, vdd, folder / "table")
        spent["blocks"] += cpu_seconds() - before
    raise ModelError(f"the model still lacked table entries after {MAX_MISSING} reruns")


def worst(runs):
    """Worst figures over the inputs; the worst run (most errors, then the lowest eye) gives the bits."""
    if not runs:
        raise ValueError("no model run to judge")
    figures = list(runs.values())
    chosen = min(figures, key=lambda run: (-run["errors"], run["eye_height_mv"]))
    return {
        "eye_height_mv": min(run["eye_height_mv"] for run in figures),
        "eye_width_ui": min(run["eye_width_ui"] for run in figures),
        "dcc_residual_pct": max(run["dcc_residual_pct"] for run in figures),
        "errors": max(run["errors"] for run in figures),
        "bits": chosen["bits"],
        "dcc_lock_us": max(run["dcc_lock_us"] for run in figures),
        "eye_width_1e12_ui": min(run["eye_width_1e12_ui"] for run in figures),
    }


def environment():
    corner, vdd = blocks.environment()
    return corner, vdd, spice.workdir().resolve()


def train(duty_pct, folder):
    """Blocks at one input duty and the model trained on them, PRBS7 recorded for the transistor lane.

    Returns the codes, the model's ck8 duty over tracking and its table's
    duty at the trained code, its eye and the path of the d8 recording.
    """
    corner, vdd = blocks.environment()
    folder = Path(folder).resolve()
    binary = built.model()
    with ProcessPoolExecutor(WORKERS) as pool:
        parameters, columns, _ = measure_blocks(vdd, folder, (duty_pct,), pool)
    record = folder / "model" / RECORD
    extra = ("+train_only", "+pattern=prbs7", f"+record={record}")
    figures, column, _, _ = model_task(binary, parameters, columns[duty_pct], vdd, folder / "model", extra,
                                       TRAIN_FIGURES, f"tx16 model parameters at {corner}, from bench/model.py")
    if not record.is_file():
        raise ModelError(f"the model wrote no d8 recording at {record}")
    code = int(figures["dcc_code"])
    if code not in column.figures:
        raise ModelError(f"the trained code {code} has no table entry")
    return {**figures, "table_duty_pct": column.figures[code][0], "record": record}


def full_table(vdd, corner, folder, root=ROOT):
    """Every code at every input of FULL_INPUTS, written as tests/cases/model_CORNER.params."""
    codes = list(range(blocks.MIDDLE_CODE + 1, blocks.CODES)) + list(range(blocks.MIDDLE_CODE - 1, -1, -1))
    with ProcessPoolExecutor(WORKERS) as pool:
        parameters, columns, _ = measure_blocks(vdd, folder, INPUTS, pool)
        outer = [duty for duty in FULL_INPUTS if duty not in columns]
        seeds = {duty: min(INPUTS, key=lambda inner: abs(inner - duty)) for duty in outer}
        started = [pool.submit(block_task, "column", vdd, folder / f"table_{duty:+.0f}", duty, columns[seeds[duty]])
                   for duty in outer]
        for future in started:
            _, duty, column, _ = future.result()
            columns[duty] = column
        futures = [pool.submit(column_task, vdd, folder / f"table_{duty:+.0f}", columns[duty], codes)
                   for duty in FULL_INPUTS]
        finished = [future.result() for future in futures]
    parameters.table = {column.duty_pct: column.figures for column, _, _ in finished}
    title = f"generated by python3 bench/model.py --full-table at {corner}"
    text = blocks.parameter_text(parameters, title)
    stopped = [f"# ck8 stopped at input {column.duty_pct:+.0f} %, codes {', '.join(map(str, sorted(codes)))}"
               for column, codes, _ in finished if codes]
    if stopped:
        first, rest = text.split("\n", 1)
        text = "\n".join([first] + stopped + [rest])
    target = root / "tests" / "cases" / f"model_{corner}.params"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"entries = {sum(len(column.figures) for column, _, _ in finished)}")
    print(f"stopped = {sum(len(codes) for _, codes, _ in finished)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full-table", action="store_true",
                        help="measure every code at inputs -15, -8, 0, 8 and 15 %% into tests/cases")
    options = parser.parse_args(argv)
    corner, vdd, folder = environment()
    if options.full_table:
        return full_table(vdd, corner, folder)

    title = f"tx16 model parameters at {corner}, from bench/model.py"
    binary = built.model()
    with ProcessPoolExecutor(BENCH_WORKERS) as pool:
        parameters, columns, blocks_cpu = measure_blocks(vdd, folder, INPUTS, pool)
        futures = {duty: pool.submit(model_task, binary, parameters, columns[duty], vdd, folder / f"model_{duty:+.0f}",
                                     (), FIGURES, title)
                   for duty in INPUTS}
        runs = {}
        model_cpu = 0.0
        reruns = 0
        for duty, future in futures.items():
            figures, columns[duty], spent, attempts = future.result()
            runs[duty] = figures
            blocks_cpu += spent["blocks"]
            model_cpu += spent["model"]
            reruns += attempts
    parameters.table = {duty: column.figures for duty, column in columns.items()}
    (folder / "model.params").write_text(blocks.parameter_text(parameters, title))

    for duty, figures in runs.items():
        print(f"input {duty:+.0f} %: dcc_code {figures['dcc_code']:.0f}, trim {figures['trim_code']:.0f}, "
              f"ffe {figures['ffe_code']:.0f}, ck8 duty {figures['ck8_duty_pct']:.3f} %, "
              f"flags {figures['flags']:.0f}", file=sys.stderr)
    summary = worst(runs)
    if summary["bits"] < MIN_BITS:
        raise ModelError(f"the worst run compared only {summary['bits']:.0f} bits")
    for name in ("eye_height_mv", "eye_width_ui", "dcc_residual_pct", "errors", "bits", "dcc_lock_us",
                 "eye_width_1e12_ui"):
        print(f"{name} = {summary[name]:.6g}")
    for name, value in parameters.scalars.items():
        print(f"{name} = {value:.5g}")
    print(f"table_entries = {sum(len(column.figures) for column in columns.values())}")
    print(f"model_reruns = {reruns}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ModelError, built.StaleBinary, ValueError, KeyError, OSError,
            subprocess.SubprocessError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
