import numpy as np
import pytest

from eccap import ngspice
from eccap.devices import accheck, grid, holdout, sweep
from eccap.devices.table import DeviceTable
from eccap.kit import CORNERS

TT = CORNERS["tt"]
OVERLAPS = ("cgso", "cgdo", "cgbo")
NAMES = sorted(sweep.FLAVOURS)


def on_axis(value, axis):
    return bool(np.any(np.isclose(axis, value, rtol=0, atol=1e-9)))


# BIAS GRID

@pytest.mark.parametrize("name", NAMES)
def test_bias_grid_never_holds_zero_or_a_supply(name):
    flavour = sweep.lookup(name)
    levels = flavour.levels()
    vgs = np.concatenate([flavour.vgs_axis(level) for level in levels])
    vds = np.concatenate([flavour.vds_axis(level) for level in levels])
    for value in (0.0, 1.6, 1.8):
        assert np.min(np.abs(np.abs(levels) - value)) > 0.01
        assert np.min(np.abs(np.abs(vgs) - value)) > flavour.step / 4
        assert np.min(np.abs(np.abs(vds) - value)) > flavour.fine_step / 4
    assert levels[0] < -flavour.vmax


@pytest.mark.parametrize("name", NAMES)
def test_check_point_lies_on_its_levels_axes(name):
    flavour = sweep.lookup(name)
    point = flavour.check
    found = [level for level in flavour.levels() if abs(level - point.vbs) < 1e-9]
    assert len(found) == 1
    vgs, vds = flavour.vgs_axis(found[0]), flavour.vds_axis(found[0])
    assert on_axis(point.vgs, vgs)
    assert on_axis(point.vds, vds) and on_axis(point.reverse_vds, vds)
    assert point.vds > 0 > point.reverse_vds
    assert not on_axis(point.vgs + flavour.step / 2, vgs)
    assert not on_axis(point.vds + flavour.coarse_step / 2, vds)


@pytest.mark.parametrize("name", NAMES)
def test_vds_axis_is_fine_inside_the_band_and_coarse_outside(name):
    flavour = sweep.lookup(name)
    for level in flavour.levels():
        axis = flavour.vds_axis(level)
        first, last = flavour.start(level), flavour.end(level)
        assert first - 1e-9 <= axis[0] and axis[-1] <= last + 1e-9
        for low, high in zip(axis[:-1], axis[1:]):
            step = high - low
            if abs(low) <= flavour.band and abs(high) <= flavour.band:
                assert step == pytest.approx(flavour.fine_step, rel=1e-9, abs=0)
            elif low > flavour.band or high < -flavour.band:
                assert step == pytest.approx(flavour.coarse_step, rel=1e-9, abs=0)
            else:
                assert 0 < step <= flavour.coarse_step + 1e-9

        # every fine point inside the window, and the coarse points on the window's own steps
        count = int(round(flavour.band / flavour.fine_step))
        fine = flavour.fine_step * (np.arange(-count, count) + 0.5)
        for value in fine[(fine >= first - 1e-9) & (fine <= last + 1e-9)]:
            assert on_axis(value, axis)
        coarse = axis[np.abs(axis) > flavour.band]
        steps = (coarse - first) / flavour.coarse_step
        assert np.allclose(steps, np.round(steps), rtol=0, atol=1e-6)
        assert axis[-1] > last - flavour.coarse_step


@pytest.mark.parametrize("name", NAMES)
def test_segments_cover_exactly_the_vds_axis(name):
    flavour = sweep.lookup(name)
    layout = sweep.plots(flavour)
    for index, level in enumerate(flavour.levels()):
        segments = flavour.segments(level)
        points = [first + step * np.arange(int(round((last - first) / step)) + 1) for first, last, step in segments]
        assert np.allclose(np.concatenate(points), flavour.vds_axis(level), rtol=0, atol=1e-9)
        assert all(step in (flavour.fine_step, flavour.coarse_step) for _, _, step in segments)
        assert all(before[1] < after[0] for before, after in zip(segments[:-1], segments[1:]))
        plotted = [points for plotted_level, points in layout if plotted_level == index]
        assert np.allclose(np.concatenate(plotted), flavour.vds_axis(level), rtol=0, atol=1e-9)


@pytest.mark.parametrize("name", NAMES)
def test_grid_sizes_leave_out_the_cells_widths(name):
    flavour = sweep.lookup(name)
    for width in (0.42, 0.65, 1.0):
        assert width not in flavour.widths
    assert flavour.widths[1] < flavour.bottom_bin


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8_hvt"])
def test_dc_deck_sweeps_each_segment_of_each_level(name):
    flavour = sweep.lookup(name)
    p = flavour.polarity
    levels = [len(flavour.levels()) - 2, len(flavour.levels()) - 1]
    deck = sweep.dc_deck(name, TT, 0.52, 0.15, levels=levels)
    lines = deck.splitlines()
    alters = [line for line in lines if line.startswith("alter vb")]
    sweeps = [line for line in lines if line.startswith("dc vd")]
    assert alters == [f"alter vb dc={p * flavour.levels()[index]:.4f}" for index in levels]
    expected = []
    for index in levels:
        level = flavour.levels()[index]
        for first, last, step in flavour.segments(level):
            expected.append(f"dc vd {p * first:.4f} {p * last:.4f} {p * step:.4f} vg {p * flavour.start(level):.4f} "
                            f"{p * flavour.end(level):.4f} {p * flavour.step:.4f}")
    assert sweeps == expected
    assert sum(line.startswith("write result.raw") for line in lines) == len(sweep.plots(flavour, levels))


# STORED LAYOUT

def test_stack_pads_each_level_past_its_vds_axis():
    flavour = sweep.lookup("nfet_01v8")
    levels = [10, 11]
    axes = sweep.padded(flavour, levels)
    lengths = [len(flavour.vds_axis(flavour.levels()[index])) for index in levels]
    assert lengths[0] != lengths[1]
    assert axes.shape == (2, max(lengths))
    sizes = [(0.45, 0.15), (0.52, 0.15)]
    per_size = {}
    for number, size in enumerate(sizes):
        per_size[size] = {"qg": [np.full((flavour.window(), count), number + 0.25 * position)
                                 for position, count in enumerate(lengths)]}
    found_lengths, widths, data = sweep.stack(flavour, levels, per_size, sizes, ["qg"])
    assert found_lengths == [0.15] and widths == [0.45, 0.52]
    for position, count in enumerate(lengths):
        assert np.array_equal(axes[position, :count], flavour.vds_axis(flavour.levels()[levels[position]]))
        assert np.isnan(axes[position, count:]).all()
        assert np.isnan(data["qg"][:, :, position, :, count:]).all()
        assert (data["qg"][0, 1, position, :, :count] == 1 + 0.25 * position).all()


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8"])
def test_overlap_correction_swaps_drain_and_source_at_reverse_vds(name):
    flavour = sweep.lookup(name)
    p = flavour.polarity
    level = flavour.levels()[-2]
    vgs, vds = flavour.vgs_axis(level), flavour.vds_axis(level)
    raw = {quantity: np.full((len(vgs), len(vds)), 1.0 + index) for index, quantity in enumerate(sweep.SAVED)}
    cgso, cgdo, cgbo = 1e-16, 2e-16, 3e-16
    raw.update(cgso=np.full_like(raw["qg"], cgso), cgdo=np.full_like(raw["qg"], cgdo), cgbo=np.full_like(raw["qg"], cgbo))
    corrected = sweep.with_overlap(raw, p, vgs, vds, level)
    reverse = vds < 0
    assert reverse.any() and (~reverse).any()
    assert np.array_equal(corrected["cgd"], np.where(reverse, raw["cgs"], raw["cgd"]) - cgdo)
    assert np.array_equal(corrected["css"], np.where(reverse, raw["cdd"], raw["css"]) + cgso)

    # terminal voltages of one reverse point
    gate, drain, body = p * vgs[3], p * vds[0], p * level
    assert corrected["qd"][3, 0] == pytest.approx(p * raw["qs"][3, 0] - cgdo * (gate - drain), rel=1e-12, abs=0)
    assert corrected["qg"][3, 0] == pytest.approx(
        p * raw["qg"][3, 0] + cgso * gate + cgdo * (gate - drain) + cgbo * (gate - body), rel=1e-12, abs=0)


def test_meta_carries_what_the_table_needs():
    meta = sweep.meta_of("pfet_01v8_hvt", TT, refused=[(0.25, 0.51, "id 4.1 % off")])
    flavour = sweep.lookup("pfet_01v8_hvt")
    assert meta["temp"] == TT.temp and meta["polarity"] == -1
    assert meta["bins"] == list(flavour.length_bins) == [0.15, 0.18, 0.25, 0.51, 1.0]
    assert meta["length_pairs"] == [[0.18, 0.182], [0.25, 0.252]]
    assert meta["refused"] == [[0.25, 0.51, "id 4.1 % off"]]
    assert meta["models"] == ngspice.model_key(TT)
    assert meta["starts"] == [flavour.start(level) for level in flavour.levels()]


# BUDGET
# Raw float32 bytes of every stored quantity of every flavour and corner, with each
# level padded to the longest Vds axis. Compression is not counted on. The refinement
# adds at most one value to an interval per pass and splits it, so PASSES passes add
# 2^PASSES - 1 lengths to each length interval, and as many widths to each width
# interval that crosses no W bin edge.

def refined(values, edges, added, pairs=()):
    # an L pair's own interval is never refined
    inside = [(low, high) for low, high in zip(values[:-1], values[1:])
              if not any(low + 1e-9 < edge < high - 1e-9 for edge in edges) and (low, high) not in pairs]
    return len(values) + added * len(inside)


def all_tables_bytes(added):
    """Every flavour at every corner, with this many values added to each interval."""
    total = 0
    for flavour in sweep.FLAVOURS.values():
        levels = list(range(len(flavour.levels())))
        per_size = len(levels) * flavour.window() * sweep.padded(flavour, levels).shape[1]
        sizes = (refined(flavour.lengths, flavour.lengths, added, flavour.length_pairs)
                 * refined(flavour.widths, flavour.width_bins, added))
        total += sizes * per_size * len(sweep.QUANTITIES) * 4
    return total * len(CORNERS)


def test_refined_counts_only_intervals_inside_a_bin():
    assert refined((0.45, 0.6, 0.9), (0.42, 0.75), 7) == 3 + 7
    assert refined((0.18, 0.182, 0.25), (0.18, 0.182, 0.25), 7, ((0.18, 0.182),)) == 3 + 7
    assert refined((0.45, 0.6, 0.9), (0.42, 0.6, 0.75), 7) == 3 + 7
    assert refined((0.45, 0.6, 0.9), (0.42, 0.59, 0.75), 7) == 3


def test_tables_of_the_grid_sizes_fit_the_budget():
    assert all_tables_bytes(0) <= sweep.TABLE_BUDGET


@pytest.mark.xfail(strict=True, reason=(
    "With 7 values added to every length interval and every width interval inside a W bin, the tables "
    "hold 46855.4 MiB uncompressed against a budget of 2048 MiB. The grid sizes alone hold 1649.3 MiB, "
    "and one value added to every interval already gives 4333.5 MiB."))
def test_fully_refined_tables_fit_the_budget():
    assert all_tables_bytes(2 ** grid.PASSES - 1) <= sweep.TABLE_BUDGET


def test_table_budget_just_past_fails(tmp_path):
    paths = [tmp_path / "nfet_01v8.tt.npz", tmp_path / "nfet_01v8.ss.npz"]
    paths[0].write_bytes(b"\0" * 600)
    paths[1].write_bytes(b"\0" * 401)
    assert sweep.check_size(paths, 1001) == 1001
    with pytest.raises(sweep.BudgetError, match="over their"):
        sweep.check_size(paths, 1000)


def test_table_budget_needs_every_file(tmp_path):
    present = tmp_path / "nfet_01v8.tt.npz"
    present.write_bytes(b"\0" * 10)
    with pytest.raises(sweep.BudgetError, match="none.npz is missing"):
        sweep.check_size([present, tmp_path / "none.npz"], 1000)



# STORAGE

def test_packed_values_come_back_to_the_bit():
    generator = np.random.default_rng(5)
    values = generator.normal(0, 1e-15, (3, 2, 7, 9)).astype(np.float32)
    values[0, 1, 2, 3] = np.nan
    values[1, 0, :, -2:] = np.nan
    values[2, 1, 4, 4] = -np.inf
    values[2, 0, 0, 0] = -0.0
    words = generator.integers(0, 2 ** 32, (5, 6), dtype=np.uint32)
    for original in (values, words.view(np.float32)):
        packed = sweep.pack(original)
        assert packed.dtype == np.uint8 and packed.shape == (4, *original.shape)
        assert np.array_equal(sweep.unpack(packed).view(np.uint32), original.view(np.uint32))


def test_packed_smooth_table_deflates_smaller_than_plain_values():
    import zlib
    vgs, vds = np.meshgrid(np.linspace(-0.2, 2.2, 49), np.linspace(-0.2, 2.2, 57), indexing="ij")
    values = (1e-4 * np.log1p(np.exp((vgs - 0.5) / 0.04)) * np.tanh(vds / 0.1)).astype(np.float32)
    plain = len(zlib.compress(values.tobytes(), 6))
    assert len(zlib.compress(sweep.pack(values).tobytes(), 6)) < 0.8 * plain


@pytest.mark.parametrize("packed", [np.zeros((3, 4, 4), np.uint8), np.zeros((4, 4, 4), np.uint16),
                                    np.zeros((4, 5), np.uint8)])
def test_garbled_packed_values_fail(packed):
    with pytest.raises(sweep.PackingError):
        sweep.unpack(packed)


def test_a_single_axis_is_not_packed():
    with pytest.raises(sweep.PackingError, match="1 axes"):
        sweep.pack(np.ones(5, np.float32))


def test_table_reads_packed_and_plain_values_alike(tmp_path):
    from eccap.devices.table import stored_values
    values = np.arange(24, dtype=np.float32).reshape(2, 3, 4) * 1e-15
    assert np.array_equal(stored_values(sweep.pack(values)), values.astype(float))
    assert np.array_equal(stored_values(values), values.astype(float))
    with pytest.raises(ValueError, match="neither packed"):
        stored_values(np.arange(4, dtype=np.int32).reshape(2, 2))

# OPERATING POINTS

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
    level = flavour.levels()[-1]
    vgs, vds = flavour.vgs_axis(level), flavour.vds_axis(level)
    raw = {name: np.zeros((len(vgs), len(vds))) for name in sweep.SAVED}
    raw["qg"][:] = values["qg"]
    corrected = sweep.with_overlap(raw, flavour.polarity, vgs, vds, level)
    assert np.all(corrected["qg"] < 0)


def test_bsim_id_keeps_its_sign_at_negative_vds(build):
    """The table stores -i(vd), because BSIM4's own id stays positive when the channel reverses."""
    values = operating_point("nfet_01v8", 0.65, 0.15, 1.8, -0.3, 0.0, ["id"])
    assert values["id"] > 1e-5
    assert values["terminal_id"] < -1e-5
    assert values["terminal_id"] == pytest.approx(-values["id"], rel=0.01, abs=0)
    assert sweep.probe("nfet_01v8", "id") == "-i(vd)"


# ACCURACY CASES
# Tables of Id from the sweeps of a few sizes and levels around each case, stacked
# as the build stacks them, against direct operating points.

def small_table(name, widths, lengths, levels, bins=None):
    flavour = sweep.lookup(name)
    per_size = {(w, l): sweep.run_size(name, TT, w, l, levels, quantities=("id", "is"))[0]
                for w in widths for l in lengths}
    found_lengths, found_widths, data = sweep.stack(flavour, levels, per_size, sorted(per_size), ["id", "is"],
                                                    dtype=float)
    meta = sweep.meta_of(name, TT)
    meta["starts"] = [flavour.start(flavour.levels()[index]) for index in levels]
    if bins is not None:
        meta["bins"] = list(bins)
    return DeviceTable(meta, found_lengths, found_widths, flavour.levels()[levels], data, sweep.padded(flavour, levels))


@pytest.fixture(scope="module")
def case_tables(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ngspice, "BUILD", tmp_path_factory.mktemp("cases") / "build")
        yield {
            "subthreshold": small_table("nfet_01v8", (0.6, 0.8), (0.15, 0.18), [9, 10, 11], bins=(0.15, 0.18)),
            "5v": small_table("nfet_g5v0d10v5", (0.9, 3.0), (0.5, 0.6), [10, 11, 12], bins=(0.5, 0.6)),
        }


def direct_id(name, w, l, biases):
    points = [holdout.Point(name, w, l, *bias) for bias in biases]
    return [values["id"] for values in holdout.direct(name, TT, points)]


def test_straight_line_across_vds_misses_in_subthreshold(build):
    """nfet_01v8 W 0.65 um, L 0.15 um, Vgs 0.4875 V: a line between the Vds points 12.5 and 37.5 mV misses 25 mV."""
    middle, low, high = direct_id("nfet_01v8", 0.65, 0.15, [(0.4875, vds, 0.0) for vds in (0.025, 0.0125, 0.0375)])
    assert holdout.error("id", (low + high) / 2, middle, 0.65, 0.15) > 0.05


def test_subthreshold_case_at_25_mv(case_tables, build):
    table = case_tables["subthreshold"]
    [direct] = direct_id("nfet_01v8", 0.65, 0.15, [(0.4875, 0.025, 0.0)])
    assert holdout.error("id", table.value("id", 0.65, 0.15, 0.4875, 0.025, 0.0), direct, 0.65, 0.15) <= 0.025


def test_subthreshold_case_at_a_grid_width_is_inside_the_bias_share(case_tables, build):
    table = case_tables["subthreshold"]
    [direct] = direct_id("nfet_01v8", 0.6, 0.15, [(0.4875, 0.025, 0.0)])
    assert holdout.error("id", table.value("id", 0.6, 0.15, 0.4875, 0.025, 0.0), direct, 0.6, 0.15) <= 0.025


def test_straight_line_across_vgs_misses_on_the_5v_step(build):
    """nfet_g5v0d10v5 W 1 um, L 0.5 um, Vds 2.75 V: a line between Vgs 0.35 and 0.45 V misses 0.40 V."""
    middle, low, high = direct_id("nfet_g5v0d10v5", 1.0, 0.5, [(vgs, 2.75, 0.0) for vgs in (0.40, 0.35, 0.45)])
    assert holdout.error("id", (low + high) / 2, middle, 1.0, 0.5) > 0.05


def test_5v_case_near_threshold(case_tables, build):
    table = case_tables["5v"]
    [direct] = direct_id("nfet_g5v0d10v5", 1.0, 0.5, [(0.40, 2.75, 0.0)])
    assert holdout.error("id", table.value("id", 1.0, 0.5, 0.40, 2.75, 0.0), direct, 1.0, 0.5) <= holdout.BOUNDS["id"]


# nfet_01v8 at W 1 um and the level just below 0 V, on the grid columns either side
# of Vds 1.8 V: a table of the bin-edge lengths misses the size share at the middle
# of these intervals, so the refinement adds a length to each.
@pytest.fixture(scope="module")
def bin_edge_table(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ngspice, "BUILD", tmp_path_factory.mktemp("edges") / "build")
        yield small_table("nfet_01v8", (1.0,), sweep.lookup("nfet_01v8").lengths, [10])


@pytest.mark.parametrize("low, high", [(0.15, 0.18), (0.25, 0.5), (0.5, 1.0)])
def test_bin_edge_lengths_miss_the_size_share_at_the_middle(bin_edge_table, build, low, high):
    flavour = sweep.lookup("nfet_01v8")
    length = round((low + high) / 2, 5)
    level = flavour.levels()[10]
    axis = flavour.vds_axis(level)
    columns = np.nonzero(np.abs(axis - 1.8) < flavour.coarse_step)[0]
    assert np.allclose(axis[columns], [1.775, 1.825], rtol=0, atol=1e-9)

    w = 1.0
    direct = sweep.run_size("nfet_01v8", TT, w, length, [10], quantities=("id",))[0]["id"][0] * w
    predicted = bin_edge_table.at_size(w, length, ["id"]).grid("id")[0]
    found = grid.shares(predicted, direct, "id", w, length)
    found = np.where(grid.promised(flavour, 10), found, 0.0)
    assert found[:, columns].max() > 1
