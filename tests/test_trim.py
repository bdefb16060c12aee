from concurrent.futures import ThreadPoolExecutor

import pytest

from jambit.core import description
from jambit.study import devices, precharge, trim_view, vpc

DESIGN = description.load("designs/sram5t.toml")
TRIM = precharge.read_trim(precharge.drawn_path(DESIGN))
TOP = precharge.ladder_top(TRIM)


@pytest.fixture(scope="module")
def texts():
    return precharge.extracted_texts()


# CODES

def test_benches_take_the_codes_of_the_calibration_view():
    assert TRIM.codes == trim_view.codes()


# LADDER FIGURE

def test_extracted_taps_sit_at_their_unit_counts(texts):
    chains = precharge.ladder_chains(texts[2], top=TOP)
    assert len(chains) == TRIM.strings
    for chain in chains:
        assert chain.model == f"sky130_fd_pr__res_high_po_{TRIM.unit_w:.2f}".replace(".", "p")
        assert chain.l == pytest.approx(TRIM.unit_l)
        assert len(chain.nodes) - 1 == TRIM.units
        for tap in range(vpc.TAPS):
            # by hand: tap c lies first + c units above VSS, a share of (first + c) / units
            below = chain.nodes.index(f"t{tap}")
            assert below == TRIM.first + tap
            assert below / TRIM.units == pytest.approx((TRIM.first + tap) / TRIM.units)


def test_extracted_tap_levels_at_tt_by_hand(texts):
    chain = precharge.ladder_chain(texts[2], top=TOP)
    taps = chain.nodes[TRIM.first:TRIM.first + vpc.TAPS]
    job = precharge.ngspice_job("taps tt", precharge.ladder_deck(texts[2], 1.8, TRIM.codes["tt"],
                                                                  taps, "1.8", chain.nodes[-1]))
    from jambit.core import ngspice
    values = ngspice.run(job).values
    # the section takes a share of VDD; below it the strings divide the ladder's top
    assert 1.8 * 0.8 < values["top"] < 1.8 * 0.95
    for tap in range(vpc.TAPS):
        hand = values["top"] * (TRIM.first + tap) / TRIM.units
        assert values[f"tap{tap}"] == pytest.approx(hand, abs=0.5e-3)
    assert values["vpc"] == pytest.approx(values[f"tap{TRIM.codes['tt']}"], abs=0.1e-3)
    # the open trim neighbour gives the VPC that the tester read with the precharge on
    tested = next(t for t in trim_view.read_view() if t["name"] == "tt")["vpc_mv"]
    assert 1e3 * values["vpc"] == pytest.approx(tested, abs=0.5)
    # the ladder current by hand: the ladder's top over its resistance
    assert values["ladder_ua"] == pytest.approx(values["top"] / TRIM.ladder_ohm(25.0) * 1e6,
                                                rel=0.02)


# SETTLING

SETTLE_TEMPS = (-40.0, 125.0)


@pytest.fixture(scope="module")
def settled(texts):
    """Both points at once: each is a transient of 16 extracted columns of over a minute."""
    with ThreadPoolExecutor(max_workers=len(SETTLE_TEMPS)) as pool:
        found = pool.map(lambda temp: precharge.run_point(*texts, TRIM, "ss", 1.62, temp, "high"),
                         SETTLE_TEMPS)
        return dict(zip(SETTLE_TEMPS, found))


@pytest.mark.parametrize("temp", SETTLE_TEMPS)
def test_extracted_slice_settles_in_time(settled, temp):
    found = settled[temp]
    assert found["settle_ns"] <= precharge.SETTLE_NS

    # the equations on the description's capacitances, within the factor they were sized with
    p = precharge.path_at(TRIM, devices.load_point("ss", temp), 1.62, temp, TRIM.codes["ss"],
                          "high", section=TRIM.section)
    par = DESIGN.precharge
    equation = precharge.settling_ns(p, par.bitline_ff, tap_ff=par.tap_ff, path_ff=par.path_ff,
                                     node_ff=par.node_ff)
    assert 0.75 < equation / found["settle_ns"] < 1.25
    assert found["ladder_ua"] == pytest.approx(found["top"] / TRIM.ladder_ohm(temp, "high") * 1e6,
                                               rel=0.02)


# STANDBY AND WAKE

def test_extracted_standby_and_wake_against_a_second_run_and_by_hand(texts):
    """tt, 1.80 V, 25 C with PRE high: the tile in standby against the trim neighbour plus 16
    single columns; ss, 1.62 V, 125 C: the wake against the Elmore estimate."""
    from jambit.core import ngspice
    from jambit.study import standby

    standby_point = ("tt", 1.8, 25.0, None)
    wake_point = ("ss", 1.62, 125.0, "high")
    found = [(kind, point, job) for kind, point, job in
             standby.jobs(TRIM, texts, [standby_point], [wake_point])
             if kind in ("trim", "tile high", "column high", "wake")]
    results = ngspice.run_many([job for _, _, job in found], workers=len(found))
    figures = {(kind, point): result.values for (kind, point, _), result in zip(found, results)}
    trim_na = 1e3 * standby.figure(figures, ("trim", standby_point), "ladder_ua")
    tile_na = standby.figure(figures, ("tile high", standby_point), "supply_na")
    column_na = standby.figure(figures, ("column high", standby_point), "supply_na")
    assert tile_na == pytest.approx(trim_na + 16 * column_na, rel=0.02)
    assert standby.figure(figures, ("tile high", standby_point), "vpc") < 1e-3

    wake = standby.figure(figures, ("wake", wake_point), "wake_ns")
    hand = standby.wake_estimate(TRIM, wake_point, vars(DESIGN.precharge))["wake_ns"]
    assert 0.75 < hand / wake < 1.25
