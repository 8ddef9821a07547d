import csv
import json
import os
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..kit import Kit, Resize, corner as corner_named, subckt_in
from .cell import Cell

SETTLE = 100e-6            # window of each edge, s
EDGE_AT = 1e-9             # ramp start inside its window, s
EDGES = ("rise", "fall")   # windows of the direct run, in order
METER = 1e-13              # charge meter, F (1 fC reads 10 mV)
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 0.05e-15  # F
SETTLED_SHARE = 0.1
RESIZED = Resize(length=0.17, width_scale=1.15)  # off the table grid in L and W


class PinChargeError(RuntimeError):
    pass


@dataclass
class Row:
    cell: str
    corner: str
    pin: str
    edge: str
    state: str
    predicted_ff: float
    direct_ff: float = float("nan")
    simple_ff: float = float("nan")  # the simple model's prediction, reported and not judged

    @property
    def allowance_ff(self):
        return allowance(femto(self.direct_ff)) * 1e15

    @property
    def share(self):
        return error_share(femto(self.predicted_ff), femto(self.direct_ff))


def femto(value):
    return None if value is None else value * 1e-15


def state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items()) or "none"


def allowance(direct):
    return max(RELATIVE_BOUND * abs(direct), ABSOLUTE_BOUND)


def error_share(predicted, direct):
    """|predicted - direct| as a share of the allowance. A missing value fails."""
    for name, value in (("predicted", predicted), ("direct", direct)):
        if value is None or not np.isfinite(value):
            raise PinChargeError(f"{name} pin capacitance is missing or not a number: {value!r}")
    return abs(predicted - direct) / allowance(direct)


def worst(rows):
    """The row with the largest error share. A row without a direct value fails."""
    if not rows:
        raise PinChargeError("no pin-charge rows to judge")
    return max(rows, key=lambda row: row.share)


def cases(cell):
    """(pin, side state) pairs of every input. A pin that never switches the output fails."""
    found = []
    for pin in cell.inputs:
        states = cell.sensitising_states(pin)
        if not states:
            raise PinChargeError(f"{cell.name} pin {pin}: no side state lets the pin switch the output")
        found += [(pin, state) for state in states]
    return found


def settled(cell, pin, edge, state):
    """Pin levels and DC node voltages before and after the edge."""
    start, end = (0.0, cell.vdd) if edge == "rise" else (cell.vdd, 0.0)
    levels = {other: cell.vdd * value for other, value in state.items()}
    return start, end, [cell.solve({**levels, pin: start}), cell.solve({**levels, pin: end})]


def predict(cell, pin, edge, state, states=None):
    """Pin capacitance from the tables: gate charge after less before, over the swing."""
    start, end, (before, after) = states or settled(cell, pin, edge, state)
    return (cell.gate_charge(pin, after) - cell.gate_charge(pin, before)) / (end - start)


# SIMPLE MODEL

def fitted_parameters(corner, folder=None):
    """Parameters of the simple model per flavour, as 'eccap capfit' fitted them."""
    from ..devices import capmodel
    folder = Path(folder or ngspice.BUILD / "capfit")
    found = {}
    for path in folder.glob(f"*.{corner.name}.json"):
        values = json.loads(path.read_text())["parameters"]
        found[path.name.split(".")[0]] = capmodel.Parameters(
            co=values["co_fF_per_um"] * 1e-9, co_bulk=values["co_bulk_fF_per_um"] * 1e-9,
            cox=values["cox_fF_per_um2"] * 1e-3, delta_l=values["delta_l_um"] * 1e-6)
    return found


def simple_predict(cell, pin, edge, state, parameters, states=None):
    """Pin capacitance from the simple model, each gate term averaged over the regions
    before and after the edge and multiplied by the change of its voltage."""
    from ..devices import capfit, capmodel
    start, end, states = states or settled(cell, pin, edge, state)
    total = 0.0
    for transistor, sized in cell.devices:
        if transistor.gate != pin:
            continue
        if transistor.flavour not in parameters:
            raise PinChargeError(f"no fitted simple model for {transistor.flavour}, run 'eccap capfit' first")
        table = sized.table
        p = table.polarity
        vt = capfit.threshold(table, transistor.w, transistor.l, capfit.THRESHOLD_VDS, -0.1)
        terms = {transistor.drain: [], transistor.source: [], transistor.bulk: []}
        for voltages in states:
            # the terminal at the lower nfet-normalised potential acts as the source
            drain, source = transistor.drain, transistor.source
            if p * (voltages[drain] - voltages[source]) < 0:
                drain, source = source, drain
            vgs = p * (voltages[pin] - voltages[source])
            vds = p * (voltages[drain] - voltages[source])
            values = capmodel.terms(parameters[transistor.flavour], transistor.w * 1e-6, transistor.l * 1e-6,
                                    capmodel.region(vgs, vds, vt))
            terms[source].append(values["cgs"])
            terms[drain].append(values["cgd"])
            terms[transistor.bulk].append(values["cgb"])
        for node, values in terms.items():
            change = (states[1][pin] - states[1][node]) - (states[0][pin] - states[0][node])
            total += np.mean(values) * change
    return total / (end - start)


# DIRECT RUN

def reference_slew_and_load(kit, cell_name, corner):
    slews, loads = kit.index_grid(cell_name, corner)
    return slews[0], loads[0]


def windows(first):
    if first not in EDGES:
        raise PinChargeError(f"an edge is rise or fall, not {first!r}")
    return EDGES if first == EDGES[0] else EDGES[::-1]


def direct_deck(subckt, ports, output, corner, pin, first, state, header, netlist, ramp, load):
    """The pin taking its first edge in one window and returning in the next, each edge a ramp of
    0 to 100 % in ramp seconds, with the output loaded and the pin's charge metered."""
    vdd = corner.vdd
    order = windows(first)
    v_from, v_to = (0.0, vdd) if first == "rise" else (vdd, 0.0)
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", pin: "drive"}
    sides = []
    for other, value in state.items():
        nodes[other] = f"side_{other.lower()}"
        sides.append(f"v{nodes[other]} {nodes[other]} 0 {vdd * value:g}")
    nodes[output] = "out"
    return ngspice.render(
        "pin_charge.sp", cell=subckt, pin=pin, order=" then ".join(order), state=state_text(state),
        corner=corner.name, header=header, netlist=netlist, vdd=f"{vdd:g}", v_from=f"{v_from:g}",
        v_to=f"{v_to:g}", first_start=f"{EDGE_AT:g}", first_end=f"{EDGE_AT + ramp:.12g}",
        second_start=f"{SETTLE + EDGE_AT:.12g}", second_end=f"{SETTLE + EDGE_AT + ramp:.12g}",
        sides="\n".join(sides), ports=" ".join(nodes[port] for port in ports), output="out",
        load=f"{load:.6g}", t_step=f"{ramp / 20:.4g}", t_window=f"{SETTLE:g}", t_stop=f"{2 * SETTLE:g}",
        t_max=f"{SETTLE / 1000:g}", meter_farad=f"{METER:g}")


def check_settled(pin_current, capacitance, swing, edge="rise"):
    # A pin still drawing current at the end of its window would add that current's
    # charge to the window's, so it may carry at most a tenth of the allowance.
    for name, value in (("pin current", pin_current), ("pin capacitance", capacitance)):
        if value is None or not np.isfinite(value):
            raise PinChargeError(f"{name} at the end of the {edge} window is missing or not a number: {value!r}")
    stray = abs(pin_current) * SETTLE
    if stray > SETTLED_SHARE * allowance(capacitance) * abs(swing):
        raise PinChargeError(f"pin draws {pin_current:.3g} A at the end of the {edge} window, "
                             f"{stray:.3g} C over the window")
    return stray


def metered(deck, vdd, first="rise", folder=None):
    """Pin capacitance of each edge of a direct deck: its window's metered charge over the swing."""
    names = ("first", "second")
    result = ngspice.run(deck, [f"{quantity}_{window}" for window in names for quantity in ("charge", "pin")],
                         folder=folder)
    found = {}
    for window, edge in zip(names, windows(first)):
        swing = vdd if edge == "rise" else -vdd
        # i(vpin) flows into the source, so the pin draws -i(vpin)
        found[edge] = -result[f"charge_{window}"][0] / swing
        check_settled(result[f"pin_{window}"][0], found[edge], swing, edge)
    return found


def subckt_name(cell):
    return copy_name(cell.name) if cell.resize else cell.kit.cell_name(cell.name)


def direct(cell, pin, state, header, netlist, slew, load, folder=None):
    """Pin capacitance of the rising and the falling edge, from one run."""
    lower, upper = cell.kit.slew_thresholds(cell.corner)
    deck = direct_deck(subckt_name(cell), cell.ports, cell.output, cell.corner, pin, EDGES[0], state,
                       header, netlist, slew / (upper - lower), load)
    return metered(deck, cell.vdd, EDGES[0], folder)


# RESIZED COPY

def copy_name(cell_name):
    # a name outside the kit's, so that the copy is never taken for a kit cell
    return f"eccap_{cell_name}_resized"


def resized_copy(cell_name, text, kit, source="the netlist"):
    """The resized copy of a kit cell, from netlist text that holds the cell."""
    return RESIZED.subckt(subckt_in(text, kit.cell_name(cell_name), source, cell_name), copy_name(cell_name))


def build_netlist(cell_name, kit, resized=False):
    text = kit.subckt(cell_name)
    return resized_copy(cell_name, text, kit) if resized else text


# COMPARISON

def compare(cell_name, corner, header=None, netlist=None, folder=None, kit=None, simple=False, resized=False):
    kit = kit or Kit()
    cell = Cell(cell_name, corner, kit, resize=RESIZED if resized else None)
    pairs = cases(cell)
    parameters = fitted_parameters(corner) if simple else None
    header = header if header is not None else ngspice.header(corner, kit)
    netlist = netlist if netlist is not None else build_netlist(cell_name, kit, resized)
    slew, load = reference_slew_and_load(kit, cell_name, corner)
    rows = []
    for index, (pin, state) in enumerate(pairs):
        run_folder = Path(folder) / f"run{index}" if folder else None
        measured = direct(cell, pin, state, header, netlist, slew, load, run_folder)
        for edge in EDGES:
            states = settled(cell, pin, edge, state)
            row = Row(subckt_name(cell), corner.name, pin, edge, state_text(state),
                      predict(cell, pin, edge, state, states) * 1e15, measured[edge] * 1e15)
            if simple:
                row.simple_ff = simple_predict(cell, pin, edge, state, parameters, states) * 1e15
            rows.append(row)
    return rows


# REPORTS

def rows_path(cell_name, corner, resized=False):
    return ngspice.BUILD / "pincap" / f"{copy_name(cell_name) if resized else cell_name}.{corner.name}.csv"


def write_rows(rows, cell_name, corner, resized=False):
    path = rows_path(cell_name, corner, resized)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(asdict(rows[0])) + ["allowance_ff", "share"])
        writer.writeheader()
        for row in rows:
            writer.writerow({**asdict(row), "allowance_ff": row.allowance_ff, "share": row.share})
    return path


def format_row(row):
    return (f"{row.cell} {row.corner} {row.pin} {row.edge} [{row.state}]: predicted {row.predicted_ff:.4f} fF, "
            f"direct {row.direct_ff:.4f} fF, error {row.predicted_ff - row.direct_ff:+.4f} fF, "
            f"share {row.share:.3f}")


def signoff_inputs(cell_name, kit, resized=False):
    """Corner, header and netlist of a signoff bench, from the variables that signoff sets."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise PinChargeError(f"bench needs {', '.join(missing)}")
    corner = corner_named(os.environ["SIGNOFF_CORNER"])
    if abs(float(os.environ["SIGNOFF_VDD"]) - corner.vdd) > 1e-9:
        raise PinChargeError(f"signoff's vdd {os.environ['SIGNOFF_VDD']} is not corner {corner.name}'s {corner.vdd}")
    header = f".include {os.environ['SIGNOFF_HEADER']}"
    source = Path(os.environ["SIGNOFF_NETLIST"])
    # the copy is written inline, from the very cell that signoff simulates
    netlist = resized_copy(cell_name, source.read_text(), kit, source.name) if resized else f".include {source}"
    return corner, header, netlist


def signoff_bench(cell_name, resized=False):
    """Worst error share of a cell's pins, with the direct runs on signoff's header and netlist."""
    kit = Kit()
    corner, header, netlist = signoff_inputs(cell_name, kit, resized)
    rows = compare(cell_name, corner, header, netlist, folder=Path(os.environ["SIGNOFF_DIR"]) / "runs", kit=kit,
                   resized=resized)
    for row in rows:
        print(format_row(row))
    print(f"error_share = {worst(rows).share:.4f}")
    return 0
