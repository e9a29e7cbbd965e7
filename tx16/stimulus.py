"""Bench stimulus: clock sources as ngspice PWL text."""

PERIOD = 125e-12
EDGE = 15e-12
FIRST_EDGE = 0.1e-9

# ck8_p/ck8_n edge limits of the datasheet, 0 to 100 % linear through 100 ohm
CK8_EDGE_MIN = 10e-12
CK8_EDGE_MAX = 25e-12

# d8 change after ck2 rising, the logic's budget into the 8:4 stage. The tree ran without an
# error with every line changing 13 ps after ck2 at ss and 50 ps at ff (make d8-window). The cells
# of the logic's select path are 2.6 times slower at ss than at ff, which an early end of 150 ps
# could not take
D8_WINDOW = (60e-12, 350e-12)


def clock_pwl(duty, invert, stop, start_high=False, first=FIRST_EDGE, period=PERIOD, edge=EDGE):
    """ck8-like clock of the given high fraction, rising at first and every period after.

    Levels are written as 0 and {vdd}, so the deck's vdd parameter sets them.
    With start_high the clock rests high until its first rising edge.
    """
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty} is not between 0 and 1")
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = [f"0 {high}", f"{first - edge:.5e} {high}"] if start_high else [f"0 {low}"]
    start = first
    while start + period < stop:
        fall = start + duty * period
        points += [f"{start:.5e} {low}", f"{start + edge:.5e} {high}",
                   f"{fall:.5e} {high}", f"{fall + edge:.5e} {low}"]
        start += period
    return "PWL(" + " ".join(points) + ")"
