import math
from dataclasses import dataclass

from jambit.cells.drawing import (BIT_LINE_HALF, CONTACT_OFFSET, CUT, CUT_SPACE, CUT_TO_GATE,
                                  DIFF_OVER_CUT, DIFF_OVER_CUT_END, DIFF_PAST_GATE, DIFF_SPACE,
                                  EQUAL_GAP, GRID, HALF_CUT, IMPLANT_OVER_DIFF, LEVEL_STEP,
                                  LI_OVER_CUT_END, LI_SPACE, M1_OVER_MCON, MCON_SPACE, MODELS,
                                  NPC_OVER_CUT, NTAP_HEIGHT, NWELL_OVER_PDIFF, NWELL_OVER_TAP,
                                  NWELL_TO_NDIFF, PAD_HALF, POLY_CUT_TO_NDIFF, POLY_CUT_TO_PDIFF,
                                  POLY_OVER_CUT, POLY_PAST_DIFF, POLY_SPACE, POLY_TO_DIFF,
                                  TAP_OVER_CUT_END, VIA, VIA_PAD_HALF_HEIGHT, VIA_PAD_HALF_WIDTH,
                                  VT_GAPS, VT_OVER_GATE, VT_SPACE, Canvas, LayoutError, _Fet, _down,
                                  _fet, to_layout)
from jambit.core.circuit import Cell, Device, Port

BIT_CELL_PORTS = (
    Port("BL", "inout"),
    Port("WL", "input"),
    Port("VDD", "supply", "power"),
    Port("VSS", "supply", "ground"),
)


def bit_cell(description, sizes, flavours=None):
    """sizes: device name -> (w, l) in um, and flavours: device name -> flavour, as chosen by
    jambit.study.sizing; a device left out of flavours takes its description's first flavour."""
    flavours = flavours or {}
    devices = []
    for spec in description.devices:
        w, l = sizes[spec.name]
        flavour = flavours.get(spec.name, spec.flavour)
        if flavour not in spec.flavours:
            raise ValueError(f"{description.name}.{spec.name}: flavour {flavour!r} is not one of "
                             f"{', '.join(spec.flavours)}")
        devices.append(Device(spec.name, spec.role, spec.type, flavour, w, l,
                              spec.drain, spec.gate, spec.source, spec.body))
    return Cell(description.name, list(BIT_CELL_PORTS), devices).check()


# SPACINGS OF THE BIT CELL
END_REACH = HALF_CUT + DIFF_OVER_CUT_END  # licon centre to the end of its diffusion
STEP_REACH = max(DIFF_PAST_GATE, CUT_TO_GATE + CUT + DIFF_OVER_CUT)  # wider device's diffusion past its gate
STEP_GAP = STEP_REACH + POLY_TO_DIFF
STRAP_HALF = HALF_CUT + LI_OVER_CUT_END  # half width of a supply or bitline li strap
A_PAD_REACH = HALF_CUT + LI_SPACE + CUT + POLY_OVER_CUT  # Q column to the far edge of gate A's pad
B_PAD_REACH = A_PAD_REACH - CONTACT_OFFSET  # gate B's right edge to the far edge of its pad
WL_PAD_EXTRA = 40  # a lone li pad is drawn taller than PAD_HALF to meet the li area rule
EDGE_MARGIN = 280  # cell edge to the bitline licon column
TAP_HEIGHT = 330  # cell edge to the top of the p-tap
TAP_CUT_BOTTOM = 100  # cell edge to the rails' mcon rows
# The p-tap stops short of the cell's bottom edge by the implant's enclosure and of its sides by
# half the tap spacing, so a lone cell meets psd.5b and neighbours' taps keep difftap.3. The
# column joins the taps of mirrored rows across their shared edge.
PTAP_INSET = IMPLANT_OVER_DIFF
PTAP_SIDE = DIFF_SPACE // 2
PTAP_CUT_BOTTOM = 140
RAIL_HEIGHT = 330
WORD_LINE_HALF = HALF_CUT + M1_OVER_MCON
LICON_PITCH = CUT + CUT_SPACE


@dataclass
class _Bit:
    access: _Fet
    pull_down_q: _Fet
    pull_up_q: _Fet
    pull_down_qb: _Fet
    pull_up_qb: _Fet
    bl: str
    wl: str
    vdd: str
    vss: str


def _bit(cell):
    """Find the two inverters and the access device of a 5T cell."""
    fets = [_fet(cell, device) for device in cell.devices]
    nfets = [f for f in fets if f.device.type == "nfet"]
    pfets = [f for f in fets if f.device.type == "pfet"]
    if len(nfets) != 3 or len(pfets) != 2 or cell.instances:
        raise LayoutError(f"{cell.name}: the drawer knows the 5T bit cell only "
                          f"(three nfets and two pfets, no instances)")

    inverters = {}
    for pfet in pfets:
        partner = [n for n in nfets if n.device.gate == pfet.device.gate
                   and n.device.drain == pfet.device.drain]
        if len(partner) != 1:
            raise LayoutError(f"{cell.name}.{pfet.device.name}: no nfet shares its gate and drain")
        inverters[pfet.device.drain] = (partner[0], pfet)
    access = [n for n in nfets if all(n is not pair[0] for pair in inverters.values())]
    if len(inverters) != 2 or len(access) != 1:
        raise LayoutError(f"{cell.name}: the devices do not form two inverters and an access device")
    access = access[0]
    if access.device.source in inverters:
        q, bl = access.device.source, access.device.drain
    elif access.device.drain in inverters:
        q, bl = access.device.drain, access.device.source
    else:
        raise LayoutError(f"{cell.name}.{access.device.name}: touches no storage node")
    (qb,) = [net for net in inverters if net != q]
    pull_down_q, pull_up_q = inverters[q]
    pull_down_qb, pull_up_qb = inverters[qb]
    if pull_down_q.device.gate != qb or pull_down_qb.device.gate != q:
        raise LayoutError(f"{cell.name}: the inverters are not cross-coupled")

    vss, vdd = pull_down_q.device.source, pull_up_q.device.source
    for fet, supply in ((pull_down_qb, vss), (pull_up_qb, vdd)):
        if fet.device.source != supply:
            raise LayoutError(f"{cell.name}.{fet.device.name}: source {fet.device.source}, "
                              f"expected {supply}")
    for fet in nfets + pfets:
        wanted = vss if fet.device.type == "nfet" else vdd
        if fet.device.body != wanted:
            raise LayoutError(f"{cell.name}.{fet.device.name}: body {fet.device.body}, "
                              f"expected {wanted}")
    return _Bit(access, pull_down_q, pull_up_q, pull_down_qb, pull_up_qb,
                bl, access.device.gate, vdd, vss)


def _gate_gap(left, right):
    """Least distance between two gates that share a diffusion."""
    gap = EQUAL_GAP if left.w == right.w else STEP_GAP
    return max(gap, VT_GAPS.get(frozenset({left.vt, right.vt}), 0))


def _shared_column(left, right):
    """Centre of the licon column between two gates: beside the wider device."""
    if left.w == right.w:
        return left.right + _down((right.left - left.right) // 2)
    if left.w > right.w:
        return left.right + CONTACT_OFFSET
    return right.left - CONTACT_OFFSET


def _right_end(left, right):
    """Where the left device's diffusion ends inside a shared region."""
    return left.right + STEP_REACH if left.w > right.w else right.left


def _left_end(left, right):
    return right.left - STEP_REACH if right.w > left.w else left.right


def _plan_columns(bit):
    """Gate positions along x; returns the key columns.

    Gate A is the one that QB drives (pull_down_q over pull_up_q), gate B the one that Q drives.
    """
    n3, n1, n2 = bit.access, bit.pull_down_q, bit.pull_down_qb
    p1, p2 = bit.pull_up_q, bit.pull_up_qb

    bit_column = EDGE_MARGIN
    n3.left = bit_column + CONTACT_OFFSET
    n1.left = p1.left = n3.right + _gate_gap(n3, n1)
    q_column = _shared_column(n3, n1)

    # Gate B is aligned on its right edge, so both QB contacts share one column.
    a_pad_right = q_column + A_PAD_REACH
    # The pads of gates A and B sit on different levels but can still meet corner to corner.
    pad_rise = LEVEL_STEP - 2 * PAD_HALF
    pad_apart = math.ceil(math.sqrt(POLY_SPACE ** 2 - pad_rise ** 2) / GRID) * GRID
    least = max(n1.right + _gate_gap(n1, n2) + n2.l,
                p1.right + _gate_gap(p1, p2) + p2.l,
                a_pad_right + pad_apart + B_PAD_REACH)
    # Gate A's contact goes on the lower or the upper level, whichever gives the narrower cell.
    # Between the levels, gate A's line of one row runs beside gate B's line of the other.
    options = {
        "a_low": max(least, a_pad_right + POLY_SPACE + n2.l, p1.right + POLY_SPACE + B_PAD_REACH,
                     p1.right + POLY_SPACE + n2.l),
        "a_high": max(least, a_pad_right + POLY_SPACE + p2.l, n1.right + POLY_SPACE + B_PAD_REACH,
                      n1.right + POLY_SPACE + p2.l),
    }
    order = min(options, key=lambda key: (options[key], key != "a_low"))
    b_right = options[order]
    n2.left, p2.left = b_right - n2.l, b_right - p2.l
    return bit_column, q_column, b_right + CONTACT_OFFSET, order


@dataclass(frozen=True)
class _Plan:
    """Columns and levels of the bit cell in nm; low and high are the rows of poly contacts."""
    bit_column: int
    q_column: int
    qb_column: int
    width: int
    n_bottom: int
    n_top: int
    low: int
    high: int
    p_bottom: int
    p_top: int
    ntap_bottom: int
    ntap_top: int
    height: int
    well_bottom: int
    a_level: int
    b_level: int

    def n_span(self, fet):
        return self.n_bottom, self.n_bottom + fet.w

    def p_span(self, fet):
        return self.p_top - fet.w, self.p_top


@dataclass(frozen=True)
class _Contacts:
    """(bottom, top) of each column of diffusion contacts, and the supply columns' x."""
    bl: tuple
    q_low: tuple
    vss: tuple
    qb_low: tuple
    q_high: tuple
    vdd: tuple
    qb_high: tuple
    vss_column: int
    vdd_column: int


def _plan(bit):
    n3, n1, n2 = bit.access, bit.pull_down_q, bit.pull_down_qb
    p1, p2 = bit.pull_up_q, bit.pull_up_qb
    bit_column, q_column, qb_column, order = _plan_columns(bit)
    width = qb_column + END_REACH + NWELL_OVER_PDIFF

    # VERTICAL PLAN
    n_bottom = TAP_HEIGHT + DIFF_SPACE
    n_top = n_bottom + max(f.w for f in (n1, n2, n3))
    low = n_top + POLY_CUT_TO_NDIFF + HALF_CUT
    high = low + LEVEL_STEP
    p_bottom = high + HALF_CUT + POLY_CUT_TO_PDIFF
    p_top = p_bottom + max(f.w for f in (p1, p2))
    ntap_bottom = p_top + DIFF_SPACE
    ntap_top = ntap_bottom + NTAP_HEIGHT
    height = ntap_top + NWELL_OVER_TAP
    well_bottom = _down((n_top + NWELL_TO_NDIFF + p_bottom - NWELL_OVER_PDIFF) // 2)
    a_level, b_level = (low, high) if order == "a_low" else (high, low)
    return _Plan(bit_column, q_column, qb_column, width, n_bottom, n_top, low, high, p_bottom,
                 p_top, ntap_bottom, ntap_top, height, well_bottom, a_level, b_level)


def _draw_well(canvas, plan):
    width, height = plan.width, plan.height
    canvas.box("nwell", 0, plan.well_bottom, width, height)
    n_implant = (TAP_HEIGHT + plan.n_bottom) // 2
    p_implant = (plan.p_top + plan.ntap_bottom) // 2
    canvas.box("psdm", 0, 0, width, n_implant)
    canvas.box("nsdm", 0, n_implant, width, plan.well_bottom)
    canvas.box("psdm", 0, plan.well_bottom, width, p_implant)
    canvas.box("nsdm", 0, p_implant, width, height)


def _draw_diffusion(canvas, bit, plan):
    """Diffusion and its contact columns; returns the _Contacts."""
    n3, n1, n2 = bit.access, bit.pull_down_q, bit.pull_down_qb
    p1, p2 = bit.pull_up_q, bit.pull_up_qb
    n_bottom, p_top = plan.n_bottom, plan.p_top
    bit_column, q_column, qb_column = plan.bit_column, plan.q_column, plan.qb_column
    canvas.box("diff", bit_column - END_REACH, n_bottom, _right_end(n3, n1), n_bottom + n3.w)
    canvas.box("diff", _left_end(n3, n1), n_bottom, _right_end(n1, n2), n_bottom + n1.w)
    canvas.box("diff", _left_end(n1, n2), n_bottom, qb_column + END_REACH, n_bottom + n2.w)
    canvas.box("diff", q_column - END_REACH, p_top - p1.w, _right_end(p1, p2), p_top)
    canvas.box("diff", _left_end(p1, p2), p_top - p2.w, qb_column + END_REACH, p_top)

    # CONTACTS
    vss_column = _shared_column(n1, n2)
    vdd_column = _shared_column(p1, p2)

    def column(x, span):
        return canvas.column_of_cuts("licon", x, span[0] + DIFF_OVER_CUT_END,
                                     span[1] - DIFF_OVER_CUT_END, LICON_PITCH)

    def wider(*fets):
        return max(fets, key=lambda f: f.w)

    return _Contacts(bl=column(bit_column, plan.n_span(n3)),
                     q_low=column(q_column, plan.n_span(wider(n3, n1))),
                     vss=column(vss_column, plan.n_span(wider(n1, n2))),
                     qb_low=column(qb_column, plan.n_span(n2)),
                     q_high=column(q_column, plan.p_span(p1)),
                     vdd=column(vdd_column, plan.p_span(wider(p1, p2))),
                     qb_high=column(qb_column, plan.p_span(p2)),
                     vss_column=vss_column, vdd_column=vdd_column)


def _draw_threshold_implants(canvas, bit, plan):
    for fet in (bit.access, bit.pull_down_q, bit.pull_down_qb, bit.pull_up_q, bit.pull_up_qb):
        span = plan.n_span(fet) if fet.device.type == "nfet" else plan.p_span(fet)
        threshold = MODELS[fet.model][1]
        if threshold:
            canvas.box(threshold, fet.left - VT_OVER_GATE, span[0] - VT_OVER_GATE,
                       fet.right + VT_OVER_GATE, span[1] + VT_OVER_GATE)


def _draw_gates(canvas, bit, plan):
    """Poly lines and their contacts; returns the licon cuts of WL, gate A and gate B."""
    n3, n1, n2 = bit.access, bit.pull_down_q, bit.pull_down_qb
    p1, p2 = bit.pull_up_q, bit.pull_up_qb
    low, high, a_level, b_level = plan.low, plan.high, plan.a_level, plan.b_level
    q_column, qb_column = plan.q_column, plan.qb_column
    poly_bottom, poly_top = plan.n_bottom - POLY_PAST_DIFF, plan.p_top + POLY_PAST_DIFF
    canvas.box("poly", n3.left, poly_bottom, n3.right, low)
    canvas.box("poly", n1.left, poly_bottom, n1.right, a_level)
    canvas.box("poly", p1.left, a_level, p1.right, poly_top)
    canvas.box("poly", n2.left, poly_bottom, n2.right, b_level)
    canvas.box("poly", p2.left, b_level, p2.right, poly_top)

    # POLY CONTACTS
    def poly_contact(right, level):
        cut = canvas.box("licon", right - CUT, level - HALF_CUT, right, level + HALF_CUT)
        canvas.box("poly", cut.left - POLY_OVER_CUT, level - PAD_HALF,
                   cut.right + POLY_OVER_CUT, level + PAD_HALF)
        return cut

    wl_cut = poly_contact(min(q_column - HALF_CUT - LI_SPACE, n3.right - POLY_OVER_CUT), low)
    a_cut = poly_contact(q_column + HALF_CUT + LI_SPACE + CUT, a_level)
    b_cut = poly_contact(qb_column - HALF_CUT - LI_SPACE, b_level)
    cuts = (wl_cut, a_cut, b_cut)
    canvas.box("npc", min(c.left for c in cuts) - NPC_OVER_CUT, low - HALF_CUT - NPC_OVER_CUT,
               max(c.right for c in cuts) + NPC_OVER_CUT, high + HALF_CUT + NPC_OVER_CUT)
    return cuts


def _draw_taps(canvas, plan):
    width = plan.width
    canvas.box("tap", PTAP_SIDE, PTAP_INSET, width - PTAP_SIDE, TAP_HEIGHT)
    canvas.row_of_cuts("licon", PTAP_SIDE + TAP_OVER_CUT_END, width - PTAP_SIDE - TAP_OVER_CUT_END,
                       PTAP_CUT_BOTTOM, LICON_PITCH)
    canvas.box("tap", NWELL_OVER_TAP, plan.ntap_bottom, width - NWELL_OVER_TAP, plan.ntap_top)
    canvas.row_of_cuts("licon", NWELL_OVER_TAP + TAP_OVER_CUT_END,
                       width - NWELL_OVER_TAP - TAP_OVER_CUT_END,
                       plan.ntap_bottom + DIFF_OVER_CUT_END, LICON_PITCH)


def _draw_local_interconnect(canvas, plan, contacts, cuts):
    width, height = plan.width, plan.height
    bit_column, q_column, qb_column = plan.bit_column, plan.q_column, plan.qb_column
    vss_column, vdd_column = contacts.vss_column, contacts.vdd_column
    low, a_level, b_level = plan.low, plan.a_level, plan.b_level
    wl_cut, a_cut, b_cut = cuts
    tap_cut_top = PTAP_CUT_BOTTOM + CUT
    canvas.box("li", 0, 0, width, tap_cut_top)
    canvas.box("li", 0, plan.ntap_bottom + DIFF_OVER_CUT_END, width, height)
    canvas.box("li", bit_column - STRAP_HALF, contacts.bl[0],
               bit_column + STRAP_HALF, contacts.bl[1])
    canvas.box("li", vss_column - STRAP_HALF, 0, vss_column + STRAP_HALF, contacts.vss[1])
    canvas.box("li", vdd_column - STRAP_HALF, contacts.vdd[0], vdd_column + STRAP_HALF, height)
    canvas.box("li", q_column - HALF_CUT, contacts.q_low[0] - LI_OVER_CUT_END,
               q_column + HALF_CUT, contacts.q_high[1] + LI_OVER_CUT_END)
    canvas.box("li", qb_column - HALF_CUT, contacts.qb_low[0] - LI_OVER_CUT_END,
               qb_column + HALF_CUT, contacts.qb_high[1] + LI_OVER_CUT_END)
    canvas.box("li", q_column - HALF_CUT, b_level - HALF_CUT, b_cut.right, b_level + HALF_CUT)
    canvas.box("li", b_cut.left, b_level - PAD_HALF, b_cut.right, b_level + PAD_HALF)
    canvas.box("li", a_cut.left, a_level - HALF_CUT, qb_column + HALF_CUT, a_level + HALF_CUT)
    canvas.box("li", a_cut.left, a_level - PAD_HALF, a_cut.right, a_level + PAD_HALF)
    canvas.box("li", wl_cut.left, low - PAD_HALF, wl_cut.right, low + PAD_HALF + WL_PAD_EXTRA)


def _draw_metal(canvas, plan, word_line_cut):
    """Rails and word line in met1; returns (VSS rail, VDD rail, word line)."""
    width, height, low = plan.width, plan.height, plan.low
    mcon_pitch = CUT + MCON_SPACE
    mcon_edge = MCON_SPACE // 2
    canvas.row_of_cuts("mcon", mcon_edge, width - mcon_edge, TAP_CUT_BOTTOM, mcon_pitch)
    canvas.row_of_cuts("mcon", mcon_edge, width - mcon_edge,
                       height - TAP_CUT_BOTTOM - CUT, mcon_pitch)
    canvas.box("mcon", word_line_cut.left, word_line_cut.bottom, word_line_cut.right,
               word_line_cut.top)
    vss_rail = canvas.box("met1", 0, 0, width, RAIL_HEIGHT)
    vdd_rail = canvas.box("met1", 0, height - RAIL_HEIGHT, width, height)
    word_line = canvas.box("met1", 0, low - WORD_LINE_HALF, width, low + WORD_LINE_HALF)
    return vss_rail, vdd_rail, word_line


def _draw_bit_line(canvas, bit, plan):
    bit_column = plan.bit_column
    via_y = plan.n_bottom + _down(bit.access.w // 2)
    canvas.box("mcon", bit_column - HALF_CUT, via_y - HALF_CUT,
               bit_column + HALF_CUT, via_y + HALF_CUT)
    canvas.box("met1", bit_column - VIA_PAD_HALF_WIDTH, via_y - VIA_PAD_HALF_HEIGHT,
               bit_column + VIA_PAD_HALF_WIDTH, via_y + VIA_PAD_HALF_HEIGHT)
    canvas.box("via", bit_column - VIA // 2, via_y - VIA // 2,
               bit_column + VIA // 2, via_y + VIA // 2)
    return canvas.box("met2", bit_column - BIT_LINE_HALF, 0,
                      bit_column + BIT_LINE_HALF, plan.height)


def _join_threshold_implants(canvas):
    # Nearby islands of one threshold implant are joined to keep its spacing rule.
    for layer in ("lvtn", "hvtp"):
        closing = VT_SPACE // 2
        canvas.regions[layer] = canvas.regions[layer].merged().sized(closing).sized(-closing)


def draw_bit(cell):
    """Draw a 5T bit cell; returns a klayout.db.Layout whose top cell is cell.name."""
    bit = _bit(cell)
    canvas = Canvas()
    plan = _plan(bit)
    _draw_well(canvas, plan)
    contacts = _draw_diffusion(canvas, bit, plan)
    _draw_threshold_implants(canvas, bit, plan)
    cuts = _draw_gates(canvas, bit, plan)
    _draw_taps(canvas, plan)
    _draw_local_interconnect(canvas, plan, contacts, cuts)
    vss_rail, vdd_rail, word_line = _draw_metal(canvas, plan, cuts[0])
    bit_line = _draw_bit_line(canvas, bit, plan)
    _join_threshold_implants(canvas)

    # PORTS
    canvas.port("met1", bit.vss, vss_rail)
    canvas.port("met1", bit.vdd, vdd_rail)
    canvas.port("met1", bit.wl, word_line)
    canvas.port("met2", bit.bl, bit_line)
    canvas.box("boundary", 0, 0, plan.width, plan.height)
    return to_layout(cell.name, canvas)
