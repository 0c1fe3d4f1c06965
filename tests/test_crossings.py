import pytest

from protrace.sizing import crossings, runs

ROOT = crossings.Path(__file__).resolve().parents[1]


def test_six_crossings_at_three_supplies():
    names = [corner.name for corner in crossings.CROSSINGS]
    assert names == ["ss_m40_3.0", "ss_m40_3.3", "ss_m40_3.6", "ff_85_3.0", "ff_85_3.3", "ff_85_3.6"]
    assert {(corner.process, corner.temp, corner.res) for corner in crossings.CROSSINGS} == {
        ("ss", -40, "wcs"), ("ff", 85, "bcs")}


def test_each_run_gets_its_corner_and_common_mode(tmp_path):
    work = crossings.jobs(ROOT / "build/spice/amp.spice", ROOT / "benches/loop.sp", tmp_path)
    assert len(work) == 18
    text, folder, names = work["ff_85_3.6", 0.6]
    assert folder == tmp_path / "ff_85_3.6_0.6"
    assert names == crossings.FIGURES
    assert "mos_ff\n" in text and ".temp 85\n" in text and ".param vdd=3.6\n" in text
    assert text.count(".param vcm=") == 1 and ".param vcm=0.6\n" in text


@pytest.mark.parametrize("gains", [(74.0, 71.0), (71.0, 74.0)])
def test_the_least_figure_is_the_worst_in_either_order(gains):
    results = {
        ("ss_m40_3.0", 0.6): {"dc_gain_db": gains[0], "gbw_mhz": 20.0, "pm_deg": 70.0},
        ("ff_85_3.0", 0.6): {"dc_gain_db": gains[1], "gbw_mhz": 21.0, "pm_deg": 65.0},
    }
    least = crossings.worst(results)
    assert least["dc_gain_db"] == (71.0, "ff_85_3.0" if gains[1] < gains[0] else "ss_m40_3.0", 0.6)
    assert least["pm_deg"][1] == "ff_85_3.0"


def test_a_run_without_a_figure_fails():
    with pytest.raises(runs.RunError, match="no gbw_mhz"):
        crossings.worst({("ss_m40_3.0", 0.6): {"dc_gain_db": 75.0, "pm_deg": 70.0}})


def test_a_garbled_bench_output_fails():
    with pytest.raises(runs.RunError, match="not a number"):
        runs.figures("dc_gain_db = 7.5e+01\ngbw_mhz = x\npm_deg = 70\n", crossings.FIGURES, "loop")
