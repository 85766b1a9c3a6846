Design review
=============

The plan was reviewed before any design work by reviewers who saw only the brief and the plan. A second review of the plan came with the first issue. The Release 1 changes had a third review and their late changes a fourth, each by a reviewer who saw only the brief, the plan and the design note. Each row below is a failing case that held, with its fix and the test or run that covers it. A row whose part is not built yet names the release that must cover it, and its case stands in ``signoff/pending``.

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
     - Such rows were to get ``out_of_reach`` with three attempts' records before the release. The review of the Release 2 plan (finding 21) replaced this with stretch rows in the locked specification.
     - The locked stretch rows, and the ``one_pair`` rows with their list check (``tests/test_one_pair_rows.py``).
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
     - ``test_settled_level_on_a_resistor`` (each sign flipped by editing the rendered deck in the test lands on the wrong side)
   * - C_comp written as Im(Y) is too large by ω.
     - minor
     - C_comp is Im(Y)/ω.
     - ``test_c_comp_by_ac_matches_a_charge_ramp`` (5.097 fF by AC and by a ±50 mV ramp on buf_8 at tt)
   * - 160 non-linear fits per build had no budget.
     - minor
     - The fits are cached by the IBIS file's hash and the first fit is timed.
     - ``test_fit_cache_keys_on_the_file``, ``test_fit_cache_keeps_a_failed_fit``; ``make bench`` prints the one-pair CPU of each cell's costliest edge at every corner and fails past 2 s.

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
     - The suggested fixture was measured and failed: fitted on R_fix to VDD/2, C_comp came out at 17.3 fF against 7.6 fF by AC, and the replay got worse on both edges. Release 1 now fits C_comp on a light fixture, 30 R_fix to VDD/2, by its 50 percent and 20 to 80 percent times on both edges (see the third review).
     - ``doc/results.md`` (both values and their replays on buf_8 at tt); ``test_fit_c_comp_recovers_a_known_value``
   * - A cell left out at one corner puts its spec rows, which cover all five corners, on the pending list, and a later regression at another corner passes CI.
     - serious
     - A spec row of a built cell may stand only while the cell is left out whole at some corner, and never the swing row. CI then runs ``python3 -m wavestc left-out``, which judges every edge at every corner from the bench records and fails on an unlisted miss. The revised specification of the Release 2 review (finding 22) gives each corner its own delay and slew rows, so only the rows of the corner where the cell is left out whole stand.
     - ``test_project_list_holds_no_unexplained_gate``, ``test_row_of_a_corner_with_a_released_edge_is_refused``, ``test_unlisted_miss_is_a_problem``, ``test_listed_edge_that_passes_must_go``
   * - Leaving one side state or edge out of a Liberty file makes the default arc too fast or drops paths in OpenSTA.
     - serious
     - A cell with any edge or side state left out at a corner is left out of that corner's Liberty file whole, and listed by name.
     - Release 3; the rule is in ``doc/design.md`` and the case in ``signoff/pending`` (``liberty:whole_cell_left_out``).
   * - ebufn_4's single IBIS C_comp must serve an enabled and a disabled driver.
     - serious
     - The suggested fix, the TE_B = 1 value in every model, was wrong (third review, first row). Each arc is its own IBIS model, so the A arc keeps its enabled, fitted C_comp, and the driver-off value goes on the TE_B models and the Liberty ``Z`` pin.
     - With ebufn_4; the rule is in ``doc/design.md`` and the case in ``signoff/pending`` (``ebufn_4:c_comp_driver_off``).

Third review, of the Release 1 changes
--------------------------------------

A reviewer who saw only the brief, the plan and ``doc/design.md`` worked these cases with a replica of the chain in ngspice, at tt only.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ebufn_4 with the TE_B = 1 capacitance (5.77 fF) on its A arc model: the replica's worst ratios rise from 1.91 and 2.60 to 2.98 and 6.34, because the enabled driver measures 4.0 fF.
     - serious
     - The driver-off value goes on the TE_B models and the Liberty ``Z`` pin, measured at both A levels and the larger taken. The A arc keeps its own fitted C_comp.
     - With ebufn_4 (``ebufn_4:c_comp_driver_off`` in ``signoff/pending``).
   * - buf_8 at tt misses on light loads with the AC mean of 7.6 fF, and a fixture of R_fix to VDD/2 is as heavy as the fit fixtures, so its fit follows the model's residual and not C_comp.
     - serious
     - C_comp is fitted on a light fixture to VDD/2 (the R_fix to VDD/2 copies are gone), first 30 R_fix and then 30 R_weak (fourth review). On buf_8 at tt it gives 4.6 fF, and both edges then pass.
     - ``doc/results.md``; ``test_fit_c_comp_recovers_a_known_value``
   * - nor2_8 B rise misses at every C_comp, its delay and slew errors moving apart, so the Release 3 rule would drop nor2_8 from whole Liberty files and break the timed paths.
     - serious
     - None in Release 1, where the edge stands left out by name. Before Release 3 a wider bound for the stacked pull-up class must be claimed with its measured reason, or the model extended, and the Yosys design and timed paths kept off cells that may drop out.
     - Release 3 (``liberty:whole_cell_left_out`` in ``signoff/pending``).
   * - The Z0 search moves nor2_8's 1 R_fix line up to 2.6 to 3.1 R_fix, next to the 3 R_fix line, and the falling edge then rings back to 68 to 83 percent of VDD, crossing thresholds again. The check looks at the first step only.
     - serious
     - Not fixed in Release 1. The check should hold over the whole far-end waveform, one crossing per threshold and 10 percent clear afterwards.
     - Closed by the first-crossing rule of the line-load change (last section): the ringback is recorded with each point and not refused. ``test_ringing_line_gives_the_first_crossings``, ``test_line_step_and_ringback``
   * - Characterisation grows with the arcs: about 190 s for a21oi_4 and 250 s for mux2i_2 per corner, 47 CPU minutes for the six cells, against 10 in the plan.
     - serious
     - The budget is restated in ``doc/design.md`` from our runs of buf_8 and nor2_8, and CI on 2 cores took 32 minutes for the two cells. The other four cells must be timed before they join CI.
     - ``make bench``; the CI log
   * - The settling windows rest on single table rows, because the resampler adds none where the waveform is flat.
     - minor
     - The resampler seeds six evenly spaced rows in the lead-in and five in the last tenth.
     - ``test_resample_edge_keeps_rows_in_both_settling_windows``, ``test_written_waveforms_keep_settling_rows``
   * - A rule that keeps every spec row of a built cell off the pending list would block the one-pair rows of Release 2.
     - minor
     - The rule covers only the two-pair and swing rows.
     - ``test_one_pair_rows_and_unbuilt_cells_may_stand``
   * - Left-out rows are never re-checked, so an arc that starts to pass stays out.
     - minor
     - ``python3 -m wavestc left-out`` runs in CI after signoff and fails on a listed edge that now passes, and on an unlisted miss.
     - ``test_listed_edge_that_passes_must_go``, ``test_unlisted_miss_is_a_problem``

Fourth review, of the late Release 1 changes
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A light fixture of 30 R_fix is a replay load on nor2_8: with the pull-down 4.5 to 6 times the pull-up, it lands within 3 to 5 percent of the 10 R_weak resistor load at three corners, so the fit has seen that point.
     - serious
     - The light fixture is 30 R_weak, three times the lightest replay load, and the load generator refuses a replay load within a factor of two of a fit fixture with the same end voltage.
     - ``test_light_fixture_of_30_r_fix_is_a_replay_load_on_a_five_to_one_cell``, ``test_light_fixture_of_30_r_weak_leaves_every_load_unseen``, ``test_unseen_check_just_inside_and_just_outside``
   * - The move from the AC mean to a fitted C_comp was made after seeing the AC mean miss on the replay loads, which the plan forbids.
     - minor
     - Stated plainly in ``doc/design.md``. The fit itself uses fixture data only, and the AC against fit comparison on the replay loads is reported as a result.
     - ``doc/results.md``
   * - ``pwl()`` in a B-source extrapolates in time as well, so Ku and Kd would drift through buf_8's 55 ns rc window.
     - minor
     - Already handled in the code, which puts an end knot a second beyond each end of the table with the end value. The design note now says so.
     - ``test_coefficient_table_holds_flat_ends``
   * - A two-pair spec row on the pending list is an accuracy gate on the list of unmet figures, which the brief forbids, and the left-out check re-judges ratios that signoff checks.
     - serious
     - Not fixed in the rule. The first issue allows the row where the cell is left out whole at a corner, and the locked specification has no per-corner row. After the light-fixture fit no cell is left out whole at any corner, so no two-pair row stands in ``signoff/pending`` and signoff gates both cells at every corner. The rule stays for the case, and the conflict is named in the closing note of the first issue.
     - ``test_project_list_holds_no_unexplained_gate``; the pending list of commit 49f4e93
   * - The LC ladder in place of LTRA held: on a 20 ps line of 600 and 1800 Ω into 5 fF, the 50 percent and 20 to 80 percent times agreed with LTRA within 0.02 ps.
     - none
     - None needed.
     - the reviewer's run

Review of the revised plan (split decks)
----------------------------------------

The revised sections of the plan (split decks, transistor-half cache, one-corner fault builds, time-step rule, ringback check, budgets, the Release 3 netlist) had one review by a reviewer who saw only the brief and the plan. The split decks issue builds them for buf_8 and nor2_8.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ringback rule on the 3 R_fix line, buf_8 falling at tt: the far end rings back through mid-rail (-1.44, +1.19, -0.96 V), so no Z0 in the search passes and every bench would exit non-zero.
     - serious
     - The ringback rule is dropped. The first far-end step must clear every threshold by 10 percent of VDD, delay and slew are taken at the first crossings, and the ringback is recorded with the point.
     - ``test_ringing_line_gives_the_first_crossings``, ``test_line_step_and_ringback``; the line notes of every replay bench
   * - The mA fault on nor2_8 at tt: loads planned from the IBIS file under test move R_weak from 2037 to 428 Ω, every line is predicted to ring, and the bench exits before it prints settling.
     - serious
     - Loads are planned from the transistor side alone (an I-V deck and the R_fix V-t decks of the ``signoff`` netlist, cached with the transistor halves), and the settling figure is printed before any load is planned.
     - ``test_load_plan_reads_no_model_file``, ``test_changed_model_deck_leaves_the_transistor_entry``; the ``[[fault]]`` entry ``pullup_milliamps_buf_8``, caught by ``spec:buf_8_two_pair_settling`` at 0.999
   * - Halving the step at ngspice's default reltol moves the figures by 10 to 30 fs whatever the step, so a 0.02 ps halving test passes by chance.
     - serious
     - ``reltol=1e-4`` in every transient that feeds a figure, and a step limit for which halving moves no table time and no model-minus-transistor time by more than 0.02 ps. The rc window became 4 R_weak·C at 1/10000 of the window, because 12 R_weak·C at 1/5000 moved buf_8's rc delay by 0.38 ps.
     - ``make bench`` (halving of buf_8 at tt_025C_1v80 and nor2_8 at ss_100C_1v60, in ``doc/results.md``); ``tests/test_convergence.py``
   * - The C_comp fit at 20 to 40 s per arc and corner, with the rest of the plan's figures, leaves no room in a 60 minute CI run.
     - serious
     - Characterisation is split into small decks with the kit files included directly, and the fit integrates the one-node model with numpy, stepping every trial value at once. Each part has its own CPU figure in ``make bench``.
     - ``make bench`` and the 2-core ``.ci/run`` timing in ``doc/results.md``; ``test_fit_costs_under_a_second_of_cpu``
   * - The extracted netlist chosen in Release 3 would become the replay reference while characterisation reads the plain one.
     - serious
     - One netlist for the whole chain, the plain kit netlist that ``signoff`` supplies. The load plan already reads the ``signoff`` netlist.
     - Release 3 (``liberty:release_3`` in ``signoff/pending``).
   * - The ``signoff`` header lies under each run's own folder, so a key that holds include paths never matches a fault's run.
     - minor
     - Include paths other than kit files are left out of the key, and the header and netlist enter it by content. Kit files enter by path, and the kit's version record stands for their content.
     - ``test_same_deck_under_two_folders_hits_one_entry``, ``test_changed_netlist_under_one_path_misses``, ``test_kit_files_enter_the_key_by_path``

Review of the split decks build
-------------------------------

A reviewer who saw the brief, the plan and the commit that builds the split decks (44fb51e) worked cases through the code and through ngspice in a scratch copy, on buf_8 and nor2_8. The cache across two folders, the load plan's independence from the model, the replay windows at all five corners and the swapped-waveform fault held.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The line check asks only that the predicted first far-end step lie 10 percent of VDD from each threshold, so a step between two thresholds passes. buf_8 A rise on line_z1 at tt_125C_1v80 takes 582 Ω with a predicted step of 0.687 VDD, and its 80 percent crossing comes after a reflection. The prediction ran 0.09 to 0.13 VDD above the simulated step.
     - serious
     - The step must pass the last threshold by 10 percent of VDD, the Z0 search goes upwards only, and the transistor half of every line is measured (line-load change, last section).
     - ``test_line_step_between_thresholds_is_refused`` (no longer a listed miss), ``test_far_step_rise_just_inside_and_just_outside``
   * - In ``signoff run --only faults`` the fault started with the clean spec rows, so the fault's copy held no replay decks and reran the transistor halves of the four untouched corners (about 330 s of CPU), over the 3 minute figure for a fault.
     - minor
     - None. In the full ``signoff run`` that CI makes, the fault took 12 s on 2 cores and 10 s on 8 cores, because its copy carried every transistor half. Filling the cache through ``signoff sim`` before a run of the faults alone would remove it.
     - the ``.ci/run`` logs of commits bc0c3a3 (2 cores) and 80ed4c7 (8 cores)
   * - The design note pointed at halving figures that ``doc/results.md`` did not hold, and CI does not run the halving.
     - minor
     - The halving figures of ``make bench`` are in ``doc/results.md`` with their run, which says that CI does not run them.
     - ``doc/results.md``

Review of the line-load change
------------------------------

The line rule had two design reviews, each by a reviewer who saw only the brief, the plan and the rule as text, and who worked cases in ngspice on buf_8 and nor2_8. The first review read the rule of commit 93f9ee6, which kept Z0 at 1 and 3 times R_fix, raised Z0 when the transistor's measured step fell short, and ended the step where the far end first moved less than 10 percent of VDD in one TD. The mA fault and the 1.1^20 cap held, and no ladder ripple or window end was read as ringback.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The driver's kick against the edge (buf_8 rise at tt dips to -0.085 VDD, nor2_8 fall at ss kicks +0.247 VDD) read as the arrival if a departure in either direction counts, which gives a step of -0.02 VDD and four raises.
     - serious
     - Already held in the code, which takes the first crossing in the direction of the edge. The design note now says so.
     - ``test_line_step_ignores_a_kick_against_the_edge``
   * - The end-of-step rule passes buf_8 rise at tt on 854 Ω. It reads 0.913 VDD at 188.9 ps, after the reflection arrives at 177.2 ps, and the reflection moves the 80 percent crossing 3.0 ps later than the first wave alone.
     - moderate
     - The step is the far end's level two TD after its arrival and must clear the last threshold by 10 percent of VDD.
     - ``test_line_step_and_ringback``, ``test_line_step_window_just_long_and_just_short``; the line notes of every replay bench
   * - Raising Z0 makes the two lines one load. nor2_8 rise lands at 2632 Ω for the 1 times line against 2287 Ω for the 3 times line at tt, with far-end 50 and 80 percent times within 0.1 to 1.1 ps of each other.
     - moderate
     - Z0 is fixed from the I-V at 1 and 3 times one base, and TD, not Z0, is lengthened where the first wave needs more time. The reviewer's rule to refuse a line whose capacitance is under twice the receiver's is not taken, because the reviewer's one-section stand-in still differed from the ladder by 1.6 to 3.2 ps, so such a line still times as a line.
     - ``test_line_base_takes_the_larger_floor``, ``test_plan_values``
   * - The Z0 raise assumes a weak driver, but the step is short because it has no time. At ff a raise from 612 to 673 Ω moved buf_8's step from 0.899 to 0.898 VDD.
     - minor
     - TD is planned from the first wave with no reflection, with 1.1 of headroom, and lengthened by 1.1 if the measured step is still short. A round that moves the step by less than 0.1 percent of VDD stops the bench.
     - ``test_line_time_against_hand_calculation``, ``test_first_wave_matches_the_line_before_its_reflection``
   * - With a seed exactly on the ramp start, the fifth lead-in row counts only through an exact tie of times written with 6 digits.
     - minor
     - None needed. The writer keeps 8 digits, and the settling window takes a 1 fs tolerance, far above the rounding of 8 digits at these times.
     - ``test_written_waveforms_keep_settling_rows``, whose lead-in ends on a sample

The second review read the rule of commit 4dd8c77: Z0 at 1 and 3 times the switching side's own resistance, TD at least the driver's 20 to 80 percent time under R_fix and otherwise from the first wave, and the step read two TD after the arrival. It found no fault in the first wave's copy (within 1 ps of the line at 20 and 50 percent in 12 cases), the lengthening loop (it converged in two and three rounds) or the separation of the two lines.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Until its reflection returns a line is a resistor of Z0 to the starting rail, the fit fixtures' own topology. Every nor2_8 fall line and both matched buf_8 lines were 0.58 to 1.96 R_fix, inside the factor of two that the plan refuses, and the rule let them through because a line ends at the far rail.
     - serious
     - The base of Z0 is the larger of 2.5 R_fix and twice the switching side's resistance, and the load generator checks each line as a resistor to its starting rail against the fixtures.
     - ``test_line_base_takes_the_larger_floor``, ``test_line_that_a_fixture_has_seen_is_refused``
   * - The kick against the edge is a wave that starts 40 to 110 ps before the arrival, and its reflection reaches the far end during the edge. On buf_8 fall at 1 times at ss it moved the transistor's slew by 7.8 ps, 2.1 times the bound, against the copy with no reflection.
     - serious
     - Not fixed. The reflection of the kick is part of the first step on both halves, and the rule guards against the round-trip jump, not against every reflection. A probe at commit c0bf4bf against a copy at the final TD found slew moves of up to 1.2 times the bound (nor2_8 B fall on line_z3 at ss_100C_1v60). Starting the window at the kick would make TD up to 111 ps, longer than the driver's own delay. The design note states it.
     - the probe, in ``doc/results.md``
   * - On the matched line the last threshold falls in the driver's tail. On buf_8 fall at ss a 1 percent level error moved the 80 percent crossing by 2.93 ps, 0.79 of the bound.
     - moderate
     - The base of at least twice the switching side's resistance makes the step overshoot (the reviewer's 3 times lines moved 0.14 to 0.48 ps per percent).
     - ``test_line_base_takes_the_larger_floor``
   * - The TD floor of the 20 to 80 percent time under R_fix set TD 2 to 3 times longer than the first wave needs on falling edges (62.8 against 20.4 ps on buf_8 fall at ss), loosening the delay bound.
     - moderate
     - TD comes from the first wave alone, and the R_fix V-t decks left the load plan.
     - ``test_line_time_against_hand_calculation``, ``test_load_plan_reads_no_model_file``
   * - "Passing the last threshold" in the plan's step read as 80 percent leaves the copy's step at 0.83 to 0.87 VDD on 5 of 16 cases.
     - minor
     - The design note names 0.9 VDD and 0.1 VDD, as the code does.
     - ``test_line_time_takes_the_last_threshold``
   * - On a falling edge a gain-2 source referenced to ground starts the copy at 2·VDD, and its far end never reaches 0.1 VDD.
     - minor
     - Already held in the code, whose source is referenced to the starting rail. The design note says so.
     - ``test_first_wave_matches_the_line_before_its_reflection`` on both edges

Review of the Release 2 plan
----------------------------

The Release 2 sections of the plan (the two one-pair methods, the stretch rows, the whole-cell rule, the study, the layout and the budget) had one review by a reviewer who saw only the brief and the plan. The reviewer built nor2_8 at five corners, computed the linear coefficients from those IBIS files and fitted the non-linear shapes with lmfit. The first two findings changed the locked specification and are built with it. The rest come with the parts of Release 2 and 3 that they concern.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first one-pair miss, likely nor2_8 linear on resistor_4. The one-pair rows were gates with ``max = 1``, so the miss could only stand on the list under a signoff key, which accuracy rows may not, although one-pair methods do not gate.
     - serious
     - The 24 one-pair rows are ``stretch = true``. A method, cell and corner that misses stands under the project's own key (``one_pair:linear:nor2_8/ss_100C_1v60``) with its edges and worst ratios, and the list check keeps those rows true. This replaces the ``out_of_reach`` route of the first review.
     - The locked specification. ``test_stretch_row_never_stands_as_a_signoff_key``; the list check of the ``one_pair`` rows (``test_miss_with_no_row_is_a_problem``, ``test_row_naming_an_edge_that_passes_is_a_problem``, ``test_row_naming_an_edge_not_measured_is_a_problem``, ``test_garbled_row_fails``) and the Release 2 run of commit 10ae6f4.
   * - clkbuf_4 left out whole at ss_100C_1v60. signoff judges a spec row as one item, the worst over its corners, so a row narrowed to one corner covers nothing and the all-corner row on the list hides a regression of clkbuf_4 at tt_025C_1v80.
     - serious
     - One delay row and one slew row for each cell and corner, each with ``corners`` set. Only the two rows of a corner where the cell is left out whole stand on the list, one corner to a row. Settling judges the file, so the bench prints it over every arc and edge at every corner and it never stands.
     - The locked specification. ``test_row_of_a_corner_with_a_released_edge_is_refused``, ``test_edge_left_out_at_another_corner_does_not_count``, ``test_wildcard_over_two_corners_is_refused``, ``test_two_pair_row_without_a_corner_is_refused``, ``test_settling_row_never_stands``, ``test_settling_covers_left_out_edges``; ``test_project_list_holds_no_unexplained_gate`` on the project's list
   * - A Release 3 CI run on a sample of the corners. The five corners are locked and every bench runs at each, so the corners left out either build anyway or fail, and the list check fails on the left-out rows of corners it did not run. The sample saves 26 percent at most.
     - serious
     - No sample until a locked configuration of its own exists. CI runs the whole set, and the first cell of Release 3 measures its cost first.
     - ``make bench`` projection in the first Release 3 issue; not built yet.
   * - The linear method on nor2_8 A rise. The input kick takes the pin to -82 mV at ss_100C_1v60, where the pull-down conducts in reverse, the denominator falls to 0.014 mA and Ku to -27. At tt_n40C_1v80 the denominator passes through zero. A guard of 1 percent of the table's largest current would refuse every rising edge.
     - serious
     - Beyond a rail the method takes the steady coefficients of its side of the edge and counts those points. Between the rails a denominator below 5 percent of the larger current at the same voltage makes the arc not extractable. The range of Ku is printed.
     - ``test_dip_past_the_zero_of_the_denominator_takes_the_rail_values``, ``test_overshoot_after_the_midpoint_takes_the_end_values``, ``test_denominator_just_inside_and_past_five_percent``; the Release 2 run of commit 10ae6f4 prints each edge's Ku range and count of points beyond a rail.
   * - The non-linear fit on nor2_8 at tt. lmfit took 33 to 101 evaluations per edge at 0.45 s each, about 27 CPU minutes with the bench fitting again, so CI would land near 61 minutes on 2 cores.
     - serious
     - A vectorised grid of trials first, then lmfit from the best of them on the window cropped to the edge, with a cap on evaluations. Fits are cached by the IBIS file and the code, and the bench never fits. The budget is 2 s per edge and corner.
     - ``make bench`` at commit f9b32fe printed 0.11 to 0.31 s of one-pair CPU for the costliest edge of each cell and corner, and the 2-core ``.ci/run`` of the same commit took 25 min 8 s. The fits are two grids and lmfit with one trial integrated in plain floats (commits f598efd and 07706b3).
   * - t_start of the non-linear method on every nor2_8 edge at tt. The kick moves the pin 39 to 90 mV against the edge, past a 1 percent trigger, so t_start is -11.9 ps while the edge starts at 34.1 ps.
     - minor
     - t_start is taken in the edge's own direction, and the fit's worst misfit is reported with each edge.
     - ``test_t_start_is_taken_in_the_edge_direction``, ``test_t_start_of_a_fall_with_a_kick``; the Release 2 run of commit 10ae6f4 prints each edge's misfit.
   * - The cause of the two-pair misses measured at tt. buf_8 and clkbuf_4 have no left-out edge there, and runs with the output held never see the current that flows only while the output moves, which is the cause given for mux2i_2 A0 with A1 = 0.
     - minor
     - The worst left-out arc of each cell is measured at its worst corner, with one more run whose output is driven by a ramp, and a cause is claimed only for the arcs measured.
     - The study report of Release 2; not built yet.

Review of the Release 3 plan
----------------------------

The Release 3 sections of the plan (tables from behavioural replays, timing groups, ebufn_4's three-state arcs, pin capacitance, grid refinement, the left-out rules, the kit reference, the seventh cell, mapping, timed paths, CharLib and CI's sample) had one review by a reviewer who saw only the brief and the plan. The reviewer computed from the kit's Liberty files and technology LEF and read the sign-off tool's help. The first two findings come with CI's sample and inv_2. The other four name the Release 3 work that must cover them, and their parts stand in ``signoff/pending`` as not built yet.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI's sample as a second configuration beside the shared ``signoff/pending``. Its signoff name is ``wavestc_sample``, so the ``wavestc:`` rows cover nothing there, and the left-out rows of the three corners outside the sample would fail the list check on every landing, because those edges are not measured.
     - serious
     - A row that holds in both runs is keyed ``wavestc*:``, and a row of a corner outside the sample ``wavestc:``. The list check takes its corners from the configuration whose records it reads, fails when one of them has no record, and leaves the left-out rows of other corners alone. A key that names neither run, or a spec key that reaches no row of a run it names, is refused.
     - ``test_row_of_a_corner_outside_the_run_is_left_alone``, ``test_configuration_corner_with_no_records_fails``, ``test_row_of_a_corner_of_neither_run_is_a_problem``, ``test_row_of_a_corner_outside_the_sample_is_left_alone_there``, ``test_row_keyed_for_both_runs_but_outside_the_sample_is_refused``, ``test_row_whose_key_covers_neither_run_is_refused``, ``test_row_keyed_for_one_run_where_both_hold_it_is_refused``, ``test_project_list_holds_no_unexplained_gate_in_the_sample``; the CI runs of the sample at commit 04bd11d (``doc/results.md``)
   * - A sample of tt_025C_1v80 and ss_100C_1v60 on 2 cores. The ss grid runs index_1 to 5 ns and index_2 to 3.5 times max_capacitance, 2.9 times the simulated time of tt, so the sample would land at 58 to 61 minutes once Release 3 comes in, most of it on an ss library that the kit median is expected to drop.
     - serious
     - The sample's second corner is ff_n40C_1v95 (0.91 times tt). ``make bench`` projects ``.ci/run`` on 2 cores for both configurations and fails when the sample's projection passes 45 minutes. Liberty replays take their time-step limit from each point's own bound (Release 3).
     - ``test_projection_against_hand_calculation``, ``test_sample_budget_at_and_just_past``; the ``make bench`` projection and the 2-core CI run in ``doc/results.md``
   * - ebufn_4's TE_B arcs. An enable edge runs the coefficients from (0, 0) to (1, 0), so the settling rule refuses every enable and disable table, and after a disable the model holds a capacitor through 1e12 Ω, so no table replay on a capacitor crosses anything. ``signoff`` simulates no ``three_state_disable`` entry.
     - serious
     - Enable and disable edges are judged against their own end states. The disable delay runs from TE_B's 50 percent crossing to a 10 percent move of the output toward a pull resistor, in the replay and in a direct run alike, and the project's own check compares the disable tables with direct runs at off-grid points.
     - Unit cases of the settling targets with ebufn_4; the disable check with Release 3. Not built yet.
   * - A 2 mm metal 2 wire after mux2i_2 at tt. It is 0.16 pF against a max_capacitance of 0.108 pF, so OpenSTA extrapolates the table without a word, and the 10 percent path gate is decided on values that no check covers.
     - serious
     - Each stage's wire keeps wire plus receiver within 0.8 of the driver's max_capacitance at every corner that runs, and ``report_check_types -max_capacitance -max_slew`` must be clean.
     - A unit case of the wire rule just past 0.8 and the path check's own run (Release 3, ``sta:timed_paths``). Not built yet.
   * - a21oi_4 B1's table misses and only that arc is left out. The cell keeps its function, ABC maps through B1, and OpenSTA drops every path through it without a warning.
     - serious
     - A cell with any arc that misses at a corner is left out of that corner's library whole, and the mapping and the paths are built from the cells released there.
     - A unit test of the writer with one missing arc, and the mapping and path runs (Release 3, ``liberty:whole_cell_left_out``). Not built yet.
   * - ebufn_4 into an inv_2. OpenSTA adds Z's own 5.2 fF to the net, so tables replayed at index_2 count it twice, and at the lightest point cell_rise moves from 93 to 125 ps.
     - serious
     - Z tables are replayed at index_2 minus C_Z. ``signoff``'s arcs deck loads Z with index_2 itself, so its Z items stand as a ``tool:`` row with a direct run at index_2 minus C_Z standing in.
     - OpenSTA ``report_net`` in the path check, and the ``tool:`` row with its own check (Release 3, with ebufn_4). Not built yet.

Review of the CI sample build
-----------------------------

A reviewer who saw a description of the change and the diff of the sample's build (commit 37900af against 3661885) worked cases through the list check, the configuration reader and the projection in a scratch folder, and ran no simulation. Each finding was mended in commit 04bd11d.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``wavestc:spec:buf_8_two_pair_settling`` added to the list. The rules of the two-pair rows ran for the chosen configuration alone, so CI's check of the sample passed it, and only a full run would show it.
     - serious
     - The list check holds the signoff rows to the rules in both runs, which needs no records.
     - ``test_project_list_holds_no_unexplained_gate_in_the_sample``; the list check of every CI run
   * - A records file cut to its header, or holding the records of another corner. The left-out check found no miss and passed with nothing measured.
     - serious
     - Every arc and edge of a configured cell must have a record at every corner of the run, and a record must name its file's cell and corner.
     - ``test_every_edge_of_the_run_needs_a_record``, ``test_a_file_cut_to_its_header_leaves_every_edge_unmeasured``, ``test_record_of_another_cell_or_corner_fails``
   * - ``wavestc_sample:spec:buf_8_two_pair_delay_tt_025C_1v80``. It stands in the sample and fails in the full run, and no check said so.
     - minor
     - A spec key must name every run that holds a row it reaches.
     - ``test_row_keyed_for_one_run_where_both_hold_it_is_refused``
   * - Keys matched with ``fnmatch``, where ``signoff`` takes only ``*`` as a wildcard and reads the item after the second colon whole. ``wavestc?sample:...`` passed as a row of the sample, and a key with no check was never judged.
     - minor
     - One matcher with ``*`` alone, items split at the first two colons, and a key of the project's name with no check is refused.
     - ``test_keys_are_read_as_signoff_reads_them``, ``test_only_a_star_is_a_wildcard``
   * - The configuration reader on ``include = 3``, a nested include, a name with a ``$`` var and the cell ``sky130_fd_sc_hd__``. It raised a ``TypeError``, refused the nesting, kept the var unexpanded and took an empty cell name.
     - minor
     - Includes are followed depth first, each once, and a garbled include, a name with a var and an empty cell name are refused.
     - ``test_nested_includes_are_read_once_with_their_faults``, ``test_garbled_or_missing_configuration_fails``
   * - The projection. The budget check was chosen by the configuration's name, the fault count was fixed in code, and the arcs bench that ``signoff`` runs for every cell and corner was not timed.
     - minor
     - The budget check is chosen by the sample's path, the fault count is the larger of the configured faults and the brief's four, and ``make bench`` times the arcs bench with the replay.
     - ``test_arcs_bench_counts_with_the_replay``; the ``make bench`` run of commit 04bd11d

Review of the one-pair build
----------------------------

A reviewer who saw the plan, the design note and the commits that build the one-pair methods (d602dee and f598efd) worked cases through the code, the IBIS files, indexes and records of two full runs, and ngspice replays of the written subcircuits on their fixtures, on two cores and in a scratch folder. Signs of the tables, the 5 percent guard (the smallest ratio of denominator to larger current between the rails is 1.000 on all 160 edges), the switching interval after the kick, the written shapes (within 3.2e-4 of the functions on all 160 non-linear subcircuits), one record per method and point, the printed figures against the records, and the rows that ``left-out --rows`` writes held.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The non-linear fit started its integration at the waveform's value at the window start, inside the kick (-66.9 mV on nor2_8 A rise at tt), where the written subcircuit rests at 0 V. The misfit in the index was 40.0 mV and ngspice replaying the subcircuit on its fixture was 70.4 mV from the waveform. Over 160 edges ngspice was more than 1.3 times the reported misfit on 75.
     - serious
     - The forward model starts from the level at which the subcircuit rests before t_start, and t_start may not leave the fit's window (commit 10ae6f4). The misfit of nor2_8 A rise at tt is now 66.9 mV.
     - ``test_one_pair_subcircuits_on_their_fixture_match_a_second_simulation`` with a kick under way at the window's start, which fails on the old start (57.2 mV in ngspice against 52.3 mV reported); the full run of commit 10ae6f4.
   * - mux2i_2 A1_A0_0_S_1 rise at tt_n40C_1v80 took 2.27 s of fit CPU in a build of six workers, past the 2 s budget.
     - minor
     - One trial is integrated in plain floats (commit 07706b3), four times faster with the same voltages to 1e-15 V. That edge now takes 0.11 s alone on one core.
     - ``test_one_trial_integrates_as_the_vectorised_pass``; the one-pair CPU printed by ``make bench``.
   * - The fit cache hit after a change of the IBIS reader (C_comp scaled by 1.5 in a copy) and returned the old fit, and it read the code from disk when the cache was made rather than as imported.
     - minor
     - The key holds the fitting code and the IBIS reader as imported, and the versions of numpy, scipy and lmfit.
     - ``test_fit_cache_keys_on_the_code``, ``test_fit_cache_keys_on_the_file``
   * - Two processes writing one cache entry collided on the same partial file (966 and 1815 ``FileNotFoundError`` in 3000 writes each).
     - minor
     - Each write goes through a temporary file of its own in the same folder, then replaces the entry.
     - ``test_fit_cache_keys_on_the_code`` checks that no partial file is left; the collision itself has no test.

Review of the light rc loads
----------------------------

The rc loads of 0.05 and 0.1 max_capacitance had one review by a reviewer who saw only the brief, the plan and the change as text. The reviewer ran ngspice on a21oi_4 and buf_8 at ss_100C_1v60 and tt_025C_1v80 on two cores and found that the time step, the load-unseen rule, the thresholds and the windows held. Halving the step moved no transistor time on a21oi_4's new loads by more than 0.001 ps. The first row is the fault that brought the change.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - a21oi_4 A1 fall at ss_100C_1v60 missed slew on 10 R_weak with 0.05 and 0.1 max_capacitance (1.26, 1.27), loads never replayed.
     - serious
     - Loads added. No constant C_comp passes, so the edge is left out.
     - Full runs of commits 1c29485 and b00e455
   * - The two loads were costed at a third more replay, but each runs at least 10,000 steps, and the reviewer measured 52 to 56 percent more CPU in a21oi_4's resistor and rc decks.
     - serious
     - Measured, not estimated. The light rc loads cost 7.3 of the 42.0 CPU minutes of replay decks in the full run of commit b00e455, 54 percent on top of the other resistor and rc decks. The 4 ns floor of the rc window stays, because shortening it changes the step of loads whose rows hold now.
     - ``make bench`` at commit f040688 (sample 15.2 min on 2 cores, projected); ``.ci/run`` of the same commit on 2 cores, 13 min 45 s
   * - The plan's Release 3 "Left out" paragraph keeps the Release 1 left-out rows out of the Liberty because they are misses on resistor and line loads. a21oi_4 A1 fall at ss_100C_1v60 misses on rc_10_0p1 alone.
     - minor
     - The plan is not ours to edit, so the reason stands open for Release 3.
     - ``plan:left_out_loads`` in ``signoff/pending``
   * - That no constant C_comp serves the edge rested on two limits 0.1 fF apart, with no sweep step given.
     - minor
     - A sweep from 4.60 to 4.70 fF in steps of 0.02 fF left the worse of resistor_4 and rc_10_0p1 at 1.04 or more. The design note gives it.
     - Probe at commit 1c29485, outside the bench
