import klayout.db as db

from jambit.cells.column import ROWS
from jambit.cells.drawing import VIA, Canvas, LayoutError, to_layout
from jambit.cells.mux import LEVELS
from jambit.core.circuit import Cell, Instance, Port


def slice_cell(column, trim):
    """The tile cut to one column: the column above the trim neighbour."""
    ports = [Port("BL", "inout")] + [Port(f"WL{row}", "input") for row in range(ROWS)]
    ports += [Port("PRE", "input")] + [Port(f"TRIM{bit}", "input") for bit in range(LEVELS)]
    ports += [Port("EN", "input")] if any(p.name == "EN" for p in trim.ports) else []
    ports += [Port("VPC", "output"), Port("VDD", "supply", "power"),
              Port("VSS", "supply", "ground")]
    same = {p.name: p.name for p in column.ports}
    instances = [Instance("XCOLUMN", column, same),
                 Instance("XTRIM", trim, {p.name: p.name for p in trim.ports})]
    return Cell("sram5t_slice", ports, [], instances).check()


def draw_slice(cell, column_drawn, column_plan, trim_drawn, trim_plan):
    """The column on top of the trim neighbour, at the tile's first column."""
    names = {instance.cell.name: instance for instance in cell.instances}
    if set(names) != {column_drawn.top_cell().name, trim_drawn.top_cell().name}:
        raise LayoutError(f"{cell.name}: the drawer knows one column over one trim "
                          f"neighbour, got {sorted(names)}")
    for instance in cell.instances:
        for port, net in instance.connections.items():
            if port != net:
                raise LayoutError(f"{cell.name}.{instance.name}: port {port} must be "
                                  f"on the slice's net {port}, not {net}")
    canvas = Canvas()
    canvas.place(trim_drawn, db.Trans(0, 0))
    bottom = trim_plan.height
    canvas.place(column_drawn, db.Trans(0, bottom))

    # SUPPLIES
    # the column's straps run down into the trim neighbour to its own rails
    rails = {"VDD": trim_plan.vdd_rail, "VSS": trim_plan.vss_rail}
    for net, (left, right) in column_plan.straps.items():
        rail = rails[net]
        centre = (left + right) // 2
        if not (rail.left <= left and right <= rail.right):
            raise LayoutError(f"{cell.name}: the {net} strap misses the trim rail")
        middle = rail.center().y
        canvas.box("met2", left, middle - VIA // 2 - 85, right, bottom + 10)
        canvas.box("via", centre - VIA // 2, middle - VIA // 2, centre + VIA // 2,
                   middle + VIA // 2)

    # PORTS
    def lifted(box):
        return db.Box(box.left, box.bottom + bottom, box.right, box.top + bottom)

    left, right = column_plan.bitline
    height = bottom + column_plan.height
    canvas.port("met2", "BL", db.Box(left, height - 400, right, height))
    canvas.port("met1", "PRE", lifted(column_plan.pre_rail))
    canvas.port("met1", "VPC", trim_plan.vpc_rail)
    canvas.port("met1", "VDD", trim_plan.vdd_rail)
    canvas.port("met1", "VSS", trim_plan.vss_rail)
    for bit, (layer, box) in enumerate(trim_plan.trim_inputs):
        canvas.port(layer, f"TRIM{bit}", box)
    if trim_plan.enable_input is not None:
        canvas.port(trim_plan.enable_input[0], "EN", trim_plan.enable_input[1])
    for row, box in enumerate(column_plan.word_lines):
        canvas.port("met1", f"WL{row}", lifted(box))
    canvas.box("boundary", 0, 0, trim_plan.width, height)
    return to_layout(cell.name, canvas)
