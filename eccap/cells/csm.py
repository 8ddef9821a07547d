import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ngspice
from ..devices.sweep import terminal_charges
from ..kit import Kit
from .bench import NETWORKS, flatten

STEP = 0.025              # V, Vin and Vout
REACH = 0.6               # V beyond each rail, for the output's overshoot
TERMS = ("iout", "ci", "cm", "co", "cr")
UNITS = {"iout": "A", "ci": "F", "cm": "F", "co": "F", "cr": "F"}
SAVED = ("qg", "qd", "qs", "qb", "cgso", "cgdo", "cgbo", "capbd", "capbs")
AC_FREQUENCY = 1e6        # Hz
AC_TERMS = ("in_from_in", "out_from_in", "out_from_out", "in_from_out")  # dQ(port)/dV(port)
AC_BOUND = 0.10           # of each port capacitance; a factor of 2 or a swap is far past it
SIZE_BUDGET = 5e6         # bytes of tables per arc and corner


class CsmError(RuntimeError):
    pass


def axis(vdd):
    count = int(round((vdd + 2 * REACH) / STEP)) + 1
    return np.round(-REACH + STEP * np.arange(count), 6)


def arc_id(arc):
    state = "".join(f"{pin}{level}" for pin, level in arc.state)
    return f"{arc.pin}_{arc.output}" + (f"_{state}" if state else "")


def arc_text(cell_name, arc):
    return f"{cell_name} {arc.pin}->{arc.output} [{arc.state_text}]"


# DECKS

def sides(bench, vdd):
    return "\n".join(f"v{bench.node(pin)} {bench.node(pin)} 0 {vdd * level:g}" for pin, level in bench.state)


def dc_deck(bench, corner, header):
    grid = axis(corner.vdd)
    names, lets = [], []
    for network in NETWORKS:
        terminal = bench.networks[network].terminal
        names.append(f"i_{network}")
        lets.append(f"let i_{network} = i(v{terminal})")
        for transistor in bench.networks[network].transistors:
            for quantity in SAVED:
                name = f"{transistor.name.lower()}_{quantity}"
                names.append(name)
                lets.append(f"let {name} = @{bench.device(transistor)}[{quantity}]")
        for node in bench.networks[network].internal:
            names.append(f"v_{bench.node(node)}")
            lets.append(f"let v_{bench.node(node)} = v({bench.node(node)})")
    saves = [f"i(v{bench.networks[network].terminal})" for network in NETWORKS]
    saves += [line.split("= ", 1)[1] for line in lets if "@" in line or "= v(" in line]
    return ngspice.render(
        "csm_dc.sp", cell=bench.cell, pin=bench.pin, output=bench.output, state=state_words(bench.state),
        corner=corner.name, header=header, devices="\n".join(bench.lines), vdd=f"{corner.vdd:g}",
        sides=sides(bench, corner.vdd), saves=" ".join(saves), low=f"{grid[0]:g}", high=f"{grid[-1]:g}",
        step=f"{STEP:g}", lets="\n".join(lets), names=" ".join(names)), names


def ac_deck(bench, corner, header, vin, vout):
    return ngspice.render(
        "csm_ac.sp", cell=bench.cell, pin=bench.pin, output=bench.output, state=state_words(bench.state),
        corner=corner.name, header=header, devices="\n".join(bench.lines), vdd=f"{corner.vdd:g}",
        sides=sides(bench, corner.vdd), vin=f"{vin:g}", vout=f"{vout:g}", frequency=f"{AC_FREQUENCY:g}")


def state_words(state):
    return " ".join(f"{pin}={level}" for pin, level in state) or "none"


# CHARGES

def node_voltages(bench, corner, grid, result):
    vin, vout = np.meshgrid(grid, grid, indexing="ij")
    voltages = {"in": vin, "out": vout, "vpwr": np.full_like(vin, corner.vdd), "vgnd": np.zeros_like(vin)}
    for network in NETWORKS:
        voltages[bench.networks[network].terminal] = vout
        for node in bench.networks[network].internal:
            voltages[bench.node(node)] = result[f"v_{bench.node(node)}"]
    for pin, level in bench.state:
        voltages[bench.node(pin)] = np.full_like(vin, corner.vdd * level)
    return voltages


def network_charges(bench, network, voltages, result):
    """Charge on each node from the network's devices, and the junction capacitance on each node."""
    charges, junctions = {}, {}
    for transistor in bench.networks[network].transistors:
        nodes = {terminal: bench.node(getattr(transistor, terminal)) for terminal in ("drain", "gate", "source", "bulk")}
        for terminal in ("drain", "source"):
            if getattr(transistor, terminal) == bench.output:
                nodes[terminal] = bench.networks[network].terminal
        v = {terminal: voltages[node] for terminal, node in nodes.items()}
        raw = {quantity: result[f"{transistor.name.lower()}_{quantity}"] for quantity in SAVED}
        total = terminal_charges(raw, bench.networks[network].polarity, v["gate"] - v["source"],
                                 v["drain"] - v["source"], v["bulk"] - v["source"], quantities=("qg", "qd", "qs", "qb"))
        for terminal, quantity in (("gate", "qg"), ("drain", "qd"), ("source", "qs"), ("bulk", "qb")):
            charges[nodes[terminal]] = charges.get(nodes[terminal], 0) + total[quantity]
        for terminal, quantity in (("drain", "capbd"), ("source", "capbs")):
            junctions[nodes[terminal]] = junctions.get(nodes[terminal], 0) + raw[quantity]
    return charges, junctions


def port_capacitances(charge_in, charge_out, junction_out):
    """Ci, Cm and Co of the two-port form from the port charges on the (Vin, Vout) grid."""
    in_from_in = np.gradient(charge_in, STEP, axis=0)
    in_from_out = np.gradient(charge_in, STEP, axis=1)
    out_from_in = np.gradient(charge_out, STEP, axis=0)
    out_from_out = np.gradient(charge_out, STEP, axis=1) + junction_out
    miller = -out_from_in
    return {"ci": in_from_in - miller, "cm": miller, "co": out_from_out - miller, "cr": in_from_out + miller}


# MODEL

@dataclass
class Model:
    cell: str
    pin: str
    output: str
    state: tuple
    sense: str
    corner: str
    vdd: float
    grid: np.ndarray
    tables: dict                                # {network: {term: [Vin, Vout] float32}}
    meta: dict = field(default_factory=dict)

    @property
    def name(self):
        state = "".join(f"{pin}{level}" for pin, level in self.state)
        return f"{self.pin}_{self.output}" + (f"_{state}" if state else "")

    @property
    def text(self):
        return f"{self.cell} {self.pin}->{self.output} [{state_words(self.state)}] {self.corner}"

    def total(self, term):
        return sum(self.tables[network][term].astype(float) for network in NETWORKS)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        meta = dict(self.meta, cell=self.cell, pin=self.pin, output=self.output, state=list(map(list, self.state)),
                    sense=self.sense, corner=self.corner, vdd=self.vdd, step=STEP, reach=REACH, units=UNITS)
        arrays = {f"{network}_{term}": np.asarray(values, np.float32)
                  for network, terms in self.tables.items() for term, values in terms.items()}
        np.savez_compressed(path, meta=json.dumps(meta), grid=np.asarray(self.grid, np.float32), **arrays)
        return path

    @classmethod
    def load(cls, path, expect=None):
        path = Path(path)
        label = expect or path.name
        if not path.is_file():
            raise CsmError(f"{label}: no CSM table file {path}; run 'eccap csm' first")
        try:
            with np.load(path) as stored:
                meta = json.loads(str(stored["meta"]))
                grid = stored["grid"].astype(float)
                tables = {network: {term: stored[f"{network}_{term}"] for term in TERMS} for network in NETWORKS}
        except Exception as error:
            raise CsmError(f"{label}: CSM table file {path} is cut short or garbled ({error})") from None
        expected = axis(meta.get("vdd", float("nan")))
        if len(grid) != len(expected) or np.max(np.abs(grid - expected)) > 1e-6:
            raise CsmError(f"{label}: CSM table file {path} has a grid that is not the corner's")
        for network, terms in tables.items():
            for term, values in terms.items():
                if values.shape != (len(grid), len(grid)) or not np.all(np.isfinite(values)):
                    raise CsmError(f"{label}: {network} {term} in {path} is cut short or not finite")
        return cls(meta["cell"], meta["pin"], meta["output"], tuple(map(tuple, meta["state"])), meta["sense"],
                   meta["corner"], meta["vdd"], grid, tables, meta)


def model_path(cell_name, corner_name, name, folder=None):
    return Path(folder or ngspice.BUILD / "csm") / cell_name / corner_name / f"{name}.npz"


# EXTRACTION

def extract(cell_name, arc, corner, kit=None, header=None, folder=None):
    """Network currents and port capacitances of one arc over Vin and Vout, from one nested dc run."""
    kit = kit or Kit()
    bench = flatten(cell_name, arc.pin, arc.state, kit)
    header = header if header is not None else ngspice.header(corner, kit)
    grid = axis(corner.vdd)
    deck, names = dc_deck(bench, corner, header)
    try:
        raw = ngspice.run(deck, [f"0/{name}" for name in names], use_cache=False, folder=folder)
    except ngspice.SimulationError as error:
        raise CsmError(f"{arc_text(cell_name, arc)} {corner.name}: extraction run failed: {error}") from None
    result = {name: raw[f"0/{name}"] for name in names}
    count = len(grid)
    for name in names:
        if result[name].size != count * count:
            raise CsmError(f"{arc_text(cell_name, arc)} {corner.name}: {name} has {result[name].size} points, "
                           f"not {count * count}")
        # dc vout inner, vin outer: rows are Vin, columns Vout
        result[name] = result[name].reshape(count, count)

    voltages = node_voltages(bench, corner, grid, result)
    tables = {}
    for network in NETWORKS:
        terminal = bench.networks[network].terminal
        charges, junctions = network_charges(bench, network, voltages, result)
        zero = np.zeros((count, count))
        terms = port_capacitances(charges.get("in", zero), charges.get(terminal, zero), junctions.get(terminal, zero))
        terms["iout"] = result[f"i_{network}"]
        tables[network] = {term: np.asarray(terms[term], np.float32) for term in TERMS}
    meta = {"models": ngspice.model_key(corner, kit), "ngspice": ngspice.version(), "network_nodes":
            {network: list(bench.networks[network].internal) for network in NETWORKS}}
    return Model(cell_name, arc.pin, arc.output, tuple(arc.state), arc.sense, corner.name, corner.vdd, grid,
                 tables, meta)


# SECOND SIMULATION OF THE CAPACITANCES

def ac_bias(vdd):
    """The grid point nearest half the supply in both ports, where both networks conduct."""
    grid = axis(vdd)
    index = int(np.argmin(np.abs(grid - vdd / 2)))
    return index, float(grid[index])


def ac_point(model, kit=None, header=None, folder=None):
    """Port capacitances of the model at one bias against an AC run there."""
    from ..kit import corner as corner_named
    kit = kit or Kit()
    corner = corner_named(model.corner)
    bench = flatten(model.cell, model.pin, model.state, kit)
    header = header if header is not None else ngspice.header(corner, kit)
    index, bias = ac_bias(model.vdd)
    deck = ac_deck(bench, corner, header, bias, bias)
    try:
        result = ngspice.run(deck, list(AC_TERMS), folder=folder)
    except ngspice.SimulationError as error:
        raise CsmError(f"{model.text}: AC run failed: {error}") from None
    ci, cm, co, cr = (float(model.total(term)[index, index]) for term in ("ci", "cm", "co", "cr"))
    table = {"in_from_in": ci + cm, "out_from_in": -cm, "out_from_out": co + cm, "in_from_out": cr - cm}
    ac = {name: float(result[name][0]) for name in AC_TERMS}
    return {"vin": bias, "vout": bias, "table": table, "ac": ac, "errors": ac_errors(table, ac)}


def ac_errors(table, ac):
    """Relative error of each port capacitance. A missing or non-finite value fails."""
    errors = {}
    for name in AC_TERMS:
        values = (table.get(name), ac.get(name))
        if any(value is None or not np.isfinite(value) for value in values) or ac[name] == 0:
            raise CsmError(f"port capacitance {name} is missing or not a number: table {values[0]}, AC {values[1]}")
        errors[name] = (table[name] - ac[name]) / abs(ac[name])
    return errors


def ac_misses(point):
    return {name: error for name, error in point["errors"].items() if abs(error) > AC_BOUND}
