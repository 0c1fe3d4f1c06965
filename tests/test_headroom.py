import dataclasses

import pytest

from cells.amp import PARAMS
from protrace.devices import Mos
from protrace.sizing import headroom, runs
from protrace.sizing.topology import N


def operating_point(overrides=None):
    """every judged unit saturated with 200 mV to spare, except the overrides (unit: ids, vds, vdss)"""
    values = {}
    for instance, _, kind in headroom.instances(PARAMS):
        ids, vds, vdss = (overrides or {}).get(instance[1:], (10e-6, 0.5, 0.3))
        for quantity, value in zip(headroom.QUANTITIES, (ids, vds, vdss)):
            values[headroom.vector(instance, kind, quantity)] = value
    return values


def test_every_judged_device_is_in_the_amplifier():
    judged = {device for _, device, _ in headroom.instances(PARAMS)}
    assert judged == set(headroom.SATURATED)
    assert not judged & {"MSU", "MSWN", "MSWP", "MAP", "MAN", "MB0", "MPB", "MNC", "MPC"}
    assert {"MFP", "MKP", "MKN"} <= judged


def test_a_device_just_short_of_the_headroom_is_refused_by_name():
    values = operating_point({"MM1_2": (30e-6, 0.349, 0.30)})
    with pytest.raises(headroom.HeadroomError, match=r"MM1 \(MM1_2\) keeps 49 mV"):
        headroom.judge(PARAMS, values, "tt and 0.6 V")


def test_a_device_just_inside_the_headroom_passes():
    values = operating_point({"MM1_2": (30e-6, 0.351, 0.30)})
    figures = headroom.judge(PARAMS, values, "tt and 0.6 V")
    assert figures[0][1:] == ("MM1_2", "MM1")
    assert figures[0][0] == pytest.approx(0.051)


def test_headroom_of_a_pmos_counts_in_its_own_sense():
    values = operating_point({"MT1_3": (-40e-6, -0.24, -0.20)})
    with pytest.raises(headroom.HeadroomError, match=r"MT1 \(MT1_3\) keeps 40 mV"):
        headroom.judge(PARAMS, values, "fast_cold and 1.65 V")


@pytest.mark.parametrize("first, second", [(0.06, 0.08), (0.08, 0.06)])
def test_the_least_headroom_comes_first_in_either_order(first, second):
    values = operating_point({"MC3_1": (10e-6, 0.3 + first, 0.3), "MT2_5": (10e-6, 0.3 + second, 0.3)})
    least = headroom.judge(PARAMS, values, "tt and 2.7 V")[0]
    assert least[2] == ("MC3" if first < second else "MT2")


def test_a_unit_that_is_cut_off_is_not_judged():
    values = operating_point({"MN1_1": (0.05e-6, 0.01, 0.1)})
    figures = headroom.judge(PARAMS, values, "tt and 0.6 V")
    assert "MN1_1" not in {unit for _, unit, _ in figures}
    values = operating_point({"MN1_1": (0.2e-6, 0.01, 0.1)})
    with pytest.raises(headroom.HeadroomError, match="MN1"):
        headroom.judge(PARAMS, values, "tt and 0.6 V")


@pytest.mark.parametrize("device", ["MKP", "MKN"])
def test_a_keep_alive_source_just_under_its_least_current_is_refused(device):
    sign = 1 if device == "MKP" else -1
    values = operating_point({device: (sign * 0.099e-6, sign * 2.0, sign * 0.1)})
    with pytest.raises(headroom.HeadroomError, match=rf"keep-alive {device} carries 99 nA"):
        headroom.judge(PARAMS, values, "slow_hot and 1.65 V")
    values = operating_point({device: (sign * 0.101e-6, sign * 2.0, sign * 0.1)})
    assert device in {unit for _, unit, _ in headroom.judge(PARAMS, values, "slow_hot and 1.65 V")}


def test_a_missing_or_garbled_figure_fails():
    names = ["@n.xdut.xmm1_1.nsg13_hv_nmos[ids]", "@n.xdut.xmm1_1.nsg13_hv_nmos[vds]"]
    text = "@n.xdut.xmm1_1.nsg13_hv_nmos[ids] = 3.0e-05\n"
    with pytest.raises(runs.RunError, match="no value for"):
        runs.figures(text, names, "op")
    text += "@n.xdut.xmm1_1.nsg13_hv_nmos[vds] = nan(x)\n"
    with pytest.raises(runs.RunError, match="not a number"):
        runs.figures(text, names, "op")
    with pytest.raises(runs.RunError, match="printed twice"):
        runs.figures("a = 1\na = 2\n", ["a"], "op")


def test_a_bench_without_its_swept_parameter_fails():
    with pytest.raises(runs.RunError, match="one .param vcm"):
        runs.deck("amp.spice", "title\nvin inp 0 1\n", runs.SIGNOFF[0], {"vcm": 0.6})


def test_the_earlier_summing_mirror_is_refused_at_low_common_mode(tmp_path):
    # the mirror of the sizing before the repair: 2 units of 5 x 1.5 um, out of saturation at 0.6 V
    earlier = Mos(N, 5.0, 1.5, 1)
    transistors = tuple(
        dataclasses.replace(item, unit=earlier) if item.name in ("MM1", "MM2") else item for item in PARAMS.transistors
    )
    params = dataclasses.replace(PARAMS, transistors=transistors)
    with pytest.raises(headroom.HeadroomError, match=r"at tt and 0.6 V: MM[12] \(MM[12]_[12]\) keeps -?\d+ mV"):
        headroom.check(params, tmp_path, corners=runs.SIGNOFF[:1], common_modes=(0.6,))


def test_the_committed_sizing_keeps_its_headroom_at_tt(tmp_path):
    report = headroom.check(PARAMS, tmp_path, corners=runs.SIGNOFF[:1])
    for figures in report["tt"].values():
        assert figures[0]["headroom_v"] >= headroom.MINIMUM_V


def test_the_op_bench_gives_the_circuit_at_each_common_mode(tmp_path):
    text = headroom.deck("amp.spice", PARAMS, runs.SIGNOFF[0], 0.6)
    assert "vin inp 0 {vcm}\n" in text and ".param vcm=0.6\n" in text and ".param vcm=1.65" not in text
    assert text.count(".control") == 1 and "iq_ua" not in text
    other = tmp_path / "op.sp"
    other.write_text(headroom.OP_BENCH.read_text().replace("vin inp 0 1.65", "vin inp 0 1.2"))
    with pytest.raises(headroom.HeadroomError, match="expected one input"):
        headroom.bench(other)
