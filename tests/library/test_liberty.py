import dataclasses
import itertools
import json

import pytest

from eccap.cells import arcs
from eccap.kit import CORNERS, Kit
from eccap.library import liberty

PS = 1e-12
FF = 1e-15
CELLS = ("clkinv_4", "nand2_1", "nand3_1", "a21oi_2", "nor4_1", "mux2i_1")


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def header(kit):
    return liberty.read_header(kit, CORNERS["tt"])


# KIT HEADER

def test_header_of_the_kit_at_each_corner(kit):
    for corner in CORNERS.values():
        found = liberty.read_header(kit, corner)
        assert found.attributes["nom_voltage"] == corner.vdd
        assert (found.time_scale, found.load_scale) == (1e-9, 1e-12)
        assert (found.lower, found.upper, found.derate) == (0.2, 0.8, 1.0)
        assert ("VPWR", corner.vdd) in [(pin, float(level)) for pin, level in found.voltage_maps]


@pytest.mark.parametrize("change, message", [
    ({"input_threshold_pct_rise": 40.0}, "delays are measured at 50 %"),
    ({"slew_lower_threshold_pct_fall": 10.0}, "differ between rise and fall"),
    ({"nom_voltage": 1.6}, "is not corner tt"),
])
def test_a_header_that_the_measurement_does_not_follow_fails(header, change, message):
    changed = dataclasses.replace(header, attributes={**header.attributes, **change})
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.check_header(changed, CORNERS["tt"])


def test_a_slew_derate_fails(header):
    with pytest.raises(liberty.LibertyError, match="slew_derate_from_library is 0.5"):
        liberty.check_header(dataclasses.replace(header, derate=0.5), CORNERS["tt"])


def test_a_garbled_or_cut_header_fails(kit, tmp_path, monkeypatch):
    source = kit.liberty(CORNERS["tt"]).read_text()
    cut = source[:source.find("\n    cell (")]
    for name, text in (("garbled", cut.replace("time_unit : \"1ns\";", "time_unit : (\"1ns\";") + "\n    cell (x) {}"),
                       ("nounit", cut.replace("time_unit : \"1ns\";", "") + "\n    cell (x) {}"),
                       ("nocell", cut)):
        path = tmp_path / f"{name}.lib"
        path.write_text(text)
        monkeypatch.setattr(Kit, "liberty", lambda self, corner, path=path: path)
        with pytest.raises(liberty.LibertyError):
            liberty.read_header(kit, CORNERS["tt"])


# FUNCTION

@pytest.mark.parametrize("cell", CELLS)
def test_function_of_the_truth_table_matches_the_kit(kit, cell):
    function = arcs.function_of(kit, cell, CORNERS["tt"])
    group, _ = kit.cell_group(cell, CORNERS["tt"])
    inputs = [str(pin.args[0]).strip('"') for pin in group.get_groups("pin")
              if str(pin.get("direction")).strip('"') == "input"]
    written = liberty.function_text(inputs, lambda values: arcs.evaluate(function, values))
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        assert arcs.evaluate(written, state) == arcs.evaluate(function, state), (written, state)


def test_function_is_a_short_sum_of_products():
    assert liberty.function_text(["A", "B"], lambda v: 1 - v["A"] * v["B"]) == "!A | !B"
    assert liberty.function_text(["A"], lambda v: 1 - v["A"]) == "!A"
    assert liberty.function_text(["A", "B", "C"], lambda v: 1 - (v["A"] & v["B"] | v["C"])) in (
        "(!A&!C) | (!B&!C)", "(!B&!C) | (!A&!C)")
    assert liberty.function_text(["A"], lambda v: 0) == "0"


# PIN CAPACITANCE

def write_rows(path, rows):
    path.write_text("cell,corner,pin,edge,state,predicted_ff,direct_ff\n"
                    + "".join(f"nand2_1,tt,{pin},{edge},{state},1.0,{value}\n" for pin, edge, state, value in rows))


def test_pin_capacitance_is_the_largest_over_side_states_in_either_order(tmp_path):
    rows = [("A", "rise", "B=1", "2.0"), ("A", "rise", "B=0", "2.5"), ("A", "fall", "B=1", "1.5"),
            ("A", "fall", "B=0", "1.25")]
    for order in (rows, rows[::-1]):
        write_rows(tmp_path / "nand2_1.tt.csv", order)
        found = liberty.pin_capacitances("nand2_1", CORNERS["tt"], tmp_path)
        assert found["A"] == pytest.approx((2.5 * FF, 1.5 * FF))


@pytest.mark.parametrize("rows, message", [
    ([("A", "rise", "B=1", "2.0")], "lacks an edge"),
    ([("A", "rise", "B=1", "nan"), ("A", "fall", "B=1", "1.0")], "direct pin capacitance"),
    ([("A", "rise", "B=1", "two"), ("A", "fall", "B=1", "1.0")], "line 2"),
    ([], "holds no rows"),
])
def test_missing_or_garbled_pin_charge_fails(tmp_path, rows, message):
    write_rows(tmp_path / "nand2_1.tt.csv", rows)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.pin_capacitances("nand2_1", CORNERS["tt"], tmp_path)
    with pytest.raises(liberty.LibertyError, match="run 'eccap pincap'"):
        liberty.pin_capacitances("nand3_1", CORNERS["tt"], tmp_path)


# DONT_USE

def arcs_file(folder, cell, corner, states, not_built=()):
    place = folder / cell / corner
    place.mkdir(parents=True, exist_ok=True)
    (place / "arcs.json").write_text(json.dumps({
        "arcs": [{"pin": pin, "output": "Y", "state": state, "sense": "negative_unate"} for pin, state in states],
        "not_built": [{"pin": pin, "reason": reason} for pin, reason in not_built]}))


def record(pin, state, edge):
    return {"arc": f"{pin}->Y", "state": state, "output": edge, "sense": "negative_unate"}


def full_tables(states):
    return {(f"{pin}_Y_{state.replace(' ', '_')}", edge): record(pin, state, edge) for pin, state in states
            for edge in ("rise", "fall")}


def test_a_cell_with_every_arc_edge_and_state_is_used(tmp_path):
    states = [("A", "B=1"), ("B", "A=1")]
    for corner in CORNERS:
        arcs_file(tmp_path, "nand2_1", corner, states)
    tables = {corner: full_tables(states) for corner in CORNERS}
    assert liberty.dont_use_reasons("nand2_1", CORNERS.values(), tables, tmp_path) == []


def test_a_cell_missing_one_side_state_at_one_corner_is_dont_use(tmp_path):
    states = [("B1", "A1=0 A2=0"), ("B1", "A1=0 A2=1"), ("B1", "A1=1 A2=0")]
    for corner in CORNERS:
        arcs_file(tmp_path, "a21oi_2", corner, states)
    tables = {corner: full_tables(states) for corner in CORNERS}
    tables["ss"] = {key: value for key, value in tables["ss"].items() if value["state"] != "A1=1 A2=0"}
    reasons = liberty.dont_use_reasons("a21oi_2", CORNERS.values(), tables, tmp_path)
    assert reasons == ["B1 [A1=1 A2=0] output rise has no table at ss", "B1 [A1=1 A2=0] output fall has no table at ss"]


def test_a_pin_not_built_or_a_corner_not_extracted_is_dont_use(tmp_path):
    arcs_file(tmp_path, "mux2i_1", "tt", [], not_built=[("S", "S->Y arcs of mux2i_1 are outside release 2")])
    reasons = liberty.dont_use_reasons("mux2i_1", CORNERS.values(), {"tt": {}, "ss": {}}, tmp_path)
    assert reasons == ["pin S: S->Y arcs of mux2i_1 are outside release 2", "no CSM was extracted at ss"]


def test_a_garbled_arc_list_fails(tmp_path):
    (tmp_path / "nand2_1" / "tt").mkdir(parents=True)
    (tmp_path / "nand2_1" / "tt" / "arcs.json").write_text('{"arcs": [{"pin": "A"}]}')
    with pytest.raises(liberty.LibertyError, match="garbled"):
        liberty.dont_use_reasons("nand2_1", [CORNERS["tt"]], {}, tmp_path)


# WRITER
# One timing group written and read back, in the header's units, each against the conversion in its comment.

def table(delay_ps, transition_ps):
    slews, loads = [10 * PS, 100 * PS, 1000 * PS], [1 * FF, 10 * FF]
    return {"slews": slews, "loads": loads, "arc": "A->Y", "state": "B=1", "sense": "negative_unate",
            "delay": [[delay_ps * PS + 3 * i * PS + j * PS for j in range(2)] for i in range(3)],
            "transition": [[transition_ps * PS] * 2] * 3}


def test_written_library_reads_back_in_its_units(header, tmp_path):
    from liberty.parser import parse_liberty
    view = liberty.CellView("nand2_1", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], "Y", "!A | !B",
                            1.38 * 2.72, {"A": (2.4 * FF, 2.2 * FF), "B": (2.5 * FF, 2.3 * FF)})
    view.timings = [liberty.Timing("A", (("B", 1),), "negative_unate",
                                   {"rise": table(20, 30), "fall": table(15, 25)})]
    view.dont_use = ["B [A=1] output rise has no table at tt"]
    text = liberty.library_text([view], header, "eccap liberty --build sample")
    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    assert str(cell.args[0]).strip('"') == "sky130_fd_sc_hd__nand2_1"
    assert float(cell["area"]) == pytest.approx(3.7536)
    assert str(cell["dont_use"]) == "true"
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    # 2.4 fF is 0.0024 pF
    assert float(pins["A"]["rise_capacitance"]) == pytest.approx(0.0024)
    assert float(pins["A"]["capacitance"]) == pytest.approx(0.0023)
    timing = pins["Y"].get_groups("timing")[0]
    assert str(timing["when"]).strip('"') == "B" and str(timing["sdf_cond"]).strip('"') == "B == 1'b1"
    rise = timing.get_group("cell_rise")
    # 10 ps is 0.01 ns, 1 fF is 0.001 pF; the delay at the last slew and load is 20 + 6 + 1 ps
    assert list(rise.get_array("index_1")[0]) == pytest.approx([0.01, 0.1, 1.0])
    assert list(rise.get_array("index_2")[0]) == pytest.approx([0.001, 0.01])
    assert rise.get_array("values")[2][1] == pytest.approx(0.027)
    assert timing.get_group("fall_transition").get_array("values")[0][0] == pytest.approx(0.025)
    assert '"eccap_3x2"' in text and "leakage_power (" not in text and "internal_power" not in text


def test_function_from_the_netlist_needs_one_output(kit):
    with pytest.raises(liberty.LibertyError, match="not one"):
        liberty.cell_view(kit, "nand2_1", CORNERS["tt"], {("A_Y", "rise"): {"arc": "A->Y"},
                                                          ("B_X", "rise"): {"arc": "B->X"}}, "!A | !B")
