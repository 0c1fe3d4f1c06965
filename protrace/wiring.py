import itertools
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from protrace import tech
from protrace.inspect import METALS, InspectError

CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2", "Vmim")

# float noise allowed on top of the length limit, far below one database unit
NOISE_UM = 1e-9


class WiringError(Exception):
    pass


@dataclass(frozen=True)
class Difference:
    """layer None: a net of the set has no wiring, values tell which of the two is present"""

    nets: tuple
    layer: str
    values: tuple

    @property
    def message(self):
        first, second = self.nets
        if self.layer is None:
            absent = " and ".join(name for name, present in zip(self.nets, self.values) if not present)
            return f"{first}, {second}: no wiring for {absent}"
        unit = "um" if self.layer in METALS else "cuts"
        return f"{first}, {second}: {self.layer} {self.values[0]} against {self.values[1]} {unit}"


# length

def _boxes(polygon, turn=db.Trans.R0):
    pieces = polygon.transformed(turn).decompose_trapezoids(db.Polygon.TD_simple)
    return [piece.transformed(turn.inverted()).bbox() for piece in pieces]


def _groups(line, direction, sign):
    """touching cells of one line of the grid that lean the sign's way or neither, with at least
    one leaning the sign's way"""
    group = []
    for cell in line + [None]:
        if cell in direction and direction[cell] in (0, sign):
            group.append(cell)
            continue
        if any(direction[member] == sign for member in group):
            yield group
        group = []


def _rectilinear_length(polygon):
    rows, columns = _boxes(polygon), _boxes(polygon, db.Trans.R90)
    xs = sorted({x for box in rows for x in (box.left, box.right)})
    ys = sorted({y for box in rows for y in (box.bottom, box.top)})
    at_x = {x: i for i, x in enumerate(xs)}
    at_y = {y: j for j, y in enumerate(ys)}
    width = [right - left for left, right in zip(xs, xs[1:])]
    height = [top - bottom for bottom, top in zip(ys, ys[1:])]

    # cells between the lines through the corners, with the runs through each
    across, along = {}, {}
    for boxes, runs, run in ((rows, across, db.Box.width), (columns, along, db.Box.height)):
        for box in boxes:
            for i in range(at_x[box.left], at_x[box.right]):
                for j in range(at_y[box.bottom], at_y[box.top]):
                    runs[i, j] = run(box)
    if across.keys() != along.keys():
        raise WiringError(f"rows and columns of polygon {polygon} do not cover the same cells")
    direction = {cell: (across[cell] > along[cell]) - (across[cell] < along[cell]) for cell in across}

    # a stack of cells across a horizontal wire adds its width, a row of cells across a
    # vertical wire its height; a pad wider than its wire stays inside one stack
    total, covered = 0, set()
    for i in range(len(width)):
        for group in _groups([(i, j) for j in range(len(height))], direction, 1):
            total += width[i]
            covered.update(group)
    for j in range(len(height)):
        for group in _groups([(i, j) for i in range(len(width))], direction, -1):
            total += height[j]
            covered.update(group)

    # equal runs and in no group: a lone square pad, or the corner of an L with equal arms
    for (i, j), value in direction.items():
        if value == 0 and (i, j) not in covered:
            total += min(width[i], height[j])
    return total


def polygon_length(polygon):
    """drawn length of one merged polygon in database units"""
    if polygon.is_rectilinear():
        return _rectilinear_length(polygon)
    # slanted edges: the longer side of each trapezoid's box, not a centre line
    return sum(max(box.width(), box.height()) for box in _boxes(polygon))


def length(region):
    """drawn length of a region in database units, summed over its merged polygons"""
    return sum(polygon_length(polygon) for polygon in region.merged().each())


def cuts(region):
    # corner-touching cuts stay apart, a cut drawn twice counts once
    return region.merged(True, 0).count()


# nets of a cell

def _read(inspection, net, layer):
    try:
        return inspection.net_shapes(net, layer)
    except (InspectError, RuntimeError) as error:
        raise WiringError(f"shapes of net {net.name or net.index} on {layer} cannot be read: {error}") from None


def _figures(inspection, net):
    shapes = {layer: _read(inspection, net, layer) for layer in METALS + CUTS}
    lengths = {layer: length(shapes[layer]) for layer in METALS}
    vias = {layer: cuts(shapes[layer]) for layer in CUTS}
    drawn = db.Region()
    for region in shapes.values():
        drawn += region
    return lengths, vias, drawn.bbox()


def _names(found, dbu):
    """label names, and unnamed@x,y at the lower left of an unnamed net's metal and cuts"""
    def corner(box):
        return f"{box.left * dbu:.3f},{box.bottom * dbu:.3f}"

    names = {net.index: net.name or f"unnamed@{corner(box)}" for net, _, _, box in found}

    # one label on several nets, which the pin check fails: each keeps its corner
    counts = Counter(names.values())
    for net, _, _, box in found:
        if net.names and counts[names[net.index]] > 1:
            names[net.index] = f"{net.name}@{corner(box)}"

    # nets whose corners tie are numbered in the order of their boxes
    holders = {}
    for net, _, _, box in found:
        holders.setdefault(names[net.index], []).append(((box.left, box.bottom, box.right, box.top), net.index))
    for name, items in holders.items():
        if len(items) > 1:
            for number, (_, index) in enumerate(sorted(items), 1):
                names[index] = f"{name}#{number}"
    return names


def net_wiring(inspection):
    """{net name: {"length_um": {metal: um}, "vias": {cut: count}}} for every net with metal or
    cut shapes, sorted by name; layers and cuts a net does not use are left out"""
    dbu = inspection.dbu
    found = []
    for net in inspection.nets:
        lengths, vias, box = _figures(inspection, net)
        if box.empty():
            # labels are probed on metal, so a named net holds some
            if net.names:
                raise WiringError(f"net {net.name} has no metal or cut shape")
            continue
        found.append((net, lengths, vias, box))

    names = _names(found, dbu)
    wiring = {}
    for net, lengths, vias, _ in found:
        wiring[names[net.index]] = {
            "length_um": {layer: round(value * dbu, 6) for layer, value in lengths.items() if value},
            "vias": {layer: count for layer, count in vias.items() if count},
        }
    return dict(sorted(wiring.items()))


# matched sets

def _set_names(matched):
    names = []
    for item in matched:
        name = item[0] if isinstance(item, (tuple, list)) else item
        names.append(name.partition("/")[0])
    return list(dict.fromkeys(names))


def _entry(wiring, name):
    entry = wiring[name]
    if not isinstance(entry, dict) or not isinstance(entry.get("length_um"), dict) or not isinstance(entry.get("vias"), dict):
        raise WiringError(f"wiring of net {name} is not a length_um and vias table: {entry!r}")
    return entry


def compare_matched(wiring, matched, limit_um=tech.GRID_UM):
    """differences between the nets of each matched set: via counts per cut must be equal and
    lengths per metal within limit_um; a set is given as net names, NET:UNITS pairs or a dict"""
    differences = []
    for declared in matched:
        names = _set_names(declared)
        for first, second in itertools.combinations(names, 2):
            if first not in wiring or second not in wiring:
                differences.append(Difference((first, second), None, (first in wiring, second in wiring)))
                continue
            one, other = _entry(wiring, first), _entry(wiring, second)
            for layer in METALS:
                values = (one["length_um"].get(layer, 0.0), other["length_um"].get(layer, 0.0))
                if abs(values[0] - values[1]) > limit_um + NOISE_UM:
                    differences.append(Difference((first, second), layer, values))
            for layer in CUTS:
                values = (one["vias"].get(layer, 0), other["vias"].get(layer, 0))
                if values[0] != values[1]:
                    differences.append(Difference((first, second), layer, values))
    return differences
