"""Typed cell descriptions read from designs/*.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from jambit.core import kit
from jambit.core.errors import DescriptionError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# TOPOLOGIES
# device name -> (type, drain, gate, source, body)
TOPOLOGIES = {
    "5t": {
        "N1": ("nfet", "Q", "QB", "VSS", "VSS"),
        "P1": ("pfet", "Q", "QB", "VDD", "VDD"),
        "N2": ("nfet", "QB", "Q", "VSS", "VSS"),
        "P2": ("pfet", "QB", "Q", "VDD", "VDD"),
        "N3": ("nfet", "BL", "WL", "Q", "VSS"),
    },
}


@dataclass(frozen=True)
class DeviceSpec:
    name: str
    role: str
    type: str
    flavours: tuple  # the first is the reference's choice, the rest are open to the search
    w_range: tuple  # um
    l_range: tuple  # um
    drain: str
    gate: str
    source: str
    body: str

    @property
    def flavour(self):
        return self.flavours[0]

    @property
    def model(self):
        return kit.model_for(self.type, self.flavour)

    @property
    def models(self):
        """Distinct kit models of the allowed flavours, in order."""
        return tuple(dict.fromkeys(kit.model_for(self.type, f) for f in self.flavours))

    def l_range_of(self, flavour):
        """L range usable with one flavour: a long-channel-only model starts higher."""
        least = kit.MIN_LENGTH_UM.get(kit.model_for(self.type, flavour), 0.0)
        return max(self.l_range[0], least), self.l_range[1]


@dataclass(frozen=True)
class Corners:
    process: tuple
    vdd: tuple
    temp: tuple


@dataclass(frozen=True)
class Targets:
    vdd: float
    temp: float
    process: str
    driver_ohm: float
    grid_um: float


@dataclass(frozen=True)
class Parasitics:
    """Capacitances of the precharge path that only extraction gives, in fF."""

    bitline_ff: float  # one column's bitline, devices and wiring
    node_ff: float  # wiring of one inner ladder node of one string
    tap_ff: float  # wiring of one tap net, the met2 line up to the mux
    path_ff: float  # mux nodes and VPC along the selected path


@dataclass(frozen=True)
class Study:
    write_vdd: float
    write_ns: float
    write1_overdrive_mv: float
    write0_overdrive_mv: float
    hold_snm_mv: float
    read_margin_mv: float
    quantisation_mv: float
    tracking_mv: float
    extraction_mv: float
    mismatch_sigmas: float
    bitline_ff: float
    rows: int
    read_ns: float
    swing_mv: float


@dataclass(frozen=True)
class SectionSpace:
    """Candidates of the triode pfet section at the ladder's top (VPC source option 4)."""

    flavours: tuple
    finger_w: float  # um, one finger
    lengths: tuple  # um


@dataclass(frozen=True)
class Description:
    name: str
    kind: str
    kit: str
    corners: Corners
    targets: Targets
    devices: tuple
    source: Path
    study: Study = None  # the corner study's bounds, where the description gives them
    precharge: "Parasitics" = None  # wiring of the precharge path, from the extracted slice
    section: SectionSpace = None  # search space of the VPC source's triode section

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def _get(table, key, kind, where):
    if key not in table:
        raise DescriptionError(f"{where}.{key}: missing")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DescriptionError(f"{where}.{key}: expected {kind.__name__}, got {value!r}")
    return value


def _range(table, key, where):
    value = table.get(key)
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise DescriptionError(f"{where}.{key}: expected [least, greatest] in um, got {value!r}")
    least, greatest = float(value[0]), float(value[1])
    if least > greatest:
        raise DescriptionError(f"{where}.{key}: least {least} is above greatest {greatest}")
    return least, greatest


def _numbers(table, key, where):
    value = table.get(key)
    if (not isinstance(value, list) or not value
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise DescriptionError(f"{where}.{key}: expected a list of numbers, got {value!r}")
    return tuple(float(v) for v in value)


def _device(table, topology, index):
    where = f"device[{index}]"
    if not isinstance(table, dict):
        raise DescriptionError(f"{where}: expected a table")
    name = _get(table, "name", str, where)
    where = f"device.{name}"
    if name not in topology:
        raise DescriptionError(f"{where}.name: not a device of this cell (expected one of "
                               f"{', '.join(topology)})")
    wanted, drain, gate, source, body = topology[name]
    kind = _get(table, "type", str, where)
    if kind != wanted:
        raise DescriptionError(f"{where}.type: {name} is an {wanted}, got {kind!r}")
    flavours = table.get("flavour")
    if isinstance(flavours, str):
        flavours = [flavours]
    if (not isinstance(flavours, list) or not flavours
            or not all(isinstance(f, str) for f in flavours) or len(set(flavours)) < len(flavours)):
        raise DescriptionError(f"{where}.flavour: expected a flavour or a list of distinct "
                               f"flavours, got {table.get('flavour')!r}")
    w_range = _range(table, "w", where)
    l_range = _range(table, "l", where)
    for flavour in flavours:
        try:
            model = kit.model_for(kind, flavour)
        except DescriptionError:
            raise DescriptionError(f"{where}.flavour: unknown flavour {flavour!r} "
                                   f"(expected standard, high or low)")
        _check_ranges(model, w_range, l_range, alone=len(flavours) == 1, where=where)
    return DeviceSpec(name, _get(table, "role", str, where), kind, tuple(flavours),
                      w_range, l_range, drain, gate, source, body)


def _check_ranges(model, w_range, l_range, alone, where):
    """Both ends of each range in the model's bins. A long-channel-only model that shares the
    device with other flavours takes only the part of the L range that it allows."""
    bins = kit.bins(model)
    least = kit.MIN_LENGTH_UM.get(model, 0.0)
    if not alone:
        l_range = (max(l_range[0], least), l_range[1])
        if l_range[0] > l_range[1]:
            raise DescriptionError(f"{where}.l: no length of the range suits {model} "
                                   f"(at least {least} um)")
    for l in l_range:
        if l < least - 1e-9 or not any(b.lmin - 1e-9 <= l <= b.lmax + 1e-9 for b in bins):
            raise DescriptionError(f"{where}.l: L={l} um is outside the model bins of {model}"
                                   + (f" (at least {least} um)" if least else ""))
    for w in w_range:
        if not any(b.wmin - 1e-9 <= w <= b.wmax + 1e-9 for b in bins):
            raise DescriptionError(f"{where}.w: W={w} um is outside the model bins of {model}")
    for w in w_range:
        for l in l_range:
            try:
                kit.check_size(model, w, l, where)
            except DescriptionError as error:
                raise DescriptionError(f"{where}.w: {error}".replace(f"{where}: ", ""))


def _optional_table(data, name, kind, value_type):
    """An optional table whose keys are exactly the fields of kind, or None."""
    table = data.get(name)
    if table is None:
        return None
    if not isinstance(table, dict):
        raise DescriptionError(f"{name}: expected a table")
    known = kind.__dataclass_fields__
    for key in table:
        if key not in known:
            raise DescriptionError(f"{name}.{key}: unknown key")
    return kind(**{key: _get(table, key, value_type(key), name) for key in known})


def _section(data):
    table = data.get("section")
    if table is None:
        return None
    if not isinstance(table, dict):
        raise DescriptionError("section: expected a table")
    for key in table:
        if key not in ("flavours", "finger_w", "l"):
            raise DescriptionError(f"section.{key}: unknown key")
    flavours = table.get("flavours")
    if (not isinstance(flavours, list) or not flavours
            or any(("pfet", f) not in kit.FLAVOURS for f in flavours)):
        raise DescriptionError(f"section.flavours: expected pfet flavours from high, standard "
                               f"and low, got {flavours!r}")
    finger_w = _get(table, "finger_w", float, "section")
    lengths = _numbers(table, "l", "section")
    if finger_w <= 0 or any(length <= 0 for length in lengths):
        raise DescriptionError("section: finger_w and l must be above zero")
    return SectionSpace(tuple(flavours), finger_w, lengths)


def load(path):
    """Read and check a description; raise DescriptionError naming the field."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DescriptionError(f"{path}: no such description")
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path}: not valid TOML ({error})")

    name = _get(data, "name", str, "cell")
    kit_name = _get(data, "kit", str, "cell")
    if kit_name not in kit.KITS:
        raise DescriptionError(f"cell.kit: unknown kit {kit_name!r} (expected {', '.join(kit.KITS)})")
    kind = _get(data, "kind", str, "cell")
    if kind not in TOPOLOGIES:
        raise DescriptionError(f"cell.kind: unknown cell kind {kind!r}")
    topology = TOPOLOGIES[kind]

    table = data.get("corners")
    if not isinstance(table, dict):
        raise DescriptionError("corners: missing")
    process = table.get("process")
    if not isinstance(process, list) or not process or any(p not in PROCESSES for p in process):
        raise DescriptionError(f"corners.process: expected names from {', '.join(PROCESSES)}, "
                               f"got {process!r}")
    corners = Corners(tuple(process), _numbers(table, "vdd", "corners"),
                      _numbers(table, "temp", "corners"))

    table = data.get("targets")
    if not isinstance(table, dict):
        raise DescriptionError("targets: missing")
    targets = Targets(
        vdd=_get(table, "vdd", float, "targets"),
        temp=_get(table, "temp", float, "targets"),
        process=_get(table, "process", str, "targets"),
        driver_ohm=_get(table, "driver_ohm", float, "targets"),
        grid_um=_get(table, "grid_um", float, "targets"),
    )
    if targets.process not in corners.process:
        raise DescriptionError(f"targets.process: {targets.process!r} is not in corners.process")

    study = _optional_table(data, "study", Study, lambda key: int if key == "rows" else float)
    precharge = _optional_table(data, "precharge", Parasitics, lambda key: float)
    if precharge is not None:
        for key in Parasitics.__dataclass_fields__:
            if getattr(precharge, key) < 0:
                raise DescriptionError(f"precharge.{key}: must not be negative")

    entries = data.get("device")
    if not isinstance(entries, list):
        raise DescriptionError("device: missing")
    devices = [_device(entry, topology, index) for index, entry in enumerate(entries)]
    names = [d.name for d in devices]
    for wanted in topology:
        if wanted not in names:
            raise DescriptionError(f"device.{wanted}: missing")
    for duplicate in {n for n in names if names.count(n) > 1}:
        raise DescriptionError(f"device.{duplicate}: given twice")
    devices.sort(key=lambda d: list(topology).index(d.name))
    return Description(name, kind, kit_name, corners, targets, tuple(devices), path, study,
                       precharge, _section(data))
