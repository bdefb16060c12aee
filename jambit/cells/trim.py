import re
from dataclasses import dataclass, replace

import klayout.db as db

from jambit.cells.drawing import Canvas, LayoutError, to_layout
from jambit.cells.ladder import TAPS, draw_ladder, ladder_net, resistor_name
from jambit.cells.mux import LEVELS, draw_mux
from jambit.core.circuit import Cell, Device, Port, Resistor

GAP = 1000  # between ladder blocks and up to the mux block, crossed by the met2 lines
STRING = re.compile(r"^R(\d+)(?:_(\d+))?$")


# NETLIST

def _inputs(level):
    """Nets that level k of the mux tree selects between."""
    if level == 1:
        return [f"T{tap}" for tap in range(TAPS)]
    return [f"M{level - 1}_{index}" for index in range(TAPS >> (level - 1))]


def _output(level, index):
    return "VPC" if level == LEVELS else f"M{level}_{index}"


def trim_cell(trim):
    """The trim neighbour: ratio ladder, 4-level transmission-gate mux and TRIM inverters.

    With a section (trim.section), the strings' top ends meet on TOP, the section's pfet
    fingers join VDD to TOP with their gate on ENB, and an inverter makes ENB from the input EN:
    EN high runs the ladder, EN low switches it off.
    """
    if trim.spacing != 1:
        raise ValueError(f"the drawn ladder has its taps on neighbouring nodes, not every "
                         f"{trim.spacing} units")
    section = trim.section
    top = "VDD" if section is None else "TOP"
    ports = [Port(f"TRIM{bit}", "input") for bit in range(LEVELS)]
    ports += [Port("EN", "input")] if section is not None else []
    ports += [Port("VPC", "output"), Port("VDD", "supply", "power"),
              Port("VSS", "supply", "ground")]
    # parallel strings are joined at VSS, the taps and the top
    resistors = [Resistor(resistor_name(unit, string), trim.unit_w, trim.unit_l,
                          ladder_net(unit, trim.units, trim.first, string, top),
                          ladder_net(unit + 1, trim.units, trim.first, string, top),
                          "VSS")
                 for string in range(trim.strings) for unit in range(trim.units)]

    devices = []
    for level in range(1, LEVELS + 1):
        bit, inverted = f"TRIM{level - 1}", f"TRIMB{level - 1}"
        for index, net in enumerate(_inputs(level)):
            # an even input passes while its bit is 0
            on, off = (inverted, bit) if index % 2 == 0 else (bit, inverted)
            output = _output(level, index // 2)
            for finger in range(trim.mux_fingers):
                devices.append(Device(f"TN{level}_{index}_{finger}", "transmission gate",
                                      "nfet", trim.mux_flavour, trim.mux_w, trim.mux_l,
                                      net, on, output, "VSS"))
                devices.append(Device(f"TP{level}_{index}_{finger}", "transmission gate",
                                      "pfet", "standard", trim.pull_up_w, trim.pull_up_l,
                                      net, off, output, "VDD"))
    for bit in range(LEVELS):
        devices.append(Device(f"IN{bit}", "TRIM inverter", "nfet", "standard", *trim.inverter_n,
                              f"TRIMB{bit}", f"TRIM{bit}", "VSS", "VSS"))
        devices.append(Device(f"IP{bit}", "TRIM inverter", "pfet", "standard", *trim.inverter_p,
                              f"TRIMB{bit}", f"TRIM{bit}", "VDD", "VDD"))
    if section is not None:
        for finger in range(section.fingers):
            devices.append(Device(f"SEC{finger}", "section", "pfet", section.flavour, section.w,
                                  section.l, "TOP", "ENB", "VDD", "VDD"))
        devices.append(Device("ENN", "EN inverter", "nfet", "standard", *trim.enable_n,
                              "ENB", "EN", "VSS", "VSS"))
        devices.append(Device("ENP", "EN inverter", "pfet", "standard", *trim.enable_p,
                              "ENB", "EN", "VDD", "VDD"))
    return Cell("sram5t_trim", ports, devices, resistors=resistors).check()


# DRAWING

@dataclass(frozen=True)
class TrimPlan:
    width: int
    height: int
    mux_bottom: int
    vpc_rail: db.Box
    vdd_rail: db.Box
    vss_rail: db.Box
    trim_inputs: tuple  # (layer, Box) of TRIM0..3
    enable_input: tuple = None  # (layer, Box) of EN, with a section


def _shifted(box, dy):
    return db.Box(box.left, box.bottom + dy, box.right, box.top + dy)


def _strings(cell):
    """One cell per parallel string of the ladder, its units and nets named as string 0's."""
    found = {}
    for resistor in cell.resistors:
        match = STRING.match(resistor.name)
        if not match:
            raise LayoutError(f"{cell.name}.{resistor.name}: not a ladder unit name")
        string = int(match.group(2) or 0)
        if match.group(2) == "0":
            raise LayoutError(f"{cell.name}.{resistor.name}: string 0 has no suffix")
        suffix = f"_{string}"

        def plain(net):
            return net[:-len(suffix)] if string and net.startswith("L") and net.endswith(suffix) else net

        found.setdefault(string, []).append(replace(resistor, name=f"R{match.group(1)}",
                                                    a=plain(resistor.a), b=plain(resistor.b)))
    if sorted(found) != list(range(len(found))):
        raise LayoutError(f"{cell.name}: ladder strings {sorted(found)} are not numbered from 0")
    return [Cell(cell.name, cell.ports, resistors=found[string]) for string in sorted(found)]


def draw_trim(cell, width):
    """Returns (Layout, TrimPlan); width is the tile's.

    String 0 of the ladder lies just below the mux, every further string below the last; the
    met2 lines of a lower string run straight up through the blocks above it, which carry the
    same nets on the same lines.
    """
    scratch = Canvas()
    probe = draw_mux(scratch, cell, width)
    strings = _strings(cell)
    # under a section the ladder's top meets the section's TOP line, else the VDD column
    top_x = probe.vdd_x if probe.top_x is None else probe.top_x
    canvas = Canvas()
    heights = []
    for string in strings:
        heights.append(draw_ladder(Canvas(), string, width, probe.tap_x, top_x,
                                   probe.vss_x).height)
    bottom, base = 0, []
    for height in reversed(heights):
        base.append(bottom)
        bottom += height + GAP
    base.reverse()  # base[s] is the bottom of string s
    for string, y in zip(strings, base):
        ladder = draw_ladder(canvas, string, width, probe.tap_x, top_x, probe.vss_x,
                             origin=(0, y))
    mux = draw_mux(canvas, cell, width, origin=(0, bottom))

    # LINES UP TO THE MUX
    half = ladder.line_width // 2
    lowest_top = base[-1] + heights[-1]
    for x in (*mux.tap_x, top_x, mux.vss_x):
        canvas.box("met2", x - half, lowest_top - 10, x + half, bottom + 10)

    height = bottom + mux.height
    plan = TrimPlan(width, height, bottom, _shifted(mux.vpc_rail, bottom),
                    _shifted(mux.vdd_rail, bottom), _shifted(mux.vss_rail, bottom),
                    tuple((layer, _shifted(box, bottom)) for layer, box in mux.trim_inputs),
                    None if mux.enable_input is None else
                    (mux.enable_input[0], _shifted(mux.enable_input[1], bottom)))
    for bit, (layer, box) in enumerate(plan.trim_inputs):
        canvas.port(layer, f"TRIM{bit}", box)
    if plan.enable_input is not None:
        canvas.port(plan.enable_input[0], "EN", plan.enable_input[1])
    canvas.port("met1", "VPC", plan.vpc_rail)
    canvas.port("met1", "VDD", plan.vdd_rail)
    canvas.port("met1", "VSS", plan.vss_rail)
    canvas.box("boundary", 0, 0, width, height)
    return to_layout(cell.name, canvas), plan
