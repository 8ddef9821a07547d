import json
import subprocess
from pathlib import Path

import pytest

from eccap import report
from eccap.builds import FULL, SAMPLE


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
         "refused": [["L", 0.18, 0.1975, "qg off"], ["W", 1.005, 1.1522, "id off"]], "bytes": 3 * 2 ** 20,
         "seconds": 612.4},
        {"flavour": "nfet_01v8", "corner": "tt", "lengths": [0.15, 0.165, 0.18], "widths": [0.45, 3.0], "refused": [],
         "bytes": 2 ** 19, "seconds": 30},
    ]
    (tmp_path / "left_out").mkdir()
    for record, folder in zip(records, (tmp_path, tmp_path / "left_out")):
        (folder / f"{record['flavour']}.{record['corner']}.grid.json").write_text(json.dumps(record))
    text = report.grids(tmp_path)
    assert "L 0.18 to 0.1975 um; W 1.005 to 1.1522 um" in text
    assert "0.15 0.165 0.18" in text and "none" in text
    lines = [line.split() for line in text.splitlines()]
    assert ["nfet_01v8", "ss", "written", "3.0", "612"] in [line[:5] for line in lines]
    assert ["nfet_01v8", "tt", "left", "out", "0.5", "30"] in [line[:6] for line in lines]


def test_worst_per_flavour_takes_both_lists_in_either_order(tmp_path):
    entries = [{"list": source, "flavour": "pfet_01v8", "corner": "tt", "quantity": quantity, "points": 30,
                "refused": 2, "median": 0.001, "worst": worst, "misses": int(worst > 0.03)}
               for source, worsts in (("holdout", (0.011, 0.02, 0.004)), ("holdout_draw", (0.02, 0.031, 0.001)))
               for quantity, worst in zip(("id", "qg", "cgg"), worsts)]
    for order in (1, -1):
        path = tmp_path / "summary.json"
        path.write_text(json.dumps(entries[::order]))
        row = [line.split() for line in report.holdout_worst(path).splitlines() if line.startswith("pfet")][0]
        assert row == ["pfet_01v8", "tt", "60", "4", "2.00", "3.10", "0.40", "1"]


def test_worst_per_flavour_needs_its_summary(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.holdout_worst(tmp_path / "none.json")
    (tmp_path / "summary.json").write_text("[]")
    with pytest.raises(ValueError, match="no summary"):
        report.holdout_worst(tmp_path / "summary.json")


def test_grid_table_without_records_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no grid records"):
        report.grids(tmp_path)


# CSM

def playback_row(case, delay_share, slew_share, overshoot_error_mv):
    from eccap.cells import playback
    return playback.Row("clkinv_4", "tt", "A->Y", "none", case, "ramp", "rise", 1e-11, 1e-11, 1e-11, 1e-11,
                        100.0, 100.0, delay_share, slew_share, overshoot_error_mv, "")


def ramp_class_row(build, tmp_path, rows):
    import numpy as np

    from eccap.cells import csm, playback
    from eccap.kit import CORNERS
    build.mkdir(parents=True, exist_ok=True)
    (build / "run.txt").write_text("test\n")
    axis = csm.lattice(*csm.reach("in", None, 1.8), 0.1)
    blocks = [csm.Block(network, network, ("X1",), ("in", "out"), ("out",)) for network in ("pull_down", "pull_up")]
    terms = ["i:out"] + [csm.capacitance_term(row, column) for row in ("in", "out") for column in ("in", "out")]
    tables = {block.name: {term: np.full((len(axis), len(axis)), 1e-15, np.float32) for term in terms}
              for block in blocks}
    axes = {block.name: {term: (axis, axis) for term in terms} for block in blocks}
    ac = {"in_from_in": 8e-15, "out_from_in": -2.7e-15, "out_from_out": 2.1e-15, "in_from_out": -0.84e-15}
    point = {"table": ac, "ac": ac, "vin": 0.9, "vout": 0.9}
    model = csm.Model("clkinv_4", "A", "Y", (), "negative_unate", "tt", 1.8, blocks, axes, tables,
                      meta={"ac": point, "ac_off": point})
    model.save(csm.model_path("clkinv_4", "tt", model.name))
    playback.write_rows(rows, playback.rows_path("clkinv_4", "tt"))
    text = report.csm([("clkinv_4", [CORNERS["tt"]])], tmp_path / "csm.rst").read_text()
    table = text[text.index("Worst case of each waveform class"):]
    return next(line.split()[4:] for line in table.splitlines() if line.startswith("clkinv_4"))


def test_csm_report_class_row_names_the_worse_case_in_either_order(build, tmp_path):
    first = playback_row("ramp_s1_l0_rise", 0.6, 0.2, 1.5)
    second = playback_row("ramp_s2_l0_rise", 0.3, 0.7, -6.0)
    for order in ([first, second], [second, first]):
        assert ramp_class_row(build, tmp_path, order) == [
            "ramp", "2", "0.600", "(ramp_s1_l0_rise)", "0.700", "(ramp_s2_l0_rise)", "-6.00", "(ramp_s2_l0_rise)"]


def test_csm_report_class_row_names_a_figure_that_is_not_a_number_in_either_order(build, tmp_path):
    broken = playback_row("ramp_s1_l0_rise", float("nan"), 0.2, float("nan"))
    passing = playback_row("ramp_s2_l0_rise", 0.3, 0.7, -6.0)
    for order in ([broken, passing], [passing, broken]):
        found = ramp_class_row(build, tmp_path, order)
        assert found[2:4] == ["nan", "(ramp_s1_l0_rise)"] and found[6:8] == ["+nan", "(ramp_s1_l0_rise)"]


# PENDING ROWS AGAINST THE BUILD

BUILT = {"release2:csm:nand2_1:ss:B_Y_A1": "1 of 122 playback cases miss, worst share 3.63 (ramp_s6_l0_rise) "
                                           "(sample build)",
         "release1:devices:nfet_01v8:ss:L0.18-0.1975": "L 0.18 to 0.1975 um, qg 118.1 % off (sample build)"}
TRUE_ROWS = [
    "release2:csm:nand2_1:ss:B_Y_A1  left out by eccap playback: 1 of 122 playback cases miss, worst share 3.63 "
    "(ramp_s6_l0_rise), sample build",
    "release1:devices:nfet_01v8:ss:L0.18-0.1975  L 0.18 to 0.1975 um, qg 118.1 % off, sample build",
    "faults:pf_as_ff                 not built yet"]


def listed_rows(tmp_path, lines):
    path = tmp_path / "pending"
    path.write_text("".join(f"{line}\n" for line in lines))
    return report.pending_rows(path)


def test_true_rows_of_the_build_pass(tmp_path):
    assert report.pending_problems(BUILT, listed_rows(tmp_path, TRUE_ROWS), SAMPLE) == []


def test_stale_figure_fails(tmp_path):
    lines = [TRUE_ROWS[0].replace("3.63", "3.61"), TRUE_ROWS[1]]
    problems = report.pending_problems(BUILT, listed_rows(tmp_path, lines), SAMPLE)
    assert len(problems) == 1 and "states 1, 122, 3.61, 6, 0 where the sample build measured 1, 122, 3.63" in problems[0]


def test_row_for_a_part_the_build_did_not_leave_out_fails(tmp_path):
    lines = TRUE_ROWS + ["release2:csm:nand3_1:tt:C_Y_A1B1  3 of 122 playback cases miss, sample build"]
    assert report.pending_problems(BUILT, listed_rows(tmp_path, lines), SAMPLE) == [
        "signoff/pending holds release2:csm:nand3_1:tt:C_Y_A1B1, which the sample build did not leave out"]


def test_part_left_out_and_not_listed_fails(tmp_path):
    assert report.pending_problems(BUILT, listed_rows(tmp_path, TRUE_ROWS[1:]), SAMPLE) == [
        "signoff/pending lacks release2:csm:nand2_1:ss:B_Y_A1  " + BUILT["release2:csm:nand2_1:ss:B_Y_A1"]]


FULL_ONLY = "release1:devices:pfet_g5v0d10v5:ss  table not written: missed Id by 60.2 % at W 0.7999 um (full build)"


def test_sample_report_passes_on_a_row_of_a_flavour_it_never_builds(tmp_path):
    assert report.pending_problems(BUILT, listed_rows(tmp_path, TRUE_ROWS + [FULL_ONLY]), SAMPLE) == []


def test_full_report_fails_on_a_stale_figure_of_a_flavour_only_it_builds(tmp_path):
    built = dict(BUILT, **{"release1:devices:pfet_g5v0d10v5:ss":
                           "table not written: missed Id by 58.9 % at W 0.7999 um (full build)"})
    problems = report.pending_problems(built, listed_rows(tmp_path, TRUE_ROWS + [FULL_ONLY]), FULL)
    assert len(problems) == 1 and "states 60.2, 0.7999 where the full build measured 58.9, 0.7999" in problems[0]


def test_full_report_fails_on_a_row_of_a_flavour_that_it_wrote(tmp_path):
    problems = report.pending_problems(BUILT, listed_rows(tmp_path, TRUE_ROWS + [FULL_ONLY]), FULL)
    assert problems == ["signoff/pending holds release1:devices:pfet_g5v0d10v5:ss, which the full build did not "
                        "leave out"]


@pytest.mark.parametrize("named", ["", "full build", "sample build and full build", "nightly build"])
def test_row_must_name_one_build_that_makes_its_part(tmp_path, named):
    built = {"release1:devices:pfet_01v8:tt": "table not written: missed Id by 7.0 % (full build)"}
    listed = listed_rows(tmp_path, [f"release1:devices:pfet_01v8:tt  table not written: missed Id by 7.0 % {named}"])
    problems = report.pending_problems(built, listed, FULL)
    assert (problems == []) == (named == "full build")
    listed = listed_rows(tmp_path, ["release1:devices:pfet_01v8:tt  table not written: missed Id by 7.0 % sample build"])
    assert "must name the one build" in report.pending_problems(built, listed, FULL)[0]


def test_a_row_of_a_sample_flavour_may_name_either_build(tmp_path):
    built = {"release1:devices:nfet_01v8:ss:L0.18-0.1975": "L 0.18 to 0.1975 um, qg 118.1 % off (full build)"}
    assert report.pending_problems(built, listed_rows(tmp_path, TRUE_ROWS[1:]), FULL) == []


@pytest.mark.parametrize("text", ["release2:csm:nand2_1:ss:B_Y_A1\n", "faults:a  one\nfaults:a  two\n"])
def test_garbled_pending_list_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(ValueError):
        report.pending_rows(path)
    with pytest.raises(ValueError, match="not found"):
        report.pending_rows(tmp_path / "none")


def test_left_out_rows_cover_every_cell_and_corner_of_the_build(build, monkeypatch):
    from eccap.devices import holdout
    for cell, corner, name in (("nand2_1", "ss", "B_Y_A1"), ("a21oi_2", "tt", "A2_Y_A11B10")):
        aside = build / "csm" / cell / corner / "left_out"
        aside.mkdir(parents=True)
        (aside / f"{name}.reason").write_text(f"{cell} misses\n")
    (build / "csm" / "clkinv_4" / "tt").mkdir(parents=True)
    asked = []
    monkeypatch.setattr(holdout, "expected_rows", lambda names, corners, folder, build_name: asked.append(
        (names, build_name)) or {"release1:devices:x:tt": "y (full build)"})
    assert report.left_out_rows(FULL) == {"release2:csm:a21oi_2:tt:A2_Y_A11B10": "a21oi_2 misses (full build)",
                                          "release2:csm:nand2_1:ss:B_Y_A1": "nand2_1 misses (full build)",
                                          "release1:devices:x:tt": "y (full build)"}
    assert asked == [(list(FULL.flavours), "full")]


def test_configuration_that_differs_from_the_build_fails(build, tmp_path):
    from eccap.cells import playback
    folder = build / "csm" / "nand3_1"
    (folder / "tt").mkdir(parents=True)
    (folder / "tt" / "A_Y_B1C1.npz").write_text("x")
    (folder / "ss" / "left_out").mkdir(parents=True)
    (folder / "ss" / "left_out" / "A_Y_B1C1.reason").write_text("1 of 122 playback cases miss\n")
    head = 'include = "signoff/eccap.limits.toml"\nname = "eccap"\n\n'
    entries = playback.toml_text(playback.signoff_entries("nand3_1", ["tt", "ss"]))
    path = tmp_path / "configuration.toml"
    path.write_text(head + entries)
    assert report.config_problems(SAMPLE, path) == []
    path.write_text(head + entries.replace('corners = ["tt"]', 'corners = ["tt", "ss"]'))
    assert [problem.split(";")[0] for problem in report.config_problems(SAMPLE, path)] == [
        f"{path}: the playback spec entries of nand3_1 differ from the build's"]
    path.write_text(head)
    assert len(report.config_problems(SAMPLE, path)) == 2


def test_garbled_configuration_fails(build, tmp_path):
    import tomllib
    (build / "csm" / "nand3_1" / "tt").mkdir(parents=True)
    path = tmp_path / "configuration.toml"
    path.write_text('[[bench]]\nname = "playback_sky130_fd_sc_hd__nand3_1\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        report.config_problems(SAMPLE, path)
    with pytest.raises(FileNotFoundError):
        report.config_problems(SAMPLE, tmp_path / "none.toml")


def test_configuration_takes_the_variant_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "main.toml").write_text(
        'include = ["signoff/main.$variant.toml"]\nname = "x-$variant"\n[[spec]]\nname = "a"\n')
    (tmp_path / "signoff" / "main.sample.toml").write_text('[[spec]]\nname = "b"\n[library]\ncells = ["c"]\n')
    entries = report.configuration(Path("signoff/main.toml"), "sample")
    assert [entry["name"] for entry in entries["spec"]] == ["a", "b"] and entries["library"] == {"cells": ["c"]}
    with pytest.raises(FileNotFoundError):
        report.configuration(Path("signoff/main.toml"), "full")


def test_both_variants_of_the_project_configuration_read():
    for name in ("sample", "full"):
        entries = report.configuration(Path("signoff/eccap.toml"), name)
        assert entries["name"] == "eccap-$variant" and entries["kind"] == "models" and entries["library"]["cells"]


# AGAINST THE KIT'S TABLES

def reference_file(path, rows):
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    + "".join(f"sky130_fd_sc_hd__clkinv_4,A-Y,combinational,{table},0 0,{own},{kit}\n"
                              for table, own, kit in rows))
    return path


def test_reference_errors_are_shares_of_the_kits_magnitude(tmp_path):
    # worked out: (11 - 10) / 10 = +10 %, (9 - 10) / 10 = -10 %, (-18 - -20) / 20 = +10 %
    path = reference_file(tmp_path / "reference.tt.csv", [("cell_fall", 11, 10), ("cell_fall", 9, 10),
                                                          ("cell_rise", -18, -20)])
    found = report.reference_errors(path)
    assert found["cell_fall"] == pytest.approx([10, -10]) and found["cell_rise"] == pytest.approx([10])
    assert found["rise_transition"] == []


@pytest.mark.parametrize("rows, message", [
    ([("cell_fall", "x", 10)], "is not a number"),
    ([("cell_fall", 1, 0)], "kit 0"),
    ([("setup_rising", 1, 2)], "table 'setup_rising'"),
    ([], "holds no entries"),
])
def test_a_garbled_reference_file_fails(tmp_path, rows, message):
    with pytest.raises(ValueError, match=message):
        report.reference_errors(reference_file(tmp_path / "reference.tt.csv", rows))
    with pytest.raises(FileNotFoundError):
        report.reference_errors(tmp_path / "reference.ss.csv")


def test_reference_report_gives_the_median_of_magnitudes(tmp_path, monkeypatch):
    from eccap.kit import CORNERS
    monkeypatch.setattr(report, "run_name", lambda: "test run")
    (tmp_path / "models").mkdir()
    reference_file(tmp_path / "models" / "reference.tt.csv",
                   [("cell_fall", 11, 10), ("cell_fall", 7, 10), ("cell_fall", 10.5, 10)])
    text = report.reference([CORNERS["tt"]], tmp_path, tmp_path / "reference.rst", tmp_path / "plots").read_text()
    # magnitudes 10, 30 and 5 %: the median is 10 %, and of the signed errors +5 %
    row = [line for line in text.splitlines() if line.startswith("tt      cell_fall")][0].split()
    assert row[2:5] == ["3", "10.00", "+5.00"]
    assert (tmp_path / "plots" / "reference_tt_cell_fall.png").is_file()


def test_rows_of_a_skipped_family_are_not_judged(tmp_path):
    nldm_row = ("release2:nldm:nand2_1:ss:A_Y_B1:rise  output rise: 5 grid cells miss after 4 passes, worst delay "
                "-2.956 ps (sample build)")
    listed = listed_rows(tmp_path, TRUE_ROWS + [nldm_row])
    assert report.pending_problems(BUILT, listed, SAMPLE, skipped=("nldm",)) == []
    assert report.pending_problems(BUILT, listed, SAMPLE) == [
        "signoff/pending holds release2:nldm:nand2_1:ss:A_Y_B1:rise, which the sample build did not leave out"]
