.. ------------------------------------------------------------------
.. design_review.rst: findings of the design review and their cover
.. ------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

Findings R1 to R14 are those of the design review of the architecture,
section 2, which was held before any design work. Cases C1 and C2
came from a second reading of the plan and the specification, in which nothing
was simulated. Findings D1 and D2 were found while building the DC method and
the surrogate, and D3 to D5 while building the slow ramp, by the runs and
tests named in the last column. Findings P1 and
P2 came from a probe of the landed tool, in which copies of
``samples/gpiov2_typ.ibs`` were edited and read with ``anvil parse``, and
selections were given names that do not exist. Findings V1 to V4 were found while building
the V-t waveforms, by the runs and tests named in the last column. Findings
B1 to B9 were found while building the playback bench and the staged driver
model, by the runs and tests named in the last column; the playback study
(``doc/playback_study.rst``) gives the runs in full. Findings R17 and R19
are those of the review of the changes after the first landing, section 3,
that bear on the load-line check; they were built with it. R15 of the same
section is built in part with the second I/O pad: the per-cell netlists are
built, the budget rule is not. Findings G1 to G4 were found while preparing
the second I/O pad and by the CI runs of that work and of the load-line
commit, G5 to G9 by the probe runs of gpio_ovtv2, G10 to G13 by the runs
that built G9's fix, and G14 by the CI run after it. X1 to X3 were found
while building the input-only pad xres4v2. R29 of section 5 is built in part
with the Liberty reader of the kit bench. R18 and R23 of section
3 are built with the withheld models and CI's sample. R16 of section 3 and
R20 to R22 and R24 of section 4 were built with the slow ramp's thresholds,
the playback bench and the budget rule, and stand at the end of the table
with what covers them. R28 of section 5, and B10, which the committed
samples showed, were built with the stages' shares of the driver tables, and B11
was found by a probe of the meters' paths in that work. R26 and R27 of section
5 were built with the CI budget work.

The following table gives each failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A row marked "comes with"
names the part of the plan that is not built yet; its rule is written in that
part's pending row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - A ramp from exactly -VDD to 2 VDD never crosses its end rows, so
       ``find ... when`` fails there.
     - serious
     - The ramp runs 2 % past both ends.
     - ``tests/ramp.rs`` ``ramp_reads_both_end_rows``; the agreement bench
       reads both end rows of every table at every corner.
   * - R2
     - A real DC and ramp difference keeps an interval marked until the point
       budget is spent, so no table is written.
     - serious
     - A departure bracketed by DC points closer than 10 mV becomes a
       finding and is no longer marked; findings never stop a model.
     - ``surrogate::tests::ramp_window_edges_are_bracketed`` (a 5 mA
       window, edges bracketed within 8 mV); ``tests/ramp.rs``
       ``window_of_two_states_is_a_finding_and_the_table_is_written``.
   * - R3
     - Rows missing from the lock leave benches unrun and faults aimed at
       nothing.
     - serious
     - Every bench is added with its row; each fault names an existing row.
     - ``signoff run`` prints iv_unseen at every corner; both faults name
       ``spec:iv_unseen``.
   * - R4
     - Swapped rising and falling data can pass the t50 check.
     - serious
     - Playback starts from the settled level and measures t50 in its
       expected direction; a waveform that never crosses is measured at the
       window's end.
     - ``tests/playback.rs``; ``tests/subckt.rs`` (the swapped model jumps
       the wrong way); the planted swap caught by playback_crossing at 19.87
       to 19.93 in run "ci16".
   * - R5
     - A driven analog inout loads the pad through 150 ohm or less.
     - serious
     - Pins are driven, tied or open; ``PAD_A_*`` and ``AMUXBUS_*`` are
       refused when driven, and a tie needs a written reason.
     - ``buffer::tests::driven_analog_inout_is_refused``,
       ``analog_tie_needs_reason``; the xres4v2 hand calculation comes with
       that buffer.
   * - R6
     - Doubling L of ovtv2's pull-down unit leaves the model bins, so ngspice
       stops.
     - moderate
     - The fault targets gpiov2's ``com_pddrvr_unit_2_5`` (0.6 to 1.2 um).
     - The planted fault caught by iv_unseen at 15.0 to 20.2 in run "ci16".
   * - R7
     - A clean clamp knee at -40 C (nVt about 24 mV) needed 7 rounds of
       halving, so [GND Clamp] was lost at max.
     - serious
     - Round 0 is placed from the ramp curve's curvature, each curve keeps its
       own points, and intervals with a large indicator get up to 7 new points
       per round; budgets of 80 points and 8 rounds.
     - ``surrogate::tests::guided_clamp_within_budgets`` (55 points in 3
       rounds, against 68 in 5 unguided); the run report gives points and
       rounds per curve at every corner, and ``anvil guidance`` both.
   * - R8
     - The playback bound counted the copied shift D.
     - moderate
     - Bound on t50_pad - t_trigger (finding B7).
     - ``verify::playback::tests`` ``bound_counts_from_the_trigger``.
   * - R9
     - The input-only model was never played back.
     - moderate
     - The playback bench drives xres4v2's transistor pad and its model's
       clamps and C_comp through 50 ohm from -0.2 VDD to 1.2 VDD and back,
       0.5 ns edges, and gates the 50 % crossings with the I/O models'
       bound; the peak, trough and settled levels are printed. The ratios
       are 0.883 and 0.603 at typ, 1.095 and 0.733 at min (withheld, and
       listed) and 0.715 and 0.550 at max, rising and falling, all at the
       2 ps floor (runs "x24play").
     - ``verify::input_playback::tests`` (the bound just past on each
       edge in both orders, a missing measure, the source's lines, levels
       by hand); ``tests/ngspice.rs``
       ``input_playback_levels_against_a_hand_solution`` (within 1 mV of
       the hand solution; swapped clamps do not run).
   * - R10
     - A sign slip in the shared conversion flips tables and fresh points
       alike, and every bench passes.
     - moderate
     - Polarity is checked at typ against a deck spelled out in the test,
       with its own sign convention.
     - ``tests/ngspice.rs`` ``gpiov2_typ_polarity_from_plain_deck`` on
       ``samples/gpiov2_typ.ibs``.
   * - R11
     - ``reltol = 1e-6`` stopped gpio_ovtv2 and slowed gpiov2 sixteenfold.
     - serious
     - ``reltol = 1e-4`` in every run and in ``[spice] options``; a test
       keeps them equal.
     - ``gpiov2_typ_pullup_difference_at_minus_3v_within_one_percent``;
       ``kit::tests::spice_options_match_signoff_configuration``.
   * - R12
     - DC points priced as a seeded sweep put CI over 60 minutes.
     - serious
     - One sweep through the chosen points, three states a process, cached
       by the expanded deck. CI prints each stage's time.
     - ``.ci/run`` stage times; the README's figure table.
   * - R13
     - gpiov2 into 50 ohm settles with a 21 to 38 ns tail, so no realistic
       frequency holds every waveform uncut.
     - serious
     - Settling to 2 % of the DC level with the fixture, the tail as a
       finding in [Notes] (share left 10 ns after the data edge, fitted time
       constant), the stated frequency (4 MHz) from the settling measured in
       run "vtprobe"; a waveform that does not settle in the window leaves
       its model out and is named.
     - ``vt::tests`` ``departure_and_settling_by_hand``, ``tail_by_hand``,
       ``window_just_inside_and_just_past``; every waveform settled within
       the window at typ, min and max in the clean-clone CI run "ci6"
       (slowest min falling into 50 ohm to VDD, 110.38 ns of 124.55 ns).
   * - R14
     - A characteriser that refuses to write on its own checks turns a
       planted writer fault into a crash.
     - moderate
     - The characteriser stops only on failed runs or spent budgets; its
       findings are reported and the benches gate.
     - Both planted faults fail iv_unseen on value in ``signoff run``.
   * - C1
     - No row checks the V-t tables' length, start or settled end, so a
       table 145 ns long, or one cut at 10 ns, is written and passes.
     - serious
     - The ramp bench reads each written file and fails when a V-t table
       lasts longer than half the period, starts after leaving its initial
       level by 1 %, or ends more than 2 % from a fresh DC level. One common
       shift over the corners is checked by the characteriser
       (``vt::check_shift``) and not yet by a bench.
     - ``verify::ramp::tests`` ``each_rule_just_inside_and_just_past``,
       ``wrong_or_missing_tables_fail``; the common shift across corners
       stays pending (``ibis:bench:vt``).
   * - C2
     - A wide DC and ramp disagreement marks every interval in its range, so
       the point budget is spent before the 10 mV rule can end it.
     - serious
     - Where ramp and DC already disagree at both DC points bounding an
       interval, the finding is recorded and only the DC indicator refines
       it.
     - ``surrogate::tests::ramp_window_is_a_finding`` (one wide finding over
       1.002 V to 1.600 V, the table still written).
   * - D1
     - Under ngspice's HSPICE compatibility (``ngbehavior=hsa``, as signoff
       and the kit run it) every ``.dc`` point is a fresh operating point, so
       a downward sweep repeats the upward one point for point, doubles the
       cost and cannot show two stable states. The same mode makes each DC
       point cost a full gmin ladder at -40 C.
     - serious
     - The characteriser and the iv bench sweep each chosen point once. The
       DC decks go straight to coarse gmin steps (``noopiter``,
       ``gminfactor = 1000``), which cuts the cost of a point at -40 C by
       three quarters and leaves the solution. Two stable states are looked
       for by the two halves of the slow ramp, which follow one solution in
       time.
     - ``iv::tests::dc_deck_holds_one_sweep_per_state``; ``tests/ramp.rs``
       ``window_of_two_states_is_a_finding_and_the_table_is_written``, in
       which both DC sweeps agree and the ramp halves differ from 0.80 V to
       1.20 V.
   * - D2
     - A step of 6 mA and 31 mV width between two starting points is not
       marked, because the cubic and the local quadratic agree around it.
     - moderate
     - None in the DC indicator alone. Round 0 from the ramp and the ramp's
       departures place points on the step.
     - ``tests/misses.rs`` ``narrow_step_between_starting_points`` (33
       points in 3 rounds, worst error 0.085 of the tolerance).
   * - P1
     - The parser read edited files as good while it dropped data: a
       keyword it did not know ended a table early (``[Foo]`` inside
       [Pulldown], ``[GND Clmp]``), an unknown subparameter was skipped
       (``R_lod`` in [Ramp], ``C_cmp`` and plain words in [Model]), a second
       C_comp won, a [Pin] named a missing model, a [Model] stood twice,
       [IBIS Ver] was ``banana`` or not first, rows on a keyword line were
       dropped, dt = 0, a negative C_comp and a [Voltage Range] of 0 were
       taken, a line past 120 characters and a [File Name] unlike the file's
       name passed, and a byte-order mark or lone CR endings were refused
       with a wrong line or message.
     - serious
     - Every keyword is known and stands in its scope; an IBIS 4.2 keyword
       or subparameter that the parser does not read is refused as
       unsupported. Every line below a keyword is read by that keyword or
       refused. Values are held to their sign, the line to the limit of its
       IBIS version, the file to ASCII with LF or CR LF, and [File Name] to
       the file's own name. Every refusal names its line.
     - ``tests/ibis_cases.rs`` ``each_case_is_refused_on_its_line`` on the
       19 cases in ``tests/cases/ibis/`` (the 120-character line passes,
       121 is refused); ``parser::tests`` for the refusals found beside the
       probe (text after [End], scope, [Package], [Pin] columns, the
       version's line limit, non-ASCII bytes); the earlier round trips.
   * - P2
     - ``anvil characterize --buffer gpiov2 --buffer nobuf`` characterised
       gpiov2 and never named ``nobuf``; the same held for ``--corner`` and
       ``anvil verify --corner``.
     - moderate
     - Every name of a selection must exist, and a selection that matches
       no declared model names what was asked. Both are checked before the
       netlist is prepared.
     - ``characterize::tests`` (``nobuf``, ``nocorner``, an empty match);
       ``tests/cli.rs``, which also checks that no ngspice run starts.
   * - D3
     - The two ramp halves compared only at the table rows missed a window
       of two stable states between rows: a load bistable from 0.8 V to
       1.2 V showed at one row, 1.1995 V.
     - moderate
     - The halves are compared at every ramp sample; DC and ramp at every
       row, by ``.measure``.
     - ``tests/ramp.rs``
       ``window_of_two_states_is_a_finding_and_the_table_is_written``.
   * - D4
     - A ramp deck whose step follows its duration makes the planted 10 ns
       ramp cost as much as the 1 ms one (308 s for one state of gpiov2 at
       typ, measured), so the fault alone would add about 45 CPU-minutes.
     - moderate
     - The step is set for 1 ms, and the characteriser refuses a ramp
       sampled more coarsely than 2 mV.
     - ``tests/ramp.rs`` ``ramp_reads_both_end_rows`` (largest step);
       ``ramp::tests::span_and_step``; the fault's cost in CI.
   * - D5
     - signoff writes the kit's ``.lib`` section inlined, so a bench that
       renders the characteriser's ramp deck keys differently and simulates
       every ramp again, about 35 CPU-minutes in CI.
     - moderate
     - The cache key is taken over a canonical deck: comments dropped, a kit
       ``.lib`` section written out, one ``.param`` a line.
     - ``cache::tests::inlined_section_keys_like_lib_line``;
       ``tests/ngspice.rs`` ``signoff_header_keys_like_own_header`` on
       signoff's header in ``tests/fixtures/signoff/``; ``anvil cost`` of
       the agreement bench in CI.
   * - V1
     - Counted only in the edge's direction, the first departure missed the
       dip of a rising waveform against its edge (min rising to GND dips by
       3.4 % of its swing before it rises), so the common shift came out
       0.58 ns instead of 0.45 ns and a table of max began 0.89 % of its
       swing from its initial level (local ramp bench run).
     - serious
     - A departure counts either way; the ramp bench fails a table whose
       first row lies 1 % of the swing or more from the fresh initial level.
     - ``vt::tests`` ``departure_and_settling_by_hand`` (a 3 % dip);
       ``verify::ramp::tests`` ``each_rule_just_inside_and_just_past``; the
       ramp bench's ``vt_start_pct`` in run "ci6" (0.50 % at max).
   * - V2
     - With a 100 ps step limit and the default ``trtol``, dt from 20 % to
       80 % of typ rising to GND came out 2.7 % short of a 5 ps run, half of
       the ramp bench's bound.
     - serious
     - The waveform deck sets ``trtol = 1`` (0.26 % short, at a fifth of
       the cost of a fixed 20 ps step); the ramp bench steps by 10 ps.
     - Run "vtconv" (12 ns transients of decks edited outside the tool);
       ramp_edge in run "ci6", worst 0.22 % at typ.
   * - V3
     - One common shift spans all corners, but CI characterises each corner
       in its own process side by side.
     - moderate
     - A run that characterises some corners takes the other corners'
       waveforms from the cache, or simulates them in run folders named
       with its process number.
     - Run "ci6": each corner process took the other eight waveforms and
       four level runs from the cache (12 of 17 runs).
   * - V4
     - A [Notes] line that begins with a keyword's bracket is read as a
       keyword, so the file no longer parses (a note beginning "[Ramp]"
       did so in a local run).
     - moderate
     - The writer indents such a line by one space.
     - ``ibis::writer::tests::bracket_at_a_line_start_stays_text``.
   * - B1
     - ngspice takes any node named ``gnd`` for its global ground, so a
       subcircuit pin of that name held at 0.5 V was tied to 0 V.
     - serious
     - The subcircuit's ground pin is named ``vss``.
     - ``tests/subckt.rs``, the settled levels with both rails 1 V above
       node 0.
   * - B2
     - With one slope per V-t row in the coefficient solve, the two-waveform
       model of ``samples/gpiov2_typ.ibs`` played back into its own fixtures
       left its tables by up to 1.61 % of the swing.
     - moderate
     - Where a row changes the slope, Ku and Kd are solved with the slope of
       each side, 1 fs apart (0.48 % worst).
     - ``tests/subckt.rs``, playback into the four fixtures.
   * - B3
     - The two-waveform model missed the playback bound on 50 ohm to
       VDD / 2: 1.33 at typ falling and 6.47 at max falling, and up to 3.27
       on the scoring loads (run "pb0"). The driver turns on in three stages
       whose I-V shapes differ (the strong_slow devices behind 250 ohm are
       nearly linear, the strong units saturate), so no one pair of
       coefficients holds the current on a load between the rails.
     - serious
     - Each stage is metered by the edit list, characterised with its own
       tables and switching coefficients, and written as a scheduled model
       of [Driver Schedule] (all delays 0).
     - The playback_crossing row at every corner; run "pb2" of the playback
       study.
   * - B4
     - A stage's meter carries the current of the capacitance behind it
       (190 fF of C_comp's 606 fF at typ), which C_comp counts again, so a
       study playback of max rising came to 0.76 of the bound where it
       comes to 0.40 without the double count.
     - moderate
     - The capacitance behind each meter is read in the AC run of C_comp
       and its current taken off before the coefficients are fitted.
     - ``tests/ngspice.rs`` ``capacitance_behind_a_meter``;
       ``stage::tests`` ``coefficients_come_back_with_the_capacitance_taken_off``.
   * - B5
     - The transistor pad into a T element (65 ohm, 1 ns, open) stops with
       "timestep too small" once it has settled, at 17 to 24 ns, with any of
       gear integration, the default ``trtol`` or a 1 Mohm far end.
     - serious
     - The line is ngspice's LTRA without loss.
     - ``tests/playback.rs`` ``line_load_by_hand``; the line load in runs
       "pb0" to "pb2".
   * - B6
     - The LTRA line's breakpoints give two time points that ``wrdata``
       prints alike, which the sample reader refused as time going back.
     - moderate
     - The playback bench merges a row that repeats the time before it; the
       characteriser's reader stays strict.
     - ``vt::tests`` ``repeated_times_merge_where_asked``.
   * - B7
     - A playback figure counted from the data pin's edge would pass a
       model 10 % slow in the modelled part (finding R8).
     - moderate
     - The bound counts from the trigger, the data edge plus D read from
       [Notes], and the bench fails when the corners' files state two D.
     - ``verify::playback::tests`` ``bound_counts_from_the_trigger``,
       ``shift_read_from_notes``.
   * - B8
     - The staged model plays back its scheduled models, so the top-level
       model's own V-t tables, which only a simulator without
       [Driver Schedule] uses, are judged by the ramp bench's rules alone,
       and one of them shifted by 1 ns would pass every bench.
     - moderate
     - None yet; the planted shift moves a stage's table, which the
       playback bench plays. ``anvil playback --plain`` plays back the
       top-level model alone and reports its figures.
     - Listed as ``ibis:playback:top_level_tables`` in ``signoff/pending``.
   * - B9
     - On this session's machine CI used 6148 s of ngspice time to
       characterise and 6578 s under signoff (run "ci16"), 212 CPU-minutes
       against the budget of 100, and ended after 88 minutes on 8 cores; the
       length fault's three iv benches alone took 44 minutes. The same V-t
       deck took 85 s alone here against 48 s in run "ci6".
     - serious
     - The 10 mV ramp step (0.97 us at typ), the first saving of
       architecture section 12, was tried and not taken. It cut one 2 ms
       ramp from 370 s to 117 s (run "ramp1us", side by side), and at every
       corner kept the findings at the table rows (0), iv_unseen (0.414,
       0.249, 0.469 against 0.402, 0.254, 0.471 in run "ci16") and the
       guidance (DC operating points within 7 %, rounds 4, 3, 4 against 5,
       3, 4). It failed the Schmitt-trigger check of Vinh and Vinl, which
       read Vinh 1.3948 V against 1.4 V, past its 5 mV (run "ci17", tests
       stage), moved Vinl at min by 8.5 mV, and bracketed a departure at Vinh
       at typ that the 2 mV ramp did not. The ramps stayed at 2 mV then.
       The budget work took 10 mV state by state (R26): the high and low
       ramps were proved at every corner, the high-impedance ramp keeps
       2 mV, and the thresholds run on a 2 mV ramp of their own.
     - ``tests/ramp.rs`` ``schmitt_trigger_thresholds``, on the threshold
       ramp; run "rampstep" (``reports/ramp_step_gpiov2.txt``).
   * - R17
     - A near-tangent rule that flags any segment within tolerance of the
       load line flags the row next to an ordinary crossing, and fresh
       points there count the same crossing twice.
     - serious
     - Only a row where the gap has a local minimum in size without a sign
       change is a near-tangent; a fresh crossing within the tolerance over
       the gap's slope of a table crossing is that crossing.
     - ``loadline::tests`` ``near_tangent_is_reported_with_its_gap`` (a
       near-tangent at 0.1 mA and one at 1.0001 mA, just past 1 mA),
       ``ordinary_crossing_near_a_row`` (a crossing 0.05 mA from a row
       counts once, no near-tangent), ``crossing_at_a_row_counts_once``;
       ``verify::loadline::tests``
       ``same_point_within_tolerance_over_slope`` (0.099 V and 0.101 V from
       a crossing at 0.1 V allowed). The gap arrays are written in the
       tests, not kept as files in ``tests/cases``.
   * - R19
     - An operating voltage bounded by 5 % or 10 mV is tighter than the iv
       tolerance at the low level, so a table that passes iv_unseen fails
       the load line.
     - moderate
     - The operating point is judged in current, at the pad's operating
       voltage, against the iv tolerance: loadline_match is the current
       difference over the iv tolerance.
     - ``loadline::tests`` ``match_ratio_at_the_limit`` (at 1.0 and just
       past it, at 20 mA and at 1 mA); ``tests/loadline.rs``
       ``weak_tables_miss_by_hand`` (tables at 0.9 times the driver's
       current, ratio 2.0).
   * - R15
     - One shared netlist puts every cell into every cache key, so the
       length fault re-runs every pad's benches; the budget was priced at
       1 s per 100 DC points.
     - serious
     - ``anvil netlist`` writes ``build/netlist/CELL.spice`` per declared
       cell, holding the cell's subcircuit and every subcircuit below it;
       each ``[[cell]]`` names its own, and each bench deck includes the one
       file that holds its buffer's cell. CI keeps a fixed sample
       (``signoff/sample.toml``) and ``.ci/release`` proves the whole set,
       and the sample holds gpiov2 at every corner, because ovtv2 is
       characterised at no corner (G11). Both cells are ``[[cell]]`` rows of
       both configurations, and the release configuration's benches would
       judge ovtv2's models.
     - ``netlist::tests`` ``cell_netlist_holds_its_subcircuits_in_order``,
       ``each_cell_gets_its_own_file_with_its_own_edits``,
       ``edit_outside_the_declared_cells_fails``; ``verify::tests``
       ``each_cell_is_simulated_from_the_one_file_that_holds_it``;
       ``tests/ngspice.rs`` ``gpiov2_netlist_is_whole_and_holds_no_other_top_cell``;
       the budget part is R26.
   * - R18
     - A buffer and corner that misses is withheld, and a bench that judged
       no model fails, so with gpiov2 alone one miss at min failed every
       accuracy row at min.
     - serious
     - A description lists withheld corners with their measured errors.
       They are characterised into ``build/withheld/`` and judged by every
       bench, which prints their figures; the gated figure is the worst
       over the written models, and a corner without a written model fails.
     - ``tests/withheld.rs`` ``withheld_worse_figure_does_not_move_the_gate``
       (the worse withheld figure first, last and between),
       ``every_bench_fails_at_a_corner_with_only_a_withheld_model``,
       ``pending_rows_follow_the_withheld_models``.
   * - R23
     - A CI sample of gpiov2 at typ, gpio_ovtv2 at max and xres4v2 at min
       leaves min without an I/O model, while every bench runs at every
       locked corner.
     - serious
     - The sample is a fixed file, ``signoff/sample.toml``. It must name
       described corners once each and hold a written I/O model at every
       locked corner.
     - ``tests/sample.rs`` ``sample_without_an_io_model_at_a_corner_fails``,
       ``unknown_buffer_fails``, ``corner_neither_declared_nor_withheld_fails``,
       ``duplicate_model_fails``, ``unknown_key_or_garbled_file_fails``,
       ``project_sample_validates_and_its_written_models_are_committed``.
   * - G1
     - ovtv2's hotswap block calls ``sky130_fd_pr__res_generic_m1`` and
       ``m2`` as subcircuits, which the combined models define as R models,
       and ngspice stops with "unknown subckt".
     - serious
     - An edit may change the element letter (``element = "R"``); the three
       instances XRI26, XRI39 and XRI49 are edited with their reasons.
     - ``netlist::tests`` ``edit_changes_the_element``, ``edit_element_must_be_one_letter``,
       ``ovtv2_edit_matching_nothing_fails_with_its_name``.
   * - G2
     - A meter is tied to a subcircuit, not to a buffer, and
       ``sky130_fd_io__gpio_pudrvr_strong`` is shared: gpiov2's pull-up
       meters also sit in the netlists of the other cells that use it.
     - minor
     - None: a zero-volt source changes no current; each cell's netlist
       lists the meters it holds.
     - The banner of each ``build/netlist/CELL.spice``.
   * - G3
     - The load-line rows came without their ``[[bench]]``, so signoff
       failed loadline_match as unmeasured (the project's CI run of the
       load-line commit).
     - serious
     - The ``[[bench]]`` row of ``anvil bench loadline``.
     - Run ci19 of the closing note of the load-line work.
   * - G4
     - The length fault's patch takes the edit list's last lines as its
       context, so ovtv2's meters, added at the end of the list, kept it
       from applying; signoff reported the fault as an error (run ci20).
     - moderate
     - The patch is written again against the new list, with the same
       deliberate edit.
     - The faults check of ``signoff run`` (run ci21).
   * - G5
     - Driven high above VDDIO, ovtv2's pad has more than one DC solution.
       At typ and 4.733 V Newton from gmin steps gave 24.16 mA, where the
       slow ramp gives 4.296 mA, and round 0 fell back to ngspice's
       transient operating point at 3, 1 and 6 points at typ, min and max,
       which failed the run (run "ovtv2c").
     - serious
     - A description may ask, with its reason, for every DC point above a
       bound (``above_vdd``, a multiple of VDD) to be solved alone from
       rest: ``optran 0 0 0 100n 10u 0`` and ``op`` in a deck of its own
       (G9). ovtv2 asks above 0.3 VDD (G10). At typ and 4.733 V the point
       solved alone gives 4.270 mA (run "g9alone"). A Newton deck still
       fails on a transient operating point, and a deck that asks fails
       unless every one finished.
     - ``tests/ngspice.rs``
       ``transient_operating_point_settles_on_the_stable_solution`` (a
       bistable node against its roots by bisection, the points above the
       bound alone and the sweep without ``optran``); ``spice::tests``
       ``transient_operating_point_only_where_asked``; ``iv::tests``
       ``sweeps_hold_no_point_solved_alone``; ``buffer::tests``
       ``solver_methods_and_their_reasons``.
   * - G6
     - With trap and ``trtol = 1``, both falling waveforms of ovtv2 at min
       stop with "timestep too small" at 1.01 ns, on a meter's branch, 10 ps
       after the data edge ends (run "ovtv2c").
     - serious
     - A description may ask, with its reason, for gear integration of the
       edges, in the characteriser's and the benches' decks alike, or for
       another ``trtol`` of the waveform and playback edges. Gear with
       ``trtol = 1`` completes the falling edge into 50 ohm to VDD at min,
       within 0.049 % of the swing of trap with a 10 ps step limit (run
       "ovvt"), but stops ovtv2's rising edge into 50 ohm to ground at max
       at 1.01 ns (run "probe3"), and trap with ``itl4 = 100`` still stops
       at min (run "ovvt2"). ovtv2 asks for trap with ngspice's own
       ``trtol = 7``: it completes that rising edge at max within 0.316 %
       of the swing of trap with ``trtol = 1`` and ``itl4 = 100``, t20,
       t50 and t80 within 0.73 ps (run "ovvt2" D), and all twelve
       waveforms of ovtv2 complete with it (run "ovt3"). At typ its four
       waveforms stay within 0.54 % of the swing of trap with
       ``trtol = 1`` (run "ovtdc"), t20 and t50 within 1.7 ps.
     - ``tests/ngspice.rs`` ``edge_decks_carry_the_integration_method``
       (trtol = 7 on the waveform and playback edges, the ramp bench's
       edge unchanged); ``buffer::tests``
       ``solver_methods_and_their_reasons``.
   * - G7
     - A V-t window whose stop time has more than 7 digits (1.8 MHz:
       278.7778 ns) fails every waveform run, because ngspice's measure
       reads its time to 7 digits and finds it past the run's end (run
       "ovtdc", every waveform of ovtv2 at typ).
     - serious
     - The stop time is taken down to a whole picosecond, which keeps the
       window within half the period; gpiov2's 126 ns stays as it was.
     - ``tests/ngspice.rs`` ``waveform_window_of_an_odd_frequency_runs``
       (fails without the fix); ``vt::tests``
       ``stop_time_on_whole_picoseconds``.
   * - G8
     - Table rows are snapped to a 0.1 mV grid after they are chosen, and
       at ovtv2's knee at typ two rows fell on one voltage, so the DC-ramp
       comparison refused the grid ("[Pulldown]: voltages are not
       increasing", run "ovtdc").
     - serious
     - Rows that fall on one grid voltage are kept once, and rows out of
       order fail. The same DC points at typ pass the comparison (run
       "probe3").
     - ``iv::tests`` ``rows_on_the_grid_once_each``.
   * - G9
     - ovtv2's I-V surrogate exceeds its budget of 80 DC points for one
       curve: at min the pull-down (79 simulated, 15 more asked for after 6
       rounds, run "probe2"), at max the pull-up (75 simulated, 9 more
       asked for after 3 rounds, run "ovtdc"). At typ it stops after 6
       rounds. With the transient operating point the points of one sweep
       are not independent, because each starts from the state that the
       point before it left. At min 5.6628 V in the low state reads
       21.27 mA as a sweep's first point and 21.64 mA as its second, so
       from 5.5 to 6.0 V the pull-down's DC points lie anywhere from 18.6
       to 25.1 mA against 20.6 to 21.7 mA on the upward ramp, and the
       rounds from 4 on chase them. At max the first point of each high-state sweep
       lands on another solution (4.0694 V: 16.985 mA, then 16.313 mA,
       ramp 16.294 mA), and two points a round chase it. A step bracketed
       as a finding also raises its neighbour's indicator, to 26.1 beside
       the pull-down's step from 58.6 to 39.2 mA at 4.301 V at min and to
       146.9 beside its step from 89.6 to 44.5 mA at 5.364 V at max, which
       cost 9 and 14 points on stretches that agree with the ramp. At typ
       the surrogate finishes, but the model misses iv_unseen, 5.044 at
       4.83985 V, at a step of the pull-down from 74.9 to 40.2 mA between
       4.8397 and 4.8399 V, inside the range where the two ramp halves
       differ (run "ovt3v"), so it is withheld.
     - serious
     - Built as architecture section 5.2 now gives it. Every DC point above
       the description's bound is solved alone from rest by its own ``op``
       after the transient operating point (``decks/iv_op.sp``). Each such
       point is a job of its own, on threads beside the Newton sweep that
       the runner's permits hold to its worker count, and it is cached on
       its own. The characteriser's rounds and the iv and load-line benches'
       fresh points alike are solved this way. A point solved alone repeats
       to four digits after 10, 40 and 100 us of transient operating point
       (run "g9settle"), at 9.1 to 32.4 s of CPU each (691 points, runs
       "g9run" and "g9b"). A DC step is an interval narrower than the
       indicator's 2 mV whose currents differ by more than the tolerance.
       It is cut in four each round until its points are 0.2 mV apart, is
       then a finding with both currents in [Notes], and ends the cubic's
       and the quadratic's fits on either side. Neither changes a gpiov2
       point, because gpiov2 solves every point by Newton and has no such
       interval (its samples are rebuilt equal, run "g9gpio"). ovtv2 still
       exceeds the budgets at every corner (G11), and the budgets are not
       raised.
     - ``tests/ngspice.rs`` ``one_voltage_alone_gives_one_current`` (one
       voltage beside other points, in another order and from another
       cache: one deck, one current) and
       ``points_alone_keep_to_the_worker_count``; ``surrogate::tests``
       ``step_just_past_the_tolerance``,
       ``step_leaves_its_neighbours_unmarked`` (the neighbours above 0.25
       without the step's break, below it with the break),
       ``short_stretches_between_steps``, ``step_narrowed_to_its_width``;
       ``characterize::tests`` ``notes_give_the_description_and_its_methods``.
   * - G10
     - With ovtv2's points solved alone above VDDIO and Newton below it, the
       round 0 sweep at min failed: in the high-impedance state at 1.2403 V
       Newton, true gmin and source steps all failed and ngspice fell back
       to a transient operating point (run "g9run"). The receiver's Vinl at
       min is 1.2867 V, and its hysteresis is a second pair of solutions.
     - serious
     - ovtv2 solves every point above 0.3 VDD alone, 1.08 V at most, below
       Vinl at every corner (1.3629, 1.2867 and 1.4326 V at typ, min and
       max, runs "g9run" and "vinmax"). Newton's sweeps of 61 points in
       each state from -VDD to 2 VDD at every corner fell back only above
       VDDIO (run "g9newton").
     - The reason of ``[dc]`` in ``buffers/ovtv2.toml``; the Newton deck's
       failure on a fallback (``spice::tests``
       ``transient_operating_point_only_where_asked``).
   * - G11
     - ovtv2's points solved alone from rest lie on more than one branch
       above VDDIO, so the surrogate exceeds its budget of 80 points on the
       pull-up at every corner: at typ after 2 rounds (64 simulated, 29
       asked for), at min after 2 (71 and 51), at max after 1 (39 and 46)
       (runs "g9b" and "g9dbg"). At typ, 4.6338, 4.6343 and 4.6348 V in the
       high state give 5.431, 3.959 and 4.939 mA, each the same to four
       digits after 10, 40 and 100 us (run "g9settle"), so the scatter is
       the pad's, not the solver's. At min the points from 5.6 to 6.0 V
       scatter from 6.3 to 7.3 mA with one at 11.61 mA. At max the points
       at 6.7386 and 7.2 V give 20.58 and 27.98 mA, where the slow ramp's
       curve, on which round 0 was placed, runs on from 7.49 mA at
       6.3708 V.
     - serious
     - None built; ovtv2 declares no corner, and its three rows in
       ``signoff/pending`` give the figures. A solve from rest picks a
       branch by a race from power-up, while a pad in use reaches a voltage
       above VDDIO by moving there. The plan needs a choice for such a pad
       that keeps the rule of section 5.2, such as the tables above VDDIO
       taken from one half of the slow ramp with the DC points as its
       check, or a budget for branches.
     - ``ibis:gpio_ovtv2/typ``, ``/min`` and ``/max`` in
       ``signoff/pending``.
   * - G12
     - The first build of the points solved alone ran them as rayon tasks
       inside each DC chain. A worker that waited on such a join took up
       ovtv2's threshold ramp at max, so the three DC chains stood still
       behind it for more than 20 minutes (run "g9b", seen with gdb).
     - serious
     - The points solved alone and the sweep run on threads of their own,
       and a count of permits in the runner holds the ngspice processes to
       the worker count. The characteriser prints each task's failure when
       it happens.
     - ``tests/ngspice.rs`` ``points_alone_keep_to_the_worker_count``.
   * - G13
     - ovtv2's input-threshold ramp at max (ground to VDD and back, 2 mV
       samples, step limit 555 ns) ran 22 minutes without finishing (run
       "g9run"). The same deck finishes in 248 s with the table ramps'
       178 ns step limit (run "vinmax", Vinh 2.1614 V, Vinl 1.4326 V). From
       -0.5 V with 555 ns it covered 0.3 ms in 17 s (run "vinc").
     - moderate
     - None built, because ovtv2 is not characterised (G11); gpiov2's
       threshold ramps end in 53 to 65 s (run ci34).
     - Named in ``ibis:gpio_ovtv2/max`` in ``signoff/pending``.
   * - G14
     - The test of the logged ngspice time took ngspice's "Total analysis
       time" for user time and bounded it by the logged CPU time. It is
       elapsed time: beside a release run it read 0.447 s against 0.401 s of
       CPU time, and CI failed (run ci35).
     - moderate
     - The analysis time bounds the logged wall time, and the logged CPU
       time lies between 0.6 of it and the wall time, so half or twice the
       CPU time still fails.
     - ``tests/ngspice.rs`` ``logged_time_matches_ngspice_rusage``
       (runs ci36 and later).
   * - X1
     - xres4v2's weak pull-up, tied to the pad, lies within the rails in
       the one high-impedance current (0.695 mA out of the pad at -0.1007 V
       and 0.449 mA at 1.1 V at typ, run "x24typ"). Split where that
       current is smallest inside the rails (2.2 V), most of the pull-up
       stands in [GND Clamp]. Split at the ground rail, each clamp table
       steps by the pull-up's current at the split, and the tables need 239
       rows against 100 (run "x24char").
     - serious
     - None built. The pull-up is not modelled (TIE_WEAK_HI_H and
       PAD_A_ESD_H open), so the clamp tables hold the pad's own clamps,
       and ``ibis:xres4v2:pullup`` in ``signoff/pending`` gives the
       measurements. A meter on the pull-up's path would let [POWER Clamp]
       hold it over the whole range.
     - ``tests/ngspice.rs`` ``xres4v2_pullup_against_its_resistors``
       (tied, 0.674 mA at 0 V against 0.673 mA by hand; untied, no
       current).
   * - X2
     - The ramp bench passed by any model without [Ramp] with a line on
       stderr, so an I/O model whose [Ramp] was lost would have been judged
       by nothing.
     - moderate
     - A model that drives the pad and has no [Ramp] fails the bench with
       its name; an input model is named and passed by, and a corner where
       the ramp or load-line bench judges no written driver model fails,
       naming the input models passed by.
     - ``tests/withheld.rs``
       ``driver_benches_fail_at_a_corner_with_only_an_input_model``.
   * - X3
     - xres4v2's C_comp by charge lies far from its C_comp by AC
       admittance at min and max: 0.3071 against 0.2485 pF (23.61 %) and
       0.3412 against 0.2494 pF (36.85 %), against 0.2575 and 0.2481 pF
       (3.77 %) at typ (run "x24char"). The charge ramp, 0.5 V at 1 V/ns
       from VDD/2 - 0.25 V, crosses the receiver's Vinh at every corner
       (1.8468, 1.7089 and 1.9627 V). At min the same deck with a 0.3 V ramp
       from 1.35 to 1.65 V, inside the hysteresis band, gives 0.252 pF
       (+1.4 % of the AC value, run "x3probe"), so the excess comes with the
       receiver's switching inside the charge window.
     - serious
     - None built. min and max are withheld with their figures
       (``[withheld]`` in ``buffers/xres4v2.toml``, ``ibis:xres4v2/min``
       and ``/max`` in ``signoff/pending``); the bound of 10 % stays. The
       charge method's window is the plan's (architecture section 6); a
       window clear of the receiver's thresholds is a choice for the plan.
     - The ccomp bench, which judges the withheld models and prints their
       figures.
   * - R29
     - The kit bench loaded the model with the Liberty index, which is the
       total output net capacitance and holds the pin's own 1.117 pF, while
       the model carries C_comp; and ``anvil subckt`` triggers at 0.5 V,
       not at the file's input threshold.
     - moderate
     - The load half is built in the Liberty reader: the model's load is
       the index less the PAD pin's capacitance from the same file, and an
       index below it fails. The trigger half comes with the kit bench's
       delay part (``ibis:bench:kit``).
     - ``liberty::tests`` ``model_load_is_index_less_pin_capacitance``
       (a case whose timing index is its power index plus the pin
       capacitance) and ``load_below_pin_capacitance_fails``; the
       trigger case comes with the delay part.
   * - R16
     - Vinl and Vinh from DC sweeps are arbitrary, because under ngspice's
       HSPICE compatibility every DC point is solved afresh, so inside a
       hysteresis band neighbouring points land on either branch. A Schmitt
       trigger swept point by point gave a hysteresis of -0.198 V.
     - serious
     - Vinh and Vinl are read where the receiver's output crosses half its
       supply on the upward and downward halves of the slow ramp in high
       impedance, and the hysteresis is reported.
     - ``tests/ramp.rs`` ``schmitt_trigger_thresholds`` (a deck with
       thresholds of 1.4 V up and 1.0 V down); Vinh, Vinl and the
       hysteresis per corner in ``build/report/`` and the README.
   * - R20
     - The fidelity work could close with gpiov2 at 1.9 to 5.5 times the
       playback bound, the models still written and the miss parked on a
       pending row that no check fails.
     - serious
     - The playback bench came under signoff with the staged driver, and
       playback_crossing gates every written model at every corner. A model
       that misses is withheld and listed with its ratio, and only written
       models have samples.
     - The playback bench under ``signoff run`` in runs ci19 (0.292, 0.013
       and 0.460 at typ, min and max) and ci21 (worst 0.460);
       ``tests/withheld.rs``
       ``withheld_worse_figure_does_not_move_the_gate``.
   * - R21
     - A remedy could be shaped on the loads that score it: the diagnosis
       read the pad current on the scoring loads, and a schedule delay
       moves t50 freely per edge and corner.
     - serious
     - The loads were fixed before any remedy (``doc/playback_study.rst``,
       section 1): 30 and 150 ohm to VDD / 2 for the diagnosis, the gate
       load and four scoring loads run once per remedy. Every schedule delay
       is 0, and the stages' coefficients come from the four fixture runs
       and their meters alone.
     - The playback study's runs, each named with the commit of its models;
       the playback bench under ``signoff run`` in runs ci19 and ci21.
   * - R22
     - A partial fix leaves a corner missing. With gpiov2 the only I/O
       model, withholding it stops every bench at that corner, and the
       planted faults lose their model.
     - serious
     - The gate at all three corners was the exit condition of the fidelity
       work, and no partial fix landed. No bound was moved.
     - Runs ci19 and ci21: playback_crossing passed at typ, min and max,
       and every planted fault was caught on value.
   * - R24
     - The budget left out the length fault, whose netlist change re-runs
       the iv bench of the cell at every corner, so gpiov2 alone could
       reach 108 to 121 CPU-minutes.
     - serious
     - Every issue states its measured effect on the budget, the planted
       faults included, and CI prints the ngspice CPU time of each stage
       (``anvil cost``). The length fault is judged by the load-line bench
       since the budget work (R26).
     - Run ci32, held to two cores: 36 minutes and 61.8 CPU-minutes, the
       planted faults 2.9 of them; the length fault took 2227 s in run
       ci19.
   * - B10
     - A simulator that reads [Driver Schedule] adds the scheduled models
       and ignores the top-level [Pullup] and [Pulldown]. The committed
       samples' stage tables, each its own meter's current, added up to
       -44.97 mA against [Pullup]'s -38.97 mA with the pad at -VDD at typ,
       3.08, 3.40 and 2.62 tolerances off at typ, min and max, and the
       pull-downs 1.17, 1.33 and 0.92 off at 2 VDD. No bench judged that
       sum.
     - serious
     - Each stage's table is its share of the buffer's table, in
       proportion to its meter's current, so the stages add up to it at
       every row. The iv bench judges each share and the stages' sum
       against the fresh driver current, and both enter iv_unseen.
     - ``verify::iv::tests`` ``stages_sum_against_the_fresh_current``,
       ``shares_equal_to_the_tables_pass``; the stages' sum per corner
       (``gpiov2_stages_sum_pulldown_ratio`` and ``_pullup_ratio``) in the
       iv bench of the CI run of this work.
   * - R28
     - A stages' sum off the buffer's table cannot be mended by giving the
       residual to one stage (6 mA at -VDD is 2.7 tolerances of that
       stage's own judgement), and a refusal in the characteriser would
       leave no model to withhold.
     - serious
     - The residual is shared in proportion to the meters, and where the
       meters add up to less than 0.2 mA each stage keeps its own current.
       The meters' own sum against the buffer's table is a reported figure
       per corner, in the run report, the [Notes] and the iv bench's log,
       and never stops a characterisation.
     - ``stage::tests`` ``shares_of_a_residual_by_hand`` (three unequal
       meters, a 6 mA residual, off the grid and in the last interval),
       ``meters_summing_to_nearly_zero``; ``report::tests``
       ``meters_off_the_table_are_reported`` (0.26 of the tolerance);
       ``verify::iv::tests`` ``share_just_past_the_bound`` (1.001 fails,
       0.999 passes, the worse stage first and last),
       ``shares_refuse_bad_input``; ``verify::tests``
       ``scheduled_model_missing_from_the_file_fails_with_its_name``.
   * - B11
     - The proportional share puts the strong_slow node's junction current
       on every stage. Both strong_slow devices sit on one node, 422 ohm
       behind the pad (``Xresd_q0`` and ``Xres_q0`` of
       ``sky130_fd_io__gpiov2_odrvr_sub``). With the pad at -VDD in high
       impedance the pull-down's meter carries 5.82 mA from ground to the
       pad there (5.67 mA of it in the drain junction), and when the pull-up
       drives, the node rises to +0.668 V and that current stops, on the
       pull-down's meter. So the pull-up meters read 6.00 mA
       more than the pad, and the fast and late shares miss their own
       currents by 2.67 of the tolerance at typ, the strong_slow pull-down
       by 25.55 at 2 VDD (probe run "meterpath").
     - moderate
     - None yet. The stages' sum, which a simulator adds, is exact by
       construction, and at 0, 1.65 and 3.3 V meters and pad agree within
       1 uA, so the edges are barely touched. Proposed, and it changes
       architecture section 7.4: a stage's current is the change on both of
       its meters, which at -VDD adds up to -39.15 mA against the pad's
       -38.97 mA (0.09 of the tolerance; the weak leg, which has no meter,
       holds the rest).
     - ``tests/misses.rs`` ``shares_against_the_stages_node_currents``, a
       listed miss; ``ibis:stages:node_share`` in ``signoff/pending``.
   * - R26
     - The budget's savings reached 100 CPU-minutes only in the best case.
       Pruning the iv bench's states would drop judged points, two workers
       cannot share the iv bench's one job, B9 found a departure at 10 mV
       in the high-impedance ramp, and the run logs gave wall time, which
       overstates CPU time on shared cores. CI within 60 minutes on two
       cores was never shown.
     - serious
     - No state is pruned. The iv bench runs one job per state, and every
       bench and characterising fault build takes two workers. The table
       ramps of the high and low states take 10 mV samples, proved at every
       corner by run "rampstep" (worst 0.043 of the iv tolerance, findings
       unchanged). The high-impedance ramp keeps 2 mV, because at 10 mV it
       adds a bracketed departure of the clamps at typ and max. Vinh and
       Vinl come from a 2 mV ramp of their own, from ground to VDD and
       back. The length fault names the load-line bench, which catches it
       by 13.55 to 17.33 of its bound (run "lenprobe"). Each run log records
       its process's CPU time from its resource usage, and ``anvil cost``
       reads the budget in it.
     - ``ramp::tests`` ``table_ramp_just_past_its_step``,
       ``threshold_ramp_covers_ground_to_vdd_at_two_millivolts``,
       ``thresholds_read_on_the_wrong_half_fail``; ``tests/ramp.rs``
       ``schmitt_trigger_thresholds``, ``table_ramp_at_ten_millivolts``;
       ``tests/iv_fresh.rs`` ``split_states_give_the_currents_of_one_job``,
       ``failed_states_are_named``; ``spice::tests`` on a sleeping and a
       spinning process; run ci32, held to two cores (36 minutes, 61.8
       CPU-minutes of ngspice), and run ci33 on all cores.
   * - R27
     - The release run could not pass with gpio_ovtv2: its iv bench at typ
       took 100 minutes in one process against a time-out of 50, and the
       new rule solves about 250 of its points alone at about 40 s each.
     - serious
     - The release configuration's time-out of each bench follows from
       gpiov2's measured time per corner, with its reason beside it.
       The points solved alone are independent jobs, cached on their own
       (G9); gpio_ovtv2's bench times are not measured, because it is
       characterised at no corner (G11).
     - ``signoff/anvil_release.toml`` from run ci32;
       ``ibis:release:budget`` in ``signoff/pending``.
