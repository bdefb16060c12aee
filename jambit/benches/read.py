import math
import sys
from dataclasses import dataclass

import numpy

from jambit.benches import bench, disturb
from jambit.cells.column import ROWS
from jambit.study import precharge, verify

READ_NS = 5.0  # word line 50 % point to the read, as the bitline_swing row states
NON_OVERLAP_NS = 0.5  # PRE fully low to the word line's rise, and its fall to PRE's rise
FORCE_NS = 0.1  # storage nodes forced until here, then released
TAIL_NS = 3.0  # run on after PRE is high again
# The transient's step, and so the largest step ngspice takes. At tt, 1.80 V and 25 C a step of
# 20 ps moved the swing by 0.06 % for read 0 and 0.27 % for read 1, at 13 times the CPU.
STEP_NS = 1.0
READS = ((0, 0), (ROWS - 1, 0), (0, 1), (ROWS - 1, 1))  # (row, stored value)
HELD = 0.1  # share of VDD from its rail within which a forced node must start


# TIMING

@dataclass(frozen=True)
class Timing:
    """One read in ns: precharge, PRE off, word line pulse, precharge again."""
    precharge_ns: float = precharge.SETTLE_NS
    gap_ns: float = NON_OVERLAP_NS
    read_ns: float = READ_NS
    edge_ns: float = verify.WL_EDGE_NS
    tail_ns: float = TAIL_NS

    @property
    def rise(self):
        """Start of the word line's rise."""
        return self.precharge_ns + self.edge_ns + self.gap_ns

    @property
    def read(self):
        return self.rise + self.edge_ns / 2 + self.read_ns

    @property
    def fall(self):
        """Start of the word line's fall; the read lies half an edge before it."""
        return self.rise + self.edge_ns + self.read_ns

    @property
    def recharge(self):
        """Start of PRE's rise after the read."""
        return self.fall + self.edge_ns + self.gap_ns

    @property
    def stop(self):
        return self.recharge + self.edge_ns + self.tail_ns


def _pwl(points):
    return " ".join(f"{1e-9 * time:.6g} {level:.6g}" for time, level in points)


def word_line(timing, vdd, on):
    """PWL points of one word line; the read time is a point of its own, so that the
    transient lands on it. Rows off keep the same points at 0 V."""
    level = vdd if on else 0.0
    points = [(0, 0), (timing.rise, 0), (timing.rise + timing.edge_ns, level),
              (timing.read, level), (timing.fall, level),
              (timing.fall + timing.edge_ns, 0), (timing.stop, 0)]
    return _pwl(points)


def pre_line(timing, vdd):
    points = [(0, vdd), (timing.precharge_ns, vdd), (timing.precharge_ns + timing.edge_ns, 0),
              (timing.recharge, 0), (timing.recharge + timing.edge_ns, vdd), (timing.stop, vdd)]
    return _pwl(points)


# DECK

def circuit(die, code, vdd, timing=Timing()):
    """The slice with a PWL source per word line and a switch onto every Q and QB.

    The switches close for the operating point and open at FORCE_NS, so each transient starts
    from the data of the sources vq and vqb whatever the nodesets would choose.
    """
    lines = [die.netlist.rstrip(), bench.slice_instance(),
             f"vdd VDD 0 {vdd:g}", "vss VSS 0 0", bench.enable_source(vdd), *bench.trim_sources(code, vdd),
             f"vpre PRE 0 pwl({pre_line(timing, vdd)})",
             f"vforce FORCE 0 pwl({_pwl([(0, 1), (FORCE_NS, 1), (FORCE_NS + timing.edge_ns, 0)])})",
             ".model force sw vt=0.5 vh=0 ron=1m roff=1e12"]
    lines += [f"vwl{row} WL{row} 0 pwl({word_line(timing, vdd, False)})" for row in range(ROWS)]
    for row, (q, qb) in enumerate(die.nodes):
        lines += [f"vq{row} DQ{row} 0 0", f"vqb{row} DQB{row} 0 0",
                  f"sq{row} DQ{row} {q} FORCE 0 force", f"sqb{row} DQB{row} {qb} FORCE 0 force"]
    return "\n".join(lines)


def stored(read):
    """Value held by each row during a read: the read row's, and the opposite elsewhere."""
    row, data = read
    return [data if other == row else 1 - data for other in range(ROWS)]


def columns(nodes, read):
    row, _ = read
    return (["time", "v(bl)", "v(vpc)", f"v(wl{row})"]
            + [f"v({node})" for pair in nodes for node in pair])


def read_commands(read, file, nodes, vdd, timing=Timing(), step_ns=STEP_NS, stop_ns=None):
    """Set the data and the word line of one read, then its transient."""
    row, _ = read
    commands = []
    for other, value in enumerate(stored(read)):
        commands += [f"alter vq{other} dc={vdd * value:g}",
                     f"alter vqb{other} dc={vdd * (1 - value):g}"]
    for other in range(ROWS):
        points = word_line(timing, vdd, other == row)
        commands.append(f"alter @vwl{other}[pwl] = [ {points} ]")
    stop = timing.stop if stop_ns is None else stop_ns
    commands += [f"tran {step_ns:g}n {stop:g}n",
                 f"wrdata {file} " + " ".join(columns(nodes, read)[1:])]
    return commands


# FIGURES

def read_name(read):
    row, data = read
    return f"read {data} in row {row}"


@dataclass(frozen=True)
class Outcome:
    read: tuple  # (row, stored value)
    swing: float  # V, in the direction that the stored value drives BL; negative the wrong way
    bitline: float  # V at the read time
    vpc: float  # V at the read time
    flips: tuple = ()  # lines naming each cell that lost its value

    @property
    def figure(self):
        """The swing, or 0 when the read flipped a cell and the swing is not already lower."""
        return min(self.swing, 0.0) if self.flips else self.swing

    @property
    def name(self):
        return read_name(self.read)


def swing(data, bitline, vpc):
    return vpc - bitline if data == 0 else bitline - vpc


def _checked(table, nodes, read):
    return bench.checked_table(table, columns(nodes, read), read_name(read))


def outcome(table, nodes, read, vdd, read_ns=READ_NS):
    """Swing and flipped cells of one read from its transient table."""
    table = _checked(table, nodes, read)
    row, data = read
    time = table["time"]
    for other, ((q, qb), value) in enumerate(zip(nodes, stored(read))):
        high, low = (q, qb) if value else (qb, q)
        if table[f"v({high})"][0] < (1 - HELD) * vdd or table[f"v({low})"][0] > HELD * vdd:
            raise bench.BenchError(f"{read_name(read)}: row {other} did not start from its "
                                   f"forced {value}")
    start = verify.crossing(time, table[f"v(wl{row})"], vdd / 2, True)
    if not math.isfinite(start):
        raise bench.BenchError(f"{read_name(read)}: the word line never rose")
    at = start + 1e-9 * read_ns
    if at > time[-1]:
        raise bench.BenchError(f"{read_name(read)}: the run ended before the read time")
    bitline = float(numpy.interp(at, time, table["v(bl)"]))
    vpc = float(numpy.interp(at, time, table["v(vpc)"]))
    flips = []
    released = time > 1e-9 * FORCE_NS
    for other, ((q, qb), value) in enumerate(zip(nodes, stored(read))):
        # a stored 1 holds Q above VDD/2 and QB below
        wrong = ((table[f"v({q})"] < vdd / 2) | (table[f"v({qb})"] > vdd / 2) if value
                 else (table[f"v({q})"] > vdd / 2) | (table[f"v({qb})"] < vdd / 2))
        crossed = numpy.flatnonzero(wrong & released)
        if crossed.size:
            cell = "the read cell" if other == row else f"the cell in row {other}"
            ending = "ended flipped" if wrong[-1] else "ended holding its value"
            flips.append(f"{read_name(read)}: {cell}, holding {value}, flipped: a storage node "
                         f"crossed VDD/2 at {1e9 * time[crossed[0]]:.2f} ns, and it {ending}")
    return Outcome(read, swing(data, bitline, vpc), bitline, vpc, tuple(flips))


def least(outcomes):
    """The read of least figure; ties go to the earlier read."""
    if not outcomes:
        raise bench.BenchError("no reads to judge")
    return min(enumerate(outcomes), key=lambda pair: (pair[1].figure, pair[0]))[1]


def lines_of(outcomes, code):
    lines = [f"read: code {code} from the calibration view"]
    for result in outcomes:
        counted = (f", counted as {1000 * result.figure:.1f} mV as a cell flipped"
                   if result.flips else "")
        lines.append(f"read: {result.name}: swing {1000 * result.swing:.1f} mV, BL "
                     f"{1000 * result.bitline:.1f} mV, VPC {1000 * result.vpc:.1f} mV{counted}")
        lines += [f"read: {flip}" for flip in result.flips]
    worst = least(outcomes)
    lines.append(f"read: least swing in {worst.name}")
    lines.append(f"swing_mv = {1000 * worst.figure:.2f}")
    return lines


# BENCH

# The bitline starts each read exactly at VPC, from the operating point with PRE on, and not
# from a write's rail after the precharge time, so the up to 2 mV that the settling bench
# leaves after 40 ns is not in the figure.
def outcomes(run, timing=Timing(), step_ns=STEP_NS):
    """The four reads of a run's die, and its trim code."""
    code = bench.corner_code(run, "bitline_swing")
    die = disturb.signoff_die(run, "read")
    commands, files = [], {}
    for index, read in enumerate(READS):
        file = f"read{index}"
        commands += read_commands(read, file, die.nodes, run.vdd, timing, step_ns)
        files[file] = columns(die.nodes, read)
    with bench.opened(die.title, die.header, circuit(die, code, run.vdd, timing),
                      die.folder) as session:
        result = bench.send(session, commands, vectors=files)
    return [outcome(result.vectors[f"read{index}"], die.nodes, read, run.vdd, timing.read_ns)
            for index, read in enumerate(READS)], code


def measure(run):
    found, code = outcomes(run)
    return lines_of(found, code)


def main(argv=None):
    return bench.command("read", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
