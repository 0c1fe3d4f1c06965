import concurrent.futures
import re
from dataclasses import dataclass
from pathlib import Path

from protrace.sizing import sweep

FIGURE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    @property
    def label(self):
        return f"{self.process} {self.temp:g} C {self.vdd:g} V, res {self.res}, cap {self.cap}"


# the sign-off corners of the specification
SIGNOFF = (
    Corner("tt", "tt", 3.3, 27, "typ", "typ"),
    Corner("slow_hot", "ss", 3.3, 85, "wcs", "wcs"),
    Corner("fast_cold", "ff", 3.3, -40, "bcs", "bcs"),
)


def header(corner, params):
    models = sweep.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [
        f"* {corner.name}: {corner.label}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".param {name}={value:g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def deck(netlist, bench, corner, params):
    """a bench deck at one corner: its title line is dropped and each of its own .param lines for
    a swept name is replaced, since ngspice keeps the first definition of a parameter"""
    lines = bench.splitlines()[1:]
    for name in params:
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=", re.I)
        found = [line for line in lines if pattern.match(line)]
        if len(found) != 1:
            raise RunError(f"bench: expected one .param {name} line, found {len(found)}")
        lines = [line for line in lines if not pattern.match(line)]
    return header(corner, params) + f".include {Path(netlist).resolve()}\n" + "\n".join(lines) + "\n"


def figures(stdout, names, source):
    """the printed value of each name, refusing a name that is missing, printed twice or not a number"""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"{source}: {name} is not a number: {match.group(2)!r}") from None
            if name in found:
                raise RunError(f"{source}: {name} is printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{source}: no value for {', '.join(missing)}")
    return found


def simulate(text, folder, names, osdi=()):
    stdout = sweep.simulate(text, folder, name="run.sp", osdi=osdi)
    return figures(stdout, [name.lower() for name in names], Path(folder) / "ngspice.log")


def run_all(jobs, workers, progress=None):
    """jobs: key to (deck text, folder, names) or (deck text, folder, names, osdi); one ngspice
    process per job, each in its own folder"""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, *job): key for key, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            results[key] = future.result()
            if progress:
                progress(key, results[key], len(results), len(jobs))
    return {key: results[key] for key in jobs}
