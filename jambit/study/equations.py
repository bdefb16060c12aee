"""Current balances of the 5T cell on the fitted device model.

Every function takes numpy arrays, so that many candidate sizings are solved at once: a
device's w and l may be arrays of shape (candidates, 1) and the node voltages then run along
the last axis.
"""

import dataclasses
import functools
from dataclasses import dataclass

import numpy

from jambit.core import kit
from jambit.study import devices

BISECTIONS = 22  # halves the bracket to below 1 uV
DRIVER_BISECTIONS = 9  # BL behind the driver, to 4 mV, which moves the driver current 4 uA
WRITE_BISECTIONS = 16  # static write level of Q, to 30 uV
TRANSIT_BISECTIONS = 12  # Q along a write, to 0.5 mV
Q_STEPS = 60  # Q grid of the read-window curve, 30 mV at 1.8 V
OUT = 100.0  # V, far outside the rails


@dataclass(frozen=True)
class Transistor:
    type: str  # nfet or pfet
    model: devices.DeviceModel
    w: object  # um, float or array
    l: object
    shift: object = 0.0  # threshold shift in V, positive weakens either type

    @functools.cached_property
    def _stencil(self):
        return self.model.stencil(self.w, self.l)

    def magnitude(self, vgs, vds, vsb):
        return self.model.current(vgs - self.shift, numpy.maximum(vds, 0.0),
                                  numpy.maximum(vsb, 0.0), self.w, self.l, self._stencil)

    def flow(self, gate, a, b, body):
        """Current from terminal a to terminal b through the channel, signed."""
        high = numpy.maximum(a, b)
        low = numpy.minimum(a, b)
        sign = numpy.where(a >= b, 1.0, -1.0)
        if self.type == "nfet":
            return sign * self.magnitude(gate - low, high - low, low - body)
        return sign * self.magnitude(high - gate, high - low, body - high)


@dataclass(frozen=True)
class Cell:
    n1: Transistor
    p1: Transistor
    n2: Transistor
    p2: Transistor
    n3: Transistor
    vdd: float
    driver_ohm: float = 0.0  # write driver between the forced level and BL


def cell(description, sizes, models=None, flavours=None, vdd=None, driver_ohm=None):
    """Cell of fitted transistors; sizes maps device name to (w, l), floats or arrays.

    flavours maps device name to flavour (the description's first where left out); vdd and
    driver_ohm replace the description's targets.
    """
    models = models or devices.load()
    flavours = flavours or {}
    parts = {}
    for spec in description.devices:
        flavour = flavours.get(spec.name, spec.flavour)
        if flavour not in spec.flavours:
            raise ValueError(f"{spec.name}: flavour {flavour!r} is not one of "
                             f"{', '.join(spec.flavours)}")
        model = kit.model_for(spec.type, flavour)
        if model not in models:
            raise KeyError(f"no fitted model for {model}")
        w, l = sizes[spec.name]
        parts[spec.name.lower()] = Transistor(spec.type, models[model], w, l)
    vdd = description.targets.vdd if vdd is None else float(vdd)
    driver_ohm = description.targets.driver_ohm if driver_ohm is None else float(driver_ohm)
    return Cell(vdd=vdd, driver_ohm=driver_ohm, **parts)


def bisect(function, low, high, shape, iterations=BISECTIONS):
    """Root of a function that falls from low to high, for every element at once."""
    low = numpy.broadcast_to(numpy.asarray(low, dtype=float), shape).copy()
    high = numpy.broadcast_to(numpy.asarray(high, dtype=float), shape).copy()
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = function(middle) > 0
        low = numpy.where(above, middle, low)
        high = numpy.where(above, high, middle)
    return 0.5 * (low + high)


DEVICES = ("n1", "p1", "n2", "p2", "n3")


def _shape(c, *extra):
    shapes = []
    for name in DEVICES:
        t = getattr(c, name)
        shapes += [numpy.shape(t.w), numpy.shape(t.l), numpy.shape(t.shift)]
    return numpy.broadcast_shapes(*shapes, *extra)


# TRIP POINTS

def trip_point(pull_down, pull_up, vdd):
    """Input tied to output: the level where pull-up and pull-down currents balance."""
    shape = numpy.broadcast_shapes(*(numpy.shape(getattr(t, key)) for t in (pull_down, pull_up)
                                     for key in ("w", "l", "shift")))

    def surplus(v):
        return pull_up.flow(v, vdd, v, vdd) - pull_down.flow(v, v, 0.0, 0.0)

    return bisect(surplus, 0.0, vdd, shape)


def trip_n1p1(c):
    return trip_point(c.n1, c.p1, c.vdd)


def trip_n2p2(c):
    return trip_point(c.n2, c.p2, c.vdd)


def qb_of_q(c, q):
    """Output of the N2-P2 inverter for an input Q."""
    def surplus(qb):
        return c.p2.flow(q, c.vdd, qb, c.vdd) - c.n2.flow(q, qb, 0.0, 0.0)

    return bisect(surplus, 0.0, c.vdd, numpy.broadcast_shapes(_shape(c), numpy.shape(q)))


# WRITE

def _driven_bitline(c, q, level):
    """BL behind the write driver, with N3 carrying the driver's whole current to Q."""
    r = c.driver_ohm
    shape = numpy.broadcast_shapes(_shape(c), numpy.shape(q))
    if r <= 0:
        return numpy.broadcast_to(numpy.asarray(level, dtype=float), shape)
    if level > 0:
        def surplus(bl):
            return (level - bl) / r - c.n3.flow(c.vdd, bl, q, 0.0)

        return bisect(surplus, q, level, shape, DRIVER_BISECTIONS)

    def surplus(bl):
        return c.n3.flow(c.vdd, q, bl, 0.0) - bl / r

    return bisect(surplus, 0.0, q, shape, DRIVER_BISECTIONS)


def into_q_writing_1(c, q, qb):
    """Net current into Q with BL driven to VDD and WL at VDD."""
    vdd = c.vdd
    bl = _driven_bitline(c, q, vdd)
    return c.n3.flow(vdd, bl, q, 0.0) + c.p1.flow(qb, vdd, q, vdd) - c.n1.flow(qb, q, 0.0, 0.0)


def out_of_q_writing_0(c, q, qb):
    """Net current out of Q with BL driven to VSS and WL at VDD."""
    bl = _driven_bitline(c, q, 0.0)
    return c.n3.flow(c.vdd, q, bl, 0.0) + c.n1.flow(qb, q, 0.0, 0.0) - c.p1.flow(qb, c.vdd, q, c.vdd)


def write1_q(c, qb=None, iterations=WRITE_BISECTIONS):
    """Q under N3 with BL driven to VDD and WL at VDD; QB still holds VDD unless given."""
    qb = c.vdd if qb is None else qb
    return bisect(lambda q: into_q_writing_1(c, q, qb), 0.0, c.vdd,
                  _shape(c, numpy.shape(qb)), iterations)


def write0_q(c, qb=0.0, iterations=WRITE_BISECTIONS):
    """Q under N3 with BL driven to VSS and WL at VDD; QB still holds VSS unless given."""
    return bisect(lambda q: -out_of_q_writing_0(c, q, qb), 0.0, c.vdd,
                  _shape(c, numpy.shape(qb)), iterations)


# WRITE TIME
# Gate capacitance only, as in the schematic netlist, which carries no junction areas.
COX_FF_PER_UM2 = 8.3  # 4.15 nm gate oxide of the kit's 1.8 V devices
OVERLAP_FF_PER_UM = {"nfet": 0.24, "pfet": 0.05}  # cgdo of the kit's models
STEPS = 12  # midpoint rule over each node's swing


def gate_ff(t):
    return COX_FF_PER_UM2 * t.w * t.l + 2 * OVERLAP_FF_PER_UM[t.type] * t.w


def drain_ff(t):
    return OVERLAP_FF_PER_UM[t.type] * t.w


def node_q_ff(c):
    return gate_ff(c.n2) + gate_ff(c.p2) + drain_ff(c.n1) + drain_ff(c.p1) + drain_ff(c.n3)


def node_qb_ff(c):
    return gate_ff(c.n1) + gate_ff(c.p1) + drain_ff(c.n2) + drain_ff(c.p2)


def channel_ff(t):
    """Share of the gate capacitance that a device on at zero V_DS couples to its drain."""
    return 0.5 * COX_FF_PER_UM2 * t.w * t.l


def kicked(c, on, swing, level):
    """QB after Q's first swing, coupled through the half channel of the QB device still on.

    Returns QB's start, pushed past its rail, and its capacitance with the coupling added.
    """
    coupling = channel_ff(on)
    total = node_qb_ff(c) + coupling
    return level + swing * coupling / total, total


def slew_ns(cap_ff, start, stop, current):
    """Time for a node to move from start to stop; current(v) is the net current towards stop.

    A node whose net current vanishes or reverses on the way never arrives (inf). Candidate
    arrays end in an axis of length 1, along which the node voltages are laid.
    """
    shape = numpy.broadcast_shapes(numpy.shape(cap_ff), numpy.shape(start), numpy.shape(stop))
    fractions = (numpy.arange(STEPS) + 0.5) / STEPS
    start = numpy.asarray(start, dtype=float)
    stop = numpy.asarray(stop, dtype=float)
    v = start + (stop - start) * fractions
    i = current(v)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        step = numpy.where(i > 0, numpy.abs(stop - start) / STEPS / i, numpy.inf)
    total = 1e-15 * numpy.asarray(cap_ff, dtype=float) * step
    return 1e9 * total.sum(axis=-1, keepdims=True).reshape(shape)


def write1_ns(c):
    """Word line on until QB falls past the N1-P1 trip point, after which the 1 holds.

    Q first rises to the N2-P2 trip point with QB still at VDD, and the rise kicks QB above
    VDD through P2, which is on. QB then falls through N2, and Q follows it at its static
    level, because N3 moves Q much faster than N2 moves QB.
    """
    vdd = c.vdd
    trip1, trip2 = trip_n1p1(c), trip_n2p2(c)

    def into_q(q):
        return into_q_writing_1(c, q, vdd)

    def out_of_qb(qb):
        q = write1_q(c, qb, TRANSIT_BISECTIONS)
        return c.n2.flow(q, qb, 0.0, 0.0) - c.p2.flow(q, vdd, qb, vdd)

    start, cap = kicked(c, c.p2, trip2, vdd)
    return slew_ns(node_q_ff(c), 0.0, trip2, into_q) + slew_ns(cap, start, trip1, out_of_qb)


def write0_ns(c):
    """Word line on until QB rises past the N1-P1 trip point, after which the 0 holds.

    Q first falls to the N2-P2 trip point with QB still at VSS, which kicks QB below VSS
    through N2. QB then rises through P2, and Q follows it at its static level.
    """
    vdd = c.vdd
    trip1, trip2 = trip_n1p1(c), trip_n2p2(c)

    def out_of_q(q):
        return out_of_q_writing_0(c, q, 0.0)

    def into_qb(qb):
        q = write0_q(c, qb, TRANSIT_BISECTIONS)
        return c.p2.flow(q, vdd, qb, vdd) - c.n2.flow(q, qb, 0.0, 0.0)

    start, cap = kicked(c, c.n2, trip2 - vdd, 0.0)
    return slew_ns(node_q_ff(c), vdd, trip2, out_of_q) + slew_ns(cap, start, trip1, into_qb)


# READ WINDOW

def clamp_curve(c, q):
    """Bitline clamp level V that holds the whole cell in DC balance at each Q.

    QB follows Q through the N2-P2 inverter, and N3 must supply what N1 and P1 leave over.
    Where even a clamp at a rail cannot balance Q, V is -inf or +inf.
    """
    vdd = c.vdd
    qb = qb_of_q(c, q)
    needed = c.n1.flow(qb, q, 0.0, 0.0) - c.p1.flow(qb, vdd, q, vdd)

    def shortfall(v):
        return needed - c.n3.flow(vdd, v, q, 0.0)

    shape = numpy.broadcast_shapes(numpy.shape(q), numpy.shape(needed))
    v = bisect(shortfall, 0.0, vdd, shape)
    v = numpy.where(shortfall(numpy.zeros(shape)) < 0, -numpy.inf, v)
    v = numpy.where(shortfall(numpy.full(shape, vdd)) > 0, numpy.inf, v)
    return v, qb


def clamp_at_qb(c, qb):
    """Bitline clamp level V that holds the whole cell in DC balance at each QB, Q on the
    N2-P2 curve below it (see clamp_curve)."""
    vdd = c.vdd
    shape = _shape(c, numpy.shape(qb))
    q = bisect(lambda q: _into_qb(c, q, qb), 0.0, vdd, shape)
    needed = c.n1.flow(qb, q, 0.0, 0.0) - c.p1.flow(qb, vdd, q, vdd)
    return bisect(lambda v: needed - c.n3.flow(vdd, v, q, 0.0), 0.0, vdd, shape)


def _refine_fold(c, q_grid, index, step, sign):
    """Q and V at an extremum of V(Q), sharpened on a finer grid around the coarse one."""
    centre = numpy.take_along_axis(q_grid, index, axis=-1)
    fine = centre + step * numpy.linspace(-1.0, 1.0, 21)
    fine = numpy.clip(fine, 0.0, c.vdd)
    values, _ = clamp_curve(c, fine)
    best = numpy.argmax(sign * values, axis=-1, keepdims=True)
    return (numpy.take_along_axis(fine, best, axis=-1),
            numpy.take_along_axis(values, best, axis=-1))


def window_folds(c):
    """Q and V at the V_lo fold and at the V_hi fold of the read window, in V (see read_window)."""
    shape = _shape(c)
    q = numpy.linspace(0.0, c.vdd, Q_STEPS + 1)
    q_grid = numpy.broadcast_to(q, numpy.broadcast_shapes(shape, q.shape))
    v, _ = clamp_curve(c, q_grid)
    step = q[1] - q[0]

    # Stand-ins that keep rising with Q, so that a stretch no clamp can hold is walked
    # through rather than taken for a fold.
    walk = numpy.where(v == numpy.inf, OUT + q_grid, numpy.where(v == -numpy.inf, -OUT + q_grid, v))
    falling = numpy.diff(walk, axis=-1) <= 0
    last = q.size - 1

    index_hi = numpy.argmax(falling, axis=-1, keepdims=True)
    found_hi = falling.any(axis=-1, keepdims=True)
    found_hi &= numpy.take_along_axis(walk, index_hi, axis=-1) < OUT / 2

    index_lo = last - numpy.argmax(falling[..., ::-1], axis=-1, keepdims=True)
    found_lo = falling.any(axis=-1, keepdims=True)
    found_lo &= numpy.take_along_axis(walk, index_lo, axis=-1) > -OUT / 2

    q_hi, v_hi = _refine_fold(c, q_grid, index_hi, step, 1.0)
    q_lo, v_lo = _refine_fold(c, q_grid, index_lo, step, -1.0)
    v_hi = numpy.where(found_hi, v_hi, numpy.inf).reshape(shape)
    v_lo = numpy.where(found_lo, v_lo, -numpy.inf).reshape(shape)
    return q_lo.reshape(shape), v_lo, q_hi.reshape(shape), v_hi


def read_window(c):
    """V_lo, V_hi, centre and half-width of the static read window, in V.

    V_hi is the first local maximum of V(Q) met from Q = 0 (the fold where a stored 0 stops
    existing), V_lo the first local minimum met from Q = VDD. If no fold lies between the
    rails, the edge is +inf or -inf: BL at VDD cannot flip a stored 0 (write 1 fails), or BL at
    VSS cannot flip a stored 1 (write 0 fails).
    """
    _, v_lo, _, v_hi = window_folds(c)
    # both edges open gives nan for the centre, which is what it is
    with numpy.errstate(invalid="ignore"):
        return v_lo, v_hi, 0.5 * (v_hi + v_lo), 0.5 * (v_hi - v_lo)


# FIGURES

def figures(c):
    """Every figure of the first sizing, in mV or ns; arrays when the cell holds arrays."""
    trip1 = trip_n1p1(c)
    trip2 = trip_n2p2(c)
    q1 = write1_q(c)
    q0 = write0_q(c)
    v_lo, v_hi, centre, half = read_window(c)
    return {
        "trip_n1p1_mv": 1e3 * trip1,
        "trip_n2p2_mv": 1e3 * trip2,
        "write1_q_mv": 1e3 * q1,
        "write1_overdrive_mv": 1e3 * (q1 - trip2),
        "write0_q_mv": 1e3 * q0,
        "write0_margin_mv": 1e3 * (trip2 - q0),
        "v_lo_mv": 1e3 * v_lo,
        "v_hi_mv": 1e3 * v_hi,
        "window_centre_mv": 1e3 * centre,
        "half_window_mv": 1e3 * half,
        "write1_ns": write1_ns(c),
        "write0_ns": write0_ns(c),
    }


# HOLD
# The butterfly is parametrised by the offset Q - QB, the diagonal on which a square in a
# lobe has its corners. At one offset each curve is a single balance in Q, and the square
# between the curves has the side of their difference in Q.
HOLD_OFFSETS = 40  # across -VDD to VDD, 90 mV at 1.8 V
HOLD_BISECTIONS = 16  # Q to 30 uV
LEAK_BISECTIONS = 40  # node levels to 2 pV, so that an on device's share stays below 1 fA


def _into_q_holding(c, q, qb, bl):
    """Net current into Q with the word line off and BL at bl."""
    return c.p1.flow(qb, c.vdd, q, c.vdd) + c.n3.flow(0.0, bl, q, 0.0) - c.n1.flow(qb, q, 0.0, 0.0)


def _into_qb(c, q, qb):
    return c.p2.flow(q, c.vdd, qb, c.vdd) - c.n2.flow(q, qb, 0.0, 0.0)


def butterfly(c, bl, offset):
    """Q on each curve of the butterfly where Q - QB = offset, word line off, BL at bl.

    Returns Q on the N2-P2 curve QB(Q) and Q on the N1-P1 curve Q(QB), which carries N3's
    leakage from BL.
    """
    vdd = c.vdd
    shape = _shape(c, numpy.shape(bl), numpy.shape(offset))
    low = numpy.maximum(offset, 0.0)
    high = numpy.minimum(vdd, vdd + offset)
    q_inverter = bisect(lambda q: _into_qb(c, q, q - offset), low, high, shape, HOLD_BISECTIONS)
    q_holding = bisect(lambda q: _into_q_holding(c, q, q - offset, bl), low, high, shape,
                       HOLD_BISECTIONS)
    return q_inverter, q_holding


def largest_squares(curves, vdd, shape):
    """Side of the largest square in each lobe of a butterfly and the offset Q - QB of its
    diagonal, in V; curves(offset) gives Q on the QB(Q) curve and on the Q(QB) curve.

    The first lobe holds a stored 0 (Q low), the second a stored 1. A lobe that the curves do
    not open has the side 0.
    """
    offsets = numpy.linspace(-vdd, vdd, HOLD_OFFSETS + 1)
    grid = numpy.broadcast_to(offsets, numpy.broadcast_shapes(shape, offsets.shape))
    q_inverter, q_holding = curves(grid)
    side = q_inverter - q_holding
    step = offsets[1] - offsets[0]
    lobes = []
    for sign in (1.0, -1.0):
        centre = numpy.take_along_axis(grid, numpy.argmax(sign * side, axis=-1, keepdims=True), -1)
        fine = numpy.clip(centre + step * numpy.linspace(-1.0, 1.0, 21), -vdd, vdd)
        q_inverter, q_holding = curves(fine)
        fine_side = sign * (q_inverter - q_holding)
        best = numpy.argmax(fine_side, axis=-1, keepdims=True)
        lobes.append((numpy.take_along_axis(fine_side, best, -1).reshape(shape),
                      numpy.take_along_axis(fine, best, -1).reshape(shape)))
    return lobes


def hold_lobes(c, bl):
    """largest_squares of the cell's butterfly with the word line off and BL at bl."""
    return largest_squares(lambda offset: butterfly(c, bl, offset), c.vdd,
                           _shape(c, numpy.shape(bl)))


def hold_snm(c, bl):
    """Hold static noise margin in V: the smaller lobe's largest square, word line off."""
    (zero, _), (one, _) = hold_lobes(c, bl)
    return numpy.minimum(zero, one)


# READ SWING
SWING_STEPS = 32  # equal steps of BL from VPC to the rail


def bitline_load_ff(c, rows, bitline_ff):
    """BL capacitance: the wire and every row's N3 drain, and the accessed N3's channel."""
    return bitline_ff + rows * drain_ff(c.n3) + channel_ff(c.n3)


def floating_level(cap_ff, start, stop, current, time_ns):
    """Level of a floating node time_ns after it leaves start towards stop; current(v) is the
    net current towards stop in A, and the node halts where that vanishes or reverses.

    C dV / I is summed over SWING_STEPS equal steps (midpoint rule), and the level is
    interpolated within the step that holds time_ns; a node whose steps all end sooner is at
    stop. Candidate arrays end in an axis of length 1, along which the steps are laid.
    """
    start = numpy.asarray(start, dtype=float)
    stop = numpy.asarray(stop, dtype=float)
    fractions = (numpy.arange(SWING_STEPS) + 0.5) / SWING_STEPS
    i = current(start + (stop - start) * fractions)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        step_ns = numpy.where(i > 0, 1e-6 * cap_ff * numpy.abs(stop - start) / SWING_STEPS / i,
                              numpy.inf)
    ends = numpy.cumsum(step_ns, axis=-1)
    starts = numpy.concatenate([numpy.zeros_like(ends[..., :1]), ends[..., :-1]], axis=-1)
    done = numpy.sum(ends <= time_ns, axis=-1, keepdims=True)
    index = numpy.minimum(done, SWING_STEPS - 1)
    before = numpy.take_along_axis(starts, index, -1)
    step = numpy.take_along_axis(step_ns, index, -1)
    with numpy.errstate(invalid="ignore", divide="ignore"):
        share = numpy.where(done < SWING_STEPS, numpy.clip((time_ns - before) / step, 0.0, 1.0),
                            1.0)
    share = numpy.where(numpy.isfinite(share), share, 0.0)
    return start + (stop - start) * (index + share) / SWING_STEPS


def read_cell_current(c, bl, data):
    """Current of the accessed cell with BL at bl and the word line on, in A: into the cell for
    a stored 0 (through N3 and N1), out of it for a stored 1 (through P1 and N3). Q sits at its
    static level for this BL, with QB at its rail."""
    vdd = c.vdd
    shape = _shape(c, numpy.shape(bl))
    if data == 0:
        q = bisect(lambda q: c.n3.flow(vdd, bl, q, 0.0) + c.p1.flow(vdd, vdd, q, vdd)
                   - c.n1.flow(vdd, q, 0.0, 0.0), 0.0, bl, shape, HOLD_BISECTIONS)
        return c.n3.flow(vdd, bl, q, 0.0)
    q = bisect(lambda q: c.p1.flow(0.0, vdd, q, vdd) - c.n1.flow(0.0, q, 0.0, 0.0)
               - c.n3.flow(vdd, q, bl, 0.0), bl, vdd, shape, HOLD_BISECTIONS)
    return c.n3.flow(vdd, q, bl, 0.0)


def read_current(c, vpc):
    """Read 0 and read 1 currents of the accessed cell with BL held at vpc, in A."""
    vpc = numpy.asarray(vpc, dtype=float)
    out = _shape(c, vpc.shape)
    return read_cell_current(c, vpc, 0).reshape(out), read_cell_current(c, vpc, 1).reshape(out)


def read_swing(c, vpc, rows, bitline_ff, time_ns):
    """Bitline swing time_ns after the word line rises, for a read 0 and a read 1, in V.

    BL starts at vpc and floats on bitline_ff and the rows' N3 drains. The accessed cell holds
    Q at its static level for the present BL, with QB at its rail, and the other rows - 1
    cells store the opposite value and leak against the swing through their N3.
    """
    vdd = c.vdd
    vpc = numpy.asarray(vpc, dtype=float)
    cap = bitline_load_ff(c, rows, bitline_ff)
    others = rows - 1
    out = _shape(c, vpc.shape)

    def falling(v):
        return read_cell_current(c, v, 0) - others * c.n3.flow(0.0, vdd, v, 0.0)

    def rising(v):
        return read_cell_current(c, v, 1) - others * c.n3.flow(0.0, v, 0.0, 0.0)

    # read 0 through N3 and N1, read 1 through P1 and N3, each against the leakage of the rest
    level0 = floating_level(cap, vpc, 0.0, falling, time_ns)
    level1 = floating_level(cap, vpc, vdd, rising, time_ns)
    return (vpc - level0).reshape(out), (level1 - vpc).reshape(out)


# LEAKAGE

def hold_states(c, bl):
    """Q and QB of a stored 0 and a stored 1 along the last axis, word line off, BL at bl."""
    vdd = c.vdd
    stored = numpy.array([0.0, 1.0])
    shape = _shape(c, numpy.shape(bl), stored.shape)
    qb = numpy.broadcast_to(vdd * (1.0 - stored), shape)
    for _ in range(2):
        q = bisect(lambda q: _into_q_holding(c, q, qb, bl), 0.0, vdd, shape, LEAK_BISECTIONS)
        qb = bisect(lambda qb: _into_qb(c, q, qb), 0.0, vdd, shape, LEAK_BISECTIONS)
    return q, qb


def hold_leakage(c, bl):
    """Current from VDD in A with the word line off and BL at bl, the mean of both stored
    values; N3's leakage to or from BL is part of the balance at Q."""
    vdd = c.vdd
    q, qb = hold_states(c, bl)
    supply = c.p1.flow(qb, vdd, q, vdd) + c.p2.flow(q, vdd, qb, vdd)
    return supply.mean(axis=-1, keepdims=True).reshape(_shape(c, numpy.shape(bl)))


# MISMATCH
# The kit's delvto scales the mismatch term of nfet_01v8 with its geometry factors, because
# the term sits inside swx_vth there; the other four flavours add it after the factors.
MISMATCH_SCALING = {"sky130_fd_pr__nfet_01v8": (0.008, 0.035, 0.001)}  # on 8/l, 7/w, 56/(w l)


def mismatch_sigma_vth(model, w, l):
    """Threshold sigma in V of one device of the kit's model, W and L in um."""
    w = numpy.asarray(w, dtype=float)
    l = numpy.asarray(l, dtype=float)
    sigma = kit.mismatch_constant(model) / numpy.sqrt(w * l)
    scaling = MISMATCH_SCALING.get(model)
    if scaling is not None:
        a, b, c = scaling
        sigma = sigma * (a * 8 / l + 1 - a) * (b * 7 / w + 1 - b) * (c * 56 / (w * l) + 1 - c)
    return sigma


def shifted(c, shifts):
    """A copy of the cell with threshold shifts in V, by lower-case device name."""
    parts = {name: dataclasses.replace(getattr(c, name), shift=getattr(c, name).shift + shift)
             for name, shift in shifts.items()}
    return dataclasses.replace(c, **parts)


def edge_sigmas(c, sigmas, bl=None):
    """Sigma in V of each window edge and write level under threshold mismatch.

    sigmas maps each device name to its threshold sigma in V. Each device in turn is shifted
    by its sigma in one batch of cells, and the figures' moves are summed in squares. A window
    edge moves as the clamp level at the nominal fold's QB does, which is exact to first order
    at an extremum; QB rather than Q, because V(Q) turns so sharply at the fold that a sigma
    moves the fold's Q further than first order holds. With bl given, the hold margin's sigma
    is added the same way, at the nominal square's diagonal. An open window edge has an
    infinite sigma.
    """
    sigmas = {name.lower(): value for name, value in sigmas.items()}
    missing = [name for name in DEVICES if name not in sigmas]
    if missing:
        raise KeyError(f"no threshold sigma for {', '.join(missing)}")
    shape = _shape(c, *(numpy.shape(sigmas[name]) for name in DEVICES))
    count = len(DEVICES) + 1
    batch = (count,) + (shape or (1,))

    # nominal cell first, then one shifted device each
    def tiled(value):
        return numpy.broadcast_to(numpy.asarray(value, dtype=float), batch)

    parts = {}
    for index, name in enumerate(DEVICES):
        t = getattr(c, name)
        shift = numpy.zeros(batch)
        shift[index + 1] = numpy.broadcast_to(sigmas[name], batch[1:])
        parts[name] = dataclasses.replace(t, w=tiled(t.w), l=tiled(t.l), shift=tiled(t.shift) + shift)
    cells = dataclasses.replace(c, **parts)

    def spread(values):
        moves = values[1:] - values[:1]
        return numpy.sqrt((moves ** 2).sum(axis=0)).reshape(shape)

    q_lo, v_lo, q_hi, v_hi = window_folds(c)
    found = {}
    for key, q, nominal in (("v_lo", q_lo, v_lo), ("v_hi", q_hi, v_hi)):
        values = clamp_at_qb(cells, tiled(qb_of_q(c, q)))
        with numpy.errstate(invalid="ignore"):
            found[key] = numpy.where(numpy.isfinite(nominal), spread(values), numpy.inf)
    trip2 = trip_n2p2(cells)
    found["write1_overdrive"] = spread(write1_q(cells) - trip2)
    found["write0_margin"] = spread(trip2 - write0_q(cells))
    if bl is not None:
        lobes = hold_lobes(c, bl)
        smaller = lobes[0][0] <= lobes[1][0]
        offset = numpy.where(smaller, lobes[0][1], lobes[1][1])
        sign = numpy.where(smaller, 1.0, -1.0)
        q_inverter, q_holding = butterfly(cells, tiled(bl), tiled(offset))
        found["hold_snm"] = spread(tiled(sign) * (q_inverter - q_holding))
    return found


# WRITE TO 90 %
# Q, QB and BL are stepped in time from the word line's rise, with the capacitances at the
# present levels. A gate's capacitance follows its device's inversion, from DEPLETION_SHARE
# of Cox W L when off to the whole of it when on, as the kit's devices show in ngspice with
# source, drain and body tied. The overlaps and DRAIN_SHARE of the inverted channel of the
# four inverter devices couple Q to QB; DRAIN_SHARE lies between saturation (none) and zero
# V_DS (one half), and was chosen among 0, 0.15, 0.2, 0.25 and 0.5 against ngspice writes
# of the first-cut cell (before the corner study) at six corner points.
DEPLETION_SHARE = 0.3
DRAIN_SHARE = 0.15
WRITE_STEP_V = 0.02  # the fastest node moves about this far in one step
WRITE_STEPS = 600
WRITE_NEVER_NS = 50.0  # a write still on its way then never completes
DELTA_V = 0.001  # for the Jacobian
FINAL = 0.9  # share of the swing


def inversion(t, vgs):
    """0 for a device that is off to 1 for one that is on, at a gate to source magnitude vgs
    (towards turning it on), over the threshold of the fit without body effect."""
    weights, params, _, _ = t._stencil
    threshold = (weights * params["vth"]).sum(axis=0) + t.shift
    width = 2 * (weights * params["slope"]).sum(axis=0) * devices.thermal_voltage(t.model.temp)
    return 0.5 * (1 + numpy.tanh((vgs - threshold) / (2 * width)))


def gate_ff_at(t, vgs):
    """Gate capacitance at a gate to source magnitude vgs."""
    share = DEPLETION_SHARE + (1 - DEPLETION_SHARE) * inversion(t, vgs)
    return COX_FF_PER_UM2 * t.w * t.l * share + 2 * OVERLAP_FF_PER_UM[t.type] * t.w


def gate_drain_ff(t, vgs):
    """Gate to drain capacitance: the overlap and the drain's share of the inverted channel."""
    return (OVERLAP_FF_PER_UM[t.type] * t.w
            + DRAIN_SHARE * COX_FF_PER_UM2 * t.w * t.l * inversion(t, vgs))


def write_capacitance(c, q, qb, bitline_ff):
    """Capacitance matrix of Q, QB and BL in F, on two new last axes."""
    vdd = c.vdd
    couplings = (gate_drain_ff(c.n2, q), gate_drain_ff(c.p2, vdd - q),
                 gate_drain_ff(c.n1, qb), gate_drain_ff(c.p1, vdd - qb))
    coupling = sum(couplings)
    ground_q = (gate_ff_at(c.n2, q) + gate_ff_at(c.p2, vdd - q) - couplings[0] - couplings[1]
                + drain_ff(c.n3))
    ground_qb = gate_ff_at(c.n1, qb) + gate_ff_at(c.p1, vdd - qb) - couplings[2] - couplings[3]
    shape = numpy.broadcast_shapes(numpy.shape(ground_q), numpy.shape(ground_qb))
    matrix = numpy.zeros(shape + (3, 3))
    matrix[..., 0, 0] = ground_q + coupling
    matrix[..., 1, 1] = ground_qb + coupling
    matrix[..., 0, 1] = matrix[..., 1, 0] = -coupling
    matrix[..., 2, 2] = bitline_ff
    return 1e-15 * matrix


def write_currents(c, v, level):
    """Net currents into Q, QB and BL (last axis of v) with the word line on and the driver
    forcing level; BL stays at the level without a driver resistance."""
    vdd = c.vdd
    q, qb, bl = v[..., 0], v[..., 1], v[..., 2]
    access = c.n3.flow(vdd, bl, q, 0.0)
    into_q = access + c.p1.flow(qb, vdd, q, vdd) - c.n1.flow(qb, q, 0.0, 0.0)
    into_qb = c.p2.flow(q, vdd, qb, vdd) - c.n2.flow(q, qb, 0.0, 0.0)
    if c.driver_ohm > 0:
        into_bl = (level - bl) / c.driver_ohm - access
    else:
        into_bl = numpy.zeros_like(access)
    return numpy.stack(numpy.broadcast_arrays(into_q, into_qb, into_bl), axis=-1)


def write_90_ns(c, data, bitline_ff):
    """Word line 50 % to Q and QB past 90 % of their swing, writing data through the driver
    into bitline_ff, with the word line held on; inf where the write is still on its way after
    WRITE_NEVER_NS or WRITE_STEPS steps.

    The word line steps on at 0 with the old value stored and BL at the driven level. Each
    step is linearly implicit (Euler on the nodes' Jacobian), so that a node that has settled
    stays put while a slow one moves.
    """
    vdd = c.vdd
    level = vdd if data else 0.0
    shape = _shape(c)
    v = numpy.empty(shape + (3,))
    v[..., 0], v[..., 1], v[..., 2] = vdd - level, level, level
    q_final = FINAL * vdd if data else (1 - FINAL) * vdd
    qb_final = vdd - q_final
    sense = 1.0 if data else -1.0
    fixed = numpy.array([0.0, 0.0, 1.0]) * (c.driver_ohm <= 0)

    elapsed = numpy.zeros(shape)
    q_time = numpy.full(shape, numpy.inf)
    qb_time = numpy.full(shape, numpy.inf)
    for _ in range(WRITE_STEPS):
        waiting = (numpy.isinf(q_time) | numpy.isinf(qb_time)) & (elapsed < 1e-9 * WRITE_NEVER_NS)
        if not waiting.any():
            break
        into = write_currents(c, v, level)
        jacobian = numpy.empty(shape + (3, 3))
        for k in range(3):
            nudge = numpy.zeros(3)
            nudge[k] = DELTA_V
            jacobian[..., :, k] = -(write_currents(c, v + nudge, level) - into) / DELTA_V
        jacobian[..., 2, :] += fixed  # BL held where there is no driver resistance
        matrix = write_capacitance(c, v[..., 0], v[..., 1], bitline_ff)

        # the fastest node moves by WRITE_STEP_V, BL only where it has a capacitance
        diagonal = numpy.diagonal(matrix, axis1=-2, axis2=-1)
        with numpy.errstate(divide="ignore", invalid="ignore"):
            rate = numpy.where(diagonal > 0, numpy.abs(into) / diagonal, 0.0).max(axis=-1)
            dt = numpy.where(waiting & (rate > 0), WRITE_STEP_V / rate, 0.0)
        step = numpy.linalg.solve(matrix + dt[..., None, None] * jacobian,
                                  (dt[..., None] * into)[..., None])[..., 0]
        after = v + step

        # crossings, interpolated within the step
        for index, final, times, direction in ((0, q_final, q_time, sense),
                                               (1, qb_final, qb_time, -sense)):
            now, then = v[..., index], after[..., index]
            crossed = waiting & numpy.isinf(times) & (direction * (then - final) >= 0)
            with numpy.errstate(divide="ignore", invalid="ignore"):
                share = numpy.clip((final - now) / (then - now), 0.0, 1.0)
            times[...] = numpy.where(crossed, elapsed + share * dt, times)
        v = after
        elapsed = elapsed + dt
    return 1e9 * numpy.maximum(q_time, qb_time)


def write1_90_ns(c, bitline_ff):
    """Word line 50 % to Q and QB past 90 % of their swing, writing 1 (see write_90_ns)."""
    return write_90_ns(c, 1, bitline_ff)


def write0_90_ns(c, bitline_ff):
    """Word line 50 % to Q and QB past 90 % of their swing, writing 0 (see write_90_ns)."""
    return write_90_ns(c, 0, bitline_ff)

