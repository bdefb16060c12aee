import numpy
import pytest

from jambit.benches import bench, calibration, disturb
from jambit.benches.disturb import DisturbError, Edge, Leg, Window
from jambit.core import ngspice
from jambit.study import trim_view
from jambit.study.trim_rule import Choice

from fake_session import FakeSession

VDD = 1.8
NODES = [(f"xdut.xxcolumn_xx{row}_q", f"xdut.xxcolumn_xx{row}_qb") for row in range(16)]


def taps(first=0.45, step=0.009):
    return [first + step * code for code in range(16)]


# LEGS, BRACKETS AND EDGES

def table(levels, qb):
    found = {"v-sweep": numpy.arange(len(levels), dtype=float), "v(level)": numpy.array(levels)}
    for row, (_, node) in enumerate(NODES):
        found[f"v({node})"] = numpy.array(qb[row], dtype=float)
    return found


def stored_one_losses(levels, folds):
    """QB of each cell holding 1 while the clamp falls; lost below its fold."""
    return [[VDD if level < fold else 0.01 for level in levels] for fold in folds]


def test_leg_finds_the_first_loss_of_each_cell():
    levels = [1.0 - 0.02 * index for index in range(40)]
    folds = [0.37] * 16
    folds[5] = 0.41
    found = disturb.leg(table(levels, stored_one_losses(levels, folds)), NODES, VDD, 1)
    assert found.lost[5] == 30  # 0.40 V is the first level below 0.41 V
    assert found.lost[0] == 32


def test_bracket_is_two_steps_above_the_first_fold_to_it():
    levels = tuple(1.0 - 0.02 * index for index in range(40))
    lost = [32] * 16
    lost[7] = 30
    limits, failed = disturb.bracket(Leg(levels, tuple(lost)))
    assert limits == (pytest.approx(0.44), pytest.approx(0.40))
    assert failed == ()


def test_bracket_lists_cells_that_never_flip_as_write_failures():
    levels = tuple(1.0 - 0.02 * index for index in range(40))
    lost = [32] * 16
    lost[3] = None
    limits, failed = disturb.bracket(Leg(levels, tuple(lost)))
    assert failed == (3,)
    assert limits is not None
    none, every = disturb.bracket(Leg(levels, (None,) * 16))
    assert none is None and every == tuple(range(16))


def test_bracket_refuses_a_cell_lost_at_the_start_and_a_short_leg():
    levels = tuple(1.0 - 0.02 * index for index in range(40))
    with pytest.raises(DisturbError, match="start of a coarse leg"):
        disturb.bracket(Leg(levels, (0,) + (10,) * 15))
    with pytest.raises(DisturbError, match="too few points"):
        disturb.bracket(Leg(levels[:2], (1,) * 16))
    with pytest.raises(DisturbError, match="wrong number of cells"):
        disturb.bracket(Leg(levels, (10,) * 15))


def test_edge_is_half_a_step_beyond_the_last_level_that_held():
    levels = tuple(0.44 - 0.001 * index for index in range(41))
    lost = [40] * 16
    lost[9] = 25  # lost at 0.415 V, held at 0.416 V
    found = disturb.edge(Leg(levels, tuple(lost)), ())
    assert found.level == pytest.approx(0.4155)
    assert found.row == 9


def test_edge_ignores_rows_whose_write_failed():
    levels = tuple(0.44 - 0.001 * index for index in range(41))
    lost = [30] * 16
    lost[2] = 5
    assert disturb.edge(Leg(levels, tuple(lost)), (2,)).row != 2


def test_edge_refuses_a_sweep_with_no_loss_or_a_loss_at_its_start():
    levels = tuple(0.44 - 0.001 * index for index in range(41))
    with pytest.raises(DisturbError, match="no cell lost"):
        disturb.edge(Leg(levels, (None,) * 16), ())
    with pytest.raises(DisturbError, match="start of the fine sweep"):
        disturb.edge(Leg(levels, (0,) + (20,) * 15), ())


def test_triangle_legs_split_at_the_peak():
    up = [0.02 * index for index in range(91)]
    levels = up + up[-2::-1]
    qb = [[VDD if index < 35 or index > 160 else 0.0 for index in range(len(levels))]
          for _ in range(16)]
    rising, falling = disturb.coarse_legs(table(levels, qb), NODES, VDD)
    assert rising.lost == (35,) * 16
    assert falling.lost == (71,) * 16  # index 161 counted from the peak at 90
    with pytest.raises(DisturbError, match="triangle sweep of 4 points"):
        disturb.coarse_legs(table([0, 1, 2, 3], [[0] * 4] * 16), NODES, VDD)


def test_write_failures_are_named_never_a_wide_window():
    window = Window(Edge(0.35, 0, (4,)), Edge(None, None, (4, 6)))
    lines = window.write_failures
    assert lines == ["write 1 fails in row 4: its stored 0 is kept with BL at VDD",
                     "write 1 fails in row 6: its stored 0 is kept with BL at VDD"]
    trimmed = disturb.procedure_result(window, taps())
    assert trimmed.choice is None


def test_procedure_refuses_an_edge_with_no_fold_and_no_failure():
    with pytest.raises(DisturbError, match="no fold"):
        disturb.procedure_result(Window(Edge(0.35, 0), Edge(None, None)), taps())


def test_procedure_reports_a_closed_window_as_a_disturb_error():
    with pytest.raises(DisturbError, match="no read window"):
        disturb.procedure_result(Window(Edge(0.60, 0), Edge(0.50, 0)), taps())


# FIGURES

def test_figures_by_hand():
    # window 0.33 to 0.59, centre 0.46; VPC 0.4698 under zeros, 0.4700 under ones
    window = Window(Edge(0.33, 0), Edge(0.59, 0))
    found = disturb.figures(window, {0: 0.4698, 1: 0.4700})
    assert found.margin == pytest.approx(0.12)  # 0.59 - 0.47
    assert found.offset == pytest.approx(0.010)
    assert found.load == "all ones"


def test_figures_take_the_worse_load_in_both_orders():
    window = Window(Edge(0.33, 0), Edge(0.59, 0))
    low_first = disturb.figures(window, {0: 0.44, 1: 0.47})
    high_first = disturb.figures(window, {0: 0.47, 1: 0.44})
    assert low_first.margin == high_first.margin == pytest.approx(0.11)
    assert low_first.offset == high_first.offset == pytest.approx(0.02)
    assert low_first.load == "all zeros" and high_first.load == "all ones"


def test_held_refuses_a_cell_between_its_states():
    found = {"v-sweep": numpy.arange(3.0)}
    for q, qb in NODES:
        found[f"v({q})"] = numpy.array([0.0, 0.0, 0.0])
        found[f"v({qb})"] = numpy.array([VDD, VDD, VDD])
    disturb.held(found, NODES, VDD, 0, (1, 2))
    found[f"v({NODES[3][0]})"] = numpy.array([0.0, 0.67, 0.0])
    found[f"v({NODES[3][1]})"] = numpy.array([VDD, 1.26, VDD])
    with pytest.raises(DisturbError, match="row 3 does not hold its 0"):
        disturb.held(found, NODES, VDD, 0, (1, 2))
    with pytest.raises(DisturbError, match="row 0 does not hold its 1"):
        disturb.held(found, NODES, VDD, 1, (2,))


# NETLISTS AND INPUTS

def test_storage_nodes_of_the_extracted_and_the_schematic_slice():
    flat = "\n".join(f"X{row} xxcolumn_xx{row}_q xxcolumn_xx{row}_qb VSS VSS nfet"
                     for row in range(16))
    assert disturb.storage_nodes(flat)[15] == ("xdut.xxcolumn_xx15_q", "xdut.xxcolumn_xx15_qb")
    schematic = "\n".join([".subckt sram5t_cell BL WL VDD VSS", "XN1 Q QB VSS VSS nfet",
                           ".ends sram5t_cell", ".subckt sram5t_column BL",
                           *(f"XX{row} BL WL{row} VDD VSS sram5t_cell" for row in range(16)),
                           ".ends sram5t_column", ".subckt sram5t_slice BL",
                           "XXCOLUMN BL PRE VPC VDD VSS sram5t_column", ".ends sram5t_slice"])
    assert disturb.storage_nodes(schematic)[2] == ("xdut.xxcolumn.xx2.q", "xdut.xxcolumn.xx2.qb")


def test_storage_nodes_refuse_a_column_short_of_a_cell():
    flat = "\n".join(f"X{row} xxcolumn_xx{row}_q xxcolumn_xx{row}_qb VSS VSS nfet"
                     for row in range(15))
    with pytest.raises(DisturbError, match="neither"):
        disturb.storage_nodes(flat)


def test_a_failed_or_garbled_ngspice_run_fails_the_bench(tmp_path, monkeypatch):
    die = disturb.Die("* header", "* netlist", tuple(NODES), tmp_path)

    def garbled(commands, names):
        raise ngspice.SimulationError("vpc3: garbled value 'nan('")

    monkeypatch.setattr(FakeSession, "answer", staticmethod(garbled))
    monkeypatch.setattr(ngspice, "Session", FakeSession)
    with pytest.raises(DisturbError, match="garbled"):
        disturb.windows_and_taps(die, [disturb.TEST], disturb.TEST)


def test_ngspice_that_reads_no_circuit_fails_the_bench(tmp_path):
    die = disturb.Die("* header", "* no slice here", tuple(NODES), tmp_path)
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        disturb.windows_and_taps(die, [disturb.TEST], disturb.TEST)


def test_a_second_session_that_reads_another_die_fails(tmp_path, monkeypatch):
    die = disturb.Die("* header", "* netlist", tuple(NODES), tmp_path)
    columns = {}
    for q, qb in NODES:
        columns[f"v({q})"] = numpy.array([0.0] * (3 * disturb.RAMP_STEPS + 1))
        columns[f"v({qb})"] = numpy.array([VDD] * (3 * disturb.RAMP_STEPS + 1))
    ones = {key: (VDD - value) for key, value in columns.items()}

    def answer(commands, names):
        values = {"column0_8": 2e-9, "column1_8": 0.4e-9, "loaded0_8": 0.5219,
                  "loaded1_8": 0.5220, "again": 0.52201}
        return values, {"hold0": columns, "precharged0": columns, "hold1": ones,
                        "precharged1": ones}

    monkeypatch.setattr(FakeSession, "answer", staticmethod(answer))
    monkeypatch.setattr(ngspice, "Session", FakeSession)
    with pytest.raises(DisturbError, match="did not simulate the same die"):
        disturb.loaded_vpc(die, disturb.Point(1.8, 25), 8, (disturb.TEST, 0.522))
    loaded, drawn = disturb.loaded_vpc(die, disturb.Point(1.8, 25), 8, (disturb.TEST, 0.5220099))
    assert loaded == {0: 0.5219, 1: 0.5220}
    assert drawn[0] == 2e-9


# CALIBRATION VIEW

def trimmed(code=8, low=0.3645, high=0.6735, reached=True):
    window = Window(Edge(low, 0), Edge(high, 0))
    vpc = taps(0.450, 0.009)
    choice = Choice(code, vpc[code], min(vpc[code] - low, high - vpc[code]),
                    vpc[code] - (low + high) / 2, reached)
    return disturb.Trimmed(window, tuple(vpc), choice)


def test_view_round_trip_and_check(tmp_path):
    path = tmp_path / "trim.toml"
    path.write_text(calibration.view([("tt", trimmed()), ("sf", trimmed(6, 0.3905, 0.6255))],
                                     "slice.spice"))
    tables = calibration.read_view(path)
    assert [table["code"] for table in tables] == [8, 6]
    assert tables[0]["vpc_mv"] == 522.0
    assert tables[0]["margin_low_mv"] == 157.5
    assert calibration.check(path) == []


def test_check_names_a_corner_out_of_the_window_and_a_write_failure(tmp_path):
    failed = disturb.Trimmed(Window(Edge(0.35, 0), Edge(None, None, (4,))), tuple(taps()), None)
    path = tmp_path / "trim.toml"
    path.write_text(calibration.view([("tt", trimmed()), ("ss", trimmed(0, 0.3, 0.48, False)),
                                      ("ff", failed)], "slice.spice"))
    problems = calibration.check(path)
    assert len(problems) == 2
    assert problems[0].startswith("ss: no code reaches the window")
    assert "write 1 fails in row 4" in problems[1]
    assert calibration.main(["--check", str(path)]) == 1


def test_check_fails_on_a_missing_or_garbled_view(tmp_path):
    with pytest.raises(calibration.CalibrationError):
        calibration.check(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \"tt\"\ncode = 8\nv_lo_mv = 364.5\n")
    with pytest.raises(calibration.CalibrationError, match="has no v_hi_mv"):
        calibration.check(garbled)
    garbled.write_text("[[corner]\n")
    assert calibration.main(["--check", str(garbled)]) == 1


def test_corners_come_from_the_specification(tmp_path):
    found = calibration.corners()
    assert ("ss", "ss", "high") in found and ("tt", "tt", None) in found
    odd = tmp_path / "limits.toml"
    odd.write_text('[[corner]]\nname = "x"\nprocess = "ss"\nres = "high"\ncap = "low"\n')
    with pytest.raises(calibration.CalibrationError, match="differ"):
        calibration.corners(odd)


def test_committed_view_has_every_corner_and_the_tt_tap_by_hand():
    from jambit.study import precharge
    view = calibration.ROOT / "calibration" / "sram5t_tile_trim.toml"
    tables = {table["name"]: table for table in calibration.read_view(view)}
    assert sorted(tables) == sorted(name for name, _, _ in calibration.corners())
    from jambit.study import source_trim
    drawn = calibration.ROOT / "designs" / "sram5t.source.trim.toml"
    trim = precharge.read_trim(drawn, view)
    assert trim.codes == {name: table["code"] for name, table in tables.items()}
    _, _, share = source_trim.read_source_trim(drawn, trim.codes)
    tt = tables["tt"]
    # typical resistors divide exactly below the section, which takes its share of VDD: VPC is
    # (first + code) / units of VDD x (1 - share). The share was sized on the fitted section,
    # which reads it 3.6 % low against the extracted slice here, about 3 mV of VPC.
    by_hand = 1000 * (trim.first + trim.codes["tt"]) / trim.units * disturb.TEST_VDD * (1 - share)
    assert tt["vpc_mv"] == pytest.approx(by_hand, abs=5.0)
    assert tt["offset_mv"] == pytest.approx(tt["vpc_mv"] - (tt["v_lo_mv"] + tt["v_hi_mv"]) / 2,
                                            abs=0.1)


def test_a_write_failure_prints_a_zero_margin_and_no_offset(tmp_path, monkeypatch):
    die = disturb.Die("* header", "* netlist", tuple(NODES), tmp_path)
    good = Window(Edge(0.3645, 0), Edge(0.6735, 0))
    failed = Window(Edge(0.33, 0), Edge(None, None, (4,)))

    def windows(die, points, taps_at, session=None):
        return [good, failed], taps()

    monkeypatch.setattr(disturb, "windows_and_taps", windows)
    lines, trimmed, result = disturb._bench(die, disturb.Point(1.62, -40), None)
    assert result is None and trimmed.choice.code == 8  # 522 mV against a centre of 519 mV
    assert "disturb: write 1 fails in row 4: its stored 0 is kept with BL at VDD" in lines
    assert "margin_mv = 0" in lines
    assert not any(line.startswith("vpc_offset_mv") for line in lines)

    def failing_test(die, points, taps_at, session=None):
        return [failed, good], taps()

    monkeypatch.setattr(disturb, "windows_and_taps", failing_test)
    lines, trimmed, result = disturb._bench(die, disturb.Point(1.62, -40), None)
    assert trimmed.choice is None
    assert "disturb: the die fails its trim test, so no code is chosen" in lines


def test_a_nominal_die_at_its_calibrated_code_skips_the_procedure(tmp_path, monkeypatch):
    die = disturb.Die("* header", "* netlist", tuple(NODES), tmp_path)
    point = disturb.Point(1.62, -40)
    good = Window(Edge(0.3645, 0), Edge(0.6735, 0))

    def windows(die, points, taps_at, session=None):
        assert points == [point] and taps_at is None
        return [good], None

    def loaded(die, at, code, again=None, session=None):
        assert code == 8
        return {0: 0.5200, 1: 0.5210}, {0: 2e-9, 1: 0.4e-9}

    monkeypatch.setattr(disturb, "windows_and_taps", windows)
    monkeypatch.setattr(disturb, "loaded_vpc", loaded)
    lines, trimmed, result = disturb._bench(die, point, None, 8)
    assert trimmed is None and lines[0] == "disturb: code 8 from the calibration view"
    # 521.0 mV under ones leaves 152.5 mV to V_hi, less than 520.0 mV under zeros leaves; the
    # centre is 519.0 mV
    assert "margin_mv = 152.50" in lines and "vpc_offset_mv = 2.00" in lines
    assert "code = 8" in lines


def test_calibrated_code_of_a_corner_and_of_a_die_that_failed_its_test(tmp_path):
    assert disturb.calibrated("tt", "disturb") == (trim_view.code_of("tt"), [])
    view = tmp_path / "trim.toml"
    failed = disturb.Trimmed(Window(Edge(0.35, 0), Edge(None, None, (4,))), tuple(taps()), None)
    view.write_text(calibration.view([("tt", failed)], "slice.spice"))
    code, lines = disturb.calibrated("tt", "hold", view)
    assert code is None
    assert lines[0] == ("hold: write 1 fails in row 4: its stored 0 is kept with BL at VDD at "
                        "the test condition (calibration view)")
    with pytest.raises(bench.BenchError, match="no corner 'nokit'"):
        disturb.calibrated("nokit", "disturb", view)
