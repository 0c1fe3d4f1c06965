import itertools
import math
from dataclasses import dataclass, field

import klayout.db as db

from protrace import ring, router, tech
from protrace.draw import Canvas

PITCH = tech.ROUTING_PITCH_UM
WIRE_UM = router.WIRE_UM
SUPPLIES = ("VDD", "VSS")
# between the parts, the rows and the outer ring
CLEARANCE_UM = 1.0
# wells of two nets: NW.b1 less what the parts' margins already keep
WELL_GAP_UM = 1.5
RING_UM = 1.0
BOUNDARY_MARGIN_UM = 0.5
TIE_UM = 1.0
LEAD_UM = 0.25
SIDES = ("above", "below")


class BlockError(ValueError):
    pass


def _grid(value):
    return round(value / PITCH) * PITCH


def _fine(value):
    return round(round(value / tech.GRID_UM) * tech.GRID_UM, 6)


# parts: a placed cell as the block sees it

@dataclass(frozen=True)
class Part:
    """a cell in its own coordinates, boundary corner at the origin: the shape that each net's pin
    label marks, the metal and vias that a branch must keep clear of, and the box of its rings"""

    name: str
    width: float
    height: float
    ring_net: str
    landings: dict
    blockers: dict
    ring_box: tuple
    ring_metal: tuple = ()
    wells: bool = False

    def centre(self):
        return self.width / 2


@dataclass(frozen=True)
class Landing:
    net: str
    layer: str
    polygon: object

    def box(self):
        box = self.polygon.bbox()
        return box.left, box.bottom, box.right, box.top


def _boxes(region, dbu):
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return tuple(polygon.bbox().to_dtype(dbu) for polygon in pieces.each())


BLOCKING = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1")


def part_of(layout, cell, nets, ring_net):
    """a drawn cell as a part: its boundary must start at the origin, every net needs a pin"""
    dbu = layout.dbu
    boundary = db.Region(cell.shapes(layout.layer(*tech.layer("prBoundary")))).bbox().to_dtype(dbu)
    if boundary.empty() or abs(boundary.left) > 1e-6 or abs(boundary.bottom) > 1e-6:
        raise BlockError(f"{cell.name}: no boundary with its corner at the origin")
    landings = {}
    for net in nets:
        x, y, metal, _ = router.find_pin(layout, cell, net, box=True)
        region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(metal)))).merged()
        point = db.Point(tech.to_dbu(x), tech.to_dbu(y))
        found = [polygon for polygon in region.each() if polygon.inside(point)]
        if not found:
            raise BlockError(f"{cell.name}: the pin of {net} lies on no {metal}")
        landings[net] = Landing(net, metal, found[0].to_dtype(dbu))
    blockers = {}
    for name in BLOCKING:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
        blockers[name] = _boxes(region, dbu)
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    ring_box = activ.bbox().to_dtype(dbu)
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Metal1"))))
    rings = _boxes(activ & metal1, dbu)
    wells = not db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("NWell")))).is_empty()
    return Part(
        cell.name, boundary.width(), boundary.height(), ring_net, landings, blockers,
        (ring_box.left, ring_box.bottom, ring_box.right, ring_box.top), rings, wells,
    )


def _clear(boxes, x0, y0, x1, y1, space):
    return all(
        box.left - x1 >= space - 1e-9 or x0 - box.right >= space - 1e-9
        or box.bottom - y1 >= space - 1e-9 or y0 - box.top >= space - 1e-9
        for box in boxes
    )


def columns(part, net, edge, end=None, width=WIRE_UM):
    """(x, y) on the routing grid where a branch from the part's top or bottom edge lands on the
    net: the branch, its pad and the vias down to the net's metal keep the rules' spaces to
    everything the part has drawn on those layers; end is how far past the landing the branch
    runs, to match a twin's branch"""
    landing = part.landings[net]
    x0, y0, x1, y1 = landing.box()
    reach = router._reach(width)
    if y1 - y0 < 4 * reach:
        y = _fine((y0 + y1) / 2)
    else:
        y = _fine(y1 - reach) if edge == "top" else _fine(y0 + reach)
    found = []
    column = math.ceil((x0 + reach) / PITCH - 1e-9)
    while column * PITCH <= x1 - reach + 1e-9:
        x = column * PITCH
        column += 1
        if not landing.polygon.inside(db.DPoint(x, y)):
            continue
        far = y if end is None else end
        low, high = (min(y, far) - reach, part.height) if edge == "top" else (0.0, max(y, far) + reach)
        if (edge == "top" and low < PITCH) or (edge == "bottom" and high > part.height - PITCH):
            continue
        space = router._space(width, WIRE_UM, high - low)
        if not _clear(part.blockers["Metal3"], x - width / 2, low, x + width / 2, high, space):
            continue
        if not _stack_clear(part, landing.layer, x, y, width):
            continue
        found.append((x, y))
    return found


def _stack_clear(part, layer, x, y, width):
    """the cuts and pads between Metal3 and the landing's metal keep their spaces to the part's own"""
    stack = router.STACK
    low, high = sorted((stack.index(layer), stack.index("Metal3")))
    for index in range(low + 1, high, 2):
        cut = stack[index]
        size = router._cut_size(cut)
        space = tech.rule("V1_b") if cut == "Via1" else tech.rule("Vn_b")
        if cut in part.blockers and not _clear(part.blockers[cut], x - size / 2, y - size / 2, x + size / 2, y + size / 2, space):
            return False
        for metal in (stack[index - 1], stack[index + 1]):
            if metal in (layer, "Metal3") or metal not in part.blockers:
                continue
            side = max(router._pad(metal, cut), width) / 2
            rule = tech.rule("M1_b") if metal == "Metal1" else space
            if not _clear(part.blockers[metal], x - side, y - side, x + side, y + side, rule):
                return False
    return True


# the floorplan

@dataclass(frozen=True)
class Row:
    """parts left to right; faces is the channel that the parts line up against"""

    parts: tuple
    faces: str = "below"

    def __post_init__(self):
        if self.faces not in SIDES:
            raise BlockError(f"row {self.parts}: faces {self.faces!r} is not one of {SIDES}")


@dataclass(frozen=True)
class Floorplan:
    name: str
    rows: tuple
    ports: tuple
    twins: tuple = ()
    widths: dict = field(default_factory=dict)


@dataclass
class Placed:
    part: Part
    x: float
    y: float
    row: int

    def box(self):
        return self.x, self.y, self.x + self.part.width, self.y + self.part.height


@dataclass
class Channel:
    index: int
    bottom: float = 0.0
    top: float = 0.0
    pins: list = field(default_factory=list)
    plan: object = None
    density: int = 0


@dataclass
class Feedthrough:
    """a Metal3 column through a row between two channels, or a port's lead up from the channel
    below the row"""

    net: str
    row: int
    x: float = None
    bottom: float = 0.0
    top: float = 0.0
    port: bool = False
    # a feedthrough that also carries its net's port pin at the row's lower edge
    lead: bool = False


@dataclass
class BlockPlan:
    name: str
    placed: dict
    channels: list
    feedthroughs: list
    ports: dict
    rows: list
    width: float
    height: float
    ring: tuple
    strap: tuple = None
    ties: list = field(default_factory=list)
    leads: list = field(default_factory=list)
    widths: dict = field(default_factory=dict)
    requests: list = field(default_factory=list)


def _nets(parts, ports):
    """net -> parts that hold it, for every net of two parts or more and every signal port"""
    held = {}
    for part in parts.values():
        for net in part.landings:
            held.setdefault(net, []).append(part.name)
    return {
        net: names for net, names in sorted(held.items())
        if net not in SUPPLIES and (len(names) > 1 or net in ports)
    }


def _row_of(floorplan):
    found = {}
    for index, row in enumerate(floorplan.rows):
        for name in row.parts:
            if name in found:
                raise BlockError(f"{floorplan.name}: {name} is placed twice")
            found[name] = index
    return found


def assign(floorplan, parts):
    """the global step: for every net, the channel of each of its part pins, with its side there,
    and the rows it crosses in feedthroughs; a channel k lies between rows k and k + 1"""
    rows = floorplan.rows
    last = len(rows) - 1
    if last < 1:
        raise BlockError(f"{floorplan.name}: a block needs two rows at least")
    row_of = _row_of(floorplan)
    missing = sorted(set(parts) - set(row_of))
    if missing:
        raise BlockError(f"{floorplan.name}: parts missing from the placement: {', '.join(missing)}")
    unknown = sorted(set(row_of) - set(parts))
    if unknown:
        raise BlockError(f"{floorplan.name}: the placement names unknown parts: {', '.join(unknown)}")

    pins, feedthroughs, port_channel = [], [], {}
    for net, names in _nets(parts, floorplan.ports).items():
        used = sorted({row_of[name] for name in names})
        low, high = used[0], used[-1]
        if low == high:
            if low == 0:
                channel = 0
            elif low == last:
                channel = last - 1
            else:
                channel = low if rows[low].faces == "below" else low - 1
            span = [channel]
        else:
            span = list(range(low, high))
        for name in names:
            row = row_of[name]
            if row in span and (row - 1 not in span or rows[row].faces == "below"):
                pins.append((name, net, row, "top"))
            elif row - 1 in span:
                pins.append((name, net, row - 1, "bottom"))
            else:
                raise BlockError(f"{floorplan.name}: net {net} of {name} has pins in no channel")
        for row in range(low + 1, high):
            feedthroughs.append(Feedthrough(net, row))
        # a port comes up beside the channel that holds most of its net's pins, nearest its devices
        if net in floorplan.ports:
            held = [channel for _, other, channel, _ in pins if other == net]
            port_channel[net] = max(span, key=lambda channel: (held.count(channel), -channel))
    return pins, feedthroughs, port_channel


def _gap(left, right):
    """the least space between two neighbours in a row: wells of two nets keep NW.b1"""
    if left.wells and right.wells and left.ring_net != right.ring_net:
        return WELL_GAP_UM
    return CLEARANCE_UM


def _row_x(row, parts, start, slots):
    """x of each part of a row and of each feedthrough column: slot i holds the feedthroughs
    before part i, the last slot those after the last part; returns the row's right end too"""
    names = row.parts
    x, found, columns = start, {}, {}
    for index in range(len(names) + 1):
        nets = slots.get(index, [])
        for order, net in enumerate(nets):
            if net is not None:
                columns[(net, index)] = x + PITCH * (order + 1)
        if index == len(names):
            x += (len(nets) + 1) * PITCH if nets else 0.0
            break
        least = CLEARANCE_UM if index == 0 else _gap(parts[names[index - 1]], parts[names[index]])
        x += max(least, (len(nets) + 1) * PITCH)
        found[names[index]] = x
        x += parts[names[index]].width
    return found, columns, x


def _target(net, channel, where, pins, feedthroughs):
    """the mean x of a net's other pins in one channel, from the parts' centres where a column is
    not chosen yet"""
    xs = [where[name] for name, other, index, _ in pins if other == net and index == channel]
    xs += [
        item.x for item in feedthroughs
        if item.net == net and item.x is not None and channel in ((item.row,) if item.port else (item.row - 1, item.row))
    ]
    return sum(xs) / len(xs) if xs else 0.0


def _neighbours(width):
    """columns at each side of a branch of this width that no plain branch may take"""
    clearance = width / 2 + WIRE_UM / 2 + router._space(width, WIRE_UM)
    return math.ceil(clearance / PITCH - 1e-9) - 1


def _request_order(requests, partner):
    """a part's pin requests: twin pairs first, each second right after its first, then the
    others, each group by target"""
    requests = sorted(requests, key=lambda item: (item[3], item[0]))
    seconds = set(partner.values())
    ordered = []
    for request in requests:
        if request[0] in partner:
            ordered.append(request)
            ordered += [item for item in requests if item[0] == partner[request[0]] and item[1:3] == request[1:3]]
    ordered += [item for item in requests if item not in ordered and item[0] not in seconds]
    ordered += [item for item in requests if item not in ordered]
    return ordered


def _choose_columns(floorplan, parts, pins, placed, feedthroughs):
    """a column on each part for each of its pins, nearest the mean of the net's other pins in
    that channel; twins take neighbouring columns, the first twin on the left"""
    partner = dict(floorplan.twins)
    centres = {name: item.x + item.part.centre() for name, item in placed.items()}
    chosen = {}
    for name, item in placed.items():
        requests = []
        for part_name, net, channel, side in pins:
            if part_name != name:
                continue
            target = _target(net, channel, centres, [pin for pin in pins if pin[0] != name], feedthroughs)
            requests.append((net, channel, side, target))
        used = set()
        done = set()
        for net, channel, side, target in _request_order(requests, partner):
            if net in done:
                continue
            edge = "bottom" if side == "top" else "top"
            width = floorplan.widths.get(net, WIRE_UM)
            options = {_grid(x + item.x): y for x, y in columns(item.part, net, edge, width=width)}
            second = partner.get(net)
            pair = next((request for request in requests if request[0] == second and request[1:3] == (channel, side)), None)
            if pair:
                others = {_grid(x + item.x): y for x, y in columns(item.part, second, edge, width=floorplan.widths.get(second, WIRE_UM))}
                fits = [x for x in options if x + PITCH in others and x not in used and x + PITCH not in used]
                if not fits:
                    raise BlockError(f"{floorplan.name}: twins {net} and {second} of {name} have no two neighbouring free columns from its {edge} edge")
                x = min(fits, key=lambda value: (abs(value + PITCH / 2 - target), value))
                chosen[(name, net)] = (x, options[x], item.part.landings[net].layer)
                chosen[(name, second)] = (x + PITCH, others[x + PITCH], item.part.landings[second].layer)
                # the columns beside a twin pair stay empty, so that both twins have the same neighbours
                used |= {x - PITCH, x, x + PITCH, x + 2 * PITCH}
                done |= {net, second}
                continue
            reach = _neighbours(width)
            fits = [x for x in options if all(x + step * PITCH not in used for step in range(-reach, reach + 1))]
            if not fits:
                raise BlockError(f"{floorplan.name}: net {net} of {name} has no free column from its {edge} edge")
            x = min(fits, key=lambda value: (abs(value - target), value))
            chosen[(name, net)] = (x, options[x], item.part.landings[net].layer)
            used |= {x + step * PITCH for step in range(-reach, reach + 1)}
            done.add(net)
    return chosen


def _route(name, index, pins, widths, twins, **edges):
    try:
        return router.plan(pins, widths=widths, twins=twins, **edges)
    except router.RouterError as error:
        raise BlockError(f"{name}: channel {index} cannot be routed: {error}") from None


def _trial_height(name, index, pins, widths, twins):
    """the channel height that its tracks need, from the columns and sides alone"""
    probe = [router.Pin(pin.net, pin.x, pin.side, 1e4 if pin.side == "top" else -1e4, pin.layer) for pin in pins]
    return _route(name, index, probe, widths, twins).height


def place(floorplan, parts):
    """positions of the parts, the feedthrough columns, every channel's pins and plan, the ring
    ties and the outer ring; refuses a floorplan that cannot be built, naming the block"""
    name = floorplan.name
    for part in parts.values():
        if not (tech.on_grid(part.width, PITCH) and tech.on_grid(part.height, PITCH)):
            raise BlockError(f"{name}: {part.name} is {part.width:g} x {part.height:g} um, off the {PITCH} um grid")
    pins, feedthroughs, port_channel = assign(floorplan, parts)
    rows = floorplan.rows
    partner = dict(floorplan.twins)

    # left margin: the outer ring, then the VDD strap; a port comes up in a gap of the row above
    # its channel, like the lower end of a feedthrough, or on a feedthrough of its net there
    inner = BOUNDARY_MARGIN_UM + RING_UM
    left = inner + CLEARANCE_UM
    strap = (left, left + TIE_UM)
    start = strap[1] + CLEARANCE_UM
    for net, channel in port_channel.items():
        through = next((item for item in feedthroughs if item.net == net and item.row == channel), None)
        if through is not None:
            through.lead = True
        else:
            feedthroughs.append(Feedthrough(net, channel, port=True))

    # feedthroughs go to the slot of their row nearest their pins, estimated without any
    centres = {}
    for row in rows:
        found, _, _ = _row_x(row, parts, start, {})
        centres.update({part: x + parts[part].width / 2 for part, x in found.items()})
    slots = {index: {} for index in range(len(rows))}

    def alike(one, other):
        return one.row == other.row and one.port == other.port

    for item in feedthroughs:
        if item.net in partner.values() and any(other.net == _first(partner, item.net) and alike(other, item) for other in feedthroughs):
            continue
        channels_of = (item.row,) if item.port else (item.row - 1, item.row)
        xs = [centres[part] for part, net, channel, _ in pins if net == item.net and channel in channels_of]
        target = sum(xs) / len(xs) if xs else centres[rows[item.row].parts[0]]
        names = rows[item.row].parts
        edges = [centres[names[0]] - parts[names[0]].width / 2]
        edges += [centres[part] + parts[part].width / 2 for part in names]
        slot = min(range(len(edges)), key=lambda index: (abs(edges[index] - target), index))
        slots[item.row].setdefault(slot, []).append(item.net)
        if item.net in partner and any(other.net == partner[item.net] and alike(other, item) for other in feedthroughs):
            slots[item.row][slot].append(partner[item.net])
    for row in slots.values():
        for slot, nets in row.items():
            row[slot] = _spaced(nets, partner, floorplan.widths)

    # final x
    placed, ends = {}, []
    for index, row in enumerate(rows):
        found, columns_x, end = _row_x(row, parts, start, slots[index])
        for part, x in found.items():
            placed[part] = Placed(parts[part], x, 0.0, index)
        for item in feedthroughs:
            if item.row == index:
                item.x = next(x for (net, _), x in columns_x.items() if net == item.net)
        ends.append(end)
    width = max(ends) + CLEARANCE_UM + RING_UM + BOUNDARY_MARGIN_UM
    width = math.ceil(width / PITCH - 1e-9) * PITCH

    # columns on the parts, and each channel's pins without their heights
    chosen = _choose_columns(floorplan, parts, pins, placed, feedthroughs)
    channels = [Channel(index) for index in range(len(rows) - 1)]
    requests = _channel_pins(len(channels), pins, chosen, feedthroughs, placed)
    heights = [_trial_height(name, index, requests[index], floorplan.widths, floorplan.twins) for index in range(len(channels))]

    # rows and channels stacked from the bottom
    y = inner + CLEARANCE_UM
    row_y = [None] * len(rows)
    for index in range(len(rows) - 1, -1, -1):
        tallest = max(parts[part].height for part in rows[index].parts)
        row_y[index] = (y, y + tallest)
        for part in rows[index].parts:
            item = placed[part]
            item.y = y if rows[index].faces == "below" else y + tallest - item.part.height
        y += tallest
        if index:
            channels[index - 1].bottom, channels[index - 1].top = y, y + heights[index - 1]
            y += heights[index - 1]
    height = math.ceil((y + CLEARANCE_UM + RING_UM + BOUNDARY_MARGIN_UM) / PITCH - 1e-9) * PITCH

    # the pins with their heights, and every channel routed
    leads, ports = [], {}
    for item in feedthroughs:
        item.bottom, item.top = row_y[item.row]
        if item.port or item.lead:
            leads.append((item.net, item.x, item.bottom))
            ports[item.net] = (item.row, item.x)
    for channel, found in zip(channels, _channel_pins(len(channels), pins, chosen, feedthroughs, placed)):
        channel.pins = found
    for channel in channels:
        channel.plan = _route(name, channel.index, channel.pins, floorplan.widths, floorplan.twins, top=channel.top, bottom=channel.bottom)
        channel.density = router.density(channel.pins)

    _equalize(floorplan, placed, channels, feedthroughs)

    ring = (inner - RING_UM, inner - RING_UM, width - inner + RING_UM, height - inner + RING_UM)
    result = BlockPlan(name, placed, channels, feedthroughs, ports, row_y, width, height, ring, strap, [], leads, dict(floorplan.widths), pins)
    result.ties = ties(result, floorplan)
    prove(result, floorplan)
    return result


def _channel_pins(count, pins, chosen, feedthroughs, placed):
    """each channel's pins: the parts' at their landings, and each feedthrough's at the edges of
    its row, or at the lower edge alone for a port's lead"""
    found = [[] for _ in range(count)]
    for part, net, channel, side in pins:
        x, local, layer = chosen[(part, net)]
        found[channel].append(router.Pin(net, x, side, _fine(placed[part].y + local), layer))
    for item in feedthroughs:
        if not item.port:
            found[item.row - 1].append(router.Pin(item.net, item.x, "bottom", item.top, "Metal3"))
        found[item.row].append(router.Pin(item.net, item.x, "top", item.bottom, "Metal3"))
    return found


def _wiring(channels, feedthroughs, widths):
    """per net the length on each metal and the count of each cut that the channels' router and
    the feedthroughs drew"""
    nets = {}

    def add(net, kind, key, value):
        entry = nets.setdefault(net, {"length_um": {}, "vias": {}})
        entry[kind][key] = round(entry[kind].get(key, 0) + value, 6)

    for channel in channels:
        for net, wiring in router.report(channel.plan, widths).items():
            for kind in ("length_um", "vias"):
                for key, value in wiring.get(kind, {}).items():
                    add(net, kind, key, value)
    for item in feedthroughs:
        if not item.port:
            add(item.net, "length_um", "Metal3", item.top - item.bottom)
    return dict(sorted(nets.items()))


def _equalize(floorplan, placed, channels, feedthroughs):
    """twins get equal Metal3: the shorter net's branch into one of its parts runs on past its
    landing by the difference, where the part leaves that column free"""
    widths = floorplan.widths
    for first, second in floorplan.twins:
        totals = {net: entry["length_um"].get("Metal3", 0.0) for net, entry in _wiring(channels, feedthroughs, widths).items()}
        if first not in totals or second not in totals:
            continue
        difference = round(totals[second] - totals[first], 6)
        if abs(difference) < tech.GRID_UM / 2:
            continue
        net, amount = (first, difference) if difference > 0 else (second, -difference)
        for channel, (index, pin) in ((channel, found) for channel in channels for found in enumerate(channel.pins)):
            if pin.net != net or pin.end is not None:
                continue
            row = channel.index if pin.side == "top" else channel.index + 1
            item = next((
                item for item in placed.values()
                if item.row == row and net in item.part.landings and item.x < pin.x < item.x + item.part.width
            ), None)
            if item is None:
                continue
            local = pin.y - item.y
            end = local + amount if pin.side == "top" else local - amount
            edge = "bottom" if pin.side == "top" else "top"
            found = columns(item.part, net, edge, end=end, width=widths.get(net, WIRE_UM))
            if any(abs(x + item.x - pin.x) < 1e-6 for x, _ in found):
                channel.pins[index] = router.Pin(pin.net, pin.x, pin.side, pin.y, pin.layer, _fine(item.y + end))
                channel.plan = _route(floorplan.name, channel.index, channel.pins, widths, floorplan.twins, top=channel.top, bottom=channel.bottom)
                break
        else:
            raise BlockError(f"{floorplan.name}: twins {first} and {second} differ by {amount:g} um of Metal3 and no branch of {net} can run on")


def _spaced(nets, partner, widths=None):
    """nets in columns, with an empty column at each side of a twin pair and two between pairs,
    and at each side of a wide net as many as its width needs"""
    found = []
    for net in nets:
        reach = _neighbours((widths or {}).get(net, WIRE_UM))
        if reach:
            found += [None] * reach + [net] + [None] * reach
            continue
        if net in partner.values() and found and found[-1] == _first(partner, net):
            found += [net, None]
        elif net in partner:
            if found and (found[-1] is not None or (len(found) > 1 and found[-2] in partner.values())):
                found.append(None)
            found.append(net)
        else:
            found.append(net)
    return found


def _first(partner, second):
    return next(first for first, other in partner.items() if other == second)


# ring ties

def _side(item, which):
    """y intervals, in the block, of a placed part's ring metal on its left or right outer edge"""
    part = item.part
    edge = part.ring_box[0] if which == "left" else part.ring_box[2]
    found = []
    for box in part.ring_metal:
        if abs((box.left if which == "left" else box.right) - edge) < 1e-6:
            found.append((item.y + box.bottom, item.y + box.top))
    merged = []
    for low, high in sorted(found):
        if merged and low <= merged[-1][1] + 1e-6:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return item.x + edge, merged


def _band(intervals, faces):
    """a tie's y band inside every interval list, at the end nearest the row's facing channel"""
    common = intervals[0]
    for other in intervals[1:]:
        common = [(max(a, c), min(b, d)) for a, b in common for c, d in other if min(b, d) - max(a, c) >= TIE_UM - 1e-9]
    common = [(low, high) for low, high in common if high - low >= TIE_UM - 1e-9]
    if not common:
        return None
    if faces == "below":
        low = min(low for low, _ in common)
        return low, low + TIE_UM
    high = max(high for _, high in common)
    return high - TIE_UM, high


def ties(plan, floorplan):
    """Metal1 ties that join the rings of neighbouring parts of one supply, the VSS rows to the
    outer ring and the VDD rows to the strap; every supply part must be reached"""
    name = floorplan.name
    inner_left = plan.ring[0] + RING_UM
    inner_right = plan.ring[2] - RING_UM
    found, strap_y = [], []
    for index, row in enumerate(floorplan.rows):
        items = [plan.placed[part] for part in row.parts]
        runs, run = [], [items[0]]
        for item in items[1:]:
            if item.part.ring_net == run[-1].part.ring_net:
                run.append(item)
            else:
                runs.append(run)
                run = [item]
        runs.append(run)
        for run in runs:
            net = run[0].part.ring_net
            if net not in SUPPLIES:
                continue
            for first, second in zip(run, run[1:]):
                right, first_side = _side(first, "right")
                left, second_side = _side(second, "left")
                band = _band([first_side, second_side], row.faces)
                if band is None:
                    raise BlockError(f"{name}: the rings of {first.part.name} and {second.part.name} face each other nowhere to tie")
                found.append((f"ring tie {first.part.name} to {second.part.name}", net, (right - RING_UM / 2, band[0], left + RING_UM / 2, band[1])))
            ends = []
            if run[0] is items[0]:
                ends.append(("left", run[0]))
            if run[-1] is items[-1] and net == "VSS":
                ends.append(("right", run[-1]))
            if not ends:
                names = ", ".join(item.part.name for item in run)
                raise BlockError(f"{name}: the {net} rings of {names} reach no end of row {index} to be tied")
            for which, item in ends:
                edge, intervals = _side(item, which)
                band = _band([intervals], row.faces)
                if band is None:
                    raise BlockError(f"{name}: the ring of {item.part.name} has no {which} side to tie")
                if which == "right":
                    found.append((f"ring tie {item.part.name} to the outer ring", net, (edge - RING_UM / 2, band[0], inner_right + RING_UM / 2, band[1])))
                elif net == "VSS":
                    found.append((f"ring tie {item.part.name} to the outer ring", net, (inner_left - RING_UM / 2, band[0], edge + RING_UM / 2, band[1])))
                else:
                    found.append((f"ring tie {item.part.name} to the VDD strap", net, (plan.strap[0], band[0], edge + RING_UM / 2, band[1])))
                    strap_y.append(band)
    if strap_y:
        box = (plan.strap[0], min(low for low, _ in strap_y), plan.strap[1], max(high for _, high in strap_y))
        for what, net, tie in found:
            if net == "VSS" and tie[0] < box[2] and tie[2] > box[0] and tie[1] < box[3] and tie[3] > box[1]:
                raise BlockError(f"{name}: {what} crosses the VDD strap; the VDD rows must stand together at the top")
        found.append(("VDD strap", "VDD", box))
    return found


# the block's own proof

def prove(plan, floorplan):
    """refuse a plan with overlapping parts, parts in a channel, a pin on the wrong side of its
    channel, a feedthrough over a part, or a net that falls apart across the channels"""
    name = plan.name
    problems = []
    boxes = {part: item.box() for part, item in plan.placed.items()}
    for (first, one), (second, other) in itertools.combinations(sorted(boxes.items()), 2):
        if one[0] < other[2] - 1e-9 and other[0] < one[2] - 1e-9 and one[1] < other[3] - 1e-9 and other[1] < one[3] - 1e-9:
            problems.append(f"instances {first} and {second} overlap")
    inner = (plan.ring[0] + RING_UM, plan.ring[1] + RING_UM, plan.ring[2] - RING_UM, plan.ring[3] - RING_UM)
    for part, box in sorted(boxes.items()):
        if box[0] < inner[0] - 1e-9 or box[1] < inner[1] - 1e-9 or box[2] > inner[2] + 1e-9 or box[3] > inner[3] + 1e-9:
            problems.append(f"{part} reaches into the outer ring")
        for channel in plan.channels:
            if box[1] < channel.top - 1e-9 and channel.bottom < box[3] - 1e-9:
                problems.append(f"{part} reaches into channel {channel.index}")

    for channel in plan.channels:
        for pin in channel.pins:
            if pin.side == "top" and pin.y < channel.top - 1e-9:
                problems.append(f"channel {channel.index}: the top pin of {pin.net} at x = {pin.x:g} um lies at y = {pin.y:g} um, below the channel's upper edge at {channel.top:g} um")
            if pin.side == "bottom" and pin.y > channel.bottom + 1e-9:
                problems.append(f"channel {channel.index}: the bottom pin of {pin.net} at x = {pin.x:g} um lies at y = {pin.y:g} um, above the channel's lower edge at {channel.bottom:g} um")
        try:
            router.prove(channel.plan, channel.pins, plan.widths)
        except router.ProofError as error:
            problems.append(f"channel {channel.index}: {error}")

    # feedthroughs in the gaps of their row, each joining a pin of its net in both channels
    seen = set()
    for item in plan.feedthroughs:
        if item.x is None or not tech.on_grid(item.x, PITCH):
            problems.append(f"the feedthrough of {item.net} in row {item.row} is off the {PITCH} um grid")
            continue
        if (item.row, round(item.x / PITCH)) in seen:
            problems.append(f"two feedthroughs on one column x = {item.x:g} um in row {item.row}")
        seen.add((item.row, round(item.x / PITCH)))
        for part, box in sorted(boxes.items()):
            half = plan.widths.get(item.net, WIRE_UM) / 2
            if plan.placed[part].row == item.row and box[0] - half < item.x < box[2] + half:
                problems.append(f"the feedthrough of {item.net} at x = {item.x:g} um crosses {part}")
        ends = [(item.row, "top", item.bottom)] if item.port else [(item.row - 1, "bottom", item.top), (item.row, "top", item.bottom)]
        for channel, side, y in ends:
            if not any(pin.net == item.net and abs(pin.x - item.x) < 1e-6 and pin.side == side and abs(pin.y - y) < 1e-6 for pin in plan.channels[channel].pins):
                problems.append(f"the feedthrough of {item.net} at x = {item.x:g} um meets no {side} pin in channel {channel}")

    # every net whole: its part pins joined through channels and feedthroughs
    nets = {}
    for part, net, channel, side in plan.requests:
        nets.setdefault(net, []).append((part, channel, side))
    for net, held in sorted(nets.items()):
        group = {}

        def root(key):
            while group.setdefault(key, key) != key:
                key = group[key]
            return key

        for item in plan.feedthroughs:
            if item.net == net and not item.port:
                group[root(item.row - 1)] = root(item.row)
        for part, channel, side in held:
            item = plan.placed.get(part)
            if item is None:
                problems.append(f"net {net}: {part} is not placed")
                continue
            x0, _, x1, _ = item.box()
            if not any(pin.net == net and pin.side == side and x0 < pin.x < x1 for pin in plan.channels[channel].pins):
                problems.append(f"net {net}: the pin of {part} is in no channel")
        parts = {root(channel) for _, channel, _ in held}
        if net in plan.ports:
            parts.add(root(plan.ports[net][0]))
        if len(parts) > 1:
            problems.append(f"net {net} falls apart into {len(parts)} parts across the channels")
    if problems:
        raise BlockError(f"{name}: plan refused: " + "; ".join(problems))


# drawing

def draw(plan, floorplan, layout, children):
    """the block's cell: the parts as instances, the channels, the feedthroughs, the port leads,
    the ring ties and the outer ring"""
    cell = layout.create_cell(plan.name)
    canvas = Canvas(layout, cell)
    for part, item in plan.placed.items():
        cell.insert(db.DCellInstArray(children[part].cell_index(), db.DTrans(item.x, item.y)))

    for channel in plan.channels:
        router.draw(canvas, channel.plan, plan.widths)
    for item in plan.feedthroughs:
        if not item.port:
            half = plan.widths.get(item.net, WIRE_UM) / 2
            canvas.box("Metal3", item.x - half, item.bottom, item.x + half, item.top)

    # port leads, and the other nets named on a trunk
    for net, x, y in plan.leads:
        half = plan.widths.get(net, WIRE_UM) / 2
        canvas.box("Metal3", x - half, y - LEAD_UM, x + half, y + LEAD_UM)
        canvas.pin("Metal3", net, x - half, y - LEAD_UM, x + half, y + LEAD_UM)
    named = set(plan.ports) | set(SUPPLIES)

    # a part's own inner nets keep their names in the block, so that resistor strings are traced
    # up to them as in the part alone
    routed = named | {pin.net for channel in plan.channels for pin in channel.pins}
    for part, item in plan.placed.items():
        child = children[part]
        for metal in router.STACK[::2]:
            labels = child.shapes(layout.layer(*tech.layer(metal, "text")))
            for text in labels.each(db.Shapes.STexts):
                if text.text_string not in routed and text.text_string not in item.part.landings:
                    position = text.text_pos
                    canvas.text(metal, text.text_string, item.x + position.x * layout.dbu, item.y + position.y * layout.dbu, purpose="text")
    for channel in plan.channels:
        for piece in channel.plan.pieces:
            if piece.net not in named:
                canvas.text("Metal2", piece.net, _fine((piece.left + piece.right) / 2), channel.plan.track_y[piece.name], purpose="text")
                named.add(piece.net)

    # supplies
    for _, _, box in plan.ties:
        canvas.box("Metal1", *box)
    x0, y0, x1, y1 = plan.ring
    ring.draw(canvas, "ptap", (x0 + RING_UM, y0 + RING_UM, x1 - RING_UM, y1 - RING_UM), "VSS")
    x, y = _grid((x0 + x1) / 2), y0 + RING_UM / 2
    canvas.pin("Metal1", "VSS", x - LEAD_UM, y - LEAD_UM, x + LEAD_UM, y + LEAD_UM)
    strap = next((box for what, _, box in plan.ties if what == "VDD strap"), None)
    if strap is not None:
        x, y = _grid((strap[0] + strap[2]) / 2), _grid((strap[1] + strap[3]) / 2)
        canvas.pin("Metal1", "VDD", x - LEAD_UM, y - LEAD_UM, x + LEAD_UM, y + LEAD_UM)
    canvas.box("prBoundary", 0.0, 0.0, plan.width, plan.height)
    return cell


def report(plan, floorplan):
    """per channel its tracks against its density, per net the wiring the router and the
    feedthroughs drew, and every shape drawn outside the router"""
    outside = [
        {"what": f"port lead of {net}", "net": net, "layer": "Metal3", "box_um": [x - plan.widths.get(net, WIRE_UM) / 2, y - LEAD_UM, x + plan.widths.get(net, WIRE_UM) / 2, y + LEAD_UM]}
        for net, x, y in plan.leads
    ]
    outside += [{"what": what, "net": net, "layer": "Metal1", "box_um": [round(value, 6) for value in box]} for what, net, box in plan.ties]
    outside.append({"what": "outer ptap ring", "net": "VSS", "layer": "Activ, Metal1", "box_um": list(plan.ring)})
    return {
        "cell": plan.name,
        "size_um": [plan.width, plan.height],
        "parts": {part: {"x_um": item.x, "y_um": item.y, "row": item.row} for part, item in sorted(plan.placed.items())},
        "channels": [
            {"channel": channel.index, "tracks": channel.plan.tracks, "density": channel.density,
             "bottom_um": channel.bottom, "top_um": channel.top, "doglegs": len(channel.plan.doglegs)}
            for channel in plan.channels
        ],
        "feedthroughs": [{"net": item.net, "row": item.row, "x_um": item.x} for item in plan.feedthroughs if not item.port],
        "ports": {net: {"row": row, "x_um": x} for net, (row, x) in sorted(plan.ports.items())},
        "nets": _wiring(plan.channels, plan.feedthroughs, plan.widths),
        "outside_router": outside,
    }


@dataclass(frozen=True)
class BlockParams:
    """a block drawn from its parts: the sized circuit gives the netlist, each part's parameter
    object its cell, and the floorplan where they go"""

    name: str
    circuit: object
    parts: dict
    floorplan: Floorplan
    made: dict = field(default_factory=dict, compare=False, repr=False)

    @property
    def ports(self):
        return self.circuit.ports

    @property
    def matched(self):
        """each part's matched sets, confined to that part's instance"""
        sets = []
        for part, params in self.parts.items():
            for declared in params.matched:
                sets.append(tuple((f"{group}@{part}", units) for group, units in declared))
        return tuple(sets)

    @property
    def twins(self):
        return self.floorplan.twins

    def ring_net(self, part):
        params = self.parts[part]
        return getattr(params, "ring_net", None) or params.bulk

    def draw(self, layout):
        children, parts = {}, {}
        for part, params in self.parts.items():
            children[part] = params.draw(layout)
            nets = [net for net in params.ports if net not in SUPPLIES]
            parts[part] = part_of(layout, children[part], nets, self.ring_net(part))
        plan = place(self.floorplan, parts)
        self.made["plan"] = plan
        return draw(plan, self.floorplan, layout, children)

    def spice(self):
        from protrace import amplifier

        return amplifier.spice(self.circuit)

    def reports(self):
        import json

        plan = self.made.get("plan")
        if plan is None:
            raise BlockError(f"{self.name}: the routing report needs the drawn block")
        return {f"route/{self.name}.json": json.dumps(report(plan, self.floorplan), indent=2) + "\n"}
