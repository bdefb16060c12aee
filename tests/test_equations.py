import math
import tomllib
from pathlib import Path

import numpy
import pytest

from jambit import devices, equations, kit, ngspice, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"

TRIP_TOLERANCE_MV = 40.0
EDGE_TOLERANCE_MV = 60.0
WRITE_TIME_FACTOR = 1.5


def plan_candidate():
    table = tomllib.loads((CASES / "plan_candidate.toml").read_text())["sizes"]
    return {name: tuple(value) for name, value in table.items()}


@pytest.fixture(scope="module")
def compared(cell_description, sized):
    """Equation and ngspice figures at the sized cell and at the plan's candidate."""
    points = {}
    for label, sizes in (("sized", sized.sizes), ("plan candidate", plan_candidate())):
        found = equations.figures(equations.cell(cell_description, sizes))
        points[label] = ({k: float(v) for k, v in found.items()},
                         sizing.check(cell_description, sizes))
    return points


# EQUATIONS AGAINST NGSPICE

@pytest.mark.parametrize("label", ["sized", "plan candidate"])
@pytest.mark.parametrize("figure", ["trip_n1p1_mv", "trip_n2p2_mv"])
def test_trip_point_within_40_mv_of_ngspice(compared, label, figure):
    estimate, simulated = compared[label]
    assert abs(estimate[figure] - simulated[figure]) <= TRIP_TOLERANCE_MV


@pytest.mark.parametrize("label", ["sized", "plan candidate"])
@pytest.mark.parametrize("figure", ["v_lo_mv", "v_hi_mv"])
def test_window_edge_within_60_mv_of_ngspice(compared, label, figure):
    estimate, simulated = compared[label]
    assert math.isfinite(simulated[figure])
    assert abs(estimate[figure] - simulated[figure]) <= EDGE_TOLERANCE_MV


@pytest.mark.parametrize("label", ["sized", "plan candidate"])
@pytest.mark.parametrize("figure", ["write1_ns", "write0_ns"])
def test_write_time_within_a_factor_1_5_of_ngspice(compared, label, figure):
    estimate, simulated = compared[label]
    assert math.isfinite(simulated[figure])
    ratio = estimate[figure] / simulated[figure]
    assert 1 / WRITE_TIME_FACTOR <= ratio <= WRITE_TIME_FACTOR


def test_slew_against_a_hand_calculation():
    # 1 uA into 10 fF moves a node by 1 V in 10 ns
    assert float(equations.slew_ns(10.0, 0.0, 1.0, lambda v: numpy.full_like(v, 1e-6))) == pytest.approx(10.0)
    assert float(equations.slew_ns(10.0, 1.0, 0.0, lambda v: numpy.full_like(v, 1e-6))) == pytest.approx(10.0)
    # twice the current, half the time
    assert float(equations.slew_ns(10.0, 0.0, 1.0, lambda v: numpy.full_like(v, 2e-6))) == pytest.approx(5.0)


def test_slew_never_arrives_when_the_current_reverses():
    assert float(equations.slew_ns(10.0, 0.0, 1.0, lambda v: 1e-6 * (0.5 - v))) == math.inf


def test_first_crossing_in_either_sense():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    level = numpy.full(4, 0.5)
    assert sizing.first_crossing(time, numpy.array([0.0, 0.0, 1.0, 1.0]), level, True) == pytest.approx(1.5)
    assert sizing.first_crossing(time, numpy.array([1.0, 1.0, 0.0, 0.0]), level, False) == pytest.approx(1.5)
    assert sizing.first_crossing(time, numpy.array([1.0, 1.0, 0.0, 0.0]), level, True) == math.inf


def test_write_times_refuse_a_word_line_that_never_rose(cell_description):
    time = numpy.linspace(0.0, 1e-9, 5)
    flat = numpy.zeros(5)
    table = {"time": time, "v(wl)": flat, "v(trip1)": flat + 1.0, "v(xw1.qb)": flat, "v(xw0.qb)": flat}
    with pytest.raises(ngspice.SimulationError, match="word line"):
        sizing.write_times(cell_description, table)


def test_batch_matches_single_candidates(cell_description):
    first = plan_candidate()
    second = {name: (w + 0.1, l) for name, (w, l) in first.items()}
    batch = {name: (numpy.array([[first[name][0]], [second[name][0]]]),
                    numpy.array([[first[name][1]], [second[name][1]]])) for name in first}
    together = equations.figures(equations.cell(cell_description, batch))
    for row, sizes in enumerate((first, second)):
        alone = equations.figures(equations.cell(cell_description, sizes))
        for name, value in alone.items():
            assert together[name][row, 0] == pytest.approx(float(value), abs=1e-6)


# SIZING

def test_sizing_meets_targets_or_lists_the_miss(cell_description, sized):
    for name, bound in sized.targets.items():
        value = sized.figures[name]
        missed = value > bound if name.endswith("_ns") else value < bound
        assert missed == (name in sized.misses)
    assert sized.meets == (not sized.misses)


def test_write_time_bound_is_a_greatest_value():
    targets = {"write1_ns": 1.0}
    assert sizing.slacks({"write1_ns": numpy.array(0.9)}, targets).min() > 0
    assert sizing.slacks({"write1_ns": numpy.array(1.1)}, targets).min() < 0
    assert sizing.slacks({"write1_ns": numpy.array(numpy.inf)}, targets).min() < 0


def test_sizes_on_grid_in_range_and_in_bins(cell_description, sized):
    step = cell_description.targets.grid_um
    for spec in cell_description.devices:
        w, l = sized.sizes[spec.name]
        assert spec.w_range[0] <= w <= spec.w_range[1]
        assert spec.l_range[0] <= l <= spec.l_range[1]
        for value, low in ((w, spec.w_range[0]), (l, spec.l_range[0])):
            assert abs((value - low) / step - round((value - low) / step)) < 1e-6
        kit.check_size(spec.model, w, l, spec.name)


def test_choose_takes_the_larger_smallest_slack_in_either_order():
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


def test_first_flip_is_the_first_lost_level_in_either_sweep_direction():
    rising = numpy.array([0.1, 0.2, 0.3, 0.4])
    assert sizing.first_flip(rising, numpy.array([1.8, 1.8, 0.0, 0.0]), lambda qb: qb < 0.9) == 0.3
    falling = rising[::-1]
    assert sizing.first_flip(falling, numpy.array([0.0, 0.0, 1.8, 1.8]), lambda qb: qb > 0.9) == 0.2
    assert sizing.first_flip(rising, numpy.full(4, 1.8), lambda qb: qb < 0.9) is None


def test_open_window_edge_counts_as_a_miss():
    figures = {"write1_overdrive_mv": numpy.array(150.0), "write0_margin_mv": numpy.array(150.0),
               "half_window_mv": numpy.array(numpy.inf), "v_lo_mv": numpy.array(300.0),
               "v_hi_mv": numpy.array(numpy.inf)}
    targets = {"write1_overdrive_mv": 100.0, "write0_margin_mv": 100.0, "half_window_mv": 100.0}
    assert sizing.slacks(figures, targets).min() < 0


# NGSPICE RUNNER

def test_runner_raises_on_a_missing_value(tmp_path):
    job = ngspice.Job("missing value", "r1 a 0 1k\nv1 a 0 1", "op\nlet present = v(a)\nprint present",
                      names=("present", "absent"))
    with pytest.raises(ngspice.SimulationError, match="absent"):
        ngspice.run(job, folder=tmp_path / "run")


@pytest.mark.parametrize("text", ["x = 1.2.3", "x = nan", "x = ", "x = 4.0e-0x", "x = inf"])
def test_runner_raises_on_a_garbled_value(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_values(f"Circuit: test\n{text}\n", ("x",))


def test_runner_raises_on_a_value_printed_twice_with_different_figures():
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_values("x = 1.0\nx = 2.0\n", ("x",))


def test_runner_raises_on_a_failed_run(tmp_path):
    job = ngspice.Job("failed run", "x1 a 0 nokit_device w=1 l=1\nv1 a 0 1", "op\nprint v(a)")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(job, folder=tmp_path / "run")


def test_runner_reads_a_value(tmp_path):
    job = ngspice.Job("divider", "r1 a b 1k\nr2 b 0 1k\nv1 a 0 1", "op\nlet half = v(b)\nprint half",
                      names=("half",))
    assert ngspice.run(job, folder=tmp_path / "run").values["half"] == pytest.approx(0.5)


# FIT FILE

def test_fit_file_says_how_it_was_generated():
    first = devices.DEFAULT_FIT.read_text().splitlines()[0]
    assert first.startswith("# Generated by `python -m jambit.devices fit")
    models = devices.load()
    for flavour in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_hvt", "pfet_01v8_lvt"):
        assert f"sky130_fd_pr__{flavour}" in models
