import json
from pathlib import Path

import pytest

from eccap.library import crosscheck, nldm

PS = 1e-12
FF = 1e-15
CASES = Path(__file__).parents[1] / "cases"


def runner(delay, transition=lambda s, l: 100 * PS, calls=None):
    def run(points):
        if calls is not None:
            calls.append(list(points))
        return {(s, l): {"delay": delay(s, l), "transition": transition(s, l)} for s, l in points}
    return run


# SPLIT RULE
# With a worst playback share of 0.4 the allowance is 0.5 of max(5 %, 2 ps), so 1 ps where
# the delay is small. A curvature k in slew alone leaves k/4 at a cell's middle.

def curved(k):
    return lambda s, l: 10 * PS + k * (s / (100 * PS)) ** 2 + 0.5 * l / FF * PS


def test_a_cell_just_inside_its_allowance_is_not_split():
    found = nldm.refine(runner(curved(3.96 * PS)), [0, 100 * PS], [0, 10 * FF], nldm.fraction(0.4))
    assert found["slews"] == [0, 100 * PS] and found["loads"] == [0, 10 * FF]
    assert not found["misses"] and not found["passes"]
    assert found["worst_cell"]["share"] == pytest.approx(0.99, rel=1e-6)


def test_a_cell_just_past_its_allowance_splits_its_slew_interval_only():
    found = nldm.refine(runner(curved(4.04 * PS)), [0, 100 * PS], [0, 10 * FF], nldm.fraction(0.4))
    assert found["slews"] == [0, 50 * PS, 100 * PS] and found["loads"] == [0, 10 * FF]
    assert found["passes"][0]["worst"] == pytest.approx(1.01, rel=1e-6)
    assert not found["misses"]


def test_curvature_in_both_indexes_splits_both():
    def delay(s, l):
        return 10 * PS + 6 * PS * (s / (100 * PS)) ** 2 + 6 * PS * (l / (10 * FF)) ** 2
    found = nldm.refine(runner(delay), [0, 100 * PS], [0, 10 * FF], nldm.fraction(0.4))
    assert found["slews"] == [0, 50 * PS, 100 * PS] and found["loads"] == [0, 5 * FF, 10 * FF]


def test_the_worst_interval_is_split_first_when_the_index_is_full():
    # the second slew interval misses more; with room for one value only it is split
    for order in ((0, 100 * PS, 200 * PS), (200 * PS, 100 * PS, 0)):
        def delay(s, l):
            x = s / (100 * PS)
            return 10 * PS + (6 * PS * x ** 2 if x <= 1 else 6 * PS + 12 * PS * (x - 1) + 10 * PS * (x - 1) ** 2)
        found = nldm.refine(runner(delay), list(order), [0, 10 * FF], nldm.fraction(0.4), most=4)
        assert found["slews"] == [0, 100 * PS, 150 * PS, 200 * PS]


def test_each_pass_takes_its_share_of_the_room_left():
    assert [nldm.quota(8, left) for left in (4, 3, 2, 1)] == [2, 3, 4, 8]
    assert nldm.quota(1, 4) == 1 and nldm.quota(0, 4) == 0 and nldm.quota(-1, 2) == 0


def test_a_kink_that_outlasts_the_passes_stays_a_miss():
    def delay(s, l):
        return 10 * PS + 400 * PS * abs(s / (100 * PS) - 0.3)
    found = nldm.refine(runner(delay), [0, 100 * PS], [0, 10 * FF], nldm.fraction(0.4), passes=2)
    assert len(found["passes"]) == 2
    assert found["misses"] and found["misses"][0]["figure"] == "delay"


def test_a_step_in_the_values_stops_the_splitting():
    # a 20 ps step at 30 ps of slew misses every cell that holds it by the same share
    def delay(s, l):
        return 10 * PS + (20 * PS if s > 30 * PS else 0.0)
    found = nldm.refine(runner(delay), [0, 100 * PS], [0, 10 * FF], nldm.fraction(0.4))
    assert len(found["passes"]) == 1 and found["passes"][0]["stalled"]
    assert found["misses"][0]["share"] == pytest.approx(found["passes"][0]["worst"])


def test_misses_are_listed_worst_first():
    def delay(s, l):
        return 10 * PS + 400 * PS * abs(s / (100 * PS) - 1.3) + 100 * PS * (l / (10 * FF)) ** 2
    found = nldm.refine(runner(delay), [0, 100 * PS, 200 * PS], [0, 10 * FF], nldm.fraction(0.4), passes=0)
    shares = [miss["share"] for miss in found["misses"]]
    assert len(shares) == 2 and shares == sorted(shares, reverse=True)
    assert found["misses"][0]["cell"][0] == 100 * PS


def test_no_index_grows_past_its_most_points():
    def delay(s, l):
        return 10 * PS + 400 * PS * abs(s / (100 * PS) - 0.3)
    found = nldm.refine(runner(delay), [0, 100 * PS], [0, 10 * FF], nldm.fraction(0.4), passes=8, most=5)
    assert len(found["slews"]) == 5 and found["misses"]


def test_points_already_run_are_not_run_again():
    calls = []
    nldm.refine(runner(curved(4.04 * PS), calls=calls), [0, 100 * PS], [0, 10 * FF], nldm.fraction(0.4))
    points = [point for call in calls for point in call]
    assert len(points) == len(set(points))


def test_a_playback_share_past_the_margin_leaves_no_allowance():
    assert nldm.fraction(0.9) == pytest.approx(0)
    found = nldm.refine(runner(curved(0)), [0, 100 * PS], [0, 10 * FF], nldm.fraction(0.95))
    assert found["misses"] and not found["passes"]


@pytest.mark.parametrize("share", [None, float("nan"), -0.1])
def test_a_playback_share_that_is_not_a_number_fails(share):
    with pytest.raises(nldm.NldmError, match="not a share of the bound"):
        nldm.fraction(share)


# ZERO CROSSING (design review S2)
# The grid cell of clkinv_4 A->Y, output fall, at tt in which the delay changes sign,
# with its corners and middle as the sample build measured them (tests/cases/nldm_zero_crossing.json).

def test_the_cell_where_the_delay_crosses_zero_meets_its_allowance():
    case = json.loads((CASES / "nldm_zero_crossing.json").read_text())
    values = {tuple(point): figures for point, figures in case["values"]}
    delays = [values[(s, l)]["delay"] for s in case["cell"][:2] for l in case["cell"][2:]]
    assert min(delays) < 0 < max(delays)
    middle = values[(nldm.middle(*case["cell"][:2]), nldm.middle(*case["cell"][2:]))]
    error = sum(delays) / 4 - middle["delay"]
    # 5 % of the middle's own delay alone would allow less than the interpolation misses by
    assert 0.05 * abs(middle["delay"]) * case["share_left"] < abs(error)
    assert abs(error) <= nldm.allowance(middle["delay"], case["share_left"])
    assert nldm.cell_share(values, tuple(case["cell"]), case["share_left"])[0] <= 1


# EDGES AND RECORDS

def test_output_edge_follows_the_sense():
    assert nldm.output_edge("negative_unate", "rise") == "fall"
    assert nldm.output_edge("positive_unate", "rise") == "rise"
    with pytest.raises(nldm.NldmError):
        nldm.output_edge("non_unate", "rise")
    with pytest.raises(nldm.NldmError):
        nldm.output_edge("negative_unate", "up")


def test_a_point_without_a_crossing_leaves_the_edge_out(monkeypatch, inverter_model):
    def failing(*arguments, **keywords):
        raise nldm.PointError("clkinv_4 A->Y [none] tt input rise, slew 10 ps, load 0.5 fF: output never falls")
    monkeypatch.setattr(nldm, "session", failing)
    record = nldm.build(inverter_model, "", "fall", [10 * PS, 20 * PS], [0.5 * FF, 1 * FF], 0.2, 0.8, 0.3)
    assert "output never falls" in record["reason"] and "delay" not in record


def test_a_garbled_table_fails_to_load(tmp_path):
    path = tmp_path / "A_Y.fall.json"
    path.write_text(json.dumps({"slews": [1, 2], "loads": [1, 2], "delay": [[1, 2]], "transition": [[1, 2], [3, 4]]}))
    with pytest.raises(nldm.NldmError, match="garbled"):
        nldm.load(path)
    with pytest.raises(nldm.NldmError, match="no NLDM table"):
        nldm.load(tmp_path / "missing.json")


def test_left_out_tables_are_named_by_key(build):
    record = {"cell": "nand2_1", "corner": "tt", "model": "A_Y_B1", "output": "rise", "reason": "2 grid cells miss"}
    nldm.leave_out(record)
    assert nldm.left_out("nand2_1", "tt") == {"release2:nldm:nand2_1:tt:A_Y_B1:rise": "2 grid cells miss"}
    assert nldm.written("nand2_1", "tt") == {}


# NGSPICE AGAINST PYTHON
# The kit's middle grid point of clkinv_4's rising input at tt, measured by the NLDM
# session and by the Python integration of the same tables.

def test_session_and_python_integration_agree(build, inverter_model, tmp_path):
    from eccap.cells import behavioural
    from eccap.kit import CORNERS, Kit
    kit = Kit()
    slews, loads = kit.index_grid("clkinv_4", CORNERS["tt"])
    path = behavioural.write(inverter_model, tmp_path / "csm")
    found = nldm.session(inverter_model, behavioural.load(path), "rise", [(slews[3], loads[3])], 0.2, 0.8,
                         nldm.TAIL_SLEWS * max(slews))
    value = found[(slews[3], loads[3])]
    record = {"kit_slews": slews, "kit_loads": loads, "slews": slews, "loads": loads, "thresholds": [0.2, 0.8],
              "input": "rise", "delay": [[value["delay"]] * 7] * 7, "transition": [[value["transition"]] * 7] * 7}
    check = crosscheck.python_point(inverter_model, record)
    assert "reason" not in check, check.get("reason")
    assert check["difference"] <= crosscheck.BOUND
    assert value["delay"] > 10 * PS


def test_a_short_tail_that_misses_a_crossing_is_run_again_in_full(build, inverter_model, tmp_path, monkeypatch):
    from eccap.cells import behavioural
    from eccap.kit import CORNERS, Kit
    slews, loads = Kit().index_grid("clkinv_4", CORNERS["tt"])
    subcircuit = behavioural.load(behavioural.write(inverter_model, tmp_path / "csm"))
    point, tail = (slews[0], loads[6]), nldm.TAIL_SLEWS * max(slews)
    full = nldm.session(inverter_model, subcircuit, "rise", [point], 0.2, 0.8, tail, short=False)[point]
    # a tail of 1 ps ends each window before the output of the largest load has moved
    monkeypatch.setattr(nldm, "tails", lambda model, edge, points, longest: [1e-12] * len(points))
    again = nldm.session(inverter_model, subcircuit, "rise", [point], 0.2, 0.8, tail)[point]
    assert again == full


def test_a_second_simulation_just_past_its_bound_is_a_miss(monkeypatch, inverter_model):
    from types import SimpleNamespace
    for offset, misses in ((0.099 * PS, False), (0.101 * PS, True), (-0.101 * PS, True)):
        measured = SimpleNamespace(delay=20 * PS + offset, slew=30 * PS, missing=())
        monkeypatch.setattr(crosscheck.integrate, "integrate",
                            lambda *arguments: SimpleNamespace(time=None, vin=None, vout=None))
        monkeypatch.setattr(crosscheck.edges, "measure", lambda *arguments: measured)
        grid = [10 * PS * (index + 1) for index in range(7)]
        record = {"kit_slews": grid, "kit_loads": grid, "slews": grid, "loads": grid, "thresholds": [0.2, 0.8],
                  "input": "rise", "delay": [[20 * PS] * 7] * 7, "transition": [[30 * PS] * 7] * 7}
        assert ("reason" in crosscheck.python_point(inverter_model, record)) == misses


# ONE TRAN FOR MANY POINTS
# A window of the session's tran opens as a tran of its own would, on nand2_1 B->Y at tt,
# whose series node is held by leakage while B is off.

TRAIN_BOUND = 0.02e-12   # s


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_points_in_one_tran_equal_each_point_alone(build, stacked, tmp_path, edge):
    from eccap.cells import behavioural
    from eccap.kit import CORNERS, Kit
    slews, loads = Kit().index_grid("nand2_1", CORNERS["tt"])
    subcircuit = behavioural.load(behavioural.write(stacked, tmp_path / "csm"))
    points = [(slews[0], loads[0]), (slews[5], loads[0]), (slews[2], loads[4]), (slews[6], loads[6])]
    tail = nldm.TAIL_SLEWS * max(slews)
    together = nldm.session(stacked, subcircuit, edge, points, 0.2, 0.8, tail)
    for point in points:
        alone = nldm.session(stacked, subcircuit, edge, [point], 0.2, 0.8, tail)[point]
        for figure in nldm.FIGURES:
            assert together[point][figure] == pytest.approx(alone[figure], abs=TRAIN_BOUND), (point, figure)


def test_control_spans_that_touch_merge_into_one():
    corners = nldm.control_corners([(0.0, 1e-9), (1e-9, 2e-9), (3e-9, 4e-9)])
    times = [time for time, _ in corners]
    assert times == sorted(set(times))
    assert corners[0] == (0.0, 1.0) and (2e-9, 0.0) in corners and (3e-9 + nldm.EDGE, 1.0) in corners


def test_the_edge_misses_come_from_a_parabola_where_an_index_has_neighbours():
    # curvature in slew only: the parabola through three grid slews finds it, and no run is made
    slews, loads = [0, 100 * PS, 200 * PS], [0, 10 * FF, 20 * FF]
    values = runner(curved(8 * PS))([(s, l) for s in slews for l in loads])
    along_slew, along_load = nldm.bent_shares(values, (0, 100 * PS, 0, 10 * FF), slews, loads, nldm.fraction(0.4))
    assert along_slew == pytest.approx(2.0, rel=0.05) and along_load == pytest.approx(0, abs=1e-9)
    assert nldm.bent_shares(values, (0, 100 * PS, 0, 10 * FF), slews, [0, 10 * FF], nldm.fraction(0.4)) is None
    assert nldm.lagrange([0, 1, 2], [0, 1, 4], 0.5) == pytest.approx(0.25)


# LIMITS OF THE STEP RULE AND OF A WINDOW'S OPENING

@pytest.mark.parametrize("part, stops", [(0.89, False), (0.91, True)])
def test_parts_of_a_split_cell_just_under_and_past_the_step_share(part, stops):
    parent = (0.0, 2.0, 0.0, 1.0)
    halves = [(0.0, 1.0, 0.0, 1.0), (1.0, 2.0, 0.0, 1.0)]
    for order in ((part, 0.1), (0.1, part)):
        checks = {parent: (3.0, "delay", -1.0)}
        checks.update({cell: (1.5, "delay", error) for cell, error in zip(halves, order)})
        assert nldm.stepped(checks, list(parent), halves) == stops
    # a cell that was not split has no parts
    assert not nldm.stepped({parent: (3.0, "delay", 1.0)}, list(parent), [parent])


def window_values(out_start):
    import numpy as np
    time = np.linspace(0, 200e-12, 2001)
    drive = np.clip((time - 50e-12) / 20e-12, 0, 1) * 1.8
    out = np.where(time < 60e-12, out_start, np.clip(out_start - (time - 60e-12) / 30e-12 * 1.8, 0, 1.8))
    return {"time": time, "drive": drive, "out": out}


@pytest.mark.parametrize("offset, opens", [(0.009, True), (0.011, False), (-0.011, False)])
def test_a_window_that_opens_off_its_dc_start_fails(offset, opens):
    from types import SimpleNamespace
    model = SimpleNamespace(pin="A", output="Y", nodes=[], vdd=1.8, reach=lambda node: (-0.6, 2.4))
    found = nldm.measured(model, "test", window_values(1.8 + offset), (0.0, 40e-12, 20e-12, 200e-12), 1.8, {},
                          0.2, 0.8, "fall")
    assert ("delay" in found) == opens
    if not opens:
        assert "opened its window" in found["reason"] and "short" not in found
