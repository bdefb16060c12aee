import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from jambit import cli
from jambit.cells import bit as bits
from jambit.cells import column as columns
from jambit.cells import drawing
from jambit.cells import tile as tiles
from jambit.cells import trim as trims
from jambit.core import description
from jambit.core.circuit import Instance
from jambit.study import precharge, sizing
from jambit.views import lef

ROOT = Path(__file__).resolve().parents[1]
DESIGN = description.load(ROOT / "designs" / "sram5t.toml")
SIZES, FLAVOURS = sizing.read_sized(sizing.sized_path(DESIGN), DESIGN)
TRIM = precharge.read_trim(precharge.drawn_path(DESIGN))
BIT = bits.bit_cell(DESIGN, SIZES, FLAVOURS)
TRIM_CELL = trims.trim_cell(TRIM)
COLUMN = columns.column_cell(BIT, TRIM)
TILE = tiles.tile_cell(COLUMN, TRIM_CELL)


@pytest.fixture(scope="module")
def drawn():
    bit_drawn = bits.draw_bit(BIT)
    column_drawn, column_plan = columns.draw_column(COLUMN, BIT, bit_drawn)
    trim_drawn, trim_plan = trims.draw_trim(TRIM_CELL, tiles.COLUMNS * column_plan.width)
    tile_drawn = tiles.draw_tile(TILE, column_drawn, column_plan, trim_drawn, trim_plan)
    return tile_drawn, column_drawn, column_plan, trim_drawn, trim_plan


def _labels(drawn_layout):
    """{text: (layer, Point)} of the labels in the top cell."""
    top = drawn_layout.top_cell()
    found = {}
    for name in ("li", "met1", "met2"):
        index = drawn_layout.find_layer(drawing.LAYERS[name][0], drawing.LABEL)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (name, shape.text_pos)
    return found


def _metal(drawn_layout, name):
    top = drawn_layout.top_cell()
    return db.Region(top.begin_shapes_rec(drawn_layout.layer(*drawing.LAYERS[name]))).merged()


def _piece(metal, point):
    """The one polygon of a merged region under a point."""
    pieces = [polygon for polygon in metal.each() if polygon.inside(point)]
    assert len(pieces) == 1
    return pieces[0]


# NETLIST

def test_tile_puts_each_column_on_its_own_bitline():
    columns = [i for i in TILE.instances if i.cell is COLUMN]
    assert [i.connections["BL"] for i in columns] == [f"BL{index}" for index in range(16)]
    for instance in columns:
        shared = {port: net for port, net in instance.connections.items() if port != "BL"}
        assert shared == {port: port for port in shared}
    assert [p.name for p in TILE.ports] == (
        [f"BL{index}" for index in range(16)] + [f"WL{row}" for row in range(16)]
        + ["PRE", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "EN", "VPC", "VDD", "VSS"])


# LAYOUT

def test_odd_columns_are_mirrored_side_by_side(drawn):
    tile_drawn, _, plan, _, trim_plan = drawn
    places = sorted((inst.trans.disp.x, inst.trans.is_mirror())
                    for inst in tile_drawn.top_cell().each_inst()
                    if inst.cell.name == COLUMN.name)
    # a mirrored column sits with its origin on its own right edge
    assert places == sorted(((index + index % 2) * plan.width, index % 2 == 1)
                            for index in range(16))
    assert tile_drawn.top_cell().bbox().height() == trim_plan.height + plan.height


def test_each_word_line_is_one_net_across_the_tile(drawn):
    tile_drawn, _, _, _, trim_plan = drawn
    metal = _metal(tile_drawn, "met1")
    labels = _labels(tile_drawn)
    pieces = []
    for row in range(16):
        layer, point = labels[f"WL{row}"]
        assert layer == "met1"
        piece = _piece(metal, point)
        assert (piece.bbox().left, piece.bbox().right) == (0, trim_plan.width)
        pieces.append(piece)
    # no two word lines share a piece of met1
    assert len({str(piece) for piece in pieces}) == 16


def test_every_bitline_is_labelled_at_the_top_edge_of_its_column(drawn):
    tile_drawn, _, plan, _, trim_plan = drawn
    labels = _labels(tile_drawn)
    metal = _metal(tile_drawn, "met2")
    for index in range(16):
        layer, point = labels[f"BL{index}"]
        assert layer == "met2"
        assert index * plan.width < point.x < (index + 1) * plan.width
        assert _piece(metal, point).bbox().top == trim_plan.height + plan.height


def test_trim_and_enable_pins_reach_both_sides(drawn):
    tile_drawn, _, _, _, trim_plan = drawn
    labels = _labels(tile_drawn)
    metal = _metal(tile_drawn, "met1")
    for net in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "EN"):
        layer, point = labels[net]
        piece = _piece(metal, point)
        assert (piece.bbox().left, piece.bbox().right) == (0, trim_plan.width)


@pytest.mark.parametrize("index, change, message", [
    (1, {"BL": "BL0"}, "two columns on BL0"),
    (3, {"WL2": "WL3"}, "port WL2 must be on the sram5t_tile's net WL2"),
])
def test_tile_refuses_a_column_on_the_wrong_net(drawn, index, change, message):
    _, column_drawn, plan, trim_drawn, trim_plan = drawn
    instances = list(TILE.instances)
    instances[index] = Instance(f"XCOLUMN{index}", COLUMN,
                                dict(instances[index].connections, **change))
    tile = dataclasses.replace(TILE, instances=instances)
    with pytest.raises(drawing.LayoutError, match=message):
        tiles.draw_tile(tile, column_drawn, plan, trim_drawn, trim_plan)


def test_tile_refuses_more_columns_than_the_trim_neighbour_holds(drawn):
    _, column_drawn, plan, trim_drawn, trim_plan = drawn
    extra = Instance("XCOLUMN16", COLUMN, dict(TILE.instances[0].connections, BL="BL16"))
    tile = dataclasses.replace(TILE, instances=TILE.instances + [extra])
    with pytest.raises(drawing.LayoutError, match="17 columns .* overrun"):
        tiles.draw_tile(tile, column_drawn, plan, trim_drawn, trim_plan)


def test_tile_refuses_a_missing_trim_neighbour(drawn):
    _, column_drawn, plan, trim_drawn, trim_plan = drawn
    tile = dataclasses.replace(TILE, instances=TILE.instances[:16])
    with pytest.raises(drawing.LayoutError, match="needs a trim neighbour"):
        tiles.draw_tile(tile, column_drawn, plan, trim_drawn, trim_plan)


# LEF

def _lef_pins(text):
    """{pin: {layer: [(left, bottom, right, top)]}} of a LEF macro, in um."""
    pins, pin, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            pin, layer = words[1], None
            pins[pin] = {}
        elif words[0] == "END" and len(words) == 2 and words[1] == pin:
            pin = None
        elif pin and words[0] == "LAYER":
            layer = words[1]
            pins[pin].setdefault(layer, [])
        elif pin and words[0] == "RECT":
            if layer is None or len(words) != 6 or words[-1] != ";":
                raise ValueError(f"unreadable LEF line: {line!r}")
            pins[pin][layer].append(tuple(float(word) for word in words[1:5]))
        elif pin and words[0] == "POLYGON":
            raise ValueError(f"a pin polygon the test does not read: {line!r}")
    if pin is not None:
        raise ValueError(f"PIN {pin} has no END")
    return pins


def test_committed_tile_lef_has_a_pin_for_every_port_and_no_other():
    pins = _lef_pins((ROOT / "lef" / "sram5t_tile.lef").read_text())
    assert sorted(pins) == sorted(p.name for p in TILE.ports)
    assert all(shapes for pin in pins.values() for shapes in pin.values())


def test_committed_tile_lef_pin_lies_on_its_gds_label(drawn):
    tile_drawn = drawn[0]
    pins = _lef_pins((ROOT / "lef" / "sram5t_tile.lef").read_text())
    layer, point = _labels(tile_drawn)["BL7"]
    x, y = point.x / 1000, point.y / 1000
    under = [box for box in pins["BL7"]["met2"]
             if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
    assert layer == "met2" and len(under) == 1
    # the bitline's pin runs from the precharge foot to the tile's top edge
    assert under[0][3] == pytest.approx(tile_drawn.top_cell().dbbox().top)


def test_lef_reader_refuses_a_cut_pin():
    with pytest.raises(ValueError, match="has no END"):
        _lef_pins("PIN BL0\n  PORT\n    LAYER met2 ;\n      RECT 0 0 1 1 ;\n")
    with pytest.raises(ValueError, match="unreadable"):
        _lef_pins("PIN BL0\n    LAYER met2 ;\n      RECT 0 0 1 ;\nEND BL0\n")


def test_lef_refuses_a_short_between_two_labels(drawn):
    tile_drawn = drawn[0]
    shorted = db.Layout()
    shorted.assign(tile_drawn)
    labels = _labels(shorted)
    bit_line, rail = labels["BL0"][1], labels["VPC"][1]
    met2 = shorted.layer(*drawing.LAYERS["met2"])
    via = shorted.layer(*drawing.LAYERS["via"])
    top = shorted.top_cell()
    # BL0's met2 carried down to a via on the VPC rail
    top.shapes(met2).insert(db.Box(bit_line.x - 130, rail.y - 200, bit_line.x + 130,
                                   bit_line.y))
    top.shapes(via).insert(db.Box(bit_line.x - 75, rail.y - 75, bit_line.x + 75, rail.y + 75))
    with pytest.raises(lef.LefError, match="the labels BL0 and VPC are on one net"):
        lef.text(TILE, shorted)


def test_lef_blocks_a_layer_without_pins_over_the_whole_outline():
    text = (ROOT / "lef" / "sram5t_tile.lef").read_text()
    width, height = re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()
    obstructions = text[text.index("  OBS"):]
    li = re.search(r"LAYER li1 ;\n((?:\s+RECT[^\n]*\n)+)", obstructions).group(1).split("\n")
    assert [line.strip() for line in li if line.strip()] == [f"RECT 0 0 {width} {height} ;"]


def test_lef_command_fails_without_the_layouts(tmp_path, capsys):
    assert cli.main(["lef", str(ROOT / "designs" / "sram5t.toml"), "--out", str(tmp_path)]) == 2
    assert "no such layout" in capsys.readouterr().err
