from eccap.cells.cell import Cell
from eccap.devices.table import DeviceTable
from eccap.kit import CORNERS

TT = CORNERS["tt"]


def test_starting_levels_follow_the_devices_turned_on(small_tables):
    tables = {name: DeviceTable.find(name, TT, small_tables) for name in ("nfet_01v8", "pfet_01v8_hvt")}
    cell = Cell("nand3_1", TT, tables=tables)
    unknown = [cell.output] + cell.internal
    # A low: Y reaches VPWR alone, and the stack below the off device reaches VGND
    levels = cell.switch_levels(cell.fixed({"A": 0.0, "B": 1.8, "C": 1.8}), unknown)
    assert levels == {"Y": 1.8, "a_109_47#": 0.0, "a_193_47#": 0.0}
    # C low: the nodes above the off device reach no rail
    levels = cell.switch_levels(cell.fixed({"A": 1.8, "B": 1.8, "C": 0.0}), unknown)
    assert levels == {"Y": 1.8, "a_109_47#": 1.8, "a_193_47#": 1.8}
    # every input high: Y and the stack reach VGND
    levels = cell.switch_levels(cell.fixed({"A": 1.8, "B": 1.8, "C": 1.8}), unknown)
    assert set(levels.values()) == {0.0}


def test_node_reaching_both_rails_or_none_starts_at_half_the_supply(small_tables):
    tables = {name: DeviceTable.find(name, TT, small_tables) for name in ("nfet_01v8", "pfet_01v8_hvt")}
    cell = Cell("nand3_1", TT, tables=tables)
    unknown = [cell.output] + cell.internal
    levels = cell.switch_levels(cell.fixed({"A": 1.8, "B": 0.0, "C": 1.8}), unknown)
    assert levels["a_193_47#"] == 1.8 and levels["a_109_47#"] == 0.0
    levels = cell.switch_levels(cell.fixed({"A": 0.9, "B": 0.9, "C": 0.9}), unknown)
    assert set(levels.values()) == {0.9}
