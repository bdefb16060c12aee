import contextlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from jambit.benches import bench
from jambit.cells.column import ROWS
from jambit.cells.mux import LEVELS
from jambit.core import ngspice
from jambit.study import trim_view
from jambit.study.trim_rule import CODES, Choice, CodeError, choose_code

TEST_VDD = 1.80  # tester supply, V
TEST_TEMP = 25.0  # tester temperature, C
COARSE = 0.020  # clamp step while the folds are bracketed, V
FINE = 0.001  # clamp step across the first fold, V
OTHER_COLUMNS = 15  # columns of the tile beside the slice's own, all on VPC
SAME_VPC = 1e-6  # V; one die's VPC read in two sessions
VPC_RELTOL = 1e-6
DEFAULT_RELTOL = 1e-3  # ngspice's own
SLEW = 0.100  # clamp step from the far rail to a fine sweep's start, V


class DisturbError(bench.BenchError):
    """A disturb run whose result can't be used."""


# STORAGE NODES

def storage_nodes(netlist, instance="xdut"):
    """Probe names of Q and QB of the 16 cells: flat extracted names, else the schematic's."""
    text = netlist.lower()
    flat = [(f"{instance}.xxcolumn_xx{row}_q", f"{instance}.xxcolumn_xx{row}_qb")
            for row in range(ROWS)]
    if all(re.search(rf"\bxxcolumn_xx{row}_{node}\b", text)
           for row in range(ROWS) for node in ("q", "qb")):
        return flat
    column = re.search(r"^\.subckt\s+sram5t_column\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    cell = re.search(r"^\.subckt\s+sram5t_cell\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if (column and cell and re.search(r"^xxcolumn\s.*\bsram5t_column\s*$", text, re.MULTILINE)
            and all(re.search(rf"^xx{row}\s", column.group(1), re.MULTILINE) for row in range(ROWS))
            and re.search(r"\bqb\b", cell.group(1))):
        return [(f"{instance}.xxcolumn.xx{row}.q", f"{instance}.xxcolumn.xx{row}.qb")
                for row in range(ROWS)]
    raise DisturbError("the netlist names neither the extracted nor the schematic storage "
                       f"nodes of {ROWS} cells")


# DECK

@dataclass(frozen=True)
class Die:
    """One simulated die: the slice's netlist under a header of models, corner and seed."""
    header: str
    netlist: str  # the slice's subcircuit, or an include of it
    nodes: tuple  # (q, qb) probe names per row
    folder: Path
    title: str = "disturb"


NEVER = 1e9  # a sweep index that is never reached

# A die is one ngspice session, and each state is set by a write at the start of a sweep,
# because changing nodesets needs a reset, which expands the slice's kit devices again (3 s).
# The clamp level is piecewise in the swept index S: from A by C per step up to index K, then
# from B by F per step. From index FOLLOW on, the clamp follows VPC, and over the index before
# it the clamp ramps from its level to VPC, which only a sweep finer than one index sees. The
# trim code is
# CODE + S x CODESTEP, so that one sweep can step TRIM. EN is high below index ENOFF.
CONTROLS = {"A": 0, "C": 0, "K": NEVER, "B": 0, "F": 0, "FOLLOW": NEVER, "WLOFF": NEVER,
            "CLAMPOFF": NEVER, "PREON": NEVER, "ENOFF": NEVER, "CODE": 0, "CODESTEP": 0}


def circuit(die):
    rows = " ".join("WL" for _ in range(ROWS))
    trims = " ".join(f"TRIM{bit}" for bit in range(LEVELS))
    lines = [die.netlist.rstrip(),
             f"xdut BL {rows} PRE {trims} EN VPC VDD VSS sram5t_slice",
             "vdd VDD 0 {vdd}",
             "vss VSS 0 0",
             "vs S 0 0",
             "iload VPC 0 0"]
    lines += [f"v{name.lower()} {name} 0 {value:g}" for name, value in CONTROLS.items()]
    code = "(v(CODE) + v(S) * v(CODESTEP) + 0.5)"
    lines += [f"btrim{bit} TRIM{bit} 0 V = v(VDD) * (floor({code} / {2 ** bit}) - "
              f"2 * floor({code} / {2 ** (bit + 1)}))" for bit in range(LEVELS)]
    lines += ["blevel LEVEL 0 V = v(S) >= v(FOLLOW) ? v(VPC) : "
              "(v(S) > v(FOLLOW) - 1 ? v(A) + (v(VPC) - v(A)) * (v(S) - v(FOLLOW) + 1) : "
              "(v(S) < v(K) ? v(A) + v(S) * v(C) : v(B) + (v(S) - v(K)) * v(F)))",
              "vsense LEVEL SENSE 0",
              "bon ON 0 V = v(S) < v(CLAMPOFF) ? 1 : 0",
              "sclamp SENSE BL ON 0 clamp",
              ".model clamp sw vt=0.5 vh=0 ron=1m roff=1e12",
              "bwl WL 0 V = v(S) < v(WLOFF) ? v(VDD) : 0",
              "bpre PRE 0 V = v(S) >= v(PREON) ? v(VDD) : 0",
              "ben EN 0 V = v(S) < v(ENOFF) ? v(VDD) : 0"]
    # a stored 0 where the first point of a sweep leaves either state
    lines += [f".nodeset v({q})=0 v({qb})={{vdd}}" for q, qb in die.nodes]
    return "\n".join(lines)


def controls(**values):
    merged = dict(CONTROLS)
    for name, value in values.items():
        if name.upper() not in merged:
            raise DisturbError(f"no control source {name}")
        merged[name.upper()] = value
    return [f"alter v{name.lower()} dc={value:.9g}" for name, value in merged.items()]


def condition(point):
    return [f"alter vdd dc={point.vdd:.6g}", f"option temp={point.temp:.6g}", "alter iload dc=0"]


def _probes(nodes):
    return "v(level) " + " ".join(f"v({qb})" for _, qb in nodes)


def _columns(nodes):
    return ["v-sweep", "v(level)"] + [f"v({qb})" for _, qb in nodes]


def _send(session, commands, names=(), vectors=None):
    try:
        return session.send(commands, names, vectors)
    except ngspice.SimulationError as error:
        raise DisturbError(str(error)) from None


@contextlib.contextmanager
def opened(die, session=None):
    """The die's ngspice session: the one given, or a new one closed at the end."""
    if session is not None:
        yield session
        return
    with bench.opened(die.title, die.header, circuit(die), die.folder) as new:
        yield new


# THRESHOLDS

@dataclass(frozen=True)
class Point:
    vdd: float
    temp: float


def _steps(span, step):
    return max(1, math.ceil(span / step - 1e-9))


def triangle_commands(point, file, nodes):
    """Clamp from 0 V up to VDD and back: each stored 0 is lost on the way up, then the 1."""
    count = _steps(point.vdd, COARSE)
    step = point.vdd / count
    commands = condition(point)
    commands += controls(a=0, c=step, k=count, b=point.vdd, f=-step)
    return commands + [f"dc vs 0 {2 * count} 1", f"wrdata {file} {_probes(nodes)}"]


def rail_commands(point, file, nodes):
    """Every row at VDD from a stored 0, then in one step at 0 V: the far rails of both writes.

    The first point starts from the nodesets, so a 0 that survives at VDD is found there. A 1
    that survives at 0 V is kept through the step in the test with a strong P1, but a solve
    that falls back after the step could still lose it.
    """
    commands = condition(point) + controls(a=point.vdd, c=-point.vdd)
    return commands + ["dc vs 0 1 1", f"wrdata {file} {_probes(nodes)}"]


def kept_at_rails(table, nodes, vdd):
    """(rows whose 0 is kept at VDD, rows whose 1 is kept at 0 V) from rail_commands."""
    if len(table["v-sweep"]) != 2:
        raise DisturbError(f"a rail check of {len(table['v-sweep'])} points, expected 2")
    # a kept 0 holds QB high, a kept 1 holds it low
    zeros = tuple(row for row, (_, qb) in enumerate(nodes) if table[f"v({qb})"][0] > vdd / 2)
    ones = tuple(row for row, (_, qb) in enumerate(nodes)
                 if table[f"v({qb})"][1] < vdd / 2 and row not in zeros)
    return zeros, ones


def fine_commands(point, file, nodes, start, stop):
    """A write at the far rail, long steps to start, then FINE steps to stop."""
    rising = stop > start
    rail = 0.0 if rising else point.vdd
    count = _steps(abs(start - rail), SLEW)
    fine = round(abs(stop - start) / FINE)
    commands = condition(point)
    commands += controls(a=rail, c=(start - rail) / count, k=count, b=start,
                          f=FINE if rising else -FINE)
    return commands + [f"dc vs 0 {count + fine} 1", f"wrdata {file} {_probes(nodes)}"]


@dataclass(frozen=True)
class Leg:
    levels: tuple  # clamp levels in sweep order, V
    lost: tuple  # per row, index of the first level where the stored value is lost, or None


def leg(table, nodes, vdd, data, first=0, last=None):
    """Where each cell loses its stored value over rows first to last of a sweep."""
    levels = list(table["v(level)"][first:last])
    lost = []
    for _, qb in nodes:
        values = table[f"v({qb})"][first:last]
        # a stored 1 holds QB low
        found = [index for index, value in enumerate(values)
                 if (value > vdd / 2 if data == 1 else value < vdd / 2)]
        lost.append(found[0] if found else None)
    return Leg(tuple(float(level) for level in levels), tuple(lost))


@dataclass(frozen=True)
class Edge:
    """The first fold met along a leg, with the rows whose write failed."""
    level: float = None  # V
    # lowest row lost at the fold's step; ngspice's fallback solve after a fold can flip
    # other rows at the same step, so this names a row, not the weakest one
    row: int = None
    failed_rows: tuple = ()  # rows still holding at the far rail


def bracket(coarse, skip=()):
    """Fine sweep limits around the first fold of a coarse leg, and the rows that never flip.

    Rows in skip are left out.
    """
    if len(coarse.lost) != ROWS or len(coarse.levels) < 3:
        raise DisturbError("a coarse leg with too few points or the wrong number of cells")
    counted = [(row, index) for row, index in enumerate(coarse.lost) if row not in skip]
    if any(index == 0 for _, index in counted):
        raise DisturbError("a cell had lost its value at the start of a coarse leg")
    failed = tuple(row for row, index in counted if index is None)
    lost = [index for _, index in counted if index is not None]
    if not lost:
        return None, failed
    first = min(lost)
    return (coarse.levels[max(first - 2, 0)], coarse.levels[first]), failed


def edge(fine, failed):
    """The fold: half a FINE step beyond the last level at which every cell held."""
    lost = [(index, row) for row, index in enumerate(fine.lost)
            if index is not None and row not in failed]
    if not lost:
        raise DisturbError("no cell lost its value in the fine sweep of its bracket")
    index, row = min(lost)
    if index == 0:
        raise DisturbError(f"row {row} had lost its value at the start of the fine sweep")
    return Edge((fine.levels[index] + fine.levels[index - 1]) / 2, row, failed)


@dataclass(frozen=True)
class Window:
    low: Edge  # V_lo, where a stored 1 is lost
    high: Edge  # V_hi, where a stored 0 is lost

    @property
    def write_failures(self):
        lines = [f"write 1 fails in row {row}: its stored 0 is kept with BL at VDD"
                 for row in self.high.failed_rows]
        lines += [f"write 0 fails in row {row}: its stored 1 is kept with BL at 0 V"
                  for row in self.low.failed_rows if row not in self.high.failed_rows]
        return lines


def coarse_legs(table, nodes, vdd):
    """Up and down legs of a triangle sweep; the peak is the middle row."""
    rows = len(table["v-sweep"])
    if rows < 5 or rows % 2 == 0:
        raise DisturbError(f"a triangle sweep of {rows} points")
    peak = rows // 2
    return leg(table, nodes, vdd, 0, 0, peak + 1), leg(table, nodes, vdd, 1, peak)


def tap_commands(point, prefix="vpc"):
    """VPC read at the pin as TRIM steps through the codes: word lines, clamp and precharge off."""
    commands = condition(point) + controls(wloff=-1, clampoff=-1, codestep=1)
    # ngspice stops a sweep point at its default reltol, 0.5 mV at VPC, so the taps and the
    # loaded VPC are solved tighter and the default is restored after
    commands += [f"option reltol={VPC_RELTOL:g}", f"dc vs 0 {CODES - 1} 1",
                 f"option reltol={DEFAULT_RELTOL:g}"]
    for code in range(CODES):
        commands += [f"let {prefix}{code} = v(vpc)[{code}]", f"print {prefix}{code}"]
    return commands


def tap_levels(die, points, session=None):
    """VPC per code at each point."""
    commands, names = [], []
    for index, point in enumerate(points):
        commands += tap_commands(point, f"vpc{index}_")
        names += [f"vpc{index}_{code}" for code in range(CODES)]
    with opened(die, session) as run:
        result = _send(run, commands, names)
    return [[result.values[f"vpc{index}_{code}"] for code in range(CODES)]
            for index in range(len(points))]


# The clamp's move from the rail to VPC is swept in steps. At -40 C and 1.98 V one step of
# 0.6 V on the bitline led Newton to a false operating point of every cell at once, with the
# word lines off (tt and ff with the section's ladder).
RAMP_STEPS = 8  # sweep points per index


def load_commands(point, code, nodes):
    """VPC with the precharge on and 15 more columns of all zeros, then of all ones.

    Each other column draws what the slice's own column draws from a clamp at VPC with the
    precharge off. Index 0 writes the data, 1 holds it, 2 has moved the clamp to VPC, 3
    precharges; each index is RAMP_STEPS rows of the sweep.
    """
    commands = [f"option reltol={VPC_RELTOL:g}"]
    probes = " ".join(f"v({q}) v({qb})" for q, qb in nodes)
    step = f"{1 / RAMP_STEPS:g}"
    for data in (0, 1):
        rail = point.vdd if data else 0.0
        name = f"{data}_{code}"
        commands += condition(point) + controls(code=code, a=rail, follow=2, wloff=1)
        commands += [f"dc vs 0 2 {step}", f"wrdata hold{data} {probes}",
                     f"let column{name} = vsense#branch[{2 * RAMP_STEPS}]",
                     f"print column{name}",
                     f"let extra = {OTHER_COLUMNS} * column{name}", "alter iload dc=$&extra"]
        commands += controls(code=code, a=rail, follow=2, wloff=1, clampoff=3, preon=3)
        commands += [f"dc vs 0 3 {step}", f"wrdata precharged{data} {probes}",
                     f"let loaded{name} = v(vpc)[{3 * RAMP_STEPS}]", f"print loaded{name}"]
    return commands + [f"option reltol={DEFAULT_RELTOL:g}"]


def held(table, nodes, vdd, data, indices, steps=1):
    """Raise unless every cell holds data, within a tenth of VDD of the rails, at those sweep
    indices; steps is the number of rows per index."""
    for index in indices:
        row = index * steps
        for cell, (q, qb) in enumerate(nodes):
            high, low = (q, qb) if data else (qb, q)
            if table[f"v({high})"][row] < 0.9 * vdd or table[f"v({low})"][row] > 0.1 * vdd:
                raise DisturbError(f"row {cell} does not hold its {data} at sweep index {index}: "
                                   f"Q {table[f'v({q})'][row]:.3f} V, QB {table[f'v({qb})'][row]:.3f} V")


def windows_and_taps(die, points, taps_at, session=None):
    """Windows at each point and VPC per code at taps_at; no taps when taps_at is None."""
    nodes = die.nodes
    coarse_run, files = [], {}
    for index, point in enumerate(points):
        coarse_run += triangle_commands(point, f"coarse{index}", nodes)
        coarse_run += rail_commands(point, f"rails{index}", nodes)
        files[f"coarse{index}"] = files[f"rails{index}"] = _columns(nodes)
    with opened(die, session) as run:
        coarse = _send(run, coarse_run, vectors=files)

        fine_run, fine_files, found = [], {}, []
        for index, point in enumerate(points):
            up, down = coarse_legs(coarse.vectors[f"coarse{index}"], nodes, point.vdd)
            zeros, ones = kept_at_rails(coarse.vectors[f"rails{index}"], nodes, point.vdd)
            high = _failing(bracket(up, skip=zeros), zeros)
            # a cell that never took its 1 has no 1 to lose on the way down
            low = _failing(bracket(down, skip=high[1] + ones), ones)
            sides = {"hi": high, "lo": low}
            for side, (limits, _) in sides.items():
                if limits is not None:
                    file = f"fine{index}_{side}"
                    fine_run += fine_commands(point, file, nodes, *limits)
                    fine_files[file] = _columns(nodes)
            found.append(sides)
        names = []
        if taps_at is not None:
            fine_run += tap_commands(taps_at)
            names = [f"vpc{code}" for code in range(CODES)]
        fine = _send(run, fine_run, names, fine_files)

    windows = []
    for index, point in enumerate(points):
        edges = {}
        for side, data in (("hi", 0), ("lo", 1)):
            limits, failed = found[index][side]
            if limits is None:
                edges[side] = Edge(None, None, failed)
                continue
            table = fine.vectors[f"fine{index}_{side}"]
            start = _first_fine(table, limits[0])
            ignored = failed + (found[index]["hi"][1] if side == "lo" else ())
            edges[side] = edge(leg(table, nodes, point.vdd, data, start), ignored)
            edges[side] = Edge(edges[side].level, edges[side].row, failed)
        windows.append(Window(edges["lo"], edges["hi"]))
    vpc = [fine.values[name] for name in names] or None
    return windows, vpc


def loaded_vpc(die, point, code, again=None, session=None):
    """VPC and the column's draw at one code under both data.

    again = (point, volts) of VPC at the same code read before in another session, which this
    one must repeat, as both must simulate one die.
    """
    commands = load_commands(point, code, die.nodes)
    names = [f"{kind}{data}_{code}" for kind in ("column", "loaded") for data in (0, 1)]
    columns = ["v-sweep"] + [f"v({node})" for pair in die.nodes for node in pair]
    files = {f"{stage}{data}": columns for stage in ("hold", "precharged") for data in (0, 1)}
    if again is not None:
        before, volts = again
        commands += condition(before) + controls(code=code, wloff=-1, clampoff=-1)
        commands += ["alter vs dc=0", "op", "let again = v(vpc)", "print again"]
        names.append("again")
    with opened(die, session) as run:
        result = _send(run, commands, names, files)
    for data in (0, 1):
        held(result.vectors[f"hold{data}"], die.nodes, point.vdd, data, (1, 2), RAMP_STEPS)
        held(result.vectors[f"precharged{data}"], die.nodes, point.vdd, data, (3,), RAMP_STEPS)
    if again is not None and abs(result.values["again"] - volts) > SAME_VPC:
        raise DisturbError(f"VPC at code {code} read {result.values['again']:.7f} V here and "
                           f"{volts:.7f} V in the procedure's session, so the two did not "
                           "simulate the same die")
    return ({data: result.values[f"loaded{data}_{code}"] for data in (0, 1)},
            {data: result.values[f"column{data}_{code}"] for data in (0, 1)})


def _failing(found, kept):
    limits, failed = found
    return limits, tuple(sorted(set(failed) | set(kept)))


def _first_fine(table, start):
    levels = table["v(level)"]
    near = [index for index, level in enumerate(levels) if abs(level - start) < FINE / 4]
    if not near:
        raise DisturbError(f"a fine sweep never reached its start level {start:.4f} V")
    return near[0]


# PROCEDURE AND BENCH

TEST = Point(TEST_VDD, TEST_TEMP)


@dataclass(frozen=True)
class Trimmed:
    """The procedure's result at the test condition."""
    window: Window
    vpc: tuple
    choice: Choice  # None after a write failure


def procedure_result(window, vpc):
    if window.write_failures:
        return Trimmed(window, tuple(vpc), None)
    if window.low.level is None or window.high.level is None:
        raise DisturbError("an edge with no fold and no write failure")
    try:
        choice = choose_code(vpc, window.low.level, window.high.level)
    except CodeError as error:
        raise DisturbError(str(error)) from None
    return Trimmed(window, tuple(vpc), choice)


@dataclass(frozen=True)
class Figures:
    margin: float  # V, worse of the two loads
    offset: float  # V, absolute, worse of the two loads
    vpc: float  # V, the load that gave the smaller margin
    load: str


def figures(window, loaded):
    """Margin and offset of VPC under each load against the point's window; the worse of each.

    loaded holds VPC under all zeros (0) and all ones (1).
    """
    low, high = window.low.level, window.high.level
    centre = (low + high) / 2
    cases = []
    for data, load in ((0, "all zeros"), (1, "all ones")):
        level = loaded[data]
        cases.append((min(level - low, high - level), abs(level - centre), level, load))
    worst = min(cases, key=lambda case: case[0])
    return Figures(worst[0], max(case[1] for case in cases), worst[2], worst[3])


def measure(die, point, code=None):
    """One die at one point: its code, given or found by the procedure at the test condition,
    then the point's figures."""
    with opened(die) as session:
        return _bench(die, point, session, code)


def _bench(die, point, session, code=None):
    lines, trimmed = [], None
    if code is None:
        windows, vpc = windows_and_taps(die, [TEST, point], TEST, session)
        trimmed = procedure_result(windows[0], vpc)
        if trimmed.choice is None:
            lines += [f"disturb: {line} at the test condition"
                      for line in windows[0].write_failures]
            lines.append("disturb: the die fails its trim test, so no code is chosen")
            lines.append("margin_mv = 0")
            return lines, trimmed, None
        choice = trimmed.choice
        code = choice.code
        lines.append(f"disturb: code {code} at the test condition, {TEST_VDD:.2f} V and "
                     f"{TEST_TEMP:g} C: V_lo {1000 * windows[0].low.level:.1f} mV, V_hi "
                     f"{1000 * windows[0].high.level:.1f} mV, VPC {1000 * choice.vpc:.1f} mV"
                     + ("" if choice.reached else ", short of the procedure's margin"))
        window = windows[1]
    else:
        lines.append(f"disturb: code {code} from the calibration view")
        window = windows_and_taps(die, [point], None, session)[0][0]
    if window.write_failures:
        lines += [f"disturb: {line}" for line in window.write_failures]
        lines.append("margin_mv = 0")
        return lines, trimmed, None
    loaded, drawn = loaded_vpc(die, point, code, session=session)
    result = figures(window, loaded)
    lines += [f"disturb: V_lo {1000 * window.low.level:.1f} mV, V_hi "
              f"{1000 * window.high.level:.1f} mV, VPC "
              f"{1000 * loaded[0]:.3f} mV under zeros and {1000 * loaded[1]:.3f} mV under "
              f"ones, each column drawing {1e9 * drawn[0]:.4f} and {1e9 * drawn[1]:.4f} nA",
              f"margin_mv = {1000 * result.margin:.2f}",
              f"vpc_offset_mv = {1000 * result.offset:.2f}",
              f"code = {code}"]
    return lines, trimmed, result


def calibrated(corner, bench_name, view=trim_view.VIEW):
    """(code, lines) of a nominal die from the calibration view; the code is None, with lines
    that say why, when the view's die failed its trim test."""
    try:
        table = trim_view.corner_table(corner, view)
    except trim_view.ViewError as error:
        raise DisturbError(str(error)) from None
    if table["code"] >= 0:
        return table["code"], []
    lines = [f"{bench_name}: {line} at the test condition (calibration view)"
             for line in table.get("write_failures", [])]
    return None, lines + [f"{bench_name}: the {corner} die fails its trim test, so the "
                          "calibration view has no code"]


def tested(die, session=None):
    """The production procedure on a die at the test condition: its Trimmed result."""
    windows, vpc = windows_and_taps(die, [TEST], TEST, session)
    return procedure_result(windows[0], vpc)


def signoff_die(run, title):
    """The die that a signoff run simulates: its header, netlist and folder."""
    nodes = storage_nodes(run.netlist.read_text())
    return Die(f".include {run.header}", f".include {run.netlist}", tuple(nodes), run.folder,
               title)


def main(argv=None):
    def run_bench(run):
        die = signoff_die(run, "disturb")
        if run.seed is not None:
            lines, _, _ = measure(die, Point(run.vdd, run.temp))
            return lines
        code, lines = calibrated(run.corner, "disturb")
        if code is None:
            return lines + ["margin_mv = 0"]
        lines, _, _ = measure(die, Point(run.vdd, run.temp), code)
        return lines

    return bench.command("disturb", run_bench, argv)


if __name__ == "__main__":
    sys.exit(main())
