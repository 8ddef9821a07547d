import hashlib
import json
from pathlib import Path

import numpy as np

from .. import ngspice
from ..cells import behavioural, edges, playback, waveforms
from ..cells.csm import Currents, initial_levels, node_levels, state_words, table_matrix

PASSES = 4             # splitting passes after the kit's grid
MOST_POINTS = 15       # values of one index
MARGIN = 0.9           # share of the bound left to the CSM and the interpolation together
STEP_SHARE = 0.9       # of a split cell's error, that its parts still miss by at a step
FIGURES = ("delay", "transition")
TAIL_SLEWS = waveforms.TAIL_SLEWS
START = waveforms.START
VALUES_CACHE = "nldm"  # folder under the cache of the measured values of each session


class NldmError(RuntimeError):
    pass


class PointError(NldmError):
    """A point whose output never crossed a threshold, or whose model left its tables."""


def output_edge(sense, input_edge):
    if input_edge not in waveforms.EDGES:
        raise NldmError(f"an edge is rise or fall, not {input_edge!r}")
    if sense == "positive_unate":
        return input_edge
    if sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise NldmError(f"an arc is negative_unate or positive_unate, not {sense!r}")


def input_edge(sense, output):
    return output_edge(sense, output)


def fraction(worst_share):
    """Share of the bound left to the interpolation by the arc's worst playback error."""
    if worst_share is None or not np.isfinite(worst_share) or worst_share < 0:
        raise NldmError(f"worst playback share {worst_share!r} is not a share of the bound")
    return MARGIN - worst_share


def allowance(value, share_left):
    return edges.allowance(value) * share_left


# REFINEMENT

def middle(low, high):
    return (low + high) / 2


def cells_of(slews, loads):
    return [(s0, s1, l0, l1) for s0, s1 in zip(slews, slews[1:]) for l0, l1 in zip(loads, loads[1:])]


def share_of(run_value, corners, share_left):
    """Worst |bilinear - run| over the figures at a point, as a share of the allowance there."""
    if share_left <= 0:
        return float("inf"), FIGURES[0], float("nan")
    worst = (-1.0, FIGURES[0], 0.0)
    for figure in FIGURES:
        interpolated = float(np.mean([corner[figure] for corner in corners]))
        error = interpolated - run_value[figure]
        share = abs(error) / allowance(run_value[figure], share_left)
        if share > worst[0]:
            worst = (share, figure, error)
    return worst


def cell_share(values, cell, share_left):
    s0, s1, l0, l1 = cell
    corners = [values[(s, l)] for s in (s0, s1) for l in (l0, l1)]
    return share_of(values[(middle(s0, s1), middle(l0, l1))], corners, share_left)


def edge_shares(values, cell, share_left):
    """Worst share at the middles of the cell's two edges along each index."""
    s0, s1, l0, l1 = cell
    along_slew = max(share_of(values[(middle(s0, s1), l)], [values[(s0, l)], values[(s1, l)]], share_left)[0]
                     for l in (l0, l1))
    along_load = max(share_of(values[(s, middle(l0, l1))], [values[(s, l0)], values[(s, l1)]], share_left)[0]
                     for s in (s0, s1))
    return along_slew, along_load


def lagrange(xs, ys, at):
    total = 0.0
    for index, (x, y) in enumerate(zip(xs, ys)):
        weight = 1.0
        for other, z in enumerate(xs):
            if other != index:
                weight *= (at - z) / (x - z)
        total += weight * y
    return total


def bent_shares(values, cell, slews, loads, share_left):
    """Worst share at the middles of the cell's edges along each index, from the parabola
    through each edge's ends and a neighbouring grid value, or None where an index has no
    neighbour. No run is made."""
    s0, s1, l0, l1 = cell
    found = []
    for axis, (low, high), others, at in ((slews, (s0, s1), (l0, l1), lambda x, o: (x, o)),
                                          (loads, (l0, l1), (s0, s1), lambda x, o: (o, x))):
        index = axis.index(low)
        neighbours = [axis[index - 1]] if index > 0 else []
        neighbours += [axis[index + 2]] if index + 2 < len(axis) else []
        if not neighbours:
            return None
        worst = 0.0
        for other in others:
            for neighbour in neighbours:
                xs = [low, high, neighbour]
                predicted = {figure: lagrange(xs, [values[at(x, other)][figure] for x in xs], middle(low, high))
                             for figure in FIGURES}
                ends = [values[at(low, other)], values[at(high, other)]]
                worst = max(worst, share_of(predicted, ends, share_left)[0])
        found.append(worst)
    return tuple(found)


def edge_points(cell):
    s0, s1, l0, l1 = cell
    return [(middle(s0, s1), l0), (middle(s0, s1), l1), (s0, middle(l0, l1)), (s1, middle(l0, l1))]


def stepped(checks, parent, cells):
    """Whether the parts of a split cell miss by STEP_SHARE of its own error or more."""
    s0, s1, l0, l1 = parent
    parts = [cell for cell in cells if s0 <= cell[0] and cell[1] <= s1 and l0 <= cell[2] and cell[3] <= l1]
    if not parts or tuple(parent) in parts:
        return False
    return max(abs(checks[cell][2]) for cell in parts) >= STEP_SHARE * abs(checks[tuple(parent)][2])


def quota(room, passes_left):
    """Values an index may gain in this pass, so that the later passes keep their share."""
    return -(-max(room, 0) // max(passes_left, 1))


def refine(run, slews, loads, share_left, passes=PASSES, most=MOST_POINTS):
    """Index values and the values at every grid point and cell middle. The grid cells whose
    middle runs miss bilinear interpolation by more than their allowance are taken worst
    first. For each, the misses at the middles of its edges are found from a parabola
    through a neighbouring grid value (or run, on an index with no neighbour), and the
    index whose edges miss more is split at the cell's middle (both, when both miss),
    until each index has taken its quota of the pass. run(points) gives
    {point: {figure: value}} for (slew, load) points."""
    slews, loads = sorted(slews), sorted(loads)
    values, checks, record = {}, {}, []

    def measure(points):
        wanted = list(dict.fromkeys(point for point in points if point not in values))
        if wanted:
            values.update(run(wanted))

    for number in range(passes + 1):
        cells = cells_of(slews, loads)
        unchecked = [cell for cell in cells if cell not in checks]
        measure([(s, l) for s in slews for l in loads] + [(middle(c[0], c[1]), middle(c[2], c[3])) for c in unchecked])
        for cell in unchecked:
            checks[cell] = cell_share(values, cell, share_left)
        missing = sorted((cell for cell in cells if checks[cell][0] > 1), key=lambda cell: (-checks[cell][0], cell))
        if not missing or number == passes or share_left <= 0:
            break
        # The worst cell is split first in every pass. When its parts miss by nearly as
        # much as it did, it holds a step in the values that splitting cannot mend.
        if record and stepped(checks, record[-1]["cell"], cells):
            record[-1]["stalled"] = True
            break
        room = (quota(most - len(slews), passes - number), quota(most - len(loads), passes - number))
        taken = missing[:2 * sum(room)]
        bent = {cell: bent_shares(values, cell, slews, loads, share_left) for cell in taken}
        measure([point for cell in taken if bent[cell] is None for point in edge_points(cell)])
        split_slews, split_loads = [], []
        for cell in taken:
            along_slew, along_load = bent[cell] or edge_shares(values, cell, share_left)
            if (along_slew >= along_load or along_slew > 1) and len(split_slews) < room[0] \
                    and cell[:2] not in split_slews:
                split_slews.append(cell[:2])
            if (along_load >= along_slew or along_load > 1) and len(split_loads) < room[1] \
                    and cell[2:] not in split_loads:
                split_loads.append(cell[2:])
        added_slews = [middle(*interval) for interval in split_slews]
        added_loads = [middle(*interval) for interval in split_loads]
        record.append({"pass": number + 1, "missed": len(missing), "worst": checks[missing[0]][0],
                       "cell": list(missing[0]), "slews_added": added_slews, "loads_added": added_loads})
        if not added_slews and not added_loads:
            break
        slews, loads = sorted(slews + added_slews), sorted(loads + added_loads)

    cells = cells_of(slews, loads)
    misses = sorted(((cell, checks[cell]) for cell in cells if checks[cell][0] > 1), key=lambda item: -item[1][0])
    worst = max(cells, key=lambda cell: checks[cell][0])
    return {"slews": slews, "loads": loads,
            "delay": [[values[(s, l)]["delay"] for l in loads] for s in slews],
            "transition": [[values[(s, l)]["transition"] for l in loads] for s in slews],
            "middles": [[middle(*cell[:2]), middle(*cell[2:]), values[(middle(*cell[:2]), middle(*cell[2:]))]["delay"],
                         values[(middle(*cell[:2]), middle(*cell[2:]))]["transition"], checks[cell][0]] for cell in cells],
            "passes": record, "runs": len(values), "share_left": share_left,
            "worst_cell": {"cell": list(worst), "share": checks[worst][0], "figure": checks[worst][1],
                           "error": checks[worst][2]},
            "misses": [{"cell": list(cell), "share": share, "figure": figure, "error": error}
                       for cell, (share, figure, error) in misses]}


# NGSPICE RUNS OF THE CSM
# ngspice reads every table file of a model again at each tran (0.8 s for the 8 MB of a
# table3d arc), and a tran with one instance of the model per point runs many times
# slower than the instances would alone. So a session is one tran of one instance that
# plays its points one window after another. Before each window a hold forces the
# output and every series node to its DC start through switches and attaches that
# window's load, and the circuit then runs free for START before the ramp, as a tran
# of its own would after its operating point.

HOLD = 50e-12            # s, before each window
RESET = 10e-12           # s, the input's ramp back at the start of a hold
EDGE = 1e-12             # s, of each switch's control
START_TOLERANCE = 0.01   # V, output and series nodes against their DC start as a window opens
AFTER_RAMPS = 1          # breakpoints after a ramp, for this many ramps
SETTLE_TIMES = 6         # of the swing time at the drive current, in a short tail
SHORTEST_TAIL = 100e-12  # s
MOST_STEP_TAILS = 2000   # the longest step, as a share of the tail
SWITCH = ".model eccap_switch sw vt=0.5 vh=0 ron=1e-3 roff=1e15"


def point_case(model, edge, slew, load, lower, upper, tail):
    ramp = slew / (upper - lower)
    return waveforms.Case(model.cell, model.corner, f"s{slew:.6e}_l{load:.6e}", "ramp", edge, slew, 0.0, load, 0.0,
                          START, START + ramp + tail, lower, upper)


def settling(model, edge):
    """Seconds per farad for the output to swing at the drive current of the switched
    network, and the output's own capacitance with the series nodes', at half the supply."""
    levels = (0.0, model.vdd) if edge == "rise" else (model.vdd, 0.0)
    voltages = {"in": levels[1], "out": model.vdd / 2}
    voltages.update(node_levels(model, levels[1], model.vdd / 2) if model.nodes else {})
    drawn = abs(Currents(model).at(voltages)[0]["out"])
    if not np.isfinite(drawn) or drawn <= 0:
        raise NldmError(f"{model.text}: the switched network draws no current at half the supply")
    terms = table_matrix(model, voltages)
    own = sum(abs(terms[f"{node}_from_{node}"]) for node in ["out"] + model.nodes)
    return model.vdd / drawn, own


def tails(model, edge, points, tail):
    """A tail for each point: SETTLE_TIMES its swing time at the drive current with its
    load and the model's own capacitance, at least SHORTEST_TAIL, at most the full tail."""
    per_farad, own = settling(model, edge)
    return [min(tail, max(SHORTEST_TAIL, SETTLE_TIMES * per_farad * (load + own))) for _, load in points]


def frames_of(points, lower, upper, spans):
    """(hold start, opening, ramp, end) of each point's window, in the order given, with
    the tail of each from spans. The forcing ends START before the opening, as a tran of
    its own starts that long after its operating point."""
    frames, time = [], 0.0
    for (slew, _), span in zip(points, spans):
        ramp = slew / (upper - lower)
        opening = time + HOLD + START
        frames.append((time, opening, ramp, opening + ramp + span))
        time = opening + ramp + span
    return frames


def _pwl(corners):
    return " ".join(f"{time!r} {volts:.6g}" for time, volts in corners)


def input_corners(levels, frames):
    """The input: back to its start level in each hold, then the window's ramp, with flat
    corners after it that keep the steps short while a fast output switches."""
    first, last = levels
    corners = [(0.0, first)]
    for index, (hold, opening, ramp, end) in enumerate(frames):
        if index:
            corners += [(hold + RESET, first)]
        step = ramp / playback.PIECES
        corners += [(opening + step * k, first + (last - first) * k / playback.PIECES)
                    for k in range(playback.PIECES + 1)]
        corners += [(opening + ramp + step * k, last) for k in range(1, AFTER_RAMPS * playback.PIECES + 1)
                    if ramp + step * k < end - opening]
        corners.append((end, last))
    return corners


def control_corners(spans):
    """1 V over each (start, stop) span, 0 V between them."""
    merged = []
    for start, stop in spans:
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], stop)
        else:
            merged.append((start, stop))
    corners = [(0.0, 1.0 if merged and merged[0][0] == 0.0 else 0.0)]
    for start, stop in merged:
        if start > 0.0:
            corners += [(start, 0.0), (start + EDGE, 1.0)]
        corners += [(stop - EDGE, 1.0), (stop, 0.0)]
    return corners


def vectors(model):
    return ["drive", "out"] + [f"xcsm.{node}" for node in model.nodes]


def starts(model, edge):
    """The input's levels, and the output and series nodes at DC before the edge."""
    levels = (0.0, model.vdd) if edge == "rise" else (model.vdd, 0.0)
    final = output_edge(model.sense, edge)
    vout, roots = initial_levels(model, levels[0], model.vdd if final == "fall" else 0.0)
    return levels, vout, roots


def deck(model, subcircuit, edge, points, lower, upper, tail, spans=None):
    frames = frames_of(points, lower, upper, spans or [tail] * len(points))
    levels, vout, roots = starts(model, edge)
    lines = [f"vdrive drive 0 pwl({_pwl(input_corners(levels, frames))})",
             f"xcsm drive out vpwr vgnd {behavioural.subckt_name(model)}", SWITCH,
             f"vhold hold 0 pwl({_pwl(control_corners([(frame[0], frame[0] + HOLD) for frame in frames]))})",
             f"vforce_out force_out 0 {vout:.9g}", "sforce_out out force_out hold 0 eccap_switch"]
    for index, (node, level) in enumerate(roots.items()):
        lines += [f"vforce{index} force{index} 0 {level:.9g}",
                  f"sforce{index} xcsm.{node} force{index} hold 0 eccap_switch"]
    loads = sorted({load for _, load in points})
    for index, load in enumerate(loads):
        spans = [(frame[0], frame[3]) for frame, (_, other) in zip(frames, points) if other == load]
        lines += [f"vattach{index} attach{index} 0 pwl({_pwl(control_corners(spans))})",
                  f"sload{index} out load{index} attach{index} 0 eccap_switch", f"cload{index} load{index} 0 {load:.6g}"]
    shortest = min(slew for slew, _ in points) / (upper - lower)
    return ngspice.render(
        "nldm.sp", cell=model.cell, pin=model.pin, output=model.output, state=state_words(model.state), edge=edge,
        corner=model.corner, subcircuit=subcircuit, vdd=f"{model.vdd:g}", instances="\n".join(lines),
        step=f"{shortest / playback.STEPS_PER_RAMP:.4g}", stop=f"{frames[-1][3]!r}",
        most=f"{tail / MOST_STEP_TAILS:.4g}",
        vectors=" ".join(f"v({name})" for name in vectors(model))), \
        (frames, vout, roots)


def values_cache(text, lower, upper, sense, reaches):
    """Measured values of a session are kept in place of its waveforms, under a key of the
    deck, of the code that measures them and of what the deck does not hold."""
    bounds = " ".join(f"{node}:{low:.6g}:{high:.6g}" for node, (low, high) in sorted(reaches.items()))
    key = hashlib.sha256((ngspice.cache_key(text) + f" {lower:g} {upper:g} {sense} {bounds} ").encode()
                         + CODE).hexdigest()
    return ngspice.BUILD / "cache" / VALUES_CACHE / f"{key}.json"


# the code as it was imported, which a file edited during a run does not change
CODE = b"".join(Path(module.__file__).read_bytes() for module in (edges, behavioural)) + Path(__file__).read_bytes()


def measured(model, label, values, frame, vout, roots, lower, upper, final):
    """Delay and transition of one window, or the reason it has none."""
    _, begin, _, end = frame
    time = values["time"]
    inside = (time >= begin) & (time <= end)
    window = {name: series[inside] for name, series in values.items()}
    opened = {name: float(np.interp(begin, time, series)) for name, series in values.items() if name != "time"}
    reasons = []
    if abs(opened["out"] - vout) > START_TOLERANCE:
        reasons.append(f"output opened its window at {opened['out']:.4f} V, not {vout:.4f} V")
    for node, root in roots.items():
        if abs(opened[node] - root) > START_TOLERANCE:
            reasons.append(f"series node {node} opened its window at {opened[node]:.4f} V, not its root {root:.4f} V")
    outside = behavioural.excursions(label, {
        f"{model.pin} (Vin)": (float(window["drive"].min()), float(window["drive"].max())),
        f"{model.output} (Vout)": (float(window["out"].min()), float(window["out"].max()))}, model.reach("in"))
    for node in model.nodes:
        outside += behavioural.excursions(label, {f"{node} (series node)": (
            float(window[node].min()), float(window[node].max()))}, model.reach(node))
    found = edges.measure(window["time"] - begin, window["drive"], window["out"], model.vdd, lower, upper, final)
    if found.missing and not reasons and not outside:
        return {"reason": f"{label}: {'; '.join(reason for _, reason in found.missing)}", "short": True}
    reasons += [reason for _, reason in found.missing] + outside
    if reasons:
        return {"reason": f"{label}: {'; '.join(reasons)}"}
    return {"delay": found.delay, "transition": found.slew}


def session(model, subcircuit, edge, points, lower, upper, tail, folder=None, short=True):
    """{(slew, load): {figure: value}} of one ngspice process that runs the points, each
    with a tail cut to its load. A point whose output has not crossed a threshold within
    it is run again with the full tail."""
    points = sorted(dict.fromkeys(points), key=lambda point: (point[1], point[0]))
    spans = tails(model, edge, points, tail) if short else None
    text, (frames, vout, roots) = deck(model, subcircuit, edge, points, lower, upper, tail, spans)
    reaches = {node: model.reach(node) for node in ["in", "out"] + model.nodes}
    stored = values_cache(text, lower, upper, model.sense, reaches)
    final = output_edge(model.sense, edge)
    if stored.is_file():
        found = json.loads(stored.read_text())
    else:
        names = ["time"] + vectors(model)
        try:
            result = ngspice.run(text, [f"0/{name}" for name in names], folder=folder, use_cache=False)
        except ngspice.SimulationError as error:
            raise NldmError(f"{model.text} input {edge}: NLDM run failed: {error}") from None
        values = {"time": result["0/time"], "drive": result["0/drive"], "out": result["0/out"]}
        values.update({node: result[f"0/xcsm.{node}"] for node in model.nodes})
        found = []
        for (slew, load), frame in zip(points, frames):
            label = f"{model.text} input {edge}, slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
            found.append([slew, load, measured(model, label, values, frame, vout, roots, lower, upper, final)])
        stored.parent.mkdir(parents=True, exist_ok=True)
        stored.write_text(json.dumps(found))
    measured_points = {(slew, load): record for slew, load, record in found}
    again = [point for point, record in measured_points.items() if record.get("short")]
    if again and short:
        measured_points.update(session(model, subcircuit, edge, again, lower, upper, tail,
                                       Path(folder) / "full" if folder else None, short=False))
    for record in measured_points.values():
        if "reason" in record:
            raise PointError(record["reason"])
    return measured_points


# ONE ARC AND EDGE

def worst_share(rows, model):
    """The arc's worst playback share over both edges, from the build's playback rows."""
    own = [row for row in rows if row.arc == f"{model.pin}->{model.output}" and row.state == state_words(model.state)]
    if not own:
        raise NldmError(f"{model.text}: no playback rows; run 'eccap playback' first")
    return playback.worst(own)[0].share


def table_path(cell_name, corner_name, name, output, folder=None):
    return Path(folder or ngspice.BUILD / "nldm") / cell_name / corner_name / f"{name}.{output}.json"


def build(model, subcircuit, output, slews, loads, lower, upper, worst, folder=None, passes=PASSES):
    """The refined delay and transition tables of an arc's output edge, or its miss."""
    edge = input_edge(model.sense, output)
    tail = TAIL_SLEWS * max(slews)
    share_left = fraction(worst)
    count = [0]

    def run(points):
        count[0] += 1
        run_folder = Path(folder) / f"session{count[0]}" if folder else None
        return session(model, subcircuit, edge, points, lower, upper, tail, run_folder)

    record = {"cell": model.cell, "corner": model.corner, "model": model.name, "arc": f"{model.pin}->{model.output}",
              "state": state_words(model.state), "sense": model.sense, "output": output, "input": edge,
              "playback_share": worst, "kit_slews": list(slews), "kit_loads": list(loads), "thresholds": [lower, upper]}
    try:
        record.update(refine(run, slews, loads, share_left, passes=passes))
    except PointError as error:
        record["reason"] = str(error)
        return record
    record["sessions"] = count[0]
    if share_left <= 0:
        record["reason"] = (f"output {output}: worst playback share {worst:.3f} leaves no interpolation allowance "
                            f"of {MARGIN:g}")
    elif record["misses"]:
        worst_miss = record["misses"][0]
        s0, s1, l0, l1 = worst_miss["cell"]
        stalled = " (the last did not lower the worst miss)" if record["passes"] and record["passes"][-1].get("stalled") \
            else ""
        record["reason"] = (f"output {output}: {len(record['misses'])} grid cells miss after {len(record['passes'])} "
                            f"passes{stalled}, worst {worst_miss['figure']} {worst_miss['error'] * 1e12:+.3f} ps, "
                            f"{worst_miss['share']:.2f} of its allowance, between slews {s0 * 1e12:.4g} and "
                            f"{s1 * 1e12:.4g} ps and loads {l0 * 1e15:.4g} and {l1 * 1e15:.4g} fF")
    return record


def save(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def load(path):
    path = Path(path)
    if not path.is_file():
        raise NldmError(f"no NLDM table {path}; run 'eccap liberty' first")
    try:
        record = json.loads(path.read_text())
        slews, loads = record["slews"], record["loads"]
        for figure in FIGURES:
            values = np.asarray(record[figure], dtype=float)
            if values.shape != (len(slews), len(loads)) or not np.all(np.isfinite(values)):
                raise ValueError(f"{figure} is not {len(slews)} by {len(loads)} finite values")
        if np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
            raise ValueError("an index does not rise")
    except (ValueError, KeyError, TypeError) as error:
        raise NldmError(f"NLDM table {path} is cut short or garbled ({error})") from None
    return record


def written(cell_name, corner_name, folder=None):
    """Tables of a cell at a corner that the build wrote, by model name and output edge."""
    place = table_path(cell_name, corner_name, "x", "rise", folder).parent
    return {tuple(path.name.split(".")[:2]): load(path) for path in sorted(place.glob("*.json"))}


# BUILD GATE

PREFIX = "release2:nldm:"


def pending_key(record):
    return f"{PREFIX}{record['cell']}:{record['corner']}:{record['model']}:{record['output']}"


def leave_out(record, folder=None):
    """Writes a missed table aside with its reason, so that the Liberty writer never reads it."""
    path = table_path(record["cell"], record["corner"], record["model"], record["output"], folder)
    aside = path.parent / "left_out"
    aside.mkdir(parents=True, exist_ok=True)
    save(record, aside / path.name)
    (aside / f"{record['model']}.{record['output']}.reason").write_text(record["reason"] + "\n")


def left_out(cell_name, corner_name, folder=None):
    """{pending key: reason} of the tables of a cell and corner that the gate left out."""
    aside = table_path(cell_name, corner_name, "x", "rise", folder).parent / "left_out"
    found = {}
    for path in sorted(aside.glob("*.reason")):
        model, output = path.name.split(".")[:2]
        found[f"{PREFIX}{cell_name}:{corner_name}:{model}:{output}"] = path.read_text().strip()
    return found
