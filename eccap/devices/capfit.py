import json
from dataclasses import dataclass, field
from pathlib import Path

import lmfit
import numpy as np

from .. import ngspice
from . import capmodel
from .capmodel import CUTOFF, LINEAR, SATURATION
from .sweep import lookup
from .table import DeviceTable

UM = 1e-6
THRESHOLD_CURRENT = 100e-9  # A per square (W/L), constant-current Vt
BAND = 0.1                  # V each side of Vt and of Vdsat, left to the bands
THRESHOLD_VDS = 0.1         # V, Vds at which Vt is taken
SUBSAMPLE = 2               # every second bias point of the table

DEPLETION, MODERATE, KNEE = "depletion", "moderate inversion", "knee"
FITTED = (LINEAR, SATURATION)
TERMS = ("cgs", "cgd", "cgb")


class FitError(RuntimeError):
    pass


@dataclass
class Point:
    w: float       # um
    l: float       # um
    vgs: float     # V, nfet-normalised
    vds: float
    vbs: float
    vt: float
    region: str
    bsim: dict = field(default_factory=dict)   # F, positive capacitances


def threshold(table, w, l, vds, vbs):
    """Constant-current Vt (nfet-normalised) of one grid size at one Vds and body bias."""
    sized = table.at_size(w, l, ["id"])
    p = table.polarity
    target = THRESHOLD_CURRENT * w / l
    level = int(np.argmin(np.abs(table.levels - vbs)))
    start = table.starts[level]
    axis = start + table.step * np.arange(table.window)
    currents = np.array([abs(sized.value("id", p * vgs, p * vds, p * vbs)) for vgs in axis])
    above = np.nonzero(currents >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise FitError(f"{table.flavour} W {w} L {l}: {target:.3g} A is not crossed inside the table")
    i = above[0]
    # log-linear between the two points that bracket the target
    fraction = np.log(target / currents[i - 1]) / np.log(currents[i] / currents[i - 1])
    return float(axis[i - 1] + fraction * table.step)


def classify(vgs, vds, vbs, vt):
    """Region of the notes' model, or the band that it has none for."""
    if vgs <= vbs:
        return CUTOFF             # gate at or below the bulk, nearest to accumulation in the table
    if vgs < vt - BAND:
        return DEPLETION
    if vgs <= vt + BAND:
        return MODERATE
    vdsat = vgs - vt
    if vds < vdsat - BAND:
        return LINEAR
    if vds > vdsat + BAND:
        return SATURATION
    return KNEE


def points(table, vmax=None):
    """Bias points at the reverse body bias nearest 0 V, Vds > 0, every size of the grid."""
    vmax = vmax or float(table.meta["vdd"])
    p = table.polarity
    level = int(np.argmin(np.abs(table.levels + 0.1)))
    vbs = float(table.levels[level])
    start = table.starts[level]
    axis = start + table.step * np.arange(0, table.window, SUBSAMPLE)
    result = []
    for l in table.lengths:
        for w in table.widths:
            sized = table.at_size(w, l, ["cgs", "cgd", "cgb"])
            vt = threshold(table, w, l, start + table.step * round((THRESHOLD_VDS - start) / table.step), vbs)
            for vgs in axis[(axis <= vmax) & (axis >= vbs - 0.2)]:
                for vds in axis[(axis > 0) & (axis <= vmax)]:
                    point = Point(w, l, vgs, vds, vbs, vt, classify(vgs, vds, vbs, vt))
                    for term in TERMS:
                        point.bsim[term] = -sized.value(term, p * vgs, p * vds, p * vbs)
                    result.append(point)
    return result


def model_values(parameters, point):
    """The notes' Cgs, Cgd, Cgb at a point; the bands take the nearest region's formula."""
    region = {DEPLETION: CUTOFF, MODERATE: SATURATION, KNEE: SATURATION}.get(point.region, point.region)
    values = capmodel.terms(parameters, point.w * UM, point.l * UM, region)
    return {term: values[term] for term in TERMS}


def as_parameters(values):
    return capmodel.Parameters(co=values["co"], co_bulk=values["co_bulk"], cox=values["cox"],
                               delta_l=values["delta_l"])


def fit(table, vmax=None):
    """lmfit of Co, Co', Cox and dL to the fitted regions of one flavour and corner."""
    # The table reaches no accumulation (Vgb stays above -0.25 V, where the cells never
    # go below 0), so the cutoff formula is judged in the report but not fitted.
    return fit_points([point for point in points(table, vmax) if point.region in FITTED], min(table.lengths))


def fit_points(data, shortest):
    if len(data) < 20:
        raise FitError(f"only {len(data)} points in the fitted regions")
    for point in data:
        if not all(np.isfinite(value) for value in point.bsim.values()):
            raise FitError(f"capacitance at W {point.w} L {point.l} is not finite")
    guess = lmfit.Parameters()
    guess.add("co", value=3e-10, min=0, max=3e-9)
    guess.add("co_bulk", value=1e-11, min=0, max=3e-9)
    guess.add("cox", value=8e-3, min=1e-4, max=5e-2)
    guess.add("delta_l", value=0.02 * UM, min=0, max=0.9 * shortest * UM)

    def residual(values):
        parameters = as_parameters(values.valuesdict())
        errors = []
        for point in data:
            scale = sum(point.bsim.values())
            model = model_values(parameters, point)
            errors.extend((model[term] - point.bsim[term]) / scale for term in TERMS)
        return np.array(errors)

    result = lmfit.minimize(residual, guess, method="least_squares", max_nfev=400)
    if not result.success:
        raise FitError(f"fit did not converge: {result.message}")
    return as_parameters(result.params.valuesdict()), result


def departures(table, parameters, vmax=None):
    """Relative departure of the notes' model from BSIM4, per term and region or band."""
    rows = {}
    for point in points(table, vmax):
        model = model_values(parameters, point)
        for term in TERMS:
            scale = max(abs(point.bsim[term]), 0.05 * sum(point.bsim.values()))
            rows.setdefault((term, point.region), []).append((model[term] - point.bsim[term]) / scale)
    return summarise(rows)


def summarise(rows):
    """Points, median and worst |departure| per (term, region); a departure that is not a number fails."""
    summary = {}
    for key, errors in rows.items():
        errors = np.abs(np.array(errors, dtype=float))
        if len(errors) == 0 or not np.all(np.isfinite(errors)):
            raise FitError(f"{key}: departures missing or not finite")
        summary[key] = {"points": len(errors), "median": float(np.median(errors)),
                        "worst": float(np.max(errors))}
    return summary


# Each fitted kind is compared at one size with the model card or an operating
# point. 25 % catches a factor of 2 either way.
CROSS_CHECK = 0.25
EPSILON_OX = 3.9 * 8.854e-12  # F/m


def cross_checks(flavour_name, corner, parameters, cj, cjsw, card):
    flavour = lookup(flavour_name)
    w, l = flavour.check.w, flavour.check.l
    ls = 0.6
    with np.load(ngspice.BUILD / "devices" / f"{flavour_name}.{corner.name}.npz") as stored:
        li, wi = list(stored["lengths"]).index(l), list(stored["widths"]).index(w)
        cgso = float(stored["overlap_cgso"][li, wi]) * w
        cgbo = float(stored["overlap_cgbo"][li, wi]) * w
    sidewall = (card["cjswd"] * 2 * ls + (card["cjswd"] + card["cjswgd"]) * w) / (2 * ls + w)
    rows = [
        ("Co*W", parameters.co * w * UM, cgso, "BSIM4 cgso with the fringe term, operating point"),
        ("Co'*L", parameters.co_bulk * l * UM, cgbo, "BSIM4 cgbo, operating point"),
        ("Cox", parameters.cox, EPSILON_OX / card["toxe"], "3.9 e0 / toxe of the card"),
        ("dL", parameters.delta_l, 2 * card["dlc"], "2 dlc of the card"),
        ("Cj", cj, card["cjd"], "cjd of the card"),
        ("Cjsw", cjsw, sidewall, "cjswd, and cjswgd over W, spread on 2Ls + W at Ls 0.6 um"),
    ]
    checks = []
    for kind, fitted, reference, source in rows:
        error, miss = cross_check(kind, fitted, reference, min(flavour.lengths) * UM)
        checks.append({"kind": kind, "fitted": fitted, "reference": reference, "source": source,
                       "error": error, "miss": miss})
    return checks


def cross_check(kind, fitted, reference, shortest):
    # dL is small against L, so it is held to a tenth of the shortest L instead
    for name, value in (("fitted", fitted), ("reference", reference)):
        if value is None or not np.isfinite(value):
            raise FitError(f"{kind}: {name} value {value!r} is missing or not a number")
    if kind == "dL":
        error = (fitted - reference) / (0.1 * shortest)
        return float(error), bool(abs(error) > 1.0)
    error = (fitted - reference) / max(abs(reference), 1e-30)
    return float(error), bool(abs(error) > CROSS_CHECK)


def run(flavour_name, corner, folder=None):
    from . import junction
    table = DeviceTable.find(flavour_name, corner)
    vmax = corner.vdd if lookup(flavour_name).vmax < 3 else 5.0
    parameters, result = fit(table, vmax)
    summary = departures(table, parameters, vmax)
    diffusions, _, capacitances, card = junction.measure(flavour_name, corner)
    cj, cjsw, junction_median, junction_worst = junction.fit(diffusions, capacitances)
    folder = Path(folder or ngspice.BUILD / "capfit")
    folder.mkdir(parents=True, exist_ok=True)
    record = {
        "flavour": flavour_name, "corner": corner.name,
        "parameters": {"co_fF_per_um": parameters.co * 1e9, "co_bulk_fF_per_um": parameters.co_bulk * 1e9,
                       "cox_fF_per_um2": parameters.cox * 1e3, "delta_l_um": parameters.delta_l / UM,
                       "cj_fF_per_um2": cj * 1e3, "cjsw_fF_per_um": cjsw * 1e9},
        "chi_square": float(result.chisqr),
        "junction": {"median": junction_median, "worst": junction_worst, "points": len(diffusions)},
        "departures": [{"term": term, "region": region, **values} for (term, region), values in summary.items()],
        "cross_checks": cross_checks(flavour_name, corner, parameters, cj, cjsw, card),
    }
    (folder / f"{flavour_name}.{corner.name}.json").write_text(json.dumps(record, indent=1))
    return record


def plot(flavour_name, corner, record, folder=None):
    """C-V curves of BSIM4 and the fitted model at the check size, two Vds, into build/reports."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = DeviceTable.find(flavour_name, corner)
    flavour = lookup(flavour_name)
    values = record["parameters"]
    parameters = capmodel.Parameters(co=values["co_fF_per_um"] * 1e-9, co_bulk=values["co_bulk_fF_per_um"] * 1e-9,
                                     cox=values["cox_fF_per_um2"] * 1e-3, delta_l=values["delta_l_um"] * UM)
    w, l = flavour.check.w, flavour.check.l
    vmax = corner.vdd if flavour.vmax < 3 else 5.0
    data = [point for point in points(table, vmax) if point.w == w and point.l == l]
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axis, target in zip(axes, (min(p.vds for p in data), max(p.vds for p in data))):
        chosen = sorted((p for p in data if p.vds == target), key=lambda p: p.vgs)
        vgs = [p.vgs for p in chosen]
        for term, colour in zip(TERMS, ("C0", "C1", "C2")):
            axis.plot(vgs, [p.bsim[term] * 1e15 for p in chosen], colour, label=f"{term} BSIM4")
            axis.plot(vgs, [model_values(parameters, p)[term] * 1e15 for p in chosen], colour + "--",
                      label=f"{term} notes")
        axis.set_title(f"{flavour_name} {corner.name}, W {w} um, L {l} um, |Vds| {target:.3f} V")
        axis.set_xlabel("|Vgs| (V)")
        axis.grid(True)
    axes[0].set_ylabel("capacitance (fF)")
    axes[0].legend(fontsize=7)
    folder = Path(folder or ngspice.BUILD / "reports")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"cv_{flavour_name}_{corner.name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path
