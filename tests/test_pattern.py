from pathlib import Path

import numpy
import pytest

from jambit.benches import bench, calibration, disturb, pattern, read
from jambit.cells.column import ROWS
from jambit.cells.tile import COLUMNS
from jambit.study import trim_view

ROOT = Path(__file__).resolve().parents[1]
TILE = ROOT / "build" / "extracted" / "sram5t_tile.spice"
SLICE = ROOT / "build" / "extracted" / "sram5t_slice.spice"
VDD = 1.8
VPC = 0.5
POINT = disturb.Point(VDD, 25.0)
SAME_SWING = 0.15  # share of the slice's swing


# STEPS

def test_corner_words_are_written_read_and_swapped():
    found = pattern.steps()
    assert [(step.kind, step.row, step.word) for step in found[:8]] == [
        ("write", 0, 0xA5A5), ("write", 15, 0x5A5A), ("write", 1, 0xFFFF), ("write", 14, 0),
        ("read", 0, 0xA5A5), ("read", 15, 0x5A5A), ("read", 1, 0xFFFF), ("read", 14, 0)]
    assert [(step.kind, step.row, step.word) for step in found[8:]] == [
        ("write", 0, 0x5A5A), ("write", 15, 0xA5A5), ("write", 1, 0), ("write", 14, 0xFFFF),
        ("read", 0, 0x5A5A), ("read", 15, 0xA5A5), ("read", 1, 0), ("read", 14, 0xFFFF)]


def test_word_bits_go_to_their_columns():
    assert [pattern.bit(0xA5A5, column) for column in range(8)] == [1, 0, 1, 0, 0, 1, 0, 1]


def test_start_pattern_is_the_first_words_complement_over_a_checkerboard():
    start = pattern.background()
    assert len(start) == ROWS and all(len(row) == COLUMNS for row in start)
    assert start[0][:4] == (0, 1, 0, 1)
    assert start[1] == (0,) * COLUMNS and start[14] == (1,) * COLUMNS
    assert start[2][:3] == (0, 1, 0) and start[3][:3] == (1, 0, 1)
    final = pattern.expected(start, pattern.steps())[-1]
    assert final[0] == start[0] and final[15] == start[15]
    assert final[1] == start[1] and final[14] == start[14]


# TIMING

def test_protocol_times_of_every_slot():
    timing = pattern.Timing()
    plan = pattern.slots(pattern.steps(), timing)
    edge = timing.edge_ns
    assert plan[0].start == pytest.approx(max(pattern.PRECHARGE_NS, pattern.WAKE_NS))
    for slot, following in zip(plan, plan[1:]):
        assert following.start == slot.end
    for slot in plan:
        assert slot.rise - (slot.start + edge) == pytest.approx(pattern.GAP_NS)
        assert slot.recharge - (slot.fall + edge) == pytest.approx(pattern.GAP_NS)
        assert slot.end - (slot.recharge + edge) == pytest.approx(pattern.PRECHARGE_NS)
        # the drivers let go before PRE rises
        assert slot.start + edge < slot.release < slot.release + edge < slot.recharge
        if slot.step.kind == "read":
            assert slot.sample - (slot.rise + edge / 2) == pytest.approx(pattern.READ_NS)
            assert slot.sample < slot.fall
        else:
            assert slot.sample is None
            assert slot.fall - slot.rise == pytest.approx(pattern.WRITE_NS)


@pytest.mark.parametrize("step", [pattern.Step("erase", 0, 0), pattern.Step("read", ROWS, 0),
                                  pattern.Step("write", 0, pattern.MASK + 1)])
def test_a_step_the_tile_cannot_take_fails(step):
    with pytest.raises(pattern.PatternError, match="can't take"):
        pattern.slots([step])


def _level(points, ns):
    times, levels = zip(*points)
    return numpy.interp(ns, times, levels)


def test_word_lines_and_drivers_only_while_pre_is_low():
    plan = pattern.slots(pattern.steps())
    pre = pattern.pre_points(plan, VDD)
    drivers = pattern.driver_points(plan)
    lines = {row: pattern.word_line_points(plan, row, VDD) for row in (0, 1, 14, 15)}
    for ns in numpy.arange(0, plan[-1].end, 0.005):
        if _level(pre, ns) > 0:
            assert all(_level(points, ns) == 0 for points in lines.values())
            assert _level(drivers, ns) == 0
    for slot in plan:
        on = slot.rise + pattern.EDGE_NS
        high = [row for row, points in lines.items() if _level(points, on) == VDD]
        assert high == [slot.step.row]
        assert _level(drivers, on) == (1 if slot.step.kind == "write" else 0)


def test_a_driver_changes_level_only_while_its_switch_is_open():
    plan = pattern.slots(pattern.steps())
    drivers = pattern.driver_points(plan)
    levels = pattern.level_points(plan, 0, VDD)
    for (before, old), (after, new) in zip(levels, levels[1:]):
        if old != new:
            assert _level(drivers, before) == 0 and _level(drivers, after) == 0
    for slot in plan:
        if slot.step.kind == "write":
            assert _level(levels, slot.rise) == VDD * pattern.bit(slot.step.word, 0)


# DECK

def _nodes(rows, columns):
    return tuple(tuple((f"q{row}_{column}", f"qb{row}_{column}") for column in range(columns))
                 for row in range(rows))


def test_circuit_forces_every_storage_node_to_its_start_value():
    start = pattern.background()
    plan = pattern.slots(pattern.steps())
    text = pattern.circuit(".include tile.spice", _nodes(ROWS, COLUMNS), start, plan, 7, VDD)
    assert "sq0_0 q0_0 VSS FORCE 0 drive" in text and "sqb0_0 qb0_0 VDD FORCE 0 drive" in text
    assert "sq1_15 q1_15 VSS FORCE 0 drive" in text and "sq14_15 q14_15 VDD FORCE 0 drive" in text
    assert text.count(" FORCE 0 drive") == 2 * ROWS * COLUMNS
    assert text.count(" WE 0 drive") == COLUMNS
    assert "vwl7 WL7 0 0" in text and "vwl15 WL15 0 pwl(" in text


def test_storage_nodes_of_the_extracted_tile():
    text = "\n".join(f"X{row}_{column} xxcolumn{column}_xx{row}_q xxcolumn{column}_xx{row}_qb"
                     for row in range(ROWS) for column in range(COLUMNS))
    nodes = pattern.storage_nodes(text)
    assert nodes[3][12] == ("xdut.xxcolumn12_xx3_q", "xdut.xxcolumn12_xx3_qb")
    with pytest.raises(pattern.PatternError, match="no storage node xdut.xxcolumn12_xx3_qb"):
        pattern.storage_nodes(text.replace("xxcolumn12_xx3_qb", "other"))


# FIGURES

# a two-row, three-column tile: row 0 is written 0b101 over its complement and read back
SMALL_START = ((0, 1, 0), (1, 1, 0))
SMALL_STEPS = (pattern.Step("write", 0, 0b101), pattern.Step("read", 0, 0b101))
SMALL_PLAN = pattern.slots(SMALL_STEPS)
SMALL_NODES = _nodes(2, 3)
SWINGS = (0.2, 0.3, 0.4)


def record(swings=SWINGS, lost=(), kept=(), samples=4001):
    """Bitlines that move by swings[c] in the read's direction from its word line on, and cells
    that follow the pattern, apart from lost cells (row, column, ns) that flip at that time
    and kept cells (row, column) that a write leaves alone."""
    time = numpy.linspace(0.0, 1e-9 * SMALL_PLAN[-1].end, samples)
    read_slot = SMALL_PLAN[1]
    on = time >= 1e-9 * read_slot.rise
    bitlines = {"time": time, "v(vpc)": numpy.full_like(time, VPC)}
    for column, swing in enumerate(swings):
        sense = 1 if pattern.bit(read_slot.step.word, column) else -1
        bitlines[f"v(bl{column})"] = numpy.where(on, VPC + sense * swing, VPC)
    cells = {"time": time}
    written = time >= 1e-9 * SMALL_PLAN[0].fall
    for row, values in enumerate(SMALL_START):
        for column, value in enumerate(values):
            new = pattern.bit(0b101, column) if row == 0 and (row, column) not in kept else value
            q = numpy.where(written, VDD * new, VDD * value)
            for lost_row, lost_column, ns in lost:
                if (lost_row, lost_column) == (row, column):
                    q = numpy.where(time >= 1e-9 * ns, VDD - q, q)
            cells[f"v(q{row}_{column})"], cells[f"v(qb{row}_{column})"] = q, VDD - q
    return bitlines, cells


def judged(bitlines, cells):
    return pattern.judge(bitlines, cells, SMALL_PLAN, SMALL_START, SMALL_NODES, VDD)


def test_a_clean_record_has_no_wrong_bit():
    wrong, reads = judged(*record())
    assert wrong == []
    assert reads[0].swings == pytest.approx(SWINGS)
    lines = pattern.lines_of(wrong, reads, 7, SMALL_PLAN)
    assert lines[-2:] == ["least_swing_mv = 200.00", "bit_errors = 0"]


@pytest.mark.parametrize("swings", [(-0.01, 0.0499, 0.0501), (0.0501, 0.0499, -0.01)])
def test_wrong_sense_and_too_little_swing_are_wrong(swings):
    wrong, reads = judged(*record(swings))
    found = {error.column: error.reason for error in wrong}
    assert sorted(found) == sorted([swings.index(-0.01), 1])
    assert "10.0 mV the wrong way" in found[swings.index(-0.01)]
    assert "moved only 49.9 mV" in found[1]
    assert all(error.row == 0 and error.index == 2 for error in wrong)
    assert reads[0].least == (pytest.approx(-0.01), swings.index(-0.01))
    lines = pattern.lines_of(wrong, reads, 7, SMALL_PLAN)
    assert lines[-1] == "bit_errors = 2"
    assert lines[-2] == "least_swing_mv = -10.00"


@pytest.mark.parametrize("swings, least", [((0.3, 0.2, 0.3), (0.2, 1)),
                                           ((0.2, 0.3, 0.2), (0.2, 0))])
def test_least_swing_and_its_column_ties_to_the_lower(swings, least):
    _, reads = judged(*record(swings))
    assert reads[0].least == (pytest.approx(least[0]), least[1])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_swing_of_the_run_whatever_the_order_of_its_reads(order):
    reads = [pattern.Read(2, SMALL_STEPS[1], (0.3, 0.25, 0.4)),
             pattern.Read(4, SMALL_STEPS[1], (0.5, 0.6, 0.2))]
    lines = pattern.lines_of([], [reads[index] for index in order], 7, SMALL_PLAN)
    assert lines[-2] == "least_swing_mv = 200.00"
    assert "pattern: step 4, read 0x0005 in row 0: least swing 200.0 mV in column 2" in lines


def test_a_disturbed_neighbour_counts_once_at_its_step():
    # row 1, column 2 holds 0 and flips during the write of row 0
    wrong, _ = judged(*record(lost=[(1, 2, SMALL_PLAN[0].rise + 1)]))
    assert [(error.row, error.column, error.index) for error in wrong] == [(1, 2, 1)]
    assert "should hold 0 at the step's end: Q 1.80 V, QB 0.00 V" in wrong[0].reason
    assert wrong[0].line.startswith("pattern: wrong bit: row 1, column 2, step 1 (write 0x0005 "
                                    "in row 0)")


def test_a_read_that_destroys_its_cell_is_wrong_at_the_read():
    wrong, _ = judged(*record(lost=[(0, 1, SMALL_PLAN[1].sample + 1)]))
    assert [(error.row, error.column, error.index) for error in wrong] == [(0, 1, 2)]


def test_a_write_that_leaves_a_cell_is_wrong_at_the_write():
    wrong, _ = judged(*record(kept=[(0, 0)]))
    assert [(error.row, error.column, error.index) for error in wrong] == [(0, 0, 1)]
    assert "should hold 1" in wrong[0].reason


def _without(name):
    bitlines, cells = record()
    bitlines.pop(name, None)
    cells.pop(name, None)
    return bitlines, cells


def _with(name, values):
    bitlines, cells = record()
    (bitlines if name in bitlines else cells)[name] = values
    return bitlines, cells


def _short():
    bitlines, cells = record()
    kept = bitlines["time"] < 1e-9 * (SMALL_PLAN[-1].end - 10)
    return ({name: values[kept] for name, values in bitlines.items()},
            {name: values[kept] for name, values in cells.items()})


def _unforced():
    bitlines, cells = record()
    cells["v(q1_0)"] = numpy.full_like(cells["time"], 0.2)
    return bitlines, cells


@pytest.mark.parametrize("tables, says", [
    (_without("v(bl2)"), "no column"),
    (_without("v(qb1_1)"), "no column"),
    (_with("v(vpc)", numpy.full(4001, numpy.nan)), "not finite"),
    (_with("v(bl0)", ["0.1x"] * 4001), "garbled"),
    (_with("v(q0_0)", numpy.zeros(7)), "short or uneven"),
    (_with("time", numpy.zeros(4001)), "does not rise"),
    (_short(), "not in the table"),
    (_unforced(), "row 1 does not hold its start pattern"),
])
def test_a_missing_or_garbled_record_fails(tables, says):
    with pytest.raises(pattern.PatternError, match=says):
        judged(*tables)


def test_nodes_of_another_shape_fail():
    with pytest.raises(pattern.PatternError, match="differ in shape"):
        pattern.judge(*record(), SMALL_PLAN, SMALL_START, _nodes(2, 2), VDD)


# COMMAND

@pytest.mark.parametrize("name, value, says", [
    ("SIGNOFF_SEED", "3", "the pattern row has no samples"),
    ("SIGNOFF_CORNER", "xx", "no corner 'xx'"),
])
def test_bench_refuses_a_run_it_cannot_use(signoff_environment, capsys, name, value, says):
    signoff_environment.setenv(name, value)
    assert pattern.main([]) == 1
    captured = capsys.readouterr()
    assert says in captured.err
    assert captured.out == ""


# ON THE EXTRACTED TILE

# Pairs of mirrored columns hold the same bit, so that their coupling does not move the reads
# that are compared. Every other row holds the complement, as in the slice's read bench.
SAME_WORD = 0x6666
COMPARED = {1: 1, 3: 0}  # column: the value it reads


@pytest.fixture(scope="module")
def tile_read(tmp_path_factory):
    for path in (TILE, SLICE):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    folder = tmp_path_factory.mktemp("pattern")
    header = folder / "header.spice"
    header.write_text(calibration.header("tt", None, POINT) + "\n")
    start = tuple(tuple(pattern.bit(SAME_WORD if row == 0 else ~SAME_WORD, column)
                        for column in range(COLUMNS)) for row in range(ROWS))
    wrong, reads, _ = pattern.simulate(f".include {header}", TILE, folder / "tile",
                                       trim_view.code_of("tt"), VDD,
                                       (pattern.Step("read", 0, SAME_WORD),), start)
    run = bench.Run(header, SLICE, folder / "slice", "tt", VDD, POINT.temp)
    slice_reads, _ = read.outcomes(run)
    return wrong, reads[0], {outcome.read: outcome.swing for outcome in slice_reads}


def test_one_read_on_the_tile_has_no_wrong_bit(tile_read):
    wrong, _, _ = tile_read
    assert wrong == []


@pytest.mark.parametrize("column", sorted(COMPARED))
def test_tile_read_against_the_slice_read_bench(tile_read, column):
    _, tile, slice_swings = tile_read
    expected = slice_swings[(0, COMPARED[column])]
    assert abs(tile.swings[column] - expected) <= SAME_SWING * expected


# A cell without its access device can't be written, and its floating bitline is left to its
# mirrored neighbour's coupling. Row 1 is written all ones over zeros and read back.
DEAD = (1, 5)
DEAD_WORD = pattern.MASK


@pytest.fixture(scope="module")
def dead_cell(tmp_path_factory):
    if not TILE.is_file():
        pytest.fail(f"{TILE} is missing; run make first")
    row, column = DEAD
    access = f" BL{column} WL{row} xxcolumn{column}_xx{row}_q "
    lines = TILE.read_text().splitlines()
    kept = [line for line in lines if access not in line]
    assert len(lines) - len(kept) == 1
    folder = tmp_path_factory.mktemp("dead")
    netlist, header = folder / "tile.spice", folder / "header.spice"
    netlist.write_text("\n".join(kept) + "\n")
    header.write_text(calibration.header("tt", None, POINT) + "\n")
    start = tuple(tuple(pattern.bit(DEAD_WORD ^ pattern.MASK if other == row else DEAD_WORD, bit)
                        for bit in range(COLUMNS)) for other in range(ROWS))
    sequence = (pattern.Step("write", row, DEAD_WORD), pattern.Step("read", row, DEAD_WORD))
    wrong, reads, _ = pattern.simulate(f".include {header}", netlist, folder / "run",
                                       trim_view.code_of("tt"), VDD, sequence, start)
    return {(error.row, error.column, error.index) for error in wrong}, reads[0]


def test_a_cell_without_access_fails_its_write(dead_cell):
    wrong, _ = dead_cell
    assert (*DEAD, 1) in wrong


@pytest.mark.xfail(strict=True, reason="the dead cell's floating bitline follows its mirrored "
                   "neighbour's read 1 by coupling, by more than the 50 mV of the row's rule, so "
                   "the read of the 0 that it still holds passes")
def test_a_cell_without_access_fails_its_read(dead_cell):
    wrong, _ = dead_cell
    assert (*DEAD, 2) in wrong
