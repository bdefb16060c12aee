import math
import sys
from dataclasses import dataclass

import numpy

from jambit.benches import bench, disturb
from jambit.cells.column import ROWS
from jambit.study import trim_view
from jambit.study.verify import SETTLED, WL_EDGE_NS, WRITE_PULSE_NS, crossing

DRIVER_OHM = 1000  # write driver in series with BL
WRITTEN = (0, 15)  # the column's ends, in this order; each more row costs about 1.6 s of CPU
FORCE_NS = 0.1  # forcing switches open
FIRST_NS = 0.5  # first word line's rising 50 % point
GAP_NS = 2.0  # word line 50 % fall to the next one's 50 % rise
HOLD_NS = 2.0  # every word line down before the end check
# ngspice caps its step at tstep when no tmax is given. At 1.62 V and -40 C half this step
# made the figures 0.5 % slower at fs and up to 0.9 % slower at ss, and a quarter of it up to
# 1.3 % slower, so the figures lean about 1 % fast.
STEP_NS = 0.1


class WriteError(bench.BenchError):
    """A write run whose result can't be used."""


# TIMING

def rises(rows=WRITTEN):
    """Rising 50 % point of each written row's word line, ns."""
    return {row: FIRST_NS + index * (WRITE_PULSE_NS + GAP_NS) for index, row in enumerate(rows)}


def stop_ns(rows=WRITTEN):
    return max(rises(rows).values()) + WRITE_PULSE_NS + WL_EDGE_NS / 2 + HOLD_NS


def word_line(row, rise, vdd):
    half = WL_EDGE_NS / 2
    fall = rise + WRITE_PULSE_NS
    points = [(0, 0), (rise - half, 0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0)]
    return f"vwl{row} WL{row} 0 pwl({bench.pwl_ns(points)})"


# DECK

def circuit(run, nodes, code, rows=WRITTEN):
    """The slice with a driver on BL and switches that force every cell's state at the start."""
    written = rises(rows)
    lines = [f".include {run.netlist}",
             bench.slice_instance(),
             f"vdd VDD 0 {run.vdd:g}",
             "vss VSS 0 0",
             "vpre PRE 0 0",
             bench.enable_source(run.vdd), *bench.trim_sources(code, run.vdd),
             "vdrive DRIVE 0 0",
             f"rdrive DRIVE BL {DRIVER_OHM:g}"]
    lines += [word_line(row, written[row], run.vdd) if row in written else f"vwl{row} WL{row} 0 0"
              for row in range(ROWS)]
    # each step alters the forced levels, so that both run from the same deck
    force = bench.pwl_ns([(0, 1), (FORCE_NS, 1), (FORCE_NS + WL_EDGE_NS, 0)])
    lines += [f"vforce FORCE 0 pwl({force})",
              "vforceq FORCEQ 0 0",
              "vforceqb FORCEQB 0 0",
              ".model force sw vt=0.5 vh=0 ron=1 roff=1e12"]
    for row, (q, qb) in enumerate(nodes):
        lines += [f"sq{row} {q} FORCEQ FORCE 0 force", f"sqb{row} {qb} FORCEQB FORCE 0 force"]
    return "\n".join(lines)


def probes(nodes, rows=WRITTEN):
    return ([f"v(wl{row})" for row in rows]
            + [f"v({node})" for pair in nodes for node in pair])


def step_commands(data, vdd, nodes, file, rows=WRITTEN, step_ns=STEP_NS):
    """Every cell forced to the opposite of data, then the rows written one after the other."""
    return [f"alter vdrive dc={vdd * data:g}",
            f"alter vforceq dc={vdd * (1 - data):g}",
            f"alter vforceqb dc={vdd * data:g}",
            f"tran {step_ns:g}n {stop_ns(rows):g}n",
            f"wrdata {file} " + " ".join(probes(nodes, rows))]


# FIGURES

@dataclass(frozen=True)
class Row:
    row: int
    data: int
    q_ns: float  # word line 50 % to Q past 90 % of its swing; inf if never
    qb_ns: float
    completed: bool  # both crossed, and both hold the new value at the end
    figure: float  # the later of q_ns and qb_ns, or the window to the end when not completed
    q_end: float  # V
    qb_end: float


def held(q, qb, vdd, data):
    high, low = SETTLED * vdd, (1 - SETTLED) * vdd
    return (q >= high and qb <= low) if data == 1 else (q <= low and qb >= high)


def row_write(time, wl, q, qb, vdd, data, row):
    """One row's write from its word line's rising 50 % point."""
    time, q, qb = (numpy.asarray(values, dtype=float) for values in (time, q, qb))
    start = crossing(time, wl, vdd / 2, True)
    if not math.isfinite(start):
        raise WriteError(f"the word line of row {row} never rose")
    high, low = SETTLED * vdd, (1 - SETTLED) * vdd
    if data == 1:
        q_time = crossing(time, q, high, True, after=start)
        qb_time = crossing(time, qb, low, False, after=start)
    else:
        q_time = crossing(time, q, low, False, after=start)
        qb_time = crossing(time, qb, high, True, after=start)
    q_ns, qb_ns = 1e9 * (q_time - start), 1e9 * (qb_time - start)
    completed = math.isfinite(q_time) and math.isfinite(qb_time) and held(q[-1], qb[-1], vdd, data)
    figure = max(q_ns, qb_ns) if completed else 1e9 * (time[-1] - start)
    return Row(row, data, q_ns, qb_ns, completed, figure, float(q[-1]), float(qb[-1]))


def worst(rows):
    """The row with the longest figure; the first of equals."""
    if not rows:
        raise WriteError("no rows written")
    return max(rows, key=lambda row: row.figure)


@dataclass(frozen=True)
class Step:
    data: int
    rows: tuple  # Row per written row
    disturbed: tuple  # (row, Q, QB at the end) of cells not written that lost their value
    window: float  # ns from the first word line's 50 % point to the end

    @property
    def figure(self):
        found = worst(self.rows).figure
        return max(found, self.window) if self.disturbed else found


def step_result(table, nodes, vdd, data, rows=WRITTEN):
    time = table["time"]
    found = tuple(row_write(time, table[f"v(wl{row})"], table[f"v({nodes[row][0]})"],
                            table[f"v({nodes[row][1]})"], vdd, data, row) for row in rows)
    disturbed = []
    for row, (q, qb) in enumerate(nodes):
        q_end, qb_end = float(table[f"v({q})"][-1]), float(table[f"v({qb})"][-1])
        if row not in rows and not held(q_end, qb_end, vdd, 1 - data):
            disturbed.append((row, q_end, qb_end))
    first = crossing(time, table[f"v(wl{rows[0]})"], vdd / 2, True)
    return Step(data, found, tuple(disturbed), 1e9 * (time[-1] - first))


def _time(ns):
    return f"{ns:.3f} ns" if math.isfinite(ns) else "never"


def step_lines(step):
    lines = []
    for row in step.rows:
        lines.append(f"write: write {row.data} into row {row.row}: Q {_time(row.q_ns)}, "
                     f"QB {_time(row.qb_ns)}")
        if not row.completed:
            lines.append(f"write: write {row.data} into row {row.row} did not complete: "
                         f"Q {row.q_end:.2f} V, QB {row.qb_end:.2f} V at the end")
    written = " and ".join(str(row.row) for row in step.rows)
    for row, q, qb in step.disturbed:
        lines.append(f"write: row {row} lost its {1 - step.data} while rows {written} were "
                     f"written {step.data}: Q {q:.2f} V, QB {qb:.2f} V at the end")
    lines.append(f"write{step.data}_ns = {step.figure:.4f}")
    return lines


# BENCH

def simulate(run, rows=WRITTEN, step_ns=STEP_NS):
    """Write 1 into cells holding 0, then write 0 into cells holding 1: {data: Step}."""
    if run.seed is not None:
        raise WriteError(f"a run with seed {run.seed}: the write rows have no mismatch "
                         "samples, and a sample's trim code is not in the calibration view")
    nodes = disturb.storage_nodes(run.netlist.read_text())
    code = trim_view.code_of(run.corner)
    columns = ["time"] + probes(nodes, rows)
    commands, files = [], {}
    for data in (1, 0):
        commands += step_commands(data, run.vdd, nodes, f"write{data}", rows, step_ns)
        files[f"write{data}"] = columns
    with bench.opened("write", f".include {run.header}", circuit(run, nodes, code, rows),
                      run.folder) as session:
        result = bench.send(session, commands, vectors=files)
    return {data: step_result(result.vectors[f"write{data}"], nodes, run.vdd, data, rows)
            for data in (1, 0)}, code


def measure(run):
    steps, code = simulate(run)
    lines = [f"write: trim code {code} of corner {run.corner}, {DRIVER_OHM:g} Ohm driver"]
    for data in (1, 0):
        lines += step_lines(steps[data])
    return lines


def main(argv=None):
    return bench.command("write", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
