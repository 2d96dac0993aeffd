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
the sink pins as linear capacitors         bracketed by measured Q(v)/dV; the Monotone
between their least and greatest Q(v)/dV   Response Theorem of section II, 2.2 covers
                                           nonlinear capacitors on RC lines, and the report
                                           states that it has no proof for RC trees
the arc's margin                           calibrated on the fit sample of trees, never
                                           adjusted on the unseen set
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
2 fF. Only the input, the roots and the sinks are saved. One ngspice session
serves an arc at a corner, and the three slews of a run are points of that
session (``doc/characterisation.rst`` section 2.5).

The stimulus is the one of the lumped-load deck. A combinational arc gets one
full pulse, rise then fall, so each run gives both output edges. The latch's
SLEEP_B to Q arc gets two SLEEP_B pulses with D moved while the latch is
closed, so Q rises on the first and falls on the second (design review finding
W4). The slews are the smallest, the middle and the largest of the arc's grid.

2.2 Time step and settling
--------------------------

The time step of a point is the smaller of a 25th of its quickest expected
edge and 10 ps. The quickest edge is the 20 to 80 % span of the
driver into the smaller effective capacitance of the lightest tree. The cap of
10 ps holds the slow slews, where the 10 % crossing of a 3-node tree comes
within a few picoseconds of the input's 50 % crossing and the allowance below
is 0.25 ps.

The quiet time after each input edge is 1.5 times the single-pole estimate
t0 + dt + ln(100) T_D of the slowest node, taken behind every load point from
the smaller effective capacitance up to the tree's total and with the largest
sink pins. Every saved node must lie within 1 % of VDD of its rail at the end
of each window, or the run fails.

The 3-node and the 40-node trees of the unseen set (unseen_101 and
unseen_102) are run again at a quarter of the time step, for every arc and
corner and at all three slews, in a second session beside the first. Every
sink crossing at all five levels must agree with the first run within 0.25 %
or 0.25 ps, whichever is larger, or the bench fails.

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
the cell's 10 to 90 % crossings into that load, and the worst residual of the
fit. The ramp starts t0 after the input's 50 % crossing, and its response on
a lumped load C is the closed form of a ramp through R_d into C. The three
figures are fitted to the five crossings by Levenberg-Marquardt, and the
residual is the greatest of the five differences that remain. The bench reads the committed tables in models/CORNER/drivers.json, never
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

A sink pin is a linear capacitor in the bounds engine, bracketed by the
smallest and the largest ratio Q(v)/dV over the five levels of the edge. Q(v)
is the charge drawn by the inverter's input from the start of an ideal ramp
until the ramp reaches the level, and dV is the level's distance from the rail
that the ramp left. ``iffy/decks/sink_pins.sp`` drives each of inv_1, inv_2
and inv_4, with 2 fF on its output, by full pulses of 5 ps, 50 ps, 500 ps and
5 ns, and the bracket is the least and greatest ratio over the levels and the
ramps. A whole-swing value alone does not serve. On a falling input inv_4
draws 6.1 fF up to 20 % and 8.2 fF over the swing, and the whole-swing value
put the root's 50 % crossing of clkinvkapwr_1 at 10 ps into unseen_111
49 ps ahead of its window (design review finding W1). The brackets are
measured by the build, once a corner, and written into drivers.json.

5. Window
=========

For each neighbour, the tree with the smallest sink pins gives the earliest
time at each level, where the upper bound first reaches it, less the
neighbour's residual. The tree with the largest pins gives the latest time,
where the lower bound reaches it, plus the residual. The window is the least
earliest and the greatest latest over the neighbours, widened on both sides
by the arc's margin.

The margin is the worst time by which any crossing lies outside its window,
with no margin, over the fit sample (fit_1, fit_2, fit_16 and fit_23) at the
three slews and at every corner of the build. It is zero where every crossing
lies inside. The build runs the fit sample for every arc and corner once the
arc's tables and the corner's sink pins are done, and writes the arc's worst
miss over the corners into each corner's driver tables, while
build/reports/characterise_CORNER.json keeps each corner's own miss
(``window_fit_miss_ps``). Taking the worst over the corners calibrates each
arc on three times as many runs. With a margin of each corner's own, the ss
run of clkbufkapwr_8 put the 80 % crossing of unseen_108's sink on a falling
edge at 10 ps 0.75 ps ahead of its window, 1.02 % of VDD, where the fit
sample's worst at ss was 1.13 ps and at ff 3.31 ps. The unseen set never
moves the margin. The fit sample holds four of the 24 fit trees because each
arc and corner runs it in the build.

A crossing outside its window is measured in time and turned into a share of
VDD along the slope of the bound that it passed, taken from the bound's
crossings 0.5 % of the swing either side of the level.

6. Bench
========

``python -m iffy window --cell CELL`` runs every arc of one cell at the corner
in SIGNOFF_CORNER (or ``--corner``) on the unseen sample below, and
``--all`` runs the whole unseen set. The sample holds the 3-node and 40-node
trees, unseen_111 (finding W1), unseen_112 (finding W2), the other 3-node tree
and one with an inv_4 sink. clkinvkapwr_1 at its smallest slew into the 3-node
tree (finding R2) is one of its runs.

======== =========================================
set      trees
======== =========================================
sample   unseen_101, 102, 108, 111, 112 and 121
fit      fit_1, fit_2, fit_16 and fit_23
======== =========================================

The bench prints the figures below for the cell, and ``signoff`` runs it at
every corner as the bench window_CELL.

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
``tmax_check_ratio``     worst sink crossing difference at tmax / 4 over its allowance
======================== ===============================================================

The bench exits non-zero when a simulation fails, a crossing or a driver table
is missing, or the time-step check misses. A crossing outside its window is a
figure, not a crash, so ``signoff`` judges it against the row.

7. Planted faults
=================

Two ``[[fault]]`` entries of signoff/lpflow.toml fail the row
window_lpflow_clkinvkapwr_1 with the committed driver tables unchanged.
raw_fall_for_rise makes the edge reader return the falling edge where the
rising one is asked for, so every rising crossing lies a pulse width early.
clkinv_pfet_length doubles the length of the output pfets in the netlist that
the bench writes, so the rising crossings come late.
