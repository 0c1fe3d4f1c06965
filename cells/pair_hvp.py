from cells import amp
from protrace import pair

# own well with the bulk on the common source
PARAMS = pair.from_block(amp.PARAMS, "pair_hvp", pattern="cross")
