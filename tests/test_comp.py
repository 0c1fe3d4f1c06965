import collections
import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

import cells
from cases import kit
from protrace import checks, tech, wiring
from protrace.inspect import inspect_gds
from protrace.sizing import sweep

ROOT = Path(__file__).resolve().parents[1]
COMP = cells.params("comp")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comp")
    run = kit.run(f"""
from pathlib import Path
import cells
from protrace import build
build.write(cells.params("comp"), Path({str(folder / "out")!r}))
""", folder / "scratch")
    assert run.returncode == 0, run.stderr
    return folder / "out" / "gds" / "comp.gds"


def devices(text):
    return collections.Counter(" ".join(line.split()[1:]) for line in text.splitlines() if line.startswith("X"))


def test_comp_holds_both_arrays():
    assert devices(COMP.spice()) == devices(COMP.caps.spice()) + devices(COMP.resistors.spice())
    assert not re.search(r"\bm\s*=", COMP.spice())
    header = COMP.spice().splitlines()[0].split()
    assert header == [".subckt", "comp", *COMP.ports]
    assert set(COMP.ports) == {"OUT", "A", "B", "VSS"}
    assert COMP.joins() == ["M1", "M2"]


def test_joined_nets_stay_inside():
    with pytest.raises(ValueError, match="must not be a port"):
        type(COMP)(COMP.name, COMP.caps, COMP.resistors, (*COMP.ports, "M1"))


def test_common_centroid_cap_array_is_refused():
    caps = dataclasses.replace(COMP.caps, capacitors=(("CM1", "M1", "OUT", 2), ("CM2", "M2", "OUT", 2)), rows=1, common_centroid=True)
    with pytest.raises(ValueError, match="^comp: the channel lands on the plus pins .* side-by-side form"):
        type(COMP)(COMP.name, caps, COMP.resistors, COMP.ports)


def test_matched_sets_and_twins():
    assert COMP.matched == ((("A", 2), ("B", 2)),)
    assert COMP.twins == (("M1", "M2"), ("A", "B"))


# the built cell

def test_built_comp_passes_the_own_checks(built):
    inspection = inspect_gds(built, "comp")
    results = checks.run_checks(inspection, [dict(items) for items in COMP.matched])
    assert all(result.passed for result in results), [result.line() for result in results]
    assert wiring.compare_matched(wiring.net_wiring(inspection), COMP.twins) == []


def test_arrays_abut_with_no_band_around_them(built):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell("comp")

    def extent(cell, name, trans=db.DCplxTrans()):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).bbox().to_dtype(layout.dbu).transformed(trans)

    placed = {instance.cell.name: instance.dcplx_trans for instance in top.each_inst()}
    caps, resistors = layout.cell("miller_caps"), layout.cell("nulling_resistors")
    assert extent(caps, "Activ", placed["miller_caps"]).bottom == pytest.approx(extent(resistors, "Activ", placed["nulling_resistors"]).top)
    union = extent(caps, "prBoundary", placed["miller_caps"]) + extent(resistors, "prBoundary", placed["nulling_resistors"])
    assert extent(top, "prBoundary") == union
    assert [shape for shape in top.shapes(layout.layer(*tech.layer("Activ"))).each()] == []


def test_branches_against_a_hand_calculation(tmp_path):
    # the bench on comp's subcircuit at tt, without wiring
    deck = (ROOT / "benches" / "comp_ac.sp").read_text().splitlines(keepends=True)
    header = [
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n",
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n",
        ".temp 27\n",
    ]
    text = deck[0] + "".join(header) + COMP.spice() + "".join(deck[1:])
    output = sweep.simulate(text, tmp_path / "comp_ac", name="comp_ac.sp")
    log = (tmp_path / "comp_ac" / "ngspice.log").read_text()
    assert "Error" not in log, log[-2000:]
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", output, re.M)}

    # rppd units in series at the kit's 260 Ohm per square with 35 Ohm um at each head, and
    # cmim units at 1.5 fF/um2: at the sizing of two 6.5 um by 1 um units and one 20 um by
    # 20 um unit per branch, 2 x (260 x 6.5 / 1 + 2 x 35) = 3520 Ohm and 400 x 1.5 = 600 fF
    resistors, caps = COMP.resistors, COMP.caps
    resistance = resistors.resistors[0].units * (260 * resistors.l / resistors.w + 2 * 35 / resistors.w)
    capacitance = caps.capacitors[0].units * caps.w * caps.l * 1.5
    for branch in ("a", "b"):
        assert figures[f"r_{branch}_ohm"] == pytest.approx(resistance, rel=0.03)
        assert figures[f"c_{branch}_ff"] == pytest.approx(capacitance, rel=0.03)
