"""Schematic-level ngspice benches of the 5T cell at any corner point, nominal or one mismatch sample."""

import argparse
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from jambit.cells import bit as bits
from jambit.core import description as descriptions
from jambit.core import netlist, ngspice
from jambit.core.ngspice import SimulationError
from jambit.study import sizing

ROOT = Path(__file__).resolve().parents[2]

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
BENCHES = ("window", "write", "hold", "swing", "leakage")
NEEDS_VPC = ("hold", "swing", "leakage")
# One deck per group, in this order, the window's clamp sweep first for the centre. Every
# device of a deck is evaluated at every point of every analysis in it, and ngspice repeats
# the whole operating point at each point of a DC sweep, so the clamp sweep and the 2 x 16
# cells of the swing bench each have a deck of their own.
GROUPS = (("clamp",), ("levels", "write", "hold", "leakage"), ("swing",))
POINT_VDDS = (1.62, 1.80, 1.98)
POINT_TEMPS = (-40, 125)
MISMATCH_VDDS = (1.62, 1.98)
WRITE_MISMATCH_POINTS = (("ss", 1.62, -40), ("fs", 1.62, -40))  # second review, case 3
HOLD_VDD = 1.62  # the mismatch hold row

STEP_V = 0.001  # clamp and butterfly step
HOLD_OVERRUN_V = 0.1  # butterfly forced past both rails, so the stable points lie inside the sweep
WL_DELAY_NS = 0.1
WL_EDGE_NS = 0.02
WRITE_PULSE_NS = 3.0  # word line 50 % to 50 %
WRITE_STOP_NS = 6.0
TRAN_STEP_NS = 0.002
SETTLED = 0.9  # share of the swing that a written node must pass

LABELS = {
    "trip_n1p1_mv": "trip point N1-P1",
    "trip_n2p2_mv": "trip point N2-P2",
    "write1_q_mv": "write 1, static Q",
    "write0_q_mv": "write 0, static Q",
    "v_lo_mv": "V_lo",
    "v_hi_mv": "V_hi",
    "window_centre_mv": "window centre",
    "half_window_mv": "half-window",
    "vpc_mv": "bitline level VPC",
    "hold_snm_mv": "hold SNM",
    "hold_lobe0_mv": "hold lobe, stored 0",
    "hold_lobe1_mv": "hold lobe, stored 1",
    "write1_ns": "write 1, to 90 %",
    "write0_ns": "write 0, to 90 %",
    "write1_latch_ns": "write 1, to latch",
    "write0_latch_ns": "write 0, to latch",
    "swing0_mv": "read 0 swing",
    "swing1_mv": "read 1 swing",
    "swing_mv": "read swing",
    "leak0_na": "leakage, stored 0",
    "leak1_na": "leakage, stored 1",
    "leakage_na": "leakage",
    "read0_ua": "read 0 current",
    "read1_ua": "read 1 current",
    "read_margin_mv": "read margin to VPC",
}


class NoCentre(SimulationError):
    """The window has an open edge, so there is no centre to hold the bitline at."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# WAVEFORM AND CURVE HELPERS

def crossing(time, wave, level, rising, after=-math.inf):
    """First time, not before `after`, at which wave is past level in the given sense,
    interpolated between samples; inf if it never is."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    past = wave >= level if rising else wave <= level
    past &= time >= after
    found = numpy.flatnonzero(past)
    if not found.size:
        return math.inf
    k = int(found[0])
    if k == 0 or wave[k] == wave[k - 1]:
        return float(max(time[k], after))
    share = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
    return float(max(time[k - 1] + share * (time[k] - time[k - 1]), after))


def write_time(time, wl, q, qb, vdd, data):
    """ns from the word line's rising 50 % point until Q and QB have both passed 90 % of their
    swing towards the written value; inf unless both still hold it at the end of the run."""
    start = crossing(time, wl, vdd / 2, True)
    if not math.isfinite(start):
        raise SimulationError("write bench: the word line never rose")
    high, low = SETTLED * vdd, (1 - SETTLED) * vdd
    if data == 1:
        q_time = crossing(time, q, high, True, after=start)
        qb_time = crossing(time, qb, low, False, after=start)
        held = q[-1] >= high and qb[-1] <= low
    else:
        q_time = crossing(time, q, low, False, after=start)
        qb_time = crossing(time, qb, high, True, after=start)
        held = q[-1] <= low and qb[-1] >= high
    if not held:
        return math.inf
    return 1e9 * (max(q_time, qb_time) - start)


def latch_time(time, wl, qb, trip, vdd, data):
    """ns from the word line's 50 % point to QB crossing the N1-P1 trip point, or inf."""
    start = crossing(time, wl, vdd / 2, True)
    if not math.isfinite(start):
        raise SimulationError("write bench: the word line never rose")
    # QB is compared with the trip point's waveform, which is flat but carries solver noise
    gap = numpy.asarray(qb) - numpy.asarray(trip)
    return 1e9 * (crossing(time, gap, 0.0, data == 0, after=start) - start)


def first_flip(levels, qb, flipped):
    """First clamp level at which the stored value is lost, or None."""
    lost = numpy.flatnonzero(flipped(numpy.asarray(qb)))
    return float(levels[lost[0]]) if lost.size else None


def _rotated(x, y):
    """A decreasing curve in the (Q, QB) plane, turned by 45 degrees: u along Q - QB, ascending."""
    u = (numpy.asarray(x, dtype=float) - numpy.asarray(y, dtype=float)) / math.sqrt(2)
    w = (numpy.asarray(x, dtype=float) + numpy.asarray(y, dtype=float)) / math.sqrt(2)
    if u[0] > u[-1]:
        u, w = u[::-1], w[::-1]
    if numpy.any(numpy.diff(u) <= 0):
        raise ValueError("butterfly curve does not fall monotonically")
    return u, w


def butterfly_squares(q_forced, qb_read, qb_forced, q_read):
    """Sides of the largest squares in the two lobes of a butterfly, in the units of the input.

    Curve A is QB read with Q forced, curve B is Q read with QB forced. Along every line
    Q - QB = c the square between the curves has its diagonal on that line and a side equal to
    the Q distance between them (Seevinck's construction). A lobe is a stretch between two
    crossings of the curves, so a cell with a single stable state has no closed lobe on its
    missing side, and that lobe is 0. Returns (lobe of stored 0, lobe of stored 1).
    """
    ua, wa = _rotated(q_forced, qb_read)
    ub, wb = _rotated(q_read, qb_forced)
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if low >= high:
        raise ValueError("butterfly curves do not overlap")
    grid = numpy.unique(numpy.concatenate([ua, ub, [low, high]]))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = numpy.interp(grid, ua, wa) - numpy.interp(grid, ub, wb)  # A beyond B along the diagonal

    sign = numpy.sign(gap)
    zeros = numpy.flatnonzero((sign[:-1] * sign[1:] < 0) | (sign[:-1] == 0))
    lobes = {1.0: 0.0, -1.0: 0.0}
    for left, right in zip(zeros[:-1], zeros[1:]):
        stretch = gap[left + 1:right + 1]
        for side in (1.0, -1.0):
            if stretch.size:
                lobes[side] = max(lobes[side], float(numpy.max(side * stretch, initial=0.0)))
    # w is a distance along the diagonal, which is sqrt(2) times the side
    return lobes[1.0] / math.sqrt(2), lobes[-1.0] / math.sqrt(2)


# DECK PARTS

@dataclass
class Part:
    lines: list
    nodeset: dict = field(default_factory=dict)
    ic: dict = field(default_factory=dict)
    op: dict = field(default_factory=dict)  # printed name -> expression after the op
    sweeps: list = field(default_factory=list)  # (analysis, wrdata file, columns)
    probes: tuple = ()  # transient columns
    stop_ns: float = 0.0
    continuation: bool = False  # its DC sweep must follow one branch


def _number(value):
    return f"{value:.6g}"


def _device_line(device, name, drain, gate, source, body):
    return (f"x{name} {drain} {gate} {source} {body} {device.model} "
            f"w={device.w:.4g} l={device.l:.4g}")


def _tied_inverter(pull_down, pull_up, node):
    """An inverter with input tied to output, which settles at its trip point."""
    return [_device_line(pull_down, f"n{node}", node, node, "0", "0"),
            _device_line(pull_up, f"p{node}", node, node, "vdd", "vdd")]


def _pwl(points):
    return " ".join(f"{_number(x)} {_number(y)}" for x, y in points)


def _word_line(name, node, vdd, pulse_ns=None):
    on = WL_DELAY_NS + WL_EDGE_NS
    points = [(0, 0), (WL_DELAY_NS * 1e-9, 0), (on * 1e-9, vdd)]
    if pulse_ns is not None:
        fall = WL_DELAY_NS + pulse_ns
        points += [(fall * 1e-9, vdd), ((fall + WL_EDGE_NS) * 1e-9, 0)]
    return f"{name} {node} 0 pwl({_pwl(points)})"


def levels_part(cell, vdd, driver_ohm):
    """Trip points of tied inverters and the static write levels with QB still held."""
    n1, p1, n2, p2 = (cell.device(n) for n in ("N1", "P1", "N2", "P2"))
    lines = [
        *_tied_inverter(n1, p1, "t1"),
        *_tied_inverter(n2, p2, "t2"),
        f"rw1 vdd bw1 {driver_ohm:g}",
        f"xw1 bw1 vdd vdd 0 {cell.name}",
        f"vw1 xw1.qb 0 {_number(vdd)}",
        f"rw0 bw0 0 {driver_ohm:g}",
        f"xw0 bw0 vdd vdd 0 {cell.name}",
        "vw0 xw0.qb 0 0",
    ]
    return Part(lines, nodeset={"xw1.q": 0, "xw0.q": vdd},
                op={"trip_n1p1": "v(t1)", "trip_n2p2": "v(t2)", "write1_q": "v(xw1.q)",
                    "write0_q": "v(xw0.q)"})


def levels_figures(values):
    return {"trip_n1p1_mv": 1e3 * values["trip_n1p1"], "trip_n2p2_mv": 1e3 * values["trip_n2p2"],
            "write1_q_mv": 1e3 * values["write1_q"], "write0_q_mv": 1e3 * values["write0_q"]}


def clamp_part(cell, vdd, swapped=False):
    """DC sweep of the clamp on BL of two copies with the word line on.

    The sweep runs as a continuation, each point from the one before (ngspice.Job's
    continuation), so the nodesets choose the state that each copy starts in and the copy
    keeps it up to the level where that state stops existing. Copy r0 sees BL rise with a
    stored 0, and copy r1 sees BL fall with a stored 1. swapped gives r0 the stored 1 and r1
    the stored 0 and sweeps the other way, so that a second run on the same netlist, and so
    on the same mismatch draws, gives each copy's other edge.
    """
    stored = (1, 0) if swapped else (0, 1)
    sweep = (f"dc vsweep {_number(vdd)} 0 {_number(-STEP_V)}" if swapped
             else f"dc vsweep 0 {_number(vdd)} {_number(STEP_V)}")
    lines = [
        "vsweep bl0 0 0",
        f"xr0 bl0 vdd vdd 0 {cell.name}",
        "eflip bl1 vdd bl0 0 -1",  # BL of r1 mirrored about VDD/2
        f"xr1 bl1 vdd vdd 0 {cell.name}",
    ]
    nodeset = {}
    for copy, data in zip((0, 1), stored):
        nodeset[f"xr{copy}.q"] = vdd * data
        nodeset[f"xr{copy}.qb"] = vdd * (1 - data)
    columns = ("v-sweep", "v(bl0)", "v(bl1)", "v(xr0.qb)", "v(xr1.qb)")
    return Part(lines, nodeset=nodeset, sweeps=[(sweep, "window.txt", columns)], continuation=True)


def clamp_edges(table, vdd, swapped=False):
    """{copy: (V_lo, V_hi)} in V, each edge the first level of the sweep at which QB crosses
    VDD/2; None where the stored state never flips, or where the run does not give that edge."""
    points = int(round(vdd / STEP_V)) + 1
    if len(table["v-sweep"]) != points:
        raise SimulationError(f"clamp sweep has {len(table['v-sweep'])} points, not {points}")
    stored = (1, 0) if swapped else (0, 1)
    edges = {}
    for copy, data in zip((0, 1), stored):
        levels, qb = table[f"v(bl{copy})"], table[f"v(xr{copy}.qb)"]
        if (qb[0] > vdd / 2) != (data == 0):
            raise SimulationError(f"clamp sweep: copy r{copy} did not start from a stored {data}")
        lost = (lambda v: v < vdd / 2) if data == 0 else (lambda v: v > vdd / 2)
        edge = first_flip(levels, qb, lost)
        edge = None if edge is None else round(edge, 6)
        edges[f"r{copy}"] = (None, edge) if data == 0 else (edge, None)
    return edges


def window_figures(table, vdd, other=None):
    """Clamp edges and window; other is the table of the swapped run on the same netlist, which
    gives copy r0's V_lo (one mismatch cell), while without it V_lo comes from copy r1."""
    edges = clamp_edges(table, vdd)
    v_hi = edges["r0"][1]
    v_lo = clamp_edges(other, vdd, swapped=True)["r0"][0] if other is not None else edges["r1"][0]
    figures = {"v_lo_mv": 1e3 * v_lo if v_lo is not None else -math.inf,
               "v_hi_mv": 1e3 * v_hi if v_hi is not None else math.inf}
    figures.update(window_of(figures["v_lo_mv"], figures["v_hi_mv"]))
    return figures


def window_of(v_lo, v_hi):
    """Centre and half-width of the window; an open edge is a write failure, so its
    half-window is -inf and its centre is not a number."""
    if math.isfinite(v_lo) and math.isfinite(v_hi):
        return {"window_centre_mv": 0.5 * (v_hi + v_lo), "half_window_mv": 0.5 * (v_hi - v_lo)}
    return {"window_centre_mv": math.nan, "half_window_mv": -math.inf}


def write_part(cell, vdd, driver_ohm, bitline_ff):
    """Both writes through the driver into the bitline, word line on for 3 ns, then held."""
    n1, p1 = cell.device("N1"), cell.device("P1")
    lines = [*_tied_inverter(n1, p1, "tw"), _word_line("vwlw", "wlw", vdd, WRITE_PULSE_NS)]
    ic = {}
    for data in (1, 0):
        lines += [f"vdw{data} dw{data} 0 {_number(vdd * data)}",
                  f"rdw{data} dw{data} bw{data}x {driver_ohm:g}",
                  f"cbw{data} bw{data}x 0 {bitline_ff:g}f",
                  f"xwr{data} bw{data}x wlw vdd 0 {cell.name}"]
        ic[f"xwr{data}.q"] = vdd * (1 - data)
        ic[f"xwr{data}.qb"] = vdd * data
    probes = ("v(wlw)", "v(tw)", "v(xwr1.q)", "v(xwr1.qb)", "v(xwr0.q)", "v(xwr0.qb)")
    return Part(lines, nodeset=dict(ic), ic=ic, probes=probes, stop_ns=WRITE_STOP_NS)


def write_figures(table, vdd):
    t, wl = table["time"], table["v(wlw)"]
    figures = {}
    for data in (1, 0):
        q, qb = table[f"v(xwr{data}.q)"], table[f"v(xwr{data}.qb)"]
        figures[f"write{data}_ns"] = write_time(t, wl, q, qb, vdd, data)
        figures[f"write{data}_latch_ns"] = latch_time(t, wl, qb, table["v(tw)"], vdd, data)
    return figures


def hold_part(cell, vdd, vpc):
    """Butterfly with the word line off and BL at VPC, one copy of the cell per curve."""
    lines = [
        "vhs hs 0 0",
        f"vbh bh 0 {_number(vpc)}",
        f"xh1 bh 0 vdd 0 {cell.name}",
        "eh1 xh1.q 0 hs 0 1",
        f"xh2 bh 0 vdd 0 {cell.name}",
        "eh2 xh2.qb 0 hs 0 1",
    ]
    start, stop = -HOLD_OVERRUN_V, vdd + HOLD_OVERRUN_V
    return Part(lines, sweeps=[(f"dc vhs {_number(start)} {_number(stop)} {_number(STEP_V)}",
                                "hold.txt", ("v-sweep", "v(xh1.qb)", "v(xh2.q)"))])


def hold_figures(table, vdd):
    forced = table["v-sweep"]
    points = int(round((vdd + 2 * HOLD_OVERRUN_V) / STEP_V)) + 1
    if len(forced) != points:
        raise SimulationError(f"butterfly sweep has {len(forced)} points, not {points}")
    try:
        lobe0, lobe1 = butterfly_squares(forced, table["v(xh1.qb)"], forced, table["v(xh2.q)"])
    except ValueError as error:
        raise SimulationError(f"butterfly: {error}") from None
    return {"hold_lobe0_mv": 1e3 * lobe0, "hold_lobe1_mv": 1e3 * lobe1,
            "hold_snm_mv": 1e3 * min(lobe0, lobe1)}


def swing_part(cell, vdd, vpc, rows, bitline_ff, read_ns):
    """Two bitlines of `rows` cells at VPC with PRE off: the accessed cell holds 0 on one and 1
    on the other, and every other cell holds the opposite value."""
    lines = [_word_line("vwlr", "wlr", vdd)]
    ic = {}
    for data in (0, 1):
        bitline = f"bls{data}"
        lines.append(f"cbls{data} {bitline} 0 {bitline_ff:g}f")
        lines.append(f"xs{data}a {bitline} wlr vdd 0 {cell.name}")
        ic[bitline] = vpc
        ic[f"xs{data}a.q"] = vdd * data
        ic[f"xs{data}a.qb"] = vdd * (1 - data)
        for row in range(1, rows):
            lines.append(f"xs{data}r{row} {bitline} 0 vdd 0 {cell.name}")
            ic[f"xs{data}r{row}.q"] = vdd * (1 - data)
            ic[f"xs{data}r{row}.qb"] = vdd * data
    probes = ("v(wlr)", "v(bls0)", "v(bls1)", "v(xs0a.qb)", "v(xs1a.qb)")
    stop = WL_DELAY_NS + WL_EDGE_NS + read_ns + 0.1
    return Part(lines, nodeset=dict(ic), ic=ic, probes=probes, stop_ns=stop)


def swing_figures(table, vdd, vpc, read_ns):
    """Bitline move at the read time, counted in the direction that the stored value drives
    it; a move the wrong way is negative and a read that upsets the cell is -inf."""
    t = table["time"]
    start = crossing(t, table["v(wlr)"], vdd / 2, True)
    if not math.isfinite(start):
        raise SimulationError("swing bench: the word line never rose")
    read = start + read_ns * 1e-9
    if read > t[-1]:
        raise SimulationError("swing bench: the run ended before the read time")
    figures = {}
    for data in (0, 1):
        bitline = float(numpy.interp(read, t, table[f"v(bls{data})"]))
        qb = numpy.asarray(table[f"v(xs{data}a.qb)"])[t <= read]
        upset = numpy.any(qb < vdd / 2) if data == 0 else numpy.any(qb > vdd / 2)
        move = (vpc - bitline) if data == 0 else (bitline - vpc)
        figures[f"swing{data}_mv"] = -math.inf if upset else 1e3 * move
    figures["swing_mv"] = min(figures["swing0_mv"], figures["swing1_mv"])
    return figures


def leakage_part(cell, vdd, vpc):
    """Supply current of a stored 0 and a stored 1 with the word line off, and the read
    currents of two more copies with the word line on, all with BL held at VPC."""
    lines = [f"vbl bll 0 {_number(vpc)}"]
    nodeset = {}
    for data in (0, 1):
        lines += [f"vl{data} vddl{data} 0 {_number(vdd)}",
                  f"xl{data} bll 0 vddl{data} 0 {cell.name}",
                  f"vi{data} bli{data} 0 {_number(vpc)}",
                  f"xi{data} bli{data} vdd vdd 0 {cell.name}"]
        for copy in ("xl", "xi"):
            nodeset[f"{copy}{data}.q"] = vdd * data
            nodeset[f"{copy}{data}.qb"] = vdd * (1 - data)
    op = {"leak0": "-i(vl0)", "leak1": "-i(vl1)", "leak0_q": "v(xl0.q)", "leak1_q": "v(xl1.q)",
          "read0": "-i(vi0)", "read1": "i(vi1)", "read0_qb": "v(xi0.qb)", "read1_qb": "v(xi1.qb)"}
    return Part(lines, nodeset=nodeset, op=op)


def leakage_figures(values, vdd):
    if values["leak0_q"] > vdd / 2 or values["leak1_q"] < vdd / 2:
        raise SimulationError("leakage bench: a cell did not settle in its stored value")
    if values["read0_qb"] < vdd / 2 or values["read1_qb"] > vdd / 2:
        raise SimulationError("leakage bench: a read copy lost its stored value at VPC")
    leak0, leak1 = 1e9 * values["leak0"], 1e9 * values["leak1"]
    return {"leak0_na": leak0, "leak1_na": leak1, "leakage_na": 0.5 * (leak0 + leak1),
            "read0_ua": 1e6 * values["read0"], "read1_ua": 1e6 * values["read1"]}


# DECKS

def job_of(title, cell, vdd, parts, corner, temp, seed, analysed=None):
    """One deck of the parts; analysed, when given, holds the only parts whose analyses run."""
    lines = [netlist.subcircuit(cell).rstrip(), f"vdd vdd 0 {_number(vdd)}"]
    nodeset, ic, op, sweeps, probes, stop = {}, {}, {}, [], [], 0.0
    for part in parts:
        lines += part.lines
        nodeset.update(part.nodeset)
        ic.update(part.ic)
    for part in parts if analysed is None else analysed:
        op.update(part.op)
        sweeps += part.sweeps
        probes += part.probes
        stop = max(stop, part.stop_ns)
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({n})={_number(v)}" for n, v in nodeset.items()))
    if ic:
        lines.append(".ic " + " ".join(f"v({n})={_number(v)}" for n, v in ic.items()))

    commands, vectors = [], {}
    if op:
        commands.append("op")
        commands += [f"let {name} = {expression}" for name, expression in op.items()]
        commands.append("print " + " ".join(op))
    for analysis, name, columns in sweeps:
        commands += [analysis, f"wrdata {name} " + " ".join(c for c in columns if c != "v-sweep")]
        vectors[name] = columns
    if probes:
        commands += [f"tran {_number(TRAN_STEP_NS)}n {_number(stop)}n",
                     "wrdata tran.txt " + " ".join(probes)]
        vectors["tran.txt"] = ("time", *probes)
    section = f"{corner}_mm" if seed is not None else corner
    return ngspice.Job(title, "\n".join(lines), "\n".join(commands), names=tuple(op),
                       vectors=vectors, corner=corner, temp=temp, section=section, seed=seed,
                       continuation=any(part.continuation for part in parts))


def _check_point(corner, vdd, temp, seed, benches):
    if corner not in PROCESSES:
        raise ValueError(f"unknown corner {corner!r} (expected one of {', '.join(PROCESSES)})")
    if not (0.5 <= vdd <= 2.5):
        raise ValueError(f"supply {vdd} V is outside 0.5 to 2.5 V")
    if abs(vdd / STEP_V - round(vdd / STEP_V)) > 1e-6:
        raise ValueError(f"supply {vdd} V is not on the {STEP_V * 1e3:g} mV sweep grid")
    if seed is not None and (not isinstance(seed, int) or isinstance(seed, bool) or seed < 1):
        raise ValueError(f"seed must be a positive integer, got {seed!r}")
    unknown = [b for b in benches if b not in BENCHES]
    if unknown or not benches:
        raise ValueError(f"unknown benches {unknown} (expected some of {', '.join(BENCHES)})")


def simulate(description, sizes, flavours, corner, vdd, temp, vpc=None, seed=None,
             benches=BENCHES, folder=None):
    """Figures of the cell at one point in mV, ns and nA, named as in LABELS.

    vpc is the bitline level of the hold, swing and leakage benches in V; None takes the window
    centre of the same point, from a window run made first. seed makes the run one mismatch
    sample on the kit's <corner>_mm section. folder keeps each deck's run folder beneath it.
    """
    benches = tuple(dict.fromkeys(benches))
    _check_point(corner, vdd, temp, seed, benches)
    study = description.study
    if study is None:
        raise ValueError(f"{description.name}: the description has no [study] table")
    cell = bits.bit_cell(description, sizes, flavours)
    driver = description.targets.driver_ohm
    tag = f"{cell.name} {corner} {vdd:.2f}V {temp:g}C" + (f" seed {seed}" if seed is not None else "")

    wanted = set(benches)
    if vpc is None and wanted & set(NEEDS_VPC):
        wanted.add("window")
    if "window" in wanted:
        wanted |= {"clamp", "levels"}
    groups = [[name for name in group if name in wanted] for group in GROUPS]

    def part(name, level, swapped=False):
        if name == "clamp":
            return clamp_part(cell, vdd, swapped)
        if name == "levels":
            return levels_part(cell, vdd, driver)
        if name == "write":
            return write_part(cell, vdd, driver, study.bitline_ff)
        if name == "hold":
            return hold_part(cell, vdd, level)
        if name == "leakage":
            return leakage_part(cell, vdd, level)
        return swing_part(cell, vdd, level, study.rows, study.bitline_ff, study.read_ns)

    def figures_of(name, result, level, other):
        if name == "clamp":
            return window_figures(result.vectors["window.txt"], vdd, other)
        if name == "levels":
            return levels_figures(result.values)
        if name == "write":
            return write_figures(result.vectors["tran.txt"], vdd)
        if name == "hold":
            return hold_figures(result.vectors["hold.txt"], vdd)
        if name == "leakage":
            return leakage_figures(result.values, vdd)
        return swing_figures(result.vectors["tran.txt"], vdd, level, study.read_ns)

    def run(names, level):
        label = "+".join(names)
        parts = [part(name, level) for name in names]
        job = job_of(f"{tag} {label}", cell, vdd, parts, corner, temp, seed)
        result = ngspice.run(job, folder=None if folder is None else Path(folder) / label,
                             keep=folder is not None)
        other = None
        if "clamp" in names and seed is not None:
            # the same netlist again, so the same draws, with the copies' states swapped
            parts = [part(name, level, swapped=True) for name in names]
            sweep = Part([], sweeps=parts[names.index("clamp")].sweeps)
            job = job_of(f"{tag} {label} swapped", cell, vdd, parts, corner, temp, seed,
                         analysed=[sweep])
            where = None if folder is None else Path(folder) / f"{label}-swapped"
            other = ngspice.run(job, folder=where, keep=folder is not None).vectors["window.txt"]
        found = {}
        for name in names:
            found.update(figures_of(name, result, level, other))
        return found

    figures, open_edge = {}, None
    for names in groups:
        if vpc is None and set(names) & set(NEEDS_VPC):
            centre = figures["window_centre_mv"]
            if math.isfinite(centre):
                vpc = 1e-3 * centre
            else:
                # the benches that need no bitline level still run, so their figures are kept
                open_edge = (f"{tag}: the window has an open edge (V_lo {figures['v_lo_mv']}, "
                             f"V_hi {figures['v_hi_mv']} mV), so there is no centre for "
                             f"{', '.join(b for b in benches if b in NEEDS_VPC)}")
                names = [name for name in names if name not in NEEDS_VPC]
        if names:
            figures.update(run(names, vpc))
    if open_edge:
        raise NoCentre(open_edge, {name: figures[name] for name in LABELS if name in figures})
    if vpc is not None and any(b in NEEDS_VPC for b in benches):
        figures["vpc_mv"] = 1e3 * vpc
    return {name: figures[name] for name in LABELS if name in figures}


# RUNNERS

def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _record(description, sizes, flavours, corner, vdd, temp, vpc, seed, benches):
    started = time.perf_counter()
    record = {"corner": corner, "vdd": vdd, "temp": temp, "seed": seed, "error": None}
    try:
        record.update(simulate(description, sizes, flavours, corner, vdd, temp, vpc=vpc,
                               seed=seed, benches=benches))
    except NoCentre as error:
        record.update(error.figures)
        record["error"] = str(error)
    except SimulationError as error:
        record["error"] = str(error)
    record["wall_s"] = time.perf_counter() - started
    return record


def run_points(description, sizes, flavours, points, workers=3, benches=BENCHES):
    """One record per (corner, vdd, temp) point, nominal devices, VPC at each window centre.

    A point whose run fails keeps its error in the record, so that the rest still run."""
    def one(point):
        corner, vdd, temp = point
        return _record(description, sizes, flavours, corner, vdd, temp, None, None, benches)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, points))


def run_mismatch(description, sizes, flavours, seeds, vdds, corner="tt", temp=25, workers=3,
                 benches=("window", "hold")):
    """One record per seed and supply. Every sample is held at the nominal window centre of
    its supply (the VPC that the column gets), and read_margin_mv is its nearer edge to it."""
    records = []
    for vdd in vdds:
        nominal = simulate(description, sizes, flavours, corner, vdd, temp, benches=("window",))
        vpc = 1e-3 * nominal["window_centre_mv"]
        if not math.isfinite(vpc):
            raise SimulationError(f"nominal window at {corner} {vdd} V {temp} C has an open edge")

        def one(seed, vdd=vdd, vpc=vpc):
            record = _record(description, sizes, flavours, corner, vdd, temp, vpc, seed, benches)
            if "v_lo_mv" in record:
                record["vpc_mv"] = 1e3 * vpc
                record["read_margin_mv"] = read_margin(record["v_lo_mv"], record["v_hi_mv"],
                                                       1e3 * vpc)
            return record

        with ThreadPoolExecutor(max_workers=workers) as pool:
            records += list(pool.map(one, seeds))
    return records


def read_margin(v_lo, v_hi, vpc):
    """Nearer window edge to the bitline level; -inf when an edge is open (a write failure)."""
    if not (math.isfinite(v_lo) and math.isfinite(v_hi)):
        return -math.inf
    return min(v_hi - vpc, vpc - v_lo)


def parse_points(text):
    """'all' (every corner, supply and -40 and 125 C) or corner:vdd:temp entries, comma separated."""
    if text == "all":
        return [(p, v, t) for p in PROCESSES for v in POINT_VDDS for t in POINT_TEMPS]
    points = []
    for entry in text.split(","):
        words = entry.strip().split(":")
        if len(words) != 3:
            raise ValueError(f"point {entry!r} is not corner:vdd:temp")
        corner, vdd, temp = words[0], float(words[1]), float(words[2])
        if corner not in PROCESSES:
            raise ValueError(f"unknown corner {corner!r} in {entry!r}")
        points.append((corner, vdd, temp))
    return points


# RECORDS

def text_of(value, name):
    """A figure for a table: an open window edge, a failed write or margin and an upset read
    are named as such."""
    if value is None:
        return "-"
    if math.isnan(value):
        return "open"
    if math.isinf(value):
        if name.startswith(("v_", "half_window")):
            return "open"
        if name.startswith("swing"):
            return "upset"
        return "fails"
    if name.endswith("_ns"):
        return f"{value:.3f}"
    if name.endswith(("_na", "_ua")):
        return f"{value:.3g}"
    return f"{value:.1f}"


POINT_COLUMNS = ("trip_n1p1_mv", "trip_n2p2_mv", "write1_q_mv", "write0_q_mv", "v_lo_mv",
                 "v_hi_mv", "window_centre_mv", "half_window_mv", "hold_snm_mv", "write1_ns",
                 "write0_ns", "write1_latch_ns", "write0_latch_ns", "swing0_mv", "swing1_mv",
                 "leak0_na", "leak1_na", "leakage_na", "read0_ua", "read1_ua")
WRITE_MISMATCH_COLUMNS = ("write1_ns", "write0_ns", "write1_latch_ns", "write0_latch_ns")
MISMATCH_COLUMNS = ("v_lo_mv", "v_hi_mv", "window_centre_mv", "half_window_mv",
                    "read_margin_mv", "hold_snm_mv", "hold_lobe0_mv", "hold_lobe1_mv")
SHORT = {"trip_n1p1_mv": "trip 1", "trip_n2p2_mv": "trip 2", "write1_q_mv": "W1 Q",
         "write0_q_mv": "W0 Q", "v_lo_mv": "V_lo", "v_hi_mv": "V_hi",
         "window_centre_mv": "centre", "half_window_mv": "half", "hold_snm_mv": "SNM",
         "hold_lobe0_mv": "lobe 0", "hold_lobe1_mv": "lobe 1", "write1_ns": "W1 ns",
         "write0_ns": "W0 ns", "write1_latch_ns": "W1 latch", "write0_latch_ns": "W0 latch",
         "swing0_mv": "swing 0", "swing1_mv": "swing 1", "leak0_na": "leak 0",
         "leak1_na": "leak 1", "leakage_na": "leak", "read_margin_mv": "margin",
         "read0_ua": "read 0 uA", "read1_ua": "read 1 uA"}


def table_lines(records, columns, lead=("corner", "vdd", "temp")):
    used = [c for c in columns if any(c in r for r in records)]
    heads = [*lead, *(SHORT[c] for c in used), "s"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for r in records:
        cells_text = [f"{r[k]:g}" if isinstance(r[k], float) else str(r[k]) for k in lead]
        cells_text += [text_of(r.get(c), c) for c in used]
        cells_text.append(f"{r['wall_s']:.1f}")
        lines.append("| " + " | ".join(cells_text) + " |")
    return lines


def _lead(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def statistics_lines(records, columns):
    lines = ["| vdd | figure | samples | open or failed | mean | sigma | least | greatest |",
             "|---|---|---|---|---|---|---|---|"]
    for vdd in dict.fromkeys(r["vdd"] for r in records):
        group = [r for r in records if r["vdd"] == vdd]
        for column in columns:
            if not any(column in r for r in group):
                continue
            values = numpy.array([r.get(column, math.nan) for r in group], dtype=float)
            good = values[numpy.isfinite(values)]
            if not good.size:
                lines.append(f"| {_lead(vdd)} | {LABELS.get(column, column)} | {len(values)} | "
                             f"{len(values)} | - | - | - | - |")
                continue
            digits = 3 if column.endswith("_ns") else 1
            sigma = good.std(ddof=1) if good.size > 1 else 0.0
            lines.append(f"| {_lead(vdd)} | {LABELS.get(column, column)} | {len(values)} | "
                         f"{len(values) - good.size} | {good.mean():.{digits}f} | "
                         f"{sigma:.{digits}f} | {good.min():.{digits}f} | {good.max():.{digits}f} |")
    return lines


def write_record(path, title, command, paragraphs, tables):
    """A markdown record under runs/: its title, the command that wrote it, notes and tables."""
    lines = [f"# {title}", "", f"Written by `{command}`.", ""]
    for paragraph in paragraphs:
        lines += [paragraph, ""]
    for heading, rows in tables:
        lines += [f"## {heading}", "", *rows, ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def _sizes_lines(description, sizes, flavours):
    lines = ["| device | flavour | W (um) | L (um) |", "|---|---|---|---|"]
    for spec in description.devices:
        w, l = sizes[spec.name]
        lines.append(f"| {spec.name} | {flavours.get(spec.name, spec.flavour)} | {w:.2f} | {l:.2f} |")
    return lines


def _bench_text(description, benches):
    study, targets = description.study, description.targets
    text = {
        "window": (
            f"The window edges come from a DC sweep of the clamp on BL in {STEP_V * 1e3:g} mV "
            "steps with the word line on, a stored 0 with BL rising and a stored 1 with BL "
            "falling. Each edge is the first level at which QB crosses VDD/2. The sweep is a "
            "continuation, each point solved from the one before (the deck runs without the "
            "kit's ngbehavior=hsa, which starts every point from the nodesets). An open edge "
            "is a write failure and is shown as open, with no centre or half-window."),
        "write": (
            f"Both writes go through {targets.driver_ohm:g} Ohm into {study.bitline_ff:g} fF "
            f"with the word line on for {WRITE_PULSE_NS:g} ns, and count from its 50 % point "
            "until Q and QB have both passed 90 % of their swing. A cell that no longer holds "
            f"the value at {WRITE_STOP_NS:g} ns fails the write. The latch times run to QB "
            "crossing the N1-P1 trip point."),
        "hold": (
            "Hold is the smaller of the largest squares in the two lobes of the butterfly, with "
            "the word line off and BL at VPC."),
        "swing": (
            f"The read swing is the move of a {study.bitline_ff:g} fF bitline of {study.rows} "
            f"rows from VPC, {study.read_ns:g} ns after the word line's 50 % point, with every "
            "other row holding the opposite value. A move the wrong way is negative, and a read "
            "that flips its cell is shown as upset."),
        "leakage": ("Leakage is the VDD current of one cell with the word line off and BL at VPC. "
                    "The read currents are those of a cell with the word line on and BL held at "
                    "VPC, into the cell for a stored 0 and out of it for a stored 1, in uA."),
    }
    return " ".join(["Schematic-level ngspice 45 on the kit's models, netlist from "
                     "`jambit.core.netlist`."] + [text[b] for b in BENCHES if b in benches])


def _write_samples(path, title, command, notes, cell_lines, records, columns, where):
    """The record of a set of mismatch samples, with their statistics printed; where(record)
    names a sample's point in the list of failed runs."""
    errors = [r for r in records if r["error"]]
    tables = [("Cell", cell_lines), ("Statistics", statistics_lines(records, columns)),
              ("Samples", table_lines(records, columns, lead=("vdd", "seed")))]
    if errors:
        tables.append(("Runs that failed", [f"- seed {r['seed']} at {where(r)}: {r['error']}"
                                            for r in errors]))
    write_record(path, title, command, notes, tables)
    print("\n".join(statistics_lines(records, columns)))
    for r in errors:
        print(f"FAILED seed {r['seed']} at {where(r)}: {r['error']}")


def check(description, sizes, flavours, command, workers):
    """The equation figures beside ngspice at every study point, written to runs/."""
    table, found_slacks = sizing.evaluate(description, sizes, flavours)
    sizing.print_table(table, found_slacks)
    started = time.perf_counter()
    points = [(p.corner, p.vdd, p.temp) for p in sizing.study_points(description)]
    records = run_points(description, sizes, flavours, points, workers=workers)
    writes = {(p.corner, p.vdd, p.temp) for p in sizing.write_points(description)}
    for record in records:
        if (record["corner"], record["vdd"], record["temp"]) not in writes:
            record.pop("write1_ns", None)
            record.pop("write0_ns", None)
    rows = sizing.compare_records(table, records)
    record = ROOT / "runs" / f"{description.name}_study_check.md"
    sizing.write_check_record(description, sizes, flavours, rows, time.perf_counter() - started,
                              record, command)
    print(f"wrote {record.relative_to(ROOT)}")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jambit.study.verify")
    parser.add_argument("description")
    parser.add_argument("--sized", help="sized cell (default: the description's .sized.toml)")
    parser.add_argument("--points", help="'all' or corner:vdd:temp,...")
    parser.add_argument("--mismatch", type=int, metavar="SAMPLES",
                        help="mismatch samples at tt, 25 C, 1.62 and 1.98 V")
    parser.add_argument("--write-mismatch", type=int, metavar="SAMPLES",
                        help="mismatch samples of both writes at ss and fs, 1.62 V, -40 C")
    parser.add_argument("--check", action="store_true",
                        help="simulate the sized cell at every study point and write the "
                        "equations beside ngspice")
    parser.add_argument("--workers", type=int,
                        help=f"parallel runs (default 3, and {sizing.WORKERS} with --check)")
    args = parser.parse_args(argv)
    if not args.points and not args.mismatch and not args.write_mismatch and not args.check:
        parser.error("give --points, --mismatch, --write-mismatch or --check")

    description = descriptions.load(args.description)
    sized = Path(args.sized) if args.sized else sizing.sized_path(description)
    sizes, flavours = sizing.read_sized(sized, description)
    command = "python -m jambit.study.verify " + " ".join(argv if argv is not None else sys.argv[1:])
    workers = args.workers or 3
    failed = False

    if args.points:
        points = parse_points(args.points)
        started, cpu = time.perf_counter(), _children_cpu()
        records = run_points(description, sizes, flavours, points, workers=workers)
        wall, cpu = time.perf_counter() - started, _children_cpu() - cpu
        errors = [r for r in records if r["error"]]
        failed |= bool(errors)
        path = ROOT / "runs" / f"{description.name}_points.md"
        notes = [f"Cell `{sized.relative_to(ROOT) if sized.is_absolute() else sized}`, "
                 f"{len(points)} points, nominal devices, VPC at each point's own window centre. "
                 + _bench_text(description, BENCHES),
                 f"{len(points)} points took {wall:.0f} s of wall time and {cpu:.0f} s of ngspice "
                 f"CPU time with {workers} workers. Figures in the table are in mV, ns and nA, "
                 "and the last column is the wall time of the point in seconds."]
        tables = [("Cell", _sizes_lines(description, sizes, flavours)),
                  ("Figures", table_lines(records, POINT_COLUMNS))]
        if errors:
            tables.append(("Runs that failed", [f"- {r['corner']} {r['vdd']:g} V {r['temp']:g} C: "
                                                f"{r['error']}" for r in errors]))
        write_record(path, f"Corner points of {description.name}", command, notes, tables)
        print("\n".join(table_lines(records, POINT_COLUMNS)))
        for r in errors:
            print(f"FAILED {r['corner']} {r['vdd']:g} V {r['temp']:g} C: {r['error']}")
        print(f"{len(points)} points in {wall:.0f} s wall, {cpu:.0f} s CPU; wrote {path.relative_to(ROOT)}")

    if args.mismatch:
        seeds = list(range(1, args.mismatch + 1))
        started, cpu = time.perf_counter(), _children_cpu()
        records = []
        for vdd in MISMATCH_VDDS:
            benches = ("window", "hold") if vdd == HOLD_VDD else ("window",)
            records += run_mismatch(description, sizes, flavours, seeds, (vdd,),
                                    workers=workers, benches=benches)
        wall, cpu = time.perf_counter() - started, _children_cpu() - cpu
        errors = [r for r in records if r["error"]]
        failed |= bool(errors)
        path = ROOT / "runs" / f"{description.name}_mismatch.md"
        notes = [f"Cell `{sized.relative_to(ROOT) if sized.is_absolute() else sized}`, "
                 f"{len(seeds)} samples (seeds 1 to {len(seeds)}) on the kit's tt_mm section at "
                 f"25 C, each a fresh ngspice run, window at {' and '.join(f'{v:g}' for v in MISMATCH_VDDS)} V, "
                 f"hold at {HOLD_VDD:g} V. " + _bench_text(description, ("window", "hold")),
                 "Every device instance in a deck draws its own mismatch, and the draws follow "
                 "the netlist (`.options seed=N`), not the nodesets. Both window edges of a "
                 "sample therefore come from the same copy of the cell, the second edge from a "
                 "second run of the same netlist with the stored states swapped. The two "
                 "butterfly curves come from two further copies, so the stored-0 lobe pairs N2-P2 "
                 "of one copy with N1, P1 and N3 of the other. As every device draws on its own, "
                 "the pair is distributed as one cell. The trip points and static write levels "
                 "come from copies of their own.",
                 "Every sample is held at the nominal window centre of its supply ("
                 + ", ".join(f"{v:.1f} mV at {vdd:g} V" for vdd, v in
                             dict((r["vdd"], r["vpc_mv"]) for r in records if "vpc_mv" in r).items())
                 + "), which is the VPC that the column gets. The read margin is the sample's "
                 "nearer window edge to that VPC.",
                 f"{len(records)} samples took {wall:.0f} s of wall time and {cpu:.0f} s of "
                 f"ngspice CPU time with {workers} workers. The last column of the samples "
                 "table is the wall time of the sample in seconds."]
        _write_samples(path, f"Mismatch samples of {description.name}", command, notes,
                       _sizes_lines(description, sizes, flavours), records, MISMATCH_COLUMNS,
                       lambda r: f"{r['vdd']:g} V")
        print(f"{len(records)} samples in {wall:.0f} s wall, {cpu:.0f} s CPU; wrote {path.relative_to(ROOT)}")

    if args.write_mismatch:
        seeds = list(range(1, args.write_mismatch + 1))
        started, cpu = time.perf_counter(), _children_cpu()
        records = []
        for corner, vdd, temp in WRITE_MISMATCH_POINTS:
            group = run_mismatch(description, sizes, flavours, seeds, (vdd,), corner=corner,
                                 temp=temp, workers=workers, benches=("write",))
            for record in group:
                record["vdd"] = f"{corner} {vdd:g} V {temp:g} C"
            records += group
        wall, cpu = time.perf_counter() - started, _children_cpu() - cpu
        errors = [r for r in records if r["error"]]
        failed |= bool(errors)
        path = ROOT / "runs" / f"{description.name}_write_mismatch.md"
        notes = [f"Cell `{sized.relative_to(ROOT) if sized.is_absolute() else sized}`, "
                 f"{len(seeds)} samples (seeds 1 to {len(seeds)}) at each of "
                 + ", ".join(f"{c} {v:g} V {t:g} C" for c, v, t in WRITE_MISMATCH_POINTS)
                 + ", on the kit's <corner>_mm sections, each a fresh ngspice run. "
                 + _bench_text(description, ("write",)),
                 "A failed write is counted under 'open or failed' and left out of the mean.",
                 f"{len(records)} samples took {wall:.0f} s of wall time and {cpu:.0f} s of "
                 f"ngspice CPU time with {workers} workers."]
        _write_samples(path, f"Write mismatch samples of {description.name}", command, notes,
                       _sizes_lines(description, sizes, flavours), records, WRITE_MISMATCH_COLUMNS,
                       lambda r: r["vdd"])
        print(f"{len(records)} samples in {wall:.0f} s wall, {cpu:.0f} s CPU; wrote {path.relative_to(ROOT)}")

    if args.check:
        check(description, sizes, flavours, command, args.workers or sizing.WORKERS)

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
