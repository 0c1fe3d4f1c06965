from dataclasses import dataclass

import klayout.db as db

from protrace import devices, ring, tech
from protrace.draw import Canvas, snap_down, snap_up

DUMMY = "dummy"
# a dummy inside a row, wired to the ring net through the tracks like any unit
FILLER = "filler"


@dataclass(frozen=True)
class Group:
    key: str
    drain: str
    gate: str
    source: str
    device: devices.Mos = None


@dataclass(frozen=True)
class ArrayParams:
    """rows of unit transistors; a group without its own device takes the array's"""

    name: str
    device: devices.Mos
    rows: tuple
    groups: tuple
    ports: tuple
    dummies: int = 1
    ring: str = "ptap"
    ring_net: str = "VSS"
    bulk: str = "VSS"
    # matched sets, each a tuple of (group, unit count); a group is NET or NET/OTHER
    matched: tuple = ()
    internal: tuple = ()

    def __post_init__(self):
        keys = [group.key for group in self.groups]
        if any(row and FILLER in (row[0], row[-1]) for row in self.rows):
            raise ValueError(f"{self.name}: a filler cannot end a row")
        missing = [group.key for group in self.groups if group.device is None and self.device is None]
        if missing:
            raise ValueError(f"{self.name}: no device for groups {missing}")
        kinds = {self.unit_device(group.key).kind for group in self.groups}
        if len(kinds) > 1:
            raise ValueError(f"{self.name}: one device kind per array, not {sorted(kinds)}")
        if len(set(keys)) != len(keys):
            raise ValueError(f"{self.name}: group keys repeat")
        unknown = {key for row in self.rows for key in row} - set(keys) - {FILLER}
        if unknown:
            raise ValueError(f"{self.name}: pattern uses undefined groups {sorted(unknown)}")
        if self.ring not in ring.KINDS:
            raise ValueError(f"{self.name}: ring kind {self.ring!r} is not one of {ring.KINDS}")
        if self.dummies < 0:
            raise ValueError(f"{self.name}: dummies must not be negative")
        nets = {self.ring_net, self.bulk} | {getattr(group, pin) for group in self.groups for pin in ("drain", "gate", "source")}
        used = {key for row in self.rows for key in row}
        unused = [group.key for group in self.groups if group.key not in used]
        if unused:
            raise ValueError(f"{self.name}: groups {unused} have no unit in the rows")
        if set(self.ports) | set(self.internal) != nets or set(self.ports) & set(self.internal):
            raise ValueError(f"{self.name}: ports {self.ports} and internal nets {self.internal} differ from the nets {sorted(nets)}")
        for declared in self.matched:
            for spec, units in declared:
                net, _, other = spec.partition("/")
                placed = 0
                for row in self.rows:
                    for key in row:
                        if key == FILLER:
                            continue
                        ends = {self.group(key).drain, self.group(key).source}
                        placed += net in ends and (not other or other in ends - {net})
                if placed != units:
                    raise ValueError(f"{self.name}: matched group {spec} declares {units} units but the rows place {placed}")

    def group(self, key):
        return next(group for group in self.groups if group.key == key)

    def unit_device(self, key):
        return self.group(key).device or self.device

    def placement(self):
        """(key, device) of each unit of each row, dummies included, left to right; a dummy or
        filler takes the device of the unit before it"""
        rows = []
        for row in self.rows:
            units, device = [], None
            for key in row:
                if key != FILLER:
                    device = self.unit_device(key)
                units.append((key, device))
            first, last = units[0][1], units[-1][1]
            rows.append([(DUMMY, first)] * self.dummies + units + [(DUMMY, last)] * self.dummies)
        return rows

    def unit_nets(self, key):
        if key in (DUMMY, FILLER):
            return self.ring_net, self.ring_net, self.ring_net
        group = self.group(key)
        return group.drain, group.gate, group.source


def spice(params, names=None):
    """names: group key -> instance stem, so that units are named as in a block's netlist"""
    names = names or {}
    lines = [f".subckt {params.name} {' '.join(params.ports)}"]
    counts = {}
    for row in params.placement():
        for key, device in row:
            counts[key] = counts.get(key, 0) + 1
            drain, gate, source = params.unit_nets(key)
            if key in (DUMMY, FILLER):
                counts[DUMMY] = counts.get(DUMMY, 0) + (key == FILLER)
                name = f"XDUM{counts[DUMMY]}"
            elif key in names:
                name = f"X{names[key]}_{counts[key]}"
            else:
                name = f"X{key}{counts[key]}"
            lines.append(f"{name} {drain} {gate} {source} {params.bulk} {device.kind} {device.spice_params()}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


class UnitShape:
    """where the kit's PCell puts its active, fingers and source/drain strips"""

    def __init__(self, canvas, cell):
        activ = max(canvas.shapes_um(cell, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.width, self.height = activ[2] - activ[0], activ[3] - activ[1]
        self.fingers = [(box[0], box[2]) for box in canvas.shapes_um(cell, "GatPoly")]
        metal = canvas.shapes_um(cell, "Metal1")
        self.strips = [(box[0] + box[2]) / 2 for box in metal]
        self.strip_width = min(box[2] - box[0] for box in metal)
        if len(self.strips) != len(self.fingers) + 1:
            raise devices.DeviceError(f"{cell.name}: {len(self.strips)} strips for {len(self.fingers)} fingers")

    def strip_role(self, index):
        return "source" if index % 2 == 0 else "drain"


class Dimensions:
    """the heights of the gate strap, the bars and the via pads, from the kit's rules"""

    def __init__(self):
        self.contact = tech.rule("Cnt_a")
        self.cut = tech.rule("V1_a")
        self.metal_endcap = tech.rule("M1_c1")
        self.pad = self.cut / 2 + tech.rule("V1_c1")
        self.wide = self.cut + 2 * tech.rule("V1_c")
        self.track = tech.ROUTING_PITCH_UM
        self.wire = tech.rule("Mn_a")
        self.poly_end = tech.rule("Gat_c")

        poly_over_contact = tech.rule("Cnt_d")
        self.strap = (-self.poly_end - self.contact - 2 * poly_over_contact, -self.poly_end)
        self.gate_bar = (self.strap[0] + poly_over_contact, self.strap[0] + poly_over_contact + self.contact)

    def pitch(self, unit):
        return snap_up(unit.width + 0.42, 0.05)

    def dummy_bar(self, unit):
        low = unit.height + self.poly_end + 0.07
        return low, low + self.contact


def _via(canvas, cut, x, y, size):
    canvas.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _lanes(params, row):
    """the gate nets and the source and drain nets of a row, in the order the units meet them"""
    normal = [key for key, _ in row if key != DUMMY]
    gate_nets = list(dict.fromkeys(params.unit_nets(key)[1] for key in normal))
    sd_nets = list(dict.fromkeys(net for key in normal for net in (params.unit_nets(key)[2], params.unit_nets(key)[0])))
    return gate_nets, sd_nets


def twin_groups(matched, gates=()):
    """nets of one matched set that must be wired alike: equal declared counts, and none of the
    given gate nets (a diode-connected reference carries its gate wiring too)"""
    groups = []
    for declared in matched:
        by_count = {}
        for spec, units in declared:
            net = spec.partition("/")[0]
            if net not in gates:
                by_count.setdefault(units, []).append(net)
        groups += [tuple(nets) for nets in by_count.values() if len(nets) > 1]
    return groups


def references(params):
    """gate nets that are also a drain or source in the array: the diode-connected references"""
    ends = {net for group in params.groups for net in (group.drain, group.source)}
    return {group.gate for group in params.groups if group.gate in ends}


def twins(params):
    """pairs of twin nets of an array, in declared order, then the gates of each twin pair where
    they differ and are no reference (the inputs of a differential pair)"""
    diodes = references(params)
    pairs = [pair for nets in twin_groups(params.matched, diodes) for pair in zip(nets[0::2], nets[1::2])]
    inputs = []
    for first, second in pairs:
        gates = [{group.gate for group in params.groups if group.drain == net} for net in (first, second)]
        if all(len(found) == 1 for found in gates):
            pair = (*gates[0], *gates[1])
            if pair[0] != pair[1] and not set(pair) & diodes and pair not in inputs:
                inputs.append(pair)
    return pairs + inputs


def images(params):
    """net -> its mirror image: twins swap, and so do the other nets of two groups of one device
    that hang on twins the same way (the cascode drains above the two sides of a mirror)"""
    image = {}
    for first, second in twins(params):
        image[first], image[second] = second, first
    grown = True
    while grown:
        grown = False
        for one in params.groups:
            for two in params.groups:
                if params.unit_device(one.key) != params.unit_device(two.key):
                    continue
                ends = [(getattr(one, pin), getattr(two, pin)) for pin in ("drain", "gate", "source")]
                ends = [(net, other) for net, other in ends if net != other]
                if not any(image.get(net) == other for net, other in ends):
                    continue
                if all(image.get(net, other) == other and image.get(other, net) == net for net, other in ends):
                    for net, other in ends:
                        if net not in image:
                            image[net], image[other] = other, net
                            grown = True
    return image


def order_lane(params, nets, shield=None):
    """tracks in mirror order. Twin pairs are nested with the first pair innermost, and a shield
    track at both sides closes the block; a net and its image (the cascode drains of the two
    sides) stand just outside the shields, one at each side, and every other net at the side of
    the first track, so that each twin sees the same neighbours as its twin. The shield is the
    given net, or the first net of no matched set; without one, the images close the block. A
    lane without twins keeps its matched nets between two shield tracks"""
    matched = [spec.partition("/")[0] for declared in params.matched for spec, _ in declared]
    image = images(params)
    pairs = [pair for pair in twins(params) if pair[0] in nets and pair[1] in nets]
    mirrored = [(net, image[net]) for net in nets if image.get(net) in nets and nets.index(net) < nets.index(image[net])]
    mirrored = [pair for pair in mirrored if pair not in pairs and pair[::-1] not in pairs]
    paired = {net for pair in pairs + mirrored for net in pair}
    if not paired and not any(net in matched for net in nets):
        return list(nets)
    others = [net for net in nets if net not in matched and net not in paired]
    if shield is None and others:
        shield = others[0]
    if shield not in others:
        shield = None
    single = [net for net in nets if net in matched and net not in paired]
    outside = [net for net in others if net != shield]
    if not pairs:
        return outside + ([shield] + single + [shield] if shield else single)
    outside += single
    block = [first for first, _ in reversed(pairs)] + [second for _, second in pairs]
    if shield is not None:
        block = [shield] + block + [shield]
    return outside + [first for first, _ in reversed(mirrored)] + block + [second for _, second in mirrored]


def order_gates(params, nets, rows, row):
    """gate tracks of one row of a class. Twin gates (the inputs of a pair) alternate their
    order from row to row when the class has an even number of rows, so that each is as often
    next to the units as next to the row below; with an odd number the ring net takes a track
    between them"""
    if not any(set(pair) <= set(nets) for pair in twins(params)):
        return list(nets)
    lane = order_lane(params, nets)
    if rows % 2 == 0:
        return lane[::-1] if row % 2 else lane
    return lane[: len(lane) // 2] + [params.ring_net] + lane[len(lane) // 2:]


def strip_nets(params, key, device):
    """the nets of a unit's source and drain strips, left to right"""
    drain, _, source = params.unit_nets(key)
    return [source if index % 2 == 0 else drain for index in range(device.ng + 1)]


def middle_shield(params, row):
    """whether a row needs a ring net strip between its two middle units: both ends of the row
    show one net to the dummies, and the two middle units show its image to each other (the
    cascode sources of mirror_sum_n)"""
    units = [(key, device) for key, device in row if key != DUMMY]
    if not units or len(units) % 2:
        return False
    nets = [strip_nets(params, key, device) for key, device in units]
    half = len(nets) // 2
    outer, middle = {nets[0][0], nets[-1][-1]}, {nets[half - 1][-1], nets[half][0]}
    if len(outer) != 1 or len(middle) != 1:
        return False
    return images(params).get(outer.pop()) == middle.pop()


def _classes(placement):
    return [frozenset(device for key, device in row if key != DUMMY) for row in placement]


def row_lanes(params):
    """(gate tracks, source and drain tracks) of every row, each lane from the track nearest the
    units outward; rows of one device class share their lanes, so that a matched net has a
    track in each"""
    placement = params.placement()
    raw = [_lanes(params, row) for row in placement]
    classes = _classes(placement)
    lanes = []
    for index, kind in enumerate(classes):
        gate_nets = list(dict.fromkeys(net for other, (nets, _) in zip(classes, raw) if other == kind for net in nets))
        sd_nets = list(dict.fromkeys(net for other, (_, nets) in zip(classes, raw) if other == kind for net in nets))
        lanes.append((order_gates(params, gate_nets, classes.count(kind), classes[:index].count(kind)), order_lane(params, sd_nets)))
    return lanes


def _draw_row(canvas, params, shapes, size, row_index, row, base, lanes, frame, tracks, dummy_bars):
    """one row of units with its gate tracks below and its source and drain tracks above; every
    row gets the same unit height and lane depths (frame), so that rows repeat at one pitch.
    Strips and gate stubs run across their whole lane, so that every net of a row crosses the
    same tracks; returns the next base and the row's right end"""
    gate_nets, sd_nets = lanes
    height, gate_depth, sd_depth = frame
    sd_first = snap_up(height + 0.45)
    gate_y = [base - size.track * (1 + index) for index in range(len(gate_nets))]
    sd_y = [base + sd_first + size.track * index for index in range(len(sd_nets))]
    for lane, nets, levels in ((0, gate_nets, gate_y), (1, sd_nets, sd_y)):
        for slot, (net, level) in enumerate(zip(nets, levels)):
            tracks[(row_index, lane, slot)] = (net, level, [])
    gate_bottom = base - size.track * gate_depth - size.pad
    sd_top = base + sd_first + size.track * (sd_depth - 1) + size.pad

    x = 0.0
    implants = []
    middle = len(row) // 2 if middle_shield(params, row) else None
    for position, (key, device) in enumerate(row):
        unit_cell, unit = shapes[device]
        if position == middle:
            x = _draw_shield(canvas, params, size, shapes, row, x, base, tracks)
        canvas.place(unit_cell, x, base)
        drain, gate, source = params.unit_nets(key)
        for lo, bottom, hi, top in canvas.shapes_um(unit_cell, "pSD"):
            implants.append((x + lo, base + bottom, x + hi, base + top))

        # strap under the fingers, contacted at each finger
        canvas.box("GatPoly", x + unit.fingers[0][0], base + size.strap[0], x + unit.fingers[-1][1], base + size.strap[1])
        centres = [x + (lo + hi) / 2 for lo, hi in unit.fingers]
        for centre in centres:
            canvas.box("Cont", centre - size.contact / 2, base + size.gate_bar[0], centre + size.contact / 2, base + size.gate_bar[1])
        bar = (centres[0] - size.contact / 2 - size.metal_endcap, centres[-1] + size.contact / 2 + size.metal_endcap)
        canvas.box("Metal1", bar[0], base + size.gate_bar[0], bar[1], base + size.gate_bar[1])
        strips = [x + strip for strip in unit.strips]

        if key == DUMMY:
            low, high = size.dummy_bar(unit)
            top = base + high
            for strip in strips:
                canvas.box("Metal1", strip - size.wide / 2, base + unit.height - 0.1, strip + size.wide / 2, top)
            span = (strips[0] - size.wide / 2, strips[-1] + size.wide / 2)
            canvas.box("Metal1", span[0], base + low, span[1], top)
            outward = -1 if position < len(row) / 2 else 1
            dummy_bars.append((outward, base + size.gate_bar[0], base + size.gate_bar[1], *bar))
            dummy_bars.append((outward, base + low, top, *span))
            x += size.pitch(unit)
            continue

        # gate stub down through its lane
        centre = x + unit.width / 2
        slot = gate_nets.index(gate)
        canvas.box("Metal1", centre - size.wide / 2, gate_bottom, centre + size.wide / 2, base + size.gate_bar[1])
        _via(canvas, "Via1", centre, gate_y[slot], size.cut)
        tracks[(row_index, 0, slot)][2].append(centre)

        # source and drain strips up through their lane
        for index, strip in enumerate(strips):
            net = source if unit.strip_role(index) == "source" else drain
            slot = sd_nets.index(net)
            canvas.box("Metal1", strip - size.wide / 2, base + unit.height - 0.1, strip + size.wide / 2, sd_top)
            _via(canvas, "Via1", strip, sd_y[slot], size.cut)
            tracks[(row_index, 1, slot)][2].append(strip)
        x += size.pitch(unit)

    # one implant over the row, since the units' own are closer than the pSD spacing
    if implants:
        canvas.box("pSD", min(box[0] for box in implants), min(box[1] for box in implants),
                   max(box[2] for box in implants), max(box[3] for box in implants))

    row_top = base + sd_first + size.track * (sd_depth - 1)
    return row_top + size.track * (1 + max(1, gate_depth)), x


def _draw_shield(canvas, params, size, shapes, row, x, base, tracks):
    """a ring net strip between the two middle units, as far from each as a dummy stands from
    the end unit and as long as a dummy's strips, tied to the nearest ring net track below the
    row; returns the x of the next unit"""
    left, right = (shapes[device][1] for _, device in row[len(row) // 2 - 1:len(row) // 2 + 1])
    step = size.pitch(left) - left.strips[-1] + right.strips[0]
    centre = x - size.pitch(left) + left.strips[-1] + step
    ties = [(level, key) for key, (net, level, _) in tracks.items() if net == params.ring_net and level < base]
    if not ties:
        raise devices.DeviceError(f"{params.name}: no {params.ring_net} track below the row to tie the middle shield to")
    level, _ = max(ties)

    # the tie crosses every lane between that track and the row, with their strips and stubs
    lanes = {key[:2] for key, (_, other, _) in tracks.items() if level <= other < base}
    crossed = [(net, strip) for key, (net, _, strips) in tracks.items() if key[:2] in lanes for strip in strips]
    if any(net != params.ring_net and abs(strip - centre) < size.wide + tech.rule("M1_b") for net, strip in crossed):
        raise devices.DeviceError(f"{params.name}: the middle shield at x = {centre:.3f} um is too close to a strip it crosses")

    top = base + size.dummy_bar(shapes[row[0][1]][1])[1]
    canvas.box("Metal1", centre - left.strip_width / 2, level, centre + left.strip_width / 2, top)
    canvas.box("Metal1", centre - size.wide / 2, level - size.pad, centre + size.wide / 2, level + size.pad)
    _via(canvas, "Via1", centre, level, size.cut)
    return x + step


def _draw_tracks(canvas, params, size, tracks, units_right, shield):
    """metal2 tracks, all over one span, with the pins at their left end; a net on several tracks
    meets on a metal3 spine at the right, and the spines stand in mirror order like the tracks"""
    names = [net for net, _, _ in tracks.values()]
    spine_nets = [net for net in dict.fromkeys(names) if names.count(net) > 1]

    # a net whose image has a spine gets one too, so that the two couple alike
    image = images(params)
    spine_nets += [net for net in dict.fromkeys(names) if net not in spine_nets and image.get(net) in spine_nets]
    start = snap_up(units_right + 0.25)
    spine_x = {}
    for index, net in enumerate(order_lane(params, spine_nets, shield)):
        spine_x.setdefault(net, []).append(start + size.track * index)
    pin_x = snap_down(-0.6)
    left = pin_x - 0.25
    right = max([units_right] + [x for xs in spine_x.values() for x in xs]) + size.pad
    pinned = set()
    half = size.wire / 2
    for key in sorted(tracks):
        net, level, _ = tracks[key]
        for x in spine_x.get(net, []):
            _via(canvas, "Via2", x, level, tech.rule("Vn_a"))
        if net in params.ports and net not in pinned:
            canvas.pin("Metal2", net, pin_x - 0.25, level - half, pin_x + 0.25, level + half)
            pinned.add(net)
        canvas.box("Metal2", left, level - half, right, level + half)
    spans = {}
    for net in spine_x:
        levels = [level for name, level, _ in tracks.values() if name == net]
        spans[net] = (min(levels), max(levels))

    # twins on alternating tracks, or a net and its image on tracks of different rows, reach
    # different ends, so both spines take the span of the two to cross the same tracks
    for first, second in image.items():
        if first in spans and second in spans:
            (low, high), (other_low, other_high) = spans[first], spans[second]
            if abs((high - low) - (other_high - other_low)) > tech.GRID_UM / 2:
                spans[first] = spans[second] = (min(low, other_low), max(high, other_high))
    for net, xs in spine_x.items():
        low, high = spans[net]
        for x in xs:
            canvas.box("Metal3", x - half, low - size.pad, x + half, high + size.pad)
    return pinned, left


def draw(params, layout):
    cell = layout.create_cell(params.name)
    canvas = Canvas(layout, cell)
    shapes = {}
    for row in params.placement():
        for _, device in row:
            if device not in shapes:
                unit_cell = devices.pcell(layout, device)
                shapes[device] = (unit_cell, UnitShape(canvas, unit_cell))
    size = Dimensions()

    placement = params.placement()
    classes = _classes(placement)
    lanes = row_lanes(params)
    frame = (
        max(shapes[device][1].height for row in placement for _, device in row),
        max(len(gate_nets) for gate_nets, _ in lanes),
        max(len(sd_nets) for _, sd_nets in lanes),
    )
    tracks, dummy_bars = {}, []
    base, right = 0.0, 0.0
    for row_index, row in enumerate(placement):
        base, end = _draw_row(canvas, params, shapes, size, row_index, row, base, lanes[row_index], frame, tracks, dummy_bars)
        right = max(right, end)

    # alternating gate lanes need the same track below them in every row. The rows above the
    # first have the top source and drain track of the row below, so the first row gets one
    gate_nets, sd_nets = lanes[0]
    if classes.count(classes[0]) % 2 == 0 and any(set(pair) <= set(gate_nets) for pair in twins(params)):
        tracks[(0, 0, frame[1])] = (sd_nets[-1], -size.track * (frame[1] + 1), [])
    shields = [net for _, nets in lanes for net in nets if nets.count(net) > 1]
    pinned, left = _draw_tracks(canvas, params, size, tracks, right, shields[0] if shields else None)

    # guard ring around everything drawn so far
    content = db.Region()
    for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "pSD"):
        content.insert(db.Region(cell.begin_shapes_rec(canvas.index(name))))
    box = content.bbox()
    clearance = 0.45
    inner = (snap_down(box.left * tech.DBU_UM - clearance), snap_down(box.bottom * tech.DBU_UM - clearance),
             snap_up(box.right * tech.DBU_UM + clearance), snap_up(box.top * tech.DBU_UM + clearance))
    outer = ring.draw(canvas, params.ring, inner, params.ring_net)
    ring_middle = ring.WIDTH_UM / 2

    # dummies and the ring net's tracks tie into the ring
    for outward, y0, y1, lo, hi in dummy_bars:
        if outward < 0:
            canvas.box("Metal1", inner[0] - ring_middle, y0, hi, y1)
        else:
            canvas.box("Metal1", lo, y0, inner[2] + ring_middle, y1)
    for net, level, _ in tracks.values():
        if net == params.ring_net:
            ring_x = inner[0] - ring_middle
            canvas.box("Metal2", ring_x - size.pad, level - size.wire / 2, left, level + size.wire / 2)
            _via(canvas, "Via1", ring_x, level, size.cut)
    if params.ring_net in params.ports and params.ring_net not in pinned:
        x, y = snap_down((inner[0] + inner[2]) / 2), inner[1] - ring_middle
        canvas.pin("Metal1", params.ring_net, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    # one thick-oxide region, the well of an ntap ring, and the boundary, whose corner becomes the origin
    oxide = tech.rule("TGO_a")
    canvas.box("ThickGateOx", outer[0] - oxide, outer[1] - oxide, outer[2] + oxide, outer[3] + oxide)
    margin = 0.5
    if params.ring == "ntap":
        well = tech.rule("NW_e1")
        canvas.box("NWell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
        margin = 1.0
    boundary = (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
    canvas.box("prBoundary", *boundary)
    cell.transform(db.Trans(-tech.to_dbu(boundary[0]), -tech.to_dbu(boundary[1])))
    return cell
