import math
import string
from dataclasses import dataclass

from protrace import array, devices

FORMS = ("mirror", "row")
# most units in one row before a mirror folds into more rows
ROW_UNITS = 16


class PrimitiveError(ValueError):
    pass


def interleave(counts):
    """group keys in an even spread, each key as often as its count says"""
    marks = []
    for key, count in counts.items():
        marks += [((index + 0.5) / count, order, key) for index, order in zip(range(count), [list(counts).index(key)] * count)]
    return [key for _, _, key in sorted(marks)]


def symmetric_rows(counts, name, row_units=ROW_UNITS):
    """rows of keys with every group point-symmetric about the centre, so that all groups share
    one centroid; at most one group may have an odd count, and it takes the centre"""
    odd = [key for key, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PrimitiveError(f"{name}: groups {', '.join(odd)} have odd unit counts; one at most can take the centre")
    total = sum(counts.values())
    rows = 1
    while math.ceil(total / rows) > row_units:
        rows += 1
    if odd and rows % 2 == 0:
        rows += 1
    columns = math.ceil(total / rows)
    if odd and columns % 2 == 0:
        columns += 1
    slots = rows * columns

    # fillers keep the symmetry where the grid is larger than the units
    spare = slots - total
    if spare % 2 != (1 if slots % 2 and not odd else 0):
        columns += 1 if not odd else 2
        slots = rows * columns
        spare = slots - total
    halves = {key: count // 2 for key, count in counts.items()}
    if spare:
        halves[array.FILLER] = spare // 2
    centre = odd[0] if odd else (array.FILLER if slots % 2 else None)

    grid = [None] * slots
    order = interleave({key: count for key, count in halves.items() if count})
    for index, key in enumerate(order):
        grid[index] = grid[slots - 1 - index] = key
    if centre is not None:
        grid[slots // 2] = centre
    if any(key is None for key in grid):
        raise PrimitiveError(f"{name}: {total} units do not fill a symmetric {rows} x {columns} grid")
    return tuple(tuple(grid[row * columns:(row + 1) * columns]) for row in range(rows))


@dataclass(frozen=True)
class PrimitiveParams:
    """one primitive instance of a block: its member transistors as the block sizes them"""

    name: str
    form: str
    members: tuple
    ports: tuple
    dummies: int = 1

    def __post_init__(self):
        if self.form not in FORMS:
            raise PrimitiveError(f"{self.name}: form {self.form!r} is not one of {FORMS}")
        if not self.members:
            raise PrimitiveError(f"{self.name}: no member devices")
        for member in self.members:
            if not isinstance(member.units, int) or member.units < 1:
                raise PrimitiveError(f"{self.name}: {member.name} has {member.units!r} units; every branch needs one at least")
            try:
                devices.check_mos(member.unit.kind, member.unit.w, member.unit.l, member.unit.ng)
            except devices.DeviceError as error:
                raise PrimitiveError(f"{self.name}: {member.name}: {error}") from None
        kinds = {member.unit.kind for member in self.members}
        if len(kinds) != 1:
            raise PrimitiveError(f"{self.name}: members mix device kinds {sorted(kinds)}; one kind per primitive")
        bulks = {member.bulk for member in self.members}
        if len(bulks) != 1:
            raise PrimitiveError(f"{self.name}: members mix bulk nets {sorted(bulks)}")
        if len(self.members) > len(string.ascii_uppercase):
            raise PrimitiveError(f"{self.name}: more members than group keys")

    @property
    def kind(self):
        return self.members[0].unit.kind

    @property
    def bulk(self):
        return self.members[0].bulk

    def keys(self):
        return {member.name: string.ascii_uppercase[index] for index, member in enumerate(self.members)}

    def classes(self):
        """members by unit device, in the order they first appear"""
        found = {}
        for member in self.members:
            found.setdefault(member.unit, []).append(member)
        return list(found.values())

    def rows(self):
        keys = self.keys()
        if self.form == "row":
            return (tuple(key for member in self.members for key in keys[member.name] * member.units),)
        rows = []
        for members in self.classes():
            counts = {keys[member.name]: member.units for member in members}
            rows += symmetric_rows(counts, self.name)
        return tuple(rows)

    @property
    def matched(self):
        if self.form != "mirror":
            return ()
        sets = []
        for members in self.classes():
            if len(members) > 1:
                sets.append(tuple((f"{member.drain}/{member.source}", member.units) for member in members))
        return tuple(sets)

    def array(self):
        keys = self.keys()
        nets = {self.bulk} | {getattr(member, pin) for member in self.members for pin in ("drain", "gate", "source")}
        return array.ArrayParams(
            name=self.name,
            device=None,
            rows=self.rows(),
            groups=tuple(
                array.Group(keys[member.name], member.drain, member.gate, member.source, member.unit)
                for member in self.members
            ),
            ports=self.ports,
            internal=tuple(sorted(nets - set(self.ports))),
            dummies=self.dummies,
            ring="ntap" if self.kind == "sg13_hv_pmos" else "ptap",
            ring_net=self.bulk,
            bulk=self.bulk,
            matched=self.matched,
        )

    def draw(self, layout):
        return array.draw(self.array(), layout)

    def spice(self):
        keys = self.keys()
        return array.spice(self.array(), names={keys[member.name]: member.name for member in self.members})


def from_block(block, name):
    """the primitive instance `name` of a sized block, with its ports: the nets that reach devices
    outside it, the block's ports and the bulk"""
    primitive = next((item for item in block.primitives if item.name == name), None)
    if primitive is None:
        raise PrimitiveError(f"{block.name} has no primitive {name!r}")
    members = tuple(block.device(member) for member in primitive.members)
    inside = set(primitive.members)
    outside = set()
    for item in block.transistors:
        if item.name not in inside:
            outside |= {item.drain, item.gate, item.source, item.bulk}
    for item in block.capacitors:
        outside |= {item.plus, item.minus}
    for item in block.resistors:
        outside |= {item.a, item.b, item.bulk}
    nets = list(dict.fromkeys(net for member in members for net in (member.drain, member.gate, member.source, member.bulk)))
    ports = tuple(net for net in nets if net in outside or net in block.ports)
    return PrimitiveParams(name, primitive.form, members, ports)
