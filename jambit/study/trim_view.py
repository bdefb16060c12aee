import tomllib
from pathlib import Path

from jambit.cells.mux import LEVELS

ROOT = Path(__file__).resolve().parents[2]
VIEW = ROOT / "calibration" / "sram5t_tile_trim.toml"
FIGURES = ("v_lo_mv", "v_hi_mv", "vpc_mv", "margin_low_mv", "margin_high_mv", "offset_mv",
           "reached")


class ViewError(ValueError):
    """A calibration view that can't be read, or that has no usable code for a corner."""


def read_view(path=VIEW):
    """Corner tables of a calibration view; raise when missing or garbled."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ViewError(f"{path}: {error}") from None
    tables = data.get("corner")
    if not tables:
        raise ViewError(f"{path}: no [[corner]] tables")
    for table in tables:
        code = table.get("code")
        if "name" not in table or not isinstance(code, int) or isinstance(code, bool):
            raise ViewError(f"{path}: a corner without a name or an integer code")
        # -1 marks a die that failed its trim test
        if not -1 <= code < 2 ** LEVELS:
            raise ViewError(f"{path}: corner {table['name']} has code {code}, outside -1 to "
                            f"{2 ** LEVELS - 1}")
        if code >= 0:
            for key in FIGURES:
                if key not in table:
                    raise ViewError(f"{path}: corner {table['name']} has no {key}")
    names = [table["name"] for table in tables]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ViewError(f"{path}: corners listed twice: {', '.join(repeated)}")
    return tables


def codes(path=VIEW):
    """Trim code of every corner of a view; raise when a corner's die failed its trim test."""
    found = {}
    for table in read_view(path):
        if table["code"] < 0:
            raise ViewError(f"{path}: the {table['name']} die failed its trim test, so it has "
                            "no code")
        found[table["name"]] = table["code"]
    return found


def corner_table(corner, path=VIEW):
    """One corner's table, its code -1 where the die failed its trim test."""
    tables = read_view(path)
    for table in tables:
        if table["name"] == corner:
            return table
    raise ViewError(f"{path}: no corner {corner!r} (have "
                    f"{', '.join(table['name'] for table in tables)})")


def code_of(corner, path=VIEW):
    found = codes(path)
    if corner not in found:
        raise ViewError(f"{path}: no corner {corner!r} (have {', '.join(found)})")
    return found[corner]
