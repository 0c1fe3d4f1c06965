import json
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import kit, layouts, review
from cases.layouts import Sketch
from protrace import checks
from protrace.inspect import InspectError, inspect_gds, read_gds

ROOT = Path(__file__).resolve().parents[1]
CELL = layouts.CELL


def inspect(sketch, tmp_path, name="case"):
    return inspect_gds(sketch.save(tmp_path, name), CELL)


def centroid(sketch, tmp_path, *matched):
    """matched: dicts of net name to declared unit count"""
    return checks.centroid_check(inspect(sketch, tmp_path), list(matched))


def cli(*arguments):
    command = [sys.executable, "-m", "protrace.checks", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def nm(value):
    return value / 1000


# inspection

def test_labels_name_nets_from_top_cell_only(tmp_path):
    sketch = Sketch()
    inner = sketch.layout.create_cell("INNER")
    sketch.box("Metal2", 0, 0, 1, 1, cell=inner)
    sketch.text("Metal2", "pin", "INNER", 0.5, 0.5, cell=inner)
    sketch.box("Metal1", 0.2, 0.2, 0.4, 0.4, "pin", cell=inner)
    sketch.top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    sketch.box("Metal2", 0.5, 0, 3, 0.2)
    sketch.text("Metal2", "drawing", "OUTER", 2.5, 0.1)

    inspection = inspect(sketch, tmp_path)
    assert [net.names for net in inspection.nets if net.names] == [("OUTER",)]
    assert inspection.pins == []


def test_drain_traced_through_via_stack(tmp_path):
    sketch = Sketch()
    x, y = layouts.mos(sketch, 0, 0)
    layouts.via_stack(sketch, x, y)
    sketch.text("TopMetal2", "pin", "D", x, y)

    (unit,) = inspect(sketch, tmp_path).units
    assert unit.kind == "mos"
    assert unit.centre == pytest.approx((0.0, 0.0))
    assert unit.terminals["D"].names == ("D",)
    assert unit.terminals["S"].names == ()


@pytest.mark.parametrize("poly_body", [True, False])
def test_rppd_unit(tmp_path, poly_body):
    sketch = Sketch()
    layouts.rppd(sketch, 0, poly_body=poly_body)
    (unit,) = inspect(sketch, tmp_path).units
    assert unit.kind == "rppd"
    assert unit.centre == pytest.approx((0.0, 2.0))
    assert unit.terminals["A"] != unit.terminals["B"]


KIT_LIBRARY = kit.KIT_LIBRARY


def python(script):
    run = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_stored_pcell_geometry_is_judged(tmp_path):
    generated, edited = tmp_path / "generated.gds", tmp_path / "edited.gds"
    python(KIT_LIBRARY + f"""
layout = klayout.db.Layout()
top = layout.create_cell("TOP")
device = layout.create_cell("nmos", "SG13_dev", {{}})
top.insert(klayout.db.CellInstArray(device.cell_index(), klayout.db.Trans()))
layout.write({str(generated)!r})
""")

    # drop the gate poly from the stored cell, then inspect with the library loaded
    stdout = python(f"""
import klayout.db
from protrace import tech
layout = klayout.db.Layout()
layout.read({str(generated)!r})
layout.cell("nmos").shapes(layout.layer(*tech.layer("GatPoly"))).clear()
layout.write({str(edited)!r})
""" + KIT_LIBRARY + f"""
from protrace.inspect import inspect_gds
print(len(inspect_gds({str(edited)!r}, "TOP").units))
""")
    assert stdout.split() == ["0"]


# centroid

@pytest.mark.parametrize("shift_nm, offset_nm, passed", [(10, 5.0, True), (12, 6.0, False)])
def test_centroid_abba_limit(tmp_path, shift_nm, offset_nm, passed):
    sketch = Sketch()
    layouts.mos_array(sketch, [("A", 0, 0), ("B", 2, 0), ("B", 4, 0), ("A", 6 + nm(shift_nm), 0)])
    result = centroid(sketch, tmp_path, {"A": 2, "B": 2})
    assert result.passed is passed, result.message
    assert result.figure == pytest.approx(offset_nm, abs=1e-3)


def test_centroid_report_matches_unit_positions(tmp_path):
    sketch = Sketch()
    layouts.mos_array(sketch, [
        ("A", 0, 0), ("B", 2, 0), ("A", 4, 0), ("B", 6, 0),
        ("B", 0, -3), ("A", 2, -3), ("B", 6, -3),
    ])
    path = sketch.save(tmp_path)
    report_path = tmp_path / "report.json"
    run = cli("--gds", path, "--cell", CELL, "--matched", "A:3,B:4", "--report", report_path)
    assert run.returncode == 1, run.stdout + run.stderr

    # expected centroids from the gate centres
    # A: x = (0 + 4 + 2) / 3 = 2.0, y = (0 + 0 - 3) / 3 = -1.0
    # B: x = (2 + 6 + 0 + 6) / 4 = 3.5, y = (0 + 0 - 3 - 3) / 4 = -1.5
    # offset = sqrt(1.5^2 + 0.5^2) = 1.581139 um
    (matched,) = json.loads(report_path.read_text())["matched"]
    assert matched["centroids_um"]["A"] == pytest.approx([2.0, -1.0], abs=0.001)
    assert matched["centroids_um"]["B"] == pytest.approx([3.5, -1.5], abs=0.001)
    assert matched["worst_offset_nm"] == pytest.approx(1581.139, abs=1)
    assert matched["units"] == {"A": 3, "B": 4}
    assert matched["declared_units"] == {"A": 3, "B": 4}
    assert matched["unit_sizes"] == ["mos [1x0.13]"]


@pytest.mark.parametrize("b_shift, c_shift, pair", [(12, 4, ["A", "B"]), (4, 12, ["A", "C"])])
def test_centroid_reports_worst_pair_of_three(tmp_path, b_shift, c_shift, pair):
    sketch = Sketch()
    layouts.mos_array(sketch, [
        ("A", 0, 0), ("B", 2 + nm(b_shift), 0), ("C", 4 + nm(c_shift), 0),
        ("C", 6, 0), ("B", 8, 0), ("A", 10, 0),
    ])
    result = centroid(sketch, tmp_path, {"A": 2, "B": 2, "C": 2})
    assert not result.passed
    assert result.figure == pytest.approx(6.0, abs=1e-3)
    assert result.details["sets"][0]["worst_pair"] == pair


@pytest.mark.parametrize("matched", [["A:2,B:2", "C:2,D:2"], ["C:2,D:2", "A:2,B:2"]])
def test_centroid_fails_if_any_set_fails(tmp_path, matched):
    sketch = Sketch()
    layouts.mos_array(sketch, [(net, 2 * position, 0) for position, net in enumerate("ABBACDCD")])
    report_path = tmp_path / "report.json"
    options = [item for nets in matched for item in ("--matched", nets)]
    run = cli("--gds", sketch.save(tmp_path), "--cell", CELL, *options, "--report", report_path)
    assert run.returncode == 1
    assert run.stdout.startswith("centroid check FAILED: C,D: worst offset 2000.0 nm")

    report = json.loads(report_path.read_text())
    assert report["checks"]["centroid"]["figure"] == pytest.approx(2000.0, abs=1e-3)
    verdicts = {",".join(item["nets"]): item["passed"] for item in report["matched"]}
    assert verdicts == {"A,B": True, "C,D": False}
    assert [",".join(f"{net}:2" for net in item["nets"]) for item in report["matched"]] == matched


@pytest.mark.parametrize("order, passed, offset_nm", [("ABAB", False, 2000.0), ("ABBA", True, 0.0)])
@pytest.mark.parametrize("ends", [("A_P", "B_P"), ("A_N", "B_N")])
def test_centroid_rppd_series_strings(tmp_path, order, passed, offset_nm, ends):
    sketch = Sketch()
    layouts.rppd_array(sketch, order)
    result = centroid(sketch, tmp_path, dict.fromkeys(ends, 2))
    assert result.passed is passed, result.message
    assert result.figure == pytest.approx(offset_nm, abs=1e-3)
    assert [group["units"] for group in result.details["sets"][0]["groups"].values()] == [2, 2]


@pytest.mark.parametrize("order, passed, offset_nm", [("ABAB", False, 3000.0), ("ABBA", True, 0.0)])
def test_centroid_cmim(tmp_path, order, passed, offset_nm):
    sketch = Sketch()
    layouts.cmim_array(sketch, order)
    result = centroid(sketch, tmp_path, {"A": 2, "B": 2})
    assert result.passed is passed, result.message
    assert result.figure == pytest.approx(offset_nm, abs=1e-3)


def test_centroid_drops_shorted_dummy(tmp_path):
    sketch = Sketch()
    layouts.mos_array(sketch, [("A", 0, 0), ("B", 2, 0), ("B", 4, 0), ("A", 6, 0), ("A", 8, 0)], shorted={4})
    result = centroid(sketch, tmp_path, {"A": 2, "B": 2})
    assert result.passed, result.message
    assert result.details["sets"][0]["groups"]["A"]["units"] == 2


def test_centroid_fails_on_unknown_net_and_empty_group(tmp_path):
    sketch = Sketch()
    layouts.mos_array(sketch, [("A", 0, 0), ("B", 2, 0)])
    sketch.pin("Metal2", "E", 5.0, 5.0)
    result = centroid(sketch, tmp_path, {"A": 1, "X": 1}, {"A": 1, "E": 1})
    assert not result.passed
    assert "net X not found" in result.message
    assert "no device unit on net E" in result.message


def test_centroid_fails_on_malformed_gate(tmp_path):
    sketch = Sketch()
    layouts.mos_array(sketch, [("A", 0, 0), ("B", 2, 0), ("B", 4, 0), ("A", 6, 0)])
    sketch.box("Activ", 10, -0.5, 11, 0.5)
    sketch.box("GatPoly", 10.5, -0.7, 11.2, 0.7)
    result = centroid(sketch, tmp_path, {"A": 2, "B": 2})
    assert not result.passed
    assert "device extraction" in result.message


def test_centroid_fails_without_device(tmp_path):
    sketch = Sketch()
    sketch.pin("Metal2", "A", 0, 0)
    sketch.pin("Metal2", "B", 1, 0)
    result = centroid(sketch, tmp_path, {"A": 1, "B": 1})
    assert not result.passed
    assert "no device unit" in result.message


# centroid in a block

def block(shift_nm=0):
    """ABBA pairs on nets A and B placed as instances left (x = 0) and right (x = 12), joined
    net by net in the top cell; the right pair's last A unit moves by shift_nm"""
    sketch = Sketch()
    pins = []
    for name, x, shift in (("left", 0, 0), ("right", 12, shift_nm)):
        part = Sketch(name)
        layouts.mos_array(part, [("A", 0, 0), ("B", 2, 0), ("B", 4, 0), ("A", 6 + nm(shift), 0)])
        pins.append(layouts.place(sketch, part.top, x)[1])
    for net in "AB":
        sketch.wire("Metal2", pins[0][net], pins[1][net], 0.2)
    return sketch


def test_centroid_confined_to_an_instance(tmp_path):
    inspection = inspect(block(), tmp_path)
    result = checks.centroid_check(inspection, [{"A@left": 2, "B@left": 2}, {"A@right": 2, "B@right": 2}])
    assert result.passed, result.message
    xs = [group["centroid_um"][0] for item in result.details["sets"] for group in item["groups"].values()]
    assert xs == pytest.approx([3.0, 3.0, 15.0, 15.0])

    # without the instance the joined nets hold the units of both pairs
    plain = checks.centroid_check(inspection, [{"A": 2, "B": 2}])
    assert not plain.passed
    assert plain.message == "A,B: A holds 4 units, 2 declared, B holds 4 units, 2 declared"


def test_centroid_in_a_block_counts_as_in_the_primitive(tmp_path):
    sketch = Sketch()
    for name, x in (("pair_hvp", 0), ("pair_hvn", 40)):
        layout, cell = read_gds(ROOT / "build" / "gds" / f"{name}.gds", name)
        layouts.place(sketch, cell, x)
    own = checks.centroid_check(inspect_gds(ROOT / "build" / "gds" / "pair_hvn.gds", "pair_hvn"), [
        {"F1": 4, "F2": 4}, {"F1/STN": 4, "F2/STN": 4},
    ])
    placed = centroid(
        sketch, tmp_path, {"F1@pair_hvn": 4, "F2@pair_hvn": 4}, {"F1/STN@pair_hvn": 4, "F2/STN@pair_hvn": 4},
    )
    assert own.passed and placed.passed, placed.message
    assert placed.figure == pytest.approx(own.figure, abs=1e-6)
    for mine, theirs in zip(placed.details["sets"], own.details["sets"]):
        for group, other in zip(mine["groups"].values(), theirs["groups"].values()):
            assert group["units"] == other["units"] == 4
            assert group["centroid_um"] == pytest.approx((other["centroid_um"][0] + 40, other["centroid_um"][1]))


@pytest.mark.parametrize("declared, problem", [
    ({"A@left": 2, "B@right": 2}, "set spans instances left and right"),
    ({"A@left": 2, "B": 2}, "set mixes instance-qualified and plain groups"),
    ({"A@middle": 2, "B@middle": 2}, "instance middle has no placement in TOP"),
])
def test_centroid_refuses_set(tmp_path, declared, problem):
    result = centroid(block(), tmp_path, declared)
    assert not result.passed
    assert result.message == f"{','.join(declared)}: {problem}"


@pytest.mark.parametrize("columns, times", [(1, 2), (2, 3)])
def test_centroid_refuses_instance_placed_twice(tmp_path, columns, times):
    sketch = block()
    left = sketch.layout.cell("left").cell_index()
    sketch.top.insert(db.DCellInstArray(left, db.DTrans(0, 10), db.DVector(12, 0), db.DVector(0, 0), columns, 1))
    result = centroid(sketch, tmp_path, {"A@left": 2, "B@left": 2})
    assert not result.passed
    assert result.message == f"A@left,B@left: instance left is placed {times} times in TOP"


@pytest.mark.parametrize("shift_nm, offset_nm, passed", [(10, 5.0, True), (12, 6.0, False)])
def test_centroid_abba_limit_inside_an_instance(tmp_path, shift_nm, offset_nm, passed):
    result = centroid(block(shift_nm), tmp_path, {"A@left": 2, "B@left": 2}, {"A@right": 2, "B@right": 2})
    assert result.passed is passed, result.message
    assert result.figure == pytest.approx(offset_nm, abs=1e-3)


def test_cli_takes_instance_groups(tmp_path):
    run = cli("--gds", block().save(tmp_path), "--cell", CELL, "--matched", "A@left:2,B@left:2")
    assert run.stdout.splitlines()[0] == (
        "centroid check: pass, worst offset 0.0 nm over A@left,B@left, units as declared (A@left 2, B@left 2)"
    )


@pytest.mark.parametrize("value", [
    "A@:2,B@:2", "@left:2,B@left:2", "A@left@right:2,B@left:2", "A@left/B:2,B@left:2", "A/@left:2,B@left:2",
])
def test_cli_refuses_garbled_instance_group(tmp_path, value):
    run = cli("--gds", block().save(tmp_path), "--cell", CELL, "--matched", value)
    assert run.returncode == 2
    assert f"--matched {value!r}" in run.stderr


# ring

def ringed(kind="ptap", gap=None):
    sketch = Sketch()
    pmos = kind == "ntap"
    layouts.mos_array(sketch, [("A", 0, 0), ("B", 2, 0), ("B", 4, 0), ("A", 6, 0)], pmos=pmos)
    outline = layouts.around(sketch)
    layouts.ring(sketch, *outline, kind=kind, gap=gap)
    if pmos:
        left, bottom, right, top = outline
        sketch.box("NWell", left - 0.5, bottom - 0.5, right + 0.5, top + 0.5)
    return sketch, outline


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_closed_passes(tmp_path, kind):
    sketch, _ = ringed(kind)
    result = checks.ring_check(inspect(sketch, tmp_path))
    assert result.passed, result.message
    assert result.details["inside"] == {"ptap": 0, "ntap": 0} | {kind: 4}


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_with_gap_fails(tmp_path, kind):
    sketch, _ = ringed(kind, gap="right")
    result = checks.ring_check(inspect(sketch, tmp_path))
    assert not result.passed
    assert result.figure == 4
    assert result.message.endswith("(0 rings)")


@pytest.mark.parametrize("device", ["rppd", "cmim"])
def test_ring_misses_device_outside(tmp_path, device):
    sketch, (_, _, right, _) = ringed()
    if device == "rppd":
        layouts.rppd(sketch, right + 2)
    else:
        layouts.cmim(sketch, right + 3)
    result = checks.ring_check(inspect(sketch, tmp_path))
    assert not result.passed
    assert result.figure == 1
    assert f"1 {device}" in result.message


def test_ring_fails_without_device(tmp_path):
    sketch = Sketch()
    layouts.ring(sketch, 0, 0, 5, 5)
    result = checks.ring_check(inspect(sketch, tmp_path))
    assert not result.passed
    assert "no device" in result.message


def test_ring_enclosing_some_gates_fails(tmp_path):
    sketch = Sketch()
    for x in (0, 2, 4):
        layouts.mos(sketch, x, 0)
    layouts.ring(sketch, -1.5, -1.5, 3.5, 1.5)
    result = checks.ring_check(inspect(sketch, tmp_path))
    assert not result.passed
    assert result.figure == 1


@pytest.mark.parametrize("closed_first", [True, False])
def test_ring_closed_and_broken(tmp_path, closed_first):
    sketch = Sketch()
    for x in (0, 2):
        layouts.mos(sketch, x, 0)
    broken = dict(gap="top")
    rings = [((-3.0, -3.0, 5.0, 3.0), {}), ((-1.5, -1.5, 3.5, 1.5), broken)]
    for outline, options in rings if closed_first else reversed(rings):
        layouts.ring(sketch, *outline, **options)
    result = checks.ring_check(inspect(sketch, tmp_path))
    assert result.passed, result.message
    assert result.details["rings"] == {"ptap": 1, "ntap": 0}


# pins

def pins(offsets_nm, dbu=None):
    """one Metal2 pin per offset, dx or (dx, dy) in nm from its grid point"""
    sketch = Sketch()
    if dbu is not None:
        sketch.layout.dbu = dbu
    for number, offset in enumerate(offsets_nm):
        dx, dy = offset if isinstance(offset, tuple) else (offset, 0)
        sketch.pin("Metal2", f"P{number}", 1.0 + nm(dx), 0.5 * number + nm(dy))
    return sketch


def odd_pin(x0, y0, x1, y1):
    """a Metal2 pin P0 drawn as the given box, labelled at the grid point (1.0, 0.0)"""
    sketch = Sketch()
    for purpose in ("drawing", "pin"):
        sketch.box("Metal2", x0, y0, x1, y1, purpose)
    for purpose in ("pin", "text"):
        sketch.text("Metal2", purpose, "P0", 1.0, 0.0)
    return sketch


def test_pins_on_grid_pass(tmp_path):
    sketch = pins([0, 0])
    sketch.pin("Metal3", "Q", -2.5, 3.0)
    result = checks.pin_check(inspect(sketch, tmp_path))
    assert result.passed, result.message
    assert result.figure == 0
    assert result.message == "3 pins centred on the 0.5 um grid and labelled on the pin and text purposes"


def test_pin_off_grid_fails(tmp_path):
    result = checks.pin_check(inspect(pins([0, 5]), tmp_path))
    assert not result.passed
    assert result.figure == pytest.approx(5.0, abs=1e-9)
    assert result.message == "pin P1 on Metal2.pin at 1.0050,0.5000 is off the 0.5 um grid by 5 nm in x"


@pytest.mark.parametrize("box, passed, text", [
    ((0.9, -0.1, 1.1, 0.1), True, None),
    ((0.9, -0.1, 1.101, 0.1), False, "at 1.0005,0.0000 is off the 0.5 um grid by 0.5 nm in x"),
    ((0.899, -0.1, 1.1, 0.1), False, "at 0.9995,0.0000 is off the 0.5 um grid by 0.5 nm in x"),
    ((0.9, -0.1, 1.1, 0.101), False, "at 1.0000,0.0005 is off the 0.5 um grid by 0.5 nm in y"),
    ((0.9, -0.101, 1.1, 0.1), False, "at 1.0000,-0.0005 is off the 0.5 um grid by 0.5 nm in y"),
])
def test_pin_centre_on_a_half_nm(tmp_path, box, passed, text):
    # an odd-nm side puts the centre half a database unit off the grid point
    result = checks.pin_check(inspect(odd_pin(*box), tmp_path))
    assert result.passed is passed, result.message
    assert result.figure == (0 if passed else 0.5)
    if text:
        assert result.message == f"pin P0 on Metal2.pin {text}"


@pytest.mark.parametrize("offsets, figure, first", [
    ([5, 20], 20, "P1"), ([20, 5], 20, "P0"), ([(1, 2)], 2, "P0"), ([(2, 1)], 2, "P0"),
    ([(0, 3), 7], 7, "P1"), ([7, (0, 3)], 7, "P0"),
])
def test_pin_worst_offset(tmp_path, offsets, figure, first):
    result = checks.pin_check(inspect(pins(offsets), tmp_path))
    assert not result.passed
    assert result.figure == figure
    assert result.message.startswith(f"pin {first} ")
    assert result.message.count("is off the 0.5 um grid") == len(offsets)


@pytest.mark.parametrize("box, offsets", [
    (db.Box(-1001, -501, -999, -499), (0, 0)),
    (db.Box(-1002, -501, -999, -499), (0.5, 0)),
    (db.Box(-1001, -502, -999, -499), (0, 0.5)),
    (db.Box(249, 249, 251, 251), (250, 250)),
    (db.Box(250, 250, 251, 251), (249.5, 249.5)),
])
def test_grid_offset_is_exact(box, offsets):
    assert checks.grid_offset_nm(box, 0.001) == offsets


@pytest.mark.parametrize("offset_nm, passed", [(0, True), (0.5, False)])
def test_pin_grid_at_a_finer_database_unit(tmp_path, offset_nm, passed):
    result = checks.pin_check(inspect(pins([0, offset_nm], dbu=0.0005), tmp_path))
    assert result.passed is passed, result.message
    assert result.figure == offset_nm


def test_pin_grid_not_a_whole_number_of_database_units_fails(tmp_path):
    result = checks.pin_check(inspect(pins([0, 0], dbu=0.0003), tmp_path))
    assert not result.passed
    assert result.message == (
        "pin centres cannot be judged: the database unit of 0.0003 um does not divide the 0.5 um routing grid"
    )


def test_no_pin_fails(tmp_path):
    sketch = Sketch()
    layouts.mos(sketch, 0, 0)
    result = checks.pin_check(inspect(sketch, tmp_path))
    assert not result.passed
    assert "no pin" in result.message


def test_subcell_pins_are_not_ports(tmp_path):
    sketch = pins([0])
    device = sketch.layout.create_cell("DEVICE")
    sketch.box("Metal1", 0.013, 0.013, 0.2, 0.2, "pin", cell=device)
    sketch.top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    result = checks.pin_check(inspect(sketch, tmp_path))
    assert result.passed, result.message
    assert [pin["label"] for pin in result.details["pins"]] == ["P0"]


# unreadable inputs

def missing(tmp_path):
    return tmp_path / "absent.gds", CELL


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path, CELL


def garbled_after_header(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + random.Random(7).randbytes(4096))
    return path, CELL


def truncated(tmp_path):
    sketch, _ = ringed()
    path = sketch.save(tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    return path, CELL


def wrong_cell(tmp_path):
    sketch, _ = ringed()
    return sketch.save(tmp_path), "NOCELL"


@pytest.mark.parametrize("case", [missing, garbled, garbled_after_header, truncated, wrong_cell])
def test_unreadable_input_fails(tmp_path, case):
    path, cell = case(tmp_path)
    with pytest.raises(InspectError):
        inspect_gds(path, cell)

    report_path = tmp_path / "report.json"
    run = cli("--gds", path, "--cell", cell, "--matched", "A:2,B:2", "--report", report_path)
    assert run.returncode != 0
    assert run.stdout.count("FAILED") == 3
    assert json.loads(report_path.read_text())["passed"] is False


# command line

def test_cli_passes_and_reports(tmp_path):
    sketch, (left, bottom, right, top) = ringed()
    sketch.box("prBoundary", left, bottom, right, top)
    path = sketch.save(tmp_path)
    report_path = tmp_path / "report.json"
    run = cli("--gds", path, "--cell", CELL, "--matched", "A:2,B:2", "--report", report_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == [
        "centroid check: pass, worst offset 0.0 nm over A,B, units as declared (A 2, B 2)",
        "ring check: pass, all 4 device bodies in a closed ring of their kind (4 in ptap; 1 ring)",
        "pin check: pass, 2 pins centred on the 0.5 um grid and labelled on the pin and text purposes",
    ]

    report = json.loads(report_path.read_text())
    assert report["cell"] == CELL
    assert report["area_um2"] == pytest.approx((right - left) * (top - bottom))
    # pSD overhangs the ring by 0.1
    assert report["bbox_um"] == pytest.approx([left - 0.1, bottom - 0.1, right + 0.1, top + 0.1])
    assert report["matched"][0]["centroids_um"] == {"A": [3.0, 0.0], "B": [3.0, 0.0]}
    assert report["matched"][0]["worst_offset_nm"] == 0.0
    assert sorted(pin["label"] for pin in report["pins"]) == ["A", "B"]
    assert all(len(pin["centre_um"]) == 2 for pin in report["pins"])


@pytest.mark.parametrize("arguments", [
    [], ["--matched", "A:2,C:2"], ["--matched", "A:2"], ["--matched", "A,B"], ["--matched", "A:0,B:2"],
    ["--matched", "A:x,B:2"], ["--matched", "A:2,A:2"], ["--matched", "A:2,B:-2"], ["--matched", "A:2,:2"],
    ["--matched", "A/:2,B:2"], ["--matched", "/B:2,A:2"], ["--matched", "A/B/C:2,B:2"],
    ["--no-matched", "--matched", "A:2,B:2"],
])
def test_cli_fails(tmp_path, arguments):
    sketch, _ = ringed()
    run = cli("--gds", sketch.save(tmp_path), "--cell", CELL, *arguments)
    assert run.returncode != 0


def test_no_matched_declared(tmp_path):
    sketch, _ = ringed()
    run = cli("--gds", sketch.save(tmp_path), "--cell", CELL, "--no-matched")
    assert run.returncode == 0, run.stdout
    assert run.stdout.splitlines()[0] == "centroid check: pass, no matched set declared by the cell, 4 units"


def test_units_between_two_nets(tmp_path):
    # ABBA plus a unit at x = 8 between A (drain) and B (source)
    inspection = inspect(review.bridged(), tmp_path)
    assert len(checks.group_units(inspection, "A")) == 3
    (bridge,) = checks.group_units(inspection, "A", "B")
    assert bridge.centre == pytest.approx((8.0, 0.0))
    assert checks.group_units(inspection, "B", "A") == [bridge]
