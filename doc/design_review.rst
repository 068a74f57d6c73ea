=============
Design review
=============

1. Findings
===========

The plan was broken by working concrete cases through it. The findings, their fixes and what covers each
are listed in the following table. A finding whose part is not built yet names the row of
``signoff/pending`` that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - inv_1 cell_fall at 1.5 ns and 0.5 fF is +674 ps at 1.00 V and -62.9 ps at 1.80 V, so the logarithm
       of a 50 % to 50 % delay cannot be fitted
     - high
     - the output crossing time from the start of the input edge is measured and kept, and the input's
       threshold time is subtracted only when a table is written
     - ``tests/test_engine.py::test_negative_delay_from_positive_crossing``; the CI build writes
       -62.85 ps at that point of inv_1 at 1.80 V; the scaler interpolates the crossing time:
       ``tests/test_scale.py::test_delay_negative_at_some_anchors_is_scaled_through_its_crossing_time``,
       and ``tests/test_scale.py::test_non_positive_quantity_fails_by_place`` refuses a quantity at or below
       zero
   * - R2
     - least-squares cubic-by-quadratic fit misses nor3_2 at 1.65 V / 0 C by 10.7 % and the anchors by up
       to 4.8 %; three anchor temperatures miss by 7.5 % at 1.00 V / 85 C
     - high
     - PCHIP in V, then the polynomial through four or more anchor temperatures in 1/T or the local step
       the flow names (section 10), anchor at 1.62 V, leave-one-out study before the anchors are frozen;
       slew tables read along input slew in own slews (section 9)
     - the model: ``tests/test_scale.py`` (every anchor reproduced by every step, exact off the grid in
       both axes and in the last interval for a function linear in V and in 1/T, and for the polynomial
       one cubic in 1/T, monotone in V); the held-out check ``tavis heldout`` in both flows; the study
       ``tavis study config/release.toml config/dense.toml`` on the dense grid of both axes puts the
       release flow's 50 anchors at 85 % of the bound, so they are not frozen
       (``project:open:release-anchor-set``), and CI's 24 anchors stand in
       ``project:open:ci-anchor-set``; the anchor study report and review sections 9 and 10
   * - R3
     - one extended slew grid at every anchor makes the 1.80 V anchors run 800 ns ramps
     - high
     - shipped index points at every corner, extension rows only where a corner's own slews need them
     - tables hold the shipped index points and the points of ``config/refinement.toml`` at every anchor
       (``tests/test_refine.py``, ``tests/test_anchors.py``); extension rows were built and taken out
       again after their between points missed: ``project:unbuilt:extension-rows``; the scaler takes a
       row only from the anchors that carry it and bracket the request:
       ``tests/test_scale.py::test_extension_row_is_scaled_from_the_anchors_that_carry_it``,
       ``test_extension_row_is_dropped_where_its_anchors_do_not_bracket`` and
       ``test_extension_row_outside_its_temperatures_is_dropped``
   * - R4
     - the CI and release budgets were not summed from point counts
     - high
     - budgets from measured per-deck costs; a smaller CI sample
     - ``tavis budget config/ci.toml`` in ``make check`` prints each corner's passes; the CI budget report
       gives the 24-anchor sample's run on two cores, and the cold-anchor report the release projection
       (``tests/test_budget.py::test_passes_by_corner_with_later_rounds_as_retries``)
   * - R5
     - a fixed 5 ps step costs 7.2 s a point at 0.90 V / -40 C, and a fixed 1 us window misses an edge
     - high
     - each output edge its own transient, step and window from the expected edge, at most 1 % from a
       fine-step reference
     - ``tests/test_accuracy.py`` (nor3_2, 16 points at 1.80 V and at 1.00 V), ``tests/test_probe.py``;
       ``tavis accuracy config/ci.toml`` at one anchor of every supply (``tests/test_cli.py::
       test_accuracy_takes_one_anchor_at_every_other_supply``) in the characteriser accuracy report
   * - R6
     - the merged two-supply library cannot pass one signoff corner
     - high
     - signoff judges single-mode libraries; the merged one is tried with per-cell bias, else a ``tool:``
       row and the project's own checks
     - ``project:unbuilt:merged-library``
   * - R7
     - nor3_2 fall at 0.95 V is U-shaped in temperature, so one sign per supply is ill-defined
     - high
     - sign per temperature pair, flat within the model's error, crossovers confirmed at that pair
     - ``project:unbuilt:inversion``
   * - R8
     - a reset draws new mismatch samples, so the worst VIL depends on the number of sweeps
     - medium
     - side states changed with ``alter``, never ``reset``; the independent deck uses the same seed
     - ``project:unbuilt:noise-margins``
   * - R9
     - ngspice keeps every plot of a control loop, about 59 MB a low-supply point
     - medium
     - decks save only the measured node and run ``destroy all`` after each point; at most 160 points a
       deck
     - the peak memory of every deck of both flows, at every anchor, is checked against 1 GB by ``tavis
       budget`` (``tests/test_budget.py::test_memory_limit_just_past_fails``); the largest at the 24 anchors
       of the eight cells was 55 MB
   * - R10
     - a user limit of 6.0 on the delay ratio drops nand2_1, and ABC can no longer map
     - medium
     - inv_1 and nand2_1 are carried in every written library and kept in the reduced library
     - both are in ``config/ci.toml`` and ``config/release.toml``; reduced library:
       ``project:unbuilt:reduced-library``
   * - R11
     - mux2i_1 A0 rise_transition at 1.05 V, 60 C, midway between 0.65 and 1.5 ns, read 7.2 % high
     - high
     - refinement at every configured corner, midway along both axes
     - ``tavis heldout`` between index points; ``tests/test_between.py``

2. Cases from the second review
===============================

A second reading of the plan gave three more cases. Each was checked with the shortest run that shows it,
where one serves, and each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - a request at 1.00 V / -20 C loses the extension rows carried only by the -40 C anchor; a direct run of
       nor3_2 A to Y rise at 1.00 V, 1.5 ns and 92.5 fF gives output slews of 21.4 ns (25 C), 62.9 ns
       (-20 C) and 128 ns (-40 C)
     - high
     - extension rows from the requested corner's predicted slews, characterised at all four temperatures
       of the supplies used, extrapolated and flagged outside -40 C to 125 C (method, section 11.1)
     - ``project:unbuilt:extension-rows``
   * - S2
     - with extension rows only in the near-threshold table, a cell 12 times slower at every shared point
       shows a ratio of 23 and is dropped at a limit of 15 (worked by arithmetic, not simulated)
     - medium
     - both means over exactly the points present in both tables (method, section 11.2), with a selection
       test on an extended table
     - ``project:unbuilt:reduced-library``
   * - S3
     - 12 arc edges at 25 corners on the 7 x 7 grid are 14,700 transients, 40 of the 45 minutes on two
       cores before any check
     - high
     - CI characterises only the anchors its own corners use, sized from measured costs (method,
       section 11.3); this release's CI runs the two mode corners directly and its time is measured
     - ``tavis budget config/ci.toml``; anchors: ``project:unbuilt:anchors``

3. Review of the method as built
================================

The method as built departs from the plan in five places: the deck loop (``alter`` of sources and load,
``.temp`` once, no ``reset``), the step and window rules, the driver waveform beyond its table, the side
state and capacitance rules, and buf_8 as a mapping companion. A fresh review worked 128 corner cases,
50 interior points and the side states of a222oi_1 through them in ngspice. The deck loop, the window
rules, the driver waveform extension and the glitch handling held in every case run. The faults found
and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - the slew was taken from the slowest-delay state; a222oi_1 A1 to Y fall at 1.00 V, 125 C, 1.5 ns,
       0.5 fF has 909.1 ps and 247.8 ps slew in that state, and 354.5 ps slew in another
     - medium
     - the slew is the longest over states; one state alone is swept only where it has both the longest
       delay and the longest slew at all four corners
     - ``tests/test_engine.py::test_delay_and_slew_take_their_own_worst_state``,
       ``::test_larger_slew_elsewhere_sweeps_every_state``
   * - V2
     - the step followed the output slew alone; buf_8 A to X rise at 1.00 V, -40 C, 79 ps, 10.8 fF missed
       its reference delay by 1.17 %, and nor3_2 A fall at 1.00 V, -40 C, 651 ps, 1.19 fF by 0.99 %,
       because the input edge and buf_8's inner stage were crossed in one to four steps
     - medium
     - the input edge is written as 20 segments and held with a breakpoint every tenth of a ramp for two
       more ramps, so ngspice resolves it whatever the step; the two points then miss by 0.004 % and 0.012 %
     - ``tests/test_decks.py::test_edge_follows_the_driver_waveform``;
       ``tests/test_accuracy.py::test_fine_step_reference_cold`` runs both points at 1.00 V, -40 C
   * - V3
     - a 1 % bound cannot hold where a delay passes through zero; nor3_2 C to Y fall at 1.80 V, -40 C,
       1.5 ns, 2.2 fF gives -0.078 ps against -0.074 ps
     - low
     - errors are taken relative to the larger of the value and 10 ps, so 1 % never asks for less than
       0.1 ps
     - ``tests/test_accuracy.py::test_near_zero_delay_is_held_to_the_floor``; nor3_2 C at slow input slews
       in the sample
   * - V4
     - settled charge over swing makes rise and fall capacitance equal by construction (inv_1 A at 1.80 V:
       2.0563 and 2.0560 fF, shipped 2.390 and 2.214)
     - low
     - none: the settled charge is what a driver moves for either edge, and the reason is given in the
       method description
     - ``tests/test_capacitance.py`` against a second simulation; signoff's capacitance check
   * - V5
     - buf_8 is the only buffer, and Yosys's ``abc -liberty`` stops with status B on a library without one
     - low
     - the buffer is a mapping companion like inv_1 and nand2_1: if its model misses, the library cannot
       be mapped and CI fails
     - ``tests/test_synth.py::test_library_without_buffer_fails``; ``tavis map`` in ``make check``

4. Cases from a review of the built checks
==========================================

The project's own checks were run on made-up inputs, and four planted changes were applied to a copy of
the code. All four planted changes passed the 254 tests of the time, and several checks passed inputs
they must refuse. The cases, their fixes and the tests that now cover them are listed in the following
table. Each planted change is a patch under ``tests/faults/``, and ``tests/test_faults.py`` applies it to
a copy of the package and requires the named tests of its own test file to fail there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - the characteriser accuracy check took ``max()`` over tuples, which drops a NaN that follows a finite
       value, so a sample of a good point and then a NaN point passed
     - high
     - every row's delay and slew error must be finite before the worst is picked
     - ``tests/test_accuracy.py::test_non_finite_error_fails_wherever_it_stands`` (NaN and infinity, delay
       and slew, first and last)
   * - C2
     - the input-fall threshold taken without ``1 -`` (planted); the kit's 50 % trip points hide it
     - high
     - tests on a library of the project's own with input 40 % and 60 %, output 45 % and 55 %, slew 10 % to
       90 % and a derate of 0.5, against a hand calculation
     - ``tests/test_thresholds.py::test_case_input_threshold_times`` and
       ``::test_case_rc_cell_characterised_by_hand`` (an RC stand-in cell through the whole characteriser,
       within 0.2 % of the analytic ramp response); ``tests/faults/input_fall_threshold.patch``
   * - C3
     - the slew derate multiplied instead of divided (planted); the kit's derate of 1.0 hides it
     - high
     - as C2
     - ``tests/test_thresholds.py::test_case_table_slew_is_divided_by_the_derate`` and the RC test;
       ``tests/faults/derate_multiplied.patch``
   * - C4
     - ``rise_capacitance`` filled from the fall value (planted); the characteriser measures the two as
       equal (V4), so no characterised library shows it
     - medium
     - the corner writer is tested with unequal rise and fall values in both orders
     - ``tests/test_write.py::test_rise_and_fall_capacitance_from_their_own_values``;
       ``tests/faults/rise_capacitance_from_fall.patch``
   * - C5
     - ``rise_capacitance`` deleted by the power stripping (planted); the writer set it again at the end of
       the pin, so the value survived
     - medium
     - power stripping is tested on a cell of the project's own against an independently stripped copy
     - ``tests/test_write.py::test_power_groups_removed_and_every_other_attribute_kept``;
       ``tests/faults/rise_capacitance_stripped.patch``
   * - C6
     - ``tavis budget`` read deck records without checking them, and a file that was not JSON ended in a
       traceback
     - medium
     - every deck needs a positive finite ``seconds``, a positive integer ``peak_kb`` and a non-negative
       integer point count, and a bad file fails with its path
     - ``tests/test_budget.py``
   * - C7
     - the peak memory of a deck was the child's ``ru_maxrss``, which on Linux includes the parent's
       resident memory at the fork: a deck holding 11 MB was recorded at 55 to 58 MB, and a 64 MiB vector
       showed as 17 MB more
     - medium
     - ngspice is started through GNU time, which forks it from its own small process
     - ``tests/test_budget.py::test_runner_peak_matches_known_allocation`` (difference of two decks
       against a known allocation, within 10 %; 1.000 when run)
   * - C8
     - ``tavis pending`` looked only at the check part of a key, in one case, so
       ``project:open:kit-median`` or ``CI:ARCS:x`` passed
     - medium
     - any part of a key, in any case, that names an accuracy gate fails; ``project:unbuilt`` rows may name
       one of the project's own gates until its check exists
     - ``tests/test_pending.py``
   * - C9
     - ``tavis map`` skipped report lines it did not know, and a hung ABC would hang the build
     - medium
     - every line of the statistics report must be one of its known shapes and the cell counts must add
       up to the total; Yosys runs under a time-out that fails the map
     - ``tests/test_synth.py``
   * - C10
     - a user error (missing file, unknown kit, a corner at 130 C) ended in a Python traceback, and a bad
       corner was found only when its deck ran
     - low
     - every command reports a user error as one line and exits non-zero; ``tavis build`` checks supply,
       process, temperature and cells against the kit before any deck runs
     - ``tests/test_cli.py``
   * - C11
     - the writer stored ``bus_type : div/u_div/QInv;`` as ``div / u_div / QInv``, which OpenSTA and
       liberty-parser reject, and dropped a file's leading comment block
     - medium
     - a bare value is kept as its source text, and the leading comment block is written back
     - ``tests/test_liberty_writer.py``, which reads the written file again with liberty-parser and
       OpenSTA
   * - C12
     - the input edge had no test on a waveform whose corners all differ
     - low
     - none needed; the code was right
     - ``tests/test_decks.py::test_case_edge_by_hand`` (a slew between rows and one in the last
       interval, at the 21 in-between points) and ``::test_case_edge_past_the_last_row_extrapolates``

5. Cases from a review of the round trip
========================================

A fresh review worked 40 changes to a written file and 20 bad inputs through the round trip's four
comparisons, on subsets of tt_025C_1v80 and ff_n40C_1v95_ccsnoise that hold ff, latch, statetable,
test_cell, pg_pin and ccsnoise groups. Every change to a name, a named attribute, a table or a group's
presence was reported by at least two comparisons. The faults found, their fixes and the tests that cover
them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - sdfxtp_1's ``ff ("IQ", "IQ_N")`` written as ``ff ("IQ, IQ_N")`` passed all four comparisons, and
       OpenSTA then stops with SIGSEGV on the file; the same held for statetable, latch and unquoted or
       renumbered group arguments, because groups were matched by labels that drop quotes and join
       arguments
     - high
     - both full comparisons compare the arguments of every matched group whole
     - ``tests/test_liberty_compare.py::test_merged_arguments_are_seen_in_both_full_comparisons`` and
       ``::test_group_arguments_are_compared_whole``; planted change ``group_arguments_unread.patch``
   * - T2
     - ``tavis roundtrip --file d/arcs.lib --output d`` overwrote its own source, and liberty-parser
       then compared the new file with itself
     - high
     - an output that resolves to its source is refused before anything is read
     - ``tests/test_roundtrip.py::test_output_over_its_own_source_is_refused``
   * - T3
     - two ``--file`` arguments with one base name shared one output, and one of them reported a false
       difference in three runs of three
     - medium
     - two jobs with one output are refused before any is run
     - ``tests/test_roundtrip.py::test_two_files_with_one_output_are_refused``
   * - T4
     - a table with rows of unequal length crashed liberty-parser's decode with a traceback after the
       output was written
     - medium
     - every table of the original is decoded before anything is written, and fails with its file and
       line; liberty-parser's refusal of a table is held as an unreadable table and compared
     - ``tests/test_roundtrip.py`` (``ragged table``) and
       ``tests/test_liberty_compare.py::test_ragged_table_fails_in_tavis_and_differs_in_liberty_parser``
   * - T5
     - a bad number in ``values`` was refused by the writer at the line of ``values(``, after an empty
       output folder was made
     - medium
     - a table row is checked as it is read and fails at its own line; the output folder is made only
       after the original has been read
     - ``tests/test_roundtrip.py`` (``bad number in values``) and ``tests/test_liberty_parser.py``
   * - T6
     - a library holding no cell passed with nothing compared
     - medium
     - a library without a cell fails the round trip
     - ``tests/test_roundtrip.py`` (``no cell``)
   * - T7
     - an attribute moved past a sibling group was not reported, because attributes and groups were
       ordered apart
     - low
     - TAVIS's full comparison checks one order over attributes and groups together
     - ``tests/test_liberty_compare.py::test_attribute_moved_past_a_group_is_seen_by_tavis``
   * - T8
     - a dropped ``define`` was reported as ``define [10]`` followed by nine changed ones
     - low
     - a ``define`` is labelled by the attribute and group it defines, as liberty-parser keys it
     - ``tests/test_liberty_compare.py::test_define_is_compared``
   * - T9
     - the first of sdfxtp_1's 32 ``leakage_power`` groups dropped is reported as ``leakage_power [32]``
       missing and 62 changed lines, because repeated groups without arguments are matched by place
     - low
     - not fixed; the run fails as it must
     - ``project:open:roundtrip-shifted-place``
   * - T10
     - ``1e999`` in ``values`` passed the round trip as infinity in both readers
     - medium
     - a table number that is not finite fails its decode with file and line
     - ``tests/test_roundtrip.py`` (``number out of range``)
   * - T11
     - a file whose top group is ``cell`` failed with a message that named no file
     - low
     - the message names the file, the line and the group found
     - ``tests/test_roundtrip.py`` (``not a library``)
   * - T12
     - a table against an unreadable table was printed as a numpy array over two lines
     - low
     - a table is printed as its shape
     - ``tests/test_liberty_compare.py::test_ragged_table_fails_in_tavis_and_differs_in_liberty_parser``
   * - T13
     - a complex ``related_pin`` was held as a tuple's text by TAVIS and a list's text by
       liberty-parser, a false reader difference (reasoned, then run)
     - low
     - complex named attributes are joined the same way in both readers
     - ``tests/test_liberty_compare.py::test_other_forms_read_alike``
   * - T14
     - a group argument with a unit (``(1ns)``) is labelled ``1ns`` by TAVIS and ``1.0ns`` by
       liberty-parser, a false reader difference (reasoned, then run); no kit corner has one
     - low
     - not fixed
     - ``project:open:compare-unit-argument``, an expected failure in ``tests/test_liberty_compare.py``

Two cases were found not to be faults. Every ``;`` dropped from a written file is invisible to both readers,
and the writer always writes them. A bare expression such as ``when : A+S;`` reads alike in both readers
(``tests/test_liberty_compare.py::test_other_forms_read_alike``).

6. Review of reduced model includes and extracted netlists
===========================================================

Before the change to characterise on the kit's layouts extracted with capacitance, and to load only the
device models a cell uses, was built, cases were worked through the changed plan with only the
specification beside it. The two faults found are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - 100 ``tt_mm`` copies of extracted inv_1 at 1.00 V, 25 C, built from the section's files with the
       ``tt`` section's inline ``.param`` lines, gave a switching-point spread of 0.0 mV against 16.3 mV
       with the full ``tt_mm`` section, because ``MC_MM_SWITCH=1`` is an inline line of that section
     - high
     - the reduced include carries the requested section's own ``.param`` lines word for word
     - ``tests/test_models.py::test_kit_parameters_word_for_word``,
       ``test_mismatch_separates_the_copies`` (three ``tt_mm`` copies of extracted inv_1 under seed 1
       switch at 431.6, 476.2 and 436.1 mV) and ``test_typical_copies_switch_together``; the planted
       fault ``tests/faults/include_without_parameters.patch``
   * - E2
     - the merged library's sky130_fd_sc_hd__nor3_2__ntv judged on the kit's plain subcircuit while its
       tables come from the extracted layout: at 1.80 V the two netlists differ by a median of 14.7 % in
       nor3_2 cell_rise and 13.7 % in mux2i_1 cell_fall
     - high
     - each NTV cell's netlist is its extracted netlist with only the ``.subckt`` and ``.ends`` names
       changed, and its ``[[cell]]`` entry sets ``parasitics = ""``
     - the merged library is not built yet; the rule stands in the reason of
       ``project:unbuilt:merged-library``

7. Review of the cost of a cold corner
======================================

The change that cut the cost of a cold corner (table corners started from a finished corner, windows that
grow by the share of the swing seen, a load-linear estimate inside the table, decks sized to the workers,
a capacitance step from the output edge, and one include check per cell and section) was described to a
fresh reviewer with the specification. It was built before that review, and the review was run on the
built code with the project's own passes and ngspice. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - a point rerun for a coarse step kept the longer of its planned and its first window, so the 125 C
       corner started from the slower -40 C corner at 1.00 V ran its accepted edges in windows 8.6 times
       the planned one on average (xor2_4 A fall, 1.5 ns, 0.5 fF: 19 ns at a 5.5 ps step for a far
       crossing at 2.72 ns)
     - medium
     - the rerun takes the window planned from the edge just measured
     - ``tests/test_probe.py::test_coarse_step_reruns_on_the_planned_window_not_the_longer_one``; the 125 C
       table corners of buf_8, or4_1, xor2_4 and a222oi_1 fell from 23.2 s to 11.6 s in the review's run
   * - C2
     - the nearest corner by supply and temperature can be far slower: 1.80 V, 25 C started from
       1.00 V, 25 C ran 141 transients where the generic first window ran 113 (buf_8, or4_1, xor2_4)
     - medium
     - a source corner must have the same supply; the nearest temperature is taken
     - ``tests/test_engine.py::test_nearest_finished_corner_in_either_order``
   * - C3
     - a 200th of the output slew as the capacitance step cost up to 4.9 times the time points of the old
       rule at 1.80 V, 25 C (buf_8), where a 40th of the shorter of ramp and slew was within 0.13 % of a
       2000th of the slew
     - low
     - the coarser of the two rules
     - ``tests/test_capacitance.py::test_capacitance_step_is_the_coarser_rule`` and
       ``test_step_from_the_output_edge_against_a_tenth_of_it`` (nand2_1 at 1.80 V and 1.00 V, -40 C)
   * - C4
     - a point is kept at a step of a tenth of its slew, which admits -2.0 % on or4_1 C rise at 1.00 V,
       -40 C, 10 ps, 1.32 fF against a 2 ps step; the build plans a twentieth there and is 0.61 % low
     - medium
     - none yet; a bound from the delay (a 40th) gave -0.19 % on this point and was tried nowhere else
     - ``project:open:kept-step-rule``
   * - C5
     - a corner's tables depend on which other corners are configured, through its source corner (1.80 V,
       125 C alone and after 1.00 V, 125 C differed by up to 0.375 % in slew)
     - low
     - stated in the method; tables do not depend on the cache, and every value stays within the
       characteriser's bound. Anchors now take windows from anchors alone and decks are cut per corner, so
       an anchor's decks do not change when held-out or written corners are added
     - the method, section 4; ``tests/test_anchor_decks.py``; the release build of tt_n20C_1v27 (the
       scaling report)

8. Review of the scaler
=======================

The scaler, the written-corner rule, the held-out check with its left-out cells, the k-factor baseline and
the anchor study were described to a fresh reviewer with the specification, after they were built. The
reviewer worked cases on the recorded anchor, dense and held-out runs with the project's own code, in a
copy outside the repository. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - the 24 anchors miss points of the dense grid that the model never saw by up to 294 % of the bound
       (nand2_1 A rise_transition, 1.00 V, 0 C; inv_1 at 1.15 V, -40 C on the supply axis alone), while CI's
       held-out corner passes at 28 %, and ``tavis scale --vdd 1.18 --temp -15`` writes every cell unflagged
     - high
     - slew tables are read along input slew in own slews (section 9), and the release flow's anchors are
       ten supplies at five temperatures, at 35 % of the bound on the dense grid; a request at a configured
       corner leaves out that corner's left-out cells, and one at a corner not written is refused
     - the anchor study report; ``project:open:ci-anchor-set``;
       ``tests/test_scale_command.py::test_request_at_a_corner_not_written_is_refused``,
       ``test_request_at_a_corner_keeps_its_left_out_cells_out``
   * - D2
     - a corner of process ff or ss is written from the tt anchors and labelled with its own process
     - high
     - a corner whose process differs from the anchors' is refused, in the configuration and in the scaler
     - ``tests/test_anchors.py::test_corner_of_another_process_than_the_anchors_is_refused``
   * - D3
     - a held-out record of another temperature, or of another netlist kind, is compared without a word
       (1.65 V, 5 C judged against the 0 C record passed at 77 %)
     - medium
     - every record carries its corner and what it was built from (netlist kind, a hash of the refinement
       file), and a record of another corner or build is refused
     - ``tests/test_scale_command.py::test_direct_record_of_another_corner_or_build_fails``
   * - D4
     - cells that pass at tt_n15C_1v18 (a222oi_1, nor3_2, or4_1, xor2_4) were left out with those that miss,
       so a 30 % change to or4_1 there passed the check
     - medium
     - ``left_out`` names only cells that miss and ``write = false`` keeps a corner's file from being
       written; every other cell is still judged, and a left-out cell that now passes fails the check
     - ``tests/test_scale_command.py::test_left_out_cell_and_written_cell``,
       ``test_unwritten_corner_is_still_compared``
   * - D5
     - the left-out rule had no tests, and a left-out cell the corner does not hold was accepted
     - medium
     - tests added; such a cell is refused
     - ``tests/test_heldout.py::test_left_out_cells_are_listed_by_their_worst_in_both_orders``,
       ``tests/test_anchors.py::test_left_out_cell_the_held_out_corner_does_not_hold_is_refused``
   * - D6
     - an extension row carried only at 1.00 V and 1.80 V was bridged at 1.45 V (+57 %)
     - low
     - the anchors carrying a row must be consecutive
     - ``tests/test_scale.py::test_extension_row_across_a_gap_in_supply_is_dropped``
   * - D7
     - -273.15 C ended in a traceback; a configured corner above 125 C was refused as if run directly; the
       k-factor baseline could stop the held-out check
     - low
     - absolute zero refused in one line; only corners run directly are held to -40 C to 125 C; the baseline
       is computed inside its own error handling
     - ``tests/test_scale_command.py::test_temperature_at_absolute_zero_is_refused``,
       ``test_configured_corner_past_the_anchors_is_written_and_flagged``
   * - D8
     - documents and pending rows still described the scaler as unbuilt, and the CI budget was not measured
       again
     - low
     - the method's scaling section, the review rows of R1 to R3 and the pending rows were brought up to
       date; CI was timed again on the final commit
     - the CI budget report
   * - D9
     - found by the CI run after the review: the scaled tt_000C_1v65 of inv_1, nand2_1 and nor3_2 has no
       buffer, and ABC's mapper stops with status B, so ``tavis map`` fails
     - high
     - buf_8 joins CI's anchor cells, so every written CI corner carries a buffer
     - ``tavis map config/ci.toml`` in ``make check``; the CI budget report

9. Review of the slew model
===========================

The scaling of slew tables along input slew (the method, section 8) was described to a fresh reviewer with
the specification, after it was built and before the release anchors were changed. The reviewer worked
cases on the recorded CI, release and dense runs with the project's code, from scripts outside the
repository, and ran no ngspice. Over the 900 slew tables of the dense grid that the 24 anchors never saw,
2 tables were beyond the bound with the slew model against 29 with the earlier model, and 35 beyond half
the bound against 84. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - inv_1 A rise_transition at 1.15 V, -40 C, 1.5 ns and 0.5 fF is 243.5 ps against 230.1 ps direct
       (+5.85 %, 117 % of the bound); the request lies at 7.98 own slews, past the rows of the 1.00 V and
       1.10 V anchors, which take the shape of the 1.25 V anchor, and the bend lies at 4.9, 6.1, 5.2, 3.4 and
       2.5 own slews at 1.10, 1.15, 1.25, 1.45 and 1.80 V, so it does not stay at one number of own slews
     - high
     - the release anchors are ten supplies (1.00, 1.05, 1.10, 1.15, 1.20, 1.30, 1.40, 1.55, 1.70 and
       1.80 V) at five temperatures (-40, 0, 50, 100 and 125 C), the set the anchor study found within half
       the bound; CI keeps its 24 anchors, whose held-out corner passes
     - the anchor study report; ``tavis study config/release.toml config/dense.toml``
   * - S2
     - nand2_1 A rise_transition at 1.10 V, 0 C, 0.65 ns and 0.5 fF is 194.8 ps against 185.3 ps direct
       (+5.15 %): the logarithm of the output over the own slew bends in temperature too (0.0024, 0.0541,
       0.0826 and 0.1963 at -40, 25, 75 and 125 C) and the cubic in 1/T gives 0.062 at 0 C against 0.013
     - high
     - a monotone cubic in 1/T for that term was tried: the ten-supply set went from 49 % to 35 % of the
       bound on the dense grid, but on the 24 anchors the release held-out corners went both ways (buf_8 at
       tt_n15C_1v18 from 96 % to 78 %, mux2i_1 at tt_100C_1v35 from 53 % to 65 %), so it was not taken; the
       fifth anchor temperature brings the dense grid within half the bound
     - the anchor study report
   * - S3
     - an anchor with an added faster first row (0.005 ns) makes the arc's slew tables refused, so the corner
       cannot be written; no recorded anchor has one
     - low
     - none: anchors of one arc must start at one input slew, and the error names the slews
     - ``tests/test_scale.py::test_anchors_starting_at_other_input_slews_fail``

10. Review of the step along 1/T
================================

Finding G6 of the fourth review of the plan (a polynomial through the five release temperatures swings
between -40 C and 0 C) was fixed by letting each flow name its step along 1/T and by a dense grid that
judges both axes (the method, section 8). The change was then described to a fresh reviewer with the
specification only. The reviewer worked cases on the recorded release, dense and held-out runs with the
project's code, from scripts outside the repository, on one core, and ran no ngspice. The findings and
G6 itself are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G6
     - scaled from the release flow's 50 anchors, 1.27 V and -20 C missed at 22 points (mux2i_1 A0
       rise_transition +7.38 %, xor2_4 B fall_transition +6.83 %, buf_8 A fall_transition +5.48 %), and
       mux2i_1 at the anchor supplies 1.20 V and 1.30 V, -20 C by 199 % and 198 % of the bound; the study
       had judged only the supply axis
     - high
     - the dense grid gains -30, -20, -10, 25, 75 and 112 C, mux2i_1 and buf_8; the release flow names
       ``makima``, which put every release held-out corner within the bound with all eight cells
       (tt_n20C_1v27 at 91 %); the study with all anchors was at 98 %, on the supply axis, and with the
       side states scaled apart at 85 % (buf_8 cell_rise at 1.80 V, 25 C), so the set is not frozen
     - the anchor study report; ``tavis heldout config/release.toml``; ``project:open:release-anchor-set``;
       ``tests/test_study_point.py``
   * - T1
     - PCHIP, first taken as the step, keeps each interval monotone, so it cannot place a minimum between two
       anchors: buf_8 A cell_rise at 1.80 V, 25 C, 5 ns and 0.5 fF was 53.34 ps against 46.80 ps direct
       (279 % of the bound) in the kit corner tt_025C_1v80, where the polynomial gave 46.91 ps
     - high
     - PCHIP is not used by any flow; the study chose ``makima`` (48.80 ps there, 85 %)
     - ``tests/test_scale.py::test_delay_lowest_between_two_anchors``
   * - T2
     - with four anchor temperatures the local steps are worse than the polynomial: on a CI-like set drawn
       from the dense runs, 41 points missed with the polynomial, 265 with PCHIP and 328 with Akima
       (nand2_1 A cell_fall at 1.80 V, 0 C: 4 % against 120 %)
     - medium
     - the step is a key of each flow's ``[anchors]``; CI's flow keeps the polynomial
     - ``tests/test_anchors.py::test_step_along_inverse_temperature_is_the_flows_own``,
       ``tests/test_scale_command.py::test_configured_step_is_used_and_named``
   * - T3
     - ``tavis heldout config/release.toml`` failed, because the left-out cells of tt_n15C_1v18 and
       tt_n20C_1v27 came within the bound and must be written again
     - medium
     - the left-out lists, ``write = false`` and the two pending rows were removed in the same change
     - ``tavis heldout config/release.toml``
   * - T4
     - at 124.99999999999999 C the request's 1/T rounds onto the 125 C anchor's, and the local step took the
       line through the two coldest anchors: xor2_4 B fall_transition at 1.20 V was written as 66.74 ps
       against 81.34 ps at 125 C, unflagged
     - low
     - the end beyond which the line is taken is chosen by temperature
     - ``tests/test_scale.py::test_request_a_rounding_step_inside_an_end_stays_at_that_end``
   * - T5
     - the straight line in 1/T beyond the anchors is not shown to be sound: with 125 C left out and asked
       for, its median error is 8 % of the bound against 1 % for the polynomial, and with -40 C left out
       35 % against 13 %, while the polynomial's worst there is 6,652 % against 959 %
     - low
     - the written comment and the extrapolation flag name the form used; the kit's models are qualified
       only from -40 C to 125 C, so no direct run can judge either form
     - ``tests/test_scale_command.py::test_configured_step_is_used_and_named``;
       ``project:open:extrapolation-form``
   * - T6
     - the method and the study report still described the polynomial and a frozen release set
     - low
     - the method's section 8, the anchor study report and the scaling report were written again from the
       new runs
     - the anchor study report
   * - T7
     - the step could be chosen only in the study, and written corners did not say which was used
     - low
     - ``step`` in ``[anchors]``, the study's default; the written comment names it
     - ``tests/test_scale_command.py::test_configured_step_is_used_and_named``

11. Cases of the fourth review of the plan
==========================================

The fourth review of the plan gave six cases, G1 to G6. G6 is in section 10. The others are entered here
as the parts they concern are built; the following table gives each case's state.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - a timed path that holds a stage's side inputs at any sensitising value compares the table's slowest
       state with another one (mux2i_1 A0 fall at 1.80 V, 25 C, 0.01 ns and the last load: 398.5 ps with
       A1 low, 388.6 ps with A1 high)
     - high
     - the record keeps, for every point, the state that gave the delay and the state that gave the slew,
       and every swept state's own tables; the anchors of an arc share one set of states, each scaled
       apart, so a scaled table names its states too; the path decks that read it are not built yet
     - ``tests/test_states.py`` (picks on unequal values, garbled records, both states of one mux2i_1 A0
       fall point run directly, the recorded one the slower, and both states of the A0 rise point whose
       slews lie furthest apart, the recorded one the longer, each in a deck of its own with the side
       inputs at the recorded levels), ``tests/test_engine.py`` (slowest state in both orders and on a
       tie); the timed-path part stands in ``project:unbuilt:timed-paths``
   * - G2
     - noise-margin decks of 100 copies fit neither budget
     - high
     - not built yet
     - ``project:unbuilt:noise-margins``
   * - G3
     - inversion crossovers cannot be confirmed against one flat band
     - high
     - not built yet
     - ``project:unbuilt:inversion``
   * - G4
     - extension rows carried only by a supply's own coldest anchor are not bracketed between supplies
     - high
     - not built yet
     - ``project:unbuilt:extension-rows``
   * - G5
     - sweeping every state swept anywhere at every anchor takes the release flow past its budget
     - high
     - each anchor runs its own states first, then every state that gives some point of some anchor is run
       at every anchor in a pass of its own, which ran 7,970 points in the release build of c74d575; a
       first version took the union from the table corners alone and so dropped a222oi_1 states that give
       only inner points, and a fresh review found it before a release build with it had finished
     - ``tests/test_engine.py`` (a state of one point of one anchor joins every anchor, an inner-only
       winner joins, agreeing anchors keep one state, a direct run adds the union);
       ``tests/test_scale.py`` (a two-state family scaled state by state within 0.1 %, where the slowest
       table scaled as one misses by more than the bound, and anchors of other states refused);
       ``make build WORKERS=8`` on a clean clone of c74d575, 26 min 27 s (the scaling report)

12. Review of the shared side states
===================================

The union of side states over the anchors and the scaling of each state apart (commit b449f10) were
given to a fresh reviewer with the specification and the change. It worked eight cases through the code,
six of them as scripts on synthetic jobs and records, and ran no ngspice. Its four findings and their
state are listed in the following table. The fixes of F1, F3 and F4 were not given to a reviewer again.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - the union came from the four table corners, so a state that gives only inner points of an anchor
       whose corners two states win was no longer run there (a222oi_1, nine states per pin)
     - high
     - each anchor runs its own states first, and the union is taken from the picks at every point
     - ``tests/test_engine.py::test_state_slowest_only_inside_the_table_joins_the_union``
   * - F2
     - a corner run directly swept only its own winner while the scaler scaled the union, so the held-out
       check compared states unlike
     - medium
     - a corner run directly adds the anchors' union to its own states (commit 476722f)
     - ``tests/test_engine.py::test_state_slowest_at_one_point_of_one_anchor_is_swept_at_every_anchor``
   * - F3
     - the anchor study refuses a candidate set drawn from two flows whose shared states differ, and a row
       with an anchor left out keeps states that only that anchor brought in
     - medium
     - the scaler scales the states that give some point of some anchor in hand, matched by their levels,
       so anchors may list them in another order or have swept states that give no point there; a
       leave-one-out row still keeps a state that a remaining anchor picks only inside its table, which a
       flow built without the left-out anchor might not have run
     - ``tests/test_scale.py::test_states_matched_by_their_levels_whatever_an_anchor_lists``,
       ``tests/test_scale.py::test_state_that_gives_no_point_of_the_anchors_in_hand_is_not_scaled``
   * - F4
     - a record built before the change failed with "no side-state record" or a missing state, without
       saying that the build is older
     - low
     - the record's build names its side-state rule, and a record without it is of another build
     - ``tests/test_scale_command.py::test_direct_record_of_another_corner_or_build_fails``
