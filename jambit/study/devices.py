"""Compact current model of the kit's transistors, fitted to ngspice DC sweeps."""

import argparse
import contextlib
import functools
import math
import multiprocessing
import os
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from jambit.core import description as descriptions
from jambit.core import kit, ngspice
from jambit.core.errors import DescriptionError

ROOT = Path(__file__).resolve().parents[2]
FITS = ROOT / "jambit" / "study" / "fits"
MODELS = tuple(sorted(set(kit.FLAVOURS.values())))
WORKERS = 3
COMMAND = "python -m jambit.study.devices fit"

BETWEEN_RMS_LIMIT = 0.15  # ln units, flagged in the error table above this

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
PHI = 0.8  # surface potential term of the body effect, V

# SWEEP GRID
VGS_STEP = 0.05
VDS_STEP = 0.05
SWEEP_TOP = 2.0  # V, above the highest supply of 1.98 V
BODY = (0.0, 0.4, 0.8, 1.2)  # source to body reverse bias, V

# Currents below FLOOR_A are left out of the fit; the error is quoted from STRONG_A up,
# where the cell's current balances sit.
FLOOR_A = 1e-9
STRONG_A = 1e-7
STRONG_WEIGHT = 4.0
WEAK_WEIGHT = 0.3

# PARAMETERS
# name, initial value, scale used by the fit
PARAMETERS = (
    ("vth", 0.6, 1.0),  # threshold, V
    ("gamma", 0.4, 0.1),  # body effect, V^0.5
    ("slope", 1.4, 0.1),  # subthreshold slope factor
    ("dibl", 0.0, 0.01),  # threshold drop per volt of drain
    ("kp", 300e-6, 100e-6),  # transconductance, A/V^2
    ("theta", 0.0, 0.1),  # mobility loss to the gate field, 1/V
    ("xi", 0.0, 0.1),  # velocity saturation, 1/(Ec L), 1/V
    ("lam", 0.0, 0.01),  # output conductance, 1/V
)
NAMES = tuple(p[0] for p in PARAMETERS)
SCALES = numpy.array([p[2] for p in PARAMETERS])

# The model takes these by magnitude, so the fit holds them at zero and up. Left free, a fit
# that reaches the kink of abs() at zero can stall there with every step refused.
MAGNITUDES = ("theta", "xi")

# fit stages: free parameters and the points they see
STAGES = (
    (("vth", "slope", "kp"), "linear"),
    (("vth", "slope", "kp", "theta"), "linear"),
    (("vth", "slope", "kp", "theta", "gamma"), "linear body"),
    (NAMES, "all"),
)


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def current(p, vt, vgs, vds, vsb, w, l):
    """EKV-style interpolation from weak to strong inversion, with velocity saturation.

    Magnitudes throughout: vds >= 0, and vsb is the source to body reverse bias.
    """
    vth = p["vth"] + p["gamma"] * (numpy.sqrt(PHI + vsb) - math.sqrt(PHI)) - p["dibl"] * vds
    pinch = (vgs - vth) / p["slope"]
    forward = numpy.logaddexp(0.0, pinch / (2 * vt))
    reverse = numpy.logaddexp(0.0, (pinch - vds) / (2 * vt))
    core = 2 * p["slope"] * p["kp"] * w / l * vt ** 2 * (forward ** 2 - reverse ** 2)
    vds_effective = 2 * vt * (forward - reverse)
    mobility = 1 + numpy.abs(p["theta"]) * 2 * vt * forward
    saturation = 1 + numpy.abs(p["xi"]) * vds_effective
    return core * (1 + p["lam"] * vds) / (mobility * saturation)


@dataclass(frozen=True)
class DeviceModel:
    """One flavour: the compact model fitted at each node of a W by L grid.

    Between nodes, ln(I L / W) is interpolated bilinearly in ln W and ln L, which carries the
    length and width dependence that one parameter set cannot.
    """
    model: str
    corner: str
    temp: float
    widths: tuple
    lengths: tuple
    params: dict  # name -> array [width index, length index]
    error: dict

    def _weights(self, grid, value):
        logs = numpy.log(numpy.asarray(grid))
        x = numpy.log(numpy.asarray(value, dtype=float))
        index = numpy.clip(numpy.searchsorted(logs, x) - 1, 0, len(logs) - 2)
        t = numpy.clip((x - logs[index]) / (logs[index + 1] - logs[index]), 0.0, 1.0)
        return index, t

    def stencil(self, w, l):
        """The four nodes around (w, l) and their bilinear weights, stacked on a first axis."""
        iw, tw = self._weights(self.widths, w)
        il, tl = self._weights(self.lengths, l)
        iw, tw, il, tl = numpy.broadcast_arrays(iw, tw, il, tl)
        rows = numpy.stack([iw, iw, iw + 1, iw + 1])
        columns = numpy.stack([il, il + 1, il, il + 1])
        weights = numpy.stack([(1 - tw) * (1 - tl), (1 - tw) * tl, tw * (1 - tl), tw * tl])
        params = {name: value[rows, columns] for name, value in self.params.items()}
        node_w = numpy.asarray(self.widths)[rows]
        node_l = numpy.asarray(self.lengths)[columns]
        return weights, params, node_w, node_l

    def current(self, vgs, vds, vsb, w, l, stencil=None):
        weights, params, node_w, node_l = stencil or self.stencil(w, l)
        # trailing axes so that the node axis stays in front of the voltages' own axes
        extra = max(max(numpy.ndim(vgs), numpy.ndim(vds), numpy.ndim(vsb)) - (weights.ndim - 1), 0)
        shape = weights.shape + (1,) * extra
        params = {name: value.reshape(shape) for name, value in params.items()}
        density = current(params, thermal_voltage(self.temp), vgs, vds, vsb,
                          node_w.reshape(shape), node_l.reshape(shape))
        density = density * (node_l.reshape(shape) / node_w.reshape(shape))
        total = (weights.reshape(shape) * numpy.log(numpy.maximum(density, 1e-300))).sum(axis=0)
        return numpy.exp(total) * (numpy.asarray(w) / numpy.asarray(l))


# SWEEPS

def sweep_grid(low, high, edges, count, inverse=False):
    """Points from low to high with every bin edge inside, the widest gaps split to reach count.

    Gaps are measured in ln x, or in 1/x when inverse is set.
    """
    points = {round(low, 3), round(high, 3)}
    points.update(round(e, 3) for e in edges if low < e < high)
    points = sorted(points)
    while len(points) < count:
        if inverse:
            gaps = [1 / a - 1 / b for a, b in zip(points, points[1:])]
        else:
            gaps = [math.log(b / a) for a, b in zip(points, points[1:])]
        widest = gaps.index(max(gaps))
        a, b = points[widest], points[widest + 1]
        middle = 2 / (1 / a + 1 / b) if inverse else math.sqrt(a * b)
        points.insert(widest + 1, round(middle, 2))
    return points


def node_grid(model, w_range, l_range):
    """Nodes at the range ends and bin edges, more in between.

    Lengths are spread in 1/L, as the kit's bins interpolate, which puts a node inside the short
    bins (0.18-0.25 um) where the threshold moves most between edges.
    """
    bins = kit.bins(model)
    widths = sweep_grid(*w_range, {b.wmin for b in bins}, 5)
    lengths = sweep_grid(*l_range, {b.lmin for b in bins}, 8, inverse=True)
    return widths, lengths


def check_sizes(widths, lengths):
    """Sizes halfway (in ln W and ln L) between nodes, where only interpolation answers."""
    middle_w = [round(math.sqrt(a * b), 2) for a, b in zip(widths, widths[1:])]
    middle_l = [round(math.sqrt(a * b), 3) for a, b in zip(lengths, lengths[1:])]
    return [(w, l) for w in middle_w[::2] for l in middle_l]


def sweep_job(model, sizes, temp=25.0, corner="tt"):
    sign = -1 if "pfet" in model else 1
    lines = []
    for index, (w, l) in enumerate(sizes):
        kit.check_size(model, w, l, f"sweep {model}")
        lines.append(f"vm{index} d d{index} 0")
        lines.append(f"x{index} d{index} g 0 b {model} w={w:g} l={l:g}")
    lines += ["vd d 0 0", "vg g 0 0", "vb b 0 0"]
    commands = []
    vectors = {}
    ammeters = [f"i(vm{index})" for index in range(len(sizes))]
    for index, body in enumerate(BODY):
        commands.append(f"alter vb dc = {-sign * body:g}")
        commands.append(f"dc vg 0 {sign * SWEEP_TOP:g} {sign * VGS_STEP:g} "
                        f"vd 0 {sign * SWEEP_TOP:g} {sign * VDS_STEP:g}")
        commands.append(f"wrdata body{index}.txt v(g) v(d) " + " ".join(ammeters))
        vectors[f"body{index}.txt"] = ("v(g)", "v(d)", *ammeters)
    return ngspice.Job(f"sweep {model}", "\n".join(lines), "\n".join(commands),
                       vectors=vectors, corner=corner, temp=temp)


def sweep_data(model, sizes, result):
    """Per size, arrays of vgs, vds, vsb and the current, all as magnitudes."""
    sign = -1 if "pfet" in model else 1
    data = {}
    for number, size in enumerate(sizes):
        parts = {key: [] for key in ("vgs", "vds", "vsb", "ids")}
        for index, body in enumerate(BODY):
            table = result.vectors[f"body{index}.txt"]
            parts["vgs"].append(sign * table["v(g)"])
            parts["vds"].append(sign * table["v(d)"])
            parts["vsb"].append(numpy.full(len(table["v(g)"]), body))
            parts["ids"].append(sign * table[f"i(vm{number})"])
        data[size] = {key: numpy.concatenate(value) for key, value in parts.items()}
    return data


# FIT

def levenberg_marquardt(residual, start, lower=None, iterations=100):
    """Least squares with a numerical Jacobian; deterministic, no random restarts.

    A parameter on its lower bound that the gradient pushes further down is held for that step.
    """
    lower = numpy.full(len(start), -numpy.inf) if lower is None else numpy.asarray(lower)
    x = numpy.maximum(numpy.array(start, dtype=float), lower)
    r = residual(x)
    cost = r @ r
    damping = 1e-2
    for _ in range(iterations):
        jacobian = numpy.empty((r.size, x.size))
        for j in range(x.size):
            dx = numpy.zeros_like(x)
            dx[j] = 1e-6 * max(abs(x[j]), 1e-2)
            jacobian[:, j] = (residual(x + dx) - r) / dx[j]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        free = ~((x <= lower) & (gradient > 0))
        normal = normal[numpy.ix_(free, free)]
        while True:
            step = numpy.zeros_like(x)
            step[free] = numpy.linalg.solve(
                normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), -gradient[free])
            trial = numpy.maximum(x + step, lower)
            r_trial = residual(trial)
            cost_trial = r_trial @ r_trial
            if numpy.isfinite(cost_trial) and cost_trial < cost:
                break
            damping *= 4
            if damping > 1e10:
                return x
        improvement = (cost - cost_trial) / cost
        x, r, cost = trial, r_trial, cost_trial
        damping = max(damping / 3, 1e-9)
        if improvement < 1e-8:
            break
    return x


def fit_node(points, w, l, vt):
    """Fit one geometry in stages, so that the threshold and slope settle before the rest."""
    use = (points["vds"] > VDS_STEP * 0.8) & (points["ids"] > FLOOR_A)
    points = {key: value[use] for key, value in points.items()}
    log_ids = numpy.log(points["ids"])
    # Strong inversion gets extra weight: the cell's dividers (write 0, V_lo) balance a
    # fully-on device against another, so a few percent there moves Q by tens of mV.
    base = numpy.where(points["ids"] > STRONG_A, 1.0, WEAK_WEIGHT)
    base = base * (1 + STRONG_WEIGHT * points["ids"] / points["ids"].max())
    linear = points["vds"] < 2.5 * VDS_STEP
    masks = {
        "linear": base * (linear & (points["vsb"] == 0)),
        "linear body": base * linear,
        "all": base,
    }
    p = numpy.array([q[1] for q in PARAMETERS])
    for free, which in STAGES:
        index = [NAMES.index(name) for name in free]
        lower = numpy.array([0.0 if name in MAGNITUDES else -numpy.inf for name in free])
        weight = masks[which]

        def full(x):
            trial = p.copy()
            trial[index] = x * SCALES[index]
            return trial

        def residual(x):
            modelled = current(dict(zip(NAMES, full(x))), vt, points["vgs"], points["vds"],
                               points["vsb"], w, l)
            return weight * (numpy.log(numpy.maximum(modelled, 1e-300)) - log_ids)

        p = full(levenberg_marquardt(residual, p[index] / SCALES[index], lower))
    return dict(zip(NAMES, p))


def error_stats(device, data):
    errors = []
    for (w, l), points in data.items():
        strong = (points["ids"] > STRONG_A) & (points["vds"] > VDS_STEP * 0.8)
        modelled = device.current(points["vgs"][strong], points["vds"][strong],
                                  points["vsb"][strong], w, l)
        errors.append(numpy.log(modelled / points["ids"][strong]))
    errors = numpy.concatenate(errors)
    return {
        "rms": float(numpy.sqrt(numpy.mean(errors ** 2))),
        "p95": float(numpy.percentile(numpy.abs(errors), 95)),
        "max": float(numpy.abs(errors).max()),
        "points": int(errors.size),
    }


def fit_model(model, widths, lengths, data, corner, temp):
    vt = thermal_voltage(temp)
    params = {name: numpy.empty((len(widths), len(lengths))) for name in NAMES}
    for i, w in enumerate(widths):
        for j, l in enumerate(lengths):
            node = fit_node(data[(w, l)], w, l, vt)
            for name in NAMES:
                params[name][i, j] = node[name]
    device = DeviceModel(model, corner, temp, tuple(widths), tuple(lengths), params, {})
    nodes = {size: data[size] for size in data if size[0] in widths and size[1] in lengths}
    between = {size: data[size] for size in data if size not in nodes}
    error = {"nodes": error_stats(device, nodes), "between": error_stats(device, between)}
    return DeviceModel(model, corner, temp, tuple(widths), tuple(lengths), params, error)


# RANGES

def fit_ranges(description):
    """W and L range of every kit model of each device type in the description.

    A model takes the union of the ranges of all devices of its type, whichever flavours they
    list, with L clipped below for a long-channel-only model.
    """
    merged = {}
    for device_type in sorted({spec.type for spec in description.devices}):
        specs = [spec for spec in description.devices if spec.type == device_type]
        w_low = min(spec.w_range[0] for spec in specs)
        w_high = max(spec.w_range[1] for spec in specs)
        l_low = min(spec.l_range[0] for spec in specs)
        l_high = max(spec.l_range[1] for spec in specs)
        models = sorted({model for (kind, _), model in kit.FLAVOURS.items() if kind == device_type})
        for model in models:
            least = max(l_low, kit.MIN_LENGTH_UM.get(model, 0.0))
            if least > l_high:
                raise DescriptionError(
                    f"no length of {l_low}-{l_high} um suits {model} (at least {least} um)")
            merged[model] = ((w_low, w_high), (least, l_high))
    return merged


# FILE

def fit_path(corner, temp, folder=FITS):
    """File of one process corner and temperature, e.g. sky130_ss_-40C.toml."""
    return Path(folder) / f"sky130_{corner}_{float(temp):g}C.toml"


DEFAULT_FIT = fit_path("tt", 25)


def write_fit(models, path, command, corner, temp):
    lines = [f"# Generated by `{command}`; rerun it rather than editing this file.",
             "", f'corner = "{corner}"', f"temp = {temp:g}", ""]
    for device in models:
        lines.append(f'[model."{device.model}"]')
        lines.append("widths = [" + ", ".join(f"{w:g}" for w in device.widths) + "]  # um")
        lines.append("lengths = [" + ", ".join(f"{l:g}" for l in device.lengths) + "]  # um")
        lines.append("")
        lines.append(f'[model."{device.model}".params]  # one row per width, one column per length')
        for name in NAMES:
            rows = ", ".join("[" + ", ".join(f"{v:.6g}" for v in row) + "]"
                             for row in device.params[name])
            lines.append(f"{name} = [{rows}]")
        for where, stats in device.error.items():
            lines.append("")
            lines.append(f'[model."{device.model}".error.{where}]  # ln(model / ngspice), '
                         f"currents of 100 nA and up")
            for key, value in stats.items():
                lines.append(f"{key} = {value:.4g}" if isinstance(value, float)
                             else f"{key} = {value}")
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def _grid(table, key, path, name):
    values = table.get(key)
    if (not isinstance(values, list) or len(values) < 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values)):
        raise ValueError(f"{path}: {name} {key} is not a list of at least two sizes")
    values = tuple(float(v) for v in values)
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise ValueError(f"{path}: {name} {key} are not positive and rising")
    return values


@functools.lru_cache(maxsize=None)
def load(path=DEFAULT_FIT):
    """Fitted models by kit model name; raise naming the file when it is missing or garbled."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no such fit file (write it with `{COMMAND} ...`)")
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})")
    for key, kind in (("corner", str), ("temp", (int, float)), ("model", dict)):
        if not isinstance(data.get(key), kind) or isinstance(data.get(key), bool):
            raise ValueError(f"{path}: {key} missing or of the wrong type")
    models = {}
    for name, table in data["model"].items():
        if not isinstance(table, dict) or not isinstance(table.get("params"), dict):
            raise ValueError(f"{path}: {name} has no params table")
        widths = _grid(table, "widths", path, name)
        lengths = _grid(table, "lengths", path, name)
        missing = [n for n in NAMES if n not in table["params"]]
        if missing:
            raise ValueError(f"{path}: {name} lacks {', '.join(missing)}")
        params = {}
        for n in NAMES:
            try:
                params[n] = numpy.array(table["params"][n], dtype=float)
            except (TypeError, ValueError):
                raise ValueError(f"{path}: {name} {n} is not a table of numbers")
            if params[n].shape != (len(widths), len(lengths)):
                raise ValueError(f"{path}: {name} {n} has shape {params[n].shape}, expected "
                                 f"{len(widths)} widths by {len(lengths)} lengths")
            if not numpy.all(numpy.isfinite(params[n])):
                raise ValueError(f"{path}: {name} {n} holds values that are not finite")
        models[name] = DeviceModel(name, data["corner"], float(data["temp"]), widths, lengths,
                                   params, table.get("error", {}))
    return models


@functools.lru_cache(maxsize=None)
def load_point(corner, temp, folder=FITS):
    """All kit models at one process corner and temperature, from fit_path(corner, temp)."""
    path = fit_path(corner, temp, folder)
    models = load(path)
    missing = [m for m in MODELS if m not in models]
    if missing:
        raise ValueError(f"{path}: lacks the model {', '.join(missing)}")
    found = next(iter(models.values()))
    if found.corner != corner or found.temp != float(temp):
        raise ValueError(f"{path}: holds {found.corner} at {found.temp:g} C, "
                         f"expected {corner} at {float(temp):g} C")
    return models


# FIT RUN

@contextlib.contextmanager
def _single_threaded_children():
    """Keep numpy's BLAS to one thread in the fit workers, which inherit the environment."""
    keys = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")
    saved = {key: os.environ.get(key) for key in keys}
    os.environ.update(dict.fromkeys(keys, "1"))
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def _sweep_and_fit(model, widths, lengths, sizes, corner, temp):
    result = ngspice.run(sweep_job(model, sizes, temp, corner))
    data = sweep_data(model, sizes, result)
    return fit_model(model, widths, lengths, data, corner, temp)


def fit_points(description_path, points, workers=WORKERS):
    """Sweep and fit every model at each (corner, temp); models by point, sorted by name.

    Each model and point is one task of a process pool, so that sweep data never piles up
    and the fits run as wide as the ngspice runs.
    """
    description = descriptions.load(description_path)
    ranges = fit_ranges(description)
    plans = []
    for model in sorted(ranges):
        widths, lengths = node_grid(model, *ranges[model])
        sizes = [(w, l) for w in widths for l in lengths] + check_sizes(widths, lengths)
        plans.append((model, widths, lengths, sizes))
    tasks = [(point, plan) for point in points for plan in plans]
    context = multiprocessing.get_context("spawn")
    with _single_threaded_children(), ProcessPoolExecutor(workers, mp_context=context) as pool:
        futures = [pool.submit(_sweep_and_fit, *plan, *point) for point, plan in tasks]
        fitted = [future.result() for future in futures]
    found = {point: [] for point in points}
    for (point, _), device in zip(tasks, fitted):
        found[point].append(device)
    return found


def command_for(description_path, corner="tt", temp=25.0, out=None, every=False):
    """The command line that rewrites one fit file (or all of them)."""
    command = f"{COMMAND} {description_path}"
    if every:
        return command + " --all"
    if corner != "tt":
        command += f" --corner {corner}"
    if float(temp) != 25.0:
        command += f" --temp={float(temp):g}"
    if out is not None and Path(out).resolve() != fit_path(corner, temp).resolve():
        command += f" --out {out}"
    return command


def fit(description_path, corner="tt", temp=25.0, out=None, command=None, workers=WORKERS):
    """Fit one process corner and temperature and write its file."""
    out = out or fit_path(corner, temp)
    models = fit_points(description_path, [(corner, float(temp))], workers)[(corner, float(temp))]
    write_fit(models, out, command or command_for(description_path, corner, temp, out),
              corner, temp)
    return models


def fit_all(description_path, folder=FITS, command=None, workers=WORKERS):
    """Fit every process corner and temperature of the description, one file each."""
    description = descriptions.load(description_path)
    points = [(corner, float(temp)) for corner in description.corners.process
              for temp in description.corners.temp]
    found = fit_points(description_path, points, workers)
    command = command or command_for(description_path, every=True)
    for (corner, temp), models in found.items():
        write_fit(models, fit_path(corner, temp, folder), command, corner, temp)
    return found


def error_table(found):
    """One line per point and model; a between-node rms above the limit is flagged."""
    lines = [f"{'corner':6s} {'temp':>5s}  {'model':32s} {'nodes rms':>9s} {'max':>6s}"
             f"  {'between rms':>11s} {'p95':>6s} {'max':>6s}"]
    for (corner, temp), models in found.items():
        for device in models:
            nodes, between = device.error["nodes"], device.error["between"]
            flag = "  above limit" if between["rms"] > BETWEEN_RMS_LIMIT else ""
            lines.append(f"{corner:6s} {temp:5g}  {device.model:32s} {nodes['rms']:9.3f} "
                         f"{nodes['max']:6.3f}  {between['rms']:11.3f} {between['p95']:6.3f} "
                         f"{between['max']:6.3f}{flag}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jambit.study.devices")
    sub = parser.add_subparsers(dest="action", required=True)
    fitting = sub.add_parser("fit", help="sweep each flavour in ngspice and fit the compact model")
    fitting.add_argument("description")
    fitting.add_argument("--all", action="store_true", dest="every",
                         help="every process corner and temperature of the description")
    fitting.add_argument("--corner", default="tt", choices=descriptions.PROCESSES)
    fitting.add_argument("--temp", type=float, default=25.0, help="C")
    fitting.add_argument("--out", help="file to write (default jambit/study/fits/sky130_<corner>_<temp>C.toml)")
    args = parser.parse_args(argv)

    if args.every:
        if args.corner != "tt" or args.temp != 25.0 or args.out:
            parser.error("--all writes every point to its own file; drop --corner, --temp and --out")
        found = fit_all(args.description)
        written = [fit_path(corner, temp) for corner, temp in found]
    else:
        out = args.out or fit_path(args.corner, args.temp)
        command = command_for(args.description, args.corner, args.temp, args.out)
        models = fit(args.description, args.corner, args.temp, out, command)
        found = {(args.corner, args.temp): models}
        written = [out]

    print(error_table(found))
    for path in written:
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
