import numpy as np

from .. import ngspice
from .sweep import lookup
from .table import DeviceTable

FREQUENCY = 1e6
TOLERANCE = 0.01  # of the AC value of each term

# The pin charge reads the stored charges, so the slopes of the gate charge gate the
# build, and the drain charge's at positive Vds. The capacitances that ngspice reports
# for BSIM4 are not exact slopes of its own charges, and the qd slope at negative Vds
# misses too. Both are listed and gate nothing.
# The qg slope in Vds at positive Vds is listed as well. In saturation, where it is
# smallest, a central difference of direct runs of pfet_01v8 at tt over 4 mV misses AC
# by 1 to 2 % as the table does, through the pfets' overlap charge (design review B12).
GATED = {("cgg", 1), ("cgg", -1), ("cgd", -1), ("cdd", 1)}  # (term, sign of nfet-normalised Vds)

# Each AC excitation gives one column of the terminal capacitance matrix. The gate row
# is cgg, cgd, cgs and cgb, and the drain and source diagonals add their junction.
TERMS = {
    "cgg": ("vg", "g", ()), "cgd": ("vd", "g", ()), "cgs": ("vs", "g", ()), "cgb": ("vb", "g", ()),
    "cdd": ("vd", "d", ("capbd",)), "css": ("vs", "s", ("capbs",)),
}
SOURCES = ("vg", "vd", "vs", "vb")


# AC RUN

def ac_deck(flavour_name, corner, bias, kit=None):
    flavour = lookup(flavour_name)
    p = flavour.polarity
    vgs, vds, vbs = (p * value for value in bias)
    lines = []
    for source in SOURCES:
        lines.append(f"alter {source} ac=1")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for terminal in "gds":
            lines.append(f"let {source}_{terminal} = imag(i(v{terminal}))")
        lines.append(f"write result.raw {source}_g {source}_d {source}_s")
        lines.append(f"alter {source} ac=0")
    return ngspice.render(
        "device_ac.sp", flavour=flavour_name, w=f"{flavour.check.w:g}", l=f"{flavour.check.l:g}",
        corner=corner.name, header=ngspice.header(corner, kit), vg=f"{vgs:.4f}", vd=f"{vds:.4f}",
        vb=f"{vbs:.4f}", saves="all", excitations="\n".join(lines))


def measured(flavour_name, corner, bias, kit=None):
    deck = ac_deck(flavour_name, corner, bias, kit)
    wanted = [f"{index}/{source}_{terminal}" for index, source in enumerate(SOURCES) for terminal in "gds"]
    result = ngspice.run(deck, wanted)
    omega = 2 * np.pi * FREQUENCY
    values = {}
    for term, (excited, terminal, _) in TERMS.items():
        # i(vX) flows into the source's + node, so the device draws -i(vX)
        values[term] = -result[f"{SOURCES.index(excited)}/{excited}_{terminal}"][0] / omega
    return values


# JUDGEMENT

def charge_slopes(sized, vgs, vds, vbs):
    """cgg, cgd and cdd as central differences of the stored charges. Across Vgs the
    difference is a quarter step of the cubic, across Vds one Vds interval each side."""
    table = sized.table
    p = table.polarity
    gate = table.step / 4 * p
    level = int(np.argmin(np.abs(table.levels - p * vbs)))
    axis = table.vds_axes[level, :table.counts[level]]
    column = int(np.argmin(np.abs(axis - p * vds)))
    if abs(axis[column] - p * vds) > 1e-6 or not 0 < column < len(axis) - 1:
        raise ngspice.SimulationError(f"{table.flavour}: Vds {vds:g} V is not an inner point of the table's axis")
    # a difference across uneven intervals is the slope off the point
    if abs((axis[column + 1] - axis[column]) - (axis[column] - axis[column - 1])) > 1e-9:
        raise ngspice.SimulationError(f"{table.flavour}: Vds {vds:g} V has unevenly spaced neighbours")
    low, high = p * axis[column - 1], p * axis[column + 1]
    value = sized.value
    return {
        "cgg": (value("qg", vgs + gate, vds, vbs) - value("qg", vgs - gate, vds, vbs)) / (2 * gate),
        "cgd": (value("qg", vgs, high, vbs) - value("qg", vgs, low, vbs)) / (high - low),
        "cdd": (value("qd", vgs, high, vbs) - value("qd", vgs, low, vbs)) / (high - low)
        + value("capbd", vgs, vds, vbs),
    }


def compare(saved, ac, tolerance, label):
    """Error relative to the AC value."""
    for name, value in (("table", saved), ("AC", ac)):
        if value is None or not np.isfinite(value):
            raise ngspice.SimulationError(f"{label}: {name} value {value!r} is missing or not a number")
    if ac == 0:
        raise ngspice.SimulationError(f"{label}: AC value is zero, which bounds nothing relative to it")
    error = (saved - ac) / abs(ac)
    line = f"{label}: table {saved * 1e15:.4f} fF, AC {ac * 1e15:.4f} fF, {100 * error:+.2f} %"
    return line, abs(error) <= tolerance


def judge(sized, bias, ac, label):
    """Report lines, listed misses and gated misses of one bias against its AC columns."""
    p = sized.table.polarity
    vgs, vds, vbs = (p * value for value in bias)
    where = f"{label} at Vds {vds:+.4f} V"
    lines = [f"Vgs {vgs:+.4f} V, Vds {vds:+.4f} V, Vbs {vbs:+.4f} V"]
    listed, gated = [], []
    for term, (_, _, junctions) in TERMS.items():
        saved = sized.value(term, vgs, vds, vbs) + sum(sized.value(j, vgs, vds, vbs) for j in junctions)
        line, good = compare(saved, ac[term], TOLERANCE, term + "".join("+" + j for j in junctions))
        lines.append(f"  reported {line}" + ("" if good else " (miss, not gated)"))
        if not good:
            listed.append(f"{where}: reported {line}")
    for term, slope in charge_slopes(sized, vgs, vds, vbs).items():
        gates = (term, 1 if vds * p > 0 else -1) in GATED
        line, good = compare(slope, ac[term], TOLERANCE, f"d{term} from charges")
        lines.append(f"  {line}" + ("" if good else " (miss)" if gates else " (miss, not gated)"))
        if not good:
            (gated if gates else listed).append(f"{where}: {line}")
    return lines, listed, gated


class AcMiss(ngspice.SimulationError):
    """A gated term of the AC check missed; the lines and misses are kept for the report."""

    def __init__(self, message, lines, listed, gated):
        super().__init__(message)
        self.lines, self.listed, self.gated = lines, listed, gated


def check(flavour_name, corner, kit=None, folder=None):
    """Report lines and listed misses of a flavour's AC check. A gated miss raises."""
    table = DeviceTable.find(flavour_name, corner, folder)
    point = lookup(flavour_name).check
    sized = table.at_size(point.w, point.l)
    label = f"{flavour_name} {corner.name}"
    lines, listed, gated = [], [], []
    for bias in point.biases():
        found = judge(sized, bias, measured(flavour_name, corner, bias, kit), label)
        for total, part in zip((lines, listed, gated), found):
            total += part
    if gated:
        raise AcMiss(f"{label}: stored charges disagree with AC: " + "; ".join(gated), lines, listed, gated)
    return lines, listed


def write_report(flavour_name, corner, lines, misses):
    folder = ngspice.BUILD / "devices"
    (folder / f"{flavour_name}.{corner.name}.ac.txt").write_text("\n".join(lines) + "\n")
    (folder / f"{flavour_name}.{corner.name}.ac_misses.txt").write_text("".join(m + "\n" for m in misses))
