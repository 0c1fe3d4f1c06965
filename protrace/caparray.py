import math
from dataclasses import dataclass
from typing import NamedTuple

from protrace import devices, ring, tech
from protrace.draw import Canvas, snap_down, snap_up

DUMMY = "dummy"
CORNER = "tt"


class Member(NamedTuple):
    """one matched capacitor: units of the array in parallel, plus on the top plate"""

    name: str
    plus: str
    minus: str
    units: int


@dataclass(frozen=True)
class CapArrayParams:
    """two cap_cmim capacitors on one shared bottom plate, each filling whole columns of `rows`
    units, in a ptap ring on ring_net; in common centroid with a ring of dummy units `dummies`
    wide, or side by side as mirror images where their ratio sets nothing"""

    name: str
    w: float
    l: float
    capacitors: tuple
    # None takes the squarest row count that the placement allows
    rows: int = None
    dummies: int = 1
    ring_net: str = "VSS"
    # capacitor name of each column, left to right; empty for the common-centroid order
    columns: tuple = ()
    common_centroid: bool = True

    def __post_init__(self):
        object.__setattr__(self, "capacitors", tuple(Member(*item) for item in self.capacitors))
        try:
            devices.Cmim(self.w, self.l)
        except devices.DeviceError as error:
            raise devices.DeviceError(f"{self.name}: unit {error}") from None

        if len(self.capacitors) != 2:
            raise ValueError(f"{self.name}: capacitors holds {len(self.capacitors)} entries; a cap array matches two")
        names = [item.name for item in self.capacitors]
        if len(set(names)) != 2:
            raise ValueError(f"{self.name}: capacitor {names[0]} is named twice")
        for item in self.capacitors:
            if not isinstance(item.units, int) or isinstance(item.units, bool) or item.units < 1:
                raise ValueError(f"{self.name}: capacitor {item.name} has units = {item.units!r}; every capacitor needs at least one unit")
            if item.plus == item.minus:
                raise ValueError(f"{self.name}: capacitor {item.name} has both plates on {item.plus}")
            if self.ring_net in (item.plus, item.minus):
                raise ValueError(f"{self.name}: capacitor {item.name} lies on the ring net {self.ring_net}")
        first, second = self.capacitors
        if first.minus != second.minus:
            raise ValueError(
                f"{self.name}: the bottom plate is one Metal5 plate, so minus must be one net "
                f"({first.name} has {first.minus}, {second.name} has {second.minus})"
            )
        if first.plus == second.plus:
            raise ValueError(f"{self.name}: {first.name} and {second.name} have the same plus net {first.plus}")
        if self.dummies not in (0, 1):
            raise ValueError(f"{self.name}: dummies = {self.dummies!r}; the dummy ring is one unit wide (1) or left out (0)")
        if not isinstance(self.common_centroid, bool):
            raise ValueError(f"{self.name}: common_centroid = {self.common_centroid!r} must be True or False")
        if not self.common_centroid:
            self.check_side_by_side()

        if self.rows is None:
            object.__setattr__(self, "rows", self.squarest_rows())
        if not isinstance(self.rows, int) or isinstance(self.rows, bool) or self.rows < 1:
            raise ValueError(f"{self.name}: rows = {self.rows!r} must be a positive integer")
        if self.columns:
            for item in self.capacitors:
                placed = self.columns.count(item.name)
                if placed * self.rows != item.units:
                    raise ValueError(f"{self.name}: columns place {placed * self.rows} units of {item.name}, units = {item.units}")
            unknown = set(self.columns) - set(names)
            if unknown:
                raise ValueError(f"{self.name}: columns name unknown capacitors {sorted(unknown)}")
        else:
            problem = self.unplaceable(self.rows)
            if problem:
                form = "in common centroid" if self.common_centroid else "side by side"
                raise ValueError(f"{self.name}: {problem}, which cannot be placed {form}")

    def check_side_by_side(self):
        """the side-by-side form mirrors one capacitor onto the other, so both need the same units;
        dummies there would guard a ratio that nothing depends on"""
        first, second = self.capacitors
        if first.units != second.units:
            raise ValueError(
                f"{self.name}: side by side, {first.name} (units = {first.units}) and {second.name} "
                f"(units = {second.units}) must have equal units, so that one is the mirror image of the other"
            )
        if self.dummies:
            raise ValueError(f"{self.name}: dummies = {self.dummies} needs common_centroid = True; side by side the array has no dummies")
        if self.columns:
            raise ValueError(f"{self.name}: columns need common_centroid = True; side by side each capacitor takes one half")

    def unplaceable(self, rows):
        """why whole columns of `rows` units cannot hold both capacitors in a palindrome (or side
        by side, in two halves), or None"""
        for item in self.capacitors:
            if item.units % rows:
                return f"capacitor {item.name} has units = {item.units}, no whole number of columns of rows = {rows}"
        if not self.common_centroid:
            return None
        odd = [item for item in self.capacitors if item.units // rows % 2]
        if len(odd) > 1:
            counts = " and ".join(f"{item.name} units = {item.units}" for item in odd)
            return f"{counts} fill an odd number of columns each in rows = {rows}"
        return None

    def squarest_rows(self):
        units = [item.units for item in self.capacitors]
        fitting = [rows for rows in range(1, max(units) + 1) if self.unplaceable(rows) is None]
        if not fitting:
            counts = " and ".join(f"{item.name} units = {item.units}" for item in self.capacitors)
            raise ValueError(f"{self.name}: {counts} cannot be placed in common centroid in any number of rows")

        def aspect(rows):
            return abs(math.log(sum(units) // rows * self.w / (rows * self.l)))

        return min(fitting, key=lambda rows: (aspect(rows), rows))

    @property
    def unit(self):
        return devices.Cmim(self.w, self.l)

    @property
    def minus(self):
        return self.capacitors[0].minus

    @property
    def ports(self):
        return (*(item.plus for item in self.capacitors), self.minus, self.ring_net)

    @property
    def matched(self):
        """the centroid set; side by side the two centroids lie one half apart, so none is declared"""
        if not self.common_centroid:
            return ()
        return (tuple((item.plus, item.units) for item in self.capacitors),)

    @property
    def twins(self):
        """plus nets whose wiring must be alike, in either form"""
        return (tuple(item.plus for item in self.capacitors),)

    def member(self, name):
        return next(item for item in self.capacitors if item.name == name)

    def order(self):
        """capacitor of each column: a palindrome, so that both centroids fall on the middle"""
        if self.columns:
            return tuple(self.columns)
        counts = {item.name: item.units // self.rows for item in self.capacitors}
        if not self.common_centroid:
            return tuple(name for name, count in counts.items() for _ in range(count))
        odd = [name for name, count in counts.items() if count % 2]
        left = {name: count // 2 for name, count in counts.items()}
        half = []
        while any(left.values()):
            for name in counts:
                if left[name]:
                    half.append(name)
                    left[name] -= 1
        return (*half, *odd, *reversed(half))

    def placement(self):
        """(column, row) -> capacitor name or DUMMY; the matched units fill columns 0.. and rows 0..,
        the dummy ring sits at column -1 and len(columns), row -1 and rows"""
        columns = self.order()
        sites = {(column, row): name for column, name in enumerate(columns) for row in range(self.rows)}
        if self.dummies:
            for column in range(-1, len(columns) + 1):
                for row in range(-1, self.rows + 1):
                    sites.setdefault((column, row), DUMMY)
        return sites

    def capacitance(self, corner=CORNER):
        """farads of each capacitor: units times unit area times the kit's cmim area capacitance"""
        return capacitance(self, corner)

    def draw(self, layout):
        if self.common_centroid:
            return draw(self, layout)
        return draw_side_by_side(self, layout)

    def spice(self):
        return spice(self)


def capacitance(params, corner=CORNER):
    from protrace.sizing.amp import kit_passives

    _, area = kit_passives(corner)
    return {item.name: item.units * params.unit.area * area for item in params.capacitors}


def instance_names(name, units):
    return [f"X{name}"] if units == 1 else [f"X{name}_{index}" for index in range(1, units + 1)]


def spice(params):
    unit = params.unit
    lines = [f".subckt {params.name} {' '.join(params.ports)}"]
    for item in params.capacitors:
        for instance in instance_names(item.name, item.units):
            lines.append(f"{instance} {item.plus} {item.minus} {unit.kind} {unit.spice_params()}")
    dummies = sum(key == DUMMY for key in params.placement().values())
    for index in range(1, dummies + 1):
        lines.append(f"XDUM{index} {params.ring_net} {params.ring_net} {unit.kind} {unit.spice_params()}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


class UnitShape:
    """the MIM body, the TopMetal1 plate and the Metal5 plate of the kit's cmim, relative to its origin"""

    def __init__(self, canvas, cell):
        found = {}
        for layer in ("MIM", "TopMetal1", "Metal5"):
            boxes = canvas.shapes_um(cell, layer)
            if len(boxes) != 1:
                raise devices.DeviceError(f"{cell.name}: {len(boxes)} {layer} shapes, one expected")
            found[layer] = boxes[0]
        self.body, self.top, self.bottom = found["MIM"], found["TopMetal1"], found["Metal5"]
        cuts = canvas.shapes_um(cell, "Vmim")
        if not cuts:
            raise devices.DeviceError(f"{cell.name}: no Vmim cut")
        self.cut_inset = min(min(cut[0] - self.body[0], cut[1] - self.body[1], self.body[2] - cut[2], self.body[3] - cut[3]) for cut in cuts)
        self.overhang = max(abs(self.top[index] - self.body[index]) for index in range(4))
        self.enclosure = max(abs(self.bottom[index] - self.body[index]) for index in range(4))


class Dimensions:
    """unit pitch, channel heights and the tie geometry, from the kit's rules"""

    def __init__(self, params, unit):
        self.w, self.l = params.w, params.l
        self.top_width = tech.rule("TM1_a")
        self.top_space = tech.rule("TM1_b")
        self.wide_space = tech.rule("Mn_f")
        self.cut = tech.rule("TV1_a")
        self.cut_bottom = tech.rule("TV1_c")
        self.cut_top = tech.rule("TV1_d")
        self.via = tech.rule("Vn_a")
        self.pad = snap_up(max(math.sqrt(tech.rule("Mn_d")), self.via + 2 * tech.rule("Vn_c1")), 0.05)
        self.strip = snap_up(tech.rule("Mn_a"), 0.5)

        # neighbouring top plates of two nets and bottom plates of two nets both fit in the gap
        gap = max(tech.rule("Mim_b"), self.top_space + 2 * unit.overhang, 2 * unit.enclosure + self.wide_space)
        self.gap = snap_up(gap, tech.GRID_UM)
        self.pitch_x = round(self.w + self.gap, 6)
        self.pitch_y = round(self.l + self.gap, 6)
        self.height = round((params.rows - 1) * self.pitch_y + self.l, 6)

        # the straps keep one TopMetal1 space to the plates on both sides
        half = self.top_width / 2
        self.strap_low = snap_down(-unit.overhang - self.top_space - half)
        self.strap_high = snap_up(self.height + unit.overhang + self.top_space + half)
        low = -(self.strap_low - half - self.top_space - unit.overhang)
        high = self.strap_high + half + self.top_space + unit.overhang - self.height

        # the minus strip runs out through the upper channel, one wide space from the plates
        self.strip_y = snap_up(self.height + unit.enclosure + self.wide_space + self.strip / 2)
        strip = self.strip_y + self.strip / 2 + self.wide_space + unit.enclosure - self.height
        self.channel = snap_up(max(low, high, strip, self.gap), tech.GRID_UM)

        # TopVia1 as far from the nearest Vmim as Magic's kit rules ask (MIM.c + MIM.d + M5.b), which the KLayout deck leaves out
        self.tie = tech.rule("Mim_c") + tech.rule("Mim_d") + tech.rule("Mn_b") - unit.cut_inset + self.cut / 2
        self.ring_clearance = unit.enclosure

    def x(self, column):
        return round(column * self.pitch_x, 6)

    def y(self, row, rows):
        if row < 0:
            return round(-self.channel - self.l, 6)
        if row >= rows:
            return round(self.height + self.channel, 6)
        return round(row * self.pitch_y, 6)


def _box(canvas, layer, centre_x, centre_y, size):
    canvas.box(layer, centre_x - size / 2, centre_y - size / 2, centre_x + size / 2, centre_y + size / 2)


def _via_stack(canvas, size, x, y):
    """Metal1 up to Metal5 at one point"""
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        _box(canvas, cut, x, y, size.via)
    for metal in ("Metal2", "Metal3", "Metal4"):
        _box(canvas, metal, x, y, size.pad)


def _tie_dummies(canvas, params, size, unit, bodies, outer, centre, strips):
    """both plates of every dummy on the ring net: Metal5 bands from the dummies' bottom plates out
    over the ring, TopMetal1 bars from their top plates to a line of TopVia1 around the array, and
    via stacks down to the ring's Metal1; returns the box that the bars reach"""
    x_min, y_min = min(box[0] for box in bodies.values()), min(box[1] for box in bodies.values())
    x_max, y_max = max(box[2] for box in bodies.values()), max(box[3] for box in bodies.values())
    rows, count = params.rows, len(params.order())
    over, reach = unit.overhang, size.cut / 2 + size.cut_top
    line = (x_min - size.tie, y_min - size.tie, x_max + size.tie, y_max + size.tie)
    band = size.cut / 2 + size.cut_bottom
    edge = (min(outer[0], line[0] - band), min(outer[1], line[1] - band), max(outer[2], line[2] + band), max(outer[3], line[3] + band))

    # metal5 bands, the right one opened for the minus strips
    canvas.box("Metal5", edge[0], edge[1], edge[2], y_min)
    canvas.box("Metal5", edge[0], y_max, edge[2], edge[3])
    canvas.box("Metal5", edge[0], edge[1], x_min, edge[3])
    start = edge[1]
    for low, high in sorted(strips):
        canvas.box("Metal5", x_max, start, edge[2], low - size.wide_space)
        start = high + size.wide_space
    canvas.box("Metal5", x_max, start, edge[2], edge[3])

    # a piece of the right band between two strips reaches the ring through a stack of its own
    for (_, below), (above, _) in zip(sorted(strips), sorted(strips)[1:]):
        _via_stack(canvas, size, centre[2], (below + above) / 2)

    # topmetal1 bars, kept off the channels where the straps run out; between two plates a bar alone keeps the width rule
    depth = max(size.tie + reach, size.top_width)
    canvas.box("TopMetal1", x_min - over, line[1] - reach, x_max + over, line[1] - reach + depth)
    canvas.box("TopMetal1", x_min - over, line[3] + reach - depth, x_max + over, line[3] + reach)
    canvas.box("TopMetal1", line[0] - reach, -over, line[0] - reach + depth, size.height + over)
    canvas.box("TopMetal1", line[2] + reach - depth, -over, line[2] + reach, size.height + over)

    for (column, row), key in params.placement().items():
        if key != DUMMY:
            continue
        x0, y0, x1, y1 = bodies[column, row]
        if row < 0:
            point = ((x0 + x1) / 2, line[1])
        elif row >= rows:
            point = ((x0 + x1) / 2, line[3])
        else:
            point = (line[0] if column < 0 else line[2], (y0 + y1) / 2)
        _box(canvas, "TopVia1", *point, size.cut)

    for column in range(-1, count):
        x = size.x(column) + size.w + size.gap / 2
        for y in (centre[1], centre[3]):
            _via_stack(canvas, size, x, y)
    return (min(edge[0], line[0] - reach), min(edge[1], line[1] - reach), max(edge[2], line[2] + reach), max(edge[3], line[3] + reach))


def _start(params, layout):
    """the array's cell, its canvas, and the unit's PCell with its shape"""
    cell = layout.create_cell(params.name)
    canvas = Canvas(layout, cell)
    unit_cell = devices.pcell(layout, params.unit)
    return cell, canvas, unit_cell, UnitShape(canvas, unit_cell)


def draw(params, layout):
    import klayout.db as db

    cell, canvas, unit_cell, unit = _start(params, layout)
    size = Dimensions(params, unit)
    columns = params.order()
    count = len(columns)
    sites = params.placement()

    bodies = {}
    for (column, row), key in sites.items():
        x, y = size.x(column), size.y(row, params.rows)
        canvas.place(unit_cell, x - unit.body[0], y - unit.body[1])
        bodies[column, row] = (x, y, x + size.w, y + size.l)

    # one bottom plate under all matched units
    right = size.x(count - 1) + size.w
    canvas.box("Metal5", -unit.enclosure, -unit.enclosure, right + unit.enclosure, size.height + unit.enclosure)

    # top plates: each column joined down its rows, the edge capacitor to the lower strap, the other to the upper one
    lower, upper = columns[0], next(name for name in columns if name != columns[0])
    over = unit.overhang
    for column, name in enumerate(columns):
        x0, x1 = size.x(column) - over, size.x(column) + size.w + over
        if name == lower:
            canvas.box("TopMetal1", x0, size.strap_low, x1, size.height + over)
        else:
            canvas.box("TopMetal1", x0, -over, x1, size.strap_high)

    # the ring and its clearance; without dummies it also takes in the straps and the strip
    extent = [min(box[0] for box in bodies.values()), min(box[1] for box in bodies.values()),
              max(box[2] for box in bodies.values()), max(box[3] for box in bodies.values())]
    half = size.top_width / 2
    extent[1] = min(extent[1], size.strap_low - half)
    extent[3] = max(extent[3], size.strap_high + half, size.strip_y + size.strip / 2)
    clearance = size.ring_clearance
    inner = (snap_down(extent[0] - clearance), snap_down(extent[1] - clearance),
             snap_up(extent[2] + clearance), snap_up(extent[3] + clearance))
    outer = ring.draw(canvas, "ptap", inner, params.ring_net)
    middle = ring.WIDTH_UM / 2
    centre = (inner[0] - middle, inner[1] - middle, inner[2] + middle, inner[3] + middle)

    # straps out to the left, with the plus pins over the ring; both reach the last column, and
    # the strap of the longer column plates ends short by their excess, so that the two top
    # plates carry the same length of TopMetal1 (the straps sit on the grid, the array may not)
    plate = {lower: size.height + over - size.strap_low, upper: size.strap_high + over}
    columns_of = {name: columns.count(name) for name in (lower, upper)}
    excess = {name: plate[name] * columns_of[name] for name in (lower, upper)}
    least = min(excess.values())
    for name, strap in ((lower, size.strap_low), (upper, size.strap_high)):
        end = size.x(count - 1) + size.w + over - (excess[name] - least)
        canvas.box("TopMetal1", outer[0], strap - half, end, strap + half)
        canvas.pin("TopMetal1", params.member(name).plus, centre[0] - 0.5, strap - 0.5, centre[0] + 0.5, strap + 0.5)

    # minus strips out to the right through both channels, mirror images about the array's
    # middle, so that each strap runs beside one; the pin is on the upper one
    strip_low, strip_high = size.strip_y - size.strip / 2, size.strip_y + size.strip / 2
    strips = ((strip_low, strip_high), (size.height - strip_high, size.height - strip_low))
    canvas.box("Metal5", size.x(count - 1), size.height, right + unit.enclosure, strip_high)
    canvas.box("Metal5", size.x(count - 1), size.height - strip_high, right + unit.enclosure, 0)
    for low, high in strips:
        canvas.box("Metal5", size.x(count - 1), low, outer[2], high)
    canvas.pin("Metal5", params.minus, centre[2] - 0.5, strip_low, centre[2] + 0.5, strip_high)

    drawn = outer
    if params.dummies:
        drawn = _tie_dummies(canvas, params, size, unit, bodies, outer, centre, strips)

    x = snap_down((inner[0] + inner[2]) / 2)
    canvas.pin("Metal1", params.ring_net, x - 0.25, centre[1] - 0.25, x + 0.25, centre[1] + 0.25)

    # the boundary's corner becomes the origin, so it stays on the routing grid
    margin = 0.5
    boundary = (snap_down(drawn[0] - margin), snap_down(drawn[1] - margin), snap_up(drawn[2] + margin), snap_up(drawn[3] + margin))
    canvas.box("prBoundary", *boundary)
    cell.transform(db.Trans(-tech.to_dbu(boundary[0]), -tech.to_dbu(boundary[1])))
    return cell


class SideBySide:
    """pitch, plate bars, pin row and ring box of the side-by-side form, from the kit's rules"""

    def __init__(self, params, unit):
        self.w, self.l = params.w, params.l
        self.top_width = tech.rule("TM1_a")
        self.cut = tech.rule("TV1_a")
        self.enclosure = unit.enclosure

        # each column's TopMetal1 bar keeps the plate's inset from the body edges, so that the
        # bars of the two capacitors need only the MIM space between their bodies
        self.inset = min(unit.top[0] - unit.body[0], unit.top[1] - unit.body[1], unit.body[2] - unit.top[2], unit.body[3] - unit.top[3])
        gap = max(tech.rule("Mim_b"), tech.rule("TM1_b") - 2 * self.inset, tech.rule("Mim_e") - self.inset)
        self.gap = snap_up(gap, tech.GRID_UM)
        self.row_gap = snap_up(tech.rule("Mim_b"), tech.GRID_UM)
        self.pitch_x = round(self.w + self.gap, 6)
        self.pitch_y = round(self.l + self.row_gap, 6)
        self.height = round((params.rows - 1) * self.pitch_y + self.l, 6)
        self.half = len(params.order()) // 2

        # the plus pins sit on the lower ring side, far enough below the bottom plate that a via
        # stack lands on them from below: the Metal5 pad of its TopVia1 keeps the Metal5 space to
        # the plate, and the TopVia1 keeps the distance to the Vmim cuts that Magic's kit rules ask
        pad = self.cut + 2 * tech.rule("TV1_c")
        below = max(unit.enclosure + tech.rule("Mn_b") + pad / 2,
                    tech.rule("Mim_c") + tech.rule("Mim_d") + tech.rule("Mn_b") - unit.cut_inset + self.cut / 2)
        self.pin_y = snap_down(-below)

    def x(self, column):
        return round((column - self.half) * self.pitch_x + self.gap / 2, 6)

    def y(self, row):
        return round(row * self.pitch_y, 6)


def draw_side_by_side(params, layout):
    """the first capacitor's columns left of the axis, the second's mirrored right of it; every
    column's bar runs down to its capacitor's strap on the lower ring side, where the plus pin
    is, and the bottom plate leads up over the upper ring side to the minus pin"""
    import klayout.db as db

    cell, canvas, unit_cell, unit = _start(params, layout)
    size = SideBySide(params, unit)
    columns = params.order()
    count = len(columns)

    for (column, row), name in params.placement().items():
        canvas.place(unit_cell, size.x(column) - unit.body[0], size.y(row) - unit.body[1])

    # one bottom plate under every unit
    left, right = size.x(0), size.x(count - 1) + size.w
    canvas.box("Metal5", left - unit.enclosure, -unit.enclosure, right + unit.enclosure, size.height + unit.enclosure)

    # top plates: a bar down each column to its capacitor's strap, with the pin on the strap
    inset, half = size.inset, size.top_width / 2
    for index, item in enumerate(params.capacitors):
        own = [column for column, name in enumerate(columns) if name == item.name]
        x0, x1 = size.x(own[0]) + inset, size.x(own[-1]) + size.w - inset
        for column in own:
            canvas.box("TopMetal1", size.x(column) + inset, size.pin_y, size.x(column) + size.w - inset, size.height - inset)
        canvas.box("TopMetal1", x0, size.pin_y - half, x1, size.pin_y + half)
        centre = snap_up((x0 + x1) / 2) if index else -snap_up(-(x0 + x1) / 2)
        canvas.pin("TopMetal1", item.plus, centre - 0.5, size.pin_y - 0.5, centre + 0.5, size.pin_y + 0.5)

    # the ring, its lower side centred on the plus pins
    middle = ring.WIDTH_UM / 2
    reach = snap_up(-min(left, left + inset))
    inner = (-reach, size.pin_y + middle, reach, snap_up(size.height - min(0.0, inset)))
    outer = ring.draw(canvas, "ptap", inner, params.ring_net)
    canvas.pin("Metal1", params.ring_net, -0.25, size.pin_y - 0.25, 0.25, size.pin_y + 0.25)

    # minus lead from the bottom plate up over the ring, on the axis
    top_middle = inner[3] + middle
    canvas.box("Metal5", -0.5, size.height, 0.5, top_middle + 0.5)
    canvas.pin("Metal5", params.minus, -0.5, top_middle - 0.5, 0.5, top_middle + 0.5)

    # the boundary's corner becomes the origin, so it stays on the routing grid
    margin = 0.5
    boundary = (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
    canvas.box("prBoundary", *boundary)
    cell.transform(db.Trans(-tech.to_dbu(boundary[0]), -tech.to_dbu(boundary[1])))
    return cell
