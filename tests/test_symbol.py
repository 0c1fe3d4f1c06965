import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from protrace.amplifier import PORTS

ROOT = Path(__file__).resolve().parents[1]
SYMBOLS = ROOT / "views" / "symbols"
SCHEMATIC = ROOT / "tests" / "cases" / "amp_symbol.sch"
SUBCIRCUIT = ROOT / "views" / "spice" / "amp.spice"
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "INP": "in", "INN": "in", "OUT": "out", "IBIAS": "in"}
PIN_BOX = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}")


class PinMismatch(Exception):
    pass


def subckt_ports(path, name):
    if not path.is_file():
        raise PinMismatch(f"no subcircuit file at {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise PinMismatch(f".subckt {name} in {path.name} lists no ports")
            return ports
    raise PinMismatch(f"no .subckt {name} in {path.name}")


def instance_call(path, instance):
    if not path.is_file():
        raise PinMismatch(f"no netlist at {path}")
    calls = [line.split() for line in path.read_text().splitlines() if line.split()[:1] == [instance]]
    if len(calls) != 1:
        raise PinMismatch(f"{path.name} has {len(calls)} lines for {instance}, not one")
    words = [word for word in calls[0] if "=" not in word]
    return words[1:-1], words[-1]


def compare_pins(netlist, subcircuit, instance="x1", name="amp"):
    nodes, model = instance_call(netlist, instance)
    ports = subckt_ports(subcircuit, name)
    problems = []
    if model != name:
        problems.append(f"{instance} calls {model}, not {name}")
    if len(nodes) != len(ports):
        problems.append(f"{instance} has {len(nodes)} nodes for {len(ports)} ports")
    problems += [f"port {port} gets {node}" for port, node in zip(ports, nodes) if port != node]
    if problems:
        raise PinMismatch("; ".join(problems))
    return ports


def symbol_pins(path):
    pins = []
    for line in path.read_text().splitlines():
        match = PIN_BOX.fullmatch(line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            attributes = dict(item.split("=", 1) for item in match[5].split())
            pins.append((attributes["name"], attributes.get("dir"), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def swap_pins(text, first, second):
    lines = text.splitlines(keepends=True)
    rows = {}
    for i, line in enumerate(lines):
        match = PIN_BOX.fullmatch(line.rstrip("\n"))
        if match:
            rows[re.search(r"\bname=(\S+)", match[5])[1]] = i
    a, b = rows[first], rows[second]
    lines[a], lines[b] = lines[b], lines[a]
    return "".join(lines)


def netlist(folder, symbols):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")

    # own HOME, since xschem writes recent_files into ~/.xschem
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = folder / "xschemrc"
    # set, not append: xschem sources its shared xschemrc before this one
    rcfile.write_text(
        f"set XSCHEM_LIBRARY_PATH {{{symbols}}}\n"
        "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
    )
    output = folder / "netlist"
    output.mkdir()

    command = [
        xschem, "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(rcfile),
        "--tcl", "set undo_type memory",
        "-o", str(output),
        "-N", "amp_symbol.spice",
        str(SCHEMATIC),
    ]
    try:
        run = subprocess.run(
            command, cwd=folder, env={**os.environ, "HOME": str(home)},
            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60,
        )
    except subprocess.TimeoutExpired:
        pytest.fail("xschem did not finish the netlist within 60 s")
    assert run.returncode == 0, f"xschem exited with {run.returncode}:\n{run.stdout}{run.stderr}"

    path = output / "amp_symbol.spice"
    assert path.is_file(), f"xschem wrote no netlist:\n{run.stdout}{run.stderr}"
    return path


@pytest.fixture(scope="module")
def amp_netlist(tmp_path_factory):
    return netlist(tmp_path_factory.mktemp("symbol"), SYMBOLS)


def test_instance_follows_the_subckt_port_order(amp_netlist):
    assert compare_pins(amp_netlist, SUBCIRCUIT) == list(PORTS)
    assert instance_call(amp_netlist, "x1") == (list(PORTS), "amp")


def test_pin_directions():
    pins = symbol_pins(SYMBOLS / "amp.sym")
    assert [pin[0] for pin in pins] == list(PORTS)
    assert {name: direction for name, direction, _, _ in pins} == DIRECTIONS


def test_pins_sit_on_the_grid():
    for name, _, x, y in symbol_pins(SYMBOLS / "amp.sym"):
        assert x % 10 == 0 and y % 10 == 0, f"{name} at {x}, {y}"


def test_swapped_supplies_are_caught(tmp_path):
    symbols = tmp_path / "symbols"
    symbols.mkdir()
    text = (SYMBOLS / "amp.sym").read_text()
    (symbols / "amp.sym").write_text(swap_pins(text, "VDD", "VSS"))

    swapped = netlist(tmp_path, symbols)
    assert instance_call(swapped, "x1")[0][:2] == ["VSS", "VDD"]
    with pytest.raises(PinMismatch, match="port VDD gets VSS; port VSS gets VDD$"):
        compare_pins(swapped, SUBCIRCUIT)


def test_missing_netlist_is_caught(tmp_path):
    with pytest.raises(PinMismatch, match="no netlist"):
        compare_pins(tmp_path / "amp_symbol.spice", SUBCIRCUIT)


def test_subckt_without_ports_is_caught(amp_netlist, tmp_path):
    garbled = tmp_path / "amp.spice"
    garbled.write_text(".subckt amp\n.ends amp\n")
    with pytest.raises(PinMismatch, match="lists no ports"):
        compare_pins(amp_netlist, garbled)


def test_two_instance_lines_are_caught(amp_netlist, tmp_path):
    doubled = tmp_path / "amp_symbol.spice"
    text = amp_netlist.read_text()
    call = next(line for line in text.splitlines() if line.startswith("x1 "))
    doubled.write_text(f"{text}\n{call}\n")
    with pytest.raises(PinMismatch, match="2 lines for x1"):
        compare_pins(doubled, SUBCIRCUIT)
