from pathlib import Path

import pytest

from protrace import crossings
from protrace.sizing import runs, sweep

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "amp.limits.toml"

GAIN = crossings.Row("dc_gain", "loop", "dc_gain_db", "dB", 70.0, None, (0.6, 1.65, 2.7))
CURRENT = crossings.Row("quiescent_current", "op", "iq_ua", "uA", None, 250.0, (None,))
HEADROOM = crossings.Row("swing_high", "swing", "high_headroom_v", "V", None, 0.3, (None,))


@pytest.fixture(scope="module")
def limits():
    return crossings.read_limits(LIMITS)


# limits file

def test_the_binding_rows_come_from_the_limits_file(limits):
    rows, _ = limits
    assert [row.name for row in rows] == [
        "quiescent_current", "dc_gain", "gbw", "phase_margin", "swing_high", "swing_low"]
    by_name = {row.name: row for row in rows}
    assert by_name["dc_gain"] == GAIN
    assert by_name["quiescent_current"] == CURRENT
    assert by_name["phase_margin"].minimum == 55 and by_name["swing_low"].maximum == 0.3


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no limits file"):
        crossings.read_limits(tmp_path / "amp.limits.toml")


def test_a_row_without_a_limit_fails(tmp_path):
    path = tmp_path / "amp.limits.toml"
    path.write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n\n'
        '[[spec]]\nname = "quiescent_current"\nfigure = "op.iq_ua"\nunit = "uA"\ncell = "amp"\n'
    )
    with pytest.raises(crossings.CrossingError, match="quiescent_current has no limit"):
        crossings.read_limits(path)


def test_a_row_of_an_unknown_bench_fails(tmp_path):
    path = tmp_path / "amp.limits.toml"
    path.write_text('[[spec]]\nname = "settling"\nfigure = "step.settle_ns"\nmax = 100\nunit = "ns"\ncell = "amp"\n')
    with pytest.raises(crossings.CrossingError, match="no bench step"):
        crossings.read_limits(path)


# crossings

def test_thirty_crossings_without_the_signoff_corners(limits):
    _, signoff = limits
    corners = crossings.crossings(signoff)
    names = [corner.name for corner in corners]
    assert len(names) == len(set(names)) == 30
    assert [corner.process for corner in corners].count("tt") == 8
    places = {crossings._place(corner) for corner in corners}
    assert not places & {crossings._place(corner) for corner in runs.SIGNOFF}
    assert {"ss_m40_wcs_3.0", "ff_85_bcs_3.6", "tt_27_typ_3.0", "ff_m40_wcs_3.0", "ss_85_bcs_3.3"} <= set(names)
    assert not {"ss_85_wcs_3.3", "ff_m40_bcs_3.3", "tt_27_typ_3.3"} & set(names)


def test_a_signoff_corner_off_the_grid_fails():
    with pytest.raises(crossings.CrossingError, match="nokit_hot"):
        crossings.crossings([runs.Corner("nokit_hot", "ss", 3.3, 125, "wcs", "wcs")])


def test_each_crossing_runs_op_swing_and_the_loop_at_three_common_modes(limits, tmp_path):
    rows, signoff = limits
    work = crossings.plan(ROOT / "build/extracted/amp.spice", tmp_path, rows, crossings.crossings(signoff), ROOT)
    assert len(work) == 150
    assert len({run.folder for run in work}) == 150
    loop = next(run for run in work if run.key == ("ff_85_bcs_3.6", "loop", 0.6))
    assert loop.folder == tmp_path / "ff_85_bcs_3.6_loop_0.6"
    assert loop.names == ("dc_gain_db", "gbw_mhz", "pm_deg")
    assert "mos_ff\n" in loop.deck and "res_bcs\n" in loop.deck and "cap_bcs\n" in loop.deck
    assert ".temp 85\n" in loop.deck and ".param vdd=3.6\n" in loop.deck and ".option seed=1\n" in loop.deck
    assert loop.deck.count(".param vcm=") == 1 and ".param vcm=0.6\n" in loop.deck
    swing = next(run for run in work if run.key == ("ss_m40_wcs_3.0", "swing", None))
    assert swing.names == ("high_headroom_v", "low_headroom_v") and ".temp -40\n" in swing.deck


# judgement

@pytest.mark.parametrize("value, verdict", [(69.99, "miss"), (70.0, "met"), (70.01, "met")])
def test_a_minimum(value, verdict):
    assert crossings.Point(GAIN, "ss_85_bcs_3.0", 0.6, value).verdict == verdict


@pytest.mark.parametrize("value, verdict", [(250.01, "miss"), (250.0, "met"), (249.99, "met")])
def test_a_maximum(value, verdict):
    assert crossings.Point(CURRENT, "ff_85_bcs_3.6", None, value).verdict == verdict


def test_the_margin_is_in_the_rows_unit():
    assert crossings.Point(GAIN, "tt_27_typ_3.0", 1.65, 82.5).margin == pytest.approx(12.5)
    assert crossings.Point(HEADROOM, "tt_27_typ_3.0", None, 0.35).margin == pytest.approx(-0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_margin_is_the_worst_in_either_order(order):
    found = [
        crossings.Point(GAIN, "ss_85_bcs_3.0", 0.6, 74.0),
        crossings.Point(GAIN, "ff_85_wcs_3.0", 1.65, 71.0),
        crossings.Point(HEADROOM, "ss_m40_wcs_3.0", None, 0.12),
        crossings.Point(HEADROOM, "ff_85_bcs_3.6", None, 0.21),
    ][::order]
    least = crossings.worst(found)
    assert (least["dc_gain"].crossing, least["dc_gain"].value) == ("ff_85_wcs_3.0", 71.0)
    assert (least["swing_high"].crossing, least["swing_high"].value) == ("ff_85_bcs_3.6", 0.21)


# failed runs

def outcomes_with_a_failed_loop():
    corner = runs.Corner("ff_m40_wcs_3.0", "ff", 3.0, -40, "wcs", "wcs")
    outcomes = {
        ("ff_m40_wcs_3.0", "op", None): crossings.Outcome({"iq_ua": 231.0}),
        ("ff_m40_wcs_3.0", "loop", 0.6): crossings.Outcome({"dc_gain_db": 80.0}),
        ("ff_m40_wcs_3.0", "loop", 1.65): crossings.Outcome({}, "Error: no convergence in dc operating point"),
        ("ff_m40_wcs_3.0", "loop", 2.7): crossings.Outcome({"dc_gain_db": 95.0}),
    }
    return [corner], outcomes


def test_a_failed_run_is_unjudged_and_counts_as_a_miss():
    corners, outcomes = outcomes_with_a_failed_loop()
    found = crossings.points([GAIN, CURRENT], corners, outcomes)
    failed = [point for point in found if point.vcm == 1.65]
    assert [point.verdict for point in failed] == ["unjudged"]
    assert failed[0].reason.startswith("Error: no convergence")
    assert failed[0].margin is None
    assert crossings.missed(found) == failed
    assert crossings.worst(found)["dc_gain"].value == 80.0


def test_a_row_with_every_run_failed_has_no_worst_point():
    corners, outcomes = outcomes_with_a_failed_loop()
    outcomes["ff_m40_wcs_3.0", "op", None] = crossings.Outcome({}, "Error: no such vector iq_ua")
    found = crossings.points([CURRENT], corners, outcomes)
    assert crossings.worst(found) == {"quiescent_current": None}
    assert [point.verdict for point in crossings.missed(found)] == ["unjudged"]


def test_the_doc_lists_the_unjudged_point_and_never_calls_it_met():
    corners, outcomes = outcomes_with_a_failed_loop()
    found = crossings.points([GAIN, CURRENT], corners, outcomes)
    text = crossings.render([GAIN, CURRENT], corners, found, "``make crossings`` at commit 0000000")
    assert text.startswith(crossings.GENERATOR + "\n")
    assert "     - 80.0, unjudged, 95.0\n" in text
    assert "* ff_m40_wcs_3.0, dc_gain at 1.65 V could not be judged." in text
    assert "Every point was judged" not in text
    worst_table = text[text.index("Worst point"):]
    assert "   * - dc_gain\n     - min 70 dB\n     - 80.0 dB\n" in worst_table
    assert "     - 2 of 3\n     - 0\n     - 1\n" in worst_table


def test_the_doc_lists_a_miss_with_its_figure():
    corner = runs.Corner("ss_85_wcs_3.0", "ss", 3.0, 85, "wcs", "wcs")
    found = [crossings.Point(GAIN, corner.name, vcm, value) for vcm, value in zip(GAIN.common_modes, (69.9, 75.0, 90.0))]
    text = crossings.render([GAIN], [corner], found, "``make crossings`` at commit 0000000")
    assert "     - 69.9 (miss), 75.0, 90.0\n" in text
    assert "* ss_85_wcs_3.0, dc_gain at 0.6 V gives 69.9 dB against min 70 dB." in text


# the input level of the op bench

def test_the_quiescent_current_takes_the_op_benchs_input_level(limits):
    rows, _ = limits
    by_name = {row.name: row for row in crossings.with_levels(rows, ROOT)}
    assert by_name["quiescent_current"].level == 1.65
    assert by_name["dc_gain"].level is None and by_name["swing_high"].level is None


@pytest.mark.parametrize("lines, reason", [
    ("vdd vdd 0 3.3\n", "found 0"),
    ("vin inp 0 1.65\nvin inp 0 1.2\n", "found 2"),
    ("vin inp 0 mid\n", "is not a number"),
    ("vin inp 0 nan\n", "is not a finite number"),
])
def test_a_bench_without_one_readable_input_level_fails(lines, reason):
    with pytest.raises(crossings.CrossingError, match=reason):
        crossings.input_level("amp quiescent current\n" + lines, "benches/op.sp")


def test_the_doc_names_the_quiescent_currents_common_mode():
    corners, outcomes = outcomes_with_a_failed_loop()
    current = crossings.replace(CURRENT, level=1.65)
    found = crossings.points([GAIN, current], corners, outcomes)
    text = crossings.render([GAIN, current], corners, found, "``make crossings`` at commit 0000000")
    assert "     - Quiescent current (uA) at 1.65 V\n" in text
    assert "     - 231.0 uA\n     - ff_m40_wcs_3.0 at 1.65 V\n" in text[text.index("Worst point"):]
    assert ("cover the rest of the process, supply, temperature and passive range. The quiescent current is"
            " measured at 1.65 V only; toward either end of the input range it is higher (see the datasheet).") in text


def test_an_unjudged_point_of_the_op_bench_names_its_common_mode():
    corners, outcomes = outcomes_with_a_failed_loop()
    outcomes["ff_m40_wcs_3.0", "op", None] = crossings.Outcome({}, "Error: no such vector iq_ua")
    current = crossings.replace(CURRENT, level=1.65)
    found = crossings.points([current], corners, outcomes)
    text = crossings.render([current], corners, found, "``make crossings`` at commit 0000000")
    assert "* ff_m40_wcs_3.0, quiescent_current at 1.65 V could not be judged." in text


def test_a_row_without_a_level_names_no_common_mode():
    corners, outcomes = outcomes_with_a_failed_loop()
    found = crossings.points([CURRENT], corners, outcomes)
    text = crossings.render([CURRENT], corners, found, "``make crossings`` at commit 0000000")
    assert "     - Quiescent current (uA)\n" in text
    assert "measured at" not in text


# printed figures

def fake_ngspice(monkeypatch, stdout):
    def simulate(text, folder, name, osdi=()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").write_text(stdout)
        return stdout

    monkeypatch.setattr(sweep, "simulate", simulate)


def loop_run(tmp_path):
    return crossings.Run("tt_27_wcs_3.0", "loop", 1.65, tmp_path / "run", ("dc_gain_db", "gbw_mhz", "pm_deg"), "")


@pytest.mark.parametrize("stdout, reason", [
    ("dc_gain_db = 8.1e+01\ngbw_mhz = 1.9e+01\npm_deg = 7.0e+01\n", None),
    ("dc_gain_db = 8.1e+01\ngbw_mhz = 1.9e+01\npm_deg = 7.0e+0l\n", "pm_deg is not a number"),
    ("dc_gain_db = 8.1e+01\ngbw_mhz = nan\npm_deg = 7.0e+01\n", "gbw_mhz is not a finite number"),
    ("dc_gain_db = 8.1e+01\nError: measure gbw failed\n", "Error: measure gbw failed"),
])
def test_a_garbled_or_missing_figure_fails(monkeypatch, tmp_path, stdout, reason):
    fake_ngspice(monkeypatch, stdout)
    outcome = crossings.execute(loop_run(tmp_path))
    if reason is None:
        assert outcome == crossings.Outcome({"dc_gain_db": 81.0, "gbw_mhz": 19.0, "pm_deg": 70.0})
    else:
        assert outcome.values == {} and reason in outcome.reason


def test_a_failed_ngspice_gives_the_first_error_line_of_its_log(monkeypatch, tmp_path):
    def simulate(text, folder, name, osdi=()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").write_text(
            "OSDI(debug) n.xdut.x39.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
            "Warning: Dynamic gmin stepping failed\n"
            "Error: no convergence in dc operating point\n"
            "Error: the ac analysis was not run\n"
        )
        raise RuntimeError(f"ngspice failed in {folder} with status 1, see ngspice.log")

    monkeypatch.setattr(sweep, "simulate", simulate)
    outcome = crossings.execute(loop_run(tmp_path))
    assert outcome == crossings.Outcome({}, "Error: no convergence in dc operating point")


def test_a_stale_log_is_not_read_for_a_new_failure(monkeypatch, tmp_path):
    run = loop_run(tmp_path)
    run.folder.mkdir()
    (run.folder / "ngspice.log").write_text("Error: an older run's error\n")

    def simulate(text, folder, name, osdi=()):
        raise OSError("ngspice is not on PATH")

    monkeypatch.setattr(sweep, "simulate", simulate)
    assert crossings.execute(run).reason == "ngspice is not on PATH"


def test_the_ngspice_version_is_read_from_a_run_log(tmp_path):
    (tmp_path / "first").mkdir()
    (tmp_path / "second").mkdir()
    (tmp_path / "second" / "ngspice.log").write_text("******\n** ngspice-45\n** Please get your ngspice manual\n")
    assert crossings.ngspice_version([tmp_path / "first", tmp_path / "second"]) == "45"
    assert crossings.ngspice_version([tmp_path / "first"]) is None


def test_a_failed_run_fails_the_command_but_the_report_and_doc_are_written(monkeypatch, tmp_path):
    stdout = "iq_ua = 2.0e+02\nhigh_headroom_v = 2.0e-02\nlow_headroom_v = 2.0e-02\n"
    stdout += "dc_gain_db = 8.0e+01\ngbw_mhz = 2.0e+01\npm_deg = 7.0e+01\n"

    def simulate(text, folder, name, osdi=()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").write_text("******\n** ngspice-45\n" + stdout)
        if text.startswith("* ff_m40_wcs_3.0:") and ".param vcm=1.65\n" in text:
            (folder / "ngspice.log").write_text("** ngspice-45\nError: no convergence in dc operating point\n")
            raise RuntimeError(f"ngspice failed in {folder} with status 1, see ngspice.log")
        return stdout

    monkeypatch.setattr(sweep, "simulate", simulate)
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "amp.spice"
    netlist.write_text(".subckt amp VDD VSS INP INN OUT IBIAS\n.ends amp\n")
    report, doc = tmp_path / "amp.json", tmp_path / "crossings.rst"
    status = crossings.main(["--netlist", str(netlist), "--folder", str(tmp_path / "runs"),
                             "--report", str(report), "--out", str(doc), "--workers", "2"])
    assert status == 1
    recorded = crossings.json.loads(report.read_text())
    assert (recorded["misses"], recorded["unjudged"], recorded["ngspice"]) == (0, 3, "45")
    assert "ff_m40_wcs_3.0, phase_margin at 1.65 V could not be judged" in doc.read_text()


# the crossings' decks against sign-off's own run at one of its corners

SIGNOFF_VALUES = ROOT / "tests" / "cases" / "datasheet" / "spec" / "values.csv"
EXTRACTED = ROOT / "build" / "extracted" / "amp.spice"


def test_the_crossings_deck_gives_signoffs_figures_at_slow_hot(limits, tmp_path):
    rows, signoff = limits
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}: run make {EXTRACTED.relative_to(ROOT)}")
    corner = next(corner for corner in signoff if corner.name == "slow_hot")
    expected = {}
    for line in SIGNOFF_VALUES.read_text().splitlines():
        fields = line.split(",")
        if len(fields) >= 3 and fields[1] == "slow_hot":
            expected[fields[0]] = float(fields[2])
    work = [run for run in crossings.plan(EXTRACTED, tmp_path, rows, (corner,), ROOT) if run.bench != "loop"]
    outcomes = crossings.run_all(work, 2)
    values = {name: value for outcome in outcomes.values() for name, value in outcome.values.items()}
    assert all(outcome.reason is None for outcome in outcomes.values()), outcomes
    # the case is cut from the last sign-off run (make datasheet-case), which a design change makes stale
    assert values["iq_ua"] == pytest.approx(expected["quiescent_current"], rel=1e-3)
    assert values["high_headroom_v"] == pytest.approx(expected["swing_high"], abs=1e-4)
    assert values["low_headroom_v"] == pytest.approx(expected["swing_low"], abs=1e-4)


# the crossing that had no operating point on the extracted amplifier: with both current switches
# off, the gates of the 1:3 mirrors were held only by leakage, which at -40 C left ngspice no DC
# solution; the keep-alive sources give them a DC path (doc/sizing.rst, "Start-up and keep-alive")

SCHEMATIC = ROOT / "build" / "spice" / "amp.spice"
COLD_FAST_LOW = ("ff_m40_wcs_3.0", "ff_m40_bcs_3.0")


def cold_fast_low(signoff):
    return tuple(corner for corner in crossings.crossings(signoff) if corner.name in COLD_FAST_LOW)


@pytest.mark.parametrize("netlist", [SCHEMATIC, EXTRACTED], ids=["schematic", "extracted"])
def test_the_cold_fast_crossings_at_the_lowest_supply_are_judged_and_met(limits, tmp_path, netlist):
    rows, signoff = limits
    if not netlist.is_file():
        pytest.fail(f"no netlist at {netlist}: run make {netlist.relative_to(ROOT)}")
    corners = cold_fast_low(signoff)
    assert [corner.name for corner in corners] == list(COLD_FAST_LOW)
    work = crossings.plan(netlist, tmp_path, rows, corners, ROOT)
    outcomes = crossings.run_all(work, 2)
    found = crossings.points(rows, corners, outcomes)
    assert len(found) == 2 * (1 + 3 * 3 + 2)
    assert [point.where for point in found if point.verdict == "unjudged"] == []
    assert [f"{point.row.name} {point.where}: {point.value}" for point in crossings.missed(found)] == []
