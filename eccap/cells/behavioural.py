import re
from pathlib import Path

import numpy as np

from .bench import NETWORKS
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


def write(model, folder):
    """Table files and the subcircuit of one model. Table paths are relative to the subcircuit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = subckt_name(model)
    pin, output = model.pin, model.output
    lines = [f"* CSM of {model.text}, written by eccap csm from {model.name}.npz",
             f".subckt {name} {pin} {output} VPWR VGND"]
    for network in NETWORKS:
        state = model.states.get(network)
        inputs = f"%vd({pin} VGND) %vd({output} VGND)" + (f" %vd({state} VGND)" if state else "")
        kind = "table3d" if state else "table2d"
        for term in model.terms(network):
            current = term in ("iout", "istate")
            unit = "A" if current else "fF"
            file_name = f"{model.name}.{network}_{term}.table"
            values = model.tables[network][term].astype(float) * (1 if current else FEMTO)
            (folder / file_name).write_text(
                table_text(model.axes(network, term), values, f"{network} {term} ({unit}) of {model.text}"))
            if term == "iout":
                port = f"%id(VGND {output})"
            elif term == "istate":
                port = f"%id(VGND {state})"
            else:
                port = f"%vd({network}_{term} VGND)"
            lines.append(f"a_{network}_{term} {inputs} {port} {network}_{term}")
            lines.append(f'.model {network}_{term} {kind} (order=2 file="{file_name}")')

    # CAPACITIVE CURRENTS
    # ngspice's ddt() in a B source gives no Jacobian and the transient stops with
    # "out of range for ddt", so each rate of change is the current of a 1 fF
    # capacitor that an E source holds at the port voltage.
    lines += [f"e_in rate_in VGND {pin} VGND 1", f"c_in rate_in VGND {RATE_FARAD}",
              f"e_out rate_out VGND {output} VGND 1", f"c_out rate_out VGND {RATE_FARAD}",
              f"e_miller rate_miller VGND {pin} {output} 1", f"c_miller rate_miller VGND {RATE_FARAD}"]
    for network in NETWORKS:
        lines += [f"b_{network}_ci {pin} VGND i = -v({network}_ci, VGND) * i(e_in)",
                  f"b_{network}_co {output} VGND i = -v({network}_co, VGND) * i(e_out)",
                  f"b_{network}_cm {pin} {output} i = -v({network}_cm, VGND) * i(e_miller)",
                  f"b_{network}_cr {pin} VGND i = -v({network}_cr, VGND) * i(e_out)"]
        state = model.states.get(network)
        if state:
            rate = f"e_{state}"
            lines += [f"{rate} rate_{state} VGND {state} VGND 1", f"c_{state} rate_{state} VGND {RATE_FARAD}",
                      f"b_{network}_cis {pin} VGND i = -v({network}_cis, VGND) * i({rate})",
                      f"b_{network}_cos {output} VGND i = -v({network}_cos, VGND) * i({rate})",
                      f"b_{network}_csi {state} VGND i = -v({network}_csi, VGND) * i(e_in)",
                      f"b_{network}_cso {state} VGND i = -v({network}_cso, VGND) * i(e_out)",
                      f"b_{network}_css {state} VGND i = -v({network}_css, VGND) * i({rate})"]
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


def check_peaks(label, peaks, grid):
    """A CSM run fails when a port left the table: table2d holds its last value outside it."""
    low, high = float(grid[0]), float(grid[-1])
    outside = [f"{port} reached {value:+.4f} V" for port, (least, greatest) in peaks.items()
               for value in (least, greatest) if not low - 1e-9 <= value <= high + 1e-9]
    for port, values in peaks.items():
        if not all(np.isfinite(values)):
            raise CsmError(f"{label}: peak of {port} is not a number")
    if outside:
        raise CsmError(f"{label}: {', '.join(outside)}, outside the table's {low:g} to {high:g} V")
