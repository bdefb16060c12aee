import argparse
import sys
from pathlib import Path

from jambit.cells import bit as bits
from jambit.cells import column as columns
from jambit.cells import drawing
from jambit.cells import slice as slices
from jambit.cells import tile as tiles
from jambit.cells import trim as trims
from jambit.core import description, netlist
from jambit.core.errors import DescriptionError
from jambit.study import precharge, sizing
from jambit.views import lef


def _cells(design):
    """The sized cells of a description by name; every input is read and checked first."""
    spec = description.load(design)
    try:
        sizes, flavours = sizing.read_sized(sizing.sized_path(spec), spec)
        trim = precharge.read_trim(precharge.drawn_path(spec))
    except ValueError as error:
        raise DescriptionError(str(error))
    bit = bits.bit_cell(spec, sizes, flavours)
    trim_cell = trims.trim_cell(trim)
    column = columns.column_cell(bit, trim)
    return {"bit": bit, "column": column, "trim": trim_cell,
            "slice": slices.slice_cell(column, trim_cell),
            "tile": tiles.tile_cell(column, trim_cell)}


def build(design, out):
    """Write the netlists and layouts of the bit cell, column, trim neighbour, slice and tile."""
    cells = _cells(design)
    bit_drawn = bits.draw_bit(cells["bit"])
    column_drawn, column_plan = columns.draw_column(cells["column"], cells["bit"], bit_drawn)
    trim_drawn, trim_plan = trims.draw_trim(cells["trim"], tiles.COLUMNS * column_plan.width)
    drawn = {"bit": bit_drawn, "column": column_drawn, "trim": trim_drawn}
    for name in ("slice", "tile"):
        drawn[name] = tiles.draw_tile(cells[name], column_drawn, column_plan, trim_drawn,
                                      trim_plan)

    out = Path(out)
    written = []
    for name, cell in cells.items():
        written += [netlist.write(cell, out / "spice"),
                    drawing.write(cell, out / "gds", drawn[name])]
    return written


def write_lefs(design, out):
    """LEF abstracts of the bit cell and the tile, read from their GDS under out. They are
    written apart from the layouts, so that a layout fault still builds for sign-off."""
    cells = _cells(design)
    out = Path(out)
    return [lef.write(cells[name], out / "gds" / f"{cells[name].name}.gds", out / "lef")
            for name in ("bit", "tile")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jambit")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the views of the sized cells")
    command.add_argument("design")
    command.add_argument("--out", default="build")
    command = commands.add_parser("lef", help="write the LEF views from the built layouts")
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
            writer = build if args.command == "build" else write_lefs
            for path in writer(args.design, args.out):
                print(f"wrote {path}")
    except (DescriptionError, drawing.LayoutError, lef.LefError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
