from pathlib import Path

import pytest

from jambit import description, sizing

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "sram5t.toml"


@pytest.fixture(scope="session")
def cell_description():
    return description.load(DESIGN)


@pytest.fixture(scope="session")
def sized(cell_description):
    return sizing.size(cell_description)
