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
    return np.min(np.abs(np.asarray(grid) - value)) >= margin - 1e-9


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
        assert np.min(np.abs(point.w / np.array(flavour.widths) - 1)) >= 0.01
        assert off(point.w, CELL_WIDTHS, 1e-6)
        assert flavour.lengths[0] < point.l < flavour.lengths[-1]

        # biases
        for level in levels:
            assert off(point.vgs, flavour.vgs_axis(level), 0.1 * flavour.step)
            assert off(point.vds, flavour.vds_axis(level), 0.1 * flavour.fine_step)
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

def row(errors, flavour_name="nfet_01v8", refused=""):
    values = {"list": "holdout", "flavour": flavour_name, "corner": "tt", "w_um": 0.48, "l_um": 0.18,
              "vgs": 0.2, "vds": 0.83, "vbs": -0.18, "refused": refused}
    if refused:
        return values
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


def test_refused_points_are_counted_and_never_judged():
    rows = [row((0.2, 0.0, 0.0)), row(None, refused="L 0.2 um lies between 0.18 and 0.25 um"), row((0.01, 0.0, 0.0))]
    summary = {entry["quantity"]: entry for entry in holdout.summarise(rows)}
    assert summary["id"]["refused"] == 1 and summary["id"]["points"] == 2 and summary["id"]["misses"] == 1
    assert holdout.misses(rows) == [rows[0]]
    only = holdout.summarise([row(None, refused="not written")])
    assert only[0]["points"] == 0 and only[0]["worst"] is None
    line = [text for text in holdout.summary_table(only).splitlines() if text.startswith("holdout")][0]
    assert line.split()[4:6] == ["0", "1"]


def test_misses_take_any_quantity_in_either_order():
    clean, charge = row((0.01, 0.0, 0.0)), row((0.0, 0.031, 0.0))
    assert holdout.misses([clean, charge]) == [charge]
    assert holdout.misses([charge, clean]) == [charge]


def test_summary_keeps_the_two_lists_apart():
    drawn = dict(row((0.3, 0.0, 0.0)), list="holdout_draw")
    summary = holdout.summarise([row((0.01, 0.0, 0.0)), drawn])
    worst = {(entry["list"], entry["quantity"]): entry["worst"] for entry in summary}
    assert worst[("holdout", "id")] == 0.01 and worst[("holdout_draw", "id")] == 0.3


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


# DRAWN LIST

def test_draw_is_fixed_by_its_seed_and_lies_inside_the_table():
    points = holdout.draw()
    assert points == holdout.draw()
    assert points != holdout.draw(seed=holdout.SEED + 1)
    for name, flavour in sweep.FLAVOURS.items():
        chosen = [point for point in points if point.flavour == name]
        ranges = holdout.REFUSED_RANGES.get(name, ())
        assert len(chosen) == holdout.DRAWS + holdout.RANGE_DRAWS * len(ranges)
        for index, point in enumerate(chosen):
            assert flavour.widths[0] <= point.w <= flavour.widths[-1]
            assert flavour.lengths[0] <= point.l <= flavour.lengths[-1]
            if index >= holdout.DRAWS:
                low, high = ranges[(index - holdout.DRAWS) // holdout.RANGE_DRAWS]
                assert low <= point.l <= high
            # body at 0 V, every other node between 0 V and the sweep range
            source = -point.vbs
            for node in (source, point.vgs + source, point.vds + source):
                assert -1e-4 <= node <= flavour.vmax + 1e-4


def test_points_of_the_refused_ranges_leave_the_first_draw_as_it_was():
    first = holdout.draw(ranges={})
    assert holdout.draw()[:len(first)] == first
    assert len(first) == holdout.DRAWS * len(sweep.FLAVOURS)


def test_committed_draw_is_the_generator_output():
    assert holdout.read_points(holdout.DRAWN) == holdout.draw()
    assert holdout.DRAWN.read_text().startswith("# written by 'eccap draw-holdout'")


def test_drawn_list_round_trips_and_names_lines_past_its_comment(tmp_path):
    path = holdout.write_points(holdout.draw(count=2), tmp_path / "draw.csv", count=2)
    assert holdout.read_points(path) == holdout.draw(count=2)
    assert "then 3 in each refused L range" in path.read_text().splitlines()[0]
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split(",")[1], "0.4x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 4: w_um"):
        holdout.read_points(path)


# PENDING ROWS

def test_pending_rows_must_match_what_is_not_written(tmp_path):
    path = tmp_path / "pending"
    path.write_text("release1:devices:nfet_01v8:ss:L0.18-0.1975  qg off\nreview:C1  budget\n"
                    "release1:devices:pfet_01v8:tt  stale\n")
    expected = {"release1:devices:nfet_01v8:ss:L0.18-0.1975": "qg", "release1:devices:nfet_01v8:tt:L0.25-0.28": "qg"}
    lacking, stale = holdout.pending_mismatch(expected, path)
    assert lacking == ["release1:devices:nfet_01v8:tt:L0.25-0.28"]
    assert stale == ["release1:devices:pfet_01v8:tt"]
    path.write_text("".join(f"{key}  reason\n" for key in reversed(list(expected))))
    assert holdout.pending_mismatch(expected, path) == ([], [])


def test_pending_list_must_exist(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        holdout.pending_mismatch({}, tmp_path / "pending")


def missed_row(flavour, corner, quantity, error, l=0.21, source="holdout_draw"):
    row = {"list": source, "flavour": flavour, "corner": corner, "w_um": 0.69, "l_um": l, "vgs": 0.2, "vds": 0.83,
           "vbs": -0.18, "refused": ""}
    for name in holdout.QUANTITIES:
        row[f"{name}_error"] = error if name == quantity else 0.001
        row[f"{name}_miss"] = holdout.miss(name, row[f"{name}_error"])
    return row


@pytest.mark.parametrize("order", [1, -1])
def test_gate_reason_gives_the_worst_miss_of_each_quantity_in_either_order(order):
    rows = [missed_row("pfet_01v8", "tt", "qg", 0.074, l=0.3), missed_row("pfet_01v8", "tt", "qg", 0.31, l=0.4),
            missed_row("pfet_01v8", "tt", "id", 0.051), missed_row("pfet_01v8", "tt", "cgg", 0.0299)][::order]
    reason = holdout.miss_reason(rows)
    assert reason.startswith("missed Id by 5.1 % at W 0.69 um, L 0.21 um")
    assert "Qg by 31.0 % at W 0.69 um, L 0.4 um" in reason and "(holdout_draw; 2 points missed)" in reason
    assert "Cgg" not in reason


def test_gate_reason_needs_a_miss():
    with pytest.raises(ValueError, match="no miss"):
        holdout.miss_reason([missed_row("pfet_01v8", "tt", "qg", 0.0299)])


def test_gate_moves_a_missing_table_aside_and_names_it(tmp_path):
    for name in ("pfet_01v8.tt.npz", "pfet_01v8.tt.grid.json", "pfet_01v8.ss.npz"):
        (tmp_path / name).write_text("x")
    rows = [missed_row("pfet_01v8", "tt", "id", 0.12), missed_row("pfet_01v8", "ss", "id", 0.05)]
    reasons = holdout.gate(rows, tmp_path)
    assert list(reasons) == [("pfet_01v8", "tt")]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["left_out", "pfet_01v8.ss.npz"]
    assert sorted(path.name for path in (tmp_path / "left_out").iterdir()) == [
        "pfet_01v8.tt.grid.json", "pfet_01v8.tt.holdout.reason", "pfet_01v8.tt.npz"]
    assert holdout.left_out_reason("pfet_01v8", "tt", tmp_path) == reasons[("pfet_01v8", "tt")]
    assert holdout.left_out_reason("pfet_01v8", "ss", tmp_path) is None
    assert holdout.expected_rows(["pfet_01v8"], [CORNERS["tt"]], tmp_path, "full") == {
        "release1:devices:pfet_01v8:tt": f"table not written: {reasons[('pfet_01v8', 'tt')]} (full build)"}
    holdout.clear_left_out("pfet_01v8", "tt", tmp_path)
    assert list((tmp_path / "left_out").iterdir()) == []


def test_a_flavour_neither_written_nor_left_out_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        holdout.expected_rows(["pfet_01v8"], [CORNERS["tt"]], tmp_path, "full")


def test_pending_rows_of_flavours_another_build_makes_are_not_judged(tmp_path):
    path = tmp_path / "pending"
    path.write_text("release1:devices:pfet_01v8:tt  table not written (full build)\n"
                    "release1:devices:nfet_01v8:tt  stale\n")
    assert holdout.pending_mismatch({}, path, ["nfet_01v8", "pfet_01v8_hvt"]) == ([], ["release1:devices:nfet_01v8:tt"])
    assert holdout.pending_mismatch({}, path) == ([], ["release1:devices:nfet_01v8:tt", "release1:devices:pfet_01v8:tt"])


def test_a_refused_size_goes_unjudged_and_any_other_refusal_fails(monkeypatch, tmp_path):
    class Refusing:
        polarity = 1

        def refusal(self, w, l):
            return "nfet_01v8 tt: L 0.2 um lies between 0.18 and 0.25 um" if 0.18 < l < 0.25 else None

        def at_size(self, w, l, quantities):
            raise TableError("nfet_01v8 Vgs 3 V lies outside the window")

    monkeypatch.setattr(holdout.DeviceTable, "find", classmethod(lambda cls, *arguments, **keywords: Refusing()))
    monkeypatch.setattr(holdout, "direct", lambda *arguments, **keywords: [])
    rows = holdout.compare("nfet_01v8", CORNERS["tt"], [Point("nfet_01v8", 0.69, 0.2, 0.3, 0.5, 0.0)], tmp_path)
    assert rows[0]["refused"].endswith("between 0.18 and 0.25 um")
    with pytest.raises(TableError, match="outside the window"):
        holdout.compare("nfet_01v8", CORNERS["tt"], [Point("nfet_01v8", 0.69, 0.3, 3.0, 0.5, 0.0)], tmp_path)


def test_comparison_reads_each_table_once_and_keeps_the_order_of_the_lists(monkeypatch, tmp_path):
    class Refusing:
        def refusal(self, w, l):
            return f"L {l:g} um refused"

    loaded = []
    monkeypatch.setattr(holdout, "built_table", lambda name, corner, folder: loaded.append((name, corner.name))
                        or Refusing())
    lists = []
    for stem, lengths in (("first", (0.2, 0.3)), ("second", (0.4,))):
        points = [Point(name, 0.69, l, 0.3, 0.5, 0.0) for name in ("nfet_01v8", "pfet_01v8_hvt") for l in lengths]
        lists.append(holdout.write_points(points, tmp_path / f"{stem}.csv"))
    corners = [CORNERS["tt"], CORNERS["ss"]]
    rows = holdout.compare_all(["nfet_01v8", "pfet_01v8_hvt"], corners, lists, tmp_path, workers=1)
    assert sorted(loaded) == sorted((name, corner.name) for name in ("nfet_01v8", "pfet_01v8_hvt")
                                    for corner in corners)
    assert [row["list"] for row in rows] == ["first"] * 8 + ["second"] * 4
    assert rows[0]["refused"] == "L 0.2 um refused"
    assert holdout.compare_all(["nfet_01v8", "pfet_01v8_hvt"], corners, lists, tmp_path, workers=2) == rows


def test_reasons_of_both_gates_stand_together_in_their_order(tmp_path):
    (tmp_path / "pfet_01v8.tt.npz").write_text("x")
    holdout.leave_out("pfet_01v8", "tt", "missed Id by 7.0 %", tmp_path)
    holdout.leave_out("pfet_01v8", "tt", "failed the AC check: dcdd +1.07 %", tmp_path, gate="ac")
    assert holdout.left_out_reason("pfet_01v8", "tt", tmp_path) == (
        "failed the AC check: dcdd +1.07 %; missed Id by 7.0 %")
    holdout.leave_out("pfet_01v8", "tt", "missed Id by 6.1 %", tmp_path)
    assert holdout.left_out_reason("pfet_01v8", "tt", tmp_path).endswith("; missed Id by 6.1 %")
    with pytest.raises(ValueError, match="no gate 'lint'"):
        holdout.leave_out("pfet_01v8", "tt", "x", tmp_path, gate="lint")
