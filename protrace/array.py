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


def draw(params, layout):
    cell = layout.create_cell(params.name)
    canvas = Canvas(layout, cell)
    unit_cell = devices.pcell(layout, params.device)
    unit = UnitShape(canvas, unit_cell)

    contact = tech.rule("Cnt_a")
    poly_over_contact = tech.rule("Cnt_d")
    poly_end = tech.rule("Gat_c")
    metal_endcap = tech.rule("M1_c1")
    via_pad = tech.rule("V1_a") / 2 + tech.rule("V1_c1")
    wide = tech.rule("V1_a") + 2 * tech.rule("V1_c")
    pitch = snap_up(unit.width + 0.42, 0.05)
    track_pitch = tech.ROUTING_PITCH_UM

    strap_top = -poly_end
    strap_bottom = strap_top - contact - 2 * poly_over_contact
    contact_bottom = strap_bottom + poly_over_contact
    gate_bar = (contact_bottom, contact_bottom + contact)
    dummy_bar = (unit.height + poly_end + 0.07, unit.height + poly_end + 0.07 + contact)

    placement = params.placement()
    track_names = {}
    tracks = {}
    dummy_bars = []
    base = 0.0
    row_bases = []
    for row in placement:
        normal = [key for key in row if key != DUMMY]
        gate_nets = list(dict.fromkeys(params.group(key).gate for key in normal))
        sd_nets = list(dict.fromkeys(net for key in normal for net in (params.group(key).source, params.group(key).drain)))
        gate_y = {net: base - track_pitch * (1 + index) for index, net in enumerate(gate_nets)}
        sd_first = base + snap_up(unit.height + 0.45)
        sd_y = {net: sd_first + track_pitch * index for index, net in enumerate(sd_nets)}
        row_bases.append(base)

        for position, key in enumerate(row):
            x = position * pitch
            canvas.place(unit_cell, x, base)
            drain, gate, source = params.unit_nets(key)
            finger_lo = x + unit.fingers[0][0]
            finger_hi = x + unit.fingers[-1][1]
            canvas.box("GatPoly", finger_lo, base + strap_bottom, finger_hi, base + strap_top)
            centres = [x + (lo + hi) / 2 for lo, hi in unit.fingers]
            for centre in centres:
                canvas.box("Cont", centre - contact / 2, base + gate_bar[0], centre + contact / 2, base + gate_bar[1])
            bar_lo, bar_hi = centres[0] - contact / 2 - metal_endcap, centres[-1] + contact / 2 + metal_endcap

            if key == DUMMY:
                canvas.box("Metal1", bar_lo, base + gate_bar[0], bar_hi, base + gate_bar[1])
                strips = [x + strip for strip in unit.strips]
                for strip in strips:
                    canvas.box("Metal1", strip - wide / 2, base + unit.height - 0.1, strip + wide / 2, base + dummy_bar[1])
                canvas.box("Metal1", strips[0] - wide / 2, base + dummy_bar[0], strips[-1] + wide / 2, base + dummy_bar[1])
                outward = -1 if position < len(row) / 2 else 1
                dummy_bars.append((outward, base + gate_bar[0], base + gate_bar[1], bar_lo, bar_hi))
                dummy_bars.append((outward, base + dummy_bar[0], base + dummy_bar[1], strips[0] - wide / 2, strips[-1] + wide / 2))
                continue

            # gate: bar over the strap contacts, one stub down to the gate track
            centre = x + unit.width / 2
            track_y = gate_y[gate]
            canvas.box("Metal1", bar_lo, base + gate_bar[0], bar_hi, base + gate_bar[1])
            canvas.box("Metal1", centre - wide / 2, track_y - via_pad, centre + wide / 2, base + gate_bar[1])
            canvas.box("Via1", centre - 0.095, track_y - 0.095, centre + 0.095, track_y + 0.095)
            tracks.setdefault((len(row_bases) - 1, "gate", gate), (track_y, []))[1].append(centre)

            # source and drain strips up to their tracks
            for index, strip in enumerate(unit.strips):
                net = source if unit.strip_role(index) == "source" else drain
                strip_x = x + strip
                track_y = sd_y[net]
                canvas.box("Metal1", strip_x - wide / 2, base + unit.height - 0.1, strip_x + wide / 2, track_y + via_pad)
                canvas.box("Via1", strip_x - 0.095, track_y - 0.095, strip_x + 0.095, track_y + 0.095)
                tracks.setdefault((len(row_bases) - 1, "sd", net), (track_y, []))[1].append(strip_x)

        # one implant over the row, since the units' own are closer than the pSD spacing
        implant = canvas.shapes_um(unit_cell, "pSD")
        if implant:
            canvas.box("pSD", implant[0][0], base + implant[0][1], (len(row) - 1) * pitch + implant[0][2], base + implant[0][3])

        row_top = max(sd_y.values()) if sd_y else base + unit.height
        base = row_top + track_pitch + track_pitch * max(1, len(gate_nets))

    # nets on more than one track meet on a metal3 spine right of the units
    units_right = max(len(row) for row in placement) * pitch
    track_nets = [net for (_, _, net) in tracks]
    spine_nets = [net for net in dict.fromkeys(track_nets) if track_nets.count(net) > 1]
    spine_x = {net: snap_up(units_right + 0.25) + track_pitch * index for index, net in enumerate(spine_nets)}
    pin_x = snap_down(-0.6)
    pinned = set()
    for (row_index, kind, net), (track_y, xs) in sorted(tracks.items(), key=lambda item: (item[0][0], item[1][0])):
        lo, hi = min(xs) - via_pad, max(xs) + via_pad
        if net in spine_x:
            hi = max(hi, spine_x[net] + via_pad)
            canvas.box("Via2", spine_x[net] - 0.095, track_y - 0.095, spine_x[net] + 0.095, track_y + 0.095)
        if net in params.ports and net not in pinned:
            lo = min(lo, pin_x - 0.25)
            canvas.box("Metal2", pin_x - 0.25, track_y - 0.1, pin_x + 0.25, track_y + 0.1, purpose="pin")
            canvas.text("Metal2", net, pin_x, track_y)
            pinned.add(net)
        canvas.box("Metal2", lo, track_y - 0.1, hi, track_y + 0.1)
    for net, x in spine_x.items():
        ys = [track_y for (_, _, name), (track_y, _) in tracks.items() if name == net]
        canvas.box("Metal3", x - 0.1, min(ys) - via_pad, x + 0.1, max(ys) + via_pad)

    # guard ring around everything drawn so far
    content = db.Region()
    for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "pSD"):
        content.insert(db.Region(cell.begin_shapes_rec(canvas.index(name))))
    box = content.bbox()
    clearance = 0.45
    inner = (snap_down(box.left * tech.DBU_UM - clearance), snap_down(box.bottom * tech.DBU_UM - clearance),
             snap_up(box.right * tech.DBU_UM + clearance), snap_up(box.top * tech.DBU_UM + clearance))
    outer = ring.draw(canvas, params.ring, inner, params.ring_net)

    # dummies and the ring net's tracks tie into the ring
    for outward, y0, y1, lo, hi in dummy_bars:
        if outward < 0:
            canvas.box("Metal1", inner[0] - 0.5, y0, hi, y1)
        else:
            canvas.box("Metal1", lo, y0, inner[2] + 0.5, y1)
    for (row_index, kind, net), (track_y, xs) in tracks.items():
        if net == params.ring_net:
            ring_x = inner[0] - 0.5
            canvas.box("Metal2", ring_x - via_pad, track_y - 0.1, min(xs), track_y + 0.1)
            canvas.box("Via1", ring_x - 0.095, track_y - 0.095, ring_x + 0.095, track_y + 0.095)
    if params.ring_net in params.ports and params.ring_net not in pinned:
        x, y = snap_down((inner[0] + inner[2]) / 2), inner[1] - 0.5
        canvas.box("Metal1", x - 0.25, y - 0.25, x + 0.25, y + 0.25, purpose="pin")
        canvas.text("Metal1", params.ring_net, x, y)

    # one thick-oxide region, wells, boundary; then the boundary's corner becomes the origin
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
