import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ngspice
from ..devices.sweep import terminal_charges
from ..kit import Kit, corner as corner_named
from .bench import NETWORKS, flatten

STEP = 0.025              # V, Vin and Vout of an arc whose networks are all two-port
STACK_STEP = 0.05         # V, Vin and Vout of an arc with a stacked network
STATE_STEP = 0.1          # V, the state, and Vin and Vout of the capacitances of a three-port network
REACH = 0.6               # V beyond each rail, for the output's overshoot
STATE_REACH = 0.9         # V above vdd, for a stack node's own overshoot (2.48 V at tt in the plan's runs)
STATE_BAND = 0.01         # V, the state's step near its conducting rail
BAND = (-0.05, 0.25)      # V from that rail
TWO_PORT = ("iout", "ci", "cm", "co", "cr")
THREE_PORT = TWO_PORT + ("istate", "cis", "cos", "csi", "cso", "css")
CURRENTS = ("iout", "istate")
TERMS = TWO_PORT
SAVED = ("qg", "qd", "qs", "qb", "cgso", "cgdo", "cgbo", "capbd", "capbs")
CONDUCTANCES = ("gm", "gds", "gmbs", "vgs", "vds", "vbs", "cdd", "css")
SHARE_FREQUENCY = 1e8     # Hz, at which a free node's charge is shared among its neighbours
RSH = re.compile(r"^\s*rsh\s+(\S+)\s*$")
LEAK = 1e-15              # S from each free node to ground, so that an off stack still solves
AC_FREQUENCY = 1e8        # Hz, the share frequency of the free nodes
AC_TERMS = ("in_from_in", "out_from_in", "out_from_out", "in_from_out")  # dQ(port)/dV(port)
AC_BOUND = 0.10           # of each port capacitance's own AC value; a factor of 2 or a swap is far past it
AC_FLOOR = 1e-18          # F, least allowance of a coupling, measured by 'eccap ac-floor' on nand2_1 B->Y at tt
SIZE_BUDGET = 5e6         # bytes of tables per arc and corner


class CsmError(RuntimeError):
    pass


def axis(vdd, step=STEP):
    count = int(round((vdd + 2 * REACH) / step)) + 1
    return np.round(-REACH + step * np.arange(count), 6)


def state_axis(vdd, network="pull_down"):
    """The state's levels: 100 mV over its reach, and 10 mV near the rail that its stack
    conducts to, where the output device's current hangs on its source voltage."""
    count = int(round((vdd + REACH + STATE_REACH) / STATE_STEP)) + 1
    coarse = np.round(-REACH + STATE_STEP * np.arange(count), 6)
    low, high = BAND if network == "pull_down" else (vdd - BAND[1], vdd - BAND[0])
    fine = np.round(low + STATE_BAND * np.arange(int(round((high - low) / STATE_BAND)) + 1), 6)
    return np.unique(np.concatenate([coarse[(coarse < low - 1e-9) | (coarse > high + 1e-9)], fine]))


def on_lattice(levels):
    """The levels on the 100 mV lattice of the state, where its capacitances are kept."""
    steps = (np.asarray(levels) + REACH) / STATE_STEP
    return np.abs(steps - np.round(steps)) < 1e-6


def model_name(pin, output, state):
    state = "".join(f"{side}{level}" for side, level in state)
    return f"{pin}_{output}" + (f"_{state}" if state else "")


def arc_text(cell_name, arc):
    return f"{cell_name} {arc.pin}->{arc.output} [{arc.state_text}]"


def state_words(state):
    return " ".join(f"{pin}={level}" for pin, level in state) or "none"


def stacked(bench):
    return [network for network in NETWORKS if bench.networks[network].states]


# DECKS

def sides(bench, vdd):
    return "\n".join(f"v{bench.node(pin)} {bench.node(pin)} 0 {vdd * level:g}" for pin, level in bench.state)


def held(bench, vdd):
    """Sources on the state nodes, each at its rail's far side until a sweep moves it."""
    return {network: (bench.networks[network].state_node, 0.0 if network == "pull_down" else vdd)
            for network in stacked(bench)}


def probes(bench, network):
    """(name, ngspice vector) of one network's currents, device charges and free nodes."""
    found = [(f"i_{network}", f"i(v{bench.networks[network].terminal})")]
    if bench.networks[network].states:
        found.append((f"is_{network}", f"i(v{bench.networks[network].state_node})"))
    for transistor in bench.networks[network].transistors:
        found += [(f"{transistor.name.lower()}_{quantity}", f"@{bench.device(transistor)}[{quantity}]")
                  for quantity in SAVED]
    for transistor in bench.networks[network].transistors:
        found += [(f"{transistor.name.lower()}_{quantity}", f"@{bench.device(transistor)}[{quantity}]")
                  for quantity in CONDUCTANCES]
    found += [(f"v_{bench.node(node)}", f"v({bench.node(node)})") for node in bench.networks[network].free]
    return found


def dc_deck(bench, corner, header, networks, sweep=None, step=STEP):
    """One nested dc sweep of Vin and Vout, or one at each level of a network's state."""
    grid = axis(corner.vdd, step)
    chosen = [item for network in networks for item in probes(bench, network)]
    names = [name for name, _ in chosen]
    body = [f"dc vout {grid[0]:g} {grid[-1]:g} {step:g} vin {grid[0]:g} {grid[-1]:g} {step:g}"]
    body += [f"let {name} = {vector}" for name, vector in chosen]
    body.append("write result.raw " + " ".join(names))
    holds = held(bench, corner.vdd)
    if sweep:
        node = holds[sweep][0]
        sweeps = []
        for level in state_axis(corner.vdd, sweep):
            sweeps += [f"alter v{node} dc={level:g}"] + body
        over = f"Vin and Vout at each level of {node}"
    else:
        sweeps = body
        over = "Vin and Vout"
    saves = [vector.lstrip("-") for _, vector in chosen]
    return ngspice.render(
        "csm_dc.sp", cell=bench.cell, pin=bench.pin, output=bench.output, state=state_words(bench.state),
        over=over, corner=corner.name, header=header, devices="\n".join(bench.lines),
        holds="\n".join(f"v{node} {node} 0 {value:g}" for node, value in holds.values()), vdd=f"{corner.vdd:g}",
        sides=sides(bench, corner.vdd), saves=" ".join(saves), sweeps="\n".join(sweeps)), names


# CHARGES

def node_voltages(bench, corner, grid, network, result, levels=None):
    shape = (len(grid), len(grid)) + ((len(levels),) if levels is not None else ())
    vin = np.broadcast_to(grid.reshape((-1, 1) + (1,) * (len(shape) - 2)), shape)
    vout = np.broadcast_to(grid.reshape((1, -1) + (1,) * (len(shape) - 2)), shape)
    voltages = {"in": vin, "out": vout, "vpwr": np.full(shape, corner.vdd), "vgnd": np.zeros(shape),
                bench.networks[network].terminal: vout}
    for other, (node, value) in held(bench, corner.vdd).items():
        voltages[node] = np.full(shape, value)
    if levels is not None:
        voltages[bench.networks[network].state_node] = np.broadcast_to(levels, shape)
    for node in bench.networks[network].free:
        voltages[bench.node(node)] = result[f"v_{bench.node(node)}"]
    for pin, level in bench.state:
        voltages[bench.node(pin)] = np.full(shape, corner.vdd * level)
    return voltages


def series_resistances(bench, corner, header):
    """{device: (Rd, Rs)} of the diffusion resistances that BSIM4 puts between each
    terminal and its channel, the sheet resistance times the squares of the instance."""
    devices = [t for network in NETWORKS for t in bench.networks[network].transistors]
    lines = [f"showmod {bench.device(t)} : rsh" for t in devices]
    for t in devices:
        for side in ("nrd", "nrs"):
            lines += [f"let {t.name.lower()}_{side} = @{bench.device(t)}[{side}]",
                      f"echo result {t.name.lower()}_{side} $&{t.name.lower()}_{side}"]
    deck = "\n".join([f"* {bench.cell} diffusion resistances, {corner.name}", header, *bench.lines,
                      "vout out 0 0", "vin in 0 0", f"vvpwr vpwr 0 {corner.vdd:g}", "vvgnd vgnd 0 0",
                      sides(bench, corner.vdd),
                      *[f"v{node} {node} 0 {value:g}" for node, value in held(bench, corner.vdd).values()],
                      ".control", "op", *lines, ".endc", ".end"])
    names = [f"{t.name.lower()}_{side}" for t in devices for side in ("nrd", "nrs")]
    result, log = ngspice.run(deck, names, with_log=True)
    sheets = [float(match.group(1)) for match in map(RSH.match, log.splitlines()) if match]
    if len(sheets) != len(devices):
        raise CsmError(f"{bench.cell}: found {len(sheets)} sheet resistances for {len(devices)} devices")
    return {t.name: (sheet * float(result[f"{t.name.lower()}_nrd"][0]), sheet * float(result[f"{t.name.lower()}_nrs"][0]))
            for t, sheet in zip(devices, sheets)}


def device_shares(reverse, gd, gs, drain_conductance, source_conductance):
    """The external drain's share in the charge of the node behind the drain resistance,
    and in that of the node behind the source resistance. The external source gives the
    rest of each, through the channel. gd and gs are the channel's conductances to BSIM4's
    inner drain and inner source, which are swapped where it runs reversed."""
    gd, gs = np.asarray(gd, float), np.asarray(gs, float)
    # current leaving each node for unit voltage changes of (drain side, source side)
    a11 = drain_conductance + np.where(reverse, gs, gd)
    a12 = -np.where(reverse, gd, gs)
    a21 = -np.where(reverse, gs, gd)
    a22 = source_conductance + np.where(reverse, gd, gs)
    determinant = a11 * a22 - a12 * a21
    found = []
    for demand in ((1.0, 0.0), (0.0, 1.0)):
        b1, b2 = -demand[0], -demand[1]
        drain_side = (b1 * a22 - a12 * b2) / determinant
        found.append(-drain_conductance * drain_side)
    return found


def carriers(bench, network, voltages, result, resistances):
    """(charge or junction, {node: share}) on the grid: every charge that the network's
    devices hold, with the share of it that each external node supplies."""
    found = []
    for transistor in bench.networks[network].transistors:
        nodes = {terminal: bench.node(getattr(transistor, terminal)) for terminal in ("drain", "gate", "source", "bulk")}
        for terminal in ("drain", "source"):
            if getattr(transistor, terminal) == bench.output:
                nodes[terminal] = bench.networks[network].terminal
        v = {terminal: voltages[node] for terminal, node in nodes.items()}
        name = transistor.name.lower()
        raw = {quantity: result[f"{name}_{quantity}"] for quantity in SAVED}

        # The overlaps and junctions sit on BSIM4's inner drain and source, behind the
        # diffusion resistances, so they move with the inner voltages that ngspice reports
        # (in the netlist's orientation, with an nfet's sign).
        polarity = bench.networks[network].polarity
        inner = {"vgs": polarity * result[f"{name}_vgs"], "vds": polarity * result[f"{name}_vds"],
                 "vbs": polarity * result[f"{name}_vbs"]}
        inner_source = v["gate"] - inner["vgs"]
        inner_drain = inner_source + inner["vds"]
        total = terminal_charges(raw, polarity, inner["vgs"], inner["vds"], inner["vbs"],
                                 quantities=("qg", "qd", "qs", "qb"))
        reverse = result[f"{name}_vds"] < 0
        gd = result[f"{name}_gds"]
        gs = result[f"{name}_gm"] + result[f"{name}_gds"] + result[f"{name}_gmbs"]
        drain_r, source_r = resistances[transistor.name]
        drain_share, source_share = device_shares(reverse, gd, gs, 1 / drain_r, 1 / source_r)
        behind_drain = spread((nodes["drain"], drain_share), (nodes["source"], 1 - drain_share))
        behind_source = spread((nodes["drain"], source_share), (nodes["source"], 1 - source_share))
        found += [("charge", total["qg"], {nodes["gate"]: 1.0}), ("charge", total["qb"], {nodes["bulk"]: 1.0}),
                  ("charge", total["qd"], behind_drain), ("charge", total["qs"], behind_source),
                  ("junction", (raw["capbd"], inner_drain), behind_drain),
                  ("junction", (raw["capbs"], inner_source), behind_source)]
    return found


def spread(*pairs):
    found = {}
    for node, share in pairs:
        found[node] = found.get(node, 0.0) + share
    return found


def free_shares(bench, network, result, ports):
    """{free node: {port: share}} of the current that a free node's charge draws from each
    port, from the small-signal conductances of the channels on the free nodes. The rails
    give the rest."""
    free = [bench.node(node) for node in bench.networks[network].free]
    if not free:
        return {}
    devices, holding = [], {}
    for transistor in bench.networks[network].transistors:
        drain, source = bench.node(transistor.drain), bench.node(transistor.source)
        if transistor.drain == bench.output:
            drain = bench.networks[network].terminal
        if transistor.source == bench.output:
            source = bench.networks[network].terminal
        if drain not in free and source not in free:
            continue
        name = transistor.name.lower()
        reverse = result[f"{name}_vds"] < 0
        gd = result[f"{name}_gds"]
        gs = result[f"{name}_gm"] + result[f"{name}_gds"] + result[f"{name}_gmbs"]
        # BSIM4's inner drain is the netlist source where it runs reversed
        devices.append((np.where(reverse, 1, 0), drain, source, gd, gs))
        # the node's own capacitance, which holds its charge where the channels are too
        # weak to carry it in a cycle of the share frequency
        own = {drain: np.where(reverse, result[f"{name}_css"], result[f"{name}_cdd"]) + result[f"{name}_cgdo"]
               + result[f"{name}_capbd"],
               source: np.where(reverse, result[f"{name}_cdd"], result[f"{name}_css"]) + result[f"{name}_cgso"]
               + result[f"{name}_capbs"]}
        for node, value in own.items():
            if node in free:
                holding[node] = holding.get(node, 0.0) + np.abs(value)
    shape = np.shape(result[f"v_{free[0]}"])
    count = len(free)
    matrix = np.zeros(shape + (count, count), complex)
    for index, node in enumerate(free):
        matrix[..., index, index] += LEAK + 2j * np.pi * SHARE_FREQUENCY * holding.get(node, 0.0)

    def inner(device):
        reverse, drain, source, gd, gs = device
        return [(drain, source, reverse == 0), (source, drain, reverse == 1)]

    # current leaving each free node: the channel current from inner drain to inner
    # source is gd dV(inner drain) - gs dV(inner source)
    for device in devices:
        gd, gs = device[3], device[4]
        for inner_drain, inner_source, chosen in inner(device):
            for node, sign in ((inner_drain, 1.0), (inner_source, -1.0)):
                if node not in free:
                    continue
                row = free.index(node)
                for other, coefficient in ((inner_drain, gd), (inner_source, -gs)):
                    if other in free:
                        matrix[..., row, free.index(other)] += np.where(chosen, sign * coefficient, 0.0)
    demand = -np.broadcast_to(np.eye(count), shape + (count, count))
    changes = np.linalg.solve(matrix, demand)   # [..., free node, unit demand at a free node]
    shares = {node: {port: np.zeros(shape, complex) for port in ports} for node in free}
    for device in devices:
        gd, gs = device[3], device[4]
        for inner_drain, inner_source, chosen in inner(device):
            for unit, node in enumerate(free):
                rise = np.zeros(shape, complex)
                for other, coefficient in ((inner_drain, gd), (inner_source, -gs)):
                    if other in free:
                        rise = rise + coefficient * changes[..., free.index(other), unit]
                rise = np.where(chosen, rise, 0.0)
                # a port on the inner drain gives the rise of the channel current, and one on
                # the inner source takes it
                if inner_drain in shares[node]:
                    shares[node][inner_drain] += rise
                if inner_source in shares[node]:
                    shares[node][inner_source] -= rise
    return {node: {port: value.real for port, value in found.items()} for node, found in shares.items()}


def port_matrix(ports, found, free, voltages, steps, shares=None):
    """dQ(port)/dV(port) on the grid from the charge carriers. A free node's charge is
    drawn from the ports that its channels reach, in the shares given."""
    shape = voltages["in"].shape

    def slopes(values):
        values = np.broadcast_to(values, shape)
        return [np.gradient(values, steps[axis], axis=axis) for axis in range(len(ports))]

    def moves(node):
        if node in ports:
            return [np.full(shape, 1.0 if axis == ports.index(node) else 0.0) for axis in range(len(ports))]
        if node in voltages and node in free:
            return slopes(voltages[node])
        return [np.zeros(shape) for _ in ports]

    matrix = {port: [np.zeros(shape) for _ in ports] for port in ports}
    demand = {node: [np.zeros(shape) for _ in ports] for node in free}
    for kind, values, destinations in found:
        if kind == "charge":
            rows = slopes(values)
        else:
            capacitance, node = values
            rows = [capacitance * move for move in (moves(node) if isinstance(node, str) else slopes(node))]
        for node, share in destinations.items():
            target = matrix.get(node, demand.get(node))
            if target is None:
                continue  # a rail
            for axis in range(len(ports)):
                target[axis] = target[axis] + share * rows[axis]
    for node in free:
        for port in ports:
            share = (shares or {}).get(node, {}).get(port)
            if share is not None:
                matrix[port] = [row + share * value for row, value in zip(matrix[port], demand[node])]
    return matrix


def port_capacitances(charge_in, charge_out, junction_out):
    """Ci, Cm, Co and Cr of the two-port form from the port charges on the (Vin, Vout) grid."""
    voltages = {"in": np.zeros_like(charge_in)}
    found = [("charge", charge_in, {"in": 1.0}), ("charge", charge_out, {"out": 1.0}),
             ("junction", (junction_out, "out"), {"out": 1.0})]
    matrix = port_matrix(("in", "out"), found, (), voltages, (STEP, STEP))
    return terms_of(matrix, ("in", "out"))


def terms_of(matrix, ports):
    in_row, out_row = matrix[ports[0]], matrix[ports[1]]
    miller = -out_row[0]
    terms = {"ci": in_row[0] - miller, "cm": miller, "co": out_row[1] - miller, "cr": in_row[1] + miller}
    if len(ports) == 3:
        state_row = matrix[ports[2]]
        terms.update({"cis": in_row[2], "cos": out_row[2], "csi": state_row[0], "cso": state_row[1],
                      "css": state_row[2]})
    return terms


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
    grid: np.ndarray                            # Vin and Vout of the currents, V
    tables: dict                                # {network: {term: array}}, SI units
    meta: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)  # {network: state node} of the three-port networks
    state_grid: dict = field(default_factory=dict)  # {network: levels of its state}, V

    @property
    def name(self):
        return model_name(self.pin, self.output, self.state)

    @property
    def text(self):
        return f"{self.cell} {self.pin}->{self.output} [{state_words(self.state)}] {self.corner}"

    @property
    def coarse(self):
        return self.grid[::int(round(STATE_STEP / (self.grid[1] - self.grid[0])))]

    def axes(self, network, term):
        """The axes of one table: (Vin, Vout) or (Vin, Vout, state)."""
        if network not in self.states:
            return (self.grid, self.grid)
        if term in CURRENTS:
            return (self.grid, self.grid, self.state_grid[network])
        levels = self.state_grid[network]
        return (self.coarse, self.coarse, levels[on_lattice(levels)])

    def terms(self, network):
        return THREE_PORT if network in self.states else TWO_PORT

    def total(self, term):
        return sum(self.tables[network][term].astype(float) for network in NETWORKS)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        meta = dict(self.meta, cell=self.cell, pin=self.pin, output=self.output, state=list(map(list, self.state)),
                    sense=self.sense, corner=self.corner, vdd=self.vdd, states=self.states,
                    units={term: "A" if term in CURRENTS else "F" for term in THREE_PORT})
        arrays = {f"{network}_{term}": np.asarray(values, np.float32)
                  for network, terms in self.tables.items() for term, values in terms.items()}
        for network, levels in self.state_grid.items():
            arrays[f"state_grid_{network}"] = np.asarray(levels, np.float32)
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
                states = meta.get("states", {})
                state_grid = {network: stored[f"state_grid_{network}"].astype(float) for network in states}
                tables = {network: {term: stored[f"{network}_{term}"]
                                    for term in (THREE_PORT if network in states else TWO_PORT)}
                          for network in NETWORKS}
        except Exception as error:
            raise CsmError(f"{label}: CSM table file {path} is cut short or garbled ({error})") from None
        vdd = meta.get("vdd", float("nan"))
        step = STACK_STEP if states else STEP
        expected = axis(vdd, step)
        if len(grid) != len(expected) or np.max(np.abs(grid - expected)) > 1e-6:
            raise CsmError(f"{label}: CSM table file {path} has a grid that is not the corner's")
        if any(len(levels) != len(state_axis(vdd, network)) or np.max(np.abs(levels - state_axis(vdd, network))) > 1e-6
               for network, levels in state_grid.items()):
            raise CsmError(f"{label}: CSM table file {path} has a state grid that is not the corner's")
        model = cls(meta["cell"], meta["pin"], meta["output"], tuple(map(tuple, meta["state"])), meta["sense"],
                    meta["corner"], vdd, grid, tables, meta, states, state_grid)
        for network, terms in tables.items():
            for term, values in terms.items():
                shape = tuple(len(values_axis) for values_axis in model.axes(network, term))
                if values.shape != shape or not np.all(np.isfinite(values)):
                    raise CsmError(f"{label}: {network} {term} in {path} is cut short or not finite")
        return model


def model_path(cell_name, corner_name, name, folder=None):
    return Path(folder or ngspice.BUILD / "csm") / cell_name / corner_name / f"{name}.npz"


# EXTRACTION

def run_sweep(bench, corner, header, networks, sweep, step, label, folder=None):
    """{name: array [Vin, Vout] or [Vin, Vout, level]} of one dc run."""
    deck, names = dc_deck(bench, corner, header, networks, sweep, step)
    plots = len(state_axis(corner.vdd, sweep)) if sweep else 1
    try:
        raw = ngspice.run(deck, [f"{plot}/{name}" for plot in range(plots) for name in names], use_cache=False,
                          folder=folder)
    except ngspice.SimulationError as error:
        raise CsmError(f"{label}: extraction run failed: {error}") from None
    count = len(axis(corner.vdd, step))
    result = {}
    for name in names:
        blocks = []
        for plot in range(plots):
            values = raw[f"{plot}/{name}"]
            if values.size != count * count:
                raise CsmError(f"{label}: {name} has {values.size} points, not {count * count}")
            # dc vout inner, vin outer: rows are Vin, columns Vout
            blocks.append(values.reshape(count, count))
        result[name] = np.stack(blocks, axis=-1) if sweep else blocks[0]
    return result


def network_tables(bench, corner, network, result, grid, levels, step, resistances):
    voltages = node_voltages(bench, corner, grid, network, result, levels)
    terminal = bench.networks[network].terminal
    ports = ("in", terminal) + ((bench.networks[network].state_node,) if levels is not None else ())
    steps = (grid, grid, levels)[:len(ports)]
    free = [bench.node(node) for node in bench.networks[network].free]
    matrix = port_matrix(ports, carriers(bench, network, voltages, result, resistances), free, voltages, steps,
                         free_shares(bench, network, result, ports[1:]))
    terms = terms_of(matrix, ports)
    if levels is not None:
        every = int(round(STATE_STEP / step))
        terms = {name: values[::every, ::every, on_lattice(levels)] for name, values in terms.items()}
        terms["istate"] = result[f"is_{network}"]
    terms["iout"] = result[f"i_{network}"]
    return {name: np.asarray(values, np.float32) for name, values in terms.items()}


def extract(cell_name, arc, corner, kit=None, header=None, folder=None):
    """Network currents and port capacitances of one arc over Vin, Vout and each network's state."""
    kit = kit or Kit()
    label = f"{arc_text(cell_name, arc)} {corner.name}"
    bench = flatten(cell_name, arc.pin, arc.state, kit)
    header = header if header is not None else ngspice.header(corner, kit)
    with_states = stacked(bench)
    step = STACK_STEP if with_states else STEP
    grid = axis(corner.vdd, step)
    try:
        resistances = series_resistances(bench, corner, header)
    except ngspice.SimulationError as error:
        raise CsmError(f"{label}: run of the diffusion resistances failed: {error}") from None
    tables = {}
    if not with_states:
        result = run_sweep(bench, corner, header, NETWORKS, None, step, label, folder)
        for network in NETWORKS:
            tables[network] = network_tables(bench, corner, network, result, grid, None, step, resistances)
    for index, network in enumerate(with_states):
        # a two-port network is independent of the other's state, so its tables come from the first run's plot 0
        plain = [other for other in NETWORKS if other not in with_states] if index == 0 else []
        result = run_sweep(bench, corner, header, [network] + plain, network, step, label, folder)
        levels = state_axis(corner.vdd, network)
        tables[network] = network_tables(bench, corner, network, result, grid, levels, step, resistances)
        for other in plain:
            first = {name: values[..., 0] for name, values in result.items()}
            tables[other] = network_tables(bench, corner, other, first, grid, None, step, resistances)
    meta = {"models": ngspice.model_key(corner, kit), "ngspice": ngspice.version(),
            "free_nodes": {network: list(bench.networks[network].free) for network in NETWORKS},
            "state_nodes": {network: list(bench.networks[network].states) for network in with_states}}
    states = {network: bench.networks[network].state_node for network in with_states}
    return Model(cell_name, arc.pin, arc.output, tuple(arc.state), arc.sense, corner.name, corner.vdd, grid,
                 tables, meta, states, {network: state_axis(corner.vdd, network) for network in with_states})


# SECOND SIMULATION OF THE CAPACITANCES

def ac_bias(vdd, grid=None):
    """The grid point nearest half the supply in both ports, where both networks conduct."""
    grid = axis(vdd) if grid is None else grid
    index = int(np.argmin(np.abs(grid - vdd / 2)))
    return index, float(grid[index])


def ac_biases(model):
    """(Vin, Vout) of the AC points on the capacitances' grid: both ports at half the supply,
    and the input high with the output 0.3 V below ground, where a swap of the two axes
    shows and the output devices run with source and drain reversed."""
    coarse = model.coarse if model.states else model.grid
    _, middle = ac_bias(model.vdd, coarse)
    nearest = [float(coarse[int(np.argmin(np.abs(coarse - value)))]) for value in (0.7 * model.vdd, -0.3)]
    return {"middle": (middle, middle), "off": tuple(nearest)}


def ac_point(model, kit=None, header=None, folder=None, where="middle"):
    """Port capacitances of the model at one bias against an AC run there."""
    vin, vout = ac_biases(model)[where]
    levels = {}
    for network in model.states:
        lattice = model.axes(network, "css")[2]
        levels[network] = float(lattice[int(np.argmin(np.abs(lattice - state_root(model, network, vin, vout))))])
    bench = flatten(model.cell, model.pin, model.state, kit or Kit())
    try:
        ac = ac_matrix(bench, corner_named(model.corner), vin, vout, levels, kit, header, folder)
    except ngspice.SimulationError as error:
        raise CsmError(f"{model.text}: AC run failed: {error}") from None
    table = table_matrix(model, vin, vout, levels)
    ac = {name: ac[name] for name in table}
    return {"vin": vin, "vout": vout, "states": levels, "table": table, "ac": ac, "errors": ac_errors(table, ac)}


def ac_matrix(bench, corner, vin, vout, levels, kit=None, header=None, folder=None):
    """dQ(port)/dV(port) of the flattened cell by AC, with each state held by a source."""
    header = header if header is not None else ngspice.header(corner, kit or Kit())
    ports = {"in": ("vin", "in", vin), "out": ("vout", "out", vout)}
    for network, level in levels.items():
        node = bench.networks[network].state_node
        ports[network] = (f"v{node}", node, level)
    sources = [f"{source} {node} 0 dc {value:g} ac 0" for source, node, value in ports.values()]
    runs, wanted = [], []
    for excited, (source, _, _) in ports.items():
        runs += [f"alter @{source}[acmag] = 1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
        for port, (meter, _, _) in ports.items():
            name = f"{port}_from_{excited}"
            runs += [f"let {name} = -imag(i({meter})) / (2 * pi * {AC_FREQUENCY:g})", f"echo result {name} $&{name}"]
            wanted.append(name)
        runs.append(f"alter @{source}[acmag] = 0")
    deck = ngspice.render(
        "csm_ac.sp", cell=bench.cell, pin=bench.pin, output=bench.output, state=state_words(bench.state),
        bias=", ".join(f"{port} {value:g} V" for port, (_, _, value) in ports.items()), corner=corner.name,
        header=header, devices="\n".join(bench.lines), sources="\n".join(sources), vdd=f"{corner.vdd:g}",
        sides=sides(bench, corner.vdd), runs="\n".join(runs))
    result = ngspice.run(deck, wanted, folder=folder)
    return {name: float(result[name][0]) for name in wanted}


def table_matrix(model, vin, vout, levels):
    """dQ(port)/dV(port) of the tables at one point, summed over the networks."""
    found = {}

    def add(name, value):
        found[name] = found.get(name, 0.0) + float(value)

    for network in NETWORKS:
        terms = {}
        for term in model.terms(network):
            if term in CURRENTS:
                continue
            axes = model.axes(network, term)
            at = tuple(int(np.argmin(np.abs(values - target)))
                       for values, target in zip(axes, (vin, vout, levels.get(network))))
            terms[term] = model.tables[network][term][at]
        add("in_from_in", terms["ci"] + terms["cm"])
        add("out_from_in", -terms["cm"])
        add("out_from_out", terms["co"] + terms["cm"])
        add("in_from_out", terms["cr"] - terms["cm"])
        if network in model.states:
            add(f"in_from_{network}", terms["cis"])
            add(f"out_from_{network}", terms["cos"])
            add(f"{network}_from_in", terms["csi"])
            add(f"{network}_from_out", terms["cso"])
            add(f"{network}_from_{network}", terms["css"])
    return found


def ac_allowance(value):
    return max(AC_BOUND * abs(value), AC_FLOOR)


def ac_errors(table, ac):
    """Error of each port capacitance as a share of its allowance, 10 % of its own AC value
    or the floor, whichever is larger. A missing or non-finite value fails."""
    for name in table:
        values = (table.get(name), ac.get(name))
        if any(value is None or not np.isfinite(value) for value in values):
            raise CsmError(f"port capacitance {name} is missing or not a number: table {values[0]}, AC {values[1]}")
    return {name: (table[name] - ac[name]) / ac_allowance(ac[name]) for name in table}


def relative_errors(point):
    """Each port capacitance's error over its own AC value, reported beside the gate."""
    return {name: (point["table"][name] - point["ac"][name]) / abs(point["ac"][name]) if point["ac"][name] else
            float("inf") for name in point["table"]}


def ac_misses(point):
    return {name: share for name, share in ac_errors(point["table"], point["ac"]).items() if abs(share) > 1}


def ac_text(point, name):
    error = point["table"][name] - point["ac"][name]
    return (f"AC {name} {error * 1e18:+.1f} aF ({100 * relative_errors(point)[name]:+.1f} % of itself) at Vin "
            f"{point['vin']:g} V, Vout {point['vout']:g} V (bound {100 * AC_BOUND:g} % or {AC_FLOOR * 1e18:g} aF)")


# STATE

def interpolator(model, network, term):
    from scipy.interpolate import RegularGridInterpolator
    return RegularGridInterpolator(model.axes(network, term), model.tables[network][term].astype(float))


def state_root(model, network, vin, vout):
    """The state at which the network's node current changes sign, at one Vin and Vout. The
    current is a few pA over a wide band when the stack is off, so the point of least
    current would be anywhere in that band."""
    current = interpolator(model, network, "istate")
    levels = model.state_grid[network]
    values = current(np.column_stack([np.full(len(levels), vin), np.full(len(levels), vout), levels]))
    crossings = np.nonzero(np.diff(np.sign(values)) != 0)[0]
    if not len(crossings):
        raise CsmError(f"{model.text}: the {network} state current keeps its sign at Vin {vin:g} V, "
                       f"Vout {vout:g} V")
    low = crossings[0]
    from scipy.optimize import brentq
    return brentq(lambda level: float(current([[vin, vout, level]])[0]), levels[low], levels[low + 1], xtol=1e-6)


def initial_levels(model, vin, vout_start, rounds=40):
    """Vout and each state at DC for one Vin, from the tables: every state at the root of
    its node current, and Vout where the network currents cancel."""
    from scipy.optimize import brentq
    currents = {network: interpolator(model, network, "iout") for network in NETWORKS}
    vout = vout_start
    levels = {}
    for _ in range(rounds):
        levels = {network: state_root(model, network, vin, vout) for network in model.states}

        def total(value):
            found = 0.0
            for network in NETWORKS:
                point = [vin, value] + ([levels[network]] if network in model.states else [])
                found += float(currents[network]([point])[0])
            return found

        low, high = 0.0, model.vdd
        if total(low) * total(high) > 0:
            raise CsmError(f"{model.text}: no DC output between the rails at Vin {vin:g} V")
        moved = brentq(total, low, high, xtol=1e-7)
        if abs(moved - vout) < 1e-6:
            return moved, levels
        vout = moved
    raise CsmError(f"{model.text}: DC output and states did not settle at Vin {vin:g} V")
