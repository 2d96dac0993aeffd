.. ------------------------------------------------------------------------------
..  window.rst    Bounds window of a cell driving an RC tree
.. ------------------------------------------------------------------------------

======================
Cell-into-tree windows
======================

1. Design
=========

The window bench holds every transistor-level crossing of a cell driving an RC
tree to a window built from the Rubinstein-Penfield-Horowitz bounds. Each
built arc drives the trees of a case set side by side, each tree behind its own
instance of the cell, with the kit's inv_1, inv_2 or inv_4 at every sink. The
same trees are then driven in the bounds engine by the arc's Thevenin ramp
drivers, whose tables were fitted into lumped loads when the library was built
(``doc/characterisation.rst`` section 5). Every crossing of the root and of the
sinks at 10, 20, 50, 80 and 90 % of the swing must lie in its window.

The parts of the window differ in how far they can be trusted, and the table
below says which part rests on a proof and which on a fit.

========================================== ===================================================
part                                       standing
========================================== ===================================================
bounds of a linear tree behind a linear    rigorous: section II, 2.1 of "The Waveform
ramp source and a linear resistor          Bounding Approach to Timing Analysis of Digital
                                           MOS IC's", extended to a saturated ramp by
                                           superposition (``doc/bounds.rst``)
the cell as a ramp behind R_d              fitted on lumped loads; each grid point carries
                                           its worst residual
the sink pins as linear capacitors         bracketed by the least and greatest incremental
between their least and greatest dQ/dv     capacitance measured on ideal ramps; the Monotone
                                           Response Theorem of section II, 2.2 covers
                                           nonlinear capacitors so bracketed on RC lines,
                                           and the report states that it has no proof for
                                           RC trees; the Miller current of a sink depends on
                                           its input's slope, which the ramps only sample
the arc's margin                           calibrated on the fit sample of trees at the
                                           arc's own corner; no unseen or gate tree moves it
========================================== ===================================================

The window is judged on crossing times rather than on every sample. The
input couples through the gate-drain overlap of the output stage and lifts
the output beyond the rail before it moves (clkinvkapwr_1 at 10 ps into a
3-node tree, design review finding R2), and no source within the rails can
bound that. The feedthrough is reported as its own figure.

2. Cell into tree
=================

2.1 Deck
--------

``iffy/decks/cell_tree.sp`` holds one arc of one cell at one corner. Every tree
of the set is included from tests/cases/trees and driven by its own instance
of the cell, whose related and side pins share one set of sources. Each sink
is the input A of the inverter named in the tree file, whose output carries
2 fF. Beside each tree, one more instance of the cell drives the tree's pi
load (``doc/reduce.rst`` section 8). Only the input, the roots, the sinks and
the pi loads' roots are saved. The trees whose time
steps agree at all three slews share one ngspice session (section 2.2), and
the three slews are points of that session (``doc/characterisation.rst``
section 2.5).

The stimulus is the one of the lumped-load deck. A combinational arc gets a
full pulse run as two transients, each input edge from the DC operating point
before it, and the two are read as one record (``doc/characterisation.rst``
section 2.2). The latch's SLEEP_B to Q arc gets two SLEEP_B pulses with D
moved while the latch is closed, so Q rises on the first and falls on the
second (design review finding W4). The slews are the smallest, the middle and
the largest of the arc's grid.

2.2 Time step and settling
--------------------------

Each tree takes a time step from its own edges, so a tree gives the same
crossings alone as beside other trees (design review finding W8). At each
slew the step is a 25th of the driver's quicker 20 to 80 % span into the
tree's smaller effective capacitance, on either edge, at most 10 ps, and
rounded down to 10 ps over a power of two. Trees whose steps agree at every
slew share a session. The cap of 10 ps holds the slow slews, where the 10 %
crossing of a 3-node tree comes within a few picoseconds of the input's 50 %
crossing and the allowance is 0.25 ps.

The cell itself takes its own step where it moves. Two sources on nodes of
their own, ``vtick_ramp`` and ``vtick_cell``, put PWL corners into the run,
and ngspice ends a time step on every corner. The first cuts each ramp of the
related input into 42 equal parts, a 25th of the ramp's 20 to 80 % span or
less. The second bounds the step by a 25th of the cell's quicker 20 to 80 %
span into the smallest load of its grid. ngspice starts the step after a
corner at a tenth of the gap and the longest step between corners was 0.53 of
the gap at every slew (``reports/budget.md`` section 4.4), so the corners are
placed 1.8 times the bound apart (``TICK_SPREAD``), over the span where the
cell switches: from two 10 to 90 % spans ahead of the input's 50 % crossing (or of
the earlier 10 % crossing into that load, when it comes first), but not
before the ramp's start, to one such span after the later 90 % crossing. Both
come from the arc's driver tables and not from the tree, so trees of one arc
share them. The repeat at tmax / 4 puts four times as many corners into the
same spans.

Two rules were tried on the fit set first. With the driver's span into the
tree alone, fit_2 (40 nodes) behind clkinvkapwr_1 at tt and 10 ps took its
step from its own slow edge, and its sinks' 10 % crossings moved by 2.68
times the allowance below at tmax / 4. Holding the whole run to the quicker
of that span and the input ramp's passed the fit set, but made the latch's
SLEEP_B to Q bench at ss take steps of 0.078 ps at tmax / 4 over 93 ns of
settling, about 1.2 million of them, and pass the bench's 20 minutes in the
signoff run of 2026-12-20 on commit 6b54e28. With the input ramp's ticks and
no ticks over the cell's switching, fit_2 behind the latch at tt moved by
1.27 times the allowance: the latch's output into its smallest load switches
in about 20 ps at tt, while fit_2's step is 10 ps.

The quiet time after each input edge is 1.5 times the single-pole estimate
t0 + dt + ln(100) T_D of the slowest node, taken behind every load point from
the smaller effective capacitance up to the tree's total and with the largest
sink pins. Trees that share a session take the greatest quiet time of theirs.
Every saved node must lie within 1 % of VDD of its rail at the end of each
window, or the run fails.

The 3-node and the 40-node trees of the set that the bench runs (gate_301 and
gate_302) are run again at a quarter of their own time steps, for every arc
and corner and at all three slews. Every sink crossing at all five levels
must agree with the first run within 0.25 % or 0.25 ps, whichever is larger,
or the bench fails. The rule above was fixed on fit trees: with the driver
tables committed in commit 6b54e28, the window bench on the fit set (``iffy
window --set fit``, every cell and corner) repeated fit_1 and fit_2 within
0.27 of the allowance at every arc and corner, the most at inputisolatch_1 at
ss. Before the ticks over the cell's switching the same run gave 1.27 at the
latch at tt. With the cell's corners 1.8 times the bound apart, the same run
on commit ae69b2e gave 0.30 at most (isobufsrc_4 at ss) and a worst crossing
0.0009 % of VDD beyond its window, and took 1453 CPU seconds. The margins were
then taken again by the three-corner build of the same commit, and moved by
at most 0.016 ps.

2.3 Crossings
-------------

Every crossing is read by ``measure.edge_times``, the one edge reader that the
characteriser uses as well. It is given the span of each output edge of the
pulse and the edge asked for, and it returns the crossing times at shares of
the swing counted from the rail that the edge leaves. Each crossing is taken
from the input's 50 % crossing on the edge that causes it. Each level must be
crossed exactly once in its direction, or the run fails.

3. Driver and load
==================

The driver tables give, at every slew and load of the arc's grid, the start
t0, the duration dt and the resistance R_d of a saturated ramp that matches
the cell's 10 to 90 % crossings into that load, and a residual. The ramp
starts t0 after the input's 50 % crossing, and its response on a lumped load
C is the closed form of a ramp through R_d into C. The three figures are
fitted to the five crossings by Levenberg-Marquardt. The residual is the
greatest difference at the five levels between the point's ramp and the cell,
on the point's own load and on the grid loads either side of it
(``doc/characterisation.rst`` section 5): a neighbour drives a tree whose
effective capacitance lies between grid loads, so its window must cover its
miss off its own load. With the residual of its own load alone,
lpflow_clkbufkapwr_8 at ss put the 80 % fall crossing of gate_312's node n3
0.71 ps (1.49 % of VDD) before the window: the point at 5.4 fF, the earliest
neighbour, has R_d 1749 ohm and a residual of 0.34 ps there, and its ramp on
gate_312 crossed 80 % 1.18 ps after the cell. Over its neighbouring loads the
same point's residual is 6.1 ps, and in a probe of that arc into gate_312 at
its three slews with the committed tables every crossing lay 7.7 % of VDD
or more inside its window (the closest, the 90 % fall of n3 at 10 ps, 12.2 ps
inside). The residual widens every window: the
median widths of README section 4 grew from 32.7 to 122.2 % with the tables
of commit 390bb20 to 61.1 to 270.7 %.
The bench reads the committed tables in models/CORNER/drivers.json, never
those of the build it runs beside, so a fault in the edge reader shows against
windows that it cannot move.

The tree is driven on a slew of the grid, so only the load needs choosing.
The effective capacitance of the tree's pi load is found twice, once with the
smallest sink pins and once with the largest (``doc/reduce.rst`` section 5).
Every grid load from the last at or below the smaller value to the first at or
above the larger is a neighbour, and each neighbour drives the tree with its
own (t0, dt, R_d). The figures of two points are never mixed. At 10 ps on
clkinvkapwr_1, 58.4 fF has t0 -86.2 ps and dt 400 ps while 81.8 fF has
-119.8 ps and 537 ps, and the earliest start of one with the duration of the
other gave unseen_112 a window whose earliest came after its latest (design
review finding W2).

4. Sink pins
============

A sink pin is a linear capacitor in the bounds engine, bracketed by the least
and the greatest incremental capacitance dQ/dv that the inverter's input shows
anywhere on the swing of the edge. ``iffy/decks/sink_pins.sp`` drives each of
inv_1, inv_2 and inv_4, with 2 fF on its output, from an ideal source by full
pulses whose ramps take 5 ps, 50 ps, 500 ps and 5 ns, each ramp in 800 time
steps. On a ramp the input current over the ramp's slope is dQ/dv, read
sample by sample from 2 % of the swing to its end. The first 2 % is left out
because the current builds up over the first steps after the ramp's ideal
corner, which no node of a tree shows. The quiet time between the edges is
200 ps, and each output must lie within 1 % of its rail at its end. The
brackets are measured by the build, once a corner, and written into
drivers.json.

A ratio of charge to swing does not bound a node. On a 5 ns rise inv_4's
dQ/dv reaches 22.3 fF near 47 % of the swing, where the output swings through
the gate-drain overlap (the Miller peak), and stays near 6.2 fF elsewhere,
while the ratio Q(v)/dV up to the five levels stayed between 5.15 and
9.81 fF. A single line of 10 kohm from an ideal 1.5 ns ramp into inv_4 at tt
crossed 50 % 45.8 ps after the latest time of the ratio's window, and lies
inside the window of the incremental bracket at 2, 10 and 30 kohm (design
review finding W6, ``test_single_line_into_inv_4_lies_in_its_window``).

The least and greatest dQ/dv of each sink pin, in fF, as measured by the
build that the README names, are listed below.

======= ============ ============ ============ ============ ============ ============
cell    tt rise      tt fall      ss rise      ss fall      ff rise      ff fall
======= ============ ============ ============ ============ ============ ============
inv_1   1.31, 5.35   1.35, 5.53   1.30, 4.89   1.33, 5.05   1.33, 4.69   1.37, 5.15
inv_2   2.55, 10.79  2.62, 11.32  2.52, 10.33  2.58, 10.65  2.56, 9.69   2.66, 9.80
inv_4   4.86, 22.30  5.03, 22.32  4.83, 21.26  4.97, 21.83  4.88, 19.74  5.11, 19.18
======= ============ ============ ============ ============ ============ ============

5. Window
=========

For each neighbour, the tree with the smallest sink pins gives the earliest
time at each level, where the upper bound first reaches it, less the
neighbour's residual. The tree with the largest pins gives the latest time,
where the lower bound reaches it, plus the residual. The window is the least
earliest and the greatest latest over the neighbours, widened on both sides
by the arc's margin.

The margin rule is fixed on the fit set alone, and no unseen or gate result
changes it or any number of it. The margin of an arc at a corner is the
greatest time by which any crossing of the fit sample lies outside its window
with no margin, over the three slews of that corner, and zero when every
crossing lies inside. The build runs the fit sample for every arc and corner
once the arc's tables and the corner's sink pins are done, and writes the
margin into that corner's driver tables (``window_margin_ps`` in
build/reports/characterise_CORNER.json).

The fit sample holds the fit trees that set the worst miss of some arc and
corner when all 24 fit trees were run with no margin (reports/window_fit.md,
written by ``scripts/window_fit.py``). These are fit_1, the 3-node tree, and
fit_7, whose root sees the least of its capacitance (0.29 fF near the root and
90 fF behind 422 ohm in its pi load). The first sample (fit_1, fit_2, fit_16
and fit_23) held none of the trees whose root is so shielded, and in that run
fit_7 lay 4.6 ps beyond its margin on inv_2 at ff and 2.9 ps on inv_4 at ss.
The whole fit set takes about 12 CPU hours, so the build runs the sample
alone. That run took the time steps of commit b77cb86, before the ticks over
the cell's switching (section 2.2), and each point's residual on its own load
alone, before it took the neighbouring loads too (section 3); the build's
margins now come from runs with both, and the whole fit set has not been run
again with them.

A crossing outside its window is measured in time and turned into a share of
VDD along the slope of the bound that it passed, taken from the bound's
crossings 0.5 % of the swing either side of the level.

6. Bench
========

``python -m iffy trees --cell CELL`` runs every arc of one cell at the corner
in SIGNOFF_CORNER (or ``--corner``) on the fixed sample of a tree set,
``--set gate`` by default, and ``--all`` runs the whole set. The gate set
(gate_301 to gate_324) is written once the margin rule is fixed, and only
judges. The unseen trees stay as design cases, because three of them
(unseen_108, 111 and 112) shaped the window and its margin rule. The gate
sample holds gate_301 to gate_306 and three trees on which the library of
commit e9bea20 failed outside them: gate_312, 3 nodes and one sink, lighter
than any of the first six (section 3), and gate_314 and gate_321, whose load
is mostly sink pins (``doc/reduce.rst`` section 8.4). On the whole gate set
every crossing of every arc lies inside its window at every corner (README
section 4).

======== ============================================= ==========================================
set      sample                                        used for
======== ============================================= ==========================================
gate     gate_301 to gate_306 (3 and 40 nodes          the window_CELL rows of ``signoff``, and the
         first), gate_312, 314 and 321, and the tree   pi load and driver playback
         of each held case at its corner               (``doc/reduce.rst`` section 8)
unseen   unseen_101, 102, 108, 111, 112 and 121        design cases (findings W1, W2 and R2)
fit      fit_1 and fit_7                               the margin, in the build
======== ============================================= ==========================================

The bench prints the figures below for the cell, and ``signoff`` runs it at
every corner as the bench trees_CELL. The figures of the pi load and of the
driver playback that the same run gives are listed in ``doc/reduce.rst``
section 8, and OpenSTA's in ``doc/sta.rst`` section 3.

======================== ===============================================================
figure                   meaning
======================== ===============================================================
``excursion_pct_vdd``    worst crossing beyond its window, % of VDD along the bound's
                         slope, 0 when every crossing lies inside; the spec row
                         window_CELL holds it to 0.5
``width_pct``            median width of the sinks' 50 % windows over their sink
                         delays, %; sinks whose 50 % crossing comes before the input's
                         are left out and counted on a line of their own
``overshoot_pct_vdd``    greatest excursion of a root or sink beyond either rail, %
``tmax_check_ratio``     worst sink crossing difference at tmax / 4 over its allowance;
                         the spec row tmax_check_CELL holds it to 1
======================== ===============================================================

The bench exits non-zero when a simulation fails, or a crossing or a driver
table is missing. A crossing outside its window and a missed time-step check
are figures, not crashes, so ``signoff`` judges them against their rows, and
a fault that moves both still leaves the window figure to read: with the
edge reader of raw_fall_for_rise and the driver tables of commit 390bb20,
gate_302 at tt moved by 10.7 times its allowance between tmax and tmax / 4,
and the bench used to stop there with no window figure.

7. Planted faults
=================

Two ``[[fault]]`` entries of signoff/lpflow.toml fail the row
window_lpflow_clkinvkapwr_1 with the committed driver tables unchanged.
raw_fall_for_rise makes the edge reader return the falling edge where the
rising one is asked for, so every rising crossing lies a pulse width early.
clkinv_pfet_length doubles the length of the output pfets in the netlist that
the bench writes, so the rising crossings come late.
