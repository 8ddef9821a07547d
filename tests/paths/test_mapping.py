from pathlib import Path

import pytest

from eccap.paths import mapping
from eccap.paths.mapping import MappingError, check_cells, check_library, evaluate, map_design, used_cells

ROOT = Path(__file__).parents[2]
DESIGN = ROOT / "designs" / "eccap_small.v"
CASES = ROOT / "tests" / "cases" / "liberty"
INVERTER, NAND2, NAND3, A21OI = (
    f"sky130_fd_sc_hd__{name}" for name in ("clkinv_4", "nand2_1", "nand3_1", "a21oi_2"))


# LIBERTY FUNCTIONS

@pytest.mark.parametrize("function, values, expected", [
    ("(!A) | (!B)", {"A": 1, "B": 1}, 0),
    ("(!A) | (!B)", {"A": 1, "B": 0}, 1),
    ("(!A1&!B1) | (!A2&!B1)", {"A1": 1, "A2": 0, "B1": 0}, 1),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0),
    ("!(A^B)", {"A": 1, "B": 1}, 1),
])
def test_function_is_evaluated(function, values, expected):
    assert evaluate(function, values) == expected


@pytest.mark.parametrize("function", ["(A & B", "A & C", "A $ B"])
def test_garbled_function_fails(function):
    with pytest.raises(MappingError, match="function"):
        evaluate(function, {"A": 0, "B": 0})


# LIBRARY CHECK

def test_three_cells_pass_the_check():
    cells = check_library(CASES / "three_cells.lib")
    assert set(cells) == {INVERTER, NAND2, NAND3}
    assert cells[INVERTER].inverter and cells[NAND2].two_input_gate and not cells[NAND3].two_input_gate


@pytest.mark.parametrize("case, missing", [
    ("nand2_dont_use", "no two-input AND, NAND, OR or NOR gate that is not dont_use "
                       r"\(dont_use: sky130_fd_sc_hd__nand2_1\)"),
    ("no_inverter", "no inverter that is not dont_use"),
])
def test_library_without_inverter_or_two_input_gate_fails(case, missing):
    with pytest.raises(MappingError, match=missing):
        check_library(CASES / f"{case}.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="not found"):
        map_design(tmp_path / "absent.lib", DESIGN, tmp_path / "out")


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "three_cells.lib").read_text()[:3000])
    with pytest.raises(MappingError, match="cannot be read"):
        map_design(garbled, DESIGN, tmp_path / "out")


def test_kit_liberty_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    liberty = tmp_path / "nokit" / "three_cells.lib"
    liberty.parent.mkdir()
    liberty.write_text((CASES / "three_cells.lib").read_text())
    with pytest.raises(MappingError, match="kit Liberty"):
        map_design(liberty, DESIGN, tmp_path / "out")


# MAPPING

def test_design_maps_onto_three_cells(tmp_path):
    used = map_design(CASES / "three_cells.lib", DESIGN, tmp_path)
    assert set(used) == {INVERTER, NAND2, NAND3}
    assert used == used_cells(tmp_path / mapping.NETLIST)
    assert "Chip area" in (tmp_path / mapping.REPORT).read_text()


def test_dont_use_cell_is_never_used(tmp_path):
    used = map_design(CASES / "a21oi_dont_use.lib", DESIGN, tmp_path / "dont_use")
    assert A21OI not in used

    # the same library without the attribute takes a21oi_2, so the case can tell
    free = tmp_path / "a21oi_free.lib"
    free.write_text((CASES / "a21oi_dont_use.lib").read_text().replace("dont_use : true;", ""))
    assert A21OI in map_design(free, DESIGN, tmp_path / "free")


def test_a_liberty_rewritten_in_place_is_mapped_with_its_new_cells(tmp_path):
    # Yosys keeps a converted copy of each Liberty keyed by its path unless the script turns it off
    liberty = tmp_path / "library.lib"
    liberty.write_text((CASES / "a21oi_dont_use.lib").read_text().replace("dont_use : true;", ""))
    assert A21OI in map_design(liberty, DESIGN, tmp_path / "first")
    liberty.write_text((CASES / "a21oi_dont_use.lib").read_text())
    assert A21OI not in map_design(liberty, DESIGN, tmp_path / "second")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(CASES / "three_cells.lib", DESIGN, tmp_path / "out")


def test_failing_yosys_run_fails(tmp_path):
    design = tmp_path / "broken.v"
    design.write_text("module broken(input a, output y);\n  assign y = ;\nendmodule\n")
    with pytest.raises(MappingError, match="ERROR"):
        map_design(CASES / "three_cells.lib", design, tmp_path / "out")


@pytest.mark.parametrize("cell, message", [(A21OI, "dont_use in"), ("sky130_fd_sc_hd__nor2_1", "not cells of")])
def test_netlist_with_dont_use_or_foreign_cell_fails(tmp_path, cell, message):
    netlist = tmp_path / "mapped.v"
    netlist.write_text(f"module top(a, y);\n  input a;\n  output y;\n  {cell} _1_ (.A1(a), .Y(y));\nendmodule\n")
    cells = check_library(CASES / "a21oi_dont_use.lib")
    with pytest.raises(MappingError, match=message):
        check_cells(used_cells(netlist), cells, CASES / "a21oi_dont_use.lib")


def test_run_without_netlist_fails(tmp_path, monkeypatch):
    script = tmp_path / "map.ys"
    script.write_text('read_liberty -lib "${liberty}"\n')
    monkeypatch.setattr(mapping, "SCRIPT", script)
    with pytest.raises(MappingError, match="no mapped netlist"):
        map_design(CASES / "three_cells.lib", DESIGN, tmp_path / "out")


# THE COMMITTED SAMPLE

SAMPLES = sorted((Path(__file__).parents[2] / "liberty").glob("*.lib"))


@pytest.mark.xfail(strict=True, raises=MappingError, reason=(
    "nand2_1 and nand3_1 are dont_use in the sample library, because their A->Y tables at ss miss the "
    "NLDM allowance (signoff/pending rows release2:nldm:*), so no two-input gate is left (rows "
    "release2:mapping:tt and release2:mapping:ss)"))
@pytest.mark.parametrize("liberty", SAMPLES, ids=[path.stem for path in SAMPLES])
def test_design_maps_onto_the_committed_sample(liberty, tmp_path):
    used = map_design(liberty, DESIGN, tmp_path)
    assert set(used) <= {"sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand3_1"}
    assert "sky130_fd_sc_hd__nand2_1" in used
