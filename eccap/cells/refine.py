import dataclasses

import numpy as np

STEP = 0.05         # V, the starting pitch of every axis
RELATIVE = 0.005    # share of the current that a miss may reach
FLOOR = 1e-9        # A, the least allowance, never scaled by the table
PASSES = 2          # so 12.5 mV at the finest
RESOLUTION = 6      # decimals of a volt kept on an axis


@dataclasses.dataclass(frozen=True)
class Pass:
    split: tuple    # intervals split, per axis
    worst: tuple    # largest miss over its allowance, per axis
    unsplit: tuple = ()   # intervals past the bound left whole to keep within the limit, per axis


@dataclasses.dataclass(frozen=True)
class Refinement:
    axes: tuple
    values: np.ndarray
    passes: tuple


def start_axis(low, high, step=STEP):
    if not all(np.isfinite([low, high, step])) or step <= 0:
        raise ValueError(f"axis from {low} to {high} by {step} is not a range")
    if high <= low:
        raise ValueError(f"axis ends at {high}, not above its start {low}")
    count = round((high - low) / step)
    if count < 1 or abs(low + count * step - high) > 1e-6:
        raise ValueError(f"{low} to {high} is not a whole number of {step} V steps")
    values = np.round(low + step * np.arange(count + 1), RESOLUTION)
    values[-1] = round(high, RESOLUTION)
    return values


def allowance(direct, relative=RELATIVE, floor=FLOOR):
    return np.maximum(relative * np.abs(direct), floor)


def _checked(linear, direct):
    linear, direct = np.asarray(linear, dtype=float), np.asarray(direct, dtype=float)
    if linear.shape != direct.shape:
        raise ValueError(f"straight line is {linear.shape} and direct run {direct.shape}")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(direct))):
        raise ValueError("a value to judge is not finite")
    return linear, direct


def misses(linear, direct, relative=RELATIVE, floor=FLOOR):
    linear, direct = _checked(linear, direct)
    return np.abs(linear - direct) > allowance(direct, relative, floor)


def shares(linear, direct, relative=RELATIVE, floor=FLOOR):
    """Each miss as a share of its allowance, so a share above 1 splits."""
    linear, direct = _checked(linear, direct)
    return np.abs(linear - direct) / allowance(direct, relative, floor)


def midpoints(axis):
    # Rounding keeps an axis in whole microvolts. From a 50 mV start it moves no
    # midpoint of the first four passes, so the straight line is their mean.
    axis = np.asarray(axis, dtype=float)
    return np.round((axis[:-1] + axis[1:]) / 2, RESOLUTION)


def straight(values, axis):
    """Mean of the two ends of every interval of one axis."""
    values = np.asarray(values, dtype=float)
    count = values.shape[axis]
    if count < 2:
        raise ValueError(f"axis {axis} holds {count} points, so it has no interval")
    lower = np.take(values, np.arange(count - 1), axis=axis)
    upper = np.take(values, np.arange(1, count), axis=axis)
    return (lower + upper) / 2


def splits(values, direct_mids, axis, relative=RELATIVE, floor=FLOOR):
    """True for each interval of one axis that misses at any point of the other axes."""
    values = np.asarray(values, dtype=float)
    direct_mids = np.asarray(direct_mids, dtype=float)
    if not 0 <= axis < values.ndim:
        raise ValueError(f"axis {axis} of a table with {values.ndim} axes")
    expected = list(values.shape)
    expected[axis] -= 1
    if direct_mids.shape != tuple(expected):
        raise ValueError(f"midpoint runs are {direct_mids.shape}, not {tuple(expected)}")

    others = tuple(index for index in range(values.ndim) if index != axis)
    return np.any(misses(straight(values, axis), direct_mids, relative, floor), axis=others)


def _grid(axes):
    grid = []
    for index, axis in enumerate(axes):
        axis = np.asarray(axis, dtype=float)
        if axis.ndim != 1 or len(axis) < 2:
            raise ValueError(f"axis {index} is not a row of two or more points but {axis.shape}")
        if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise ValueError(f"axis {index} does not rise through finite values")
        grid.append(axis)
    if not grid:
        raise ValueError("no axes to refine")
    return grid


def _run(run, axes):
    values = np.asarray(run([axis.copy() for axis in axes]), dtype=float)
    shape = tuple(len(axis) for axis in axes)
    # trailing axes hold several currents of one run, judged together
    if values.shape[:len(shape)] != shape:
        raise ValueError(f"run returned {values.shape}, not {shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"run returned {np.count_nonzero(~np.isfinite(values))} values that are not finite")
    return values


def interval_shares(values, direct_mids, axis, relative=RELATIVE, floor=FLOOR):
    """The worst share of each interval of one axis over every point of the other axes."""
    splits(values, direct_mids, axis, relative, floor)
    others = tuple(index for index in range(np.ndim(values)) if index != axis)
    return np.max(shares(straight(values, axis), direct_mids, relative, floor), axis=others)


def chosen_splits(found, shape, limit=None, first=None, only_first=False):
    """Intervals to split, per axis. Every interval past its bound is split where the grid
    stays within limit values. Past the limit, those marked first are split, then the rest
    unless only_first, each from the worst interval down, while the grid stays within it."""
    chosen = [worst > 1 for worst in found]
    if limit is None or int(np.prod([size + np.count_nonzero(split) for size, split in zip(shape, chosen)])) <= limit:
        return chosen
    first = first or [np.zeros(len(worst), bool) for worst in found]
    chosen = [np.zeros(len(worst), bool) for worst in found]
    order = sorted(((bool(first[axis][index]), float(worst[index]), axis, index) for axis, worst in enumerate(found)
                    for index in np.nonzero(worst > 1)[0] if first[axis][index] or not only_first),
                   reverse=True)
    sizes = list(shape)
    for _, _, axis, index in order:
        grown = sizes.copy()
        grown[axis] += 1
        if int(np.prod(grown)) > limit:
            continue
        sizes = grown
        chosen[axis][index] = True
    return chosen


def refine(run, axes, passes=PASSES, relative=RELATIVE, floor=FLOOR, limit=None, first=None):
    """Adds the midpoint of every interval where the straight line misses a direct run,
    while the table stays within limit values: the intervals that first(axes) marks, then
    the others, each from the worst down.

    run(axes) returns the values on the tensor grid of the axes it is given. Every axis
    of a pass is judged on the same grid and split together, so one pass takes one run
    on the grid and one per axis on its midpoints, and a final run reads the last grid."""
    axes = _grid(axes)
    if passes < 0:
        raise ValueError(f"{passes} passes")
    if limit is not None and int(np.prod([len(axis) for axis in axes])) > limit:
        raise ValueError(f"the starting grid already holds more than {limit} values")
    record = []
    for number in range(passes):
        values = _run(run, axes)
        found = []
        for index, axis in enumerate(axes):
            centres = midpoints(axis)
            direct = _run(run, axes[:index] + [centres] + axes[index + 1:])
            found.append(interval_shares(values, direct, index, relative, floor))
        # under a limit, the marked intervals take every pass before the others take the last
        chosen = chosen_splits(found, [len(axis) for axis in axes], limit, first(axes) if first else None,
                               only_first=first is not None and number < passes - 1)
        left = [worst[~split] for worst, split in zip(found, chosen)]

        axes = _grid([np.sort(np.concatenate([axis, midpoints(axis)[split]])) for axis, split in zip(axes, chosen)])
        record.append(Pass(tuple(int(np.count_nonzero(split)) for split in chosen),
                           tuple(float(worst.max()) for worst in found),
                           tuple(int(np.count_nonzero(rest > 1)) for rest in left)))

    return Refinement(tuple(axes), _run(run, axes), tuple(record))
