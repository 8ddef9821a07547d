Release 1 method
================

Release 1 builds Id and charge tables of the two flavours that clkinv_4 and
nand3_1 use, and predicts the pin charge of those cells from the tables. A
direct ngspice run of each pin, edge and side state judges the prediction, in
the build and again in signoff's own benches.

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
- The cache key is the SHA-256 of the deck with every file it reads replaced
  by a hash of that file's contents, nested includes followed, plus the
  ngspice version. Files named by ``.include``, ``.lib FILE SECTION`` and a
  model's ``file=`` parameter all count, so a changed XSPICE table file is a
  miss. Entries are compressed float32 npz, written to a temporary name and
  renamed. A fresh run returns the same float32-rounded numbers as a hit.

Device tables
-------------

Each size is one deck. It steps the body bias and runs a nested ``dc`` sweep
of Vds inside Vgs at each level, saving the operating-point variables.

=================  =======================================================
axis               grid
=================  =======================================================
Vgs, Vds           25 mV steps on the 12.5 mV offset grid, 96 points per level
Vbs                0.1 V down to -2.1 V in 0.2 V steps (mirrored for pfets)
W (um)             0.45, 0.52, 0.6, 0.8, 1.5, 4.0
L (um)             0.15, 1.0
=================  =======================================================

A cell's devices only reach Vgs and Vds between Vbs and Vbs + vdd, so each
level sweeps that window widened by one level step and half a bias step on
both sides. A query between two levels then finds data at both. No table
point is 0 V, 1.6 V or 1.8 V, so every prediction interpolates in bias.

ngspice reports BSIM4's intrinsic charges and capacitances, and we correct them
on the way into the table.

- The overlap terms are added from ``cgso``, ``cgdo`` and ``cgbo``, which
  include the fringe term. They are linear because the kit sets
  ``cgsl = cgdl = 0``. Without them the gate charge of nfet_01v8 was 40 % low
  against AC.
- A pfet's intrinsic charges come with an nfet's sign and are negated.
- At negative Vds BSIM4 swaps drain and source inside. The drain and source
  terms are swapped back, and Id is the drain source's current ``-i(vd)``,
  because BSIM4's own ``id`` stays positive there.

Tables store every quantity per um of width. Interpolation is linear in
log W, linear in L and multilinear in bias. Currents are interpolated as
asinh(I / 1 fA), which is close to log in subthreshold. W 0.42 um, the
bottom edge of the bottom bin, is extrapolated from 0.45 and 0.52 um, both
inside that bin.

One AC run per flavour and corner, at W 0.8 um and L 0.15 um and at one bias
of each Vds sign, gives the terminal capacitance matrix. The slopes of the
stored gate charge and, at positive Vds, of the drain charge must agree with
it within 1 %, or the build fails. The reported capacitances are compared too
and listed, because ngspice's values are not exact slopes of its own charges.
The results are in ``doc/devices_release1.rst``.

Pin charge
----------

The prediction solves the DC node voltages of the cell before and after the
edge from the Id tables. Gauss-Seidel passes solve each node's current sum by
bisection, and Newton steps finish nodes that only leakage holds, such as the
stack nodes of nand3_1 with every input low. The pin charge is the sum of the
gate charges of the pin's devices after the edge less that before, over the
swing. Side states are the states of the other inputs in which the pin
switches the output, found by the same DC solve.

The direct run drives the pin with a ramp at the kit's smallest index slew,
stretched to 0 to 100 % by the slew thresholds, and loads the output with the
smallest index load. It runs to 100 us so that stack nodes held only by
leakage settle. Two details matter here.

- The trapezoidal method rang over the 100 us run, so the deck uses Gear.
- A trapezoid sum of i(vpin) over Gear steps lost 3.5 % of the charge.
  Instead, i(vpin) drives a current-controlled source into a 0.1 pF meter
  capacitor. The meter obeys the same integration formula as the device
  charges, so its final voltage is their change.

The bound is the larger of 5 % of the direct value and 0.05 fF. The signoff
bench of each cell builds its direct decks on ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` and prints the worst error as a share of the bound.
Results are in ``doc/pincap_release1.rst``.
