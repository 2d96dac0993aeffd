.. ------------------------------------------------------------------------------
..  design_review.rst    findings against the plan and where each is covered
.. ------------------------------------------------------------------------------

=============
Design review
=============

1. Plan findings
================

The findings below came from a reading of the plan against the requirements
before design work, each with a failing case. The last column names the test
or run that covers it now, or the open-list row that stands for it while its
part is not built.

==== ================================================ ======== ========================================================= ==============================================================
#    failing case                                     severity fix                                                       covered by
==== ================================================ ======== ========================================================= ==============================================================
R1   Output crosses 50 % before its input (inv_4,     serious  Crossings are searched from the start of the input ramp   ``test_measure.py`` (output crossing ahead of the input);
     1.5 ns, 0.5 fF at tt), so "first crossing after           and signed delays are kept (``iffy.measure.crossing``).   ``test_characterise.py::test_inv_4_falls_before_its_slow_input``
     the input" finds none                                                                                               (ngspice at that point)
R2   Gate-drain overlap lifts the output 40 to 50 mV  serious  The cell-driven window is judged on crossing times, and   window_CELL rows at tt, ss and ff (``python -m iffy trees``, 
     past the rail, so a per-sample 0.5 % window               the overshoot is its own figure. Every-sample containment clkinvkapwr_1 at its smallest slew into the 3-node gate_301
     fails on clean runs                                       stays for step-driven linear trees.                       among its runs); ``overshoot_pct_vdd`` of every window bench
R3   Build over 200 CPU minutes, past 60 minutes on   serious  Full pulses, many points a process, one ngspice session   ``reports/budget.md``
     two cores                                                 an arc, benches run once.
R4   The pfet-length patch has nothing to patch in    serious  ``iffy.netlist`` writes each cell into build/netlists,    ``[[fault]] clkinv_pfet_length`` (fails ``arcs``) and
     the kit's SPICE                                           and the patch doubles l of X0 and X2 there.               ``clkinv_pfet_length_window`` (fails
                                                                                                                         window_lpflow_clkinvkapwr_1); its drift catch is
                                                                                                                         ``iffy:fault:clkinv_pfet_length_drift``
R5   raw_fall_for_rise crashes instead of failing     serious  Every input is a full pulse, so the patched edge reader   ``[[fault]] raw_fall_for_rise`` (fails ``arcs``) and
                                                               returns the other edge's time, a finite wrong value.      ``raw_fall_for_rise_window`` (fails
                                                                                                                         window_lpflow_clkinvkapwr_1)
R6   One ramp behind a fixed R_d misses by 16 to 22 % serious  The driver is tabulated by slew and load and picked by    models/CORNER/drivers.json (``[[rebuilt]]``),
     on clkinvkapwr_1                                          effective capacitance.                                    ``test_driver.py``; the window_CELL rows drive every unseen
                                                                                                                         sample tree with the tables; the pi and playback gates are
                                                                                                                         pi_CELL rows for the cells that keep an arc; the arcs that
                                                                                                                         miss stand as ``iffy:pi`` and ``iffy:driver`` rows (``doc/reduce.rst`` 8.4)
R7   The ordering bench has no second corner, and a   serious  The ordering bench runs all three corners itself and      ``iffy:part:ordering``, ``iffy:fault:corner_swap``
     swap of model names alone moves little                    corner_swap swaps whole rows.
R8   A PWL step of 0.1 ps shifts a 2 ps RC by 2.5 %   serious  ``uic``, capacitors at 0 V and the source already at      ``step_bounds`` row; the single RC section of the step bench
     of VDD                                                    VDD behind 50 ohm.                                        (bounds equal the exact response)
R9   rkk_for_rki slips under 0.5 % behind 2 kohm      serious  Source resistor 50 ohm, the fault fails on a named tree,  ``[[fault]] rkk_for_rki_steps`` and
                                                               and the closed-form test is a second command.             ``[[fault]] rkk_for_rki_closed_form``
M1   KAPWR declared on cells that have no such port   minor    pg_pin groups come from each cell's own ``.subckt``.      signoff ``liberty`` pins items of all eight cells at tt;
                                                                                                                         ``test_liberty.py::test_pg_pins_follow_each_cell`` and
                                                                                                                         ``test_related_power_pin_is_kapwr_only_where_the_cell_has_it``
M2   Drift windows taken from tt flag every ss sample minor    Each corner's window comes from its own driver tables.    ``iffy:part:drift``
M3   A 3-node tree cannot hold eight leaf sinks       minor    Sinks never exceed the tree's leaves.                     ``test_tree.py`` (3-node cases of every set)
M4   Latch searches may never bracket, and a 10 %-of- minor    Pass is Q at the expected rail within 10 % of the         ``test_constraint.py``: ``test_search_that_never_brackets_names_its_deck``,
     rail pass converges on the metastable point               unconstrained delay; the window doubles six times, then   ``test_search_doubles_its_window_and_counts_it``, ``test_setup_delay_limit``;
                                                               the search fails with its deck.                           the latch constraints of every corner in each build (``reports/budget.md``)
M5   Latch start-up state is arbitrary                minor    Each latch deck opens the latch, sets D and closes it     ``test_constraint.py::test_layout_places_the_edges``;
                                                               before it measures.                                       ``test_characterise.py::test_load_deck_moves_the_latch_data_while_closed``
M6   A failed transient in a ``.control`` loop need   minor    A point fails on an error line, "timestep too small" or   ``test_ngspice.py``
     not change ngspice's exit code                            "aborted" in the log, or a raw file ending early.
M7   Raw files for every point reach 6 GB             minor    Each raw file is reduced to a row in its worker and       ``reports/budget.md`` (peak size of build/runs)
                                                               deleted.
==== ================================================ ======== ========================================================= ==============================================================

2. Second review of the plan
============================

Three more cases were found by reading the plan and the specification. Each
was checked as the table says.

==== ================================================ ======== ========================================================= ==============================================================
#    failing case                                     severity fix                                                       covered by
==== ================================================ ======== ========================================================= ==============================================================
S1   Raising a side-branch resistor from 400 to       serious  Per-level ordering holds for capacitors and corners. For  ``test_side_branch.py`` (exact response: 25.72 ps against
     440 ohm moves sink A (1 kohm, 20 fF) from                 a raised resistor, no sink's integrated delay (T_Di) may  25.43 ps, T_Di unchanged); the rule is in ``iffy:part:ordering``
     25.7 ps to 25.4 ps, although its Elmore delay             fall, and its level crossings are reported only.
     is unchanged, so a correct tree fails the
     zero-violation ordering row
S2   A written setup of half the true value passes    serious  Each written constraint is simulated in its own deck and  every build (``iffy.constraint.verify``, 84 trials at tt);
     the 30 %-short check, and 70 % of a negative              must pass there, and 30 % of its magnitude (at least two  ``test_verification_catches_half_the_setup``,
     hold is the safer side                                    tolerances) towards violation must fail.                  ``test_verification_moves_a_negative_hold_further_negative``
S3   Tree and path runs never get the two-tmax check, serious  A fixed subset of tree and path runs repeats at tmax / 4  step trees: the step bench repeats every run at tmax / 4; cell
     and the ordering margin comes from lumped loads           with sink crossings held to 0.25 % or 0.25 ps, and the    trees: every window bench repeats gate_301 and gate_302 at
                                                               ordering margin comes from those runs.                    tmax / 4 for every arc and corner (``tmax_check_ratio``);
                                                                                                                         ``iffy:part:paths``, ``iffy:part:ordering``
==== ================================================ ======== ========================================================= ==============================================================

3. Changes found while building
===============================

The first build showed the points below, where the plan was silent or did not
hold. Each is fixed as stated.

==== ================================================ ========================================================= ==============================================================
#    case                                             fix                                                       covered by
==== ================================================ ========================================================= ==============================================================
B1   The stop time of a point cannot come from its    Two long points at the least slew and both ends of the    every characterisation run; a point that has not settled
     neighbour's result when all points of a round    load axis calibrate the output transition against load,   within 1 % of its rail fails
     share one ngspice process                        and every window is sized from that line.
B2   Leakage at ngspice's default gmin of 1e-12 S is  The leakage deck runs at gmin = 1e-15 S.                  signoff ``arcs`` leakage items at tt
     mostly gmin current (3.31 pW against 0.076 pW
     for clkinvkapwr_1 with A low at tt)
B3   signoff runs a ``no_corners`` command once for   The step bench works in ``$SIGNOFF_DIR`` when it is set.  ``step_bounds`` row
     each corner, side by side, so a fixed run
     folder is shared by three runs
B4   With a ``[[spec]]`` row configured, signoff only ``iffy pending`` fails CI when a corner has neither a lib ``test_pending.py``; ``iffy pending`` in .ci/run
     notes a corner that has no lib                   nor a row. All three corners have their lib since the ss
                                                      and ff builds.
B5   tmax from the slower output edge: isobufsrc_4    tmax comes from the faster of the two output transitions  the two-tmax check of every table; ``test_make_point``
     A to X at 1.5 ns and 255 fF moved its fall slew  and the settling time from the slower, each calibrated at
     by 7.8 times the allowance between tmax and      the four corners of the grid.
     tmax / 4
B6   Energy windows sized on the output alone: the    A window is valid only when the supply current left at    ``test_reduce_point_needs_the_supply_settled``,
     SLEEP to X energy of inputiso1p_1 at 10 ps and   its end, over its length, is under 1 % of the switching   ``test_supply_settle_time``; signoff ``arcs`` energy items
     0.5 fF came to 9.2 fJ against 13.0 fJ, past      charge plus 0.01 fC, and calibration sizes the windows
     signoff's factor of 1.35                         on the supply's settling.
B7   A closed latch has two operating points; an      Each latch state is reached by a transient first, and     ``test_characterise.py::test_latch_leakage_holds_each_stored_level``
     ``op`` with a nodeset on Q alone, or with         every node's voltage at its end is a nodeset of the       (ngspice); signoff ``arcs`` leakage items of the latch
     nodesets from the open latch, fell into the       state's operating point. The run fails when Q is not
     other state (D high, Q stored low)                within 10 % of VDD of the stored level.
B8   A cell netlist line without ``l`` was accepted,  A transistor line must carry four nodes, a kit model, w   ``test_netlist.py::test_garbled_latch_netlist_fails``
     and ngspice would have used the model's default  and l.
B9   ``pytest.approx`` has an absolute floor of       Comparisons of seconds, farads, joules and coulombs pass  ``test_kit.py::test_index_range_picks_least_and_greatest``,
     1e-12, so every comparison of ps, fF or fJ       ``abs=0``.                                                ``test_steps.py::test_tmax_check_reports_the_largest_difference``,
     values passed whatever the value                                                                           ``test_characterise.py::test_reduce_point_takes_leakage_over_the_window_length``
B10  abc maps the isolation cells as plain gates:     None in the library, whose functions are right and proved ``test_yosys.py::test_sleep_drives_the_enable_pin_of_every_isolation_cell``
     ``sleep`` drives pin A of an inputiso1p_1 in an  equal; a flow must keep these cells dont_use for logic    (strict xfail), open-list row ``iffy:miss:yosys_isolation_pins``
     OR chain of iso_ctrl, where its SLEEP pin        or place them from its power intent.
     belongs
B11  The settle allowance of eight slower transitions The settling time is counted from the end of the input    ``test_characterise.py``:
     counted the supply's settling from the start of  ramp, as the latest of the output entering 0.5 % of its   ``test_calibration_waits_for_the_latest_settling``,
     the input ramp, so at the slow end of the grid   rail and the supply settling on either edge, and the      ``test_calibration_doubles_the_window_of_each_corner_alone``,
     every quiet interval held a 2.5 ns ramp again;   allowance is 1.25 times it. A point that has not settled  ``test_unsettled_point_doubles_its_own_window``,
     the tt build took 41 CPU minutes and three       is simulated again with its settling time doubled, at     ``test_enable_windows_close_and_move_the_data_on_short_ramps``;
     corners would have taken about 97 minutes on two most three times. The latch's closing edges and data      the settle check of every point; ``reports/budget.md``
     cores                                            moves take 50 ps ramps.
B12  Splitting both axes of every failing cell        Each failing cell is split along the axis whose           ``test_characterise.py``:
     stopped the sink inverters at 13 by 15 points:   curvature, from the grid's second differences, causes the ``test_split_axes_follows_the_curvature``,
     an ff build of commit 5e249b1 left out inv_1,    miss, for six rounds and 20 points an axis, the worst     ``test_curvature_ratio_at_the_edge_of_the_axis``,
     inv_2, inv_4 and isobufsrc_4 SLEEP to X, whose   cells first.                                              ``test_refinement_takes_the_worst_cell_first_at_the_axis_limit``;
     worst centres lay 2.07 to 2.37 times half the                                                              the worst centre of every arc in build/reports
     limit
B13  Every round of an arc and every step of the      One ngspice session in pipe mode an arc, and one a worker ``test_ngspice.py``:
     constraint search started ngspice again and      for the constraint search, takes each round as a batch of ``test_session_keeps_its_circuit_between_batches``,
     loaded the combined model library                commands.                                                 ``test_session_matches_a_batch_run`` and the failure cases of
                                                                                                                a session
B14  A grid point of isobufsrc_4 SLEEP to X rise at   Each input edge of a pulse is a transient of its own from ``test_characterise.py::test_isobufsrc_sleep_grid_points_match_ngspice_meas``
     ss (1452 ps, 1.354 fF) lay 2.35 % (delay) and    the DC operating point before it, and the two runs are    (three grid points against a plain .meas deck, ngspice);
     4.47 % (slew) from signoff's run: the second     read as one record, so the edge reader still sees both    ``test_second_run_follows_the_first``
     edge of the pulse started from what the first    edges of the pulse and the raw_fall_for_rise patch still
     left on a node that only leakage holds           returns the other edge.
B15  A session batch longer than the pipe (two runs   The commands go in from a thread of their own while the   ``test_ngspice.py::test_session_takes_a_batch_longer_than_the_pipe``
     a point at up to 20 points an axis) blocked      answers are read.
     ngspice and the build on their pipes
==== ================================================ ========================================================= ==============================================================

4. Review of the driver and window design
=========================================

The driver and window part was read once more before it was built, with
ngspice runs at tt on clkinvkapwr_1 and clkbufkapwr_8 into lumped loads and
four unseen trees. The findings below came from that reading, and the last
column names what covers each now.

==== ================================================ ======== ========================================================= ==============================================================
#    failing case                                     severity fix                                                       covered by
==== ================================================ ======== ========================================================= ==============================================================
W1   Sink pins bracketed by whole-swing charge over   serious  Each sink pin is bracketed by its least and greatest      ``test_window.py::test_w1_root_fall_inside_its_window``
     swing: inv_4 on a falling input draws 6.1 fF up           Q(v)/dV over the five levels of the edge, measured on the (ngspice); the bracket is now the incremental one of W6
     to 20 % and 8.2 fF over the swing, and the root           inverter's own netlist at four ramps, and the brackets
     of clkinvkapwr_1 at 10 ps into unseen_111                 are written with the driver tables.
     crossed 50 % at 315.8 ps against a window from
     364.9 ps
W2   Mixed driver parameters: the earliest start of   serious  Each load point around the effective capacitance drives   ``test_window.py::test_window_order_on_every_tree_case`` (all
     one load point with the duration of another gave          the tree with its own (t0, dt, R_d), and the window is    72 fit, unseen and gate trees, both edges, three slews);
     unseen_112 a window whose earliest came after             the least earliest and greatest latest over them.         every window bench, which fails on a window out of order
     its latest
W3   raw_fall_for_rise could not fail the window: it  serious  One edge reader, ``measure.edge_times``, serves the       ``[[fault]] raw_fall_for_rise_window`` (fails
     edited only the lumped-load path, and a rebuilt           characteriser and the window bench, and the bench reads   window_lpflow_clkinvkapwr_1)
     driver table absorbs the error                            the committed tables.
W4   The latch's SLEEP_B to Q arc moves Q only on a   serious  The tree deck takes the lumped-load deck's stimulus: two  window_lpflow_inputisolatch_1 at tt, ss and ff, which needs
     rising SLEEP_B, so one pulse gives one edge at            SLEEP_B pulses with D moved while the latch is closed.    both edges of Q at every root and sink
     most
W5   The speed target counted against ngspice's whole minor    The figure is ngspice's own analysis time against the     reports/bounds_speed.md; the target is missed
     process, where the networkx constants alone took          window with its constants, held in arrays.                (``iffy:miss:bounds_speed``)
     more than the target
==== ================================================ ======== ========================================================= ==============================================================

5. Second review: the window's soundness and the remaining parts
================================================================

The landed window bench was probed again, run on fresh generator trees at six
cells and three corners, and the plan of the remaining parts was read once
more. W6 to W8 were found in the landed code and W9 to W12 in the plan. The
last column names what covers each now, or the open-list row that stands for
it while its part is not built.

==== ================================================ ======== ========================================================= ==============================================================
#    failing case                                     severity fix                                                       covered by
==== ================================================ ======== ========================================================= ==============================================================
W6   The secant Q(v)/dV bracket does not bound a      serious  Each sink pin is bracketed by the least and greatest      ``test_window.py``: ``test_single_line_into_inv_4_lies_in_its_window``
     node: a single line of 10 kohm from a 1.5 ns              incremental capacitance dQ/dv on the edge's swing,        (2, 10 and 30 kohm, ngspice), ``test_secant_bracket_misses_the_single_line``,
     ramp into inv_4 at tt crossed 50 % 45.3 ps after          sample by sample on ramps of 5 ps to 5 ns.                ``test_sink_pins_against_a_meas_deck`` (least and greatest
     its latest bound, because inv_4's dQ/dv reaches                                                                     current by .meas), ``test_incremental_capacitance_*``; the
     20.3 fF at the Miller peak                                                                                          window_CELL rows on the gate sample
W7   The margin rule was chosen on its gate sample:   serious  The margin of an arc at a corner is its worst miss over   ``test_window.py::test_the_margin_reads_fit_trees_alone``;
     margins pooled over the corners were adopted              the fit sample at that corner, a rule fixed on the fit    the check of the rule on all 24 fit trees (``doc/window.rst``
     after an unseen miss of clkbufkapwr_8 at ss               set, and the window rows judge the gate set (gate_301     section 5); the window_CELL rows on the gate sample;
     (1.01 % of VDD)                                           to gate_324), written after the rule was fixed.           ``iffy:part:window_fit_set``
W8   A tree session took its step from the lightest   serious  Each tree's step follows from its own driver edges,       ``test_window.py``: ``test_tree_gives_the_same_crossings_alone_as_beside_others``,
     tree in it, so inputiso1p_1 at ss passed its              rounded down to 10 ps over a power of two, and trees of   ``test_plan_steps_each_tree_from_its_own_edges``,
     tmax / 4 check at 0.75 beside unseen_108 and              equal steps share a session; PWL ticks cut the input      ``test_tree_step_*``, ``test_groups_share_a_session_only_on_equal_steps``,
     failed at 1.23 without it                                 ramp and the cell's switching (``doc/window.rst``         ``test_ticks_*``, ``test_tick_count_*``, ``test_cell_switching_*``,
                                                               section 2.2).                                             ``test_the_cell_moves_on_the_ticks_step_and_the_rest_on_the_trees``;
                                                                                                                         ``tmax_check_ratio`` of every window bench
W9   The resistor ordering fails at transistor level: serious  The element ordering is judged on linear trees behind     ``iffy:part:ordering``
     behind clkinvkapwr_1 a 10 % raise of a side-              the fitted driver; the transistor-level raises are
     branch resistor lowered a sink's integrated               reported.
     delay by 0.79 ps
W10  SDF written with three digits of the 1 ns unit   serious  ``write_sdf -digits 6``, and arrivals agree within        ``iffy:part:paths``
     rounds each arc to 1 ps, and a ten-stage chain            0.01 ps.
     drifted by up to 2.0 ps
W11  A drift bench run at every corner holds ss to    serious  The drift bench sets its own corners (``no_corners``).    ``iffy:part:drift``
     the tt baseline
W12  The budget table did not add up, and faults that minor    The table is corrected, and each fault's build remakes    reports/budget.md after each part lands
     rebuilt every table would add about 60 CPU                only the cell and corner its command reads.
     minutes
==== ================================================ ======== ========================================================= ==============================================================

6. Faults found after landing
=============================

Each row below is a fault that a later run found in landed work; the commit
messages hold its attempts and runs.

==== ================================================ ======== ========================================================= ==============================================================
#    failing case                                     severity fix                                                       covered by
==== ================================================ ======== ========================================================= ==============================================================
W13  Pi rows rested on gate_301 to 306; gate_314 and  serious  Pin capacitance is the charge between the slew            gate_314 and gate_321 in the gate sample; the open list's
     gate_321 broke them (inputiso1p_1 at tt 1.46)             thresholds; misses are listed on the whole gate set.      rows measured on the whole gate set
W14  clkbufkapwr_8 at ss crossed its window on        minor    Least-squares driver; each point's residual covers its    gate_312 in the gate sample; ``iffy pending``'s driver
     gate_312 (1.49 %); slope R_d then raised driver           neighbouring loads.                                       growth check
     figures (1.90 to 4.81)
W15  OpenSTA's accuracy claimed beyond the sample,    minor    Claims name the whole gate set; the netlists are named    README sections 1 and 4, doc/sta.rst section 4,
     and netlists without layout parasitics unnamed            schematic, without layout parasitics.                     doc/characterisation.rst section 1
W16  The W13 pin capacitance lost isobufsrc_4 A to X  serious  Sink pins are Liberty's two receiver pieces, split at     pi_lpflow_isobufsrc_4 on the gate sample, gate_321 included
     at ss (1.26, held at 0.99) and 194 cases                  50 %; the pi's capacitors switch there.
W17  The W16 pieces, at one slew and load, lost 96    serious  Each sink pin takes its arc's receiver tables at its      pi_held rows; held cases on the open list
     cases (inv_1 tt gate_315, 1.23)                           PERI slew and 2 fF load.
W18  The W17 pins lost isobufsrc_4 A to X at ff       serious  Piece 1 at the middle load held it (0.79) but lost 12     pi_held rows on the open list
     (1.46) and 32 more cases                                  cases; the W17 form stays.
==== ================================================ ======== ========================================================= ==============================================================
