import csv
import itertools
import os
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ngspice
from .devices.table import DeviceTable
from .kit import Kit, corner as corner_of

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0.0, "VNB": 0.0}
SETTLE = 100e-6          # direct run integrates to here, s
EDGE_AT = 1e-9           # ramp start, s
METER = 1e-13            # charge meter, F (1 fC reads 10 mV)
SOLVER_SWEEPS = 50       # Gauss-Seidel passes before the pseudo-transient takes over
PSEUDO_STEPS = 400
NEWTON_STEPS = 30
NEWTON_TOLERANCE = 1e-7   # V
NODE_CAPACITANCE = 1e-15  # F, fictitious
DIFFERENCE = 1e-7         # V, Jacobian step
SOLVER_TOLERANCE = 1e-7  # V
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 0.05e-15  # F
SETTLED_SHARE = 0.1


class PinChargeError(RuntimeError):
    pass


# CELL

class Cell:
    """A kit cell's transistors with their table sizes, at one corner."""

    def __init__(self, name, corner_name, kit=None, tables=None):
        self.kit = kit or Kit()
        self.name = name
        self.corner = corner_of(corner_name)
        self.vdd = self.corner.vdd
        self.ports = self.kit.ports(name)
        self.transistors = self.kit.transistors(name)
        tables = tables or {}
        self.devices = []
        for transistor in self.transistors:
            if transistor.flavour not in tables:
                tables[transistor.flavour] = DeviceTable.find(transistor.flavour, corner_name)
            sized = tables[transistor.flavour].at_size(transistor.w, transistor.l, ["id", "is", "qg"])
            self.devices.append((transistor, sized))
        gates = {t.gate for t in self.transistors}
        channels = {t.drain for t in self.transistors} | {t.source for t in self.transistors}
        signals = [port for port in self.ports if port not in SUPPLIES]
        self.inputs = [port for port in signals if port in gates and port not in channels]
        self.outputs = [port for port in signals if port in channels]
        self.internal = sorted(channels - set(self.ports))
        if not self.inputs or len(self.outputs) != 1:
            raise PinChargeError(f"{name}: expected inputs and one output, found {signals}")
        self.output = self.outputs[0]

    def fixed(self, levels):
        voltages = {port: (self.vdd if value == "vdd" else value) for port, value in SUPPLIES.items()}
        voltages.update(levels)
        return voltages

    # DC SOLVE

    def _node_current(self, node, voltages):
        """Current into the node from every channel on it."""
        total = 0.0
        for transistor, sized in self.devices:
            if node not in (transistor.drain, transistor.source):
                continue
            source = voltages[transistor.source]
            bias = (voltages[transistor.gate] - source, voltages[transistor.drain] - source,
                    voltages[transistor.bulk] - source)
            if transistor.drain == node:
                total -= sized.value("id", *bias)
            if transistor.source == node:
                total -= sized.value("is", *bias)
        return total

    def solve(self, inputs):
        """DC node voltages with the inputs held, from the Id tables.

        Gauss-Seidel passes solve each node's current sum by bisection. Nodes that
        only leakage holds can be coupled too tightly for them to converge in a
        fixed count, so backward-Euler steps of a fictitious node capacitance,
        each solved by Newton, settle what they leave.
        """
        voltages = self.fixed(inputs)
        unknown = [self.output] + self.internal
        for node in unknown:
            voltages[node] = self.vdd / 2
        # DC nodes of a CMOS cell lie between its rails; a node whose current has
        # no sign change inside them sits on the rail (an on device at Vds = 0).
        low, high = 0.0, self.vdd
        for _ in range(SOLVER_SWEEPS):
            largest = 0.0
            for node in unknown:
                def current(value):
                    voltages[node] = value
                    return self._node_current(node, voltages)
                previous = voltages[node]
                if current(low) <= 0:
                    found = low
                elif current(high) >= 0:
                    found = high
                else:
                    found = brentq(current, low, high, xtol=1e-12, rtol=1e-14, maxiter=200)
                voltages[node] = found
                largest = max(largest, abs(found - previous))
            if largest < SOLVER_TOLERANCE:
                return voltages
        return self._pseudo_transient(voltages, unknown, low, high, inputs)

    def _pseudo_transient(self, voltages, unknown, low, high, inputs):
        """Backward-Euler steps of a fictitious node capacitance, growing until the nodes stop."""
        def residual(values):
            trial = dict(voltages, **dict(zip(unknown, values)))
            return np.array([self._node_current(node, trial) for node in unknown])

        def jacobian(values, base):
            columns = []
            for column in range(len(unknown)):
                moved = values.copy()
                moved[column] += DIFFERENCE
                columns.append((residual(moved) - base) / DIFFERENCE)
            return np.array(columns).T

        values = np.array([voltages[node] for node in unknown])
        step = 1e-12
        identity = np.eye(len(unknown))
        for _ in range(PSEUDO_STEPS):
            start = values.copy()
            trial = values.copy()
            settled = False
            def error(values):
                return NODE_CAPACITANCE * (values - start) / step - residual(values)

            for _ in range(NEWTON_STEPS):
                base = residual(trial)
                system = NODE_CAPACITANCE / step * identity - jacobian(trial, base)
                now = NODE_CAPACITANCE * (trial - start) / step - base
                try:
                    change = np.clip(np.linalg.solve(system, -now), -0.2, 0.2)
                except np.linalg.LinAlgError:
                    break
                # The tables are piecewise linear, so plain Newton can cycle across a
                # grid line: halve the step until the error falls.
                for _ in range(20):
                    moved = np.clip(trial + change, low, high)
                    if np.linalg.norm(error(moved)) < np.linalg.norm(now):
                        break
                    change = change / 2
                change, trial = moved - trial, moved
                if np.max(np.abs(change)) < NEWTON_TOLERANCE:
                    settled = True
                    break
            if not settled:
                step /= 4
                continue
            values = trial
            if step > 1e3 and np.max(np.abs(values - start)) < SOLVER_TOLERANCE:
                return dict(voltages, **dict(zip(unknown, values)))
            step *= 4
        raise PinChargeError(f"{self.name}: DC solve did not settle for {inputs}")

    def gate_charge(self, pin, voltages):
        total = 0.0
        for transistor, sized in self.devices:
            if transistor.gate != pin:
                continue
            source = voltages[transistor.source]
            total += sized.value(
                "qg", voltages[pin] - source, voltages[transistor.drain] - source,
                voltages[transistor.bulk] - source)
        return total

    # ARCS

    def logic(self, inputs):
        return int(self.solve({pin: self.vdd * value for pin, value in inputs.items()})[self.output] > self.vdd / 2)

    def sensitising_states(self, pin):
        """Side-input states in which the pin switches the output."""
        others = [other for other in self.inputs if other != pin]
        states = []
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            if self.logic({**state, pin: 0}) != self.logic({**state, pin: 1}):
                states.append(state)
        return states


@dataclass
class Row:
    cell: str
    corner: str
    pin: str
    edge: str
    state: str
    predicted_ff: float
    direct_ff: float = float("nan")
    notes_ff: float = float("nan")  # the notes' model, reported and not judged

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
    """|predicted - direct| as a share of the allowance; a missing value fails."""
    for name, value in (("predicted", predicted), ("direct", direct)):
        if value is None or not np.isfinite(value):
            raise PinChargeError(f"{name} pin capacitance is missing or not a number: {value!r}")
    return abs(predicted - direct) / allowance(direct)


def worst(rows):
    """The row with the largest error share; any row without a direct value fails."""
    if not rows:
        raise PinChargeError("no pin-charge rows to judge")
    return max(rows, key=lambda row: row.share)


def cases(cell):
    for pin in cell.inputs:
        for state in cell.sensitising_states(pin):
            for edge in ("rise", "fall"):
                yield pin, edge, state


def settled(cell, pin, edge, state):
    """Pin levels and DC node voltages before and after the edge."""
    start, end = (0.0, cell.vdd) if edge == "rise" else (cell.vdd, 0.0)
    levels = {other: cell.vdd * value for other, value in state.items()}
    return start, end, [cell.solve({**levels, pin: start}), cell.solve({**levels, pin: end})]


def predict(cell, pin, edge, state, states=None):
    """Pin capacitance from the tables: gate charge after less before, over the swing."""
    start, end, (before, after) = states or settled(cell, pin, edge, state)
    return (cell.gate_charge(pin, after) - cell.gate_charge(pin, before)) / (end - start)


def notes_parameters(corner_name, folder=None):
    """Fitted parameters of the notes' model per flavour, from 'eccap capfit'."""
    import json
    from .devices import capmodel
    folder = Path(folder or ngspice.BUILD / "capfit")
    found = {}
    for path in folder.glob(f"*.{corner_name}.json"):
        values = json.loads(path.read_text())["parameters"]
        found[path.name.split(".")[0]] = capmodel.Parameters(
            co=values["co_fF_per_um"] * 1e-9, co_bulk=values["co_bulk_fF_per_um"] * 1e-9,
            cox=values["cox_fF_per_um2"] * 1e-3, delta_l=values["delta_l_um"] * 1e-6)
    return found


def notes_predict(cell, pin, edge, state, parameters, states=None):
    """Pin capacitance from the notes' model: each gate term times the change of its
    voltage, with the term averaged over the regions before and after the edge."""
    from .devices import capfit, capmodel
    start, end, states = states or settled(cell, pin, edge, state)
    total = 0.0
    for transistor, sized in cell.devices:
        if transistor.gate != pin:
            continue
        if transistor.flavour not in parameters:
            raise PinChargeError(f"no fitted notes' model for {transistor.flavour}; run 'eccap capfit' first")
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

def reference_slew_and_load(kit, cell_name, corner_name):
    slews, loads = kit.index_grid(cell_name, corner_name)
    return slews[0], loads[0]


def direct_deck(cell, pin, edge, state, header, netlist, slew, load):
    lower, upper = cell.kit.slew_thresholds(cell.corner.name)
    ramp = slew / (upper - lower)
    v_start, v_end = (0.0, cell.vdd) if edge == "rise" else (cell.vdd, 0.0)
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", pin: "drive"}
    sides = []
    for other, value in state.items():
        nodes[other] = f"side_{other.lower()}"
        sides.append(f"v{nodes[other]} {nodes[other]} 0 {cell.vdd * value:g}")
    nodes[cell.output] = "out"
    return ngspice.render(
        "pin_charge.sp", cell=cell.kit.cell_name(cell.name), pin=pin, edge=edge, state=state_text(state),
        corner=cell.corner.name, header=header, netlist=netlist, vdd=f"{cell.vdd:g}",
        v_start=f"{v_start:g}", v_end=f"{v_end:g}", t_edge=f"{EDGE_AT:g}", t_end=f"{EDGE_AT + ramp:.6g}",
        sides="\n".join(sides), ports=" ".join(nodes[port] for port in cell.ports), output="out",
        load=f"{load:.6g}", t_step=f"{ramp / 20:.4g}", t_stop=f"{SETTLE:g}", t_max=f"{SETTLE / 1000:g}", meter_farad=f"{METER:g}")


def check_settled(pin_current, capacitance, swing):
    """A pin still drawing current at the end of the run would add that current's charge
    to the window's: it may carry at most a tenth of the allowance over the window."""
    for name, value in (("pin current", pin_current), ("pin capacitance", capacitance)):
        if value is None or not np.isfinite(value):
            raise PinChargeError(f"{name} at the end of the direct run is missing or not a number: {value!r}")
    stray = abs(pin_current) * SETTLE
    if stray > SETTLED_SHARE * allowance(capacitance) * abs(swing):
        raise PinChargeError(f"pin draws {pin_current:.3g} A at {SETTLE:g} s, {stray:.3g} C over the window")
    return stray


def direct(cell, pin, edge, state, header, netlist, slew, load, folder=None):
    deck = direct_deck(cell, pin, edge, state, header, netlist, slew, load)
    result = ngspice.run(deck, ["charge", "out_final", "pin_final"], folder=folder)
    swing = cell.vdd if edge == "rise" else -cell.vdd
    # i(vpin) flows into the source, so the pin draws -i(vpin)
    capacitance = -result["charge"][0] / swing
    check_settled(result["pin_final"][0], capacitance, swing)
    return capacitance


def compare(cell_name, corner_name, header=None, netlist=None, folder=None, kit=None, notes=False):
    kit = kit or Kit()
    cell = Cell(cell_name, corner_name, kit)
    parameters = notes_parameters(corner_name) if notes else None
    header = header if header is not None else ngspice.header(corner_name, kit)
    netlist = netlist if netlist is not None else kit.subckt(cell_name)
    slew, load = reference_slew_and_load(kit, cell_name, corner_name)
    rows = []
    for index, (pin, edge, state) in enumerate(cases(cell)):
        states = settled(cell, pin, edge, state)
        row = Row(kit.cell_name(cell_name), corner_name, pin, edge, state_text(state),
                  predict(cell, pin, edge, state, states) * 1e15)
        run_folder = Path(folder) / f"run{index}" if folder else None
        row.direct_ff = direct(cell, pin, edge, state, header, netlist, slew, load, run_folder) * 1e15
        if notes:
            row.notes_ff = notes_predict(cell, pin, edge, state, parameters, states) * 1e15
        rows.append(row)
    return rows


# REPORTS

def rows_path(cell_name, corner_name):
    return ngspice.BUILD / "pincap" / f"{cell_name}.{corner_name}.csv"


def write_rows(rows, cell_name, corner_name):
    path = rows_path(cell_name, corner_name)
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


def signoff_bench(cell_name):
    """Worst error share of a cell's pins, with the direct runs on signoff's header and netlist."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise PinChargeError(f"bench needs {', '.join(missing)}")
    corner_name = os.environ["SIGNOFF_CORNER"]
    corner = corner_of(corner_name)
    if abs(float(os.environ["SIGNOFF_VDD"]) - corner.vdd) > 1e-9:
        raise PinChargeError(f"signoff's vdd {os.environ['SIGNOFF_VDD']} is not corner {corner_name}'s {corner.vdd}")
    header = f".include {os.environ['SIGNOFF_HEADER']}"
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}"
    rows = compare(cell_name, corner_name, header, netlist, folder=Path(os.environ["SIGNOFF_DIR"]) / "runs")
    for row in rows:
        print(format_row(row))
    print(f"error_share = {worst(rows).share:.4f}")
    return 0
