# ----------------------------------------------------------------------
# __main__.py                      command line: layouts, netlists and checks
# ----------------------------------------------------------------------
"""python -m mespix layout|netlist|rings ..."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from mespix import blocks, magic, xschem
from mespix.checks import guard_rings
from mespix.writers import for_kit


def layout(arguments) -> None:
    writer = for_kit(arguments.kit)
    cell = blocks.builder(arguments.block)(arguments.kit)
    paths = writer.write(cell, Path(arguments.out))
    print(f"mespix: {arguments.block} on {arguments.kit}: {paths['gds']}")


def netlist(arguments) -> None:
    path = xschem.netlist(Path(arguments.schematic), Path(arguments.out), arguments.kit)
    print(f"mespix: netlist {path}")


def rings(arguments) -> None:
    result = guard_rings.check(Path(arguments.layout), Path(arguments.netlist), arguments.kit, arguments.cell,
                               arguments.ground, arguments.supply)
    print(f"mespix: {arguments.cell} on {arguments.kit}: {result}")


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
    command = commands.add_parser("rings", help="check a block's guard rings against its schematic")
    command.add_argument("layout")
    command.add_argument("netlist")
    command.add_argument("--kit", required=True)
    command.add_argument("--cell", default="comparator")
    command.add_argument("--ground", default="vss")
    command.add_argument("--supply", default="vdd")
    command.set_defaults(run=rings)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (magic.ToolMissing, magic.ToolFailed, guard_rings.GuardRingError, ValueError, KeyError) as error:
        print(f"mespix: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
