"""The one object that every view of a cell is written from."""

from dataclasses import dataclass, field

from jambit.core import kit


@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # input, output, inout, supply
    use: str = "signal"  # signal, power, ground


@dataclass(frozen=True)
class Device:
    name: str  # N1, P1, ...
    role: str
    type: str  # nfet or pfet
    flavour: str  # standard, high, low
    w: float  # um, one finger
    l: float  # um
    drain: str
    gate: str
    source: str
    body: str

    @property
    def model(self):
        return kit.model_for(self.type, self.flavour)

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclass(frozen=True)
class Resistor:
    name: str  # R0, R1, ...
    w: float  # um, one of the kit's width classes
    l: float  # um, drawn body length
    a: str
    b: str
    body: str

    @property
    def model(self):
        return kit.resistor_for(self.w)

    @property
    def terminals(self):
        return (self.a, self.b, self.body)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: "Cell"
    connections: dict  # port name of the child -> net of the parent


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(name)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def resistor(self, name):
        for resistor in self.resistors:
            if resistor.name == name:
                return resistor
        raise KeyError(name)

    def nets(self):
        names = [p.name for p in self.ports]
        for device in self.devices + self.resistors:
            for net in device.terminals:
                if net not in names:
                    names.append(net)
        for instance in self.instances:
            for net in instance.connections.values():
                if net not in names:
                    names.append(net)
        return names

    def check(self):
        """Every size in the kit's bins, unique names and every instance fully connected."""
        names = [d.name for d in self.devices + self.resistors + self.instances]
        repeated = sorted({n for n in names if names.count(n) > 1})
        if repeated:
            raise ValueError(f"{self.name}: names used twice: {', '.join(repeated)}")
        for device in self.devices:
            kit.check_size(device.model, device.w, device.l, f"{self.name}.{device.name}")
        for resistor in self.resistors:
            kit.check_resistor(resistor.w, resistor.l, f"{self.name}.{resistor.name}")
        for instance in self.instances:
            wanted = {p.name for p in instance.cell.ports}
            if set(instance.connections) != wanted:
                raise ValueError(f"{self.name}.{instance.name}: ports {sorted(wanted)} "
                                 f"connected as {sorted(instance.connections)}")
        return self

    def children(self):
        """Distinct child cells, deepest first."""
        order = []
        for instance in self.instances:
            for child in instance.cell.children() + [instance.cell]:
                if child.name not in [c.name for c in order]:
                    order.append(child)
        return order
