"""SPICE netlist of a Cell, for LVS and simulation."""

from pathlib import Path


def _fmt(value):
    return f"{value:.4g}"


def subcircuit(cell):
    lines = [f".subckt {cell.name} " + " ".join(p.name for p in cell.ports)]
    for device in cell.devices:
        lines.append(f"X{device.name} " + " ".join(device.terminals)
                     + f" {device.model} w={_fmt(device.w)} l={_fmt(device.l)}")
    for resistor in cell.resistors:
        lines.append(f"X{resistor.name} " + " ".join(resistor.terminals)
                     + f" {resistor.model} l={_fmt(resistor.l)}")
    # every instance is written out, never multiplied with m=
    for instance in cell.instances:
        nets = [instance.connections[p.name] for p in instance.cell.ports]
        lines.append(f"X{instance.name} " + " ".join(nets) + f" {instance.cell.name}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def text(cell):
    parts = [f"* {cell.name}, written by jambit.core.netlist\n"]
    for child in cell.children():
        parts.append(subcircuit(child))
    parts.append(subcircuit(cell))
    return "\n".join(parts)


def write(cell, folder="build/spice"):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(cell))
    return path
