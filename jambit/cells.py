"""Cells built from a description and its chosen sizes."""

from jambit.circuit import Cell, Device, Instance, Port, Resistor

BIT_CELL_PORTS = (
    Port("BL", "inout"),
    Port("WL", "input"),
    Port("VDD", "supply", "power"),
    Port("VSS", "supply", "ground"),
)


def bit_cell(description, sizes, flavours=None):
    """sizes: device name -> (w, l) in um, and flavours: device name -> flavour, as chosen by
    jambit.sizing; a device left out of flavours takes its description's first flavour."""
    flavours = flavours or {}
    devices = []
    for spec in description.devices:
        w, l = sizes[spec.name]
        flavour = flavours.get(spec.name, spec.flavour)
        if flavour not in spec.flavours:
            raise ValueError(f"{description.name}.{spec.name}: flavour {flavour!r} is not one of "
                             f"{', '.join(spec.flavours)}")
        devices.append(Device(spec.name, spec.role, spec.type, flavour, w, l,
                              spec.drain, spec.gate, spec.source, spec.body))
    return Cell(description.name, list(BIT_CELL_PORTS), devices).check()


# PERIPHERY

ROWS = 16
TAPS = 16
LEVELS = 4


def _inputs(level):
    """Nets that level k of the mux tree selects between."""
    if level == 1:
        return [f"T{tap}" for tap in range(TAPS)]
    return [f"M{level - 1}_{index}" for index in range(TAPS >> (level - 1))]


def _output(level, index):
    return "VPC" if level == LEVELS else f"M{level}_{index}"


def ladder_net(node, units, first, string=0, top="VDD"):
    """Net of ladder node k of a string of units, counted from VSS; T0 is node first and node
    units is top."""
    if node == 0:
        return "VSS"
    if node == units:
        return top
    if first <= node < first + TAPS:
        return f"T{node - first}"
    return f"L{node}" if string == 0 else f"L{node}_{string}"


def resistor_name(unit, string=0):
    return f"R{unit}" if string == 0 else f"R{unit}_{string}"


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


def column_cell(bit, trim):
    """16 bit cells on one bitline with the precharge device at the foot."""
    ports = [Port("BL", "inout")] + [Port(f"WL{row}", "input") for row in range(ROWS)]
    ports += [Port("PRE", "input"), Port("VPC", "inout"), Port("VDD", "supply", "power"),
              Port("VSS", "supply", "ground")]
    precharge = Device("NPRE", "precharge", "nfet", trim.precharge_flavour, trim.precharge_w,
                       trim.precharge_l, "BL", "PRE", "VPC", "VSS")
    instances = [Instance(f"X{row}", bit, {"BL": "BL", "WL": f"WL{row}", "VDD": "VDD",
                                           "VSS": "VSS"}) for row in range(ROWS)]
    return Cell("sram5t_column", ports, [precharge], instances).check()


def slice_cell(column, trim):
    """The tile cut to one column: the column above the trim neighbour."""
    ports = [Port("BL", "inout")] + [Port(f"WL{row}", "input") for row in range(ROWS)]
    ports += [Port("PRE", "input")] + [Port(f"TRIM{bit}", "input") for bit in range(LEVELS)]
    ports += [Port("EN", "input")] if any(p.name == "EN" for p in trim.ports) else []
    ports += [Port("VPC", "output"), Port("VDD", "supply", "power"),
              Port("VSS", "supply", "ground")]
    same = {p.name: p.name for p in column.ports}
    instances = [Instance("XCOLUMN", column, same),
                 Instance("XTRIM", trim, {p.name: p.name for p in trim.ports})]
    return Cell("sram5t_slice", ports, [], instances).check()
