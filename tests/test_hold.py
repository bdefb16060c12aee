from pathlib import Path

import numpy
import pytest

from jambit.benches import bench, calibration, disturb, hold
from jambit.benches.bench import BenchError
from jambit.benches.disturb import Edge, Window
from jambit.core import ngspice
from jambit.study import trim_view, verify

from fake_session import FakeSession

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "sram5t_slice.spice"
VDD = 1.62
NODES = [(f"xdut.q{row}", f"xdut.qb{row}") for row in range(16)]
SAME_SNM = 0.002  # V, slice against the schematic cell


# SYNTHETIC BUTTERFLIES

def midway(volts):
    """The point midway between two of the bench's forced levels nearest to volts."""
    index = round((volts + hold.OVERRUN) / hold.STEP - 0.5)
    return round(-hold.OVERRUN + (index + 0.5) * hold.STEP, 6)


def sampled(trip, vdd=VDD):
    """An ideal inverter on the bench's forced grid: falls from VDD to 0 V at trip, which lies
    midway between two grid points, so that the drawn fall is centred on it."""
    forced = numpy.round(numpy.arange(-hold.OVERRUN, vdd + hold.OVERRUN + hold.STEP / 2,
                                      hold.STEP), 6)
    # a slight slope keeps the curve falling everywhere
    return forced, numpy.where(forced < trip, vdd, 0.0) + 1e-6 * (vdd - forced)


def tables(trips, vdd=VDD, bitline="vpc"):
    """wrdata tables of the bench: per row, (trip of N2-P2 read at QB, trip of N1-P1 read at Q)."""
    q_side, qb_side = {}, {}
    for (q, qb), (trip_a, trip_b) in zip(NODES, trips):
        forced, qb_read = sampled(trip_a, vdd)
        _, q_read = sampled(trip_b, vdd)
        q_side["v-sweep"], qb_side["v-sweep"] = forced, forced
        q_side[f"v({qb})"], qb_side[f"v({q})"] = qb_read, q_read
    return {f"{bitline}_q": q_side, f"{bitline}_qb": qb_side}


# Ideal inverters with trip points A (N2-P2, read at QB) and B (N1-P1, read at Q): the stored 0
# lobe is min(A, VDD - B) and the stored 1 lobe min(VDD - A, B).
@pytest.mark.parametrize("trip_a, trip_b", [(0.81, 0.81), (0.49, 1.01), (1.01, 0.49)])
def test_lobes_of_ideal_inverters_by_hand(trip_a, trip_b):
    trip_a, trip_b = midway(trip_a), midway(trip_b)
    lobes = (min(trip_a, VDD - trip_b), min(VDD - trip_a, trip_b))
    cells = hold.butterflies(tables([(trip_a, trip_b)] * 16), NODES, VDD, "vpc")
    # the drawn falls take one step, which the square may lose
    assert (cells[0].zero, cells[0].one) == pytest.approx(lobes, abs=hold.STEP)
    assert cells[0].snm == pytest.approx(min(lobes), abs=hold.STEP)


def test_weakest_cell_in_both_orders():
    trips = [(midway(0.81), midway(0.81))] * 16
    trips[3] = (midway(0.49), midway(1.01))
    trips[11] = (midway(1.01), midway(0.61))
    cells = hold.butterflies(tables(trips), NODES, VDD, "vpc")
    assert hold.weakest(cells).row == 3
    assert hold.weakest(list(reversed(cells))).row == 3
    assert hold.weakest(cells).snm == pytest.approx(midway(0.49), abs=hold.STEP)
    assert hold.weakest([cells[11], cells[0]]).row == 11
    assert hold.weakest([cells[0], cells[11]]).row == 11


def test_a_cell_with_one_stable_state_holds_nothing():
    cells = hold.butterflies(tables([(midway(0.81), 5.0)] * 16), NODES, VDD, "vpc")
    assert cells[0].snm == 0.0


def test_a_short_one_sided_or_garbled_curve_fails():
    good = tables([(midway(0.81), midway(0.81))] * 16)
    short = {name: {column: values[:-5] for column, values in table.items()}
             for name, table in good.items()}
    with pytest.raises(BenchError, match="points"):
        hold.butterflies(short, NODES, VDD, "vpc")
    # the same count of points, but stopping at 1.0 V: one side of the butterfly only
    one_sided = {name: dict(table) for name, table in good.items()}
    for table in one_sided.values():
        table["v-sweep"] = table["v-sweep"] - 0.72
    with pytest.raises(BenchError, match="not across both rails"):
        hold.butterflies(one_sided, NODES, VDD, "vpc")
    garbled = {name: dict(table) for name, table in good.items()}
    garbled["vpc_q"]["v(xdut.qb0)"] = good["vpc_q"]["v(xdut.qb0)"].copy()
    garbled["vpc_q"]["v(xdut.qb0)"][40] = numpy.nan
    with pytest.raises(BenchError, match="not numbers"):
        hold.butterflies(garbled, NODES, VDD, "vpc")
    turning = {name: dict(table) for name, table in good.items()}
    turning["vpc_q"]["v(xdut.qb0)"] = good["vpc_q"]["v(xdut.qb0)"].copy()
    late = 3 * len(turning["vpc_q"]["v(xdut.qb0)"]) // 4
    turning["vpc_q"]["v(xdut.qb0)"][late:] = 1.0  # rises again past its fall
    with pytest.raises(BenchError, match="row 0: butterfly"):
        hold.butterflies(turning, NODES, VDD, "vpc")


def test_no_cells_and_an_unknown_bitline_state_fail():
    with pytest.raises(BenchError):
        hold.weakest([])
    with pytest.raises(BenchError, match="no bitline state"):
        hold.sweep_commands(disturb.Point(VDD, 25), 8, "floating", NODES)


# CODE OF A DIE

def test_a_sample_that_fails_its_trim_test_prints_zero(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(f"* xxcolumn_xx{row}_q xxcolumn_xx{row}_qb" for row in range(16)))
    run = bench.Run(tmp_path / "header.spice", netlist, tmp_path, "tt", VDD, 25.0, seed=7)
    failed = disturb.Trimmed(Window(Edge(0.35, 0), Edge(None, None, (4,))), (), None)
    monkeypatch.setattr(disturb, "tested", lambda die, session=None: failed)

    def no_sweep(commands, names):
        raise AssertionError("no sweep may run for a die without a code")

    monkeypatch.setattr(FakeSession, "answer", staticmethod(no_sweep))
    monkeypatch.setattr(ngspice, "Session", FakeSession)
    lines = hold.measure(run)
    assert "hold: write 1 fails in row 4: its stored 0 is kept with BL at VDD at the test " \
           "condition" in lines
    assert lines[-1] == "snm_mv = 0"


def test_a_nominal_die_takes_the_committed_code_and_an_unknown_corner_fails(tmp_path):
    run = bench.Run(tmp_path / "h", tmp_path / "n", tmp_path, "ss", VDD, 125.0)
    code, lines = hold.die_code(run, None, None)
    assert code == trim_view.code_of("ss") and lines == []
    with pytest.raises(BenchError, match="no corner 'nokit'"):
        hold.die_code(bench.Run(tmp_path / "h", tmp_path / "n", tmp_path, "nokit", VDD, 25.0),
                      None, None)


# AGAINST THE SCHEMATIC CELL

def test_slice_hold_against_the_schematic_cell(tmp_path, cell_description, sized):
    """tt, 1.62 V, 25 C: the extracted slice at its calibrated code against one schematic cell
    with its bitline at the same tap, on verify's 1 mV butterfly."""
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make first"
    header = tmp_path / "header.spice"
    header.write_text(calibration.header("tt", None, disturb.Point(VDD, 25.0)) + "\n")
    run = bench.Run(header, EXTRACTED, tmp_path, "tt", VDD, 25.0)
    lines = hold.measure(run)
    snm = float(lines[-1].split("=")[1]) / 1000
    # the section's share moves a little with the supply, so the tap is near the share of VDD
    # at test; with the word lines off the SNM hardly depends on the bitline
    tt = next(table for table in trim_view.read_view() if table["name"] == "tt")
    vpc = tt["vpc_mv"] / 1000 * VDD / disturb.TEST_VDD
    schematic = verify.simulate(cell_description, sized.sizes, sized.flavours, "tt", VDD, 25.0,
                                vpc=vpc, benches=("hold",))
    assert snm == pytest.approx(schematic["hold_snm_mv"] / 1000, abs=SAME_SNM)

    # standby discharges the bitline through the precharge devices to near 0 V, so it must
    # read as the bitline clamped at 0 V does
    least = {}
    for label in hold.LABELS.values():
        line = next(line for line in lines if line.startswith(f"hold: {label}, "))
        least[label] = float(line.split("least SNM ")[1].split(" mV")[0])
    assert least[hold.LABELS["standby"]] == pytest.approx(least[hold.LABELS["zero"]], abs=1.0)
