"""Link budget of the lane at the far-end pads: pulse response, FFE, eye and jitter."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfc, ndtr

from tx16 import channel, measure

UNIT_INTERVAL = 62.5e-12
STEP = 0.25e-12
WINDOW = 8e-9
LAUNCH_START = 200e-12

UNITS = 48
CODES = range(16)

CLOCK_PERIOD = 2 * UNIT_INTERVAL
DUTY_ERROR = 0.015 * CLOCK_PERIOD
CML_DATA_DELAY = 4e-12
RANDOM_JITTER_RMS = 0.5e-12
TARGET_BER = 1e-12
Q_TARGET = 7.034


@dataclass(frozen=True)
class Corner:
    launch: float
    edge: float
    driver_capacitance: float


# launch is peak-to-peak differential into 100 ohm, edge is 20-80 % of the driver source
# driver capacitance is each output's own at 8 GHz from bench driver_output, in its
# signoff sim run at each corner on commit 47fcd2d
CORNERS = {
    "tt": Corner(launch=0.400, edge=16e-12, driver_capacitance=67.3e-15),
    "ss": Corner(launch=0.428, edge=20e-12, driver_capacitance=75.9e-15),
    "ff": Corner(launch=0.390, edge=13e-12, driver_capacitance=62.9e-15),
}


def corner(name):
    if name not in CORNERS:
        raise KeyError(f"no corner {name!r}; corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def samples_per_unit(step):
    count = UNIT_INTERVAL / step
    if not step > 0 or abs(count - round(count)) > 1e-6:
        raise ValueError(f"a step of {step} s does not divide the unit interval")
    return int(round(count))


def check_pulse(pulse, step):
    pulse = np.asarray(pulse, dtype=float)
    per_unit = samples_per_unit(step)
    if pulse.ndim != 1 or pulse.size < 3 * per_unit or not np.all(np.isfinite(pulse)):
        raise ValueError("the pulse response must be finite and at least three UI long")
    return pulse, per_unit


def source_pulse(time, launch, edge):
    """Open-circuit driver voltage for one symbol, Gaussian edges of the given 20-80 % time.

    A symbol of +1 against a background of zeros moves half the peak-to-peak
    launch, and the open-circuit voltage is twice what a matched load sees.
    """
    sigma = edge / (2 * 0.8416212335729143)
    rise = ndtr((time - LAUNCH_START) / sigma)
    fall = ndtr((time - LAUNCH_START - UNIT_INTERVAL) / sigma)
    symbol = launch / 2
    return 2 * symbol * (rise - fall)


def channel_pulse(name, step=STEP):
    """Far-end differential pulse response of one symbol at the corner, with its time axis."""
    settings = corner(name)
    time = np.arange(0, WINDOW, step)
    source = source_pulse(time, settings.launch, settings.edge)
    return time, channel.far_end(source, step, settings.driver_capacitance)


def equalised(pulse, step, code):
    """Main tap (48 - k) / 48 and post tap -k / 48, both of the full launch."""
    if code not in CODES:
        raise ValueError(f"FFE code {code} is outside 0 to {CODES[-1]}")
    pulse, per_unit = check_pulse(pulse, step)
    delayed = np.concatenate([np.zeros(per_unit), pulse[:-per_unit]])
    return ((UNITS - code) * pulse - code * delayed) / UNITS


def worst_case_height(pulse, per_unit, index):
    """Inner eye opening with every other cursor of the pulse against the sample."""
    cursors = pulse[index % per_unit::per_unit]
    main = cursors[index // per_unit]
    interference = np.abs(cursors).sum() - abs(main)
    return 2 * (main - interference)


def height_curve(pulse, step):
    """Worst-case height at every sample time within one UI either side of the peak."""
    pulse, per_unit = check_pulse(pulse, step)
    peak = int(np.argmax(pulse))
    first = max(peak - per_unit, 0)
    last = min(peak + per_unit, pulse.size - 1)
    indices = np.arange(first, last + 1)
    heights = np.array([worst_case_height(pulse, per_unit, index) for index in indices])
    return indices * step, heights


def eye(pulse, step):
    """Peak-distortion eye height (V) and width (s) at the zero threshold."""
    heights = height_curve(pulse, step)[1]
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return float(heights[best]), 0.0
    start, stop = measure.open_span(heights, best)
    if start is None or stop is None:
        raise ValueError("the eye does not close within one UI of the peak")
    return float(heights[best]), float((stop - start) * step)


def sweep(pulse, step):
    """Eye height and width for every FFE code."""
    return {code: eye(equalised(pulse, step, code), step) for code in CODES}


def pick_code(results):
    """Code of the tallest eye, the lower code on a tie."""
    return max(results, key=lambda code: (results[code][0], -code))


def best_code(name):
    time, pulse = channel_pulse(name)
    return pick_code(sweep(pulse, STEP))


def de_emphasis_db(code):
    return 20 * np.log10(UNITS / (UNITS - 2 * code))


def jitter_budget(isi_closure, random_rms=RANDOM_JITTER_RMS):
    """Dual-Dirac budget: deterministic terms add, random jitter takes 2 Q sigma."""
    deterministic = isi_closure + DUTY_ERROR + CML_DATA_DELAY
    random = 2 * Q_TARGET * random_rms
    return {
        "residual ISI": isi_closure,
        "duty error 1.5 %": DUTY_ERROR,
        "CML data-dependent delay": CML_DATA_DELAY,
        "deterministic total": deterministic,
        f"random, {random_rms * 1e12:.2f} ps rms at Q {Q_TARGET}": random,
        "width left, deterministic": UNIT_INTERVAL - deterministic,
        f"width at BER {TARGET_BER:.0e}": UNIT_INTERVAL - deterministic - random,
    }


def tail(x):
    return 0.5 * erfc(x / np.sqrt(2))


def bathtub(time, deterministic, random_rms=RANDOM_JITTER_RMS):
    """Error rate against sampling time in one UI, with edges at 0 and one UI.

    Each edge is the outer Dirac of a dual-Dirac pair taken at full weight, the
    convention under which Q = 7.034 belongs to 1e-12.
    """
    time = np.asarray(time, dtype=float)
    if not random_rms > 0 or deterministic < 0:
        raise ValueError("random jitter must be positive and deterministic jitter not negative")
    half = deterministic / 2
    late = tail((time - half) / random_rms)
    early = tail((UNIT_INTERVAL - half - time) / random_rms)
    return np.minimum(late + early, 0.5)


def width_at_ber(deterministic, random_rms=RANDOM_JITTER_RMS, ber=TARGET_BER):
    time = np.linspace(0, UNIT_INTERVAL, 62501)
    inside = time[bathtub(time, deterministic, random_rms) <= ber]
    if inside.size == 0:
        return 0.0
    return float(inside[-1] - inside[0])


def corner_summary(name):
    time, pulse = channel_pulse(name)
    results = sweep(pulse, STEP)
    code = pick_code(results)
    height, width = results[code]
    budget = jitter_budget(UNIT_INTERVAL - width)
    return {
        "code": code,
        "height": height,
        "width": width,
        "unequalised": results[0],
        "budget": budget,
        "ber_width": width_at_ber(budget["deterministic total"]),
    }


def plot_bathtub(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    time = np.linspace(0, UNIT_INTERVAL, 1001)
    for name in CORNERS:
        summary = corner_summary(name)
        deterministic = summary["budget"]["deterministic total"]
        axes.semilogy(time / UNIT_INTERVAL, bathtub(time, deterministic),
                      label=f"{name}, code {summary['code']}, "
                            f"{summary['ber_width'] / UNIT_INTERVAL:.2f} UI at 1e-12")
    axes.axhline(TARGET_BER, color="gray", linestyle="--", linewidth=1)
    axes.set_ylim(1e-18, 1)
    axes.set_xlim(0, 1)
    axes.set_xlabel("sampling time (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"Bathtub model, {RANDOM_JITTER_RMS * 1e12:.1f} ps rms random jitter assumed")
    axes.grid(True, which="major", alpha=0.4)
    axes.legend(loc="upper center", fontsize=8)
    return channel.save_figure(figure, path)


def report():
    lines = ["corner  code  de-emphasis  height  width, ISI  width at 1e-12"]
    summaries = {name: corner_summary(name) for name in CORNERS}
    for name, summary in summaries.items():
        lines.append(
            f"{name:<6}  {summary['code']:>4}  {de_emphasis_db(summary['code']):>8.2f} dB"
            f"  {summary['height'] * 1e3:>5.0f} mV"
            f"  {summary['width'] / UNIT_INTERVAL:>8.3f} UI"
            f"  {summary['ber_width'] / UNIT_INTERVAL:>5.3f} UI")
    for name, summary in summaries.items():
        lines += ["", f"jitter budget at {name}, code {summary['code']}"]
        for row, value in summary["budget"].items():
            lines.append(f"  {row:<40} {value * 1e12:6.2f} ps")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tx16.linkbudget")
    parser.add_argument("--bathtub", type=Path, help="draw the bathtub of every corner")
    arguments = parser.parse_args(argv)
    print(report())
    if arguments.bathtub:
        plot_bathtub(arguments.bathtub)
    return 0


if __name__ == "__main__":
    sys.exit(main())
