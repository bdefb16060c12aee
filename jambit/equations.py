"""Current balances of the 5T cell on the fitted device model.

Every function takes numpy arrays, so that many candidate sizings are solved at once: a
device's w and l may be arrays of shape (candidates, 1) and the node voltages then run along
the last axis.
"""

import functools
from dataclasses import dataclass

import numpy

from jambit import devices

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

    @functools.cached_property
    def _stencil(self):
        return self.model.stencil(self.w, self.l)

    def magnitude(self, vgs, vds, vsb):
        return self.model.current(vgs, numpy.maximum(vds, 0.0), numpy.maximum(vsb, 0.0),
                                  self.w, self.l, self._stencil)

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


def cell(description, sizes, models=None):
    """Cell of fitted transistors; sizes maps device name to (w, l), floats or arrays."""
    models = models or devices.load()
    parts = {}
    for spec in description.devices:
        if spec.model not in models:
            raise KeyError(f"no fitted model for {spec.model}")
        w, l = sizes[spec.name]
        parts[spec.name.lower()] = Transistor(spec.type, models[spec.model], w, l)
    return Cell(vdd=description.targets.vdd, driver_ohm=description.targets.driver_ohm, **parts)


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


def _shape(c, *extra):
    return numpy.broadcast_shapes(numpy.shape(c.n1.w), numpy.shape(c.n3.w), numpy.shape(c.p2.l),
                                  numpy.shape(c.p1.w), numpy.shape(c.n2.l), *extra)


# TRIP POINTS

def trip_point(pull_down, pull_up, vdd):
    """Input tied to output: the level where pull-up and pull-down currents balance."""
    shape = numpy.broadcast_shapes(numpy.shape(pull_down.w), numpy.shape(pull_down.l),
                                   numpy.shape(pull_up.w), numpy.shape(pull_up.l))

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


def _refine(c, q_grid, index, step, sign):
    """Sharpen an extremum of V(Q) with a finer grid around the coarse one."""
    centre = numpy.take_along_axis(q_grid, index, axis=-1)
    fine = centre + step * numpy.linspace(-1.0, 1.0, 21)
    fine = numpy.clip(fine, 0.0, c.vdd)
    values, _ = clamp_curve(c, fine)
    return sign * numpy.max(sign * values, axis=-1, keepdims=True)


def read_window(c):
    """V_lo, V_hi, centre and half-width of the static read window, in V.

    V_hi is the first local maximum of V(Q) met from Q = 0 (the fold where a stored 0 stops
    existing), V_lo the first local minimum met from Q = VDD. If no fold lies between the
    rails, the edge is +inf or -inf: BL at VDD cannot flip a stored 0 (write 1 fails), or BL at
    VSS cannot flip a stored 1 (write 0 fails).
    """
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

    v_hi = numpy.where(found_hi, _refine(c, q_grid, index_hi, step, 1.0), numpy.inf).reshape(shape)
    v_lo = numpy.where(found_lo, _refine(c, q_grid, index_lo, step, -1.0), -numpy.inf).reshape(shape)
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
