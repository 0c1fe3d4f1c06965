from dataclasses import dataclass, field

import klayout.db as db

from cases import layouts
from cases.layouts import Sketch

ABBA = [("A", 0, 0), ("B", 2, 0), ("B", 4, 0), ("A", 6, 0)]
CDDC = [("C", 0, 0), ("D", 2, 0), ("D", 4, 0), ("C", 6, 0)]
PAIR = {"A": 2, "B": 2}
CLEAN = {"centroid": True, "ring": True, "pin": True}


@dataclass
class Case:
    sketch: Sketch
    matched: list
    expect: dict = field(default_factory=lambda: dict(CLEAN))


def shifted(units, dx):
    return [(net, x + dx, y) for net, x, y in units]


def extent(units, **options):
    """the box that mos_array draws for these units, found by drawing them on a scratch sketch"""
    scratch = Sketch()
    layouts.mos_array(scratch, units, **options)
    box = scratch.top.dbbox()
    return box.left, box.bottom, box.right, box.top


def grow(box, margin):
    left, bottom, right, top = box
    return left - margin, bottom - margin, right + margin, top + margin


def well(sketch, outline, margin=0.5):
    sketch.box("NWell", *grow(outline, margin))


def well_band(sketch, ring_box):
    """NWell under an ntap ring of 0.3 um sides and nowhere inside it"""
    left, bottom, right, top = grow(ring_box, 0.3)
    inner = grow(ring_box, -0.6)
    for box in ((left, bottom, right, inner[1]), (left, inner[3], right, top),
                (left, bottom, inner[0], top), (inner[2], bottom, right, top)):
        sketch.box("NWell", *box)


def ringed(units, pmos=False, **options):
    """an array in a closed ring of its kind, with its well for PMOS"""
    sketch = Sketch()
    layouts.mos_array(sketch, units, pmos=pmos, **options)
    outline = layouts.around(sketch)
    layouts.ring(sketch, *outline, kind="ntap" if pmos else "ptap")
    if pmos:
        well(sketch, outline)
    return sketch


# passed, but must fail

def joined():
    """1: the buses of A and B joined by one Metal2 strap, so both labels name one net"""
    sketch = Sketch()
    layouts.mos_array(sketch, ABBA)
    # the A bus runs at y = 1.0 and the B bus at y = 1.5; x = 4.4 is the last B drain
    sketch.wire("Metal2", (4.4, 1.0), (4.4, 1.5), 0.2)
    layouts.ring(sketch, *layouts.around(sketch))
    return Case(sketch, [PAIR], {"centroid": False, "ring": True, "pin": True})


def bridged():
    """ABBA plus a unit at x = 8 whose source runs to the B bus and drain to the A bus"""
    sketch = Sketch()
    layouts.mos_array(sketch, ABBA)
    layouts.mos(sketch, 8, 0)
    sketch.wire("Metal1", (7.6, 0), (7.6, 1.5), 0.2)
    sketch.via("Via1", "Metal1", "Metal2", 7.6, 1.5)
    sketch.wire("Metal2", (4.4, 1.5), (7.6, 1.5), 0.2)
    sketch.wire("Metal1", (8.4, 0), (8.4, 1.0), 0.2)
    sketch.via("Via1", "Metal1", "Metal2", 8.4, 1.0)
    sketch.wire("Metal2", (6.4, 1.0), (8.4, 1.0), 0.2)
    return sketch


def floating_half():
    """2: ABBAABBA with the two middle A units' drains left unwired, so A holds 2 of its 4 units
    at the same centroid as B"""
    units = [(net, 2 * position, 0) for position, net in enumerate("ABBAABBA")]
    sketch = ringed(units, floating={3, 4})
    return Case(sketch, [{"A": 4, "B": 4}], {"centroid": False, "ring": True, "pin": True})


def unequal_width():
    """3: one A unit 2.5 um wide, the others 1 um, all centred on y = 0"""
    sketch = ringed(ABBA, widths={0: 2.5})
    return Case(sketch, [PAIR], {"centroid": False, "ring": True, "pin": True})


def cut_bus():
    """4: the A bus cut in two, each half with its own A label"""
    units = [("A", 0, 0), ("B", 2, 0), ("B", 4, 0), ("A2", 6, 0)]
    sketch = ringed(units, labels={"A2": "A"})
    return Case(sketch, [PAIR], {"centroid": False, "ring": True, "pin": False})


def corner_ring(overlap=0.0):
    """5: the ring's bottom and right sides meet at one corner point; with overlap > 0 they
    share an edge of that length"""
    sketch = Sketch()
    layouts.mos_array(sketch, ABBA)
    layouts.ring(sketch, *layouts.around(sketch), corner=overlap)
    return Case(sketch, [PAIR], {"centroid": True, "ring": overlap > 0, "pin": True})


def loose_pin_label(dx=0.513):
    """6: a second A label on Metal2.pin, on the A bus but on no pin shape, off the grid; dx is
    how far right of the A pin's centre it sits, and the pin shape reaches 0.1 um"""
    sketch = ringed(ABBA)
    # the A pin is a 0.2 um square centred on (-1.5, 1.0), on the A bus
    sketch.text("Metal2", "pin", "A", -1.5 + dx, 1.0)
    return Case(sketch, [PAIR], {"centroid": True, "ring": True, "pin": dx <= 0.1})


def ntap_around_nmos():
    """8: NMOS units in an ntap ring, whose NWell lies under the ring alone"""
    sketch = Sketch()
    layouts.mos_array(sketch, ABBA)
    outline = layouts.around(sketch)
    layouts.ring(sketch, *outline, kind="ntap")
    well_band(sketch, outline)
    return Case(sketch, [PAIR], {"centroid": True, "ring": False, "pin": True})


def ptap_around_pmos():
    """8: PMOS units in their NWell, in a ptap ring outside the well"""
    sketch = Sketch()
    layouts.mos_array(sketch, ABBA, pmos=True)
    outline = layouts.around(sketch)
    well(sketch, outline, -0.4)
    layouts.ring(sketch, *grow(outline, 1.0))
    return Case(sketch, [PAIR], {"centroid": True, "ring": False, "pin": True})


def ntap_ring_on_other_well():
    """8: PMOS units in their own NWell inside an ntap ring whose well is a separate band"""
    sketch = Sketch()
    layouts.mos_array(sketch, ABBA, pmos=True)
    outline = layouts.around(sketch)
    well(sketch, outline, -0.4)
    ring_box = grow(outline, 2.0)
    layouts.ring(sketch, *ring_box, kind="ntap")
    well_band(sketch, ring_box)
    return Case(sketch, [PAIR], {"centroid": True, "ring": False, "pin": True})


def pin_off_grid(dx_nm=1, dy_nm=0):
    """11: a Metal3 pin E drawn dx_nm right of and dy_nm above the grid point (3.0, 4.0)"""
    sketch = ringed(ABBA)
    sketch.pin("Metal3", "E", 3.0 + dx_nm / 1000, 4.0 + dy_nm / 1000)
    return Case(sketch, [PAIR], {"centroid": True, "ring": True, "pin": not (dx_nm or dy_nm)})


def text_label_only(purposes=("text",)):
    """12: a Metal3 pin E on the grid point (3.0, 4.0), labelled on the given purposes"""
    sketch = ringed(ABBA)
    sketch.pin("Metal3", "E", 3.0, 4.0, purposes=purposes)
    return Case(sketch, [PAIR], {"centroid": True, "ring": True, "pin": {"pin", "text"} <= set(purposes)})


# failed, but must pass

def two_rings():
    """9: an NMOS pair in a ptap ring beside a PMOS pair in its own ntap ring and well"""
    sketch = Sketch()
    layouts.mos_array(sketch, ABBA)
    layouts.ring(sketch, *layouts.around(sketch))
    pmos = shifted(CDDC, 16)
    outline = grow(extent(pmos, pmos=True), 1.0)
    layouts.mos_array(sketch, pmos, pmos=True)
    layouts.ring(sketch, *outline, kind="ntap")
    well(sketch, outline)
    return Case(sketch, [PAIR, {"C": 2, "D": 2}])


def barred_ring():
    """10: one ptap ring with a middle bar, so two holes, an NMOS pair in each"""
    sketch = Sketch()
    layouts.mos_array(sketch, ABBA)
    layouts.mos_array(sketch, shifted(CDDC, 12))
    left, bottom, right, top = layouts.around(sketch)
    layouts.ring(sketch, left, bottom, right, top)
    # between the A bus end (x = 6.5) and the D pin (x = 9.9)
    layouts.tap(sketch, 8.0, bottom, 8.3, top)
    return Case(sketch, [PAIR, {"C": 2, "D": 2}])


KINDS = {
    1: [joined],
    2: [floating_half],
    3: [unequal_width],
    4: [cut_bus],
    5: [corner_ring],
    6: [loose_pin_label],
    8: [ntap_around_nmos, ptap_around_pmos, ntap_ring_on_other_well],
    9: [two_rings],
    10: [barred_ring],
    11: [pin_off_grid],
    12: [text_label_only],
}


# 7: damaged files

def drop_structure(data, name):
    """the GDS stream without the structure (BGNSTR to ENDSTR) named `name`"""
    records, position = [], 0
    while position < len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        records.append((position, length, data[position + 2], data[position + 4:position + length]))
        position += length
    out, skipping, pending = bytearray(), False, None
    for start, length, kind, body in records:
        raw = data[start:start + length]
        if kind == 0x05:  # BGNSTR, held until its name is known
            pending = raw
            continue
        if kind == 0x06 and pending is not None:  # STRNAME
            skipping = body.rstrip(b"\x00").decode() == name
            if not skipping:
                out += pending + raw
            pending = None
            continue
        if not skipping:
            out += raw
        if kind == 0x07:  # ENDSTR
            skipping = False
    return bytes(out)


def with_child():
    """a ringed pair with one extra cell placed in the top cell"""
    case = Case(ringed(ABBA), [PAIR])
    child = case.sketch.layout.create_cell("CHILD")
    case.sketch.box("Metal3", 0, 0, 1, 1, cell=child)
    case.sketch.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(0, 20000))))
    return case


def undefined_cell(directory):
    """7: the top cell places CHILD, whose definition is dropped from the file"""
    path = with_child().sketch.save(directory, "undefined")
    path.write_bytes(drop_structure(path.read_bytes(), "CHILD"))
    return path


def trailing_data(directory, tail=b"\x00\x08\x06\x00CELL", name="trailing"):
    """7: a record after the end of the library"""
    path = ringed(ABBA).save(directory, name)
    path.write_bytes(path.read_bytes() + tail)
    return path


def padded(directory):
    """zeros after the end of the library, as tape blocks pad a stream; this one is readable"""
    return trailing_data(directory, b"\x00" * 2048, "padded")
