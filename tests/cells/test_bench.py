import pytest

from eccap import ngspice
from eccap.cells import bench
from eccap.kit import CORNERS, Kit, KitError

TT = CORNERS["tt"]


def test_clkinv_4_output_splits_into_one_terminal_per_network():
    flat = bench.flatten("clkinv_4", "A", ())
    devices = [line.split() for line in flat.lines if line.startswith("x")]
    assert len(devices) == 10
    for words in devices:
        terminal = "out_pd" if "nfet" in words[5] else "out_pu"
        assert terminal in (words[1], words[3])
        assert "out" not in (words[1], words[3])
    assert "vout_pd out_pd out 0" in flat.lines
    assert "vout_pu out_pu out 0" in flat.lines


def test_nand3_1_stack_nodes_belong_to_the_pull_down():
    flat = bench.flatten("nand3_1", "C", (("A", 1), ("B", 1)))
    assert flat.networks["pull_down"].internal == ("a_109_47#", "a_193_47#")
    assert flat.networks["pull_up"].internal == ()
    assert len(flat.networks["pull_down"].transistors) == 3
    assert flat.node("a_193_47#") == "n_a_193_47"
    assert flat.node("a_109_47#") == "n_a_109_47"


def test_device_in_neither_network_fails_by_name():
    kit = Kit()
    transistors = kit.transistors("clkinv_4")
    stray = transistors[0].__class__("X99", "n1", "A", "VGND", "VNB", transistors[2].model, 0.42, 0.15)
    with pytest.raises(bench.BenchError, match="X99"):
        bench.networks("clkinv_4", transistors + [stray], "Y")


@pytest.mark.parametrize("pin, state, message", [
    ("Q", (("B", 1), ("C", 1)), "not an input"),
    ("Y", (("A", 1), ("B", 1)), "not an input"),
    ("A", (("B", 1),), "side state"),
    ("A", (("B", 1), ("C", 1), ("D", 0)), "side state"),
])
def test_wrong_pin_or_side_state_fails(pin, state, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.flatten("nand3_1", pin, state)


def test_missing_cell_fails_by_name():
    with pytest.raises(KitError, match="nocell"):
        bench.flatten("nocell", "A", ())


# SECOND SIMULATION
# The network currents of the split bench against the output current of the kit's
# own subcircuit, at one bias inside the switching region.
SPLIT = """* split bench at one bias
{header}
{devices}
vout out 0 {vout}
vin in 0 {vin}
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
.control
op
let total = i(vout_pd) + i(vout_pu)
echo result total $&total
.endc
.end
"""
PLAIN = """* kit subcircuit at the same bias
{header}
{subckt}
xdut in vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__clkinv_4
vout out 0 {vout}
vin in 0 {vin}
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
.control
op
let total = i(vout)
echo result total $&total
.endc
.end
"""


def test_network_currents_add_up_to_the_cell_output_current(build):
    kit = Kit()
    header = ngspice.header(TT, kit)
    flat = bench.flatten("clkinv_4", "A", (), kit)
    split = ngspice.run(SPLIT.format(header=header, devices="\n".join(flat.lines), vin=0.8, vout=1.0), ["total"])
    plain = ngspice.run(PLAIN.format(header=header, subckt=kit.subckt("clkinv_4"), vin=0.8, vout=1.0), ["total"])
    assert abs(plain["total"][0]) > 1e-5
    assert split["total"][0] == pytest.approx(plain["total"][0], rel=1e-4, abs=0)


# SEGMENTS

@pytest.mark.parametrize("cell, pin, state, pull_down, pull_up", [
    ("clkinv_4", "A", (), None, None),
    ("nand2_1", "B", (("A", 1),), [("out", "n_a_113_47"), ("in", "n_a_113_47")], None),
    ("nand2_1", "A", (("B", 1),), [("in", "out", "n_a_113_47"), ("n_a_113_47",)], None),
    ("nand3_1", "C", (("A", 1), ("B", 1)),
     [("out", "n_a_193_47"), ("n_a_109_47", "n_a_193_47"), ("in", "n_a_109_47")], None),
    ("a21oi_2", "A2", (("A1", 1), ("B1", 0)),
     [("out", "n_a_114_47"), ("out",), ("in", "n_a_114_47")],
     [("out", "n_a_27_297"), ("n_a_27_297",), ("in", "n_a_27_297")]),
])
def test_network_with_series_nodes_is_cut_into_segments(cell, pin, state, pull_down, pull_up):
    flat = bench.flatten(cell, pin, state)
    for network, expected in (("pull_down", pull_down), ("pull_up", pull_up)):
        found = flat.segments(network)
        assert (None if found is None else [segment.coordinates for segment in found]) == expected


def test_finger_nodes_become_one_node_of_the_bench():
    flat = bench.flatten("a21oi_2", "A2", (("A1", 1), ("B1", 0)))
    assert flat.node("a_114_47#") == flat.node("a_285_47#") == "n_a_114_47"
    assert not any("a_285" in line for line in flat.lines)
    fingers = [segment for segment in flat.segments("pull_down") if segment.coordinates == ("in", "n_a_114_47")]
    assert [t.name for t in fingers[0].transistors] == ["X0", "X9"]


def test_nodes_whose_devices_differ_are_not_merged():
    kit = Kit()
    transistors = kit.transistors("nand2_1")
    wider = [t.__class__(t.name, t.drain, t.gate, t.source, t.bulk, t.model, t.w * 2, t.l) for t in transistors
             if t.name == "X3"]
    twin = [t.__class__("X9", t.drain.replace("a_113_47#", "a_200_47#"), t.gate,
                        t.source.replace("a_113_47#", "a_200_47#"), t.bulk, t.model, t.w, t.l)
            for t in transistors if t.name in ("X2",)]
    other = [t.__class__("X8", "a_200_47#", t.gate, t.source, t.bulk, t.model, t.w, t.l)
             for t in wider]
    found = bench.networks("nand2_1", transistors + twin + other, "Y")["pull_down"]
    assert found.twins == () and found.internal == ("a_113_47#", "a_200_47#")


FINGERS = """* a21oi_2 with A1 high and B1 low, its finger nodes free
{header}
{subckt}
xdut a1 a2 b1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a21oi_2
va1 a1 0 1.8
vb1 b1 0 0
va2 a2 0 0
vy y 0 0.9
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
.control
dc va2 0 1.8 0.05
let gap = abs(v(xdut.a_114_47#) - v(xdut.a_285_47#))
let widest = maximum(gap)
let lowest = minimum(v(xdut.a_114_47#))
let highest = maximum(v(xdut.a_114_47#))
echo result widest $&widest
echo result lowest $&lowest
echo result highest $&highest
.endc
.end
"""


def test_finger_nodes_stay_together_in_a_free_dc_run(build):
    kit = Kit()
    result = ngspice.run(FINGERS.format(header=ngspice.header(TT, kit), subckt=kit.subckt("a21oi_2")),
                         ["widest", "lowest", "highest"])
    assert result["highest"][0] - result["lowest"][0] > 0.3   # the nodes move with A2
    assert result["widest"][0] < 1e-3
