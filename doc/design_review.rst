Design review
=============

This is the project's review table. It holds the findings of the design
review of the plan, the cases raised by a second review of the plan, and the
faults found while release 1 was built. Each row gives the failing case, its
severity, the fix or the reason there is none, and the test or run that covers
it, and a row whose test is not written yet stands on signoff/pending under the
key given in its last column.

Findings of the plan's review
-----------------------------

These are the findings of *Design review of the plan*, in the order of its
sections "Serious" and "Minor".

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Yosys cannot map a design onto the five cells cut from the kit's tt
       Liberty, because ABC finds no AND2, NAND2, OR2 or NOR2 gate among them.
     - serious
     - Not built yet. Timed paths come in release 2, with nand2_1 added to the
       cells and mux2i_1 kept dont_use until its S→Y arcs exist.
     - signoff/pending, row ``review:S1``.
   * - S2
     - A relative refinement bound never converges where a delay crosses zero
       (clkinv_4 A→Y fall at tt is +18.9 ps at 0.65 ns and -18.6 ps at 1.5 ns,
       both at 0.5 fF).
     - serious
     - Not built yet. NLDM refinement and playback come in release 2, with an
       allowance of the larger of 5 % of the magnitude and 2 ps.
     - signoff/pending, row ``review:S2``.
   * - S3
     - The three-port CSM extraction was budgeted about 100 times too low. On
       25 mV steps one arc needs 1.77 M DC points, and 16 stacked arc-states
       at two corners take about 4 hours on 2 cores.
     - serious
     - Not built yet. CSM extraction comes in release 2 on coarser grids with
       float32 storage, and it is timed on nand3_1 C→Y before its budget is
       set.
     - signoff/pending, row ``review:S3``.
   * - S4
     - The three-port form as first planned carried no displacement current
       from Vin into the stack node, so nand3_1 C→Y at 10 ps and 0.5 fF
       overshoots 684 mV against 404 mV in ngspice.
     - serious
     - Not built yet. The plan now uses the full 3×3 capacitance matrix of
       Vin, Vout and Vn, and that overshoot case gates the form.
     - signoff/pending, row ``review:S4``.
   * - S5
     - The pin-capacitance proof read only biases that were exact grid nodes
       (0 and ±vdd for clkinv_4), so it showed nothing about bias points
       between nodes.
     - serious
     - Fixed in release 1. Device biases lie on 25 mV steps offset by 12.5 mV
       and body biases at 0.1 V plus multiples of 0.2 V, so 0 V, 1.6 V and
       1.8 V are never grid points.
     - ``tests/test_table.py::test_bias_grid_never_holds_zero_or_a_supply``
       and the pin-charge rows of *Pin charge, release 1* (signoff spec rows
       ``pincap_clkinv_4`` and ``pincap_nand3_1``).
   * - S6
     - A deck with only the ``.include`` lines of the tt section stops on an
       undefined ``corner_factor``, a prefix match on tt takes ``tt_mm``, and a
       hash of the deck's own lines misses files that the corner files
       include.
     - serious
     - Fixed. Each deck copies the body of the tt or ss section found by its
       exact name, and the cache key hashes every file the deck reads,
       followed recursively.
     - Tests ``test_copied_section_gives_the_operating_point_of_lib``,
       ``test_tt_is_not_tt_mm``, ``test_missing_section_fails``,
       ``test_missing_kit_fails`` and ``test_missing_cell_fails`` of
       ``tests/test_kit.py``, and
       ``test_file_two_includes_deep_changes_the_key`` of
       ``tests/test_ngspice.py``.
   * - S7
     - About 3.6 GB of tables and cache would pass signoff's 3 GB copy limit.
       A fault's copy then gets large built files only when it reads them or
       lists them in ``needs``, so the transposed-axes fault would rebuild or
       crash.
     - serious
     - Fixed for the device tables, which are stored as compressed float32
       with a budget of 2 GiB / 14 (146 MiB) per flavour and corner, checked
       as each table is written. The sweeps are not cached, because the table
       is their stored result. The ``needs`` of each fault come with the
       faults in release 2.
     - Tests ``test_table_budget_just_past_fails``,
       ``test_table_budget_needs_the_file`` and
       ``test_planned_tables_fit_the_budget`` of ``tests/test_table.py``. The
       faults part stands on signoff/pending, row ``review:S7``.
   * - S8
     - The error budget (3 % for the CSM plus 2 % for interpolation against a
       5 % bound) left no margin and was not enforced, and playback drew on
       only 3 of the 7 kit slews.
     - serious
     - Not built yet. Playback and NLDM come in release 2, with each arc's
       interpolation allowance set from its measured CSM error less a 10 %
       margin.
     - signoff/pending, row ``review:S8``.
   * - S9
     - Sign-off with faults took 24 minutes instead of 15, because faults
       re-ran whole checks and rebuilt the library, and signoff's benches
       missed the build's cache.
     - serious
     - The content-hash cache key is built. The pin-charge benches include
       signoff's header file, whose text differs from the build's copied
       section, so they miss the build's entries and make their own 6 to 12
       direct runs (about 15 s per cell and corner). The faults part is not
       built.
     - ``tests/test_ngspice.py::test_file_two_includes_deep_changes_the_key``.
       The faults part stands on signoff/pending, row ``review:S9``.
   * - M1
     - XSPICE ``table2d`` returns its edge value without warning for a query
       outside its table.
     - minor
     - Not built yet. CSM runs will record their peak Vin, Vout and Vn and
       fail when one leaves the table.
     - signoff/pending, row ``review:M1``.
   * - M2
     - The nfet width 0.42 um of clkinv_4 is the lowest bin edge and cannot be
       interpolated, because 0.41 um has no model.
     - minor
     - Fixed. Tables are per unit width and interpolated in log W, and 0.42 um
       is extrapolated from the grid widths 0.45 and 0.52 um inside the bottom
       bin (0.42 to 0.55 um). Extrapolation from a width outside that bin is
       refused.
     - Tests ``test_width_below_the_grid_extrapolates_in_log_w`` and
       ``test_extrapolation_needs_two_widths_in_the_bottom_bin`` of
       ``tests/test_table.py``, and the clkinv_4 rows of *Pin charge,
       release 1*.
   * - M3
     - A stack node of nand3_1 settles slowly after a falling C edge (1.11 V
       at 2 ns, 1.36 V at 100 us), which is worth about 0.03 fF of pin charge.
     - minor
     - Fixed. The direct run integrates to 100 us, where it matches the
       DC-settled prediction.
     - The nand3_1 rows of *Pin charge, release 1*.
   * - M4
     - The ss index grids run to 5 ns and, for clkinv_4, to 1.5 pF, well past
       the tt grids.
     - minor
     - Pin charge reads each corner's own grid from the kit Liberty. Budgets
       and playback will do the same in release 2.
     - ``tests/test_kit.py::test_index_grid_of_a_cell``. The budgets and
       playback part stands on signoff/pending, row ``review:M4``.
   * - M5
     - A falling glitch to 40 % of vdd crosses every switching point (0.71 to
       0.83 V), so it switches the cell instead of testing a glitch.
     - minor
     - Not built yet. The playback glitch will dip to 60 % of vdd, and delay
       will be taken to the first output crossing in the final direction.
     - signoff/pending, row ``review:M5``.
   * - M6
     - With the axes transposed the model's output may never reach the slew
       threshold, and a crash does not count as a catch.
     - minor
     - Not built yet. The playback bench will report a finite lower bound of
       the error instead.
     - signoff/pending, row ``review:M6``.
   * - M7
     - Device sweeps at about 30 sizes per flavour came to 13 M points.
     - minor
     - Fixed at 25 sizes per flavour, five widths at each of five lengths,
       about 3 M DC points per flavour and corner. The lengths are the
       model's L bin edges (finding B6).
     - Tests ``test_planned_tables_fit_the_budget`` and
       ``test_grid_sizes_leave_out_the_cells_widths`` of
       ``tests/test_table.py``.

That review also checked the following points and found that none of them is
a fault:

- The W 1.0 um bin edge of pfet_01v8_hvt was checked and is not a fault (Id
  133.60, 133.73 and 133.87 uA at 0.999, 1.0 and 1.001 um).
- OpenSTA was checked on a table with more points than its template and on SDF
  with two conditional timing groups written and read back, and neither is a
  fault.
- A ``lib`` added to a locked ``[[corner]]`` was checked and is not a fault,
  because it merges by name.
- The 25 % median target was checked on clkinv_4 against the kit's tt tables
  and is not a fault (median error 13.8 % fall and 9.7 % rise).

Cases of the second review of the plan
--------------------------------------

The second review was an issue filed after the plan was read. No simulation
was run for it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A cell that lacks one arc, edge or side state stays mappable, so its
       slowest paths go untimed and a design signs off too fast.
     - serious
     - Not built yet (Liberty writer and timed paths). Every corner's written
       Liberty will mark dont_use any cell that lacks an arc, edge or side
       state at any corner. The paths check will fail when a mapped cell has
       an untimed input.
     - signoff/pending, row ``review:R1``.
   * - R2
     - The cache key left out the table files that XSPICE table models read
       through a file parameter, so changed CSM tables would return old
       results.
     - serious
     - Fixed now, ahead of the CSM. The canonical deck replaces every
       ``file="..."`` parameter by the content hash of that file, in the same
       way as for ``.include`` and ``.lib``.
     - ``tests/test_ngspice.py::test_table_file_of_a_model_changes_the_key``.
   * - R3
     - One stack node per arc cannot model an arc with a stack in both its
       pull-up and its pull-down (a21oi_2 A2→Y with A1=1 and B1=0, and
       mux2i_1).
     - serious
     - Not built yet. Before the CSM form is fixed, pull-up and pull-down will
       be tried on a21oi_2 A2→Y as separate three-port tables, each with its
       own stack node, joined at Vin and Vout.
     - signoff/pending, row ``review:R3``.
   * - R4
     - A cell that CI does not build could be released with no accuracy gate.
     - serious
     - Every cell that CI does not build and sign off keeps its pending row,
       removed only when the cell joins CI's build and the cell list of
       signoff/eccap.toml. All six cells' pin charges are now built in CI and
       judged by signoff, and their CSM rows ``release2:cell:CELL`` stay.
     - The cell list and spec rows of signoff/eccap.toml, and signoff/pending.

Found while building release 1
------------------------------

Most of these faults lie in the way ngspice reports BSIM4 quantities. The
figures in these rows come from single ngspice-45 runs made while release 1
was built, one device or one cell at the stated size, bias and corner (tt
unless given), whose decks are not committed. The figures that the build
itself makes are in the release 1 reports.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - ngspice reports only BSIM4's intrinsic gate charge in qg, without the
       overlap charge, so a pin charge from qg alone was 40 % low against AC
       (cgg 0.596 against 0.983 fF for nfet_01v8 at tt and W 0.8 um).
     - serious
     - The tables add cgso·Vgs + cgdo·Vgd + cgbo·Vgb, which includes the
       fringe term. These terms are linear because the kit sets
       cgsl = cgdl = 0.
     - The AC check of ``eccap devices`` (*Device tables, AC check,
       release 1*) and
       ``tests/test_pincap.py::test_clkinv_4_pin_charge_against_a_hand_calculation``.
   * - B2
     - ngspice gives a pfet's intrinsic charges with the sign of an nfet's,
       and at negative Vds it reports the intrinsic drain and source terms in
       BSIM4's swapped orientation.
     - serious
     - Pfet charges are negated, and qd/qs, cgd/cgs and cdd/css are swapped
       back at negative Vds. The gate row and the gate charge slopes then
       agree with AC at both signs of Vds, while the slope of qd at negative
       Vds still misses AC by up to 6.7 % (nfet_01v8 at tt).
     - The AC check of ``eccap devices`` (*Device tables, AC check,
       release 1*). The drain row at negative Vds stands on signoff/pending,
       row ``release1:ac_check:reverse_drain_row``.
   * - B3
     - BSIM4 reports id as the channel current of its internal orientation,
       which stays positive at negative Vds and broke the DC solve of stacked
       cells.
     - serious
     - The tables store the drain terminal current taken from the drain
       source, ``-i(vd)``.
     - ``tests/test_pincap.py::test_nand3_1_sensitising_states`` and the
       nand3_1 rows of *Pin charge, release 1*.
   * - B4
     - The capacitances that ngspice reports for BSIM4 are not exact slopes of
       its own charges (css +3.9 % at the forward check bias of nfet_01v8 at
       tt, and up to 9 % at negative Vds).
     - minor
     - No fix, because these are ngspice's own values. They are compared with
       AC and listed, and the pin charge reads only the charges, whose gate
       slopes agree with AC to 0.3 %.
     - signoff/pending, row ``release1:ac_check:reported_capacitances``, with the
       values listed in *Device tables, release 1*.
   * - B5
     - With the trapezoidal method the 100 us direct run rang, and a trapezoid
       sum of i(vpin) over Gear steps lost 3.5 % of the charge.
     - serious
     - The run uses Gear steps, and i(vpin) drives a current-controlled source
       into a 0.1 pF meter capacitor. The meter voltage follows the device
       charges exactly because both obey the same integration formula.
     - The pin-charge rows of *Pin charge, release 1* (clkinv_4 at tt, direct
       8.993 fF against 8.993 fF predicted) and
       ``tests/test_pincap.py::test_clkinv_4_pin_charge_against_a_hand_calculation``.
   * - B6
     - With only two grid lengths (0.15 and 1.0 um), currents interpolated
       linearly in L missed direct operating points off the grid by up to
       650 % (pfet_01v8 at L 0.27 um).
     - serious
     - The kit's L bins are not smooth (pfet_01v8_hvt Qg is -2.09, -2.00 and
       -2.27 fF at L 0.18, 0.25 and 0.3 um, W 1.1 um), so the grid lengths are
       the bin edges, and currents are interpolated in 1/L while charges stay
       linear in L.
     - ``tests/test_table.py::test_current_interpolates_in_inverse_length``;
       the misses stand on signoff/pending, row ``release1:holdout:points``.
   * - B7
     - A current interpolated in asinh across Vds = 0 falls to the leakage
       level between the columns at -12.5 and +12.5 mV, and a plain linear
       blend leaves a current at Vds = 0 from the curvature. Both broke the DC
       solve of nodes joined by an on device.
     - serious
     - Across Vds = 0 the conductance I / Vds is interpolated, so the channel
       carries nothing at Vds = 0. Elsewhere currents stay asinh across Vgs and
       body bias and linear across Vds.
     - ``tests/test_table.py::test_current_through_zero_vds_takes_the_conductance``.
   * - B8
     - A drain current taken as leaving by the source sends each junction's
       leakage to the wrong node, which matters where only leakage holds a
       node.
     - serious
     - The tables store the source terminal current ``-i(vs)`` beside the
       drain's, and the DC solve uses each where its node is.
     - ``tests/test_pincap.py::test_nodes_held_only_by_leakage_settle``.
   * - B9
     - Gauss-Seidel on the pull-up stack of nor4_1 with A and D high moves the
       three floating nodes 0.3 uV a pass, so it never settles in a fixed
       count.
     - serious
     - After 50 passes, backward-Euler steps of a fictitious 1 fF per node,
       each solved by Newton with a halving line search, settle the nodes
       (1.749 V at tt).
     - ``tests/test_pincap.py::test_nodes_held_only_by_leakage_settle`` and the
       nor4_1 rows of *Pin charge, release 1*.
   * - B10
     - The notes' cutoff row assumes accumulation, which the tables never
       reach, because a cell's nfet gate never falls below its bulk. Fitting
       it pulled Cox down to 3.7 fF/um^2 for nfet_01v8.
     - minor
     - Cutoff (Vgb <= 0) is reported and not fitted. The fit reads linear and
       saturation only, and gives 7.9 fF/um^2 against 8.3 from toxe.
     - ``tests/test_capfit.py`` and *Capacitance model and regions, release 1*.
   * - B11
     - The AC check held each term to 1 % of itself, which a central
       difference over one 25 mV step cannot meet for a term near zero
       (pfet_01v8 cgd in saturation, 0.017 fF, 1.4 % off).
     - minor
     - A term smaller than 5 % of Cgg is judged against 5 % of Cgg. The pin
       charge reads the charges themselves, not their slopes.
     - *Device tables, release 1*.

Review of release 1
-------------------

Release 1 moved the plan in the ways that ``doc/method_release1.rst``
describes. That note and the plan were read against the requirements alone.
Some of the rows below were shown with short ngspice runs of that review,
outside the project, and the rest were found by reading, as each row says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The device sweeps take about 11 minutes on 2 cores (run), against 3
       minutes in the plan's budget, and they run again in every CI build
       because they are not cached.
     - serious
     - Not fixed. CI held to 2 cores by taskset (commit 5ddb160) took
       1465 s in all, with 676 s for the tables, so CI's 60 minutes hold with
       about 35 minutes left for release 2. The sizes stay at 25 because the
       bin-edge lengths carry finding B6.
     - signoff/pending, row ``review:C1``.
   * - C2
     - The AC check gates only the gate charge slopes and the drain slope at
       positive Vds, so the stored capacitances and the source and bulk
       charges get no second simulation that gates them (run).
     - serious
     - Not fixed. The capacitances are compared and listed, and the fit reads
       them. The full matrix against slopes of the stored charges, junction
       charge included, at both Vds signs is the fix.
     - signoff/pending, rows ``review:C2`` and
       ``release1:ac_check:reported_capacitances``.
   * - C3
     - The tables take 1.2 GB in build/ (run), about 0.3 GB each in memory as
       float64 while the fit reads one.
     - serious
     - Within the 2 GiB that finding S7 gives them, checked per table. The
       fit loads one table per worker. The release 2 CSM must fit in what is
       left below 3 GB.
     - ``tests/test_table.py::test_table_budget_just_past_fails`` and
       signoff/pending, row ``review:C3``.
   * - C4
     - The method note named W 0.8 um and L 0.15 um as the AC check size of
       every flavour, which has no model for pfet_01v8_lvt and the 5 V pair
       (reading and run).
     - minor
     - The code already took a grid size per flavour (``Flavour.check``), and
       the note now says so.
     - The AC check results in *Device tables, release 1*.
   * - C5
     - Currents between the grid lengths 0.15, 0.18 and 0.25 um miss by up to
       44 % (pfet_01v8_hvt at L 0.165 um, tt), although the cells sit on a
       grid length (run).
     - minor
     - Not fixed. The points off the grid list such misses.
     - signoff/pending, row ``release1:holdout:points``.
   * - C6
     - Body-bias levels 0.2 V apart (0.5 V for the 5 V pair) leave
       subthreshold current 7 to 31 % off between levels, which reaches the
       DC solve of leakage-held nodes (run).
     - minor
     - Not fixed. Gate charge between levels is within 0.07 %, so pin charge
       is unaffected.
     - signoff/pending, row ``review:C6``.
   * - C7
     - A pin that still draws a DC current would add it to the 100 us charge
       window, unseen (reading). The review's meter without a DC path failed
       the operating point, and a global shunt added 5 % to nor4_1 (run).
     - minor
     - The meter has its own 1e15 ohm path. A direct run now fails if the
       pin's current at 100 us would carry more than a tenth of the allowance
       over the window.
     - ``tests/test_pincap.py::test_pin_current_left_at_the_end_just_inside_and_just_past``
       and ``::test_pin_current_missing_fails``.
   * - C8
     - The conductance form across Vds = 0 drops the gmin and junction
       current, so the nor4_1 stack nodes after A rises come from currents
       off by up to 70 % (run).
     - minor
     - Not fixed. Pin charge moved 0.2 % when gmin was changed. Splitting the
       channel part (Id - Is) / 2 from the junction part is the fix.
     - signoff/pending, row ``review:C8``.
   * - C9
     - Tables carry no key of the models they came from, so a moved kit or a
       new ngspice keeps old tables beside new direct runs (reading).
     - minor
     - Not fixed. The tables hold the ngspice version only.
     - signoff/pending, row ``review:C9``.

