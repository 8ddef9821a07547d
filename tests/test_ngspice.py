import re
from pathlib import Path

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
    assert first["half"][0] == pytest.approx(1.8 / 4, rel=1e-6, abs=0)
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


def test_rendered_deck_fixes_the_seed_and_temperature():
    deck = ngspice.render("device_dc.sp", flavour="nfet_01v8", sizes="W=1u L=0.15u", corner="tt",
                          header=ngspice.header(CORNERS["tt"]), devices="", saves="all", sweeps="op")
    assert ".option seed=1" in deck and ".temp 25" in deck
    assert ".lib" not in deck


# ngspice would take $OMP_NUM_THREADS for a variable of its own. Escaped, it
# reaches the shell, which prints the environment ngspice was started with.
THREADS = r"""* threads
r1 a 0 1k
v1 a 0 1
.control
op
echo result threads $num_threads
shell echo result openmp \$OMP_NUM_THREADS
.endc
.end
"""


def test_ngspice_runs_on_one_thread(build, tmp_path, monkeypatch):
    # ngspice reads the .spiceinit of its working folder and then skips the one in HOME
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set num_threads=8\n")
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    result = ngspice.run(THREADS, ["threads", "openmp"], use_cache=False)
    assert result["threads"][0] == 1
    assert result["openmp"][0] == 1


# RAW FILES

SWEEP_NAMES = ["v-sweep", "i(vd)"]
SWEEP = np.array([[0.0, 1 / 3], [0.5, -2.5e-13], [1.0, np.pi]])
AC_NAMES = ["frequency", "v(b)"]
AC = np.array([[1e3, 0.5 - 0.25j], [1e4, -1e-9 + 3e-7j], [1e5, 7.0 + 0j]])


def raw_plot(plotname, names, values, fields=None):
    """One plot as ngspice writes it with filetype=binary; a field of None is left out."""
    header = {"Title": "* raw", "Date": "Sun Dec 20 10:47:36  2026", "Plotname": plotname,
              "Flags": "complex" if np.iscomplexobj(values) else "real",
              "No. Variables": len(names), "No. Points": len(values), **(fields or {})}
    lines = [f"{key}: {value}" for key, value in header.items() if value is not None]
    lines += ["Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if np.iscomplexobj(values):
        values = np.stack([values.real, values.imag], axis=-1)
    return ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes()


def sweep_plot(fields=None):
    return raw_plot("DC transfer characteristic", SWEEP_NAMES, SWEEP, fields)


def ac_plot():
    return raw_plot("AC Analysis", AC_NAMES, AC)


def read(tmp_path, data):
    path = tmp_path / "result.raw"
    path.write_bytes(data)
    return ngspice.read_raw(path)


def test_raw_file_reads_back_exactly(tmp_path):
    sweep, ac = read(tmp_path, sweep_plot() + ac_plot())
    assert list(sweep) == SWEEP_NAMES and list(ac) == AC_NAMES
    for index, name in enumerate(SWEEP_NAMES):
        assert sweep[name].dtype == np.float64
        assert np.array_equal(sweep[name], SWEEP[:, index])
    for index, name in enumerate(AC_NAMES):
        assert np.iscomplexobj(ac[name])
        assert np.array_equal(ac[name], AC[:, index])


RAW_DECK = """* raw file
v1 a 0 dc 1 ac 1
r1 a b 1k
c1 b 0 1n
.control
set filetype=binary
op
write {path} v(b)
set appendwrite
ac lin 3 1k 100k
write {path} v(b)
echo result done 1
.endc
.end
"""


def test_raw_file_of_ngspice_reads_back(build, tmp_path):
    # written outside the run folder, which the run removes
    path = tmp_path / "written.raw"
    ngspice.run(RAW_DECK.format(path=path), ["done"], use_cache=False)
    operating, ac = ngspice.read_raw(path)
    assert list(operating) == ["v(a)", "v(b)"]
    for values in operating.values():
        assert values.tolist() == pytest.approx([1.0], rel=1e-12, abs=0)
    frequency = np.array([1e3, 50.5e3, 100e3])
    assert np.array_equal(ac["frequency"].imag, np.zeros(3))
    assert ac["frequency"].real == pytest.approx(frequency, rel=1e-12, abs=0)
    assert ac["v(b)"] == pytest.approx(1 / (1 + 2j * np.pi * frequency * 1e-6), rel=1e-9, abs=0)


# the AC block is 3 points of 2 complex values, 96 bytes
@pytest.mark.parametrize("removed", [1, 8, 95, 96])
def test_raw_file_cut_short_in_the_last_plot_raises(tmp_path, removed):
    with pytest.raises(ngspice.SimulationError, match="cut short"):
        read(tmp_path, (sweep_plot() + ac_plot())[:-removed])


def test_raw_file_cut_short_in_the_first_plot_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="cut short"):
        read(tmp_path, sweep_plot()[:-1])


def test_raw_file_one_value_too_long_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no Binary"):
        read(tmp_path, sweep_plot() + ac_plot() + np.zeros(1).tobytes())


def test_raw_header_without_binary_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no Binary"):
        read(tmp_path, sweep_plot().replace(b"Binary:\n", b""))
    with pytest.raises(ngspice.SimulationError, match="no Binary"):
        read(tmp_path, sweep_plot() + ac_plot().replace(b"Binary:\n", b""))


@pytest.mark.parametrize("fields", [
    {"No. Points": "three"},
    {"No. Points": "1.5"},
    {"No. Points": ""},
    {"No. Points": None},
    {"No. Variables": "two"},
    {"No. Variables": None},
])
def test_garbled_raw_header_raises(tmp_path, fields):
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        read(tmp_path, sweep_plot(fields) + ac_plot())


@pytest.mark.parametrize("declared", [1, 3])
def test_raw_variable_count_unlike_the_list_raises(tmp_path, declared):
    with pytest.raises(ngspice.SimulationError, match=f"2 variables listed, {declared} declared"):
        read(tmp_path, sweep_plot({"No. Variables": declared}))


def test_raw_variable_line_garbled_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="1 variables listed, 2 declared"):
        read(tmp_path, sweep_plot().replace(b"\t1\ti(vd)", b"\tone\ti(vd)"))


def test_failed_exit_names_the_first_failure_line(build):
    deck = "* exit\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho Fatal: Pclm is not positive\nquit 3\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="exited with 3: Fatal: Pclm is not positive"):
        ngspice.run(deck, ["x"], use_cache=False)
    deck = "* exit\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit 3\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match=r"exited with 3 \(run folder"):
        ngspice.run(deck, ["x"], use_cache=False)


STEPPING = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node out_m
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
"""


def test_op_that_a_transient_op_recovers_fails_nothing():
    assert ngspice.failures(STEPPING + "Note: Transient op finished successfully\nNo. of Data Rows : 2171\n") == []


def test_op_that_nothing_recovers_fails_at_its_first_line():
    found = ngspice.failures(STEPPING + "doAnalyses: TRAN:  Timestep too small\n")
    assert found[0] == "Warning: singular matrix:  check node out_m" and len(found) == 5


def test_failures_outside_the_op_or_beside_its_recovery_still_fail():
    recovered = STEPPING + "Note: Transient op finished successfully\n"
    assert ngspice.failures("Warning: singular matrix:  check node x\n" + recovered) == [
        "Warning: singular matrix:  check node x"]
    assert ngspice.failures(recovered + "Warning: singular matrix:  check node y\n") == [
        "Warning: singular matrix:  check node y"]
    completed = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert ngspice.failures(completed + "Warning: singular matrix:  check node z\n" + recovered) == [
        "Warning: singular matrix:  check node z"]
    assert ngspice.failures(STEPPING.replace("Note: Transient op started", "Error: no such vector")
                            + "Note: Transient op finished successfully\n") == ["Error: no such vector"]


# REAL LOGS

LOGS = Path(__file__).parent / "cases" / "ngspice_logs"
SOLVED = ["source_stepping_solves", "spice3_gmin_source_stepping_solves"]


def real_log(name):
    return (LOGS / f"{name}.log").read_text()


@pytest.mark.parametrize("name", SOLVED)
def test_real_op_that_source_stepping_solves_fails_nothing(name):
    log = real_log(name)
    assert re.search(r"^Warning: \w+ gmin stepping failed$", log, re.M)
    assert "Note: Source stepping completed" in log.splitlines()
    assert ngspice.failures(log) == []


def test_real_op_that_never_converges_fails_with_its_lines():
    assert ngspice.failures(real_log("never_converges")) == [
        "Warning: Dynamic gmin stepping failed",
        "Warning: True gmin stepping failed",
        "Warning: source stepping failed",
        *["Warning: singular matrix:  check node qb"] * 6,
        "Error: Transient op failed, timestep too small",
        "Error: The operating point could not be simulated successfully.",
        'doAnalyses: OP:  Timestep too small; trouble with node "q"',
        "op simulation(s) aborted",
        "Error: incomplete or empty netlist"]


@pytest.mark.parametrize("name", SOLVED)
def test_op_cut_off_after_its_failed_step_still_fails(name):
    lines = real_log(name).splitlines()
    failed = next(index for index, line in enumerate(lines) if "gmin stepping failed" in line)
    assert ngspice.failures("\n".join(lines[:failed + 1])) == [lines[failed]]


def test_unfinished_ladder_keeps_its_lines_when_the_next_one_completes():
    unfinished = real_log("never_converges").split("Note: Transient op started")[0]
    assert ngspice.failures(unfinished + real_log("source_stepping_solves")) == [
        "Warning: Dynamic gmin stepping failed",
        "Warning: True gmin stepping failed",
        "Warning: source stepping failed"]
