from cells import amp
from protrace import primitives

PARAMS = primitives.from_block(amp.PARAMS, "mirror_bias_p")
