from dataclasses import dataclass

import klayout.db as db

from jambit.cells import drawing
from jambit.cells.drawing import (CUT, HALF_CUT, IMPLANT_OVER_DIFF, LayoutError,
                                  M1_OVER_MCON_END, MODELS, NPC_OVER_CUT, POLY_CUT_TO_NDIFF,
                                  POLY_OVER_CUT, POLY_OVER_CUT_END, POLY_PAST_DIFF, VIA,
                                  VT_OVER_GATE, Canvas, _nm)
from jambit.core.circuit import Cell, Device, Instance, Port

ROWS = 16

# FOOT
# The precharge device lies on its side below row 0: channel width along x, source row
# towards the VPC rail at the bottom edge, drain row towards the cells.
RAIL = 330  # VPC and PRE rails
DIFF_BOTTOM = 400
DIFF_LEFT = 700
LI_END = 80  # li past the last cut of a row
DIFF_OVER_CUT_SIDE = 40
DIFF_OVER_CUT_END = 60
CUT_TO_GATE = 55
CUT_PITCH = 340
MCON_PITCH = 360
GATE_CUT_GAP = 320  # diffusion edge to the gate's licon
PRE_GAP = 140  # met1 spacing
FOOT_TO_CELLS = 140
STRAP_HALF = 130  # VDD and VSS met2 straps
# The straps stop short of the column's bottom edge, because the trim neighbour's met2 comes
# close to its top edge; the slice and the tile run them on down where the way is free.
STRAP_CLEAR = 140
# The straps run over the cells well away from the bitline, to keep its coupling small, and
# jog in the foot to where the mux block below leaves room in met2 down to its rails.
# net: (x over the cells, x below the jog, y of the jog), centres in nm
STRAPS = {"VDD": (2300, 730, 1100), "VSS": (3200, 1700, 500)}


@dataclass(frozen=True)
class ColumnPlan:
    width: int
    height: int
    foot: int  # bottom of row 0
    pitch: int  # row height
    straps: dict  # net -> (left, right) of its met2 strap near the column's bottom edge
    bitline: tuple  # (left, right) of the BL met2
    vpc_rail: db.Box
    pre_rail: db.Box
    word_lines: tuple  # met1 Box of WL0, WL1, ...


def _cuts(start, end, size, pitch):
    return drawing._spread(start, end, size, pitch)


def _foot_device(column):
    if len(column.devices) != 1:
        raise LayoutError(f"{column.name}: the drawer knows one precharge device, got "
                          f"{len(column.devices)} devices")
    device = column.devices[0]
    if device.type != "nfet" or device.model not in MODELS:
        raise LayoutError(f"{column.name}.{device.name}: the precharge device must be an nfet")
    ports = {p.name for p in column.ports}
    for net in ("BL", "PRE", "VPC", "VSS"):
        if net not in ports:
            raise LayoutError(f"{column.name}: no port {net}")
    if (device.drain, device.gate, device.source, device.body) != ("BL", "PRE", "VPC", "VSS"):
        raise LayoutError(f"{column.name}.{device.name}: drawn as drain BL, gate PRE, source "
                          f"VPC and body VSS, got {device.terminals}")
    return device


def _rows(column, bit):
    """Row index of every bit-cell instance, checked against the drawer's wiring."""
    rows = {}
    for instance in column.instances:
        if instance.cell is not bit:
            raise LayoutError(f"{column.name}.{instance.name}: only {bit.name} can be stacked")
        wired = instance.connections
        if wired.get("BL") != "BL" or wired.get("VDD") != "VDD" or wired.get("VSS") != "VSS":
            raise LayoutError(f"{column.name}.{instance.name}: BL, VDD and VSS must be the "
                              f"column's own")
        word = wired.get("WL", "")
        if not word.startswith("WL") or not word[2:].isdigit():
            raise LayoutError(f"{column.name}.{instance.name}: word line {word!r} is not WLn")
        row = int(word[2:])
        if row in rows.values():
            raise LayoutError(f"{column.name}: two cells on {word}")
        rows[instance.name] = row
    if sorted(rows.values()) != list(range(len(rows))) or not rows:
        raise LayoutError(f"{column.name}: word lines must run WL0 to WL{len(rows) - 1}")
    return rows


def _bit_geometry(bit_layout):
    top = bit_layout.top_cell()
    box = top.bbox()

    def shapes(layer):
        return db.Region(top.begin_shapes_rec(bit_layout.layer(*drawing.LAYERS[layer]))).merged()

    bit_line = [p.bbox() for p in shapes("met2").each() if p.bbox().height() == box.height()]
    lines = [p.bbox() for p in shapes("met1").each()
             if p.bbox().width() == box.width() and 0 < p.bbox().bottom and p.bbox().top < box.top]
    if len(bit_line) != 1 or len(lines) != 1:
        raise LayoutError("the bit cell needs one full-height met2 bitline and one word line")
    p_taps = [p.bbox() for p in shapes("tap").each() if p.bbox().top < box.height() // 2]
    if len(p_taps) != 1:
        raise LayoutError("the bit cell needs one p-tap along its bottom edge")
    return box, bit_line[0], lines[0], p_taps[0]


def draw_column(column, bit, bit_layout):
    """Rows of mirrored bit cells above the precharge foot; returns (Layout, ColumnPlan)."""
    device = _foot_device(column)
    rows = _rows(column, bit)
    box, bit_line, word_line, p_tap = _bit_geometry(bit_layout)
    width, pitch = box.width(), box.height()
    canvas = Canvas()
    w, l = _nm(device.w), _nm(device.l)

    # VERTICAL PLAN OF THE FOOT
    source_cut = DIFF_BOTTOM + DIFF_OVER_CUT_END
    gate_bottom = source_cut + CUT + CUT_TO_GATE
    gate_top = gate_bottom + l
    drain_cut = gate_top + CUT_TO_GATE
    diff_top = drain_cut + CUT + DIFF_OVER_CUT_END
    via_y = drain_cut + HALF_CUT
    pad_reach = VIA // 2 + drawing.M1_OVER_VIA_END  # via centre to the drain pad's edge
    pre_bottom = via_y + pad_reach + PRE_GAP
    pre_top = pre_bottom + RAIL
    foot = pre_top + FOOT_TO_CELLS
    diff_right = DIFF_LEFT + w
    gate_cut_left = diff_right + GATE_CUT_GAP
    if gate_cut_left + CUT + LI_END > width - 100:
        raise LayoutError(f"{column.name}.{device.name}: W={device.w} um does not fit the "
                          f"{width / 1000:g} um column")
    if diff_right + IMPLANT_OVER_DIFF > width:
        raise LayoutError(f"{column.name}.{device.name}: too wide for the column")

    # PRECHARGE DEVICE
    canvas.box("diff", DIFF_LEFT, DIFF_BOTTOM, diff_right, diff_top)
    implant, threshold = MODELS[device.model]
    canvas.box(implant, DIFF_LEFT - IMPLANT_OVER_DIFF, DIFF_BOTTOM - IMPLANT_OVER_DIFF,
               diff_right + IMPLANT_OVER_DIFF, diff_top + IMPLANT_OVER_DIFF)
    if threshold:
        canvas.box(threshold, DIFF_LEFT - VT_OVER_GATE, gate_bottom - VT_OVER_GATE,
                   diff_right + VT_OVER_GATE, gate_top + VT_OVER_GATE)
    pad_half = HALF_CUT + POLY_OVER_CUT
    gate_middle = (gate_bottom + gate_top) // 2
    canvas.box("poly", DIFF_LEFT - POLY_PAST_DIFF, gate_bottom,
               gate_cut_left + CUT + POLY_OVER_CUT_END, gate_top)
    gate_cut = canvas.box("licon", gate_cut_left, gate_middle - HALF_CUT,
                          gate_cut_left + CUT, gate_middle + HALF_CUT)
    canvas.box("poly", gate_cut.left - POLY_OVER_CUT_END, gate_middle - pad_half,
               gate_cut.right + POLY_OVER_CUT_END, gate_middle + pad_half)
    canvas.box("npc", gate_cut.left - NPC_OVER_CUT, gate_cut.bottom - NPC_OVER_CUT,
               gate_cut.right + NPC_OVER_CUT, gate_cut.top + NPC_OVER_CUT)
    if gate_cut.left - diff_right < POLY_CUT_TO_NDIFF:
        raise LayoutError("the gate contact sits too near the diffusion")

    # SOURCE AND DRAIN ROWS
    first, last = DIFF_LEFT + DIFF_OVER_CUT_SIDE, diff_right - DIFF_OVER_CUT_SIDE
    for bottom in (source_cut, drain_cut):
        for x in _cuts(first, last, CUT, CUT_PITCH):
            canvas.box("licon", x, bottom, x + CUT, bottom + CUT)
    cut_left = _cuts(first, last, CUT, CUT_PITCH)[0]
    cut_right = _cuts(first, last, CUT, CUT_PITCH)[-1] + CUT
    bit_x = bit_line.center().x

    # source: li down into the VPC rail
    canvas.box("li", cut_left - LI_END, source_cut, cut_right + LI_END, source_cut + CUT)
    canvas.box("li", cut_left - LI_END, 60, cut_right + LI_END, source_cut + CUT)
    for x in _cuts(cut_left, cut_right, CUT, MCON_PITCH):
        canvas.box("mcon", x, 80, x + CUT, 80 + CUT)
    vpc_rail = canvas.box("met1", 0, 0, width, RAIL)

    # drain: li out to the bitline, mcon, met1 pad, via up to the BL met2
    canvas.box("li", min(bit_x - HALF_CUT - LI_END, cut_left - LI_END), drain_cut,
               cut_right + LI_END, drain_cut + CUT)
    canvas.box("mcon", bit_x - HALF_CUT, drain_cut, bit_x + HALF_CUT, drain_cut + CUT)
    pad_half_width = max(HALF_CUT + M1_OVER_MCON_END, VIA // 2 + drawing.M1_OVER_VIA)
    canvas.box("met1", bit_x - pad_half_width, via_y - pad_reach, bit_x + pad_half_width,
               via_y + pad_reach)
    canvas.box("via", bit_x - VIA // 2, via_y - VIA // 2, bit_x + VIA // 2, via_y + VIA // 2)
    canvas.box("met2", bit_line.left, via_y - pad_reach, bit_line.right, foot)

    # gate: li pad, mcon, met1 up to the PRE rail
    canvas.box("li", gate_cut.left - LI_END, gate_cut.bottom, gate_cut.right + LI_END, gate_cut.top)
    canvas.box("mcon", gate_cut.left, gate_cut.bottom, gate_cut.right, gate_cut.top)
    canvas.box("met1", gate_cut.left - M1_OVER_MCON_END + 30, gate_cut.bottom - M1_OVER_MCON_END,
               gate_cut.right + M1_OVER_MCON_END - 30, pre_top)
    pre_rail = canvas.box("met1", 0, pre_bottom, width, pre_top)

    # ROWS
    # odd rows are mirrored, so neighbours share their supply rails and n-well
    for row in sorted(rows.values()):
        if row % 2 == 0:
            trans = db.Trans(db.Trans.R0, 0, foot + row * pitch)
        else:
            trans = db.Trans(db.Trans.M0, 0, foot + (row + 1) * pitch)
        canvas.place(bit_layout, trans)
    height = foot + len(rows) * pitch

    # the p-taps of rows that face each other are joined across their shared edge
    for boundary in range(2, len(rows), 2):
        y = foot + boundary * pitch
        canvas.box("tap", p_tap.left, y - p_tap.bottom, p_tap.right, y + p_tap.bottom)

    # SUPPLY STRAPS
    # VSS rails sit on even row boundaries, VDD rails on odd ones
    straps = {}
    for net, (upper, lower, jog) in STRAPS.items():
        if min(upper, lower) - STRAP_HALF < bit_line.right + 140 or jog + STRAP_HALF > foot:
            raise LayoutError("a supply strap runs into the bitline or out of the foot")
        canvas.box("met2", upper - STRAP_HALF, jog - STRAP_HALF, upper + STRAP_HALF, height)
        canvas.box("met2", min(upper, lower) - STRAP_HALF, jog - STRAP_HALF,
                   max(upper, lower) + STRAP_HALF, jog + STRAP_HALF)
        canvas.box("met2", lower - STRAP_HALF, STRAP_CLEAR, lower + STRAP_HALF, jog + STRAP_HALF)
        straps[net] = (lower - STRAP_HALF, lower + STRAP_HALF)
        for boundary in range(len(rows) + 1):
            if (boundary % 2 == 0) != (net == "VSS"):
                continue
            y = foot + boundary * pitch
            if boundary == 0:
                y += RAIL // 2
            elif boundary == len(rows):
                y -= RAIL // 2
            canvas.box("via", upper - VIA // 2, y - VIA // 2, upper + VIA // 2, y + VIA // 2)

    # PORTS
    canvas.port("met2", "BL", db.Box(bit_line.left, height - 400, bit_line.right, height))
    canvas.port("met1", "VPC", vpc_rail)
    canvas.port("met1", "PRE", pre_rail)
    word_lines = []
    for row in range(len(rows)):
        if row % 2 == 0:
            y = foot + row * pitch + word_line.center().y
        else:
            y = foot + (row + 1) * pitch - word_line.center().y
        half = word_line.height() // 2
        word_lines.append(db.Box(0, y - half, width, y + half))
        canvas.port("met1", f"WL{row}", word_lines[-1])
    for net, (upper, _, _) in STRAPS.items():
        canvas.port("met2", net, db.Box(upper - STRAP_HALF, height - 400, upper + STRAP_HALF,
                                        height))
    canvas.box("boundary", 0, 0, width, height)

    plan = ColumnPlan(width, height, foot, pitch, straps, (bit_line.left, bit_line.right),
                      vpc_rail, pre_rail, tuple(word_lines))
    return drawing.to_layout(column.name, canvas), plan


def column_cell(bit, trim):
    """16 bit cells on one bitline with the precharge device at the foot."""
    ports = [Port("BL", "inout")] + [Port(f"WL{row}", "input") for row in range(ROWS)]
    ports += [Port("PRE", "input"), Port("VPC", "inout"), Port("VDD", "supply", "power"),
              Port("VSS", "supply", "ground")]
    precharge = Device("NPRE", "precharge", "nfet", trim.precharge_flavour, trim.precharge_w,
                       trim.precharge_l, "BL", "PRE", "VPC", "VSS")
    instances = [Instance(f"X{row}", bit, {"BL": "BL", "WL": f"WL{row}", "VDD": "VDD",
                                           "VSS": "VSS"}) for row in range(ROWS)]
    return Cell("sram5t_column", ports, [precharge], instances).check()
