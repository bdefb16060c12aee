import math
import re

import numpy
import pytest

from jambit.cells import bit as bits
from jambit.core import ngspice
from jambit.core.errors import DescriptionError
from jambit.core.ngspice import SimulationError
from jambit.study import driver, verify
from jambit.study.driver import Stage

POINT = ("fs", 1.62, -40)
VDD = 1.62
WRITE_TOLERANCE = 0.05  # driven write against the ideal word line, share of the ideal time
FIT_FACTOR = 1.5  # on resistance against the fitted device equation
RC_FACTOR = 1.4  # word-line rise against 2.2 R C
COX_FF_PER_UM2 = 8.3  # 1.8 V gate oxide of about 4.15 nm
OVERLAP_FF_PER_UM = 0.24  # nfet cgdo, each side
WEAK = dict(driver.DRIVER, PO=Stage("pfet", "standard", 1.0, 0.15, 1))


@pytest.fixture(scope="module")
def cell(cell_description, sized):
    return bits.bit_cell(cell_description, sized.sizes, sized.flavours)


@pytest.fixture(scope="module")
def fs_writes(cell, cell_description):
    """Both writes at fs, 1.62 V, -40 C through the driver, a weak driver and the ideal word
    line, run side by side."""
    jobs = [driver.write_job(cell, cell_description, *POINT),
            driver.write_job(cell, cell_description, *POINT, driver=WEAK),
            driver.ideal_write_job(cell, cell_description, *POINT)]
    product, weak, ideal = ngspice.run_many(jobs, workers=3)
    return (driver.driven_write_figures(product.vectors["tran.txt"], VDD),
            driver.driven_write_figures(weak.vectors["tran.txt"], VDD),
            verify.write_figures(ideal.vectors["tran.txt"], VDD))


# ON RESISTANCE

def test_on_resistance_against_the_device_equation():
    # Small V_DS and V_GS of VDD for both pfets, 10 mV across the pair. The fitted model
    # carries 20 to 30 % more current than the kit near V_DS = 0, and the factor still
    # catches a finger lost or doubled.
    found = driver.resistance(*POINT)
    corner, vdd, temp = POINT
    for name, stage in (("switch_ohm", driver.SWITCH["PS"]), ("pull_up_ohm", driver.DRIVER["PO"])):
        hand = driver.fitted_resistance(stage, corner, temp, vdd, 0.005)
        assert 1 / FIT_FACTOR < found[name] / hand < FIT_FACTOR, (name, found[name], hand)
    assert found["series_ohm"] == pytest.approx(found["switch_ohm"] + found["pull_up_ohm"])
    assert found["series_ohm"] < 500


def test_word_line_rise_against_r_c(fs_writes):
    product, _, _ = fs_writes
    n3 = 1.92, 0.53  # access device of the sized cell
    gate_ff = COX_FF_PER_UM2 * n3[0] * n3[1] + 2 * OVERLAP_FF_PER_UM * n3[0]
    row_ff = driver.COLUMNS * (gate_ff + driver.WIRING_FF)
    series = driver.resistance(*POINT)["series_ohm"]
    hand_ns = 2.2 * series * row_ff * 1e-6
    assert 1 / RC_FACTOR < product["wl_rise_ns"] / hand_ns < RC_FACTOR


# WRITES

def test_driven_write_is_close_to_the_ideal_word_line(fs_writes):
    product, _, ideal = fs_writes
    for data in (1, 0):
        driven, reference = product[f"write{data}_ns"], ideal[f"write{data}_ns"]
        assert math.isfinite(reference)
        assert abs(driven - reference) <= WRITE_TOLERANCE * reference, (data, driven, reference)
        # SEL leads the word line by the driver's delay
        assert product[f"write{data}_sel_ns"] == pytest.approx(driven + product["wl_delay_ns"],
                                                               abs=0.005)
    assert abs(product["wl_short_mv"]) <= driver.SHORT_LIMIT_MV


def test_weak_driver_writes_slower(fs_writes):
    product, weak, _ = fs_writes
    for data in (1, 0):
        assert weak[f"write{data}_ns"] > product[f"write{data}_ns"] + 0.2
    assert weak["wl_rise_ns"] > 3 * product["wl_rise_ns"]


def test_write_deck_has_a_row_of_16_cells_and_16_drivers(cell, cell_description):
    text = ngspice.deck(driver.write_job(cell, cell_description, *POINT))
    bench = text.split(".ends sram5t_we_switch")[1]
    assert len(re.findall(rf"^x\S+ \S+ wlw vdd 0 {cell.name}$", bench, re.M)) == driver.COLUMNS
    assert len(re.findall(rf"^x\S+ \S+ vwl \S+ vdd 0 {driver.DRIVER_NAME}$", bench, re.M)) \
        == driver.ROWS
    assert not re.search(r"\bm\s*=", text)


# SIZES

def changed(name, **fields):
    stage = driver.DRIVER[name]
    values = {key: getattr(stage, key) for key in ("type", "flavour", "w", "l", "fingers")}
    values.update(fields)
    return dict(driver.DRIVER, **{name: Stage(**values)})


@pytest.mark.parametrize("stages, message", [
    (changed("PO", w=0.3), r"sram5t_wl_driver\.PO: W=0\.3 um, L=0\.15 um lies in no model bin"),
    (changed("NO", l=0.1), r"sram5t_wl_driver\.NO: W=2\.0 um, L=0\.1 um lies in no model bin"),
    (changed("PO", flavour="low"), r"PO: sky130_fd_pr__pfet_01v8_lvt needs L of at least 0\.35"),
    (changed("PO", w="2"), r"PO: W must be a positive number of um, got '2'"),
    (changed("PO", l=math.nan), r"PO: L must be a positive number of um, got nan"),
    (changed("PI", w=-1.0), r"PI: W must be a positive number of um, got -1\.0"),
    (changed("PO", fingers=0), r"PO: fingers must be a whole number of at least 1, got 0"),
    (changed("PO", fingers=1.5), r"PO: fingers must be a whole number of at least 1, got 1\.5"),
    (changed("PO", type="nfet"), r"PO: type must be 'pfet', got 'nfet'"),
    (changed("NI", flavour="ultra"), r"NI: no flavour 'ultra'"),
    (dict(driver.DRIVER, PO=(2.0, 0.15)), r"PO: not a Stage"),
    ({k: v for k, v in driver.DRIVER.items() if k != "NO"}, r"missing \['NO'\]"),
])
def test_garbled_or_out_of_bin_size_fails(stages, message):
    with pytest.raises(DescriptionError, match=message):
        driver.driver_cell(stages)
    with pytest.raises(DescriptionError, match=message):
        driver.area_um2(driver=stages)


def test_switch_sizes_are_checked_too():
    stages = dict(driver.SWITCH, PS=Stage("pfet", "standard", 2000.0, 0.15, 1))
    with pytest.raises(DescriptionError, match=r"sram5t_we_switch\.PS: W=2000\.0 um"):
        driver.switch_cell(stages)


def test_gate_area_by_hand():
    stages = {"NI": Stage("nfet", "standard", 1.0, 0.15, 1),
              "PI": Stage("pfet", "standard", 2.0, 0.15, 1),
              "NO": Stage("nfet", "standard", 1.0, 0.5, 1),
              "PO": Stage("pfet", "standard", 2.0, 0.15, 4)}
    found = driver.area_um2(driver=stages, rows=16)
    one = 0.15 + 0.3 + 0.5 + 1.2
    assert found["driver_um2"] == pytest.approx(one)
    assert found["drivers_um2"] == pytest.approx(16 * one)
    assert found["switch_um2"] == pytest.approx(0.3 + 0.3 + 20 * 0.3)
    assert found["total_um2"] == pytest.approx(16 * one + 6.6)


# PICKS

@pytest.mark.parametrize("order", [(1.2, 2.5), (2.5, 1.2)])
def test_worst_picks_the_greatest_and_least_in_either_order(order):
    records = {"a": {"write1_ns": order[0]}, "b": {"write1_ns": order[1]}}
    slow = "a" if order[0] > order[1] else "b"
    fast = "b" if slow == "a" else "a"
    assert driver.worst(records, "write1_ns") == (slow, 2.5)
    assert driver.worst(records, "write1_ns", greatest=False) == (fast, 1.2)


def test_worst_counts_a_failed_write_as_slowest_and_refuses_a_missing_figure():
    assert driver.worst({"a": {"x": 3.0}, "b": {"x": math.inf}}, "x") == ("b", math.inf)
    with pytest.raises(ValueError, match="b: no figure x"):
        driver.worst({"a": {"x": 3.0}, "b": {}}, "x")
    with pytest.raises(ValueError, match="no records"):
        driver.worst({}, "x")


def pulse(times, start, stop, level, edge=0.05e-9):
    return numpy.clip(numpy.minimum((times - start) / edge, (stop - times) / edge), 0, 1) * level


def waves(first, second):
    """SEL high from 0.1 to 3.1 ns; WL rises to `first` at 0.2 ns, then to `second` at 1 ns;
    VWL dips by the same amounts below VDD at those times."""
    times = numpy.linspace(0, 6e-9, 6001)
    sel = pulse(times, 0.1e-9, 3.1e-9, VDD)
    wl = pulse(times, 0.2e-9, 3.2e-9, VDD - first)
    wl = numpy.where((times > 1e-9) & (times < 2e-9), VDD - second, wl)
    vwl = numpy.full_like(times, VDD)
    vwl -= pulse(times, 0.2e-9, 0.3e-9, first) + pulse(times, 1.0e-9, 1.1e-9, second)
    return times, sel, wl, vwl, VDD - sel


@pytest.mark.parametrize("first, second", [(0.004, 0.012), (0.012, 0.004)])
def test_word_line_top_and_least_rail_in_either_order(first, second):
    figures = driver.pulse_figures(*waves(first, second), VDD)
    assert figures["wl_short_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["vwl_droop_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["wl_delay_ns"] == pytest.approx(0.1, abs=0.002)


def test_word_line_that_never_rises_fails():
    times, sel, wl, vwl, selb = waves(0.0, 0.0)
    with pytest.raises(SimulationError, match="never rose past VDD/2"):
        driver.pulse_figures(times, sel, 0.3 * wl, vwl, selb, VDD)
    with pytest.raises(SimulationError, match="SEL never rose"):
        driver.pulse_figures(times, 0 * sel, wl, vwl, selb, VDD)


def test_word_line_short_of_vdd_never_settles():
    figures = driver.pulse_figures(*waves(0.008, 0.008), VDD)
    assert figures["wl_settle_ns"] == math.inf
    figures = driver.pulse_figures(*waves(0.002, 0.002), VDD)
    assert figures["wl_settle_ns"] == pytest.approx(0.05 * 0.998 / 2, abs=0.002)


def written_table(flipped=None):
    """A write table as the driven bench writes it: both cells written at 1.2 ns, the other
    cells of the row holding alternating data, cell `flipped` losing its own."""
    times, sel, wl, vwl, selb = waves(0.0, 0.0)
    step = numpy.clip((times - 1.2e-9) / 0.1e-9, 0, 1) * VDD
    table = {"time": times, "v(sel)": sel, "v(wlw)": wl, "v(vwl)": vwl, "v(xdrv.selb)": selb,
             "v(tw)": numpy.full_like(times, 0.8), "v(xwr1.q)": step, "v(xwr1.qb)": VDD - step,
             "v(xwr0.q)": VDD - step, "v(xwr0.qb)": step}
    for column in range(2, driver.COLUMNS):
        table[f"v(xw{column}.q)"] = numpy.full_like(times, VDD * (column % 2))
    if flipped is not None:
        table[f"v(xw{flipped}.q)"] = VDD - table[f"v(xw{flipped}.q)"]
    return table


def test_write_figures_of_a_written_table():
    figures = driver.driven_write_figures(written_table(), VDD)
    # Q past 90 % at 1.29 ns, WL 50 % at 0.225 ns, SEL 50 % at 0.125 ns
    assert figures["write1_ns"] == pytest.approx(1.065, abs=0.002)
    assert figures["write0_sel_ns"] == pytest.approx(1.165, abs=0.002)


@pytest.mark.parametrize("column", [2, 7])
def test_cell_of_the_row_that_loses_its_data_fails(column):
    with pytest.raises(SimulationError, match=f"cell {column} of the row"):
        driver.driven_write_figures(written_table(flipped=column), VDD)


# WINDOW AT A WORD-LINE LEVEL

def test_window_at_vdd_matches_the_existing_bench_and_a_lower_word_line_widens_it(cell):
    corner, vdd, temp = "ss", 1.62, -40
    job = verify.job_of("existing clamp", cell, vdd, [verify.clamp_part(cell, vdd)], corner,
                        temp, None)
    existing = verify.window_figures(ngspice.run(job).vectors["window.txt"], vdd)
    full = driver.window_at(cell, corner, vdd, temp, 0.0)
    lowered = driver.window_at(cell, corner, vdd, temp, 0.1)
    assert full["v_lo_mv"] == pytest.approx(existing["v_lo_mv"])
    assert full["v_hi_mv"] == pytest.approx(existing["v_hi_mv"])
    assert full["vpc_mv"] == pytest.approx(existing["window_centre_mv"])
    assert lowered["v_lo_mv"] < full["v_lo_mv"] - 10
    assert lowered["v_hi_mv"] > full["v_hi_mv"] + 10


def test_window_at_a_level_where_a_0_holds_at_vdd_takes_vdd(cell):
    # ss, 1.62 V, -40 C, dV = 0.20 V: the sweep loses the 0 near 1.33 V, a hold keeps it
    found = driver.window_at(cell, "ss", 1.62, -40, 0.20)
    assert found["v_hi_mv"] == pytest.approx(1620.0)
    assert found["vpc_mv"] == pytest.approx(0.5 * (found["v_lo_mv"] + 1620.0))
