import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..rst import table as rst_table
from .sweep import FLAVOURS, lookup
from .table import DeviceTable

POINTS = Path("tests/cases/holdout.csv")
DRAWN = Path("tests/cases/holdout_draw.csv")
LISTS = (POINTS, DRAWN)
COLUMNS = ("flavour", "w_um", "l_um", "vgs", "vds", "vbs")
SEED = 20261220
DRAWS = 30  # points per flavour
QUANTITIES = ("id", "qg", "cgg")

# Interpolation takes 3 % of the pin-charge budget, so the charges are held to it.
BOUNDS = {"id": 0.05, "qg": 0.03, "cgg": 0.03}


@dataclass(frozen=True)
class Point:
    flavour: str
    w: float    # um
    l: float    # um
    vgs: float  # V, normalised to an nfet
    vds: float
    vbs: float


# POINTS

def read_points(path=POINTS):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"points file {path} not found")
    points = []
    with path.open(newline="") as stream:
        # a drawn list opens with comment lines that name its generator
        lines = stream.readlines()
        comments = sum(1 for line in lines if line.startswith("#"))
        reader = csv.DictReader(line for line in lines if not line.startswith("#"))
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: column {', '.join(missing)} missing")
        for line, row in enumerate(reader, start=2 + comments):
            if None in row:
                raise ValueError(f"{path} line {line}: more fields than columns")
            name = row["flavour"]
            if name not in FLAVOURS:
                raise ValueError(f"{path} line {line}: no device table is planned for {name!r}")
            numbers = []
            for column in COLUMNS[1:]:
                text = row[column]
                try:
                    value = float(text)
                except (TypeError, ValueError):
                    value = math.nan
                if not math.isfinite(value):
                    raise ValueError(f"{path} line {line}: {column} {text!r} is not a number")
                numbers.append(value)
            if numbers[0] <= 0 or numbers[1] <= 0:
                raise ValueError(f"{path} line {line}: W and L must be positive")
            points.append(Point(name, *numbers))
    if not points:
        raise ValueError(f"{path} holds no points")
    return points


# L ranges (um) that a table refused at either corner when these points were added:
# nfet_01v8 and pfet_01v8_hvt in CI's build of commit c4770d2, the other five in
# their first build on the same code. Each gets points of its own, so that a
# range which closes is judged like the rest.
REFUSED_RANGES = {
    "nfet_01v8": ((0.18, 0.1975), (0.25, 0.28125)),
    "nfet_01v8_lvt": ((0.18, 0.1975),),
    "pfet_01v8": ((0.18, 0.18875), (0.25, 0.28125), (0.5, 0.5625)),
    "pfet_01v8_hvt": ((0.18, 0.1975), (0.25, 0.2825), (0.445, 0.6325)),
    "nfet_g5v0d10v5": ((0.6, 0.625),),
    "pfet_g5v0d10v5": ((0.6, 0.65), (0.725, 0.85), (1.0, 1.25), (1.75, 2.0)),
}
RANGE_DRAWS = 3  # points per refused range


def draw(seed=SEED, count=DRAWS, ranges=REFUSED_RANGES, range_count=RANGE_DRAWS):
    """Points per flavour, log-uniform in W and L inside the grid, and uniform in the
    node voltages that the table holds: body at 0 V, gate, drain and source between 0 V
    and the sweep range (nfet-normalised). Then points in each refused L range, from a
    generator of their own so that the first points stay as they were drawn."""
    generator = np.random.default_rng(seed)
    points = []
    for name, flavour in FLAVOURS.items():
        for _ in range(count):
            points.append(drawn_point(generator, name, flavour, flavour.lengths[0], flavour.lengths[-1]))
    generator = np.random.default_rng(seed + 1)
    for name, found in ranges.items():
        for low, high in found:
            for _ in range(range_count):
                points.append(drawn_point(generator, name, lookup(name), low, high))
    return points


def drawn_point(generator, name, flavour, shortest, longest):
    w = float(np.exp(generator.uniform(np.log(flavour.widths[0]), np.log(flavour.widths[-1]))))
    l = float(np.exp(generator.uniform(np.log(shortest), np.log(longest))))
    gate, drain, source = generator.uniform(0.0, flavour.vmax, 3)
    return Point(name, round(w, 4), round(l, 4), round(gate - source, 4), round(drain - source, 4), round(-source, 4))


def write_points(points, path=DRAWN, seed=SEED, count=DRAWS, range_count=RANGE_DRAWS):
    path = Path(path)
    with path.open("w", newline="") as stream:
        stream.write(f"# written by 'eccap draw-holdout' (eccap.devices.holdout.draw), seed {seed}, "
                     f"{count} points a flavour, then {range_count} in each refused L range from seed {seed + 1}\n")
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for point in points:
            writer.writerow([point.flavour, point.w, point.l, point.vgs, point.vds, point.vbs])
    return path


# DIRECT VALUES

def deck(flavour_name, corner, points, kit=None):
    """One transistor with its own sources per point, one operating point for all."""
    p = lookup(flavour_name).polarity
    netlist = []
    control = ["op"]
    for index, point in enumerate(points, start=1):
        vgs, vds, vbs = (p * value + 0.0 for value in (point.vgs, point.vds, point.vbs))
        netlist += [
            f"xm{index} d{index} g{index} s{index} b{index} sky130_fd_pr__{flavour_name} "
            f"w={point.w:.6g} l={point.l:.6g}",
            f"vd{index} d{index} 0 {vds:.6g}",
            f"vg{index} g{index} 0 {vgs:.6g}",
            f"vs{index} s{index} 0 0",
            f"vb{index} b{index} 0 {vbs:.6g}",
        ]
        device = f"@m.xm{index}.msky130_fd_pr__{flavour_name}"
        cgso, cgdo, cgbo = (f"{device}[{name}]" for name in ("cgso", "cgdo", "cgbo"))
        # overlap terms added as sweep.with_overlap adds them to the table
        control += [
            f"let id{index} = -i(vd{index})",
            f"let qg{index} = {p} * {device}[qg] + {cgso} * ({vgs:.6g}) + {cgdo} * ({vgs - vds:.6g})"
            f" + {cgbo} * ({vgs - vbs:.6g})",
            f"let cgg{index} = {device}[cgg] + {cgso} + {cgdo} + {cgbo}",
        ]
        control += [f"echo result {quantity}{index} $&{quantity}{index}" for quantity in QUANTITIES]
    return "\n".join([
        f"* {flavour_name} sizes and biases off the grid, {corner.name}",
        ngspice.header(corner, kit), ".option abstol=1e-15", "", *netlist, "", ".control", *control, ".endc", ".end", ""])


def direct(flavour_name, corner, points, kit=None):
    names = [f"{quantity}{index}" for index in range(1, len(points) + 1) for quantity in QUANTITIES]
    result = ngspice.run(deck(flavour_name, corner, points, kit), names)
    return [{quantity: float(result[f"{quantity}{index}"][0]) for quantity in QUANTITIES}
            for index in range(1, len(points) + 1)]


# ERRORS

def floor(quantity, w, l):
    """Smallest denominator of the relative error; W and L in um."""
    if not (w > 0 and l > 0):
        raise ValueError(f"{quantity}: W {w!r} and L {l!r} give no error floor")
    if quantity == "id":
        return 1e-11 * w / l
    if quantity in ("qg", "cgg"):
        return 1e-17 * w
    raise ValueError(f"no error floor for {quantity}")


def error(quantity, table_value, direct_value, w, l):
    try:
        table, measured = float(table_value), float(direct_value)
    except (TypeError, ValueError):
        table = measured = math.nan
    if not (math.isfinite(table) and math.isfinite(measured)):
        raise ValueError(f"{quantity}: table {table_value!r} and direct {direct_value!r} cannot be compared")
    return abs(table - measured) / max(abs(measured), floor(quantity, w, l))


def miss(quantity, value):
    if not math.isfinite(value):
        raise ValueError(f"{quantity}: error {value!r} is not a number")
    return value > BOUNDS[quantity]


# COMPARISON

def compare(flavour_name, corner, points, folder=None, kit=None, source="", table=None):
    """Table against direct values at every point of one flavour, misses kept. A point
    that the table does not hold is kept as refused, with the table's reason."""
    chosen = [point for point in points if point.flavour == flavour_name]
    if not chosen:
        raise ValueError(f"no points for {flavour_name}")
    table = table or built_table(flavour_name, corner, folder)
    p = lookup(flavour_name).polarity
    rows = []
    held = []
    for point in chosen:
        vgs, vds, vbs = (p * value + 0.0 for value in (point.vgs, point.vds, point.vbs))
        row = {"list": source, "flavour": flavour_name, "corner": corner.name, "w_um": point.w, "l_um": point.l,
               "vgs": vgs, "vds": vds, "vbs": vbs, "refused": ""}
        rows.append(row)
        # only a refused size range goes unjudged; any other refusal of the table fails
        refusal = table.refusal(point.w, point.l)
        if refusal:
            row["refused"] = refusal
            continue
        sized = table.at_size(point.w, point.l, list(QUANTITIES))
        values = {quantity: sized.value(quantity, vgs, vds, vbs) for quantity in QUANTITIES}
        held.append((row, point, values))
    measured = direct(flavour_name, corner, [point for _, point, _ in held], kit) if held else []
    for (row, point, values), found in zip(held, measured):
        for quantity in QUANTITIES:
            row[f"{quantity}_table"] = values[quantity]
            row[f"{quantity}_direct"] = found[quantity]
            row[f"{quantity}_error"] = error(quantity, values[quantity], found[quantity], point.w, point.l)
            row[f"{quantity}_miss"] = miss(quantity, row[f"{quantity}_error"])
    return rows


def _compare_one(job):
    flavour_name, corner, lists, folder, kit = job
    table = built_table(flavour_name, corner, folder)
    rows = []
    for path, points in lists:
        rows += compare(flavour_name, corner, points, folder, kit, Path(path).stem, table)
    return rows


def compare_all(flavour_names, corners, paths=LISTS, folder=None, kit=None, workers=None):
    """compare() over both lists, one worker per flavour and corner, each reading its table once."""
    import concurrent.futures
    lists = [(path, read_points(path)) for path in paths]
    jobs = [(flavour_name, corner, lists, folder, kit) for corner in corners for flavour_name in flavour_names]
    workers = min(len(jobs), workers or ngspice.cores())
    if workers <= 1:
        found = [_compare_one(job) for job in jobs]
    else:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            found = list(pool.map(_compare_one, jobs))
    # rows in the order of the lists, then corners, then flavours
    rows = []
    for path, _ in lists:
        rows += [row for part in found for row in part if row["list"] == Path(path).stem]
    return rows


def misses(rows):
    """Rows of held points where a quantity misses its bound."""
    return [row for row in rows if not row["refused"] and any(row[f"{quantity}_miss"] for quantity in QUANTITIES)]


def summarise(rows):
    """Median and worst error, misses and refused points per list, flavour, corner and quantity."""
    if not rows:
        raise ValueError("no compared points to summarise")
    groups = {}
    for row in rows:
        groups.setdefault((row["list"], row["flavour"], row["corner"]), []).append(row)
    summary = []
    for (source, flavour_name, corner_name), group in groups.items():
        held = [row for row in group if not row["refused"]]
        for quantity in QUANTITIES:
            errors = np.array([row[f"{quantity}_error"] for row in held], dtype=float)
            if not np.all(np.isfinite(errors)):
                raise ValueError(f"{flavour_name} {corner_name} {quantity}: an error is not a number")
            summary.append({
                "list": source, "flavour": flavour_name, "corner": corner_name, "quantity": quantity,
                "points": len(held), "refused": len(group) - len(held),
                "median": float(np.median(errors)) if len(held) else None,
                "worst": float(errors.max()) if len(held) else None,
                "misses": sum(bool(row[f"{quantity}_miss"]) for row in held)})
    return summary


# GATE
# A flavour and corner whose table misses at any point is moved aside with its
# reason, so that no later step reads it, and stands on signoff/pending by name.

ASIDE = "left_out"


def devices_folder(folder=None):
    return Path(folder or ngspice.BUILD / "devices")


def built_table(flavour_name, corner, folder=None):
    """The table of a flavour and corner as built, written or left out."""
    aside = devices_folder(folder) / ASIDE
    if (aside / f"{flavour_name}.{corner.name}.npz").is_file():
        return DeviceTable.find(flavour_name, corner, aside)
    return DeviceTable.find(flavour_name, corner, folder)


GATES = ("ac", "holdout")  # in the order in which the build runs them


def left_out_reason(flavour_name, corner_name, folder=None):
    """Why the gates left out a flavour and corner, or None where the table is written."""
    aside = devices_folder(folder) / ASIDE
    found = [(aside / f"{flavour_name}.{corner_name}.{gate}.reason") for gate in GATES]
    found = [path.read_text().strip() for path in found if path.is_file()]
    return "; ".join(found) if found else None


def clear_left_out(flavour_name, corner_name, folder=None):
    """Drops what an earlier gate left out of a flavour and corner that is built again."""
    for item in (devices_folder(folder) / ASIDE).glob(f"{flavour_name}.{corner_name}.*"):
        item.unlink()


def leave_out(flavour_name, corner_name, reason, folder=None, gate="holdout"):
    """Moves the table of a flavour and corner aside with a gate's reason."""
    if gate not in GATES:
        raise ValueError(f"no gate {gate!r}; gates: {', '.join(GATES)}")
    folder = devices_folder(folder)
    aside = folder / ASIDE
    aside.mkdir(parents=True, exist_ok=True)
    for item in folder.glob(f"{flavour_name}.{corner_name}.*"):
        item.replace(aside / item.name)
    (aside / f"{flavour_name}.{corner_name}.{gate}.reason").write_text(reason + "\n")


def miss_reason(rows):
    """The worst miss of each quantity of one flavour and corner, with its point and list."""
    parts = []
    for quantity in QUANTITIES:
        missed = [row for row in misses(rows) if row[f"{quantity}_miss"]]
        if not missed:
            continue
        worst = max(missed, key=lambda row: row[f"{quantity}_error"])
        parts.append(f"{NAMES[quantity]} by {100 * worst[f'{quantity}_error']:.1f} % at W {worst['w_um']:g} um, "
                     f"L {worst['l_um']:g} um, Vgs {worst['vgs']:g} V, Vds {worst['vds']:g} V, Vbs {worst['vbs']:g} V "
                     f"({worst['list']}; {len(missed)} point{'' if len(missed) == 1 else 's'} missed)")
    if not parts:
        raise ValueError("no miss to give as a reason")
    return "missed " + " and ".join(parts)


NAMES = {"id": "Id", "qg": "Qg", "cgg": "Cgg"}


def gate(rows, folder=None):
    """{(flavour, corner): reason} of the tables that miss, each moved aside."""
    found = {}
    for row in misses(rows):
        found.setdefault((row["flavour"], row["corner"]), []).append(row)
    reasons = {}
    for (flavour_name, corner_name), missed in sorted(found.items()):
        reason = miss_reason(missed)
        leave_out(flavour_name, corner_name, reason, folder)
        reasons[(flavour_name, corner_name)] = reason
    return reasons


# REPORTS

def write_report(rows, path=None):
    if not rows:
        raise ValueError("no compared points to write")
    path = Path(path or ngspice.BUILD / "holdout" / "holdout.csv")
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = ["list", "flavour", "corner", "w_um", "l_um", "vgs", "vds", "vbs", "refused"]
    columns += [f"{quantity}_{field}" for quantity in QUANTITIES for field in ("table", "direct", "error", "miss")]
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value
                             for name, value in row.items()})
    return path


def summary_table(summary):
    """An rst table of the summary, errors in %."""
    if not summary:
        raise ValueError("no summary to tabulate")
    def percent(value):
        return "" if value is None else f"{100 * value:.2f}"

    lines = [[entry["list"], entry["flavour"], entry["corner"], entry["quantity"], entry["points"], entry["refused"],
              percent(entry["median"]), percent(entry["worst"]), entry["misses"]]
             for entry in summary]
    return rst_table(["list", "flavour", "corner", "quantity", "held", "refused", "median (%)", "worst (%)",
                      "misses"], lines)


# PENDING ROWS
# Every part of a table that is not written stands on signoff/pending by name, and
# the list holds no such row for a part that is written.

PENDING = Path("signoff/pending")
PREFIX = "release1:devices:"


def expected_rows(flavour_names, corners, folder=None, build=""):
    """{pending key: reason} of every part of the tables that the build did not write: a
    flavour and corner that the gate left out, or a size range that a table refuses."""
    named = f" ({build} build)" if build else ""
    rows = {}
    for corner in corners:
        for name in flavour_names:
            reason = left_out_reason(name, corner.name, folder)
            if reason:
                rows[f"{PREFIX}{name}:{corner.name}"] = f"table not written: {reason}{named}"
                continue
            table = DeviceTable.find(name, corner, folder, quantities=["qg"])
            for axis, low, high, reason in table.refused:
                rows[f"{PREFIX}{name}:{corner.name}:{axis}{low:g}-{high:g}"] = f"{axis} {reason}{named}"
    return rows


def pending_rows(path=PENDING):
    """{key: reason} of the pending list. A key that stands twice or without a reason fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} not found")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"{path} line {number}: {parts[0]} has no reason")
        if parts[0] in rows:
            raise ValueError(f"{path} line {number}: {parts[0]} stands twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def pending_keys(path=PENDING):
    return list(pending_rows(path))


def pending_mismatch(expected, path=PENDING, flavour_names=None):
    """Rows of the device family that the list lacks, and those it holds for nothing. With
    flavours given, only their rows are judged, because another build makes the rest."""
    listed = {key for key in pending_keys(path) if key.startswith(PREFIX)
              and (flavour_names is None or key[len(PREFIX):].split(":")[0] in flavour_names)}
    return sorted(set(expected) - listed), sorted(listed - set(expected))
