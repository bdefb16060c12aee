import sys
from dataclasses import dataclass, field

import klayout.db as db

from jambit.views.gds import read_layers, run_files

ENCLOSURE_UM = 0.125  # nsd/psd.5a and nsd/psd.5b

# (implant, layer) -> rule of the kit's periphery rules
RULES = {
    ("nsdm", "diff"): "nsd.5a",
    ("psdm", "diff"): "psd.5a",
    ("nsdm", "tap"): "nsd.5b",
    ("psdm", "tap"): "psd.5b",
}
# a diffusion's edge on a tap, or a tap's edge on a diffusion, is a butting edge
BUTTING = {"diff": "tap", "tap": "diff"}


@dataclass(frozen=True)
class Finding:
    rule: str
    location: tuple  # (x, y) in um, the middle of the short edge
    enclosure: float  # um
    length: float  # um of the short edge


@dataclass
class Report:
    cell: str
    shapes: dict = field(default_factory=dict)  # rule -> implanted shapes checked
    findings: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.findings

    def summary(self):
        counts = ", ".join(f"{rule} {count}" for rule, count in self.shapes.items())
        found = len(self.findings)
        verdict = "passed" if self.passed else f"{found} finding{'' if found == 1 else 's'}"
        return f"{self.cell}: shapes checked {counts}, {verdict}"


def _short_edges(implant, doped, butting, limit):
    """(edge, distance) for every part of a doped shape's edge that implant encloses by less
    than limit, butting edges left out; in dbu."""
    pairs = implant.enclosing_check(doped, limit, False, db.Metrics.Euclidian, None, None, None,
                                    True, db.Region.NoOppositeFilter, db.Region.NoRectFilter,
                                    False, db.Region.IgnoreProperties,
                                    db.ZeroDistanceMode.IncludeZeroDistanceWhenOverlapping)
    short = []
    for pair in pairs.each():
        for edge in (db.Edges([pair.second]) - butting).each():
            short.append((edge, pair.distance()))
    return short


def check(path):
    """Report on the implant enclosure of every diffusion and tap of the flattened top cell."""
    name, dbu, layers = read_layers(path)
    limit = round(ENCLOSURE_UM / dbu)
    report = Report(name)
    for (implant, layer), rule in RULES.items():
        doped = layers[layer] & layers[implant]
        report.shapes[rule] = doped.count()
        butting = layers[BUTTING[layer]].edges()
        for edge, distance in _short_edges(layers[implant], doped, butting, limit):
            middle = edge.bbox().center()
            location = (round(middle.x * dbu, 3), round(middle.y * dbu, 3))
            report.findings.append(Finding(rule, location, round(distance * dbu, 3),
                                           round(edge.length() * dbu, 3)))
    return report


# COMMAND LINE

def _lines(report):
    for finding in report.findings:
        x, y = finding.location
        yield (f"{finding.rule} at ({x:.3f}, {y:.3f}) um: {finding.length:.3f} um of edge "
               f"enclosed by {finding.enclosure:.3f} um, under {ENCLOSURE_UM} um")


def main(argv=None):
    return run_files("python -m jambit.views.implants", argv, check, _lines)


if __name__ == "__main__":
    sys.exit(main())
