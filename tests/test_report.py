import json
import subprocess

import pytest

from eccap import report


def repository(folder):
    folder.mkdir()
    for command in (["init", "-q"], ["config", "user.email", "ci@eccap"], ["config", "user.name", "ci"]):
        subprocess.run(["git", *command], cwd=folder, check=True)
    (folder / "deck.sp").write_text("* deck\n")
    subprocess.run(["git", "add", "deck.sp"], cwd=folder, check=True)
    subprocess.run(["git", "commit", "-qm", "deck"], cwd=folder, check=True)
    return folder


def test_stamp_names_the_commit_and_a_clean_tree(tmp_path, monkeypatch):
    folder = repository(tmp_path / "project")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                            text=True, check=True).stdout.strip()
    monkeypatch.chdir(folder)
    text = report.stamp()
    assert text.startswith(f"``make`` at commit {commit}, started ")
    assert "uncommitted" not in text


def test_stamp_names_uncommitted_changes_but_not_the_reports(tmp_path, monkeypatch):
    folder = repository(tmp_path / "project")
    monkeypatch.chdir(folder)
    (folder / "doc").mkdir()
    (folder / "doc" / "report.rst").write_text("report\n")
    subprocess.run(["git", "add", "doc"], cwd=folder, check=True)
    subprocess.run(["git", "commit", "-qm", "report"], cwd=folder, check=True)
    (folder / "doc" / "report.rst").write_text("report, rewritten\n")
    assert "uncommitted" not in report.stamp()
    (folder / "deck.sp").write_text("* deck, changed\n")
    assert "with uncommitted changes" in report.stamp()


def test_stamp_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(report.StampError, match="rev-parse"):
        report.stamp()


def test_stamp_without_git_fails(tmp_path, monkeypatch):
    repository(tmp_path / "project")
    monkeypatch.chdir(tmp_path / "project")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(report.StampError, match="cannot be run"):
        report.stamp()


# REGIONS

def fit_record(flavour, corner, cgbo):
    card = [{"kind": kind, "fitted": fitted, "reference": reference, "source": "card",
             "departure": None if reference == 0 else (fitted - reference) / abs(reference)}
            for kind, fitted, reference in (
                ("Co*W", 1.8e-16, 1.6e-16), ("Co'*L", 5e-17, cgbo), ("Cox", 7.9e-3, 8.3e-3), ("dL", 3.5e-8, 2.0e-8),
                ("Cj", 1.36e-3, 1.35e-3), ("Cjsw", 1.27e-10, 1.32e-10))]
    return {
        "flavour": flavour, "corner": corner,
        "parameters": {"co_fF_per_um": 0.227, "co_bulk_fF_per_um": 0.36, "cox_fF_per_um2": 7.9, "delta_l_um": 0.035,
                       "cj_fF_per_um2": 1.36, "cjsw_fF_per_um": 0.127},
        "junction": {"median": 0.07, "worst": 0.18, "points": 12},
        "departures": [{"term": "cgd", "region": "saturation", "points": 4, "median": 0.1, "worst": 0.2}],
        "slopes": [{"term": "cgd", "region": "saturation", "points": 4, "median": 0.004, "worst": 0.025,
                    "over": 1, "worst_of_cgg": 0.0005},
                   {"term": "cgd", "region": "knee", "points": 2, "median": 0.001, "worst": 0.002,
                    "over": 0, "worst_of_cgg": 0.0001}],
        "card": card,
    }


def test_regions_report_gives_departures_from_the_card_without_a_verdict(build, tmp_path, monkeypatch):
    monkeypatch.setattr(report, "run_name", lambda: "test")
    (build / "capfit").mkdir(parents=True)
    for flavour, cgbo in (("nfet_01v8", 1.0e-17), ("pfet_01v8", 0.0)):
        (build / "capfit" / f"{flavour}.tt.json").write_text(json.dumps(fit_record(flavour, "tt", cgbo)))
    text = report.regions(tmp_path / "regions.rst").read_text()
    card = text[text.index("Departure from the card"):]
    assert "miss" not in card and "agrees" not in card
    assert "zero at 1 of 2 flavours" in " ".join(card.split())
    departures = card[card.index("The departures in %"):].splitlines()
    assert [line.split()[:2] for line in departures if "reference 0" in line] == [["pfet_01v8", "tt"]]
    nfet = next(line for line in departures if line.startswith("nfet_01v8"))
    assert nfet.split()[2:] == ["+12", "+400", "-5", "+75", "+1", "-4"]
    slopes = text[text.index("Slopes of the stored gate charge"):text.index("Departure from the card")]
    assert "1 / 4, 2.5 (0.05)" in slopes and "0 / 2, 0.2 (0.01)" in slopes


# GRIDS

def test_grid_table_lists_each_record_and_its_refused_ranges(tmp_path):
    records = [
        {"flavour": "nfet_01v8", "corner": "ss", "lengths": [0.15, 0.18], "widths": [0.45, 3.0],
         "refused": [["L", 0.18, 0.1975, "qg off"], ["W", 1.005, 1.1522, "id off"]]},
        {"flavour": "nfet_01v8", "corner": "tt", "lengths": [0.15, 0.165, 0.18], "widths": [0.45, 3.0], "refused": []},
    ]
    for record in records:
        (tmp_path / f"{record['flavour']}.{record['corner']}.grid.json").write_text(json.dumps(record))
    text = report.grids(tmp_path)
    assert "L 0.18 to 0.1975 um; W 1.005 to 1.1522 um" in text
    assert "0.15 0.165 0.18" in text and "none" in text


def test_grid_table_without_records_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no grid records"):
        report.grids(tmp_path)
