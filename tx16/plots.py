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

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["eye"])
    parser.add_argument("--run", required=True, help="lane run folder holding lane_eye.npz")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="Far-end eye, transistor lane, tt")
    args = parser.parse_args(argv)
    eye_plot(args.run, args.out, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
