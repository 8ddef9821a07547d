import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ngspice
from ..devices.sweep import terminal_charges
from ..kit import Kit, corner as corner_named
from . import refine
from .bench import NETWORKS, flatten

REACH = 0.6               # V beyond each rail, for the output's overshoot
NODE_REACH = 0.9          # V past the far rail, for a series node's own overshoot (2.48 V at tt)
LATTICE = 0.1             # V, the capacitances of a segment
TWO_PORT_STEP = 0.025     # V, the capacitances of a network without series nodes
DELTA = 0.001             # V each side of a lattice point, over which a capacitance is taken
TIE = 1e-6                # V of Vds that counts as zero
ROOT_MARGIN = 0.05        # V past each rail, where a node's root is bracketed
PATH_STEP = 0.001         # V of Vin between the points of the DC path
EDGE_START = 50e-12       # s, before the slowest edges' ramp
EDGE_STEPS = 500          # steps over their ramp
SWITCHING_REACH = 0.1     # V each side of the cell's switching point, where the tables' is sought
SAVED = ("qg", "qd", "qs", "qb", "cgso", "cgdo", "cgbo", "capbd", "capbs")
CONDUCTANCES = ("gm", "gds", "gmbs", "vgs", "vds", "vbs")
RSH = re.compile(r"^\s*rsh\s+(\S+)\s*$")
AC_FREQUENCY = 1e8        # Hz
AC_BOUND = 0.10           # of each port capacitance's own AC value; a factor of 2 or a swap is far past it
AC_FLOOR = 1e-18          # F, least allowance of a coupling, measured by 'eccap ac-floor' on nand2_1 B->Y at tt
SIZE_BUDGET = 5e6         # bytes of tables per arc and corner
CURRENT_LIMIT = 750_000   # values of the table3d currents of one arc, 3 MB of the budget
PWL_PAIRS = 6             # index and voltage pairs per line of a forcing source


class CsmError(RuntimeError):
    pass


def model_name(pin, output, state):
    state = "".join(f"{side}{level}" for side, level in state)
    return f"{pin}_{output}" + (f"_{state}" if state else "")


def arc_text(cell_name, arc):
    return f"{cell_name} {arc.pin}->{arc.output} [{arc.state_text}]"


def state_words(state):
    return " ".join(f"{pin}={level}" for pin, level in state) or "none"


def current_term(end):
    return f"i:{end}"


def leak_term(end):
    return f"l:{end}"


def capacitance_term(row, column):
    return f"c:{row}:{column}"


def reach(node, network, vdd):
    """(lowest, highest) V of a table axis: the ports reach 0.6 V past each rail, and a
    series node 0.9 V past the rail that its network does not conduct to."""
    if node in ("in", "out"):
        return -REACH, vdd + REACH
    if network == "pull_down":
        return -REACH, vdd + NODE_REACH
    return -NODE_REACH, vdd + REACH


def lattice(low, high, step):
    count = int(round((high - low) / step))
    return np.round(low + step * np.arange(count + 1), 6)


# BLOCKS
# A network without series nodes is one block over (Vin, Vout). A network with series
# nodes is cut into segments, each a block over its own coordinates.

@dataclass(frozen=True)
class Block:
    name: str
    network: str
    devices: tuple           # kit device names
    coordinates: tuple       # model nodes: in, out and series nodes
    ends: tuple              # model nodes whose currents it draws

    @property
    def two_port(self):
        return self.name == self.network


def blocks_of(bench):
    found = []
    for network in NETWORKS:
        segments = bench.segments(network)
        if segments is None:
            transistors = bench.networks[network].transistors
            found.append(Block(network, network, tuple(t.name for t in transistors), ("in", "out"), ("out",)))
            continue
        found += [Block(segment.name, network, tuple(t.name for t in segment.transistors), segment.coordinates,
                        segment.ends) for segment in segments]
    return found


def transistors_of(bench, block):
    chosen = [t for t in bench.networks[block.network].transistors if t.name in block.devices]
    if len(chosen) != len(block.devices):
        raise CsmError(f"{bench.cell}: block {block.name} names devices that are not in its network")
    return chosen


def node_of(bench, kit_node):
    """The model node of a kit node: the output is one node, not split by network."""
    return "out" if kit_node == bench.output else bench.node(kit_node)


# DECKS

def sides(bench, vdd):
    return "\n".join(f"v{bench.node(pin)} {bench.node(pin)} 0 {vdd * level:g}" for pin, level in bench.state)


def forcing(node, index, values):
    """A source that holds a node at one value of its axis per step of an index sweep, so
    that ngspice's even dc sweep reads an uneven axis exactly at its points."""
    pairs = [f"{position},{value:.6g}" for position, value in enumerate(values)]
    lines = [f"b{node} {node} 0 v = pwl(v(index{index}),"]
    for start in range(0, len(pairs), PWL_PAIRS):
        tail = ")" if start + PWL_PAIRS >= len(pairs) else ","
        lines.append("+ " + ", ".join(pairs[start:start + PWL_PAIRS]) + tail)
    return "\n".join(lines)


def device_lines(bench, transistors):
    lines = []
    for transistor in transistors:
        nodes = [node_of(bench, getattr(transistor, terminal)) for terminal in ("drain", "gate", "source", "bulk")]
        lines.append(f"{transistor.name.lower()} {' '.join(nodes)} {transistor.model} w={transistor.w:g} "
                     f"l={transistor.l:g}")
    return lines


def block_deck(bench, corner, header, block, axes, vectors):
    """The block's devices with every coordinate forced, swept over the tensor grid of its
    axes: the first two by nested dc runs of index sources, a third by one run per value."""
    lines = device_lines(bench, transistors_of(bench, block))
    sources = [forcing(node, index + 1, values) for index, (node, values) in
               enumerate(zip(block.coordinates, axes)) if index < 2]
    indices = [f"vindex{index + 1} index{index + 1} 0 0" for index in range(min(2, len(axes)))]
    sweep = " ".join(f"vindex{index + 1} 0 {len(axes[index]) - 1} 1" for index in range(min(2, len(axes))))
    body = [f"dc {sweep}"] + [f"let {name} = {vector}" for name, vector in vectors]
    body.append("write result.raw " + " ".join(name for name, _ in vectors))
    runs = body
    if len(axes) == 3:
        third = block.coordinates[2]
        sources.append(f"v{third} {third} 0 {axes[2][0]:g}")
        runs = []
        for value in axes[2]:
            runs += [f"alter v{third} dc={value:.6g}"] + body
    saves = [vector for _, vector in vectors]
    return "\n".join([
        f"* {bench.cell} {bench.pin} to {bench.output}, side inputs {state_words(bench.state)}, block {block.name} "
        f"over {', '.join(block.coordinates)}, {corner.name}",
        header, ".option abstol=1e-15", *lines, *indices, *sources, f"vvpwr vpwr 0 {corner.vdd:g}",
        "vvgnd vgnd 0 0", sides(bench, corner.vdd), ".control", "set filetype=binary", "set appendwrite",
        "save " + " ".join(saves), *runs, ".endc", ".end"])


def source_of(block, node):
    return f"b{node}" if block.coordinates.index(node) < 2 else f"v{node}"


def run_block(bench, corner, header, block, axes, vectors, label, folder=None):
    """{name: array over the block's tensor grid} of one sweep."""
    deck = block_deck(bench, corner, header, block, axes, vectors)
    plots = len(axes[2]) if len(axes) == 3 else 1
    names = [name for name, _ in vectors]
    try:
        raw = ngspice.run(deck, [f"{plot}/{name}" for plot in range(plots) for name in names], use_cache=False,
                          folder=folder)
    except ngspice.SimulationError as error:
        raise CsmError(f"{label}: run of block {block.name} failed: {error}") from None
    plane = tuple(len(values) for values in axes[:2])
    found = {}
    for name in names:
        blocks = []
        for plot in range(plots):
            values = raw[f"{plot}/{name}"]
            if values.size != int(np.prod(plane)):
                raise CsmError(f"{label}: {name} of block {block.name} has {values.size} points, not "
                               f"{int(np.prod(plane))}")
            # the first index sweep is the inner one
            blocks.append(values.reshape(plane[::-1]).T if len(plane) == 2 else values.reshape(plane))
        found[name] = np.stack(blocks, axis=-1) if plots > 1 or len(axes) == 3 else blocks[0]
    return found


# CHARGES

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
                      sides(bench, corner.vdd), ".control", "op", *lines, ".endc", ".end"])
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


def carriers(bench, transistors, polarity, voltages, result, resistances):
    """(charge or junction, {node: share}) on the grid: every charge that the devices hold,
    with the share of it that each node supplies."""
    found = []
    for transistor in transistors:
        nodes = {terminal: node_of(bench, getattr(transistor, terminal))
                 for terminal in ("drain", "gate", "source", "bulk")}
        v = {terminal: voltages[node] for terminal, node in nodes.items()}
        name = transistor.name.lower()
        raw = {quantity: result[f"{name}_{quantity}"] for quantity in SAVED}

        # The overlaps and junctions sit on BSIM4's inner drain and source, behind the
        # diffusion resistances, so they move with the inner voltages that ngspice reports
        # (in the netlist's orientation, with an nfet's sign).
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
        # BSIM4 runs forward at Vds = 0, and a node pair that is equal by construction is
        # reported a few nV apart, either way
        forward = result[f"{name}_vds"] > -TIE
        found += [("charge", total["qg"], {nodes["gate"]: 1.0}, forward),
                  ("charge", total["qb"], {nodes["bulk"]: 1.0}, forward),
                  ("charge", total["qd"], behind_drain, forward), ("charge", total["qs"], behind_source, forward),
                  ("junction", (raw["capbd"], inner_drain), behind_drain, forward),
                  ("junction", (raw["capbs"], inner_source), behind_source, forward)]
    return found


def spread(*pairs):
    found = {}
    for node, share in pairs:
        found[node] = found.get(node, 0.0) + share
    return found


def port_matrix(ports, center, shifted, delta):
    """dQ(port)/dV(port) at the lattice points from the charge carriers at the points and
    with each port moved by +delta and -delta. Each charge is shared among its nodes as at
    the point. A node that is no port is held by a source and draws nothing."""
    first = center[0][1]
    shape = np.shape(first if center[0][0] == "charge" else first[0])
    matrix = {port: [np.zeros(shape) for _ in ports] for port in ports}
    for axis in range(len(ports)):
        plus, minus = shifted[axis]
        for (kind, values, destinations, mode), up, down in zip(center, plus, minus):
            if kind == "charge":
                here, above, below = values, up[1], down[1]
            else:
                here, above, below = (values[0] * levels for levels in (values[1], up[1][1], down[1][1]))
            # BSIM4 swaps drain and source where Vds changes sign, and its capacitances jump
            # there, so a slope is taken on the side that keeps the point's own mode, as an
            # AC run at the point sees it
            keeps_above, keeps_below = up[3] == mode, down[3] == mode
            central = (above - below) / (2 * delta)
            slope = np.where(keeps_above & keeps_below, central,
                             np.where(keeps_above, (above - here) / delta,
                                      np.where(keeps_below, (here - below) / delta, central)))
            for node, share in destinations.items():
                if node in matrix:
                    matrix[node][axis] = matrix[node][axis] + share * slope
    return matrix


def grid_voltages(bench, corner, block, axes):
    shape = tuple(len(values) for values in axes)
    voltages = {"vpwr": np.full(shape, corner.vdd), "vgnd": np.zeros(shape)}
    for pin, level in bench.state:
        voltages[bench.node(pin)] = np.full(shape, corner.vdd * level)
    for index, (node, values) in enumerate(zip(block.coordinates, axes)):
        view = [1] * len(axes)
        view[index] = -1
        voltages[node] = np.broadcast_to(np.reshape(values, view), shape)
    return voltages


def capacitances(bench, corner, header, block, axes, resistances, label, folder=None):
    """{capacitance term: array} of one block on its lattice. The slopes are taken over
    DELTA on each side of a lattice point, so the tables hold the capacitance at the
    point, as an AC run there sees it, and not its mean over a lattice step."""
    transistors = transistors_of(bench, block)
    vectors = [(f"{t.name.lower()}_{quantity}", f"@{bench.device(t)}[{quantity}]")
               for t in transistors for quantity in SAVED + CONDUCTANCES]
    vectors += [(f"i_{index}", f"-i({source_of(block, end)})") for index, end in enumerate(block.ends)]
    polarity = bench.networks[block.network].polarity
    results = []

    def charges(chosen):
        result = run_block(bench, corner, header, block, chosen, vectors, label, folder)
        results.append(result)
        return carriers(bench, transistors, polarity, grid_voltages(bench, corner, block, chosen), result,
                        resistances)

    center = charges(axes)
    shifted = []
    for axis in range(len(axes)):
        moved = [[levels + sign * DELTA if index == axis else levels for index, levels in enumerate(axes)]
                 for sign in (1, -1)]
        shifted.append([charges(chosen) for chosen in moved])
    matrix = port_matrix(block.coordinates, center, shifted, DELTA)
    found = {capacitance_term(row, column): matrix[row][index]
             for row in block.coordinates for index, column in enumerate(block.coordinates)}
    if len(block.ends) == 2:
        # what the channel does not carry from one end to the other: junction and gate leakage
        found[leak_term(block.ends[1])] = results[0]["i_0"] + results[0]["i_1"]
    return found


# CURRENTS

def dc_path(bench, corner, header, label, folder=None):
    """{model node: voltages} of the flattened cell at DC over Vin from 0 to vdd in 1 mV,
    the path that the slowest edges follow."""
    nodes = sorted({bench.node(node) for network in bench.networks.values() for node in network.internal})
    steps = int(round(corner.vdd / PATH_STEP))
    deck = "\n".join([f"* {bench.cell} {bench.pin} to {bench.output}, side inputs {state_words(bench.state)}, DC path, "
                      f"{corner.name}", header, *bench.lines, "vin in 0 0", f"vvpwr vpwr 0 {corner.vdd:g}",
                      "vvgnd vgnd 0 0", sides(bench, corner.vdd), ".control", "set filetype=binary",
                      f"dc vin 0 {steps * PATH_STEP:.6g} {PATH_STEP:g}",
                      "write result.raw " + " ".join(f"v({node})" for node in ["in", "out"] + nodes), ".endc", ".end"])
    try:
        result = ngspice.run(deck, [f"0/v({node})" for node in ["in", "out"] + nodes], use_cache=False, folder=folder)
    except ngspice.SimulationError as error:
        raise CsmError(f"{label}: DC path run failed: {error}") from None
    return {node: result[f"0/v({node})"] for node in ["in", "out"] + nodes}


def edge_paths(bench, corner, header, kit, label, folder=None):
    """[{model node: voltages}] of the flattened cell driven by a ramp at the slowest slew of the
    kit's index into its smallest load, rising and falling: the paths that the slowest edges
    follow, which leave the DC path where the output lags the input."""
    slews, loads = kit.index_grid(bench.cell, corner)
    lower, upper = kit.slew_thresholds(corner)
    ramp = max(slews) / (upper - lower)
    nodes = sorted({bench.node(node) for network in bench.networks.values() for node in network.internal})
    names = ["in", "out"] + nodes
    runs = []
    for start, end in ((0.0, corner.vdd), (corner.vdd, 0.0)):
        runs += [f"alter @vin[pwl] = [ 0 {start:g} {EDGE_START:g} {start:g} {EDGE_START + ramp:.6g} {end:g} ]",
                 f"tran {ramp / EDGE_STEPS:.4g} {EDGE_START + 2 * ramp:.6g}",
                 "write result.raw " + " ".join(f"v({node})" for node in names)]
    deck = "\n".join([f"* {bench.cell} {bench.pin} to {bench.output}, side inputs {state_words(bench.state)}, slowest "
                      f"edges into the smallest load, {corner.name}", header, *bench.lines,
                      f"vin in 0 pwl(0 0 {EDGE_START:g} 0 {EDGE_START + ramp:.6g} {corner.vdd:g})",
                      f"cload out 0 {min(loads):.6g}", f"vvpwr vpwr 0 {corner.vdd:g}", "vvgnd vgnd 0 0",
                      sides(bench, corner.vdd), ".control", "set filetype=binary", "set appendwrite", *runs,
                      ".endc", ".end"])
    try:
        result = ngspice.run(deck, [f"{plot}/v({node})" for plot in range(2) for node in names], use_cache=False,
                             folder=folder)
    except ngspice.SimulationError as error:
        raise CsmError(f"{label}: run of the slowest edges failed: {error}") from None
    return [{node: result[f"{plot}/v({node})"] for node in names} for plot in range(2)]


def crossed(paths, block, vdd):
    """first(axes) for the refinement: the intervals of each axis that the paths cross while
    the output switches, between 5 % and 95 % of the supply."""
    points = []
    for path in paths:
        switching = (path["out"] > 0.05 * vdd) & (path["out"] < 0.95 * vdd)
        points.append(np.column_stack([path[node][switching] for node in block.coordinates]))
    points = np.concatenate(points)

    def first(axes):
        found = []
        for index, axis in enumerate(axes):
            where = np.searchsorted(axis, points[:, index], side="right") - 1
            marks = np.zeros(len(axis) - 1, bool)
            marks[where[(where >= 0) & (where < len(axis) - 1)]] = True
            found.append(marks)
        return found
    return first


def currents(bench, corner, header, block, paths, limit, label, folder=None, passes=refine.PASSES):
    """The current that the block draws from its first end, on axes refined where a
    straight line misses a direct run, and the record of each pass. The second end draws
    the same current back, less the leakage that the capacitance run tables."""
    vectors = [("i_0", f"-i({source_of(block, block.ends[0])})")]

    def run(axes):
        return run_block(bench, corner, header, block, axes, vectors, label, folder)["i_0"]

    start = [refine.start_axis(*reach(node, block.network, corner.vdd)) for node in block.coordinates]
    found = refine.refine(run, start, passes, limit=limit, first=crossed(paths, block, corner.vdd))
    return {current_term(block.ends[0]): found.values}, found.axes, found.passes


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
    blocks: list                                # Block of each network or segment
    axes: dict                                  # {block: {term: (axis, ...)}}, V
    tables: dict                                # {block: {term: array}}, A and F
    meta: dict = field(default_factory=dict)

    @property
    def name(self):
        return model_name(self.pin, self.output, self.state)

    @property
    def text(self):
        return f"{self.cell} {self.pin}->{self.output} [{state_words(self.state)}] {self.corner}"

    @property
    def nodes(self):
        """Series nodes of the model, in the order of their blocks."""
        found = []
        for block in self.blocks:
            found += [node for node in block.coordinates if node not in ("in", "out") and node not in found]
        return found

    @property
    def form(self):
        return "segments" if any(not block.two_port for block in self.blocks) else "two-port"

    def network_of(self, node):
        return [block.network for block in self.blocks if node in block.coordinates][0]

    def reach(self, node):
        return reach(node, self.network_of(node) if node not in ("in", "out") else None, self.vdd)

    def block(self, name):
        return [block for block in self.blocks if block.name == name][0]

    def size(self):
        return sum(np.asarray(values, np.float32).nbytes for terms in self.tables.values() for values in terms.values())

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        meta = dict(self.meta, cell=self.cell, pin=self.pin, output=self.output, state=list(map(list, self.state)),
                    sense=self.sense, corner=self.corner, vdd=self.vdd,
                    blocks=[[block.name, block.network, list(block.devices), list(block.coordinates),
                             list(block.ends)] for block in self.blocks],
                    terms={block: list(terms) for block, terms in self.tables.items()})
        arrays = {}
        for block, terms in self.tables.items():
            for index, (term, values) in enumerate(terms.items()):
                arrays[f"{block}.{index}"] = np.asarray(values, np.float32)
                for axis, levels in enumerate(self.axes[block][term]):
                    arrays[f"{block}.{index}.axis{axis}"] = np.asarray(levels, np.float64)
        np.savez_compressed(path, meta=json.dumps(meta), **arrays)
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
                blocks = [Block(name, network, tuple(devices), tuple(coordinates), tuple(ends))
                          for name, network, devices, coordinates, ends in meta["blocks"]]
                tables, axes = {}, {}
                for block in blocks:
                    tables[block.name], axes[block.name] = {}, {}
                    for index, term in enumerate(meta["terms"][block.name]):
                        tables[block.name][term] = stored[f"{block.name}.{index}"]
                        axes[block.name][term] = tuple(stored[f"{block.name}.{index}.axis{axis}"]
                                                       for axis in range(len(block.coordinates)))
        except Exception as error:
            raise CsmError(f"{label}: CSM table file {path} is cut short or garbled ({error})") from None
        model = cls(meta["cell"], meta["pin"], meta["output"], tuple(map(tuple, meta["state"])), meta["sense"],
                    meta["corner"], meta.get("vdd", float("nan")), blocks, axes, tables, meta)
        model.check(label, path)
        return model

    def check(self, label, path):
        for block in self.blocks:
            wanted = {current_term(block.ends[0])} | {leak_term(end) for end in block.ends[1:]} | {
                capacitance_term(row, column) for row in block.coordinates for column in block.coordinates}
            if set(self.tables[block.name]) != wanted:
                raise CsmError(f"{label}: block {block.name} in {path} lacks "
                               f"{', '.join(sorted(wanted - set(self.tables[block.name])))}")
            for term, values in self.tables[block.name].items():
                axes = self.axes[block.name][term]
                for node, levels in zip(block.coordinates, axes):
                    low, high = self.reach(node)
                    if (len(levels) < 2 or np.any(np.diff(levels) <= 0) or abs(levels[0] - low) > 1e-6
                            or abs(levels[-1] - high) > 1e-6):
                        raise CsmError(f"{label}: {block.name} {term} in {path} has a {node} axis that is not "
                                       f"the corner's {low:g} to {high:g} V")
                shape = tuple(len(levels) for levels in axes)
                if values.shape != shape or not np.all(np.isfinite(values)):
                    raise CsmError(f"{label}: {block.name} {term} in {path} is cut short or not finite")


def model_path(cell_name, corner_name, name, folder=None):
    return Path(folder or ngspice.BUILD / "csm") / cell_name / corner_name / f"{name}.npz"


# EXTRACTION

def current_limit(blocks):
    """Values that one current table may hold: the table3d currents of an arc share the
    limit, and the tables of fewer axes never come near it."""
    return CURRENT_LIMIT // max(1, sum(1 for block in blocks if len(block.coordinates) == 3))


def extract(cell_name, arc, corner, kit=None, header=None, folder=None):
    """Currents on refined axes and capacitances on their lattice of every block of one arc."""
    kit = kit or Kit()
    label = f"{arc_text(cell_name, arc)} {corner.name}"
    bench = flatten(cell_name, arc.pin, arc.state, kit)
    header = header if header is not None else ngspice.header(corner, kit)
    try:
        resistances = series_resistances(bench, corner, header)
    except ngspice.SimulationError as error:
        raise CsmError(f"{label}: run of the diffusion resistances failed: {error}") from None
    blocks = blocks_of(bench)
    path = dc_path(bench, corner, header, label, folder)
    paths = [path] + edge_paths(bench, corner, header, kit, label, folder)
    limit = current_limit(blocks)
    tables, axes, record = {}, {}, {}
    for block in blocks:
        found, current_axes, passes = currents(bench, corner, header, block, paths, limit, label, folder)
        step = TWO_PORT_STEP if block.two_port else LATTICE
        charge_axes = tuple(lattice(*reach(node, block.network, corner.vdd), step) for node in block.coordinates)
        found.update(capacitances(bench, corner, header, block, charge_axes, resistances, label, folder))
        tables[block.name] = {term: np.asarray(values, np.float32) for term, values in found.items()}
        axes[block.name] = {term: tuple(current_axes) if term.startswith("i:") else charge_axes for term in found}
        record[block.name] = [{"split": list(item.split), "worst": list(item.worst), "unsplit": list(item.unsplit)}
                              for item in passes]
    meta = {"models": ngspice.model_key(corner, kit), "ngspice": ngspice.version(), "refinement": record}
    model = Model(cell_name, arc.pin, arc.output, tuple(arc.state), arc.sense, corner.name, corner.vdd, blocks, axes,
                  tables, meta)
    model.meta["switching"] = switching(model, path)
    return model


def switching(model, path):
    """Vin at which the DC output crosses half the supply, on the cell's DC path and from
    the tables. The slowest edge into the smallest load follows this curve, so its delay
    moves by the difference over the input's slope."""
    from scipy.optimize import brentq
    half = model.vdd / 2
    out, vin = np.asarray(path["out"]), np.asarray(path["in"])
    crossings = np.nonzero(np.diff(np.sign(out - half)))[0]
    if not len(crossings):
        raise CsmError(f"{model.text}: the DC path never crosses half the supply")
    at = crossings[0]
    cell = float(vin[at] + (half - out[at]) * (vin[at + 1] - vin[at]) / (out[at + 1] - out[at]))

    def offset(value):
        return initial_levels(model, value, half)[0] - half

    low, high = cell - SWITCHING_REACH, cell + SWITCHING_REACH
    if offset(low) * offset(high) > 0:
        raise CsmError(f"{model.text}: the tables' DC output keeps to one side of half the supply from "
                       f"{low:.3f} to {high:.3f} V")
    return {"cell": cell, "tables": float(brentq(offset, low, high, xtol=1e-7))}


# SECOND SIMULATION OF THE CAPACITANCES

def ac_biases(model):
    """(Vin, Vout) of the AC points on the 100 mV lattice: both ports at half the supply, and
    the input high with the output 0.3 V below ground, where a swap of the two axes shows
    and the output devices run with source and drain reversed."""
    points = lattice(-REACH, model.vdd + REACH, LATTICE)

    def nearest(value):
        return float(points[int(np.argmin(np.abs(points - value)))])

    return {"middle": (nearest(model.vdd / 2), nearest(model.vdd / 2)),
            "off": (nearest(0.7 * model.vdd), nearest(-0.3))}


def ac_point(model, kit=None, header=None, folder=None, where="middle"):
    """Port capacitances of the model at one bias against an AC run there, with each series
    node at its DC level from the tables, on its lattice."""
    vin, vout = ac_biases(model)[where]
    levels = {}
    if model.nodes:
        found = node_levels(model, vin, vout)
        for node, level in found.items():
            points = lattice(*model.reach(node), LATTICE)
            levels[node] = float(points[int(np.argmin(np.abs(points - level)))])
    bench = flatten(model.cell, model.pin, model.state, kit or Kit())
    try:
        ac = ac_matrix(bench, corner_named(model.corner), vin, vout, levels, kit, header, folder)
    except ngspice.SimulationError as error:
        raise CsmError(f"{model.text}: AC run failed: {error}") from None
    table = table_matrix(model, dict(levels, **{"in": vin, "out": vout}))
    ac = {name: ac[name] for name in table}
    return {"vin": vin, "vout": vout, "states": levels, "table": table, "ac": ac, "errors": ac_errors(table, ac)}


def ac_matrix(bench, corner, vin, vout, levels, kit=None, header=None, folder=None):
    """dQ(port)/dV(port) of the flattened cell by AC, with each series node given held by a source."""
    header = header if header is not None else ngspice.header(corner, kit or Kit())
    ports = {"in": ("vin", "in", vin), "out": ("vout", "out", vout)}
    for node, level in levels.items():
        ports[node] = (f"v{node}", node, level)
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


def table_matrix(model, voltages):
    """dQ(port)/dV(port) of the tables at one point of every port, summed over the blocks,
    each read at its lattice point nearest the point."""
    ports = ["in", "out"] + model.nodes
    found = {f"{row}_from_{column}": 0.0 for row in ports for column in ports}
    for block in model.blocks:
        for row in block.coordinates:
            for column in block.coordinates:
                term = capacitance_term(row, column)
                axes = model.axes[block.name][term]
                at = tuple(int(np.argmin(np.abs(values - voltages[node])))
                           for values, node in zip(axes, block.coordinates))
                found[f"{row}_from_{column}"] += float(model.tables[block.name][term][at])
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


# DC LEVELS

def interpolator(model, block, term):
    from scipy.interpolate import RegularGridInterpolator
    return RegularGridInterpolator(model.axes[block][term], model.tables[block][term].astype(float))


class Currents:
    """The current that the blocks draw from each node, interpolated from the tables."""

    def __init__(self, model):
        self.model = model
        self.tables = []
        for block in model.blocks:
            first = current_term(block.ends[0])
            self.tables.append((block, first, [(block.ends[0], 1.0)] + [(end, -1.0) for end in block.ends[1:]]))
            self.tables += [(block, leak_term(end), [(end, 1.0)]) for end in block.ends[1:]]
        self.readers = {(block.name, term): interpolator(model, block.name, term) for block, term, _ in self.tables}

    def at(self, voltages):
        """({node: current drawn}, {node: sum of the magnitudes drawn}) at one point."""
        drawn, scale = {}, {}
        for block, term, ends in self.tables:
            point = [min(max(voltages[node], axis[0]), axis[-1]) for node, axis in
                     zip(block.coordinates, self.model.axes[block.name][term])]
            value = float(self.readers[(block.name, term)]([point])[0])
            for end, sign in ends:
                drawn[end] = drawn.get(end, 0.0) + sign * value
                scale[end] = scale.get(end, 0.0) + abs(value)
        return drawn, scale


def solve(model, fixed, unknowns, start, rounds=60):
    """Levels of the unknown nodes where the current drawn from each is zero. Each is first
    found alone with the others held, in turns, bracketed 50 mV past the rails and the fixed
    ports, then all are polished together."""
    from scipy.optimize import brentq, root
    currents = Currents(model)
    # a node at DC lies between the lowest and highest voltage around it
    low = min([0.0] + list(fixed.values())) - ROOT_MARGIN
    high = max([model.vdd] + list(fixed.values())) + ROOT_MARGIN
    levels = dict(start)

    def drawn(node, value):
        return currents.at(dict(fixed, **dict(levels, **{node: value})))[0][node]

    for _ in range(rounds):
        moved = 0.0
        for node in unknowns:
            if drawn(node, low) * drawn(node, high) > 0:
                raise CsmError(f"{model.text}: the current drawn from {node} keeps its sign from {low:g} to "
                               f"{high:g} V with {', '.join(f'{name} {value:.4g} V' for name, value in fixed.items())}")
            found = brentq(lambda value: drawn(node, value), low, high, xtol=1e-9)
            moved = max(moved, abs(found - levels[node]))
            levels[node] = found
        if moved < 1e-7:
            return levels

    def scaled(vector):
        point = dict(fixed, **dict(zip(unknowns, vector)))
        current, scale = currents.at(point)
        return [current[node] / (scale[node] + 1e-18) for node in unknowns]

    polished = root(scaled, [levels[node] for node in unknowns], method="hybr")
    if polished.success and np.all((polished.x >= low) & (polished.x <= high)) and max(
            map(abs, scaled(polished.x))) < 1e-6:
        return dict(zip(unknowns, map(float, polished.x)))
    raise CsmError(f"{model.text}: levels of {', '.join(unknowns)} did not settle with "
                   f"{', '.join(f'{name} {value:.4g} V' for name, value in fixed.items())}")


def node_levels(model, vin, vout):
    """Each series node's DC level at one Vin and Vout, from the tables."""
    nodes = model.nodes
    return solve(model, {"in": vin, "out": vout}, nodes, {node: vout for node in nodes})


def initial_levels(model, vin, vout_start):
    """Vout and each series node at DC for one Vin, from the tables."""
    unknowns = ["out"] + model.nodes
    found = solve(model, {"in": vin}, unknowns, dict({node: vout_start for node in model.nodes}, out=vout_start))
    return found["out"], {node: found[node] for node in model.nodes}
