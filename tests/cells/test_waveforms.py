import math
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from eccap import ngspice
from eccap.cells import waveforms
from eccap.cells.waveforms import Case, WaveformError
from eccap.kit import CORNERS, Kit

LIST = Path(__file__).parents[1] / "cases" / "playback_clkinv_4.csv"
CELL = "clkinv_4"


@pytest.fixture(scope="module")
def generated():
    return waveforms.generate(CELL)


def points(case, vdd):
    text = case.source(vdd)
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = [float(word) for word in text[4:-1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def first_time_at(time, voltage, level):
    """First time a rising or falling piecewise-linear waveform reaches level."""
    for k in range(len(time) - 1):
        low, high = sorted((voltage[k], voltage[k + 1]))
        if low <= level <= high and voltage[k] != voltage[k + 1]:
            return time[k] + (level - voltage[k]) / (voltage[k + 1] - voltage[k]) * (time[k + 1] - time[k])
    raise AssertionError(f"level {level} never reached")


def main_edge(case, vdd):
    """20 % and 80 % times of the full edge."""
    time, voltage = points(case, vdd)
    if case.kind == "glitch":
        keep = time >= case.input_end - case.ramp_time
        time, voltage = time[keep], voltage[keep]
    return first_time_at(time, voltage, case.lower * vdd), first_time_at(time, voltage, case.upper * vdd)


# LIST

def test_committed_list_is_the_generated_one(generated, tmp_path):
    assert waveforms.read(LIST) == generated
    written = waveforms.write(generated, tmp_path / "list.csv")
    assert written.read_text() == LIST.read_text()


def test_read_gives_back_what_write_wrote(generated, tmp_path):
    path = waveforms.write(generated, tmp_path / "list.csv")
    assert waveforms.read(path) == generated
    assert waveforms.read(path, cell=CELL, corner="ss") == [case for case in generated if case.corner == "ss"]
    assert waveforms.read(path, corner=CORNERS["tt"]) == [case for case in generated if case.corner == "tt"]


def test_counts_per_corner_and_edge(generated):
    counts = Counter((case.corner, case.edge, case.kind) for case in generated)
    for corner in CORNERS:
        for edge in waveforms.EDGES:
            assert counts[corner, edge, "ramp"] == 21 + 36
            assert counts[corner, edge, "exponential"] == 2
            assert counts[corner, edge, "glitch"] == 1
            assert counts[corner, edge, "resistor"] == 1
    assert sum(counts.values()) == 2 * 2 * 61
    names = Counter((case.corner, case.name) for case in generated)
    assert max(names.values()) == 1


def test_grid_cases_take_the_index_points_and_middles(generated):
    slews, loads = Kit().index_grid(CELL, CORNERS["tt"])
    tt_rise = {case.name: case for case in generated if case.corner == "tt" and case.edge == "rise"}
    assert (tt_rise["ramp_s6_l0_rise"].slew, tt_rise["ramp_s6_l0_rise"].load) == (slews[6], loads[0])
    assert tt_rise["ramp_s0_l6_rise"].load == loads[6]
    assert tt_rise["ramp_s2_l3_rise"].load == loads[3]
    assert tt_rise["mid_s5_l0_rise"].slew == (slews[5] + slews[6]) / 2
    assert tt_rise["mid_s5_l0_rise"].load == (loads[0] + loads[1]) / 2
    assert tt_rise["exp_s1_l3_rise"].tau == pytest.approx(slews[1] / math.log(4), rel=1e-15, abs=0)
    assert tt_rise["exp_s5_l3_rise"].tau == pytest.approx(slews[5] / math.log(4), rel=1e-15, abs=0)
    assert (tt_rise["glitch_s3_l0_rise"].slew, tt_rise["glitch_s3_l0_rise"].load) == (slews[3], loads[0])
    resistor = tt_rise["res_s3_l3_rise"]
    assert (resistor.slew, resistor.load, resistor.resistance) == (slews[3], loads[3], 5000.0)
    assert all(case.resistance == 0 for case in generated if case.kind != "resistor")
    assert all(case.tau == 0 for case in generated if case.kind != "exponential")


def test_ss_has_its_own_grid_and_tail(generated):
    for corner, largest_slew, largest_load in (("tt", 1.5e-9, 0.78e-12), ("ss", 5e-9, 1.5e-12)):
        cases = [case for case in generated if case.corner == corner]
        assert max(case.slew for case in cases) == pytest.approx(largest_slew, rel=1e-9, abs=0)
        assert max(case.load for case in cases) == pytest.approx(largest_load, rel=0.01, abs=0)
        for case in cases:
            assert case.start == 50e-12
            assert case.stop == pytest.approx(case.input_end + 4 * largest_slew, rel=1e-12, abs=0)


def test_final_output_follows_the_sense(generated):
    rise = next(case for case in generated if case.edge == "rise")
    fall = next(case for case in generated if case.edge == "fall")
    assert (rise.final_output("negative_unate"), fall.final_output("negative_unate")) == ("fall", "rise")
    assert (rise.final_output("positive_unate"), fall.final_output("positive_unate")) == ("rise", "fall")
    with pytest.raises(WaveformError, match="non_unate"):
        rise.final_output("non_unate")


def test_grid_of_another_size_fails():
    with pytest.raises(WaveformError, match="6 slews"):
        waveforms.corner_cases(CELL, CORNERS["tt"], [1e-11] * 6, [1e-15] * 7, 0.2, 0.8)


# SOURCES

@pytest.mark.parametrize("corner", CORNERS)
def test_ramp_thresholds_lie_one_slew_apart(generated, corner):
    vdd = CORNERS[corner].vdd
    for case in generated:
        if case.corner == corner and case.kind in ("ramp", "resistor", "glitch"):
            low, high = main_edge(case, vdd)
            assert abs(high - low) == pytest.approx(case.slew, rel=1e-9, abs=0)
            time, voltage = points(case, vdd)
            assert np.all(np.diff(time) > 0)
            assert voltage[0] == (0.0 if case.edge == "rise" else vdd)
            assert voltage[-1] == (vdd if case.edge == "rise" else 0.0) and time[-1] == case.stop


@pytest.mark.parametrize("edge, peak", [("rise", 0.4), ("fall", 0.6)])
def test_glitch_turns_back_before_half_supply(generated, edge, peak):
    vdd = CORNERS["tt"].vdd
    case = next(case for case in generated if case.kind == "glitch" and case.edge == edge and case.corner == "tt")
    time, voltage = points(case, vdd)
    ramp = case.ramp_time
    pulse = time < case.input_end - ramp
    extreme = voltage[pulse].max() if edge == "rise" else voltage[pulse].min()
    assert extreme == pytest.approx(peak * vdd, rel=1e-12, abs=0)
    assert np.all(abs(voltage[pulse] - 0.5 * vdd) > 0.09 * vdd)

    # glitch at the edge's slope, one ramp time of gap before the edge
    slopes = np.abs(np.diff(voltage) / np.diff(time))
    moving = slopes[slopes > 0]
    assert len(moving) == 3
    assert moving == pytest.approx(vdd / ramp, rel=1e-9, abs=0)
    rail = 0.0 if edge == "rise" else vdd
    level = time[(voltage == rail) & (time > case.start)]
    assert level[1] - level[0] == pytest.approx(ramp, rel=1e-9, abs=0)
    assert case.input_end - level[1] == pytest.approx(ramp, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge", waveforms.EDGES)
def test_exponential_takes_the_slew_between_thresholds(generated, edge):
    vdd = CORNERS["ss"].vdd
    cases = [case for case in generated if case.kind == "exponential" and case.edge == edge and case.corner == "ss"]
    assert len(cases) == 2
    for case in cases:
        time, voltage = points(case, vdd)
        low, high = main_edge(case, vdd)
        assert abs(high - low) == pytest.approx(case.slew, rel=1e-9, abs=0)
        assert np.max(np.abs(np.diff(voltage))) <= 0.01 * vdd * (1 + 1e-12)
        assert time[-2] == pytest.approx(case.start + 10 * case.tau, rel=1e-12, abs=0)

        # samples on the curve
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        inside = (time > case.start) & (time < time[-2])
        curve = start + (end - start) * (1 - np.exp(-(time[inside] - case.start) / case.tau))
        assert voltage[inside] == pytest.approx(curve, rel=0, abs=1e-9 * vdd)


def test_sources_run_in_ngspice(generated, build):
    vdd = CORNERS["tt"].vdd
    chosen = {case.kind + "_" + case.edge: case for case in generated
              if case.corner == "tt" and (case.kind != "exponential" or case.name.startswith("exp_s5"))}
    lines = ["* playback sources"]
    control = []
    for index, (label, case) in enumerate(sorted(chosen.items())):
        node = f"n{index}"
        way = case.edge
        lines += [f"v{node} {node} 0 {case.source(vdd)}", f"r{node} {node} 0 1k"]
        control += [f"meas tran low_{label} when v({node})={case.lower * vdd!r} {way}=last",
                    f"meas tran high_{label} when v({node})={case.upper * vdd!r} {way}=last",
                    f"echo result low_{label} $&low_{label}", f"echo result high_{label} $&high_{label}"]
        if case.kind == "glitch":
            extreme = "max" if case.edge == "rise" else "min"
            control += [f"meas tran pulse_{label} {extreme} v({node}) from=0 to={case.input_end - case.ramp_time!r}",
                        f"echo result pulse_{label} $&pulse_{label}"]
    stop = max(case.stop for case in chosen.values())
    deck = "\n".join(lines + [".control", f"tran 1p {stop!r}", *control, ".endc", ".end", ""])
    results = ngspice.run(deck, [f"{quantity}_{label}" for label in chosen for quantity in ("low", "high")]
                          + ["pulse_glitch_rise", "pulse_glitch_fall"])
    assert len(chosen) == 8
    for label, case in chosen.items():
        # the cache keeps float32, about 7 digits of a time
        measured = abs(results[f"high_{label}"][0] - results[f"low_{label}"][0])
        assert measured == pytest.approx(case.slew, rel=1e-5, abs=0.02e-12), label
    assert results["pulse_glitch_rise"][0] == pytest.approx(0.4 * vdd, rel=1e-6, abs=0)
    assert results["pulse_glitch_fall"][0] == pytest.approx(0.6 * vdd, rel=1e-6, abs=0)


# BAD LISTS

@pytest.fixture
def good(generated, tmp_path):
    return waveforms.write(generated[:3], tmp_path / "list.csv")


def spoil(path, row, column, text):
    lines = path.read_text().splitlines()
    header = lines[0].split(",")
    fields = lines[row - 1].split(",")
    fields[header.index(column)] = text
    lines[row - 1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_list_fails(tmp_path):
    with pytest.raises(WaveformError, match="nolist.csv"):
        waveforms.read(tmp_path / "nolist.csv")


def test_missing_column_fails(good):
    lines = good.read_text().splitlines()
    good.write_text("\n".join(",".join(line.split(",")[:-1]) for line in lines) + "\n")
    with pytest.raises(WaveformError, match=r"list\.csv row 1: column upper missing"):
        waveforms.read(good)


@pytest.mark.parametrize("column, text, message", [
    ("slew", "fast", "row 3: slew 'fast' is not a number"),
    ("load", "nan", "row 3: .*load nan is not a number"),
    ("stop", "", "row 3: stop '' is not a number"),
    ("kind", "sine", "row 3: .*unknown kind 'sine'"),
    ("edge", "up", "row 3: .*not 'up'"),
    ("corner", "ff", "row 3: .*unknown corner 'ff'"),
    ("tau", "1e-11", "row 3: .*tau 1e-11 does not suit a ramp case"),
    ("resistance", "5000.0", "row 3: .*resistance 5000.0 does not suit a ramp case"),
    ("stop", "1e-11", "row 3: .*stop 1e-11 is not after the input"),
    ("name", "ramp_s0_l0_rise", "row 3: case ramp_s0_l0_rise .* listed twice"),
])
def test_garbled_row_fails(good, column, text, message):
    with pytest.raises(WaveformError, match=rf"list\.csv {message}"):
        waveforms.read(spoil(good, 3, column, text))


def test_short_row_fails(good):
    with good.open("a") as stream:
        stream.write("clkinv_4,tt,short\n")
    with pytest.raises(WaveformError, match=r"list\.csv row 5: field count"):
        waveforms.read(good)


def test_empty_list_fails(good):
    good.write_text(",".join(waveforms.COLUMNS) + "\n")
    with pytest.raises(WaveformError, match=r"list\.csv holds no cases"):
        waveforms.read(good)


@pytest.mark.parametrize("selection, message", [
    ({"cell": "nand2_1"}, "no rows for cell nand2_1"),
    ({"cell": CELL, "corner": "ss"}, "no rows for corner ss of cell clkinv_4"),
    ({"corner": "nocorner"}, "no rows for corner nocorner"),
])
def test_selection_without_rows_fails(good, selection, message):
    with pytest.raises(WaveformError, match=rf"list\.csv: {message}"):
        waveforms.read(good, **selection)


def test_case_rejects_a_flag_for_a_number():
    with pytest.raises(WaveformError, match="slew True"):
        Case(CELL, "tt", "ramp_s0_l0_rise", "ramp", "rise", True, 0.0, 1e-15, 0.0, 5e-11, 1e-9)
