#!/usr/bin/env python3
"""tx16 training sweep: the lane's block runs and its training on the model at every input of a grid."""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model as model_bench  # noqa: E402
from tx16 import blocks, built, spice  # noqa: E402

# the specification's input duty error range in 1 % steps
INPUTS = tuple(range(-8, 9))
COLUMNS = ("input_pct", "dcc_code", "trim_code", "ffe_code", "table_duty_pct", "ck8_duty_pct",
           "eye_height_mv", "eye_width_ui", "cpu_s", "failure")


def inputs():
    """The grid, or the one input of SIGNOFF_DUTY while working on a single point."""
    duty = os.environ.get("SIGNOFF_DUTY")
    if duty is None:
        return INPUTS
    value = float(duty)
    if value not in INPUTS:
        raise ValueError(f"input {value} % is not on the grid")
    return (int(value),)


def point(duty, folder):
    """One input trained as the lane trains it; a failure is kept as its message."""
    before = model_bench.cpu_seconds()
    row = {"input_pct": duty, "failure": ""}
    try:
        trained = model_bench.train(float(duty), folder / f"input_{duty:+d}")
    except (spice.SimulationError, model_bench.ModelError, ValueError, KeyError) as error:
        row["failure"] = str(error).splitlines()[0][:300]
    else:
        row.update({name: trained[name] for name in COLUMNS[1:8]})
    row["cpu_s"] = model_bench.cpu_seconds() - before
    return row


def main():
    corner, _ = blocks.environment()
    folder = spice.workdir().resolve()
    built.model()
    rows = []
    for duty in inputs():
        row = point(duty, folder)
        rows.append(row)
        state = row["failure"] or f"dcc {row['dcc_code']:.0f}, trim {row['trim_code']:.0f}, ffe {row['ffe_code']:.0f}"
        print(f"{corner} {duty:+d} %: {state}, {row['cpu_s']:.0f} cpu s", file=sys.stderr)

    with open(folder / "training.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)

    trained = [row for row in rows if not row["failure"]]
    print(f"points = {len(rows)}")
    print(f"failed = {len(rows) - len(trained)}")
    if trained:
        print(f"dcc_code_min = {min(row['dcc_code'] for row in trained):.0f}")
        print(f"dcc_code_max = {max(row['dcc_code'] for row in trained):.0f}")
        print(f"table_duty_error_max_pct = {max(abs(row['table_duty_pct'] - 50) for row in trained):.3f}")
        print(f"eye_height_min_mv = {min(row['eye_height_mv'] for row in trained):.2f}")
    print(f"cpu_s = {sum(row['cpu_s'] for row in rows):.1f}")
    return 1 if len(trained) < len(rows) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, built.StaleBinary, ValueError, OSError) as error:
        print(f"training failed: {error}", file=sys.stderr)
        sys.exit(1)
