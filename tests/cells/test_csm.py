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
    return {"errors": csm.ac_errors(table, ac)}


BASE = {"in_from_in": 8e-15, "out_from_in": -2.7e-15, "out_from_out": 2.1e-15, "in_from_out": -0.84e-15}


@pytest.mark.parametrize("name", list(BASE))
def test_ac_bound_just_inside_and_just_past_in_both_senses(name):
    for factor in (1.0999, 0.9001):
        assert not csm.ac_misses(point(dict(BASE, **{name: BASE[name] * factor}), BASE))
    for factor in (1.1001, 0.8999):
        assert list(csm.ac_misses(point(dict(BASE, **{name: BASE[name] * factor}), BASE))) == [name]


def test_ac_catches_a_factor_of_two_and_a_swapped_terminal():
    assert "in_from_in" in csm.ac_misses(point(dict(BASE, in_from_in=BASE["in_from_in"] / 2), BASE))
    swapped = dict(BASE, out_from_in=BASE["in_from_out"], in_from_out=BASE["out_from_in"])
    assert set(csm.ac_misses(point(swapped, BASE))) == {"out_from_in", "in_from_out"}


@pytest.mark.parametrize("value", [None, float("nan"), float("inf")])
def test_ac_missing_value_fails(value):
    with pytest.raises(csm.CsmError, match="miller|in_from_in"):
        csm.ac_errors(dict(BASE, in_from_in=value), BASE)
    with pytest.raises(csm.CsmError):
        csm.ac_errors(BASE, dict(BASE, in_from_in=value))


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
    with pytest.raises(csm.CsmError, match=r"clkinv_4 A->Y \[none\] tt: extraction run failed: .*timestep"):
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
