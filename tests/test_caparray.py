import dataclasses
import os
import re
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

import cells
from cells import amp, miller_caps
from protrace import amplifier, caparray, checks, devices, tech, wiring
from protrace.inspect import inspect_gds
from protrace.sizing import topology

ROOT = Path(__file__).resolve().parents[1]
NAME = "miller_caps"
PARAMS = cells.params(NAME)
SWAPPED = ("CM2", "CM1", "CM2", "CM1")
# the common-centroid form that the amplifier used before one unit per branch
ABBA_MATCHED = ((("M1", 4), ("M2", 4)),)
ABBA = "capacitors=(('CM1', 'M1', 'OUT', 4), ('CM2', 'M2', 'OUT', 4)), w=10, l=10, rows=None, common_centroid=True"

GENERATOR = """
import dataclasses
import sys
from pathlib import Path
sys.path.insert(0, {root!r})
import cells
from protrace import build
base = cells.params({name!r})
{setup}
"""


def run_generator(folder, setup):
    """one klayout -zz run of the generator with the kit's PCells, in its own temporary folder"""
    script = folder / "generate.py"
    script.write_text(GENERATOR.format(root=str(ROOT), name=NAME, setup=setup))
    scratch = tempfile.mkdtemp(dir=folder)
    environment = dict(os.environ, KLAYOUT_PATH=str(tech.klayout_path()), TMPDIR=scratch)
    return subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def judge(path, matched=PARAMS.matched):
    declared = [dict(items) for items in matched]
    results = checks.run_checks(inspect_gds(path, NAME), declared, unmatched=not declared)
    return {result.name: result for result in results}


def passed(results):
    return all(result.passed for result in results.values())


def centroid(params, name):
    places = [(column, row) for (column, row), key in params.placement().items() if key == name]
    return sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places)


def cap_array(units=(4, 4), rows=2, **changes):
    capacitors = (("CA", "PA", "N", units[0]), ("CB", "PB", "N", units[1]))
    return caparray.CapArrayParams(NAME, changes.pop("w", 10.0), changes.pop("l", 10.0), capacitors, rows=rows, **changes)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """the product, two rows per branch side by side, and the common-centroid form with its dummy
    ring, without it and with its first two columns swapped, built in one klayout run"""
    folder = tmp_path_factory.mktemp("caparray")
    changes = {
        "product": "",
        "rows": "capacitors=(('CM1', 'M1', 'OUT', 2), ('CM2', 'M2', 'OUT', 2)), w=10, l=10, rows=2",
        "abba": f"{ABBA}, dummies=1",
        "bare": f"{ABBA}, dummies=0",
        "swapped": f"{ABBA}, dummies=1, columns={SWAPPED!r}",
    }
    setup = "".join(f"build.write(dataclasses.replace(base, {change}), Path({str(folder / kind)!r}))\n" for kind, change in changes.items())
    run = run_generator(folder, setup)
    assert run.returncode == 0, run.stdout + run.stderr
    return {kind: folder / kind for kind in changes}


# placement

@pytest.mark.parametrize("units, rows", [
    ((2, 2), 1), ((4, 4), 1), ((4, 4), 2), ((8, 8), 2), ((6, 6), 3), ((4, 2), 2), ((8, 4), 1),
    ((2, 2), None), ((6, 6), None), ((16, 16), None), ((1, 2), None),
])
def test_order_is_common_centroid(units, rows):
    params = cap_array(units, rows)
    for name, count in zip(("CA", "CB"), units):
        assert sum(key == name for key in params.placement().values()) == count
    assert centroid(params, "CA") == pytest.approx(centroid(params, "CB"))


def test_miller_caps_are_one_unit_each_side_by_side():
    assert PARAMS.rows == 1 and not PARAMS.common_centroid
    assert PARAMS.order() == ("CM1", "CM2")
    assert PARAMS.placement() == {(0, 0): "CM1", (1, 0): "CM2"}
    assert PARAMS.matched == ()
    assert PARAMS.twins == (("M1", "M2"),)


@pytest.mark.parametrize("units, rows, order", [
    ((1, 1), 1, ("CA", "CB")), ((2, 2), 1, ("CA", "CA", "CB", "CB")), ((2, 2), 2, ("CA", "CB")), ((3, 3), 3, ("CA", "CB")),
])
def test_side_by_side_gives_each_capacitor_one_half(units, rows, order):
    params = cap_array(units, rows, common_centroid=False, dummies=0)
    assert params.order() == order
    assert params.matched == () and params.twins == (("PA", "PB"),)


def test_abba_columns_in_common_centroid():
    params = cap_array((4, 4), None)
    assert params.rows == 2
    assert params.order() == ("CA", "CB", "CB", "CA")
    assert params.matched == ((("PA", 4), ("PB", 4)),)


def test_dummy_ring_is_one_unit_wide():
    params = cap_array((4, 4), 2)
    sites = params.placement()
    columns, rows = len(params.order()), params.rows
    dummies = [site for site, key in sites.items() if key == caparray.DUMMY]
    assert len(dummies) == (columns + 2) * (rows + 2) - columns * rows
    assert {column for column, _ in dummies} == set(range(-1, columns + 1))
    assert {row for _, row in dummies} == set(range(-1, rows + 1))


# spice

def test_spice_unit_counts_equal_the_parameters():
    netlist = PARAMS.spice()
    instances = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    header = netlist.splitlines()[0].split()
    assert header[:2] == [".subckt", NAME] and tuple(header[2:]) == PARAMS.ports
    assert len({words[0] for words in instances}) == len(instances)
    assert not re.search(r"\bm\s*=", netlist)
    for item in PARAMS.capacitors:
        units = [words for words in instances if words[1:3] == [item.plus, item.minus]]
        assert [words[0] for words in units] == caparray.instance_names(item.name, item.units)
    dummies = [words for words in instances if words[0].startswith("XDUM")]
    assert len(dummies) == sum(key == caparray.DUMMY for key in PARAMS.placement().values())
    assert all(words[1:3] == [PARAMS.ring_net] * 2 for words in dummies)
    assert len(instances) == len(PARAMS.placement())


def test_spice_holds_the_amplifier_units():
    ours = [line for line in PARAMS.spice().splitlines() if line.startswith("XCM")]
    theirs = [line for line in amplifier.spice(amp.PARAMS).splitlines() if line.startswith("XCM")]
    assert ours == theirs


@pytest.mark.parametrize("units, rows", [(6, 3), (2, 2), (1, 1)])
def test_a_sizing_change_reaches_the_cell(units, rows):
    sizing = topology.build(amp.TRANSISTORS, (8, 12, units), amp.NULLING_RESISTOR)
    params = miller_caps.params(sizing)
    assert (params.w, params.l, params.rows) == (8, 12, rows)
    assert params.order() == ("CM1",) * (units // rows) + ("CM2",) * (units // rows)
    assert [line for line in params.spice().splitlines() if line.startswith("XCM")] == \
        [line for line in amplifier.spice(sizing).splitlines() if line.startswith("XCM")]


# capacitance

def test_capacitance_by_hand():
    # 4 units x 10 um x 10 um x 1.5 fF/um2 = 600 fF per capacitor
    expected = 4 * 10 * 10 * 1.5e-15
    assert expected == pytest.approx(600e-15)
    assert cap_array((4, 4)).capacitance() == {"CA": pytest.approx(expected), "CB": pytest.approx(expected)}


def test_one_unit_by_hand():
    # one 20 um by 20 um unit per branch at 1.5 fF/um2: 600 fF
    assert cap_array((1, 1), 1, w=20.0, l=20.0, common_centroid=False, dummies=0).capacitance() == \
        {"CA": pytest.approx(600e-15), "CB": pytest.approx(600e-15)}


def test_miller_caps_capacitance_follows_the_sizing():
    area = 1.5e-15
    expected = {item.name: item.units * item.w * item.l * area for item in miller_caps.members()}
    assert PARAMS.capacitance() == pytest.approx(expected)


# bad input

BAD = {
    "units": ({"capacitors": (("CM1", "M1", "OUT", 3), ("CM2", "M2", "OUT", 3)), "rows": None, "common_centroid": True},
              "miller_caps: CM1 units = 3 and CM2 units = 3 cannot be placed in common centroid in any number of rows"),
    "size": ({"w": 1.0}, "miller_caps: unit cap_cmim: w = 1 um is below the kit's minimum of 1.14 um (cmim_minLW)"),
    "area": ({"w": 80.0, "l": 80.0}, "miller_caps: unit cap_cmim: 80 x 80 um is above the kit's largest MIM area of 5625 um2 (MIM.g)"),
    "ratio": ({"capacitors": (("CM1", "M1", "OUT", 8), ("CM2", "M2", "OUT", 0))},
              "miller_caps: capacitor CM2 has units = 0; every capacitor needs at least one unit"),
    "halves": ({"capacitors": (("CM1", "M1", "OUT", 2), ("CM2", "M2", "OUT", 1))},
               "miller_caps: side by side, CM1 (units = 2) and CM2 (units = 1) must have equal units"),
    "dummies": ({"dummies": 1}, "miller_caps: dummies = 1 needs common_centroid = True; side by side the array has no dummies"),
    "columns": ({"columns": ("CM2", "CM1")}, "miller_caps: columns need common_centroid = True"),
    "form": ({"common_centroid": "yes"}, "miller_caps: common_centroid = 'yes' must be True or False"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input_is_refused(case):
    change, message = BAD[case]
    with pytest.raises(ValueError) as error:
        dataclasses.replace(PARAMS, **change)
    assert str(error.value).startswith(message)


@pytest.mark.parametrize("case", BAD)
def test_bad_input_writes_no_gds(tmp_path, case):
    change, message = BAD[case]
    arguments = ", ".join(f"{key}={value!r}" for key, value in change.items())
    run = run_generator(tmp_path, f"build.write(dataclasses.replace(base, {arguments}), Path({str(tmp_path / 'out')!r}))")
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not list(tmp_path.glob("out/**/*.gds"))


def test_minimum_unit_comes_from_the_kit():
    smallest = tech.um(tech.rule("cmim_minLW"))
    cap_array(w=smallest, l=2.0)
    below = round(smallest - tech.GRID_UM, 3)
    with pytest.raises(devices.DeviceError, match=f"w = {below:g} um is below the kit's minimum of {smallest:g} um"):
        cap_array(w=below, l=2.0)


@pytest.mark.parametrize("units, rows, message", [
    ((2, 2), 2, "CA units = 2 and CB units = 2 fill an odd number of columns each in rows = 2, which cannot be placed"),
    ((4, 4), 3, "capacitor CA has units = 4, no whole number of columns of rows = 3, which cannot be placed"),
])
def test_rows_that_break_the_centroid_are_refused(units, rows, message):
    with pytest.raises(ValueError, match=message):
        cap_array(units, rows)


def test_rows_that_split_a_unit_side_by_side_are_refused():
    with pytest.raises(ValueError, match="capacitor CA has units = 3, no whole number of columns of rows = 2, which cannot be placed side by side"):
        cap_array((3, 3), 2, common_centroid=False, dummies=0)


def test_bottom_plates_need_one_net():
    with pytest.raises(ValueError, match="minus must be one net"):
        caparray.CapArrayParams(NAME, 10, 10, (("CA", "PA", "N1", 4), ("CB", "PB", "N2", 4)))


# layout

def test_product_passes_the_own_checks(built):
    results = judge(built["product"] / "gds" / f"{NAME}.gds")
    assert passed(results), [result.line() for result in results.values()]
    assert results["ring"].details["inside"]["ptap"] == 2


def test_product_wires_both_top_plates_alike(built):
    found = wiring.net_wiring(inspect_gds(built["product"] / "gds" / f"{NAME}.gds", NAME))
    assert wiring.compare_matched(found, PARAMS.twins) == []
    assert found["M1"]["vias"] == {"Vmim": 225}


def test_product_keeps_no_dummy(built):
    netlist = (built["product"] / "spice" / f"{NAME}.spice").read_text()
    assert "XDUM" not in netlist
    layout = db.Layout()
    layout.read(str(built["product"] / "gds" / f"{NAME}.gds"))
    assert db.Region(layout.cell(NAME).begin_shapes_rec(layout.layer(*tech.layer("MIM")))).count() == 2


def test_two_rows_side_by_side_pass_the_own_checks(built):
    path = built["rows"] / "gds" / f"{NAME}.gds"
    results = judge(path)
    assert passed(results), [result.line() for result in results.values()]
    assert wiring.compare_matched(wiring.net_wiring(inspect_gds(path, NAME)), PARAMS.twins) == []


def test_common_centroid_with_dummies_passes_the_own_checks(built):
    results = judge(built["abba"] / "gds" / f"{NAME}.gds", ABBA_MATCHED)
    assert passed(results), [result.line() for result in results.values()]
    assert results["ring"].details["inside"]["ptap"] == 24
    assert (built["abba"] / "spice" / f"{NAME}.spice").read_text().count("XDUM") == 16


def test_common_centroid_without_dummies_passes_the_own_checks(built):
    results = judge(built["bare"] / "gds" / f"{NAME}.gds", ABBA_MATCHED)
    assert passed(results), [result.line() for result in results.values()]
    netlist = (built["bare"] / "spice" / f"{NAME}.spice").read_text()
    assert "XDUM" not in netlist


def test_swapped_columns_fail_the_centroid_check(built):
    results = judge(built["swapped"] / "gds" / f"{NAME}.gds", ABBA_MATCHED)
    assert not results["centroid"].passed
    assert "worst offset" in results["centroid"].message
    assert results["ring"].passed and results["pin"].passed


def test_missing_ring_side_fails_the_ring_check(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built["product"] / "gds" / f"{NAME}.gds"))
    top = layout.cell(NAME)
    activ = top.shapes(layout.layer(*tech.layer("Activ")))
    highest = max(shape.bbox().top for shape in activ.each())
    for shape in [shape for shape in activ.each() if shape.bbox().top == highest]:
        activ.erase(shape)
    edited = tmp_path / f"{NAME}.gds"
    layout.write(str(edited))

    results = judge(edited)
    assert not results["ring"].passed
    assert results["ring"].message.startswith("2 of 2 device bodies")
    assert results["centroid"].passed
