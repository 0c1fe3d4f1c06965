from dataclasses import dataclass, field

from protrace.devices import Mos

PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
FORMS = ("pair", "mirror", "row", "cap_array", "res_array")


@dataclass(frozen=True)
class Transistor:
    name: str
    unit: Mos
    units: int
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Capacitor:
    """cap_cmim units in parallel, plus on the top plate"""

    name: str
    w: float
    l: float
    units: int
    plus: str
    minus: str


@dataclass(frozen=True)
class Resistor:
    """rppd units in series, bodies on bulk"""

    name: str
    w: float
    l: float
    units: int
    a: str
    b: str
    bulk: str = "VSS"


@dataclass(frozen=True)
class Primitive:
    name: str
    form: str
    members: tuple

    def __post_init__(self):
        if self.form not in FORMS:
            raise ValueError(f"primitive {self.name}: form {self.form!r} is not one of {FORMS}")


@dataclass(frozen=True)
class AmpParams:
    name: str
    transistors: tuple
    capacitors: tuple
    resistors: tuple
    primitives: tuple
    ports: tuple = PORTS
    notes: dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        names = [item.name for item in (*self.transistors, *self.capacitors, *self.resistors)]
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise ValueError(f"{self.name}: devices named twice: {', '.join(doubled)}")
        for item in (*self.transistors, *self.capacitors, *self.resistors):
            if not isinstance(item.units, int) or item.units < 1:
                raise ValueError(f"{self.name}: {item.name} has {item.units!r} units")

    def device(self, name):
        for item in (*self.transistors, *self.capacitors, *self.resistors):
            if item.name == name:
                return item
        raise KeyError(f"{self.name}: no device {name!r}")

    def owners(self):
        """primitive instances that hold each device"""
        owners = {item.name: [] for item in (*self.transistors, *self.capacitors, *self.resistors)}
        for primitive in self.primitives:
            for member in primitive.members:
                owners.setdefault(member, []).append(primitive.name)
        return owners

    def check_primitives(self):
        """every device in exactly one primitive instance, and no member that is not a device"""
        faults = []
        for name, owners in sorted(self.owners().items()):
            known = any(item.name == name for item in (*self.transistors, *self.capacitors, *self.resistors))
            if not known:
                faults.append(f"{name} in {', '.join(owners)} is not a device")
            elif len(owners) != 1:
                faults.append(f"{name} is in {len(owners)} primitives ({', '.join(owners) or 'none'})")
        if faults:
            raise ValueError(f"{self.name}: " + "; ".join(faults))


def _instances(name, units):
    return [f"X{name}"] if units == 1 else [f"X{name}_{index}" for index in range(1, units + 1)]


def spice(params):
    params.check_primitives()
    lines = [f".subckt {params.name} {' '.join(params.ports)}"]
    for item in params.transistors:
        for instance in _instances(item.name, item.units):
            lines.append(
                f"{instance} {item.drain} {item.gate} {item.source} {item.bulk} "
                f"{item.unit.kind} {item.unit.spice_params()}"
            )
    for item in params.capacitors:
        for instance in _instances(item.name, item.units):
            lines.append(f"{instance} {item.plus} {item.minus} cap_cmim w={item.w:g}u l={item.l:g}u")

    # series string, unit k runs from node k-1 to node k
    for item in params.resistors:
        nodes = [item.a, *[f"{item.name}_{index}" for index in range(1, item.units)], item.b]
        for index, instance in enumerate(_instances(item.name, item.units)):
            lines.append(
                f"{instance} {nodes[index]} {nodes[index + 1]} {item.bulk} rppd w={item.w:g}u l={item.l:g}u b=0"
            )
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"

