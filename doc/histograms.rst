.. ------------------------------------------------------------------------------
..  histograms.rst    Timing error histograms per arc class
.. ------------------------------------------------------------------------------

========================
Timing error histograms
========================

1. Design
=========

``python -m iffy histograms`` runs after ``signoff run signoff/lpflow.toml``
and sorts every timing error of the run by arc class, corner and source. The
signed errors are counted in fixed bins and written as text histograms to
reports/histograms.md and as bar charts to reports/histograms.png. The command
is run by ``make check`` once signoff has passed.

The histograms gate nothing. No error, however large, makes the command fail.
It fails only on a fault in what it reads (section 7), and ``make check``
fails with it.

The options are listed below.

================ ============================ ==========================================
option           default                      use
================ ============================ ==========================================
``--signoff``    ``build/signoff/lpflow``     sign-off run folder read
``--out``        ``reports/histograms.md``    text histograms
``--png``        ``reports/histograms.png``   bar charts
``--run``        required                     the run, named in the first line
================ ============================ ==========================================

2. Inputs
=========

The three kinds of file below are read from the sign-off run folder. All of
them must be there.

========================================= =====================================================
file                                      read
========================================= =====================================================
``report.json``                           ``checks.arcs.items``, the Liberty tables against
                                          ngspice on and between grid points
``models/reference.CORNER.csv``           own tables against the kit's, for tt, ss and ff
``spec/trees_*/CORNER/trees/errors.json`` errors of the tree benches, at least one file
========================================= =====================================================

2.1 Sign-off report
-------------------

An item of ``checks.arcs.items`` is named CELL/CORNER/KIND/ARC/EDGE, for
example ``sky130_fd_sc_hd__lpflow_clkinvkapwr_1/tt/delay/A-Y/fall``. A name
that ends in ``/between`` is a point between grid points, and every other is
on a grid point. Items of kind delay and slew must carry ``table_ps``, the
Liberty value, and ``ngspice_ps``, a list of ngspice values. The first ngspice
value is the reference, and every value of the list must be finite. Items of
kind leakage, capacitance and energy are not read.

The constraint items of the latch sky130_fd_sc_hd__lpflow_inputisolatch_1 were
looked up in the report.json of the last three-corner build in
build/signoff/lpflow. They are named with the kinds setup, hold and pulse, as
in ``.../tt/setup/SLEEP_B-D/fall``, ``.../tt/hold/SLEEP_B-D/rise`` and
``.../tt/pulse/SLEEP_B-SLEEP_B/rise``. That report holds 15 of them (6 setup,
6 hold and 3 pulse over three corners). None carries ``gate``, ``table_ps`` or
``ngspice_ps``. Their text gives the table value and a bracket from the search
(the cell works at one time and is disturbed at another), which is a pass and a
fail time rather than one measured value, so the items give no figure that can
be set against the table. They are counted, named in the report and left out.
A constraint item that does carry ``table_ps`` and ``ngspice_ps`` is read into
the constraints class.

2.2 Reference tables
--------------------

Each line of ``reference.CORNER.csv`` holds one table entry with the columns
cell, arc, timing_type, table, index, own_ps and kit_ps. The kit's value is the
reference. The table and timing type give the quantity as below.

=================================== ==================================== ==========
table                               timing_type                          quantity
=================================== ==================================== ==========
cell_rise, cell_fall                any                                  delay
rise_transition, fall_transition    any                                  slew
rise_constraint, fall_constraint    setup_rising, setup_falling          setup
rise_constraint, fall_constraint    hold_rising, hold_falling            hold
rise_constraint                     min_pulse_width                      pulse
=================================== ==================================== ==========

2.3 Tree bench errors
---------------------

An errors.json file is written by ``python -m iffy trees`` for one cell at one
corner, and its ``generator``, ``cell`` and ``corner`` say so. The corner must
be that of the folder the file lies in. Each entry of ``errors`` holds the
fields model, calculator, arc, edge, slew, case, node, quantity, found and
reference, all in seconds where they are times. The arc is written with an
underscore (A_Y). The models and calculators read are listed below. The
tree bench also writes OpenSTA's dmp_ceff_two_pole, arnoldi and prima, which
are checked as the others are and left out of the histograms.

========== ==================== ==========
model      calculator           source
========== ==================== ==========
sta        dmp_ceff_elmore      sta
pi         null                 pi
driver     null                 driver
========== ==================== ==========

3. Arc classes
==============

Every error falls in one of the five classes below. An arc of report.json and
of the reference tables is written with a dash and may carry its ``when``
after an ``@`` (D-Q@SLEEP_B), which is dropped. The arc must be one of the
cell's arcs in ``iffy/cells.py``.

=================== ======================== =========================== ==================
class               cells                    arcs                        quantity
=================== ======================== =========================== ==================
combinational delay every cell but the latch every arc                   delay
combinational slew  every cell but the latch every arc                   slew
latch D to Q        inputisolatch_1          D-Q, D_Q                    delay and slew
latch SLEEP_B to Q  inputisolatch_1          SLEEP_B-Q, SLEEP_B_Q        delay and slew
constraints         inputisolatch_1          SLEEP_B-D, SLEEP_B-SLEEP_B  setup, hold, pulse
=================== ======================== =========================== ==================

4. Sources
==========

The six sources are drawn as six sections of the report and six panels of the
chart, as listed below.

========== ================================= ========================= ====================
source     found                             reference                 file
========== ================================= ========================= ====================
grid       Liberty table on a grid point     first ngspice value       report.json
between    Liberty table between grid points first ngspice value       report.json
kit        own table entry (own_ps)          kit table entry (kit_ps)  reference.CORNER.csv
sta        STA with dmp_ceff_elmore          errors.json reference     errors.json
pi         pi load playback                  errors.json reference     errors.json
driver     driver playback                   errors.json reference     errors.json
========== ================================= ========================= ====================

5. Error and bins
=================

The error is taken in % of the size of the reference,

.. math::

   e = 100 \, \frac{found - reference}{|reference|}

so a positive error is always a found value above its reference, also for the
negative setup and hold values. The bins are fixed, with the edges below.

============= =========================
bin           range of e (%)
============= =========================
below -10     e < -10
-10 to -5     -10 <= e < -5
-5 to -2      -5 <= e < -2
-2 to -1      -2 <= e < -1
-1 to 0       -1 <= e < 0
0 to 1        0 <= e < 1
1 to 2        1 <= e < 2
2 to 5        2 <= e < 5
5 to 10       5 <= e < 10
10 and above  10 <= e
============= =========================

A value on an edge is counted in the bin above it. The count of a table is
its number of errors, the median is that of the signed errors, and the worst is
the error of the largest size, the positive one of a tie.

6. Outputs
==========

reports/histograms.md begins with its title and a line that names the
generator, the run given by ``--run`` and the sign-off folder. A section for
each source holds one table for each class, with one sentence before it. The
rows are the bins, then the count, the median and the worst, and the columns
are tt, ss and ff. Each count is followed by a bar of # characters, scaled so
that the largest count of the table is 30 characters long. A corner with no
error of the class is written as "no entries" in the count row, and no class
or corner is left out.

reports/histograms.png holds one panel for each source in three rows of two.
The five classes are bar series over the ten bins, with the three corners added
together. The chart is drawn by matplotlib's Agg backend without a software
tag, so the same inputs give the same bytes.

7. Faults
=========

A fault ends the command with exit status 1 and one line on stderr that names
the file and the fault, and nothing is written. The faults are listed below.

======================================================= ====================================================
fault                                                   message ends with
======================================================= ====================================================
report.json missing                                     ``report.json: missing``
report.json unreadable or not JSON                      ``unreadable (...)`` or ``not JSON (...)``
no ``checks.arcs.items``                                ``report.json: no checks.arcs.items``
a reference CSV missing                                 ``reference.CORNER.csv: missing``
a garbled CSV line (field count, number, header, arc)   ``reference.CORNER.csv:LINE: garbled line ...``
errors.json by another generator                        ``generator '...', not 'python -m iffy trees'``
errors.json of an unknown cell or corner                ``unknown cell ...`` or ``unknown corner '...'``
a missing field                                         ``no field NAME``
a value that is not finite                              ``NAME is not finite (...)``
a reference of zero                                     ``reference of zero``
no errors.json at all                                   ``spec/trees_*/*/trees/errors.json matches no file``
======================================================= ====================================================

8. Runs
=======

``tests/test_histograms.py`` runs the command on a made-up sign-off folder
(``tests/cases/histograms``) and checks the bins, the classes, the tables, the
chart and every fault above.

The command was also run on a copy of the report.json and the three reference
CSVs of the last three-corner build in build/signoff/lpflow, with one made-up
errors.json of inv_1 at tt, because that build predates the trees_* benches.
The medians of the sizes of the kit errors it read agreed with the figures of
that report.json to four digits, at 10.81, 18.92 and 10.40 % (tt, ss, ff) over
6156, 8600 and 7184 delay and slew entries, and 33.59, 41.70 and 26.01 % over
the 39 constraint entries of each corner.
