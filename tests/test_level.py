import math

import numpy
import pytest

from jambit.core import ngspice
from jambit.core.errors import DescriptionError
from jambit.core.ngspice import SimulationError
from jambit.study import level

GENERATOR = level.Generator()


# RATIOS

def test_ratio_counts_units_below_the_top():
    assert level.ratio(GENERATOR, 0) == 0
    assert level.ratio(GENERATOR, 8) == pytest.approx(8 / 133)
    assert level.ratio(level.Generator(first=2, step=3), 4) == pytest.approx(14 / 133)


def test_codes_step_about_0_75_percent_up_to_0_2_v():
    step = level.ideal_dv(GENERATOR, 1, 1.80)
    assert step == pytest.approx(0.0135, abs=0.0003)
    assert level.ideal_dv(GENERATOR, 15, 1.80) == pytest.approx(0.203, abs=0.001)


def test_nearest_codes_of_the_tables():
    assert level.nearest_code(GENERATOR, 0.10) == 7
    assert level.nearest_code(GENERATOR, 0.20) == 15


# LEVEL BY HAND

def test_read_level_and_code_0_against_hand_calculation():
    found = level.levels(GENERATOR, "tt", None, 25.0, vdds=(1.80,), codes=(0, 8))
    # 8 of 133 units above the tap: VWL = 1.80 (1 - 8/133) = 1.6917 V
    assert found[(1.80, 8)]["vwl_v"] == pytest.approx(1.80 * (1 - 8 / 133), abs=10e-3)
    assert found[(1.80, 0)]["dv_v"] == pytest.approx(0.0, abs=3e-3)


# NETLIST

def test_netlist_takes_the_code_s_tap():
    generator_cell = level.cell(GENERATOR, 8)
    assert generator_cell.device("NREF_0").gate == "d125"
    assert generator_cell.device("RNREF").gate == "d125"
    assert [p.name for p in generator_cell.ports] == ["VDD", "VSS", "EN", "WE", "VWL"]
    assert len(generator_cell.resistors) == 133 + 34


def test_top_tap_bypasses_the_buffer():
    top = level.cell(GENERATOR, 0)
    assert top.device("PBY_0").gate == "enb"
    assert top.device("NEN").gate == "VSS"
    assert level.cell(GENERATOR, 1).device("PBY_0").gate == "VDD"


def test_netlist_repeats_instances_instead_of_multiplying():
    text = level.subcircuit(GENERATOR, 8)
    assert " m=" not in text
    assert text.count("XPPASS_") == GENERATOR.main * GENERATOR.pass_ratio


def test_netlist_uses_only_the_allowed_devices():
    text = level.subcircuit(GENERATOR, 8)
    models = {line.split()[-3] for line in text.splitlines() if line.startswith("X")
              and "res_high_po" not in line}
    models |= {line.split()[-2] for line in text.splitlines() if "res_high_po" in line}
    assert models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
                      "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
                      "sky130_fd_pr__res_high_po_0p35"}


@pytest.mark.parametrize("code", [-1, 16, 2.0, True, "3", None])
def test_code_outside_the_taps_is_refused(code):
    with pytest.raises(DescriptionError, match=r"code .* is outside 0 to 15"):
        level.cell(GENERATOR, code)


@pytest.mark.parametrize("change, message", [
    ({"mirror": (0.42, 0.2)}, r"PDIO_0: sky130_fd_pr__pfet_01v8_lvt needs L of at least 0\.35"),
    ({"pair": (0.3, 0.5)}, r"NOUT_0: W=0\.3 um, L=0\.5 um lies in no model bin"),
    ({"unit_l": 0.3}, r"R0: res_high_po needs L of at least 0\.51"),
])
def test_device_outside_the_kit_is_refused(change, message):
    generator = level.Generator(**change)
    with pytest.raises(DescriptionError, match=message):
        level.cell(generator, 8)


def test_resistor_width_outside_the_classes_is_refused():
    with pytest.raises(DescriptionError, match="no width class of 0.5 um"):
        level.Generator(unit_w=0.5)


def test_taps_that_do_not_fit_the_divider_are_refused():
    with pytest.raises(DescriptionError, match="16 taps from 0 units below the top in steps of 1 "
                                               "do not fit a divider of 15 units"):
        level.Generator(units=15)


# FIELDS

def test_mapping_round_trip():
    assert level.Generator.from_mapping(GENERATOR.as_mapping()) == GENERATOR


@pytest.mark.parametrize("name, value, message", [
    ("units", "many", "units must be a whole number of at least 1, got 'many'"),
    ("units", True, "units must be a whole number"),
    ("step", 0, "step must be a whole number of at least 1, got 0"),
    ("first", -1, "first must be a whole number of at least 0"),
    ("unit_l", -2.0, r"unit_l must be a length above zero in um, got -2\.0"),
    ("unit_l", math.nan, "unit_l must be a length above zero"),
    ("pair", [0.42], r"pair must be \[w, l\] in um, got \(0\.42,\)"),
    ("pair", ["a", 0.5], r"pair must be \[w, l\] in um"),
    ("trim", 2.0, r"trim must be \[w, l\] in um, got 2\.0"),
])
def test_garbled_field_is_refused(name, value, message):
    data = GENERATOR.as_mapping()
    data[name] = value
    with pytest.raises(DescriptionError, match=message):
        level.Generator.from_mapping(data)


def test_missing_field_is_refused():
    data = GENERATOR.as_mapping()
    del data["step"]
    with pytest.raises(DescriptionError, match="level generator: field step missing"):
        level.Generator.from_mapping(data)


def test_unknown_field_is_refused():
    data = dict(GENERATOR.as_mapping(), steps=2)
    with pytest.raises(DescriptionError, match="unknown field steps"):
        level.Generator.from_mapping(data)


def test_a_table_is_required():
    with pytest.raises(DescriptionError, match="expected a table, got list"):
        level.Generator.from_mapping([])


# PICKING

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_largest_and_least_in_both_orders(order):
    values = {"a": {"recovery_ns": 3.1}, "b": {"recovery_ns": 5.2}}
    rows = {key: values[key] for key in order}
    assert level.worst(rows, "recovery_ns") == "b"
    assert level.worst(rows, "recovery_ns", largest=False) == "a"


def test_worst_of_nothing_is_refused():
    with pytest.raises(ValueError, match="no rows"):
        level.worst({}, "droop_mv")


@pytest.mark.parametrize("temps", [(-40.0, 125.0), (125.0, -40.0)])
def test_die_spread_takes_least_and_largest_in_both_orders(temps):
    errors = {-40.0: -2e-3, 125.0: 1e-3}
    table = {("tt", None, temp, 1.80, 8): {"error_v": errors[temp]} for temp in temps}
    table[("ss", "high", 25.0, 1.80, 8)] = {"error_v": 4e-3}
    table[("tt", None, 25.0, 1.80, 9)] = {"error_v": 9e-3}
    spreads = level.die_spread(table, 8)
    assert spreads[("tt", None)] == (-2e-3, 1e-3)
    assert spreads[("ss", "high")] == (4e-3, 4e-3)


def test_spread_of_a_code_not_run_is_refused():
    with pytest.raises(ValueError, match="no levels at code 3"):
        level.die_spread({("tt", None, 25.0, 1.80, 8): {"error_v": 0.0}}, 3)


# WAVEFORMS

def test_settling_time_of_an_exponential():
    time_s = numpy.linspace(0, 20e-9, 20001)
    start = 2e-9
    values = 1.7 - 0.1 * numpy.exp(-numpy.clip(time_s - start, 0, None) / 1e-9)
    values[time_s < start] = 1.7
    assert level.settle_ns(time_s, values, 1.7, 2e-3, start) == pytest.approx(math.log(50),
                                                                               abs=2e-3)


def test_settling_counts_a_late_excursion():
    time_s = numpy.linspace(0, 10e-9, 1001)
    values = numpy.full_like(time_s, 1.7)
    values[(time_s > 6e-9) & (time_s < 7e-9)] = 1.71
    assert level.settle_ns(time_s, values, 1.7, 2e-3, 1e-9) == pytest.approx(6.0, abs=0.02)


def test_a_waveform_that_stays_put_settles_at_once():
    time_s = numpy.linspace(0, 10e-9, 11)
    assert level.settle_ns(time_s, numpy.full(11, 1.7), 1.7, 2e-3, 1e-9) == 0.0


def test_a_waveform_that_never_settles_raises():
    time_s = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(level.SettleError, match=r"still \+3\.00 mV"):
        level.settle_ns(time_s, numpy.full(11, 1.703), 1.7, 2e-3, 1e-9)


def test_no_waveform_after_the_event_raises():
    with pytest.raises(SimulationError, match="no waveform"):
        level.settle_ns([0.0, 1e-9], [1.7, 1.7], 1.7, 2e-3, 5e-9)


# UNUSABLE RUNS

def _result(values=None, vectors=None):
    return ngspice.Result(values or {}, vectors or {}, None, "")


def test_a_level_outside_the_supply_raises():
    with pytest.raises(SimulationError, match="is no level"):
        level.levels_from(_result({"vwl_0": 0.0}), GENERATOR, 8, (1.80,))


def test_a_level_that_was_not_printed_raises():
    with pytest.raises(SimulationError, match="vwl_0: no value printed"):
        level.levels_from(_result({}), GENERATOR, 8, (1.80,))


def test_a_generator_that_draws_nothing_raises():
    with pytest.raises(SimulationError, match="draws"):
        level.currents_from(_result({"active_a": 0.0, "standby_a": 1e-9}))


def test_a_droop_run_that_moves_before_the_select_raises():
    time_s = numpy.linspace(0, 4e-9, 401)
    vwl = 1.7 + 1e-3 * time_s / 4e-9
    table = {"time": time_s, "v(vwl)": vwl, "v(wl0)": vwl, "i(vgen)": -vwl * 1e-5}
    with pytest.raises(SimulationError, match="not steady"):
        level.droop_from(_result(vectors={"droop.txt": table}), 1.80)


# DROOP BENCH AGAINST A HAND CALCULATION

COX_FF_PER_UM2 = 8.3  # 1.8 V gate oxide of about 4.15 nm
OVERLAP_FF_PER_UM = 0.24  # nfet cgdo, each side
ACCESS = (1.92, 0.53)  # N3 of the sized cell, um
ACCESS_VT = 0.45  # nfet_01v8_lvt with its source near VPC, V
CHARGE_FACTOR = 1.5


def test_charge_from_the_generator_against_the_row_s_gate_charge():
    # The extra charge that the generator's supply delivers after the select is the row's:
    # per cell the channel Cox W L (VWL - VPC - Vt), both overlaps and the wiring, at VWL.
    # A row of twice or half the cells falls outside the factor.
    result = ngspice.run(level.droop_job(GENERATOR, 7, "tt", None, 25.0, 1.80))
    table = result.vectors["droop.txt"]
    time_s, current, vwl = table["time"], -table["i(vgen)"], table["v(vwl)"]
    start = level.SELECT_NS * 1e-9
    after = time_s >= start
    quiet = current[time_s < start][-1]
    delivered = numpy.trapezoid(current[after] - quiet, time_s[after])
    level_v = float(vwl[-1])
    w, l = ACCESS
    per_cell_fc = (COX_FF_PER_UM2 * w * l * (level_v - level.VPC_V - ACCESS_VT)
                   + (2 * OVERLAP_FF_PER_UM * w + level.WIRING_FF) * level_v)
    hand = level.ROW_CELLS * per_cell_fc * 1e-15
    assert 1 / CHARGE_FACTOR < delivered / hand < CHARGE_FACTOR, (delivered, hand)


def test_fall_and_current_benches_against_second_runs():
    # the fall bench's level against the levels' operating point, with VWL at VDD while WE
    # is high, and the current bench against the droop bench's current before the select
    static = level.levels(GENERATOR, "tt", None, 25.0, (1.80,), (7,))[(1.80, 7)]["vwl_v"]
    fall = level.fall(GENERATOR, 7, "tt", None, 25.0, 1.80)
    assert fall["static_v"] == pytest.approx(static, abs=1e-3)
    assert fall["high_v"] == pytest.approx(1.80, abs=5e-3)
    assert 0 < fall["within_5mv_ns"] <= fall["within_2mv_ns"]
    table = ngspice.run(level.droop_job(GENERATOR, 7, "tt", None, 25.0, 1.80)).vectors["droop.txt"]
    quiet = -table["i(vgen)"][table["time"] < level.SELECT_NS * 1e-9][-1]
    found = level.currents(GENERATOR, 7, "tt", None, 25.0, 1.80)
    assert found["active_ua"] == pytest.approx(1e6 * quiet, rel=0.02)
