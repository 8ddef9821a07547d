import pytest

from eccap import ngspice
from eccap.kit import CORNERS, Kit, KitError, spice_number

PFET = """xm1 d g s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vd d 0 -0.9
vg g 0 -1.2
vs s 0 0
vb b 0 0.2
.control
op
let ids = -i(vd)
let cgg = @m.xm1.msky130_fd_pr__pfet_01v8_hvt[cgg]
echo result id $&ids
echo result cgg $&cgg
.endc
.end
"""


def test_copied_section_gives_the_operating_point_of_lib(build):
    kit = Kit()
    copied = f"* copied tt\n{ngspice.header(CORNERS['tt'], kit)}\n{PFET}"
    library = f"* lib tt\n.lib {kit.model_lib} tt\n.option seed=1\n.temp 25\n{PFET}"
    first = ngspice.run(copied, ["id", "cgg"], use_cache=False)
    second = ngspice.run(library, ["id", "cgg"], use_cache=False)
    assert first["id"][0] < -1e-6
    assert first["id"][0] == pytest.approx(second["id"][0], rel=1e-6, abs=0)
    assert first["cgg"][0] == pytest.approx(second["cgg"][0], rel=1e-6, abs=0)


def test_tt_is_not_tt_mm():
    kit = Kit()
    typical = kit.section("tt")
    mismatch = kit.section("tt_mm")
    assert ".param MC_MM_SWITCH=0" in typical
    assert ".param MC_MM_SWITCH=1" in mismatch
    assert len([line for line in typical if line.startswith(".param")]) == 5


def test_missing_section_fails():
    with pytest.raises(KitError, match="section 'nokit' not found"):
        Kit().section("nokit")


def test_missing_kit_fails():
    with pytest.raises(KitError, match="kit nokit not found"):
        Kit("nokit")


def test_missing_cell_fails():
    with pytest.raises(KitError, match="cell nokit not found"):
        Kit().subckt("nokit")


def test_cell_transistors_and_sizes():
    devices = Kit().transistors("nand3_1")
    assert len(devices) == 6
    widths = sorted({(device.flavour, device.w) for device in devices})
    assert widths == [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)]
    assert all(device.l == pytest.approx(0.15, rel=1e-6, abs=0) for device in devices)


def test_spice_numbers():
    assert spice_number("1e+06u") == pytest.approx(1.0, rel=1e-6, abs=0)
    assert spice_number("150000u") == pytest.approx(0.15, rel=1e-6, abs=0)
    assert spice_number("2.5meg") == pytest.approx(2.5e6, rel=1e-6, abs=0)
    with pytest.raises(KitError):
        spice_number("w1")


def test_index_grid_of_a_cell():
    slews, loads = Kit().index_grid("clkinv_4", CORNERS["ss"])
    assert len(slews) == 7 and slews[-1] == pytest.approx(5e-9, rel=1e-6, abs=0)
    assert loads[0] == pytest.approx(0.5e-15, rel=1e-6, abs=0)


BIN_EDGE = """* pfet_01v8_hvt across its W 1.0 um bin edge
{header}
xnarrow dnarrow g 0 0 sky130_fd_pr__pfet_01v8_hvt w=0.999 l=0.15
xedge dedge g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xwide dwide g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.001 l=0.15
vnarrow dnarrow 0 -1.8
vedge dedge 0 -1.8
vwide dwide 0 -1.8
vg g 0 -1.8
.control
op
let narrow = -i(vnarrow)
let edge = -i(vedge)
let wide = -i(vwide)
echo result narrow $&narrow
echo result edge $&edge
echo result wide $&wide
.endc
.end
"""
WIDTHS = {"narrow": 0.999, "edge": 1.0, "wide": 1.001}


def test_pfet_hvt_id_is_continuous_across_its_w_bin_edge(build):
    deck = BIN_EDGE.format(header=ngspice.header(CORNERS["tt"]))
    result = ngspice.run(deck, list(WIDTHS), use_cache=False)
    currents = [result[name][0] for name in WIDTHS]
    for current in currents:
        assert -300e-6 < current < -30e-6
    for first, second in zip(currents, currents[1:]):
        assert second == pytest.approx(first, rel=0.002, abs=0)
    # W itself steps 0.1 %, so per um of width a jump at the edge shows more plainly
    per_width = [current / width for current, width in zip(currents, WIDTHS.values())]
    for first, second in zip(per_width, per_width[1:]):
        assert second == pytest.approx(first, rel=0.001, abs=0)
