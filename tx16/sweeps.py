"""Datasheet tables from the sweep targets' run folders."""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ("ss", "tt", "ff")


def training_rows(path):
    """Rows of one corner's training.csv by input; a missing column or a garbled number raises."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no point")
    found = {}
    for row in rows:
        try:
            duty = int(row["input_pct"])
            if row["failure"]:
                found[duty] = {"failure": row["failure"]}
                continue
            found[duty] = {"dcc": int(float(row["dcc_code"])), "trim": int(float(row["trim_code"])),
                           "ffe": int(float(row["ffe_code"])), "error": float(row["table_duty_pct"]) - 50,
                           "eye": float(row["eye_height_mv"])}
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: garbled point {row}") from None
    return found


def training_table(folder):
    """A simple table of the training sweep, one line an input, the corners side by side."""
    corners = {corner: training_rows(Path(folder) / corner / "training.csv") for corner in CORNERS}
    inputs = sorted(corners[CORNERS[0]])
    if any(sorted(rows) != inputs for rows in corners.values()):
        raise ValueError("the corners were swept over different inputs")
    widths = [6] + [5, 5, 4, 7] * len(CORNERS)
    rule = "  ".join("=" * width for width in widths)
    span = len("  ".join("=" * width for width in widths[1:5]))
    corner_line = "  ".join(["Input".ljust(widths[0])] + [corner.ljust(span) for corner in CORNERS]).rstrip()
    span_rule = "  ".join(["-" * widths[0]] + ["-" * span] * len(CORNERS))
    heads = ["(%)"] + ["DCC", "Trim", "FFE", "Error"] * len(CORNERS)
    lines = [rule, corner_line, span_rule,
             "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    for duty in inputs:
        cells = [f"{duty:+d}"]
        for corner in CORNERS:
            point = corners[corner][duty]
            if "failure" in point:
                cells += ["fail", "", "", ""]
            else:
                cells += [str(point["dcc"]), str(point["trim"]), str(point["ffe"]), f"{point['error']:+.3f}"]
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


RUN_FOLDER = re.compile(r"^(ss|tt|ff)_launch_ps_([0-9.]+)(?:_wire_([0-9]+))?$")
FIGURE_LINE = re.compile(r"^(d8_offset_min_ps|d8_offset_max_ps|errors) = (-?[0-9.]+)$")


def launch_figures(log):
    """d8's earliest and latest change after ck2 and the errors of one tree run's log."""
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            if match.group(1) in figures:
                raise ValueError(f"{log}: {match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    if len(figures) != 3:
        raise ValueError(f"{log}: the run printed {sorted(figures)}, not the d8 offsets and errors")
    return figures


def d8_window_table(folder):
    """The tree's launch probes, one line a run: corner, wire, d8 change after ck2, errors."""
    runs = []
    for run in sorted(Path(folder).iterdir()):
        match = RUN_FOLDER.match(run.name)
        if not match:
            continue
        corner, launch, wire = match.group(1), float(match.group(2)), int(match.group(3) or 1)
        log = run / "command.log"
        if not log.is_file():
            raise ValueError(f"{run} holds no command.log")
        runs.append((CORNERS.index(corner), wire, launch, corner, launch_figures(log)))
    if not runs:
        raise ValueError(f"{folder} holds no launch run")
    widths = [6, 4, 11, 20, 6]
    rule = "  ".join("=" * width for width in widths)
    heads = ["Corner", "Wire", "Launch (ps)", "d8 after ck2 (ps)", "Errors"]
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    for _, wire, launch, corner, figures in sorted(runs):
        cells = [corner, str(wire), f"{launch:.0f}",
                 f"{figures['d8_offset_min_ps']:.1f} to {figures['d8_offset_max_ps']:.1f}",
                 f"{figures['errors']:.0f}"]
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["training", "d8-window"])
    parser.add_argument("folder", help="the bench's folder of a signoff sim run, holding one folder a corner")
    options = parser.parse_args(argv)
    try:
        table = training_table if options.sweep == "training" else d8_window_table
        print(table(options.folder))
    except (OSError, ValueError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
