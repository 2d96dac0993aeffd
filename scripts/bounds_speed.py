#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  bounds_speed.py    bounds window time against one ngspice transient
# ------------------------------------------------------------------------------

import os
import platform
import re
import shutil
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iffy import bounds, ngspice, tree  # noqa: E402

# ------------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------------

SIZES             = (3, 40, 400, 4000)
SEED              = 20
RESISTANCE_OHM    = (10.0, 500.0)
CAPACITANCE_FF    = (0.5, 5.0)
DRIVER_OHM        = 100.0
LEVELS            = np.array([0.1, 0.2, 0.5, 0.8, 0.9])
RAMP_START        = 0.0
RAMP_DURATION     = 100e-12
STOP_MARGIN       = 1.1
POINTS            = 1000
VDD               = 1.8
NEW_SECONDS       = 0.5
NEW_ROUNDS        = 5
OLD_SECONDS       = 2.0
AGREEMENT         = 1e-15
TARGET_RATIO      = 100.0
RUN_DIR           = Path("build/bounds_speed")
REPORT            = Path("reports/bounds_speed.md")
ANALYSIS_LINE     = re.compile(r"^Total analysis time \(seconds\) = +(\S+)", re.MULTILINE)


class SpeedError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Trees
# ------------------------------------------------------------------------------

def tree_text(nodes, seed):
    """A random recursive tree as a tree case, each node below an earlier one."""
    rng = np.random.default_rng(seed)
    parents = [0] + [int(rng.integers(1, k)) for k in range(2, nodes + 1)]
    resistance = rng.uniform(*RESISTANCE_OHM, nodes)
    capacitance = rng.uniform(*CAPACITANCE_FF, nodes)
    lines = [f"* bounds_speed tree of {nodes} nodes, seed {seed}",
             f".subckt bounds_speed_{nodes} root"]
    for k in range(1, nodes + 1):
        parent = tree.ROOT if k == 1 else f"n{parents[k - 1]}"
        lines.append(f"R{k} {parent} n{k} {resistance[k - 1]:.6g}")
        lines.append(f"C{k} n{k} 0 {capacitance[k - 1]:.6g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Windows
# ------------------------------------------------------------------------------

def new_window(graph):
    constants = bounds.TreeArrays(graph).constants(DRIVER_OHM)
    earliest, latest = constants.window(LEVELS, RAMP_START, RAMP_DURATION)
    return constants.names, earliest, latest


def old_window(graph):
    constants = bounds.constants(graph, DRIVER_OHM)
    return {node: constants.bound(node).crossing(LEVELS, RAMP_START, RAMP_DURATION)
            for node in constants.elmore}


def timed(function, graph, budget, rounds):
    """Result of one call and the best time a call over rounds of about a budget each.

    A first call that already takes longer than the budget is timed alone.
    """
    start = time.perf_counter()
    result = function(graph)
    best = time.perf_counter() - start
    if best >= budget:
        return result, best
    repeats = max(1, int(budget / max(best, 1e-9)))
    for _ in range(rounds):
        start = time.perf_counter()
        for _ in range(repeats):
            function(graph)
        best = min(best, (time.perf_counter() - start) / repeats)
    return result, best


def largest_difference(new, old):
    names, earliest, latest = new
    if set(names) != set(old):
        raise SpeedError("old and new windows hold different nodes")
    worst = 0.0
    for index, node in enumerate(names):
        old_earliest, old_latest = old[node]
        worst = max(worst, float(np.max(np.abs(earliest[index] - old_earliest))),
                    float(np.max(np.abs(latest[index] - old_latest))))
    return worst


# ------------------------------------------------------------------------------
#  ngspice
# ------------------------------------------------------------------------------

def deck_text(nodes, case, stop):
    return f"""\
* bounds_speed {nodes}-node tree behind a {RAMP_DURATION * 1e12:g} ps ramp
.include {case.resolve()}
Vramp source 0 pwl(0 0 {RAMP_START:.6g} 0 {RAMP_START + RAMP_DURATION:.6g} {VDD:g})
Rdriver source root {DRIVER_OHM:g}
Xtree root bounds_speed_{nodes}

.control
tran {stop / POINTS:.6g} {stop:.6g}
rusage
quit
.endc

.end
"""


def ngspice_seconds(nodes, case, stop):
    """ngspice's own analysis time for one transient of the tree."""
    if shutil.which("ngspice") is None:
        raise SpeedError("ngspice not found on PATH")
    run_dir = RUN_DIR / str(nodes)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "deck.sp"
    deck.write_text(deck_text(nodes, case, stop))
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = (run_dir / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SpeedError(f"{deck}: ngspice exited with {result.returncode}")
    ngspice.check_log(deck, text)
    match = ANALYSIS_LINE.search(text)
    if not match:
        raise SpeedError(f"{deck}: no 'Total analysis time (seconds)' line in ngspice.log")
    return float(match.group(1))


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def machine():
    model = platform.processor() or platform.machine()
    cpuinfo = Path("/proc/cpuinfo")
    if cpuinfo.is_file():
        found = re.search(r"^model name\s*:\s*(.+)$", cpuinfo.read_text(), re.MULTILINE)
        if found:
            model = found.group(1).strip()
    return f"{model} ({os.cpu_count()} cores, {platform.system()})"


def command_line():
    cores = sorted(os.sched_getaffinity(0))
    pin = f"taskset -c {','.join(map(str, cores))} " if len(cores) < os.cpu_count() else ""
    python = Path(sys.executable)
    if python.is_relative_to(Path.cwd()):
        python = python.relative_to(Path.cwd())
    return f"{pin}{python} {' '.join(sys.argv)}"


def write_report(rows, date):
    ratio_40 = next(row["ratio"] for row in rows if row["nodes"] == 40)
    growth = rows[-1]["new"] / next(row["new"] for row in rows if row["nodes"] == 40)
    span = rows[-1]["nodes"] / 40
    met = ratio_40 >= TARGET_RATIO and growth <= span
    lines = [
        "# Bounds window speed against ngspice",
        "",
        f"On {date}, scripts/bounds_speed.py built random RC trees of {', '.join(str(n) for n in SIZES)} "
        f"nodes (seed {SEED}, edges {RESISTANCE_OHM[0]:g} to {RESISTANCE_OHM[1]:g} ohm, nodes "
        f"{CAPACITANCE_FF[0]:g} to {CAPACITANCE_FF[1]:g} fF) behind a {DRIVER_OHM:g} ohm driver and "
        f"timed the crossing window of every node at the levels "
        f"{', '.join(f'{100 * x:g}' for x in LEVELS)} % for a rising {RAMP_DURATION * 1e12:g} ps ramp. "
        "The new window (iffy.bounds.TreeArrays) and the old one (bounds.constants and "
        "StepBound.crossing node by node) are timed from the graph, constants included. Each tree was "
        "also simulated once by ngspice behind the same ramp, with one thread, a stop time of "
        f"{STOP_MARGIN:g} times the latest 90 % crossing bound and a step of the stop time over "
        f"{POINTS}. The ngspice figure is its own 'Total analysis time (seconds)' line printed by "
        f"rusage. The run was made on {machine()} with:",
        "",
        f"    {command_line()}",
        "",
        "The measured times are listed below.",
        "",
        "| nodes | ngspice analysis (ms) | old window (ms) | new window (ms) | ngspice / new | largest old-new difference (s) |",
        "|------:|----------------------:|----------------:|----------------:|--------------:|-------------------------------:|",
    ]
    for row in rows:
        lines.append(f"| {row['nodes']} | {1e3 * row['ngspice']:.3f} | {1e3 * row['old']:.1f} | "
                     f"{1e3 * row['new']:.3f} | {row['ratio']:.1f} | {row['difference']:.2e} |")
    lines += [
        "",
        f"The target of a ngspice / new ratio of at least {TARGET_RATIO:g} at 40 nodes, with the new "
        f"window growing linearly in node count, is {'met' if met else 'not met'}. The ratio at 40 "
        f"nodes is {ratio_40:.1f}, and from 40 to {rows[-1]['nodes']} nodes the new window time grew "
        f"by {growth:.1f} times for {span:g} times the nodes.",
        "",
    ]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))
    return met


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main():
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    rows = []
    for nodes in SIZES:
        case = RUN_DIR / f"tree_{nodes}.sp"
        case.parent.mkdir(parents=True, exist_ok=True)
        case.write_text(tree_text(nodes, SEED))
        graph = tree.read(case)

        # windows, their agreement and their times
        new, new_time = timed(new_window, graph, NEW_SECONDS, NEW_ROUNDS)
        old, old_time = timed(old_window, graph, OLD_SECONDS, 3)
        difference = largest_difference(new, old)
        if not difference <= AGREEMENT:
            raise SpeedError(f"{nodes} nodes: old and new windows differ by {difference:.3g} s")

        # one transient
        stop = STOP_MARGIN * float(np.max(new[2]))
        spice_time = ngspice_seconds(nodes, case, stop)
        row = dict(nodes=nodes, ngspice=spice_time, old=old_time, new=new_time,
                   ratio=spice_time / new_time, difference=difference)
        rows.append(row)
        print(f"{nodes:5d} nodes  ngspice {1e3 * spice_time:9.3f} ms  old {1e3 * old_time:10.1f} ms  "
              f"new {1e3 * new_time:8.3f} ms  ratio {row['ratio']:7.1f}  difference {difference:.2e} s",
              flush=True)

    met = write_report(rows, date)
    print(f"{REPORT}: target {'met' if met else 'not met'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
