from cells import amp
from protrace import primitives

PARAMS = primitives.from_block(amp.PARAMS, "mirror_sum_n")
