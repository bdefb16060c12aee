from pathlib import Path

import pytest

from gds_cases import write_gds
from jambit import cli
from jambit.views import wells

ROOT = Path(__file__).resolve().parents[1]


def _n_tap(box):
    return [("tap", box), ("nsdm", box)]


def _p_tap(box):
    return [("tap", box), ("psdm", box)]


def _body(box):
    return [("poly", box), ("rpm", box), ("polyres", box)]


def _ring(outer, width, gap=0):
    """Four p-tap sides; a gap splits the right side at mid height."""
    left, bottom, right, top = outer
    middle = (bottom + top) // 2
    sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
             (left, bottom, left + width, top)]
    if gap:
        sides += [(right - width, bottom, right, middle), (right - width, middle + gap, right, top)]
    else:
        sides.append((right - width, bottom, right, top))
    return [("tap", side) for side in sides] + [("psdm", outer)]


# TAP REACH
# (x, y) of the far corner from the tap's corner at the origin, in nm
FAR_CORNERS = {
    "axis, 14.985 um": ((14985, 0), True),
    "axis, 15.005 um": ((15005, 0), False),
    "diagonal, 14.984 um": ((10595, 10595), True),
    "diagonal, 15.005 um": ((10610, 10610), False),
    "slant 2:1, 14.982 um": ((13400, 6700), True),
    "slant 2:1, 15.004 um": ((13420, 6710), False),
}


def _near_corner(location, x, y):
    """Within 20 nm left of the far corner, and at most 1 um below it (the axis cases)."""
    found_x, found_y = location
    return x / 1000 - 0.02 <= found_x <= x / 1000 and y / 1000 - 1 <= found_y <= y / 1000


@pytest.mark.parametrize("case", FAR_CORNERS)
def test_well_reach(tmp_path, case):
    (x, y), inside = FAR_CORNERS[case]
    shapes = [("nwell", (-1000, -1000, x, y))] + _n_tap((-1000, -1000, 0, 0))
    report = wells.check(write_gds(tmp_path, shapes))

    assert (report.wells, report.n_taps) == (1, 1)
    assert report.passed == inside
    if not inside:
        assert [finding.kind for finding in report.findings] == ["well"]
        assert _near_corner(report.findings[0].location, x, y)


@pytest.mark.parametrize("case", FAR_CORNERS)
def test_substrate_reach(tmp_path, case):
    (x, y), inside = FAR_CORNERS[case]
    shapes = [("diff", (x - 2000, y - 1000, x, y))] + _p_tap((-1000, -1000, 0, 0))
    report = wells.check(write_gds(tmp_path, shapes))

    assert (report.wells, report.diffusions, report.p_taps) == (0, 1, 1)
    assert report.passed == inside
    if not inside:
        assert [finding.kind for finding in report.findings] == ["diffusion"]
        assert _near_corner(report.findings[0].location, x, y)


def test_hole_of_a_tap_ring_is_not_reached(tmp_path):
    # the diffusion is 23 um from the ring's inside edge
    shapes = _ring((0, 0, 50000, 50000), 1000) + [("diff", (24000, 24000, 26000, 26000))]
    report = wells.check(write_gds(tmp_path, shapes))
    assert [finding.kind for finding in report.findings] == ["diffusion"]


def test_diffusion_inside_a_well_needs_no_p_tap(tmp_path):
    shapes = [("nwell", (0, 0, 10000, 10000)), ("diff", (2000, 2000, 4000, 4000))]
    shapes += _n_tap((6000, 6000, 7000, 7000))
    report = wells.check(write_gds(tmp_path, shapes))
    assert report.passed and report.diffusions == 0


@pytest.mark.parametrize("implant", ["psdm", None])
def test_tap_without_n_implant_is_no_n_tap(tmp_path, implant):
    shapes = [("nwell", (0, 0, 10000, 10000)), ("tap", (1000, 1000, 2000, 2000))]
    if implant:
        shapes.append((implant, (1000, 1000, 2000, 2000)))
    report = wells.check(write_gds(tmp_path, shapes))
    assert report.n_taps == 0
    assert [finding.message for finding in report.findings] == [
        "n-well of 10.000 x 10.000 um has no n-tap"]


# TWO WELLS
# The left well's tap is 10 um from the right well, which has no tap or only a far one.
WIDTH = 40000
LEFT_WELL = [("nwell", (0, 0, 10000, 10000))] + _n_tap((8000, 4000, 9000, 5000))
RIGHT_WELLS = {
    "no tap": [("nwell", (19000, 0, WIDTH, 2000))],
    "far tap": [("nwell", (19000, 0, WIDTH, 2000))] + _n_tap((39000, 0, WIDTH, 1000)),
}


def _mirror(shapes):
    return [(layer, (WIDTH - right, bottom, WIDTH - left, top))
            for layer, (left, bottom, right, top) in reversed(shapes)]


@pytest.mark.parametrize("mirrored", [False, True], ids=["tapped first", "untapped first"])
@pytest.mark.parametrize("right", RIGHT_WELLS)
def test_tap_of_another_well_does_not_count(tmp_path, right, mirrored):
    shapes = LEFT_WELL + RIGHT_WELLS[right]
    if mirrored:
        shapes = _mirror(shapes)
    report = wells.check(write_gds(tmp_path, shapes))

    assert report.wells == 2
    assert [finding.kind for finding in report.findings] == ["well"]
    x, y = report.findings[0].location
    left, right = (0, 21) if mirrored else (19, 40)
    assert left <= x <= right and 0 <= y <= 2


# GUARD RING
BODY = _body((5000, 8000, 15000, 12000))


def test_closed_ring_passes(tmp_path):
    report = wells.check(write_gds(tmp_path, _ring((0, 0, 20000, 20000), 1000) + BODY))
    assert report.passed
    assert (report.bodies, report.rings, report.p_taps) == (1, 1, 1)


def test_ring_with_one_grid_gap_fails(tmp_path):
    report = wells.check(write_gds(tmp_path, _ring((0, 0, 20000, 20000), 1000, gap=5) + BODY))
    assert (report.bodies, report.rings) == (1, 0)
    assert [finding.kind for finding in report.findings] == ["ring"]
    assert report.findings[0].location == (10.0, 10.0)


def test_body_without_ring_fails(tmp_path):
    report = wells.check(write_gds(tmp_path, BODY + _p_tap((0, 0, 1000, 1000))))
    assert [finding.kind for finding in report.findings] == ["ring"]


def test_ring_cut_by_a_well_fails(tmp_path):
    shapes = _ring((0, 0, 20000, 20000), 1000) + BODY + [("nwell", (18500, 9000, 25000, 11000))]
    shapes += _n_tap((22000, 9500, 23000, 10500))
    report = wells.check(write_gds(tmp_path, shapes))
    assert [finding.kind for finding in report.findings] == ["ring"]


def test_empty_parts_pass_with_their_counts(tmp_path):
    report = wells.check(write_gds(tmp_path, [("poly", (0, 0, 150, 1000))], name="poly_only"))
    assert report.passed
    assert report.summary() == ("poly_only: 0 n-wells, 0 n-taps, 0 substrate diffusions, 0 p-taps, "
                                "0 resistor bodies, 0 closed p-tap rings, passed")


# COMMAND LINE

def test_command_line(tmp_path, capsys):
    good = write_gds(tmp_path, _ring((0, 0, 20000, 20000), 1000) + BODY, name="good")
    bad = write_gds(tmp_path, BODY + _p_tap((0, 0, 1000, 1000)), name="bad")

    assert wells.main([str(good)]) == 0
    assert capsys.readouterr().out.endswith("1 closed p-tap ring, passed\n")
    assert wells.main([str(good), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].startswith("bad: ") and lines[1].endswith("1 finding")
    assert lines[2] == ("  ring at (10.000, 10.000) um: "
                        "resistor body of 10.000 x 4.000 um is not inside a closed p-tap ring")
    assert wells.main([str(good), str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().err
    with pytest.raises(SystemExit) as usage:
        wells.main([])
    assert usage.value.code == 2


# BUILT CELL

def test_built_bit_cell_passes(tmp_path):
    cli.build(ROOT / "designs" / "sram5t.toml", tmp_path)
    report = wells.check(tmp_path / "gds" / "sram5t_cell.gds")
    assert report.cell == "sram5t_cell"
    assert report.passed, report.findings
    assert (report.wells, report.bodies) == (1, 0)
    assert report.n_taps >= 1 and report.p_taps >= 1
