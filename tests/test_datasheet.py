import hashlib
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from protrace import datasheet
from protrace.datasheet import DatasheetError, Row

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = ROOT / "signoff" / "amp.toml"
SYMBOL = ROOT / "views" / "symbols" / "amp.sym"
LEF = ROOT / "views" / "lef" / "amp.lef"


def collect(folder, symbol=SYMBOL):
    return datasheet.collect(folder, CONFIG, Path(folder) / "route.json", symbol, LEF, "the case's run", ROOT)


def run_folder(target):
    """a copy of the case with its logs under the names that sign-off gives them"""
    shutil.copytree(CASE, target)
    for path in target.rglob(f"*.log{datasheet.CASE_LOG_SUFFIX}"):
        path.rename(path.with_name(path.name[:-len(datasheet.CASE_LOG_SUFFIX)]))
    return target


@pytest.fixture
def case(tmp_path):
    return run_folder(tmp_path / "run")


def swap(first, second):
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def report_edit(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


# the datasheet from the case

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheet")
    data = collect(run_folder(folder / "run"))
    datasheet.build(data, folder / "amp.rst", folder / "extraction.rst", folder / "figures")
    return folder, data


def test_the_case_builds_a_datasheet_with_every_row(built):
    folder, data = built
    text = (folder / "amp.rst").read_text()
    assert text.startswith(datasheet.GENERATOR)
    rows, _ = datasheet.read_config(CONFIG, ROOT)
    for row in rows:
        assert f"   * - {row.name}\n" in text, row.name
    assert "the case's run" in text
    assert "     - 211.9 uA\n     - slow_hot\n     - 38.1 uA\n     - met" in text
    assert "     - 33.959 nV/rtHz\n     - slow_hot\n     - -13.96 nV/rtHz\n     - missed" in text


def test_the_quiescent_current_names_its_common_mode_after_the_binding_rows(built):
    folder, _ = built
    text = (folder / "amp.rst").read_text()
    note = text.index("The quiescent current depends on the input common mode.")
    assert text.index("   * - quiescent_current\n") < note < text.index("The specification's stretch rows")
    assert "The row is judged at 1.65 V" in text[note:]
    assert "near the upper end it exceeds 250 uA, the bias included, at every corner." in text[note:]


def test_a_datasheet_without_the_quiescent_current_row_fails(built):
    _, data = built
    judged = [item for item in data["judged"] if item.row.name != "quiescent_current"]
    with pytest.raises(DatasheetError, match="quiescent_current"):
        datasheet.render({**data, "judged": judged})


def test_the_datasheet_has_its_four_plots(built):
    folder, _ = built
    text = (folder / "amp.rst").read_text()
    for name in ("loop_gain", "offset", "swing", "floorplan"):
        plot = folder / "figures" / f"amp_{name}.svg"
        assert f".. image:: figures/amp_{name}.svg" in text
        content = plot.read_text()
        assert content.startswith(datasheet.FIGURE_GENERATOR + "\n")
        assert "<svg" in content and content.rstrip().endswith("</svg>")


def test_the_extraction_report_names_the_extractor_from_the_logs(built):
    folder, _ = built
    for name in ("amp.rst", "extraction.rst"):
        text = (folder / name).read_text()
        assert "Magic 8.3 revision 629" in text
        assert "the kit's ihp-sg13g2 technology" in text
        assert "Wire resistance was extracted." in text
        assert "29 of the block's 35 nets into 2565 resistors" in text
        assert "Netgen 1.5.321" in text


def test_the_area_shares_are_the_parts_over_the_cell(built):
    folder, data = built
    text = (folder / "amp.rst").read_text()
    # comp is 44 by 39 um in a 130.5 by 122.5 um cell: 1716 / 15986.25 = 10.73%
    assert "   * - comp\n     - 44 by 39\n     - 1,716.00\n     - 10.7%" in text
    assert "130.5 by 122.5 um, 15,986 um2" in text


def test_the_offset_figures_are_the_samples_own(built):
    folder, data = built
    samples = data["offsets"]
    assert len(samples) == 40
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    assert sigma == pytest.approx(3.9341809456127605, rel=1e-9)
    assert f"sample standard deviation {sigma:.2f} mV" in (folder / "amp.rst").read_text()


# a report with a row missing or a figure that does not parse

def test_a_row_missing_from_the_values_fails(case):
    path = case / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("gbw,")))
    with pytest.raises(DatasheetError, match="gbw: not in the run's values"):
        collect(case)


def test_a_row_missing_from_the_report_fails(case):
    report_edit(case, lambda report: report["figures"].pop("spec.dc_gain"))
    with pytest.raises(DatasheetError, match="no figure spec.dc_gain"):
        collect(case)


def test_a_value_that_does_not_parse_fails(case):
    edit(case / "spec" / "values.csv", ",77.14575,", ",77.I4575,")
    with pytest.raises(DatasheetError, match="'77.I4575' is not a number"):
        collect(case)


def test_a_report_figure_that_does_not_parse_fails(case):
    report_edit(case, lambda report: report["figures"].update({"spec.gbw": "17.9 MHz"}))
    with pytest.raises(DatasheetError, match="report figure spec.gbw"):
        collect(case)


def test_a_report_figure_that_is_not_the_worst_value_fails(case):
    report_edit(case, lambda report: report["figures"].update({"spec.gbw": 18.1}))
    with pytest.raises(DatasheetError, match="gbw: the report gives 18.1"):
        collect(case)


def test_a_missing_report_fails(case):
    (case / "report.json").unlink()
    with pytest.raises(DatasheetError, match="no sign-off report"):
        collect(case)


def test_a_truncated_report_fails(case):
    (case / "report.json").write_text('{"version": "1.6c", "verdict": ')
    with pytest.raises(DatasheetError, match="unreadable report"):
        collect(case)


# worst, margin and status

MIN_ROW = Row("dc_gain", "loop.dc_gain_db", 70.0, None, "dB", "", False, None)
MAX_ROW = Row("quiescent_current", "op.iq_ua", None, 250.0, "uA", "", False, None)
BOTH_ROW = Row("comp_resistance_a", "comp_ac.r_a_ohm", 3006.0, 4028.0, "Ohm", "", True, None)
FREE_ROW = Row("psrr", "psrr.vdd_1khz_db", None, None, "dB", "", True, None)


@pytest.mark.parametrize("row, values, expected", [
    (MIN_ROW, [("a", 70.2), ("b", 70.1)], "b"),
    (MIN_ROW, [("b", 70.1), ("a", 70.2)], "b"),
    (MAX_ROW, [("a", 228.1), ("b", 228.2)], "b"),
    (MAX_ROW, [("b", 228.2), ("a", 228.1)], "b"),
    (BOTH_ROW, [("a", 3057.0), ("b", 3990.0)], "b"),
    (BOTH_ROW, [("b", 3990.0), ("a", 3057.0)], "b"),
    (FREE_ROW, [("a", 93.8), ("b", 91.7)], "b"),
    (FREE_ROW, [("b", 91.7), ("a", 93.8)], "b"),
])
def test_the_worst_value_in_either_order(row, values, expected):
    assert datasheet.worst(row, values).where == expected


@pytest.mark.parametrize("row, value, status", [
    (MIN_ROW, 70.0, "met"),
    (MIN_ROW, 69.99, "missed"),
    (MAX_ROW, 250.0, "met"),
    (MAX_ROW, 250.01, "missed"),
    (BOTH_ROW, 3005.9, "missed"),
    (BOTH_ROW, 4028.1, "missed"),
    (FREE_ROW, -3.0, "measured"),
])
def test_a_value_just_past_each_limit_is_missed(row, value, status):
    assert datasheet.worst(row, [("tt", value)]).status == status


def test_the_margin_is_signed_in_the_rows_unit():
    assert datasheet.worst(MIN_ROW, [("tt", 78.0)]).margin == pytest.approx(8.0)
    assert datasheet.worst(MAX_ROW, [("tt", 260.0)]).margin == pytest.approx(-10.0)
    assert datasheet.worst(BOTH_ROW, [("tt", 4000.0)]).margin == pytest.approx(28.0)
    assert datasheet.worst(FREE_ROW, [("tt", 90.0)]).margin is None


def test_a_row_without_values_fails():
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.worst(MIN_ROW, [])


# the curves are held to their runs' figures

def test_the_crossing_of_a_single_pole_loop():
    # 60 dB with a pole at 1 kHz crosses 0 dB at 1 MHz with 90 degrees of phase
    frequency = [10 ** (exponent / 40) for exponent in range(0, 361)]
    gain = [1e3 / complex(1, value / 1e3) for value in frequency]
    unity, phase = datasheet.crossing(frequency, [20 * math.log10(abs(value)) for value in gain],
                                      [math.degrees(math.atan2(value.imag, value.real)) for value in gain])
    assert unity == pytest.approx(1e6, rel=1e-3)
    assert phase == pytest.approx(-89.94, abs=0.01)


def test_swapped_loop_curves_fail(case):
    swap(case / "spec" / "loop" / "tt_vcm_1.65" / "loop_gain.txt", case / "spec" / "loop" / "tt_vcm_2.7" / "loop_gain.txt")
    with pytest.raises(DatasheetError, match="tt_vcm_1.65"):
        collect(case)


def test_a_missing_loop_curve_fails(case):
    (case / "spec" / "loop" / "slow_hot_vcm_0.6" / "loop_gain.txt").unlink()
    with pytest.raises(DatasheetError, match="no curve at .*slow_hot_vcm_0.6"):
        collect(case)


def test_a_garbled_loop_curve_fails(case):
    path = case / "spec" / "loop" / "fast_cold_vcm_2.7" / "loop_gain.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="is not a number"):
        collect(case)


def test_swapped_swing_curves_fail(case):
    swap(case / "spec" / "swing" / "tt" / "swing_curve.txt", case / "spec" / "swing" / "slow_hot" / "swing_curve.txt")
    with pytest.raises(DatasheetError, match="tt/swing_curve.txt"):
        collect(case)


def test_a_missing_offset_sample_fails(case):
    (case / "spec" / "offset" / "tt_sample_40" / "run.log").unlink()
    with pytest.raises(DatasheetError, match="sample 40"):
        collect(case)


def test_a_changed_offset_sample_fails(case):
    path = case / "spec" / "offset" / "tt_sample_1" / "run.log"
    edit(path, "vos_mv = 3.95", "vos_mv = 4.95")
    with pytest.raises(DatasheetError, match="the samples' sigma"):
        collect(case)


def test_a_garbled_offset_sample_fails(case):
    path = case / "spec" / "offset" / "tt_sample_2" / "run.log"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + ["vos_mv = 1.2.3"]) + "\n")
    with pytest.raises(DatasheetError, match="not a number"):
        collect(case)


# extraction, read from the logs

def test_an_extraction_without_resistance_says_so(case):
    edit(case / "cells" / "amp" / "rc" / "extract.tcl", "extresist all\n", "")
    report_edit(case, lambda report: report["checks"]["pex"]["items"][0].update(
        text="996.1 fF and 0 resistors of wiring in build/signoff/amp/netlists/amp.spice"))
    text = "\n".join(datasheet.extraction_paragraph(collect(case)["extraction"]))
    assert "Wire resistance was not extracted" in text


def test_a_script_and_a_pex_item_that_disagree_fail(case):
    edit(case / "cells" / "amp" / "rc" / "extract.tcl", "extresist all\n", "")
    with pytest.raises(DatasheetError, match="disagree on wire resistance"):
        collect(case)


def test_a_log_without_the_extractor_version_fails(case):
    edit(case / "cells" / "amp" / "rc" / "extract.log", "Magic 8.3 revision 629", "magic")
    with pytest.raises(DatasheetError, match="extract.log: no line matching"):
        collect(case)


def test_an_unfinished_extraction_fails(case):
    edit(case / "cells" / "amp" / "rc" / "extract.log", "SCRIPT FINISHED", "")
    with pytest.raises(DatasheetError, match="did not finish"):
        collect(case)


def test_a_missing_lvs_log_fails(case):
    (case / "cells" / "amp" / "netgen.log").unlink()
    with pytest.raises(DatasheetError, match="netgen.log"):
        collect(case)


# ports and floorplan

def test_a_port_missing_from_the_symbol_fails(case, tmp_path):
    symbol = tmp_path / "amp.sym"
    symbol.write_text("".join(line for line in SYMBOL.read_text().splitlines(True) if "name=IBIAS" not in line))
    with pytest.raises(DatasheetError, match="port IBIAS"):
        collect(case, symbol)


def test_a_routing_report_of_another_size_fails(case):
    path = case / "route.json"
    plan = json.loads(path.read_text())
    plan["size_um"] = [130.5, 121.0]
    path.write_text(json.dumps(plan))
    with pytest.raises(DatasheetError, match="sign-off's lef gives"):
        collect(case)


def test_a_part_without_a_size_fails(case):
    path = case / "route.json"
    plan = json.loads(path.read_text())
    plan["parts"]["nokit_part"] = {"x_um": 1.0, "y_um": 1.0, "row": 0}
    path.write_text(json.dumps(plan))
    with pytest.raises(DatasheetError, match="nokit_part: no size"):
        collect(case)


# the run is named by its commit, never when its inputs have changed

@pytest.fixture
def repository(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "bench.sp").write_text("bench\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "bench.sp"], check=True)
    subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=ci", "-c", "user.email=ci@localhost",
                    "commit", "-qm", "bench"], check=True)
    return tmp_path


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_a_current_run_is_named_by_its_commit(repository):
    report = {"version": "1.6c", "verdict": "PASS", "inputs": {"bench.sp": digest(repository / "bench.sp")}}
    head = subprocess.run(["git", "-C", str(repository), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    assert datasheet.run_name(report, repository) == f"sign-off 1.6c (PASS) at commit {head}"


def test_a_stale_run_is_refused(repository):
    report = {"version": "1.6c", "verdict": "PASS", "inputs": {"bench.sp": digest(repository / "bench.sp")}}
    (repository / "bench.sp").write_text("bench, changed\n")
    with pytest.raises(DatasheetError, match="stale.*bench.sp"):
        datasheet.run_name(report, repository)


def test_a_run_of_an_uncommitted_change_is_refused(repository):
    (repository / "bench.sp").write_text("bench, changed\n")
    report = {"version": "1.6c", "verdict": "PASS", "inputs": {"bench.sp": digest(repository / "bench.sp")}}
    with pytest.raises(DatasheetError, match="differs from the commit"):
        datasheet.run_name(report, repository)


def test_a_report_without_inputs_is_refused(repository):
    with pytest.raises(DatasheetError, match="names no inputs"):
        datasheet.run_name({"version": "1.6c", "verdict": "PASS", "inputs": {}}, repository)
