import numpy as np

from .. import ngspice

# The body-bias levels of a table lie 0.2 V apart (0.5 V for the 5 V pair), and a
# difference across two of them misses the slope in Vbs by more than 1 % at some
# biases. The gate charge is therefore run again at Vbs - DELTA and Vbs + DELTA, every
# size in one deck on the same four nodes.
DELTA = 0.01  # V
OVERLAPS = ("cgso", "cgdo", "cgbo")


class GateRowError(RuntimeError):
    pass


# BODY-BIAS RUN

def sweep_line(source, axis, polarity):
    step = axis[1] - axis[0] if len(axis) > 1 else 1.0
    if len(axis) > 1 and not np.allclose(np.diff(axis), step, rtol=0, atol=1e-9):
        raise GateRowError(f"the {source} axis is not evenly spaced")
    return f"{source} {polarity * axis[0]:.4f} {polarity * axis[-1]:.4f} {polarity * step:.4f}"


def body_deck(flavour_name, corner, polarity, sizes, vbs, vgs, vds, kit=None):
    """Gate charge of every size over the Vgs and Vds axes (nfet-normalised) at Vbs +- DELTA."""
    devices = [f"x{index} d g s b sky130_fd_pr__{flavour_name} w={w:g} l={l:g}" for index, (w, l) in enumerate(sizes)]
    probes = {f"{name}{index}": f"@m.x{index}.msky130_fd_pr__{flavour_name}[{name}]"
              for index in range(len(sizes)) for name in ("qg",) + OVERLAPS}
    sweeps = []
    for body in (vbs - DELTA, vbs + DELTA):
        sweeps.append(f"alter vb dc={polarity * body:.4f}")
        sweeps.append(f"dc {sweep_line('vd', vds, polarity)} {sweep_line('vg', vgs, polarity)}")
        sweeps += [f"let {name} = {probe}" for name, probe in probes.items()]
        sweeps.append("write result.raw " + " ".join(probes))
    return ngspice.render(
        "gate_body.sp", flavour=flavour_name, corner=corner.name, header=ngspice.header(corner, kit),
        devices="\n".join(devices), saves=" ".join(probes.values()), sweeps="\n".join(sweeps))


def stored_charge(raw, polarity, vgs, vds, vbs):
    """The gate charge as the tables store it, from BSIM4's intrinsic qg and its overlaps."""
    # as sweep.with_overlap: actual voltages, and a pfet's intrinsic charge with an nfet's sign
    vgs, vds, vbs = polarity * vgs, polarity * vds, polarity * vbs
    return (polarity * raw["qg"] + raw["cgso"] * vgs + raw["cgdo"] * (vgs - vds)
            + raw["cgbo"] * (vgs - vbs))


def body_slopes(flavour_name, corner, polarity, sizes, vbs, vgs, vds, kit=None):
    """dQg/dVb (F, actual voltages) per size, rows Vgs and columns Vds."""
    vgs, vds = np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float)
    names = [f"{plot}/{name}{index}" for plot in (0, 1) for index in range(len(sizes))
             for name in ("qg",) + OVERLAPS]
    result = ngspice.run(body_deck(flavour_name, corner, polarity, sizes, vbs, vgs, vds, kit), names)
    grid_vgs, grid_vds = np.meshgrid(vgs, vds, indexing="ij")
    slopes = []
    for index in range(len(sizes)):
        charges = []
        for plot, body in ((0, vbs - DELTA), (1, vbs + DELTA)):
            raw = {}
            for name in ("qg",) + OVERLAPS:
                values = result[f"{plot}/{name}{index}"]
                if values.size != vgs.size * vds.size:
                    raise GateRowError(f"{flavour_name} {corner.name}: body-bias run gave {values.size} points, "
                                       f"not {vgs.size * vds.size}")
                # dc vd inner, vg outer: rows are Vgs, columns Vds
                raw[name] = values.reshape(vgs.size, vds.size)
            charges.append(stored_charge(raw, polarity, grid_vgs, grid_vds, body))
        slopes.append((charges[1] - charges[0]) / (2 * DELTA * polarity))
    return slopes


# GATE ROW

def gate_row(table, corner, level, rows, columns, kit=None, sizes=None):
    """Cgs, Cgd, Cgb and Cgg (F, with the sign of a capacitance) at grid points of one body-bias level.

    Cgg and Cgd are central differences of the stored gate charge over one equal grid
    interval each side, Cgb comes from the body-bias run, and Cgs = Cgg - Cgd - Cgb
    by the chain rule, because the table is referred to the source. Returned per
    (W, L), rows Vgs and columns Vds.
    """
    rows, columns = np.asarray(rows), np.asarray(columns)
    vgs_axis = table.vgs_axes[level]
    vds_axis = table.vds_axes[level, :table.counts[level]]
    for name, indices, axis in (("Vgs", rows, vgs_axis), ("Vds", columns, vds_axis)):
        if len(indices) == 0 or indices.min() < 1 or indices.max() > len(axis) - 2:
            raise GateRowError(f"{table.flavour}: {name} points need a table point on each side")
        # a difference across uneven intervals is the slope off the point
        if not np.allclose(axis[indices + 1] - axis[indices], axis[indices] - axis[indices - 1], rtol=0, atol=1e-9):
            raise GateRowError(f"{table.flavour}: {name} points need evenly spaced neighbours")
    if "qg" not in table.data:
        raise GateRowError(f"{table.flavour}: the table holds no gate charge")
    sizes = sizes or [(w, l) for l in table.lengths for w in table.widths if table.holds(w, l)]
    for w, l in sizes:
        if l not in table.lengths or w not in table.widths:
            raise GateRowError(f"{table.flavour}: W {w:g} um, L {l:g} um is not a size of the table")
    p = table.polarity
    vbs = float(table.levels[level])
    body = body_slopes(table.flavour, corner, p, sizes, vbs, vgs_axis[rows], vds_axis[columns], kit)
    gate_span = (vgs_axis[rows + 1] - vgs_axis[rows - 1])[:, None] * p
    drain_span = (vds_axis[columns + 1] - vds_axis[columns - 1])[None, :] * p
    terms = {}
    for (w, l), slope in zip(sizes, body):
        li, wi = list(table.lengths).index(l), list(table.widths).index(w)
        charge = table.data["qg"][li, wi, level] * w
        gate = (charge[rows + 1][:, columns] - charge[rows - 1][:, columns]) / gate_span
        drain = (charge[rows][:, columns + 1] - charge[rows][:, columns - 1]) / drain_span
        cgd, cgb = -drain, -slope
        terms[(w, l)] = {"cgg": gate, "cgd": cgd, "cgb": cgb, "cgs": gate - cgd - cgb}
    return terms
