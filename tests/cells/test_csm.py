from types import SimpleNamespace

import numpy as np
import pytest

from eccap import ngspice
from eccap.cells import csm
from eccap.kit import CORNERS

TT, SS = CORNERS["tt"], CORNERS["ss"]
INVERTER = SimpleNamespace(pin="A", output="Y", state=(), sense="negative_unate", state_text="none")


def test_grid_reaches_past_both_rails_on_25_mv_steps():
    for corner, count in ((TT, 121), (SS, 113)):
        grid = csm.axis(corner.vdd)
        assert len(grid) == count
        assert grid[0] == -0.6 and grid[-1] == pytest.approx(corner.vdd + 0.6, abs=1e-9)
        assert np.allclose(np.diff(grid), 0.025, rtol=0, atol=1e-9)


def test_port_capacitances_of_known_linear_charges():
    grid = csm.axis(1.8)
    vin, vout = np.meshgrid(grid, grid, indexing="ij")
    # dQin/dVin 7, dQin/dVout -2, dQout/dVin -3, dQout/dVout 5 (fF per V), and a 1 fF junction
    charge_in = (7 * vin - 2 * vout) * 1e-15
    charge_out = (-3 * vin + 5 * vout) * 1e-15
    terms = csm.port_capacitances(charge_in, charge_out, np.full_like(vin, 1e-15))
    assert terms["cm"] == pytest.approx(np.full_like(vin, 3e-15), rel=1e-9, abs=0)
    assert terms["ci"] == pytest.approx(np.full_like(vin, 4e-15), rel=1e-9, abs=0)
    assert terms["co"] == pytest.approx(np.full_like(vin, 3e-15), rel=1e-9, abs=0)
    assert terms["cr"] == pytest.approx(np.full_like(vin, 1e-15), rel=1e-9, abs=0)


# AC POINT

def point(table, ac):
    return {"table": table, "ac": ac, "vin": 0.9, "vout": 0.9}


BASE = {"in_from_in": 8e-15, "out_from_in": -2.7e-15, "out_from_out": 2.1e-15, "in_from_out": -0.84e-15}


@pytest.mark.parametrize("name", list(BASE))
def test_ac_bound_just_inside_and_just_past_in_both_senses(name):
    for share in (0.0999, -0.0999):
        assert not csm.ac_misses(point(dict(BASE, **{name: BASE[name] * (1 + share)}), BASE))
    for share in (0.1001, -0.1001):
        assert list(csm.ac_misses(point(dict(BASE, **{name: BASE[name] * (1 + share)}), BASE))) == [name]


@pytest.mark.parametrize("coupling", [2e-18, -2e-18])
def test_floor_just_inside_and_just_past_for_a_small_coupling(coupling):
    # 10 % of 2 aF is below the floor, so the floor bounds the error
    ac = dict(BASE, in_from_out=coupling)
    for error, fails in ((0.999e-18, False), (-0.999e-18, False), (1.001e-18, True), (-1.001e-18, True)):
        found = csm.ac_misses(point(dict(ac, in_from_out=coupling + error), ac))
        assert bool(found) is fails, error


def test_small_coupling_is_judged_by_the_floor_and_reported_against_itself():
    # 0.4 aF against 0.8 aF is -50 % of itself and within the floor
    table, ac = dict(BASE, in_from_out=0.0004e-15), dict(BASE, in_from_out=0.0008e-15)
    assert csm.relative_errors({"table": table, "ac": ac})["in_from_out"] == pytest.approx(-0.5, rel=1e-9, abs=0)
    assert not csm.ac_misses(point(table, ac))
    assert "-0.4 aF (-50.0 % of itself)" in csm.ac_text(point(table, ac), "in_from_out")


def test_ac_catches_a_factor_of_two_and_a_swapped_terminal():
    assert "in_from_in" in csm.ac_misses(point(dict(BASE, in_from_in=BASE["in_from_in"] / 2), BASE))
    swapped = dict(BASE, out_from_in=BASE["in_from_out"], in_from_out=BASE["out_from_in"])
    assert set(csm.ac_misses(point(swapped, BASE))) == {"out_from_in", "in_from_out"}


@pytest.mark.parametrize("value", [None, float("nan"), float("inf")])
def test_ac_missing_value_fails(value):
    with pytest.raises(csm.CsmError, match="in_from_in"):
        csm.ac_errors(dict(BASE, in_from_in=value), BASE)
    with pytest.raises(csm.CsmError):
        csm.ac_errors(BASE, dict(BASE, in_from_in=value))


# DIFFUSION RESISTANCES

def test_device_shares_of_a_symmetric_channel_against_a_hand_calculation():
    # demand at the drain node: x = -(G + g) / (G (G + 2g)), the drain gives -G x = (G + g) / (G + 2g)
    drain, source = csm.device_shares(np.array(False), 0.01, 0.01, 0.01, 0.01)
    assert drain == pytest.approx(2 / 3, rel=1e-12, abs=0)
    assert source == pytest.approx(1 / 3, rel=1e-12, abs=0)


@pytest.mark.parametrize("reverse", [False, True])
def test_device_shares_at_their_limits_in_both_modes(reverse):
    off = csm.device_shares(np.array(reverse), 1e-15, 2e-15, 1e-2, 1e-2)
    assert off[0] == pytest.approx(1, rel=0, abs=1e-9) and off[1] == pytest.approx(0, rel=0, abs=1e-9)
    strong = csm.device_shares(np.array(reverse), 1e3, 2e3, 1e-2, 1e-2)
    assert strong[0] == pytest.approx(strong[1], rel=0, abs=1e-4)


def test_device_shares_differ_by_mode_when_the_channel_is_unequal():
    forward = csm.device_shares(np.array(False), 1e-3, 4e-3, 5e-3, 5e-3)
    reverse = csm.device_shares(np.array(True), 1e-3, 4e-3, 5e-3, 5e-3)
    assert forward[0] != pytest.approx(reverse[0], rel=1e-3, abs=0)


# TABLE FILES

def small_model():
    grid = csm.axis(1.8)
    count = len(grid)
    tables = {network: {term: np.full((count, count), 1e-15, np.float32) for term in csm.TERMS}
              for network in ("pull_down", "pull_up")}
    return csm.Model("clkinv_4", "A", "Y", (), "negative_unate", "tt", 1.8, grid, tables)


def test_model_round_trip(tmp_path):
    model = small_model()
    path = model.save(tmp_path / "A_Y.npz")
    loaded = csm.Model.load(path)
    assert loaded.text == model.text
    assert np.array_equal(loaded.tables["pull_up"]["cm"], model.tables["pull_up"]["cm"])


def test_cut_short_or_garbled_table_file_fails_naming_it(tmp_path):
    path = small_model().save(tmp_path / "A_Y.npz")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(csm.CsmError, match="clkinv_4 A->Y.*cut short or garbled"):
        csm.Model.load(path, expect="clkinv_4 A->Y")
    path.write_bytes(b"not a table" * 100)
    with pytest.raises(csm.CsmError, match="cut short or garbled"):
        csm.Model.load(path)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(csm.CsmError, match="run 'eccap csm'"):
        csm.Model.load(tmp_path / "A_Y.npz")


def test_table_with_a_nan_or_another_grid_fails(tmp_path):
    model = small_model()
    model.tables["pull_down"]["iout"][3, 4] = np.nan
    with pytest.raises(csm.CsmError, match="pull_down iout"):
        csm.Model.load(model.save(tmp_path / "A_Y.npz"))
    model = small_model()
    model.vdd = 1.6
    with pytest.raises(csm.CsmError, match="grid"):
        csm.Model.load(model.save(tmp_path / "A_Y.npz"))


def test_run_that_fails_names_the_cell_and_arc(monkeypatch):
    def fails(*arguments, **keywords):
        raise ngspice.SimulationError("ngspice reported: timestep too small")
    monkeypatch.setattr(ngspice, "run", fails)
    with pytest.raises(csm.CsmError, match=r"clkinv_4 A->Y \[none\] tt: .*failed: .*timestep"):
        csm.extract("clkinv_4", INVERTER, TT)


# SECOND SIMULATION
# The port capacitances from the device charges of the dc sweep against AC at one
# bias, and the currents at the table's edges, where one network alone conducts.

def test_clkinv_4_extraction_against_ac_at_one_bias(build):
    model = csm.extract("clkinv_4", INVERTER, TT)
    assert model.tables["pull_down"]["iout"].dtype == np.float32
    point = csm.ac_point(model)
    assert point["vin"] == pytest.approx(0.9, abs=1e-9)
    assert not csm.ac_misses(point), point["errors"]
    # the input's row is not the output's: the term that the Miller part alone would miss
    assert point["ac"]["in_from_out"] == pytest.approx(point["table"]["in_from_out"], rel=0.05, abs=0)
    assert abs(point["ac"]["in_from_out"]) < 0.5 * abs(point["ac"]["out_from_in"])

    grid = model.grid
    low, high, middle = (int(np.argmin(np.abs(grid - value))) for value in (0.0, 1.8, 0.9))
    pull_down, pull_up = model.tables["pull_down"]["iout"], model.tables["pull_up"]["iout"]
    assert pull_up[low, middle] > 1e-4 and abs(pull_down[low, middle]) < 1e-9
    assert pull_down[high, middle] < -1e-4 and abs(pull_up[high, middle]) < 1e-9
    path = model.save(csm.model_path("clkinv_4", "tt", model.name))
    assert path.stat().st_size < csm.SIZE_BUDGET


# THREE-PORT FORM

STACKED = SimpleNamespace(pin="B", output="Y", state=(("A", 1),), sense="negative_unate", state_text="A=1")


@pytest.fixture(scope="module")
def stacked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stacked")
    saved = ngspice.BUILD
    ngspice.BUILD = folder / "build"
    try:
        model = csm.extract("nand2_1", STACKED, TT)
        model.meta["ac"] = csm.ac_point(model)
        model.meta["ac_off"] = csm.ac_point(model, where="off")
    finally:
        ngspice.BUILD = saved
    return model


def test_stacked_arc_has_a_state_on_its_own_grid(stacked):
    assert stacked.states == {"pull_down": "state_pull_down"}
    assert stacked.tables["pull_down"]["iout"].shape == (61, 61, len(csm.state_axis(1.8)))
    assert np.count_nonzero(np.isclose(np.diff(csm.state_axis(1.8)), 0.01)) == 30   # the band near VGND
    assert stacked.tables["pull_down"]["css"].shape == (31, 31, 34)
    assert stacked.tables["pull_up"]["iout"].shape == (61, 61)
    assert csm.state_axis(1.8)[-1] == pytest.approx(2.7, abs=1e-9)


def test_ac_points_lie_on_the_grid_and_off_the_diagonal(stacked):
    biases = csm.ac_biases(stacked)
    assert biases["middle"] == (0.9, 0.9)
    assert biases["off"] == (1.3, -0.3)
    assert not csm.ac_misses(stacked.meta["ac_off"]), stacked.meta["ac_off"]["errors"]


def test_stacked_arc_against_ac_at_one_bias(stacked):
    point = stacked.meta["ac"]
    assert set(point["table"]) >= {"pull_down_from_in", "out_from_pull_down", "pull_down_from_pull_down"}
    assert not csm.ac_misses(point), point["errors"]
    # the input couples into the state, and the output's coupling to it is smaller than its own
    assert point["ac"]["pull_down_from_in"] < 0
    assert abs(point["ac"]["out_from_pull_down"]) < point["ac"]["out_from_out"]


@pytest.mark.parametrize("where", ["ac", "ac_off"])
@pytest.mark.parametrize("name", ["in_from_out", "pull_down_from_out"])
def test_doubled_coupling_of_nand2_1_fails_the_ac_point(stacked, where, name):
    point = stacked.meta[where]
    assert name not in csm.ac_misses(point)
    doubled = dict(point, table=dict(point["table"], **{name: 2 * point["table"][name]}))
    assert list(csm.ac_misses(doubled)) == [name]


def test_output_coupling_of_the_state_dips_where_the_output_device_nears_zero_vds(build):
    # nand3_1 B->Y at tt, both ports at 0.9 V: the output device's Vds is the state less 0.9 V
    from eccap.cells.bench import flatten
    from eccap.kit import Kit
    bench = flatten("nand3_1", "B", (("A", 1), ("C", 1)), Kit())
    found = {level: csm.ac_matrix(bench, TT, 0.9, 0.9, {"pull_down": level})["out_from_pull_down"]
             for level in (0.7, 0.8, 0.85, 0.9)}
    assert found[0.85] < 0.3 * found[0.7] and found[0.85] < 0.3 * found[0.9]
    assert 0.4 * found[0.7] < found[0.8] < 0.7 * found[0.7]


def test_state_root_and_dc_levels(stacked):
    vout, levels = csm.initial_levels(stacked, 0.0, 1.8)
    assert vout == pytest.approx(1.8, abs=1e-3)
    assert 0.5 < levels["pull_down"] < 1.8   # above the off device, held by leakage
    vout, levels = csm.initial_levels(stacked, 1.8, 0.0)
    assert vout == pytest.approx(0.0, abs=1e-3) and abs(levels["pull_down"]) < 0.01


def test_state_current_that_keeps_its_sign_fails(stacked):
    broken = csm.Model(stacked.cell, stacked.pin, stacked.output, stacked.state, stacked.sense, stacked.corner,
                       stacked.vdd, stacked.grid, {network: dict(terms) for network, terms in stacked.tables.items()},
                       stacked.meta, stacked.states, stacked.state_grid)
    broken.tables["pull_down"]["istate"] = np.abs(broken.tables["pull_down"]["istate"]) + 1e-9
    with pytest.raises(csm.CsmError, match="keeps its sign"):
        csm.state_root(broken, "pull_down", 0.9, 0.9)


# SECOND SIMULATION OF THE WRITER
# The same tables integrated in Python against the written subcircuit in ngspice.

ALONE = """* subcircuit alone
{subcircuit}
vdrive drive 0 pwl({source})
vvpwr vpwr 0 1.8
xcsm drive out vpwr 0 {name}
cload out 0 {load}
.ic v(xcsm.state_pull_down)={state}
.control
tran {step} {stop} 0 {step}
write result.raw v(drive) v(out)
.endc
.end
"""


def test_python_integration_of_the_tables_against_the_subcircuit(stacked, build, tmp_path):
    from eccap.cells import behavioural, edges, integrate, playback, waveforms
    case = [case for case in waveforms.read(playback.cases_path("nand2_1"), cell="nand2_1", corner="tt")
            if case.name == "ramp_s3_l3_rise"][0]
    points = playback.source_points(case, 1.8)
    stop = case.input_end + 0.5e-9
    python = integrate.integrate(stacked, points, case.load, stop, 1.8)
    path = behavioural.write(stacked, tmp_path)
    _, levels = csm.initial_levels(stacked, 0.0, 1.8)
    deck = ALONE.format(subcircuit=behavioural.load(path), source=playback.pwl(points),
                        name=behavioural.subckt_name(stacked), load=f"{case.load:.6g}",
                        state=f"{levels['pull_down']:.6g}", step=f"{case.ramp_time / 100:.4g}", stop=f"{stop:.6g}")
    spice = ngspice.run(deck, ["0/time", "0/drive", "0/out"], use_cache=False)
    first = edges.measure(python.time, python.vin, python.vout, 1.8, 0.2, 0.8, "fall")
    second = edges.measure(spice["0/time"], spice["0/drive"], spice["0/out"], 1.8, 0.2, 0.8, "fall")
    assert first.delay > 20e-12
    assert first.delay == pytest.approx(second.delay, rel=0, abs=0.1e-12)
    assert first.slew == pytest.approx(second.slew, rel=0, abs=0.1e-12)


@pytest.mark.parametrize("network, vdd, low, high", [
    ("pull_down", 1.8, -0.05, 0.25), ("pull_up", 1.8, 1.55, 1.85), ("pull_up", 1.6, 1.35, 1.65)])
def test_state_levels_are_fine_near_the_conducting_rail(network, vdd, low, high):
    levels = csm.state_axis(vdd, network)
    fine = levels[(levels >= low - 1e-9) & (levels <= high + 1e-9)]
    assert np.allclose(np.diff(fine), 0.01, rtol=0, atol=1e-9) and len(fine) == 31
    outside = levels[(levels < low - 1e-9) | (levels > high + 1e-9)]
    assert np.all(csm.on_lattice(outside))
    assert np.count_nonzero(csm.on_lattice(levels)) == int(round((vdd + 1.5) / 0.1)) + 1
    assert levels[0] == pytest.approx(-0.6, abs=1e-9) and levels[-1] == pytest.approx(vdd + 0.9, abs=1e-9)


# FAILURE PATHS

def inverter_bench():
    from eccap.cells.bench import flatten
    from eccap.kit import Kit
    return flatten("clkinv_4", "A", (), Kit())


def test_sheet_resistance_count_unlike_the_device_count_fails(monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, names, with_log: ({}, "  rsh 125\n"))
    with pytest.raises(csm.CsmError, match="clkinv_4: found 1 sheet resistances for 10 devices"):
        csm.series_resistances(inverter_bench(), TT, "")


def test_sweep_plot_with_a_wrong_point_count_fails_naming_the_vector(monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, names, **keywords: {name: np.zeros(5) for name in names})
    with pytest.raises(csm.CsmError, match="clkinv_4 A->Y: i_pull_down has 5 points, not 14641"):
        csm.run_sweep(inverter_bench(), TT, "", csm.NETWORKS, None, csm.STEP, "clkinv_4 A->Y")


def test_network_currents_of_one_sign_across_the_rails_fail():
    with pytest.raises(csm.CsmError, match=r"clkinv_4 A->Y \[none\] tt: no DC output between the rails at Vin 0.9 V"):
        csm.initial_levels(small_model(), 0.9, 1.8)


def test_output_and_state_that_keep_moving_do_not_settle():
    # the state's root moves Vout by as much as Vout moves it: 1.6, 0.9, 1.6, ... V
    grid = np.array([-0.6, 0.0, 0.6, 1.2, 1.8, 2.4])
    levels = np.array([-0.6, 0.0, 0.6, 1.2, 1.8, 2.4, 2.7])
    vout = grid.reshape(1, -1, 1)
    level = levels.reshape(1, 1, -1)
    shape = (len(grid), len(grid), len(levels))
    tables = {"pull_down": {"iout": np.broadcast_to(1e-4 * (level - vout - 0.1), shape),
                            "istate": np.broadcast_to(1e-6 * (level - 3.3 + 2 * vout), shape)},
              "pull_up": {"iout": np.broadcast_to(1e-4 * (1.8 - grid.reshape(1, -1)), (len(grid), len(grid)))}}
    model = csm.Model("nand2_1", "B", "Y", (("A", 1),), "negative_unate", "tt", 1.8, grid, tables,
                      states={"pull_down": "state_pull_down"}, state_grid={"pull_down": levels})
    with pytest.raises(csm.CsmError, match="did not settle at Vin 0.9 V"):
        csm.initial_levels(model, 0.9, 1.6)


def test_free_node_share_of_each_port_against_a_hand_calculation():
    # out_pd, X1, n1, X2, the state: X1 forward, X2 forward at the first point and reversed at the second
    top = SimpleNamespace(name="X1", drain="Y", source="N1")
    bottom = SimpleNamespace(name="X2", drain="N1", source="N2")
    network = SimpleNamespace(free=("N1",), transistors=(top, bottom), terminal="out_pd")
    nodes = {"Y": "out", "N1": "n_n1", "N2": "state_pull_down"}
    bench = SimpleNamespace(output="Y", networks={"pull_down": network}, node=nodes.get)
    values = {"x1": dict(gm=3e-6, gds=1e-6, gmbs=0.5e-6, vds=0.4, cdd=0.3e-15, css=0.9e-15, cgdo=0.1e-15,
                         cgso=0.2e-15, capbd=0.4e-15, capbs=0.5e-15),
              "x2": dict(gm=2e-6, gds=0.7e-6, gmbs=0.3e-6, vds=np.array([0.2, -0.2]), cdd=0.6e-15, css=0.8e-15,
                         cgdo=0.15e-15, cgso=0.25e-15, capbd=0.35e-15, capbs=0.45e-15)}
    result = {f"{name}_{quantity}": np.broadcast_to(value, (2,)).astype(float)
              for name, quantities in values.items() for quantity, value in quantities.items()}
    result["v_n_n1"] = np.zeros(2)
    shares = csm.free_shares(bench, "pull_down", result, ("out_pd", "state_pull_down"))["n_n1"]
    # n1 is X1's inner source, and X2's inner drain forward and inner source reversed
    top_conductance = 3e-6 + 1e-6 + 0.5e-6
    bottom_conductance = np.array([0.7e-6, 2e-6 + 0.7e-6 + 0.3e-6])
    capacitance = (0.9e-15 + 0.2e-15 + 0.5e-15) + (np.array([0.6e-15, 0.8e-15]) + 0.15e-15 + 0.35e-15)
    total = top_conductance + bottom_conductance + 2j * np.pi * csm.SHARE_FREQUENCY * capacitance
    assert shares["out_pd"] == pytest.approx((top_conductance / total).real, rel=1e-6, abs=0)
    assert shares["state_pull_down"] == pytest.approx((bottom_conductance / total).real, rel=1e-6, abs=0)
