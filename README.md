# ECCAP

ECCAP characterises sky130 devices and standard cells of sky130_fd_sc_hd with
ngspice. Every number comes from our own ngspice runs on the kit's
`libs.tech/combined` models. Release 1 builds device look-up tables of
currents and terminal charges, fits the capacitance model of *Parasitics I*,
and predicts the pin charge of six kit cells and of resized copies of them
from the tables, judged against direct runs. Tables of seven flavours are
planned, and `make` asks `eccap devices` for all seven at tt and ss. Only the
tables of nfet_01v8 and pfet_01v8_hvt, the flavours that the cells use, are
written. `LEFT_OUT` in `eccap/devices/sweep.py` names the other five with the
reason at each corner, and each of them stands on `signoff/pending`.

Release 2 builds current-source models (CSMs) of cell arcs as ngspice
subcircuits of XSPICE `table2d` and `table3d` models, and plays them back against the kit's
transistor netlist. clkinv_4, nand2_1 and nand3_1 are built at tt and ss. A
network with series nodes is cut at each of them into segments, one device or
set of parallel fingers each, and every series node is a node of the
subcircuit. Currents are stored on uneven axes, refined where a straight line
misses a direct run, and capacitances on a 100 mV lattice. A model that misses its
playback or one of its two AC points is left out and listed on
`signoff/pending`, and signoff's playback benches judge every model that is
written. The arcs of all six cells are found from the netlist by DC logic and
checked against the kit's function strings.

## Set-up

```
make
make test
```

`make` creates a virtual environment in `.venv`, installs the package with its
Python dependencies, builds the device tables, pin charges and CSMs into
`build/`, and writes the short reports in `doc/`. `make test` installs the same and runs
the unit tests.

The project needs these tools on the machine:

| tool | use |
|---|---|
| ngspice (45) | every simulation, one thread per run |
| `$PDK_ROOT` with sky130A | device models, cell netlists, kit Liberty for headers and grids |
| `signoff` | the project's sign-off: `signoff run signoff/eccap.toml` |
| git | the stamp that names the build's commit in each report |
| patch | the tests apply the planted bugs of `tests/faults/` to a copy of the package |

Only the last line `SIGNOFF PASS` of `signoff run` means signed off.
`SIGNOFF OPEN` means that all that failed is on `signoff/pending`, and no
release is cut while that list holds a row.

## Commands

| command | does |
|---|---|
| `eccap devices` | current and charge tables of the flavours asked for at tt and ss, with lengths and widths added where a check at an interval's middle misses, and their AC check. `make` asks for all seven flavours, but only nfet_01v8 and pfet_01v8_hvt are written. Each of the other five is named at each corner as not written, with its reason from `LEFT_OUT` |
| `eccap capfit` | the notes' capacitance model fitted per flavour and corner, C-V plots in `build/reports/` |
| `eccap holdout` | the gate of points off the grid: tables against direct operating points at the sizes and biases of `tests/cases/holdout.csv` and `tests/cases/holdout_draw.csv`; exits 1 on a miss in a written table, or when `signoff/pending` does not name exactly the parts that are not written |
| `eccap draw-holdout` | writes `tests/cases/holdout_draw.csv`, 30 points a flavour from a fixed seed |
| `eccap pincap` | predicted and direct pin charge of clkinv_4, nand2_1, nand3_1, a21oi_2, nor4_1 and mux2i_1, and of their copies with every L 0.17 um and every W x 1.15 |
| `eccap csm CELL...` | arcs from DC logic, checked against the kit's function strings, and per arc and corner the currents and capacitances of every network or segment over its own coordinates, two AC points, the DC switching point against the cell's, and the subcircuit in `build/csm/` |
| `eccap playback CELL...` | each CSM against the transistor netlist on `tests/cases/playback_CELL.csv`; a model that misses is moved to `left_out/`, and the command exits 1 unless `signoff/pending` names exactly those |
| `eccap csm CELL --pins PIN...` | the same for the arcs of some related pins only (`make trial`, which `make` and CI do not run, builds a21oi_2 A2->Y at tt) |
| `eccap csm CELL --written` | the same for the models that the playback gate wrote only, leaving the left-out ones aside (the build of a fault) |
| `eccap ac-floor CELL MODEL --sizes F...` | the written model and copies with each port capacitance grown by each size, played back; prints the largest move of any case as a share of its allowance (the floor of the AC bound) |
| `eccap waveforms CELL...` | writes the fixed playback waveform list `tests/cases/playback_CELL.csv` from the kit's index grids |
| `eccap report` | `doc/pincap_release1.rst`, `doc/devices_release1.rst`, `doc/regions_release1.rst` and `doc/csm_release2.rst` from the build; exits 1 when a `release2:csm:*` or `release1:devices:*` row of `signoff/pending` differs from what the build left out and measured, or when the playback entries of `signoff/eccap.toml` differ from those of the written models |
| `eccap bench-pincap CELL [--resized]` | the signoff bench of a cell's pin charge, or of its resized copy's |
| `eccap bench-playback CELL` | the signoff bench of a cell's CSMs against `$SIGNOFF_NETLIST` |

Run them as `.venv/bin/eccap` or `.venv/bin/python -m eccap.cli`.

## Layout

| path | contents |
|---|---|
| `eccap/kit.py` | kit paths from `$PDK_ROOT`, corners, model sections, cell netlists, kit Liberty grids |
| `eccap/ngspice.py` | deck rendering, run folders, the cache, raw files, failure detection |
| `eccap/rst.py` | rst tables for the reports |
| `eccap/decks/` | SPICE deck templates |
| `eccap/devices/` | sweeps, the grid of sizes and its refinement, tables, the AC check, the gate row by AC and from the gate charge, the capacitance model and its fit, junctions, points off the grid |
| `eccap/cells/` | the cell's transistors and DC solve (`cell.py`), pin charge predicted and direct (`pincap.py`), arcs (`arcs.py`), the flattened bench with the output split per network and its segments (`bench.py`), CSM extraction (`csm.py`) with its refined current axes (`refine.py`), the subcircuit writer (`behavioural.py`), the Python integration of a model (`integrate.py`), the playback waveforms, edge measures and runs (`waveforms.py`, `edges.py`, `playback.py`) |
| `eccap/report.py`, `eccap/cli.py` | reports from the build, and the commands |
| `signoff/` | `eccap.toml`, the locked `eccap.limits.toml`, `pending` |
| `tests/` | tests by stage, `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for the planted bugs of signoff's faults check |
| `doc/` | design notes, the review table and short reports |

Each stage imports only those above it in this table (`tests/test_layout.py`).

Liberty is not written yet. Leakage and internal power are not written in
release 2.
