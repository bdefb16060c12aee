import argparse
import itertools
import math
import multiprocessing
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from jambit.core import description as descriptions
from jambit.core import kit
from jambit.study import devices, equations

ROOT = Path(__file__).resolve().parents[2]
SEED = 5  # fixed seed of the opening sample
SAMPLE = 96  # candidates in the screen of each flavour assignment
BATCH = 128
SWEEPS = 12  # coordinate descent passes at most
MOVES = (1, 2, 4, 8, 16, 32, 64)  # grid steps tried each way along a coordinate
COARSE_MOVES = (1, 3, 9, 27, 81)
COARSE_SWEEPS = 16
FINE_MOVES = (1, 2, 4, 8)
FINE_SWEEPS = 8
DESCENDED = 16  # flavour assignments carried from the screen to the coarse descent
FINALISTS = 4  # and from the coarse descent to the full one
WORKERS = 6
SOFTNESS_MV = 5.0  # soft minimum of the slacks during the descent
TIE_MV = 1.0  # candidates this close to the best score compete on area
OPEN_EDGE_MV = -1000.0  # slack given to a window edge with no fold between the rails
NS_WEIGHT_MV = 100.0  # search weight of 1 ns of write time
NEVER_NS = 20.0  # a write that never completes counts as this slow in the search

OBJECTIVE = ("every write slack met first, then the largest soft minimum of all slacks over "
             f"every point, then least gate area among candidates within {TIE_MV:g} mV of it")


# POINTS

@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.corner} {self.vdd:.2f} V {self.temp:g} C"


def study_points(description):
    """Every corner and supply at both temperature extremes."""
    temps = (min(description.corners.temp), max(description.corners.temp))
    return [Point(corner, vdd, temp) for corner in description.corners.process
            for vdd in description.corners.vdd for temp in temps]


def write_points(description):
    return [p for p in study_points(description) if abs(p.vdd - description.study.write_vdd) < 1e-9]


def combinations(description):
    """Every assignment of allowed flavours, by device name."""
    names = [spec.name for spec in description.devices]
    choices = [spec.flavours for spec in description.devices]
    return [dict(zip(names, chosen)) for chosen in itertools.product(*choices)]


def combination_label(flavours):
    return " ".join(f"{name}:{flavour}" for name, flavour in flavours.items())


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

    def row_of(self, sizes):
        """Grid indices nearest to the given sizes."""
        row = []
        for name, which, values in self.axes:
            value = sizes[name][0 if which == "w" else 1]
            row.append(int(numpy.argmin(numpy.abs(values - value))))
        return numpy.array(row)


def space(description, flavours=None):
    """The size grid of one flavour assignment; a long-channel-only model starts its L higher."""
    flavours = flavours or {}
    step = description.targets.grid_um
    axes = []
    for spec in description.devices:
        flavour = flavours.get(spec.name, spec.flavour)
        model = kit.model_for(spec.type, flavour)
        lengths = grid_values(*spec.l_range_of(flavour), step)
        widths = grid_values(*spec.w_range, step)
        for w in (widths[0], widths[-1]):
            for l in (lengths[0], lengths[-1]):
                kit.check_size(model, w, l, f"{description.name}.{spec.name}")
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


# FIGURES AT ONE POINT

def sigma_vth(description, sizes, flavours):
    """Threshold sigma of each device from the kit's mismatch constants, by lower-case name."""
    sigmas = {}
    for spec in description.devices:
        w, l = sizes[spec.name]
        model = kit.model_for(spec.type, flavours.get(spec.name, spec.flavour))
        sigmas[spec.name.lower()] = equations.mismatch_sigma_vth(model, w, l)
    return sigmas


def point_figures(description, sizes, flavours, point, writes=True, sigmas=True, extras=True):
    """Equation figures at one point in mV or ns; arrays when the sizes are arrays.

    writes adds the write figures, sigmas the mismatch sigma of each window edge and write
    level, extras the hold margin and the read swing at the window centre.
    """
    study = description.study
    models = devices.load_point(point.corner, point.temp)
    c = equations.cell(description, sizes, models, flavours, vdd=point.vdd)
    v_lo, v_hi, centre, half = equations.read_window(c)
    found = {"v_lo_mv": 1e3 * v_lo, "v_hi_mv": 1e3 * v_hi, "window_centre_mv": 1e3 * centre,
             "half_window_mv": 1e3 * half}
    if writes:
        trip2 = equations.trip_n2p2(c)
        found["write1_overdrive_mv"] = 1e3 * (equations.write1_q(c) - trip2)
        found["write0_margin_mv"] = 1e3 * (trip2 - equations.write0_q(c))
        found["write1_ns"] = equations.write1_90_ns(c, study.bitline_ff)
        found["write0_ns"] = equations.write0_90_ns(c, study.bitline_ff)
    if sigmas:
        spread = equations.edge_sigmas(c, sigma_vth(description, sizes, flavours))
        found["sigma_v_lo_mv"] = 1e3 * spread["v_lo"]
        found["sigma_v_hi_mv"] = 1e3 * spread["v_hi"]
        found["sigma_write1_overdrive_mv"] = 1e3 * spread["write1_overdrive"]
        found["sigma_write0_margin_mv"] = 1e3 * spread["write0_margin"]
    if extras:
        # an open window has no centre; the N2-P2 trip point stands in for VPC there
        level = numpy.where(numpy.isfinite(centre), centre, equations.trip_n2p2(c))
        found["hold_snm_mv"] = 1e3 * equations.hold_snm(c, level)
        swing0, swing1 = equations.read_swing(c, level, study.rows, study.bitline_ff, study.read_ns)
        found["swing_mv"] = 1e3 * numpy.minimum(swing0, swing1)
        read0, read1 = equations.read_current(c, level)
        found["read0_ua"], found["read1_ua"] = 1e6 * read0, 1e6 * read1
    return found


# BUDGET

def fixed_budget_mv(study, offset=None):
    """Terms of the read-window budget on each side that do not depend on the cell.

    offset is a VPC source's own offset at the point in mV, quantisation included, which takes
    the place of the quantisation and tracking allowances."""
    if offset is None:
        return {"read margin": study.read_margin_mv, "quantisation": study.quantisation_mv,
                "tracking": study.tracking_mv, "extraction": study.extraction_mv}
    return {"read margin": study.read_margin_mv, "source offset": offset,
            "extraction": study.extraction_mv}


def window_budget_mv(study, sigma_lo, sigma_hi, offset=None):
    """Every term that one side of the window must cover, the mismatch term from the worse edge."""
    terms = fixed_budget_mv(study, offset)
    terms["mismatch"] = study.mismatch_sigmas * numpy.maximum(sigma_lo, sigma_hi)
    return terms


# SCORING
# Slacks are in mV; a time's room counts NS_WEIGHT_MV per ns, which only weighs it against the
# levels in the search. Write slacks are hard: a candidate that misses one ranks below every
# candidate that meets them all, whatever its window.

HARD = ("write1_ns", "write0_ns", "write1_overdrive", "write0_margin")
HARD_PENALTY_MV = -1e4


def point_slacks(study, found, reference_sigma=None, write=True, offset=None):
    """(label, slack) pairs at one point; reference_sigma stands in for sigmas not computed."""
    sigmas = reference_sigma if reference_sigma is not None else found
    half = numpy.asarray(found["half_window_mv"], dtype=float)
    edges = numpy.isfinite(found["v_lo_mv"]) & numpy.isfinite(found["v_hi_mv"])
    budget = sum(window_budget_mv(study, sigmas["sigma_v_lo_mv"], sigmas["sigma_v_hi_mv"],
                                  offset).values())
    with numpy.errstate(invalid="ignore"):
        pairs = [("window", numpy.where(edges, half - budget, OPEN_EDGE_MV))]
    if "hold_snm_mv" in found:
        pairs.append(("hold_snm", found["hold_snm_mv"] - study.hold_snm_mv))
        pairs.append(("swing", found["swing_mv"] - study.swing_mv))
    if write:
        k = study.mismatch_sigmas
        pairs.append(("write1_overdrive", found["write1_overdrive_mv"] - study.write1_overdrive_mv
                      - k * sigmas["sigma_write1_overdrive_mv"]))
        pairs.append(("write0_margin", found["write0_margin_mv"] - study.write0_overdrive_mv
                      - k * sigmas["sigma_write0_margin_mv"]))
        for name in ("write1_ns", "write0_ns"):
            value = numpy.minimum(numpy.asarray(found[name], dtype=float), NEVER_NS)
            pairs.append((name, NS_WEIGHT_MV * (study.write_ns - value)))
    return pairs


def finite_slack(value):
    """A slack in mV where an undefined figure (an open window, a write that never ends) is a
    miss rather than a number that no comparison catches."""
    return numpy.nan_to_num(numpy.asarray(value, dtype=float), nan=OPEN_EDGE_MV,
                            neginf=OPEN_EDGE_MV, posinf=-OPEN_EDGE_MV)


def score(slack_rows, hard_mask):
    """Soft minimum of the slacks when every hard slack is met, else the penalty plus the sum of
    the missed hard slacks, which still ranks a write that never completes by its overdrive.
    slack_rows: (candidates, slacks)."""
    soft = soft_minimum(slack_rows, SOFTNESS_MV)
    hard = numpy.where(hard_mask, numpy.minimum(slack_rows, 0.0), 0.0).sum(axis=-1)
    return numpy.where(hard >= 0, soft, HARD_PENALTY_MV + hard)


def soft_minimum(values, softness):
    lowest = values.min(axis=-1, keepdims=True)
    return lowest[..., 0] - softness * numpy.log(numpy.exp(-(values - lowest) / softness).sum(axis=-1))


class Evaluator:
    """Slacks of candidates of one flavour assignment over a set of points, remembered.

    coarse: the window and write figures at the write supply alone, with the sigmas of one
    reference point standing in for every point and no hold margin or read swing, which makes a
    candidate about ten times cheaper than the full set.
    """

    def __init__(self, description, flavours, box, coarse, offsets=None):
        self.description = description
        self.offsets = offsets or {}
        self.flavours = flavours
        self.space = box
        self.coarse = coarse
        self.writes = set(write_points(description))
        self.points = write_points(description) if coarse else study_points(description)
        self.reference = Point("tt", description.study.write_vdd, min(description.corners.temp))
        self.seen = {}  # index tuple -> (slacks, area)
        self.labels = None

    def _slacks(self, sizes, count):
        study = self.description.study
        reference = None
        if self.coarse:
            reference = point_figures(self.description, sizes, self.flavours, self.reference,
                                      writes=True, sigmas=True, extras=False)
        labels, columns = [], []
        for point in self.points:
            write = point in self.writes
            found = point_figures(self.description, sizes, self.flavours, point, writes=write,
                                  sigmas=not self.coarse, extras=not self.coarse)
            for name, value in point_slacks(study, found, reference, write,
                                            self.offsets.get(point)):
                labels.append((point, name))
                value = numpy.broadcast_to(numpy.asarray(value, dtype=float), (count, 1))[:, 0]
                columns.append(finite_slack(value))
        return labels, numpy.stack(columns, axis=-1)

    def evaluate(self, rows):
        fresh = [r for r in dict.fromkeys(map(tuple, rows)) if r not in self.seen]
        for start in range(0, len(fresh), BATCH):
            chunk = numpy.array(fresh[start:start + BATCH])
            sizes = self.space.sizes(chunk)
            labels, found = self._slacks(sizes, len(chunk))
            self.labels = labels
            area = sum(w * l for w, l in sizes.values())[:, 0]
            for row, s, a in zip(map(tuple, chunk), found, area):
                self.seen[row] = (s, float(a))
        return [self.seen[tuple(r)] for r in rows]

    def hard_mask(self):
        return numpy.array([name in HARD for _, name in self.labels])

    def score(self, rows):
        found = self.evaluate(rows)
        return list(score(numpy.array([s for s, _ in found]), self.hard_mask()))


def descend(evaluator, start, moves=MOVES, sweeps=SWEEPS):
    """Descent on the score, on the description's grid, one batch of candidates a sweep.

    Each sweep tries every single-axis move at once, then the best moves of the improving axes
    added up one after another in the order of their gain, and keeps the best of all of them.
    """
    box = evaluator.space
    current = numpy.array(start)
    best = evaluator.score([current])[0]
    for _ in range(sweeps):
        trials, axes = [], []
        for k, (_, _, values) in enumerate(box.axes):
            for move in moves:
                for sign in (-1, 1):
                    position = current[k] + sign * move
                    if 0 <= position < len(values):
                        trial = current.copy()
                        trial[k] = position
                        trials.append(trial)
                        axes.append(k)
        if not trials:
            break
        scores = numpy.array(evaluator.score(trials))
        gains = {}
        for k, trial, value in zip(axes, trials, scores):
            if value > best + 1e-9 and (k not in gains or value > gains[k][0]):
                gains[k] = (value, trial[k])
        if not gains:
            break
        combined, stacked = current.copy(), []
        for k, (_, position) in sorted(gains.items(), key=lambda item: -item[1][0]):
            combined[k] = position
            stacked.append(combined.copy())
        candidates = trials + stacked
        scores = numpy.concatenate([scores, evaluator.score(stacked)])
        pick = int(numpy.argmax(scores))
        best = float(scores[pick])
        current = numpy.array(candidates[pick])
    return current, best


def choose(seen, hard_mask=None):
    """The best score over every candidate evaluated, and the least gate area among those within
    TIE_MV of it."""
    rows = list(seen)
    slack_rows = numpy.array([seen[r][0] for r in rows])
    mask = numpy.zeros(slack_rows.shape[-1], bool) if hard_mask is None else hard_mask
    scores = score(slack_rows, mask)
    area = numpy.array([seen[r][1] for r in rows])
    best = scores.max()
    close = numpy.flatnonzero(scores >= best - TIE_MV)
    # least area, then the larger score, then the lower index for a stable pick
    order = sorted(close, key=lambda i: (round(area[i], 6), -scores[i], rows[i]))
    return rows[order[0]]


# STUDY

@dataclass
class Outcome:
    """One flavour assignment after a stage of the search."""
    flavours: dict
    sizes: dict
    score: float
    evaluations: int
    limit: str  # the point and slack that bound the score


def _outcome(evaluator, flavours):
    row = choose(evaluator.seen, evaluator.hard_mask())
    slacks_of_row = evaluator.seen[row][0]
    best = float(score(slacks_of_row[None, :], evaluator.hard_mask())[0])
    point, name = evaluator.labels[int(numpy.argmin(slacks_of_row))]
    return Outcome(dict(flavours), evaluator.space.one(row), best, len(evaluator.seen),
                   f"{name} at {point.label}")


def screen(description, flavours, sample=SAMPLE, offsets=None):
    """Best of the strategy start and a fixed-seed sample, on the coarse figures."""
    box = space(description, flavours)
    evaluator = Evaluator(description, flavours, box, coarse=True, offsets=offsets)
    generator = numpy.random.default_rng(SEED)
    rows = numpy.stack([generator.integers(0, len(values), sample) for _, _, values in box.axes],
                       axis=-1)
    evaluator.score(numpy.vstack([strategy_start(box)[None, :], rows]))
    return _outcome(evaluator, flavours)


def refine(description, flavours, start, coarse, moves, sweeps, offsets=None):
    """Coordinate descent from start, on the coarse or the full figures."""
    box = space(description, flavours)
    evaluator = Evaluator(description, flavours, box, coarse, offsets)
    descend(evaluator, box.row_of(start), moves, sweeps)
    return _outcome(evaluator, flavours)


def _screen_job(arguments):
    path, flavours, offsets = arguments
    return screen(descriptions.load(path), flavours, offsets=offsets)


def _coarse_job(arguments):
    path, flavours, start, offsets = arguments
    return refine(descriptions.load(path), flavours, start, True, COARSE_MOVES, COARSE_SWEEPS,
                  offsets)


def _fine_job(arguments):
    path, flavours, start, offsets = arguments
    return refine(descriptions.load(path), flavours, start, False, FINE_MOVES, FINE_SWEEPS,
                  offsets)


@dataclass
class StudyResult:
    best: Outcome
    screened: list  # every flavour assignment, best first
    coarse: list
    fine: list
    seconds: float


def study(description, workers=WORKERS, progress=print, offsets=None):
    """Screen every flavour assignment, descend on the best on the coarse figures, then on the
    finalists over every point in full."""
    started = time.perf_counter()
    path = str(description.source)

    def stage(name, job, arguments, pool):
        done = []
        for outcome in pool.imap(job, arguments):
            done.append(outcome)
            progress(f"{name} {len(done)}/{len(arguments)}  {combination_label(outcome.flavours)}  "
                     f"{outcome.score:9.1f}  {outcome.limit}  ({outcome.evaluations} candidates)")
        return sorted(done, key=lambda o: -o.score)

    with multiprocessing.get_context("spawn").Pool(workers) as pool:
        screened = stage("screen", _screen_job,
                         [(path, f, offsets) for f in combinations(description)], pool)
        coarse = stage("coarse", _coarse_job,
                       [(path, o.flavours, o.sizes, offsets) for o in screened[:DESCENDED]], pool)
        fine = stage("full", _fine_job,
                     [(path, o.flavours, o.sizes, offsets) for o in coarse[:FINALISTS]], pool)
    return StudyResult(fine[0], screened, coarse, fine, time.perf_counter() - started)


# SIZED CELL FILE

SIZED_SUFFIX = ".sized.toml"


def sized_path(description):
    """The committed study result beside its description: designs/NAME.sized.toml."""
    source = Path(description.source)
    return source.with_name(source.stem + SIZED_SUFFIX)


def read_sized(path, description=None):
    """Sizes and flavours of a study result; raise ValueError naming what is missing or wrong."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no sized cell "
                         "(run python -m jambit.study.sizing DESIGN --study)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})")
    sizes_table = data.get("sizes")
    flavours_table = data.get("flavours")
    if not isinstance(sizes_table, dict) or not isinstance(flavours_table, dict):
        raise ValueError(f"{path}: needs [sizes] and [flavours]")
    sizes, flavours = {}, {}
    names = [d.name for d in description.devices] if description else list(sizes_table)
    for name in names:
        pair = sizes_table.get(name)
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in pair)):
            raise ValueError(f"{path}: sizes.{name} must be [w, l] in um, got {pair!r}")
        flavour = flavours_table.get(name)
        if not isinstance(flavour, str):
            raise ValueError(f"{path}: flavours.{name} missing")
        if description is not None:
            spec = description.device(name)
            if flavour not in spec.flavours:
                raise ValueError(f"{path}: flavours.{name} = {flavour!r} is not one of "
                                 f"{', '.join(spec.flavours)}")
            kit.check_size(kit.model_for(spec.type, flavour), float(pair[0]), float(pair[1]),
                           f"{path}: sizes.{name}")
        sizes[name] = (float(pair[0]), float(pair[1]))
        flavours[name] = flavour
    return sizes, flavours


# ONE CELL AT EVERY POINT

def evaluate(description, sizes, flavours, offsets=None):
    """Full equation figures of one cell at every point, and every slack as (point, name, mV)."""
    offsets = offsets or {}
    study = description.study
    writes = set(write_points(description))
    table, found_slacks = {}, []
    for point in study_points(description):
        found = point_figures(description, sizes, flavours, point, writes=point in writes)
        found = {name: float(numpy.asarray(value).reshape(-1)[0]) for name, value in found.items()}
        table[point] = found
        for name, value in point_slacks(study, found, None, point in writes,
                                        offsets.get(point)):
            found_slacks.append((point, name, float(finite_slack(value).reshape(-1)[0])))
    return table, found_slacks


def limit(found_slacks):
    """The smallest slack among the window, hold and swing slacks, and among the write slacks."""
    soft = [s for s in found_slacks if s[1] not in HARD]
    hard = [s for s in found_slacks if s[1] in HARD]
    return min(soft, key=lambda s: s[2]), min(hard, key=lambda s: s[2])


# OUTPUT

COLUMNS = (
    ("v_lo_mv", "V_lo (mV)"),
    ("v_hi_mv", "V_hi (mV)"),
    ("window_centre_mv", "centre (mV)"),
    ("half_window_mv", "half-window (mV)"),
    ("sigma_v_lo_mv", "sigma V_lo (mV)"),
    ("sigma_v_hi_mv", "sigma V_hi (mV)"),
    ("hold_snm_mv", "hold SNM (mV)"),
    ("swing_mv", "swing (mV)"),
    ("write1_ns", "write 1 (ns)"),
    ("write0_ns", "write 0 (ns)"),
    ("write1_overdrive_mv", "write 1 overdrive (mV)"),
    ("write0_margin_mv", "write 0 margin (mV)"),
)


def _text(value, name):
    if value is None:
        return ""
    if math.isfinite(value):
        return f"{value:.2f}" if name.endswith(("_ns", "_ua")) else f"{value:.1f}"
    return "never" if name.endswith("_ns") else "no fold"


def write_sized(description, result, path, command):
    best = result.best
    lines = [f"# Generated by `{command}`; rerun it rather than editing this file.",
             f'name = "{description.name}"', "", "[sizes]  # w, l in um"]
    for name, (w, l) in best.sizes.items():
        lines.append(f"{name} = [{w:.2f}, {l:.2f}]")
    lines += ["", "[flavours]"]
    for name, flavour in best.flavours.items():
        lines.append(f'{name} = "{flavour}"')
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def budget_rows(description, table, offsets=None):
    """Each term of the window budget at the point where the half-window's slack is least."""
    study = description.study
    offsets = offsets or {}
    worst = None
    for point, found in table.items():
        terms = window_budget_mv(study, found["sigma_v_lo_mv"], found["sigma_v_hi_mv"],
                                 offsets.get(point))
        slack = found["half_window_mv"] - sum(terms.values())
        if worst is None or slack < worst[2]:
            worst = (point, terms, slack)
    return worst


def write_study_record(description, result, table, found_slacks, path, command, offsets=None,
                       source=None, sized=None):
    study = description.study
    best = result.best
    soft, hard = limit(found_slacks)
    point, terms, slack = budget_rows(description, table, offsets)
    lines = [f"# Sizing study of {description.name}", "",
             f"Written by `{command}` in {result.seconds / 60:.1f} minutes. Equations from "
             f"`jambit.study.equations` on the fits `jambit/study/fits/sky130_*C.toml`, "
             f"at {len(table)} points "
             f"(corners {', '.join(description.corners.process)}; "
             f"{', '.join(f'{v:.2f}' for v in description.corners.vdd)} V; "
             f"{min(description.corners.temp):g} and {max(description.corners.temp):g} C). "
             f"Write figures at {study.write_vdd:.2f} V only. Objective: {OBJECTIVE}.", "",
             *([f"The quantisation and tracking allowances are replaced at each point by the "
                f"VPC source's own worst offset there, quantisation included, from `{source}` "
                f"({min(offsets.values()):.1f} to {max(offsets.values()):.1f} mV). The cell is "
                f"written to `{sized}`.", ""] if offsets else []),
             "## Chosen cell", "",
             "| device | flavour | model | W (um) | L (um) |", "|---|---|---|---|---|"]
    for spec in description.devices:
        w, l = best.sizes[spec.name]
        flavour = best.flavours[spec.name]
        lines.append(f"| {spec.name} | {flavour} | {kit.model_for(spec.type, flavour)} | {w:.2f} | {l:.2f} |")
    area = sum(w * l for w, l in best.sizes.values())
    lines += ["", f"Gate area {area:.3f} um2. Smallest window, hold or swing slack: "
              f"{soft[2]:.1f} mV ({soft[1]} at {soft[0].label}). Smallest write slack: "
              f"{hard[2]:.1f} (in mV, or {NS_WEIGHT_MV:g} mV per ns; {hard[1]} at {hard[0].label}).", "",
              "## Window budget at the limiting point", "",
              f"Each side of the window at {point.label} must cover these terms.", "",
              "| term | mV |", "|---|---|"]
    for name, value in terms.items():
        lines.append(f"| {name} | {float(value):.1f} |")
    lines += [f"| total | {float(sum(terms.values())):.1f} |",
              f"| half-window | {table[point]['half_window_mv']:.1f} |",
              f"| slack | {slack:.1f} |", "",
              f"The mismatch term is {study.mismatch_sigmas:g} sigma of the worse edge.", "",
              "## Figures at every point", "",
              "| point | " + " | ".join(label for _, label in COLUMNS) + " |",
              "|---|" + "---|" * len(COLUMNS)]
    for point, found in table.items():
        lines.append(f"| {point.label} | " + " | ".join(_text(found.get(name), name) for name, _ in COLUMNS) + " |")
    misses = [s for s in found_slacks if s[2] < 0]
    lines += ["", "## Misses", ""]
    if misses:
        lines.append("| point | slack | mV |")
        lines.append("|---|---|---|")
        for point_, name, value in sorted(misses, key=lambda s: s[2]):
            lines.append(f"| {point_.label} | {name} | {value:.1f} |")
    else:
        lines.append("None: every slack is met at every point.")
    lines += ["", "## Flavour assignments", "",
              f"Every one of the {len(result.screened)} flavour assignments was screened on the best "
              f"of its strategy start and {SAMPLE} fixed-seed candidates, on the coarse figures "
              f"(window and writes at {study.write_vdd:.2f} V, sigmas of one point, no hold margin or "
              f"swing). The best {len(result.coarse)} were refined by coordinate descent on the same "
              f"figures, and the best {len(result.fine)} of those over every point in full. A score "
              f"below {HARD_PENALTY_MV:g} means that a write slack is missed.", "",
              "| N1 | P1 | N2 | P2 | N3 | screen | coarse | full | limit of the last stage |",
              "|---|---|---|---|---|---|---|---|---|"]
    coarse = {combination_label(o.flavours): o for o in result.coarse}
    fine = {combination_label(o.flavours): o for o in result.fine}
    for outcome in result.screened:
        label = combination_label(outcome.flavours)
        stages = [outcome, coarse.get(label), fine.get(label)]
        last = [o for o in stages if o][-1]
        lines.append("| " + " | ".join(outcome.flavours.values()) + " | "
                     + " | ".join(f"{o.score:.1f}" if o else "" for o in stages)
                     + f" | {last.limit} |")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def print_table(table, found_slacks):
    print(f"{'point':20s} " + " ".join(f"{name[:10]:>10s}" for name, _ in COLUMNS))
    for point, found in table.items():
        print(f"{point.label:20s} " + " ".join(f"{_text(found.get(name), name):>10s}" for name, _ in COLUMNS))
    soft, hard = limit(found_slacks)
    print(f"smallest slack {soft[2]:.1f} mV: {soft[1]} at {soft[0].label}")
    print(f"smallest write slack {hard[2]:.1f}: {hard[1]} at {hard[0].label}")


# EQUATIONS BESIDE NGSPICE

COMPARED = (
    ("v_lo_mv", "V_lo (mV)"),
    ("v_hi_mv", "V_hi (mV)"),
    ("half_window_mv", "half-window (mV)"),
    ("hold_snm_mv", "hold SNM (mV)"),
    ("swing_mv", "swing (mV)"),
    ("read0_ua", "read 0 (uA)"),
    ("read1_ua", "read 1 (uA)"),
    ("write1_ns", "write 1 (ns)"),
    ("write0_ns", "write 0 (ns)"),
)


def compare_records(table, records):
    """Rows of (point, {figure: (equations, ngspice)}); a failed ngspice point keeps its error."""
    by_point = {(r["corner"], round(r["vdd"], 2), float(r["temp"])): r for r in records}
    rows = []
    for point, found in table.items():
        record = by_point.get((point.corner, round(point.vdd, 2), float(point.temp)))
        if record is None:
            raise ValueError(f"no ngspice record at {point.label}")
        pairs = {name: (found.get(name), record.get(name)) for name, _ in COMPARED}
        rows.append((point, pairs, record.get("error")))
    return rows


def write_check_record(description, sizes, flavours, rows, seconds, path, command):
    lines = [f"# Equations beside ngspice for {description.name}", "",
             f"Written by `{command}` in {seconds / 60:.1f} minutes. Each cell of the table gives "
             "the equation figure, then the schematic-level ngspice figure of `jambit.study.verify` "
             "at the same point (equations / ngspice). The hold margin, the swing and the read currents are "
             "taken at each source's own window centre. Write figures are taken at the write supply only.", "",
             "| device | flavour | W (um) | L (um) |", "|---|---|---|---|"]
    for name, (w, l) in sizes.items():
        lines.append(f"| {name} | {flavours[name]} | {w:.2f} | {l:.2f} |")
    lines += ["", "| point | " + " | ".join(label for _, label in COMPARED) + " | ngspice error |",
              "|---|" + "---|" * (len(COMPARED) + 1)]
    for point, pairs, error in rows:
        cells_ = []
        for name, _ in COMPARED:
            estimate, simulated = pairs[name]
            if estimate is None and simulated is None:
                cells_.append("")
            else:
                cells_.append(f"{_text(estimate, name)} / {_text(simulated, name)}")
        lines.append(f"| {point.label} | " + " | ".join(cells_) + f" | {error or ''} |")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_offsets(path, description):
    """The VPC source's worst offset in mV at every study point, from its [offset_mv] table."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no such source file")
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})")
    table = data.get("offset_mv")
    if not isinstance(table, dict):
        raise ValueError(f"{path}: no [offset_mv] table")
    found = {}
    for point in study_points(description):
        key = f"{point.corner} {point.vdd:.2f} {point.temp:g}"
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: offset_mv.{key!r} missing or not a number")
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{path}: offset_mv.{key!r} must be a finite offset of at least 0")
        found[point] = float(value)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jambit.study.sizing")
    parser.add_argument("description")
    parser.add_argument("--study", action="store_true",
                        help="search every flavour assignment and rewrite the sized cell and its record")
    parser.add_argument("--source", help="VPC source file whose offsets replace the quantisation "
                        "and tracking allowances (designs/<design>.source.toml)")
    parser.add_argument("--out", help="sized cell written by --study (default: the committed one)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    description = descriptions.load(args.description)
    offsets = read_offsets(args.source, description) if args.source else None
    sized = Path(args.out) if args.out else sized_path(description)
    if args.study:
        command = "python -m jambit.study.sizing " + " ".join(argv if argv is not None else sys.argv[1:])
        result = study(description, workers=args.workers, offsets=offsets)
        out = write_sized(description, result, sized, command)
        print(f"wrote {out}")
        sizes, flavours = result.best.sizes, result.best.flavours
    else:
        sizes, flavours = read_sized(sized, description)
    table, found_slacks = evaluate(description, sizes, flavours, offsets)
    print_table(table, found_slacks)
    if args.study:
        record = ROOT / "runs" / f"{description.name}_study.md"
        write_study_record(description, result, table, found_slacks, record, command, offsets,
                           args.source, sized)
        print(f"wrote {record.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
