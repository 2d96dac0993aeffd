# Build budget

## 1. Measured run

The figures below come from one run on commit 5af14dc, on two workers of an
8-core machine of the kind that CI uses (`taskset -c 0,1`, `IFFY_WORKERS=2`),
with the venv already built. Each part was timed with `/usr/bin/time` in this
order: `make lib`, `python -m pytest -q`, `python -m iffy steps`, and
`signoff run signoff/lpflow.toml`. CPU time is user plus system time,
children included.

| part                                              | wall (s) | CPU (s) |
|---------------------------------------------------|----------|---------|
| `make lib`, lpflow_clkinvkapwr_1 at tt            | 61.9     | 67.9    |
| of which the A to Y delay tables (one process a round) | 60.8 | 60.8   |
| of which the leakage deck                         | 5.9      | 5.9     |
| `pytest` (208 tests, one ngspice cross-check)     | 24.1     | 24.2    |
| `python -m iffy steps` (13 cases, two tmax runs)  | 10.5     | 10.6    |
| `signoff run`, whole                              | 136.3    | 224.3   |
| of which the four planted faults                  | 116      | not split |

The A to Y tables took 195 grid points (13 slews by 15 loads after three
refinement rounds), 217 cell-centre points and 5 repeats at tmax / 4. The
largest size of build/runs during the run was 157 MB, almost all of it the
step bench's fine raw file, which is deleted once it is read.

## 2. Projection

The projection below scales the measured arc to the whole library: eleven
arcs of the eight cells at three corners, with ss counted twice because its
ramps reach 8 ns. It assumes every arc refines like A to Y of
lpflow_clkinvkapwr_1 and that the latch constraints and the benches still to
come cost what the plan gives them.

| part                                    | basis                               | CPU (min) |
|-----------------------------------------|-------------------------------------|-----------|
| delay tables                            | 11 arcs, 61 s an arc, 4 corner units| 45        |
| leakage decks                           | 8 cells, 6 s, 3 corners             | 2         |
| latch constraints                       | plan figure                         | 5         |
| window, playback, ordering, drift       | plan figures                        | 16        |
| planted faults                          | 5 faults, one arc at one corner     | 6         |
| `signoff` arcs, logic and reference     | 8 cells, 3 corners                  | 2         |
| pytest and step bench                   | measured                            | 1         |
| total                                   |                                     | about 77  |

On two cores that is about 39 minutes, inside the 60 minutes of CI. The
delay tables are twice the plan's 23 minutes, because refinement adds whole
rows and columns (195 points where the plan counted 84). A refinement that
splits only the axis whose curvature causes the miss is the first saving to
make if the benches still to come cost more than the plan gives them.
