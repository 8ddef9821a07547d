import json
from dataclasses import dataclass, field
from pathlib import Path

import lmfit
import numpy as np

from .. import ngspice
from . import acgrid, capmodel, gaterow
from .capmodel import CUTOFF, LINEAR, SATURATION
from .sweep import lookup
from .table import DeviceTable

UM = 1e-6
THRESHOLD_CURRENT = 100e-9  # A per square (W/L), constant-current Vt
BAND = 0.1                  # V each side of Vt and of Vdsat, left to the bands
THRESHOLD_VDS = 0.1         # V, Vds at which Vt is taken
SPREAD = 24                 # fit grid points across a level's window, roughly
SLOPE_BOUND = 0.01          # of the AC value, for listing the gate charge's slopes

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
    bsim: dict = field(default_factory=dict)     # F, positive, BSIM4 by AC
    slopes: dict = field(default_factory=dict)   # F, positive, slopes of the stored gate charge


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


def axes(flavour, vmax):
    """Body-bias level and the Vgs and Vds grid points of the fitted points.

    The level is the one nearest -0.1 V. Vgs runs from 0.2 V below it and Vds from
    the coarse part of its axis above the band around 0 V, both to vmax, every 100 mV
    for the 1.8 V flavours and every 300 mV for the 5 V pair. Each point has a grid
    neighbour on both sides for the central differences.
    """
    levels = flavour.levels()
    level = int(np.argmin(np.abs(np.asarray(levels) + 0.1)))
    vbs = float(levels[level])
    vgs, vds = flavour.vgs_axis(vbs), flavour.vds_axis(vbs)
    every = max(1, int(round((flavour.window() - 1) / SPREAD)))
    inner = np.arange(1, len(vgs) - 1)
    rows = inner[(inner % every == 0) & (vgs[inner] <= vmax) & (vgs[inner] >= vbs - 0.2)]
    # The first coarse Vds above the band has a fine neighbour below it, and the
    # difference across the two uneven intervals is the slope 6 mV away (up to 2.2 %
    # of cgd of nfet_01v8 at tt in the linear region), so only points with a coarse
    # step on both sides are taken.
    inner = np.arange(1, len(vds) - 1)
    even = (np.isclose(vds[inner] - vds[inner - 1], flavour.coarse_step, rtol=0, atol=1e-9)
            & np.isclose(vds[inner + 1] - vds[inner], flavour.coarse_step, rtol=0, atol=1e-9))
    coarse = inner[even & (vds[inner] > flavour.band + 1e-9) & (vds[inner] <= vmax)]
    stride = max(1, int(round(every * flavour.step / flavour.coarse_step)))
    columns = coarse[::stride]
    return level, vbs, vgs, vds, rows, columns


def layout(sizes, thresholds, vgs, vds, vbs):
    """Points of every size and bias with their regions, values not yet filled in."""
    return [Point(w, l, float(gate), float(drain), vbs, thresholds[(w, l)],
                  classify(gate, drain, vbs, thresholds[(w, l)]))
            for w, l in sizes for gate in vgs for drain in vds]


def same(found, expected):
    return len(found) == len(expected) and np.allclose(found, expected, rtol=0, atol=1e-9)


def points(table, corner, vmax=None, sizes=None, kit=None):
    """Fitted bias points of the grid sizes, with Cgs, Cgd and Cgb by AC and from the gate charge."""
    vmax = vmax or float(table.meta["vdd"])
    sizes = sizes or [(w, l) for l in table.lengths for w in table.widths if table.holds(w, l)]
    flavour = lookup(table.flavour)
    level, vbs, vgs_axis, vds_axis, rows, columns = axes(flavour, vmax)
    # the slopes are read by index from the table and the AC runs take the flavour's biases
    if not (same(table.levels, flavour.levels()) and same(table.vgs_axes[level], vgs_axis)
            and same(table.vds_axes[level, :table.counts[level]], vds_axis)):
        raise FitError(f"{table.flavour} {table.corner}: the table's bias axes are not the flavour's; "
                       "rebuild with 'eccap devices'")
    vt_vds = vds_axis[int(np.argmin(np.abs(vds_axis - THRESHOLD_VDS)))]
    thresholds = {(w, l): threshold(table, w, l, vt_vds, vbs) for w, l in sizes}
    result = layout(sizes, thresholds, vgs_axis[rows], vds_axis[columns], vbs)
    biases = [(vgs_axis[row], vds_axis[column]) for row in rows for column in columns]
    ac = acgrid.gate_row(table.flavour, corner, table.polarity, sizes, vbs, biases, kit)
    slopes = gaterow.gate_row(table, corner, level, rows, columns, kit, sizes)
    for index, point in enumerate(result):
        size, position = (point.w, point.l), index % len(biases)
        point.bsim = {term: float(ac[size][term][position]) for term in TERMS}
        point.slopes = {term: float(slopes[size][term].ravel()[position]) for term in TERMS}
    return result


def model_values(parameters, point):
    """The notes' Cgs, Cgd, Cgb at a point; the bands take the nearest region's formula."""
    region = {DEPLETION: CUTOFF, MODERATE: SATURATION, KNEE: SATURATION}.get(point.region, point.region)
    values = capmodel.terms(parameters, point.w * UM, point.l * UM, region)
    return {term: values[term] for term in TERMS}


def as_parameters(values):
    return capmodel.Parameters(co=values["co"], co_bulk=values["co_bulk"], cox=values["cox"],
                               delta_l=values["delta_l"])


def fit_points(data, shortest):
    """lmfit of Co, Co', Cox and dL to points of the fitted regions, each term over the point's Cgg."""
    # The table reaches no accumulation (Vgb stays above -0.25 V, where the cells never
    # go below 0), so the cutoff formula is judged in the report but not fitted.
    data = [point for point in data if point.region in FITTED]
    if len(data) < 20:
        raise FitError(f"only {len(data)} points in the fitted regions")
    for point in data:
        if set(point.bsim) != set(TERMS) or not all(np.isfinite(value) for value in point.bsim.values()):
            raise FitError(f"capacitance at W {point.w} L {point.l} is missing or not finite")
    groups = []
    for region in FITTED:
        chosen = [point for point in data if point.region == region]
        if not chosen:
            continue
        measured = np.array([[point.bsim[term] for term in TERMS] for point in chosen])
        groups.append((region, np.array([point.w for point in chosen]) * UM,
                       np.array([point.l for point in chosen]) * UM, measured, measured.sum(axis=1)))
    guess = lmfit.Parameters()
    guess.add("co", value=3e-10, min=0, max=3e-9)
    guess.add("co_bulk", value=1e-11, min=0, max=3e-9)
    guess.add("cox", value=8e-3, min=1e-4, max=5e-2)
    # a pfet card's dlc is negative, so dL may be too
    guess.add("delta_l", value=0.02 * UM, min=-0.9 * shortest * UM, max=0.9 * shortest * UM)

    def residual(values):
        parameters = as_parameters(values.valuesdict())
        errors = []
        for region, w, l, measured, scale in groups:
            model = capmodel.terms(parameters, w, l, region)
            columns = [np.broadcast_to(model[term], w.shape) for term in TERMS]
            errors.append(((np.stack(columns, axis=1) - measured) / scale[:, None]).ravel())
        return np.concatenate(errors)

    result = lmfit.minimize(residual, guess, method="least_squares", max_nfev=400)
    if not result.success:
        raise FitError(f"fit did not converge: {result.message}")
    return as_parameters(result.params.valuesdict()), result


def departures(data, parameters):
    """Relative departure of the notes' model from BSIM4, per term and region or band."""
    rows = {}
    for point in data:
        model = model_values(parameters, point)
        for term in TERMS:
            scale = max(abs(point.bsim[term]), 0.05 * sum(point.bsim.values()))
            rows.setdefault((term, point.region), []).append((model[term] - point.bsim[term]) / scale)
    return summarise(rows)


def slope_misses(data):
    """Slopes of the stored gate charge against AC, per term and region or band.

    Misses are relative to the AC value, and the worst is given again in shares of
    the point's Cgg, because a term can pass through zero.
    """
    rows, shares = {}, {}
    for point in data:
        for term in TERMS:
            for name, value in (("AC", point.bsim.get(term)), ("slope", point.slopes.get(term))):
                if value is None or not np.isfinite(value):
                    raise FitError(f"{term} at W {point.w} L {point.l}: {name} value {value!r} "
                                   "is missing or not a number")
            if point.bsim[term] == 0:
                raise FitError(f"{term} at W {point.w} L {point.l}: AC value is zero")
            difference = point.slopes[term] - point.bsim[term]
            rows.setdefault((term, point.region), []).append(difference / abs(point.bsim[term]))
            shares.setdefault((term, point.region), []).append(difference / sum(point.bsim.values()))
    summary = summarise(rows)
    for key, errors in rows.items():
        summary[key]["over"] = int(np.sum(np.abs(errors) > SLOPE_BOUND))
        summary[key]["worst_of_cgg"] = float(np.max(np.abs(shares[key])))
    return summary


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


# CARD
# Each fitted kind is set beside a value from the model card or an operating point
# at the check size. These are departures for the report and judge nothing.

EPSILON_OX = 3.9 * 8.854e-12  # F/m


def card_departures(flavour_name, corner, parameters, cj, cjsw, card, folder=None):
    flavour = lookup(flavour_name)
    w, l = flavour.check.w, flavour.check.l
    ls = 0.6
    path = Path(folder or ngspice.BUILD / "devices") / f"{flavour_name}.{corner.name}.npz"
    with np.load(path) as stored:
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
    return [{"kind": kind, "fitted": fitted, "reference": reference, "source": source,
             "departure": departure(kind, fitted, reference)} for kind, fitted, reference, source in rows]


def departure(kind, fitted, reference):
    """(fitted - reference) / |reference|, or None where the reference is exactly zero."""
    for name, value in (("fitted", fitted), ("reference", reference)):
        if value is None or not np.isfinite(value):
            raise FitError(f"{kind}: {name} value {value!r} is missing or not a number")
    if reference == 0:
        return None
    return float((fitted - reference) / abs(reference))


def fitted_sizes(flavour):
    return [(w, l) for l in flavour.lengths for w in flavour.widths]


def run(flavour_name, corner, folder=None):
    from . import junction
    table = DeviceTable.find(flavour_name, corner, quantities=["id", "qg"])
    flavour = lookup(flavour_name)
    vmax = corner.vdd if flavour.vmax < 3 else 5.0
    # the sizes of the first grid, not those that the refinement added
    data = points(table, corner, vmax, [(w, l) for w, l in fitted_sizes(flavour) if table.holds(w, l)])
    parameters, result = fit_points(data, min(table.lengths))
    summary = departures(data, parameters)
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
        "slopes": [{"term": term, "region": region, **values} for (term, region), values in slope_misses(data).items()],
        "card": card_departures(flavour_name, corner, parameters, cj, cjsw, card),
    }
    (folder / f"{flavour_name}.{corner.name}.json").write_text(json.dumps(record, indent=1))
    return record


def plot(flavour_name, corner, record, folder=None):
    """C-V curves of BSIM4 by AC and of the fitted model at the check size, two Vds, into build/reports."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = DeviceTable.find(flavour_name, corner, quantities=["id", "qg"])
    flavour = lookup(flavour_name)
    values = record["parameters"]
    parameters = capmodel.Parameters(co=values["co_fF_per_um"] * 1e-9, co_bulk=values["co_bulk_fF_per_um"] * 1e-9,
                                     cox=values["cox_fF_per_um2"] * 1e-3, delta_l=values["delta_l_um"] * UM)
    w, l = flavour.check.w, flavour.check.l
    vmax = corner.vdd if flavour.vmax < 3 else 5.0
    # the fit's own sizes, so that the runs come from the cache
    sizes = [(width, length) for width, length in fitted_sizes(flavour) if table.holds(width, length)]
    data = [point for point in points(table, corner, vmax, sizes) if (point.w, point.l) == (w, l)]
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
