import re
from pathlib import Path

from protrace.amplifier import spice
from protrace.sizing import runs
from protrace.sizing.topology import N

MINIMUM_V = 0.05
COMMON_MODES = (0.6, 1.65, 2.7)
WORKERS = 3

# a unit below this current is cut off at that point (the pair away from its rail, an idle switch mirror)
OFF_A = 0.1e-6

# every device that is not diode-connected, except the current switches and the start-up device,
# which are switches, and the floating class-AB pair, whose two devices share one branch current so
# that one of them leaves saturation whenever the load pushes the branch to one side; the floating
# current source, its PMOS half alone, carries the whole mirror branch and is judged
SATURATED = (
    "MB1", "MB2", "MB3", "MTN", "MTP", "MP3", "MP4", "MXN3", "MXP3", "MKP", "MKN",
    "MN1", "MN2", "MP1", "MP2", "MT1", "MT2", "MC1", "MC2", "MFP", "MC3", "MC4", "MM1", "MM2",
    "MOP", "MON",
)
QUANTITIES = ("ids", "vds", "vdss")

# the keep-alive sources must carry at least this much at every point, or the gate of their 1:3
# mirror is left to leakage again (a unit under OFF_A would otherwise pass as cut off); the sizing
# code sizes them for the same current
KEEPALIVE = ("MKP", "MKN")
KEEPALIVE_LEAST_A = 0.1e-6

# the loaded follower of the op bench, its input moved to each common mode
OP_BENCH = Path(__file__).resolve().parents[2] / "benches" / "op.sp"
INPUT = re.compile(r"^vin inp 0 1\.65$", re.M)


class HeadroomError(ValueError):
    pass


def instances(params):
    """instance name in the subcircuit, device name and model of every judged unit"""
    found = []
    for item in params.transistors:
        if item.name not in SATURATED:
            continue
        names = [item.name] if item.units == 1 else [f"{item.name}_{index}" for index in range(1, item.units + 1)]
        found += [(f"X{name}", item.name, item.unit.kind) for name in names]
    missing = sorted(set(SATURATED) - {device for _, device, _ in found})
    if missing:
        raise HeadroomError(f"{params.name}: no device {', '.join(missing)} to judge")
    return found


def vector(instance, kind, quantity):
    model = "nsg13_hv_nmos" if kind == N else "nsg13_hv_pmos"
    return f"@n.xdut.{instance.lower()}.{model}[{quantity}]"


def bench(source=OP_BENCH):
    """the op bench's circuit with its input on the parameter vcm, without its control section"""
    text = Path(source).read_text()
    circuit, found = INPUT.subn("vin inp 0 {vcm}", text.split("\n.control", 1)[0])
    if found != 1 or ".control" not in text:
        raise HeadroomError(f"{source}: expected one input 'vin inp 0 1.65' and a control section")
    title, _, body = circuit.partition("\n")
    return f"{title}\n.param vcm=1.65\n{body}\n"


def deck(netlist, params, corner, vcm):
    prints = [f"print {vector(instance, kind, quantity)}" for instance, _, kind in instances(params)
              for quantity in QUANTITIES]
    control = ".control\nset num_threads=1\nop\n" + "\n".join(prints) + "\n.endc\n.end\n"
    return runs.deck(netlist, bench() + control, corner, {"vcm": vcm})


def judge(params, values, where):
    """headroom (vds over vdss, in the device's own sense) of each conducting unit, least first"""
    figures = []
    for instance, device, kind in instances(params):
        ids, vds, vdss = (values[vector(instance, kind, quantity)] for quantity in QUANTITIES)
        if device in KEEPALIVE and abs(ids) < KEEPALIVE_LEAST_A:
            raise HeadroomError(
                f"{params.name} at {where}: keep-alive {device} carries {abs(ids) * 1e9:.0f} nA, "
                f"less than {KEEPALIVE_LEAST_A * 1e9:.0f} nA"
            )
        if abs(ids) < OFF_A:
            continue
        figures.append((abs(vds) - abs(vdss), instance[1:], device))
    if not figures:
        raise HeadroomError(f"{params.name} at {where}: no device conducts")
    figures.sort()
    headroom, unit, device = figures[0]
    if headroom < MINIMUM_V:
        raise HeadroomError(
            f"{params.name} at {where}: {device} ({unit}) keeps {headroom * 1e3:.0f} mV above saturation, "
            f"less than {MINIMUM_V * 1e3:.0f} mV"
        )
    return figures


def check(params, folder, corners=runs.SIGNOFF, common_modes=COMMON_MODES):
    """simulate the follower at every corner and common mode and refuse less than MINIMUM_V of headroom"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "amp.spice"
    netlist.write_text(spice(params))
    names = [vector(instance, kind, quantity) for instance, _, kind in instances(params) for quantity in QUANTITIES]
    jobs = {
        (corner.name, vcm): (deck(netlist, params, corner, vcm), folder / f"{corner.name}_{vcm:g}", names)
        for corner in corners for vcm in common_modes
    }
    results = runs.run_all(jobs, WORKERS)
    report = {}
    for (corner, vcm), values in results.items():
        figures = judge(params, values, f"{corner} and {vcm:g} V")
        report.setdefault(corner, {})[f"{vcm:g}"] = [
            {"unit": unit, "device": device, "headroom_v": round(headroom, 4)} for headroom, unit, device in figures
        ]
    return report
