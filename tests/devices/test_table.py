import json
import math
import re

import numpy as np
import pytest

from eccap import ngspice
from eccap.devices.table import I_SCALE, THRESHOLD_CURRENT, DeviceTable, TableError, finite, lagrange, shape
from eccap.kit import CORNERS

TT = CORNERS["tt"]
THERMAL = 8.617333262e-5 * (25.0 + 273.15)  # kT/q at 25 C, V

# GEOMETRY
# Four body-bias levels, each with a window of 16 Vgs points on 50 mV steps that
# starts 225 mV below the level, and a Vds axis of its own length that is fine
# around 0 V. The shortest axis is padded with NaN as in the built tables. Only
# -87.5, -37.5 and -12.5 mV are held by all four levels.

STEP = 0.05
WINDOW = 16
LEVELS = (-0.5, -0.3, -0.1, 0.1)
STARTS = tuple(round(level - 0.225, 6) for level in LEVELS)
VDS_AXES = (
    (-0.725, -0.575, -0.425, -0.325, -0.225, -0.175, -0.0875, -0.0375, -0.0125),
    (-0.525, -0.425, -0.325, -0.225, -0.175, -0.0875, -0.0375, -0.0125, 0.0125, 0.0375, 0.125),
    (-0.325, -0.225, -0.175, -0.0875, -0.0375, -0.0125, 0.0125, 0.0375, 0.0875, 0.175, 0.275, 0.425),
    (-0.0875, -0.0375, -0.0125, 0.0125, 0.0375, 0.0875, 0.175, 0.275, 0.425, 0.625),
)
WIDTHS = (0.45, 0.52, 1.5)


def vgs_axis(k):
    return STARTS[k] + STEP * np.arange(WINDOW)


def padded_axes():
    width = max(len(axis) for axis in VDS_AXES)
    return np.array([list(axis) + [np.nan] * (width - len(axis)) for axis in VDS_AXES])


def table_meta(polarity=1, **changes):
    meta = {"flavour": "nfet_01v8", "corner": "tt", "polarity": polarity, "step": STEP, "window": WINDOW,
            "starts": list(STARTS), "wmin": 0.42, "bottom_bin": 0.55, "temp": 25.0}
    meta.update(changes)
    return meta


def filled(function, lengths):
    """[L, W, level, Vgs, Vds] of function(l, w, level, vgs, vds), NaN past each level's Vds axis."""
    values = np.full((len(lengths), len(WIDTHS), len(LEVELS), WINDOW, padded_axes().shape[1]), np.nan)
    for li, l in enumerate(lengths):
        for wi, w in enumerate(WIDTHS):
            for k, level in enumerate(LEVELS):
                vds = np.array(VDS_AXES[k])
                values[li, wi, k, :, :len(vds)] = function(l, w, level, vgs_axis(k)[:, None], vds[None, :])
    held = values[np.isfinite(values)]
    assert len(np.unique(held)) == held.size
    return values


def interval(axis, value):
    """Index and fraction of the axis interval that holds value; the end intervals extrapolate."""
    i = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    return i, (value - axis[i]) / (axis[i + 1] - axis[i])


def weights(nodes, x):
    """Weights of the values at the nodes in the polynomial through them, taken at x."""
    nodes = np.asarray(nodes, dtype=float)
    coefficients = np.polyfit(nodes - nodes[0], np.eye(len(nodes)), len(nodes) - 1)
    return np.polyval(coefficients, x - nodes[0])


def subthreshold(vds):
    return np.sign(vds) * (1 - np.exp(-np.abs(vds) / THERMAL))


def through_zero(low_current, high_current, a, vds):
    """The table's channel current between the columns at -a and +a: K (1 - exp(-Vds / Ve))
    through both, or the line in asinh(I / (s I_SCALE)) where the currents share a sign."""
    if low_current * high_current >= 0:
        t = (vds + a) / (2 * a)
        low = math.asinh(low_current / (subthreshold(-a) * I_SCALE))
        high = math.asinh(high_current / (subthreshold(a) * I_SCALE))
        return subthreshold(vds) * I_SCALE * math.sinh((1 - t) * low + t * high)
    rate = math.log(-low_current / high_current)
    if abs(rate) < 1e-9:
        return high_current * vds / a
    return high_current * -math.expm1(-rate * vds / a) / -math.expm1(-rate)


# CHARGE TABLE
# Gate charge per um is cubic in Vgs, linear in Vds, body bias and 1/W, and linear
# in L except for a quadratic term inside the one bin that holds three lengths. The
# term is 0 at that bin's edges, so a quadratic that reached across an edge would
# miss in the bins on either side.

CHARGE_LENGTHS = (0.15, 0.18, 0.21, 0.25, 0.5)
CHARGE_BINS = (0.15, 0.18, 0.25, 0.5)
BENT = (0.18, 0.25)


def along_length(l):
    low, high = BENT
    return 2.0 + 1.3 * l + (40.0 * (l - low) * (l - high) if low <= l <= high else 0.0)


def along_gate(vgs):
    return 4.0 + 2.1 * vgs + 0.8 * vgs ** 2 - 1.7 * vgs ** 3


def gate_charge(l, w, level, vgs, vds):
    return 1e-16 * (1.0 + 0.07 / w) * along_length(l) * (3.0 - 0.9 * level) * along_gate(vgs) * (5.0 + 0.6 * vds)


def charge_table(polarity=1, **changes):
    meta = table_meta(polarity, bins=list(CHARGE_BINS))
    meta.update(changes)
    return DeviceTable(meta, CHARGE_LENGTHS, WIDTHS, LEVELS, {"qg": filled(gate_charge, CHARGE_LENGTHS)}, padded_axes())


def gate_factor(k, vgs):
    """along_gate as level k takes it: exact through four points, or the quadratic
    through the window's three end points in its first or last interval."""
    axis = vgs_axis(k)
    position = (vgs - axis[0]) / STEP
    if 1 <= position < WINDOW - 2:
        return along_gate(vgs)
    nodes = axis[:3] if position < 1 else axis[-3:]
    return float(np.dot(weights(nodes, vgs), along_gate(nodes)))


def charge_levels(vgs, vds, vbs):
    """(level, weight) of the gate charge: the polynomial through the bracketing levels
    and those next to them whose window holds Vgs and Vds."""
    k, t = interval(LEVELS, vbs)
    if t == 0:
        return [(k, 1.0)]
    near = [index for index in range(k - 1, k + 3) if 0 <= index < len(LEVELS) and (
        index in (k, k + 1) or (vgs_axis(index)[0] <= vgs <= vgs_axis(index)[-1]
                                and VDS_AXES[index][0] <= vds <= VDS_AXES[index][-1]))]
    return list(zip(near, weights([LEVELS[index] for index in near], vbs)))


def expected_charge(w, l, vgs, vds, vbs):
    body = sum(weight * (3.0 - 0.9 * LEVELS[index]) * gate_factor(index, vgs)
               for index, weight in charge_levels(vgs, vds, vbs))
    return 1e-16 * w * (1.0 + 0.07 / w) * along_length(l) * body * (5.0 + 0.6 * vds)


# Windows by level: Vgs -0.725 to 0.025 V at -0.5 V, -0.525 to 0.225 V at -0.3 V,
# -0.325 to 0.425 V at -0.1 V and -0.125 to 0.625 V at 0.1 V.
@pytest.mark.parametrize("w, l, vgs, vds, vbs", [
    (0.52, 0.21, -0.125, -0.0375, -0.3),      # on the grid
    (0.61, 0.21, -0.125, -0.0375, -0.3),      # off the grid in W
    (0.43, 0.21, -0.125, -0.0375, -0.3),      # below the grid in W
    (1.37, 0.21, -0.125, -0.0375, -0.3),      # last W interval
    (0.52, 0.165, -0.125, -0.0375, -0.3),     # L in a bin of two lengths
    (0.52, 0.19, -0.125, -0.0375, -0.3),      # L in the bin of three, first interval
    (0.52, 0.235, -0.125, -0.0375, -0.3),     # and its second
    (0.52, 0.43, -0.125, -0.0375, -0.3),      # last L interval
    (0.52, 0.21, -0.1037, -0.0375, -0.3),     # in Vgs
    (0.52, 0.21, -0.51, -0.0375, -0.3),       # first Vgs interval of the window
    (0.52, 0.21, 0.213, -0.0375, -0.3),       # last Vgs interval of the window
    (0.52, 0.21, -0.125, -0.061, -0.3),       # in Vds, on the uneven axis
    (0.52, 0.21, -0.125, 0.004, -0.3),        # across Vds = 0
    (0.52, 0.21, -0.125, 0.1, -0.3),          # last Vds interval of the level
    (0.52, 0.21, -0.125, -0.0375, -0.237),    # in Vbs
    (0.52, 0.21, 0.075, 0.0375, 0.04),        # last Vbs interval
    (0.61, 0.19, -0.1037, -0.061, -0.237),    # off the grid in every axis
    (1.37, 0.43, 0.4, 0.4, 0.04),             # last interval of every axis
    (1.5, 0.5, 0.625, 0.625, 0.1),            # last point of every axis
])
def test_charge_is_exact_off_the_grid(w, l, vgs, vds, vbs):
    assert charge_table().value("qg", w, l, vgs, vds, vbs) == pytest.approx(
        expected_charge(w, l, vgs, vds, vbs), rel=1e-12, abs=0)


# A gate charge cubic in body bias, as near flat band where it bends with Vgb.
def bent_charge(l, w, level, vgs, vds):
    return (1e-16 * (1.0 + 0.07 / w) * along_length(l) * (3.0 - 0.9 * level + 4.0 * level ** 2 - 6.0 * level ** 3)
            * (4.0 + 2.1 * vgs) * (5.0 + 0.6 * vds))


@pytest.mark.parametrize("vgs, vds, vbs", [(-0.075, -0.0375, -0.237), (-0.075, -0.0375, -0.04), (0.1, 0.0375, 0.04)])
def test_charge_takes_a_cubic_across_levels(vgs, vds, vbs):
    table = DeviceTable(table_meta(bins=list(CHARGE_BINS)), CHARGE_LENGTHS, WIDTHS, LEVELS,
                        {"qg": filled(bent_charge, CHARGE_LENGTHS)}, padded_axes())
    expected = sum(weight * bent_charge(0.21, 0.52, LEVELS[index], vgs, vds)
                   for index, weight in charge_levels(vgs, vds, vbs))
    assert table.value("qg", 0.52, 0.21, vgs, vds, vbs) / 0.52 == pytest.approx(expected, rel=1e-12, abs=0)
    if len(charge_levels(vgs, vds, vbs)) == 4:
        assert expected == pytest.approx(bent_charge(0.21, 0.52, vbs, vgs, vds), rel=1e-12, abs=0)


@pytest.mark.parametrize("vgs, vds, vbs", [(0.0913, 0.061, 0.237), (-0.213, -0.1, 0.3), (-0.075, -0.0375, -0.04)])
def test_pfet_charge_axes_are_mirrored(vgs, vds, vbs):
    assert charge_table(-1).value("qg", 0.61, 0.19, vgs, vds, vbs) == pytest.approx(
        expected_charge(0.61, 0.19, -vgs, -vds, -vbs), rel=1e-12, abs=0)


@pytest.mark.parametrize("l", [0.165, 0.43])
def test_length_quadratic_stays_inside_its_bin(l):
    """Without bins the quadratic takes the bent bin's 0.21 um into its neighbours and misses."""
    bent = charge_table(bins=[]).value("qg", 0.52, l, -0.125, -0.0375, -0.3)
    assert bent != pytest.approx(expected_charge(0.52, l, -0.125, -0.0375, -0.3), rel=1e-6, abs=0)


# A bin of four lengths and a charge cubic in L: the quadratic of the middle interval
# takes the third length nearer the queried L.
NEAREST_LENGTHS = (0.25, 0.3, 0.4, 0.5)


def cubic_charge(l, w, level, vgs, vds):
    return 1e-16 * (1.0 + 8.0 * l ** 3) * (3.0 + 0.1 * w) * (3.0 - 0.9 * level) * (4.0 + 2.1 * vgs) * (5.0 + 0.6 * vds)


@pytest.mark.parametrize("l, third, other", [(0.32, 0.25, 0.5), (0.385, 0.5, 0.25)])
def test_length_quadratic_takes_the_nearer_third_length(l, third, other):
    meta = table_meta(bins=[0.25, 0.5])
    table = DeviceTable(meta, NEAREST_LENGTHS, WIDTHS, LEVELS, {"qg": filled(cubic_charge, NEAREST_LENGTHS)},
                        padded_axes())

    def through(nodes):
        return float(np.dot(weights(nodes, l), [cubic_charge(node, 0.52, -0.3, -0.125, -0.0375) for node in nodes]))

    value = table.value("qg", 0.52, l, -0.125, -0.0375, -0.3) / 0.52
    assert value == pytest.approx(through((0.3, 0.4, third)), rel=1e-12, abs=0)
    assert value != pytest.approx(through((0.3, 0.4, other)), rel=1e-6, abs=0)


# A charge that steps between the two lengths of the pair at 0.25 um, as the kit's
# model does about 1 nm above the drawn edge, and is quadratic in L inside each bin.
PAIRED_LENGTHS = (0.18, 0.215, 0.25, 0.252, 0.3, 0.5)


def stepped_charge(l, w, level, vgs, vds):
    step = 0.4 if l > 0.251 else 0.0
    return 1e-16 * (1.0 + step + 3.0 * l ** 2) * (3.0 + 0.1 * w) * (3.0 - 0.9 * level) * (4.0 + 2.1 * vgs) * (
        5.0 + 0.6 * vds)


@pytest.mark.parametrize("l", [0.2, 0.24, 0.25, 0.252, 0.26, 0.45])
def test_length_pair_keeps_each_bin_to_itself(l):
    meta = table_meta(bins=[0.18, 0.25, 0.5], length_pairs=[[0.25, 0.252]])
    table = DeviceTable(meta, PAIRED_LENGTHS, WIDTHS, LEVELS, {"qg": filled(stepped_charge, PAIRED_LENGTHS)},
                        padded_axes())
    value = table.value("qg", 0.52, l, -0.125, -0.0375, -0.3) / 0.52
    assert value == pytest.approx(stepped_charge(l, 0.52, -0.3, -0.125, -0.0375), rel=1e-12, abs=0)


@pytest.mark.parametrize("l, refused", [(0.2509, True), (0.2511, True), (0.25, False), (0.252, False)])
def test_length_inside_a_pair_is_refused_by_name(l, refused):
    meta = table_meta(bins=[0.18, 0.25, 0.5], length_pairs=[[0.25, 0.252]])
    table = DeviceTable(meta, PAIRED_LENGTHS, WIDTHS, LEVELS, {"qg": filled(stepped_charge, PAIRED_LENGTHS)},
                        padded_axes())
    reason = table.refusal(0.52, l)
    assert (reason is not None) == refused
    if refused:
        assert "inside the pair 0.25 to 0.252 um" in reason
        with pytest.raises(TableError, match="inside the pair"):
            table.value("qg", 0.52, l, -0.125, -0.0375, -0.3)


def test_length_without_its_pair_crosses_the_step():
    meta = table_meta(bins=[0.18, 0.25, 0.5])
    table = DeviceTable(meta, PAIRED_LENGTHS, WIDTHS, LEVELS, {"qg": filled(stepped_charge, PAIRED_LENGTHS)},
                        padded_axes())
    value = table.value("qg", 0.52, 0.26, -0.125, -0.0375, -0.3) / 0.52
    assert value != pytest.approx(stepped_charge(0.26, 0.52, -0.3, -0.125, -0.0375), rel=1e-3, abs=0)


# CURRENT TABLE
# A drain current per um that is exponential in Vgs below a threshold that bends with
# body bias, and follows the subthreshold shape in Vds. Its first bin holds three
# lengths, so the current interpolates quadratically in 1/L there and linearly in
# the second. Expected values follow the table's rules, written out step by step.

CURRENT_LENGTHS = (0.15, 0.18, 0.25, 0.5)
CURRENT_BINS = (0.15, 0.25, 0.5)


def threshold(level):
    return 0.02 + 1.1 * level + 0.3 * level ** 2


def drain_current(l, w, level, vgs, vds):
    return (1e-7 * (0.15 / l) ** 1.1 * w ** 0.2 * np.exp((vgs - threshold(level)) / (0.036 - 0.008 * level))
            * (1 + 0.3 * vds) * subthreshold(vds))


def current_table(polarity=1):
    # every width a bin edge, so that W interpolates on a line in 1/W
    meta = table_meta(polarity, bins=list(CURRENT_BINS), width_bins=list(WIDTHS))
    values = polarity * filled(drain_current, CURRENT_LENGTHS)
    # the source takes the channel's current back, and no junction leaks
    return DeviceTable(meta, CURRENT_LENGTHS, WIDTHS, LEVELS, {"id": values, "is": -values}, padded_axes())


def sized_transform(w, l):
    """asinh(I / (s(Vds) I_SCALE)) per level at every held bias, interpolated to W and L."""
    lengths = (0.15, 0.18, 0.25) if l <= 0.25 else (0.25, 0.5)
    wi = 0 if w < WIDTHS[1] else 1
    widths = WIDTHS[wi:wi + 2]
    sized = [np.zeros((WINDOW, len(axis))) for axis in VDS_AXES]
    for length, length_weight in zip(lengths, weights([1 / node for node in lengths], 1 / l)):
        for width, width_weight in zip(widths, weights([1 / node for node in widths], 1 / w)):
            for k, level in enumerate(LEVELS):
                held = np.array(VDS_AXES[k])
                current = drain_current(length, width, level, vgs_axis(k)[:, None], held[None, :])
                sized[k] += length_weight * width_weight * np.arcsinh(current / (subthreshold(held) * I_SCALE))
    return sized


def crossing(sized, k, vds, l):
    """Vgs of level k where the current per um first reaches THRESHOLD_CURRENT / L, log-linear between points."""
    if vds not in VDS_AXES[k]:
        return math.nan
    current = np.abs(subthreshold(vds) * I_SCALE * np.sinh(sized[k][:, VDS_AXES[k].index(vds)]))
    target = THRESHOLD_CURRENT / l
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        return math.nan
    i = above[0]
    return vgs_axis(k)[i - 1] + STEP * math.log(target / current[i - 1]) / math.log(current[i] / current[i - 1])


def expected_current(w, l, vgs, vds, vbs):
    sized = sized_transform(w, l)
    k, t = interval(LEVELS, vbs)
    total = 0.0
    for level, level_weight in ((k, 1 - t), (k + 1, t)):
        if level_weight == 0:
            continue
        axis = VDS_AXES[level]
        j, tj = interval(axis, vds)
        columns = []
        for column in (axis[j], axis[j + 1]):
            # each level moves along Vgs by its threshold's distance from the one at Vbs
            shift = 0.0
            found = [crossing(sized, m, column, l) for m in range(len(LEVELS))]
            if 0 < t < 1 and np.isfinite(found[k]) and np.isfinite(found[k + 1]):
                near = [m for m in range(k - 1, k + 3) if 0 <= m < len(LEVELS) and np.isfinite(found[m])]
                shift = np.dot(weights([LEVELS[m] for m in near], vbs), [found[m] for m in near]) - found[level]

            # cubic through the four nearest Vgs points, three at a window end
            position = (vgs - shift - STARTS[level]) / STEP
            i = int(np.clip(np.floor(position), 0, WINDOW - 2))
            nodes = [node for node in range(i - 1, i + 3) if 0 <= node < WINDOW]
            columns.append(np.dot(weights(nodes, position), sized[level][nodes, axis.index(column)]))
        if axis[j] < 0 < axis[j + 1] and vds != 0:
            # between the columns either side of 0 V the current takes the exponential form
            currents = [subthreshold(column) * I_SCALE * math.sinh(value)
                        for column, value in zip((axis[j], axis[j + 1]), columns)]
            current = through_zero(currents[0], currents[1], axis[j + 1], vds)
            total += level_weight * math.asinh(current / (subthreshold(vds) * I_SCALE))
        else:
            total += level_weight * ((1 - tj) * columns[0] + tj * columns[1])
    return subthreshold(vds) * I_SCALE * math.sinh(total) * w


@pytest.mark.parametrize("w, l, vgs, vds, vbs", [
    (0.7, 0.18, -0.125, -0.0375, -0.3),       # off the grid in W
    (0.43, 0.18, -0.125, -0.0375, -0.3),      # below the grid in W
    (0.52, 0.2, -0.125, -0.0375, -0.3),       # L in the bin of three lengths
    (0.52, 0.33, -0.125, -0.0375, -0.3),      # L in the bin of two
    (0.52, 0.18, -0.1037, -0.0375, -0.3),     # in Vgs
    (0.52, 0.18, 0.213, -0.0375, -0.3),       # last Vgs interval of the window
    (0.52, 0.18, -0.125, -0.061, -0.3),       # in Vds, on the uneven axis
    (0.52, 0.18, -0.125, 0.004, -0.3),        # across Vds = 0, above it
    (0.52, 0.18, -0.125, -0.0031, -0.3),      # and below it
    (0.52, 0.18, -0.125, -0.4, -0.3),         # negative Vds
    (0.52, 0.18, -0.125, 0.1, -0.3),          # last Vds interval of the level
    (0.52, 0.18, -0.125, -0.0375, -0.237),    # in Vbs, levels aligned by threshold
    (0.52, 0.18, -0.31, -0.3, -0.41),         # first Vbs interval
    (0.52, 0.18, 0.075, 0.0375, 0.04),        # last Vbs interval
    (0.61, 0.2, -0.1037, -0.061, -0.237),     # off the grid in every axis
    (0.61, 0.2, -0.1037, 0.0031, -0.237),     # and across Vds = 0
    (1.37, 0.43, 0.4, 0.4, 0.04),             # last interval of every axis
])
def test_current_off_the_grid_follows_the_documented_forms(w, l, vgs, vds, vbs):
    assert current_table().value("id", w, l, vgs, vds, vbs) == pytest.approx(
        expected_current(w, l, vgs, vds, vbs), rel=1e-9, abs=0)


@pytest.mark.parametrize("vgs, vds, vbs", [
    (-0.125, -0.0375, -0.3), (0.075, 0.0125, -0.1), (-0.725, -0.725, -0.5), (0.625, 0.625, 0.1),
])
def test_current_on_the_grid_is_the_stored_current(vgs, vds, vbs):
    assert current_table().value("id", 0.52, 0.18, vgs, vds, vbs) == pytest.approx(
        drain_current(0.18, 0.52, vbs, vgs, vds) * 0.52, rel=1e-9, abs=0)


@pytest.mark.parametrize("vgs, vbs", [(-0.125, -0.3), (-0.1037, -0.237), (0.075, 0.04)])
def test_current_at_zero_vds_is_exactly_zero(vgs, vbs):
    assert current_table().value("id", 0.61, 0.2, vgs, 0.0, vbs) == 0.0


def test_current_sign_follows_vds():
    table = current_table()
    assert table.value("id", 0.61, 0.2, -0.1037, -0.0031, -0.237) < 0
    assert table.value("id", 0.61, 0.2, -0.1037, 0.0031, -0.237) > 0


@pytest.mark.parametrize("vgs, vds, vbs", [(-0.1037, -0.061, -0.237), (-0.1037, 0.0031, -0.237), (0.4, 0.4, 0.04)])
def test_pfet_current_is_the_nfet_current_mirrored(vgs, vds, vbs):
    assert current_table(-1).value("id", 0.61, 0.2, -vgs, -vds, -vbs) == pytest.approx(
        -expected_current(0.61, 0.2, vgs, vds, vbs), rel=1e-9, abs=0)


# THRESHOLD ALIGNMENT
# asinh(I / (s I_SCALE)) is linear in Vgs - Vt(Vbs), in Vds, in 1/W and quadratic
# in 1/L, with Vt quadratic in Vbs. Between levels the table must then give the exact
# current, through three levels at either end of the levels and four in the middle,
# where a plain line between the two levels misses by several percent.

SLOPE = 1 / 0.036  # per V


def offset(l, w):
    return 12.0 + 0.3 / l + 0.02 / l ** 2 + 0.04 / w


def transformed(l, w, level, vgs, vds, top=None):
    """asinh(I / (s I_SCALE)); with top given, the top level's is nearly flat at that value."""
    if top is not None and level == LEVELS[-1]:
        return top + 0.01 * (offset(l, w) + vgs) + 0.5 * vds
    return offset(l, w) + SLOPE * (vgs - threshold(level)) + 0.5 * vds


def shifted(l, w, level, vgs, vds):
    if abs(vds) < 0.0125 and vds != 0:
        currents = [shifted(l, w, level, vgs, column) for column in (-0.0125, 0.0125)]
        return through_zero(currents[0], currents[1], 0.0125, vds)
    return subthreshold(vds) * I_SCALE * np.sinh(transformed(l, w, level, vgs, vds))


def shifted_table(top=None):
    def current(l, w, level, vgs, vds):
        return subthreshold(vds) * I_SCALE * np.sinh(transformed(l, w, level, vgs, vds, top))

    meta = table_meta(bins=[0.15, 0.25])
    lengths = (0.15, 0.18, 0.25)
    values = filled(current, lengths)
    return DeviceTable(meta, lengths, WIDTHS, LEVELS, {"id": values, "is": -values}, padded_axes())


def plain(w, l, vgs, vds, vbs, top=None):
    """The current from a line in asinh(I / (s I_SCALE)) between the two levels, unaligned."""
    k, t = interval(LEVELS, vbs)
    total = sum(weight * transformed(l, w, LEVELS[index], vgs, vds, top) for index, weight in ((k, 1 - t), (k + 1, t)))
    return subthreshold(vds) * I_SCALE * math.sinh(total) * w


@pytest.mark.parametrize("vgs, vds, vbs", [
    (-0.31, -0.3, -0.41),       # three levels, the lowest interval
    (-0.0913, -0.061, -0.237),  # four levels
    (-0.0913, 0.004, -0.237),   # four levels, across Vds = 0
    (0.213, 0.025, 0.04),       # three levels, the highest interval
])
def test_threshold_shift_quadratic_in_body_bias_is_exact(vgs, vds, vbs):
    value = shifted_table().value("id", 0.61, 0.2, vgs, vds, vbs)
    exact = shifted(0.2, 0.61, vbs, vgs, vds) * 0.61
    assert value == pytest.approx(exact, rel=1e-9, abs=0)
    assert value != pytest.approx(plain(0.61, 0.2, vgs, vds, vbs), rel=0.02, abs=0)


@pytest.mark.parametrize("top", [5.0, 25.0])
def test_level_whose_threshold_is_not_crossed_is_not_shifted(top):
    """The top level stays below the threshold current, or above it from its first point."""
    table = shifted_table(top)
    assert table.value("id", 0.61, 0.2, 0.213, 0.025, 0.04) == pytest.approx(
        plain(0.61, 0.2, 0.213, 0.025, 0.04, top), rel=1e-9, abs=0)

    # between the two levels below, the uncrossed one drops out and three remain
    assert table.value("id", 0.61, 0.2, -0.0913, -0.061, -0.237) == pytest.approx(
        shifted(0.2, 0.61, -0.237, -0.0913, -0.061) * 0.61, rel=1e-9, abs=0)


# WHOLE-DEVICE GRID

def test_grid_gives_the_stored_values_at_the_tables_biases():
    sized = charge_table().at_size(0.52, 0.21, ["qg"])
    missing = np.isnan(sized.grid("qg"))
    assert np.array_equal(missing, np.broadcast_to(np.isnan(padded_axes())[:, None, :], missing.shape))
    stored = filled(gate_charge, CHARGE_LENGTHS)[2, 1] * 0.52
    held = np.isfinite(stored)
    assert sized.grid("qg")[held] == pytest.approx(stored[held], rel=1e-12, abs=0)

    sized = current_table().at_size(0.52, 0.18, ["id"])
    stored = filled(drain_current, CURRENT_LENGTHS)[1, 1] * 0.52
    assert sized.grid("id")[held] == pytest.approx(stored[held], rel=1e-9, abs=0)
    for i, vgs in enumerate(vgs_axis(1)):
        for j, vds in enumerate(VDS_AXES[1]):
            assert sized.value("id", vgs, vds, -0.3) == pytest.approx(sized.grid("id")[1, i, j], rel=1e-9, abs=0)


def test_unsized_quantity_fails():
    sized = charge_table().at_size(0.52, 0.21, ["qg"])
    with pytest.raises(TableError, match="id was not sized"):
        sized.value("id", -0.125, -0.0375, -0.3)
    with pytest.raises(TableError, match="id was not sized"):
        sized.grid("id")
    with pytest.raises(TableError, match="has no qd table"):
        charge_table().at_size(0.52, 0.21, ["qd"])


# EDGES

@pytest.mark.parametrize("w, l, vgs, vds, vbs", [
    (0.4201, 0.21, -0.125, -0.0375, -0.3),    # W above the model's bottom
    (1.4999, 0.21, -0.125, -0.0375, -0.3),    # W below the top width
    (0.52, 0.1501, -0.125, -0.0375, -0.3),    # L above the shortest
    (0.52, 0.4999, -0.125, -0.0375, -0.3),    # L below the longest
    (0.52, 0.21, -0.3, -0.3, -0.4999),        # Vbs above the lowest level
    (0.52, 0.21, 0.1, 0.0375, 0.0999),        # Vbs below the highest level
    (0.52, 0.21, -0.5249, -0.0375, -0.3),     # Vgs above the window's bottom
    (0.52, 0.21, 0.2249, -0.0375, -0.3),      # Vgs below the window's top
    (0.52, 0.21, -0.3249, -0.0375, -0.2),     # above the upper level's Vgs bottom
    (0.52, 0.21, 0.2249, -0.0375, -0.2),      # below the lower level's Vgs top
    (0.52, 0.21, -0.125, -0.3249, -0.2),      # above the upper level's Vds bottom
    (0.52, 0.21, -0.125, 0.1249, -0.2),       # below the lower level's Vds top
])
def test_points_just_inside_each_edge_are_exact(w, l, vgs, vds, vbs):
    assert charge_table().value("qg", w, l, vgs, vds, vbs) == pytest.approx(
        expected_charge(w, l, vgs, vds, vbs), rel=1e-12, abs=0)


@pytest.mark.parametrize("w, l, vgs, vds, vbs, message", [
    (0.4199, 0.21, -0.125, -0.0375, -0.3, "W 0.4199 um is below the model's 0.42 um"),
    (1.5001, 0.21, -0.125, -0.0375, -0.3, "W 1.5001 lies outside the table, 0.45 to 1.5"),
    (0.52, 0.1499, -0.125, -0.0375, -0.3, "L 0.1499 lies outside the table, 0.15 to 0.5"),
    (0.52, 0.5001, -0.125, -0.0375, -0.3, "L 0.5001 lies outside the table, 0.15 to 0.5"),
    (0.52, 0.21, -0.3, -0.3, -0.5001, "Vbs -0.5001 lies outside the table, -0.5 to 0.1"),
    (0.52, 0.21, 0.1, 0.0375, 0.1001, "Vbs 0.1001 lies outside the table, -0.5 to 0.1"),
    (0.52, 0.21, -0.5251, -0.0375, -0.3, "Vgs -0.5251 V lies outside the window of body bias -0.3 V"),
    (0.52, 0.21, 0.2251, -0.0375, -0.3, "Vgs 0.2251 V lies outside the window of body bias -0.3 V"),
    (0.52, 0.21, -0.3251, -0.0375, -0.2, "Vgs -0.3251 V lies outside the window of body bias -0.1 V"),
    (0.52, 0.21, 0.2251, -0.0375, -0.2, "Vgs 0.2251 V lies outside the window of body bias -0.3 V"),
    (0.52, 0.21, -0.125, -0.3251, -0.2, "Vds -0.3251 V lies outside the window of body bias -0.1 V"),
    (0.52, 0.21, -0.125, 0.1251, -0.2, "Vds 0.1251 V lies outside the window of body bias -0.3 V"),
])
def test_points_just_past_each_edge_fail(w, l, vgs, vds, vbs, message):
    with pytest.raises(TableError, match=re.escape(message)):
        charge_table().value("qg", w, l, vgs, vds, vbs)


def vds_edges():
    cases = []
    for k, (level, axis) in enumerate(zip(LEVELS, VDS_AXES)):
        for edge, inward in ((axis[0], 1), (axis[-1], -1)):
            cases.append(pytest.param(level, round(edge + inward * 1e-4, 6), None, id=f"{level}-{edge}-inside"))
            cases.append(pytest.param(level, round(edge - inward * 1e-4, 6), level, id=f"{level}-{edge}-past"))
    return cases


@pytest.mark.parametrize("level, vds, failing", vds_edges())
def test_vds_axis_edges_of_every_level(level, vds, failing):
    vgs = level + 0.05
    if failing is None:
        assert charge_table().value("qg", 0.52, 0.21, vgs, vds, level) == pytest.approx(
            expected_charge(0.52, 0.21, vgs, vds, level), rel=1e-12, abs=0)
    else:
        with pytest.raises(TableError, match=re.escape(f"Vds {vds:g} V lies outside the window of body bias {level:g} V")):
            charge_table().value("qg", 0.52, 0.21, vgs, vds, level)


def test_pfet_edges_are_mirrored():
    table = charge_table(-1)
    assert table.value("qg", 0.52, 0.21, 0.5249, 0.0375, 0.3) == pytest.approx(
        expected_charge(0.52, 0.21, -0.5249, -0.0375, -0.3), rel=1e-12, abs=0)
    with pytest.raises(TableError, match=re.escape("Vgs 0.5251 V lies outside the window of body bias 0.3 V")):
        table.value("qg", 0.52, 0.21, 0.5251, 0.0375, 0.3)
    with pytest.raises(TableError, match=re.escape("Vds -0.1251 V lies outside the window of body bias 0.3 V")):
        table.value("qg", 0.52, 0.21, 0.125, -0.1251, 0.3)
    with pytest.raises(TableError, match=re.escape("Vbs 0.5001 lies outside the table, -0.1 to 0.5")):
        table.value("qg", 0.52, 0.21, 0.3, 0.3, 0.5001)


def test_width_below_the_grid_needs_two_widths_in_the_bottom_bin():
    with pytest.raises(TableError, match="bottom bin"):
        charge_table(bottom_bin=0.5).value("qg", 0.43, 0.21, -0.125, -0.0375, -0.3)


REFUSED = [["L", 0.21, 0.25, "qg 4.1 % off at L 0.23 um"], ["W", 0.45, 0.52, "id 2.9 % off at W 0.484 um"]]


@pytest.mark.parametrize("w, l, failing", [
    (0.61, 0.2099, None), (0.61, 0.21, None), (0.61, 0.2101, "L 0.2101"), (0.61, 0.2499, "L 0.2499"),
    (0.61, 0.25, None), (0.61, 0.2501, None),
    (0.4499, 0.19, None), (0.45, 0.19, None), (0.4501, 0.19, "W 0.4501"), (0.5199, 0.19, "W 0.5199"),
    (0.52, 0.19, None), (0.5201, 0.19, None),
])
def test_refused_ranges(w, l, failing):
    table = charge_table(refused=REFUSED)
    if failing:
        low, high, reason = next(entry[1:] for entry in REFUSED if entry[0] == failing[0])
        with pytest.raises(TableError, match=re.escape(
                f"{failing} um lies between {low:g} and {high:g} um, which the table does not hold ({reason})")):
            table.value("qg", w, l, -0.125, -0.0375, -0.3)
    else:
        assert table.value("qg", w, l, -0.125, -0.0375, -0.3) == pytest.approx(
            expected_charge(w, l, -0.125, -0.0375, -0.3), rel=1e-12, abs=0)


def test_refused_range_of_another_axis_fails():
    with pytest.raises(TableError, match="refuses a range of 'Vgs', which is not W or L"):
        charge_table(refused=[["Vgs", 0.1, 0.2, "none"]]).value("qg", 0.52, 0.21, -0.125, -0.0375, -0.3)


@pytest.mark.parametrize("position, name", [(0, "W"), (1, "L"), (2, "Vgs"), (3, "Vds"), (4, "Vbs")])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_coordinate_that_is_not_finite_fails(position, name, bad):
    coordinates = [0.52, 0.21, -0.125, -0.0375, -0.3]
    coordinates[position] = bad
    with pytest.raises(TableError, match=f"{name} {bad!r} is not a finite number"):
        charge_table().value("qg", *coordinates)


@pytest.mark.parametrize("bad", [None, "0.2 V"])
def test_coordinate_that_is_not_a_number_fails(bad):
    with pytest.raises(TableError, match="Vgs .* is not a number"):
        charge_table().value("qg", 0.52, 0.21, bad, -0.0375, -0.3)


def test_finite_passes_numbers_through():
    assert finite("0.25", "L") == 0.25
    assert finite(np.float32(0.5), "W") == 0.5


def test_single_width_and_level_need_their_own_values():
    meta = table_meta(starts=[STARTS[2]])
    values = filled(gate_charge, CHARGE_LENGTHS)[:, 1:2, 2:3, :, :len(VDS_AXES[2])]
    table = DeviceTable(meta, CHARGE_LENGTHS, [0.52], [-0.1], {"qg": values}, np.array([VDS_AXES[2]]))
    assert table.value("qg", 0.52, 0.21, 0.075, 0.0375, -0.1) == pytest.approx(
        expected_charge(0.52, 0.21, 0.075, 0.0375, -0.1), rel=1e-12, abs=0)
    for w, vbs, message in ((0.45, -0.1, "W 0.45 is not the table's only value 0.52"),
                            (0.6, -0.1, "W 0.6 is not the table's only value 0.52"),
                            (0.52, -0.09, "Vbs -0.09 is not the table's only value -0.1")):
        with pytest.raises(TableError, match=re.escape(message)):
            table.value("qg", w, 0.21, 0.075, 0.0375, vbs)


# FORMS

def test_shape_is_the_subthreshold_shape_and_odd():
    vds = np.array([-0.1, -THERMAL, -0.001, 0.0, 0.001, THERMAL, 0.1])
    assert shape(vds, THERMAL) == pytest.approx(subthreshold(vds), rel=1e-12, abs=0)
    assert shape(THERMAL, THERMAL) == pytest.approx(1 - math.exp(-1), rel=1e-12, abs=0)
    assert shape(0.0, THERMAL) == 0.0


def test_lagrange_is_exact_for_a_cubic_through_four_nodes():
    nodes = [0.0, 1.0, 2.5, 3.0]
    assert lagrange(nodes, [along_gate(node) for node in nodes], 1.7) == pytest.approx(
        along_gate(1.7), rel=1e-12, abs=0)


# TABLE FILES

def save(path, meta=None, quantities=("qg",)):
    # meta may be given as text, to garble it
    meta = meta or table_meta(bins=list(CHARGE_BINS))
    values = filled(gate_charge, CHARGE_LENGTHS)
    np.savez(path, meta=meta if isinstance(meta, str) else json.dumps(meta), lengths=np.array(CHARGE_LENGTHS),
             widths=np.array(WIDTHS), levels=np.array(LEVELS), vds_axes=padded_axes(),
             overlap_cgso=np.zeros((len(CHARGE_LENGTHS), len(WIDTHS))),
             **{quantity: (index + 1) * values for index, quantity in enumerate(quantities)})
    return path


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        DeviceTable.load(tmp_path / "nfet_01v8.tt.npz")


@pytest.mark.parametrize("garble", ["empty", "text", "cut short", "meta not json"])
def test_garbled_table_fails(tmp_path, garble):
    path = tmp_path / "nfet_01v8.tt.npz"
    if garble == "empty":
        path.write_bytes(b"")
    elif garble == "text":
        path.write_bytes(b"not a table")
    elif garble == "cut short":
        whole = save(tmp_path / "whole.npz").read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    else:
        save(path, meta="{flavour: nfet_01v8")
    with pytest.raises(TableError, match="cannot be read"):
        DeviceTable.load(path)


def test_load_reads_only_the_quantities_asked_for(tmp_path):
    path = save(tmp_path / "nfet_01v8.tt.npz", quantities=("qg", "qd"))
    assert sorted(DeviceTable.load(path).data) == ["qd", "qg"]
    assert sorted(DeviceTable.load(path, ["qg"]).data) == ["qg"]


def test_load_of_a_quantity_the_table_lacks_fails(tmp_path):
    with pytest.raises(TableError, match="has no id"):
        DeviceTable.load(save(tmp_path / "nfet_01v8.tt.npz"), ["qg", "id"])


@pytest.mark.parametrize("columns, values", [
    pytest.param([3, 4], [-0.175, -0.225], id="swapped"),
    pytest.param([4], [-0.225], id="repeated"),
    pytest.param([4], [np.nan], id="gap"),
    pytest.param(list(range(1, 12)), [np.nan] * 11, id="one point"),
])
def test_vds_axis_that_is_not_rising_fails(columns, values):
    axes = padded_axes()
    axes[1, columns] = values
    with pytest.raises(TableError, match="Vds axis of level 1 is not a rising list"):
        DeviceTable(table_meta(), CHARGE_LENGTHS, WIDTHS, LEVELS, {"qg": filled(gate_charge, CHARGE_LENGTHS)}, axes)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_value_that_is_not_finite_inside_the_held_region_fails(bad):
    values = filled(gate_charge, CHARGE_LENGTHS)
    values[4, 2, 3, 15, len(VDS_AXES[3]) - 1] = bad
    with pytest.raises(TableError, match="qg: table holds values that are not finite"):
        DeviceTable(table_meta(), CHARGE_LENGTHS, WIDTHS, LEVELS, {"qg": values}, padded_axes())


def test_nan_past_a_levels_vds_axis_is_accepted():
    values = filled(gate_charge, CHARGE_LENGTHS)
    assert np.isnan(values[:, :, 0, :, len(VDS_AXES[0]):]).all()
    table = DeviceTable(table_meta(), CHARGE_LENGTHS, WIDTHS, LEVELS, {"qg": values}, padded_axes())
    assert np.isfinite(table.value("qg", 0.52, 0.21, -0.45, -0.0125, -0.5))


@pytest.mark.parametrize("change, message", [
    ({"lengths": (0.15, 0.21, 0.18, 0.25, 0.5)}, "lengths are not a rising list"),
    ({"widths": (0.45, 1.5, 0.52)}, "widths are not a rising list"),
    ({"levels": (-0.5, -0.3, -0.3, 0.1)}, "levels are not a rising list"),
    ({"levels": (-0.5, -0.3, math.nan, 0.1)}, "levels are not a rising list"),
    ({"starts": list(STARTS[:3])}, "3 window starts for 4 levels"),
    ({"bins": [0.18, 0.25, 0.5]}, "lengths 0.15 to 0.5 um reach past the bins, 0.18 to 0.5 um"),
    ({"bins": [0.15, 0.18, 0.25]}, "lengths 0.15 to 0.5 um reach past the bins, 0.15 to 0.25 um"),
    ({"temp": None}, "meta lacks"),
    ({"refused": [["L", 0.21, 0.25]]}, "meta holds a garbled refused range"),
    ({"refused": [["L", 0.21, "long", "none"]]}, "meta holds a garbled refused range"),
    ({"vds_axes": padded_axes()[:3]}, "Vds axes of shape (3, 12) for 4 levels"),
    ({"window": WINDOW - 1}, "qg: shape (5, 3, 4, 16, 12), expected (5, 3, 4, 15, 12)"),
])
def test_garbled_table_contents_fail(change, message):
    meta = table_meta(bins=list(CHARGE_BINS))
    meta.update({key: value for key, value in change.items() if key in meta or key == "refused"})
    arrays = {"lengths": CHARGE_LENGTHS, "widths": WIDTHS, "levels": LEVELS, "vds_axes": padded_axes()}
    arrays.update({key: value for key, value in change.items() if key in arrays})
    with pytest.raises(TableError, match=re.escape(message)):
        DeviceTable(meta, arrays["lengths"], arrays["widths"], arrays["levels"],
                    {"qg": filled(gate_charge, CHARGE_LENGTHS)}, arrays["vds_axes"])


def test_meta_without_temperature_fails():
    meta = table_meta()
    del meta["temp"]
    with pytest.raises(TableError, match="meta lacks 'temp'"):
        DeviceTable(meta, CHARGE_LENGTHS, WIDTHS, LEVELS, {"qg": filled(gate_charge, CHARGE_LENGTHS)}, padded_axes())


def test_current_table_holding_zero_vds_fails():
    axes = padded_axes()
    axes[2, 5] = 0.0
    values = filled(drain_current, CURRENT_LENGTHS)
    with pytest.raises(TableError, match="a current table holds Vds = 0 V"):
        DeviceTable(table_meta(), CURRENT_LENGTHS, WIDTHS, LEVELS, {"id": values, "is": -values}, axes)


# PROVENANCE

def test_table_from_the_corners_models_is_found(tmp_path):
    save(tmp_path / "nfet_01v8.tt.npz", meta=table_meta(bins=list(CHARGE_BINS), models=ngspice.model_key(TT)))
    table = DeviceTable.find("nfet_01v8", TT, tmp_path)
    assert table.value("qg", 0.52, 0.21, -0.125, -0.0375, -0.3) == pytest.approx(
        expected_charge(0.52, 0.21, -0.125, -0.0375, -0.3), rel=1e-12, abs=0)


@pytest.mark.parametrize("models", ["0" * 64, None])
def test_table_from_other_models_fails(tmp_path, models):
    meta = table_meta(bins=list(CHARGE_BINS))
    if models:
        meta["models"] = models
    save(tmp_path / "nfet_01v8.tt.npz", meta=meta)
    with pytest.raises(TableError, match=re.escape(
            "device table nfet_01v8 tt was built from other models than the corner's include chain today")):
        DeviceTable.find("nfet_01v8", TT, tmp_path)


@pytest.mark.parametrize("flavour, corner", [("pfet_01v8", "tt"), ("nfet_01v8", "ss")])
def test_file_holding_another_flavour_or_corner_fails(tmp_path, flavour, corner):
    meta = table_meta(flavour=flavour, corner=corner, bins=list(CHARGE_BINS), models=ngspice.model_key(TT))
    save(tmp_path / "nfet_01v8.tt.npz", meta=meta)
    with pytest.raises(TableError, match=f"file of nfet_01v8 tt holds {flavour} {corner}"):
        DeviceTable.find("nfet_01v8", TT, tmp_path)


# WIDTH BINS
# Charge per um quadratic in 1/W inside the kit's middle W bin and linear in 1/W
# below it, so that a line misses inside the bin and a quadratic across an edge
# would miss in the interval that holds the edge.

BIN_WIDTHS = (0.45, 0.52, 0.6, 0.7, 0.8, 1.5)
WIDTH_BINS = (0.42, 0.55, 1.0, 3.0)


def binned_charge(w):
    if 0.55 <= w < 1.0:
        return 1e-15 * (1.0 + 0.1 / w + 0.02 / w ** 2)
    return 1e-15 * (2.0 + 0.1 / w)


def binned_table():
    values = np.array([binned_charge(w) for w in BIN_WIDTHS])[None, :, None, None, None] * np.ones(
        (1, len(BIN_WIDTHS), 1, 3, 3))
    meta = table_meta(1, starts=[-0.15], window=3, width_bins=list(WIDTH_BINS))
    return DeviceTable(meta, [0.15], BIN_WIDTHS, [-0.1], {"qg": values})


def inverse_line(w, low, high):
    t = (1 / w - 1 / low) / (1 / high - 1 / low)
    return (1 - t) * binned_charge(low) + t * binned_charge(high)


@pytest.mark.parametrize("w", [0.65, 0.62, 0.75])
def test_width_inside_a_bin_of_three_is_quadratic_in_inverse_width(w):
    value = binned_table().value("qg", w, 0.15, -0.1, -0.1, -0.1) / w
    assert value == pytest.approx(binned_charge(w), rel=1e-12, abs=0)
    low = max(width for width in BIN_WIDTHS if width <= w)
    high = min(width for width in BIN_WIDTHS if width > w)
    assert abs(inverse_line(w, low, high) / binned_charge(w) - 1) > 1e-5


@pytest.mark.parametrize("w, low, high", [(0.48, 0.45, 0.52), (1.0, 0.8, 1.5), (1.2, 0.8, 1.5), (0.43, 0.45, 0.52)])
def test_width_across_an_edge_or_below_the_grid_is_a_line_in_inverse_width(w, low, high):
    value = binned_table().value("qg", w, 0.15, -0.1, -0.1, -0.1) / w
    assert value == pytest.approx(inverse_line(w, low, high), rel=1e-12, abs=0)


# CHANNEL AND JUNCTION
# An off device: each junction leaks a current of its own that does not pass through
# zero at Vds = 0, and the channel's current follows s(Vds). The table splits the
# terminal currents into half their difference and half their sum, so the source
# current comes back between the columns either side of Vds = 0.

def test_junction_leakage_survives_across_zero_vds():
    leak = 1.1e-12       # A/um into each terminal
    channel = 3e-13      # A/um at saturation
    axes = padded_axes()
    values = {}
    held = np.nan_to_num(axes, nan=1.0)[None, None, :, None, :]
    ones = np.ones((len(CURRENT_LENGTHS), len(WIDTHS), len(LEVELS), WINDOW, axes.shape[1]))
    def physical(vds):
        return 1 - np.exp(-vds / THERMAL)

    flow = channel * physical(held) * ones
    values["id"] = leak * ones + flow
    values["is"] = leak * ones - flow
    table = DeviceTable(table_meta(bins=list(CURRENT_BINS)), CURRENT_LENGTHS, WIDTHS, LEVELS, values, axes)
    for vds in (0.005, -0.005, 0.012, -0.012, 0.0):
        found = table.value("is", 0.52, 0.18, -0.125, vds, -0.3) / 0.52
        assert found == pytest.approx(leak - channel * physical(vds), rel=1e-9, abs=0)
        assert table.value("id", 0.52, 0.18, -0.125, vds, -0.3) / 0.52 == pytest.approx(
            leak + channel * physical(vds), rel=1e-9, abs=0)


# ngspice's gmin puts 1 pS across each junction of a device whatever its size, so
# per um the off current goes as 1/W. A line through its asinh in 1/W would give the
# geometric mean of the grid widths' currents instead.

@pytest.mark.parametrize("w", [0.48, 0.61, 1.2, 1.37])
def test_a_leak_of_the_whole_device_is_exact_across_width(w):
    leak = 3e-12         # A into each terminal, at every size
    axes = padded_axes()
    ones = np.ones((len(CURRENT_LENGTHS), len(WIDTHS), len(LEVELS), WINDOW, axes.shape[1]))
    per_um = leak / np.asarray(WIDTHS)[None, :, None, None, None] * ones
    table = DeviceTable(table_meta(bins=list(CURRENT_BINS)), CURRENT_LENGTHS, WIDTHS, LEVELS,
                        {"id": per_um, "is": per_um}, axes)
    assert table.value("id", w, 0.18, -0.125, -0.0875, -0.3) == pytest.approx(leak, rel=1e-9, abs=0)


@pytest.mark.parametrize("vds", [0.009, -0.009, 0.002])
def test_channel_conducting_linearly_stays_linear_across_zero_vds(vds):
    # a 12.5 mV column each side: a line through 0 V, where the subthreshold shape would miss
    axes = padded_axes()
    held = np.nan_to_num(axes, nan=1.0)[None, None, :, None, :]
    ones = np.ones((len(CURRENT_LENGTHS), len(WIDTHS), len(LEVELS), WINDOW, axes.shape[1]))
    flow = 1e-5 * held * ones
    table = DeviceTable(table_meta(bins=list(CURRENT_BINS)), CURRENT_LENGTHS, WIDTHS, LEVELS,
                        {"id": flow, "is": -flow}, axes)
    assert table.value("id", 0.52, 0.18, -0.125, vds, -0.3) / 0.52 == pytest.approx(1e-5 * vds, rel=1e-9, abs=0)
    line = 1e-5 * 0.0125 * subthreshold(vds) / subthreshold(0.0125)
    assert abs(line / (1e-5 * vds) - 1) > 0.05 or abs(vds) < 0.003


def test_grid_length_inside_a_refused_range_is_refused_too():
    # the refused range joins two intervals around the grid length 0.21 um
    refused = [["L", 0.18, 0.25, "0.18 to 0.21 um, qg off; 0.21 to 0.25 um, qg off"]]
    table = charge_table(refused=refused)
    for l in (0.2099, 0.21, 0.2101):
        with pytest.raises(TableError, match="does not hold"):
            table.value("qg", 0.61, l, -0.125, -0.0375, -0.3)
    assert not table.holds(0.61, 0.21) and table.holds(0.61, 0.18) and table.holds(0.61, 0.25)
    assert table.value("qg", 0.61, 0.25, -0.125, -0.0375, -0.3) == pytest.approx(
        expected_charge(0.61, 0.25, -0.125, -0.0375, -0.3), rel=1e-12, abs=0)



# THROUGH ZERO, FALLING BACK
# The exponential form needs currents of opposite sign at columns that mirror each
# other about 0 V. Otherwise the channel's table quantity is a line between them.

def zero_table(axis, current):
    axes = np.array([axis] * len(LEVELS), dtype=float)
    held = axes[None, None, :, None, :]
    ones = np.ones((len(CURRENT_LENGTHS), len(WIDTHS), len(LEVELS), WINDOW, axes.shape[1]))
    flow = current(held) * ones
    return DeviceTable(table_meta(bins=list(CURRENT_BINS)), CURRENT_LENGTHS, WIDTHS, LEVELS,
                       {"id": flow, "is": -flow}, axes)


def line_between(low, high, current, vds):
    t = (vds - low) / (high - low)
    quantity = [math.asinh(current(v) / (subthreshold(v) * I_SCALE)) for v in (low, high)]
    return subthreshold(vds) * I_SCALE * math.sinh((1 - t) * quantity[0] + t * quantity[1])


@pytest.mark.parametrize("vds", [0.004, -0.006])
def test_channel_of_one_sign_each_side_of_zero_takes_the_line(vds):
    def current(v):
        return 1e-9 + 0 * v     # one sign at both columns
    axis = [-0.0375, -0.0125, 0.0125, 0.0375]
    value = zero_table(axis, current).value("id", 0.52, 0.18, -0.125, vds, -0.3) / 0.52
    assert value == pytest.approx(line_between(-0.0125, 0.0125, current, vds), rel=1e-9, abs=0)


@pytest.mark.parametrize("vds", [0.004, -0.006])
def test_columns_that_do_not_mirror_about_zero_take_the_line(vds):
    def current(v):
        return 1e-9 * (1 - np.exp(-v / THERMAL))
    axis = [-0.0375, -0.0125, 0.025, 0.0375]
    value = zero_table(axis, current).value("id", 0.52, 0.18, -0.125, vds, -0.3) / 0.52
    expected = line_between(-0.0125, 0.025, current, vds)
    assert value == pytest.approx(expected, rel=1e-9, abs=0)
    assert abs(expected / current(vds) - 1) > 1e-3


def test_refusal_names_the_range_and_holds_agrees():
    table = charge_table(refused=[["W", 0.45, 0.52, "id off"]])
    assert "W 0.5 um lies between 0.45 and 0.52 um" in table.refusal(0.5, 0.21)
    assert table.refusal(0.52, 0.21) is None and table.holds(0.52, 0.21) and not table.holds(0.5, 0.21)
