from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from jambit.study import devices, equations, vpc

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = (1.62, 1.80, 1.98)


def tt_25(corner, temp):
    return devices.load()


@pytest.fixture(scope="module")
def inverter(cell_description, sized):
    c = equations.cell(cell_description, sized.sizes, devices.load(), sized.flavours, vdd=1.8)
    return c.n2, c.p2


@pytest.fixture(scope="module")
def tt_centres(cell_description, sized):
    points = [("tt", vdd, 25.0) for vdd in SUPPLIES]
    return vpc.window_centres(cell_description, sized.sizes, sized.flavours, points, tt_25)


@pytest.fixture(scope="module")
def tt_study(cell_description, sized, tt_centres):
    return vpc.study(cell_description, sized.sizes, sized.flavours, tt_centres, models=tt_25)


# TAP LEVELS

def test_tap_levels_against_a_hand_calculation():
    # 16 taps from unit 80 of a 200-unit ladder between 0 and 1.8 V: 0.72 V up in 9 mV steps
    levels = vpc.tap_levels(200, numpy.arange(80, 96), 0.0, 1.8)
    assert levels.shape == (16,)
    assert levels[0] == pytest.approx(0.720, abs=1e-12)
    assert levels[15] == pytest.approx(0.855, abs=1e-12)
    assert numpy.diff(levels) == pytest.approx(numpy.full(15, 0.009), abs=1e-12)


def test_tap_levels_per_point():
    levels = vpc.tap_levels(100, [10, 50], numpy.array([0.0, 0.5]), numpy.array([1.0, 1.5]))
    assert levels == pytest.approx(numpy.array([[0.1, 0.6], [0.5, 1.0]]))


@pytest.mark.parametrize("units, positions", [
    (200, numpy.arange(190, 206)),  # past the top end
    (200, numpy.arange(-1, 15)),  # below the bottom end
    (200, numpy.array([], dtype=int)),
    (200, numpy.array([80.5, 81.5])),
    (0, numpy.arange(16)),
    (200.0, numpy.arange(16)),
])
def test_tap_levels_refuse_a_bad_ladder(units, positions):
    with pytest.raises(ValueError):
        vpc.tap_levels(units, positions, 0.0, 1.8)


def test_tap_level_at_the_top_end_is_allowed():
    assert vpc.tap_levels(200, [200], 0.0, 1.8)[0] == pytest.approx(1.8)


# CODE CHOICE

CENTRES = numpy.array([0.600, 0.620])
BETTER = [0.602, 0.619]  # worst 2 mV
WORSE = [0.596, 0.623]  # worst 4 mV


@pytest.mark.parametrize("levels, code", [([BETTER, WORSE], 0), ([WORSE, BETTER], 1)])
def test_code_with_the_least_worst_residual(levels, code):
    chosen, worst, point = vpc.choose_code(levels, CENTRES)
    assert chosen == code
    assert worst == pytest.approx(0.002)
    assert point == 0


def test_worst_point_is_the_larger_residual():
    _, worst, point = vpc.choose_code([[0.601, 0.623]], CENTRES)
    assert (worst, point) == (pytest.approx(0.003), 1)


def test_tied_codes_go_to_the_lower_code():
    # 0.605 - 0.600 and 0.610 - 0.605 differ in the last bits of a float
    assert vpc.choose_code([[0.600], [0.610]], [0.605])[0] == 0
    assert vpc.choose_code([[0.610], [0.600]], [0.605])[0] == 0


@pytest.mark.parametrize("levels, centres", [
    (numpy.zeros((0, 2)), CENTRES),  # no codes
    (numpy.zeros((2, 0)), numpy.zeros(0)),  # no points
    ([BETTER], [0.600, numpy.nan]),  # an open window has no centre
    ([BETTER], [0.600, numpy.inf]),
    ([BETTER], [0.600]),  # one centre short
    ([0.600, 0.620], CENTRES),  # not codes by points
])
def test_code_choice_refuses_bad_input(levels, centres):
    with pytest.raises(ValueError):
        vpc.choose_code(levels, centres)


def test_unquantised_ratio_against_a_hand_calculation():
    # residuals 1.62 f - 0.55 and 1.98 f - 0.68 balance at f = 1.23 / 3.6
    ratio, worst, point = vpc.best_ratio([0.0, 0.0], [1.62, 1.98], [0.55, 0.68])
    assert ratio == pytest.approx(1.23 / 3.6)
    assert worst == pytest.approx(1.62 * 1.23 / 3.6 - 0.55)
    assert point in (0, 1)


def test_unquantised_ratio_refuses_a_reversed_ladder():
    with pytest.raises(ValueError):
        vpc.best_ratio([1.0], [0.5], [0.7])


def test_ladder_design_centres_the_codes():
    ladder = vpc.design_ladder([numpy.zeros(1)], [numpy.full(1, 1.8)], [numpy.full(1, 0.7632)],
                               [200])
    # 0.765 V at unit 85 is the nearest tap; it becomes code 7 or 8 of the 16
    assert 85 - ladder.first in (7, 8)


def test_least_units_meet_the_step_limit():
    assert vpc.least_units([numpy.array([1.62, 1.98])], [numpy.zeros(2)],
                           [numpy.array([1.62, 1.98])]) == 200
    assert vpc.least_units([numpy.array([0.7])], [numpy.zeros(1)], [numpy.array([1.8])]) == 78


# UNIT RESISTOR

def test_unit_resistor_reaches_the_wanted_resistance():
    unit = vpc.unit_for(650.0)
    assert unit.w == 1.41
    assert unit.l >= vpc.LEAST_LENGTH
    assert unit.ohm(25.0) == pytest.approx(650.0, rel=0.01)


def test_unit_resistor_below_the_widest_class_is_refused():
    with pytest.raises(ValueError):
        vpc.unit_for(50.0)


# SOURCE ENDS

def test_open_replica_sits_at_the_trip_point(inverter):
    n2, p2 = inverter
    found = vpc.ends("replica-vss", n2, p2, 1.8, 1e15, 8)
    assert float(found.top) == pytest.approx(float(equations.trip_point(n2, p2, 1.8)), abs=1e-5)
    assert abs(float(found.shift)) < 1e-5


def test_ladder_to_vss_pulls_the_replica_down_and_copies_hold_it(inverter):
    n2, p2 = inverter
    few = vpc.ends("replica-vss", n2, p2, 1.8, 50e3, 4)
    many = vpc.ends("replica-vss", n2, p2, 1.8, 50e3, 16)
    assert float(few.shift) < float(many.shift) < 0
    assert float(many.supply) > float(many.top) / 50e3


def test_ladder_to_vdd_pulls_the_replica_up(inverter):
    n2, p2 = inverter
    assert float(vpc.ends("replica-vdd", n2, p2, 1.8, 50e3, 8).shift) > 0


def test_diode_ends_sit_inside_the_rails(inverter):
    n2, p2 = inverter
    found = vpc.ends("diode-both", n2, p2, numpy.array(SUPPLIES), 50e3, 8)
    assert numpy.all(found.bottom > 0.2) and numpy.all(found.top < numpy.array(SUPPLIES) - 0.2)
    current = (found.top - found.bottom) / 50e3
    assert found.supply == pytest.approx(current)


def test_unknown_source_is_refused(inverter):
    with pytest.raises(ValueError):
        vpc.ends("bandgap", *inverter, 1.8, 50e3, 8)


# STUDY

def test_study_holds_every_option_and_corner(tt_study, tt_centres):
    assert list(tt_study.options) == list(vpc.OPTIONS)
    for option, chosen in tt_study.options.items():
        assert chosen.worst == min(v.worst for v in tt_study.variants[option])
        fit = chosen.corners["tt"]
        assert 0 <= fit.code < vpc.TAPS
        centres = numpy.array([tt_centres[("tt", vdd, 25.0)] for vdd in SUPPLIES])
        assert fit.residual == pytest.approx(fit.vpc - centres)
        assert fit.worst == pytest.approx(numpy.abs(fit.residual).max())
        assert fit.worst >= fit.tracking - 1e-9
        assert chosen.step_within_limit


def test_ratio_ladder_gives_k_vdd(tt_study):
    chosen = tt_study.options["ratio"]
    fit = chosen.corners["tt"]
    ratio = (chosen.ladder.first + fit.code) / chosen.ladder.units
    assert fit.vpc == pytest.approx(ratio * numpy.array(SUPPLIES))


@pytest.mark.parametrize("centres, options", [
    ({}, vpc.OPTIONS),
    ({("tt", 1.8, 25.0): numpy.nan}, vpc.OPTIONS),
    ({("zz", 1.8, 25.0): 0.6}, vpc.OPTIONS),
    ({("tt", 1.8, 25.0): 0.6}, ("bandgap",)),
    ({("tt", 1.8, 25.0): 0.6}, ()),
])
def test_study_refuses_bad_input(cell_description, sized, centres, options):
    with pytest.raises(ValueError):
        vpc.study(cell_description, sized.sizes, sized.flavours, centres, options=options,
                  models=tt_25)


# OPTION CHOICE

def _result(**worst):
    return SimpleNamespace(options={o: SimpleNamespace(worst=w) for o, w in worst.items()})


def test_option_with_the_least_worst_residual():
    assert vpc.choose(_result(replica=0.012, diode=0.020, ratio=0.008)) == "ratio"
    assert vpc.choose(_result(replica=0.008, diode=0.020, ratio=0.012)) == "replica"


def test_options_within_a_millivolt_go_by_the_plan():
    assert vpc.choose(_result(replica=0.0109, diode=0.020, ratio=0.0100)) == "replica"
    assert vpc.choose(_result(replica=0.0111, diode=0.020, ratio=0.0100)) == "ratio"
    assert vpc.choose(_result(diode=0.0105, ratio=0.0100)) == "diode"


def test_option_choice_needs_an_option():
    with pytest.raises(ValueError):
        vpc.choose(_result())


# NGSPICE

def _checked(cell_description, sized, option):
    centres = {("tt", 1.8, 25.0): 0.62}
    found = vpc.study(cell_description, sized.sizes, sized.flavours, centres, options=(option,),
                      models=tt_25)
    variant = found.variants[option][0]
    job = vpc.check_job(cell_description, sized.sizes, sized.flavours, variant, "tt", 1.8, 25.0)
    assert " m=" not in job.netlist
    return variant.corners["tt"], vpc.ngspice.run(job).values


def test_ratio_ladder_matches_ngspice(cell_description, sized):
    fit, values = _checked(cell_description, sized, "ratio")
    assert values["vpc"] == pytest.approx(float(fit.vpc[0]), abs=0.1e-3)
    assert values["ladder_current"] == pytest.approx(float(fit.current[0]), rel=0.01)


def test_replica_ladder_matches_ngspice(cell_description, sized):
    fit, values = _checked(cell_description, sized, "replica")
    assert values["ladder_current"] == pytest.approx(float(fit.current[0]), rel=0.02)
    assert values["vpc"] == pytest.approx(float(fit.vpc[0]), abs=vpc.CHECK_TOLERANCE_V)
