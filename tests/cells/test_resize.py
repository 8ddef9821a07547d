import pytest

from eccap import ngspice
from eccap.cells import pincap
from eccap.cells.cell import Cell
from eccap.kit import CORNERS, Kit, KitError, Resize, device_line, subckt_in

TT = CORNERS["tt"]
CELLS = ["clkinv_4", "nand2_1", "nand3_1", "a21oi_2", "nor4_1", "mux2i_1"]
NAME = "eccap_nand3_1_resized"


def copy_lines(text):
    lines = text.splitlines()
    return lines[0].split(), [device_line(line, NAME) for line in lines[1:-1]], lines[-1]


@pytest.mark.parametrize("cell", CELLS)
def test_every_length_and_width_changes_and_the_nodes_stay(cell):
    kit = Kit()
    original = kit.transistors(cell)
    head, devices, end = copy_lines(pincap.build_netlist(cell, kit, resized=True))
    assert head == [".subckt", pincap.copy_name(cell)] + kit.ports(cell)
    assert end == ".ends"
    assert len(devices) == len(original)
    for before, after in zip(original, devices):
        assert (after.name, after.drain, after.gate, after.source, after.bulk, after.model) == \
            (before.name, before.drain, before.gate, before.source, before.bulk, before.model)
        assert after.l == pytest.approx(0.17, rel=1e-9, abs=0)
        assert after.w == pytest.approx(1.15 * before.w, rel=1e-9, abs=0)
        assert after.l != before.l and after.w != before.w


def test_resized_widths_are_the_model_sizes():
    kit = Kit()
    sizes = set()
    for cell in CELLS:
        _, devices, _ = copy_lines(pincap.build_netlist(cell, kit, resized=True))
        sizes |= {(device.flavour, round(device.w, 9), round(device.l, 9)) for device in devices}
    assert sizes == {("nfet_01v8", 0.483, 0.17), ("nfet_01v8", 0.7475, 0.17), ("pfet_01v8_hvt", 1.15, 0.17)}
    assert "w=483000u l=170000u" in pincap.build_netlist("clkinv_4", kit, resized=True)


def test_copy_is_not_a_kit_cell():
    kit = Kit()
    copy = pincap.build_netlist("nand3_1", kit, resized=True)
    with pytest.raises(KitError):
        subckt_in(copy, kit.cell_name("nand3_1"), "the copy")
    with pytest.raises(KitError):
        kit.subckt(pincap.copy_name("nand3_1"))


class RecordingTable:
    def __init__(self):
        self.sizes = []

    def at_size(self, w, l, quantities):
        self.sizes.append((w, l))
        return None


def test_cell_reads_the_resized_transistors():
    kit = Kit()
    tables = {"nfet_01v8": RecordingTable(), "pfet_01v8_hvt": RecordingTable()}
    cell = Cell("nand3_1", TT, kit, tables, resize=pincap.RESIZED)
    _, devices, _ = copy_lines(pincap.build_netlist("nand3_1", kit, resized=True))
    assert cell.transistors == devices
    for name, width in (("nfet_01v8", 0.7475), ("pfet_01v8_hvt", 1.15)):
        assert len(tables[name].sizes) == 3
        for w, l in tables[name].sizes:
            assert w == pytest.approx(width, rel=1e-12, abs=0)
            assert l == pytest.approx(0.17, rel=1e-12, abs=0)


GOOD = "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"


@pytest.mark.parametrize("line", [
    "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u",
    "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=2",
    "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=",
    "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=abc l=150000u",
    "X1 a_109_47# B a_193_47# sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
    "R1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
    "+ l=150000u",
])
def test_garbled_netlist_line_fails(line):
    text = f".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\n{GOOD}\n{line}\n.ends"
    with pytest.raises(KitError):
        Resize(0.17, 1.15).subckt(text, NAME)


@pytest.mark.parametrize("text", [
    "",
    f"{GOOD}\n.ends",
    f".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\n{GOOD}",
])
def test_garbled_subcircuit_fails(text):
    with pytest.raises(KitError):
        Resize(0.17, 1.15).subckt(text, NAME)


# BUILD AND BENCH
# Signoff writes the cell with comments and its name after .ends; the copy and the
# deck must not change with them, so that the bench reuses the build's runs.

def signoff_files(tmp_path, monkeypatch, netlist):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{ngspice.header(TT)}\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells)}.items():
        monkeypatch.setenv(name, value)


def signoff_netlist(kit, cell):
    full = kit.cell_name(cell)
    text = kit.subckt(cell).replace("\n.ends", f"\n\n.ends {full}")
    return f"* The cells of bench pincap_resized_{full}\n* {full}\n{text}\n\n******* EOF\n"


@pytest.mark.parametrize("resized", [False, True])
def test_bench_and_build_render_decks_of_one_key(tmp_path, monkeypatch, resized):
    kit = Kit()
    signoff_files(tmp_path, monkeypatch, signoff_netlist(kit, "nand3_1"))
    corner, bench_header, bench_netlist = pincap.signoff_inputs("nand3_1", kit, resized)
    build_netlist = pincap.build_netlist("nand3_1", kit, resized)
    if resized:
        assert bench_netlist == build_netlist
    subckt = pincap.copy_name("nand3_1") if resized else kit.cell_name("nand3_1")
    ports = kit.ports("nand3_1")

    def deck(header, netlist):
        return pincap.direct_deck(subckt, ports, "Y", corner, "C", "rise", {"A": 1, "B": 1}, header, netlist,
                                  2e-11, 5e-16)

    assert ngspice.cache_key(deck(ngspice.header(TT), build_netlist)) == \
        ngspice.cache_key(deck(bench_header, bench_netlist))


def test_bench_copy_from_a_garbled_netlist_fails(tmp_path, monkeypatch):
    kit = Kit()
    garbled = signoff_netlist(kit, "nand3_1").replace("l=150000u\nX2", "\nX2")
    signoff_files(tmp_path, monkeypatch, garbled)
    with pytest.raises(KitError, match="cannot read the device line"):
        pincap.signoff_inputs("nand3_1", kit, resized=True)


def test_bench_copy_without_the_cell_fails(tmp_path, monkeypatch):
    kit = Kit()
    signoff_files(tmp_path, monkeypatch, signoff_netlist(kit, "nand2_1"))
    with pytest.raises(KitError, match="nand3_1 not found in cells.spice"):
        pincap.signoff_inputs("nand3_1", kit, resized=True)


def test_bench_without_its_netlist_file_fails(tmp_path, monkeypatch):
    kit = Kit()
    signoff_files(tmp_path, monkeypatch, "")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nokit.spice"))
    with pytest.raises(FileNotFoundError):
        pincap.signoff_inputs("nand3_1", kit, resized=True)


# THE COPY IN NGSPICE

def test_resized_copy_runs_and_scales_the_pin_charge(build):
    """clkinv_4 at tt: between W x 1.15 (overlap) and W x L x 1.30 (channel)."""
    kit = Kit()
    slew, load = pincap.reference_slew_and_load(kit, "clkinv_4", TT)
    lower, upper = kit.slew_thresholds(TT)
    measured = {}
    for resized in (False, True):
        subckt = pincap.copy_name("clkinv_4") if resized else kit.cell_name("clkinv_4")
        deck = pincap.direct_deck(subckt, kit.ports("clkinv_4"), "Y", TT, "A", "rise", {}, ngspice.header(TT),
                                  pincap.build_netlist("clkinv_4", kit, resized), slew / (upper - lower), load)
        measured[resized] = pincap.metered(deck, TT.vdd)
    for edge in pincap.EDGES:
        ratio = measured[True][edge] / measured[False][edge]
        assert 1.15 < ratio < 1.15 * 0.17 / 0.15
