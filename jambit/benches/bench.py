import argparse
import contextlib
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from jambit.cells.column import ROWS
from jambit.cells.mux import LEVELS
from jambit.core import ngspice
from jambit.study import trim_view


class BenchError(RuntimeError):
    """A sign-off bench run whose result can't be used."""


# SIGNOFF ENVIRONMENT

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


@dataclass(frozen=True)
class Run:
    """One run of a command bench: a corner, supply and temperature, and a seed for a sample."""
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    seed: int = None  # a mismatch sample when set


def run_from_environment():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))
    except ValueError as error:
        raise BenchError(f"garbled supply or temperature: {error}") from None
    seed = os.environ.get("SIGNOFF_SEED") or None
    if seed is not None:
        if not seed.isdigit():
            raise BenchError(f"garbled SIGNOFF_SEED {seed!r}")
        seed = int(seed)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Run(header, netlist, folder, environment("SIGNOFF_CORNER"), vdd, temp, seed)


def corner_code(run, row, error=None):
    """A nominal die's trim code from the calibration view; a row without samples refuses a seed."""
    error = error or BenchError
    if run.seed is not None:
        raise error(f"a mismatch sample (seed {run.seed}) was asked for, but the {row} row has no "
                    "samples")
    try:
        return trim_view.code_of(run.corner)
    except trim_view.ViewError as found:
        raise error(str(found)) from None


def cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# TABLES

def checked_table(table, names, what, error=None):
    """The named columns of a transient table as arrays; raise unless each is there, finite and
    as long as the others, with time rising."""
    error = error or BenchError
    try:
        found = {name: numpy.asarray(table[name], dtype=float) for name in names}
    except KeyError as missing:
        raise error(f"{what}: the table has no column {missing}") from None
    except (TypeError, ValueError) as garbled:
        raise error(f"{what}: garbled table: {garbled}") from None
    lengths = {len(values) for values in found.values()}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise error(f"{what}: the table's columns are short or uneven")
    if not all(numpy.all(numpy.isfinite(values)) for values in found.values()):
        raise error(f"{what}: values in the table that are not finite")
    if numpy.any(numpy.diff(found["time"]) <= 0):
        raise error(f"{what}: time does not rise through the table")
    return found


def pwl_ns(points):
    """PWL points given in ns."""
    return " ".join(f"{time:.6g}n {level:.6g}" for time, level in points)


# SLICE DECK

def slice_instance(word_lines=None):
    """The slice as xdut; word_lines names the net of each row, WL0 to WL15 by default."""
    word_lines = word_lines or [f"WL{row}" for row in range(ROWS)]
    if len(word_lines) != ROWS:
        raise BenchError(f"{len(word_lines)} word lines for {ROWS} rows")
    trims = " ".join(f"TRIM{bit}" for bit in range(LEVELS))
    return f"xdut BL {' '.join(word_lines)} PRE {trims} EN VPC VDD VSS sram5t_slice"


def enable_source(vdd):
    """EN held high: the ladder runs."""
    return f"ven EN 0 {vdd:g}"


def trim_sources(code, vdd):
    """Static TRIM[3:0] at a code."""
    if not 0 <= code < 2 ** LEVELS:
        raise BenchError(f"trim code {code} is outside 0 to {2 ** LEVELS - 1}")
    return [f"vtrim{bit} TRIM{bit} 0 {vdd * ((code >> bit) & 1):g}" for bit in range(LEVELS)]


@contextlib.contextmanager
def opened(title, header, circuit, folder, continuation=True):
    """An ngspice session on a circuit, closed at the end; its failures become BenchError."""
    try:
        session = ngspice.Session(title, header, circuit, folder, continuation)
    except OSError as error:
        raise BenchError(f"ngspice can't be started: {error}") from None
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    with session:
        yield session
        try:
            session.close()
        except ngspice.SimulationError as error:
            raise BenchError(str(error)) from None


def send(session, commands, names=(), vectors=None):
    try:
        return session.send(commands, names, vectors)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


# BUDGET

def budget(folder):
    """CPU seconds of every run under a signoff bench folder: (runs, total, least, most)."""
    logs = sorted(Path(folder).glob("*/command.log"))
    if not logs:
        raise BenchError(f"no runs under {folder}")
    seconds = []
    for log in logs:
        found = re.findall(r"^cpu_s = (\S+)$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{log}: {len(found)} cpu_s lines, expected one")
        try:
            seconds.append(float(found[0]))
        except ValueError:
            raise BenchError(f"{log}: garbled cpu_s {found[0]!r}") from None
    return len(seconds), sum(seconds), min(seconds), max(seconds)


# COMMAND

def command(name, measure, argv=None):
    """The command line of a bench: measure(run) gives its lines, or --budget sums a folder."""
    parser = argparse.ArgumentParser(prog=f"python -m jambit.benches.{name}")
    parser.add_argument("--budget", metavar="FOLDER",
                        help="sum the CPU time of the runs in a signoff bench folder")
    args = parser.parse_args(argv)
    failures = (BenchError, ngspice.SimulationError, ValueError)
    if args.budget:
        try:
            runs, total, least, most = budget(args.budget)
        except BenchError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {runs} runs, {total:.0f} s of CPU, {least:.1f} to {most:.1f} s each")
        return 0
    started = cpu()
    try:
        lines = measure(run_from_environment())
    except failures as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    lines.append(f"cpu_s = {cpu() - started:.1f}")
    print("\n".join(lines))
    return 0
