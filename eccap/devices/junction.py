import re

import lmfit
import numpy as np

from .. import ngspice
from .sweep import lookup

UM = 1e-6
DIFFUSION_LENGTHS = (0.3, 0.6, 1.2)  # Ls, um
CARD = ("toxe", "dlc", "cjd", "cjswd", "cjswgd", "cgso", "cf")


class JunctionError(RuntimeError):
    pass


def sizes(flavour_name):
    flavour = lookup(flavour_name)
    return [(w, ls) for w in flavour.widths[1:5] for ls in DIFFUSION_LENGTHS], flavour.lengths[0]


def deck(flavour_name, corner, kit=None):
    points, length = sizes(flavour_name)
    devices, prints = [], []
    for index, (w, ls) in enumerate(points):
        area, perimeter = w * ls, 2 * (w + ls)
        devices.append(f"xj{index} d g s b sky130_fd_pr__{flavour_name} w={w:g} l={length:g} "
                       f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
        prints.append(f"let capbd{index} = @m.xj{index}.msky130_fd_pr__{flavour_name}[capbd]")
        prints.append(f"echo result capbd{index} $&capbd{index}")
    return ngspice.render("junction_op.sp", flavour=flavour_name, corner=corner.name,
                          header=ngspice.header(corner, kit), devices="\n".join(devices),
                          prints="\n".join(prints))


def card(log):
    """Model parameters that showmod printed for the bin of the first device."""
    values = {}
    for name in CARD:
        found = re.search(rf"^\s*{name}\s+([-+0-9.eE]+)\s*$", log, re.M)
        if not found:
            raise JunctionError(f"showmod printed no value of {name}")
        values[name] = float(found.group(1))
    return values


def measure(flavour_name, corner, kit=None):
    points, length = sizes(flavour_name)
    names = [f"capbd{index}" for index in range(len(points))]
    result, log = ngspice.run(deck(flavour_name, corner, kit), names, with_log=True)
    capacitances = np.array([result[name][0] for name in names])
    return points, length, capacitances, card(log)


def plate_and_sidewall(cj, cjsw, w, ls):
    return cj * w * ls + cjsw * (2 * ls + w)


def fit(points, capacitances):
    """Cj (F/m^2) and Cjsw (F/m) of the simple model fitted to zero-bias drain junctions."""
    if len(points) < 3 or not np.all(np.isfinite(capacitances)) or np.any(capacitances <= 0):
        raise JunctionError("junction fit needs at least three finite, positive capacitances")
    widths = np.array([w for w, _ in points]) * UM
    lengths = np.array([ls for _, ls in points]) * UM
    guess = lmfit.Parameters()
    guess.add("cj", value=1e-3, min=0)
    guess.add("cjsw", value=1e-10, min=0)

    def residual(values):
        model = plate_and_sidewall(values["cj"], values["cjsw"], widths, lengths)
        return (model - capacitances) / capacitances

    result = lmfit.minimize(residual, guess, method="least_squares")
    if not result.success:
        raise JunctionError(f"junction fit did not converge: {result.message}")
    cj, cjsw = result.params["cj"].value, result.params["cjsw"].value
    errors = np.abs(residual(result.params))
    return cj, cjsw, float(np.median(errors)), float(np.max(errors))
