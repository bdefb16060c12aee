"""Shortest simulations of the cases from the second review of the plan.

Writes runs/second_review.md. Run from the project's root: python runs/second_review.py
"""

import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jambit.cells import bit as bits  # noqa: E402
from jambit.core import description, netlist, ngspice  # noqa: E402
from jambit.study import verify  # noqa: E402

# CELLS
# The plan's starting cell, and the first cut sized on static levels alone (before the latch
# time was a target), beside the first cut that the sizing chose before the corner study.
PLAN_START = {"N1": (0.42, 0.30), "P1": (1.20, 0.50), "N2": (1.26, 0.30), "P2": (0.60, 1.20),
              "N3": (1.68, 0.30)}
STATIC_ONLY = {"N1": (0.42, 0.50), "P1": (2.00, 0.59), "N2": (1.75, 0.50), "P2": (0.66, 1.50),
               "N3": (1.90, 0.43)}
FIRST_CUT = {"N1": (0.42, 0.43), "P1": (1.71, 0.44), "N2": (0.79, 0.35), "P2": (0.99, 0.53),
             "N3": (1.80, 0.24)}
# all three cells carry the plan's flavours, with an lvt P1
FLAVOURS = {"N1": "high", "P1": "low", "N2": "high", "P2": "high", "N3": "low"}

VDD_WRITE = 1.62
WORD_LINE_NS = 3.0
DRIVER_OHM = 1000
BITLINE_FF = 30
POINTS = [(p, t) for p in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 125)]

LEAK_POINTS = [("ff", 125, 1.98), ("tt", 125, 1.80), ("ss", 125, 1.62)]
VPC = 0.62  # near the window centre of the sized cell at tt
LADDER_OHM = 13e3  # source resistance that settles 16 bitlines to 2 mV in 40 ns (second review, case 2)
FLOAT_US = 1.0


def subcircuits(spec, named):
    text = []
    for label, sizes in named.items():
        cell = bits.bit_cell(spec, sizes, FLAVOURS)
        text.append(netlist.subcircuit(cell).replace(cell.name, f"cell_{label}"))
    return "\n".join(text)


def write_job(spec, named, process, temp):
    vdd = VDD_WRITE
    lines = [subcircuits(spec, named), f"vdd vdd 0 {vdd}",
             f"vwl wl 0 pwl(0 0 1n 0 1.02n {vdd} {1 + WORD_LINE_NS}n {vdd} {1.02 + WORD_LINE_NS}n 0)"]
    probes = []
    for label in named:
        for data, level, q0 in ((0, 0, vdd), (1, vdd, 0)):
            x = f"x{label}{data}"
            lines += [f"r{label}{data} d{label}{data} b{label}{data} {DRIVER_OHM}",
                      f"v{label}{data} d{label}{data} 0 {level}",
                      f"c{label}{data} b{label}{data} 0 {BITLINE_FF}f",
                      f"{x} b{label}{data} wl vdd 0 cell_{label}",
                      f".ic v({x}.q)={q0} v({x}.qb)={vdd - q0}"]
            probes += [f"v({x}.q)", f"v({x}.qb)"]
    commands = ["tran 5p 20n uic", "wrdata writes.txt v(wl) " + " ".join(probes)]
    return ngspice.Job(f"write latch {process} {temp}", "\n".join(lines), "\n".join(commands),
                       vectors={"writes.txt": ("time", "v(wl)", *probes)}, corner=process, temp=temp)


def leak_job(spec, named, process, temp, vdd):
    lines = [subcircuits(spec, named), f"vdd vdd 0 {vdd}", "vwl wl 0 0"]
    names = []
    for label in named:
        for data in (0, 1):
            x = f"x{label}{data}"
            lines += [f"vb{label}{data} b{label}{data} 0 {VPC}", f"{x} b{label}{data} wl vdd 0 cell_{label}",
                      f".nodeset v({x}.q)={vdd * data} v({x}.qb)={vdd * (1 - data)}"]
            names.append(f"leak_{label}{data}")
    commands = ["op"] + [f"let leak_{n[5:]} = -i(vb{n[5:]})" for n in names] + ["print " + " ".join(names)]
    return ngspice.Job(f"bitline leakage {process} {temp}", "\n".join(lines), "\n".join(commands),
                       names=tuple(names), corner=process, temp=temp)


def write_rows(spec, named, results):
    rows = []
    for (process, temp), result in zip(POINTS, results):
        table = result.vectors["writes.txt"]
        time = table["time"]
        wl = table["v(wl)"]
        start = verify.crossing(time, wl, VDD_WRITE / 2, True)
        fall = verify.crossing(time, wl, VDD_WRITE / 2, False, after=start)
        for label in named:
            for data in (0, 1):
                q = table[f"v(x{label}{data}.q)"]
                qb = table[f"v(x{label}{data}.qb)"]
                target = 0.1 * VDD_WRITE if data == 0 else 0.9 * VDD_WRITE
                q90 = verify.crossing(time, q, target, data == 1) - start
                qb_at_fall = float(numpy.interp(fall, time, qb))
                held = (q[-1] > VDD_WRITE / 2) == (data == 1) and (qb[-1] > VDD_WRITE / 2) == (data == 0)
                rows.append((label, process, temp, data, 1e9 * q90, qb_at_fall, held))
    return rows


def main():
    spec = description.load(ROOT / "designs" / "sram5t.toml")
    named = {"plan": PLAN_START, "static": STATIC_ONLY, "sized": FIRST_CUT}
    jobs = [write_job(spec, named, p, t) for p, t in POINTS]
    jobs += [leak_job(spec, named, p, t, v) for p, t, v in LEAK_POINTS]
    results = ngspice.run_many(jobs)
    writes = write_rows(spec, named, results[:len(POINTS)])
    leaks = results[len(POINTS):]

    out = ["# Second review of the plan: shortest simulations", "",
           "Written by `python runs/second_review.py`. Schematic-level ngspice on the kit's models. "
           "The cells are the plan's starting cell (plan), the first cut sized on static write levels "
           "alone (static) and the first cut that `jambit.study.sizing` chose at tt, 1.80 V and 25 C before "
           "the corner study (sized):", "",
           "| cell | N1 | P1 | N2 | P2 | N3 |", "|---|---|---|---|---|---|"]
    for label, sizes in named.items():
        out.append(f"| {label} | " + " | ".join(f"{w:.2f}/{l:.2f}" for w, l in sizes.values()) + " |")
    out += ["", "## Case 1: write figure taken at Q before the cell latches", "",
            f"Each write drives BL through {DRIVER_OHM} Ohm into {BITLINE_FF} fF at {VDD_WRITE} V, with the "
            f"word line on for {WORD_LINE_NS:g} ns and then off. The table gives the time from the word "
            "line's 50 % point to Q past 90 % of its swing (the plan's write figure), QB when the word "
            "line falls, and whether the cell holds the new value 16 ns later.", "",
            "| cell | corner | temp (C) | data | Q past 90 % (ns) | QB at word line fall (V) | holds |",
            "|---|---|---|---|---|---|---|"]
    for label, process, temp, data, q90, qb, held in writes:
        q90_text = f"{q90:.2f}" if numpy.isfinite(q90) else "never"
        out.append(f"| {label} | {process} | {temp} | {data} | {q90_text} | {qb:.2f} | {'yes' if held else 'no'} |")
    out += ["", "## Cases 2 and 4: bitline leakage with the word line off", "",
            f"BL is held at {VPC} V and the current that its source supplies is given per cell, for a "
            "stored 0 and a stored 1. A positive figure flows into the cell. The tile figure is 256 cells "
            f"storing 0, its drop is that current through {LADDER_OHM / 1e3:g} kOhm, and the float "
            f"figure is the move of one {BITLINE_FF} fF bitline in {FLOAT_US:g} us under 15 cells "
            "storing 0.", "",
            "| cell | corner | temp (C) | VDD (V) | stored 0 (nA) | stored 1 (nA) | tile of zeros (nA) | VPC drop (mV) | float move (mV) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for (process, temp, vdd), result in zip(LEAK_POINTS, leaks):
        for label in named:
            zero = result.values[f"leak_{label}0"]
            one = result.values[f"leak_{label}1"]
            tile = 256 * zero
            drop = tile * LADDER_OHM * 1e3
            move = 15 * zero * FLOAT_US * 1e-6 / (BITLINE_FF * 1e-15) * 1e3
            out.append(f"| {label} | {process} | {temp} | {vdd:.2f} | {zero * 1e9:.3f} | {one * 1e9:.3f} | "
                       f"{tile * 1e9:.1f} | {drop:.2f} | {move:.0f} |")
    out.append("")
    path = ROOT / "runs" / "second_review.md"
    path.write_text("\n".join(out))
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
