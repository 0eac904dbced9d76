# ----------------------------------------------------------------------
# __main__.py                      command line: layouts, netlists and checks
# ----------------------------------------------------------------------
"""python -m mespix layout|netlist|rings|schedule ..."""

from __future__ import annotations

import argparse
import sys
from functools import partial
from pathlib import Path

from mespix import blocks, magic, schedule, xschem
from mespix.checks import continuity, guard_rings
from mespix.writers import for_kit


def layout(arguments) -> None:
    writer = for_kit(arguments.kit)
    cell = blocks.builder(arguments.block)(arguments.kit)
    paths = writer.write(cell, Path(arguments.out))
    print(f"mespix: {arguments.block} on {arguments.kit}: {paths['gds']}")


def netlist(arguments) -> None:
    path = xschem.netlist(Path(arguments.schematic), Path(arguments.out), arguments.kit)
    print(f"mespix: netlist {path}")


def rings(arguments) -> int:
    # Both checks run even when the first fails, so that a cut supply tie is reported beside a ring fault.
    block = (Path(arguments.layout), Path(arguments.netlist), arguments.kit, arguments.cell, arguments.ground,
             arguments.supply)
    status = 0
    rings_check = partial(guard_rings.check, *block, arguments.rings, not arguments.no_transistors)
    for check in (rings_check, partial(continuity.check, *block)):
        try:
            print(f"mespix: {arguments.cell} on {arguments.kit}: {check()}")
        except guard_rings.GuardRingError as error:
            print(f"mespix: error: {error}", file=sys.stderr)
            status = 1
    return status


def schedule_table(arguments) -> None:
    capacitance = arguments.cpd
    t_max = arguments.tmax or capacitance * (arguments.vreset - arguments.vmin) / arguments.i0
    dt = t_max / arguments.steps
    currents = schedule.scale(arguments.scale, arguments.i0, arguments.n)
    result = schedule.schedule(currents, capacitance, arguments.vreset, arguments.vmin, arguments.vmax, t_max, dt,
                               arguments.dv, schedule.process_times(arguments.n, dt, arguments.least))
    print(f"mespix: {arguments.scale} scale, n = {arguments.n}, C = {capacitance * 1e15:g} fF, "
          f"I_0 = {arguments.i0 * 1e9:g} nA, t_max = {t_max * 1e6:.6g} us, Delta t = {dt * 1e9:.6g} ns, "
          f"Delta V = {arguments.dv:g} V")
    print(schedule.table(result))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="mespix")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("layout", help="draw a block's layout")
    command.add_argument("block")
    command.add_argument("--kit", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=layout)
    command = commands.add_parser("netlist", help="netlist a schematic in batch")
    command.add_argument("schematic")
    command.add_argument("--kit", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=netlist)
    command = commands.add_parser("rings", help="check a block's guard rings and supply ties against its schematic")
    command.add_argument("layout")
    command.add_argument("netlist")
    command.add_argument("--kit", required=True)
    command.add_argument("--cell", default="comparator")
    command.add_argument("--ground", default="vss")
    command.add_argument("--supply", default="vdd")
    command.add_argument("--rings", type=int, default=1, help="rings of each kind that the block draws")
    command.add_argument("--no-transistors", action="store_true",
                         help="the cell holds no transistor, so only the absence of channels is checked for rings")
    command.set_defaults(run=rings)
    command = commands.add_parser("schedule", help="print the V_ref schedule of Algorithm 1 for a scale")
    command.add_argument("--scale", required=True, choices=schedule.SCALES)
    command.add_argument("--n", type=int, required=True)
    command.add_argument("--cpd", type=float, required=True, help="photodiode capacitance, F")
    command.add_argument("--i0", type=float, required=True, help="current that trips at t_max with V_min, A")
    command.add_argument("--vreset", type=float, required=True)
    command.add_argument("--vmin", type=float, required=True)
    command.add_argument("--vmax", type=float, required=True)
    command.add_argument("--tmax", type=float, help="s; C (V_reset - V_min) / I_0 when left out")
    command.add_argument("--steps", type=int, default=10000, help="t_max over Delta t")
    command.add_argument("--dv", type=float, default=0.01, help="Delta V, V")
    command.add_argument("--least", type=float, default=0.0, help="least P_k, s")
    command.set_defaults(run=schedule_table)
    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (magic.ToolMissing, magic.ToolFailed, guard_rings.GuardRingError, ValueError, KeyError) as error:
        print(f"mespix: error: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
