import dataclasses

import klayout.db as db
import pytest

from jambit.cells import drawing
from jambit.cells import trim as trims
from jambit.cells.drawing import LayoutError
from jambit.cells.ladder import HEAD, LINE_HALF, TAPS, draw_ladder, head_slots, ladder_net
from jambit.core.circuit import Cell, Port, Resistor
from jambit.study import precharge

WIDTH = 62640
SPREAD = (tuple(4000 + 3400 * c for c in range(TAPS)), 59000, 60000)
PACKED = (tuple(58000 - 400 * c for c in range(TAPS)), 50000, 51000)  # right end, reversed
LEFT = (tuple(1100 + 400 * c for c in range(TAPS)), 8000, 520)


def _ladder(count=244, first=62, l=0.55, missing=(), w=2.85, top="VDD"):
    units = [Resistor(f"R{k}", w, l, ladder_net(k, count, first, top=top),
                      ladder_net(k + 1, count, first, top=top), "VSS")
             for k in range(count) if k not in missing]
    ports = [Port(f"T{c}", "output") for c in range(TAPS)]
    ports += [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")]
    return Cell("sram5t_ladder", ports, resistors=units)


def _trim(missing=()):
    """A trim object of one string of 244 units of 5.73 x 0.82 um."""
    trim = precharge.Trim(units=244, first=62, unit_w=5.73, unit_l=0.82, mux_fingers=3, mux_w=2.0,
                          mux_l=0.15, mux_flavour="low", pull_up_w=0.84, pull_up_l=0.15,
                          precharge_w=1.68, precharge_l=0.15, precharge_flavour="standard",
                          inverter_n=(0.42, 0.15), inverter_p=(0.84, 0.15), strings=1,
                          codes={"tt": 8, "ss": 11, "ff": 5, "sf": 7, "fs": 8})
    cell = trims.trim_cell(trim)
    kept = [r for r in cell.resistors if int(r.name[1:]) not in missing]
    return dataclasses.replace(cell, resistors=kept)


def _draw(cell, columns=SPREAD, origin=(0, 0)):
    canvas = drawing.Canvas()
    plan = draw_ladder(canvas, cell, WIDTH, *columns, origin=origin)
    return plan, drawing.to_layout("ladder", canvas)


def _region(drawn, name):
    return db.Region(drawn.top_cell().begin_shapes_rec(drawn.layer(*drawing.LAYERS[name])))


def _bodies(drawn):
    return sorted((p.bbox() for p in _region(drawn, "polyres").each()),
                  key=lambda box: (box.bottom, box.left))


def _nets(drawn):
    """Metal nets of the drawing: li through met2, with licon to the guard ring's tap."""
    top = drawn.top_cell()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(drawn, top, []))
    layers = {name: netlist.make_layer(drawn.layer(*drawing.LAYERS[name]), name)
              for name in ("tap", "licon", "li", "mcon", "met1", "via", "met2")}
    for name in layers:
        netlist.connect(layers[name])
    for lower, upper in (("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                         ("met1", "via"), ("via", "met2")):
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()

    def probe(name, x, y):
        net = netlist.probe_net(layers[name], db.Point(x, y))
        return None if net is None else net.cluster_id

    return probe


def _chain(drawn, plan):
    """Walk the units from the VSS line; returns the nets along the way and the tap nets."""
    probe = _nets(drawn)
    top = plan.height - 1
    vss = probe("met2", plan.vss_x, top)
    vdd = probe("met2", plan.top_x, top)
    taps = [probe("met2", x, top) for x in plan.tap_x]
    edges = []
    for body in _bodies(drawn):
        y = body.center().y
        left = probe("li", body.left - HEAD // 2, y)
        right = probe("li", body.right + HEAD // 2, y)
        edges.append((left, right))
    path, here, unused = [vss], vss, list(edges)
    while True:
        step = [e for e in unused if here in e]
        if len(step) != 1:
            break
        unused.remove(step[0])
        here = step[0][1] if step[0][0] == here else step[0][0]
        path.append(here)
    return path, taps, vdd, unused


# UNITS

SIZES = [
    (244, 62, 0.55, 2.85, SPREAD), (244, 62, 0.55, 2.85, PACKED), (40, 12, 1.5, 2.85, LEFT),
    (30, 3, 0.51, 2.85, SPREAD), (244, 62, 0.82, 5.73, SPREAD), (244, 62, 0.82, 5.73, PACKED),
    (40, 12, 0.51, 5.73, LEFT), (40, 12, 0.51, 0.35, PACKED), (40, 12, 1.0, 1.41, LEFT),
]


@pytest.mark.parametrize("count, first, l, w, columns", SIZES)
def test_every_unit_drawn_at_its_size(count, first, l, w, columns):
    plan, drawn = _draw(_ladder(count, first, l, w=w), columns)
    bodies = _bodies(drawn)
    assert len(bodies) == count == plan.count
    assert {(box.width(), box.height()) for box in bodies} == {(round(l * 1000), round(w * 1000))}
    assert len(list(_region(drawn, "poly").each())) == count
    for box in bodies:
        head = db.Region(box.enlarged(HEAD, 0)) - db.Region(box)
        assert (head - _region(drawn, "poly")).is_empty()


@pytest.mark.parametrize("count, first, l, w, columns", SIZES)
def test_chain_and_taps_on_their_nodes(count, first, l, w, columns):
    plan, drawn = _draw(_ladder(count, first, l, w=w), columns)
    path, taps, vdd, unused = _chain(drawn, plan)
    assert not unused
    assert len(path) == count + 1 and len(set(path)) == count + 1
    assert path[-1] == vdd
    assert taps == path[first:first + TAPS]


def test_a_section_top_takes_the_top_column():
    plan, drawn = _draw(_ladder(40, 12, 0.8, w=5.73, top="TOP"))
    path, taps, top, unused = _chain(drawn, plan)
    assert not unused and path[-1] == top and taps == path[12:12 + TAPS]


def test_a_ladder_ending_on_both_top_and_vdd_raises():
    cell = _ladder(40, 12, 0.8, w=5.73, top="TOP")
    units = [dataclasses.replace(r, b="VDD") if r.b == "TOP" else r for r in cell.resistors]
    units.append(dataclasses.replace(units[-1], name="R40", a="VDD", b="TOP"))
    with pytest.raises(LayoutError, match="both TOP and VDD"):
        _draw(dataclasses.replace(cell, resistors=units))


# CONTACT HEADS

@pytest.mark.parametrize("w, count", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_slots_across_every_head(w, count):
    plan, drawn = _draw(_ladder(24, 4, 0.82, w=w))
    width = round(w * 1000)
    poly, bodies = _region(drawn, "poly"), _region(drawn, "polyres")
    licon, li = _region(drawn, "licon"), _region(drawn, "li")
    heads = list((poly - bodies).merged().each())
    assert len(heads) == 48
    for head in heads:
        box = head.bbox()
        assert (box.width(), box.height()) == (HEAD, width)
        slots = sorted((p.bbox() for p in (licon & db.Region(box)).each()), key=lambda b: b.bottom)
        assert len(slots) == count
        assert {(slot.width(), slot.height()) for slot in slots} == {(2000, 190)}
        assert {slot.bottom - below.top for below, slot in zip(slots, slots[1:])} <= {520}
        # 80 nm of poly round the outer end, up to the body
        inner = box.right if box.right in {b.bbox().left for b in bodies.each()} else box.left
        outer = box.left + box.right - inner
        assert {abs(slot.center().x - outer) for slot in slots} == {1080}
        margins = (slots[0].bottom - box.bottom, box.top - slots[-1].top)
        assert min(margins) >= 80 and abs(margins[0] - margins[1]) <= 5
        assert max(margins) - 80 < 190 + 520  # no room for another slot
        cover = db.Box(min(outer, inner - 80), box.bottom, max(outer, inner + 80), box.top)
        assert (db.Region(cover) - li).is_empty()
    assert (licon - li).is_empty()


@pytest.mark.parametrize("width, count", [(350, 1), (2475, 3), (2480, 4), (5315, 7), (5320, 8)])
def test_slot_count_steps(width, count):
    assert len(head_slots(width)) == count


def test_head_too_narrow_for_a_slot():
    with pytest.raises(LayoutError):
        head_slots(345)


def test_one_string_of_244_units():
    plan, drawn = _draw(_trim())
    bodies = _bodies(drawn)
    assert len(bodies) == 244
    assert {(box.width(), box.height()) for box in bodies} == {(820, 5730)}
    assert plan.width == WIDTH and plan.height == 145070
    for name in drawing.LAYERS:
        region = _region(drawn, name)
        if not region.is_empty():
            assert region.bbox().left >= 0 and region.bbox().right <= WIDTH, name
    path, taps, vdd, unused = _chain(drawn, plan)
    assert not unused and len(set(path)) == 245 and path[-1] == vdd
    assert taps == path[62:62 + TAPS]


@pytest.mark.parametrize("w", [2.85, 5.73])
def test_ring_closed_around_every_body(w):
    plan, drawn = _draw(_ladder(w=w))
    bodies = _region(drawn, "polyres")
    ring = _region(drawn, "tap").merged()
    assert len(list(ring.each())) == 1
    assert (bodies - ring.holes()).is_empty()
    for name in ("li", "met1"):
        assert (ring - _region(drawn, name)).is_empty(), name
    assert (ring - _region(drawn, "psdm")).is_empty()


def test_lines_reach_the_top_edge():
    plan, drawn = _draw(_ladder())
    met2 = _region(drawn, "met2").merged()
    for x in plan.tap_x + (plan.top_x, plan.vss_x):
        line = [p.bbox() for p in met2.each() if p.bbox().left == x - LINE_HALF]
        assert len(line) == 1
        assert line[0].right == x + LINE_HALF and line[0].top == plan.height
        assert not (_region(drawn, "via") & db.Region(line[0])).is_empty()
    assert len(list(met2.each())) == TAPS + 2
    for name in drawing.LAYERS:
        region = _region(drawn, name)
        if name != "met2" and not region.is_empty():
            assert region.bbox().top <= plan.height - 500, name


def test_origin_moves_everything():
    plan, drawn = _draw(_ladder(40, 12))
    moved_plan, moved = _draw(_ladder(40, 12), origin=(1000, 2000))
    assert moved_plan == plan
    for name in drawing.LAYERS:
        assert (_region(moved, name) ^ _region(drawn, name).moved(1000, 2000)).is_empty(), name


def test_columns_past_the_spacing_limit():
    taps, vdd, vss = SPREAD
    _draw(_ladder(), (taps, taps[0] + 400, vss))
    with pytest.raises(LayoutError):
        _draw(_ladder(), (taps, taps[0] + 395, vss))


# MISSING UNITS

@pytest.mark.parametrize("make, missing", [
    (_ladder, 0), (_ladder, 11), (_ladder, 12), (_ladder, 66), (_ladder, 71), (_ladder, 243),
    (_trim, 0), (_trim, 10), (_trim, 66), (_trim, 77), (_trim, 243),
])
def test_missing_unit_leaves_its_slot_empty(make, missing):
    plan, full = _draw(make())
    short_plan, short = _draw(make(missing=(missing,)))
    assert short_plan == plan

    slot = (_region(full, "poly") - _region(short, "poly")).merged()
    assert len(list(slot.each())) == 1
    for name in ("poly", "polyres", "licon", "li", "mcon"):
        assert (_region(short, name) & slot).is_empty(), name
    for name in ("licon", "poly", "polyres"):
        assert (_region(full, name) - _region(short, name) - slot).is_empty(), name
    for name in ("met1", "via", "met2", "tap", "psdm", "rpm", "npc"):
        assert (_region(short, name) ^ _region(full, name)).is_empty(), name
    assert (_region(short, "li") - _region(full, "li")).is_empty()
    assert (_region(short, "licon") - _region(short, "li")).is_empty()
    # its own heads, links and tie to the ring go, nothing of another unit
    box = slot.bbox()
    gone = _region(full, "li") - _region(short, "li")
    left = 0 if missing == 0 else box.left - 1000  # unit 0 also loses its tie to the ring
    assert (gone - db.Region(db.Box(left, 0, box.right + 1000, plan.height))).is_empty()

    path, taps, vdd, unused = _chain(short, short_plan)
    assert len(path) == missing + 1
    assert len(unused) == 243 - missing


# GARBLED OBJECTS

def _garbled(change):
    cell = _ladder(40, 12)
    units = {r.name: r for r in cell.resistors}
    change(units)
    return dataclasses.replace(cell, resistors=list(units.values()))


def _every(**fields):
    def change(units):
        for name in units:
            units[name] = dataclasses.replace(units[name], **fields)
    return change


def _set(name, **fields):
    def change(units):
        units[name] = dataclasses.replace(units[name], **fields)
    return change


def _drop(*names):
    def change(units):
        for name in names:
            del units[name]
    return change


def _rename(old, new):
    def change(units):
        units[new] = dataclasses.replace(units.pop(old), name=new)
    return change


@pytest.mark.parametrize("change", [
    _set("R5", l=0.6),
    _set("R5", w=1.41),
    _every(w=1.0),  # no res_high_po class
    _every(w=5.735),
    _rename("R5", "R05"),
    _rename("R5", "X5"),
    _rename("R39", "R40"),
    _drop("R16", "R17"),  # T5 then lies on no unit
    _set("R17", b="L18"),
    _set("R3", a="L4", b="L3"),
    _set("R3", body="VDD"),
    _set("R0", a="L0"),
])
def test_garbled_object_fails(change):
    with pytest.raises(LayoutError):
        _draw(_garbled(change), LEFT)


@pytest.mark.parametrize("w", [2.85, 5.73])
@pytest.mark.parametrize("l, fails", [(0.51, False), (0.505, True)])
def test_least_length(w, l, fails):
    if fails:
        with pytest.raises(LayoutError):
            _draw(_ladder(40, 12, l, w=w))
    else:
        _draw(_ladder(40, 12, l, w=w))


@pytest.mark.parametrize("columns", [
    (SPREAD[0][:15], SPREAD[1], SPREAD[2]),
    (SPREAD[0], SPREAD[1], 60002),
    (SPREAD[0], 62000, SPREAD[2]),
    ((200,) + SPREAD[0][1:], SPREAD[1], SPREAD[2]),
    (SPREAD[0], SPREAD[1], 100),
])
def test_bad_columns_fail(columns):
    with pytest.raises(LayoutError):
        _draw(_ladder(40, 12), columns)


def test_empty_and_narrow_fail():
    with pytest.raises(LayoutError):
        _draw(dataclasses.replace(_ladder(40, 12), resistors=[]))
    with pytest.raises(LayoutError):
        draw_ladder(drawing.Canvas(), _ladder(40, 12), 4000, *SPREAD)
