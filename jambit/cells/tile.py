import klayout.db as db

from jambit.cells.column import ROWS, STRAP_CLEAR
from jambit.cells.drawing import LAYERS, VIA, Canvas, LayoutError, to_layout
from jambit.cells.mux import LEVELS
from jambit.core.circuit import Cell, Instance, Port

COLUMNS = 16
M2_SPACE = 140


def tile_cell(column, trim):
    """16 columns side by side over the trim neighbour; bus bits are numbered into the names,
    because ngspice reads v(BL[0]) as an index into a vector."""
    ports = [Port(f"BL{index}", "inout") for index in range(COLUMNS)]
    ports += [Port(f"WL{row}", "input") for row in range(ROWS)]
    ports += [Port("PRE", "input")] + [Port(f"TRIM{bit}", "input") for bit in range(LEVELS)]
    ports += [Port("EN", "input")] if any(p.name == "EN" for p in trim.ports) else []
    ports += [Port("VPC", "output"), Port("VDD", "supply", "power"),
              Port("VSS", "supply", "ground")]
    instances = []
    for index in range(COLUMNS):
        wired = {p.name: p.name for p in column.ports}
        wired["BL"] = f"BL{index}"
        instances.append(Instance(f"XCOLUMN{index}", column, wired))
    instances.append(Instance("XTRIM", trim, {p.name: p.name for p in trim.ports}))
    return Cell("sram5t_tile", ports, [], instances).check()


# DRAWING

def _columns(cell, column_drawn, trim_drawn):
    """The cell's column instances in drawing order, checked against the drawer's wiring."""
    columns, trim = [], None
    for instance in cell.instances:
        if instance.cell.name == trim_drawn.top_cell().name and trim is None:
            trim = instance
        elif instance.cell.name == column_drawn.top_cell().name:
            columns.append(instance)
        else:
            raise LayoutError(f"{cell.name}.{instance.name}: the drawer knows columns over one "
                              f"trim neighbour, not {instance.cell.name}")
        for port, net in instance.connections.items():
            # a column's bitline is its own; every other port is on the net of its name
            if port != net and (instance is trim or port != "BL"):
                raise LayoutError(f"{cell.name}.{instance.name}: port {port} must be on the "
                                  f"{cell.name}'s net {port}, not {net}")
    if trim is None or not columns:
        raise LayoutError(f"{cell.name}: the drawer needs a trim neighbour and a column")
    bit_lines = [instance.connections["BL"] for instance in columns]
    for net in bit_lines:
        if bit_lines.count(net) > 1:
            raise LayoutError(f"{cell.name}: two columns on {net}")
    return columns


def draw_tile(cell, column_drawn, column_plan, trim_drawn, trim_plan):
    """Columns side by side over the trim neighbour from its left edge, every odd one
    mirrored so that neighbours share their edges; the slice is drawn by this with its one
    column. Returns a klayout.db.Layout."""
    columns = _columns(cell, column_drawn, trim_drawn)
    width = column_plan.width
    if len(columns) * width > trim_plan.width:
        raise LayoutError(f"{cell.name}: {len(columns)} columns of {width} nm overrun the "
                          f"{trim_plan.width} nm trim neighbour")
    canvas = Canvas()
    canvas.place(trim_drawn, db.Trans(0, 0))
    bottom = trim_plan.height
    frames = []
    for index in range(len(columns)):
        if index % 2 == 0:
            frame = db.Trans(db.Trans.R0, index * width, bottom)
        else:
            frame = db.Trans(db.Trans.M90, (index + 1) * width, bottom)
        canvas.place(column_drawn, frame)
        frames.append(frame)

    _draw_supply_drops(cell, canvas, frames, column_plan, trim_drawn, trim_plan)

    # PORTS
    height = bottom + column_plan.height
    left, right = column_plan.bitline
    for instance, frame in zip(columns, frames):
        line = frame * db.Box(left, column_plan.height - 400, right, column_plan.height)
        canvas.port("met2", instance.connections["BL"], line)
    canvas.port("met1", "PRE", frames[0] * column_plan.pre_rail)
    canvas.port("met1", "VPC", trim_plan.vpc_rail)
    canvas.port("met1", "VDD", trim_plan.vdd_rail)
    canvas.port("met1", "VSS", trim_plan.vss_rail)
    # The TRIM and EN tracks stop short of the trim neighbour's sides. They are carried on to
    # both edges, where the pins are.
    inputs = [(f"TRIM{bit}", entry) for bit, entry in enumerate(trim_plan.trim_inputs)]
    if trim_plan.enable_input is not None:
        inputs.append(("EN", trim_plan.enable_input))
    for net, (layer, box) in inputs:
        left_end = canvas.box(layer, 0, box.bottom, box.left + 10, box.top)
        canvas.box(layer, box.right - 10, box.bottom, trim_plan.width, box.top)
        canvas.port(layer, net, left_end)
    for row, box in enumerate(column_plan.word_lines):
        canvas.port("met1", f"WL{row}", frames[0] * box)
    canvas.box("boundary", 0, 0, trim_plan.width, height)
    return to_layout(cell.name, canvas)


def _draw_supply_drops(cell, canvas, frames, column_plan, trim_drawn, trim_plan):
    """Column straps run down to the trim neighbour's rails wherever its met2 and vias leave
    the way free; the bit cells' rails join every column to the others."""
    trim_top = trim_drawn.top_cell()
    blocked = {name: db.Region(trim_top.begin_shapes_rec(trim_drawn.layer(*LAYERS[name])))
               for name in ("met2", "via")}
    rails = {"VDD": trim_plan.vdd_rail, "VSS": trim_plan.vss_rail}
    drops = {net: 0 for net in rails}
    for frame in frames:
        for net, (left, right) in column_plan.straps.items():
            strap = frame * db.Box(left, 0, right, 10)
            middle = rails[net].center().y
            drop = db.Box(strap.left, middle - VIA // 2 - 85, strap.right,
                          trim_plan.height + STRAP_CLEAR + 10)
            # a neighbour exactly at the spacing rule leaves the way free
            if (blocked["met2"].interacting(db.Region(drop).sized(M2_SPACE - 1)).count()
                    or blocked["via"].interacting(db.Region(drop)).count()):
                continue
            centre = strap.center().x
            canvas.box("met2", drop.left, drop.bottom, drop.right, drop.top)
            canvas.box("via", centre - VIA // 2, middle - VIA // 2, centre + VIA // 2,
                       middle + VIA // 2)
            drops[net] += 1
    for net, count in drops.items():
        if not count:
            raise LayoutError(f"{cell.name}: no column strap reaches the trim {net} rail")
