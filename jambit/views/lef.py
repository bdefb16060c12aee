from pathlib import Path

import klayout.db as db

# METAL STACK
# LEF name, GDS layer of the metal, GDS layer of the cut above it
METALS = (
    ("li1", 67, 67),
    ("met1", 68, 68),
    ("met2", 69, 69),
    ("met3", 70, 70),
    ("met4", 71, 71),
    ("met5", 72, None),
)
DRAWING, CUT, LABEL, PIN = 20, 44, 5, 16
BOUNDARY = (235, 4)

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "supply": "INOUT"}
USES = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}


class LefError(ValueError):
    """A layout that can't be abstracted for its cell."""


def _read(layout_or_gds):
    if isinstance(layout_or_gds, db.Layout):
        return layout_or_gds
    path = Path(layout_or_gds)
    if not path.is_file():
        raise LefError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: unreadable layout ({error})") from None
    if layout.top_cell() is None:
        raise LefError(f"{path}: no top cell")
    return layout


def _nets(layout, top):
    """{net name: {LEF layer: Region}} over the metal stack, named by the metal labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals, cut_below = {}, None
    for name, number, cut_number in METALS:
        metal = l2n.make_layer(layout.layer(number, DRAWING), name)
        label = l2n.make_text_layer(layout.layer(number, LABEL), f"{name}_label")
        l2n.connect(metal)
        l2n.connect(metal, label)
        if cut_below is not None:
            l2n.connect(cut_below, metal)
        metals[name], cut_below = metal, None
        if cut_number is not None:
            cut_below = l2n.make_layer(layout.layer(cut_number, CUT), f"{name}_cut")
            l2n.connect(metal, cut_below)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    found = {}
    for net in circuit.each_net() if circuit else []:
        if not net.name:
            continue
        # klayout names a net that carries several labels by all of them, comma-separated
        names = sorted(set(net.name.split(",")))
        if len(names) > 1:
            raise LefError(f"{top.name}: the labels {' and '.join(names)} are on one net")
        shapes = found.setdefault(net.name, {name: db.Region() for name in metals})
        for name, metal in metals.items():
            shapes[name] += l2n.shapes_of_net(net, metal, True)
    drawn = {name: db.Region(top.begin_shapes_rec(layout.layer(number, DRAWING)))
             for name, number, _ in METALS}
    return found, drawn


def _label_layers(layout, top, name):
    """LEF layers on which the text name is written."""
    layers = []
    for lef_name, number, _ in METALS:
        for use in (LABEL, PIN):
            index = layout.find_layer(number, use)
            if index is None:
                continue
            for item in top.begin_shapes_rec(index).each():
                shape = item.shape()
                if shape.is_text() and shape.text_string == name and lef_name not in layers:
                    layers.append(lef_name)
    return layers


def _um(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def _shapes(region, dbu, indent):
    lines = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            if piece.is_box():
                box = piece.bbox()
                lines.append(f"{indent}RECT {_um(box.left, dbu)} {_um(box.bottom, dbu)} "
                             f"{_um(box.right, dbu)} {_um(box.top, dbu)} ;")
            else:
                points = " ".join(f"{_um(p.x, dbu)} {_um(p.y, dbu)}" for p in piece.each_point())
                lines.append(f"{indent}POLYGON {points} ;")
    return lines


def text(cell, layout_or_gds):
    layout = _read(layout_or_gds)
    if not layout.has_cell(cell.name):
        raise LefError(f"the layout has no cell {cell.name}")
    top = layout.cell(cell.name)
    dbu = layout.dbu

    boundary = layout.find_layer(*BOUNDARY)
    outline = db.Region(top.begin_shapes_rec(boundary)).bbox() if boundary is not None else db.Box()
    if outline.empty():
        outline = top.bbox()
    shift = db.Trans(-outline.left, -outline.bottom)

    nets, drawn = _nets(layout, top)
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_um(outline.width(), dbu)} BY {_um(outline.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]

    # PINS
    covered = {name: db.Region() for name, _, _ in METALS}
    for port in cell.ports:
        if port.name not in nets:
            raise LefError(f"{cell.name}: no metal carries the label {port.name}")
        layers = _label_layers(layout, top, port.name)
        lines += [f"  PIN {port.name}",
                  f"    DIRECTION {DIRECTIONS[port.direction]} ;",
                  f"    USE {USES[port.use]} ;"]
        if port.use in ("power", "ground"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for name, _, _ in METALS:
            region = nets[port.name][name]
            if name not in layers or region.is_empty():
                continue
            covered[name] += region
            lines.append(f"      LAYER {name} ;")
            lines += _shapes(region.transformed(shift), dbu, "        ")
        lines += ["    END", f"  END {port.name}"]

    # OBSTRUCTIONS
    # A metal that carries no pin is blocked over the whole outline, which keeps the abstract
    # of a large block short; on the others every shape outside the pins is listed.
    rest = {}
    for name, _, _ in METALS:
        if drawn[name].is_empty():
            rest[name] = db.Region()
        elif covered[name].is_empty():
            rest[name] = db.Region(outline)
        else:
            rest[name] = drawn[name] - covered[name]
    if any(not region.is_empty() for region in rest.values()):
        lines.append("  OBS")
        for name, region in rest.items():
            if not region.is_empty():
                lines.append(f"    LAYER {name} ;")
                lines += _shapes(region.transformed(shift), dbu, "      ")
        lines.append("  END")

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(cell, layout_or_gds, folder="build/lef"):
    path = Path(folder) / f"{cell.name}.lef"
    body = text(cell, layout_or_gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)
    return path
