import dataclasses
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

import cells
from cases import kit
from cells import amp
from protrace import amplifier, checks, resarray, tech
from protrace.inspect import inspect_gds
from protrace.sizing import sweep
from protrace.sizing.amp import kit_passives

ROOT = kit.ROOT
MIN_W, MIN_L = (tech.um(tech.rule(f"rppd_min{key}")) for key in "WL")
PARAMS = cells.params("nulling_resistors")
NAME = PARAMS.name
MEMBERS = next(item for item in amp.PARAMS.primitives if item.name == NAME).members

SWAPPED = """
class Swapped(resarray.ResArrayParams):
    def pattern(self):
        row = super().pattern()
        return [row[1], row[0], *row[2:]]

base = cells.params("nulling_resistors")
params = Swapped(**{name: getattr(base, name) for name in base.__dataclass_fields__})
"""


def build(tmp_path, setup="params = cells.params('nulling_resistors')"):
    out = tmp_path / "build"
    run = kit.run(f"""
from pathlib import Path
import cells
from protrace import build, resarray
{setup}
build.write(params, Path({str(out)!r}))
""", tmp_path / "scratch")
    assert run.returncode == 0, run.stderr
    return out


def judge(gds, matched=None):
    inspection = inspect_gds(gds, NAME)
    declared = [dict(item) for item in (PARAMS.matched if matched is None else matched)]
    return {result.name: result for result in checks.run_checks(inspection, declared)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory.mktemp("nulling_resistors"))


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ("cells", "protrace"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def instances(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


# placement

def centre(row, name):
    places = [index for index, key in enumerate(row) if key == name]
    return sum(places) / len(places)


def test_nulling_resistors_are_abba_between_dummies():
    assert PARAMS.pattern() == ["RZ1", "RZ2", "RZ2", "RZ1"]
    assert PARAMS.placement() == [resarray.DUMMY, "RZ1", "RZ2", "RZ2", "RZ1", resarray.DUMMY]


@pytest.mark.parametrize("counts", [(2, 2), (4, 4), (2, 4), (2, 2, 2), (6, 2)])
def test_patterns_are_common_centroid(counts):
    resistors = tuple(resarray.Resistor(f"R{index}", f"A{index}", f"B{index}", units) for index, units in enumerate(counts))
    row = resarray.ResArrayParams("r", 1.0, 2.5, resistors).pattern()
    assert [row.count(item.name) for item in resistors] == list(counts)
    assert row == row[::-1]
    assert len({centre(row, item.name) for item in resistors}) == 1


# the built cell

def test_cell_passes_its_own_checks(built):
    results = judge(built / "gds" / f"{NAME}.gds")
    assert all(result.passed for result in results.values()), [result.line() for result in results.values()]
    assert results["centroid"].figure == pytest.approx(0.0, abs=1e-3)
    assert results["ring"].details["inside"]["ptap"] == sum(item.units for item in PARAMS.resistors) + 2 * PARAMS.dummies


def test_no_wire_over_a_resistor_body(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{NAME}.gds"))
    top = layout.cell(NAME)

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name))))

    bodies = region("PolyRes")
    assert bodies.count() == sum(item.units for item in PARAMS.resistors) + 2 * PARAMS.dummies
    for metal in ("Metal1", "Metal2", "Metal3", "Via1"):
        assert (region(metal) & bodies).is_empty(), metal


def test_swapped_unit_fails_the_centroid_check(tmp_path):
    results = judge(build(tmp_path, SWAPPED) / "gds" / f"{NAME}.gds")
    assert not results["centroid"].passed
    assert "exceeds" in results["centroid"].message
    assert results["centroid"].figure > 1000
    assert results["ring"].passed and results["pin"].passed


def test_missing_ring_side_fails_the_ring_check(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{NAME}.gds"))
    top = layout.cell(NAME)

    # the ring is the only diffusion drawn in the top cell; drop its top side
    shapes = top.shapes(layout.layer(*tech.layer("Activ")))
    sides = sorted(shapes.each(), key=lambda shape: shape.bbox().top)
    assert len(sides) == 4
    shapes.erase(sides[-1])
    damaged = tmp_path / f"{NAME}.gds"
    layout.write(str(damaged))

    results = judge(damaged)
    assert not results["ring"].passed
    assert "not in a closed ring" in results["ring"].message
    assert results["centroid"].passed and results["pin"].passed


# netlist

def test_spice_holds_the_amplifier_units_and_the_dummies(built):
    netlist = PARAMS.spice()
    assert (built / "spice" / f"{NAME}.spice").read_text().splitlines()[1:] == netlist.splitlines()
    assert netlist.splitlines()[0].split() == [".subckt", NAME, *PARAMS.ports]
    assert not re.search(r"\bm\s*=", netlist)

    found = instances(netlist)
    wanted = [words for words in instances(amplifier.spice(amp.PARAMS)) if words[0].startswith(tuple(f"X{name}" for name in MEMBERS))]
    assert [words for words in found if not words[0].startswith("XDUM")] == wanted

    for name in MEMBERS:
        member = amp.PARAMS.device(name)
        units = [words for words in found if re.fullmatch(rf"X{name}(_\d+)?", words[0])]
        assert len(units) == member.units
        chain = [member.a, *[f"{name}_{index}" for index in range(1, member.units)], member.b]
        assert [words[1:3] for words in units] == [chain[index:index + 2] for index in range(member.units)]
        assert all(words[3:] == [member.bulk, "rppd", f"w={member.w:g}u", f"l={member.l:g}u", "b=0"] for words in units)
        assert not {f"{name}_{index}" for index in range(1, member.units)} & set(PARAMS.ports)

    dummies = [words for words in found if words[0].startswith("XDUM")]
    assert len(dummies) == 2 * PARAMS.dummies
    assert all(words[1:4] == [PARAMS.bulk] * 3 for words in dummies)


def test_parallel_units_share_both_ends():
    params = dataclasses.replace(PARAMS, connection="parallel")
    for item in params.resistors:
        units = [words for words in instances(params.spice()) if words[0].startswith(f"X{item.name}_")]
        assert len(units) == item.units
        assert all(words[1:4] == [item.a, item.b, params.bulk] for words in units)


# bad input

BAD = {
    "odd_units": (
        {"resistors": (resarray.Resistor("RZ1", "M1", "A", 3), resarray.Resistor("RZ2", "M2", "B", 2))},
        "resistor RZ1 has 3 units, which cannot be placed in common centroid",
    ),
    "no_unit": (
        {"resistors": (resarray.Resistor("RZ1", "M1", "A", 4), resarray.Resistor("RZ2", "M2", "B", 0))},
        "resistor RZ2 has units = 0",
    ),
    "narrow": ({"w": round(MIN_W - 0.005, 3)}, f"w = {MIN_W - 0.005:g} um is below the kit's minimum of {MIN_W:g} um"),
    "short": ({"l": round(MIN_L - 0.005, 3)}, f"l = {MIN_L - 0.005:g} um is below the kit's minimum of {MIN_L:g} um"),
    "connection": ({"connection": "star"}, "connection 'star' is not one of"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input_is_refused(case):
    change, message = BAD[case]
    with pytest.raises(ValueError, match=f"^{NAME}: .*{re.escape(message)}"):
        dataclasses.replace(PARAMS, **change)


def test_kit_minimum_is_allowed():
    assert dataclasses.replace(PARAMS, w=MIN_W, l=MIN_L).device.w == MIN_W


@pytest.mark.parametrize("case", BAD)
def test_bad_input_writes_no_gds(tmp_path, case):
    change, message = BAD[case]
    copy = project_copy(tmp_path)
    module = copy / "cells" / f"{NAME}.py"
    arguments = ", ".join(f"{key}={value!r}" for key, value in change.items())
    module.write_text(module.read_text() + f"\nimport dataclasses\nfrom protrace.resarray import Resistor\n\nPARAMS = dataclasses.replace(PARAMS, {arguments})\n")

    out = tmp_path / "build"
    run = kit.run(f"\nfrom pathlib import Path\nfrom protrace import build\nbuild.generate({NAME!r}, Path({str(out)!r}))\n", tmp_path / "scratch", copy)
    assert run.returncode != 0
    assert f"{NAME}: " in run.stderr and message in run.stderr
    assert not out.exists() or not any(out.rglob("*.gds"))


def amp_sizing(copy, sizing):
    path = copy / "cells" / "amp.py"
    text, count = re.subn(r"^NULLING_RESISTOR = .*$", f"NULLING_RESISTOR = {sizing!r}", path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)


def test_odd_sizing_stops_the_generator(tmp_path):
    copy = project_copy(tmp_path)
    amp_sizing(copy, (1, 2.5, 3))
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    environment = dict(os.environ, TMPDIR=str(scratch), KLAYOUT_PATH=str(tech.klayout_path()))
    command = ["klayout", "-zz", "-rd", f"cell_name={NAME}", "-rd", "out_dir=build", "-r", "protrace/build.py"]
    run = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert f"{NAME}: resistor RZ1 has 3 units" in run.stdout + run.stderr
    assert not (copy / "build").exists()


def test_sizing_change_reaches_the_layout(tmp_path):
    copy = project_copy(tmp_path)
    amp_sizing(copy, (1.5, 4, 4))
    out = tmp_path / "build"
    script = f"\nfrom pathlib import Path\nfrom protrace import build\nbuild.generate({NAME!r}, Path({str(out)!r}))\n"
    run = kit.run(script, tmp_path / "scratch", copy)
    assert run.returncode == 0, run.stderr

    units = instances((out / "spice" / f"{NAME}.spice").read_text())
    assert len([words for words in units if words[0].startswith("XRZ1_")]) == 4
    assert all(words[-3:] == ["w=1.5u", "l=4u", "b=0"] for words in units)
    results = judge(out / "gds" / f"{NAME}.gds", ((("M1", 4), ("M2", 4)),))
    assert all(result.passed for result in results.values()), [result.line() for result in results.values()]


# resistance

def test_resistance_by_hand():
    # at tt the kit's sheet is 260 ohm, and each head adds rzspec / w = 35e-6 / 1e-6 = 35 ohm:
    # one unit of w = 1, l = 2.5 is 260 * 2.5 / (1 + 0.006) + 2 * 35 = 646.12 + 70 = 716.12 ohm,
    # two in series 1432.25 ohm and two in parallel 358.06 ohm
    sheet, _ = kit_passives("tt")
    assert sheet == 260.0
    resistors = (resarray.Resistor("RZ1", "M1", "A", 2), resarray.Resistor("RZ2", "M2", "B", 2))
    series = resarray.ResArrayParams(NAME, 1.0, 2.5, resistors)
    assert series.resistance("RZ1", sheet) == pytest.approx(1432.25, rel=1e-4)
    parallel = dataclasses.replace(series, connection="parallel")
    assert parallel.resistance("RZ2", sheet) == pytest.approx(358.06, rel=1e-4)


def test_resistance_of_the_cell_in_the_kit_model(tmp_path):
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    sources, probes = [], []
    for item in PARAMS.resistors:
        sources += [f"va{item.name} {item.a} 0 0.1", f"vb{item.name} {item.b} 0 0"]
        probes.append(f"let r_{item.name.lower()} = 0.1 / -i(va{item.name})")
    deck = "\n".join([
        "* nulling_resistors between its ends at tt",
        f".lib {models}/cornerRES.lib res_typ",
        PARAMS.spice(),
        f"xcell {' '.join('0' if port == PARAMS.bulk else port for port in PARAMS.ports)} {NAME}",
        *sources,
        ".control", "set num_threads=1", "op", *probes,
        "print " + " ".join(f"r_{item.name.lower()}" for item in PARAMS.resistors),
        ".endc", ".end", "",
    ])
    output = sweep.simulate(deck, tmp_path, "resistance.sp")
    sheet, _ = kit_passives("tt")
    for item in PARAMS.resistors:
        found = re.search(rf"^r_{item.name.lower()}\s*=\s*(\S+)", output, re.M)
        assert found, output
        assert float(found.group(1)) == pytest.approx(PARAMS.resistance(item.name, sheet), rel=0.02)
