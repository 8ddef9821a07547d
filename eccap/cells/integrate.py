import numpy as np
from scipy.integrate import solve_ivp

from .bench import NETWORKS
from .csm import CsmError, initial_levels, interpolator


class Integrated:
    """The output and state waveforms of a model, integrated from its tables."""

    def __init__(self, time, vin, vout, states):
        self.time, self.vin, self.vout, self.states = time, vin, vout, states


def integrate(model, points, load, stop, edge_start_vout):
    """The model driven by an ideal source through the given (time, voltage) corners into a
    load, as the subcircuit's equations state it: the output and every state node take the
    network currents and the displacement currents of their rows."""
    times = np.array([time for time, _ in points])
    volts = np.array([volt for _, volt in points])
    slopes = np.diff(volts) / np.maximum(np.diff(times), 1e-30)

    def source(time):
        return float(np.interp(time, times, volts))

    def rate(time):
        index = min(max(int(np.searchsorted(times, time, side="right")) - 1, 0), len(slopes) - 1)
        return float(slopes[index]) if times[0] <= time < times[-1] else 0.0

    tables = {(network, term): interpolator(model, network, term)
              for network in NETWORKS for term in model.terms(network)}
    states = list(model.states)

    def value(network, term, vin, vout, levels):
        point = [vin, vout] + ([levels[network]] if network in model.states else [])
        axes = model.axes(network, term)
        point = [min(max(coordinate, axis[0]), axis[-1]) for coordinate, axis in zip(point, axes)]
        return float(tables[(network, term)]([point])[0])

    def derivative(time, unknowns):
        vin, vout = source(time), unknowns[0]
        levels = dict(zip(states, unknowns[1:]))
        din = rate(time)
        size = 1 + len(states)
        matrix = np.zeros((size, size))
        right = np.zeros(size)
        matrix[0, 0] = load
        for network in NETWORKS:
            terms = {term: value(network, term, vin, vout, levels) for term in model.terms(network)}
            # output row: Co and Cm to the output's own rate, Cm from the input's
            matrix[0, 0] += terms["co"] + terms["cm"]
            right[0] += terms["iout"] + terms["cm"] * din
            if network in model.states:
                row = 1 + states.index(network)
                matrix[0, row] += terms["cos"]
                matrix[row, 0] += terms["cso"]
                matrix[row, row] += terms["css"]
                right[row] += terms["istate"] - terms["csi"] * din
        return np.linalg.solve(matrix, right)

    start_vin = source(0.0)
    vout0, levels0 = initial_levels(model, start_vin, edge_start_vout)
    solution = solve_ivp(derivative, (0.0, stop), [vout0] + [levels0[network] for network in states],
                         method="LSODA", max_step=float(np.min(np.diff(times)[np.diff(times) > 0])) / 5,
                         rtol=1e-6, atol=1e-7)
    if not solution.success:
        raise CsmError(f"{model.text}: integration failed: {solution.message}")
    time = solution.t
    return Integrated(time, np.array([source(t) for t in time]), solution.y[0],
                      {network: solution.y[1 + index] for index, network in enumerate(states)})
