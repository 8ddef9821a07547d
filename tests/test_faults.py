import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = [fault for name in ("eccap.toml", "eccap.sample.toml", "eccap.full.toml")
          for fault in tomllib.loads((ROOT / "signoff" / name).read_text()).get("fault", [])]


def test_every_fault_has_a_patch():
    assert {fault["name"] for fault in FAULTS} >= {"miller_to_ground", "lvt_card", "transposed_axes"}
    for fault in FAULTS:
        assert (ROOT / fault["patch"]).is_file(), fault["name"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_says_it_is_a_test_bug_and_applies_to_a_copy(fault, tmp_path):
    text = (ROOT / fault["patch"]).read_text()
    assert text.splitlines()[0].lower().startswith("deliberate test bug")
    shutil.copytree(ROOT / "eccap", tmp_path / "eccap")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / fault["patch"])], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "deliberate test bug" in "".join(line for line in text.splitlines() if line.startswith("+"))


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_rebuilds_one_cell_at_one_corner(fault):
    words = fault["build"].split()
    if words[3] == "liberty":
        # the Liberty at tt, written again from the tables that the build wrote
        assert words[4:] == ["--corners", "tt", "--written"] and fault["fails"].startswith("arcs")
        return
    chosen = words[words.index("--corners") + 1:]
    if "--pins" in chosen:
        # one related pin's models only
        pins = chosen[chosen.index("--pins") + 1:]
        assert len(pins) == 1 and not pins[0].startswith("--")
        chosen = chosen[:chosen.index("--pins")]
    assert chosen[:1] == ["tt"] and all(word.startswith("--") for word in chosen[1:])
    assert len([word for word in words if word in ("clkinv_4", "nand2_1", "nand3_1")]) == 1
    assert fault["fails"].startswith("spec:playback_")


PLANTED = {
    "lvt_card": ("from eccap.cells.bench import flatten\n"
                 "print(sum('nfet_01v8_lvt' in line for line in flatten('clkinv_4', 'A', ()).lines))"),
    "miller_to_ground": ("from eccap.cells import behavioural\n"
                         "print(int('(row, column) == (\"out\", \"in\")' in open(behavioural.__file__).read()))"),
    "pf_as_ff": ("import dataclasses\nfrom eccap.kit import CORNERS, Kit\nfrom eccap.library import liberty\n"
                 "header = liberty.read_header(Kit(), CORNERS['tt'])\n"
                 "view = liberty.CellView('clkinv_4', ['A', 'Y'], ['A'], 'Y', '!A', 1.0, {'A': (2e-15, 2e-15)})\n"
                 "print(int('capacitance : 2;' in liberty.library_text([view], header, 'test')))"),
    "transposed_axes": ("import numpy\nfrom eccap.cells.behavioural import table_text\n"
                        "print(int(table_text([[0, 1], [0, 1, 2]], numpy.zeros((2, 3)), 't').splitlines()[1] == '3'))"),
}


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_planted_code_runs_in_the_copy(fault, tmp_path):
    # a fault whose build stops on an error in the planted code is no catch
    shutil.copytree(ROOT / "eccap", tmp_path / "eccap")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / fault["patch"])], cwd=tmp_path, check=True)
    result = subprocess.run([sys.executable, "-c", PLANTED[fault["name"]]], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert int(result.stdout.split()[-1]) > 0
