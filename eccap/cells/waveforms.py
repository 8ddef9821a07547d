import csv
import math
from dataclasses import astuple, dataclass, fields
from pathlib import Path

from ..kit import CORNERS, Kit

KINDS = ("ramp", "exponential", "glitch", "resistor")
EDGES = ("rise", "fall")
SENSES = ("negative_unate", "positive_unate")
INDEX_POINTS = 7          # slews and loads of a kit table
START = 50e-12            # s
TAIL_SLEWS = 4            # settling tail, in largest index slews
RESISTANCE = 5000.0       # ohm
GLITCH_SHARE = 0.4        # of the swing
EXPONENTIAL_STEPS = 100   # one step is 1 % of vdd
EXPONENTIAL_LENGTH = 10   # time constants


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    cell: str
    corner: str
    name: str
    kind: str
    edge: str                # input edge
    slew: float              # s, between the thresholds (for an exponential, tau * ln 4)
    tau: float               # s, exponential only
    load: float              # F
    resistance: float        # ohm, resistor only
    start: float             # s
    stop: float              # s
    lower: float = 0.2       # slew thresholds, share of vdd
    upper: float = 0.8

    def __post_init__(self):
        for item in fields(self):
            if item.type is float:
                value = getattr(self, item.name)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise WaveformError(f"case {self.name}: {item.name} {value!r} is not a number")
                object.__setattr__(self, item.name, float(value))
        if not self.cell or not self.name:
            raise WaveformError(f"case {self.name!r} of cell {self.cell!r}: empty cell or name")
        if self.corner not in CORNERS:
            raise WaveformError(f"case {self.name}: unknown corner {self.corner!r}")
        if self.kind not in KINDS:
            raise WaveformError(f"case {self.name}: unknown kind {self.kind!r}")
        if self.edge not in EDGES:
            raise WaveformError(f"case {self.name}: an edge is rise or fall, not {self.edge!r}")
        if not 0 < self.lower < 0.5 < self.upper < 1:
            raise WaveformError(f"case {self.name}: thresholds {self.lower}, {self.upper} are not around 50 %")
        if self.slew <= 0 or self.load <= 0 or self.start < 0:
            raise WaveformError(f"case {self.name}: slew and load must be positive and start not negative")
        if (self.tau > 0) != (self.kind == "exponential") or self.tau < 0:
            raise WaveformError(f"case {self.name}: tau {self.tau} does not suit a {self.kind} case")
        if (self.resistance > 0) != (self.kind == "resistor") or self.resistance < 0:
            raise WaveformError(f"case {self.name}: resistance {self.resistance} does not suit a {self.kind} case")
        if self.stop <= self.input_end:
            raise WaveformError(f"case {self.name}: stop {self.stop} is not after the input ends at {self.input_end}")

    @property
    def ramp_time(self):
        """0 to 100 % of a ramp."""
        return self.slew / (self.upper - self.lower)

    @property
    def input_end(self):
        return input_end(self.kind, self.start, self.ramp_time, self.tau)

    def points(self, vdd):
        """(time, voltage) corners of the input, from 0 s to stop."""
        first, last = (0.0, vdd) if self.edge == "rise" else (vdd, 0.0)
        ramp = self.ramp_time
        found = [(0.0, first), (self.start, first)]
        if self.kind == "exponential":
            for step in range(1, EXPONENTIAL_STEPS):
                share = step / EXPONENTIAL_STEPS
                found.append((self.start - self.tau * math.log1p(-share), first + (last - first) * share))
            # The curve is 45 ppm of the swing short of the rail at 10 tau, so the rail is placed there.
            found.append((self.input_end, last))
        elif self.kind == "glitch":
            turn = self.start + GLITCH_SHARE * ramp
            back = turn + GLITCH_SHARE * ramp
            found += [(turn, first + GLITCH_SHARE * (last - first)), (back, first), (back + ramp, first),
                      (back + 2 * ramp, last)]
        else:
            found.append((self.input_end, last))
        found.append((self.stop, last))
        return found

    def source(self, vdd):
        """Value of the ideal input source for ngspice."""
        return "pwl(" + " ".join(f"{time!r} {float(voltage)!r}" for time, voltage in self.points(vdd)) + ")"

    def final_output(self, sense):
        if sense not in SENSES:
            raise WaveformError(f"an arc is negative_unate or positive_unate, not {sense!r}")
        if sense == "positive_unate":
            return self.edge
        return "fall" if self.edge == "rise" else "rise"


def input_end(kind, start, ramp_time, tau):
    if kind == "exponential":
        return start + EXPONENTIAL_LENGTH * tau
    if kind == "glitch":
        return start + (2 * GLITCH_SHARE + 2) * ramp_time
    return start + ramp_time


COLUMNS = tuple(item.name for item in fields(Case))
NUMBERS = tuple(item.name for item in fields(Case) if item.type is float)


# CASES

def corner_cases(cell, corner, slews, loads, lower, upper):
    if len(slews) != INDEX_POINTS or len(loads) != INDEX_POINTS:
        raise WaveformError(f"{cell} at {corner.name}: the index grid has {len(slews)} slews and "
                            f"{len(loads)} loads, not {INDEX_POINTS} each")
    middle = INDEX_POINTS // 2
    stop_after = TAIL_SLEWS * max(slews)
    cases = []

    def add(name, kind, edge, slew, load, tau=0.0, resistance=0.0):
        end = input_end(kind, START, slew / (upper - lower), tau)
        cases.append(Case(cell, corner.name, f"{name}_{edge}", kind, edge, slew, tau, load, resistance, START,
                          end + stop_after, lower, upper))

    for edge in EDGES:
        for i, slew in enumerate(slews):
            for j in (0, middle, INDEX_POINTS - 1):
                add(f"ramp_s{i}_l{j}", "ramp", edge, slew, loads[j])
        for i in range(INDEX_POINTS - 1):
            for j in range(INDEX_POINTS - 1):
                add(f"mid_s{i}_l{j}", "ramp", edge, (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
        for i in (1, INDEX_POINTS - 2):
            add(f"exp_s{i}_l{middle}", "exponential", edge, slews[i], loads[middle], tau=slews[i] / math.log(4))
        add(f"glitch_s{middle}_l0", "glitch", edge, slews[middle], loads[0])
        add(f"res_s{middle}_l{middle}", "resistor", edge, slews[middle], loads[middle], resistance=RESISTANCE)
    return cases


def generate(cell, kit=None):
    kit = kit or Kit()
    cases = []
    for corner in CORNERS.values():
        slews, loads = kit.index_grid(cell, corner)
        lower, upper = kit.slew_thresholds(corner)
        cases += corner_cases(cell, corner, slews, loads, lower, upper)
    return cases


# FILES

def write(cases, path):
    path = Path(path)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for case in cases:
            writer.writerow([repr(value) if isinstance(value, float) else value for value in astuple(case)])
    return path


def read(path, cell=None, corner=None):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform list {path} not found")
    corner = getattr(corner, "name", corner)
    cases = []
    names = set()
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise WaveformError(f"{path} row 1: column {', '.join(missing)} missing")
        for row_number, row in enumerate(reader, start=2):
            where = f"{path} row {row_number}"
            if None in row or None in row.values():
                raise WaveformError(f"{where}: field count differs from the header")
            values = {column: row[column].strip() for column in COLUMNS}
            for column in NUMBERS:
                try:
                    values[column] = float(values[column])
                except ValueError:
                    raise WaveformError(f"{where}: {column} {row[column]!r} is not a number") from None
            try:
                case = Case(**values)
            except WaveformError as error:
                raise WaveformError(f"{where}: {error}") from None
            key = (case.cell, case.corner, case.name)
            if key in names:
                raise WaveformError(f"{where}: case {case.name} of {case.cell} at {case.corner} is listed twice")
            names.add(key)
            cases.append(case)
    if not cases:
        raise WaveformError(f"{path} holds no cases")
    if cell is not None:
        cases = [case for case in cases if case.cell == cell]
        if not cases:
            raise WaveformError(f"{path}: no rows for cell {cell}")
    if corner is not None:
        cases = [case for case in cases if case.corner == corner]
        if not cases:
            raise WaveformError(f"{path}: no rows for corner {corner}" + (f" of cell {cell}" if cell else ""))
    return cases
