import numpy as np

from .. import ngspice
from .accheck import FREQUENCY

# Each size is placed three times on the same gate, with the drain, the source or the
# bulk excited, so that one AC analysis per bias gives the whole gate row of every
# size. A meter source on each gate reads its current.
EXCITED = {"d": ("dx", "s", "b"), "s": ("d", "sx", "b"), "b": ("d", "s", "bx")}
TERMS = {"d": "cgd", "s": "cgs", "b": "cgb"}
ANALYSES = 10000  # per deck, below the count at which ngspice 45 crashed on exit


class AcGridError(RuntimeError):
    pass


def meters(sizes):
    return [f"vm{index}{terminal}" for index in range(len(sizes)) for terminal in EXCITED]


def deck(flavour_name, corner, polarity, sizes, vbs, biases, kit=None):
    """AC gate row of every size at each (Vgs, Vds), nfet-normalised, at one body bias."""
    if not 0 < len(biases) <= ANALYSES:
        raise AcGridError(f"{flavour_name}: {len(biases)} biases in one deck, not 1 to {ANALYSES}")
    devices = []
    for index, (w, l) in enumerate(sizes):
        for terminal, (drain, source, bulk) in EXCITED.items():
            name = f"{index}{terminal}"
            devices.append(f"x{name} {drain} g{name} {source} {bulk} sky130_fd_pr__{flavour_name} w={w:g} l={l:g}")
            devices.append(f"vm{name} g g{name} 0")
    # one vector per bias, in the order of the meters, each written as a plot of its own
    gate = "compose gate values " + " ".join(f"imag(i({meter}))" for meter in meters(sizes))
    steps = []
    for vgs, vds in biases:
        steps += [f"alter vg dc={polarity * vgs:.4f}", f"alter vd dc={polarity * vds:.4f}",
                  f"alter vdx dc={polarity * vds:.4f}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", gate,
                  "write result.raw gate", "destroy all"]
    return ngspice.render(
        "gate_ac.sp", flavour=flavour_name, corner=corner.name, header=ngspice.header(corner, kit),
        vb=f"{polarity * vbs:.4f}", devices="\n".join(devices),
        saves=" ".join(f"i({meter})" for meter in meters(sizes)), steps="\n".join(steps))


def gate_row(flavour_name, corner, polarity, sizes, vbs, biases, kit=None):
    """Cgs, Cgd and Cgb (F, with the sign of a capacitance) per size, one value per bias."""
    names = [f"{position}/gate" for position in range(len(biases))]
    result = ngspice.run(deck(flavour_name, corner, polarity, sizes, vbs, biases, kit), names)
    count = len(meters(sizes))
    rows = []
    for name in names:
        if result[name].size != count:
            raise AcGridError(f"{flavour_name} {corner.name}: AC run gave {result[name].size} values "
                              f"at a bias, not {count}")
        rows.append(result[name])
    # the meter's current flows into the gate, so it is dQg/dVx, that is -Cgx
    values = -np.array(rows) / (2 * np.pi * FREQUENCY)
    terms = {}
    for index, size in enumerate(sizes):
        terms[size] = {term: values[:, 3 * index + position] for position, term in enumerate(TERMS.values())}
    return terms
