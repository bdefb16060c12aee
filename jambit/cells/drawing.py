from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jambit.core.errors import DescriptionError

# LAYERS
# GDS layer and datatype, as in the kit's sky130A.lyp
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "rpm": (86, 20),
    "polyres": (66, 13),
    "boundary": (235, 4),
}
LABEL = 5  # datatype of a metal's label text
PIN = 16  # datatype of a metal's pin shape

# model -> (source/drain implant, threshold implant)
MODELS = {
    "sky130_fd_pr__nfet_01v8": ("nsdm", None),
    "sky130_fd_pr__nfet_01v8_lvt": ("nsdm", "lvtn"),
    "sky130_fd_pr__pfet_01v8": ("psdm", None),
    "sky130_fd_pr__pfet_01v8_hvt": ("psdm", "hvtp"),
    "sky130_fd_pr__pfet_01v8_lvt": ("psdm", "lvtn"),
}

# RULES
# Periphery rules of the kit's Magic and KLayout decks, in nm.
GRID = 5
CUT = 170  # licon and mcon
VIA = 150
CUT_TO_GATE = 55
DIFF_OVER_CUT = 40
DIFF_OVER_CUT_END = 60
DIFF_PAST_GATE = 250
DIFF_SPACE = 270
POLY_PAST_DIFF = 130
POLY_TO_DIFF = 75
POLY_SPACE = 210
POLY_OVER_CUT = 50
POLY_OVER_CUT_END = 80
POLY_CUT_TO_NDIFF = 190
POLY_CUT_TO_PDIFF = 235
NPC_OVER_CUT = 100
CUT_SPACE = 170
LI_SPACE = 170
LI_OVER_CUT_END = 80
MCON_SPACE = 190
M1_OVER_MCON = 30
M1_OVER_MCON_END = 60
M1_OVER_VIA = 55
M1_OVER_VIA_END = 85
M2_OVER_VIA = 55
NWELL_OVER_PDIFF = 180
NWELL_TO_NDIFF = 340
NWELL_OVER_TAP = 180
IMPLANT_OVER_DIFF = 125  # nsdm and psdm around diff and tap, except at a butting edge
TAP_OVER_CUT_END = 120
VT_OVER_GATE = 180
VT_SPACE = 380

# gate to gate across a shared diffusion, for unlike threshold implants
VT_GAPS = {
    frozenset({"standard", "low"}): 420,  # lvtn.3b is 415
    frozenset({"standard", "high"}): 360,
    frozenset({"low", "high"}): 740,
}

# DERIVED SPACINGS
HALF_CUT = CUT // 2
CONTACT_OFFSET = CUT_TO_GATE + HALF_CUT  # gate edge to the centre of its licon column
EQUAL_GAP = 2 * CONTACT_OFFSET
PAD_HALF = HALF_CUT + max(LI_OVER_CUT_END, POLY_OVER_CUT_END)  # half height of a poly contact's li and poly
LEVEL_STEP = PAD_HALF + LI_SPACE + HALF_CUT  # between the two rows of poly contacts
NTAP_HEIGHT = CUT + 2 * DIFF_OVER_CUT_END
VIA_PAD_HALF_WIDTH = max(HALF_CUT + M1_OVER_MCON_END, VIA // 2 + M1_OVER_VIA)
VIA_PAD_HALF_HEIGHT = VIA // 2 + M1_OVER_VIA_END
BIT_LINE_HALF = VIA // 2 + M2_OVER_VIA


class LayoutError(ValueError):
    """A cell that this drawer can't draw, with the reason."""


def _nm(um):
    return int(round(um * 1000 / GRID)) * GRID


def _down(nm):
    return nm // GRID * GRID


@dataclass
class _Fet:
    device: object
    model: str
    w: int
    l: int
    left: int = 0

    @property
    def right(self):
        return self.left + self.l

    @property
    def vt(self):
        if self.model.endswith("_lvt"):
            return "low"
        if self.model.endswith("_hvt"):
            return "high"
        return "standard"


def _fet(cell, device):
    try:
        model = device.model
    except DescriptionError as error:
        raise LayoutError(f"{cell.name}.{device.name}: {error}") from None
    if model not in MODELS:
        raise LayoutError(f"{cell.name}.{device.name}: no drawing for model {model}")
    if device.w <= 0 or device.l <= 0:
        raise LayoutError(f"{cell.name}.{device.name}: W={device.w} um, L={device.l} um")
    return _Fet(device, model, _nm(device.w), _nm(device.l))


def _spread(start, end, size, pitch):
    """Left edges of as many cuts as fit between start and end, centred."""
    count = max(1, (end - start - size) // pitch + 1)
    span = (count - 1) * pitch + size
    first = start + _down((end - start - span) // 2)
    return [first + index * pitch for index in range(count)]


class Canvas:
    """Shapes of one cell by layer, its labels and pins, and placed child layouts."""

    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}
        self.labels = []  # (layer, text, x, y)
        self.pins = []  # (layer, box)
        self.instances = []  # (child klayout.db.Layout, klayout.db.Trans)

    def place(self, child, trans):
        self.instances.append((child, trans))

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise LayoutError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        self.regions[layer].insert(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def column_of_cuts(self, layer, x, bottom, top, pitch):
        """Cuts centred on x, spread between bottom and top; returns (bottom, top)."""
        for y in _spread(bottom, top, CUT, pitch):
            self.box(layer, x - HALF_CUT, y, x + HALF_CUT, y + CUT)
        return bottom, top

    def row_of_cuts(self, layer, left, right, bottom, pitch):
        for x in _spread(left, right, CUT, pitch):
            self.box(layer, x, bottom, x + CUT, bottom + CUT)

    def port(self, layer, name, box):
        self.pins.append((layer, box))
        self.labels.append((layer, name, box.center().x, box.center().y))


def to_layout(name, canvas):
    """klayout.db.Layout whose top cell is name, with the canvas's children as instances."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    copied = {}
    for child, trans in canvas.instances:
        source = child.top_cell()
        if source.name not in copied:
            if layout.has_cell(source.name):
                raise LayoutError(f"{name}: two different cells are named {source.name}")
            target = layout.create_cell(source.name)
            target.copy_tree(source)
            copied[source.name] = target.cell_index()
        top.insert(db.CellInstArray(copied[source.name], trans))
    for layer, region in canvas.regions.items():
        if not region.is_empty():
            top.shapes(layout.layer(*LAYERS[layer])).insert(region.merged())
    for layer, box in canvas.pins:
        top.shapes(layout.layer(LAYERS[layer][0], PIN)).insert(box)
    for layer, text, x, y in canvas.labels:
        top.shapes(layout.layer(LAYERS[layer][0], LABEL)).insert(db.Text(text, db.Trans(x, y)))
    return layout


def write(cell, folder, drawn):
    path = Path(folder) / f"{cell.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    drawn.write(str(path))
    return path
