import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from jambit.cells import bit as bits
from jambit.core import kit, ngspice
from jambit.core.errors import DescriptionError
from jambit.study import devices, equations, sizing, verify

SNM_TOLERANCE_MV = 30.0
SWING_FACTOR = 1.5
LEAKAGE_FACTOR = 3.0
WRITE_FACTOR = 1.5
EDGE_MOVE_SHARE = 0.3  # a window edge's move under one device's sigma, against ngspice
LEVEL_SIGMA_SHARE = 0.25  # sigma of a write level over all five devices, against ngspice

POINTS = (("tt", 1.80, 25), ("fs", 1.62, -40))
SHORT_READ_NS = 0.5  # the study's 5 ns read runs BL to the rail on read 0, so also earlier
EDGE_STEP_V = 0.00025
EDGE_SPAN_V = 0.05
NFET = "sky130_fd_pr__nfet_01v8"


def study_cell(description):
    return sizing.read_sized(sizing.sized_path(description), description)


def point_cell(description, point):
    corner, vdd, temp = point
    sizes, flavours = study_cell(description)
    return equations.cell(description, sizes, devices.load_point(corner, temp), flavours, vdd=vdd)


# BUTTERFLY AGAINST A HAND CALCULATION
# Step inverters: QB(Q) switches at Q = a, Q(QB) switches at QB = b. On the line Q - QB = d
# each curve is met at one Q, and the lobe squares are min(a, VDD - b) for the stored 0 and
# min(VDD - a, b) for the stored 1.

def step_curves(a, b, vdd):
    def curves(d):
        q_inverter = numpy.where(d < a - vdd, d + vdd, numpy.where(d <= a, a, d))
        q_holding = numpy.where(d < -b, 0.0, numpy.where(d <= vdd - b, d + b, vdd))
        return q_inverter, q_holding

    return curves


def test_butterfly_of_ideal_inverters_at_half_supply_has_squares_of_half_the_supply():
    (zero, _), (one, _) = equations.largest_squares(step_curves(0.9, 0.9, 1.8), 1.8, ())
    assert float(zero) == pytest.approx(0.9, abs=1e-9)
    assert float(one) == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("a, b, expected", [(0.7, 1.0, (0.7, 1.0)), (1.1, 0.8, (1.0, 0.7))])
def test_butterfly_lobes_of_unequal_inverters_in_either_order(a, b, expected):
    (zero, _), (one, _) = equations.largest_squares(step_curves(a, b, 1.8), 1.8, ())
    assert (float(zero), float(one)) == pytest.approx(expected, abs=1e-9)
    assert min(float(zero), float(one)) == pytest.approx(0.7, abs=1e-9)


# FLOATING BITLINE AGAINST A HAND CALCULATION

def floating(*arguments):
    return numpy.asarray(equations.floating_level(*arguments)).item()


def test_floating_node_under_a_constant_current():
    # 15 uA into 30 fF moves a node 0.5 V in 1 ns, in either direction
    constant = lambda v: numpy.full(numpy.shape(v), 15e-6)
    assert floating(30.0, 0.6, 0.0, constant, 1.0) == pytest.approx(0.1)
    assert floating(30.0, 0.6, 1.8, constant, 1.0) == pytest.approx(1.1)
    # twice the capacitance, half the move
    assert floating(60.0, 0.6, 0.0, constant, 1.0) == pytest.approx(0.35)
    # a node that has reached the rail stays there
    assert floating(30.0, 0.6, 0.0, constant, 100.0) == pytest.approx(0.0)


def test_floating_node_halts_where_its_current_reverses():
    current = lambda v: numpy.where(v > 0.3, 15e-6, -1e-6)
    assert floating(30.0, 0.6, 0.0, current, 100.0) == pytest.approx(0.3)


# MISMATCH

def test_mismatch_sigma_of_nfet_01v8_by_hand():
    # 3.356e-3 V um / sqrt(0.42 * 0.43) = 7.897 mV, times the kit's geometry factors of
    # nfet_01v8: (0.064 / 0.43 + 0.992) (0.245 / 0.42 + 0.965) (0.056 / 0.1806 + 0.999)
    # = 1.14084 * 1.54833 * 1.30908 = 2.31235, so 18.26 mV
    assert float(equations.mismatch_sigma_vth(NFET, 0.42, 0.43)) == pytest.approx(18.26e-3, rel=1e-3)


def test_mismatch_sigma_of_a_flavour_without_geometry_factors_by_hand():
    # 1.089e-2 V um / sqrt(1.71 * 0.44) = 12.55 mV
    sigma = equations.mismatch_sigma_vth("sky130_fd_pr__pfet_01v8_lvt", 1.71, 0.44)
    assert float(sigma) == pytest.approx(12.55e-3, rel=1e-3)


def test_mismatch_constants_are_read_from_the_kit():
    assert kit.mismatch_constant(NFET) == pytest.approx(3.356e-3)
    assert kit.mismatch_constant("sky130_fd_pr__pfet_01v8_hvt") == pytest.approx(5.5e-3)


@pytest.mark.parametrize("text", [
    f"+ sw_mm_vth0_{NFET}_lvt = 5.456e-03 ;  Nmos LowVt VT",  # only the lvt flavour
    f"+ sw_mm_vth0_{NFET} = 3.3x6e-03 ;  Nmos VT",
    f"+ sw_mm_vth0_{NFET} = {{3.356e-03*2}}",
    f"+ sw_mm_vth0_{NFET} = nan",
    f"+ sw_mm_vth0_{NFET} = 0",
    f"+ sw_mm_vth0_{NFET} = 3.356e-03\n+ sw_mm_vth0_{NFET} = 4.0e-03",
])
def test_missing_or_garbled_mismatch_constant_raises(tmp_path, text):
    path = tmp_path / "models_global.spice"
    path.write_text(".param\n" + text + "\n")
    with pytest.raises(DescriptionError, match=f"sw_mm_vth0_{NFET}"):
        kit.mismatch_constant(NFET, path)


def test_missing_kit_file_raises(tmp_path):
    with pytest.raises(DescriptionError, match="missing"):
        kit.mismatch_constant(NFET, tmp_path / "models_global.spice")


# CELL AND SHIFT

def test_cell_takes_flavours_supply_and_driver(cell_description):
    sizes, _ = study_cell(cell_description)
    c = equations.cell(cell_description, sizes, flavours={"P1": "high", "N3": "high"}, vdd=1.62,
                       driver_ohm=500)
    assert c.p1.model.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert c.n3.model.model == NFET
    assert c.n1.model.model == kit.model_for("nfet", cell_description.device("N1").flavour)
    assert (c.vdd, c.driver_ohm) == (1.62, 500.0)
    with pytest.raises(ValueError, match="N1"):
        equations.cell(cell_description, sizes, flavours={"N1": "standard"})


def test_shift_weakens_either_type_as_a_gate_offset(cell_description):
    c = point_cell(cell_description, POINTS[0])
    for t in (c.n2, c.p2):
        weaker = dataclasses.replace(t, shift=0.05)
        assert weaker.magnitude(1.0, 1.0, 0.0) < t.magnitude(1.0, 1.0, 0.0)
        assert float(weaker.magnitude(1.0, 1.0, 0.0)) == pytest.approx(float(t.magnitude(0.95, 1.0, 0.0)))


def test_batch_matches_single_candidates(cell_description):
    sizes, flavours = study_cell(cell_description)
    second = {name: (round(w + 0.1, 2), l) for name, (w, l) in sizes.items()}
    batch = {name: (numpy.array([[sizes[name][0]], [second[name][0]]]),
                    numpy.array([[sizes[name][1]], [second[name][1]]])) for name in sizes}
    level = numpy.array([[0.62], [0.66]])
    sigmas = {"n1": 0.018, "p1": 0.012, "n2": 0.011, "p2": 0.008, "n3": 0.009}

    def found(c, bl):
        swing0, swing1 = equations.read_swing(c, bl, 16, 30.0, 0.5)
        spread = equations.edge_sigmas(c, sigmas, bl=bl)
        return {"snm": equations.hold_snm(c, bl), "swing0": swing0, "swing1": swing1,
                "leakage": 1e9 * equations.hold_leakage(c, bl),
                "write1": equations.write1_90_ns(c, 30.0),
                "write0": equations.write0_90_ns(c, 30.0),
                **{f"sigma {key}": value for key, value in spread.items()}}

    together = found(equations.cell(cell_description, batch, flavours=flavours), level)
    for row, one in enumerate((sizes, second)):
        alone = found(equations.cell(cell_description, one, flavours=flavours), float(level[row, 0]))
        for name, value in alone.items():
            assert together[name][row, 0] == pytest.approx(float(value), rel=1e-6, abs=1e-9), name


# WRITE AND SIGMA EDGE CASES

def test_write_that_cannot_complete_is_inf(cell_description):
    c = point_cell(cell_description, POINTS[0])
    blocked = equations.shifted(c, {"n3": 1.0})
    assert float(equations.write1_90_ns(blocked, 30.0)) == math.inf
    assert float(equations.write0_90_ns(blocked, 30.0)) == math.inf


def test_edge_sigmas_vanish_without_mismatch(cell_description):
    c = point_cell(cell_description, POINTS[0])
    spread = equations.edge_sigmas(c, dict.fromkeys(("N1", "P1", "N2", "P2", "N3"), 0.0), bl=0.62)
    assert set(spread) == {"v_lo", "v_hi", "write1_overdrive", "write0_margin", "hold_snm"}
    assert all(float(value) == 0.0 for value in spread.values())


def test_edge_sigma_of_an_open_edge_is_inf(cell_description):
    # an access device 0.6 V weaker cannot flip a stored 0 even with BL at VDD
    c = equations.shifted(point_cell(cell_description, POINTS[0]), {"n3": 0.6})
    assert float(equations.read_window(c)[1]) == math.inf
    assert float(equations.edge_sigmas(c, dict.fromkeys(equations.DEVICES, 0.01))["v_hi"]) == math.inf


def test_edge_sigmas_need_every_device(cell_description):
    c = point_cell(cell_description, POINTS[0])
    with pytest.raises(KeyError, match="n3"):
        equations.edge_sigmas(c, dict.fromkeys(("n1", "p1", "n2", "p2"), 0.01))


def test_edge_moves_match_a_full_recompute_of_the_window(cell_description):
    c = point_cell(cell_description, POINTS[0])
    sizes, flavours = study_cell(cell_description)
    v_lo, v_hi, _, _ = equations.read_window(c)
    for spec in cell_description.devices:
        name = spec.name.lower()
        sigma = float(equations.mismatch_sigma_vth(kit.model_for(spec.type, flavours[spec.name]),
                                                   *sizes[spec.name]))
        alone = equations.edge_sigmas(c, {n: sigma if n == name else 0.0 for n in equations.DEVICES})
        moved = equations.read_window(equations.shifted(c, {name: sigma}))
        assert float(alone["v_lo"]) == pytest.approx(abs(float(moved[0] - v_lo)), abs=0.5e-3)
        assert float(alone["v_hi"]) == pytest.approx(abs(float(moved[1] - v_hi)), abs=0.5e-3)


# NGSPICE
# The equations' figures beside verify.simulate at each point, with VPC on both sides at the
# equations' window centre. A threshold shift is a DC source in series with the gate, which moves V_GS exactly
# as Transistor.shift does; the kit's subcircuits do not expose delvto.

def shifted_subcircuit(cell, name, device=None, shift=0.0):
    lines = [f".subckt {name} BL WL VDD VSS"]
    for d in cell.devices:
        gate = d.gate
        if d.name == device:
            gate = f"shifted_{d.gate}"
            lines.append(f"vshift {gate} {d.gate} {-shift if d.type == 'nfet' else shift:.6g}")
        lines.append(f"X{d.name} {d.drain} {gate} {d.source} {d.body} {d.model} "
                     f"w={d.w:.4g} l={d.l:.4g}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def edge_job(cell, point, device, shift, v_lo, v_hi):
    """V_hi and V_lo of the nominal cell and of one with a shifted device, each from its own
    sweep around the equations' edge. Cells share no sweep, because a flip of one drags
    every other bistable cell of the solution along; the cells not swept sit at the rail
    where their stored value is the only state."""
    corner, vdd, temp = point
    lines = [shifted_subcircuit(cell, "nominal"), shifted_subcircuit(cell, "moved", device, shift),
             f"vdd vdd 0 {vdd:g}"]
    nodesets, commands, vectors = [], [], {}
    for label, stored, low, high, step in (
            ("hi", 0, v_hi - EDGE_SPAN_V, v_hi + EDGE_SPAN_V, EDGE_STEP_V),
            ("lo", 1, v_lo + EDGE_SPAN_V, v_lo - EDGE_SPAN_V, -EDGE_STEP_V)):
        for variant in ("nominal", "moved"):
            x = f"{label}{variant}"
            lines += [f"v{x} b{x} 0 {vdd * stored:g}", f"x{x} b{x} vdd vdd 0 {variant}"]
            nodesets.append(f"v(x{x}.Q)={vdd * stored:g} v(x{x}.QB)={vdd * (1 - stored):g}")
            commands += [f"dc v{x} {low:.6g} {high:.6g} {step:g}", f"wrdata {x}.txt v(x{x}.qb)"]
            vectors[f"{x}.txt"] = ("v-sweep", f"v(x{x}.qb)")
    lines.append(".nodeset " + " ".join(nodesets))
    return ngspice.Job("edge moves", "\n".join(lines), "\n".join(commands), vectors=vectors,
                       corner=corner, temp=temp)


def edge_moves(result, vdd):
    moves = {}
    for label, stored in (("hi", 0), ("lo", 1)):
        edges = []
        for variant in ("nominal", "moved"):
            table = result.vectors[f"{label}{variant}.txt"]
            qb = table[f"v(x{label}{variant}.qb)"]
            lost = numpy.flatnonzero(qb < vdd / 2 if stored == 0 else qb > vdd / 2)
            if not lost.size or lost[0] == 0:
                raise ngspice.SimulationError(f"{label} edge of {variant} lies outside the sweep")
            edges.append(float(table["v-sweep"][lost[0]]))
        moves[f"v_{label}"] = edges[1] - edges[0]
    return moves


def level_job(cell, point, driver_ohm, shifts):
    """N2-P2 trip point and both static write levels, nominal and with each device shifted."""
    corner, vdd, temp = point
    n2, p2 = cell.device("N2"), cell.device("P2")
    variants = [(None, 0.0), *shifts.items()]
    lines = [f"vdd vdd 0 {vdd:g}"]
    names = []
    for k, (device, shift) in enumerate(variants):
        lines += [shifted_subcircuit(cell, f"cell{k}", device, shift),
                  f"rw1{k} vdd bw1{k} {driver_ohm:g}", f"xw1{k} bw1{k} vdd vdd 0 cell{k}",
                  f"vq1{k} xw1{k}.QB 0 {vdd:g}",
                  f"rw0{k} bw0{k} 0 {driver_ohm:g}", f"xw0{k} bw0{k} vdd vdd 0 cell{k}",
                  f"vq0{k} xw0{k}.QB 0 0"]
        gates = {"N2": f"t{k}", "P2": f"t{k}"}
        if device in gates:
            gates[device] = f"s{k}"
            lines.append(f"vs{k} s{k} t{k} {-shift if device == 'N2' else shift:.6g}")
        lines += [f"xtn{k} t{k} {gates['N2']} 0 0 {n2.model} w={n2.w:.4g} l={n2.l:.4g}",
                  f"xtp{k} t{k} {gates['P2']} vdd vdd {p2.model} w={p2.w:.4g} l={p2.l:.4g}"]
        names += [f"trip{k}", f"wone{k}", f"wzero{k}"]
    lines.append(".nodeset " + " ".join(f"v(xw1{k}.Q)=0 v(xw0{k}.Q)={vdd:g}"
                                        for k in range(len(variants))))
    commands = ["op"]
    for k in range(len(variants)):
        commands += [f"let trip{k} = v(t{k})", f"let wone{k} = v(xw1{k}.q)",
                     f"let wzero{k} = v(xw0{k}.q)"]
    commands.append("print " + " ".join(names))
    return ngspice.Job("level moves", "\n".join(lines), "\n".join(commands), names=tuple(names),
                       corner=corner, temp=temp), len(variants)


def level_sigmas(result, count):
    v = result.values
    figures = [{"write1_overdrive": v[f"wone{k}"] - v[f"trip{k}"],
                "write0_margin": v[f"trip{k}"] - v[f"wzero{k}"]} for k in range(count)]
    return {key: math.sqrt(sum((f[key] - figures[0][key]) ** 2 for f in figures[1:]))
            for key in figures[0]}


def device_sigmas(description, sizes, flavours):
    return {spec.name: float(equations.mismatch_sigma_vth(
        kit.model_for(spec.type, flavours[spec.name]), *sizes[spec.name])) for spec in description.devices}


@pytest.fixture(scope="module")
def simulated(cell_description):
    """ngspice figures at every point with VPC at the equations' window centre, a shorter
    read, and the threshold moves at the first point; one deck per task, three at a time."""
    description = cell_description
    sizes, flavours = study_cell(description)
    cell = bits.bit_cell(description, sizes, flavours)
    sigmas = device_sigmas(description, sizes, flavours)
    short = dataclasses.replace(description, study=dataclasses.replace(description.study,
                                                                       read_ns=SHORT_READ_NS))
    tasks = {}
    for point in POINTS:
        v_lo, v_hi, centre, _ = (float(x) for x in equations.read_window(point_cell(description, point)))
        tasks[point, "vpc"] = (lambda value=centre: value,)
        tasks[point, "write"] = (verify.simulate, description, sizes, flavours, *point, None, None,
                                 ("write",))
        tasks[point, "hold"] = (verify.simulate, description, sizes, flavours, *point, centre, None,
                                ("hold", "leakage"))
        tasks[point, "swing"] = (verify.simulate, description, sizes, flavours, *point, centre,
                                 None, ("swing",))
        if point == POINTS[0]:
            tasks[point, "short"] = (verify.simulate, short, sizes, flavours, *point, centre, None,
                                     ("swing",))
            tasks[point, "edges"] = (ngspice.run, edge_job(cell, point, "N2", sigmas["N2"], v_lo,
                                                           v_hi))
            job, count = level_job(cell, point, description.targets.driver_ohm, sigmas)
            tasks[point, "levels"] = (ngspice.run, job)
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {key: pool.submit(*task) for key, task in tasks.items()}
        found = {key: future.result() for key, future in futures.items()}

    first = POINTS[0]
    figures = {point: {**found[point, "write"], **found[point, "hold"], **found[point, "swing"],
                       "vpc": found[point, "vpc"]} for point in POINTS}
    figures["short"] = found[first, "short"]
    figures["edges"] = edge_moves(found[first, "edges"], first[1])
    figures["levels"] = level_sigmas(found[first, "levels"], count)
    figures["sigmas"] = sigmas
    return figures


@pytest.mark.parametrize("point", POINTS)
def test_hold_snm_within_30_mv_of_ngspice(cell_description, simulated, point):
    simulated = simulated[point]
    c = point_cell(cell_description, point)
    estimate = 1e3 * float(equations.hold_snm(c, simulated["vpc"]))
    assert abs(estimate - simulated["hold_snm_mv"]) <= SNM_TOLERANCE_MV


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("data", [0, 1])
def test_swing_within_a_factor_1_5_of_ngspice(cell_description, simulated, point, data):
    simulated = simulated[point]
    study = cell_description.study
    c = point_cell(cell_description, point)
    swings = equations.read_swing(c, simulated["vpc"], study.rows, study.bitline_ff, study.read_ns)
    ratio = 1e3 * float(swings[data]) / simulated[f"swing{data}_mv"]
    assert 1 / SWING_FACTOR <= ratio <= SWING_FACTOR


@pytest.mark.parametrize("data", [0, 1])
def test_short_read_swing_within_a_factor_1_5_of_ngspice(cell_description, simulated, data):
    study = cell_description.study
    c = point_cell(cell_description, POINTS[0])
    swings = equations.read_swing(c, simulated[POINTS[0]]["vpc"], study.rows, study.bitline_ff,
                                  SHORT_READ_NS)
    ratio = 1e3 * float(swings[data]) / simulated["short"][f"swing{data}_mv"]
    assert 1 / SWING_FACTOR <= ratio <= SWING_FACTOR


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("data", [0, 1])
def test_read_current_within_a_factor_1_5_of_ngspice(cell_description, simulated, point, data):
    simulated = simulated[point]
    c = point_cell(cell_description, point)
    estimate = 1e6 * float(equations.read_current(c, simulated["vpc"])[data])
    ratio = estimate / simulated[f"read{data}_ua"]
    assert 1 / SWING_FACTOR <= ratio <= SWING_FACTOR


@pytest.mark.parametrize("point", POINTS)
def test_leakage_within_a_factor_3_of_ngspice(cell_description, simulated, point):
    simulated = simulated[point]
    c = point_cell(cell_description, point)
    estimate = 1e9 * float(equations.hold_leakage(c, simulated["vpc"]))
    ratio = estimate / simulated["leakage_na"]
    assert 1 / LEAKAGE_FACTOR <= ratio <= LEAKAGE_FACTOR


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("data", [0, 1])
def test_write_to_90_percent_within_a_factor_1_5_of_ngspice(cell_description, simulated, point,
                                                            data):
    simulated = simulated[point][f"write{data}_ns"]
    c = point_cell(cell_description, point)
    estimate = float(equations.write_90_ns(c, data, cell_description.study.bitline_ff))
    if math.isinf(simulated):
        # ngspice loses the write when the word line falls; the equations hold it on
        assert estimate > verify.WRITE_PULSE_NS
    else:
        assert 1 / WRITE_FACTOR <= estimate / simulated <= WRITE_FACTOR


@pytest.mark.parametrize("edge", ["v_lo", "v_hi"])
def test_window_edge_move_under_n2_mismatch_against_ngspice(cell_description, simulated, edge):
    c = point_cell(cell_description, POINTS[0])
    sigma = simulated["sigmas"]["N2"]
    alone = equations.edge_sigmas(c, {n: sigma if n == "n2" else 0.0 for n in equations.DEVICES})
    moved = abs(simulated["edges"][edge])
    assert float(alone[edge]) == pytest.approx(moved, rel=EDGE_MOVE_SHARE)


@pytest.mark.parametrize("figure", ["write1_overdrive", "write0_margin"])
def test_write_level_sigma_against_ngspice(cell_description, simulated, figure):
    c = point_cell(cell_description, POINTS[0])
    spread = equations.edge_sigmas(c, simulated["sigmas"])
    assert float(spread[figure]) == pytest.approx(simulated["levels"][figure], rel=LEVEL_SIGMA_SHARE)
