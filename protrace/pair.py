from dataclasses import dataclass

from protrace import array, devices

PATTERNS = ("abba", "cross")


@dataclass(frozen=True)
class PairParams:
    """a common-centroid differential pair: sides A (INP to DP) and B (INN to DN) on one common source"""

    name: str
    device: devices.Mos
    units: int = 4
    pattern: str = "abba"
    dummies: int = 1
    ring: str = "ptap"
    ring_net: str = "VSS"
    bulk: str = "VSS"
    inputs: tuple = ("INP", "INN")
    drains: tuple = ("DP", "DN")
    source: str = "TAIL"
    # device names of sides A and B in a block's netlist, for the instance names
    members: tuple = ()

    def __post_init__(self):
        if self.pattern not in PATTERNS:
            raise ValueError(f"{self.name}: pattern {self.pattern!r} is not one of {PATTERNS}")
        if self.units < 2 or self.units % 2:
            raise ValueError(f"{self.name}: {self.units} units per side cannot be placed in common centroid")

    def rows(self):
        line = ("ABBA" * self.units)[: self.units * (1 if self.pattern == "cross" else 2)]
        if self.pattern == "abba":
            return (line,)
        return (line, line.translate(str.maketrans("AB", "BA")))

    @property
    def ports(self):
        return tuple(dict.fromkeys([*self.inputs, *self.drains, self.source, self.ring_net, self.bulk]))

    @property
    def matched(self):
        return self.array().matched

    def draw(self, layout):
        return array.draw(self.array(), layout)

    def spice(self):
        return array.spice(self.array(), names=dict(zip("AB", self.members)))

    def array(self):
        return array.ArrayParams(
            name=self.name,
            device=self.device,
            rows=self.rows(),
            groups=(
                array.Group("A", self.drains[0], self.inputs[0], self.source),
                array.Group("B", self.drains[1], self.inputs[1], self.source),
            ),
            ports=self.ports,
            dummies=self.dummies,
            ring=self.ring,
            ring_net=self.ring_net,
            bulk=self.bulk,
            matched=(tuple((drain, self.units) for drain in self.drains),),
        )


def from_block(block, name, pattern):
    """the pair primitive `name` of a sized block: sides A and B are its two members in order"""
    primitive = next((item for item in block.primitives if item.name == name), None)
    if primitive is None or primitive.form != "pair" or len(primitive.members) != 2:
        raise ValueError(f"{block.name} has no pair primitive {name!r} of two members")
    first, second = (block.device(member) for member in primitive.members)
    if first.unit != second.unit or first.units != second.units or first.source != second.source or first.bulk != second.bulk:
        raise ValueError(f"{name}: {first.name} and {second.name} differ in size, units, source or bulk")
    pmos = first.unit.kind == "sg13_hv_pmos"
    return PairParams(
        name=name,
        device=first.unit,
        units=first.units,
        pattern=pattern,
        ring="ntap" if pmos else "ptap",
        ring_net=first.bulk,
        bulk=first.bulk,
        inputs=(first.gate, second.gate),
        drains=(first.drain, second.drain),
        source=first.source,
        members=(first.name, second.name),
    )
