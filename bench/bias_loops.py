import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import spice  # noqa: E402

UNITS = 15
RAMP = 2e-9
STOP = 150e-9
SETTLE_BAND = 0.01
# a slow ck8 after the ramp resolves every latch once the CML tails are biased; a symmetric
# start with the clocks held leaves them balanced
CLOCK_START = 3e-9
CLOCK_PERIOD = 4e-9
# the time step can stall on the iref node as the CML tails turn on, with either integration
# method depending on the corner, so the ramp runs with gear and falls back to trapezoidal steps
# and then to gear at a tighter relative tolerance
POWER_ON_SETS = ["method=gear", "method=trap", "method=gear reltol=1e-4"]

LOOPS = {
    "cml": ("bias", "Ncml_drive", "ota_out"),
    "drive": ("driver", "Ngate_sink", "ota_out"),
}
CURRENTS = ["@r.xfinal.xdriver.rp[i]", "@r.xfinal.xdriver.rn[i]"]


def clock_pulse(delay):
    high = CLOCK_PERIOD / 2 - 15e-12
    return f"pulse(0 {{vdd}} {delay * 1e9:.1f}n 15p 15p {high * 1e9:.3f}n {CLOCK_PERIOD * 1e9:.1f}n)"


def static_stage(code, supply, clocked=False):
    """Final stage at rest: data held, pe0..pe(code-1) set, pads and 100 ohm.

    ck8 is held high, or with clocked runs at 1/CLOCK_PERIOD with both
    streams held at one, so that the latches resolve while the pads stay still.
    """
    enables = " ".join(f"pe{k}" for k in range(UNITS))
    if clocked:
        lines = [
            f"vck8 ck8_src 0 {clock_pulse(CLOCK_START)}",
            f"vck8b ck8b_src 0 {clock_pulse(CLOCK_START + CLOCK_PERIOD / 2)}",
            "rodd vdd odd 200",
        ]
    else:
        lines = ["vck8 ck8_src 0 {vdd}", "vck8b ck8b_src 0 0", "rodd 0 odd 200"]
    lines += [
        "rck8 ck8_src ck8 50",
        "rck8b ck8b_src ck8b 50",
        "reven vdd even 200",
    ]
    lines += [f"rpe{k} {supply if k < code else 0} pe{k} 1k" for k in range(UNITS)]
    lines += [
        "xbias iref vb_cml vb_drv vb_dac vdd 0 bias",
        f"xfinal odd even ck8 ck8b {enables} vb_cml vb_drv txp txn vdd 0 finalstage",
        "cpadp txp 0 150f",
        "cpadn txn 0 150f",
        "rload txp txn 100",
    ]
    return lines


def power_on_deck(raw):
    lines = [
        "bias power-on: vdd and iref ramp from zero",
        spice.corner_header(), spice.cell_netlist(), spice.level("finalstage"),
        f"vsupply vdd 0 pwl(0 0 {RAMP * 1e9:.1f}n {{vdd}})",
        f"iref vdd iref pwl(0 0 {RAMP * 1e9:.1f}n 50u)",
        "rshunt vdd iref 1meg",
        "* the iref pin's own capacitance; without it the step control stalls on the pin as the CML tails turn on",
        "ciref iref 0 100f",
    ]
    lines += static_stage(0, "vdd", clocked=True)
    lines += [
        f".option {spice.SOLVER}",
        f".tran 20p {STOP * 1e9:.0f}n 0 100p",
        ".control",
        "save v(vb_cml) " + " ".join(CURRENTS),
        "run",
        "set filetype=ascii",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def inline_includes(netlist):
    """The netlist with each .include line replaced by the file it names."""
    def read(match):
        path = Path(match.group(1))
        if not path.is_file():
            raise spice.SimulationError(f"included file {path} is missing")
        return path.read_text()
    return re.sub(r'^\.include\s+"?([^"\s]+)"?\s*$', read, netlist, flags=re.MULTILINE | re.IGNORECASE)


def break_loop(netlist, cell, device, node):
    """The cell with the gate of one device fed from an ac source through a large capacitor.

    A large inductor keeps the dc path closed, so the operating point is the
    closed loop's, while at ac the loop is open at that gate and the return
    at node is minus the loop gain.
    """
    header = re.search(rf"^\.subckt {cell} .*$", netlist, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    end = netlist.index(f".ends {cell}", header.end())
    body = netlist[header.end():end]
    pattern = re.compile(rf"^({re.escape(device)}\s+\S+\s+){re.escape(node)}(\s)", re.MULTILINE)
    body, count = pattern.subn(rf"\g<1>{node}_break\2", body)
    if count != 1:
        raise ValueError(f"{cell}: {device} with its gate on {node} found {count} times")
    body += (f"Lbreak {node} {node}_break 1k\n"
             f"Cinject {node}_break inject 1\n"
             f"Vinject inject vss dc 0 ac 1\n")
    return netlist[:header.end()] + body + netlist[end:]


def loop_deck(netlist, loop, code, raw):
    cell, device, node = LOOPS[loop]
    lines = [
        f"bias {loop} loop gain, opened at the gate of {device}",
        spice.corner_header(), break_loop(netlist, cell, device, node), spice.level("finalstage"),
        "vsupply vdd 0 {vdd}",
        "iref vdd iref 50u",
        "rshunt vdd iref 1meg",
    ]
    probe = f"x{cell}" if cell == "bias" else f"xfinal.x{cell}"
    lines += static_stage(code, "vdd")
    lines += [
        ".control",
        "ac dec 40 10k 100g",
        "set filetype=ascii",
        f"write {raw} v({probe}.{node})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_ac(path):
    """Frequencies and the one complex vector of an ngspice ASCII ac raw file."""
    text = Path(path).read_text()
    points = re.search(r"^No\. Points:\s*(\d+)", text, re.MULTILINE)
    if "Values:" not in text or "Flags: complex" not in text or not points:
        raise spice.SimulationError(f"{path}: no complex values")
    tokens = text.split("Values:")[1].split()
    count = int(points.group(1))
    if len(tokens) != 3 * count or tokens[0::3] != [str(index) for index in range(count)]:
        raise spice.SimulationError(f"{path}: raw file is cut short or garbled")
    rows = np.array([[complex(*map(float, token.split(","))) for token in tokens[start + 1:start + 3]]
                     for start in range(0, len(tokens), 3)])
    return rows[:, 0].real, rows[:, 1]


def margins(frequency, gain):
    """DC gain in dB, unity-gain frequency and phase margin of a loop gain.

    The loop gain must be positive at the lowest frequency, so a loop closed
    with the wrong sign is refused. The crossover is the first fall through
    0 dB, interpolated; a loop whose gain never reaches 0 dB has none and
    gives None for both.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise ValueError("need rising frequencies and one gain for each")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("loop gain is missing or zero")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise ValueError(f"loop gain starts at {phase[0]:.0f} deg, not in phase: feedback is not negative")
    falls = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if falls.size == 0:
        return float(magnitude[0]), None, None
    k = falls[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    unity = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return float(magnitude[0]), float(unity), float(180 + crossing)


def settle_time(t, y, band=SETTLE_BAND, window=CLOCK_PERIOD, still=20e-9):
    """Time after which the mean of y over one window stays within band of its final value.

    The mean is taken over the window ending at each time, so a ripple at the
    clock period does not count. The final value is that mean at the end of
    the run, and the mean `still` seconds earlier must already lie within a
    fifth of the band, or y is still drifting and has no final value yet.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.size != y.size or not np.all(np.isfinite(y)) or t[-1] - t[0] <= still + window:
        raise ValueError("waveform is too short or garbled")
    step = window / 50
    grid = np.arange(t[0], t[-1] + step / 2, step)
    running = np.convolve(np.interp(grid, t, y), np.full(50, 1 / 50), mode="valid")
    times = grid[49:]
    final = float(running[-1])
    if final == 0:
        raise ValueError("final value is zero, the circuit did not start")
    if abs(np.interp(times[-1] - still, times, running) - final) > band / 5 * abs(final):
        raise ValueError("still drifting at the end of the run")
    outside = np.flatnonzero(np.abs(running - final) > band * abs(final))
    return (float(times[outside[-1]]) if outside.size else float(times[0])), final


def main():
    folder = spice.workdir()
    _, power_on_set = spice.run_with_retry(power_on_deck("power_on.raw"), "power_on", POWER_ON_SETS, folder)
    vectors = spice.read_raw_ascii(folder / "power_on.raw")
    t = np.asarray(vectors["time"])
    tail = sum(np.asarray(vectors[f"i({name})"]) for name in CURRENTS)
    tail_settle, tail_final = settle_time(t, tail)
    cml_settle, cml_final = settle_time(t, np.asarray(vectors["v(vb_cml)"]))

    netlist = inline_includes(spice.cell_netlist())
    results = {}
    for loop, codes in (("cml", [0]), ("drive", [0, 12])):
        for code in codes:
            name = f"loop_{loop}_{code}"
            spice.run(loop_deck(netlist, loop, code, f"{name}.raw"), name, folder)
            frequency, returned = read_ac(folder / f"{name}.raw")
            results[(loop, code)] = margins(frequency, -returned)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"startup_ns = {max(tail_settle, cml_settle) * 1e9:.2f}")
    print(f"tail_after_startup_ma = {tail_final * 1e3:.3f}")
    print(f"vb_cml_v = {cml_final:.4f}")
    for (loop, code), (dc_db, unity, margin) in results.items():
        print(f"{loop}_loop_dc_db_{code} = {dc_db:.1f}")
        if unity is not None:
            print(f"{loop}_unity_mhz_{code} = {unity / 1e6:.1f}")
            print(f"{loop}_pm_deg_{code} = {margin:.1f}")
    drive = [margin for (loop, _), (_, _, margin) in results.items() if loop == "drive"]
    if None in drive:
        raise ValueError("the drive loop has no unity-gain crossing")
    print(f"drive_pm_deg = {min(drive):.1f}")
    print(f"power_on_solver_set = {power_on_set}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"bias_loops: {failure}", file=sys.stderr)
        sys.exit(1)
