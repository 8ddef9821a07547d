import numpy as np
import pytest

from eccap.cells import edges
from eccap.cells.edges import EdgeError

VDD = 1.8
IN50 = 1e-9
STOP = 3e-9
PS = 1e-12


def sampled(corners, stop=STOP):
    """A piecewise-linear waveform on a grid that holds its corners."""
    times, values = zip(*corners)
    time = np.union1d(np.linspace(0.0, stop, 3001), np.array(times))
    return time, np.interp(time, times, values)


def ramp(middle, slew, start, end):
    """Corners of a 0-100 % ramp whose 20-80 % time is slew, through 50 % at middle."""
    half = slew / 0.6 / 2
    return [(middle - half, start), (middle + half, end)]


def run(out50, slew, final="fall", wave=(), tail=(), in50=IN50, stop=STOP):
    """An inverting arc: input ramp of 100 ps through 50 % at in50, output edge through 50 % at out50.
    wave holds output corners before the edge, tail those after it."""
    low, high = (VDD, 0.0) if final == "fall" else (0.0, VDD)
    vin_corners = [(0.0, high), *ramp(in50, 60 * PS, high, low), (stop, low)]
    vout_corners = [(0.0, low), *wave, *ramp(out50, slew, low, high), *tail, (stop, high)]
    time, vout = sampled(vout_corners, stop)
    return time, np.interp(time, *zip(*vin_corners)), vout


def measure(time, vin, vout, final="fall"):
    return edges.measure(time, vin, vout, VDD, 0.2, 0.8, final)


def measured(out50, slew, final="fall", **options):
    return measure(*run(out50, slew, final, **options), final=final)


def close(value):
    return pytest.approx(value, rel=1e-9, abs=1e-18)


# MEASUREMENT

@pytest.mark.parametrize("final", edges.EDGES)
def test_linear_edge(final):
    result = measured(IN50 + 30 * PS, 40 * PS, final)
    assert result.delay == close(30 * PS)
    assert result.slew == close(40 * PS)
    assert result.input_time == close(IN50)
    assert result.overshoot == 0.0
    assert result.stop == STOP
    assert (result.vin_min, result.vin_max, result.vout_min, result.vout_max) == (0.0, VDD, 0.0, VDD)
    assert result.missing == ()


def test_negative_delay():
    result = measured(IN50 - 18.6 * PS, 25 * PS)
    assert result.delay == close(-18.6 * PS)
    assert result.slew == close(25 * PS)


@pytest.mark.parametrize("final, bump, rail", [("fall", 0.12, VDD), ("rise", 0.05, 0.0)])
def test_overshoot_counts_up_to_the_crossing(final, bump, rail):
    outward = 1 if final == "fall" else -1
    wave = [(0.9 * IN50, rail), (0.95 * IN50, rail + outward * bump), (IN50, rail)]
    far_rail = VDD - rail
    tail = [(1.3 * IN50, far_rail), (1.35 * IN50, far_rail - outward * 0.3), (1.4 * IN50, far_rail)]
    result = measured(IN50 + 40 * PS, 30 * PS, final, wave=wave, tail=tail)
    assert result.overshoot == pytest.approx(bump, rel=1e-12, abs=0)
    assert result.delay == close(40 * PS)


def test_input_delay_counts_from_its_last_crossing():
    time, vin, vout = run(IN50 + 20 * PS, 30 * PS)
    # input through 50 % rising at 0.5 ns, falling at 0.7 ns, rising again at 1 ns
    vin = np.interp(time, [0, 0.45e-9, 0.55e-9, 0.65e-9, 0.75e-9, 0.95e-9, 1.05e-9, STOP],
                    [0, VDD, VDD, 0, 0, 0, VDD, VDD])
    result = measure(time, vin, vout)
    assert result.input_time == close(IN50)
    assert result.delay == close(20 * PS)


def test_output_crossing_the_wrong_way_first_is_passed_over():
    # the output starts high, falls through 50 % at 0.3 ns, then takes its rising edge
    wave = [(0.0, VDD), (0.25e-9, VDD), (0.35e-9, 0.0)]
    time, vin, vout = run(IN50 + 35 * PS, 45 * PS, "rise")
    vout = np.interp(time, *zip(*[*wave, *ramp(IN50 + 35 * PS, 45 * PS, 0.0, VDD), (STOP, VDD)]))
    result = measure(time, vin, vout, "rise")
    assert result.delay == close(35 * PS)
    assert result.slew == close(45 * PS)
    assert result.overshoot == 0.0


def test_glitch_through_half_supply_sets_the_delay():
    # a glitch on the input pulls the output through 50 % early and back
    wave = [(0.4e-9, VDD), (0.45e-9, 0.4 * VDD), (0.5e-9, VDD)]
    glitched = measured(IN50 + 30 * PS, 30 * PS, wave=wave)
    plain = measured(IN50 + 30 * PS, 30 * PS)
    assert glitched.output_time == close(0.45e-9 - 0.1 / 0.6 * 0.05e-9)
    assert glitched.delay < -500 * PS
    assert edges.compare(glitched, plain).fails()


def test_slew_starts_at_the_last_threshold_crossing():
    wave = [(0.6e-9, VDD), (0.65e-9, 0.7 * VDD), (0.7e-9, VDD)]
    result = measured(IN50 + 30 * PS, 30 * PS, wave=wave)
    assert result.slew == close(30 * PS)


def test_crossing_on_a_sample_and_a_touch():
    time = np.arange(5.0)
    assert edges.crossings(time, np.array([0, 0.9, 0.9, 1.8, 1.8]), 0.9) == [(1.0, 1)]
    assert edges.crossings(time, np.array([0, 0.9, 0.0, 0.0, 0.0]), 0.9) == []
    assert edges.crossings(time, np.array([1.8, 1.8, 0.0, 0.0, 0.0]), 0.45) == [(1.75, -1)]


def test_repeated_time_sample_is_taken():
    time, vin, vout = run(IN50 + 30 * PS, 40 * PS)
    k = int(np.searchsorted(time, IN50 + 30 * PS))
    repeated = [np.insert(values, k, values[k]) for values in (time, vin, vout)]
    result = measure(*repeated)
    assert result.delay == close(30 * PS) and result.slew == close(40 * PS)


def test_output_that_never_crosses_records_which():
    time, vin, vout = run(IN50, 30 * PS)
    stalled = measure(time, vin, np.maximum(vout, 0.55 * VDD))
    assert stalled.delay is None and stalled.slew is None
    assert [figure for figure, _ in stalled.missing] == ["delay", "slew"]
    assert "never falls through 50 %" in stalled.reasons("delay")[0]
    short = measure(time, vin, np.maximum(vout, 0.3 * VDD))
    assert short.delay == close(0.0) and short.slew is None
    assert short.reasons("slew") == ["output never falls through 20% of vdd after 50 %"]
    still = measure(time, np.full_like(time, VDD), vout)
    assert still.delay is None and still.slew == close(30 * PS)
    assert still.reasons("delay") == ["input never crosses 50 % of vdd"]


@pytest.mark.parametrize("spoil, message", [
    (lambda t, i, o: (t, np.where(t > IN50, np.nan, i), o), "vin"),
    (lambda t, i, o: (t, i, np.where(t > IN50, np.inf, o)), "vout"),
    (lambda t, i, o: (t, i, o[:-1]), "one length"),
    (lambda t, i, o: (t, np.vstack([i, i]), o), "1-D"),
    (lambda t, i, o: (t[::-1], i, o), "backwards at sample 1"),
    (lambda t, i, o: (np.zeros_like(t), i, o), "does not advance"),
    (lambda t, i, o: (t[:1], i[:1], o[:1]), "two samples"),
])
def test_garbled_waveforms_fail(spoil, message):
    with pytest.raises(EdgeError, match=message):
        measure(*spoil(*run(IN50, 30 * PS)))


@pytest.mark.parametrize("vdd, lower, upper, final", [
    (float("nan"), 0.2, 0.8, "fall"), (1.8, 0.6, 0.8, "fall"), (1.8, 0.2, 0.8, "down")])
def test_bad_levels_fail(vdd, lower, upper, final):
    with pytest.raises(EdgeError):
        edges.measure(*run(IN50, 30 * PS), vdd, lower, upper, final)


# COMPARISON

@pytest.mark.parametrize("reference, inside, outside", [
    (100 * PS, 104.99 * PS, 105.01 * PS),   # 5 % of 100 ps is 5 ps
    (20 * PS, 21.99 * PS, 22.01 * PS),      # 5 % of 20 ps is below 2 ps
])
@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_allowance_just_inside_and_just_past(figure, reference, inside, outside):
    def pair(value):
        if figure == "delay":
            return measured(IN50 + reference, 30 * PS), measured(IN50 + value, 30 * PS)
        return measured(IN50, reference), measured(IN50, value)

    for value, failing in ((inside, False), (outside, True), (2 * reference - inside, False),
                           (2 * reference - outside, True)):
        transistor, model = pair(value)
        comparison = edges.compare(transistor, model)
        assert getattr(comparison, f"{figure}_error") == pytest.approx(value - reference, rel=1e-6, abs=0)
        assert comparison.fails() is failing
        assert (comparison.share > 1) is failing


def test_allowance_takes_the_magnitude_of_a_negative_delay():
    transistor = measured(IN50 - 100 * PS, 30 * PS)
    assert edges.compare(transistor, measured(IN50 - 104.99 * PS, 30 * PS)).fails() is False
    assert edges.compare(transistor, measured(IN50 - 105.01 * PS, 30 * PS)).fails() is True


@pytest.mark.parametrize("model_bump, failing", [(0.0599, False), (0.0601, True), (0.0401, False), (0.0399, True)])
def test_overshoot_just_inside_and_just_past(model_bump, failing):
    def bumped(height):
        return measured(IN50 + 40 * PS, 30 * PS, wave=[(0.9e-9, VDD), (0.95e-9, VDD + height), (IN50, VDD)])

    comparison = edges.compare(bumped(0.05), bumped(model_bump))
    assert comparison.overshoot_error == pytest.approx(model_bump - 0.05, rel=1e-9, abs=0)
    assert comparison.share == pytest.approx(0.0, rel=0, abs=1e-6)
    assert comparison.fails() is failing


def test_model_that_never_crosses_gives_a_lower_bound_and_fails():
    time, vin, vout = run(IN50 + 30 * PS, 30 * PS)
    transistor = measure(time, vin, vout)
    model = measure(time, vin, np.maximum(vout, 0.55 * VDD))
    comparison = edges.compare(transistor, model)
    assert comparison.missed
    assert comparison.delay_error == pytest.approx(STOP - IN50 - 30 * PS, rel=1e-9, abs=0)
    assert np.isfinite(comparison.slew_error) and comparison.slew_error > 0
    assert comparison.fails(limit_share=1e9, limit_overshoot=1.0)
    assert any(reason.startswith("delay: model") for reason in comparison.reasons)

    # the other way round the error is negative
    reverse = edges.compare(model, transistor)
    assert reverse.missed and reverse.delay_error == pytest.approx(-(STOP - IN50 - 30 * PS), rel=1e-9, abs=0)
    assert any(reason.startswith("delay: transistor") for reason in reverse.reasons)


def test_slew_missed_on_one_side_fails():
    time, vin, vout = run(IN50 + 30 * PS, 30 * PS)
    transistor = measure(time, vin, vout)
    model = measure(time, vin, np.maximum(vout, 0.3 * VDD))
    comparison = edges.compare(transistor, model)
    assert comparison.delay_error == pytest.approx(0.0, rel=0, abs=1e-18)
    assert comparison.slew_error == pytest.approx(STOP - model.slew_start - 30 * PS, rel=1e-9, abs=0)
    assert comparison.missed and comparison.fails()
    assert [reason.split(":")[0] for reason in comparison.reasons] == ["slew"]


def test_neither_side_crossing_fails():
    time, vin, vout = run(IN50, 30 * PS)
    stalled = measure(time, vin, np.maximum(vout, 0.55 * VDD))
    with pytest.raises(EdgeError, match="no delay in either run"):
        edges.compare(stalled, stalled)


def test_different_directions_fail():
    with pytest.raises(EdgeError):
        edges.compare(measured(IN50, 30 * PS, "fall"), measured(IN50, 30 * PS, "rise"))


# WORST

@pytest.mark.parametrize("key, small, large", [
    ("share", (101 * PS, 30 * PS), (100 * PS, 31.5 * PS)),
    ("delay", (102 * PS, 30 * PS), (96 * PS, 30 * PS)),
    ("slew", (100 * PS, 30.5 * PS), (100 * PS, 28 * PS)),
])
def test_worst_is_taken_in_either_order(key, small, large):
    transistor = measured(IN50 + 100 * PS, 30 * PS)
    lesser, greater = (edges.compare(transistor, measured(IN50 + delay, slew)) for delay, slew in (small, large))
    assert edges.worst([lesser, greater], key) is greater
    assert edges.worst([greater, lesser], key) is greater


def test_worst_overshoot_in_either_order():
    def bumped(height):
        return measured(IN50 + 40 * PS, 30 * PS, wave=[(0.9e-9, VDD), (0.95e-9, VDD + height), (IN50, VDD)])

    reference = bumped(0.05)
    lesser, greater = edges.compare(reference, bumped(0.055)), edges.compare(reference, bumped(0.03))
    assert edges.worst([lesser, greater], "overshoot") is greater
    assert edges.worst([greater, lesser], "overshoot") is greater


def test_worst_of_nothing_or_by_an_unknown_key_fails():
    with pytest.raises(EdgeError, match="no comparisons"):
        edges.worst([])
    comparison = edges.compare(measured(IN50, 30 * PS), measured(IN50, 30 * PS))
    with pytest.raises(EdgeError, match="keys"):
        edges.worst([comparison], "power")
