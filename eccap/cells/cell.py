import itertools

import numpy as np
from scipy.optimize import brentq

from ..devices.table import DeviceTable
from ..kit import Kit

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0.0, "VNB": 0.0}
QUANTITIES = ("id", "is", "qg")  # what the DC solve and the gate charge read
SOLVER_SWEEPS = 50        # Gauss-Seidel passes before the pseudo-transient takes over
PSEUDO_STEPS = 400
NEWTON_STEPS = 30
NEWTON_TOLERANCE = 1e-7   # V
NODE_CAPACITANCE = 1e-15  # F, fictitious
DIFFERENCE = 1e-7         # V, Jacobian step
SOLVER_TOLERANCE = 1e-7   # V


class CellError(RuntimeError):
    pass


class Cell:
    """A kit cell's transistors with their table sizes, at one corner."""

    def __init__(self, name, corner, kit=None, tables=None, resize=None):
        self.kit = kit or Kit()
        self.name = name
        self.corner = corner
        self.vdd = corner.vdd
        self.resize = resize
        self.ports = self.kit.ports(name)
        self.transistors = self.kit.transistors(name)
        if resize:
            self.transistors = [resize.transistor(transistor) for transistor in self.transistors]
        tables = tables or {}
        self.devices = []
        for transistor in self.transistors:
            if transistor.flavour not in tables:
                tables[transistor.flavour] = DeviceTable.find(transistor.flavour, corner, quantities=QUANTITIES)
            sized = tables[transistor.flavour].at_size(transistor.w, transistor.l, QUANTITIES)
            self.devices.append((transistor, sized))
        gates = {t.gate for t in self.transistors}
        channels = {t.drain for t in self.transistors} | {t.source for t in self.transistors}
        signals = [port for port in self.ports if port not in SUPPLIES]
        self.inputs = [port for port in signals if port in gates and port not in channels]
        self.outputs = [port for port in signals if port in channels]
        self.internal = sorted(channels - set(self.ports))
        if not self.inputs or len(self.outputs) != 1:
            raise CellError(f"{name}: expected inputs and one output, found {signals}")
        self.output = self.outputs[0]
        self._solved = {}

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
        """DC node voltages with the inputs held, from the Id tables."""
        # the arc search and the pin charge ask for the same states
        key = tuple(sorted(inputs.items()))
        if key not in self._solved:
            self._solved[key] = self._solve(inputs)
        return dict(self._solved[key])

    def _solve(self, inputs):
        # Gauss-Seidel passes solve each node's current sum by bisection. Nodes that
        # only leakage holds can be coupled too tightly to converge in a fixed count,
        # so backward-Euler steps of a fictitious node capacitance settle what is left.
        voltages = self.fixed(inputs)
        unknown = [self.output] + self.internal
        voltages.update(self.switch_levels(voltages, unknown))
        # DC nodes of a CMOS cell lie between its rails. A node whose current keeps
        # its sign between them sits on a rail (an on device at Vds = 0).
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

    def switch_levels(self, voltages, unknown):
        """Starting voltages: the rail that a node reaches through devices turned fully
        on, or half the supply for a node that reaches neither or both."""
        on = [t for t in self.transistors
              if voltages.get(t.gate) == (self.vdd if "nfet" in t.model else 0.0)]
        levels = {}
        for node in unknown:
            reached, frontier = {node}, [node]
            while frontier:
                here = frontier.pop()
                for transistor in on:
                    if here in (transistor.drain, transistor.source):
                        other = transistor.source if here == transistor.drain else transistor.drain
                        if other not in reached:
                            reached.add(other)
                            if other in unknown:
                                frontier.append(other)
            rails = {voltages[name] for name in reached if name in SUPPLIES}
            levels[node] = rails.pop() if len(rails) == 1 else self.vdd / 2
        return levels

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
        raise CellError(f"{self.name}: DC solve did not settle for {inputs}")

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
