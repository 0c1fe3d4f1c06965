import argparse
import functools
import json
import math
import os
import re
from pathlib import Path

from protrace.devices import Mos
from protrace.sizing import headroom, tables, topology

N, P = topology.N, topology.P

# sign-off corner: table corner, rppd and cmim sections of the kit
CORNERS = {
    "tt": ("tt", "res_typ", "cap_typ"),
    "slow_hot": ("ss", "res_wcs", "cap_wcs"),
    "fast_cold": ("ff", "res_bcs", "cap_bcs"),
}
COMMON_MODES = (0.6, 1.65, 2.7)
VDD = 3.3
MID = 1.65

# budget at tt, currents in A
IBIAS = 5e-6
UNIT = IBIAS / 2
TAIL_UNITS = 5
HANDOVER = 3
BRANCH_MIN = 10e-6
# the folding nodes carry about 90 fF of wiring each in the laid-out amplifier, so the cascodes
# need this current at 2.7 V to keep the phase margin over mismatch
BRANCH_DESIGN = 18e-6
STACK = 5e-6
IQ_OUT = 65e-6
LOAD_R = 10e3
LOAD_C = 2e-12
MILLER_C = 1.2e-12
# one square cmim unit per branch: the least area for the capacitance, since the ratio of the
# two branches sets no row
MILLER_UNITS = 1
RPPD_W_UM = 1.0
# two units in series per nulling resistor, so the pair can be placed ABBA
RPPD_UNITS = 2
# the nulling resistor at 2.5 times 1/gm of the output device it wraps puts the zero in the left
# half plane near the second pole, instead of at infinity
RZ_FACTOR = 2.5

# drain and source junction per um of width at about 1 V reverse bias (PSP cjd, 10 um device at tt)
JUNCTION_F_UM = 0.3e-15
HEADROOM_TOP_V = 0.38
HEADROOM_MIRROR_V = 0.42

# start-up device: pull-up on the PMOS 1:3 mirror with the fold node at ground, leakage at the normal fold node
STARTUP_KICK = 100e-6
STARTUP_LEAK = 1e-9

# keep-alive current through each 1:3 mirror's input while its switch is off: a hundred times the
# start-up device's leakage limit, so that the mirror's gate has a DC path of its own at every corner;
# the headroom check refuses less; each source takes its gate from a bias mirror's unit
KEEPALIVE = headroom.KEEPALIVE_LEAST_A
KEEPALIVE_SOURCES = {"MKP": ("MB0", "keepalive_n"), "MKN": ("MPB", "keepalive_p")}

# group: kind, L in um, gm/ID and vds in V at tt; the cascode bias diodes are sized for a gate voltage instead
CHOICES = {
    "bias_n": (N, 2.0, 9.0, 0.8),
    "bias_p": (P, 1.0, 9.0, 0.8),
    "switch_mirror_n": (N, 1.0, 8.0, 0.8),
    "switch_mirror_p": (P, 1.0, 8.0, 0.8),
    "MSWN": (N, 1.0, 8.0, 1.65),
    "MSWP": (P, 1.0, 8.0, 1.65),
    "pair_n": (N, 1.0, 15.7, 1.65),
    "pair_p": (P, 1.0, 14.0, 1.65),
    "cascode_p": (P, 0.6, 8.5, 0.3),
    "cascode_n": (N, 1.0, 10.5, 0.8),
    "mirror_sum": (N, 1.5, 7.5, 0.3),
    "floating_p": (P, 0.45, 10.7, 1.65),
    "floating_n": (N, 0.45, 14.0, 1.65),
    "output_p": (P, 0.45, 9.4, 1.65),
    "output_n": (N, 0.45, 9.9, 1.65),
    "bias_pc": (P, 1.6, None, None),
    "bias_nc": (N, 3.0, None, None),
    "startup": (P, 1.0, None, None),
    "keepalive_n": (N, 4.0, None, None),
    "keepalive_p": (P, 1.0, None, None),
}

UNITS = {
    "MB0": 2, "MB1": 2, "MB2": 2, "MB3": 2, "MTN": TAIL_UNITS,
    "MPB": 2, "MTP": TAIL_UNITS, "MP3": 2, "MP4": 2,
    # even counts, so that each mirror can be placed in common centroid
    "MXN1": 2, "MXN3": 2 * HANDOVER, "MXP1": 2, "MXP3": 2 * HANDOVER,
    "MN1": 4, "MN2": 4, "MP1": 4, "MP2": 4,
    "MM1": 2, "MM2": 2, "MC3": 2, "MC4": 2,
    "MFP": 2, "MAP": 2, "MAN": 2,
    "MOP": 8, "MON": 2,
}
FINGER_MAX_UM = 10.0


class SizingError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def _table(kind, corner):
    return tables.load(kind, CORNERS[corner][0])


def at_density(table, l_um, vds_v, density, column):
    """a column at the gate voltage where ID/W equals density, by bisection"""
    gates = [row["vgs_v"] for row in table.curves[table.lengths[0], table.drains[0]]]
    low, high = gates[0], gates[-1]
    if not tables.at_vgs(table, l_um, vds_v, low, "id_per_w_a_um") <= density <= tables.at_vgs(
        table, l_um, vds_v, high, "id_per_w_a_um"
    ):
        raise SizingError(f"{table.device} {table.corner}: ID/W {density:.3g} A/um is outside the table at l {l_um} um")
    for _ in range(60):
        middle = (low + high) / 2
        if tables.at_vgs(table, l_um, vds_v, middle, "id_per_w_a_um") < density:
            low = middle
        else:
            high = middle
    if column == "vgs_v":
        return (low + high) / 2
    return tables.at_vgs(table, l_um, vds_v, (low + high) / 2, column)


def _round(value, step):
    return max(step, round(round(value / step) * step, 6))


def _mos(kind, w_um, l_um):
    fingers = max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))
    while not math.isclose(round(w_um / fingers / 0.005) * 0.005, w_um / fingers, abs_tol=1e-9):
        fingers += 1
    return Mos(kind, round(w_um, 6), l_um, fingers)


def _width(choice, current):
    kind, l_um, gm_id, vds = CHOICES[choice]
    density = tables.lookup(_table(kind, "tt"), l_um, vds, gm_id, "id_per_w_a_um")
    return current / density


def kit_passives(corner, root=None):
    """rppd sheet resistance (ohm) and cmim area capacitance (F/um2) of a corner, from the kit's corner files"""
    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    _, res_section, cap_section = CORNERS[corner]

    def section(path, name):
        text = path.read_text()
        found = re.search(rf"^\.LIB {name}\n(.*?)^\.ENDL", text, re.M | re.S)
        if not found:
            raise SizingError(f"{path}: no section {name}")
        return found.group(1)

    sheet = re.search(r"rsh_rppd\s*=\s*([\d.eE+-]+)", section(root / "cornerRES.lib", res_section))
    area = re.search(r"cap_carea\s*=\s*([\d.eE*+-]+)", section(root / "cornerCAP.lib", cap_section))
    if not sheet or not area:
        raise SizingError(f"{corner}: rsh_rppd or cap_carea missing in the kit's corner files")
    factor, _, value = area.group(1).rpartition("*")
    return float(sheet.group(1)), float(value) * (float(factor) if factor else 1.0)


def rppd_ohm(l_um, w_um, sheet):
    # head resistance of the kit's model, rzspec over w at each end
    return sheet * l_um / (w_um + 0.006) + 2 * 35e-6 / (w_um * 1e-6)


def cmim_farad(w_um, l_um, area):
    return area * w_um * l_um + 40e-18 * 2 * (w_um + l_um)


def size():
    """widths and unit counts from the budget at tt"""
    widths = {}
    tail = TAIL_UNITS * UNIT
    device_mid = tail / 2
    device_after = tail * (1 + HANDOVER) / 2
    top = device_after + BRANCH_DESIGN
    branch_mid = top - device_mid
    units = dict(UNITS)
    units["MT1"] = units["MT2"] = math.ceil(top / UNIT - 1e-9)

    # mirror families share one unit
    for names, choice, current in (
        (("MB0", "MB1", "MB2", "MB3", "MTN"), "bias_n", UNIT),
        (("MPB", "MTP", "MP3", "MP4", "MT1", "MT2"), "bias_p", UNIT),
        (("MXN1", "MXN3"), "switch_mirror_n", tail / UNITS["MXN1"]),
        (("MXP1", "MXP3"), "switch_mirror_p", tail / UNITS["MXP1"]),
    ):
        for name in names:
            widths[name] = (_round(_width(choice, current), 0.5), choice)

    singles = {
        "MSWN": ("MSWN", tail), "MSWP": ("MSWP", tail),
        "MN1": ("pair_n", device_mid), "MN2": ("pair_n", device_mid),
        "MP1": ("pair_p", device_mid), "MP2": ("pair_p", device_mid),
        "MC1": ("cascode_p", branch_mid), "MC2": ("cascode_p", branch_mid),
        "MC3": ("cascode_n", branch_mid), "MC4": ("cascode_n", branch_mid),
        "MM1": ("mirror_sum", branch_mid + device_mid), "MM2": ("mirror_sum", branch_mid + device_mid),
        "MFP": ("floating_p", branch_mid / 2), "MAP": ("floating_p", branch_mid / 2),
        "MAN": ("floating_n", branch_mid / 2),
        "MOP": ("output_p", IQ_OUT), "MON": ("output_n", IQ_OUT),
    }
    for name, (choice, current) in singles.items():
        count = units.get(name, 1)
        widths[name] = (_round(_width(choice, current) / count, 0.5), choice)

    # translinear stacks at the current density of the output device and the floating pair
    for name, source, current in (("MSP1", "MOP", IQ_OUT), ("MSP2", "MAP", branch_mid / 2),
                                  ("MSN1", "MON", IQ_OUT), ("MSN2", "MAN", branch_mid / 2)):
        width, choice = widths[source]
        widths[name] = (_round(width * units.get(source, 1) * STACK / current, 0.5), choice)

    # cascode bias diodes: top sources keep their headroom, the summing mirror its own
    pmos, nmos = _table(P, "tt"), _table(N, "tt")
    l_pc = CHOICES["bias_pc"][1]
    mc = widths["MC1"][0] * units.get("MC1", 1)
    vsg_cascode = at_density(pmos, CHOICES["cascode_p"][1], 0.8, branch_mid / mc, "vgs_v")
    density = tables.at_vgs(pmos, l_pc, 1.0, vsg_cascode + HEADROOM_TOP_V, "id_per_w_a_um")
    widths["MPC"] = (_round(2 * UNIT / density, 0.05), "bias_pc")
    l_nc = CHOICES["bias_nc"][1]
    mc = widths["MC3"][0] * units.get("MC3", 1)
    vgs_cascode = at_density(nmos, CHOICES["cascode_n"][1], 0.8, branch_mid / mc, "vgs_v")
    density = tables.at_vgs(nmos, l_nc, 1.0, vgs_cascode + HEADROOM_MIRROR_V, "id_per_w_a_um")
    widths["MNC"] = (_round(2 * UNIT / density, 0.05), "bias_nc")

    # start-up device, on with its gate at ground and off with the gate at the normal fold node
    l_su = CHOICES["startup"][1]
    density = tables.at_vgs(pmos, l_su, 1.65, VDD - 0.3, "id_per_w_a_um")
    widths["MSU"] = (_round(STARTUP_KICK / density, 0.5), "startup")

    # keep-alive sources, long devices at the gate voltage of their bias mirror's unit
    for name, (source, choice) in KEEPALIVE_SOURCES.items():
        unit_w, unit_choice = widths[source]
        density = _keepalive_density("tt", CHOICES[choice][:2], CHOICES[unit_choice][1], unit_w)
        widths[name] = (_round(KEEPALIVE / density, 0.05), choice)

    transistors = {}
    for name, (width, choice) in widths.items():
        kind, l_um = CHOICES[choice][:2]
        transistors[name] = (_mos(kind, max(width, 0.3), l_um), units.get(name, 1))

    # miller branches: half the capacitance each, resistor at RZ_FACTOR / gm of the output device it wraps
    sheet_tt, area_tt = kit_passives("tt")
    side = _round(math.sqrt(MILLER_C / 2 / MILLER_UNITS / area_tt), 0.5)
    worst = 0.0
    for corner in CORNERS:
        sheet, _ = kit_passives(corner)
        for name in ("MOP", "MON"):
            gm = IQ_OUT * _gm_id(corner, transistors[name], IQ_OUT)
            worst = max(worst, RZ_FACTOR * sheet_tt / sheet / gm)
    length = _round((worst / RPPD_UNITS - 2 * 35e-6 / (RPPD_W_UM * 1e-6)) * (RPPD_W_UM + 0.006) / sheet_tt, 0.5)

    notes = {
        "tail_a": tail, "top_a": top, "branch_mid_a": branch_mid, "rz_target_ohm": worst,
        "choices": {name: choice for name, (_, choice) in widths.items()},
    }
    return topology.build(
        transistors, (side, side, MILLER_UNITS), (RPPD_W_UM, length, RPPD_UNITS), notes=notes
    )


def _op(corner, sized, current, vds, column):
    unit, units = sized
    return at_density(_table(unit.kind, corner), unit.l, vds, current / (unit.w * units), column)


def _gm_id(corner, sized, current, vds=1.65):
    return _op(corner, sized, current, vds, "gm_id_per_v")


def _device(params, name):
    item = params.device(name)
    return item.unit, item.units


def mirror_gain(corner, sized, current, vds_in, vds_out):
    """output over input of a mirror from the unit's output conductance"""
    gm_id = _op(corner, sized, current, vds_in, "gm_id_per_v")
    gm_gds = _op(corner, sized, current, vds_in, "gm_gds")
    return 1 + (vds_out - vds_in) * gm_id / gm_gds


def _keepalive_density(corner, device, unit_l, unit_w):
    """ID/W of a keep-alive device (kind, L) at the gate voltage of a bias unit of UNIT current"""
    kind, l_k = device
    vgs = at_density(_table(kind, corner), unit_l, 0.8, UNIT / unit_w, "vgs_v")
    return tables.at_vgs(_table(kind, corner), l_k, 0.8, vgs, "id_per_w_a_um")


def keepalive_current(params, name, corner):
    """a keep-alive source's current from the tables, at the gate voltage of its bias mirror's unit;
    the tables hold 10 um devices, and the narrowest keep-alive devices carry 1.3 to 2 times this"""
    unit, _ = _device(params, KEEPALIVE_SOURCES[name][0])
    device, count = _device(params, name)
    return _keepalive_density(corner, (device.kind, device.l), unit.l, unit.w) * device.w * count


def rule_r1(params, corner):
    """branch current left by each top source after the 1:3 hand-over at 2.7 V"""
    unit = UNIT
    mpb, mtp, mt = (_device(params, name) for name in ("MPB", "MTP", "MT1"))
    mxn1 = _device(params, "MXN1")
    vsg_pb = _op(corner, mpb, 2 * unit, 0.8, "vgs_v")
    # the PMOS 1:3 mirror's keep-alive current reaches the PMOS tail three times over, and the whole
    # PMOS tail and the NMOS mirror's own keep-alive go through the NMOS 1:3 mirror
    tail_p = TAIL_UNITS * unit * mirror_gain(corner, mpb, 2 * unit, vsg_pb, VDD - 2.7)
    tail_p += HANDOVER * keepalive_current(params, "MKP", corner)
    switched = tail_p + keepalive_current(params, "MKN", corner)
    vgs_xn = _op(corner, mxn1, switched, 0.8, "vgs_v")
    pair = _device(params, "MN1")
    guess = switched * (1 + HANDOVER) / 2
    stn = 2.7 - _op(corner, pair, guess, 1.0, "vgs_v")
    added = HANDOVER * switched * mirror_gain(corner, mxn1, switched, vgs_xn, stn)
    tail_n = TAIL_UNITS * unit + added
    device = tail_n / 2
    top = mt[1] * unit * mirror_gain(corner, mpb, 2 * unit, vsg_pb, HEADROOM_TOP_V)
    return {"top_a": top, "device_after_a": device, "branch_a": top - device}


def check_startup(params):
    """the start-up device overrides the PMOS 1:3 mirror when the fold node is low and leaks little otherwise"""
    unit, units = _device(params, "MSU")
    figures = {}
    for corner in CORNERS:
        table = _table(unit.kind, corner)
        width = unit.w * units
        kick = tables.at_vgs(table, unit.l, 1.65, VDD - 0.3, "id_per_w_a_um") * width
        leak = tables.at_vgs(table, unit.l, 1.65, HEADROOM_TOP_V, "id_per_w_a_um") * width
        figures[corner] = {"kick_a": kick, "leak_a": leak}
        if kick < STARTUP_KICK / 2 or leak > STARTUP_LEAK:
            raise SizingError(
                f"{params.name} at {corner}: start-up device gives {kick * 1e6:.1f} uA with its gate low "
                f"and leaks {leak * 1e9:.2f} nA at a fold node {HEADROOM_TOP_V} V below the supply"
            )
    return figures


def check_r1(params):
    figures = {}
    for corner in CORNERS:
        figures[corner] = rule_r1(params, corner)
        if figures[corner]["branch_a"] <= BRANCH_MIN:
            raise SizingError(
                f"{params.name} at {corner}: top source {figures[corner]['top_a'] * 1e6:.1f} uA leaves "
                f"{figures[corner]['branch_a'] * 1e6:.1f} uA after the hand-over, not above {BRANCH_MIN * 1e6:.0f} uA"
            )
    return figures


def estimate(params, corner, vcm, miller_scale=1.0):
    """gbw and phase margin of the loaded follower from the poles, the zero and the mirror doublet"""
    sheet, area = kit_passives(corner)
    capacitor = params.device("CM1")
    branch_c = cmim_farad(capacitor.w, capacitor.l, area) * capacitor.units * miller_scale
    total_c = 2 * branch_c
    resistor = params.device("RZ1")
    rz = rppd_ohm(resistor.l, resistor.w, sheet) * resistor.units

    # input pairs
    tail = TAIL_UNITS * UNIT
    tails = {0.6: (0.0, tail * (1 + HANDOVER)), MID: (tail, tail), 2.7: (tail * (1 + HANDOVER), 0.0)}[vcm]
    gm_n = tails[0] / 2 * _gm_id(corner, _device(params, "MN1"), tails[0] / 2) if tails[0] else 0.0
    gm_p = tails[1] / 2 * _gm_id(corner, _device(params, "MP1"), tails[1] / 2) if tails[1] else 0.0
    gm_in = gm_n + gm_p
    gbw = gm_in / (2 * math.pi * total_c)

    # class-AB output: square-root law of the translinear loop, load current to mid-supply
    load = (vcm - MID) / LOAD_R
    root = 2 * math.sqrt(IQ_OUT)
    current_p = max(((root + load / root) / 2) ** 2, 1e-7)
    current_n = max(((root - load / root) / 2) ** 2, 1e-7)
    gm_op = current_p * _gm_id(corner, _device(params, "MOP"), current_p)
    gm_on = current_n * _gm_id(corner, _device(params, "MON"), current_n)
    gate_c = 0.0
    for name, current in (("MOP", current_p), ("MON", current_n)):
        unit, units = _device(params, name)
        gate_c += _op(corner, (unit, units), current, 1.65, "cgg_per_w_f_um") * unit.w * units
    p2 = (gm_op + gm_on) * total_c / (2 * math.pi * (gate_c * LOAD_C + total_c * (gate_c + LOAD_C)))

    # nulling zero of each branch, left half plane where the resistor exceeds 1/gm
    zero_deg = 0.0
    for gm in (gm_op, gm_on):
        frequency = 1 / (2 * math.pi * branch_c * abs(1 / gm - rz))
        sign = 1 if rz > 1 / gm else -1
        zero_deg += sign * math.degrees(math.atan(gbw / frequency)) / 2

    # folding nodes, weighted by the share of each pair
    top_source = _device(params, "MT1")
    top = top_source[1] * UNIT
    branch = top - tails[0] / 2
    cascode_p, cascode_n = _device(params, "MC1"), _device(params, "MC3")
    width = lambda sized: sized[0].w * sized[1]
    pair_n, pair_p = _device(params, "MN1"), _device(params, "MP1")
    fold_top_c = (
        _op(corner, cascode_p, branch, 0.8, "cgg_per_w_f_um") * width(cascode_p)
        + JUNCTION_F_UM * (width(top_source) + width(pair_n) + width(cascode_p))
    )
    fold_top = branch * _gm_id(corner, cascode_p, branch, 0.8) / (2 * math.pi * fold_top_c)
    mirror = _device(params, "MM1")
    mirror_current = branch + tails[1] / 2
    fold_bottom_c = (
        _op(corner, cascode_n, branch, 0.8, "cgg_per_w_f_um") * width(cascode_n)
        + JUNCTION_F_UM * (width(mirror) + width(pair_p) + width(cascode_n))
    )
    fold_bottom = branch * _gm_id(corner, cascode_n, branch, 0.8) / (2 * math.pi * fold_bottom_c)
    fold_deg = (
        gm_n * math.degrees(math.atan(gbw / fold_top)) + gm_p * math.degrees(math.atan(gbw / fold_bottom))
    ) / gm_in

    # summing mirror: pole at its gate, zero at twice the pole
    mirror_c = 2 * _op(corner, mirror, mirror_current, 0.3, "cgg_per_w_f_um") * width(mirror)
    mirror_pole = mirror_current * _gm_id(corner, mirror, mirror_current, 0.3) / (2 * math.pi * mirror_c)
    doublet_deg = math.degrees(math.atan(gbw / mirror_pole) - math.atan(gbw / (2 * mirror_pole)))

    second_deg = math.degrees(math.atan(gbw / p2))
    margin = 90 - second_deg - fold_deg - doublet_deg + zero_deg
    return {
        "gm_in_s": gm_in, "gbw_hz": gbw, "p2_hz": p2, "fold_top_hz": fold_top, "fold_bottom_hz": fold_bottom,
        "mirror_pole_hz": mirror_pole, "rz_ohm": rz, "miller_c_f": total_c, "pm_deg": margin,
    }


def report(params):
    corners = {}
    for corner in CORNERS:
        corners[corner] = {
            "r1": rule_r1(params, corner),
            "startup": check_startup(params)[corner],
            "estimates": {
                str(vcm): {
                    "nominal": estimate(params, corner, vcm),
                    "halved_miller": estimate(params, corner, vcm, 0.5),
                }
                for vcm in COMMON_MODES
            },
        }
    devices = {}
    for item in params.transistors:
        devices[item.name] = {
            "kind": item.unit.kind, "w_um": item.unit.w, "l_um": item.unit.l, "ng": item.unit.ng, "units": item.units,
        }
    return {"notes": params.notes, "devices": devices, "choices": CHOICES, "corners": corners}


def module_text(params):
    lines = [
        "# generated by protrace.sizing.amp from the gm/ID tables in protrace/sizing/tables; do not edit",
        "from protrace.devices import Mos",
        "from protrace.sizing import topology",
        "",
        'N, P = "sg13_hv_nmos", "sg13_hv_pmos"',
        "",
        "TRANSISTORS = {",
    ]
    for item in params.transistors:
        kind = "N" if item.unit.kind == N else "P"
        lines.append(
            f'    "{item.name}": (Mos({kind}, w={item.unit.w:g}, l={item.unit.l:g}, ng={item.unit.ng}), {item.units}),'
        )
    capacitor, resistor = params.device("CM1"), params.device("RZ1")
    lines += [
        "}",
        "",
        "# w, l and units of each branch",
        f"MILLER_CAPACITOR = ({capacitor.w:g}, {capacitor.l:g}, {capacitor.units})",
        f"NULLING_RESISTOR = ({resistor.w:g}, {resistor.l:g}, {resistor.units})",
        "",
        "PARAMS = topology.build(TRANSISTORS, MILLER_CAPACITOR, NULLING_RESISTOR)",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="size the amplifier from the gm/ID tables")
    parser.add_argument("--params", required=True, help="parameter module to write")
    parser.add_argument("--report", required=True, help="sizing report (JSON) to write")
    arguments = parser.parse_args()
    params = size()
    check_r1(params)
    check_startup(params)
    figures = report(params)
    figures["headroom"] = headroom.check(params, Path(arguments.report).parent / "headroom")
    Path(arguments.params).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.params).write_text(module_text(params))
    Path(arguments.report).write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
