Release 2 method
================

These notes describe how the current-source models (CSMs) are found, written
and judged. The figures come from *CSM playback, release 2*, which ``make``
writes, and from the tests named beside them.

Arcs
----

The arcs come from the DC solve of release 1. For every input and every state
of the other inputs, the output is solved with the pin low and high, and a
state in which the output changes is a sensitising side state of that pin. The
sense is negative_unate when the output falls as the pin rises. The kit's
function strings are read from its Liberty and evaluated with Liberty's
precedence (negation, then XOR, then AND, then OR). ``eccap csm`` stops when
the two disagree, and ``tests/cells/test_arcs.py`` holds all six cells to them.
mux2i_1 S→Y is not built in release 2 and is listed on signoff/pending.

Bench
-----

The kit's netlist of the cell is flattened into the bench. The devices that
the output reaches through channels without crossing a rail form two
networks, the nfets (pull-down) and the pfets (pull-up). A device in neither
network is an error. Each network's terminals on Y are joined to Y by their
own 0 V source, so the two network currents are measured apart. Side inputs
are held by sources at their levels.

Form
----

A network without series nodes (both networks of clkinv_4, the pull-ups of
nand2_1 and nand3_1) is one block over Vin and Vout. A network with series
nodes is cut at each of them into segments. A segment is one device, or
parallel devices between the same two nodes with the same gate, and every
series node is a node of the subcircuit. Internal nodes whose devices repeat
those of another node, as identical fingers with nodes of their own do
(a21oi_2's a_114_47# and a_285_47#), are merged into one node first.

=======================  ==============================================  ==================
arc                      pull-down segments and their coordinates        table
=======================  ==============================================  ==================
nand2_1 B→Y [A=1]        X3 (Y, a_113_47#), X2 (Vin, a_113_47#)          two table2d
nand2_1 A→Y [B=1]        X3 (Vin, Y, a_113_47#), X2 (a_113_47#)          table3d, one axis
nand3_1 C→Y [A=1 B=1]    X3 (Y, a_193_47#), X1 (a_109_47#, a_193_47#),   three table2d
                         X2 (Vin, a_109_47#)
nand3_1 A→Y, B→Y         the switching device between two moving nodes   one table3d each
=======================  ==============================================  ==================

A block's coordinates are the gate when it is the related pin and each of its
channel terminals that is not a rail. Its tables are

=================  ========================================================
term               meaning
=================  ========================================================
``i:END``          current drawn from its first channel end (Y before a series node)
``l:END``          current drawn from its second end less the first's return, the
                   junction and gate leakage
``c:ROW:COLUMN``   dQ(ROW)/dV(COLUMN), for every pair of its coordinates
=================  ========================================================

so the second end draws the first end's current back, less the leakage. A
block of one coordinate is written as a ``table2d`` whose second input is
ground on an axis over which nothing changes.

Extraction
----------

Each block is swept alone, its devices on the kit's models with every
coordinate forced. ngspice's ``dc`` steps evenly, so an uneven axis is read by
a B source that maps an index sweep onto the axis points through ``pwl``, two
axes as a nested ``dc`` and a third by ``alter`` between runs
(``test_forcing_source_reads_an_uneven_axis_at_its_points``).

Currents. Every axis starts at 50 mV, Vin and Vout from -0.6 V to
vdd + 0.6 V, and a series node from 0.6 V (0.9 V for a pull-up node) below
ground to 0.9 V (0.6 V) above vdd, because a_193_47# reached 2.48 V. An
interval is split where the straight line at its middle misses a direct run
by more than 0.5 % of the current there or 1 nA, for two passes, so 12.5 mV at
the finest (``eccap/cells/refine.py``). The floor is absolute (finding 1 of
the review of the plan change after the stacked-arc study). Axes form a tensor
grid, so an interval splits when it misses anywhere along the other axes.

In two dimensions the rule fits easily (the nand2_1 pull-up holds 121 by 103
points at ss). In three it does not: on nand2_1 A→Y at ss the rule splits
nearly every interval, to 213 by 187 by 192 points, 62 MB for the two end
currents, against 5 MB of tables an arc and corner (row G2 of the design
review). The table3d currents of an arc are therefore held to 750 000 values
(3 MB) together. Under that limit the intervals that the cell's paths cross
while the output switches, between 5 % and 95 % of the supply, are split first
in every pass, and the other intervals past the bound take what is left in the
last pass, worst first. The paths are an op sweep of the flattened cell over
Vin in 1 mV, and two transient runs of it driven by a ramp at the slowest slew
of the kit's index into its smallest load, rising and falling, which leave
the DC path where the output lags the input (finding 1 of the review of this
change, row H1). Their delays ask for the net current to about 0.5 %. On
nand2_1 A→Y at ss, with the DC path alone, the switching point of the DC
transfer curve from the tables moved from 2.1 mV below the transistor's to
0.2 mV below it (row G3). Where every split fits within the limit, as in every
table2d, the rule stands as it is.

Capacitances. The same sweep, on a lattice of 100 mV (25 mV for a network
without series nodes), saves every device's qg, qd, qs, qb, overlap and
junction capacitances, inner vgs, vds and vbs, and conductances. The terminal
charges are formed as the device tables form them: at negative Vds the
intrinsic drain and source terms are swapped back, ngspice's pfet charges are
negated, and the overlap charges are added at the inner voltages, because BSIM4
places the overlaps and junctions on its inner drain and source behind the
diffusion resistances (row K9). Each drain and source charge is shared
between the two terminals by the conductances of the resistance and the
channel (row K4). The capacitance at a lattice point is the slope of the
charges over 1 mV on each side of it, so the tables hold what an AC run at the
point sees and not a mean over a lattice step (row G4). BSIM4 swaps drain and
source where Vds changes sign and its capacitances jump there (on nand3_1's
middle device at tt, dQ(a_109_47#)/dV(a_193_47#) is +212 aF 1 mV to one side
and -15 aF to the other), so each device's charges take their slope on the side
that keeps that device's own mode, by its Vds as BSIM4 signs it for its type,
and a device at Vds = 0 counts as forward, as BSIM4 runs it (row G5). Fingers
of opposite order each take their own side (row H3). Between the lattice
points next to such a diagonal the interpolated capacitance still misses, and
that miss is listed (row H2).

The tables are stored as float32 with the models key of the corner. AC runs
of the flattened cell at 100 MHz are the second simulation of the
capacitances, at two points: both ports at half the supply, and the input at
0.7 vdd with the output 0.3 V below ground, where a swap of the two axes shows
and the output devices run reversed, each on the 100 mV lattice. Every series
node is held by a source at its DC level from the tables, on its lattice.
Every entry of the port matrix of (Vin, Vout, series nodes) is held to 10 % of
its own AC value, or to 1 aF where that is larger, so a factor of 2 on any
term above 10 aF fails (row K8).

The floor is the size of coupling that, doubled, moves no playback case by
more than a tenth of its allowance. ``eccap ac-floor`` writes a copy of a
written model with one entry of its port matrix grown by a given size in the
sense of its AC value, for each entry in turn, plays every copy and the model
itself on the cell's waveform list, and reports the largest move of a case's
delay or slew as a share of its allowance, and of its overshoot against
10 mV. The runs are in the table below.

=========================================  ====  ============  ===========  ===============
model                                      size  largest move  entry        case
=========================================  ====  ============  ===========  ===============
nand2_1 B→Y [A=1] tt, segment form         1 aF  0.076         out_from_in  ramp_s0_l0_rise
nand2_1 B→Y [A=1] tt, segment form         2 aF  0.152         out_from_in  ramp_s0_l0_rise
nand2_1 B→Y [A=1] tt, three-port form      1 aF  0.076         out_from_in  ramp_s0_l0_rise
nand2_1 B→Y [A=1] tt, three-port form      2 aF  0.153         out_from_in  ramp_s0_l0_rise
clkinv_4 A→Y tt, two-port                  1 aF  0.012         out_from_in  ramp_s0_l0_fall
=========================================  ====  ============  ===========  ===============

The segment form's runs were ``eccap ac-floor nand2_1 B_Y_A1 --corner tt
--sizes 1e-18 2e-18`` on the model that ``eccap csm`` made from this issue's
working tree before its commit, on 2 cores (144 s and 131 s). Every entry of
its 3 by 3 port matrix was grown in turn, and only the Miller term and the
output's coupling from the series node (0.050 at 1 aF) moved a case by more
than 0.03. The three-port and clkinv_4 runs were made on the models of commit
f0a3675, on 8 cores (151 s, 162 s and 48 s). The Miller term sets the floor,
through the overshoot of the fastest edge into the smallest load, and 1 aF
serves every form.

The node levels of the model, for the AC points and the start of every run,
are the roots of the current drawn from each node, from the tables. Each is
first bracketed alone 50 mV past the rails and the fixed ports with the others
held, in turns, and then all are polished together. The start is set by
``.ic``, because a node held only by leakage draws a few pA over a wide band,
where the op would leave it anywhere.

Subcircuit
----------

Each model is written as an ngspice subcircuit with the pins of the arc (the
related pin, the output, VPWR and VGND) and one internal node per series node.
Every table is an XSPICE ``table2d`` or ``table3d`` model over its block's
coordinates, reading its own table file beside the subcircuit. A current
table drives an XSPICE current source from its node to VGND. Each capacitance
drives an internal node, and a B source draws from its row's node the table
times the rate of its column's node. The rates are the currents of 1 fF
capacitors that E sources hold at each node's voltage, because ``ddt()`` in a
B source stops the transient in ngspice 45 (row K2).

The table models interpolate values linearly whatever their ``order``, and
hold their last output outside the table. Every run of a model therefore reads
the lowest and highest voltage of its ports and series nodes, and a case in
which one left its axis fails, with its figures kept and the excursion named.
signoff's row ``playback_CELL_tables`` holds the count of such cases to 0
(row G9 of the design review).

One arc (nand2_1 B→Y at tt, ramp_s3_l3_rise) is also integrated in Python
from the same tables, with the equations that the subcircuit states, and its
delay and slew are held within 0.1 ps of the subcircuit in ngspice
(``test_python_integration_of_the_tables_against_the_subcircuit``).

Playback
--------

The model and the transistor netlist are driven by one source, each through
its own resistor, into equal loads. The waveform list of
``tests/cases/playback_clkinv_4.csv`` is written by ``eccap waveforms`` from the
kit's index grids and read by no extraction step. It holds, for both input
edges at each corner, ramps at all seven index slews at the smallest, middle
and largest load, ramps at the middles of the 36 grid cells, two exponential
edges, a glitch before the edge and a ramp through 5 kOhm (61 cases an edge).

Each sloped part of the input is cut into 50 pieces whose corners are
breakpoints, and the longest step is a tenth of the input's ramp, so the
fastest edges keep their overshoot (row K3). Delay runs from the source's last
crossing of 50 % to the output's first crossing of 50 % in its final
direction, slew is taken between 20 % and 80 %, and overshoot is the largest
excursion beyond the starting rail before the output's 50 % crossing. A case
misses when its delay or slew error passes max(5 % of the transistor value's
magnitude, 2 ps) or its overshoot error passes 10 mV.

``eccap playback`` runs every case of each model, one ngspice run for each
model and input edge. A model that misses a case or its AC point is moved to
``left_out/`` beside the written models, so no bench reads it, and it must
stand on signoff/pending as ``release2:csm:CELL:CORNER:ARC``. signoff's bench
``playback_sky130_fd_sc_hd__clkinv_4`` runs the same decks on signoff's header
and netlist, and its two spec rows hold the worst share to 1 and the worst
overshoot error to 10 mV.

NLDM tables
-----------

``eccap liberty`` runs each written CSM alone in ngspice on the kit's index_1
and index_2 of its cell and corner, with the kit's driver: a straight ramp from
0 to 100 % over the slew divided by the span of the slew thresholds (20 % to
80 %), from an ideal source into a plain load. Delay is taken from the input's
50 % crossing to the output's, and the transition between the slew thresholds,
with the measures of playback.

The arc's interpolation allowance is the bound's own form, max(5 % of the
value's magnitude, 2 ps), times 0.9 less the arc's worst playback share over
both edges. It uses the magnitude, because clkinv_4's fall delay at tt crosses
zero inside the grid (+18.9 ps at 0.65 ns and -18.7 ps at 1.5 ns, both at
0.5 fF). At the middle of every grid cell a run is set against the mean of the
cell's four corners, for the delay and for the transition. The cells that miss
are taken worst first. Each has the middles of its four edges run, and the
index whose edges miss more is split at the cell's middle, both when both miss.
An index takes at most its share of the room left in a pass (the room up to 15
values over the passes left), so the first pass cannot spend the room on cells
that the later passes would not need. Refinement stops after four passes, at 15
values an index, or when the parts of the worst cell of the last pass still miss
by 0.9 of its own error or more. That is a step in the values, which no split
mends. A table that still misses is moved to ``left_out/`` beside the written
tables with its figure, and must stand on signoff/pending as
``release2:nldm:CELL:CORNER:MODEL:EDGE``.

ngspice reads every table file of a model again at each ``tran``, 0.8 s for the
8 MB of nand2_1 A->Y at tt, and that is most of a point's run. A ``tran`` with one
instance of the model per point ran far slower per step than the instances
alone (seven instances took 19.4 s against 1.0 s for one, in decks run outside
the build on one core). So each pass of an
arc and edge is one ngspice process with one ``tran`` of one instance, whose
input plays the points one window after another. Before each window a hold of
50 ps forces the output and every series node to its DC start through
switches (``ron`` 1 mOhm, ``roff`` 1e15 Ohm) and attaches the window's load
capacitor by another switch. The circuit then runs free for 50 ps before the
ramp, as a ``tran`` of its own would after its operating point. A window that
opens with the output or a series node more than 10 mV from its DC start
fails. Each window's tail is six times the time that the switched network's
current at half the supply takes to swing its load and the model's own
capacitance, at least 100 ps and at most four of the corner's largest slews. A
point whose output does not cross a threshold within its tail is run again with
the longest tail. The longest step is 1/2000 of that longest tail.

The Python integration of the same tables (``eccap/cells/integrate.py``, scipy's
LSODA) is the second simulation. It is run at the kit's fourth slew and fourth
load of every table, and must agree with ngspice within 0.1 ps in delay and in
transition, or the table is left out.

CI runs ``make ci``, which builds the sample without its NLDM tables, Liberty
and mapping. Those took about 15 minutes of the hour on CI's 2 cores
(signoff/pending, row ``release2:budget:nldm_in_ci``). signoff's sample variant
therefore judges the committed Liberty of ``liberty/``, written by ``make`` and
copied by ``make golden``, and the full build judges the Liberty that it makes
and holds it to the committed one.

Liberty
-------

One Liberty file per corner is written under ``build/liberty/CORNER/``. The
header repeats the kit Liberty's units, operating conditions, nominal values,
voltage maps, thresholds and slew derate, read with liberty-parser. The writer
fails on a header whose delay thresholds are not 50 %, whose slew thresholds
differ between rise and fall, whose slew derate is not 1, or whose nominal
voltage and temperature are not the corner's. Values are SI up to the writer,
which converts them to the header's units. Each cell's area is the product of
its LEF SIZE. Its function is the shortest sum of products of the truth table
that the DC solve of the netlist gives. ``rise_capacitance`` and
``fall_capacitance`` are the largest direct charge over swing over the pin's
side states, from the direct runs of ``eccap pincap``, and ``capacitance`` is
their mean. This is the charge between settled states. An input coupled to
its own fast output, as clkinv_4's is, draws its Miller charge before the
driver's 50 % point on one edge and after it on the other, and one value per
edge does not carry that. Issue 28 reports paths whose nand3_1 and nand2_1
stages each drive several clkinv_4 inputs missing the 10 % path bound on the
committed Liberty (signoff/pending, row ``release2:timed_paths``, and the
design review, row N12).

Each arc and side state has one combinational timing group with
``related_pin``, ``timing_sense``, ``when`` and ``sdf_cond`` (none for a cell
without side inputs) and the four tables on their own indexes. No leakage or
internal power is written.

A cell that lacks a table of an arc, an edge or a side state at any corner, or
has a pin that release 2 does not build, is marked ``dont_use`` in every
corner's Liberty. ``eccap map`` maps ``designs/eccap_small.v`` onto each
corner's Liberty with Yosys (``abc -liberty`` and the script
``+strash;dch;map;topo``). It fails when the library holds no inverter and no
two-input AND, NAND, OR or NOR gate that is not ``dont_use``, and the failure
must stand on signoff/pending as ``release2:mapping:CORNER``. Yosys keeps a
converted copy of each Liberty keyed by its path, so the script turns that cache
off (``libcache -scl -disable``). Otherwise a Liberty rebuilt in place is mapped
with its old cells.

Trial of the two forms
----------------------

Both forms were run with refined current axes over the whole waveform list
(122 cases) of the three trial arcs, each arc alone on one core: extraction,
then playback with its two edges in turn. The three-port form kept its state,
its free-node share and its capacitances, and took the same rule of 0.5 % or
1 nA for two passes on every current table, with no table limit, on the
branch ``trial/three-port-refined`` (commit b3ab14b, runs on cores that other
runs shared, so its times are approximate). The segment form's figures are
those of this issue's code, with the subcircuit that reads each table file
once (below).

=============  ==============  ===================  ====================  =====  ==========  ========  ================
form           arc             worst share (case)   worst overshoot (mV)  MB     extraction  playback  failing cases
=============  ==============  ===================  ====================  =====  ==========  ========  ================
three-port     nand3_1 C→Y tt  1.728 (ramp_s6_l0)   7.33 (ramp_s0_l0)     56.41  624 s       808 s     2
three-port     nand2_1 B→Y ss  0.157 (ramp_s6_l0)   3.48 (ramp_s0_l0)     46.82  331 s       772 s     0, AC 2.47
three-port     nand2_1 A→Y ss  0.404 (ramp_s6_l0)   1.91 (mid_s0_l1)      64.87  500 s       989 s     0
segments       nand3_1 C→Y tt  0.179 (ramp_s0_l0)   4.80 (ramp_s0_l0)     0.65   34 s        48 s      0
segments       nand2_1 B→Y ss  0.170 (ramp_s1_l0)   1.82 (ramp_s0_l0)     0.44   22 s        45 s      0
segments       nand2_1 A→Y ss  0.549 (ramp_s6_l0)   1.80 (ramp_s0_l0)     4.33   56 s        127 s     0
=============  ==============  ===================  ====================  =====  ==========  ========  ================

The worst cases are named by their slew and load, and are rising edges except
the segment form's two falling ones. The three-port form still misses nand3_1
C→Y at its slowest edge with every current table refined, because the
eliminated node a_109_47# leaves its state off the transistor's node, and its
nand2_1 B→Y model misses its AC point by 24.7 % of the output's coupling from
the state, as it did on 50 mV axes (row K6). Its tables hold 10 to 13 times
the 5 MB of an arc and corner. The segment form passes all three within the
budget, so it is kept, and the three-port form's state, free-node share and
code are gone.

Under the rule alone the segment form's table3d grew past its budget: in the
first trial run of nand2_1 A→Y at ss, with both end currents refined and no
limit, the switching device's table held 213 by 187 by 192 points (62.4 MB),
passed at 0.550 and took 176 s to extract and 464 s to play on two cores. The
limit of 750 000 values with the DC path first (rows G2 and G3 of the design
review) holds it to 4.33 MB at 0.549.

ngspice reads every table file again at each ``tran``, so playback time grows
with the table text. The subcircuit reads the switching device's current once,
into a 0 V loop whose current two F sources copy to its two ends, and
nand2_1 A→Y at ss plays in 127 s on one core against 180 s when each end read
the file.

a21oi_2 A2→Y at tt, the arc on which the three-port form was first tried, is
built by ``make trial`` outside CI's sample. On the segment form it passes:
worst share 0.477 (ramp_s6_l0_rise), worst overshoot error 3.44 mV
(mid_s0_l1_rise), AC worst shares 0.05 and 0.21, extraction 42 s and playback
26 s on two cores, from this issue's working tree before its commit.

Faults
------

Four faults of the plan are planted by patches in ``tests/faults/``. Three
rebuild one cell at tt only with ``eccap csm`` and leave the gate of
``eccap playback`` out of their build, so that signoff's spec row judges the
faulty model. The fourth writes the Liberty at tt again from the build's NLDM
tables with no runs (``eccap liberty --corners tt --written``). It needs those
tables, so it stands in the full variant of signoff's configuration only, and
CI does not run it. The nand3_1 fault remakes only the written model of C->Y
(``--written --pins C``), so its left-out models stay aside and its other
models are those of the build, whose playback rows signoff's bench finds in
the copied cache.

==================  ==========================  ==============================
fault               patch applies to            caught by
==================  ==========================  ==============================
miller_to_ground    subcircuit writer           ``playback_clkinv_4_overshoot``
lvt_card            bench flattening            ``playback_clkinv_4``
transposed_axes     table writer                ``playback_nand3_1``
pf_as_ff            Liberty writer              capacitance item of pin A of
                                                clkinv_4 at tt (arcs)
==================  ==========================  ==============================

A cell's playback rows are narrowed by ``corners`` to the corners where one of
its models is written. A cell with no written model at any corner would have no
bench or row at all, because signoff refuses an empty ``corners``. ``eccap report`` fails when these entries of
signoff/eccap.toml differ from those that the written models give.

Time
----

CI on a clean clone of commit 95bab67, held to 2 cores by taskset, with an
empty HOME, took these steps. ``make`` prints each command's own time, and
signoff prints the time of each check.

============================================================================  =====
step                                                                          time
============================================================================  =====
``make test`` (install and 1109 tests, 4 listed strict xfails)                344 s
device tables of nfet_01v8 and pfet_01v8_hvt at tt and ss                     855 s
pin charge of six cells with resized copies                                   214 s
``eccap csm clkinv_4 nand2_1 nand3_1`` (12 arcs and corners)                  470 s
``eccap playback clkinv_4 nand2_1 nand3_1`` (122 cases an arc and corner)     640 s
the whole build                                                               2320 s
signoff's spec rows                                                           176 s
signoff's three faults                                                        568 s
the whole run                                                                 3415 s
============================================================================  =====

That run failed one fault: the patch of lvt_card called ``replace``, which
the bench no longer imports, so its build stopped (a crash is no catch). The
patch now imports it, and ``test_planted_code_runs_in_the_copy`` runs each
planted fault's code in a copy. The other two faults were caught:
miller_to_ground at 431 mV of overshoot error, and transposed_axes at a share
of 3622, whose build remade nand3_1's three models at tt in 193 s.

The device tables, whose code did not change, took 855 s against 566 s in CI
of commit e24d614 and 443 s in CI of commit ba2deda, so the machine ran slow.
On the lines of *ECCAP architecture*, section "Budgets", the CSM extraction
(470 s against 5 minutes), the playback (640 s against 10 minutes), the unit
tests (344 s against 4 minutes) and the device tables are over, and the run
ended within 60 minutes. The table3d models dominate both CSM lines: ngspice
reads every table file again at each ``tran``, and their extraction runs the
refinement's midpoint sweeps over three axes.
