"""Cells built from a description and its chosen sizes."""

from jambit.circuit import Cell, Device, Port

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
