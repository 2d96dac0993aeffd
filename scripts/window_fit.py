#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  window_fit.py    window misses of every fit tree, no margin
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iffy import cell_tree, cells, characterise, driver, kit, netlist, ngspice, tree, window  # noqa: E402

RESULTS = Path("build/reports/window_fit")
RUNS    = Path("build/runs/window_fit")
REPORT  = Path("reports/window_fit.md")


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def run_arc(models, corner_name, cell_name, arc_name):
    """The worst miss of every fit tree at each slew of one arc at one corner, no margin, in
    seconds and in % of VDD."""
    corner = kit.corner(corner_name)
    data = driver.load(Path(models) / corner.name / "drivers.json", corner.name)
    spec, found = window.cell_tables(data, cell_name)
    arc = next(item for item in spec.arcs if item.name == arc_name)
    run_dir = RUNS / f"{corner.name}_{cell_name}_{arc.name}"
    threshold = kit.thresholds(kit.shipped_liberty("tt"))
    paths = netlist.write([spec.name, *tree.SINK_CELLS], run_dir / "netlists")
    cases = cell_tree.load_cases("fit")
    setup = characterise.Setup(spec, arc, corner, netlist.extract(spec.name), paths[spec.name], threshold, run_dir)
    tables = found[arc.name]
    windows, schedule = window.plan(cases, tables, data["sinks"], 0.0, threshold)
    rows = cell_tree.run(setup, cases, paths, schedule, run_dir / "tmax")

    result = {"margin": tables["margin"], "trees": {}}
    for index, row in zip(window.slew_indices(tables), rows, strict=True):
        for case in cases:
            crossings = {key: value for key, value in row["crossings"].items() if key[0] == case.name}
            limits = {(case.name, edge): windows[(index, case.name, edge)] for edge in window.EDGES}
            worst = window.judge(crossings, limits)
            result["trees"].setdefault(case.name, []).append(
                {"slew": row["slew"], "seconds": window.worst_seconds(crossings, limits), "pct": worst.pct_vdd,
                 "where": list(worst.where)})
    path = RESULTS / f"{corner.name}_{cell_name}_{arc.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path


def jobs():
    return [(corner, cell, arc.name) for cell in cells.CELLS for corner in kit.CORNERS
            for arc in cells.spec(cell).arcs]


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def worst_trees(result):
    """Each tree's worst miss over the slews, in seconds, and its share of VDD there."""
    found = {}
    for name, entries in result["trees"].items():
        entry = max(entries, key=lambda item: item["seconds"])
        found[name] = (entry["seconds"], entry["pct"])
    return found


def report(run):
    lines = ["# Window misses on the fit set", "",
             "This report is written by `python scripts/window_fit.py`. The driver tables are those",
             f"of {run}. Every arc drives all 24 fit trees at its three slews at every corner, and",
             "each crossing is judged against its window with no margin. A tree's miss is its worst time",
             "outside a window over the slews, negative when every crossing lies inside. The margin",
             "is the worst miss of the fit sample "
             f"({', '.join(f'fit_{seed}' for seed in window.FIT_SAMPLE)}), and zero when that is",
             "negative, as the build takes it (doc/window.rst section 5). The excess is the worst",
             "tree's miss less the margin, and a fit tree lies outside the margin's reach where it",
             "is positive.", "",
             "The worst tree of each arc and corner is listed below.",
             "",
             "| corner | cell | arc | worst tree | miss (ps) | miss (% of VDD) | margin (ps) | excess (ps) |",
             "|--------|------|-----|------------|-----------|-----------------|-------------|-------------|"]
    for corner, cell, arc in jobs():
        path = RESULTS / f"{corner}_{cell}_{arc}.json"
        if not path.is_file():
            raise SystemExit(f"window_fit: no results of {cell} {arc} at {corner} in {RESULTS}")
        misses = worst_trees(json.loads(path.read_text()))
        name, (seconds, pct) = max(misses.items(), key=lambda item: item[1][0])
        margin = max(0.0, max(misses[f"fit_{seed}"][0] for seed in window.FIT_SAMPLE))
        lines.append(f"| {corner} | {cell.removeprefix(netlist.PREFIX)} | {arc} | {name} | {seconds * 1e12:.3f} | "
                     f"{pct:.3f} | {margin * 1e12:.3f} | {(seconds - margin) * 1e12:.3f} |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="window_fit.py")
    parser.add_argument("--models", default="models", help="folder holding CORNER/drivers.json")
    parser.add_argument("--run", required=True, help="the build whose driver tables are used, named in the report")
    parser.add_argument("--report-only", action="store_true", help="write the report from the results there are")
    args = parser.parse_args(argv)
    if not args.report_only:
        waiting = [job for job in jobs() if not (RESULTS / "{}_{}_{}.json".format(*job)).is_file()]
        with ProcessPoolExecutor(max_workers=max(1, ngspice.workers())) as executor:
            for path in executor.map(run_arc, [args.models] * len(waiting), *zip(*waiting)):
                print(path)
    REPORT.write_text(report(args.run))
    print(REPORT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
