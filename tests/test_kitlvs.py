import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from protrace import cdl, kitlvs

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"

# one cell of each kind: a MOS row, the cap array, the resistor array and comp
KINDS = ("row_output_n", "miller_caps", "nulling_resistors", "comp")

SPICE = """* a cell
.subckt cell A B VSS
XMN1_1 A B VSS VSS sg13_hv_nmos w=3.5u l=1u ng=1
XDUM1 VSS VSS VSS VSS sg13_hv_nmos w=3.5u l=1u ng=1
XDUM2 VSS A VSS VSS sg13_hv_nmos w=3.5u l=1u ng=1
XCM1 A B cap_cmim w=10u l=10u
XDUM3 VSS VSS cap_cmim w=10u l=10u
XRZ1 A B VSS rppd w=1u l=2.5u b=0
XDUM4 VSS VSS VSS rppd w=1u l=2.5u b=0
.ends cell
"""


def built(cell, kind):
    path = BUILD / kind / f"{cell}.{kind}"
    assert path.is_file(), f"{path} is missing; `make` builds it"
    return path


def deck(cell, view, run_dir):
    return kitlvs.run(cell, built(cell, "gds"), view, run_dir)


def changed(view, pattern, factor, out):
    """a copy of a CDL view with the W of the first card that matches pattern scaled by factor"""
    lines = view.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if re.match(pattern, line))
    width = float(re.search(r" W=([\d.]+)u", lines[index]).group(1))
    lines[index] = lines[index].replace(f" W={width:g}u", f" W={width * factor:g}u", 1)
    out.write_text("\n".join(lines) + "\n")
    return out, lines[index]


# the CDL view

def test_cards_in_the_deck_reader_forms():
    view = cdl.from_spice(SPICE, "case")
    assert view.splitlines() == [
        ".SUBCKT cell A B VSS",
        "MMN1_1 A B VSS VSS sg13_hv_nmos W=3.5u L=1u M=1",
        "MDUM2 VSS A VSS VSS sg13_hv_nmos W=3.5u L=1u M=1",
        "CCM1 A B cap_cmim W=10u L=10u M=1 C=151.6f",
        "RRZ1 A B VSS rppd W=1u L=2.5u B=0 M=1 R=716.12",
        ".ENDS cell",
    ]
    assert cdl.check(view, "case") == ("cell", 4)


def test_passive_values_against_hand_figures():
    # 100 um2 at 1.5 fF/um2 and 40 um of edge at 0.04 fF/um; 260 Ohm/sq over 2.5/1.006 squares and two 35 Ohm um heads
    view = cdl.from_spice(SPICE, "case")
    capacitance = float(re.search(r"C=([\d.]+)f", view).group(1))
    resistance = float(re.search(r"R=([\d.]+)", view).group(1))
    assert capacitance == pytest.approx(100 * 1.5 + 40 * 0.04, abs=0.05)
    assert resistance == pytest.approx(260 * 2.5 / 1.006 + 70, abs=0.05)


@pytest.mark.parametrize("line, message", [
    ("XQ1 A B VSS npn13G2 le=1u", "no device"),
    ("XMN1 A B VSS sg13_hv_nmos w=1u l=1u", "no device"),
    ("XMN1 A B VSS VSS sg13_hv_nmos w=1u", "has no l"),
    ("XMN1 A B VSS VSS sg13_hv_nmos w=one l=1u", "is not a parameter"),
    ("XMN1 A B VSS VSS sg13_hv_nmos w=1e-6 l=1u", "not a plain number of um"),
    ("XCM1 A B cap_cmim w=10u l=10n", "not a plain number of um"),
    ("MMN1 A B VSS VSS sg13_hv_nmos w=1u l=1u", "not a subcircuit instance"),
    ("XRZ1 A B VSS rppd w=1u l=2.5u b=1", "bent"),
    ("XCM1 A B= cap_cmim w=10u l=10u", "not a net name"),
])
def test_a_garbled_spice_line_is_refused(line, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.from_spice(f".subckt cell A B VSS\n{line}\n.ends cell\n", "case")


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt cell A\n", "XMN1 A B VSS VSS sg13_hv_nmos w=1u l=1u\n", ".ends cell\n"])
def test_a_spice_view_without_a_whole_subcircuit_is_refused(text):
    with pytest.raises(cdl.CdlError):
        cdl.from_spice(text, "case")


@pytest.mark.parametrize("line", [
    "XMN1_1 A B VSS VSS sg13_hv_nmos W=3.5u L=1u M=1",
    "MMN1_1 A B VSS VSS sg13_hv_nmos W=3.5u L=1u M=2",
    "MMN1_1 A B VSS sg13_hv_nmos W=3.5u L=1u M=1",
    "CCM1 A B cap_cmim W=10u L=10u M=1",
    "RRZ1 A B rppd W=1u L=2.5u B=0 M=1 R=716.12",
    "this line is garbled",
])
def test_an_unparsed_cdl_line_is_refused_with_its_number(line):
    text = f".SUBCKT cell A B VSS\nMMN1_2 A B VSS VSS sg13_hv_nmos W=3.5u L=1u M=1\n{line}\n.ENDS cell\n"
    with pytest.raises(cdl.CdlError, match=r"case:3: unparsed line"):
        cdl.check(text, "case")


def test_a_cdl_view_without_devices_is_refused():
    with pytest.raises(cdl.CdlError, match="holds no device"):
        cdl.check(".SUBCKT cell A\n.ENDS cell\n", "case")


def test_committed_cdl_views_are_the_built_ones():
    for view in sorted((ROOT / "views" / "cdl").glob("*.cdl")):
        assert view.read_text() == built(view.stem, "cdl").read_text(), view.name


# the kit's deck on the built cells, every run at once

WIDENED = [(cell, pattern, factor) for cell, pattern in (
    ("row_output_n", r"^M"),
    ("miller_caps", r"^C"),
    ("nulling_resistors", r"^R"),
) for factor in (1.01, 0.99)]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kitlvs")
    cases = {cell: (cell, built(cell, "cdl")) for cell in KINDS}
    for cell, pattern, factor in WIDENED:
        view, line = changed(built(cell, "cdl"), pattern, factor, folder / f"{cell}_{factor}.cdl")
        cases[(cell, factor)] = (cell, view)
    with ThreadPoolExecutor(8) as pool:
        futures = {key: pool.submit(deck, cell, view, folder / re.sub(r"\W", "_", str(key))) for key, (cell, view) in cases.items()}
        return {key: future.result() for key, future in futures.items()}


def test_the_deck_matches_one_cell_of_each_kind(runs):
    for cell in KINDS:
        assert runs[cell]["match"], f"{cell}: {runs[cell]['first_error']}"
        assert runs[cell]["first_error"] is None


@pytest.mark.parametrize("cell, pattern, factor", WIDENED)
def test_one_device_width_off_by_one_percent_fails(runs, cell, pattern, factor):
    report = runs[(cell, factor)]
    assert not report["match"]
    assert report["first_error"].startswith(f"{cell}: ")


def run_module(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "protrace.kitlvs", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True,
    )


def cli(cell, tmp_path, view=None, gds=None, extra=()):
    report = tmp_path / "report.json"
    finished = run_module(
        "--cell", cell, "--gds", gds or built(cell, "gds"), "--cdl", view or built(cell, "cdl"),
        "--run-dir", tmp_path / "run", "--report", report, *extra,
    )
    return finished, report


def test_the_build_step_passes_and_reports_a_match(tmp_path):
    finished, report = cli("row_output_n", tmp_path)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert "kit LVS: pass, row_output_n" in finished.stdout
    assert report.is_file()


def test_a_mismatch_fails_the_build_step_with_the_cell_and_first_error(tmp_path):
    view, _ = changed(built("row_output_n", "cdl"), r"^M", 1.01, tmp_path / "view.cdl")
    finished, report = cli("row_output_n", tmp_path, view=view)
    assert finished.returncode == 1
    assert re.search(r"kit LVS FAILED: row_output_n does not match its CDL view: row_output_n: device", finished.stdout)
    assert not report.exists()


@pytest.mark.parametrize("missing", ["cdl", "gds"])
def test_a_missing_view_fails_the_build_step(tmp_path, missing):
    absent = tmp_path / f"absent.{missing}"
    finished, report = cli("row_output_n", tmp_path, **{"view" if missing == "cdl" else "gds": absent})
    assert finished.returncode == 1
    assert f"kit LVS FAILED: row_output_n: no {'CDL view' if missing == 'cdl' else 'layout'}" in finished.stdout
    assert not report.exists()


def test_a_garbled_view_fails_the_build_step(tmp_path):
    view = tmp_path / "view.cdl"
    text = built("row_output_n", "cdl").read_text()
    view.write_text(text.replace(".ENDS", "MMON_9 OUT\n.ENDS"))
    finished, _ = cli("row_output_n", tmp_path, view=view)
    assert finished.returncode == 1
    assert "unparsed line 'MMON_9 OUT'" in finished.stdout


def test_a_view_of_another_cell_fails_the_build_step(tmp_path):
    finished, _ = cli("row_output_n", tmp_path, view=built("row_output_p", "cdl"))
    assert finished.returncode == 1
    assert "holds subcircuit row_output_p" in finished.stdout


def fake_deck(tmp_path, body):
    script = tmp_path / "run_lvs.py"
    script.write_text("import sys\n" + body)
    return script


@pytest.mark.parametrize("body, message", [
    (None, "cannot start: no such file"),
    ("sys.exit('ERROR : klayout is not installed')\n", "exited with 1: ERROR : klayout is not installed"),
    ("pass\n", "the deck wrote no row_output_n.log"),
])
def test_a_deck_that_cannot_start_or_writes_nothing_fails_the_build_step(tmp_path, body, message):
    script = tmp_path / "absent.py" if body is None else fake_deck(tmp_path, body)
    finished, report = cli("row_output_n", tmp_path, extra=("--deck", script))
    assert finished.returncode == 1
    assert message in finished.stdout
    assert not report.exists()


def test_no_kit_fails_the_build_step(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    finished = subprocess.run(
        [sys.executable, "-m", "protrace.kitlvs", "--cell", "row_output_n", "--gds", built("row_output_n", "gds"),
         "--cdl", built("row_output_n", "cdl"), "--run-dir", tmp_path / "run", "--report", tmp_path / "report.json"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    assert finished.returncode == 1
    assert "kit LVS FAILED" in finished.stdout and "not found" in finished.stdout


# the verdict needs the log and the cross-reference to agree

@pytest.fixture(scope="module")
def databases(runs, tmp_path_factory):
    return {name: Path(runs[key]["run_dir"]) / "row_output_n.lvsdb" for name, key in (("good", "row_output_n"), ("bad", ("row_output_n", 1.01)))}


def test_a_match_needs_both_the_log_and_the_cross_reference(databases):
    assert kitlvs.verdict(kitlvs.MATCH, databases["good"]) is None
    assert kitlvs.verdict(kitlvs.MATCH, databases["bad"]).startswith("row_output_n: device")
    assert kitlvs.verdict(f"x : ERROR : port OUT missing\n{kitlvs.MISMATCH}", databases["good"]) == "port OUT missing"
    assert kitlvs.verdict(kitlvs.MISMATCH, databases["bad"]).startswith("row_output_n: device")


@pytest.mark.parametrize("log", ["", "LVS Total Run time 2 seconds", f"{kitlvs.MATCH}\n{kitlvs.MISMATCH}"])
def test_a_log_without_one_verdict_fails(databases, log):
    with pytest.raises(kitlvs.KitLvsError, match="verdict"):
        kitlvs.verdict(log, databases["good"])


def test_an_unreadable_cross_reference_fails(tmp_path):
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n")
    with pytest.raises(kitlvs.KitLvsError):
        kitlvs.verdict(kitlvs.MATCH, garbled)


# planted layout faults, which build their views and then fail make

def patched_copy(tmp_path, patch, cell):
    """a copy of the project with the patch applied and the cell's views drawn"""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    patched = subprocess.run(["patch", "-p1", "-i", patch], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout

    # the views alone build, so that sign-off judges the fault
    drawn = subprocess.run(["make", f"draw-{cell}"], cwd=copy, capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    return copy


def test_the_open_router_segment_fails_the_kit_deck_in_make(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/open_router_segment.patch", "comp")
    checked = subprocess.run(["make", "comp"], cwd=copy, capture_output=True, text=True)
    assert checked.returncode != 0
    assert re.search(r"kit LVS FAILED: comp does not match its CDL view: comp: (net|device|pin) ", checked.stdout), checked.stdout


def test_the_shorted_classab_pair_fails_the_own_checks_and_the_kit_deck_in_make(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/shorted_classab_pair.patch", "amp")

    # the centroid check sees the two output gates as one net before the deck runs
    checked = subprocess.run(["make", "amp"], cwd=copy, capture_output=True, text=True)
    assert checked.returncode != 0
    assert "A@comp and B@comp are one net" in checked.stdout, checked.stdout

    deck = subprocess.run(["make", "build/kitlvs/amp.json"], cwd=copy, capture_output=True, text=True)
    assert deck.returncode != 0
    assert re.search(r"kit LVS FAILED: amp does not match its CDL view: amp: (net|device|pin) ", deck.stdout), deck.stdout
