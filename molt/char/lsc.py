"""dV benches of the plain cascoded shifter MOLT_LSC_X1: Cup2 from in_b onto nl3 against a forced 0.1 ps step of in_b,
and Cup1 from A onto Y with the output load, on an extracted netlist."""

import argparse
import os
import sys
from dataclasses import dataclass

from molt.char.lsci import (DIRECTIONS, BenchError, bench_from, coupling, cup_capacitance, divider, divider_capacitance,
                            figure, relative_error, wiring, worse_error)
from molt.char.spice import SpiceError
from molt.char.stress import LARGEST_LOAD
from molt.topology import lsc as topology

CELL = "MOLT_LSC_X1"
OUTPUT = "Y"

CUP2 = topology.COUPLERS["cup2"]
CUP1 = topology.COUPLERS["cup1"]

# Only the ladder nets hold their charge through a 0.1 ps step and load nl3 through their own capacitance. Y is
# held by the bench's load and is read for its devices only.
FLOATING_NETS = ("nl1", "nl2", "nr1", "nr2")

LOADS = {"10ff": 10e-15, "largest": LARGEST_LOAD}


@dataclass
class OutputDivider:
    """Equation 1 for Cup1: A's step onto Y, whose Cpar is Y's wiring to held nets, its devices and the load."""
    cup: float
    wiring: float
    device: float

    def cpar(self, load):
        return self.wiring + self.device + load

    def dv(self, vdd, load):
        return divider(vdd, self.cup, self.cpar(load))


def output_divider(capacitors, device):
    driver, node = CUP1
    cup = coupling(capacitors, driver, node)
    if not cup > 0:
        raise BenchError(f"no capacitance between {driver} and {node}, so Cup1 is missing")
    if node not in device:
        raise BenchError(f"no op-point capacitance of the devices on {node}")
    return OutputDivider(cup, wiring(capacitors, node, excluded=[driver]), device[node])


def run_dv(bench):
    capacitors = bench.extraction.capacitors
    driver, node = CUP2
    cup2 = cup_capacitance(bench.extraction, driver, node)
    agreement, rest = bench.agreement()

    formula, errors, loads = {}, {}, {}
    for direction in DIRECTIONS:
        loads[direction] = divider_capacitance(capacitors, agreement[direction]["device"], node, driver, FLOATING_NETS)
        formula[direction] = divider(bench.vdd, loads[direction].cup, loads[direction].cpar)
        errors[direction] = relative_error(formula[direction], agreement[direction]["step"])
    worse = worse_error(errors)
    output = {direction: output_divider(capacitors, agreement[direction]["device"]) for direction in DIRECTIONS}

    print(f"Cup2 is the extracted {driver}-{node} capacitance and the share of {driver}'s couplings onto "
          f"{', '.join(FLOATING_NETS)} that reaches {node} through those nets. {driver} is forced through VDD in "
          f"0.1 ps after a rest of {rest * 1e9:.0f} ns.")
    print(f"Cup1 is the extracted {'-'.join(CUP1)} capacitance; its Cpar is {OUTPUT}'s wiring to held nets, the "
          f"op-point capacitance of its devices and the load. The figures without a direction are those of the "
          f"{worse} direction.")
    figure("cup2_ff", cup2 * 1e15, 4)
    for direction in DIRECTIONS:
        figure(f"cpar_{direction}_ff", loads[direction].cpar * 1e15, 4)
        figure(f"dv_formula_{direction}_v", formula[direction])
        figure(f"dv_simulated_{direction}_v", agreement[direction]["step"])
        figure(f"dv_error_{direction}_pct", errors[direction], 3)
    figure("dv_formula_v", formula[worse])
    figure("dv_simulated_v", agreement[worse]["step"])
    figure("dv_error_pct", errors[worse], 3)

    # Cup1 at each load, from the direction whose devices load Y more
    heavier = max(DIRECTIONS, key=lambda direction: output[direction].device)
    divider1 = output[heavier]
    figure("cup1_ff", divider1.cup * 1e15, 4)
    figure("cpar_y_ff", divider1.cpar(0.0) * 1e15, 4)
    for name, load in LOADS.items():
        figure(f"dv1_{name}_v", divider1.dv(bench.vdd, load))


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m molt.char.lsc",
                                     description="dV benches of MOLT_LSC_X1 on an extracted netlist.")
    parser.add_argument("command", choices=["dv"])
    parser.add_argument("--cell", default=CELL, help=f"subcircuit name, default {CELL}")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR"), help="default $SIGNOFF_DIR")
    return parser.parse_args(argv)


def main(argv=None, environment=None):
    options = arguments(argv)
    environment = os.environ if environment is None else environment
    try:
        run_dv(bench_from(options, environment, kick=CUP2[0], floating=FLOATING_NETS, measured=(OUTPUT,)))
    except SpiceError as error:
        print(f"lsc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
