from cells import amp
from protrace.caparray import CapArrayParams

NAME = "miller_caps"


def members(sizing=amp.PARAMS, name=NAME):
    """the capacitors of one cap_array primitive of the amplifier, all of one unit size"""
    primitive = next((item for item in sizing.primitives if item.name == name), None)
    if primitive is None or primitive.form != "cap_array":
        raise ValueError(f"{name}: the amplifier has no cap_array primitive of that name")
    capacitors = [sizing.device(member) for member in primitive.members]
    sizes = {(item.w, item.l) for item in capacitors}
    if len(sizes) != 1:
        raise ValueError(f"{name}: {', '.join(item.name for item in capacitors)} have units of different sizes {sorted(sizes)}")
    return capacitors


def params(sizing=amp.PARAMS):
    capacitors = members(sizing)
    return CapArrayParams(
        name=NAME,
        w=capacitors[0].w,
        l=capacitors[0].l,
        capacitors=tuple((item.name, item.plus, item.minus, item.units) for item in capacitors),
        # each capacitor wraps its own output device, so their ratio sets no figure: side by side,
        # without dummies, only their wiring is kept alike
        common_centroid=False,
        dummies=0,
        ring_net="VSS",
    )


PARAMS = params()
