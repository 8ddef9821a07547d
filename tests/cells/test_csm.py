from types import SimpleNamespace

import numpy as np
import pytest

from eccap import ngspice
from eccap.cells import csm
from eccap.kit import CORNERS

TT, SS = CORNERS["tt"], CORNERS["ss"]
INVERTER = SimpleNamespace(pin="A", output="Y", state=(), sense="negative_unate", state_text="none")


@pytest.mark.parametrize("node, network, vdd, low, high", [
    ("in", None, 1.8, -0.6, 2.4), ("out", "pull_down", 1.6, -0.6, 2.2),
    ("n_a", "pull_down", 1.8, -0.6, 2.7), ("n_a", "pull_up", 1.8, -0.9, 2.4)])
def test_axes_reach_past_the_rails(node, network, vdd, low, high):
    assert csm.reach(node, network, vdd) == pytest.approx((low, high), abs=1e-9)
    points = csm.lattice(low, high, csm.LATTICE)
    assert points[0] == pytest.approx(low, abs=1e-9) and points[-1] == pytest.approx(high, abs=1e-9)
    assert np.allclose(np.diff(points), 0.1, rtol=0, atol=1e-9)


# CAPACITANCES

def carrier(values, mode, destinations):
    return ("charge", np.asarray(values, float), destinations, np.asarray(mode))


def test_port_matrix_of_known_linear_charges_against_a_hand_calculation():
    # Q(a) = 7 Va - 2 Vb and Q(b) = -3 Va + 5 Vb (fF per V) on a 2 by 2 lattice
    va, vb = np.meshgrid([0.0, 0.1], [0.3, 0.4], indexing="ij")
    delta = 0.001

    def charges(da, db):
        forward = np.ones_like(va, bool)
        return [carrier((7 * (va + da) - 2 * (vb + db)) * 1e-15, forward, {"a": 1.0}),
                carrier((-3 * (va + da) + 5 * (vb + db)) * 1e-15, forward, {"b": 0.5, "vgnd": 0.5})]

    shifted = [(charges(delta, 0), charges(-delta, 0)), (charges(0, delta), charges(0, -delta))]
    matrix = csm.port_matrix(("a", "b"), charges(0, 0), shifted, delta)
    for row, column, expected in (("a", 0, 7e-15), ("a", 1, -2e-15), ("b", 0, -1.5e-15), ("b", 1, 2.5e-15)):
        assert matrix[row][column] == pytest.approx(np.full(va.shape, expected), rel=1e-9, abs=0)


@pytest.mark.parametrize("flip_above", [True, False])
def test_slope_is_taken_on_the_side_that_keeps_the_mode_of_the_point(flip_above):
    # slope 1 fF/V on the point's own side and 9 fF/V past the mode change
    delta = 0.001
    here = np.array([0.0])
    above = here + delta * (9e-15 if flip_above else 1e-15)
    below = here - delta * (1e-15 if flip_above else 9e-15)
    mode = np.array([True])
    center = [("charge", here, {"a": 1.0}, mode)]
    shifted = [(("charge", above, {"a": 1.0}, np.array([not flip_above])),
                ("charge", below, {"a": 1.0}, np.array([flip_above])))]
    shifted = [([shifted[0][0]], [shifted[0][1]])]
    matrix = csm.port_matrix(("a",), center, shifted, delta)
    assert matrix["a"][0] == pytest.approx([1e-15], rel=1e-9, abs=0)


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


# MODEL FILES

def small_model(vdd=1.8):
    low, high = csm.reach("in", None, vdd)
    axis = csm.lattice(low, high, 0.1)
    block = csm.Block("pull_down", "pull_down", ("X1",), ("in", "out"), ("out",))
    tables = {"pull_down": {csm.current_term("out"): np.full((len(axis), len(axis)), 1e-6, np.float32)}}
    for row in ("in", "out"):
        for column in ("in", "out"):
            tables["pull_down"][csm.capacitance_term(row, column)] = np.full((len(axis), len(axis)), 1e-15,
                                                                             np.float32)
    axes = {"pull_down": {term: (axis, axis) for term in tables["pull_down"]}}
    return csm.Model("clkinv_4", "A", "Y", (), "negative_unate", "tt", 1.8, [block], axes, tables)


def test_model_round_trip(tmp_path):
    model = small_model()
    path = model.save(tmp_path / "A_Y.npz")
    loaded = csm.Model.load(path)
    assert loaded.text == model.text and loaded.blocks == model.blocks
    term = csm.capacitance_term("in", "out")
    assert np.array_equal(loaded.tables["pull_down"][term], model.tables["pull_down"][term])
    assert np.array_equal(loaded.axes["pull_down"][term][1], model.axes["pull_down"][term][1])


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


def test_table_with_a_nan_another_reach_or_a_missing_term_fails(tmp_path):
    model = small_model()
    model.tables["pull_down"]["i:out"][3, 4] = np.nan
    with pytest.raises(csm.CsmError, match="pull_down i:out"):
        csm.Model.load(model.save(tmp_path / "A_Y.npz"))
    model = small_model()
    model.vdd = 1.6
    with pytest.raises(csm.CsmError, match="not the corner's"):
        csm.Model.load(model.save(tmp_path / "A_Y.npz"))
    model = small_model()
    del model.tables["pull_down"]["c:in:out"]
    with pytest.raises(csm.CsmError, match="lacks c:in:out"):
        csm.Model.load(model.save(tmp_path / "A_Y.npz"))


def test_run_that_fails_names_the_cell_and_arc(monkeypatch):
    def fails(*arguments, **keywords):
        raise ngspice.SimulationError("ngspice reported: timestep too small")
    monkeypatch.setattr(ngspice, "run", fails)
    with pytest.raises(csm.CsmError, match=r"clkinv_4 A->Y \[none\] tt: .*failed: .*timestep"):
        csm.extract("clkinv_4", INVERTER, TT)


# FORCING SOURCES

def test_forcing_source_reads_an_uneven_axis_at_its_points(build):
    values = [-0.6, -0.55, -0.5375, 0.3125, 2.4]
    deck = "\n".join(["* forcing source on an uneven axis", "vindex1 index1 0 0", csm.forcing("node", 1, values),
                      "rload node 0 1k", ".control", "set filetype=binary", "dc vindex1 0 4 1",
                      "write result.raw v(node)", ".endc", ".end"])
    found = ngspice.run(deck, ["0/v(node)"], use_cache=False)
    assert found["0/v(node)"] == pytest.approx(values, rel=0, abs=1e-7)


# DC PATH

def test_marks_fall_on_the_intervals_that_the_switching_path_crosses():
    block = csm.Block("pull_down_x3", "pull_down", ("X3",), ("in", "out", "n_a"), ("out", "n_a"))
    path = {"in": np.array([0.0, 0.74, 0.76, 1.8]), "out": np.array([1.8, 1.2, 0.6, 0.0]),
            "n_a": np.array([0.0, 0.02, 0.04, 0.0])}
    axes = [np.array([0.0, 0.7, 0.75, 0.8, 1.8])] * 3
    marks = csm.crossed([path], block, 1.8)(axes)
    # the rail points lie outside 5 % to 95 % of the supply and mark nothing
    assert marks[0].tolist() == [False, True, True, False]
    assert marks[1].tolist() == [True, False, False, True]
    assert marks[2].tolist() == [True, False, False, False]


@pytest.mark.parametrize("cell, pin, state, count", [
    ("nand2_1", "A", (("B", 1),), 1), ("nand2_1", "B", (("A", 1),), 0), ("nand3_1", "B", (("A", 1), ("C", 1)), 1)])
def test_table3d_currents_of_an_arc_share_the_limit(cell, pin, state, count):
    from eccap.cells.bench import flatten
    blocks = csm.blocks_of(flatten(cell, pin, state))
    assert sum(1 for block in blocks if len(block.coordinates) == 3) == count
    assert csm.current_limit(blocks) == csm.CURRENT_LIMIT // max(1, count)
    # mux2i_1's data arcs switch a device between Y and a series node in each network
    both = [csm.Block("pull_down_x9", "pull_down", ("X9",), ("in", "out", "n_a"), ("out", "n_a")),
            csm.Block("pull_up_x2", "pull_up", ("X2",), ("in", "out", "n_b"), ("out", "n_b"))]
    assert csm.current_limit(both) == csm.CURRENT_LIMIT // 2


def test_slowest_edges_leave_the_dc_path_where_the_output_lags(build):
    from eccap.cells.bench import flatten
    from eccap.kit import Kit
    kit = Kit()
    bench = flatten("nand2_1", "A", (("B", 1),), kit)
    header = ngspice.header(TT, kit)
    rising, falling = csm.edge_paths(bench, TT, header, kit, "nand2_1 A->Y")
    path = csm.dc_path(bench, TT, header, "nand2_1 A->Y")

    def switching(found):
        chosen = (found["out"] > 0.09) & (found["out"] < 1.71)
        return found["in"][chosen].min(), found["in"][chosen].max()

    assert rising["in"][0] == pytest.approx(0.0, abs=1e-6) and falling["in"][0] == pytest.approx(1.8, abs=1e-6)
    # a rising input has gone past the DC path's band before the output falls, a falling one
    # has come below it before the output rises
    assert switching(rising)[1] > switching(path)[1] + 0.02
    assert switching(falling)[0] < switching(path)[0] - 0.02


def test_dc_path_of_nand2_1_runs_through_its_switching_point(build):
    from eccap.cells.bench import flatten
    from eccap.kit import Kit
    bench = flatten("nand2_1", "A", (("B", 1),), Kit())
    path = csm.dc_path(bench, TT, ngspice.header(TT), "nand2_1 A->Y")
    assert len(path["in"]) == 1801 and set(path) == {"in", "out", "n_a_113_47"}
    half = int(np.argmin(np.abs(path["out"] - 0.9)))
    assert 0.6 < path["in"][half] < 1.0 and abs(path["n_a_113_47"][half]) < 0.2


# SECOND SIMULATION
# The capacitances from the device charges of the dc sweep against AC at one bias, and
# the currents at the table's edges, where one network alone conducts.

def test_clkinv_4_extraction_against_ac_at_one_bias(inverter_model, build):
    model = inverter_model
    assert model.form == "two-port" and [block.name for block in model.blocks] == ["pull_down", "pull_up"]
    assert model.tables["pull_down"]["i:out"].dtype == np.float32
    point = csm.ac_point(model)
    assert point["vin"] == pytest.approx(0.9, abs=1e-9)
    assert not csm.ac_misses(point), point["errors"]
    # the input's row is not the output's: the term that the Miller part alone would miss
    assert point["ac"]["in_from_out"] == pytest.approx(point["table"]["in_from_out"], rel=0.05, abs=0)
    assert abs(point["ac"]["in_from_out"]) < 0.5 * abs(point["ac"]["out_from_in"])

    def drawn(block, vin, vout):
        axes = model.axes[block]["i:out"]
        at = tuple(int(np.argmin(np.abs(axis - value))) for axis, value in zip(axes, (vin, vout)))
        return model.tables[block]["i:out"][at]

    # the current drawn from the output: the pull-up feeds it, the pull-down takes it
    assert drawn("pull_up", 0.0, 0.9) < -1e-4 and abs(drawn("pull_down", 0.0, 0.9)) < 1e-9
    assert drawn("pull_down", 1.8, 0.9) > 1e-4 and abs(drawn("pull_up", 1.8, 0.9)) < 1e-9
    path = model.save(csm.model_path("clkinv_4", "tt", model.name))
    assert path.stat().st_size < csm.SIZE_BUDGET


# SEGMENT FORM

def test_stacked_arc_is_cut_at_its_series_node(stacked):
    assert stacked.form == "segments" and stacked.nodes == ["n_a_113_47"]
    blocks = {block.name: block for block in stacked.blocks}
    assert blocks["pull_down_x3"].coordinates == ("out", "n_a_113_47")
    assert blocks["pull_down_x2"].coordinates == ("in", "n_a_113_47")
    assert blocks["pull_up"].coordinates == ("in", "out")
    # currents on refined axes within 12.5 mV, capacitances on the lattice
    for axis in stacked.axes["pull_down_x2"]["i:n_a_113_47"]:
        steps = np.diff(axis)
        assert steps.min() == pytest.approx(0.0125, abs=1e-9) and steps.max() <= 0.05 + 1e-9
    assert stacked.tables["pull_down_x3"]["c:out:n_a_113_47"].shape == (31, 34)
    assert stacked.size() < csm.SIZE_BUDGET


def test_ac_points_lie_on_the_lattice_and_off_the_diagonal(stacked):
    biases = csm.ac_biases(stacked)
    assert biases["middle"] == (0.9, 0.9)
    assert biases["off"] == (1.3, -0.3)
    assert not csm.ac_misses(stacked.meta["ac_off"]), stacked.meta["ac_off"]["errors"]


def test_stacked_arc_against_ac_at_one_bias(stacked):
    point = stacked.meta["ac"]
    assert set(point["table"]) >= {"n_a_113_47_from_in", "out_from_n_a_113_47", "n_a_113_47_from_n_a_113_47"}
    assert not csm.ac_misses(point), point["errors"]
    # the input couples into the node, and the output's coupling to it is smaller than its own
    assert point["ac"]["n_a_113_47_from_in"] < 0
    assert abs(point["ac"]["out_from_n_a_113_47"]) < point["ac"]["out_from_out"]


@pytest.mark.parametrize("where", ["ac", "ac_off"])
@pytest.mark.parametrize("name", ["in_from_out", "n_a_113_47_from_out"])
def test_doubled_coupling_of_nand2_1_fails_the_ac_point(stacked, where, name):
    point = stacked.meta[where]
    assert name not in csm.ac_misses(point)
    doubled = dict(point, table=dict(point["table"], **{name: 2 * point["table"][name]}))
    assert list(csm.ac_misses(doubled)) == [name]


def test_fingers_of_opposite_order_each_take_their_own_side():
    # two fingers across the same nodes, one forward and one reversed at the point, with
    # slopes 1 and 2 fF/V on their own sides and 9 fF/V past them
    delta = 0.001
    here = np.array([0.0])

    def finger(own, other, forward):
        above, below = (own, other) if forward else (other, own)
        return [("charge", here, {"a": 1.0}, np.array([True])),
                ("charge", here + delta * above, {"a": 1.0}, np.array([forward])),
                ("charge", here - delta * below, {"a": 1.0}, np.array([not forward]))]

    first, second = finger(1e-15, 9e-15, True), finger(2e-15, 9e-15, False)
    center = [first[0], second[0]]
    shifted = [([first[1], second[1]], [first[2], second[2]])]
    assert csm.port_matrix(("a",), center, shifted, delta)["a"][0] == pytest.approx([3e-15], rel=1e-9, abs=0)


def test_pfet_fingers_of_opposite_order_against_ac_where_their_vds_is_zero(build):
    # a21oi_2's B1 pull-up fingers X4 (drain Y) and X7 (drain a_27_297#), both ends at 1.0 V
    from eccap.cells.bench import flatten
    from eccap.kit import Kit
    kit = Kit()
    bench = flatten("a21oi_2", "A2", (("A1", 1), ("B1", 0)), kit)
    block = [block for block in csm.blocks_of(bench) if block.coordinates == ("out", "n_a_27_297")][0]
    assert len(block.devices) == 2
    header = ngspice.header(TT, kit)
    axes = (np.array([0.9, 1.0, 1.1]), np.array([0.9, 1.0, 1.1]))
    found = csm.capacitances(bench, TT, header, block, axes, csm.series_resistances(bench, TT, header), "a21oi_2")
    ac = csm.ac_matrix(bench, TT, 0.9, 1.0, {"n_a_27_297": 1.0}, kit)
    for row, column in (("out", "n_a_27_297"), ("n_a_27_297", "out")):
        table = found[csm.capacitance_term(row, column)][1, 1]
        expected = ac[f"{row}_from_{column}"]
        assert abs(table - expected) <= csm.ac_allowance(expected), (row, column, table, expected)


DIAGONAL_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss, signoff/pending row review:H2: between the lattice points next to the diagonal where the "
    "middle device's Vds is zero, the interpolated coupling is off AC by about a factor of 2"))


@DIAGONAL_MISS
def test_coupling_between_lattice_points_next_to_the_diagonal_against_ac(build):
    # nand3_1 A->Y at tt, the series nodes at 0.02 and 0.04 V, as on its slow edge
    from scipy.interpolate import RegularGridInterpolator
    from eccap.cells.bench import flatten
    from eccap.kit import Kit
    kit = Kit()
    bench = flatten("nand3_1", "A", (("B", 1), ("C", 1)), kit)
    block = [block for block in csm.blocks_of(bench) if block.coordinates == ("n_a_109_47", "n_a_193_47")][0]
    header = ngspice.header(TT, kit)
    axes = (np.array([-0.1, 0.0, 0.1]), np.array([-0.1, 0.0, 0.1]))
    found = csm.capacitances(bench, TT, header, block, axes, csm.series_resistances(bench, TT, header), "nand3_1")
    table = RegularGridInterpolator(axes, found["c:n_a_109_47:n_a_193_47"])([[0.02, 0.04]])[0]
    ac = csm.ac_matrix(bench, TT, 0.9, 0.9, {"n_a_109_47": 0.02, "n_a_193_47": 0.04}, kit)
    expected = ac["n_a_109_47_from_n_a_193_47"]
    assert abs(table - expected) <= csm.ac_allowance(expected), (table, expected)


def test_capacitances_jump_where_a_device_between_two_nodes_changes_mode(build):
    # nand3_1 C->Y at tt, both ports at 0.9 V: the middle device's Vds is the gap of its nodes
    from eccap.cells.bench import flatten
    from eccap.kit import Kit
    bench = flatten("nand3_1", "C", (("A", 1), ("B", 1)), Kit())
    found = {level: csm.ac_matrix(bench, TT, 0.9, 0.9, {"n_a_193_47": 0.7, "n_a_109_47": level})
             for level in (0.699, 0.7, 0.701)}
    name = "n_a_109_47_from_n_a_193_47"
    assert found[0.699][name] > 1e-16 and found[0.701][name] < 0
    assert found[0.7][name] == pytest.approx(found[0.701][name], rel=0.1, abs=0)


KIT_TRANSFER = """* nand2_1 DC transfer, B swept with A high, on the kit's own subcircuit
{header}
{subckt}
xdut a b 0 0 vpwr vpwr y sky130_fd_sc_hd__nand2_1
va a 0 1.8
vb b 0 0
vvpwr vpwr 0 1.8
.control
set filetype=binary
dc vb {low} {high} 0.0001
write result.raw v(y) v(b)
.endc
.end
"""


def test_dc_switching_point_of_the_tables_against_the_cell(stacked, build):
    # the flattened bench's DC path against the kit's own subcircuit, and the tables against both
    from eccap.kit import Kit
    point = stacked.meta["switching"]
    assert 0.6 < point["cell"] < 1.0
    assert point["tables"] == pytest.approx(point["cell"], rel=0, abs=0.3e-3)
    kit = Kit()
    deck = KIT_TRANSFER.format(header=ngspice.header(TT, kit), subckt=kit.subckt("nand2_1"),
                               low=f"{point['cell'] - 0.02:.4f}", high=f"{point['cell'] + 0.02:.4f}")
    found = ngspice.run(deck, ["0/v(y)", "0/v(b)"], use_cache=False)
    output, swept = found["0/v(y)"], found["0/v(b)"]
    at = int(np.nonzero(np.diff(np.sign(output - 0.9)))[0][0])
    crossing = swept[at] + (0.9 - output[at]) * (swept[at + 1] - swept[at]) / (output[at + 1] - output[at])
    assert point["cell"] == pytest.approx(crossing, rel=0, abs=0.1e-3)


def test_switching_point_without_a_crossing_or_a_bracket_fails(stacked):
    flat = {"in": np.linspace(0, 1.8, 5), "out": np.full(5, 1.8)}
    with pytest.raises(csm.CsmError, match="never crosses half the supply"):
        csm.switching(stacked, flat)
    far = {"in": np.array([1.5, 1.6]), "out": np.array([1.0, 0.8])}   # 1.55 V, past the tables' own
    with pytest.raises(csm.CsmError, match="keeps to one side of half the supply"):
        csm.switching(stacked, far)


def test_node_levels_at_dc(stacked):
    vout, levels = csm.initial_levels(stacked, 0.0, 1.8)
    assert vout == pytest.approx(1.8, abs=1e-3)
    assert 0.5 < levels["n_a_113_47"] < 1.8   # above the off device, held by leakage
    vout, levels = csm.initial_levels(stacked, 1.8, 0.0)
    assert vout == pytest.approx(0.0, abs=1e-3) and abs(levels["n_a_113_47"]) < 0.01


def test_node_current_that_keeps_its_sign_fails(stacked):
    broken = csm.Model(stacked.cell, stacked.pin, stacked.output, stacked.state, stacked.sense, stacked.corner,
                       stacked.vdd, stacked.blocks, stacked.axes,
                       {name: dict(terms) for name, terms in stacked.tables.items()}, stacked.meta)
    term = "i:n_a_113_47"
    broken.tables["pull_down_x2"][term] = np.abs(broken.tables["pull_down_x2"][term]) + 1e-2
    with pytest.raises(csm.CsmError, match="drawn from n_a_113_47 keeps its sign"):
        csm.node_levels(broken, 0.9, 0.9)


# SECOND SIMULATION OF THE WRITER
# The same tables integrated in Python against the written subcircuit in ngspice.

ALONE = """* subcircuit alone
{subcircuit}
vdrive drive 0 pwl({source})
vvpwr vpwr 0 1.8
xcsm drive out vpwr 0 {name}
cload out 0 {load}
.ic v(xcsm.n_a_113_47)={level}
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
                        level=f"{levels['n_a_113_47']:.6g}", step=f"{case.ramp_time / 100:.4g}", stop=f"{stop:.6g}")
    spice = ngspice.run(deck, ["0/time", "0/drive", "0/out"], use_cache=False)
    first = edges.measure(python.time, python.vin, python.vout, 1.8, 0.2, 0.8, "fall")
    second = edges.measure(spice["0/time"], spice["0/drive"], spice["0/out"], 1.8, 0.2, 0.8, "fall")
    assert first.delay > 20e-12
    assert first.delay == pytest.approx(second.delay, rel=0, abs=0.1e-12)
    assert first.slew == pytest.approx(second.slew, rel=0, abs=0.1e-12)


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
    block = csm.blocks_of(inverter_bench())[0]
    axes = [np.linspace(0, 1, 11), np.linspace(0, 1, 11)]
    with pytest.raises(csm.CsmError, match="clkinv_4 A->Y: i_0 of block pull_down has 5 points, not 121"):
        csm.run_block(inverter_bench(), TT, "", block, axes, [("i_0", "-i(bout)")], "clkinv_4 A->Y")


def test_network_currents_of_one_sign_across_the_rails_fail():
    with pytest.raises(csm.CsmError, match=r"clkinv_4 A->Y \[none\] tt: the current drawn from out keeps its sign"):
        csm.initial_levels(small_model(), 0.9, 1.8)
