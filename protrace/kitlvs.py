import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from protrace import cdl, tech

MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


class KitLvsError(Exception):
    pass


def deck_path():
    return tech.klayout_path() / "tech" / "lvs" / "run_lvs.py"


def _device(device):
    sizes = ", ".join(
        f"{definition.name} {device.parameter(definition.id()):g}"
        for definition in device.device_class().parameter_definitions()
        if definition.is_primary
    )
    return f"{device.expanded_name()} ({device.device_class().name.lower()}: {sizes})"


def _name(item):
    return item.expanded_name()


def _pair(kind, layout, schematic, describe):
    if layout is None:
        return f"{kind} {describe(schematic)} of the schematic has no match in the layout"
    if schematic is None:
        return f"{kind} {describe(layout)} of the layout has no match in the schematic"
    return f"{kind} {describe(layout)} of the layout does not match {describe(schematic)} of the schematic"


def first_error(lvsdb):
    """the first unmatched device, net or pin of the deck's cross-reference, or None"""
    import klayout.db as db

    match = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    database = db.LayoutVsSchematic()
    try:
        database.read(str(lvsdb))
    except RuntimeError as error:
        raise KitLvsError(f"{lvsdb}: unreadable ({error})") from None
    xref = database.xref()
    if xref is None or xref.circuit_count() == 0:
        raise KitLvsError(f"{lvsdb}: no cross-reference")
    for pair in xref.each_circuit_pair():
        circuit = (pair.first() or pair.second()).name
        for kind, items, describe in (
            ("device", xref.each_device_pair(pair), _device),
            ("net", xref.each_net_pair(pair), _name),
            ("pin", xref.each_pin_pair(pair), _name),
        ):
            for item in items:
                if item.status() not in match:
                    return f"{circuit}: " + _pair(kind, item.first(), item.second(), describe)
        if pair.status() not in match:
            return f"{circuit}: the circuits do not match"
    return None


def verdict(log_text, lvsdb):
    """the deck's log line and its cross-reference must both say match; either alone is a failure"""
    said = MATCH in log_text
    denied = MISMATCH in log_text
    if said == denied:
        raise KitLvsError("the deck's log gives no verdict" if not said else "the deck's log gives both verdicts")
    error = first_error(lvsdb)
    if said and error is None:
        return None
    if error is None:
        lines = [line.split("ERROR", 1)[1].lstrip(" :") for line in log_text.splitlines() if "ERROR" in line and MISMATCH not in line]
        error = lines[0] if lines else "the deck reports a mismatch that its cross-reference does not show"
    return error


def run(cell, gds, view, run_dir, deck=None):
    """the kit's deck, unedited, on one cell in a run folder of its own; returns the report"""
    gds, view, run_dir = Path(gds), Path(view), Path(run_dir)
    deck = Path(deck) if deck else deck_path()
    for path, what in ((gds, "layout"), (view, "CDL view")):
        if not path.is_file():
            raise KitLvsError(f"{cell}: no {what} {path}")
    try:
        name, devices = cdl.check(view.read_text(), str(view))
    except (cdl.CdlError, UnicodeDecodeError) as error:
        raise KitLvsError(f"{cell}: {error}") from None
    if name != cell:
        raise KitLvsError(f"{cell}: the CDL view holds subcircuit {name}")
    if not deck.is_file():
        raise KitLvsError(f"{cell}: the kit's LVS deck {deck} cannot start: no such file")

    if run_dir.exists():
        shutil.rmtree(run_dir)
    scratch = run_dir / "tmp"
    scratch.mkdir(parents=True)

    # the deck needs no PCell library, and a klayout that loads one writes into the temporary folder
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    environment["TMPDIR"] = str(scratch.resolve())
    command = [
        sys.executable, str(deck), f"--layout={gds.resolve()}", f"--netlist={view.resolve()}",
        f"--topcell={cell}", f"--run_dir={run_dir.resolve()}",
    ]
    start = time.monotonic()
    try:
        finished = subprocess.run(command, cwd=run_dir, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise KitLvsError(f"{cell}: the kit's LVS deck cannot start: {error}") from None
    seconds = time.monotonic() - start
    (run_dir / "deck.out").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        lines = [line for line in (finished.stdout + finished.stderr).splitlines() if "ERROR" in line or "Error" in line]
        raise KitLvsError(f"{cell}: the kit's LVS deck exited with {finished.returncode}: {lines[0] if lines else 'no error line'}")

    log, lvsdb = run_dir / f"{gds.stem}.log", run_dir / f"{gds.stem}.lvsdb"
    for path in (log, lvsdb):
        if not path.is_file():
            raise KitLvsError(f"{cell}: the deck wrote no {path.name}")
    error = verdict(log.read_text(), lvsdb)
    return {
        "cell": cell,
        "match": error is None,
        "first_error": error,
        "schematic_devices": devices,
        "deck": str(deck),
        "seconds": round(seconds, 2),
        "run_dir": str(run_dir),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the kit's KLayout LVS deck on one cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--report", required=True)
    parser.add_argument("--deck", help="the deck's run_lvs.py, by default the kit's")
    arguments = parser.parse_args(argv)

    report = Path(arguments.report)
    report.unlink(missing_ok=True)
    try:
        result = run(arguments.cell, arguments.gds, arguments.cdl, arguments.run_dir, arguments.deck)
    except (KitLvsError, tech.TechError) as error:
        print(f"kit LVS FAILED: {error}")
        return 1
    if not result["match"]:
        print(f"kit LVS FAILED: {arguments.cell} does not match its CDL view: {result['first_error']}")
        return 1
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(result, indent=1) + "\n")
    print(f"kit LVS: pass, {arguments.cell} matches its CDL view of {result['schematic_devices']} devices ({result['seconds']:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
