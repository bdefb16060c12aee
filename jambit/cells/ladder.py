import numbers
import re
from dataclasses import dataclass

from jambit.cells.drawing import (BIT_LINE_HALF, CUT, CUT_SPACE, GRID, HALF_CUT, LI_SPACE,
                                  MCON_SPACE, M1_OVER_VIA, VIA, VIA_PAD_HALF_HEIGHT, LayoutError,
                                  _down, _nm, _spread)
from jambit.core import kit
from jambit.core.errors import DescriptionError

TAPS = 16


# NETS

def ladder_net(node, units, first, string=0, top="VDD"):
    """Net of ladder node k of a string of units, counted from VSS; T0 is node first and node
    units is top."""
    if node == 0:
        return "VSS"
    if node == units:
        return top
    if first <= node < first + TAPS:
        return f"T{node - first}"
    return f"L{node}" if string == 0 else f"L{node}_{string}"


def resistor_name(unit, string=0):
    return f"R{unit}" if string == 0 else f"R{unit}_{string}"


# RESISTOR
# Magic reads the poly in RPM outside POLYRES, plus 80 nm into POLYRES, as the contact head
# (xpc) and the rest as the body (xhrpoly), then reports l as the body plus 0.16 um, which is
# the POLYRES length. Its rule wants the head 2.16 um long, so the poly runs 2.08 um past POLYRES.
# Each head carries a row of 0.19 x 2 um licon slots across its width, placed as Magic writes
# them for the kit's own generator: 80 nm inside the poly end, up to the POLYRES edge, 0.52 um
# apart and centred across the width.
BODY_TRIM = 160  # POLYRES length less Magic's xhrpoly body
LEAST_BODY = 350  # Magic's width rule on xhrpoly holds along the body too
LEAST_WIDTH = 350  # Magic's width rule on xpc/li
HEAD = 2080  # the slot's 2 um and the poly's 80 nm round its outer end
SLOT = 190
SLOT_LENGTH = 2000
SLOT_SPACE = 520
POLY_OVER_SLOT = 80
LI_OVER_SLOT = 80
LANDING = 175  # poly end to the centre of a head's mcon
LANDING_STRIP = 350  # li from a head out to a track beyond it
# Units keep poly.9's 0.48 um from each other in both directions, as the kit's generator spaces
# them side by side. Magic's and KLayout's decks ask only poly.2's 0.21 um between resistors.
RESISTOR_SPACE = 480
RPM_OVER_POLY = 200
NPC_OVER_POLY = 95
POLY_TO_TAP = 480

# GUARD RING
RING = 410  # tap, li and met1
PSDM_OVER_TAP = 125
EDGE = 190  # psdm to the side and bottom edges, half the psdm spacing
TOP_EDGE = 500
RING_INSET = EDGE + PSDM_OVER_TAP  # block edge to the ring's outer edge

# ROUTING
TRACK_HALF = VIA // 2 + M1_OVER_VIA
TRACK_PITCH = 400
TRACK_END = VIA_PAD_HALF_HEIGHT  # past the centre of the last cut
METAL_SPACE = 140  # met1 and met2
LINE_HALF = BIT_LINE_HALF
LINE_PITCH = 2 * LINE_HALF + METAL_SPACE


@dataclass(frozen=True)
class LadderPlan:
    width: int
    height: int
    tap_x: tuple  # met2 line centres of T0..T15, from the origin
    top_x: int  # of the top node, VDD or the section's TOP
    vss_x: int
    line_width: int  # every met2 line
    count: int  # unit slots, R0 at the VSS end
    first: int  # node of T0
    per_row: int
    rows: int


@dataclass(frozen=True)
class _Ladder:
    units: dict  # index -> Resistor
    count: int
    first: int
    w: int
    l: int
    top: str  # net of the top node: VDD, or TOP under a section

    def name(self, node):
        return ladder_net(node, self.count, self.first, top=self.top)


def _read(cell):
    """Units, slot count and first tap node of a ladder object."""
    units = {}
    for resistor in cell.resistors:
        match = re.fullmatch(r"R(0|[1-9][0-9]*)", resistor.name)
        if not match:
            raise LayoutError(f"{cell.name}.{resistor.name}: not a ladder unit name (R0, R1, ...)")
        index = int(match.group(1))
        if index in units:
            raise LayoutError(f"{cell.name}.{resistor.name}: named twice")
        units[index] = resistor
    if not units:
        raise LayoutError(f"{cell.name}: no ladder units")

    sizes = sorted({(r.w, r.l) for r in units.values()})
    if len(sizes) > 1:
        raise LayoutError(f"{cell.name}: units of different sizes {sizes}, the ladder needs one")
    w, l = sizes[0]
    try:
        kit.check_resistor(w, l, f"{cell.name}.R{min(units)}")
    except DescriptionError as error:
        raise LayoutError(str(error)) from None
    if abs(w * 1000 - _nm(w)) > 0.01 or _nm(w) % (2 * GRID) or _nm(w) < LEAST_WIDTH:
        raise LayoutError(f"{cell.name}: no drawing for res_high_po of width {w} um")
    if abs(l * 1000 - _nm(l)) > 0.01:
        raise LayoutError(f"{cell.name}: unit length {l} um is off the {GRID} nm grid")
    if _nm(l) < LEAST_BODY + BODY_TRIM:
        raise LayoutError(f"{cell.name}: unit length {l} um is below "
                          f"{(LEAST_BODY + BODY_TRIM) / 1000} um, the least that Magic's DRC "
                          f"passes (its xhrpoly body is {BODY_TRIM} nm shorter)")

    # The top node is TOP under a section, else VDD. A missing top unit is taken as the only
    # one missing above the highest present.
    nets = {net for r in units.values() for net in (r.a, r.b)}
    if {"TOP", "VDD"} <= nets:
        raise LayoutError(f"{cell.name}: the ladder ends on both TOP and VDD")
    top_net = "TOP" if "TOP" in nets else "VDD"
    top = max(units)
    count = top + 1 if units[top].b == top_net else top + 2

    ends = []  # (unit, node, net)
    for index, resistor in sorted(units.items()):
        if resistor.body != "VSS":
            raise LayoutError(f"{cell.name}.{resistor.name}: body {resistor.body}, expected VSS")
        ends += [(resistor, index, resistor.a), (resistor, index + 1, resistor.b)]
    starts = set()
    for _, node, net in ends:
        match = re.fullmatch(r"T(0|[1-9][0-9]*)", net)
        if match:
            starts.add(node - int(match.group(1)))
    if not starts:
        raise LayoutError(f"{cell.name}: tap net T0 is missing")
    if len(starts) > 1:
        raise LayoutError(f"{cell.name}: the tap nets are not on consecutive nodes")
    first = starts.pop()
    if first < 1 or first + TAPS > count:
        raise LayoutError(f"{cell.name}: taps on nodes {first} to {first + TAPS - 1} do not fit "
                          f"between the ends of {count} units")

    ladder = _Ladder(units, count, first, _nm(w), _nm(l), top_net)
    for resistor, node, net in ends:
        if net != ladder.name(node):
            raise LayoutError(f"{cell.name}.{resistor.name}: terminal {net} on node {node}, "
                              f"expected {ladder.name(node)}")
    nets = {net for _, _, net in ends}
    for tap in range(TAPS):
        if f"T{tap}" not in nets:
            raise LayoutError(f"{cell.name}: tap net T{tap} is missing")
    return ladder


def head_slots(width):
    """Bottom edges of the licon slots across a head of width nm, from the head's lower edge."""
    inside = width - 2 * POLY_OVER_SLOT
    count = (inside + SLOT_SPACE) // (SLOT + SLOT_SPACE)
    if count < 1:
        raise LayoutError(f"a head {width} nm wide holds no {SLOT} nm licon slot")
    span = count * SLOT + (count - 1) * SLOT_SPACE
    first = POLY_OVER_SLOT + _down((inside - span) // 2)
    return [first + index * (SLOT + SLOT_SPACE) for index in range(count)]


def _on_grid(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value % GRID:
        raise LayoutError(f"{name}={value!r} is not a whole number of nm on the {GRID} nm grid")
    return int(value)


def _columns(tap_x, top_x, vss_x):
    tap_x = tuple(tap_x)
    if len(tap_x) != TAPS:
        raise LayoutError(f"the ladder needs {TAPS} tap columns, got {len(tap_x)}")
    named = [(f"T{c}", x) for c, x in enumerate(tap_x)] + [("top", top_x), ("VSS", vss_x)]
    named = [(name, _on_grid(f"{name} column x", x)) for name, x in named]
    ordered = sorted(named, key=lambda item: item[1])
    for (left, x_left), (right, x_right) in zip(ordered, ordered[1:]):
        if x_right - x_left < LINE_PITCH:
            raise LayoutError(f"met2 columns {left} and {right} are {x_right - x_left} nm apart, "
                              f"less than {LINE_PITCH}")
    return tuple(x for _, x in named)


def _intervals_to_tracks(intervals):
    """Greedy track per interval, lowest first; returns {key: track}."""
    ends = []
    tracks = {}
    for start, end, key in sorted(intervals):
        for track, last in enumerate(ends):
            if last + METAL_SPACE <= start:
                ends[track] = end
                tracks[key] = track
                break
        else:
            tracks[key] = len(ends)
            ends.append(end)
    return tracks


# DRAWING

@dataclass(frozen=True)
class _Placement:
    """Unit slots in rows from the VSS end, every second row running right to left."""
    length: int  # poly of one unit, both heads included
    pitch: int
    per_row: int
    rows: int
    x_start: int  # poly left edge of the first slot of a row
    used: int  # from the first slot's left edge to the last one's right edge

    def place(self, index):
        """(row, poly left edge) of a unit slot."""
        row, position = divmod(index, self.per_row)
        slot = position if row % 2 == 0 else self.per_row - 1 - position
        return row, self.x_start + slot * self.pitch

    def on_left(self, index, side):
        return (side == "a") == (self.place(index)[0] % 2 == 0)

    def head(self, index, side):
        """x span of the li over one head, from the poly end to just inside POLYRES."""
        left = self.place(index)[1]
        reach = HEAD + LI_OVER_SLOT
        if self.on_left(index, side):
            return left, left + reach
        return left + self.length - reach, left + self.length

    def slot_x(self, index, side):
        left = self.place(index)[1]
        outer = POLY_OVER_SLOT
        if self.on_left(index, side):
            return left + outer, left + outer + SLOT_LENGTH
        return left + self.length - outer - SLOT_LENGTH, left + self.length - outer

    def centre(self, index, side):
        """x of a head's mcon."""
        left = self.place(index)[1]
        return left + LANDING if self.on_left(index, side) else left + self.length - LANDING


@dataclass(frozen=True)
class _Routes:
    """met1 tracks of the tap nets and the top node in the rows that hold their heads."""
    routed: list  # (net, node, x of its met2 column)
    landings: dict  # (net, row) -> [(unit, side)]
    destination: dict  # net -> x of its met2 column
    spans: dict  # (net, row) -> (start, end) of its track
    tracks: dict  # row -> {net: track}
    lowest: int  # track 0 from the row's centre
    in_band: int  # tracks over a unit's width

    def offset(self, track):
        return self.lowest + track * TRACK_PITCH

    def top_offset(self, row):
        used_tracks = 1 + max(self.tracks.get(row, {}).values(), default=-1)
        return self.offset(max(used_tracks, self.in_band) - 1)

    def y(self, centres, net, row):
        return centres[row] + self.offset(self.tracks[row][net])


def _placement(cell, ladder, width):
    length = ladder.l + 2 * HEAD
    pitch = length + RESISTOR_SPACE
    poly_left = RING_INSET + RING + POLY_TO_TAP
    span = width - 2 * poly_left
    per_row = (span + RESISTOR_SPACE) // pitch
    if per_row < 1:
        raise LayoutError(f"{cell.name}: a unit of {length} nm does not fit in {width} nm")
    rows = -(-ladder.count // per_row)
    used = per_row * pitch - RESISTOR_SPACE
    x_start = poly_left + (span - used) // 2 // GRID * GRID
    return _Placement(length, pitch, per_row, rows, x_start, used)


def _route(ladder, placement, tap_x, top_x):
    """Every tap node and the top node get a met1 track in each row holding one of their heads."""
    routed = [(f"T{c}", ladder.first + c, tap_x[c]) for c in range(TAPS)]
    routed.append((ladder.top, ladder.count, top_x))
    landings = {}
    for net, node, _ in routed:
        for index, side in ((node - 1, "b"), (node, "a")):
            if 0 <= index < ladder.count:
                landings.setdefault((net, placement.place(index)[0]), []).append((index, side))
    destination = {net: x for net, _, x in routed}
    intervals = {}  # row -> [(start, end, net)]
    spans = {}
    for (net, row), heads in landings.items():
        xs = [placement.centre(index, side) for index, side in heads] + [destination[net]]
        spans[(net, row)] = (min(xs) - TRACK_END, max(xs) + TRACK_END)
        intervals.setdefault(row, []).append(spans[(net, row)] + (net,))
    tracks = {row: _intervals_to_tracks(found) for row, found in intervals.items()}
    reach = ladder.w // 2 - HALF_CUT  # an mcon stays on the head's li
    in_band = 2 * reach // TRACK_PITCH + 1
    lowest = -(in_band - 1) * TRACK_PITCH // 2
    return _Routes(routed, landings, destination, spans, tracks, lowest, in_band)


def _row_centres(ladder, placement, routes):
    """y of every row's centre, and the top edge of the guard ring."""
    w = ladder.w
    centres = [RING_INSET + RING + POLY_TO_TAP + w // 2]
    for row in range(placement.rows - 1):
        step = max(w + RESISTOR_SPACE,
                   routes.top_offset(row) + HALF_CUT + LI_SPACE + w // 2,
                   routes.top_offset(row) + TRACK_HALF + METAL_SPACE - routes.lowest + TRACK_HALF)
        centres.append(centres[-1] + -(-step // GRID) * GRID)
    last = placement.rows - 1
    ring_inner_top = centres[last] + max(w // 2 + POLY_TO_TAP,
                                         routes.top_offset(last) + HALF_CUT + LI_SPACE,
                                         routes.top_offset(last) + TRACK_HALF + METAL_SPACE)
    ring_top = -(-(ring_inner_top + RING) // GRID) * GRID
    return centres, ring_top


def _check_columns(cell, routes, vss_x, width):
    ring_left, ring_right = RING_INSET, width - RING_INSET
    inner_left, inner_right = ring_left + RING + METAL_SPACE, ring_right - RING - METAL_SPACE
    for net, _, x in routes.routed:
        if not inner_left + TRACK_END <= x <= inner_right - TRACK_END:
            raise LayoutError(f"{cell.name}: {net} column at {x} nm lies outside the ring's "
                              f"inside ({inner_left + TRACK_END} to {inner_right - TRACK_END})")
    if not ring_left + TRACK_END <= vss_x <= ring_right - TRACK_END:
        raise LayoutError(f"{cell.name}: VSS column at {vss_x} nm misses the guard ring "
                          f"({ring_left + TRACK_END} to {ring_right - TRACK_END})")


def _draw_units(put, ladder, placement, centres):
    half = ladder.w // 2
    slots = head_slots(ladder.w)
    for index in sorted(ladder.units):
        row, left = placement.place(index)
        y = centres[row]
        put("poly", left, y - half, left + placement.length, y + half)
        put("polyres", left + HEAD, y - half, left + HEAD + ladder.l, y + half)
        for side in ("a", "b"):
            low, high = placement.slot_x(index, side)
            for bottom in slots:
                put("licon", low, y - half + bottom, high, y - half + bottom + SLOT)
            low, high = placement.head(index, side)
            put("li", low, y - half, high, y + half)


def _draw_landings(put, ladder, placement, routes, centres):
    """mcon from each routed head up to its track."""
    half = ladder.w // 2
    for (net, row), heads in routes.landings.items():
        y = routes.y(centres, net, row)
        for index, side in heads:
            if index not in ladder.units:
                continue
            x = placement.centre(index, side)
            put("mcon", x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT)
            if y + HALF_CUT > centres[row] + half:
                low = x - LANDING
                put("li", low, centres[row], low + LANDING_STRIP, y + HALF_CUT)


def _draw_node_links(put, ladder, placement, centres):
    # A node's heads are joined only when both of its units are drawn.
    half = ladder.w // 2
    for node in range(1, ladder.count):
        if node - 1 in ladder.units and node in ladder.units:
            below, above = (node - 1, "b"), (node, "a")
            lows, highs = zip(placement.head(*below), placement.head(*above))
            row_below, row_above = placement.place(node - 1)[0], placement.place(node)[0]
            put("li", min(lows), centres[row_below] - half, max(highs), centres[row_above] + half)


def _draw_guard_ring(put, ladder, placement, centres, width, ring_top):
    ring_left, ring_right = RING_INSET, width - RING_INSET
    _ring(put, ring_left, RING_INSET, ring_right, ring_top)
    put("psdm", EDGE, EDGE, width - EDGE, ring_top + PSDM_OVER_TAP)
    if 0 in ladder.units:
        half = ladder.w // 2
        y = centres[0]
        put("li", ring_left, y - half, placement.head(0, "a")[1], y + half)


def _draw_markers(put, ladder, placement, centres):
    half = ladder.w // 2
    body_bottom, body_top = centres[0] - half, centres[-1] + half
    left, right = placement.x_start, placement.x_start + placement.used
    for layer, margin in (("rpm", RPM_OVER_POLY), ("npc", NPC_OVER_POLY)):
        put(layer, left - margin, body_bottom - margin, right + margin, body_top + margin)


def _draw_tracks(put, routes, centres, vss_x, ring_top, height):
    """met1 tracks with their vias, and the met2 columns from the lowest via to the top edge."""
    lowest_via = {}
    for (net, row), (start, end) in routes.spans.items():
        y = routes.y(centres, net, row)
        x = routes.destination[net]
        put("met1", start, y - TRACK_HALF, end, y + TRACK_HALF)
        put("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        lowest_via[net] = min(y, lowest_via.get(net, y))
    for net, y in lowest_via.items():
        x = routes.destination[net]
        put("met2", x - LINE_HALF, y - VIA_PAD_HALF_HEIGHT, x + LINE_HALF, height)
    y = ring_top - RING // 2
    put("via", vss_x - VIA // 2, y - VIA // 2, vss_x + VIA // 2, y + VIA // 2)
    put("met2", vss_x - LINE_HALF, y - VIA_PAD_HALF_HEIGHT, vss_x + LINE_HALF, height)


def draw_ladder(canvas, cell, width, tap_x, top_x, vss_x, origin=(0, 0)):
    """Draw the ladder of cell into canvas with its lower left at origin; returns a LadderPlan.

    top_x is the column of the top node, VDD or the section's TOP."""
    ladder = _read(cell)
    *tap_x, top_x, vss_x = _columns(tap_x, top_x, vss_x)
    tap_x = tuple(tap_x)
    width = _on_grid("width", width)
    x0, y0 = (_on_grid("origin", value) for value in origin)

    def put(layer, left, bottom, right, top):
        return canvas.box(layer, x0 + left, y0 + bottom, x0 + right, y0 + top)

    placement = _placement(cell, ladder, width)
    routes = _route(ladder, placement, tap_x, top_x)
    centres, ring_top = _row_centres(ladder, placement, routes)
    height = ring_top + PSDM_OVER_TAP + TOP_EDGE
    _check_columns(cell, routes, vss_x, width)

    _draw_units(put, ladder, placement, centres)
    _draw_landings(put, ladder, placement, routes, centres)
    _draw_node_links(put, ladder, placement, centres)
    _draw_guard_ring(put, ladder, placement, centres, width, ring_top)
    _draw_markers(put, ladder, placement, centres)
    _draw_tracks(put, routes, centres, vss_x, ring_top, height)

    return LadderPlan(width, height, tap_x, top_x, vss_x, 2 * LINE_HALF, ladder.count,
                      ladder.first, placement.per_row, placement.rows)


def _ring(put, left, bottom, right, top):
    """Closed p-tap ring with licon, li, mcon and met1 all the way round."""
    sides = ((left, bottom, right, bottom + RING), (left, top - RING, right, top),
             (left, bottom + RING, left + RING, top - RING),
             (right - RING, bottom + RING, right, top - RING))
    for layer in ("tap", "li", "met1"):
        for side in sides:
            put(layer, *side)
    margin = (RING - CUT) // 2
    for layer, space in (("licon", CUT_SPACE), ("mcon", MCON_SPACE)):
        pitch = CUT + space
        for y in (bottom + margin, top - margin - CUT):
            for x in _spread(left + margin, right - margin, CUT, pitch):
                put(layer, x, y, x + CUT, y + CUT)
        for x in (left + margin, right - margin - CUT):
            for y in _spread(bottom + margin + CUT + space, top - margin - CUT - space, CUT, pitch):
                put(layer, x, y, x + CUT, y + CUT)
