import json
from pathlib import Path

import numpy as np

from .. import ngspice

# Currents are interpolated as asinh(I / I_SCALE), so that subthreshold currents,
# which change e-fold in a few tens of mV, interpolate nearly in log.
I_SCALE = 1e-15  # A/um
CURRENTS = ("id", "is")  # into the drain and the source


class TableError(ValueError):
    pass


def _bracket(axis, value, name, extrapolate_below=False, shown=float):
    """Index i and weight t with value = axis[i] + t * (axis[i+1] - axis[i])."""
    # shown turns a bracketed value back into the one the caller passed (log W, a
    # pfet's nfet-normalised Vbs)
    axis = np.asarray(axis, dtype=float)
    if len(axis) == 1:
        if abs(value - axis[0]) > 1e-9 * max(1.0, abs(value)):
            raise TableError(f"{name} {shown(value):g} is not the table's only value {shown(axis[0]):g}")
        return 0, 0.0
    if value > axis[-1] + 1e-9 or (value < axis[0] - 1e-9 and not extrapolate_below):
        low, high = sorted((shown(axis[0]), shown(axis[-1])))
        raise TableError(f"{name} {shown(value):g} lies outside the table, {low:g} to {high:g}")
    i = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    t = (value - axis[i]) / (axis[i + 1] - axis[i])
    return i, float(t)


class DeviceTable:
    """Id and charge tables of one flavour and corner, per um of width.

    Sizes interpolate linearly in log W, and in L for charges and capacitances but
    in 1/L for currents.
    """

    def __init__(self, meta, lengths, widths, levels, data):
        self.meta = meta
        self.flavour = meta["flavour"]
        self.corner = meta["corner"]
        self.polarity = int(meta["polarity"])
        self.step = float(meta["step"])
        self.window = int(meta["window"])
        self.starts = np.asarray(meta["starts"], dtype=float)
        self.wmin = float(meta["wmin"])
        self.bottom_bin = float(meta["bottom_bin"])
        self.lengths = np.asarray(lengths, dtype=float)
        self.widths = np.asarray(widths, dtype=float)
        self.levels = np.asarray(levels, dtype=float)
        self.data = data
        for quantity, values in data.items():
            expected = (len(self.lengths), len(self.widths), len(self.levels), self.window, self.window)
            if values.shape != expected:
                raise TableError(f"{self.flavour} {quantity}: shape {values.shape}, expected {expected}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.flavour} {quantity}: table holds values that are not finite")

    @classmethod
    def load(cls, path, quantities=None):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"device table {path} not found; run 'eccap devices' first")
        try:
            with np.load(path) as stored:
                meta = json.loads(str(stored["meta"]))
                held = [name for name in stored.files if name not in ("meta", "lengths", "widths", "levels", "sizes")
                        and not name.startswith("overlap_")]
                missing = sorted(set(quantities or ()) - set(held))
                if missing:
                    raise TableError(f"device table {path} has no {', '.join(missing)}")
                # each quantity is a few hundred MB as float64, so only those asked for are read
                data = {name: stored[name].astype(float) for name in held if quantities is None or name in quantities}
                return cls(meta, stored["lengths"], stored["widths"], stored["levels"], data)
        except TableError:
            raise
        except (OSError, ValueError, KeyError) as error:
            raise TableError(f"device table {path} cannot be read: {error}") from None

    @classmethod
    def find(cls, flavour_name, corner, folder=None, quantities=None):
        folder = Path(folder or ngspice.BUILD / "devices")
        return cls.load(folder / f"{flavour_name}.{corner.name}.npz", quantities)

    def _size_weights(self, w, l):
        """(length index, width index, weight) triples for W and L, per unit width in log W."""
        if w < self.wmin - 1e-9:
            raise TableError(f"{self.flavour}: W {w:g} um is below the model's {self.wmin:g} um")
        if w < self.widths[0]:
            if self.widths[1] > self.bottom_bin:
                raise TableError(f"{self.flavour}: W {w:g} um needs two grid widths inside the bottom bin")
        li, lt = _bracket(self.lengths, l, f"{self.flavour} L")
        # currents go as 1/L, charges as L
        inverse = (1 / l - 1 / self.lengths[li]) / (1 / self.lengths[li + 1] - 1 / self.lengths[li]) \
            if len(self.lengths) > 1 else 0.0
        wi, wt = _bracket(np.log(self.widths), np.log(w), f"{self.flavour} W", extrapolate_below=True,
                          shown=np.exp)
        pairs = {False: [], True: []}
        for current, weight in ((False, lt), (True, inverse)):
            for lj, lw in ((li, 1 - weight), (li + 1, weight)):
                for wj, ww in ((wi, 1 - wt), (wi + 1, wt)):
                    if lw != 0 and ww != 0:
                        pairs[current].append((lj, wj, lw * ww))
        return pairs

    def at_size(self, w, l, quantities=None):
        quantities = quantities or list(self.data)
        pairs = self._size_weights(w, l)
        sized = {}
        for quantity in quantities:
            if quantity not in self.data:
                raise TableError(f"{self.flavour} has no {quantity} table")
            total = 0.0
            for lj, wj, weight in pairs[quantity in CURRENTS]:
                values = self.data[quantity][lj, wj]
                total = total + weight * (np.arcsinh(values / I_SCALE) if quantity in CURRENTS else values)
            sized[quantity] = total
        return SizedDevice(self, w, l, sized)

    def value(self, quantity, w, l, vgs, vds, vbs):
        return self.at_size(w, l, [quantity]).value(quantity, vgs, vds, vbs)


class SizedDevice:
    """One W and L of a table; values are for the whole device."""

    def __init__(self, table, w, l, data):
        self.table = table
        self.w = w
        self.l = l
        self.data = data

    def value(self, quantity, vgs, vds, vbs):
        # Multilinear in bias. A current is taken as asinh(I / I_SCALE) across Vgs and
        # body bias, where it is exponential below threshold, and linearly across Vds,
        # where it passes through zero.
        table = self.table
        p = table.polarity
        current = quantity in CURRENTS
        k, tb = _bracket(table.levels, p * vbs, f"{table.flavour} Vbs", shown=lambda level: p * level)
        total = 0.0
        for level, weight in ((k, 1 - tb), (k + 1, tb)):
            if weight == 0:
                continue
            start = table.starts[level]
            corners = []
            for voltage, name in ((vgs, "Vgs"), (vds, "Vds")):
                position = (p * voltage - start) / table.step
                if position < -1e-6 or position > table.window - 1 + 1e-6:
                    raise TableError(
                        f"{table.flavour} {name} {voltage:g} V lies outside "
                        f"the window of body bias {p * table.levels[level]:g} V")
                i = int(min(max(np.floor(position), 0), table.window - 2))
                corners.append((i, position - i))
            (i, ti), (j, tj) = corners
            block = self.data[quantity][level, i:i + 2, j:j + 2]
            columns = (1 - ti) * block[0] + ti * block[1]
            if current:
                columns = np.sinh(columns)
                low, high = p * (start + j * table.step), p * (start + (j + 1) * table.step)
                if low * high < 0:
                    # across Vds = 0 the conductance I / Vds is interpolated, so that
                    # the channel carries no current at Vds = 0
                    mixed = vds * ((1 - tj) * columns[0] / low + tj * columns[1] / high)
                else:
                    mixed = (1 - tj) * columns[0] + tj * columns[1]
                total += weight * np.arcsinh(mixed)
            else:
                total += weight * ((1 - tj) * columns[0] + tj * columns[1])
        if current:
            return float(np.sinh(total) * I_SCALE * self.w)
        return float(total * self.w)
