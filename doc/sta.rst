.. ------------------------------------------------------------------------------
..  sta.rst    OpenSTA delay calculation on the tree cases
.. ------------------------------------------------------------------------------

======================
OpenSTA on the trees
======================

1. Design
=========

The tree bench (``doc/window.rst`` section 6) runs every arc of a cell at
transistor level into the gate sample of trees. The same run is the reference
for OpenSTA, so the comparison costs no simulation. For each arc, the bench
writes the netlist and the SPEF of its trees (``doc/reduce.rst`` section 7)
with the arc's related pin on the input port ``in``, and runs
``sta/dcalc.tcl`` once for each delay calculator, each in a fresh ``sta``
process, because a second calculator in one session gave zero wire delays at
review 1. OpenSTA reads that corner's Liberty alone (the committed
``lib/CORNER/iffy_lpflow_CORNER.lib``, which ``[[rebuilt]]`` holds equal to the
one just built) and never beside the kit's, whose tables it would take
without a warning.

The sink arrivals are set against the transistor run's 50 % crossings of the
same sinks, both from the input's 50 % crossing, and against the sink's
bounds window at 50 %. The window comes from the tree case and the committed
driver tables and never from the SPEF, so a SPEF that is off shows against a
window that it cannot move.

2. Script
=========

``sta/dcalc.tcl`` takes its inputs from the environment, as listed below.

==================  ================================================================
variable            meaning
==================  ================================================================
IFFY_LIB            the corner's Liberty
IFFY_VERILOG        the trees' netlist, with IFFY_TOP its module
IFFY_SPEF           the trees' parasitics
IFFY_CALCULATOR     the delay calculator
IFFY_RELATED        the arc's related pin, with IFFY_OUTPUT its output pin
IFFY_CLOCKED        1 for the latch's SLEEP_B to Q arc, whose enable is a clock,
                    data for its D to Q arc, and 0 for every other arc
IFFY_ENABLE         with data, the enable ports of the latches
IFFY_CASE           each side port and the level that makes the arc's ``when`` true,
                    a latch's enable left free
IFFY_SLEWS          the bench's three slews in the library's time unit
==================  ================================================================

At each slew the script sets the input transition of ``in`` (or the clock
transition, for the enable), prints ``report_dcalc`` of every cell instance's
arc, and prints a line ``@ pin PIN`` with the rising and falling arrival and
slew of every cell output and every sink pin. ``report_dcalc`` prints nothing
for the wire arcs, so the sinks are read by their arrivals.

The latch passes D to Q only while its enable holds it open, and OpenSTA has
no arrival at Q from D without a clock. For the D to Q arc the script puts a
clock on the enable ports, open from 0 to 50 ns of a 100 ns period, and D
arrives 10 ns into it. OpenSTA 3.1.0 crashed when a pin's arrival property
was read in that setting, so the arrivals and slews are read from
``report_checks -unconstrained`` to each sink's output port, for each edge,
less the 10 ns. ``iffy.sta`` reads
the ``@`` lines and fails on any line that holds ``Warning`` or ``Error``, on
a figure that is not a finite number, on a missing slew or pin, on a run that
does not reach its last line, and on a missing ``sta``. Each run's whole
output is kept as CALCULATOR.log in the bench's run folder.

3. Figures
==========

The bench prints the figures below. The error of a sink is the difference of
the two arrivals over 5 % of the transistor run's or 2 ps, whichever is
larger.

=====================================  ==============================================================
figure                                 meaning
=====================================  ==============================================================
``sta_error_ratio``                    worst sink error with dmp_ceff_elmore
``sta_outside_window``                 dmp_ceff_elmore sink arrivals outside their window at 50 %;
                                       the spec row sta_window_CELL holds it to 0
``sta_CALCULATOR_error_ratio``         the same worst error with dmp_ceff_two_pole, arnoldi and
                                       prima, reported
``sta_CALCULATOR_slew_worst_pct``      worst sink slew against the transistor run's table slew, %,
                                       reported for every calculator
=====================================  ==============================================================

Every sink's delay and slew of every calculator, and the pi load's and the
driver's delay and slew at the root, are written to ``errors.json`` in the
bench's run folder for the histograms.

4. Results
==========

The figures below come from ``python -m iffy trees --all`` on the whole gate
set (gate_301 to gate_324), every cell at tt, ss and ff at the three slews of
each arc, run on 2026-12-22 on the tree of commit 2e3b30c with the libraries of
commit e30151c (README section 4). The error ratios are the worst over the
cell's timed arcs, with none left out.

=========================  ==================  ============  ==================  ==================
cell                       dmp_ceff_elmore     outside       arnoldi             worst sink slew
                           (tt, ss, ff)        (tt, ss, ff)  (tt, ss, ff)        (tt, ss, ff)
=========================  ==================  ============  ==================  ==================
inv_1                      1.75, 1.74, 1.64    0, 0, 0       2.32, 2.05, 2.64    11.7, 12.5, 10.4 %
inv_2                      1.67, 4.46, 3.13    0, 0, 0       3.16, 4.46, 3.83    12.5, 11.8, 13.5 %
inv_4                      1.88, 2.70, 3.17    0, 0, 0       4.60, 3.32, 5.55    11.4, 9.7, 13.5 %
lpflow_clkinvkapwr_1       1.47, 1.70, 2.02    0, 0, 0       1.94, 1.83, 2.14    11.6, 11.7, 11.0 %
lpflow_clkbufkapwr_8       0.92, 0.98, 0.94    0, 0, 0       2.20, 0.93, 2.47    10.9, 9.7, 11.3 %
lpflow_isobufsrc_4         1.34, 1.54, 2.08    0, 0, 0       2.23, 1.41, 4.63    103.7, 83.5, 153.5 %
lpflow_inputiso1p_1        0.91, 1.04, 1.20    0, 0, 0       1.38, 1.17, 1.62    11.6, 11.5, 11.6 %
lpflow_inputisolatch_1     0.85, 0.88, 1.03    0, 0, 0       1.17, 1.02, 1.46    28.1, 46.1, 34.5 %
=========================  ==================  ============  ==================  ==================

Every dmp_ceff_elmore sink arrival lies inside its window, so the rows
sta_window_CELL pass. An arc whose dmp_ceff_elmore error misses on the whole
gate set stands on the open list as ``iffy:sta:CELL/ARC/CORNER`` with its
ratio and is left out of the figure as in ``doc/reduce.rst`` section 8.3,
even where the gate sample passes it: inv_1, inv_2, inv_4,
lpflow_clkinvkapwr_1 and the SLEEP to X arc of lpflow_isobufsrc_4 at every
corner, its A to X arc at ss (1.24), both arcs of lpflow_inputiso1p_1 at ss
and ff, and both arcs of the latch at ff. The row sta_CELL stands for
lpflow_clkbufkapwr_8 alone, the one cell that keeps an arc at every corner.
These figures hold on the whole gate set where they are 1 or less, and no
further. Most arrivals that miss come late. OpenSTA's sink pins are the
Liberty pin capacitance, the charge between the slew thresholds, where the pi
load of ``doc/reduce.rst`` section 8 takes each pin's two receiver pieces:
OpenSTA 3.1.0 reads the pin's ``receiver_capacitance`` group and the arcs'
receiver tables, but none of the four calculators uses them (section 6). At ff some come early by more than 5 % or
2 ps: inv_1 (1.12 times the limit), inv_4, lpflow_inputiso1p_1 (1.20) and
both arcs of the latch. prima gave the same ratios as dmp_ceff_elmore to
within 0.01, and dmp_ceff_two_pole too but for lpflow_clkbufkapwr_8 at ff
(0.82).

5. Fault
========

``tests/faults/spef_cap_x1000.patch`` scales every ``*CAP`` of the SPEF writer
by 1000. Its ``[[fault]]`` entry runs the tree bench of lpflow_clkinvkapwr_1
at tt with the patch and must fail the row sta_window_lpflow_clkinvkapwr_1.
It needs no build, since the bench writes its own SPEF. The faults check of
the CI run of commit 6aa04b0 caught it. Run with the patch on a copy of the
project on 2026-12-21, the bench of lpflow_clkinvkapwr_1 at tt gave 126 sink arrivals
outside their windows, the worst 335 ns against a window of 337 to 725 ps.

6. Verification
===============

``tests/test_sta.py`` holds the tests listed below.

=========================  ==========================================================
test                       what is checked
=========================  ==========================================================
reading                    the figures in seconds, and a warning, an error, a missing
                           last line, a short or garbled line, a missing slew and a
                           missing sink, each failing with its message
figures                    an error of 0.99 and 1.01 times 5 %, the 2 ps floor, a
                           sink just inside and just outside each end of its window,
                           and the worst sink picked in either order
sum                        the dmp_ceff_elmore arrival at a sink of gate_303 equal to
                           ``report_dcalc``'s cell delay plus the wire delay of
                           ``report_checks`` in a second session, within 1 fs, and
                           far from twice the cell delay
latch                      the D to Q arrival at Q through the open latch equal to
                           ``report_dcalc``'s D to Q delay of each edge within
                           0.02 ps, the two edges 5 % apart, and the clocking of
                           each kind of arc
receiver pieces            every calculator's arrivals into gate_303 with every
                           receiver piece of the committed tt library, the pins'
                           and the arcs', ten times larger equal to those of the
                           library itself, read with
                           no warning, while ten times the pin capacitance moves a
                           sink's arrival by more than a fifth
missing tool               a PATH without ``sta``
=========================  ==========================================================
