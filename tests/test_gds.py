import klayout.db as db
import pytest

from gds_cases import write_gds
from jambit.views import implants, wells
from jambit.views.gds import CheckError

# both layout checks read their files through jambit.views.gds
CHECKS = {"wells": wells.check, "implants": implants.check}
TAPPED = [("nwell", (0, 0, 1000, 1000)), ("tap", (100, 100, 400, 400)),
          ("nsdm", (-25, -25, 525, 525))]


@pytest.mark.parametrize("check", CHECKS)
def test_missing_file_raises(tmp_path, check):
    with pytest.raises(CheckError, match="no such file"):
        CHECKS[check](tmp_path / "absent.gds")


@pytest.mark.parametrize("check", CHECKS)
def test_garbled_file_raises(tmp_path, check):
    # a GDS file cut short in the middle of a record
    path = write_gds(tmp_path, TAPPED)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2 + 3])
    with pytest.raises(CheckError, match="can't be read"):
        CHECKS[check](path)


@pytest.mark.parametrize("check", CHECKS)
def test_text_file_raises(tmp_path, check):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    with pytest.raises(CheckError, match="can't be read"):
        CHECKS[check](path)


@pytest.mark.parametrize("check", CHECKS)
def test_file_without_top_cell_raises(tmp_path, check):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(CheckError, match="0 top cells"):
        CHECKS[check](path)


@pytest.mark.parametrize("check", CHECKS)
def test_two_top_cells_raise(tmp_path, check):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(64, 20)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="2 top cells"):
        CHECKS[check](path)


@pytest.mark.parametrize("check", CHECKS)
def test_file_without_checked_layers_raises(tmp_path, check):
    path = write_gds(tmp_path, [("met1", (0, 0, 1000, 1000)), ("nsdm", (0, 0, 1000, 1000))])
    with pytest.raises(CheckError, match="no n-well, diffusion, tap or poly"):
        CHECKS[check](path)


@pytest.mark.parametrize("check", CHECKS)
def test_readable_file_is_checked(tmp_path, check):
    assert CHECKS[check](write_gds(tmp_path, TAPPED)).passed
