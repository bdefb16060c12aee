import re
from dataclasses import dataclass, replace

import klayout.db as db

from jambit import ladder_layout, layout, mux_layout
from jambit.circuit import Cell
from jambit.layout import Canvas, LayoutError

GAP = 1000  # between ladder blocks and up to the mux block, crossed by the met2 lines
STRING = re.compile(r"^R(\d+)(?:_(\d+))?$")


@dataclass(frozen=True)
class TrimPlan:
    width: int
    height: int
    mux_bottom: int
    vpc_rail: db.Box
    vdd_rail: db.Box
    vss_rail: db.Box
    trim_inputs: tuple  # (layer, Box) of TRIM0..3
    enable_input: tuple = None  # (layer, Box) of EN, with a section


def _shifted(box, dy):
    return db.Box(box.left, box.bottom + dy, box.right, box.top + dy)


def _strings(cell):
    """One cell per parallel string of the ladder, its units and nets named as string 0's."""
    found = {}
    for resistor in cell.resistors:
        match = STRING.match(resistor.name)
        if not match:
            raise LayoutError(f"{cell.name}.{resistor.name}: not a ladder unit name")
        string = int(match.group(2) or 0)
        if match.group(2) == "0":
            raise LayoutError(f"{cell.name}.{resistor.name}: string 0 has no suffix")
        suffix = f"_{string}"

        def plain(net):
            return net[:-len(suffix)] if string and net.startswith("L") and net.endswith(suffix) else net

        found.setdefault(string, []).append(replace(resistor, name=f"R{match.group(1)}",
                                                    a=plain(resistor.a), b=plain(resistor.b)))
    if sorted(found) != list(range(len(found))):
        raise LayoutError(f"{cell.name}: ladder strings {sorted(found)} are not numbered from 0")
    return [Cell(cell.name, cell.ports, resistors=found[string]) for string in sorted(found)]


def draw_trim(cell, width):
    """Returns (Layout, TrimPlan); width is the tile's.

    String 0 of the ladder lies just below the mux, every further string below the last; the
    met2 lines of a lower string run straight up through the blocks above it, which carry the
    same nets on the same lines.
    """
    scratch = Canvas()
    probe = mux_layout.draw_mux(scratch, cell, width)
    strings = _strings(cell)
    # under a section the ladder's top meets the section's TOP line, else the VDD column
    top_x = probe.vdd_x if probe.top_x is None else probe.top_x
    canvas = Canvas()
    heights = []
    for string in strings:
        heights.append(ladder_layout.draw_ladder(Canvas(), string, width, probe.tap_x,
                                                 top_x, probe.vss_x).height)
    bottom, base = 0, []
    for height in reversed(heights):
        base.append(bottom)
        bottom += height + GAP
    base.reverse()  # base[s] is the bottom of string s
    for string, y in zip(strings, base):
        ladder = ladder_layout.draw_ladder(canvas, string, width, probe.tap_x, top_x,
                                           probe.vss_x, origin=(0, y))
    mux = mux_layout.draw_mux(canvas, cell, width, origin=(0, bottom))

    # LINES UP TO THE MUX
    half = ladder.line_width // 2
    lowest_top = base[-1] + heights[-1]
    for x in (*mux.tap_x, top_x, mux.vss_x):
        canvas.box("met2", x - half, lowest_top - 10, x + half, bottom + 10)

    height = bottom + mux.height
    plan = TrimPlan(width, height, bottom, _shifted(mux.vpc_rail, bottom),
                    _shifted(mux.vdd_rail, bottom), _shifted(mux.vss_rail, bottom),
                    tuple((layer, _shifted(box, bottom)) for layer, box in mux.trim_inputs),
                    None if mux.enable_input is None else
                    (mux.enable_input[0], _shifted(mux.enable_input[1], bottom)))
    for bit, (layer, box) in enumerate(plan.trim_inputs):
        canvas.port(layer, f"TRIM{bit}", box)
    if plan.enable_input is not None:
        canvas.port(plan.enable_input[0], "EN", plan.enable_input[1])
    canvas.port("met1", "VPC", plan.vpc_rail)
    canvas.port("met1", "VDD", plan.vdd_rail)
    canvas.port("met1", "VSS", plan.vss_rail)
    canvas.box("boundary", 0, 0, width, height)
    return layout.to_layout(cell.name, canvas), plan
