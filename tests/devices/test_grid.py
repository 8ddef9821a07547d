import numpy as np
import pytest

from eccap import ngspice
from eccap.devices import grid, sweep
from eccap.devices.holdout import BOUNDS, floor
from eccap.kit import CORNERS

TT = CORNERS["tt"]
NAME = "nfet_01v8"
FLAVOUR = sweep.lookup(NAME)
BEND = (0.252, 0.5)  # the bin whose gate charge bends, from the upper length of its pair
PAIRS = [["L", 0.18, 0.182], ["L", 0.25, 0.252], ["L", 0.5, 0.502]]


# SYNTHETIC SWEEPS
# Gate charge per um is linear in L, 1/W and every bias, with a quadratic term in L
# inside one bin only, so that the middle of that bin misses by a chosen share and
# every other interval is exact. The current's table quantity and cgg are linear in
# 1/L, L, 1/W and bias, so every corner of the table differs. A step at L 0.3 um
# misses at any distance.

def across_width(w):
    return 1.0 + 0.02 / w


def gate_charge(l, vgs, vds, level, bend, step=0.0, w=1.0):
    low, high = BEND
    charge = 1e-15 * (1.0 + 0.8 * l + 0.05 * vgs + 0.02 * vds - 0.03 * level) * across_width(w)
    if low <= l <= high:
        charge += bend * (l - low) * (l - high)
    if l > 0.3:
        charge += step
    return charge


def sweep_shape(vds):
    from eccap.devices.table import BOLTZMANN, shape
    return shape(vds, BOLTZMANN * (TT.temp + 273.15))


def fake_sweeps(bend, failing=(), step=0.0, width_bend=None):
    calls = []

    def run_size(flavour_name, corner, w, l, levels=None, kit=None, quantities=sweep.QUANTITIES):
        calls.append((w, l, None if levels is None else tuple(levels)))
        if any(abs(l - bad) < 1e-9 for bad in failing):
            raise ngspice.SimulationError(f"Fatal: Pclm is not positive at L {l}")
        chosen = range(len(FLAVOUR.levels())) if levels is None else levels
        values = {quantity: [] for quantity in quantities}
        for index in chosen:
            level = FLAVOUR.levels()[index]
            vgs = FLAVOUR.vgs_axis(level)[:, None]
            vds = FLAVOUR.vds_axis(level)[None, :]
            for quantity in quantities:
                if quantity == "qg":
                    block = gate_charge(l, vgs, vds, level, bend, step, w) + 0 * vds
                    if width_bend:
                        block = block + width_bend(w)
                elif quantity in ("id", "is"):
                    # the source takes the channel's current back, whose table quantity
                    # asinh(I / (s I_SCALE)) is linear in 1/L, 1/W, Vgs and body bias
                    sign = 1 if quantity == "id" else -1
                    block = sign * sweep_shape(vds) * 1e-13 * np.sinh(
                        10.0 + 0.1 / l + 0.02 / w + 0.3 * vgs + 0.1 * level)
                else:
                    block = 1e-15 * (2.0 + l) * (1.0 + 0.01 / w) + 1e-17 * vgs + 0 * vds
                values[quantity].append(block)
        return values, {name: 1e-10 for name in sweep.OVERLAPS}

    def run_sizes(flavour_name, corner, sizes, levels=None, kit=None, quantities=sweep.QUANTITIES):
        return {(w, l): run_size(flavour_name, corner, w, l, levels, kit, quantities) for w, l in sizes}

    run_size.many = run_sizes
    return run_size, calls


def bend_for(share, sign=-1):
    """The quadratic coefficient that makes the bent bin's middle miss by this share of
    the Qg part of the size bound, at the check bias of least charge."""
    low, high = BEND
    middle = (low + high) / 2
    smallest = np.inf
    for w in grid.check_widths(FLAVOUR):
        for index in grid.check_levels(FLAVOUR):
            level = FLAVOUR.levels()[index]
            vgs = FLAVOUR.vgs_axis(level)[:, None]
            vds = FLAVOUR.vds_axis(level)[None, :]
            charges = gate_charge(middle, vgs, vds, level, 0.0, 0.0, w) + 0 * vds
            smallest = min(smallest, np.min(np.abs(charges[grid.promised(FLAVOUR, index)])))
    assert smallest > 100 * floor("qg", 1.0, middle)
    # the line between the ends misses the true charge q0 - bend h^2 by bend h^2, with
    # h half the bin, so the share s gives bend h^2 = sign s k q0 / (1 + sign s k)
    limit = share * BOUNDS["qg"] * grid.SIZE_SHARE
    squared = (middle - low) * (high - middle)
    return sign * limit * smallest / (1 + sign * limit) / squared


@pytest.fixture
def refined(monkeypatch, build):
    def run(bend, failing=(), step=0.0, width_bend=None):
        run_size, calls = fake_sweeps(bend, failing, step, width_bend)
        monkeypatch.setattr(grid, "run_sizes", run_size.many)
        per_size, overlaps, record = grid.refine(NAME, TT)
        return record, calls
    return run


# RULE

def test_a_table_that_holds_everywhere_gains_no_length(refined):
    record, _ = refined(0.0)
    assert record["lengths"] == list(FLAVOUR.lengths)
    assert record["widths"] == list(FLAVOUR.widths)
    assert record["refused"] == []
    assert FLAVOUR.length_pairs == tuple(tuple(pair[1:]) for pair in PAIRS)
    assert [check["pass"] for check in record["checks"] if check["axis"] == "L"] == [1, 1, 1, 1]
    # every width interval inside a kit bin, and none across an edge
    inside = [(check["low"], check["high"]) for check in record["checks"] if check["axis"] == "W"]
    assert inside == [(0.45, 0.52), (0.52, 0.548), (0.552, 0.8), (0.8, 0.995), (1.005, 1.05), (1.05, 3.0)]


def test_a_middle_just_past_the_share_gains_a_length(refined):
    record, _ = refined(bend_for(1.02))
    assert record["lengths"] == sorted(FLAVOUR.lengths + (0.376,))
    first = {(check["low"], check["high"]): check for check in record["checks"]
             if check["pass"] == 1 and check["axis"] == "L"}
    assert 1.0 < first[BEND]["share"] < 1.05
    assert first[BEND]["quantity"] == "qg"
    # three lengths in the bin make the quadratic exact
    second = [check for check in record["checks"] if check["pass"] == 2 and check["axis"] == "L"]
    assert [(check["low"], check["high"]) for check in second] == [(0.252, 0.376), (0.376, 0.5)]
    assert all(check["share"] < 1e-4 for check in second)  # float32 storage


def test_a_middle_just_inside_the_share_gains_none(refined):
    record, _ = refined(bend_for(0.98))
    assert record["lengths"] == list(FLAVOUR.lengths)
    first = {(check["low"], check["high"]): check for check in record["checks"] if check["axis"] == "L"}
    assert 0.95 < first[BEND]["share"] < 1.0


def test_a_bend_of_either_sign_is_caught(refined):
    plus, _ = refined(bend_for(1.02, +1))
    minus, _ = refined(bend_for(1.02, -1))
    assert 0.376 in plus["lengths"] and 0.376 in minus["lengths"]


def test_a_failing_model_refuses_its_interval_without_a_length(refined):
    record, calls = refined(bend_for(1.02), failing=(0.376,))
    assert 0.376 not in record["lengths"]
    # the pairs are not refused ranges; the table refuses lengths inside them by its meta
    assert [entry[:3] for entry in record["refused"]] == [["L", 0.252, 0.5]]
    assert "the run at L 0.376 um fails: Fatal: Pclm is not positive" in record["refused"][0][3]
    failed = [check for check in record["checks"] if check.get("failed")]
    assert [(check["low"], check["high"]) for check in failed] == [BEND]


def test_an_interval_that_never_holds_is_refused_after_three_passes(refined, monkeypatch):
    # a step in the charge at L 0.3 um misses at any distance
    record, _ = refined(0.0, step=1e-15)
    added = [l for l in record["lengths"] if BEND[0] < l < BEND[1]]
    assert 0 < len(added) <= 7
    assert max(check["pass"] for check in record["checks"]) <= grid.PASSES + 1
    assert any(axis == "L" and low < 0.3 < high for axis, low, high, _ in record["refused"])
    assert all(entry[1] >= 0.252 and entry[2] <= 0.5 for entry in record["refused"])


def test_checks_run_only_at_the_check_widths_and_levels(refined):
    _, calls = refined(0.0)
    checks = [(w, l, levels) for w, l, levels in calls if levels is not None]
    middles = {0.165, 0.216, 0.376, 0.751}
    assert {w for w, l, _ in checks if l in middles} == set(grid.check_widths(FLAVOUR))
    assert {l for w, l, _ in checks if w not in FLAVOUR.widths} == set(grid.check_lengths(FLAVOUR))
    assert all(levels == tuple(grid.check_levels(FLAVOUR)) for _, _, levels in checks)


# REFUSED RANGES

def test_adjacent_refused_intervals_join():
    joined = grid.joined([["L", 0.2, 0.3, "b"], ["L", 0.1, 0.2, "a"], ["L", 0.5, 0.6, "c"], ["W", 0.3, 0.5, "d"]])
    assert [entry[:3] for entry in joined] == [["L", 0.1, 0.3], ["L", 0.5, 0.6], ["W", 0.3, 0.5]]
    assert joined[0][3] == "0.1 to 0.2 um, a; 0.2 to 0.3 um, b"


def test_a_width_whose_middle_misses_gains_a_width(refined):
    # a charge per um that bends in log W inside the widest interval, about three times
    # the share at its middle and three quarters of it at the middles of its halves
    low, high = 1.05, 3.0

    def bent(w):
        x = np.log(w)
        return 2e-16 * (x - np.log(low)) * (x - np.log(high)) if low <= w <= high else 0.0

    record, _ = refined(0.0, width_bend=bent)
    added = sorted(set(record["widths"]) - set(FLAVOUR.widths))
    assert round(float(np.sqrt(low * high)), 4) in added
    assert all(low < width < high for width in added)
    assert record["lengths"] == list(FLAVOUR.lengths)
    assert record["refused"] == []


# SHARES

@pytest.mark.parametrize("quantity", ["id", "qg", "cgg"])
def test_share_just_inside_and_just_past(quantity):
    direct = np.array([[2e-6, 3e-15]]) if quantity == "id" else np.array([[2e-15, 3e-15]])
    limit = BOUNDS[quantity] * grid.SIZE_SHARE
    for factor, inside in ((0.99, True), (1.01, False)):
        table = direct * (1 + factor * limit)
        found = grid.shares(table, direct, quantity, 1.0, 0.15)
        assert (found[0, 0] <= 1) == inside


def test_share_below_the_floor_takes_the_floor():
    found = grid.shares(np.array([2e-18]), np.array([1e-18]), "qg", 1.0, 0.15)
    assert found[0] == pytest.approx(1e-18 / floor("qg", 1.0, 0.15) / (BOUNDS["qg"] * grid.SIZE_SHARE), rel=1e-12, abs=0)


def test_share_of_unequal_holes_fails():
    # a fault of the comparison, which must not pass for a model that fails
    with pytest.raises(ValueError, match="differ") as caught:
        grid.shares(np.array([1.0, np.nan]), np.array([1.0, 1.0]), "qg", 1.0, 0.15)
    assert not isinstance(caught.value, ngspice.SimulationError)


def test_worst_check_is_taken_whichever_width_holds_it(monkeypatch, build):
    # the two check widths in both orders, each once the worse
    for worse in grid.check_widths(FLAVOUR):
        run_size, _ = fake_sweeps(0.0)

        def tilted(flavour_name, corner, w, l, levels=None, kit=None, quantities=sweep.QUANTITIES, worse=worse):
            values, overlaps = run_size(flavour_name, corner, w, l, levels, kit, quantities)
            if levels is not None and w == worse:
                values["cgg"] = [block * 1.01 for block in values["cgg"]]
            return values, overlaps

        monkeypatch.setattr(grid, "run_sizes", lambda flavour_name, corner, sizes, levels=None, kit=None,
                            quantities=sweep.QUANTITIES: {(w, l): tilted(flavour_name, corner, w, l, levels, kit, quantities)
                                                          for w, l in sizes})
        per_size = {}
        for length in (0.25, 0.5):
            for w in FLAVOUR.widths:
                per_size[(w, length)] = run_size(NAME, TT, w, length)[0]
        table = grid.in_memory(NAME, TT, per_size)
        worst = grid.middle(NAME, TT, table, [(w, 0.375) for w in grid.check_widths(FLAVOUR)])
        assert worst["w"] == worse and worst["quantity"] == "cgg"
        assert worst["share"] == pytest.approx(0.01 / 1.01 / (BOUNDS["cgg"] * grid.SIZE_SHARE), rel=1e-6, abs=0)


def test_promised_range_leaves_out_the_margins():
    index = grid.check_levels(FLAVOUR)[0]
    level = FLAVOUR.levels()[index]
    mask = grid.promised(FLAVOUR, index)
    vgs = FLAVOUR.vgs_axis(level)
    vds = FLAVOUR.vds_axis(level)
    assert not mask[vgs < level].any() and not mask[:, vds > level + FLAVOUR.vmax].any()
    assert mask[np.argmin(np.abs(vgs - (level + 0.5))), np.argmin(np.abs(vds - (level + 0.5)))]


def test_widths_are_checked_only_at_lengths_the_table_holds():
    assert grid.check_lengths(FLAVOUR) == FLAVOUR.lengths
    refused = [["L", 0.18, 0.5, "qg off"], ["W", 0.1, 2.0, "id off"]]
    assert grid.check_lengths(FLAVOUR, refused) == (0.15, 0.18, 0.5, 0.502, 1.0)


def test_a_sweep_that_fails_after_its_check_refuses_the_interval_once(refined, monkeypatch):
    # the check at the middle runs, the sweep of every width there fails
    run_size, calls = fake_sweeps(bend_for(1.02))

    def sizes(flavour_name, corner, chosen, levels=None, kit=None, quantities=sweep.QUANTITIES):
        if levels is None and any(abs(l - 0.376) < 1e-9 for _, l in chosen):
            raise ngspice.SimulationError("ngspice exited with 1: Fatal: Pclm is not positive")
        return run_size.many(flavour_name, corner, chosen, levels, kit, quantities)

    monkeypatch.setattr(grid, "run_sizes", sizes)
    _, _, record = grid.refine(NAME, TT)
    assert 0.376 not in record["lengths"]
    assert [entry[:3] for entry in record["refused"]] == [["L", 0.252, 0.5]]
    assert "the sweep at L 0.376 um fails" in record["refused"][0][3]
    assert sum(1 for check in record["checks"] if check["axis"] == "L" and check["low"] == 0.252) == 1
