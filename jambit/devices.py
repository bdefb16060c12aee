"""Compact current model of the kit's transistors, fitted to ngspice DC sweeps."""

import argparse
import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from jambit import description as descriptions
from jambit import kit, ngspice

ROOT = Path(__file__).resolve().parents[1]
FITS = ROOT / "jambit" / "fits"
DEFAULT_FIT = FITS / "sky130_tt_25C.toml"

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
PHI = 0.8  # surface potential term of the body effect, V

# SWEEP GRID
VGS_STEP = 0.05
VDS_STEP = 0.05
BODY = (0.0, 0.4, 0.8, 1.2)  # source to body reverse bias, V

# Currents below FLOOR_A are left out of the fit; the error is quoted from STRONG_A up,
# where the cell's current balances sit.
FLOOR_A = 1e-9
STRONG_A = 1e-7
STRONG_WEIGHT = 4.0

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

def sweep_grid(low, high, edges, count):
    """Points from low to high with every bin edge inside, the widest gaps split to reach count."""
    points = {round(low, 3), round(high, 3)}
    points.update(round(e, 3) for e in edges if low < e < high)
    points = sorted(points)
    while len(points) < count:
        gaps = [math.log(b / a) for a, b in zip(points, points[1:])]
        widest = gaps.index(max(gaps))
        points.insert(widest + 1, round(math.sqrt(points[widest] * points[widest + 1]), 2))
    return points


def node_grid(model, w_range, l_range):
    bins = kit.bins(model)
    widths = sweep_grid(*w_range, {b.wmin for b in bins}, 5)
    lengths = sweep_grid(*l_range, {b.lmin for b in bins}, 6)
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
        commands.append(f"dc vg 0 {sign * 1.8:g} {sign * VGS_STEP:g} vd 0 {sign * 1.8:g} {sign * VDS_STEP:g}")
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

def levenberg_marquardt(residual, start, iterations=100):
    """Least squares with a numerical Jacobian; deterministic, no random restarts."""
    x = numpy.array(start, dtype=float)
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
        while True:
            step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12),
                                      -gradient)
            trial = x + step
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
    base = numpy.where(points["ids"] > STRONG_A, 1.0, 0.3)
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
        weight = masks[which]

        def full(x):
            trial = p.copy()
            trial[index] = x * SCALES[index]
            return trial

        def residual(x):
            modelled = current(dict(zip(NAMES, full(x))), vt, points["vgs"], points["vds"],
                               points["vsb"], w, l)
            return weight * (numpy.log(numpy.maximum(modelled, 1e-300)) - log_ids)

        p = full(levenberg_marquardt(residual, p[index] / SCALES[index]))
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
    """W and L range of each flavour the description uses, plus pfet_01v8 over the pfet ranges."""
    ranges = {}
    for spec in description.devices:
        ranges.setdefault(spec.model, []).append((spec.w_range, spec.l_range))
    pfets = [(spec.w_range, spec.l_range) for spec in description.devices if spec.type == "pfet"]
    ranges.setdefault(kit.model_for("pfet", "standard"), pfets)
    merged = {}
    for model, entries in ranges.items():
        w_low = min(e[0][0] for e in entries)
        w_high = max(e[0][1] for e in entries)
        l_low = max(min(e[1][0] for e in entries), kit.MIN_LENGTH_UM.get(model, 0.0))
        l_high = max(e[1][1] for e in entries)
        merged[model] = ((w_low, w_high), (l_low, l_high))
    return merged


# FILE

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


@functools.lru_cache(maxsize=None)
def load(path=DEFAULT_FIT):
    """Fitted models by kit model name."""
    data = tomllib.loads(Path(path).read_text())
    models = {}
    for name, table in data["model"].items():
        missing = [n for n in NAMES if n not in table["params"]]
        if missing:
            raise ValueError(f"{path}: {name} lacks {', '.join(missing)}")
        params = {n: numpy.array(table["params"][n], dtype=float) for n in NAMES}
        models[name] = DeviceModel(name, data["corner"], float(data["temp"]), tuple(table["widths"]),
                                   tuple(table["lengths"]), params, table.get("error", {}))
    return models


def fit(description_path, corner="tt", temp=25.0, out=DEFAULT_FIT, command=None):
    description = descriptions.load(description_path)
    ranges = fit_ranges(description)
    plans = []
    for model in sorted(ranges):
        widths, lengths = node_grid(model, *ranges[model])
        sizes = [(w, l) for w in widths for l in lengths] + check_sizes(widths, lengths)
        plans.append((model, widths, lengths, sizes))
    jobs = [sweep_job(model, sizes, temp, corner) for model, _, _, sizes in plans]
    results = ngspice.run_many(jobs)
    models = []
    for (model, widths, lengths, sizes), result in zip(plans, results):
        data = sweep_data(model, sizes, result)
        models.append(fit_model(model, widths, lengths, data, corner, temp))
    command = command or f"python -m jambit.devices fit {description_path}"
    write_fit(models, out, command, corner, temp)
    return models


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jambit.devices")
    sub = parser.add_subparsers(dest="action", required=True)
    fitting = sub.add_parser("fit", help="sweep each flavour in ngspice and fit the compact model")
    fitting.add_argument("description")
    fitting.add_argument("--out", default=str(DEFAULT_FIT.relative_to(ROOT)))
    args = parser.parse_args(argv)
    command = f"python -m jambit.devices fit {args.description}"
    if Path(args.out).resolve() != DEFAULT_FIT:
        command += f" --out {args.out}"
    models = fit(args.description, out=args.out, command=command)
    for device in models:
        for where, e in device.error.items():
            print(f"{device.model:32s} {where:8s} rms {e['rms']:.3f}  p95 {e['p95']:.3f}"
                  f"  max {e['max']:.3f}  ({e['points']} points)")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
