import copy
import csv
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import ngspice
from ..kit import Kit, corner as corner_named
from . import behavioural, edges, playback, waveforms
from .csm import CsmError, capacitance_term

MOVE_BOUND = 0.1      # of each case's allowance, the most that a coupling at the floor may move it


def entries(model):
    """Names of the port matrix entries of a model, dQ(port)/dV(port)."""
    ports = ["in", "out"] + model.nodes
    return [f"{first}_from_{second}" for first in ports for second in ports]


def changes(model, entry, size):
    """{block: {term: offset}} that moves one matrix entry by size and leaves the rest: the
    first block that holds the entry takes it."""
    if entry not in entries(model):
        raise CsmError(f"{model.text}: no port matrix entry {entry}")
    first, second = entry.split("_from_")
    term = capacitance_term(first, second)
    for block in model.blocks:
        if term in model.tables[block.name]:
            return {block.name: {term: size}}
    raise CsmError(f"{model.text}: {entry} couples two nodes that no block joins")


def doubled(model, entry, size):
    """A copy of the model with one matrix entry grown by size in the sense of its AC value, as
    if a coupling of that size were doubled."""
    point = model.meta.get("ac")
    if not point or entry not in point.get("ac", {}):
        raise CsmError(f"{model.text}: no AC value of {entry} to give the sense of its coupling")
    value = point["ac"][entry]
    if not np.isfinite(value):
        raise CsmError(f"{model.text}: AC value of {entry} is not a number")
    signed = size if value >= 0 else -size
    found = copy.deepcopy(model)
    for block, offsets in changes(model, entry, signed).items():
        for term, offset in offsets.items():
            found.tables[block][term] = (found.tables[block][term].astype(float) + offset).astype(np.float32)
    return found


def moves(base, moved):
    """{case: (delay and slew move as a share of the case's allowance, overshoot move in V)} of
    one model's rows against the base model's rows, matched by case."""
    reference = {row.case: row for row in base}
    found = {}
    for row in moved:
        if row.case not in reference:
            raise CsmError(f"case {row.case} of the moved model has no row of the base model")
        before = reference[row.case]
        shares = []
        for figure in ("delay", "slew"):
            values = (getattr(before, f"{figure}_t"), getattr(before, f"{figure}_m"), getattr(row, f"{figure}_m"))
            if not all(np.isfinite(values)):
                shares.append(float("inf"))
                continue
            shares.append(abs(values[2] - values[1]) / edges.allowance(values[0]))
        overshoot = abs(row.overshoot_m_mv - before.overshoot_m_mv) * 1e-3
        found[row.case] = (max(shares), overshoot if np.isfinite(overshoot) else float("inf"))
    if set(found) != set(reference):
        missing = sorted(set(reference) - set(found))
        raise CsmError(f"the moved model has no row of {len(missing)} cases, {', '.join(missing[:3])}")
    return found


def worst_move(found):
    """(case, share of its allowance) of the greatest move, overshoot judged against its own bound."""
    if not found:
        raise CsmError("no moves to judge")

    def share(item):
        timing, overshoot = item[1]
        value = max(timing, overshoot / edges.OVERSHOOT_BOUND)
        return value if np.isfinite(value) else float("inf")
    case, pair = max(found.items(), key=share)
    return case, share((case, pair))


def measure(model, path, size, folder, header=None, netlist=None, kit=None):
    """Playback of the model and of a copy per matrix entry grown by size, the largest move of
    each entry's copy, and whether every move stays within MOVE_BOUND of its allowance."""
    kit = kit or Kit()
    corner = corner_named(model.corner)
    header = header if header is not None else ngspice.header(corner, kit)
    netlist = netlist if netlist is not None else kit.subckt(model.cell)
    lower, upper = kit.slew_thresholds(corner)
    cases = waveforms.read(playback.cases_path(model.cell), cell=model.cell, corner=model.corner)
    if not cases:
        raise CsmError(f"{model.text}: no playback cases at {model.corner}")
    folder = Path(folder)
    variants = [("base", model, Path(path))]
    for entry in entries(model):
        moved = doubled(model, entry, size)
        variants.append((entry, moved, behavioural.write(moved, folder / entry)))
    jobs, owners = [], []
    for name, variant, subcircuit_path in variants:
        subcircuit = behavioural.load(subcircuit_path)
        for edge in waveforms.EDGES:
            chosen = [case for case in cases if case.edge == edge]
            jobs.append((variant, subcircuit, chosen, header, netlist, kit, lower, upper,
                         folder / "runs" / f"{name}.{edge}"))
            owners.append(name)
    with ProcessPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as pool:
        results = list(pool.map(playback._play, jobs))
    rows = {}
    for name, found in zip(owners, results):
        rows.setdefault(name, []).extend(found)
    records = []
    for entry in entries(model):
        case, share = worst_move(moves(rows["base"], rows[entry]))
        records.append({"entry": entry, "size_af": size * 1e18, "worst_share": share, "case": case})
    return records


def write(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(records[0]))
        writer.writeheader()
        writer.writerows(records)
    return path
