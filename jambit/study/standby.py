import math
import re

import numpy

from jambit.core import ngspice
from jambit.study import devices, precharge, source_trim, vpc
from jambit.study import section as sections

STANDBY_POINTS = source_trim.STANDBY_POINTS
WAKE_POINTS = tuple((corner, vdd, temp, precharge.SETTLE_PASSIVES)
                    for corner, vdd, temp in precharge.SETTLE_POINTS)
ROWS = 16
HELD = 0.9  # of VDD, the least Q of a cell that still holds its one
NODESETS_PER_LINE = 8
PRE_LEVELS = ("high", "low")


# CELL DATA

def cell_nodes(slice_text, column_text, columns=precharge.COLUMNS):
    """(Q, QB) of every cell of the tile as ngspice names them in the flat extracted netlists."""
    for text, name, where in ((slice_text, "xxcolumn_xx{row}_{node}", "slice"),
                              (column_text, "xx{row}_{node}", "column")):
        missing = [name.format(row=row, node=node) for row in range(ROWS) for node in ("q", "qb")
                   if not re.search(rf"\b{name.format(row=row, node=node)}\b", text, re.I)]
        if missing:
            raise ValueError(f"the extracted {where} names no storage node {missing[0]}")
    nodes = [(f"xslice.xxcolumn_xx{row}_q", f"xslice.xxcolumn_xx{row}_qb") for row in range(ROWS)]
    for column in range(1, columns):
        nodes += [(f"xcolumn{column}.xx{row}_q", f"xcolumn{column}.xx{row}_qb")
                  for row in range(ROWS)]
    return nodes


def held_ones(nodes, vdd):
    """A .nodeset that starts every cell on a one, and commands that print the least Q.

    A DC solution of a bistable cell without a nodeset may land on its metastable point, which
    draws a crowbar current that no cell carries in standby.
    """
    pairs = [f"v({q})={vdd:g} v({qb})=0" for q, qb in nodes]
    lines = [".nodeset " + " ".join(pairs[:NODESETS_PER_LINE])]
    lines += ["+ " + " ".join(pairs[start:start + NODESETS_PER_LINE])
              for start in range(NODESETS_PER_LINE, len(pairs), NODESETS_PER_LINE)]
    commands = [f"let lowest_q = {vdd:g}"]
    commands += [f"let lowest_q = lowest_q + (v({q}) - lowest_q) * (v({q}) lt lowest_q)"
                 for q, _ in nodes]
    commands.append("print lowest_q")
    return lines, commands


# DECKS

def tile_deck(slice_text, column_text, vdd, code, pre_high, columns=precharge.COLUMNS):
    """The extracted slice and columns - 1 more columns at DC with EN and every word line low."""
    lines = precharge.tile_lines(slice_text, column_text, vdd, code,
                                 f"{vdd if pre_high else 0.0:g}", columns, enable="0")
    sets, held = held_ones(cell_nodes(slice_text, column_text, columns), vdd)
    commands = ["op", "let supply_na = -i(VDD) * 1e9", "let vpc = v(vpc)",
                "print supply_na vpc"] + held
    return "\n".join(lines + sets), "\n".join(commands), ("supply_na", "vpc", "lowest_q")


def column_deck(column_text, vdd, pre_high):
    """One extracted column alone at DC with every word line low and its VPC held at 0 V."""
    nets = {"BL": "bl", "PRE": "pre", "VPC": "vpc", "VDD": "vdd", "VSS": "0"}
    nets.update({f"WL{row}": "0" for row in range(ROWS)})
    lines = [column_text.rstrip(), f"VDD vdd 0 {vdd:g}",
             f"VPRE pre 0 {vdd if pre_high else 0.0:g}", "VVPC vpc 0 0",
             precharge.instance_line(column_text, "sram5t_column", "XCOLUMN", nets)]
    sets, held = held_ones([(f"xcolumn.xx{row}_q", f"xcolumn.xx{row}_qb") for row in range(ROWS)],
                           vdd)
    commands = ["op", "let supply_na = -i(VDD) * 1e9", "print supply_na"] + held
    return "\n".join(lines + sets), "\n".join(commands), ("supply_na", "lowest_q")


def wake_deck(slice_text, column_text, vdd, code, columns=precharge.COLUMNS):
    """EN rises with PRE high, VPC and every bitline starting at 0 V, as source_trim.wake_deck,
    on the slice and column subcircuits given apart."""
    return source_trim.wake_deck(slice_text.rstrip() + "\n" + column_text, vdd, code, columns)


# WAKE BY HAND

def wake_estimate(trim, point, parasitics, models=devices.load_point, step=1e-3):
    """Elmore time constant at a bitline after EN rises, and the time to come within the band.

    The ladder's nodes and the tap carry their own capacitance through the ladder's transfer
    resistance to the tap, with VDD behind the section's small-signal resistance; VPC, the mux
    path and the bitlines hang on the tap through the Thevenin resistance, the four
    transmission gates and the precharge device. parasitics holds bitline_ff, node_ff, tap_ff
    and path_ff in fF. Returns times in ns.
    """
    corner, vdd, temp, passives = point
    at = models(corner, temp)
    p = precharge.path_at(trim, at, vdd, temp, trim.codes[corner], passives,
                          section=trim.section)
    section_ohm = 0.0 if trim.section is None else float(
        sections.slope_ohm(trim.section, at, vdd, p.top))

    # LADDER
    above_vss = p.unit_ohm * numpy.arange(1, p.units + 1)  # every node, the top last
    total = above_vss[-1] + section_ohm
    tap = above_vss[p.position - 1]
    transfer = numpy.minimum(above_vss, tap) * (total - numpy.maximum(above_vss, tap)) / total
    node = (p.unit_ff + parasitics["node_ff"] * p.strings) * 1e-15
    loads = numpy.full(p.units, node)
    loads[-1] = node / 2 + p.section_ff * 1e-15
    loads[p.position - 1] += parasitics["tap_ff"] * 1e-15
    ladder_s = float(numpy.sum(loads * transfer))

    # PATH AND BITLINES
    mux_ohm = precharge.LEVELS * step / float(precharge.gate_current(p, p.tap + step, p.tap))
    precharge_ohm = step / float(p.precharge.flow(p.vdd, p.tap + step, p.tap, 0.0))
    bitline = parasitics["bitline_ff"] * 1e-15
    load = precharge.COLUMNS * bitline + parasitics["path_ff"] * 1e-15
    path_s = load * (p.source_ohm + mux_ohm) + bitline * precharge_ohm

    tau = ladder_s + path_s
    return {"tau_ns": tau * 1e9, "ladder_ns": ladder_s * 1e9, "path_ns": path_s * 1e9,
            "wake_ns": tau * math.log(p.tap / precharge.SETTLE_V) * 1e9, "vpc": p.tap,
            "source_kohm": p.source_ohm / 1e3, "mux_kohm": mux_ohm / 1e3}


# JOBS AND FIGURES

def jobs(trim, texts, standby_points=STANDBY_POINTS, wake_points=WAKE_POINTS):
    """Every standby and wake job on the extracted netlists: (kind, point, Job)."""
    slice_text, column_text, trim_text = texts
    chain = precharge.ladder_chain(trim_text, top=precharge.ladder_top(trim))
    taps = [chain.nodes[trim.position(tap)] for tap in range(vpc.TAPS)]
    found = []

    def add(kind, point, deck):
        found.append(source_trim.point_job("standby", kind, point, deck))

    for point in standby_points:
        corner, vdd = point[:2]
        code = trim.codes[corner]
        add("trim", point, precharge.ladder_deck(trim_text, vdd, code, taps, enable="0"))
        for level in PRE_LEVELS:
            add(f"tile {level}", point,
                tile_deck(slice_text, column_text, vdd, code, level == "high"))
            add(f"column {level}", point, column_deck(column_text, vdd, level == "high"))
    for point in wake_points:
        add("wake", point, wake_deck(slice_text, column_text, point[1], trim.codes[point[0]]))
    return found


def figure(figures, key, name):
    """One figure of one job, refused when the job or the figure is missing or not finite."""
    if key not in figures:
        raise ValueError(f"no {key[0]} run at {key[1]}")
    value = figures[key].get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key[0]} at {key[1]}: {name} is {value!r}")
    return float(value)


def _held(figures, key, vdd):
    lowest = figure(figures, key, "lowest_q")
    if lowest < HELD * vdd:
        raise ValueError(f"{key[0]} at {key[1]}: a cell lost its one (Q at {lowest:.3f} V)")


def standby_rows(trim, figures, points=STANDBY_POINTS):
    rows = []
    for point in points:
        corner, vdd, temp, passives = point
        trim_na = 1e3 * figure(figures, ("trim", point), "ladder_ua")
        for level in PRE_LEVELS:
            tile, column = (f"tile {level}", point), (f"column {level}", point)
            _held(figures, tile, vdd)
            _held(figures, column, vdd)
            column_na = figure(figures, column, "supply_na")
            rows.append({"point": point, "code": trim.codes[corner], "pre": level,
                         "trim_na": trim_na, "column_na": column_na,
                         "sum_na": trim_na + precharge.COLUMNS * column_na,
                         "tile_na": figure(figures, tile, "supply_na"),
                         "vpc": figure(figures, tile, "vpc")})
    return rows


def wake_rows(trim, figures, parasitics, points=WAKE_POINTS):
    rows = []
    for point in points:
        key = ("wake", point)
        row = {"point": point, "code": trim.codes[point[0]],
               "wake_ns": figure(figures, key, "wake_ns"),
               "vpc_final": figure(figures, key, "vpc_final"),
               "drift_mv": figure(figures, key, "drift_mv")}
        row["hand"] = wake_estimate(trim, point, parasitics)
        rows.append(row)
    return rows


def run(trim, texts, parasitics, workers=precharge.WORKERS):
    """Standby and wake rows of the extracted tile; parasitics as wake_estimate takes them."""
    found = jobs(trim, texts)
    results = ngspice.run_many([job for _, _, job in found], workers=workers)
    figures = {(kind, point): result.values for (kind, point, _), result in zip(found, results)}
    return standby_rows(trim, figures), wake_rows(trim, figures, parasitics)


def slowest(rows, key):
    """The row of the greatest rows[key]; the first of equal ones."""
    if not rows:
        raise ValueError("no rows")
    best = rows[0]
    for row in rows[1:]:
        if row[key] > best[key]:
            best = row
    return best


# RECORD

def _cells(point):
    corner, vdd, temp, passives = point
    return f"| {corner} | {vdd:.2f} | {temp:g} | {passives or 'typical'} |"


def record_lines(standby, wake):
    lines = ["## Standby and wake", "",
             "With EN low the section is off and the ladder pulls VPC down to VSS. The standby "
             "figures are DC at the corner's code with every word line low and every cell "
             "holding a one (set by `.nodeset`), so that each access device leaks from its "
             "storage node into the bitline. The trim neighbour is the extracted cell alone on "
             "its own VDD source with VPC open, so it does not depend on PRE. The tile is the "
             f"extracted slice and {precharge.COLUMNS - 1} extracted columns on one VDD. As a "
             "second simulation, one extracted column alone, its VPC held at 0 V, runs at the "
             f"same PRE level, and the trim neighbour plus {precharge.COLUMNS} such columns is "
             "set against the tile.", "",
             "| corner | supply (V) | temp (C) | resistors | code | PRE | trim neighbour alone "
             "(nA) | one column (nA) | trim neighbour + 16 columns (nA) | tile (nA) | "
             "tile / sum | VPC (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in standby:
        lines.append(f"{_cells(r['point'])} {r['code']} | {r['pre']} | {r['trim_na']:.3g} | "
                     f"{r['column_na']:.3g} | {r['sum_na']:.3g} | {r['tile_na']:.3g} | "
                     f"{r['tile_na'] / r['sum_na']:.3f} | {1e3 * r['vpc']:.3f} |")
    late = slowest(wake, "wake_ns")
    lines += ["", f"For the wake, EN rises at {source_trim.EN_RISE_NS:g} ns with PRE high, and "
              "VPC and the 16 bitlines start at 0 V (`.ic`) on the same tile. The wake time runs "
              f"from EN until VPC and every bitline stay within {precharge.SETTLE_V * 1e3:g} mV "
              f"of VPC's level at the end of the {source_trim.WAKE_RUN_NS:g} ns run, and the "
              f"drift is VPC's change over the last {source_trim.DRIFT_NS:g} ns.", "",
              "The hand figure is an estimate. It takes the Elmore time constant at a bitline "
              "as one pole and the wake time as that constant times ln(VPC / 2 mV). The ladder's "
              "nodes, with the extracted wiring per node and on the tap, charge through the "
              "ladder's transfer resistance to the tap, VDD sitting behind the section's "
              "small-signal resistance. VPC, the mux path and the 16 bitlines charge through "
              "the Thevenin resistance at the tap, the four transmission gates and each "
              "precharge device.", "",
              "| corner | supply (V) | temp (C) | resistors | code | wake, ngspice (ns) | "
              "ladder term (ns) | path term (ns) | time constant (ns) | wake, hand (ns) | "
              "VPC at the end (mV) | drift (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in wake:
        hand = r["hand"]
        lines.append(f"{_cells(r['point'])} {r['code']} | {r['wake_ns']:.1f} | "
                     f"{hand['ladder_ns']:.2f} | {hand['path_ns']:.2f} | {hand['tau_ns']:.2f} | "
                     f"{hand['wake_ns']:.1f} | {1e3 * r['vpc_final']:.1f} | "
                     f"{r['drift_mv']:+.3f} |")
    corner, vdd, temp, _ = late["point"]
    lines += ["", f"The slowest wake is {late['wake_ns']:.1f} ns, at {corner}, {vdd:.2f} V, "
              f"{temp:g} C."]
    return lines
