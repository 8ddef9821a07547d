from dataclasses import dataclass

CUTOFF, LINEAR, SATURATION = "cutoff", "linear", "saturation"
REGIONS = (CUTOFF, LINEAR, SATURATION)


@dataclass(frozen=True)
class Parameters:
    """The simple model of Parasitics I, in SI units."""
    co: float           # gate-source and gate-drain overlap per width, F/m
    co_bulk: float      # gate-bulk overlap per length (Co'), F/m
    cox: float          # F/m^2
    delta_l: float      # L - Leff, m
    cj: float = 0.0     # junction bottom plate, F/m^2
    cjsw: float = 0.0   # junction sidewall, F/m


def overlap(parameters, w, l):
    """Cgso, Cgdo and Cgbo (section "MOS structure capacitances")."""
    return parameters.co * w, parameters.co * w, parameters.co_bulk * l


def channel(parameters, w, l, region):
    """Channel capacitance to bulk, source and drain by region (section "Channel capacitance")."""
    gate = parameters.cox * w * (l - parameters.delta_l)
    if region == CUTOFF:
        return {"cgb": gate, "cgs": 0.0, "cgd": 0.0}
    if region == LINEAR:
        return {"cgb": 0.0, "cgs": gate / 2, "cgd": gate / 2}
    if region == SATURATION:
        return {"cgb": 0.0, "cgs": 2 * gate / 3, "cgd": 0.0}
    raise ValueError(f"unknown region {region!r}")


def junction(parameters, w, ls):
    """Bottom plate and sidewall of a diffusion W wide and Ls long (section "Junction capacitances")."""
    return parameters.cj * w * ls, parameters.cjsw * (2 * ls + w)


def terms(parameters, w, l, region, ls=0.0):
    """Cgs, Cgd, Cgb, Cdb and Csb of one device."""
    cgso, cgdo, cgbo = overlap(parameters, w, l)
    intrinsic = channel(parameters, w, l, region)
    bottom, sidewall = junction(parameters, w, ls)
    return {
        "cgs": cgso + intrinsic["cgs"],
        "cgd": cgdo + intrinsic["cgd"],
        "cgb": cgbo + intrinsic["cgb"],
        "cdb": bottom + sidewall,
        "csb": bottom + sidewall,
    }


def region(vgs, vds, vt):
    """Region of an nfet-normalised bias; a point on a boundary takes the higher-current side."""
    if vds < 0:
        raise ValueError("region is defined for Vds >= 0; swap drain and source first")
    if vgs < vt:
        return CUTOFF
    if vds < vgs - vt:
        return LINEAR
    return SATURATION
