import math
from dataclasses import dataclass

import numpy

from jambit.core import kit
from jambit.core.errors import DescriptionError
from jambit.study import equations

TYPE = "pfet"


@dataclass(frozen=True)
class Section:
    """Triode pfet between VDD and the ladder's top, gate at VSS when the ladder is enabled."""

    flavour: str
    w: float  # um, one finger
    l: float
    fingers: int

    def __post_init__(self):
        kit.model_for(TYPE, self.flavour)
        least = kit.MIN_LENGTH_UM.get(self.model, 0.0)
        if not (self.w > 0 and self.l >= least and self.l > 0):
            raise DescriptionError(f"section: W {self.w} and L {self.l} um do not suit "
                                   f"{self.model}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise DescriptionError(f"section: fingers must be a whole number of at least 1, "
                                   f"got {self.fingers!r}")

    @property
    def model(self):
        return kit.model_for(TYPE, self.flavour)

    @property
    def width(self):
        return self.w * self.fingers

    def transistor(self, models):
        if self.model not in models:
            raise DescriptionError(f"section: no fitted model for {self.model}")
        return equations.Transistor(TYPE, models[self.model], self.width, self.l)

    def lines(self, top, gate, supply, prefix="XSEC"):
        """Netlist lines, one repeated instance per finger."""
        return [f"{prefix}_{k} {top} {gate} {supply} {supply} {self.model} w={self.w:g} l={self.l:g}"
                for k in range(self.fingers)]


def current(section, models, vdd, top, gate=0.0):
    """Current from VDD into the ladder's top through the section, fitted models, in A."""
    return section.transistor(models).flow(gate, vdd, top, vdd)


def on_ohm(section, models, vdd, drop, gate=0.0):
    """Resistance of the section, drop over its current, at a drop of `drop` V below VDD."""
    vdd = numpy.asarray(vdd, dtype=float)
    drop = numpy.asarray(drop, dtype=float)
    if numpy.any(drop <= 0):
        raise ValueError("the section's resistance needs a drop above zero")
    flowing = current(section, models, vdd, vdd - drop, gate)
    if not numpy.all(numpy.isfinite(flowing)) or numpy.any(flowing <= 0):
        raise ValueError(f"the section carries no current at a drop of {drop} V")
    return drop / flowing


# LADDER BELOW THE SECTION

TOP_BISECTIONS = 30  # of the ladder's top node, to 2 nV at 1.98 V


def top_level(section, models, vdd, ladder_ohm, gate=0.0):
    """The ladder's top node at DC, where the section carries the ladder's current, in V."""
    transistor = section.transistor(models)
    vdd = numpy.asarray(vdd, dtype=float)
    ladder_ohm = numpy.asarray(ladder_ohm, dtype=float)
    shape = numpy.broadcast_shapes(vdd.shape, ladder_ohm.shape)

    def surplus(top):
        return transistor.flow(gate, vdd, top, vdd) - top / ladder_ohm

    return equations.bisect(surplus, numpy.zeros(shape), vdd + numpy.zeros(shape), shape,
                            TOP_BISECTIONS)


def share(section, models, vdd, ladder_ohm, gate=0.0):
    """The section's share of the VDD-to-VSS drop over a ladder of ladder_ohm."""
    return (vdd - top_level(section, models, vdd, ladder_ohm, gate)) / vdd


def slope_ohm(section, models, vdd, top, gate=0.0, step=1e-4):
    """Small-signal resistance of the section at a top node level."""
    transistor = section.transistor(models)
    change = (transistor.flow(gate, vdd, top - step, vdd)
              - transistor.flow(gate, vdd, top + step, vdd))
    return 2 * step / change


def fingers_for(flavour, w, l, models, vdd, ladder_ohm, wanted):
    """Whole finger count whose share over the ladder comes nearest wanted; returns
    (fingers, share)."""
    if not 0 < wanted < 1:
        raise ValueError(f"a share of {wanted!r} is not between 0 and 1")
    one = Section(flavour, w, l, 1)
    drop = wanted * vdd
    needed = (vdd - drop) / ladder_ohm / float(current(one, models, vdd, vdd - drop))
    counts = sorted({max(1, math.floor(needed)), max(1, math.ceil(needed))})
    found = [(count, float(share(Section(flavour, w, l, count), models, vdd, ladder_ohm)))
             for count in counts]
    return min(found, key=lambda item: abs(item[1] - wanted))


def check_fit(section, models):
    """Raise DescriptionError when one finger lies outside the fitted model's W and L range."""
    fitted = section.transistor(models).model
    inside = (min(fitted.widths) - 1e-9 <= section.w <= max(fitted.widths) + 1e-9
              and min(fitted.lengths) - 1e-9 <= section.l <= max(fitted.lengths) + 1e-9)
    if not inside:
        raise DescriptionError(
            f"section: a finger of W {section.w} and L {section.l} um lies outside the fits of "
            f"{section.model} (W {min(fitted.widths):g} to {max(fitted.widths):g} um, "
            f"L {min(fitted.lengths):g} to {max(fitted.lengths):g} um)")
