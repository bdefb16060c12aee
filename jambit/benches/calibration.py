import argparse
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jambit.benches import bench, disturb
from jambit.core import ngspice
from jambit.study import trim_rule, trim_view, vpc

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "sram5t_tile.limits.toml"
GENERATOR = "python -m jambit.benches.calibration"
WORKERS = 2


class CalibrationError(RuntimeError):
    """A calibration that can't be run or a view that can't be read."""


def corners(path=LIMITS):
    """(name, process, passives) of each corner of the specification."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CalibrationError(f"{path}: {error}") from None
    found = []
    for corner in spec.get("corner", []):
        res, cap = corner.get("res"), corner.get("cap")
        if res != cap:
            raise CalibrationError(f"corner {corner.get('name')}: resistors {res} and "
                                   f"capacitors {cap} differ, which the kit can't simulate")
        found.append((corner["name"], corner["process"], res))
    if not found:
        raise CalibrationError(f"{path}: no [[corner]] tables")
    return found


def header(process, passives, point, seed=None):
    return (ngspice.header_text(process, passives, point.temp, seed)
            + f"\n.param vdd={point.vdd:g}")


def slice_die(netlist, process, passives, folder, point=disturb.TEST, seed=None):
    """A die of the extracted slice at one corner, simulated in folder."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CalibrationError(f"{netlist} is missing; run `make extracted` first")
    nodes = disturb.storage_nodes(netlist.read_text())
    return disturb.Die(header(process, passives, point, seed), f".include {netlist.resolve()}",
                       tuple(nodes), Path(folder), f"calibration {process}")


def calibrate_corner(netlist, corner, folder):
    name, process, passives = corner
    die = slice_die(netlist, process, passives, Path(folder) / name)
    return name, disturb.tested(die)


def _mv(volts):
    return round(1000 * volts, 1)


def view(results, netlist):
    """The committed calibration view: one table per corner."""
    lines = [f"# Written by `{GENERATOR} {netlist}`; rerun it rather than editing this file.",
             f"# The production trim procedure at the test condition, {disturb.TEST_VDD:.2f} V "
             f"and {disturb.TEST_TEMP:g} C, on the extracted slice.",
             "",
             f"test_vdd = {disturb.TEST_VDD:.2f}",
             f"test_temp = {disturb.TEST_TEMP:g}",
             f"least_margin_mv = {_mv(trim_rule.TRIM_MARGIN)}"]
    for name, trimmed in results:
        window = trimmed.window
        lines += ["", "[[corner]]", f'name = "{name}"']
        if trimmed.choice is None:
            failures = ", ".join(f'"{line}"' for line in window.write_failures)
            lines += ["code = -1", f"write_failures = [{failures}]"]
            continue
        choice = trimmed.choice
        lines += [f"code = {choice.code}",
                  f"v_lo_mv = {_mv(window.low.level)}",
                  f"v_hi_mv = {_mv(window.high.level)}",
                  f"vpc_mv = {_mv(choice.vpc)}",
                  f"margin_low_mv = {_mv(choice.vpc - window.low.level)}",
                  f"margin_high_mv = {_mv(window.high.level - choice.vpc)}",
                  f"offset_mv = {_mv(choice.offset)}",
                  f"reached = {'true' if choice.reached else 'false'}"]
    return "\n".join(lines) + "\n"


def read_view(path):
    """Corner tables of a calibration view; raise when missing or garbled."""
    try:
        return trim_view.read_view(path)
    except trim_view.ViewError as error:
        raise CalibrationError(str(error)) from None


def sign_off_points(path=LIMITS, row="read_margin"):
    """Supply and temperature points of a row of the specification."""
    spec = tomllib.loads(Path(path).read_text())
    for table in spec.get("spec", []):
        if table.get("name") == row:
            at = table.get("at", {})
            vdds, temps = at.get("vdd"), at.get("temp")
            if not isinstance(vdds, list) or not isinstance(temps, list):
                raise CalibrationError(f"{path}: row {row} has no lists of supplies and "
                                       "temperatures")
            return [disturb.Point(v, t) for v in vdds for t in temps]
    raise CalibrationError(f"{path}: no row {row}")


# RECORD

def track_corner(netlist, corner, folder, points):
    """The procedure, then every point's window and VPC per code on the same die."""
    name, process, passives = corner
    die = slice_die(netlist, process, passives, Path(folder) / name)
    with disturb.opened(die) as session:
        windows, taps = disturb.windows_and_taps(die, [disturb.TEST] + points, disturb.TEST,
                                                 session)
        levels = disturb.tap_levels(die, points, session)
    return name, disturb.procedure_result(windows[0], taps), windows[1:], levels


def tracking_rows(trimmed, windows, levels, points):
    """Per point: V_lo, V_hi, centre, VPC at the tester's code, margin and offset, in V."""
    rows = []
    for point, window, taps in zip(points, windows, levels):
        if window.write_failures or trimmed.choice is None:
            raise CalibrationError(f"write failure at {point.vdd} V, {point.temp:g} C")
        low, high = window.low.level, window.high.level
        level = taps[trimmed.choice.code]
        rows.append((point, low, high, (low + high) / 2, level, min(level - low, high - level),
                     level - (low + high) / 2))
    return rows


def best_fixed(windows, levels):
    """The code that a die knowing its corner would take: least worst offset over the points."""
    centres = [(window.low.level + window.high.level) / 2 for window in windows]
    by_code = [[taps[code] for taps in levels] for code in range(trim_rule.CODES)]
    code, worst, _ = vpc.choose_code(by_code, centres)
    return code, worst


def record(netlist, path, workers=WORKERS):
    started = time.time()
    points = sign_off_points()
    folder = ROOT / "build" / "runs" / "calibration-record"
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda corner: track_corner(netlist, corner, folder, points),
                                corners()))
    minutes = (time.time() - started) / 60
    lines = [f"# Trim calibration of sram5t_tile, tracked over supply and temperature", "",
             f"Written by `{GENERATOR} {netlist} --record {path}` in {minutes:.1f} minutes. "
             "Each corner is one die of the extracted slice with no mismatch, without the "
             "other columns' leakage. The tester's code comes from the production procedure at "
             f"{disturb.TEST_VDD:.2f} V and {disturb.TEST_TEMP:g} C. The best fixed code is the "
             "one with the least worst offset over the points below, which only a die that "
             "knew its corner could take.", "",
             "| corner | tester's code | worst offset (mV) | least margin (mV) | best fixed code "
             "| its worst offset (mV) |", "|---|---|---|---|---|---|"]
    tables = []
    for name, trimmed, windows, levels in results:
        rows = tracking_rows(trimmed, windows, levels, points)
        code, worst = best_fixed(windows, levels)
        lines.append(f"| {name} | {trimmed.choice.code} | "
                     f"{_mv(max(abs(row[6]) for row in rows))} | {_mv(min(row[5] for row in rows))} "
                     f"| {code} | {_mv(worst)} |")
        tables.append((name, trimmed.choice.code, rows))
    for name, code, rows in tables:
        lines += ["", f"## {name}, code {code}", "",
                  "| VDD (V) | temp (C) | V_lo (mV) | V_hi (mV) | centre (mV) | VPC (mV) | "
                  "margin (mV) | offset (mV) |", "|---|---|---|---|---|---|---|---|"]
        for point, low, high, centre, level, margin, offset in rows:
            lines.append(f"| {point.vdd:.2f} | {point.temp:g} | {_mv(low)} | {_mv(high)} | "
                         f"{_mv(centre)} | {_mv(level)} | {_mv(margin)} | {_mv(offset)} |")
    Path(path).write_text("\n".join(lines) + "\n")


def check(path):
    """Problems that fail a die at test: a write failure, or no code in the window."""
    problems = []
    for table in read_view(path):
        if table["code"] < 0:
            problems.append(f"{table['name']}: the die fails its trim test, "
                            + "; ".join(table.get("write_failures", [])))
        elif not table["reached"]:
            problems.append(f"{table['name']}: no code reaches the window with "
                            f"{_mv(trim_rule.TRIM_MARGIN)} mV to each edge; code {table['code']} "
                            f"leaves {min(table['margin_low_mv'], table['margin_high_mv'])} mV")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=GENERATOR, description="Trim codes per process corner by the production procedure.")
    parser.add_argument("netlist", nargs="?", help="the extracted slice")
    parser.add_argument("out", nargs="?", help="the calibration view to write")
    parser.add_argument("--record", metavar="MARKDOWN",
                        help="write the tracking record instead of the view")
    parser.add_argument("--check", metavar="VIEW",
                        help="fail when a corner's die can't be trimmed into the window")
    args = parser.parse_args(argv)
    try:
        if args.check:
            problems = check(args.check)
            for problem in problems:
                print(f"calibration: {problem}")
            if problems:
                return 1
            print(f"calibration: every corner of {args.check} is trimmed into the window")
            return 0
        if args.netlist and args.record:
            record(args.netlist, args.record)
            print(f"calibration: wrote {args.record}")
            return 0
        if not args.netlist or not args.out:
            parser.error("give the extracted slice and the view to write, or --check VIEW")
        out = Path(args.out)
        folder = ROOT / "build" / "runs" / "calibration"
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(lambda corner: calibrate_corner(args.netlist, corner, folder),
                                    corners()))
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(view(results, args.netlist))
        for name, trimmed in results:
            if trimmed.choice is None:
                print(f"calibration: {name}: " + "; ".join(trimmed.window.write_failures))
        print(f"calibration: wrote {out}")
    except (CalibrationError, bench.BenchError, ngspice.SimulationError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
