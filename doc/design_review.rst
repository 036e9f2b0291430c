Design review
=============

The plan went through a design review before any design work started, and every later change to the architecture goes through the same review. The findings and their fixes are taken from "Design review of the obringdelay plan".

Findings
--------

Rows 1 to 10 come from the first review and rows 11 to 17 from the review of the ring, corners, effort and Liberty changes in the same document. Row 18 and the change to row 6 were found when the Liberty writer and the mapping were built, and were measured before the plan was changed.

The OpenSTA part of row 8 is built: the sta bench runs the closed ring in ngspice at the header's nominal supply itself, with no added load, beside OpenSTA's opened ring.

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 31 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - NAND2xp5 SL at tt, A to Y falling, at 320 ps and 0.36 fF has a negative delay (about -7 ps in ngspice, -10.2 ps in the kit's table). A fit of log delay is undefined there, and four of the six SL cells would fail to fit.
     - serious
     - The arc model fits log(d + T/2), the time from the start of the input ramp to the output's 50% crossing, which is always positive. The interpolation share has an absolute floor of 0.2 ps, so refinement ends near a zero crossing.
     - ``tests/test_arcs.py::test_fit_holds_a_grid_with_negative_delays`` and ``tests/test_arcs.py::test_nand2_sl_tt_fall_arc_with_negative_delays_fits_within_2ps``, which runs the NAND2xp5 SL tt A arc in ngspice, measures a negative delay at 320 ps and 0.36 fF, and holds the fitted model within 2 ps of fresh runs at (320 ps, 0.36 fF), (320 ps, 0.72 fF) and (160 ps, 0.36 fF).
   * - 2
     - A model 4.6% off at an unseen point passed a 5% gate, and the table then added up to 1% of interpolation error, which signoff's between-point check would fail. The unseen points also missed two of the six intervals on each axis.
     - serious
     - Training uses the whole 7 x 7 header grid, and the unseen points are the 36 interval centres. The 5% or 2 ps bound is shared out as 4.5% or 1.8 ps for the model and 0.5% or 0.2 ps for the table against the model.
     - ``tests/test_arcs.py::test_ratio_shares_and_the_model_gate`` and ``tests/test_arcs.py::test_model_and_table_misses_leave_the_cell_out`` (a model 4.6% off with its table 0.9% off is left out). signoff's ``arcs`` check, grid and between points, on every library of CI and ``make``.
   * - 3
     - At R ss with 2 fF the jitter is about 20 ps, so its allowance is the 2 ps floor, while the chain delay gate allows 15 ps a point. With V_TA and K fitted independently at each supply, a jitter error of several ps could pass with every delay inside its bound.
     - serious
     - V_TA and K are smoothed by a quadratic in V. r and C_L are fitted to training delays and jitters together. Chain transients run at reltol 1e-4 with a 0.5 ps maximum step, and one jitter pair a flavour and corner is run again at reltol 1e-5 and 0.2 ps, which must move the jitter by less than 0.1 ps.
     - ``tests/test_chain.py::test_jitter_pair_is_repeatable_at_tighter_accuracy``, and the ``chain_repeatability`` and ``chain_jitter`` spec rows.
   * - 4
     - The CI budget left out the signoff benches, signoff's arcs check, logical effort, the L and SL signoff runs and the installs. The slowest arc points at ss (INVx2 R at 320 ps and 92 fF, NOR3xp33) need 1.0 to 1.5 ns windows, longer than the fixed 600 ps and 1.4 ns.
     - serious
     - Arc windows are set per point from the ramp and an estimate of the output transition, with up to three doublings before an error. The budget is counted item by item, and ``.ci/run`` prints the time of each step.
     - ``tests/test_arcs.py::test_inverter_at_ss_with_the_slowest_input_and_largest_load_returns_every_measure`` (INVx2 R ss, 320 ps and 92.16 fF, from a window too short on purpose), and the CI step times in the README. The arc runs of NOR3xp33 at ss (loads to 23.04 fF) return every measure in every ``make``. AOI22xp5 has no arc runs yet.
   * - 5
     - With every variant named ``obringdelay``, a pending row for SL at tt stood under the R run, where nothing failed under it. signoff then asks for the row to be removed, and removing it fails the SL run.
     - serious
     - The configuration is named ``obringdelay-$flavour-$corners``, so a row names one variant. CI runs each variant of its sample explicitly.
     - The name in ``signoff/obringdelay.toml``, and ``.ci/run`` signing off R-ss, L-tt and SL-ff as separate variants.
   * - 6
     - With the four multi-input SL cells left out, ABC refuses a library of two inverters, and with INVx2 left out OpenSTA has no cell for the chain or the ring. Neither gate can be pending.
     - serious
     - If INVx2 or NAND2xp5 misses, or fewer than three functions remain, the whole corner is left out of the variant and listed as ``plan:corner:FLAVOUR-CORNER`` with its measured error. abc also refuses two cell classes ("Library with only 2 cell classes cannot be used"), and its ``map`` command fails without a NAND2 ("equivalents of AND2 or NAND2"), so the plan's two functions became three with NAND2xp5 among them. Otherwise mapping uses the cells present.
     - ``obringdelay.library.decide`` with ``tests/test_arcs.py::test_model_and_table_misses_leave_the_cell_out`` and ``tests/test_library.py::test_corner_without_nand2_is_left_out_and_listed`` (no library is written, so nothing is mapped, and the same cells written anyway fail abc's map), ``tests/test_library.py::test_corner_without_aoi22_keeps_a_library_that_abc_maps``, and ``tests/test_mapping.py::test_inverter_and_nand_alone_are_refused_by_abc``, the measured reason for three functions.
   * - 7
     - The error ratio divided the largest error by the allowance of that one point. With A at 15 ps off 400 ps (allowance 20 ps) and B at 10 ps off 180 ps (allowance 9 ps) it gave 0.75 and passed, although B fails.
     - serious
     - The ratio is the largest, over all points, of each point's error over its own allowance.
     - ``tests/test_stage.py::test_error_ratio_takes_each_point_over_its_own_allowance``
   * - 8
     - OpenSTA times the ring at the library's nominal supply, but the ring grid had no run at 1.00 V_nom to compare with.
     - serious
     - A ring run at 1.00 V_nom for every flavour and corner.
     - The ring bench runs the ring at 1.00 V_nom in every variant. OpenSTA, and with it the comparison, is built in a later step (``plan:sta``).
   * - 9
     - Driven from an ideal ramp, the first chain stage took about 9 ps against about 13.6 ps for inner stages (R, tt, 0.70 V). D was about 4% low, and r and C_L would carry that into the ring prediction.
     - serious
     - Two shaping INVx2 stages with the same FO3 load drive the chain, and D starts at the second one's output. The chain reports its first and an inner stage delay and fails when they differ by more than 1%.
     - The shaping stages in ``decks/chain.sp`` and ``obringdelay.chain.check_stages``, with ``tests/test_chain.py::test_first_and_inner_stage_agree`` and ``tests/test_chain.py::test_stage_agreement_just_past_one_percent_fails_both_ways``.
   * - 10
     - The kit netlist has no finger parameter. INVx2 has two NMOS lines of three fins each with separate drains, so W read per device would be 3 instead of 6, which doubles the effective drive current model's delay and pushes r to about 1.9.
     - serious
     - W of a device type is the sum of ``nfin`` over the cell's devices of that type, and it is written into the parameter file.
     - ``tests/test_netlists.py::test_width_is_the_sum_of_fins_over_fingers`` and ``tests/test_stage.py::test_effective_current_stage_delay_six_fins``.
   * - 11
     - With the constant C_L of the first slice, the 11-stage ring at R ss from 0.975 to 0.925 V_nom has a jitter of 49.75 ps in ngspice against 52.90 ps in the model, ratio 1.27, while the chain at the same point passes (0.72). R ss was not in the CI sample, so CI would stay green while ``make`` failed a row that cannot be pending.
     - serious
     - C_L of the triangle model is quadratic in V, and r, C_L, gamma_1 and gamma_2 are fitted to the training delays and jitters together. The CI sample is R-ss, L-tt and SL-ff, and ``make`` signs off all nine variants.
     - The ``ring_jitter`` and ``ring_period`` spec rows in the R-ss variant of CI (``.ci/run``), ``tests/test_fit.py::test_quadratic_load_fit_with_constant_r_recovers_gammas`` and ``tests/test_fit.py::test_triangle_chain_with_supply_dependent_load_hand_calculation``.
   * - 12
     - A variant holds one corner. With INVx2 left out at SL ff and no library written, signoff gives a ``liberty`` ERROR with ``run`` items for every cell, which no pending row matches. With ``lib`` dropped, signoff stops, and a shared corner file would drop R ff and L ff as well.
     - serious
     - Each variant is described by a generated include, ``build/variants/FLAVOUR-CORNER.toml``, which holds its one corner and, once Liberty is written, either its ``lib`` or ``[models] no_liberty`` with the measured error. ``.ci/run`` fails when a variant says ``no_liberty`` and ``signoff/pending`` holds no ``plan:corner`` row for it.
     - The include that ``obringdelay characterise`` writes, with ``tests/test_flow.py::test_variant_include_unlike_the_header_fails``, ``tests/test_bench.py::test_stale_variant_include_fails`` and ``tests/test_library.py::test_signoff_on_a_corner_left_out_lists_it_without_error``, which runs signoff's ``liberty``, ``logic``, ``arcs`` and ``reference`` checks on a copy whose R tt include says ``no_liberty`` and finds no ERROR. ``obringdelay variants`` runs in ``make characterise`` and so in ``.ci/run``, with ``tests/test_library.py::test_corner_row_without_a_measured_error_fails``.
   * - 13
     - Picking the best of several jitter fits by their errors at the unseen points makes those points part of the fit, and needs two signoff runs a variant.
     - serious
     - The form of the model (C_L quadratic in V) is fixed in the plan, chosen at the review on the first slice's tt chain points. Nothing chooses a fit at run time, and the paper's constant-C_L fit is reported beside it on the same points.
     - Both fits are written into the parameter file before signoff runs, and the chain and ring benches print the ``constant_`` figures beside the gated ones.
   * - 14
     - A committed sample of two cells, held by ``[[rebuilt]]`` to a library of six, fails on every run, because ``[[rebuilt]]`` compares whole files, and one entry would judge R tt files in the L and SL variants.
     - serious
     - ``make`` writes a sample library of INVx2 alone for every flavour and corner, the nine samples are committed under ``liberty/``, and each variant's generated include holds its own ``[[rebuilt]]`` entry.
     - The ``[[rebuilt]]`` entry of every variant's include, which signoff's ``rebuilt`` check passes in every variant of CI and ``make``, and ``tests/test_library.py::test_written_corner_carries_its_library_and_sample``.
   * - 15
     - An effort input whose fit misses shows up only as ``effort.delay_error_ratio`` above 1 inside signoff, after the parameter file is written. That row cannot be pending, so the input could not be left out.
     - serious
     - Characterisation also runs h = 1.5, 2.5 and 5, which the fit does not use, and leaves out an input that misses any of them by more than the chain's allowance. The effort bench plays back exactly the inputs in the parameter file and fails on an input that is neither there nor in ``signoff/pending`` by cell and pin with its measured error.
     - ``obringdelay.effort.fit_inputs`` with ``tests/test_effort.py::test_unseen_miss_just_past_the_allowance_leaves_the_input_out``, and ``obringdelay.bench.check_coverage`` with ``tests/test_effort.py::test_input_neither_held_nor_pending_fails`` and ``tests/test_effort.py::test_left_out_input_in_the_pending_list_passes_only_with_its_error``. The ``effort_delay`` spec row in every variant.
   * - 16
     - N (t_DPD + t_DPU) over-predicts a 3-stage ring by 3 to 5% (stage delay 26.38 ps against 27.22 ps at R tt), and N = 1 does not oscillate.
     - minor
     - The ring has an odd number of stages, at least 5.
     - ``tests/test_stage.py::test_ring_of_too_few_or_even_stages_fails`` and ``tests/test_ring.py::test_ring_of_three_or_an_even_number_of_stages_fails``.
   * - 17
     - The effort driver carried h times the input capacitance plus the pin of the cell under test, so it worked at h + 1.
     - minor
     - Each loaded stage carries the next pin and (h - 1) times the input capacitance beside it.
     - ``tests/test_effort.py::test_effort_deck_loads_every_stage_with_the_next_pin_and_h_minus_one_capacitances``, which the planted fault ``effort_driver_at_h_plus_one`` must fail, and ``tests/test_effort.py::test_two_driving_copies_are_enough``.
   * - 18
     - The plan's table of at most 13 points an axis cannot hold bilinear interpolation within 0.5% or 0.2 ps of the model. In ``make`` at commit 8b4152b, INVx2 R tt ``cell_fall`` was at 7.05 times that share with the header's 7 x 7 points and at 1.88 times it with 13 points an axis, and 307 of the 828 tables of the nine libraries missed the share with 13 points an axis (``reports/arcs.md``).
     - serious
     - A table gains midpoints, on the axis and interval where the line through an interval's ends strays furthest, up to 25 points an axis. The share and the dense grid are unchanged. In the same run the largest table had 17 slews and 21 loads.
     - ``tests/test_arcs.py::test_refinement_adds_midpoints_until_the_table_holds``, and the table sizes and table errors of every variant in ``reports/arcs.md``.

None of these fixes eases a bound of the specification. The model's share of the arc bound is tighter than the specification's 5% or 2 ps. Since finding 11 the triangle model has two more fitted coefficients, and the chain and ring gates and their allowances are unchanged.

Second review of the plan
-------------------------

Three further cases were found from the plan and the specification alone, without simulation. The outcome of case B was then measured in a short ngspice study at R, tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - Case
     - Failing case
     - Outcome
     - Fix or reason for none
     - Covered by
   * - A
     - Ring jitter is never compared with ngspice. A wrong scaling of chain jitter to ring jitter (11/10 instead of 22/10) would pass every planned row.
     - Holds for the plan. Serious.
     - A ``ring_jitter`` spec row from the ring runs at 0.925, 0.975, 1.025 and 1.075 V_nom, bound at 1 like the other error ratios.
     - The ``ring_jitter`` spec row in ``signoff/obringdelay.toml``, from the ring bench's three jitter pairs (0.975, 1.025 and 1.075 V_nom, each against 0.05 V_nom lower).
   * - B
     - AOI22xp5 slew tables could step where the slowest side state changes. Simulated at R, tt (0.7 V, 25 C) over the 7 x 7 grid (input slews 5 to 320 ps, loads 0.36 to 23.04 fF). For A1 rising (A2 = 1), state B1B2 = 00 is the slowest at all 49 points, with a smallest margin to the next state of 0.28 ps at 160 ps and 11.52 fF. For A1 falling, state 01 is the slowest at all 49 points, with margins of 1.34 to 4.03 ps.
     - Does not hold at R, tt. No crossover, so no step.
     - None needed at R, tt. Because the margin is small, every state is written as a timing group of its own (see ``Arcs and Liberty`` in the reference manual).
     - The figures come from one ngspice run of the kit's AOI22xp5_ASAP7_75t_R netlist (straight ramp on A1, lumped load on Y, reltol 1e-4, 0.5 ps maximum step, delay at 50% and slew from 10 to 90%), whose deck is not in the repository. The Liberty writer gives every side state of AOI22xp5 and XNOR2xp5 a timing group of its own with its ``when``. The AOI22xp5 group without ``when`` that was added later mixes states, and its step is the last row of the table below.
   * - C
     - The kit median bound was taken as 25%, the specification's figure for plain netlists. The kit's netlists carry Calibre RC parasitics, so the extracted-netlist bound of 10% applies.
     - Holds for the plan. Serious.
     - Fixed. ``signoff/obringdelay.limits.toml`` sets ``reference_plain_pct`` and ``reference_extracted_pct`` to 10.
     - signoff's reference check, which runs once Liberty is written.

Review of the timing, peer, sky130, temperature and budget changes
-------------------------------------------------------------------

The review of these changes in "Design review of the obringdelay plan" also found a measurement error in a written library, which has no number there. Its findings 19 to 27 concern parts that are built later, and each gains a row here when its part lands (20, 21 and 23 with the OpenSTA timing, 22, 24 and 27 with the arc settings and the peer, 19 with the sky130 libraries). The last four rows were found when the sky130 libraries were built. The row on the slowest-state step was found when the group without ``when`` was built, the four rows after finding 23 when the OpenSTA timing was built, and the last three with the arc settings; each was measured before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - First crossing
     - XNOR2xp5 at R ss, pin B with A high, falling output at a 5 ps slew and 0.36 fF: the output dips to about 90% of the supply, overshoots to 105% and then falls. ``decks/arc.sp`` timed each threshold at its first crossing, which the dip reaches, and the library of commit 8b4152b held a ``fall_transition`` of 36.45 ps where the final transition is 19.90 ps (the reviewer's own deck). The table's slew fell as the load grew, refinement packed 16 x 16 points below 20 ps and 1.44 fF, and the unseen centres could not catch it, because they use the same measurement.
     - serious
     - Every edge of the arc, effort, pin capacitance and chain decks is timed at the last crossing of each threshold inside its window. The arc deck also takes the second crossing of each threshold, and ``reports/arcs.md`` lists the points with a glitch. The ring keeps counted crossings, because it times a running oscillation.
     - ``tests/test_arcs.py::test_deck_times_the_final_transition_of_a_glitching_output`` on a piecewise-linear output of that shape, which the planted fault ``slew_from_first_crossing`` must fail, and ``tests/test_arcs.py::test_xnor2_r_ss_fall_slew_after_its_glitch_matches_an_own_deck`` (19.95 ps against 19.94 ps from a deck that finds the crossings in Python, in the test run at commit 6afb241).
   * - Slowest-state step
     - The AOI22xp5 group without ``when`` holds the slowest state's delay and that state's slew. At L and SL the slowest state of B1 and B2 falling changes across the grid, where the slews of the two states differ by about 10% (SL ff, B2: delays 0.01 to 0.08 ps apart at an 80 ps slew, commit 6afb241). Its ``fall_transition`` stayed at 11.5 times the table's share with 25 x 25 points, so AOI22xp5 would have been left out of six libraries. A first fix held the table to the span of the slews of states tied within the table's share. It was broken at review with ngspice runs between the grid points (decks not in the repository): at L ff, B2 falling, 200 ps and 0.39 fF, the state slowest by 0.05% has a slew of 35.44 ps against the table's 38.61 ps, 1.58 times the 5% or 2 ps bound, because any table lies about half the 4.7 ps step from one state at the crossing.
     - serious
     - A group without ``when`` is judged as every group is, and one that misses is left out alone, while the cell keeps the groups of every state. It stands in ``signoff/pending`` as ``plan:arc:VARIANT:CELL/PIN/no_when`` with its measured error, which ``obringdelay variants`` checks. Refinement halves an interval that holds the worst dense point where every midpoint holds the share.
     - ``tests/test_arcs.py::test_slowest_group_with_a_slew_step_is_left_out_and_the_cell_kept``, ``test_aoi22_group_without_when_holds_the_slowest_state_of_each_edge``, ``tests/test_library.py::test_left_out_group_must_stand_in_the_pending_list_with_its_error_and_only_then``, and the groups left out of every variant in ``reports/arcs.md``.
   * - 19, sky130 slew axis
     - The sky130 slew axis taken from the header's ``normalized_driver_waveform``: at ff_n40C_1v95 it has 20 values up to 5.0 ns, six pairs of them 0.2 to 2 fs apart. A spline in log slew through such pairs turns 10 ppm of noise into large errors at the interval centres, centres between near-duplicates are not unseen points, and each cell would need 254 runs. The header's delay template carries placeholder indices (1 to 7) and gives no axis at all.
     - serious
     - The values of every ``normalized_driver_waveform`` group are sorted, and a value within 0.1% of the last one kept is merged into it (20 values become 14 at ff_n40C_1v95). The axis is seven points in geometric steps from the smallest value to ``default_max_transition``, which every header must give: 0.01 to 1.5 ns at all six of the kit's PVT points. The load axis of each cell runs in seven geometric steps from the lightest input pin to the load at which the cell's slower output edge reaches ``default_max_transition``, found from the cell's measured drive.
     - ``tests/test_conditions.py::test_sky130_headers`` on the six header fixtures (seven increasing slew points each), ``test_sky130_driver_slews_merged``, ``test_driver_slews_merge_limit`` (0.09% apart merged, 0.11% kept) and ``test_header_without_max_transition``; ``tests/test_kits.py::test_drive_is_found_within_one_percent_on_a_linear_law``.
   * - 20, path per library
     - NAND2xp5 left out at SL ff, and a fixed mixed-path Verilog that still instantiates it: OpenSTA warns "module not found, creating black box" and finds no path, so ``sta.path_error_pct`` is never printed and a gate that cannot be pending fails in the case the leave-out path exists for.
     - serious
     - The mixed path's Verilog is written for each variant from the cells its library holds (``sta.path_verilog``), and its ngspice deck is written from that Verilog. A skipped cell is named in ``reports/sta.md``. The first of AOI22xp5 and XNOR2xp5 that the library holds is tied to a state that is not its slowest.
     - ``tests/test_sta.py::test_mixed_path_without_aoi22_is_timed_with_no_warning`` on a library of five cells written with made-up tables, in which OpenSTA must find the path with no warning and XNOR2xp5 is tied to B high, its faster state.
   * - 21, SDF digits
     - SDF read back on a library in nanoseconds: ``write_sdf`` writes three digits by default, so arcs moved by 0.10 to 0.35 ps after ``read_sdf``.
     - serious
     - ``write_sdf -digits 6``, and each path's arrival after ``read_sdf`` equal to the one before within the path's SDF entries times half the last written digit. Built, the bound alone failed on OpenSTA's own arithmetic: it keeps delays as single-precision numbers, and the first mixed path at R tt (commit be45b34, 13 entries) moved by 1.6e-5 ps against 6.5e-6 ps, which is about one single-precision spacing at 130 ps. Each entry's share of the bound therefore also holds half that spacing at the path's arrival; the 0.1 ps shifts of three digits stay about 500 times over it on the chain and the ring and 950 times on the mixed path. ``report_annotated_delay`` after ``read_sdf`` must count every delay annotated, so a read-back that annotated nothing cannot pass as equal.
     - ``tests/test_sta.py::test_sdf_of_the_chain_reads_back_within_its_bound`` (25 entries on the chain, OpenSTA on the committed INVx2 sample), ``test_sdf_readback_bound_just_inside_and_just_past``, and the IOPATH entry of stage ``x5`` against a bilinear lookup written out in ``test_one_iopath_entry_of_the_chain_against_a_bilinear_lookup_written_out``.
   * - 23, light-load point
     - The extra load point at the smallest pin (NOR3xp33 B, 0.42 to 0.56 fF) lies above the xp5 and xp33 cells' first index of 0.36 fF, so prepending it everywhere makes the index decrease, which OpenSTA reports as a warning.
     - minor
     - The smallest input pin capacitance of the six cells becomes a load axis's first point only where it lies below the axis's first load, which is INVx2 and INVx8 at every variant.
     - ``tests/test_arcs.py::test_light_load_point_leads_the_inverter_axis_and_leaves_the_xp33_axis_alone``, and the light stages of the mixed path in ``reports/sta.md``.
   * - Slew of a disabled group
     - OpenSTA 3.1.0 takes a stage's delay from the ``when`` group that the Verilog constants select, but the slew at the output from all of the pin's groups, the largest: at R tt (commit be45b34, ``report_dcalc``), AOI22xp5 A1 tied to B1 and B2 low has its own rise slew of 57.4 ps and OpenSTA's 75.4 ps, that of the group without ``when``, and XNOR2xp5 A tied to B high takes the rise slew of its B-low group (89.3 against 46.0 ps). ``set_case_analysis`` on the tied pins changes nothing. The state that is not the slowest therefore carries a slower slew into the next stage, as the plan meant it to show.
     - minor
     - Kept: the tied state of AOI22xp5 (or XNOR2xp5) stays the faster one. Every other cell with several states is tied to its slowest, whose own slew is the largest one.
     - ``reports/sta.md``, whose mixed path names each tied state.
   * - Mixed path sizing
     - The first mixed path gave its stages fanouts of 1, 2, 3 and 4 in turn, so XNOR2xp5 drove one INVx8 pin. Over the nine variants at commit be45b34 OpenSTA was 7.3% to 11.1% slow on it (R tt 145.15 ps against 130.5 ps from a rising input), 24% at the XNOR2xp5 stage. XNOR2xp5 with B low and a 62 ps ramp took 47.47 ps into 4.539 fF, the INVx8 pin's ``capacitance``, and 40.59 ps into a real INVx8 pin (own decks at R tt): the Miller charge that the pin capacitance counts over a full swing comes after the driver has crossed 50%. The kit's own INVx8 pin is 4.61 fF with a ``rise_capacitance_range`` of 3.34 to 4.61 fF.
     - serious
     - The mixed path is sized: weak cells first and INVx2 before INVx8, each stage with 1 to 4 pins, as many as put its electrical effort nearest the chain's 3. At be45b34 it gave 7.3% to 9.1% over the nine variants. The pin capacitance stays the charge over a full swing, which signoff holds within a factor of 1.35.
     - ``reports/sta.md`` with every stage's error; ``tests/test_sta.py::test_fanout_puts_the_effort_nearest_three_within_one_to_four_pins``.
   * - Operating point of a path
     - With XNOR2xp5 tied to B low at R ff (0 C), the operating point of the mixed path fails from zero, with ``noopiter``, with ``.nodeset`` at the nets' logic levels, with KLU and with more iterations: "Transient op failed, timestep too small".
     - serious
     - A first run finds the operating point with every node shunted by 100 MOhm; the path deck sets every node to it with ``.nodeset`` and solves its own, unshunted point by Newton alone. Each timed node must start within 10% of the supply of its logic level.
     - The sta bench of every variant; at R tt the two ways of starting agree to about 0.001 ps.
   * - 22, CI budget
     - The 2-core CI once the next release lands, recounted from the plan's own figures and one sky130 ring run: about 3,950 s against 3,600 s, even with the arc runs halved, because the sky130 variant and the temperature playback at every supply had no budget line.
     - serious
     - ``.ci/run`` prints the time of every step and its total, and the README gives the step times on all cores and on two, so each part that lands shows its own line. The 2-core run must stay under 45 minutes, and a run over it stands in ``signoff/pending`` as ``plan:budget:two_core_ci``. The arc runs were not halved (finding 27), so the sky130 variant and the temperature playback must still find their time. With the sky130 variant in the sample (commit 0ca9731) the 2-core run took 3417 s, inside the specification's 60 minutes and 717 s over the 45. The sky130 variant's own runs are small, because each loads the two devices of the kit's model section alone (row "Whole model section").
     - The 2-core run of ``.ci/run`` in the README, alone under ``taskset -c 0,1``.
   * - 24, peer error
     - CharLib with PySpice 1.5 stops with ``IndexError: prop_in_out``, because PySpice 1.5 returns no ``.meas`` results. That is not the OSDI failure that the specification excuses, so the comparison cannot be recorded as done.
     - minor
     - ``make peer`` runs CharLib on INVx2 and NAND2xp5 at R tt in both simulator modes, never in CI. Built (commit 969b1b9), shared mode stops with that error on INVx2 after its 98 delay points and with ``NgSpiceCommandError`` on NAND2xp5, where PySpice takes ngspice's gmin-stepping note for an error, and subprocess mode stops on both with ``NameError: Expected label Circuit instead of Note`` before a delay point, because ngspice 45 prints a note ahead of the raw file's header. ``plan:peer`` stands in the pending list with these errors.
     - ``reports/peer.md``; ``tests/test_peer.py::test_log_without_measurements_reports_not_run_and_no_table`` and the configuration writer's test on INVx2 (top subcircuit first, slew axis over 0.8).
   * - 27, equal results
     - "Every table entry within 0.1% of the present one" cannot hold once the final-transition measurement or a load column moves the tables, so it cannot judge a speed-up of the arc runs.
     - minor
     - The same commit is run with both settings and ``obringdelay compare-libraries`` gives the largest change of any table entry, and every characterisation runs a fixed sample of 30 points again at half the step, within 0.1% or 0.05 ps. Run so on commit 2e69309, the largest change of an entry at a point both libraries hold is 1.28 times the bound (INVx8 L ss rise slew at 320 ps and 0.44 fF, 43.323 to 43.387 ps), and every change above 0.98 times it lies where the old settings missed the tighter rerun. The speed-up itself was not found: doubling the step bounds saved 27% of the CPU time at R tt and moved a delay by 1.7 times the bound, and steps left to the truncation error moved slews by up to 10 times it (runs described in the reference manual, section "Arcs and Liberty"). ``plan:budget:arc_cpu_half`` stands in the pending list.
     - ``tests/test_arcs.py::test_settings_check_fails_a_point_that_moves_past_the_bound``, ``tests/test_liberty.py::test_table_change_just_inside_and_past_the_bound``, and the settings check of every variant in ``reports/arcs.md``.
   * - Options lost on reset
     - The chain, ring, effort and arc decks set ``reltol`` and ``noopiter`` with ``option`` inside ``.control`` and then run every point after ``alterparam`` and ``reset``. ``reset`` reads the netlist again and drops those options, so every such run was made at ngspice's default ``reltol=1e-3``. The chain's repeatability pair, meant to run at ``reltol=1e-5``, therefore differed from the nominal run in its step alone, and the manual's ``reltol=1e-4`` for the arc runs was not what ran.
     - serious
     - The options stand on a ``.options`` line in the netlist, where ``reset`` keeps them. The chain and ring run at ``reltol=1e-4`` and the repeatability pair at ``1e-5``, as written. The effort runs keep the default, because at ``1e-4`` the operating point of the copies fails (NOR3xp33 C at R ff). The arc runs go to ``1e-4``, because at the default an INVx8 slew at L ss moved 0.13% against ``1e-4`` and half the step, and they cost AOI22xp5 10% more CPU time. ``noopiter`` stays in the pin capacitance deck, which never resets.
     - ``tests/test_arcs.py::test_reset_drops_an_option_set_in_control_and_keeps_a_dot_options_line`` (ngspice reports 27 C after ``option temp=80`` and ``reset``, and 80 C from ``.options``), and ``test_decks_that_reset_set_their_options_on_a_dot_options_line``.
   * - Fast edge at the floor
     - The arc step's floor of 0.5 ps over a 2.8 ps output edge: INVx2 at L ff, 5 ps and 0.53 fF, moved its fall slew from 2.831 to 2.774 ps at ``reltol=1e-4`` and half the step, 1.14 times the bound of 0.1% or 0.05 ps, and 1.10 times it at SL ff (the sample run again with the code of commit c256428).
     - minor
     - The floor comes down to a 24th of the shorter input ramp where that is less, which changes only the 5 and 7.5 ps slews into light loads. The settings check reruns its sample at half the step, because at ``reltol=1e-5`` the operating point of XNOR2xp5 A with B low at R ff fails.
     - The settings check of every characterisation; ``tests/test_arcs.py::test_time_step_follows_the_window_and_the_input_ramp``.
   * - Light-load band
     - Where the lightest input pin is inserted below a cell's first load, the training grid holds no load between it and the kit's first load (0.45 to 5.76 fF for INVx8), so the tables there come from the fitted model alone. Own decks at the review of commit e05681e put 95 INVx8 values of that band more than 5% from ngspice (L ss ``rise_transition`` at 40 ps and 1.11 fF, +11.35% and +1.34 ps; SL ff ``fall_transition`` at 320 ps and 1.21 fF, +2.79 ps, 0.72 of the bound), inside the specification's bound only through its 2 ps floor.
     - minor
     - The inserted interval gains a training load at its geometric middle, with the unseen centres on both sides of it, which makes the grid of INVx2 and INVx8 7 x 9. Both cells are also run at four loads inside the band, at every slew index and centre, and the model must meet its share there. In the characterisation of all nine variants at commit b527151, the worst ratio of the INVx8 tables against ngspice in the band, under the whole 5% or 2 ps, was 0.22 to 0.70 with the tables that the grid without the middle load gives and 0.07 to 0.15 with it, and that of INVx2 0.08 to 0.19 and 0.07 to 0.11. At L ss the first figures equal those of the library of commit e05681e looked up at the same band points (0.655 for INVx8, 0.186 for INVx2).
     - ``tests/test_arcs.py::test_inserted_light_load_gets_a_training_load_strictly_inside_its_interval``, ``test_light_band_lies_inside_the_inserted_interval_clear_of_its_runs`` and ``test_band_ratio_against_a_hand_calculation``; the band table of ``reports/arcs.md`` for every variant.

   * - Supply terms of r
     - With r constant and C_L quadratic in V (row 11), the model's delay per fF of added load drifted against ngspice's over the training supplies, from 1.0012 to 0.9841 of it at SL ff and from 0.9844 to 1.0224 at L ff, and the fitted C_L(V) took up the difference (gamma_1 = 0.345 and gamma_2 = 1.352 at SL ff, where C_L,meas(V) has a slope of 0.19 in x). The jitter of an added load then carried the drift: the worst relative jitter error was 9.38% (chain) and 9.35% (ring) at SL ff and 6.01% and 5.88% at L ff in the characterisation and signoff of all nine variants at commit b527151.
     - serious
     - r takes two supply terms, r(V) = r (1 + rho_1 x + rho_2 x^2), for the pull-down and the pull-up alike, beside C_L quadratic in V. V_TA and K stay quadratic in V, and the residuals keep their allowance weights. The form was chosen among 72 forms (smoothing, supply terms of r, form of C_L and weights) on the training runs alone, by leaving out one training supply at a time. The largest, over the nine variants, of the worst relative jitter error of the inner folds is 4.09% (L ff) for the chosen form, against 10.61% (SL ff) for the first slice's form, 4.23% with C_L scaled from C_L,meas(V) and 112.66% for the paper's constant form. The end folds give 4.93% against 12.97% (report of the characterisation of all nine at commit c3d5376). The unseen points, judged once with it in the signoff of all nine at commit c3d5376, gave a worst relative jitter error of 1.58% (chain) and 1.46% (ring), both at L ff.
     - ``tests/test_fit.py::test_chosen_fit_recovers_r_terms_load_and_gammas``, ``test_r_terms_hand_calculation``, ``test_jitter_of_two_model_delays_one_step_apart_hand_calculation``, ``test_supply_folds_never_hand_the_left_out_supply_to_the_fit`` and ``test_leave_one_supply_out_fits_without_the_left_out_supply``, the leave-out table of ``reports/chain.md``, and the ``chain_jitter_relative`` and ``ring_jitter_relative`` stretch rows of every variant.
   * - Kit median of a capacitance extraction
     - The sky130 netlists extracted with capacitance alone, as the plan first had them: the kit median was 16.82% at ss_100C_1v60, the CI sample, and 12.61% at ff_n40C_1v95, against 10%, and 5.99% at tt_025C_1v80 (signoff's reference check of the libraries characterised on the working tree of commit 2f33c76). At ss_100C_1v60 the falling edges were 15 to 27% faster than the kit's tables at the median of each cell's entries, and at ff_n40C_1v95 the rising delay of ``inv_1`` was 30% slower. ``inv_1`` is slow on its rising edge at every corner (+24% at tt_025C_1v80), while the kit's own netlist gives the same device sizes.
     - serious
     - The wires' resistance is extracted too (``extresist all``, and ``ext2spice extresist on``), as the plan foresaw when the median missed, one extraction for all three corners. In the make at commit 232236f the medians are 9.67% at tt_025C_1v80 and 9.88% at ss_100C_1v60, and 20.65% at ff_n40C_1v95 (a copy of that commit that writes the corner). ff_n40C_1v95 is left out of Liberty with that figure in the kit description, and stands in ``signoff/pending`` as ``plan:corner:sky130hd-ff_n40C_1v95``, as an ASAP7 corner would. Capacitance alone would pass tt_025C_1v80 alone.
     - signoff's reference check of every written sky130 corner, ``reports/sky130.md``, and ``tests/test_extraction.py::test_inv_1_has_two_devices_with_their_resistors_and_capacitors``.
   * - Whole model section
     - Every sky130 run loaded the whole ss section of ``sky130.lib.spice``, about 8 s of ngspice's time a session before the first time step. The first characterisation of ss_100C_1v60 took 1,248 s of user CPU time on 6 cores, about two thirds of it in some hundred sessions loading models, which would have been ten minutes of the 2-core CI.
     - serious
     - The runs include a file of the section's parameters and the subcircuits of the two devices alone (``models.device_subset``), which loads in 0.1 s. With it, and with the step and windows of the next row, the same characterisation took 108 s of user CPU time.
     - ``tests/test_kits.py::test_inverter_arc_on_the_model_subset_equals_the_whole_section``, one arc point of ``inv_1`` at ss_100C_1v60 with both, equal within 1e-9, and ``test_subset_of_a_bad_section_fails``.
   * - Step of the sky130 arcs
     - The sky130 stages are about ten times slower than ASAP7's, and arc step bounds of 5 to 40 ps failed the settings check: ``inv_16`` A fall slew moved +0.26% at 122.47 ps and 62.70 fF at half the step, against a bound of 0.1% or 0.05 ps (capacitance-only netlists, working tree of commit 2f33c76). The first windows, from the drive runs' delay alone, were short for most points, and every point was run twice.
     - minor
     - The bounds are 1 to 10 ps, and the settings check's worst change is 0.13 to 0.35 of its bound at the three corners (make at commit 232236f). The windows follow the drive runs' delay plus slew, and no point is run twice.
     - The settings check of every characterisation, in ``reports/sky130.md``.
   * - Points of a sky130 table
     - ``inv_16`` at ss_100C_1v60 missed the table's share after 25 points an axis: ``cell_fall`` against the model -0.55% at 1393.84 ps and 26.25 fF, 1.09 of its share (capacitance-only netlists, working tree of commit 2f33c76). The slow inputs into light loads bend the delay across the wide geometric intervals of the sky130 axes.
     - minor
     - A sky130 table holds up to 33 points an axis (the kit description's ``table_points``). The written tables hold 13 to 32.
     - The table sizes in ``reports/sky130.md``.
   * - Lumped pin load
     - Full-swing pins behind straight-ramp tables: NAND2xp5 into INVx8 pins 22.4% slow at R ss (705e29f).
     - serious
     - Arcs run behind the chain's measured edge.
     - ``sta_path_fo8``, ``sta_path_invx8``, ``sta_tree_fo2`` at 10%.
   * - Heavy-fanout pins
     - Pins at a fitted 0.8 of their charge: 32 INVx2 pins 27.01% fast (SL tt).
     - serious
     - Mean of threshold and full-swing charge; 20% where the kit's library misses 10%.
     - ``sta_chain_fo8`` 10%; paths with arcs into one or over eight pins 20%.
