# Build budget

## 1. Measured runs

Two runs were measured on 2026-12-20 on an 8-core machine of the kind that CI
uses. CPU time is user plus system time, children included, and the split by
part comes from build/reports/characterise_CORNER.json, whose seconds are the
wall time of each single-threaded job.

The first is the CI run of commit 30f2876, the first commit with all three
corners: `.ci/run` on a fresh clone with an empty HOME under `taskset -c 0,1`.
It took 61 min 7 s of wall time and 114 CPU minutes, past the 60 minutes of CI.

| part of the CI run of 30f2876                         | wall (s) | CPU (s) |
|-------------------------------------------------------|----------|---------|
| `python -m iffy lib --corner tt --corner ss --corner ff` | 3186  | 6253    |
| of which the pool of 33 arcs and 24 leakage decks     | 2166     | 4273    |
| of which the latch constraints of three corners       | 1018     | 1978    |
| pytest (592 passed, 1 expected failure)               | 175      | not split |
| `signoff run` (sum of its checks), of which the faults | 317, 172 | not split |

The second is the three-corner build of the code of commit 292af9f, with
two savings over 30f2876: the settle allowance is 1.25 rather than 1.5
times the settling time, and the constraint trials take their time step from
Q's transition alone. It ran with six workers on six cores
(`taskset -c 2-7`, `IFFY_WORKERS=6`), with pytest running beside it on two of
those cores for part of the run, in 17 min 18 s of wall time and 92.3 CPU
minutes. Its CPU time by part is listed below.

| corner | arcs (s) | leakage (s) | constraints (s) |
|--------|----------|-------------|-----------------|
| tt     | 1076     | 107         | 439             |
| ss     | 1462     | 95          | 608             |
| ff     | 1335     | 102         | 447             |
| total  | 3873     | 304         | 1494            |

The arcs of that build are listed below with their final grids. An arc's
points are its grid and the centres checked between grid points; the four
calibration points and the five repeats at tmax / 4 come on top. The worst
centre is a share of half the arc limit, the tmax check a share of the
allowance of 0.25 % or 0.25 ps, and the stretched points are those simulated
again with a longer window.

| corner | cell                   | arc          | grid    | points | worst centre | tmax check | stretched | CPU (s) |
|--------|------------------------|--------------|---------|--------|------|------|-----------|---------|
| tt     | lpflow_clkinvkapwr_1   | A to Y       | 14 x 15 |    463 | 0.60 | 0.27 |         0 |    56.1 |
| tt     | lpflow_clkbufkapwr_8   | A to X       | 9 x 9   |    158 | 0.93 | 0.40 |         0 |   109.0 |
| tt     | lpflow_isobufsrc_4     | A to X       | 9 x 8   |    135 | 0.80 | 0.68 |         0 |   101.1 |
| tt     | lpflow_isobufsrc_4     | SLEEP to X   | 14 x 13 |    403 | 0.76 | 0.55 |         0 |   208.3 |
| tt     | lpflow_inputiso1p_1    | A to X       | 11 x 8  |    179 | 0.64 | 0.29 |         0 |    55.7 |
| tt     | lpflow_inputiso1p_1    | SLEEP to X   | 10 x 8  |    157 | 0.77 | 0.34 |         0 |    52.8 |
| tt     | lpflow_inputisolatch_1 | D to Q       | 8 x 8   |    113 | 0.99 | 0.26 |         0 |    79.6 |
| tt     | lpflow_inputisolatch_1 | SLEEP_B to Q | 8 x 8   |    113 | 0.73 | 0.38 |         0 |   165.1 |
| tt     | inv_1                  | A to Y       | 14 x 17 |    539 | 0.92 | 0.36 |         0 |    60.7 |
| tt     | inv_2                  | A to Y       | 13 x 16 |    467 | 0.92 | 0.32 |         0 |    69.1 |
| tt     | inv_4                  | A to Y       | 14 x 18 |    579 | 0.98 | 0.39 |         0 |   118.8 |
| ss     | lpflow_clkinvkapwr_1   | A to Y       | 14 x 14 |    413 | 0.88 | 0.33 |         0 |    51.2 |
| ss     | lpflow_clkbufkapwr_8   | A to X       | 12 x 11 |    285 | 0.62 | 0.35 |         0 |   160.8 |
| ss     | lpflow_isobufsrc_4     | A to X       | 10 x 9  |    181 | 0.94 | 0.29 |         0 |   126.3 |
| ss     | lpflow_isobufsrc_4     | SLEEP to X   | 15 x 13 |    438 | 0.85 | 0.67 |        25 |   235.4 |
| ss     | lpflow_inputiso1p_1    | A to X       | 11 x 9  |    204 | 0.92 | 0.52 |         0 |    63.3 |
| ss     | lpflow_inputiso1p_1    | SLEEP to X   | 11 x 8  |    179 | 0.86 | 0.35 |         0 |    56.7 |
| ss     | lpflow_inputisolatch_1 | D to Q       | 10 x 10 |    205 | 0.83 | 0.35 |         0 |   126.5 |
| ss     | lpflow_inputisolatch_1 | SLEEP_B to Q | 9 x 10  |    181 | 0.83 | 0.65 |         0 |   251.1 |
| ss     | inv_1                  | A to Y       | 19 x 20 |    903 | 1.18 | 0.34 |         0 |    89.5 |
| ss     | inv_2                  | A to Y       | 20 x 20 |    949 | 0.91 | 0.33 |         0 |   127.1 |
| ss     | inv_4                  | A to Y       | 19 x 20 |    901 | 1.20 | 0.39 |         0 |   173.9 |
| ff     | lpflow_clkinvkapwr_1   | A to Y       | 13 x 15 |    422 | 0.90 | 0.26 |         0 |    47.1 |
| ff     | lpflow_clkbufkapwr_8   | A to X       | 10 x 10 |    205 | 0.98 | 0.39 |         0 |   129.1 |
| ff     | lpflow_isobufsrc_4     | A to X       | 10 x 9  |    181 | 0.79 | 0.38 |         0 |   123.6 |
| ff     | lpflow_isobufsrc_4     | SLEEP to X   | 15 x 15 |    522 | 0.87 | 0.43 |         0 |   261.1 |
| ff     | lpflow_inputiso1p_1    | A to X       | 13 x 11 |    316 | 0.76 | 0.23 |         0 |    90.2 |
| ff     | lpflow_inputiso1p_1    | SLEEP to X   | 12 x 10 |    257 | 0.99 | 0.16 |         0 |    79.3 |
| ff     | lpflow_inputisolatch_1 | D to Q       | 10 x 9  |    181 | 0.79 | 0.16 |         0 |   125.4 |
| ff     | lpflow_inputisolatch_1 | SLEEP_B to Q | 9 x 9   |    158 | 0.67 | 0.51 |         0 |   208.9 |
| ff     | inv_1                  | A to Y       | 14 x 18 |    589 | 0.83 | 0.33 |         0 |    73.3 |
| ff     | inv_2                  | A to Y       | 14 x 19 |    617 | 0.91 | 0.23 |         0 |    88.7 |
| ff     | inv_4                  | A to Y       | 13 x 18 |    545 | 0.88 | 0.31 |         0 |   108.2 |

## 2. CI time

The CI run of commit 292af9f, whose code and libraries are those of the
second run above, took 45 min 17 s of wall time and 87.7 CPU minutes
(`.ci/run` on a fresh clone with an empty HOME under `taskset -c 0,1`). It
ended in SIGNOFF PASS, with pytest at 877 passed and 1 expected failure. Its
parts are listed below.

| part of the CI run of 292af9f                          | wall (s) |
|--------------------------------------------------------|----------|
| `python -m iffy lib --corner tt --corner ss --corner ff` | 2352   |
| of which the pool of 33 arcs and 24 leakage decks      | 1767     |
| of which the latch constraints of three corners        | 585      |
| pytest, beside `signoff run`                           | 302      |
| `signoff run` (sum of its checks), of which the faults | 397, 199 |

The build takes 39.2 minutes on two cores against 53.1 for 30f2876. `make
check` now runs pytest, which is single-threaded, beside `signoff run` rather
than after it. The 14.7 minutes left of CI's 60 cover the 8 minutes that the
window, playback, ordering and drift benches are planned to take (16 CPU
minutes in section 12 of the architecture), with about 6 minutes to spare.

The costliest arcs are isobufsrc_4 SLEEP to X and the latch's SLEEP_B to Q,
whose output edges differ by a factor of up to five, so the time step of the
faster edge runs through the settling of the slower one. A window width of
its own for each edge would shorten their points, and is not built. The 24
leakage decks each load the model library for a few operating points, and
one deck a corner would save most of their 5 CPU minutes.

## 3. CI time with the window benches

The CI run of commit c688355, which adds the window benches, the fit-sample
margins and the sink-pin decks, took 58 min 1 s of wall time and 114 CPU
minutes (`.ci/run` on a fresh clone with an empty HOME under
`taskset -c 0,1`, on 2026-12-20). It ended in SIGNOFF PASS, with pytest at
907 passed and 1 expected failure. Its parts are listed below. `signoff run`
runs its checks side by side, so their times overlap.

| part of the CI run of c688355                              | wall (s) |
|------------------------------------------------------------|----------|
| `python -m iffy lib --corner tt --corner ss --corner ff`   | 1958     |
| of which the pool of arcs, leakage, sink-pin and margin jobs | 1552   |
| `signoff run`, from the end of the build                   | about 1500 |
| of which logic, arcs, spec (window and step benches), faults | 455, 1275, 1287, 193 |
| pytest, beside `signoff run`                               | 518      |

The margin jobs of the build, 33 runs of the fit sample, took 805 CPU
seconds, and the three sink-pin decks 30. The window benches are not timed
apart from the spec check, which holds them and the step bench. On the 8-core
machine with nothing beside it, the whole `signoff run` of the same tree took
8 min 7 s of wall time and 57 CPU minutes.

CI now ends 2 minutes inside its 60, where the run-to-run spread of the
build alone was about 12 % (section 2). The next savings are the ones named
in section 2, and running the 40-node tree of each window bench in a session
of its own: the light trees then take a coarser window and the 40-node tree
a coarser time step. Counted from the benches' plans at every corner, the
time steps times the sinks of each deck would fall by about half, for two
more model loads an arc.

## 4. CI time after the savings of issue 16

### 4.1 Runs

Two CI runs were measured on 2026-12-21, each `.ci/run` on a fresh clone with
an empty HOME on two cores of the 8-core machine (`taskset -c 0,1` for the
first, `taskset -c 2,3` for the second, which ran beside it; the machine's
cores are alike, and eight single-core ngspice runs side by side took as long
as one alone). CPU time is user plus system time of the whole run.

| run | commit | what it has | wall | CPU | verdict |
|-----|--------|-------------|------|-----|---------|
| A | 7979403 | jemalloc preloaded by every ngspice run; one clkinvkapwr_1 point shared by three tests | 6758 s (113 min) | 13268 s (221 min) | SIGNOFF PASS, pytest 1082 passed, 1 expected failure |
| D | 3fc7253 | A, one leakage deck a corner, and the model section inline in every deck | 6033 s (101 min) | 11830 s (197 min) | SIGNOFF PASS, pytest 1091 passed, 1 expected failure |

Neither is inside the 42 minutes of issue 16, nor inside the 60 of CI. The CI
of commit aa27389, on the machine that CI runs on, passed in 2061 s; these
runs on two cores of this machine are the measure that issue 16 names.
`signoff run` runs its checks side by side and each check's seconds run from
its start to its end, so they overlap.

| part (wall s) | A | D |
|---------------|---|---|
| `python -m iffy lib --corner tt --corner ss --corner ff` | 2711 | 2557 |
| of which the pool of arcs, leakage, sink-pin and margin jobs | 2098 | 1972 |
| of which the latch constraints of three corners | 612 | 584 |
| `signoff run` logic, arcs, spec, faults | 1962, 3501, 3519, 466 | 1634, 3105, 3104, 299 |
| pytest, beside `signoff run` | 1965 | 1292 |

### 4.2 CPU by part

The build's parts are the seconds of its single-threaded jobs in
build/reports/characterise_CORNER.json of run D. The window benches were
timed apart, each `python -m iffy window --cell CELL --corner CORNER` on one
core of its own with `IFFY_WORKERS=1`, four at a time, on the tree of commit
3c4f63c (the code of D and a probe script). `signoff run --only logic,arcs`
on D's libraries, on two cores, took 38 s of wall time and 70 CPU seconds:
signoff's own checks cost almost nothing, and their long spans in the table
above are time spent waiting beside the window benches.

| part | CPU minutes | from |
|------|-------------|------|
| build: delay arcs (grids, centres, calibration, tmax / 4 repeats) | 56.8 | D, 3405 s |
| build: window margins on the fit sample | 8.1 | D, 488 s |
| build: leakage, 3 decks | 0.2 | D, 13 s |
| build: sink pins, 3 decks | 0.5 | D, 32 s |
| build: latch constraints, 3 corners | about 19 | D, 584 s on two workers |
| window benches, 8 cells at 3 corners | 90.5 | 5430 s, table below |
| `signoff` logic and arcs | 1.2 | 70 s |
| planted faults, step bench, pytest | about 20 | D's 197 CPU minutes less the above |

| window bench CPU (s) | tt | ss | ff |
|----------------------|----|----|----|
| lpflow_clkinvkapwr_1 | 55 | 54 | 50 |
| lpflow_clkbufkapwr_8 | 212 | 220 | 257 |
| lpflow_isobufsrc_4 | 323 | 350 | 392 |
| lpflow_inputiso1p_1 | 359 | 445 | 414 |
| lpflow_inputisolatch_1 | 459 | 659 | 488 |
| inv_1 | 69 | 79 | 62 |
| inv_2 | 69 | 72 | 76 |
| inv_4 | 85 | 80 | 100 |

### 4.3 What each saving did

- **Model load.** The kit's library file holds 19 sections, each including
  the whole model set, and ngspice reads every section's files before it keeps
  the one a `.lib` line names: one operating point of inv_1 at tt took 10.3 s,
  5.5 s with jemalloc preloaded, and 0.45 s with the corner's section inline
  (`iffy.kit.model_section`). Every session, leakage deck and test deck of the
  project now loads in about half a second; a build on eight workers opens 126
  and the window benches 172. jemalloc also shortens the simulation itself: the
  arc of inv_1 at tt took 55.4 s with it and 60.5 s without, with the section
  inline. The three-corner builds of runs C (e3c91d8, a third run stopped
  after its build) and D wrote Liberty files and driver tables equal byte for
  byte to the committed ones.
- **One leakage deck a corner** (item 2): 139 CPU seconds of leakage in A,
  13 in D. The Liberty files moved by at most 0.14 % in leakage_power and are
  committed from the build of 1582476 (doc/characterisation.rst section 3).
- **A window for each output edge** (item 1) in the lumped-load decks was
  built on the branch lumped-edge-windows and not landed: a one-cell build of
  isobufsrc_4 at tt gave the same delays and slews, took SLEEP to X 157.1 s
  against 189.8 s in the three-corner build with jemalloc alone, but moved a fall_power entry of X from -0.001795 to
  -0.001842, which `signoff run --only rebuilt` failed against the committed
  file, so a figure would move past the Liberty tolerance. The branch
  edge-windows holds each edge's step and window in the tree decks and the
  settling classes of item 4; it has not been through the fit set and is not
  landed. The constraint decks are as they were.
- **Margin runs in the arc's own session** (item 3) are not built: a second
  circuit in one ngspice session loads the model library again, and the load
  that the item was to save is now half a second.
- **Tests that cost** (item 5): the clkinvkapwr_1 point at 0.1 ns and 10 fF at
  tt was run by test_corners, test_characterise and test_driver; the three now
  read one session fixture (tests/conftest.py). Of the other tests that call
  `characterise.simulate`, `cell_tree.run` or `window.run_arc`, none runs a
  point that another runs: their cells, trees, slews or estimates differ. The
  tests that compare with a `.meas` deck run their second simulation on
  purpose.

### 4.4 Where the time is

The window benches are now the greatest part, about 90 CPU minutes against
85 for the whole build. In their tree decks, the cell's ticks (doc/window.rst
section 2.2) are PWL corners, on each of which ngspice ends a step and
starts the next one short, so each tick costs about five steps and the
longest step between corners is 0.53 of the tick. `scripts/tick_steps.py` ran
isobufsrc_4 A to X at tt into gate_302 and inv_1 A to Y at tt into gate_302
(2026-12-21):

| arc | slew (ps) | tick (ps) | ticks | steps over the ticks | longest step (ps) | steps in the window |
|-----|-----------|-----------|-------|----------------------|-------------------|---------------------|
| isobufsrc_4 A to X | 10.0 | 0.776 | 220 | 1206 | 0.413 | 5870 |
| isobufsrc_4 A to X | 175.2 | 0.782 | 521 | 2550 | 0.416 | 6095 |
| isobufsrc_4 A to X | 1500.0 | 2.116 | 843 | 3892 | 1.128 | 5576 |
| inv_1 A to Y | 10.0 | 0.174 | 341 | 1768 | 0.092 | 2944 |
| inv_1 A to Y | 266.8 | 1.405 | 326 | 1693 | 0.745 | 2970 |
| inv_1 A to Y | 1500.0 | 4.934 | 396 | 1959 | 2.629 | 3265 |

The ticks take 20 to 70 % of a run's steps, and the tmax / 4 repeat has four
times as many ticks. The longest step is 0.53 of the tick at every slew, so
the steps between corners scale with their spacing, and corners spaced so
that the longest step meets the tick rather than half of it would take about
half those steps. That changes the runs, so the rule must be fixed again on
the fit set before the gate trees run, and the margins rebuilt. After the
window benches come the arcs (57 CPU minutes), whose pulse points run each
edge from its own operating point, and the latch constraints (about 19).

### 4.5 Room for the parts still to come

None. The plan of the architecture's section 12 counted 114 CPU minutes for
the whole CI, 28 for the build's tables, leakage, pins and margins and 20 for
the tree benches; D spent 66 on the first and 90 on the second. Timed paths
(4 CPU minutes planned), drift and ordering (5) and the faults still to come
(5) have no room inside 42 or 60 minutes on two cores until the window
benches and the arcs cost less. The open list holds the miss as
iffy:miss:ci_time.

## 5. Tree benches: the tick spacing and the playback

### 5.1 Runs

Both runs below took every cell at tt, ss and ff into the gate sample, four
benches at a time with `IFFY_WORKERS=2` each on the 8-core machine, on
2026-12-21. CPU time is user plus system time of each bench and its ngspice
runs. The first ran `python -m iffy window` on commit f16f3a3, whose cell
ticks lie 1.8 times the step bound apart (doc/window.rst section 2.2), and the
second `python -m iffy trees` on commit 2e9e815, which adds the cell into each
tree's pi load and the driver played back into it (doc/reduce.rst section 8);
the benches started after the first ten ran with the reducer of commit
3d3d2df, which makes the same checks through one function.
Both gave the same excursions and widths, and tmax / 4 checks within 0.0002
of each other.

| cell (CPU s, before / after the playback) | tt | ss | ff |
|-------------------------------------------|----|----|----|
| inv_1                  | 50 / 54 | 59 / 59 | 48 / 55 |
| inv_2                  | 49 / 55 | 48 / 53 | 52 / 54 |
| inv_4                  | 60 / 55 | 56 / 47 | 62 / 63 |
| lpflow_clkinvkapwr_1   | 38 / 41 | 49 / 50 | 40 / 42 |
| lpflow_clkbufkapwr_8   | 136 / 141 | 136 / 154 | 153 / 153 |
| lpflow_isobufsrc_4     | 244 / 276 | 253 / 306 | 277 / 274 |
| lpflow_inputiso1p_1    | 224 / 242 | 257 / 267 | 247 / 272 |
| lpflow_inputisolatch_1 | 301 / 395 | 399 / 568 | 307 / 414 |

The benches took 3542 CPU seconds (59 CPU minutes) before the playback and
4088 (68) with it, 15 % more. A pulse drives each tree's pi load from one
more instance of the cell, whose values switch with the edge, and the latch's
enable sequence needs one instance an edge, so its benches grew by 30 to 42 %.
The driver playback is a linear deck and costs little. Before the tick
spacing, the benches of commit 3c4f63c took 5430 CPU seconds one core each
(section 4.2), a figure taken with one worker a bench and not beside the two
runs above.

### 5.2 Fit set

`python -m iffy window --set fit` on every cell and corner, four at a time
with two workers each, took 1453 CPU seconds on commit ae69b2e with the
spaced ticks, and its worst tmax / 4 check was 0.30 of the allowance
(isobufsrc_4 at ss). The margins that the three-corner build of the same
commit took on the fit sample moved by at most 0.016 ps, and its Liberty
files were equal byte for byte to the committed ones. The build took 994 s of
wall time and 4814 CPU seconds on six workers.

### 5.3 CI runs

Two CI runs of commit a1b3ee3, the playback's, were measured on 2026-12-21,
each `.ci/run` on a fresh clone with an empty HOME on the 8-core machine,
side by side, and a third of commit 6aa04b0 on six cores beside the end of
run A. CPU time is user plus system time of the whole run.

| run | cores | wall | CPU | build (`python -m iffy lib`) | verdict |
|-----|-------|------|-----|------------------------------|---------|
| A | two (`taskset -c 0,1`) | 5625 s (94 min) | 10732 s (179 min) | 2481 s | SIGNOFF PASS, pytest 1133 passed, 1 expected failure |
| B | six (`taskset -c 2-7`) | 2152 s (36 min) | 10888 s (181 min) | 896 s | SIGNOFF PASS, pytest 1133 passed, 1 expected failure |
| C | six (`taskset -c 2-7`), commit 6aa04b0 with OpenSTA and the histograms | 2256 s (38 min) | 11497 s (192 min) | 821 s | SIGNOFF PASS, pytest 1201 passed, 1 expected failure |

Against run D of section 4.1 (6033 s and 11830 CPU seconds on two cores),
run A took 7 % less wall time and 9 % less CPU time with the playback added,
which the spaced ticks paid for. It is still past the 42 minutes of issue 16
and the 60 of CI on two cores. The build alone took 41 minutes of it.
