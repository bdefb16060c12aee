import math
from pathlib import Path

import numpy
import pytest

from jambit.core import description, kit
from jambit.study import sizing, verify

CASES = Path(__file__).parent / "cases" / "sizing"
DESIGN = Path(__file__).parents[1] / "designs" / "sram5t.toml"


# POINTS AND FLAVOURS

def test_study_points_cover_every_corner_supply_and_temperature_extreme(cell_description):
    points = sizing.study_points(cell_description)
    assert len(points) == 30
    assert {p.temp for p in points} == {-40.0, 125.0}
    assert {p.corner for p in points} == {"tt", "ss", "ff", "sf", "fs"}
    writes = sizing.write_points(cell_description)
    assert len(writes) == 10 and {p.vdd for p in writes} == {1.62}


def test_every_flavour_assignment_is_searched(cell_description):
    found = sizing.combinations(cell_description)
    assert len(found) == 2 * 3 * 2 * 3 * 2
    assert len({sizing.combination_label(f) for f in found}) == len(found)


def test_long_channel_pfet_starts_its_length_higher(cell_description):
    for flavour, least in (("low", 0.35), ("high", 0.15)):
        box = sizing.space(cell_description, {"P1": flavour})
        lengths = dict(((name, which), values) for name, which, values in box.axes)[("P1", "l")]
        assert lengths[0] == pytest.approx(least)
        kit.check_size(kit.model_for("pfet", flavour), 0.42, float(lengths[0]), "case")


# BUDGET

def test_window_budget_holds_every_term(cell_description):
    study = cell_description.study
    terms = sizing.window_budget_mv(study, 10.0, 12.0)
    assert set(terms) == {"read margin", "quantisation", "tracking", "extraction", "mismatch"}
    assert terms["read margin"] == study.read_margin_mv == 100
    assert terms["quantisation"] == study.quantisation_mv
    assert terms["tracking"] == study.tracking_mv
    assert terms["extraction"] == study.extraction_mv
    assert terms["mismatch"] == pytest.approx(study.mismatch_sigmas * 12.0)


def test_source_offset_takes_the_place_of_quantisation_and_tracking(cell_description):
    study = cell_description.study
    terms = sizing.window_budget_mv(study, 10.0, 12.0, offset=19.3)
    assert set(terms) == {"read margin", "source offset", "extraction", "mismatch"}
    assert terms["source offset"] == 19.3
    assert sum(terms.values()) == pytest.approx(100 + 19.3 + study.extraction_mv + 3.2 * 12.0)


def _source_file(tmp_path, edit=None):
    points = sizing.study_points(description.load(DESIGN))
    lines = ["[offset_mv]"] + [f'"{p.corner} {p.vdd:.2f} {p.temp:g}" = 12.5' for p in points]
    text = "\n".join(lines) + "\n"
    if edit:
        text = text.replace(*edit)
    path = tmp_path / "case.source.toml"
    path.write_text(text)
    return path


def test_source_offsets_by_point(cell_description, tmp_path):
    found = sizing.read_offsets(_source_file(tmp_path, ('"fs 1.98 125" = 12.5', '"fs 1.98 125" = 19.3')),
                                cell_description)
    assert len(found) == 30
    assert found[sizing.Point("fs", 1.98, 125.0)] == 19.3
    assert found[sizing.Point("tt", 1.62, -40.0)] == 12.5


@pytest.mark.parametrize("edit, message", [
    (('"fs 1.98 125" = 12.5', ""), "fs 1.98 125"),
    (('"fs 1.98 125" = 12.5', '"fs 1.98 125" = "12.5"'), "fs 1.98 125"),
    (('"fs 1.98 125" = 12.5', '"fs 1.98 125" = -0.1'), "fs 1.98 125"),
    (("[offset_mv]", "[offsets]"), "no \\[offset_mv\\] table"),
    (("[offset_mv]", "[offset_mv"), "not valid TOML"),
])
def test_bad_source_offsets_are_refused(cell_description, tmp_path, edit, message):
    with pytest.raises(ValueError, match=message):
        sizing.read_offsets(_source_file(tmp_path, edit), cell_description)


def test_missing_source_file_is_refused(cell_description, tmp_path):
    with pytest.raises(ValueError, match="no such source file"):
        sizing.read_offsets(tmp_path / "absent.source.toml", cell_description)


def test_mismatch_term_takes_the_worse_edge_in_either_order(cell_description):
    study = cell_description.study
    for low, high in ((10.0, 12.0), (12.0, 10.0)):
        assert sizing.window_budget_mv(study, low, high)["mismatch"] == pytest.approx(3.2 * 12.0)


def _found(half, sigma=10.0, **more):
    found = {"v_lo_mv": 600.0 - half, "v_hi_mv": 600.0 + half, "half_window_mv": half,
             "sigma_v_lo_mv": sigma, "sigma_v_hi_mv": sigma}
    found.update(more)
    return found


@pytest.mark.parametrize("step, met", [(-0.1, False), (0.1, True)])
def test_window_slack_just_either_side_of_the_budget(cell_description, step, met):
    study = cell_description.study
    total = sum(sizing.window_budget_mv(study, 10.0, 10.0).values())
    slacks = dict(sizing.point_slacks(study, _found(total + step), write=False))
    assert (slacks["window"] >= 0) == met


@pytest.mark.parametrize("value, wanted", [(math.nan, sizing.OPEN_EDGE_MV),
                                           (-math.inf, sizing.OPEN_EDGE_MV),
                                           (math.inf, -sizing.OPEN_EDGE_MV), (12.5, 12.5)])
def test_undefined_slack_is_a_miss(value, wanted):
    assert float(sizing.finite_slack(value)) == wanted


def test_open_window_edge_is_a_miss(cell_description):
    found = _found(300.0)
    found["v_hi_mv"] = math.inf
    slacks = dict(sizing.point_slacks(cell_description.study, found, write=False))
    assert slacks["window"] == sizing.OPEN_EDGE_MV


@pytest.mark.parametrize("write1_ns, met", [(1.99, True), (2.01, False), (math.inf, False)])
def test_write_time_slack_just_either_side_of_its_bound(cell_description, write1_ns, met):
    found = _found(300.0, write1_overdrive_mv=300.0, write0_margin_mv=300.0,
                   sigma_write1_overdrive_mv=5.0, sigma_write0_margin_mv=5.0,
                   write1_ns=write1_ns, write0_ns=1.0)
    slacks = dict(sizing.point_slacks(cell_description.study, found, write=True))
    assert (slacks["write1_ns"] >= 0) == met


@pytest.mark.parametrize("overdrive, met", [(60 + 3.2 * 5.0 - 0.1, False), (60 + 3.2 * 5.0 + 0.1, True)])
def test_write_overdrive_covers_its_mismatch_term(cell_description, overdrive, met):
    found = _found(300.0, write1_overdrive_mv=overdrive, write0_margin_mv=300.0,
                   sigma_write1_overdrive_mv=5.0, sigma_write0_margin_mv=5.0, write1_ns=1.0, write0_ns=1.0)
    slacks = dict(sizing.point_slacks(cell_description.study, found, write=True))
    assert (slacks["write1_overdrive"] >= 0) == met


# SCORE AND CHOICE

def test_a_missed_write_ranks_below_every_met_write_in_either_order():
    mask = numpy.array([False, True])
    narrow_but_writes = numpy.array([-80.0, 5.0])
    wide_but_fails = numpy.array([200.0, -0.5])
    for rows in ((narrow_but_writes, wide_but_fails), (wide_but_fails, narrow_but_writes)):
        scores = sizing.score(numpy.array(rows), mask)
        good = 0 if rows[0] is narrow_but_writes else 1
        assert scores[good] > scores[1 - good]


def test_choose_takes_the_better_score_in_either_order():
    better = (numpy.array([150.0, 120.0, 130.0]), 3.0)
    worse = (numpy.array([150.0, 90.0, 300.0]), 1.0)
    assert sizing.choose({(0,): better, (1,): worse}) == (0,)
    assert sizing.choose({(0,): worse, (1,): better}) == (1,)


def test_choose_takes_the_smaller_area_among_ties_in_either_order():
    large = (numpy.array([120.0, 120.0, 120.0]), 3.0)
    small = (numpy.array([120.4, 119.6, 125.0]), 2.0)
    assert sizing.choose({(0,): large, (1,): small}) == (1,)
    assert sizing.choose({(0,): small, (1,): large}) == (0,)


def test_soft_minimum_lies_at_or_below_the_minimum_in_either_order():
    for values in ([10.0, 40.0], [40.0, 10.0]):
        soft = sizing.soft_minimum(numpy.array(values), sizing.SOFTNESS_MV)
        assert 10.0 - sizing.SOFTNESS_MV <= soft <= 10.0


def test_limit_picks_the_least_slack_in_either_order():
    point = sizing.Point("tt", 1.62, -40.0)
    rows = [(point, "window", 12.0), (point, "hold_snm", 3.0), (point, "write1_ns", 40.0),
            (point, "write0_ns", 20.0)]
    for order in (rows, rows[::-1]):
        soft, hard = sizing.limit(order)
        assert soft[1:] == ("hold_snm", 3.0)
        assert hard[1:] == ("write0_ns", 20.0)


# SIZED CELL FILE

def test_committed_sizes_are_in_range_on_grid_and_in_bins(cell_description, sized):
    step = cell_description.targets.grid_um
    for spec in cell_description.devices:
        w, l = sized.sizes[spec.name]
        flavour = sized.flavours[spec.name]
        assert flavour in spec.flavours
        low_l, high_l = spec.l_range_of(flavour)
        assert spec.w_range[0] <= w <= spec.w_range[1]
        assert low_l - 1e-9 <= l <= high_l + 1e-9
        for value, low in ((w, spec.w_range[0]), (l, low_l)):
            assert abs((value - low) / step - round((value - low) / step)) < 1e-6
        kit.check_size(kit.model_for(spec.type, flavour), w, l, spec.name)


def test_committed_sizes_name_their_generator(cell_description):
    first = sizing.sized_path(cell_description).read_text().splitlines()[0]
    assert first.startswith("# Generated by `python -m jambit.sizing designs/sram5t.toml --study")


@pytest.mark.parametrize("case, message", [
    ("absent", "no sized cell"),
    ("garbled", "not valid TOML"),
    ("no_flavours", "needs"),
    ("flavour_not_allowed", "not one of"),
    ("outside_bins", "no model bin"),
    ("short_size", "must be"),
])
def test_bad_sized_file_fails(cell_description, case, message):
    with pytest.raises((ValueError, description.DescriptionError), match=message):
        sizing.read_sized(CASES / f"{case}.sized.toml", cell_description)


# THE CHOSEN CELL AT EVERY POINT

@pytest.fixture(scope="module")
def evaluated(cell_description, sized):
    return sizing.evaluate(cell_description, sized.sizes, sized.flavours)


def test_every_write_slack_is_met_at_every_point(evaluated):
    _, found = evaluated
    missed = [(p.label, name, round(v, 1)) for p, name, v in found if name in sizing.HARD and v < 0]
    assert not missed


def test_write_1_at_fs_and_cold_meets_its_bound(cell_description, evaluated):
    table, _ = evaluated
    for point, figures in table.items():
        if "write1_ns" in figures and (point.corner == "fs" or point.temp < 0):
            assert figures["write1_ns"] <= cell_description.study.write_ns
            assert figures["write1_overdrive_mv"] > 0


WORD_LINE_NS = 3.0  # the write rows


@pytest.mark.parametrize("corner", ["fs", "ss"])
def test_both_writes_complete_at_cold_in_ngspice(cell_description, sized, corner):
    found = verify.simulate(cell_description, sized.sizes, sized.flavours, corner,
                            cell_description.study.write_vdd, -40.0, benches=("write",))
    assert found["write1_ns"] <= WORD_LINE_NS
    assert found["write0_ns"] <= WORD_LINE_NS


def test_screen_is_repeatable(cell_description):
    flavours = {"N1": "high", "P1": "low", "N2": "high", "P2": "high", "N3": "low"}
    first = sizing.screen(cell_description, flavours, sample=3)
    again = sizing.screen(cell_description, flavours, sample=3)
    assert first.sizes == again.sizes and first.score == again.score
