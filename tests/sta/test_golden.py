import os
import shutil
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).parent
ROOT = HERE.parents[1]
SAMPLES = sorted((ROOT / "liberty").glob("*.lib"))
REGENERATE = os.environ.get("ECCAP_REGENERATE") == "1"   # set by 'make golden'


def run_sta(liberty):
    if shutil.which("sta") is None:
        raise AssertionError("OpenSTA (sta) is not on PATH")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "time_arcs.tcl")],
                            env=dict(os.environ, ECCAP_LIBERTY=str(liberty)), capture_output=True, text=True,
                            timeout=120)
    if result.returncode:
        raise AssertionError(f"sta exited with {result.returncode} on {liberty.name}: {result.stderr}")
    return result.stdout + result.stderr


def complaints(log):
    return [line for line in log.splitlines() if line.lstrip().lower().startswith(("warning", "error"))]


def test_the_committed_samples_are_those_of_the_logs():
    assert SAMPLES, "liberty/ holds no sample"
    assert sorted(path.stem for path in HERE.glob("*.log")) == [path.stem for path in SAMPLES]


@pytest.mark.parametrize("liberty", SAMPLES, ids=[path.stem for path in SAMPLES])
def test_opensta_times_one_arc_of_each_cell_as_the_golden_log(liberty):
    log = run_sta(liberty)
    assert not complaints(log), complaints(log)
    golden = HERE / f"{liberty.stem}.log"
    if REGENERATE:
        golden.write_text(log)
    assert golden.is_file(), f"{golden.name} missing; 'make golden' writes it"
    assert log == golden.read_text(), (f"OpenSTA's report on {liberty.name} differs from {golden.name}; after "
                                       "'make', 'make golden' writes the samples and their logs again")


def test_a_warning_fails(tmp_path):
    assert complaints("Startpoint: a\nWarning: liberty.lib line 3, unknown attribute x.\n")
    assert not complaints("Delay = 0.0456\n")
    broken = tmp_path / "broken.lib"
    # an index value put in front of the first table's slews breaks its order and its row count
    text = SAMPLES[0].read_text()
    table = text.index("cell_rise (")
    broken.write_text(text[:table] + text[table:].replace('index_1 ("', 'index_1 ("0.05, ', 1))
    assert complaints(run_sta(broken))
