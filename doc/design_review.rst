Design review
=============

ECCAP's design is judged here case by case. Each row is a case in which the
design as planned or as built fails, with its severity, the fix or the reason
there is none, and the test or run that covers it. A test named here can fail
on its row's case. A row whose fix is not built stands on signoff/pending
under the key in its last column.

A figure in a row names the committed test, deck or report that made it. The
rows that restate a finding of *Design review of the plan* quote that
review's own figures, which came from its runs and are not repeated here.

Findings of the plan's review
-----------------------------

These are the findings of *Design review of the plan*, in the order of its
sections "Serious" and "Minor", with that review's figures.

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
     - nand2_1 is among the cells, and ``eccap map`` maps with the script
       ``+strash;dch;map;topo``. A cell that lacks an arc, an edge or a side
       state, as mux2i_1 lacks S→Y, is dont_use in every Liberty, and the
       mapping check fails on a library with no inverter and no two-input
       gate that is not dont_use. That failure stands on signoff/pending as
       ``release2:mapping:CORNER``.
     - ``tests/paths/test_mapping.py``, on Liberty files of
       ``tests/cases/liberty/`` with and without such gates.
   * - S2
     - A relative refinement bound never converges where a delay crosses zero
       (clkinv_4 A→Y fall at tt is +18.9 ps at 0.65 ns and -18.6 ps at 1.5 ns,
       both at 0.5 fF).
     - serious
     - Playback and the NLDM refinement take an allowance of the larger of
       5 % of the magnitude and 2 ps. The refinement multiplies it by 0.9
       less the arc's worst playback share.
     - ``test_the_cell_where_the_delay_crosses_zero_meets_its_allowance`` of
       ``tests/library/test_nldm.py``, on the grid cell of clkinv_4 A→Y fall at
       tt from the sample build (``tests/cases/nldm_zero_crossing.json``).
   * - S3
     - The three-port CSM extraction was budgeted about 100 times too low. On
       25 mV steps one arc needs 1.77 M DC points, and 16 stacked arc-states
       at two corners take about 4 hours on 2 cores.
     - serious
     - Three-port networks are swept on 50 mV in Vin and Vout and 100 mV in
       the state, one nested dc per state level, and their capacitances come
       from the device charges of the same sweep on 100 mV. Tables are float32.
       In CI's build of commit 58ecee3 on 2 cores, nand3_1 C→Y took 34 s at tt
       and 22 s at ss, and the 12 arcs and corners of clkinv_4, nand2_1 and
       nand3_1 took 154 s together (*Release 2 method*, section "Time"). The
       tables held about 7 MB per stacked arc and corner, past the 5 MB of
       the plan, until the segment form (row G2).
     - The three-port form and its test went with the segment form (row G8).
       ``test_stacked_arc_is_cut_at_its_series_node`` of
       ``tests/cells/test_csm.py`` holds the segment form's tables within
       5 MB, and the CI log gives the extraction times.
   * - S4
     - The three-port form as first planned carried no displacement current
       from Vin into the stack node, so nand3_1 C→Y at 10 ps and 0.5 fF
       overshoots 684 mV against 404 mV in ngspice.
     - serious
     - The 3×3 matrix of Vin, Vout and the state is built, with the state's
       coupling from Vin and Vout as their own terms. The case (ramp_s0_l0_rise
       of nand3_1 C→Y at tt) gave 391.7 mV against 399.5 mV in CI. The arc is
       still left out, for its slow edge at the smallest load (row K7).
     - The ramp_s0_l0 rows of *CSM playback, release 2*, and
       ``test_stacked_arc_against_ac_at_one_bias`` of
       ``tests/cells/test_csm.py``.
   * - S5
     - The pin-capacitance proof read only biases that were exact grid nodes
       (0 and ±vdd for clkinv_4), so it showed nothing about bias points
       between nodes.
     - serious
     - Fixed in release 1. Device biases lie on 25 mV steps offset by 12.5 mV
       and body biases at 0.1 V plus multiples of 0.2 V, so 0 V, 1.6 V and
       1.8 V are never grid points.
     - ``tests/devices/test_sweep.py::test_bias_grid_never_holds_zero_or_a_supply``.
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
       ``tests/test_kit.py``, ``test_file_two_includes_deep_changes_the_key``
       of ``tests/test_ngspice.py``, and
       ``test_changed_nested_file_changes_the_key_of_a_reused_chain`` of
       ``tests/test_cache.py``.
   * - S7
     - About 3.6 GB of tables and cache would pass signoff's 3 GB copy limit.
       A fault's copy then gets large built files only when it reads them or
       lists them in ``needs``, so the transposed-axes fault would rebuild or
       crash.
     - serious
     - Fixed for the device tables, which are stored as compressed float32.
       All the tables together get one budget of 2 GiB, which is not split
       per flavour and corner. ``eccap devices`` checks the total size
       of the tables that it wrote against that budget once all of them are
       written, and fails past it. No check runs as each table is written.
       Only the tables of nfet_01v8 and pfet_01v8_hvt at tt and ss are
       written. The sweeps are not cached, because the table is their stored
       result. The ``needs`` of each fault come with the faults. The faults
       miller_to_ground and lvt_card list the two tt tables that their
       rebuild reads and the ss CSM files that their playback reads.
     - ``test_table_budget_just_past_fails`` and
       ``test_table_budget_needs_every_file`` of
       ``tests/devices/test_sweep.py`` hold the check of the total just
       inside and just past the budget and with a file missing.
       ``test_tables_of_the_grid_sizes_fit_the_budget`` of the same file
       holds that the grid sizes of all seven flavours at tt and ss fit
       uncompressed, and its strict xfail
       ``test_fully_refined_tables_fit_the_budget`` lists that fully refined
       tables would not (signoff/pending, row
       ``release1:budget:refined_tables``). No test runs ``eccap devices``
       past the budget. ``tests/test_faults.py`` holds that each fault's
       patch applies and that its build rebuilds one cell at tt, and no test
       reads the ``needs`` of a fault. The fault pf_as_ff lists the tt device
       tables, the NLDM tables at tt, the pin-charge rows at tt and the arc
       lists that its Liberty writer reads.
   * - S8
     - The error budget (3 % for the CSM plus 2 % for interpolation against a
       5 % bound) left no margin and was not enforced, and playback drew on
       only 3 of the 7 kit slews.
     - serious
     - Playback covers every kit slew of the corner at the smallest, middle
       and largest index load, and the middles of all 36 grid cells, at both
       input edges. The NLDM interpolation allowance is the bound's form times
       0.9 less the arc's worst playback share over both edges, read from the
       build's playback rows.
     - The ramp rows of *CSM playback, release 2* and spec rows
       ``playback_clkinv_4`` and ``playback_clkinv_4_overshoot``, and
       ``test_a_cell_just_inside_its_allowance_is_not_split`` and
       ``test_a_playback_share_past_the_margin_leaves_no_allowance`` of
       ``tests/library/test_nldm.py``.
   * - S9
     - Sign-off with faults took 24 minutes instead of 15, because faults
       re-ran whole checks and rebuilt the library, and signoff's benches
       missed the build's cache.
     - serious
     - The cache key is taken over the deck as ngspice reads it, with every
       included file inlined and comments dropped, and the header ends with
       the seed, temperature and ``vdd`` lines in the order of signoff's. A
       pin-charge bench deck on ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``
       then has the key of the build's own deck and reuses its result. The
       playback bench does the same. The faults miller_to_ground and lvt_card
       rebuild clkinv_4 at tt only and name one spec row each. The fault
       pf_as_ff writes the Liberty at tt again from the build's NLDM tables
       with no runs (``eccap liberty --corners tt --written``) and names one
       capacitance item of signoff's arcs check.
     - ``test_bench_deck_on_signoff_files_has_the_key_of_the_own_deck`` and
       ``test_bench_deck_hits_the_entry_of_the_own_deck`` of
       ``tests/test_cache.py``, on copies of signoff's header and netlist in
       ``tests/fixtures/signoff/``, and ``tests/test_faults.py``.
   * - M1
     - XSPICE ``table2d`` returns its edge value without warning for a query
       outside its table.
     - minor
     - Fixed for the two-port form. Every playback run reads the lowest and
       highest Vin and Vout of the model's ports and fails, naming the cell,
       arc and case, when one left the table. Vn comes with the three-port
       form.
     - ``test_peak_just_inside_and_just_past_the_table`` of
       ``tests/cells/test_behavioural.py`` and
       ``test_peak_outside_the_table_fails_the_run`` of
       ``tests/cells/test_playback.py``, where the fastest tt edge leaves a
       table cut to -0.35 to 2.15 V.
   * - M2
     - The nfet width 0.42 um of clkinv_4 is the lowest bin edge and cannot be
       interpolated, because 0.41 um has no model.
     - minor
     - Fixed. Tables are per unit width and interpolated in 1/W, and 0.42 um
       is extrapolated on the line through the grid widths 0.45 and 0.52 um
       inside the bottom bin (0.42 to 0.55 um). Extrapolation from a width
       outside that bin is refused.
     - Tests
       ``test_width_across_an_edge_or_below_the_grid_is_a_line_in_inverse_width``
       and ``test_width_below_the_grid_needs_two_widths_in_the_bottom_bin`` of
       ``tests/devices/test_table.py``.
   * - M3
     - A stack node of nand3_1 settles slowly after a falling C edge (1.11 V
       at 2 ns, 1.36 V at 100 us), which is worth about 0.03 fF of pin charge.
     - minor
     - Fixed. The direct run integrates to 100 us, where it matches the
       DC-settled prediction.
     - ``tests/cells/test_pincap.py::test_direct_run_waits_for_the_stack_node_of_nand3_1``
       holds the 100 us run within 0.01 fF of the prediction, and finds the
       same run cut at 2 ns more than 0.02 fF off.
   * - M4
     - The ss index grids run to 5 ns and, for clkinv_4, to 1.5 pF, well past
       the tt grids.
     - minor
     - Pin charge and the playback waveform list read each corner's own grid
       from the kit Liberty, so the ss cases run to 5 ns and 1.5 pF, and the
       CI time of both corners is reported.
     - ``tests/test_kit.py::test_index_grid_of_a_cell``, the ss cases of
       ``tests/cells/test_waveforms.py`` and the playback rows of clkinv_4 at
       ss in *CSM playback, release 2*.
   * - M5
     - A falling glitch to 40 % of vdd crosses every switching point (0.71 to
       0.83 V), so it switches the cell instead of testing a glitch.
     - minor
     - Fixed. The falling glitch dips to 60 % of vdd and the rising one rises
       to 40 %, and delay is taken to the first output crossing of 50 % in the
       final direction.
     - ``tests/cells/test_waveforms.py`` (glitch peaks, also run through
       ngspice) and ``tests/cells/test_edges.py`` (first crossing in the final
       direction), and the glitch rows of *CSM playback, release 2*.
   * - M6
     - With the axes transposed the model's output may never reach the slew
       threshold, and a crash does not count as a catch.
     - minor
     - Fixed. When one side never crosses a threshold, the error is at least
       the time left in the run after the other side's crossing, the share is
       that over the allowance, and the case fails with its reason.
     - ``tests/cells/test_edges.py`` (a model that never crosses gives a finite
       bound and fails, and neither side crossing raises).
   * - M7
     - Device sweeps at about 30 sizes per flavour came to 13 M points.
     - minor
     - Release 1 held 25 sizes per flavour. The grid now starts from the
       kit's bin edges and adds lengths and widths where a check at an
       interval's middle misses, so the count is set by that rule
       (finding P2). Each size is about a third of the DC points it was
       (50 mV Vgs steps, Vds coarse outside 0.2 V of 0 V).
     - ``tests/devices/test_sweep.py::test_tables_of_the_grid_sizes_fit_the_budget``
       and ``::test_grid_sizes_leave_out_the_cells_widths``, and the total that
       ``eccap devices`` checks against 2 GiB.

That review also found four points that are not faults. The project has run
one of them again.

- pfet_01v8_hvt is continuous across its W 1.0 um bin edge. At tt, L 0.15 um
  and Vgs = Vds = -1.8 V, Id is -133.604, -133.735 and -133.874 uA at W 0.999,
  1.0 and 1.001 um, and -133.738, -133.735 and -133.740 uA per um of W
  (``tests/test_kit.py::test_pfet_hvt_id_is_continuous_across_its_w_bin_edge``,
  which holds each step to 0.2 % and the current per um to 0.1 %).
- OpenSTA reads a table with more points than its template without a
  warning, and writes and reads back SDF with two conditional timing groups.
  These are not run here yet. They bear on the Liberty of release 2.
- A ``lib`` added to a locked ``[[corner]]`` merges by name. This is not run
  here yet either, and bears on the same Liberty.
- The median error against the kit's tables looked reachable for clkinv_4 at
  tt. That run is not held here, so no figure is given. signoff's reference
  check will judge the median once Liberty is written.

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
     - Every corner's written Liberty marks dont_use any cell that lacks a
       table of an arc, an edge or a side state at any corner, or a pin that
       release 2 does not build. The paths check on a mapped cell with an
       untimed input comes with timed paths.
     - ``test_a_cell_missing_one_side_state_at_one_corner_is_dont_use`` and
       ``test_a_pin_not_built_or_a_corner_not_extracted_is_dont_use`` of
       ``tests/library/test_liberty.py``. The paths part stands on
       signoff/pending, row ``review:R1``.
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
     - The form is built per network, and a21oi_2 A2→Y at tt was built as the
       trial with a state in both networks. Its AC point met the bound and it
       missed one of 122 cases in CI's build of commit 58ecee3 (share 1.20 at
       ramp_s6_l0_rise, the slow edge of row K7), so it is left out and
       listed.
     - The a21oi_2 rows of *CSM playback, release 2* (``make trial``), and
       signoff/pending, row ``release2:csm:a21oi_2:tt:A2_Y_A11B10``.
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

Most of these faults lie in the way ngspice reports BSIM4 quantities. Each
figure names the test whose deck makes it, or the report of the build of
``make`` at commit fedcf4c that holds it, at tt unless another corner is
given. A fault first seen in a run whose deck was not kept carries no
figure.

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
       overlap charge. At nfet_01v8's AC check size (W 0.8 um, L 0.15 um) and
       forward bias, its cgg is 0.596 fF against 0.983 fF from AC.
     - serious
     - The tables add cgso·Vgs + cgdo·Vgd + cgbo·Vgb, which includes the
       fringe term. These terms are linear because the kit sets
       cgsl = cgdl = 0.
     - ``tests/devices/test_sweep.py::test_reported_cgg_leaves_out_the_overlap``
       (intrinsic cgg below 0.75 of AC, with the overlaps within 1 %), the
       gated gate-charge slopes of the AC check of ``eccap devices``, and
       ``tests/cells/test_pincap.py::test_clkinv_4_pin_charge_against_a_hand_calculation``.
   * - B2
     - ngspice gives a pfet's intrinsic charges with the sign of an nfet's,
       and at negative Vds it reports the intrinsic drain and source terms in
       BSIM4's swapped orientation.
     - serious
     - Pfet charges are negated, and qd/qs, cgd/cgs and cdd/css are swapped
       back at negative Vds. The gate charge slopes then agree with AC at both
       signs of Vds, while the slope of qd at negative Vds still misses AC by
       up to 7.20 % (nfet_01v8_lvt, *Device tables, release 1*).
     - ``tests/devices/test_sweep.py::test_pfet_intrinsic_gate_charge_has_an_nfet_sign``
       and the gated slopes of the AC check of ``eccap devices``, which
       ``tests/devices/test_accheck.py`` holds to their bound at both Vds
       signs. The drain row at negative Vds stands on signoff/pending, row
       ``release1:ac_check:reverse_drain_row``.
   * - B3
     - BSIM4 reports id as the channel current of its internal orientation,
       which stays positive at negative Vds and broke the DC solve of stacked
       cells.
     - serious
     - The tables store the drain terminal current taken from the drain
       source, ``-i(vd)``.
     - ``tests/devices/test_sweep.py::test_bsim_id_keeps_its_sign_at_negative_vds``
       (nfet_01v8 W 0.65 um at Vgs 1.8 V and Vds -0.3 V, where BSIM4's id is
       +212.8 uA and the terminal current -212.8 uA).
   * - B4
     - The capacitances that ngspice reports for BSIM4 are not exact slopes of
       its own charges. At the forward check bias css+capbs misses AC by
       +3.92 % for nfet_01v8 and up to +6.95 % (nfet_01v8_lvt). At negative
       Vds pfet_01v8's cgs misses by +11.43 % and its cdd+capbd by +10.02 %
       (*Device tables, release 1*).
     - minor
     - No fix, because these are ngspice's own values. They are compared with
       AC and listed, and the pin charge reads only the charges, whose gated
       slopes agree with AC within 1.00 % in the same report.
     - signoff/pending, row ``release1:ac_check:reported_capacitances``, with
       the values listed in *Device tables, release 1*.
   * - B5
     - With the trapezoidal method the 100 us direct run rang, and a trapezoid
       sum of i(vpin) over Gear steps lost charge, in runs whose decks were
       not kept.
     - serious
     - The run uses Gear steps, and i(vpin) drives a current-controlled source
       into a 0.1 pF meter capacitor. The meter voltage follows the device
       charges exactly because both obey the same integration formula.
     - ``tests/cells/test_pincap.py::test_charge_meter_reads_a_plain_capacitor_at_both_edges``
       reads a 10 fF capacitor on the pin deck as 10 fF within 0.5 % at both
       edges, with the capacitor to either rail and either edge first, which
       catches a wrong sign or scale of the meter. No test fails if the deck
       went back to the trapezoidal method. In *Pin charge, release 1* of the
       CI build of e24d614, clkinv_4 A rising at tt reads 8.9929 fF direct
       against 8.9882 fF predicted.
   * - B6
     - With only two grid lengths (0.15 and 1.0 um), currents interpolated
       linearly in L missed direct operating points off the grid many times
       over, in runs whose decks were not kept.
     - serious
     - The kit's binned parameters are not smooth across an L bin edge, so
       the grid lengths are the bin edges, and currents are interpolated in
       1/L while charges stay linear in L.
     - ``tests/devices/test_table.py::test_current_off_the_grid_follows_the_documented_forms``
       and ``::test_length_quadratic_stays_inside_its_bin`` hold the forms. No
       test fails if a grid length left a bin edge. The points off the grid
       would show it, and a miss there fails ``eccap holdout`` and CI.
   * - B7
     - A current interpolated in asinh across Vds = 0 falls to the leakage
       level between the columns at -12.5 and +12.5 mV, and a plain linear
       blend leaves a current at Vds = 0 from the curvature. Both broke the DC
       solve of nodes joined by an on device.
     - serious
     - The channel part of the current, half of Id less Is, is taken as
       asinh(I / (s(Vds) I0)) with s the odd subthreshold shape, so it carries
       nothing at Vds = 0. Between the columns either side of 0 V it follows
       K (1 - exp(-Vds / Ve)) through both columns, which holds below
       threshold and where the channel conducts linearly. The junction part
       keeps its sign through 0 V (finding C8).
     - ``test_current_at_zero_vds_is_exactly_zero``,
       ``test_channel_conducting_linearly_stays_linear_across_zero_vds`` and
       ``test_junction_leakage_survives_across_zero_vds`` of
       ``tests/devices/test_table.py``.
   * - B8
     - A drain current taken as leaving by the source sends each junction's
       leakage to the wrong node, which matters where only leakage holds a
       node.
     - serious
     - The tables store the source terminal current ``-i(vs)`` beside the
       drain's, and the DC solve uses each where its node is.
     - ``tests/cells/test_pincap.py::test_table_source_current_across_zero_vds_is_the_source_terminal``
       compares the table's Is with ngspice's -i(vs) at Vds ±5 and ±12 mV of an
       off nfet_01v8 with Vbs -1.1 V, where Is and -Id differ in sign.
   * - B9
     - Gauss-Seidel on the pull-up stack of nor4_1 with A and D high moves the
       three floating nodes so little a pass that it never settles in a fixed
       count.
     - serious
     - After 50 passes, backward-Euler steps of a fictitious 1 fF per node,
       each solved by Newton with a halving line search, settle the nodes.
     - ``tests/cells/test_pincap.py::test_nodes_held_only_by_leakage_settle``,
       which holds every node current of that state below 10 fA.
   * - B10
     - The notes' cutoff row assumes accumulation, which the tables never
       reach, because a cell's nfet gate never falls below its bulk. Fitting
       it pulled Cox far below the card's value, in a run whose deck was not
       kept.
     - minor
     - Cutoff (Vgb <= 0) is reported and not fitted. The fit reads linear and
       saturation only. For nfet_01v8 at tt it gives Cox 7.896 fF/um^2
       against 8.325 fF/um^2 from toxe, a departure of -5 %
       (*Capacitance model and regions, release 1*, sections "Fitted
       parameters" and "Departure from the card"). There the fitted Cox and
       the other kinds are set beside the card's values as departures, with
       no verdict. No check fails on a fitted Cox far from the card's value.
     - ``tests/test_report.py::test_regions_report_gives_departures_from_the_card_without_a_verdict``
       fails if the section "Departure from the card" says "miss" or "agrees",
       or gives departures other than those of the fit results.
       ``tests/devices/test_capfit.py::test_card_departures_carry_no_verdict``
       holds that each kind, Cox among them, carries its reference and
       departure and nothing more.
       ``tests/devices/test_capfit.py::test_fit_reads_only_the_fitted_regions``
       holds that points outside linear and saturation do not move the fitted
       Cox.
   * - B11
     - The AC check held each term to 1 % of itself, which the slope of the
       stored gate charge in Vds at positive Vds does not meet for pfet_01v8 at
       tt, where that term is a few % of Cgg.
     - minor
     - Release 1 judged a term smaller than 5 % of Cgg against 5 % of Cgg,
       which widened the bound to pass. That floor is gone. Every term is held
       to 1 % of its own AC value, and the miss is listed by name. A
       central difference of direct runs over 4 mV misses by 1 % to 2 % as
       well (``test_pfet_01v8_gate_slope_in_vds_misses_ac_in_saturation``
       holds it to that band), so the step is not the cause. The overlap
       charge is (row B12). Nothing reads that slope.
     - ``test_relative_bound_just_inside_and_just_past``,
       ``test_small_term_is_judged_against_itself``,
       ``test_small_gate_slope_is_judged_against_itself`` and
       ``test_gate_slope_in_vds_is_listed_at_positive_vds`` of
       ``tests/devices/test_accheck.py``, and signoff/pending, row
       ``review:B12`` for its cause. The table of pfet_01v8 is not written (row
       ``release1:devices:pfet_01v8:tt``), and the AC checks of the written
       tables list no dcgd miss at positive Vds (*Device tables, release 1*,
       section "AC check").
   * - B12
     - The stored charges form each overlap charge as the overlap capacitance
       that ngspice reports times the overlap's voltage. The kit's pfets set
       cgsl and cgdl, so BSIM4's overlap capacitance changes with that
       voltage, and the slope of the product is not the capacitance. At the
       forward check bias of pfet_01v8 at tt the gate charge's slope in Vds
       misses AC by more than 1 %, and with the reported cgdo as the
       overlap's slope it meets AC within 0.2 %. The nfets set cgsl = cgdl = 0
       and are not touched. The same cause is likely in the listed Cgd miss of
       pfet_01v8_hvt in saturation (Cgd 0.0538 against 0.0551 fF), which was
       not run again with the mend.
     - minor
     - Not fixed. The mend is to integrate the reported overlap capacitance
       over the overlap's voltage, which changes the device tables and every
       release 1 figure, so it belongs with the rebuild of the device tables.
     - ``test_pfet_01v8_gate_slope_meets_ac_with_the_overlap_capacitance_as_its_slope``
       and ``test_pfet_01v8_gate_slope_in_vds_misses_ac_in_saturation`` of
       ``tests/devices/test_accheck.py``, and signoff/pending, row
       ``review:B12``.

Review of release 1
-------------------

Release 1 moved the plan in the ways that *Release 1 method* describes. That
note and the plan were read against the requirements alone. Some of the rows
below were shown with short ngspice runs of that review outside the project,
which are not held here, so those rows give no figure of theirs. The rest
were found by reading, as each row says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The device sweeps take about 11 minutes on 2 cores, against 3 minutes
       in *ECCAP architecture*, section "Budgets", and they run again in every
       CI build because they are not cached.
     - serious
     - Each size now costs about a third of its DC points (50 mV Vgs steps with
       a cubic, Vds coarse outside 0.2 V of 0 V), the sizes of one length or
       width share one ngspice run, and CI builds only the two flavours that
       the cells use. CI on a clean clone of commit e13d168, held to 2 cores
       by taskset, took 919 s in all: tests 122 s, build 630 s with the four
       tables in 421 s (as ``eccap devices`` prints it), and signoff 162 s.
       CI of commit 093bf82, with the clkinv_4 CSM, took 1290 s: tests 231 s,
       build 838 s with the tables in 487 s, and signoff 217 s.
     - The CI log's step times, and signoff/pending, row ``review:C1``.
   * - C2
     - The AC check gates only the gate charge slopes and the drain slope at
       positive Vds, so the stored capacitances and the source and bulk
       charges get no second simulation that gates them (run).
     - serious
     - Not fixed. The capacitances are compared and listed, and the fit now
       reads AC itself. The full matrix against slopes of the stored charges,
       junction charge included, at both Vds signs is the fix.
     - signoff/pending, rows ``review:C2`` and
       ``release1:ac_check:reported_capacitances``.
   * - C3
     - The tables took 1.2 GB in build/devices after ``make`` at commit
       fedcf4c, and the refinement adds sizes.
     - serious
     - The tables of every flavour and corner together must stay under 2 GiB,
       which ``eccap devices`` checks after writing them. The four written
       tables hold 965 MiB. The five flavours that are not written took
       2122 MiB on their own at commit 4e9fa25. The release 2
       CSM must fit in what is left below 3 GB.
     - ``tests/devices/test_sweep.py::test_table_budget_just_past_fails``, and
       signoff/pending, rows ``review:C3`` and
       ``release1:budget:refined_tables``.
   * - C4
     - The method note named W 0.8 um and L 0.15 um as the AC check size of
       every flavour, which has no model for pfet_01v8_lvt and the 5 V pair
       (reading and run).
     - minor
     - The code already took a grid size per flavour (``Flavour.check``), and
       the note now says so.
     - The AC check results in *Device tables, release 1*.
   * - C5
     - Currents between the grid lengths 0.15, 0.18 and 0.25 um miss,
       although the cells sit on a grid length. Of the 24 points of
       ``tests/cases/holdout.csv`` at L between 0.15 and 0.25 um, 10 missed Id
       by more than 5 %, worst 40.7 % (nfet_01v8 at ss, W 0.48 um,
       L 0.21 um), after ``make`` at commit fedcf4c.
     - serious
     - Fixed for what is written. Lengths and widths are added where the middle
       of an interval misses, and a miss at a point off the grid in a written
       table fails ``eccap holdout`` and CI. In CI's build of commit e13d168
       no point of either list misses in a written table (*Device tables,
       release 1*, section "Sizes and biases off the grid").
     - ``eccap holdout`` in CI, ``tests/devices/test_grid.py``, and
       signoff/pending, the rows ``release1:devices:*``.
   * - C6
     - Body-bias levels 0.2 V apart (0.5 V for the 5 V pair) leave
       subthreshold current off between levels, which reaches the DC solve of
       leakage-held nodes (run).
     - minor
     - Fixed for the 1.8 V flavours. Between levels the channel current's
       levels are shifted in Vgs so that their constant-current Vt matches Vt
       at the queried Vbs, taken through up to four levels. The 5 V pair is not
       written (its 0.5 V levels still miss, rows
       ``release1:devices:nfet_g5v0d10v5:*``).
     - ``tests/devices/test_table.py::test_threshold_shift_quadratic_in_body_bias_is_exact``
       and ``::test_level_whose_threshold_is_not_crossed_is_not_shifted``.
   * - C7
     - A pin that still draws a DC current would add it to the 100 us charge
       window, unseen (reading). The review's meter without a DC path failed
       the operating point, and a global shunt changed nor4_1's pin charge
       (run).
     - minor
     - The meter has its own 1e15 ohm path. A direct run now fails if the
       pin's current at 100 us would carry more than a tenth of the allowance
       over the window.
     - ``tests/cells/test_pincap.py::test_pin_current_left_at_the_end_just_inside_and_just_past``
       and ``::test_pin_current_missing_fails``.
   * - C8
     - The conductance form across Vds = 0 dropped the gmin and junction
       current, which is all that flows in an off device. At W 0.65 um, Vgs 0,
       Vds 5 mV and Vbs -1.1 V, a table of nfet_01v8 at tt gave Is 0.178 pA
       against 1.110 pA from ngspice.
     - minor
     - Fixed. The table splits the terminal currents into a channel part and a
       junction part (finding B7), and the junction part keeps its sign
       through 0 V.
     - ``tests/cells/test_pincap.py::test_table_source_current_across_zero_vds_is_the_source_terminal``
       at Vds ±5 and ±12 mV, and
       ``tests/devices/test_table.py::test_junction_leakage_survives_across_zero_vds``.
   * - C9
     - Tables carried no key of the models they came from, so a moved kit or a
       new ngspice kept old tables beside new direct runs (reading).
     - minor
     - Fixed. Each table holds the hash of its corner's model header with every
       file it includes, and ``DeviceTable.find`` refuses a table whose hash
       differs from the chain's today.
     - ``test_table_from_the_corners_models_is_found`` and
       ``test_table_from_other_models_fails`` of
       ``tests/devices/test_table.py``.

Review of the plan change after release 1
-----------------------------------------

These are the first two findings of the section of *Design review of the plan*
with this name, with that review's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Straight-line bias interpolation cannot meet the bound at points off
       the grid. nfet_01v8 at W 0.65 um, L 0.15 um, Vgs 0.4875 V and Vds 25 mV
       misses Id by -6.9 % on a line between 12.5 and 37.5 mV, because the
       subthreshold current follows 1 - exp(-Vds/Vt). nfet_g5v0d10v5 at W 1 um,
       L 0.5 um, Vgs 0.40 V and Vds 2.75 V misses by +35 % on its 100 mV step.
     - serious
     - The channel current is interpolated as asinh(I / (s(Vds) I0)) and,
       between the columns either side of 0 V, as K (1 - exp(-Vds / Ve)). Vgs
       is cubic, and the levels are aligned by Vt. The tables of the two tests
       below, built from the sweeps of the sizes around each case, give -2.39 %
       and +2.0 %. Our own runs give the two straight-line misses as -6.9 %
       and +35.0 %.
     - ``test_straight_line_across_vds_misses_in_subthreshold``,
       ``test_subthreshold_case_at_25_mv``,
       ``test_straight_line_across_vgs_misses_on_the_5v_step`` and
       ``test_5v_case_near_threshold`` of ``tests/devices/test_sweep.py``.
   * - P2
     - Added lengths break the CI budget, and a refinement that stops at the
       bound leaves nothing for bias. At nfet_01v8, tt, W 1 um and Vds 1.8 V
       the interval middles miss by +16 % (0.15 to 0.18 um), -33 % (0.25 to
       0.5 um) and +9 % (0.5 to 1 um).
     - serious
     - Size takes half of each bound at an interval's middle, and bias the
       rest. Lengths and widths are added by the rule of *Release 1 method*,
       section "Device tables", each size costs about a third of the points it
       did, and CI builds only the flavours that the cells use. The other five
       are not written and stand on signoff/pending with the errors of a
       build at commit 4e9fa25. The four written tables took 421 s in CI on
       2 cores (finding C1).
     - ``tests/devices/test_grid.py``,
       ``tests/devices/test_sweep.py::test_bin_edge_lengths_miss_the_size_share_at_the_middle``,
       the CI log, and signoff/pending, rows ``release1:devices:*`` and
       ``review:C1``.
   * - P3
     - a21oi_2's pull-down holds two stack nodes next to its output devices,
       one per finger, and a table has room for one state.
     - serious
     - The finger nodes become one node of the bench, held by one source, so
       their currents and charges add.
     - ``test_finger_nodes_become_one_node_of_the_bench`` and
       ``test_finger_nodes_stay_together_in_a_free_dc_run`` (the kit netlist
       with A1 high and B1 low, A2 swept, the nodes within 1 mV) of
       ``tests/cells/test_bench.py``, and the a21oi_2 trial of ``make trial``,
       which CI does not run.
   * - P4
     - One ``dc`` command sweeps two sources at most.
     - minor
     - Each network with a state has one run: a nested dc over Vout and Vin at
       each state level, set by ``alter``, written as one plot a level.
     - The segment form sweeps a third coordinate the same way, by ``alter``
       between nested dc runs. The table3d segments of nand2_1 A→Y and
       nand3_1 A→Y and B→Y are built so in CI.

Found while building the CSM
----------------------------

Each figure names the test, report or build that made it. The figures of rows
K1 to K3 come from runs of clkinv_4 on this release's playback deck with the
part named in the row taken out, which were made while the form was built and
whose decks are not kept. Other runs whose decks were not kept carry no
figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - The two-port form with one Miller term draws Cm dVout/dt from the
       input, but the input's own response to the output is far smaller
       (-0.84 fF against -2.77 fF at 0.9 V, 0.9 V and tt). On the edge driven
       through 5 kOhm the input then moves too slowly. The run without the
       term missed res_s3_l3_fall at tt by a share of 3.19 (output slew
       69.5 ps against 59.9 ps).
     - serious
     - Each network has a fifth table, the input's coupling from the output
       less Cm, as a current into the input of that capacitance times
       dVout/dt. The AC point checks the input's response to the output too.
     - ``test_clkinv_4_extraction_against_ac_at_one_bias`` of
       ``tests/cells/test_csm.py``,
       ``test_subcircuit_without_the_input_row_term_differs`` of
       ``tests/cells/test_behavioural.py``, and the resistor rows of
       *CSM playback, release 2*.
   * - K2
     - ngspice's ``ddt()`` in a B source gives no Jacobian entry, and the
       transient stops ("out of range for ddt").
     - serious
     - Each rate of change is the current of a 1 fF capacitor that an E source
       holds at the port voltage, the form ngspice itself uses for a
       capacitor given by an expression. The B sources multiply it by the
       table's capacitance.
     - ``test_ddt_in_a_b_source_stops_the_transient`` and
       ``test_subcircuit_of_constant_tables_matches_plain_elements`` of
       ``tests/cells/test_behavioural.py``.
   * - K3
     - With the longest transient step at 1/2000 of the run, the fastest ss
       edge (10 ps slew, 0.5 fF) ran with 10 ps steps. The transistor side
       undershot by 319.9 mV in place of 457.3 mV, and the model missed the
       overshoot by 84 mV.
     - serious
     - Each sloped part of the input is cut into 50 pieces, whose corners are
       breakpoints of ngspice's step control, and the longest step is a tenth
       of the input's ramp.
     - ``test_step_rule_keeps_the_overshoot_of_the_fastest_ss_edge`` of
       ``tests/cells/test_playback.py``, which holds the rule within 2 mV of
       steps of 1/200 of the ramp. The same deck with the old rule gave
       320 mV.
   * - K4
     - BSIM4 holds each device's drain and source charges behind its diffusion
       resistances (the sheet resistance times the instance's squares). Part
       of that charge is drawn through the channel from the other terminal,
       so the charges' slopes missed AC, in runs whose decks were not kept.
     - serious
     - Each device's drain-side and source-side charges are shared between its
       terminals by the conductances of the resistances and the channel (gm,
       gds and gmbs in BSIM4's orientation). clkinv_4's Miller term at tt was
       +2.76 % of AC before the shares (*CSM playback, release 2* of the CI
       build of 093bf82), +0.94 % with them (that report of the CI build of
       607f1cc), and +0.0 % once the overlaps and junctions also moved with the
       inner nodes (row K9, that report of the CI build of e24d614).
     - ``test_device_shares_of_a_symmetric_channel_against_a_hand_calculation``
       and the two tests after it in ``tests/cells/test_csm.py``, and the AC
       points of *CSM playback, release 2*.
   * - K5
     - A stack node that is not the state (a_109_47# of nand3_1 C→Y) gets its
       charge from its neighbours. Shared by the DC conductances, all of the
       charge that C's gate couples into it reached the state through a
       subthreshold B device, and the state rose far above its swing in
       ngspice at the fastest tt edge, in a run whose deck was not kept.
     - serious
     - The free node's charge is shared at 100 MHz, the pre-study's AC
       frequency, with the node's own capacitance against the channels'
       conductances. Runs of nand3_1 C→Y with the share taken at 10 MHz to
       10 GHz were made and not kept, and none of them passed that arc.
     - The share and its test went with the three-port form (row G8). In the
       segment form every series node is a node of the model, so no node's
       charge is shared out.
   * - K6
     - The output device's charges change fast where its Vds nears zero, and a
       central difference over the 100 mV state levels cannot follow them. With
       both ports at 0.9 V at tt, the output's coupling from the state of
       nand3_1 B→Y is 166.3 aF by AC at a state of 0.7 V, 93.7 aF at 0.8 V,
       26.1 aF at 0.85 V and 175.6 aF at 0.9 V, where that Vds is zero (the
       deck of the test named here). The table gives 78.5 aF at 0.8 V (-16.2
       %), and at ss the B and C arcs of both cells miss the same term by -24.7
       % (*CSM playback, release 2* of the CI build of e24d614). nand2_1 A→Y,
       whose state sits at 0 V at the AC bias, now meets it (+9.4 % on the
       state's own term at tt, which missed by +12.3 % before row K9).
     - serious
     - None yet. The arcs that miss are left out and listed with their errors.
       The segment form of the plan takes each segment's charges over its own
       terminals, and its capacitances are checked by the same two AC points.
     - Met by the segment form, whose capacitances are slopes at each lattice
       point on the side of its own mode (rows G4 and G5).
       ``test_capacitances_jump_where_a_device_between_two_nodes_changes_mode``
       and ``test_stacked_arc_against_ac_at_one_bias`` of
       ``tests/cells/test_csm.py``, and the AC tables of *CSM playback,
       release 2*.
   * - K7
     - The stacked arcs' delays at the slowest input edge and the smallest
       load come out early, because that delay hangs on the switching point
       to a fraction of a mV of the input, and the output device's current
       hangs on its source, the state. On 100 mV state levels the A arcs
       missed by many times their allowance, in runs whose decks were not
       kept.
     - serious
     - The state has 10 mV levels within 50 mV below and 250 mV above the rail
       that its stack conducts to, where the state sits while the output device
       switches. The A arcs pass at tt (nand3_1 A→Y share 0.640, *CSM playback,
       release 2* of the CI build of e24d614). Arcs whose switching device is
       lower in the stack still miss, with the state in mid-range at the
       switching point (nand3_1 C→Y at tt, share 2.444), and so do all at ss,
       every one at ramp_s6_l0_rise. Runs of the worst arcs with cubic currents
       on 12.5 mV in Vin and Vout, with 25 mV state levels everywhere, and with
       a second 10 mV band where the output device nears its threshold moved
       them by less than a third. Those runs were not kept. The arcs that miss
       are left out and listed with their errors.
     - The state went with the three-port form (row G8). The segment form's
       refined current axes meet it (rows G2 and G3):
       ``test_dc_switching_point_of_the_tables_against_the_cell`` of
       ``tests/cells/test_csm.py``, and the ramp_s6_l0 rows and DC switch
       column of *CSM playback, release 2*.
   * - K8
     - Held to 10 % of the geometric mean of its two ports' own capacitances,
       a term passed a factor of 2. The read of the checks that asked for
       this repair found that doubling ``in_from_out`` of nand2_1 B→Y at tt
       gave -5.9 % of that scale and doubling ``pull_down_from_out`` +4.2 %,
       while the output-low point already missed the latter by 28.9 % of
       itself (62.5 against 88.0 aF, row K9). That bound was chosen after the
       three-port AC points were first run.
     - serious
     - Each term is held to 10 % of its own AC value, or to 1 aF where that is
       larger. The floor is the size of coupling that, doubled, moves no
       playback case by more than a tenth of its allowance, measured with
       ``eccap ac-floor`` on both forms (*Release 2 method*, section
       "Extraction"). With every entry of nand2_1 B→Y's port matrix at tt grown
       by 1 aF in turn, no case moved by more than 0.076 of its allowance, and
       at 2 aF the Miller term moved the fastest rising case by 0.153. A model
       that misses the bound is left out and listed with its error in aF and in
       % of itself.
     - ``test_doubled_coupling_of_nand2_1_fails_the_ac_point``,
       ``test_ac_bound_just_inside_and_just_past_in_both_senses`` and
       ``test_floor_just_inside_and_just_past_for_a_small_coupling`` of
       ``tests/cells/test_csm.py``, and ``tests/cells/test_acfloor.py`` for
       the measurement.
   * - K9
     - The overlap and junction charges were formed at the terminal voltages,
       but BSIM4 places them on its inner drain and source, behind the
       diffusion resistances. Where a channel conducts, each inner node moves
       with the far terminal. At nand2_1 B→Y, tt, Vin 1.3 V and Vout -0.3 V
       the state's coupling from the output came out at 62.5 aF against
       88.0 aF by AC, and the output's own term 24.3 aF high (*CSM playback,
       release 2* of the CI build of 607f1cc).
     - serious
     - The sweep saves each device's inner vgs, vds and vbs, which ngspice
       reports in the netlist's orientation with an nfet's sign. The overlap
       charges are formed at those voltages, and each junction charge moves
       with its inner node. The same point gives 87.9 against 88.0 aF and the
       output's own term 859.4 against 861.4 aF (*CSM playback, release 2* of
       the CI build of e24d614).
     - ``test_ac_points_lie_on_the_lattice_and_off_the_diagonal`` of
       ``tests/cells/test_csm.py``, which holds nand2_1 B→Y at tt to the
       bound of row K8 at that point and missed it before, and the AC tables
       of *CSM playback, release 2*.

Review of the CSM form change
-----------------------------

One reviewer was given only the requirements of the two CSM issues, the plan
and *Release 2 method* as it stood at commit 58ecee3, and hunted failing cases
in operation, limits and budgets. The figures of these rows are the reviewer's
own ngspice runs or arithmetic on the plan's grids, except where a row names a
test or a CI build.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Q1
     - nand2_1 and nand3_1 add about 439 s of extraction and playback in CI
       on 2 cores before their fault, against 8 minutes, and at 325 s of
       playback for 12 arcs and corners the 38 of the release would take
       about 17 minutes against 6.
     - serious
     - Not fixed. Playback is to be budgeted per arc and corner before more
       cells join, and its step cap held only while the input moves.
     - signoff/pending, row ``review:Q1``.
   * - Q2
     - Three-port tables exceed 5 MB per arc and corner (a21oi_2 A2->Y about
       6 MB of float32 at tt, and the text tables that the table models read
       come on top).
     - serious
     - Fixed by the segment form and the limit on a current table (rows G2
       and G8). In the build of issue 17 every model of the sample held at
       most 4.9 MB of float32 tables.
     - ``test_stacked_arc_is_cut_at_its_series_node`` of
       ``tests/cells/test_csm.py``, and the MB column of *CSM playback,
       release 2*.
   * - Q3
     - The transposed-axes fault of nand3_1 is not planted, and the free DC
       run of the finger nodes was not in the method notes.
     - serious
     - The free DC run exists as a test. The fault is planted (row T3), on
       the spec row playback_nand3_1 narrowed to tt.
     - ``test_finger_nodes_stay_together_in_a_free_dc_run`` of
       ``tests/cells/test_bench.py``, and signoff's faults check in CI.
   * - Q4
     - The AC point at Vin = Vout cannot see Vin and Vout swapped, and runs no
       device with source and drain reversed.
     - serious
     - Fixed. A second AC point per arc sets the input at 0.7 vdd and the
       output 0.3 V below ground, on the capacitances' grid, with the states
       at their roots there, and the gate holds both. The state rows are
       checked at both points.
     - ``test_ac_points_lie_on_the_lattice_and_off_the_diagonal`` of
       ``tests/cells/test_csm.py``, the ``no AC point (ac_off)`` case of
       ``tests/cells/test_playback.py``, and the AC tables of *CSM playback,
       release 2*.
   * - Q5
     - table3d interpolates its values trilinearly, and the plan's pre-study
       found nand3_1 C->Y at 1 ns and 0.5 fF 5.1 ps late with linear values
       against 1.4 ps with cubic ones.
     - serious
     - Not fixed. Cubic currents resampled on 12.5 mV in Vin and Vout were
       run on the worst arcs and moved them by less than a third (row K7).
     - signoff/pending, rows ``release2:csm:*``.
   * - Q6
     - The state's top at vdd + 0.9 V rests on the plan's 2.48 V, which the
       10 ps and 0.5 fF case of nand3_1 C->Y does not reach (1.479 V at tt in
       the reviewer's run).
     - minor
     - None. The peak check fails any run that leaves the table, and the
       nine levels above vdd + 0.6 V cost little.
     - ``test_peak_outside_the_table_fails_the_run`` of
       ``tests/cells/test_playback.py``.
   * - Q7
     - The names of the bench, the spec rows, the faults' targets and the
       commands looked inconsistent in the method notes.
     - minor
     - None in the project. The faults name the spec rows
       ``playback_clkinv_4`` and ``playback_clkinv_4_overshoot``, which signoff
       reported caught in CI of commit 58ecee3. ``eccap playback`` is the
       build's gate and ``eccap bench-playback`` the signoff bench.
     - signoff's faults check in CI.
   * - Q8
     - The ideal-source cases seemed to run through a driver resistance.
     - minor
     - None. The ideal cases run through 1 mOhm, and delays are taken from the
       source, which is the pin there.
     - ``test_playback_figures_against_ngspice_measures`` of
       ``tests/cells/test_playback.py``.


Checks made true after the stacked arcs
---------------------------------------

A read of the checks that landed with the CSM spine and the stacked arcs found
a loosened bound, written models that signoff never ran, and pending rows that
nothing compared with the build. These rows are its repairs, with finding 5 of
the section "Review of the plan change after the stacked-arc study" of *Design
review of the plan* (row E5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The AC bound over the ports' scale passed a factor of 2 on real terms.
     - serious
     - Rows K8 and K9.
     - Rows K8 and K9.
   * - T2
     - nand2_1 B→Y at tt was written and no signoff bench ran it, so only the
       build's own gate judged a written stacked model.
     - serious
     - The benches ``playback_sky130_fd_sc_hd__nand2_1`` and
       ``playback_sky130_fd_sc_hd__nand3_1`` run every written model of the
       cell, with share and overshoot rows as for clkinv_4. While every ss
       model of a cell is left out, its rows are narrowed by ``corners`` to
       tt, with a reason naming the left-out rows. ``eccap report`` fails when
       the playback entries of signoff/eccap.toml differ from those that the
       build's written models give.
     - ``test_rows_are_narrowed_to_the_written_corners_naming_the_left_out_rows``
       of ``tests/cells/test_playback.py``,
       ``test_configuration_that_differs_from_the_build_fails`` of
       ``tests/test_report.py``, and signoff's spec rows in CI.
   * - E5
     - signoff refuses an empty ``corners``, so narrowing the rows of a cell
       with no written model at any corner would stop signoff with a
       configuration error.
     - serious
     - A cell with no written model at any corner has no playback bench or
       row until one is written, and its models stay listed. A fault that
       needs its row is listed as not runnable.
     - ``test_cell_with_no_written_model_has_no_playback_rows_and_its_configuration_validates``
       of ``tests/cells/test_playback.py``, which runs ``signoff validate`` on
       the configuration that such a cell gets.
   * - T3
     - The fault of the plan that transposes the Vin and Vout axes on nand3_1
       was not planted.
     - serious
     - ``tests/faults/transposed_axes.patch`` makes the table writer write
       each row over Vin in place of Vout. Its build,
       ``eccap csm nand3_1 --corners tt --written --pins C``, remakes only the
       written model of C->Y, so the left-out ones stay aside and
       ``spec:playback_nand3_1`` judges the faulty tables beside the build's.
     - signoff's faults check in CI, and ``tests/test_faults.py``.
   * - T4
     - A pending row could state a figure that the build no longer measured,
       or name a model or table that the build wrote, and nothing compared
       the list with the build.
     - serious
     - ``eccap report`` reads every ``left_out`` folder of build/csm and the
       device rows of every planned flavour and corner, and fails on a row of
       those families whose figures differ from the build's, on a row for a
       part that the build did not leave out, and on a left-out part that the
       list lacks.
     - ``test_true_rows_of_the_build_pass``, ``test_stale_figure_fails``,
       ``test_row_for_a_part_the_build_did_not_leave_out_fails``,
       ``test_part_left_out_and_not_listed_fails`` and
       ``test_left_out_rows_cover_every_cell_and_corner_of_the_build`` of
       ``tests/test_report.py``.
   * - T5
     - Rows B5, B10, B11, S7 and K4 to K8, the release 1 note's listed Cgd
       miss and the README named tests, checks and figures that did not
       exist or did not hold.
     - minor
     - Each row now names what its code and tests do, found by reading each
       code path and grepping each test name, and each figure names the run
       that made it or is dropped.
     - This table, *Release 1 method* and the README. No test reads them.
   * - T6
     - Failure paths had no test: the sheet-resistance count from the showmod
       log, the DC point count of a plot, no DC output between the rails, no
       settling, no playback cases at a corner, a rows file with only a
       header, ``SIGNOFF_VDD`` not the corner's, an empty CSM folder, the
       per-class worst of the CSM report in both orders, and the free-node
       share. The report's per-class worst also named a case whose figure is
       not a number only when that row came first.
     - minor
     - One short test each, on a monkeypatched run or synthetic arrays. The
       report now counts a figure that is not a number as the worst, as the
       playback gate does.
     - The tests added at the ends of ``tests/cells/test_csm.py``,
       ``tests/cells/test_playback.py`` and ``tests/test_report.py``, among
       them
       ``test_csm_report_class_row_names_a_figure_that_is_not_a_number_in_either_order``.
   * - T7
     - The playback rows cache keyed on the deck and the code alone, so a
       model flipped to the other sense, or renamed cases, reused old rows.
     - serious
     - The key also takes the arc's sense and each case's name and final
       direction.
     - ``test_rows_cache_key_takes_the_sense_each_case_and_the_reaches`` of
       ``tests/cells/test_playback.py``.

Segment form and refined axes
-----------------------------

These rows come from building the segment form with refined current axes, and
restate findings 1 to 3 of the section "Review of the plan change after the
stacked-arc study" of *Design review of the plan* (rows G1 to G3, with the
figures of this build). A figure marked as a trial run comes from a run of the
working tree while the form was built, on the scripts of that trial, whose
code is not kept. The trial of the two forms is in *Release 2 method*, section
"Trial of the two forms".

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - A refinement floor taken from the table's largest current (95 nA for
       nand2_1's pull-up pfet at ss) hides the 25 to 57 nA misses that move
       the switching point of the slowest edge by 0.73 mV, about two
       allowances (finding 1).
     - serious
     - The floor is 1 nA, absolute (``refine.FLOOR``).
     - ``test_floor_stays_absolute_in_a_table_that_reaches_1_mA`` and
       ``test_split_just_inside_and_just_past_its_bound`` of
       ``tests/cells/test_refine.py``, and nand2_1 B→Y at ss in *CSM
       playback, release 2*.
   * - G2
     - The trial held no table3d segment (finding 2). Run on nand2_1 A→Y at
       ss, the rule of the plan splits nearly every interval of the switching
       device's three axes, because its current bends along the diagonals
       where Vgs nears the threshold and Vds nears zero, and a tensor grid
       splits an interval that misses anywhere. The table grew to 213 by 187
       by 192 points, 62 MB for its two end currents against 5 MB an arc and
       corner, and its playback took 464 s on two cores (trial run).
     - serious
     - A segment's second end draws the first end's current back less the
       leakage, so it stores one refined current and a leakage table on the
       capacitance lattice. A current table holds at most 750 000 values
       (3 MB). Past that, the intervals split in the order of row G3. Every
       written model now holds at most 5 MB (the MB column of *CSM playback,
       release 2*).
     - ``test_refinement_under_a_limit_stays_within_it_and_splits_the_marked_kink``,
       ``test_limit_just_met_and_just_past`` and
       ``test_worst_interval_is_split_first_under_a_limit_in_either_order`` of
       ``tests/cells/test_refine.py``, ``test_stacked_arc_is_cut_at_its_series_node``
       of ``tests/cells/test_csm.py``, and the MB column of *CSM playback,
       release 2*.
   * - G3
     - Under the limit, the worst intervals first went to the corners of the
       box, where Vds nears zero at any Vin, and nand2_1 A→Y at ss missed
       ramp_s6_l0_rise by 5.92 shares, with the tables' DC switching point
       2.1 mV below the cell's (trial run). Splitting the input's axis first
       left 2.88 shares (trial run).
     - serious
     - The intervals that the cell's DC path crosses while the output
       switches (an op sweep of the flattened cell over Vin in 1 mV, the
       output between 5 % and 95 % of the supply) are split first in every
       pass, and the others take what the limit leaves in the last pass,
       worst first. Where every split fits, the rule of the plan stands as it
       is. nand2_1 A→Y at ss then passed at 0.549, and every table3d arc of
       the sample with it. The DC path is not the slowest edge's own path, so
       the paths of those edges joined it (row H1), and the DC switching
       point judges the DC curve only, not the edges.
     - ``test_marks_fall_on_the_intervals_that_the_switching_path_crosses``,
       ``test_dc_path_of_nand2_1_runs_through_its_switching_point`` and
       ``test_dc_switching_point_of_the_tables_against_the_cell`` of
       ``tests/cells/test_csm.py``, ``test_marked_interval_goes_before_a_worse_one``
       of ``tests/cells/test_refine.py``, and the DC switch and ramp_s6_l0
       figures of *CSM playback, release 2*.
   * - G4
     - Capacitances taken as central differences over the 100 mV lattice
       steps average over a step. nand2_1 B→Y at tt missed the series node's
       coupling from the output by +10.9 aF (+32.5 % of itself) at Vin and
       Vout 0.9 V (trial run).
     - serious
     - Each capacitance is the slope of the charges over 1 mV on each side of
       its lattice point, from one extra sweep per coordinate and side.
     - ``test_port_matrix_of_known_linear_charges_against_a_hand_calculation``
       and ``test_stacked_arc_against_ac_at_one_bias`` of
       ``tests/cells/test_csm.py``, and the AC tables of *CSM playback,
       release 2*.
   * - G5
     - BSIM4 swaps drain and source where Vds changes sign, and the
       capacitances jump there. With both ports at 0.9 V at tt and both
       series nodes of nand3_1 C→Y at 0.7 V, the middle device's coupling
       dQ(a_109_47#)/dV(a_193_47#) is +212 aF 1 mV to one side and -15 aF at
       and past the point, so the table missed it by +226 aF (trial run).
     - serious
     - The slope is taken on the side that keeps the point's own mode, and a
       point whose Vds lies within 1 uV of zero counts as forward, as BSIM4
       runs it. A central slope over 5 mV on that side still missed by
       12 %, so the slopes are taken over 1 mV (row G4).
     - ``test_slope_is_taken_on_the_side_that_keeps_the_mode_of_the_point``
       and ``test_capacitances_jump_where_a_device_between_two_nodes_changes_mode``
       of ``tests/cells/test_csm.py``.
   * - G6
     - ngspice 45 starts spice3 gmin stepping with a line that the log check
       did not know, so a point that source stepping then solved failed its
       run, and a failed step held for one point was cleared by the next
       point's success.
     - serious
     - The log check follows the rungs that ngspice climbs for each point.
       A rung that fails and a later one that completes fail nothing, and a
       point left without a completed rung still fails.
     - The op tests of ``tests/test_ngspice.py`` on the real logs of
       ``tests/cases/ngspice_logs/``.
   * - G7
     - The budget did not keep the margin it claimed (finding 3).
     - serious
     - CI runs on a quiet machine after the session, held to a 45 minute
       budget. The times of this build's CI run are in *Release 2 method*,
       section "Time", and in the
       budget rows of signoff/pending.
     - The CI log's step times, and signoff/pending, rows
       ``release2:budget:*`` and ``review:Q1``.
   * - G8
     - The three-port form and the segment form cannot both stay.
     - serious
     - Both forms were run on refined axes over the three trial arcs
       (*Release 2 method*, section "Trial of the two forms"). The three-port
       form missed nand3_1 C→Y at 1.728 and held 47 to 65 MB a model. The
       segment form passed all three, at 4.33 MB at most, and is kept. The
       state, the free-node share and their tests are gone.
     - *Release 2 method*, section "Trial of the two forms".
   * - G9
     - A model whose port or node left its table stopped the playback bench
       with an error, and signoff counts a crash as no catch. With the
       transposed-axes fault on the segment form, nand3_1 A→Y's series node
       ran to -3842 V at tt, so the fault would have gone uncaught (a run of
       the fault's build on a copy of the project).
     - serious
     - A case whose port or node leaves its table fails, with its figures
       kept and the excursion named. The bench prints the count of such
       cases, which a spec row per cell holds to 0
       (``playback_CELL_tables``), and the rows cache is keyed on each
       table's reach. On the same copy the faulty nand3_1 models then gave a
       worst share of 3622 with all 366 cases outside their tables.
     - ``test_peak_outside_the_table_fails_the_case_and_keeps_its_figures``
       and ``test_rows_cache_key_takes_the_sense_each_case_and_the_reaches``
       of ``tests/cells/test_playback.py``, and signoff's faults check in CI.

Review of the segment form change
---------------------------------

One reviewer was given only the requirements of this issue, the plan and the
method notes of the change (the segment form, refined axes under a limit with
the DC path first, one-sided slopes, the leakage table and the copy of a
segment's current), and worked cases with short ngspice runs of the kit's
devices and cells. The figures of rows H1 to H6 are the reviewer's, from those
runs, unless a row names a test or a build.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - The DC path is not the slowest edge's path. At the slowest ss slew into
       0.5 fF, nand2_1 A→Y switches between Vin 0.702 and 0.841 V on a rising
       input and 0.619 and 0.762 V on a falling one, against 0.683 to 0.779 V
       on the DC path, and two Vin intervals outside the DC band miss the
       net current by up to 3.75 % at 50 mV. The intervals left over are
       ranked by their worst miss over the whole box, at node voltages the
       edges never reach.
     - serious
     - Partly fixed. Two transient runs of the flattened cell, a ramp at the
       slowest slew of the kit's index into its smallest load, rising and
       falling, join the DC path in marking the intervals split first. The
       leftover intervals are still ranked over the whole box, which no
       sample arc needs now. Ranking them by their miss along the paths is
       open.
     - ``test_slowest_edges_leave_the_dc_path_where_the_output_lags`` of
       ``tests/cells/test_csm.py``, and the ramp_s6_l0 rows of *CSM
       playback, release 2*.
   * - H2
     - BSIM4's capacitances step where a device's Vds changes sign, and for a
       device between two series nodes that step lies on the diagonal of its
       table. Between the lattice points next to it the interpolated coupling
       is wrong: for nand3_1 A→Y at tt with the series nodes at 0.02 and
       0.04 V, where its middle device runs on the slow edge, the table gives
       124.4 aF against 280.6 aF by AC (-55.7 %). The AC points hold the
       nodes at lattice points, on the diagonal, where the one-sided slope
       equals AC, so the gate does not see it. Adding 200 aF from a_193_47#
       to ground moved the 10 ps, 0.5 fF case by 0.19 of its allowance.
     - serious
     - Not fixed. The fix is a capacitance table whose coordinates put the
       step on an axis (a segment's Vds as an input), and an AC point between
       lattice points next to the diagonal. The miss is listed.
     - ``test_coupling_between_lattice_points_next_to_the_diagonal_against_ac``
       of ``tests/cells/test_csm.py``, a listed strict xfail, and
       signoff/pending, row ``review:H2``.
   * - H3
     - The side of the one-sided slope must be chosen per device and by its
       type: a pfet at Vds = 0 runs forward on its Vd < Vs side, and two
       fingers of opposite drain and source order run on opposite sides.
     - serious
     - Already so: each device's charges take their slope by the Vds that
       ngspice reports for it, signed for its type as BSIM4 runs it. Tests
       added for both cases.
     - ``test_fingers_of_opposite_order_each_take_their_own_side`` and
       ``test_pfet_fingers_of_opposite_order_against_ac_where_their_vds_is_zero``
       (a21oi_2's X4 and X7 at 1.0 V) of ``tests/cells/test_csm.py``.
   * - H4
     - mux2i_1's data arcs switch a device between Y and a series node in
       each network, so two table3d currents of 750 000 values each would
       hold 6 MB, past 5 MB an arc.
     - serious
     - The limit holds the table3d currents of an arc together, each taking
       its share.
     - ``test_table3d_currents_of_an_arc_share_the_limit`` of
       ``tests/cells/test_csm.py``. mux2i_1 is built in a later issue.
   * - H5
     - The copy of a segment's current to its two ends by F sources has no
       second simulation, and its sign is easy to get backwards.
     - minor
     - No fault. Every two-end segment's current is written through the
       copy, table2d and table3d alike, and nand2_1 B→Y's X3 is one.
     - ``test_python_integration_of_the_tables_against_the_subcircuit`` of
       ``tests/cells/test_csm.py``, 0.1 ps on nand2_1 B→Y at tt.
   * - H6
     - The CI lines for extraction and playback were extrapolated from the
       trial, not measured.
     - minor
     - Measured in this issue's CI run on 2 cores (*Release 2 method*,
       section "Time"). The table text is written with 4 significant digits.
     - The CI log, and signoff/pending, rows ``release2:budget:*``.


Two builds and the full library
-------------------------------

These rows come from splitting CI's sample from the full-library build and
from building the five flavours that the cells do not use. Row E4 is finding 4
of the section "Review of the plan change after the stacked-arc study" of
*Design review of the plan*.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E4
     - The rows of nfet_g5v0d10v5, pfet_g5v0d10v5 and nfet_01v8_lvt name
       tables that the sample never builds, so a report that fails on any
       row for a part it did not leave out fails in every CI run.
     - serious
     - ``eccap devices`` records its build in ``build/build.json``. Each
       left-out row names the build that measured it, and ``eccap report``
       and ``eccap holdout`` judge only the rows of the parts that their own
       build makes. A row of a part that both builds make may name either.
     - ``test_sample_report_passes_on_a_row_of_a_flavour_it_never_builds``,
       ``test_full_report_fails_on_a_stale_figure_of_a_flavour_only_it_builds``,
       ``test_full_report_fails_on_a_row_of_a_flavour_that_it_wrote`` and
       ``test_row_must_name_one_build_that_makes_its_part`` of
       ``tests/test_report.py``, and
       ``test_pending_rows_of_flavours_another_build_makes_are_not_judged``
       of ``tests/devices/test_holdout.py``.
   * - F1
     - Five flavours were left out by a hard-coded list whose figures came
       from an older commit, and three of them had met both lists of points
       off the grid there. No build judged them.
     - serious
     - The list is gone. Every table that a build makes is judged by the gate
       of points off the grid in that build, and one that misses is moved to
       ``build/devices/left_out/`` with its worst miss per quantity.
     - ``test_gate_moves_a_missing_table_aside_and_names_it`` and
       ``test_gate_reason_gives_the_worst_miss_of_each_quantity_in_either_order``
       of ``tests/devices/test_holdout.py``.
   * - F2
     - Near flat band the gate charge bends with Vgb, and a line between two
       body-bias levels 0.2 V apart missed Qg of nfet_01v8_lvt at tt by
       15.5 % of the floor (W 1.497 um, L 0.3194 um, Vgs -1.2815 V,
       Vbs -1.3945 V; 5.92 aC against 8.24 aC direct).
     - serious
     - The gate charge takes a Lagrange cubic through up to four levels
       whose windows hold the bias. On the tables of the first build of the
       five flavours, that point comes to 0.74 % and the other three Qg
       misses of nfet_01v8_lvt to 2.83 % or less.
     - ``test_charge_takes_a_cubic_across_levels`` of
       ``tests/devices/test_table.py``, and the full build's hold-out table.
   * - F3
     - The five flavours' tables took 2122 MiB at commit 4e9fa25 beside
       965 MiB of the two that the cells use, past the 2 GiB of tables.
     - serious
     - Each quantity is stored without loss as byte planes of the second
       difference of its float32 bit patterns, which deflate to 0.36 of the
       raw size against 0.66 for the plain array (nfet_01v8 at tt).
     - ``test_packed_values_come_back_to_the_bit`` and
       ``test_packed_smooth_table_deflates_smaller_than_plain_values`` of
       ``tests/devices/test_sweep.py``; the written total is checked by
       ``eccap holdout`` in each build.
   * - F4
     - The drawn list held no point in most ranges that the tables refuse,
       so a range that closes would be judged by nothing off the grid.
     - minor
     - Three more points are drawn in each L range refused when the list
       was extended, from a generator of their own so that the first 210
       points stay as they were.
     - ``test_points_of_the_refused_ranges_leave_the_first_draw_as_it_was``
       and ``test_draw_is_fixed_by_its_seed_and_lies_inside_the_table`` of
       ``tests/devices/test_holdout.py``.
   * - F5
     - The kit's model changes L bin 0.9 to 1.1 nm above each drawn edge, at
       tt and ss alike, so a grid length at an edge holds the lower bin's top
       while the interval above it belongs to the upper bin. At ss the jump is
       large (nfet_01v8_lvt, W 3 um, Vgs -0.625 V, Vds 0.975 V, Vbs -0.9 V:
       Qg per um 28.26 aC at L 0.181 um and -0.62 aC at 0.1811 um), so the
       length refinement refused nfet_01v8 at ss from 0.18 to 0.1975 um and
       from 0.25 to 0.28125 um, and adding lengths could not close it.
     - serious
     - Each inner edge has a second grid length 2 nm above it, in the upper
       bin. Interpolation in L takes the pair's middle as the edge, and the
       table refuses a length inside a pair by name. A drawn length lies on
       the kit's 5 nm grid, so none falls there. pfet_01v8_hvt keeps 0.51 um
       for its 0.5 um edge, where its model stops with "Pclm is not positive"
       at ss, and that edge has no pair. In a build of nfet_01v8 at ss on the
       study branch, the table refused only the pairs and met both lists.
     - ``test_length_pair_keeps_each_bin_to_itself`` and
       ``test_length_inside_a_pair_is_refused_by_name`` of
       ``tests/devices/test_table.py``, and the full build's grids and
       hold-out table.
   * - F6
     - The 5 V widths (0.45, 0.6, 0.9, 3 and 12 um) ignored the kit's W bin
       edges (nfet 0.75, 1, 3, 5 and 7 um), so three width intervals crossed
       an edge and the refinement never checked them. The models are
       continuous there but their slopes are not. nfet_g5v0d10v5 at tt,
       L 1.159 um, Vgs 1.27 V, Vds 2.14 V, Vbs -2.55 V has Id per um of
       2.48, 3.87 and 2.57 nA at W 3, 5 and 7 um, a peak between the grid
       widths 3 and 12 um, and the drawn point at W 3.301 um missed Id by
       8.2 %. Near flat band at ss Qg per um runs from 0 at W 0.6 um to
       -10.8 aC at W 1.0 um, and the drawn point at W 0.8322 um missed Qg by
       100.8 %.
     - serious
     - nfet_g5v0d10v5 takes a grid width at each inner W edge and a pair
       either side of 1.0 um. On the study branch this took the Qg miss at
       W 0.8322 um and ss to 21.4 % with the charges' cubic, and the table
       still misses (full build's rows). pfet_g5v0d10v5 keeps its old widths,
       because with the edge widths its length refinement ran past 34
       minutes a corner (row F7).
     - The full build's hold-out table, and signoff/pending rows
       ``release1:devices:nfet_g5v0d10v5:*``.
   * - F7
     - pfet_g5v0d10v5 at high \|Vds\| draws an impact-ionisation body current
       that the kit's binned alpha0 and beta0 terms switch on mid-bin and off
       near the L bin edges. At W 0.76 um, L 0.88 um and Vds -4.94 V the body
       current is 116 uA against 39 uA at the source, and at W 0.75 um it is
       9 nA. The drawn point at W 0.7999 um missed Id by 50 % at tt and 60 %
       at ss, and the length refinement refused L ranges at Vds 5.05 V. No
       small grid follows it.
     - serious
     - None yet. The table stays left out and listed with its measured miss.
       Storing the body current as a quantity of its own, or refusing the
       bias region where it flows, is the next step for this flavour.
     - signoff/pending rows ``release1:devices:pfet_g5v0d10v5:*``.
   * - F8
     - ngspice's gmin puts 1 pS across each junction whatever the device's
       size, so an off device's current per um goes as 1/W. The table took
       asinh of it linearly in 1/W, a geometric mean: pfet_g5v0d10v5 at
       W 1.416 um, L 1.0486 um, off at Vbs 3.025 V, gave 4.18 pA against
       4.97 pA direct, a 16 % miss.
     - minor
     - The junction part of the current is sized as a current and takes its
       asinh after.
     - ``test_a_leak_of_the_whole_device_is_exact_across_width`` of
       ``tests/devices/test_table.py``.
   * - F9
     - Between the top two body-bias levels of the 5 V nfet (0.1 and -0.4 V)
       the channel current misses by 5.6 % to 5.9 % at points whose every
       grid size is exact on the levels (W 0.52 um, Vbs -0.2 V, and
       W 1.34 um, Vbs 0 V). A cubic across levels for the channel took one
       point from 7.0 % to 5.8 % and a lower alignment current to 6.2 %, in
       study runs whose scripts are not kept.
     - serious
     - None yet. A body-bias level at -0.15 V would add about a thirteenth to
       the table. The table stays left out and listed.
     - signoff/pending rows ``release1:devices:nfet_g5v0d10v5:*``.
   * - F10
     - A gated term of the AC check that missed stopped the whole device
       step, so the full build's first run ended at pfet_01v8 at tt (dcdd
       from the stored charges +1.07 % at Vds -0.625 V) and the AC checks of
       the flavours after it did not run.
     - serious
     - A table whose gated term misses is left out by the build with that
       figure, like one that misses the points off the grid, and the other
       tables go on. Each gate keeps its own reason beside the moved table,
       and the row gives both in the order the build runs them.
     - ``test_a_table_that_fails_the_ac_check_is_left_out_and_the_rest_go_on``
       of ``tests/test_builds.py`` and
       ``test_reasons_of_both_gates_stand_together_in_their_order`` of
       ``tests/devices/test_holdout.py``.
   * - F11
     - The transposed-axes fault remade all three written nand3_1 models at
       tt (187 s) and signoff replayed them (390 s), most of the faults'
       680 s in CI of commit c4770d2.
     - minor
     - The fault remakes the written C->Y model only (``--written --pins
       C``). The other models are the build's, and their playback rows come
       from the copied cache.
     - ``test_clearing_the_written_models_of_one_pin_keeps_the_others`` of
       ``tests/cells/test_playback.py``, and signoff's faults check in CI.

Review of the device-table change
---------------------------------

One reviewer was given only the requirements of this issue, the plan and the
method note of the change (two builds, a cubic across body bias for every
charge, a second grid length above each inner L edge with the lengths between
refused, packed storage, the junction current sized before its asinh, the 5 V
nfet's widths on its W edges), and worked cases with short ngspice runs of the
kit's devices. The figures of rows D1 to D11 are the reviewer's, from those
runs, unless a row names a test or a build.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - pfet_g5v0d10v5 cannot share the nfet's width grid. Its W edges are
       0.75, 1, 3, 7 and 15 um, Id per um jumps 23.9 % at the 3.0 um edge at
       ss (L 0.5 um, \|Vgs\| 0.75 V, \|Vds\| 2.5 V), and at tt it peaks inside
       its 3 to 7 um bin (20.2, 73.4, 77.3, 19.1 and 16.0 nA per um at W 3.0,
       3.05, 3.1, 3.6 and 4.0 um), which no midpoint check finds.
     - serious
     - None in this change. pfet_g5v0d10v5 keeps its old widths and is left
       out by the gate (rows F7 and the pending rows). Its own width row
       with edge pairs, and a dense or refused 3.0 to 3.6 um band, is listed.
     - signoff/pending row ``review:D1``.
   * - D2
     - The model card that ngspice selects changes W bin 1.0 nm above each
       drawn W edge too, and the W pairs (0.548 and 0.552, 0.995 and
       1.005 um) straddle that switch. nfet_01v8 at ss, W 0.55 um, L 0.15 um,
       Vgs 0.45 V, Vds 0.9 V: Id jumps 14.5 % at the switch, so a width on
       the edge, which ngspice runs in the lower bin, is interpolated across
       the jump. pfet_01v8_hvt's W 1.0 um, the cells' width, jumps 0.85 % at
       ss (0.07 % or less at tt).
     - serious
     - None in this change. The cells' 1.0 um sits inside the size share at
       0.85 %. The W edges are to take the same rule as L (a grid width at
       the edge and 2 nm above it) once the cells' widths are kept off the
       grid in another way.
     - signoff/pending row ``review:D2``.
   * - D3
     - How a refused point off the grid counts is not said. Counted as a
       miss, it would remove pfet_01v8_hvt at ss; skipped, a table could pass
       on few points.
     - minor
     - A refused point is not a miss, and each refused range stands on
       signoff/pending with its own figure, so no release is cut while a
       range refuses. The report counts refused points per list, flavour and
       corner.
     - ``test_a_refused_size_goes_unjudged_and_any_other_refusal_fails`` of
       ``tests/devices/test_holdout.py``, and the hold-out table of
       *Device tables, release 1*.
   * - D4
     - A miss in one of the two tables that the cells read leaves the pin
       charge without a table at that corner, and nothing said what follows.
     - serious
     - The build fails, as the plan asks of an accuracy gate: ``eccap
       pincap`` and signoff's pin-charge benches cannot find the table and
       stop, and a check that cannot run is no pass.
     - ``test_missing_table_fails`` of ``tests/devices/test_table.py``.
   * - D5
     - The CI device line was 37 s inside its budget at commit ba2deda, and
       the pairs add three lengths at every width.
     - serious
     - Measured: in the full build on 8 cores, nfet_01v8 took 268 s at tt and
       272 s at ss, pfet_01v8_hvt 387 s and 499 s. The line is over its
       budget and stands on signoff/pending with CI's figure.
     - signoff/pending row ``review:C1`` and the CI log.
   * - D6
     - pfet_01v8_hvt at ss is refused from L 0.4455 to 0.6325 um at every
       width, while its model stops ("Pclm is not positive") only below
       W 0.46 um from L 0.4775 to 0.5025 um. W 0.47 to 0.548 um run at L 0.5
       and 0.502 um, and tt runs at W 0.45 um.
     - minor
     - None in this change. The range stands on signoff/pending with its
       figure. A refused rectangle in W and L is the fix.
     - signoff/pending row ``release1:devices:pfet_01v8_hvt:ss:L0.4455-0.6325``.
   * - D7
     - The note named the pairs of the 1.8 V flavours as 0.182, 0.252 and
       0.502 um, which is wrong for pfet_01v8_lvt (0.502 and 1.002 um), and
       called the 1 nm offset the kit's, while the reviewer found the same
       1.0 nm at every edge of every flavour and corner, in W too, which
       points at ngspice's bin selection.
     - minor
     - The note and the code's comment now say that the model card that
       ngspice selects changes bin, and give pfet_01v8_lvt's pairs. The pairs
       come from each flavour's own edges (``paired`` in
       ``eccap/devices/sweep.py``).
     - ``test_length_pair_keeps_each_bin_to_itself`` of
       ``tests/devices/test_table.py``.
   * - D8
     - Lengths inside a 2 nm pair are refused, and a drawn point of the list
       off the grid fell there (nfet_01v8, L 0.5016 um).
     - minor
     - No change. A drawn L lies on the kit's 5 nm grid, and inside a pair
       the table would extrapolate the lower bin by up to 1 nm.
     - ``test_length_inside_a_pair_is_refused_by_name`` of
       ``tests/devices/test_table.py``.
   * - D9
     - A row of a flavour that both builds make names one build, and the
       other build's report might fail it.
     - minor
     - A report accepts a row that names either build that makes the part,
       and compares its figures with its own, which the same code gives.
     - ``test_a_row_of_a_sample_flavour_may_name_either_build`` of
       ``tests/test_report.py``.
   * - D10
     - The size budget was not shown to be met, and lossless packing needs
       modular differences and NaN padding kept.
     - minor
     - Measured in the full build (*Device tables, release 1*). The
       differences are uint32, which wrap, and the round trip is bit-exact
       on values with sign changes, NaN padding and infinities.
     - ``test_packed_values_come_back_to_the_bit`` of
       ``tests/devices/test_sweep.py``, and ``eccap holdout``'s budget check.
   * - D11
     - The note said only the gate charge takes the cubic, left out the
       junction current's sizing, and gave one width row for both 5 V
       flavours.
     - minor
     - The note now gives each of them.
     - *Release 1 method*, section "Device tables". No test reads it.

NLDM tables and Liberty
-----------------------

These rows come from building the NLDM tables, the Liberty writer and the
mapping on the sample build of commit e38ea2f, whose CSMs CI made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - One ``tran`` a point is too slow for the NLDM budget. ngspice reads
       every table file of a model again at each ``tran``: 0.82 s of the
       0.95 s that one point of nand2_1 A->Y at tt took, and a table3d arc
       needs 85 points or more an edge. One ``tran`` with an instance of the
       model per point was slower still: seven instances took 19.4 s against
       1.0 s for one. These decks were run outside the build, on one core.
     - serious
     - A session is one ``tran`` of one instance, which plays its points one
       window after another. A hold before each window forces the output and
       every series node to its DC start through switches and attaches that
       window's load. The 49 grid points of nand2_1 A->Y at tt took 23.9 s in
       one session on one core, run outside the build, where 49 runs of their
       own at the 0.95 s that one took would need about 46 s.
     - ``test_points_in_one_tran_equal_each_point_alone`` of
       ``tests/library/test_nldm.py``, on nand2_1 B->Y, whose series node is
       held by leakage while B is off, at both edges within 0.02 ps.
   * - N2
     - A window whose ramp began as the forcing ended opened with the series
       node of nand2_1 A->Y at ss 1.7 mV from its DC start, where a ``tran``
       of its own has 50 ps after its operating point.
     - minor
     - The forcing ends 50 ps before the ramp. A window that opens more than
       10 mV from the DC start fails its point.
     - ``test_points_in_one_tran_equal_each_point_alone``.
   * - N3
     - A fixed tail of four of the corner's largest slews (6 ns at tt) put
       most of a window's steps where the output had settled, and a larger
       longest step let ngspice merge the input's breakpoints and take up to
       26 Newton iterations a step.
     - minor
     - Each window's tail follows its load and the model's drive current,
       with the longest step fixed at 1/2000 of the full tail, and a point
       whose output misses a threshold is run again with the full tail. The
       49 points of nand2_1 A->Y at tt took 15.6 s against 22.0 s with fixed
       tails, in decks written by a script and run by ngspice outside the build.
     - ``test_session_and_python_integration_agree`` and
       ``test_a_short_tail_that_misses_a_crossing_is_run_again_in_full`` of
       ``tests/library/test_nldm.py``.
   * - N4
     - Splitting every interval that held a missed cell in the first pass
       spent the 15 values of an index on cells that the later passes would
       not have needed. Some arcs were left with no room where they still
       missed.
     - minor
     - Each pass splits the worst cells first, and each index may take only
       its share of the room left over the passes left.
     - ``test_each_pass_takes_its_share_of_the_room_left`` and
       ``test_the_worst_interval_is_split_first_when_the_index_is_full``.
   * - N5
     - A step in the values never converges, because each split leaves a
       part that misses by as much.
     - minor
     - Refinement stops when the parts of the last pass's worst cell still
       miss by 0.9 of its error, and the table is left out with its figure.
     - ``test_a_step_in_the_values_stops_the_splitting``.
   * - N6
     - The four runs at the middles of each missed cell's edges, which choose
       the index to split, were a tenth of an arc's runs.
     - minor
     - Where the index has a neighbouring value, the parabola through the
       edge's ends and that value gives the miss with no run.
     - ``test_the_edge_misses_come_from_a_parabola_where_an_index_has_neighbours``.
   * - N7
     - The table3d arcs of nand2_1 and nand3_1 at ss miss their allowance
       after four passes at 15 values an index (1.04 to 1.60 of it). Their
       worst playback shares leave 0.36 to 0.4 of the bound. The two cells are
       then dont_use in both Liberty files, and the sample library holds no
       usable two-input gate, so Yosys cannot map the design.
     - serious
     - None yet. The tables are left out with their figures, and the mapping
       failure stands on signoff/pending.
     - signoff/pending, rows ``release2:nldm:*`` and ``release2:mapping:*``.
   * - N8
     - Yosys keeps a converted copy of each Liberty keyed by its path, so a
       Liberty rebuilt in place was mapped with its old cells.
     - minor
     - The mapping script turns that cache off (``libcache -scl -disable``).
     - ``tests/paths/test_mapping.py``, which maps a rewritten Liberty.
   * - N9
     - OpenSTA reads an unknown library attribute without a warning, so a
       golden test planted with one would pass.
     - minor
     - The test's planted warning is an index value out of order, which
       OpenSTA reports.
     - ``test_a_warning_fails`` of ``tests/sta/test_golden.py``.
   * - N10
     - ABC stops ("Assertion 'Delay > 0' failed") on a library whose tables
       have two loads, because it takes a delay slope between the first and
       the second-to-last load point.
     - minor
     - No change. Our tables start from the kit's seven loads. The test
       libraries have three.
     - ``tests/cases/liberty/``.
   * - N11
     - The NLDM tables of the sample took about 15 minutes of CI's hour on 2
       cores, against 5 minutes for them and the Liberty. With them CI of
       commit 9a76fea ran past 60 minutes.
     - serious
     - None yet. CI runs ``make ci``, the sample without its NLDM tables,
       Liberty and mapping, and signoff's sample variant judges the committed
       Liberty of ``liberty/``. The full build makes and judges its own and
       holds it to the committed one. The fault pf_as_ff runs in the full
       variant only.
     - signoff/pending, rows ``release2:budget:nldm_in_ci`` and
       ``faults:pf_as_ff:ci``.

   * - N12
     - A receiver whose input is coupled to its own fast output draws its
       Miller charge before the driver's 50 % point on one edge and after it
       on the other. The Liberty gives each input one capacitance per edge,
       the charge between settled states (8.99 fF for clkinv_4 A at tt in
       the committed Liberty), so a driver that feeds several clkinv_4
       inputs is timed with the wrong load. Issue 28 reports a seven-stage
       path of clkinv_4, nand3_1 and nand2_1 stages, each nand driving four
       clkinv_4 inputs, timed by OpenSTA on the committed Liberty and run in
       ngspice on the kit's netlists: -11.1 % for a rising input and +12.7 %
       for a falling one at tt, and -8.3 % and +12.5 % at ss. At tt, nand3_1
       B->Y alone into those four inputs and 5 fF was +26 % for the falling
       output and -11 % for the rising one, and within 0.4 % into a plain
       41 fF capacitor. The decks of that run are not committed, and its runs
       were not repeated here.
     - serious
     - None yet. Issue 28 found that one value per edge does not mend it:
       with the kit's own clkinv_4 figures (10.90 fF rise, 9.54 fF fall) the
       same path was off by +3.3 % and +18.1 %. The NLDM runs and signoff's
       arcs load each cell with a plain capacitor, and the pin charge is
       judged as settled charge, so none of them sees it. The path check
       that would see it is not built.
     - signoff/pending, row ``release2:timed_paths``. No committed test
       covers it yet.
