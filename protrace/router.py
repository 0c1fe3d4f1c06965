import math
from dataclasses import dataclass, field

import klayout.db as db

from protrace import tech

PITCH = tech.ROUTING_PITCH_UM
WIRE_UM = 0.2
# nets above this current get wider wires, as the block gives them
WIDE_CURRENT_A = 100e-6
SIDES = ("top", "bottom")
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")


class RouterError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    """a pin seen from the channel: its column x, the side of the channel its cell is on, the y
    where the branch ends (on the pin), and the pin's metal"""

    net: str
    x: float
    side: str
    y: float
    layer: str
    # the branch may run on past the pin, to match the branch of a twin net
    end: float = None


@dataclass(frozen=True)
class Piece:
    """one trunk of a net, or of a part of a net split by a dogleg"""

    name: str
    net: str
    left: float
    right: float
    pins: tuple
    jogs: tuple = ()


@dataclass
class Plan:
    pieces: list
    track_of: dict
    tracks: int
    track_y: dict
    height: float
    doglegs: list = field(default_factory=list)


def _on_grid(value):
    return abs(value / PITCH - round(value / PITCH)) < 1e-6


def demand(width):
    """tracks that a trunk of this width takes, centred on them, so that plain wires on the
    tracks beside it keep the Metal2 space"""
    space = tech.rule("Mn_b")
    return max(1, math.ceil(round((width + WIRE_UM + 2 * space) / PITCH - 1, 6)))


def _check_pins(pins):
    for pin in pins:
        if pin.side not in SIDES:
            raise RouterError(f"pin of {pin.net} at x = {pin.x}: side {pin.side!r} is not one of {SIDES}")
        if not _on_grid(pin.x):
            raise RouterError(f"pin of {pin.net} at x = {pin.x:g} um is off the {PITCH} um routing grid")
        if pin.layer not in STACK[::2]:
            raise RouterError(f"pin of {pin.net} at x = {pin.x:g} um is on {pin.layer}, not a metal of the stack")
    taken = {}
    for pin in pins:
        key = (round(pin.x / PITCH), pin.side)
        if key in taken and taken[key] != pin.net:
            raise RouterError(f"two nets on one pin column: {taken[key]} and {pin.net} at x = {pin.x:g} um, {pin.side}")
        taken[key] = pin.net
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    single = sorted(net for net, found in nets.items() if len({round(pin.x / PITCH) for pin in found}) < 2)
    if single:
        raise RouterError(f"nets with pins in one column only, nothing to route: {', '.join(single)}")
    return nets


def _constraints(pieces):
    """piece above piece, where a top pin and a bottom pin share a column"""
    above = {piece.name: set() for piece in pieces}
    columns = {}
    for piece in pieces:
        for pin in piece.pins:
            columns.setdefault(round(pin.x / PITCH), {}).setdefault(pin.side, set()).add(piece.name)
    for sides in columns.values():
        for upper in sides.get("top", ()):
            for lower in sides.get("bottom", ()):
                if upper != lower:
                    above[upper].add(lower)
    return above


def _cycle(above):
    """one cycle of the constraint graph as a list of piece names, or None"""
    state, stack = {}, []

    def visit(name):
        state[name] = 1
        stack.append(name)
        for lower in sorted(above[name]):
            if state.get(lower) == 1:
                return stack[stack.index(lower):]
            if lower not in state:
                found = visit(lower)
                if found:
                    return found
        state[name] = 2
        stack.pop()
        return None

    for name in sorted(above):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def _split(piece, pins_columns, count):
    """two pieces of one net, joined by a jog at a free column between its pins"""
    columns = sorted({round(pin.x / PITCH) for pin in piece.pins})
    middle = (columns[0] + columns[-1]) / 2
    free = [column for column in range(columns[0] + 1, columns[-1]) if column not in pins_columns]
    if not free:
        return None
    jog = min(free, key=lambda column: (abs(column - middle), column))
    left = tuple(pin for pin in piece.pins if round(pin.x / PITCH) < jog)
    right = tuple(pin for pin in piece.pins if round(pin.x / PITCH) > jog)
    x = jog * PITCH
    return (
        Piece(f"{piece.net}#{count}", piece.net, min(pin.x for pin in left), x, left, piece.jogs + (x,)),
        Piece(f"{piece.net}#{count + 1}", piece.net, x, max(pin.x for pin in right), right, (x,)),
    )


def plan(pins, widths=None, top=None, bottom=0.0):
    """tracks for every net's trunk, by the left-edge rule under the vertical constraints, with
    doglegs to break their cycles; top is the y of the channel's upper edge, or None for the
    height the tracks need"""
    widths = widths or {}
    nets = _check_pins(pins)
    pieces = [
        Piece(net, net, min(pin.x for pin in found), max(pin.x for pin in found), tuple(found))
        for net, found in sorted(nets.items())
    ]
    pins_columns = {round(pin.x / PITCH) for pin in pins}
    doglegs, count = [], 0
    while True:
        above = _constraints(pieces)
        cycle = _cycle(above)
        if cycle is None:
            break
        candidates = sorted((piece for piece in pieces if piece.name in cycle), key=lambda piece: (piece.left - piece.right, piece.name))
        for piece in candidates:
            parts = _split(piece, pins_columns, count)
            if parts:
                count += 2
                pieces = [item for item in pieces if item is not piece] + list(parts)
                pins_columns.add(round(parts[0].right / PITCH))
                doglegs.append((piece.net, parts[0].right))
                break
        else:
            raise RouterError(f"vertical constraint cycle {' > '.join(cycle)} has no free column for a dogleg")

    # left edge: fill tracks from the top, a piece only once everything above it is placed
    track_of, placed, track = {}, set(), 0
    remaining = sorted(pieces, key=lambda piece: (piece.left, piece.right, piece.name))
    while remaining:
        ends = []
        for piece in list(remaining):
            width = widths.get(piece.net, WIRE_UM)
            if any(upper not in placed for upper, lowers in above.items() if piece.name in lowers):
                continue
            if any(piece.left - end < PITCH * 2 - 1e-9 for end in ends):
                continue
            track_of[piece.name] = (track, demand(width))
            ends.append(piece.right)
            remaining.remove(piece)
        if not ends:
            raise RouterError("no piece could be placed: the constraints are cyclic")
        used = max(demand_ for name, (start, demand_) in track_of.items() if start == track)
        placed |= {name for name, (start, _) in track_of.items() if start == track}
        track += used
    tracks = track

    # one pitch between the rows' edges and the nearest tracks
    height = (tracks + 1) * PITCH
    if top is not None and top - bottom < height - 1e-9:
        raise RouterError(f"channel of {top - bottom:g} um is too short for {tracks} tracks, which need {height:g} um")
    upper = bottom + height if top is None else top
    track_y = {}
    for name, (start, span) in track_of.items():
        track_y[name] = upper - PITCH * (1 + start + (span - 1) / 2)
    return Plan(pieces, track_of, tracks, track_y, upper - bottom, doglegs)


def _box(canvas, layer, x0, y0, x1, y1):
    canvas.box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _cut_size(name):
    return {"Via1": tech.rule("V1_a"), "TopVia1": tech.rule("TV1_a")}.get(name, tech.rule("Vn_a"))


def _pad(metal, cut):
    """a square landing pad on a metal around a cut, at least the metal's least width and area"""
    if metal == "TopMetal1":
        return max(tech.rule("TM1_a"), _cut_size(cut) + 2 * tech.rule("TV1_d"))
    enclosure = tech.rule("TV1_c") if cut == "TopVia1" else tech.rule("Vn_c1")
    area = math.sqrt(tech.rule("M1_d" if metal == "Metal1" else "Mn_d"))
    return math.ceil(max(_cut_size(cut) + 2 * enclosure, area) / tech.GRID_UM - 1e-9) * tech.GRID_UM


def _stack(canvas, x, y, lower, upper, width):
    """cuts from one metal to another at one point, with pads on the metals in between; the two
    end metals are wires or pins that run past the cut and enclose it themselves"""
    low, high = STACK.index(lower), STACK.index(upper)
    for index in range(low + 1, high, 2):
        cut = STACK[index]
        size = _cut_size(cut)
        _box(canvas, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal in (STACK[index - 1], STACK[index + 1]):
            if metal in (lower, upper):
                continue
            side = max(_pad(metal, cut), width)
            _box(canvas, metal, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def draw(canvas, routed, widths=None, keepouts=()):
    """Metal2 trunks and Metal3 branches and jogs of a plan; a segment over a keepout box is refused"""
    widths = widths or {}

    def segment(layer, x0, y0, x1, y1, net):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        for keepout in keepouts:
            if box.overlaps(keepout):
                raise RouterError(f"{net}: {layer} from {x0:g},{y0:g} to {x1:g},{y1:g} crosses a keepout at {keepout}")

    shapes = []
    for piece in routed.pieces:
        width = widths.get(piece.net, WIRE_UM)
        half = width / 2
        y = routed.track_y[piece.name]
        pad = max(_pad("Metal2", "Via2"), width) / 2
        segment("Metal2", piece.left - pad, y - half, piece.right + pad, y + half, piece.net)
        shapes.append(("Metal2", piece.left - pad, y - half, piece.right + pad, y + half))
        for pin in piece.pins:
            reach = pin.y if pin.end is None else pin.end
            segment("Metal3", pin.x - half, y, pin.x + half, reach, piece.net)
            shapes.append(("Metal3", pin.x - half, min(y, pin.y, reach) - pad, pin.x + half, max(y, pin.y, reach) + pad))
            shapes.append(("stack", pin.x, y, "Metal2", "Metal3", width))
            lower, upper = sorted((pin.layer, "Metal3"), key=STACK.index)
            if lower != upper:
                shapes.append(("stack", pin.x, pin.y, lower, upper, width))
        for x in piece.jogs:
            shapes.append(("stack", x, y, "Metal2", "Metal3", width))
        if piece.jogs and piece.right in piece.jogs:
            other = next(item for item in routed.pieces if item.net == piece.net and piece.right in item.jogs and item is not piece)
            y1 = routed.track_y[other.name]
            segment("Metal3", piece.right - half, y, piece.right + half, y1, piece.net)
            shapes.append(("Metal3", piece.right - half, min(y, y1) - pad, piece.right + half, max(y, y1) + pad))

    for shape in shapes:
        if shape[0] == "stack":
            _stack(canvas, *shape[1:])
        else:
            _box(canvas, *shape)


def find_pin(layout, cell, name, trans=db.DCplxTrans(), box=False):
    """(x, y, metal) of the pin shape that the label name marks in a cell's top level, in the
    parent's coordinates, and with box true the shape's box too"""
    for metal in STACK[::2]:
        shapes = cell.shapes(layout.layer(*tech.layer(metal, "pin")))
        labels = cell.shapes(layout.layer(*tech.layer(metal, "text")))
        for text in labels.each(db.Shapes.STexts):
            if text.text_string != name:
                continue
            for shape in shapes.each():
                if not shape.is_text() and shape.polygon.inside(text.text_pos):
                    found = shape.dbbox().transformed(trans)
                    centre = (found.center().x, found.center().y, metal)
                    return (*centre, found) if box else centre
    raise RouterError(f"cell {cell.name} has no pin {name}")
