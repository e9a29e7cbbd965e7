import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import measure, spice
from tx16.stimulus import EDGE, clock_pwl

PERIOD = 125e-12
CODE_EDGE = 20e-12
SKEW = 20e-12
FIRST_STEP = 1.25e-9
SEGMENT = 3e-9
SETTLED_CYCLES = 8
# a 2 ps step against 1 ps moved the LSB by -0.003, -0.001 and -0.005 % at tt,
# ss and ff, the carry step by at most 0.012 LSB and the jump ratio by at most
# 0.009, and cut each run from about 110 CPU s to 67 to 70 s
STEP = 2e-12

# each step: (code before, code after, which bits move first)
STEPS = [(31, 32, "rise"), (32, 31, "rise"), (31, 32, "fall"), (32, 31, "fall")]

# codes held still for the LSB and the carry, and how long they run
HELD_CODES = (24, 31, 32, 40)
HELD_STOP = 1.3e-9
HELD_CYCLES = 6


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


def ckbuf_deck(title, duty, code_sources, stop, loads, probes, start_high=False, edge=EDGE):
    return f"""{title}
{spice.corner_header()}
{spice.cell_netlist()}
{loads.get("levels", "")}
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* input clock
Vck8_p ck8_p_source 0 {clock_pwl(duty, False, stop, start_high, edge=edge)}
Vck8_n ck8_n_source 0 {clock_pwl(duty, True, stop, start_high, edge=edge)}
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

.save {" ".join(probes)}
.tran {STEP:.3g} {stop:.4e} 0 {STEP:.3g}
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


def carry_figures(duties):
    """LSB and the 31/32 carry step in LSBs from settled duties (fractions) at HELD_CODES.

    The LSB is the mean of the fifteen steps from code 24 to 40 other than the carry
    itself, so a carry step far from one LSB shows in the ratio.
    """
    missing = [code for code in HELD_CODES
               if duties.get(code) is None or not np.isfinite(duties[code])]
    if missing:
        raise ValueError(f"no settled duty at code {', '.join(map(str, missing))}")
    carry = duties[32] - duties[31]
    lsb = (duties[40] - duties[24] - carry) / 15
    if lsb <= 0:
        raise ValueError(f"duty falls from code 24 to 40 outside the carry ({lsb * 100:.3f} % a code)")
    return lsb, carry / lsb


def held_deck(start_high):
    """One buffer at each of HELD_CODES, each with its own clock source and 60 fF loads."""
    lines = []
    for code in HELD_CODES:
        lines += [f"Vck8_p{code} ck8_p_source{code} 0 {clock_pwl(0.5, False, HELD_STOP, start_high)}",
                  f"Vck8_n{code} ck8_n_source{code} 0 {clock_pwl(0.5, True, HELD_STOP, start_high)}",
                  f"Rck8_p{code} ck8_p_source{code} ck8_p{code} 100",
                  f"Rck8_n{code} ck8_n_source{code} ck8_n{code} 100"]
        lines += [f"Rdcc{bit}_{code} {'dcc_high' if (code >> bit) & 1 else 'vss'} dcc{bit}_{code} 1k"
                  for bit in range(6)]
        codes = " ".join(f"dcc{bit}_{code}" for bit in range(6))
        lines += [f"Xbuf{code} ck8_p{code} ck8_n{code} {codes} vb_dac ck8_{code} ck8b_{code} vdd vss ckbuf_dcc",
                  f"Cck8_{code} ck8_{code} vss 60f",
                  f"Cck8b_{code} ck8b_{code} vss 60f", ""]
    probes = " ".join(f"v(ck8_{code})" for code in HELD_CODES)
    return f"""ckbuf_dcc duty held at codes {", ".join(map(str, HELD_CODES))}
{spice.corner_header()}
{spice.cell_netlist()}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vdcc_high dcc_high 0 {{vdd}}

* bias
Iref vdd iref 50u
Rref vdd iref 10meg
Xbias iref vb_cml vb_drv vb_dac vdd vss bias

* buffers with their clocks, codes and loads
{chr(10).join(lines)}
.save {probes}
.tran {STEP:.3g} {HELD_STOP:.4e} 0 {STEP:.3g}
.control
run
set filetype=ascii
write out.raw {probes}
.endc
.end
"""


def main():
    folder = spice.workdir()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # settled duty at the held codes
    waves = run_deck(held_deck, "ckbuf_held", folder)
    held = {code: window_duty(waves["time"], waves[f"v(ck8_{code})"], vdd / 2, HELD_STOP,
                              HELD_CYCLES)
            for code in HELD_CODES}
    lsb, carry = carry_figures(held)

    # code steps with skewed bits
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

    # the duty must follow the code at every step
    ends = [FIRST_STEP + index * SEGMENT for index in range(len(STEPS) + 1)]
    codes = [STEPS[0][0]] + [after for _, after, _ in STEPS]
    duties = [window_duty(t, ck8, vdd / 2, end) for end in ends]
    for index in range(len(STEPS)):
        moved = (duties[index + 1] - duties[index]) * (codes[index + 1] - codes[index])
        if moved <= 0:
            raise ValueError(f"duty moved against the code at step {index + 1}")

    # cycle-to-cycle change from eight cycles before the first step
    start = FIRST_STEP - SETTLED_CYCLES * PERIOD - PERIOD
    keep = t >= start
    ratio = jump_ratio(t[keep], ck8[keep], vdd / 2, lsb)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for code in HELD_CODES:
        print(f"duty_code{code}_pct = {held[code] * 100:.3f}")
    print(f"lsb_pct = {lsb * 100:.4f}")
    print(f"carry_step_lsb = {carry:.3f}")
    print(f"jump_ratio = {ratio:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"ckbuf_step: {error}", file=sys.stderr)
        sys.exit(1)
