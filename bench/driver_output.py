#!/usr/bin/env python3
"""Output capacitance of the driver, for the link budget's near end."""

import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tx16 import spice  # noqa: E402

FREQUENCY = 8e9


def deck(vdd):
    return "\n".join([
        "tx16 driver output capacitance",
        spice.corner_header(),
        spice.cell_netlist(),
        f"vdd vdd 0 {vdd}",
        "ibias vdd iref 50u",
        "riref vdd iref 200k",
        "xbias iref vb_cml vb_drv vb_dac vdd 0 bias",
        "* predrivers held in one data state, as between transitions in the lane",
        f"vdp dp 0 {vdd}",
        f"vdn dn 0 {vdd - 0.3}",
        "xmain dp dn vb_cml mp mn vdd 0 predriver",
        "xpost dn dp vb_cml pp pn vdd 0 predriver",
        "xdriver mp mn pp pn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vb_drv txp txn vdd 0 driver",
        "iprobe 0 txp dc 0 ac 1",
        ".control",
        "op",
        f"ac lin 1 {FREQUENCY:.3e} {FREQUENCY:.3e}",
        "let admittance = 1 / v(txp)",
        f"let capacitance = imag(admittance) / {2 * math.pi * FREQUENCY:.6e}",
        "let conductance = real(admittance)",
        "print capacitance conductance",
        ".endc",
        ".end",
        "",
    ])


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = spice.run(deck(vdd), "driver_output")
    values = spice.measures(text, ["capacitance", "conductance"])
    print(f"output_capacitance_ff = {values['capacitance'] * 1e15:.2f}")
    print(f"output_resistance_ohm = {1 / values['conductance']:.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, KeyError, ValueError) as error:
        print(f"driver_output failed: {error}", file=sys.stderr)
        sys.exit(1)
