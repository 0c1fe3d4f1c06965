import struct
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from protrace import tech

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LABEL_PURPOSES = ("pin", "drawing", "label", "text")
# a pin shape takes its name from the first of these purposes that labels it
NAMING_ORDER = ("pin", "text", "drawing", "label")
GDS_HEADER = b"\x00\x06\x00\x02"
GDS_ENDLIB = 0x04
CONTEXT_CELL = b"$$$CONTEXT_INFO$$$"
HIDDEN_CONTEXT_CELL = b"$$$CONTEXT_HIDE$$$"

# conductor stack, each via joins the layers on either side
STACK = (
    "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
    "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
)
KINDS = {"MOS": "mos", "CAP": "cmim", "RES": "rppd"}
TERMINALS = {
    "mos": {"S": "S", "G": "G", "D": "D"},
    "cmim": {"A": "bottom", "B": "top"},
    "rppd": {"A": "A", "B": "B"},
}


class InspectError(Exception):
    pass


@dataclass(frozen=True)
class Net:
    index: int
    names: tuple = ()
    cluster: int = field(default=None, compare=False, repr=False)

    @property
    def name(self):
        return ",".join(self.names) or None


@dataclass
class Unit:
    """one device: the gate fingers of a MOS on one poly, one diffusion and one pair of
    source/drain nets, or one cmim or rppd body; size is each finger's (W, L) in um for a MOS,
    (W, L) for a resistor and (area, perimeter) for a capacitor"""

    kind: str
    centre: tuple
    terminals: dict
    body: db.Region = field(repr=False, default=None)
    fingers: int = 1
    size: tuple = ()

    def nets(self, *terminal_names):
        names = terminal_names or tuple(self.terminals)
        return [self.terminals[name] for name in names if self.terminals.get(name) is not None]


@dataclass
class Label:
    text: str
    layer: str
    position: tuple
    net: Net = None


@dataclass
class Pin:
    """a pin shape, or a pin label on no pin shape, whose box is then its text position;
    labels: purpose -> the distinct texts on the shape, sorted"""

    layer: str
    centre: tuple
    box: db.Box = field(repr=False, default=None)
    label: str = None
    on_metal: bool = True
    labels: dict = field(default_factory=dict)


@dataclass
class Inspection:
    path: Path
    cell: str
    dbu: float
    bbox: tuple
    area_um2: float
    area_source: str
    units: list
    nets: list
    pins: list
    loose_labels: list
    labels: list
    errors: list
    layout: db.Layout = field(repr=False, default=None)
    top: db.Cell = field(repr=False, default=None)
    extraction: db.LayoutToNetlist = field(repr=False, default=None)
    conductors: dict = field(repr=False, default=None)

    def region(self, name, purpose="drawing"):
        return _flat_region(self.layout, self.top, name, purpose)

    def net_shapes(self, net, layer):
        """the net's shapes on one conductor layer of the extraction, as drawn"""
        if self.extraction is None or not self.conductors:
            raise InspectError(f"{self.path}: no extraction kept, the shapes of net {net.index} cannot be read")
        if layer not in self.conductors:
            raise InspectError(f"{layer} is not a conductor of the extraction")
        circuit = self.extraction.netlist().circuit_by_name(self.cell)
        extracted = circuit.net_by_cluster_id(net.cluster) if circuit is not None and net.cluster is not None else None
        if extracted is None:
            raise InspectError(f"{self.path}: net {net.name or net.index} is not in the extracted netlist")
        return self.extraction.shapes_of_net(extracted, self.conductors[layer], True)

    def bodies(self):
        """device bodies from the geometry alone, whether or not extraction made a unit of them"""
        activ, poly = self.region("Activ"), self.region("GatPoly")
        resistor = resistor_body(poly, self.region("PolyRes"), self.region("SalBlock"))
        return {
            "mos": ((poly - resistor) & activ).merged(),
            "cmim": self.region("MIM").merged(),
            "rppd": resistor.merged(),
        }

    def nets_named(self, name):
        return [net for net in self.nets if name in net.names]

    def reach(self, name):
        """nets named `name`, plus unnamed nets joined to them through resistor bodies"""
        reached = {net.index for net in self.nets_named(name)}
        frontier = list(reached)
        resistors = [unit for unit in self.units if unit.kind == "rppd"]
        while frontier:
            index = frontier.pop()
            for unit in resistors:
                ends = unit.nets()
                if index not in {net.index for net in ends}:
                    continue
                for net in ends:
                    if net.index not in reached and not net.names:
                        reached.add(net.index)
                        frontier.append(net.index)
        return reached


def _layer_index(layout, name, purpose="drawing", create=False):
    number, datatype = tech.layer(name, purpose)
    index = layout.find_layer(number, datatype)
    if index is None and create:
        index = layout.layer(number, datatype)
    return index


def _flat_region(layout, cell, name, purpose="drawing"):
    index = _layer_index(layout, name, purpose)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def resistor_body(poly, marker, block):
    # kit rppd cells draw the body on PolyRes alone, with GatPoly only in the heads
    return (poly + marker) & block


def _centroid(region, dbu):
    area = moment_x = moment_y = 0.0
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for number, points in enumerate(contours):
            signed = x_sum = y_sum = 0.0
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                signed += cross
                x_sum += (first.x + second.x) * cross
                y_sum += (first.y + second.y) * cross
            sign = 1.0 if signed >= 0 else -1.0
            if number > 0:
                sign = -sign
            area += sign * signed / 2
            moment_x += sign * x_sum / 6
            moment_y += sign * y_sum / 6
    if area <= 0:
        box = region.bbox().center()
        return (box.x * dbu, box.y * dbu)
    return (moment_x / area * dbu, moment_y / area * dbu)


def check_stream(data, path):
    """walk the GDS records to ENDLIB; after it only zero padding may follow"""
    position = 0
    while position + 4 <= len(data):
        (length,) = struct.unpack(">H", data[position:position + 2])
        if length < 4 or length % 2:
            raise InspectError(f"{path} is garbled: record of {length} bytes at byte {position}")
        if position + length > len(data):
            raise InspectError(f"{path} is truncated: record at byte {position} runs past the end")
        kind = data[position + 2]
        position += length
        if kind == GDS_ENDLIB:
            rest = data[position:]
            if rest.strip(b"\x00"):
                raise InspectError(f"{path} is garbled: {len(rest)} bytes of data after the end of the library at byte {position}")
            return
    raise InspectError(f"{path} is truncated: no end of library record")


def read_gds(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise InspectError(f"GDS file {path} does not exist or is not a file")
    data = path.read_bytes()
    if not data.startswith(GDS_HEADER):
        raise InspectError(f"{path} is not a GDS stream (no HEADER record)")
    check_stream(data, path)

    # with a PCell library loaded in this process, klayout rebuilds library cells
    # from their context on read; rename the context cell so the stored geometry is judged
    layout = db.Layout()
    with tempfile.TemporaryDirectory() as directory:
        source = path
        if CONTEXT_CELL in data:
            source = Path(directory) / path.name
            source.write_bytes(data.replace(CONTEXT_CELL, HIDDEN_CONTEXT_CELL))
        try:
            layout.read(str(source))
        except RuntimeError as error:
            raise InspectError(f"cannot read {path}: {str(error).replace(str(source), str(path))}") from None

    # the reader makes an empty ghost cell for a reference to a cell the file never defines
    ghosts = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if ghosts:
        raise InspectError(f"{path} is garbled: cell {', '.join(ghosts)} referenced but not defined")

    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise InspectError(f"{path} has no cell {cell_name!r} (top cells: {tops})")
    return layout, cell


def _top_texts(layout, cell):
    texts = []
    for metal in METALS:
        for purpose in LABEL_PURPOSES:
            index = _layer_index(layout, metal, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if shape.text_string.strip():
                    texts.append((metal, purpose, shape.text_string.strip(), shape.text_pos))
    return texts


def _top_pins(layout, cell, texts):
    """pin shapes with their labels, and the pin-purpose labels that lie on no pin shape"""
    pins, placed = [], set()
    for metal in METALS:
        index = _layer_index(layout, metal, "pin")
        if index is None:
            continue
        drawn = _flat_region(layout, cell, metal)
        for shape in cell.shapes(index).each():
            if shape.is_text() or not (shape.is_box() or shape.is_polygon() or shape.is_path()):
                continue
            polygon = shape.polygon
            box = polygon.bbox()

            labels = {}
            for number, (layer, purpose, text, position) in enumerate(texts):
                if layer == metal and polygon.inside(position):
                    labels.setdefault(purpose, set()).add(text)
                    if purpose == "pin":
                        placed.add(number)
            labels = {purpose: tuple(sorted(found)) for purpose, found in labels.items()}

            label = next((labels[purpose][0] for purpose in NAMING_ORDER if purpose in labels), None)
            centre = ((box.left + box.right) / 2 * layout.dbu, (box.bottom + box.top) / 2 * layout.dbu)
            on_metal = (db.Region(polygon) - drawn).is_empty()
            pins.append(Pin(f"{metal}.pin", centre, box, label, on_metal, labels))
    loose = [
        Pin(f"{metal}.pin", (position.x * layout.dbu, position.y * layout.dbu), db.Box(position, position), text)
        for number, (metal, purpose, text, position) in enumerate(texts)
        if purpose == "pin" and number not in placed
    ]
    return pins, loose


def _area(layout, cell):
    index = _layer_index(layout, "prBoundary")
    boundary = db.Region(cell.shapes(index)) if index is not None else db.Region()
    box = cell.bbox()
    bbox = (box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
    if box.empty():
        bbox = (0.0, 0.0, 0.0, 0.0)
    if not boundary.is_empty():
        return bbox, boundary.merged().area() * layout.dbu ** 2, "prBoundary"
    return bbox, (bbox[2] - bbox[0]) * (bbox[3] - bbox[1]), "bbox"


def _extract(layout, cell):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("Activ", "GatPoly", "PolyRes", "SalBlock", "MIM", "Vmim") + STACK:
        layers[name] = extractor.make_layer(_layer_index(layout, name, create=True), name)

    resistor = resistor_body(layers["GatPoly"], layers["PolyRes"], layers["SalBlock"])
    poly = layers["GatPoly"] - resistor
    gate = layers["Activ"] & poly
    diffusion = layers["Activ"] - layers["GatPoly"]
    for region, name in ((resistor, "resistor"), (poly, "poly"), (gate, "gate"), (diffusion, "diffusion")):
        extractor.register(region, name)

    # one device per gate polygon; devices are never combined afterwards
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gate, "P": poly})
    extractor.extract_devices(db.DeviceExtractorCapacitor("CAP", 1.0), {"P1": layers["Metal5"], "P2": layers["MIM"]})
    extractor.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": resistor, "C": poly})

    for region in (diffusion, poly, layers["MIM"], layers["Vmim"]) + tuple(layers[name] for name in STACK):
        extractor.connect(region)
    extractor.connect(layers["Cont"], diffusion)
    extractor.connect(layers["Cont"], poly)
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers["MIM"], layers["Vmim"])
    extractor.connect(layers["Vmim"], layers["TopMetal1"])

    extractor.extract_netlist()
    return extractor, layers


def _terminal_refs(circuit):
    refs = {}
    for net in circuit.each_net():
        for ref in net.each_terminal():
            refs[(ref.device().id(), ref.terminal_id())] = ref
    return refs


def _polygon_of(polygons, body):
    """index of the polygon that holds the body's first point, or None"""
    point = next(body.each()).bbox().center()
    for index, polygon in enumerate(polygons):
        if polygon.inside(point):
            return index
    return None


def _units(found, poly, activ, dbu):
    """MOS fingers that share one poly polygon, one diffusion polygon and their pair of source
    and drain nets form one unit; every cmim or rppd body is a unit of its own"""
    polys, islands = list(poly.merged().each()), list(activ.merged().each())
    grouped, units = {}, []
    for kind, terminals, body, size in found:
        if kind != "mos":
            units.append(Unit(kind, _centroid(body, dbu), terminals, body, 1, (size,)))
            continue
        ends = frozenset(net.index for net in (terminals["S"], terminals["D"]) if net is not None)
        key = (_polygon_of(polys, body), _polygon_of(islands, body), ends)
        grouped.setdefault(key, []).append((terminals, body, size))
    for fingers in grouped.values():
        body = db.Region()
        for _, part, _ in fingers:
            body += part
        body = body.merged()
        sizes = tuple(sorted(size for _, _, size in fingers))
        units.append(Unit("mos", _centroid(body, dbu), fingers[0][0], body, len(fingers), sizes))
    return units


def inspect_gds(path, cell_name):
    layout, cell = read_gds(path, cell_name)
    dbu = layout.dbu

    # top-cell texts and pins, taken before the copy is flattened
    texts = _top_texts(layout, cell)
    pins, loose = _top_pins(layout, cell, texts)
    bbox, area, area_source = _area(layout, cell)

    cell.flatten(True)
    extractor, layers = _extract(layout, cell)
    resistor_bodies = resistor_body(*(_flat_region(layout, cell, name) for name in ("GatPoly", "PolyRes", "SalBlock")))
    # warnings count too: the MOS extractor drops a malformed gate with a warning only
    errors = [
        entry.message for entry in extractor.each_log_entry()
        if entry.severity in (db.Severity.Error, db.Severity.Warning)
    ]

    circuit = extractor.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise InspectError(f"netlist extraction produced no circuit for {cell.name}")

    # label names by probing the drawn metal under each text
    labels, names = [], {}
    for metal, purpose, text, position in texts:
        point = db.DPoint(position.x * dbu, position.y * dbu)
        probed = extractor.probe_net(layers[metal], point)
        cluster = probed.cluster_id if probed is not None else None
        if cluster is not None:
            names.setdefault(cluster, [])
            if text not in names[cluster]:
                names[cluster].append(text)
        labels.append((text, f"{metal}.{purpose}", (point.x, point.y), cluster))

    nets, by_cluster = [], {}
    for net in circuit.each_net():
        item = Net(len(nets), tuple(names.get(net.cluster_id, ())), net.cluster_id)
        nets.append(item)
        by_cluster[net.cluster_id] = item
    labels = [Label(text, layer, position, by_cluster.get(cluster)) for text, layer, position, cluster in labels]

    # one extracted device per gate finger, cmim body or resistor body
    refs = _terminal_refs(circuit)
    found = []
    for device in circuit.each_device():
        kind = KINDS[device.device_class().name]
        terminals, shapes = {}, {}
        for definition in device.device_class().terminal_definitions():
            net = device.net_for_terminal(definition.id())
            terminals[TERMINALS[kind][definition.name]] = by_cluster.get(net.cluster_id) if net else None
            ref = refs.get((device.id(), definition.id()))
            region = db.Region()
            if ref is not None:
                for part in extractor.shapes_of_terminal(ref).values():
                    region += part
            shapes[definition.name] = region

        if kind == "mos":
            body = shapes["G"]
            size = (round(device.parameter("W"), 4), round(device.parameter("L"), 4))
        elif kind == "cmim":
            body = shapes["A"]
            size = (round(device.parameter("A"), 6), round(device.parameter("P"), 4))
        else:
            body = resistor_bodies.interacting(shapes["A"]).interacting(shapes["B"])
            size = (round(device.parameter("W"), 4), round(device.parameter("L"), 4))
        body = body.merged()
        if body.is_empty():
            errors.append(f"no body geometry for {kind} device {device.expanded_name()}")
            continue
        found.append((kind, terminals, body, size))

    units = _units(found, _flat_region(layout, cell, "GatPoly") - resistor_bodies, _flat_region(layout, cell, "Activ"), dbu)

    inspection = Inspection(
        path=Path(path), cell=cell.name, dbu=dbu, bbox=bbox, area_um2=area,
        area_source=area_source, units=units, nets=nets, pins=pins, loose_labels=loose,
        labels=labels, errors=errors, layout=layout, top=cell,
        extraction=extractor, conductors={name: layers[name] for name in STACK + ("Vmim",)},
    )
    for kind, region in inspection.bodies().items():
        extracted = sum(unit.fingers for unit in units if unit.kind == kind)
        if extracted != region.count():
            errors.append(f"{region.count()} {kind} bodies in the geometry but {extracted} extracted")
    return inspection
