import numpy as np
from scipy.integrate import solve_ivp

from .csm import CsmError, capacitance_term, current_term, initial_levels, interpolator, leak_term


class Integrated:
    """The output and series node waveforms of a model, integrated from its tables."""

    def __init__(self, time, vin, vout, nodes):
        self.time, self.vin, self.vout, self.nodes = time, vin, vout, nodes


def integrate(model, points, load, stop, edge_start_vout):
    """The model driven by an ideal source through the given (time, voltage) corners into a
    load, as the subcircuit's equations state it: the output and every series node take the
    currents that the blocks draw and the displacement currents of their rows."""
    times = np.array([time for time, _ in points])
    volts = np.array([volt for _, volt in points])
    slopes = np.diff(volts) / np.maximum(np.diff(times), 1e-30)

    def source(time):
        return float(np.interp(time, times, volts))

    def rate(time):
        index = min(max(int(np.searchsorted(times, time, side="right")) - 1, 0), len(slopes) - 1)
        return float(slopes[index]) if times[0] <= time < times[-1] else 0.0

    tables = {(block.name, term): interpolator(model, block.name, term)
              for block in model.blocks for term in model.tables[block.name]}
    unknowns = ["out"] + model.nodes

    def value(block, term, voltages):
        axes = model.axes[block.name][term]
        point = [min(max(voltages[node], axis[0]), axis[-1]) for node, axis in zip(block.coordinates, axes)]
        return float(tables[(block.name, term)]([point])[0])

    def derivative(time, levels):
        voltages = dict(zip(unknowns, levels), **{"in": source(time)})
        din = rate(time)
        size = len(unknowns)
        matrix = np.zeros((size, size))
        right = np.zeros(size)
        matrix[0, 0] = load
        for block in model.blocks:
            through = value(block, current_term(block.ends[0]), voltages)
            right[unknowns.index(block.ends[0])] -= through
            for end in block.ends[1:]:
                right[unknowns.index(end)] += through - value(block, leak_term(end), voltages)
            for row in block.coordinates:
                if row == "in":
                    continue
                for column in block.coordinates:
                    capacitance = value(block, capacitance_term(row, column), voltages)
                    if column == "in":
                        right[unknowns.index(row)] -= capacitance * din
                    else:
                        matrix[unknowns.index(row), unknowns.index(column)] += capacitance
        return np.linalg.solve(matrix, right)

    start_vin = source(0.0)
    vout0, levels0 = initial_levels(model, start_vin, edge_start_vout)
    solution = solve_ivp(derivative, (0.0, stop), [vout0] + [levels0[node] for node in model.nodes],
                         method="LSODA", max_step=float(np.min(np.diff(times)[np.diff(times) > 0])) / 5,
                         rtol=1e-6, atol=1e-7)
    if not solution.success:
        raise CsmError(f"{model.text}: integration failed: {solution.message}")
    time = solution.t
    return Integrated(time, np.array([source(t) for t in time]), solution.y[0],
                      {node: solution.y[1 + index] for index, node in enumerate(model.nodes)})
