import pytest

from tx16 import stimulus


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.3, 1.7])
def test_a_clock_needs_a_duty_between_zero_and_one(duty):
    with pytest.raises(ValueError):
        stimulus.clock_pwl(duty, False, 1e-9)


def points(text):
    fields = text.removeprefix("PWL(").removesuffix(")").split()
    return [float(value) for value in fields[0::2]], fields[1::2]


def test_inverted_clock_mirrors_the_levels_at_the_same_times():
    times, levels = points(stimulus.clock_pwl(0.42, False, 1e-9))
    inverted_times, inverted_levels = points(stimulus.clock_pwl(0.42, True, 1e-9))
    assert times == inverted_times
    assert all({a, b} == {"0", "{vdd}"} for a, b in zip(levels, inverted_levels))


def test_high_time_is_the_duty_of_the_period():
    times, levels = points(stimulus.clock_pwl(0.42, False, 0.3e-9))
    rise, fall = times[2], times[4]
    assert levels[2:5] == ["{vdd}", "{vdd}", "0"]
    assert fall - rise == pytest.approx(0.42 * 125e-12)


@pytest.mark.parametrize("edge", [stimulus.CK8_EDGE_MIN, stimulus.CK8_EDGE_MAX])
def test_edge_limits_set_the_ramp(edge):
    times, levels = points(stimulus.clock_pwl(0.5, False, 0.3e-9, edge=edge))
    assert levels[1:3] == ["0", "{vdd}"]
    assert times[2] - times[1] == pytest.approx(edge)


def test_bench_edge_lies_inside_the_limits():
    assert stimulus.CK8_EDGE_MIN < stimulus.EDGE < stimulus.CK8_EDGE_MAX
    assert stimulus.CK8_EDGE_MAX / stimulus.CK8_EDGE_MIN == pytest.approx(2.5)
