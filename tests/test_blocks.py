import numpy as np
import pytest

from tx16 import blocks, spice

PERIOD = 125e-12
VDD = 0.7


def square(duty, periods=4, first=20e-12, edge=2e-12, points=2000):
    """ck8 and ck8b with the given high fraction, ck8 rising at first and every period after."""
    time = np.linspace(0, first + periods * PERIOD, points)
    phase = ((time - first) % PERIOD) / PERIOD
    high = (time >= first) & (phase < duty)
    ck8 = np.where(high, VDD, 0.0)
    ramp = np.clip((time - first) / edge, 0, 1)
    return time, ck8 * np.minimum(ramp + (time >= first + edge), 1), VDD - ck8


# first-order settling

def test_fit_recovers_the_time_constant():
    time = np.linspace(0, 40e-9, 400)
    values = blocks.first_order(time, 0.05, 0.01, 4e-9, 2e-9)
    values[time < 2e-9] = 0.01
    final, start, tau = blocks.fit_first_order(time, values, 2e-9, 2e-9)
    assert tau == pytest.approx(4e-9, rel=1e-3)
    assert final == pytest.approx(0.05, rel=1e-3)
    assert start == pytest.approx(0.01, rel=1e-3)


def test_fit_needs_points_after_the_step_and_a_move():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(ValueError):
        blocks.fit_first_order(time, np.ones(100), 1e-9, 1e-9)
    with pytest.raises(ValueError):
        blocks.fit_first_order(time, np.ones(100), 9.99e-9, 1e-9)
    with pytest.raises(ValueError):
        blocks.fit_first_order(time, np.ones(99), 1e-9, 1e-9)


@pytest.mark.parametrize("start, final", [(0.47, 0.53), (0.53, 0.47)])
def test_time_constant_is_the_time_to_63_percent(start, final):
    time = 1e-9 + PERIOD * np.arange(-8, 200)
    values = np.where(time < 1e-9, start, blocks.first_order(time, final, start, 2e-9, 1e-9))
    assert blocks.time_constant(time, values, 1e-9) == pytest.approx(2e-9, rel=0.02)


def test_time_constant_of_a_late_sharp_move():
    time = np.linspace(0, 6e-9, 600)
    values = np.where(time < 2.5e-9, 0.47, 0.53)
    assert blocks.time_constant(time, values, 1e-9) == pytest.approx(1.5e-9, abs=0.02e-9)


def test_period_means_take_whole_periods():
    time = np.linspace(0, 10 * PERIOD, 5001)
    values = 0.3 + 0.1 * np.sin(2 * np.pi * time / PERIOD) + 1e9 * 0.01 * time
    centres, means = blocks.period_means(time, values, 0.0, 4)
    assert centres == pytest.approx(PERIOD * (np.arange(4) + 0.5))
    assert means == pytest.approx(0.3 + 1e7 * centres, abs=1e-5)


# dcc table

@pytest.mark.parametrize("duty", [0.4, 0.55])
def test_period_figures_give_duty_and_mean_difference(duty):
    time, ck8, ck8b = square(duty)
    measured, difference = blocks.period_figures(time, ck8, ck8b)
    assert measured == pytest.approx(100 * duty, abs=0.1)
    assert difference == pytest.approx(VDD * (2 * duty - 1), abs=2e-3)


def test_period_figures_swap_with_the_clocks():
    time, ck8, ck8b = square(0.4)
    measured, difference = blocks.period_figures(time, ck8b, ck8)
    assert measured == pytest.approx(60, abs=0.1)
    assert difference == pytest.approx(0.2 * VDD, abs=2e-3)


def test_period_figures_need_a_whole_period():
    time, ck8, ck8b = square(0.5, periods=1)
    keep = time < 20e-12 + 0.9 * PERIOD
    with pytest.raises(ValueError):
        blocks.period_figures(time[keep], ck8[keep], ck8b[keep])
    with pytest.raises(ValueError):
        blocks.period_figures(time, np.full(time.size, VDD), np.zeros(time.size))


def test_chained_start_leaves_the_code_path_to_the_operating_point():
    previous = {"xclock.xbuffer.dec3_x": 0.5, "dcc3": 0.7, "dcc3_src": 0.7, "xclock.ck8x": 0.3, "ck8": 0.1,
                "xclock.xbuffer.therm_f[4]": 0.7, "xclock.xbuffer.therm_b[2]": 0.0,
                "xclock.xbuffer.bin_b_f[0]": 0.7, "xclock.xbuffer.bin[1]": 0.0,
                "xclock.xbuffer.shape_n": 0.45, "xclock.xbuffer.unit_therm[4]": 0.12}
    start = blocks.chained_start(previous)
    assert start == {"xclock.ck8x": 0.3, "ck8": 0.1, "xclock.xbuffer.shape_n": 0.45,
                     "xclock.xbuffer.unit_therm[4]": 0.12}
    with pytest.raises(spice.SimulationError):
        blocks.chained_start({"dcc0": 0.7, "xclock.xbuffer.bin[0]": 0.7})


def test_clock_loads_are_the_nine_pairs_and_two_converters():
    loads = blocks.clock_loads()
    cells = [line.split()[-1] for line in loads]
    assert cells.count("cml_latch") == 7 and cells.count("cml_mux2") == 2 and cells.count("cmos2cml") == 2
    assert not any("driver" in line for line in loads)


# comparator

def test_trim_line_from_flip_points():
    offset, step = blocks.trim_line({-15: 0.0391, 0: -0.0004, 15: -0.0389})
    assert offset == pytest.approx(0.4)
    assert step == pytest.approx(2.6)


def test_trim_line_keeps_a_reversed_trim_negative():
    _, step = blocks.trim_line({-15: -0.039, 0: 0.0, 15: 0.039})
    assert step == pytest.approx(-2.6)
    with pytest.raises(ValueError):
        blocks.trim_line({0: 0.0, 15: -0.039})
    with pytest.raises(ValueError):
        blocks.trim_line({-15: 0.01, 0: 0.01, 15: 0.01})


def test_bisection_finds_the_flip_point_to_the_resolution():
    found = blocks.dcc.flip_point(lambda level: level > 0.01234, -blocks.FLIP_SPAN, blocks.FLIP_SPAN,
                                  blocks.FLIP_RESOLUTION, blocks.BISECTIONS)
    assert found == pytest.approx(0.01234, abs=blocks.FLIP_RESOLUTION / 2)
    with pytest.raises(ValueError):
        blocks.dcc.flip_point(lambda level: level < 0, -blocks.FLIP_SPAN, blocks.FLIP_SPAN)


@pytest.mark.parametrize("offset, step", [(0.3e-3, 2.5e-3), (-0.3e-3, 2.9e-3), (10e-3, 2.2e-3), (0.3e-3, 3.6e-3)])
def test_flip_points_near_and_by_fallback(offset, step):
    decisions = []

    def high(level, trim):
        decisions.append((level, trim))
        return level + offset + trim * step > 0

    flips = blocks.flip_points(high)
    found_offset, found_step = blocks.trim_line(flips)
    assert found_offset == pytest.approx(offset * 1e3, abs=blocks.FLIP_RESOLUTION * 1e3 / 2)
    assert found_step == pytest.approx(step * 1e3, abs=blocks.FLIP_RESOLUTION * 1e3 / 30)
    if abs(offset) < blocks.OFFSET_WINDOW and abs(step - blocks.STEP_GUESS) * 15 < blocks.END_WINDOW:
        assert len(decisions) <= 21


def test_flip_points_fail_without_a_flip():
    with pytest.raises(ValueError):
        blocks.flip_points(lambda level, trim: True)


# dividers

def divider_edges(segments, stop_after):
    """ck8 rises at every period, ck4 at every other until the segment index stop_after."""
    starts = blocks.dcc.schedule_times(segments)
    ck8 = np.arange(starts[0], starts[-1] - 1e-15, PERIOD)
    stop = starts[stop_after + 1] if stop_after is not None else np.inf
    ck4 = ck8[0::2][ck8[0::2] < stop] + 20e-12
    return ck8, ck4


def test_last_dividing_segment_down_and_up():
    down = blocks.divider_segments(25.0, 9.0)
    ck8, ck4 = divider_edges(down, 7)
    assert blocks.last_dividing(down, ck8, ck4) == pytest.approx(13.0)
    up = blocks.divider_segments(75.0, 91.0)
    ck8, ck4 = divider_edges(up, 6)
    assert blocks.last_dividing(up, ck8, ck4) == pytest.approx(86.0)


@pytest.mark.parametrize("first, last, coarse", [(25.0, 9.0, [25.0, 21.0, 17.0]), (75.0, 91.0, [75.0, 79.0, 83.0])])
def test_divider_steps_are_fine_only_near_the_end(first, last, coarse):
    segments = blocks.divider_segments(first, last)
    duties = [50 + segment.error_pct for segment in segments]
    sign = 1 if last > first else -1
    assert duties[0] == 50.0 and segments[0].periods == blocks.DIVIDER_LEAD
    assert duties[1:4] == coarse
    assert duties[4:] == [last - sign * (7 - index) for index in range(8)]


def test_a_divider_that_follows_its_input_does_not_divide():
    down = blocks.divider_segments(25.0, 9.0)
    ck8, _ = divider_edges(down, None)
    assert blocks.last_dividing(down, ck8, ck8 + 20e-12) is None
    assert blocks.last_dividing(down, ck8, np.array([])) is None


# driver and channel

def test_ffe_steps_add_the_units_linearly():
    main = np.linspace(-0.2, 0.2, 50)
    post = -np.linspace(-0.2, 0.2, 50) ** 3
    code15 = (33 * main + 15 * post) / 48
    steps = blocks.ffe_steps(main, code15)
    assert len(steps) == 16
    assert steps[0] == pytest.approx(main)
    assert steps[15] == pytest.approx(code15)
    assert steps[12] == pytest.approx((36 * main + 12 * post) / 48)
    with pytest.raises(ValueError):
        blocks.ffe_steps(main, code15[:-1])


def test_averaged_step_cancels_the_offset_and_times_from_each_edge():
    time = np.linspace(0, 4e-9, 4001)
    rise_at, fall_at = 0.5e-9, 2.0e-9
    edge = lambda start, delay: 0.2 * np.tanh((time - start - delay) / 20e-12)
    differential = 0.01 + np.where(time < 1.75e-9, edge(rise_at, 300e-12), -edge(fall_at, 300e-12))
    grid = blocks.step_grid()
    step = blocks.averaged_step(time, differential, rise_at, fall_at, grid)
    assert step[0] == pytest.approx(-0.2, abs=1e-3)
    assert step[-1] == pytest.approx(0.2, abs=1e-3)
    assert blocks.crossing_time(grid, step) == pytest.approx(300e-12, abs=0.5e-12)
    late = blocks.averaged_step(time, differential, rise_at - 1e-12, fall_at - 1e-12, grid)
    assert blocks.crossing_time(grid, late) - blocks.crossing_time(grid, step) == pytest.approx(1e-12, abs=0.05e-12)
    with pytest.raises(ValueError):
        blocks.averaged_step(time, differential, rise_at, 3.5e-9, grid)


def test_step_line_holds_each_pair_apart():
    for code, kinds in ((0, ["falling", "rising"]), (15, ["rising"])):
        line, transitions = blocks.step_line(code)
        assert sorted(transitions) == [(code, kind) for kind in kinds]
        assert not line[:blocks.LEAD_BITS].any() and not line[-2:].any()
        for (_, kind), (rise, fall) in transitions.items():
            assert line[rise] == 1 and line[rise - 1] == 0 and line[fall] == 0 and line[fall - 1] == 1
            assert fall - rise == blocks.RUN_BITS and not line[fall:fall + blocks.RUN_BITS].any()
            assert rise % 2 == (0 if kind == "falling" else 1) and fall % 2 == rise % 2
    with pytest.raises(ValueError):
        blocks.step_line(7)


def test_enable_sources_hold_the_code():
    lines = blocks.enable_sources(0.7, 15)
    levels = [float(line.split()[-1]) for line in lines if line.startswith("vpe")]
    assert levels == [0.7] * 15
    lines = blocks.enable_sources(0.7, 0)
    assert [float(line.split()[-1]) for line in lines if line.startswith("vpe")] == [0.0] * 15
    assert all(line.split()[-1] == str(blocks.lane.CONTROL_SOURCE_OHM) for line in lines if line.startswith("rpe"))


def test_launch_edges_pick_falling_for_even_bits_and_rising_for_odd():
    time = np.linspace(0, 6e-9, 60001)
    source = ((time - blocks.ffe.FIRST_EDGE - 5e-12) % PERIOD) < PERIOD / 2
    ck8 = np.where(source, VDD, 0.0)
    edges = blocks.launch_edges(time, ck8, VDD - ck8, [20, 21])
    assert edges[20] == pytest.approx(blocks.ffe.T_START + 20 * blocks.UI + 5e-12, abs=0.2e-12)
    assert edges[21] == pytest.approx(blocks.ffe.T_START + 21 * blocks.UI + 5e-12, abs=0.2e-12)


# parameter file and missing entries

def parameters():
    scalars = {"dcc_tau_ns": 1.6, "detector_tau_ns": 4.0, "short_ratio": 0.02, "cmp_offset_mv": 0.4,
               "cmp_trim_step_mv": 2.6, "cmp_delay_ps": 60.0, "div_min_duty_pct": 18.0,
               "div_max_duty_pct": 82.0, "odd_skew_ps": 0.8}
    steps = [np.linspace(-0.2, 0.2, 5) * (48 - 2 * code) / 48 for code in range(16)]
    table = {-8.0: {32: (46.1, -0.0546), 40: (49.3, -0.0098)}, 8.0: {32: (53.9, 0.0546)}}
    return blocks.Parameters(0.7, scalars, steps, table)


def test_parameter_file_round_trip():
    text = blocks.parameter_text(parameters(), "test set")
    assert text.splitlines()[0] == "# test set"
    read = blocks.read_parameters(text)
    assert read["dcc_input"] == {0: -8.0, 1: 8.0}
    assert read["dcc"][(0, 40)] == pytest.approx((49.3, -9.8))
    assert read["dcc"][(1, 32)] == pytest.approx((53.9, 54.6))
    assert read["step"][2] == pytest.approx([-183.333, -91.667, 0.0, 91.667, 183.333], abs=1e-3)
    assert read["cmp_trim_step_mv"] == 2.6 and read["period_ps"] == 125


def test_parameter_writer_refuses_missing_values():
    incomplete = parameters()
    del incomplete.scalars["short_ratio"]
    with pytest.raises(ValueError):
        blocks.parameter_text(incomplete, "test")
    empty = parameters()
    empty.table = {}
    with pytest.raises(ValueError):
        blocks.parameter_text(empty, "test")
    short = parameters()
    short.steps = short.steps[:15]
    with pytest.raises(ValueError):
        blocks.parameter_text(short, "test")
    bad = parameters()
    bad.scalars["cmp_delay_ps"] = float("nan")
    with pytest.raises(ValueError):
        blocks.parameter_text(bad, "test")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("short_ratio 0.02\n", ""),
    lambda text: text.replace("short_ratio 0.02", "short_ratio"),
    lambda text: text.replace("short_ratio 0.02", "short_ratio 0.0x2"),
    lambda text: text + "gain 3\n",
    lambda text: text.replace("step 3 5 ", "step 3 6 "),
    lambda text: text.replace("dcc_input 1 8.0\n", ""),
])
def test_parameter_reader_refuses_garbled_files(change):
    text = blocks.parameter_text(parameters(), "test")
    with pytest.raises(ValueError):
        blocks.read_parameters(change(text))


def test_missing_entry_is_read():
    text = "dcc_code = 30\nMISSING dcc_code=41 input_pct=-8\nmodel: stopped on a missing table entry\n"
    assert blocks.missing_entry(text) == (41, -8.0)
    assert blocks.missing_entry("dcc_code = 30\nerrors = 0\n") is None


@pytest.mark.parametrize("text", [
    "MISSING dcc_code=41 input_pct=-8\n",
    "model: stopped on a missing table entry\n",
    "MISSING dcc_code=4x1 input_pct=-8\nmodel: stopped on a missing table entry\n",
    "MISSING dcc_code=41\nmodel: stopped on a missing table entry\n",
    "MISSING dcc_code=41 input_pct=-8\nMISSING dcc_code=42 input_pct=-8\nmodel: stopped on a missing table entry\n",
    "MISSING dcc_code=70 input_pct=0\nmodel: stopped on a missing table entry\n",
])
def test_missing_entry_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        blocks.missing_entry(text)


def test_data_start_holds_every_latch_and_mux_at_zero():
    line = blocks.data_start(0.63)
    assert line.startswith(".ic ")
    nodes = dict(item.split("=") for item in line.split()[1:])
    expected = {f"v(xfinal.{name}n)" for name in
                ("odd1", "odd2", "odd3", "even1", "even2", "even3", "even4", "main", "post")}
    assert set(nodes) == expected
    assert all(float(value) == pytest.approx(0.63) for value in nodes.values())


def test_data_start_fails_on_a_changed_final_stage(monkeypatch):
    text = blocks.spice.level("finalstage")
    monkeypatch.setattr(blocks.spice, "level", lambda name: text.replace("cml_mux2\n", "cml_mux3\n", 1))
    with pytest.raises(blocks.spice.SimulationError):
        blocks.data_start(0.7)
