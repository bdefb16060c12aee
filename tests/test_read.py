import tomllib
from pathlib import Path

import numpy
import pytest

from jambit.benches import bench, calibration, disturb, read
from jambit.cells.column import ROWS
from jambit.study import trim_view, verify

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "sram5t_slice.spice"
DESIGN = ROOT / "designs" / "sram5t.toml"
VDD = 1.8
POINT = disturb.Point(VDD, 25.0)
CODE = trim_view.code_of("tt")
FACTOR = 1.3  # hand calculation against ngspice
FIRST_MV = 50


# FIGURES

NODES = [(f"q{row}", f"qb{row}") for row in range(ROWS)]
TIMING = read.Timing()


def table(read_at, bitline, vpc=0.5, flipped=None, ended=True):
    """A transient of one read: BL steps to `bitline` as the word line rises and stays there;
    the cell in row `flipped` loses its value at the read, and gets it back at the last sample
    unless `ended`."""
    row, data = read_at
    time = numpy.linspace(0.0, 1e-9 * TIMING.stop, 2001)
    on = (time >= 1e-9 * TIMING.rise) & (time < 1e-9 * TIMING.fall)
    found = {"time": time, "v(bl)": numpy.where(time >= 1e-9 * TIMING.rise, bitline, vpc),
             "v(vpc)": numpy.full_like(time, vpc), f"v(wl{row})": numpy.where(on, VDD, 0.0)}
    for other, value in enumerate(read.stored(read_at)):
        q = numpy.full_like(time, VDD * value)
        if other == flipped:
            lost = time >= 1e-9 * TIMING.read
            if not ended:
                lost &= time < 1e-9 * TIMING.stop
            q = numpy.where(lost, VDD * (1 - value), q)
        found[f"v(q{other})"], found[f"v(qb{other})"] = q, VDD - q
    return found


def outcome(read_at, bitline, **flips):
    return read.outcome(table(read_at, bitline, **flips), NODES, read_at, VDD)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_least_of_the_reads_whatever_their_order(order):
    found = [outcome((0, 0), 0.2), outcome((15, 0), 0.35), outcome((0, 1), 0.62),
             outcome((15, 1), 0.9)]
    worst = read.least([found[index] for index in order])
    assert worst.read == (0, 1)
    assert worst.figure == pytest.approx(0.12)
    assert read.lines_of([found[index] for index in order], CODE)[-1] == "swing_mv = 120.00"


def test_a_move_the_wrong_way_is_negative():
    assert outcome((0, 0), 0.55).swing == pytest.approx(-0.05)
    assert outcome((15, 1), 0.47).swing == pytest.approx(-0.03)
    assert read.least([outcome((0, 0), 0.1), outcome((15, 1), 0.47)]).figure < 0


def test_a_flipped_cell_gives_zero_with_its_line():
    flipped = outcome((15, 0), 0.1, flipped=7)
    assert flipped.swing == pytest.approx(0.4)
    assert flipped.figure == 0
    lines = read.lines_of([outcome((0, 0), 0.1), flipped], CODE)
    assert lines[-1] == "swing_mv = 0.00"
    assert any("read 0 in row 15: the cell in row 7, holding 1, flipped" in line
               and "ended flipped" in line for line in lines)


def test_a_flip_keeps_a_swing_already_below_zero():
    flipped = outcome((0, 1), 0.45, flipped=0, ended=False)
    assert flipped.figure == pytest.approx(-0.05)
    assert "the read cell, holding 1, flipped" in flipped.flips[0]
    assert "ended holding its value" in flipped.flips[0]


def _without(name):
    found = table((0, 0), 0.1)
    del found[name]
    return found


def _with(name, values):
    found = table((0, 0), 0.1)
    found[name] = values
    return found


def _short():
    found = table((0, 0), 0.1)
    kept = found["time"] < 1e-9 * (TIMING.read - 1)
    return {name: values[kept] for name, values in found.items()}


@pytest.mark.parametrize("found, says", [
    (_without("v(bl)"), "no column"),
    (_without("v(qb9)"), "no column"),
    (_with("v(vpc)", numpy.full(2001, numpy.nan)), "not finite"),
    (_with("v(bl)", ["0.1x"] * 2001), "garbled"),
    (_with("v(bl)", numpy.zeros(5)), "short or uneven"),
    (_with("time", numpy.zeros(2001)), "does not rise"),
    (_with("v(wl0)", numpy.zeros(2001)), "never rose"),
    (_with("v(q3)", numpy.full(2001, 0.9)), "did not start from its forced"),
    (_short(), "ended before the read time"),
])
def test_a_missing_or_garbled_table_fails(found, says):
    with pytest.raises(bench.BenchError, match=says):
        read.outcome(found, NODES, (0, 0), VDD)


def test_word_lines_keep_their_points_and_the_read_is_one_of_them():
    on, off = read.word_line(TIMING, VDD, True), read.word_line(TIMING, VDD, False)
    assert len(on.split()) == len(off.split())
    assert f"{1e-9 * TIMING.read:.6g} {VDD:g}" in on
    gaps = (TIMING.rise - TIMING.precharge_ns - TIMING.edge_ns,
            TIMING.recharge - TIMING.fall - TIMING.edge_ns)
    assert gaps == pytest.approx((read.NON_OVERLAP_NS, read.NON_OVERLAP_NS))


# COMMAND

@pytest.mark.parametrize("name, value, says", [
    ("SIGNOFF_SEED", "3", "the bitline_swing row has no samples"),
    ("SIGNOFF_CORNER", "xx", "no corner 'xx'"),
])
def test_bench_refuses_a_run_it_cannot_use(signoff_environment, capsys, name, value, says):
    signoff_environment.setenv(name, value)
    assert read.main([]) == 1
    captured = capsys.readouterr()
    assert says in captured.err
    assert captured.out == ""


# ON THE EXTRACTED SLICE

@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make first")
    return EXTRACTED


@pytest.fixture(scope="module")
def tt_run(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("read")
    header = folder / "header.spice"
    header.write_text(calibration.header("tt", None, POINT) + "\n")
    return bench.Run(header, extracted, folder / "bench", "tt", VDD, POINT.temp)


@pytest.fixture(scope="module")
def tt_reads(tt_run):
    found, code = read.outcomes(tt_run)
    assert code == CODE
    return found


def bitline_capacitance():
    return 1e-15 * tomllib.loads(DESIGN.read_text())["precharge"]["bitline_ff"]


@pytest.fixture(scope="module")
def read_currents(tt_run):
    """DC current into BL (read 0) and out of it (read 1) of row 0, with the word line on and
    BL held at VPC. Every QB is held by a source, and Q is left to its divider level."""
    die = disturb.signoff_die(tt_run, "read currents")
    lines = [die.netlist, bench.slice_instance(), f"vdd VDD 0 {VDD:g}", "vss VSS 0 0",
             bench.enable_source(VDD), *bench.trim_sources(CODE, VDD), "vpre PRE 0 0", "ebl HOLD 0 VPC 0 1",
             "vsense HOLD BL 0"]
    lines += [f"vwl{row} WL{row} 0 {VDD if row == 0 else 0:g}" for row in range(ROWS)]
    lines += [f"vqb{row} {qb} 0 0" for row, (_, qb) in enumerate(die.nodes)]
    commands, names = [], []
    for data in (0, 1):
        for row, value in enumerate(read.stored((0, data))):
            commands.append(f"alter vqb{row} dc={VDD * (1 - value):g}")
        commands += ["op", f"let current{data} = i(vsense)", f"print current{data}"]
        names.append(f"current{data}")
    with bench.opened(die.title, die.header, "\n".join(lines),
                      tt_run.folder / "currents") as session:
        values = bench.send(session, commands, names).values
    assert values["current0"] > 0 > values["current1"]
    return {0: values["current0"], 1: -values["current1"]}


# The operating point already holds BL at VPC, so a short precharge starts the same read; the
# run stops soon after the word line is on, in 1 ps steps.
EDGE_TIMING = read.Timing(precharge_ns=0.2)
EDGE_STOP_NS = EDGE_TIMING.rise + 0.3
EDGE_STEP_NS = 0.001


@pytest.fixture(scope="module")
def first_edges(tt_run):
    die = disturb.signoff_die(tt_run, "read edges")
    commands, files = [], {}
    for data in (0, 1):
        commands += read.read_commands((0, data), f"edge{data}", die.nodes, VDD, EDGE_TIMING,
                                       EDGE_STEP_NS, EDGE_STOP_NS)
        files[f"edge{data}"] = read.columns(die.nodes, (0, data))
    with bench.opened(die.title, die.header, read.circuit(die, CODE, VDD, EDGE_TIMING),
                      tt_run.folder / "edges") as session:
        result = bench.send(session, commands, vectors=files)
    q = die.nodes[0][0]
    return {data: (result.vectors[f"edge{data}"]["time"],
                   read.swing(data, result.vectors[f"edge{data}"]["v(bl)"],
                              result.vectors[f"edge{data}"]["v(vpc)"]),
                   result.vectors[f"edge{data}"][f"v({q})"])
            for data in (0, 1)}


def test_bench_reads_all_four_at_tt_without_a_flip(tt_reads):
    assert [outcome.read for outcome in tt_reads] == list(read.READS)
    assert all(not outcome.flips and outcome.swing > 0.1 for outcome in tt_reads)


@pytest.mark.xfail(strict=True, reason="the bitline saturates within about 1 ns: read currents "
                   "of tens of uA into 37 fF would move it by volts in 5 ns, while it stops at "
                   "VSS for a 0 and near VDD less the access threshold for a 1")
@pytest.mark.parametrize("data", [0, 1])
def test_swing_against_read_current_over_the_read_time(tt_reads, read_currents, data):
    simulated = next(outcome.swing for outcome in tt_reads if outcome.read == (0, data))
    hand = read_currents[data] * 1e-9 * read.READ_NS / bitline_capacitance()
    assert 1 / FACTOR <= simulated / hand <= FACTOR


def _first_move(first_edges, data):
    """ns from the word line fully on until BL has moved FIRST_MV further."""
    time, move, _ = first_edges[data]
    on = 1e-9 * (EDGE_TIMING.rise + EDGE_TIMING.edge_ns)
    level = numpy.interp(on, time, move) + 1e-3 * FIRST_MV
    return 1e9 * (verify.crossing(time, move, level, True, after=on) - on)


@pytest.mark.parametrize("data", [
    pytest.param(0, marks=pytest.mark.xfail(
        strict=True, reason="Q's node, the gates of N2 and P2 and nearly as large as the "
        "bitline, charges from BL first, so BL's first 50 mV of a read 0 come more than twice "
        "as fast as the read current gives")),
    1,
])
def test_first_move_against_read_current(first_edges, read_currents, data):
    hand = 1e9 * bitline_capacitance() * 1e-3 * FIRST_MV / read_currents[data]
    assert 1 / FACTOR <= _first_move(first_edges, data) / hand <= FACTOR


def test_read_0_slope_once_its_node_is_charged(first_edges, read_currents):
    """BL's slope when the read cell's Q peaks, which is when N3 has stopped charging Q.

    BL is then about 45 mV below VPC, and QB is still above VDD from the word line's edge, so
    the slope is near the DC figure but not equal to it (1.18 times it at tt).
    """
    time, move, q = first_edges[0]
    peak = int(numpy.argmax(q))
    assert 0 < peak < len(time) - 1
    slope = (move[peak + 1] - move[peak - 1]) / (time[peak + 1] - time[peak - 1])
    hand = read_currents[0] / bitline_capacitance()
    assert 1 / FACTOR <= slope / hand <= FACTOR
