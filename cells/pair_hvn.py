from cells import amp
from protrace import pair

PARAMS = pair.from_block(amp.PARAMS, "pair_hvn", pattern="abba")
