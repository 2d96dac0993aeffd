# Bounds window speed against ngspice

On 2026-12-20, scripts/bounds_speed.py built random RC trees of 3, 40, 400, 4000 nodes (seed 20, edges 10 to 500 ohm, nodes 0.5 to 5 fF) behind a 100 ohm driver and timed the crossing window of every node at the levels 10, 20, 50, 80, 90 % for a rising 100 ps ramp. The new window (iffy.bounds.TreeArrays) and the old one (bounds.constants and StepBound.crossing node by node) are timed from the graph, constants included. Each tree was also simulated once by ngspice behind the same ramp, with one thread, a stop time of 1.1 times the latest 90 % crossing bound and a step of the stop time over 1000. The ngspice figure is its own 'Total analysis time (seconds)' line printed by rusage. The run was made on AMD EPYC (8 cores, Linux) with:

    taskset -c 2,3 .venv/bin/python scripts/bounds_speed.py

The measured times are listed below.

| nodes | ngspice analysis (ms) | old window (ms) | new window (ms) | ngspice / new | largest old-new difference (s) |
|------:|----------------------:|----------------:|----------------:|--------------:|-------------------------------:|
| 3 | 8.672 | 84.8 | 1.828 | 4.7 | 1.29e-26 |
| 40 | 23.566 | 751.5 | 2.939 | 8.0 | 2.07e-25 |
| 400 | 142.957 | 8224.0 | 7.957 | 18.0 | 4.14e-24 |
| 4000 | 2698.490 | 87569.0 | 55.689 | 48.5 | 7.94e-23 |

The target of a ngspice / new ratio of at least 100 at 40 nodes, with the new window growing linearly in node count, is not met. The ratio at 40 nodes is 8.0, and from 40 to 4000 nodes the new window time grew by 18.9 times for 100 times the nodes.
