from pathlib import Path
from types import SimpleNamespace

import pytest

from jambit.core import description
from jambit.study import tracking, vpc

ROOT = Path(__file__).resolve().parents[1]

UNIT = vpc.Unit(5.73, 1.09)
VDDS = (1.62, 1.80, 1.98)
TEMPS = (-40.0, 25.0, 125.0)
OHMS = {(p, t): 134.4 for p in tracking.PASSIVES for t in TEMPS}


def ratio_source(units=200, first=50):
    return tracking.Source("ratio", (), (), UNIT, units, 2, first)


def windows_of(centres):
    """Windows 300 mV wide around the given centre per (corner, vdd, temp), in V."""
    return {point: (centre - 0.15, centre + 0.15) for point, centre in centres.items()}


def flat_windows(corner, share, shift=0.0):
    """A centre at share x VDD everywhere, moved by shift at 1.98 V and 125 C."""
    return {(corner, v, t): share * v + (shift if (v, t) == (1.98, 125.0) else 0.0)
            for v in VDDS for t in TEMPS}


# QUANTISED OFFSET

def test_tester_code_and_offset_against_a_hand_calculation():
    windows = windows_of(flat_windows("tt", 0.519 / 1.8, shift=-0.0157))
    die = tracking.trim_die(ratio_source(), None, OHMS, windows, "tt", None, VDDS, TEMPS)

    # code 8 puts (50 + 8) / 200 x 1.80 V = 522 mV on VPC, 3 mV above the centre
    assert die.code == 8
    assert die.offsets[(1.80, 25.0)] == pytest.approx(0.003, abs=1e-9)
    assert die.offsets[(1.98, 125.0)] == pytest.approx(58 / 200 * 1.98 - (0.519 * 1.1 - 0.0157),
                                                       abs=1e-9)
    assert die.worst == ((1.98, 125.0), pytest.approx(die.offsets[(1.98, 125.0)]))
    assert die.unquantised[(1.80, 25.0)] == pytest.approx(0.0, abs=1e-12)


def _evaluation(worsts):
    dies = []
    for index, worst in enumerate(worsts):
        offsets = {(1.80, 25.0): 0.0, (1.98, 125.0): worst}
        dies.append(tracking.Die("tt", None, 8, 0.29, offsets, offsets, {}, {}))
    return tracking.Evaluation(ratio_source(), dies)


@pytest.mark.parametrize("worsts", [(0.012, -0.019), (-0.019, 0.012)])
def test_worst_die_is_the_larger_offset_in_either_order(worsts):
    evaluation = _evaluation(worsts)
    assert evaluation.worst_offset == pytest.approx(0.019)
    assert evaluation.worst.worst[1] == pytest.approx(-0.019)


def _options(**worst):
    return {name: SimpleNamespace(worst_offset=value) for name, value in worst.items()}


@pytest.mark.parametrize("found, chosen", [
    (_options(ratio=0.0256, section=0.0193), "section"),
    (_options(section=0.0193, ratio=0.0256), "section"),
    (_options(ratio=0.0193, section=0.0256), "ratio"),
    (_options(section=0.0256, ratio=0.0193), "ratio"),
    (_options(ratio=0.0200, section=0.0195), "ratio"),  # within 1 mV: the plan's order
    (_options(ratio=0.0206, section=0.0195), "section"),
])
def test_option_choice_by_worst_offset(found, chosen):
    assert tracking.choose(found, vpc.SOURCE_OPTIONS) == chosen


def test_option_choice_needs_options_it_knows():
    with pytest.raises(ValueError):
        tracking.choose({}, vpc.SOURCE_OPTIONS)
    with pytest.raises(ValueError):
        tracking.choose(_options(fifth=0.01), vpc.SOURCE_OPTIONS)


# TAPS

def test_taps_hold_every_die_at_the_least_and_the_finest_step():
    centres = {**flat_windows("tt", 0.50 / 1.8), **flat_windows("ss", 0.54 / 1.8)}
    windows = windows_of(centres)
    placed, least, finest, ratios = tracking.place_taps(ratio_source(), None, OHMS, windows,
                                                        ("tt", "ss"), VDDS, TEMPS)
    assert least == 200  # 1 / 0.005
    assert least < finest <= int(13 / (0.04 / 1.8))
    assert placed.units == least
    finer, _, _, _ = tracking.place_taps(ratio_source(), None, OHMS, windows, ("tt", "ss"),
                                         VDDS, TEMPS, units=finest)
    for source in (placed, finer):
        low = source.positions[1] / source.units
        high = source.positions[-2] / source.units
        assert all(low <= ratio <= high for ratio in ratios)


def test_taps_fall_back_to_the_coarsest_step_when_the_dies_spread_too_far():
    centres = {**flat_windows("tt", 0.30 / 1.8), **flat_windows("ss", 0.90 / 1.8)}
    windows = {p: (c - 0.05, c + 0.05) for p, c in centres.items()}
    placed, least, finest, _ = tracking.place_taps(ratio_source(), None, OHMS, windows,
                                                   ("tt", "ss"), VDDS, TEMPS)
    assert placed.units == least == finest == 200
    evaluation = tracking.evaluate(placed, None, OHMS, windows, ("tt", "ss"), VDDS, TEMPS)
    assert not evaluation.codes_inside


@pytest.mark.parametrize("units, first, spacing", [(200, 190, 1), (10, 0, 1), (200, 0, 0),
                                                   (200, -1, 1)])
def test_taps_outside_the_string_are_refused(units, first, spacing):
    with pytest.raises(ValueError):
        tracking.Source("ratio", (), (), UNIT, units, 2, first, spacing)


# OPTION 4 IN NGSPICE

ELEMENT = tracking.section_element("low", 2.0, 1.5)


@pytest.fixture(scope="module")
def section_source():
    return tracking.Source("section", ((ELEMENT, 4),), (), UNIT, 200, 2, 50)


def test_option_4_tap_levels_against_a_hand_calculation(section_source):
    found = tracking.simulate_ladder(section_source, [("tt", None)], (25.0,), (1.62, 1.80))
    levels, current = found[("tt", None, 25.0, 1.80)]

    # the ladder from unit counts and the kit's unit, head included; the section from its current
    ladder = 200 * UNIT.ohm(25.0) / 2
    top = current * ladder
    section_ohm = (1.80 - top) / current
    assert 1e3 < section_ohm < 5e3
    for code, level in enumerate(levels):
        assert level == pytest.approx(top * (50 + code) / 200, abs=1e-3)


def test_table_solve_against_the_drawn_ladder(section_source):
    tables = tracking.tabulate([ELEMENT], ("tt",), (125.0,), (1.62, 1.98))
    ohms = tracking.unit_ohms(UNIT, (125.0,))
    found = tracking.simulate_ladder(section_source, [("tt", "high")], (125.0,), (1.62, 1.98))
    for vdd in (1.62, 1.98):
        bottom, top, _ = tracking.ends(section_source, tables, ohms, "tt", "high", 125.0, vdd)
        levels, _ = found[("tt", "high", 125.0, vdd)]
        assert abs(levels - tracking.tap_levels(section_source, bottom, top)).max() < 0.5e-3


def test_a_missing_table_is_refused(section_source):
    tables = tracking.Tables({1.8: [0.0, 1.8]}, {})
    with pytest.raises(KeyError, match="no table"):
        tracking.ends(section_source, tables, OHMS, "tt", None, 25.0, 1.8)


def test_description_without_a_section_table_is_refused():
    case = description.load(ROOT / "tests" / "cases" / "description" / "good.toml")
    with pytest.raises(ValueError, match=r"no \[section\] table"):
        vpc.section_elements(case)


@pytest.mark.parametrize("first, second", [((0.0165, 0.0076), (0.012, 0.0060)),
                                           ((0.012, 0.0060), (0.0165, 0.0076))])
def test_bound_adds_half_the_largest_step_of_each_die(first, second):
    dies = []
    for unquantised, step in (first, second):
        offsets = {(1.80, 25.0): 0.0, (1.98, 125.0): -unquantised}
        steps = {(1.80, 25.0): step - 0.001, (1.98, 125.0): step}
        dies.append(tracking.Die("fs", "high", 5, 0.33, offsets, offsets, {}, steps))
    assert tracking.Evaluation(ratio_source(), dies).bound == pytest.approx(0.0165 + 0.0038)
