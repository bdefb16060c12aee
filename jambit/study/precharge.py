import argparse
import re
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from jambit.cells.mux import LEVELS
from jambit.cells.tile import COLUMNS
from jambit.core import description as descriptions
from jambit.core import kit
from jambit.study import devices, equations, sizing, trim_view, vpc
from jambit.study import section as sections

ROOT = Path(__file__).resolve().parents[2]
TRIM_SUFFIX = ".trim.toml"
DRAWN_SUFFIX = ".source.trim.toml"  # the ladder with its section, which the views draw
SECTION_FIELDS = {"section_flavour": str, "section_w": float, "section_l": float,
                  "section_fingers": int, "share": float}

# SETTLING TARGET
# After a write of all ones every bitline must come back to within 2 mV of VPC in 40 ns at ss
# and 1.62 V. The equations, with the extracted capacitances of the description, came out up
# to 10 % under ngspice on the extracted slice of an earlier sizing; DESIGN_NS leaves 12.5 %.
SETTLE_V = 2e-3
SETTLE_NS = 40.0
DESIGN_NS = 35.0
SETTLE_POINTS = (("ss", 1.62, -40.0), ("ss", 1.62, 125.0))
SETTLE_PASSIVES = "high"  # the sign-off corner ss carries high resistors

# CANDIDATES
UNIT_W = 5.73  # um, the widest res_high_po class, which needs the fewest strings
STRINGS = (1, 2, 3, 4)
LONGEST_UNIT = 4.0  # um
MUX_L = 0.15
MUX_FINGER_W = 2.0  # um, the widest of the fitted range
MUX_FINGERS = (3,)  # the most that one row of mux tiles holds
TIE = 0.01  # candidates this close in resistance go to the one found first
PULL_UP_W = 0.84  # TG pfet: the taps sit near 0.3 VDD, where it hardly conducts
PRECHARGE_W = (0.42, 0.84, 1.26, 1.68, 2.0)
PRECHARGE_L = 0.15
INVERTER = {"n": (0.42, 0.15), "p": (0.84, 0.15)}
PRECHARGE_GAIN = 0.01

NODE_BISECTIONS = 30  # of each node along the mux path
WORKERS = 4  # ngspice runs at once


# RESISTANCE

HEAD_FACTOR = {None: 1.0, "high": 1.125, "low": 0.875}
BODY_SHEET = {None: 325.0, "high": 370.0, "low": 277.0}  # Ohm per square


def unit_ohm(unit, temp, passives=None):
    """res_high_po unit at a temperature and passive corner, from the kit's continuous model."""
    if passives not in HEAD_FACTOR:
        raise ValueError(f"passive corner {passives!r} is not high, low or typical")
    effective = unit.w - 0.001 - 0.0672 * max(0.69 - unit.w, 0.0)
    head = vpc.HEAD_OHM_UM / (effective + vpc.HEAD_EXTRA) * HEAD_FACTOR[passives]
    body = BODY_SHEET[passives] * (unit.l + vpc.BODY_EXTRA) / effective
    heat = numpy.asarray(temp, dtype=float) - vpc.TNOM
    return head + body * (1 + vpc.TC1 * heat + vpc.TC2 * heat ** 2)


P2PS_FF_PER_UM2 = 0.106  # res_high_po to substrate over field oxide, in the kit's model
HEAD_REACH = 2.08  # um of the unit's length that the model adds for its heads


CAP_FACTOR = {None: 1.0, "high": 1.19, "low": 0.81}  # sw_fox_poly_cap of the passive corner


def unit_ff(unit, passives=None):
    effective = unit.w - 0.001 - 0.0672 * max(0.69 - unit.w, 0.0)
    return P2PS_FF_PER_UM2 * effective * (unit.l + HEAD_REACH) * CAP_FACTOR[passives]


# SIZED PERIPHERY

@dataclass(frozen=True)
class Trim:
    units: int
    first: int
    unit_w: float  # um
    unit_l: float
    mux_fingers: int
    mux_w: float  # um, one finger of the TG nfet
    mux_l: float
    mux_flavour: str  # of the TG nfet
    pull_up_w: float  # TG pfet, one finger
    pull_up_l: float
    precharge_w: float
    precharge_l: float
    precharge_flavour: str
    inverter_n: tuple
    inverter_p: tuple
    strings: int  # identical ladders in parallel, joined at VSS, the taps and VDD
    codes: dict  # process corner -> trim code
    spacing: int = 1  # units between neighbouring taps
    section: sections.Section = None  # the triode pfet between VDD and the ladder's top
    enable_n: tuple = None  # EN inverter nfet (w, l) in um, with a section
    enable_p: tuple = None

    @property
    def unit(self):
        return vpc.Unit(self.unit_w, self.unit_l)

    def ladder_ohm(self, temp, passives=None):
        return self.units * unit_ohm(self.unit, temp, passives) / self.strings

    def position(self, code):
        if not 0 <= code < vpc.TAPS:
            raise ValueError(f"trim code {code} is outside 0 to {vpc.TAPS - 1}")
        return self.first + self.spacing * code


# PATH EQUATIONS

@dataclass(frozen=True)
class Discharge:
    """The discharge path of the bitlines at one point."""

    precharge: equations.Transistor
    mux_n: equations.Transistor  # all fingers of one TG nfet
    mux_p: equations.Transistor
    vdd: float
    tap: float  # V, open-circuit tap level
    source_ohm: float  # Thevenin resistance of the ladder at the tap
    columns: int
    units: int = 0
    position: int = 0  # tap node, in units from VSS
    unit_ohm: float = 0.0
    unit_ff: float = 0.0  # the unit's own capacitance to the substrate, half at each end
    strings: int = 1  # parallel ladders, counted into unit_ohm and unit_ff
    section: equations.Transistor = None  # every finger of the pfet above the ladder's top
    section_ff: float = 0.0  # on the ladder's top node
    top: float = None  # V, the ladder's top node at DC, VDD without a section


def path_at(trim, models, vdd, temp, code, passives=None, columns=COLUMNS, section=None):
    """The discharge path at one point; section (jambit.study.section.Section) puts a triode
    pfet between VDD and the ladder's top, gate at VSS."""
    nfet = kit.model_for("nfet", trim.mux_flavour)
    pfet = kit.model_for("pfet", "standard")
    pre = kit.model_for("nfet", trim.precharge_flavour)
    for model in (nfet, pfet, pre):
        if model not in models:
            raise KeyError(f"no fitted model for {model}")
    ratio = trim.position(code) / trim.units
    total = trim.ladder_ohm(temp, passives)
    top, source_ohm, extra = float(vdd), float(total) * ratio * (1 - ratio), {}
    if section is not None:
        device = section.transistor(models)
        top = float(sections.top_level(section, models, vdd, total))
        lower = float(total) * ratio
        upper = float(total) * (1 - ratio) + float(sections.slope_ohm(section, models, vdd, top))
        source_ohm = lower * upper / (lower + upper)
        extra = {"section": device, "section_ff": equations.drain_ff(device), "top": top}
    return Discharge(
        precharge=equations.Transistor("nfet", models[pre], trim.precharge_w, trim.precharge_l),
        mux_n=equations.Transistor("nfet", models[nfet], trim.mux_w * trim.mux_fingers,
                                   trim.mux_l),
        mux_p=equations.Transistor("pfet", models[pfet], trim.pull_up_w * trim.mux_fingers,
                                   trim.pull_up_l),
        vdd=float(vdd), tap=top * ratio, source_ohm=source_ohm,
        columns=int(columns), units=trim.units, position=trim.position(code),
        unit_ohm=float(total) / trim.units, unit_ff=unit_ff(trim.unit, passives) * trim.strings,
        strings=trim.strings, **extra)


def gate_current(p, high, low):
    """Current from high to low through one transmission gate that is on."""
    return (p.mux_n.flow(p.vdd, high, low, 0.0) + p.mux_p.flow(0.0, high, low, p.vdd))


def _above(function, low, current, top):
    """The node voltage v >= low at which function(v, low) carries current, per element."""
    def surplus(v):
        return current - function(v, low)
    return equations.bisect(surplus, low, top, numpy.shape(current), NODE_BISECTIONS)


def bitline_level(p, current, tap=None):
    """Bitline voltage at which the path carries current (A, into the ladder, all columns).

    With tap given (V, broadcast against current) the path ends on that node, without the
    ladder's resistance.
    """
    current = numpy.asarray(current, dtype=float)
    if tap is not None:
        current, tap = numpy.broadcast_arrays(current, numpy.asarray(tap, dtype=float))
    top = numpy.full(current.shape, p.vdd + 1.0)
    node = p.tap + current * p.source_ohm if tap is None else tap.copy()
    for _ in range(LEVELS):
        node = _above(lambda high, low: gate_current(p, high, low), node, current, top)
    return _above(lambda high, low: p.precharge.flow(p.vdd, high, low, 0.0), node,
                  current / p.columns, top)


# SETTLING WITH THE LADDER'S CAPACITANCE

STEP_NS = (0.01, 0.05)  # time step over the first 2 ns, then after
FAST_NS = 2.0
RUN_NS = 150.0
NEWTON = 2
SEGMENTS = 24  # ladder segments on each side of the tap
TAP_SPAN_V = 0.9  # tap node excursions tabulated above its open level
TABLE_TAPS = 60
TABLE_CURRENTS = 240


def _branch_table(p):
    """Path currents into the tap node by tap level and bitline level.

    Returns the tap levels, the currents and the bitline's drop above the tap for each pair;
    a current that the path can't carry below VDD + 1 V is NaN.
    """
    taps = p.tap - 0.02 + numpy.linspace(0.0, TAP_SPAN_V, TABLE_TAPS)
    currents = numpy.geomspace(1e-11, 2e-2, TABLE_CURRENTS)
    levels = bitline_level(p, currents[None, :], taps[:, None])
    drops = numpy.where(levels < p.vdd + 0.99, levels - taps[:, None], numpy.nan)
    return taps, currents, drops


def _row_current(table, row, drop):
    _, currents, drops = table
    carried = numpy.isfinite(drops[row])
    d, c = drops[row][carried], currents[carried]
    if drop <= d[0]:
        return c[0] / d[0] * drop  # linear near zero, either sign
    return float(numpy.exp(numpy.interp(drop, d, numpy.log(c))))


def _branch(table, bitline, tap, step=1e-4):
    """Current and its slopes against the bitline and the tap node, from the table."""
    taps = table[0]
    j = int(numpy.clip(numpy.searchsorted(taps, tap) - 1, 0, len(taps) - 2))
    share = float(numpy.clip((tap - taps[j]) / (taps[j + 1] - taps[j]), 0.0, 1.0))

    def current(drop):
        return ((1 - share) * _row_current(table, j, drop)
                + share * _row_current(table, j + 1, drop))

    drop = bitline - tap
    value = current(drop)
    slope = (current(drop + step) - current(drop - step)) / (2 * step)
    # moving the tap node up by dv lowers the drop by dv and weakens the gates a little
    tilt = ((_row_current(table, j + 1, drop) - _row_current(table, j, drop))
            / (taps[j + 1] - taps[j]))
    return value, slope, -slope + tilt


def _section_current(p, top, step=1e-4):
    """Current from VDD into the ladder's top node through the section, and its slope."""
    low, value, high = p.section.flow(0.0, p.vdd, top + numpy.array([-step, 0.0, step]), p.vdd)
    return float(value), float((high - low) / (2 * step))


def _segments(units, most):
    """Unit counts of at most `most` near-equal segments that make up units."""
    count = max(1, min(units, most))
    base, extra = divmod(units, count)
    return [base + 1] * extra + [base] * (count - extra)


def settling_ns(p, bitline_ff, start=None, band=SETTLE_V, tap_ff=0.0, path_ff=0.0,
                node_ff=0.0, give_up_ns=None):
    """Time for every bitline to fall from start (VDD) to within band of its final level.

    The ladder is simulated in segments of a few units with its own capacitance (implicit
    Euler), the mux and precharge devices as a quasi-static branch into the tap node, which
    carries tap_ff more for its wiring, as every ladder node carries node_ff per string. All
    columns move together, and path_ff (the mux and VPC nodes) moves with them. With a section
    in the path, the ladder's top is a node of its own, fed from VDD through the section.

    With give_up_ns the run stops once a bitline is still outside the band after that time,
    and returns that time, which only says that the path settles later.
    """
    if p.units < 2 or not 0 < p.position < p.units:
        raise ValueError("the path has no ladder to simulate")
    start = p.vdd if start is None else float(start)

    # LADDER IN SEGMENTS
    # a segment of n units is n times the unit's resistance, its capacitance split between
    # its two end nodes; the tap node sits on a segment boundary
    lengths = (_segments(p.position, SEGMENTS) + _segments(p.units - p.position, SEGMENTS))
    k = len(_segments(p.position, SEGMENTS)) - 1  # tap, among the inner nodes
    unit_c = (p.unit_ff + node_ff * p.strings) * 1e-15
    conductances = numpy.array([1.0 / (n * p.unit_ohm) for n in lengths])
    nodes = len(lengths) - 1
    ladder_c = numpy.array([0.5 * unit_c * (lengths[i] + lengths[i + 1]) for i in range(nodes)])
    ladder_c[k] += tap_ff * 1e-15
    bitline_c = (p.columns * bitline_ff + path_ff) * 1e-15
    conductance = numpy.diag(conductances[:-1] + conductances[1:])
    conductance -= numpy.diag(conductances[1:-1], 1) + numpy.diag(conductances[1:-1], -1)
    drive = numpy.zeros(nodes)
    drive[-1] = conductances[-1] * p.vdd
    ladder = p.vdd * numpy.cumsum(lengths)[:-1] / p.units

    # TOP NODE BELOW THE SECTION
    # the last segment ends on the top node instead of VDD; the section's current into it is
    # linearised about each iterate, as the branch is at the tap
    if p.section is not None:
        last = conductances[-1]
        conductance = numpy.pad(conductance, ((0, 1), (0, 1)))
        conductance[nodes, nodes] = last
        conductance[nodes - 1, nodes] = conductance[nodes, nodes - 1] = -last
        drive = numpy.zeros(nodes + 1)
        ladder_c = numpy.append(ladder_c, 0.5 * unit_c * lengths[-1] + p.section_ff * 1e-15)
        ladder = p.top * numpy.cumsum(lengths) / p.units
        nodes += 1

    bitline = start
    table = _branch_table(p)

    time_ns, last_outside = 0.0, 0.0
    final = p.tap
    size = nodes + 1
    while time_ns < RUN_NS:
        dt = (STEP_NS[0] if time_ns < FAST_NS else STEP_NS[1]) * 1e-9
        old_ladder, old_bitline = ladder.copy(), bitline
        for _ in range(NEWTON):
            current, by_bitline, by_tap = _branch(table, bitline, ladder[k])
            matrix = numpy.zeros((size, size))
            matrix[:nodes, :nodes] = conductance + numpy.diag(ladder_c / dt)
            right = numpy.zeros(size)
            right[:nodes] = drive + ladder_c / dt * old_ladder
            # branch current into the tap node, linearised about this iterate
            base = current - by_bitline * bitline - by_tap * ladder[k]
            matrix[k, k] -= by_tap
            matrix[k, nodes] -= by_bitline
            right[k] += base
            matrix[nodes, nodes] = bitline_c / dt + by_bitline
            matrix[nodes, k] = by_tap
            right[nodes] = bitline_c / dt * old_bitline - base
            if p.section is not None:
                top = ladder[-1]
                feed, slope = _section_current(p, top)
                matrix[nodes - 1, nodes - 1] -= slope
                right[nodes - 1] += feed - slope * top
            solution = numpy.linalg.solve(matrix, right)
            ladder, bitline = solution[:nodes], float(solution[nodes])
        time_ns += dt * 1e9
        if abs(bitline - final) > band:
            last_outside = time_ns
            if give_up_ns is not None and time_ns > give_up_ns:
                return time_ns
    if abs(bitline - final) > band / 4:
        raise ValueError(f"the bitline ends {1e3 * (bitline - final):.1f} mV from its level "
                         f"after {RUN_NS:g} ns")
    return last_outside


# SIZING

def settle_worst(trim, parasitics, models=devices.load_point):
    """Slowest settling over SETTLE_POINTS at each corner's code: (ns, corner, vdd, temp)."""
    worst = None
    for corner, vdd, temp in SETTLE_POINTS:
        p = path_at(trim, models(corner, temp), vdd, temp, trim.codes[corner], SETTLE_PASSIVES)
        found = (settling_ns(p, parasitics.bitline_ff, tap_ff=parasitics.tap_ff,
                             path_ff=parasitics.path_ff, node_ff=parasitics.node_ff),
                 corner, vdd, temp)
        if worst is None or found[0] > worst[0]:
            worst = found
    return worst


def longest_unit(trim, parasitics, target_ns, models=devices.load_point):
    """The longest unit on the length grid whose ladder settles within target_ns, or None."""
    grid = vpc.LENGTH_GRID

    def settles(length):
        return settle_worst(replace(trim, unit_l=length), parasitics, models)[0] <= target_ns

    low = kit.RESISTOR_LEAST_LENGTH
    if not settles(low):
        return None
    high = low
    while settles(high) and high < LONGEST_UNIT:
        low, high = high, round(2 * high, 4)
    steps_low, steps_high = round(low / grid), round(high / grid)
    while steps_high - steps_low > 1:
        middle = (steps_low + steps_high) // 2
        if settles(round(middle * grid, 4)):
            steps_low = middle
        else:
            steps_high = middle
    return replace(trim, unit_l=round(steps_low * grid, 4))


@dataclass(frozen=True)
class RatioLadder:
    first: int
    codes: dict  # corner -> code
    residuals: dict  # corner -> (worst |VPC - centre| in V, vdd, temp)

    @property
    def worst(self):
        return max(r[0] for r in self.residuals.values())


def ratio_ladders(description, sizes, flavours):
    """The study's ratio ladder and the one of fewest units that meets the step limit.

    Returns {units: RatioLadder}, each corner at its code of least worst residual.
    """
    centres = vpc.window_centres(description, sizes, flavours, vpc.study_points(description))
    result = vpc.study(description, sizes, flavours, centres, options=("ratio",))
    grouped = vpc._group(centres, description.corners.process)
    vdds = [numpy.array([row[0] for row in rows]) for rows in grouped.values()]
    points = [numpy.array([row[2] for row in rows]) for rows in grouped.values()]
    least = vpc.least_units(vdds, [0 * v for v in vdds], vdds)
    found = {}
    for units in dict.fromkeys((result.options["ratio"].ladder.units, least)):
        ladder = vpc.design_ladder([0 * v for v in vdds], vdds, points, [units])
        codes, residuals = {}, {}
        for (corner, rows), vdd, centre in zip(grouped.items(), vdds, points):
            levels = vpc.tap_levels(units, ladder.positions, 0 * vdd, vdd)
            code, residual, index = vpc.choose_code(levels, centre)
            codes[corner] = code
            residuals[corner] = (residual, rows[index][0], rows[index][1])
        found[units] = RatioLadder(ladder.first, codes, residuals)
    return found


def size(description, sizes, flavours, models=devices.load_point, target_ns=DESIGN_NS):
    """Unit count, strings, mux fingers, unit length and precharge width for the least current.

    Every candidate gets its longest unit that settles within target_ns, and so its least
    current; the candidate of least ladder current wins. The precharge device is then narrowed
    while that costs less than PRECHARGE_GAIN of the ladder resistance.
    """
    parasitics = description.precharge
    if parasitics is None:
        raise ValueError(f"{description.name}: the description has no [precharge] table")
    ladders = ratio_ladders(description, sizes, flavours)
    tried = []
    chosen = None
    for units, ladder in ladders.items():
        first, codes = ladder.first, ladder.codes
        for strings in STRINGS:
            for fingers in MUX_FINGERS:
                trim = Trim(units=units, first=first, unit_w=UNIT_W,
                            unit_l=kit.RESISTOR_LEAST_LENGTH, mux_fingers=fingers,
                            mux_w=MUX_FINGER_W, mux_l=MUX_L, mux_flavour="low",
                            pull_up_w=PULL_UP_W, pull_up_l=MUX_L, precharge_w=PRECHARGE_W[-1],
                            precharge_l=PRECHARGE_L, precharge_flavour="standard",
                            inverter_n=INVERTER["n"], inverter_p=INVERTER["p"], strings=strings,
                            codes=codes)
                found = longest_unit(trim, parasitics, target_ns, models)
                tried.append((trim, found))
                if found is not None and (chosen is None or found.ladder_ohm(25.0)
                                          > chosen.ladder_ohm(25.0) * (1 + TIE)):
                    chosen = found
    if chosen is None:
        raise ValueError(f"no candidate settles within {target_ns} ns")
    for width in reversed(PRECHARGE_W[:-1]):
        found = longest_unit(replace(chosen, precharge_w=width), parasitics, target_ns, models)
        tried.append((replace(chosen, precharge_w=width), found))
        if found is None or found.ladder_ohm(25.0) < chosen.ladder_ohm(25.0) * (1 - PRECHARGE_GAIN):
            break
        chosen = found
    return chosen, tried, ladders


# NGSPICE BENCH

SETTLE_RUN_NS = 200.0  # long enough for the last 2 mV at any point
PRE_RISE_NS = 1.0  # PRE high from here
PRE_EDGE_NS = 0.1


def ports(text, cell):
    """Port names of cell in a netlist, in upper case and in order."""
    head = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*(?:\n\+.*)*)", text,
                     re.IGNORECASE | re.MULTILINE)
    if not head:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return [word.upper() for word in head.group(1).replace("\n+", " ").split() if "=" not in word]


def instance_line(text, cell, name, nets):
    """An instance of cell whose ports take nets (port name -> net), whatever their order."""
    order = ports(text, cell)
    missing = [port for port in order if port not in nets]
    if missing:
        raise ValueError(f"{cell}: no net for port {', '.join(missing)}")
    return f"{name} " + " ".join(nets[port] for port in order) + f" {cell}"


def tile_lines(slice_text, column_text, vdd, code, pre, columns, enable=None):
    """Sources and instances of a tile cut to its slice and columns - 1 more columns.

    pre is the source of PRE and enable that of EN, for a slice that takes EN. The slice's
    ports are joined by name, so the drawn slice and the study slice of the section (which
    also takes VDDT, the trim neighbour's own supply, fed through VTRIMSUPPLY) both fit.
    """
    order = ports(slice_text, "sram5t_slice")
    if enable is not None and "EN" not in order:
        raise ValueError("the slice takes no EN, but the bench drives it")
    if enable is None and "EN" in order:
        raise ValueError("the slice takes EN; give its level")
    bits = [(code >> bit) & 1 for bit in range(LEVELS)]
    nets = {"BL": "bl0", "PRE": "pre", "VPC": "vpc", "VDD": "vdd", "VSS": "0", "EN": "en",
            "VDDT": "vddt"}
    nets.update({f"WL{row}": "0" for row in range(16)})
    nets.update({f"TRIM{bit}": f"trim{bit}" for bit in range(LEVELS)})
    rows = " ".join("0" for _ in range(16))
    lines = [slice_text.rstrip(), column_text.rstrip() if column_text else "",
             f"VDD vdd 0 {vdd:g}", f"VPRE pre 0 {pre}"]
    lines += [f"VTRIM{bit} trim{bit} 0 {vdd * value:g}" for bit, value in enumerate(bits)]
    lines.append(instance_line(slice_text, "sram5t_slice", "XSLICE", nets))
    if enable is not None:
        lines.append(f"VEN en 0 {enable}")
    if "VDDT" in order:
        lines.append("VTRIMSUPPLY vdd vddt 0")
    for column in range(1, columns):
        lines.append(f"XCOLUMN{column} bl{column} {rows} pre vpc vdd 0 sram5t_column")
    return lines


def band_commands(watched, start_ns, name):
    """The last time any watched node is outside the band around vpc_final, from start_ns.

    watched holds (suffix, node) pairs; prints name in ns.
    """
    commands = []
    for suffix, node in watched:
        commands += [f"let above{suffix} = v({node}) - vpc_final - {SETTLE_V:g}",
                     f"let below{suffix} = vpc_final - {SETTLE_V:g} - v({node})",
                     f"let outside{suffix} = (above{suffix} gt 0) or (below{suffix} gt 0)"]
    commands.append("let outside = " + " or ".join(f"outside{s}" for s, _ in watched))
    commands += ["let last = vecmax(outside * time)",
                 f"let {name} = (last - {start_ns:g}e-9) * 1e9",
                 f"print {name}"]
    return commands


def _pre_rising(vdd):
    return f"PWL(0 0 {PRE_RISE_NS:g}n 0 {PRE_RISE_NS + PRE_EDGE_NS:g}n {vdd:g})"


def settle_deck(slice_text, column_text, vdd, code, columns=COLUMNS, enable=None):
    """Slice plus columns - 1 more columns on its VPC, every bitline starting at VDD.

    slice_text and column_text hold the subcircuits sram5t_slice and sram5t_column (schematic
    or extracted); enable is the EN source of a slice that takes EN. Returns the netlist, the
    commands and the names they print.
    """
    lines = tile_lines(slice_text, column_text, vdd, code, _pre_rising(vdd), columns, enable)
    lines.append(".ic " + " ".join(f"v(bl{column})={vdd:g}" for column in range(columns)))
    names = ["vpc_final", "supply_ua"]
    commands = [f"tran 0.1n {SETTLE_RUN_NS:g}n",
                f"meas tran vpc_final FIND v(vpc) AT={SETTLE_RUN_NS:g}n",
                f"meas tran supply_current FIND i(VDD) AT={SETTLE_RUN_NS:g}n",
                "let supply_ua = -supply_current * 1e6",
                "print supply_ua"]
    # the last time each bitline is outside the 2 mV band around the final level
    commands += band_commands([(str(c), f"bl{c}") for c in range(columns)], PRE_RISE_NS,
                               "settle_ns")
    names.append("settle_ns")
    return "\n".join(lines), "\n".join(commands), tuple(names)


# LADDER OF A NETLIST

@dataclass(frozen=True)
class Chain:
    nodes: tuple  # net names from VSS to VDD
    model: str
    l: float  # um, every unit's


def ladder_chains(text, cell="sram5t_trim", top="VDD"):
    """The res_high_po units of cell in a netlist, walked from VSS to top, one chain per string.

    Parallel strings share VSS, top and their taps; where they meet, a walk goes on along any
    unit not yet walked, which is the same for units of one size. top is VDD, or the net below
    a section (matched in any case). Raises ValueError when the units are of unlike size or do
    not form such strings.
    """
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    units = []
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) < 5 or not words[0].upper().startswith("X"):
            continue
        model = next((w for w in words if "res_high_po" in w), None)
        if model is None:
            continue
        lengths = [w for w in words if w.lower().startswith("l=")]
        if len(lengths) != 1:
            raise ValueError(f"unit without one length: {line.strip()}")
        try:
            length = float(lengths[0][2:])
        except ValueError:
            raise ValueError(f"garbled length in {line.strip()}")
        units.append((words[1], words[2], model, length))
    if not units:
        raise ValueError(f"no res_high_po units in {cell}")
    kinds = {(u[2], round(u[3], 6)) for u in units}
    if len(kinds) != 1:
        raise ValueError(f"units of unlike size: {sorted(kinds)}")
    touching = {}
    for index, (a, b, _, _) in enumerate(units):
        touching.setdefault(a, []).append(index)
        touching.setdefault(b, []).append(index)
    top = next((net for net in touching if net.upper() == top.upper()), top)
    strings = len(touching.get("VSS", []))
    if strings == 0 or len(touching.get(top, [])) != strings:
        raise ValueError(f"VSS touches {strings} units and {top} {len(touching.get(top, []))}")

    # units from VSS of every node, so that a walk always climbs
    depth, frontier = {"VSS": 0}, ["VSS"]
    while frontier:
        following = []
        for net in frontier:
            for index in touching[net]:
                a, b, _, _ = units[index]
                other = b if a == net else a
                if other not in depth:
                    depth[other] = depth[net] + 1
                    following.append(other)
        frontier = following

    def other_end(index, net):
        a, b, _, _ = units[index]
        return b if a == net else a

    model, length = kinds.pop()
    chains, used = [], set()
    for first in touching["VSS"]:
        nodes, index, net = ["VSS"], first, "VSS"
        while True:
            used.add(index)
            net = other_end(index, net)
            nodes.append(net)
            if net == top:
                break
            if len(touching[net]) % 2:
                raise ValueError(f"the chain breaks or branches at {net}")
            ahead = [i for i in touching[net] if i not in used
                     and depth[other_end(i, net)] == depth[net] + 1]
            if not ahead:
                raise ValueError(f"the chain breaks at {net} after {len(nodes) - 1} units")
            index = ahead[0]
        chains.append(Chain(tuple(nodes), model, length))
    if len(used) != len(units):
        raise ValueError(f"{len(units) - len(used)} units lie off the strings from VSS to VDD")
    if len({len(chain.nodes) for chain in chains}) != 1:
        raise ValueError("the strings hold different unit counts")
    return tuple(chains)


def ladder_chain(text, cell="sram5t_trim", top="VDD"):
    """The first string of the ladder; see ladder_chains."""
    return ladder_chains(text, cell, top)[0]


def ladder_deck(trim_text, vdd, code, taps, enable=None, top=None):
    """The trim neighbour alone at DC: its supply current and every tap level.

    taps are the tap nets inside sram5t_trim, T0 first; enable is the EN level of a trim
    neighbour that takes EN, and top the net of the ladder's top below a section, read too.
    """
    bits = [(code >> bit) & 1 for bit in range(LEVELS)]
    lines = [trim_text.rstrip(), f"VDD vdd 0 {vdd:g}"]
    lines += [f"VTRIM{bit} trim{bit} 0 {vdd * value:g}" for bit, value in enumerate(bits)]
    nets = {"VPC": "vpc", "VDD": "vdd", "VSS": "0"}
    nets.update({f"TRIM{bit}": f"trim{bit}" for bit in range(LEVELS)})
    if enable is not None:
        nets["EN"] = "en"
        lines.append(f"VEN en 0 {enable}")
    lines.append(instance_line(trim_text, "sram5t_trim", "XTRIM", nets))
    names = ["ladder_ua", "vpc"] + [f"tap{tap}" for tap in range(vpc.TAPS)]
    commands = ["op", "let ladder_ua = -i(VDD) * 1e6", "let vpc = v(vpc)", "print ladder_ua vpc"]
    commands += [f"let tap{tap} = v(xtrim.{net.lower()})" for tap, net in enumerate(taps)]
    commands.append("print " + " ".join(f"tap{tap}" for tap in range(vpc.TAPS)))
    if top is not None:
        commands += [f"let top = v(xtrim.{top.lower()})", "print top"]
        names.append("top")
    return "\n".join(lines), "\n".join(commands), tuple(names)


def ladder_top(trim):
    """The net on which the strings end: VDD, or TOP below a section."""
    return "VDD" if trim.section is None else "TOP"


def point_jobs(slice_text, column_text, trim_text, trim, corner, vdd, temp, passives):
    """The settling and ladder jobs of one point; EN is high where the trim neighbour takes it."""
    from jambit.core import ngspice

    code = trim.codes[corner]
    enable = None if trim.section is None else f"{vdd:g}"
    title = f"precharge {corner} {vdd:g} V {temp:g} C"
    settle = ngspice.Job(title + " settle",
                         *settle_deck(slice_text, column_text, vdd, code, enable=enable),
                         corner=corner, temp=temp, passives=passives)
    chain = ladder_chain(trim_text, top=ladder_top(trim))
    taps = [chain.nodes[trim.position(tap)] for tap in range(vpc.TAPS)]
    deck = ladder_deck(trim_text, vdd, code, taps, enable,
                       None if trim.section is None else chain.nodes[-1])
    ladder = ngspice.Job(title + " ladder", *deck, corner=corner, temp=temp, passives=passives)
    return [settle, ladder]


def run_point(slice_text, column_text, trim_text, trim, corner, vdd, temp, passives,
              workers=2):
    """ngspice settling and ladder figures at one point; returns a dict of figures."""
    from jambit.core import ngspice

    jobs = point_jobs(slice_text, column_text, trim_text, trim, corner, vdd, temp, passives)
    settled, static = ngspice.run_many(jobs, workers=workers)
    figures = dict(settled.values)
    figures.update(static.values)
    return figures


# SIZED FILE

COMMAND = "python -m jambit.study.precharge"
FIELDS = ("units", "first", "strings", "unit_w", "unit_l", "mux_fingers", "mux_w", "mux_l",
          "mux_flavour", "pull_up_w", "pull_up_l", "precharge_w", "precharge_l",
          "precharge_flavour")


def trim_path(description):
    """The committed periphery sizes beside the description: designs/NAME.trim.toml."""
    source = Path(description.source)
    return source.with_name(source.stem + TRIM_SUFFIX)


def write_trim(path, trim, command):
    lines = [f"# Generated by `{command}`; rerun it rather than editing this file.", ""]
    for name in FIELDS:
        value = getattr(trim, name)
        lines.append(f"{name} = " + (f'"{value}"' if isinstance(value, str) else f"{value:g}"
                                     if isinstance(value, float) else f"{value}"))
    lines.append(f"inverter_n = [{trim.inverter_n[0]:g}, {trim.inverter_n[1]:g}]  # w, l in um")
    lines.append(f"inverter_p = [{trim.inverter_p[0]:g}, {trim.inverter_p[1]:g}]")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def drawn_path(description):
    """The periphery that the views draw: designs/NAME.source.trim.toml, the ladder with its
    section as python -m jambit.study.source_trim sized it."""
    source = Path(description.source)
    return source.with_name(source.stem + DRAWN_SUFFIX)


def entries(path, data, kinds):
    """The entries of data named in kinds (name -> int, float or str), an int taken as a float
    where a float is asked for; raise ValueError naming a missing or mistyped one."""
    values = {}
    for name, kind in kinds.items():
        if name not in data:
            raise ValueError(f"{path}: {name} missing")
        value = data[name]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise ValueError(f"{path}: {name} must be {kind.__name__}, got {value!r}")
        values[name] = value
    return values


def _pair(path, data, name):
    pair = data.get(name)
    if (not isinstance(pair, list) or len(pair) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in pair)):
        raise ValueError(f"{path}: {name} must be [w, l] in um, got {pair!r}")
    return float(pair[0]), float(pair[1])


def read_trim(path, view=trim_view.VIEW, codes=None):
    """The sized periphery at the view's codes, or at codes when given; raise ValueError naming
    what is missing or wrong. A file with section_* entries gives a Trim with its section,
    its EN inverter and share (returned as Trim.section, enable_n, enable_p)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no sized periphery (run {COMMAND} DESIGN)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})")
    kinds = {name: float for name in FIELDS}
    kinds.update({"units": int, "first": int, "strings": int, "mux_fingers": int,
                  "mux_flavour": str, "precharge_flavour": str})
    sectioned = any(name in data for name in SECTION_FIELDS)
    if sectioned:
        kinds.update(SECTION_FIELDS)
        kinds["spacing"] = int
    values = entries(path, data, kinds)
    for name in ("inverter_n", "inverter_p") + (("enable_n", "enable_p") if sectioned else ()):
        values[name] = _pair(path, data, name)
    if "codes" in data:
        raise ValueError(f"{path}: has a [codes] table, but the codes come from the calibration "
                         f"view {view}")
    if sectioned:
        try:
            values["section"] = sections.Section(
                values.pop("section_flavour"), values.pop("section_w"),
                values.pop("section_l"), values.pop("section_fingers"))
        except descriptions.DescriptionError as error:
            raise ValueError(f"{path}: {error}") from None
        share = values.pop("share")
        if not 0 < share < 1:
            raise ValueError(f"{path}: share must lie between 0 and 1, got {share}")
    if codes is None:
        try:
            codes = trim_view.codes(view)
        except trim_view.ViewError as error:
            raise ValueError(f"no trim codes for {path}: {error}") from None
        where = view
    else:
        where = path
    for corner, code in codes.items():
        if not 0 <= code < vpc.TAPS:
            raise ValueError(f"{where}: the code of {corner} must be from 0 to {vpc.TAPS - 1}, "
                             f"got {code}")
    trim = Trim(codes=dict(codes), **values)
    if trim.strings < 1 or trim.mux_fingers < 1:
        raise ValueError(f"{path}: strings and mux_fingers must be at least 1")
    last = trim.first + trim.spacing * (vpc.TAPS - 1)
    if trim.spacing < 1 or trim.first < (1 if sectioned else 0) or last > trim.units - (
            1 if sectioned else 0) or trim.units < vpc.TAPS:
        raise ValueError(f"{path}: taps {trim.first} to {last} do not fit "
                         f"{trim.units} units")
    return trim


# RECORD

REPORT_POINTS = (("ss", 1.62, -40.0, "high"), ("ss", 1.62, 125.0, "high"),
                 ("tt", 1.80, 25.0, None), ("ff", 1.98, -40.0, "low"), ("ff", 1.98, 125.0, "low"))


def equation_row(trim, corner, vdd, temp, passives, parasitics, models=devices.load_point):
    p = path_at(trim, models(corner, temp), vdd, temp, trim.codes[corner], passives,
                section=trim.section)
    settle = settling_ns(p, parasitics.bitline_ff, tap_ff=parasitics.tap_ff,
                         path_ff=parasitics.path_ff, node_ff=parasitics.node_ff)
    top = float(vdd) if p.top is None else p.top
    return {"settle_ns": settle, "ladder_ua": top / trim.ladder_ohm(temp, passives) * 1e6,
            "tap": p.tap, "top": top, "source_kohm": p.source_ohm / 1e3}


def point_rows(trim, texts, parasitics, workers=WORKERS):
    from jambit.core import ngspice

    jobs = [point_jobs(*texts, trim, *point) for point in REPORT_POINTS]
    results = ngspice.run_many([job for pair in jobs for job in pair], workers=workers)
    rows = []
    for index, (corner, vdd, temp, passives) in enumerate(REPORT_POINTS):
        row = {"corner": corner, "vdd": vdd, "temp": temp, "passives": passives or "typical",
               "code": trim.codes[corner]}
        row.update(equation_row(trim, corner, vdd, temp, passives, parasitics))
        for result in results[2 * index:2 * index + 2]:
            row.update({f"{name}_ngspice": value for name, value in result.values.items()})
        rows.append(row)
        print(f"{corner} {vdd:g} V {temp:g} C: settle {row['settle_ns']:.1f} ns (equations), "
              f"{row['settle_ns_ngspice']:.1f} ns (ngspice); ladder {row['ladder_ua']:.1f} uA, "
              f"{row['ladder_ua_ngspice']:.1f} uA")
    return rows


def rows_table(rows):
    lines = ["| corner | supply (V) | temp (C) | resistors | code | settling, equations (ns) | "
             "settling, ngspice (ns) | ladder current, hand (uA) | supply current, ngspice (uA) | "
             "top, equations (mV) | top, ngspice (mV) | VPC, hand (mV) | VPC, ngspice (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        top = r.get("top_ngspice", r["vdd"])
        lines.append(f"| {r['corner']} | {r['vdd']:.2f} | {r['temp']:g} | {r['passives']} | "
                     f"{r['code']} | {r['settle_ns']:.1f} | {r['settle_ns_ngspice']:.1f} | "
                     f"{r['ladder_ua']:.1f} | {r['ladder_ua_ngspice']:.1f} | "
                     f"{1e3 * r['top']:.1f} | {1e3 * top:.1f} | "
                     f"{1e3 * r['tap']:.1f} | {1e3 * r['vpc_ngspice']:.1f} |")
    return lines


def sizes_table(trim):
    unit = trim.unit
    return [
        "| part | device | W (um) | L (um) | count |",
        "|---|---|---|---|---|",
        f"| ladder unit | {unit.model} | {trim.unit_w:g} | {trim.unit_l:g} | {trim.units} |",
        f"| mux nfet, each finger | {kit.model_for('nfet', trim.mux_flavour)} | {trim.mux_w:g} | "
        f"{trim.mux_l:g} | {trim.mux_fingers} per gate, 30 gates |",
        f"| mux pfet, each finger | {kit.model_for('pfet', 'standard')} | {trim.pull_up_w:g} | "
        f"{trim.pull_up_l:g} | {trim.mux_fingers} per gate, 30 gates |",
        f"| precharge | {kit.model_for('nfet', trim.precharge_flavour)} | {trim.precharge_w:g} | "
        f"{trim.precharge_l:g} | one per column |",
        f"| TRIM inverter nfet | {kit.model_for('nfet', 'standard')} | {trim.inverter_n[0]:g} | "
        f"{trim.inverter_n[1]:g} | 4 |",
        f"| TRIM inverter pfet | {kit.model_for('pfet', 'standard')} | {trim.inverter_p[0]:g} | "
        f"{trim.inverter_p[1]:g} | 4 |",
    ]


def schematic_texts(description, trim):
    from jambit.cells import bit as bits
    from jambit.cells import column as columns
    from jambit.cells import slice as slices
    from jambit.cells import trim as trims
    from jambit.core import netlist

    sizes, flavours = sizing.read_sized(sizing.sized_path(description), description)
    bit = bits.bit_cell(description, sizes, flavours)
    trim_cell = trims.trim_cell(trim)
    column = columns.column_cell(bit, trim)
    return (netlist.text(slices.slice_cell(column, trim_cell)), "", netlist.text(trim_cell))


EXTRACTED = ROOT / "build" / "extracted"


def extracted_texts(folder=EXTRACTED):
    texts = []
    for name in ("sram5t_slice", "sram5t_column", "sram5t_trim"):
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise ValueError(f"{path}: no extracted netlist (run make, which runs signoff extract)")
        texts.append(path.read_text())
    return tuple(texts)


# BITLINE CAPACITANCE

CAP_BIAS_V = 0.5  # near VPC
CAP_CURRENT_A = 10e-6
CAP_TIME_NS = 1.0
CAP_FREQUENCY = 1e6


def capacitance_deck(column_text, vdd, method):
    """One column with PRE and every word line low, its bitline at CAP_BIAS_V.

    method "ac" reads the bitline's admittance, "charge" the slope under a current step;
    both print bitline_ff.
    """
    rows = " ".join("0" for _ in range(16))
    lines = [column_text.rstrip(), f"VDD vdd 0 {vdd:g}", "VVPC vpc 0 0",
             f"XCOLUMN bl {rows} 0 vpc vdd 0 sram5t_column"]
    if method == "ac":
        lines.append(f"VBL bl 0 DC {CAP_BIAS_V:g} AC 1")
        commands = [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                    f"let bitline_ff = -imag(i(VBL)) / (2 * 3.14159265358979 * {CAP_FREQUENCY:g}) * 1e15",
                    "print bitline_ff"]
    elif method == "charge":
        lines += [f"IBL 0 bl PWL(0 0 1p {CAP_CURRENT_A:g} {CAP_TIME_NS:g}n {CAP_CURRENT_A:g})",
                  f".ic v(bl)={CAP_BIAS_V:g}"]
        commands = [f"tran 1p {CAP_TIME_NS:g}n",
                    "meas tran start FIND v(bl) AT=0.1n",
                    f"meas tran stop FIND v(bl) AT={CAP_TIME_NS:g}n",
                    f"let bitline_ff = {CAP_CURRENT_A:g} * ({CAP_TIME_NS:g}e-9 - 0.1e-9) / (stop - start) * 1e15",
                    "print bitline_ff"]
    else:
        raise ValueError(f"capacitance method {method!r} is not ac or charge")
    return "\n".join(lines), "\n".join(commands), ("bitline_ff",)


# EXTRACTED PARASITICS

def wiring_ff(text, cell):
    """Extracted wiring capacitance of every net of cell, in fF (coupling counted on both)."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    found = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) != 4:
            raise ValueError(f"garbled capacitor line: {line.strip()}")
        try:
            value = float(words[3]) * 1e15
        except ValueError:
            raise ValueError(f"garbled capacitor value: {line.strip()}")
        for net in words[1:3]:
            found[net] = found.get(net, 0.0) + value
    return found


def measured_parasitics(trim, texts, corner="ss"):
    """The [precharge] capacitances as the extracted netlists have them."""
    slice_text, column_text, trim_text = texts
    jobs = [ngspice_job(f"bitline {method}", capacitance_deck(column_text, 1.8, method))
            for method in ("ac", "charge")]
    from jambit.core import ngspice
    ac, charge = ngspice.run_many(jobs, workers=2)
    wiring = wiring_ff(trim_text, "sram5t_trim")
    chain = ladder_chain(trim_text, top=ladder_top(trim))
    inner = [net for net in chain.nodes[1:-1]]
    code = trim.codes[corner]
    path = [f"m{level}_{code >> level}" for level in range(1, LEVELS)] + ["VPC"]
    missing = [net for net in path if net not in wiring]
    if missing:
        raise ValueError(f"no extracted wiring on the mux path nets {', '.join(missing)}")
    return {
        "bitline_ff": ac.values["bitline_ff"],
        "bitline_ff_charge": charge.values["bitline_ff"],
        "node_ff": sum(wiring.get(net, 0.0) for net in inner) / len(inner) / trim.strings,
        "tap_ff": wiring.get(chain.nodes[trim.position(code)], 0.0),
        "path_ff": sum(wiring[net] for net in path),
    }


def ngspice_job(title, deck, **options):
    from jambit.core import ngspice
    netlist, commands, names = deck
    return ngspice.Job(title, netlist, commands, names, **options)


# RECORDS

def search_table(tried, ladders):
    lines = ["| units | strings | mux fingers | precharge W (um) | longest unit L (um) | "
             "ladder at 25 C (kOhm) |", "|---|---|---|---|---|---|"]
    for trial, found in tried:
        longest = "none settles" if found is None else f"{found.unit_l:g}"
        ohm = "-" if found is None else f"{found.ladder_ohm(25.0) / 1e3:.1f}"
        lines.append(f"| {trial.units} | {trial.strings} | {trial.mux_fingers} | "
                     f"{trial.precharge_w:g} | {longest} | {ohm} |")
    return lines


def write_sizing_record(path, command, description, trim, tried, ladders, rows, seconds):
    par = description.precharge
    lines = ["# Precharge path of sram5t_tile: sizing", "",
             f"Written by `{command}` in {seconds / 60:.0f} min; it also wrote "
             f"`designs/sram5t.trim.toml`. The ladder is a ratio ladder of identical "
             f"res_high_po units between VDD and VSS, in parallel strings joined at the ends and "
             f"the taps, with a 4-level transmission-gate mux and one precharge nfet per column.",
             ""]
    lines += sizes_table(trim)
    lines += ["", "## Rule", "",
              f"After a write of all ones, every bitline of a 16-column tile must settle within "
              f"{SETTLE_V * 1e3:g} mV of VPC in {SETTLE_NS:g} ns at ss and 1.62 V, with the "
              f"least static ladder current. The equations simulate the ladder segment by "
              f"segment with its own capacitance and the mux and precharge devices as a "
              f"quasi-static branch on the fitted device models, at -40 and 125 C with high "
              f"resistors and capacitors. They take the extracted capacitances of the "
              f"description: {par.bitline_ff:g} fF per bitline, {par.node_ff:g} fF of wiring "
              f"per ladder node and string, {par.tap_ff:g} fF on the tap and {par.path_ff:g} fF "
              f"on the mux path. They are held to {DESIGN_NS:g} ns, because they came out up to "
              f"10 % under ngspice on the extracted slice of an earlier sizing "
              f"(`runs/sram5t_precharge_extracted.md` keeps the comparison of this one).", "",
              "Each candidate gets its longest unit that settles in time, and so its least "
              "current. The unit counts are the VPC study's and the fewest that meet the 0.5 % "
              "step:", "",
              "| units | first tap | corner | code | worst centring residual (mV) | at |",
              "|---|---|---|---|---|---|"]
    for units, ladder in ladders.items():
        for corner, (residual, vdd, temp) in ladder.residuals.items():
            lines.append(f"| {units} | {ladder.first} | {corner} | {ladder.codes[corner]} | "
                         f"{1e3 * residual:.1f} | {vdd:.2f} V, {temp:g} C |")
    lines += ["", "The residual is VPC at the corner's code against the window centre of the "
              "equations, over the three supplies and both temperature extremes, as in the VPC "
              "study. These codes, and those of the equation figures below, are the sizing's "
              "estimates for its candidates. The committed codes come from the calibration view "
              f"`{trim_view.VIEW.relative_to(ROOT)}`, and `runs/sram5t_precharge_extracted.md` "
              "gives the settling at them."]
    lines += [""] + search_table(tried, ladders)
    lines += ["", "## Equation figures", "",
              "| corner | supply (V) | temp (C) | resistors | code | settling (ns) | "
              "ladder current (uA) | tap (mV) | ladder source (kOhm) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['corner']} | {r['vdd']:.2f} | {r['temp']:g} | {r['passives']} | "
                     f"{r['code']} | {r['settle_ns']:.1f} | {r['ladder_ua']:.1f} | "
                     f"{1e3 * r['tap']:.1f} | {r['source_kohm']:.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def command_description(path):
    """The description a precharge command runs on, and the design's name for its records;
    exit when it has no [precharge] table."""
    description = descriptions.load(path)
    if description.precharge is None:
        raise SystemExit(f"{path}: no [precharge] table")
    return description, description.name.replace("_cell", "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Size the precharge path.")
    parser.add_argument("description")
    args = parser.parse_args(argv)
    command = f"{COMMAND} " + " ".join(argv if argv is not None else sys.argv[1:])
    started = time.perf_counter()
    description, name = command_description(args.description)
    sizes, flavours = sizing.read_sized(sizing.sized_path(description), description)
    trim, tried, ladders = size(description, sizes, flavours)
    write_trim(trim_path(description), trim, command)
    print(f"wrote {trim_path(description)}")
    rows = []
    for corner, vdd, temp, passives in REPORT_POINTS:
        row = {"corner": corner, "vdd": vdd, "temp": temp, "passives": passives or "typical",
               "code": trim.codes[corner]}
        row.update(equation_row(trim, corner, vdd, temp, passives, description.precharge))
        rows.append(row)
    path = write_sizing_record(ROOT / "runs" / f"{name}_precharge.md", command, description,
                               trim, tried, ladders, rows, time.perf_counter() - started)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
