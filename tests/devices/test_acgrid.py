import numpy as np
import pytest

from eccap import ngspice
from eccap.devices import accheck, acgrid, sweep
from eccap.kit import CORNERS

TT = CORNERS["tt"]
SIZES = [(0.8, 0.15), (3.0, 1.0)]
BIASES = [(0.475, 0.0875), (0.975, 1.175), (1.475, 0.275)]


def test_deck_places_each_size_three_times_with_one_terminal_excited():
    deck = acgrid.deck("pfet_01v8", TT, -1, SIZES, -0.1, BIASES)
    lines = deck.splitlines()
    assert "x1d dx g1d s b sky130_fd_pr__pfet_01v8 w=3 l=1" in lines
    assert "x1s d g1s sx b sky130_fd_pr__pfet_01v8 w=3 l=1" in lines
    assert "x1b d g1b s bx sky130_fd_pr__pfet_01v8 w=3 l=1" in lines
    assert "vm0b g g0b 0" in lines
    assert "vb b 0 0.1000" in lines and "vbx bx 0 0.1000 ac 1" in lines
    assert lines.count("ac lin 1 1e+06 1e+06") == len(BIASES)
    # the drain and its excited copy move together, with a pfet's signs
    at = lines.index("alter vg dc=-0.9750")
    assert lines[at + 1:at + 3] == ["alter vd dc=-1.1750", "alter vdx dc=-1.1750"]


@pytest.mark.parametrize("count, good", [(acgrid.ANALYSES, True), (acgrid.ANALYSES + 1, False), (0, False)])
def test_deck_holds_at_most_its_count_of_analyses(count, good):
    biases = [(0.975, 0.0875)] * count
    if good:
        assert acgrid.deck("nfet_01v8", TT, 1, SIZES[:1], -0.1, biases).count("ac lin") == count
    else:
        with pytest.raises(acgrid.AcGridError, match="biases in one deck"):
            acgrid.deck("nfet_01v8", TT, 1, SIZES[:1], -0.1, biases)


def answer(values):
    def run(deck, names, **options):
        return {name: np.array(values(int(name.split("/")[0]))) for name in names}
    return run


def test_gate_row_takes_each_meter_in_order(monkeypatch):
    # the meter of size k and terminal t reads -(10 k + [1, 2, 3][t] + bias / 10) fF
    omega = 2 * np.pi * accheck.FREQUENCY
    monkeypatch.setattr(ngspice, "run", answer(
        lambda bias: [-(10 * k + t + bias / 10) * 1e-15 * omega for k in range(2) for t in (1, 2, 3)]))
    terms = acgrid.gate_row("nfet_01v8", TT, 1, SIZES, -0.1, BIASES)
    for k, size in enumerate(SIZES):
        for t, term in ((1, "cgd"), (2, "cgs"), (3, "cgb")):
            expected = [(10 * k + t + bias / 10) * 1e-15 for bias in range(len(BIASES))]
            np.testing.assert_allclose(terms[size][term], expected, rtol=1e-12, atol=0)


def test_gate_row_with_values_missing_fails(monkeypatch):
    monkeypatch.setattr(ngspice, "run", answer(lambda bias: [1e-9] * (5 if bias == 1 else 6)))
    with pytest.raises(acgrid.AcGridError, match="gave 5 values at a bias, not 6"):
        acgrid.gate_row("nfet_01v8", TT, 1, SIZES, -0.1, BIASES)


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8_hvt"])
def test_gate_row_is_the_ac_check_run(build, name):
    """The batched deck against the AC check's own deck of one device, at one bias."""
    point = sweep.lookup(name).check
    size = (point.w, point.l)
    terms = acgrid.gate_row(name, TT, sweep.lookup(name).polarity, [(3.0, point.l), size], point.vbs,
                            [(point.vds, point.vds), (point.vgs, point.vds)])
    ac = accheck.measured(name, TT, (point.vgs, point.vds, point.vbs))
    for term in ("cgs", "cgd", "cgb"):
        assert terms[size][term][1] == pytest.approx(-ac[term], rel=1e-4, abs=0), term
