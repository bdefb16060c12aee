"""First sizing of the 5T cell from the current-balance equations, with an ngspice check."""

import argparse
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from jambit import cells, devices, equations, kit, netlist, ngspice
from jambit import description as descriptions

ROOT = Path(__file__).resolve().parents[1]
SEED = 5  # fixed seed of the opening sample
SAMPLE = 128  # candidates in the opening sample
BATCH = 128
SWEEPS = 12  # coordinate descent passes at most
MOVES = (1, 2, 4, 8, 16, 32, 64)  # grid steps tried each way along a coordinate
SOFTNESS_MV = 5.0  # soft minimum of the slacks during the descent
TIE_MV = 1.0  # candidates this close to the best smallest slack compete on area
OPEN_EDGE_MV = -1000.0  # slack given to a window edge with no fold between the rails
NS_WEIGHT_MV = 100.0  # search weight of 1 ns of write time
NEVER_NS = 20.0  # a write that never latches counts as this slow in the search
CHECK_STEP_V = 0.001  # clamp step of the ngspice window sweep
WL_DELAY_NS = 0.1  # word line step of the ngspice write check
WL_RISE_NS = 0.02
TRAN_NS = 30.0  # a write that has not latched by then counts as never

OBJECTIVE = ("largest smallest slack over the targets, then least gate area "
             f"among candidates within {TIE_MV:g} mV of it")


@dataclass
class Result:
    sizes: dict  # name -> (w, l), um
    figures: dict  # name -> mV or ns
    targets: dict  # figure name -> bound, see targets_of
    misses: list = field(default_factory=list)
    area_um2: float = 0.0
    evaluations: int = 0
    seconds: float = 0.0
    objective: str = OBJECTIVE

    @property
    def meets(self):
        return not self.misses


def targets_of(description):
    """Figure name -> bound: the least value of an mV figure, the greatest of an ns figure."""
    t = description.targets
    return {
        "write1_overdrive_mv": t.write1_overdrive_mv,
        "write0_margin_mv": t.write0_overdrive_mv,
        "half_window_mv": t.half_window_mv,
        "write1_ns": t.write_ns,
        "write0_ns": t.write_ns,
    }


def check_point(description, models):
    t = description.targets
    for model in models.values():
        if model.corner != t.process or abs(model.temp - t.temp) > 1e-9:
            raise ValueError(f"fit is for {model.corner} at {model.temp:g} C, targets ask for "
                             f"{t.process} at {t.temp:g} C")


# SEARCH SPACE

def grid_values(low, high, step):
    count = int(math.floor((high - low) / step + 1e-6))
    return numpy.round(low + step * numpy.arange(count + 1), 4)


@dataclass(frozen=True)
class Space:
    names: tuple  # device names, in description order
    axes: tuple  # (device name, "w" or "l", values)

    def sizes(self, index):
        """index: (candidates, axes) integer array -> sizes of (candidates, 1) arrays."""
        columns = {}
        for k, (name, which, values) in enumerate(self.axes):
            columns[(name, which)] = values[index[:, k]][:, None]
        return {name: (columns[(name, "w")], columns[(name, "l")]) for name in self.names}

    def one(self, row):
        return {name: (float(self.axes[2 * k][2][row[2 * k]]), float(self.axes[2 * k + 1][2][row[2 * k + 1]]))
                for k, name in enumerate(self.names)}


def space(description):
    step = description.targets.grid_um
    axes = []
    for spec in description.devices:
        lengths = grid_values(*spec.l_range, step)
        widths = grid_values(*spec.w_range, step)
        least = kit.MIN_LENGTH_UM.get(spec.model, 0.0)
        lengths = lengths[lengths >= least - 1e-9]
        for w in (widths[0], widths[-1]):
            for l in (lengths[0], lengths[-1]):
                kit.check_size(spec.model, w, l, f"{description.name}.{spec.name}")
        axes.append((spec.name, "w", widths))
        axes.append((spec.name, "l", lengths))
    return Space(tuple(s.name for s in description.devices), tuple(axes))


# The reference's strategy as a starting point: N1-P1 trip raised by a weak N1 and a strong
# P1, N2-P2 trip lowered by a strong N2 and a weak P2, N3 left in the middle for the search.
STRATEGY = {"N1": "weak", "P1": "strong", "N2": "strong", "P2": "weak", "N3": "middle"}


def strategy_start(box):
    start = []
    for name, which, values in box.axes:
        leaning = STRATEGY[name]
        if leaning == "middle":
            start.append(len(values) // 2)
        elif (leaning == "weak") == (which == "w"):
            start.append(0)
        else:
            start.append(len(values) - 1)
    return numpy.array(start)


# SCORING

def slacks(figures, targets):
    """Room to each bound in mV, with an open window edge or a write that never latches a miss.

    A time's room counts NS_WEIGHT_MV per ns, which only weighs it against the levels in the
    search; every bound is still met or missed in its own unit.
    """
    columns = []
    for name, bound in targets.items():
        value = numpy.asarray(figures[name], dtype=float)
        if name.endswith("_ns"):
            room = NS_WEIGHT_MV * (bound - numpy.minimum(value, NEVER_NS))
        else:
            if name == "half_window_mv":
                edges = numpy.isfinite(figures["v_lo_mv"]) & numpy.isfinite(figures["v_hi_mv"])
                value = numpy.where(edges, value, OPEN_EDGE_MV)
            room = value - bound
        columns.append(room)
    return numpy.stack(columns, axis=-1)


def soft_minimum(values, softness):
    lowest = values.min(axis=-1, keepdims=True)
    return lowest[..., 0] - softness * numpy.log(numpy.exp(-(values - lowest) / softness).sum(axis=-1))


class Evaluator:
    """Equation figures of candidates, computed in batches and remembered."""

    def __init__(self, description, models, box):
        self.description = description
        self.models = models
        self.space = box
        self.targets = targets_of(description)
        self.seen = {}  # index tuple -> (slacks, area)

    def evaluate(self, rows):
        fresh = [r for r in dict.fromkeys(map(tuple, rows)) if r not in self.seen]
        for start in range(0, len(fresh), BATCH):
            chunk = numpy.array(fresh[start:start + BATCH])
            sizes = self.space.sizes(chunk)
            c = equations.cell(self.description, sizes, self.models)
            found = slacks(equations.figures(c), self.targets)[:, 0, :]
            area = sum(w * l for w, l in sizes.values())[:, 0]
            for row, s, a in zip(map(tuple, chunk), found, area):
                self.seen[row] = (s, float(a))
        return [self.seen[tuple(r)] for r in rows]

    def score(self, rows):
        return [float(soft_minimum(s, SOFTNESS_MV)) for s, _ in self.evaluate(rows)]


def descend(evaluator, start):
    """Coordinate descent on the soft minimum of the slacks, on the description's grid."""
    box = evaluator.space
    current = numpy.array(start)
    best = evaluator.score([current])[0]
    for _ in range(SWEEPS):
        improved = False
        for k, (_, _, values) in enumerate(box.axes):
            trials = []
            for move in MOVES:
                for sign in (-1, 1):
                    position = current[k] + sign * move
                    if 0 <= position < len(values):
                        trial = current.copy()
                        trial[k] = position
                        trials.append(trial)
            if not trials:
                continue
            scores = evaluator.score(trials)
            pick = int(numpy.argmax(scores))
            if scores[pick] > best + 1e-9:
                best = scores[pick]
                current = trials[pick]
                improved = True
        if not improved:
            break
    return current


def choose(seen):
    """The stated objective over every candidate evaluated."""
    rows = list(seen)
    smallest = numpy.array([seen[r][0].min() for r in rows])
    area = numpy.array([seen[r][1] for r in rows])
    best = smallest.max()
    close = numpy.flatnonzero(smallest >= best - TIE_MV)
    # least area, then the larger smallest slack, then the lower index for a stable pick
    order = sorted(close, key=lambda i: (round(area[i], 6), -smallest[i], rows[i]))
    return rows[order[0]]


def size(description, models=None):
    """Sizes on the description's grid that meet the targets, or the best and what it misses."""
    started = time.perf_counter()
    if isinstance(description, (str, Path)):
        description = descriptions.load(description)
    models = models or devices.load()
    check_point(description, models)
    box = space(description)
    evaluator = Evaluator(description, models, box)

    generator = numpy.random.default_rng(SEED)
    sample = numpy.stack([generator.integers(0, len(values), SAMPLE) for _, _, values in box.axes],
                         axis=-1)
    scores = evaluator.score(sample)
    for start in (strategy_start(box), sample[int(numpy.argmax(scores))]):
        descend(evaluator, start)

    row = choose(evaluator.seen)
    sizes = box.one(row)
    for spec in description.devices:
        w, l = sizes[spec.name]
        kit.check_size(spec.model, w, l, f"{description.name}.{spec.name}")
    figures = {name: float(value) for name, value in
               equations.figures(equations.cell(description, sizes, models)).items()}
    targets = targets_of(description)
    found = slacks(figures, targets)
    misses = [name for name, s in zip(targets, found) if s < 0]
    area = sum(w * l for w, l in sizes.values())
    return Result(sizes, figures, targets, misses, area, len(evaluator.seen),
                  time.perf_counter() - started)


# NGSPICE CHECK

def _device_line(device, name, drain, gate, source, body):
    return f"x{name} {drain} {gate} {source} {body} {device.model} w={device.w:g} l={device.l:g}"


def _tied_inverter(pull_down, pull_up, node):
    """An inverter with input tied to output, which settles at its trip point."""
    return [_device_line(pull_down, f"n{node}", node, node, "0", "0"),
            _device_line(pull_up, f"p{node}", node, node, "vdd", "vdd")]


def check_job(description, sizes):
    """One deck: both trip points, write 1 and write 0 levels, and the clamp sweep of the cell."""
    cell = cells.bit_cell(description, sizes)
    vdd = description.targets.vdd
    n1, p1, n2, p2 = (cell.device(n) for n in ("N1", "P1", "N2", "P2"))
    lines = [
        netlist.subcircuit(cell).rstrip(),
        f"vdd vdd 0 {vdd:g}",
        *_tied_inverter(n1, p1, "t1"),
        *_tied_inverter(n2, p2, "t2"),
        # write 1 and write 0 through the driver, with QB still holding the old value
        f"rw1 vdd bw1 {description.targets.driver_ohm:g}",
        f"xw1 bw1 vdd vdd 0 {cell.name}",
        f"vw1 xw1.QB 0 {vdd:g}",
        f"rw0 bw0 0 {description.targets.driver_ohm:g}",
        f"xw0 bw0 vdd vdd 0 {cell.name}",
        "vw0 xw0.QB 0 0",
        # clamp sweep: a stored 0 with BL rising, a stored 1 with BL falling from VDD
        f"xr0 bl0 vdd vdd 0 {cell.name}",
        f"xr1 bl1 vdd vdd 0 {cell.name}",
        "vsweep bl0 0 0",
        "eflip bl1 vdd bl0 0 -1",
        f".nodeset v(xr0.Q)=0 v(xr0.QB)={vdd:g} v(xr1.Q)={vdd:g} v(xr1.QB)=0 v(xw1.Q)=0 v(xw0.Q)={vdd:g}",
    ]
    commands = [
        "op",
        "let trip_n1p1 = v(t1)",
        "let trip_n2p2 = v(t2)",
        "let write1_q = v(xw1.q)",
        "let write0_q = v(xw0.q)",
        "print trip_n1p1 trip_n2p2 write1_q write0_q",
        f"dc vsweep 0 {vdd:g} {CHECK_STEP_V:g}",
        "wrdata window.txt v(bl1) v(xr0.qb) v(xr1.qb)",
    ]
    names = ("trip_n1p1", "trip_n2p2", "write1_q", "write0_q")
    return ngspice.Job(f"{cell.name} sizing check", "\n".join(lines), "\n".join(commands),
                       names=names, vectors={"window.txt": ("v-sweep", "v(bl1)", "v(xr0.qb)", "v(xr1.qb)")},
                       corner=description.targets.process, temp=description.targets.temp)


def write_job(description, sizes):
    """Both writes through the driver with the word line held on; each time runs from the
    word line's 50 % point to QB crossing the N1-P1 trip point, after which the cell holds."""
    cell = cells.bit_cell(description, sizes)
    vdd = description.targets.vdd
    r = description.targets.driver_ohm
    n1, p1 = cell.device("N1"), cell.device("P1")
    lines = [
        netlist.subcircuit(cell).rstrip(),
        f"vdd vdd 0 {vdd:g}",
        *_tied_inverter(n1, p1, "trip1"),
        f"vwl wl 0 pwl(0 0 {WL_DELAY_NS:g}n 0 {WL_DELAY_NS + WL_RISE_NS:g}n {vdd:g})",
        f"rw1 vdd bw1 {r:g}",
        f"xw1 bw1 wl vdd 0 {cell.name}",
        f"rw0 bw0 0 {r:g}",
        f"xw0 bw0 wl vdd 0 {cell.name}",
        f".ic v(xw1.q)=0 v(xw1.qb)={vdd:g} v(xw0.q)={vdd:g} v(xw0.qb)=0",
    ]
    commands = [
        f"tran 2p {TRAN_NS:g}n",
        "wrdata writes.txt v(wl) v(trip1) v(xw1.qb) v(xw0.qb)",
    ]
    columns = ("time", "v(wl)", "v(trip1)", "v(xw1.qb)", "v(xw0.qb)")
    return ngspice.Job(f"{cell.name} write check", "\n".join(lines), "\n".join(commands),
                       vectors={"writes.txt": columns},
                       corner=description.targets.process, temp=description.targets.temp)


def first_crossing(time, wave, level, rising):
    """Time at which wave first crosses level in the given sense, interpolated, or inf."""
    above = wave > level if rising else wave < level
    index = numpy.flatnonzero(above[1:] & ~above[:-1])
    if not index.size:
        return math.inf
    k = index[0]
    share = (level[k] - wave[k]) / (wave[k + 1] - wave[k] - level[k + 1] + level[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def write_times(description, table):
    """ns from the word line's 50 % point to each write's latch; inf for a write that never holds."""
    vdd = description.targets.vdd
    time = table["time"]
    start = first_crossing(time, table["v(wl)"], numpy.full_like(time, vdd / 2), True)
    if not math.isfinite(start):
        raise ngspice.SimulationError("write check: the word line never rose")
    trip = table["v(trip1)"]
    return (1e9 * (first_crossing(time, table["v(xw1.qb)"], trip, False) - start),
            1e9 * (first_crossing(time, table["v(xw0.qb)"], trip, True) - start))


def first_flip(levels, qb, flipped):
    """First clamp level of the sweep at which the stored value is lost, or None."""
    lost = numpy.flatnonzero(flipped(qb))
    return float(levels[lost[0]]) if lost.size else None


def check(description, sizes):
    """ngspice figures of the sizes, in mV and ns, named as the equation figures are."""
    result, writes = ngspice.run_many([check_job(description, sizes), write_job(description, sizes)])
    vdd = description.targets.vdd
    v = result.values
    table = result.vectors["window.txt"]
    points = int(round(vdd / CHECK_STEP_V)) + 1
    if len(table["v-sweep"]) != points:
        raise ngspice.SimulationError(f"clamp sweep has {len(table['v-sweep'])} points, not {points}")
    v_hi = first_flip(table["v-sweep"], table["v(xr0.qb)"], lambda qb: qb < vdd / 2)
    v_lo = first_flip(table["v(bl1)"], table["v(xr1.qb)"], lambda qb: qb > vdd / 2)
    if table["v(xr0.qb)"][0] < vdd / 2 or table["v(xr1.qb)"][0] > vdd / 2:
        raise ngspice.SimulationError("clamp sweep did not start from the stored values")
    figures = {
        "trip_n1p1_mv": 1e3 * v["trip_n1p1"],
        "trip_n2p2_mv": 1e3 * v["trip_n2p2"],
        "write1_q_mv": 1e3 * v["write1_q"],
        "write1_overdrive_mv": 1e3 * (v["write1_q"] - v["trip_n2p2"]),
        "write0_q_mv": 1e3 * v["write0_q"],
        "write0_margin_mv": 1e3 * (v["trip_n2p2"] - v["write0_q"]),
        "v_lo_mv": 1e3 * v_lo if v_lo is not None else -math.inf,
        "v_hi_mv": 1e3 * v_hi if v_hi is not None else math.inf,
    }
    figures["window_centre_mv"] = 0.5 * (figures["v_hi_mv"] + figures["v_lo_mv"])
    figures["half_window_mv"] = 0.5 * (figures["v_hi_mv"] - figures["v_lo_mv"])
    figures["write1_ns"], figures["write0_ns"] = write_times(description, writes.vectors["writes.txt"])
    return figures


# OUTPUT

LABELS = {
    "trip_n1p1_mv": "trip point N1-P1",
    "trip_n2p2_mv": "trip point N2-P2",
    "write1_q_mv": "write 1, static Q",
    "write1_overdrive_mv": "write 1, Q above N2-P2 trip",
    "write0_q_mv": "write 0, static Q",
    "write0_margin_mv": "write 0, Q below N2-P2 trip",
    "v_lo_mv": "V_lo",
    "v_hi_mv": "V_hi",
    "window_centre_mv": "window centre",
    "half_window_mv": "half-window",
    "write1_ns": "write 1, time to latch",
    "write0_ns": "write 0, time to latch",
}


def unit(name):
    return "ns" if name.endswith("_ns") else "mV"


def _text(value, name):
    if math.isfinite(value):
        return f"{value:.3f}" if unit(name) == "ns" else f"{value:.1f}"
    return "never" if unit(name) == "ns" else "no fold"


def bound_text(name, bound):
    return f"at most {bound:g} ns" if unit(name) == "ns" else f"at least {bound:g} mV"


def summary(description, result):
    lines = [f"{description.name} at {description.targets.process}, "
             f"{description.targets.vdd:.2f} V, {description.targets.temp:g} C", ""]
    for spec in description.devices:
        w, l = result.sizes[spec.name]
        lines.append(f"  {spec.name}  {spec.model:30s} W {w:.2f} um  L {l:.2f} um")
    lines.append(f"  gate area {result.area_um2:.3f} um2")
    lines.append("")
    for name, value in result.figures.items():
        bound = result.targets.get(name)
        mark = "" if bound is None else (f"  (target {bound_text(name, bound)})"
                                         + ("  MISSED" if name in result.misses else ""))
        lines.append(f"  {LABELS[name]:30s} {_text(value, name):>8s} {unit(name)}{mark}")
    lines.append("")
    lines.append("meets every target" if result.meets
                 else "misses: " + ", ".join(result.misses))
    lines.append(f"{result.evaluations} candidates in {result.seconds:.2f} s")
    return "\n".join(lines)


def write_cell(description, result, path):
    lines = [f"# Written by `python -m jambit.sizing {description.source}`.", "",
             f'name = "{description.name}"',
             f'process = "{description.targets.process}"',
             f"vdd = {description.targets.vdd:g}",
             f"temp = {description.targets.temp:g}",
             f'objective = "{result.objective}"',
             "misses = [" + ", ".join(f'"{m}"' for m in result.misses) + "]",
             f"area_um2 = {result.area_um2:.4f}", "", "[sizes]  # w, l in um"]
    for name, (w, l) in result.sizes.items():
        lines.append(f"{name} = [{w:.2f}, {l:.2f}]")
    lines += ["", "[figures]  # mV or ns as the name ends, from jambit.equations"]
    for name, value in result.figures.items():
        lines.append(f"{name} = {value:.2f}" if math.isfinite(value) else f"{name} = {'inf' if value > 0 else '-inf'}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_record(description, result, simulated, seconds, path):
    t = description.targets
    lines = [f"# Sizing check of {description.name}", "",
             f"Written by `python -m jambit.sizing {description.source} --check`. "
             f"Equations from `jambit.equations` on the fit `{devices.DEFAULT_FIT.relative_to(ROOT)}`, "
             f"ngspice 45 on the kit's {t.process} models at {t.vdd:.2f} V and {t.temp:g} C, "
             f"schematic level. The window edges come from a DC sweep of the bitline clamp in "
             f"{CHECK_STEP_V * 1e3:g} mV steps on the whole cell from `jambit.netlist`. "
             f"The write times come from a transient of both writes through the "
             f"{t.driver_ohm:g} Ohm driver with the word line held on, from its 50 % point to QB "
             f"crossing the N1-P1 trip point.", "",
             "| device | model | W (um) | L (um) |", "|---|---|---|---|"]
    for spec in description.devices:
        w, l = result.sizes[spec.name]
        lines.append(f"| {spec.name} | {spec.model} | {w:.2f} | {l:.2f} |")
    lines += ["", "| figure | unit | equations | ngspice | difference or ratio |", "|---|---|---|---|---|"]
    for name, value in result.figures.items():
        other = simulated[name]
        if unit(name) == "ns":
            compared = f"{value / other:.2f}" if math.isfinite(value) and math.isfinite(other) else "-"
        else:
            compared = f"{value - other:+.1f} mV" if math.isfinite(value) and math.isfinite(other) else "-"
        lines.append(f"| {LABELS[name]} | {unit(name)} | {_text(value, name)} | {_text(other, name)} | {compared} |")
    lines += ["", f"Targets: " + ", ".join(f"{LABELS[n]} {bound_text(n, v)}" for n, v in result.targets.items())
              + ". " + ("The equations meet every target." if result.meets
                        else "The equations miss: " + ", ".join(LABELS[m] for m in result.misses) + "."),
              "", f"size() took {result.seconds:.2f} s over {result.evaluations} candidates; "
              f"the ngspice check took {seconds:.1f} s.", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jambit.sizing")
    parser.add_argument("description")
    parser.add_argument("--check", action="store_true", help="simulate the chosen sizes in ngspice")
    args = parser.parse_args(argv)
    description = descriptions.load(args.description)
    result = size(description)
    print(summary(description, result))
    out = write_cell(description, result, ROOT / "build" / "sizing" / f"{description.name}.toml")
    print(f"wrote {out.relative_to(ROOT)}")
    if args.check:
        started = time.perf_counter()
        simulated = check(description, result.sizes)
        seconds = time.perf_counter() - started
        t = description.targets
        record = ROOT / "runs" / f"{description.name}_sizing_{t.process}_{t.vdd:.2f}V_{t.temp:g}C.md"
        write_record(description, result, simulated, seconds, record)
        print()
        print(f"{'figure':32s} {'equations':>10s} {'ngspice':>10s}")
        for name, value in result.figures.items():
            print(f"  {LABELS[name]:30s} {_text(value, name):>10s} {_text(simulated[name], name):>10s} {unit(name)}")
        print(f"ngspice check {seconds:.1f} s, wrote {record.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
