import csv
from pathlib import Path

import numpy as np
import pytest

from eccap.devices import holdout, sweep
from eccap.devices.holdout import BOUNDS, Point
from eccap.devices.table import TableError
from eccap.kit import CORNERS

POINTS = Path(__file__).parents[1] / "cases" / "holdout.csv"
REACH = {name: 5.0 if name.endswith("g5v0d10v5") else 1.8 for name in sweep.FLAVOURS}
CELL_WIDTHS = (0.42, 0.65, 1.0)


def off(value, grid, margin):
    return np.min(np.abs(np.asarray(grid) - value)) >= margin


# POINTS FILE

def test_points_cover_every_flavour_with_three_sizes_of_three_biases():
    points = holdout.read_points(POINTS)
    for name in sweep.FLAVOURS:
        chosen = [point for point in points if point.flavour == name]
        sizes = {(point.w, point.l) for point in chosen}
        assert len(sizes) == 3
        assert all(sum((point.w, point.l) == size for point in chosen) == 3 for size in sizes)
    assert {point.flavour for point in points} == set(sweep.FLAVOURS)


@pytest.mark.parametrize("name", sorted(sweep.FLAVOURS))
def test_points_lie_off_the_grid_inside_the_bins_and_windows(name):
    flavour = sweep.lookup(name)
    levels = flavour.levels()
    for point in holdout.read_points(POINTS):
        if point.flavour != name:
            continue
        # sizes
        assert flavour.widths[0] < point.w < flavour.widths[-1] and point.w >= flavour.wmin
        assert np.min(np.abs(point.w / np.array(flavour.widths) - 1)) >= 0.05
        assert off(point.w, CELL_WIDTHS, 1e-6)
        assert flavour.lengths[0] < point.l < flavour.lengths[-1]

        # biases
        for voltage in (point.vgs, point.vds):
            position = (voltage - flavour.half) / flavour.step
            assert abs(position - round(position)) >= 0.1
        assert off(point.vbs, levels, 0.01)
        assert point.vbs <= point.vgs <= point.vbs + REACH[name]
        assert max(point.vbs, 0.05) <= point.vds <= point.vbs + REACH[name]
        k = np.searchsorted(levels, point.vbs) - 1
        assert 0 <= k < len(levels) - 1
        for level in levels[k:k + 2]:
            first = flavour.start(level)
            last = first + (flavour.window() - 1) * flavour.step
            assert first <= point.vgs <= last and first <= point.vds <= last


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        holdout.read_points(tmp_path / "holdout.csv")


@pytest.mark.parametrize("text, message", [
    ("flavour,w_um,l_um,vgs,vds,vbs\nnfet_01v8,0.4x8,0.18,0.2,0.83,-0.18\n", "not a number"),
    ("flavour,w_um,l_um,vgs,vds,vbs\nnfet_01v8,0.48,0.18,nan,0.83,-0.18\n", "not a number"),
    ("flavour,w_um,l_um,vgs,vds,vbs\nnfet_01v8,0.48,0.18,0.2,0.83\n", "not a number"),
    ("flavour,w_um,l_um,vgs,vds,vbs\nnfet_01v8,0.48,0.18,0.2,0.83,-0.18,1\n", "more fields"),
    ("flavour,w_um,l_um,vgs,vds\nnfet_01v8,0.48,0.18,0.2,0.83\n", "column vbs missing"),
    ("flavour,w_um,l_um,vgs,vds,vbs\nnokit,0.48,0.18,0.2,0.83,-0.18\n", "no device table"),
    ("flavour,w_um,l_um,vgs,vds,vbs\nnfet_01v8,0,0.18,0.2,0.83,-0.18\n", "must be positive"),
    ("flavour,w_um,l_um,vgs,vds,vbs\n", "no points"),
    ("", "column"),
])
def test_garbled_points_file_fails(tmp_path, text, message):
    path = tmp_path / "holdout.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        holdout.read_points(path)


# ERRORS

@pytest.mark.parametrize("quantity, direct", [("id", 2e-6), ("qg", -3e-15), ("cgg", 2e-15)])
def test_error_just_inside_and_just_past_the_bound(quantity, direct):
    bound = BOUNDS[quantity]
    inside = holdout.error(quantity, direct * (1 + 0.999 * bound), direct, 0.5, 0.25)
    past = holdout.error(quantity, direct * (1 - 1.001 * bound), direct, 0.5, 0.25)
    assert inside == pytest.approx(0.999 * bound, rel=1e-6, abs=0) and not holdout.miss(quantity, inside)
    assert past == pytest.approx(1.001 * bound, rel=1e-6, abs=0) and holdout.miss(quantity, past)


@pytest.mark.parametrize("quantity, floor", [("id", 2e-11), ("qg", 5e-18), ("cgg", 5e-18)])
def test_error_of_a_value_near_zero_is_taken_over_the_floor(quantity, floor):
    assert holdout.floor(quantity, 0.5, 0.25) == pytest.approx(floor, rel=1e-6, abs=0)
    assert holdout.error(quantity, 0.04 * floor, 0.0, 0.5, 0.25) == pytest.approx(0.04, rel=1e-6, abs=0)
    assert holdout.error(quantity, 1e-3 * floor + 0.02 * floor, 1e-3 * floor, 0.5, 0.25) == pytest.approx(0.02, rel=1e-6, abs=0)
    # just past the floor the direct value is the denominator
    assert holdout.error(quantity, 1.1 * floor, 1.01 * floor, 0.5, 0.25) == pytest.approx(0.09 / 1.01, rel=1e-6, abs=0)


@pytest.mark.parametrize("table, direct", [(float("nan"), 1e-6), (1e-6, float("inf")), (None, 1e-6)])
def test_error_without_two_numbers_fails(table, direct):
    with pytest.raises(ValueError, match="cannot be compared"):
        holdout.error("id", table, direct, 0.5, 0.25)


def test_error_of_an_unknown_quantity_or_size_fails():
    with pytest.raises(ValueError, match="no error floor"):
        holdout.error("qd", 1e-15, 1e-15, 0.5, 0.25)
    with pytest.raises(ValueError, match="no error floor"):
        holdout.error("id", 1e-6, 1e-6, 0.5, 0.0)


# SUMMARY

def row(errors, flavour_name="nfet_01v8"):
    values = {"flavour": flavour_name, "corner": "tt", "w_um": 0.48, "l_um": 0.18,
              "vgs": 0.2, "vds": 0.83, "vbs": -0.18}
    for quantity, value in zip(holdout.QUANTITIES, errors):
        values.update({f"{quantity}_table": 1.0, f"{quantity}_direct": 1.0, f"{quantity}_error": value,
                       f"{quantity}_miss": holdout.miss(quantity, value)})
    return values


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_summary_picks_the_worst_in_any_order(order):
    rows = [row((0.01, 0.031, 0.002)), row((0.07, 0.004, 0.029)), row((0.03, 0.01, 0.001))]
    summary = {entry["quantity"]: entry for entry in holdout.summarise([rows[i] for i in order])}
    assert [summary[q]["worst"] for q in holdout.QUANTITIES] == [0.07, 0.031, 0.029]
    assert [summary[q]["median"] for q in holdout.QUANTITIES] == [0.03, 0.01, 0.002]
    assert [summary[q]["misses"] for q in holdout.QUANTITIES] == [1, 1, 0]
    assert all(summary[q]["points"] == 3 for q in holdout.QUANTITIES)


def test_summary_keeps_flavours_apart():
    summary = holdout.summarise([row((0.2, 0.0, 0.0)), row((0.01, 0.0, 0.0), "pfet_01v8")])
    worst = {(entry["flavour"], entry["quantity"]): entry["worst"] for entry in summary}
    assert worst[("nfet_01v8", "id")] == 0.2 and worst[("pfet_01v8", "id")] == 0.01


def test_summary_of_nothing_or_of_a_garbled_error_fails():
    with pytest.raises(ValueError, match="no compared points"):
        holdout.summarise([])
    with pytest.raises(ValueError, match="not a number"):
        holdout.summarise([row((float("nan"), 0.0, 0.0))])


def test_report_lists_every_point_and_the_table_every_quantity(tmp_path):
    rows = [row((0.07, 0.004, 0.029)), row((0.01, 0.031, 0.002))]
    path = holdout.write_report(rows, tmp_path / "holdout" / "holdout.csv")
    with path.open() as stream:
        written = list(csv.DictReader(stream))
    assert [entry["id_miss"] for entry in written] == ["True", "False"]
    text = holdout.summary_table(holdout.summarise(rows))
    assert "worst (%)" in text and "7.00" in text and "3.10" in text
    with pytest.raises(ValueError):
        holdout.write_report([], tmp_path / "empty.csv")


# DECK AND DIRECT COMPARISON

def test_deck_gives_every_point_its_own_device_and_mirrors_a_pfet():
    points = [Point("pfet_01v8", 0.69, 0.18, 0.2, 0.83, -0.18), Point("pfet_01v8", 0.69, 0.18, 1.33, 0.08, 0.0)]
    text = holdout.deck("pfet_01v8", CORNERS["tt"], points)
    assert "xm2 d2 g2 s2 b2 sky130_fd_pr__pfet_01v8 w=0.69 l=0.18" in text
    assert "vg1 g1 0 -0.2\n" in text and "vd1 d1 0 -0.83\n" in text and "vb1 b1 0 0.18\n" in text
    assert "vb2 b2 0 0\n" in text
    assert "let qg1 = -1 * @m.xm1.msky130_fd_pr__pfet_01v8[qg]" in text
    assert all(f"echo result {q}2 $&{q}2" in text for q in holdout.QUANTITIES)


def test_comparison_without_points_or_table_fails(tmp_path):
    points = [Point("nfet_01v8", 0.67, 0.15, 0.93, 1.22, 0.0)]
    with pytest.raises(ValueError, match="no points"):
        holdout.compare("pfet_01v8", CORNERS["tt"], points, folder=tmp_path)
    with pytest.raises(TableError, match="not found"):
        holdout.compare("nfet_01v8", CORNERS["tt"], points, folder=tmp_path)


def test_nfet_01v8_off_the_grid_against_ngspice(small_tables, build):
    # the small tables hold L 0.15 um only, so the size is off the grid in W alone
    points = [Point("nfet_01v8", 0.67, 0.15, vgs, vds, vbs)
              for vgs, vds, vbs in ((0.27, 0.35, -0.77), (1.07, 0.12, -0.24), (0.62, 1.77, 0.0))]
    rows = holdout.compare("nfet_01v8", CORNERS["tt"], points, folder=small_tables)
    assert len(rows) == 3
    for entry in rows:
        for quantity in holdout.QUANTITIES:
            assert np.isfinite(entry[f"{quantity}_error"])
            assert not entry[f"{quantity}_miss"], (quantity, entry)
    assert rows[1]["id_direct"] > 1e-6 > rows[0]["id_direct"] > 0
