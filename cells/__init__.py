import importlib

CELLS = (
    "pair_hvn", "pair_hvp",
    "mirror_bias_n",
    "mirror_bias_p",
    "mirror_switch_n",
    "mirror_switch_p",
    "mirror_sum_n",
    "row_cascode_p",
    "row_cascode_n",
    "row_classab_p",
    "row_classab_n",
    "row_output_p",
    "row_output_n",
    "nulling_resistors",
    "miller_caps",
    "comp",
    "amp",
)

# amp.py holds the sizing that every primitive reads, so the block's own module has another name
MODULES = {"amp": "amp_block"}


def params(name):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; cells are {', '.join(CELLS)}")
    return importlib.import_module(f"cells.{MODULES.get(name, name)}").PARAMS


def source(name):
    return f"cells/{MODULES.get(name, name)}.py"


def matched_arguments(name):
    """the own checks' arguments for the matched sets that a cell's parameter object declares"""
    sets = params(name).matched
    if not sets:
        return "--no-matched"
    return " ".join("--matched " + ",".join(f"{net}:{units}" for net, units in declared) for declared in sets)
