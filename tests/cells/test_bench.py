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
