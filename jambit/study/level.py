import argparse
import functools
import math
import numbers
import sys
import time
from dataclasses import dataclass, fields
from pathlib import Path

import numpy

from jambit.cells import bit as bits
from jambit.core import description as descriptions
from jambit.core import kit, netlist, ngspice
from jambit.core.circuit import Cell, Device, Port, Resistor
from jambit.core.errors import DescriptionError
from jambit.core.ngspice import SimulationError
from jambit.study import driver, sizing

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "sram5t.toml"
COMMAND = "python -m jambit.study.level"

NAME = "sram5t_vwl_level"
PORTS = (Port("VDD", "supply", "power"), Port("VSS", "supply", "ground"), Port("EN", "input"),
         Port("WE", "input"), Port("VWL", "output", "power"))
CODES = 16
WORKERS = 3

CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = (None, "high", "low")
SUPPLIES = (1.62, 1.80, 1.98)
TEMPS = (-40.0, 25.0, 125.0)
# corner, passives, temp, vdd; the slowest recoveries, the fastest die and the largest current
WORST_POINTS = (("ss", None, -40.0, 1.62), ("fs", None, -40.0, 1.62), ("sf", None, -40.0, 1.62),
                ("ss", "high", 125.0, 1.62), ("ff", None, 125.0, 1.98),
                ("ff", "low", -40.0, 1.98), ("tt", None, 25.0, 1.80))

FLAVOURS = {
    "nfet": ("nfet", "standard"),
    "nfet_lvt": ("nfet", "low"),
    "pfet": ("pfet", "standard"),
    "pfet_lvt": ("pfet", "low"),
}


class SettleError(SimulationError):
    """A waveform that does not come back to its level inside the run."""


# GENERATOR
# The pass device works at a drain-source voltage of dV, so the fast buffer's own loop gain is
# low. A replica slice at the same densities is held on the tap by a slow amplifier, whose
# output trims the main buffer's mirror by the same current.

@dataclass(frozen=True)
class Generator:
    """Sizes of the word-line level generator, [w, l] in um; buffer counts are per slice."""

    # reference divider
    units: int = 133
    first: int = 0  # units above the tap of code 0
    step: int = 1  # units per code
    unit_w: float = 0.35
    unit_l: float = 2.0
    enable: tuple = (2.0, 0.15)  # nfet at the divider's foot
    reference_cap: tuple = (10.0, 10.0)  # nfet
    # threshold-referenced bias
    bias_units: int = 34
    bias_l: float = 10.0
    bias_sense: tuple = (1.0, 1.0)  # nfet, mirrored by every tail
    bias_follower: tuple = (4.0, 0.5)  # nfet_lvt
    bias_mirror: tuple = (4.0, 1.0)  # pfet_lvt
    bias_start: tuple = (0.42, 20.0)  # pfet
    bias_cap: tuple = (10.0, 10.0)  # nfet
    tail_cap: tuple = (10.0, 10.0)  # nfet
    # buffer, main slices on VWL and replica slices on their own node
    main: int = 4
    replica: int = 1
    tail: tuple = (1.0, 1.0)  # nfet
    tail_fingers: int = 3
    pair: tuple = (0.42, 0.5)  # nfet
    ratio: int = 10  # output-side pair fingers per reference-side finger
    mirror: tuple = (0.42, 0.35)  # pfet_lvt, repeated by the pass device
    pass_ratio: int = 8
    trim: tuple = (2.0, 1.0)  # nfet
    trim_limit: tuple = (1.0, 1.0)  # nfet, mirrors the tail
    trim_limit_fingers: int = 3
    offset: tuple = (0.42, 0.5)  # pfet_lvt
    sink_switch: tuple = (1.0, 0.15)  # pfet
    decap: tuple = (5.0, 2.5)  # nfet
    decap_fingers: int = 2
    # the replica's share of the rail
    dummy_driver: tuple = (2.0, 0.15)  # pfet, a finger of the drivers' last stage
    dummy_drivers: int = 24  # a quarter of 16 drivers of 6 fingers
    dummy_switch: tuple = (10.0, 0.15)  # pfet, a quarter of the WE switch
    # trim amplifier
    amp_tail: tuple = (0.42, 4.0)  # nfet
    amp_pair: tuple = (1.0, 1.0)  # nfet
    amp_load: tuple = (1.0, 1.0)  # pfet_lvt
    amp_sink: tuple = (1.0, 1.0)  # nfet
    amp_cap: tuple = (10.0, 10.0)  # nfet
    # switches
    bypass: tuple = (10.0, 0.15)  # pfet
    bypass_fingers: int = 2
    switch: tuple = (0.42, 0.15)

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is int:
                least = 0 if item.name == "first" else 1
                if isinstance(value, bool) or not isinstance(value, int) or value < least:
                    raise DescriptionError(f"level generator: {item.name} must be a whole "
                                           f"number of at least {least}, got {value!r}")
            elif item.type is float:
                if not _length(value):
                    raise DescriptionError(f"level generator: {item.name} must be a length "
                                           f"above zero in um, got {value!r}")
            elif (not isinstance(value, tuple) or len(value) != 2
                  or not all(_length(v) for v in value)):
                raise DescriptionError(f"level generator: {item.name} must be [w, l] in um, "
                                       f"got {value!r}")
        if self.first + self.step * (CODES - 1) >= self.units:
            raise DescriptionError(
                f"level generator: {CODES} taps from {self.first} units below the top in steps "
                f"of {self.step} do not fit a divider of {self.units} units")
        kit.resistor_for(self.unit_w)

    @classmethod
    def from_mapping(cls, data):
        """A generator from a table such as a TOML section, with every field given."""
        if not isinstance(data, dict):
            raise DescriptionError(f"level generator: expected a table, got "
                                   f"{type(data).__name__}")
        names = [item.name for item in fields(cls)]
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise DescriptionError(f"level generator: unknown field {', '.join(unknown)}")
        missing = [name for name in names if name not in data]
        if missing:
            raise DescriptionError(f"level generator: field {', '.join(missing)} missing")
        return cls(**{name: tuple(value) if isinstance(value, list) else value
                      for name, value in data.items()})

    def as_mapping(self):
        found = {}
        for item in fields(self):
            value = getattr(self, item.name)
            found[item.name] = list(value) if isinstance(value, tuple) else value
        return found


def _length(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise DescriptionError(f"level generator: code {code!r} is outside 0 to {CODES - 1}")
    return int(code)


def ratio(generator, code):
    """k of a code, the share of VDD that VWL sits below it, from the unit counts."""
    code = check_code(code)
    return (generator.first + generator.step * code) / generator.units


def ideal_dv(generator, code, vdd):
    return ratio(generator, code) * vdd


def nearest_code(generator, dv, vdd=1.80):
    return min(range(CODES), key=lambda code: (abs(ideal_dv(generator, code, vdd) - dv), code))


# NETLIST

def _fets(devices, name, role, kind, size, drain, gate, source, count=1):
    device_type, flavour = FLAVOURS[kind]
    body = "VSS" if device_type == "nfet" else "VDD"
    for k in range(count):
        label = name if count == 1 else f"{name}_{k}"
        devices.append(Device(label, role, device_type, flavour, size[0], size[1],
                              drain, gate, source, body))


def _string(resistors, name, generator, length, bottom, top, count, node):
    for k in range(count):
        low = bottom if k == 0 else f"{node}{k}"
        high = top if k == count - 1 else f"{node}{k + 1}"
        resistors.append(Resistor(f"{name}{k}", generator.unit_w, length, low, high, "VSS"))


def cell(generator, code):
    """The generator at one code, as a Cell whose every size is checked against the kit."""
    code = check_code(code)
    g = generator
    devices, resistors = [], []
    above = g.first + g.step * code
    position = g.units - above

    # The top tap means no assist. The pass device carries the pair's sink current, so the
    # buffer can't hold VWL within a few mV of VDD, and that code switches the buffer off and a
    # pfet on. The constant ties stand for the decode of that code.
    bypassed = position == g.units
    enable, disable = ("VSS", "VDD") if bypassed else ("EN", "enb")

    # The code's tap goes straight to the buffer and amplifier inputs, which draw no DC current,
    # in place of the tap multiplexer.
    reference = "VDD" if bypassed else f"d{position}"

    # divider
    _string(resistors, "R", g, g.unit_l, "foot", "VDD", g.units, "d")
    _fets(devices, "NEN", "divider switch", "nfet", g.enable, "foot", enable, "VSS")

    # A selected row swings the main pair's tail and mirror nodes, whose charge would kick the
    # tap through tens of kOhm of divider (11 mV at code 15). The capacitor holds it to 1 mV.
    if not bypassed:
        _fets(devices, "CREF", "tap capacitor", "nfet", g.reference_cap, "VSS", reference, "VSS")

    # EN inverter and bypass
    _fets(devices, "PINV", "enable inverter", "pfet", g.switch, "enb", "EN", "VDD")
    _fets(devices, "NINV", "enable inverter", "nfet", g.switch, "enb", "EN", "VSS")
    _fets(devices, "PBY", "bypass", "pfet", g.bypass, "VWL", "enb" if bypassed else "VDD", "VDD",
          g.bypass_fingers)

    # Bias current Vgs/R of the sense nfet. Without both capacitors the loop rings for tens of ns
    # after WE falls, and the replica with it.
    _fets(devices, "NSENSE", "bias sense", "nfet", g.bias_sense, "qb", "nb", "VSS")
    _string(resistors, "RB", g, g.bias_l, "VSS", "nb", g.bias_units, "b")
    _fets(devices, "NFOLLOW", "bias follower", "nfet_lvt", g.bias_follower, "pb", "qb", "nb")
    _fets(devices, "PDIODE", "bias mirror", "pfet_lvt", g.bias_mirror, "pb", "pb", "VDD")
    _fets(devices, "PMIRROR", "bias mirror", "pfet_lvt", g.bias_mirror, "qb", "pb", "VDD")
    _fets(devices, "PSTART", "bias start", "pfet", g.bias_start, "qb", disable, "VDD")
    _fets(devices, "PBOFF", "bias off", "pfet", g.switch, "pb", enable, "VDD")
    _fets(devices, "NQOFF", "bias off", "nfet", g.switch, "qb", disable, "VSS")
    _fets(devices, "NBOFF", "bias off", "nfet", g.switch, "nb", disable, "VSS")
    _fets(devices, "CBIAS", "bias loop capacitor", "nfet", g.bias_cap, "VSS", "qb", "VSS")
    _fets(devices, "CTAIL", "tail gate capacitor", "nfet", g.tail_cap, "VSS", "nb", "VSS")

    # While WE is high a pfet opens the pair's sink, which would otherwise hold VWL some mV below
    # VDD against the WE switch. Cutting the tail instead kicks the bias through the tails'
    # gates. The replica's sink has an always-on copy of the switch.
    for prefix, output, node, slices, opened in (("", "VWL", "", g.main, "WE"),
                                                 ("R", "vr", "r", g.replica, "VSS")):
        tail, gate, sink = f"{node}tl", f"{node}gx", f"{node}sk"
        _fets(devices, prefix + "NTAIL", "tail", "nfet", g.tail, tail, "nb", "VSS",
              slices * g.tail_fingers)
        _fets(devices, prefix + "PSINK", "sink switch", "pfet", g.sink_switch, sink, opened,
              output, slices)
        _fets(devices, prefix + "NOUT", "pair, output side", "nfet", g.pair, sink, output, tail,
              slices * g.ratio)
        _fets(devices, prefix + "NREF", "pair, reference side", "nfet", g.pair, gate, reference,
              tail, slices)
        # The trim's current is held to a few tails. Pulled further, the mirror node fell below
        # the tail node at low codes, and the reference-side nfet then conducted backwards and
        # held the buffer in a second DC state 40 to 140 mV off.
        _fets(devices, prefix + "NTRIM", "trim", "nfet", g.trim, gate, "z", f"{node}tk", slices)
        _fets(devices, prefix + "NLIM", "trim limit", "nfet", g.trim_limit, f"{node}tk", "nb",
              "VSS", slices * g.trim_limit_fingers)
        _fets(devices, prefix + "POFF", "trim offset", "pfet_lvt", g.offset, gate, "pb", "VDD",
              slices)
        _fets(devices, prefix + "PDIO", "mirror diode", "pfet_lvt", g.mirror, gate, gate, "VDD",
              slices)
        _fets(devices, prefix + "PPASS", "pass", "pfet_lvt", g.mirror, output, gate, "VDD",
              slices * g.pass_ratio)
        _fets(devices, prefix + "PXOFF", "pass off", "pfet", g.switch, gate, enable, "VDD",
              slices)
    _fets(devices, "CDEC", "decoupling", "nfet", g.decap, "VSS", "VWL", "VSS", g.decap_fingers)

    # The drivers' off pfets leak from VWL at hot fast corners (4.5 uA at ff, 125 C), which the
    # buffer's output resistance would turn into 10 mV. The replica carries its share of the 16
    # drivers and of the WE switch, so the amplifier trims that out too.
    _fets(devices, "PDUMMY", "replica of the drivers", "pfet", g.dummy_driver, "VSS", "VDD", "vr",
          g.dummy_drivers)
    _fets(devices, "PDUMSW", "replica of the switch", "pfet", g.dummy_switch, "vr", "VDD", "VDD")

    # trim amplifier
    _fets(devices, "NATAIL", "amplifier tail", "nfet", g.amp_tail, "at", "nb", "VSS")
    _fets(devices, "NAREF", "amplifier pair", "nfet", g.amp_pair, "sa", reference, "at")
    _fets(devices, "NAREP", "amplifier pair", "nfet", g.amp_pair, "sb", "vr", "at")
    _fets(devices, "PALA", "amplifier load", "pfet_lvt", g.amp_load, "sa", "sa", "VDD")
    _fets(devices, "PALB", "amplifier load", "pfet_lvt", g.amp_load, "sb", "sb", "VDD")
    _fets(devices, "PAUP", "amplifier output", "pfet_lvt", g.amp_load, "z", "sa", "VDD")
    _fets(devices, "PAFOLD", "amplifier fold", "pfet_lvt", g.amp_load, "sc", "sb", "VDD")
    _fets(devices, "NAFOLD", "amplifier fold", "nfet", g.amp_sink, "sc", "sc", "VSS")
    _fets(devices, "NADN", "amplifier output", "nfet", g.amp_sink, "z", "sc", "VSS")
    _fets(devices, "CAMP", "trim capacitor", "nfet", g.amp_cap, "VSS", "z", "VSS")
    _fets(devices, "NZOFF", "trim off", "nfet", g.switch, "z", disable, "VSS")

    return Cell(NAME, list(PORTS), devices, [], resistors).check()


def subcircuit(generator, code):
    return netlist.subcircuit(cell(generator, code))


# AREA

def area_um2(generator, code=8):
    """Gate area (W L of every finger, capacitors included), resistor body area and a drawn
    estimate. The estimate is not a layout: each finger takes (W + 0.5) x (L + 1.1) um for its
    contacted diffusions and spacing, each res_high_po unit (w + 0.48) x (l + 4.64) um for its
    two 2.08 um heads and the ladder drawer's 0.48 um spacing, and the sum is doubled for wells,
    taps, guard rings and wiring."""
    generator_cell = cell(generator, code)
    gate = sum(d.w * d.l for d in generator_cell.devices)
    body = sum(r.w * r.l for r in generator_cell.resistors)
    fingers = sum((d.w + 0.5) * (d.l + 1.1) for d in generator_cell.devices)
    units = sum((r.w + 0.48) * (r.l + 4.64) for r in generator_cell.resistors)
    return {"gate_um2": gate, "resistor_um2": body, "drawn_um2": 2 * (fingers + units)}


# BENCHES

ROWS = 16
ROW_CELLS = 16
WIRING_FF = 1.02  # word line per cell, from the extracted column
VPC_V = 0.5
EDGE_NS = 0.02
MAX_STEP_NS = 0.02
SELECT_NS = 2.0
WE_RISE_NS = 1.0
WE_FALL_NS = 11.0
RECOVERED_V = 2e-3
NEAR_V = 5e-3
STEADY_V = 0.1e-3  # VWL before the select


@functools.lru_cache(maxsize=None)
def row_cell():
    description = descriptions.load(DESIGN)
    sizes, flavours = sizing.read_sized(sizing.sized_path(description), description)
    return bits.bit_cell(description, sizes, flavours)


def rail_lines(selected=None):
    """The WE switch and the 16 word-line drivers of jambit.study.driver on VWL. The selected
    row's driver takes SEL and the others sit with their select low."""
    lines = [netlist.subcircuit(driver.driver_cell()).rstrip(),
             netlist.subcircuit(driver.switch_cell()).rstrip(),
             f"XSWITCH we vwl vdd 0 {driver.SWITCH_NAME}"]
    for row in range(ROWS):
        select = "sel" if row == selected else "0"
        lines.append(f"XD{row} {select} vwl wl{row} vdd 0 {driver.DRIVER_NAME}")
    return lines


def _supplies(vdd):
    # the generator has a supply of its own, so its current is read apart from the rail's
    return [f"VDD vdd 0 {vdd:g}", f"VGEN vddg 0 {vdd:g}", f"VEN en 0 {vdd:g}",
            f"XG vddg 0 en we vwl {NAME}"]


def _title(kind, code, corner, passives, temp, vdd):
    return f"level {kind} code {code} {corner} {passives or 'typical'} {temp:g}C {vdd:.2f}V"


def _job(kind, code, corner, passives, temp, vdd, lines, commands, **extra):
    return ngspice.Job(title=_title(kind, code, corner, passives, temp, vdd),
                       netlist="\n".join(lines), commands="\n".join(commands),
                       corner=corner, temp=temp, passives=passives, **extra)


def levels_job(generator, code, corner, passives, temp, vdds, rail=True):
    lines = [subcircuit(generator, code), f"VDD vdd 0 {vdds[0]:g}", "VEN en vdd 0", "VWE we 0 0",
             f"XG vdd 0 en we vwl {NAME}"]
    if rail:
        lines += rail_lines()
    commands = []
    for k, vdd in enumerate(vdds):
        commands += [f"alter vdd dc = {vdd:g}", "op", f"let vwl_{k} = v(vwl)", f"print vwl_{k}"]
    return _job("levels", code, corner, passives, temp, vdds[0], lines, commands,
                names=tuple(f"vwl_{k}" for k in range(len(vdds))))


def _value(result, name):
    if name not in result.values:
        raise SimulationError(f"{name}: no value printed")
    return result.values[name]


def levels_from(result, generator, code, vdds):
    found = {}
    for k, vdd in enumerate(vdds):
        vwl = _value(result, f"vwl_{k}")
        if not 0 < vwl <= vdd + 0.01:
            raise SimulationError(f"code {code} at {vdd:.2f} V: VWL of {vwl:.4f} V is no level")
        found[(vdd, code)] = {"vwl_v": vwl, "dv_v": vdd - vwl,
                              "error_v": vdd - vwl - ideal_dv(generator, code, vdd)}
    return found


def levels(generator, corner, passives, temp, vdds=SUPPLIES, codes=range(CODES), rail=True,
           workers=WORKERS):
    """Static VWL with EN high and WE low, keyed by (vdd, code): vwl_v, dv_v = VDD - VWL and
    error_v = dv_v less k VDD. The row gates draw no DC current. With rail the WE switch and the
    16 drivers' last stages sit on VWL, whose leakage is the only DC load; without it the
    generator stands alone and the replica's share of that leakage is left uncancelled."""
    vdds, codes = tuple(vdds), [check_code(code) for code in codes]
    if not vdds or not codes:
        raise ValueError("levels need at least one supply and one code")
    jobs = [levels_job(generator, code, corner, passives, temp, vdds, rail) for code in codes]
    found = {}
    for code, result in zip(codes, ngspice.run_many(jobs, workers=workers)):
        found.update(levels_from(result, generator, code, vdds))
    return found


def droop_job(generator, code, corner, passives, temp, vdd, window_ns=30.0):
    start, stop = SELECT_NS, SELECT_NS + window_ns
    cell_name = row_cell().name
    lines = [subcircuit(generator, code), netlist.subcircuit(row_cell()), *_supplies(vdd),
             "VWE we 0 0", f"VBL bl 0 {VPC_V:g}",
             f"VSEL sel 0 PWL(0 0 {start:g}n 0 {start + EDGE_NS:g}n {vdd:g})",
             *rail_lines(0), f"CWIRE wl0 0 {ROW_CELLS * WIRING_FF:g}f"]
    held = []
    for column in range(ROW_CELLS):
        lines.append(f"XC{column} bl wl0 vdd 0 {cell_name}")
        q = 0.0 if column % 2 == 0 else vdd
        held.append(f"v(xc{column}.q)={q:g} v(xc{column}.qb)={vdd - q:g}")
    lines.append(".ic " + " ".join(held))
    commands = [f"tran 5p {stop:g}n 0 {MAX_STEP_NS:g}n", "wrdata droop.txt v(vwl) v(wl0) i(vgen)"]
    return _job("droop", code, corner, passives, temp, vdd, lines, commands,
                vectors={"droop.txt": ["time", "v(vwl)", "v(wl0)", "i(vgen)"]})


def settle_ns(time_s, values, level, band, start_s):
    """Time from start_s until values stay within band of level, in ns, crossing interpolated."""
    time_s, values = numpy.asarray(time_s, dtype=float), numpy.asarray(values, dtype=float)
    if len(time_s) != len(values) or len(time_s) < 2 or start_s > time_s[-1]:
        raise SimulationError("no waveform after the event")
    outside = (time_s >= start_s) & (numpy.abs(values - level) > band)
    if outside[-1]:
        raise SettleError(f"still {(values[-1] - level) * 1e3:+.2f} mV from {level:.4f} V at "
                          f"{time_s[-1] * 1e9:.2f} ns, band {band * 1e3:g} mV")
    if not outside.any():
        return 0.0
    k = int(numpy.flatnonzero(outside)[-1])
    gap0, gap1 = abs(values[k] - level) - band, abs(values[k + 1] - level) - band
    crossing = time_s[k] + (time_s[k + 1] - time_s[k]) * gap0 / (gap0 - gap1)
    return float(max(crossing - start_s, 0.0) * 1e9)


def value_at(time_s, values, at_s):
    time_s = numpy.asarray(time_s, dtype=float)
    if not time_s[0] <= at_s <= time_s[-1]:
        raise SimulationError(f"no sample at {at_s * 1e9:.2f} ns")
    return float(numpy.interp(at_s, time_s, values))


def droop_from(result, vdd):
    table = result.vectors["droop.txt"]
    time_s, vwl, wl = table["time"], table["v(vwl)"], table["v(wl0)"]
    middle = (SELECT_NS + EDGE_NS / 2) * 1e-9
    static = float(vwl[0])
    before = vwl[time_s < SELECT_NS * 1e-9]
    if len(before) == 0 or numpy.ptp(before) > STEADY_V:
        raise SimulationError("VWL is not steady before the select")
    after = vwl[time_s >= middle]
    wl_5ns = value_at(time_s, wl, middle + 5e-9)
    return {"static_v": static, "dv_mv": (vdd - static) * 1e3,
            "droop_mv": (float(after.min()) - static) * 1e3,
            "recovery_ns": settle_ns(time_s, vwl, static, RECOVERED_V, middle),
            "overshoot_mv": max(float(after.max()) - static, 0.0) * 1e3,
            "wl_5ns_v": wl_5ns, "wl_5ns_mv": (wl_5ns - static) * 1e3}


def droop(generator, code, corner, passives, temp, vdd, window_ns=30.0):
    """One row selected from VWL at the read level: droop and overshoot against the static
    level (mV), the time from the select's 50 % point until VWL stays within 2 mV (ns) and the
    word line 5 ns after the select (V, and mV against the static level)."""
    job = droop_job(generator, code, corner, passives, temp, vdd, window_ns)
    return droop_from(ngspice.run(job), vdd)


def fall_job(generator, code, corner, passives, temp, vdd, window_ns=40.0):
    rise, fall = WE_RISE_NS, WE_FALL_NS
    stop = fall + window_ns
    lines = [subcircuit(generator, code), *_supplies(vdd),
             f"VWE we 0 PWL(0 0 {rise:g}n 0 {rise + EDGE_NS:g}n {vdd:g} {fall:g}n {vdd:g} "
             f"{fall + EDGE_NS:g}n 0)", *rail_lines()]
    commands = [f"tran 5p {stop:g}n 0 {MAX_STEP_NS:g}n", "wrdata fall.txt v(vwl)"]
    return _job("fall", code, corner, passives, temp, vdd, lines, commands,
                vectors={"fall.txt": ["time", "v(vwl)"]})


def fall_from(result):
    table = result.vectors["fall.txt"]
    time_s, vwl = table["time"], table["v(vwl)"]
    middle = (WE_FALL_NS + EDGE_NS / 2) * 1e-9
    static = float(vwl[0])
    after = vwl[time_s >= middle]
    return {"static_v": static, "high_v": value_at(time_s, vwl, WE_FALL_NS * 1e-9),
            "within_5mv_ns": settle_ns(time_s, vwl, static, NEAR_V, middle),
            "within_2mv_ns": settle_ns(time_s, vwl, static, RECOVERED_V, middle),
            "undershoot_mv": min(float(after.min()) - static, 0.0) * 1e3}


def fall(generator, code, corner, passives, temp, vdd, window_ns=40.0):
    """WE high for 10 ns from the static level, then low: VWL just before WE falls (V) and the
    times from WE's falling 50 % point until VWL stays within 5 and 2 mV of its level (ns)."""
    return fall_from(ngspice.run(fall_job(generator, code, corner, passives, temp, vdd,
                                          window_ns)))


def currents_job(generator, code, corner, passives, temp, vdd):
    lines = [subcircuit(generator, code), *_supplies(vdd), "VWE we 0 0", *rail_lines()]
    commands = ["op", "let active_a = -i(vgen)", "print active_a", "alter ven dc = 0", "op",
                "let standby_a = -i(vgen)", "print standby_a"]
    return _job("currents", code, corner, passives, temp, vdd, lines, commands,
                names=("active_a", "standby_a"))


def currents_from(result):
    active, standby = _value(result, "active_a"), _value(result, "standby_a")
    if active <= 0:
        raise SimulationError(f"the generator draws {active * 1e6:.3f} uA with EN high")
    return {"active_ua": active * 1e6, "standby_na": standby * 1e9}


def currents(generator, code, corner, passives, temp, vdd):
    """The generator's supply current with the rail on VWL and WE low, EN high (uA) and EN low
    (nA). The pass device feeds the rail's leakage, so that is counted too."""
    return currents_from(ngspice.run(currents_job(generator, code, corner, passives, temp, vdd)))


WAKE_NS = 10000.0
EN_RISE_NS = 10.0


def wake_job(generator, code, corner, passives, temp, vdd, window_ns=WAKE_NS):
    stop = EN_RISE_NS + window_ns
    lines = [subcircuit(generator, code), f"VDD vdd 0 {vdd:g}", f"VGEN vddg 0 {vdd:g}",
             f"VEN en 0 PWL(0 0 {EN_RISE_NS:g}n 0 {EN_RISE_NS + EDGE_NS:g}n {vdd:g})",
             f"XG vddg 0 en we vwl {NAME}", "VWE we 0 0", *rail_lines()]
    commands = [f"tran 1n {stop:g}n 0 2n", "wrdata wake.txt v(vwl)"]
    return _job("wake", code, corner, passives, temp, vdd, lines, commands,
                vectors={"wake.txt": ["time", "v(vwl)"]})


def wake(generator, code, corner, passives, temp, vdd, window_ns=WAKE_NS):
    """Time from EN's rising 50 % point until VWL stays within 2 mV of its static level (ns),
    the generator and the rail starting from an operating point with EN low."""
    static = levels(generator, corner, passives, temp, (vdd,), (code,))[(vdd, code)]["vwl_v"]
    table = ngspice.run(wake_job(generator, code, corner, passives, temp, vdd,
                                 window_ns)).vectors["wake.txt"]
    start = (EN_RISE_NS + EDGE_NS / 2) * 1e-9
    return {"static_v": static,
            "wake_ns": settle_ns(table["time"], table["v(vwl)"], static, RECOVERED_V, start)}


# SWEEPS

KINDS = {
    "droop": (droop_job, lambda result, point: droop_from(result, point[3])),
    "fall": (fall_job, lambda result, point: fall_from(result)),
    "currents": (currents_job, lambda result, point: currents_from(result)),
}


def run_points(kind, generator, code, points, workers=WORKERS):
    """One bench (droop, fall or currents) at each (corner, passives, temp, vdd), keyed by it."""
    make, read = KINDS[kind]
    points = [tuple(point) for point in points]
    jobs = [make(generator, code, *point) for point in points]
    results = ngspice.run_many(jobs, workers=workers)
    return {point: read(result, point) for point, result in zip(points, results)}


def level_table(generator, codes, corners=CORNERS, passives=PASSIVES, temps=TEMPS,
                vdds=SUPPLIES, rail=True, workers=WORKERS):
    """Static levels keyed by (corner, passives, temp, vdd, code), as levels() gives them."""
    codes, vdds = [check_code(code) for code in codes], tuple(vdds)
    dies = [(corner, passive, temp) for corner in corners for passive in passives
            for temp in temps]
    jobs = [levels_job(generator, code, corner, passive, temp, vdds, rail)
            for corner, passive, temp in dies for code in codes]
    results = iter(ngspice.run_many(jobs, workers=workers))
    found = {}
    for corner, passive, temp in dies:
        for code in codes:
            for (vdd, _), figures in levels_from(next(results), generator, code, vdds).items():
                found[(corner, passive, temp, vdd, code)] = figures
    return found


def die_spread(table, code, name="error_v"):
    """Least and largest of a figure over supply and temperature on each die (corner and
    passives) at one code."""
    dies = {}
    for (corner, passive, temp, vdd, row_code), figures in table.items():
        if row_code == code:
            dies.setdefault((corner, passive), []).append(figures[name])
    if not dies:
        raise ValueError(f"no levels at code {code}")
    return {die: (min(values), max(values)) for die, values in dies.items()}


def worst(rows, name, largest=True):
    """The key of the row whose figure is largest, or least; ties go to the first key."""
    if not rows:
        raise ValueError("no rows to choose from")
    pick = max if largest else min
    return pick(rows, key=lambda key: rows[key][name])


# RECORD

def _die(passives):
    return passives or "typical"


def _point(point):
    corner, passive, temp, vdd = point
    return f"{corner}, {_die(passive)}, {temp:g} C, {vdd:.2f} V"


def level_lines(generator, table, code):
    spreads = die_spread(table, code)
    heads = [f"{vdd:.2f} V {temp:g} C" for temp in TEMPS for vdd in SUPPLIES]
    lines = [f"## Code {code}, k = {ratio(generator, code) * 100:.3f} %", "",
             "dV (mV) at each supply and temperature, and dV less k VDD over the nine points.", "",
             "| corner | resistors | " + " | ".join(heads)
             + " | least error (mV) | largest error (mV) | spread (mV) |",
             "|---|---|" + "---|" * (len(heads) + 3)]
    for (corner, passive), (least, most) in spreads.items():
        cells = [f"{table[(corner, passive, temp, vdd, code)]['dv_v'] * 1e3:.1f}"
                 for temp in TEMPS for vdd in SUPPLIES]
        lines.append(f"| {corner} | {_die(passive)} | " + " | ".join(cells)
                     + f" | {least * 1e3:+.2f} | {most * 1e3:+.2f} | {(most - least) * 1e3:.2f} |")
    return lines + [""]


def bench_lines(code, droops, falls, supplies):
    lines = [f"## Droop, fall and currents at code {code}", "",
             "| point | droop (mV) | recovery to 2 mV (ns) | overshoot (mV) | WL 5 ns after the "
             "select less static (mV) | WE fall to 5 mV (ns) | WE fall to 2 mV (ns) | EN high "
             "(uA) | EN low (nA) |", "|---|---|---|---|---|---|---|---|---|"]
    for point in droops:
        d, f, s = droops[point], falls[point], supplies[point]
        lines.append(f"| {_point(point)} | {d['droop_mv']:.1f} | {d['recovery_ns']:.2f} | "
                     f"{d['overshoot_mv']:.2f} | {d['wl_5ns_mv']:+.2f} | "
                     f"{f['within_5mv_ns']:.2f} | {f['within_2mv_ns']:.2f} | "
                     f"{s['active_ua']:.1f} | {s['standby_na']:.2f} |")
    slow, late = worst(droops, "recovery_ns"), worst(falls, "within_2mv_ns")
    most = worst(supplies, "active_ua")
    return lines + ["", f"The slowest recovery takes {droops[slow]['recovery_ns']:.2f} ns at "
                    f"{_point(slow)}, the slowest fall after WE "
                    f"{falls[late]['within_2mv_ns']:.2f} ns at {_point(late)}, and the largest "
                    f"active current is {supplies[most]['active_ua']:.1f} uA at {_point(most)}.",
                    ""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Tabulate the VWL generator.")
    parser.add_argument("--record", type=Path, help="write the tables to this file as well")
    parser.add_argument("--codes", type=int, nargs="*",
                        help="codes of the level tables, by default those nearest 0.10 and "
                             "0.20 V at 1.80 V")
    parser.add_argument("--bench-codes", type=int, nargs="*",
                        help="codes of the droop, fall and current benches, by default the "
                             "first of the level codes")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    generator = Generator()
    codes = args.codes or [nearest_code(generator, 0.10), nearest_code(generator, 0.20)]
    started = time.time()
    table = level_table(generator, codes, workers=args.workers)
    level_seconds = time.time() - started
    lines = ["# Word-line level generator", ""]
    for code in codes:
        lines += level_lines(generator, table, code)
    for code in args.bench_codes or codes[:1]:
        figures = [run_points(kind, generator, code, WORST_POINTS, args.workers)
                   for kind in ("droop", "fall", "currents")]
        lines += bench_lines(code, *figures)
    areas = area_um2(generator)
    lines += [f"Gate area {areas['gate_um2']:.0f} um2, resistor bodies "
              f"{areas['resistor_um2']:.0f} um2, drawn estimate {areas['drawn_um2']:.0f} um2.",
              "", f"Written by `{COMMAND}` in {(time.time() - started) / 60:.1f} min, the level "
              f"tables in {level_seconds / 60:.1f} min with {args.workers} ngspice runs at once."]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.record:
        args.record.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
