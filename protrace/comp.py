from dataclasses import dataclass

import klayout.db as db

from protrace import ring, router, tech
from protrace.draw import Canvas, snap_down

# the resistor array is mirrored so that the row of its matched ends faces the channel above it
RESISTORS_TRANS = db.DCplxTrans(1, 0, True, 0, 0)
RING_MIDDLE = ring.WIDTH_UM / 2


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
        if self.caps.common_centroid:
            raise ValueError(
                f"{self.name}: the channel lands on the plus pins on the lower ring side of the cap array, "
                f"which only its side-by-side form has (common_centroid = False)"
            )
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
        far = tuple((item.b if item.a in self.joins() else item.a, item.units) for item in self.resistors.resistors)
        return (far,)

    @property
    def twins(self):
        return (*self.caps.twins, tuple(net for net, _ in self.matched[0]))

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


def _extent(layout, cell, name, trans):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
    return region.bbox().to_dtype(layout.dbu).transformed(trans)


def layout_plan(params, layout, caps_cell, resistors_cell):
    """placements of the two arrays and the router's plan between them: the channel lands on the
    plus pins of the cap array, and the resistor array's ring abuts the cap array's ring below"""
    joins = params.joins()
    caps_trans = db.DCplxTrans()
    upper = {net: router.find_pin(layout, caps_cell, net, caps_trans) for net in joins}
    access = min(y for _, y, _ in upper.values())
    if any(abs(y - access) > 1e-6 for _, y, _ in upper.values()):
        raise router.RouterError(f"{params.name}: the plus pins of {caps_cell.name} do not lie in one row")

    # the resistors' axis under the caps' axis
    lower = {net: router.find_pin(layout, resistors_cell, net, RESISTORS_TRANS) for net in joins}
    axis_caps = sum(x for x, _, _ in upper.values()) / len(joins)
    axis_resistors = sum(x for x, _, _ in lower.values()) / len(joins)
    shift_x = round((axis_caps - axis_resistors) / tech.ROUTING_PITCH_UM) * tech.ROUTING_PITCH_UM

    # the channel as high as its tracks need, its upper edge on the plus pins; the trial gives
    # only the track count, so its lower pins may stand at any depth below the channel
    probe = [router.Pin(net, x + shift_x, "bottom", access - 10.0, layer) for net, (x, _, layer) in lower.items()]
    trial = router.plan(probe + [router.Pin(net, x, "top", access, "TopMetal1") for net, (x, _, _) in upper.items()], bottom=access - 10.0)
    bottom = access - trial.height

    # the rings abut, unless the resistors' wiring would then reach into the channel
    ring_caps = _extent(layout, caps_cell, "Activ", caps_trans).bottom
    ring_resistors = _extent(layout, resistors_cell, "Activ", RESISTORS_TRANS).top
    wiring_resistors = _extent(layout, resistors_cell, "Metal2", RESISTORS_TRANS).top
    shift_y = snap_down(min(ring_caps - ring_resistors, bottom - wiring_resistors))
    resistors_trans = db.DCplxTrans(shift_x, shift_y) * RESISTORS_TRANS

    # every lower branch runs down to the deepest resistor pin, so that the branches match
    lower = {net: router.find_pin(layout, resistors_cell, net, resistors_trans) for net in joins}
    deepest = min(y for _, y, _ in lower.values())
    pins = [router.Pin(net, x, "bottom", y, layer, end=deepest) for net, (x, y, layer) in lower.items()]
    pins += [router.Pin(net, x, "top", access, "TopMetal1") for net, (x, _, _) in upper.items()]
    routed = router.plan(pins, bottom=bottom, top=access)
    return resistors_trans, caps_trans, routed


def draw(params, layout):
    cell = layout.create_cell(params.name)
    canvas = Canvas(layout, cell)
    caps_cell = params.caps.draw(layout)
    resistors_cell = params.resistors.draw(layout)
    dbu = layout.dbu
    resistors_trans, caps_trans, routed = layout_plan(params, layout, caps_cell, resistors_cell)
    cell.insert(db.DCellInstArray(caps_cell.cell_index(), caps_trans))
    cell.insert(db.DCellInstArray(resistors_cell.cell_index(), resistors_trans))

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

    # rings that do not abut are tied on Metal1 at the axis
    ring_caps = _extent(layout, caps_cell, "Activ", caps_trans)
    ring_resistors = _extent(layout, resistors_cell, "Activ", resistors_trans)
    if ring_resistors.top < ring_caps.bottom - 1e-6:
        x = snap_down(ring_resistors.center().x)
        canvas.box("Metal1", x - RING_MIDDLE, ring_resistors.top - RING_MIDDLE, x + RING_MIDDLE, ring_caps.bottom + RING_MIDDLE)

    # ports over the arrays' own pins
    for net in params.ports:
        for child, trans in ((caps_cell, caps_trans), (resistors_cell, resistors_trans)):
            try:
                _, _, metal, box = router.find_pin(layout, child, net, trans, box=True)
            except router.RouterError:
                continue
            canvas.pin(metal, net, box.left, box.bottom, box.right, box.top)
            break
        else:
            raise router.RouterError(f"{params.name}: port {net} is on neither array")

    # the boundary holds both arrays' boundaries
    boundary = db.DBox()
    for child, trans in ((caps_cell, caps_trans), (resistors_cell, resistors_trans)):
        boundary += _extent(layout, child, "prBoundary", trans)
    canvas.box("prBoundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    cell.transform(db.Trans(-tech.to_dbu(boundary.left), -tech.to_dbu(boundary.bottom)))
    return cell
