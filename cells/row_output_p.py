from cells import amp
from protrace import primitives

PARAMS = primitives.from_block(amp.PARAMS, "row_output_p")
