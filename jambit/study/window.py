import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from jambit.core import netlist, ngspice
from jambit.core.ngspice import SimulationError

STEP_V = 0.001  # clamp sweep step
CONFIRM_V = 0.002  # past a swept edge, where the stored state must be gone in a hold
APPROACH_V = 0.030  # a hold starts this far inside the swept edge
RAMP_NS = 20.0  # from the start level to the checked level
HOLD_NS = 200.0  # checked level held this long after the ramp
RESOLVE_V = 0.0005  # bracket of a re-solved edge
OUTWARD_V = 0.004  # first outward step while bracketing a re-solved edge
WORKERS = 3


class WindowError(SimulationError):
    """A window edge that could not be decided."""


# DECK
# Copies r0 and r1 are swept as in jambit.study.verify.clamp_part: r0 holds a 0 under a rising
# clamp and r1 a 1 under the clamp mirrored about VDD/2. Copies h0 and h1 are for the holds
# only: their bitlines ramp from LS to LT in RAMP_NS and stay there. Their storage nodes are
# held by .ic through the transient's operating point, because nodesets alone let one land in
# its other state next to a fold (seen at 1.80 V and dV = 0 for a stored 1 30 mV inside V_lo).

def deck(cell):
    ramp = f"min(time / {RAMP_NS * 1e-9:.6g}, 1)"
    return "\n".join([
        netlist.subcircuit(cell).rstrip(),
        "vdd vdd 0 1.8",
        "vwl wl 0 1.8",
        "vsweep bl0 0 0",
        f"xr0 bl0 wl vdd 0 {cell.name}",
        "eflip bl1 vdd bl0 0 -1",
        f"xr1 bl1 wl vdd 0 {cell.name}",
        "vls0 ls0 0 0", "vlt0 lt0 0 0", "vls1 ls1 0 1.8", "vlt1 lt1 0 1.8",
        f"bh0 bh0 0 V = v(ls0) + (v(lt0) - v(ls0)) * {ramp}",
        f"bh1 bh1 0 V = v(ls1) + (v(lt1) - v(ls1)) * {ramp}",
        f"xh0 bh0 wl vdd 0 {cell.name}",
        f"xh1 bh1 wl vdd 0 {cell.name}",
        ".nodeset v(xr0.q)=0 v(xr0.qb)=1.8 v(xr1.q)=1.8 v(xr1.qb)=0",
        ".ic v(xh0.q)=0 v(xh0.qb)=1.8 v(xh1.q)=1.8 v(xh1.qb)=0",
    ])


def _level(value):
    return f"{value:.6f}"


def condition(vdd, dv):
    return [f"alter vdd dc={_level(vdd)}", f"alter vwl dc={_level(vdd - dv)}"]


SWEEP_COLUMNS = ("v-sweep", "v(bl0)", "v(bl1)", "v(xr0.qb)", "v(xr1.qb)")


def sweep_commands(vdd, dv, name):
    points = int(round(vdd / STEP_V))
    return condition(vdd, dv) + [f"dc vsweep 0 {_level(points * STEP_V)} {STEP_V:g}",
                                 f"wrdata {name} " + " ".join(SWEEP_COLUMNS[1:])]


HOLD_COLUMNS = ("time", "v(bh0)", "v(bh1)", "v(xh0.qb)", "v(xh1.qb)")


def hold_commands(vdd, dv, name, zero=None, one=None):
    """A transient that takes h0 (a stored 0) to zero = (start, level) and h1 (a stored 1) to
    one; a copy given None waits at its safe rail, 0 V for h0 and VDD for h1."""
    zero = zero or (0.0, 0.0)
    one = one or (vdd, vdd)
    stop = RAMP_NS + HOLD_NS
    return condition(vdd, dv) + [
        f"alter vls0 dc={_level(zero[0])}", f"alter vlt0 dc={_level(zero[1])}",
        f"alter vls1 dc={_level(one[0])}", f"alter vlt1 dc={_level(one[1])}",
        f"tran 0.1n {stop:g}n 0 1n",
        f"wrdata {name} " + " ".join(HOLD_COLUMNS[1:])]


# SWEPT EDGES

@dataclass(frozen=True)
class Swept:
    v_lo: float  # V, first clamp level at which the stored 1 is lost; None where it never is
    v_hi: float  # V, the same for the stored 0


def swept_edges(table, vdd):
    points = int(round(vdd / STEP_V)) + 1
    if len(table["v-sweep"]) != points:
        raise WindowError(f"clamp sweep has {len(table['v-sweep'])} points, not {points}")
    zero, one = table["v(xr0.qb)"], table["v(xr1.qb)"]
    if zero[0] < vdd / 2 or one[0] > vdd / 2:
        raise WindowError("clamp sweep did not start from a stored 0 and a stored 1")
    lost_zero = numpy.flatnonzero(zero < vdd / 2)
    lost_one = numpy.flatnonzero(one > vdd / 2)
    v_hi = float(table["v(bl0)"][lost_zero[0]]) if len(lost_zero) else None
    v_lo = float(table["v(bl1)"][lost_one[0]]) if len(lost_one) else None
    return Swept(None if v_lo is None else round(v_lo, 6), None if v_hi is None else round(v_hi, 6))


# HOLDS

def held(table, vdd, data):
    """Whether the hold copy of `data` kept it to the end; raises when it had not started in it."""
    qb = table[f"v(xh{data}.qb)"]
    if len(qb) < 3:
        raise WindowError(f"a hold of {len(qb)} points")
    kept = (lambda v: v > vdd / 2) if data == 0 else (lambda v: v < vdd / 2)
    if not kept(qb[0]):
        raise WindowError(f"the hold copy of a stored {data} did not start in it "
                          f"(QB {qb[0]:.3f} V at the start)")
    return bool(kept(qb[-1]))


class Holder:
    """Hold checks on one session: does a stored value survive a clamp level."""

    def __init__(self, session, vdd, dv):
        self.session, self.vdd, self.dv, self.count = session, vdd, dv, 0

    def __call__(self, data, start, level):
        name = f"hold.txt"
        self.count += 1
        pair = (start, level)
        commands = hold_commands(self.vdd, self.dv, name, pair if data == 0 else None,
                                 pair if data == 1 else None)
        table = self.session.send(commands, vectors={name: HOLD_COLUMNS}).vectors[name]
        try:
            return held(table, self.vdd, data)
        except WindowError as error:
            raise WindowError(f"{error}; hold from {start:.4f} to {level:.4f} V at {self.vdd:g} V, "
                              f"word line {self.vdd - self.dv:.3f} V") from None


# EDGE OF ONE STORED VALUE
# A swept edge is confirmed by a hold CONFIRM_V past it, which must lose the value. A hold that
# keeps it there shows that the sweep fell into the other state before the fold; the edge is then
# bracketed outwards and bisected with holds to RESOLVE_V, and the lowest losing level is taken.

@dataclass(frozen=True)
class Edge:
    level: float  # V
    never: bool = False  # kept up to the rail: the edge is recorded at the rail
    resolved: bool = False  # the sweep fell early and holds found the edge
    swept: float = None  # V, the sweep's edge where it gave one


def resolve(hold, data, vdd, swept):
    """The edge of a stored `data` from the swept edge (None: never lost in the sweep)."""
    outward = 1.0 if data == 0 else -1.0
    rail = vdd if data == 0 else 0.0
    if swept is None:
        # the sweep kept the value to the rail: a 0 at VDD is a normal read window, a 1 at 0 V
        # would be a write failure, and either is recorded at the rail
        return Edge(rail, never=True, swept=None)
    start = swept - outward * APPROACH_V
    checked = swept + outward * CONFIRM_V
    if (checked - rail) * outward > 0 or not hold(data, start, checked):
        return Edge(swept, swept=swept)

    kept, step = checked, OUTWARD_V
    while True:
        trial = kept + outward * step
        if (trial - rail) * outward >= 0:
            if hold(data, start, rail):
                return Edge(rail, never=True, resolved=True, swept=swept)
            lost = rail
            break
        if not hold(data, start, trial):
            lost = trial
            break
        kept, step = trial, 2 * step
    while abs(lost - kept) > RESOLVE_V:
        middle = (kept + lost) / 2
        if hold(data, start, middle):
            kept = middle
        else:
            lost = middle
    return Edge(round(lost, 6), resolved=True, swept=swept)


@dataclass(frozen=True)
class Window:
    low: Edge  # V_lo, where a stored 1 is lost
    high: Edge  # V_hi, where a stored 0 is lost; at VDD where it never is

    @property
    def v_lo(self):
        return self.low.level

    @property
    def v_hi(self):
        return self.high.level

    @property
    def centre(self):
        return (self.low.level + self.high.level) / 2

    @property
    def half(self):
        return (self.high.level - self.low.level) / 2


def window(session, vdd, dv, name="sweep.txt"):
    result = session.send(sweep_commands(vdd, dv, name), vectors={name: SWEEP_COLUMNS})
    swept = swept_edges(result.vectors[name], vdd)
    hold = Holder(session, vdd, dv)
    low = resolve(hold, 1, vdd, swept.v_lo)
    if low.never:
        raise WindowError(f"a stored 1 survives the clamp at 0 V with the word line at "
                          f"{vdd - dv:.3f} V: write 0 fails")
    return Window(low, resolve(hold, 0, vdd, swept.v_hi))


# GRID

@dataclass
class Group:
    corner: str
    temp: float
    pairs: tuple  # (vdd, dv) in the order run
    windows: dict = field(default_factory=dict)  # (vdd, dv) -> Window


def run_group(cell, group, folder):
    header = ngspice.header_text(group.corner, temp=group.temp)
    with ngspice.Session(f"window {group.corner} {group.temp:g} C", header, deck(cell),
                         folder) as session:
        for vdd, dv in group.pairs:
            group.windows[(vdd, dv)] = window(session, vdd, dv)
        session.close()
    return group


def run_groups(cell, groups, folder, workers=WORKERS):
    """{(corner, vdd, temp, dv): Window} of every group, one ngspice session per group."""
    folder = Path(folder)

    def one(group):
        return run_group(cell, group, folder / f"{group.corner}_{group.temp:g}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, groups))
    return {(g.corner, vdd, g.temp, dv): w for g in done for (vdd, dv), w in g.windows.items()}


def grid(cell, corners, vdds, temps, dvs, folder, workers=WORKERS):
    """Window at every corner, supply, temperature and dV."""
    pairs = tuple((vdd, dv) for vdd in vdds for dv in dvs)
    return run_groups(cell, [Group(c, t, pairs) for c in corners for t in temps], folder, workers)


def interpolated(windows, corner, vdd, temp, dv):
    """(V_lo, V_hi) at dV between grid values, linear in dV; raises outside the grid."""
    dvs = sorted(d for c, v, t, d in windows if (c, v, t) == (corner, vdd, temp))
    if not dvs or not dvs[0] - 1e-9 <= dv <= dvs[-1] + 1e-9:
        raise WindowError(f"dV {dv:.4f} V lies outside the grid at {corner} {vdd:g} V {temp:g} C")
    lows = [windows[(corner, vdd, temp, d)].v_lo for d in dvs]
    highs = [windows[(corner, vdd, temp, d)].v_hi for d in dvs]
    return float(numpy.interp(dv, dvs, lows)), float(numpy.interp(dv, dvs, highs))


def centre_slope(windows, corner, vdd, temp, dv):
    """d(centre)/d(dV) at dV from the neighbouring grid values (V/V)."""
    dvs = sorted(d for c, v, t, d in windows if (c, v, t) == (corner, vdd, temp))
    below = [d for d in dvs if d < dv - 1e-9]
    above = [d for d in dvs if d > dv + 1e-9]
    lower = below[-1] if below else dvs[0]
    upper = above[0] if above else dvs[-1]
    if math.isclose(lower, upper):
        raise WindowError("a slope needs two grid values")
    low, high = (windows[(corner, vdd, temp, d)].centre for d in (lower, upper))
    return (high - low) / (upper - lower)
