import concurrent.futures
import json
from pathlib import Path

import numpy as np

from .. import ngspice
from .holdout import BOUNDS, floor
from .sweep import QUANTITIES, lookup, meta_of, padded, run_size, stack, write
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


def shares(table_values, direct_values, quantity, w, l):
    """|table - direct| over the larger of |direct| and the floor, as a share of the size's part of the bound."""
    table_values, direct_values = np.asarray(table_values, float), np.asarray(direct_values, float)
    held = np.isfinite(direct_values)
    if not np.array_equal(held, np.isfinite(table_values)):
        raise ngspice.SimulationError(f"{quantity}: table and direct values differ in which points they hold")
    denominator = np.maximum(np.abs(direct_values), floor(quantity, w, l))
    return np.where(held, np.abs(table_values - direct_values) / denominator, 0.0) / (BOUNDS[quantity] * SIZE_SHARE)


def in_memory(flavour_name, corner, per_size, kit=None):
    flavour = lookup(flavour_name)
    levels = list(range(len(flavour.levels())))
    lengths, widths, data = stack(flavour, levels, per_size, sorted(per_size), CHECKED, dtype=float)
    return DeviceTable(meta_of(flavour_name, corner, kit), lengths, widths, flavour.levels(), data,
                       padded(flavour, levels))


def middle(flavour_name, corner, table, length, kit=None):
    """Worst share over the check widths, levels and every bias of their windows at one length."""
    flavour = lookup(flavour_name)
    levels = check_levels(flavour)
    worst = {"share": 0.0}
    for w in check_widths(flavour):
        direct, _ = run_size(flavour_name, corner, w, length, levels, kit, CHECKED)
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
                    worst = {"share": float(found.max()), "quantity": quantity, "w": w,
                             "vgs": float(flavour.vgs_axis(flavour.levels()[level])[i]), "vds": float(axis[j]),
                             "vbs": float(flavour.levels()[level])}
    return worst


def refine(flavour_name, corner, kit=None):
    """Sweeps of the bin-edge lengths and of each length that a middle check asks for."""
    flavour = lookup(flavour_name)
    per_size, overlaps = {}, {}

    def add(length):
        found = {}
        for w in flavour.widths:
            values, overlap = run_size(flavour_name, corner, w, length, None, kit)
            found[w] = ({q: [block.astype(np.float32) for block in blocks] for q, blocks in values.items()}, overlap)
        for w, (values, overlap) in found.items():
            per_size[(w, length)] = values
            overlaps[(w, length)] = overlap

    for length in flavour.lengths:
        add(length)
    intervals = list(zip(flavour.lengths[:-1], flavour.lengths[1:]))
    record = {"flavour": flavour_name, "corner": corner.name, "checks": [], "refused": []}
    for attempt in range(PASSES + 1):
        table = in_memory(flavour_name, corner, per_size, kit)
        following = []
        for low, high in intervals:
            length = round((low + high) / 2, 5)
            try:
                worst = middle(flavour_name, corner, table, length, kit)
                record["checks"].append({"pass": attempt + 1, "low": low, "high": high, "length": length, **worst})
                if worst["share"] <= 1:
                    continue
                if attempt == PASSES:
                    error = worst["share"] * BOUNDS[worst["quantity"]] * SIZE_SHARE
                    record["refused"].append(
                        [low, high, f"{worst['quantity']} {100 * error:.1f} % off at L {length:g} um, W {worst['w']:g} um, "
                                    f"Vgs {worst['vgs']:g} V, Vds {worst['vds']:g} V, Vbs {worst['vbs']:g} V"])
                    continue
                add(length)
            except ngspice.SimulationError as error:
                # the kit's model stops at some sizes (pfet_01v8_hvt at ss, "Pclm is not positive")
                reason = str(error).splitlines()[0]
                record["checks"].append({"pass": attempt + 1, "low": low, "high": high, "length": length,
                                         "share": None, "failed": reason})
                record["refused"].append([low, high, f"the kit's model fails at L {length:g} um: {reason}"])
                continue
            following += [(low, length), (length, high)]
        intervals = following
        if not intervals:
            break
    record["lengths"] = sorted({l for _, l in per_size})
    record["refused"] = joined(record["refused"])
    return per_size, overlaps, record


def joined(refused):
    """Adjacent refused intervals as one range, with the reason of each part."""
    ranges = []
    for low, high, reason in sorted(refused, key=lambda entry: entry[0]):
        part = f"{low:g} to {high:g} um, {reason}"
        if ranges and abs(ranges[-1][1] - low) < 1e-9:
            ranges[-1] = [ranges[-1][0], high, ranges[-1][2] + "; " + part]
        else:
            ranges.append([low, high, part])
    return ranges


def _build_one(job):
    flavour_name, corner, folder = job
    per_size, overlaps, record = refine(flavour_name, corner)
    path = write(flavour_name, corner, per_size, overlaps, [tuple(entry) for entry in record["refused"]], folder)
    path.with_suffix(".grid.json").write_text(json.dumps(record, indent=1))
    return path


def build_all(flavour_names, corners, folder=None, workers=None):
    """One worker per flavour and corner, each refining its lengths and writing its table."""
    pairs = [(name, corner, folder) for corner in corners for name in flavour_names]
    workers = min(len(pairs), workers or ngspice.cores())
    if workers == 1:
        return [_build_one(pair) for pair in pairs]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_build_one, pairs))


def build(flavour_name, corner, folder=None):
    return build_all([flavour_name], [corner], folder, workers=1)[0]


def record(flavour_name, corner, folder=None):
    path = Path(folder or ngspice.BUILD / "devices") / f"{flavour_name}.{corner.name}.grid.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found; run 'eccap devices' first")
    return json.loads(path.read_text())
