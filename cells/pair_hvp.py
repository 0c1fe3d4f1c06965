from protrace.devices import Mos
from protrace.pair import PairParams

# own well with the bulk on the common source; provisional: 6 uA per side at 0.15 uA/um
PARAMS = PairParams(
    name="pair_hvp",
    device=Mos("sg13_hv_pmos", w=10.0, l=1.0, ng=4),
    units=4,
    pattern="cross",
    ring="ntap",
    ring_net="TAIL",
    bulk="TAIL",
)
