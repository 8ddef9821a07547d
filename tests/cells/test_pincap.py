import pytest

from eccap import ngspice
from eccap.cells import pincap
from eccap.cells.cell import Cell
from eccap.devices.table import DeviceTable
from eccap.kit import CORNERS, Kit

TT = CORNERS["tt"]


def row(predicted, direct):
    return pincap.Row("sky130_fd_sc_hd__nand3_1", "tt", "A", "rise", "B=1 C=1", predicted, direct)


@pytest.mark.parametrize("direct, inside, outside", [
    (2.0, 2.0999, 2.1001),     # 5 % of 2 fF is 0.1 fF
    (0.5, 0.5499, 0.5501),     # 5 % of 0.5 fF is below 0.05 fF
    (-2.0, -2.0999, -2.1001),  # the allowance takes the magnitude
])
def test_allowance_just_inside_and_just_past(direct, inside, outside):
    assert row(inside, direct).share < 1
    assert row(outside, direct).share > 1
    assert row(2 * direct - inside, direct).share < 1
    assert row(2 * direct - outside, direct).share > 1


def test_worst_is_taken_in_either_order():
    small, large = row(2.01, 2.0), row(1.95, 2.0)
    assert pincap.worst([small, large]) is large
    assert pincap.worst([large, small]) is large


@pytest.mark.parametrize("direct", [float("nan"), None, float("inf")])
def test_missing_direct_value_fails(direct):
    with pytest.raises(pincap.PinChargeError):
        row(2.0, direct).share
    with pytest.raises(pincap.PinChargeError):
        pincap.worst([row(2.0, 2.0), row(2.0, direct)])


def test_no_rows_fails():
    with pytest.raises(pincap.PinChargeError):
        pincap.worst([])


def test_garbled_direct_result_fails(build):
    deck = "* direct\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho result charge 3.1e-15fF\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, ["charge", "out_final"])


def test_bench_without_signoff_variables_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(pincap.PinChargeError, match="SIGNOFF_CORNER"):
        pincap.signoff_bench("clkinv_4")


# HAND CALCULATION
OP_DECK = """* clkinv_4 devices at the two settled states
{header}
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp d g vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vdd vdd 0 1.8
vg g 0 {vg}
vd d 0 {vd}
.control
op
{prints}
.endc
.end
"""
NAMES = {"n": "m.xn.msky130_fd_pr__nfet_01v8", "p": "m.xp.msky130_fd_pr__pfet_01v8_hvt"}


def device_charges(vg, vd):
    prints = []
    for key, device in NAMES.items():
        for quantity in ("qg", "cgso", "cgdo"):
            prints.append(f"let {key}_{quantity} = @{device}[{quantity}]")
            prints.append(f"echo result {key}_{quantity} $&{key}_{quantity}")
    deck = OP_DECK.format(header=ngspice.header(TT), vg=vg, vd=vd, prints="\n".join(prints))
    values = ngspice.run(deck, [f"{k}_{q}" for k in NAMES for q in ("qg", "cgso", "cgdo")], use_cache=False)
    return {name: value[0] for name, value in values.items()}


def test_clkinv_4_pin_charge_against_a_hand_calculation(small_tables):
    """Gate charge from BSIM4's operating points at input low and high, with cgso and cgdo times their voltages added."""
    vdd = 1.8
    low, high = device_charges(0, vdd), device_charges(vdd, 0)
    # nfet: source at ground, so Vgs = Vg and Vgd = Vg - Vd
    n_low = low["n_qg"] + low["n_cgdo"] * (0 - vdd)
    n_high = high["n_qg"] + (high["n_cgso"] + high["n_cgdo"]) * vdd
    # pfet: ngspice gives its intrinsic charge with an nfet's sign; source at vdd
    p_low = -low["p_qg"] + low["p_cgso"] * (0 - vdd) + low["p_cgdo"] * (0 - vdd)
    p_high = -high["p_qg"] + high["p_cgdo"] * (vdd - 0)
    devices = Kit().transistors("clkinv_4")
    count_n = sum(d.flavour == "nfet_01v8" for d in devices)
    count_p = sum(d.flavour == "pfet_01v8_hvt" for d in devices)
    assert (count_n, count_p) == (4, 6)
    hand = (count_n * (n_high - n_low) + count_p * (p_high - p_low)) / vdd

    tables = {name: DeviceTable.find(name, TT, small_tables) for name in ("nfet_01v8", "pfet_01v8_hvt")}
    cell = Cell("clkinv_4", TT, tables=tables)
    rise = pincap.predict(cell, "A", "rise", {})
    fall = pincap.predict(cell, "A", "fall", {})
    assert 8e-15 < hand < 10e-15
    assert rise == pytest.approx(hand, rel=0.01, abs=0)
    assert fall == pytest.approx(hand, rel=0.01, abs=0)


def test_nand3_1_sensitising_states(small_tables):
    tables = {name: DeviceTable.find(name, TT, small_tables) for name in ("nfet_01v8", "pfet_01v8_hvt")}
    cell = Cell("nand3_1", TT, tables=tables)
    assert cell.inputs == ["A", "B", "C"] and cell.output == "Y"
    assert cell.sensitising_states("A") == [{"B": 1, "C": 1}]
    assert cell.sensitising_states("C") == [{"A": 1, "B": 1}]
    assert cell.logic({"A": 1, "B": 1, "C": 1}) == 0
    assert cell.logic({"A": 1, "B": 0, "C": 1}) == 1


def test_nodes_held_only_by_leakage_settle(small_tables):
    """nor4_1 with A and D high: three pull-up stack nodes float, held only by leakage."""
    tables = {name: DeviceTable.find(name, TT, small_tables) for name in ("nfet_01v8", "pfet_01v8_hvt")}
    cell = Cell("nor4_1", TT, tables=tables)
    voltages = cell.solve({"A": 1.8, "B": 0.0, "C": 0.0, "D": 1.8})
    assert voltages["Y"] < 0.01
    for node in cell.internal:
        assert 0.0 <= voltages[node] <= 1.8
        assert abs(cell._node_current(node, voltages)) < 1e-14


def test_simple_prediction_against_a_hand_calculation(small_tables):
    """clkinv_4 rising: each device goes from cutoff to linear or back, its drain swings twice."""
    from eccap.devices import capmodel
    tables = {name: DeviceTable.find(name, TT, small_tables) for name in ("nfet_01v8", "pfet_01v8_hvt")}
    cell = Cell("clkinv_4", TT, tables=tables)
    n = capmodel.Parameters(co=0.25e-9, co_bulk=0.05e-9, cox=8e-3, delta_l=0.02e-6)
    p = capmodel.Parameters(co=0.08e-9, co_bulk=0.03e-9, cox=7.5e-3, delta_l=0.01e-6)
    parameters = {"nfet_01v8": n, "pfet_01v8_hvt": p}
    vdd = 1.8

    def device(values, w):
        overlap = values.co * w * 1e-6
        channel = values.cox * w * 1e-6 * (0.15e-6 - values.delta_l)
        bulk = values.co_bulk * 0.15e-6
        # source side swings vdd, drain side 2 vdd (Miller), bulk side vdd
        cgs = (overlap + overlap + channel / 2) / 2
        cgd = (overlap + overlap + channel / 2) / 2
        cgb = (bulk + channel + bulk) / 2
        return cgs * vdd + cgd * 2 * vdd + cgb * vdd

    hand = (4 * device(n, 0.42) + 6 * device(p, 1.0)) / vdd
    assert pincap.simple_predict(cell, "A", "rise", {}, parameters) == pytest.approx(hand, rel=1e-3, abs=0)
    assert pincap.simple_predict(cell, "A", "fall", {}, parameters) == pytest.approx(hand, rel=1e-3, abs=0)


def test_simple_prediction_needs_the_fit(small_tables):
    tables = {name: DeviceTable.find(name, TT, small_tables) for name in ("nfet_01v8", "pfet_01v8_hvt")}
    cell = Cell("clkinv_4", TT, tables=tables)
    with pytest.raises(pincap.PinChargeError, match="capfit"):
        pincap.simple_predict(cell, "A", "rise", {}, {})


@pytest.mark.parametrize("capacitance, swing", [(2e-15, 1.8), (0.5e-15, -1.6)])
def test_pin_current_left_at_the_end_just_inside_and_just_past(capacitance, swing):
    limit = pincap.SETTLED_SHARE * pincap.allowance(capacitance) * abs(swing) / pincap.SETTLE
    pincap.check_settled(0.999 * limit, capacitance, swing)
    pincap.check_settled(-0.999 * limit, capacitance, swing)
    with pytest.raises(pincap.PinChargeError):
        pincap.check_settled(1.001 * limit, capacitance, swing)
    with pytest.raises(pincap.PinChargeError):
        pincap.check_settled(-1.001 * limit, capacitance, swing)


@pytest.mark.parametrize("current", [None, float("nan")])
def test_pin_current_missing_fails(current):
    with pytest.raises(pincap.PinChargeError):
        pincap.check_settled(current, 2e-15, 1.8)


# CHARGE METER
CAPACITOR = """.subckt capacitor A VGND VNB VPB VPWR Y
c1 A {rail} 10f
r1 Y VGND 1k
.ends"""


PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("rail", ["VGND", "VPWR"])
@pytest.mark.parametrize("first", ["rise", "fall"])
def test_charge_meter_reads_a_plain_capacitor_at_both_edges(build, first, rail):
    # the resistor gives the output a DC path, without which the operating point is singular
    netlist = CAPACITOR.format(rail=rail)
    deck = pincap.direct_deck("capacitor", PORTS, "Y", TT, "A", first, {}, "", netlist, 100e-12, 0.5e-15)
    measured = pincap.metered(deck, TT.vdd, first)
    assert measured["rise"] == pytest.approx(10e-15, rel=0.005, abs=0)
    assert measured["fall"] == pytest.approx(10e-15, rel=0.005, abs=0)


def test_direct_deck_takes_both_edges_in_one_run():
    netlist = CAPACITOR.format(rail="VGND")
    rising = pincap.direct_deck("capacitor", PORTS, "Y", TT, "A", "rise", {}, "", netlist, 100e-12, 0.5e-15)
    falling = pincap.direct_deck("capacitor", PORTS, "Y", TT, "A", "fall", {}, "", netlist, 100e-12, 0.5e-15)
    assert "pwl(0 0 1e-09 0 1.1e-09 1.8 0.000100001 1.8 0.0001000011 0)" in rising
    assert "pwl(0 1.8 1e-09 1.8 1.1e-09 0 0.000100001 0 0.0001000011 1.8)" in falling
    assert "tran 5e-12 0.0002 0 1e-07" in rising
    assert "find v(meter) at=0.0001\n" in rising and "find v(meter) at=0.0002\n" in rising
    with pytest.raises(pincap.PinChargeError, match="not 'up'"):
        pincap.direct_deck("capacitor", PORTS, "Y", TT, "A", "up", {}, "", netlist, 100e-12, 0.5e-15)


# SETTLE CHECK AT THE END OF EACH WINDOW
def fake_run(monkeypatch, **values):
    def run(deck, vectors, folder=None):
        results = {"charge_first": -1.8e-15, "charge_second": 1.8e-15, "pin_first": 0.0, "pin_second": 0.0,
                   **values}
        return {name: [results[name]] for name in vectors}
    monkeypatch.setattr(pincap.ngspice, "run", run)


@pytest.mark.parametrize("first, rise, fall", [("rise", 2e-15, 1e-15), ("fall", 1e-15, 2e-15)])
def test_both_windows_read_apart(monkeypatch, first, rise, fall):
    sign = 1 if first == "rise" else -1
    fake_run(monkeypatch, charge_first=-3.6e-15 * sign, charge_second=1.8e-15 * sign)
    measured = pincap.metered("* deck", 1.8, first)
    assert measured["rise"] == pytest.approx(rise, rel=1e-9, abs=0)
    assert measured["fall"] == pytest.approx(fall, rel=1e-9, abs=0)


@pytest.mark.parametrize("window, edge", [("first", "rise"), ("second", "fall")])
def test_pin_current_left_at_the_end_of_either_window_fails(monkeypatch, window, edge):
    # 1 fF over 1.8 V: the allowance is 0.05 fF, a tenth of it over 100 us is 90 pA
    limit = pincap.SETTLED_SHARE * pincap.ABSOLUTE_BOUND * 1.8 / pincap.SETTLE
    fake_run(monkeypatch, **{f"pin_{window}": 0.999 * limit})
    pincap.metered("* deck", 1.8)
    fake_run(monkeypatch, **{f"pin_{window}": -1.001 * limit})
    with pytest.raises(pincap.PinChargeError, match=f"end of the {edge} window"):
        pincap.metered("* deck", 1.8)


@pytest.mark.parametrize("name", ["charge_first", "charge_second", "pin_first", "pin_second"])
def test_a_window_without_a_number_fails(monkeypatch, name):
    fake_run(monkeypatch, **{name: float("nan")})
    with pytest.raises(pincap.PinChargeError):
        pincap.metered("* deck", 1.8)


# SOURCE CURRENT ACROSS VDS = 0
TERMINAL_DECK = """* nfet_01v8 terminal currents
{header}
xm1 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vd d 0 {vds}
vg g 0 {vgs}
vs s 0 0
vb b 0 {vbs}
.control
op
let drain = -i(vd)
let source = -i(vs)
echo result drain $&drain
echo result source $&source
.endc
.end
"""


def terminal_currents(vgs, vds, vbs):
    deck = TERMINAL_DECK.format(header=ngspice.header(TT), vgs=vgs, vds=vds, vbs=vbs)
    result = ngspice.run(deck, ["drain", "source"], use_cache=False)
    return result["drain"][0], result["source"][0]


# An off device with 1.1 V of reverse body bias. gmin across each junction carries
# about 1.1 pA into both channel terminals and the channel next to nothing, so Is
# and -Id have opposite signs. The table holds the junctions' part apart from the
# channel's, so the leakage does not pass through zero between the columns either
# side of Vds = 0.
@pytest.mark.parametrize("vds", [0.012, -0.012, 0.005, -0.005])
def test_table_source_current_across_zero_vds_is_the_source_terminal(small_tables, build, vds):
    vgs, vbs = 0.0, -1.1
    sized = DeviceTable.find("nfet_01v8", TT, small_tables).at_size(0.65, 0.15, ["id", "is"])
    drain, source = terminal_currents(vgs, vds, vbs)
    assert source > 0.5e-12 and -drain < -0.5e-12
    assert sized.value("is", vgs, vds, vbs) == pytest.approx(source, rel=0.1, abs=0)
    assert -sized.value("id", vgs, vds, vbs) != pytest.approx(source, rel=0.1, abs=0)


def test_direct_run_waits_for_the_stack_node_of_nand3_1(small_tables, build, monkeypatch):
    """C falling at tt: cut at 2 ns the stack node has not settled, at 100 us the run meets the DC prediction."""
    kit = Kit()
    tables = {name: DeviceTable.find(name, TT, small_tables) for name in ("nfet_01v8", "pfet_01v8_hvt")}
    cell = Cell("nand3_1", TT, kit, tables)
    state = {"A": 1, "B": 1}
    predicted = pincap.predict(cell, "C", "fall", state)
    slew, load = pincap.reference_slew_and_load(kit, "nand3_1", TT)

    def direct():
        return pincap.direct(cell, "C", state, ngspice.header(TT), kit.subckt("nand3_1"), slew, load)["fall"]

    settled = direct()
    monkeypatch.setattr(pincap, "SETTLE", 2e-9)
    cut = direct()
    assert abs(settled - predicted) < 0.01e-15
    assert abs(cut - predicted) > 0.02e-15


# A PIN THAT NEVER SWITCHES THE OUTPUT
# An inverter on A, and B on a device whose channel sits on VGND at both ends
DEAD_INPUT = """.subckt sky130_fd_sc_hd__dead_input A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends"""


class DeadInputKit(Kit):
    def subckt(self, cell):
        return DEAD_INPUT


def test_pin_without_a_sensitising_state_fails_by_name(small_tables, monkeypatch):
    tables = {name: DeviceTable.find(name, TT, small_tables) for name in ("nfet_01v8", "pfet_01v8_hvt")}
    kit = DeadInputKit()
    cell = Cell("dead_input", TT, kit, tables)
    assert cell.inputs == ["A", "B"]
    assert cell.sensitising_states("A") == [{"B": 0}, {"B": 1}]
    with pytest.raises(pincap.PinChargeError, match="dead_input pin B"):
        pincap.cases(cell)

    # the comparison stops before any run
    monkeypatch.setattr(pincap, "Cell", lambda name, corner, kit, resize=None: Cell(name, corner, kit, tables, resize))
    monkeypatch.setattr(pincap, "direct", lambda *arguments, **keywords: pytest.fail("a direct run was started"))
    with pytest.raises(pincap.PinChargeError, match="dead_input pin B"):
        pincap.compare("dead_input", TT, kit=kit)


# REPORT
def test_report_lists_the_copies_and_names_each_worst(build, tmp_path):
    from eccap import report
    build.mkdir(parents=True)
    (build / "run.txt").write_text("make at commit 0000000\n")
    for resized, cell, (first, second) in ((False, "sky130_fd_sc_hd__nand2_1", (2.002, 2.006)),
                                           (True, "eccap_nand2_1_resized", (2.5, 2.49))):
        rows = [pincap.Row(cell, "tt", "A", "rise", "B=1", first, 2.0),
                pincap.Row(cell, "tt", "A", "fall", "B=1", second, 2.0)]
        pincap.write_rows(rows, "nand2_1", TT, resized)
    text = " ".join(report.pincap(["nand2_1"], [TT], tmp_path / "pincap.rst").read_text().split())
    assert "nand2_1 resized tt A fall B=1 2.4900 2.0000 +0.4900 0.1000 4.900" in text
    assert "kit cells is 0.060 (nand2_1 A fall at tt)" in text
    assert "copies is 5.000 (nand2_1 resized A rise at tt)" in text


def test_report_without_the_rows_of_a_copy_fails(build, tmp_path):
    from eccap import report
    build.mkdir(parents=True)
    (build / "run.txt").write_text("make at commit 0000000\n")
    pincap.write_rows([pincap.Row("sky130_fd_sc_hd__nand2_1", "tt", "A", "rise", "B=1", 2.0, 2.0)], "nand2_1", TT)
    with pytest.raises(FileNotFoundError, match="eccap_nand2_1_resized.tt.csv"):
        report.pincap(["nand2_1"], [TT], tmp_path / "pincap.rst")


def test_report_with_an_empty_rows_file_fails(build, tmp_path):
    from eccap import report
    build.mkdir(parents=True)
    (build / "run.txt").write_text("make at commit 0000000\n")
    pincap.write_rows([pincap.Row("sky130_fd_sc_hd__nand2_1", "tt", "A", "rise", "B=1", 2.0, 2.0)], "nand2_1", TT)
    path = pincap.rows_path("nand2_1", TT, resized=True)
    path.write_text("cell,corner,pin,edge,state,predicted_ff,direct_ff,simple_ff,allowance_ff,share\n")
    with pytest.raises(ValueError, match="no pin-charge rows"):
        report.pincap(["nand2_1"], [TT], tmp_path / "pincap.rst")
