import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from jambit.benches import bench, read, write
from jambit.cells.column import ROWS
from jambit.cells.mux import LEVELS
from jambit.cells.tile import COLUMNS
from jambit.study import precharge
from jambit.study.verify import WL_EDGE_NS, WRITE_PULSE_NS

# PROTOCOL
PRECHARGE_NS = precharge.SETTLE_NS  # PRE high before every access
# slowest wake of the extracted slice, ss, 1.62 V, 125 C (runs/sram5t_precharge_extracted.md)
WAKE_NS = 38.4
GAP_NS = read.NON_OVERLAP_NS
READ_NS = read.READ_NS
WRITE_NS = WRITE_PULSE_NS  # word line 50 % to 50 %
EDGE_NS = WL_EDGE_NS
FORCE_NS = 0.1  # storage nodes forced until here
DRIVER_OHM = write.DRIVER_OHM
LEAST_SWING = 0.050  # V from VPC, in the stored value's direction

# PATTERN
KINDS = ("write", "read")
MASK = 2 ** COLUMNS - 1
WORDS = ((0, 0xA5A5), (ROWS - 1, 0x5A5A), (1, MASK), (ROWS - 2, 0x0000))  # (row, first word)

# The transient's largest step away from the edges, which ngspice lands on as breakpoints.
STEP_NS = 1.0


class PatternError(bench.BenchError):
    """A pattern run whose result can't be used."""


# STEPS

@dataclass(frozen=True)
class Step:
    kind: str  # one of KINDS
    row: int
    word: int  # bit c is column c

    @property
    def name(self):
        return f"{self.kind} {self.word:#06x} in row {self.row}"


def steps(words=WORDS):
    """The corner words written and read back, then their complements written and read back."""
    found = []
    for swapped in (False, True):
        data = [(row, word ^ MASK if swapped else word) for row, word in words]
        found += [Step("write", row, word) for row, word in data]
        found += [Step("read", row, word) for row, word in data]
    return tuple(found)


def bit(word, column):
    return (word >> column) & 1


def background(words=WORDS):
    """Stored value of every cell at the start: each pattern row holds the complement of its
    first word, so that the first write flips every bit, and the other rows a checkerboard."""
    first = dict(words)
    return tuple(tuple(bit(first[row] ^ MASK, column) if row in first else (row + column) % 2
                       for column in range(COLUMNS)) for row in range(ROWS))


def expected(start, sequence):
    """Stored values at the end of each step."""
    states, state = [], [list(row) for row in start]
    for step in sequence:
        if step.kind == "write":
            state[step.row] = [bit(step.word, column) for column in range(len(state[step.row]))]
        states.append(tuple(tuple(row) for row in state))
    return states


# TIMING

@dataclass(frozen=True)
class Timing:
    precharge_ns: float = PRECHARGE_NS
    gap_ns: float = GAP_NS
    read_ns: float = READ_NS
    write_ns: float = WRITE_NS
    edge_ns: float = EDGE_NS

    @property
    def first_ns(self):
        """PRE's first fall: the tile is precharged and awake."""
        return max(self.precharge_ns, WAKE_NS)


@dataclass(frozen=True)
class Slot:
    """One step's times in ns: PRE falls at start, the word line rises at rise."""
    step: Step
    start: float
    rise: float
    fall: float  # start of the word line's fall
    release: float  # start of the drivers' release
    recharge: float  # start of PRE's rise
    end: float  # the next step's start, where every cell is checked
    sample: float = None  # a read's sample, its read time after the word line's 50 % point


def slots(sequence, timing=Timing()):
    found, start = [], timing.first_ns
    edge = timing.edge_ns
    for step in sequence:
        if step.kind not in KINDS or not 0 <= step.row < ROWS or not 0 <= step.word <= MASK:
            raise PatternError(f"a step the tile can't take: {step}")
        rise = start + edge + timing.gap_ns
        # a read's word line is high for its read time after its 50 % point, as in the read
        # bench; a write's is 50 % to 50 % for its pulse
        if step.kind == "read":
            fall, sample = rise + edge + timing.read_ns, rise + edge / 2 + timing.read_ns
        else:
            fall, sample = rise + timing.write_ns, None
        release = fall + edge + timing.gap_ns / 2
        recharge = fall + edge + timing.gap_ns
        end = recharge + edge + timing.precharge_ns
        found.append(Slot(step, start, rise, fall, release, recharge, end, sample))
        start = end
    return found


# DECK

def pre_points(plan, vdd, timing=Timing()):
    edge = timing.edge_ns
    points = [(0, vdd)]
    for slot in plan:
        points += [(slot.start, vdd), (slot.start + edge, 0),
                   (slot.recharge, 0), (slot.recharge + edge, vdd)]
    return points + [(plan[-1].end, vdd)]


def word_line_points(plan, row, vdd, timing=Timing()):
    edge = timing.edge_ns
    points = [(0, 0)]
    for slot in plan:
        if slot.step.row == row:
            points += [(slot.rise, 0), (slot.rise + edge, vdd), (slot.fall, vdd),
                       (slot.fall + edge, 0)]
    return points + [(plan[-1].end, 0)]


def driver_points(plan, timing=Timing()):
    """The drivers' switch: closed from PRE low to just after the word line's fall."""
    edge = timing.edge_ns
    points = [(0, 0)]
    for slot in plan:
        if slot.step.kind == "write":
            points += [(slot.start + edge, 0), (slot.start + 2 * edge, 1),
                       (slot.release, 1), (slot.release + edge, 0)]
    return points + [(plan[-1].end, 0)]


def level_points(plan, column, vdd, timing=Timing()):
    """One driver's level: each write's bit, set while the switch is open."""
    edge = timing.edge_ns
    points, level = [(0, 0)], 0.0
    for slot in plan:
        if slot.step.kind == "write":
            new = vdd * bit(slot.step.word, column)
            points += [(slot.start, level), (slot.start + edge, new)]
            level = new
    return points + [(plan[-1].end, level)]


def tile_instance():
    bitlines = " ".join(f"BL{column}" for column in range(COLUMNS))
    rows = " ".join(f"WL{row}" for row in range(ROWS))
    trims = " ".join(f"TRIM{bit}" for bit in range(LEVELS))
    return f"xdut {bitlines} {rows} PRE {trims} EN VPC VDD VSS sram5t_tile"


def circuit(netlist, nodes, start, plan, code, vdd, timing=Timing()):
    """The tile with a PWL source per word line, a switched driver per bitline and a switch
    that forces every storage node to the start pattern until FORCE_NS."""
    edge = timing.edge_ns
    lines = [netlist.rstrip(), tile_instance(),
             f"vdd VDD 0 {vdd:g}", "vss VSS 0 0", bench.enable_source(vdd),
             *bench.trim_sources(code, vdd),
             f"vpre PRE 0 pwl({bench.pwl_ns(pre_points(plan, vdd, timing))})",
             f"vwe WE 0 pwl({bench.pwl_ns(driver_points(plan, timing))})",
             f"vforce FORCE 0 pwl({bench.pwl_ns([(0, 1), (FORCE_NS, 1), (FORCE_NS + edge, 0)])})",
             ".model drive sw vt=0.5 vh=0 ron=1m roff=1e12"]
    used = {slot.step.row for slot in plan}
    lines += [f"vwl{row} WL{row} 0 pwl({bench.pwl_ns(word_line_points(plan, row, vdd, timing))})"
              if row in used else f"vwl{row} WL{row} 0 0" for row in range(ROWS)]
    for column in range(COLUMNS):
        levels = bench.pwl_ns(level_points(plan, column, vdd, timing))
        lines += [f"vdrive{column} DRIVE{column} 0 pwl({levels})",
                  f"rdrive{column} DRIVE{column} SWITCH{column} {DRIVER_OHM:g}",
                  f"sdrive{column} SWITCH{column} BL{column} WE 0 drive"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            q, qb = nodes[row][column]
            high, low = ("VDD", "VSS") if start[row][column] else ("VSS", "VDD")
            lines += [f"sq{row}_{column} {q} {high} FORCE 0 drive",
                      f"sqb{row}_{column} {qb} {low} FORCE 0 drive"]
    return "\n".join(lines)


def storage_nodes(netlist, instance="xdut"):
    """Probe names of Q and QB of every cell, [row][column], as the extraction names them."""
    text = netlist.lower()
    nodes = tuple(tuple((f"{instance}.xxcolumn{column}_xx{row}_q",
                         f"{instance}.xxcolumn{column}_xx{row}_qb") for column in range(COLUMNS))
                  for row in range(ROWS))
    for row in nodes:
        for q, qb in row:
            for node in (q, qb):
                if not re.search(rf"\b{re.escape(node.split('.', 1)[1])}\b", text):
                    raise PatternError(f"the netlist has no storage node {node}")
    return nodes


# FIGURES

def bitline_columns(columns=COLUMNS):
    return ["time", "v(vpc)"] + [f"v(bl{column})" for column in range(columns)]


def cell_columns(nodes):
    return ["time"] + [f"v({node})" for row in nodes for pair in row for node in pair]


@dataclass(frozen=True)
class Wrong:
    row: int
    column: int
    index: int  # step number from 1
    step: Step
    reason: str

    @property
    def line(self):
        return (f"pattern: wrong bit: row {self.row}, column {self.column}, step {self.index} "
                f"({self.step.name}): {self.reason}")


@dataclass(frozen=True)
class Read:
    index: int
    step: Step
    swings: tuple  # V per column, in the stored value's direction

    @property
    def least(self):
        """(swing, column) of the least swing; ties go to the lower column."""
        return min((swing, column) for column, swing in enumerate(self.swings))


def _at(table, name, ns):
    time = table["time"]
    seconds = 1e-9 * ns
    if not time[0] <= seconds <= time[-1] * (1 + 1e-9):
        raise PatternError(f"{name} is not in the table at {ns:g} ns")
    return float(numpy.interp(seconds, time, table[name]))


def holds(q, qb, vdd, value):
    """A stored 1 holds Q above VDD/2 and QB below."""
    return (q > vdd / 2 and qb < vdd / 2) if value else (q < vdd / 2 and qb > vdd / 2)


def holding(cells, nodes, values, ns, vdd):
    """Whether each cell holds its value at a time: [row][column]."""
    return [[holds(_at(cells, f"v({q})", ns), _at(cells, f"v({qb})", ns), vdd, value)
             for (q, qb), value in zip(row_nodes, row_values)]
            for row_nodes, row_values in zip(nodes, values)]


def judge(bitlines, cells, plan, start, nodes, vdd):
    """Wrong bits and the reads of a run from its two tables.

    A bit is wrong in a read when its bitline ends the read less than LEAST_SWING from VPC in
    its value's direction. It is wrong in any step at whose end its cell holds the wrong value,
    when it held the right one at the step's start or the step wrote its row."""
    if len(nodes) != len(start) or any(len(a) != len(b) for a, b in zip(nodes, start)):
        raise PatternError("the storage nodes and the start pattern differ in shape")
    columns = len(start[0])
    bitlines = bench.checked_table(bitlines, bitline_columns(columns), "bitlines", PatternError)
    cells = bench.checked_table(cells, cell_columns(nodes), "cells", PatternError)
    states = expected(start, [slot.step for slot in plan])

    before = holding(cells, nodes, start, plan[0].start, vdd)
    for row, held in enumerate(before):
        if not all(held):
            raise PatternError(f"row {row} does not hold its start pattern before the first step")
    wrong, reads = [], []
    for index, (slot, after) in enumerate(zip(plan, states), start=1):
        step = slot.step
        if step.kind == "read":
            swings = []
            for column in range(columns):
                value = bit(step.word, column)
                swing = read.swing(value, _at(bitlines, f"v(bl{column})", slot.sample),
                                   _at(bitlines, "v(vpc)", slot.sample))
                swings.append(swing)
                if swing < 0:
                    reason = f"the bitline moved {-1000 * swing:.1f} mV the wrong way"
                elif swing < LEAST_SWING:
                    reason = f"the bitline moved only {1000 * swing:.1f} mV"
                else:
                    continue
                wrong.append(Wrong(step.row, column, index, step, f"reading {value}, {reason}"))
            reads.append(Read(index, step, tuple(swings)))
        now = holding(cells, nodes, after, slot.end, vdd)
        for row, row_nodes in enumerate(nodes):
            written = step.kind == "write" and step.row == row
            for column, (q, qb) in enumerate(row_nodes):
                if now[row][column] or not (before[row][column] or written):
                    continue
                wrong.append(Wrong(row, column, index, step,
                                   f"should hold {after[row][column]} at the step's end: "
                                   f"Q {_at(cells, f'v({q})', slot.end):.2f} V, "
                                   f"QB {_at(cells, f'v({qb})', slot.end):.2f} V"))
        before = now
    return wrong, reads


def lines_of(wrong, reads, code, plan):
    lines = [f"pattern: trim code {code}, {DRIVER_OHM:g} Ohm drivers, {len(plan)} steps in "
             f"{plan[-1].end:.1f} ns"]
    for result in reads:
        swing, column = result.least
        lines.append(f"pattern: step {result.index}, {result.step.name}: least swing "
                     f"{1000 * swing:.1f} mV in column {column}")
    lines += [error.line for error in wrong]
    if reads:
        lines.append(f"least_swing_mv = {1000 * min(result.least for result in reads)[0]:.2f}")
    lines.append(f"bit_errors = {len(wrong)}")
    return lines


# BENCH

def simulate(header, netlist, folder, code, vdd, sequence=None, start=None, timing=Timing(),
             step_ns=STEP_NS):
    """One die's pattern in one ngspice session: (wrong bits, reads, plan)."""
    sequence = steps() if sequence is None else sequence
    start = background() if start is None else start
    nodes = storage_nodes(netlist.read_text())
    plan = slots(sequence, timing)
    cells = cell_columns(nodes)
    commands = ["save " + " ".join(bitline_columns()[1:] + cells[1:]),
                f"tran {step_ns:g}n {plan[-1].end:.6g}n",
                "wrdata bitlines " + " ".join(bitline_columns()[1:]),
                "wrdata cells " + " ".join(cells[1:])]
    # KLU took the transient from 77 s to 35 s at tt, 1.80 V against ngspice's own solver
    text = "\n".join([".options klu", circuit(f".include {netlist}", nodes, start, plan, code,
                                                vdd, timing)])
    # Under the kit's ngbehavior=hsa ngspice read the tile in about 2 s against 38 s without it.
    # The bench sweeps nothing, so it does not need the branch-following of DC sweeps.
    with bench.opened("pattern", header, text, folder, continuation=False) as session:
        result = bench.send(session, commands,
                            vectors={"bitlines": bitline_columns(), "cells": cells})
    wrong, reads = judge(result.vectors["bitlines"], result.vectors["cells"], plan, start, nodes,
                         vdd)
    # the cells' table is about 16 MB a run, kept only to look into a wrong bit
    if not wrong:
        (Path(folder) / "cells").unlink()
    return wrong, reads, plan


def measure(run):
    code = bench.corner_code(run, "pattern", PatternError)
    wrong, reads, plan = simulate(f".include {run.header}", run.netlist, run.folder, code,
                                  run.vdd)
    return lines_of(wrong, reads, code, plan)


def main(argv=None):
    return bench.command("pattern", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
