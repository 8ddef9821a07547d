import json
import math

import numpy as np
import pytest

from eccap.devices import sweep
from eccap.devices.table import DeviceTable, TableError

LENGTHS = np.array([0.15, 0.5, 1.0])
WIDTHS = np.array([0.45, 0.52, 0.8, 1.5])
LEVELS = np.array([-0.5, -0.3, -0.1, 0.1])
STEP = 0.025
WINDOW = 25


def starts():
    return [round(level - 0.2125, 6) for level in LEVELS]


def per_width(log_w, length, vbs, vgs, vds):
    """A product of distinct linear factors: multilinear, so every table corner differs."""
    return ((1.0 + 0.7 * log_w) * (2.0 + 1.3 * length) * (3.0 - 0.9 * vbs)
            * (4.0 + 2.1 * vgs) * (5.0 + 0.6 * vds) * 1e-16)


def synthetic(polarity=1):
    values = np.empty((len(LENGTHS), len(WIDTHS), len(LEVELS), WINDOW, WINDOW))
    for li, length in enumerate(LENGTHS):
        for wi, width in enumerate(WIDTHS):
            for ki, level in enumerate(LEVELS):
                axis = starts()[ki] + STEP * np.arange(WINDOW)
                values[li, wi, ki] = per_width(np.log(width), length, level, axis[:, None], axis[None, :])
    meta = {"flavour": "nfet_01v8", "corner": "tt", "polarity": polarity, "step": STEP, "window": WINDOW,
            "starts": starts(), "wmin": 0.42, "bottom_bin": 0.55}
    return DeviceTable(meta, LENGTHS, WIDTHS, LEVELS, {"qg": values})


def expected(w, l, vgs, vds, vbs):
    return per_width(np.log(w), l, vbs, vgs, vds) * w


@pytest.mark.parametrize("w, l, vgs, vds, vbs", [
    (0.52, 0.5, -0.1, -0.1, -0.3),          # on the grid
    (0.61, 0.5, -0.1, -0.1, -0.3),          # off the grid in W
    (0.52, 0.33, -0.1, -0.1, -0.3),         # in L
    (0.52, 0.5, -0.0913, -0.1, -0.3),       # in Vgs
    (0.52, 0.5, -0.1, -0.0861, -0.3),       # in Vds
    (0.52, 0.5, -0.1, -0.1, -0.237),        # in Vbs
    (1.37, 0.93, 0.27, 0.28, 0.04),         # last interval of every axis at once
    (0.64, 0.41, -0.187, -0.1737, -0.41),   # off the grid in every axis
])
def test_interpolation_is_exact_for_a_multilinear_table(w, l, vgs, vds, vbs):
    assert synthetic().value("qg", w, l, vgs, vds, vbs) == pytest.approx(expected(w, l, vgs, vds, vbs), rel=1e-12, abs=0)


def test_width_below_the_grid_extrapolates_in_log_w():
    assert synthetic().value("qg", 0.42, 0.15, -0.1, -0.1, -0.3) == pytest.approx(
        expected(0.42, 0.15, -0.1, -0.1, -0.3), rel=1e-12, abs=0)


def test_pfet_axes_are_mirrored():
    table = synthetic(polarity=-1)
    assert table.value("qg", 0.61, 0.33, 0.0913, 0.0861, 0.237) == pytest.approx(
        expected(0.61, 0.33, -0.0913, -0.0861, -0.237), rel=1e-12, abs=0)


# At body bias -0.3 V the window runs from -0.5125 to 0.0875 V. Between the levels
# -0.3 and -0.1 V a point must lie inside both windows, -0.3125 to 0.0875 V.
@pytest.mark.parametrize("w, l, vgs, vds, vbs", [
    (0.4201, 0.5, -0.1, -0.1, -0.3),        # W above the model's bottom
    (1.4999, 0.5, -0.1, -0.1, -0.3),        # W below the top width
    (0.52, 0.1501, -0.1, -0.1, -0.3),       # L above the shortest
    (0.52, 0.9999, -0.1, -0.1, -0.3),       # L below the longest
    (0.52, 0.5, -0.2, -0.2, -0.4999),       # Vbs above the lowest level
    (0.52, 0.5, 0.0, 0.0, 0.0999),          # Vbs below the highest level
    (0.52, 0.5, -0.5124, -0.1, -0.3),       # Vgs above the window's bottom
    (0.52, 0.5, 0.0874, -0.1, -0.3),        # Vgs below the window's top
    (0.52, 0.5, -0.1, -0.5124, -0.3),       # Vds above the window's bottom
    (0.52, 0.5, -0.1, 0.0874, -0.3),        # Vds below the window's top
    (0.52, 0.5, 0.0874, -0.1, -0.2),        # below the lower level's top
    (0.52, 0.5, -0.1, -0.3124, -0.2),       # above the upper level's bottom
])
def test_points_just_inside_each_edge_are_exact(w, l, vgs, vds, vbs):
    assert synthetic().value("qg", w, l, vgs, vds, vbs) == pytest.approx(expected(w, l, vgs, vds, vbs), rel=1e-12, abs=0)


@pytest.mark.parametrize("w, l, vgs, vds, vbs, message", [
    (0.4199, 0.5, -0.1, -0.1, -0.3, "W 0.4199 um is below the model"),
    (1.5001, 0.5, -0.1, -0.1, -0.3, "W .* lies outside the table"),
    (0.52, 0.1499, -0.1, -0.1, -0.3, "L 0.1499 lies outside the table"),
    (0.52, 1.0001, -0.1, -0.1, -0.3, "L 1.0001 lies outside the table"),
    (0.52, 0.5, -0.2, -0.2, -0.5001, "Vbs -0.5001 lies outside the table"),
    (0.52, 0.5, 0.0, 0.0, 0.1001, "Vbs 0.1001 lies outside the table"),
    (0.52, 0.5, -0.5126, -0.1, -0.3, "Vgs -0.5126 V lies outside the window of body bias -0.3 V"),
    (0.52, 0.5, 0.0876, -0.1, -0.3, "Vgs 0.0876 V lies outside the window of body bias -0.3 V"),
    (0.52, 0.5, -0.1, -0.5126, -0.3, "Vds -0.5126 V lies outside the window of body bias -0.3 V"),
    (0.52, 0.5, -0.1, 0.0876, -0.3, "Vds 0.0876 V lies outside the window of body bias -0.3 V"),
    (0.52, 0.5, 0.0876, -0.1, -0.2, "Vgs 0.0876 V lies outside the window of body bias -0.3 V"),
    (0.52, 0.5, -0.1, -0.3126, -0.2, "Vds -0.3126 V lies outside the window of body bias -0.1 V"),
])
def test_points_just_past_each_edge_fail(w, l, vgs, vds, vbs, message):
    with pytest.raises(TableError, match=message):
        synthetic().value("qg", w, l, vgs, vds, vbs)


def test_pfet_window_edges_are_mirrored():
    table = synthetic(polarity=-1)
    assert table.value("qg", 0.52, 0.5, 0.5124, -0.0874, 0.3) == pytest.approx(
        expected(0.52, 0.5, -0.5124, 0.0874, -0.3), rel=1e-12, abs=0)
    with pytest.raises(TableError, match="Vgs 0.5126 V lies outside the window of body bias 0.3 V"):
        table.value("qg", 0.52, 0.5, 0.5126, 0.1, 0.3)
    with pytest.raises(TableError, match="Vds -0.0876 V lies outside the window of body bias 0.3 V"):
        table.value("qg", 0.52, 0.5, 0.1, -0.0876, 0.3)


# The width is bracketed in log W and a pfet's body bias nfet-normalised, yet the
# message names the value that the caller passed.
@pytest.mark.parametrize("polarity, w, vbs, message", [
    (1, 1.5001, -0.3, "W 1.5001 lies outside the table, 0.45 to 1.5"),
    (-1, 0.52, 0.5001, "Vbs 0.5001 lies outside the table, -0.1 to 0.5"),
])
def test_points_past_the_table_are_named_as_passed(polarity, w, vbs, message):
    with pytest.raises(TableError, match=message):
        synthetic(polarity).value("qg", w, 0.5, 0.2 * polarity, 0.2 * polarity, vbs)


def test_extrapolation_needs_two_widths_in_the_bottom_bin():
    table = synthetic()
    table.bottom_bin = 0.5
    with pytest.raises(TableError, match="bottom bin"):
        table.value("qg", 0.43, 0.15, -0.1, -0.1, -0.3)


def test_current_interpolates_in_asinh():
    values = np.full((1, 2, 2, 3, 3), 0.0)
    values[..., 1, :] = 1e-12
    values[..., 2, :] = 1e-6
    meta = {"flavour": "nfet_01v8", "corner": "tt", "polarity": 1, "step": 0.1, "window": 3,
            "starts": [0.0, 0.0], "wmin": 0.4, "bottom_bin": 0.6}
    table = DeviceTable(meta, [0.15], [0.45, 0.5], [-0.1, 0.1], {"id": values})
    middle = table.value("id", 0.5, 0.15, 0.15, 0.1, 0.0) / 0.5
    assert 1e-10 < middle < 1e-8  # near the geometric mean, far below the linear 5e-7


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        DeviceTable.load(tmp_path / "nfet_01v8.tt.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nfet_01v8.tt.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(TableError, match="cannot be read"):
        DeviceTable.load(path)


def saved(tmp_path):
    table = synthetic()
    path = tmp_path / "nfet_01v8.tt.npz"
    np.savez(path, meta=json.dumps(table.meta), lengths=LENGTHS, widths=WIDTHS, levels=LEVELS,
             qg=table.data["qg"], qd=2 * table.data["qg"], overlap_cgso=np.zeros((len(LENGTHS), len(WIDTHS))))
    return path


def test_load_reads_only_the_quantities_asked_for(tmp_path):
    path = saved(tmp_path)
    assert sorted(DeviceTable.load(path).data) == ["qd", "qg"]
    assert sorted(DeviceTable.load(path, ["qg"]).data) == ["qg"]


def test_load_of_a_quantity_the_table_lacks_fails(tmp_path):
    with pytest.raises(TableError, match="has no id"):
        DeviceTable.load(saved(tmp_path), ["qg", "id"])


def test_table_with_a_gap_fails(tmp_path):
    table = synthetic()
    values = table.data["qg"].copy()
    values[0, 0, 0, 3, 3] = np.nan
    with pytest.raises(TableError, match="not finite"):
        DeviceTable(table.meta, LENGTHS, WIDTHS, LEVELS, {"qg": values})


@pytest.mark.parametrize("name", sorted(sweep.FLAVOURS))
def test_bias_grid_never_holds_zero_or_a_supply(name):
    flavour = sweep.lookup(name)
    levels = flavour.levels()
    axes = np.concatenate([flavour.start(level) + flavour.step * np.arange(flavour.window()) for level in levels])
    for value in (0.0, 1.6, 1.8):
        assert np.min(np.abs(levels - value)) > 0.01
        assert np.min(np.abs(np.abs(axes) - value)) > flavour.step / 4
    assert levels[0] < -flavour.vmax


@pytest.mark.parametrize("name", sorted(sweep.FLAVOURS))
def test_grid_sizes_leave_out_the_cells_widths(name):
    flavour = sweep.lookup(name)
    for width in (0.42, 0.65, 1.0):
        assert width not in flavour.widths
    assert flavour.widths[1] < flavour.bottom_bin


def test_table_budget_just_past_fails(tmp_path):
    path = tmp_path / "table.npz"
    path.write_bytes(b"\0" * 1001)
    sweep.check_size(path, 1001)
    with pytest.raises(sweep.BudgetError):
        sweep.check_size(path, 1000)


def test_table_budget_needs_the_file(tmp_path):
    with pytest.raises(sweep.BudgetError, match="missing"):
        sweep.check_size(tmp_path / "none.npz", 1000)


def test_planned_tables_fit_the_budget():
    for flavour in sweep.FLAVOURS.values():
        points = len(flavour.sizes()) * len(flavour.levels()) * flavour.window() ** 2
        assert points * len(sweep.QUANTITIES) * 4 < sweep.TABLE_BUDGET * 2


def test_current_through_zero_vds_takes_the_conductance():
    """Columns at -h and +h that are not mirror images must still give no current at Vds = 0."""
    values = np.zeros((1, 2, 2, 3, 3))
    values[..., 0] = -2e-6 / 1e-15
    values[..., 1] = 1.9e-6 / 1e-15
    values[..., 2] = 3e-6 / 1e-15
    meta = {"flavour": "nfet_01v8", "corner": "tt", "polarity": 1, "step": 0.025, "window": 3,
            "starts": [-0.0125, -0.0125], "wmin": 0.4, "bottom_bin": 0.6}
    table = DeviceTable(meta, [0.15], [0.45, 0.5], [-0.1, 0.1], {"id": np.arcsinh(values)})
    table.data["id"] = values * 1e-15  # per um, as stored
    assert table.value("id", 0.5, 0.15, 0.0, 0.0, 0.0) == pytest.approx(0.0, abs=1e-18)
    assert table.value("id", 0.5, 0.15, 0.0, 0.00625, 0.0) == pytest.approx(
        0.5 * 0.00625 * (0.25 * 2e-6 / 0.0125 + 0.75 * 1.9e-6 / 0.0125), rel=1e-9, abs=0)
    assert table.value("id", 0.5, 0.15, 0.0, -0.0125, 0.0) == pytest.approx(0.5 * -2e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("l", [0.15, 0.33, 0.93])
def test_current_interpolates_in_inverse_length(l):
    """A current whose asinh is linear in 1/L and in log W comes back exactly off the grid."""
    def per_width(w, length):
        return 1e-15 * np.sinh(2.0 + 3.0 / length + 0.5 * np.log(w))
    values = np.empty((len(LENGTHS), len(WIDTHS), len(LEVELS), WINDOW, WINDOW))
    for li, length in enumerate(LENGTHS):
        for wi, width in enumerate(WIDTHS):
            values[li, wi] = per_width(width, length)
    meta = dict(synthetic().meta)
    table = DeviceTable(meta, LENGTHS, WIDTHS, LEVELS, {"id": values})
    for w in (0.48, 1.37):
        assert table.value("id", w, l, -0.1, -0.1, -0.3) == pytest.approx(per_width(w, l) * w, rel=1e-9, abs=0)


# CURRENT TABLES
# A drain current per um whose table corners all differ. It is exponential in Vgs
# and negative at negative Vds, and each level's window starts half a step off the
# grid of 0 V, so that Vds = 0 falls between the points at -12.5 and +12.5 mV as in
# the built tables.

SCALE = 1e-15  # A/um
CURRENT_LENGTHS = (0.15, 0.5)
CURRENT_WIDTHS = (0.45, 0.52, 1.5)
CURRENT_LEVELS = (-0.5, -0.3, -0.1)
CURRENT_STARTS = (-0.0625, -0.0375, -0.0125)
CURRENT_WINDOW = 4


def drain_current(length, width, level, vgs, vds):
    return (1e-9 * (0.15 / length) ** 1.1 * width ** 0.2 * math.exp(-0.7 * level)
            * math.exp(vgs / 0.045) * (1 - math.exp(-vds / 0.0259)))


def current_values():
    values = np.empty((len(CURRENT_LENGTHS), len(CURRENT_WIDTHS), len(CURRENT_LEVELS),
                       CURRENT_WINDOW, CURRENT_WINDOW))
    for li, length in enumerate(CURRENT_LENGTHS):
        for wi, width in enumerate(CURRENT_WIDTHS):
            for k, level in enumerate(CURRENT_LEVELS):
                axis = [CURRENT_STARTS[k] + n * STEP for n in range(CURRENT_WINDOW)]
                for i, vgs in enumerate(axis):
                    for j, vds in enumerate(axis):
                        values[li, wi, k, i, j] = drain_current(length, width, level, vgs, vds)
    assert len(np.unique(values)) == values.size
    return values


def current_table(polarity=1):
    meta = {"flavour": "nfet_01v8", "corner": "tt", "polarity": polarity, "step": STEP,
            "window": CURRENT_WINDOW, "starts": list(CURRENT_STARTS), "wmin": 0.42, "bottom_bin": 0.55}
    return DeviceTable(meta, CURRENT_LENGTHS, CURRENT_WIDTHS, CURRENT_LEVELS,
                       {"id": polarity * current_values()})


def interval(axis, value):
    # below the first point the first interval extrapolates
    for i in range(len(axis) - 1):
        if value < axis[i + 1] or i == len(axis) - 2:
            return i, (value - axis[i]) / (axis[i + 1] - axis[i])


def expected_current(w, l, vgs, vds, vbs):
    values = current_values()
    li, _ = interval(CURRENT_LENGTHS, l)
    short, long = CURRENT_LENGTHS[li], CURRENT_LENGTHS[li + 1]
    lt = (1 / l - 1 / short) / (1 / long - 1 / short)
    wi, wt = interval([math.log(width) for width in CURRENT_WIDTHS], math.log(w))
    sizes = [(li, wi, (1 - lt) * (1 - wt)), (li, wi + 1, (1 - lt) * wt),
             (li + 1, wi, lt * (1 - wt)), (li + 1, wi + 1, lt * wt)]

    def blended(k, i, j):
        # asinh of the current per um over the four sizes
        return sum(weight * math.asinh(values[lj, wj, k, i, j] / SCALE) for lj, wj, weight in sizes)

    k, kt = interval(CURRENT_LEVELS, vbs)
    total = 0.0
    for level, weight in ((k, 1 - kt), (k + 1, kt)):
        if weight == 0:
            continue
        axis = [CURRENT_STARTS[level] + n * STEP for n in range(CURRENT_WINDOW)]
        i, it = interval(axis, vgs)
        j, jt = interval(axis, vds)
        low = math.sinh((1 - it) * blended(level, i, j) + it * blended(level, i + 1, j))
        high = math.sinh((1 - it) * blended(level, i, j + 1) + it * blended(level, i + 1, j + 1))
        if axis[j] < 0 < axis[j + 1]:
            mixed = vds * ((1 - jt) * low / axis[j] + jt * high / axis[j + 1])
        else:
            mixed = (1 - jt) * low + jt * high
        total += weight * math.asinh(mixed)
    return math.sinh(total) * SCALE * w


# Windows by level are -62.5 to 12.5 mV at -0.5 V, -37.5 to 37.5 mV at -0.3 V and
# -12.5 to 62.5 mV at -0.1 V.
@pytest.mark.parametrize("w, l, vgs, vds, vbs", [
    (0.52, 0.5, -0.0125, 0.0375, -0.3),      # on the grid
    (0.7, 0.5, -0.0125, 0.0375, -0.3),       # off the grid in W
    (0.43, 0.5, -0.0125, 0.0375, -0.3),      # below the grid in W
    (0.52, 0.27, -0.0125, 0.0375, -0.3),     # in L
    (0.52, 0.5, 0.0031, 0.0375, -0.3),       # in Vgs
    (0.52, 0.5, -0.0125, -0.0213, -0.3),     # in Vds below 0
    (0.52, 0.5, -0.0125, 0.0262, -0.3),      # in Vds above 0
    (0.52, 0.5, -0.0125, -0.0375, -0.37),    # in Vbs
    (0.61, 0.33, -0.0213, -0.0288, -0.41),   # in every axis at once
])
def test_current_off_the_grid_in_each_axis_and_in_all(w, l, vgs, vds, vbs):
    assert current_table().value("id", w, l, vgs, vds, vbs) == pytest.approx(
        expected_current(w, l, vgs, vds, vbs), rel=1e-9, abs=0)


def test_current_signs_follow_vds():
    table = current_table()
    assert table.value("id", 0.61, 0.33, -0.0213, -0.0288, -0.41) < 0
    assert table.value("id", 0.61, 0.33, -0.0213, 0.0031, -0.41) > 0


@pytest.mark.parametrize("w, l, vgs, vds, vbs", [
    (0.61, 0.33, 0.0031, -0.0081, -0.23),
    (0.61, 0.33, 0.0031, 0.0047, -0.23),
    (0.61, 0.33, -0.0213, 0.0031, -0.41),
    (0.52, 0.5, -0.0125, -0.0125, -0.3),     # on the column just below 0
])
def test_current_across_zero_vds_blends_the_conductance(w, l, vgs, vds, vbs):
    assert current_table().value("id", w, l, vgs, vds, vbs) == pytest.approx(
        expected_current(w, l, vgs, vds, vbs), rel=1e-9, abs=0)


@pytest.mark.parametrize("vgs, vbs", [(0.0031, -0.23), (-0.0213, -0.41), (0.05, -0.1)])
def test_current_at_zero_vds_is_exactly_zero(vgs, vbs):
    assert current_table().value("id", 0.61, 0.33, vgs, 0.0, vbs) == 0.0


@pytest.mark.parametrize("w, l, vgs, vds, vbs", [
    (1.2, 0.41, 0.0301, 0.0262, -0.17),      # the last interval of the window at -0.3 V
    (1.2, 0.41, 0.0544, 0.0588, -0.1),       # the last interval of the top level's window
    (1.5, 0.5, 0.0625, 0.0625, -0.1),        # the last point of every axis
])
def test_current_in_the_last_interval_of_every_axis(w, l, vgs, vds, vbs):
    assert current_table().value("id", w, l, vgs, vds, vbs) == pytest.approx(
        expected_current(w, l, vgs, vds, vbs), rel=1e-9, abs=0)


@pytest.mark.parametrize("vgs, vds, vbs", [(-0.0213, -0.0288, -0.41), (0.0031, 0.0047, -0.23)])
def test_pfet_current_is_the_nfet_current_mirrored(vgs, vds, vbs):
    assert current_table(-1).value("id", 0.61, 0.33, -vgs, -vds, -vbs) == pytest.approx(
        -expected_current(0.61, 0.33, vgs, vds, vbs), rel=1e-9, abs=0)
