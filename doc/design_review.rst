Design review
=============

The plan was reviewed before any design work by reviewers who saw only the brief and the plan, and later changes were reviewed the same way. Each row below is a failing case that held, with its fix and the test or run that covers it. A row whose part is not built yet names the release that must cover it, and its case stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Enable sense inverted on ebufn_4. The replay bench would stop before printing the swing and the enabled tables would become zero, so the fault would be caught by a crash.
     - serious
     - The swing comes from its own transistor-only bench, ``arcs_CELL``, which exits non-zero only when ngspice fails. A singular two-pair system marks the arc not extractable and the build goes on.
     - ``test_identical_waveforms_are_not_extractable``, ``test_one_singular_point_is_named``. The ebufn_4 fault entry comes with ebufn_4 (pending ``fault:enable_inverted``).
   * - One arc misses at one corner, and the cell's worst-of figure fails or puts the whole row on the pending list.
     - serious
     - Left-out arcs are listed by name, ``left_out:CELL/ARC/EDGE/CORNER``, built into ``CELL.left_out.sp`` instead of the library, replayed for the record, and not judged.
     - ``test_listed_arc_goes_to_the_left_out_library``, ``test_read_left_out_rows``; the ``left_out`` rows of ``signoff/pending``.
   * - buf_8 on a line with TD set by max_capacitance gives a bound of 230 ps against a 90 ps delay, and on nor2_8 B the first step lands next to the 50 percent threshold.
     - serious
     - TD is the driver's own 20 to 80 percent time under R_fix, lines are judged at the receiver, and Z0 moves by powers of 1.1 until the predicted far-end step clears every threshold by 10 percent of VDD.
     - ``test_far_step_rise_just_inside_and_just_outside``, ``test_z0_search_moves_off_a_threshold``
   * - A one-pair method that misses keeps its row on the pending list, so Release 2 could never be cut.
     - serious
     - Such rows get ``out_of_reach`` with three attempts' records before the release.
     - Release 2 (``signoff run --release``); not built yet.
   * - At slow input slews a table that starts 50 ps before the input's midpoint already holds the edge.
     - serious
     - Every table starts at the input ramp's own start less 20 ps, and the settling error covers the lead-in and the last tenth.
     - ``test_table_starting_mid_edge_fails_settling``; the slowest index_1 run is Release 3.
   * - Linear interpolation between the kit's grid points misses the bound in 64 of 162 tables.
     - serious
     - The bound is split 0.6 at a grid point and 0.4 between points, and points are added until every midpoint holds.
     - Release 3 grid run; not built yet.
   * - CharLib in CI needs about 14 CPU hours.
     - serious
     - CharLib runs outside CI, and its report says so with its command and commit.
     - Release 3; not built yet.
   * - Resistor loads at 4 R_fix on nor2_8 B settle short of the far threshold, because the pull-down is five times the pull-up.
     - serious
     - Resistor and rc loads are scaled from R_weak, the weaker side's resistance.
     - ``test_nor2_8_b_five_to_one_passes_with_r_weak``, ``test_plan_refuses_resistor_short_of_far_threshold``
   * - The doubled-length fault with a cache keyed on the deck text alone hits the clean entry.
     - serious
     - The key covers every included file except the kit model library, the ``.spiceinit``, the ngspice version and the kit's version record.
     - ``test_changed_included_file_misses``, ``test_kit_library_stands_for_its_version_record``; the fault entry itself is pending (``fault:length_doubled``).
   * - A delay of -485 ps gets a 2 ps bound instead of 24 ps.
     - minor
     - The bound uses the magnitude of the transistor time.
     - ``test_ratio_negative_reference_uses_magnitude``
   * - Fixtures resampled one by one lose their shared time points.
     - minor
     - Every waveform of an edge is resampled onto one grid chosen from all of them.
     - ``test_round_trip``, ``test_writer_refuses_fixtures_on_two_time_bases``
   * - One current sign for both B-sources makes the pull-down source 2.1 mA into the pin.
     - minor
     - The pull-down sinks with the IBIS sign, and the pull-up sources its VDD-referenced table into the pin.
     - ``test_settled_level_on_a_resistor`` (both signs flipped by hand in the test land on the wrong side)
   * - C_comp written as Im(Y) is too large by ω.
     - minor
     - C_comp is Im(Y)/ω.
     - ``test_c_comp_by_ac_matches_a_charge_ramp`` (5.097 fF by AC and by a ±50 mV ramp on buf_8 at tt)
   * - 160 non-linear fits per build had no budget.
     - minor
     - The fits are cached by the IBIS file's hash and the first fit is timed.
     - Release 2; not built yet.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The AC C_comp misses the slew bound on buf_8 at tt, and the third-fixture value was offered instead.
     - serious
     - None yet. We measured both. The third-fixture fit gives 17.3 fF against 7.6 fF by AC on buf_8 at tt, and its replay is worse on both edges (see the results), so Release 1 keeps the AC value and buf_8 A rise stands left out at every corner.
     - ``doc/results.md``; the ``left_out:buf_8/A/rise`` rows
   * - A cell left out at one corner puts its spec rows, which cover all five corners, on the pending list, and a later regression at another corner passes CI.
     - serious
     - A spec row of a built cell may stand only while the cell is left out whole at some corner, and never the swing row. CI then runs ``python3 -m wavestc left-out``, which judges every edge at every corner from the bench records and fails on an unlisted miss. buf_8 is the case now: left out whole at tt_125C_1v80, with its two-pair rows listed and the other four corners judged edge by edge.
     - ``test_project_list_holds_no_unexplained_gate``, ``test_gate_may_not_stand_when_one_edge_is_out``, ``test_unlisted_miss_is_a_problem``, ``test_listed_edge_that_passes_must_go``
   * - Leaving one side state or edge out of a Liberty file makes the default arc too fast or drops paths in OpenSTA.
     - serious
     - A cell with any edge or side state left out at a corner is left out of that corner's Liberty file whole, and listed by name.
     - Release 3; the rule is in ``doc/design.md`` and the case in ``signoff/pending`` (``liberty:whole_cell_left_out``).
   * - ebufn_4's single IBIS C_comp must serve an enabled and a disabled driver.
     - serious
     - Every ebufn_4 model uses the TE_B = 1 capacitance as C_comp, and C_pin stays 0.
     - With ebufn_4; the rule is in ``doc/design.md`` and the case in ``signoff/pending`` (``ebufn_4:c_comp_driver_off``).
