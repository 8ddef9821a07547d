import csv
import hashlib
import json
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..kit import Kit, corner as corner_named
from . import behavioural, edges, waveforms
from .bench import RAILS
from .csm import CsmError, Model, initial_levels as csm_initial, model_path, state_words

IDEAL = 1e-3          # ohm, the driver resistance of the cases driven by an ideal source
POINTS = 2000         # transient steps asked for over a case
PIECES = 50           # breakpoints along each sloped part of the input
STEPS_PER_RAMP = 10   # the longest step, as a share of the input's ramp
VECTORS = ("drive", "in_m", "out_t", "out_m")
ROWS_CACHE = "playback"   # folder under the cache of the measured rows of each deck
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


@dataclass
class Row:
    cell: str
    corner: str
    arc: str
    state: str
    case: str
    kind: str
    edge: str
    delay_t: float
    delay_m: float
    slew_t: float
    slew_m: float
    overshoot_t_mv: float
    overshoot_m_mv: float
    delay_share: float
    slew_share: float
    overshoot_error_mv: float
    missed: str
    outside: str = ""    # where a port or node of the model left its table

    @property
    def share(self):
        # a figure that is not a number counts as the worst, in either order
        values = (self.delay_share, self.slew_share)
        return float("inf") if not all(np.isfinite(values)) else max(values)

    def fails(self):
        return (bool(self.missed) or bool(self.outside) or self.share > 1 or not np.isfinite(self.overshoot_error_mv)
                or abs(self.overshoot_error_mv) > edges.OVERSHOOT_BOUND * 1e3)


def cases_path(cell_name):
    return CASES / f"playback_{cell_name}.csv"


def cell_ports(kit, cell_name, model):
    """Nodes of the transistor side, in the kit's port order."""
    nodes = {model.pin: "in_t", model.output: "out_t", **RAILS}
    nodes.update({pin: f"side_{pin.lower()}" for pin, _ in model.state})
    return " ".join(nodes[port] for port in kit.ports(cell_name))


def source_points(case, vdd, pieces=None):
    """The input's corners with each sloped part cut into pieces. Every corner is a
    breakpoint of ngspice's step control, so the steps stay short while the input moves,
    where the output's overshoot is made, and long in the tail."""
    pieces = pieces or PIECES
    corners = case.points(vdd)
    found = [corners[0]]
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        count = pieces if v1 != v0 else 1
        found += [(t0 + (t1 - t0) * k / count, v0 + (v1 - v0) * k / count) for k in range(1, count + 1)]
    return found


def pwl(points):
    return " ".join(f"{time:.6e} {voltage:.6g}" for time, voltage in points)


def node_vectors(model):
    return [f"xcsm.{node}" for node in model.nodes]


def deck(model, subcircuit, cases, header, netlist, kit):
    runs = []
    vectors = list(VECTORS) + node_vectors(model)
    for case in cases:
        resistance = case.resistance or IDEAL
        step = min(case.stop / POINTS, case.ramp_time / STEPS_PER_RAMP)
        runs += [f"alter @vdrive[pwl] = [ {pwl(source_points(case, model.vdd))} ]",
                 f"alter rdrive_t = {resistance:g}", f"alter rdrive_m = {resistance:g}",
                 f"alter cload_t = {case.load:.6g}", f"alter cload_m = {case.load:.6g}",
                 f"tran {step:.4g} {case.stop:.6g} 0 {step:.4g}",
                 "write result.raw " + " ".join(f"v({name})" for name in vectors)]
    sides = "\n".join(f"vside_{pin.lower()} side_{pin.lower()} 0 {model.vdd * level:g}" for pin, level in model.state)
    if model.nodes:
        # the series nodes start at the roots of their node currents, which the op would
        # find anywhere in the band of a few pA where a stack is off
        start = cases[0].points(model.vdd)[0][1]
        final = cases[0].final_output(model.sense)
        vout, levels = csm_initial(model, start, model.vdd if final == "fall" else 0.0)
        sides += "\n" + "\n".join(f".ic v(xcsm.{node})={level:.6g}" for node, level in levels.items())
    return ngspice.render(
        "playback.sp", cell=model.cell, pin=model.pin, output=model.output, state=state_words(model.state),
        edge=cases[0].edge, corner=model.corner, header=header, netlist=netlist, subcircuit=subcircuit,
        vdd=f"{model.vdd:g}", source=f"pwl({pwl(source_points(cases[0], model.vdd))})", sides=sides, resistance=f"{IDEAL:g}",
        ports=cell_ports(kit, model.cell, model), cell_name=kit.cell_name(model.cell),
        csm=behavioural.subckt_name(model), load=f"{cases[0].load:.6g}", runs="\n".join(runs))


def play(model, subcircuit, cases, header, netlist, kit, lower, upper, folder=None):
    """Rows of one model against the transistor netlist, one ngspice run for the cases given."""
    label = f"{model.text} input {cases[0].edge}"
    text = deck(model, subcircuit, cases, header, netlist, kit)
    vectors = ("time",) + VECTORS + tuple(node_vectors(model))
    wanted = [f"{index}/{name}" for index in range(len(cases)) for name in vectors]
    reaches = {node: model.reach(node) for node in ["in", "out"] + model.nodes}
    stored = rows_cache(text, lower, upper, model.sense, cases, reaches)
    if stored.is_file():
        return [Row(**record) for record in json.loads(stored.read_text())]
    try:
        result = ngspice.run(text, wanted, folder=folder, use_cache=False)
    except ngspice.SimulationError as error:
        raise CsmError(f"{label}: playback run failed: {error}") from None
    rows = []
    for index, case in enumerate(cases):
        values = {name: result[f"{index}/{name}"] for name in vectors}
        # a model whose port or node left its table fails the case, and its figures are kept
        outside = behavioural.excursions(f"{label}, case {case.name}", {
            f"{model.pin} (Vin)": (float(values["in_m"].min()), float(values["in_m"].max())),
            f"{model.output} (Vout)": (float(values["out_m"].min()), float(values["out_m"].max()))}, model.reach("in"))
        for node in model.nodes:
            name = f"xcsm.{node}"
            outside += behavioural.excursions(f"{label}, case {case.name}", {
                f"{name} (series node)": (float(values[name].min()), float(values[name].max()))}, model.reach(node))
        final = case.final_output(model.sense)
        sides = [edges.measure(values["time"], values["drive"], values[output], model.vdd, lower, upper, final)
                 for output in ("out_t", "out_m")]
        comparison = edges.compare(*sides)
        rows.append(Row(
            model.cell, model.corner, f"{model.pin}->{model.output}", state_words(model.state), case.name,
            case.kind, case.edge, nan(sides[0].delay), nan(sides[1].delay), nan(sides[0].slew), nan(sides[1].slew),
            sides[0].overshoot * 1e3, sides[1].overshoot * 1e3, comparison.delay_share, comparison.slew_share,
            comparison.overshoot_error * 1e3, "; ".join(comparison.reasons), "; ".join(outside)))
    stored.parent.mkdir(parents=True, exist_ok=True)
    stored.write_text(json.dumps([asdict(row) for row in rows]))
    return rows


def rows_cache(text, lower, upper, sense, cases, reaches=None):
    """The measured rows of a deck are kept in place of its waveforms, under a key of the deck
    as ngspice reads it, of the code that measures them, and of what the rows are judged by
    that the deck does not hold: the arc's sense, each case's name and final direction, and
    the reach of each table axis."""
    code = b"".join(Path(module.__file__).read_bytes() for module in (edges, behavioural)) + Path(__file__).read_bytes()
    judged = " ".join(f"{case.name}:{case.final_output(sense)}" for case in cases)
    bounds = " ".join(f"{node}:{low:.6g}:{high:.6g}" for node, (low, high) in sorted((reaches or {}).items()))
    key = hashlib.sha256((ngspice.cache_key(text) + f" {lower:g} {upper:g} {sense} {judged} {bounds} ").encode()
                         + code).hexdigest()
    return ngspice.BUILD / "cache" / ROWS_CACHE / f"{key}.json"


def nan(value):
    return float("nan") if value is None else value


def _play(arguments):
    return play(*arguments)


def playback(models, cases, header, netlist, kit=None, folder=None, parallel=True):
    """Rows of every model on its corner's cases, one run per model and input edge."""
    kit = kit or Kit()
    jobs = []
    for model, path in models:
        corner = corner_named(model.corner)
        lower, upper = kit.slew_thresholds(corner)
        subcircuit = behavioural.load(path)
        chosen = [case for case in cases if case.corner == model.corner]
        if not chosen:
            raise CsmError(f"{model.text}: no playback cases at {model.corner}")
        for edge in waveforms.EDGES:
            edge_cases = [case for case in chosen if case.edge == edge]
            run_folder = Path(folder) / f"{model.name}.{model.corner}.{edge}" if folder else None
            jobs.append((model, subcircuit, edge_cases, header, netlist, kit, lower, upper, run_folder))
    if parallel and len(jobs) > 1:
        with ProcessPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as pool:
            results = list(pool.map(_play, jobs))
    else:
        results = [_play(job) for job in jobs]
    return [row for rows in results for row in rows]


# FIGURES

def worst(rows):
    if not rows:
        raise CsmError("no playback rows to judge")
    def overshoot(row):
        value = abs(row.overshoot_error_mv)
        return value if np.isfinite(value) else float("inf")
    return max(rows, key=lambda row: row.share), max(rows, key=overshoot)


def format_row(row):
    return (f"{row.cell} {row.corner} {row.arc} [{row.state}] {row.case}: delay {row.delay_t * 1e12:.2f} / "
            f"{row.delay_m * 1e12:.2f} ps, slew {row.slew_t * 1e12:.2f} / {row.slew_m * 1e12:.2f} ps, overshoot "
            f"{row.overshoot_t_mv:.1f} / {row.overshoot_m_mv:.1f} mV, share {row.share:.3f}"
            + (f", missed: {row.missed}" if row.missed else "") + (f", left its table: {row.outside}" if row.outside else ""))


def rows_path(cell_name, corner_name):
    return ngspice.BUILD / "playback" / f"{cell_name}.{corner_name}.csv"


def write_rows(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(asdict(rows[0])))
        writer.writeheader()
        for row in rows:
            writer.writerow(asdict(row))
    return path


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise CsmError(f"no playback rows {path}; run 'eccap playback' first")
    with path.open() as stream:
        records = list(csv.DictReader(stream))
    if not records:
        raise CsmError(f"{path} holds no playback rows")
    rows = []
    texts = ("cell", "corner", "arc", "state", "case", "kind", "edge", "missed", "outside")
    for number, record in enumerate(records, start=2):
        try:
            rows.append(Row(**{key: (value if key in texts else float(value)) for key, value in record.items()}))
        except (TypeError, ValueError) as error:
            raise CsmError(f"{path} line {number}: {error}") from None
    return rows


# SIGNOFF BENCH

def written_models(cell_name, corner_name, folder=None):
    """Models of a cell at a corner that the build wrote, with their subcircuits."""
    found = sorted(model_path(cell_name, corner_name, "x", folder).parent.glob("*.npz"))
    models = []
    for path in found:
        model = Model.load(path)
        models.append((model, path.with_suffix(".sp")))
    return models


def signoff_bench(cell_name):
    """Worst share and overshoot error of a cell's written models against signoff's netlist."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise CsmError(f"bench needs {', '.join(missing)}")
    kit = Kit()
    corner = corner_named(os.environ["SIGNOFF_CORNER"])
    if abs(float(os.environ["SIGNOFF_VDD"]) - corner.vdd) > 1e-9:
        raise CsmError(f"signoff's vdd {os.environ['SIGNOFF_VDD']} is not corner {corner.name}'s {corner.vdd}")
    models = written_models(cell_name, corner.name)
    if not models:
        raise CsmError(f"{cell_name} {corner.name}: no CSM is written")
    cases = waveforms.read(cases_path(cell_name), cell=cell_name, corner=corner.name)
    rows = playback(models, cases, f".include {os.environ['SIGNOFF_HEADER']}",
                    f".include {os.environ['SIGNOFF_NETLIST']}", kit,
                    folder=Path(os.environ["SIGNOFF_DIR"]) / "runs")
    for row in rows:
        print(format_row(row))
    share, overshoot = worst(rows)
    print(f"share = {share.share:.4f}")
    print(f"overshoot_mv = {abs(overshoot.overshoot_error_mv):.3f}")
    print(f"outside = {sum(1 for row in rows if row.outside)}")
    return 0


# SIGNOFF ROWS

ABOUT_SHARE = "worst delay or slew error of the CSM over every case, as a share of max(5 %, 2 ps) of the transistor value"
ABOUT_OVERSHOOT = "worst error of the output's excursion beyond its starting rail, over every case"
ABOUT_OUTSIDE = "cases in which a port or series node of the model left its table, which holds its last value there"


def written_corners(cell_name, corner_names, folder=None):
    return [name for name in corner_names if any(model_path(cell_name, name, "x", folder).parent.glob("*.npz"))]


def signoff_entries(cell_name, corner_names, folder=None):
    """signoff's bench and spec rows of a cell's playback: none while no model of the cell is
    written, and rows narrowed to the corners where one is, with the left-out rows named."""
    written = written_corners(cell_name, corner_names, folder)
    if not written:
        return {"bench": [], "spec": []}
    full = f"sky130_fd_sc_hd__{cell_name}"
    bench = {"name": f"playback_{full}", "cell": full,
             "command": f".venv/bin/python -m eccap.cli bench-playback {cell_name}"}
    rows = [{"name": f"playback_{cell_name}", "figure": f"playback_{full}.share", "max": 1, "about": ABOUT_SHARE},
            {"name": f"playback_{cell_name}_overshoot", "figure": f"playback_{full}.overshoot_mv", "max": 10,
             "unit": "mV", "about": ABOUT_OVERSHOOT},
            {"name": f"playback_{cell_name}_tables", "figure": f"playback_{full}.outside", "max": 0,
             "about": ABOUT_OUTSIDE}]
    dropped = [name for name in corner_names if name not in written]
    if dropped:
        named = []
        for name in dropped:
            keys = sorted(left_out(cell_name, name, folder))
            named.append(f"{name}: " + (", ".join(keys) if keys else "not built"))
        reason = f"no model of {cell_name} is written at {', '.join(dropped)} ({'; '.join(named)})"
        for row in rows:
            row.update(corners=written, reason=reason)
    return {"bench": [bench], "spec": rows}


def toml_text(entries):
    def value(item):
        if isinstance(item, str):
            return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
        if isinstance(item, list):
            return "[" + ", ".join(value(part) for part in item) + "]"
        return repr(item)
    blocks = []
    for kind in ("bench", "spec"):
        for entry in entries.get(kind, []):
            blocks.append(f"[[{kind}]]\n" + "".join(f"{key} = {value(item)}\n" for key, item in entry.items()))
    return "\n".join(blocks)


# BUILD GATE

PENDING = Path("signoff/pending")
PREFIX = "release2:csm:"


def misses(model, rows):
    """What a model misses: its AC point and every playback row past its bound."""
    from .csm import ac_misses, ac_text
    found = []
    for key in ("ac", "ac_off"):
        point = model.meta.get(key)
        if not point:
            found.append(f"no AC point ({key})")
            continue
        found += [ac_text(point, name) for name in ac_misses(point)]
    failing = [row for row in rows if row.fails()]
    outside = [row for row in rows if row.outside]
    if outside:
        found.append(f"{len(outside)} of {len(rows)} playback cases leave the tables, first {outside[0].case}: "
                     f"{outside[0].outside}")
    if failing:
        share, overshoot = worst(rows)
        found.append(f"{len(failing)} of {len(rows)} playback cases miss, worst share {share.share:.2f} "
                     f"({share.case}), worst overshoot error {abs(overshoot.overshoot_error_mv):.1f} mV "
                     f"({overshoot.case})" + (f", {share.missed}" if share.missed else ""))
    return found


def clear_written(cell_name, corner_name, folder=None, pins=None):
    """Names of the models that the gate wrote at a corner, of the related pins given or all,
    with their files removed so that they can be made again. The left-out models and the
    other pins' stay."""
    place = model_path(cell_name, corner_name, "x", folder).parent
    names = {path.stem for path in place.glob("*.npz") if not pins or path.stem.split("_")[0] in pins}
    if not names:
        raise CsmError(f"{cell_name} {corner_name}: no written model to make again"
                       + (f" of pin {', '.join(pins)}" if pins else ""))
    for path in place.iterdir():
        if path.is_file() and path.name.split(".")[0] in names:
            path.unlink()
    return names


def leave_out(model, path, reasons):
    """Moves a model's files aside, so that no bench or writer reads it."""
    path = Path(path)
    aside = path.parent / "left_out"
    aside.mkdir(exist_ok=True)
    for item in path.parent.glob(f"{model.name}.*"):
        item.replace(aside / item.name)
    (aside / f"{model.name}.reason").write_text("; ".join(reasons) + "\n")


def left_out(cell_name, corner_name, folder=None):
    """{pending key: reason} of the models of a cell and corner that the gate left out."""
    aside = model_path(cell_name, corner_name, "x", folder).parent / "left_out"
    return {f"{PREFIX}{cell_name}:{corner_name}:{path.stem}": path.read_text().strip()
            for path in sorted(aside.glob("*.reason"))}


def pending_mismatch(expected, path=PENDING, prefix=PREFIX):
    from ..devices.holdout import pending_keys
    listed = {key for key in pending_keys(path) if key.startswith(prefix)}
    return sorted(set(expected) - listed), sorted(listed - set(expected))
