import numpy as np
import pytest

from eccap import ngspice
from eccap.devices import accheck, sweep
from eccap.kit import CORNERS

TT = CORNERS["tt"]
OVERLAPS = ("cgso", "cgdo", "cgbo")

OPERATING_POINT = """* {flavour} operating point
{header}
xm1 d g s b sky130_fd_pr__{flavour} w={w} l={l}
vd d 0 {vd}
vg g 0 {vg}
vs s 0 0
vb b 0 {vb}
.control
op
{prints}
.endc
.end
"""


def operating_point(flavour_name, w, l, vgs, vds, vbs, quantities):
    device = sweep.device(flavour_name)
    prints = ["let terminal_id = -i(vd)", "echo result terminal_id $&terminal_id"]
    for quantity in quantities:
        prints += [f"let {quantity} = @{device}[{quantity}]", f"echo result {quantity} $&{quantity}"]
    deck = OPERATING_POINT.format(flavour=flavour_name, header=ngspice.header(TT), w=w, l=l, vd=vds, vg=vgs,
                                  vb=vbs, prints="\n".join(prints))
    result = ngspice.run(deck, ["terminal_id", *quantities], use_cache=False)
    return {name: float(value[0]) for name, value in result.items()}


def test_reported_cgg_leaves_out_the_overlap(build):
    """ngspice's BSIM4 cgg is the intrinsic part, and the overlap terms close the gap to AC."""
    point = sweep.lookup("nfet_01v8").check
    bias = (point.vgs, point.vds, point.vbs)
    values = operating_point("nfet_01v8", point.w, point.l, *bias, ["cgg", *OVERLAPS])
    ac = accheck.measured("nfet_01v8", TT, bias)["cgg"]
    intrinsic = values["cgg"]
    with_overlap = intrinsic + sum(values[name] for name in OVERLAPS)
    assert intrinsic < 0.75 * ac
    assert with_overlap == pytest.approx(ac, rel=0.01, abs=0)


def test_pfet_intrinsic_gate_charge_has_an_nfet_sign(build):
    """A pfet in inversion holds negative gate charge, which ngspice reports as positive."""
    values = operating_point("pfet_01v8_hvt", 1.0, 0.15, -1.8, -0.05, 0.0, ["qg"])
    assert values["qg"] > 1e-16
    flavour = sweep.lookup("pfet_01v8_hvt")
    size = (flavour.window(), flavour.window())
    raw = {name: np.zeros(size) for name in sweep.SAVED}
    raw["qg"][:] = values["qg"]
    corrected = sweep.with_overlap(raw, flavour, flavour.levels()[-1])
    assert np.all(corrected["qg"] < 0)


def test_bsim_id_keeps_its_sign_at_negative_vds(build):
    """The table stores -i(vd), because BSIM4's own id stays positive when the channel reverses."""
    values = operating_point("nfet_01v8", 0.65, 0.15, 1.8, -0.3, 0.0, ["id"])
    assert values["id"] > 1e-5
    assert values["terminal_id"] < -1e-5
    assert values["terminal_id"] == pytest.approx(-values["id"], rel=0.01, abs=0)
    assert sweep.probe("nfet_01v8", "id") == "-i(vd)"
