from pathlib import Path

import pytest

import cells
from protrace import coupling
from protrace.coupling import CouplingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

NO_TWINS = {
    "mirror_switch_n", "mirror_switch_p",
    "row_cascode_p", "row_cascode_n", "row_classab_p", "row_classab_n", "row_output_p", "row_output_n",
}

# differences that the layout does not remove, by cell and the two couplings compared
KNOWN_MISSES = {
    ("mirror_sum_n", "G1-D", "G2-B"): (
        "6.69 fF against 5.94 fF: D is also the gate of both sides, and the gate poly, contacts and gate "
        "bars of MM1 add about 0.7 fF to G1 that B, the drain above G2, cannot match"
    ),
    ("mirror_sum_n", "G1-B", "G2-D"): (
        "0.11 fF against 0.88 fF: D is the drain above G1 and also the gate of both sides, so its gate "
        "wiring couples to G2 where B, the drain above G2, has none"
    ),

    # amp: the parts' own differences, and couplings that arise in the block's routing, which are
    # not traced to a wire (figures of the extraction at commit 0944084)
    ("amp", "INN-g2", "INP-g1"): "0.97 fF against 0.17 fF: routed in the block",
    ("amp", "INN-nab", "INP-nab"): "0.04 fF against 1.19 fF: routed in the block",
    ("amp", "INN-pab", "INP-pab"): "0.00 fF against 0.84 fF: routed in the block, since PAB no longer reaches row_classab_n",
    ("amp", "f1-a", "f2-c"): "0.11 fF against 4.48 fF: row_cascode_p alone gives 0.10 against 4.46, its tracks put F2 beside C",
    ("amp", "f1-pb", "f2-pb"): "7.84 fF against 3.94 fF: row_cascode_p alone gives 4.45 against 0.00, its track of PB, the keep-alive source MKN's gate, lies beside F1",
    ("amp", "f1-pc", "f2-pc"): "7.32 fF against 0.94 fF: row_cascode_p alone gives 7.08 against 0.88, its tracks put F1 beside PC",
    ("amp", "f1-nab", "f2-nc"): "0.37 fF against 1.71 fF: routed in the block",
    ("amp", "g1-INP", "g2-INN"): "0.17 fF against 0.97 fF: routed in the block",
    ("amp", "g1-d", "g2-b"): "6.78 fF against 5.99 fF: mirror_sum_n alone gives 6.69 against 5.94",
    ("amp", "g1-b", "g2-d"): "0.13 fF against 0.94 fF: mirror_sum_n alone gives 0.11 against 0.88",
}


def limits():
    return {item.nets[0]: item for item in coupling.compare(coupling.read(CASES / "coupling_limits.spice"), [("A", "B")])}


# limits

@pytest.mark.parametrize("net, passed", [
    ("N1", True), ("N2", True), ("N3", False), ("N4", False),
    ("N5", True), ("N6", True), ("N7", False), ("N8", False),
])
def test_limit_is_ten_percent_or_half_a_femtofarad(net, passed):
    assert limits()[net].passed is passed


def test_limit_takes_the_larger_coupling_in_either_order():
    found = limits()
    assert found["N1"].values == pytest.approx((10.0, 9.01)) and found["N2"].values == pytest.approx((9.01, 10.0))
    assert found["N1"].limit == found["N2"].limit == pytest.approx(1.0)
    assert found["N5"].limit == found["N6"].limit == pytest.approx(0.5)


def test_values_with_a_scale_factor():
    found = limits()
    assert found["N9"].values == pytest.approx((2.5, 2.5)) and found["N9"].passed
    assert coupling.farads("3.3p") == pytest.approx(3.3e-12)
    assert coupling.farads("2meg") == pytest.approx(2e6)
    assert coupling.farads("1.5fF") == pytest.approx(1.5e-15)


def test_every_third_net_is_compared_once():
    found = limits()
    assert sorted(found) == [f"N{index}" for index in range(1, 10)]
    assert "VSS" not in found


# netlists as sign-off's extraction writes them

def test_extracted_form():
    extraction = coupling.read(CASES / "coupling_magic.spice")
    twins = [("M1", "M2"), ("A", "B")]
    found = {(item.pair[0], item.nets[0]): item for item in coupling.compare(extraction, twins)}

    # names are matched without case, as SPICE does, and a continued card is read whole
    assert extraction.between("M2", "untied_substrate") == pytest.approx(0.031)
    assert found[("m1", "x1_mid")].values == pytest.approx((2.0, 2.1))
    assert found[("m1", "B")].values == pytest.approx((2.25609, 2.27602))
    assert found[("m1", "OUT")].passed
    assert not found[("m1", "VSS")].passed


def test_nodes_of_one_net_are_joined():
    # the wire resistors join A's three nodes and n's two; the coupling between nodes of A is its own
    extraction = coupling.read(CASES / "coupling_rc.spice")
    assert extraction.between("A", "n") == pytest.approx(1.5)
    assert extraction.between("B", "n") == pytest.approx(1.5)
    assert extraction.devices[0][0] == ("A", "VSS", "VSS", "VSS")
    assert [item.passed for item in coupling.compare(extraction, [("A", "B")])] == [True]


def test_wire_resistor_between_two_nets_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text((CASES / "coupling_rc.spice").read_text().replace("Rw3 n__label3xt0", "Rw3 B__label2xt0"))
    with pytest.raises(CouplingError, match="wire resistors join nets B, n"):
        coupling.read(path)


def test_images_follow_the_devices():
    strings = coupling.read(CASES / "coupling_magic.spice")
    assert coupling.images(strings, [("M1", "M2")]) == {"m1": "m2", "m2": "m1", "x1_mid": "x2_mid", "x2_mid": "x1_mid", "A": "B", "B": "A"}

    # the drain and source areas differ from unit to unit, the sizes must not
    mirror = coupling.parse((CASES / "coupling_mirror.spice").read_text())
    assert coupling.images(mirror, [("G1", "G2")]) == {"G1": "G2", "G2": "G1", "D": "B", "B": "D"}
    assert coupling.images(mirror, [("F1", "F2")]) == {"F1": "F2", "F2": "F1", "INN": "INP", "INP": "INN"}


# inputs that cannot be judged

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CouplingError, match="is missing"):
        coupling.read(tmp_path / "pair_hvn.spice")


def test_garbled_value_fails():
    with pytest.raises(CouplingError, match=r"line 9: value '8.99e-15x' is not a capacitance"):
        coupling.read(CASES / "coupling_bad_value.spice")


def test_capacitor_without_value_fails():
    with pytest.raises(CouplingError, match="line 9: a capacitor card is NAME NET NET VALUE"):
        coupling.read(CASES / "coupling_bad_card.spice")


def test_absent_twin_fails():
    extraction = coupling.read(CASES / "coupling_no_twin.spice")
    with pytest.raises(CouplingError, match="net B is not in the extracted netlist"):
        coupling.compare(extraction, [("A", "B")])


def test_netlist_without_coupling_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty A B\nX0 A B VSS rppd w=1u l=1u\n.ends empty\n")
    with pytest.raises(CouplingError, match="no capacitor between two nets"):
        coupling.read(path)


def test_card_outside_the_subcircuit_fails(tmp_path):
    path = tmp_path / "outside.spice"
    path.write_text(".subckt outside A B\nC0 A B 1e-15\n.ends outside\nC1 A B 1e-15\n")
    with pytest.raises(CouplingError, match="line 4: card outside the subcircuit"):
        coupling.read(path)


def test_command_line_fails_on_a_miss(capsys):
    assert coupling.main(["--netlist", str(CASES / "coupling_magic.spice"), "--twins", "M1,M2"]) == 1
    assert "m1-VSS 13.43 fF, m2-VSS 10.07 fF: MISS" in capsys.readouterr().out
    assert coupling.main(["--netlist", str(CASES / "coupling_limits.spice"), "--twins", "A,B"]) == 1
    assert "coupling: 5 of 9 within 10% or 0.5 fF" in capsys.readouterr().out
    assert coupling.main(["--netlist", str(CASES / "coupling_bad_card.spice"), "--twins", "A,B"]) == 1
    assert "coupling FAILED" in capsys.readouterr().out


# every cell's twins on sign-off's extraction

def key(item):
    return tuple(sorted((f"{item.pair[0]}-{item.nets[0]}", f"{item.pair[1]}-{item.nets[1]}")))


@pytest.mark.parametrize("name", cells.CELLS)
def test_twins_couple_alike(name):
    twins = coupling.cell_twins(cells.params(name))
    if name in NO_TWINS:
        assert twins == []
        return
    assert twins, f"{name} has no twins; list it in NO_TWINS if that is meant"

    extracted = ROOT / "build" / "extracted" / f"{name}.spice"
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    assert extracted.is_file(), f"{extracted} is missing: run make test, or make {extracted.relative_to(ROOT)}"
    assert gds.is_file() and extracted.stat().st_mtime >= gds.stat().st_mtime, f"{extracted} is older than {gds}"
    extraction = coupling.read(extracted)
    params = cells.params(name)
    found = coupling.compare_block(extraction, params) if hasattr(params, "parts") else coupling.compare(extraction, twins)
    assert found, f"{name}: no coupling of a twin to a third net"

    misses = {key(item): item.message for item in found if not item.passed}
    known = {tuple(sorted(names)): reason for (cell, *names), reason in KNOWN_MISSES.items() if cell == name}
    assert set(misses) == set(known), misses
