import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from eccap import ngspice
from eccap.cells import behavioural, refine


# AXES

def test_start_axis_holds_both_ends_in_50_mV_steps():
    axis = refine.start_axis(-0.35, 1.8)
    assert len(axis) == 44
    assert axis[0] == -0.35 and axis[-1] == 1.8
    assert np.diff(axis) == pytest.approx(0.05, abs=1e-9)
    assert np.all(axis == np.round(axis, 6))


@pytest.mark.parametrize("low, high", [(0.1, 0.1), (0.2, 0.1), (0.0, 0.12), (0.0, 1e-7), (0.0, float("nan"))])
def test_start_axis_of_no_range_or_a_part_step_fails(low, high):
    with pytest.raises(ValueError):
        refine.start_axis(low, high)


# SPLIT RULE

@pytest.mark.parametrize("current, miss, split", [
    (1e-3, 0.0049e-3, False),    # 0.49 %
    (1e-3, 0.0051e-3, True),     # 0.51 %
    (10e-9, 0.99e-9, False),
    (10e-9, 1.01e-9, True),
])
def test_split_just_inside_and_just_past_its_bound(current, miss, split):
    for sign in (1, -1):
        for side in (1, -1):
            linear = np.array([sign * (current + side * miss)])
            assert refine.misses(linear, np.array([sign * current])).tolist() == [split]


@pytest.mark.parametrize("miss, split", [(0.99e-9, False), (1.01e-9, True)])
def test_floor_stays_absolute_in_a_table_that_reaches_1_mA(miss, split):
    values = np.array([[10e-9, 1e-3], [10e-9, 1e-3], [1e-3, 1e-3]])
    direct = refine.straight(values, 0)
    direct[0, 0] -= miss
    assert refine.splits(values, direct, 0).tolist() == [split, False]


@pytest.mark.parametrize("linear, direct", [([np.nan], [1e-3]), ([1e-3], [np.inf]), ([1e-3, 0.0], [1e-3])])
def test_miss_that_cannot_be_judged_fails(linear, direct):
    with pytest.raises(ValueError):
        refine.misses(np.array(linear), np.array(direct))


def test_midpoint_runs_of_the_wrong_shape_fail():
    values = np.zeros((3, 2))
    with pytest.raises(ValueError, match="not \\(2, 2\\)"):
        refine.splits(values, np.zeros((3, 1)), 0)
    with pytest.raises(ValueError, match="not \\(3, 1\\)"):
        refine.splits(values, np.zeros((2, 2)), 1)


# REFINEMENT
# A current with a kink at 310 mV on its last axis, smooth along the others.

def kinked(axes):
    grids = np.meshgrid(*axes, indexing="ij")
    smooth = np.prod([np.exp(grid) for grid in grids[:-1]], axis=0)
    return np.maximum(0.0, grids[-1] - 0.31) * 1e-3 * smooth


@pytest.mark.parametrize("count", [1, 2, 3])
def test_only_the_kink_is_split_down_to_12_5_mV(count):
    runs = []

    def run(axes):
        runs.append(axes)
        return kinked(axes)

    smooth = refine.start_axis(0.0, 0.2)
    start = refine.start_axis(0.0, 0.6)
    result = refine.refine(run, [smooth] * (count - 1) + [start])

    assert len(runs) == 2 * (1 + count) + 1
    for axis in result.axes[:-1]:
        assert np.array_equal(axis, smooth)
    assert np.array_equal(result.axes[-1], np.sort(np.concatenate([start, [0.3125, 0.325]])))
    steps = np.diff(result.axes[-1])
    assert steps.min() == pytest.approx(0.0125, abs=1e-12)
    assert np.sum(steps < 0.05 - 1e-9) == 3

    assert [record.split for record in result.passes] == [(0,) * (count - 1) + (1,)] * 2
    for record in result.passes:
        assert record.worst[-1] > 1
        assert all(share < 1 for share in record.worst[:-1])
    assert np.array_equal(result.values, kinked(result.axes))


@pytest.mark.parametrize("first, last", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_worst_share_is_the_larger_miss_in_either_order(first, last):
    def run(axes):
        x, y = np.meshgrid(*axes, indexing="ij")
        return np.where((x == 0.025) & (y == 0.0), first, 0.0) + np.where((x == 0.075) & (y == 0.05), last, 0.0)

    result = refine.refine(run, [refine.start_axis(0.0, 0.1), refine.start_axis(0.0, 0.05)], passes=1)
    assert result.passes[0].split == (2, 0)
    assert result.passes[0].worst == pytest.approx((3.0, 0.0), rel=1e-12)


X = refine.start_axis(0.0, 0.1)
Y = refine.start_axis(0.0, 0.05)


def nan_at_a_midpoint(axes):
    values = kinked(axes)
    values[np.isclose(axes[0], 0.075)] = np.nan
    return values


@pytest.mark.parametrize("run, axes, message", [
    (nan_at_a_midpoint, [X, Y], "not finite"),
    (lambda axes: np.zeros((len(axes[1]), len(axes[0]))), [X, Y], "run returned \\(2, 3\\), not \\(3, 2\\)"),
    (kinked, [X, np.array([])], "axis 1 is not a row"),
    (kinked, [X, np.array([0.0, 0.05, 0.05])], "axis 1 does not rise"),
    (kinked, [], "no axes"),
])
def test_garbled_runs_and_axes_fail(run, axes, message):
    with pytest.raises(ValueError, match=message):
        refine.refine(run, axes)


# UNEVEN TABLES IN NGSPICE
# The writer keeps four significant digits, so the reference interpolates the numbers
# as written. A 0 V meter at each output reads the current that the table drives.

UNEVEN = (np.array([0.0, 0.05, 0.0625, 0.075, 0.1, 0.2, 0.35]),
          np.array([-0.1, 0.0, 0.025, 0.1, 0.3]),
          np.array([0.0, 0.5, 0.625, 1.0]))


def uneven_current(x, y, z):
    return 1e-3 * (0.2 + 3.1 * x - 2.3 * y + 5.7 * x * y + 7.9 * x * y * z + 0.43 * z
                   + 1.7 * x ** 2 + 0.9 * np.exp(3 * y) * z ** 2)


def corners(values):
    for cell in np.ndindex(*[size - 1 for size in values.shape]):
        yield [values[tuple(np.add(cell, offset))] for offset in np.ndindex(*(2,) * values.ndim)]


def written(values):
    return np.vectorize(lambda value: float(f"{value:.4g}"))(values)


TABLE_DECK = """* uneven {kind} read back
{points}
.model tab {kind} (order=2 file="{path}")
.control
set filetype=binary
op
write result.raw {meters}
.endc
.end
"""

POINTS = {
    2: [(0.03, 0.05),       # off the grid in both axes
        (0.07, -0.05),      # in the fine intervals of x
        (0.3, 0.2),         # last interval of both
        (0.15, 0.28),       # last interval of y
        (0.33, 0.01),       # last interval of x
        (0.0625, 0.025),    # on inner grid lines of both
        (0.1, 0.06)],       # on an inner grid line of x only
    3: [(0.03, 0.05, 0.3),
        (0.07, -0.05, 0.55),
        (0.3, 0.2, 0.9),    # last interval of all three
        (0.15, 0.28, 0.1),
        (0.33, 0.01, 0.56),
        (0.04, 0.12, 0.75),  # last interval of z
        (0.0625, 0.025, 0.625),
        (0.12, 0.0, 0.3)],
}


def table_deck(kind, points, path):
    lines, meters = [], []
    for index, point in enumerate(points):
        nodes = [f"{name}{index}" for name in "xyz"[:len(point)]]
        lines += [f"v{node} {node} 0 {value:.10g}" for node, value in zip(nodes, point)]
        inputs = " ".join(f"%vd({node} 0)" for node in nodes)
        lines += [f"a{index} {inputs} %id(0 out{index}) tab", f"vm{index} out{index} 0 0"]
        meters.append(f"i(vm{index})")
    return TABLE_DECK.format(kind=kind, points="\n".join(lines), path=path, meters=" ".join(meters))


@pytest.mark.parametrize("count", [2, 3])
def test_uneven_table_reads_as_multilinear_interpolation_in_ngspice(build, tmp_path, count):
    axes = UNEVEN[:count]
    grids = np.meshgrid(*axes, indexing="ij")
    values = written(uneven_current(grids[0], grids[1], grids[2] if count == 3 else 0.8))
    assert all(len(set(cell)) == len(cell) for cell in corners(values))
    path = tmp_path / "uneven.table"
    path.write_text(behavioural.table_text(axes, values, f"uneven {count}-axis current (A)"))

    kind = f"table{count}d"
    points = POINTS[count]
    names = [f"0/vm{index}" for index in range(len(points))]
    result = ngspice.run(table_deck(kind, points, path), names, use_cache=False)
    read = np.array([result[name][0] for name in names])

    expected = RegularGridInterpolator(axes, values, method="linear")(np.array(points))
    assert read == pytest.approx(expected, rel=1e-6, abs=0)
    assert np.all(np.abs(read) > 1e-4)

    on_grid = [index for index, point in enumerate(points)
               if all(value in axis for value, axis in zip(point, axes))]
    assert on_grid
    for index in on_grid:
        stored = values[tuple(int(np.flatnonzero(axis == value)[0]) for value, axis in zip(points[index], axes))]
        assert read[index] == pytest.approx(stored, rel=1e-6, abs=0)


# TABLE LIMIT

def two_kinks(axes):
    # a kink at 0.31 V in x, and a smaller one at 0.61 V in y
    x, y = np.meshgrid(*axes, indexing="ij")
    return np.maximum(0, x - 0.31) * 1e-3 + np.maximum(0, y - 0.61) * 1e-4


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_interval_is_split_first_under_a_limit_in_either_order(order):
    # two intervals past their bound, shares 5 and 3, with room for one split
    found = [np.array([5.0, 0.5]), np.array([3.0, 0.2])]
    found = [found[index] for index in order]
    chosen = refine.chosen_splits(found, (3, 3), limit=12)
    worse = order.index(0)
    assert chosen[worse].tolist() == [True, False]
    assert not chosen[1 - worse].any()


def test_marked_interval_goes_before_a_worse_one():
    found = [np.array([5.0, 0.5]), np.array([3.0, 0.2])]
    marked = [np.array([False, False]), np.array([True, False])]
    chosen = refine.chosen_splits(found, (3, 3), limit=12, first=marked)
    assert chosen[1].tolist() == [True, False] and not chosen[0].any()
    chosen = refine.chosen_splits(found, (3, 3), limit=15, first=marked, only_first=True)
    assert chosen[1].tolist() == [True, False] and not chosen[0].any()
    # where every split fits, the limit orders nothing
    chosen = refine.chosen_splits(found, (3, 3), limit=16, first=marked, only_first=True)
    assert chosen[0].tolist() == [True, False] and chosen[1].tolist() == [True, False]


def test_limit_just_met_and_just_past():
    found = [np.array([5.0, 4.0]), np.array([3.0, 0.2])]
    assert np.count_nonzero(np.concatenate(refine.chosen_splits(found, (3, 3), limit=15))) == 2   # 4 by 3, then 5 by 3
    assert np.count_nonzero(np.concatenate(refine.chosen_splits(found, (3, 3), limit=14))) == 1


def test_refinement_under_a_limit_stays_within_it_and_splits_the_marked_kink():
    axes = [refine.start_axis(0.0, 1.0), refine.start_axis(0.0, 1.0)]
    free = refine.refine(two_kinks, axes)
    limit = 22 * 24
    held = refine.refine(two_kinks, axes, limit=limit)
    assert np.prod([len(axis) for axis in held.axes]) <= limit < np.prod([len(axis) for axis in free.axes])
    # the x kink is the worse, so it takes the room left in the second pass
    assert [np.min(np.diff(axis)) for axis in held.axes] == pytest.approx([0.0125, 0.025], abs=1e-9)

    def mark(axes):
        return [np.zeros(len(axes[0]) - 1, bool), (axes[1][:-1] < 0.62) & (axes[1][1:] > 0.6)]
    marked = refine.refine(two_kinks, axes, limit=limit, first=mark)
    assert np.prod([len(axis) for axis in marked.axes]) <= limit
    assert [np.min(np.diff(axis)) for axis in marked.axes] == pytest.approx([0.025, 0.0125], abs=1e-9)


def test_starting_grid_past_the_limit_fails():
    with pytest.raises(ValueError, match="more than 100 values"):
        refine.refine(two_kinks, [refine.start_axis(0.0, 1.0), refine.start_axis(0.0, 1.0)], limit=100)
