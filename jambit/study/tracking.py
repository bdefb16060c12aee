import math
from dataclasses import dataclass, replace

import numpy

from jambit.core import kit, ngspice
from jambit.study import trim_rule, verify

TAPS = trim_rule.CODES
STEP_LIMIT = 0.005  # tap step as a share of VDD
PASSIVES = (None, "high", "low")  # typical resistors first, then the kit's two crossings
GRID_STEP_V = 0.005  # of the one-port tables
TEST_VDD = 1.80
TEST_TEMP = 25.0
SPARE_CODES = 1  # kept free at each end of the taps, for extraction and mismatch
WORKERS = 3
CHECK_TOLERANCE_V = 1e-3  # the drawn ladder in ngspice against the table solve
MISMATCH_SAMPLES = 40
SECOND_GAIN_V = 0.5e-3  # a second element must lower the worst offset by more than this


def passive_label(passives):
    return {None: "typical R", "high": "high R", "low": "low R"}[passives]


# ONE-PORTS AT THE LADDER ENDS
# Each element is tabulated as the current one copy delivers into the ladder's top (a top
# element) or takes from its bottom (a bottom element), against the end node's voltage.

@dataclass(frozen=True)
class Element:
    kind: str  # section, nsection, replica, pdiode, ndiode
    end: str  # top or bottom
    devices: tuple  # (type, model, w, l) of one copy

    @property
    def key(self):
        return "-".join([self.kind, self.end] + [f"{m}-{w:g}-{l:g}" for _, m, w, l in self.devices])

    def lines(self, node, supply, prefix):
        """One copy, between node and its rail."""
        found = []
        for index, (kind, model, w, l) in enumerate(self.devices):
            name = f"{prefix}_{index}"
            if self.kind == "section":
                found.append(f"{name} {node} 0 {supply} {supply} {model} w={w:g} l={l:g}")
            elif self.kind == "nsection":
                found.append(f"{name} {node} {supply} 0 0 {model} w={w:g} l={l:g}")
            elif self.kind == "pdiode":
                found.append(f"{name} {node} {node} {supply} {supply} {model} w={w:g} l={l:g}")
            elif self.kind == "ndiode":
                found.append(f"{name} {node} {node} 0 0 {model} w={w:g} l={l:g}")
            elif self.kind == "replica":
                rail = f"{supply} {supply}" if kind == "pfet" else "0 0"
                found.append(f"{name} {node} {node} {rail} {model} w={w:g} l={l:g}")
            else:
                raise ValueError(f"unknown element kind {self.kind!r}")
        return found


def section_element(flavour, w, l):
    return Element("section", "top", (("pfet", kit.model_for("pfet", flavour), w, l),))


def nsection_element(flavour, w, l):
    return Element("nsection", "bottom", (("nfet", kit.model_for("nfet", flavour), w, l),))


def cell_elements(description, sizes, flavours):
    """Replica inverter and diodes from the cell's N2 and P2."""
    n2 = description.device("N2")
    p2 = description.device("P2")
    pull_down = ("nfet", kit.model_for("nfet", flavours.get("N2", n2.flavour)), *sizes["N2"])
    pull_up = ("pfet", kit.model_for("pfet", flavours.get("P2", p2.flavour)), *sizes["P2"])
    return {"replica-top": Element("replica", "top", (pull_down, pull_up)),
            "pdiode": Element("pdiode", "top", (pull_up,)),
            "ndiode": Element("ndiode", "bottom", (pull_down,))}


@dataclass
class Tables:
    grid: dict  # vdd -> node voltages, V
    current: dict  # (element key, corner, temp, vdd) -> A per copy on the grid


def table_deck(elements, vdds):
    lines = ["Vsup sup 0 1.8", "Vf f 0 0"]
    for index, element in enumerate(elements):
        node = f"e{index}"
        lines.append(f"Vm{index} {node} f 0" if element.end == "top" else f"Vm{index} f {node} 0")
        lines += element.lines(node, "sup", f"X{index}")
    commands = []
    for number, vdd in enumerate(vdds):
        vectors = " ".join(f"i(vm{i})" for i in range(len(elements)))
        commands += [f"alter vsup dc = {vdd:g}", f"dc vf 0 {vdd:g} {GRID_STEP_V:g}",
                     f"wrdata table{number}.txt {vectors}"]
    return "\n".join(lines), "\n".join(commands)


def tabulate(elements, corners, temps, vdds, workers=WORKERS):
    """Currents of every element at every corner, temperature and supply, from ngspice."""
    elements = list(dict.fromkeys(elements))
    if not elements:
        raise ValueError("no elements to tabulate")
    netlist, commands = table_deck(elements, vdds)
    columns = [f"i(vm{i})" for i in range(len(elements))]
    jobs = [ngspice.Job(title=f"one-ports {corner} {temp:g}C", netlist=netlist, commands=commands,
                        corner=corner, temp=temp,
                        vectors={f"table{n}.txt": ["v-sweep"] + columns for n in range(len(vdds))})
            for corner in corners for temp in temps]
    results = ngspice.run_many(jobs, workers=workers)
    grid, current = {}, {}
    for job, result in zip(jobs, results):
        corner, temp = job.corner, job.temp
        for number, vdd in enumerate(vdds):
            table = result.vectors[f"table{number}.txt"]
            expected = numpy.arange(round(vdd / GRID_STEP_V) + 1) * GRID_STEP_V
            if len(table["v-sweep"]) != expected.size or numpy.max(
                    numpy.abs(table["v-sweep"] - expected)) > 1e-6:
                raise ngspice.SimulationError(f"{job.title}: sweep at {vdd:g} V is not the grid")
            grid[vdd] = expected
            for element, column in zip(elements, columns):
                current[(element.key, corner, temp, vdd)] = table[column]
    return Tables(grid, current)


def unit_deck(unit):
    return (f"Vu a 0 0.01\nXU a 0 0 {unit.model} l={unit.l:g}",
            "op\nlet unit_ohm = 0.01 / (-i(vu))\nprint unit_ohm")


def unit_ohms(unit, temps, workers=WORKERS):
    """The drawn unit's resistance in ngspice at every passive corner and temperature."""
    netlist, commands = unit_deck(unit)
    jobs = [ngspice.Job(title=f"unit {passive_label(p)} {t:g}C", netlist=netlist,
                        commands=commands, names=("unit_ohm",), corner="tt", temp=t, passives=p)
            for p in PASSIVES for t in temps]
    results = ngspice.run_many(jobs, workers=workers)
    return {(job.passives, job.temp): result.values["unit_ohm"]
            for job, result in zip(jobs, results)}


# LADDER SOLVE

@dataclass(frozen=True)
class Source:
    option: str  # replica, diode, ratio, section
    top: tuple  # ((Element, copies), ...), empty for VDD
    bottom: tuple  # empty for VSS
    unit: object  # jambit.study.vpc.Unit, drawn res_high_po
    units: int  # per string
    strings: int
    first: int  # units below the tap of code 0
    spacing: int = 1

    def __post_init__(self):
        if self.units < 1 or self.strings < 1 or self.spacing < 1:
            raise ValueError("a ladder needs units, strings and a tap spacing of at least 1")
        if self.first < 0 or self.first + self.spacing * (TAPS - 1) > self.units:
            raise ValueError(f"taps from unit {self.first} in steps of {self.spacing} do not "
                             f"fit a string of {self.units} units")
        for element, copies in self.top + self.bottom:
            if copies <= 0:
                raise ValueError(f"{element.kind}: copies must be above zero")

    @property
    def positions(self):
        return self.first + self.spacing * numpy.arange(TAPS)

    def ladder_ohm(self, ohms, passives, temp):
        return self.units * ohms[(passives, temp)] / self.strings


def _end_current(parts, tables, corner, temp, vdd):
    total = numpy.zeros_like(tables.grid[vdd])
    for element, copies in parts:
        key = (element.key, corner, temp, vdd)
        if key not in tables.current:
            raise KeyError(f"no table for {element.kind} at {corner} {temp:g} C {vdd:g} V")
        total = total + copies * tables.current[key]
    return total


def _root(grid, residual):
    """Where a residual that falls along the grid crosses zero, by linear interpolation."""
    above = residual > 0
    if not above[0] or above[-1]:
        raise ValueError("the ladder's end levels lie outside the supply")
    k = int(numpy.flatnonzero(above)[-1])
    r0, r1 = residual[k], residual[k + 1]
    return grid[k] + (grid[k + 1] - grid[k]) * r0 / (r0 - r1)


def ends(source, tables, ohms, corner, passives, temp, vdd):
    """Bottom and top end levels of the ladder (V) and its current (A)."""
    resistance = source.ladder_ohm(ohms, passives, temp)
    if not (source.top or source.bottom):
        return 0.0, vdd, vdd / resistance
    grid = tables.grid[vdd]
    if not source.bottom:
        top = _root(grid, _end_current(source.top, tables, corner, temp, vdd) - grid / resistance)
        return 0.0, top, top / resistance
    sink = _end_current(source.bottom, tables, corner, temp, vdd)
    if not source.top:
        bottom = _root(grid, (vdd - grid) / resistance - sink)
        return bottom, vdd, (vdd - bottom) / resistance
    delivered = _end_current(source.top, tables, corner, temp, vdd)
    tops = grid + sink * resistance
    residual = numpy.interp(tops, grid, delivered, right=-numpy.inf) - sink
    bottom = _root(grid, numpy.nan_to_num(residual, neginf=-1.0))
    current = float(numpy.interp(bottom, grid, sink))
    return bottom, bottom + current * resistance, current


def tap_levels(source, bottom, top):
    return bottom + (top - bottom) * source.positions / source.units


# THE TESTER'S TRIM

@dataclass
class Die:
    corner: str
    passives: str
    code: int
    ratio: float  # unquantised share of the span that centres VPC at the test condition
    offsets: dict  # (vdd, temp) -> V, VPC at the code minus the window centre
    unquantised: dict  # the same at the unquantised ratio
    currents: dict  # (vdd, temp) -> ladder current, A
    steps: dict  # (vdd, temp) -> tap step, V

    @property
    def worst(self):
        return max(self.offsets.items(), key=lambda item: abs(item[1]))

    @property
    def worst_unquantised(self):
        return max(self.unquantised.items(), key=lambda item: abs(item[1]))


def trim_die(source, tables, ohms, windows, corner, passives, vdds, temps):
    """One die trimmed at the test condition by the production rule, then judged everywhere."""
    v_lo, v_hi = windows[(corner, TEST_VDD, TEST_TEMP)]
    bottom, top, _ = ends(source, tables, ohms, corner, passives, TEST_TEMP, TEST_VDD)
    choice = trim_rule.choose_code(list(tap_levels(source, bottom, top)), v_lo, v_hi)
    centre = (v_lo + v_hi) / 2
    ratio = (centre - bottom) / (top - bottom)
    offsets, unquantised, currents, steps = {}, {}, {}, {}
    for temp in temps:
        for vdd in vdds:
            bottom, top, current = ends(source, tables, ohms, corner, passives, temp, vdd)
            low, high = windows[(corner, vdd, temp)]
            middle = (low + high) / 2
            level = tap_levels(source, bottom, top)[choice.code]
            offsets[(vdd, temp)] = level - middle
            unquantised[(vdd, temp)] = bottom + (top - bottom) * ratio - middle
            currents[(vdd, temp)] = current
            steps[(vdd, temp)] = (top - bottom) * source.spacing / source.units
    return Die(corner, passives, choice.code, ratio, offsets, unquantised, currents, steps)


@dataclass
class Evaluation:
    source: Source
    dies: list

    @property
    def worst(self):
        return max(self.dies, key=lambda d: abs(d.worst[1]))

    @property
    def worst_offset(self):
        return abs(self.worst.worst[1])

    @property
    def worst_unquantised(self):
        return max(abs(d.worst_unquantised[1]) for d in self.dies)

    @property
    def bound(self):
        """Unquantised offset plus half the die's largest tap step: what any tap placement
        can leave, where the worst offset is what this placement left."""
        return max(abs(d.worst_unquantised[1]) + max(d.steps.values()) / 2 for d in self.dies)

    @property
    def codes_inside(self):
        """Every die's unquantised ratio lies between the end taps."""
        low = self.source.positions[0] / self.source.units
        high = self.source.positions[-1] / self.source.units
        return all(low <= d.ratio <= high for d in self.dies)


def evaluate(source, tables, ohms, windows, corners, vdds, temps):
    dies = [trim_die(source, tables, ohms, windows, c, p, vdds, temps)
            for c in corners for p in PASSIVES]
    return Evaluation(source, dies)


def choose(evaluations, order):
    """Option of least worst quantised offset; within 1 mV the earlier in order wins."""
    if not evaluations:
        raise ValueError("no option was evaluated")
    unknown = set(evaluations) - set(order)
    if unknown:
        raise ValueError(f"options {sorted(unknown)} are not in the order {order}")
    least = min(e.worst_offset for e in evaluations.values())
    return next(o for o in order if o in evaluations
                and evaluations[o].worst_offset <= least + 1e-3)


# TAPS

def place_taps(source, tables, ohms, windows, corners, vdds, temps, units=None):
    """Taps centred on the dies' ratios at the test condition, with a spare code at each end.

    Returns the source on `units` units per string (the least that meets the step limit when
    None), that least count, the most units (finest step) whose taps still hold every die, and
    the dies' ratios. Where the dies spread wider than the coarsest step can hold, the finest
    count is the least and the end codes clip.
    """
    ratios, spans = [], []
    for corner in corners:
        for passives in PASSIVES:
            v_lo, v_hi = windows[(corner, TEST_VDD, TEST_TEMP)]
            bottom, top, _ = ends(source, tables, ohms, corner, passives, TEST_TEMP, TEST_VDD)
            ratios.append(((v_lo + v_hi) / 2 - bottom) / (top - bottom))
            for temp in temps:
                for vdd in vdds:
                    bottom, top, _ = ends(source, tables, ohms, corner, passives, temp, vdd)
                    spans.append((top - bottom) / (STEP_LIMIT * vdd))
    least = max(int(math.ceil(max(spans) - 1e-9)), TAPS - 1)
    spread = max(ratios) - min(ratios)
    usable = TAPS - 1 - 2 * SPARE_CODES

    def placed(count):
        first = int(round((max(ratios) + min(ratios)) / 2 * count - (TAPS - 1) / 2))
        return min(max(first, 0), count - (TAPS - 1))

    def holds(count):
        first = placed(count)
        low = (first + SPARE_CODES) / count
        high = (first + TAPS - 1 - SPARE_CODES) / count
        return all(low <= r <= high for r in ratios)

    top = int(math.floor(usable / spread)) if spread > 0 else least
    finest = next((count for count in range(top, least - 1, -1) if holds(count)), least)
    units = least if units is None else units
    first = placed(units)
    return replace(source, units=units, first=first, spacing=1), least, finest, ratios


# SECTION SEARCH
# The search works on unquantised offsets, each die trimmed to its own window centre at the
# test condition, because the taps are placed afterwards for the design that wins.

@dataclass
class Candidate:
    source: Source
    worst: float  # V, largest unquantised |offset| over every die and point
    at: tuple  # (corner, passives, vdd, temp)
    share: float  # of the drop taken by the elements at tt, 1.80 V, 25 C, typical resistors


def unquantised_worst(source, tables, ohms, windows, corners, vdds, temps):
    worst, at = -1.0, None
    for corner in corners:
        for passives in PASSIVES:
            v_lo, v_hi = windows[(corner, TEST_VDD, TEST_TEMP)]
            bottom, top, _ = ends(source, tables, ohms, corner, passives, TEST_TEMP, TEST_VDD)
            ratio = ((v_lo + v_hi) / 2 - bottom) / (top - bottom)
            for temp in temps:
                for vdd in vdds:
                    bottom, top, _ = ends(source, tables, ohms, corner, passives, temp, vdd)
                    low, high = windows[(corner, vdd, temp)]
                    offset = bottom + (top - bottom) * ratio - (low + high) / 2
                    if abs(offset) > worst:
                        worst, at = abs(offset), (corner, passives, vdd, temp, offset)
    return worst, at


def share(source, tables, ohms, corner="tt"):
    bottom, top, _ = ends(source, tables, ohms, corner, None, TEST_TEMP, TEST_VDD)
    return 1 - (top - bottom) / TEST_VDD


def search_counts(base, role, element, counts, tables, ohms, windows, corners, vdds, temps):
    """The count of one element, added at its end of base, with the least worst offset."""
    best = None
    for copies in counts:
        part = ((element, copies),)
        source = (replace(base, top=base.top + part) if role == "top"
                  else replace(base, bottom=base.bottom + part))
        try:
            worst, at = unquantised_worst(source, tables, ohms, windows, corners, vdds, temps)
        except ValueError:
            continue  # ends outside the supply: the element is too weak
        if best is None or worst < best.worst - 1e-9:
            best = Candidate(source, worst, at, share(source, tables, ohms))
    return best


def finger_counts(most):
    return sorted({int(round(c)) for c in numpy.geomspace(1, most, 40)})


# THE DRAWN LADDER IN NGSPICE

def ladder_netlist(source):
    """The source with every unit and copy as a kit instance, strings joined at taps and ends."""
    lines = ["Vsup sup 0 1.8"]
    top = "lt" if source.top else "sup"
    bottom = "lb" if source.bottom else "0"
    for group, (parts, node) in enumerate(((source.top, top), (source.bottom, bottom))):
        for number, (element, copies) in enumerate(parts):
            if int(copies) != copies:
                raise ValueError(f"{element.kind}: {copies} copies is not a whole number")
            for copy in range(int(copies)):
                lines += element.lines(node, "sup", f"XE{group}_{number}_{copy}")
    taps = {int(p): f"t{k}" for k, p in enumerate(source.positions)}
    for string in range(source.strings):
        for unit in range(source.units):
            low = bottom if unit == 0 else taps.get(unit, f"n{string}_{unit}")
            high = top if unit == source.units - 1 else taps.get(unit + 1, f"n{string}_{unit + 1}")
            lines.append(f"XR{string}_{unit} {low} {high} 0 {source.unit.model} "
                         f"l={source.unit.l:g}")
    return "\n".join(lines)


def ladder_job(source, corner, passives, temp, vdds, seed=None, section=None):
    vectors = " ".join(f"v(t{k})" for k in range(TAPS))
    sweep = f"dc vsup {vdds[0]:g} {vdds[-1]:g} {(vdds[-1] - vdds[0]) / (len(vdds) - 1):g}"
    commands = "\n".join([sweep, f"wrdata taps.txt {vectors} i(vsup)"])
    title = f"ladder {corner} {passive_label(passives)} {temp:g}C" + (
        f" seed {seed}" if seed is not None else "")
    return ngspice.Job(title=title, netlist=ladder_netlist(source), commands=commands,
                       corner=corner, temp=temp, passives=passives, seed=seed, section=section,
                       vectors={"taps.txt": ["v-sweep"] + [f"v(t{k})" for k in range(TAPS)]
                                + ["i(vsup)"]})


def simulate_ladder(source, dies, temps, vdds, seed=None, section=None, workers=WORKERS):
    """Tap levels (V, codes by supply) and supply current of each die at each temperature."""
    jobs = [ladder_job(source, corner, passives, temp, vdds, seed, section)
            for corner, passives in dies for temp in temps]
    results = ngspice.run_many(jobs, workers=workers)
    found = {}
    for job, result in zip(jobs, results):
        table = result.vectors["taps.txt"]
        if len(table["v-sweep"]) != len(vdds):
            raise ngspice.SimulationError(f"{job.title}: {len(table['v-sweep'])} supplies, "
                                          f"expected {len(vdds)}")
        levels = numpy.array([table[f"v(t{k})"] for k in range(TAPS)])
        for index, vdd in enumerate(vdds):
            found[(job.corner, job.passives, job.temp, vdd)] = (levels[:, index],
                                                                -table["i(vsup)"][index])
    return found


def check_ladder(source, tables, ohms, corners, vdds, temps, workers=WORKERS):
    """Largest difference between the drawn ladder's taps in ngspice and the table solve."""
    dies = [(c, p) for c in corners for p in PASSIVES]
    simulated = simulate_ladder(source, dies, temps, vdds, workers=workers)
    worst = 0.0
    for (corner, passives, temp, vdd), (levels, _) in simulated.items():
        bottom, top, _ = ends(source, tables, ohms, corner, passives, temp, vdd)
        worst = max(worst, float(numpy.max(numpy.abs(levels - tap_levels(source, bottom, top)))))
    return worst, simulated


@dataclass
class Sample:
    seed: int
    code: int
    offsets: dict  # (vdd, temp) -> V

    @property
    def worst(self):
        return max(self.offsets.items(), key=lambda item: abs(item[1]))


def mismatch(source, windows, vdds, temps, samples=MISMATCH_SAMPLES, workers=WORKERS):
    """The drawn ladder and its elements under mismatch at tt, each sample trimmed at test.

    The same netlist and seed give the same draws at every temperature."""
    found = []
    for seed in range(1, samples + 1):
        found.append(simulate_ladder(source, [("tt", None)], temps, vdds, seed=seed,
                                     section="tt_mm", workers=workers))
    result = []
    v_lo, v_hi = windows[("tt", TEST_VDD, TEST_TEMP)]
    for seed, levels in enumerate(found, start=1):
        code = trim_rule.choose_code(list(levels[("tt", None, TEST_TEMP, TEST_VDD)][0]),
                                     v_lo, v_hi).code
        offsets = {}
        for temp in temps:
            for vdd in vdds:
                low, high = windows[("tt", vdd, temp)]
                offsets[(vdd, temp)] = levels[("tt", None, temp, vdd)][0][code] - (low + high) / 2
        result.append(Sample(seed, code, offsets))
    return result


# WINDOWS OF THE SCHEMATIC CELL

def window_edges(description, sizes, flavours, corners, vdds, temps, workers=WORKERS):
    """V_lo and V_hi in V at every point, from the clamp sweeps of jambit.study.verify."""
    points = [(c, v, t) for c in corners for v in vdds for t in temps]
    records = verify.run_points(description, sizes, flavours, points, workers=workers,
                                benches=("window",))
    found = {}
    for record in records:
        point = (record["corner"], record["vdd"], record["temp"])
        if record["error"]:
            raise ngspice.SimulationError(f"window at {point}: {record['error']}")
        v_lo, v_hi = record["v_lo_mv"], record["v_hi_mv"]
        if not (math.isfinite(v_lo) and math.isfinite(v_hi)):
            raise ngspice.SimulationError(f"window at {point} has an open edge")
        found[point] = (1e-3 * v_lo, 1e-3 * v_hi)
    return found
