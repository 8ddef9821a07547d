import os
from pathlib import Path

import numpy as np
import pytest

from eccap import ngspice
from eccap.cells import pincap
from eccap.kit import CORNERS, Kit

# Copies of the header and netlist files that signoff 1.6c wrote for the bench
# pincap_sky130_fd_sc_hd__clkinv_4, as its benches include them.
FIXTURES = Path(__file__).parent / "fixtures" / "signoff"


def signoff_file(folder, name):
    # signoff writes the kit's absolute paths, so the copy is pointed at this machine's kit
    text = (FIXTURES / name).read_text().replace("/opt/pdk/", os.environ["PDK_ROOT"].rstrip("/") + "/")
    path = folder / name
    path.write_text(text)
    return path


def pin_deck(header, netlist, corner):
    kit = Kit()
    lower, upper = kit.slew_thresholds(corner)
    slew, load = pincap.reference_slew_and_load(kit, "clkinv_4", corner)
    return pincap.direct_deck(kit.cell_name("clkinv_4"), kit.ports("clkinv_4"), "Y", corner, "A", "rise", {},
                              header, netlist, slew / (upper - lower), load)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_bench_deck_on_signoff_files_has_the_key_of_the_own_deck(tmp_path, name):
    corner = CORNERS[name]
    own = pin_deck(ngspice.header(corner), Kit().subckt("clkinv_4"), corner)
    bench = pin_deck(f".include {signoff_file(tmp_path, f'header.{name}.spice')}",
                     f".include {signoff_file(tmp_path, 'cells.clkinv_4.spice')}", corner)
    assert ngspice.cache_key(bench) == ngspice.cache_key(own)


def test_other_corner_or_temperature_changes_the_key(tmp_path):
    tt = CORNERS["tt"]
    netlist = f".include {signoff_file(tmp_path, 'cells.clkinv_4.spice')}"
    typical = pin_deck(f".include {signoff_file(tmp_path, 'header.tt.spice')}", netlist, tt)
    slow_models = pin_deck(ngspice.header(tt, section="ss"), netlist, tt)
    hotter = pin_deck(ngspice.header(tt).replace(".temp 25", ".temp 26"), netlist, tt)
    keys = {ngspice.cache_key(deck) for deck in (typical, slow_models, hotter)}
    assert len(keys) == 3


def test_comments_blank_lines_trailing_spaces_and_ends_names_leave_the_key():
    deck = "* title\n.subckt load a\nr1 a 0 1k\n.ends\nx1 a load\nv1 a 0 1\n.end\n"
    same = "* other title\n\n.subckt load a\nr1 a 0 1k   \n.ends load\n* note\nx1 a load\nv1 a 0 1\n.end\n"
    assert ngspice.cache_key(same) == ngspice.cache_key(deck)
    assert ngspice.cache_key(deck.replace("1k", "2k")) != ngspice.cache_key(deck)


def test_lines_moved_into_an_included_file_leave_the_key(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a 0 1k\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\nv1 a 0 1\n")
    assert ngspice.cache_key(".include outer.spice\n.end\n", tmp_path) == \
        ngspice.cache_key("r1 a 0 1k\nv1 a 0 1\n.end\n")


def test_changed_nested_file_changes_the_key_of_a_reused_chain(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a 0 1k\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\n")
    deck = ".include outer.spice\n.end\n"
    before = ngspice.cache_key(deck, tmp_path)
    (tmp_path / "inner.spice").write_text("r1 a 0 1.5k\n")
    assert ngspice.cache_key(deck, tmp_path) != before


@pytest.mark.parametrize("files, deck, message", [
    ({}, ".include none.spice\n", "does not exist"),
    ({"a.spice": ".include b.spice\n", "b.spice": ".include a.spice\n"}, ".include a.spice\n", "includes itself"),
    ({"a.spice": "r1 a 0 1k\n"}, ".include a.spice extra\n", "cannot read the include line"),
])
def test_missing_circular_or_garbled_include_fails(tmp_path, files, deck, message):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.cache_key(deck, tmp_path)


OPERATING_POINT = """* nfet_01v8 operating point
{header}
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vd d 0 0.9
vg g 0 1.1
.control
op
let current = -i(vd)
echo result current $&current
.endc
.end
"""


def test_bench_deck_hits_the_entry_of_the_own_deck(build, tmp_path, monkeypatch):
    tt = CORNERS["tt"]
    first = ngspice.run(OPERATING_POINT.format(header=ngspice.header(tt)), ["current"])
    assert first["current"][0] > 1e-5

    def refused(*arguments, **options):
        raise AssertionError("ngspice was started for a deck whose entry is cached")

    monkeypatch.setattr(ngspice.subprocess, "run", refused)
    header = signoff_file(tmp_path, "header.tt.spice")
    second = ngspice.run(OPERATING_POINT.format(header=f".include {header}"), ["current"])
    assert np.array_equal(first["current"], second["current"])


def test_fixture_headers_are_the_section_bodies_with_seed_temperature_and_vdd(tmp_path):
    for name in ("tt", "ss"):
        own = ngspice.canonical(ngspice.header(CORNERS[name]))
        copied = ngspice.canonical(f".include {signoff_file(tmp_path, f'header.{name}.spice')}")
        assert copied == own
        assert own.endswith(f".param vdd={CORNERS[name].vdd:g}")
