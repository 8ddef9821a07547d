import re
from dataclasses import dataclass, replace

from ..kit import Kit

RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
NETWORKS = ("pull_down", "pull_up")
TERMINALS = {"pull_down": "out_pd", "pull_up": "out_pu"}
POLARITY = {"pull_down": 1, "pull_up": -1}


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Network:
    name: str                # pull_down or pull_up
    transistors: tuple       # kit transistors, netlist names and nodes
    internal: tuple          # kit names of the nodes between its devices
    states: tuple = ()       # kit names of the nodes tied into the state, next to the output devices

    @property
    def terminal(self):
        return TERMINALS[self.name]

    @property
    def polarity(self):
        return POLARITY[self.name]

    @property
    def state_node(self):
        return f"state_{self.name}" if self.states else None

    @property
    def free(self):
        return tuple(node for node in self.internal if node not in self.states)


def conducts(transistor, pin, levels):
    """A device that the arc switches, or that its side state turns on. A gate on an
    internal node counts as on."""
    if transistor.gate == pin:
        return True
    if transistor.gate in levels:
        return levels[transistor.gate] == (1 if "nfet" in transistor.model else 0)
    return transistor.gate not in RAILS


def states_of(network, output, pin, levels):
    """Nodes next to the output devices of a network whose every conducting path to its
    rail holds a series stack. Identical fingers give one node each, tied into one state."""
    on = [t for t in network.transistors if conducts(t, pin, levels)]
    first = [t for t in on if output in (t.drain, t.source)]
    ends = {t.source if t.drain == output else t.drain for t in first}
    if not ends or ends & set(RAILS):
        return ()
    return tuple(sorted(ends))


def network_of(transistor):
    return "pull_down" if "nfet" in transistor.model else "pull_up"


def networks(cell_name, transistors, output):
    """The devices reached from the output through channels, without crossing a rail,
    split into the nfets (pull-down) and the pfets (pull-up)."""
    reached, frontier, nodes = set(), [output], {output}
    while frontier:
        node = frontier.pop()
        for transistor in transistors:
            if transistor.name in reached or node not in (transistor.drain, transistor.source):
                continue
            reached.add(transistor.name)
            for other in (transistor.drain, transistor.source):
                if other not in RAILS and other not in nodes:
                    nodes.add(other)
                    frontier.append(other)
    stray = [transistor.name for transistor in transistors if transistor.name not in reached]
    if stray:
        raise BenchError(f"{cell_name}: devices {', '.join(stray)} are in neither network on {output}")
    found = {}
    for name in NETWORKS:
        members = tuple(t for t in transistors if network_of(t) == name)
        inner = sorted({n for t in members for n in (t.drain, t.source)} - set(RAILS) - {output})
        found[name] = Network(name, members, tuple(inner))
    shared = set(found["pull_down"].internal) & set(found["pull_up"].internal)
    if shared:
        raise BenchError(f"{cell_name}: nodes {', '.join(sorted(shared))} join both networks")
    return found


def node_name(node):
    return "n_" + re.sub(r"[^0-9a-z_]", "", node.lower())


@dataclass(frozen=True)
class Bench:
    """A kit cell flattened into a bench, its output split into one terminal per network."""
    cell: str
    pin: str
    output: str
    state: tuple             # (side pin, level) pairs
    networks: dict
    lines: tuple             # device lines and the 0 V meters

    def node(self, kit_node):
        if kit_node == self.pin:
            return "in"
        if kit_node == self.output:
            return "out"
        if kit_node in RAILS:
            return RAILS[kit_node]
        if kit_node in dict(self.state):
            return f"side_{kit_node.lower()}"
        for network in self.networks.values():
            if kit_node in network.states:
                return network.state_node
        return node_name(kit_node)

    def device(self, transistor):
        """ngspice's path of a device's BSIM4 instance."""
        return f"m.{transistor.name.lower()}.m{transistor.model}"


def flatten(cell_name, pin, state, kit=None):
    kit = kit or Kit()
    ports = kit.ports(cell_name)
    transistors = kit.transistors(cell_name)
    signals = [port for port in ports if port not in RAILS]
    channels = {t.drain for t in transistors} | {t.source for t in transistors}
    outputs = [port for port in signals if port in channels]
    if pin not in signals or pin in outputs:
        raise BenchError(f"{cell_name}: {pin} is not an input pin; inputs are "
                         f"{', '.join(port for port in signals if port not in outputs)}")
    if len(outputs) != 1:
        raise BenchError(f"{cell_name}: expected one output, found {outputs}")
    output = outputs[0]
    sides = dict(state)
    missing = [port for port in signals if port not in outputs and port != pin and port not in sides]
    if missing or set(sides) - set(signals):
        raise BenchError(f"{cell_name} {pin}: side state {sides} does not hold exactly the other inputs")
    found = networks(cell_name, transistors, output)
    found = {name: replace(network, states=states_of(network, output, pin, sides)) for name, network in found.items()}
    bench = Bench(cell_name, pin, output, tuple(sorted(sides.items())), found, ())

    lines = []
    for name in NETWORKS:
        for transistor in found[name].transistors:
            drain, gate, source, bulk = (bench.node(node) for node in
                                         (transistor.drain, transistor.gate, transistor.source, transistor.bulk))
            drain = found[name].terminal if transistor.drain == output else drain
            source = found[name].terminal if transistor.source == output else source
            lines.append(f"{transistor.name.lower()} {drain} {gate} {source} {bulk} {transistor.model} "
                         f"w={transistor.w:g} l={transistor.l:g}")
    for name in NETWORKS:
        lines.append(f"v{found[name].terminal} {found[name].terminal} out 0")
    return Bench(cell_name, pin, output, bench.state, found, tuple(lines))
