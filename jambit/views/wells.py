import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from jambit.views.gds import read_layers, run_files

REACH_UM = 15.0  # latch-up tap distance
SIDES = 128  # of the polygon that stands in for the reach disc
SHORTFALL = 2  # dbu taken off the disc's radius


@dataclass(frozen=True)
class Finding:
    kind: str  # "well", "diffusion" or "ring"
    location: tuple  # (x, y) in um
    message: str


@dataclass
class Report:
    cell: str
    wells: int = 0
    n_taps: int = 0
    diffusions: int = 0
    p_taps: int = 0
    bodies: int = 0
    rings: int = 0
    findings: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.findings

    def summary(self):
        counts = [
            _count(self.wells, "n-well", "n-wells"),
            _count(self.n_taps, "n-tap", "n-taps"),
            _count(self.diffusions, "substrate diffusion", "substrate diffusions"),
            _count(self.p_taps, "p-tap", "p-taps"),
            _count(self.bodies, "resistor body", "resistor bodies"),
            _count(self.rings, "closed p-tap ring", "closed p-tap rings"),
        ]
        verdict = "passed" if self.passed else _count(len(self.findings), "finding", "findings")
        return f"{self.cell}: {', '.join(counts)}, {verdict}"


def _count(number, singular, plural):
    return f"{number} {singular if number == 1 else plural}"


# REACH

def _disc(dbu):
    """Polygon inside the disc of REACH_UM, so a point it covers is never farther than REACH_UM.

    The vertices are cut toward the centre and the radius is a little short, so grid snapping in
    the boolean operations can't cover a point just past REACH_UM. In exchange, points up to
    about 9 dbu inside REACH_UM can be reported (4.5 from the chords, 2 short, 1.4 cut, 0.7 snap).
    """
    radius = REACH_UM / dbu - SHORTFALL
    points = []
    for step in range(SIDES):
        angle = 2 * math.pi * step / SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def _beyond(area, taps, disc):
    """Parts of area farther than the disc's reach from every tap."""
    if taps.is_empty():
        return area.dup()
    return area - taps.minkowski_sum(disc).merged()


def _findings(kind, pieces, dbu, what, reason):
    """One finding per piece, placed at the centre of its bounding box."""
    found = []
    for piece in pieces.each():
        box = piece.bbox()
        centre = (round(box.center().x * dbu, 3), round(box.center().y * dbu, 3))
        size = f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um"
        found.append(Finding(kind, centre, f"{what} of {size} {reason}"))
    return found


# CHECK

def check(path):
    """Report on the tap reach and the resistor guard rings of the flattened top cell of path."""
    name, dbu, layers = read_layers(path)
    report = Report(name)
    disc = _disc(dbu)
    wells = layers["nwell"]

    # n-wells
    n_taps = layers["tap"] & wells & layers["nsdm"]
    report.wells = wells.count()
    report.n_taps = n_taps.count()
    for polygon in wells.each():
        well = db.Region(polygon)
        taps = n_taps & well
        if taps.is_empty():
            report.findings += _findings("well", well, dbu, "n-well", "has no n-tap")
        else:
            reason = f"is beyond {REACH_UM:g} um of the n-taps in its well"
            report.findings += _findings("well", _beyond(well, taps, disc), dbu, "n-well area",
                                         reason)

    # substrate diffusion
    p_taps = (layers["tap"] - wells) & layers["psdm"]
    substrate = layers["diff"] - wells
    report.p_taps = p_taps.count()
    report.diffusions = substrate.count()
    reason = f"is beyond {REACH_UM:g} um of every p-tap"
    if p_taps.is_empty():
        reason = "has no p-tap in the file"
    report.findings += _findings("diffusion", _beyond(substrate, p_taps, disc), dbu,
                                 "substrate diffusion", reason)

    # resistor guard rings
    bodies = layers["poly"] & layers["rpm"] & layers["polyres"]
    report.bodies = bodies.count()
    report.rings = sum(1 for tap in p_taps.each() if tap.holes() > 0)
    open_bodies = bodies.not_inside(p_taps.holes())
    report.findings += _findings("ring", open_bodies, dbu, "resistor body",
                                 "is not inside a closed p-tap ring")
    return report


# COMMAND LINE

def _lines(report):
    for finding in report.findings:
        x, y = finding.location
        yield f"{finding.kind} at ({x:.3f}, {y:.3f}) um: {finding.message}"


def main(argv=None):
    return run_files("python -m jambit.views.wells", argv, check, _lines)


if __name__ == "__main__":
    sys.exit(main())
