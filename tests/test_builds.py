import pytest

from eccap import builds


def test_sample_is_part_of_the_full_library():
    for field in ("flavours", "cells", "csm_cells", "corners"):
        assert set(getattr(builds.SAMPLE, field)) <= set(getattr(builds.FULL, field))
    assert builds.SAMPLE.flavours == ("nfet_01v8", "pfet_01v8_hvt")
    assert len(builds.FULL.flavours) == 7


def test_parts_of_each_build():
    assert builds.FULL.makes("devices", "nfet_g5v0d10v5") and not builds.SAMPLE.makes("devices", "nfet_g5v0d10v5")
    assert builds.SAMPLE.makes("csm", "nand3_1") and not builds.SAMPLE.makes("csm", "nor4_1")
    with pytest.raises(builds.BuildError, match="no family"):
        builds.SAMPLE.makes("liberty", "nand3_1")


def test_recorded_build_is_checked(tmp_path):
    builds.record(builds.FULL, tmp_path)
    assert builds.current(tmp_path) == builds.FULL
    assert builds.check("full", tmp_path) == builds.FULL
    with pytest.raises(builds.BuildError, match="holds the full build, not the sample build"):
        builds.check("sample", tmp_path)


@pytest.mark.parametrize("text", [None, "", "{}", '{"build": "nightly"}', "[1]"])
def test_missing_or_garbled_record_fails(tmp_path, text):
    if text is not None:
        (tmp_path / builds.RECORD).write_text(text)
    with pytest.raises(builds.BuildError):
        builds.current(tmp_path)


def test_unknown_build_fails():
    with pytest.raises(builds.BuildError, match="no build 'nightly'"):
        builds.named("nightly")


def test_a_table_that_fails_the_ac_check_is_left_out_and_the_rest_go_on(build, monkeypatch, capsys):
    import argparse
    from eccap import cli
    from eccap.devices import accheck, holdout
    folder = build / "devices"
    folder.mkdir(parents=True)
    for name in ("pfet_01v8.tt.npz", "nfet_01v8.tt.npz"):
        (folder / name).write_text("x")

    def check(name, corner, kit=None, folder=None):
        if name == "pfet_01v8":
            raise accheck.AcMiss("pfet_01v8 tt: stored charges disagree with AC", ["Vgs ..."], [],
                                 ["pfet_01v8 tt at Vds -0.6250 V: dcdd from charges: +1.07 %"])
        return ["Vgs ..."], []

    monkeypatch.setattr(accheck, "check", check)
    arguments = argparse.Namespace(build="full", flavours=["pfet_01v8", "nfet_01v8"], corners=["tt"])
    cli.ac_checks(arguments)
    assert holdout.left_out_reason("pfet_01v8", "tt") == (
        "failed the AC check: pfet_01v8 tt at Vds -0.6250 V: dcdd from charges: +1.07 %")
    assert (folder / "left_out" / "pfet_01v8.tt.ac.txt").is_file()
    assert (folder / "nfet_01v8.tt.ac.txt").is_file() and holdout.left_out_reason("nfet_01v8", "tt") is None
