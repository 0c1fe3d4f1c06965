import itertools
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


class ProofError(RouterError):
    """a plan that breaks the router's own rules, with every (net, rule, detail) found"""

    def __init__(self, problems):
        self.problems = problems
        super().__init__("plan refused: " + "; ".join(f"net {net}, rule {rule}: {detail}" for net, rule, detail in problems))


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
    """one trunk of a net, or of a part of a net split by a dogleg; the trunk runs from left to
    right over its pins and its jogs"""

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


@dataclass(frozen=True)
class Shape:
    """one box of a net as draw() draws it: a "wire" (trunk, branch or jog), a "cut", or a "pad" on
    a metal between two cuts; run is the stretch of a wire that no keepout may cross"""

    net: str
    layer: str
    kind: str
    left: float
    bottom: float
    right: float
    top: float
    what: str = field(default="", compare=False)
    run: tuple = field(default=None, compare=False)

    def width(self):
        return min(self.right - self.left, self.top - self.bottom)

    def length(self):
        return max(self.right - self.left, self.top - self.bottom)

    def spans(self):
        return f"x {self.left:.3f} to {self.right:.3f} um, y {self.bottom:.3f} to {self.top:.3f} um"


def _on_grid(value):
    return abs(value / PITCH - round(value / PITCH)) < 1e-6


def demand(width):
    """tracks that a trunk of this width takes, centred on them, so that plain wires on the
    tracks beside it keep the Metal2 space"""
    space = tech.rule("Mn_b")
    return max(1, math.ceil(round((width + WIRE_UM + 2 * space) / PITCH - 1, 6)))


def _space(width, other, run=math.inf):
    """the least Metal3 between two wires: the wide-metal space (Mn_e) where either is wider than
    Mn_e_w over a parallel run longer than Mn_e_cr, the plain space (Mn_b) elsewhere"""
    if max(width, other) > tech.rule("Mn_e_w") + 1e-9 and run > tech.rule("Mn_e_cr") + 1e-9:
        return tech.rule("Mn_e")
    return tech.rule("Mn_b")


def _check_widths(widths):
    least = tech.rule("Mn_a")
    for net, width in widths.items():
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not width >= least:
            raise RouterError(f"width of net {net} is {width!r}, not a number of um at least the {least} um Metal2 and Metal3 width")
    return widths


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
    # a net that only crosses the channel in one column still gets a short trunk to join its branches
    single = sorted(
        net for net, found in nets.items()
        if len({round(pin.x / PITCH) for pin in found}) < 2 and len({pin.side for pin in found}) < 2
    )
    if single:
        raise RouterError(f"nets with pins in one column and on one side only, nothing to route: {', '.join(single)}")
    return nets


def _check_sides(pins, bottom, top):
    """a pin on the wrong side of its channel: a bottom pin above the lower edge, or a top pin
    below the upper edge, unless that is not known yet (None)"""
    for pin in pins:
        if pin.side == "bottom" and pin.y > bottom + 1e-9:
            raise RouterError(f"pin of {pin.net} at x = {pin.x:g} um is a bottom pin at y = {pin.y:g} um, above the channel's lower edge at {bottom:g} um")
        if pin.side == "top" and top is not None and pin.y < top - 1e-9:
            raise RouterError(f"pin of {pin.net} at x = {pin.x:g} um is a top pin at y = {pin.y:g} um, below the channel's upper edge at {top:g} um")


def _constraints(pieces, widths):
    """piece above piece, where a top pin and a bottom pin share a column, or stand so close that
    their branches would come within the Metal3 space unless the top one's trunk lies above"""
    above = {piece.name: set() for piece in pieces}
    ends = [(piece, pin, widths.get(piece.net, WIRE_UM)) for piece in pieces for pin in piece.pins]
    for upper, top, top_width in ends:
        if top.side != "top":
            continue
        for lower, bottom, bottom_width in ends:
            if bottom.side != "bottom" or upper.name == lower.name:
                continue
            if abs(top.x - bottom.x) - (top_width + bottom_width) / 2 < _space(top_width, bottom_width) - 1e-9:
                above[upper.name].add(lower.name)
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


def _column(x):
    return round(x / PITCH)


def density(pins):
    """the most nets whose spans, from the leftmost to the rightmost pin column, cross one column,
    and so the fewest tracks the channel needs. Nets that end one column before another begins
    cannot share a track either, which density does not count."""
    spans = {}
    for pin in pins:
        column = _column(pin.x)
        low, high = spans.get(pin.net, (column, column))
        spans[pin.net] = (min(low, column), max(high, column))
    return max((sum(low <= left <= high for low, high in spans.values()) for left, _ in spans.values()), default=0)


def _split(piece, pieces, pins_columns, count, widths):
    """the column of a jog at a free column between a piece's pins, and the two parts it joins;
    each part keeps the jogs on its own side, and its trunk runs over its pins and its jogs"""
    columns = sorted({_column(pin.x) for pin in piece.pins})
    middle = (columns[0] + columns[-1]) / 2
    width = widths.get(piece.net, WIRE_UM)
    others = [
        (x, widths.get(other.net, WIRE_UM))
        for other in pieces if other.net != piece.net
        for x in [*(pin.x for pin in other.pins), *other.jogs]
    ]

    def clear(column):
        return all(abs(column * PITCH - x) - (width + other) / 2 > _space(width, other) - 1e-9 for x, other in others)

    free = [column for column in range(columns[0] + 1, columns[-1]) if column not in pins_columns and clear(column)]
    if not free:
        return None
    jog = min(free, key=lambda column: (abs(column - middle), column))
    x = jog * PITCH
    parts = []
    for index, side in enumerate((lambda column: column < jog, lambda column: column > jog)):
        pins = tuple(pin for pin in piece.pins if side(_column(pin.x)))
        jogs = tuple(sorted({item for item in piece.jogs if side(_column(item))} | {x}))
        ends = [pin.x for pin in pins] + list(jogs)
        parts.append(Piece(f"{piece.net}#{count + index}", piece.net, min(ends), max(ends), pins, jogs))
    return jog, tuple(parts)


def _reach(width):
    """how far a trunk's Metal2 runs past its end columns, and a branch's Metal3 past its pin, the
    landing pad of the end via"""
    return max(_pad("Metal2", "Via2"), width) / 2


def _trunk_space():
    """the least Metal2 between two trunks on one track: what two plain trunks leave with two
    pitches from one's right end to the other's left end"""
    return 2 * PITCH - 2 * _reach(WIRE_UM)


def _trunk(piece, width):
    """the x extent of a trunk's Metal2 as drawn: past its end columns by the landing pad, and
    grown about its middle to the least Metal2 area where it is that short"""
    reach = _reach(width)
    left, right = piece.left - reach, piece.right + reach
    short = _snap_up(tech.rule("Mn_d") / width) - (right - left)
    if short > 1e-9:
        half = _snap_up(short / 2)
        left, right = left - half, right + half
    return left, right


def _gap(first, second, widths):
    """Metal2 between two trunks as drawn, negative where they overlap"""
    (first_left, first_right), (second_left, second_right) = (
        _trunk(piece, widths.get(piece.net, WIRE_UM)) for piece in (first, second)
    )
    return max(second_left - first_right, first_left - second_right)


# a twin pair's bundle: the two trunks on its middle tracks, an empty track above and below
BUNDLE_TRACKS = 4


class _BundleSplit(RouterError):
    pass


def _bundles(nets, twins, widths):
    """bundle name -> (upper net, lower net) for each twin pair in the channel whose branches
    let either twin lie above the other"""
    found = {}
    for first, second in twins:
        if first not in nets or second not in nets:
            continue
        one, two = (Piece(net, net, 0.0, 0.0, tuple(nets[net])) for net in (first, second))
        above = _constraints([one, two], widths)
        if first not in above[second]:
            found[f"{first}+{second}"] = (first, second)
        elif second not in above[first]:
            found[f"{first}+{second}"] = (second, first)
    return found


def plan(pins, widths=None, top=None, bottom=0.0, twins=()):
    """tracks for every net's trunk, by the left-edge rule under the vertical constraints, with
    doglegs to break their cycles; bottom and top are the y of the channel's edges, top None for
    the height the tracks need, and every pin must lie on its side's edge or beyond it. Each twin
    pair (A, B) goes on neighbouring tracks between two empty ones, so that both see the same
    trunks beside them, unless that would need a dogleg in the pair"""
    widths = _check_widths(widths or {})
    nets = _check_pins(pins)
    _check_sides(pins, bottom, top)
    bundles = _bundles(nets, twins, widths)
    while True:
        try:
            return _plan(pins, nets, widths, top, bottom, bundles)
        except _BundleSplit as split:
            del bundles[split.args[0]]


def _plan(pins, nets, widths, top, bottom, bundles):
    bundled = {net for pair in bundles.values() for net in pair}
    pieces = [
        Piece(net, net, min(pin.x for pin in found), max(pin.x for pin in found), tuple(found))
        for net, found in sorted(nets.items()) if net not in bundled
    ]
    for name, pair in sorted(bundles.items()):
        found = [pin for net in pair for pin in nets[net]]
        pieces.append(Piece(name, name, min(pin.x for pin in found), max(pin.x for pin in found), tuple(found)))
    pins_columns = {_column(pin.x) for pin in pins}
    doglegs, count = [], 0
    while True:
        above = _constraints(pieces, widths)
        cycle = _cycle(above)
        if cycle is None:
            break
        candidates = sorted((piece for piece in pieces if piece.name in cycle), key=lambda piece: (piece.left - piece.right, piece.name))
        for piece in candidates:
            found = _split(piece, pieces, pins_columns, count, widths)
            if found:
                jog, parts = found
                count += 2
                pieces = [item for item in pieces if item is not piece] + list(parts)
                pins_columns.add(jog)
                doglegs.append((piece.net, jog * PITCH))
                break
        else:
            raise RouterError(f"vertical constraint cycle {' > '.join(cycle)} has no free column for a dogleg")

    # left edge: fill tracks from the top, a piece only once everything above it is placed
    track_of, placed, track = {}, set(), 0
    space = _trunk_space()
    remaining = sorted(pieces, key=lambda piece: (piece.left, piece.right, piece.name))
    while remaining:
        row = []
        for piece in list(remaining):
            width = widths.get(piece.net, WIRE_UM)
            if any(upper not in placed for upper, lowers in above.items() if piece.name in lowers):
                continue
            if any(_gap(item, piece, widths) < space - 1e-9 for item in row):
                continue
            track_of[piece.name] = (track, BUNDLE_TRACKS if piece.net in bundles else demand(width))
            row.append(piece)
            remaining.remove(piece)
        if not row:
            raise RouterError("no piece could be placed: the constraints are cyclic")
        used = max(demand_ for name, (start, demand_) in track_of.items() if start == track)
        placed |= {name for name, (start, _) in track_of.items() if start == track}
        track += used
    tracks = track

    # each bundle back into its two nets' trunks on its middle tracks
    for net, _ in doglegs:
        if net in bundles:
            raise _BundleSplit(net)
    for name, pair in bundles.items():
        piece = next(item for item in pieces if item.name == name)
        start, _ = track_of.pop(name)
        pieces.remove(piece)
        for offset, net in enumerate(pair, 1):
            own = tuple(pin for pin in piece.pins if pin.net == net)
            pieces.append(Piece(net, net, min(pin.x for pin in own), max(pin.x for pin in own), own))
            track_of[net] = (start + offset, 1)

    # one pitch between the rows' edges and the nearest tracks
    height = (tracks + 1) * PITCH
    if top is not None and top - bottom < height - 1e-9:
        raise RouterError(f"channel of {top - bottom:g} um is too short for {tracks} tracks, which need {height:g} um")
    upper = bottom + height if top is None else top
    if top is None:
        _check_sides(pins, bottom, upper)
    track_y = {}
    for name, (start, span) in track_of.items():
        track_y[name] = upper - PITCH * (1 + start + (span - 1) / 2)
    routed = Plan(pieces, track_of, tracks, track_y, upper - bottom, doglegs)
    prove(routed, pins, widths)
    return routed


def _grid_index(x):
    return round(x / tech.GRID_UM)


def _snap_up(value):
    return math.ceil(round(value / tech.GRID_UM, 6)) * tech.GRID_UM


def _trunk_end():
    """how far Metal3 runs past the centre of the Via2 on its trunk: half the cut and the endcap
    enclosure (Mn_c1), short of the square pad so that branches from adjacent tracks keep the
    Metal3 space"""
    return _snap_up(_cut_size("Via2") / 2 + tech.rule("Mn_c1"))


def _lengthened(low, high, width, direction):
    """the y extent of a Metal3 wire grown to the least Metal3 area, upward (1), downward (-1) or
    about its middle (0)"""
    short = _snap_up(tech.rule("Mn_d") / width) - (high - low)
    if short <= 1e-9:
        return low, high
    if direction == 0:
        half = _snap_up(short / 2)
        return low - half, high + half
    return (low, high + short) if direction > 0 else (low - short, high)


def _branch(pin, y, width):
    """the Metal3 of a branch as drawn, from the endcap at its trunk to the landing at its pin"""
    pad, enclosure = _reach(width), _trunk_end()
    reach = pin.y if pin.end is None else pin.end
    low = min(y - enclosure, pin.y - pad, reach - pad)
    high = max(y + enclosure, pin.y + pad, reach + pad)
    low, high = _lengthened(low, high, width, 1 if pin.side == "top" else -1)
    return pin.x - width / 2, low, pin.x + width / 2, high


def _jog(x, y0, y1, width):
    """the Metal3 of a jog as drawn, with the endcap at both of its trunks"""
    enclosure = _trunk_end()
    low, high = _lengthened(min(y0, y1) - enclosure, max(y0, y1) + enclosure, width, 0)
    return x - width / 2, low, x + width / 2, high


def _named(piece):
    return piece.name if piece.name == piece.net else f"{piece.name} (net {piece.net})"


def _square(x, y, side):
    return x - side / 2, y - side / 2, x + side / 2, y + side / 2


def _stack(net, x, y, lower, upper, width):
    """cuts from one metal to another at one point, with one pad on each metal in between, as large
    as the larger of its two cuts needs; the two end metals are wires or pins that run past the
    cut and enclose it themselves"""
    low, high = sorted((STACK.index(lower), STACK.index(upper)))
    found, sides = [], {}
    for index in range(low + 1, high, 2):
        cut = STACK[index]
        found.append(Shape(net, cut, "cut", *_square(x, y, _cut_size(cut))))
        for metal in (STACK[index - 1], STACK[index + 1]):
            if metal not in (lower, upper):
                sides[metal] = max(sides.get(metal, 0.0), _pad(metal, cut), width)
    found += [Shape(net, metal, "pad", *_square(x, y, side)) for metal, side in sides.items()]
    return found


def _shapes(routed, widths):
    """every box of a plan as draw() draws it, each once; pieces without a track are left out"""
    found = []
    for piece in routed.pieces:
        if piece.name not in routed.track_y:
            continue
        y, width = routed.track_y[piece.name], widths.get(piece.net, WIRE_UM)
        half = width / 2
        left, right = _trunk(piece, width)
        trunk = (left, y - half, right, y + half)
        found.append(Shape(piece.net, "Metal2", "wire", *trunk, f"trunk of {_named(piece)}", trunk))
        for pin in piece.pins:
            end = pin.y if pin.end is None else pin.end
            run = (pin.x - half, min(y, end), pin.x + half, max(y, end))
            found.append(Shape(piece.net, "Metal3", "wire", *_branch(pin, y, width), f"branch of {_named(piece)} at x = {pin.x:g} um", run))
            found += _stack(piece.net, pin.x, y, "Metal2", "Metal3", width)
            found += _stack(piece.net, pin.x, pin.y, pin.layer, "Metal3", width)
        for x in piece.jogs:
            found += _stack(piece.net, x, y, "Metal2", "Metal3", width)

    # a jog between every two pieces of a net that share its column
    for first, second in itertools.combinations(routed.pieces, 2):
        if first.net != second.net or first.name not in routed.track_y or second.name not in routed.track_y:
            continue
        width = widths.get(first.net, WIRE_UM)
        y0, y1 = routed.track_y[first.name], routed.track_y[second.name]
        for x in sorted(set(first.jogs) & set(second.jogs)):
            run = (x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))
            found.append(Shape(first.net, "Metal3", "wire", *_jog(x, y0, y1, width), f"jog of {_named(first)} and {second.name} at x = {x:g} um", run))

    # a cut that two pins in one column both place is drawn once
    return list(dict.fromkeys(found))


def prove(routed, pins, widths=None):
    """refuse a plan whose drawing would leave a net open, short two nets, bring their Metal3
    within the space or put a via off its trunk, naming every net and rule it breaks"""
    widths = _check_widths(widths or {})
    problems = []
    nets, pieces = {}, {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    for piece in routed.pieces:
        pieces.setdefault(piece.net, []).append(piece)

    def on(piece, x):
        return piece.left - 1e-9 <= x <= piece.right + 1e-9

    def spans(piece):
        return f"{piece.name} ({piece.left:g} to {piece.right:g} um)"

    # pins joined through their trunks
    channel = set(pins)
    for net in sorted(set(nets) | set(pieces)):
        found = pieces.get(net, [])
        held = set()
        for piece in found:
            for pin in piece.pins:
                held.add(pin)
                if pin.net != net:
                    problems.append((net, "joined", f"{piece.name} holds a pin of {pin.net} at x = {pin.x:g} um"))
                elif pin not in channel:
                    problems.append((net, "joined", f"{piece.name} holds a pin at x = {pin.x:g} um ({pin.side}) that the channel does not have"))
                elif not on(piece, pin.x):
                    problems.append((net, "joined", f"pin at x = {pin.x:g} um ({pin.side}) is off its trunk {spans(piece)}"))
        for pin in nets.get(net, []):
            if pin not in held:
                problems.append((net, "joined", f"pin at x = {pin.x:g} um ({pin.side}) is on no piece"))
        group = {piece.name: piece.name for piece in found}

        def root(name):
            while group[name] != name:
                name = group[name]
            return name

        for first, second in itertools.combinations(found, 2):
            if any(on(first, x) and on(second, x) for x in set(first.jogs) & set(second.jogs)):
                group[root(first.name)] = root(second.name)
        parts = {}
        for piece in found:
            parts.setdefault(root(piece.name), []).append(piece.name)
        if len(parts) > 1:
            listed = " | ".join(", ".join(names) for names in sorted(parts.values()))
            problems.append((net, "joined", f"its pieces fall apart into {len(parts)} parts ({listed})"))

    # trunks apart on each track
    space = _trunk_space()
    for piece in routed.pieces:
        if piece.name not in routed.track_y:
            problems.append((piece.net, "track", f"{piece.name} has no track"))
    for first, second in itertools.combinations(routed.pieces, 2):
        if first.net == second.net or first.name not in routed.track_y or second.name not in routed.track_y:
            continue
        band = PITCH * (demand(widths.get(first.net, WIRE_UM)) + demand(widths.get(second.net, WIRE_UM))) / 2
        if abs(routed.track_y[first.name] - routed.track_y[second.name]) > band - 1e-9:
            continue
        gap = _gap(first, second, widths)
        if gap < space - 1e-9:
            first, second = sorted((first, second), key=lambda piece: (piece.net, piece.name))
            problems.append((first.net, "track", f"trunk {spans(first)} shares a track with {spans(second)} of {second.net}, {gap:.3f} um of Metal2 apart against the least {space:.3f} um"))

    # branches and jogs of two nets one Metal3 space apart, in one column or in neighbouring ones
    metal3 = [shape for shape in _shapes(routed, widths) if shape.layer == "Metal3" and shape.kind == "wire"]
    for first, second in itertools.combinations(metal3, 2):
        if first.net == second.net:
            continue
        across = max(first.left - second.right, second.left - first.right)
        along = max(first.bottom - second.top, second.bottom - first.top)
        space = _space(first.width(), second.width(), max(0.0, -min(across, along)))
        if across > space - 1e-9 or along > space - 1e-9:
            continue
        gap = max(across, along)
        first, second = sorted((first, second), key=lambda wire: (wire.net, wire.what))
        apart = "overlaps" if gap < -1e-9 else "touches" if gap < 1e-9 else f"is {gap:.3f} um from"
        problems.append((first.net, "column", f"Metal3 {first.what} ({first.spans()}) {apart} the {second.what} ({second.spans()}), against the least space of {space:.3f} um"))

    # doglegs off the pin columns
    occupied = {}
    for pin in [*pins, *(pin for piece in routed.pieces for pin in piece.pins)]:
        occupied.setdefault(_grid_index(pin.x), set()).add(pin.net)
    jogs = {(piece.net, _grid_index(x)): x for piece in routed.pieces for x in piece.jogs}
    listed = {(net, _grid_index(x)): x for net, x in routed.doglegs}
    for (net, key), x in sorted({**listed, **jogs}.items()):
        if not _on_grid(x):
            problems.append((net, "dogleg", f"jog at x = {x:g} um is off the {PITCH} um routing grid"))
        elif key in occupied:
            problems.append((net, "dogleg", f"jog at x = {x:g} um is on a pin column of {', '.join(sorted(occupied[key]))}"))
        if (net, key) not in jogs:
            problems.append((net, "dogleg", f"dogleg at x = {x:g} um has no jog"))
        elif (net, key) not in listed:
            problems.append((net, "dogleg", f"jog at x = {x:g} um is not listed as a dogleg"))

    # vias on their own trunks
    for piece in routed.pieces:
        for pin in piece.pins:
            if not on(piece, pin.x):
                problems.append((piece.net, "via", f"branch via at x = {pin.x:g} um is off its trunk {spans(piece)}"))
        for x in piece.jogs:
            if not on(piece, x):
                problems.append((piece.net, "via", f"jog via at x = {x:g} um is off its trunk {spans(piece)}"))
            if not any(x in other.jogs for other in pieces[piece.net] if other is not piece):
                problems.append((piece.net, "via", f"jog via at x = {x:g} um on {piece.name} leads to no other piece"))

    if problems:
        raise ProofError(problems)


def _cut_size(name):
    return {"Via1": tech.rule("V1_a"), "TopVia1": tech.rule("TV1_a")}.get(name, tech.rule("Vn_a"))


def _pad(metal, cut):
    """a square landing pad on a metal around a cut, at least the metal's least width and area"""
    if metal == "TopMetal1":
        return max(tech.rule("TM1_a"), _cut_size(cut) + 2 * tech.rule("TV1_d"))
    enclosure = tech.rule("TV1_c") if cut == "TopVia1" else tech.rule("Vn_c1")
    area = math.sqrt(tech.rule("M1_d" if metal == "Metal1" else "Mn_d"))
    return math.ceil(max(_cut_size(cut) + 2 * enclosure, area) / tech.GRID_UM - 1e-9) * tech.GRID_UM


def _drawn(routed, widths):
    # a plan can be changed after plan() returns it, so it is proven again before any shape
    widths = widths or {}
    prove(routed, [pin for piece in routed.pieces for pin in piece.pins], widths)
    return _shapes(routed, widths)


def draw(canvas, routed, widths=None, keepouts=()):
    """Metal2 trunks, Metal3 branches and jogs, and the via stacks of a plan; a wire over a keepout
    box is refused before any shape is drawn"""
    shapes = _drawn(routed, widths)
    for shape in shapes:
        if shape.run is None:
            continue
        x0, y0, x1, y1 = shape.run
        for keepout in keepouts:
            if db.DBox(x0, y0, x1, y1).overlaps(keepout):
                raise RouterError(f"{shape.net}: {shape.layer} from {x0:g},{y0:g} to {x1:g},{y1:g} crosses a keepout at {keepout}")
    for shape in shapes:
        canvas.box(shape.layer, shape.left, shape.bottom, shape.right, shape.top)


def report(routed, widths=None):
    """{net: {"length_um": {metal: um}, "vias": {cut: count}, "pads": {metal: count}}} of a plan as
    draw() draws it, nets sorted by name and layers up the stack, unused ones left out. A wire
    counts its long side, so two wires of one net that overlap both count in full."""
    found = {}
    for shape in _drawn(routed, widths):
        entry = found.setdefault(shape.net, {"length_um": {}, "vias": {}, "pads": {}})
        if shape.kind == "wire":
            entry["length_um"][shape.layer] = entry["length_um"].get(shape.layer, 0.0) + shape.length()
        else:
            table = entry["vias" if shape.kind == "cut" else "pads"]
            table[shape.layer] = table.get(shape.layer, 0) + 1
    for entry in found.values():
        for key, table in entry.items():
            ordered = sorted(table.items(), key=lambda item: STACK.index(item[0]))
            entry[key] = {layer: round(value, 6) if key == "length_um" else value for layer, value in ordered}
    return dict(sorted(found.items()))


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
