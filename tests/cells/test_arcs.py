import dataclasses

import pytest
from liberty.parser import parse_liberty

from eccap.cells import arcs
from eccap.cells.arcs import Arc, ArcError
from eccap.cells.cell import Cell
from eccap.devices.table import DeviceTable
from eccap.kit import CORNERS, Kit, KitError

TT = CORNERS["tt"]
CELLS = ("clkinv_4", "nand2_1", "nand3_1", "a21oi_2", "nor4_1", "mux2i_1")
NEGATIVE, POSITIVE = "negative_unate", "positive_unate"


@pytest.fixture(scope="module")
def tables(small_tables):
    return {name: DeviceTable.find(name, TT, small_tables) for name in ("nfet_01v8", "pfet_01v8_hvt")}


@pytest.fixture(scope="module")
def solved(tables):
    """One Cell of each name for the module, so that its DC states are solved once."""
    cells = {}

    def cell(name):
        if name not in cells:
            cells[name] = cell_of(name, tables)
        return cells[name]
    return cell


def cell_of(name, tables):
    return Cell(name, TT, tables=dict(tables))


def expected(cell, pin, output, sense, *states):
    return [Arc(cell, pin, output, tuple(sorted(state.items())), sense) for state in states]


class LibertyStub:
    """A kit whose Liberty holds one cell, written in the test."""

    def __init__(self, pins):
        body = "\n".join(
            f'pin ("{name}") {{ direction : "{direction}"; '
            + (f'function : "{function}"; ' if function is not None else "") + "}"
            for name, direction, function in pins)
        self.text = f'cell ("sky130_fd_sc_hd__stub") {{\n{body}\n}}'

    def cell_group(self, cell, corner):
        return parse_liberty(self.text), (1e-9, 1e-12)


def stub(*pins):
    return LibertyStub(pins)


# TABLE COVERAGE

def test_small_tables_cover_the_cells(tables):
    for name in CELLS:
        for transistor in Kit().transistors(name):
            table = tables[transistor.flavour]
            assert transistor.l in table.lengths, (name, transistor)
            assert table.wmin - 1e-9 <= transistor.w <= table.widths[-1], (name, transistor)
            assert table.holds(transistor.w, transistor.l), (name, transistor)


# DC SOLVE AGAINST THE KIT

@pytest.mark.parametrize("name", CELLS)
def test_solved_arcs_match_the_kit_function(name, solved):
    cell = solved(name)
    function = arcs.function_of(Kit(), name, TT)
    implied = arcs.arcs_of_function(function, cell.inputs, cell.output, name)
    assert arcs.find_arcs(cell) == implied
    assert implied
    assert arcs.check_against_kit(cell, Kit(), TT) is None


def test_nand3_1_arcs(solved):
    found = arcs.find_arcs(solved("nand3_1"))
    assert found == (expected("nand3_1", "A", "Y", NEGATIVE, {"B": 1, "C": 1})
                     + expected("nand3_1", "B", "Y", NEGATIVE, {"A": 1, "C": 1})
                     + expected("nand3_1", "C", "Y", NEGATIVE, {"A": 1, "B": 1}))
    assert [(arc.name, arc.state_text, arc.when) for arc in found] == [
        ("A->Y", "B=1 C=1", "B&C"), ("B->Y", "A=1 C=1", "A&C"), ("C->Y", "A=1 B=1", "A&B")]


def test_a21oi_2_arcs(solved):
    found = arcs.find_arcs(solved("a21oi_2"))
    assert found == (expected("a21oi_2", "A1", "Y", NEGATIVE, {"A2": 1, "B1": 0})
                     + expected("a21oi_2", "A2", "Y", NEGATIVE, {"A1": 1, "B1": 0})
                     + expected("a21oi_2", "B1", "Y", NEGATIVE,
                                {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}))
    assert [arc.when for arc in found] == ["A2&!B1", "A1&!B1", "!A1&!A2", "!A1&A2", "A1&!A2"]


def test_mux2i_1_arcs_leave_out_select(solved):
    found = arcs.find_arcs(solved("mux2i_1"))
    assert found == (expected("mux2i_1", "A0", "Y", NEGATIVE, {"A1": 0, "S": 0}, {"A1": 1, "S": 0})
                     + expected("mux2i_1", "A1", "Y", NEGATIVE, {"A0": 0, "S": 1}, {"A0": 1, "S": 1}))
    assert [pin for pin, _ in arcs.not_built("mux2i_1")] == ["S"]
    assert arcs.not_built("sky130_fd_sc_hd__mux2i_1") == arcs.not_built("mux2i_1")
    assert "release 2" in arcs.not_built("mux2i_1")[0][1]
    assert arcs.not_built("nand3_1") == []


def test_clkinv_4_arc_has_no_side_state(solved):
    (arc,) = arcs.find_arcs(solved("clkinv_4"))
    assert (arc.name, arc.state, arc.state_text, arc.when, arc.sense) == ("A->Y", (), "none", "", NEGATIVE)


def test_input_that_never_switches_fails(tables, monkeypatch):
    cell = cell_of("nand2_1", tables)
    monkeypatch.setattr(cell, "logic", lambda values: 1 - values["A"])
    with pytest.raises(ArcError, match="nand2_1: input B has no sensitising state"):
        arcs.find_arcs(cell)


def test_given_state_that_does_not_switch_fails(tables, monkeypatch):
    cell = cell_of("nand2_1", tables)
    monkeypatch.setattr(cell, "sensitising_states", lambda pin: [{"B" if pin == "A" else "A": 0}])
    with pytest.raises(ArcError, match="input A does not switch Y"):
        arcs.find_arcs(cell)


# DIFFERENCES

def test_sense_difference_names_pin_and_state(tables, monkeypatch):
    cell = cell_of("nand2_1", tables)
    monkeypatch.setattr(cell, "logic", lambda values: values["A"] & values["B"])
    with pytest.raises(ArcError) as error:
        arcs.check_against_kit(cell, Kit(), TT)
    message = str(error.value)
    assert "A->Y at B=1: positive_unate in the DC solve, negative_unate in the kit function" in message
    assert "B->Y at A=1: positive_unate in the DC solve, negative_unate in the kit function" in message


def test_wrong_function_reports_every_difference(solved):
    kit = stub(("A", "input", None), ("B", "input", None), ("Y", "output", "!(A ^ B)"))
    with pytest.raises(ArcError) as error:
        arcs.check_against_kit(solved("nand2_1"), kit, TT)
    lines = str(error.value).splitlines()[1:]
    assert [line.strip() for line in lines] == [
        "A->Y at B=0: negative_unate in the kit function, no arc in the DC solve",
        "A->Y at B=1: negative_unate in the DC solve, positive_unate in the kit function",
        "B->Y at A=0: negative_unate in the kit function, no arc in the DC solve",
        "B->Y at A=1: negative_unate in the DC solve, positive_unate in the kit function",
    ]


def test_arc_missing_from_the_function_is_reported(tables, monkeypatch):
    cell = cell_of("nand2_1", tables)
    monkeypatch.setattr(cell, "logic", lambda values: 1 - (values["A"] ^ values["B"]))
    with pytest.raises(ArcError, match="A->Y at B=0: negative_unate in the DC solve, no arc in the kit function"):
        arcs.check_against_kit(cell, Kit(), TT)


def test_output_name_difference_is_reported(solved):
    kit = stub(("A", "input", None), ("B", "input", None), ("Z", "output", "!(A & B)"))
    with pytest.raises(ArcError, match="output Y in the netlist, Z in the kit Liberty"):
        arcs.check_against_kit(solved("nand2_1"), kit, TT)


def test_function_without_an_input_fails(solved):
    kit = stub(("A", "input", None), ("B", "input", None), ("Y", "output", "!A"))
    with pytest.raises(ArcError, match="nand2_1: input B has no sensitising state"):
        arcs.check_against_kit(solved("nand2_1"), kit, TT)


def test_function_with_a_pin_the_cell_lacks_fails(solved):
    kit = stub(("A", "input", None), ("B", "input", None), ("Y", "output", "!(A & B & C)"))
    with pytest.raises(ArcError, match="unknown pin C"):
        arcs.check_against_kit(solved("nand2_1"), kit, TT)


# KIT LIBERTY

def test_function_of_reads_the_output_pin():
    assert arcs.function_of(Kit(), "a21oi_2", TT) == "(!A1&!B1) | (!A2&!B1)"
    assert arcs.function_of(Kit(), "sky130_fd_sc_hd__nand3_1", "tt") == "(!A) | (!B) | (!C)"


def test_missing_cell_fails():
    with pytest.raises(KitError, match="nocell_1"):
        arcs.function_of(Kit(), "nocell_1", TT)
    with pytest.raises(KitError, match="nocell_1"):
        Cell("nocell_1", TT, tables={})


def test_wrong_corner_fails():
    with pytest.raises(KitError, match="'ff'"):
        arcs.function_of(Kit(), "nand3_1", "ff")
    absent = dataclasses.replace(TT, name="ff", liberty="sky130_fd_sc_hd__ff_missing")
    with pytest.raises(KitError, match="sky130_fd_sc_hd__ff_missing"):
        arcs.function_of(Kit(), "nand3_1", absent)


@pytest.mark.parametrize("pins, problem", [
    ([("A", "input", None), ("Y", "output", None)], "output pin Y has no function"),
    ([("A", "input", None), ("Y", "output", " ")], "output pin Y has no function"),
    ([("A", "input", "!A")], "0 output pins"),
    ([("A", "input", None), ("Y", "output", "!A"), ("Z", "output", "A")], "2 output pins"),
])
def test_garbled_liberty_cell_fails(pins, problem):
    with pytest.raises(ArcError, match=problem):
        arcs.function_of(stub(*pins), "stub", TT)


# ARC RECORD

def test_arc_rejects_garbled_fields():
    assert Arc("nand2_1", "A", "Y", (("B", 1),), POSITIVE).when == "B"
    with pytest.raises(ArcError, match="sense"):
        Arc("nand2_1", "A", "Y", (("B", 1),), "non_unate")
    for state in ((("C", 1), ("B", 1)), (("B", 1), ("B", 0)), (("B", 2),), (("A", 1),), (("B",),), [("B", 1)]):
        with pytest.raises(ArcError, match="side state"):
            Arc("nand3_1", "A", "Y", state, NEGATIVE)


# FUNCTION ARCS

def test_function_arcs_of_both_senses():
    assert arcs.arcs_of_function("A ^ B", ["A", "B"], "Y", "stub") == (
        expected("stub", "A", "Y", POSITIVE, {"B": 0}) + expected("stub", "A", "Y", NEGATIVE, {"B": 1})
        + expected("stub", "B", "Y", POSITIVE, {"A": 0}) + expected("stub", "B", "Y", NEGATIVE, {"A": 1}))


def test_function_arcs_follow_the_input_order():
    first = arcs.arcs_of_function("A & !B", ["A", "B"], "Y", "stub")
    second = arcs.arcs_of_function("A & !B", ["B", "A"], "Y", "stub")
    assert [(arc.pin, arc.sense) for arc in first] == [("A", POSITIVE), ("B", NEGATIVE)]
    assert [(arc.pin, arc.sense) for arc in second] == [("B", NEGATIVE), ("A", POSITIVE)]


def test_function_arcs_leave_out_what_is_not_built():
    found = arcs.arcs_of_function("(!A0&!S) | (!A1&S)", ["A0", "A1", "S"], "Y", "mux2i_1")
    assert {arc.pin for arc in found} == {"A0", "A1"}


def test_not_built_pin_the_cell_lacks_fails(monkeypatch):
    monkeypatch.setitem(arcs.NOT_BUILT, ("stub", "Q"), "no such pin")
    with pytest.raises(ArcError, match="stub: NOT_BUILT names Q"):
        arcs.arcs_of_function("A & B", ["A", "B"], "Y", "stub")


def test_function_with_a_constant_input_fails():
    with pytest.raises(ArcError, match="stub: input B has no sensitising state"):
        arcs.arcs_of_function("A | B & 0", ["A", "B"], "Y", "stub")


# EVALUATOR

def truth(function, names):
    rows = []
    for index in range(2 ** len(names)):
        values = {name: (index >> (len(names) - 1 - bit)) & 1 for bit, name in enumerate(names)}
        rows.append(arcs.evaluate(function, values))
    return rows


@pytest.mark.parametrize("function, rows", [
    ("!A", [1, 0]),
    ("A'", [1, 0]),
    ("A''", [0, 1]),
    ("!!A", [0, 1]),
    ("(A)'", [1, 0]),
    ("0", [0, 0]),
    ("1", [1, 1]),
    ("A & 1", [0, 1]),
    ("A | 0", [0, 1]),
])
def test_one_input_operators(function, rows):
    assert truth(function, ["A"]) == rows


@pytest.mark.parametrize("function, rows", [  # rows for AB = 00, 01, 10, 11
    ("A & B", [0, 0, 0, 1]),
    ("A * B", [0, 0, 0, 1]),
    ("A B", [0, 0, 0, 1]),
    ("A|B", [0, 1, 1, 1]),
    ("A + B", [0, 1, 1, 1]),
    ("A ^ B", [0, 1, 1, 0]),
    ("A & !B", [0, 0, 1, 0]),
    ("!A & B", [0, 1, 0, 0]),
    ("A B'", [0, 0, 1, 0]),
    ("(A B)'", [1, 1, 1, 0]),
    ("!(A | B)", [1, 0, 0, 0]),
])
def test_two_input_operators(function, rows):
    assert truth(function, ["A", "B"]) == rows


@pytest.mark.parametrize("function, grouped", [
    ("!A & B", "(!A) & B"),
    ("A' B", "(!A) & B"),
    ("A & B ^ C", "A & (B ^ C)"),
    ("A ^ B & C", "(A ^ B) & C"),
    ("A B ^ C", "A & (B ^ C)"),
    ("A | B ^ C", "A | (B ^ C)"),
    ("A ^ B | C", "(A ^ B) | C"),
    ("A | B & C", "A | (B & C)"),
    ("A & B | C", "(A & B) | C"),
    ("A + B * C", "A | (B & C)"),
    ("!A | B & C'", "(!A) | (B & (!C))"),
])
def test_precedence(function, grouped):
    assert truth(function, ["A", "B", "C"]) == truth(grouped, ["A", "B", "C"])


def test_precedence_cases_tell_the_groupings_apart():
    assert truth("A & (B ^ C)", ["A", "B", "C"]) != truth("(A & B) ^ C", ["A", "B", "C"])
    assert truth("A | (B ^ C)", ["A", "B", "C"]) != truth("(A | B) ^ C", ["A", "B", "C"])
    assert truth("A | (B & C)", ["A", "B", "C"]) != truth("(A | B) & C", ["A", "B", "C"])


def test_kit_functions_evaluate():
    assert truth("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"]) == [1, 0, 1, 0, 1, 0, 0, 0]
    assert truth("(!A0&!S) | (!A1&S)", ["A0", "A1", "S"]) == [1, 1, 1, 0, 0, 1, 0, 0]


@pytest.mark.parametrize("function, problem", [
    ("", "empty"),
    ("   ", "empty"),
    (None, "empty"),
    ("(A & B", "unbalanced"),
    ("A & B)", "unbalanced"),
    ("((A)", "unbalanced"),
    ("()", "operand"),
    ("A &", "operand"),
    ("& A", "operand"),
    ("A | | B", "operand"),
    ("A ^", "operand"),
    ("A !", "operand"),
    ("'A", "operand"),
    ("A # B", "cannot read"),
    ("A - B", "cannot read"),
    ("2", "not 0 or 1"),
    ("10", "not 0 or 1"),
    ("A & C", "unknown pin C"),
    ("a", "unknown pin a"),
])
def test_garbled_function_fails(function, problem):
    with pytest.raises(ArcError, match=problem) as error:
        arcs.evaluate(function, {"A": 1, "B": 0})
    assert repr("" if function is None else function) in str(error.value)


@pytest.mark.parametrize("value", [2, -1, 0.5, None])
def test_value_other_than_zero_or_one_fails(value):
    with pytest.raises(ArcError, match="B"):
        arcs.evaluate("A & B", {"A": 1, "B": value})
