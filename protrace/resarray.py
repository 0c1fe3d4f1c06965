from dataclasses import dataclass
from typing import NamedTuple

import klayout.db as db

from protrace import devices, ring, tech
from protrace.draw import Canvas, snap_down, snap_up
from protrace.sizing.amp import rppd_ohm

DUMMY = "dummy"
CONNECTIONS = ("series", "parallel")


class Resistor(NamedTuple):
    name: str
    a: str
    b: str
    units: int


@dataclass(frozen=True)
class ResArrayParams:
    """rppd units of equal size in one row, every resistor in common centroid, in a ptap ring on the bulk net"""

    name: str
    w: float
    l: float
    resistors: tuple
    connection: str = "series"
    dummies: int = 1
    bulk: str = "VSS"

    def __post_init__(self):
        object.__setattr__(self, "resistors", tuple(Resistor(*item) for item in self.resistors))
        try:
            devices.check_rppd(self.w, self.l)
        except devices.DeviceError as error:
            raise ValueError(f"{self.name}: {error}") from None
        if self.connection not in CONNECTIONS:
            raise ValueError(f"{self.name}: connection {self.connection!r} is not one of {CONNECTIONS}")
        if not isinstance(self.dummies, int) or self.dummies < 0:
            raise ValueError(f"{self.name}: dummies = {self.dummies!r} must be a whole number of units, 0 or more")
        if not self.resistors:
            raise ValueError(f"{self.name}: no resistor given")

        names = [item.name for item in self.resistors]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: resistor names repeat in {names}")
        for item in self.resistors:
            if not isinstance(item.units, int) or item.units < 1:
                raise ValueError(f"{self.name}: resistor {item.name} has units = {item.units!r}; every resistor needs at least one unit")
            if len(self.resistors) > 1 and item.units % 2:
                raise ValueError(f"{self.name}: resistor {item.name} has {item.units} units, which cannot be placed in common centroid")

        # every end on a net of its own, apart from the bulk and the series nodes
        ends = [net for item in self.resistors for net in (item.a, item.b)]
        inner = {net for item in self.resistors for net in self.nodes(item)[1:-1]}
        if len(set(ends)) != len(ends) or self.bulk in ends or inner & set(ends):
            raise ValueError(f"{self.name}: resistor ends {ends} must be distinct nets, none of them {self.bulk} or a series node")

    @property
    def device(self):
        return devices.Rppd(self.w, self.l)

    @property
    def ports(self):
        return (*(net for item in self.resistors for net in (item.a, item.b)), self.bulk)

    @property
    def matched(self):
        if len(self.resistors) < 2:
            return ()
        return (tuple((item.a, item.units) for item in self.resistors),)

    def resistor(self, name):
        return next(item for item in self.resistors if item.name == name)

    def nodes(self, item):
        """the nets along a resistor: series units run from node k-1 to node k"""
        if self.connection == "parallel":
            return [item.a, item.b]
        return [item.a, *[f"{item.name}_{index}" for index in range(1, item.units)], item.b]

    def unit_ends(self, item, index):
        """(bottom head, top head) of unit index (from 1); series nodes alternate between the top and the bottom row"""
        if self.connection == "parallel":
            return item.a, item.b
        nodes = self.nodes(item)
        first, second = nodes[index - 1], nodes[index]
        return (first, second) if index % 2 else (second, first)

    def pattern(self):
        """the row without dummies: a half row interleaved by share, then its mirror image"""
        if len(self.resistors) == 1:
            return [self.resistors[0].name] * self.resistors[0].units
        slots = sorted(
            ((step + 0.5) / (item.units // 2), order, item.name)
            for order, item in enumerate(self.resistors)
            for step in range(item.units // 2)
        )
        half = [name for _, _, name in slots]
        return half + half[::-1]

    def placement(self):
        return [DUMMY] * self.dummies + self.pattern() + [DUMMY] * self.dummies

    def resistance(self, name, sheet):
        """ohms between the ends of one resistor from the kit's sheet and head resistance"""
        item = self.resistor(name)
        unit = rppd_ohm(self.l, self.w, sheet)
        return unit * item.units if self.connection == "series" else unit / item.units

    def draw(self, layout):
        return draw(self, layout)

    def spice(self):
        return spice(self)


def from_primitive(amp, name, connection="series", dummies=1):
    """the array of one res_array primitive of a block's parameter object, with the members' own sizes and nets"""
    primitive = next((item for item in amp.primitives if item.name == name), None)
    if primitive is None or primitive.form != "res_array":
        raise ValueError(f"{name}: {amp.name} has no res_array primitive of that name")
    members = [amp.device(member) for member in primitive.members]
    sizes = sorted({(member.w, member.l) for member in members})
    if len(sizes) > 1:
        raise ValueError(f"{name}: members {', '.join(primitive.members)} differ in unit size (w, l) {sizes}")
    bulks = sorted({member.bulk for member in members})
    if len(bulks) > 1:
        raise ValueError(f"{name}: members {', '.join(primitive.members)} sit on several bulk nets {bulks}")
    ((w, l),) = sizes
    return ResArrayParams(
        name=name,
        w=w,
        l=l,
        resistors=tuple(Resistor(member.name, member.a, member.b, member.units) for member in members),
        connection=connection,
        dummies=dummies,
        bulk=bulks[0],
    )


def instance_names(name, units):
    return [f"X{name}"] if units == 1 else [f"X{name}_{index}" for index in range(1, units + 1)]


def spice(params):
    lines = [f".subckt {params.name} {' '.join(params.ports)}"]
    unit = params.device
    for item in params.resistors:
        nodes = params.nodes(item)
        for index, instance in enumerate(instance_names(item.name, item.units), start=1):
            first, second = (item.a, item.b) if params.connection == "parallel" else (nodes[index - 1], nodes[index])
            lines.append(f"{instance} {first} {second} {params.bulk} {unit.kind} {unit.spice_params()}")
    for index in range(1, 2 * params.dummies + 1):
        lines.append(f"XDUM{index} {params.bulk} {params.bulk} {params.bulk} {unit.kind} {unit.spice_params()}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


class UnitShape:
    """where the kit's rppd PCell puts its body, its two heads and its blocking layers"""

    def __init__(self, canvas, cell):
        (self.body,) = canvas.shapes_um(cell, "PolyRes")
        heads = sorted(canvas.shapes_um(cell, "Metal1"), key=lambda box: box[1])
        if len(heads) != 2:
            raise devices.DeviceError(f"{cell.name}: {len(heads)} Metal1 heads, 2 expected")
        self.bottom, self.top = heads
        outline = [box for name in ("SalBlock", "EXTBlock", "pSD", "GatPoly") for box in canvas.shapes_um(cell, name)]
        self.left = min(box[0] for box in outline)
        self.right = max(box[2] for box in outline)
        (salblock,) = canvas.shapes_um(cell, "SalBlock")
        self.pitch = snap_up(salblock[2] - salblock[0] + tech.rule("Sal_b"))
        self.centre = round(round((self.body[0] + self.body[2]) / 2 / tech.GRID_UM) * tech.GRID_UM, 6)


class Dimensions:
    def __init__(self):
        self.cut = tech.rule("V1_a")
        self.pad = self.cut / 2 + tech.rule("V1_c1")
        self.wide = self.cut + 2 * tech.rule("V1_c")
        self.wire = tech.rule("Mn_a")
        self.track = tech.ROUTING_PITCH_UM
        self.pin_half = 0.25


def _via(canvas, x, y, size):
    canvas.box("Via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _lane(params, nets):
    """one track per net, nearest the heads first: the matched ends side by side in the middle
    and the other nets split around them, so that each matched end has a neighbour of its own
    kind on the far side"""
    matched = [net for declared in params.matched for net, _ in declared]
    others = [net for net in nets if net not in matched]
    half = len(others) // 2
    return others[:half] + [net for net in matched if net in nets] + others[half:]


def _pin_columns(params, pin_x, pitch):
    """a column of its own for every end: the matched ends first, then the others, alternately
    at the left and the right end of the row and one pitch further out each time, so that a
    router reaches every pin straight and twin ends mirror each other"""
    matched = [net for declared in params.matched for net, _ in declared]
    ends = [net for item in params.resistors for net in (item.a, item.b)]
    order = matched + [net for net in ends if net not in matched]
    column = {}
    for index, net in enumerate(order):
        side, step = ("left", -1) if index % 2 == 0 else ("right", 1)
        column[net] = pin_x[side] + step * pitch * (index // 2)
    return column


def draw(params, layout):
    cell = layout.create_cell(params.name)
    canvas = Canvas(layout, cell)
    unit_cell = devices.pcell(layout, params.device)
    unit = UnitShape(canvas, unit_cell)
    size = Dimensions()

    # units and the heads that each net reaches, per side
    row = params.placement()
    heads = {"bottom": {}, "top": {}}
    dummies = []
    counts = {}
    for position, key in enumerate(row):
        x = position * unit.pitch
        canvas.place(unit_cell, x, 0)
        if key == DUMMY:
            dummies.append((x, -1 if position < len(row) / 2 else 1))
            continue
        counts[key] = counts.get(key, 0) + 1
        bottom, top = params.unit_ends(params.resistor(key), counts[key])
        heads["bottom"].setdefault(bottom, []).append(x + unit.centre)
        heads["top"].setdefault(top, []).append(x + unit.centre)

    # pins at the row end nearer to the net's heads
    row_left, row_right = unit.left, (len(row) - 1) * unit.pitch + unit.right
    pin_x = {"left": snap_down(row_left - size.pin_half - 0.3), "right": snap_up(row_right + size.pin_half + 0.3)}
    column = _pin_columns(params, pin_x, size.track)
    span = (min(column.values()) - size.pin_half, max(column.values()) + size.pin_half)

    # metal2 tracks above and below the heads, never over a body; every track spans the row and
    # every head stub crosses its whole lane, so that matched ends are wired alike
    for side, nets in heads.items():
        head = unit.bottom if side == "bottom" else unit.top
        outward = -1 if side == "bottom" else 1
        nearest = snap_down(head[1]) if side == "bottom" else snap_up(head[3])
        head_middle = (head[1] + head[3]) / 2
        lane = _lane(params, list(nets))
        farthest = nearest + outward * (size.track * (len(lane) - 1) + size.pad)
        for level, net in enumerate(lane):
            y = nearest + outward * size.track * level
            canvas.box("Metal2", span[0], y - size.wire / 2, span[1], y + size.wire / 2)
            for x in nets[net]:
                canvas.box("Metal1", x - size.wide / 2, min(farthest, head_middle), x + size.wide / 2, max(farthest, head_middle))
                _via(canvas, x, y, size.cut)
            if net in params.ports:
                x = column[net]
                canvas.pin("Metal2", net, x - size.pin_half, y - size.wire / 2, x + size.pin_half, y + size.wire / 2)

    # ptap ring on the bulk net around everything drawn so far
    content = db.Region()
    for name in ("GatPoly", "PolyRes", "SalBlock", "EXTBlock", "pSD", "Metal1", "Metal2"):
        content.insert(db.Region(cell.begin_shapes_rec(canvas.index(name))))
    box = content.bbox()
    clearance = 0.45
    inner = (snap_down(box.left * tech.DBU_UM - clearance), snap_down(box.bottom * tech.DBU_UM - clearance),
             snap_up(box.right * tech.DBU_UM + clearance), snap_up(box.top * tech.DBU_UM + clearance))
    outer = ring.draw(canvas, "ptap", inner, params.bulk)
    ring_middle = ring.WIDTH_UM / 2

    # both heads of each dummy run straight out to the ring side beside it
    for x, outward in dummies:
        for head in (unit.bottom, unit.top):
            if outward < 0:
                canvas.box("Metal1", inner[0] - ring_middle, head[1], x + head[2], head[3])
            else:
                canvas.box("Metal1", x + head[0], head[1], inner[2] + ring_middle, head[3])
    x, y = snap_down((inner[0] + inner[2]) / 2), inner[1] - ring_middle
    canvas.pin("Metal1", params.bulk, x - size.pin_half, y - size.pin_half, x + size.pin_half, y + size.pin_half)

    # boundary, whose lower-left corner becomes the origin
    margin = 0.5
    boundary = (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
    canvas.box("prBoundary", *boundary)
    cell.transform(db.Trans(-tech.to_dbu(boundary[0]), -tech.to_dbu(boundary[1])))
    return cell
