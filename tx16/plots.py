"""Plots for the datasheet: the lane's far-end eye and the model's training trace."""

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
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


EYE_ROWS = ("eye_height", "eye_height_wire2x")


def worst_eye(run):
    """The lane run folder of a sign-off run with the least far-end eye height, and its setting.

    The rows eye_height and eye_height_wire2x count, every corner and duty.
    A folder is named after its setting, 'ss duty=8.0 wire=2' as
    ss_duty_8.0_wire_2.
    """
    from tx16 import margins

    run = Path(run)
    values = margins.read_values(run / "spec" / "values.csv")
    heights = [(value, where) for name, entries in values.items() if name in EYE_ROWS
               for where, value, _ in entries]
    if not heights:
        raise margins.MarginError(f"{run} has no far-end eye height")
    value, where = min(heights)
    folder = run / "spec" / "lane" / where.replace(" ", "_").replace("=", "_")
    if not (folder / "lane_eye.npz").is_file():
        raise margins.MarginError(f"{folder} holds no lane_eye.npz")
    return folder, where, value


TRACE_FIELDS = ("time_us", "state", "dcc_code", "trim", "cal_short", "cmp_out", "ck8_duty_pct")
STAGES = {0: "start", 1: "trim", 2: "search", 3: "trim", 4: "refine", 5: "track", 6: "hold"}


def read_trace(path):
    """The model bench's training trace as one array a column.

    A trace holds one line a comparator decision or code change with the
    fields of TRACE_FIELDS; lines starting with # are comments. A line that
    does not parse, a time that runs backwards or an empty trace raises.
    """
    columns = {name: [] for name in TRACE_FIELDS}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != len(TRACE_FIELDS):
                raise ValueError
            values = [float(fields[0])] + [int(field) for field in fields[1:6]] + [float(fields[6])]
            if values[1] not in STAGES or values[4] not in (0, 1) or values[5] not in (0, 1):
                raise ValueError
            if not (np.isfinite(values[0]) and 0 < values[6] < 100):
                raise ValueError
        except ValueError:
            raise ValueError(f"{path} line {number} is garbled: '{line.strip()[:60]}'") from None
        if columns["time_us"] and values[0] < columns["time_us"][-1]:
            raise ValueError(f"{path} line {number}: time runs backwards")
        for name, value in zip(TRACE_FIELDS, values):
            columns[name].append(value)
    if not columns["time_us"]:
        raise ValueError(f"{path} holds no trace line")
    return {name: np.asarray(values) for name, values in columns.items()}


def decisions(trace):
    """True for the lines that log a comparator decision.

    A decision line repeats the state, code, trim and short of the line
    before it, because the logic changes none of them at a strobe.
    """
    changed = np.zeros(trace["time_us"].size, dtype=bool)
    changed[0] = True
    for name in ("state", "dcc_code", "trim", "cal_short"):
        changed[1:] |= np.diff(trace[name]) != 0
    return ~changed


def training_plot(trace_file, out, title):
    """ck8 duty and dcc_code through the sequencer's stages, each decision marked on the code."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = read_trace(trace_file)
    time = trace["time_us"]
    figure, (duty_axes, code_axes) = plt.subplots(2, 1, figsize=(8.0, 5.0), dpi=100, sharex=True)
    duty_axes.step(time, trace["ck8_duty_pct"], where="pre", color="tab:blue", linewidth=0.9)
    duty_axes.axhline(50, color="black", linewidth=0.5)
    duty_axes.set_ylabel("ck8 duty (%)")
    code_axes.step(time, trace["dcc_code"], where="post", color="grey", linewidth=0.9)

    # decisions of the open detector, up when ck8 is too high
    decided = np.flatnonzero(decisions(trace) & (trace["cal_short"] == 0))
    for high, marker, colour in ((1, "^", "tab:red"), (0, "v", "tab:blue")):
        chosen = decided[trace["cmp_out"][decided] == high]
        code_axes.plot(time[chosen], trace["dcc_code"][chosen], marker=marker, linestyle="none",
                       markersize=3, color=colour)
    code_axes.set_ylabel("dcc_code")
    code_axes.set_xlabel("time from reset release (us; up: ck8 duty high, down: low)")

    # one band a stage
    start = 0
    for index in range(1, time.size + 1):
        if index == time.size or trace["state"][index] != trace["state"][start]:
            stop = time[index] if index < time.size else time[-1]
            state = int(trace["state"][start])
            for axes in (duty_axes, code_axes):
                axes.axvspan(time[start], stop, color="tab:grey", alpha=0.06 * (1 + state % 2), linewidth=0)
            if stop - time[start] > 0.04 * (time[-1] - time[0]):
                duty_axes.text((time[start] + stop) / 2, 1.02, STAGES[state], ha="center", va="bottom",
                               transform=duty_axes.get_xaxis_transform(), fontsize=8)
            start = index
    for axes in (duty_axes, code_axes):
        axes.grid(alpha=0.3)
        axes.set_xlim(time[0], time[-1])
    duty_axes.set_title(title, pad=16, fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["eye", "training"])
    parser.add_argument("--run", help="lane run folder holding lane_eye.npz")
    parser.add_argument("--worst-of", help="sign-off run whose lane run with the least eye height is drawn")
    parser.add_argument("--trace", help="training trace written by the model bench with +trace")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    if args.kind == "eye" and args.worst_of:
        folder, where, height = worst_eye(args.worst_of)
        eye_plot(folder, args.out, args.title or f"Far-end eye, transistor lane, {where}, the least eye height "
                 f"({height:.1f} mV)")
    elif args.kind == "eye":
        if not args.run:
            parser.error("eye needs --run or --worst-of")
        eye_plot(args.run, args.out, args.title or "Far-end eye, transistor lane, tt")
    else:
        if not args.trace:
            parser.error("training needs --trace")
        training_plot(args.trace, args.out,
                      args.title or "Model at tt with the transistor tt table, training at -8 % input duty")
    return 0


if __name__ == "__main__":
    from tx16 import margins

    try:
        sys.exit(main())
    except (margins.MarginError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
