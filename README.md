# ECCAP

ECCAP characterises sky130 devices and standard cells of sky130_fd_sc_hd with
ngspice. Every number comes from our own ngspice runs on the kit's
`libs.tech/combined` models. Release 1 builds device look-up tables of
currents and terminal charges, fits the capacitance model of *Parasitics I*,
and predicts the pin charge of six kit cells and of resized copies of them
from the tables, judged against direct runs. Tables of seven flavours are
built at tt and ss. A table that misses the gate of points off the grid is
left out by the build that ran it and stands on `signoff/pending` by name with
its worst miss and the name of that build.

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

Each written CSM is then run in ngspice alone on the kit's index grid of its
cell and corner, with points added where bilinear interpolation at a grid
cell's middle misses a run there, and the NLDM tables are written as one
Liberty file per corner under `build/liberty/`, with the kit's header. OpenSTA
reads it, and Yosys maps the small design of `designs/` onto it. Leakage and
internal power are not written in release 2: the Liberty holds no
`leakage_power`, `cell_leakage_power` or `internal_power` group.

## Set-up

```
make test
make ci
make
make library
```

`make test` creates a virtual environment in `.venv`, installs the package with
its Python dependencies and runs the unit tests. There are two builds, with the
same code and gates, both into `build/`:

| command | build | what it makes | signoff |
|---|---|---|---|
| `make` | the sample | device tables of nfet_01v8 and pfet_01v8_hvt, pin charge of the six cells, CSMs, NLDM tables and Liberty of clkinv_4, nand2_1 and nand3_1, at tt and ss, and the mapping of `designs/eccap_small.v`; short reports in `build/reports/` | `signoff run signoff/eccap.toml -D variant=sample`, on the committed Liberty of `liberty/` |
| `make ci` | the sample as CI builds it afresh | the same without the NLDM tables, Liberty and mapping, which take about 15 minutes on CI's 2 cores (signoff/pending, row `release2:budget:nldm_in_ci`) | the same |
| `make library` | the full library, on 8 cores or more | device tables of all seven flavours, pin charge of the six cells and the same CSMs, NLDM tables, Liberty and mapping, at tt and ss; the short reports in `doc/`; then signoff and `eccap reference` | `signoff run signoff/eccap.toml -D variant=full` (the default) |

signoff's sample variant judges the committed Liberty of `liberty/`, which `make golden` copies from a run of `make`, because CI makes none. The full variant judges the Liberty just built and holds it to the committed one (`[[rebuilt]]`), and runs the fault pf_as_ff, which writes the Liberty again from the build's NLDM tables.

`eccap devices` records the build in `build/build.json`, and `eccap holdout`
and `eccap report` judge the rows of `signoff/pending` of the parts that this
build makes. Each variant of `signoff/eccap.toml` includes the locked limits
and a file of its own, `signoff/eccap.sample.toml` or `signoff/eccap.full.toml`,
with its cell list. A release is cut only from the full build.

The project needs these tools on the machine:

| tool | use |
|---|---|
| ngspice (45) | every simulation, one thread per run |
| `$PDK_ROOT` with sky130A | device models, cell netlists, kit Liberty for headers and grids |
| `signoff` | the project's sign-off: `signoff run signoff/eccap.toml` |
| OpenSTA (`sta`) | the golden test of `tests/sta/`, which times one arc of each cell on the committed Liberty samples |
| Yosys | `eccap map`, the small design mapped with `abc -liberty` onto our Liberty |
| git | the stamp that names the build's commit in each report |
| patch | the tests apply the planted bugs of `tests/faults/` to a copy of the package |

Only the last line `SIGNOFF PASS` of `signoff run` means signed off.
`SIGNOFF OPEN` means that all that failed is on `signoff/pending`, and no
release is cut while that list holds a row.

## Commands

| command | does |
|---|---|
| `eccap devices --build NAME` | current and charge tables of the build's flavours (or those of `--flavours`) at tt and ss, with lengths and widths added where a check at an interval's middle misses, and their AC check; records the build |
| `eccap capfit` | the notes' capacitance model fitted per flavour and corner, C-V plots in `build/reports/` |
| `eccap holdout --build NAME` | the gate of points off the grid: tables against direct operating points at the sizes and biases of `tests/cases/holdout.csv` and `tests/cases/holdout_draw.csv`. A table with a miss is moved to `build/devices/left_out/` with its reason. Exits 1 when the written tables pass their 2 GiB, or when `signoff/pending` does not name exactly the parts of the build's flavours that are not written |
| `eccap draw-holdout` | writes `tests/cases/holdout_draw.csv`, 30 points a flavour from a fixed seed, and 3 in each L range that a table refused when the list was drawn |
| `eccap pincap --build NAME` | predicted and direct pin charge of clkinv_4, nand2_1, nand3_1, a21oi_2, nor4_1 and mux2i_1, and of their copies with every L 0.17 um and every W x 1.15 |
| `eccap csm [CELL...] --build NAME` | for the given cells or the build's CSM cells, arcs from DC logic, checked against the kit's function strings, and per arc and corner the currents and capacitances of every network or segment over its own coordinates, two AC points, the DC switching point against the cell's, and the subcircuit in `build/csm/` |
| `eccap playback [CELL...] --build NAME` | each CSM against the transistor netlist on `tests/cases/playback_CELL.csv`; a model that misses is moved to `left_out/`, and the command exits 1 unless `signoff/pending` names exactly those |
| `eccap csm CELL --pins PIN...` | the same for the arcs of some related pins only (`make trial`, which `make` and CI do not run, builds a21oi_2 A2->Y at tt) |
| `eccap csm CELL --written [--pins PIN...]` | the same for the models that the playback gate wrote only (of the pins given), leaving the left-out ones aside (the build of a fault) |
| `eccap ac-floor CELL MODEL --sizes F...` | the written model and copies with each port capacitance grown by each size, played back; prints the largest move of any case as a share of its allowance (the floor of the AC bound) |
| `eccap liberty --build NAME` | NLDM tables of every written CSM on the kit's index grid with points added where interpolation misses, each checked at one point against a Python integration of the same tables, and `build/liberty/CORNER/*.lib`; a table that misses is moved to `left_out/`, its cell is marked dont_use, and the command exits 1 unless `signoff/pending` names exactly those |
| `eccap liberty --corners tt --written` | the Liberty at tt written again from the NLDM tables already written, with no runs (the build of a fault) |
| `eccap map --build NAME` | `designs/eccap_small.v` mapped by Yosys (`abc -liberty`, script `+strash;dch;map;topo`) onto each corner's Liberty, into `build/paths/CORNER/`; fails when the library holds no inverter and no two-input gate that is not dont_use |
| `eccap reference [--into DIR]` | after signoff: `nldm_release2.rst`, the NLDM tables with their added points and second simulation, and histograms of the error of our delay and transition tables against the kit's, per arc class and corner, from signoff's `models/reference.CORNER.csv`, in `build/reports/`, and their medians in `reference_release2.rst` (in `doc/` for the full build) |
| `make golden` | after `make`: copies the build's Liberty to `liberty/` and writes OpenSTA's golden logs `tests/sta/*.log` of them |
| `eccap waveforms CELL...` | writes the fixed playback waveform list `tests/cases/playback_CELL.csv` from the kit's index grids |
| `eccap report` | `pincap_release1.rst`, `devices_release1.rst`, `regions_release1.rst` and `csm_release2.rst` from the build, in `doc/` for the full build and in `build/reports/` for the sample; exits 1 when a `release2:csm:*`, `release2:nldm:*` or `release1:devices:*` row of `signoff/pending` of a part that the build makes differs from what it left out and measured, or names no build that makes it, or when the playback entries of the build's variant of `signoff/eccap.toml` differ from those of the written models |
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
| `eccap/library/` | NLDM tables from runs of the CSMs and their added points (`nldm.py`), the Python integration at one point per table (`crosscheck.py`), the Liberty writer with the kit's header, the function from the netlist and dont_use (`liberty.py`) |
| `eccap/paths/` | the Yosys mapping of `designs/` and its script `map.ys` |
| `eccap/builds.py`, `eccap/report.py`, `eccap/cli.py` | what each build makes, reports from the build, and the commands |
| `signoff/` | `eccap.toml` with its variants `eccap.sample.toml` and `eccap.full.toml`, the locked `eccap.limits.toml`, `pending` |
| `tests/` | tests by stage, `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for the planted bugs of signoff's faults check |
| `doc/` | design notes, the review table and short reports |
| `designs/` | the small combinational design that Yosys maps |
| `liberty/` | the Liberty of the sample build at tt and ss, generated by `eccap liberty --build sample` and copied by `make golden` |

Each stage imports only those above it in this table (`tests/test_layout.py`).

