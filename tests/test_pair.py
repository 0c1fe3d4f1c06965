import re

import pytest

import cells
from protrace import array, devices, pair

NMOS = devices.Mos("sg13_hv_nmos", w=2.5, l=1.0, ng=2)


def centroid(rows, key):
    places = [(column, row) for row, line in enumerate(rows) for column, unit in enumerate(line) if unit == key]
    return sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places)


@pytest.mark.parametrize("units", [2, 4, 6, 8])
@pytest.mark.parametrize("pattern", pair.PATTERNS)
def test_patterns_are_common_centroid(units, pattern):
    rows = pair.PairParams("p", NMOS, units=units, pattern=pattern).rows()
    assert sum(line.count("A") for line in rows) == units
    assert sum(line.count("B") for line in rows) == units
    assert centroid(rows, "A") == centroid(rows, "B")


def test_cross_pattern_is_two_dimensional():
    assert pair.PairParams("p", NMOS, units=4, pattern="cross").rows() == ("ABBA", "BAAB")


@pytest.mark.parametrize("units", [1, 3, 0])
def test_odd_unit_counts_are_refused(units):
    with pytest.raises(ValueError, match="common centroid"):
        pair.PairParams("p", NMOS, units=units)


def test_unknown_pattern_is_refused():
    with pytest.raises(ValueError, match="pattern"):
        pair.PairParams("p", NMOS, pattern="abab")


def test_ports_must_match_the_nets():
    with pytest.raises(ValueError, match="ports"):
        array.ArrayParams("a", NMOS, rows=("AB",), groups=(array.Group("A", "D1", "G1", "S"), array.Group("B", "D2", "G2", "S")), ports=("D1", "D2", "G1", "G2", "S"))


PAIRS = [name for name in cells.CELLS if isinstance(cells.params(name), pair.PairParams)]


@pytest.mark.parametrize("name", PAIRS)
def test_every_unit_is_one_instance(name):
    params = cells.params(name)
    layout = params.array()
    netlist = array.spice(layout)
    instances = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    assert len(instances) == sum(len(row) for row in layout.placement())
    assert len({words[0] for words in instances}) == len(instances)
    assert not re.search(r"\bm\s*=", netlist)
    header = netlist.splitlines()[0].split()
    assert header[:2] == [".subckt", name] and tuple(header[2:]) == layout.ports

    # each side carries the same units on its own drain and gate
    for drain, gate in zip(params.drains, params.inputs):
        side = [words for words in instances if words[1] == drain]
        assert len(side) == params.units and all(words[2] == gate and words[3] == params.source for words in side)
    dummies = [words for words in instances if words[0].startswith("XDUM")]
    assert len(dummies) == 2 * params.dummies * len(layout.rows)
    assert all(set(words[1:5]) == {params.ring_net} for words in dummies)


def test_pmos_pair_bulk_is_its_common_source():
    params = cells.params("pair_hvp")
    assert params.ring == "ntap" and params.bulk == params.ring_net == params.source


def test_unknown_cell():
    with pytest.raises(KeyError):
        cells.params("no_such_cell")


def test_matched_counts_must_match_the_rows():
    groups = (array.Group("A", "D1", "G1", "S"), array.Group("B", "D2", "G2", "S"))
    ports = ("D1", "D2", "G1", "G2", "S", "VSS")
    array.ArrayParams("a", NMOS, rows=("ABBA",), groups=groups, ports=ports, matched=((("D1", 2), ("D2", 2)),))
    with pytest.raises(ValueError, match="declares 3 units but the rows place 2"):
        array.ArrayParams("a", NMOS, rows=("ABBA",), groups=groups, ports=ports, matched=((("D1", 3), ("D2", 2)),))
