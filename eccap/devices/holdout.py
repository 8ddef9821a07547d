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
COLUMNS = ("flavour", "w_um", "l_um", "vgs", "vds", "vbs")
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
        reader = csv.DictReader(stream)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: column {', '.join(missing)} missing")
        for line, row in enumerate(reader, start=2):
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

def compare(flavour_name, corner, points, folder=None, kit=None):
    """Table against direct values at every point of one flavour, misses kept."""
    chosen = [point for point in points if point.flavour == flavour_name]
    if not chosen:
        raise ValueError(f"no points for {flavour_name}")
    table = DeviceTable.find(flavour_name, corner, folder)
    p = table.polarity
    rows = []
    for point, measured in zip(chosen, direct(flavour_name, corner, chosen, kit)):
        sized = table.at_size(point.w, point.l, list(QUANTITIES))
        vgs, vds, vbs = (p * value + 0.0 for value in (point.vgs, point.vds, point.vbs))
        row = {"flavour": flavour_name, "corner": corner.name, "w_um": point.w, "l_um": point.l,
               "vgs": vgs, "vds": vds, "vbs": vbs}
        for quantity in QUANTITIES:
            value = sized.value(quantity, vgs, vds, vbs)
            row[f"{quantity}_table"] = value
            row[f"{quantity}_direct"] = measured[quantity]
            row[f"{quantity}_error"] = error(quantity, value, measured[quantity], point.w, point.l)
            row[f"{quantity}_miss"] = miss(quantity, row[f"{quantity}_error"])
        rows.append(row)
    return rows


def compare_all(flavour_names, corners, path=POINTS, folder=None, kit=None):
    points = read_points(path)
    rows = []
    for corner in corners:
        for flavour_name in flavour_names:
            rows += compare(flavour_name, corner, points, folder, kit)
    return rows


def summarise(rows):
    """Median and worst error and the misses per flavour, corner and quantity."""
    if not rows:
        raise ValueError("no compared points to summarise")
    groups = {}
    for row in rows:
        groups.setdefault((row["flavour"], row["corner"]), []).append(row)
    summary = []
    for (flavour_name, corner_name), group in groups.items():
        for quantity in QUANTITIES:
            errors = np.array([row[f"{quantity}_error"] for row in group], dtype=float)
            if not np.all(np.isfinite(errors)):
                raise ValueError(f"{flavour_name} {corner_name} {quantity}: an error is not a number")
            summary.append({
                "flavour": flavour_name, "corner": corner_name, "quantity": quantity, "points": len(group),
                "median": float(np.median(errors)), "worst": float(errors.max()),
                "misses": sum(bool(row[f"{quantity}_miss"]) for row in group)})
    return summary


# REPORTS

def write_report(rows, path=None):
    if not rows:
        raise ValueError("no compared points to write")
    path = Path(path or ngspice.BUILD / "holdout" / "holdout.csv")
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = ["flavour", "corner", "w_um", "l_um", "vgs", "vds", "vbs"]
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
    lines = [[entry["flavour"], entry["corner"], entry["quantity"], entry["points"],
              f"{100 * entry['median']:.2f}", f"{100 * entry['worst']:.2f}", entry["misses"]]
             for entry in summary]
    return rst_table(["flavour", "corner", "quantity", "points", "median (%)", "worst (%)", "misses"], lines)
