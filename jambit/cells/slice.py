from jambit.cells.column import ROWS
from jambit.cells.mux import LEVELS
from jambit.core.circuit import Cell, Instance, Port


def slice_cell(column, trim):
    """The tile cut to one column: the column above the trim neighbour. It is drawn by the
    tile's drawer."""
    ports = [Port("BL", "inout")] + [Port(f"WL{row}", "input") for row in range(ROWS)]
    ports += [Port("PRE", "input")] + [Port(f"TRIM{bit}", "input") for bit in range(LEVELS)]
    ports += [Port("EN", "input")] if any(p.name == "EN" for p in trim.ports) else []
    ports += [Port("VPC", "output"), Port("VDD", "supply", "power"),
              Port("VSS", "supply", "ground")]
    same = {p.name: p.name for p in column.ports}
    instances = [Instance("XCOLUMN", column, same),
                 Instance("XTRIM", trim, {p.name: p.name for p in trim.ports})]
    return Cell("sram5t_slice", ports, [], instances).check()
