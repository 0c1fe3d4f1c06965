import collections
import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

import cells
from cases import kit
from cells import amp
from protrace import amplifier, array, devices, primitives
from protrace import wiring as wiring_module
from protrace.sizing import sweep

ROOT = Path(__file__).resolve().parents[1]
MIRRORS = [item.name for item in amp.PARAMS.primitives if item.form == "mirror"]
ROWS = [item.name for item in amp.PARAMS.primitives if item.form == "row"]
ARRAYS = [item.name for item in amp.PARAMS.primitives if item.form in ("pair", "mirror", "row")]


def instances(text):
    """non-dummy instance lines as (device stem, nets and model with its sizes)"""
    found = collections.Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or words[0].startswith("XDUM"):
            continue
        stem = re.sub(r"_\d+$", "", words[0][1:])
        found[(stem, " ".join(words[1:]))] += 1
    return found


def centroid(rows, key):
    places = [(column, row) for row, line in enumerate(rows) for column, unit in enumerate(line) if unit == key]
    return sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places)


# the amplifier's devices, each in one primitive cell

def test_every_primitive_is_a_cell():
    assert sorted(item.name for item in amp.PARAMS.primitives) == sorted(
        name for name in cells.CELLS if name in {item.name for item in amp.PARAMS.primitives}
    )


def test_cells_hold_the_amplifier_devices():
    held = collections.Counter()
    for item in amp.PARAMS.primitives:
        held += instances(cells.params(item.name).spice())
    assert held == instances(amplifier.spice(amp.PARAMS))


@pytest.mark.parametrize("name", MIRRORS + ROWS)
def test_unit_counts_follow_the_parameters(name):
    params = cells.params(name)
    counts = collections.Counter(stem for stem, _ in instances(params.spice()).elements())
    assert counts == {member.name: member.units for member in params.members}
    assert not re.search(r"\bm\s*=", params.spice())


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_groups_share_one_centroid(name):
    params = cells.params(name)
    rows = params.rows()
    for members in params.classes():
        keys = [params.keys()[member.name] for member in members]
        class_rows = [row for row in rows if set(row) - {array.FILLER} <= set(keys)]
        centres = {key: centroid(class_rows, key) for key in keys}
        assert len(set(centres.values())) == 1, centres


def test_reference_is_diode_connected():
    params = cells.params("mirror_switch_n")
    reference = params.members[0]
    assert reference.drain == reference.gate == "XN"
    assert params.matched == ((("XN/VSS", 2), ("STN/VSS", 6)),)


# placement

@pytest.mark.parametrize("counts", [{"A": 2, "B": 6}, {"A": 2, "B": 2, "C": 5}, {"A": 16, "B": 16, "C": 5, "D": 2}, {"A": 1, "B": 2, "C": 2}])
def test_symmetric_rows_share_the_centroid(counts):
    rows = primitives.symmetric_rows(counts, "cell")
    for key, count in counts.items():
        assert sum(row.count(key) for row in rows) == count
    assert len({centroid(rows, key) for key in counts}) == 1
    assert len({len(row) for row in rows}) == 1


def test_one_to_three_interleaves():
    assert primitives.symmetric_rows({"A": 2, "B": 6}, "cell") == (tuple("BABBBBAB"),)


@pytest.mark.parametrize("counts, odd", [({"A": 1, "B": 3}, "A, B"), ({"A": 3, "B": 5, "C": 2}, "A, B")])
def test_two_odd_groups_are_refused(counts, odd):
    with pytest.raises(primitives.PrimitiveError, match=f"cell: groups {odd} have odd unit counts"):
        primitives.symmetric_rows(counts, "cell")


# bad parameter objects

def member(name, **changes):
    return replace(amp.PARAMS.device(name), **changes)


def test_branch_without_unit_is_refused():
    with pytest.raises(primitives.PrimitiveError, match="mirror_switch_n: MXN1 has 0 units"):
        primitives.PrimitiveParams("mirror_switch_n", "mirror", (member("MXN1", units=0), member("MXN3")), ("XN", "STN", "VSS"))


def test_odd_counts_in_common_centroid_are_refused():
    params = primitives.PrimitiveParams("mirror_switch_n", "mirror", (member("MXN1", units=1), member("MXN3", units=3)), ("XN", "STN", "VSS"))
    with pytest.raises(primitives.PrimitiveError, match="mirror_switch_n: groups A, B have odd unit counts"):
        params.rows()


def test_device_outside_the_kit_is_refused():
    # Mos refuses the kind itself, so the unit is made without its own check
    odd = member("MXN1", unit=devices.Mos.__new__(devices.Mos))
    object.__setattr__(odd.unit, "kind", "nokit_nmos")
    object.__setattr__(odd.unit, "w", 1.0)
    object.__setattr__(odd.unit, "l", 1.0)
    object.__setattr__(odd.unit, "ng", 1)
    with pytest.raises(primitives.PrimitiveError, match="mirror_switch_n: MXN1: unknown device 'nokit_nmos'"):
        primitives.PrimitiveParams("mirror_switch_n", "mirror", (odd, member("MXN3")), ("XN", "STN", "VSS"))


def test_mixed_kinds_are_refused():
    with pytest.raises(primitives.PrimitiveError, match="row_cascode_n: members mix device kinds"):
        primitives.PrimitiveParams("row_cascode_n", "row", (member("MNC"), member("MSU")), ("NC", "VSS"))


def test_unknown_primitive_is_refused():
    with pytest.raises(primitives.PrimitiveError, match="amp has no primitive 'mirror_x'"):
        primitives.from_block(amp.PARAMS, "mirror_x")


# the 1:3 mirror in ngspice

RATIO_DECK = """1:3 mirror ratio with the output at the reference's drain voltage
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
{subckt}
vss vss 0 0
iref 0 xn dc {current}
* the output source follows the reference's drain so both sit at one drain voltage
eout stn 0 xn 0 1
xdut xn vss stn mirror_switch_n
.control
set num_threads=1
op
let ratio = -i(eout) / {current}
print ratio
.endc
.end
"""


def test_one_to_three_ratio(tmp_path):
    params = cells.params("mirror_switch_n")
    assert params.ports == ("XN", "VSS", "STN")
    reference, output = params.members
    assert output.units == 3 * reference.units
    # the amplifier's tail current runs through the reference
    deck = RATIO_DECK.format(subckt=params.spice(), current="12.5e-6")
    stdout = sweep.simulate(deck, tmp_path / "ratio", name="ratio.sp")
    (ratio,) = [float(line.split("=")[1]) for line in stdout.splitlines() if line.strip().startswith("ratio")]
    assert ratio == pytest.approx(3.0, rel=0.03)


# matched nets as mirror images

def twin_pairs(params):
    if hasattr(params, "array"):
        return array.twins(params.array())
    return array.twin_groups(params.matched)


@pytest.mark.parametrize("name", cells.CELLS)
def test_matched_nets_are_wired_alike(name):
    params = cells.params(name)
    if hasattr(params, "parts"):
        # a block's twins run through parts that hold only one of them, so what must match is
        # the wiring that the router and the feedthroughs drew between the parts
        report_path = ROOT / "build" / "route" / f"{name}.json"
        assert report_path.is_file(), f"run make first: {report_path} is missing"
        wiring, pairs = json.loads(report_path.read_text())["nets"], params.twins
    else:
        report_path = ROOT / "build" / "report" / f"{name}.json"
        assert report_path.is_file(), f"run make first: {report_path} is missing"
        wiring, pairs = json.loads(report_path.read_text())["wiring"], twin_pairs(params)
    differences = wiring_module.compare_matched(wiring, pairs)
    assert differences == [], differences


def test_pairs_have_twins():
    pair = cells.params("pair_hvn")
    assert twin_pairs(pair) == [pair.drains, pair.inputs]
    assert ("F1", "F2") in twin_pairs(cells.params("mirror_bias_p"))


def test_reference_gates_are_no_twins():
    # D is the cascode drain above G1 and the gate of both mirror sides
    mirror = cells.params("mirror_sum_n").array()
    assert array.twins(mirror) == [("G1", "G2")]
    assert array.images(mirror) == {"G1": "G2", "G2": "G1", "D": "B", "B": "D"}


# generator faults on copies

def drawn(tmp_path, script):
    run = kit.run(script, tmp_path / "scratch")
    assert run.returncode == 0, run.stderr


def judged(path, name, matched=None):
    from protrace import checks
    from protrace.inspect import inspect_gds

    inspection = inspect_gds(path, name)
    declared = [dict(items) for items in (cells.params(name).matched if matched is None else matched)]
    return {result.name: result for result in checks.run_checks(inspection, declared, unmatched=not declared)}


def test_mirror_with_a_swapped_unit_fails(tmp_path):
    path = tmp_path / "mirror_switch_n.gds"
    drawn(tmp_path, f"""
from dataclasses import replace
import cells
from protrace import array
params = cells.params("mirror_switch_n").array()
row = list(params.rows[0])
row[0], row[1] = row[1], row[0]
layout = klayout.db.Layout()
array.draw(replace(params, rows=(tuple(row),)), layout)
layout.write({str(path)!r})
""")
    results = judged(path, "mirror_switch_n")
    assert not results["centroid"].passed
    assert "worst offset" in results["centroid"].message
    assert results["ring"].passed and results["pin"].passed


def test_mirror_with_a_ring_side_missing_fails(tmp_path):
    import klayout.db as db
    from protrace import tech

    built = ROOT / "build" / "gds" / "mirror_switch_p.gds"
    assert built.is_file(), f"run make first: {built} is missing"
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell("mirror_switch_p")
    # the ring's top side is the highest Activ shape
    activ = top.shapes(layout.layer(*tech.layer("Activ")))
    highest = max((shape for shape in activ.each()), key=lambda shape: shape.bbox().top)
    activ.erase(highest)
    path = tmp_path / "mirror_switch_p.gds"
    layout.write(str(path))
    results = judged(path, "mirror_switch_p")
    assert not results["ring"].passed
    assert results["centroid"].passed


def test_lane_order_is_a_mirror_image():
    pair = cells.params("pair_hvn").array()
    assert array.order_lane(pair, ["STN", "F1", "F2"]) == ["STN", "F1", "F2", "STN"]
    bias = cells.params("mirror_bias_p").array()
    assert array.order_lane(bias, ["VDD", "PB", "STP", "NC", "NAB", "F1", "F2"]) == ["PB", "STP", "VDD", "F1", "NC", "NAB", "F2", "VDD"]
    mirror = cells.params("mirror_sum_n").array()
    assert array.order_lane(mirror, ["G1", "D", "G2", "B"]) == ["D", "G1", "G2", "B"]
    assert array.order_lane(mirror, ["D", "VSS", "G1", "G2", "B"]) == ["D", "VSS", "G1", "G2", "VSS", "B"]
    row = cells.params("row_output_p").array()
    assert array.order_lane(row, ["VDD", "OUT"]) == ["VDD", "OUT"]


@pytest.mark.parametrize("name", ARRAYS)
def test_middle_shield_stands_where_the_dummies_have_no_image(name):
    # the cascode row of mirror_sum_n shows G1 to both dummies and G2 to itself in the middle
    params = cells.params(name).array()
    shielded = [array.middle_shield(params, row) for row in params.placement()]
    assert shielded == ([False, True] if name == "mirror_sum_n" else [False] * len(shielded))


def test_input_tracks_are_a_mirror_image():
    assert [gates for gates, _ in array.row_lanes(cells.params("pair_hvn").array())] == [["INN", "VSS", "INP"]]
    assert [gates for gates, _ in array.row_lanes(cells.params("pair_hvp").array())] == [["INN", "INP"], ["INP", "INN"]]


def neighbours(lane, net):
    return {lane[index + step] for index, name in enumerate(lane) if name == net for step in (-1, 1) if 0 <= index + step < len(lane)}


@pytest.mark.parametrize("name", ARRAYS)
def test_twins_have_mirrored_neighbours(name):
    params = cells.params(name).array()
    image = array.images(params)
    for lanes in array.row_lanes(params):
        for lane in lanes:
            for first, second in array.twins(params):
                if first in lane:
                    assert {image.get(net, net) for net in neighbours(lane, first)} == neighbours(lane, second), lane
