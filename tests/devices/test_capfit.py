import math

import numpy as np
import pytest

from eccap.devices import capfit, capmodel, junction, sweep
from eccap.devices.capfit import Point
from eccap.devices.table import DeviceTable, TableError
from eccap.kit import CORNERS

UM = 1e-6
KNOWN = capmodel.Parameters(co=0.25e-9, co_bulk=0.05e-9, cox=8e-3, delta_l=0.02 * UM)


# SYNTHETIC C-V DATA
# The fit's own point set of nfet_01v8 (every grid size, the level nearest -0.1 V,
# 21 Vgs and 16 Vds 100 mV apart) with its regions, and capacitances from the notes'
# model with known parameters. Vt rises towards short L, as a table's does.

def thresholds(flavour):
    return {(w, l): 0.42 + 0.03 * (0.15 / l) + 0.01 * (0.45 / w) for w, l in flavour.sizes()}


def synthetic_points(parameters, name="nfet_01v8", vmax=1.8):
    flavour = sweep.lookup(name)
    level, vbs, vgs, vds, rows, columns = capfit.axes(flavour, vmax)
    points = capfit.layout(flavour.sizes(), thresholds(flavour), vgs[rows], vds[columns], vbs)
    for point in points:
        point.bsim = capfit.model_values(parameters, point)
    return points


PFET_LIKE = capmodel.Parameters(co=0.06e-9, co_bulk=0.37e-9, cox=7.8e-3, delta_l=-0.006 * UM)


@pytest.mark.parametrize("known", [KNOWN, PFET_LIKE], ids=["nfet-like", "pfet-like"])
def test_fit_recovers_known_parameters(known):
    data = synthetic_points(known)
    regions = {point.region for point in data}
    assert {capmodel.LINEAR, capmodel.SATURATION} <= regions
    assert len(data) == len(sweep.lookup("nfet_01v8").sizes()) * 21 * 16
    fitted, _ = capfit.fit_points(data, 0.15)
    for name in ("co", "co_bulk", "cox", "delta_l"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=0.01, abs=0), name


@pytest.mark.parametrize("name", list(sweep.FLAVOURS))
def test_fitted_points_have_an_equal_grid_interval_each_side(name):
    flavour = sweep.lookup(name)
    vmax = 1.8 if flavour.vmax < 3 else 5.0
    spacing = 0.1 if flavour.vmax < 3 else 0.3
    level, vbs, vgs, vds, rows, columns = capfit.axes(flavour, vmax)
    assert vbs == flavour.levels()[level]
    for axis, indices, step in ((vgs, rows, flavour.step), (vds, columns, flavour.coarse_step)):
        assert len(indices) > 1 and indices.min() >= 1 and indices.max() <= len(axis) - 2
        np.testing.assert_allclose(axis[indices] - axis[indices - 1], step, rtol=0, atol=1e-9)
        np.testing.assert_allclose(axis[indices + 1] - axis[indices], step, rtol=0, atol=1e-9)
        # the body-bias run sweeps them in one dc analysis
        np.testing.assert_allclose(np.diff(axis[indices]), spacing, rtol=0, atol=1e-9)
    assert vgs[rows].min() >= vbs - 0.2 and vgs[rows].max() <= vmax
    assert vds[columns].min() > flavour.band and vds[columns].max() <= vmax


def test_fit_reads_only_the_fitted_regions():
    # every point outside linear and saturation is garbled, and the fit does not see it
    data = synthetic_points(KNOWN)
    for point in data:
        if point.region not in capfit.FITTED:
            point.bsim = {term: 1e-12 for term in capfit.TERMS}
    fitted, _ = capfit.fit_points(data, 0.15)
    assert fitted.cox == pytest.approx(KNOWN.cox, rel=0.01, abs=0)


# MODEL AGAINST THE NOTES
# One bias per region, the notes' table written out with Leff = L - dL, and the
# parameters that a fit returned.

@pytest.mark.parametrize("vgs, vds, region", [
    (-0.125, 0.475, capmodel.CUTOFF), (1.475, 0.275, capmodel.LINEAR), (0.975, 1.275, capmodel.SATURATION)])
def test_fitted_model_is_the_notes_formula(vgs, vds, region):
    fitted, _ = capfit.fit_points(synthetic_points(PFET_LIKE), 0.15)
    w, l, vbs, vt = 0.8, 0.15, -0.1, 0.45
    point = Point(w, l, vgs, vds, vbs, vt, capfit.classify(vgs, vds, vbs, vt))
    assert point.region == region
    co, co_bulk, cox, delta_l = fitted.co, fitted.co_bulk, fitted.cox, fitted.delta_l
    width, length = w * UM, l * UM
    leff = length - delta_l
    notes = {
        capmodel.CUTOFF: {"cgs": co * width, "cgd": co * width, "cgb": co_bulk * length + cox * width * leff},
        capmodel.LINEAR: {"cgs": co * width + cox * width * leff / 2, "cgd": co * width + cox * width * leff / 2,
                          "cgb": co_bulk * length},
        capmodel.SATURATION: {"cgs": co * width + 2 * cox * width * leff / 3, "cgd": co * width,
                              "cgb": co_bulk * length},
    }[region]
    model = capfit.model_values(fitted, point)
    for term in capfit.TERMS:
        assert model[term] == pytest.approx(notes[term], rel=1e-12, abs=0), term


def test_point_just_past_the_knee_is_fitted_as_saturation():
    vt = 0.45
    vdsat = 1.2 - vt
    assert capfit.classify(1.2, vdsat + capfit.BAND + 1e-4, -0.1, vt) == capmodel.SATURATION
    assert capfit.classify(1.2, vdsat + capfit.BAND - 1e-4, -0.1, vt) == capfit.KNEE
    assert capfit.classify(1.2, vdsat - capfit.BAND - 1e-4, -0.1, vt) == capmodel.LINEAR
    point = Point(1.0, 0.15, 1.2, vdsat + capfit.BAND + 1e-4, -0.1, vt, capmodel.SATURATION)
    assert capfit.model_values(KNOWN, point)["cgd"] == pytest.approx(KNOWN.co * UM, rel=1e-6, abs=0)


@pytest.mark.parametrize("vgs, expected", [
    (-0.1001, capmodel.CUTOFF), (-0.0999, capfit.DEPLETION),
    (0.3499, capfit.DEPLETION), (0.3501, capfit.MODERATE),
    (0.5499, capfit.MODERATE), (0.5501, capmodel.LINEAR),
])
def test_classifier_at_each_boundary(vgs, expected):
    assert capfit.classify(vgs, 0.00005, -0.1, 0.45) == expected


def test_classifier_with_unequal_values_in_both_orders():
    # Vgs above and below Vt: swapping the two values swaps the answer
    assert capfit.classify(0.9, 0.05, -0.1, 0.3) == capmodel.LINEAR
    assert capfit.classify(0.3, 0.05, -0.1, 0.9) == capfit.DEPLETION
    assert capmodel.region(0.9, 0.3, 0.4) == capmodel.LINEAR
    assert capmodel.region(0.4, 0.3, 0.9) == capmodel.CUTOFF


def test_too_few_points_fail():
    data = [point for point in synthetic_points(KNOWN) if point.region in capfit.FITTED]
    with pytest.raises(capfit.FitError, match="only 5 points"):
        capfit.fit_points(data[:5], 0.15)


def test_garbled_capacitance_fails():
    data = [point for point in synthetic_points(KNOWN) if point.region in capfit.FITTED]
    data[3].bsim["cgd"] = float("nan")
    with pytest.raises(capfit.FitError, match="not finite"):
        capfit.fit_points(data, 0.15)


def test_missing_capacitance_fails():
    data = [point for point in synthetic_points(KNOWN) if point.region in capfit.FITTED]
    del data[3].bsim["cgb"]
    with pytest.raises(capfit.FitError, match="missing"):
        capfit.fit_points(data, 0.15)


def test_missing_table_fails(build):
    with pytest.raises(Exception, match="not found"):
        capfit.run("nfet_01v8", CORNERS["tt"])


def test_junction_area_and_perimeter_follow_the_notes():
    deck = junction.deck("nfet_01v8", CORNERS["tt"])
    line = next(line for line in deck.splitlines() if line.startswith("xj0 "))
    fields = dict(word.split("=") for word in line.split()[6:])
    w, ls = junction.sizes("nfet_01v8")[0][0]
    assert float(fields["ad"]) == pytest.approx(w * ls, rel=1e-6, abs=0)
    assert float(fields["pd"]) == pytest.approx(2 * (w + ls), rel=1e-6, abs=0)
    # BSIM4 (perMod 1) drops the gate edge W from PD, leaving the notes' 2 Ls + W
    assert float(fields["pd"]) - w == pytest.approx(2 * ls + w, rel=1e-6, abs=0)
    # the notes' example: W 2 um, Ls 0.8 um, Cj 1.05 fF/um^2, Cjsw 0.09 fF/um
    total = junction.plate_and_sidewall(1.05e-3, 0.09e-9, 2 * UM, 0.8 * UM)
    assert total == pytest.approx(1.68e-15 + 0.324e-15, rel=1e-6, abs=0)


def test_junction_fit_recovers_the_notes_example():
    points = [(w, ls) for w in (0.5, 1.0, 2.0) for ls in (0.3, 0.6, 1.2)]
    values = np.array([junction.plate_and_sidewall(1.05e-3, 0.09e-9, w * UM, ls * UM) for w, ls in points])
    cj, cjsw, median, worst = junction.fit(points, values)
    assert cj == pytest.approx(1.05e-3, rel=1e-4, abs=0)
    assert cjsw == pytest.approx(0.09e-9, rel=1e-4, abs=0)
    assert worst < 1e-6


def test_junction_fit_refuses_garbled_values():
    with pytest.raises(junction.JunctionError):
        junction.fit([(0.5, 0.3), (1.0, 0.6), (2.0, 1.2)], np.array([1e-15, np.nan, 2e-15]))


def test_card_values_must_all_be_printed():
    with pytest.raises(junction.JunctionError, match="cjd"):
        junction.card("      toxe 4.1e-09\n       dlc 1e-08\n")


# TABLE AXES
# The slopes are read from the table by index and the AC runs take the flavour's
# biases, so a table on other axes is refused before any run. A table on today's
# axes gets as far as the threshold, which needs a current.

def table_on(levels, starts, step, window, vds_axes=None):
    count = window if vds_axes is None else vds_axes.shape[1]
    meta = {"flavour": "nfet_01v8", "corner": "tt", "polarity": 1, "step": step, "window": window,
            "starts": list(starts), "wmin": 0.42, "bottom_bin": 0.55, "temp": CORNERS["tt"].temp}
    return DeviceTable(meta, [0.15], [0.8], levels, {"qg": np.zeros((1, 1, len(levels), window, count))}, vds_axes)


def todays_axes():
    flavour = sweep.lookup("nfet_01v8")
    levels = flavour.levels()
    starts = np.array([flavour.start(level) for level in levels])
    return levels, starts, flavour.step, flavour.window(), sweep.padded(flavour, range(len(levels)))


def test_fit_takes_a_table_on_the_flavours_axes():
    with pytest.raises(TableError, match="no id table"):
        capfit.points(table_on(*todays_axes()), CORNERS["tt"], 1.8, sizes=[(0.8, 0.15)])


@pytest.mark.parametrize("change", ["uniform Vds", "Vgs a step up", "a level fewer", "25 mV step"])
def test_fit_refuses_a_table_on_other_axes(change):
    levels, starts, step, window, vds_axes = todays_axes()
    if change == "uniform Vds":
        vds_axes = None
    elif change == "Vgs a step up":
        starts = starts + step
    elif change == "a level fewer":
        levels, starts, vds_axes = levels[1:], starts[1:], vds_axes[1:]
    else:
        starts, step, window, vds_axes = levels - 0.2125, 0.025, 96, None
    with pytest.raises(capfit.FitError, match="bias axes are not the flavour's"):
        capfit.points(table_on(levels, starts, step, window, vds_axes), CORNERS["tt"], 1.8, sizes=[(0.8, 0.15)])


# SLOPES AGAINST AC

def slope_point(errors, region=capmodel.SATURATION):
    point = Point(0.8, 0.15, 1.2, 1.5, -0.1, 0.45, region)
    point.bsim = {"cgs": 0.6e-15, "cgd": 0.02e-15, "cgb": 0.15e-15}
    point.slopes = {term: value * (1 + errors.get(term, 0.0)) for term, value in point.bsim.items()}
    return point


@pytest.mark.parametrize("error, over", [(0.0099, 0), (0.0101, 1), (-0.0099, 0), (-0.0101, 1)])
def test_slope_just_inside_and_just_past_one_percent_of_ac(error, over):
    summary = capfit.slope_misses([slope_point({"cgd": error})])
    assert summary[("cgd", capmodel.SATURATION)]["over"] == over
    assert summary[("cgd", capmodel.SATURATION)]["worst"] == pytest.approx(abs(error), rel=1e-9, abs=0)
    assert summary[("cgs", capmodel.SATURATION)]["over"] == 0


def test_slope_summary_takes_the_worst_in_either_order():
    for errors in ([0.02, -0.005], [-0.005, 0.02]):
        summary = capfit.slope_misses([slope_point({"cgb": error}) for error in errors])
        found = summary[("cgb", capmodel.SATURATION)]
        assert found["points"] == 2 and found["over"] == 1
        assert found["median"] == pytest.approx(0.0125, rel=1e-9, abs=0)
        assert found["worst"] == pytest.approx(0.02, rel=1e-9, abs=0)
        # 2 % of 0.15 fF over a Cgg of 0.77 fF
        assert found["worst_of_cgg"] == pytest.approx(0.02 * 0.15 / 0.77, rel=1e-9, abs=0)


@pytest.mark.parametrize("field, value", [("slopes", None), ("slopes", float("nan")), ("bsim", float("inf"))])
def test_slope_summary_refuses_a_missing_or_garbled_value(field, value):
    point = slope_point({})
    if value is None:
        del getattr(point, field)["cgd"]
    else:
        getattr(point, field)["cgd"] = value
    with pytest.raises(capfit.FitError, match="missing or not a number"):
        capfit.slope_misses([point])


def test_slope_summary_refuses_an_ac_value_of_zero():
    point = slope_point({})
    point.bsim["cgb"] = 0.0
    with pytest.raises(capfit.FitError, match="AC value is zero"):
        capfit.slope_misses([point])


# CARD

@pytest.mark.parametrize("fitted, reference, expected", [
    (1.2, 1.0, 0.2), (0.8, 1.0, -0.2), (1.0, 1.2, -1 / 6), (1.0, 0.8, 0.25),
    (-0.003, -0.006, 0.5), (0.018, -0.006, 4.0)])
def test_departure_is_relative_to_the_magnitude_of_the_reference(fitted, reference, expected):
    assert capfit.departure("dL", fitted * UM, reference * UM) == pytest.approx(expected, rel=1e-9, abs=0)


def test_departure_from_a_zero_reference_is_none():
    assert capfit.departure("Co'*L", 5e-17, 0.0) is None


@pytest.mark.parametrize("value", [None, float("nan"), float("inf")])
def test_departure_refuses_a_missing_value(value):
    with pytest.raises(capfit.FitError):
        capfit.departure("Co*W", value, 1e-16)
    with pytest.raises(capfit.FitError):
        capfit.departure("Co*W", 1e-16, value)


def test_card_departures_carry_no_verdict(tmp_path):
    flavour = sweep.lookup("nfet_01v8")
    shape = (len(flavour.lengths), len(flavour.widths))
    np.savez(tmp_path / "nfet_01v8.tt.npz", lengths=np.array(flavour.lengths), widths=np.array(flavour.widths),
             overlap_cgso=np.full(shape, 0.2e-15), overlap_cgbo=np.zeros(shape))
    card = {"toxe": 4.148e-9, "dlc": 9.88e-9, "cjd": 1.35e-3, "cjswd": 1.0e-10, "cjswgd": 5e-11}
    rows = capfit.card_departures("nfet_01v8", CORNERS["tt"], KNOWN, 1.36e-3, 1.27e-10, card, tmp_path)
    assert [row["kind"] for row in rows] == ["Co*W", "Co'*L", "Cox", "dL", "Cj", "Cjsw"]
    assert all(set(row) == {"kind", "fitted", "reference", "source", "departure"} for row in rows)
    found = {row["kind"]: row for row in rows}
    assert found["Co'*L"]["departure"] is None
    assert found["Co*W"]["reference"] == pytest.approx(0.2e-15 * 0.8, rel=1e-6, abs=0)
    assert found["Co*W"]["departure"] == pytest.approx(0.25e-9 * 0.8e-6 / 0.16e-15 - 1, rel=1e-6, abs=0)


def test_departure_summary_takes_the_worst_in_either_order():
    for errors in ([0.1, -0.3, 0.2], [0.2, 0.3, -0.1]):
        summary = capfit.summarise({("cgs", "linear"): errors})[("cgs", "linear")]
        assert summary["worst"] == pytest.approx(0.3, rel=1e-6, abs=0)
        assert summary["median"] == pytest.approx(0.2, rel=1e-6, abs=0)
        assert summary["points"] == 3


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")]])
def test_departure_summary_refuses_missing_or_garbled_values(errors):
    with pytest.raises(capfit.FitError):
        capfit.summarise({("cgd", "saturation"): errors})


# THRESHOLD
# The constant-current target is 100 nA times W/L. The table has the axes of nfet_01v8
# at two of its levels, and a current is stored per um, exponential in Vgs at 40 mV
# per e-fold.

FLAVOUR = sweep.lookup("nfet_01v8")
STEP = FLAVOUR.step
LEVELS = (-0.3, -0.1)
STARTS = tuple(FLAVOUR.start(level) for level in LEVELS)
WINDOW = FLAVOUR.window()
VDS_AXES = sweep.padded(FLAVOUR, [int(np.argmin(np.abs(FLAVOUR.levels() - level))) for level in LEVELS])
VDS = 0.1125          # a grid point of both Vds axes, where the fit takes Vt
SLOPE = 0.04          # V per e-fold


def drain_shape(vds):
    return 1 - math.exp(-vds / 0.0259)


def prefactor(length, width, level):
    return 3e-10 * (0.15 / length) * (1 + 0.1 * math.log(width)) * math.exp(-2 * level)


def exponential(length, width, level, vgs, vds):
    return prefactor(length, width, level) * math.exp(vgs / SLOPE) * drain_shape(vds)


def threshold_table(current, lengths=(0.15, 0.5), widths=(0.5, 1.0), polarity=1):
    values = np.full((len(lengths), len(widths), len(LEVELS), WINDOW, VDS_AXES.shape[1]), np.nan)
    for li, length in enumerate(lengths):
        for wi, width in enumerate(widths):
            for k, level in enumerate(LEVELS):
                for i, vgs in enumerate(FLAVOUR.vgs_axis(level)):
                    for j, vds in enumerate(FLAVOUR.vds_axis(level)):
                        values[li, wi, k, i, j] = current(length, width, level, i, vgs, vds)
    meta = {"flavour": "nfet_01v8", "corner": "tt", "polarity": polarity, "step": STEP, "window": WINDOW,
            "starts": list(STARTS), "wmin": 0.42, "bottom_bin": 0.55, "temp": CORNERS["tt"].temp}
    return DeviceTable(meta, lengths, widths, LEVELS, {"id": polarity * values, "is": -polarity * values}, VDS_AXES)


def exponential_table(polarity=1):
    return threshold_table(lambda length, width, level, i, vgs, vds: exponential(length, width, level, vgs, vds),
                           polarity=polarity)


def sequence_table(at_vds):
    # the current at VDS along Vgs as listed, the rest of Vgs far above the target
    def current(length, width, level, i, vgs, vds):
        value = at_vds[i] if i < len(at_vds) else 1e-3
        return value * drain_shape(vds) / drain_shape(VDS)
    return threshold_table(current, lengths=(0.5,), widths=(1.0,))


@pytest.mark.parametrize("w, l", [(0.5, 0.15), (1.0, 0.15), (0.5, 0.5), (1.0, 0.5)])
@pytest.mark.parametrize("k", [0, 1])
def test_threshold_of_an_exponential_current(w, l, k):
    # ln(I / A) = Vgs / SLOPE, with I the target per um
    target = 100e-9 / l
    vt = SLOPE * math.log(target / (prefactor(l, w, LEVELS[k]) * drain_shape(VDS)))
    axis = FLAVOUR.vgs_axis(LEVELS[k])
    assert axis[0] < vt < axis[-1]
    assert min(abs(vt - point) for point in axis) > STEP / 10
    assert capfit.threshold(exponential_table(), w, l, VDS, LEVELS[k]) == pytest.approx(vt, rel=1e-9, abs=0)


@pytest.mark.parametrize("w, l", [(0.5, 0.15), (1.0, 0.5)])
@pytest.mark.parametrize("k", [0, 1])
def test_pfet_threshold_is_the_nfet_threshold_mirrored(w, l, k):
    assert capfit.threshold(exponential_table(-1), w, l, VDS, LEVELS[k]) == pytest.approx(
        capfit.threshold(exponential_table(), w, l, VDS, LEVELS[k]), rel=1e-12, abs=0)


# At L 0.5 um the target is 200 nA per um. The window at -0.1 V starts at -0.325 V.
@pytest.mark.parametrize("at_vds, index, rise", [
    ([2e-9, 2e-8, 6e-7, 1e-7, 3e-6], 1, math.log(10) / math.log(30)),
    ([2e-9, 1e-7, 3e-6, 2e-8, 6e-7], 1, math.log(2) / math.log(30)),
])
def test_threshold_takes_the_first_crossing(at_vds, index, rise):
    vt = STARTS[1] + (index + rise) * STEP
    assert capfit.threshold(sequence_table(at_vds), 1.0, 0.5, VDS, -0.1) == pytest.approx(vt, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, good", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_current_at_the_first_point_just_below_and_just_above_the_target(first, good):
    table = sequence_table([first * 2e-7, 4e-7])
    if good:
        vt = STARTS[1] + STEP * math.log(1 / first) / math.log(2 / first)
        assert capfit.threshold(table, 1.0, 0.5, VDS, -0.1) == pytest.approx(vt, rel=1e-9, abs=0)
    else:
        with pytest.raises(capfit.FitError, match="not crossed"):
            capfit.threshold(table, 1.0, 0.5, VDS, -0.1)


@pytest.mark.parametrize("last, good", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_current_at_the_last_point_just_above_and_just_below_the_target(last, good):
    rising = [2e-7 * math.exp((n - WINDOW + 1) / 2) for n in range(WINDOW - 1)] + [last * 2e-7]
    table = sequence_table(rising)
    if good:
        vt = STARTS[1] + STEP * (WINDOW - 2 + 0.5 / (0.5 + math.log(last)))
        assert capfit.threshold(table, 1.0, 0.5, VDS, -0.1) == pytest.approx(vt, rel=1e-9, abs=0)
    else:
        with pytest.raises(capfit.FitError, match="not crossed"):
            capfit.threshold(table, 1.0, 0.5, VDS, -0.1)


def test_threshold_needs_a_current_table():
    table = exponential_table()
    table.data = {"qg": table.data["id"]}
    with pytest.raises(TableError, match="no id table"):
        capfit.threshold(table, 1.0, 0.5, VDS, -0.1)


def test_threshold_refuses_a_size_outside_the_table():
    with pytest.raises(TableError, match="outside the table"):
        capfit.threshold(exponential_table(), 1.0, 0.51, VDS, -0.1)
