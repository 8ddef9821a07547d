from ..cells import edges, integrate, playback
from . import nldm

INDEX = 3              # of the kit's slews and loads
BOUND = 0.1e-12        # s, delay and transition
MARGIN_RAMPS = 0.2     # run past the output's far threshold, in input ramps


def python_point(model, record, index=INDEX):
    """Delay and transition of the arc's output edge at one kit grid point, from a Python
    integration of the same tables that the subcircuit reads."""
    slew, load = record["kit_slews"][index], record["kit_loads"][index]
    lower, upper = record["thresholds"]
    row, column = record["slews"].index(slew), record["loads"].index(load)
    delay, transition = record["delay"][row][column], record["transition"][row][column]
    # The integration stops a little after the output passed its far threshold in the
    # ngspice run, because the tail would take most of its time and holds no crossing.
    ramp = slew / (upper - lower)
    input_end = nldm.START + ramp
    stop = max(input_end, nldm.START + ramp / 2 + max(delay, 0.0) + 2 * transition) + MARGIN_RAMPS * ramp
    case = nldm.point_case(model, record["input"], slew, load, lower, upper, stop - input_end)
    final = case.final_output(model.sense)
    points = playback.source_points(case, model.vdd)
    found = integrate.integrate(model, points, load, stop, model.vdd if final == "fall" else 0.0)
    measured = edges.measure(found.time, found.vin, found.vout, model.vdd, lower, upper, final)
    result = {"slew": slew, "load": load, "delay_ngspice": delay, "transition_ngspice": transition,
              "delay_python": measured.delay, "transition_python": measured.slew}
    reasons = [reason for _, reason in measured.missing]
    if reasons:
        result["reason"] = f"second simulation at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF: " + "; ".join(reasons)
        return result
    worst = max(abs(measured.delay - delay), abs(measured.slew - transition))
    result["difference"] = worst
    if worst > BOUND:
        result["reason"] = (f"second simulation at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF: delay "
                            f"{measured.delay * 1e12:.3f} ps and transition {measured.slew * 1e12:.3f} ps in Python "
                            f"against {delay * 1e12:.3f} and {transition * 1e12:.3f} ps in ngspice, "
                            f"{worst * 1e12:.3f} ps apart, past {BOUND * 1e12:g} ps")
    return result
