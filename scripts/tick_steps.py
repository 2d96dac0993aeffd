#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  tick_steps.py    time steps that the cell ticks of a tree deck cost
# ------------------------------------------------------------------------------

"""Runs a cell's first arc into one tree case at every slew of the window bench, with the
committed driver tables' plan, and prints for each run how many ticks cover the cell's
switching, how many time steps ngspice took there and in the whole window, and the
longest step among the ticks."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iffy import cell_tree, characterise, driver, kit, netlist, tree, window  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="lpflow_isobufsrc_4")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", default="gate")
    parser.add_argument("--seed", type=int, default=302)
    parser.add_argument("--run-dir", default="build/runs/tick_steps")
    args = parser.parse_args()

    name = netlist.full_name(args.cell)
    corner = kit.corner(args.corner)
    data = driver.load(Path("models") / corner.name / "drivers.json", corner.name)
    spec, found = window.cell_tables(data, name)
    arc = spec.arcs[0]
    tables = found[arc.name]
    threshold = kit.thresholds(kit.shipped_liberty("tt"))
    run_dir = Path(args.run_dir)
    paths = netlist.write([name, *tree.SINK_CELLS], run_dir / "netlists")
    setup = characterise.Setup(spec, arc, corner, netlist.extract(name), paths[name], threshold, run_dir)
    cases = cell_tree.load_cases(args.set, (args.seed,))
    _, schedule = window.plan(cases, tables, data["sinks"], tables["margin"], threshold)

    seen = []
    cell_tree.run(setup, cases, paths, schedule, run_dir / "run", times=seen)

    print(f"{name} {arc.name} at {corner.name} into {cases[0].name}")
    print("| slew (ps) | edge run | tick (ps) | ticks | steps over the ticks | longest (ps) | steps in the window |")
    print("|---|---|---|---|---|---|---|")
    entries = {entry.slew: entry for entry in schedule[cases[0].name]}
    for point, time in seen:
        p, entry = point.params, entries[point.params["slew"]]
        for index, part in enumerate(p["windows"]):
            inside = time[(time >= part.start + entry.begin) & (time <= part.start + entry.end)]
            every = time[(time > part.start) & (time < part.stop)]
            print(f"| {p['slew'] * 1e12:.1f} | {index + 1} | {p['tick'] * 1e12:.3f} | "
                  f"{(entry.end - entry.begin) / p['tick']:.0f} | {inside.size} | "
                  f"{np.max(np.diff(inside)) * 1e12:.3f} | {every.size} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
