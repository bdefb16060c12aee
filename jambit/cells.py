"""Cells built from a description and its chosen sizes."""

from jambit.circuit import Cell, Device, Port

BIT_CELL_PORTS = (
    Port("BL", "inout"),
    Port("WL", "input"),
    Port("VDD", "supply", "power"),
    Port("VSS", "supply", "ground"),
)


def bit_cell(description, sizes):
    """sizes: device name -> (w, l) in um, as chosen by jambit.sizing."""
    devices = []
    for spec in description.devices:
        w, l = sizes[spec.name]
        devices.append(Device(spec.name, spec.role, spec.type, spec.flavour, w, l,
                              spec.drain, spec.gate, spec.source, spec.body))
    return Cell(description.name, list(BIT_CELL_PORTS), devices).check()
