import argparse
import re
import sys
import time
import tomllib
from pathlib import Path

from jambit.study import precharge, source_trim, standby, trim_view, vpc

COMMAND = "python -m jambit.study.trim_check"


# RECORD

def write_record(path, command, description, trim, rows, measured, taps, seconds, extra=(),
                 updated=False):
    """The record of the check; extra holds the lines of further sections, and updated says
    that the run wrote the capacitances into the description."""
    par = description.precharge
    drawn = precharge.drawn_path(description).resolve()
    drawn = drawn.relative_to(precharge.ROOT) if drawn.is_relative_to(precharge.ROOT) else drawn
    lines = ["# Precharge path of sram5t_tile on the extracted slice", "",
             f"Written by `{command}` in {seconds / 60:.0f} min, on the netlists that "
             f"`signoff extract` wrote for `{drawn}`, at the codes of the calibration view "
             f"`{trim_view.VIEW.relative_to(precharge.ROOT)}`. The section between VDD and the "
             f"ladder's top is switched by EN, which the benches hold high unless they say "
             f"otherwise.", ""]
    lines += source_trim.source_sizes_table(trim, trim.section)
    points = [r for r in rows if (r["corner"], r["vdd"], r["temp"]) in precharge.SETTLE_POINTS]
    late = standby.slowest(points, "settle_ns_ngspice")
    margin = precharge.SETTLE_NS - late["settle_ns_ngspice"]
    rule = f"{precharge.SETTLE_NS:g} ns rule"
    verdict = (f"meets the {rule} with {margin:.1f} ns to spare" if margin >= 0
               else f"misses the {rule} by {-margin:.1f} ns")
    lines += ["", "## Settling and ladder current", "",
              f"Every bitline of a 16-column tile starts at VDD, as after a write of all ones, "
              f"and PRE rises at {precharge.PRE_RISE_NS:g} ns with EN high. The bench holds the "
              f"extracted slice and 15 extracted columns on its VPC net, and the settling time "
              f"runs from PRE until the last of the 16 bitlines stays within "
              f"{precharge.SETTLE_V * 1e3:g} mV of the VPC it ends at. The equations carry the "
              f"section and take the description's capacitances. The ladder current is the "
              f"supply current of the extracted trim neighbour alone at DC with EN high, against "
              f"the ladder's top level over its resistance by hand. VPC is its open output at "
              f"the corner's code.", ""]
    lines += precharge.rows_table(rows)
    lines += ["", f"The slowest bitline settles in {late['settle_ns_ngspice']:.1f} ns at "
              f"{late['corner']}, {late['vdd']:.2f} V, {late['temp']:g} C, which {verdict}."]
    lines += ["", "## Capacitances", "",
              "The bitline is one extracted column with PRE and the word lines low, at "
              f"{precharge.CAP_BIAS_V:g} V. The others are the extracted wiring capacitance of "
              "the nets.",
              "", "| figure | extracted (fF) | in the description (fF) |", "|---|---|---|",
              f"| bitline, admittance at {precharge.CAP_FREQUENCY / 1e6:g} MHz | "
              f"{measured['bitline_ff']:.1f} | {par.bitline_ff:g} |",
              f"| bitline, slope under {precharge.CAP_CURRENT_A * 1e6:g} uA | "
              f"{measured['bitline_ff_charge']:.1f} | - |",
              f"| wiring of an inner ladder node, per string | {measured['node_ff']:.2f} | "
              f"{par.node_ff:g} |",
              f"| the ss tap's net | {measured['tap_ff']:.1f} | {par.tap_ff:g} |",
              f"| mux path nets and VPC at the ss code | {measured['path_ff']:.1f} | "
              f"{par.path_ff:g} |"]
    if updated:
        lines += ["", f"This run wrote the extracted figures into the `[precharge]` table of "
                  f"`{Path(description.source).name}`; the last column gives the values it "
                  f"replaced."]
    tt = next(r for r in rows if r["corner"] == "tt")
    top = tt.get("top_ngspice", 1.8)
    lines += ["", "## Taps at tt, 1.80 V, 25 C", "",
              f"DC levels of the extracted trim neighbour at code {trim.codes['tt']}, against "
              f"(first + code) / units of the ladder's top as ngspice gives it "
              f"({1e3 * top:.1f} mV, where the equations give {1e3 * tt['top']:.1f} mV).", "",
              "| tap | units below | hand (mV) | ngspice (mV) | difference (mV) |",
              "|---|---|---|---|---|"]
    for tap, level in enumerate(taps):
        hand = top * trim.position(tap) / trim.units
        lines.append(f"| T{tap} | {trim.position(tap)} | {1e3 * hand:.2f} | {1e3 * level:.2f} | "
                     f"{1e3 * (level - hand):+.2f} |")
    if extra:
        lines += [""] + list(extra)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# DESCRIPTION UPDATE

CAPACITANCES = {"bitline_ff": 1, "node_ff": 2, "tap_ff": 1, "path_ff": 1}  # decimals written
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ENTRY = re.compile(r"^(\s*)([A-Za-z_][\w-]*)(\s*=\s*)(.*?)(\s*)(#.*)?$")


def rewrite_precharge(text, values, comment):
    """The description's text with the four [precharge] values and the comment above the table
    replaced, and every other byte kept; raise ValueError naming what is missing or garbled."""
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"the description is not valid TOML ({error})") from None
    lines = text.splitlines(keepends=True)
    heads = [index for index, line in enumerate(lines)
             if re.match(r"^\s*\[\s*precharge\s*\]\s*(#.*)?$", line)]
    if len(heads) != 1:
        raise ValueError("no [precharge] table" if not heads else "more than one [precharge] table")
    head = heads[0]
    end = next((index for index in range(head + 1, len(lines))
                if lines[index].lstrip().startswith("[")), len(lines))
    found = {}
    for index in range(head + 1, end):
        body = lines[index].rstrip("\r\n")
        match = ENTRY.match(body)
        if not match or match.group(2) not in CAPACITANCES:
            continue
        key, value = match.group(2), match.group(4)
        if key in found:
            raise ValueError(f"precharge.{key} is given twice")
        if not NUMBER.fullmatch(value):
            raise ValueError(f"precharge.{key}: garbled value {value!r}")
        found[key] = (index, match)
    missing = [key for key in CAPACITANCES if key not in found]
    if missing:
        raise ValueError(f"precharge.{', precharge.'.join(missing)} missing")

    # VALUES
    for key, (index, match) in found.items():
        if key not in values:
            raise ValueError(f"no new value for precharge.{key}")
        written = f"{values[key]:.{CAPACITANCES[key]}f}"
        line = lines[index]
        ending = line[len(line.rstrip("\r\n")):]
        gap = match.group(5)
        if match.group(6):
            gap = " " * max(1, len(match.group(4)) + len(gap) - len(written))
        lines[index] = (match.group(1) + key + match.group(3) + written + gap
                        + (match.group(6) or "") + ending)

    # COMMENT ABOVE THE TABLE
    first = head
    while first > 0 and lines[first - 1].lstrip().startswith("#"):
        first -= 1
    ending = lines[head][len(lines[head].rstrip("\r\n")):] or "\n"
    lines[first:head] = [f"# {line}{ending}" for line in comment]
    result = "".join(lines)
    table = tomllib.loads(result).get("precharge", {})
    for key in CAPACITANCES:
        if table.get(key) != round(values[key], CAPACITANCES[key]):
            raise ValueError(f"precharge.{key} did not take its new value")
    return result


def update_comment(command, record):
    return ["Capacitances of the precharge path that only extraction gives. They were written by",
            f"`{command}`",
            f"from the extracted slice ({record}), and the sizing rests on them."]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="Check the drawn precharge path, standby and wake on the "
                                  "extracted slice.")
    parser.add_argument("description")
    parser.add_argument("--update", action="store_true",
                        help="write the extracted capacitances into the description's "
                             "[precharge] table")
    args = parser.parse_args(argv)
    command = f"{COMMAND} " + " ".join(argv if argv is not None else sys.argv[1:])
    started = time.perf_counter()
    description, name = precharge.command_description(args.description)
    record = precharge.ROOT / "runs" / f"{name}_precharge_extracted.md"
    source = Path(description.source)
    comment = update_comment(command, record.relative_to(precharge.ROOT))
    if args.update:
        # refuse a garbled table before the runs rather than after them
        try:
            rewrite_precharge(source.read_text(), vars(description.precharge), comment)
        except ValueError as error:
            raise SystemExit(f"{source}: {error}")
    drawn = precharge.drawn_path(description)
    try:
        trim = precharge.read_trim(drawn)
        texts = precharge.extracted_texts()
    except ValueError as error:
        raise SystemExit(str(error))
    if trim.section is None:
        raise SystemExit(f"{drawn}: no section, which the drawn cell has")
    rows = precharge.point_rows(trim, texts, description.precharge)
    measured = precharge.measured_parasitics(trim, texts)
    quiet, waking = standby.run(trim, texts, measured)
    tt = next(r for r in rows if r["corner"] == "tt")
    taps = [tt[f"tap{tap}_ngspice"] for tap in range(vpc.TAPS)]
    path = write_record(record, command, description, trim, rows, measured, taps,
                        time.perf_counter() - started, standby.record_lines(quiet, waking),
                        args.update)
    if args.update:
        try:
            text = rewrite_precharge(source.read_text(), measured, comment)
        except ValueError as error:
            raise SystemExit(f"{source}: {error}")
        source.write_text(text)
        print(f"wrote the [precharge] table of {source}")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
