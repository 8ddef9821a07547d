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
