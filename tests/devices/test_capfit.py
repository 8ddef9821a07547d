import math

import numpy as np
import pytest

from eccap.devices import capfit, capmodel, junction
from eccap.devices.capfit import Point
from eccap.devices.table import DeviceTable, TableError
from eccap.kit import CORNERS

UM = 1e-6
KNOWN = capmodel.Parameters(co=0.25e-9, co_bulk=0.05e-9, cox=8e-3, delta_l=0.02 * UM)


def synthetic_points(vt=0.45):
    """Points whose BSIM4 values are the notes' model itself, in the fitted regions."""
    points = []
    for w in (0.5, 1.0, 2.0):
        for l in (0.15, 0.5):
            for vgs in np.arange(0.6, 1.8, 0.1):
                for vds in np.arange(0.05, 1.8, 0.1):
                    region = capfit.classify(vgs, vds, -0.1, vt)
                    if region not in capfit.FITTED:
                        continue
                    point = Point(w, l, vgs, vds, -0.1, vt, region)
                    point.bsim = capfit.model_values(KNOWN, point)
                    points.append(point)
    return points


def test_fit_recovers_known_parameters():
    fitted, _ = capfit.fit_points(synthetic_points(), 0.15)
    assert fitted.co == pytest.approx(KNOWN.co, rel=1e-3, abs=0)
    assert fitted.co_bulk == pytest.approx(KNOWN.co_bulk, rel=1e-3, abs=0)
    assert fitted.cox == pytest.approx(KNOWN.cox, rel=1e-3, abs=0)
    assert fitted.delta_l == pytest.approx(KNOWN.delta_l, rel=1e-2, abs=0)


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
    with pytest.raises(capfit.FitError):
        capfit.fit_points(synthetic_points()[:5], 0.15)


def test_garbled_capacitance_fails():
    points = synthetic_points()
    points[3].bsim["cgd"] = float("nan")
    with pytest.raises(capfit.FitError, match="not finite"):
        capfit.fit_points(points, 0.15)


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


@pytest.mark.parametrize("fitted, miss", [(1.2499, False), (1.2501, True), (0.7501, False), (0.7499, True)])
def test_cross_check_just_inside_and_just_past(fitted, miss):
    assert capfit.cross_check("Cox", fitted * 8e-3, 8e-3, 0.15e-6)[1] is miss


@pytest.mark.parametrize("fitted, miss", [(0.0349, False), (0.0351, True), (0.0051, False), (0.0049, True)])
def test_cross_check_of_delta_l_against_a_tenth_of_the_shortest_length(fitted, miss):
    assert capfit.cross_check("dL", fitted * UM, 0.02 * UM, 0.15 * UM)[1] is miss


@pytest.mark.parametrize("value", [None, float("nan")])
def test_cross_check_refuses_a_missing_value(value):
    with pytest.raises(capfit.FitError):
        capfit.cross_check("Co*W", value, 1e-16, 0.15e-6)
    with pytest.raises(capfit.FitError):
        capfit.cross_check("Co*W", 1e-16, value, 0.15e-6)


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
# The constant-current target is 100 nA times W/L. Each level's window starts half a
# step off 0 V, and a current is stored per um, exponential in Vgs at 40 mV per e-fold.

STEP = 0.025
LEVELS = (-0.3, -0.1)
STARTS = (-0.1125, -0.0875)
WINDOW = 24
VDS = 0.1125          # a grid point of both windows
SLOPE = 0.04          # V per e-fold


def drain_shape(vds):
    return 1 - math.exp(-vds / 0.0259)


def prefactor(length, width, level):
    return 1e-10 * (0.15 / length) * (1 + 0.1 * math.log(width)) * math.exp(-2 * level)


def exponential(length, width, level, vgs, vds):
    return prefactor(length, width, level) * math.exp(vgs / SLOPE) * drain_shape(vds)


def threshold_table(current, lengths=(0.15, 0.5), widths=(0.5, 1.0), polarity=1):
    values = np.empty((len(lengths), len(widths), len(LEVELS), WINDOW, WINDOW))
    for li, length in enumerate(lengths):
        for wi, width in enumerate(widths):
            for k, level in enumerate(LEVELS):
                axis = [STARTS[k] + n * STEP for n in range(WINDOW)]
                for i, vgs in enumerate(axis):
                    for j, vds in enumerate(axis):
                        values[li, wi, k, i, j] = current(length, width, level, i, vgs, vds)
    meta = {"flavour": "nfet_01v8", "corner": "tt", "polarity": polarity, "step": STEP, "window": WINDOW,
            "starts": list(STARTS), "wmin": 0.42, "bottom_bin": 0.55}
    return DeviceTable(meta, lengths, widths, LEVELS, {"id": polarity * values})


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
    axis = [STARTS[k] + n * STEP for n in range(WINDOW)]
    assert axis[0] < vt < axis[-1]
    assert min(abs(vt - point) for point in axis) > STEP / 10
    assert capfit.threshold(exponential_table(), w, l, VDS, LEVELS[k]) == pytest.approx(vt, rel=1e-9, abs=0)


@pytest.mark.parametrize("w, l", [(0.5, 0.15), (1.0, 0.5)])
@pytest.mark.parametrize("k", [0, 1])
def test_pfet_threshold_is_the_nfet_threshold_mirrored(w, l, k):
    assert capfit.threshold(exponential_table(-1), w, l, VDS, LEVELS[k]) == pytest.approx(
        capfit.threshold(exponential_table(), w, l, VDS, LEVELS[k]), rel=1e-12, abs=0)


# At L 0.5 um the target is 200 nA per um. The window at -0.1 V starts at -0.0875 V.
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
