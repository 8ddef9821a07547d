import json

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
    assert synthetic().value("qg", w, l, vgs, vds, vbs) == pytest.approx(expected(w, l, vgs, vds, vbs), rel=1e-12)


def test_width_below_the_grid_extrapolates_in_log_w():
    assert synthetic().value("qg", 0.42, 0.15, -0.1, -0.1, -0.3) == pytest.approx(
        expected(0.42, 0.15, -0.1, -0.1, -0.3), rel=1e-12)


def test_pfet_axes_are_mirrored():
    table = synthetic(polarity=-1)
    assert table.value("qg", 0.61, 0.33, 0.0913, 0.0861, 0.237) == pytest.approx(
        expected(0.61, 0.33, -0.0913, -0.0861, -0.237), rel=1e-12)


@pytest.mark.parametrize("w, l, vgs, vds, vbs, message", [
    (0.41, 0.15, -0.1, -0.1, -0.3, "below the model"),
    (1.51, 0.15, -0.1, -0.1, -0.3, "outside the table"),
    (0.52, 1.01, -0.1, -0.1, -0.3, "outside the table"),
    (0.52, 0.15, -0.1, -0.1, 0.11, "outside the table"),
    (0.52, 0.15, 0.2, -0.1, -0.3, "outside the window"),
])
def test_points_outside_the_table_fail(w, l, vgs, vds, vbs, message):
    with pytest.raises(TableError, match=message):
        synthetic().value("qg", w, l, vgs, vds, vbs)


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
        0.5 * 0.00625 * (0.25 * 2e-6 / 0.0125 + 0.75 * 1.9e-6 / 0.0125), rel=1e-9)
    assert table.value("id", 0.5, 0.15, 0.0, -0.0125, 0.0) == pytest.approx(0.5 * -2e-6, rel=1e-9)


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
        assert table.value("id", w, l, -0.1, -0.1, -0.3) == pytest.approx(per_width(w, l) * w, rel=1e-9)
