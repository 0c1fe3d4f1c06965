from dataclasses import dataclass

import klayout.db as db

from protrace import devices, ring, tech
from protrace.draw import Canvas, snap_down, snap_up

DUMMY = "dummy"


@dataclass(frozen=True)
class Group:
    key: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class ArrayParams:
    name: str
    device: devices.Mos
    rows: tuple
    groups: tuple
    ports: tuple
    dummies: int = 1
    ring: str = "ptap"
    ring_net: str = "VSS"
    bulk: str = "VSS"
    # matched sets, each a tuple of (drain net, unit count)
    matched: tuple = ()

    def __post_init__(self):
        keys = [group.key for group in self.groups]
        if len(set(keys)) != len(keys):
            raise ValueError(f"{self.name}: group keys repeat")
        unknown = {key for row in self.rows for key in row} - set(keys)
        if unknown:
            raise ValueError(f"{self.name}: pattern uses undefined groups {sorted(unknown)}")
        if self.ring not in ring.KINDS:
            raise ValueError(f"{self.name}: ring kind {self.ring!r} is not one of {ring.KINDS}")
        if self.dummies < 0:
            raise ValueError(f"{self.name}: dummies must not be negative")
        nets = {self.ring_net, self.bulk} | {getattr(group, pin) for group in self.groups for pin in ("drain", "gate", "source")}
        if set(self.ports) - nets or nets - set(self.ports):
            raise ValueError(f"{self.name}: ports {self.ports} differ from the nets {sorted(nets)}")
        for declared in self.matched:
            for net, units in declared:
                placed = sum(self.group(key).drain == net for row in self.rows for key in row)
                if placed != units:
                    raise ValueError(f"{self.name}: matched net {net} declares {units} units but the rows place {placed}")

    def group(self, key):
        return next(group for group in self.groups if group.key == key)

    def placement(self):
        """unit keys of each row, dummies included, left to right"""
        return [[DUMMY] * self.dummies + list(row) + [DUMMY] * self.dummies for row in self.rows]

    def unit_nets(self, key):
        if key == DUMMY:
            return self.ring_net, self.ring_net, self.ring_net
        group = self.group(key)
        return group.drain, group.gate, group.source


def spice(params):
    lines = [f".subckt {params.name} {' '.join(params.ports)}"]
    counts = {}
    for row in params.placement():
        for key in row:
            counts[key] = counts.get(key, 0) + 1
            drain, gate, source = params.unit_nets(key)
            name = f"XDUM{counts[key]}" if key == DUMMY else f"X{key}{counts[key]}"
            lines.append(f"{name} {drain} {gate} {source} {params.bulk} {params.device.kind} {params.device.spice_params()}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


class UnitShape:
    """where the kit's PCell puts its active, fingers and source/drain strips"""

    def __init__(self, canvas, cell):
        activ = max(canvas.shapes_um(cell, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.width, self.height = activ[2] - activ[0], activ[3] - activ[1]
        self.fingers = [(box[0], box[2]) for box in canvas.shapes_um(cell, "GatPoly")]
        self.strips = [(box[0] + box[2]) / 2 for box in canvas.shapes_um(cell, "Metal1")]
        if len(self.strips) != len(self.fingers) + 1:
            raise devices.DeviceError(f"{cell.name}: {len(self.strips)} strips for {len(self.fingers)} fingers")

    def strip_role(self, index):
        return "source" if index % 2 == 0 else "drain"


class Dimensions:
    """unit pitch and the heights of the gate strap, the bars and the via pads, from the kit's rules"""

    def __init__(self, unit):
        self.contact = tech.rule("Cnt_a")
        self.cut = tech.rule("V1_a")
        self.metal_endcap = tech.rule("M1_c1")
        self.pad = self.cut / 2 + tech.rule("V1_c1")
        self.wide = self.cut + 2 * tech.rule("V1_c")
        self.pitch = snap_up(unit.width + 0.42, 0.05)
        self.track = tech.ROUTING_PITCH_UM
        self.wire = tech.rule("Mn_a")

        poly_end = tech.rule("Gat_c")
        poly_over_contact = tech.rule("Cnt_d")
        self.strap = (-poly_end - self.contact - 2 * poly_over_contact, -poly_end)
        self.gate_bar = (self.strap[0] + poly_over_contact, self.strap[0] + poly_over_contact + self.contact)
        self.dummy_bar = (unit.height + poly_end + 0.07, unit.height + poly_end + 0.07 + self.contact)
        self.sd_first = snap_up(unit.height + 0.45)


def _via(canvas, cut, x, y, size):
    canvas.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _draw_row(canvas, params, unit_cell, unit, size, row_index, row, base, tracks, dummy_bars):
    """one row of units with its gate tracks below and its source and drain tracks above; returns the next base"""
    normal = [key for key in row if key != DUMMY]
    gate_nets = list(dict.fromkeys(params.group(key).gate for key in normal))
    sd_nets = list(dict.fromkeys(net for key in normal for net in (params.group(key).source, params.group(key).drain)))
    gate_y = {net: base - size.track * (1 + index) for index, net in enumerate(gate_nets)}
    sd_y = {net: base + size.sd_first + size.track * index for index, net in enumerate(sd_nets)}

    for position, key in enumerate(row):
        x = position * size.pitch
        canvas.place(unit_cell, x, base)
        drain, gate, source = params.unit_nets(key)

        # strap under the fingers, contacted at each finger
        canvas.box("GatPoly", x + unit.fingers[0][0], base + size.strap[0], x + unit.fingers[-1][1], base + size.strap[1])
        centres = [x + (lo + hi) / 2 for lo, hi in unit.fingers]
        for centre in centres:
            canvas.box("Cont", centre - size.contact / 2, base + size.gate_bar[0], centre + size.contact / 2, base + size.gate_bar[1])
        bar = (centres[0] - size.contact / 2 - size.metal_endcap, centres[-1] + size.contact / 2 + size.metal_endcap)
        canvas.box("Metal1", bar[0], base + size.gate_bar[0], bar[1], base + size.gate_bar[1])
        strips = [x + strip for strip in unit.strips]

        if key == DUMMY:
            top = base + size.dummy_bar[1]
            for strip in strips:
                canvas.box("Metal1", strip - size.wide / 2, base + unit.height - 0.1, strip + size.wide / 2, top)
            span = (strips[0] - size.wide / 2, strips[-1] + size.wide / 2)
            canvas.box("Metal1", span[0], base + size.dummy_bar[0], span[1], top)
            outward = -1 if position < len(row) / 2 else 1
            dummy_bars.append((outward, base + size.gate_bar[0], base + size.gate_bar[1], *bar))
            dummy_bars.append((outward, base + size.dummy_bar[0], top, *span))
            continue

        # gate stub down to its track
        centre = x + unit.width / 2
        track_y = gate_y[gate]
        canvas.box("Metal1", centre - size.wide / 2, track_y - size.pad, centre + size.wide / 2, base + size.gate_bar[1])
        _via(canvas, "Via1", centre, track_y, size.cut)
        tracks.setdefault((row_index, gate), (track_y, []))[1].append(centre)

        # source and drain strips up to their tracks
        for index, strip in enumerate(strips):
            net = source if unit.strip_role(index) == "source" else drain
            track_y = sd_y[net]
            canvas.box("Metal1", strip - size.wide / 2, base + unit.height - 0.1, strip + size.wide / 2, track_y + size.pad)
            _via(canvas, "Via1", strip, track_y, size.cut)
            tracks.setdefault((row_index, net), (track_y, []))[1].append(strip)

    # one implant over the row, since the units' own are closer than the pSD spacing
    implant = canvas.shapes_um(unit_cell, "pSD")
    if implant:
        lo, bottom, hi, top = implant[0]
        canvas.box("pSD", lo, base + bottom, (len(row) - 1) * size.pitch + hi, base + top)

    row_top = max(sd_y.values()) if sd_y else base + unit.height
    return row_top + size.track * (1 + max(1, len(gate_nets)))


def _draw_tracks(canvas, params, size, tracks, units_right):
    """metal2 tracks with the pins at their left end; a net on several tracks meets on a metal3 spine at the right"""
    names = [net for _, net in tracks]
    spine_nets = [net for net in dict.fromkeys(names) if names.count(net) > 1]
    spine_x = {net: snap_up(units_right + 0.25) + size.track * index for index, net in enumerate(spine_nets)}
    pin_x = snap_down(-0.6)
    pinned = set()
    half = size.wire / 2
    for (_, net), (track_y, xs) in sorted(tracks.items()):
        lo, hi = min(xs) - size.pad, max(xs) + size.pad
        if net in spine_x:
            hi = max(hi, spine_x[net] + size.pad)
            _via(canvas, "Via2", spine_x[net], track_y, tech.rule("Vn_a"))
        if net in params.ports and net not in pinned:
            lo = min(lo, pin_x - 0.25)
            canvas.pin("Metal2", net, pin_x - 0.25, track_y - half, pin_x + 0.25, track_y + half)
            pinned.add(net)
        canvas.box("Metal2", lo, track_y - half, hi, track_y + half)
    for net, x in spine_x.items():
        ys = [track_y for (_, name), (track_y, _) in tracks.items() if name == net]
        canvas.box("Metal3", x - half, min(ys) - size.pad, x + half, max(ys) + size.pad)
    return pinned


def draw(params, layout):
    cell = layout.create_cell(params.name)
    canvas = Canvas(layout, cell)
    unit_cell = devices.pcell(layout, params.device)
    unit = UnitShape(canvas, unit_cell)
    size = Dimensions(unit)

    tracks, dummy_bars = {}, []
    base = 0.0
    placement = params.placement()
    for row_index, row in enumerate(placement):
        base = _draw_row(canvas, params, unit_cell, unit, size, row_index, row, base, tracks, dummy_bars)
    pinned = _draw_tracks(canvas, params, size, tracks, max(len(row) for row in placement) * size.pitch)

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
    for (_, net), (track_y, xs) in tracks.items():
        if net == params.ring_net:
            ring_x = inner[0] - ring_middle
            canvas.box("Metal2", ring_x - size.pad, track_y - size.wire / 2, min(xs), track_y + size.wire / 2)
            _via(canvas, "Via1", ring_x, track_y, size.cut)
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
