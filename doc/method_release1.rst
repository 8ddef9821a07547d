Release 1 method
================

Release 1 builds Id and charge tables of device flavours at tt and ss, fits
the capacitance model of *Parasitics I*, and predicts the pin charge of the six
cells and of resized copies of them from the tables. A direct ngspice run of
each pin, edge and side state judges the prediction, in the build and again in
signoff's own benches.

Two builds run the same code and gates. CI's sample (``make``) builds the two
flavours that the cells use, nfet_01v8 and pfet_01v8_hvt. The full library
(``make library``) builds all seven. Each table is judged by the gate of points
off the grid in the build that made it. A table that misses at any point is
moved to ``build/devices/left_out/`` with its worst miss per quantity, so that
no later step reads it, and its row on signoff/pending quotes that miss and
names the build. ``eccap holdout`` and ``eccap report`` judge only the rows of
the flavours that their build makes, so the sample passes on a row of a
flavour that only the full build makes, and the full build fails on a stale
figure for it.

Decks and runs
--------------

Every deck is rendered from a template in ``eccap/decks/``. The model header
is the body of the corner's section of ``libs.tech/combined/sky130.lib.spice``,
found by its exact name, so that ``tt_mm`` is never taken for ``tt``. It holds
five ``.param`` lines and the ``.include`` lines with their paths resolved,
followed by ``.option seed=1`` and the corner's ``.temp``.

- Each worker of the process pool has its own run folder under
  ``build/runs/``, and ngspice runs there with one thread.
- A run fails when ngspice exits non-zero, prints an error or a convergence
  failure, or leaves a requested vector missing or not finite. Its folder is
  kept as ``build/runs/failed-KEY`` and nothing is cached.
- The cache key is the SHA-256 of the deck as ngspice reads it, plus the
  ngspice version. Every ``.include`` is inlined, nested ones too, and
  comments, blank lines, trailing spaces and the name after ``.ends`` are
  dropped. A file named by ``.lib FILE SECTION`` or by a model's ``file=``
  parameter is replaced by the hash of its contents, so a changed XSPICE table
  file is a miss.
- The header ends with ``.option seed=1``, ``.temp`` and ``.param vdd``, in the
  order of the header that signoff writes for its benches. A bench deck that
  includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` therefore has the key of
  the build's own deck when the models and the cell are the same, and reuses
  its result.
- Entries are compressed float32 npz, written to a temporary name and renamed.
  A fresh run returns the same float32-rounded numbers as a hit.

Device tables
-------------

Each size is one deck. It steps the body bias and runs nested ``dc`` sweeps
of Vds inside Vgs at each level, saving the operating-point variables, with
``abstol`` at 1 fA so that currents near the floor of the points off the grid
are not left at ngspice's 1 pA tolerance.

========  ===================================  ==============================
axis      1.8 V flavours                       nfet_g5v0d10v5, pfet_g5v0d10v5
========  ===================================  ==============================
Vgs       50 mV steps, offset 25 mV            100 mV steps, offset 50 mV
Vds       25 mV within 0.2 V of 0 V, offset    25 mV within 0.2 V of 0 V,
          12.5 mV, and 50 mV outside           100 mV outside
Vbs       0.1 V to -2.1 V in 0.2 V steps       0.1 V to -5.9 V in 0.5 V steps
W (um)    0.45, 0.52, 0.548, 0.552, 0.8,       nfet 0.45, 0.6, 0.75, 0.995,
          0.995, 1.005, 3.0, and those added   1.005, 3.0, 5.0, 7.0, 12.0;
                                               pfet 0.45, 0.6, 0.9, 3.0, 12.0;
                                               and those added
L (um)    0.15, 0.18, 0.182, 0.25, 0.252,      0.5, 0.6, 0.8, 1.0, 2.0, and
          0.5, 0.502, 1.0, and those added     those added
          (pfet_01v8_hvt 0.51 for 0.5 and
          0.502; pfet_01v8_lvt 0.35, 0.5,
          0.502, 1.0, 1.002, 1.5)
========  ===================================  ==============================

Voltages are given for an nfet and mirrored for a pfet. The kit's binned
parameters are smooth inside a bin and not across its edges, so the grid
follows the bins. The bin-edge lengths are grid lengths. The model card that
ngspice selects changes L bin about 1 nm above each drawn edge, at tt and ss
alike, so each inner edge of the 1.8 V flavours has a second grid length 2 nm
above it, interpolation in L never crosses a pair, and the table refuses a
length inside one. The 5 V pair has no pairs, because its Id moves by 0.3 %
or less across its L edges. A drawn length lies on the kit's 5 nm grid,
so none falls there. pfet_01v8_hvt keeps 0.51 um for its 0.5 um edge without a
pair, because at ss its model stops with "Pclm is not positive" at W 0.45 um
just below 0.5 um. Each W bin edge inside the range has a grid width just
either side of it (nfet_01v8_lvt has no
edge at 0.55 um and keeps 0.6 um instead of that pair). No grid width is a
width of a chosen cell.

A cell's devices only reach Vgs and Vds between Vbs and Vbs + vdd, so each
level sweeps that window widened by one level step and half a bias step on
both sides. A query between two levels then finds data at both. No table
point is 0 V, 1.6 V or 1.8 V, so every prediction interpolates in bias.

Sizes are added where the table misses at the middle of an interval
(``eccap/devices/grid.py``). The rule reads no list of points off the grid.

- The middle of each L interval is run directly at the narrowest and widest
  grid width, and the middle of each W interval inside one W bin at every
  bin-edge length. The biases are every grid point of two levels (the level
  just below 0 V and the one nearest half the sweep range below it) where the
  gate, drain and source lie between the body and the body plus the sweep
  range.
- Id, Qg and Cgg are compared with the table's interpolation at that size,
  with the floors of the points off the grid. Size may take half of each bound
  (Id 2.5 %, Qg and Cgg 1.5 %), so that bias keeps the other half.
- Where the middle misses, it is swept at every width (or length) and the two
  halves are checked in the next pass. Lengths come first, then widths. After
  three passes, an interval whose middle still misses, or where the kit's
  model stops (pfet_01v8_hvt at ss, "Pclm is not positive"), is refused. The
  table raises for a size inside it, and the interval stands on
  signoff/pending by name.
- An interval that passed is not checked again when a size added beside it
  changes the third point of its quadratic.

ngspice's nested ``dc`` sweeps two sources on uniform steps, so each level
runs one sweep per Vds segment (the fine band and the coarse parts on either
side) and the table joins them.

ngspice reports BSIM4's intrinsic charges and capacitances, and we correct them
on the way into the table.

- The overlap terms are added from ``cgso``, ``cgdo`` and ``cgbo``, which
  include the fringe term. They are linear because the kit sets
  ``cgsl = cgdl = 0``. Without them ngspice's cgg of nfet_01v8 at the AC check
  size and bias is 0.596 fF against 0.983 fF from AC at tt (the deck of the
  test ``test_reported_cgg_leaves_out_the_overlap``).
- A pfet's intrinsic charges come with an nfet's sign and are negated.
- At negative Vds BSIM4 swaps drain and source inside. The drain and source
  terms are swapped back. The currents are the drain and source terminal
  currents ``-i(vd)`` and ``-i(vs)``, each with its junction's leakage,
  because BSIM4's own ``id`` stays positive at negative Vds.

Tables store every quantity per um of width, as float32 without loss in a
packed form. Each quantity's bit patterns are differenced along Vds and then
along Vgs, and the four bytes of each word are stored as separate planes.
Neighbouring points share their high bytes, so the planes deflate to about 0.36
of the raw size against 0.66 for the plain float32 array (nfet_01v8 at tt).
The interpolation follows the forms of the binned model and of the
subthreshold current.

=============  ==============================================================
axis           form
=============  ==============================================================
W              linear in 1/W, quadratic through a third grid width of the
               same W bin; below the grid, the line through the two narrowest
L              charges in L and currents in 1/L, quadratic as for W
Vgs            cubic through the four nearest points
Vds            linear, on the fine and coarse points of the level
Vbs            linear between levels; the channel current's levels are first
               shifted in Vgs so that their constant-current Vt (100 nA per
               square) matches Vt at the queried Vbs, taken through up to four
               levels. Every charge and capacitance takes a cubic through up
               to four levels whose windows hold the bias, because near flat
               band the charges bend with Vgb
=============  ==============================================================

The terminal currents are split into a channel part, half of Id less Is, and a
junction part, half of Id plus Is. The junction part is sized across W and L
as a current, and its asinh is taken after, because ngspice's gmin of 1 pS a
junction makes an off device's current per um go as 1/W. The channel part is
interpolated as
asinh(I / (s(Vds) 0.1 pA/um)), with s(Vds) = sign(Vds) (1 - exp(-abs(Vds) / Vt)).
Below threshold the channel current changes e-fold in a few tens of mV of Vgs
and goes as s(Vds), so this quantity is nearly linear across both and passes
Vds = 0 without a zero. A straight line across Vds misses the review case of
nfet_01v8 at W 0.65 um, L 0.15 um, Vgs 0.4875 V and Vds 25 mV by -6.9 %
(``tests/devices/test_sweep.py``). The junction part, mostly gmin across the
reverse-biased junctions in an off device, is interpolated as
asinh(I / 0.1 pA/um) and keeps its sign through Vds = 0. W 0.42 um, the bottom
edge of the bottom bin, is extrapolated from 0.45 and 0.52 um, both inside that
bin.

One AC run per flavour and corner, at a grid size of that flavour (W 0.8 um at
the shortest grid L for the 1.8 V flavours, W 0.9 um and L 0.5 um for the 5 V
pair) and at one grid bias of each Vds sign, gives the terminal capacitance
matrix. Each term is judged against 1 % of its own AC value. The slopes of the
stored gate charge in Vgs at both signs of Vds and in Vds at negative Vds, and
of the drain charge at positive Vds, must agree, or the build fails. The
reported capacitances are compared too and listed, because ngspice's values
are not exact slopes of its own charges. The slope of the gate charge in Vds
at positive Vds is listed as well. In saturation it is a few % of Cgg, and for
pfet_01v8 at tt a central difference of direct runs over 4 mV misses AC by
1 % to 2 % below, as the table's does
(``test_pfet_01v8_gate_slope_in_vds_misses_ac_in_saturation`` holds that run
to this band), so the step is not the cause. The overlap charge is. The kit's
pfets set cgsl and cgdl, so BSIM4's overlap capacitance changes with the
overlap's voltage, and the stored overlap charge, that capacitance times the
voltage, has a slope a little off it (row B12 of the design review). The
results are in *Device tables, release 1*.

Capacitance model
-----------------

``eccap/devices/capmodel.py`` holds the model of *Parasitics I* as the notes
give it: overlap Co·W to source and drain and Co'·L to the bulk, the channel
Cox·W·Leff by region (all to the bulk in cutoff, half to source and drain when
linear, two thirds to the source in saturation), and junctions as
Cj·W·Ls + Cjsw·(2Ls + W). ``eccap capfit`` fits it per flavour and corner and
writes *Capacitance model and regions, release 1*, which also says how the
regions and the bands without a region are drawn.

The fit reads Cgs, Cgd and Cgb from AC at 1 MHz, and not the capacitances
that ngspice reports, which miss AC by more than 1 % at most check biases.
Every size of the table is placed three times on one gate, with the drain,
the source or the bulk excited, so that one AC analysis per bias gives the gate
row of all sizes. The biases lie 100 mV apart (300 mV for the 5 V pair) at the
body-bias level nearest -0.1 V, and a flavour and corner takes one deck and
about 3 s. The AC decks of ``eccap/devices/acgrid.py`` give the AC check's
values to 0.01 % (``test_gate_row_is_the_ac_check_run``).

The slopes of the stored gate charge are set beside AC at the same biases and
listed in the report. The table is referred to the source, so Cgd = -dQg/dVds
and Cgg = dQg/dVgs are central differences of the stored charge over one bias
step, and Cgs = Cgg - Cgd - Cgb by the chain rule. The body-bias levels lie
0.2 V apart (0.5 V for the 5 V pair), so Cgb = -dQg/dVbs comes from one more
run of every size at Vbs - 10 mV and Vbs + 10 mV, with the overlap terms added
as the tables add them. At the strong-inversion biases of
``test_gate_row_agrees_with_ac`` the slopes agree with AC within 1 %, except
at one listed miss, the strict xfail
``test_gate_row_agrees_with_ac[pfet_01v8_hvt-1.175-1.475-saturation]``. There
pfet_01v8_hvt at tt has Vgs -1.175 V and Vds -1.475 V, which the test's id
gives with an nfet's signs, and its Cgd lies 2.3 % below
AC. Over the whole grid, Cgd in saturation and Cgb near the knee, both small
terms, miss by more than 1 % at many biases (counts in the report), and the
miss stays when the step shrinks. In runs made for this note, pfet_01v8 at
W 0.8 um, L 0.15 um, Vgs 1.24 V, Vds 1.34 V and tt gave the same Cgd over Vds
steps of 4 to 50 mV, 5.3 % below AC, and nfet_01v8 at W 0.6 um, L 1 um,
Vgs 1.79 V, Vds 0.79 V gave Cgb 0.063 fF over body steps of 4 to 60 mV against
0.046 fF by AC. The miss therefore lies in BSIM4's charges and not in the
difference. The fitted parameters are set beside the card's in the report, as
departures that judge nothing.

The junction sweep sets AS = AD = W·Ls and
PS = PD = 2(W + Ls), and BSIM4 (perMod 1) drops the gate edge from PD, so its
sidewall length is the notes' 2Ls + W. BSIM4 adds a gate-edge term that the
notes have no place for, and the fitted Cjsw takes it up.

The kit's cell netlists carry no AD or AS, so the cells' junctions are the
gate-edge term alone. We report that and add nothing.

Pin charge
----------

The prediction solves the DC node voltages of the cell before and after the
edge from the current tables. Gauss-Seidel passes solve each node's current
sum by bisection. Nodes that only leakage holds, such as the pull-up stack of
nor4_1 with A and D high, barely move in a pass, so after 50 passes
backward-Euler steps of a fictitious 1 fF per node, each solved by Newton,
take the nodes to their DC values. The pin charge is the sum of the
gate charges of the pin's devices after the edge less that before, over the
swing. Side states are the states of the other inputs in which the pin
switches the output, found by the same DC solve, and each state is solved
once per cell. An input that no side state lets switch the output fails the
comparison by cell and pin before any run is made.

The direct run drives the pin with a ramp at the kit's smallest index slew,
stretched to 0 to 100 % by the slew thresholds, and loads the output with the
smallest index load. One run takes both edges of a pin and side state. The
pin rises 1 ns into a first window of 100 us and falls 1 ns into a second
window of 100 us, so that stack nodes held only by leakage settle after each
edge. The meter is read at the end of each window, and the fall's charge is
the second reading less the first. Three details matter here.

- The trapezoidal method rang over the 100 us run, so the deck uses Gear.
- A trapezoid sum of i(vpin) over Gear steps lost charge in runs made while
  release 1 was built, whose decks were not kept. Instead, i(vpin) drives a
  current-controlled source into a 0.1 pF meter capacitor. The meter obeys the
  same integration formula as the device charges, so its voltage is
  their change. The deck reads a plain 10 fF capacitor as 10 fF within 0.5 %
  at both edges (``test_charge_meter_reads_a_plain_capacitor_at_both_edges``).
- The fall starts from the state that the rise left at 100 us, not from a DC
  operating point. Against one run per edge, each from its DC operating point,
  the direct values of all 168 rows moved by at most 0.003 fF. The largest
  moves are on mux2i_1 and its copy with S falling, A0=1 and A1=0 at tt.
  There node a_27_297# of mux2i_1 is still at 1.850 V at the end of the rise
  window, against 1.800 V at DC.

A direct run fails if the pin still draws a current at the end of either
window whose charge over the window would exceed a tenth of the allowance.
The bound is the larger of 5 % of the direct value and 0.05 fF.

The cells use L 0.15 um, which is a grid length of the tables. So each cell
is also predicted and run as a copy with every L set to 0.17 um and every W
scaled by 1.15 (nfet W 0.483 and 0.7475 um, pfet W 1.15 um), between grid
points in both. The copy is written from the kit netlist under its own name
(``eccap_nand3_1_resized`` for nand3_1), with its ports and node names kept.
The prediction reads the kit's transistor list resized in the same way, and a
device line that is not a transistor with exactly a W and an L fails the copy.
``eccap pincap`` runs the kit cells and the copies, and the copies are held
to the same bound.

The signoff bench of each cell builds its direct decks on ``$SIGNOFF_HEADER``
and ``$SIGNOFF_NETLIST`` and prints the worst error as a share of the bound.
The bench of a copy (``eccap bench-pincap CELL --resized``) writes the copy
inline from the text of ``$SIGNOFF_NETLIST``. Both kinds of bench render
decks with the cache keys of the build's, and a signoff run of all twelve
spec rows after ``eccap pincap`` added no cache entry.

``eccap pincap`` for the six cells and their copies at tt and ss, on an empty
cache and 2 cores (``taskset -c 6,7``), took 157 s with one run per edge and
143 s with both edges in one run. The DC solve in Python was most of the
rest, and it fell to 53 s when each state was solved once per cell instead of
again for every edge. Results are in *Pin charge, release 1*.
