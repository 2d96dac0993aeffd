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
| `iffy.netlist`      | copies each cell's netlist out of the kit SPICE into build/netlists   |
| `iffy.deck`         | fills the SPICE templates in iffy/decks                               |
| `iffy.ngspice`      | batch runs, one thread and one run folder a worker, failure detection |
| `iffy.raw`          | reads ngspice binary raw files with spicelib                          |
| `iffy.measure`      | threshold crossings, slews, charge and the two-tmax rule in numpy     |
| `iffy.characterise` | NLDM grid with midpoint refinement, energy, pin capacitance, leakage  |
| `iffy.liberty`      | writes the NLDM Liberty of one corner                                 |
| `iffy.pending`      | prints the open list and holds its accuracy-gate rule                 |

The derivation of the bounds is in doc/bounds.rst, and the findings against
the plan with the test or run that covers each are in doc/design_review.rst.

Every number comes from the project's own ngspice runs on the kit's transistor
netlists with libs.tech/combined/sky130.lib.spice. Only the header of the
shipped tt Liberty is read (delay and slew thresholds, units), and the index
ranges of the kit's tables set where each grid starts. Delay thresholds are
50 %, slews are measured from 20 % to 80 % with a derate of 1.0, and the input
ramp of a table slew s runs from rail to rail in s / 0.6.

## 2. Setting up

The machine must have ngspice, OpenSTA (`sta`), Yosys, the sky130A kit in
`$PDK_ROOT` and the sign-off command `signoff`. Two commands are needed.

    make lib      # venv, characterisation, build/lib/CORNER/iffy_lpflow_CORNER.lib
    make check    # the same build, then pytest and signoff run signoff/lpflow.toml

`make lib` builds the venv from requirements.txt with /usr/bin/python3. CI
runs .ci/run, which installs what it uses, prints the open list and calls
`make check`.

## 3. Sign-off

The project is signed off by `signoff`, a tool installed on the machine and
configured in signoff/lpflow.toml. That file includes
signoff/lpflow.limits.toml, a copy of the locked limits, which fixes the kind
(models), the kit (sky130hd), the three corners and the limits. `signoff run`
reads each written Liberty with OpenSTA and Yosys, simulates the kit's own
netlists again for logic, delays, slews, capacitance, leakage and energy,
compares the tables with the kit's shipped ones, runs the step bench for the
`step_bounds` row, checks that the committed library equals the one just
built, and plants each `[[fault]]`. Only a run whose last line is
SIGNOFF PASS is signed off.

Open items stand in signoff/pending, one row each with its reason. No release
is cut while the list holds a row. Note that signoff only notes a corner that
has no lib once a `[[spec]]` row is configured, so its verdict does not show
the missing ss and ff corners. Their rows start with 'tool:', and
`python -m iffy pending` fails when a corner has neither a lib nor a row. CI fails when the list holds a row for an
accuracy gate of a built part, or when a corner without a lib has no row.

## 4. Figures

The figures below come from one `signoff run signoff/lpflow.toml` on commit
5af14dc, run on 2026-12-19, apart from the two-tmax figure, which
`python -m iffy steps` printed in the same run of the budget (reports/budget.md).

| figure                                          | value     | limit   | item                      |
|-------------------------------------------------|-----------|---------|---------------------------|
| step bench, worst sample outside the bounds     | 0.0023 %  | 0.5 %   | spec row step_bounds      |
| step bench, two-tmax change of a sink crossing  | 0.0010 ps | 0.25 ps | `python -m iffy steps`    |
| kit median error of delays and slews, tt, plain | 11.38 %   | 25 %    | reference item tt/plain   |

Only lpflow_clkinvkapwr_1 is characterised so far, and only at tt. The other
cells and corners, and the parts not built yet, are rows of signoff/pending.
