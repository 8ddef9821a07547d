import csv
import itertools
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ngspice
from ..kit import LIBRARY, Kit
from . import nldm

UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")
THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
                   for edge in ("rise", "fall"))
TIME_SCALE = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
LOAD_SCALE = {"ff": 1e-15, "pf": 1e-12}
SUPPLY_PINS = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition"))


class LibertyError(RuntimeError):
    pass


# KIT HEADER

@dataclass
class Header:
    name: str                  # the kit library's
    attributes: dict           # simple attributes, as written
    load_unit: tuple           # (1.0, "pf")
    operating: tuple           # (name, {attribute: value})
    voltage_maps: list
    time_scale: float          # s per time unit
    load_scale: float          # F per capacitance unit
    lower: float               # slew thresholds, share of vdd
    upper: float
    derate: float


def _text(value):
    return str(getattr(value, "value", value))


def read_header(kit, corner):
    """The kit Liberty's header at a corner, which our Liberty repeats exactly."""
    from liberty.parser import parse_liberty
    path = kit.liberty(corner)
    text = path.read_text()
    start = text.find("\n    cell (")
    if start < 0:
        raise LibertyError(f"{path.name} holds no cell")
    try:
        group = parse_liberty(text[:start] + "\n}\n")
    except Exception as error:
        raise LibertyError(f"cannot read the header of {path.name}: {error}") from None

    def value(name):
        found = group.get(name)
        if found is None:
            raise LibertyError(f"{name} missing from the header of {path.name}")
        return found

    attributes = {"delay_model": _text(value("delay_model"))}
    attributes.update({name: _text(value(name)) for name in UNITS})
    attributes["default_operating_conditions"] = _text(value("default_operating_conditions"))
    attributes.update({name: float(value(name)) for name in NOMINAL + THRESHOLDS + ("slew_derate_from_library",)})
    load_unit = list(value("capacitive_load_unit"))
    operating = [item for item in group.get_groups("operating_conditions")
                 if _text(item.args[0]) == attributes["default_operating_conditions"]]
    if len(operating) != 1:
        raise LibertyError(f"{path.name}: no single operating_conditions group "
                           f"{attributes['default_operating_conditions']}")
    conditions = {item.name: item.value for item in operating[0].attributes}
    maps = [tuple(item.value) for item in group.attributes if item.name == "voltage_map"]

    time = re.fullmatch(r"([0-9.]+)(ps|ns|us)", attributes["time_unit"])
    if not time or len(load_unit) != 2 or _text(load_unit[1]).lower() not in LOAD_SCALE:
        raise LibertyError(f"{path.name}: time unit {attributes['time_unit']!r} or capacitive load unit "
                           f"{load_unit!r} cannot be read")
    header = Header(_text(group.args[0]), attributes, (float(load_unit[0]), _text(load_unit[1])),
                    (_text(operating[0].args[0]), conditions), maps,
                    float(time.group(1)) * TIME_SCALE[time.group(2)],
                    float(load_unit[0]) * LOAD_SCALE[_text(load_unit[1]).lower()],
                    attributes["slew_lower_threshold_pct_rise"] / 100,
                    attributes["slew_upper_threshold_pct_rise"] / 100, attributes["slew_derate_from_library"])
    check_header(header, corner)
    return header


def check_header(header, corner):
    """The measurement takes delays at 50 % and slews between one pair of thresholds, with no
    derate, at the corner's supply and temperature; a header that asks for anything else fails."""
    values = header.attributes
    for name in THRESHOLDS[:4]:
        if values[name] != 50:
            raise LibertyError(f"{header.name}: {name} is {values[name]:g}, and delays are measured at 50 %")
    for kind in ("slew_lower", "slew_upper"):
        if values[f"{kind}_threshold_pct_rise"] != values[f"{kind}_threshold_pct_fall"]:
            raise LibertyError(f"{header.name}: {kind} thresholds differ between rise and fall")
    if header.derate != 1:
        raise LibertyError(f"{header.name}: slew_derate_from_library is {header.derate:g}, not 1")
    if abs(values["nom_voltage"] - corner.vdd) > 1e-9 or abs(values["nom_temperature"] - corner.temp) > 1e-9:
        raise LibertyError(f"{header.name}: nominal {values['nom_voltage']:g} V, {values['nom_temperature']:g} C "
                           f"is not corner {corner.name}'s {corner.vdd:g} V, {corner.temp:g} C")


# FUNCTION FROM THE NETLIST

def minterms(inputs, logic):
    return [values for values in itertools.product((0, 1), repeat=len(inputs)) if logic(dict(zip(inputs, values)))]


def _covers(implicant, values):
    return all(bit is None or bit == value for bit, value in zip(implicant, values))


def prime_implicants(ones, count):
    found = set()
    current = {tuple(values) for values in ones}
    while current:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(current, key=str), 2):
            differ = [index for index in range(count) if first[index] != second[index]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                joined = list(first)
                joined[differ[0]] = None
                merged.add(tuple(joined))
                used.update((first, second))
        found |= current - used
        current = merged
    return sorted(found, key=lambda implicant: (sum(bit is not None for bit in implicant), str(implicant)))


def function_text(inputs, logic):
    """The output's function as the shortest sum of products of the truth table, in Liberty syntax."""
    ones = minterms(inputs, logic)
    if not ones:
        return "0"
    if len(ones) == 2 ** len(inputs):
        return "1"
    primes = prime_implicants(ones, len(inputs))
    for size in range(1, len(primes) + 1):
        for cover in itertools.combinations(primes, size):
            if all(any(_covers(implicant, values) for implicant in cover) for values in ones):
                terms = []
                for implicant in cover:
                    literals = [name if bit else f"!{name}" for name, bit in zip(inputs, implicant) if bit is not None]
                    terms.append("&".join(literals))
                return " | ".join(f"({term})" if len(cover) > 1 and "&" in term else term for term in terms)
    raise LibertyError("no cover of the truth table")


# PIN CAPACITANCE

def pin_capacitances(cell_name, corner, folder=None):
    """{pin: (rise, fall)} in F, the largest direct charge over swing over the pin's side states."""
    from ..cells import pincap
    path = Path(folder) / f"{cell_name}.{corner.name}.csv" if folder else pincap.rows_path(cell_name, corner)
    if not path.is_file():
        raise LibertyError(f"no pin-charge rows {path}; run 'eccap pincap' first")
    found = {}
    with path.open() as stream:
        for number, row in enumerate(csv.DictReader(stream), start=2):
            try:
                value = float(row["direct_ff"]) * 1e-15
                pin, edge = row["pin"], row["edge"]
            except (KeyError, TypeError, ValueError) as error:
                raise LibertyError(f"{path} line {number}: {error!r}") from None
            if not np.isfinite(value) or value <= 0 or edge not in ("rise", "fall"):
                raise LibertyError(f"{path} line {number}: direct pin capacitance {row['direct_ff']!r} of "
                                   f"edge {edge!r}")
            found.setdefault(pin, {}).setdefault(edge, []).append(value)
    if not found:
        raise LibertyError(f"{path} holds no rows")
    for pin, edges in found.items():
        if set(edges) != {"rise", "fall"}:
            raise LibertyError(f"{path}: pin {pin} lacks an edge")
    return {pin: (max(edges["rise"]), max(edges["fall"])) for pin, edges in found.items()}


# CELLS

def state_of(text):
    """A side state as written in arcs.json ('B=1 C=1' or 'none')."""
    if text == "none":
        return ()
    try:
        return tuple((pin, int(value)) for pin, value in (word.split("=") for word in text.split()))
    except ValueError:
        raise LibertyError(f"garbled side state {text!r}") from None


def when_text(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state)


def sdf_text(state):
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in state)


@dataclass
class Timing:
    pin: str
    state: tuple
    sense: str
    tables: dict               # {output edge: NLDM record}


@dataclass
class CellView:
    name: str                  # short, as clkinv_4
    ports: list
    inputs: list
    output: str
    function: str
    area: float                # um2
    capacitances: dict         # {pin: (rise, fall)}, F
    timings: list = field(default_factory=list)
    dont_use: list = field(default_factory=list)   # reasons


def expected_arcs(cell_name, corner_name, folder=None):
    """Arcs of a cell as its extraction found them, and the pins not built."""
    path = Path(folder or ngspice.BUILD / "csm") / cell_name / corner_name / "arcs.json"
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
        arcs = [(arc["pin"], state_of(arc["state"]), arc["sense"]) for arc in record["arcs"]]
        return arcs, [(item["pin"], item["reason"]) for item in record["not_built"]]
    except (ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"{path} is garbled ({error!r})") from None


def dont_use_reasons(cell_name, corners, tables, csm_folder=None):
    """Why a cell is not to be used at all: an arc, an edge or a side state that some corner
    lacks. tables is {corner name: {(model name, output edge): record}}."""
    reasons, arcs = [], set()
    for corner in corners:
        found = expected_arcs(cell_name, corner.name, csm_folder)
        if found is None:
            reasons.append(f"no CSM was extracted at {corner.name}")
            continue
        reasons += [f"pin {pin}: {reason}" for pin, reason in found[1]]
        arcs |= {(pin, state) for pin, state, _ in found[0]}
    for pin, state in sorted(arcs):
        words = " ".join(f"{name}={value}" for name, value in state) or "none"
        for corner in corners:
            present = {edge for (_, edge), record in tables.get(corner.name, {}).items()
                       if record["arc"].split("->")[0] == pin and record["state"] == words}
            reasons += [f"{pin} [{words}] output {edge} has no table at {corner.name}"
                        for edge in ("rise", "fall") if edge not in present]
    return reasons


def cell_view(kit, cell_name, corner, tables, function, pincap_folder=None):
    width, height = kit.size(cell_name)
    ports = kit.ports(cell_name)
    signals = [port for port in ports if port not in SUPPLY_PINS]
    outputs = {record["arc"].split("->")[1] for record in tables.values()}
    if len(outputs) != 1:
        raise LibertyError(f"{cell_name} {corner.name}: tables name outputs {sorted(outputs)}, not one")
    output = outputs.pop()
    view = CellView(cell_name, ports, [port for port in signals if port != output], output, function,
                    width * height, pin_capacitances(cell_name, corner, pincap_folder))
    missing = [pin for pin in view.inputs if pin not in view.capacitances]
    if missing:
        raise LibertyError(f"{cell_name} {corner.name}: no direct pin capacitance of {', '.join(missing)}")
    groups = {}
    for (name, edge), record in sorted(tables.items()):
        key = (record["arc"].split("->")[0], state_of(record["state"]))
        groups.setdefault(key, Timing(key[0], key[1], record["sense"], {}))
        groups[key].tables[edge] = record
    view.timings = [groups[key] for key in sorted(groups, key=lambda key: (view.inputs.index(key[0]), key[1]))]
    return view


# WRITER
# Values are SI up to here. They are converted to the header's units only below.

def _quoted(value):
    return f'"{value}"'


def _number(value):
    return f"{value:.10g}"


def _list(values, scale):
    return ", ".join(f"{value / scale:.7g}" for value in values)


def template_name(slews, loads):
    return f"eccap_{len(slews)}x{len(loads)}"


def table_text(name, record, figure, header, indent):
    pad = " " * indent
    slews, loads = record["slews"], record["loads"]
    rows = np.asarray(record[figure], dtype=float) / header.time_scale
    lines = [f"{pad}{name} (\"{template_name(slews, loads)}\") {{",
             f"{pad}    index_1 (\"{_list(slews, header.time_scale)}\");",
             f"{pad}    index_2 (\"{_list(loads, header.load_scale)}\");",
             f"{pad}    values (" + ", \\\n".join(
                 ("" if index == 0 else f"{pad}            ") + '"' + ", ".join(f"{value:.7g}" for value in row) + '"'
                 for index, row in enumerate(rows)) + ");",
             f"{pad}}}"]
    return lines


def cell_text(view, header):
    lines = [f'    cell ("{LIBRARY}__{view.name}") {{', f"        area : {_number(view.area)};"]
    if view.dont_use:
        lines.append("        dont_use : true;")
    for pin in view.ports:
        if pin in SUPPLY_PINS:
            kind = SUPPLY_PINS[pin]
            lines += [f'        pg_pin ("{pin}") {{', f"            pg_type : {kind};",
                      f'            voltage_name : "{pin}";', "        }"]
    for pin in view.inputs:
        rise, fall = view.capacitances[pin]
        unit = header.load_scale
        lines += [f'        pin ("{pin}") {{', "            direction : input;",
                  f"            capacitance : {_number((rise + fall) / 2 / unit)};",
                  f"            rise_capacitance : {_number(rise / unit)};",
                  f"            fall_capacitance : {_number(fall / unit)};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";', "        }"]
    lines += [f'        pin ("{view.output}") {{', "            direction : output;",
              f'            function : "{view.function}";',
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
    for timing in view.timings:
        lines += ["            timing () {", f'                related_pin : "{timing.pin}";',
                  f"                timing_sense : {timing.sense};", "                timing_type : combinational;"]
        if timing.state:
            lines += [f'                when : "{when_text(timing.state)}";',
                      f'                sdf_cond : "{sdf_text(timing.state)}";']
        for name, edge, figure in TABLES:
            if edge in timing.tables:
                lines += table_text(name, timing.tables[edge], figure, header, 16)
        lines.append("            }")
    lines += ["        }", "    }"]
    return lines


def library_name(header):
    return f"eccap_{header.name}"


def library_text(views, header, command):
    values = header.attributes
    lines = [f'library ("{library_name(header)}") {{',
             f"    /* Generated by {command} from our own ngspice runs of the CSMs. The header",
             f"       repeats that of {header.name}. No leakage or internal power is written. */",
             '    technology ("cmos");', f'    delay_model : {_quoted(values["delay_model"])};']
    lines += [f"    {name} : {_quoted(values[name])};" for name in UNITS]
    lines.append(f'    capacitive_load_unit ({_number(header.load_unit[0])}, "{header.load_unit[1]}");')
    name, conditions = header.operating
    lines.append(f'    operating_conditions ("{name}") {{')
    for key, value in conditions.items():
        written = _quoted(_text(value)) if isinstance(value, str) or hasattr(value, "value") else _number(value)
        lines.append(f"        {key} : {written};")
    lines += ["    }", f'    default_operating_conditions : {_quoted(values["default_operating_conditions"])};']
    lines += [f"    {key} : {_number(values[key])};" for key in NOMINAL]
    lines += [f'    voltage_map ("{_text(pin)}", {_number(float(level))});' for pin, level in header.voltage_maps]
    lines += [f"    {key} : {_number(values[key])};" for key in THRESHOLDS + ("slew_derate_from_library",)]
    shapes = sorted({(len(record["slews"]), len(record["loads"])) for view in views for timing in view.timings
                     for record in timing.tables.values()})
    for count_1, count_2 in shapes:
        lines += [f'    lu_table_template ("eccap_{count_1}x{count_2}") {{',
                  "        variable_1 : input_net_transition;", "        variable_2 : total_output_net_capacitance;",
                  f'        index_1 ("{", ".join(str(index + 1) for index in range(count_1))}");',
                  f'        index_2 ("{", ".join(str(index + 1) for index in range(count_2))}");', "    }"]
    for view in views:
        lines += cell_text(view, header)
    lines.append("}")
    return "\n".join(lines) + "\n"


def liberty_path(corner, header, folder=None):
    return Path(folder or ngspice.BUILD / "liberty") / corner.name / f"{library_name(header)}.lib"
