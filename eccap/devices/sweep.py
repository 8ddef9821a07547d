import concurrent.futures
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import ngspice

# Past 3 GB, signoff copies into a fault's copy only the built files that it reads.
# The device tables get 2 GiB of that and the CSM the rest. The sweeps are not cached,
# because the table is their stored result and a cached copy would double it.
TABLE_BUDGET = 2 * 2 ** 30 // 14  # bytes per flavour and corner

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

    def sizes(self):
        return [(w, l) for l in self.lengths for w in self.widths]


# GRID
# The widths leave out every W that a chosen cell uses (nfet 0.42 and 0.65 um, pfet
# 1.0 um). The first two lie inside the bottom W bin, so that W 0.42 um extrapolates
# within it. The lengths are the model's L bin edges, because the binned parameters
# are smooth inside a bin and not across its edges.
LOW_VOLTAGE_WIDTHS = (0.45, 0.52, 0.6, 0.8, 3.0)
HIGH_VOLTAGE_WIDTHS = (0.45, 0.6, 0.9, 3.0, 12.0)


def low_voltage(name, polarity, lengths=(0.15, 0.18, 0.25, 0.5, 1.0), bottom_bin=0.55):
    return Flavour(name, polarity, 1.95, 0.025, 0.2, LOW_VOLTAGE_WIDTHS, lengths, 0.42, bottom_bin,
                   CheckPoint(0.8, lengths[0], 0.9125, 0.6125, -0.3875, -0.3))


def high_voltage(name, polarity):
    return Flavour(name, polarity, 5.5, 0.1, 0.5, HIGH_VOLTAGE_WIDTHS, (0.5, 0.6, 0.8, 1.0, 2.0), 0.42, 0.75,
                   CheckPoint(0.9, 0.5, 2.05, 1.25, -0.85, -0.4))


FLAVOURS = {
    "nfet_01v8": low_voltage("nfet_01v8", 1),
    "nfet_01v8_lvt": low_voltage("nfet_01v8_lvt", 1, bottom_bin=1.0),
    "pfet_01v8": low_voltage("pfet_01v8", -1),
    # At ss the kit's pfet_01v8_hvt stops with "Fatal: Pclm is not positive" at W 0.45 um
    # from L 0.49 to 0.50 um, so that length moves 10 nm into the upper bin.
    "pfet_01v8_hvt": low_voltage("pfet_01v8_hvt", -1, lengths=(0.15, 0.18, 0.25, 0.51, 1.0)),
    "pfet_01v8_lvt": low_voltage("pfet_01v8_lvt", -1, lengths=(0.35, 0.5, 1.0, 1.5)),
    "nfet_g5v0d10v5": high_voltage("nfet_g5v0d10v5", 1),
    "pfet_g5v0d10v5": high_voltage("pfet_g5v0d10v5", -1),
}


class BudgetError(RuntimeError):
    pass


def check_size(path, budget):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    size = path.stat().st_size
    if size > budget:
        raise BudgetError(f"{path} holds {size / 2 ** 20:.1f} MiB, over its {budget / 2 ** 20:.1f} MiB budget")
    return size


def lookup(name):
    try:
        return FLAVOURS[name]
    except KeyError:
        raise KeyError(f"no device table is planned for {name}; built flavours: {', '.join(FLAVOURS)}") from None


def device(flavour_name):
    return f"m.xm1.msky130_fd_pr__{flavour_name}"


def probe(flavour_name, quantity):
    # BSIM4's own id stays positive at negative Vds, because it is the channel current
    # in the model's internal orientation. The sources give the terminal currents, each
    # with its own junction's leakage.
    if quantity in ("id", "is"):
        return f"-i(v{quantity[1]})"
    return f"@{device(flavour_name)}[{quantity}]"


def _saves(flavour_name):
    return " ".join(probe(flavour_name, quantity).lstrip("-") for quantity in SAVED)


def dc_deck(flavour_name, corner, w, l, kit=None):
    flavour = lookup(flavour_name)
    p = flavour.polarity
    width = flavour.window()
    sweeps = []
    for level in flavour.levels():
        first = flavour.start(level)
        last = round(first + (width - 1) * flavour.step, 6)
        sweeps.append(f"alter vb dc={p * level:.4f}")
        sweeps.append(
            f"dc vd {p * first:.4f} {p * last:.4f} {p * flavour.step:.4f} "
            f"vg {p * first:.4f} {p * last:.4f} {p * flavour.step:.4f}")
        for quantity in SAVED:
            sweeps.append(f"let {quantity} = {probe(flavour_name, quantity)}")
        sweeps.append("write result.raw " + " ".join(SAVED))
    return ngspice.render(
        "device_dc.sp", flavour=flavour_name, w=f"{w:g}", l=f"{l:g}", corner=corner.name,
        header=ngspice.header(corner, kit), saves=_saves(flavour_name), sweeps="\n".join(sweeps))


def with_overlap(raw, flavour, level):
    # ngspice reports BSIM4's intrinsic charges and capacitances, and the overlap
    # capacitances cgso, cgdo and cgbo (fringe included) apart. The overlaps are
    # constant because the kit sets cgsl = cgdl = 0.
    p = flavour.polarity
    axis = p * (flavour.start(level) + flavour.step * np.arange(flavour.window()))
    vgs = axis[:, None] * np.ones_like(raw["qg"])
    vds = axis[None, :] * np.ones_like(raw["qg"])
    vbs = p * level
    cgso, cgdo, cgbo = raw["cgso"], raw["cgdo"], raw["cgbo"]
    total = {name: raw[name].copy() for name in QUANTITIES}

    # At negative Vds BSIM4 swaps source and drain inside and reports the intrinsic
    # terms in that orientation, so they are swapped back to the terminals.
    reverse = p * vds < 0
    for drain_term, source_term in (("qd", "qs"), ("cgd", "cgs"), ("cdd", "css")):
        total[drain_term] = np.where(reverse, raw[source_term], raw[drain_term])
        total[source_term] = np.where(reverse, raw[drain_term], raw[source_term])
    raw = dict(raw, **{name: total[name] for name in ("qd", "qs", "cgd", "cgs", "cdd", "css")})
    # ngspice gives a pfet's intrinsic charges with the sign of an nfet's
    total["qg"] = p * raw["qg"] + cgso * vgs + cgdo * (vgs - vds) + cgbo * (vgs - vbs)
    total["qd"] = p * raw["qd"] - cgdo * (vgs - vds)
    total["qs"] = p * raw["qs"] - cgso * vgs
    total["qb"] = p * raw["qb"] - cgbo * (vgs - vbs)
    total["cgg"] = raw["cgg"] + cgso + cgdo + cgbo
    total["cgs"] = raw["cgs"] - cgso
    total["cgd"] = raw["cgd"] - cgdo
    total["cgb"] = raw["cgb"] - cgbo
    total["cdd"] = raw["cdd"] + cgdo
    total["css"] = raw["css"] + cgso
    return total


def jobs(flavour_name, corner, kit=None):
    flavour = lookup(flavour_name)
    wanted = [f"{index}/{quantity}" for index in range(len(flavour.levels())) for quantity in SAVED]
    return [(dc_deck(flavour_name, corner, w, l, kit), wanted) for w, l in flavour.sizes()]


def _build_one(job):
    flavour_name, corner, folder = job
    results = [ngspice.run(deck, wanted, use_cache=False) for deck, wanted in jobs(flavour_name, corner)]
    return assemble(flavour_name, corner, results, folder)


def build_all(flavour_names, corners, folder=None, workers=None):
    """One worker per flavour and corner, each running its sizes and writing its table."""
    pairs = [(name, corner, folder) for corner in corners for name in flavour_names]
    workers = min(len(pairs), workers or ngspice.cores())
    if workers == 1:
        return [_build_one(pair) for pair in pairs]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_build_one, pairs))


def build(flavour_name, corner, folder=None):
    return build_all([flavour_name], [corner], folder, workers=1)[0]


def assemble(flavour_name, corner, results, folder=None):
    flavour = lookup(flavour_name)
    levels = flavour.levels()
    width = flavour.window()
    sizes = flavour.sizes()
    shape = (len(flavour.lengths), len(flavour.widths))
    data = {quantity: np.empty(shape + (len(levels), width, width), np.float32) for quantity in QUANTITIES}
    overlaps = {name: np.empty(shape, np.float32) for name in OVERLAPS}
    for (w, l), result in zip(sizes, results):
        li, wi = flavour.lengths.index(l), flavour.widths.index(w)
        for index, level in enumerate(levels):
            raw = {}
            for quantity in SAVED:
                values = result[f"{index}/{quantity}"]
                if values.size != width * width:
                    raise ngspice.SimulationError(
                        f"{flavour_name} W={w} L={l}: level {index} has {values.size} points, not {width ** 2}")
                # dc vd inner, vg outer: rows are Vgs, columns Vds
                raw[quantity] = values.reshape(width, width) / w
            for quantity, values in with_overlap(raw, flavour, level).items():
                data[quantity][li, wi, index] = values
            for name in OVERLAPS:
                overlaps[name][li, wi] = raw[name][0, 0]

    folder = Path(folder or ngspice.BUILD / "devices")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{flavour_name}.{corner.name}.npz"
    meta = {
        "flavour": flavour_name, "corner": corner.name, "polarity": flavour.polarity,
        "vdd": corner.vdd, "step": flavour.step, "window": width,
        "starts": [flavour.start(level) for level in levels], "ngspice": ngspice.version(),
        "wmin": flavour.wmin, "bottom_bin": flavour.bottom_bin,
    }
    index = pd.MultiIndex.from_product([flavour.lengths, flavour.widths], names=["l_um", "w_um"])
    np.savez_compressed(
        path, meta=json.dumps(meta), lengths=np.array(flavour.lengths), widths=np.array(flavour.widths),
        levels=levels, sizes=index.to_frame(index=False).to_numpy(), **data,
        **{f"overlap_{name}": values for name, values in overlaps.items()})
    check_size(path, TABLE_BUDGET)
    return path
