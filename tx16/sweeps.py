"""Datasheet tables from the sweep targets' run folders."""

import argparse
import csv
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["training"])
    parser.add_argument("folder", help="the bench's folder of a signoff sim run, holding one folder a corner")
    options = parser.parse_args(argv)
    try:
        print(training_table(options.folder))
    except (OSError, ValueError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
