import math
import sys
from dataclasses import dataclass

import numpy

from jambit.benches import bench, disturb
from jambit.study import verify

# At tt, 1.62 V, 25 C a 20 mV step put the least square 0.5 mV under a 1 mV step, and 0.15 mV
# under a 10 mV step that took two thirds more CPU (tests/test_hold.py holds it to the
# schematic cell's 1 mV sweep).
STEP = 0.020  # V, forced-node step of the butterfly
OVERRUN = 0.1  # V past both rails, so both stable points lie inside the sweep


# DECK

def circuit(die):
    """The disturb bench's circuit with a switch from HS onto every Q and every QB.

    The switches of one kind close together: each cell's loop is broken at one node and the
    other node is read, for all 16 cells in one sweep.
    """
    lines = [disturb.circuit(die), "vhs HS 0 0", "vonq ONQ 0 0", "vonqb ONQB 0 0",
             ".model force sw vt=0.5 vh=0 ron=1m roff=1e12"]
    for row, (q, qb) in enumerate(die.nodes):
        lines += [f"sq{row} HS {q} ONQ 0 force", f"sqb{row} HS {qb} ONQB 0 force"]
    return "\n".join(lines)


# Word lines off. At VPC the precharge holds the bitline on the trimmed tap; at 0 V the clamp
# holds it there with the precharge off. In standby EN is low, so the section switches the
# ladder off, and the precharge devices discharge the bitline to VPC near 0 V.
BITLINES = {
    "vpc": {"wloff": -1, "clampoff": -1, "preon": -1},
    "zero": {"wloff": -1, "a": 0.0},
    "standby": {"wloff": -1, "clampoff": -1, "preon": -1, "enoff": -1},
}
LABELS = {"vpc": "bitline at VPC", "zero": "bitline at 0 V",
          "standby": "standby, EN low, bitline discharged through the precharge devices"}


def sweep_commands(point, code, bitline, nodes):
    """Two sweeps: every Q forced with QB read, then every QB forced with Q read."""
    if bitline not in BITLINES:
        raise bench.BenchError(f"no bitline state {bitline!r}")
    sweep = f"dc vhs {-OVERRUN:.6g} {point.vdd + OVERRUN:.6g} {STEP:.6g}"
    commands = disturb.condition(point) + disturb.controls(code=code, **BITLINES[bitline])
    commands += ["alter vonq dc=1", "alter vonqb dc=0", sweep,
                 f"wrdata {bitline}_q " + " ".join(f"v({qb})" for _, qb in nodes),
                 "alter vonq dc=0", "alter vonqb dc=1", sweep,
                 f"wrdata {bitline}_qb " + " ".join(f"v({q})" for q, _ in nodes),
                 "alter vonqb dc=0"]
    return commands


def tables(nodes):
    """wrdata files of sweep_commands and their columns."""
    files = {}
    for bitline in BITLINES:
        files[f"{bitline}_q"] = ["v-sweep"] + [f"v({qb})" for _, qb in nodes]
        files[f"{bitline}_qb"] = ["v-sweep"] + [f"v({q})" for q, _ in nodes]
    return files


# FIGURES

@dataclass(frozen=True)
class Lobes:
    row: int
    zero: float  # V, largest square in the lobe of a stored 0
    one: float

    @property
    def snm(self):
        return min(self.zero, self.one)


def cell_lobes(forced_q, qb_read, forced_qb, q_read, vdd, row=0):
    """Both lobes of one cell; raise when a curve is garbled, one-sided or too short."""
    expected = int(round((vdd + 2 * OVERRUN) / STEP)) + 1
    for name, forced, read in (("Q-forced sweep", forced_q, qb_read),
                               ("QB-forced sweep", forced_qb, q_read)):
        if len(forced) != expected or len(read) != expected:
            raise bench.BenchError(f"row {row}: the {name} has {len(forced)} points, "
                                   f"not {expected}")
        if not (numpy.all(numpy.isfinite(forced)) and numpy.all(numpy.isfinite(read))):
            raise bench.BenchError(f"row {row}: the {name} holds values that are not numbers")
        if abs(forced[0] + OVERRUN) > STEP / 2 or abs(forced[-1] - vdd - OVERRUN) > STEP / 2:
            raise bench.BenchError(f"row {row}: the {name} runs from {forced[0]:.3f} to "
                                   f"{forced[-1]:.3f} V, not across both rails")
    try:
        zero, one = verify.butterfly_squares(forced_q, qb_read, forced_qb, q_read)
    except ValueError as error:
        raise bench.BenchError(f"row {row}: butterfly {error}") from None
    if not (math.isfinite(zero) and math.isfinite(one)):
        raise bench.BenchError(f"row {row}: a lobe that is not a number")
    return Lobes(row, zero, one)


def butterflies(vectors, nodes, vdd, bitline):
    forced_q, forced_qb = vectors[f"{bitline}_q"], vectors[f"{bitline}_qb"]
    return [cell_lobes(forced_q["v-sweep"], forced_q[f"v({qb})"], forced_qb["v-sweep"],
                       forced_qb[f"v({q})"], vdd, row)
            for row, (q, qb) in enumerate(nodes)]


def weakest(cells):
    """The cell of least SNM; ties go to the lower row."""
    if not cells:
        raise bench.BenchError("no cells to judge")
    return min(cells, key=lambda cell: (cell.snm, cell.row))


# BENCH

def die_code(run, die, session):
    """(code, lines): the corner's calibrated code, or the procedure's for a mismatch sample.

    code is None when the die fails its trim test.
    """
    if run.seed is None:
        return disturb.calibrated(run.corner, "hold")
    trimmed = disturb.tested(die, session)
    if trimmed.choice is None:
        lines = [f"hold: {line} at the test condition" for line in trimmed.window.write_failures]
        return None, lines + ["hold: the die fails its trim test, so no code is chosen"]
    return trimmed.choice.code, [f"hold: code {trimmed.choice.code} from the production "
                                 "procedure"]


def measure(run):
    die = disturb.signoff_die(run, "hold")
    point = disturb.Point(run.vdd, run.temp)
    with bench.opened(die.title, die.header, circuit(die), die.folder) as session:
        code, lines = die_code(run, die, session)
        if code is None:
            return lines + ["snm_mv = 0"]
        commands = []
        for bitline in BITLINES:
            commands += sweep_commands(point, code, bitline, die.nodes)
        result = bench.send(session, commands, vectors=tables(die.nodes))
    worst = []
    for bitline, label in LABELS.items():
        cell = weakest(butterflies(result.vectors, die.nodes, run.vdd, bitline))
        lines.append(f"hold: {label}, code {code}: least SNM {1000 * cell.snm:.1f} mV in row "
                     f"{cell.row} (stored 0 lobe {1000 * cell.zero:.1f} mV, stored 1 lobe "
                     f"{1000 * cell.one:.1f} mV)")
        worst.append(cell)
    lines.append(f"snm_mv = {1000 * min(cell.snm for cell in worst):.2f}")
    return lines


def main(argv=None):
    return bench.command("hold", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
