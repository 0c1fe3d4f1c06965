import re
import shutil

import pytest

from protrace.sizing import sweep, tables

DEVICE = "sg13_hv_nmos"

OPERATING_POINT = """single operating point of one sg13_hv_nmos
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
XM1 d g 0 0 sg13_hv_nmos w=10u l=1u ng=1
vg g 0 0.7
vd d 0 0.8
.control
set num_threads=1
op
print @n.xm1.nsg13_hv_nmos[ids] @n.xm1.nsg13_hv_nmos[gm] @n.xm1.nsg13_hv_nmos[gds]
.endc
.end
"""


@pytest.fixture(scope="module")
def table():
    return tables.load(DEVICE, "tt")


def point(table, length, drain, gate):
    return next(row for row in table.curves[length, drain] if row["vgs_v"] == gate)


def copy(tmp_path, edit):
    name = f"{DEVICE}_tt.csv"
    shutil.copy(tables.FOLDER / name, tmp_path / name)
    lines = (tmp_path / name).read_text().splitlines(keepends=True)
    (tmp_path / name).write_text("".join(edit(lines)))
    return tmp_path


def test_table_matches_a_direct_operating_point(table, tmp_path):
    output = sweep.simulate(OPERATING_POINT, tmp_path / "op")
    values = dict(re.findall(r"@n\.xm1\.nsg13_hv_nmos\[(\w+)\] = (\S+)", output))
    current, gm, gds = (float(values[name]) for name in ("ids", "gm", "gds"))

    row = point(table, 1.0, 0.8, 0.7)
    assert row["id_per_w_a_um"] == pytest.approx(current / 10, rel=0.01)
    assert row["gm_id_per_v"] == pytest.approx(gm / current, rel=0.01)
    assert row["gm_gds"] == pytest.approx(gm / gds, rel=0.01)


def test_every_corner_loads():
    for device in sweep.POLARITIES:
        for corner in sweep.TEMPERATURES_C:
            loaded = tables.load(device, corner)
            assert loaded.temp_c == sweep.TEMPERATURES_C[corner]
            assert loaded.lengths == list(sweep.LENGTHS_UM) and loaded.drains == list(sweep.DRAINS_V)


def test_lookup_returns_table_points_and_lies_between_them(table):
    rows = table.curves[1.0, 0.8]
    low, high = point(table, 1.0, 0.8, 0.7), point(table, 1.0, 0.8, 0.725)
    for row in (low, high):
        assert tables.lookup(table, 1.0, 0.8, row["gm_id_per_v"], "id_per_w_a_um") == row["id_per_w_a_um"]
        assert tables.at_vgs(table, 1.0, 0.8, row["vgs_v"], "ft_hz") == row["ft_hz"]
    assert max(row["gm_id_per_v"] for row in rows) > low["gm_id_per_v"]

    # halfway in gm/ID, in length and in drain voltage
    middle = (low["gm_id_per_v"] + high["gm_id_per_v"]) / 2
    value = tables.lookup(table, 1.0, 0.8, middle, "id_per_w_a_um")
    assert min(low["id_per_w_a_um"], high["id_per_w_a_um"]) < value < max(low["id_per_w_a_um"], high["id_per_w_a_um"])

    short, long = (tables.lookup(table, length, 0.8, 14, "gm_gds") for length in (1.0, 2.0))
    assert min(short, long) < tables.lookup(table, 1.5, 0.8, 14, "gm_gds") < max(short, long)
    low_drain, high_drain = (tables.at_vgs(table, 1.0, drain, 0.7, "id_per_w_a_um") for drain in (0.8, 1.65))
    assert low_drain < tables.at_vgs(table, 1.0, 1.2, 0.7, "id_per_w_a_um") < high_drain


def test_out_of_range_requests_are_refused(table):
    peak = max(row["gm_id_per_v"] for row in table.curves[1.0, 0.8])
    tables.lookup(table, 1.0, 0.8, peak, "vgs_v")
    with pytest.raises(ValueError, match=re.escape(f"gm/ID {peak * 1.0001}")):
        tables.lookup(table, 1.0, 0.8, peak * 1.0001, "vgs_v")
    for length in (0.449, 4.001):
        with pytest.raises(ValueError, match=f"length {length}"):
            tables.lookup(table, length, 0.8, 14, "vgs_v")
    with pytest.raises(ValueError, match="vds 1.7"):
        tables.lookup(table, 1.0, 1.7, 14, "vgs_v")
    with pytest.raises(ValueError, match="vgs 3.4"):
        tables.at_vgs(table, 1.0, 0.8, 3.4, "gm_gds")


def test_damaged_tables_are_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="no gm/ID table"):
        tables.load(DEVICE, "tt", folder=tmp_path)

    def garble(lines):
        lines[100] = lines[100].replace(".", ".x", 1)
        return lines

    with pytest.raises(ValueError, match=":101: garbled number"):
        tables.load(DEVICE, "tt", folder=copy(tmp_path, garble))
    with pytest.raises(ValueError, match="generator comment"):
        tables.load(DEVICE, "tt", folder=copy(tmp_path, lambda lines: lines[1:]))
    with pytest.raises(ValueError, match="header"):
        tables.load(DEVICE, "tt", folder=copy(tmp_path, lambda lines: lines[:1] + [lines[1].replace("ft_hz", "ft")] + lines[2:]))


def test_nmos_near_gm_id_14_is_plausible(table):
    assert 0.3e-6 < tables.lookup(table, 1.0, 1.0, 14, "id_per_w_a_um") < 1.2e-6
