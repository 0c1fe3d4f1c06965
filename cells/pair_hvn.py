from protrace.devices import Mos
from protrace.pair import PairParams

# provisional: 6 uA per side near gm/ID 15 at 0.6 uA/um
PARAMS = PairParams(
    name="pair_hvn",
    device=Mos("sg13_hv_nmos", w=2.5, l=1.0, ng=2),
    units=4,
    pattern="abba",
    ring="ptap",
    ring_net="VSS",
    bulk="VSS",
)
