import argparse
import cmath
import json
import math
import hashlib
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from protrace.sizing import amp as sizing
from protrace.sizing import runs

MODULE = "protrace_amp"
COMMON_MODES = sizing.COMMON_MODES
CORNER = "tt"

# frequency of the bench's dc gain figure
GAIN_HZ = 10.0

# the fit's own convergence, far below the comparison's tolerances
FIT_DB = 1e-4
FIT_RATIO = 1e-6
FIT_DEG = 1e-3
FIT_STEPS = 200

# the first node's capacitance is interpolated on a log scale, so it is kept above zero
C1_LEAST = 1e-15


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Targets:
    """the extracted amplifier's figures at tt: per common mode (dc_gain_db, gbw_mhz, pm_deg), and
    the run that made them with the sha256 of its named inputs"""
    loop: dict
    iq_ua: float
    vout_v: float
    ibias_v: float
    high_headroom_v: float
    low_headroom_v: float
    run: str
    inputs: dict


@dataclass(frozen=True)
class Structure:
    """the parts of the model that come from the design, not from the fit"""
    miller_c: float
    nulling_r: float
    output_gm: float
    output_r: float
    output_iq: float
    slew_current: float
    input_c: float
    # the output stage's gm at each of COMMON_MODES, under the bench's load there
    output_gm_cm: tuple = ()

    def at(self, vcm):
        """the structure with the output stage's gm of one common mode"""
        return replace(self, output_gm=self.output_gm_cm[COMMON_MODES.index(vcm)])


@dataclass(frozen=True)
class Stage:
    gm1: float
    r1: float
    c1: float


def design_structure(params):
    """Miller network, output stage and input capacitance of the sized amplifier at tt, from the
    parameter object and the gm/ID tables"""
    sheet, area = sizing.kit_passives(CORNER)
    capacitor = params.device("CM1")
    branch_c = sizing.cmim_farad(capacitor.w, capacitor.l, area) * capacitor.units
    resistor = params.device("RZ1")
    branch_r = sizing.rppd_ohm(resistor.l, resistor.w, sheet) * resistor.units

    # the quiescent current of the output devices: the translinear ratio of the budget, times the
    # current that each stack's bias leg delivers at the stack's voltage
    quiescent = sizing.IQ_OUT * sum(stack_gain(params, side) for side in ("n", "p")) / 2

    # the two branches (one per output gate) act as one in parallel
    output_gm_cm = tuple(output_gm_at(params, quiescent, vcm) for vcm in COMMON_MODES)
    output_gds = 0.0
    for name in ("MOP", "MON"):
        sized = sizing._device(params, name)
        gm = quiescent * sizing._op(CORNER, sized, quiescent, 1.65, "gm_id_per_v")
        output_gds += gm / sizing._op(CORNER, sized, quiescent, 1.65, "gm_gds")

    # each input drives one device of each pair, at the mid-supply current
    input_c = 0.0
    device_current = sizing.TAIL_UNITS * sizing.UNIT / 2
    for name in ("MN1", "MP1"):
        unit, units = sizing._device(params, name)
        input_c += sizing._op(CORNER, (unit, units), device_current, 1.65, "cgg_per_w_f_um") * unit.w * units

    return Structure(
        miller_c=2 * branch_c,
        nulling_r=branch_r / 2,
        output_gm=output_gm_cm[COMMON_MODES.index(sizing.MID)],
        output_r=1 / output_gds,
        output_iq=quiescent,
        slew_current=sizing.TAIL_UNITS * sizing.UNIT * (1 + sizing.HANDOVER),
        input_c=input_c,
        output_gm_cm=output_gm_cm,
    )


def stack_gain(params, side):
    """current of a class-AB stack over its budget: the NAB stack is fed by MP4 from PB, the PAB
    stack by MB3 from IBIAS, each at the stack's two gate voltages from the supply or ground"""
    unit = sizing.UNIT
    stack = sum(
        sizing._op(CORNER, sizing._device(params, name), sizing.STACK, 0.8, "vgs_v")
        for name in (("MSN1", "MSN2") if side == "n" else ("MSP1", "MSP2"))
    )
    reference = sizing._device(params, "MPB" if side == "n" else "MB0")
    diode = sizing._op(CORNER, reference, 2 * unit, 0.8, "vgs_v")
    return sizing.mirror_gain(CORNER, reference, 2 * unit, diode, sizing.VDD - stack)


def output_currents(quiescent, load):
    """PMOS and NMOS output currents for a load current drawn from OUT (negative: sunk into OUT),
    with their product held at the quiescent current squared, as the model's class-AB splits them"""
    source = (load + math.sqrt(load * load + 4 * quiescent * quiescent)) / 2
    return source, source - load


def output_gm_at(params, quiescent, vcm):
    """both output devices' gm in the follower at one common mode, with the bench's load to mid-supply"""
    source, sink = output_currents(quiescent, (vcm - sizing.MID) / sizing.LOAD_R)
    gm = 0.0
    for name, current in (("MOP", source), ("MON", sink)):
        gm += current * sizing._op(CORNER, sizing._device(params, name), current, 1.65, "gm_id_per_v")
    return gm


def loop_gain(stage, structure, frequency):
    """vout over vd of the model's small-signal circuit with the bench's load, and INN's capacitance
    on the output as in the follower, which is what the bench's double injection measures"""
    s = 2j * math.pi * frequency
    y1 = 1 / stage.r1 + s * stage.c1
    ycc = 1 / (structure.nulling_r + 1 / (s * structure.miller_c))
    yo = 1 / structure.output_r + 1 / sizing.LOAD_R + s * (sizing.LOAD_C + structure.input_c)
    gm2 = structure.output_gm
    return stage.gm1 * (gm2 - ycc) / ((yo + ycc) * (y1 + ycc) + ycc * (gm2 - ycc))


def figures(stage, structure):
    """dc gain at 10 Hz, unity-gain frequency and phase margin, as benches/loop.sp measures them"""
    gain = lambda frequency: loop_gain(stage, structure, frequency)
    start = gain(GAIN_HZ)
    if abs(start) <= 1:
        raise ModelError("the loop gain is below one at 10 Hz")

    # first falling crossing on a log grid, then bisection
    low = GAIN_HZ
    phase = math.degrees(cmath.phase(start))
    previous = start
    step = 10 ** (1 / 50)
    while True:
        high = low * step
        if high > 1e12:
            raise ModelError("the loop gain does not cross one below 1 THz")
        value = gain(high)
        phase += math.degrees(cmath.phase(value / previous))
        previous = value
        if abs(value) < 1:
            break
        low = high
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) >= 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    phase += math.degrees(cmath.phase(gain(unity) / previous))
    return 20 * math.log10(abs(start)), unity, 180 + phase


def fit_stage(target, structure):
    """gm1, r1 and c1 that give one common mode's dc gain, gbw and phase margin"""
    gain_db, gbw_mhz, pm_deg = target
    gbw = gbw_mhz * 1e6

    def solve(c1):
        stage = Stage(gm1=2 * math.pi * gbw * structure.miller_c, r1=1e6, c1=c1)
        for _ in range(FIT_STEPS):
            found_db, found_gbw, found_pm = figures(stage, structure)
            if abs(found_db - gain_db) < FIT_DB and abs(found_gbw / gbw - 1) < FIT_RATIO:
                return stage, found_pm
            stage = Stage(
                gm1=stage.gm1 * gbw / found_gbw,
                r1=stage.r1 * 10 ** ((gain_db - found_db) / 20),
                c1=c1,
            )
        raise ModelError(f"the fit of gain and gbw did not converge at c1 = {c1:.3g} F")

    # the first node's capacitance lowers the second pole, so the phase margin falls as it grows
    stage, most_pm = solve(C1_LEAST)
    if pm_deg > most_pm:
        raise ModelError(f"a phase margin of {pm_deg:.2f} deg is above the structure's {most_pm:.2f} deg")
    low, high = C1_LEAST, 2 * C1_LEAST
    while solve(high)[1] > pm_deg:
        low, high = high, high * 2
        if high > 1e-9:
            raise ModelError(f"a phase margin of {pm_deg:.2f} deg needs more than 1 nF at the first node")
    for _ in range(FIT_STEPS):
        middle = (low + high) / 2
        stage, found_pm = solve(middle)
        if abs(found_pm - pm_deg) < FIT_DEG:
            return stage
        if found_pm > pm_deg:
            low = middle
        else:
            high = middle
    raise ModelError(f"the fit of the phase margin did not converge at {pm_deg:.2f} deg")


TEMPLATE = """\
{header}
`include "disciplines.vams"
`include "constants.vams"

module {module}(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias;
    electrical first, nulling;

    // fitted at three input common modes, interpolated between them
    parameter real vcm_low = {vcm_low:.6g};
    parameter real vcm_mid = {vcm_mid:.6g};
    parameter real vcm_high = {vcm_high:.6g};
    parameter real gm1_low = {gm1_low:.6g};
    parameter real gm1_mid = {gm1_mid:.6g};
    parameter real gm1_high = {gm1_high:.6g};
    parameter real r1_low = {r1_low:.6g};
    parameter real r1_mid = {r1_mid:.6g};
    parameter real r1_high = {r1_high:.6g};
    parameter real c1_low = {c1_low:.6g};
    parameter real c1_mid = {c1_mid:.6g};
    parameter real c1_high = {c1_high:.6g};

    // input capacitance to VSS, miller network and output stage from the design
    parameter real cin = {cin:.6g};
    parameter real cc = {cc:.6g};
    parameter real rz = {rz:.6g};
    parameter real gm2_low = {gm2_low:.6g};
    parameter real gm2_mid = {gm2_mid:.6g};
    parameter real gm2_high = {gm2_high:.6g};
    parameter real ro2 = {ro2:.6g};
    parameter real iq_out = {iq_out:.6g};

    // output devices in triode at the rails, fitted to the swing
    parameter real ron_high = {ron_high:.6g};
    parameter real ron_low = {ron_low:.6g};

    // supply current besides the output stage, and the bias pin at its nominal current
    parameter real iq_core = {iq_core:.6g};
    parameter real ibias_nominal = {ibias_nominal:.6g};
    parameter real vbias = {vbias:.6g};

    // the amplifier's own offset, and a per-instance offset for mismatch runs
    parameter real vos = {vos:.6g};
    (*type="instance"*) parameter real vos_mismatch = 0;

    // the inputs keep their gm this far beyond each rail
    parameter real vcm_margin = 0.1;
    parameter real vcm_soft = 0.025;

    // large-signal limits: first-stage current, first-node clamp, output drive
    parameter real i1_max = {i1_max:.6g};
    parameter real v1_max = 0.5;
    parameter real g_clamp = 1e-3;
    parameter real v_soft = 0.02;
    parameter real i2_max = 2e-3;
    parameter real i_soft = 1e-6;

    real supply, vmid, vcm, vd, weight, gm1, r1, c1, gm2;
    real v1, i1, i2, high, low, source, current_p, current_n, on;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real sigmoid;
        input x;
        real x;
        begin
            sigmoid = 0.5 * (1 + tanh(x / 2));
        end
    endfunction

    // quadratic through the three fitted points
    analog function real interpolate;
        input x, x0, x1, x2, y0, y1, y2;
        real x, x0, x1, x2, y0, y1, y2;
        begin
            interpolate = y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        vmid = supply / 2;
        vcm = (V(inp, vss) + V(inn, vss)) / 2;
        vd = V(inp, inn) + vos + vos_mismatch;

        // input range: the gm falls outside the rails
        weight = sigmoid((vcm + vcm_margin) / vcm_soft) * sigmoid((supply + vcm_margin - vcm) / vcm_soft);
        gm1 = weight * exp(interpolate(vcm, vcm_low, vcm_mid, vcm_high, ln(gm1_low), ln(gm1_mid), ln(gm1_high)));
        r1 = exp(interpolate(vcm, vcm_low, vcm_mid, vcm_high, ln(r1_low), ln(r1_mid), ln(r1_high)));
        c1 = exp(interpolate(vcm, vcm_low, vcm_mid, vcm_high, ln(c1_low), ln(c1_mid), ln(c1_high)));
        gm2 = exp(interpolate(vcm, vcm_low, vcm_mid, vcm_high, ln(gm2_low), ln(gm2_mid), ln(gm2_high)));

        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));

        // first stage: inverting transconductor into the first node
        v1 = V(first, vss) - vmid;
        i1 = i1_max * tanh(gm1 * vd / i1_max);
        I(first, vss) <+ i1 + v1 / r1 + c1 * ddt(V(first, vss));
        I(first, vss) <+ g_clamp * v_soft * (softplus((v1 - v1_max) / v_soft) - softplus((-v1 - v1_max) / v_soft));

        // miller branch with its nulling resistor
        I(first, nulling) <+ cc * ddt(V(first, nulling));
        I(nulling, out) <+ V(nulling, out) / rz;

        // output stage: inverting transconductor, limited by the triode devices at each rail
        i2 = i2_max * tanh(gm2 * (-v1) / i2_max);
        high = V(vdd, out) / ron_high;
        low = V(out, vss) / ron_low;
        source = 0.5 * (i2 + high - sqrt((i2 - high) * (i2 - high) + i_soft * i_soft));
        source = 0.5 * (source - low + sqrt((source + low) * (source + low) + i_soft * i_soft));

        // class AB: the output current splits between the rails around iq_out
        on = sigmoid((supply - 1.0) / 0.1);
        current_p = 0.5 * (source + sqrt(source * source + 4 * on * on * iq_out * iq_out));
        current_n = current_p - source;
        I(vdd, out) <+ current_p + (V(vdd, out) - vmid) / (2 * ro2);
        I(out, vss) <+ current_n + (V(out, vss) - vmid) / (2 * ro2);

        // quiescent current, falling away as the supply collapses, and the bias pin
        I(vdd, vss) <+ on * iq_core;
        I(ibias, vss) <+ V(ibias, vss) * ibias_nominal / vbias;
    end
endmodule
"""


# sign-off's rows that the fit reads, at tt
LOOP_ROWS = {"dc_gain": "dc_gain_db", "gbw": "gbw_mhz", "phase_margin": "pm_deg"}
SINGLE_ROWS = {"quiescent_current": "iq_ua", "swing_high": "high_headroom_v", "swing_low": "low_headroom_v"}
OP_FIGURES = ("vout_v", "ibias_v")

# the committed inputs that made the figures: a model is stale once one of them changes
NAMED_INPUTS = ("views/spice/amp.spice", "benches/op.sp", "benches/loop.sp", "benches/swing.sp")
GENERATOR = "protrace.veriloga (make veriloga-model)"
DEFAULT_RUN = "build/signoff/amp"


def _number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{source}: {text!r} is not a finite number")
    return value


def read_values(path):
    """sign-off's spec/values.csv at tt: (row, common mode or None) to value"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no sign-off values at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise ModelError(f"{path}: no header row,where,value")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) < 3:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}")
        row, where, value = fields[:3]
        words = where.split()
        if not words or words[0] != CORNER or row not in LOOP_ROWS and row not in SINGLE_ROWS:
            continue
        if any(word.startswith("sample") for word in words):
            continue
        if row in LOOP_ROWS:
            if len(words) != 2 or not words[1].startswith("vcm="):
                raise ModelError(f"{path}:{number}: {row} at {where!r} names no common mode")
            key = (row, _number(words[1][4:], f"{path}:{number}"))
        elif len(words) != 1:
            raise ModelError(f"{path}:{number}: {row} at {where!r} is not the nominal amplifier at {CORNER}")
        else:
            key = (row, None)
        if key in found:
            raise ModelError(f"{path}:{number}: {row} at {where} is given twice")
        found[key] = _number(value, f"{path}:{number}")
    return found


def read_printed(path, names):
    """figures that a bench printed as 'name = value' in its log"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no bench log at {path}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            name = words[0].strip()
            if name in found:
                raise ModelError(f"{path}: {name} is printed twice")
            found[name] = _number(words[1].strip(), f"{path}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return found


def _commit(root):
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("git is not on PATH, so the run's commit cannot be named") from None
    if result.returncode != 0:
        raise ModelError(f"git names no commit in {root}")
    return result.stdout.strip()


def read_targets(folder, root=Path(".")):
    """the extracted amplifier's figures at tt from one sign-off run's folder (build/signoff/amp)"""
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise ModelError(f"no sign-off report at {report_path}")
    try:
        report = json.loads(report_path.read_text())
        version, verdict, inputs = report["version"], report["verdict"], report["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{report_path}: unreadable report ({error})") from None
    missing = [name for name in NAMED_INPUTS if name not in inputs]
    if missing:
        raise ModelError(f"{report_path}: no hash of {', '.join(missing)}")

    values = read_values(folder / "spec" / "values.csv")
    loop = {}
    for vcm in COMMON_MODES:
        row = []
        for name in LOOP_ROWS:
            if (name, vcm) not in values:
                raise ModelError(f"{folder}: no {name} at {CORNER} vcm={vcm:g}")
            row.append(values[name, vcm])
        loop[vcm] = tuple(row)
    single = {}
    for name, figure in SINGLE_ROWS.items():
        if (name, None) not in values:
            raise ModelError(f"{folder}: no {name} at {CORNER}")
        single[figure] = values[name, None]
    printed = read_printed(folder / "spec" / "op" / CORNER / "run.log", OP_FIGURES)

    run = f"sign-off {version} ({verdict}) on the work tree of commit {_commit(root)}"
    named = {name: inputs[name] for name in NAMED_INPUTS}
    return Targets(loop=loop, run=run, inputs=named, **single, **printed)


def write_figures(targets, path, source):
    record = {
        "generated_by": f"{GENERATOR} from {source}",
        "run": targets.run,
        "inputs": targets.inputs,
        "loop": {f"{vcm:g}": dict(zip(LOOP_ROWS.values(), values)) for vcm, values in targets.loop.items()},
        "iq_ua": targets.iq_ua, "vout_v": targets.vout_v, "ibias_v": targets.ibias_v,
        "high_headroom_v": targets.high_headroom_v, "low_headroom_v": targets.low_headroom_v,
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_figures(path):
    """the targets as the generator recorded them beside the model"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model figures at {path}")
    try:
        record = json.loads(path.read_text())
        loop = {
            vcm: tuple(_number(str(record["loop"][f"{vcm:g}"][name]), f"{path}: {name}") for name in LOOP_ROWS.values())
            for vcm in COMMON_MODES
        }
        single = {
            name: _number(str(record[name]), f"{path}: {name}")
            for name in ("iq_ua", "vout_v", "ibias_v", "high_headroom_v", "low_headroom_v")
        }
        return Targets(loop=loop, run=record["run"], inputs=dict(record["inputs"]), **single)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"{path}: unreadable model figures ({error!r})") from None


def stale_inputs(targets, root=Path(".")):
    """named inputs whose content no longer has the run's hash"""
    stale = []
    for name, digest in targets.inputs.items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    return stale


def swing_resistance(headroom, structure, rail):
    """triode resistance that leaves this headroom with the bench's load and the output resistance"""
    output = sizing.VDD - headroom if rail == "high" else headroom
    current = abs(output - sizing.MID) / sizing.LOAD_R + abs(output - sizing.VDD / 2) / structure.output_r
    return headroom / current


def parameters(targets, structure):
    stages = {vcm: fit_stage(targets.loop[vcm], structure.at(vcm)) for vcm in COMMON_MODES}
    values = {
        "vcm_low": COMMON_MODES[0], "vcm_mid": COMMON_MODES[1], "vcm_high": COMMON_MODES[2],
        "cc": structure.miller_c, "rz": structure.nulling_r,
        "ro2": structure.output_r, "iq_out": structure.output_iq, "cin": structure.input_c,
        "ron_high": swing_resistance(targets.high_headroom_v, structure, "high"),
        "ron_low": swing_resistance(targets.low_headroom_v, structure, "low"),
        "iq_core": targets.iq_ua * 1e-6 - sizing.IBIAS - structure.output_iq,
        "ibias_nominal": sizing.IBIAS, "vbias": targets.ibias_v,
        "vos": targets.vout_v - sizing.MID,
        "i1_max": structure.slew_current,
    }
    for label, vcm in zip(("low", "mid", "high"), COMMON_MODES):
        values[f"gm1_{label}"] = stages[vcm].gm1
        values[f"r1_{label}"] = stages[vcm].r1
        values[f"c1_{label}"] = stages[vcm].c1
        values[f"gm2_{label}"] = structure.at(vcm).output_gm
    if values["iq_core"] <= 0:
        raise ModelError(f"a quiescent current of {targets.iq_ua:g} uA leaves nothing beside the output stage")
    if targets.ibias_v <= 0:
        raise ModelError(f"an IBIAS pin at {targets.ibias_v:g} V cannot sink the bias current")
    return values


def render(targets, values, source):
    loop = ", ".join(
        f"{vcm:g} V {gain:.2f} dB {gbw:.2f} MHz {margin:.2f} deg" for vcm, (gain, gbw, margin) in targets.loop.items()
    )
    header = "\n".join([
        f"// generated by {GENERATOR} from {source}; do not edit",
        f"// fitted to the extracted amplifier at {CORNER} in {targets.run}",
        "// sha256 of its inputs: " + ", ".join(f"{name} {digest[:16]}" for name, digest in targets.inputs.items()),
        f"// loop gain {loop}",
        f"// quiescent current {targets.iq_ua:.2f} uA, headroom {targets.high_headroom_v * 1e3:.1f} mV high"
        f" and {targets.low_headroom_v * 1e3:.1f} mV low, follower output {targets.vout_v:.5f} V at 1.65 V,"
        f" IBIAS pin {targets.ibias_v:.4f} V",
    ])
    return TEMPLATE.format(header=header, module=MODULE, **values)


# the integrator's tolerances: absolute, or relative where marked
TOLERANCES = {
    "dc_gain_db": (1.0, False),
    "gbw_mhz": (0.10, True),
    "pm_deg": (5.0, False),
    "high_headroom_v": (0.05, False),
    "low_headroom_v": (0.05, False),
    "iq_ua": (0.05, True),
}
BENCHES = {
    "op": ("benches/op.sp", ("iq_ua", "vout_v", "ibias_v")),
    "swing": ("benches/swing.sp", ("high_headroom_v", "low_headroom_v")),
    "loop": ("benches/loop.sp", ("dc_gain_db", "gbw_mhz", "pm_deg")),
}
WORKERS = 4


def compile_model(source, folder):
    """the model compiled by OpenVAF into folder, refused where the compiler is missing or fails"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / (Path(source).stem + ".osdi")
    try:
        result = subprocess.run(
            ["openvaf", str(Path(source).resolve()), "-o", str(target.resolve())],
            cwd=folder, capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise ModelError("openvaf is not on PATH") from None
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf could not compile {source}, see {folder / 'openvaf.log'}")
    return target


def bench_jobs(netlist, folder, osdi=(), root=Path(".")):
    """op and swing at 1.65 V and the loop at every common mode, at tt, one folder each"""
    corner = runs.SIGNOFF[0]
    jobs = {}
    for bench, (path, names) in BENCHES.items():
        text = (Path(root) / path).read_text()
        points = COMMON_MODES if bench == "loop" else (None,)
        for vcm in points:
            params = {} if vcm is None else {"vcm": vcm}
            label = bench if vcm is None else f"{bench}_{vcm:g}"
            jobs[bench, vcm] = (runs.deck(netlist, text, corner, params), Path(folder) / label, names, tuple(osdi))
    return jobs


def measure(netlist, folder, osdi=(), root=Path(".")):
    """(figure, common mode or None) to value, from the benches on one netlist"""
    if not Path(netlist).is_file():
        raise ModelError(f"no netlist at {netlist}")
    try:
        results = runs.run_all(bench_jobs(netlist, folder, osdi, root), WORKERS)
    except (runs.RunError, RuntimeError) as error:
        raise ModelError(str(error)) from None
    found = {}
    for (_, vcm), values in results.items():
        for name, value in values.items():
            found[name, vcm] = value
    return found


def deviation(name, model, amplifier):
    limit, relative = TOLERANCES[name]
    if relative:
        if amplifier == 0:
            raise ModelError(f"{name}: the amplifier's figure is zero, so no ratio can be taken")
        return model / amplifier - 1, limit
    return model - amplifier, limit


def compare(model, amplifier):
    """one row per compared point, and the rows outside their tolerance; a missing or
    non-finite figure on either side is refused"""
    missing = sorted(set(TOLERANCES) - {name for name, _ in amplifier})
    if missing:
        raise ModelError(f"the amplifier has no {', '.join(missing)}")
    order = list(TOLERANCES)
    keys = sorted((key for key in amplifier if key[0] in TOLERANCES), key=lambda key: (order.index(key[0]), key[1] or 0))
    rows, misses = [], []
    for key in keys:
        name, vcm = key
        if key not in model:
            raise ModelError(f"the model has no {name}" + ("" if vcm is None else f" at {vcm:g} V"))
        for side, value in (("model", model[key]), ("amplifier", amplifier[key])):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"the {side}'s {name} is not a finite number: {value!r}")
        difference, limit = deviation(name, model[key], amplifier[key])
        row = {"figure": name, "vcm": vcm, "model": model[key], "amplifier": amplifier[key],
               "deviation": difference, "tolerance": limit}
        rows.append(row)
        if abs(difference) > limit:
            misses.append(row)
    return rows, misses


def worst(rows):
    """the row of each figure whose deviation takes the largest share of its tolerance"""
    found = {}
    for row in rows:
        share = abs(row["deviation"]) / row["tolerance"]
        if row["figure"] not in found or share > found[row["figure"]][0]:
            found[row["figure"]] = (share, row)
    return {name: row for name, (_, row) in found.items()}


def _deviation_text(row):
    """the deviation and its tolerance, in percent where the tolerance is relative"""
    limit, relative = TOLERANCES[row["figure"]]
    if relative:
        return f"{100 * row['deviation']:+.2f}%", f"{100 * limit:g}%"
    return f"{row['deviation']:+.4f}", f"{limit:g}"


def describe(row):
    where = "" if row["vcm"] is None else f" at {row['vcm']:g} V"
    off, allowed = _deviation_text(row)
    return f"{row['figure']}{where}: model {row['model']:.5g}, amplifier {row['amplifier']:.5g}, {off} (tolerance {allowed})"


LABELS = {
    "dc_gain_db": "DC gain (dB)", "gbw_mhz": "GBW (MHz)", "pm_deg": "Phase margin (deg)",
    "high_headroom_v": "Headroom to VDD (V)", "low_headroom_v": "Headroom to VSS (V)", "iq_ua": "Quiescent current (uA)",
}


def render_doc(rows, model_run, commit):
    out = [
        ".. generated by protrace.veriloga (make veriloga-compare); do not edit",
        "",
        f"Measured by ``make veriloga-compare`` at commit {commit}: the project's op, swing and loop benches at tt on",
        f"the model fitted to {model_run}, and on sign-off's extracted amplifier (``signoff extract``).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Input common mode (V)",
        "     - Model",
        "     - Extracted amplifier",
        "     - Deviation",
        "     - Tolerance",
    ]
    for row in rows:
        off, allowed = _deviation_text(row)
        out += [
            f"   * - {LABELS[row['figure']]}",
            f"     - {'1.65' if row['vcm'] is None else format(row['vcm'], 'g')}",
            f"     - {row['model']:.4g}",
            f"     - {row['amplifier']:.4g}",
            f"     - {off}",
            f"     - {allowed}",
        ]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m protrace.veriloga")
    commands = parser.add_subparsers(dest="command", required=True)
    generate = commands.add_parser("generate", help="fit the model to one sign-off run")
    generate.add_argument("--run", default=DEFAULT_RUN, help="the sign-off run's folder")
    generate.add_argument("--figures", default="views/veriloga/amp_figures.json")
    generate.add_argument("--out", default="views/veriloga/amp.va")
    check = commands.add_parser("compare", help="the model's benches against the extracted amplifier's at tt")
    check.add_argument("--model", default="views/veriloga/amp.va")
    check.add_argument("--wrapper", default="views/veriloga/amp_model.spice")
    check.add_argument("--amplifier", default="build/extracted/amp.spice")
    check.add_argument("--folder", default="build/veriloga/compare")
    check.add_argument("--report", default="build/veriloga/compare.json")
    check.add_argument("--doc", help="write the comparison table here as well")
    args = parser.parse_args(argv)

    try:
        if args.command == "generate":
            from cells.amp import PARAMS

            targets = read_targets(args.run)
            values = parameters(targets, design_structure(PARAMS))
            write_figures(targets, args.figures, args.run)
            Path(args.out).write_text(render(targets, values, args.run))
            print(f"wrote {args.figures} and {args.out}, fitted to {targets.run}")
            return 0

        folder = Path(args.folder)
        osdi = compile_model(args.model, folder / "model")
        model = measure(args.wrapper, folder / "model", osdi=(osdi,))
        amplifier = measure(args.amplifier, folder / "amplifier")
        rows, misses = compare(model, amplifier)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for row in rows:
        print(("miss  " if row in misses else "      ") + describe(row))
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(json.dumps({"rows": rows, "misses": len(misses)}, indent=1) + "\n")
    if args.doc:
        try:
            model_run = read_figures(Path(args.model).with_name("amp_figures.json")).run
            commit = _commit(Path("."))
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        Path(args.doc).write_text(render_doc(rows, model_run, commit))
    for name, row in worst(rows).items():
        print(f"worst {describe(row)}")
    print(f"model against the extracted amplifier at {CORNER}: {len(misses)} of {len(rows)} points outside tolerance")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
