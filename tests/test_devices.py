import pytest

from protrace import devices, tech


def test_kit_name_is_checked():
    with pytest.raises(tech.TechError, match="nokit"):
        tech.kit_root("nokit")


def test_layers_and_rules_come_from_the_kit():
    assert tech.layer("Metal2", "pin") == (10, 2)
    assert tech.rule("Mn_a") == pytest.approx(0.2)
    with pytest.raises(tech.TechError):
        tech.layer("Metal9")
    with pytest.raises(tech.TechError):
        tech.rule("no_such_rule")


@pytest.mark.parametrize("text, value", [("0.45u", 0.45), ("600n", 0.6), (0.3, 0.3), (2e-6, 2e-6)])
def test_kit_values_in_um(text, value):
    assert tech.um(text) == pytest.approx(value)


def test_sizes_that_the_pcells_draw_broken_are_refused():
    with pytest.raises(devices.DeviceError, match="multiple of 10 nm"):
        devices.Mos("sg13_hv_nmos", w=0.295 * 2, l=1.0, ng=2)
    with pytest.raises(devices.DeviceError, match="below the minimum"):
        devices.Mos("sg13_hv_nmos", w=0.29, l=1.0)
    devices.Mos("sg13_hv_nmos", w=0.3, l=1.0)
    devices.Mos("sg13_hv_nmos", w=0.31, l=1.0)
    devices.Mos("sg13_hv_nmos", w=0.305 * 4, l=1.0, ng=4)


def test_other_bad_sizes_are_refused():
    with pytest.raises(devices.DeviceError, match="unknown device"):
        devices.Mos("sg13_lv_nmos", w=1.0, l=0.13)
    with pytest.raises(devices.DeviceError, match="l = 0.4"):
        devices.Mos("sg13_hv_nmos", w=1.0, l=0.4)
    devices.Mos("sg13_hv_pmos", w=1.0, l=0.4)
    with pytest.raises(devices.DeviceError, match="5 nm grid"):
        devices.Mos("sg13_hv_nmos", w=1.0, l=1.0021)
    with pytest.raises(devices.DeviceError, match="positive integer"):
        devices.Mos("sg13_hv_nmos", w=1.0, l=1.0, ng=0)


def test_spice_parameters():
    device = devices.Mos("sg13_hv_pmos", w=10.0, l=1.0, ng=4)
    assert device.spice_params() == "w=10u l=1u ng=4"
    assert device.pcell_params() == {"w": "10u", "l": "1u", "ng": "4"}
    assert device.finger_w == 2.5


def test_rppd_sizes_come_from_the_kit():
    unit = devices.Rppd(1.0, 2.5)
    assert unit.pcell_params() == {"w": "1u", "l": "2.5u", "b": "0"}
    assert unit.spice_params() == "w=1u l=2.5u b=0"
    minimum = tech.um(tech.rule("rppd_minW")), tech.um(tech.rule("rppd_minL"))
    devices.Rppd(*minimum)
    with pytest.raises(devices.DeviceError, match=r"w = .* below the kit's minimum"):
        devices.Rppd(minimum[0] - 0.005, 2.5)
    with pytest.raises(devices.DeviceError, match=r"l = .* below the kit's minimum"):
        devices.Rppd(1.0, minimum[1] - 0.005)
    with pytest.raises(devices.DeviceError, match="5 nm grid"):
        devices.Rppd(1.0, 2.502)
