import dataclasses
import re

import klayout.db as db
import pytest

from jambit.cells import bit as bits
from jambit.cells import drawing
from jambit.core import description
from jambit.core.circuit import Cell
from jambit.views import lef

from drawn_gates import gates

SIZES = {
    "first": {"N1": (0.42, 0.3), "P1": (1.2, 0.5), "N2": (1.26, 0.3), "P2": (0.6, 1.2), "N3": (1.68, 0.3)},
    "least": {"N1": (0.42, 0.15), "P1": (0.42, 0.35), "N2": (0.42, 0.15), "P2": (0.42, 0.15),
              "N3": (0.42, 0.15)},
    "most": {"N1": (1.5, 0.5), "P1": (2.0, 0.8), "N2": (2.0, 0.5), "P2": (1.0, 1.5), "N3": (2.0, 0.5)},
}


def _cell(sizes):
    return bits.bit_cell(description.load("designs/sram5t.toml"), sizes)


def _region(drawn, name):
    top = drawn.top_cell()
    return db.Region(top.begin_shapes_rec(drawn.layer(*drawing.LAYERS[name])))


@pytest.mark.parametrize("name", SIZES)
def test_gates_match_object(name):
    cell = _cell(SIZES[name])
    drawn = bits.draw_bit(cell)
    assert drawn.top_cell().name == cell.name
    wanted = sorted((d.model, round(d.w, 3), round(d.l, 3)) for d in cell.devices)
    assert gates(drawn) == wanted


def test_ports_labelled_on_metal():
    drawn = bits.draw_bit(_cell(SIZES["first"]))
    labels = {}
    for number in (68, 69):
        for shape in drawn.top_cell().shapes(drawn.layer(number, drawing.LABEL)).each():
            labels[shape.text_string] = number
    assert labels == {"BL": 69, "WL": 68, "VDD": 68, "VSS": 68}


def test_lef_pins_and_size(tmp_path):
    cell = _cell(SIZES["least"])
    drawn = bits.draw_bit(cell)
    path = lef.write(cell, drawn, tmp_path)
    text = path.read_text()
    box = drawn.top_cell().bbox()
    assert f"SIZE {box.width() / 1000:g} BY {box.height() / 1000:g} ;" in text
    for port in cell.ports:
        assert re.search(rf"PIN {port.name}\n.*\n    USE {port.use.upper()} ;", text)
    assert re.search(r"PIN BL\n(?:.*\n){3}      LAYER met2 ;", text)
    assert "  OBS\n    LAYER li1 ;" in text


@pytest.mark.parametrize("change, reason", [
    ({"flavour": "ultra"}, "no SKY130 device"),
    ({"type": "bjt"}, "no SKY130 device"),
])
def test_unknown_model_raises(change, reason):
    cell = _cell(SIZES["first"])
    devices = [dataclasses.replace(d, **change) if d.name == "N3" else d for d in cell.devices]
    with pytest.raises(drawing.LayoutError, match=f"N3: {reason}"):
        bits.draw_bit(Cell(cell.name, cell.ports, devices))


def test_other_topology_raises():
    cell = _cell(SIZES["first"])
    with pytest.raises(drawing.LayoutError, match="5T bit cell only"):
        bits.draw_bit(Cell(cell.name, cell.ports, cell.devices[:4]))


def test_sized_cell_gates_match_object(cell_description, sized):
    cell = bits.bit_cell(cell_description, sized.sizes, sized.flavours)
    wanted = sorted((d.model, round(d.w, 3), round(d.l, 3)) for d in cell.devices)
    assert gates(bits.draw_bit(cell)) == wanted


def test_lef_refuses_a_missing_gds(tmp_path):
    with pytest.raises(lef.LefError):
        lef.write(_cell(SIZES["first"]), tmp_path / "absent.gds", tmp_path)


def test_lef_refuses_a_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(lef.LefError):
        lef.write(_cell(SIZES["first"]), garbled, tmp_path)
