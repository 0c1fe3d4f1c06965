from cells import amp, comp, mirror_bias_n, mirror_bias_p, mirror_sum_n, mirror_switch_n, mirror_switch_p
from cells import pair_hvn, pair_hvp, row_cascode_n, row_cascode_p, row_classab_n, row_classab_p
from cells import row_output_n, row_output_p
from protrace import block

# PMOS rows at the top, NMOS rows below, comp at the output end; pair_hvn sits in the row
# beside row_cascode_p's channel so that the folding nodes F1 and F2 cross one channel less
FLOORPLAN = block.Floorplan(
    name="amp",
    rows=(
        block.Row(("mirror_bias_p", "pair_hvp", "comp"), faces="below"),
        block.Row(("mirror_switch_p", "row_cascode_p", "row_output_p", "row_classab_p"), faces="above"),
        block.Row(("row_cascode_n", "pair_hvn", "mirror_sum_n", "row_classab_n", "row_output_n"), faces="above"),
        block.Row(("mirror_bias_n", "mirror_switch_n"), faces="above"),
    ),
    ports=("INN", "INP", "OUT", "IBIAS"),
    twins=(("INN", "INP"), ("F1", "F2"), ("G1", "G2")),
    # the load current of the output runs from the output devices to the port
    widths={"OUT": 0.6},
)

PARTS = {
    module.PARAMS.name: module.PARAMS
    for module in (
        mirror_bias_p, mirror_switch_p, pair_hvp, row_cascode_p, row_classab_p, row_output_p,
        mirror_sum_n, row_classab_n, row_output_n, comp, mirror_bias_n, pair_hvn, mirror_switch_n, row_cascode_n,
    )
}

PARAMS = block.BlockParams("amp", amp.PARAMS, PARTS, FLOORPLAN)
