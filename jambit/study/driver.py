import argparse
import math
import numbers
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from jambit.cells import bit as bits
from jambit.core import description as descriptions
from jambit.core import kit, netlist, ngspice
from jambit.core.circuit import Cell, Device, Port
from jambit.core.errors import DescriptionError
from jambit.core.ngspice import SimulationError
from jambit.study import devices, sizing, verify, window

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "sram5t.toml"

ROWS = 16
COLUMNS = 16
WIRING_FF = 1.02  # word line per cell, from the extracted column
HELD_VPC_V = 0.48  # bitlines of the cells not written, inside the window at each write point
HELD_OHM = 1000
WORKERS = 3
WRITE_POINTS = (("fs", 1.62, -40), ("ss", 1.62, -40), ("tt", 1.80, 25))
SWING_POINTS = (("ss", 1.62, -40), ("ss", 1.62, 125))
DROPS_V = (0.0, 0.10, 0.20)
SHORT_LIMIT_MV = 5.0  # word line below VDD during a write
RESISTANCE_DROP_V = 0.01  # word line held this far below VDD for the on resistance
SWING_OVERRUN_NS = 1.0  # the driver delays the word line past the ideal bench's stop

DRIVER_NAME = "sram5t_wl_driver"
SWITCH_NAME = "sram5t_we_switch"
DRIVER_PORTS = (Port("SEL", "input"), Port("VWL", "supply", "power"), Port("WL", "output"),
                Port("VDD", "supply", "power"), Port("VSS", "supply", "ground"))
SWITCH_PORTS = (Port("WE", "input"), Port("VWL", "supply", "power"),
                Port("VDD", "supply", "power"), Port("VSS", "supply", "ground"))


@dataclass(frozen=True)
class Stage:
    type: str  # nfet or pfet
    flavour: str  # standard, high, low
    w: float  # um, one finger
    l: float  # um
    fingers: int

    @property
    def model(self):
        return kit.model_for(self.type, self.flavour)

    @property
    def width(self):
        return self.w * self.fingers


# DEVICE SIZES
# The last stage's pfet has its body on VDD, so every pfet of the driver shares one n-well.
DRIVER = {
    "NI": Stage("nfet", "standard", 2.0, 0.15, 1),  # SEL inverter, pulls the last stage on
    "PI": Stage("pfet", "standard", 2.0, 0.15, 1),
    "NO": Stage("nfet", "standard", 2.0, 0.15, 1),  # word line pull-down
    "PO": Stage("pfet", "standard", 2.0, 0.15, 6),  # word line pull-up from VWL
}
SWITCH = {
    "NE": Stage("nfet", "standard", 2.0, 0.15, 1),  # WE inverter
    "PE": Stage("pfet", "standard", 2.0, 0.15, 1),
    "PS": Stage("pfet", "standard", 2.0, 0.15, 20),  # VDD to VWL while WE is high
}
# (drain, gate, source, body) of each device
DRIVER_TERMINALS = {"NI": ("SELB", "SEL", "VSS", "VSS"), "PI": ("SELB", "SEL", "VDD", "VDD"),
                    "NO": ("WL", "SELB", "VSS", "VSS"), "PO": ("WL", "SELB", "VWL", "VDD")}
SWITCH_TERMINALS = {"NE": ("WEB", "WE", "VSS", "VSS"), "PE": ("WEB", "WE", "VDD", "VDD"),
                    "PS": ("VWL", "WEB", "VDD", "VDD")}
ROLES = {"NI": "row select inverter, pull-down", "PI": "row select inverter, pull-up",
         "NO": "word line pull-down", "PO": "word line pull-up from VWL",
         "NE": "WE inverter, pull-down", "PE": "WE inverter, pull-up",
         "PS": "VWL switch to VDD"}


# CELLS

def check_stages(stages, terminals, where):
    """Raise DescriptionError naming the device unless every stage is a Stage of a known
    flavour with finite W and L in the kit's bins and a whole, positive count of fingers."""
    if not isinstance(stages, dict):
        raise DescriptionError(f"{where}: sizes must map device names to stages, got {stages!r}")
    missing = [name for name in terminals if name not in stages]
    unknown = [name for name in stages if name not in terminals]
    if missing or unknown:
        raise DescriptionError(f"{where}: expected the devices {', '.join(terminals)}, "
                               f"missing {missing}, unknown {unknown}")
    for name in terminals:
        stage = stages[name]
        label = f"{where}.{name}"
        if not isinstance(stage, Stage):
            raise DescriptionError(f"{label}: not a Stage (got {stage!r})")
        wanted = "pfet" if name.startswith("P") else "nfet"
        if stage.type != wanted:
            raise DescriptionError(f"{label}: type must be {wanted!r}, got {stage.type!r}")
        if (stage.type, stage.flavour) not in kit.FLAVOURS:
            raise DescriptionError(f"{label}: no flavour {stage.flavour!r} (expected standard, "
                                   "high or low)")
        for field, value in (("W", stage.w), ("L", stage.l)):
            if (not isinstance(value, numbers.Real) or isinstance(value, bool)
                    or not math.isfinite(value) or value <= 0):
                raise DescriptionError(f"{label}: {field} must be a positive number of um, "
                                       f"got {value!r}")
        if (not isinstance(stage.fingers, numbers.Integral) or isinstance(stage.fingers, bool)
                or stage.fingers < 1):
            raise DescriptionError(f"{label}: fingers must be a whole number of at least 1, "
                                   f"got {stage.fingers!r}")
        kit.check_size(stage.model, stage.w, stage.l, label)


def _cell(name, ports, stages, terminals):
    check_stages(stages, terminals, name)
    found = []
    for device, stage in stages.items():
        # one Device per finger, so the netlist repeats each finger
        for finger in range(stage.fingers):
            label = device if stage.fingers == 1 else f"{device}_{finger + 1}"
            found.append(Device(label, ROLES[device], stage.type, stage.flavour, stage.w, stage.l,
                                *terminals[device]))
    return Cell(name, list(ports), found).check()


def driver_cell(stages=DRIVER, name=DRIVER_NAME):
    """One word-line driver: SEL through an inverter on VDD, then an inverter on VWL to WL."""
    return _cell(name, DRIVER_PORTS, stages, DRIVER_TERMINALS)


def switch_cell(stages=SWITCH, name=SWITCH_NAME):
    """The WE switch: a pfet from VDD to VWL, its gate driven by an inverter from WE."""
    return _cell(name, SWITCH_PORTS, stages, SWITCH_TERMINALS)


def area_um2(driver=DRIVER, switch=SWITCH, rows=ROWS):
    """Gate area (W L summed over fingers) of one driver, of a row of drivers and of the switch."""
    check_stages(driver, DRIVER_TERMINALS, DRIVER_NAME)
    check_stages(switch, SWITCH_TERMINALS, SWITCH_NAME)
    one = sum(stage.width * stage.l for stage in driver.values())
    shared = sum(stage.width * stage.l for stage in switch.values())
    return {"driver_um2": one, "drivers_um2": rows * one, "switch_um2": shared,
            "total_um2": rows * one + shared}


# WAVEFORM FIGURES

def _pwl(points_ns):
    return " ".join(f"{t * 1e-9:.6g} {v:.6g}" for t, v in points_ns)


def select_source(name, node, vdd, pulse_ns=None):
    """Row select with the ideal word line's timing: rise at WL_DELAY_NS over WL_EDGE_NS, and
    fall pulse_ns after the rise's 50 % point, or stay high when pulse_ns is None."""
    delay, edge = verify.WL_DELAY_NS, verify.WL_EDGE_NS
    points = [(0, 0), (delay, 0), (delay + edge, vdd)]
    if pulse_ns is not None:
        fall = delay + pulse_ns
        points += [(fall, vdd), (fall + edge, 0)]
    return f"{name} {node} 0 pwl({_pwl(points)})"


def _span(first, second):
    """ns between two crossings, inf when either never happens."""
    if not (math.isfinite(first) and math.isfinite(second)):
        return math.inf
    return 1e9 * (second - first)


def pulse_figures(times, sel, wl, vwl, selb, vdd):
    """The driven word line's first pulse: how far its top stays below VDD (negative above
    it), its 10-90 % rise and fall, its delay behind SEL (50 % to 50 %), the time from its 50 %
    point until it stays within SHORT_LIMIT_MV of VDD (inf if it never does), the least VWL
    while it is high and the 90-10 % fall of the first stage's output SELB."""
    times, sel, wl, vwl, selb = (numpy.asarray(x, dtype=float)
                                  for x in (times, sel, wl, vwl, selb))
    start = verify.crossing(times, sel, vdd / 2, True)
    if not math.isfinite(start):
        raise SimulationError("driver bench: SEL never rose")
    rising = verify.crossing(times, wl, vdd / 2, True, after=start)
    if not math.isfinite(rising):
        raise SimulationError("driver bench: the word line never rose past VDD/2")
    # The top is taken before SEL falls, because the rising SELB then kicks WL above VDD
    # through the last stage's gate-drain capacitance.
    end = verify.crossing(times, sel, vdd / 2, False, after=start)
    inside = (times >= start) & (times <= end)
    if not inside.any():
        raise SimulationError("driver bench: the run ended as SEL rose")
    top = float(numpy.max(wl[inside]))
    if top <= 0:
        raise SimulationError("driver bench: the word line has no top")
    # settled from the first sample after which WL stays within the limit until SEL falls
    away = numpy.flatnonzero(inside & (numpy.abs(wl - vdd) > 1e-3 * SHORT_LIMIT_MV))
    after = away[-1] + 1 if away.size else int(numpy.argmax(inside))
    settled = float(times[after]) if after < times.size and inside[after] else math.inf
    figures = {
        "wl_short_mv": 1e3 * (vdd - top),
        "wl_rise_ns": _span(verify.crossing(times, wl, 0.1 * top, True, after=start),
                            verify.crossing(times, wl, 0.9 * top, True, after=start)),
        "wl_delay_ns": 1e9 * (rising - start),
        "wl_settle_ns": 1e9 * (settled - rising),
        "vwl_droop_mv": 1e3 * (vdd - float(numpy.min(vwl[inside]))),
        "selb_fall_ns": _span(verify.crossing(times, selb, 0.9 * vdd, False, after=start),
                              verify.crossing(times, selb, 0.1 * vdd, False, after=start)),
    }
    if math.isfinite(end):
        figures["wl_fall_ns"] = _span(verify.crossing(times, wl, 0.9 * top, False, after=end),
                                      verify.crossing(times, wl, 0.1 * top, False, after=end))
    return figures


def worst(records, name, greatest=True):
    """(key, value) of the record with the greatest (or least) figure `name`; ties go to the
    first; a missing or not-a-number figure raises."""
    if not records:
        raise ValueError(f"no records to pick the worst {name} from")
    chosen = None
    for key, figures in records.items():
        value = figures.get(name)
        if value is None or math.isnan(value):
            raise ValueError(f"{key}: no figure {name}")
        if chosen is None or (value > chosen[1] if greatest else value < chosen[1]):
            chosen = (key, value)
    return chosen


# DECKS

def _row_cells(cell, word_line, vdd):
    """Cells 2 to 15 of a write row, each on a bitline of its own held at HELD_VPC_V through
    HELD_OHM, alternating data; returns lines, initial conditions and their Q probes."""
    lines, ic, probes = [f"vvpcw vpcw 0 {HELD_VPC_V:g}"], {}, []
    for column in range(2, COLUMNS):
        data = column % 2
        lines += [f"rw{column} vpcw blw{column} {HELD_OHM:g}",
                  f"xw{column} blw{column} {word_line} vdd 0 {cell.name}"]
        ic[f"xw{column}.q"] = vdd * data
        ic[f"xw{column}.qb"] = vdd * (1 - data)
        probes.append(f"v(xw{column}.q)")
    return lines, ic, probes


def _driver_lines(word_line, select, vwl):
    """The row's driver and the 15 idle ones that share VWL with it, their selects low."""
    lines = [f"xdrv {select} {vwl} {word_line} vdd 0 {DRIVER_NAME}"]
    lines += [f"xidle{row} 0 {vwl} wlidle{row} vdd 0 {DRIVER_NAME}" for row in range(1, ROWS)]
    return lines


def _subcircuits(*cells):
    return "\n".join(netlist.subcircuit(c).rstrip() for c in cells)


def _job(title, cells, vdd, part, corner, temp):
    """ngspice.Job of one verify.Part with the given subcircuits on a VDD source."""
    lines = [_subcircuits(*cells), f"vdd vdd 0 {vdd:.6g}", *part.lines]
    if part.nodeset:
        lines.append(".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in part.nodeset.items()))
    if part.ic:
        lines.append(".ic " + " ".join(f"v({n})={v:.6g}" for n, v in part.ic.items()))
    commands = [f"tran {verify.TRAN_STEP_NS:g}n {part.stop_ns:.6g}n",
                "wrdata tran.txt " + " ".join(part.probes)]
    return ngspice.Job(title, "\n".join(lines), "\n".join(commands),
                       vectors={"tran.txt": ("time", *part.probes)}, corner=corner, temp=temp)


def _check_point(corner, vdd, temp):
    if corner not in verify.PROCESSES:
        raise ValueError(f"unknown corner {corner!r} (expected one of "
                         f"{', '.join(verify.PROCESSES)})")
    if not (isinstance(vdd, numbers.Real) and 1.0 <= vdd <= 2.2):
        raise ValueError(f"supply {vdd!r} V is outside 1.0 to 2.2 V")
    if not (isinstance(temp, numbers.Real) and -55 <= temp <= 150):
        raise ValueError(f"temperature {temp!r} C is outside -55 to 150 C")


def write_job(cell, description, corner, vdd, temp, driver=DRIVER, switch=SWITCH):
    """verify.write_part with its word line from a driver on SEL, VWL tied to VDD by the WE
    switch with WE high, and 14 more cells of the row at HELD_VPC_V. VWL has no capacitance
    of its own beyond the devices on it, so the row charges through the switch."""
    _check_point(corner, vdd, temp)
    study = description.study
    part = verify.write_part(cell, vdd, description.targets.driver_ohm, study.bitline_ff)
    kept = [line for line in part.lines if not line.startswith("vwlw ")]
    if len(kept) != len(part.lines) - 1:
        raise SimulationError("write bench: verify.write_part no longer has one vwlw source")
    others, ic, held = _row_cells(cell, "wlw", vdd)
    part.lines = [*kept, select_source("vsel", "sel", vdd, verify.WRITE_PULSE_NS),
                  *_driver_lines("wlw", "sel", "vwl"),
                  f"vwe we 0 {vdd:.6g}", f"xswitch we vwl vdd 0 {SWITCH_NAME}",
                  f"cwiring wlw 0 {COLUMNS * WIRING_FF:g}f", *others]
    part.ic.update(ic)
    part.nodeset.update(ic)
    part.probes = (*part.probes, "v(sel)", "v(vwl)", "v(xdrv.selb)", *held)
    title = f"driver write {corner} {vdd:.2f}V {temp:g}C"
    return _job(title, [cell, driver_cell(driver), switch_cell(switch)], vdd, part, corner, temp)


def ideal_write_job(cell, description, corner, vdd, temp):
    """The existing bench: verify.write_part with its ideal word line."""
    _check_point(corner, vdd, temp)
    part = verify.write_part(cell, vdd, description.targets.driver_ohm,
                             description.study.bitline_ff)
    return verify.job_of(f"ideal write {corner} {vdd:.2f}V {temp:g}C", cell, vdd, [part], corner,
                         temp, None)


def _check_held(table, vdd):
    for column in range(2, COLUMNS):
        data = column % 2
        q = numpy.asarray(table[f"v(xw{column}.q)"])
        lost = numpy.any(q < vdd / 2) if data else numpy.any(q > vdd / 2)
        if lost:
            raise SimulationError(f"driver bench: cell {column} of the row at "
                                  f"{HELD_VPC_V:g} V lost its stored {data}")


def driven_write_figures(table, vdd):
    """Write times from the word line's 50 % point (write1_ns, write0_ns) and from SEL's
    (write1_sel_ns, write0_sel_ns), with the word line's rise figures."""
    t = table["time"]
    figures = verify.write_figures(table, vdd)
    for data in (1, 0):
        q, qb = table[f"v(xwr{data}.q)"], table[f"v(xwr{data}.qb)"]
        figures[f"write{data}_sel_ns"] = verify.write_time(t, table["v(sel)"], q, qb, vdd, data)
    figures.update(pulse_figures(t, table["v(sel)"], table["v(wlw)"], table["v(vwl)"],
                                 table["v(xdrv.selb)"], vdd))
    _check_held(table, vdd)
    return figures


def writes(description, sizes, flavours, points=WRITE_POINTS, driver=DRIVER, switch=SWITCH,
           workers=WORKERS, ideal=True):
    """{(corner, vdd, temp): figures} of both writes through the driver, and with ideal=True
    through the ideal word line as ideal_write1_ns and ideal_write0_ns; times in ns, levels
    in mV. A write that does not complete is inf."""
    cell = bits.bit_cell(description, sizes, flavours)
    points = [tuple(p) for p in points]
    jobs = [write_job(cell, description, *p, driver=driver, switch=switch) for p in points]
    if ideal:
        jobs += [ideal_write_job(cell, description, *p) for p in points]
    results = ngspice.run_many(jobs, workers=min(workers, WORKERS))
    found = {}
    for index, (corner, vdd, temp) in enumerate(points):
        figures = driven_write_figures(results[index].vectors["tran.txt"], vdd)
        if ideal:
            ideal_figures = verify.write_figures(results[len(points) + index].vectors["tran.txt"],
                                                 vdd)
            figures.update({f"ideal_{name}": value for name, value in ideal_figures.items()})
        found[(corner, vdd, temp)] = figures
    return found


# READ SWING

def window_at(cell, corner, vdd, temp, drop):
    """V_lo, V_hi and the centre in mV with the word line at VDD - drop, by
    jambit.study.window: a stored 0 that holds with BL at VDD is taken with V_hi at VDD."""
    _check_point(corner, vdd, temp)
    ngspice.RUNS.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"window-{corner}-", dir=ngspice.RUNS))
    with ngspice.Session(f"window {corner} {vdd:.2f}V {temp:g}C dV {drop:g}",
                         ngspice.header_text(corner, temp=temp), window.deck(cell),
                         folder) as session:
        found = window.window(session, vdd, drop)
        session.close()
    shutil.rmtree(folder)
    return {"v_lo_mv": 1e3 * found.v_lo, "v_hi_mv": 1e3 * found.v_hi,
            "vpc_mv": 1e3 * found.centre}


def swing_job(cell, description, corner, vdd, temp, drop, vpc, driver=DRIVER, switch=SWITCH):
    """verify.swing_part with its word line from a driver on SEL, VWL held at VDD - drop by an
    ideal source with WE low, and 14 more cells of the row on floating bitlines at vpc."""
    _check_point(corner, vdd, temp)
    study = description.study
    part = verify.swing_part(cell, vdd, vpc, study.rows, study.bitline_ff, study.read_ns)
    kept = [line for line in part.lines if not line.startswith("vwlr ")]
    if len(kept) != len(part.lines) - 1:
        raise SimulationError("swing bench: verify.swing_part no longer has one vwlr source")
    lines = [*kept, select_source("vsel", "sel", vdd),
             # the idle drivers are left out, as the ideal source holds VWL
             f"xdrv sel vwl wlr vdd 0 {DRIVER_NAME}",
             f"vvwl vwl 0 {vdd - drop:.6g}", f"xswitch 0 vwl vdd 0 {SWITCH_NAME}",
             f"cwiring wlr 0 {COLUMNS * WIRING_FF:g}f"]
    for column in range(2, COLUMNS):
        data = column % 2
        bitline = f"blo{column}"
        lines += [f"cblo{column} {bitline} 0 {study.bitline_ff:g}f",
                  f"xo{column} {bitline} wlr vdd 0 {cell.name}"]
        part.ic.update({bitline: vpc, f"xo{column}.q": vdd * data,
                        f"xo{column}.qb": vdd * (1 - data)})
    part.nodeset.update(part.ic)
    part.lines = lines
    part.probes = (*part.probes, "v(sel)", "v(vwl)")
    part.stop_ns += SWING_OVERRUN_NS
    title = f"driver swing {corner} {vdd:.2f}V {temp:g}C dV {drop:g}"
    return _job(title, [cell, driver_cell(driver), switch_cell(switch)], vdd, part, corner, temp)


def swing(description, sizes, flavours, points=SWING_POINTS, drops=DROPS_V, driver=DRIVER,
          switch=SWITCH, workers=WORKERS):
    """{(corner, vdd, temp, dV): figures} of the read swing through the driver with VWL at
    VDD - dV, the bitlines precharged to the window centre at that word-line level: v_lo_mv,
    v_hi_mv, vpc_mv, swing0_mv, swing1_mv, swing_mv and wl_top_mv."""
    cell = bits.bit_cell(description, sizes, flavours)
    study = description.study
    cases = [(*tuple(p), float(d)) for p in points for d in drops]
    for *_, drop in cases:
        if not 0 <= drop <= 0.5:
            raise ValueError(f"dV of {drop} V is outside 0 to 0.5 V")

    def one(case):
        corner, vdd, temp, drop = case
        edges = window_at(cell, corner, vdd, temp, drop)
        vpc = 1e-3 * edges["vpc_mv"]
        table = ngspice.run(swing_job(cell, description, corner, vdd, temp, drop, vpc, driver,
                                      switch)).vectors["tran.txt"]
        figures = dict(edges)
        figures.update(verify.swing_figures(table, vdd, vpc, study.read_ns))
        figures["wl_top_mv"] = 1e3 * float(numpy.max(table["v(wlr)"]))
        return figures

    with ThreadPoolExecutor(max_workers=min(workers, WORKERS)) as pool:
        return dict(zip(cases, pool.map(one, cases)))


# ON RESISTANCE

def resistance_job(corner, vdd, temp, driver=DRIVER, switch=SWITCH, drop=RESISTANCE_DROP_V):
    """DC: WE and SEL high, the word line held `drop` below VDD by a source."""
    _check_point(corner, vdd, temp)
    lines = [_subcircuits(driver_cell(driver), switch_cell(switch)), f"vdd vdd 0 {vdd:.6g}",
             f"vsel sel 0 {vdd:.6g}", f"vwe we 0 {vdd:.6g}",
             f"xswitch we vwl vdd 0 {SWITCH_NAME}", f"xdrv sel vwl wl vdd 0 {DRIVER_NAME}",
             f"vforce wl 0 {vdd - drop:.6g}"]
    commands = ["op", "let wl_current = i(vforce)", "let vwl_level = v(vwl)",
                "print wl_current vwl_level"]
    return ngspice.Job(f"driver resistance {corner} {vdd:.2f}V {temp:g}C", "\n".join(lines),
                       "\n".join(commands), names=("wl_current", "vwl_level"), corner=corner,
                       temp=temp)


def resistance(corner, vdd, temp, driver=DRIVER, switch=SWITCH, drop=RESISTANCE_DROP_V):
    """On resistance of the WE switch, of the last stage's pfet and of both in series, in Ohm,
    from the DC current into a word line held `drop` below VDD."""
    values = ngspice.run(resistance_job(corner, vdd, temp, driver, switch, drop)).values
    current, level = values["wl_current"], values["vwl_level"]
    if current <= 0:
        raise SimulationError(f"driver resistance: no current into the word line ({current} A)")
    return {"switch_ohm": (vdd - level) / current, "pull_up_ohm": (level - (vdd - drop)) / current,
            "series_ohm": drop / current}


def fitted_resistance(stage, corner, temp, vgs, vds):
    """V_DS / I of a stage from the fitted device model (jambit.study.devices), in Ohm."""
    model = devices.load_point(corner, temp)[stage.model]
    return vds / (stage.fingers * float(model.current(vgs, vds, 0.0, stage.w, stage.l)))


# RECORD

def _time(value):
    return "fails" if math.isinf(value) else f"{value:.3f}"


def write_lines(found):
    lines = ["| point | write 1 driven | write 0 driven | write 1 ideal | write 0 ideal | "
             "write 1 from SEL | write 0 from SEL | WL short (mV) | WL rise (ns) | "
             "WL delay (ns) | VWL droop (mV) |", "|" + "---|" * 11]
    for (corner, vdd, temp), f in found.items():
        lines.append(f"| {corner} {vdd:g} V {temp:g} C | {_time(f['write1_ns'])} | "
                     f"{_time(f['write0_ns'])} | {_time(f.get('ideal_write1_ns', math.nan))} | "
                     f"{_time(f.get('ideal_write0_ns', math.nan))} | "
                     f"{_time(f['write1_sel_ns'])} | {_time(f['write0_sel_ns'])} | "
                     f"{f['wl_short_mv']:.2f} | {f['wl_rise_ns']:.3f} | {f['wl_delay_ns']:.3f} | "
                     f"{f['vwl_droop_mv']:.1f} |")
    return lines


def swing_lines(found):
    lines = ["| point | dV (V) | V_lo | V_hi | VPC | WL top | swing 0 | swing 1 | swing |",
             "|" + "---|" * 9]
    for (corner, vdd, temp, drop), f in found.items():
        lines.append(f"| {corner} {vdd:g} V {temp:g} C | {drop:.2f} | "
                     + " | ".join(verify.text_of(f[n], n) for n in
                                  ("v_lo_mv", "v_hi_mv", "vpc_mv", "wl_top_mv", "swing0_mv",
                                   "swing1_mv", "swing_mv")) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jambit.study.driver")
    parser.add_argument("description", nargs="?", default=str(DESIGN))
    args = parser.parse_args(argv)
    description = descriptions.load(args.description)
    sizes, flavours = sizing.read_sized(sizing.sized_path(description), description)

    for name, stages in (("driver", DRIVER), ("switch", SWITCH)):
        for device, s in stages.items():
            print(f"{name} {device}: {s.model} {s.fingers} x {s.w:g}/{s.l:g} um")
    print(area_um2())
    for point in (("ss", 1.62, -40), ("fs", 1.62, -40), ("tt", 1.80, 25)):
        print(point, resistance(*point))

    started = time.perf_counter()
    found = writes(description, sizes, flavours)
    print("\n".join(write_lines(found)))
    for name in ("write1_ns", "write0_ns", "write1_sel_ns", "write0_sel_ns"):
        point, value = worst(found, name)
        print(f"slowest {name}: {_time(value)} at {point}")
    print(f"writes in {time.perf_counter() - started:.1f} s")

    started = time.perf_counter()
    found = swing(description, sizes, flavours)
    print("\n".join(swing_lines(found)))
    point, value = worst(found, "swing_mv", greatest=False)
    print(f"least swing: {verify.text_of(value, 'swing_mv')} mV at {point}")
    print(f"swing in {time.perf_counter() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
