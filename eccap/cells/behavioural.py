import re
from pathlib import Path

import numpy as np

from .csm import CsmError

FEMTO = 1e15          # capacitance tables are written in fF
RATE_FARAD = "1f"     # the rate capacitors: a current of 1e-15 A per V/s
FILE = re.compile(r'file="([^"/][^"]*)"')


def subckt_name(model):
    return f"eccap_csm_{model.cell}_{model.name}_{model.corner}"


SUFFIXES = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""))


def number(value):
    """Four significant digits with a SPICE scale suffix, as the table models read them."""
    if value == 0:
        return "0"
    size = abs(value)
    if size < 1e-15 or size >= 1e3:
        return f"{value:.4g}"
    scale, suffix = [(scale, suffix) for scale, suffix in SUFFIXES if size >= scale][-1]
    return f"{value / scale:.4g}{suffix}"


def table_text(axes, values, title):
    """XSPICE table2d or table3d file: x is Vin, y is Vout and z the state, one row per Vout."""
    values = np.asarray(values)
    shape = tuple(len(values_axis) for values_axis in axes)
    if values.shape != shape:
        raise CsmError(f"{title}: table is {values.shape}, not {' by '.join(map(str, shape))}")
    lines = [f"* {title}"] + [str(count) for count in shape]
    lines += [" ".join(f"{value:.6g}" for value in values_axis) for values_axis in axes]
    planes = [values] if len(axes) == 2 else [values[:, :, index] for index in range(shape[2])]
    for plane in planes:
        lines += [" ".join(number(value) for value in row) for row in plane.T]
    return "\n".join(lines) + "\n"


def file_name(model, block, term):
    return f"{model.name}.{block}.{term.replace(':', '.')}.table"


def write(model, folder):
    """Table files and the subcircuit of one model. Table paths are relative to the subcircuit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = subckt_name(model)
    pin, output = model.pin, model.output
    ports = {"in": pin, "out": output}
    lines = [f"* CSM of {model.text}, written by eccap csm from {model.name}.npz",
             f".subckt {name} {pin} {output} VPWR VGND"]
    count = 0
    charges = []
    for block in model.blocks:
        for term, values in model.tables[block.name].items():
            count += 1
            axes = list(model.axes[block.name][term])
            values = values.astype(float)
            inputs = [f"%vd({ports.get(node, node)} VGND)" for node in block.coordinates]
            if len(axes) == 1:
                # table2d needs two inputs, so a block of one node reads ground on a second
                # axis over which the table does not change
                axes.append(np.array([-1.0, 1.0]))
                values = np.stack([values, values], axis=-1)
                inputs.append("%vd(VGND VGND)")
            current = term.startswith(("i:", "l:"))
            unit = "A" if current else "fF"
            (folder / file_name(model, block.name, term)).write_text(
                table_text(axes, values * (1 if current else FEMTO), f"{block.name} {term} ({unit}) of {model.text}"))
            kind = f"table{len(axes)}d"
            if current and term.startswith("i:") and len(block.ends) == 2:
                # The channel's current leaves the first end and enters the second. ngspice
                # reads a table file again at every analysis, so the file is read once, into
                # a 0 V loop whose current two F sources copy.
                first, second = (ports.get(end, end) for end in block.ends)
                lines += [f"a{count} {' '.join(inputs)} %id(s{count} VGND) table{count}",
                          f"v{count} s{count} VGND 0",
                          f"f{count}a {first} VGND v{count} -1", f"f{count}b {second} VGND v{count} 1"]
            elif current:
                end = term.split(":")[1]
                lines.append(f"a{count} {' '.join(inputs)} %id({ports.get(end, end)} VGND) table{count}")
            else:
                _, row, column = term.split(":")
                lines.append(f"a{count} {' '.join(inputs)} %vd(c{count} VGND) table{count}")
                charges.append((count, row, column))
            lines.append(f'.model table{count} {kind} (order=2 file="{file_name(model, block.name, term)}")')

    # CAPACITIVE CURRENTS
    # ngspice's ddt() in a B source gives no Jacobian and the transient stops with
    # "out of range for ddt", so each rate of change is the current of a 1 fF
    # capacitor that an E source holds at the node voltage.
    for node in ["in", "out"] + model.nodes:
        lines += [f"e_{node} rate_{node} VGND {ports.get(node, node)} VGND 1",
                  f"c_{node} rate_{node} VGND {RATE_FARAD}"]
    for index, row, column in charges:
        lines.append(f"b{index} {ports.get(row, row)} VGND i = -v(c{index}, VGND) * i(e_{column})")
    lines.append(f".ends {name}")
    path = folder / f"{model.name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def load(path):
    """Subcircuit text with its table paths made absolute, to be placed in a deck."""
    path = Path(path)
    if not path.is_file():
        raise CsmError(f"no CSM subcircuit {path}; run 'eccap csm' first")
    folder = path.resolve().parent
    text = path.read_text()

    def absolute(match):
        target = folder / match.group(1)
        if not target.is_file():
            raise CsmError(f"{path.name} reads {target.name}, which is missing")
        return f'file="{target}"'
    return FILE.sub(absolute, text)


def excursions(label, peaks, grid):
    """Where a port or node left its table, which holds its last value outside it. A peak
    that is not a number fails the run."""
    low, high = float(grid[0]), float(grid[-1])
    for port, values in peaks.items():
        if not all(np.isfinite(values)):
            raise CsmError(f"{label}: peak of {port} is not a number")
    outside = [f"{port} reached {value:+.4f} V" for port, (least, greatest) in peaks.items()
               for value in (least, greatest) if not low - 1e-9 <= value <= high + 1e-9]
    return [f"{', '.join(outside)}, outside the table's {low:g} to {high:g} V"] if outside else []


def check_peaks(label, peaks, grid):
    """A CSM run fails when a port left the table."""
    found = excursions(label, peaks, grid)
    if found:
        raise CsmError(f"{label}: {found[0]}")
