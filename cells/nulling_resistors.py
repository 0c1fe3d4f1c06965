from cells import amp
from protrace import resarray

# RZ1 and RZ2 in one ABBA row, sized and connected as the amplifier's parameter object has them
PARAMS = resarray.from_primitive(amp.PARAMS, "nulling_resistors")
