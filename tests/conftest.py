from dataclasses import dataclass
from pathlib import Path

import pytest

from jambit import description, sizing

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
