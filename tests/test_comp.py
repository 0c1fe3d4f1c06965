import collections
import re
from pathlib import Path

import pytest

import cells
from protrace.sizing import sweep

ROOT = Path(__file__).resolve().parents[1]
COMP = cells.params("comp")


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

    # two rppd units of 2.5 um by 1 um in series at the kit's 260 Ohm per square, with 35 Ohm
    # um at each of the four heads: 2 x (260 x 2.5 / 1 + 2 x 35) = 1440 Ohm; four cmim units
    # of 10 um by 10 um at 1.5 fF/um2: 4 x 100 x 1.5 = 600 fF
    for branch in ("a", "b"):
        assert figures[f"r_{branch}_ohm"] == pytest.approx(1440, rel=0.03)
        assert figures[f"c_{branch}_ff"] == pytest.approx(600, rel=0.03)
