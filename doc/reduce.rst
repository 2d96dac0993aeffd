.. ------------------------------------------------------------------------------
..  reduce.rst    Pi load and effective capacitance of RC trees
.. ------------------------------------------------------------------------------

=================
RC tree reduction
=================

1. Design
=========

``iffy.reduce`` turns an RC tree read by ``iffy.tree`` into the load that a
driving cell sees at the root. It gives the Elmore delay of every node, the
first three moments of the driving-point admittance at the root, the pi load
built from those moments, and the effective capacitance of that pi load under a
ramp driver. Sink pin capacitances can be passed as a map from node to farads,
and each is added to the capacitance of its node. The sinks are the leaves of
the tree.

The module provides the functions below. Times are in seconds, resistances in
ohm and capacitances in farads.

===============================================================  ====================================
function                                                         result
===============================================================  ====================================
``elmore(tree, driver_resistance=0.0, pins=None, name=None)``    ``Elmore`` with ``delay`` (every
                                                                 node) and ``sink_delay`` (every leaf)
``moments(tree, pins=None, name=None)``                          ``Moments`` with ``y1``, ``y2``,
                                                                 ``y3``
``pi_model(moments, name="pi load")``                            ``Pi`` with ``c_near``, ``r_pi``,
                                                                 ``c_far`` and ``total``
``pi_load(tree, pins=None, name=None)``                          ``Pi`` of the tree
``effective_capacitance(load, t0, dt, r_d, name="pi load")``     Ceff of one driver point
``solve_ceff(load, driver, name)``                               converged Ceff and the step count
===============================================================  ====================================

Every error raises ``ReduceError``, and its message begins with the name of the
tree. The name defaults to the subcircuit name held by the tree.

2. Elmore delay
===============

The Elmore delay of node i is T_Di, the sum over k of R_ki C_k, where R_ki is
the resistance shared by the paths from the ideal source to nodes i and k. The
driver resistance R_d lies between the source and the root, so it adds to
every R_ki. The delays are taken from ``iffy.bounds.constants`` on a copy of
the tree that carries the pin capacitances, and the root is reported only when
R_d is not zero. The Elmore sink delay of a leaf is ln 2 times its T_Di, which
is the 50 % delay of a single RC section.

3. Admittance moments
=====================

The driving-point admittance at the root, with the root driven by an ideal
source, is expanded as

.. math::

   Y(s) = y_1 s + y_2 s^2 + y_3 s^3 + \dots

A subtree of admittance Y placed behind a series resistor R presents
Y / (1 + R Y). Expanding this to third order gives

.. math::

   y_1' = y_1, \qquad
   y_2' = y_2 - R\,y_1^2, \qquad
   y_3' = y_3 - 2R\,y_1 y_2 + R^2 y_1^3.

One leaf-to-root pass gives the moments. Each node starts with its own
capacitance (wire and pin) in y1 and zero in y2 and y3, adds the moments of
its children, and passes the sum through its own resistor into its parent.
The root collects the result. For an RC tree y1 is the total capacitance,
y2 equals minus the sum of C_k T_Dk taken with R_d = 0, and the signs are
y1 > 0, y2 < 0 and y3 > 0.

4. Pi load
==========

The pi load of O'Brien and Savarino ("Modeling the Driving-Point
Characteristic of Resistive Interconnect for Accurate Delay Estimation")
matches the same three moments with a near capacitor at the root, a series
resistor and a far capacitor.

.. math::

   C_\mathrm{far} = \frac{y_2^2}{y_3}, \qquad
   C_\mathrm{near} = y_1 - C_\mathrm{far}, \qquad
   R_\pi = -\frac{y_3^2}{y_2^3}

Because the admittance of an RC tree is a sum of terms with positive
residues, y2^2 <= y1 y3, so C_near is never negative. A single section R into
C gives C_near = 0, R_pi = R and C_far = C exactly. Rounding can leave C_near a
few ulps either side of zero there, so a C_near below 1e-9 y1 is set to zero
and C_far to y1. Moments with the wrong signs, or a C_near more negative than
that, raise ``ReduceError``.

5. Effective capacitance
========================

5.1 One driver point
--------------------

The driver of an arc at one input slew is a callable ``driver(load)`` that
returns ``(t0, dt, r_d)``. It stands for a saturated ramp from 0 to 1 that
starts at t0 and lasts dt, behind the resistance r_d, fitted at the given
lumped load. A dt of zero is a step.

The effective capacitance Ceff of a pi load at a driver point is the lumped
capacitance that draws the same charge from the ramp source as the pi load
does, from t0 until the driving point (the node between r_d and the pi load)
crosses 50 % of the swing under the pi load. Both circuits start at rest at
t0, so t0 drops out of the result.

Both responses are computed in closed form. The ramp is the difference of two
delayed unit ramps. The state matrix C^-1 G of the pi circuit is symmetrised
with C^1/2 and decomposed into two real modes, and the lumped load is a single
RC section. The charge drawn up to the crossing equals the charge held on the
capacitors then. The 50 % time of the driving point is found by bisection on a
bracket that starts at dt + (r_d + R_pi)(C_near + C_far) and doubles at most 64
times. Ceff then solves C v_C(t_50) = Q by bisection from the bracket
[0, C_near + C_far]. Both searches run until the bracket is narrower than
1e-15 of its upper end, or for at most 200 steps. The charge drawn by a
lumped load grows with its capacitance, so the second search has one root.

A pi load with C_near = 0 driven by a step lifts the driving point to
R_pi / (r_d + R_pi) at once. When that is 50 % or more no charge is drawn
before the crossing, and ``ReduceError`` is raised.

5.2 Iteration
-------------

The driver is fitted at a lumped load, and Ceff depends on the driver, so
``solve_ceff`` iterates to a fixed point under the rules below.

=====================  ====================================================
rule                   value
=====================  ====================================================
start                  C_0 = y1, the total capacitance
step                   C_k+1 = Ceff(driver(C_k))
convergence            abs(C_k+1 - C_k) < 0.01 C_k
step limit             20
result                 C_k+1 and the step count k + 1
=====================  ====================================================

When the 20th step has not converged, ``ReduceError`` is raised. Its message
names the tree, says that the iteration did not converge in 20 steps and gives
the last two values in fF.

6. Input checks
===============

The inputs below raise ``ReduceError``.

=====================  ==========================================================
input                  condition
=====================  ==========================================================
tree                   not a tree rooted at ``root``, a node without capacitance,
                       an edge without resistance, a value that is not finite
                       and positive, or a negative R_d
pins                   a node that is not in the tree or is the root, or a value
                       that is not finite and positive
pi load                C_near negative, R_pi or C_far not finite and positive
driver point           not three numbers, t0 not finite, dt not finite or
                       negative, r_d not finite and positive
=====================  ==========================================================

7. SPEF
=======

7.1 Files
---------

``python -m iffy spef`` writes the trees as parasitics that a static timing
tool can read beside a gate netlist. For each cell of the table and each set
with sinks (fit, gate and unseen) it writes the two files below into
``build/spef/SHORT``, where SHORT is the cell name without the
``sky130_fd_sc_hd__`` prefix. ``--cell``, ``--set`` and ``--out`` narrow the
cells and sets or move the folder, and every path written is printed. The step
set has no cell and no sinks, so it gets no SPEF.

==========  =====================================================================
file        contents
==========  =====================================================================
SET.v       module ``iffy_SHORT_SET``, with one instance ``dut_CASE`` of the cell
            a tree, its output on net CASE (``gate_301``), the related pin of its
            first arc on the input port ``in`` and every other input on a port
            PIN_CASE of its own, and one inverter ``sink_CASE_NODE`` a sink, with
            A on net CASE and Y on the output port ``y_CASE_NODE``. Supply pins
            are left out.
SET.spef    IEEE 1481-1998 with one ``*D_NET`` a tree, named CASE, holding its
            total capacitance, ``*CONN``, ``*CAP`` and ``*RES``
==========  =====================================================================

``iffy.spef`` provides the functions below.

==========================================================  ======================================
function                                                    result
==========================================================  ======================================
``verilog(cell, cases, set_name, related=None)``            text of the Verilog module
``spef(cell, cases, set_name, related=None)``               text of the SPEF
``node_names(case, output)``                                SPEF name of every node of a tree
``read(text_or_path)``                                      ``{net: Net}`` with ``total``,
                                                            ``capacitance``, ``resistors`` and
                                                            ``connections``, in F and ohm
``main(argv)``                                              the command, exit status 0 or 1
==========================================================  ======================================

7.2 Node names
--------------

The tree nodes are named as in the table below.

=============  ======================  ==========================
tree node      SPEF node               ``*CONN`` direction
=============  ======================  ==========================
root           ``dut_CASE:OUT``        O, the cell's output pin
sink nK        ``sink_CASE_nK:A``      I
other nK       ``CASE:K``
=============  ======================  ==========================

OpenSTA takes an inner node only in the form NET:INDEX with a whole number
INDEX. It leaves out a node named any other way, with its warning 1654 ("not a
pin or net:number"), and the net is then only partly annotated. A node named
otherwise than nK is numbered after the largest K of its tree.

7.3 Units and values
--------------------

The header gives the units below, with ``*DIVIDER /``, ``*DELIMITER :`` and
``*BUS_DELIMITER [ ]``.

========  ======================
unit      header line
========  ======================
time      ``*T_UNIT 1 NS``
C         ``*C_UNIT 1 FF``
R         ``*R_UNIT 1 OHM``
L         ``*L_UNIT 1 HENRY``
========  ======================

The root carries no capacitance, and the total of a ``*D_NET`` is the sum of
its ``*CAP`` values. Values are printed to 12 significant digits, so the 6
digits of a case come back unchanged. The sink pin capacitance is left to the
Liberty. ``*DATE`` is left empty and ``*PROGRAM`` names ``python -m iffy spef``, so
the same cases always give the same file.

7.4 Reader
----------

``read`` takes the files that ``spef`` writes and raises ``SpefError`` on the
faults below. The message begins with the line number.

===========================  ============================================
fault                        message names
===========================  ============================================
unknown section              the keyword (``*INDUC``)
line that does not parse     the line and the fields that its section needs
resistor to an unknown node  the node, found in neither ``*CONN`` nor ``*CAP``
missing ``*END``             the ``*D_NET``
wrong total                  the total and the sum of ``*CAP``, in fF
other units                  the unit line and the one that is taken
missing file                 the path
===========================  ============================================

7.5 OpenSTA
-----------

``tests/test_spef.py`` writes every file of every cell and set and runs OpenSTA
3.1.0 once a corner (tt, ss and ff), with the committed
``lib/CORNER/iffy_lpflow_CORNER.lib``. A ``link_design`` replaces the design
linked before it, so each of the 24 designs is read in turn with
``read_verilog``, ``link_design`` and ``read_spef`` and then reported with
``report_parasitic_annotation -report_unannotated``. The test requires the
conditions below.

==============================  ==============================================
item                            condition
==============================  ==============================================
exit status                     0
output                          no line holding Warning or Error
partly annotated drivers        none
unannotated drivers             exactly ``in``, the other input ports and the
                                sink outputs, which carry no tree, so every
                                output of a ``dut`` is annotated
==============================  ==============================================

The three runs go side by side in about 0.4 s, and the whole test takes about
2 s, most of it in writing the 48 files.

8. Playback
===========

8.1 Design
----------

Neither OpenSTA nor Yosys reads the pi load or the Thevenin driver, so both
are played back in ngspice against the transistor netlist inside the tree
bench (``doc/window.rst`` section 6). The bench's run of the cell into each
full tree is the reference, and the models are judged at the cell output (the
tree's root) against it in delay and in table slew, from the input's 50 %
crossing, by the one edge reader. The three runs are compared as in the table
below.

=================  ==========================================================  ====================
run                what drives what                                            where
=================  ==========================================================  ====================
reference          the cell into the full tree with transistor-level sinks     the tree deck
pi load            the cell into the tree's pi load                            the same deck, side
                                                                               by side
driver             the driver ramp behind R_d into the same pi load            the same ngspice
                                                                               session, after the
                                                                               cell's points
=================  ==========================================================  ====================

The pi load carries each sink pin as the two receiver pieces of its
inverter's pin A for the edge, ``receiver_capacitance1`` before the pin's 50 %
crossing and ``receiver_capacitance2`` after it, from the timing group of the
inverter's A to Y arc in the committed
``lib/CORNER/iffy_lpflow_CORNER.lib`` (``doc/characterisation.rst`` section
2.3). Each piece is taken at the 2 fF on the sink's output, linear in load
between the two grid loads around it, and then at the sink's own input slew,
linear in slew and held at the grid's ends, where the pin's
``max_transition`` ends too. Two pi loads are reduced from the tree as in
section 4, one with every sink at its first piece and one with every sink at
its second (``playback.SplitPi``). Each capacitor of the pi takes the first
pi's value until its own voltage crosses the sinks' input threshold, 50 % of
VDD, and the second pi's from there, so its charge is continuous at the
break; the resistor is the first pi's. Up to the root's 50 % crossing every
capacitor holds its first piece, so the effective capacitance behind the
driver and the Elmore delays take the first pieces.

The sink slews come from the tree by PERI: the root's 20 to 80 % span, that
of the driver into the effective capacitance, and the sink's own step span,
ln 4 times its Elmore delay from the root, are added in quadrature and taken
as a table slew. The Elmore delays take each pin at the mean of its two
pieces, since the span holds 30 % of the swing on each side of 50 %. The sink
slews start at the arc's input slew and are taken again with the pieces they
give until no sink slew moves by 0.1 % of itself, within 20 passes
(``playback.load``); a tree that does not settle fails. The span of the
driver into the effective capacitance, in place of that into the pi load, and
the arc's tables at the sink's load, in place of the pin's own at the middle
load, were chosen on the fit set (fit_1 to fit_24). The pi load thus differs
at each slew of the bench, and its element values are deck parameters that
each point sets with ``alterparam`` before its run.

In the deck such a capacitor is a linear
capacitor of its value below the break, and a 1 fF capacitor on a behavioural
source max(v - break, 0) whose current a current-controlled source draws from
the node, scaled by the difference of the two values over 1 fF
(``playback.split_capacitor``). In a probe deck, a behavioural current
source with ngspice's ``ddt`` stopped its transient on "timestep too small",
so the charge is built from linear elements. A pulse runs each output edge
alone, so one more instance of the cell drives the pi load, whose element
values follow the deck parameter ``initial`` from the first edge's to the
second's. The latch's SLEEP_B to Q sequence moves both edges in one run,
so it takes one instance an edge.

8.2 Driver
----------

At each slew of the bench, a grid slew, the effective capacitance of the pi
load is found as in section 5 behind the arc's driver tables. The driver's
t0, dt and R_d are then each interpolated linearly in load between the two
grid loads around it (``driver.at_load``), and a load off the grid's ends
fails. ``iffy/decks/playback.sp`` holds the pi load of one tree for each edge,
each behind its own saturated ramp and R_d, and is loaded into the tree deck's
ngspice session with ``source`` once the cell's points are done. Each slew is
one transient with both edges, its step a 100th of the quicker modelled 20 to
80 % span, and it runs until 1.5 times the single-pole settling time of the
pi's far end. Each root must end within 1 % of its rail.

8.3 Figures
-----------

The bench prints the figures below. An error is the larger of the delay and
the slew error of one edge of one tree at one slew, over 5 % of the
reference or 2 ps, whichever is larger, and each figure is the worst over
every arc, edge, slew and tree of the cell.

=======================  ===================================================================
figure                   meaning
=======================  ===================================================================
``pi_error_ratio``       the cell into the pi load against the cell into the full tree
``driver_error_ratio``   the driver into the pi load against the cell into the full tree
``elmore_worst_pct``     worst Elmore sink delay error, t0 + dt / 2 + ln 2 T_Di behind R_d
                         with each sink at its first receiver piece at its own slew,
                         against the sink's 50 % crossing, %
``elmore_median_pct``    median of the same, by magnitude
``pi_held_ratio``        the cell into the pi load in the held cases at the bench's corner
``pi_held_listed_met``   held cases at the bench's corner that the open list leaves out and
                         that meet their limit
=======================  ===================================================================

The specification holds the first two to 1 on trees that the fit never saw.
An arc whose model misses on the whole gate set stands on the open list as
``iffy:pi:CELL/ARC/CORNER`` or ``iffy:driver:CELL/ARC/CORNER`` with its
measured ratio, with ``*`` for every corner, even where the gate sample passes
it, and the bench leaves it out of the figure at that corner. Each such row
says the trees it was measured on, "on the whole gate set" or "on the gate
sample", and a row that says neither makes the bench fail. An arc so left out
that meets its limit makes the bench fail, since its row no longer holds,
where the run covers the trees its row was measured on: every run holds the
sample's rows, and ``--all`` on the gate set holds both. A row pi_CELL or
driver_CELL stands for a cell that keeps an arc, and names the corners where
it keeps one (``corners``), since the bench prints no figure where the open
list leaves out every arc.

A held case (``--hold ARC/CORNER/SLEWps/EDGE/TREE``) is one arc, corner, grid
slew, output edge and gate tree that the bench runs at its corner beside the
sample and holds to the limit whatever arcs the open list leaves out, through
the rows pi_held_CELL. A held case that misses after the fix it was held for
stands on the open list as ``iffy:pi_held:CELL/ARC/CORNER/SLEWps/EDGE/TREE``
and leaves the figure. Once it meets its limit it counts in
``pi_held_listed_met``, which the rows pi_held_listed_CELL hold to 0, since its
row no longer holds; the bench still prints its other figures, so a planted
fault that moves such a case is still judged by the rows it targets.

8.4 Results
-----------

The figures below come from ``python -m iffy trees --all`` on the whole gate
set (gate_301 to gate_324), every cell at tt, ss and ff at the smallest,
middle and largest slew of each arc's grid, run on 2026-12-22 on the tree and
libraries of commit d03fe5c with the driver tables of commit e30151c (README
section 4). The two ratios are the worst of each arc, with no arc left out of
them.

=========================  ==========  ==================  ==================
cell                       arc         pi (tt, ss, ff)     driver (tt, ss, ff)
=========================  ==========  ==================  ==================
inv_1                      A_Y         1.05, 0.79, 1.44    4.72, 4.59, 5.54
inv_2                      A_Y         0.98, 1.07, 1.51    6.31, 16.99, 6.07
inv_4                      A_Y         0.79, 0.60, 1.42    6.05, 17.04, 6.24
lpflow_clkinvkapwr_1       A_Y         1.03, 0.62, 1.52    2.03, 2.05, 4.94
lpflow_clkbufkapwr_8       A_X         0.67, 0.76, 0.69    1.53, 2.11, 2.09
lpflow_isobufsrc_4         A_X         0.94, 0.43, 1.46    1.80, 2.15, 2.51
lpflow_isobufsrc_4         SLEEP_X     0.99, 0.45, 1.52    10.82, 12.78, 9.10
lpflow_inputiso1p_1        A_X         1.03, 0.71, 1.56    2.08, 1.85, 2.42
lpflow_inputiso1p_1        SLEEP_X     1.02, 0.71, 1.49    2.08, 1.85, 2.42
lpflow_inputisolatch_1     D_Q         0.97, 0.68, 1.30    1.87, 1.69, 2.26
lpflow_inputisolatch_1     SLEEP_B_Q   0.93, 0.68, 1.34    1.88, 1.69, 2.27
=========================  ==========  ==================  ==================

The pi load holds every arc at ss but inv_2's, every arc of inv_2, inv_4,
lpflow_clkbufkapwr_8, lpflow_isobufsrc_4 and the latch at tt, and
lpflow_clkbufkapwr_8 alone at ff. The rows pi_CELL stand for those corners,
and the other arcs stand on the open list by corner, measured on the whole
gate set. The driver playback
misses on every arc. The causes measured are listed below.

* The pi reduction itself is not the cause. In ``tests/test_window.py``,
  clkinvkapwr_1 at tt and 10 ps rose into the pi load of unseen_111 and into
  unseen_111 with each sink a linear capacitor of its first receiver piece
  within 0.2 %.
* Against the pieces of commit e30151c, taken at the grid's middle slew and
  load, the sink pins at their own slew and load brought 436 cases (arc,
  slew, edge and tree, the worse of delay and slew) within the limit and lost
  33; against the single pin capacitance of commit f766a23, 614 and 91. Of
  the 96 cases that held with that pin capacitance and missed with the
  pieces of commit e30151c, 36 hold now. The falling root slews into gate_321 that the earlier pieces made short
  now hold (inv_1 at tt and 267 ps, 300.3 ps against 309.5 ps, was 275.4 ps).
  Every arc that misses has its worst case in a rising delay into gate_314 or
  gate_315 that comes late, most at ff: lpflow_isobufsrc_4 A to X at ff and
  10 ps into gate_315, 468.1 ps against 436.1 ps, and inv_1 at tt and 10 ps
  into gate_315, 1032.4 ps against 981.0 ps, which the earlier pieces made
  early (920.9 ps).
* The tree benches hold five cases with ``--hold`` (signoff/lpflow.toml).
  Four miss and stand on the open list with their figures: inv_1 A to Y at
  tt (1.05), lpflow_isobufsrc_4 A to X at ff (1.46) and
  lpflow_clkinvkapwr_1 A to Y at tt (1.03, 579.4 ps against 551.0 ps), each
  at 10 ps into gate_315, and lpflow_inputiso1p_1 SLEEP to X at ff and 1.5 ns
  into gate_321 (1.40). lpflow_inputiso1p_1 A to X at ss and 10 ps into
  gate_312 holds at 0.26 (row pi_held_lpflow_inputiso1p_1).
* The sink slews that PERI gives lie below those of the full-tree runs. On
  eight fit trees (fit_1 to fit_15, the odd ones) they were a median 0.91 of
  the run's rising sink slews and 0.80 of its falling ones for inv_1 at tt,
  and 0.83 and 0.78 for lpflow_isobufsrc_4 A to X at ff, at the smallest,
  middle and largest slew. A larger slew gives a larger rising first piece on
  the 2 fF load, so the late rising delays do not come from the slews.
* The driver tables are the least-squares fit of commit e9bea20
  (``doc/characterisation.rst`` section 5), whose ramp is the best one for the
  point's own lumped load. Behind a pi load it misses by more than the cell
  into the same load on every arc, most on inv_2 and inv_4 at ss and on the
  SLEEP to X arc of lpflow_isobufsrc_4. The driver's own share was not taken
  apart from the load's.

The Elmore sink delays lie a median 2.9 to 9.1 % from the sinks' 50 % crossings,
and 7.2 to 425 % at worst.

9. Verification
===============

The module is checked by ``tests/test_reduce.py``, with the tests listed below.

=====================  ==============================================================
test                   what is checked
=====================  ==============================================================
moments                y1, y2, y3 and the pi values of a two-node tree, written out
                       in the test's comment, a pin capacitance against the same
                       capacitance placed in the tree, and the moments of every
                       tree case against y1 = 1^T C 1, y2 = -C^T G^-1 C and
                       y3 = (G^-1 C)^T diag(C) (G^-1 C) from the nodal matrix
single section         C_near = 0, R_pi = R and C_far = C for three sections
Elmore                 every node of every tree case against
                       ``iffy.bounds.constants`` with R_d of 0 and 50 ohm, the
                       sink delays, and pin capacitances
one driver point       a lumped load (1 milliohm into 5 fF) gives 5 fF, a far 50 fF
                       behind 5 kohm gives less than half the total, t0 drops
                       out, a ramp of 1e-19 s meets the step, and one pi load
                       against fixed-step trapezoidal integration to 1e-3
iteration              exactly three steps, a move of 1.01 % that takes one more
                       step and one of 0.99 % that stops, and a driver whose r_d
                       alternates that fails after 20 calls with the tree named
input checks           every condition of section 6
=====================  ==============================================================

The trapezoidal check uses a pi load of 2 fF, 1 kohm and 10 fF behind 800 ohm
with a 20 ps ramp, and the two values agreed to 1.1e-8.

The playback is checked by ``tests/test_playback.py`` and by two tests of
``tests/test_window.py`` that run ngspice, listed below.

=========================  ==========================================================
test                       what is checked
=========================  ==========================================================
driver in load             ``driver.at_load`` off the grid at both slews, in the last
                           interval and on its end, on tables whose entries all
                           differ, for both edges, and a load off the grid's ends
Liberty pins               each sink cell's edge and receiver piece, a piece that is
                           neither, a missing cell or file, and the committed pieces
                           of inv_4 four times inv_1's within a tenth
split pi                   the first piece below the break on a rising edge and above
                           it on a falling one, the resistor the first piece's, the
                           near capacitor left out only where both pieces have none,
                           and a split capacitor behind 1 kohm in ngspice against the
                           closed form of its two first-order segments at the five
                           levels within 0.2 %, with the pieces swapped more than 5 %
                           off at 80 %
figures                    a delay or slew error of 0.99 and 1.01 times 5 %, the 2 ps
                           floor, the worst error picked in either order, and a
                           missing pi or driver crossing
Elmore                     the sink delays of a three-node tree against the sums
                           written out in the test
driver playback            every crossing of both edges within 0.05 ps or 0.1 % of
                           the two-mode response of section 5, with both pieces of
                           the split pi equal, and a factor of 2 in R_d far outside
                           it
pi elements                a pulse's element values, gains and break at ``initial``
                           0 and 1 for a negative and a positive unate arc, and the
                           latch's two loads, each with its edge's first piece
pi load delay              the cell into the split pi load of unseen_111 at 10 ps
                           against an ngspice ``.meas`` of the linear pi of the first
                           pieces in a deck of its own, within 0.5 ps and 1 %, with
                           the other edge outside 2 %, and that pi against the cell
                           into unseen_111 with each sink a linear capacitor of its
                           first piece, within 0.2 %
reducer                    each pi edge read from its net, and a missing trace
left out                   open-list rows by cell, arc and corner, garbled rows and
                           a row that names no arc, the worst of the kept arcs in
                           either order, and an arc left out that meets its limit
=========================  ==========================================================
