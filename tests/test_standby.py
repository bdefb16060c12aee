import math
from dataclasses import replace

import pytest

from jambit.core import ngspice
from jambit.study import devices, precharge, standby
from jambit.study import section as sections

DESIGN = precharge.ROOT / "designs" / "sram5t.toml"
TRIM = precharge.Trim(units=244, first=62, unit_w=5.73, unit_l=0.82, mux_fingers=3, mux_w=2.0,
                      mux_l=0.15, mux_flavour="low", pull_up_w=0.84, pull_up_l=0.15,
                      precharge_w=1.68, precharge_l=0.15, precharge_flavour="standard",
                      inverter_n=(0.42, 0.15), inverter_p=(0.84, 0.15), strings=1,
                      codes={"tt": 8, "ss": 11, "ff": 5, "sf": 7, "fs": 8})
WORDS = " ".join(f"WL{row}" for row in range(16))
DRAWN_PORTS = f"BL {WORDS} PRE TRIM0 TRIM1 TRIM2 TRIM3 EN VPC VDD VSS"
STUDY_PORTS = f"BL {WORDS} PRE TRIM0 TRIM1 TRIM2 TRIM3 VPC VDD VSS EN VDDT"


def _instance(lines, name):
    return next(line.split() for line in lines if line.startswith(name + " "))


# PORTS BY NAME

@pytest.mark.parametrize("order", [DRAWN_PORTS, STUDY_PORTS])
def test_tile_drives_en_on_its_own_port_in_either_order(order):
    text = f".subckt sram5t_slice {order}\n.ends sram5t_slice"
    lines = precharge.tile_lines(text, "", 1.8, 9, "1.8", 2, enable="0")
    nets = dict(zip(order.split(), _instance(lines, "XSLICE")[1:-1]))
    assert nets["EN"] == "en" and nets["VPC"] == "vpc" and nets["VSS"] == "0"
    assert [nets[f"TRIM{bit}"] for bit in range(4)] == ["trim0", "trim1", "trim2", "trim3"]
    assert "VEN en 0 0" in lines
    assert ("VTRIMSUPPLY vdd vddt 0" in lines) == ("VDDT" in order)


def test_tile_refuses_an_en_that_the_slice_does_not_take_and_one_left_open():
    drawn = f".subckt sram5t_slice {DRAWN_PORTS}\n.ends"
    old = f".subckt sram5t_slice {DRAWN_PORTS.replace(' EN', '')}\n.ends"
    with pytest.raises(ValueError, match="give its level"):
        precharge.tile_lines(drawn, "", 1.8, 0, "0", 1)
    with pytest.raises(ValueError, match="takes no EN"):
        precharge.tile_lines(old, "", 1.8, 0, "0", 1, enable="1.8")


def test_ports_follow_continuation_lines():
    text = ".subckt sram5t_trim TRIM0 TRIM1\n+ TRIM2 TRIM3 EN\n+ VPC VDD VSS\nX1 a b c\n.ends"
    assert precharge.ports(text, "sram5t_trim") == ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "EN",
                                                    "VPC", "VDD", "VSS"]


# DECKS ON THE EXTRACTED NETLISTS

@pytest.fixture(scope="module")
def texts():
    return precharge.extracted_texts()


def test_settling_and_ladder_decks_hold_en_high_on_the_drawn_ports(texts):
    trim = replace(TRIM, units=183, first=55, strings=2,
                   section=sections.Section("low", 2.0, 1.5, 5))
    settle, ladder = precharge.point_jobs(*texts, trim, "ss", 1.62, 125.0, "high")
    order = precharge.ports(texts[0], "sram5t_slice")
    assert order[order.index("PRE") + 5] == "EN"
    nets = dict(zip(order, _instance(settle.netlist.splitlines(), "XSLICE")[1:-1]))
    assert nets["EN"] == "en" and "VEN en 0 1.62" in settle.netlist
    lines = ladder.netlist.splitlines()
    assert _instance(lines, "XTRIM")[1:-1] == ["trim0", "trim1", "trim2", "trim3", "en", "vpc",
                                               "vdd", "0"]
    assert "VEN en 0 1.62" in lines and "let top = v(xtrim.top)" in ladder.commands


def test_standby_decks_hold_en_low_and_every_cell_on_a_one(texts):
    netlist, commands, names = standby.tile_deck(texts[0], texts[1], 1.8, 9, pre_high=True)
    lines = netlist.splitlines()
    assert "VEN en 0 0" in lines and "VPRE pre 0 1.8" in lines
    assert sum(line.startswith("XCOLUMN") for line in lines) == 15
    assert "v(xslice.xxcolumn_xx15_q)=1.8 v(xslice.xxcolumn_xx15_qb)=0" in netlist
    assert "v(xcolumn15.xx0_q)=1.8" in netlist
    assert commands.count("let lowest_q = lowest_q +") == 256
    assert names == ("supply_na", "vpc", "lowest_q")
    low = standby.column_deck(texts[1], 1.98, pre_high=False)[0].splitlines()
    assert "VPRE pre 0 0" in low and "VVPC vpc 0 0" in low


def test_every_standby_job_holds_en_low(texts):
    trim = precharge.read_trim(precharge.drawn_path(precharge.descriptions.load(DESIGN)))
    found = standby.jobs(trim, texts)
    assert {kind for kind, _, _ in found} == {"trim", "tile high", "tile low", "column high",
                                              "column low", "wake"}
    for kind, _, job in found:
        if kind in ("trim", "tile high", "tile low"):
            assert "VEN en 0 0" in job.netlist.splitlines()
        elif kind == "wake":
            assert "VEN en 0 PWL(0 0 1n 0 1.1n 1.62)" in job.netlist.splitlines()


def test_wake_deck_starts_vpc_and_every_bitline_at_zero(texts):
    netlist, commands, names = standby.wake_deck(texts[0], texts[1], 1.62, 9)
    lines = netlist.splitlines()
    assert ".ic v(vpc)=0 " + " ".join(f"v(bl{c})=0" for c in range(16)) in lines
    assert "VEN en 0 PWL(0 0 1n 0 1.1n 1.62)" in lines and "VPRE pre 0 1.62" in lines
    assert "wake_ns" in names and "AT=300n" in commands


# STANDBY ON IDEAL PARTS

IDEAL_SLICE = f"""
.subckt sram5t_slice {DRAWN_PORTS}
RLEAK VDD VSS 1meg
RVPC VPC VSS 1k
SEN VDD VSS EN VSS awake
.model awake sw vt=0.9 vh=0 ron=1k roff=1e15
{{cells}}
.ends sram5t_slice
"""
IDEAL_COLUMN = f"""
.subckt sram5t_column BL {WORDS} PRE VPC VDD VSS
RLEAK VDD VSS 10meg
{{cells}}
.ends sram5t_column
"""


def _cells(prefix):
    return "\n".join(f"RQ{row} {prefix}{row}_q VDD 1k\nRQB{row} {prefix}{row}_qb VSS 1k"
                     for row in range(16))


def test_standby_measures_on_ideal_parts():
    # ideal parts, a test input only: 1 MOhm in the slice and 10 MOhm in each column, and a
    # 1 kOhm switch that EN high would close
    slice_text = IDEAL_SLICE.format(cells=_cells("xxcolumn_xx"))
    column_text = IDEAL_COLUMN.format(cells=_cells("xx"))
    tile = ngspice.run(ngspice.Job("tile", *standby.tile_deck(slice_text, column_text, 1.8, 0,
                                                               True))).values
    column = ngspice.run(ngspice.Job("column", *standby.column_deck(column_text, 1.8,
                                                                    False))).values
    assert tile["supply_na"] == pytest.approx(1800 + 15 * 180, rel=1e-3)
    assert column["supply_na"] == pytest.approx(180, rel=1e-3)
    assert tile["lowest_q"] == pytest.approx(1.8, abs=1e-6)


def test_cell_nodes_refuse_a_netlist_without_them():
    with pytest.raises(ValueError, match="xxcolumn_xx0_q"):
        standby.cell_nodes("X1 a b c", _cells("xx"))


# FIGURES

POINT = ("tt", 1.8, 25.0, None)


@pytest.mark.parametrize("figures, says", [
    ({}, "no tile high run"),
    ({("tile high", POINT): {"vpc": 0.0}}, "supply_na is None"),
    ({("tile high", POINT): {"supply_na": float("nan")}}, "supply_na is nan"),
    ({("tile high", POINT): {"supply_na": "3.0"}}, "supply_na is '3.0'"),
])
def test_figure_refuses_what_is_missing_or_garbled(figures, says):
    with pytest.raises(ValueError, match=says):
        standby.figure(figures, ("tile high", POINT), "supply_na")


def test_standby_rows_refuse_a_cell_that_lost_its_one():
    figures = {("trim", POINT): {"ladder_ua": 1e-3}}
    for level in standby.PRE_LEVELS:
        figures[(f"tile {level}", POINT)] = {"supply_na": 3.0, "vpc": 0.0, "lowest_q": 1.8}
        figures[(f"column {level}", POINT)] = {"supply_na": 0.1, "lowest_q": 1.8}
    rows = standby.standby_rows(TRIM, figures, [POINT])
    assert rows[0]["sum_na"] == pytest.approx(1.0 + 16 * 0.1)
    figures[("column low", POINT)]["lowest_q"] = 0.9
    with pytest.raises(ValueError, match="lost its one"):
        standby.standby_rows(TRIM, figures, [POINT])


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_the_greatest_in_either_order(order):
    rows = [{"name": "a", "ns": 36.0}, {"name": "b", "ns": 41.5}][::order]
    assert standby.slowest(rows, "ns")["name"] == "b"


# WAKE BY HAND

def test_ladder_term_of_the_wake_estimate_by_hand():
    # a uniform ladder from VSS to VDD: the sum over its nodes of C r_below (R - r_above) / R
    # comes to C_total R x (1 - x) / 2 for a tap at share x
    wiring = {"bitline_ff": 37.4, "node_ff": 3.5, "tap_ff": 0.0, "path_ff": 36.8}
    point = ("ss", 1.62, 125.0, "high")
    found = standby.wake_estimate(TRIM, point, wiring)
    p = precharge.path_at(TRIM, devices.load_point("ss", 125.0), 1.62, 125.0, 11, "high")
    share = p.position / p.units
    total_c = (p.units - 1) * (p.unit_ff + 3.5) * 1e-15
    hand = TRIM.ladder_ohm(125.0, "high") * total_c * share * (1 - share) / 2
    assert found["ladder_ns"] == pytest.approx(hand * 1e9, rel=0.02)
    assert found["wake_ns"] == pytest.approx(
        found["tau_ns"] * math.log(p.tap / precharge.SETTLE_V))
    assert found["path_ns"] > 16 * 37.4e-15 * p.source_ohm * 1e9
