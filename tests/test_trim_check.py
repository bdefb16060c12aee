import tomllib

import pytest

from jambit.study import precharge, trim_check

DESIGN = precharge.ROOT / "designs" / "sram5t.toml"


# DESCRIPTION UPDATE

VALUES = {"bitline_ff": 38.04, "node_ff": 3.517, "tap_ff": 71.26, "path_ff": 35.0}
COMMENT = trim_check.update_comment("python -m jambit.trim_check designs/sram5t.toml --update",
                                    "runs/sram5t_precharge_extracted.md")


def _leaves(table, path=()):
    for key, value in table.items():
        if isinstance(value, dict):
            yield from _leaves(value, path + (key,))
        else:
            yield path + (key,), value


def test_update_changes_exactly_the_four_values_and_the_comment(tmp_path):
    copy = tmp_path / "sram5t.toml"
    copy.write_bytes(DESIGN.read_bytes())
    old = copy.read_text()
    copy.write_text(trim_check.rewrite_precharge(old, VALUES, COMMENT))
    new = copy.read_text()
    before, after = dict(_leaves(tomllib.loads(old))), dict(_leaves(tomllib.loads(new)))
    changed = {key for key in before if before[key] != after.get(key)}
    assert before.keys() == after.keys()
    assert changed == {("precharge", key) for key in VALUES}
    assert after[("precharge", "node_ff")] == 3.52 and after[("precharge", "path_ff")] == 35.0
    # every other line is kept, and the comments on the four lines stay in their column
    kept = [line for line in old.splitlines() if not line.startswith("#")
            and line.split("=")[0].strip() not in VALUES]
    assert kept == [line for line in new.splitlines() if not line.startswith("#")
                    and line.split("=")[0].strip() not in VALUES]
    assert "bitline_ff = 38.0            # one column" in new
    head = new.splitlines().index("[precharge]")
    assert new.splitlines()[head - 3:head] == [f"# {line}" for line in COMMENT]
    assert "trim_check designs/sram5t.toml --update" in new.splitlines()[head - 2]
    assert new.count("# Capacitances of the precharge path") == 1


def _entry(text, key):
    """The line "key = value" of the description, whatever the value is today."""
    return next(line.split("#")[0].rstrip() for line in text.splitlines()
                if line.split("=")[0].strip() == key)


@pytest.mark.parametrize("key, edit, says", [
    ("node_ff", lambda line: "# " + line, "node_ff missing"),
    ("tap_ff", lambda line: line + ".1", "not valid TOML"),
    ("tap_ff", lambda line: line.replace("= ", '= "') + '"', "garbled value"),
    ("path_ff", lambda line: line + "\n" + line, "not valid TOML|twice"),
])
def test_update_refuses_a_garbled_table(key, edit, says):
    text = DESIGN.read_text()
    line = _entry(text, key)
    with pytest.raises(ValueError, match=says):
        trim_check.rewrite_precharge(text.replace(line, edit(line), 1), VALUES, COMMENT)


def test_update_refuses_a_description_without_the_table():
    text = DESIGN.read_text().replace("[precharge]", "[wiring]", 1)
    with pytest.raises(ValueError, match="no \\[precharge\\] table"):
        trim_check.rewrite_precharge(text, VALUES, COMMENT)


def test_a_description_without_the_table_is_refused_before_any_run(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[precharge]")
    end = text.index("[section]")
    copy = tmp_path / "sram5t.toml"
    copy.write_text(text[:start] + text[end:])
    with pytest.raises(SystemExit, match="no \\[precharge\\] table"):
        trim_check.main([str(copy), "--update"])
