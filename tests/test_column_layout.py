import dataclasses

import klayout.db as db
import pytest

from jambit.cells import bit as bits
from jambit.cells import column as columns
from jambit.cells import drawing
from jambit.cells import slice as slices
from jambit.cells import tile as tiles
from jambit.cells import trim as trims
from jambit.core import description
from jambit.core.circuit import Cell, Instance
from jambit.study import precharge, sizing

DESIGN = description.load("designs/sram5t.toml")
SIZES, FLAVOURS = sizing.read_sized(sizing.sized_path(DESIGN), DESIGN)
TRIM = precharge.read_trim(precharge.drawn_path(DESIGN))
BIT = bits.bit_cell(DESIGN, SIZES, FLAVOURS)
BIT_DRAWN = bits.draw_bit(BIT)


def _column(**changes):
    column = columns.column_cell(BIT, TRIM)
    return dataclasses.replace(column, **changes)


def _labels(drawn):
    top = drawn.top_cell()
    found = {}
    for name in ("li", "met1", "met2"):
        number = drawing.LAYERS[name][0]
        index = drawn.find_layer(number, drawing.LABEL)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = name
    return found


# MUX TREE

def _connected_to_vpc(trim_cell, code):
    """Nets that the switched-on mux devices join to VPC at a code."""
    high = {f"TRIM{bit}" for bit in range(4) if code >> bit & 1}
    high |= {f"TRIMB{bit}" for bit in range(4) if not code >> bit & 1}
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for device in trim_cell.devices:
        if device.role != "transmission gate":
            continue
        on = device.gate in high if device.type == "nfet" else device.gate not in high
        if on:
            parent[root(device.drain)] = root(device.source)
    return {net for net in [f"T{tap}" for tap in range(16)] if root(net) == root("VPC")}


@pytest.mark.parametrize("code", range(16))
def test_each_code_puts_its_own_tap_on_vpc(code):
    assert _connected_to_vpc(trims.trim_cell(TRIM), code) == {f"T{code}"}


def test_ladder_strings_share_only_their_ends_and_taps():
    trim_cell = trims.trim_cell(dataclasses.replace(TRIM, strings=2))
    assert len(trim_cell.resistors) == 2 * TRIM.units
    first = {r.a for r in trim_cell.resistors if "_" not in r.name}
    second = {r.a for r in trim_cell.resistors if "_" in r.name}
    assert first & second == {"VSS"} | {f"T{tap}" for tap in range(16)}


# COLUMN

def test_column_stacks_mirrored_rows_on_the_foot():
    drawn, plan = columns.draw_column(_column(), BIT, BIT_DRAWN)
    top = drawn.top_cell()
    places = sorted((inst.trans.disp.y, inst.trans.is_mirror()) for inst in top.each_inst())
    # an odd row is mirrored about its own top edge, which its origin then sits on
    assert places == sorted((plan.foot + (row + row % 2) * plan.pitch, row % 2 == 1)
                            for row in range(16))
    assert plan.height == plan.foot + 16 * plan.pitch
    labels = _labels(drawn)
    assert {f"WL{row}" for row in range(16)} <= set(labels)
    assert labels["BL"] == "met2" and labels["VPC"] == "met1" and labels["PRE"] == "met1"


def test_column_straps_reach_every_rail():
    drawn, plan = columns.draw_column(_column(), BIT, BIT_DRAWN)
    top = drawn.top_cell()
    vias = db.Region(top.shapes(drawn.layer(*drawing.LAYERS["via"])))
    for net, (upper, _, _) in columns.STRAPS.items():
        on_strap = vias & db.Region(db.Box(upper - 200, plan.foot, upper + 200, plan.height))
        # VSS on the 9 even row boundaries, VDD on the 8 odd ones
        assert on_strap.count() == (9 if net == "VSS" else 8)


def test_column_refuses_a_second_foot_device():
    column = _column()
    extra = dataclasses.replace(column.devices[0], name="NPRE2")
    with pytest.raises(drawing.LayoutError):
        columns.draw_column(dataclasses.replace(column, devices=column.devices + [extra]),
                            BIT, BIT_DRAWN)


def test_column_refuses_a_precharge_device_on_other_nets():
    column = _column()
    wrong = dataclasses.replace(column.devices[0], source="VSS")
    with pytest.raises(drawing.LayoutError):
        columns.draw_column(dataclasses.replace(column, devices=[wrong]), BIT, BIT_DRAWN)


@pytest.mark.parametrize("word", ["WL16", "WLX", "BL"])
def test_column_refuses_rows_that_are_not_stacked_in_order(word):
    column = _column()
    instances = list(column.instances)
    instances[5] = Instance("X5", BIT, dict(instances[5].connections, WL=word))
    with pytest.raises(drawing.LayoutError):
        columns.draw_column(dataclasses.replace(column, instances=instances), BIT, BIT_DRAWN)


def test_column_refuses_a_precharge_device_too_wide_for_it():
    column = _column()
    wide = dataclasses.replace(column.devices[0], w=4.0)
    with pytest.raises(drawing.LayoutError):
        columns.draw_column(dataclasses.replace(column, devices=[wide]), BIT, BIT_DRAWN)


# SLICE

def test_slice_refuses_a_renamed_net():
    column = columns.column_cell(BIT, TRIM)
    trim_cell = trims.trim_cell(TRIM)
    slice_cell = slices.slice_cell(column, trim_cell)
    instances = [Instance("XCOLUMN", column, dict(slice_cell.instances[0].connections, PRE="VDD")),
                 slice_cell.instances[1]]
    wrong = Cell(slice_cell.name, slice_cell.ports, [], instances)
    column_drawn, column_plan = columns.draw_column(column, BIT, BIT_DRAWN)
    trim_drawn, trim_plan = trims.draw_trim(trim_cell, 16 * column_plan.width)
    with pytest.raises(drawing.LayoutError):
        tiles.draw_tile(wrong, column_drawn, column_plan, trim_drawn, trim_plan)


# TRIM STRINGS

@pytest.mark.parametrize("name", ["R12_0", "S3", "R", "R1_x"])
def test_trim_refuses_a_unit_name_outside_the_strings(name):
    trim_cell = trims.trim_cell(TRIM)
    renamed = [dataclasses.replace(trim_cell.resistors[0], name=name)] + trim_cell.resistors[1:]
    with pytest.raises(drawing.LayoutError):
        trims._strings(dataclasses.replace(trim_cell, resistors=renamed))


def test_trim_splits_strings_with_their_own_node_names():
    trim_cell = trims.trim_cell(dataclasses.replace(TRIM, strings=2))
    first, second = trims._strings(trim_cell)
    assert [r.name for r in first.resistors] == [r.name for r in second.resistors]
    assert [(r.a, r.b) for r in first.resistors] == [(r.a, r.b) for r in second.resistors]


# SECTION AND EN

def test_section_joins_vdd_to_the_top_of_every_string():
    trim_cell = trims.trim_cell(TRIM)
    names = [p.name for p in trim_cell.ports]
    assert names[:5] == ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "EN"]
    section = [d for d in trim_cell.devices if d.role == "section"]
    assert len(section) == TRIM.section.fingers
    assert {(d.drain, d.gate, d.source, d.body) for d in section} == {("TOP", "ENB", "VDD", "VDD")}
    inverter = {d.type: d for d in trim_cell.devices if d.role == "EN inverter"}
    assert (inverter["nfet"].gate, inverter["nfet"].drain) == ("EN", "ENB")
    assert (inverter["pfet"].gate, inverter["pfet"].drain) == ("EN", "ENB")
    tops = [r for r in trim_cell.resistors if "TOP" in (r.a, r.b)]
    assert len(tops) == TRIM.strings
    assert not any("VDD" in (r.a, r.b) for r in trim_cell.resistors)


def test_without_a_section_the_ladder_ends_on_vdd_and_has_no_en():
    plain = dataclasses.replace(TRIM, section=None, enable_n=None, enable_p=None)
    trim_cell = trims.trim_cell(plain)
    assert "EN" not in [p.name for p in trim_cell.ports]
    assert len([r for r in trim_cell.resistors if "VDD" in (r.a, r.b)]) == TRIM.strings
    assert not any(d.role in ("section", "EN inverter") for d in trim_cell.devices)


def test_drawn_ladder_refuses_spaced_taps():
    with pytest.raises(ValueError, match="every 2 units"):
        trims.trim_cell(dataclasses.replace(TRIM, spacing=2))


def test_slice_takes_en_after_the_trim_bits_and_labels_it():
    column = columns.column_cell(BIT, TRIM)
    trim_cell = trims.trim_cell(TRIM)
    slice_cell = slices.slice_cell(column, trim_cell)
    names = [p.name for p in slice_cell.ports]
    assert names[names.index("TRIM3") + 1:] == ["EN", "VPC", "VDD", "VSS"]
    column_drawn, column_plan = columns.draw_column(column, BIT, BIT_DRAWN)
    trim_drawn, trim_plan = trims.draw_trim(trim_cell, 16 * column_plan.width)
    drawn = tiles.draw_tile(slice_cell, column_drawn, column_plan, trim_drawn, trim_plan)
    assert _labels(trim_drawn)["EN"] == "met1"
    assert _labels(drawn)["EN"] == "met1"
