import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from protrace.sizing.tables import GENERATOR, HEADER

DECK = Path(__file__).with_name("gmid.sp")
POLARITIES = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}
TEMPERATURES_C = {"tt": 27, "ss": 85, "ff": -40}
LENGTHS_UM = (0.45, 0.6, 1, 2, 4)
DRAINS_V = (0.3, 0.8, 1.65)
GATES_V = tuple(round(0.2 + 0.025 * step, 6) for step in range(125))
WIDTH_UM = 10
OUTPUT = "sweep.txt"

# grid noise allowed in the swept voltages and lengths ngspice reports back
SNAP = 1e-6


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def deck(device, corner):
    text = DECK.read_text()
    fills = (
        (r"^(\.lib \S+/cornerMOShv\.lib) mos_tt$", rf"\1 mos_{corner}"),
        (r"^\.temp 27$", f".temp {TEMPERATURES_C[corner]}"),
        (r"^\.param polarity=1$", f".param polarity={POLARITIES[device]}"),
    )
    for pattern, line in fills:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{DECK}: expected one line matching {pattern}, found {count}")
    return text.replace("sg13_hv_nmos", device)


def simulate(text, folder, name="gmid.sp", osdi=()):
    """run one ngspice batch job in its own folder, returning its standard output; osdi names
    compiled modules to load beside the kit's"""
    # the kit's .spiceinit loads the osdi models from $PDK_ROOT/$PDK, and PDK is
    # often left at another kit in the shell, so it is set here for the run
    kit = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    if osdi:
        with open(folder / ".spiceinit", "a") as spiceinit:
            spiceinit.writelines(f"osdi '{Path(module).resolve()}'\n" for module in osdi)
    (folder / name).write_text(text)

    result = subprocess.run(
        ["ngspice", "-b", name], cwd=folder, env=environment,
        capture_output=True, text=True,
    )
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} with status {result.returncode}, see ngspice.log")
    return result.stdout


def read_output(path):
    names, rows = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "v-sweep":
            names = [re.sub(r"^@n\.xm1\.n\w+\[(\w+)\]$", r"\1", word) for word in words]
            continue
        if names is None or len(words) != len(names):
            raise ValueError(f"{path}: unexpected line {line!r}")
        rows.append(dict(zip(names, map(float, words))))
    return rows


def snap(value, grid, name):
    nearest = min(grid, key=lambda point: abs(point - value))
    if abs(nearest - value) > SNAP:
        raise ValueError(f"ngspice swept {name} {value}, which is not on the grid {grid[0]} to {grid[-1]}")
    return nearest


def points(device, corner, rows):
    table = {}
    for row in rows:
        length = snap(row["l"] * 1e6, LENGTHS_UM, "length")
        drain = snap(abs(row["v(d)"] - row["v(s)"]), DRAINS_V, "vds")
        gate = snap(abs(row["v(g)"] - row["v(s)"]), GATES_V, "vgs")
        if abs(row["w"] * 1e6 - WIDTH_UM) > SNAP:
            raise ValueError(f"ngspice ran width {row['w']}, expected {WIDTH_UM} um")

        # psp's cgg is the intrinsic part only; the gate's total adds the overlaps
        current, gm, gds = abs(row["ids"]), abs(row["gm"]), abs(row["gds"])
        cgg = abs(row["cgg"]) + abs(row["cgsol"]) + abs(row["cgdol"]) + abs(row["lp_cgbov"])
        if min(current, gm, gds, cgg) <= 0:
            raise ValueError(f"zero current, conductance or capacitance at l {length} um, vds {drain} V, vgs {gate} V")

        table[length, drain, gate] = (
            device, corner, TEMPERATURES_C[corner], length, drain, gate,
            current / WIDTH_UM, gm / current, gm / gds, gm / (2 * math.pi * cgg),
            abs(row["vth"]), cgg / WIDTH_UM,
        )

    expected = len(LENGTHS_UM) * len(DRAINS_V) * len(GATES_V)
    if len(table) != expected or len(rows) != expected:
        raise ValueError(f"ngspice gave {len(rows)} rows for {len(table)} grid points, expected {expected}")
    return [table[key] for key in sorted(table)]


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as file:
        file.write(GENERATOR + "\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(HEADER)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.6g}" for value in row])
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m protrace.sizing.sweep", description="gm/ID table of one device at one corner")
    parser.add_argument("--device", required=True, choices=sorted(POLARITIES))
    parser.add_argument("--corner", required=True, choices=sorted(TEMPERATURES_C))
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    # the deck appends to its output, so a run starts from an empty folder
    folder = args.out.parent / f"run_{args.device}_{args.corner}"
    shutil.rmtree(folder, ignore_errors=True)

    start = time.monotonic()
    simulate(deck(args.device, args.corner), folder)
    if not (folder / OUTPUT).is_file():
        raise SystemExit(f"ngspice wrote no {OUTPUT} in {folder}, see ngspice.log")
    table = points(args.device, args.corner, read_output(folder / OUTPUT))
    write(args.out, table)
    print(f"{args.out}: {len(table)} points in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
