from cells import amp, miller_caps, nulling_resistors
from protrace import comp

# both Miller branches: the cap array and the resistor array joined by the channel router
PARAMS = comp.from_block(amp.PARAMS, miller_caps.PARAMS, nulling_resistors.PARAMS)
