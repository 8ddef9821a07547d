import dataclasses

import numpy as np
import pytest

from eccap.cells import acfloor, csm, playback

SIZE = 3e-18


def segments():
    generator = np.random.default_rng(7)
    blocks = [csm.Block("pull_down_x3", "pull_down", ("X3",), ("out", "n_a"), ("out", "n_a")),
              csm.Block("pull_down_x2", "pull_down", ("X2",), ("in", "n_a"), ("n_a",)),
              csm.Block("pull_up", "pull_up", ("X0", "X1"), ("in", "out"), ("out",))]
    tables, axes = {}, {}
    for block in blocks:
        levels = tuple(csm.lattice(*csm.reach(node, block.network, 1.8), 0.1) for node in block.coordinates)
        shape = tuple(len(level) for level in levels)
        terms = [csm.capacitance_term(row, column) for row in block.coordinates for column in block.coordinates]
        terms += [csm.current_term(block.ends[0])] + [csm.leak_term(end) for end in block.ends[1:]]
        tables[block.name] = {term: (generator.uniform(0.1, 2.0, shape) * 1e-15).astype(np.float32)
                              for term in terms}
        axes[block.name] = {term: levels for term in terms}
    model = csm.Model("nand2_1", "B", "Y", (("A", 1),), "negative_unate", "tt", 1.8, blocks, axes, tables)
    point = csm.table_matrix(model, {"in": 0.9, "out": 0.9, "n_a": 0.3})
    # couplings of either sign
    ac = {name: value if name != "in_from_out" else -abs(value) for name, value in point.items()}
    model.meta["ac"] = {"table": point, "ac": ac, "vin": 0.9, "vout": 0.9}
    return model


@pytest.mark.parametrize("entry", acfloor.entries(segments()))
def test_doubled_coupling_moves_its_own_entry_alone_in_its_sense(entry):
    model = segments()
    moved = acfloor.doubled(model, entry, SIZE)
    for voltages in ({"in": 0.9, "out": 0.9, "n_a": 0.3}, {"in": 1.3, "out": -0.3, "n_a": -0.2},
                     {"in": 0.0, "out": 1.8, "n_a": 1.7}):
        before = csm.table_matrix(model, voltages)
        after = csm.table_matrix(moved, voltages)
        sense = np.sign(model.meta["ac"]["ac"][entry])
        for name in before:
            expected = before[name] + (sense * SIZE if name == entry else 0.0)
            assert after[name] == pytest.approx(expected, rel=0, abs=1e-21), name
    assert np.array_equal(model.tables["pull_up"]["i:out"], moved.tables["pull_up"]["i:out"])


def test_doubled_coupling_without_its_ac_value_or_a_block_fails():
    model = segments()
    del model.meta["ac"]["ac"]["out_from_in"]
    with pytest.raises(csm.CsmError, match="out_from_in"):
        acfloor.doubled(model, "out_from_in", SIZE)
    with pytest.raises(csm.CsmError, match="no port matrix entry pull_up_from_in"):
        acfloor.changes(model, "pull_up_from_in", SIZE)
    del model.tables["pull_down_x2"]["c:n_a:in"]
    with pytest.raises(csm.CsmError, match="n_a_from_in couples two nodes that no block joins"):
        acfloor.changes(model, "n_a_from_in", SIZE)


def row(case, delay_m=20e-12, slew_m=30e-12, overshoot_m_mv=100.0, delay_t=20e-12):
    return playback.Row("nand2_1", "tt", "B->Y", "A=1", case, "ramp", "rise", delay_t, delay_m, 30e-12, slew_m,
                        100.0, overshoot_m_mv, 0.0, 0.0, 0.0, "")


def share_of(base, moved):
    return acfloor.worst_move(acfloor.moves(base, moved))


def test_move_just_inside_and_just_past_its_bound():
    base = [row("a"), row("b", delay_t=200e-12, delay_m=200e-12)]
    # 2 ps allowance at 20 ps, 10 ps at 200 ps, 10 mV of overshoot
    assert share_of(base, [row("a", delay_m=20.199e-12), row("b", delay_t=200e-12, delay_m=200e-12)])[1] < 0.1
    assert share_of(base, [row("a", delay_m=20.201e-12), row("b", delay_t=200e-12, delay_m=200e-12)])[1] > 0.1
    assert share_of(base, [row("a"), row("b", delay_t=200e-12, delay_m=200.99e-12)])[1] < 0.1
    assert share_of(base, [row("a"), row("b", delay_t=200e-12, delay_m=201.01e-12)])[1] > 0.1
    assert share_of(base, [row("a", overshoot_m_mv=100.99), row("b", delay_t=200e-12, delay_m=200e-12)])[1] < 0.1
    assert share_of(base, [row("a", overshoot_m_mv=98.99), row("b", delay_t=200e-12, delay_m=200e-12)])[1] > 0.1


def test_worst_move_is_taken_in_either_order():
    base = [row("a"), row("b")]
    moved = [row("a", slew_m=30.1e-12), row("b", overshoot_m_mv=103.0)]
    for order in (moved, moved[::-1]):
        assert share_of(base, order) == ("b", pytest.approx(0.3, rel=1e-9, abs=0))
    with pytest.raises(csm.CsmError):
        acfloor.worst_move({})


def test_missing_case_or_a_figure_that_is_not_a_number_fails():
    base = [row("a"), row("b")]
    with pytest.raises(csm.CsmError, match="no row of 1 cases, b"):
        acfloor.moves(base, [row("a")])
    with pytest.raises(csm.CsmError, match="case c"):
        acfloor.moves(base, [row("a"), row("b"), row("c")])
    for broken in (dataclasses.replace(row("b"), delay_m=float("nan")), row("b", overshoot_m_mv=float("nan"))):
        for order in ([row("a", delay_m=20.1e-12), broken], [broken, row("a", delay_m=20.1e-12)]):
            assert share_of(base, order) == ("b", float("inf"))
