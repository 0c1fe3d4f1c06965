import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from protrace import tech
from protrace.inspect import InspectError, inspect_gds

CENTROID_LIMIT_NM = tech.GRID_UM * 1000
PIN_LIMIT_NM = tech.DBU_UM * 1000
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


def group_units(inspection, net_name):
    """units with an end on the net, counting resistor strings as conductors"""
    reached = inspection.reach(net_name)
    return [
        unit for unit in inspection.units
        if not is_shorted(unit) and any(net.index in reached for net in unit.nets(*_ends(unit)))
    ]


def matched_set(inspection, nets):
    groups, problems = {}, []
    for name in nets:
        if not inspection.nets_named(name):
            stray = any(label.text == name for label in inspection.labels)
            problems.append(f"net {name} not found" + (" (its label lies on no drawn metal)" if stray else ""))
            groups[name] = None
            continue
        units = group_units(inspection, name)
        if not units:
            problems.append(f"no device unit on net {name}")
            groups[name] = None
            continue
        x = sum(unit.centre[0] for unit in units) / len(units)
        y = sum(unit.centre[1] for unit in units) / len(units)
        groups[name] = {"centroid_um": (x, y), "units": len(units)}

    worst, pair = None, None
    found = [name for name in nets if groups[name]]
    for first, second in itertools.combinations(found, 2):
        (x0, y0), (x1, y1) = groups[first]["centroid_um"], groups[second]["centroid_um"]
        distance = math.hypot(x1 - x0, y1 - y0) * 1000
        if worst is None or distance > worst:
            worst, pair = distance, (first, second)
    if worst is not None and worst > CENTROID_LIMIT_NM + NOISE_NM:
        problems.append(f"worst offset {worst:.1f} nm between {pair[0]} and {pair[1]} exceeds {CENTROID_LIMIT_NM:.1f} nm")

    return {
        "nets": list(nets),
        "groups": groups,
        "worst_offset_nm": worst,
        "worst_pair": list(pair) if pair else None,
        "passed": not problems,
        "problems": problems,
    }


def centroid_check(inspection, matched):
    sets = [matched_set(inspection, nets) for nets in matched]
    details = {"sets": sets}
    if inspection.errors:
        more = f" (and {len(inspection.errors) - 1} more)" if len(inspection.errors) > 1 else ""
        return _failed("centroid", f"device extraction: {inspection.errors[0]}{more}", **details)
    if not inspection.units:
        return _failed("centroid", "no device unit in the cell", **details)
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
    return CheckResult("centroid", True, figure, f"worst offset {figure:.1f} nm over {over}", details)


# ring

def _taps(inspection):
    activ, implant, well = inspection.region("Activ"), inspection.region("pSD"), inspection.region("NWell")
    return {"ptap": (activ & implant) - well, "ntap": (activ & well) - implant}


def ring_check(inspection):
    bodies = [(kind, polygon) for kind, region in inspection.bodies().items() for polygon in region.each()]
    if not bodies:
        return _failed("ring", "no device body in the cell", kind=None, devices=0)

    rings = []
    for kind, taps in _taps(inspection).items():
        for polygon in taps.merged().each():
            if polygon.holes() != 1:
                continue
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
            outside = [body_kind for body_kind, body in bodies if not (db.Region(body) - hole).is_empty()]
            rings.append((len(outside), kind, outside))
    if not rings:
        return _failed("ring", "no closed ptap or ntap ring (merged tap with exactly one hole)", kind=None, devices=len(bodies))

    count, kind, outside = min(rings, key=lambda ring: ring[0])
    details = {"kind": kind, "rings": len(rings), "devices": len(bodies), "outside": count}
    if count == 0:
        return CheckResult("ring", True, 0, f"{kind} ring encloses all {len(bodies)} device bodies", details)

    kinds = ", ".join(f"{outside.count(name)} {name}" for name in sorted(set(outside)))
    return CheckResult(
        "ring", False, count,
        f"best ring ({kind}) leaves {count} of {len(bodies)} device bodies outside ({kinds})", details,
    )


# pins

def pin_offset_nm(centre, pitch_um=tech.ROUTING_PITCH_UM):
    return max(abs(value - round(value / pitch_um) * pitch_um) for value in centre) * 1000


def pin_check(inspection):
    pins = [
        {"layer": pin.layer, "label": pin.label, "centre_um": pin.centre, "offset_nm": pin_offset_nm(pin.centre)}
        for pin in inspection.pins
    ]
    if not pins:
        return _failed("pin", "no pin shape in the top cell", pins=[])

    worst = max(pins, key=lambda pin: pin["offset_nm"])
    figure = worst["offset_nm"]
    if figure <= PIN_LIMIT_NM + NOISE_NM:
        return CheckResult("pin", True, figure, f"worst offset {figure:.1f} nm over {len(pins)} pins", {"pins": pins})

    off = sum(pin["offset_nm"] > PIN_LIMIT_NM + NOISE_NM for pin in pins)
    x, y = worst["centre_um"]
    return CheckResult(
        "pin", False, figure,
        f"{off} of {len(pins)} pins off the {tech.ROUTING_PITCH_UM} um grid, worst {figure:.1f} nm "
        f"({worst['label'] or 'unlabelled'} on {worst['layer']} at {x:.4f},{y:.4f})",
        {"pins": pins},
    )


# all checks

def run_checks(inspection, matched):
    results = []
    for name, check, arguments in (
        ("centroid", centroid_check, (inspection, matched)),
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
        "units": [
            {
                "kind": unit.kind,
                "centre_um": _rounded(unit.centre),
                "terminals": {name: net.name if net else None for name, net in unit.terminals.items()},
            }
            for unit in inspection.units
        ],
    }


def parse_matched(parser, values):
    sets = []
    for value in values:
        nets = [name.strip() for name in value.split(",")]
        if len(nets) < 2 or not all(nets) or len(set(nets)) != len(nets):
            parser.error(f"--matched {value!r}: give two or more distinct net names separated by commas")
        sets.append(nets)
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
    parser.add_argument("--matched", action="append", default=[], metavar="NETA,NETB", help="matched set of nets; repeatable")
    parser.add_argument("--report", help="JSON report to write")
    arguments = parser.parse_args(argv)
    matched = parse_matched(parser, arguments.matched)

    try:
        inspection = inspect_gds(arguments.gds, arguments.cell)
    except (InspectError, tech.TechError) as error:
        for name in CHECKS:
            print(f"{name} check FAILED: {error}")
        if arguments.report:
            write_report(arguments.report, {"gds": arguments.gds, "cell": arguments.cell, "passed": False, "error": str(error)})
        return 2

    results = run_checks(inspection, matched)
    for result in results:
        print(result.line())
    if arguments.report and not write_report(arguments.report, report(inspection, results)):
        return 2
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
