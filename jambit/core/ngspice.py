import functools
import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from jambit.core import kit

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "runs"
WORKERS = 4

# ngspice reports most failures on stdout and still exits with 0. A failed gmin step is
# not listed: ngspice falls back to other stepping on its own, and a point it cannot
# solve still ends in one of these.
FAILURES = (
    "error",
    "aborted",
    "timestep too small",
    "singular matrix",
    "no convergence",
    "unknown subckt",
    "unknown model",
    "could not find",
    "cannot open",
)

# the kit's recommended settings for its models
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
# Under ngbehavior=hsa every point of a DC sweep starts from the nodesets, not from the point
# before, and a bistable cell near a shallow fold can land in its other state early (V_lo
# 90 mV high at ss, 1.62 V, -40 C against a transient at fixed clamp levels). A sweep that
# must follow one branch therefore runs without it. Both edges of the first-cut cell at tt,
# 1.80 V, 25 C and V_hi at ss, 1.62 V, -40 C came out the same with and without it.
CONTINUATION_SPICEINIT = "set ng_nomodcheck\n"

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no usable figure."""


@dataclass
class Job:
    title: str
    netlist: str  # devices and sources, without models or control
    commands: str  # control block body
    names: tuple = ()  # scalars printed as name = value
    vectors: dict = field(default_factory=dict)  # wrdata file -> expected column names
    corner: str = "tt"
    temp: float = 25.0
    section: str = None  # kit library section, the corner's own when None
    seed: int = None  # seed of the kit's random draws (a mismatch section)
    continuation: bool = False  # DC sweeps follow one branch, see CONTINUATION_SPICEINIT
    passives: str = None  # "high" or "low" resistors and capacitors, typical when None
    header: str = None  # models, temperature and seed given whole, in place of the above


@dataclass
class Result:
    values: dict
    vectors: dict  # wrdata file -> {column: array}
    folder: Path
    log: str


@functools.lru_cache(maxsize=None)
def sections(library):
    """Section names of a kit library file."""
    path = Path(library)
    if not path.is_file():
        raise SimulationError(f"kit library {path} is missing")
    found = re.findall(r"^\.lib\s+(\S+)\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE)
    return tuple(name.lower() for name in found)


PASSIVES = ("high", "low")


def section_text(library, section, passives=None):
    """A kit library section written out, with its resistor and capacitor corner moved to
    passives when given.

    The kit pairs its passive corners with typical transistors only, so the section's own
    includes are rewritten, with paths made absolute. ngspice took about 10 s to load the
    extracted slice under `.lib FILE tt` against under 1 s with the same includes written out.
    """
    if passives is not None and passives not in PASSIVES:
        raise SimulationError(f"passive corner {passives!r} is not one of {', '.join(PASSIVES)}")
    text = Path(library).read_text()
    found = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise SimulationError(f"the kit library has no section {section!r}")
    body = found.group(1)
    moves = () if passives is None else (
        ("res_nom", f"res_{passives}"), ("cap_nom", f"cap_{passives}"),
        ("res_typical__cap_typical", f"res_{passives}__cap_{passives}"))
    for old, new in moves:
        if old not in body:
            raise SimulationError(f"section {section!r} names no {old} to move to {passives}")
        body = body.replace(old, new)
    folder = Path(library).parent
    return re.sub(r"^\.include\s+(\S+)", lambda m: f".include {folder / m.group(1)}", body,
                  flags=re.IGNORECASE | re.MULTILINE).strip()


def model_text(section, passives=None, title="models"):
    """The kit's models for a library section, with passives moved to "high" or "low"."""
    library = kit.model_library()
    if section.lower() not in sections(library):
        raise SimulationError(f"{title}: the kit library has no section {section!r}")
    return section_text(library, section, passives)


def header_text(section, passives=None, temp=25.0, seed=None, title="models"):
    """Models, temperature and seed of a deck."""
    lines = [model_text(section, passives, title), f".temp {temp:g}"]
    # ngspice-45 takes the seed of parse-time draws (agauss in the kit's .param lines)
    # from this option; set rndseed in .spiceinit leaves them unrepeatable
    if seed is not None:
        lines.append(f".options seed={seed:d}")
    return "\n".join(lines)


# every deck and session starts with these
SETTINGS = ["set num_threads=1", "set numdgt=9", "set wr_singlescale", "set wr_vecnames"]


def deck(job):
    header = job.header
    if header is None:
        header = header_text(job.section or job.corner, job.passives, job.temp, job.seed,
                             job.title)
    lines = [f"* {job.title}", header.rstrip(), job.netlist.rstrip(), ".control", *SETTINGS,
             job.commands.rstrip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_values(log, names):
    """Pick each name's `name = value` line; raise when missing, repeated or garbled."""
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(log)
        if not found:
            raise SimulationError(f"{name}: no value printed")
        if len(set(found)) > 1:
            raise SimulationError(f"{name}: printed more than once ({', '.join(found)})")
        text = found[0]
        if not NUMBER.fullmatch(text):
            raise SimulationError(f"{name}: garbled value {text!r}")
        value = float(text)
        if not math.isfinite(value):
            raise SimulationError(f"{name}: value {text!r} is not finite")
        values[name] = value
    return values


def parse_table(path, columns):
    """Read a wrdata file with a header line; raise unless every column is there and finite."""
    if not path.is_file():
        raise SimulationError(f"{path.name}: not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path.name}: no data rows")
    header = [h.lower() for h in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header) or not all(NUMBER.fullmatch(w) for w in words):
            raise SimulationError(f"{path.name}:{number}: garbled row {line.strip()!r}")
        rows.append([float(w) for w in words])
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path.name}: values that are not finite")
    table = {}
    for column in columns:
        if column.lower() not in header:
            raise SimulationError(f"{path.name}: column {column} missing (have {', '.join(header)})")
        table[column] = data[:, header.index(column.lower())]
    return table


def check_log(log, returncode):
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        for word in FAILURES:
            if word in lowered:
                raise SimulationError(f"ngspice reported: {line.strip()}")


def run(job, folder=None, keep=False):
    """Run one job in a folder of its own; the folder is kept when the run fails."""
    if folder is None:
        RUNS.mkdir(parents=True, exist_ok=True)
        slug = re.sub(r"[^A-Za-z0-9]+", "-", job.title).strip("-")[:40] or "run"
        folder = Path(tempfile.mkdtemp(prefix=f"{slug}-", dir=RUNS))
    else:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(deck(job))
    (folder / ".spiceinit").write_text(CONTINUATION_SPICEINIT if job.continuation else SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                             capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    try:
        check_log(log, process.returncode)
        values = parse_values(log, job.names)
        vectors = {name: parse_table(folder / name, columns)
                   for name, columns in job.vectors.items()}
    except SimulationError as error:
        raise SimulationError(f"{job.title} ({folder}): {error}") from None
    if not keep:
        shutil.rmtree(folder)
    return Result(values, vectors, folder, log)


class Session:
    """One ngspice process in pipe mode: the circuit is read once, then takes batches of commands.

    Reading a netlist of kit subcircuits takes seconds, which a bench that decides each step
    from the last would otherwise pay again for every step.
    """

    def __init__(self, title, header, netlist, folder, continuation=True):
        self.title, self.folder, self.batches = title, Path(folder), 0
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.cir").write_text(
            "\n".join([f"* {title}", header.rstrip(), netlist.rstrip(), ".end"]) + "\n")
        (self.folder / ".spiceinit").write_text(
            CONTINUATION_SPICEINIT if continuation else SPICEINIT)
        self.log = (self.folder / "ngspice.log").open("w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.cir"], cwd=self.folder,
                                        env=environment, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.send(SETTINGS + ["set noaskquit"])

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def send(self, commands, names=(), vectors=None):
        """Run commands; returns their Result, and raises as run() does."""
        batch, self.batches = self.batches, self.batches + 1
        start, end = f"@@start {batch}@@", f"@@end {batch}@@"
        try:
            self.process.stdin.write("\n".join([f"echo {start}", *commands, f"echo {end}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.title} ({self.folder}): ngspice has exited") from None
        lines, inside = [], batch > 0
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SimulationError(f"{self.title} ({self.folder}): ngspice exited with "
                                      f"{self.process.wait()} before the end of batch {batch}")
            marker = line.strip()
            # the prompt and the echoed command come before an echo's own output
            if marker.endswith(start) and "echo" not in marker:
                inside = True
                continue
            if marker.endswith(end) and "echo" not in marker:
                break
            if inside or batch == 0:
                lines.append(line)
        log = "".join(lines)
        self.log.write(log)
        self.log.flush()
        try:
            check_log(log, 0)
            values = parse_values(log, names)
            tables = {name: parse_table(self.folder / name, columns)
                      for name, columns in (vectors or {}).items()}
        except SimulationError as error:
            raise SimulationError(f"{self.title} ({self.folder}): {error}") from None
        return Result(values, tables, self.folder, log)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        rest = self.process.stdout.read()
        self.log.write(rest)
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise SimulationError(f"{self.title} ({self.folder}): ngspice exited with {code}")


def run_many(jobs, workers=WORKERS):
    """Run jobs in parallel, each in its own folder, results in job order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, jobs))
