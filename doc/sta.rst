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

The figures below come from the tree benches of the CI run of commit 6aa04b0
(a fresh clone on six cores, 2026-12-21, SIGNOFF PASS), every cell at tt, ss
and ff into the gate sample at the three slews of each arc. The latch's come
from its tree benches on the code of commit b805e87, run apart on the same
day, which times its D to Q arc as well. The
error ratios are the worst over the cell's timed arcs.

=========================  ==================  ===========  ==================  ==================
cell                       dmp_ceff_elmore     outside      arnoldi             worst sink slew
                           (tt, ss, ff)        (tt, ss, ff) (tt, ss, ff)        (tt, ss, ff)
=========================  ==================  ===========  ==================  ==================
inv_1                      1.54, 1.48, 2.82    0, 0, 0      1.78, 1.50, 2.81    7.7, 7.5, 8.4 %
inv_2                      1.89, 1.42, 3.88    0, 0, 0      2.34, 1.87, 3.87    7.3, 7.7, 8.4 %
inv_4                      3.76, 2.49, 4.02    0, 0, 0      3.74, 2.51, 4.06    6.9, 7.3, 7.6 %
lpflow_clkinvkapwr_1       1.49, 1.44, 1.54    0, 0, 0      1.56, 1.41, 1.67    7.4, 8.3, 8.5 %
lpflow_clkbufkapwr_8       0.38, 0.44, 0.66    0, 0, 0      1.63, 0.41, 1.79    9.8, 7.4, 9.9 %
lpflow_isobufsrc_4         1.49, 1.05, 2.50    0, 0, 0      1.70, 0.99, 2.52    55.5, 43.6, 80.3 %
lpflow_inputiso1p_1        0.84, 0.68, 1.13    0, 0, 0      1.15, 0.93, 1.33    5.9, 5.6, 5.8 %
lpflow_inputisolatch_1     0.79, 0.59, 1.04    0, 0, 0      0.97, 0.81, 1.20    17.7, 29.9, 21.4 %
=========================  ==================  ===========  ==================  ==================

Every dmp_ceff_elmore sink arrival lies inside its window, so the rows
sta_window_CELL pass. The error ratio is above 1 at some corner for every
cell but lpflow_clkbufkapwr_8. The arcs that miss stand on the open list as
``iffy:sta:CELL/ARC/CORNER`` with their ratios and are left out of the figure
as in ``doc/reduce.rst`` section 8.3: inv_1, inv_2, inv_4,
lpflow_clkinvkapwr_1 and the SLEEP to X arc of lpflow_isobufsrc_4 at every
corner, and both arcs of lpflow_inputiso1p_1 and of lpflow_inputisolatch_1 at
ff. The rows sta_CELL stand for lpflow_clkbufkapwr_8 and lpflow_isobufsrc_4,
the cells that keep an arc at every corner. In 12 of the 24 benches the worst sink
is one of gate_301, the 3-node tree whose load is mostly sink pins, on its
falling edge, where OpenSTA's arrival is 7 to 19 % late (and 8 ps late on a
sink of inv_2 at ff that the transistor run puts 7 ps before the input), as
the pi load of ``doc/reduce.rst`` section 8.4 is. OpenSTA's load is the same
pi with the same Liberty pin capacitance. prima gave the same ratios as
dmp_ceff_elmore, and dmp_ceff_two_pole the same to within 0.01 but for
lpflow_clkbufkapwr_8 (0.40, 0.49 and 0.46).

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
missing tool               a PATH without ``sta``
=========================  ==========================================================
