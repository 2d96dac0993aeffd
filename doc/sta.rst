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
IFFY_CLOCKED        1 for the latch's SLEEP_B to Q arc, whose enable is a clock
IFFY_CASE           each side port and the level that makes the arc's ``when`` true
IFFY_SLEWS          the bench's three slews in the library's time unit
==================  ================================================================

At each slew the script sets the input transition of ``in`` (or the clock
transition, for the enable), prints ``report_dcalc`` of every cell instance's
arc, and prints a line ``@ pin PIN`` with the rising and falling arrival and
slew of every cell output and every sink pin. ``report_dcalc`` prints nothing
for the wire arcs, so the sinks are read by their arrivals. ``iffy.sta`` reads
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

RESULTS

5. Fault
========

``tests/faults/spef_cap_x1000.patch`` scales every ``*CAP`` of the SPEF writer
by 1000. Its ``[[fault]]`` entry runs the tree bench of lpflow_clkinvkapwr_1
at tt with the patch and must fail the row sta_window_lpflow_clkinvkapwr_1.
It needs no build, since the bench writes its own SPEF. Run by hand on the
tree of this commit, the patched bench gave 126 sink arrivals outside their
windows, the worst 335 ns against a window of 337 to 725 ps.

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
missing tool               a PATH without ``sta``
=========================  ==========================================================
