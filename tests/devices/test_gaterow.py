import numpy as np
import pytest

from eccap import ngspice
from eccap.devices import accheck, capfit, gaterow, sweep
from eccap.devices.table import DeviceTable
from eccap.kit import CORNERS

TT = CORNERS["tt"]
FF = 1e-15


# STORED CHARGE

@pytest.mark.parametrize("polarity", [1, -1])
def test_stored_charge_is_the_tables_gate_charge(polarity):
    flavour = sweep.lookup("nfet_01v8" if polarity == 1 else "pfet_01v8")
    level = flavour.levels()[-2]
    vgs_axis, vds_axis = flavour.vgs_axis(level), flavour.vds_axis(level)
    size = (len(vgs_axis), len(vds_axis))
    generator = np.random.default_rng(3)
    raw = {name: np.zeros(size) for name in sweep.SAVED}
    raw["qg"] = generator.uniform(-2, 2, size) * FF
    raw.update(cgso=np.full(size, 0.21 * FF), cgdo=np.full(size, 0.23 * FF), cgbo=np.full(size, 0.05 * FF))
    stored = sweep.with_overlap(raw, flavour.polarity, vgs_axis, vds_axis, level)["qg"]
    vgs, vds = np.meshgrid(vgs_axis, vds_axis, indexing="ij")
    found = gaterow.stored_charge(raw, polarity, vgs, vds, level)
    np.testing.assert_allclose(found, stored, rtol=1e-12, atol=0)


# GATE ROW ON A SYNTHETIC TABLE
# The gate charge is linear in the actual voltages, with intrinsic slopes A, B and C
# in Vgs, Vds and Vbs and constant overlaps, so every slope is exact. The table has
# the axes of nfet_01v8 at two of its levels, and the second is the fit's. The
# body-bias run is answered from the same charge.

A, B, C = 1.1 * FF, -0.35 * FF, -0.12 * FF   # per um and V
OVERLAP = {"cgso": 0.21 * FF, "cgdo": 0.23 * FF, "cgbo": 0.04 * FF}   # per um
FLAVOUR = sweep.lookup("nfet_01v8")
LEVELS = (-0.3, -0.1)
VDS_AXES = sweep.padded(FLAVOUR, [int(np.argmin(np.abs(FLAVOUR.levels() - level))) for level in LEVELS])
WINDOW, COUNT = FLAVOUR.window(), len(FLAVOUR.vds_axis(LEVELS[1]))
SIZES = ((0.8, 0.15), (3.0, 0.15), (0.8, 0.5), (3.0, 0.5))

# the fit's own rows and columns, and three columns 50 mV apart on the fine part
_, FIT_LEVEL, _, _, ROWS, COLUMNS = capfit.axes(FLAVOUR, 1.8)
FINE = [int(np.argmin(np.abs(FLAVOUR.vds_axis(LEVELS[1]) - vds))) for vds in (0.0375, 0.0875, 0.1375)]


def intrinsic(polarity, vgs, vds, vbs):
    """BSIM4's qg per um, with an nfet's sign, at nfet-normalised voltages."""
    return polarity * (A * polarity * vgs + B * polarity * vds + C * polarity * vbs)


def per_um(polarity, vgs, vds, vbs):
    raw = {"qg": intrinsic(polarity, vgs, vds, vbs), **OVERLAP}
    return gaterow.stored_charge(raw, polarity, vgs, vds, vbs)


def synthetic(polarity):
    data = np.full((2, 2, len(LEVELS), WINDOW, VDS_AXES.shape[1]), np.nan)
    for k, level in enumerate(LEVELS):
        vgs, vds = np.meshgrid(FLAVOUR.vgs_axis(level), FLAVOUR.vds_axis(level), indexing="ij")
        data[:, :, k, :, :vds.shape[1]] = per_um(polarity, vgs, vds, level)
    meta = {"flavour": "nfet_01v8" if polarity == 1 else "pfet_01v8", "corner": "tt", "polarity": polarity,
            "step": FLAVOUR.step, "window": WINDOW, "starts": [FLAVOUR.start(level) for level in LEVELS],
            "wmin": 0.42, "bottom_bin": 0.55, "temp": TT.temp}
    return DeviceTable(meta, [0.15, 0.5], [0.8, 3.0], LEVELS, {"qg": data}, VDS_AXES)


@pytest.fixture
def answered(monkeypatch):
    """ngspice.run answers the body-bias deck from the synthetic charge."""
    calls = []

    def run(deck, names, **options):
        calls.append(deck)
        polarity = -1 if "sky130_fd_pr__pfet" in deck else 1
        result, plot, body = {}, 0, None
        for line in deck.splitlines():
            words = line.split()
            if line.startswith("alter vb dc="):
                body = float(line.split("=")[1])
            elif line.startswith("dc "):
                drain = np.arange(float(words[2]), float(words[3]) + float(words[4]) / 2, float(words[4]))
                gate = np.arange(float(words[6]), float(words[7]) + float(words[8]) / 2, float(words[8]))
                vgs, vds = np.meshgrid(polarity * gate, polarity * drain, indexing="ij")
                for index, (w, _) in enumerate(SIZES):
                    result[f"{plot}/qg{index}"] = (w * intrinsic(polarity, vgs, vds, polarity * body)).ravel()
                    for name, value in OVERLAP.items():
                        result[f"{plot}/{name}{index}"] = np.full(vgs.size, w * value)
                plot += 1
        return {name: result[name] for name in names}

    monkeypatch.setattr(ngspice, "run", run)
    return calls


def test_synthetic_level_is_the_fits():
    assert FIT_LEVEL == LEVELS[1] and len(ROWS) == 21 and len(COLUMNS) == 16
    # columns past the Vgs window, as the Vds axis holds more points than it
    assert max(COLUMNS) > WINDOW - 2 and COUNT > WINDOW


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("rows, columns", [(ROWS, COLUMNS), (ROWS[:3], FINE)], ids=["fit", "fine"])
def test_gate_row_takes_each_slope_and_the_chain_rule(answered, polarity, rows, columns):
    table = synthetic(polarity)
    terms = gaterow.gate_row(table, TT, 1, rows, columns, sizes=list(SIZES))
    assert len(answered) == 1
    for w, l in SIZES:
        found = terms[(w, l)]
        cgg = w * (A + OVERLAP["cgso"] + OVERLAP["cgdo"] + OVERLAP["cgbo"])
        cgd = w * (OVERLAP["cgdo"] - B)
        cgb = w * (OVERLAP["cgbo"] - C)
        cgs = w * (A + B + C + OVERLAP["cgso"])
        for term, expected in (("cgg", cgg), ("cgd", cgd), ("cgb", cgb), ("cgs", cgs)):
            assert found[term].shape == (len(rows), len(columns))
            np.testing.assert_allclose(found[term], expected, rtol=1e-9, atol=0, err_msg=term)


def test_body_deck_sweeps_drain_inside_gate_at_both_body_biases():
    deck = gaterow.body_deck("pfet_01v8", TT, -1, [(0.8, 0.15), (3.0, 1.0)], -0.1,
                             np.array([0.475, 0.575]), np.array([0.275, 0.375, 0.475]))
    lines = deck.splitlines()
    assert lines.count("alter vb dc=0.0900") == 1 and lines.count("alter vb dc=0.1100") == 1
    assert lines.count("dc vd -0.2750 -0.4750 -0.1000 vg -0.4750 -0.5750 -0.1000") == 2
    assert "x1 d g s b sky130_fd_pr__pfet_01v8 w=3 l=1" in lines


# a gap in Vgs, and Vds across the edge of the fine part, 37.5 and 50 mV apart
@pytest.mark.parametrize("vgs, vds", [([0.475, 0.525, 0.625], [0.275]), ([0.475], [0.1875, 0.225, 0.275])],
                         ids=["vg", "vd"])
def test_body_deck_refuses_an_uneven_axis(vgs, vds):
    with pytest.raises(gaterow.GateRowError, match="not evenly spaced"):
        gaterow.body_deck("nfet_01v8", TT, 1, [(0.8, 0.15)], -0.1, np.array(vgs), np.array(vds))


@pytest.mark.parametrize("rows, columns", [
    ([0, ROWS[0]], [COLUMNS[0]]), ([ROWS[0], WINDOW - 1], [COLUMNS[0]]),
    ([ROWS[0]], [0, COLUMNS[0]]), ([ROWS[0]], [COLUMNS[0], COUNT - 1]),
    ([], [COLUMNS[0]]), ([ROWS[0]], []),
])
def test_gate_row_needs_a_table_point_on_each_side(answered, rows, columns):
    with pytest.raises(gaterow.GateRowError, match="point on each side"):
        gaterow.gate_row(synthetic(1), TT, 1, rows, columns, sizes=list(SIZES))
    assert answered == []


# each edge of the fine part, where the interval below differs from the one above
@pytest.mark.parametrize("vds", [-0.225, -0.1875, 0.1875, 0.225])
def test_gate_row_needs_an_equal_vds_interval_each_side(answered, vds):
    column = int(np.argmin(np.abs(FLAVOUR.vds_axis(LEVELS[1]) - vds)))
    with pytest.raises(gaterow.GateRowError, match="evenly spaced neighbours"):
        gaterow.gate_row(synthetic(1), TT, 1, [ROWS[0]], [column], sizes=list(SIZES))
    assert answered == []


def test_gate_row_refuses_a_size_off_the_grid(answered):
    with pytest.raises(gaterow.GateRowError, match="not a size of the table"):
        gaterow.gate_row(synthetic(1), TT, 1, ROWS[:1], COLUMNS[:1], sizes=[(0.8, 0.15), (1.0, 0.15)])
    assert answered == []


def test_gate_row_needs_the_gate_charge(answered):
    table = synthetic(1)
    table.data = {"qd": table.data["qg"]}
    with pytest.raises(gaterow.GateRowError, match="no gate charge"):
        gaterow.gate_row(table, TT, 1, ROWS[:1], COLUMNS[:1], sizes=list(SIZES))


def test_body_run_with_points_missing_fails(monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, names, **options: {name: np.ones(5) for name in names})
    with pytest.raises(gaterow.GateRowError, match="gave 5 points, not 6"):
        gaterow.body_slopes("nfet_01v8", TT, 1, [(0.8, 0.15)], -0.1, [0.475, 0.575], [0.275, 0.375, 0.475])


# AGAINST AC
# The second simulation, at a fitted bias in linear and in saturation of the check
# size, on tables of the two cell flavours. The fit reads the AC grid, and the
# slopes are listed against it.

SLOPE_MISS = pytest.mark.xfail(strict=True, reason=(
    "slope of the stored qg in Vds misses AC by -2.29 % in saturation (pfet_01v8_hvt tt, Vgs 1.175 V, "
    "Vds 1.475 V, Cgd 0.0538 fF against 0.0551 fF), as the AC check's dcgd at positive Vds does for pfet_01v8"))


@pytest.mark.parametrize("name, vgs, vds, region", [
    ("nfet_01v8", 1.475, 0.275, "linear"), ("nfet_01v8", 1.375, 1.475, "saturation"),
    ("nfet_01v8", 1.175, 1.475, "saturation"),
    ("pfet_01v8_hvt", 1.475, 0.275, "linear"), ("pfet_01v8_hvt", 1.375, 1.475, "saturation"),
    pytest.param("pfet_01v8_hvt", 1.175, 1.475, "saturation", marks=SLOPE_MISS),
])
def test_gate_row_agrees_with_ac(small_tables, name, vgs, vds, region):
    table = DeviceTable.find(name, TT, small_tables, quantities=["id", "qg"])
    size = (sweep.lookup(name).check.w, sweep.lookup(name).check.l)
    chosen = [point for point in capfit.points(table, TT, TT.vdd, sizes=[size])
              if abs(point.vgs - vgs) < 1e-6 and abs(point.vds - vds) < 1e-6]
    assert len(chosen) == 1 and chosen[0].region == region
    point = chosen[0]
    ac = accheck.measured(name, TT, (point.vgs, point.vds, point.vbs))
    for term in capfit.TERMS:
        # AC gives the matrix entries, -Cgs, -Cgd and -Cgb
        assert point.bsim[term] == pytest.approx(-ac[term], rel=1e-4, abs=0), term
        assert point.slopes[term] == pytest.approx(-ac[term], rel=0.01, abs=0), term
