import re

from protrace.sizing.amp import cmim_farad, kit_passives, rppd_ohm

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*"
PARAMETER = re.compile(rf"^\w+=({NUMBER})$")
NAME = re.compile(r"^[A-Za-z_][\w#.\[\]<>]*$")


class CdlError(ValueError):
    pass


def _parameters(words, where):
    found = {}
    for word in words:
        match = PARAMETER.match(word)
        if not match:
            raise CdlError(f"{where}: {word!r} is not a parameter")
        key, value = word.split("=", 1)
        found[key.lower()] = value
    return found


def _nets(words, where):
    for word in words:
        if not NAME.match(word):
            raise CdlError(f"{where}: {word!r} is not a net name")
    return words


def card(words, where, corner="tt"):
    """the CDL card of one device instance of a SPICE view, or None for a dummy whose every
    terminal sits on one net, because the kit's deck drops such a device from the layout"""
    name, model = words[0][1:], None
    if words[0][:1] != "X" or not name:
        raise CdlError(f"{where}: {words[0]!r} is not a subcircuit instance")
    for count, kind in ((4, MOS_MODELS), (2, ("cap_cmim",)), (3, ("rppd",))):
        if len(words) > count + 1 and words[count + 1] in kind:
            model = words[count + 1]
            nets = _nets(words[1:count + 1], where)
            parameters = _parameters(words[count + 2:], where)
            break
    if model is None:
        raise CdlError(f"{where}: no device of {', '.join((*MOS_MODELS, 'cap_cmim', 'rppd'))} in {' '.join(words)!r}")
    for key in ("w", "l"):
        if key not in parameters:
            raise CdlError(f"{where}: {model} {name} has no {key}")
        if not re.match(r"^\d+(\.\d+)?u$", parameters[key]):
            raise CdlError(f"{where}: {model} {name} has {key} = {parameters[key]}, not a plain number of um")
    if len(set(nets)) == 1:
        return None
    w, l = (float(parameters[key][:-1]) for key in ("w", "l"))

    if model in MOS_MODELS:
        return f"M{name} {' '.join(nets)} {model} W={parameters['w']} L={parameters['l']} M=1"
    sheet, area = kit_passives(corner)
    if model == "cap_cmim":
        return f"C{name} {' '.join(nets)} cap_cmim W={parameters['w']} L={parameters['l']} M=1 C={cmim_farad(w, l, area) * 1e15:.4g}f"
    if parameters.get("b", "0") != "0":
        raise CdlError(f"{where}: rppd {name} is bent (b = {parameters['b']}), which the view does not write")
    return f"R{name} {' '.join(nets)} rppd W={parameters['w']} L={parameters['l']} B=0 M=1 R={rppd_ohm(l, w, sheet):.5g}"


def from_spice(text, source):
    """the CDL view of a cell's SPICE view: M cards for MOS devices, and the C and R cards with
    model, sizes and terminals in the order that the kit's KLayout LVS netlist reader takes"""
    lines, depth = [], 0
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if depth or len(words) < 2:
                raise CdlError(f"{where}: unexpected .subckt")
            depth = 1
            lines.append(" ".join([".SUBCKT", words[1], *_nets(words[2:], where)]))
        elif keyword == ".ends":
            if not depth:
                raise CdlError(f"{where}: .ends outside a subcircuit")
            depth = 0
            lines.append(" ".join([".ENDS", *words[1:2]]))
        elif depth:
            converted = card(words, where)
            if converted:
                lines.append(converted)
        else:
            raise CdlError(f"{where}: {line!r} lies outside a subcircuit")
    if depth or not lines:
        raise CdlError(f"{source}: no complete subcircuit")
    return "\n".join(lines) + "\n"


def check(text, source):
    """every line of a CDL view in a form that this module writes; returns the subcircuit's name
    and its device count, and refuses any other line with its number"""
    name, devices, depth = None, 0, 0
    forms = {
        "M": re.compile(rf"^M\S+ (\S+ ){{4}}({'|'.join(MOS_MODELS)}) W={NUMBER} L={NUMBER} M=1$"),
        "C": re.compile(rf"^C\S+ (\S+ ){{2}}cap_cmim W={NUMBER} L={NUMBER} M=1 C={NUMBER}$"),
        "R": re.compile(rf"^R\S+ (\S+ ){{3}}rppd W={NUMBER} L={NUMBER} B=0 M=1 R={NUMBER}$"),
    }
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".SUBCKT" and not depth and len(words) >= 2 and name is None:
            name, depth = words[1], 1
        elif words[0] == ".ENDS" and depth:
            depth = 0
        elif depth and words[0][:1] in forms and forms[words[0][:1]].match(" ".join(words)):
            devices += 1
        else:
            raise CdlError(f"{source}:{number}: unparsed line {line.strip()!r}")
    if name is None or depth:
        raise CdlError(f"{source}: no complete subcircuit")
    if not devices:
        raise CdlError(f"{source}: subcircuit {name} holds no device")
    return name, devices
