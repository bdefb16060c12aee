import pytest

from jambit.core import description as descriptions
from jambit.study import assist, tracking, window
from jambit.study.window import Edge

DIE = ("tt", None)


def levels_of(table, die=DIE):
    """{(corner, passives, vdd, temp, code): dV} with dV at the test condition from table."""
    return {(*die, *assist.TEST_POINT, code): dv for code, dv in table.items()}


# THE GENERATOR'S CODE

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_nearest_code_in_either_order(order):
    table = {0: 0.0, 1: 0.0136, 2: 0.0271}
    levels = levels_of({code: table[code] for code in order})
    assert assist.nearest_code(levels, DIE, 0.015) == 1
    assert assist.nearest_code(levels, DIE, 0.026) == 2


def test_nearest_code_tie_goes_to_the_lower_code():
    levels = levels_of({3: 0.040, 4: 0.060})
    assert assist.nearest_code(levels, DIE, 0.050) == 3


def test_a_die_without_levels_fails():
    with pytest.raises(ValueError, match="no generator levels"):
        assist.nearest_code(levels_of({0: 0.0}), ("ss", None), 0.1)


def grid_of(pairs):
    return {("tt", *assist.TEST_POINT, dv): window.Window(Edge(low), Edge(high))
            for dv, (low, high) in pairs.items()}


def test_width_code_is_the_least_code_that_reaches_the_half_window():
    grid = grid_of({0.0: (0.40, 0.70), 0.1: (0.35, 0.75), 0.2: (0.30, 0.80)})
    levels = levels_of({0: 0.0, 1: 0.1, 2: 0.2})
    assert assist.width_code(levels, grid, DIE, 0.15) == 0
    assert assist.width_code(levels, grid, DIE, 0.1501) == 1
    assert assist.width_code(levels, grid, DIE, 0.20) == 1
    assert assist.width_code(levels, grid, DIE, 0.2001) == 2


def test_width_code_falls_back_to_the_widest_window():
    grid = grid_of({0.0: (0.40, 0.70), 0.1: (0.35, 0.75), 0.2: (0.30, 0.80)})
    # codes listed out of order: the widest is code 1 here
    levels = levels_of({2: 0.1, 0: 0.0, 1: 0.2})
    assert assist.width_code(levels, grid, DIE, 0.5) == 1


def test_an_unknown_rule_fails():
    with pytest.raises(ValueError, match="unknown rule"):
        assist.code_of("nokit", 0.1, {}, {}, DIE)


# JUDGEMENT OF A DIE

def die_result(windows, offsets, needs=None, slopes=None):
    points = list(windows)
    return assist.DieResult(DIE, 0, 7, {p: 0.0 for p in points}, windows, offsets,
                            slopes or {p: 0.0 for p in points},
                            needs or {p: 0.12 for p in points})


POINTS = [(1.62, -40.0), (1.98, 125.0)]


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_and_worst_offset_in_either_order(order):
    windows = {POINTS[0]: (0.35, 0.60), POINTS[1]: (0.40, 0.70)}
    offsets = {POINTS[0]: 0.004, POINTS[1]: -0.011}
    keys = POINTS if order == 0 else POINTS[::-1]
    result = die_result({k: windows[k] for k in keys}, {k: offsets[k] for k in keys})
    margin, at = result.least_margin()
    assert margin == pytest.approx(0.125 - 0.004) and at == POINTS[0]
    worst, at = result.worst_offset()
    assert worst == pytest.approx(0.011) and at == POINTS[1]


def test_margin_slack_just_either_side_of_the_budget():
    windows = {POINTS[0]: (0.35, 0.60)}
    short = die_result(windows, {POINTS[0]: 0.0}, needs={POINTS[0]: 0.1251})
    enough = die_result(windows, {POINTS[0]: 0.0}, needs={POINTS[0]: 0.1249})
    assert short.margin_slack()[0] < 0 < enough.margin_slack()[0]


def test_centring_counts_the_slope_over_the_level_tolerance():
    windows = {POINTS[0]: (0.35, 0.60)}
    result = die_result(windows, {POINTS[0]: -0.010}, slopes={POINTS[0]: -1.0})
    assert result.centring(POINTS[0]) == pytest.approx(0.010 + assist.LEVEL_TOLERANCE_V)


def test_points_at_25_c_are_not_judged():
    windows = {(1.8, 25.0): (0.45, 0.50), POINTS[0]: (0.35, 0.60)}
    result = die_result(windows, {(1.8, 25.0): 0.02, POINTS[0]: 0.0},
                        needs={POINTS[0]: 0.1})
    assert result.points() == [POINTS[0]]
    assert result.worst_offset() == (0.0, POINTS[0])


def test_the_budget_is_the_row_extraction_and_mismatch():
    description = descriptions.load("designs/sram5t.toml")
    terms = {("sf", 1.62, -40.0): 0.0121}
    assert assist.need(description, terms, "sf", 1.62, -40.0) == pytest.approx(0.1171)


# CHOICE OF A DESIGN

class Scored:
    def __init__(self, name, score):
        self.name, self.value = name, score

    def score(self, limit):
        return self.value


@pytest.mark.parametrize("order", [0, 1])
def test_the_design_of_largest_score_in_either_order(order):
    found = [Scored("a", 0.002), Scored("b", 0.005)]
    found = found if order == 0 else found[::-1]
    assert assist.choose(found, 0.015).name == "b"


def test_a_tie_goes_to_the_design_listed_first():
    found = [Scored("less assist", 0.0050), Scored("more assist", 0.0050 + 0.5e-4)]
    assert assist.choose(found, 0.015).name == "less assist"


def test_no_design_fails():
    with pytest.raises(ValueError, match="no design"):
        assist.choose([], 0.015)


# TAPS

def test_taps_centred_on_the_dies_and_a_die_outside_named():
    source = tracking.Source("section", (), (), None, 183, 2, 55)
    placed, outside = assist.place_taps(source, {("tt", None): 0.33, ("sf", None): 0.35})
    assert placed.first == round(0.34 * 183 - 7.5)
    assert outside == []
    _, outside = assist.place_taps(source, {("tt", None): 0.20, ("sf", None): 0.45})
    assert set(outside) == {("tt", None), ("sf", None)}


# DRAWN SOURCE FILE

GOOD = """units = 183
first = 55
strings = 2
unit_w = 5.73
unit_l = 0.8
section_flavour = "low"
section_w = 2
section_l = 1.5
section_fingers = 5
"""


def test_the_drawn_source_is_read(tmp_path):
    path = tmp_path / "x.source.trim.toml"
    path.write_text(GOOD)
    source = assist.read_drawn(path)
    assert source.units == 183 and source.top[0][1] == 5 and source.unit.l == 0.8


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("units = 183\n", ""), "units missing"),
    (GOOD.replace("section_fingers = 5", "section_fingers = 5.5"), "section_fingers must be"),
    (GOOD.replace("first = 55", "first = ["), "not valid TOML"),
])
def test_a_garbled_drawn_source_fails(tmp_path, text, message):
    path = tmp_path / "x.source.trim.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        assist.read_drawn(path)


def test_a_missing_drawn_source_fails(tmp_path):
    with pytest.raises(ValueError, match="no drawn source"):
        assist.read_drawn(tmp_path / "none.toml")


# USABLE CODES OF THE GENERATOR

class Ratio:
    """A stand-in generator whose code k is k % of VDD."""


def ideal(generator, code, vdd):
    return 0.01 * code * vdd


@pytest.mark.parametrize("order", [0, 1])
def test_a_code_that_follows_its_ratio_is_usable_and_a_spread_one_is_not(monkeypatch, order):
    monkeypatch.setattr(assist.level, "ideal_dv", ideal)
    rows = []
    for vdd, temp, error in ((1.62, -40.0, 0.000), (1.98, 125.0, 0.0049)):
        rows.append((("tt", None, vdd, temp, 4), ideal(None, 4, vdd) + error))
    for vdd, temp, error in ((1.62, -40.0, 0.000), (1.98, 125.0, 0.0051)):
        rows.append((("tt", None, vdd, temp, 5), ideal(None, 5, vdd) + error))
    levels = dict(rows if order == 0 else rows[::-1])
    usable, spreads = assist.usable_codes(levels, Ratio())
    assert usable == [4]
    assert spreads[4] == pytest.approx(0.0049) and spreads[5] == pytest.approx(0.0051)


# DECISION

class FakeDesign:
    def __init__(self, margin, centring):
        self.margin, self.centring = margin, centring

    def margin_slack(self):
        return self.margin, ("sf", None), (1.62, -40.0)

    def centring_slack(self, limit):
        return self.centring, ("fs", None), (1.98, 125.0)


def writes_of(write1, write0):
    return {assist.SIGNED_OFF_WRITE_POINT: {"write1_ns": write1, "write0_ns": write0,
                                            "ideal_write1_ns": 2.0, "ideal_write0_ns": 2.0}}


def test_the_extracted_estimate_scales_by_the_signed_off_write():
    found = assist.extracted_writes(writes_of(2.1, 2.0))
    # 2.7339 ns extracted over 2.0 ns schematic, times 2.1 ns through the driver
    assert found["write1_ns"] == pytest.approx(2.7339 * 2.1 / 2.0)
    assert found["write0_ns"] == pytest.approx(2.7059)


DESCRIPTION = descriptions.load("designs/sram5t.toml")


def test_a_design_that_holds_everything_is_taken():
    decision = assist.decide(FakeDesign(0.0001, 0.0001), 0.1001, writes_of(2.0, 2.0),
                             DESCRIPTION)
    assert decision.taken and decision.misses == []


@pytest.mark.parametrize("design, swing, writes, word", [
    (FakeDesign(-0.0001, 0.001), 0.2, writes_of(2.0, 2.0), "read margin"),
    (FakeDesign(0.001, -0.0001), 0.2, writes_of(2.0, 2.0), "centring"),
    (FakeDesign(0.001, 0.001), 0.0999, writes_of(2.0, 2.0), "swing"),
    (FakeDesign(0.001, 0.001), 0.2, writes_of(2.0 * 3.0001 / 2.7339, 2.0), "write1"),
    (FakeDesign(0.001, 0.001), 0.2, writes_of(2.0, 2.0 * 3.0001 / 2.7059), "write0"),
])
def test_each_miss_refuses_the_assist(design, swing, writes, word):
    decision = assist.decide(design, swing, writes, DESCRIPTION)
    assert not decision.taken
    assert len(decision.misses) == 1 and word in decision.misses[0]


# THE ASSIST FILE

ASSIST = open("designs/sram5t.assist.toml").read()


def test_the_committed_assist_is_read():
    found = assist.read_assist("designs/sram5t.assist.toml")
    assert found["rule"] == "width" and 0 <= found["dv_v"] <= 0.2
    assert set(found["codes"]) == set(descriptions.PROCESSES)
    assert found["driver"]["PO"].fingers >= 1


@pytest.mark.parametrize("old, new, message", [
    ("dv_v = ", "dv = ", "dv_v missing"),
    ('rule = "width"', 'rule = "nokit"', "rule must be"),
    ('rule = "width"', "rule = 3", "rule must be str"),
    ("\nsf = ", "\nsx = ", "not a process corner"),
    ("\ntt = ", "\ntt = 16 #", "outside 0 to 15"),
    ("[codes]", "[kodes]", "codes missing"),
    ("[switch]", "[swatch]", r"\[switch\] missing"),
    ("units = 133", "units = 133.5", "units must be"),
    ("fingers = 6}", "fingers = 0}", "fingers must be"),
    ("l = 0.15, fingers = 6}", "l = 0.01, fingers = 6}", "no model bin"),
    ("dv_v = ", "dv_v = [", "not valid TOML"),
])
def test_a_garbled_assist_fails(tmp_path, old, new, message):
    assert old in ASSIST
    path = tmp_path / "x.assist.toml"
    path.write_text(ASSIST.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        assist.read_assist(path)


def test_a_missing_assist_fails(tmp_path):
    with pytest.raises(ValueError, match="no read assist file"):
        assist.read_assist(tmp_path / "none.assist.toml")


# READ SWING THROUGH THE GENERATOR

@pytest.fixture(scope="module")
def cell():
    from jambit.cells import bit as bits
    from jambit.study import sizing
    sizes, flavours = sizing.read_sized(sizing.sized_path(DESCRIPTION), DESCRIPTION)
    return bits.bit_cell(DESCRIPTION, sizes, flavours)


CASE = ("tt", None, 1.80, 25.0, 7, 0.52)


def test_the_swing_deck_takes_vwl_from_the_generator(cell):
    job = assist.swing_job(cell, DESCRIPTION, assist.level.Generator(), CASE)
    lines = job.netlist.splitlines()
    assert not any(line.startswith("vvwl ") for line in lines)
    assert sum(line.startswith("xgen ") for line in lines) == 1
    assert sum(line.startswith("xidle") for line in lines) == 15
    assert job.passives is None and job.corner == "tt"


def test_the_swing_through_the_generator_against_a_source_at_its_level(cell):
    from jambit.core import ngspice
    from jambit.study import driver, verify
    generator = assist.level.Generator()
    dv = assist.level.levels(generator, "tt", None, 25.0, vdds=(1.80,), codes=(7,))[(1.80, 7)]
    held = ngspice.run(driver.swing_job(cell, DESCRIPTION, "tt", 1.80, 25.0, dv["dv_v"], 0.52))
    found = ngspice.run(assist.swing_job(cell, DESCRIPTION, generator, CASE))
    held = verify.swing_figures(held.vectors["tran.txt"], 1.80, 0.52, 5.0)
    found = verify.swing_figures(found.vectors["tran.txt"], 1.80, 0.52, 5.0)
    # the droop as the row rises only delays the word line, so read 1 may lose a little
    assert found["swing0_mv"] == pytest.approx(held["swing0_mv"], rel=0.02)
    assert 0.9 * held["swing1_mv"] <= found["swing1_mv"] <= 1.01 * held["swing1_mv"]


def test_width_codes_of_equal_windows_go_to_the_lower_code():
    grid = grid_of({0.0: (0.40, 0.70), 0.1: (0.35, 0.75)})
    # codes 2 and 3 sit at the same level, below the target
    levels = levels_of({3: 0.1, 2: 0.1, 0: 0.0})
    assert assist.width_code(levels, grid, DIE, 0.5) == 2
    assert assist.width_code(levels, grid, DIE, 0.2) == 2
