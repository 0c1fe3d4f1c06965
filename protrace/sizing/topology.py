from protrace.amplifier import AmpParams, Capacitor, Primitive, Resistor, Transistor

N = "sg13_hv_nmos"
P = "sg13_hv_pmos"

# name: kind, drain, gate, source, bulk
CONNECTIONS = {
    # bias reference and legs
    "MB0": (N, "IBIAS", "IBIAS", "VSS", "VSS"),
    "MB1": (N, "PB", "IBIAS", "VSS", "VSS"),
    "MB2": (N, "PC", "IBIAS", "VSS", "VSS"),
    "MB3": (N, "PAB", "IBIAS", "VSS", "VSS"),
    "MTN": (N, "STN", "IBIAS", "VSS", "VSS"),
    "MPB": (P, "PB", "PB", "VDD", "VDD"),
    "MTP": (P, "STP", "PB", "VDD", "VDD"),
    "MP3": (P, "NC", "PB", "VDD", "VDD"),
    "MP4": (P, "NAB", "PB", "VDD", "VDD"),
    "MPC": (P, "PC", "PC", "VDD", "VDD"),
    "MNC": (N, "NC", "NC", "VSS", "VSS"),

    # class-AB bias stacks
    "MSP1": (P, "PAB1", "PAB1", "VDD", "VDD"),
    "MSP2": (P, "PAB", "PAB", "PAB1", "VDD"),
    "MSN1": (N, "NAB1", "NAB1", "VSS", "VSS"),
    "MSN2": (N, "NAB", "NAB", "NAB1", "VSS"),

    # input pairs
    "MN1": (N, "F1", "INN", "STN", "VSS"),
    "MN2": (N, "F2", "INP", "STN", "VSS"),
    "MP1": (P, "G1", "INN", "STP", "STP"),
    "MP2": (P, "G2", "INP", "STP", "STP"),

    # current switches and their 1:3 mirrors
    "MSWP": (P, "XN", "PC", "STP", "VDD"),
    "MXN1": (N, "XN", "XN", "VSS", "VSS"),
    "MXN3": (N, "STN", "XN", "VSS", "VSS"),
    "MSWN": (N, "XP", "NC", "STN", "VSS"),
    "MXP1": (P, "XP", "XP", "VDD", "VDD"),
    "MXP3": (P, "STP", "XP", "VDD", "VDD"),

    # keep-alive currents: away from the rails both switches are off, and without these the gate
    # of each 1:3 mirror would be held only by leakage, with no DC path at all at -40 C
    "MKP": (N, "XP", "IBIAS", "VSS", "VSS"),
    "MKN": (P, "XN", "PB", "VDD", "VDD"),

    # summing circuit
    "MT1": (P, "F1", "PB", "VDD", "VDD"),
    "MT2": (P, "F2", "PB", "VDD", "VDD"),
    "MC1": (P, "C", "PC", "F1", "VDD"),
    "MC2": (P, "A", "PC", "F2", "VDD"),
    # the floating current source is its PMOS half only: an NMOS half biased from the class-AB
    # stack took the whole branch at high common mode and cut the PMOS half off (doc/sizing.rst)
    "MFP": (P, "D", "PAB", "C", "VDD"),
    "MAP": (P, "B", "PAB", "A", "VDD"),
    "MAN": (N, "A", "NAB", "B", "VSS"),
    "MC3": (N, "D", "NC", "G1", "VSS"),
    "MC4": (N, "B", "NC", "G2", "VSS"),
    "MM1": (N, "G1", "D", "VSS", "VSS"),
    "MM2": (N, "G2", "D", "VSS", "VSS"),

    # start-up: with the fold node pulled low, both switches can feed each other's 1:3 mirror
    # and starve the summing circuit for good, so this device shuts the PMOS 1:3 mirror off
    "MSU": (P, "XP", "F1", "VDD", "VDD"),

    # output devices
    "MOP": (P, "OUT", "A", "VDD", "VDD"),
    "MON": (N, "OUT", "B", "VSS", "VSS"),
}

# each branch wraps one output device: OUT, capacitor, nulling resistor, gate
MILLER = {"CM1": ("M1", "OUT"), "CM2": ("M2", "OUT")}
NULLING = {"RZ1": ("M1", "A"), "RZ2": ("M2", "B")}

PRIMITIVES = (
    ("pair_hvn", "pair", ("MN1", "MN2")),
    ("pair_hvp", "pair", ("MP1", "MP2")),
    ("mirror_bias_n", "mirror", ("MB0", "MB1", "MB2", "MB3", "MTN")),
    ("mirror_bias_p", "mirror", ("MPB", "MTP", "MP3", "MP4", "MT1", "MT2")),
    ("mirror_switch_n", "mirror", ("MXN1", "MXN3")),
    ("mirror_switch_p", "mirror", ("MXP1", "MXP3")),
    ("mirror_sum_n", "mirror", ("MM1", "MM2", "MC3", "MC4")),
    ("row_cascode_p", "row", ("MC1", "MC2", "MPC", "MSWP", "MSU", "MKN")),
    ("row_cascode_n", "row", ("MNC", "MSWN", "MKP")),
    ("row_classab_p", "row", ("MFP", "MAP", "MSP1", "MSP2")),
    ("row_classab_n", "row", ("MAN", "MSN1", "MSN2")),
    ("row_output_p", "row", ("MOP",)),
    ("row_output_n", "row", ("MON",)),
    ("miller_caps", "cap_array", ("CM1", "CM2")),
    ("nulling_resistors", "res_array", ("RZ1", "RZ2")),
)


def build(transistors, capacitor, resistor, name="amp", notes=None):
    """transistors: name to (unit Mos, units); capacitor and resistor: (w, l, units) of each branch"""
    missing = sorted(set(CONNECTIONS) - set(transistors))
    extra = sorted(set(transistors) - set(CONNECTIONS))
    if missing or extra:
        raise ValueError(f"{name}: sizes missing for {missing}, unknown devices {extra}")
    devices = []
    for device, (kind, drain, gate, source, bulk) in CONNECTIONS.items():
        unit, units = transistors[device]
        if unit.kind != kind:
            raise ValueError(f"{name}: {device} must be {kind}, not {unit.kind}")
        devices.append(Transistor(device, unit, units, drain, gate, source, bulk))
    capacitors = tuple(Capacitor(key, *capacitor, plus, minus) for key, (plus, minus) in MILLER.items())
    resistors = tuple(Resistor(key, *resistor, a, b) for key, (a, b) in NULLING.items())
    primitives = tuple(Primitive(*entry) for entry in PRIMITIVES)
    return AmpParams(name, tuple(devices), capacitors, resistors, primitives, notes=notes or {})
