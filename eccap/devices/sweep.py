import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import ngspice

# Past 3 GB, signoff copies into a fault's copy only the built files that it reads.
# The device tables get 2 GiB of that and the CSM the rest. The sweeps are not cached,
# because the table is their stored result and a cached copy would double it.
TABLE_BUDGET = 2 * 2 ** 30  # bytes, every flavour and corner together

QUANTITIES = ("id", "is", "qg", "qd", "qs", "qb", "cgg", "cgs", "cgd", "cgb", "cdd", "css", "capbd", "capbs")
OVERLAPS = ("cgso", "cgdo", "cgbo")
SAVED = QUANTITIES + OVERLAPS


@dataclass(frozen=True)
class CheckPoint:
    """AC check size and biases, nfet-normalised, on grid points of the flavour."""
    w: float            # um
    l: float            # um
    vgs: float          # V
    vds: float          # V, forward
    reverse_vds: float  # V
    vbs: float          # V

    def biases(self):
        return (self.vgs, self.vds, self.vbs), (self.vgs, self.reverse_vds, self.vbs)


@dataclass(frozen=True)
class Flavour:
    name: str
    polarity: int         # +1 nfet, -1 pfet
    vmax: float           # sweep range, V
    step: float           # bias step, V
    level_step: float     # body bias step, V
    widths: tuple         # um
    lengths: tuple        # um
    wmin: float           # bottom edge of the bottom W bin, um
    bottom_bin: float     # top edge of the bottom W bin, um
    check: CheckPoint
    width_bins: tuple     # the kit's W bin edges, um
    coarse_step: float    # Vds step outside the band around 0 V, V
    fine_step: float = 0.025  # Vds step inside the band, V
    band: float = 0.2         # half width of the band, V
    length_bins: tuple = ()   # the kit's L bin edges, um; the lengths where empty
    length_pairs: tuple = ()  # (edge, edge + LENGTH_PAIR) of each paired L edge, um

    @property
    def half(self):
        return self.step / 2

    @property
    def margin(self):
        return self.level_step + self.half

    def levels(self):
        """Body biases, nfet-normalised and ascending. 0 V is never one."""
        count = int(np.ceil((self.vmax + 0.1) / self.level_step)) + 1
        return np.round(np.sort(0.1 - self.level_step * np.arange(count)), 6)

    def window(self):
        """Points of each level's Vgs and Vds axis."""
        points = (self.vmax + 2 * self.margin) / self.step
        if abs(points - round(points)) > 1e-9:
            raise ValueError(f"{self.name}: sweep range is not a whole number of steps")
        return int(round(points)) + 1

    def start(self, level):
        """First Vgs and Vds of a level's window, normalised."""
        return round(level - self.margin, 6)

    def end(self, level):
        return round(self.start(level) + (self.window() - 1) * self.step, 6)

    def vgs_axis(self, level):
        return np.round(self.start(level) + self.step * np.arange(self.window()), 6)

    def segments(self, level):
        """Vds sweeps of a level: (first, last, step) with the step fine inside the band
        around 0 V and coarse outside it, each inside the level's window."""
        first, last = self.start(level), self.end(level)
        coarse = np.round(first + self.coarse_step * np.arange(int(np.floor((last - first) / self.coarse_step + 1e-9)) + 1), 6)
        count = int(round(self.band / self.fine_step))
        fine = np.round(self.fine_step * (np.arange(-count, count) + 0.5), 6)
        fine = fine[(fine >= first - 1e-9) & (fine <= last + 1e-9)]
        below = coarse[coarse < -self.band - 1e-9]
        above = coarse[coarse > self.band + 1e-9]
        found = []
        for points, step in ((below, self.coarse_step), (fine, self.fine_step), (above, self.coarse_step)):
            if len(points):
                found.append((float(points[0]), float(points[-1]), step))
        return found

    def vds_axis(self, level):
        points = []
        for first, last, step in self.segments(level):
            points += list(np.round(first + step * np.arange(int(round((last - first) / step)) + 1), 6))
        return np.array(points)

    def sizes(self):
        return [(w, l) for l in self.lengths for w in self.widths]


# GRID
# The lengths are the model's L bin edges, because the binned parameters are smooth
# inside a bin and not across its edges. The model card that ngspice selects changes
# L bin 0.9 to 1.1 nm above each drawn edge, at tt and ss alike, so a drawn edge
# holds the lower bin's top. Each edge inside the grid has a second length 2 nm above
# it, the upper bin's bottom, and the table refuses the lengths between the two; a
# drawn L lies on the kit's 5 nm grid, so none falls there. The widths hold a pair just either side of
# each W bin edge inside the grid, so that no interval but the pair's own crosses an
# edge. Above the edge at 1.0 um the current per um falls steeply with W, so 1.05 um
# is a grid width too. They leave out every W that a chosen cell uses (nfet 0.42 and
# 0.65 um, pfet 1.0 um). The first two lie inside the bottom W bin, so that W 0.42 um
# extrapolates within it.
LENGTH_PAIR = 0.002  # um
LOW_VOLTAGE_WIDTHS = (0.45, 0.52, 0.548, 0.552, 0.8, 0.995, 1.005, 1.05, 3.0)
LOW_VOLTAGE_BINS = (0.42, 0.55, 1.0, 3.0)
LOW_VT_WIDTHS = (0.45, 0.52, 0.6, 0.8, 0.995, 1.005, 3.0)
LOW_VT_BINS = (0.42, 1.0, 3.0)
HIGH_VOLTAGE_WIDTHS = (0.45, 0.6, 0.9, 3.0, 12.0)
# The 5 V nfet is continuous at its W bin edges but its slopes are not, and near flat
# band Qg per um peaks there (ss, W 0.6 to 1.0 um: 0 to -1.1e-17 F/um), so each edge
# inside the grid is a grid width, except 1.0 um, a width that a cell may use, which
# has a pair either side. The 5 V pfet keeps the widths above: on the edges its length
# refinement, chasing the impact-ionisation current, ran past 34 minutes a corner.
HIGH_VOLTAGE_NFET_WIDTHS = (0.45, 0.6, 0.75, 0.995, 1.005, 3.0, 5.0, 7.0, 12.0)


def paired(edges, unpaired=()):
    """Grid lengths and L pairs: every edge, and each inner edge's upper length."""
    pairs = tuple((edge, round(edge + LENGTH_PAIR, 6)) for edge in edges[1:-1] if edge not in unpaired)
    return tuple(sorted(set(edges) | {upper for _, upper in pairs})), pairs


def low_voltage(name, polarity, lengths=(0.15, 0.18, 0.25, 0.5, 1.0), bottom_bin=0.55,
                widths=LOW_VOLTAGE_WIDTHS, bins=LOW_VOLTAGE_BINS, unpaired=()):
    grid_lengths, pairs = paired(lengths, unpaired)
    return Flavour(name, polarity, 1.95, 0.05, 0.2, widths, grid_lengths, 0.42, bottom_bin,
                   CheckPoint(0.8, lengths[0], 0.925, 0.625, -0.375, -0.3), bins, coarse_step=0.05,
                   length_bins=lengths, length_pairs=pairs)


def high_voltage(name, polarity, bins, widths=HIGH_VOLTAGE_WIDTHS, check_width=0.9):
    return Flavour(name, polarity, 5.5, 0.1, 0.5, widths, (0.5, 0.6, 0.8, 1.0, 2.0), 0.42, 0.75,
                   CheckPoint(check_width, 0.5, 2.05, 1.25, -0.85, -0.4), bins, coarse_step=0.1)


FLAVOURS = {
    "nfet_01v8": low_voltage("nfet_01v8", 1),
    "nfet_01v8_lvt": low_voltage("nfet_01v8_lvt", 1, bottom_bin=1.0, widths=LOW_VT_WIDTHS, bins=LOW_VT_BINS),
    "pfet_01v8": low_voltage("pfet_01v8", -1),
    # At ss the kit's pfet_01v8_hvt stops with "Fatal: Pclm is not positive" at W 0.45 um
    # from L 0.49 to 0.50 um, so that length moves 10 nm into the upper bin and has no pair.
    "pfet_01v8_hvt": low_voltage("pfet_01v8_hvt", -1, lengths=(0.15, 0.18, 0.25, 0.51, 1.0), unpaired=(0.51,)),
    "pfet_01v8_lvt": low_voltage("pfet_01v8_lvt", -1, lengths=(0.35, 0.5, 1.0, 1.5)),
    "nfet_g5v0d10v5": high_voltage("nfet_g5v0d10v5", 1, (0.42, 0.75, 1.0, 3.0, 5.0, 7.0, 15.0),
                                   HIGH_VOLTAGE_NFET_WIDTHS, check_width=0.75),
    "pfet_g5v0d10v5": high_voltage("pfet_g5v0d10v5", -1, (0.42, 0.75, 1.0, 3.0, 7.0, 15.0)),
}


class BudgetError(RuntimeError):
    pass


# STORAGE
# A quantity's float32 values are stored without loss as the bytes of the second
# difference of their bit patterns along Vgs and Vds, one plane per byte of the word.
# Neighbouring points of a smooth table share their high bytes, so the planes deflate
# to about half of what the plain float32 array does (0.359 against 0.66 of the raw
# size, nfet_01v8 tt at commit c4770d2).

class PackingError(ValueError):
    pass


def pack(values):
    """uint8 array [4, ...] of float32 values, exact to the bit (NaN too)."""
    words = np.ascontiguousarray(values, dtype=np.float32).view(np.uint32)
    if words.ndim < 2:
        raise PackingError(f"a table of {words.ndim} axes cannot be packed; Vgs and Vds are the last two")
    zero = np.zeros_like(words[..., :1])
    steps = np.diff(words, axis=-1, prepend=zero)
    steps = np.diff(steps, axis=-2, prepend=np.zeros_like(steps[..., :1, :]))
    return np.ascontiguousarray(np.moveaxis(steps.view(np.uint8).reshape(*words.shape, 4), -1, 0))


def unpack(packed):
    """The float32 values of pack()."""
    packed = np.asarray(packed)
    if packed.dtype != np.uint8 or packed.ndim < 3 or packed.shape[0] != 4:
        raise PackingError(f"packed values must be uint8 [4, ...] with two table axes at least, "
                           f"not {packed.dtype} {list(packed.shape)}")
    steps = np.ascontiguousarray(np.moveaxis(packed, 0, -1)).view("<u4")[..., 0]
    words = np.cumsum(np.cumsum(steps, axis=-2, dtype=np.uint32), axis=-1, dtype=np.uint32)
    return words.view(np.float32)


def check_size(paths, budget):
    """Bytes of the table files together, which must not pass the budget."""
    total = 0
    for path in map(Path, paths):
        if not path.is_file():
            raise BudgetError(f"{path} is missing")
        total += path.stat().st_size
    if total > budget:
        raise BudgetError(f"the tables hold {total / 2 ** 20:.1f} MiB, over their {budget / 2 ** 20:.1f} MiB budget")
    return total


def lookup(name):
    try:
        return FLAVOURS[name]
    except KeyError:
        raise KeyError(f"no device table is planned for {name}; built flavours: {', '.join(FLAVOURS)}") from None


def device(flavour_name, index=1):
    return f"m.xm{index}.msky130_fd_pr__{flavour_name}"


def probe(flavour_name, quantity, index=None):
    # BSIM4's own id stays positive at negative Vds, because it is the channel current
    # in the model's internal orientation. The meters give the terminal currents, each
    # with its own junction's leakage.
    if quantity in ("id", "is"):
        return f"-i(v{quantity[1]}{'' if index is None else index})"
    return f"@{device(flavour_name, 1 if index is None else index)}[{quantity}]"


def plots(flavour, levels=None):
    """(level index, Vds points) of each dc sweep of a size's deck, in the order written."""
    chosen = range(len(flavour.levels())) if levels is None else levels
    found = []
    for index in chosen:
        level = flavour.levels()[index]
        for first, last, step in flavour.segments(level):
            found.append((index, np.round(first + step * np.arange(int(round((last - first) / step)) + 1), 6)))
    return found


def dc_deck(flavour_name, corner, w, l, kit=None, levels=None):
    return sizes_deck(flavour_name, corner, [(w, l)], kit, levels)


def sizes_deck(flavour_name, corner, sizes, kit=None, levels=None):
    """Every size on the same four sources, swept together at each body bias."""
    flavour = lookup(flavour_name)
    p = flavour.polarity
    devices, names = [], []
    for index, (w, l) in enumerate(sizes, start=1):
        devices += [f"xm{index} d{index} g s{index} b sky130_fd_pr__{flavour_name} w={w:g} l={l:g}",
                    f"vd{index} d{index} d 0", f"vs{index} s{index} s 0"]
        names += [(f"{quantity}{index}", probe(flavour_name, quantity, index)) for quantity in SAVED]
    sweeps = []
    current = None
    for index, points in plots(flavour, levels):
        level = flavour.levels()[index]
        if index != current:
            sweeps.append(f"alter vb dc={p * level:.4f}")
            current = index
        first, last = flavour.start(level), flavour.end(level)
        step = points[1] - points[0] if len(points) > 1 else flavour.fine_step
        sweeps.append(
            f"dc vd {p * points[0]:.4f} {p * points[-1]:.4f} {p * step:.4f} "
            f"vg {p * first:.4f} {p * last:.4f} {p * flavour.step:.4f}")
        sweeps += [f"let {name} = {source}" for name, source in names]
        sweeps.append("write result.raw " + " ".join(name for name, _ in names))
    saves = " ".join(source.lstrip("-") for _, source in names)
    return ngspice.render(
        "device_dc.sp", flavour=flavour_name, sizes=", ".join(f"W={w:g}u L={l:g}u" for w, l in sizes),
        corner=corner.name, header=ngspice.header(corner, kit), devices="\n".join(devices), saves=saves,
        sweeps="\n".join(sweeps))


def with_overlap(raw, polarity, vgs_axis, vds_axis, level):
    p = polarity
    vgs = p * np.asarray(vgs_axis)[:, None] * np.ones_like(raw["qg"])
    vds = p * np.asarray(vds_axis)[None, :] * np.ones_like(raw["qg"])
    return terminal_charges(raw, polarity, vgs, vds, p * level)


def terminal_charges(raw, polarity, vgs, vds, vbs, quantities=QUANTITIES):
    """Terminal charges and capacitances with the overlaps added, at actual terminal voltages."""
    # ngspice reports BSIM4's intrinsic charges and capacitances, and the overlap
    # capacitances cgso, cgdo and cgbo (fringe included) apart. The kit's nfets set
    # cgsl = cgdl = 0, so their overlaps are constant. Its pfets do not, so there the
    # overlap charge taken as cgdo times the voltage has a slope a little off cgdo
    # (design review row B12).
    p = polarity
    cgso, cgdo, cgbo = raw["cgso"], raw["cgdo"], raw["cgbo"]
    total = {name: raw[name].copy() for name in quantities}

    # At negative Vds BSIM4 swaps source and drain inside and reports the intrinsic
    # terms in that orientation, so they are swapped back to the terminals.
    reverse = p * vds < 0
    for drain_term, source_term in (("qd", "qs"), ("cgd", "cgs"), ("cdd", "css")):
        if drain_term in total:
            total[drain_term] = np.where(reverse, raw[source_term], raw[drain_term])
            total[source_term] = np.where(reverse, raw[drain_term], raw[source_term])
    raw = dict(raw, **{name: total[name] for name in ("qd", "qs", "cgd", "cgs", "cdd", "css") if name in total})
    # ngspice gives a pfet's intrinsic charges with the sign of an nfet's
    total["qg"] = p * raw["qg"] + cgso * vgs + cgdo * (vgs - vds) + cgbo * (vgs - vbs)
    total["qd"] = p * raw["qd"] - cgdo * (vgs - vds)
    total["qs"] = p * raw["qs"] - cgso * vgs
    total["qb"] = p * raw["qb"] - cgbo * (vgs - vbs)
    if "cgg" in total:
        total["cgg"] = raw["cgg"] + cgso + cgdo + cgbo
        total["cgs"] = raw["cgs"] - cgso
        total["cgd"] = raw["cgd"] - cgdo
        total["cgb"] = raw["cgb"] - cgbo
        total["cdd"] = raw["cdd"] + cgdo
        total["css"] = raw["css"] + cgso
    return total


def run_size(flavour_name, corner, w, l, levels=None, kit=None, quantities=QUANTITIES):
    """Per-um values of one size: {quantity: [level][Vgs, Vds]} on each level's axes, and the overlaps."""
    return run_sizes(flavour_name, corner, [(w, l)], levels, kit, quantities)[(w, l)]


def run_sizes(flavour_name, corner, sizes, levels=None, kit=None, quantities=QUANTITIES):
    """run_size of several sizes in one ngspice run: {(w, l): (values, overlaps)}."""
    flavour = lookup(flavour_name)
    sizes = list(dict.fromkeys(sizes))
    chosen = list(range(len(flavour.levels()))) if levels is None else list(levels)
    layout = plots(flavour, chosen)
    wanted = [f"{plot}/{quantity}{index}" for plot in range(len(layout))
              for index in range(1, len(sizes) + 1) for quantity in SAVED]
    result = ngspice.run(sizes_deck(flavour_name, corner, sizes, kit, chosen), wanted, use_cache=False)
    rows = flavour.window()
    found = {}
    for index, (w, l) in enumerate(sizes, start=1):
        pieces = {}
        for plot, (level_index, points) in enumerate(layout):
            part = {}
            for quantity in SAVED:
                values = result[f"{plot}/{quantity}{index}"]
                if values.size != rows * len(points):
                    raise ngspice.SimulationError(
                        f"{flavour_name} W={w} L={l}: sweep {plot} has {values.size} points, not {rows * len(points)}")
                # dc vd inner, vg outer: rows are Vgs, columns Vds
                part[quantity] = values.reshape(rows, len(points)) / w
            pieces.setdefault(level_index, []).append(part)
        values = {quantity: [] for quantity in quantities}
        overlaps = {}
        for level_index in chosen:
            level = flavour.levels()[level_index]
            raw = {quantity: np.concatenate([part[quantity] for part in pieces[level_index]], axis=1)
                   for quantity in SAVED}
            corrected = with_overlap(raw, flavour.polarity, flavour.vgs_axis(level), flavour.vds_axis(level), level)
            for quantity in quantities:
                values[quantity].append(corrected[quantity])
            overlaps = {name: float(raw[name][0, 0]) for name in OVERLAPS}
        found[(w, l)] = (values, overlaps)
    return found


def padded(flavour, levels):
    """Vds axes of the levels, padded with NaN to one length."""
    axes = [flavour.vds_axis(flavour.levels()[index]) for index in levels]
    width = max(len(axis) for axis in axes)
    return np.array([np.pad(axis, (0, width - len(axis)), constant_values=np.nan) for axis in axes])


def stack(flavour, levels, per_size, sizes, quantities, dtype=np.float32):
    """{quantity: array [L, W, level, Vgs, Vds]} from per-size values, NaN beyond a level's Vds axis."""
    lengths = sorted({l for _, l in sizes})
    widths = sorted({w for w, _ in sizes})
    width = padded(flavour, levels).shape[1]
    shape = (len(lengths), len(widths), len(levels), flavour.window(), width)
    data = {quantity: np.full(shape, np.nan, dtype) for quantity in quantities}
    for (w, l), values in per_size.items():
        li, wi = lengths.index(l), widths.index(w)
        for quantity in quantities:
            for index, block in enumerate(values[quantity]):
                data[quantity][li, wi, index, :, :block.shape[1]] = block
    return lengths, widths, data


def meta_of(flavour_name, corner, kit=None, refused=()):
    flavour = lookup(flavour_name)
    return {
        "flavour": flavour_name, "corner": corner.name, "polarity": flavour.polarity,
        "vdd": corner.vdd, "temp": corner.temp, "step": flavour.step, "window": flavour.window(),
        "starts": [flavour.start(level) for level in flavour.levels()], "ngspice": ngspice.version(),
        "wmin": flavour.wmin, "bottom_bin": flavour.bottom_bin, "models": ngspice.model_key(corner, kit),
        "bins": list(flavour.length_bins or flavour.lengths), "width_bins": list(flavour.width_bins),
        "length_pairs": [list(pair) for pair in flavour.length_pairs],
        "refused": [list(entry) for entry in refused],
    }


def write(flavour_name, corner, per_size, overlaps, refused=(), folder=None, kit=None):
    """The table file of one flavour and corner from the sweeps of every size."""
    flavour = lookup(flavour_name)
    levels = list(range(len(flavour.levels())))
    sizes = sorted(per_size)
    lengths, widths, data = stack(flavour, levels, per_size, sizes, QUANTITIES)
    if len(sizes) != len(lengths) * len(widths):
        raise ngspice.SimulationError(f"{flavour_name} {corner.name}: {len(sizes)} sizes do not fill the W-L grid")
    overlap_arrays = {name: np.empty((len(lengths), len(widths)), np.float32) for name in OVERLAPS}
    for (w, l), values in overlaps.items():
        for name in OVERLAPS:
            overlap_arrays[name][lengths.index(l), widths.index(w)] = values[name]

    folder = Path(folder or ngspice.BUILD / "devices")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{flavour_name}.{corner.name}.npz"
    index = pd.MultiIndex.from_product([lengths, widths], names=["l_um", "w_um"])
    np.savez_compressed(
        path, meta=json.dumps(meta_of(flavour_name, corner, kit, refused)), lengths=np.array(lengths),
        widths=np.array(widths), levels=flavour.levels(), vds_axes=padded(flavour, levels),
        sizes=index.to_frame(index=False).to_numpy(), **{name: pack(values) for name, values in data.items()},
        **{f"overlap_{name}": values for name, values in overlap_arrays.items()})
    return path
