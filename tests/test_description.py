from pathlib import Path

import pytest

from jambit import cli
from jambit.core import description, kit
from jambit.core.errors import DescriptionError

CASES = Path(__file__).parent / "cases" / "description"
ROOT = Path(__file__).resolve().parents[1]


def test_good_description_loads():
    spec = description.load(CASES / "good.toml")
    assert [d.name for d in spec.devices] == ["N1", "P1", "N2", "P2", "N3"]
    assert spec.device("N3").model == "sky130_fd_pr__nfet_01v8_lvt"
    assert spec.device("P1").model == "sky130_fd_pr__pfet_01v8_lvt"
    assert spec.device("P2").model == "sky130_fd_pr__pfet_01v8_hvt"
    assert spec.device("N1").l_range == (0.15, 0.5)


def test_project_description_loads():
    spec = description.load("designs/sram5t.toml")
    assert spec.name == "sram5t_cell"
    assert spec.kit == "sky130"


@pytest.mark.parametrize("case, field", [
    ("unknown_kit", "cell.kit"),
    ("narrow_width", "device.N1.w"),
    ("long_length", "device.N3.l"),
    ("short_lvt_pfet", "device.P1.l"),
    ("unknown_flavour", "device.P2.flavour"),
    ("missing_device", "device.N2"),
    ("garbled", "garbled.toml"),
    ("repeated_flavour", "device.N1.flavour"),
    ("unknown_flavour_in_list", "device.N3.flavour"),
    ("no_length_for_lvt_pfet", "device.P2.l"),
    ("unknown_study_key", "study.speed"),
])
def test_bad_description_names_field_and_writes_nothing(case, field, tmp_path, capsys):
    with pytest.raises(DescriptionError, match=field.replace(".", r"\.")):
        description.load(CASES / f"{case}.toml")
    out = tmp_path / "out"
    assert cli.main(["build", str(CASES / f"{case}.toml"), "--out", str(out)]) == 2
    assert field in capsys.readouterr().err
    assert not out.exists()


def test_flavour_list_keeps_its_order_and_clips_the_lvt_pfet_length():
    spec = description.load("designs/sram5t.toml").device("P2")
    assert spec.flavours == ("high", "standard", "low")
    assert spec.flavour == "high"
    assert spec.l_range_of("low") == (0.35, spec.l_range[1])
    assert spec.l_range_of("high") == spec.l_range


def test_missing_file():
    with pytest.raises(DescriptionError, match="no such description"):
        description.load(CASES / "absent.toml")


def test_flavour_table():
    assert kit.model_for("nfet", "high") == "sky130_fd_pr__nfet_01v8"
    assert kit.model_for("nfet", "standard") == "sky130_fd_pr__nfet_01v8"
    assert kit.model_for("pfet", "standard") == "sky130_fd_pr__pfet_01v8"
    with pytest.raises(DescriptionError):
        kit.model_for("pfet", "ultra")


@pytest.mark.parametrize("model, w, l, good", [
    ("sky130_fd_pr__nfet_01v8", 0.42, 0.15, True),
    ("sky130_fd_pr__nfet_01v8", 0.41, 0.15, False),
    ("sky130_fd_pr__nfet_01v8", 0.42, 20.2, True),
    ("sky130_fd_pr__nfet_01v8", 0.42, 20.21, False),
    ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35, True),
    ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.34, False),
])
def test_bin_edges(model, w, l, good):
    if good:
        kit.check_size(model, w, l, "case")
    else:
        with pytest.raises(DescriptionError):
            kit.check_size(model, w, l, "case")


PRECHARGE = """
[precharge]
bitline_ff = 37.4
node_ff = 3.47
tap_ff = 75.0
path_ff = 36.8
"""


def _with_precharge(tmp_path, table):
    text = (ROOT / "designs" / "sram5t.toml").read_text()
    start = text.index("[precharge]")
    end = text.index("[[device]]", start)
    path = tmp_path / "case.toml"
    path.write_text(text[:start] + table.strip() + "\n\n" + text[end:])
    return path


def test_precharge_table_loads(tmp_path):
    found = description.load(_with_precharge(tmp_path, PRECHARGE)).precharge
    assert (found.bitline_ff, found.node_ff, found.tap_ff, found.path_ff) == (37.4, 3.47, 75.0, 36.8)


@pytest.mark.parametrize("edit, field", [
    (("path_ff = 36.8", "path_ff = 36.8\nwire_ff = 1"), "precharge.wire_ff"),
    (("tap_ff = 75.0", "tap_ff = -0.1"), "precharge.tap_ff"),
    (("node_ff = 3.47\n", ""), "precharge.node_ff"),
    (("bitline_ff = 37.4", 'bitline_ff = "37.4"'), "precharge.bitline_ff"),
])
def test_bad_precharge_table_names_its_field(tmp_path, edit, field):
    with pytest.raises(DescriptionError, match=field):
        description.load(_with_precharge(tmp_path, PRECHARGE.replace(*edit)))


SECTION = """
[section]
flavours = ["low", "standard"]
finger_w = 2.0
l = [0.5, 1.0]
"""


def test_section_table_loads(tmp_path):
    path = tmp_path / "with_section.toml"
    path.write_text((CASES / "good.toml").read_text() + SECTION)
    found = description.load(path).section
    assert found == description.SectionSpace(("low", "standard"), 2.0, (0.5, 1.0))
    assert description.load(CASES / "good.toml").section is None


@pytest.mark.parametrize("edit, field", [
    (('flavours = ["low", "standard"]', 'flavours = ["low", "fast"]'), "section.flavours"),
    (('flavours = ["low", "standard"]\n', ""), "section.flavours"),
    (("finger_w = 2.0", "finger_w = -2.0"), "section"),
    (("finger_w = 2.0", 'finger_w = "2"'), "section.finger_w"),
    (("l = [0.5, 1.0]", "l = []"), "section.l"),
    (("l = [0.5, 1.0]", "l = [0.5, 1.0]\nw = 3"), "section.w"),
])
def test_bad_section_table_names_its_field(tmp_path, edit, field):
    path = tmp_path / "with_section.toml"
    path.write_text((CASES / "good.toml").read_text() + SECTION.replace(*edit))
    with pytest.raises(DescriptionError, match=field):
        description.load(path)
