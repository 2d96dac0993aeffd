.. ------------------------------------------------------------------------------
..  characterisation.rst    NLDM sweeps, leakage and latch constraints
.. ------------------------------------------------------------------------------

================
Characterisation
================

1. Design
=========

``iffy.characterise`` sweeps every delay arc of the cell table (``iffy.cells``)
over an input slew and output load grid in ngspice, and reduces each point to
delays, slews, internal energies and input charge. ``iffy.constraint`` finds
the setup, hold and pulse-width tables of the latch, and ``iffy.flow`` puts
both, with leakage and pin capacitance, into one Liberty file a corner
(``iffy.liberty``). Every figure comes from ngspice runs on the project's own
copy of the kit's schematic transistor netlists, which hold no layout
parasitics (build/netlists), with the corner's section of
libs.tech/combined/sky130.lib.spice.

The cells and their arcs are listed below. Each arc holds its side pins at
the only state that lets the related pin through, and that state is written
as the arc's ``when``.

=============================== ============================== =============== =========================
cell                            arc                            sense           ``when``
=============================== ============================== =============== =========================
lpflow_clkinvkapwr_1            A to Y                         negative_unate
lpflow_clkbufkapwr_8            A to X                         positive_unate
lpflow_isobufsrc_4              A to X, SLEEP to X             positive,       !SLEEP, A
                                                               negative
lpflow_inputiso1p_1             A to X, SLEEP to X             positive        !SLEEP, !A
lpflow_inputisolatch_1          D to Q (combinational),        positive,       SLEEP_B, none
                                SLEEP_B to Q (rising_edge)     non_unate
inv_1, inv_2, inv_4             A to Y                         negative_unate
=============================== ============================== =============== =========================

2. Delay tables
===============

2.1 Grid
--------

Each arc starts on 8 slews and 8 loads, geometric between the least and the
greatest index of the kit's table for the same arc and corner. The centre of
every grid cell is simulated as well and compared with bilinear interpolation
of its four corners. Where a centre differs by more than half the arc limit
(2.5 % or 1 ps, whichever is larger) on any of the four tables, the grid is
split through that centre along the axis whose curvature causes the miss.

The curvature along each axis is estimated from the second differences of the
grid values beside the cell, which cost no simulation. Linear lookup along an
axis errs by h\ :sup:`2` f'' / 8 at the middle of an interval of width h, so
each axis gets an estimate of its share of the miss. The axis with the greater
estimate is split, and the other one too when its own estimate is past half
the arc limit. Splitting both axes of every failing cell, as the first builds
did, gave the sink inverters grids of 13 by 15 points whose last round still
missed, because most of the new rows and columns went where only one axis was
curved.

Refinement runs for at most six rounds and 20 points an axis. When a round's
splits would pass 20 points, the cells with the worst centres are split first.
An arc whose worst centre still misses twice that allowance is left out of the
library and listed in signoff/pending.

2.2 Stimulus
------------

An input slew s is a straight rail-to-rail ramp of s / 0.6, the slew band of
the kit header (20 % to 80 %, derate 1.0). A combinational arc gets a full
pulse, rise then fall, run as two transients. Each transient holds one input
edge and starts from the DC operating point at the level that the related pin
holds before it. The ramp starts 20 ps in, and the run ends one settle
allowance after the ramp. The two runs are read as one record, the second
placed on the time axis after the first, so the edge reader sees both edges
of the pulse. The latch's SLEEP_B to Q arc gets the enable sequence
below instead, in one transient, because Q follows SLEEP_B only on its rising
edge and only when D has moved while the latch was closed.

===== =========================================================== =================
step  event                                                       measured
===== =========================================================== =================
1     SLEEP_B high from 0 s with D low, so Q starts low
2     SLEEP_B falls (the latch closes), then D rises
3     SLEEP_B rises                                               Q rise, window 1
4     SLEEP_B falls, then D falls                                 Q must hold
5     SLEEP_B rises                                               Q fall, window 3
===== =========================================================== =================

Only the two rising edges of SLEEP_B take the point's ramp. The closing edges
and the moves of D take 50 ps ramps, because at the slow end of the grid four
more ramps of 2.5 ns at the time step of Q's fast edges cost more than the
rest of the point.

Every quiet interval, counted from the end of an input ramp, is one settle
allowance long (section 2.4).

An edge that followed the other in one transient would start from what the
first edge left on nodes that only leakage holds. In isobufsrc_4 the node
between the SLEEP pull-ups and the pull-ups gated by the inverted A
(a_27_297#) is such a node while SLEEP is high. After X falls it holds about
0.68 V and decays towards its operating point of 0.36 V over far more than a
quiet interval (0.51 V after 73 ns). At ss, a slew of 1452 ps and 1.354 fF, X
then rose in 364.5 ps with a slew of 187.3 ps, against 373.8 ps and 178.5 ps
from the operating point, which a plain ngspice deck also gives
(``test_isobufsrc_sleep_grid_points_match_ngspice_meas``).

The deck parameter ``initial`` (0 or 1) sets the level of the pulse before its
first edge. A run stops where the pulse's second ramp would begin, and ngspice
stops with a time step too small when rounding puts that PWL corner just ahead
of the stop time, so the deck's quiet time is twice the width in these runs.

2.3 Measurement
---------------

Delays are taken between the 50 % crossings of the input and the output,
each searched from the start of the input ramp, so a delay may be negative
(inv_4 at 1.5 ns and 0.5 fF falls ahead of its input). Every level must be
crossed exactly once in its window, in the expected direction. The output's
delay and slew thresholds and the five driver levels of an edge are read in
one call of ``measure.edge``, through ``measure.edge_times``, the one edge
reader that the window bench uses too (doc/window.rst section 2.3). A window is
valid only when, at its end, the output lies within 1 % of VDD of its rail
and the supply current has settled: the current left at the end, over the
window's length, must stay under 1 % of the greater switching charge of the
point's two edges plus 0.01 fC. The second rule was added because the internal nodes of
inputiso1p_1 keep drawing supply current after X has settled: with windows
sized on the output alone, its SLEEP to X rise plus fall energy at 10 ps and
0.5 fF came to 9.2 fJ, where a window three times as long gives 13.0 fJ.

The internal energy of an output edge is the charge drawn from the powered
supplies (VPWR, VPB and, where the cell has it, KAPWR) over its window, less
the settled current at the window's end times the window's length, times VDD,
less the load's C VDD\ :sup:`2` on a rising output.

Pin capacitance, written as ``rise_capacitance`` and ``fall_capacitance``
(``capacitance`` is their mean), is the charge that the input source gives
between the edge's two slew thresholds (20 and 80 %), over the share of the
swing between them, at the table point nearest the grid's centre. The same
span, cut at the input's 50 % crossing, gives the receiver pieces by
Liberty's meaning: ``receiver_capacitance1_rise`` and ``_fall`` are the charge
from the edge's first slew threshold to its 50 % crossing over that 30 % of
the swing, and ``receiver_capacitance2_rise`` and ``_fall`` the charge from
there to its last slew threshold over the other 30 %. Every point of the grid
gives both pieces, and they are written in the two groups below.

=================================  ==============================================================
group                              tables
=================================  ==============================================================
``receiver_capacitance`` of each   the pieces at the middle load of the pin's first arc, by input
input pin                          slew (``index_1``, template ``iffy_receiver_N``)
each ``timing`` group              the related pin's pieces on that arc, by input slew and output
                                   load (``index_1`` and ``index_2``, template ``iffy_delay_NxM``)
=================================  ==============================================================

An inverter's input draws less before its 50 % crossing than after it, where
the Miller charge of its output comes in, and the share moves with the input
slew and with the load, as a light load lets the output move sooner against
the input. On inv_1's own grid at tt, the falling second piece is 1.80 fF at a
10 ps input, 2.35 fF at 267 ps and 2.82 fF at 1.5 ns on its 1.93 fF load, and
1.82, 2.03 and 2.79 fF on its middle load of 6.25 fF (lib/tt/iffy_lpflow_tt.lib).
The tree bench's pi load takes each sink pin from its arc's tables at the
sink's own slew and load (``doc/reduce.rst`` section 8.1). OpenSTA 3.1.0 reads
both groups with no warning, but none of its four delay calculators takes
either: with every piece ten times larger, each gave the same arrivals
(``tests/test_sta.py``), so OpenSTA's sink pins are the pin capacitance.

2.4 Time step
-------------

Four long points at the corners of the grid calibrate the faster output
transition and the settling time. The settling time of a point is the latest
of four moments after the end of its input ramp: the output entering 0.5 % of
VDD of its rail, and the supply current settling, on each edge. It is never
less than the slower output transition. Both figures are interpolated
bilinearly between the four corners. At each point tmax is the faster
transition over 30, and the settle allowance is 1.25 times the settling time
plus 20 ps. Settling can grow faster than the interpolation between the
corners inside the grid, as for isobufsrc_4 SLEEP to X at ss at 0.85 ns and
0.5 fF. A point whose output or supply has not settled at the end of a window
is therefore simulated again with its settling time doubled, at most three
times, and fails after that. The build report counts such points for every
arc (``stretched`` in build/reports/characterise_CORNER.json).

Both runs of a pulse take the faster edge's step and the slower edge's
window. A build of 2026-12-20 on a branch gave each run its own edge's step
alone. The delays and slews stayed within 0.49 % of the committed tables at
every corner, but internal power moved by up to 8.1 % of an entry at tt,
17.8 % at ss and 6.3 % at ff (rise_power; fall_power further where an entry
lies near zero), with 203 to 362 entries a corner past the 1 % that
``[[rebuilt]]`` allows. The energy of the slower edge is thus not converged at
its own step, and the tmax / 4 repeat below checks delays and slews only
(iffy:miss:energy_step).

The first builds sized the allowance as eight slower transitions, and
counted the supply's settling from the start of the input ramp. At the slow
end of the grid a 2.5 ns ramp then went into every quiet interval again, and
points at the slow end of the grid took several times the steps they needed.

The four table corners and the first grid's centre are simulated again at
tmax / 4, and every delay and slew must agree within 0.25 % or 0.25 ps,
whichever is larger, or the build stops.

2.5 Sessions
------------

Loading the combined sky130 model library takes time in every ngspice
process. The kit's library file holds 19 sections (tt, ss, ff, the skewed
corners and their mismatch forms, mc), each including the whole model set,
and ngspice reads the files of every section before it keeps the one that a
``.lib`` line names: 5.05 s for one operating point of inv_1 at tt, with
jemalloc preloaded. The decks therefore hold the lines of the corner's
section alone, each ``.include`` made absolute (``iffy.kit.model_section``),
which takes 0.45 s. Every run preloads jemalloc, whose malloc is quicker than
the C library's: the arc of inv_1 at tt took 55.4 s with it and 60.5 s
without (both 2026-12-21). An operating point of inv_1 at ss through either
form is equal to the last bit (``test_model_section_simulates_as_the_lib_line``),
and the three-corner builds with the section inline wrote Liberty files and
driver tables equal byte for byte to those before (reports/budget.md section
4). Each arc runs in one ngspice session in pipe mode
(``ngspice -p``), which loads the deck once and takes every round's points as
a batch of ``alterparam``, ``reset``, ``tran`` and ``write`` commands on its
input. A batch ends with an echoed mark, and the output up to the mark is
searched for the same failure lines as a batch run's log. The latch's
constraint search keeps one session a worker for all its steps.

3. Leakage
==========

Leakage is the supply power at an operating point of every static state, at
gmin = 1e-15 S, because at ngspice's default of 1e-12 S gmin carries more
current than the off devices do. A closed latch can hold either level, so it
is listed once a level. Each latch state is first reached by a 20 ns transient
(the latch opens on the stored level, closes, and D moves), and the voltage of
every node at its end becomes a ``.nodeset`` of that state's operating point.
A nodeset on Q alone, or nodesets taken from the open latch, let the operating
point fall into the other state. The run fails when Q does not sit within
10 % of VDD of the level it should hold.

Every cell of a corner stands in one leakage deck (iffy/decks/cell_leakage.sp),
each with supplies and input sources of its own, so the corner loads the kit's
models once rather than once a cell; the latch's settling transients run in a
deck of their own before it. Each operating point holds every cell in one of
its states, and a cell with fewer states than the latch stays in its last one
for the points after them. The latch beside isobufsrc_4 keeps its figures
alone within 0.1 % (``test_leakage_of_a_cell_beside_another_is_its_own``).
The Liberty files of the three-corner build of commit 1582476 (2026-12-21),
the first with one deck a corner, differ from the files committed before it in
leakage_power and cell_leakage_power alone, by at most 0.14 % (2.944481e-05
to 2.940252e-05 nW at ff), and are committed from that build; its driver
tables are equal byte for byte.

4. Latch constraints
====================

4.1 Tables
----------

The constraints of lpflow_inputisolatch_1 are found on a 3 by 3 grid of
SLEEP_B (related) and D (constrained) slews, geometric over the range of the
kit's own constraint tables, with Q loaded by the least load index of the
kit's Q tables.

=================== ================= ============================================
table               edge              what is searched
=================== ================= ============================================
setup_falling       D rise, D fall    D edge before SLEEP_B falls
hold_falling        D rise, D fall    D edge after SLEEP_B falls
min_pulse_width     SLEEP_B high      width of one SLEEP_B pulse, both new levels
=================== ================= ============================================

Setup and hold are measured between the 50 % points of the two edges, and a
pulse width between the 50 % points of its own edges. Each trial starts with
the latch transparent and D at a known level, so the stored value is known
before anything is judged.

4.2 Pass rule
-------------

A setup trial passes when Q ends within 1 % of VDD of the new level and its D
to Q delay lies within 10 % of the delay of the same trial with D far ahead of
the close. D returns to the old level long after the close, so a trial that
does not capture ends at the wrong rail. A hold trial passes when Q never
moves more than 10 % of VDD from the captured level after the close and ends
within 1 % of it. A pulse-width trial passes when Q ends at the new level with
its SLEEP_B to Q delay within 10 % of that of a wide pulse. The pulse width is
searched for both new levels and the greater is written.

Each trial also reports a margin, the natural logarithm of its pass-rule
figure over the figure's limit, which is positive where the trial fails on
that figure. The figures are listed below.

============== ========================================== =========================================
trial          figure over limit                          no margin when
============== ========================================== =========================================
setup, pulse   delay less the unconstrained delay, over   Q does not cross once and settle, or is
               10 % of the unconstrained delay            no slower than unconstrained
hold           greatest excursion of Q after the close,   Q does not end within 1 % of VDD of the
               over 10 % of VDD                           captured level
============== ========================================== =========================================

4.3 Trials
----------

Each search takes its time scale from an unconstrained trial, with D 2 ns plus
both ramps ahead of the close, or a pulse 2 ns plus its ramp wide, and quiet
intervals of 1 ns. That trial gives the delay, the settle time from the input
edge to Q within 1 % of VDD, and Q's transition, and its tmax is the least
table slew over 30 because Q's transition is not yet known. The unconstrained
setup trial does not depend on the SLEEP_B slew, because Q has settled before
SLEEP_B starts to fall, so one trial at the least SLEEP_B slew serves each D
slew and edge. In tt, ss and ff runs with one such trial for each slew pair,
the three SLEEP_B slews gave the same delay to the last digit. Hold trials use
the setup trial of the same D edge.

Every quiet interval of a trial is twice the settle time of its unconstrained
trial. tmax is the fastest of the two ramps and Q's transition, over 30. Edges
that are not measured (D's return in a setup trial, and the first close and
both D edges of a pulse-width trial) ramp in that same fastest time, so they
add no steps beyond what tmax already sets.

4.4 Search
----------

Every search starts on a window of twice the sum of its two full ramps on
either side of zero (zero to that width for a pulse). The top of the window
must pass and the bottom fail, and the window doubles until they do, at most
six times, after which the search fails and names its deck. A window step also
tries the middle of the span it adds. The bracket is then narrowed until it is
no wider than 1 ps or 0.5 % of the two ramps, whichever is larger, and the
passing end is written. All searches of a corner take each step together, in
one set of decks split over the workers.

Where both ends of the bracket carry a margin, the next trial goes to the root
of the straight line between them (regula falsi), and an end kept over two
such steps in a row has its margin halved (the Illinois rule). Where only one
end carries a margin, the secant through that end and the next trial on its
side is used if its root lies inside the bracket. Otherwise the next trial is
at the midpoint, as it is after an interpolated step that left more than half
of the bracket, and a bracket of two tolerances or less always closes at its
midpoint. An estimate within one tolerance of an end is moved to 0.9
tolerances from that end, so that a trial on the far side of the boundary
closes the bracket. A search that needs as many midpoint steps as the slowest
search also takes the midpoint in the same step, so that a poor estimate never
adds a step to the corner.

Note that most setup and pulse-width searches at tt end on a failure of
capture (Q never crosses, or crosses back), which carries no margin, so they
close by midpoints. Hold searches and the delay-limited searches interpolate.

4.5 Check of the written values
-------------------------------

Every written value v is simulated again in a deck of its own, where the trial
must pass, and at v - max(0.3 \|v\|, two tolerances), where it must fail. A
negative hold therefore moves further from zero, towards violation. A table
with a value that misses either part is left out of the library and listed in
signoff/pending with the value.

5. Driver tables
================

Every grid point of every kept arc also records the output's crossings at 10,
20, 50, 80 and 90 % of its swing on each edge, counted from the input's delay
threshold crossing. A saturated ramp from 0 to 1 (start t0, duration dt)
behind a resistance R_d into the point's load C is fitted to those five times
by least squares. The ramp's response on C is

    v(u) = (I(u) - I(u - dt)) / dt,   I(x) = x - R_d C (1 - exp(-x / (R_d C)))   for x > 0

where u is the time since the ramp's start, and each crossing is found from it
by a safeguarded Newton search. The fit runs Levenberg-Marquardt in t0,
log dt and log R_d C, so that both durations stay positive; a step that takes
either past the range of a float counts as a step that fails. The point's
residual is the greatest difference between the fitted ramp's crossings and
the measured ones at the five levels, on the point's own load and on the grid
loads either side of it at the same slew. The window drives a tree whose
effective capacitance lies between grid loads with each neighbouring point's
own driver (doc/window.rst section 3), so the residual covers the driver's
miss off its own load as well as on it.

The tables of a corner are written to build/models/CORNER/drivers.json by
every build, committed as models/CORNER/drivers.json and held to the build by
the ``[[rebuilt]]`` check of ``signoff``. Their fields are listed below, each a table over
the arc's own slews and loads.

============ ====== =====================================================
field        unit   meaning
============ ====== =====================================================
``t0``       s      start of the ramp after the input's 50 % crossing
``dt``       s      duration of the ramp
``r_d``      ohm    resistance between the ramp and the load
``residual`` s      worst difference of the five crossings
============ ====== =====================================================

A point whose five crossings are not strictly in order stops the build. The
residual is a figure of the model, not a limit.
``python -m iffy drivers --run TEXT`` writes reports/drivers.md, the worst
residual of every arc, edge and corner with the grid point where it falls.

The same file holds two more figures for the window bench (doc/window.rst).
Each arc carries ``margin`` (s), the worst miss of its crossings into the fit
sample of trees, and the file carries ``sinks``, the least and greatest
incremental capacitance dQ/dv of the input of inv_1, inv_2 and inv_4 on each
edge (F). The build
finds both after the arc's tables, in the same pool of workers.
