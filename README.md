# iffy-bounds

iffy-bounds characterises sky130_fd_sc_hd lpflow cells in ngspice and checks
every result against rigorous waveform bounds for RC trees, the bounds of
Rubinstein, Penfield and Horowitz summarised in "The Waveform Bounding Approach
to Timing Analysis of Digital MOS IC's", section 2.1. A change to the model
file, to ngspice's options or to the corner that moves a delay shows up as a
value outside its bounds.

## 1. Design

The bench is a Python package, `iffy`, run as `python -m iffy COMMAND`. Data
flows one way, from the tree cases and the kit's netlists through ngspice to
the written Liberty and the bench figures.

| module              | role                                                                  |
|---------------------|-----------------------------------------------------------------------|
| `iffy.tree`         | writes and reads the RC tree cases in tests/cases/trees              |
| `iffy.bounds`       | T_P, T_Di and T_Ri of every node in linear time, step and ramp bounds |
| `iffy.steps`        | step bench: every ngspice sample of the step set against its bounds   |
| `iffy.cells`        | the cell table: pins, functions, arcs, side states, latch            |
| `iffy.netlist`      | copies each cell's netlist out of the kit SPICE into build/netlists   |
| `iffy.deck`         | fills the SPICE templates in iffy/decks                               |
| `iffy.ngspice`      | batch runs and pipe-mode sessions, one thread a run, failure lines    |
| `iffy.raw`          | reads ngspice binary raw files with spicelib, joins a point's runs    |
| `iffy.measure`      | threshold crossings, slews, charge and the two-tmax rule in numpy     |
| `iffy.characterise` | NLDM grid with midpoint refinement, energy, leakage by state          |
| `iffy.constraint`   | latch setup, hold and pulse width by lockstep search, and checks      |
| `iffy.flow`         | the corners' builds: arcs, leakage, constraints, pin capacitances     |
| `iffy.liberty`      | writes the NLDM Liberty of one corner                                 |
| `iffy.driver`       | Thevenin ramp driver fitted to every grid point, models/CORNER        |
| `iffy.reduce`       | Elmore delays, pi load from three moments, effective capacitance      |
| `iffy.cell_tree`    | one arc of a cell into RC trees, a session for each tree time step    |
| `iffy.window`       | tree bench: crossings against the driver tables' bounds, playback     |
| `iffy.playback`     | two-piece pi load and Thevenin driver against the cell into the tree  |
| `iffy.spef`         | SPEF and Verilog of each cell driving the tree cases, and a reader    |
| `iffy.sta`          | OpenSTA's sink arrivals on the tree cases by sta/dcalc.tcl            |
| `iffy.histograms`   | error histograms per arc class after a sign-off run                   |
| `iffy.pending`      | prints the open list and holds its accuracy-gate rule                 |

The derivation of the bounds is in doc/bounds.rst, the characterisation
method (grid, stimulus, settling, energy, leakage, the latch's constraint
search and the driver tables) in doc/characterisation.rst, the Elmore and pi
reduction of the trees, their SPEF and the pi load and driver playback in
doc/reduce.rst, OpenSTA on the trees in doc/sta.rst, the histograms in
doc/histograms.rst, the windows of a cell driving a tree
in doc/window.rst, and the findings against the plan with the test or run that
covers each in doc/design_review.rst.

Every number comes from the project's own ngspice runs on the kit's schematic
transistor netlists, which hold no layout parasitics, with the corner's section
of libs.tech/combined/sky130.lib.spice, whose lines every deck holds in place
of a `.lib` line (doc/characterisation.rst section 2.5). The library, the
driver tables and the windows therefore model the cells without their layout
parasitics. Of the shipped Liberty only the tt
header (delay and slew thresholds, units) and the index ranges of
the kit's tables (where each grid starts and ends, and the latch's least Q
load) are read. The Yosys test also reads the kit's cell functions, as a
second reference for its equivalence proof. Delay thresholds are
50 %, slews are measured from 20 % to 80 % with a derate of 1.0, and the input
ramp of a table slew s runs from rail to rail in s / 0.6.

The written library holds the kit's own cell names. OpenSTA must therefore
never read it next to the kit's Liberty: it links to the first library read
and takes the tables of the last one, with no warning. Every project script
reads one library a cell.

Yosys maps tests/cases/designs/iso_ctrl.v to every written library with
yosys/map.tcl and proves the mapped netlist equal to the RTL, latches
included, in tests/test_yosys.py.

## 2. Setting up

The machine must have ngspice, OpenSTA (`sta`), Yosys with `yosys-abc`, the
sky130A kit in `$PDK_ROOT`, the sign-off command `signoff` and jemalloc
(Debian's libjemalloc2), which every ngspice run of the project preloads for
its quicker malloc (iffy/ngspice.py). `PDK_ROOT` must be set to the folder
that holds sky130A (/opt/pdk on this machine). No default
is assumed, and every command that reads the kit stops with an error when the
variable is unset or empty. Two commands are needed.

    make lib      # venv, characterisation, build/lib/CORNER/iffy_lpflow_CORNER.lib
    make check    # the same build, then pytest beside signoff run signoff/lpflow.toml

`make lib` builds the venv from requirements.txt with /usr/bin/python3 and
characterises every cell at tt, ss and ff in one run of
`python -m iffy lib --corner tt --corner ss --corner ff`, whose arcs share one
pool of workers (`IFFY_WORKERS`, by default every core the process may use).
CI runs .ci/run, which installs what it uses (python3-venv and libjemalloc2
from Debian where they are missing), prints the open list and calls
`make check`. Once signoff has passed, `make check` also draws the timing
error histograms of the run into reports/histograms.md and
reports/histograms.png with `python -m iffy histograms` (doc/histograms.rst).

## 3. Sign-off

The project is signed off by `signoff`, a tool installed on the machine and
configured in signoff/lpflow.toml. That file includes
signoff/lpflow.limits.toml, a copy of the locked limits, which fixes the kind
(models), the kit (sky130hd), the three corners and the limits. `signoff run`
reads each written Liberty with OpenSTA and Yosys, simulates the kit's own
netlists again for logic, delays, slews, constraints, capacitance, leakage and
energy, compares the tables with the kit's shipped ones, runs the step bench
for the `step_bounds` row and the tree bench of every cell at every corner
(`python -m iffy trees --cell CELL`) for its `window_CELL` and
`sta_window_CELL` rows, checks that the committed library and driver tables
equal the ones just built, and plants each `[[fault]]`. Only a run whose last line is
SIGNOFF PASS is signed off.

Open items stand in signoff/pending, one row each with its reason. No release
is cut while the list holds a row. `python -m iffy pending` prints the list
and fails CI when a row covers an accuracy gate of a built part. It reads a
key as `signoff` does (NAME:CHECK or NAME:CHECK:ITEM, with `*` in NAME and
ITEM), so a two-part key such as `lpflow:spec` or a pattern such as
`lpflow:spec:step_*` covers every built accuracy row it matches, and any row
under the `reference` check, or under `arcs` with no item or a `*`, fails. It
also fails when a corner has neither a lib nor a row, or when the build left
out an arc or a constraint table that has no row, because signoff only notes
a corner that has no lib once a `[[spec]]` row is configured.

## 4. Figures

The figures below come from the `signoff run signoff/lpflow.toml` of the CI
run of commit e5718c1 (`.ci/run` on a fresh clone with an empty HOME on the
8-core machine, 2026-12-22, about 14 minutes of wall time), whose build
equalled the committed lib/CORNER/iffy_lpflow_CORNER.lib and
models/CORNER/drivers.json (`[[rebuilt]]`, 6 of 6). Every check of that run
passed: spec 35 of 35, faults 7 of 7, and pytest 1299 passed with the one
listed xfail.

| figure                                          | value     | limit   | item                      |
|-------------------------------------------------|-----------|---------|---------------------------|
| step bench, worst sample outside the bounds     | 0.0023 %  | 0.5 %   | spec row step_bounds      |
| step bench, two-tmax change of a sink crossing  | 0.0010 ps | 0.25 ps | the steps bench's output  |
| kit median error of delays and slews, tt, plain | 10.81 %   | 25 %    | reference item tt/plain   |
| kit median error of delays and slews, ss, plain | 18.92 %   | 25 %    | reference item ss/plain   |
| kit median error of delays and slews, ff, plain | 10.40 %   | 25 %    | reference item ff/plain   |
| kit median error of the latch constraints, tt   | 33.6 %    | none    | reported, not judged      |
| kit median error of the latch constraints, ss   | 41.7 %    | none    | reported, not judged      |
| kit median error of the latch constraints, ff   | 26.0 %    | none    | reported, not judged      |
| arcs items passed (grid, between points, constraints, capacitance, leakage, energy) | 414 of 414 | | signoff arcs at tt, ss and ff |

The median error of each cell's delays and slews against the kit's tables of
the same corner, read from the run's models/reference.CORNER.csv, is listed
below with the number of entries compared at tt, ss and ff.

| cell                   | entries (tt, ss, ff) | tt      | ss      | ff      |
|------------------------|----------------------|---------|---------|---------|
| inv_1                  | 952, 1520, 1008      | 10.99 % | 18.60 % | 15.41 % |
| inv_2                  | 832, 1600, 1064      | 5.72 %  | 12.29 % | 13.39 % |
| inv_4                  | 1008, 1520, 936      | 5.58 %  | 14.72 % | 9.97 %  |
| lpflow_clkinvkapwr_1   | 840, 784, 780        | 11.35 % | 14.93 % | 11.00 % |
| lpflow_clkbufkapwr_8   | 324, 528, 400        | 16.91 % | 23.48 % | 8.53 %  |
| lpflow_isobufsrc_4     | 1016, 1140, 1260     | 10.69 % | 20.51 % | 6.18 %  |
| lpflow_inputiso1p_1    | 672, 748, 1052       | 13.24 % | 24.21 % | 10.22 % |
| lpflow_inputisolatch_1 | 512, 760, 684        | 16.02 % | 29.19 % | 11.42 % |

At ss the bench lies further from the kit than at tt and ff, and the latch's
median there is past 25 % on its own. The limit holds for the whole library,
where the median is 18.92 %. Every cell is characterised at all three
corners.

The window, pi load, driver and OpenSTA figures below come from
`python -m iffy trees --cell CELL --corner CORNER --all` on the whole gate set
(gate_301 to gate_324), every cell at tt, ss and ff, run on 2026-12-22 on the
tree and libraries of commit d03fe5c with the driver tables of commit e30151c.
The window and OpenSTA figures equal those that the libraries of commit
e30151c gave on the same trees, as neither reads the receiver pieces.
Each bench ran every arc of its cell at the smallest, middle and largest slew
of its grid, and each figure below is the arc's worst with no arc left out.
The gate set was written after the margin rule and the time-step rule were
fixed on the fit set (doc/window.rst sections 2.2 and 5). CI runs the gate
sample: gate_301 to gate_306, a 3-node and a 40-node tree among them, and
gate_312, gate_314 and gate_321, on which the window of lpflow_clkbufkapwr_8
at ss and the pi loads of the e9bea20 library failed (doc/window.rst
section 6).

The excursion is the worst crossing beyond its window, 0 when all lie
inside, and its limit is 0.5 % of VDD at every corner. The closest crossing
is the worst signed figure, negative inside the window. The median width is
that of the sinks' 50 % windows over their sink delays, on the whole set,
whose lightest trees give the widest windows. Each driver point's residual
covers its miss on the neighbouring grid loads (doc/window.rst section 3),
which widens every window: on the same trees the driver tables of commit
390bb20 gave median widths of 32.7 to 122.2 %. The sink pins are bracketed by
incremental capacitance (doc/window.rst section 4).

| cell                   | excursion (tt, ss, ff) | closest crossing (tt, ss, ff) | median width (tt, ss, ff) |
|------------------------|------------------------|-------------------------------|---------------------------|
| inv_1                  | 0, 0, 0 %              | -6.00, -4.89, -2.90 %         | 144.9, 145.7, 157.2 %     |
| inv_2                  | 0, 0, 0 %              | -2.65, -3.04, -2.51 %         | 167.9, 130.0, 186.7 %     |
| inv_4                  | 0, 0, 0 %              | -4.17, -2.13, -1.61 %         | 163.3, 111.5, 133.3 %     |
| lpflow_clkinvkapwr_1   | 0, 0, 0 %              | -5.55, -6.71, -6.03 %         | 150.4, 169.6, 166.7 %     |
| lpflow_clkbufkapwr_8   | 0, 0, 0 %              | -4.44, -5.20, -4.74 %         | 163.2, 61.1, 90.2 %       |
| lpflow_isobufsrc_4     | 0, 0, 0 %              | -1.94, -2.91, -1.74 %         | 155.4, 141.2, 160.1 %     |
| lpflow_inputiso1p_1    | 0, 0, 0 %              | -9.89, -10.11, -6.64 %        | 177.2, 270.7, 233.1 %     |
| lpflow_inputisolatch_1 | 0, 0, 0 %              | -9.77, -9.90, -11.77 %        | 161.3, 222.4, 209.0 %     |

The greatest feedthrough beyond a rail, reported and not judged, is 20.9 %
of VDD (inv_4 at ss), and the worst two-tmax check is 0.26 of its allowance
(lpflow_isobufsrc_4 at ss).

The same runs give the pi load, driver playback and OpenSTA figures, each the
worst error of one arc over 5 % or 2 ps: the cell into the pi load, or the
driver into it, against the cell into the full tree, in delay or slew at the
cell output (doc/reduce.rst section 8), and each dmp_ceff_elmore sink arrival
against the transistor run's 50 % crossing (doc/sta.rst section 4). The pi
load carries each sink pin as the two receiver pieces of its inverter, before
and after the pin's 50 % crossing, from the tables of the inverter's arc at
the sink's own slew and 2 fF load (doc/characterisation.rst section 2.3,
doc/reduce.rst section 8.1). OpenSTA takes the single pin capacitance, the
charge between the slew thresholds, since none of its calculators reads the
receiver pieces. An arc whose figure misses on the whole gate set stands on
the open list by name and corner with its ratio and is left out of the rows,
even where the gate sample passes it. So the rows pi_CELL stand for every
cell at the corners where it keeps an arc (lpflow_clkbufkapwr_8 at every
corner, the others at ss, tt or both, inv_2 at tt alone), sta_CELL for
lpflow_clkbufkapwr_8 alone, and no cell keeps a driver arc. The OpenSTA
figures hold on the whole gate set where they are 1 or less. Most arrivals
that miss come late, but at ff some come early by more than 5 % or 2 ps
(inv_1, inv_4, lpflow_inputiso1p_1 and the latch), and every arrival lies
inside its window, which the rows sta_window_CELL hold to 0. The driver
tables are the least-squares fit of commit e9bea20, so each driver figure is
the one that those tables give on the same pi loads, which the open list
holds it to (doc/reduce.rst section 8.4).

| cell                   | arc       | pi (tt, ss, ff)  | driver (tt, ss, ff)  | OpenSTA (tt, ss, ff) |
|------------------------|-----------|------------------|----------------------|----------------------|
| inv_1                  | A_Y       | 1.05, 0.79, 1.44 | 4.72, 4.59, 5.54     | 1.75, 1.74, 1.64     |
| inv_2                  | A_Y       | 0.98, 1.07, 1.51 | 6.31, 16.99, 6.07    | 1.67, 4.46, 3.13     |
| inv_4                  | A_Y       | 0.79, 0.60, 1.42 | 6.05, 17.04, 6.24    | 1.88, 2.70, 3.17     |
| lpflow_clkinvkapwr_1   | A_Y       | 1.03, 0.62, 1.52 | 2.03, 2.05, 4.94     | 1.47, 1.70, 2.02     |
| lpflow_clkbufkapwr_8   | A_X       | 0.67, 0.76, 0.69 | 1.53, 2.11, 2.09     | 0.92, 0.98, 0.94     |
| lpflow_isobufsrc_4     | A_X       | 0.94, 0.43, 1.46 | 1.80, 2.15, 2.51     | 0.91, 1.24, 0.80     |
| lpflow_isobufsrc_4     | SLEEP_X   | 0.99, 0.45, 1.52 | 10.82, 12.78, 9.10   | 1.34, 1.54, 2.08     |
| lpflow_inputiso1p_1    | A_X       | 1.03, 0.71, 1.56 | 2.08, 1.85, 2.42     | 0.91, 1.04, 1.20     |
| lpflow_inputiso1p_1    | SLEEP_X   | 1.02, 0.71, 1.49 | 2.08, 1.85, 2.42     | 0.90, 1.02, 1.15     |
| lpflow_inputisolatch_1 | D_Q       | 0.97, 0.68, 1.30 | 1.87, 1.69, 2.26     | 0.85, 0.88, 1.02     |
| lpflow_inputisolatch_1 | SLEEP_B_Q | 0.93, 0.68, 1.34 | 1.88, 1.69, 2.27     | 0.80, 0.83, 1.03     |

The Elmore sink delays, with each sink at its first receiver piece at its own
slew, lie a median 2.9 to 9.1 % from the sinks' 50 % crossings, and 7.2 to
425 % at worst (inv_4 at ss).

The parts not built yet are rows of signoff/pending.
