"""SKY130 device flavours, model bins and file locations."""

import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from jambit.core.errors import DescriptionError

KITS = ("sky130",)

# FLAVOUR TABLE
# SKY130 has no high-threshold nfet, so nfet_01v8 serves as the high flavour.
FLAVOURS = {
    ("nfet", "standard"): "sky130_fd_pr__nfet_01v8",
    ("nfet", "high"): "sky130_fd_pr__nfet_01v8",
    ("nfet", "low"): "sky130_fd_pr__nfet_01v8_lvt",
    ("pfet", "standard"): "sky130_fd_pr__pfet_01v8",
    ("pfet", "high"): "sky130_fd_pr__pfet_01v8_hvt",
    ("pfet", "low"): "sky130_fd_pr__pfet_01v8_lvt",
}

# The lvt pfet is only characterised for long channels.
MIN_LENGTH_UM = {"sky130_fd_pr__pfet_01v8_lvt": 0.35}


@dataclass(frozen=True)
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w_um, l_um):
        # ngspice accepts both bin edges (L = 20.2 um runs, 20.21 um does not)
        eps = 1e-9
        return (self.lmin - eps <= l_um <= self.lmax + eps
                and self.wmin - eps <= w_um <= self.wmax + eps)


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A"


def model_library():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def model_for(device_type, flavour):
    try:
        return FLAVOURS[(device_type, flavour)]
    except KeyError:
        raise DescriptionError(f"no SKY130 device for type {device_type!r} and flavour {flavour!r}")


@functools.lru_cache(maxsize=None)
def bins(model):
    """Model bins of one device, read from the kit's continuous models (um)."""
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise DescriptionError(f"kit model file {path} is missing")
    found = []
    inside = False
    card = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == model
            continue
        if words[0] == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if words[0] == ".model":
            if card:
                found.append(card)
            card = {}
            continue
        if card is not None and words[0] == "+":
            for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
                if key in ("lmin", "lmax", "wmin", "wmax"):
                    card[key] = float(value) * 1e6
    if card:
        found.append(card)
    result = tuple(Bin(c["lmin"], c["lmax"], c["wmin"], c["wmax"]) for c in found
                   if len(c) == 4)
    if not result:
        raise DescriptionError(f"kit has no model bins for {model}")
    return result


def check_size(model, w_um, l_um, where):
    """Raise DescriptionError unless W and L fall in one of the model's bins."""
    least = MIN_LENGTH_UM.get(model)
    if least is not None and l_um < least - 1e-9:
        raise DescriptionError(f"{where}: {model} needs L of at least {least} um, got {l_um}")
    if not any(b.holds(w_um, l_um) for b in bins(model)):
        raise DescriptionError(f"{where}: W={w_um} um, L={l_um} um lies in no model bin of {model}")


# POLY RESISTOR
# res_high_po comes in fixed width classes, each its own subcircuit of the kit.
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # um
RESISTOR_LEAST_LENGTH = 0.51  # um; Magic applies its 0.35 um xhrpoly width rule along a shorter body


def resistor_for(w_um):
    for width in RESISTOR_WIDTHS:
        if abs(w_um - width) < 1e-6:
            return f"sky130_fd_pr__res_high_po_{width:.2f}".replace(".", "p")
    raise DescriptionError(f"res_high_po has no width class of {w_um} um "
                           f"(classes {', '.join(f'{w:g}' for w in RESISTOR_WIDTHS)})")


def check_resistor(w_um, l_um, where):
    resistor_for(w_um)
    if l_um < RESISTOR_LEAST_LENGTH - 1e-9:
        raise DescriptionError(f"{where}: res_high_po needs L of at least "
                               f"{RESISTOR_LEAST_LENGTH} um, got {l_um}")


# MISMATCH

def global_models():
    return pdk_root() / "libs.tech" / "combined" / "continuous" / "models_global.spice"


@functools.lru_cache(maxsize=None)
def mismatch_constant(model, path=None):
    """Threshold matching constant sw_mm_vth0_<model> of the kit, in V um."""
    path = Path(path) if path is not None else global_models()
    if not path.is_file():
        raise DescriptionError(f"kit model file {path} is missing")
    pattern = re.compile(rf"^\+\s*sw_mm_vth0_{re.escape(model)}\s*=\s*(\S*)", re.MULTILINE)
    found = pattern.findall(path.read_text())
    if not found:
        raise DescriptionError(f"{path}: no matching constant sw_mm_vth0_{model}")
    if len(set(found)) > 1:
        raise DescriptionError(f"{path}: sw_mm_vth0_{model} is given more than once "
                               f"({', '.join(found)})")
    text = found[0].rstrip(";")
    try:
        value = float(text)
    except ValueError:
        raise DescriptionError(f"{path}: sw_mm_vth0_{model} = {text!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise DescriptionError(f"{path}: sw_mm_vth0_{model} = {text!r} is not a positive number")
    return value
