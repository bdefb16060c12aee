import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from jambit.benches import calibration, disturb
from jambit.cells.column import ROWS
from jambit.cells.mux import LEVELS
from jambit.core import ngspice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "sram5t_slice.spice"
SCHEMATIC = ROOT / "build" / "spice" / "sram5t_slice.spice"
WORKERS = 3  # ngspice runs at once

# A 0.2 mV sweep of one edge took 38 s here against 18 s at 0.5 mV, so the reference
# runs at 0.5 mV, still 40 times finer than the method's 20 mV bracket.
CONTINUATION_STEP = 0.0005  # V
SAME_EDGE = 0.002  # V, method against DC continuation

LOAD_POINT = disturb.Point(1.98, 125.0)
LOAD_CODE = 8
COLUMNS = 16
SAME_SHIFT = 0.20  # share of the reference's load-induced shift
RESOLVED = 1e-5  # V, least zeros shift for a comparison


def first_fold(table, nodes, vdd, data):
    """Midway between the last swept level at which every cell held data and the next."""
    levels = numpy.asarray(table["v-sweep"])
    lost = []
    for _, qb in nodes:
        values = numpy.asarray(table[f"v({qb})"])
        # a stored 1 holds QB low
        flipped = numpy.flatnonzero(values > vdd / 2 if data else values < vdd / 2)
        lost.append(flipped[0] if flipped.size else len(levels))
    first = min(lost)
    if first == len(levels):
        raise ValueError("no cell lost its data over the sweep")
    if first == 0:
        raise ValueError("a cell did not hold its data at the start of the sweep")
    return (levels[first - 1] + levels[first]) / 2


def same_shift(method, reference, share=SAME_SHIFT):
    return abs(method - reference) <= share * abs(reference)


# REFERENCE FOLD FINDER

FOLD_LEVELS = [0.0, 0.1, 0.2, 0.3, 0.4]
HOLDS_ZERO = [1.8, 1.8, 1.8, 1.8, 1.8]
LOSES_ZERO_AT_2 = [1.8, 1.8, 0.2, 0.1, 0.1]
LOSES_ZERO_AT_3 = [1.8, 1.8, 1.7, 0.1, 0.1]


def fold_table(*columns):
    table = {"v-sweep": FOLD_LEVELS}
    table.update({f"v(qb{cell})": values for cell, values in enumerate(columns)})
    return table, [(f"q{cell}", f"qb{cell}") for cell in range(len(columns))]


@pytest.mark.parametrize("columns", [(LOSES_ZERO_AT_2, LOSES_ZERO_AT_3),
                                     (LOSES_ZERO_AT_3, LOSES_ZERO_AT_2)])
def test_first_fold_is_the_earliest_cell(columns):
    table, nodes = fold_table(*columns)
    assert first_fold(table, nodes, 1.8, 0) == pytest.approx(0.15)


def test_first_fold_of_a_stored_one():
    table, nodes = fold_table([0.0, 0.0, 0.0, 0.0, 1.7], [0.0, 0.0, 0.0, 1.0, 1.7])
    assert first_fold(table, nodes, 1.8, 1) == pytest.approx(0.25)


@pytest.mark.parametrize("columns", [(HOLDS_ZERO, HOLDS_ZERO),
                                     (HOLDS_ZERO, [0.1, 0.1, 0.1, 0.1, 0.1])])
def test_first_fold_refuses_a_sweep_without_a_fold(columns):
    table, nodes = fold_table(*columns)
    with pytest.raises(ValueError):
        first_fold(table, nodes, 1.8, 0)


# SHIFT COMPARISON

@pytest.mark.parametrize("method, agrees", [
    (-1.19e-4, True),
    (-0.81e-4, True),
    (-1.21e-4, False),  # just past 20 %
    (-0.79e-4, False),
    (-2e-4, False),
    (-0.5e-4, False),
    (1e-4, False),  # sign swapped
])
def test_shift_comparison(method, agrees):
    assert same_shift(method, -1e-4) is agrees


# THRESHOLDS AGAINST DC CONTINUATION

def clamp_deck(die):
    """The slice with every word line on and BL driven straight by a source."""
    rows = " ".join("VDD" for _ in range(ROWS))
    trims = " ".join("0" for _ in range(LEVELS))
    return "\n".join([die.netlist, f"xdut BL {rows} 0 {trims} VDD VPC VDD 0 sram5t_slice",
                      "vdd VDD 0 {vdd}", "vclamp BL 0 0"])


def continuation_job(die, side, vdd):
    """One continuous sweep of the clamp from a rail, which the first point writes."""
    start, stop, step = ((0.0, vdd, CONTINUATION_STEP) if side == "hi"
                         else (vdd, 0.0, -CONTINUATION_STEP))
    probes = [f"v({qb})" for _, qb in die.nodes]
    commands = [f"dc vclamp {start:g} {stop:g} {step:g}", f"wrdata {side} {' '.join(probes)}"]
    return ngspice.Job(f"continuation {side}", clamp_deck(die), "\n".join(commands), (),
                       {side: ["v-sweep"] + probes}, header=die.header, continuation=True)


def test_thresholds_agree_with_dc_continuation(tmp_path):
    die = calibration.slice_die(EXTRACTED, "tt", None, tmp_path / "method")
    vdd = disturb.TEST.vdd
    assert len(die.nodes) == ROWS

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        method = pool.submit(disturb.windows_and_taps, die, [disturb.TEST], disturb.TEST)
        sweeps = {side: pool.submit(ngspice.run, continuation_job(die, side, vdd), tmp_path / side)
                  for side in ("hi", "lo")}
        windows, _ = method.result()
        tables = {side: future.result().vectors[side] for side, future in sweeps.items()}

    # the method's own coarse legs
    columns = ["v-sweep", "v(level)"] + [f"v({qb})" for _, qb in die.nodes]
    coarse = ngspice.parse_table(die.folder / "coarse0", columns)
    up, down = disturb.coarse_legs(coarse, die.nodes, vdd)

    for side, data, found, coarse_leg in (("hi", 0, windows[0].high, up),
                                          ("lo", 1, windows[0].low, down)):
        reference = first_fold(tables[side], die.nodes, vdd, data)
        step = numpy.max(numpy.abs(numpy.diff(tables[side]["v-sweep"])))
        limits, _ = disturb.bracket(coarse_leg)
        assert limits is not None and found.level is not None, f"V_{side}: no fold found"
        message = (f"V_{side}: method {1000 * found.level:.2f} mV, DC continuation "
                   f"{1000 * reference:.2f} mV in {1000 * step:.2f} mV steps, coarse bracket "
                   f"{1000 * limits[0]:.0f} to {1000 * limits[1]:.0f} mV")
        print(message)
        assert abs(found.level - reference) <= SAME_EDGE, message
        assert step <= CONTINUATION_STEP + 1e-9, message
        assert min(limits) < reference < max(limits), message


# COLUMN LOAD ON VPC

def columns_deck(code, count):
    """The schematic trim with count schematic columns on its VPC, each written through BL."""
    rows = " ".join("WL" for _ in range(ROWS))
    trims = " ".join(f"TRIM{bit}" for bit in range(LEVELS))
    lines = [f".include {SCHEMATIC.resolve()}",
             "vdd VDD 0 {vdd}",
             "vs S 0 0",
             "vdata DATA 0 0",
             f"xtrim {trims} VDD VPC VDD 0 sram5t_trim"]
    lines += [f"vtrim{bit} TRIM{bit} 0 {'{vdd}' if code >> bit & 1 else 0}"
              for bit in range(LEVELS)]

    # index 0 writes DATA, 1 holds it, 2 precharges
    lines += ["bwl WL 0 V = v(S) < 0.5 ? v(VDD) : 0",
              "bwrite WRITE 0 V = v(S) < 1.5 ? 1 : 0",
              "bpre PRE 0 V = v(S) > 1.5 ? v(VDD) : 0",
              ".model writer sw vt=0.5 vh=0 ron=1 roff=1e15"]
    for column in range(count):
        lines += [f"xcol{column} BL{column} {rows} PRE VPC VDD 0 sram5t_column",
                  f"swrite{column} DATA BL{column} WRITE 0 writer"]
    return "\n".join(lines)


def column_cells(count):
    return [(f"v(xcol{column}.xx{row}.q)", f"v(xcol{column}.xx{row}.qb)")
            for column in range(count) for row in range(ROWS)]


def load_jobs(header):
    probes = ["v(vpc)"] + [name for pair in column_cells(COLUMNS) for name in pair]
    commands = []
    for name, level in (("zeros", 0.0), ("ones", LOAD_POINT.vdd)):
        commands += [f"alter vdata dc={level:g}", "dc vs 0 2 1", f"wrdata {name} {' '.join(probes)}"]
    loaded = ngspice.Job("columns on VPC", columns_deck(LOAD_CODE, COLUMNS), "\n".join(commands),
                         (), {"zeros": ["v-sweep"] + probes, "ones": ["v-sweep"] + probes},
                         header=header, continuation=True)
    alone = ngspice.Job("trim alone", columns_deck(LOAD_CODE, 0), "dc vs 0 2 1\nwrdata alone v(vpc)",
                        (), {"alone": ["v-sweep", "v(vpc)"]}, header=header, continuation=True)
    return loaded, alone


def assert_held(table, cells, vdd, data, indices):
    for index in indices:
        for q, qb in cells:
            high, low = (q, qb) if data else (qb, q)
            assert table[high][index] > 0.9 * vdd and table[low][index] < 0.1 * vdd, (
                f"{q} does not hold {data} at index {index}: Q {table[q][index]:.4f} V, "
                f"QB {table[qb][index]:.4f} V")


def test_column_load_against_sixteen_schematic_columns(tmp_path):
    header = calibration.header("ff", "low", LOAD_POINT)
    nodes = disturb.storage_nodes(SCHEMATIC.read_text())
    die = disturb.Die(header, f".include {SCHEMATIC.resolve()}", tuple(nodes), tmp_path / "method",
                      "load ff")

    def method():
        taps = disturb.tap_levels(die, [LOAD_POINT])[0]
        loaded, drawn = disturb.loaded_vpc(die, LOAD_POINT, LOAD_CODE,
                                           (LOAD_POINT, taps[LOAD_CODE]))
        return taps[LOAD_CODE], loaded, drawn

    loaded_job, alone_job = load_jobs(header)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = pool.submit(method)
        loaded_run = pool.submit(ngspice.run, loaded_job, tmp_path / "columns")
        alone_run = pool.submit(ngspice.run, alone_job, tmp_path / "alone")
        tap, loaded, drawn = found.result()
        tables = loaded_run.result().vectors
        unloaded = alone_run.result().vectors["alone"]["v(vpc)"][2]

    cells = column_cells(COLUMNS)
    for data, name in ((0, "zeros"), (1, "ones")):
        assert_held(tables[name], cells, LOAD_POINT.vdd, data, (1, 2))
    method_shift = {data: loaded[data] - tap for data in (0, 1)}
    reference_shift = {data: tables[name]["v(vpc)"][2] - unloaded
                       for data, name in ((0, "zeros"), (1, "ones"))}

    message = (f"VPC shift under all zeros: method {1e6 * method_shift[0]:.3f} uV "
               f"(unloaded {tap:.9f} V, column draw {1e9 * drawn[0]:.4f} nA), "
               f"{COLUMNS} columns {1e6 * reference_shift[0]:.3f} uV (unloaded {unloaded:.9f} V); "
               f"under all ones: method {1e6 * method_shift[1]:.3f} uV "
               f"(column draw {1e9 * drawn[1]:.4f} nA), {COLUMNS} columns "
               f"{1e6 * reference_shift[1]:.3f} uV")
    print(message)
    assert abs(reference_shift[0]) > RESOLVED and abs(method_shift[0]) > RESOLVED, message
    assert same_shift(method_shift[0], reference_shift[0]), message
    assert abs(method_shift[1]) < abs(method_shift[0]), message
    assert abs(reference_shift[1]) < abs(reference_shift[0]), message


# MISSING INPUTS

def test_missing_extracted_netlist(tmp_path):
    with pytest.raises(calibration.CalibrationError, match="missing"):
        calibration.slice_die(tmp_path / "sram5t_slice.spice", "tt", None, tmp_path / "runs")


def test_extracted_netlist_without_cells(tmp_path):
    netlist = tmp_path / "sram5t_slice.spice"
    netlist.write_text(".subckt sram5t_slice BL VDD VSS\nr1 BL VSS 1k\n.ends\n")
    with pytest.raises(disturb.DisturbError):
        calibration.slice_die(netlist, "tt", None, tmp_path / "runs")


def one_strong_device(netlist, row, kind, w, l):
    """The extracted slice with the storage device of kind ("n1" or "p1") in row made w/l."""
    model = {"n1": "nfet_01v8_lvt", "p1": "pfet_01v8_lvt"}[kind]
    q, qb = f"xxcolumn_xx{row}_q", f"xxcolumn_xx{row}_qb"
    pattern = re.compile(rf"^(X\S+ (\S+) {qb} (\S+) \S+ sky130_fd_pr__{model} .*?)"
                         r"w=\S+ l=\S+$", re.MULTILINE)
    found = [match for match in pattern.finditer(netlist) if q in (match.group(2), match.group(3))]
    assert len(found) == 1, f"expected one {kind} in row {row}, found {len(found)}"
    match = found[0]
    return netlist[:match.start()] + f"{match.group(1)}w={w} l={l}" + netlist[match.end():]


@pytest.mark.parametrize("kind, w, l, failure", [
    # N1 far stronger than the access device; a DC sweep of this one cell from 0 V to VDD
    # left Q at 85 mV
    ("n1", 4, 0.15, "write 1 fails in row 5: its stored 0 is kept with BL at VDD"),
    # P1 far stronger; the same sweep from VDD down to 0 V left Q at 1.70 V
    ("p1", 20, 0.35, "write 0 fails in row 5: its stored 1 is kept with BL at 0 V"),
])
def test_a_cell_that_can_not_be_written_is_a_write_failure(tmp_path, kind, w, l, failure):
    netlist = tmp_path / "slice.spice"
    netlist.write_text(one_strong_device(EXTRACTED.read_text(), 5, kind, w, l))
    die = calibration.slice_die(netlist, "tt", None, tmp_path / "run")
    windows, _ = disturb.windows_and_taps(die, [disturb.TEST], disturb.TEST)
    assert windows[0].write_failures == [failure]
