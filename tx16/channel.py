"""Coupled RLGC channel with its pads, as equations and as an ngspice ladder."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from tx16 import measure, spice

# line, a symmetric stripline pair so both modes travel at one velocity
LENGTH = 0.047              # m
EPS_EFFECTIVE = 3.2
Z_ODD = 50.0
Z_EVEN = 60.0
PAD_C = 150e-15
Z_REF = 50.0

# skin effect per conductor, R_DC in series with R||L Foster branches (ohm/m, Hz)
R_DC = 70.0
SKIN_POLES = (0.1e9, 1e9, 10e9, 100e9)
SKIN_R = (96.51, 355.6, 1020.0, 5574.0)
SKIN_COEFFICIENT = 0.01071  # ohm/m/sqrt(Hz)

# dielectric loss, series R-C branches beside every capacitance and in proportion to it
DIELECTRIC_POLES = (0.1e9, 1e9, 10e9, 100e9)
DIELECTRIC_FRACTIONS = (0.0208, 0.0186, 0.0165, 0.0289)
LOSS_TANGENT = 0.012

SECTIONS = 16

VELOCITY = 299792458.0 / np.sqrt(EPS_EFFECTIVE)
DELAY = LENGTH / VELOCITY
L_SELF = (Z_ODD + Z_EVEN) / (2 * VELOCITY)
L_MUTUAL = (Z_EVEN - Z_ODD) / (2 * VELOCITY)
C_GROUND = 1 / (Z_EVEN * VELOCITY)
C_MUTUAL = (1 / Z_ODD - 1 / Z_EVEN) / (2 * VELOCITY)

# the conductor-to-conductor line that, beside two even-mode lines to ground, gives Z_ODD
Z_CROSS = 2 / (1 / Z_ODD - 1 / Z_EVEN)

PORTS = ("txp", "txn", "rxp", "rxn")


def frequencies(values):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("frequencies must be finite and not negative")
    # the line's closed form is 0/0 at DC, and 1 Hz stands in for it to far below 1 ppm
    return np.maximum(values, 1.0)


def skin_impedance(f):
    """Series loss impedance of one conductor per metre (the external inductance apart)."""
    s = 1j * frequencies(f)[:, None] / np.array(SKIN_POLES)
    return R_DC + (np.array(SKIN_R) * s / (1 + s)).sum(axis=1)


def skin_law(f):
    """The round-wire skin law that the Foster branches follow."""
    f_delta = R_DC ** 2 / (2 * SKIN_COEFFICIENT ** 2)
    return R_DC * np.sqrt(1 + 1j * frequencies(f) / f_delta)


def dielectric_factor(f):
    """Shunt admittance per metre over j w C."""
    s = 1j * frequencies(f)[:, None] / np.array(DIELECTRIC_POLES)
    return 1 + (np.array(DIELECTRIC_FRACTIONS) / (1 + s)).sum(axis=1)


def mode_rlgc(f, mode):
    """Series impedance and shunt admittance per metre of the odd or even mode."""
    f = frequencies(f)
    omega = 2 * np.pi * f
    if mode == "odd":
        inductance, capacitance = L_SELF - L_MUTUAL, C_GROUND + 2 * C_MUTUAL
    elif mode == "even":
        inductance, capacitance = L_SELF + L_MUTUAL, C_GROUND
    else:
        raise ValueError(f"no mode {mode!r}")
    series = skin_impedance(f) + 1j * omega * inductance
    shunt = 1j * omega * capacitance * dielectric_factor(f)
    return series, shunt


def chain(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = result @ matrix
    return result


def shunt_abcd(admittance):
    matrix = np.zeros((len(admittance), 2, 2), complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 1
    matrix[:, 1, 0] = admittance
    return matrix


def line_abcd(series, shunt, length):
    impedance = np.sqrt(series / shunt)
    angle = np.sqrt(series * shunt) * length
    matrix = np.empty((len(series), 2, 2), complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = np.cosh(angle)
    matrix[:, 0, 1] = impedance * np.sinh(angle)
    matrix[:, 1, 0] = np.sinh(angle) / impedance
    return matrix


def mode_abcd(f, mode):
    """Pad, line and pad of one mode."""
    f = frequencies(f)
    pad = shunt_abcd(2j * np.pi * f * PAD_C)
    series, shunt = mode_rlgc(f, mode)
    return chain(pad, line_abcd(series, shunt, LENGTH), pad)


def abcd_to_s(abcd, z_ref=Z_REF):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a + b / z_ref + c * z_ref + d
    s = np.empty_like(abcd)
    s[:, 0, 0] = (a + b / z_ref - c * z_ref - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / z_ref - c * z_ref + d) / denominator
    return s


def sdd21(f):
    """Differential insertion gain, 100 ohm reference."""
    return abcd_to_s(mode_abcd(f, "odd"))[:, 1, 0]


def s_parameters(f):
    """Single-ended 50 ohm S-matrix, ports in the order of PORTS."""
    odd = abcd_to_s(mode_abcd(f, "odd"))
    even = abcd_to_s(mode_abcd(f, "even"))
    same, cross = (even + odd) / 2, (even - odd) / 2
    s = np.empty((len(odd), 4, 4), complex)
    for row_end in range(2):
        for column_end in range(2):
            for row_side in range(2):
                for column_side in range(2):
                    mode_sum = same if row_side == column_side else cross
                    s[:, 2 * row_end + row_side, 2 * column_end + column_side] = \
                        mode_sum[:, row_end, column_end]
    return s


def network(f):
    import skrf

    f = frequencies(f)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                        s=s_parameters(f), z0=Z_REF, name="channel")


def write_touchstone(path, stop=40e9, step=20e6):
    path = Path(path)
    if path.suffix != ".s4p":
        raise ValueError(f"{path}: a 4-port Touchstone file ends in .s4p")
    path.parent.mkdir(parents=True, exist_ok=True)
    f = np.arange(step, stop + step / 2, step)
    touchstone = network(f)
    ports = ", ".join(f"{index + 1} {name}" for index, name in enumerate(PORTS))
    touchstone.comments = f" tx16 channel with pads, ports {ports}"
    touchstone.write_touchstone(str(path.with_suffix("")), skrf_comment=False, form="ri")
    return path


def number(value):
    return f"{value:.6g}"


def coupled_delay(name, near, far, delay):
    """Lossless coupled pair as two even-mode lines to ground and one line across."""
    (near_p, near_n), (far_p, far_n) = near, far
    td = number(delay)
    return [
        f"T{name}p {near_p} 0 {far_p} 0 z0={number(Z_EVEN)} td={td} rel=10",
        f"T{name}n {near_n} 0 {far_n} 0 z0={number(Z_EVEN)} td={td} rel=10",
        f"T{name}x {near_p} {near_n} {far_p} {far_n} z0={number(Z_CROSS)} td={td} rel=10",
    ]


def lossy_section(index, start, end, section_length):
    """Skin impedance in series and dielectric branches in shunt, one section."""
    lines = []
    for side in range(2):
        nodes = [start[side]] + [f"s{index}{'pn'[side]}{k}" for k in range(len(SKIN_POLES))] \
            + [end[side]]
        name = f"{index}{'pn'[side]}"
        lines.append(f"Rdc{name} {nodes[0]} {nodes[1]} {number(R_DC * section_length)}")
        for k, (pole, resistance) in enumerate(zip(SKIN_POLES, SKIN_R)):
            r = resistance * section_length
            lines.append(f"Rskin{name}{k} {nodes[k + 1]} {nodes[k + 2]} {number(r)}")
            lines.append(f"Lskin{name}{k} {nodes[k + 1]} {nodes[k + 2]} "
                         f"{number(r / (2 * np.pi * pole))}")
    shunts = [(f"{index}p", end[0], "0", C_GROUND), (f"{index}n", end[1], "0", C_GROUND),
              (f"{index}x", end[0], end[1], C_MUTUAL)]
    for name, top, bottom, capacitance in shunts:
        for k, (pole, fraction) in enumerate(zip(DIELECTRIC_POLES, DIELECTRIC_FRACTIONS)):
            c = fraction * capacitance * section_length
            lines.append(f"Rdiel{name}{k} {top} d{name}{k} {number(1 / (2 * np.pi * pole * c))}")
            lines.append(f"Cdiel{name}{k} d{name}{k} {bottom} {number(c)}")
    return lines


def netlist(sections=SECTIONS):
    """ngspice text of the channel and the receiver termination."""
    if sections < 1:
        raise ValueError("the ladder needs at least one section")
    section_length = LENGTH / sections
    section_delay = DELAY / sections
    lines = [
        f"* coupled RLGC channel with pads, {sections} lossy sections between lossless delays",
        ".subckt channel txp txn rxp rxn",
        *(f"Cpad{port} {port} 0 {number(PAD_C)}" for port in PORTS),
    ]
    # half a section of delay at each end keeps the ladder symmetric
    lines += coupled_delay("0", ("txp", "txn"), ("a0p", "a0n"), section_delay / 2)
    for index in range(sections):
        start = (f"a{index}p", f"a{index}n")
        end = (f"b{index}p", f"b{index}n")
        lines += lossy_section(index, start, end, section_length)
        if index < sections - 1:
            far, delay = (f"a{index + 1}p", f"a{index + 1}n"), section_delay
        else:
            far, delay = ("rxp", "rxn"), section_delay / 2
        lines += coupled_delay(str(index + 1), end, far, delay)
    lines += [
        ".ends channel",
        "",
        ".subckt rx_term rxp rxn vss",
        "Rtermp rxp ct 50",
        "Rtermn rxn ct 50",
        "Ccentre ct vss 10p",
        ".ends rx_term",
        "",
    ]
    return "\n".join(lines)


def write_spice(path, sections=SECTIONS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(sections))
    return path


MATCHED_LOADS = "Rlp rxp 0 50\nRln rxn 0 50"


def driven_deck(title, channel_path, source_p, source_n, loads=MATCHED_LOADS):
    """Deck head: the channel between two 50 ohm sources and the given far-end loads."""
    return f"""{title}
.include {channel_path}
Vsp sp 0 {source_p}
Vsn sn 0 {source_n}
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn rxp rxn channel
{loads}
"""


def spice_sdd21(channel_path, folder, start=100e6, stop=20e9, points=200):
    """Sdd21 of the netlist from an ngspice .ac between 50 ohm ports."""
    channel_path = Path(channel_path).resolve()
    if not channel_path.is_file():
        raise spice.SimulationError(f"no channel netlist {channel_path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = driven_deck("channel sdd21", channel_path, "dc 0 ac 0.5", "dc 0 ac 0.5 180") + f""".control
ac lin {points} {number(start)} {number(stop)}
let gain_real = real(2 * (v(rxp) - v(rxn)))
let gain_imag = imag(2 * (v(rxp) - v(rxn)))
set filetype=ascii
write channel_ac.raw gain_real gain_imag
.endc
.end
"""
    spice.run(deck, "channel_ac", folder)
    vectors = spice.read_raw_ascii(folder / "channel_ac.raw")
    if "gain_real" not in vectors or len(vectors["gain_real"]) != points:
        raise spice.SimulationError("channel .ac wrote no gain")
    gain = np.array(vectors["gain_real"]) + 1j * np.array(vectors["gain_imag"])
    return np.array(vectors["frequency"]), gain


def pwl_points(bits, unit, edge, high, low, start=0.0):
    """Corner points of an NRZ waveform with linear edges centred on each boundary."""
    points = [(0.0, low)]
    level = low
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            centre = start + index * unit
            points += [(centre - edge / 2, level), (centre + edge / 2, target)]
            level = target
    return points


def pwl_text(points):
    return " ".join(f"{number(time)} {number(value)}" for time, value in points)


def transient_cost(channel_path, folder, stop=10e-9, step=0.5e-12):
    """CPU seconds of ngspice for the channel alone under a PRBS7 at 16 Gb/s."""
    channel_path = Path(channel_path).resolve()
    if not channel_path.is_file():
        raise spice.SimulationError(f"no channel netlist {channel_path}")
    unit, edge = 62.5e-12, 20e-12
    bits = measure.prbs7(int(stop / unit))
    positive = pwl_points(bits, unit, edge, 0.4, 0.0, start=50e-12)
    negative = [(time, 0.4 - value) for time, value in positive]
    deck = driven_deck("channel prbs transient", channel_path, f"pwl({pwl_text(positive)})",
                       f"pwl({pwl_text(negative)})", "Xterm rxp rxn 0 rx_term") + f""".tran {number(step)} {number(stop)} 0 {number(step)}
.meas tran rx_peak max v(rxp)
.end
"""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck, "channel_prbs", folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.measures(log, ["rx_peak"])
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def driven_gain(f, near_capacitance=0.0):
    """Far-end differential voltage over the open-circuit source voltage behind 100 ohm.

    near_capacitance is the driver's own output capacitance on each side, in
    parallel with the near-end pad. With none, the gain is half of Sdd21.
    """
    f = frequencies(f)
    driver = shunt_abcd(2j * np.pi * f * near_capacitance)
    a, b, c, d = np.moveaxis(chain(driver, mode_abcd(f, "odd")), (1, 2), (0, 1)).reshape(4, -1)
    return 1 / (a + b / Z_REF + c * Z_REF + d)


def far_end(source, step, near_capacitance=0.0):
    """Differential voltage at the far-end pads for a source voltage behind 100 ohm.

    The source must be sampled long enough that the response has died out by
    its end, because the product of spectra is a circular convolution.
    """
    source = np.asarray(source, dtype=float)
    if source.ndim != 1 or source.size < 2 or not np.all(np.isfinite(source)):
        raise ValueError("the source must be a finite sampled waveform")
    if not step > 0:
        raise ValueError("the sample step must be positive")
    if not near_capacitance >= 0:
        raise ValueError("the driver capacitance must not be negative")
    spectrum = np.fft.rfft(source)
    f = np.fft.rfftfreq(source.size, step)
    return np.fft.irfft(driven_gain(f, near_capacitance) * spectrum, source.size)


def work_folder(name):
    folder = spice.ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\n")
    return folder


def save_figure(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def plot_loss(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = work_folder("channel_plot")
    netlist_path = write_spice(folder / "channel.sp")
    spice_f, spice_gain = spice_sdd21(netlist_path, folder, 100e6, 20e9, 100)
    f = np.linspace(10e6, 20e9, 1000)
    marker = 20 * np.log10(abs(sdd21(8e9)[0]))

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.plot(f / 1e9, 20 * np.log10(abs(sdd21(f))), color="tab:blue",
              label="analytic RLGC")
    axes.plot(spice_f / 1e9, 20 * np.log10(abs(spice_gain)), "o", markersize=3,
              color="tab:orange", label=f"ngspice ladder, {SECTIONS} sections")
    axes.plot([8], [marker], "kx", markersize=9)
    axes.annotate(f"{marker:.2f} dB at 8 GHz", (8, marker), (9.5, marker + 1.0),
                  arrowprops={"arrowstyle": "-", "linewidth": 0.8})
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    axes.set_title("Channel with pads, 100 ohm differential reference")
    return save_figure(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tx16.channel")
    parser.add_argument("--spice", type=Path, help="write the channel and rx_term netlist")
    parser.add_argument("--touchstone", type=Path, help="write the analytic channel as .s4p")
    parser.add_argument("--plot", type=Path, help="draw Sdd21, analytic and ngspice")
    parser.add_argument("--cost", action="store_true",
                        help="CPU seconds of a 10 ns PRBS7 transient of the channel alone")
    arguments = parser.parse_args(argv)
    if not (arguments.spice or arguments.touchstone or arguments.plot or arguments.cost):
        parser.error("nothing to do")

    if arguments.spice:
        write_spice(arguments.spice)
    if arguments.touchstone:
        write_touchstone(arguments.touchstone)
    if arguments.plot:
        plot_loss(arguments.plot)
    if arguments.cost:
        folder = work_folder("channel_cost")
        seconds = transient_cost(write_spice(folder / "channel.sp"), folder)
        print(f"channel alone, 10 ns PRBS7 at 0.5 ps steps: {seconds:.2f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
