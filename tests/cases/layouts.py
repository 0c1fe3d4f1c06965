import klayout.db as db

from protrace import tech
from protrace.draw import snap_down, snap_up

MOS_PITCH = 2.0
RESISTOR_PITCH = 2.0
CAP_PITCH = 3.0
CELL = "TOP"


class Sketch:
    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.top = self.layout.create_cell(name)

    def index(self, name, purpose="drawing"):
        return self.layout.layer(*tech.layer(name, purpose))

    def box(self, name, x0, y0, x1, y1, purpose="drawing", cell=None):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        (cell or self.top).shapes(self.index(name, purpose)).insert(box)

    def square(self, name, x, y, size, purpose="drawing", cell=None):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, purpose, cell)

    def wire(self, name, start, end, width):
        (x0, y0), (x1, y1) = start, end
        half = width / 2
        self.box(name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, name, lower, upper, x, y, size=0.19, landing=0.3):
        self.square(name, x, y, size)
        self.square(lower, x, y, landing)
        self.square(upper, x, y, landing)

    def text(self, name, purpose, string, x, y, cell=None):
        (cell or self.top).shapes(self.index(name, purpose)).insert(db.DText(string, db.DTrans(x, y)))

    def pin(self, metal, string, x, y, size=0.2, purposes=("pin", "text")):
        self.square(metal, x, y, size)
        self.square(metal, x, y, size, "pin")
        if string:
            for purpose in purposes:
                self.text(metal, purpose, string, x, y)

    def save(self, directory, name="case"):
        path = directory / f"{name}.gds"
        self.layout.write(str(path))
        return path


# devices

def mos(sketch, x, y, pmos=False, shorted=False, width=1.0):
    """gate of the given width (um) centred on (x, y); returns the drain contact"""
    half = width / 2
    sketch.box("Activ", x - 0.6, y - half, x + 0.6, y + half)
    sketch.box("GatPoly", x - 0.065, y - half - 0.2, x + 0.065, y + half + 0.2)
    for side in (-0.4, 0.4):
        sketch.square("Cont", x + side, y, 0.16)
        sketch.box("Metal1", x + side - 0.1, y - 0.15, x + side + 0.1, y + 0.15)
    if shorted:
        sketch.box("Metal1", x - 0.5, y - 0.1, x + 0.5, y + 0.1)
    if pmos:
        sketch.box("pSD", x - 0.8, y - 0.7, x + 0.8, y + 0.7)
    return x + 0.4, y


def rppd(sketch, x, y=0.0, poly_body=True):
    """body centred on (x, y + 2); returns the bottom and top contacts"""
    if poly_body:
        sketch.box("GatPoly", x - 0.25, y, x + 0.25, y + 4.0)
    else:
        # as the kit cell draws it: GatPoly in the heads, PolyRes alone in the body
        sketch.box("GatPoly", x - 0.25, y, x + 0.25, y + 0.5)
        sketch.box("GatPoly", x - 0.25, y + 3.5, x + 0.25, y + 4.0)
    sketch.box("SalBlock", x - 0.45, y + 0.5, x + 0.45, y + 3.5)
    sketch.box("PolyRes", x - 0.45, y + 0.5, x + 0.45, y + 3.5)
    sketch.box("pSD", x - 0.45, y - 0.2, x + 0.45, y + 4.2)
    contacts = []
    for height in (0.25, 3.75):
        sketch.square("Cont", x, y + height, 0.16)
        sketch.square("Metal1", x, y + height, 0.3)
        contacts.append((x, y + height))
    return contacts


def cmim(sketch, x, y=0.0, plate=True):
    """MIM centred on (x, y); returns the top plate centre"""
    if plate:
        sketch.box("Metal5", x - 1.6, y - 1.6, x + 1.6, y + 1.6)
    sketch.box("MIM", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    for dx in (-0.5, 0.5):
        for dy in (-0.5, 0.5):
            sketch.square("Vmim", x + dx, y + dy, 0.42)
    sketch.box("TopMetal1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)
    return x, y


# arrays with wiring and labels

def mos_array(sketch, units, pmos=False, shorted=(), floating=(), widths=None, labels=None):
    """units: (net, x, y) per gate; drains run up (y >= 0) or down to one Metal2 bus per net.
    floating: unit indexes whose drain is left unwired; widths: unit index -> gate width;
    labels: net -> the text of its pin label, if not the net's own name"""
    widths, labels = widths or {}, labels or {}
    nets = list(dict.fromkeys(net for net, _, _ in units))
    xs = [x for _, x, _ in units]
    above = snap_up(max(y for _, _, y in units) + 1.0)
    below = snap_down(min(y for _, _, y in units) - 1.0)
    left = snap_down(min(xs) - 1.5)

    for number, net in enumerate(nets):
        upper, lower = above + 0.5 * number, below - 0.5 * number
        edge = left - 0.5 * number
        drains = []
        for index, (name, x, y) in enumerate(units):
            if name != net:
                continue
            drain = mos(sketch, x, y, pmos, shorted=index in shorted, width=widths.get(index, 1.0))
            if index in floating:
                continue
            level = upper if y >= 0 else lower
            sketch.wire("Metal1", drain, (drain[0], level), 0.2)
            sketch.via("Via1", "Metal1", "Metal2", drain[0], level)
            drains.append((drain[0], level))

        levels = sorted({level for _, level in drains})
        for level in levels:
            right = max(x for x, at in drains if at == level)
            sketch.wire("Metal2", (edge, level), (right, level), 0.2)
        if len(levels) == 2:
            for level in levels:
                sketch.via("Via2", "Metal2", "Metal3", edge, level)
            sketch.wire("Metal3", (edge, levels[0]), (edge, levels[1]), 0.2)
        sketch.pin("Metal2", labels.get(net, net), edge, levels[-1])


def rppd_array(sketch, order):
    """order such as "ABAB": units of one resistor in series, ends labelled <name>_P and <name>_N"""
    names = list(dict.fromkeys(order))
    contacts = [rppd(sketch, RESISTOR_PITCH * position) for position in range(len(order))]
    joins = {"top": 0, "bottom": 0}

    def drop(contact, level):
        sketch.wire("Metal1", contact, (contact[0], level), 0.2)
        sketch.via("Via1", "Metal1", "Metal2", contact[0], level)

    for name in names:
        chain = [contacts[position] for position, item in enumerate(order) if item == name]
        for step, (first, second) in enumerate(zip(chain, chain[1:])):
            side = "top" if step % 2 == 0 else "bottom"
            end = 1 if side == "top" else 0
            level = 5.0 + 0.5 * joins["top"] if side == "top" else -1.5 - 0.5 * joins["bottom"]
            joins[side] += 1
            drop(first[end], level)
            drop(second[end], level)
            sketch.wire("Metal2", (first[end][0], level), (second[end][0], level), 0.2)

        if len(chain) == 1:
            ends = list(chain[0])
        else:
            ends = [chain[0][0], chain[-1][0 if len(chain) % 2 == 0 else 1]]
        for contact, suffix in zip(ends, ("_P", "_N")):
            level = -1.0 if contact[1] < 2.0 else 4.5
            drop(contact, level)
            sketch.square("Metal2", contact[0], level, 0.4)
            sketch.pin("Metal2", name + suffix, contact[0], level)


def cmim_array(sketch, order):
    """order such as "ABBA": two caps on a shared Metal5 plate, tops run up (first) or down (second)"""
    names = list(dict.fromkeys(order))
    if len(names) > 2:
        raise ValueError("cmim_array wires at most two caps")
    last = CAP_PITCH * (len(order) - 1)
    sketch.box("Metal5", -1.6, -1.6, last + 1.6, 1.6)
    for number, name in enumerate(names):
        level = 3.0 if number == 0 else -3.0
        xs = [CAP_PITCH * position for position, item in enumerate(order) if item == name]
        for x in xs:
            cmim(sketch, x, plate=False)
            sketch.wire("TopMetal1", (x, 0.0), (x, level), 1.0)
        sketch.wire("TopMetal1", (xs[0], level), (xs[-1], level), 1.0)
        sketch.pin("TopMetal1", name, xs[0], level, 1.0)


def tap(sketch, left, bottom, right, top, kind="ptap"):
    """one tap rectangle as the kit's ptap1 or ntap1 draws it, contacts every 1 um along it"""
    sketch.box("Activ", left, bottom, right, top)
    sketch.box("Metal1", left, bottom, right, top)
    if kind == "ptap":
        sketch.box("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    along = right - left > top - bottom
    length = (right - left) if along else (top - bottom)
    for step in range(int(length // 1.0)):
        offset = step + 0.5
        x = left + offset if along else (left + right) / 2
        y = (bottom + top) / 2 if along else bottom + offset
        sketch.square("Cont", x, y, 0.16)


def ring(sketch, x0, y0, x1, y1, kind="ptap", width=0.3, gap=None, corner=None):
    """tap ring with outer edge on the box; gap names a side left open in its middle.
    corner: with a length given, the bottom side stops that far past the inner edge of the
    right side, which starts above the bottom side, so at 0 the two meet at one corner point"""
    sides = {
        "bottom": (x0, y0, x1, y0 + width),
        "top": (x0, y1 - width, x1, y1),
        "left": (x0, y0, x0 + width, y1),
        "right": (x1 - width, y0, x1, y1),
    }
    if corner is not None:
        sides["bottom"] = (x0, y0, x1 - width + corner, y0 + width)
        sides["right"] = (x1 - width, y0 + width, x1, y1)
    pieces = []
    for side, (left, bottom, right, top) in sides.items():
        if side != gap:
            pieces.append((left, bottom, right, top))
        elif side in ("bottom", "top"):
            middle = (left + right) / 2
            pieces += [(left, bottom, middle - 0.5, top), (middle + 0.5, bottom, right, top)]
        else:
            middle = (bottom + top) / 2
            pieces += [(left, bottom, right, middle - 0.5), (left, middle + 0.5, right, top)]
    for piece in pieces:
        tap(sketch, *piece, kind=kind)


def via_stack(sketch, x, y):
    """cuts and landings from Metal1 up to TopMetal2 at one point"""
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    for lower, via, upper in zip(stack[0::2], stack[1::2], stack[2::2]):
        sketch.via(via, lower, upper, x, y, size=0.42, landing=0.9)


def around(sketch, margin=1.0):
    box = sketch.top.dbbox()
    return box.left - margin, box.bottom - margin, box.right + margin, box.top + margin


def place(sketch, cell, x, y=0.0):
    """copy a cell of any layout into the sketch under its own name and place it at (x, y);
    its labels are repeated in the top cell, where nets take their names. Returns the child
    and the placed label positions by text"""
    child = sketch.layout.create_cell(cell.name)
    child.copy_tree(cell)
    trans = db.DTrans(x, y)
    sketch.top.insert(db.DCellInstArray(child.cell_index(), trans))
    labels = {}
    for index in sketch.layout.layer_indexes():
        for shape in child.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext.transformed(trans)
            sketch.top.shapes(index).insert(text)
            labels[text.string] = (text.x, text.y)
    return child, labels
