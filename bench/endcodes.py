import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import measure, spice  # noqa: E402
from tx16.stimulus import D8_WINDOW, clock_pwl  # noqa: E402

PERIOD = 125e-12
WORD = 4 * PERIOD
EDGE = 15e-12
FIRST_CK8 = 0.1e-9
START_EDGE = 3
CLOCKS = ["ck8", "ck4", "ck2", "ck1", "ck500"]
LOGIC_LOAD = "5f"

# a 5 ps step against 4 ps took 9 % fewer Newton iterations at ff and code 63, but it moved
# the ck8 duty by -0.44 % there and by +2.2 % at code 0 with 35 % input, where the pulses
# are about 11 ps wide; 3 ps moved the duty by +0.25 % and took 9 % more CPU than 4 ps
STEP = 4e-12

# at ff plain Newton and both gmin steppings failed before source stepping found the
# capture deck's operating point, which took about 100 CPU s, so source stepping alone
# leads there. The clock path's own operating point stays with gmin stepping first
# because source stepping alone failed on it at ss, code 63 after 83 CPU s.
SOLVER = ["gminsteps=0 noopiter", "itl1=100", "rshunt=1e9", "itl1=500 gminsteps=100"]
CHAIN_SOLVER = ["rshunt=1e9", "itl1=100", "rshunt=1e9 itl1=500 gminsteps=100"]

# final-stage latch outputs read, and the ck8 phase in which each holds
RETIMING = {"odd2": "high", "even2": "high", "odd3": "low", "even3": "low", "even4": "high"}

# ck8 lags the source by 45 to 60 ps; the release and the d8 launch are placed against this
# estimate, and the window check on d8 catches a wrong one
BUFFER_DELAY = 50e-12

# d8 changes about 250 ps after ck2 rising, inside its window, and the
# H latches hold their first pair about 0.9 ns after the chain starts
LAUNCH = 300e-12
WINDOW = D8_WINDOW
FILL = 1.0e-9
CYCLES = 16

# a latch output is read 2 ps before the clock edge that opens it again, at the end of its
# hold phase; clock to output is over 10 ps, so the read never sees the next bit
SAMPLE_LEAD = 2e-12


def start_edge():
    """Expected ck8 rising crossing at which the dividers start."""
    return FIRST_CK8 + START_EDGE * PERIOD + EDGE / 2 + BUFFER_DELAY


def release_time():
    """Reset release, half a period ahead of the start edge.

    In reset the master keeper flips the master latch back while ck8 is high, so a release
    within about 20 ps after a rising edge races that keeper. Released anywhere else in the
    period, the first divider's output rises at the next rising edge, whatever the duty.
    """
    return start_edge() - PERIOD / 2


def stop_time():
    return start_edge() + FILL + (CYCLES + 2) * PERIOD


def after_release(times):
    return measure.within(times, release_time() + EDGE, stop_time())


def capture_slots(ck8_rises):
    """ck8 rising edges at which the capture pairs are read, once the tree has filled."""
    return measure.within(ck8_rises, start_edge() + FILL, stop_time() - PERIOD)[:CYCLES]


def data_pwl(bits, first_change):
    """One d8 line through its 500 ps slots: bits[n] from first_change + (n - 1) * WORD."""
    level = lambda bit: "{vdd}" if bit else "0"
    points = [f"0 {level(bits[0])}"]
    for index in range(1, len(bits)):
        start = first_change + (index - 1) * WORD - EDGE / 2
        points += [f"{start:.5e} {level(bits[index - 1])}",
                   f"{start + EDGE:.5e} {level(bits[index])}"]
    return "PWL(" + " ".join(points) + ")"


def line_words(stop):
    words = math.ceil((stop - start_edge()) / WORD) + 2
    return words, measure.prbs7(8 * words)


def chain(code, duty_in, stop):
    """Clock source, reset, code, bias and the clock path with its logic loads."""
    dcc = "\n".join(f"Rdcc{bit} {'dcc_high' if (code >> bit) & 1 else 'vss'} dcc{bit} 1k"
                    for bit in range(6))
    release = release_time()
    return f"""{spice.corner_header()}
{spice.cell_netlist()}
{spice.level("clockpath")}
{spice.level("tree8to2")}
{spice.level("finalstage")}

Vdd vdd 0 {{vdd}}
Vss vss 0 0

* input clock and reset
Vck8_p ck8_p_source 0 {clock_pwl(duty_in, False, stop, first=FIRST_CK8)}
Vck8_n ck8_n_source 0 {clock_pwl(duty_in, True, stop, first=FIRST_CK8)}
Rck8_p ck8_p_source ck8_p 100
Rck8_n ck8_n_source ck8_n 100
Vrst rst_source 0 PWL(0 0 {release - EDGE / 2:.4e} 0 {release + EDGE / 2:.4e} {{vdd}})
Rrst rst_source rst_n 100

* dcc code
Vdcc_high dcc_high 0 {{vdd}}
{dcc}

* bias
Iref vdd iref 50u
Rref vdd iref 10meg
Xbias iref vb_cml vb_drv vb_dac vdd vss bias

Xpath ck8_p ck8_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vb_dac rst_n ck8 ck8b ck4 ck4b
+ ck2 ck2b ck1 ck1b ck500 ck500b vdd vss clockpath
Cck1 ck1 vss {LOGIC_LOAD}
Cck1b ck1b vss {LOGIC_LOAD}
Cck500 ck500 vss {LOGIC_LOAD}
Cck500b ck500b vss {LOGIC_LOAD}
"""


def chain_deck(code, duty_in, stop):
    title = f"dcc end codes: clock path operating point, code {code}, {duty_in * 100:.1f} % input"
    return f"""{title}
{chain(code, duty_in, stop)}
.option {spice.SOLVER}
.control
op
print all
.endc
.end
"""


def held_nodes(log, deck_text):
    """Node voltages printed by the clock path's operating point, less the sources' own nodes."""
    driven = set()
    for line in deck_text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Vv" and len(fields) > 2:
            driven.update(field.lower() for field in fields[1:3])
    values = {}
    for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        if "#" in name or name.lower() in driven or name.lower() in ("0", "vss"):
            continue
        values[name] = float(value)
    if not any(name.startswith("xpath.") for name in values):
        raise spice.SimulationError("the clock path's operating point printed no inner node")
    return values


def capture_deck(code, duty_in, stop, held):
    words, line = line_words(stop)
    first_change = start_edge() + LAUNCH
    sources = []
    for lane in range(8):
        bits = [line[8 * word + lane] for word in range(words)]
        sources += [f"Vd{lane} d{lane}_source 0 {data_pwl(bits, first_change)}",
                    f"Rd{lane} d{lane}_source d{lane} 200"]
    enables = " ".join(f"pe{unit}" for unit in range(15))
    probes = " ".join(f"v({name})" for name in CLOCKS + ["ck8b"])
    latches = " ".join(f"v(xfinal.{name}{side})" for name in RETIMING for side in "pn")
    held_line = " ".join(f"v({name})={value:.6g}" for name, value in held.items())
    return f"""dcc end codes: clock chain and final-stage capture, code {code}, {duty_in * 100:.1f} % input
{chain(code, duty_in, stop)}
Xfilter ck8 ck8b vss fp fn vdd vss duty_filter

* line data
{chr(10).join(sources)}

Xtree d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b odd even vdd vss tree8to2

* final stage into the pads, no post units
Vpe pe_low 0 0
{chr(10).join(f"Rpe{unit} pe_low pe{unit} 1k" for unit in range(15))}
Xfinal odd even ck8 ck8b {enables} vb_cml vb_drv txp txn vdd vss finalstage
Cpadp txp vss 150f
Cpadn txn vss 150f
Rload txp txn 100

* the clock path's own operating point, held while the rest settles
.ic {held_line}
.option {spice.SOLVER}
.save {probes} {latches}
.tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}
.control
run
set filetype=ascii
write endcodes.raw {probes} {latches}
.endc
.end
"""


def chain_errors(rises, start, stop):
    """Edges missing or extra against exact division by two, summed over the chain."""
    return sum(measure.divide_errors(rises[parent], rises[child], start, stop)
               for parent, child in zip(CLOCKS[:-1], CLOCKS[1:]))


def capture_errors(odd, even, line):
    """Offset, wrong bits, bits that only an odd-even swap explains, and bits compared.

    Slot i of odd must carry line bit 2(k + i) and slot i of even line bit 2(k + i) + 1,
    with the offset k that fits best.
    """
    offset, errors = measure.align_pair(odd, even, line)
    odd = np.asarray(odd)
    even = np.asarray(even)
    expected_odd = np.asarray(line)[2 * offset:2 * (offset + odd.size):2]
    expected_even = np.asarray(line)[2 * offset + 1:2 * (offset + odd.size):2]
    swapped = np.count_nonzero((odd != expected_odd) & (odd == expected_even)) \
        + np.count_nonzero((even != expected_even) & (even == expected_odd))
    return offset, errors, int(swapped), expected_odd.size + expected_even.size


def retiming_errors(high, low):
    """Bits lost between the capture pair and the latches behind it, per ck8 cycle.

    high[name][i] is an H latch read before rising edge i, and low[name][i] an L latch read
    before the falling edge after rising edge i. odd3 and even3 must copy odd2 and even2 of
    the same cycle, and even4 must copy even3 a cycle later.
    """
    pairs = [(low["odd3"], high["odd2"]), (low["even3"], high["even2"]),
             (high["even4"][1:], low["even3"][:-1])]
    errors = 0
    for copy, source in pairs:
        copy = np.asarray(copy)
        source = np.asarray(source)
        if copy.size != source.size or copy.size == 0:
            raise ValueError(f"latch reads of {copy.size} and {source.size} cycles do not pair")
        errors += int(np.count_nonzero(copy != source))
    return errors


def falls_after(rises, falls):
    """The first falling edge after each rising edge, every rise having one before the next."""
    rises = np.asarray(rises, dtype=float)
    falls = np.sort(np.asarray(falls, dtype=float))
    index = np.searchsorted(falls, rises, side="right")
    if rises.size == 0 or np.any(index >= falls.size):
        raise ValueError("a rising edge has no falling edge after it")
    found = falls[index]
    if np.any(found[:-1] >= rises[1:]):
        raise ValueError("a ck8 period has no falling edge")
    return found


def environment():
    # a code set on the command line arrives as 0.0
    value = float(os.environ["SIGNOFF_CODE"])
    if not value.is_integer():
        raise ValueError(f"dcc code {value} is not a whole number")
    code = int(value)
    if not 0 <= code <= 63:
        raise ValueError(f"dcc code {code} is outside 0 to 63")
    duty_in = 0.5 + float(os.environ["SIGNOFF_DUTY"]) / 100
    return code, duty_in, float(os.environ["SIGNOFF_VDD"])


def main():
    code, duty_in, vdd = environment()
    stop = stop_time()
    folder = spice.workdir()
    # the whole deck's operating point took 20 to 30 CPU s and diverged at ff, so the clock
    # path's own operating point is solved first and held while the rest settles
    operating = chain_deck(code, duty_in, stop)
    log = spice.run_with_fallback(operating, "endcodes_op", CHAIN_SOLVER, folder)
    held = held_nodes(log, operating)
    spice.run_with_fallback(capture_deck(code, duty_in, stop, held), "endcodes", SOLVER, folder)
    waves = spice.read_raw_ascii(folder / "endcodes.raw")
    time = np.asarray(waves["time"])
    if time[-1] < stop * 0.999:
        raise spice.SimulationError(f"transient stopped at {time[-1]:.4g} s")

    level = vdd / 2
    hysteresis = 0.1 * vdd
    rises = {name: measure.edges(time, waves[f"v({name})"], level, "rise", hysteresis)
             for name in CLOCKS}
    ck8_falls = measure.edges(time, waves["v(ck8)"], level, "fall", hysteresis)

    # clock chain after release
    start = release_time() + EDGE
    print(f"ck500_edges = {after_release(rises['ck500']).size}")
    ck8 = after_release(rises["ck8"])
    ck8b = after_release(measure.edges(time, waves["v(ck8b)"], level, "rise", hysteresis))
    for name, found in (("ck8", ck8), ("ck8b", ck8b)):
        if found.size < (stop - start) / PERIOD - 2:
            raise ValueError(f"{name} rose {found.size} times after release, so it has stopped")
    duty_out = float(np.mean(measure.cycle_duties(ck8, ck8_falls)))
    print(f"ck8_duty_pct = {duty_out * 100:.2f}")
    divide = chain_errors(rises, start, stop)

    # d8 must change inside its window after ck2 rising
    words, line = line_words(stop)
    changes = start_edge() + LAUNCH + WORD * np.arange(words - 1)
    changes = changes[(changes > rises["ck2"].min(initial=stop)) & (changes < stop)]
    if changes.size == 0:
        raise ValueError("no d8 change follows a ck2 rising edge")
    offsets = measure.delays(rises["ck2"], changes)
    if offsets.min() < WINDOW[0] or offsets.max() > WINDOW[1]:
        raise ValueError(f"d8 changes {offsets.min() * 1e12:.0f} to {offsets.max() * 1e12:.0f} ps "
                         f"after ck2, outside {WINDOW[0] * 1e12:.0f} to {WINDOW[1] * 1e12:.0f} ps")

    # latch outputs at the end of their hold phases
    slots = capture_slots(rises["ck8"])
    ends = {"high": slots - SAMPLE_LEAD, "low": falls_after(slots, ck8_falls) - SAMPLE_LEAD}
    read = {"high": {}, "low": {}}
    for name, phase in RETIMING.items():
        differential = np.asarray(waves[f"v(xfinal.{name}p)"]) \
            - np.asarray(waves[f"v(xfinal.{name}n)"])
        read[phase][name] = measure.sample_at(time, differential, ends[phase], 0.0)
    _, errors, order_errors, bits = capture_errors(read["high"]["odd2"], read["high"]["even2"],
                                                   line)
    retime = retiming_errors(read["high"], read["low"])

    print(f"divide_errors = {divide}")
    print(f"errors = {errors}")
    print(f"order_errors = {order_errors}")
    print(f"retime_errors = {retime}")
    print(f"bits = {bits}")
    print(f"d8_offset_min_ps = {offsets.min() * 1e12:.1f}")
    print(f"d8_offset_max_ps = {offsets.max() * 1e12:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"endcodes: {error}", file=sys.stderr)
        sys.exit(1)
