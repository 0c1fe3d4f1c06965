from dataclasses import dataclass

from protrace import tech

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
LIBRARY = "SG13_dev"


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    kind: str
    w: float
    l: float
    ng: int = 1

    def __post_init__(self):
        check_mos(self.kind, self.w, self.l, self.ng)

    @property
    def finger_w(self):
        return round(self.w / self.ng, 6)

    @property
    def pcell(self):
        return PCELLS[self.kind]

    def pcell_params(self):
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": str(self.ng)}

    def spice_params(self):
        return f"w={self.w:g}u l={self.l:g}u ng={self.ng}"


def check_mos(kind, w, l, ng):
    """refuse the sizes that the kit's PCells draw broken or that have no model"""
    if kind not in PCELLS:
        raise DeviceError(f"unknown device {kind!r}; expected one of {', '.join(PCELLS)}")
    name = PCELLS[kind]
    min_w = tech.um(tech.rule(f"{name}_minW"))
    min_l = tech.um(tech.rule(f"{name}_minL"))
    max_l = tech.um(tech.rule(f"{name}_maxL"))
    if not isinstance(ng, int) or ng < 1:
        raise DeviceError(f"{kind}: finger count {ng!r} must be a positive integer")
    if not tech.on_grid(l) or not min_l <= l <= max_l:
        raise DeviceError(f"{kind}: l = {l} um must lie on the 5 nm grid within {min_l} to {max_l} um")
    finger = w / ng

    # the PCell leaves out the contacts of such a finger and KLayout goes on
    if finger < 0.3 and not tech.on_grid(finger, 0.01):
        raise DeviceError(f"{kind}: finger width {finger:.4f} um under 0.3 um must be a multiple of 10 nm")
    if finger < min_w - 1e-9:
        raise DeviceError(f"{kind}: finger width {finger:.4f} um is below the minimum {min_w} um")
    if not tech.on_grid(finger):
        raise DeviceError(f"{kind}: finger width {finger:.4f} um is off the 5 nm grid")


@dataclass(frozen=True)
class Rppd:
    """one rppd unit, straight (b=0); its third terminal is the bulk"""

    w: float
    l: float
    kind = "rppd"
    pcell = "rppd"

    def __post_init__(self):
        check_rppd(self.w, self.l)

    def pcell_params(self):
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "b": "0"}

    def spice_params(self):
        return f"w={self.w:g}u l={self.l:g}u b=0"


def _check_side(kind, name, value, minimum, maximum):
    """one side of a passive unit against the kit's limits (rule names) and the 5 nm grid"""
    low, high = (tech.um(tech.rule(rule)) for rule in (minimum, maximum))
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise DeviceError(f"{kind}: {name} = {value!r} must be a number of um")
    if value < low - 1e-9:
        raise DeviceError(f"{kind}: {name} = {value:g} um is below the kit's minimum of {low:g} um ({minimum})")
    if value > high + 1e-9:
        raise DeviceError(f"{kind}: {name} = {value:g} um is above the kit's maximum of {high:g} um ({maximum})")
    if not tech.on_grid(value):
        raise DeviceError(f"{kind}: {name} = {value:g} um is off the 5 nm grid")


def check_rppd(w, l):
    """refuse rppd sizes outside the kit's limits or off the grid"""
    for name, value in (("w", w), ("l", l)):
        _check_side("rppd", name, value, f"rppd_min{name.upper()}", f"rppd_max{name.upper()}")


@dataclass(frozen=True)
class Cmim:
    """a cap_cmim unit: MIM between a Metal5 bottom plate and a TopMetal1 top plate"""

    w: float
    l: float

    kind = "cap_cmim"
    pcell = "cmim"

    def __post_init__(self):
        check_cmim(self.w, self.l)

    @property
    def area(self):
        return round(self.w * self.l, 6)

    def pcell_params(self):
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u"}

    def spice_params(self):
        return f"w={self.w:g}u l={self.l:g}u"


def check_cmim(w, l):
    """refuse the MIM sizes that the kit's rules or its PCell limits do not allow"""
    for name, value in (("w", w), ("l", l)):
        _check_side("cap_cmim", name, value, "cmim_minLW", "cmim_maxLW")
    min_area = tech.rule("Mim_f")
    max_area = tech.rule("Mim_g")
    if w * l < min_area - 1e-9:
        raise DeviceError(f"cap_cmim: {w:g} x {l:g} um is below the kit's least MIM area of {min_area:g} um2 (MIM.f)")
    if w * l > max_area + 1e-9:
        raise DeviceError(f"cap_cmim: {w:g} x {l:g} um is above the kit's largest MIM area of {max_area:g} um2 (MIM.g)")


def pcell(layout, device):
    """the kit's PCell for a device, as a static cell of layout; needs klayout -zz with the kit's KLAYOUT_PATH"""
    import klayout.db as db

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise DeviceError(f"PCell library {LIBRARY} is not loaded; run under klayout -zz with KLAYOUT_PATH at the kit")
    variant = layout.create_cell(device.pcell, LIBRARY, device.pcell_params())
    if variant is None:
        raise DeviceError(f"PCell {device.pcell} could not be created")
    return variant
