import json
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import cells

from cases import layouts
from cases.layouts import Sketch
from protrace import checks, wiring
from protrace.inspect import InspectError, inspect_gds
from protrace.wiring import Difference, WiringError

ROOT = Path(__file__).resolve().parents[1]
CELL = layouts.CELL


def inspect(sketch, tmp_path, name="case"):
    return inspect_gds(sketch.save(tmp_path, name), CELL)


def nm(value):
    return value / 1000


def region(*boxes_nm):
    shapes = db.Region()
    for box in boxes_nm:
        shapes.insert(db.Box(*box))
    return shapes


def track(sketch, net, y, right, cuts=(0.15,), via="Via1", other="Metal1"):
    """a Metal2 track 0.2 um wide from x = 0 to right, with a cut and 0.3 um pads on Metal2 and
    the other metal at each x"""
    sketch.box("Metal2", 0, y - 0.1, right, y + 0.1)
    for x in cuts:
        sketch.via(via, other, "Metal2", x, y, size=0.19, landing=0.3)
    sketch.text("Metal2", "text", net, 5.0, y)


# hand counts

def test_hand_count_of_two_nets(tmp_path):
    sketch = Sketch()

    # A: Metal2 track 10 x 0.2 um with a Via1 near each end; the 0.3 um pads lie within the
    # track's length and only widen it, and each Metal1 pad stands alone
    sketch.box("Metal2", 0, -0.1, 10, 0.1)
    for x in (0.15, 9.85):
        sketch.via("Via1", "Metal1", "Metal2", x, 0, size=0.19, landing=0.3)
    sketch.text("Metal2", "text", "A", 5, 0)

    # B: Metal2 from x = 0 to 4 at y = 2, up on Metal3 from y = 1.85 to 7.85 at x = 3.85,
    # one Via2 in the corner with its pads flush with both wire ends
    sketch.box("Metal2", 0, 1.9, 4, 2.1)
    sketch.box("Metal3", 3.75, 1.85, 3.95, 7.85)
    sketch.via("Via2", "Metal2", "Metal3", 3.85, 2.0, size=0.19, landing=0.3)
    sketch.text("Metal3", "text", "B", 3.85, 5)

    # A: Metal1 0.3 + 0.3 = 0.6, Metal2 10.0, Via1 2
    # B: Metal2 4.0, Metal3 6.0, Via2 1
    assert wiring.net_wiring(inspect(sketch, tmp_path)) == {
        "A": {"length_um": {"Metal1": 0.6, "Metal2": 10.0}, "vias": {"Via1": 2}},
        "B": {"length_um": {"Metal2": 4.0, "Metal3": 6.0}, "vias": {"Via2": 1}},
    }


@pytest.mark.parametrize("boxes, expected_nm", [
    pytest.param([(0, 0, 10000, 200)], 10000, id="horizontal wire"),
    pytest.param([(0, 0, 200, 10000)], 10000, id="vertical wire"),
    pytest.param([(0, 0, 10000, 200), (4850, -50, 5150, 250)], 10000, id="pad wider than a horizontal wire"),
    pytest.param([(0, 0, 200, 10000), (-50, 4850, 250, 5150)], 10000, id="pad wider than a vertical wire"),
    pytest.param([(0, 0, 10000, 200), (10000, -50, 10300, 250)], 10300, id="pad past the wire end"),
    pytest.param([(0, 0, 10006, 200), (9700, -50, 10000, 250)], 10006, id="wire 6 nm past its pad"),
    pytest.param([(0, 0, 200, 10006), (-50, 9700, 250, 10000)], 10006, id="vertical wire 6 nm past its pad"),
    # strip 0.3 wide for 2 um, then 0.2 wide for 1 um, as a PCell strip under a wider via strip
    pytest.param([(0, 0, 300, 2000), (50, 2000, 250, 3000)], 3000, id="strip with a step"),
    # outer arms 3.0 and 2.0, the corner square once: 3.0 + 2.0 - 0.2
    pytest.param([(0, 0, 3000, 200), (0, 0, 200, 2000)], 4800, id="L corner"),
    pytest.param([(0, 0, 2000, 200), (0, 0, 200, 2000)], 3800, id="L corner with equal arms"),
    # centre line 4.9 + 0.5 + 5.1
    pytest.param([(0, 0, 5000, 200), (4800, 0, 5000, 700), (4800, 500, 10000, 700)], 10500, id="jog"),
    # the centre line of a 5 x 4 um ring 1 um wide: 2 x 4 + 2 x 3
    pytest.param([(0, 0, 5000, 1000), (0, 3000, 5000, 4000), (0, 1000, 1000, 3000), (4000, 1000, 5000, 3000)], 14000, id="ring"),
    pytest.param([(0, 0, 4000, 1000), (0, 3000, 4000, 4000), (0, 1000, 1000, 3000), (3000, 1000, 4000, 3000)], 12000, id="square ring"),
    # two wires drawn over each other count once
    pytest.param([(0, 0, 10000, 200), (0, 0, 10000, 200)], 10000, id="drawn twice"),
    pytest.param([(0, 0, 300, 300)], 300, id="lone pad"),
    pytest.param([(0, 0, 10000, 200), (0, 1000, 4000, 1200)], 14000, id="two pieces"),
])
def test_length(boxes, expected_nm):
    assert wiring.length(region(*boxes)) == expected_nm


def test_length_is_the_same_in_every_orientation():
    generator = random.Random(11)
    for _ in range(200):
        shapes = db.Region()
        for _ in range(generator.randint(1, 6)):
            x, y = generator.randrange(0, 3000, 50), generator.randrange(0, 3000, 50)
            along, across = generator.randrange(100, 3000, 50), generator.choice([200, 300])
            shapes.insert(db.Box(x, y, x + along, y + across) if generator.random() < 0.5 else db.Box(x, y, x + across, y + along))
        expected = wiring.length(shapes)
        for turn in (db.Trans.R90, db.Trans.R180, db.Trans.R270, db.Trans.M0, db.Trans.M45, db.Trans.M90, db.Trans.M135):
            assert wiring.length(shapes.transformed(db.Trans(turn))) == expected, (shapes, turn)


def test_t_junction_counts_the_overlap_once():
    # bar 2.0 x 0.2 with a stub 0.2 wide rising 1.0 above it: 2.0 + 1.0 either way of cutting
    bar, stub = (0, 0, 2000, 200), (900, 200, 1100, 1200)
    assert wiring.length(region(bar, stub)) == 3000
    assert wiring.length(region(bar, (900, 0, 1100, 1200))) == 3000


@pytest.mark.parametrize("boxes, expected", [
    ([(0, 0, 190, 190), (410, 0, 600, 190)], 2),
    ([(0, 0, 190, 190), (0, 0, 190, 190)], 1),
    ([(0, 0, 190, 190), (190, 190, 380, 380)], 2),
    ([], 0),
])
def test_cut_count(boxes, expected):
    assert wiring.cuts(region(*boxes)) == expected


def test_every_cut_type_is_counted(tmp_path):
    sketch = Sketch()
    x, y = layouts.mos(sketch, 0, 0)
    layouts.via_stack(sketch, x, y)
    sketch.text("TopMetal2", "pin", "D", x, y)
    top = layouts.cmim(sketch, 6.0)
    sketch.text("TopMetal1", "text", "T", *top)

    figures = wiring.net_wiring(inspect(sketch, tmp_path))
    assert figures["D"]["vias"] == dict.fromkeys(["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"], 1)
    # the drain strip 0.2 x 0.3 under its 0.9 um pad, then a pad on every metal
    assert figures["D"]["length_um"] == dict.fromkeys(["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"], 0.9)
    assert figures["T"] == {"length_um": {"TopMetal1": 1.8}, "vias": {"Vmim": 4}}


# names

def test_unnamed_nets_are_named_by_their_lower_left(tmp_path):
    sketch = Sketch()
    track(sketch, "A", 0, 10)
    sketch.box("Metal3", 2, -1, 3, -0.8)
    sketch.box("Metal2", -1.5, 3, -1.3, 5)
    sketch.box("Metal1", -1.5, 3, -1.3, 4)

    figures = wiring.net_wiring(inspect(sketch, tmp_path))
    assert list(figures) == ["A", "unnamed@-1.500,3.000#1", "unnamed@-1.500,3.000#2", "unnamed@2.000,-1.000"]
    assert figures["unnamed@2.000,-1.000"] == {"length_um": {"Metal3": 1.0}, "vias": {}}
    # one corner, numbered by the upper right of the two boxes
    assert figures["unnamed@-1.500,3.000#1"]["length_um"] == {"Metal1": 1.0}
    assert figures["unnamed@-1.500,3.000#2"]["length_um"] == {"Metal2": 2.0}
    assert wiring.net_wiring(inspect(sketch, tmp_path, "again")) == figures


def test_one_label_on_two_nets_keeps_both(tmp_path):
    sketch = Sketch()
    track(sketch, "A", 0, 10)
    track(sketch, "A", 2, 12)
    figures = wiring.net_wiring(inspect(sketch, tmp_path))
    assert sorted(figures) == ["A@0.000,-0.150", "A@0.000,1.850"]
    assert figures["A@0.000,1.850"]["length_um"]["Metal2"] == 12.0


# matched sets

def pair(tmp_path, a_right, b_right, a_cuts=(0.15, 9.85), b_cuts=(0.15, 9.85), b_via="Via1"):
    sketch = Sketch()
    track(sketch, "A", 0, a_right, a_cuts)
    track(sketch, "B", 2, b_right, b_cuts, b_via, "Metal1" if b_via == "Via1" else "Metal3")
    return wiring.net_wiring(inspect(sketch, tmp_path))


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
@pytest.mark.parametrize("longer", ["A", "B"])
@pytest.mark.parametrize("excess_nm, passed", [(0, True), (5, True), (6, False), (10, False)])
def test_matched_length_limit_is_one_grid_step(tmp_path, order, longer, excess_nm, passed):
    right = {"A": 10.0, "B": 10.0}
    right[longer] += nm(excess_nm)
    figures = pair(tmp_path, right["A"], right["B"])
    assert abs(figures["A"]["length_um"]["Metal2"] - figures["B"]["length_um"]["Metal2"]) == pytest.approx(nm(excess_nm), abs=1e-9)

    differences = wiring.compare_matched(figures, [{order[0]: 2, order[1]: 2}])
    if passed:
        assert differences == []
    else:
        (difference,) = differences
        assert (difference.nets, difference.layer) == (tuple(order), "Metal2")
        assert difference.values == pytest.approx(tuple(right[name] for name in order), abs=1e-9)


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_matched_via_counts_must_be_equal(tmp_path, order):
    figures = pair(tmp_path, 10, 10, b_cuts=(0.15, 5.0, 9.85))
    pads = {"A": 0.6, "B": 0.9}
    counts = {"A": 2, "B": 3}
    assert figures["B"]["length_um"]["Metal2"] == 10.0
    assert wiring.compare_matched(figures, [order]) == [
        Difference(tuple(order), "Metal1", tuple(pads[name] for name in order)),
        Difference(tuple(order), "Via1", tuple(counts[name] for name in order)),
    ]


def test_matched_via_types_must_be_equal(tmp_path):
    figures = pair(tmp_path, 10, 10, b_via="Via2")
    layers = [difference.layer for difference in wiring.compare_matched(figures, [("A", "B")])]
    assert layers == ["Metal1", "Metal3", "Via1", "Via2"]


def test_matched_sets_in_every_form(tmp_path):
    figures = pair(tmp_path, 10, 10.01)
    for declared in ({"A": 2, "B": 2}, [("A", 2), ("B", 2)], ["A", "B"], {"A/X": 1, "B/X": 1}):
        assert [difference.layer for difference in wiring.compare_matched(figures, [declared])] == ["Metal2"]
    assert wiring.compare_matched(figures, [["A", "A"]]) == []


def test_three_nets_are_compared_pairwise(tmp_path):
    figures = {name: {"length_um": {"Metal2": value}, "vias": {}} for name, value in (("A", 10.0), ("B", 10.004), ("C", 10.008))}
    assert [difference.nets for difference in wiring.compare_matched(figures, [["A", "B", "C"]])] == [("A", "C")]


# unreadable input

@pytest.mark.parametrize("order", [["A", "X"], ["X", "A"]])
def test_matched_net_without_wiring_is_a_difference(tmp_path, order):
    figures = pair(tmp_path, 10, 10)
    (difference,) = wiring.compare_matched(figures, [order])
    assert difference.layer is None
    assert difference.message.endswith("no wiring for X")


@pytest.mark.parametrize("entry", [{"vias": {}}, {"length_um": {"Metal2": 10.0}}, None, {"length_um": 10.0, "vias": {}}])
def test_garbled_wiring_fails(entry):
    figures = {"A": {"length_um": {"Metal2": 10.0}, "vias": {}}, "B": entry}
    with pytest.raises(WiringError):
        wiring.compare_matched(figures, [["A", "B"]])


def test_unreadable_net_fails_the_report(tmp_path):
    sketch = Sketch()
    track(sketch, "A", 0, 10)
    inspection = inspect(sketch, tmp_path)
    results = checks.run_checks(inspection, [])

    def broken(net, layer):
        raise RuntimeError("no such layer in the extraction")

    inspection.net_shapes = broken
    with pytest.raises(WiringError, match="cannot be read"):
        checks.report(inspection, results)


def test_inspection_without_extraction_fails(tmp_path):
    sketch = Sketch()
    track(sketch, "A", 0, 10)
    inspection = inspect(sketch, tmp_path)
    inspection.extraction = None
    with pytest.raises(WiringError, match="no extraction"):
        wiring.net_wiring(inspection)


def cli(*arguments):
    command = [sys.executable, "-m", "protrace.checks", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_report_holds_wiring_when_a_check_fails(tmp_path):
    # no ring and no matched set: the centroid and ring checks fail
    sketch = Sketch()
    track(sketch, "A", 0, 10, (0.15, 9.85))
    report_path = tmp_path / "report.json"
    run = cli("--gds", sketch.save(tmp_path), "--cell", CELL, "--report", report_path)
    assert run.returncode == 1, run.stdout + run.stderr
    report = json.loads(report_path.read_text())
    assert report["passed"] is False
    assert report["wiring"] == {"A": {"length_um": {"Metal1": 0.6, "Metal2": 10.0}, "vias": {"Via1": 2}}}


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated"])
def test_unreadable_file_gives_no_wiring(tmp_path, damage):
    sketch = Sketch()
    track(sketch, "A", 0, 10)
    path = sketch.save(tmp_path)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02" + random.Random(7).randbytes(4096))
    else:
        path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(InspectError):
        inspect_gds(path, CELL)

    report_path = tmp_path / "report.json"
    run = cli("--gds", path, "--cell", CELL, "--no-matched", "--report", report_path)
    assert run.returncode == 2
    report = json.loads(report_path.read_text())
    assert report["passed"] is False and "wiring" not in report


# built cells

def test_pair_hvn_report_holds_wiring():
    path = ROOT / "build" / "report" / "pair_hvn.json"
    assert path.is_file(), f"{path} is missing; run make first"
    gds = ROOT / "build" / "gds" / "pair_hvn.gds"
    assert path.stat().st_mtime >= gds.stat().st_mtime, f"{path} is older than {gds}; run make"

    params = cells.params("pair_hvn")
    signals = (*params.drains, *params.inputs, params.source)
    section = json.loads(path.read_text())["wiring"]
    assert set(section) >= {*signals, params.ring_net}
    for net in (*signals, params.ring_net):
        assert section[net]["length_um"]["Metal1"] > 0 and section[net]["vias"]["Cont"] > 0, net
    for net in signals:
        assert section[net]["length_um"]["Metal2"] > 0 and section[net]["vias"]["Via1"] > 0, net
    assert section == wiring.net_wiring(inspect_gds(gds, "pair_hvn"))
