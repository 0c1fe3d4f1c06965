import functools
import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KITS = {"ihp-sg13g2": "sg13g2"}
GRID_UM = 0.005
ROUTING_PITCH_UM = 0.5
DBU_UM = 0.001


class TechError(Exception):
    pass


def kit_root(kit="ihp-sg13g2"):
    if kit not in KITS:
        raise TechError(f"unknown kit {kit!r}; protrace supports {', '.join(KITS)}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise TechError(f"kit {kit} not found under {root.parent} (set PDK_ROOT)")
    return root


def klayout_path(kit="ihp-sg13g2"):
    return kit_root(kit) / "libs.tech" / "klayout"


@functools.cache
def layer_map(kit="ihp-sg13g2"):
    """name.purpose -> (layer, datatype), from the kit's layer properties"""
    path = klayout_path(kit) / "tech" / f"{KITS[kit]}.lyp"
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise TechError(f"cannot read layer properties {path}: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    if "Metal1.drawing" not in layers:
        raise TechError(f"{path} holds no Metal1.drawing layer")
    return layers


def layer(name, purpose="drawing", kit="ihp-sg13g2"):
    key = f"{name}.{purpose}"
    try:
        return layer_map(kit)[key]
    except KeyError:
        raise TechError(f"layer {key} is not in the kit's layer properties") from None


@functools.cache
def rules(kit="ihp-sg13g2"):
    """design rules and device limits from the PCell library's technology file"""
    path = klayout_path(kit) / "python" / f"{KITS[kit]}_pycell_lib" / f"{KITS[kit]}_tech.json"
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise TechError(f"cannot read technology parameters {path}: {error}") from None


def rule(name, kit="ihp-sg13g2"):
    value = rules(kit).get(name)
    if value is None:
        raise TechError(f"rule {name} is not in the kit's technology parameters")
    return value


def um(value):
    """a kit value such as '0.45u' or 0.45, in um"""
    if isinstance(value, str):
        value = value.strip()
        scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(value[-1:], None)
        return round(float(value[:-1]) * scale if scale else float(value) * 1e6, 6)
    return float(value)


def to_dbu(value_um):
    return int(round(value_um / DBU_UM))


def on_grid(value_um, pitch_um=GRID_UM):
    return abs(value_um / pitch_um - round(value_um / pitch_um)) < 1e-6
