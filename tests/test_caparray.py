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
from protrace import amplifier, caparray, checks, devices, tech
from protrace.inspect import inspect_gds
from protrace.sizing import topology

ROOT = Path(__file__).resolve().parents[1]
NAME = "miller_caps"
PARAMS = cells.params(NAME)
SWAPPED = ("CM2", "CM1", "CM2", "CM1")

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


def judge(path):
    results = checks.run_checks(inspect_gds(path, NAME), [dict(declared) for declared in PARAMS.matched])
    return {result.name: result for result in results}


def centroid(params, name):
    places = [(column, row) for (column, row), key in params.placement().items() if key == name]
    return sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places)


def cap_array(units=(4, 4), rows=2, **changes):
    capacitors = (("CA", "PA", "N", units[0]), ("CB", "PB", "N", units[1]))
    return caparray.CapArrayParams(NAME, changes.pop("w", 10.0), changes.pop("l", 10.0), capacitors, rows=rows, **changes)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """the product, a copy with its first two columns swapped and one without dummies, built in one klayout run"""
    folder = tmp_path_factory.mktemp("caparray")
    changes = {"product": "", "swapped": f"columns={SWAPPED!r}", "bare": "dummies=0"}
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


def test_miller_caps_columns_are_abba():
    assert PARAMS.rows == 2
    assert PARAMS.order() == ("CM1", "CM2", "CM2", "CM1")


def test_dummy_ring_is_one_unit_wide():
    sites = PARAMS.placement()
    columns, rows = len(PARAMS.order()), PARAMS.rows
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
        assert [words[0] for words in units] == [f"X{item.name}_{index}" for index in range(1, item.units + 1)]
    dummies = [words for words in instances if words[0].startswith("XDUM")]
    assert len(dummies) == sum(key == caparray.DUMMY for key in PARAMS.placement().values())
    assert all(words[1:3] == [PARAMS.ring_net] * 2 for words in dummies)
    assert len(instances) == len(PARAMS.placement())


def test_spice_holds_the_amplifier_units():
    ours = [line for line in PARAMS.spice().splitlines() if line.startswith("XCM")]
    theirs = [line for line in amplifier.spice(amp.PARAMS).splitlines() if line.startswith("XCM")]
    assert ours == theirs


@pytest.mark.parametrize("units, rows", [(6, 3), (2, 1)])
def test_a_sizing_change_reaches_the_cell(units, rows):
    sizing = topology.build(amp.TRANSISTORS, (8, 12, units), amp.NULLING_RESISTOR)
    params = miller_caps.params(sizing)
    assert (params.w, params.l, params.rows) == (8, 12, rows)
    assert params.matched == ((("M1", units), ("M2", units)),)
    assert [line for line in params.spice().splitlines() if line.startswith("XCM")] == \
        [line for line in amplifier.spice(sizing).splitlines() if line.startswith("XCM")]


# capacitance

def test_capacitance_by_hand():
    # 4 units x 10 um x 10 um x 1.5 fF/um2 = 600 fF per capacitor
    expected = 4 * 10 * 10 * 1.5e-15
    assert expected == pytest.approx(600e-15)
    assert cap_array((4, 4)).capacitance() == {"CA": pytest.approx(expected), "CB": pytest.approx(expected)}


def test_miller_caps_capacitance_follows_the_sizing():
    area = 1.5e-15
    expected = {item.name: item.units * item.w * item.l * area for item in miller_caps.members()}
    assert PARAMS.capacitance() == pytest.approx(expected)


# bad input

BAD = {
    "units": ({"capacitors": (("CM1", "M1", "OUT", 3), ("CM2", "M2", "OUT", 3)), "rows": None},
              "miller_caps: CM1 units = 3 and CM2 units = 3 cannot be placed in common centroid in any number of rows"),
    "size": ({"w": 1.0}, "miller_caps: unit cap_cmim: w = 1 um is below the kit's minimum of 1.14 um (cmim_minLW)"),
    "ratio": ({"capacitors": (("CM1", "M1", "OUT", 8), ("CM2", "M2", "OUT", 0))},
              "miller_caps: capacitor CM2 has units = 0; every capacitor needs at least one unit"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input_is_refused(case):
    change, message = BAD[case]
    with pytest.raises(ValueError) as error:
        dataclasses.replace(PARAMS, **change)
    assert str(error.value) == message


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


def test_bottom_plates_need_one_net():
    with pytest.raises(ValueError, match="minus must be one net"):
        caparray.CapArrayParams(NAME, 10, 10, (("CA", "PA", "N1", 4), ("CB", "PB", "N2", 4)))


# layout

def test_product_passes_the_own_checks(built):
    results = judge(built["product"] / "gds" / f"{NAME}.gds")
    assert all(result.passed for result in results.values()), [result.line() for result in results.values()]


def test_array_without_dummies_passes_the_own_checks(built):
    results = judge(built["bare"] / "gds" / f"{NAME}.gds")
    assert all(result.passed for result in results.values()), [result.line() for result in results.values()]
    netlist = (built["bare"] / "spice" / f"{NAME}.spice").read_text()
    assert "XDUM" not in netlist


def test_swapped_columns_fail_the_centroid_check(built):
    results = judge(built["swapped"] / "gds" / f"{NAME}.gds")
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
    assert results["ring"].message.startswith(f"{len(PARAMS.placement())} of {len(PARAMS.placement())} device bodies")
    assert results["centroid"].passed
