import math
from pathlib import Path

import numpy
import pytest

from jambit.benches import bench, calibration, disturb, write
from jambit.study import verify

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "sram5t_slice.spice"
SCHEMATIC = ROOT / "build" / "spice" / "sram5t_slice.spice"

VDD = 1.8
RISE_NS = 1.0  # word line 50 % point
END_NS = 10.0
FAST_NS, SLOW_NS = 0.3, 0.5  # time constants of the two storage nodes

# The extracted slice carries wiring (about 2 fF on each storage node) and junction
# capacitance that the schematic cell leaves out, so it writes about a third slower. The band
# still fails a figure that is halved or doubled.
SLOWER = (1.0, 1.5)  # extracted slice over schematic cell
SAME = 0.05  # the bench on the schematic slice against the cell bench


# WAVEFORMS

def waveforms(q_tau, qb_tau, data, q_final=None):
    """Word line up at RISE_NS; Q and QB leave their rails exponentially towards data."""
    time = numpy.linspace(0, END_NS, 10001) * 1e-9
    wl = VDD * numpy.clip((time * 1e9 - RISE_NS) / verify.WL_EDGE_NS + 0.5, 0, 1)
    after = numpy.clip(time * 1e9 - RISE_NS, 0, None)

    def towards(tau, high, final=VDD):
        moved = 1 - numpy.exp(-after / tau)
        return final * moved if high else VDD * (1 - moved)

    q = towards(q_tau, data == 1, q_final or VDD)
    qb = towards(qb_tau, data == 0)
    return time, wl, q, qb


@pytest.mark.parametrize("data, q_tau, qb_tau", [(1, SLOW_NS, FAST_NS), (0, FAST_NS, SLOW_NS)])
def test_ninety_percent_against_the_exponential(data, q_tau, qb_tau):
    row = write.row_write(*waveforms(q_tau, qb_tau, data), VDD, data, 0)
    assert row.completed
    # past 90 % of the swing after tau ln 10
    assert row.q_ns == pytest.approx(q_tau * math.log(10), abs=1e-3)
    assert row.qb_ns == pytest.approx(qb_tau * math.log(10), abs=1e-3)
    assert row.figure == pytest.approx(SLOW_NS * math.log(10), abs=1e-3)


def test_a_node_that_never_crosses_fails_with_the_window():
    # Q stalls at a third of VDD, so QB never falls either
    time, wl, q, _ = waveforms(SLOW_NS, FAST_NS, 1, q_final=VDD / 3)
    row = write.row_write(time, wl, q, numpy.full_like(q, VDD), VDD, 1, 0)
    assert not row.completed
    assert math.isinf(row.q_ns) and math.isinf(row.qb_ns)
    assert row.figure == pytest.approx(END_NS - RISE_NS, abs=1e-3)
    lines = write.step_lines(write.Step(1, (row,), (), row.figure))
    assert "write: write 1 into row 0 did not complete: Q 0.60 V, QB 1.80 V at the end" in lines
    assert lines[-1] == f"write1_ns = {END_NS - RISE_NS:.4f}"


# WORST ROW

def row(number, figure):
    return write.Row(number, 1, figure, figure - 0.1, True, figure, VDD, 0.0)


@pytest.mark.parametrize("figures", [(1.2, 2.5), (2.5, 1.2)])
def test_worst_row_is_the_slowest(figures):
    rows = tuple(row(number, figure) for number, figure in zip((0, 15), figures))
    assert write.worst(rows).figure == 2.5
    assert write.Step(1, rows, (), 9.5).figure == 2.5


def test_a_disturbed_neighbour_fails_the_step():
    rows = (row(0, 1.2), row(15, 1.3))
    assert write.Step(1, rows, ((3, 1.2, 0.3),), 9.5).figure == 9.5


# COMMAND

def test_bench_refuses_a_mismatch_sample(signoff_environment, capsys):
    signoff_environment.setenv("SIGNOFF_SEED", "3")
    assert write.main([]) == 1
    captured = capsys.readouterr()
    assert "the write rows have no mismatch samples" in captured.err
    assert captured.out == ""


# AGAINST THE CELL BENCH

POINT = disturb.Point(1.62, -40.0)


@pytest.fixture(scope="module")
def cell_write_one(cell_description, sized):
    figures = verify.simulate(cell_description, sized.sizes, sized.flavours, "fs", POINT.vdd,
                              POINT.temp, benches=("write",))
    return figures["write1_ns"]


def slice_write_one(netlist, folder):
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    header = folder / "header.spice"
    header.write_text(calibration.header("fs", None, POINT) + "\n")
    run = bench.Run(header, netlist, folder / "run", "fs", POINT.vdd, POINT.temp)
    steps, _ = write.simulate(run)
    assert all(row.completed for row in steps[1].rows)
    return steps[1].figure


def test_extracted_slice_writes_one_as_the_cell_does(cell_write_one, tmp_path):
    ratio = slice_write_one(EXTRACTED, tmp_path) / cell_write_one
    assert SLOWER[0] <= ratio <= SLOWER[1]


def test_bench_on_the_schematic_slice_matches_the_cell_bench(cell_write_one, tmp_path):
    assert slice_write_one(SCHEMATIC, tmp_path) == pytest.approx(cell_write_one, rel=SAME)
