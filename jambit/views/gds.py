import argparse
import sys
from pathlib import Path

import klayout.db as db

from jambit.cells.drawing import LAYERS

LAYER_NUMBERS = LAYERS  # (number, datatype) of every layer read


class CheckError(ValueError):
    """A GDS file that can't be checked, with the reason."""


def read_layers(path):
    """(top cell's name, dbu, layer name -> merged Region of the flattened top cell)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: can't be read ({error})")

    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected exactly one")
    top = tops[0]

    regions = {}
    for name, (number, datatype) in LAYER_NUMBERS.items():
        index = layout.find_layer(number, datatype)
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = shapes.merged()
    if all(regions[name].is_empty() for name in ("nwell", "diff", "tap", "poly")):
        raise CheckError(f"{path}: no n-well, diffusion, tap or poly shapes in {top.name}")
    return top.name, layout.dbu, regions


def run_files(prog, argv, check, lines):
    """Command line of a layout check: prints each file's summary and lines(report), and
    returns 1 when a file has a finding or can't be checked."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)

    failed = False
    for path in args.files:
        try:
            report = check(path)
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        print(report.summary())
        for line in lines(report):
            print(f"  {line}")
        failed = failed or not report.passed
    return 1 if failed else 0
