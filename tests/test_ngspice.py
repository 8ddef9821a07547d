import numpy as np
import pytest

from eccap import ngspice
from eccap.kit import CORNERS

DIVIDER = """* divider
.include {include}
v1 a 0 1.8
r1 a b {{rtop}}
r2 b 0 1k
.control
set filetype=binary
op
write result.raw v(b)
echo result half $&v(b)
.endc
.end
"""


def chain(folder, value):
    """a.spice includes sub/b.spice, which includes c.spice beside it."""
    (folder / "sub").mkdir(exist_ok=True)
    (folder / "a.spice").write_text(".include sub/b.spice\n")
    (folder / "sub" / "b.spice").write_text(".include c.spice\n")
    (folder / "sub" / "c.spice").write_text(f".param rtop={value}\n")
    return DIVIDER.format(include=folder / "a.spice")


def entries(build):
    return list((build / "cache").rglob("*.npz")) if (build / "cache").exists() else []


def test_hit_returns_identical_arrays(build, tmp_path):
    deck = chain(tmp_path, "3k")
    first = ngspice.run(deck, ["0/v(b)", "half"])
    assert len(entries(build)) == 1
    second = ngspice.run(deck, ["0/v(b)", "half"])
    assert first["half"][0] == pytest.approx(1.8 / 4, rel=1e-6)
    for name in first:
        assert np.array_equal(first[name], second[name])


def test_file_two_includes_deep_changes_the_key(tmp_path):
    deck = chain(tmp_path, "3k")
    before = ngspice.cache_key(deck)
    chain(tmp_path, "3.3k")
    assert ngspice.cache_key(deck) != before


def test_table_file_of_a_model_changes_the_key(tmp_path):
    table = tmp_path / "iout.table"
    table.write_text("* x\n2\n0 1\n* y\n2\n0 1\n0 1\n1 2\n")
    deck = f"* table model\na1 %vd(a 0) %vd(b 0) %id(c 0) iout\n.model iout table2d (file=\"{table}\")\n.end\n"
    before = ngspice.cache_key(deck)
    table.write_text("* x\n2\n0 1\n* y\n2\n0 1\n0 1\n1 2.5\n")
    assert ngspice.cache_key(deck) != before


def test_missing_include_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="does not exist"):
        ngspice.cache_key(DIVIDER.format(include=tmp_path / "none.spice"))


def test_garbled_deck_raises_and_caches_nothing(build):
    deck = "* garbled\nv1 a 0 dc 1 junk(\nr1 a 0 1k\n.control\nop\necho result half 1\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.run(deck, ["half"])
    assert failure.value.folder.is_dir()
    assert entries(build) == []


def test_unknown_model_raises_and_caches_nothing(build):
    deck = (f"* unknown model\n{ngspice.header(CORNERS['tt'])}\n"
            "xm1 d g 0 0 sky130_fd_pr__nfet_nokit w=1 l=0.15\nvd d 0 1\nvg g 0 1\n"
            ".control\nop\necho result id 1\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, ["id"])
    assert entries(build) == []


def test_missing_vector_raises(build, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="vectors missing"):
        ngspice.run(chain(tmp_path, "3k"), ["0/v(c)"])
    assert entries(build) == []


def test_garbled_result_raises(build):
    deck = "* garbled result\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho result charge 1.2.3\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.run(deck, ["charge"])


def test_result_not_finite_raises(build):
    deck = "* nan\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho result charge nan\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="not finite"):
        ngspice.run(deck, ["charge"])
    assert entries(build) == []


def test_decks_run_one_thread_with_seed():
    deck = ngspice.render("device_dc.sp", flavour="nfet_01v8", w="1", l="0.15", corner="tt",
                          header=ngspice.header(CORNERS["tt"]), saves="all", sweeps="op")
    assert ".option seed=1" in deck and ".temp 25" in deck
    assert ".lib" not in deck
