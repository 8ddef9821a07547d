import os
import re
from dataclasses import dataclass, replace
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80"),
    "ss": Corner("ss", "ss", 1.60, 100.0, "sky130_fd_sc_hd__ss_100C_1v60"),
}

LIBRARY = "sky130_fd_sc_hd"


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um
    l: float  # um

    @property
    def flavour(self):
        return self.model.replace("sky130_fd_pr__", "")

    def line(self):
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.w * 1e6:.10g}u l={self.l * 1e6:.10g}u")


@dataclass(frozen=True)
class Resize:
    """Every L set to one length and every W scaled, in a copy under its own name."""
    length: float       # um
    width_scale: float

    def transistor(self, transistor):
        # read back from its netlist line, so that the copy's netlist and its transistor list agree
        sized = replace(transistor, w=round(transistor.w * self.width_scale, 6), l=self.length)
        return device_line(sized.line(), "resized copy")

    def subckt(self, text, name):
        lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
        head = lines[0].split() if lines else []
        if len(head) < 3 or head[0].lower() != ".subckt" or lines[-1].split()[0].lower() != ".ends":
            raise KitError(f"cannot resize: not one subcircuit: {text[:60]!r}")
        body = [self.transistor(device_line(line, head[1])).line() for line in lines[1:-1]]
        return "\n".join([" ".join([".subckt", name] + head[2:])] + body + [".ends"])


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known corners: {', '.join(CORNERS)}") from None


class Kit:
    def __init__(self, name=None, root=None):
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name or os.environ.get("PDK", "sky130A")
        self.path = Path(root) / self.name
        if not self.path.is_dir():
            raise KitError(f"kit {self.name} not found: {self.path} is not a folder (PDK_ROOT={root})")
        self.model_lib = self.path / "libs.tech" / "combined" / "sky130.lib.spice"
        self.cell_spice = self.path / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
        self.liberty_dir = self.path / "libs.ref" / LIBRARY / "lib"
        self.lef = self.path / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
        for needed in (self.model_lib, self.cell_spice):
            if not needed.is_file():
                raise KitError(f"kit {self.name} has no {needed.relative_to(self.path)}")

    # MODEL SECTIONS

    def section(self, name):
        """The .param and .include lines of one .lib section, with include paths resolved."""
        lines = self.model_lib.read_text().splitlines()
        start = end = None
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == name and start is None:
                start = index
            elif start is not None and len(words) >= 1 and words[0].lower() == ".endl":
                end = index
                break
        if start is None:
            raise KitError(f"section {name!r} not found in {self.model_lib}")
        if end is None:
            raise KitError(f"section {name!r} in {self.model_lib} has no .endl")
        body = []
        base = self.model_lib.parent
        for line in lines[start + 1:end]:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".param":
                body.append(line.strip())
            elif keyword == ".include":
                target = words[1].strip("'\"")
                path = (base / target).resolve()
                if not path.is_file():
                    raise KitError(f"section {name!r} includes {target}, which does not exist")
                body.append(f".include {path}")
            else:
                raise KitError(f"section {name!r} holds an unexpected line: {line.strip()}")
        return body

    # CELLS

    def cell_name(self, cell):
        return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"

    def subckt(self, cell):
        return subckt_in(self.cell_spice.read_text(), self.cell_name(cell), self.cell_spice.name, cell)

    def ports(self, cell):
        return self.subckt(cell).splitlines()[0].split()[2:]

    def transistors(self, cell):
        devices = []
        for line in self.subckt(cell).splitlines()[1:]:
            words = line.split()
            if not words or words[0].lower().startswith((".ends", "*")):
                continue
            if not words[0].upper().startswith("X") or len(words) < 6:
                raise KitError(f"cell {cell}: unexpected netlist line {line!r}")
            params = dict(word.split("=", 1) for word in words[6:])
            devices.append(Transistor(
                words[0], words[1], words[2], words[3], words[4], words[5],
                spice_number(params["w"]), spice_number(params["l"])))
        return devices

    def size(self, cell):
        """Width and height of the cell's LEF macro, um."""
        if not self.lef.is_file():
            raise KitError(f"kit {self.name} has no {self.lef.relative_to(self.path)}")
        name = self.cell_name(cell)
        match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", self.lef.read_text(),
                          re.M | re.S)
        if not match:
            raise KitError(f"cell {cell} not found in {self.lef.name}")
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"macro {name} in {self.lef.name} has no SIZE")
        return float(size.group(1)), float(size.group(2))

    # LIBERTY

    def liberty(self, corner):
        path = self.liberty_dir / f"{corner.liberty}.lib"
        if not path.is_file():
            raise KitError(f"kit Liberty {path.name} not found")
        return path

    def cell_group(self, cell, corner):
        from liberty.parser import parse_liberty
        path = self.liberty(corner)
        text = path.read_text()
        start = text.find(f'cell ("{self.cell_name(cell)}")')
        if start < 0:
            raise KitError(f"cell {cell} not found in {path.name}")
        end = text.find("\n    cell (", start + 1)
        return parse_liberty(text[start:end if end > 0 else None]), liberty_units(text[:start])

    def index_grid(self, cell, corner):
        """index_1 (slews, s) and index_2 (loads, F) of the cell's first cell_rise table."""
        group, (time_unit, load_unit) = self.cell_group(cell, corner)
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                table = timing.get_group("cell_rise")
                if table is not None:
                    slews = [float(v) * time_unit for v in table.get_array("index_1").ravel()]
                    loads = [float(v) * load_unit for v in table.get_array("index_2").ravel()]
                    return slews, loads
        raise KitError(f"cell {cell} has no cell_rise table in {self.liberty(corner).name}")

    def slew_thresholds(self, corner):
        text = self.liberty(corner).read_text()[:20000]
        values = {}
        for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"):
            match = re.search(rf"\b{key}\s*:\s*([0-9.]+)", text)
            if not match:
                raise KitError(f"{key} missing from the kit Liberty header")
            values[key] = float(match.group(1)) / 100
        return values["slew_lower_threshold_pct_rise"], values["slew_upper_threshold_pct_rise"]


def subckt_in(text, full_name, source, cell=None):
    """One .subckt of a netlist's text, to its .ends line."""
    match = re.search(rf"^\.subckt\s+{re.escape(full_name)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S)
    if not match:
        raise KitError(f"cell {cell or full_name} not found in {source}")
    return match.group(0)


def device_line(line, cell):
    """A transistor line that carries exactly W and L."""
    words = line.split()
    parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    if (not words[0].upper().startswith("X") or len(words) != 8 or sorted(parameters) != ["l", "w"]
            or not all(parameters.values())):
        raise KitError(f"cell {cell}: cannot read the device line {line.strip()!r}")
    return Transistor(*words[:6], spice_number(parameters["w"]), spice_number(parameters["l"]))


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number; a kit netlist's w=1e+06u is 1.0, in the models' micron scale."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise KitError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    return value * SPICE_SCALE[match.group(2)] if match.group(2) else value


def liberty_units(header):
    time = re.search(r'time_unit\s*:\s*"1(ns|ps)"', header)
    load = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"(pf|ff)"', header)
    if not time or not load:
        raise KitError("time_unit or capacitive_load_unit missing from the kit Liberty header")
    return {"ns": 1e-9, "ps": 1e-12}[time.group(1)], float(load.group(1)) * {"pf": 1e-12, "ff": 1e-15}[load.group(2)]
