import pytest

from eccap.devices import capmodel
from eccap.devices.capmodel import CUTOFF, LINEAR, SATURATION

UM = 1e-6
FF = 1e-15

# The 0.24 um process example of Parasitics I, sections "MOS structure capacitances"
# and "Junction capacitances": Co (s, d, b) 0.36 fF/um, Cox 5.6 fF/um^2, Cj 1.05 fF/um^2,
# Cjsw 0.09 fF/um, L 0.24 um drawn and 0.18 um effective, W 2 um, Ls 0.8 um.
NOTES = capmodel.Parameters(co=0.36 * FF / UM, co_bulk=0.36 * FF / UM, cox=5.6 * FF / UM ** 2,
                            delta_l=0.06 * UM, cj=1.05 * FF / UM ** 2, cjsw=0.09 * FF / UM)
W, L, LS = 2 * UM, 0.24 * UM, 0.8 * UM


def test_overlap_of_the_notes_example():
    cgso, cgdo, cgbo = capmodel.overlap(NOTES, W, L)
    assert cgso == pytest.approx(0.72 * FF, rel=1e-6, abs=0)
    assert cgdo == pytest.approx(0.72 * FF, rel=1e-6, abs=0)
    assert cgbo == pytest.approx(0.086 * FF, abs=0.001 * FF)


def test_gate_capacitance_of_the_notes_example():
    assert capmodel.channel(NOTES, W, L, CUTOFF)["cgb"] == pytest.approx(2.02 * FF, abs=0.005 * FF)


def test_junction_of_the_notes_example():
    bottom, sidewall = capmodel.junction(NOTES, W, LS)
    assert bottom == pytest.approx(1.68 * FF, rel=1e-6, abs=0)
    assert sidewall == pytest.approx(0.32 * FF, abs=0.005 * FF)


@pytest.mark.parametrize("region, cgs, cgd, cgb", [
    (CUTOFF, 0, 0, 1), (LINEAR, 0.5, 0.5, 0), (SATURATION, 2 / 3, 0, 0)])
def test_channel_shares_by_region(region, cgs, cgd, cgb):
    gate = 5.6 * FF / UM ** 2 * W * 0.18 * UM
    shares = capmodel.channel(NOTES, W, L, region)
    assert shares["cgs"] == pytest.approx(cgs * gate, rel=1e-6, abs=0)
    assert shares["cgd"] == pytest.approx(cgd * gate, rel=1e-6, abs=0)
    assert shares["cgb"] == pytest.approx(cgb * gate, rel=1e-6, abs=0)


def test_terms_add_overlap_and_channel():
    saturated = capmodel.terms(NOTES, W, L, SATURATION, LS)
    assert saturated["cgs"] == pytest.approx(0.72 * FF + 2 / 3 * 2.016 * FF, rel=1e-6, abs=0)
    assert saturated["cgd"] == pytest.approx(0.72 * FF, rel=1e-6, abs=0)
    assert saturated["cdb"] == pytest.approx(1.68 * FF + 0.324 * FF, rel=1e-6, abs=0)


def test_unknown_region_fails():
    with pytest.raises(ValueError):
        capmodel.channel(NOTES, W, L, "depletion")


@pytest.mark.parametrize("vgs, vds, expected", [
    (0.4999, 0.3, CUTOFF), (0.5001, 0.3, SATURATION),      # just either side of Vt = 0.5
    (0.9, 0.3999, LINEAR), (0.9, 0.4001, SATURATION),      # just either side of Vdsat = 0.4
    (0.5, 0.0, SATURATION), (0.9, 0.4, SATURATION),        # on a boundary
])
def test_region_at_the_boundaries(vgs, vds, expected):
    assert capmodel.region(vgs, vds, 0.5) == expected


def test_region_refuses_negative_vds():
    with pytest.raises(ValueError):
        capmodel.region(0.9, -0.1, 0.5)
