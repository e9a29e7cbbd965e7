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
    """Steps of the lane's stand-in search in the sequencer's order, each with its decision."""
    import json

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    trace = json.loads((Path(run_folder) / "search_trace.json").read_text())
    if not trace:
        raise ValueError("the search trace is empty")
    steps = np.arange(len(trace))
    figure, (trim_axes, code_axes, difference_axes) = plt.subplots(3, 1, figsize=(6.4, 5.6), dpi=100,
                                                                    sharex=True)
    series = [(trim_axes, "trim", "comparator trim"), (code_axes, "dcc_code", "dcc_code"),
              (difference_axes, "difference_mv", "settled filter\ndifference (mV)")]
    for axes, key, label in series:
        values = [step[key] for step in trace]
        axes.plot(steps, values, color="grey", linewidth=0.6)
        for index, step in enumerate(trace):
            colour = "tab:red" if step["high"] else "tab:blue"
            axes.plot(index, step[key], marker="^" if step["high"] else "v", linestyle="none",
                      color=colour, markerfacecolor=colour if step["strobed"] else "none")
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)

    # one band a phase: trim, dcc, trim again, dcc again
    start = 0
    for index in range(1, len(trace) + 1):
        if index == len(trace) or trace[index]["phase"] != trace[start]["phase"]:
            for axes, _, _ in series:
                axes.axvspan(start - 0.5, index - 0.5, color="tab:grey", alpha=0.08 * (1 + len(axes.patches) % 2))
            trim_axes.text((start + index - 1) / 2, 1.02, trace[start]["phase"], ha="center", va="bottom",
                           transform=trim_axes.get_xaxis_transform(), fontsize=8)
            start = index
    difference_axes.axhline(0, color="black", linewidth=0.5)
    difference_axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    difference_axes.set_xlabel("search step (up: high, down: low; hollow: not strobed)")
    trim_axes.set_title(title, pad=14)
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
