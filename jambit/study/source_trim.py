import argparse
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from jambit.cells import bit as bits
from jambit.cells import column as columns
from jambit.cells import ladder as ladders
from jambit.cells import slice as slices
from jambit.cells import trim as trims
from jambit.core import description as descriptions
from jambit.core import kit, netlist, ngspice
from jambit.core.circuit import Cell, Device, Instance, Port, Resistor
from jambit.core.errors import DescriptionError
from jambit.study import devices, precharge, sizing, vpc
from jambit.study import section as sections

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python -m jambit.study.source_trim"

# VPC SOURCE WITH A SECTION
# The VPC source study (python -m jambit.study.vpc) puts a triode pfet, the section, between VDD
# and the ladder's top, its gate low while EN is high. It fixes the section's flavour, finger and
# share and the ladder's taps in designs/NAME.source.toml; the ladder and the section's finger
# count are sized here, into the file that the views draw (designs/NAME.source.trim.toml).

SOURCE_SUFFIX = ".source.toml"
SOURCE_TRIM_SUFFIX = ".source.trim.toml"
SHARE_POINT = ("tt", 1.80, 25.0)  # with typical resistors
SS_RATIO = 0.29  # of VDD, for a die whose code the source file does not give
MOST_STRINGS = 40
ENABLE = {"n": (0.42, 0.15), "p": (0.84, 0.15)}  # EN inverter, w and l in um
SETTLE_WORKERS = 2  # one per settling point
NGSPICE_WORKERS = 3
AREA_TIE_UM2 = 1.0
EN_RISE_NS = 1.0
EN_EDGE_NS = 0.1
WAKE_RUN_NS = 300.0
DRIFT_NS = 20.0  # VPC is read this long before the wake run ends as well
STANDBY_POINTS = (("tt", 1.80, 25.0, None), ("ff", 1.98, 125.0, "low"))
CURRENT_POINTS = (("ss", 1.62, -40.0, "high"), ("ss", 1.62, 125.0, "high"),
                  ("tt", 1.80, 25.0, None), ("ff", 1.98, -40.0, "low"),
                  ("ff", 1.98, 125.0, "low"))


@dataclass(frozen=True)
class Source:
    flavour: str  # of the section's pfet
    finger_w: float  # um
    l: float
    share: float  # of the VDD-to-VSS drop at SHARE_POINT
    units: int
    first: int
    spacing: int
    codes: dict  # corner -> code, where the file gives one


def source_path(description):
    source = Path(description.source)
    return source.with_name(source.stem + SOURCE_SUFFIX)


def source_trim_path(description):
    source = Path(description.source)
    return source.with_name(source.stem + SOURCE_TRIM_SUFFIX)


def _check_taps(path, units, first, spacing):
    if spacing < 1:
        raise ValueError(f"{path}: spacing must be at least 1 unit, got {spacing}")
    last = first + spacing * (vpc.TAPS - 1)
    if first < 1 or last >= units:
        raise ValueError(f"{path}: taps at units {first} to {last} do not fit between the ends "
                         f"of {units} units")


def read_source(path):
    """The section and taps that the VPC source study chose; raise ValueError naming the entry."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no VPC source file (run python -m jambit.study.vpc DESIGN)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})")
    values = precharge.entries(path, data, {"flavour": str, "finger_w": float, "l": float,
                                   "share": float, "units": int, "first": int, "spacing": int})
    if ("pfet", values["flavour"]) not in kit.FLAVOURS:
        raise ValueError(f"{path}: flavour must be high, standard or low, "
                         f"got {values['flavour']!r}")
    if not 0 < values["share"] < 1:
        raise ValueError(f"{path}: share must lie between 0 and 1, got {values['share']}")
    try:
        sections.Section(values["flavour"], values["finger_w"], values["l"], 1)
    except DescriptionError as error:
        raise ValueError(f"{path}: {error}") from None
    _check_taps(path, values["units"], values["first"], values["spacing"])
    codes = data.get("codes", {})
    if not isinstance(codes, dict):
        raise ValueError(f"{path}: codes must be a table of corner = code")
    for corner, code in codes.items():
        if corner not in descriptions.PROCESSES:
            raise ValueError(f"{path}: codes.{corner} is not a process corner")
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < vpc.TAPS:
            raise ValueError(f"{path}: codes.{corner} must be a whole number from 0 to "
                             f"{vpc.TAPS - 1}, got {code!r}")
    return Source(codes=dict(codes), **values)


def source_codes(source, ratio=SS_RATIO):
    """Code of every corner: the file's, else the tap nearest ratio x VDD at the nominal share.

    Returns the codes and, per corner, whether the file gave it.
    """
    positions = source.first + source.spacing * numpy.arange(vpc.TAPS)
    levels = (1 - source.share) * positions / source.units
    nearest = int(numpy.argmin(numpy.abs(levels - ratio)))
    codes = {corner: source.codes.get(corner, nearest) for corner in descriptions.PROCESSES}
    return codes, {corner: corner in source.codes for corner in descriptions.PROCESSES}


def section_for(trim, source, models=devices.load_point):
    """The section whose share over this ladder comes nearest the source's; returns
    (Section, share)."""
    corner, vdd, temp = SHARE_POINT
    point = models(corner, temp)
    fingers, share = sections.fingers_for(source.flavour, source.finger_w, source.l, point, vdd,
                                          trim.ladder_ohm(temp), source.share)
    section = sections.Section(source.flavour, source.finger_w, source.l, fingers)
    sections.check_fit(section, point)
    return section, share


def _settle_point(job):
    trim, section, parasitics, (corner, vdd, temp), give_up_ns = job
    p = precharge.path_at(trim, devices.load_point(corner, temp), vdd, temp, trim.codes[corner],
                precharge.SETTLE_PASSIVES, section=section)
    return precharge.settling_ns(p, parasitics.bitline_ff, tap_ff=parasitics.tap_ff,
                       path_ff=parasitics.path_ff, node_ff=parasitics.node_ff,
                       give_up_ns=give_up_ns)


def settle_source(trim, section, parasitics, give_up_ns=None, pool=None):
    """Slowest settling over precharge.SETTLE_POINTS with the section: (ns, corner, vdd, temp)."""
    jobs = [(trim, section, parasitics, point, give_up_ns) for point in precharge.SETTLE_POINTS]
    times = list((pool.map if pool else map)(_settle_point, jobs))
    slowest = int(numpy.argmax(times))
    return (times[slowest], *precharge.SETTLE_POINTS[slowest])


def _longest(holds, low, high):
    """Longest length on the grid from low to high for which holds, which must hold at low."""
    grid = vpc.LENGTH_GRID
    steps_low, steps_high = round(low / grid), round(high / grid)
    if holds(round(steps_high * grid, 4)):
        return round(steps_high * grid, 4)
    while steps_high - steps_low > 1:
        middle = (steps_low + steps_high) // 2
        if holds(round(middle * grid, 4)):
            steps_low = middle
        else:
            steps_high = middle
    return round(steps_low * grid, 4)


def tile_width(description, trim):
    """The tile's width in nm, all its drawn columns, which the trim neighbour takes."""

    sizes, flavours = sizing.read_sized(sizing.sized_path(description), description)
    bit = bits.bit_cell(description, sizes, flavours)
    _, plan = columns.draw_column(columns.column_cell(bit, trim), bit, bits.draw_bit(bit))
    return precharge.COLUMNS * plan.width


def drawn_um2(trim, width):
    """Bounding box of the trim neighbour as the generator draws it, in um2.

    The generator draws taps on neighbouring units only, so a ladder of wider tap spacing is
    drawn with its taps at first to first + 15; the rows of units are the same.
    """

    drawn, _ = trims.draw_trim(trims.trim_cell(trim), width)
    box = drawn.top_cell().bbox()
    return box.width() * box.height() * drawn.dbu ** 2


def gate_um2(section):
    """Gate area of the section and the EN inverter, an estimate until they are drawn."""
    return (section.fingers * section.w * section.l
            + sum(w * l for w, l in ENABLE.values()))


@dataclass
class SourceCandidate:
    unit_w: float
    strings: int
    floor_um2: float  # drawn at the least unit length
    outcome: str = "none settles"  # or "sized", or "larger" when its floor exceeds the best
    longest: float = None  # um, the longest unit that settles
    trim: precharge.Trim = None  # at the chosen unit length
    section: object = None
    share: float = None  # at SHARE_POINT
    settle: tuple = None  # (ns, corner, vdd, temp), the slowest point at the chosen length
    drawn_um2: float = None
    gate_um2: float = None

    @property
    def area_um2(self):
        return self.drawn_um2 + self.gate_um2


def template(description, source):
    """Today's committed periphery, on the source's taps and codes."""
    committed = precharge.read_trim(precharge.trim_path(description))
    return replace(committed, units=source.units, first=source.first, spacing=source.spacing,
                   codes=source_codes(source)[0])


def size_source(description, source, target_ns=precharge.DESIGN_NS, widths=vpc.WIDTHS,
                most_strings=MOST_STRINGS, workers=SETTLE_WORKERS, report=print):
    """Unit width, unit length and strings of least trim-neighbour area that settle in time.

    Every width class is tried with 1 to most_strings strings, widest first. The drawn area
    rises with the unit length and the strings, so a width and string count whose drawing at
    the least length already exceeds the best candidate's area is not simulated, and neither
    are more strings of that width. A candidate that settles at the least length gets the
    longest unit that keeps that least area (less current at the same area), up to its longest
    unit that settles. The section's fingers follow every ladder tried.
    """

    parasitics = description.precharge
    if parasitics is None:
        raise ValueError(f"{description.name}: the description has no [precharge] table")
    base = template(description, source)
    width = tile_width(description, base)
    least = kit.RESISTOR_LEAST_LENGTH
    areas = {}

    def area(trim):
        key = (trim.unit_w, trim.unit_l, trim.strings)
        if key not in areas:
            areas[key] = drawn_um2(trim, width)
        return areas[key]

    found, best = [], None
    with ProcessPoolExecutor(max_workers=workers) as pool:
        def settles(trim):
            section, _ = section_for(trim, source)
            return settle_source(trim, section, parasitics, target_ns, pool)[0] <= target_ns

        for w in sorted(widths, reverse=True):
            for strings in range(1, most_strings + 1):
                trial = replace(base, unit_w=w, unit_l=least, strings=strings)
                candidate = SourceCandidate(w, strings, area(trial))
                found.append(candidate)
                if best is not None and candidate.floor_um2 > best.area_um2:
                    candidate.outcome = "larger"
                    break
                if not settles(trial):
                    report(f"{w:g} um units in {strings} string(s): none settles")
                    continue
                longest = _longest(lambda l: settles(replace(trial, unit_l=l)), least,
                                   precharge.LONGEST_UNIT)
                chosen = _longest(lambda l: area(replace(trial, unit_l=l))
                                  <= candidate.floor_um2 + AREA_TIE_UM2 / 2, least, longest)
                trim = replace(trial, unit_l=chosen)
                section, share = section_for(trim, source)
                candidate.outcome, candidate.longest, candidate.trim = "sized", longest, trim
                candidate.section, candidate.share = section, share
                candidate.settle = settle_source(trim, section, parasitics, None, pool)
                candidate.drawn_um2, candidate.gate_um2 = area(trim), gate_um2(section)
                report(f"{w:g} um units in {strings} string(s): {chosen:g} um long (longest "
                       f"that settles {longest:g} um), {section.fingers} fingers, share "
                       f"{share:.3f}, {candidate.settle[0]:.1f} ns, {candidate.area_um2:,.0f} um2")
                if best is None or candidate.area_um2 < best.area_um2 - AREA_TIE_UM2:
                    best = candidate
    if best is None:
        raise ValueError(f"no candidate settles within {target_ns:g} ns")
    return best, found, base


# STUDY NETLIST OF THE SECTION

def source_texts(description, trim, section, wiring=None):
    """Slice and trim neighbour with the section above the ladder, for study decks only.

    The strings' top ends meet on TOP, the section's fingers join VDD to TOP with their gate on
    ENB, and an inverter of minimum devices makes ENB from the new input EN. The trim
    neighbour's VDD is the slice's new port VDDT, so that a bench can read its current alone.
    Without a section the strings end on VDD as drawn today.

    wiring adds lumped wiring capacitors to VSS: bitline_ff on every bitline, node_ff on every
    node of every string above VSS, tap_ff on the tap of code `code` and path_ff on VPC, as the
    equations place them. Returns (slice text, "", trim text) as precharge.schematic_texts does.
    """

    if section is not None:
        kit.check_size(section.model, section.w, section.l, "section")
    sizes, flavours = sizing.read_sized(sizing.sized_path(description), description)
    bit = bits.bit_cell(description, sizes, flavours)
    drawn = trims.trim_cell(replace(trim, spacing=1))  # ports and devices; the taps come below

    def net(node, string):
        offset = node - trim.first
        if node == 0:
            return "VSS"
        if node == trim.units:
            return "VDD" if section is None else "TOP"
        if offset >= 0 and offset % trim.spacing == 0 and offset // trim.spacing < vpc.TAPS:
            return f"T{offset // trim.spacing}"
        return f"L{node}" if string == 0 else f"L{node}_{string}"

    resistors = [Resistor(ladders.resistor_name(unit, string), trim.unit_w, trim.unit_l,
                          net(unit, string), net(unit + 1, string), "VSS")
                 for string in range(trim.strings) for unit in range(trim.units)]
    enable = [Device("EN_N", "EN inverter", "nfet", "standard", *ENABLE["n"], "ENB", "EN",
                     "VSS", "VSS"),
              Device("EN_P", "EN inverter", "pfet", "standard", *ENABLE["p"], "ENB", "EN",
                     "VDD", "VDD")]
    trim_cell = Cell("sram5t_trim", drawn.ports + [Port("EN", "input")],
                     drawn.devices + enable, resistors=resistors).check()
    column = columns.column_cell(bit, trim)
    plain = slices.slice_cell(column, drawn)
    ports = plain.ports + [Port("EN", "input"), Port("VDDT", "supply", "power")]
    joined = {p.name: p.name for p in trim_cell.ports}
    joined["VDD"] = "VDDT"
    slice_cell = Cell("sram5t_slice", ports, [], [
        Instance("XCOLUMN", column, {p.name: p.name for p in column.ports}),
        Instance("XTRIM", trim_cell, joined)]).check()

    added = {"sram5t_trim": [] if section is None else section.lines("TOP", "ENB", "VDD"),
             "sram5t_column": []}
    if wiring is not None:
        loads = {}
        top = trim.units + (section is not None)  # VDD takes no load
        for string in range(trim.strings):
            for node in range(1, top):
                name = net(node, string)
                loads[name] = loads.get(name, 0.0) + wiring["node_ff"]
        loads[f"T{wiring['code']}"] += wiring["tap_ff"]
        loads["VPC"] = wiring["path_ff"]
        added["sram5t_trim"] += [f"CWIRE{index} {name} VSS {value:.4g}f"
                                 for index, (name, value) in enumerate(loads.items())]
        added["sram5t_column"].append(f"CWIRE BL VSS {wiring['bitline_ff']:.4g}f")

    def with_lines(text):
        for cell, lines in added.items():
            end = f".ends {cell}"
            if lines and end in text:
                if text.count(end) != 1:
                    raise ValueError(f"the study netlist holds {cell} more than once")
                text = text.replace(end, "\n".join(lines) + f"\n{end}")
        return text

    return with_lines(netlist.text(slice_cell)), "", with_lines(netlist.text(trim_cell))


def wiring_loads(description, texts, code):
    """The wiring that source_texts adds to match the description's extracted capacitances,
    with the tap's wiring on the tap of code.

    The bitline's share is the description's figure less the schematic column's own, read as
    precharge.capacitance_deck does. Returns the loads and the schematic bitline in fF.
    """

    par = description.precharge
    schematic = ngspice.run(precharge.ngspice_job("schematic bitline",
                                        precharge.capacitance_deck(texts[0], 1.8, "ac"))).values
    own = schematic["bitline_ff"]
    if own >= par.bitline_ff:
        raise ValueError(f"the schematic bitline ({own:.1f} fF) is not below the description's "
                         f"{par.bitline_ff:g} fF")
    return {"bitline_ff": par.bitline_ff - own, "node_ff": par.node_ff, "tap_ff": par.tap_ff,
            "path_ff": par.path_ff, "code": code}, own


def source_ladder_deck(trim_text, vdd, code):
    """The study trim neighbour alone at DC with EN high: supply current, VPC and TOP."""
    bits = [(code >> bit) & 1 for bit in range(precharge.LEVELS)]
    lines = [trim_text.rstrip(), f"VDD vdd 0 {vdd:g}", f"VEN en 0 {vdd:g}"]
    lines += [f"VTRIM{bit} trim{bit} 0 {vdd * value:g}" for bit, value in enumerate(bits)]
    lines.append("XTRIM trim0 trim1 trim2 trim3 vpc vdd 0 en sram5t_trim")
    commands = ["op", "let ladder_ua = -i(VDD) * 1e6", "let vpc = v(vpc)",
                "let top = v(xtrim.top)", "print ladder_ua vpc top"]
    return "\n".join(lines), "\n".join(commands), ("ladder_ua", "vpc", "top")


def standby_deck(slice_text, vdd, code, pre_high, columns=precharge.COLUMNS):
    """The study slice and columns - 1 more columns at DC with EN low and PRE held."""
    lines = precharge.tile_lines(slice_text, "", vdd, code, f"{vdd if pre_high else 0.0:g}", columns,
                        enable="0")
    commands = ["op", "let trim_na = i(VTRIMSUPPLY) * 1e9", "let vpc = v(vpc)",
                "print trim_na vpc"]
    return "\n".join(lines), "\n".join(commands), ("trim_na", "vpc")


def wake_deck(slice_text, vdd, code, columns=precharge.COLUMNS):
    """EN rises with PRE high, VPC and every bitline starting at 0 V.

    Prints the time from EN until VPC and the bitlines stay within the band around VPC's level
    at the end of the run, and VPC's drift over the run's last DRIFT_NS.
    """
    rising = f"PWL(0 0 {EN_RISE_NS:g}n 0 {EN_RISE_NS + EN_EDGE_NS:g}n {vdd:g})"
    lines = precharge.tile_lines(slice_text, "", vdd, code, f"{vdd:g}", columns, enable=rising)
    lines.append(".ic v(vpc)=0 " + " ".join(f"v(bl{column})=0" for column in range(columns)))
    commands = [f"tran 0.1n {WAKE_RUN_NS:g}n",
                f"meas tran vpc_final FIND v(vpc) AT={WAKE_RUN_NS:g}n",
                f"meas tran vpc_before FIND v(vpc) AT={WAKE_RUN_NS - DRIFT_NS:g}n",
                "let drift_mv = (vpc_final - vpc_before) * 1e3",
                "print drift_mv"]
    commands += precharge.band_commands([("vpc", "vpc")] + [(str(c), f"bl{c}") for c in range(columns)],
                               EN_RISE_NS, "wake_ns")
    return "\n".join(lines), "\n".join(commands), ("vpc_final", "drift_mv", "wake_ns")


def point_job(prefix, kind, point, deck):
    """(kind, point, Job) of one deck at a point (corner, vdd, temp, passives)."""
    corner, vdd, temp, passives = point
    title = f"{prefix} {kind} {corner} {vdd:g} V {temp:g} C"
    return kind, point, ngspice.Job(title, *deck, corner=corner, temp=temp, passives=passives)


def source_jobs(texts, wired, trim, today=None):
    """Every ngspice job of the section check: (kind, point, Job).

    texts and wired are source_texts without and with the description's wiring; settling and
    wake run on both, the DC benches on texts. today, (precharge.Trim, wired texts) of the committed
    ladder without a section, adds its settling for comparison.
    """

    slice_text, _, trim_text = texts
    jobs = []

    def add(kind, point, deck):
        jobs.append(point_job("section", kind, point, deck))

    for corner, vdd, temp in precharge.SETTLE_POINTS:
        point = (corner, vdd, temp, precharge.SETTLE_PASSIVES)
        for suffix, text in (("", slice_text), (" wired", wired[0])):
            add("settle" + suffix, point, precharge.settle_deck(text, "", vdd, trim.codes[corner],
                                                      enable=f"{vdd:g}"))
            add("wake" + suffix, point, wake_deck(text, vdd, trim.codes[corner]))
        if today is not None:
            add("settle today", point, precharge.settle_deck(today[1][0], "", vdd, today[0].codes[corner],
                                                   enable=f"{vdd:g}"))
    for point in CURRENT_POINTS:
        add("ladder", point, source_ladder_deck(trim_text, point[1], trim.codes[point[0]]))
    for point in STANDBY_POINTS:
        for pre_high in (True, False):
            add("standby high" if pre_high else "standby low", point,
                standby_deck(slice_text, point[1], trim.codes[point[0]], pre_high))
    return jobs


def run_source_jobs(texts, wired, trim, today=None, workers=NGSPICE_WORKERS):
    """{(kind, point): figures} of every job of source_jobs."""

    jobs = source_jobs(texts, wired, trim, today)
    results = ngspice.run_many([job for _, _, job in jobs], workers=workers)
    return {(kind, point): result.values for (kind, point, _), result in zip(jobs, results)}


def source_equation_row(trim, section, point, parasitics, models=devices.load_point):
    corner, vdd, temp, passives = point
    p = precharge.path_at(trim, models(corner, temp), vdd, temp, trim.codes[corner], passives,
                section=section)
    settle = precharge.settling_ns(p, parasitics.bitline_ff, tap_ff=parasitics.tap_ff,
                         path_ff=parasitics.path_ff, node_ff=parasitics.node_ff)
    return {"settle_ns": settle, "ladder_ua": p.top / trim.ladder_ohm(temp, passives) * 1e6,
            "tap": p.tap, "top": p.top, "share": (vdd - p.top) / vdd,
            "source_kohm": p.source_ohm / 1e3}


# SIZED FILE WITH THE SECTION

def write_source_trim(path, trim, section, share, command):
    lines = [f"# Generated by `{command}`; rerun it rather than editing this file.", ""]
    for name in precharge.FIELDS[:2] + ("spacing",) + precharge.FIELDS[2:]:
        value = getattr(trim, name)
        lines.append(f"{name} = " + (f'"{value}"' if isinstance(value, str) else f"{value:g}"
                                     if isinstance(value, float) else f"{value}"))
    lines.append(f"inverter_n = [{trim.inverter_n[0]:g}, {trim.inverter_n[1]:g}]  # w, l in um")
    lines.append(f"inverter_p = [{trim.inverter_p[0]:g}, {trim.inverter_p[1]:g}]")
    lines += ["", f'section_flavour = "{section.flavour}"',
              f"section_w = {section.w:g}  # um, one finger",
              f"section_l = {section.l:g}",
              f"section_fingers = {section.fingers}",
              f"share = {share:.4f}  # at {SHARE_POINT[0]}, {SHARE_POINT[1]:.2f} V, "
              f"{SHARE_POINT[2]:g} C, typical resistors",
              f"enable_n = [{ENABLE['n'][0]:g}, {ENABLE['n'][1]:g}]  # EN inverter, w, l in um",
              f"enable_p = [{ENABLE['p'][0]:g}, {ENABLE['p'][1]:g}]"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_source_trim(path, codes):
    """The sized ladder and section of write_source_trim, at the given codes; returns
    (precharge.Trim without its section, Section, share)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no sized ladder and section (run {COMMAND} DESIGN)")
    trim = precharge.read_trim(path, codes=codes)
    if trim.section is None:
        raise ValueError(f"{path}: section_flavour missing")
    if (trim.enable_n, trim.enable_p) != (ENABLE["n"], ENABLE["p"]):
        raise ValueError(f"{path}: the EN inverter differs from {ENABLE}")
    share = tomllib.loads(path.read_text())["share"]
    return replace(trim, section=None, enable_n=None, enable_p=None), trim.section, share


# RECORD WITH THE SECTION

def _point_cells(point):
    corner, vdd, temp, passives = point
    return f"| {corner} | {vdd:.2f} | {temp:g} | {passives or 'typical'} |"


def source_sizes_table(trim, section):
    lines = precharge.sizes_table(trim)
    lines.insert(3, f"| ladder strings | | | | {trim.strings} |")
    lines += [f"| section, each finger | {section.model} | {section.w:g} | {section.l:g} | "
              f"{section.fingers} |",
              f"| EN inverter nfet | {kit.model_for('nfet', 'standard')} | {ENABLE['n'][0]:g} | "
              f"{ENABLE['n'][1]:g} | 1 |",
              f"| EN inverter pfet | {kit.model_for('pfet', 'standard')} | {ENABLE['p'][0]:g} | "
              f"{ENABLE['p'][1]:g} | 1 |"]
    return lines


def candidates_table(found):
    """One row per sized or skipped candidate; the string counts of a width that settle at no
    length share a row."""
    lines = ["| unit W (um) | strings | drawn at 0.51 um (um2) | outcome | longest unit that "
             "settles (um) | chosen unit L (um) | fingers | share | ladder at 25 C (kOhm) | "
             "settling (ns) | at | drawn (um2) | gates, estimate (um2) | area (um2) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    groups = []
    for c in found:
        if (c.outcome == "none settles" and groups and groups[-1][0].outcome == "none settles"
                and groups[-1][0].unit_w == c.unit_w):
            groups[-1].append(c)
        else:
            groups.append([c])
    for group in groups:
        c = group[0]
        strings = f"{c.strings}" if len(group) == 1 else f"{c.strings} to {group[-1].strings}"
        floor = (f"{c.floor_um2:,.0f}" if len(group) == 1
                 else f"{c.floor_um2:,.0f} to {group[-1].floor_um2:,.0f}")
        head = f"| {c.unit_w:g} | {strings} | {floor} |"
        if c.outcome != "sized":
            text = ("none settles at the least length" if c.outcome == "none settles"
                    else "not simulated, larger than the chosen")
            lines.append(f"{head} {text} |" + " - |" * 10)
            continue
        ns, corner, vdd, temp = c.settle
        lines.append(f"{head} sized | {c.longest:g} | {c.trim.unit_l:g} | {c.section.fingers} | "
                     f"{c.share:.3f} | {c.trim.ladder_ohm(25.0) / 1e3:.2f} | {ns:.1f} | "
                     f"{corner} {temp:g} C | {c.drawn_um2:,.0f} | {c.gate_um2:.1f} | "
                     f"{c.area_um2:,.0f} |")
    return lines


def write_source_record(path, command, description, source_file, source, origin, chosen,
                        found, rows, figures, today, schematic_ff, committed, seconds,
                        wrote_trim=True):
    trim, section = chosen.trim, chosen.section
    par = description.precharge
    code = trim.codes["ss"]
    position = trim.position(code)
    lines = [
        "# Precharge path of sram5t_tile with a section above the ladder: sizing", "",
        f"Written by `{command}` in {seconds / 60:.0f} min; "
        + (f"it also wrote `{source_trim_path(description).name}` beside the description. "
           if wrote_trim else
           "it writes no trim file, because these are the source file's finest taps, sized "
           "for comparison, with codes from the nominal share. ")
        + f"The ladder of "
        f"`designs/sram5t.trim.toml` gets a triode pfet section in series at its top, between "
        f"VDD and the top end of every string. Its gate is ENB, from the new input EN through an "
        f"inverter, so that the section carries the ladder's current while EN is high and cuts "
        f"it off in standby, when the ladder pulls VPC down to VSS. The mux, precharge and TRIM "
        f"inverters are those of `designs/sram5t.trim.toml`.", ""]
    lines += source_sizes_table(trim, section)
    lines += ["", "## Source", "",
              f"The VPC source file `{source_file}` gives the section's flavour, finger and "
              f"share and the taps:", "",
              "| entry | value |", "|---|---|",
              f"| section flavour | {source.flavour} ({section.model}) |",
              f"| finger W, L (um) | {source.finger_w:g}, {source.l:g} |",
              f"| share of the drop at tt, 1.80 V, 25 C | {source.share:g} |",
              f"| units per string | {source.units} |",
              f"| units below T0 | {source.first} |",
              f"| units between taps | {source.spacing} |", ""]
    if origin["ss"]:
        lines.append(f"The ss die settles at code {code} of the file's `[codes]` table, unit "
                     f"{position} of {trim.units}.")
    else:
        lines.append(f"The file gives no ss code, so the ss die takes the tap nearest "
                     f"{SS_RATIO:g} x VDD at the nominal share, code {code} at unit {position} of "
                     f"{trim.units} ({(1 - source.share) * position / trim.units:.3f} x VDD). "
                     f"The other corners take the same code.")
        if code in (0, vpc.TAPS - 1):
            lines.append(f"That code is the end of the taps, so {SS_RATIO:g} x VDD lies outside "
                         f"them.")
    lines += ["", "## Rule and search", "",
              f"Every bitline of a 16-column tile must settle within {precharge.SETTLE_V * 1e3:g} mV of VPC "
              f"in {precharge.SETTLE_NS:g} ns after a write of all ones, at ss and 1.62 V, -40 and 125 C "
              f"with high resistors and capacitors. The equations of `jambit.study.precharge` now carry "
              f"the ladder's top as a node of its own, fed from VDD through the section on the "
              f"fitted device models, and are held to {precharge.DESIGN_NS:g} ns as before. They take the "
              f"description's extracted capacitances ({par.bitline_ff:g} fF per bitline, "
              f"{par.node_ff:g} fF per ladder node and string, {par.tap_ff:g} fF on the tap, "
              f"{par.path_ff:g} fF on the mux path). The node figure was extracted on 5.73 um "
              f"units, and it is used for every width class, which is pessimistic for the "
              f"narrower ones.", "",
              f"For every ladder tried, the section gets the whole finger count whose share of "
              f"the drop at tt, 1.80 V, 25 C with typical resistors comes nearest "
              f"{source.share:g}. The search tries every res_high_po width class, widest first, "
              f"with 1 to {MOST_STRINGS} strings, and keeps the candidate of least area. The area "
              f"is the bounding box of the trim neighbour as `jambit.cells.trim` draws it for "
              f"the candidate, mux block included, plus the gate area of the section and the EN "
              f"inverter. That gate area is an estimate, because neither is drawn yet, and their "
              f"layout will take several times their gate area.", "",
              f"The drawn area only grows with the unit length and with the strings. A width "
              f"class and string count that settles at the least length "
              f"({kit.RESISTOR_LEAST_LENGTH:g} um) takes the longest unit that keeps that least "
              f"area, which costs no area and draws less current, as long as it settles. A "
              f"width and string count whose drawing at the least length is already larger than "
              f"the best candidate is not simulated, and neither are more strings of that "
              f"width.", ""]
    lines += candidates_table(found)
    ladder_ohm = trim.ladder_ohm(25.0)
    lines += ["", "## Choice", "",
              f"The least area is {chosen.area_um2:,.0f} um2: {trim.strings} strings of "
              f"{trim.units} units of {trim.unit_w:g} x {trim.unit_l:g} um "
              f"({ladder_ohm / 1e3:.2f} kOhm at 25 C), and a section of {section.fingers} "
              f"fingers of {section.w:g} / {section.l:g} um, whose share at tt, 1.80 V, 25 C is "
              f"{chosen.share:.4f} against the {source.share:g} asked. The drawn trim neighbour "
              f"is {chosen.drawn_um2:,.0f} um2 and the gates add {chosen.gate_um2:.1f} um2. "
              f"Today's neighbour is 62.64 x 266.035 um = 16,664 um2.", "",
              "## Equation figures", "",
              "| corner | supply (V) | temp (C) | resistors | code | settling (ns) | share | "
              "top (mV) | VPC (mV) | ladder current (uA) | today's ladder current (uA) | "
              "ladder source (kOhm) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point, row in rows.items():
        lines.append(f"{_point_cells(point)} {trim.codes[point[0]]} | {row['settle_ns']:.1f} | "
                     f"{row['share']:.4f} | {1e3 * row['top']:.1f} | {1e3 * row['tap']:.1f} | "
                     f"{row['ladder_ua']:.1f} | {today[point]:.1f} | {row['source_kohm']:.2f} |")
    lines += ["", "Today's ladder current is VDD over the committed ladder's resistance, as "
              "`runs/sram5t_precharge.md` gives it.", "",
              "## ngspice figures", "",
              f"The study netlist is the schematic slice and trim neighbour of these sizes, with "
              f"the strings' top ends on a node TOP, the section's fingers between VDD and TOP, "
              f"their gate on ENB, and an EN inverter of minimum devices. It serves the study "
              f"decks only and is not the drawn cell. The settling bench holds the slice and "
              f"{precharge.COLUMNS - 1} more columns on its VPC, every bitline starting at VDD, with EN "
              f"high and PRE rising at {precharge.PRE_RISE_NS:g} ns, as the sizing's bench does. The ladder "
              f"current is the supply current of the trim neighbour alone at DC with EN high.", "",
              f"The schematic carries no wiring, and its bitline is {schematic_ff:.1f} fF against "
              f"the extracted {par.bitline_ff:g} fF, so it settles far sooner than the drawn "
              f"tile. The benches therefore also run on the study netlist with the description's "
              f"wiring added as lumped capacitors to VSS, placed as the equations place them: "
              f"{par.bitline_ff - schematic_ff:.1f} fF on every bitline, {par.node_ff:g} fF on "
              f"every ladder node of every string, {par.tap_ff:g} fF more on the ss code's tap "
              f"and {par.path_ff:g} fF on VPC. That deck, not the bare schematic, is the one to "
              f"hold against the equations and the {precharge.SETTLE_NS:g} ns rule.", "",
              "| corner | supply (V) | temp (C) | resistors | settling, equations (ns) | "
              "settling, schematic (ns) | settling, schematic with wiring (ns) | ladder current, "
              "equations (uA) | ladder current, ngspice (uA) | share, equations | "
              "share, ngspice | VPC, equations (mV) | VPC, ngspice (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point, row in rows.items():
        ladder = figures[("ladder", point)]
        settled = [figures.get((kind, point)) for kind in ("settle", "settle wired")]
        simulated = " | ".join("-" if s is None else f"{s['settle_ns']:.1f}" for s in settled)
        lines.append(f"{_point_cells(point)} {row['settle_ns']:.1f} | {simulated} | "
                     f"{row['ladder_ua']:.1f} | {ladder['ladder_ua']:.1f} | {row['share']:.4f} | "
                     f"{(point[1] - ladder['top']) / point[1]:.4f} | {1e3 * row['tap']:.1f} | "
                     f"{1e3 * ladder['vpc']:.1f} |")
    points = [(c, v, t, precharge.SETTLE_PASSIVES) for c, v, t in precharge.SETTLE_POINTS]
    slowest = max(figures[("settle wired", point)]["settle_ns"] for point in points)
    verdict = "meets" if slowest <= precharge.SETTLE_NS else "misses"
    reference = [figures[("settle today", point)]["settle_ns"] for point in points]
    lines += ["", f"With the wiring, the slowest bitline settles in {slowest:.1f} ns, which "
              f"{verdict} the {precharge.SETTLE_NS:g} ns rule. The same wired deck on today's ladder "
              f"(`designs/sram5t.trim.toml`, no section, ss code {committed.codes['ss']}) settles "
              f"in {reference[0]:.1f} and {reference[1]:.1f} ns at -40 and 125 C, where the "
              f"extracted slice takes 36.2 and 38.8 ns and the equations 34.0 and 34.9 ns "
              f"(`doc/trim.md`), so the wired deck reads a little slower than the extraction. "
              f"Today's ladder draws 103 to 173 uA over the ss and ff points on the extracted "
              f"slice.", "",
              "## Standby", "",
              "With EN low the section is off and the ladder pulls VPC to VSS. The figures are "
              f"DC on the study slice and {precharge.COLUMNS - 1} more columns at the corner's code, with "
              f"PRE held high or low. The trim neighbour's current is read on its own supply. "
              f"The columns' leakage is left out, because it follows the data that the DC "
              f"solution happens to leave in the cells.", "",
              "| corner | supply (V) | temp (C) | resistors | code | PRE | trim neighbour (nA) | "
              "VPC (mV) |", "|---|---|---|---|---|---|---|---|"]
    for point in STANDBY_POINTS:
        for level in ("high", "low"):
            found = figures[(f"standby {level}", point)]
            lines.append(f"{_point_cells(point)} {trim.codes[point[0]]} | {level} | "
                         f"{found['trim_na']:.2f} | {1e3 * found['vpc']:.3f} |")
    lines += ["", "## Wake", "",
              f"EN rises at {EN_RISE_NS:g} ns with PRE high, VPC and the 16 bitlines starting "
              f"at 0 V and the ladder discharged. The wake time runs from EN until VPC and every "
              f"bitline stay within {precharge.SETTLE_V * 1e3:g} mV of VPC's level at the end of the "
              f"{WAKE_RUN_NS:g} ns run. The drift is the larger change of VPC over the last "
              f"{DRIFT_NS:g} ns of the two runs.", "",
              "| corner | supply (V) | temp (C) | resistors | wake, schematic (ns) | "
              "wake, schematic with wiring (ns) | VPC at the end (mV) | drift (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, vdd, temp in precharge.SETTLE_POINTS:
        point = (corner, vdd, temp, precharge.SETTLE_PASSIVES)
        bare, wired = figures[("wake", point)], figures[("wake wired", point)]
        drift = max(abs(bare["drift_mv"]), abs(wired["drift_mv"]))
        lines.append(f"{_point_cells(point)} {bare['wake_ns']:.1f} | {wired['wake_ns']:.1f} | "
                     f"{1e3 * wired['vpc_final']:.1f} | {drift:.3f} |")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def finest_taps(path):
    """Units per string and code 0 of the finest taps that the source study found to hold."""
    data = tomllib.loads(Path(path).read_text())
    values = precharge.entries(path, data, {"finest_units": int, "finest_first": int})
    _check_taps(path, values["finest_units"], values["finest_first"], 1)
    return values["finest_units"], values["finest_first"]


def run_source(description, source_file, command, started, trim_out, record_out, finest=False):
    """Size the ladder below the section, check it in ngspice and write both files.

    finest sizes on the finest taps instead, for comparison; their codes come from the nominal
    share, and no trim file is written."""
    source = read_source(source_file)
    if finest:
        units, first = finest_taps(source_file)
        source = replace(source, units=units, first=first, codes={})
    _, origin = source_codes(source)
    chosen, found, _ = size_source(description, source)
    trim, section = chosen.trim, chosen.section
    if trim_out is not None:
        path = write_source_trim(trim_out, trim, section, chosen.share, command)
        print(f"wrote {path}")
    rows = {point: source_equation_row(trim, section, point, description.precharge)
            for point in CURRENT_POINTS}
    committed = precharge.read_trim(precharge.trim_path(description))
    today_ua = {point: point[1] / committed.ladder_ohm(point[2], point[3]) * 1e6
                for point in CURRENT_POINTS}
    texts = source_texts(description, trim, section)
    loads, own = wiring_loads(description, texts, trim.codes["ss"])
    wired = source_texts(description, trim, section, loads)
    today = (committed, source_texts(description, committed, None,
                                     dict(loads, code=committed.codes["ss"])))
    figures = run_source_jobs(texts, wired, trim, today)
    return write_source_record(record_out, command, description, source_file, source, origin,
                               chosen, found, rows, figures, today_ua, own, committed,
                               time.perf_counter() - started, wrote_trim=trim_out is not None)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="Size the ladder and section of the tracking VPC source for "
        "the precharge time, and give its standby current and wake time.")
    parser.add_argument("description")
    parser.add_argument("--source", help="VPC source file (default designs/<design>.source.toml)")
    parser.add_argument("--finest", action="store_true",
                        help="size on the source's finest taps instead, for comparison; writes "
                             "only runs/<design>_source_precharge_finest.md")
    args = parser.parse_args(argv)
    command = f"{COMMAND} " + " ".join(argv if argv is not None else sys.argv[1:])
    started = time.perf_counter()
    description, name = precharge.command_description(args.description)
    source_file = args.source or source_path(description)
    if args.finest:
        path = run_source(description, source_file, command, started, None,
                          ROOT / "runs" / f"{name}_source_precharge_finest.md", finest=True)
    else:
        path = run_source(description, source_file, command, started,
                          source_trim_path(description),
                          ROOT / "runs" / f"{name}_source_precharge.md")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
