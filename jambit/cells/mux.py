import re
from dataclasses import dataclass, field

import klayout.db as db

from jambit.cells.drawing import (
    CUT, CUT_SPACE, DIFF_OVER_CUT, DIFF_OVER_CUT_END, DIFF_SPACE, EQUAL_GAP, GRID, HALF_CUT,
    IMPLANT_OVER_DIFF, LEVEL_STEP, LI_OVER_CUT_END, LI_SPACE, M1_OVER_VIA, M1_OVER_VIA_END,
    M2_OVER_VIA, MCON_SPACE, MODELS, NTAP_HEIGHT, NWELL_OVER_PDIFF, NWELL_OVER_TAP, NWELL_TO_NDIFF,
    PAD_HALF, POLY_CUT_TO_NDIFF, POLY_CUT_TO_PDIFF, POLY_OVER_CUT, POLY_PAST_DIFF, POLY_SPACE,
    POLY_TO_DIFF, TAP_OVER_CUT_END, VIA, VIA_PAD_HALF_HEIGHT, VIA_PAD_HALF_WIDTH, VT_GAPS,
    VT_OVER_GATE, VT_SPACE, LayoutError, _fet,
)

LEVELS = 4
INPUTS = 2 ** LEVELS

# RULES
M1_SPACE = 140
M2_SPACE = 140
POLY_CUT_TO_PSDM = 110
NPC_OVER_CUT = 100

# DERIVED SPACINGS
LINE_HALF = VIA // 2 + M2_OVER_VIA  # met2 line
TRACK_HALF = VIA // 2 + M1_OVER_VIA  # met1 strap or track
TRACK_PITCH = 2 * TRACK_HALF + M1_SPACE
TRACK_END = VIA // 2 + M1_OVER_VIA_END + 5  # last via centre to the end of its strap or track
VIA_PITCH = 2 * VIA_PAD_HALF_WIDTH + M1_SPACE  # two met2 lines with via pads side by side
END_REACH = DIFF_OVER_CUT_END + HALF_CUT  # end column to the end of its diffusion
INNER_REACH = HALF_CUT + DIFF_OVER_CUT  # one gate's diffusion past a column it shares
STEP_GAP = 2 * (INNER_REACH + POLY_TO_DIFF)  # gate to gate where the diffusion changes width
COLUMN_OVERHANG = LI_OVER_CUT_END - DIFF_OVER_CUT_END  # li column past its diffusion
GATE_DROP = max(POLY_CUT_TO_NDIFF + HALF_CUT, POLY_CUT_TO_PDIFF + HALF_CUT,
                COLUMN_OVERHANG + LI_SPACE + PAD_HALF)  # diffusion edge to its poly contacts
PAD_REACH = HALF_CUT + POLY_OVER_CUT  # poly contact centre to the edge of its pad
LONE_PAD_HALF = 125  # half width of a lone li pad, for the li area rule
BOTTOM_CLEAR = 500
EDGE_CLEAR = 300
# The supply columns sit well inside the block edges, so that they land inside the ladder's
# guard ring below; tile met2 keeps clear of them.
SUPPLY_INSET = 1300
COLUMN_ROOM = SUPPLY_INSET + LINE_HALF + M2_SPACE - EDGE_CLEAR  # met2 room left by a column
RAIL_OVER_TAP = 30
VPC_RAIL = 480

# least distance between shapes of neighbouring tiles, by layer of each
SPACINGS = {
    ("diff", "diff"): DIFF_SPACE,
    ("poly", "poly"): POLY_SPACE,
    ("poly", "diff"): POLY_TO_DIFF,
    ("diff", "poly"): POLY_TO_DIFF,
    ("li", "li"): LI_SPACE,
    ("met1", "met1"): M1_SPACE,
    ("met2", "met2"): M2_SPACE,
}
SPACINGS.update({(f"gate {one}", f"gate {other}"): gap for pair, gap in VT_GAPS.items()
                 for one in pair for other in pair if one != other})


@dataclass(frozen=True)
class MuxPlan:
    """Block size and the positions that the ladder block and the trim drawer connect to, in nm
    from the block's own lower left corner (origin is where that corner sits on the canvas)."""
    width: int
    height: int
    origin: tuple
    bands: int  # rows of tiles
    tap_x: tuple  # x of the met2 lines of T0 .. T15
    vdd_x: int
    vss_x: int
    line_width: int  # of those 18 met2 lines
    tap_top: int  # where the T lines end
    vdd_rail: db.Box  # met1, of the lower band when there are two
    vss_rail: db.Box
    vpc_rail: db.Box
    trim_inputs: tuple  # (layer, Box) of TRIM0 .. TRIM3
    top_x: int = None  # x of the met2 line of the section's TOP, which ends at the bottom edge
    enable_input: tuple = None  # (layer, Box) of EN, with a section


# NET NAMES

def _input(level, j):
    return f"T{j}" if level == 1 else f"M{level - 1}_{j}"


def _output(level, index):
    return "VPC" if level == LEVELS else f"M{level}_{index}"


def _bit(level):
    return f"TRIM{level - 1}", f"TRIMB{level - 1}"


# OBJECT

GATE_NAME = re.compile(r"T([NP])(\d+)_(\d+)_(\d+)$")
INVERTER_NAME = re.compile(r"I([NP])(\d+)$")
SECTION_NAME = re.compile(r"SEC(\d+)$")
ENABLE_NAME = re.compile(r"EN([NP])$")
TYPES = {"N": "nfet", "P": "pfet"}
BODIES = {"nfet": "VSS", "pfet": "VDD"}


def _check_terminals(cell, device, drain_source, gate):
    where = f"{cell.name}.{device.name}"
    if device.gate != gate:
        raise LayoutError(f"{where}: gate {device.gate}, expected {gate}")
    if {device.drain, device.source} != set(drain_source) or device.drain == device.source:
        raise LayoutError(f"{where}: drain {device.drain} and source {device.source}, "
                          f"expected {' and '.join(drain_source)}")
    if device.body != BODIES[device.type]:
        raise LayoutError(f"{where}: body {device.body}, expected {BODIES[device.type]}")


def _collect(cell):
    """Transmission gate fingers by (level, input) and type, inverters by bit and type, the
    section's fingers in order and the EN inverter by type (both empty without a section)."""
    fingers = {}
    inverters = {}
    section = {}
    enable = {}
    for device in cell.devices:
        where = f"{cell.name}.{device.name}"
        section_match = SECTION_NAME.match(device.name)
        enable_match = ENABLE_NAME.match(device.name)
        if section_match:
            if device.type != "pfet":
                raise LayoutError(f"{where}: type {device.type}, expected pfet")
            _check_terminals(cell, device, ("TOP", "VDD"), "ENB")
            finger = int(section_match.group(1))
            if finger in section:
                raise LayoutError(f"{where}: appears twice")
            section[finger] = _fet(cell, device)
            continue
        if enable_match:
            device_type = TYPES[enable_match.group(1)]
            if device.type != device_type:
                raise LayoutError(f"{where}: type {device.type}, expected {device_type}")
            _check_terminals(cell, device, ("ENB", BODIES[device_type]), "EN")
            enable[device_type] = _fet(cell, device)
            continue
        gate_match = GATE_NAME.match(device.name)
        inverter_match = INVERTER_NAME.match(device.name)
        if not gate_match and not inverter_match:
            raise LayoutError(f"{where}: not a device of the trim mux")
        letter = (gate_match or inverter_match).group(1)
        if device.type != TYPES[letter]:
            raise LayoutError(f"{where}: type {device.type}, expected {TYPES[letter]}")

        if inverter_match:
            bit = int(inverter_match.group(2))
            if bit >= LEVELS:
                raise LayoutError(f"{where}: no TRIM{bit} input")
            supply = BODIES[device.type]
            _check_terminals(cell, device, (f"TRIMB{bit}", supply), f"TRIM{bit}")
            if (bit, device.type) in inverters:
                raise LayoutError(f"{where}: appears twice")
            inverters[(bit, device.type)] = _fet(cell, device)
            continue

        level, j, finger = (int(gate_match.group(n)) for n in (2, 3, 4))
        if not 1 <= level <= LEVELS or j >= 2 ** (LEVELS + 1 - level):
            raise LayoutError(f"{where}: does not fit the {LEVELS}-level tree")
        bit, bar = _bit(level)
        passes_on_one = j % 2 == 1
        gate = bit if passes_on_one == (device.type == "nfet") else bar
        _check_terminals(cell, device, (_input(level, j), _output(level, j // 2)), gate)
        group = fingers.setdefault((level, j, device.type), {})
        if finger in group:
            raise LayoutError(f"{where}: appears twice")
        group[finger] = _fet(cell, device)

    for level in range(1, LEVELS + 1):
        for j in range(2 ** (LEVELS + 1 - level)):
            for device_type, letter in (("nfet", "N"), ("pfet", "P")):
                group = fingers.get((level, j, device_type), {})
                if not group or sorted(group) != list(range(len(group))):
                    gap = min(set(range(len(group) + 1)) - set(group))
                    present = ", ".join(str(f) for f in sorted(group)) or "none"
                    raise LayoutError(f"{cell.name}: T{letter}{level}_{j}_{gap} is missing "
                                      f"(fingers present: {present})")
    for bit in range(LEVELS):
        for device_type, letter in (("nfet", "N"), ("pfet", "P")):
            if (bit, device_type) not in inverters:
                raise LayoutError(f"{cell.name}: I{letter}{bit} is missing")
    if section and sorted(section) != list(range(len(section))):
        gap = min(set(range(len(section) + 1)) - set(section))
        raise LayoutError(f"{cell.name}: SEC{gap} is missing")
    if (section or enable) and not (section and len(enable) == 2):
        missing = (["SEC0"] if not section else []) + [
            f"EN{letter}" for device_type, letter in (("nfet", "N"), ("pfet", "P"))
            if device_type not in enable]
        raise LayoutError(f"{cell.name}: {', '.join(missing)} missing; the section and its EN "
                          f"inverter come together")
    return ({key: [group[f] for f in sorted(group)] for key, group in fingers.items()},
            inverters, [section[f] for f in sorted(section)], enable)


# TILES

@dataclass
class _Row:
    type: str
    left: list  # fingers at slots -1, -2, ...
    right: list  # fingers at slots 0, 1, ...
    nets: tuple  # left input, output, right input

    def span(self):
        return -len(self.left), len(self.right)

    def gates(self):
        """(slot, fet): slot s lies between columns s and s + 1."""
        return ([(-1 - f, fet) for f, fet in enumerate(self.left)]
                + [(f, fet) for f, fet in enumerate(self.right)])

    def net(self, column):
        if column % 2 == 0:
            return self.nets[1]
        return self.nets[0] if column < 0 else self.nets[2]

    def width_at(self, column):
        """Diffusion width at a contact column: the wider of its two gates."""
        return max(fet.w for slot, fet in self.gates() if slot in (column - 1, column))


@dataclass
class _Tile:
    kind: str  # mux, inverter or section
    name: str
    level: int
    rows: dict  # nfet and pfet _Row
    pitch: int = 0
    centre: int = 0  # x of column 0
    lines: dict = field(default_factory=dict)  # role -> (net, x relative to the centre)

    def columns(self):
        low = min(row.span()[0] for row in self.rows.values())
        high = max(row.span()[1] for row in self.rows.values())
        return range(low, high + 1)

    def x(self, column):
        return self.centre + column * self.pitch

    def extents(self):
        """Left and right reach of the tile's shapes by layer, relative to the centre; gates
        are listed by threshold."""
        columns = [c * self.pitch for c in self.columns()]
        lines = [x for _, x in self.lines.values()]
        pads = [x for role, (_, x) in self.lines.items() if "gate" in role]
        found = {
            "diff": (min(columns) - END_REACH, max(columns) + END_REACH),
            "li": (min(min(columns) - HALF_CUT, min(pads) - LONE_PAD_HALF),
                   max(max(columns) + HALF_CUT, max(pads) + LONE_PAD_HALF)),
            "met1": (min(columns + lines) - TRACK_END, max(columns + lines) + TRACK_END),
            "met2": (min(lines) - LINE_HALF, max(lines) + LINE_HALF),
        }
        poly = [x - PAD_REACH for x in pads] + [x + PAD_REACH for x in pads]
        for row in self.rows.values():
            for slot, fet in row.gates():
                left = _gate_offset(self.pitch, slot, fet)
                poly += [left, left + fet.l]
                low, high = found.get(f"gate {fet.vt}", (left, left + fet.l))
                found[f"gate {fet.vt}"] = (min(low, left), max(high, left + fet.l))
        found["poly"] = (min(poly), max(poly))
        return found


def _pitch(rows):
    """Contact column pitch: room for the longest gate, wider where the diffusion steps or
    the threshold implant changes between neighbouring gates."""
    pitch = 0
    for row in rows:
        gates = sorted(row.gates(), key=lambda item: item[0])
        for _, fet in gates:
            pitch = max(pitch, fet.l + EQUAL_GAP)
        for (_, one), (_, other) in zip(gates, gates[1:]):
            gap = EQUAL_GAP if one.w == other.w else STEP_GAP
            gap = max(gap, VT_GAPS.get(frozenset({one.vt, other.vt}), 0))
            pitch = max(pitch, max(one.l, other.l) + gap)
    return -(-pitch // (2 * GRID)) * 2 * GRID


def _mux_tile(level, index, fingers):
    left_j, right_j = 2 * index, 2 * index + 1
    nets = (_input(level, left_j), _output(level, index), _input(level, right_j))
    rows = {t: _Row(t, fingers[(level, left_j, t)], fingers[(level, right_j, t)], nets)
            for t in ("nfet", "pfet")}
    tile = _Tile("mux", f"{level}_{index}", level, rows)
    tile.pitch = _pitch(rows.values())
    left_gate = rows["nfet"].left[0].device.gate
    right_gate = rows["nfet"].right[0].device.gate
    tile.lines = {
        "left gate": (left_gate, -tile.pitch - VIA_PITCH),
        "left": (nets[0], -tile.pitch),
        "out": (nets[1], 0),
        "right": (nets[2], tile.pitch),
        "right gate": (right_gate, tile.pitch + VIA_PITCH),
    }
    return tile


def _inverter_tile(name, source, output, fets):
    """An inverter from source to output; fets holds its nfet and pfet by type."""
    rows = {t: _Row(t, [fets[t]], [], (BODIES[t], output, None)) for t in ("nfet", "pfet")}
    tile = _Tile("inverter", name, 0, rows)
    tile.pitch = _pitch(rows.values())
    tile.lines = {"gate": (source, VIA_PITCH), "out": (output, 0)}
    return tile


def _section_tile(fets):
    """The section: pfet fingers side by side, VDD and TOP on alternate columns, their gates on
    ENB. Its TOP line runs down to the block's bottom edge, where the ladder's top meets it."""
    rows = {"pfet": _Row("pfet", list(fets), [], ("VDD", "TOP", None))}
    tile = _Tile("section", "section", 0, rows)
    tile.pitch = _pitch(rows.values())
    tile.lines = {"gate": ("ENB", VIA_PITCH), "out": ("TOP", 0)}
    return tile


# VERTICAL PLAN

@dataclass
class _Levels:
    bottom: int  # lowest implant
    tap_bottom: int
    tap_top: int
    vss_rail: tuple
    p_implant_low: int
    gate_n: int
    n_bottom: int
    n_top: int
    strap_in: int
    strap_out: int
    well_bottom: int
    p_top: int
    gate_p_left: int
    gate_p_right: int
    p_implant_high: int
    ntap_bottom: int
    ntap_top: int
    vdd_rail: tuple
    well_top: int
    first_track: int


def _up(nm):
    return -(-nm // GRID) * GRID


def _levels(tiles, bottom):
    n_width = max(fet.w for t in tiles if "nfet" in t.rows for _, fet in t.rows["nfet"].gates())
    p_width = max(fet.w for t in tiles for _, fet in t.rows["pfet"].gates())
    tap_bottom = bottom + IMPLANT_OVER_DIFF
    tap_top = tap_bottom + NTAP_HEIGHT
    vss_rail = (tap_bottom - RAIL_OVER_TAP, tap_top + RAIL_OVER_TAP)
    p_implant_low = tap_top + IMPLANT_OVER_DIFF
    gate_n = _up(max(tap_top + LI_SPACE + PAD_HALF,
                     vss_rail[1] + M1_SPACE + VIA_PAD_HALF_HEIGHT,
                     p_implant_low + POLY_CUT_TO_PSDM + HALF_CUT))
    n_bottom = gate_n + GATE_DROP
    n_top = n_bottom + n_width
    strap_in = n_top + TRACK_HALF
    strap_out = strap_in + TRACK_PITCH
    p_bottom = strap_out + TRACK_HALF
    well_bottom = _up((n_top + NWELL_TO_NDIFF + p_bottom - NWELL_OVER_PDIFF) // 2)
    p_top = p_bottom + p_width
    gate_p_left = p_top + GATE_DROP
    gate_p_right = gate_p_left + LEVEL_STEP
    p_implant_high = p_top + IMPLANT_OVER_DIFF
    ntap_bottom = gate_p_right + PAD_HALF + LI_SPACE
    ntap_top = ntap_bottom + NTAP_HEIGHT
    vdd_rail = (ntap_bottom - RAIL_OVER_TAP, ntap_top + RAIL_OVER_TAP)
    return _Levels(bottom, tap_bottom, tap_top, vss_rail, p_implant_low, gate_n, n_bottom, n_top,
                   strap_in, strap_out, well_bottom, p_top, gate_p_left, gate_p_right,
                   p_implant_high, ntap_bottom, ntap_top, vdd_rail, ntap_top + NWELL_OVER_TAP,
                   vdd_rail[1] + M1_SPACE + TRACK_HALF)


# HORIZONTAL PLAN

def _packed(tiles):
    """Centres of the tiles packed as closely as the rules allow from x = 0, and the width
    they take. A supply column runs in met2 near each end, over the tiles' other layers."""
    extents = [tile.extents() for tile in tiles]
    room = {"met2": COLUMN_ROOM}
    centres = []
    for extent in extents:
        centre = max(room.get(layer, 0) - low for layer, (low, _) in extent.items())
        for before, other in zip(centres, extents):
            centre = max(centre, before + max(other[a][1] + space - extent[b][0]
                                              for (a, b), space in SPACINGS.items()
                                              if a in other and b in extent))
        centres.append(centre)
    used = max(centre + high + room.get(layer, 0)
               for centre, extent in zip(centres, extents) for layer, (_, high) in extent.items())
    return centres, used


def _place(tiles, width):
    """Spread the tiles evenly across the width."""
    centres, used = _packed(tiles)
    spare = width - 2 * EDGE_CLEAR - used
    if spare < 0:
        raise LayoutError(f"the mux needs {used + 2 * EDGE_CLEAR} nm of width, {width} nm given")
    extra = spare // (len(tiles) + 1) // GRID * GRID
    for index, (tile, centre) in enumerate(zip(tiles, centres)):
        tile.centre = EDGE_CLEAR + centre + extra * (index + 1)


@dataclass
class _Line:
    net: str
    x: int
    vias: list  # y of each via, in the coordinates of its band


def _tracks(lines, width):
    """Channel track of each net, 0 the lowest.

    lines are (line, from_above) pairs. Nets share a track where their spans leave room, and
    TRIM nets span the block. A line from below must end at least two tracks under any line
    from above that runs beside it, because the met2 of each reaches past its via.
    """
    spans = {}
    for line, _ in lines:
        low, high = spans.get(line.net, (line.x, line.x))
        spans[line.net] = (min(low, line.x), max(high, line.x))
    for net in [f"TRIM{bit}" for bit in range(LEVELS)] + ["EN"]:
        if net in spans:
            spans[net] = (EDGE_CLEAR + TRACK_END, width - EDGE_CLEAR - TRACK_END)

    below = {net: set() for net in spans}  # nets whose track must lie under this one's
    reach = 2 * LINE_HALF + M2_SPACE
    for line, from_above in lines:
        for other, other_above in lines:
            if (from_above and not other_above and other.net != line.net
                    and abs(other.x - line.x) < reach):
                below[line.net].add(other.net)

    order = []
    waiting = dict(below)
    while waiting:
        ready = sorted((n for n, under in waiting.items() if not under - set(order)),
                       key=lambda n: (spans[n][0], n))
        if not ready:
            raise LayoutError(f"the channel lines of {', '.join(sorted(waiting))} cross")
        order.append(ready[0])
        del waiting[ready[0]]

    used = []  # intervals on each track
    track = {}
    for net in order:
        low, high = spans[net][0] - TRACK_END, spans[net][1] + TRACK_END
        index = max((track[n] + 2 for n in below[net]), default=0)
        while index < len(used) and any(low < end + M1_SPACE and start < high + M1_SPACE
                                        for start, end in used[index]):
            index += 1
        while len(used) <= index:
            used.append([])
        used[index].append((low, high))
        track[net] = index
    return track, len(used), spans


# DRAWING

class _Pen:
    """Canvas boxes relative to the block's origin, upside down about y = mirror / 2 if given."""

    def __init__(self, canvas, origin, mirror=None):
        self.canvas = canvas
        self.dx, self.dy = origin
        self.mirror = mirror

    def box(self, layer, left, bottom, right, top):
        if self.mirror is not None:
            bottom, top = self.mirror - top, self.mirror - bottom
        return self.canvas.box(layer, left + self.dx, bottom + self.dy,
                               right + self.dx, top + self.dy)

    def cut(self, layer, x, y, size=CUT):
        half = size // 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def via_stack(self, x, y):
        """mcon and via on one spot, with their met1 pad."""
        self.cut("mcon", x, y)
        self.box("met1", x - VIA_PAD_HALF_WIDTH, y - VIA_PAD_HALF_HEIGHT,
                 x + VIA_PAD_HALF_WIDTH, y + VIA_PAD_HALF_HEIGHT)
        self.cut("via", x, y, VIA)

    def poly_pad(self, x, y):
        self.cut("licon", x, y)
        self.box("poly", x - HALF_CUT - POLY_OVER_CUT, y - PAD_HALF,
                 x + HALF_CUT + POLY_OVER_CUT, y + PAD_HALF)
        self.box("li", x - HALF_CUT, y - PAD_HALF, x + HALF_CUT, y + PAD_HALF)

    def cuts_in_column(self, x, bottom, top):
        pitch = CUT + CUT_SPACE
        count = max(1, (top - bottom - CUT) // pitch + 1)
        first = bottom + ((top - bottom) - ((count - 1) * pitch + CUT)) // 2 // GRID * GRID
        for index in range(count):
            y = first + index * pitch
            self.box("licon", x - HALF_CUT, y, x + HALF_CUT, y + CUT)

    def cuts_in_row(self, layer, left, right, bottom, pitch):
        count = max(1, (right - left - CUT) // pitch + 1)
        first = left + ((right - left) - ((count - 1) * pitch + CUT)) // 2 // GRID * GRID
        for index in range(count):
            x = first + index * pitch
            self.box(layer, x, bottom, x + CUT, bottom + CUT)


def _gate_offset(pitch, slot, fet):
    """Left edge of a gate relative to column 0: centred in its slot."""
    return slot * pitch + (pitch - fet.l) // 2 // GRID * GRID


def _gate_left(tile, slot, fet):
    return tile.centre + _gate_offset(tile.pitch, slot, fet)


def _draw_row(pen, tile, row, levels, thresholds):
    """Diffusion, gates and contacts of one row of a tile."""
    low, high = row.span()
    if row.type == "nfet":
        def span(w):
            return levels.n_bottom, levels.n_bottom + w
    else:
        def span(w):
            return levels.p_top - w, levels.p_top

    for slot, fet in row.gates():
        left_reach = END_REACH if slot == low else INNER_REACH
        right_reach = END_REACH if slot + 1 == high else INNER_REACH
        bottom, top = span(fet.w)
        pen.box("diff", tile.x(slot) - left_reach, bottom, tile.x(slot + 1) + right_reach, top)
        gate = _gate_left(tile, slot, fet)
        threshold = MODELS[fet.model][1]
        if threshold:
            thresholds[threshold].insert(db.Box(gate - VT_OVER_GATE, bottom - VT_OVER_GATE,
                                                gate + fet.l + VT_OVER_GATE, top + VT_OVER_GATE))

    for column in range(low, high + 1):
        bottom, top = span(row.width_at(column))
        pen.cuts_in_column(tile.x(column), bottom + DIFF_OVER_CUT_END, top - DIFF_OVER_CUT_END)


def _draw_gates(pen, tile, levels):
    """Poly fingers joined by a bar outside the diffusion, each bar contacted under a gate line.

    The nfet bars sit below the nfet row. Above the pfet row the left bar is contacted on the
    lower level and the right bar on the upper one, so that their two li straps can cross the
    tile to the opposite gate line without touching.
    """
    for row in tile.rows.values():
        for side, fets in (("left", row.left), ("right", row.right)):
            if not fets:
                continue
            role = f"{side} gate" if tile.kind == "mux" else "gate"
            x = tile.centre + tile.lines[role][1]
            if row.type == "nfet":
                level = levels.gate_n
            elif side == "left":
                level = levels.gate_p_left
            else:
                level = levels.gate_p_right

            slots = [(-1 - f if side == "left" else f, fet) for f, fet in enumerate(fets)]
            bar_left, bar_right = x - PAD_REACH, x + PAD_REACH
            for slot, fet in slots:
                left = _gate_left(tile, slot, fet)
                if row.type == "nfet":
                    bottom, top = level, levels.n_bottom + fet.w + POLY_PAST_DIFF
                else:
                    bottom, top = levels.p_top - fet.w - POLY_PAST_DIFF, level
                pen.box("poly", left, bottom, left + fet.l, top)
                bar_left, bar_right = min(bar_left, left), max(bar_right, left + fet.l)
            pen.box("poly", bar_left, level - PAD_HALF, bar_right, level + PAD_HALF)
            pen.poly_pad(x, level)


def _draw_gate_straps(pen, tile, levels):
    """li from the pfet contacts to the gate lines, and the via stacks on the gate lines."""
    if tile.kind != "mux":
        x = tile.centre + tile.lines["gate"][1]
        for level in ([levels.gate_n] if "nfet" in tile.rows else []) + [levels.gate_p_left]:
            pen.box("li", x - LONE_PAD_HALF, level - PAD_HALF, x + LONE_PAD_HALF, level + PAD_HALF)
            pen.via_stack(x, level)
        return
    left = tile.centre + tile.lines["left gate"][1]
    right = tile.centre + tile.lines["right gate"][1]
    for x in (left, right):
        pen.box("li", x - LONE_PAD_HALF, levels.gate_n - PAD_HALF,
                x + LONE_PAD_HALF, levels.gate_n + PAD_HALF)
        pen.via_stack(x, levels.gate_n)
    for level, x in ((levels.gate_p_left, right), (levels.gate_p_right, left)):
        pen.box("li", left - HALF_CUT, level - HALF_CUT, right + HALF_CUT, level + HALF_CUT)
        pen.via_stack(x, level)


def _draw_columns(pen, tile, levels):
    """li on every contact column, to its twin in the other row and its met1 strap."""
    straps = {}  # net -> (y, [x])
    for column in tile.columns():
        x = tile.x(column)
        rows = [row for row in tile.rows.values() if row.span()[0] <= column <= row.span()[1]]
        spans = {}
        for row in rows:
            width = row.width_at(column)
            if row.type == "nfet":
                spans[row.type] = (levels.n_bottom - COLUMN_OVERHANG,
                                   levels.n_bottom + width + COLUMN_OVERHANG)
            else:
                spans[row.type] = (levels.p_top - width - COLUMN_OVERHANG,
                                   levels.p_top + COLUMN_OVERHANG)

        net = rows[0].net(column)
        if tile.kind != "mux" and net in BODIES.values():
            # supply column: nfet li down to the p-tap strap, pfet li up to the n-tap strap
            if "nfet" in spans:
                pen.box("li", x - HALF_CUT, levels.tap_bottom, x + HALF_CUT, spans["nfet"][1])
            pen.box("li", x - HALF_CUT, spans["pfet"][0], x + HALF_CUT, levels.ntap_top)
            continue

        y = levels.strap_out if net == tile.lines["out"][0] else levels.strap_in
        ends = list(spans.values()) + [(y - HALF_CUT, y + HALF_CUT)]
        pen.box("li", x - HALF_CUT, min(e[0] for e in ends), x + HALF_CUT, max(e[1] for e in ends))
        pen.cut("mcon", x, y)
        straps.setdefault(net, (y, []))[1].append(x)

    for role, (net, offset) in tile.lines.items():
        if "gate" in role:
            continue
        y, xs = straps[net]
        x = tile.centre + offset
        xs.append(x)
        pen.box("met1", min(xs) - TRACK_END, y - TRACK_HALF, max(xs) + TRACK_END, y + TRACK_HALF)
        pen.cut("via", x, y, VIA)


def _tile_lines(tile, levels):
    """met2 lines of a tile up to the channel, each with the y of its vias below it. The tap
    inputs of level 1 and the section's TOP come from the bottom edge instead."""
    vias = {
        "gate": ([levels.gate_n] if "nfet" in tile.rows else []) + [levels.gate_p_left],
        "left gate": [levels.gate_n, levels.gate_p_right],
        "right gate": [levels.gate_n, levels.gate_p_left],
        "left": [levels.strap_in],
        "out": [levels.strap_out],
        "right": [levels.strap_in],
    }
    return [_Line(net, tile.centre + offset, vias[role])
            for role, (net, offset) in tile.lines.items()
            if not (tile.level == 1 and role in ("left", "right"))
            and not (tile.kind == "section" and role == "out")]


def _tree(level, index, tiles, lowest):
    """Tiles from level down to lowest in tree order."""
    if level == lowest:
        return [tiles[(level, index)]]
    return (_tree(level - 1, 2 * index, tiles, lowest) + [tiles[(level, index)]]
            + _tree(level - 1, 2 * index + 1, tiles, lowest))


def _arrangements(cell):
    """The tiles in one row, and in two rows (level 1 below the rest). The inverters sit just
    left of the last level; the EN inverter and the section, whose TOP line goes down to the
    ladder, close the lowest row on the right."""
    fingers, inverters, section, enable = _collect(cell)
    tiles = {(level, index): _mux_tile(level, index, fingers)
             for level in range(1, LEVELS + 1) for index in range(2 ** (LEVELS - level))}

    def row(lowest):
        order = _tree(LEVELS, 0, tiles, lowest)
        middle = order.index(tiles[(LEVELS, 0)])
        order[middle:middle] = [_inverter_tile(f"inverter {bit}", f"TRIM{bit}", f"TRIMB{bit}",
                                               {t: inverters[(bit, t)] for t in BODIES})
                                for bit in range(LEVELS)]
        return order

    extra = [] if not section else [_inverter_tile("enable", "EN", "ENB", enable),
                                    _section_tile(section)]
    return ([row(1) + extra],
            [[tiles[(1, index)] for index in range(INPUTS // 2)] + extra, row(2)])


def _least(rows):
    return max(_packed(tiles)[1] for tiles in rows) + 2 * EDGE_CLEAR


def least_width(cell):
    """Narrowest block width that draw_mux accepts for this cell, in nm."""
    return min(_least(rows) for rows in _arrangements(cell))


@dataclass
class _Band:
    """One row of tiles; the upper of two is drawn upside down, facing the lower across the
    channel."""
    tiles: list
    levels: _Levels
    pen: "_Pen" = None
    mirror: int = None  # block y of the band's y = 0 when upside down

    def local(self, y):
        return y if self.mirror is None else self.mirror - y


def _draw_band(band, width, canvas, origin):
    """Devices, well, implants, taps and supply rails of one band."""
    pen, levels = band.pen, band.levels
    thresholds = {"lvtn": db.Region(), "hvtp": db.Region()}
    for tile in band.tiles:
        for row in tile.rows.values():
            _draw_row(pen, tile, row, levels, thresholds)
        _draw_gates(pen, tile, levels)
        _draw_gate_straps(pen, tile, levels)
        _draw_columns(pen, tile, levels)

    # Nearby islands of one threshold implant are joined to keep its spacing rule.
    closing = VT_SPACE // 2
    flip = db.Trans() if band.mirror is None else db.Trans(db.Trans.M0, 0, band.mirror)
    for layer, region in thresholds.items():
        if not region.is_empty():
            joined = region.merged().sized(closing).sized(-closing).transformed(flip)
            canvas.regions[layer].insert(joined.moved(*origin))

    # WELL, IMPLANTS AND NPC
    pen.box("nwell", 0, levels.well_bottom, width, levels.well_top)
    pen.box("psdm", 0, levels.bottom, width, levels.p_implant_low)
    pen.box("nsdm", 0, levels.p_implant_low, width, levels.well_bottom)
    pen.box("psdm", 0, levels.well_bottom, width, levels.p_implant_high)
    pen.box("nsdm", 0, levels.p_implant_high, width, levels.ntap_top + IMPLANT_OVER_DIFF)
    npc = HALF_CUT + NPC_OVER_CUT
    pen.box("npc", 0, levels.gate_n - npc, width, levels.gate_n + npc)
    pen.box("npc", 0, levels.gate_p_left - npc, width, levels.gate_p_right + npc)

    # TAPS AND SUPPLY RAILS
    cut_pitch = CUT + CUT_SPACE
    mcon_pitch = CUT + MCON_SPACE
    cut_row = levels.tap_bottom + DIFF_OVER_CUT_END
    pen.box("tap", IMPLANT_OVER_DIFF, levels.tap_bottom, width - IMPLANT_OVER_DIFF,
            levels.tap_top)
    pen.cuts_in_row("licon", IMPLANT_OVER_DIFF + TAP_OVER_CUT_END,
                    width - IMPLANT_OVER_DIFF - TAP_OVER_CUT_END, cut_row, cut_pitch)
    pen.box("li", 0, levels.tap_bottom, width, levels.tap_top)
    pen.cuts_in_row("mcon", MCON_SPACE // 2, width - MCON_SPACE // 2, cut_row, mcon_pitch)
    vss_rail = pen.box("met1", 0, levels.vss_rail[0], width, levels.vss_rail[1])

    cut_row = levels.ntap_bottom + DIFF_OVER_CUT_END
    pen.box("tap", NWELL_OVER_TAP, levels.ntap_bottom, width - NWELL_OVER_TAP, levels.ntap_top)
    pen.cuts_in_row("licon", NWELL_OVER_TAP + TAP_OVER_CUT_END,
                    width - NWELL_OVER_TAP - TAP_OVER_CUT_END, cut_row, cut_pitch)
    pen.box("li", NWELL_OVER_TAP, levels.ntap_bottom, width - NWELL_OVER_TAP, levels.ntap_top)
    pen.cuts_in_row("mcon", NWELL_OVER_TAP, width - NWELL_OVER_TAP, cut_row, mcon_pitch)
    vdd_rail = pen.box("met1", 0, levels.vdd_rail[0], width, levels.vdd_rail[1])
    return vss_rail, vdd_rail


def draw_mux(canvas, cell, width, origin=(0, 0)):
    """Draw the mux and TRIM inverters of a trim cell into canvas; returns its MuxPlan.

    The tiles go in one row when they fit the width, else in two rows that face each other
    across the routing channel, level 1 below.
    """
    one, two = _arrangements(cell)
    rows = one if _least(one) <= width else two
    for tiles in rows:
        _place(tiles, width)
    upper_bottom = max(BOTTOM_CLEAR, VPC_RAIL + M1_SPACE + RAIL_OVER_TAP - IMPLANT_OVER_DIFF)
    bands = [_Band(tiles, _levels(tiles, BOTTOM_CLEAR if index == 0 else upper_bottom))
             for index, tiles in enumerate(rows)]
    lower = bands[0]

    # CHANNEL
    lines = [(band, line) for band in bands for tile in band.tiles
             for line in _tile_lines(tile, band.levels)]
    track, count, spans = _tracks([(line, band is not lower) for band, line in lines
                                   if line.net != "VPC"], width)
    track_y = [lower.levels.first_track + index * TRACK_PITCH for index in range(count)]
    last_track = track_y[-1] if track_y else lower.levels.first_track - TRACK_PITCH
    if len(bands) == 1:
        vpc_bottom = last_track + TRACK_HALF + M1_SPACE
        height = vpc_bottom + VPC_RAIL
    else:
        height = bands[1].mirror = last_track + bands[1].levels.first_track
        vpc_bottom = height - VPC_RAIL
    for band in bands:
        band.pen = _Pen(canvas, origin, band.mirror)

    base = _Pen(canvas, origin)
    vpc_rail = base.box("met1", 0, vpc_bottom, width, height)
    trim = {}
    for net, index in track.items():
        low, high = spans[net]
        box = base.box("met1", low - TRACK_END, track_y[index] - TRACK_HALF, high + TRACK_END,
                       track_y[index] + TRACK_HALF)
        if net.startswith("TRIM") and not net.startswith("TRIMB"):
            trim[int(net[4:])] = box
        elif net == "EN":
            trim["EN"] = box

    # DEVICES AND MET2 LINES
    rails = [_draw_band(band, width, canvas, origin) for band in bands]
    landed = {}  # net -> x of its vias on the channel
    for band, line in lines:
        if line.net == "VPC":
            end = band.local((vpc_bottom + height) // 2 // GRID * GRID)
        else:
            end = band.local(track_y[track[line.net]])
        # Lines of one net from both bands can meet the track side by side; the second then
        # joins the first in met2 instead of taking a via of its own.
        near = [x for x in landed.get(line.net, []) if abs(x - line.x) < VIA_PITCH]
        if near:
            y = track_y[track[line.net]]
            base.box("met2", min(line.x, near[0]) - LINE_HALF, y - VIA // 2 - M1_OVER_VIA_END,
                     max(line.x, near[0]) + LINE_HALF, y + VIA // 2 + M1_OVER_VIA_END)
        else:
            band.pen.cut("via", line.x, end, VIA)
            landed.setdefault(line.net, []).append(line.x)
        ys = line.vias + [end]
        band.pen.box("met2", line.x - LINE_HALF, min(ys) - VIA // 2 - M1_OVER_VIA_END,
                     line.x + LINE_HALF, max(ys) + VIA // 2 + M1_OVER_VIA_END)

    taps = {}
    for tile in lower.tiles:
        if tile.level == 1:
            for role in ("left", "right"):
                net, offset = tile.lines[role]
                taps[int(net[1:])] = tile.centre + offset
    tap_top = lower.levels.strap_in + VIA // 2 + M1_OVER_VIA_END
    for x in taps.values():
        base.box("met2", x - LINE_HALF, 0, x + LINE_HALF, tap_top)
    top_x = None
    for tile in lower.tiles:
        if tile.kind == "section":
            top_x = tile.centre + tile.lines["out"][1]
            base.box("met2", top_x - LINE_HALF, 0, top_x + LINE_HALF,
                     lower.levels.strap_out + VIA // 2 + M1_OVER_VIA_END)

    def plain(box):
        return box.moved(-origin[0], -origin[1])

    # The supply columns reach the rails of both bands.
    vss_x, vdd_x = SUPPLY_INSET, width - SUPPLY_INSET
    for side, x in ((0, vss_x), (1, vdd_x)):
        ys = [plain(band_rails[side]).center().y // GRID * GRID for band_rails in rails]
        for y in ys:
            base.cut("via", x, y, VIA)
        base.box("met2", x - LINE_HALF, 0, x + LINE_HALF, max(ys) + VIA // 2 + M1_OVER_VIA_END)

    return MuxPlan(width, height, tuple(origin), len(bands),
                   tuple(taps[c] for c in range(INPUTS)), vdd_x, vss_x, 2 * LINE_HALF, tap_top,
                   plain(rails[0][1]), plain(rails[0][0]), plain(vpc_rail),
                   tuple(("met1", plain(trim[bit])) for bit in range(LEVELS)), top_x,
                   ("met1", plain(trim["EN"])) if "EN" in trim else None)
