import argparse
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from jambit.cells import bit as bits
from jambit.core import description as descriptions
from jambit.core import ngspice
from jambit.core.errors import DescriptionError
from jambit.study import driver, level, precharge, sizing, tracking, verify, vpc, window

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python -m jambit.study.assist"
TEST_POINT = (tracking.TEST_VDD, tracking.TEST_TEMP)
SIGNOFF_TEMPS = (-40.0, 125.0)  # of the read_margin and vpc_centring rows
# the specification's dies: ss with high resistors, ff with low ones, the rest typical
SIGNOFF_DIES = (("tt", None), ("ss", "high"), ("ff", "low"), ("sf", None), ("fs", None))
# the level's error that no simulation here holds (generator mismatch and extraction); it
# moves the window centre by the centre's slope against dV
LEVEL_TOLERANCE_V = 0.005
CODE_TIE_V = 1e-9
SECTION_FINGERS = 60  # most fingers searched for the re-chosen section


def dv_grid(top=0.24):
    """dV in 10 mV steps from 0 to top, 5 mV steps from 0.08 to 0.14 V; past 0.20 V the grid
    covers the generator's top codes at 1.98 V."""
    coarse = {round(0.01 * step, 3) for step in range(int(round(top / 0.01)) + 1)}
    fine = {round(0.08 + 0.005 * step, 3) for step in range(13)}
    return tuple(sorted(coarse | fine))


def dies(corners):
    return [(corner, passives) for corner in corners for passives in tracking.PASSIVES]


def die_label(die):
    corner, passives = die
    return f"{corner}, {tracking.passive_label(passives)}"


# THE GENERATOR'S CODE PER DIE
# levels: {(corner, passives, vdd, temp, code): dV in V}. The tester sets the generator's code at
# the test condition, as it sets TRIM, by one of two rules.

def _codes(levels, die):
    found = sorted({key[4] for key in levels if key[:2] == die})
    if not found:
        raise ValueError(f"no generator levels for {die_label(die)}")
    return found


def level_at(levels, die, vdd, temp, code):
    key = (*die, vdd, temp, code)
    if key not in levels:
        raise ValueError(f"no generator level for {die_label(die)} at {vdd:g} V, {temp:g} C, "
                         f"code {code}")
    return levels[key]


def nearest_code(levels, die, target):
    """Code whose dV at the test condition is nearest target; ties go to the lower code."""
    return min(_codes(levels, die),
               key=lambda code: (round(abs(level_at(levels, die, *TEST_POINT, code) - target)
                                       / CODE_TIE_V), code))


def width_code(levels, grid, die, half):
    """Least code whose half-window at the test condition reaches half; else the widest."""
    codes = _codes(levels, die)
    widths = []
    for code in codes:
        dv = level_at(levels, die, *TEST_POINT, code)
        v_lo, v_hi = window.interpolated(grid, die[0], *TEST_POINT, dv)
        if (v_hi - v_lo) / 2 >= half - CODE_TIE_V:
            return code
        widths.append(((v_hi - v_lo) / 2, -code))
    return -max(widths)[1]


RULES = ("level", "width")


def code_of(rule, target, levels, grid, die):
    if rule == "level":
        return nearest_code(levels, die, target)
    if rule == "width":
        return width_code(levels, grid, die, target)
    raise ValueError(f"unknown rule {rule!r} (expected one of {', '.join(RULES)})")


# WINDOWS UNDER THE ASSIST

def die_windows(grid, levels, die, code, vdds, temps):
    """{(corner, vdd, temp): (V_lo, V_hi)} of one die at its code, and its dV per point."""
    corner = die[0]
    windows, dvs = {}, {}
    for vdd in vdds:
        for temp in temps:
            dv = level_at(levels, die, vdd, temp, code)
            windows[(corner, vdd, temp)] = window.interpolated(grid, corner, vdd, temp, dv)
            dvs[(vdd, temp)] = dv
    return windows, dvs


# THE VPC SOURCE UNDER THE ASSIST

def _table(path, missing):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})") from None


def read_drawn(path):
    """The drawn ladder and section from designs/<name>.source.trim.toml."""
    found = precharge.entries(path, _table(path, "no drawn source sizes"), {
        "units": int, "first": int, "strings": int, "unit_w": float, "unit_l": float,
        "section_flavour": str, "section_w": float, "section_l": float, "section_fingers": int})
    element = tracking.section_element(found["section_flavour"], found["section_w"],
                                       found["section_l"])
    unit = vpc.Unit(found["unit_w"], found["unit_l"])
    return tracking.Source("section", ((element, found["section_fingers"]),), (), unit,
                           found["units"], found["strings"], found["first"])


def unquantised_worst(source, tables, ohms, windows, vdds, temps):
    """Largest |VPC - centre| over the dies, each trimmed to its own centre at the test
    condition; windows: {die: {(corner, vdd, temp): (V_lo, V_hi)}}."""
    worst, at = -1.0, None
    for (corner, passives), own in windows.items():
        v_lo, v_hi = own[(corner, *TEST_POINT)]
        bottom, top, _ = tracking.ends(source, tables, ohms, corner, passives, TEST_POINT[1],
                                       TEST_POINT[0])
        ratio = ((v_lo + v_hi) / 2 - bottom) / (top - bottom)
        for vdd in vdds:
            for temp in temps:
                bottom, top, _ = tracking.ends(source, tables, ohms, corner, passives, temp, vdd)
                low, high = own[(corner, vdd, temp)]
                offset = bottom + (top - bottom) * ratio - (low + high) / 2
                if abs(offset) > worst:
                    worst, at = abs(offset), (corner, passives, vdd, temp, offset)
    return worst, at


def search_fingers(source, tables, ohms, windows, vdds, temps, most=SECTION_FINGERS):
    """The drawn section's finger count of least unquantised worst offset."""
    element = source.top[0][0]
    best = None
    for fingers in range(1, most + 1):
        candidate = replace(source, top=((element, fingers),))
        try:
            worst, at = unquantised_worst(candidate, tables, ohms, windows, vdds, temps)
        except ValueError:
            continue  # ends outside the supply
        if best is None or worst < best[1] - 1e-9:
            best = (candidate, worst, at)
    if best is None:
        raise ValueError("no finger count keeps the ladder's ends inside the supply")
    return best


def ratios(source, tables, ohms, windows):
    """Each die's share of the ladder that centres VPC at the test condition."""
    found = {}
    for (corner, passives), own in windows.items():
        v_lo, v_hi = own[(corner, *TEST_POINT)]
        bottom, top, _ = tracking.ends(source, tables, ohms, corner, passives, TEST_POINT[1],
                                       TEST_POINT[0])
        found[(corner, passives)] = ((v_lo + v_hi) / 2 - bottom) / (top - bottom)
    return found


def place_taps(source, shares):
    """The 16 taps on the drawn units, centred on the dies' shares, and the dies whose share
    falls outside the spare codes."""
    middle = (max(shares.values()) + min(shares.values())) / 2
    first = int(round(middle * source.units - (tracking.TAPS - 1) / 2))
    first = min(max(first, 1), source.units - tracking.TAPS)
    placed = replace(source, first=first, spacing=1)
    low = (first + tracking.SPARE_CODES) / source.units
    high = (first + tracking.TAPS - 1 - tracking.SPARE_CODES) / source.units
    outside = [die for die, share in shares.items() if not low <= share <= high]
    return placed, outside


# JUDGEMENT

@dataclass
class DieResult:
    die: tuple
    code: int  # the generator's
    trim: int  # VPC
    dvs: dict  # (vdd, temp) -> V
    windows: dict  # (vdd, temp) -> (V_lo, V_hi)
    offsets: dict  # (vdd, temp) -> VPC less the centre, V, quantised
    slopes: dict  # (vdd, temp) -> centre against dV, V/V
    needs: dict  # (vdd, temp) -> least margin of the budget, V

    def margin(self, point):
        v_lo, v_hi = self.windows[point]
        return (v_hi - v_lo) / 2 - abs(self.offsets[point])

    def centring(self, point):
        """Quantised offset plus the centre's move over the level's tolerance."""
        return abs(self.offsets[point]) + abs(self.slopes[point]) * LEVEL_TOLERANCE_V

    def points(self, temps=SIGNOFF_TEMPS):
        return [point for point in self.offsets if point[1] in temps]

    def least_margin(self, temps=SIGNOFF_TEMPS):
        return min(((self.margin(p), p) for p in self.points(temps)), key=lambda item: item[0])

    def margin_slack(self, temps=SIGNOFF_TEMPS):
        return min(((self.margin(p) - self.needs[p], p) for p in self.points(temps)),
                   key=lambda item: item[0])

    def worst_offset(self, temps=SIGNOFF_TEMPS):
        return max(((abs(self.offsets[p]), p) for p in self.points(temps)),
                   key=lambda item: item[0])

    def worst_centring(self, temps=SIGNOFF_TEMPS):
        return max(((self.centring(p), p) for p in self.points(temps)), key=lambda item: item[0])


def mismatch_terms(description, sizes, flavours, corners, vdds, temps):
    """Each side's mismatch term (V) of the cell study's budget at every point: its sigmas of
    both edges from the equations, with the word line at VDD."""
    study = description.study
    terms = {}
    for corner in corners:
        for vdd in vdds:
            for temp in temps:
                found = sizing.point_figures(description, sizes, flavours,
                                             sizing.Point(corner, vdd, temp), writes=False,
                                             extras=False)
                sigma = max(float(numpy.asarray(found["sigma_v_lo_mv"]).reshape(-1)[0]),
                            float(numpy.asarray(found["sigma_v_hi_mv"]).reshape(-1)[0]))
                terms[(corner, vdd, temp)] = 1e-3 * study.mismatch_sigmas * sigma
    return terms


def need(description, terms, corner, vdd, temp):
    """Least margin at a point: the row, the extraction allowance and the mismatch term."""
    study = description.study
    return 1e-3 * (study.read_margin_mv + study.extraction_mv) + terms[(corner, vdd, temp)]


# ONE DESIGN: A RULE, ITS TARGET, THE SECTION AND TAPS RE-CHOSEN

@dataclass
class Design:
    rule: str
    target: float  # V: the level for rule "level", the half-window for rule "width"
    source: object  # tracking.Source, re-chosen
    share: float  # of the supply taken by the section at tt, 1.80 V, 25 C, typical R
    unquantised: tuple  # (worst V, (corner, passives, vdd, temp, offset))
    outside: list  # dies whose share falls outside the spare codes
    results: dict  # die -> DieResult

    def signoff(self):
        return [self.results[die] for die in SIGNOFF_DIES]

    def margin_slack(self, chosen=None):
        """(slack V, die, point) of least margin less its budget over the dies."""
        chosen = self.signoff() if chosen is None else chosen
        return min(((r.margin_slack()[0], r.die, r.margin_slack()[1]) for r in chosen),
                   key=lambda item: item[0])

    def centring_slack(self, limit, chosen=None):
        chosen = self.signoff() if chosen is None else chosen
        return min(((limit - r.worst_centring()[0], r.die, r.worst_centring()[1])
                    for r in chosen), key=lambda item: item[0])

    def score(self, limit):
        return min(self.margin_slack()[0], self.centring_slack(limit)[0])


def design(rule, target, levels, grid, drawn, tables, ohms, terms, description, corners, vdds,
           temps):
    every = dies(corners)
    codes = {die: code_of(rule, target, levels, grid, die) for die in every}
    windows, dvs = {}, {}
    for die in every:
        windows[die], dvs[die] = die_windows(grid, levels, die, codes[die], vdds, temps)
    source, worst, at = search_fingers(drawn, tables, ohms, windows, vdds, temps)
    placed, outside = place_taps(source, ratios(source, tables, ohms, windows))
    results = {}
    for die in every:
        corner, passives = die
        trimmed = tracking.trim_die(placed, tables, ohms, windows[die], corner, passives, vdds,
                                    temps)
        own = {(vdd, temp): windows[die][(corner, vdd, temp)] for vdd in vdds for temp in temps}
        slopes = {point: window.centre_slope(grid, corner, *point, dvs[die][point])
                  for point in own}
        needs = {point: need(description, terms, corner, *point) for point in own
                 if point[1] in SIGNOFF_TEMPS}
        results[die] = DieResult(die, codes[die], trimmed.code, dvs[die], own, trimmed.offsets,
                                 slopes, needs)
    return Design(rule, target, placed, tracking.share(placed, tables, ohms), (worst, at),
                  outside, results)


def rejudged(design_, exact, tables, ohms, vdds, temps):
    """The design again on windows simulated at each die's own level: {(corner, vdd, temp,
    dv): Window}; the section and taps stay as chosen."""
    results = {}
    for die, old in design_.results.items():
        corner, passives = die
        windows = {}
        for vdd in vdds:
            for temp in temps:
                key = (corner, vdd, temp, old.dvs[(vdd, temp)])
                if key not in exact:
                    raise ValueError(f"no window simulated for {die_label(die)} at {vdd:g} V, "
                                     f"{temp:g} C")
                windows[(corner, vdd, temp)] = (exact[key].v_lo, exact[key].v_hi)
        trimmed = tracking.trim_die(design_.source, tables, ohms, windows, corner, passives,
                                    vdds, temps)
        own = {(vdd, temp): windows[(corner, vdd, temp)] for vdd in vdds for temp in temps}
        results[die] = replace(old, trim=trimmed.code, windows=own, offsets=trimmed.offsets)
    return replace(design_, results=results)


def exact_groups(design_):
    """Per corner and temperature, the (vdd, dV) pairs that the dies of a design sit at."""
    pairs = {}
    for (corner, _), result in design_.results.items():
        for (vdd, temp), dv in result.dvs.items():
            pairs.setdefault((corner, temp), set()).add((vdd, dv))
    return [window.Group(corner, temp, tuple(sorted(found)))
            for (corner, temp), found in sorted(pairs.items())]


CHOICE_TIE_V = 0.1e-3  # designs this close go to the one listed first (the least assist)


def choose(designs, limit):
    """The design of the largest score, the smaller of its margin and centring slacks."""
    if not designs:
        raise ValueError("no design to choose from")
    best = max(d.score(limit) for d in designs)
    return next(d for d in designs if d.score(limit) >= best - CHOICE_TIE_V)


# RULES AND TARGETS SEARCHED

LEVEL_TARGETS = tuple(round(0.01 * step, 3) for step in range(21))  # V at the test condition
WIDTH_TARGETS = tuple(round(0.14 + 0.0025 * step, 4) for step in range(17))  # half-window, V


def designs(levels, grid, drawn, tables, ohms, terms, description, corners, vdds, temps):
    """Every rule at every target, the least assist first; a target that takes a die off the
    grid is left out and named."""
    found, dropped = [], []
    for rule, targets in (("level", LEVEL_TARGETS), ("width", WIDTH_TARGETS)):
        for target in targets:
            try:
                found.append(design(rule, target, levels, grid, drawn, tables, ohms, terms,
                                    description, corners, vdds, temps))
            except (ValueError, window.WindowError) as error:
                dropped.append((rule, target, str(error)))
    return found, dropped


# WRITE FAILURES WITH WE HIGH
# With WE high the word line is at VDD, so dV = 0 of the grid is that operating point: a stored
# 0 kept with BL at VDD there is a write-1 failure. At the read level it is a normal window.

def write_failures(grid):
    return sorted((c, v, t) for (c, v, t, dv), found in grid.items()
                  if dv == 0 and found.high.never)


def read_level_never(grid):
    """Points and dV where a stored 0 survives BL at VDD at the read level."""
    return sorted((c, v, t, dv) for (c, v, t, dv), found in grid.items()
                  if dv > 0 and found.high.never)


# RECORD

def _mv(value):
    return f"{1e3 * value:.1f}"


def _point(point):
    vdd, temp = point
    return f"{vdd:.2f} V {temp:g} C"


def grid_summary_lines(grid, dvs):
    """Least half-window over every point per dV, and where a stored 0 never flips."""
    lines = ["| dV (V) | least half-window (mV) | at | stored 0 kept at VDD | early falls re-solved |",
             "|---|---|---|---|---|"]
    for dv in dvs:
        here = {key[:3]: found for key, found in grid.items() if key[3] == dv}
        least = min(here.items(), key=lambda item: item[1].half)
        never = [f"{c} {v:.2f} V {t:g} C" for (c, v, t), found in sorted(here.items())
                 if found.high.never]
        resolved = sum(found.low.resolved + found.high.resolved for found in here.values())
        corner, vdd, temp = least[0]
        lines.append(f"| {dv:.3f} | {_mv(least[1].half)} | {corner} {vdd:.2f} V {temp:g} C | "
                     f"{', '.join(never) or 'none'} | {resolved} |")
    return lines


def grid_point_lines(grid, dvs):
    """V_lo / V_hi in mV at every point for the listed dV; a 0 kept at VDD is marked."""
    heads = " | ".join(f"dV {dv:.2f}" for dv in dvs)
    lines = [f"| corner | VDD (V) | T (C) | {heads} |", "|---|---|---|" + "---|" * len(dvs)]
    points = sorted({key[:3] for key in grid}, key=lambda p: (p[0], p[1], p[2]))
    for corner, vdd, temp in points:
        cells = []
        for dv in dvs:
            found = grid[(corner, vdd, temp, dv)]
            mark = " (kept)" if found.high.never else ""
            cells.append(f"{_mv(found.v_lo)} / {_mv(found.v_hi)}{mark}")
        lines.append(f"| {corner} | {vdd:.2f} | {temp:g} | " + " | ".join(cells) + " |")
    return lines


def resolved_lines(grid):
    lines = ["| corner | VDD (V) | T (C) | dV (V) | edge | swept (mV) | held to (mV) |",
             "|---|---|---|---|---|---|---|"]
    for (corner, vdd, temp, dv), found in sorted(grid.items()):
        for name, edge in (("V_lo", found.low), ("V_hi", found.high)):
            if edge.resolved:
                level = "VDD, kept" if edge.never else _mv(edge.level)
                lines.append(f"| {corner} | {vdd:.2f} | {temp:g} | {dv:.3f} | {name} | "
                             f"{_mv(edge.swept)} | {level} |")
    return lines


def design_lines(found, limit):
    lines = ["| rule | target (mV) | fingers | code 0 at unit | share | unquantised worst (mV) | "
             "margin slack (mV) | at | centring slack (mV) | at | generator codes tt ss ff sf fs |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for d in found:
        margin, centring = d.margin_slack(), d.centring_slack(limit)
        codes = " ".join(str(d.results[die].code) for die in SIGNOFF_DIES)
        lines.append(
            f"| {d.rule} | {_mv(d.target)} | {d.source.top[0][1]} | {d.source.first} | "
            f"{d.share:.3f} | {_mv(d.unquantised[0])} | {_mv(margin[0])} | "
            f"{die_label(margin[1])}, {_point(margin[2])} | {_mv(centring[0])} | "
            f"{die_label(centring[1])}, {_point(centring[2])} | {codes} |")
    return lines


def die_lines(chosen, limit):
    lines = ["| die | generator code | dV at 1.80 V, 25 C (mV) | dV over the points (mV) | TRIM | "
             "least margin (mV) | at | its budget (mV) | worst offset (mV) | at | "
             "with slope x tolerance (mV) | sign-off die |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for die, r in chosen.results.items():
        margin, at = r.least_margin()
        offset, where = r.worst_offset()
        centring, _ = r.worst_centring()
        dvs = [dv for point, dv in r.dvs.items() if point[1] in SIGNOFF_TEMPS]
        lines.append(
            f"| {die_label(die)} | {r.code} | {_mv(r.dvs[TEST_POINT])} | {_mv(min(dvs))} to "
            f"{_mv(max(dvs))} | {r.trim} | {_mv(margin)} | {_point(at)} | {_mv(r.needs[at])} | "
            f"{_mv(offset)} | {_point(where)} | {_mv(centring)} | "
            f"{'yes' if die in SIGNOFF_DIES else 'no'} |")
    return lines


# READ SWING THROUGH THE DRIVER AND THE GENERATOR

def swing_cases(chosen, dies_=SIGNOFF_DIES, temps=SIGNOFF_TEMPS):
    """(corner, passives, vdd, temp, code, VPC) of every judged point of the given dies: the
    die's generator code and its trimmed VPC."""
    cases = []
    for die in dies_:
        r = chosen.results[die]
        for point in r.points(temps):
            v_lo, v_hi = r.windows[point]
            cases.append((*die, *point, r.code, (v_lo + v_hi) / 2 + r.offsets[point]))
    return cases


def swing_job(cell, description, generator, case):
    """driver.swing_job with VWL from the generator at the die's code in place of a source,
    and the 15 idle drivers on the rail, whose leakage the generator's replica expects."""
    corner, passives, vdd, temp, code, vpc = case
    job = driver.swing_job(cell, description, corner, vdd, temp, 0.0, vpc)
    lines = job.netlist.splitlines()
    source = [line for line in lines if line.startswith("vvwl ")]
    if len(source) != 1:
        raise ngspice.SimulationError("swing bench: driver.swing_job no longer holds VWL by one "
                                      "source")
    lines.remove(source[0])
    lines += [level.subcircuit(generator, code), f"vgen vddg 0 {vdd:.6g}",
              f"ven en 0 {vdd:.6g}", f"xgen vddg 0 en 0 vwl {level.NAME}"]
    lines += [f"xidle{row} 0 vwl wlidle{row} vdd 0 {driver.DRIVER_NAME}"
              for row in range(1, level.ROWS)]
    return replace(job, title=f"{job.title} code {code} {tracking.passive_label(passives)}",
                   netlist="\n".join(lines), passives=passives)


def swings(description, sizes, flavours, generator, cases, workers=3):
    """{case: swing figures} through the driver and the generator."""
    cell = bits.bit_cell(description, sizes, flavours)
    study = description.study

    def one(case):
        vdd, vpc = case[2], case[5]
        table = ngspice.run(swing_job(cell, description, generator, case)).vectors["tran.txt"]
        figures = verify.swing_figures(table, vdd, vpc, study.read_ns)
        figures["vwl_least_mv"] = 1e3 * float(numpy.min(table["v(vwl)"]))
        return figures

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(cases, pool.map(one, cases)))


def least_swing(found):
    """(swing V, case) of the least swing; found: {case: figures with swing_mv}."""
    if not found:
        raise ValueError("no swing was simulated")
    case, figures = min(found.items(), key=lambda item: item[1]["swing_mv"])
    return 1e-3 * figures["swing_mv"], case


# THE GENERATOR'S LEVELS

def level_keys(table):
    """level.level_table's {(corner, passives, temp, vdd, code): figures} as
    {(corner, passives, vdd, temp, code): dV in V}."""
    return {(corner, passives, vdd, temp, code): figures["dv_v"]
            for (corner, passives, temp, vdd, code), figures in table.items()}


def usable_codes(levels, generator, tolerance=LEVEL_TOLERANCE_V):
    """Codes whose dV less its ratio of VDD spreads by at most tolerance over supply and
    temperature on every die, with the largest spread of each code."""
    spreads = {}
    for (corner, passives, vdd, temp, code), dv in levels.items():
        error = dv - level.ideal_dv(generator, code, vdd)
        spreads.setdefault(code, {}).setdefault((corner, passives), []).append(error)
    largest = {code: max(max(values) - min(values) for values in by_die.values())
               for code, by_die in spreads.items()}
    return sorted(code for code, spread in largest.items() if spread <= tolerance), largest


# THE ASSIST FILE

ASSIST_SUFFIX = ".assist.toml"
ASSIST_KEYS = {"dv_v": float, "rule": str, "half_window_v": float}


def assist_path(description):
    source = Path(description.source)
    return source.with_name(source.stem + ASSIST_SUFFIX)


def read_assist(path):
    """The chosen read assist: dv_v, the rule, its half-window, the codes per corner and the
    generator's and drivers' sizes; raise ValueError naming the entry."""
    path = Path(path)
    data = _table(path, f"no read assist file (run {COMMAND} DESIGN)")
    found = precharge.entries(path, data, ASSIST_KEYS)
    if not 0 <= found["dv_v"] <= 0.5:
        raise ValueError(f"{path}: dv_v must lie between 0 and 0.5 V, got {found['dv_v']}")
    if found["rule"] not in RULES:
        raise ValueError(f"{path}: rule must be one of {', '.join(RULES)}, got "
                         f"{found['rule']!r}")
    codes = data.get("codes")
    if not isinstance(codes, dict) or not codes:
        raise ValueError(f"{path}: codes missing (a table of corner = generator code)")
    for corner, code in codes.items():
        if corner not in descriptions.PROCESSES:
            raise ValueError(f"{path}: codes.{corner} is not a process corner")
        try:
            level.check_code(code)
        except DescriptionError as error:
            raise ValueError(f"{path}: codes.{corner}: {error}") from None
    found["codes"] = dict(codes)
    for table in ("generator", "driver", "switch"):
        if not isinstance(data.get(table), dict):
            raise ValueError(f"{path}: [{table}] missing")
    try:
        found["generator"] = level.Generator.from_mapping(data["generator"])
    except DescriptionError as error:
        raise ValueError(f"{path}: [generator]: {error}") from None
    for table, terminals in (("driver", driver.DRIVER_TERMINALS),
                             ("switch", driver.SWITCH_TERMINALS)):
        stages = {}
        for name, entry in data[table].items():
            if (not isinstance(entry, dict)
                    or set(entry) != {"type", "flavour", "w", "l", "fingers"}):
                raise ValueError(f"{path}: {table}.{name} must give type, flavour, w, l and "
                                 "fingers")
            stages[name] = driver.Stage(**entry)
        try:
            driver.check_stages(stages, terminals, f"{path}: {table}")
        except DescriptionError as error:
            raise ValueError(str(error)) from None
        found[table] = stages
    return found


def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(v) for v in value) + "]"
    return f"{value:g}" if isinstance(value, float) else str(value)


def write_assist(path, chosen, generator, command):
    """designs/<name>.assist.toml of a taken assist."""
    tt = chosen.results[("tt", None)]
    lines = [f"# Generated by `{command}`; rerun it rather than editing this file.", "",
             f"dv_v = {tt.dvs[TEST_POINT]:.4f}  # tt, typical R, 1.80 V, 25 C, at its code",
             f'rule = "{chosen.rule}"',
             f"half_window_v = {chosen.target:.4f}  # the least generator code that reaches it "
             "at 1.80 V, 25 C", "",
             "[codes]  # each device corner with typical resistors, as the tester trims it"]
    lines += [f"{corner} = {chosen.results[(corner, None)].code}"
              for corner in descriptions.PROCESSES]
    lines += ["", "[generator]  # jambit.study.level.Generator"]
    lines += [f"{name} = {_toml_value(value)}" for name, value in generator.as_mapping().items()]
    for table, stages in (("driver", driver.DRIVER), ("switch", driver.SWITCH)):
        lines += ["", f"[{table}]  # jambit.study.driver.Stage, w per finger in um"]
        lines += [f'{name} = {{type = "{s.type}", flavour = "{s.flavour}", w = {s.w:g}, '
                  f"l = {s.l:g}, fingers = {s.fingers}}}" for name, s in stages.items()]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


# DECISION

CENTRING_LIMIT_V = 0.015  # the vpc_centring row
WRITE_ROW_NS = 3.0  # the write0 and write1 rows
# the slowest writes of the extracted slice, at fs, 1.62 V, -40 C, in the sign-off of the CI run
# of 0cba0d9, with the bench's ideal word line; each scales its write through the driver
SIGNED_OFF_WRITE_NS = {"write1_ns": 2.7339, "write0_ns": 2.7059}
SIGNED_OFF_WRITE_POINT = ("fs", 1.62, -40)


def extracted_writes(writes):
    """Each write through the driver at the signed-off point, scaled by the extracted slice's
    time over the schematic's with the ideal word line: {name: ns}."""
    figures = writes[SIGNED_OFF_WRITE_POINT]
    return {name: figures[name] * signed / figures[f"ideal_{name}"]
            for name, signed in SIGNED_OFF_WRITE_NS.items()}


@dataclass
class Decision:
    taken: bool
    misses: list  # what fails, in words


def decide(exact, swing, writes, description):
    misses = []
    slack, die, point = exact.margin_slack()
    if slack < 0:
        misses.append(f"read margin {_mv(-slack)} mV short of its budget at {die_label(die)}, "
                      f"{_point(point)}")
    slack, die, point = exact.centring_slack(CENTRING_LIMIT_V)
    if slack < 0:
        misses.append(f"centring {_mv(-slack)} mV over {_mv(CENTRING_LIMIT_V)} mV at "
                      f"{die_label(die)}, {_point(point)}")
    if swing < 1e-3 * description.study.swing_mv:
        misses.append(f"swing {_mv(swing)} mV below {description.study.swing_mv:g} mV")
    for name, value in extracted_writes(writes).items():
        if value > WRITE_ROW_NS:
            misses.append(f"{name[:-3]} through the driver estimated at {value:.3f} ns after "
                          f"extraction, over {WRITE_ROW_NS:g} ns")
    return Decision(not misses, misses)


# THE STUDY

@dataclass
class Study:
    dvs: tuple
    grid: dict  # (corner, vdd, temp, dv) -> window.Window
    levels: dict  # (corner, passives, vdd, temp, code) -> dV, usable codes only
    usable: list
    spreads: dict  # code -> largest spread over supply and temperature on a die, V
    designs: list
    dropped: list
    exact: Design  # the chosen design on windows simulated at each die's own level
    swings: dict
    benches: dict  # die -> {kind: {(corner, passives, temp, vdd): figures}}
    writes: dict
    resistances: dict  # write point -> driver.resistance figures
    areas: dict
    decision: Decision
    minutes: float = 0.0


def generator_benches(generator, chosen, workers):
    """Droop, fall, currents and wake of each sign-off die at its code, at the sign-off
    points."""
    found = {}
    for die in SIGNOFF_DIES:
        result = chosen.results[die]
        points = [(*die, temp, vdd) for vdd, temp in result.points()]
        found[die] = {kind: level.run_points(kind, generator, result.code, points, workers)
                      for kind in ("droop", "fall", "currents")}
        with ThreadPoolExecutor(max_workers=workers) as pool:
            woken = pool.map(lambda point: level.wake(generator, result.code, *point), points)
            found[die]["wake"] = dict(zip(points, woken))
    return found


def run_study(description, sizes, flavours, folder, workers=window.WORKERS, progress=print):
    started = time.perf_counter()
    corners = tuple(description.corners.process)
    vdds = tuple(description.corners.vdd)
    temps = tuple(sorted(float(t) for t in set(description.corners.temp) | {TEST_POINT[1]}))
    cell = bits.bit_cell(description, sizes, flavours)
    folder = Path(folder)

    progress("window grid")
    dvs = dv_grid()
    grid = window.grid(cell, corners, vdds, temps, dvs, folder / "grid", workers)

    progress("generator levels")
    generator = level.Generator()
    table = level.level_table(generator, range(level.CODES), corners, tracking.PASSIVES, temps,
                              vdds, workers=workers)
    every = level_keys(table)
    usable, spreads = usable_codes(every, generator)
    levels = {key: dv for key, dv in every.items() if key[4] in usable}

    progress("VPC source under the assist")
    drawn = read_drawn(Path(description.source).with_name(
        Path(description.source).stem + ".source.trim.toml"))
    tables = tracking.tabulate([drawn.top[0][0]], corners, temps, vdds, workers)
    ohms = tracking.unit_ohms(drawn.unit, temps, workers)
    terms = mismatch_terms(description, sizes, flavours, corners, vdds, temps)
    found, dropped = designs(levels, grid, drawn, tables, ohms, terms, description, corners,
                             vdds, temps)
    chosen = choose(found, CENTRING_LIMIT_V)

    progress("windows at each die's own level")
    exact_grid = window.run_groups(cell, exact_groups(chosen), folder / "exact", workers)
    exact = rejudged(chosen, exact_grid, tables, ohms, vdds, temps)

    progress("read swing through the driver and the generator")
    swung = swings(description, sizes, flavours, generator, swing_cases(exact), workers)
    progress("generator droop, fall and currents")
    benches = generator_benches(generator, exact, workers)
    progress("writes through the driver")
    writes = driver.writes(description, sizes, flavours, workers=workers)
    resistances = {point: driver.resistance(*point) for point in writes}
    areas = {"generator": level.area_um2(generator), "drivers": driver.area_um2()}
    decision = decide(exact, least_swing(swung)[0], writes, description)
    return Study(dvs, grid, levels, usable, spreads, found, dropped, exact, swung, benches,
                 writes, resistances, areas, decision, (time.perf_counter() - started) / 60)


# THE RECORD OF THE STUDY

RECORD_DVS = (0.0, 0.05, 0.10, 0.15, 0.20)


def half_window_lines(study):
    """Per sign-off die, the least half-window at the sign-off points without the assist and
    at the die's own level."""
    lines = ["| die | code | least half-window at dV = 0 (mV) | at | with the assist (mV) | at |",
             "|---|---|---|---|---|---|"]
    for die in SIGNOFF_DIES:
        r = study.exact.results[die]
        corner = die[0]
        bare = min(((study.grid[(corner, *p, 0.0)].half, p) for p in r.points()),
                   key=lambda item: item[0])
        assisted = min((((r.windows[p][1] - r.windows[p][0]) / 2, p) for p in r.points()),
                       key=lambda item: item[0])
        lines.append(f"| {die_label(die)} | {r.code} | {_mv(bare[0])} | {_point(bare[1])} | "
                     f"{_mv(assisted[0])} | {_point(assisted[1])} |")
    return lines


def code_lines(study, generator):
    lines = ["| code | k (% of VDD) | dV at 1.80 V (mV) | largest spread of dV - k VDD on a die "
             "(mV) | used |",
             "|---|---|---|---|---|"]
    for code in sorted(study.spreads):
        lines.append(f"| {code} | {100 * level.ratio(generator, code):.2f} | "
                     f"{1e3 * level.ideal_dv(generator, code, 1.80):.1f} | "
                     f"{_mv(study.spreads[code])} | "
                     f"{'yes' if code in study.usable else 'no, spread over the tolerance'} |")
    return lines


def bench_lines(study):
    lines = ["| die | code | point | dV (mV) | droop (mV) | recovery to 2 mV (ns) | "
             "overshoot (mV) | WL 5 ns after SEL less static (mV) | VWL below VDD with WE high "
             "(mV) | fall after WE to 5 / 2 mV (ns) | EN high (uA) | EN low (nA) | wake after "
             "EN to 2 mV (ns) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for die, kinds in study.benches.items():
        code = study.exact.results[die].code
        for point in kinds["droop"]:
            d, f, c, w = (kinds[k][point] for k in ("droop", "fall", "currents", "wake"))
            _, _, temp, vdd = point
            lines.append(
                f"| {die_label(die)} | {code} | {_point((vdd, temp))} | {d['dv_mv']:.1f} | "
                f"{d['droop_mv']:.1f} | {d['recovery_ns']:.2f} | {d['overshoot_mv']:.2f} | "
                f"{d['wl_5ns_mv']:+.2f} | {1e3 * (vdd - f['high_v']):.2f} | "
                f"{f['within_5mv_ns']:.2f} / {f['within_2mv_ns']:.2f} | "
                f"{c['active_ua']:.1f} | {c['standby_na']:.2f} | {w['wake_ns']:.0f} |")
    return lines


def swing_lines(study):
    lines = ["| die | code | point | VPC (mV) | read 0 (mV) | read 1 (mV) | least VWL (mV) |",
             "|---|---|---|---|---|---|---|"]
    for case, f in sorted(study.swings.items(), key=lambda item: item[1]["swing_mv"]):
        corner, passives, vdd, temp, code, vpc = case
        lines.append(f"| {die_label((corner, passives))} | {code} | {_point((vdd, temp))} | "
                     f"{_mv(vpc)} | {f['swing0_mv']:.1f} | {f['swing1_mv']:.1f} | "
                     f"{f['vwl_least_mv']:.1f} |")
    return lines


def write_lines(study):
    lines = ["| point | write 1 driven (ns) | write 0 driven (ns) | write 1 ideal (ns) | "
             "write 0 ideal (ns) | write 1 from SEL (ns) | write 0 from SEL (ns) | WL top below "
             "VDD (mV) | WL rise 10-90 % (ns) | WL within 5 mV of VDD after its 50 % (ns) | "
             "switch and pull-up in series (Ohm) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for point, f in study.writes.items():
        corner, vdd, temp = point
        lines.append(f"| {corner} {vdd:.2f} V {temp:g} C | {f['write1_ns']:.3f} | "
                     f"{f['write0_ns']:.3f} | {f['ideal_write1_ns']:.3f} | "
                     f"{f['ideal_write0_ns']:.3f} | {f['write1_sel_ns']:.3f} | "
                     f"{f['write0_sel_ns']:.3f} | {f['wl_short_mv']:.1f} | "
                     f"{f['wl_rise_ns']:.3f} | {f['wl_settle_ns']:.3f} | "
                     f"{study.resistances[point]['series_ohm']:.0f} |")
    estimate = extracted_writes(study.writes)
    corner, vdd, temp = SIGNED_OFF_WRITE_POINT
    lines += ["", f"Scaled by the extracted slice's signed-off writes at {corner}, {vdd:.2f} V, "
              f"{temp:g} C over the ideal schematic ones, the writes through the driver come to "
              + " and ".join(f"{value:.3f} ns ({name[:-3]})" for name, value in estimate.items())
              + f" after extraction, against the {WRITE_ROW_NS:g} ns rows."]
    return lines


def record_text(study, description, command):
    exact = study.exact
    generator = level.Generator()
    margin = exact.margin_slack()
    centring = exact.centring_slack(CENTRING_LIMIT_V)
    swing, at = least_swing(study.swings)
    never = read_level_never(study.grid)
    failures = write_failures(study.grid)
    resolved = sum(found.low.resolved + found.high.resolved for found in study.grid.values())
    area = study.areas["generator"]
    verdict = ("The assist is taken." if study.decision.taken else
               "The assist is not taken: " + "; ".join(study.decision.misses) + ".")
    lines = [
        f"# Read assist of {description.name}", "",
        f"Written by `{command}` in {study.minutes:.1f} minutes. Schematic level throughout: "
        "the cell of `designs/sram5t.sized.toml`, the level generator of "
        "`jambit.study.level`, the word-line drivers and WE switch of `jambit.study.driver`, and "
        "the drawn VPC ladder and section of `designs/sram5t.source.trim.toml` in the one-port "
        "solve of `jambit.study.tracking`.", "",
        "Window edges are DC sweeps of the bitline clamp in 1 mV steps as a continuation "
        "(`jambit.study.window`), with the word line at VDD - dV. Each swept edge is checked by "
        f"a {window.HOLD_NS:g} ns hold {window.CONFIRM_V * 1e3:g} mV past it, which must lose "
        "the stored value. Where the hold keeps it, the sweep fell into the other state early, "
        f"and the edge is found again by holds to {window.RESOLVE_V * 1e3:g} mV. A stored 0 "
        "that holds with BL at VDD is recorded with V_hi at VDD. "
        f"{resolved} of {2 * len(study.grid)} swept edges were found again this way.", "",
        "Each die (device corner crossed with typical, high and low resistors) sets its "
        "generator code and then its TRIM code at 1.80 V and 25 C, as the tester does. The "
        "read margin must cover the read_margin row, the cell study's extraction allowance and "
        f"its mismatch term ({description.study.mismatch_sigmas:g} sigma of the worse edge by "
        "the equations, with the word line at VDD) at the sign-off points (1.62, 1.80 and "
        "1.98 V at -40 and 125 C) of the specification's dies (tt, ss with high resistors, ff "
        "with low ones, sf and fs). The VPC offset plus the centre's slope against dV times "
        f"{_mv(LEVEL_TOLERANCE_V)} mV of level tolerance must stay within the vpc_centring row.",
        "", "## Decision", "", verdict, "",
        f"- rule `{exact.rule}` at {_mv(exact.target)} mV; the section keeps "
        f"{exact.source.top[0][1]} fingers and code 0 stays at unit {exact.source.first} of "
        f"{exact.source.units}",
        f"- least read margin less its budget: {_mv(margin[0])} mV at {die_label(margin[1])}, "
        f"{_point(margin[2])}",
        f"- centring slack: {_mv(centring[0])} mV at {die_label(centring[1])}, "
        f"{_point(centring[2])}",
        f"- least swing through the driver and the generator: {_mv(swing)} mV at "
        f"{die_label(at[:2])}, {_point(at[2:4])}",
        "- writes through the driver, after extraction by estimate: " + ", ".join(
            f"{name[:-3]} {value:.3f} ns" for name, value in extracted_writes(study.writes).items()),
        "", "## Every die of the chosen design", "",
        "Windows simulated at each die's own generator level. The budget is the row, the "
        "extraction allowance and the mismatch term at that point.", "",
        *die_lines(exact, CENTRING_LIMIT_V), "",
        "## Half-window with and without the assist", "", *half_window_lines(study), "",
        "## Designs searched", "",
        "Rule `level` sets every die's code nearest one dV at 1.80 V and 25 C. Rule `width` "
        "sets the least code whose half-window at 1.80 V and 25 C reaches the target. The "
        "section's finger count is searched on the drawn ladder, the taps are centred on the "
        "dies' shares, and slacks are on windows interpolated along the dV grid.", "",
        *design_lines(study.designs, CENTRING_LIMIT_V), "",
    ]
    if study.dropped:
        lines += ["Left out, a die off the dV grid:", ""]
        lines += [f"- {rule} {_mv(target)} mV: {reason}" for rule, target, reason in study.dropped]
        lines.append("")
    lines += [
        "## Window against dV", "",
        f"dV from 0 to {study.dvs[-1]:.2f} V at every corner, supply and temperature.", "",
        *grid_summary_lines(study.grid, study.dvs), "",
        "Write failures with WE high (word line at VDD, dV = 0): "
        + (", ".join(f"{c} {v:.2f} V {t:g} C" for c, v, t in failures) or "none") + ". "
        f"Points of the grid where a stored 0 holds with BL at VDD at the read level: "
        f"{len(never)}.", "",
        "V_lo / V_hi (mV) at every point; (kept) marks a stored 0 that holds at VDD.", "",
        *grid_point_lines(study.grid, RECORD_DVS), "",
        "## Early falls found again by holds", "", *resolved_lines(study.grid), "",
        "## Level generator", "",
        f"Gate area {area['gate_um2']:.0f} um2, resistor bodies {area['resistor_um2']:.0f} um2, "
        f"drawn by estimate {area['drawn_um2']:.0f} um2 (not a layout). The 16 drivers and the "
        f"WE switch take {study.areas['drivers']['total_um2']:.1f} um2 of gate area.", "",
        *code_lines(study, generator), "",
        "Droop and recovery as the row's 16 gates rise through one driver, VWL's fall after WE, "
        "the generator's current with EN high and low (the rail's leakage included) and the "
        "time from EN rising until VWL is within 2 mV of its level, for each sign-off die at "
        "its code.", "",
        *bench_lines(study), "",
        "## Read swing", "",
        "5 ns after the word line, 16 rows, the row select through the driver and VWL from the "
        "generator at the die's code, VPC at the die's trimmed level.", "",
        *swing_lines(study), "",
        "## Writes through the driver", "", *write_lines(study), "",
    ]
    return "\n".join(lines)


def record_path(description):
    return ROOT / "runs" / f"{description.name.replace('_cell', '')}_read_assist.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("description")
    parser.add_argument("--workers", type=int, default=window.WORKERS)
    parser.add_argument("--folder", default=str(ROOT / "build" / "assist"),
                        help="run folders of the window sessions")
    args = parser.parse_args(argv)
    description = descriptions.load(args.description)
    sizes, flavours = sizing.read_sized(sizing.sized_path(description), description)
    command = f"{COMMAND} " + " ".join(argv if argv is not None else sys.argv[1:])
    study = run_study(description, sizes, flavours, args.folder, args.workers)
    path = record_path(description)
    path.write_text(record_text(study, description, command) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")
    if study.decision.taken:
        written = write_assist(assist_path(description), study.exact, level.Generator(), command)
        print(f"wrote {written.relative_to(ROOT) if written.is_absolute() else written}")
    else:
        print("the assist is not taken: " + "; ".join(study.decision.misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
