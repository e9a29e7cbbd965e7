#!/usr/bin/env python3
"""tx16 dcc closed loop: tx16_logic on one seed's transistor clock path and detector, against the dcc bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dcc  # noqa: E402
import lane  # noqa: E402
import transistor_search  # noqa: E402
from tx16 import built, spice  # noqa: E402
from tx16.stimulus import CK8_EDGE_MIN  # noqa: E402

SEED = 1
INPUT_ERROR = -8.0
AGREEMENT = 0.2
SETTLED_PERIODS = 16
MEASURED_PERIODS = 8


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


def transistor_answer(stand_in):
    """The stand-in's decision for a query of the logic. A query with the short open follows a trim search that
    ended at its trim, which lets the stand-in take a clear decision from the settled difference's sign."""
    def answer(code, trim, cal_short):
        stand_in.phase = "trim" if cal_short else "dcc"
        if not cal_short:
            stand_in.trim_ended(trim)
        return stand_in(code, trim, bool(cal_short))
    return answer


def main():
    vdd, avt_mv = dcc.environment()
    folder = spice.workdir()
    logic = dcc.Logic(built.dcc(dcc.ROOT), Path(folder) / "logic")
    netlist = dcc.resolved(spice.cell_netlist())

    # the dcc bench runs every seed first at its lowest input error and first edge limit, with nothing
    # strobed yet, so this run's decisions are the bench's own
    if (min(dcc.grid()), dcc.EDGES[0]) != (INPUT_ERROR, CK8_EDGE_MIN):
        raise ValueError("the dcc bench no longer starts a seed at this input and edge")
    weights, voltages = dcc.unit_weights(vdd, netlist, folder, "nominal")
    transfers = dcc.nominal_transfers(vdd, netlist, weights, folder, [CK8_EDGE_MIN])
    nominal = (weights, voltages, transfers, dcc.alone_runs(vdd, netlist, folder))
    text, seed_folder, composed = dcc.seed_transfers(SEED, vdd, avt_mv, netlist, nominal, folder)
    composed = composed[CK8_EDGE_MIN]
    detector = dcc.Detector(vdd, text, seed_folder, "detector")
    try:
        bench = dcc.logic_run(logic, composed, dcc.Decisions(detector.high), INPUT_ERROR)
    finally:
        detector.close()
    bench_error = dcc.run_residual(composed, INPUT_ERROR, bench)

    # the same seed's transistors in the loop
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
        closed = logic.run(transistor_answer(stand_in))
    finally:
        stand_in.close()
    settled = {code: settled_duty_error(stand_in, code, closed.trim, folder) for code in sorted(set(closed.codes))}
    closed_cpu = dcc.cpu_seconds() - before
    closed_error = max(abs(value) for value in settled.values())
    composition = max(abs(value - composed.duty(INPUT_ERROR, code)) for code, value in settled.items())

    agreement = abs(closed_error - bench_error)
    for name, run in (("closed", closed), ("bench", bench)):
        print(f"{name}_code_low = {min(run.codes)}")
        print(f"{name}_code_high = {max(run.codes)}")
        print(f"{name}_first_trim = {run.first_trim}")
        print(f"{name}_trim = {run.trim}")
        print(f"{name}_flags = {int(run.flagged)}")
    for code, value in settled.items():
        print(f"closed_code{code}_duty_error_pct = {value:.3f}")
    print(f"closed_duty_error_pct = {closed_error:.3f}")
    print(f"bench_duty_error_pct = {bench_error:.3f}")
    print(f"composition_pct = {composition:.3f}")
    print(f"buffer_offset_pct = {composed.offset[0]:.3f}")
    print(f"buffer_gain = {composed.gain:.3f}")
    print(f"agreement_pct = {agreement:.3f}")
    print(f"agrees = {int(agreement <= AGREEMENT)}")
    print(f"closed_strobes = {sum(step['strobed'] for step in stand_in.trace)}")
    print(f"closed_cpu_s = {closed_cpu:.1f}")
    print(f"logic_runs = {logic.runs}")
    print(f"logic_cpu_s = {logic.cpu:.1f}")
    print(f"cpu_s = {dcc.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, built.StaleBinary) as error:
        print(f"dcc closed loop failed: {error}", file=sys.stderr)
        sys.exit(1)
