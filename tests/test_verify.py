import math

import numpy
import pytest

from jambit.cells import bit as bits
from jambit.core import netlist, ngspice
from jambit.core.ngspice import SimulationError
from jambit.study import sizing, verify

VDD = 1.8
SIZES = {"N1": (0.42, 0.43), "P1": (1.71, 0.44), "N2": (0.79, 0.35), "P2": (0.99, 0.53),
         "N3": (1.80, 0.24)}
FLAVOURS = {"N1": "high", "P1": "low", "N2": "high", "P2": "high", "N3": "low"}


# BUTTERFLY SQUARES

def step_curves(trip_a, trip_b, slope_end=None):
    """Ideal inverters as polylines over -0.1 to 1.9 V: curve A (QB against forced Q) falls at
    trip_a, or along a straight line from trip_a to slope_end; curve B (Q against forced QB)
    falls at trip_b."""
    low, high = -0.1, VDD + 0.1
    end = trip_a if slope_end is None else slope_end
    q_forced = [low, trip_a, end, high]
    qb_read = [VDD, VDD, 0.0, 0.0]
    qb_forced = [low, trip_b, trip_b, high]
    q_read = [VDD, VDD, 0.0, 0.0]
    return q_forced, qb_read, qb_forced, q_read


@pytest.mark.parametrize("trip_a, trip_b, lobes", [
    (0.9, 0.9, (0.9, 0.9)),
    (0.6, 0.9, (0.6, 0.9)),  # stored 0 lobe min(0.6, 1.8 - 0.9), stored 1 lobe min(1.2, 0.9)
    (1.2, 0.9, (0.9, 0.6)),  # stored 0 lobe min(1.2, 0.9), stored 1 lobe min(0.6, 0.9)
    (0.9, 0.5, (0.9, 0.5)),
])
def test_squares_of_ideal_inverters(trip_a, trip_b, lobes):
    found = verify.butterfly_squares(*step_curves(trip_a, trip_b))
    assert found == pytest.approx(lobes, abs=1e-9)


def test_square_against_a_sloped_transfer_curve():
    # A falls from (0.5, 1.8) to (0.9, 0), QB = 1.8 - 4.5 (Q - 0.5). The stored 0 square sits
    # on B's corner (0, 0.9) and reaches A where 0.9 + s = 4.05 - 4.5 s, so s = 3.15 / 5.5.
    # The stored 1 square sits on A's corner (0.9, 0) and is bounded by Q = 1.8 and QB = 0.9.
    found = verify.butterfly_squares(*step_curves(0.5, 0.9, slope_end=0.9))
    assert found == pytest.approx((3.15 / 5.5, 0.9), abs=1e-9)


def test_a_cell_with_one_stable_state_has_no_lobe():
    q_forced, qb_read, _, _ = step_curves(0.9, 0.9)
    qb_forced = [-0.1, VDD + 0.1]
    q_read = [VDD + 0.01, VDD - 0.01]  # Q stays high whatever QB is
    assert verify.butterfly_squares(q_forced, qb_read, qb_forced, q_read) == (0.0, 0.0)


def sampled_table(trip_a, trip_b):
    forced = numpy.round(numpy.arange(-0.1, VDD + 0.1 + 5e-4, 0.001), 6)
    return {"v-sweep": forced,
            "v(xh1.qb)": numpy.where(forced < trip_a, VDD, 0.0) + 1e-6 * (VDD - forced),
            "v(xh2.q)": numpy.where(forced < trip_b, VDD, 0.0) + 1e-6 * (VDD - forced)}


@pytest.mark.parametrize("trip_a, smaller", [(0.6, "hold_lobe0_mv"), (1.2, "hold_lobe1_mv")])
def test_hold_snm_is_the_smaller_lobe_in_either_order(trip_a, smaller):
    figures = verify.hold_figures(sampled_table(trip_a, 0.9), VDD)
    assert figures["hold_snm_mv"] == pytest.approx(600.0, abs=2.0)
    assert figures["hold_snm_mv"] == figures[smaller]
    assert max(figures["hold_lobe0_mv"], figures["hold_lobe1_mv"]) == pytest.approx(900.0, abs=2.0)


def test_short_butterfly_sweep_fails():
    table = {name: values[:-10] for name, values in sampled_table(0.9, 0.9).items()}
    with pytest.raises(SimulationError, match="points"):
        verify.hold_figures(table, VDD)


def test_butterfly_curve_that_turns_back_fails():
    q_forced, qb_read, qb_forced, q_read = step_curves(0.9, 0.9)
    qb_read = [VDD, VDD, 0.0, 0.5]  # rises again past its fall
    with pytest.raises(ValueError, match="monotonically"):
        verify.butterfly_squares([-0.1, 0.9, 0.9, 0.2], qb_read, qb_forced, q_read)


# CROSSINGS AND WRITE TIMES

TIME = [0.0, 1.0, 2.0, 3.0, 4.0]
WAVE = [0.0, 0.5, 1.0, 1.0, 0.2]


def test_rising_crossing_is_interpolated():
    assert verify.crossing(TIME, WAVE, 0.9, True) == pytest.approx(1.8)


def test_falling_crossing_is_interpolated():
    assert verify.crossing(TIME, WAVE, 0.3, False, after=2.0) == pytest.approx(3.875)


def test_crossing_that_never_happens_is_inf():
    assert verify.crossing(TIME, WAVE, 1.1, True) == math.inf
    assert verify.crossing(TIME, WAVE, 0.1, False, after=0.5) == math.inf


def write_waves(data, holds):
    """Hand-made write: word line 50 % at 0.11 ns, the rising node past 90 % at 0.61 ns, the
    falling node past 10 % at 0.81 ns, and both back to the old value after the word line falls
    unless holds."""
    t = numpy.array([0.0, 0.1, 0.12, 0.5, 0.7, 0.9, 3.1, 3.12, 4.0, 6.0]) * 1e-9
    wl = numpy.array([0, 0, 1, 1, 1, 1, 1, 0, 0, 0]) * VDD
    rising = numpy.array([0.0, 0.0, 0.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]) * VDD
    falling = numpy.array([1.0, 1.0, 1.0, 1.0, 0.5, 0.0, 0.0, 0.0, 0.0, 0.0]) * VDD
    if not holds:
        rising[-2:], falling[-2:] = 0.0, VDD
    q, qb = (rising, falling) if data == 1 else (falling, rising)
    return t, wl, q, qb


@pytest.mark.parametrize("data", [1, 0])
def test_write_time_runs_to_the_later_node(data):
    t, wl, q, qb = write_waves(data, holds=True)
    # later node past its 90 % point: 0.7 + 0.2 * 0.8 = 0.86 ns, less the word line's 0.11 ns
    assert verify.write_time(t, wl, q, qb, VDD, data) == pytest.approx(0.75)


@pytest.mark.parametrize("data", [1, 0])
def test_write_that_does_not_hold_is_inf(data):
    t, wl, q, qb = write_waves(data, holds=False)
    assert verify.write_time(t, wl, q, qb, VDD, data) == math.inf


def test_write_without_a_word_line_fails():
    t, _, q, qb = write_waves(1, holds=True)
    with pytest.raises(SimulationError, match="word line"):
        verify.write_time(t, numpy.zeros_like(t), q, qb, VDD, 1)


# WINDOW, SWING AND LEAKAGE FIGURES

def clamp_table(v_hi, v_lo):
    levels = numpy.round(numpy.arange(0, VDD + 5e-4, 0.001), 6)
    stored0 = VDD if v_hi is None else numpy.where(levels < v_hi, VDD, 0.0)
    falling = VDD - levels
    stored1 = 0.0 if v_lo is None else numpy.where(falling > v_lo, 0.0, VDD)
    return {"v-sweep": levels, "v(bl0)": levels, "v(bl1)": falling,
            "v(xr0.qb)": stored0 + 0 * levels, "v(xr1.qb)": stored1 + 0 * levels}


def test_window_edges_and_centre():
    figures = verify.window_figures(clamp_table(0.768, 0.478), VDD)
    assert figures["v_hi_mv"] == pytest.approx(768.0)
    assert figures["v_lo_mv"] == pytest.approx(478.0)
    assert figures["window_centre_mv"] == pytest.approx(623.0)
    assert figures["half_window_mv"] == pytest.approx(145.0)


@pytest.mark.parametrize("v_hi, v_lo", [(None, 0.478), (0.768, None)])
def test_open_window_edge_is_a_failure_not_a_number(v_hi, v_lo):
    figures = verify.window_figures(clamp_table(v_hi, v_lo), VDD)
    assert math.isinf(figures["v_hi_mv"] if v_hi is None else figures["v_lo_mv"])
    assert figures["half_window_mv"] == -math.inf
    assert math.isnan(figures["window_centre_mv"])
    assert verify.read_margin(figures["v_lo_mv"], figures["v_hi_mv"], 623.0) == -math.inf
    assert verify.text_of(figures["half_window_mv"], "half_window_mv") == "open"


def test_read_margin_takes_the_nearer_edge_in_either_order():
    assert verify.read_margin(478.0, 768.0, 600.0) == pytest.approx(122.0)
    assert verify.read_margin(478.0, 768.0, 650.0) == pytest.approx(118.0)


def test_clamp_copy_that_starts_flipped_fails():
    table = clamp_table(0.768, 0.478)
    table["v(xr0.qb)"] = numpy.zeros_like(table["v-sweep"])
    with pytest.raises(SimulationError, match="stored 0"):
        verify.window_figures(table, VDD)


def test_short_clamp_sweep_fails():
    table = {name: values[:100] for name, values in clamp_table(0.768, 0.478).items()}
    with pytest.raises(SimulationError, match="points"):
        verify.window_figures(table, VDD)


def swing_table(bitline0, bitline1, upset=False):
    t = numpy.linspace(0, 5.3e-9, 531)
    wl = numpy.where(t > 0.11e-9, VDD, 0.0)
    qb0 = numpy.full_like(t, VDD)
    if upset:
        qb0[t > 2e-9] = 0.0
    return {"time": t, "v(wlr)": wl, "v(bls0)": numpy.full_like(t, bitline0),
            "v(bls1)": numpy.full_like(t, bitline1), "v(xs0a.qb)": qb0,
            "v(xs1a.qb)": numpy.zeros_like(t)}


def test_swing_is_the_smaller_read():
    figures = verify.swing_figures(swing_table(0.4, 0.7), VDD, 0.6, 5.0)
    assert figures["swing0_mv"] == pytest.approx(200.0)
    assert figures["swing1_mv"] == pytest.approx(100.0)
    assert figures["swing_mv"] == pytest.approx(100.0)


def test_bitline_moving_the_wrong_way_is_negative():
    figures = verify.swing_figures(swing_table(0.7, 0.7), VDD, 0.6, 5.0)
    assert figures["swing0_mv"] == pytest.approx(-100.0)
    assert figures["swing_mv"] == pytest.approx(-100.0)


def test_read_that_upsets_the_cell_fails():
    figures = verify.swing_figures(swing_table(0.4, 0.7, upset=True), VDD, 0.6, 5.0)
    assert figures["swing0_mv"] == -math.inf
    assert verify.text_of(figures["swing_mv"], "swing_mv") == "upset"


def test_leakage_of_a_cell_out_of_its_state_fails():
    values = {"leak0": 1e-9, "leak1": 2e-9, "leak0_q": 1.7, "leak1_q": 1.7,
              "read0": 4e-5, "read1": 1e-4, "read0_qb": 1.7, "read1_qb": 0.1}
    with pytest.raises(SimulationError, match="stored value"):
        verify.leakage_figures(values, VDD)
    values["leak0_q"] = 0.0
    found = verify.leakage_figures(values, VDD)
    assert found["leakage_na"] == pytest.approx(1.5)
    assert (found["read0_ua"], found["read1_ua"]) == pytest.approx((40.0, 100.0))


@pytest.mark.parametrize("data", [0, 1])
def test_read_copy_that_loses_its_value_at_vpc_fails(data):
    values = {"leak0": 1e-9, "leak1": 2e-9, "leak0_q": 0.0, "leak1_q": 1.7,
              "read0": 4e-5, "read1": 1e-4, "read0_qb": 1.7, "read1_qb": 0.1}
    values[f"read{data}_qb"] = VDD - values[f"read{data}_qb"]
    with pytest.raises(SimulationError, match="lost its stored value"):
        verify.leakage_figures(values, VDD)


# RUN FILES AND DECKS

def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        ngspice.parse_table(tmp_path / "window.txt", ("v-sweep", "v(bl0)"))


def test_garbled_wrdata_file_fails(tmp_path):
    path = tmp_path / "window.txt"
    path.write_text(" v-sweep v(bl0)\n 0.0 0.0\n 0.001 nan\n")
    with pytest.raises(SimulationError):
        ngspice.parse_table(path, ("v-sweep", "v(bl0)"))
    path.write_text(" v-sweep v(bl1)\n 0.0 0.0\n")
    with pytest.raises(SimulationError, match="missing"):
        ngspice.parse_table(path, ("v-sweep", "v(bl0)"))


def test_missing_printed_value_fails():
    with pytest.raises(SimulationError, match="no value"):
        ngspice.parse_values("trip_n1p1 = 1.02\n", ("trip_n1p1", "trip_n2p2"))


def test_made_up_kit_section_fails(tmp_path):
    job = ngspice.Job("made-up section", "r1 a 0 1k\nv1 a 0 1", "op", section="nokit")
    with pytest.raises(SimulationError, match="nokit"):
        ngspice.run(job, folder=tmp_path / "run")


def test_unknown_corner_fails(cell_description):
    with pytest.raises(ValueError, match="corner"):
        verify.simulate(cell_description, SIZES, FLAVOURS, "nokit", 1.8, 25)


def test_seed_takes_the_mismatch_section():
    job = ngspice.Job("sample", "r1 a 0 1k", "op", corner="ss", section="ss_mm", seed=7)
    text = ngspice.deck(job)
    # the section is written out: the mismatch switch on, the ss parameters included
    assert ".param MC_MM_SWITCH=1\n" in text and "parameters_fet_ss.spice" in text
    assert ".options seed=7\n" in text
    nominal = ngspice.deck(ngspice.Job("nominal", "r1 a 0 1k", "op", corner="ss"))
    assert ".param MC_MM_SWITCH=0\n" in nominal


def test_swapped_run_keeps_the_netlist(cell_description):
    cell = bits.bit_cell(cell_description, SIZES, FLAVOURS)
    decks = []
    for swapped in (False, True):
        parts = [verify.clamp_part(cell, VDD, swapped)]
        job = verify.job_of("clamp", cell, VDD, parts, "tt", 25, 3)
        decks.append([line for line in job.netlist.splitlines() if not line.startswith(".nodeset")])
    assert decks[0] == decks[1]


# CLAMP SWEEP AGAINST FIXED CLAMP LEVELS

HOLD_TEST_NS = 2000  # long enough for a lost state to flip through the access device


def fixed_clamp_job(description, sizes, flavours, corner, vdd, temp, levels):
    """One copy per clamp level, each starting from a stored 1 with BL held at its level."""
    cell = bits.bit_cell(description, sizes, flavours)
    lines = [netlist.subcircuit(cell).rstrip(), f"vdd vdd 0 {vdd}"]
    start = []
    for k, level in enumerate(levels):
        lines += [f"vb{k} b{k} 0 {level}", f"x{k} b{k} vdd vdd 0 {cell.name}"]
        start += [f"v(x{k}.q)={vdd}", f"v(x{k}.qb)=0"]
    lines.append(".ic " + " ".join(start))
    names = tuple(f"qb{k}" for k in range(len(levels)))
    commands = [f"tran 1n {HOLD_TEST_NS}n uic"]
    commands += [f"let qb{k} = v(x{k}.qb)[length(time)-1]" for k in range(len(levels))]
    commands.append("print " + " ".join(names))
    return ngspice.Job("fixed clamp levels", "\n".join(lines), "\n".join(commands), names=names,
                       corner=corner, temp=temp)


def test_clamp_sweep_edge_lies_between_fixed_clamp_transients(cell_description, sized):
    # ss, 1.62 V, -40 C is where a sweep that restarts every point from the nodesets put V_lo
    # 90 mV high; the continuation must agree with transients 10 mV either side of its edge
    corner, vdd, temp = "ss", 1.62, -40
    found = verify.simulate(cell_description, sized.sizes, sized.flavours, corner, vdd, temp,
                            benches=("window",))
    edge = 1e-3 * found["v_lo_mv"]
    assert math.isfinite(edge)
    levels = (round(edge - 0.01, 4), round(edge + 0.01, 4))
    values = ngspice.run(fixed_clamp_job(cell_description, sized.sizes, sized.flavours, corner,
                                         vdd, temp, levels)).values
    assert values["qb0"] > vdd / 2  # below V_lo the stored 1 is lost
    assert values["qb1"] < vdd / 2  # above it, it holds


# EQUATIONS BESIDE NGSPICE

def test_check_writes_the_equations_beside_ngspice(monkeypatch, tmp_path, cell_description):
    def run_points(description, sizes, flavours, points, workers=3):
        assert workers == sizing.WORKERS
        return [{"corner": corner, "vdd": vdd, "temp": temp, "error": None, "v_lo_mv": 400.0,
                 "write1_ns": 1.5} for corner, vdd, temp in points]

    monkeypatch.setattr(verify, "run_points", run_points)
    monkeypatch.setattr(verify, "ROOT", tmp_path)
    (tmp_path / "runs").mkdir()
    assert verify.main(["designs/sram5t.toml", "--check"]) == 0
    lines = (tmp_path / "runs" / "sram5t_cell_study_check.md").read_text().splitlines()
    assert lines[2].startswith("Written by `python -m jambit.study.verify designs/sram5t.toml "
                               "--check`")
    rows = [line for line in lines if line.startswith("| tt ")]
    writes = {f"{point.corner} {point.vdd:.2f}" for point in sizing.write_points(cell_description)}
    assert rows and all((" / 400.0 |" in row) for row in rows)
    assert all((" / 1.50 |" in row) == any(row.startswith(f"| {w}") for w in writes)
               for row in rows)
