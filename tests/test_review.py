import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import cells
from cases import layouts, review
from cases.layouts import Sketch
from protrace import checks, tech
from protrace.inspect import InspectError, inspect_gds

ROOT = Path(__file__).resolve().parents[1]
CELL = layouts.CELL
PAIR_HVN = ROOT / "build" / "gds" / "pair_hvn.gds"
DRAINS = cells.params("pair_hvn").drains
CASES = [(kind, make) for kind, makers in review.KINDS.items() for make in makers]


def verdicts(sketch, matched, tmp_path, name="case"):
    results = checks.run_checks(inspect_gds(sketch.save(tmp_path, name), CELL), matched)
    return {result.name: result for result in results}


def judged(results):
    return {name: result.passed for name, result in results.items()}


@pytest.mark.parametrize("kind, make", CASES, ids=[f"{kind}-{make.__name__}" for kind, make in CASES])
def test_kind_is_judged_right(tmp_path, kind, make):
    case = make()
    results = verdicts(case.sketch, case.matched, tmp_path)
    assert judged(results) == case.expect, [result.line() for result in results.values()]


# 1: distinct nets, disjoint units

def test_joined_nets_are_named(tmp_path):
    results = verdicts(*_case(review.joined), tmp_path)
    assert "A and B are one net" in results["centroid"].message


def test_unit_on_both_nets_fails(tmp_path):
    sketch = review.bridged()
    layouts.ring(sketch, *layouts.around(sketch))
    results = verdicts(sketch, [{"A": 3, "B": 3}], tmp_path)
    assert not results["centroid"].passed
    assert results["centroid"].message.endswith("1 units lie in both A and B")


# 2: declared unit counts

@pytest.mark.parametrize("declared, passed", [(4, True), (3, False), (5, False)])
def test_unit_count_just_past(tmp_path, declared, passed):
    units = [(net, 2 * position, 0) for position, net in enumerate("ABBAABBA")]
    results = verdicts(review.ringed(units), [{"A": declared, "B": 4}], tmp_path)
    assert results["centroid"].passed is passed, results["centroid"].message
    if not passed:
        assert f"A holds 4 units, {declared} declared" in results["centroid"].message


def test_report_gives_found_and_declared_units(tmp_path):
    case = review.floating_half()
    path = case.sketch.save(tmp_path)
    report_path = tmp_path / "report.json"
    run = _cli("--gds", path, "--cell", CELL, "--matched", "A:4,B:4", "--report", report_path)
    assert run.returncode == 1
    (matched,) = json.loads(report_path.read_text())["matched"]
    assert matched["units"] == {"A": 2, "B": 4}
    assert matched["declared_units"] == {"A": 4, "B": 4}


def test_pair_units_as_declared():
    report = _report("pair_hvn")
    (matched,) = report["matched"]
    params = cells.params("pair_hvn")
    assert matched["units"] == matched["declared_units"] == dict.fromkeys(params.drains, params.units)
    finger = "x".join(f"{value:g}" for value in (params.device.finger_w, params.device.l))
    assert matched["unit_sizes"] == [f"mos [{', '.join([finger] * params.device.ng)}]"]


def test_fingers_on_one_poly_are_one_unit():
    # row_cascode_p holds devices of one finger and of several
    params = cells.params("row_cascode_p")
    fingers = sorted(device.ng for row in params.array().placement() for _, device in row)
    assert fingers[0] == 1 and fingers[-1] > 1
    assert sorted(unit["fingers"] for unit in _report("row_cascode_p")["units"]) == fingers


# 3: equal unit sizes

@pytest.mark.parametrize("width, passed", [(1.0, True), (1.002, False), (0.998, False)])
def test_unit_width_just_past(tmp_path, width, passed):
    results = verdicts(review.ringed(review.ABBA, widths={3: width}), [review.PAIR], tmp_path)
    assert results["centroid"].passed is passed, results["centroid"].message


def test_unit_length_differs(tmp_path):
    sketch = review.ringed(review.ABBA)
    # lengthen the last A unit's gate by widening its poly over the diffusion
    sketch.box("GatPoly", 6.065, -0.7, 6.075, 0.7)
    results = verdicts(sketch, [review.PAIR], tmp_path)
    assert "unequal size" in results["centroid"].message
    assert "1x0.14" in results["centroid"].message


# 4: one label name on one net

def test_split_bus_joined_again_passes(tmp_path):
    units = [("A", 0, 0), ("B", 2, 0), ("B", 4, 0), ("A2", 6, 0)]
    sketch = review.ringed(units, labels={"A2": "A"})
    # the two A pins, at (-1.5, 1.0) and (-2.5, 2.0), joined on Metal3
    for x, y in ((-1.5, 1.0), (-2.5, 2.0)):
        sketch.via("Via2", "Metal2", "Metal3", x, y)
    sketch.wire("Metal3", (-2.5, 1.0), (-1.5, 1.0), 0.2)
    sketch.wire("Metal3", (-2.5, 1.0), (-2.5, 2.0), 0.2)
    results = verdicts(sketch, [review.PAIR], tmp_path)
    assert all(result.passed for result in results.values()), [result.line() for result in results.values()]


# 5: ring closure

@pytest.mark.parametrize("overlap, passed", [(0.0, False), (0.001, True)])
def test_corner_joint_just_past(tmp_path, overlap, passed):
    results = verdicts(review.corner_ring(overlap).sketch, [review.PAIR], tmp_path)
    assert results["ring"].passed is passed, results["ring"].message


# 6: pin labels and pin shapes

@pytest.mark.parametrize("dx, passed", [(0.1, True), (0.101, False)])
def test_pin_label_just_past_its_shape(tmp_path, dx, passed):
    results = verdicts(review.loose_pin_label(dx).sketch, [review.PAIR], tmp_path)
    assert results["pin"].passed is passed, results["pin"].message


def test_loose_pin_label_is_reported(tmp_path):
    case = review.loose_pin_label()
    report_path = tmp_path / "report.json"
    run = _cli("--gds", case.sketch.save(tmp_path), "--cell", CELL, "--matched", "A:2,B:2", "--report", report_path)
    assert run.returncode == 1
    (loose,) = json.loads(report_path.read_text())["loose_labels"]
    assert loose["label"] == "A" and loose["layer"] == "Metal2.pin"
    assert loose["position_um"] == pytest.approx([-0.987, 1.0])
    assert loose["offset_nm"] == pytest.approx(13.0)


@pytest.mark.parametrize("text", [None, " "])
def test_pin_shape_without_label_fails(tmp_path, text):
    sketch = review.ringed(review.ABBA)
    sketch.square("Metal3", 3.0, 4.0, 0.2)
    sketch.square("Metal3", 3.0, 4.0, 0.2, "pin")
    if text is not None:
        sketch.text("Metal3", "pin", text, 3.0, 4.0)
    results = verdicts(sketch, [review.PAIR], tmp_path)
    assert not results["pin"].passed
    assert "1 pin shapes without a label" in results["pin"].message


@pytest.mark.parametrize("short_nm, passed", [(0, True), (1, False), (200, False)])
def test_pin_shape_on_drawn_metal_just_past(tmp_path, short_nm, passed):
    # a 0.2 um Metal3 pin shape whose drawn metal stops short_nm before its right edge
    sketch = review.ringed(review.ABBA)
    sketch.box("Metal3", 2.9, 3.9, 3.1 - short_nm / 1000, 4.1)
    sketch.square("Metal3", 3.0, 4.0, 0.2, "pin")
    sketch.text("Metal3", "pin", "E", 3.0, 4.0)
    sketch.text("Metal3", "text", "E", 3.0, 4.0)
    results = verdicts(sketch, [review.PAIR], tmp_path)
    assert results["pin"].passed is passed, results["pin"].message
    if not passed:
        assert "1 pin shapes not covered by drawn metal" in results["pin"].message


def test_pin_labels_that_disagree_fail(tmp_path):
    sketch = review.ringed(review.ABBA)
    sketch.pin("Metal3", "E", 3.0, 4.0, purposes=("pin",))
    sketch.text("Metal3", "text", "F", 3.0, 4.0)
    results = verdicts(sketch, [review.PAIR], tmp_path)
    assert results["pin"].message == "pin shape on Metal3.pin at 3.0000,4.0000 carries 2 names (E on Metal3.pin, F on Metal3.text)"


def test_two_names_on_the_pin_purpose_fail(tmp_path):
    sketch = review.ringed(review.ABBA)
    sketch.pin("Metal3", "E", 3.0, 4.0)
    sketch.text("Metal3", "pin", "F", 3.05, 4.0)
    results = verdicts(sketch, [review.PAIR], tmp_path)
    assert results["pin"].message == (
        "pin shape on Metal3.pin at 3.0000,4.0000 carries 2 names (E on Metal3.pin, F on Metal3.pin, E on Metal3.text)"
    )


# 7: damaged files

@pytest.mark.parametrize("make, message", [
    (review.undefined_cell, "cell CHILD referenced but not defined"),
    (review.trailing_data, "data after the end of the library"),
])
def test_damaged_file_fails_every_check(tmp_path, make, message):
    path = make(tmp_path)
    with pytest.raises(InspectError, match=message):
        inspect_gds(path, CELL)
    run = _cli("--gds", path, "--cell", CELL, "--matched", "A:2,B:2")
    assert run.returncode == 2
    assert run.stdout.count("FAILED") == 3


def test_zero_padding_after_the_library_is_read(tmp_path):
    results = checks.run_checks(inspect_gds(review.padded(tmp_path), CELL), [review.PAIR])
    assert all(result.passed for result in results), [result.line() for result in results]


def test_one_byte_after_the_padding_fails(tmp_path):
    path = review.trailing_data(tmp_path, b"\x00" * 2047 + b"\x01")
    with pytest.raises(InspectError, match="after the end of the library"):
        inspect_gds(path, CELL)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-4], "no end of library"),
    (lambda data: data[:6] + b"\x00\x05" + data[8:], "record of 5 bytes"),
    (lambda data: data[:6] + b"\xff\xfe" + data[8:], "runs past the end"),
])
def test_garbled_records_fail(tmp_path, damage, message):
    path = review.ringed(review.ABBA).save(tmp_path)
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(InspectError, match=message):
        inspect_gds(path, CELL)


def test_child_with_definition_passes(tmp_path):
    case = review.with_child()
    results = verdicts(case.sketch, case.matched, tmp_path)
    assert all(result.passed for result in results.values())


# 8: ring kind and well

def test_body_across_the_well_edge_fails(tmp_path):
    sketch = review.ringed(review.ABBA, pmos=True)
    # cut the well back so that it ends across the last unit's gate at x = 6
    sketch.top.shapes(sketch.index("NWell")).clear()
    left, bottom, right, top = layouts.around(sketch)
    sketch.box("NWell", left - 1.0, bottom - 1.0, 6.0, top + 1.0)
    results = verdicts(sketch, [review.PAIR], tmp_path)
    assert not results["ring"].passed
    assert "1 mos crosses the NWell edge" in results["ring"].message


# 9 and 10: several rings, several holes

def test_device_outside_every_ring_is_counted(tmp_path):
    case = review.two_rings()
    # one more NMOS gate outside both rings
    layouts.mos(case.sketch, 10, -6)
    results = verdicts(case.sketch, case.matched, tmp_path)
    assert not results["ring"].passed
    assert results["ring"].figure == 1
    assert "1 mos outside NWell needs a ptap ring" in results["ring"].message


def test_barred_ring_has_two_rings(tmp_path):
    case = review.barred_ring()
    results = verdicts(case.sketch, case.matched, tmp_path)
    assert results["ring"].details["rings"] == {"ptap": 2, "ntap": 0}


# 11: pin centres exactly on the grid

@pytest.mark.parametrize("dx, dy, passed", [(0, 0, True), (1, 0, False), (-1, 0, False), (0, 1, False), (0, -1, False)])
def test_pin_centre_just_past_the_grid(tmp_path, dx, dy, passed):
    results = verdicts(review.pin_off_grid(dx, dy).sketch, [review.PAIR], tmp_path)
    assert results["pin"].passed is passed, results["pin"].message
    assert results["pin"].figure == abs(dx + dy)
    if not passed:
        axis = "x" if dx else "y"
        where = f"{3.0 + dx / 1000:.4f},{4.0 + dy / 1000:.4f}"
        assert results["pin"].message == f"pin E on Metal3.pin at {where} is off the 0.5 um grid by 1 nm in {axis}"


# 12: labels on both purposes

@pytest.mark.parametrize("purposes, lacking", [
    (("pin", "text"), []),
    (("pin",), ["Metal3.text (datatype 25)"]),
    (("text",), ["Metal3.pin (datatype 2)"]),
    (("drawing", "text"), ["Metal3.pin (datatype 2)"]),
    (("pin", "label"), ["Metal3.text (datatype 25)"]),
    (("drawing",), ["Metal3.pin (datatype 2)", "Metal3.text (datatype 25)"]),
])
def test_pin_label_on_both_purposes(tmp_path, purposes, lacking):
    results = verdicts(review.text_label_only(purposes).sketch, [review.PAIR], tmp_path)
    assert results["pin"].passed is not lacking, results["pin"].message
    if lacking:
        expected = [f"pin E on Metal3.pin at 3.0000,4.0000 lacks its label on {layer}" for layer in lacking]
        assert results["pin"].message == "; ".join(expected)


@pytest.mark.parametrize("metal, text", [("Metal2", "E"), ("Metal3", " ")])
def test_text_label_on_another_metal_or_blank_fails(tmp_path, metal, text):
    sketch = review.ringed(review.ABBA)
    sketch.pin("Metal3", "E", 3.0, 4.0, purposes=("pin",))
    sketch.text(metal, "text", text, 3.0, 4.0)
    results = verdicts(sketch, [review.PAIR], tmp_path)
    assert results["pin"].message == "pin E on Metal3.pin at 3.0000,4.0000 lacks its label on Metal3.text (datatype 25)"


# the built pair, patched

def _report(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"run make first: {path} is missing"
    inspection = inspect_gds(path, cell)
    declared = [dict(items) for items in cells.params(cell).matched]
    return checks.report(inspection, checks.run_checks(inspection, declared, unmatched=not declared))


def _patched_pair(tmp_path, edit):
    assert PAIR_HVN.is_file(), "run make first: build/gds/pair_hvn.gds is missing"
    layout = db.Layout()
    layout.read(str(PAIR_HVN))
    top = layout.cell("pair_hvn")
    # each Metal2 label by name, on the pin and text purposes
    texts = {}
    for purpose in ("pin", "text"):
        for shape in top.shapes(layout.layer(*tech.layer("Metal2", purpose))).each(db.Shapes.STexts):
            texts.setdefault(shape.text_string, []).append(shape)
    edit(layout, top, texts)
    path = tmp_path / "pair_hvn.gds"
    layout.write(str(path))
    inspection = inspect_gds(path, "pair_hvn")
    declared = [dict(items) for items in cells.params("pair_hvn").matched]
    return {result.name: result for result in checks.run_checks(inspection, declared)}


def _um(value):
    return value * tech.DBU_UM


def test_pair_hvn_with_drains_strapped_fails(tmp_path):
    def strap(layout, top, texts):
        dp, dn = (texts[name][0].text_pos for name in DRAINS)
        for point in (dp, dn):
            for name, size in (("Via2", 0.19), ("Metal3", 0.4)):
                half = tech.to_dbu(size / 2)
                top.shapes(layout.layer(*tech.layer(name))).insert(db.Box(point.x - half, point.y - half, point.x + half, point.y + half))
        half = tech.to_dbu(0.1)
        top.shapes(layout.layer(*tech.layer("Metal3"))).insert(db.Box(dp.x - half, min(dp.y, dn.y), dp.x + half, max(dp.y, dn.y)))

    results = _patched_pair(tmp_path, strap)
    assert not results["centroid"].passed
    assert f"{DRAINS[0]} and {DRAINS[1]} are one net" in results["centroid"].message


def test_pair_hvn_with_pin_label_moved_off_fails(tmp_path):
    def move(layout, top, texts):
        for shape in texts[DRAINS[0]]:
            shape.text_trans = db.Trans(shape.text_pos.x + tech.to_dbu(0.513), shape.text_pos.y)

    results = _patched_pair(tmp_path, move)
    assert not results["pin"].passed
    assert f"pin label {DRAINS[0]} on Metal2.pin" in results["pin"].message
    assert "1 pin shapes without a label" in results["pin"].message


@pytest.mark.parametrize("purpose, datatype", [("pin", 2), ("text", 25)])
def test_pair_hvn_with_one_label_dropped_fails(tmp_path, purpose, datatype):
    def drop(layout, top, texts):
        for shape in texts[DRAINS[0]]:
            if shape.layer == layout.layer(*tech.layer("Metal2", purpose)):
                shape.delete()

    results = _patched_pair(tmp_path, drop)
    assert not results["pin"].passed
    assert f"pin {DRAINS[0]} on Metal2.pin at " in results["pin"].message
    assert results["pin"].message.endswith(f"lacks its label on Metal2.{purpose} (datatype {datatype})")


@pytest.mark.parametrize("dx, dy, axis", [(1, 0, "x"), (0, 1, "y")])
def test_pair_hvn_with_pin_moved_1_nm_fails(tmp_path, dx, dy, axis):
    def move(layout, top, texts):
        anchor = texts[DRAINS[0]][0].text_pos
        pins = top.shapes(layout.layer(*tech.layer("Metal2", "pin")))
        (shape,) = [shape for shape in pins.each() if not shape.is_text() and shape.polygon.inside(anchor)]
        shape.transform(db.Trans(dx, dy))
        for text in texts[DRAINS[0]]:
            text.transform(db.Trans(dx, dy))

    results = _patched_pair(tmp_path, move)
    assert not results["pin"].passed
    assert results["pin"].figure == 1
    assert f"pin {DRAINS[0]} on Metal2.pin at " in results["pin"].message
    assert f"is off the 0.5 um grid by 1 nm in {axis}" in results["pin"].message


def test_pair_hvn_passes_unpatched(tmp_path):
    results = _patched_pair(tmp_path, lambda layout, top, texts: None)
    assert all(result.passed for result in results.values()), [result.line() for result in results.values()]


def _case(make):
    case = make()
    return case.sketch, case.matched


def _cli(*arguments):
    command = [sys.executable, "-m", "protrace.checks", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
