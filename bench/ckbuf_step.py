import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import measure, spice
from tx16.stimulus import clock_pwl

PERIOD = 125e-12
CODE_EDGE = 20e-12
SKEW = 20e-12
FIRST_STEP = 2e-9
SEGMENT = 8e-9
SETTLED_CYCLES = 8

# each step: (code before, code after, which bits move first)
STEPS = [(31, 32, "rise"), (32, 31, "rise"), (31, 32, "fall"), (32, 31, "fall")]


def code_pwl(bit, steps, first_step, segment):
    """Level of one dcc bit through the code steps, the leading group SKEW ahead of the other."""
    level = (steps[0][0] >> bit) & 1
    points = [f"0 {{{level}*vdd}}"]
    for index, (before, after, lead) in enumerate(steps):
        old = (before >> bit) & 1
        new = (after >> bit) & 1
        if old == new:
            continue
        moves = "rise" if new else "fall"
        start = first_step + index * segment + (0 if moves == lead else SKEW)
        points += [f"{start:.5e} {{{old}*vdd}}", f"{start + CODE_EDGE:.5e} {{{new}*vdd}}"]
    return "PWL(" + " ".join(points) + ")"


def ckbuf_deck(title, duty, code_sources, stop, loads, probes, start_high=False):
    return f"""{title}
{spice.corner_header()}
{spice.cell_netlist()}
{loads.get("levels", "")}
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* input clock
Vck8_p ck8_p_source 0 {clock_pwl(duty, False, stop, start_high)}
Vck8_n ck8_n_source 0 {clock_pwl(duty, True, stop, start_high)}
Rck8_p ck8_p_source ck8_p 100
Rck8_n ck8_n_source ck8_n 100

* dcc code lines
{code_sources}

* bias
Iref vdd iref 50u
Rref vdd iref 10meg
Xbias iref vb_cml vb_drv vb_dac vdd vss bias

Xbuf ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac ck8 ck8b vdd vss ckbuf_dcc

* loads
{loads["text"]}

.tran 0.5p {stop:.4e} 0 0.5p
.control
run
set filetype=ascii
write out.raw {" ".join(probes)}
.endc
.end
"""


def run_deck(build, name, folder):
    """Run the deck that build(start_high) returns, with the input clock starting low, then high.

    The operating point fails for some codes and corners with the filtered
    control nets; a start with the clock high, or without the direct first
    iteration, gets past it.
    """
    decks = []
    for options in ("", ".options noopiter\n"):
        for start_high in (False, True):
            label = f"clock starting {'high' if start_high else 'low'} {options.strip()}".strip()
            decks.append((label, build(start_high).replace("\n.tran", "\n" + options + ".tran", 1)))
    spice.run_first_clean(decks, name, folder)
    waves = spice.read_raw_ascii(Path(folder) / "out.raw")
    return {key: np.asarray(value) for key, value in waves.items()}


def window_duty(t, v, threshold, stop, cycles=SETTLED_CYCLES):
    """Mean duty of the last whole cycles that end before stop."""
    inside = t <= stop
    per_cycle = measure.duty_per_cycle(t[inside], v[inside], threshold)
    if per_cycle.size < cycles:
        raise ValueError(f"only {per_cycle.size} whole cycles before {stop:.3e} s")
    return float(np.mean(per_cycle[-cycles:]))


def jump_ratio(t, v, threshold, lsb, period=PERIOD):
    """Largest cycle-to-cycle duty change over (one LSB + 0.1 % of the period), duties as fractions."""
    if not np.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"lsb must be positive, got {lsb!r}")
    return measure.cycle_to_cycle_duty_step(t, v, threshold) / (lsb + 0.001)


def main():
    folder = spice.workdir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = FIRST_STEP + len(STEPS) * SEGMENT
    sources = []
    for bit in range(6):
        sources.append(f"Vdcc{bit} dcc{bit}_source 0 {code_pwl(bit, STEPS, FIRST_STEP, SEGMENT)}")
        sources.append(f"Rdcc{bit} dcc{bit}_source dcc{bit} 1k")
    loads = {"text": "Cck8 ck8 vss 60f\nCck8b ck8b vss 60f"}
    def build(start_high):
        return ckbuf_deck("ckbuf_dcc code step 31 to 32 with skewed bits", 0.5, "\n".join(sources),
                          stop, loads, ["v(ck8)"], start_high)

    waves = run_deck(build, "ckbuf_step", folder)
    t, ck8 = waves["time"], waves["v(ck8)"]

    # settled duty before every step and at the end
    ends = [FIRST_STEP + index * SEGMENT for index in range(len(STEPS) + 1)]
    codes = [STEPS[0][0]] + [after for _, after, _ in STEPS]
    duties = [window_duty(t, ck8, vdd / 2, end) for end in ends]
    steps = [abs(duties[k + 1] - duties[k]) for k in range(len(STEPS))]
    signs = [np.sign(duties[k + 1] - duties[k]) * np.sign(codes[k + 1] - codes[k])
             for k in range(len(STEPS))]
    if min(signs) <= 0:
        raise SystemExit("ckbuf_step: duty moved against the code at a step")
    lsb = float(np.mean(steps))

    # cycle-to-cycle change from eight cycles before the first step
    start = FIRST_STEP - SETTLED_CYCLES * PERIOD - PERIOD
    keep = t >= start
    ratio = jump_ratio(t[keep], ck8[keep], vdd / 2, lsb)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lsb_pct = {lsb * 100:.4f}")
    print(f"jump_ratio = {ratio:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"ckbuf_step: {error}", file=sys.stderr)
        sys.exit(1)
