#!/usr/bin/env python3
"""tx16 dcc closed loop: one seed's transistor DCC search against the dcc bench's replay."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dcc  # noqa: E402
import lane  # noqa: E402
import transistor_search  # noqa: E402
from tx16 import spice  # noqa: E402
from tx16.stimulus import CK8_EDGE_MIN  # noqa: E402

SEED = 1
INPUT_ERROR = -8.0
AGREEMENT = 0.2
SETTLED_PERIODS = 16
MEASURED_PERIODS = 8


def replayed_code(composed, error, tracked):
    """Of the pair that tracking rests on, the code with the smaller detector difference, as the lane keeps."""
    if tracked + 1 >= 1 << transistor_search.DCC_BITS:
        return tracked
    nearer = abs(composed.difference(error, tracked + 1)) < abs(composed.difference(error, tracked))
    return tracked + 1 if nearer else tracked


def settled_duty_error(stand_in, code, trim, folder):
    """ck8 duty error (%) at code over the last periods of a run with the lane's loads and the filter settled."""
    stop = lane.CK8 * SETTLED_PERIODS + 5e-12
    high, low = stand_in.settled(code)
    deck = transistor_search.search_deck(stand_in.vdd, stand_in.duty, code, trim, False, stop, [],
                            transistor_search.filter_start((high, low), stand_in.ripple[code], False))
    spice.run_with_retry(deck, f"settled{code}", lane.SOLVER_SETS, folder)
    wave = spice.read_raw_ascii(Path(folder) / "search.raw")
    time = np.asarray(wave["time"])
    start = stop - 5e-12 - MEASURED_PERIODS * lane.CK8
    return lane.ck8_duty_error_pct(time, np.asarray(wave["v(ck8)"]), np.asarray(wave["v(ck8b)"]), start, time[-1])


def main():
    vdd, avt_mv = dcc.environment()
    folder = spice.workdir()
    netlist = dcc.resolved(spice.cell_netlist())

    # the dcc bench's replay for this seed at the closed loop's edge
    weights, voltages = dcc.unit_weights(vdd, netlist, folder, "nominal")
    transfers = dcc.nominal_transfers(vdd, netlist, weights, folder, [CK8_EDGE_MIN])
    nominal = (weights, voltages, transfers, dcc.alone_runs(vdd, netlist, folder))
    result, searches, composed, _ = dcc.run_seed(SEED, vdd, avt_mv, netlist, nominal, folder)
    composed = composed[CK8_EDGE_MIN]
    duty = lambda code: composed.duty(INPUT_ERROR, code)  # noqa: E731
    difference = lambda code: composed.difference(INPUT_ERROR, code)  # noqa: E731
    bound, detector, codes = dcc.residual(duty, difference, searches[-8.0].first_threshold,
                                          searches[-8.0].threshold)
    replay_code = replayed_code(composed, INPUT_ERROR, codes[2])

    # the same seed's transistors in the loop, searched as the lane searches
    text, _ = dcc.mismatched(netlist, dcc.MISMATCHED, avt_mv, np.random.default_rng(SEED).standard_normal)
    copy = Path(folder) / f"cells_seed{SEED}.spice"
    copy.write_text(text)
    # the lane's decks read the netlist named here, and its clock edge and strobe timing from these
    # constants, set to those of the dcc bench
    os.environ["SIGNOFF_NETLIST"] = str(copy)
    lane.CLOCK_EDGE = CK8_EDGE_MIN
    transistor_search.STROBE_START = dcc.STROBE_START
    transistor_search.STROBE_SPACING = dcc.STROBE_PERIOD
    transistor_search.DECISION_DELAY = dcc.DECISION_DELAY
    before = dcc.cpu_seconds()
    stand_in = transistor_search.StandIn(vdd, 0.5 + INPUT_ERROR / 100, 1.0, folder)
    try:
        code, trim, bracket = transistor_search.search(stand_in)
    finally:
        stand_in.close()
    closed_error = settled_duty_error(stand_in, code, trim, folder)
    closed_cpu = dcc.cpu_seconds() - before

    # tracking dithers over the pair it rests on, so the replay is read at the code the loop settled on
    replay_error = composed.duty(INPUT_ERROR, code)
    agreement = abs(closed_error - replay_error)
    print(f"closed_code = {code}")
    print(f"closed_bracket = {bracket}")
    print(f"closed_trim = {trim}")
    print(f"closed_duty_error_pct = {closed_error:.3f}")
    print(f"replay_code = {replay_code}")
    print(f"replay_bracket = {codes[2]}")
    print(f"replay_trim = {searches[-8.0].trim}")
    print(f"replay_duty_error_pct = {replay_error:.3f}")
    print(f"replay_own_code_duty_error_pct = {composed.duty(INPUT_ERROR, replay_code):.3f}")
    print(f"replay_residual_pct = {bound:.3f}")
    print(f"seed_residual_pct = {result[CK8_EDGE_MIN][0]['residual']:.3f}")
    print(f"buffer_offset_pct = {composed.offset[0]:.3f}")
    print(f"buffer_gain = {composed.gain:.3f}")
    print(f"agreement_pct = {agreement:.3f}")
    print(f"agrees = {int(agreement <= AGREEMENT)}")
    print(f"closed_cpu_s = {closed_cpu:.1f}")
    print(f"cpu_s = {dcc.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"dcc closed loop failed: {error}", file=sys.stderr)
        sys.exit(1)
