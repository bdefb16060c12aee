from pathlib import Path

import pytest

from gds_cases import write_gds
from jambit import cli
from jambit.views import implants

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("cell", "column", "trim", "slice", "tile")


def _enclosed(layer, implant, box, enclosure, side=None, short=None):
    """layer's box inside implant by enclosure nm, or by short nm on one side."""
    left, bottom, right, top = box
    reach = {name: enclosure for name in ("left", "bottom", "right", "top")}
    if side:
        reach[side] = short
    outer = (left - reach["left"], bottom - reach["bottom"], right + reach["right"],
             top + reach["top"])
    return [(layer, box), (implant, outer)]


# ENCLOSURE
RULES = {
    "nsd.5a": ("diff", "nsdm"),
    "psd.5a": ("diff", "psdm"),
    "nsd.5b": ("tap", "nsdm"),
    "psd.5b": ("tap", "psdm"),
}
BOX = (0, 0, 2000, 500)
# side -> middle of that edge of BOX in um
MIDDLES = {"left": (0.0, 0.25), "bottom": (1.0, 0.0), "right": (2.0, 0.25), "top": (1.0, 0.5)}


@pytest.mark.parametrize("rule", RULES)
def test_enclosure_at_the_limit_passes(tmp_path, rule):
    layer, implant = RULES[rule]
    report = implants.check(write_gds(tmp_path, _enclosed(layer, implant, BOX, 125)))
    assert report.passed, report.findings
    assert report.shapes[rule] == 1
    assert sum(report.shapes.values()) == 1


@pytest.mark.parametrize("side", MIDDLES)
@pytest.mark.parametrize("rule", RULES)
def test_enclosure_one_grid_short_fails(tmp_path, rule, side):
    layer, implant = RULES[rule]
    report = implants.check(write_gds(tmp_path, _enclosed(layer, implant, BOX, 125, side, 120)))
    assert report.findings == [implants.Finding(rule, MIDDLES[side], 0.12,
                                                2.0 if side in ("bottom", "top") else 0.5)]


def test_zero_enclosure_is_found(tmp_path):
    report = implants.check(write_gds(tmp_path, _enclosed("tap", "psdm", BOX, 125, "left", 0)))
    assert [(f.rule, f.enclosure) for f in report.findings] == [("psd.5b", 0.0)]


def _short_sides(folder, psdm):
    report = implants.check(write_gds(folder, [("diff", BOX), ("psdm", psdm)]))
    return sorted((finding.location, finding.enclosure) for finding in report.findings)


def test_each_short_side_keeps_its_own_figure(tmp_path):
    # two short sides, the shorter one first on the right and then on the left
    assert _short_sides(tmp_path, (-60, -125, 2030, 625)) == [((0.0, 0.25), 0.06),
                                                               ((2.0, 0.25), 0.03)]
    assert _short_sides(tmp_path, (-30, -125, 2060, 625)) == [((0.0, 0.25), 0.03),
                                                               ((2.0, 0.25), 0.06)]


def test_diffusion_that_runs_out_of_its_implant_fails(tmp_path):
    shapes = [("diff", BOX), ("psdm", (-125, -125, 1500, 625))]
    report = implants.check(write_gds(tmp_path, shapes))
    assert [(f.rule, f.location, f.enclosure) for f in report.findings] == [
        ("psd.5a", (1.5, 0.25), 0.0)]


def test_distant_implant_of_another_shape_does_not_count(tmp_path):
    # a second psdm island 1 um to the right leaves the diffusion's right edge at 0.1 um
    shapes = _enclosed("diff", "psdm", BOX, 125, "right", 100) + [("psdm", (3100, -125, 4000, 625))]
    report = implants.check(write_gds(tmp_path, shapes))
    assert [(f.location, f.enclosure) for f in report.findings] == [((2.0, 0.25), 0.1)]


# BUTTING EDGES
# an n-diffusion with a p-tap on its right, each implant ending on the shared edge
N_DIFF = (0, 0, 1000, 500)
NSDM = (-125, -125, 1000, 625)
PSDM = (1000, -125, 2125, 625)


def test_butting_edge_needs_no_enclosure(tmp_path):
    shapes = [("diff", N_DIFF), ("nsdm", NSDM), ("tap", (1000, 0, 2000, 500)), ("psdm", PSDM)]
    report = implants.check(write_gds(tmp_path, shapes))
    assert report.passed, report.findings
    assert (report.shapes["nsd.5a"], report.shapes["psd.5b"]) == (1, 1)


def test_tap_one_grid_away_is_not_butting(tmp_path):
    shapes = [("diff", N_DIFF), ("nsdm", NSDM), ("tap", (1005, 0, 2000, 500)), ("psdm", PSDM)]
    report = implants.check(write_gds(tmp_path, shapes))
    assert sorted((f.rule, f.location, f.enclosure) for f in report.findings) == [
        ("nsd.5a", (1.0, 0.25), 0.0), ("psd.5b", (1.005, 0.25), 0.005)]


def test_only_the_butting_part_of_an_edge_is_left_out(tmp_path):
    # the tap covers the lower 300 nm of the diffusion's right edge
    shapes = [("diff", N_DIFF), ("nsdm", NSDM), ("tap", (1000, 0, 2000, 300)), ("psdm", PSDM)]
    report = implants.check(write_gds(tmp_path, shapes))
    findings = [f for f in report.findings if f.rule == "nsd.5a"]
    assert [(f.location, f.length) for f in findings] == [((1.0, 0.4), 0.2)]


def test_p_diffusion_butting_an_n_tap_passes(tmp_path):
    shapes = [("diff", N_DIFF), ("psdm", (-125, -125, 1000, 625)), ("tap", (1000, 0, 2000, 500)),
              ("nsdm", (1000, -125, 2125, 625))]
    report = implants.check(write_gds(tmp_path, shapes))
    assert report.passed
    assert (report.shapes["psd.5a"], report.shapes["nsd.5b"]) == (1, 1)


# COMMAND LINE

def test_command_line(tmp_path, capsys):
    good = write_gds(tmp_path, _enclosed("tap", "psdm", BOX, 125), name="good")
    bad = write_gds(tmp_path, _enclosed("tap", "psdm", BOX, 125, "top", 0), name="bad")

    assert implants.main([str(good)]) == 0
    assert capsys.readouterr().out == (
        "good: shapes checked nsd.5a 0, psd.5a 0, nsd.5b 0, psd.5b 1, passed\n")
    assert implants.main([str(good), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].endswith(", 1 finding")
    assert lines[2] == ("  psd.5b at (1.000, 0.500) um: 2.000 um of edge enclosed by 0.000 um, "
                        "under 0.125 um")
    assert implants.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().err
    with pytest.raises(SystemExit) as usage:
        implants.main([])
    assert usage.value.code == 2


# BUILT CELLS

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    cli.build(ROOT / "designs" / "sram5t.toml", folder)
    return folder


@pytest.mark.parametrize("cell", CELLS)
def test_built_cells_pass(built, cell):
    report = implants.check(built / "gds" / f"sram5t_{cell}.gds")
    assert report.cell == f"sram5t_{cell}"
    assert report.passed, report.findings[:5]
    assert report.shapes["psd.5b"] >= 1 and report.shapes["nsd.5a"] >= 1
