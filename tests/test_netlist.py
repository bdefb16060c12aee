import re

from jambit.cells import bit as bits
from jambit.core import description, netlist

SIZES = {"N1": (0.42, 0.3), "P1": (1.2, 0.5), "N2": (1.26, 0.3), "P2": (0.6, 1.2), "N3": (1.68, 0.3)}


def _cell(sizes=SIZES):
    return bits.bit_cell(description.load("designs/sram5t.toml"), sizes)


def test_netlist_matches_object():
    cell = _cell()
    text = netlist.text(cell)
    assert re.search(r"^\.subckt sram5t_cell BL WL VDD VSS$", text, re.M)
    lines = [l for l in text.splitlines() if l.startswith("X")]
    assert len(lines) == len(cell.devices) == 5
    for device in cell.devices:
        line = next(l for l in lines if l.split()[0] == f"X{device.name}")
        words = line.split()
        assert words[1:5] == list(device.terminals)
        assert words[5] == device.model
        assert f"w={device.w:.4g}" in words and f"l={device.l:.4g}" in words
    assert " m=" not in text


def test_topology_of_5t():
    cell = _cell()
    assert cell.device("N3").terminals == ("BL", "WL", "Q", "VSS")
    assert cell.device("N1").terminals == ("Q", "QB", "VSS", "VSS")
    assert cell.device("P2").terminals == ("QB", "Q", "VDD", "VDD")


def test_sized_cell_netlist_matches_sizing(cell_description, sized, tmp_path):
    path = netlist.write(bits.bit_cell(cell_description, sized.sizes, sized.flavours), tmp_path)
    text = path.read_text()
    for name, (w, l) in sized.sizes.items():
        assert re.search(rf"^X{name} .* w={w:.4g} l={l:.4g}$", text, re.M)
