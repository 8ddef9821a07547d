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
    assert accheck.compare(saved * FF, 1.0 * FF, accheck.TOLERANCE, "cgg")[1] is good


@pytest.mark.parametrize("saved, good", [(0.020198, True), (0.020202, False), (0.019802, True), (0.019798, False)])
def test_small_term_is_judged_against_itself(saved, good):
    # 0.02 fF is 2 % of a 1 fF cgg, and the bound is still 1 % of 0.02 fF
    assert accheck.compare(saved * FF, 0.02 * FF, accheck.TOLERANCE, "cgd")[1] is good


@pytest.mark.parametrize("saved, good", [(-1.0099, True), (-1.0101, False), (-0.9901, True), (-0.9899, False)])
def test_negative_term_is_judged_against_its_magnitude(saved, good):
    assert accheck.compare(saved * FF, -1.0 * FF, accheck.TOLERANCE, "cgs")[1] is good


def test_swapped_terminal_fails():
    # cgs and cgd of nfet_01v8 at the forward check bias, tt, swapped
    assert accheck.compare(-0.1962 * FF, -0.6318 * FF, accheck.TOLERANCE, "cgs")[1] is False
    assert accheck.compare(-0.6318 * FF, -0.1962 * FF, accheck.TOLERANCE, "cgd")[1] is False


def test_check_points_lie_on_each_grid():
    for name, flavour in sweep.FLAVOURS.items():
        point = flavour.check
        assert point.w in flavour.widths and point.l in flavour.lengths, name
        for vgs, vds, vbs in point.biases():
            assert vbs in [round(level, 6) for level in flavour.levels()], name
            # a grid point with an equal interval each side, for the central difference
            for value, axis in ((vgs, flavour.vgs_axis(vbs)), (vds, flavour.vds_axis(vbs))):
                index = int(np.argmin(np.abs(axis - value)))
                assert abs(axis[index] - value) < 1e-6 and 1 <= index <= len(axis) - 2, name
                below, above = axis[index] - axis[index - 1], axis[index + 1] - axis[index]
                assert below == pytest.approx(above, rel=0, abs=1e-9), name


@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("bad", [None, float("nan"), float("inf")])
def test_compare_refuses_a_missing_or_garbled_value(position, bad):
    values = [1.0 * FF, 1.0 * FF]
    values[position] = bad
    with pytest.raises(ngspice.SimulationError, match="missing or not a number"):
        accheck.compare(values[0], values[1], accheck.TOLERANCE, "cgg")


def test_compare_refuses_an_ac_value_of_zero():
    with pytest.raises(ngspice.SimulationError, match="AC value is zero"):
        accheck.compare(0.0, 0.0, accheck.TOLERANCE, "cgb")


# SYNTHETIC TABLE
# Charges multilinear in Vgs and Vds, so that the central differences are exact, and
# reported capacitances equal to those slopes. cgb is small, below 2 % of cgg. The
# axes are those of nfet_01v8 at the level, and both biases lie on the coarse part
# of the Vds axis.

W, L, LEVEL = 0.8, 0.15, -0.3
FLAVOUR = sweep.lookup("nfet_01v8")
VGS_AXIS, VDS_AXIS = FLAVOUR.vgs_axis(LEVEL), FLAVOUR.vds_axis(LEVEL)
FORWARD = (0.025, 0.275, LEVEL)
REVERSE = (0.025, -0.275, LEVEL)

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
    vgs, vds = np.meshgrid(VGS_AXIS, VDS_AXIS, indexing="ij")
    data = {}
    for name, values in PER_UM.items():
        grid = values(vgs, vds) * np.ones_like(vgs)
        if added and name in added:
            grid = grid + added[name](vgs, vds)
        data[name] = (polarity if name in CHARGES else 1) * grid.reshape(1, 1, 1, *vgs.shape)
    meta = {"flavour": "nfet_01v8", "corner": "tt", "polarity": polarity, "step": FLAVOUR.step,
            "window": FLAVOUR.window(), "starts": [FLAVOUR.start(LEVEL)], "wmin": 0.42, "bottom_bin": 0.55,
            "temp": CORNERS["tt"].temp}
    return DeviceTable(meta, [L], [W], [LEVEL], data, VDS_AXIS[None, :])


def judged(bias, polarity=1, added=None, ac=None):
    sized = synthetic(polarity, added).at_size(W, L)
    return accheck.judge(sized, bias, ac or ac_values(bias), "nfet_01v8 tt")


def raised_slope(term, bias, error):
    # a charge slope raised by error times the AC term
    reference = abs(per_um(term, bias))
    if term == "cgg":
        return {"qg": lambda vgs, vds: error * reference * vgs}
    return {"qg" if term == "cgd" else "qd": lambda vgs, vds: error * reference * vds}


def raised_term(term, bias, error):
    reference = abs(per_um(term, bias))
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
def test_small_reported_term_is_judged_against_itself(bias, error):
    # cgb is below 2 % of cgg, and 1 % of cgb itself is the bound
    assert abs(per_um("cgb", bias)) < 0.02 * per_um("cgg", bias)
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
        assert "dcdd from charges" in listed[0] and f"Vds {polarity * REVERSE[1]:+.4f} V" in listed[0]


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("error", [0.0099, 0.0101, -0.0099, -0.0101])
@pytest.mark.parametrize("term, bias", [("cgg", FORWARD), ("cgg", REVERSE), ("cgd", REVERSE)])
def test_gate_slope_miss_is_gated(term, bias, error, polarity):
    _, listed, gated = judged(bias, polarity, raised_slope(term, bias, error))
    assert listed == []
    if abs(error) < accheck.TOLERANCE:
        assert gated == []
    else:
        assert len(gated) == 1 and f"d{term} from charges" in gated[0]


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("error", [0.0099, 0.0101, -0.0099, -0.0101])
def test_gate_slope_in_vds_is_listed_at_positive_vds(error, polarity):
    _, listed, gated = judged(FORWARD, polarity, raised_slope("cgd", FORWARD, error))
    assert gated == []
    if abs(error) < accheck.TOLERANCE:
        assert listed == []
    else:
        assert len(listed) == 1 and "dcgd from charges" in listed[0] and "(miss, not gated)" not in listed[0]
        assert f"Vds {polarity * FORWARD[1]:+.4f} V" in listed[0]


@pytest.mark.parametrize("error", [0.0099, 0.0101, -0.0099, -0.0101])
def test_small_gate_slope_is_judged_against_itself(error):
    # cgd lifted by 0.39 fF/um to 0.0025 fF/um in the table and the AC columns
    ac = ac_values(REVERSE)
    ac["cgd"] += 0.39 * FF * W
    assert abs(ac["cgd"]) < 0.01 * ac["cgg"]
    small = abs(ac["cgd"]) / W
    added = {"qg": lambda vgs, vds: (0.39 * FF + error * small) * vds, "cgd": lambda vgs, vds: 0.39 * FF}
    _, listed, gated = judged(REVERSE, added=added, ac=ac)
    assert listed == [] and len(gated) == (abs(error) > accheck.TOLERANCE)


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("vds", [-0.275, -0.1375, -0.0125, 0.0125, 0.1375, 0.275, 1.025])
def test_charge_slopes_take_the_interval_of_each_part_of_the_vds_axis(vds, polarity):
    # 25 mV each side inside 0.2 V of 0 V and 50 mV outside
    bias = (FORWARD[0], vds, LEVEL)
    sized = synthetic(polarity).at_size(W, L)
    slopes = accheck.charge_slopes(sized, *(polarity * value for value in bias))
    for term in ("cgg", "cgd", "cdd"):
        assert slopes[term] == pytest.approx(W * per_um(term, bias), rel=1e-9, abs=0), term


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("vds, message", [
    (0.25, "not an inner point"), (-0.25, "not an inner point"),
    (VDS_AXIS[0], "not an inner point"), (VDS_AXIS[-1], "not an inner point"),
    (0.225, "unevenly spaced"), (-0.225, "unevenly spaced"), (0.1875, "unevenly spaced"), (-0.1875, "unevenly spaced"),
])
def test_charge_slopes_need_an_equal_vds_interval_each_side(vds, message, polarity):
    sized = synthetic(polarity).at_size(W, L)
    with pytest.raises(ngspice.SimulationError, match=message):
        accheck.charge_slopes(sized, polarity * FORWARD[0], polarity * vds, polarity * LEVEL)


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
    meta = dict(table.meta, models=ngspice.model_key(CORNERS["tt"]))
    np.savez(folder / "nfet_01v8.tt.npz", meta=json.dumps(meta), lengths=table.lengths,
             widths=table.widths, levels=table.levels, vds_axes=table.vds_axes, **table.data)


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


@pytest.mark.parametrize("term, bias", [("cgg", FORWARD), ("cgd", REVERSE), ("cdd", FORWARD)])
def test_check_raises_on_a_gated_miss(tmp_path, stubbed, term, bias):
    save(synthetic(added=raised_slope(term, bias, 0.0101)), tmp_path)
    with pytest.raises(ngspice.SimulationError, match=f"disagree with AC: .*d{term} from charges"):
        accheck.check("nfet_01v8", CORNERS["tt"], folder=tmp_path)


def test_check_lists_a_gate_slope_miss_in_vds_at_positive_vds(tmp_path, stubbed):
    # qg's slope in Vds changes by 1.01 % of cgd above 12.5 mV only, so the forward
    # bias misses and the reverse one, which is gated, does not
    reference = abs(per_um("cgd", FORWARD))
    added = {"qg": lambda vgs, vds: -0.0101 * reference * np.maximum(vds, 0.0125)}
    save(synthetic(added=added), tmp_path)
    _, listed = accheck.check("nfet_01v8", CORNERS["tt"], folder=tmp_path)
    assert len(listed) == 1 and "dcgd from charges" in listed[0] and "Vds +0.2750 V" in listed[0]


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


# RUNS

SLOPE_DECK = """* {flavour} charges over Vds at the forward check bias
{header}
xm1 d g s b sky130_fd_pr__{flavour} w={w} l={l}
vd d 0 0
vg g 0 {vg}
vs s 0 0
vb b 0 {vb}
.control
set filetype=binary
save @{device}[qg] @{device}[qd] @{device}[cgdo] @{device}[capbd]
dc vd {start:.4f} {stop:.4f} {step:.4f}
let qg = @{device}[qg]
let qd = @{device}[qd]
let cgdo = @{device}[cgdo]
let capbd = @{device}[capbd]
write result.raw qg qd cgdo capbd
.endc
.end
"""
SAVED = ("qg", "qd", "cgdo", "capbd")


def forward_run(name, half):
    """Stored qg and qd at Vds - half, Vds and Vds + half of the forward check bias, and capbd at Vds."""
    flavour = sweep.lookup(name)
    point = flavour.check
    p = flavour.polarity
    vgs, vds, vbs = p * point.vgs, p * point.vds, p * point.vbs
    deck = SLOPE_DECK.format(flavour=name, header=ngspice.header(CORNERS["tt"]), w=point.w, l=point.l,
                             vg=f"{vgs:.4f}", vb=f"{vbs:.4f}", device=sweep.device(name),
                             start=vds - half, stop=vds + half, step=half)
    result = ngspice.run(deck, [f"0/{quantity}" for quantity in SAVED], use_cache=False)
    assert all(len(result[f"0/{quantity}"]) == 3 for quantity in SAVED)
    drain = vds + half * np.arange(-1, 2)
    # as sweep.with_overlap: intrinsic charges with an nfet's sign, and the drain overlap
    stored = {"qg": p * result["0/qg"] + result["0/cgdo"] * (vgs - drain),
              "qd": p * result["0/qd"] - result["0/cgdo"] * (vgs - drain)}
    return stored, result["0/capbd"][1]


def test_pfet_01v8_gate_slope_in_vds_misses_ac_in_saturation(build):
    """Why dcgd is listed at positive Vds: a direct run over 4 mV misses AC as the table does."""
    point = sweep.lookup("pfet_01v8").check
    stored, _ = forward_run("pfet_01v8", 0.002)
    slope = (stored["qg"][2] - stored["qg"][0]) / 0.004
    ac = accheck.measured("pfet_01v8", CORNERS["tt"], (point.vgs, point.vds, point.vbs))["cgd"]
    assert -0.02 < (slope - ac) / abs(ac) < -accheck.TOLERANCE


def test_pfet_01v8_gate_slope_meets_ac_with_the_overlap_capacitance_as_its_slope(build):
    """The kit's pfets set cgdl, so BSIM4's drain overlap capacitance moves with Vgd, and the
    stored overlap charge, cgdo times Vgd, has a slope other than cgdo. With cgdo as that
    slope the gate charge meets AC."""
    flavour = sweep.lookup("pfet_01v8")
    point = flavour.check
    p = flavour.polarity
    vgs, vds, vbs = p * point.vgs, p * point.vds, p * point.vbs
    deck = SLOPE_DECK.format(flavour="pfet_01v8", header=ngspice.header(CORNERS["tt"]), w=point.w, l=point.l,
                             vg=f"{vgs:.4f}", vb=f"{vbs:.4f}", device=sweep.device("pfet_01v8"),
                             start=vds - 0.002, stop=vds + 0.002, step=0.002)
    result = ngspice.run(deck, [f"0/{quantity}" for quantity in SAVED], use_cache=False)
    cgdo = result["0/cgdo"]
    assert abs(cgdo[2] - cgdo[0]) > 1e-5 * cgdo[1]
    intrinsic = p * (result["0/qg"][2] - result["0/qg"][0]) / 0.004
    ac = accheck.measured("pfet_01v8", CORNERS["tt"], (point.vgs, point.vds, point.vbs))["cgd"]
    assert abs((intrinsic - cgdo[1]) - ac) <= 0.2 * accheck.TOLERANCE * abs(ac)


DRAIN_MISS = pytest.mark.xfail(strict=True, reason=(
    "pfet_01v8 tt at its forward check bias: the drain charge's slope with capbd misses AC cdd by +1.08 % "
    "over the table's 50 mV each side and by +1.07 % over 2 to 10 mV each side, and the term is gated, so the AC "
    "check of its table raises (the table itself gives +1.07 %)"))


@pytest.mark.parametrize("name", [pytest.param(name, marks=DRAIN_MISS) if name == "pfet_01v8" else name
                                  for name in sweep.FLAVOURS])
def test_drain_slope_agrees_with_ac_at_the_forward_check_bias(build, name):
    """The gated dcdd of the AC check, from a direct run over the table's Vds interval each side."""
    flavour = sweep.lookup(name)
    point = flavour.check
    half = flavour.coarse_step
    stored, capbd = forward_run(name, half)
    slope = (stored["qd"][2] - stored["qd"][0]) / (2 * half) + capbd
    ac = accheck.measured(name, CORNERS["tt"], (point.vgs, point.vds, point.vbs))["cdd"]
    assert abs(slope - ac) <= accheck.TOLERANCE * abs(ac)
