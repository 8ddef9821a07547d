import concurrent.futures
import json
import time
from pathlib import Path

import numpy as np

from .. import ngspice
from .holdout import BOUNDS, clear_left_out, floor
from .sweep import lookup, meta_of, padded, run_sizes, stack, write
from .table import DeviceTable

# Interpolation in size may take half of each bound at an interval's middle, so that
# bias keeps the other half.
SIZE_SHARE = 0.5
PASSES = 3
CHECKED = ("id", "qg", "cgg")


def check_levels(flavour):
    """The level just below 0 V and the one nearest half the supply below it."""
    levels = flavour.levels()
    below = int(np.nonzero(levels < 0)[0][-1])
    deep = int(np.argmin(np.abs(levels + flavour.vmax / 2)))
    return sorted({below, deep})


def promised(flavour, level):
    """Grid biases of a level that a cell's device can reach: every terminal between the
    body and the body plus the sweep range. The rest of the window serves interpolation."""
    value = flavour.levels()[level]
    vgs = flavour.vgs_axis(value)[:, None]
    vds = flavour.vds_axis(value)[None, :]
    top = value + flavour.vmax
    return (vgs >= value - 1e-9) & (vgs <= top + 1e-9) & (vds >= value - 1e-9) & (vds <= top + 1e-9)


def check_widths(flavour):
    return (flavour.widths[0], flavour.widths[-1])


def check_lengths(flavour, refused=()):
    """The bin-edge lengths, where the W dependence changes most, except those inside
    a refused L range, which the table does not hold."""
    return tuple(length for length in flavour.lengths
                 if not any(axis == "L" and low + 1e-9 < length < high - 1e-9 for axis, low, high, _ in refused))


def shares(table_values, direct_values, quantity, w, l):
    """|table - direct| over the larger of |direct| and the floor, as a share of the size's part of the bound."""
    table_values, direct_values = np.asarray(table_values, float), np.asarray(direct_values, float)
    held = np.isfinite(direct_values)
    if not np.array_equal(held, np.isfinite(table_values)):
        raise ValueError(f"{quantity}: table and direct values differ in which points they hold")
    denominator = np.maximum(np.abs(direct_values), floor(quantity, w, l))
    return np.where(held, np.abs(table_values - direct_values) / denominator, 0.0) / (BOUNDS[quantity] * SIZE_SHARE)


def in_memory(flavour_name, corner, per_size, kit=None):
    flavour = lookup(flavour_name)
    levels = list(range(len(flavour.levels())))
    lengths, widths, data = stack(flavour, levels, per_size, sorted(per_size), CHECKED + ("is",), dtype=float)
    return DeviceTable(meta_of(flavour_name, corner, kit), lengths, widths, flavour.levels(), data,
                       padded(flavour, levels))


def middle(flavour_name, corner, table, sizes, kit=None):
    """Worst share over the sizes, the check levels and every bias of their windows."""
    flavour = lookup(flavour_name)
    levels = check_levels(flavour)
    worst = {"share": 0.0}
    runs = run_sizes(flavour_name, corner, sizes, levels, kit, CHECKED + ("is",))
    for w, length in sizes:
        direct, _ = runs[(w, length)]
        sized = table.at_size(w, length, list(CHECKED))
        for quantity in CHECKED:
            predicted = sized.grid(quantity)
            for position, level in enumerate(levels):
                measured = direct[quantity][position] * w
                count = measured.shape[1]
                found = shares(predicted[level, :, :count], measured, quantity, w, length)
                found = np.where(promised(flavour, level), found, 0.0)
                if found.max() > worst["share"]:
                    i, j = np.unravel_index(np.argmax(found), found.shape)
                    axis = flavour.vds_axis(flavour.levels()[level])
                    worst = {"share": float(found.max()), "quantity": quantity, "w": w, "l": length,
                             "vgs": float(flavour.vgs_axis(flavour.levels()[level])[i]), "vds": float(axis[j]),
                             "vbs": float(flavour.levels()[level])}
    return worst


def refine(flavour_name, corner, kit=None):
    """Sweeps of the grid sizes, then of each length and width that a middle check asks for.

    Lengths come first, checked at the widest and narrowest width and swept at every
    width. Widths follow inside each of the kit's W bins, checked at the bin-edge
    lengths and swept at every length.
    """
    flavour = lookup(flavour_name)
    lengths, widths = list(flavour.lengths), list(flavour.widths)
    per_size, overlaps = {}, {}

    def add(sizes):
        found = run_sizes(flavour_name, corner, sizes, None, kit)
        for size, (values, overlap) in found.items():
            per_size[size] = {q: [block.astype(np.float32) for block in blocks] for q, blocks in values.items()}
            overlaps[size] = overlap

    # one deck per length, every width on the same sources
    for length in lengths:
        add([(w, length) for w in widths])
    record = {"flavour": flavour_name, "corner": corner.name, "checks": [], "refused": []}
    # the table holds no length inside an L pair, so the pair's own interval is not checked
    inside = [(low, high) for low, high in zip(lengths[:-1], lengths[1:]) if (low, high) not in flavour.length_pairs]
    passes(flavour_name, corner, kit, record, per_size, add, "L", inside,
           lambda low, high: round((low + high) / 2, 5),
           lambda length: [(w, length) for w in check_widths(flavour)],
           lambda length: [(w, length) for w in widths])
    lengths = sorted({l for _, l in per_size})
    refused_lengths = joined(record["refused"])
    inside = [(low, high) for low, high in zip(widths[:-1], widths[1:])
              if not any(low + 1e-9 < edge < high - 1e-9 for edge in flavour.width_bins)]
    passes(flavour_name, corner, kit, record, per_size, add, "W", inside,
           lambda low, high: round(float(np.sqrt(low * high)), 4),
           lambda width: [(width, length) for length in check_lengths(flavour, refused_lengths)],
           lambda width: [(width, length) for length in lengths])
    record["lengths"] = lengths
    record["widths"] = sorted({w for w, _ in per_size})
    record["refused"] = joined(record["refused"])
    return per_size, overlaps, record


def passes(flavour_name, corner, kit, record, per_size, add, axis, intervals, middle_of, checked, added):
    for attempt in range(PASSES + 1):
        table = in_memory(flavour_name, corner, per_size, kit)
        following = []
        for low, high in intervals:
            value = middle_of(low, high)
            entry = {"axis": axis, "pass": attempt + 1, "low": low, "high": high, "middle": value}
            # the kit's model stops at some sizes (pfet_01v8_hvt at ss, "Pclm is not positive")
            try:
                worst = middle(flavour_name, corner, table, checked(value), kit)
            except ngspice.SimulationError as error:
                record["checks"].append({**entry, "share": None, "failed": failure(error)})
                record["refused"].append([axis, low, high, f"the run at {axis} {value:g} um fails: {failure(error)}"])
                continue
            record["checks"].append({**entry, **worst})
            if worst["share"] <= 1:
                continue
            if attempt == PASSES:
                error = worst["share"] * BOUNDS[worst["quantity"]] * SIZE_SHARE
                record["refused"].append(
                    [axis, low, high, f"{worst['quantity']} {100 * error:.1f} % off at W {worst['w']:g} um, "
                                      f"L {worst['l']:g} um, Vgs {worst['vgs']:g} V, Vds {worst['vds']:g} V, "
                                      f"Vbs {worst['vbs']:g} V"])
                continue
            try:
                add(added(value))
            except ngspice.SimulationError as error:
                record["refused"].append([axis, low, high, f"the sweep at {axis} {value:g} um fails: {failure(error)}"])
                continue
            following += [(low, value), (value, high)]
        intervals = following
        if not intervals:
            break


def failure(error):
    return str(error).splitlines()[0].split(" (run folder")[0]


def joined(refused):
    """Adjacent refused intervals of one axis as one range, with the reason of each part."""
    ranges = []
    for axis, low, high, reason in sorted(refused, key=lambda entry: (entry[0], entry[1])):
        part = f"{low:g} to {high:g} um, {reason}"
        if ranges and ranges[-1][0] == axis and abs(ranges[-1][2] - low) < 1e-9:
            ranges[-1] = [axis, ranges[-1][1], high, ranges[-1][3] + "; " + part]
        else:
            ranges.append([axis, low, high, part])
    return ranges


def _build_one(job):
    flavour_name, corner, folder = job
    started = time.time()
    clear_left_out(flavour_name, corner.name, folder)
    per_size, overlaps, record = refine(flavour_name, corner)
    path = write(flavour_name, corner, per_size, overlaps, record["refused"], folder)
    record["seconds"] = round(time.time() - started, 1)
    record["bytes"] = path.stat().st_size
    path.with_suffix(".grid.json").write_text(json.dumps(record, indent=1))
    return path


def build_all(flavour_names, corners, folder=None, workers=None):
    """One worker per flavour and corner, each refining its lengths and writing its table."""
    # the 5 V pair, the pfets and ss add the most sizes, and the longest job goes
    # first so that the pool ends together
    pairs = sorted([(name, corner, folder) for corner in corners for name in flavour_names],
                   key=lambda pair: (lookup(pair[0]).vmax < 5, lookup(pair[0]).polarity, pair[1].name != "ss"))
    workers = min(len(pairs), workers or ngspice.cores())
    if workers == 1:
        paths = [_build_one(pair) for pair in pairs]
    else:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            paths = list(pool.map(_build_one, pairs))
    return paths


def build(flavour_name, corner, folder=None):
    return build_all([flavour_name], [corner], folder, workers=1)[0]


def record(flavour_name, corner, folder=None):
    path = Path(folder or ngspice.BUILD / "devices") / f"{flavour_name}.{corner.name}.grid.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found; run 'eccap devices' first")
    return json.loads(path.read_text())
