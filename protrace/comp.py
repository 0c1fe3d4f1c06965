from dataclasses import dataclass

import klayout.db as db

from protrace import ring, router, tech
from protrace.draw import Canvas, snap_down, snap_up

# the cap array turns so that its two top-plate pins face the channel below it, and the
# resistor array turns over so that the row of its matched ends faces the channel above it
CAPS_ANGLE = 90
RESISTORS_ANGLE = 180
RING_MIDDLE = ring.WIDTH_UM / 2
CLEARANCE = 1.0


@dataclass(frozen=True)
class CompParams:
    """the Miller compensation network: each branch a capacitor of the cap array in series with a
    resistor of the resistor array, joined by the channel router"""

    name: str
    caps: object
    resistors: object
    ports: tuple
    bulk: str = "VSS"

    def __post_init__(self):
        joined = self.joins()
        if not joined:
            raise ValueError(f"{self.name}: the cap array and the resistor array share no net to join")
        for net in joined:
            if net in self.ports:
                raise ValueError(f"{self.name}: the joined net {net} must not be a port")

    def joins(self):
        """nets that the router joins: the capacitors' plus plates that are resistor ends"""
        ends = {net for item in self.resistors.resistors for net in (item.a, item.b)}
        return [item.plus for item in self.caps.capacitors if item.plus in ends]

    @property
    def matched(self):
        caps = tuple((f"{item.plus}/{item.minus}", item.units) for item in self.caps.capacitors)
        far = tuple((item.b if item.a in self.joins() else item.a, item.units) for item in self.resistors.resistors)
        return (caps, far)

    def draw(self, layout):
        return draw(self, layout)

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for tag, child in (("C", self.caps), ("R", self.resistors)):
            count = 0
            for line in child.spice().splitlines()[1:-1]:
                words = line.split()
                if words[0].startswith("XDUM"):
                    count += 1
                    words[0] = f"XDUM{tag}{count}"
                lines.append(" ".join(words))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def from_block(block, caps, resistors, name="comp"):
    """comp from a sized block: its ports are the nets of the two arrays that reach other devices"""
    inside = {item.name for item in caps.capacitors} | {item.name for item in resistors.resistors}
    outside = set(block.ports)
    for item in block.transistors:
        outside |= {item.drain, item.gate, item.source, item.bulk}
    for item in (*block.capacitors, *block.resistors):
        if item.name not in inside:
            outside |= {getattr(item, pin) for pin in ("plus", "minus", "a", "b") if hasattr(item, pin)}
    nets = list(dict.fromkeys([*caps.ports, *resistors.ports]))
    return CompParams(name, caps, resistors, tuple(net for net in nets if net in outside))


def layout_plan(params, layout, caps_cell, resistors_cell):
    """placements of the two arrays and the router's plan between them"""
    joins = params.joins()

    # the resistors below, turned over, with the top of their boundary on y = 0
    resistors_box = resistors_cell.dbbox().transformed(db.DCplxTrans(1, RESISTORS_ANGLE, False, 0, 0))
    resistors_trans = db.DCplxTrans(1, RESISTORS_ANGLE, False, -resistors_box.left, -resistors_box.top)
    lower = {net: router.find_pin(layout, resistors_cell, net, resistors_trans) for net in joins}

    # the cap array's pins on its lower edge, its axis over the resistors' axis
    caps_box = caps_cell.dbbox().transformed(db.DCplxTrans(1, CAPS_ANGLE, False, 0, 0))
    probe = db.DCplxTrans(1, CAPS_ANGLE, False, -caps_box.left, -caps_box.bottom)
    upper = {net: router.find_pin(layout, caps_cell, net, probe) for net in joins}
    axis_caps = sum(x for x, _, _ in upper.values()) / len(joins)
    axis_resistors = sum(x for x, _, _ in lower.values()) / len(joins)
    shift = round((axis_resistors - axis_caps) / tech.ROUTING_PITCH_UM) * tech.ROUTING_PITCH_UM

    # every lower branch runs down to the deepest resistor pin, so that the branches match
    deepest = min(y for _, y, _ in lower.values())
    bottom = [router.Pin(net, x, "bottom", y, layer, end=deepest) for net, (x, y, layer) in lower.items()]

    # the channel as high as its tracks need, the access points on its upper edge
    trial = router.plan(bottom + [router.Pin(net, x + shift, "top", 0.0, "TopMetal1") for net, (x, _, _) in upper.items()])
    access = snap_up(trial.height)
    top = [router.Pin(net, x + shift, "top", access, "TopMetal1") for net, (x, _, _) in upper.items()]
    routed = router.plan(bottom + top, bottom=0.0, top=access)

    # the cap array above the access points, one TopMetal1 space past their pads
    caps_bottom = snap_up(access + tech.rule("TM1_a") / 2 + tech.rule("TM1_b"))
    caps_trans = db.DCplxTrans(1, CAPS_ANGLE, False, -caps_box.left + shift, -caps_box.bottom + caps_bottom)
    return resistors_trans, caps_trans, routed, access


def draw(params, layout):
    cell = layout.create_cell(params.name)
    canvas = Canvas(layout, cell)
    caps_cell = params.caps.draw(layout)
    resistors_cell = params.resistors.draw(layout)
    dbu = layout.dbu
    resistors_trans, caps_trans, routed, access = layout_plan(params, layout, caps_cell, resistors_cell)
    cell.insert(db.DCellInstArray(caps_cell.cell_index(), caps_trans))
    cell.insert(db.DCellInstArray(resistors_cell.cell_index(), resistors_trans))

    # TopMetal1 from each top-plate pin down to its access point in the channel
    width = tech.rule("TM1_a")
    for net in params.joins():
        x, y, _ = router.find_pin(layout, caps_cell, net, caps_trans)
        canvas.box("TopMetal1", x - width / 2, access - width / 2, x + width / 2, y)

    # the router, kept off the resistor bodies
    bodies = db.Region()
    for name in ("PolyRes", "SalBlock"):
        bodies += db.Region(resistors_cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
    keepouts = [polygon.bbox().to_dtype(dbu).transformed(resistors_trans) for polygon in bodies.merged().each()]
    router.draw(canvas, routed, keepouts=keepouts)

    # the joined nets are named on their trunks, as net labels that are no ports
    for net in params.joins():
        piece = next(item for item in routed.pieces if item.net == net)
        canvas.text("Metal2", net, (piece.left + piece.right) / 2, routed.track_y[piece.name], purpose="text")

    # the block's ring around everything, with the arrays' rings tied to it
    content = db.Region()
    for name in ("Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1", "Activ", "pSD"):
        content.insert(db.Region(cell.begin_shapes_rec(canvas.index(name))))
    box = content.bbox().to_dtype(dbu)
    inner = (snap_down(box.left - CLEARANCE), snap_down(box.bottom - CLEARANCE), snap_up(box.right + CLEARANCE), snap_up(box.top + CLEARANCE))
    outer = ring.draw(canvas, "ptap", inner, params.bulk)
    _, y, _ = router.find_pin(layout, resistors_cell, params.bulk, resistors_trans)
    placed = resistors_cell.dbbox().transformed(resistors_trans)
    canvas.box("Metal1", inner[0] - RING_MIDDLE, y - RING_MIDDLE, placed.left + 1.0, y + RING_MIDDLE)
    _, y, _ = router.find_pin(layout, caps_cell, params.bulk, caps_trans)
    placed = caps_cell.dbbox().transformed(caps_trans)
    canvas.box("Metal1", placed.right - 1.0, y - RING_MIDDLE, inner[2] + RING_MIDDLE, y + RING_MIDDLE)

    # ports over the arrays' own pins, and the bulk on the block's ring
    for net in params.ports:
        if net == params.bulk:
            x, y = snap_down((inner[0] + inner[2]) / 2), inner[1] - RING_MIDDLE
            canvas.pin("Metal1", net, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            continue
        for child, trans in ((caps_cell, caps_trans), (resistors_cell, resistors_trans)):
            try:
                _, _, metal, box = router.find_pin(layout, child, net, trans, box=True)
            except router.RouterError:
                continue
            canvas.pin(metal, net, box.left, box.bottom, box.right, box.top)
            break
        else:
            raise router.RouterError(f"{params.name}: port {net} is on neither array")

    margin = 0.5
    boundary = (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
    canvas.box("prBoundary", *boundary)
    cell.transform(db.Trans(-tech.to_dbu(boundary[0]), -tech.to_dbu(boundary[1])))
    return cell
