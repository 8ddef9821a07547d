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

Extraction
----------

One nested ``dc`` run sweeps Vout inside Vin, both from -0.6 V to
vdd + 0.6 V on 25 mV steps (121 points a side at tt, 113 at ss), and saves
the network currents with every device's qg, qd, qs, qb, overlap capacitances
and junction capacitances. The terminal charges are formed as the device
tables form them: at negative Vds the intrinsic drain and source terms are
swapped back to their terminals, ngspice's pfet charges, which carry an
nfet's sign, are negated, and the overlap charges are added. Summed over each network's
devices, they give the input charge Qin and the output charge Qout on the
grid. Their central differences give the capacitance matrix of the ports, and
the junction capacitance of the devices on Y is added to dQout/dVout.

BSIM4 places the overlap and junction capacitances on its inner drain and
source, behind the diffusion resistances. Where a channel carries current, an
inner node moves with the far terminal through the drop across the channel
and the resistances, so the overlap charges are formed at the inner voltages
and each junction charge moves with its inner node. ngspice reports the inner
vgs, vds and vbs of every device in the netlist's orientation, with an nfet's
sign, and the sweep saves them (row K9 of the design review).

Per network the tables are

=====  ======================================================
term   meaning
=====  ======================================================
iout   current into Y
cm     -dQout/dVin, the Miller part across A and Y
ci     dQin/dVin - cm, from A to ground
co     dQout/dVout - cm, from Y to ground
cr     dQin/dVout + cm, into A in proportion to dVout/dt
=====  ======================================================

The fifth term is needed because the input's response to the output is far
smaller than the output's response to the input (design review row K1).

The tables are stored as float32, with the models key of the corner. AC runs
of the flattened cell at 100 MHz are the second simulation of the port
capacitances, at two points of the capacitances' grid: both ports at half the
supply, and the input at 0.7 vdd with the output 0.3 V below ground, where a
swap of the two axes shows and the output devices run reversed. Each term is
held to 10 % of its own AC value, or to 1 aF where that is larger, so a factor
of 2 on any term above 10 aF fails (row K8 of the design review).

The floor is the size of coupling that, doubled, moves no playback case by
more than a tenth of its allowance. ``eccap ac-floor`` writes a copy of a
written model with one entry of its port matrix grown by a given size in the
sense of its AC value, for each entry in turn, plays every copy and the model
itself on the cell's waveform list, and reports the largest move of a case's
delay or slew as a share of its allowance, and of its overshoot against
10 mV. The runs are in the table below.

====================  ====  ============  ===========  ===============
model                 size  largest move  entry        case
====================  ====  ============  ===========  ===============
nand2_1 B→Y [A=1] tt  1 aF  0.076         out_from_in  ramp_s0_l0_rise
nand2_1 B→Y [A=1] tt  2 aF  0.153         out_from_in  ramp_s0_l0_rise
clkinv_4 A→Y tt       1 aF  0.012         out_from_in  ramp_s0_l0_fall
====================  ====  ============  ===========  ===============

These runs were ``eccap ac-floor nand2_1 B_Y_A1 --corner tt --sizes 1e-18
2e-18`` and ``eccap ac-floor clkinv_4 A_Y --corner tt --sizes 1e-18`` on the
models that ``eccap csm`` made at commit f0a3675, on 8 cores (151 s, 162 s
and 48 s). The Miller term sets the floor, through the overshoot of the
fastest edge into the smallest load. One floor of 1 aF serves both forms,
because 1 aF moves the two-port form less, and its terms all lie above
10 aF.

Subcircuit
----------

Each model is written as an ngspice subcircuit with the pins of the arc (the
related pin, the output, VPWR and VGND). Every term of every network is an
XSPICE ``table2d`` model over (Vin, Vout), reading its own table file beside
the subcircuit. The current is injected into Y. Each capacitance drives an
internal node, and a B source multiplies it by a rate of change. The rates are
the currents of 1 fF capacitors that E sources hold at V(A), V(Y) and
V(A) - V(Y), because ``ddt()`` in a B source stops the transient in ngspice 45
(row K2). Cm hangs between A and Y.

``table2d`` interpolates values bilinearly and holds its last output outside
its table. Every run of a model therefore reads the lowest and highest voltage
of its ports and fails when one left the table.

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

Three-port form
---------------

A network whose every conducting path to its rail holds a series stack gets a
state: the node next to its output devices, with the side inputs at their
levels. Finger nodes next to the output (a21oi_2's pull-down) become one node
of the bench. Each network with a state has its own dc run, a nested sweep of
Vout and Vin on 50 mV at each state level, set by ``alter``, with the other
network's state held by a source. The levels run from -0.6 V to vdd + 0.9 V
on 100 mV, and on 10 mV from 50 mV beyond to 250 mV inside the rail that the
stack conducts to, because the output device's current hangs on its source
there (row K7 of the design review).
The state's tables are its node current and the rows of the 3×3 capacitance
matrix of (Vin, Vout, state), on 100 mV in Vin, Vout and the state. The state's coupling
from Vin and Vout, and the input's and output's coupling from the state, are
terms of their own, as B sources on a rate capacitor of the state.

The capacitances come from the device charges of the same sweep, with two
eliminations:

- BSIM4 holds each device's drain and source charges behind the diffusion
  resistances, so each is shared between the two terminals by the
  conductances of the resistance and of the channel (row K4 of the design
  review).
- A stack node that is not the state is free. Its charge is shared among its
  neighbours at 100 MHz, with its own capacitance set against the conductances
  of its channels, because a subthreshold device carries no charge in the
  time of an edge (row K5).

The state starts at the root of its node current at the first input level,
found from the tables, and is set by ``.ic``. The current is a few pA over a
wide band where the stack is off, so the op would leave it anywhere in that
band. Every run also reads the lowest and highest state and fails outside its
table.

One arc (nand2_1 B→Y at tt, ramp_s3_l3_rise) is also integrated in Python
from the same tables, with the equations that the subcircuit states, and its
delay and slew are held within 0.1 ps of the subcircuit in ngspice
(``test_python_integration_of_the_tables_against_the_subcircuit``).

Most stacked arcs miss their slowest edge at the smallest load (row K7), and
are left out and listed. a21oi_2 A2→Y at tt is built by ``make trial`` as the
trial of a state in both networks. It lies outside CI's sample, so ``make`` and
CI leave it out. In the CI build of 332f7ad, the last to make it, it was left
out for its AC point and its slowest edge (signoff/pending, row
``release2:cell:a21oi_2``).

Faults
------

Three faults of the plan are planted by patches in ``tests/faults/``. Each
rebuilds one cell at tt only with ``eccap csm`` and leaves the gate of
``eccap playback`` out of its build, so that signoff's spec row judges the
faulty model. The nand3_1 fault remakes only the models that the gate wrote
(``--written``), so its left-out models stay aside.

==================  ==========================  ==============================
fault               patch applies to            caught by
==================  ==========================  ==============================
miller_to_ground    subcircuit writer           ``playback_clkinv_4_overshoot``
lvt_card            bench flattening            ``playback_clkinv_4``
transposed_axes     table writer                ``playback_nand3_1``
==================  ==========================  ==============================

signoff's playback rows of nand2_1 and nand3_1 are narrowed by ``corners`` to
tt, because no model of either cell is written at ss. A cell with no written
model at any corner would have no bench or row at all, because signoff refuses
an empty ``corners``. ``eccap report`` fails when these entries of
signoff/eccap.toml differ from those that the written models give.

Time
----

CI on a clean clone of commit 332f7ad, held to 2 cores by taskset, took these
steps for the CSMs. ``make`` prints each command's own time, and the faults'
times are those of their logs in build/signoff.

================================================================================  =====
step                                                                              time
================================================================================  =====
``eccap csm clkinv_4 nand2_1 nand3_1`` (12 arcs and corners, two AC points each)  263 s
``eccap playback clkinv_4 nand2_1 nand3_1`` (244 cases a side and arc)            597 s
``make trial``, a21oi_2 A2->Y at tt (extraction 129 s, playback 126 s)            255 s
signoff's three faults, run two at a time                                         479 s
of which transposed_axes (its build 78 s, its playback of the faulty tables)      362 s
================================================================================  =====

The device tables took 832 s in that run, against 443 s in CI of commit
ba2deda, with no change to their code, so the machine ran slower than it did
then. The whole run took 3309 s. ``make`` no longer runs the trial, which lies
outside CI's sample. The faulty nand3_1 tables of transposed_axes leave the
playback's operating point to ngspice's transient op at every case, which is
why that fault takes most of signoff's time. signoff's playback benches found
the build's rows in the cache.
