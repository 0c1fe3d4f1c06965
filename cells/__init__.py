import importlib

CELLS = ("pair_hvn", "pair_hvp")


def params(name):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; cells are {', '.join(CELLS)}")
    return importlib.import_module(f"cells.{name}").PARAMS


def matched_arguments(name):
    return " ".join("--matched " + ",".join(f"{net}:{units}" for net, units in declared) for declared in params(name).array().matched)
