from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall")
FIGURES = ("delay", "slew")
KEYS = FIGURES + ("share", "overshoot")
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 2e-12    # s
OVERSHOOT_BOUND = 0.010   # V


class EdgeError(ValueError):
    pass


@dataclass(frozen=True)
class Measured:
    final: str                     # output's final direction
    delay: float | None            # s
    slew: float | None             # s
    overshoot: float               # V beyond the starting rail
    input_time: float | None       # last 50 % crossing of the input
    output_time: float | None      # first 50 % crossing of the output in its final direction
    slew_start: float | None
    slew_end: float | None
    stop: float
    vin_min: float
    vin_max: float
    vout_min: float
    vout_max: float
    missing: tuple = ()            # (figure, reason) of every figure not measured

    def reasons(self, figure):
        return [reason for name, reason in self.missing if name == figure]


@dataclass(frozen=True)
class Comparison:
    transistor: Measured
    model: Measured
    delay_error: float             # s, model less transistor
    delay_allowance: float
    slew_error: float
    slew_allowance: float
    overshoot_error: float         # V, model less transistor
    missed: bool = False
    reasons: tuple = ()

    @property
    def delay_share(self):
        return abs(self.delay_error) / self.delay_allowance

    @property
    def slew_share(self):
        return abs(self.slew_error) / self.slew_allowance

    @property
    def share(self):
        return max(self.delay_share, self.slew_share)

    def fails(self, limit_share=1.0, limit_overshoot=OVERSHOOT_BOUND):
        return self.missed or self.share > limit_share or abs(self.overshoot_error) > limit_overshoot


# CROSSINGS

def crossings(time, values, level):
    """(time, +1 rising or -1 falling) of every pass through level, interpolated linearly.
    A run of samples on the level is passed when the signal leaves it on the other side,
    at the first sample on it; touching the level and turning back is no crossing."""
    side = np.sign(values - level)
    off = np.flatnonzero(side)
    found = []
    for before, after in zip(off[:-1], off[1:]):
        if side[before] == side[after]:
            continue
        if after == before + 1:
            share = (level - values[before]) / (values[after] - values[before])
            moment = time[before] + share * (time[after] - time[before])
        else:
            moment = time[before + 1]
        found.append((float(moment), int(side[after])))
    return found


def waveforms(time, vin, vout):
    arrays = [np.asarray(values, dtype=float) for values in (time, vin, vout)]
    if any(values.ndim != 1 for values in arrays) or len({values.size for values in arrays}) != 1:
        raise EdgeError(f"time, vin and vout must be 1-D of one length, not {[values.shape for values in arrays]}")
    if arrays[0].size < 2:
        raise EdgeError("a waveform needs two samples or more")
    for name, values in zip(("time", "vin", "vout"), arrays):
        if not np.all(np.isfinite(values)):
            raise EdgeError(f"{name} holds a value that is not finite at sample {int(np.argmin(np.isfinite(values)))}")
    # Equal neighbours are kept, because a run stored as float32 can round two close steps to one time.
    steps = np.diff(arrays[0])
    if np.any(steps < 0):
        raise EdgeError(f"time runs backwards at sample {int(np.argmax(steps < 0)) + 1}")
    if arrays[0][-1] <= arrays[0][0]:
        raise EdgeError("time does not advance")
    return arrays


# MEASUREMENT

def measure(time, vin, vout, vdd, lower, upper, final):
    time, vin, vout = waveforms(time, vin, vout)
    if final not in EDGES:
        raise EdgeError(f"a final direction is rise or fall, not {final!r}")
    if not (np.isfinite(vdd) and vdd > 0 and 0 < lower < 0.5 < upper < 1):
        raise EdgeError(f"vdd {vdd} and thresholds {lower}, {upper} are not a supply and levels around 50 %")
    direction = 1 if final == "rise" else -1
    verb = "rises" if final == "rise" else "falls"
    first_level, last_level = (lower, upper) if final == "rise" else (upper, lower)
    missing = []

    # last input crossing, either way
    passes = crossings(time, vin, 0.5 * vdd)
    input_time = passes[-1][0] if passes else None
    if input_time is None:
        missing.append(("delay", "input never crosses 50 % of vdd"))

    # first output crossing, final direction
    passes = [moment for moment, way in crossings(time, vout, 0.5 * vdd) if way == direction]
    output_time = passes[0] if passes else None
    slew_start = slew_end = None
    if output_time is None:
        missing.append(("delay", f"output never {verb} through 50 % of vdd"))
        missing.append(("slew", f"output never {verb} through 50 % of vdd"))
    else:
        starts = [moment for moment, way in crossings(time, vout, first_level * vdd)
                  if way == direction and moment <= output_time]
        ends = [moment for moment, way in crossings(time, vout, last_level * vdd)
                if way == direction and moment >= output_time]
        slew_start = starts[-1] if starts else None
        slew_end = ends[0] if ends else None
        if slew_start is None:
            missing.append(("slew", f"output never {verb} through {first_level:.0%} of vdd before 50 %"))
        if slew_end is None:
            missing.append(("slew", f"output never {verb} through {last_level:.0%} of vdd after 50 %"))

    # overshoot up to the crossing
    excursion = vout - vdd if final == "fall" else -vout
    if output_time is not None:
        excursion = excursion[time <= output_time]
    overshoot = max(float(np.max(excursion)), 0.0)

    delay = output_time - input_time if output_time is not None and input_time is not None else None
    slew = slew_end - slew_start if slew_start is not None and slew_end is not None else None
    return Measured(final, delay, slew, overshoot, input_time, output_time, slew_start, slew_end,
                    float(time[-1]), float(vin.min()), float(vin.max()), float(vout.min()), float(vout.max()),
                    tuple(missing))


# COMPARISON

def allowance(value):
    return max(RELATIVE_BOUND * abs(value), ABSOLUTE_BOUND)


def bound(figure, short, crossed):
    """Least error of a side that never crossed: its own crossing lies beyond its stop."""
    if figure == "delay":
        if short.input_time is None:
            raise EdgeError("the input of one run never crosses 50 % of vdd, though both runs share one source")
        return max(short.stop - short.input_time - crossed.delay, 0.0)
    if short.slew_start is not None:
        return max(short.stop - short.slew_start - crossed.slew, 0.0)
    return max(short.stop - crossed.slew_end, 0.0)


def compare(transistor, model):
    if transistor.final != model.final:
        raise EdgeError(f"the transistor output {transistor.final}s and the model output {model.final}s")
    errors = {}
    reasons = []
    for figure in FIGURES:
        reference, value = getattr(transistor, figure), getattr(model, figure)
        if reference is None and value is None:
            raise EdgeError(f"no {figure} in either run: transistor {'; '.join(transistor.reasons(figure))}, "
                            f"model {'; '.join(model.reasons(figure))}")
        if reference is not None and value is not None:
            errors[figure] = (value - reference, allowance(reference))
            continue

        # The error of a missed crossing is signed as if that side crossed at its stop.
        if value is None:
            least = bound(figure, model, transistor)
            errors[figure] = (least, allowance(reference))
            side, why = "model", model.reasons(figure)
        else:
            least = bound(figure, transistor, model)
            errors[figure] = (-least, allowance(value))
            side, why = "transistor", transistor.reasons(figure)
        reasons.append(f"{figure}: {side} {'; '.join(why)}, so the error is at least {least:.4g} s")
    return Comparison(transistor, model, *errors["delay"], *errors["slew"], model.overshoot - transistor.overshoot,
                      bool(reasons), tuple(reasons))


def worst(comparisons, key="share"):
    """The comparison with the greatest share of its allowance, or of |overshoot error|."""
    if key not in KEYS:
        raise EdgeError(f"worst by {key!r}: the keys are {', '.join(KEYS)}")
    comparisons = list(comparisons)
    if not comparisons:
        raise EdgeError("no comparisons to judge")
    if key == "overshoot":
        return max(comparisons, key=lambda comparison: abs(comparison.overshoot_error))
    return max(comparisons, key=lambda comparison: getattr(comparison, "share" if key == "share" else f"{key}_share"))
