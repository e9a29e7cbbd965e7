import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from tx16 import measure, spice, stimulus
from ckbuf_step import PERIOD, ckbuf_deck, run_deck

CODES = [0, 8, 16, 24, 30, 31, 32, 33, 34, 40, 48, 56, 63]
MID_STEPS = [(30, 31), (31, 32), (32, 33), (33, 34)]
STOP = 2.2e-9
SETTLE = 1.0e-9


def code_sources(code):
    lines = []
    for bit in range(6):
        level = (code >> bit) & 1
        lines.append(f"Vdcc{bit} dcc{bit}_source 0 {{{level}*vdd}}")
        lines.append(f"Rdcc{bit} dcc{bit}_source dcc{bit} 1k")
    return "\n".join(lines)


def transfer_figures(duties):
    """Range, mid-scale LSB and monotonicity from {code: duty fraction}; a code whose clock stopped maps to None."""
    if 32 not in duties or duties[32] is None:
        raise ValueError("no duty at code 32")
    running = sorted(code for code, value in duties.items() if value is not None)
    for low, high in MID_STEPS:
        if duties.get(low) is None or duties.get(high) is None:
            raise ValueError(f"no duty at code {low} or {high}")
    values = np.array([duties[code] for code in running])
    return {
        "range_low_pct": (duties[32] - duties[running[0]]) * 100,
        "range_high_pct": (duties[running[-1]] - duties[32]) * 100,
        "lsb_pct": float(np.mean([duties[high] - duties[low] for low, high in MID_STEPS])) * 100,
        "monotonic": int(bool(np.all(np.diff(values) > 0))),
        "stopped_codes": len(duties) - len(running),
    }


def main():
    folder = spice.workdir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    edge = float(os.environ.get("SIGNOFF_EDGE_PS", stimulus.EDGE * 1e12)) * 1e-12
    if not stimulus.CK8_EDGE_MIN <= edge <= stimulus.CK8_EDGE_MAX:
        raise ValueError(f"input edge {edge * 1e12:.1f} ps is outside the ck8 port limits")
    # the divider is held in reset through the operating point, which has no solution at ff
    # with a static clock and the divider running
    loads = {"text": """Cck8 ck8 vss 60f
Cck8b ck8b vss 60f
Vrst rst_source 0 PWL(0 0 0.2n 0 0.215n {vdd})
Rrst rst_source rst_n 1k
Xdiv ck8 ck8b rst_n ck4 ck4b vdd vss div2
Xfilter ck8 ck8b vss fp fn vdd vss duty_filter"""}

    duties = {}
    supply = None
    for code in CODES:
        def build(start_high, code=code):
            deck = ckbuf_deck(f"ckbuf_dcc duty at code {code}", 0.5, code_sources(code), STOP, loads,
                              ["v(ck8)", "i(vddbuf)"], start_high, edge)
            return deck.replace("Xbuf ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac ck8 ck8b vdd vss",
                                "Vddbuf vddbuf 0 {vdd}\n"
                                "Xbuf ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac ck8 ck8b vddbuf vss")

        waves = run_deck(build, f"code{code}", folder)
        keep = waves["time"] >= SETTLE
        t, ck8 = waves["time"][keep], waves["v(ck8)"][keep]
        if measure.edges(t, ck8, vdd / 2, "rise").size < 3:
            duties[code] = None
            print(f"note: ck8 stopped at code {code}", file=sys.stderr)
        else:
            duties[code] = measure.duty(t, ck8, vdd / 2)
        if code == 32:
            span = PERIOD * int((t[-1] - t[0]) / PERIOD)
            whole = t <= t[0] + span
            current = -waves["i(vddbuf)"][keep][whole]
            supply = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(t[whole]))) / span

    figures = transfer_figures(duties)
    for code in CODES:
        if duties[code] is not None:
            print(f"duty_code{code}_pct = {duties[code] * 100:.3f}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"idd_ua = {supply * 1e6:.1f}")
    print(f"edge_ps = {edge * 1e12:.1f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"dcc_transfer: {error}", file=sys.stderr)
        sys.exit(1)
