import json
import math
import zipfile
from pathlib import Path

import numpy as np

from .. import ngspice
from .sweep import unpack

# The channel part of the currents is interpolated as asinh(I / (s(Vds) I_SCALE)),
# with s the subthreshold channel's shape 1 - exp(-Vds / Vt), odd in Vds. Below
# threshold the current changes e-fold in a few tens of mV of Vgs and follows s across
# Vds, so the quantity is nearly linear in both, and it passes Vds = 0 without a
# zero. The junction part is interpolated as asinh(I / I_SCALE).
I_SCALE = 1e-13             # A/um
CURRENTS = ("id", "is")     # into the drain and the source
PARTS = ("channel", "junction")
THRESHOLD_CURRENT = 1e-7    # A per square, where body-bias levels are aligned
BOLTZMANN = 8.617333262e-5  # eV/K
# Near flat band the charges bend sharply with Vgb, and a line between body-bias
# levels missed the gate charge by up to 15 % of its floor, so they take a cubic
# through up to four levels. The currents stay linear between aligned levels.
CURVED_IN_BODY = ("qg", "qd", "qs", "qb", "cgg", "cgs", "cgd", "cgb", "cdd", "css", "capbd", "capbs")


class TableError(ValueError):
    pass


def finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise TableError(f"{name} {value!r} is not a finite number")
    return number


def shape(vds, thermal):
    """sign(Vds) (1 - exp(-|Vds| / Vt)), the subthreshold current's dependence on Vds."""
    vds = np.asarray(vds, dtype=float)
    return np.sign(vds) * -np.expm1(-np.abs(vds) / thermal)


def _bracket(axis, value, name, extrapolate_below=False, shown=float):
    """Index i and weight t with value = axis[i] + t * (axis[i+1] - axis[i])."""
    # shown turns a bracketed value back into the one the caller passed (a pfet's
    # nfet-normalised Vbs)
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


def lagrange_weights(indices, nodes, x):
    weights = []
    for index, node in zip(indices, nodes):
        weight = 1.0
        for other in nodes:
            if other != node:
                weight *= (x - other) / (node - other)
        weights.append((index, weight))
    return weights


def axis_weights(values, i, x, coordinate, bins):
    """(index, weight) pairs of a size axis in its coordinate: quadratic through the
    interval's ends and the nearest value beyond them inside the same bin, or linear
    where the bin holds two values or an edge lies inside the interval."""
    if len(values) == 1:
        return [(0, 1.0)]
    low = max((edge for edge in bins if edge <= values[i] + 1e-9), default=values[0])
    high = min((edge for edge in bins if edge >= values[i + 1] - 1e-9), default=values[-1])
    across = any(values[i] + 1e-9 < edge < values[i + 1] - 1e-9 for edge in bins)
    beyond = [index for index in (i - 1, i + 2)
              if 0 <= index < len(values) and low - 1e-9 <= values[index] <= high + 1e-9]
    nodes = [i, i + 1]
    if beyond and not across:
        nodes.append(min(beyond, key=lambda index: abs(values[index] - x)))
    return lagrange_weights(nodes, [coordinate(values[index]) for index in nodes], coordinate(x))


def lagrange(nodes, values, x):
    return sum(weight * value for (_, weight), value in zip(lagrange_weights(range(len(nodes)), nodes, x), values))


def stored_values(array):
    """A quantity as stored: packed bytes (sweep.pack) as the build writes them, or plain values."""
    if array.dtype == np.uint8:
        return unpack(array).astype(float)
    if not np.issubdtype(array.dtype, np.floating):
        raise ValueError(f"a quantity stored as {array.dtype} is neither packed nor floating point")
    return array.astype(float)


class DeviceTable:
    """Id and charge tables of one flavour and corner, per um of width.

    Sizes interpolate in 1/W, and in L for charges and capacitances but in 1/L for
    currents, as the binned model parameters go, quadratically where the kit's bin
    holds a third grid value. Each
    body-bias level has its own window of Vgs on a uniform axis and of Vds on an
    axis that is fine around 0 V.
    """

    def __init__(self, meta, lengths, widths, levels, data, vds_axes=None):
        self.meta = meta
        try:
            self.flavour = meta["flavour"]
            self.corner = meta["corner"]
            self.polarity = int(meta["polarity"])
            self.step = float(meta["step"])
            self.window = int(meta["window"])
            self.starts = np.asarray(meta["starts"], dtype=float)
            self.wmin = float(meta["wmin"])
            self.bottom_bin = float(meta["bottom_bin"])
            self.thermal = BOLTZMANN * (float(meta["temp"]) + 273.15)
            self.bins = sorted(float(edge) for edge in meta.get("bins", []))
            self.width_bins = sorted(float(edge) for edge in meta.get("width_bins", []))
            self.length_pairs = sorted((float(low), float(high)) for low, high in meta.get("length_pairs", []))
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise TableError(f"device table meta lacks {error}; rebuild with 'eccap devices'") from None
        # A paired edge's bin changes between its two lengths, so interpolation in L
        # takes the pair's middle as the edge.
        paired = [low for low, _ in self.length_pairs]
        self.length_edges = sorted([edge for edge in self.bins if not any(abs(edge - low) < 1e-9 for low in paired)]
                                   + [(low + high) / 2 for low, high in self.length_pairs])
        try:
            self.refused = [(str(entry[0]), float(entry[1]), float(entry[2]), str(entry[3]))
                            for entry in meta.get("refused", [])]
        except (IndexError, TypeError, ValueError):
            raise TableError(f"device table meta holds a garbled refused range: {meta.get('refused')!r}") from None
        self.lengths = np.asarray(lengths, dtype=float)
        self.widths = np.asarray(widths, dtype=float)
        self.levels = np.asarray(levels, dtype=float)
        for name, axis in (("lengths", self.lengths), ("widths", self.widths), ("levels", self.levels)):
            if axis.ndim != 1 or len(axis) == 0 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise TableError(f"{self.flavour}: {name} are not a rising list of numbers")
        if len(self.starts) != len(self.levels):
            raise TableError(f"{self.flavour}: {len(self.starts)} window starts for {len(self.levels)} levels")
        if self.bins and (self.lengths[0] < self.bins[0] - 1e-9 or self.lengths[-1] > self.bins[-1] + 1e-9):
            raise TableError(f"{self.flavour}: lengths {self.lengths[0]:g} to {self.lengths[-1]:g} um "
                             f"reach past the bins, {self.bins[0]:g} to {self.bins[-1]:g} um")
        self.vgs_axes = np.round(self.starts[:, None] + self.step * np.arange(self.window), 9)
        self.vds_axes = np.asarray(self.vgs_axes if vds_axes is None else vds_axes, dtype=float)
        if self.vds_axes.ndim != 2 or len(self.vds_axes) != len(self.levels):
            raise TableError(f"{self.flavour}: Vds axes of shape {self.vds_axes.shape} for {len(self.levels)} levels")
        self.counts = np.sum(np.isfinite(self.vds_axes), axis=1)
        for index, axis in enumerate(self.vds_axes):
            held = axis[:self.counts[index]]
            if self.counts[index] < 2 or not np.all(np.isfinite(held)) or np.any(np.diff(held) <= 0):
                raise TableError(f"{self.flavour}: Vds axis of level {index} is not a rising list of numbers")
        # a current's transform divides by s(Vds), which is 0 at Vds = 0
        if any(quantity in CURRENTS for quantity in data) and np.any(self.vds_axes == 0):
            raise TableError(f"{self.flavour}: a current table holds Vds = 0 V")
        self.data = data
        mask = np.isfinite(self.vds_axes)[:, None, :]
        for quantity, values in data.items():
            expected = (len(self.lengths), len(self.widths), len(self.levels), self.window, self.vds_axes.shape[1])
            if values.shape != expected:
                raise TableError(f"{self.flavour} {quantity}: shape {values.shape}, expected {expected}")
            if not np.all(np.isfinite(values) | ~mask):
                raise TableError(f"{self.flavour} {quantity}: table holds values that are not finite")

        # each level's Vds columns on the list of every Vds the table holds
        self.union = np.unique(np.round(self.vds_axes[np.isfinite(self.vds_axes)], 9))
        self.columns = np.full(self.vds_axes.shape, -1)
        for index, axis in enumerate(self.vds_axes):
            held = np.round(axis[:self.counts[index]], 9)
            self.columns[index, :len(held)] = np.searchsorted(self.union, held)
        self.shapes = shape(self.polarity * np.nan_to_num(self.vds_axes, nan=1.0), self.thermal)[:, None, :]

    @classmethod
    def load(cls, path, quantities=None):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"device table {path} not found; run 'eccap devices' first")
        axes = ("meta", "lengths", "widths", "levels", "sizes", "vds_axes")
        try:
            with np.load(path) as stored:
                meta = json.loads(str(stored["meta"]))
                held = [name for name in stored.files if name not in axes and not name.startswith("overlap_")]
                if quantities is not None and any(name in CURRENTS for name in quantities):
                    quantities = sorted(set(quantities) | set(CURRENTS))
                missing = sorted(set(quantities or ()) - set(held))
                if missing:
                    raise TableError(f"device table {path} has no {', '.join(missing)}")
                # each quantity is a few hundred MB as float64, so only those asked for are read
                data = {name: stored_values(stored[name]) for name in held if quantities is None or name in quantities}
                vds_axes = stored["vds_axes"] if "vds_axes" in stored.files else None
                return cls(meta, stored["lengths"], stored["widths"], stored["levels"], data, vds_axes)
        except TableError:
            raise
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"device table {path} cannot be read: {error}") from None

    @classmethod
    def find(cls, flavour_name, corner, folder=None, quantities=None, kit=None):
        folder = Path(folder or ngspice.BUILD / "devices")
        table = cls.load(folder / f"{flavour_name}.{corner.name}.npz", quantities)
        if table.corner != corner.name or table.flavour != flavour_name:
            raise TableError(f"{folder}: file of {flavour_name} {corner.name} holds {table.flavour} {table.corner}")
        key = ngspice.model_key(corner, kit)
        if table.meta.get("models") != key:
            raise TableError(
                f"device table {flavour_name} {corner.name} was built from other models than the corner's "
                f"include chain today (key {str(table.meta.get('models'))[:12]}, now {key[:12]}); "
                "rebuild with 'eccap devices'")
        return table

    def parts(self, lj, wj):
        """The channel and junction parts of the terminal currents of one size, as interpolated.

        Half the difference of the drain and source currents is the channel's, which
        follows s(Vds) below threshold, and half their sum the junctions', which does
        not pass through zero at Vds = 0. The junctions' part is sized as a current and
        takes its asinh after, because per um it goes as a + b / W (area, perimeter and
        ngspice's gmin of 1 pS a junction), which is linear in 1/W where its asinh is
        not (pfet_g5v0d10v5 at W 1.416 um, L 1.0486 um, off at Vbs 3.025 V, draws
        gmin's 4.97 pA, and asinh across W 0.9 to 3.0 um gave 4.18 pA).
        """
        drain, source = self.data["id"][lj, wj], self.data["is"][lj, wj]
        return {"channel": np.arcsinh((drain - source) / 2 / (self.shapes * I_SCALE)),
                "junction": (drain + source) / 2}

    def refusal(self, w, l):
        """Why the table does not hold a size, or None where it does."""
        for low, high in self.length_pairs:
            if low + 1e-9 < l < high - 1e-9:
                return (f"{self.flavour} {self.corner}: L {l:g} um lies inside the pair {low:g} to {high:g} um, "
                        f"where the kit's model changes L bin; no drawn length falls there")
        for axis, low, high, reason in self.refused:
            value = {"L": l, "W": w}.get(axis)
            if value is None:
                raise TableError(f"device table meta refuses a range of {axis!r}, which is not W or L")
            if low + 1e-9 < value < high - 1e-9:
                return (f"{self.flavour} {self.corner}: {axis} {value:g} um lies between {low:g} and {high:g} um, "
                        f"which the table does not hold ({reason})")
        return None

    def holds(self, w, l):
        return self.refusal(w, l) is None

    def _size_weights(self, w, l):
        """(length index, width index, weight) triples for W and L, per unit width."""
        if w <= 0 or l <= 0:
            raise TableError(f"{self.flavour}: W {w:g} um and L {l:g} um must be positive")
        if w < self.wmin - 1e-9:
            raise TableError(f"{self.flavour}: W {w:g} um is below the model's {self.wmin:g} um")
        if w < self.widths[0] and len(self.widths) > 1:
            if self.widths[1] > self.bottom_bin:
                raise TableError(f"{self.flavour}: W {w:g} um needs two grid widths inside the bottom bin")
        refusal = self.refusal(w, l)
        if refusal:
            raise TableError(refusal)
        li, _ = _bracket(self.lengths, l, f"{self.flavour} L")
        wi, _ = _bracket(self.widths, w, f"{self.flavour} W", extrapolate_below=True)
        if len(self.widths) == 1:
            widths = [(0, 1.0)]
        elif w < self.widths[0]:
            # below the grid, a line through the two narrowest widths in 1/W
            widths = lagrange_weights([0, 1], [1 / self.widths[0], 1 / self.widths[1]], 1 / w)
        else:
            widths = axis_weights(self.widths, wi, w, lambda x: 1 / x, self.width_bins)
        pairs = {False: [], True: []}
        for current, coordinate in ((False, lambda x: x), (True, lambda x: 1 / x)):
            for lj, lw in axis_weights(self.lengths, li, l, coordinate, self.length_edges):
                for wj, ww in widths:
                    if lw != 0 and ww != 0:
                        pairs[current].append((lj, wj, lw * ww))
        return pairs

    def at_size(self, w, l, quantities=None):
        w, l = finite(w, f"{self.flavour} W"), finite(l, f"{self.flavour} L")
        quantities = quantities or list(self.data)
        pairs = self._size_weights(w, l)
        sized = {}
        for quantity in quantities:
            if quantity not in self.data:
                raise TableError(f"{self.flavour} has no {quantity} table")
        if any(quantity in CURRENTS for quantity in quantities):
            missing = [name for name in CURRENTS if name not in self.data]
            if missing:
                raise TableError(f"{self.flavour}: the currents need both id and is, and the table has no {missing[0]}")
            for lj, wj, weight in pairs[True]:
                for part, values in self.parts(lj, wj).items():
                    sized[part] = sized.get(part, 0.0) + weight * values
            sized["junction"] = np.arcsinh(sized["junction"] / I_SCALE)
        for quantity in quantities:
            if quantity not in CURRENTS:
                sized[quantity] = sum(weight * self.data[quantity][lj, wj] for lj, wj, weight in pairs[False])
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
        self.thresholds = {"channel": self._thresholds(data["channel"])} if "channel" in data else {}

    def _thresholds(self, values):
        """Constant-current Vgs of every level and held Vds, on the table's list of Vds; NaN where not crossed."""
        table = self.table
        with np.errstate(invalid="ignore", over="ignore"):
            current = np.abs(table.shapes * I_SCALE * np.sinh(values))
        target = THRESHOLD_CURRENT / self.l
        above = np.nan_to_num(current, nan=0.0) >= target
        first = np.argmax(above, axis=1)
        crossed = above.any(axis=1) & (first > 0)
        index = np.clip(first, 1, table.window - 1)[:, None, :]
        high = np.take_along_axis(current, index, axis=1)[:, 0, :]
        low = np.take_along_axis(current, index - 1, axis=1)[:, 0, :]
        with np.errstate(divide="ignore", invalid="ignore"):
            fraction = np.log(target / low) / np.log(high / low)
        found = table.vgs_axes[np.arange(len(table.levels))[:, None], index[:, 0, :] - 1] + fraction * table.step
        found = np.where(crossed & np.isfinite(found) & np.isfinite(table.vds_axes), found, np.nan)
        union = np.full((len(table.levels), len(table.union)), np.nan)
        for level in range(len(table.levels)):
            count = table.counts[level]
            union[level, table.columns[level, :count]] = found[level, :count]
        return union

    def _shift(self, quantity, level, column, bias, k):
        """Vt at the queried body bias less Vt of the level, at one held Vds."""
        table = self.table
        found = self.thresholds[quantity][:, table.columns[level, column]]
        if not (np.isfinite(found[k]) and np.isfinite(found[k + 1])):
            return 0.0
        near = [index for index in range(k - 1, k + 3) if 0 <= index < len(found) and np.isfinite(found[index])]
        return lagrange(table.levels[near], found[near], bias) - found[level]

    def value(self, quantity, vgs, vds, vbs):
        vgs, vds, vbs = (finite(value, name) for value, name in ((vgs, "Vgs"), (vds, "Vds"), (vbs, "Vbs")))
        if quantity in CURRENTS:
            if "channel" not in self.data:
                raise TableError(f"{self.table.flavour}: {quantity} was not sized")
            channel = shape(vds, self.table.thermal) * I_SCALE * np.sinh(self._part("channel", vgs, vds, vbs))
            junction = I_SCALE * np.sinh(self._part("junction", vgs, vds, vbs))
            return float((junction + channel if quantity == "id" else junction - channel) * self.w)
        if quantity not in self.data or quantity in PARTS:
            raise TableError(f"{self.table.flavour}: {quantity} was not sized")
        return float(self._part(quantity, vgs, vds, vbs) * self.w)

    def _part(self, quantity, vgs, vds, vbs):
        # Cubic across Vgs through the four nearest points, linear across Vds and body
        # bias, except the channel between the columns either side of 0 V and the gate
        # charge across body bias. Between body-bias levels the channel's levels are
        # first aligned by their constant-current Vt, taken at the queried Vbs through
        # up to four levels, because the body effect moves Vt along a curve.
        table = self.table
        p = table.polarity
        current = quantity == "channel"
        gate, drain, body = p * vgs, p * vds, p * vbs
        k, tb = _bracket(table.levels, body, f"{table.flavour} Vbs", shown=lambda level: p * level)
        total = 0.0
        for level, weight in self._level_weights(quantity, k, tb, gate, drain, body):
            if weight == 0:
                continue
            axis = table.vds_axes[level, :table.counts[level]]
            start = table.starts[level]
            for voltage, name, low, high in ((vgs, "Vgs", start, table.vgs_axes[level, -1]),
                                             (vds, "Vds", axis[0], axis[-1])):
                if not (low - 1e-6 <= p * voltage <= high + 1e-6):
                    raise TableError(
                        f"{table.flavour} {name} {voltage:g} V lies outside "
                        f"the window of body bias {p * table.levels[level]:g} V")
            j = int(np.clip(np.searchsorted(axis, drain, side="right") - 1, 0, len(axis) - 2))
            tj = (drain - axis[j]) / (axis[j + 1] - axis[j])
            columns = []
            for column in (j, j + 1):
                shift = self._shift(quantity, level, column, body, k) if current and 0 < tb < 1 else 0.0
                position = (gate - shift - start) / table.step
                i = int(min(max(np.floor(position), 0), table.window - 2))
                nodes = [node for node in range(i - 1, i + 3) if 0 <= node < table.window]
                columns.append(lagrange(nodes, self.data[quantity][level, nodes, column], position))
            if current and axis[j] < 0 < axis[j + 1] and drain != 0:
                total += weight * self._through_zero(columns, p * axis[j], p * axis[j + 1], vds)
            else:
                total += weight * ((1 - tj) * columns[0] + tj * columns[1])
        return total

    def _level_weights(self, quantity, k, tb, gate, drain, body):
        """(level, weight) of the body-bias levels that a quantity takes."""
        table = self.table
        if quantity not in CURVED_IN_BODY or tb == 0:
            return [(k, 1 - tb), (k + 1, tb)]

        def holds(level):
            axis = table.vds_axes[level, :table.counts[level]]
            return (table.starts[level] - 1e-6 <= gate <= table.vgs_axes[level, -1] + 1e-6
                    and axis[0] - 1e-6 <= drain <= axis[-1] + 1e-6)

        # each level's window starts at its own body bias, so an outer level may not hold the biases
        near = [level for level in range(k - 1, k + 3)
                if 0 <= level < len(table.levels) and (level in (k, k + 1) or holds(level))]
        return lagrange_weights(near, table.levels[near], body)

    def _through_zero(self, columns, low, high, vds):
        """The channel's interpolated quantity at Vds between the columns either side of 0 V.

        The channel current there is taken as K (1 - exp(-Vds / Ve)) through both
        columns. Ve is the thermal voltage below threshold and grows without bound
        where the channel conducts linearly, so the form holds in both. It needs the
        columns at opposite voltages and with currents of opposite sign; otherwise the
        quantity is linear between them.
        """
        thermal = self.table.thermal
        currents = [shape(low, thermal) * I_SCALE * np.sinh(columns[0]),
                    shape(high, thermal) * I_SCALE * np.sinh(columns[1])]
        t = (vds - low) / (high - low)
        if abs(low + high) > 1e-9 or not currents[0] * currents[1] < 0:
            return (1 - t) * columns[0] + t * columns[1]
        rate = np.log(-currents[0] / currents[1])   # a / Ve, with a the columns' distance from 0 V
        a = high
        if abs(rate) < 1e-9:
            channel = currents[1] * vds / a
        else:
            channel = currents[1] * -np.expm1(-rate * vds / a) / -np.expm1(-rate)
        return float(np.arcsinh(channel / (shape(vds, thermal) * I_SCALE)))

    def grid(self, quantity):
        """Whole-device values at the table's own biases, [level, Vgs, Vds], NaN beyond a level's Vds axis."""
        if quantity in CURRENTS and "channel" in self.data:
            channel = self.table.shapes * I_SCALE * np.sinh(self.data["channel"])
            junction = I_SCALE * np.sinh(self.data["junction"])
            return (junction + channel if quantity == "id" else junction - channel) * self.w
        if quantity not in self.data or quantity in PARTS or quantity in CURRENTS:
            raise TableError(f"{self.table.flavour}: {quantity} was not sized")
        return self.data[quantity] * self.w
