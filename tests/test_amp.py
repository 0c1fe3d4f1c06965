import concurrent.futures
import dataclasses
import json
import re
from pathlib import Path

import pytest

from cells.amp import PARAMS
from protrace.amplifier import Primitive, spice
from protrace.devices import Mos
from protrace.sizing import amp, sweep

ROOT = Path(__file__).resolve().parents[1]


def replace_primitives(params, primitives):
    return dataclasses.replace(params, primitives=tuple(primitives))


def test_every_device_belongs_to_one_primitive():
    PARAMS.check_primitives()
    owners = PARAMS.owners()
    assert len(owners) == len(PARAMS.transistors) + len(PARAMS.capacitors) + len(PARAMS.resistors)
    assert all(len(names) == 1 for names in owners.values())


def test_a_device_left_out_of_every_primitive_fails():
    primitives = [item for item in PARAMS.primitives if item.name != "row_output_n"]
    with pytest.raises(ValueError, match="MON is in 0 primitives"):
        replace_primitives(PARAMS, primitives).check_primitives()


def test_a_device_in_two_primitives_fails():
    primitives = [*PARAMS.primitives, Primitive("row_extra", "row", ("MOP",))]
    with pytest.raises(ValueError, match="MOP is in 2 primitives"):
        replace_primitives(PARAMS, primitives).check_primitives()


def test_a_member_that_is_not_a_device_fails():
    primitives = [*PARAMS.primitives, Primitive("row_extra", "row", ("MX9",))]
    with pytest.raises(ValueError, match="MX9 in row_extra is not a device"):
        replace_primitives(PARAMS, primitives).check_primitives()


def test_subcircuit_has_one_instance_per_unit_and_no_multiplier():
    text = spice(PARAMS)
    lines = text.splitlines()
    assert lines[0] == ".subckt amp VDD VSS INP INN OUT IBIAS"
    assert lines[-1] == ".ends amp"
    assert not re.search(r"\bm\s*=", text)
    for item in (*PARAMS.transistors, *PARAMS.capacitors, *PARAMS.resistors):
        instances = [line for line in lines if re.match(rf"X{item.name}(_\d+)? ", line)]
        assert len(instances) == item.units, item.name


def test_netlist_refuses_an_unmapped_device():
    primitives = [item for item in PARAMS.primitives if item.name != "miller_caps"]
    with pytest.raises(ValueError, match="CM1 is in 0 primitives"):
        spice(replace_primitives(PARAMS, primitives))


def with_units(params, name, units):
    transistors = tuple(
        dataclasses.replace(item, units=units) if item.name == name else item for item in params.transistors
    )
    return dataclasses.replace(params, transistors=transistors)


def test_summing_sources_keep_their_branch_after_the_hand_over():
    figures = amp.check_r1(PARAMS)
    assert set(figures) == {"tt", "slow_hot", "fast_cold"}
    for figure in figures.values():
        assert figure["branch_a"] > amp.BRANCH_MIN


def test_a_top_source_just_short_of_the_rule_fails():
    # 14 units of 2.5 uA leave under 10 uA next to 26 to 27 uA of input device
    with pytest.raises(amp.SizingError, match="after the hand-over"):
        amp.check_r1(with_units(PARAMS, "MT1", 14))
    amp.check_r1(with_units(PARAMS, "MT1", 16))


def test_sizing_reproduces_the_committed_parameters():
    assert amp.module_text(amp.size()) == (ROOT / "cells/amp.py").read_text()


def test_halved_miller_capacitance_falls_clearly_below_the_limit_at_fast_cold():
    nominal = amp.estimate(PARAMS, "fast_cold", 2.7)
    halved = amp.estimate(PARAMS, "fast_cold", 2.7, 0.5)
    assert nominal["pm_deg"] > 55
    assert halved["pm_deg"] < 50
    assert halved["gbw_hz"] == pytest.approx(2 * nominal["gbw_hz"])


def test_kit_passives_of_each_corner():
    assert amp.kit_passives("tt") == pytest.approx((260.0, 1.5e-15))
    assert amp.kit_passives("fast_cold") == pytest.approx((234.0, 1.35e-15))
    assert amp.kit_passives("slow_hot") == pytest.approx((286.0, 1.65e-15))


def test_kit_passives_refuse_a_missing_or_garbled_kit(tmp_path):
    with pytest.raises(FileNotFoundError):
        amp.kit_passives("tt", root=tmp_path)
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "cornerRES.lib").write_text(".LIB res_typ\n  .param rsh_rhigh = 1360\n.ENDL res_typ\n")
    (models / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n")
    with pytest.raises(amp.SizingError, match="missing"):
        amp.kit_passives("tt", root=tmp_path)


def test_density_outside_the_table_fails():
    table = amp._table("sg13_hv_nmos", "tt")
    with pytest.raises(amp.SizingError, match="outside the table"):
        amp.at_density(table, 1.0, 0.8, 1.0, "gm_id_per_v")


PASSIVES = """rppd and cmim at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
vr a 0 1
xr a 0 0 rppd w=1u l=5u b=0
vc c 0 dc 0 ac 1
xc c 0 cap_cmim w=10u l=10u
.control
set num_threads=1
op
let resistance = -1 / i(vr)
print resistance
ac lin 1 1meg 1meg
let capacitance = imag(-i(vc)) / (2 * pi * 1e6)
print capacitance
.endc
.end
"""


def test_passive_formulas_match_a_simulation(tmp_path):
    output = sweep.simulate(PASSIVES, tmp_path / "passives")
    values = dict(re.findall(r"^(resistance|capacitance) = (\S+)", output, re.M))
    assert amp.rppd_ohm(5, 1, 260.0) == pytest.approx(float(values["resistance"]), rel=0.02)
    assert amp.cmim_farad(10, 10, 1.5e-15) == pytest.approx(float(values["capacitance"]), rel=0.02)


TEMPERATURES = {"tt": 27, "slow_hot": 85, "fast_cold": -40}


def bench_figures(deck, folder, *names):
    output = sweep.simulate(deck, folder)
    # ngspice writes its errors to standard error, which the log holds beside the output
    log = (Path(folder) / "ngspice.log").read_text()
    assert "Error" not in log and "aborted" not in log, log[-2000:]
    figures = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)", output, re.M)
        assert len(values) == 1
        figures[name] = float(values[0])
    return figures


def bench_figure(deck, folder, name):
    return bench_figures(deck, folder, name)[name]


def bench_deck(name, corner, vcm=None, params=PARAMS, cell=None):
    """a bench as sign-off runs it: the corner's models, the sized subcircuit, the deck"""
    process, resistor, capacitor = amp.CORNERS[corner]
    models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    header = [
        f"* {corner}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {resistor}",
        f".lib {models}/cornerCAP.lib {capacitor}",
        f".temp {TEMPERATURES[corner]}",
        ".param vdd=3.3",
    ]
    bench = (ROOT / f"benches/{name}.sp").read_text().splitlines(keepends=True)
    body = "".join(bench[1:])
    if vcm is not None:
        body = body.replace(".param vcm=1.65\n", f".param vcm={vcm}\n")
    return bench[0] + "\n".join(header) + "\n" + (cell or spice(params)) + body


def test_bench_deck_sets_the_common_mode():
    assert ".param vcm=2.7\n" in bench_deck("loop", "fast_cold", 2.7)
    assert ".param vcm=1.65\n" not in bench_deck("loop", "fast_cold", 2.7)


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_cascode_branches_keep_current_over_the_input_range(corner, tmp_path):
    # sign-off runs no bench that no row uses, so this stands in for the goal on cmsweep
    least = bench_figure(bench_deck("cmsweep", corner), tmp_path / "cmsweep", "min_branch_ua")
    assert least > amp.BRANCH_MIN * 1e6


def test_top_sources_just_short_starve_a_cascode_branch(tmp_path):
    params = with_units(with_units(PARAMS, "MT1", 14), "MT2", 14)
    least = bench_figure(bench_deck("cmsweep", "tt", params=params), tmp_path / "cmsweep", "min_branch_ua")
    assert least < amp.BRANCH_MIN * 1e6


# listed miss: this case starved the left branch below 10 uA with 40 uA top sources; with 45 uA
# the follower's loop shares the short MT1 between both top branches, 11.56 uA each
@pytest.mark.xfail(strict=True, reason="listed miss: a short MT1 no longer starves one branch alone")
def test_a_short_left_top_source_starves_its_branch(tmp_path):
    params = with_units(PARAMS, "MT1", 12)
    least = bench_figure(bench_deck("cmsweep", "tt", params=params), tmp_path / "cmsweep", "min_branch_ua")
    assert least < amp.BRANCH_MIN * 1e6


# the left branch is made the least by probing the two cascodes the other way round
@pytest.mark.parametrize("swap", [False, True])
def test_either_starved_side_is_the_least(swap, tmp_path):
    deck = bench_deck("cmsweep", "tt", params=with_units(PARAMS, "MT2", 12))
    if swap:
        deck = deck.replace("xmc1.", "xmc0.").replace("xmc2.", "xmc1.").replace("xmc0.", "xmc2.")
    starved, other = ("top_left_ua", "top_right_ua") if swap else ("top_right_ua", "top_left_ua")
    figures = bench_figures(deck, tmp_path / "cmsweep", "min_branch_ua", starved, other)
    # the starved branch's bottom cascode carries its top cascode's current less a fraction of a
    # nanoampere of junction leakage, so the least may be either end of that one branch
    assert figures["min_branch_ua"] == pytest.approx(figures[starved], abs=1e-3)
    assert figures[starved] < amp.BRANCH_MIN * 1e6 < figures[other]


def ideal_follower(error):
    """a stand-in for amp whose output misses its input by error, an expression in volts"""
    return (
        ".subckt amp VDD VSS INP INN OUT IBIAS\n"
        "rbias IBIAS VSS 100k\n"
        f"bout OUT VSS v = v(INP) + {error}\n"
        ".ends amp\n"
    )


@pytest.mark.parametrize("error", ["(time < 40e-6 ? 0.05 : 0)", "(time > 80e-6 ? 0.05 : 0)"])
def test_step_bench_takes_the_worst_window_early_or_late(error, tmp_path):
    deck = bench_deck("step", "tt", cell=ideal_follower(error))
    assert bench_figure(deck, tmp_path / "step", "step_error_mv") == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("error", ["(ramp < 5e-6 ? 0.05 : 0)", "(ramp > 50e-6 ? 0.05 : 0)"])
def test_startup_bench_takes_the_worst_ramp_first_or_last(error, tmp_path):
    deck = bench_deck("startup", "tt", cell=ideal_follower(error))
    assert bench_figure(deck, tmp_path / "startup", "startup_error_mv") == pytest.approx(50, abs=0.5)


def test_phase_margin_estimate_against_the_loop_bench(tmp_path):
    output = sweep.simulate(bench_deck("loop", "fast_cold", 2.7), tmp_path / "loop")
    figures = dict(re.findall(r"^(gbw_mhz|pm_deg) = (\S+)", output, re.M))
    estimate = amp.estimate(PARAMS, "fast_cold", 2.7)
    assert estimate["gbw_hz"] / 1e6 == pytest.approx(float(figures["gbw_mhz"]), rel=0.25)
    assert estimate["pm_deg"] == pytest.approx(float(figures["pm_deg"]), abs=8)


def test_sizing_tables_refuse_a_garbled_values_file(tmp_path):
    from protrace.sizing import doc

    path = tmp_path / "values.csv"
    path.write_text("row;where;value\n")
    with pytest.raises(ValueError, match="not a sign-off values table"):
        doc.measured(path)
    path.write_text("row,where,value,unit,netlist\ngbw,tt,20,MHz,extracted\n")
    with pytest.raises(ValueError, match="no schematic figures"):
        doc.measured(path)
    path.write_text("row,where,value,unit,netlist\ngbw,tt vcm=0.6,twenty,MHz,schematic\n")
    with pytest.raises(ValueError):
        doc.measured(path)


CORNERS = ("tt", "slow_hot", "fast_cold")


def at_every_corner(bench, name, folder):
    # one ngspice process per corner, run side by side
    with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
        figures = pool.map(lambda corner: bench_figure(bench_deck(bench, corner), folder / corner, name), CORNERS)
        return dict(zip(CORNERS, figures))


def test_follower_starts_up_at_every_corner(tmp_path):
    errors = at_every_corner("startup", "startup_error_mv", tmp_path)
    assert all(error < 10 for error in errors.values()), errors


def test_follower_leaves_the_starved_state_at_every_corner(tmp_path):
    errors = at_every_corner("latch", "latch_error_mv", tmp_path)
    assert all(error < 10 for error in errors.values()), errors


def test_follower_without_the_startup_device_stays_starved(tmp_path):
    deck = bench_deck("latch", "tt")
    assert deck.count("\nXMSU ") == 1
    deck = re.sub(r"\nXMSU [^\n]*", "", deck)
    assert bench_figure(deck, tmp_path / "latch", "latch_error_mv") > 100


def test_follower_settles_after_rail_to_rail_steps(tmp_path):
    errors = at_every_corner("step", "step_error_mv", tmp_path)
    assert all(error < 10 for error in errors.values()), errors


def test_startup_device_kicks_and_barely_leaks():
    figures = amp.check_startup(PARAMS)
    for figure in figures.values():
        assert figure["kick_a"] > amp.STARTUP_KICK / 2
        assert figure["leak_a"] < amp.STARTUP_LEAK


def test_a_startup_device_too_wide_leaks_past_the_limit():
    wide = tuple(
        dataclasses.replace(item, unit=Mos(item.unit.kind, 40.0, item.unit.l, 4)) if item.name == "MSU" else item
        for item in PARAMS.transistors
    )
    with pytest.raises(amp.SizingError, match="leaks"):
        amp.check_startup(dataclasses.replace(PARAMS, transistors=wide))


def test_a_startup_device_too_narrow_gives_too_little_kick():
    narrow = tuple(
        dataclasses.replace(item, unit=Mos(item.unit.kind, 0.3, 4.0, 1)) if item.name == "MSU" else item
        for item in PARAMS.transistors
    )
    with pytest.raises(amp.SizingError, match="start-up device gives"):
        amp.check_startup(dataclasses.replace(PARAMS, transistors=narrow))


def test_sizing_tables_name_the_least_headroom_and_the_measured_margin():
    from protrace.sizing import doc

    report = json.loads((ROOT / "build/sizing/amp.json").read_text())
    figures = {("phase_margin", f"{corner} vcm={vcm}"): 60.0 + index for index, (corner, vcm) in
               enumerate((corner, vcm) for corner in amp.CORNERS for vcm in ("0.6", "1.65", "2.7"))}
    text = doc.render(report, figures, "a run", "the fault")
    headroom = text[text.index("Headroom"):text.index("Phase margin")]
    least = min(report["headroom"]["fast_cold"]["0.6"], key=lambda unit: unit["headroom_v"])
    assert f"{least['device']} {least['headroom_v'] * 1e3:.0f}" in headroom
    assert "     - 68.0\n" in text
