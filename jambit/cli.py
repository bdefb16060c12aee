"""Command line: python -m jambit.cli build designs/sram5t.toml"""

import argparse
import sys
from pathlib import Path

from jambit import cells, description, layout, lef, netlist, sizing
from jambit.errors import DescriptionError


def build(design, out):
    """Write the netlist, layout and LEF of the sized cell under out/."""
    # everything is checked before the first file is written
    spec = description.load(design)
    try:
        sizes, flavours = sizing.read_sized(sizing.sized_path(spec), spec)
    except ValueError as error:
        raise DescriptionError(str(error))
    cell = cells.bit_cell(spec, sizes, flavours)
    drawn = layout.draw(cell)

    out = Path(out)
    return [
        netlist.write(cell, out / "spice"),
        layout.write(cell, out / "gds", drawn),
        lef.write(cell, drawn, out / "lef"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jambit")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the views of the sized cell")
    command.add_argument("design")
    command.add_argument("--out", default="build")
    command = commands.add_parser("check", help="read a description and report its errors")
    command.add_argument("design")
    args = parser.parse_args(argv)

    try:
        if args.command == "check":
            spec = description.load(args.design)
            print(f"{spec.name}: {len(spec.devices)} devices, kit {spec.kit}")
        else:
            for path in build(args.design, args.out):
                print(f"wrote {path}")
    except (DescriptionError, layout.LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
