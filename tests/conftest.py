from dataclasses import dataclass
from pathlib import Path

import pytest

from jambit.core import description
from jambit.study import sizing

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "sram5t.toml"


@dataclass(frozen=True)
class Sized:
    sizes: dict
    flavours: dict


@pytest.fixture(scope="session")
def cell_description():
    return description.load(DESIGN)


@pytest.fixture(scope="session")
def sized(cell_description):
    """The committed result of the sizing study."""
    return Sized(*sizing.read_sized(sizing.sized_path(cell_description), cell_description))


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    """The environment of a signoff command run, with an empty header and netlist."""
    header, netlist = tmp_path / "header.spice", tmp_path / "slice.spice"
    header.write_text("")
    netlist.write_text("")
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
              "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": 1.62, "SIGNOFF_TEMP": 125,
              "SIGNOFF_SEED": ""}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    return monkeypatch
