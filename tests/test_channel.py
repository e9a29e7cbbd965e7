import numpy as np
import pytest
import skrf

from tx16 import channel, spice


def db(value):
    return 20 * np.log10(np.abs(value))


@pytest.fixture
def folder(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


@pytest.fixture
def netlist_path(folder):
    return channel.write_spice(folder / "channel.sp")


def test_loss_at_8ghz():
    assert db(channel.sdd21(8e9))[0] == pytest.approx(-5.0, abs=0.1)


def test_delay():
    f = np.array([1e9, 1.01e9])
    phase = np.unwrap(np.angle(channel.sdd21(f)))
    group_delay = -np.diff(phase)[0] / (2 * np.pi * np.diff(f)[0])
    assert 280e-12 < group_delay < 320e-12


def test_mode_impedances():
    for mode, expected in (("odd", channel.Z_ODD), ("even", channel.Z_EVEN)):
        series, shunt = channel.mode_rlgc(np.array([100e9]), mode)
        assert abs(np.sqrt(series / shunt)[0]) == pytest.approx(expected, rel=0.03)


def test_skin_branches_follow_law():
    f = np.logspace(8, np.log10(20e9), 200)
    law = channel.skin_law(f)
    error = np.abs(channel.skin_impedance(f) - law) / np.abs(law)
    assert error.max() < 0.05
    # skin resistance must grow as the square root of frequency well above onset
    ratio = channel.skin_law(np.array([16e9]))[0].real / channel.skin_law(np.array([4e9]))[0].real
    assert ratio == pytest.approx(2.0, rel=0.05)


def test_dielectric_loss_tangent():
    f = np.logspace(8, np.log10(30e9), 200)
    factor = channel.dielectric_factor(f)
    tangent = -factor.imag / factor.real
    assert np.all(np.abs(tangent / channel.LOSS_TANGENT - 1) < 0.15)


def test_matched_lossless_line():
    # a 50 ohm line between 50 ohm ports only delays
    f = np.array([1e9, 5e9])
    omega = 2 * np.pi * f
    series, shunt = 1j * omega * 50e-9, 1j * omega * 20e-12
    s = channel.abcd_to_s(channel.line_abcd(series, shunt, 0.1))
    delay = 0.1 * np.sqrt(50e-9 * 20e-12)
    assert np.allclose(s[:, 1, 0], np.exp(-1j * omega * delay))
    assert np.allclose(s[:, 0, 0], 0, atol=1e-12)


def test_four_port_mixed_mode():
    f = np.array([2e9, 8e9, 14e9])
    mixed = channel.network(f)
    mixed.se2gmm(p=2)
    assert np.allclose(mixed.s[:, 1, 0], channel.sdd21(f))
    assert np.allclose(mixed.s[:, 0, 2], 0, atol=1e-12)
    # the common mode sees the even-mode line, which is not the odd one
    assert not np.allclose(mixed.s[:, 3, 2], mixed.s[:, 1, 0])


def test_touchstone_round_trip(tmp_path):
    path = channel.write_touchstone(tmp_path / "channel.s4p")
    network = skrf.Network(str(path))
    assert network.nports == 4
    network.se2gmm(p=2)
    at_8ghz = np.argmin(abs(network.f - 8e9))
    assert network.f[at_8ghz] == pytest.approx(8e9)
    assert db(network.s[at_8ghz, 1, 0]) == pytest.approx(-5.0, abs=0.1)


def test_touchstone_needs_s4p_name(tmp_path):
    with pytest.raises(ValueError):
        channel.write_touchstone(tmp_path / "channel.s2p")


def test_spice_matches_analytic(netlist_path, folder):
    f, gain = channel.spice_sdd21(netlist_path, folder, 100e6, 16e9, 160)
    assert f[0] == pytest.approx(100e6) and f[-1] == pytest.approx(16e9)
    assert np.abs(db(gain) - db(channel.sdd21(f))).max() < 0.25
    assert db(gain[np.argmin(abs(f - 8e9))]) == pytest.approx(-5.0, abs=0.15)


def test_pulse_response_matches_spectrum(netlist_path, folder):
    step = 0.5e-12
    unit, edge, start, height = 62.5e-12, 20e-12, 100e-12, 0.5
    corners = channel.pwl_points([0, 1, 0], unit, edge, height, -height, start=start - unit)
    positive = [(time, value) for time, value in corners if time >= 0]
    negative = [(time, -value) for time, value in positive]
    deck = channel.driven_deck("channel pulse response", netlist_path,
                               f"pwl({channel.pwl_text(positive)})",
                               f"pwl({channel.pwl_text(negative)})") + f""".control
tran {step} 1.5n 0 {step}
set filetype=ascii
write pulse.raw v(rxp) v(rxn)
.endc
.end
"""
    spice.run(deck, "pulse", folder)
    vectors = spice.read_raw_ascii(folder / "pulse.raw")
    time = np.arange(0, 1.5e-9, step)
    simulated = np.interp(time, vectors["time"], np.array(vectors["v(rxp)"]) - vectors["v(rxn)"])

    # the source starts and ends at -height, so its offset passes at the DC gain
    grid = np.arange(0, 8e-9, step)
    source = np.interp(grid, *zip(*positive)) - np.interp(grid, *zip(*negative))
    offset = source[0]
    expected = channel.far_end(source - offset, step)[:time.size]
    expected += channel.sdd21(0.0)[0].real * offset / 2

    peak = np.max(np.abs(expected - expected[0]))
    assert peak > 0.3
    assert np.argmax(simulated) == pytest.approx(np.argmax(expected), abs=4)
    assert np.max(np.abs(simulated - expected)) < 0.03 * peak


def test_far_end_keeps_area():
    step = 1e-12
    source = np.zeros(8192)
    source[100:163] = 1.0
    response = channel.far_end(source, step)
    assert response.sum() == pytest.approx(channel.sdd21(0.0)[0].real * source.sum() / 2, rel=1e-6)
    assert np.argmax(response) * step > 250e-12


def test_far_end_refuses_garbage():
    with pytest.raises(ValueError):
        channel.far_end([], 1e-12)
    with pytest.raises(ValueError):
        channel.far_end([0.0, np.nan, 1.0], 1e-12)
    with pytest.raises(ValueError):
        channel.far_end([0.0, 1.0], 0.0)


def test_netlist_without_subckt_fails(folder):
    garbled = folder / "garbled.sp"
    garbled.write_text("* no subcircuit here\nR1 a b 50\n")
    with pytest.raises(spice.SimulationError):
        channel.spice_sdd21(garbled, folder)


def test_missing_netlist_fails(folder):
    with pytest.raises(spice.SimulationError):
        channel.spice_sdd21(folder / "absent.sp", folder)


def test_receiver_termination(netlist_path, folder):
    deck = f"""receiver termination
.include {netlist_path}
Idiff 0 rxp dc 1m
Rreturn rxn 0 1g
Xterm rxp rxn 0 rx_term
Vprobe rxn 0 dc 0
.control
op
let vdiff = v(rxp) - v(rxn)
print vdiff
.endc
.end
"""
    log = spice.run(deck, "rx_term", folder)
    assert spice.measures(log, ["vdiff"])["vdiff"] == pytest.approx(0.1, rel=1e-3)


def test_unknown_mode():
    with pytest.raises(ValueError):
        channel.mode_rlgc(np.array([1e9]), "common")


def test_driven_gain_is_half_sdd21_without_driver_capacitance():
    f = np.array([0.0, 1e9, 8e9, 16e9])
    assert np.allclose(channel.driven_gain(f) * 2, channel.sdd21(f))


def test_driver_capacitance_lowers_only_the_high_frequencies():
    f = np.array([1e6, 8e9])
    bare = abs(channel.driven_gain(f))
    ratios = {}
    for capacitance in (22e-15, 44e-15, 88e-15):
        loaded = abs(channel.driven_gain(f, capacitance))
        assert loaded[0] == pytest.approx(bare[0], rel=1e-6)
        ratios[capacitance] = loaded[1] / bare[1]
    # 44 fF beside the 150 fF pad costs about 1.4 % at 8 GHz, and the loss grows with the capacitance
    assert 0.980 < ratios[44e-15] < 0.990
    assert ratios[22e-15] > 0.990 > 0.980 > ratios[88e-15]


def test_negative_driver_capacitance_is_refused():
    with pytest.raises(ValueError):
        channel.far_end(np.ones(64), 1e-12, -1e-15)
