import pytest

from protrace import probes
from protrace.probes import ProbeError

SCHEMATIC = """* amp, cut down
.subckt amp VDD VSS C PC F1 D NC G1
XMC1 C PC F1 VDD sg13_hv_pmos w=31u l=0.6u ng=4
XMC3_1 D NC G1 VSS sg13_hv_nmos w=12.5u l=1u ng=2
XMC3_2 D NC G1 VSS sg13_hv_nmos w=12.5u l=1u ng=2
.ends amp
"""

# MC1's four fingers come out as four devices, two of them with drain and source named the other way
EXTRACTED = """* amp, extracted by Magic
.subckt amp VDD VSS C PC F1 D NC G1
X0 c__label1xt0 pc__label2xt0 f1__label3xt0 VDD__label4xt0 sg13_hv_pmos w=7.75u l=0.6u
X1 f1__label3xt1 pc__label2xt0 c__label1xt1 VDD__label4xt0 sg13_hv_pmos w=7.75u l=0.6u
X2 c__label1xt2 pc__label2xt0 f1__label3xt2 VDD__label4xt0 sg13_hv_pmos w=7.75u l=0.6u
X3 f1__label3xt3 pc__label2xt0 c__label1xt3 VDD__label4xt0 sg13_hv_pmos w=7.75u l=0.6u
X4 D NC G1 VSS sg13_hv_nmos w=6.25u l=1u
X5 G1 NC D VSS sg13_hv_nmos w=6.25u l=1u
X6 D NC G1 VSS sg13_hv_nmos w=6.25u l=1u
X7 G1 NC D VSS sg13_hv_nmos w=6.25u l=1u
Rw0 c__label1xt0 c__label1xt1 1.5
.ends amp
"""


def parsed():
    return probes.devices(SCHEMATIC, "schematic"), probes.devices(EXTRACTED, "extracted")


def test_fingers_and_their_direction():
    schematic, extracted = parsed()
    assert probes.extracted_names(schematic, extracted, "xmc1") == ["x0", "x1", "x2", "x3"]


def test_parallel_units_share_the_devices_in_order():
    schematic, extracted = parsed()
    assert probes.extracted_names(schematic, extracted, "xmc3_1") == ["x4", "x5"]
    assert probes.extracted_names(schematic, extracted, "xmc3_2") == ["x6", "x7"]


def test_save_lists_and_expressions_sum():
    schematic, extracted = parsed()
    deck = "\n".join([
        "bench", ".control", "save v(out) @n.xdut.xmc1.nsg13_hv_pmos[ids]",
        "+ @n.xdut.xmc3_1.nsg13_hv_nmos[ids]",
        "let top = vecmin(@n.xdut.xmc1.nsg13_hv_pmos[ids])", ".endc",
    ])
    lines = probes.translate(deck, schematic, extracted).splitlines()
    assert lines[2] == "save v(out) " + " ".join(f"@n.xdut.x{index}.nsg13_hv_pmos[ids]" for index in range(4))
    assert lines[3] == "+ @n.xdut.x4.nsg13_hv_nmos[ids] @n.xdut.x5.nsg13_hv_nmos[ids]"
    assert lines[4] == (
        "let top = vecmin((@n.xdut.x0.nsg13_hv_pmos[ids] + @n.xdut.x1.nsg13_hv_pmos[ids]"
        " + @n.xdut.x2.nsg13_hv_pmos[ids] + @n.xdut.x3.nsg13_hv_pmos[ids]))"
    )


@pytest.mark.parametrize("change, message", [
    (("X3 f1", "X3 xx"), r"xmc1 is 31 um wide in the schematic and 23.25 um in the extraction"),
    (("X7 G1", "X7 G2"), r"xmc3_1 \(sg13_hv_nmos d nc g1\) is 2 units in the schematic and 3 devices"),
    (("X4 D NC G1 VSS sg13_hv_nmos w=6.25u", "X4 D NC G1 VSS sg13_hv_nmos w=6.38u"), "xmc3_1 is 12.5 um wide in the schematic and 12.63 um"),
])
def test_unequal_counts_fail(change, message):
    schematic = probes.devices(SCHEMATIC, "schematic")
    extracted = probes.devices(EXTRACTED.replace(*change), "extracted")
    name = message.split(" ")[0]
    with pytest.raises(ProbeError, match=message):
        probes.extracted_names(schematic, extracted, name)


def test_width_within_one_percent_passes():
    schematic = probes.devices(SCHEMATIC, "schematic")
    extracted = probes.devices(EXTRACTED.replace("X4 D NC G1 VSS sg13_hv_nmos w=6.25u", "X4 D NC G1 VSS sg13_hv_nmos w=6.37u"), "extracted")
    assert probes.extracted_names(schematic, extracted, "xmc3_1") == ["x4", "x5"]


def test_unknown_device_fails():
    schematic, extracted = parsed()
    with pytest.raises(ProbeError, match="the schematic has no device xmc9"):
        probes.translate("bench\nlet a = @n.xdut.xmc9.nsg13_hv_pmos[ids]\n", schematic, extracted)


@pytest.mark.parametrize("text", [
    "", "X0 a b c d sg13_hv_nmos w=1u l=1u\n", ".subckt a\n.ends a\n.subckt b\n.ends b\n",
    ".subckt a\nX0 a b c d sg13_hv_nmos l=1u\n.ends a\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ProbeError):
        probes.devices(text, "netlist")


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert probes.main(["--bench", "benches/cmsweep.sp", "--schematic", "build/spice/amp.spice"]) == 2
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_fingers_sum_to_the_schematic_device(tmp_path, monkeypatch, capsys):
    # MC1 is one device of four fingers in the schematic and four devices after extraction; away
    # from the rails the left cascode branch carries the same current in both, so a lost finger
    # or a finger counted twice shows as a quarter
    from pathlib import Path

    from protrace.sizing import runs

    root = Path(__file__).resolve().parents[1]
    netlists = {"schematic": root / "build/spice/amp.spice", "extracted": root / "build/extracted/amp.spice"}
    for path in netlists.values():
        assert path.is_file(), f"{path} is missing: run make test"
    header = tmp_path / "header.spice"
    header.write_text(runs.header(runs.SIGNOFF[0], {}))
    found = {}
    for kind, netlist in netlists.items():
        folder = tmp_path / kind
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        assert probes.main(["--bench", str(root / "tests/cases/cascode_left.sp"), "--schematic", str(netlists["schematic"])]) == 0
        found[kind] = float(capsys.readouterr().out.split("left_ua = ")[1].split()[0])
    assert found["extracted"] == pytest.approx(found["schematic"], rel=0.01)
    assert 10 < found["schematic"] < 20
