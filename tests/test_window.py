import numpy
import pytest

from jambit.cells import bit as bits
from jambit.core import description as descriptions
from jambit.core import ngspice
from jambit.study import sizing, window
from jambit.study.window import Edge, WindowError


# HOLD LOGIC ON A KNOWN FOLD

def holder(fold, data, calls=None):
    """A hold that keeps a stored 0 below fold and a stored 1 above it."""
    def hold(stored, start, level):
        assert stored == data
        if calls is not None:
            calls.append(level)
        return level < fold if data == 0 else level > fold
    return hold


def test_confirmed_edge_is_the_swept_one():
    edge = window.resolve(holder(0.6405, 0), 0, 1.8, 0.641)
    assert edge == Edge(0.641, swept=0.641)


def test_early_fall_of_a_stored_0_is_resolved_to_the_fold():
    edge = window.resolve(holder(0.7123, 0), 0, 1.8, 0.650)
    assert edge.resolved and not edge.never
    assert 0.7123 <= edge.level <= 0.7123 + window.RESOLVE_V


def test_early_fall_of_a_stored_1_is_resolved_downwards():
    edge = window.resolve(holder(0.2987, 1), 1, 1.8, 0.350)
    assert edge.resolved
    assert 0.2987 - window.RESOLVE_V <= edge.level <= 0.2987


def test_a_fall_within_the_confirmation_step_is_kept():
    # the fold lies 1 mV past the swept edge: inside CONFIRM_V, so the hold there loses it
    edge = window.resolve(holder(0.6415, 0), 0, 1.8, 0.6405)
    assert edge == Edge(0.6405, swept=0.6405)


def test_a_0_kept_to_the_rail_is_recorded_at_vdd():
    edge = window.resolve(holder(9.0, 0), 0, 1.62, 1.39)
    assert edge == Edge(1.62, never=True, resolved=True, swept=1.39)


def test_a_0_that_the_sweep_never_lost_is_recorded_at_vdd():
    calls = []
    assert window.resolve(holder(9.0, 0, calls), 0, 1.62, None) == Edge(1.62, never=True)
    assert calls == []


def test_a_0_lost_only_at_the_rail():
    edge = window.resolve(holder(1.619, 0), 0, 1.62, 1.40)
    assert 1.619 <= edge.level <= 1.619 + window.RESOLVE_V
    assert edge.resolved and not edge.never


def test_a_swept_edge_next_to_the_rail_is_not_checked_past_it():
    calls = []
    edge = window.resolve(holder(9.0, 0, calls), 0, 1.62, 1.619)
    assert edge == Edge(1.619, swept=1.619) and calls == []


# SWEEP TABLES

def table(vdd, zero_lost=None, one_lost=None):
    levels = numpy.round(numpy.arange(round(vdd / window.STEP_V) + 1) * window.STEP_V, 6)
    zero = numpy.where(levels >= zero_lost, 0.0, vdd) if zero_lost is not None else vdd + 0 * levels
    mirrored = numpy.round(vdd - levels, 6)
    one = numpy.where(mirrored <= one_lost, vdd, 0.0) if one_lost is not None else 0 * levels
    return {"v-sweep": levels, "v(bl0)": levels, "v(bl1)": mirrored, "v(xr0.qb)": zero,
            "v(xr1.qb)": one}


def test_swept_edges_are_the_first_levels_past_each_fold():
    found = window.swept_edges(table(1.8, 0.650, 0.350), 1.8)
    assert found == window.Swept(0.35, 0.65)


def test_a_0_never_lost_in_the_sweep_has_no_swept_edge():
    assert window.swept_edges(table(1.62, None, 0.3), 1.62) == window.Swept(0.3, None)


def test_a_short_sweep_fails():
    short = {name: values[:-1] for name, values in table(1.8, 0.65, 0.35).items()}
    with pytest.raises(WindowError, match="points"):
        window.swept_edges(short, 1.8)


def test_a_sweep_that_starts_in_the_wrong_state_fails():
    wrong = table(1.8, 0.65, 0.35)
    wrong["v(xr0.qb)"] = 0 * wrong["v(xr0.qb)"]
    with pytest.raises(WindowError, match="did not start"):
        window.swept_edges(wrong, 1.8)


def test_a_hold_that_did_not_start_in_its_state_fails():
    record = {"v(xh0.qb)": numpy.array([0.1, 0.1, 0.1])}
    with pytest.raises(WindowError, match="did not start"):
        window.held(record, 1.8, 0)


def test_a_hold_without_points_fails():
    with pytest.raises(WindowError, match="points"):
        window.held({"v(xh1.qb)": numpy.array([0.0])}, 1.8, 1)


# GRID READING

def fake_grid(pairs):
    return {("tt", 1.8, 25.0, dv): window.Window(Edge(low), Edge(high))
            for dv, (low, high) in pairs.items()}


@pytest.mark.parametrize("order", [(0.0, 0.1), (0.1, 0.0)])
def test_interpolated_edges_in_either_order(order):
    pairs = {0.0: (0.40, 0.60), 0.1: (0.30, 0.80)}
    grid = fake_grid({dv: pairs[dv] for dv in order})
    v_lo, v_hi = window.interpolated(grid, "tt", 1.8, 25.0, 0.025)
    assert v_lo == pytest.approx(0.375) and v_hi == pytest.approx(0.65)
    assert window.centre_slope(grid, "tt", 1.8, 25.0, 0.025) == pytest.approx(0.5)


def test_interpolation_outside_the_grid_fails():
    grid = fake_grid({0.0: (0.4, 0.6), 0.1: (0.3, 0.8)})
    with pytest.raises(WindowError, match="outside the grid"):
        window.interpolated(grid, "tt", 1.8, 25.0, 0.11)
    with pytest.raises(WindowError, match="outside the grid"):
        window.interpolated(grid, "ss", 1.8, 25.0, 0.05)


def test_the_grid_steps_of_the_study():
    from jambit.study import assist
    grid = assist.dv_grid()
    assert grid[0] == 0.0 and grid[-1] == 0.24 and 0.2 in grid
    steps = numpy.round(numpy.diff(grid), 6)
    assert set(steps[(numpy.array(grid[:-1]) >= 0.08) & (numpy.array(grid[:-1]) < 0.14)]) == {0.005}
    assert set(steps[numpy.array(grid[:-1]) >= 0.14]) == {0.01}
    assert set(steps[numpy.array(grid[:-1]) < 0.08]) == {0.01}


# NGSPICE

@pytest.fixture(scope="module")
def cell():
    description = descriptions.load("designs/sram5t.toml")
    sizes, flavours = sizing.read_sized(sizing.sized_path(description), description)
    return bits.bit_cell(description, sizes, flavours)


def session(cell, corner, temp, tmp_path):
    return ngspice.Session("window test", ngspice.header_text(corner, temp=temp),
                           window.deck(cell), tmp_path / corner)


def test_holds_agree_with_the_continuation(cell, tmp_path):
    # tt, 1.80 V, 25 C with the word line 0.10 V low: each edge found again by holds from a
    # swept edge moved 10 mV early, against the DC continuation's own edge
    with session(cell, "tt", 25.0, tmp_path) as run:
        found = window.window(run, 1.8, 0.10)
        assert not (found.low.resolved or found.high.resolved)
        hold = window.Holder(run, 1.8, 0.10)
        high = window.resolve(hold, 0, 1.8, found.v_hi - 0.010)
        low = window.resolve(hold, 1, 1.8, found.v_lo + 0.010)
    assert high.resolved and low.resolved
    assert abs(high.level - found.v_hi) <= 0.002
    assert abs(low.level - found.v_lo) <= 0.002


def test_a_sweep_that_falls_early_is_caught(cell, tmp_path):
    # ss, 1.62 V, -40 C, word line 0.19 V low: the sweep loses the stored 0 at 1.327 V, but the
    # 0 holds there, and holds find the fold about 40 mV higher
    with session(cell, "ss", -40.0, tmp_path) as run:
        found = window.window(run, 1.62, 0.19)
    assert found.high.resolved and not found.high.never
    assert found.high.level > found.high.swept + window.CONFIRM_V


def test_a_0_that_never_flips_is_recorded_at_vdd(cell, tmp_path):
    # fs, 1.62 V, -40 C, word line 0.16 V low: the sweep falls at about 1.39 V, and a hold at
    # VDD keeps the 0
    with session(cell, "fs", -40.0, tmp_path) as run:
        found = window.window(run, 1.62, 0.16)
    assert found.high.never and found.v_hi == 1.62
    assert found.high.swept is not None and found.high.swept < 1.5
