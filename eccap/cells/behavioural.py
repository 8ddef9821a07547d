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


def table_text(grid, values, title):
    """XSPICE table2d file: x is Vin, y is Vout, one row per Vout."""
    values = np.asarray(values)
    if values.shape != (len(grid), len(grid)):
        raise CsmError(f"{title}: table is {values.shape}, not {len(grid)} by {len(grid)}")
    axis = " ".join(f"{value:.6g}" for value in grid)
    rows = [" ".join(f"{value:.7g}" for value in row) for row in values.T]
    return "\n".join([f"* {title}", str(len(grid)), str(len(grid)), axis, axis] + rows) + "\n"


def write(model, folder):
    """Table files and the subcircuit of one model. Table paths are relative to the subcircuit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = subckt_name(model)
    lines = [f"* CSM of {model.text}, written by eccap csm from {model.name}.npz",
             f".subckt {name} {model.pin} {model.output} VPWR VGND"]
    pin, output = model.pin, model.output
    for network in NETWORKS:
        tables = model.tables[network]
        for term in ("iout", "ci", "cm", "co", "cr"):
            scale = 1 if term == "iout" else FEMTO
            unit = "A" if term == "iout" else "fF"
            file_name = f"{model.name}.{network}_{term}.table"
            (folder / file_name).write_text(
                table_text(model.grid, tables[term].astype(float) * scale, f"{network} {term} ({unit}) of {model.text}"))
            port = f"%id(VGND {output})" if term == "iout" else f"%vd({network}_{term} VGND)"
            lines.append(f"a_{network}_{term} %vd({pin} VGND) %vd({output} VGND) {port} {network}_{term}")
            lines.append(f'.model {network}_{term} table2d (order=2 file="{file_name}")')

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
