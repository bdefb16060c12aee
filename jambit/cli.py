"""Command line: python -m jambit.cli build designs/sram5t.toml"""

import argparse
import sys
from pathlib import Path

from jambit import cells, description, layout, lef, netlist, sizing
from jambit.errors import DescriptionError


def build(design, out):
    """Size the cell and write its netlist, layout and LEF under out/."""
    # everything is checked before the first file is written
    spec = description.load(design)
    result = sizing.size(spec)
    cell = cells.bit_cell(spec, result.sizes)
    drawn = layout.draw(cell)

    out = Path(out)
    return [
        sizing.write_cell(spec, result, out / "sizing" / f"{spec.name}.toml"),
        netlist.write(cell, out / "spice"),
        layout.write(cell, out / "gds", drawn),
        lef.write(cell, drawn, out / "lef"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jambit")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="size a cell and write its views")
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
