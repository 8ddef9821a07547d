import dataclasses

import pytest

from eccap import ngspice
from eccap.cells import behavioural, csm, playback, waveforms
from eccap.kit import CORNERS, Kit

TT = CORNERS["tt"]


def row(delay_share=0.1, slew_share=0.1, overshoot_error_mv=1.0, missed="", case="ramp_s0_l0_rise"):
    return playback.Row("clkinv_4", "tt", "A->Y", "none", case, "ramp", "rise", 1e-11, 1e-11, 1e-11, 1e-11,
                        100.0, 100.0, delay_share, slew_share, overshoot_error_mv, missed)


@pytest.mark.parametrize("values, fails", [
    ({"delay_share": 0.999}, False), ({"delay_share": 1.001}, True),
    ({"slew_share": 0.999}, False), ({"slew_share": 1.001}, True),
    ({"overshoot_error_mv": 9.99}, False), ({"overshoot_error_mv": 10.01}, True),
    ({"overshoot_error_mv": -9.99}, False), ({"overshoot_error_mv": -10.01}, True),
    ({"missed": "model never crosses 50 %"}, True),
])
def test_row_just_inside_and_just_past_each_bound(values, fails):
    assert row(**values).fails() is fails


@pytest.mark.parametrize("values", [{"delay_share": float("nan")}, {"slew_share": float("nan")},
                                    {"overshoot_error_mv": float("nan")}])
def test_row_with_a_figure_that_is_not_a_number_fails(values):
    assert row(**values).fails()
    index = 0 if "share" in next(iter(values)) else 1
    assert playback.worst([row(), row(**values)])[index].fails()
    assert playback.worst([row(**values), row()])[index].fails()


def test_worst_is_taken_in_either_order():
    small, large = row(delay_share=0.2, overshoot_error_mv=-6.0), row(slew_share=0.7, overshoot_error_mv=2.0)
    for order in ([small, large], [large, small]):
        share, overshoot = playback.worst(order)
        assert share is large and overshoot is small
    with pytest.raises(csm.CsmError):
        playback.worst([])


def test_rows_round_trip_and_garbled_rows_fail(tmp_path):
    path = playback.write_rows([row(), row(delay_share=0.5)], tmp_path / "rows.csv")
    assert [r.delay_share for r in playback.read_rows(path)] == [0.1, 0.5]
    path.write_text(path.read_text().replace("0.5", "half"))
    with pytest.raises(csm.CsmError, match="line 3"):
        playback.read_rows(path)
    with pytest.raises(csm.CsmError, match="run 'eccap playback'"):
        playback.read_rows(tmp_path / "none.csv")


def test_source_keeps_the_corners_and_cuts_each_slope():
    case = waveforms.read(playback.cases_path("clkinv_4"), cell="clkinv_4", corner="tt")[0]
    points = playback.source_points(case, 1.8)
    corners = case.points(1.8)
    assert all(corner in points for corner in corners)
    sloped = sum(1 for a, b in zip(corners, corners[1:]) if a[1] != b[1])
    assert len(points) == len(corners) + sloped * (playback.PIECES - 1)
    times = [time for time, _ in points]
    assert times == sorted(times)


def test_rows_cache_key_takes_the_sense_each_case_and_the_reaches(build):
    cases = waveforms.read(playback.cases_path("clkinv_4"), cell="clkinv_4", corner="tt")[:2]
    text = "* deck\nv1 a 0 1\n.end\n"
    base = playback.rows_cache(text, 0.2, 0.8, "negative_unate", cases)
    assert playback.rows_cache(text, 0.2, 0.8, "negative_unate", list(cases)) == base
    assert playback.rows_cache(text, 0.2, 0.8, "positive_unate", cases) != base
    renamed = [dataclasses.replace(cases[0], name="other_rise")] + cases[1:]
    assert playback.rows_cache(text, 0.2, 0.8, "negative_unate", renamed) != base
    flipped = [dataclasses.replace(cases[0], edge="fall" if cases[0].edge == "rise" else "rise")] + cases[1:]
    assert playback.rows_cache(text, 0.2, 0.8, "negative_unate", flipped) != base
    assert playback.rows_cache(text, 0.2, 0.8, "negative_unate", cases[:1]) != base
    reaches = {"in": (-0.6, 2.4), "out": (-0.6, 2.4)}
    judged = playback.rows_cache(text, 0.2, 0.8, "negative_unate", cases, reaches)
    assert judged != base
    assert playback.rows_cache(text, 0.2, 0.8, "negative_unate", cases, dict(reaches, out=(-0.35, 2.15))) != judged


# GATE

AC = {"in_from_in": 8e-15, "out_from_in": -2.7e-15, "out_from_out": 2.1e-15, "in_from_out": -0.84e-15}


def model_with(in_from_in):
    model = csm.Model("clkinv_4", "A", "Y", (), "negative_unate", "tt", 1.8, [], {}, {})
    if in_from_in is not None:
        model.meta["ac"] = {"table": dict(AC, in_from_in=in_from_in), "ac": AC, "vin": 0.9, "vout": 0.9}
        model.meta["ac_off"] = {"table": AC, "ac": AC, "vin": 1.25, "vout": -0.3}
    return model


def test_misses_name_the_ac_term_and_the_worst_case():
    passing = [row(), row(delay_share=0.9)]
    assert playback.misses(model_with(8.16e-15), passing) == []
    found = playback.misses(model_with(8.88e-15), passing + [row(slew_share=1.5, case="res_s3_l3_fall")])
    assert found[0] == "AC in_from_in +880.0 aF (+11.0 % of itself) at Vin 0.9 V, Vout 0.9 V (bound 10 % or 1 aF)"
    assert "1 of 3 playback cases miss, worst share 1.50 (res_s3_l3_fall)" in found[1]
    assert playback.misses(model_with(None), passing) == ["no AC point (ac)", "no AC point (ac_off)"]
    shifted = model_with(8.16e-15)
    shifted.meta["ac_off"]["table"] = dict(AC, out_from_out=AC["out_from_out"] * 1.2)
    assert "AC out_from_out +420.0 aF (+20.0 % of itself) at Vin 1.25 V, Vout -0.3 V" in playback.misses(shifted, passing)[0]


def test_left_out_model_moves_aside_and_is_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "BUILD", tmp_path)
    model = model_with({})
    path = csm.model_path("clkinv_4", "tt", model.name)
    path.parent.mkdir(parents=True)
    for name in ("A_Y.npz", "A_Y.sp", "A_Y.pull_down_iout.table"):
        (path.parent / name).write_text("x")
    playback.leave_out(model, path, ["4 of 122 playback cases miss"])
    assert sorted(item.name for item in path.parent.iterdir()) == ["left_out"]
    listed = playback.left_out("clkinv_4", "tt")
    assert listed == {"release2:csm:clkinv_4:tt:A_Y": "4 of 122 playback cases miss"}
    pending = tmp_path / "pending"
    pending.write_text("release2:csm:clkinv_4:ss:A_Y  reason\nfaults:pf_as_ff  reason\n")
    assert playback.pending_mismatch(listed, pending) == (["release2:csm:clkinv_4:tt:A_Y"],
                                                          ["release2:csm:clkinv_4:ss:A_Y"])


def test_bench_without_signoff_variables_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(csm.CsmError, match="SIGNOFF_CORNER"):
        playback.signoff_bench("clkinv_4")


# RUNS

@pytest.fixture(scope="module")
def inverter(inverter_model, tmp_path_factory):
    return inverter_model, behavioural.write(inverter_model, tmp_path_factory.mktemp("csm"))


def fastest(edge):
    cases = waveforms.read(playback.cases_path("clkinv_4"), cell="clkinv_4", corner="tt")
    return [case for case in cases if case.name == f"ramp_s0_l0_{edge}"]


def test_peak_outside_the_table_fails_the_case_and_keeps_its_figures(inverter, build, monkeypatch):
    model, path = inverter
    kit = Kit()
    inside = playback.play(model, behavioural.load(path), fastest("rise"), ngspice.header(TT, kit),
                           kit.subckt("clkinv_4"), kit, 0.2, 0.8)
    assert inside[0].outside == "" and not inside[0].fails()
    monkeypatch.setattr(csm, "REACH", 0.35)  # tables read as if from -0.35 to 2.15 V
    rows = playback.play(model, behavioural.load(path), fastest("rise"), ngspice.header(TT, kit),
                         kit.subckt("clkinv_4"), kit, 0.2, 0.8)
    assert "Y (Vout) reached" in rows[0].outside and rows[0].fails()
    assert rows[0].delay_m == inside[0].delay_m
    assert "1 of 1 playback cases leave the tables" in " ".join(playback.misses(
        dataclasses.replace(model, meta=dict(model.meta, ac=None, ac_off=None)), rows))


MEASURES = """meas tran delay trig v(drive) val=0.9 rise=1 targ v(out_t) val=0.9 fall=1
meas tran slew trig v(out_t) val=1.44 fall=1 targ v(out_t) val=0.36 fall=1
meas tran peak max v(out_t)
echo result delay $&delay
echo result slew $&slew
echo result peak $&peak
"""


def test_playback_figures_against_ngspice_measures(inverter, build):
    # the same deck, its transistor side measured by ngspice's own meas
    model, path = inverter
    kit = Kit()
    case = fastest("rise")
    arguments = (model, behavioural.load(path), case, ngspice.header(TT, kit), kit.subckt("clkinv_4"), kit)
    rows = playback.play(*arguments, 0.2, 0.8)
    deck = playback.deck(*arguments).replace("write result.raw", MEASURES + "write result.raw")
    measured = ngspice.run(deck, ["delay", "slew", "peak"])
    assert rows[0].delay_t == pytest.approx(measured["delay"][0], rel=0, abs=0.01e-12)
    assert rows[0].slew_t == pytest.approx(measured["slew"][0], rel=0, abs=0.01e-12)
    assert rows[0].overshoot_t_mv == pytest.approx((measured["peak"][0] - 1.8) * 1e3, rel=0, abs=0.01)
    assert rows[0].overshoot_t_mv > 300
    assert not rows[0].fails()


def test_step_rule_keeps_the_overshoot_of_the_fastest_ss_edge(build):
    # With the longest step at 1/2000 of the run, this case gave 319.9 mV in place
    # of 457.3 mV on the transistor side. The run is cut at 0.3 ns, past the peak.
    kit = Kit()
    corner = CORNERS["ss"]
    case = [case for case in waveforms.read(playback.cases_path("clkinv_4"), cell="clkinv_4", corner="ss")
            if case.name == "ramp_s0_l0_fall"][0]
    rule = min(case.stop / playback.POINTS, case.ramp_time / playback.STEPS_PER_RAMP)
    case = dataclasses.replace(case, stop=0.3e-9)
    peaks = {}
    for label, step in (("rule", rule), ("fine", case.ramp_time / 200)):
        deck = MEASURE_SS.format(header=ngspice.header(corner, kit), subckt=kit.subckt("clkinv_4"),
                                 source=playback.pwl(playback.source_points(case, corner.vdd)),
                                 load=f"{case.load:.6g}", step=f"{step:.4g}", stop=f"{case.stop:.6g}")
        peaks[label] = ngspice.run(deck, ["least"])["least"][0]
    assert peaks["fine"] < -0.4
    assert peaks["rule"] == pytest.approx(peaks["fine"], rel=0, abs=0.002)


MEASURE_SS = """* fastest ss edge, transistor side
{header}
{subckt}
vvpwr vpwr 0 1.6
vvgnd vgnd 0 0
vdrive drive 0 pwl({source})
xdut drive vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__clkinv_4
cload out 0 {load}
.control
tran {step} {stop} 0 {step}
meas tran least min v(out)
echo result least $&least
.endc
.end
"""


# FAILURE PATHS

def signoff_variables(monkeypatch, tmp_path, corner, vdd):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)


def test_model_without_cases_at_its_corner_fails(tmp_path):
    model = dataclasses.replace(model_with(None), corner="ss", vdd=1.6)
    subcircuit = tmp_path / "A_Y.sp"
    subcircuit.write_text("* stand-in\n")
    cases = waveforms.read(playback.cases_path("clkinv_4"), cell="clkinv_4", corner="tt")
    with pytest.raises(csm.CsmError, match=r"clkinv_4 A->Y \[none\] ss: no playback cases at ss"):
        playback.playback([(model, subcircuit)], cases, "", "", Kit(), parallel=False)


def test_rows_file_with_only_a_header_fails(tmp_path):
    path = playback.write_rows([row()], tmp_path / "rows.csv")
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(csm.CsmError, match="rows.csv holds no playback rows"):
        playback.read_rows(path)


def test_bench_with_signoff_vdd_unlike_the_corner_fails(monkeypatch, tmp_path):
    signoff_variables(monkeypatch, tmp_path, "tt", "1.6")
    with pytest.raises(csm.CsmError, match="signoff's vdd 1.6 is not corner tt's 1.8"):
        playback.signoff_bench("clkinv_4")


def test_bench_on_an_empty_csm_folder_fails(build, monkeypatch, tmp_path):
    signoff_variables(monkeypatch, tmp_path, "tt", "1.8")
    csm.model_path("clkinv_4", "tt", "x").parent.mkdir(parents=True)
    with pytest.raises(csm.CsmError, match="clkinv_4 tt: no CSM is written"):
        playback.signoff_bench("clkinv_4")


# SIGNOFF ROWS

CONFIGURATION = """include = "signoff/eccap.limits.toml"
name = "eccap"
[models]
no_liberty = "the spec rows judge the CSM playback"
[library]
cells = ["sky130_fd_sc_hd__nand3_1"]

"""


def place(build, corner, names, left_out=()):
    folder = build / "csm" / "nand3_1" / corner
    (folder / "left_out").mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / f"{name}.npz").write_text("x")
    for name in left_out:
        (folder / "left_out" / f"{name}.reason").write_text("3 of 122 playback cases miss\n")


def validates(tmp_path, entries):
    import subprocess
    from pathlib import Path
    path = tmp_path / "configuration.toml"
    path.write_text(CONFIGURATION + playback.toml_text(entries))
    root = Path(__file__).resolve().parents[2]
    result = subprocess.run(["signoff", "validate", str(path)], cwd=root, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_cell_with_no_written_model_has_no_playback_rows_and_its_configuration_validates(build, tmp_path):
    place(build, "tt", [], ["A_Y_B1C1", "B_Y_A1C1"])
    place(build, "ss", [], ["A_Y_B1C1"])
    entries = playback.signoff_entries("nand3_1", ["tt", "ss"])
    assert entries == {"bench": [], "spec": []}
    assert validates(tmp_path, entries) == (0, "The keys, types and limits are valid. No check was run.\n")


def test_rows_are_narrowed_to_the_written_corners_naming_the_left_out_rows(build, tmp_path):
    place(build, "tt", ["A_Y_B1C1"], ["C_Y_A1B1"])
    place(build, "ss", [], ["A_Y_B1C1", "B_Y_A1C1"])
    entries = playback.signoff_entries("nand3_1", ["tt", "ss"])
    assert [row["corners"] for row in entries["spec"]] == [["tt"], ["tt"], ["tt"]]
    assert entries["spec"][0]["reason"] == ("no model of nand3_1 is written at ss (ss: release2:csm:nand3_1:ss:A_Y_B1C1, "
                                            "release2:csm:nand3_1:ss:B_Y_A1C1)")
    assert entries["bench"][0]["command"] == ".venv/bin/python -m eccap.cli bench-playback nand3_1"
    assert validates(tmp_path, entries)[0] == 0


def test_rows_of_a_cell_written_at_every_corner_are_not_narrowed(build):
    place(build, "tt", ["A_Y_B1C1"])
    place(build, "ss", ["A_Y_B1C1"])
    assert all("corners" not in row for row in playback.signoff_entries("nand3_1", ["tt", "ss"])["spec"])


def test_clearing_the_written_models_of_one_pin_keeps_the_others(build):
    place(build, "tt", ["A_Y_B1C1", "C_Y_A1B1"])
    folder = build / "csm" / "nand3_1" / "tt"
    for name in ("A_Y_B1C1.sp", "C_Y_A1B1.sp"):
        (folder / name).write_text("x")
    assert playback.clear_written("nand3_1", "tt", pins=["C"]) == {"C_Y_A1B1"}
    assert sorted(path.name for path in folder.iterdir() if path.is_file()) == ["A_Y_B1C1.npz", "A_Y_B1C1.sp"]
    with pytest.raises(csm.CsmError, match="no written model to make again of pin C"):
        playback.clear_written("nand3_1", "tt", pins=["C"])


def test_clearing_the_written_models_keeps_the_left_out_ones_and_the_arcs(build):
    place(build, "tt", ["A_Y_B1C1"], ["C_Y_A1B1"])
    folder = build / "csm" / "nand3_1" / "tt"
    for name in ("A_Y_B1C1.sp", "A_Y_B1C1.pull_down_iout.table", "arcs.json", "left_out/C_Y_A1B1.npz"):
        (folder / name).write_text("x")
    assert playback.clear_written("nand3_1", "tt") == {"A_Y_B1C1"}
    assert sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*") if path.is_file()) == [
        "arcs.json", "left_out/C_Y_A1B1.npz", "left_out/C_Y_A1B1.reason"]
    with pytest.raises(csm.CsmError, match="no written model"):
        playback.clear_written("nand3_1", "tt")
