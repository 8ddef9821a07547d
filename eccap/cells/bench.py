import re
from dataclasses import dataclass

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
    internal: tuple          # kit names of the nodes between its devices, one per set of twins
    twins: tuple = ()        # (kit node, the node it is merged into) of identical fingers with their own nodes

    @property
    def terminal(self):
        return TERMINALS[self.name]

    @property
    def polarity(self):
        return POLARITY[self.name]


@dataclass(frozen=True)
class Segment:
    name: str                # network and its first device, as pull_down_x3
    network: str
    transistors: tuple       # one device, or identical fingers between the same two nodes
    coordinates: tuple       # bench nodes that its tables run over: in, out and series nodes
    ends: tuple              # bench nodes of its channel that are not rails, whose currents it draws


def signature(node, members):
    """What a node joins: the far terminal, gate and size of every device on it."""
    found = []
    for transistor in members:
        if node in (transistor.drain, transistor.source):
            far = transistor.source if transistor.drain == node else transistor.drain
            found.append((far, transistor.gate, transistor.model, transistor.w, transistor.l))
    return tuple(sorted(found))


def twins_of(members, inner):
    """Internal nodes whose devices repeat those of another internal node, as identical
    fingers do that each have a node of their own. Each is merged into the first."""
    merged, seen = [], {}
    for node in inner:
        key = signature(node, members)
        if key in seen:
            merged.append((node, seen[key]))
        else:
            seen[key] = node
    return tuple(merged)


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
        twins = twins_of(members, inner)
        kept = tuple(node for node in inner if node not in dict(twins))
        found[name] = Network(name, members, kept, twins)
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
            kit_node = dict(network.twins).get(kit_node, kit_node)
        return node_name(kit_node)

    def device(self, transistor):
        """ngspice's path of a device's BSIM4 instance."""
        return f"m.{transistor.name.lower()}.m{transistor.model}"

    def segments(self, network):
        """A network with series nodes cut at each of them: one segment per device, or per set
        of parallel devices with the same gate. None for a network without series nodes."""
        chosen = self.networks[network]
        if not chosen.internal:
            return None
        groups = {}
        for transistor in chosen.transistors:
            ends = tuple(sorted({self.node(transistor.drain), self.node(transistor.source)}))
            groups.setdefault((ends, self.node(transistor.gate)), []).append(transistor)
        order = ["out"] + [self.node(node) for node in chosen.internal]
        found = []
        for (ends, gate), members in groups.items():
            own = sorted((node for node in ends if node in order), key=order.index)
            coordinates = (("in",) if gate == "in" else ()) + tuple(own)
            found.append(Segment(f"{network}_{members[0].name.lower()}", network, tuple(members), coordinates,
                                 tuple(own)))
        return sorted(found, key=lambda segment: (min(order.index(node) for node in segment.ends), segment.name))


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
