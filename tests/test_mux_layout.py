import dataclasses

import klayout.db as db
import pytest

from jambit.cells import drawing
from jambit.cells import trim as trims
from jambit.cells.mux import draw_mux, least_width
from jambit.study import precharge
from jambit.study.section import Section

from drawn_gates import gates

WIDTH = 62640
# a sizing of the mux with three fingers per gate
TRIM = precharge.Trim(units=244, first=62, unit_w=5.73, unit_l=0.82, mux_fingers=3, mux_w=2.0,
                      mux_l=0.15, mux_flavour="low", pull_up_w=0.84, pull_up_l=0.15,
                      precharge_w=1.68, precharge_l=0.15, precharge_flavour="standard",
                      inverter_n=(0.42, 0.15), inverter_p=(0.84, 0.15), strings=1,
                      codes={"tt": 8})


SECTION = {"section": Section("low", 2.0, 1.5, 5), "enable_n": (0.42, 0.15),
           "enable_p": (0.84, 0.15)}


def _cell(**change):
    return trims.trim_cell(dataclasses.replace(TRIM, **change))


def _changed(cell, change):
    """The cell with change(device) applied to every device; None drops it."""
    devices = [change(d) for d in cell.devices]
    return dataclasses.replace(cell, devices=[d for d in devices if d is not None])


def _uneven():
    """Steps in diffusion width and mixed thresholds inside tiles."""
    def change(device):
        if device.name.startswith("TN1_0_"):
            return dataclasses.replace(device, w=1.0)
        if device.name.startswith("TN4_1_"):
            return dataclasses.replace(device, flavour="standard")
        if device.name.startswith("TP2_3_"):
            return dataclasses.replace(device, l=0.3)
        return device
    return _changed(_cell(mux_fingers=2), change)


CASES = {
    "chosen": lambda: _cell(),
    "narrow": lambda: _cell(mux_fingers=1, mux_w=0.42, pull_up_w=0.42, mux_flavour="standard"),
    "long": lambda: _cell(mux_fingers=2, mux_l=0.5, pull_up_l=0.5),
    "two rows": lambda: _cell(mux_fingers=5),
    "uneven": _uneven,
    "section": lambda: _cell(**SECTION),
}


def _draw(cell, width=WIDTH, origin=(0, 0)):
    canvas = drawing.Canvas()
    plan = draw_mux(canvas, cell, width, origin)
    return drawing.to_layout(cell.name, canvas), plan


def _same(one, other):
    return (one ^ other).is_empty()


def _region(drawn, name):
    top = drawn.top_cell()
    return db.Region(top.begin_shapes_rec(drawn.layer(*drawing.LAYERS[name]))).merged()


@pytest.mark.parametrize("name", CASES)
def test_every_device_drawn_once(name):
    cell = CASES[name]()
    drawn, _ = _draw(cell)
    wanted = sorted((d.model, round(d.w, 3), round(d.l, 3)) for d in cell.devices)
    assert gates(drawn) == wanted


@pytest.mark.parametrize("name", ["chosen", "narrow", "two rows"])
def test_columns_reach_the_bottom_edge(name):
    drawn, plan = _draw(CASES[name]())
    met2, via, met1 = (_region(drawn, n) for n in ("met2", "via", "met1"))
    half = plan.line_width // 2
    columns = [(x, plan.tap_top, None) for x in plan.tap_x]
    columns += [(plan.vdd_x, plan.vdd_rail.top, plan.vdd_rail),
                (plan.vss_x, plan.vss_rail.top, plan.vss_rail)]
    assert len({x for x, _, _ in columns}) == 18
    for x, top, rail in columns:
        line = db.Region(db.Box(x - half, 0, x + half, top if rail is None else rail.bottom))
        assert (line - met2).is_empty()

        # nothing else on met2 beside the line up to where it ends
        window = db.Region(db.Box(x - half - 140, 0, x + half + 140, top))
        assert _same(met2 & window, met2 & db.Region(db.Box(x - half, 0, x + half, top)))

        ending = via & met2.interacting(line)
        if rail is None:
            ending = ending & db.Region(db.Box(x - half, 0, x + half, top))
            assert not ending.is_empty() and (ending - met1).is_empty()
        else:
            assert not (ending & db.Region(rail)).is_empty()


@pytest.mark.parametrize("name", ["chosen", "two rows", "section"])
def test_other_shapes_keep_off_the_bottom_edge(name):
    drawn, plan = _draw(CASES[name]())
    clear = db.Region(db.Box(0, 0, plan.width, 500))
    for name in drawing.LAYERS:
        if name != "met2":
            assert (_region(drawn, name) & clear).is_empty(), name
    half = plan.line_width // 2
    lines = db.Region()
    for x in plan.tap_x + (plan.vdd_x, plan.vss_x) + (() if plan.top_x is None else (plan.top_x,)):
        lines.insert(db.Box(x - half, 0, x + half, 500))
    assert _same(_region(drawn, "met2") & clear, lines)


@pytest.mark.parametrize("name", ["chosen", "two rows"])
def test_rails_and_inputs_on_met1(name):
    drawn, plan = _draw(CASES[name]())
    met1 = _region(drawn, "met1")
    assert drawn.top_cell().bbox() == db.Box(0, 0, plan.width, plan.height)
    for rail in (plan.vdd_rail, plan.vss_rail, plan.vpc_rail):
        assert rail.left == 0 and rail.right == plan.width
        assert (db.Region(rail) - met1).is_empty()
    assert plan.vpc_rail.top == plan.height
    assert [layer for layer, _ in plan.trim_inputs] == ["met1"] * 4
    for _, box in plan.trim_inputs:
        assert (db.Region(box) - met1).is_empty()


def test_section_line_reaches_the_bottom_edge_and_en_is_on_met1():
    drawn, plan = _draw(CASES["section"]())
    met2, via = _region(drawn, "met2"), _region(drawn, "via")
    half = plan.line_width // 2
    line = met2.interacting(db.Region(db.Box(plan.top_x - half, 0, plan.top_x + half, 10)))
    # one via joins the line to the TOP strap of the section's columns
    assert line.count() == 1 and (via & line).count() == 1
    assert plan.top_x not in plan.tap_x + (plan.vdd_x, plan.vss_x)
    layer, box = plan.enable_input
    assert layer == "met1" and (db.Region(box) - _region(drawn, "met1")).is_empty()
    assert box.left < plan.width // 4 and box.right > 3 * plan.width // 4
    assert _draw(CASES["chosen"]())[1].enable_input is None


def test_origin_moves_every_shape():
    cell = CASES["narrow"]()
    drawn, plan = _draw(cell)
    moved, moved_plan = _draw(cell, origin=(1000, 2500))
    assert moved_plan == dataclasses.replace(plan, origin=(1000, 2500))
    for name in drawing.LAYERS:
        assert _same(_region(moved, name), _region(drawn, name).moved(1000, 2500)), name


def test_least_width_is_the_limit():
    cell = CASES["chosen"]()
    least = least_width(cell)
    assert _draw(cell, least)[1].width == least
    with pytest.raises(drawing.LayoutError, match="of width"):
        _draw(cell, least - 5)


def _rename(old, new):
    return lambda d: dataclasses.replace(d, name=new) if d.name == old else d


@pytest.mark.parametrize("change, reason", [
    (lambda d: None if d.name == "TN2_1_0" else d, "TN2_1_0 is missing"),
    (lambda d: None if d.name == "TP1_5_1" else d, r"TP1_5_1 is missing \(fingers present: 0, 2\)"),
    (lambda d: None if d.name == "IP2" else d, "IP2 is missing"),
    (lambda d: dataclasses.replace(d, gate="TRIMB1") if d.name == "TN2_1_2" else d,
     "TN2_1_2: gate TRIMB1, expected TRIM1"),
    (lambda d: dataclasses.replace(d, gate="TRIMB0") if d.name == "TP1_6_0" else d,
     "TP1_6_0: gate TRIMB0, expected TRIM0"),
    (lambda d: dataclasses.replace(d, source="M1_3") if d.name == "TN1_4_0" else d,
     "TN1_4_0: drain T4 and source M1_3"),
    (lambda d: dataclasses.replace(d, body="VDD") if d.name == "IN1" else d, "IN1: body VDD"),
    (lambda d: dataclasses.replace(d, type="pfet") if d.name == "TN3_0_0" else d,
     "TN3_0_0: type pfet"),
    (_rename("TN1_15_2", "TN1_16_0"), "TN1_16_0: does not fit"),
    (_rename("TN4_1_2", "TN5_0_0"), "TN5_0_0: does not fit"),
    (_rename("IN3", "IN4"), "IN4: no TRIM4 input"),
    (_rename("TP3_1_0", "XP3_1_0"), "XP3_1_0: not a device of the trim mux"),
])
def test_wrong_object_raises(change, reason):
    with pytest.raises(drawing.LayoutError, match=reason):
        _draw(_changed(CASES["chosen"](), change))


@pytest.mark.parametrize("change, reason", [
    (lambda d: None if d.name == "SEC2" else d, "SEC2 is missing"),
    (lambda d: None if d.name == "ENN" else d, "ENN missing"),
    (lambda d: None if d.name.startswith("SEC") else d, "SEC0 missing"),
    (lambda d: dataclasses.replace(d, gate="EN") if d.name == "SEC1" else d,
     "SEC1: gate EN, expected ENB"),
    (lambda d: dataclasses.replace(d, drain="VPC") if d.name == "SEC0" else d,
     "SEC0: drain VPC and source VDD"),
    (lambda d: dataclasses.replace(d, type="nfet") if d.name == "SEC3" else d,
     "SEC3: type nfet, expected pfet"),
    (lambda d: dataclasses.replace(d, gate="ENB") if d.name == "ENP" else d,
     "ENP: gate ENB, expected EN"),
])
def test_wrong_section_raises(change, reason):
    with pytest.raises(drawing.LayoutError, match=reason):
        _draw(_changed(CASES["section"](), change))


@pytest.mark.parametrize("fingers, bands", [(3, 1), (4, 2), (8, 2)])
def test_rows_follow_the_finger_count(fingers, bands):
    cell = _cell(mux_fingers=fingers)
    drawn, plan = _draw(cell)
    assert plan.bands == bands
    assert len(gates(drawn)) == len(cell.devices)
    assert drawn.top_cell().bbox() == db.Box(0, 0, plan.width, plan.height)


def test_too_many_fingers_raise():
    with pytest.raises(drawing.LayoutError, match="of width"):
        _draw(_cell(mux_fingers=9))
