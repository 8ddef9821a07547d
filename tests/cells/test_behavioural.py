import numpy as np
import pytest

from eccap import ngspice
from eccap.cells import behavioural, csm

GRID = np.array([0.0, 0.5, 1.0, 2.0])


def surface(vin, vout):
    # corners all differ, and the cross term is what a swap of the axes would show
    return 1.0 + 2.0 * vin + 7.0 * vout + 3.0 * vin * vout + vin ** 2


def bilinear(vin, vout):
    return bilinear_of(surface, vin, vout)


TABLE_DECK = """* table2d read back
va a 0 {vin}
vy y 0 {vout}
avalue %vd(a 0) %vd(y 0) %vd(value 0) surface
.model surface table2d (order=2 file="{path}")
.control
op
echo result value $&v(value)
.endc
.end
"""


@pytest.mark.parametrize("vin, vout", [
    (0.3, 0.8),     # off the grid in both axes
    (1.7, 0.2),     # last interval of Vin
    (0.2, 1.6),     # last interval of Vout
    (1.3, 1.9),     # last interval of both
])
def test_table_file_is_read_by_table2d_with_vin_across_and_vout_down(build, tmp_path, vin, vout):
    values = surface(*np.meshgrid(GRID, GRID, indexing="ij"))
    path = tmp_path / "surface.table"
    path.write_text(behavioural.table_text((GRID, GRID), values, "surface"))
    result = ngspice.run(TABLE_DECK.format(vin=vin, vout=vout, path=path), ["value"], use_cache=False)
    assert result["value"][0] == pytest.approx(bilinear(vin, vout), rel=1e-6, abs=0)
    assert abs(bilinear(vin, vout) - bilinear(vout, vin)) > 0.1


STATES = np.array([-0.5, 0.0, 0.25, 1.0, 2.5])


def volume(vin, vout, state):
    return surface(vin, vout) + 11.0 * state + 2.0 * vin * state - 5.0 * vout * state


def trilinear(vin, vout, state):
    k = min(np.searchsorted(STATES, state) - 1, len(STATES) - 2)
    z0, z1 = STATES[k], STATES[k + 1]
    u = (state - z0) / (z1 - z0)

    def plane(level):
        return bilinear_of(lambda x, y: volume(x, y, level), vin, vout)
    return (1 - u) * plane(z0) + u * plane(z1)


def bilinear_of(function, vin, vout):
    i = min(np.searchsorted(GRID, vin) - 1, len(GRID) - 2)
    j = min(np.searchsorted(GRID, vout) - 1, len(GRID) - 2)
    x0, x1, y0, y1 = GRID[i], GRID[i + 1], GRID[j], GRID[j + 1]
    s, t = (vin - x0) / (x1 - x0), (vout - y0) / (y1 - y0)
    return ((1 - s) * (1 - t) * function(x0, y0) + s * (1 - t) * function(x1, y0)
            + (1 - s) * t * function(x0, y1) + s * t * function(x1, y1))


VOLUME_DECK = """* table3d read back
va a 0 {vin}
vy y 0 {vout}
vs s 0 {state}
avalue %vd(a 0) %vd(y 0) %vd(s 0) %vd(value 0) volume
.model volume table3d (order=2 file="{path}")
.control
op
echo result value $&v(value)
.endc
.end
"""


@pytest.mark.parametrize("vin, vout, state", [
    (0.3, 0.8, 0.1),     # off the grid in every axis
    (1.7, 0.2, 0.6),     # last interval of Vin
    (0.2, 1.6, 0.6),     # last interval of Vout
    (0.7, 0.3, 2.0),     # last interval of the state
    (1.3, 1.9, 1.9),     # last interval of all three
])
def test_table_file_is_read_by_table3d_with_one_plane_per_state(build, tmp_path, vin, vout, state):
    values = volume(*np.meshgrid(GRID, GRID, STATES, indexing="ij"))
    path = tmp_path / "volume.table"
    path.write_text(behavioural.table_text((GRID, GRID, STATES), values, "volume"))
    result = ngspice.run(VOLUME_DECK.format(vin=vin, vout=vout, state=state, path=path), ["value"], use_cache=False)
    assert result["value"][0] == pytest.approx(trilinear(vin, vout, state), rel=2e-4, abs=0)
    assert abs(trilinear(vin, vout, state) - trilinear(vout, vin, state)) > 0.1


@pytest.mark.parametrize("value, text", [(0.0, "0"), (1.2345e-5, "12.35u"), (-6.7e-12, "-6.7p"), (3.3e-16, "3.3e-16"),
                                         (0.004567, "4.567m"), (12.5, "12.5"), (2.5e4, "2.5e+04")])
def test_numbers_keep_four_digits_with_the_suffixes_that_the_table_models_read(value, text):
    assert behavioural.number(value) == text


def test_table_of_the_wrong_shape_fails():
    with pytest.raises(csm.CsmError, match="not 4 by 4"):
        behavioural.table_text((GRID, GRID), np.zeros((4, 3)), "short")


# PEAKS

@pytest.mark.parametrize("least, greatest, fails", [
    (-0.6, 2.4, False),
    (-0.6001, 1.0, True),
    (0.0, 2.4001, True),
])
def test_peak_just_inside_and_just_past_the_table(least, greatest, fails):
    grid = csm.reach("out", None, 1.8)
    peaks = {"Y (Vout)": (least, greatest), "A (Vin)": (0.0, 1.8)}
    if fails:
        with pytest.raises(csm.CsmError, match="Y \\(Vout\\) reached"):
            behavioural.check_peaks("clkinv_4 A->Y", peaks, grid)
    else:
        behavioural.check_peaks("clkinv_4 A->Y", peaks, grid)


def test_peak_that_is_not_a_number_fails():
    with pytest.raises(csm.CsmError, match="not a number"):
        behavioural.check_peaks("clkinv_4 A->Y", {"A (Vin)": (float("nan"), 1.0)}, csm.reach("in", None, 1.8))


# WRITER

def linear_model(iout=None, ci=0.0, cm=0.0, co=0.0, cr=0.0):
    """A two-port model from the output current and Ci, Cm, Co and Cr, as matrix terms."""
    axis = csm.lattice(*csm.reach("in", None, 1.8), 0.025)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    zero = np.zeros_like(vin)
    matrix = {("in", "in"): ci + cm, ("in", "out"): cr - cm, ("out", "in"): -cm, ("out", "out"): co + cm}
    blocks, tables, axes = [], {}, {}
    for network in ("pull_down", "pull_up"):
        blocks.append(csm.Block(network, network, ("X1",), ("in", "out"), ("out",)))
        own = network == "pull_down"
        terms = {csm.current_term("out"): -iout(vin, vout) if own and iout else zero}
        terms.update({csm.capacitance_term(*pair): zero + (value if own else 0.0) for pair, value in matrix.items()})
        tables[network] = {term: np.asarray(values, np.float32) for term, values in terms.items()}
        axes[network] = {term: (axis, axis) for term in terms}
    return csm.Model("clkinv_4", "A", "Y", (), "negative_unate", "tt", 1.8, blocks, axes, tables)


def test_subcircuit_needs_its_table_files(tmp_path):
    path = behavioural.write(linear_model(), tmp_path)
    assert f'file="{tmp_path / "A_Y.pull_down.i.out.table"}"' in behavioural.load(path)
    (tmp_path / "A_Y.pull_up.c.in.out.table").unlink()
    with pytest.raises(csm.CsmError, match="A_Y.pull_up.c.in.out.table"):
        behavioural.load(path)
    with pytest.raises(csm.CsmError, match="run 'eccap csm'"):
        behavioural.load(tmp_path / "B_Y.sp")


# SECOND SIMULATION
# Constant tables make the subcircuit a plain circuit: 10 kOhm from Y to ground,
# 30 fF from A to ground, 50 fF from A to Y and 20 fF from Y to ground, and 10 fF
# of dVout/dt drawn into A, here a capacitor on a copy of Y read by an F source.
# Both are driven through 20 kOhm by the same ramp.
PAIR = """* subcircuit against plain elements
{subcircuit}
vdrive drive 0 pwl(0 0 100p 0 600p 1.8 3n 1.8)
vdd vdd 0 1.8
rm drive am 20k
xcsm am ym vdd 0 {name}
rp drive ap 20k
cip ap 0 30f
cmp ap yp 50f
cop yp 0 20f
rop yp 0 10k
ecopy copy 0 yp 0 1
vcopy copy copied 0
ccopy copied 0 10f
fcr ap 0 vcopy 1
.control
tran 1p 3n 0 2p
meas tran ym_peak max v(ym)
meas tran yp_peak max v(yp)
meas tran am_half when v(am)=0.9
meas tran ap_half when v(ap)=0.9
echo result ym_peak $&ym_peak
echo result yp_peak $&yp_peak
echo result am_half $&am_half
echo result ap_half $&ap_half
.endc
.end
"""


def test_subcircuit_of_constant_tables_matches_plain_elements(build, tmp_path):
    model = linear_model(iout=lambda vin, vout: -vout / 10e3, ci=30e-15, cm=50e-15, co=20e-15, cr=10e-15)
    path = behavioural.write(model, tmp_path)
    deck = PAIR.format(subcircuit=behavioural.load(path), name=behavioural.subckt_name(model))
    values = ngspice.run(deck, ["ym_peak", "yp_peak", "am_half", "ap_half"])
    assert values["yp_peak"][0] > 0.05
    assert values["ym_peak"][0] == pytest.approx(values["yp_peak"][0], rel=1e-3, abs=0)
    assert values["am_half"][0] == pytest.approx(values["ap_half"][0], rel=1e-3, abs=0)


def test_subcircuit_without_the_input_row_term_differs(build, tmp_path):
    model = linear_model(iout=lambda vin, vout: -vout / 10e3, ci=30e-15, cm=50e-15, co=20e-15, cr=0.0)
    path = behavioural.write(model, tmp_path)
    deck = PAIR.format(subcircuit=behavioural.load(path), name=behavioural.subckt_name(model))
    values = ngspice.run(deck, ["ym_peak", "yp_peak", "am_half", "ap_half"])
    assert abs(values["am_half"][0] - values["ap_half"][0]) > 1e-3 * values["ap_half"][0]


DDT = """* ddt() in a B source against a capacitor
vs s 0 pwl(0 0 1n 0 1.1n 1 5n 1)
r1 s n1 1k
c1 n1 0 1p
r2 s n2 1k
b2 n2 0 i = 1e-12 * ddt(v(n2))
.control
tran 1p 5n
meas tran plain when v(n1)=0.5
meas tran behavioural when v(n2)=0.5
echo result plain $&plain
echo result behavioural $&behavioural
.endc
.end
"""


def test_ddt_in_a_b_source_stops_the_transient(build):
    # the reason the writer takes each rate of change from a capacitor on an E source
    with pytest.raises(ngspice.SimulationError, match="ddt|interval|netlist"):
        ngspice.run(DDT, ["plain", "behavioural"], use_cache=False)
