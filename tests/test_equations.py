import math
import tomllib
from pathlib import Path

import numpy
import pytest

from jambit.core import ngspice
from jambit.study import devices, equations, verify

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"

TRIP_TOLERANCE_MV = 40.0
EDGE_TOLERANCE_MV = 60.0
WRITE_TIME_FACTOR = 1.5


# the plan's flavours, with an lvt P1, for its candidate
PLAN_FLAVOURS = {"N1": "high", "P1": "low", "N2": "high", "P2": "high", "N3": "low"}

# (label, corner, vdd, temp): the sized cell at a typical and at the hard write point, and the
# plan's candidate at the typical point
POINTS = (("sized", "tt", 1.80, 25.0), ("sized", "fs", 1.62, -40.0), ("plan candidate", "tt", 1.80, 25.0))
IDS = [f"{label} {corner} {vdd} {temp:g}" for label, corner, vdd, temp in POINTS]


def plan_candidate():
    table = tomllib.loads((CASES / "plan_candidate.toml").read_text())["sizes"]
    return {name: tuple(value) for name, value in table.items()}


@pytest.fixture(scope="module")
def compared(cell_description, sized):
    """Equation and ngspice figures at each of POINTS."""
    found = {}
    for label, corner, vdd, temp in POINTS:
        sizes, flavours = ((sized.sizes, sized.flavours) if label == "sized"
                           else (plan_candidate(), PLAN_FLAVOURS))
        c = equations.cell(cell_description, sizes, devices.load_point(corner, temp), flavours, vdd=vdd)
        estimate = {k: float(v) for k, v in equations.figures(c).items()}
        simulated = verify.simulate(cell_description, sizes, flavours, corner, vdd, temp,
                                    benches=("window", "write"))
        found[(label, corner, vdd, temp)] = (estimate, simulated)
    return found


# EQUATIONS AGAINST NGSPICE

@pytest.mark.parametrize("point", POINTS, ids=IDS)
@pytest.mark.parametrize("figure", ["trip_n1p1_mv", "trip_n2p2_mv"])
def test_trip_point_within_40_mv_of_ngspice(compared, point, figure):
    estimate, simulated = compared[point]
    assert abs(estimate[figure] - simulated[figure]) <= TRIP_TOLERANCE_MV


@pytest.mark.parametrize("point", POINTS, ids=IDS)
@pytest.mark.parametrize("figure", ["v_lo_mv", "v_hi_mv"])
def test_window_edge_within_60_mv_of_ngspice(compared, point, figure):
    estimate, simulated = compared[point]
    assert math.isfinite(simulated[figure])
    assert abs(estimate[figure] - simulated[figure]) <= EDGE_TOLERANCE_MV


@pytest.mark.parametrize("point", POINTS, ids=IDS)
@pytest.mark.parametrize("figure, simulated_name", [("write1_ns", "write1_latch_ns"),
                                                    ("write0_ns", "write0_latch_ns")])
def test_time_to_latch_within_a_factor_1_5_of_ngspice(compared, point, figure, simulated_name):
    estimate, simulated = compared[point]
    assert math.isfinite(simulated[simulated_name])
    ratio = estimate[figure] / simulated[simulated_name]
    assert 1 / WRITE_TIME_FACTOR <= ratio <= WRITE_TIME_FACTOR


def test_slew_against_a_hand_calculation():
    # 1 uA into 10 fF moves a node by 1 V in 10 ns
    assert float(equations.slew_ns(10.0, 0.0, 1.0, lambda v: numpy.full_like(v, 1e-6))) == pytest.approx(10.0)
    assert float(equations.slew_ns(10.0, 1.0, 0.0, lambda v: numpy.full_like(v, 1e-6))) == pytest.approx(10.0)
    # twice the current, half the time
    assert float(equations.slew_ns(10.0, 0.0, 1.0, lambda v: numpy.full_like(v, 2e-6))) == pytest.approx(5.0)


def test_slew_never_arrives_when_the_current_reverses():
    assert float(equations.slew_ns(10.0, 0.0, 1.0, lambda v: 1e-6 * (0.5 - v))) == math.inf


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
