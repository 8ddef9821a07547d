import json
import types

import numpy as np
import pytest

from eccap import ngspice
from eccap.devices import accheck, sweep
from eccap.devices.table import DeviceTable, TableError
from eccap.kit import CORNERS

FF = 1e-15


@pytest.mark.parametrize("saved, good", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_relative_bound_just_inside_and_just_past(saved, good):
    assert accheck.compare(saved * FF, 1.0 * FF, accheck.TOLERANCE, "cgg", 0.05 * FF)[1] is good


@pytest.mark.parametrize("saved, good", [(0.02049, True), (0.02051, False)])
def test_small_term_is_judged_against_the_floor(saved, good):
    # AC 0.02 fF lies below the floor of 5 % of a 1 fF Cgg, so 1 % of 0.05 fF is allowed
    assert accheck.compare(saved * FF, 0.02 * FF, accheck.TOLERANCE, "cgd", 0.05 * FF)[1] is good


def test_swapped_terminal_fails():
    # cgs and cgd of nfet_01v8 at the forward check bias, tt, swapped
    assert accheck.compare(-0.1962 * FF, -0.6267 * FF, accheck.TOLERANCE, "cgs", 0.05 * FF)[1] is False
    assert accheck.compare(-0.6267 * FF, -0.1962 * FF, accheck.TOLERANCE, "cgd", 0.05 * FF)[1] is False


def test_check_points_lie_on_each_grid():
    for name, flavour in sweep.FLAVOURS.items():
        point = flavour.check
        assert point.w in flavour.widths and point.l in flavour.lengths, name
        for vgs, vds, vbs in point.biases():
            assert vbs in [round(level, 6) for level in flavour.levels()], name
            start = flavour.start(vbs)
            for value in (vgs, vds):
                steps = (value - start) / flavour.step
                # a grid point with a neighbour each side, for the central difference
                assert abs(steps - round(steps)) < 1e-6 and 1 <= round(steps) <= flavour.window() - 2, name


@pytest.mark.parametrize("ac, floor", [(1.0, 0.5), (0.5, 1.0), (-1.0, 0.5), (-0.5, 1.0)])
@pytest.mark.parametrize("error, good", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_bound_takes_the_greater_of_the_ac_value_and_the_floor_in_either_order(ac, floor, error, good):
    saved = ac + error * max(abs(ac), floor)
    assert accheck.compare(saved * FF, ac * FF, accheck.TOLERANCE, "cgd", floor * FF)[1] is good


@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("bad", [None, float("nan"), float("inf")])
def test_compare_refuses_a_missing_or_garbled_value(position, bad):
    values = [1.0 * FF, 1.0 * FF, 0.05 * FF]
    values[position] = bad
    with pytest.raises(ngspice.SimulationError, match="missing or not a number"):
        accheck.compare(values[0], values[1], accheck.TOLERANCE, "cgg", values[2])


# SYNTHETIC TABLE
# Charges multilinear in Vgs and Vds, so that the central differences are exact, and
# reported capacitances equal to those slopes. cgb is small, below 5 % of cgg.

W, L, LEVEL = 0.8, 0.15, -0.3
STEP, START, WINDOW = 0.025, -0.1125, 9
AXIS = START + STEP * np.arange(WINDOW)
FORWARD = (0.0375, 0.0375, LEVEL)
REVERSE = (0.0375, -0.0375, LEVEL)

PER_UM = {
    "qg": lambda vgs, vds: FF * (0.3 + 1.2 * vgs - 0.4 * vds + 0.5 * vgs * vds),
    "qd": lambda vgs, vds: FF * (-0.1 - 0.2 * vgs + 0.35 * vds + 0.1 * vgs * vds),
    "capbd": lambda vgs, vds: FF * (0.15 - 0.05 * vds),
    "capbs": lambda vgs, vds: FF * (0.12 + 0.02 * vgs),
    "cgg": lambda vgs, vds: FF * (1.2 + 0.5 * vds),
    "cgd": lambda vgs, vds: FF * (-0.4 + 0.5 * vgs),
    "cgs": lambda vgs, vds: FF * (-0.6 - 0.3 * vds),
    "cgb": lambda vgs, vds: FF * (-0.02 + 0.01 * vgs),
    "cdd": lambda vgs, vds: FF * (0.35 + 0.1 * vgs),
    "css": lambda vgs, vds: FF * (0.4 + 0.1 * vds),
}
CHARGES = ("qg", "qd")


def per_um(term, bias):
    vgs, vds, _ = bias
    junction = {"cdd": "capbd", "css": "capbs"}.get(term)
    return PER_UM[term](vgs, vds) + (PER_UM[junction](vgs, vds) if junction else 0.0)


def ac_values(bias):
    return {term: W * per_um(term, bias) for term in accheck.TERMS}


def synthetic(polarity=1, added=None):
    # a pfet's charges change sign with its voltages, and its capacitances do not
    vgs, vds = np.meshgrid(AXIS, AXIS, indexing="ij")
    data = {}
    for name, values in PER_UM.items():
        grid = values(vgs, vds) * np.ones_like(vgs)
        if added and name in added:
            grid = grid + added[name](vgs, vds)
        data[name] = (polarity if name in CHARGES else 1) * grid.reshape(1, 1, 1, WINDOW, WINDOW)
    meta = {"flavour": "nfet_01v8", "corner": "tt", "polarity": polarity, "step": STEP, "window": WINDOW,
            "starts": [START], "wmin": 0.42, "bottom_bin": 0.55}
    return DeviceTable(meta, [L], [W], [LEVEL], data)


def judged(bias, polarity=1, added=None, ac=None):
    sized = synthetic(polarity, added).at_size(W, L)
    return accheck.judge(sized, bias, ac or ac_values(bias), "nfet_01v8 tt")


def raised_slope(term, bias, error):
    # a charge slope raised by error times the AC term, or times the floor
    reference = max(abs(per_um(term, bias)), accheck.FLOOR * per_um("cgg", bias))
    if term == "cgg":
        return {"qg": lambda vgs, vds: error * reference * vgs}
    return {"qg" if term == "cgd" else "qd": lambda vgs, vds: error * reference * vds}


def raised_term(term, bias, error):
    reference = max(abs(per_um(term, bias)), accheck.FLOOR * per_um("cgg", bias))
    return {term: lambda vgs, vds: error * reference}


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("bias", [FORWARD, REVERSE])
def test_table_that_agrees_with_ac_has_no_miss(bias, polarity):
    lines, listed, gated = judged(bias, polarity)
    assert listed == [] and gated == []
    assert len(lines) == 1 + len(accheck.TERMS) + 3


@pytest.mark.parametrize("error", [0.0099, 0.0101, -0.0099, -0.0101])
@pytest.mark.parametrize("bias", [FORWARD, REVERSE])
@pytest.mark.parametrize("term", ["cgg", "cgd", "cgs", "cdd", "css"])
def test_reported_term_miss_is_listed_at_both_signs_of_vds(term, bias, error):
    _, listed, gated = judged(bias, added=raised_term(term, bias, error))
    assert gated == []
    if abs(error) < accheck.TOLERANCE:
        assert listed == []
    else:
        assert len(listed) == 1 and f"reported {term}" in listed[0]


@pytest.mark.parametrize("error", [0.0099, 0.0101, -0.0099, -0.0101])
@pytest.mark.parametrize("bias", [FORWARD, REVERSE])
def test_small_reported_term_is_judged_against_five_percent_of_cgg(bias, error):
    # 1 % of the floor is about 3 % of cgb itself
    assert abs(per_um("cgb", bias)) < accheck.FLOOR * per_um("cgg", bias)
    _, listed, gated = judged(bias, added=raised_term("cgb", bias, error))
    assert gated == []
    assert len(listed) == (abs(error) > accheck.TOLERANCE)


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("error", [0.0099, 0.0101, -0.0099, -0.0101])
def test_drain_slope_miss_is_gated_at_positive_vds_and_listed_at_negative(error, polarity):
    past = abs(error) > accheck.TOLERANCE
    _, listed, gated = judged(FORWARD, polarity, raised_slope("cdd", FORWARD, error))
    assert listed == [] and len(gated) == past
    _, listed, gated = judged(REVERSE, polarity, raised_slope("cdd", REVERSE, error))
    assert gated == [] and len(listed) == past
    if past:
        assert "dcdd from charges" in listed[0] and f"Vds {polarity * -0.0375:+.4f} V" in listed[0]


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("error", [0.0099, 0.0101, -0.0099, -0.0101])
@pytest.mark.parametrize("bias", [FORWARD, REVERSE])
@pytest.mark.parametrize("term", ["cgg", "cgd"])
def test_gate_row_slope_miss_is_gated_at_both_signs_of_vds(term, bias, error, polarity):
    _, listed, gated = judged(bias, polarity, raised_slope(term, bias, error))
    assert listed == []
    if abs(error) < accheck.TOLERANCE:
        assert gated == []
    else:
        assert len(gated) == 1 and f"d{term} from charges" in gated[0]


@pytest.mark.parametrize("error", [0.0099, 0.0101, -0.0099, -0.0101])
def test_small_gate_row_slope_is_judged_against_five_percent_of_cgg(error):
    # cgd lifted by 0.39 fF/um to 0.00875 fF/um in the table and the AC columns
    ac = ac_values(FORWARD)
    ac["cgd"] += 0.39 * FF * W
    assert abs(ac["cgd"]) < accheck.FLOOR * ac["cgg"]
    floor = accheck.FLOOR * per_um("cgg", FORWARD)
    added = {"qg": lambda vgs, vds: (0.39 * FF + error * floor) * vds, "cgd": lambda vgs, vds: 0.39 * FF}
    _, listed, gated = judged(FORWARD, added=added, ac=ac)
    assert listed == [] and len(gated) == (abs(error) > accheck.TOLERANCE)


@pytest.mark.parametrize("term", ["cgs", "cdd"])
def test_missing_ac_term_fails(term):
    ac = ac_values(FORWARD)
    del ac[term]
    with pytest.raises(KeyError):
        judged(FORWARD, ac=ac)


@pytest.mark.parametrize("term", ["cgg", "cgd", "css"])
def test_garbled_ac_term_fails(term):
    ac = ac_values(FORWARD)
    ac[term] = float("nan")
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        judged(FORWARD, ac=ac)


# CHECK
# The table is saved where check looks, and the AC run and check point are stubbed.

def save(table, folder):
    np.savez(folder / "nfet_01v8.tt.npz", meta=json.dumps(table.meta), lengths=table.lengths,
             widths=table.widths, levels=table.levels, **table.data)


@pytest.fixture
def stubbed(monkeypatch):
    point = sweep.CheckPoint(W, L, FORWARD[0], FORWARD[1], REVERSE[1], LEVEL)
    monkeypatch.setattr(accheck, "lookup", lambda name: types.SimpleNamespace(check=point))
    monkeypatch.setattr(accheck, "measured", lambda name, corner, bias, kit=None: ac_values(bias))


def test_check_passes_a_table_that_agrees_with_ac(tmp_path, stubbed):
    save(synthetic(), tmp_path)
    lines, listed = accheck.check("nfet_01v8", CORNERS["tt"], folder=tmp_path)
    assert listed == []
    assert len(lines) == 2 * (1 + len(accheck.TERMS) + 3)


# cgs and cgg are smaller at the reverse bias, so a shift just inside there is inside
# at both, and one just past at the forward bias is past at both
@pytest.mark.parametrize("error, bias, misses", [(0.0099, REVERSE, 0), (0.0101, FORWARD, 2)])
def test_check_returns_listed_misses(tmp_path, stubbed, error, bias, misses):
    save(synthetic(added=raised_term("cgs", bias, error)), tmp_path)
    _, listed = accheck.check("nfet_01v8", CORNERS["tt"], folder=tmp_path)
    assert len(listed) == misses


@pytest.mark.parametrize("term", ["cgg", "cgd", "cdd"])
def test_check_raises_on_a_gated_miss(tmp_path, stubbed, term):
    save(synthetic(added=raised_slope(term, FORWARD, 0.0101)), tmp_path)
    with pytest.raises(ngspice.SimulationError, match=f"disagree with AC: .*d{term} from charges"):
        accheck.check("nfet_01v8", CORNERS["tt"], folder=tmp_path)


def test_check_passes_a_gated_slope_just_inside(tmp_path, stubbed):
    save(synthetic(added=raised_slope("cgg", REVERSE, 0.0099)), tmp_path)
    assert accheck.check("nfet_01v8", CORNERS["tt"], folder=tmp_path)[1] == []


def test_check_needs_the_table(tmp_path, stubbed):
    with pytest.raises(TableError, match="not found"):
        accheck.check("nfet_01v8", CORNERS["tt"], folder=tmp_path)


def test_check_refuses_a_garbled_ac_run(tmp_path, stubbed, monkeypatch):
    save(synthetic(), tmp_path)
    monkeypatch.setattr(accheck, "measured",
                        lambda name, corner, bias, kit=None: dict(ac_values(bias), cdd=float("nan")))
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        accheck.check("nfet_01v8", CORNERS["tt"], folder=tmp_path)
