"""Command line: python -m jambit.cli build designs/sram5t.toml"""

import argparse
import sys
from pathlib import Path

from jambit.cells import bit as bits
from jambit.cells import column as columns
from jambit.cells import drawing
from jambit.cells import slice as slices
from jambit.cells import trim as trims
from jambit.core import description, netlist
from jambit.core.errors import DescriptionError
from jambit.study import precharge, sizing
from jambit.views import lef

COLUMNS = 16  # the tile's, which sets the trim neighbour's width


def build(design, out):
    """Write the netlists and layouts of the bit cell, column, trim neighbour and slice."""
    # everything is checked before the first file is written
    spec = description.load(design)
    try:
        sizes, flavours = sizing.read_sized(sizing.sized_path(spec), spec)
        trim = precharge.read_trim(precharge.drawn_path(spec))
    except ValueError as error:
        raise DescriptionError(str(error))
    bit = bits.bit_cell(spec, sizes, flavours)
    trim_cell = trims.trim_cell(trim)
    column = columns.column_cell(bit, trim)
    slice_ = slices.slice_cell(column, trim_cell)

    bit_drawn = bits.draw_bit(bit)
    column_drawn, column_plan = columns.draw_column(column, bit, bit_drawn)
    trim_drawn, trim_plan = trims.draw_trim(trim_cell, COLUMNS * column_plan.width)
    slice_drawn = slices.draw_slice(slice_, column_drawn, column_plan, trim_drawn, trim_plan)

    out = Path(out)
    written = [netlist.write(bit, out / "spice"), drawing.write(bit, out / "gds", bit_drawn),
               lef.write(bit, bit_drawn, out / "lef")]
    for cell, drawn in ((column, column_drawn), (trim_cell, trim_drawn), (slice_, slice_drawn)):
        written += [netlist.write(cell, out / "spice"), drawing.write(cell, out / "gds", drawn)]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jambit")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the views of the sized cells")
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
    except (DescriptionError, drawing.LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
