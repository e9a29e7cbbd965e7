"""Plots for the datasheet, made from the lane bench's saved far-end waveform."""

import argparse
import sys
from pathlib import Path

import numpy as np


def eye_plot(run_folder, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.load(Path(run_folder) / "lane_eye.npz")
    time, differential = data["time"], data["differential"]
    ui = float(data["ui"])
    settle = int(data["settle"])
    bits = data["bits"]
    first = float(data["t_start"]) + float(data["delay"]) + settle * ui

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    grid = np.linspace(-ui, ui, 161)
    for index in range(len(bits) - settle):
        centre = first + index * ui
        if centre + ui > time[-1]:
            break
        axes.plot(grid * 1e12, np.interp(centre + grid, time, differential) * 1e3,
                  color="tab:blue", alpha=0.25, linewidth=0.7)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("time from sampling point (ps)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def search_plot(run_folder, out, title):
    """Steps of the lane's stand-in search: the trim, then the DCC code, each with its decision."""
    import json

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = json.loads((Path(run_folder) / "search_trace.json").read_text())
    if not trace:
        raise ValueError("the search trace is empty")
    figure, (trim_axes, code_axes) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    for index, step in enumerate(trace):
        marker = "^" if step["high"] else "v"
        colour = "tab:red" if step["high"] else "tab:blue"
        axes = trim_axes if step["step"] == "trim" else code_axes
        value = step["trim"] if step["step"] == "trim" else step["dcc_code"]
        axes.plot(index, value, marker=marker, color=colour, linestyle="none")
    trim_axes.plot(range(len(trace)), [step["trim"] for step in trace], color="grey", linewidth=0.6)
    code_axes.plot(range(len(trace)), [step["dcc_code"] for step in trace], color="grey", linewidth=0.6)
    trim_axes.set_ylabel("comparator trim")
    code_axes.set_ylabel("dcc_code")
    code_axes.set_xlabel("search step (up: comparator high, down: low)")
    trim_axes.set_title(title)
    for axes in (trim_axes, code_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["eye", "search"])
    parser.add_argument("--run", required=True, help="lane run folder holding lane_eye.npz")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    if args.kind == "eye":
        eye_plot(args.run, args.out, args.title or "Far-end eye, transistor lane, tt")
    else:
        search_plot(args.run, args.out, args.title or "Stand-in search on the transistor detector, tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
