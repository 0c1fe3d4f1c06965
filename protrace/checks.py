import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from protrace import tech, wiring
from protrace.inspect import InspectError, inspect_gds, read_gds

CENTROID_LIMIT_NM = tech.GRID_UM * 1000
CHECKS = ("centroid", "ring", "pin")

# float noise allowed on top of a limit, far below one database unit
NOISE_NM = 1e-6


@dataclass
class CheckResult:
    name: str
    passed: bool
    figure: float = None
    message: str = ""
    details: dict = field(default_factory=dict)

    def line(self):
        if self.passed:
            return f"{self.name} check: pass, {self.message}"
        return f"{self.name} check FAILED: {self.message}"


def _failed(name, message, **details):
    return CheckResult(name, False, None, message, details)


# centroid

def _ends(unit):
    return ("S", "D") if unit.kind == "mos" else tuple(unit.terminals)


def is_shorted(unit):
    nets = unit.nets(*_ends(unit))
    return len(nets) == len(_ends(unit)) and len({net.index for net in nets}) == 1


def group_units(inspection, net_name, other=None):
    """units with an end on the net, counting resistor strings as conductors; with other
    given, only the units whose other end lies on that net"""
    reached = inspection.reach(net_name)
    far = inspection.reach(other) if other else None
    units = []
    for unit in inspection.units:
        ends = {net.index for net in unit.nets(*_ends(unit))}
        if is_shorted(unit) or not ends & reached:
            continue
        if far is not None and not (ends - reached) & far:
            continue
        units.append(unit)
    return units


def _size_text(unit):
    fingers = ", ".join("x".join(f"{value:g}" for value in size) for size in unit.size)
    return f"{unit.kind} [{fingers}]"


def placements(inspection):
    """child cell name -> the boxes in um where the top cell places it, one per array member; a
    box is the child's prBoundary as placed, or its bbox where it has none"""
    # the inspection flattened its copy of the layout, so the instances are read again from the file
    layout, top = read_gds(inspection.path, inspection.cell)
    boundary = layout.find_layer(*tech.layer("prBoundary"))
    boxes = {}
    for instance in top.each_inst():
        child = instance.cell
        outline = db.Region(child.shapes(boundary)).bbox() if boundary is not None else db.Box()
        if outline.empty():
            outline = child.bbox()
        for trans in instance.cell_inst.each_cplx_trans():
            boxes.setdefault(child.name, []).append(outline.transformed(trans).to_dtype(layout.dbu))
    return boxes


def confinement(inspection, nets, placed=None):
    """(box, problems): the placed box of the one instance that the set's groups name, None for
    a plain set, and the problems that refuse the set"""
    instances = [name.partition("@")[2] for name in nets]
    named = list(dict.fromkeys(instance for instance in instances if instance))
    if not named:
        return None, []
    if not all(instances):
        return None, ["set mixes instance-qualified and plain groups"]
    if len(named) > 1:
        return None, [f"set spans instances {', '.join(named[:-1])} and {named[-1]}"]

    (instance,) = named
    boxes = (placements(inspection) if placed is None else placed).get(instance, [])
    if not boxes:
        return None, [f"instance {instance} has no placement in {inspection.cell}"]
    if len(boxes) > 1:
        return None, [f"instance {instance} is placed {len(boxes)} times in {inspection.cell}"]
    return boxes[0], []


def matched_set(inspection, declared, placed=None):
    """declared: group -> the unit count its parameter object gives, in the set's order; a group
    is a net name, or NET/OTHER for the units between NET and OTHER, either one followed by
    @INSTANCE to count only the units inside that instance's placed box. placed: the top cell's
    placements, read from the file when a set needs them and none are given"""
    nets = list(declared)
    groups, seen = dict.fromkeys(nets), {}
    box, problems = confinement(inspection, nets, placed)

    # a refused set judges none of its groups
    for name in [] if problems else nets:
        net_name, _, other = name.partition("@")[0].partition("/")
        missing = False
        for label in (net_name, other) if other else (net_name,):
            found = inspection.nets_named(label)
            if not found:
                stray = any(item.text == label for item in inspection.labels)
                problems.append(f"net {label} not found" + (" (its label lies on no drawn metal)" if stray else ""))
                missing = True
            elif len(found) > 1:
                problems.append(f"label {label} names {len(found)} unconnected nets")
                missing = True
        if missing:
            groups[name] = None
            continue
        (net,) = inspection.nets_named(net_name)
        if net.index in seen:
            problems.append(f"{seen[net.index]} and {name} are one net")
            groups[name] = None
            continue
        seen[net.index] = name
        units = group_units(inspection, net_name, other or None)
        if box is not None:
            units = [unit for unit in units if box.contains(db.DPoint(*unit.centre))]
        if not units:
            problems.append(f"no device unit on net {name}")
            groups[name] = None
            continue
        if len(units) != declared[name]:
            problems.append(f"{name} holds {len(units)} units, {declared[name]} declared")
        x = sum(unit.centre[0] for unit in units) / len(units)
        y = sum(unit.centre[1] for unit in units) / len(units)
        groups[name] = {"centroid_um": (x, y), "units": len(units), "declared": declared[name], "members": units}

    found = [name for name in nets if groups[name]]

    # disjoint units: a unit with ends on two nets of the set belongs to neither side alone
    for first, second in itertools.combinations(found, 2):
        shared = sum(any(unit is other for other in groups[second]["members"]) for unit in groups[first]["members"])
        if shared:
            problems.append(f"{shared} units lie in both {first} and {second}")

    # the centroid is the plain mean of unit centres, which holds only for units of one size
    sizes = {}
    for name in found:
        for unit in groups[name]["members"]:
            sizes.setdefault(_size_text(unit), []).append(name)
    if len(sizes) > 1:
        kinds = "; ".join(f"{len(names)} of {text}" for text, names in sorted(sizes.items()))
        problems.append(f"units of unequal size ({kinds}); the centroid is the plain mean of unit centres and needs equal units")

    worst, pair = None, None
    for first, second in itertools.combinations(found, 2):
        (x0, y0), (x1, y1) = groups[first]["centroid_um"], groups[second]["centroid_um"]
        distance = math.hypot(x1 - x0, y1 - y0) * 1000
        if worst is None or distance > worst:
            worst, pair = distance, (first, second)
    if worst is not None and worst > CENTROID_LIMIT_NM + NOISE_NM:
        problems.append(f"worst offset {worst:.1f} nm between {pair[0]} and {pair[1]} exceeds {CENTROID_LIMIT_NM:.1f} nm")

    for name in found:
        groups[name].pop("members")
    return {
        "nets": nets,
        "declared": dict(declared),
        "groups": groups,
        "unit_sizes": sorted(sizes),
        "worst_offset_nm": worst,
        "worst_pair": list(pair) if pair else None,
        "passed": not problems,
        "problems": problems,
    }


def centroid_check(inspection, matched, unmatched=False):
    """unmatched: the parameter object declares no matched set, so none is judged"""
    placed = placements(inspection) if any("@" in name for nets in matched for name in nets) else {}
    sets = [matched_set(inspection, nets, placed) for nets in matched]
    details = {"sets": sets}
    if inspection.errors:
        more = f" (and {len(inspection.errors) - 1} more)" if len(inspection.errors) > 1 else ""
        return _failed("centroid", f"device extraction: {inspection.errors[0]}{more}", **details)
    if not inspection.units:
        return _failed("centroid", "no device unit in the cell", **details)
    if not sets and unmatched:
        return CheckResult("centroid", True, None, f"no matched set declared by the cell, {len(inspection.units)} units", details)
    if not sets:
        return _failed("centroid", "no matched set declared", **details)

    figures = [item["worst_offset_nm"] for item in sets if item["worst_offset_nm"] is not None]
    figure = max(figures) if figures else None
    failing = [item for item in sets if not item["passed"]]
    if failing:
        message = "; ".join(f"{','.join(item['nets'])}: {', '.join(item['problems'])}" for item in failing)
        return CheckResult("centroid", False, figure, message, details)

    worst = max(sets, key=lambda item: item["worst_offset_nm"])
    over = ",".join(worst["nets"])
    if len(worst["nets"]) > 2:
        over += f" ({'-'.join(worst['worst_pair'])})"
    counts = ", ".join(f"{name} {count}" for name, count in worst["declared"].items())
    return CheckResult("centroid", True, figure, f"worst offset {figure:.1f} nm over {over}, units as declared ({counts})", details)


# ring

def _taps(inspection):
    activ, implant, well = inspection.region("Activ"), inspection.region("pSD"), inspection.region("NWell")
    return {"ptap": (activ & implant) - well, "ntap": (activ & well) - implant}


def closed_rings(taps):
    """(kind, ring polygon, inside region) for every hole of every tap polygon; sides that meet
    at a corner point only are not joined, so a ring closes through diffusion of nonzero width"""
    rings = []
    for kind, region in taps.items():
        for polygon in region.merged(True, 0).each():
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                rings.append((kind, polygon, inside))
    return rings


def ring_check(inspection):
    """every device body lies inside a closed ring of its kind: a ptap ring outside NWell, and
    for a body in NWell an ntap ring that lies in the same well"""
    bodies = [(kind, polygon) for kind, region in inspection.bodies().items() for polygon in region.each()]
    if not bodies:
        return _failed("ring", "no device body in the cell", rings={"ptap": 0, "ntap": 0}, devices=0, outside=0)

    rings = closed_rings(_taps(inspection))
    nwell = inspection.region("NWell")
    wells = list(nwell.merged().each())
    counts = {"ptap": 0, "ntap": 0}
    outside = []
    for body_kind, body in bodies:
        region = db.Region(body)
        well = [polygon for polygon in wells if (region - db.Region(polygon)).is_empty()]
        if not well and not (region & nwell).is_empty():
            outside.append((body_kind, "crosses the NWell edge"))
            continue
        kind = "ntap" if well else "ptap"
        ok = any(
            ring_kind == kind and (region - inside).is_empty()
            and (kind == "ptap" or not (db.Region(ring) & db.Region(well[0])).is_empty())
            for ring_kind, ring, inside in rings
        )
        if ok:
            counts[kind] += 1
        else:
            where = "in NWell needs an ntap ring in its well" if well else "outside NWell needs a ptap ring"
            outside.append((body_kind, where))

    details = {
        "rings": {kind: sum(ring_kind == kind for ring_kind, _, _ in rings) for kind in counts},
        "devices": len(bodies),
        "inside": counts,
        "outside": len(outside),
    }
    if not outside:
        held = ", ".join(f"{count} in {kind}" for kind, count in counts.items() if count)
        return CheckResult(
            "ring", True, 0,
            f"all {len(bodies)} device bodies in a closed ring of their kind ({held}; {plural(len(rings), 'ring')})", details,
        )

    reasons = {}
    for body_kind, where in outside:
        reasons[(body_kind, where)] = reasons.get((body_kind, where), 0) + 1
    text = "; ".join(f"{count} {body_kind} {where}" for (body_kind, where), count in sorted(reasons.items()))
    return CheckResult(
        "ring", False, len(outside),
        f"{len(outside)} of {len(bodies)} device bodies not in a closed ring of their kind: {text} ({plural(len(rings), 'ring')})",
        details,
    )


# pins

def grid_offset_nm(box, dbu, pitch_um=tech.ROUTING_PITCH_UM):
    """(x, y) distance in nm from the box centre to the nearest grid line; twice the centre
    and twice the pitch are compared in database units, so a centre on a half unit is exact"""
    pitch = pitch_um / dbu
    if round(pitch) < 1 or abs(pitch - round(pitch)) > 1e-6:
        raise ValueError(f"the database unit of {dbu:g} um does not divide the {pitch_um} um routing grid")
    period = 2 * round(pitch)
    offsets = []
    for doubled in (box.left + box.right, box.bottom + box.top):
        rest = doubled % period
        offsets.append(min(rest, period - rest) * dbu * 1000 / 2)
    return tuple(offsets)


def _where(pin):
    x, y = pin["centre_um"]
    return f"on {pin['layer']} at {x:.4f},{y:.4f}"


def _pin_name(pin):
    return f"pin {pin['label']}" if pin["label"] else "unlabelled pin"


def _off_text(pin):
    parts = [f"{offset:g} nm in {axis}" for axis, offset in zip("xy", pin["offset_xy_nm"]) if offset]
    return f"{_pin_name(pin)} {_where(pin)} is off the {tech.ROUTING_PITCH_UM} um grid by {' and '.join(parts)}"


def pin_check(inspection):
    """every pin centre exactly on the routing grid; every pin shape on drawn metal of its
    layer and labelled with one name on both the pin and the text purpose of its metal; every
    pin label on a pin shape; and no label name on two unconnected nets"""
    try:
        pins = [
            {
                "layer": pin.layer, "label": pin.label, "centre_um": pin.centre,
                "offset_xy_nm": grid_offset_nm(pin.box, inspection.dbu), "on_metal": pin.on_metal, "labels": pin.labels,
            }
            for pin in inspection.pins
        ]
        loose = [
            {"layer": label.layer, "label": label.label, "position_um": label.centre,
             "offset_nm": max(grid_offset_nm(label.box, inspection.dbu))}
            for label in inspection.loose_labels
        ]
    except ValueError as error:
        return _failed("pin", f"pin centres cannot be judged: {error}")
    for pin in pins:
        pin["offset_nm"] = max(pin["offset_xy_nm"])
    details = {"pins": pins, "loose_labels": loose}
    if not pins:
        return _failed("pin", "no pin shape in the top cell", **details)

    problems = []
    figure = max(pin["offset_nm"] for pin in pins)
    off = [pin for pin in pins if pin["offset_nm"] > 0]
    problems += [_off_text(pin) for pin in sorted(off, key=lambda pin: -pin["offset_nm"])]

    unlabelled = [pin for pin in pins if not pin["label"]]
    if unlabelled:
        problems.append(f"{len(unlabelled)} pin shapes without a label (first {_where(unlabelled[0])})")

    for pin in pins:
        if not pin["label"]:
            continue
        metal = pin["layer"].split(".")[0]
        names = sorted({text for purpose in ("pin", "text") for text in pin["labels"].get(purpose, ())})
        if len(names) > 1:
            held = ", ".join(
                f"{text} on {metal}.{purpose}" for purpose in ("pin", "text") for text in pin["labels"].get(purpose, ())
            )
            problems.append(f"pin shape {_where(pin)} carries {len(names)} names ({held})")
            continue
        for purpose in ("pin", "text"):
            if pin["label"] not in pin["labels"].get(purpose, ()):
                datatype = tech.layer(metal, purpose)[1]
                problems.append(f"{_pin_name(pin)} {_where(pin)} lacks its label on {metal}.{purpose} (datatype {datatype})")

    bare = [pin for pin in pins if not pin["on_metal"]]
    if bare:
        problems.append(
            f"{len(bare)} pin shapes not covered by drawn metal of their layer (first {_pin_name(bare[0])} {_where(bare[0])})"
        )
    for label in loose:
        x, y = label["position_um"]
        problems.append(f"pin label {label['label']} on {label['layer']} at {x:.4f},{y:.4f} has no pin shape under it")

    nets = {}
    for label in inspection.labels:
        if label.net is not None:
            nets.setdefault(label.text, set()).add(label.net.index)
    for text, found in sorted(nets.items()):
        if len(found) > 1:
            problems.append(f"label {text} names {len(found)} unconnected nets")

    if problems:
        return CheckResult("pin", False, figure, "; ".join(problems), details)
    return CheckResult(
        "pin", True, figure,
        f"{plural(len(pins), 'pin')} centred on the {tech.ROUTING_PITCH_UM} um grid and labelled on the pin and text purposes",
        details,
    )


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# all checks

def run_checks(inspection, matched, unmatched=False):
    results = []
    for name, check, arguments in (
        ("centroid", centroid_check, (inspection, matched, unmatched)),
        ("ring", ring_check, (inspection,)),
        ("pin", pin_check, (inspection,)),
    ):
        try:
            results.append(check(*arguments))
        except Exception as error:
            results.append(_failed(name, f"could not run: {type(error).__name__}: {error}"))
    return results


def _rounded(value, digits=6):
    if value is None:
        return None
    if isinstance(value, (tuple, list)):
        return [_rounded(item, digits) for item in value]
    return round(value, digits)


def report(inspection, results):
    by_name = {result.name: result for result in results}
    centroid = by_name["centroid"].details.get("sets", [])
    return {
        "gds": str(inspection.path),
        "cell": inspection.cell,
        "passed": all(result.passed for result in results),
        "area_um2": _rounded(inspection.area_um2),
        "area_source": inspection.area_source,
        "bbox_um": _rounded(inspection.bbox),
        "checks": {
            result.name: {"passed": result.passed, "figure": _rounded(result.figure), "message": result.message}
            for result in results
        },
        "matched": [
            {
                "nets": item["nets"],
                "centroids_um": {
                    name: _rounded(group["centroid_um"]) if group else None for name, group in item["groups"].items()
                },
                "units": {name: group["units"] if group else 0 for name, group in item["groups"].items()},
                "declared_units": item["declared"],
                "unit_sizes": item["unit_sizes"],
                "worst_offset_nm": _rounded(item["worst_offset_nm"], 3),
                "worst_pair": item["worst_pair"],
                "passed": item["passed"],
                "problems": item["problems"],
            }
            for item in centroid
        ],
        "ring": {key: value for key, value in by_name["ring"].details.items()},
        "pins": [
            {
                "layer": pin["layer"],
                "label": pin["label"],
                "centre_um": _rounded(pin["centre_um"]),
                "offset_nm": _rounded(pin["offset_nm"], 3),
            }
            for pin in by_name["pin"].details.get("pins", [])
        ],
        "loose_labels": [
            {"layer": label["layer"], "label": label["label"], "position_um": _rounded(label["position_um"]), "offset_nm": _rounded(label["offset_nm"], 3)}
            for label in by_name["pin"].details.get("loose_labels", [])
        ],
        "units": [
            {
                "kind": unit.kind,
                "centre_um": _rounded(unit.centre),
                "fingers": unit.fingers,
                "size": [list(size) for size in unit.size],
                "terminals": {name: net.name if net else None for name, net in unit.terminals.items()},
            }
            for unit in inspection.units
        ],
        "wiring": wiring.net_wiring(inspection),
    }


def parse_matched(parser, values):
    """each value as NET:UNITS,NET:UNITS,... or NET/OTHER:UNITS,..., any group followed by
    @INSTANCE; the unit counts are those the parameter object declares"""
    sets = []
    for value in values:
        declared = {}
        for item in value.split(","):
            name, _, count = item.strip().partition(":")
            nets, at, instance = name.partition("@")
            net, slash, other = nets.partition("/")
            garbled = not net or (slash and not other) or "/" in other
            if garbled or (at and not instance) or "@" in instance or "/" in instance:
                name = ""
            if not name or name in declared or not count.isdigit() or int(count) < 1:
                parser.error(f"--matched {value!r}: give two or more distinct NET:UNITS items separated by commas")
            declared[name] = int(count)
        if len(declared) < 2:
            parser.error(f"--matched {value!r}: give two or more distinct NET:UNITS items separated by commas")
        sets.append(declared)
    return sets


def write_report(path, content):
    try:
        Path(path).write_text(json.dumps(content, indent=2) + "\n")
    except OSError as error:
        print(f"cannot write report {path}: {error}", file=sys.stderr)
        return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m protrace.checks", description="centroid, ring and pin checks on a GDS cell")
    parser.add_argument("--gds", required=True, help="GDS file to read")
    parser.add_argument("--cell", required=True, help="top cell name")
    parser.add_argument(
        "--matched", action="append", default=[], metavar="NET:UNITS,NET:UNITS",
        help="matched set of nets with the unit count declared for each; NET/OTHER counts the units between two nets, "
        "and NET@INSTANCE only those inside the placement of that child cell; repeatable",
    )
    parser.add_argument("--no-matched", action="store_true", help="the cell declares no matched set")
    parser.add_argument("--report", help="JSON report to write")
    arguments = parser.parse_args(argv)
    matched = parse_matched(parser, arguments.matched)
    if arguments.no_matched and matched:
        parser.error("--no-matched and --matched exclude each other")

    try:
        inspection = inspect_gds(arguments.gds, arguments.cell)
    except (InspectError, tech.TechError) as error:
        for name in CHECKS:
            print(f"{name} check FAILED: {error}")
        if arguments.report:
            write_report(arguments.report, {"gds": arguments.gds, "cell": arguments.cell, "passed": False, "error": str(error)})
        return 2

    results = run_checks(inspection, matched, arguments.no_matched)
    for result in results:
        print(result.line())
    if arguments.report and not write_report(arguments.report, report(inspection, results)):
        return 2
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
