import math
from dataclasses import replace

import numpy
import pytest

from jambit.core import ngspice
from jambit.study import devices, precharge, trim_view

TRIM = precharge.Trim(units=244, first=62, unit_w=5.73, unit_l=0.82, mux_fingers=3, mux_w=2.0,
                      mux_l=0.15, mux_flavour="low", pull_up_w=0.84, pull_up_l=0.15,
                      precharge_w=1.68, precharge_l=0.15, precharge_flavour="standard",
                      inverter_n=(0.42, 0.15), inverter_p=(0.84, 0.15), strings=1,
                      codes={"tt": 8, "ss": 11, "ff": 5, "sf": 7, "fs": 8})


# UNIT RESISTOR

def test_unit_resistance_by_hand():
    # kit model at its tnom of 30 C: head 345.8312 / (5.729 + 0.1558), body 325 sq over 5.729
    head = 345.8312 / (5.73 - 0.001 + 0.1558)
    body = 325.0 * (0.82 + 0.247) / (5.73 - 0.001)
    assert precharge.unit_ohm(TRIM.unit, 30.0) == pytest.approx(head + body, rel=1e-6)
    assert precharge.unit_ohm(TRIM.unit, 30.0, "high") == pytest.approx(
        1.125 * head + 370.0 / 325.0 * body, rel=1e-6)
    assert precharge.unit_ohm(TRIM.unit, 30.0, "low") == pytest.approx(
        0.875 * head + 277.0 / 325.0 * body, rel=1e-6)


def test_unit_resistance_rises_with_temperature():
    assert precharge.unit_ohm(TRIM.unit, 125.0) > precharge.unit_ohm(TRIM.unit, -40.0)


def test_unknown_passive_corner_is_refused():
    with pytest.raises(ValueError):
        precharge.unit_ohm(TRIM.unit, 25.0, "nokit")


def test_ladder_resistance_is_units_times_unit_over_strings():
    assert TRIM.ladder_ohm(25.0) == pytest.approx(244 * precharge.unit_ohm(TRIM.unit, 25.0))
    two = replace(TRIM, strings=2)
    assert two.ladder_ohm(25.0) == pytest.approx(122 * precharge.unit_ohm(TRIM.unit, 25.0))


def test_unit_capacitance_by_hand():
    # 0.106 fF/um2 over (w - 0.001) by (l + 2.08), as the kit's cap_p2ps halves
    assert precharge.unit_ff(TRIM.unit) == pytest.approx(0.106 * 5.729 * 2.9, rel=1e-6)
    assert precharge.unit_ff(TRIM.unit, "high") == pytest.approx(1.19 * 0.106 * 5.729 * 2.9)


def test_code_outside_the_taps_is_refused():
    with pytest.raises(ValueError):
        TRIM.position(16)
    with pytest.raises(ValueError):
        TRIM.position(-1)


# SETTLING EQUATIONS

def _path(fingers, precharge_w, corner="ss", temp=125.0):
    trim = replace(TRIM, mux_fingers=fingers, precharge_w=precharge_w)
    return precharge.path_at(trim, devices.load_point(corner, temp), 1.62, temp, 11, "high")


# Below about 0.9 V the precharge nfets no longer clamp VPC under the bitlines, so with wide
# switches the path is the ladder's Thevenin resistance alone.
LOW_START = 0.8


def _by_hand(p, bitline_ff):
    cap = 16 * bitline_ff * 1e-15
    return p.source_ohm * cap * math.log((LOW_START - p.tap) / precharge.SETTLE_V) * 1e9


def test_ladder_settling_without_its_capacitance_by_hand():
    p = replace(_path(fingers=200, precharge_w=200.0), unit_ff=0.0)
    assert precharge.settling_ns(p, 30.0, start=LOW_START) == pytest.approx(
        _by_hand(p, 30.0), rel=0.02)


def test_ladder_capacitance_slows_the_settling():
    p = _path(3, 1.68)
    bare = precharge.settling_ns(replace(p, unit_ff=0.0), 30.0)
    assert precharge.settling_ns(p, 30.0) > bare * 1.05
    assert precharge.settling_ns(p, 30.0, node_ff=4.0) > precharge.settling_ns(p, 30.0)


def test_settling_grows_with_the_bitline():
    p = _path(3, 1.68)
    assert precharge.settling_ns(p, 40.0) > precharge.settling_ns(p, 30.0) * 1.1


def test_narrower_switches_settle_later():
    assert precharge.settling_ns(_path(1, 0.42), 30.0) > precharge.settling_ns(_path(3, 1.68), 30.0)


def test_two_strings_settle_sooner():
    trim = replace(TRIM, strings=2)
    p = precharge.path_at(trim, devices.load_point("ss", 125.0), 1.62, 125.0, 11, "high")
    assert precharge.settling_ns(p, 30.0) < precharge.settling_ns(_path(3, 1.68), 30.0)


def test_settling_from_inside_the_band_is_zero():
    p = _path(3, 1.68)
    assert precharge.settling_ns(p, 30.0, start=p.tap + 1e-3) == 0.0


def test_branch_current_rises_from_zero_with_the_drop():
    p = _path(3, 1.68)
    table = precharge._branch_table(p)
    current = [precharge._row_current(table, 1, drop) for drop in (1e-6, 1e-3, 0.1, 1.0)]
    assert current[0] < 1e-8
    assert all(a < b for a, b in zip(current, current[1:]))
    # a drop past what the path carries below VDD + 1 V is left out of the table
    assert numpy.isnan(table[2]).any() and numpy.isfinite(table[2][:, 0]).all()


def test_bitline_level_is_the_tap_at_no_current():
    p = _path(3, 1.68)
    assert float(precharge.bitline_level(p, numpy.array([1e-12]))[0]) == pytest.approx(p.tap, abs=1e-5)


# SIZED FILE

def _view(path, codes):
    lines = []
    for corner, code in codes.items():
        lines += ["[[corner]]", f'name = "{corner}"', f"code = {code}"]
        lines += [f"{key} = 0.0" for key in trim_view.FIGURES if key != "reached"]
        lines += ["reached = true", ""]
    path.write_text("\n".join(lines))
    return path


def test_trim_file_round_trip_takes_the_codes_of_the_view(tmp_path):
    view = _view(tmp_path / "view.toml", TRIM.codes)
    path = precharge.write_trim(tmp_path / "x.trim.toml", TRIM, "test")
    assert "codes" not in path.read_text()
    assert precharge.read_trim(path, view) == TRIM


def test_committed_trim_file_takes_the_codes_of_the_committed_view(tmp_path):
    path = precharge.write_trim(tmp_path / "x.trim.toml", TRIM, "test")
    assert precharge.read_trim(path).codes == trim_view.codes()


def test_committed_trim_file_is_what_its_command_writes(tmp_path):
    committed = precharge.ROOT / "designs" / "sram5t.trim.toml"
    trim = precharge.read_trim(committed)
    written = precharge.write_trim(tmp_path / "x.trim.toml", trim,
                                   "python -m jambit.precharge designs/sram5t.toml")
    assert written.read_text() == committed.read_text()


@pytest.mark.parametrize("edit", [
    ("units = 244", "units = 244.5"),
    ("strings = 1", "strings = 0"),
    ("mux_fingers = 3", 'mux_fingers = "3"'),
    ("first = 62", "first = 230"),
    ("inverter_n = [0.42, 0.15]", "inverter_n = [0.42]"),
    ("unit_l = 0.82\n", ""),
    ("unit_w = 5.73", "unit_w = [5.73"),
    ("inverter_p = [0.84, 0.15]", "inverter_p = [0.84, 0.15]\n\n[codes]\ntt = 8"),
])
def test_garbled_trim_file_is_refused(tmp_path, edit):
    view = _view(tmp_path / "view.toml", TRIM.codes)
    path = precharge.write_trim(tmp_path / "x.trim.toml", TRIM, "test")
    text = path.read_text()
    assert edit[0] in text
    path.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(ValueError):
        precharge.read_trim(path, view)


@pytest.mark.parametrize("edit", [
    ("code = 11", "code = 16"),
    ("code = 11", 'code = "11"'),
    ('name = "ss"\n', ""),
    ("[[corner]]", "[[corner]"),
])
def test_trim_file_with_a_garbled_view_is_refused(tmp_path, edit):
    view = _view(tmp_path / "view.toml", TRIM.codes)
    text = view.read_text()
    assert edit[0] in text
    view.write_text(text.replace(edit[0], edit[1]))
    path = precharge.write_trim(tmp_path / "x.trim.toml", TRIM, "test")
    with pytest.raises(ValueError) as refused:
        precharge.read_trim(path, view)
    assert not isinstance(refused.value, trim_view.ViewError)


def test_trim_file_is_refused_when_a_die_of_the_view_failed_its_trim_test(tmp_path):
    view = _view(tmp_path / "view.toml", dict(TRIM.codes, ss=-1))
    path = precharge.write_trim(tmp_path / "x.trim.toml", TRIM, "test")
    with pytest.raises(ValueError, match="ss die failed its trim test"):
        precharge.read_trim(path, view)


def test_trim_file_without_its_view_is_refused(tmp_path):
    path = precharge.write_trim(tmp_path / "x.trim.toml", TRIM, "test")
    with pytest.raises(ValueError, match="none.toml"):
        precharge.read_trim(path, tmp_path / "none.toml")


def test_missing_trim_file_is_refused(tmp_path):
    with pytest.raises(ValueError):
        precharge.read_trim(tmp_path / "none.trim.toml")


DRAWN = precharge.ROOT / "designs" / "sram5t.source.trim.toml"


def test_drawn_trim_file_carries_the_section_and_the_en_inverter():
    trim = precharge.read_trim(DRAWN)
    assert (trim.section.flavour, trim.section.w, trim.section.l) == ("low", 2.0, 1.5)
    assert trim.section.fingers == 5 and trim.spacing == 1
    assert (trim.enable_n, trim.enable_p) == ((0.42, 0.15), (0.84, 0.15))
    assert trim.codes == trim_view.codes()
    assert precharge.read_trim(precharge.ROOT / "designs" / "sram5t.trim.toml").section is None


@pytest.mark.parametrize("edit", [
    ("section_fingers = 5\n", ""),
    ("section_fingers = 5", "section_fingers = 0"),
    ('section_flavour = "low"', 'section_flavour = "nokit"'),
    ("share = 0.1379", "share = 1.2"),
    ("enable_p = [0.84, 0.15]", "enable_p = 0.84"),
    ("first = 55", "first = 0"),
    ("first = 55", "first = 168"),
    ("spacing = 1", "spacing = 0"),
])
def test_garbled_drawn_trim_file_is_refused(tmp_path, edit):
    text = DRAWN.read_text()
    old = edit[0]
    assert old in text
    path = tmp_path / "x.source.trim.toml"
    path.write_text(text.replace(old, edit[1]))
    with pytest.raises(ValueError):
        precharge.read_trim(path, codes={"tt": 7})


# SETTLING BENCH

RC_SLICE = """
.subckt sram5t_slice bl {rows} pre trim0 trim1 trim2 trim3 vpc vdd vss
RLADDER vpc tap {source}
VTAP tap vss {tap}
SPRE bl vpc pre vss first
.model first sw vt=0.81 vh=0 ron={first} roff=1e15
CBL bl vss 30f
.ends sram5t_slice
.subckt sram5t_column bl {rows} pre vpc vdd vss
SPRE bl vpc pre vss other
.model other sw vt=0.81 vh=0 ron={other} roff=1e15
CBL bl vss 30f
.ends sram5t_column
"""
ROWS = " ".join(f"wl{row}" for row in range(16))


def _rc_bench(first, other):
    # ideal parts, a test input only: one bitline through `first`, 15 through `other`, each
    # switched on as PRE passes half of VDD, 0.05 ns after PRE_RISE_NS
    text = RC_SLICE.format(rows=ROWS, source=1, tap=0.5, first=first, other=other)
    netlist, commands, names = precharge.settle_deck(text, "", 1.62, 0, columns=16)
    job = ngspice.Job("settle measure", netlist, commands, names)
    return ngspice.run(job).values


@pytest.mark.parametrize("first, other", [(100e3, 20e3), (20e3, 100e3)])
def test_settling_measure_takes_the_slowest_bitline(first, other):
    values = _rc_bench(first, other)
    slowest = (max(first, other) * 30e-15 * math.log((1.62 - 0.5) / precharge.SETTLE_V) * 1e9
               + 0.5 * precharge.PRE_EDGE_NS)
    assert values["settle_ns"] == pytest.approx(slowest, rel=0.02)
    assert values["vpc_final"] == pytest.approx(0.5, abs=1e-4)


# LADDER OF A NETLIST

CHAIN = """
.subckt sram5t_trim TRIM0 VPC VDD VSS
X0 VSS n1 VSS sky130_fd_pr__res_high_po_5p73 l=0.82
X1 n2 n1 VSS sky130_fd_pr__res_high_po_5p73 l=0.82
X2 n2 VDD VSS sky130_fd_pr__res_high_po_5p73 l=0.82
X3 n1 TRIM0 VPC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 n1 VSS 1e-15
Cw1 n1 n2 0.5e-15
.ends sram5t_trim
"""


def test_chain_walks_from_vss_to_vdd_whatever_the_terminal_order():
    chain = precharge.ladder_chain(CHAIN)
    assert chain.nodes == ("VSS", "n1", "n2", "VDD")
    assert chain.model == "sky130_fd_pr__res_high_po_5p73" and chain.l == 0.82


@pytest.mark.parametrize("edit", [
    ("X1 n2 n1", "X1 n3 n1"),  # broken
    ("X2 n2 VDD", "X2 n1 VDD"),  # branched
    ("X2 n2 VDD VSS sky130_fd_pr__res_high_po_5p73 l=0.82",
     "X2 n2 VDD VSS sky130_fd_pr__res_high_po_5p73 l=0.83"),  # unlike units
    ("l=0.82\nX1", "l=0.8x2\nX1"),  # garbled
    (".subckt sram5t_trim", ".subckt other"),  # no such cell
])
def test_chain_refuses_what_is_not_one_ladder(edit):
    assert edit[0] in CHAIN
    with pytest.raises(ValueError):
        precharge.ladder_chain(CHAIN.replace(edit[0], edit[1]))


def test_chain_ends_on_the_top_below_a_section_in_any_case():
    text = CHAIN.replace("X2 n2 VDD", "X2 n2 top")
    assert precharge.ladder_chain(text, top="TOP").nodes == ("VSS", "n1", "n2", "top")
    with pytest.raises(ValueError, match="VDD 0"):
        precharge.ladder_chain(text)


def test_chain_refuses_a_netlist_without_units():
    text = "\n".join(line for line in CHAIN.splitlines() if "res_high_po" not in line)
    with pytest.raises(ValueError):
        precharge.ladder_chain(text)


def test_wiring_counts_coupling_on_both_nets():
    wiring = precharge.wiring_ff(CHAIN, "sram5t_trim")
    assert wiring["n1"] == pytest.approx(1.5) and wiring["n2"] == pytest.approx(0.5)
    assert wiring["VSS"] == pytest.approx(1.0)


def test_wiring_refuses_a_garbled_capacitor():
    with pytest.raises(ValueError):
        precharge.wiring_ff(CHAIN.replace("1e-15", "1e-1x"), "sram5t_trim")


TWO_STRINGS = """
.subckt sram5t_trim VPC VDD VSS
XA0 VSS a1 VSS sky130_fd_pr__res_high_po_5p73 l=0.7
XB0 b1 VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.7
XA1 a1 t0 VSS sky130_fd_pr__res_high_po_5p73 l=0.7
XB1 t0 b1 VSS sky130_fd_pr__res_high_po_5p73 l=0.7
XA2 t0 VDD VSS sky130_fd_pr__res_high_po_5p73 l=0.7
XB2 VDD t0 VSS sky130_fd_pr__res_high_po_5p73 l=0.7
.ends sram5t_trim
"""


def test_chains_of_parallel_strings_climb_through_their_shared_taps():
    chains = precharge.ladder_chains(TWO_STRINGS)
    assert [chain.nodes for chain in chains] == [("VSS", "a1", "t0", "VDD"),
                                                 ("VSS", "b1", "t0", "VDD")]


def test_chains_refuse_strings_of_unlike_length():
    text = TWO_STRINGS.replace("XB1 t0 b1", "XB1 b2 b1").replace(
        ".ends", "XB3 b2 t0 VSS sky130_fd_pr__res_high_po_5p73 l=0.7\n.ends")
    with pytest.raises(ValueError):
        precharge.ladder_chains(text)


def test_settling_gives_up_past_its_limit():
    p = _path(3, 1.68)
    assert precharge.settling_ns(p, 30.0, give_up_ns=5.0) == pytest.approx(5.0, abs=0.06)
