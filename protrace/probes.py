import argparse
import os
import re
import sys
from pathlib import Path

from protrace.sizing import sweep

# a device probe on the cell under test, as a bench writes it for the schematic
PROBE = re.compile(r"@n\.xdut\.(\w+)\.(n\w+)\[(\w+)\]", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class ProbeError(ValueError):
    pass


WIDTH = re.compile(r"^w=([\d.]+(?:e-?\d+)?)u$", re.IGNORECASE)


def devices(text, source):
    """name -> (model, drain, gate, source, bulk) of every four-terminal device of the netlist's
    one subcircuit, and name -> width in um; a net split into pieces (NET__label...) is named by
    its net"""
    found, widths, inside = {}, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or found:
                raise ProbeError(f"{source} line {number}: a second subcircuit")
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) != 5:
                continue
            drain, gate, origin, bulk, model = plain
            nets = tuple(net.split("__")[0].lower() for net in (drain, gate, origin, bulk))
            found[keyword] = (model.lower(), *nets)
            width = [float(match.group(1)) for match in map(WIDTH.match, words) if match]
            if len(width) != 1:
                raise ProbeError(f"{source} line {number}: device {words[0]} has no width in um")
            widths[keyword] = width[0]
    if not found:
        raise ProbeError(f"{source}: no four-terminal device in a subcircuit")
    return found, widths


def extracted_names(schematic, extracted, name):
    """the extracted devices that make up the schematic instance: its fingers, drawn either way
    round. Parallel units of the schematic share their extracted devices in equal shares, in
    order, and the devices of each share must add up to the unit's width"""
    (schematic, schematic_widths), (extracted, extracted_widths) = schematic, extracted
    if name not in schematic:
        raise ProbeError(f"the schematic has no device {name}")
    model, drain, gate, origin, bulk = schematic[name]
    twins = [other for other, item in schematic.items() if item == schematic[name]]
    matches = [
        other for other, item in extracted.items()
        if item[0] == model and item[2] == gate and item[4] == bulk and {item[1], item[3]} == {drain, origin}
    ]
    if not matches or len(matches) % len(twins):
        raise ProbeError(
            f"{name} ({model} {drain} {gate} {origin}) is {len(twins)} units in the schematic and "
            f"{len(matches)} devices in the extraction"
        )
    share = len(matches) // len(twins)
    index = twins.index(name)
    chosen = matches[index * share:(index + 1) * share]
    width = sum(extracted_widths[other] for other in chosen)
    if abs(width - schematic_widths[name]) > 0.01 * schematic_widths[name]:
        raise ProbeError(f"{name} is {schematic_widths[name]:g} um wide in the schematic and {width:g} um in the extraction")
    return chosen


def translate(deck, schematic, extracted):
    """the deck with every probe of a schematic device replaced: in a save line by the probes of
    its extracted devices, elsewhere by their sum. PSP gives ids in the direction of the device's
    own current whichever terminal the netlist names drain, so the fingers add up"""
    lines, saving = [], False
    for line in deck.splitlines():
        stripped = line.strip().lower()
        saving = stripped.startswith("save") or (saving and stripped.startswith("+"))

        def replace(match):
            parts = extracted_names(schematic, extracted, match.group(1).lower())
            probes = [f"@n.xdut.{name}.{match.group(2)}[{match.group(3)}]" for name in parts]
            return " ".join(probes) if saving else "(" + " + ".join(probes) + ")"

        lines.append(PROBE.sub(replace, line))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench that probes devices on sign-off's extracted netlist")
    parser.add_argument("--bench", required=True, help="the deck as written for the schematic")
    parser.add_argument("--schematic", required=True, help="the cell's schematic netlist")
    arguments = parser.parse_args(argv)

    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"probes: {error.args[0]} is not set; sign-off runs this as a command bench", file=sys.stderr)
        return 2
    try:
        paths = [Path(arguments.bench), Path(arguments.schematic), Path(header), Path(netlist)]
        texts = [path.read_text() for path in paths]
        schematic = devices(texts[1], arguments.schematic)
        extracted = devices(texts[3], netlist)
        lines = translate(texts[0], schematic, extracted).splitlines()
    except (OSError, ProbeError) as error:
        print(f"probes: {error}", file=sys.stderr)
        return 2

    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    try:
        output = sweep.simulate(deck, folder)
    except RuntimeError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    log = (Path(folder) / "ngspice.log").read_text()
    figures = FIGURE.findall(output)
    if "Error" in log or not figures:
        print(f"probes: the run in {folder} failed or printed no figure", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
