import argparse
import math
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from jambit.core import description as descriptions
from jambit.core import kit, ngspice
from jambit.study import devices, equations, sizing, tracking

ROOT = Path(__file__).resolve().parents[2]

TAPS = tracking.TAPS
STEP_LIMIT = tracking.STEP_LIMIT
UNIT_SPAN = 2  # unit counts searched, from the least that meets the step limit to this multiple
DESIGN_TIE_V = 0.1e-3  # ladders this close go to the next rule
CODE_TIE_V = 1e-9  # codes this close count as equal
CHOICE_TIE_V = 1e-3  # options this close go by the plan's order
LADDER_OHM = 50e3  # at 25 C
COPIES = 8  # replica or diode devices in parallel
WORKERS = 3
CHECK_TOLERANCE_V = 5e-3  # ngspice VPC against the equations
SLOPE_STEP_V = 1e-4  # for the small-signal resistance of a source end

OPTIONS = ("replica", "diode", "ratio")
VARIANTS = {
    "replica": ("replica-vss", "replica-vdd"),
    "diode": ("diode-both", "diode-top", "diode-bottom"),
    "ratio": ("ratio",),
}
LABELS = {
    "replica-vss": "replica inverter at the top, VSS at the bottom",
    "replica-vdd": "VDD at the top, replica inverter at the bottom",
    "diode-both": "diode pfet below VDD at the top, diode nfet above VSS at the bottom",
    "diode-top": "diode pfet below VDD at the top, VSS at the bottom",
    "diode-bottom": "VDD at the top, diode nfet above VSS at the bottom",
    "ratio": "VDD at the top, VSS at the bottom",
}

# UNIT RESISTOR
# The kit's continuous res_high_po model: a head of 345.8 Ohm um over (w_eff + 0.156 um), with
# no temperature coefficient, in series with a 325 Ohm/sq body of length l + 0.247 um.
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # um, the kit's width classes, narrowest first
LEAST_LENGTH = 0.5  # um, the least of the kit's layout generator
LENGTH_GRID = 0.01  # um
HEAD_OHM_UM = 345.8312
HEAD_EXTRA = 0.1558
BODY_OHM = 325.0
BODY_EXTRA = 0.247
TC1 = 0.514e-3  # 1/K, body only
TC2 = 1.22e-6  # 1/K^2
TNOM = 30.0


def width_class(w):
    return f"{w:.2f}".replace(".", "p")


@dataclass(frozen=True)
class Unit:
    w: float  # um
    l: float

    @property
    def model(self):
        return f"sky130_fd_pr__res_high_po_{width_class(self.w)}"

    def ohm(self, temp):
        effective = self.w - 0.001 - 0.0672 * max(0.69 - self.w, 0.0)
        head = HEAD_OHM_UM / (effective + HEAD_EXTRA)
        body = BODY_OHM * (self.l + BODY_EXTRA) / effective
        heat = numpy.asarray(temp, dtype=float) - TNOM
        return head + body * (1 + TC1 * heat + TC2 * heat ** 2)


def unit_for(ohm, temp=25.0):
    """Narrowest res_high_po unit of the wanted resistance at temp, on the length grid."""
    for w in WIDTHS:
        shortest = Unit(w, LEAST_LENGTH)
        if shortest.ohm(temp) > ohm:
            continue
        body_per_um = (Unit(w, LEAST_LENGTH + 1).ohm(temp) - shortest.ohm(temp))
        l = LEAST_LENGTH + (ohm - shortest.ohm(temp)) / body_per_um
        return Unit(w, round(round(l / LENGTH_GRID) * LENGTH_GRID, 4))
    raise ValueError(f"a res_high_po unit of {ohm:.0f} Ohm is below the widest class at "
                     f"{LEAST_LENGTH} um ({Unit(WIDTHS[-1], LEAST_LENGTH).ohm(temp):.0f} Ohm)")


# LADDER

@dataclass(frozen=True)
class Ladder:
    units: int  # identical units from the bottom end to the top end
    first: int  # units below the tap of code 0
    taps: int = TAPS

    @property
    def positions(self):
        return self.first + numpy.arange(self.taps)


def tap_levels(units, positions, bottom, top):
    """Tap voltages of a ladder of identical units, positions counted in units from the bottom.

    Returns an array of shape positions + the broadcast shape of bottom and top.
    """
    if isinstance(units, bool) or not isinstance(units, (int, numpy.integer)) or units < 1:
        raise ValueError(f"a ladder needs a whole number of units, got {units!r}")
    positions = numpy.asarray(positions)
    if positions.size == 0:
        raise ValueError("no tap positions")
    if not numpy.issubdtype(positions.dtype, numpy.integer):
        raise ValueError(f"tap positions must be whole units, got {positions.dtype}")
    if positions.min() < 0 or positions.max() > units:
        raise ValueError(f"tap positions {positions.min()} to {positions.max()} lie outside "
                         f"the {units} units of the ladder")
    bottom = numpy.asarray(bottom, dtype=float)
    top = numpy.asarray(top, dtype=float)
    extra = numpy.broadcast_shapes(bottom.shape, top.shape)
    ratio = (positions / units).reshape(positions.shape + (1,) * len(extra))
    return bottom + (top - bottom) * ratio


def choose_code(levels, centres):
    """Code with the least worst |level - centre| over the points, ties to the lower code.

    levels: (codes, points) in V, centres: (points,) in V. Returns the code, its worst
    residual and the index of the point where it falls.
    """
    levels = numpy.asarray(levels, dtype=float)
    centres = numpy.asarray(centres, dtype=float)
    if levels.ndim != 2 or centres.ndim != 1:
        raise ValueError(f"levels must be codes by points and centres one per point, got "
                         f"shapes {levels.shape} and {centres.shape}")
    if levels.shape[0] == 0 or centres.size == 0:
        raise ValueError("no codes or no points to choose from")
    if levels.shape[1] != centres.size:
        raise ValueError(f"{levels.shape[1]} levels per code for {centres.size} centres")
    if not numpy.all(numpy.isfinite(levels)) or not numpy.all(numpy.isfinite(centres)):
        raise ValueError("levels and centres must be finite (an open window has no centre)")
    residual = numpy.abs(levels - centres)
    worst = residual.max(axis=1)
    code = int(numpy.flatnonzero(worst <= worst.min() + CODE_TIE_V)[0])
    return code, float(worst[code]), int(numpy.argmax(residual[code]))


def best_ratio(bottom, top, centres):
    """Unquantised ratio f with the least worst |bottom + f (top - bottom) - centre|.

    The optimum of this minimax lies where a rising residual meets a falling one, so every
    pair of points is tried. Returns f, the worst residual there and its point.
    """
    bottom, top, centres = (numpy.asarray(a, dtype=float) for a in (bottom, top, centres))
    span = top - bottom
    offset = centres - bottom
    if span.size == 0:
        raise ValueError("no points")
    if not numpy.all(span > 0):
        raise ValueError("a ladder's top must lie above its bottom")
    ratios = (offset[:, None] + offset[None, :]) / (span[:, None] + span[None, :])
    ratios = ratios.ravel()
    worst = numpy.abs(span[None, :] * ratios[:, None] - offset[None, :]).max(axis=1)
    best = int(numpy.argmin(worst))
    point = int(numpy.argmax(numpy.abs(span * ratios[best] - offset)))
    return float(ratios[best]), float(worst[best]), point


def least_units(tops, bottoms, vdds):
    """Fewest units whose step stays within the limit at every point."""
    spans = numpy.concatenate([numpy.ravel(t - b) for t, b in zip(tops, bottoms)])
    limits = STEP_LIMIT * numpy.concatenate([numpy.ravel(v) for v in vdds])
    return max(int(math.ceil(float(numpy.max(spans / limits)) - 1e-9)), TAPS - 1)


def design_ladder(bottoms, tops, centres, units):
    """Unit count and first tap with the least worst residual over every corner's own code.

    bottoms, tops and centres are lists with one array per corner, over its points, and units
    the counts to try. Among ladders within DESIGN_TIE_V of the least worst residual, the fewest
    units win, because every unit is a res_high_po with two 2 um contact heads. Then comes the
    least sum of the corners' worst residuals (within DESIGN_TIE_V), then the codes nearest the
    middle, which leaves calibration room.
    """
    found = []
    for count in units:
        starts = numpy.arange(count - TAPS + 2)
        positions = starts[:, None] + numpy.arange(TAPS)
        overall = numpy.zeros(starts.size)
        total = numpy.zeros(starts.size)
        off_middle = numpy.zeros(starts.size)
        for bottom, top, centre in zip(bottoms, tops, centres):
            levels = bottom + (top - bottom) * (positions / count)[..., None]
            worst = numpy.abs(levels - centre).max(axis=-1)
            overall = numpy.maximum(overall, worst.min(axis=-1))
            total += worst.min(axis=-1)
            code = numpy.argmin(worst, axis=-1)
            off_middle = numpy.maximum(off_middle, numpy.abs(code - (TAPS - 1) / 2))
        found.append((overall, total, off_middle, numpy.full(starts.size, count), starts))
    overall, total, off_middle, counts, starts = (numpy.concatenate(a) for a in zip(*found))

    keep = overall <= overall.min() + DESIGN_TIE_V
    keep &= counts == counts[keep].min()
    keep &= total <= total[keep].min() + DESIGN_TIE_V
    index = numpy.flatnonzero(keep)
    index = int(index[numpy.argmin(off_middle[index])])
    return Ladder(int(counts[index]), int(starts[index]))


# SOURCE ENDS

@dataclass
class Ends:
    bottom: numpy.ndarray  # V
    top: numpy.ndarray
    supply: numpy.ndarray  # A from VDD, ladder and reference together
    bottom_ohm: numpy.ndarray  # small-signal resistance of each end
    top_ohm: numpy.ndarray
    shift: numpy.ndarray  # V, loaded replica against its open level, zero elsewhere


def _slope_ohm(current, v):
    """Resistance of a node whose net current out is current(v)."""
    step = SLOPE_STEP_V
    return 2 * step / (current(v + step) - current(v - step))


def ends(variant, pull_down, pull_up, vdd, ladder_ohm, copies):
    """Both ladder ends of one variant, solved by bisection over arrays of vdd and ladder_ohm.

    pull_down and pull_up are the cell's N2 and P2 (equations.Transistor), copies of which
    make the replica inverter or the diodes.
    """
    vdd = numpy.asarray(vdd, dtype=float)
    r = numpy.asarray(ladder_ohm, dtype=float)
    shape = numpy.broadcast_shapes(vdd.shape, r.shape)
    zeros = numpy.zeros(shape)

    def replica_out(v):  # out of the replica node into the devices
        return copies * (pull_down.flow(v, v, 0.0, 0.0) - pull_up.flow(v, vdd, v, vdd))

    def nfet_down(v):  # diode nfet, drain and gate at v
        return copies * pull_down.flow(v, v, 0.0, 0.0)

    def pfet_up(v):  # diode pfet, drain and gate at v
        return copies * pull_up.flow(v, vdd, v, vdd)

    if variant == "replica-vss":
        top = equations.bisect(lambda v: -replica_out(v) - v / r, 0.0, vdd, shape)
        open_level = equations.bisect(lambda v: -replica_out(v), 0.0, vdd, shape)
        return Ends(zeros, top, pfet_up(top), zeros, _slope_ohm(replica_out, top),
                    top - open_level)
    if variant == "replica-vdd":
        bottom = equations.bisect(lambda v: -replica_out(v) + (vdd - v) / r, 0.0, vdd, shape)
        open_level = equations.bisect(lambda v: -replica_out(v), 0.0, vdd, shape)
        return Ends(bottom, vdd + zeros, pfet_up(bottom) + (vdd - bottom) / r,
                    _slope_ohm(replica_out, bottom), zeros, bottom - open_level)
    if variant == "diode-top":
        top = equations.bisect(lambda v: pfet_up(v) - v / r, 0.0, vdd, shape)
        return Ends(zeros, top, top / r, zeros, _slope_ohm(lambda v: -pfet_up(v), top), zeros)
    if variant == "diode-bottom":
        bottom = equations.bisect(lambda v: (vdd - v) / r - nfet_down(v), 0.0, vdd, shape)
        return Ends(bottom, vdd + zeros, (vdd - bottom) / r, _slope_ohm(nfet_down, bottom),
                    zeros, zeros)
    if variant == "diode-both":
        bottom = equations.bisect(lambda v: pfet_up(v + nfet_down(v) * r) - nfet_down(v),
                                  0.0, vdd, shape)
        current = nfet_down(bottom)
        top = bottom + current * r
        return Ends(bottom, top, current, _slope_ohm(nfet_down, bottom),
                    _slope_ohm(lambda v: -pfet_up(v), top), zeros)
    if variant == "ratio":
        return Ends(zeros, vdd + zeros, vdd / r, zeros, zeros, zeros)
    raise ValueError(f"unknown VPC source {variant!r} (expected one of "
                     f"{', '.join(v for o in OPTIONS for v in VARIANTS[o])})")


# STUDY

@dataclass
class CornerFit:
    corner: str
    points: tuple  # (vdd, temp) pairs
    centre: numpy.ndarray  # V, per point
    code: int
    vpc: numpy.ndarray  # V, at the code
    residual: numpy.ndarray  # V, VPC minus centre
    worst: float  # V, largest |residual|
    worst_point: tuple  # (vdd, temp)
    ratio: float  # unquantised best ratio of the ladder span
    tracking: float  # V, worst residual at that ratio
    tracking_point: tuple
    in_range: bool  # unquantised ratio within the taps
    step: numpy.ndarray  # V, tap step per point
    current: numpy.ndarray  # A through the ladder
    supply: numpy.ndarray  # A from VDD
    shift: numpy.ndarray  # V, the replica's loaded output against its open level
    bottom: numpy.ndarray  # V, ladder ends
    top: numpy.ndarray
    source_ohm: numpy.ndarray  # at the chosen tap, ends included


@dataclass
class Variant:
    name: str
    option: str
    ladder: Ladder
    unit: Unit
    ladder_ohm: float  # target at 25 C
    copies: int
    corners: dict  # corner -> CornerFit

    @property
    def label(self):
        return LABELS[self.name]

    @property
    def worst(self):
        return max(fit.worst for fit in self.corners.values())

    @property
    def worst_at(self):
        fit = max(self.corners.values(), key=lambda f: f.worst)
        return (fit.corner, *fit.worst_point)

    @property
    def tracking(self):
        return max(fit.tracking for fit in self.corners.values())

    @property
    def step_within_limit(self):
        return all(numpy.all(f.step <= STEP_LIMIT * numpy.array([v for v, _ in f.points]) + 1e-12)
                   for f in self.corners.values())


@dataclass
class Result:
    options: dict  # option -> its best Variant, in the plan's order
    variants: dict  # option -> every Variant evaluated
    points: tuple  # (corner, vdd, temp)
    ladder_ohm: float
    copies: int


def _group(centres, corner_order):
    if not centres:
        raise ValueError("no window centres")
    grouped = {}
    for key, centre in centres.items():
        if not (isinstance(key, tuple) and len(key) == 3):
            raise ValueError(f"a point is (corner, vdd, temp), got {key!r}")
        corner, vdd, temp = key
        if corner not in descriptions.PROCESSES:
            raise ValueError(f"unknown process corner {corner!r}")
        if not math.isfinite(centre):
            raise ValueError(f"window centre at {corner} {vdd:g} V {temp:g} C is not finite")
        grouped.setdefault(corner, []).append((float(vdd), float(temp), float(centre)))
    order = [c for c in corner_order if c in grouped] + sorted(set(grouped) - set(corner_order))
    return {corner: sorted(grouped[corner]) for corner in order}


def _ends_by_corner(variant, replicas, grouped, resistance, copies):
    """Ends at every point, one vectorised solve per corner and temperature."""
    found = {}
    for corner, rows in grouped.items():
        parts = {name: numpy.zeros(len(rows)) for name in Ends.__dataclass_fields__}
        for temp in sorted({row[1] for row in rows}):
            index = [k for k, row in enumerate(rows) if row[1] == temp]
            vdd = numpy.array([rows[k][0] for k in index])
            solved = ends(variant, *replicas[(corner, temp)], vdd, resistance(temp), copies)
            for name in parts:
                parts[name][index] = numpy.broadcast_to(getattr(solved, name), vdd.shape)
        found[corner] = Ends(**parts)
    return found


def evaluate(variant, replicas, grouped, ladder_ohm, copies):
    """One variant over every point: ladder, unit resistor and each corner's code."""
    option = next(o for o in OPTIONS if variant in VARIANTS[o])
    centres = [numpy.array([row[2] for row in rows]) for rows in grouped.values()]
    vdds = [numpy.array([row[0] for row in rows]) for rows in grouped.values()]

    # first pass at the target resistance, for the unit count
    found = _ends_by_corner(variant, replicas, grouped, lambda temp: ladder_ohm, copies)
    bottoms = [found[c].bottom for c in grouped]
    tops = [found[c].top for c in grouped]
    least = least_units(tops, bottoms, vdds)
    ladder = design_ladder(bottoms, tops, centres, range(least, UNIT_SPAN * least + 1))

    # second pass with the unit resistor's own temperature coefficient
    unit = unit_for(ladder_ohm / ladder.units)
    found = _ends_by_corner(variant, replicas, grouped, lambda temp: ladder.units * unit.ohm(temp),
                            copies)
    bottoms = [found[c].bottom for c in grouped]
    tops = [found[c].top for c in grouped]
    ladder = design_ladder(bottoms, tops, centres, [ladder.units])

    corners = {}
    for (corner, rows), centre in zip(grouped.items(), centres):
        e = found[corner]
        points = tuple((vdd, temp) for vdd, temp, _ in rows)
        levels = tap_levels(ladder.units, ladder.positions, e.bottom, e.top)
        code, worst, index = choose_code(levels, centre)
        ratio, tracking, tracking_index = best_ratio(e.bottom, e.top, centre)
        position = ladder.first + code
        resistance = numpy.array([ladder.units * unit.ohm(temp) for _, temp in points])
        lower = resistance * position / ladder.units + e.bottom_ohm
        upper = resistance * (ladder.units - position) / ladder.units + e.top_ohm
        corners[corner] = CornerFit(
            corner=corner, points=points, centre=centre, code=code, vpc=levels[code],
            residual=levels[code] - centre, worst=worst, worst_point=points[index],
            ratio=ratio, tracking=tracking, tracking_point=points[tracking_index],
            in_range=ladder.first <= ratio * ladder.units <= ladder.first + TAPS - 1,
            step=(e.top - e.bottom) / ladder.units, current=(e.top - e.bottom) / resistance,
            supply=e.supply, shift=e.shift, bottom=e.bottom, top=e.top,
            source_ohm=lower * upper / (lower + upper))
    return Variant(variant, option, ladder, unit, float(ladder_ohm), int(copies), corners)


def replica_devices(description, sizes, flavours, points, models=devices.load_point):
    """The cell's N2 and P2 at each (corner, temp) of the points."""
    found = {}
    for corner, vdd, temp in points:
        if (corner, temp) not in found:
            c = equations.cell(description, sizes, models(corner, temp), flavours, vdd=vdd)
            found[(corner, temp)] = (c.n2, c.p2)
    return found


def study(description, sizes, flavours, centres, options=OPTIONS, ladder_ohm=LADDER_OHM,
          copies=COPIES, models=devices.load_point):
    """Every variant of each option against the window centres, one code per process corner.

    centres maps (corner, vdd, temp) to the window centre in V; models(corner, temp) gives the
    fitted device models of a point. Each option keeps its variant of least worst residual.
    """
    options = tuple(options)
    if not options or len(set(options)) < len(options) or any(o not in OPTIONS for o in options):
        raise ValueError(f"options must be distinct names from {', '.join(OPTIONS)}, "
                         f"got {options!r}")
    if not ladder_ohm > 0 or int(copies) != copies or copies < 1:
        raise ValueError("the ladder needs a positive resistance and the replica a whole "
                         "number of copies")
    grouped = _group(centres, description.corners.process)
    points = tuple((corner, vdd, temp) for corner, rows in grouped.items()
                   for vdd, temp, _ in rows)
    replicas = replica_devices(description, sizes, flavours, points, models)
    chosen, every = {}, {}
    for option in OPTIONS:
        if option not in options:
            continue
        found = [evaluate(v, replicas, grouped, ladder_ohm, copies) for v in VARIANTS[option]]
        every[option] = tuple(found)
        chosen[option] = min(found, key=lambda v: v.worst)
    return Result(chosen, every, points, float(ladder_ohm), int(copies))


def choose(result):
    """Option of least worst residual over every corner; within 1 mV the plan's order wins."""
    if not result.options:
        raise ValueError("no option was studied")
    least = min(v.worst for v in result.options.values())
    return next(option for option in OPTIONS if option in result.options
                and result.options[option].worst <= least + CHOICE_TIE_V)


# WINDOW CENTRES

def study_points(description):
    """Every corner and supply at both temperature extremes."""
    temps = (min(description.corners.temp), max(description.corners.temp))
    return [(corner, vdd, temp) for corner in description.corners.process
            for vdd in description.corners.vdd for temp in temps]


def window_centres(description, sizes, flavours, points, models=devices.load_point):
    """Centre of the static read window from jambit.study.equations at each point, in V."""
    centres = {}
    for corner, vdd, temp in points:
        c = equations.cell(description, sizes, models(corner, temp), flavours, vdd=vdd)
        centre = float(equations.read_window(c)[2])
        if not math.isfinite(centre):
            raise ValueError(f"the read window at {corner} {vdd:g} V {temp:g} C has an open "
                             f"edge, so it has no centre")
        centres[(corner, vdd, temp)] = centre
    return centres


def write_failures(description, sizes, flavours, points, models=devices.load_point):
    """Points where the equations leave Q under N3 short of the N2-P2 trip point in a write.

    The window's upper edge there is set by a write that barely happens rather than by a read
    disturb, so its centre says little about where VPC should sit.
    """
    found = []
    for corner, vdd, temp in points:
        c = equations.cell(description, sizes, models(corner, temp), flavours, vdd=vdd)
        trip = float(equations.trip_n2p2(c))
        if float(equations.write1_q(c)) <= trip or float(equations.write0_q(c)) >= trip:
            found.append((corner, vdd, temp))
    return found


# NGSPICE CHECK

def _device(name, model, drain, gate, source, body, w, l):
    return f"x{name} {drain} {gate} {source} {body} {model} w={w:g} l={l:g}"


def _diodes(prefix, model, size, node, rail, copies):
    return [_device(f"{prefix}{k}", model, node, node, rail, rail, *size)
            for k in range(copies)]


def check_job(description, sizes, flavours, variant, corner, vdd, temp):
    """One operating point: the source, the ladder of kit resistors and the chosen tap."""
    fit = variant.corners[corner]
    code = fit.code
    ladder, unit, copies = variant.ladder, variant.unit, variant.copies
    model_n = kit.model_for("nfet", flavours["N2"])
    model_p = kit.model_for("pfet", flavours["P2"])
    bottom, top = "n0", f"n{ladder.units}"
    lines = [f"vdd vdd 0 {vdd:g}"]

    # reference at each end
    name = variant.name
    if name == "replica-vss":
        lines += _diodes("rn", model_n, sizes["N2"], top, "0", copies)
        lines += _diodes("rp", model_p, sizes["P2"], top, "vdd", copies)
    elif name == "replica-vdd":
        lines += _diodes("rn", model_n, sizes["N2"], bottom, "0", copies)
        lines += _diodes("rp", model_p, sizes["P2"], bottom, "vdd", copies)
    if name in ("diode-both", "diode-bottom"):
        lines += _diodes("dn", model_n, sizes["N2"], bottom, "0", copies)
    if name in ("diode-both", "diode-top"):
        lines += _diodes("dp", model_p, sizes["P2"], top, "vdd", copies)
    if name in ("replica-vss", "diode-top", "ratio"):
        lines.append(f"vbottom {bottom} 0 0")
    if name in ("replica-vdd", "diode-bottom", "ratio"):
        lines.append(f"vtop vdd {top} 0")

    # ladder, with a zero source under the first unit for its current
    lines.append(f"vsense m0 {bottom} 0")
    for k in range(ladder.units):
        low = "m0" if k == 0 else f"n{k}"
        lines.append(f"xr{k} n{k + 1} {low} 0 {unit.model} l={unit.l:g}")

    tap = ladder.first + code
    commands = [
        "op",
        f"let vpc = v(n{tap})",
        f"let top_end = v({top})",
        f"let bottom_end = v({bottom})",
        "let ladder_current = i(vsense)",
        "let supply_current = -i(vdd)",
        "print vpc top_end bottom_end ladder_current supply_current",
    ]
    names = ("vpc", "top_end", "bottom_end", "ladder_current", "supply_current")
    return ngspice.Job(f"vpc {name} {corner} {vdd:g}V {temp:g}C", "\n".join(lines),
                       "\n".join(commands), names=names, corner=corner, temp=temp)


# OPTIONS AS A TESTER TRIMS THEM
# Every option is judged on drawn units under the production procedure's rule: each die, a
# device corner crossed with a resistor corner, takes its code at 1.80 V and 25 C and is then
# judged at every supply and temperature against the schematic cell's window in ngspice.

SOURCE_OPTIONS = ("replica", "diode", "ratio", "section")  # the plan's order
SOURCE_LABELS = {
    "replica": "1, replica of N2-P2 at the top",
    "diode": "2, diodes at both ends",
    "ratio": "3, ratio ladder (drawn today)",
    "section": "4, ratio ladder under a triode pfet section",
}
FIXED_SOURCE_OHM = LADDER_OHM  # options 1 and 2, as their equation study chose
SOURCE_SUFFIX = ".source.toml"
MOST_FINGERS = 400
SHORTEST_NFET_UM = 0.15


@dataclass
class SourceStudy:
    windows: dict  # (corner, vdd, temp) -> (V_lo, V_hi) in V
    evaluations: dict  # option -> tracking.Evaluation
    chosen: str
    singles: list  # tracking.Candidate per section element, on today's ladder
    seconds: list  # (label, Candidate or None)
    alone: dict  # corner -> Candidate of that corner's own best section
    taps: dict  # option -> (least units, finest units, ratios)
    check: tuple  # (largest difference in V, simulated)
    samples: list  # tracking.Sample
    today: dict  # the drawn ladder
    finer: object  # tracking.Evaluation of option 4 on the finest taps that hold every die
    share: float  # of the supply taken by the chosen section at tt, 1.80 V, 25 C
    minutes: float = 0.0


def today_ladder(description):
    """Units, strings, first tap and unit of the drawn ladder, from designs/<name>.trim.toml."""
    path = Path(description.source).with_name(Path(description.source).stem + ".trim.toml")
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no trim sizes")
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})")
    try:
        found = {key: data[key] for key in ("units", "first", "strings", "unit_w", "unit_l")}
    except KeyError as missing:
        raise ValueError(f"{path}: {missing.args[0]} missing")
    found["unit"] = Unit(float(found["unit_w"]), float(found["unit_l"]))
    return found


def unit_of_width(width, ohm):
    """The unit of a given width and resistance at 25 C, on the length grid."""
    shortest = Unit(width, LEAST_LENGTH)
    if shortest.ohm(25.0) > ohm:
        raise ValueError(f"a {width} um res_high_po unit of {ohm:.0f} Ohm is shorter than "
                         f"{LEAST_LENGTH} um")
    per_um = Unit(width, LEAST_LENGTH + 1).ohm(25.0) - shortest.ohm(25.0)
    length = LEAST_LENGTH + (ohm - shortest.ohm(25.0)) / per_um
    return Unit(width, round(round(length / LENGTH_GRID) * LENGTH_GRID, 4))


def section_elements(description):
    space = description.section
    if space is None:
        raise ValueError(f"{description.name}: the description has no [section] table")
    found = []
    for flavour in space.flavours:
        least = kit.MIN_LENGTH_UM.get(kit.model_for("pfet", flavour), 0.0)
        found += [tracking.section_element(flavour, space.finger_w, l)
                  for l in space.lengths if l >= least]
    return found


def second_elements(description, first):
    """A parallel pfet of every other flavour and length, and an nfet section at the bottom."""
    space = description.section
    found = [e for e in section_elements(description) if e != first]
    for flavour in ("standard", "low"):
        found += [tracking.nsection_element(flavour, space.finger_w, l)
                  for l in (SHORTEST_NFET_UM,) + space.lengths]
    return found


def with_taps(source, ladder_ohm, study_args, workers, finer=False):
    """The source on taps of the least units that meet the step limit (the finest step that
    still holds every die when finer), on a unit that keeps the ladder's resistance."""
    tables, ohms, windows, corners, vdds, temps = study_args
    _, least, finest, ratios = tracking.place_taps(source, tables, ohms, windows, corners, vdds,
                                                   temps)
    units = finest if finer else least
    unit = unit_of_width(source.unit.w, ladder_ohm * source.strings / units)
    ohms = tracking.unit_ohms(unit, temps, workers)
    # the ratios must come from the new ladder, units and unit together
    ladder = replace(source, unit=unit, units=units, first=0)
    placed, _, _, ratios = tracking.place_taps(ladder, tables, ohms, windows, corners, vdds, temps,
                                               units=units)
    return placed, ohms, (least, finest, ratios)


def source_study(description, sizes, flavours, workers=WORKERS, samples=tracking.MISMATCH_SAMPLES,
                 progress=print):
    started = time.perf_counter()
    corners = tuple(description.corners.process)
    vdds = tuple(description.corners.vdd)
    temps = tuple(sorted(set(description.corners.temp) | {tracking.TEST_TEMP}))
    today = today_ladder(description)

    progress("window edges of the schematic cell")
    windows = tracking.window_edges(description, sizes, flavours, corners, vdds, temps, workers)
    cell = tracking.cell_elements(description, sizes, flavours)
    sections = section_elements(description)
    progress("one-port tables")
    elements = list(cell.values()) + sections
    elements += [e for s in sections for e in second_elements(description, s) if e not in elements]
    tables = tracking.tabulate(list(dict.fromkeys(elements)), corners, temps, vdds, workers)
    today_ohms = tracking.unit_ohms(today["unit"], temps, workers)
    today_ohm = today["units"] * today_ohms[(None, 25.0)] / today["strings"]

    def args(ohms):
        return tables, ohms, windows, corners, vdds, temps

    evaluations, taps = {}, {}

    # option 3, the ladder as drawn
    ratio = tracking.Source("ratio", (), (), today["unit"], today["units"], today["strings"],
                            today["first"])
    evaluations["ratio"] = tracking.evaluate(ratio, *args(today_ohms))

    # options 1 and 2 at their equation study's ladder and copies
    one_string = tracking.Source("x", (), (), today["unit"],
                                 max(TAPS, round(FIXED_SOURCE_OHM / today_ohms[(None, 25.0)])),
                                 1, 0)
    for option, top, bottom in (("replica", ((cell["replica-top"], COPIES),), ()),
                                ("diode", ((cell["pdiode"], COPIES),), ((cell["ndiode"], COPIES),))):
        progress(f"option {option}")
        source = replace(one_string, option=option, top=top, bottom=bottom)
        placed, ohms, taps[option] = with_taps(source, FIXED_SOURCE_OHM, args(today_ohms), workers)
        evaluations[option] = tracking.evaluate(placed, *args(ohms))

    # option 4: each section on the drawn ladder, then a second element on the best
    progress("option 4 search")
    base = replace(ratio, option="section")
    counts = tracking.finger_counts(MOST_FINGERS)
    singles = [tracking.search_counts(base, "top", e, counts, *args(today_ohms)) for e in sections]
    singles = [c for c in singles if c is not None]
    if not singles:
        raise ValueError("no section keeps the ladder's ends inside the supply")
    best = min(singles, key=lambda c: c.worst)
    element, copies = best.source.top[0]
    seconds = []
    for other in second_elements(description, element):
        role = "top" if other.end == "top" else "bottom"
        found = None
        for scale in (0.75, 0.9, 1.0, 1.1, 1.25):
            start = replace(base, top=((element, max(1, round(copies * scale))),))
            candidate = tracking.search_counts(start, role, other, counts, *args(today_ohms))
            if candidate is not None and (found is None or candidate.worst < found.worst):
                found = candidate
        seconds.append((other, found))
    better = [c for _, c in seconds
              if c is not None and c.worst < best.worst - tracking.SECOND_GAIN_V]
    design = min(better, key=lambda c: c.worst) if better else best
    alone = {}
    for corner in corners:
        own = [tracking.search_counts(base, "top", e, counts, tables, today_ohms, windows,
                                      (corner,), vdds, temps) for e in sections]
        alone[corner] = min((c for c in own if c is not None), key=lambda c: c.worst)
    placed, ohms, taps["section"] = with_taps(design.source, today_ohm, args(today_ohms), workers)
    evaluations["section"] = tracking.evaluate(placed, *args(ohms))
    finer, finer_ohms, _ = with_taps(design.source, today_ohm, args(today_ohms), workers, True)
    finer = tracking.evaluate(finer, *args(finer_ohms))
    share = tracking.share(placed, tables, ohms)
    chosen = tracking.choose(evaluations, SOURCE_OPTIONS)

    progress("drawn ladder in ngspice")
    source = evaluations["section"].source
    check = tracking.check_ladder(source, tables, ohms, corners, vdds, temps, workers)
    progress("mismatch samples")
    drawn = tracking.mismatch(source, windows, vdds, temps, samples, workers)
    return SourceStudy(windows, evaluations, chosen, singles, seconds, alone, taps, check, drawn,
                       dict(today, ohm=today_ohm), finer, share,
                       (time.perf_counter() - started) / 60)


# RECORD OF THE SOURCE STUDY

def _mv(value):
    return f"{1e3 * value:.1f}"


def _signed(value):
    return f"{1e3 * value:+.1f}"


def _point(vdd, temp):
    return f"{vdd:.2f} V {temp:g} C"


def source_text(source):
    parts = []
    for element, copies in source.top + source.bottom:
        devices_ = ", ".join(f"{m.removeprefix('sky130_fd_pr__')} {w:g}/{l:g}"
                             for _, m, w, l in element.devices)
        parts.append(f"{element.kind} at the {element.end} ({devices_}) x {copies:g}")
    ends_ = "; ".join(parts) if parts else "VDD at the top, VSS at the bottom"
    return (f"{ends_}; {source.strings} x {source.units} units of {source.unit.w:g} x "
            f"{source.unit.l:g} um, code 0 at unit {source.first}")


def die_label(die):
    return f"{die.corner}, {tracking.passive_label(die.passives)}"


def option_rows(study):
    lines = ["| option | source | worst offset (mV) | at | unquantised (mV) | with half a step "
             "(mV) | tap step (mV) | ladder current (uA) |", "|---|---|---|---|---|---|---|---|"]
    for option in SOURCE_OPTIONS:
        e = study.evaluations[option]
        die = e.worst
        (vdd, temp), _ = die.worst
        steps = [s for d in e.dies for s in d.steps.values()]
        currents = [c for d in e.dies for c in d.currents.values()]
        lines.append(f"| {SOURCE_LABELS[option]} | {source_text(e.source)} | "
                     f"{_mv(e.worst_offset)} | {die_label(die)}, {_point(vdd, temp)} | "
                     f"{_mv(e.worst_unquantised)} | {_mv(e.bound)} | "
                     f"{_mv(min(steps))} to {_mv(max(steps))} | "
                     f"{1e6 * min(currents):.1f} to {1e6 * max(currents):.1f} |")
    return lines


def crossing_rows(study):
    heads = [f"option {SOURCE_LABELS[o].split(',')[0]} (mV)" for o in SOURCE_OPTIONS]
    lines = ["| corner | resistors | " + " | ".join(heads) + " | option 4 code |",
             "|---|---|" + "---|" * len(heads) + "---|"]
    dies = study.evaluations["section"].dies
    for index, die in enumerate(dies):
        cells = [_mv(abs(study.evaluations[o].dies[index].worst[1])) for o in SOURCE_OPTIONS]
        lines.append(f"| {die.corner} | {tracking.passive_label(die.passives)} | "
                     + " | ".join(cells) + f" | {die.code} |")
    return lines


def offset_rows(evaluation, vdds, temps):
    points = [(v, t) for t in temps for v in vdds]
    lines = ["| die | code | " + " | ".join(_point(v, t) for v, t in points) + " | worst (mV) |",
             "|---|---|" + "---|" * len(points) + "---|"]
    for die in evaluation.dies:
        lines.append(f"| {die_label(die)} | {die.code} | "
                     + " | ".join(_signed(die.offsets[p]) for p in points)
                     + f" | {_mv(abs(die.worst[1]))} |")
    return lines


def candidate_row(candidate, label=None):
    if candidate is None:
        return f"| {label} | - | - | - | no count keeps the ladder's ends inside the supply |"
    corner, passives, vdd, temp, _ = candidate.at
    counts = " + ".join(f"{c:g}" for _, c in candidate.source.top + candidate.source.bottom)
    return (f"| {label} | {counts} | {candidate.share:.3f} | {_mv(candidate.worst)} | "
            f"{corner}, {tracking.passive_label(passives)}, {_point(vdd, temp)} |")


def element_label(element):
    _, model, w, l = element.devices[0]
    return f"{element.kind} at the {element.end}, {model.removeprefix('sky130_fd_pr__')} {w:g}/{l:g}"


def write_source_record(path, command, description, sized, study, vdds, temps):
    s = study.evaluations["section"]
    chosen = study.evaluations[study.chosen]
    largest, _ = study.check
    least, finest, ratios = study.taps["section"]
    step_test = [d.steps[(1.80, tracking.TEST_TEMP)] for d in s.dies]
    worst_sample = max(study.samples, key=lambda x: abs(x.worst[1]))
    codes = sorted({x.code for x in study.samples})
    window_lines = ["| corner | supply (V) | temp (C) | V_lo (mV) | V_hi (mV) | centre (mV) |",
                    "|---|---|---|---|---|---|"]
    for (corner, vdd, temp), (low, high) in study.windows.items():
        window_lines.append(f"| {corner} | {vdd:.2f} | {temp:g} | {_mv(low)} | {_mv(high)} | "
                            f"{1e3 * (low + high) / 2:.1f} |")
    lines = [
        f"# VPC source of {description.name}", "",
        f"Written by `{command}` in {study.minutes:.1f} minutes. Schematic level: the window "
        f"edges of the cell `{sized}` come from the clamp sweeps of `jambit.study.verify` in ngspice at "
        f"every corner, supply and temperature. Every element at a ladder end (the section, the "
        f"replica inverter, the diodes) is tabulated in ngspice on the kit's models as its "
        f"current against its end's voltage in {1e3 * tracking.GRID_STEP_V:g} mV steps, and the "
        f"ladder is its drawn res_high_po unit, whose resistance ngspice gives at each resistor "
        f"corner and temperature. Identical units put each tap at its share of the unit count.",
        "",
        "Each die is a device corner crossed with typical, high or low resistors. It is trimmed "
        "as the tester trims it: at 1.80 V and 25 C the code of least offset from the window "
        "centre among the codes that leave 100 mV to each edge (`jambit.study.trim_rule.choose_code`). "
        "Its offset, VPC at that code minus the window centre, is then taken at every supply and "
        "temperature. The unquantised offset is the same with the die's VPC set exactly on its "
        "centre at the test condition. A die's position between two taps moves with extraction "
        "and mismatch, so the unquantised offset plus half the die's largest tap step bounds "
        "what any placement of the same taps can leave.", "",
        "## Choice", "",
        f"We choose option {SOURCE_LABELS[study.chosen]}. Its worst offset is "
        f"{_mv(chosen.worst_offset)} mV on these taps and at most {_mv(chosen.bound)} mV on any "
        f"placement of them, against 15 mV for the vpc_centring row, so the row is "
        f"{'met' if chosen.bound <= 15e-3 else 'missed'} at schematic level before extraction "
        f"and mismatch.", "",
        *option_rows(study), "",
        "## Every die", "",
        "Worst |offset| of each option over the nine points, per die.", "",
        *crossing_rows(study), "",
        "## Option 4 in detail", "",
        f"{source_text(s.source)}. Offsets in mV at the chosen code.", "",
        *offset_rows(s, vdds, temps), "",
        "### Section search", "",
        f"Each section is tried on the drawn ladder ({study.today['strings']} x "
        f"{study.today['units']} units, {study.today['ohm'] / 1e3:.2f} kOhm at 25 C) with "
        f"{tracking.finger_counts(MOST_FINGERS)[0]} to {MOST_FINGERS} fingers, and each die on "
        f"its unquantised ratio. The share is the section's part of the supply at tt, 1.80 V, "
        f"25 C with typical resistors.", "",
        "| section | fingers | share | worst unquantised (mV) | at |", "|---|---|---|---|---|",
        *[candidate_row(c, element_label(c.source.top[0][0])) for c in study.singles], "",
        f"A second element is added to the best section, with its count and the section's "
        f"re-searched. It is kept only where it lowers the worst offset by more than "
        f"{1e3 * tracking.SECOND_GAIN_V:g} mV.", "",
        "| second element | fingers | share | worst unquantised (mV) | at |",
        "|---|---|---|---|---|",
        *[candidate_row(c, element_label(e)) for e, c in study.seconds], "",
        "Each corner's own best section, judged on that corner's dies alone, shows how much of "
        "the residual comes from the corners' shapes disagreeing with one another.", "",
        "| corner | section | fingers | share | worst unquantised (mV) | at |",
        "|---|---|---|---|---|---|",
        *[f"| {corner} " + candidate_row(c, element_label(c.source.top[0][0]))
          for corner, c in study.alone.items()], "",
        "### Taps", "",
        f"The dies' unquantised ratios at the test condition span "
        f"{min(ratios):.4f} to {max(ratios):.4f} of the ladder, and the taps are centred on "
        f"them with {tracking.SPARE_CODES} code free at each end for extraction and mismatch. "
        f"They take the least units per string that meet the 0.5 % step limit, {least}, so code "
        f"0 is at unit {s.source.first} and the step at the test condition is "
        f"{_mv(min(step_test))} to {_mv(max(step_test))} mV. The unit's length keeps the ladder "
        f"at {study.today['ohm'] / 1e3:.2f} kOhm. The finest step that still holds every die "
        f"takes {finest} units (code 0 at unit {study.finer.source.first}). It leaves "
        f"{_mv(study.finer.worst_offset)} mV on its taps and at most "
        f"{_mv(study.finer.bound)} mV, against {_mv(s.worst_offset)} and {_mv(s.bound)} mV here, "
        f"but every unit adds its heads' capacitance to the ladder that the precharge must "
        f"settle, so the sizing of the trim neighbour weighs the two.", "",
        "### Drawn ladder in ngspice", "",
        f"The chosen source was simulated with every unit and finger as a kit instance, the "
        f"strings joined at the taps, for every die at every point. Its 16 taps differ from the "
        f"table solve by at most {1e3 * largest:.2f} mV, against a tolerance of "
        f"{1e3 * tracking.CHECK_TOLERANCE_V:g} mV.", "",
        "### Mismatch at tt", "",
        f"{len(study.samples)} samples (seeds 1 to {len(study.samples)}) of the drawn ladder and "
        f"section on the kit's tt_mm section, each trimmed at the test condition against the "
        f"nominal tt window. The codes were {', '.join(map(str, codes))}. The worst offset was "
        f"{_mv(abs(worst_sample.worst[1]))} mV (sample {worst_sample.seed}, "
        f"{_point(*worst_sample.worst[0])}), against "
        f"{_mv(max(abs(d.worst[1]) for d in s.dies if d.corner == 'tt' and d.passives is None))}"
        f" mV for the nominal tt die.", "",
        "## Window of the schematic cell", "",
        *window_lines, ""]
    path = Path(path)
    path.write_text("\n".join(lines))
    return path


def record_path(description):
    return ROOT / "runs" / f"{Path(description.source).stem}_vpc_source.md"


def source_path(description):
    source = Path(description.source)
    return source.with_name(source.stem + SOURCE_SUFFIX)


def write_source_file(path, command, study):
    s = study.evaluations["section"]
    element, copies = s.source.top[0]
    _, model, w, l = element.devices[0]
    flavour = next(f for (kind, f), m in kit.FLAVOURS.items() if kind == "pfet" and m == model)
    lines = [f"# Generated by `{command}`; rerun it rather than editing this file.",
             f'flavour = "{flavour}"', f"finger_w = {w:g}  # um", f"l = {l:g}  # um",
             f"fingers = {copies:g}  # on the ladder below",
             f"share = {study.share:.4f}  # of the supply at tt, 1.80 V, 25 C, typical R",
             f"units = {s.source.units}  # per string", f"first = {s.source.first}",
             f"spacing = {s.source.spacing}", f"strings = {s.source.strings}",
             f"finest_units = {study.finer.source.units}  # the finest step that holds every die",
             f"finest_first = {study.finer.source.first}",
             f"unit_w = {s.source.unit.w:g}  # um", f"unit_l = {s.source.unit.l:g}",
             "", "[codes]  # each device corner with typical resistors, as the tester trims it"]
    lines += [f"{d.corner} = {d.code}" for d in s.dies if d.passives is None]
    lines += ["", "# worst unquantised |VPC - centre| plus half a tap step over the resistor corners,",
              "# per point: what the source leaves on any placement of its taps",
              "[offset_mv]"]
    worst = {}
    for d in s.dies:
        for (vdd, temp), value in d.unquantised.items():
            key = f"{d.corner} {vdd:.2f} {temp:g}"
            worst[key] = max(worst.get(key, 0.0), abs(value) + d.steps[(vdd, temp)] / 2)
    lines += [f'"{key}" = {1e3 * value:.2f}' for key, value in worst.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m jambit.study.vpc",
        description="Study the VPC sources as a tester trims them and write "
                    "runs/<design>_vpc_source.md and designs/<design>.source.toml.")
    parser.add_argument("description")
    parser.add_argument("--sized", help="sized cell (default designs/<design>.sized.toml)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    command = "python -m jambit.study.vpc " + " ".join(argv if argv is not None else sys.argv[1:])

    description = descriptions.load(args.description)
    sized = Path(args.sized) if args.sized else sizing.sized_path(description)
    sizes, flavours = sizing.read_sized(sized, description)
    study = source_study(description, sizes, flavours, workers=args.workers)
    vdds = tuple(description.corners.vdd)
    temps = tuple(sorted(set(description.corners.temp) | {tracking.TEST_TEMP}))
    for option in SOURCE_OPTIONS:
        e = study.evaluations[option]
        print(f"option {SOURCE_LABELS[option]}: worst offset {_mv(e.worst_offset)} mV, "
              f"unquantised {_mv(e.worst_unquantised)} mV, with half a step {_mv(e.bound)} mV")
    print(f"chosen: {study.chosen}")
    shown = sized.relative_to(ROOT) if sized.is_absolute() else sized
    record = write_source_record(record_path(description), command,
                                 description, shown, study, vdds, temps)
    path = write_source_file(source_path(description), command, study)
    print(f"wrote {record.relative_to(ROOT)} and {path}")
    largest = study.check[0]
    if largest > tracking.CHECK_TOLERANCE_V:
        raise SystemExit(f"the drawn ladder's taps differ from the table solve by "
                         f"{1e3 * largest:.2f} mV, more than {1e3 * tracking.CHECK_TOLERANCE_V:g} mV")


if __name__ == "__main__":
    main()
