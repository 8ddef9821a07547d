import itertools
import os
import re
import shutil
import string
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from ..cells import arcs

SCRIPT = Path(__file__).parent / "map.ys"
NETLIST = "mapped.v"
REPORT = "stat.txt"
LOG = "yosys.log"

INSTANCE = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign"}


class MappingError(RuntimeError):
    pass


@dataclass(frozen=True)
class LibraryCell:
    name: str
    inputs: tuple
    function: str   # of the one output, empty when it has none or several
    dont_use: bool

    @property
    def table(self):
        """Output value for every input combination, the first input the most significant."""
        return tuple(evaluate(self.function, dict(zip(self.inputs, values)))
                     for values in itertools.product((0, 1), repeat=len(self.inputs)))

    @property
    def inverter(self):
        return len(self.inputs) == 1 and self.table == (1, 0)

    @property
    def two_input_gate(self):
        # AND, NAND, OR and NOR, with any input polarity
        return len(self.inputs) == 2 and sum(self.table) in (1, 3)


# LIBERTY FUNCTIONS

def evaluate(function, values):
    try:
        return arcs.evaluate(function, values)
    except arcs.ArcError as error:
        raise MappingError(str(error)) from None


# LIBRARY CHECK

def _text(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"Liberty {path} not found")
    try:
        library = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise MappingError(f"Liberty {path} cannot be read: {error}") from None
    if library.group_name != "library":
        raise MappingError(f"Liberty {path} holds a {library.group_name} group, not a library")

    cells = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0])
        inputs, functions = [], []
        for pin in group.get_groups("pin"):
            direction = _text(pin.get("direction"))
            names = [_text(arg) for arg in pin.args]
            if direction == "input":
                inputs += names
            elif direction == "output":
                functions += [_text(pin.get("function") or "")] * len(names)
        function = functions[0] if len(functions) == 1 else ""
        cells[name] = LibraryCell(name, tuple(inputs), function, _text(group.get("dont_use")) == "true")
    return cells


def check_library(path):
    """The library's cells, when it holds an inverter and a two-input gate that are not dont_use."""
    cells = read_library(path)
    usable = [cell for cell in cells.values() if cell.function and not cell.dont_use]
    dont_use = sorted(name for name, cell in cells.items() if cell.dont_use)
    listed = f" (dont_use: {', '.join(dont_use)})" if dont_use else ""
    missing = []
    if not any(cell.inverter for cell in usable):
        missing.append("inverter")
    if not any(cell.two_input_gate for cell in usable):
        missing.append("two-input AND, NAND, OR or NOR gate")
    if missing:
        raise MappingError(f"Liberty {Path(path).name} has no {' and no '.join(missing)} "
                           f"that is not dont_use{listed}, so Yosys cannot map onto it")
    return cells


def check_cells(used, cells, liberty):
    foreign = sorted(name for name in used if name not in cells)
    if foreign:
        raise MappingError(f"mapped netlist uses {', '.join(foreign)}, not cells of {Path(liberty).name}")
    avoided = sorted(name for name in used if cells[name].dont_use)
    if avoided:
        raise MappingError(f"mapped netlist uses {', '.join(avoided)}, dont_use in {Path(liberty).name}")


# MAPPING

def used_cells(netlist):
    used = Counter()
    for line in Path(netlist).read_text().splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) not in KEYWORDS:
            used[match.group(1).lstrip("\\")] += 1
    return dict(sorted(used.items()))


def _kit_file(path):
    root = os.environ.get("PDK_ROOT")
    return bool(root) and Path(path).resolve().is_relative_to(Path(root).resolve())


def map_design(liberty, design, folder, top=None):
    """Cells of the mapped design with their counts. Netlist, area report and log go to folder."""
    liberty, design, folder = Path(liberty).resolve(), Path(design).resolve(), Path(folder)
    if _kit_file(liberty):
        raise MappingError(f"{liberty} is a kit Liberty. Designs are mapped onto our own library only")
    cells = check_library(liberty)
    if not design.is_file():
        raise MappingError(f"design {design} not found")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")

    # SCRIPT
    folder.mkdir(parents=True, exist_ok=True)
    netlist, report, log = folder / NETLIST, folder / REPORT, folder / LOG
    for old in (netlist, report, log):
        old.unlink(missing_ok=True)
    # abc skips dont_use cells itself, and the options make sure of it
    avoided = "".join(f" -dont_use {name}" for name, cell in sorted(cells.items()) if cell.dont_use)
    script = string.Template(SCRIPT.read_text()).substitute(
        design=design, top=top or design.stem, liberty=liberty, dont_use=avoided,
        report=report.resolve(), netlist=netlist.resolve())
    (folder / SCRIPT.name).write_text(script)

    # RUN
    run = subprocess.run([yosys, "-q", "-l", str(log.resolve()), "-s", SCRIPT.name],
                         cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr + (log.read_text() if log.is_file() else "")
    errors = [line.strip() for line in text.splitlines() if "ERROR:" in line]
    if run.returncode or errors:
        reason = errors[0] if errors else f"exit status {run.returncode}"
        raise MappingError(f"yosys failed mapping {design.name} onto {liberty.name}: {reason} (log {log})")
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no mapped netlist {netlist}")

    used = used_cells(netlist)
    if not used:
        raise MappingError(f"mapped netlist {netlist} holds no cells")
    check_cells(used, cells, liberty)
    return used
