# ------------------------------------------------------------------------------
#  flow.py    library build for one corner
# ------------------------------------------------------------------------------

import json
import shutil
import time
from pathlib import Path

import numpy as np

from iffy import cells, characterise, kit, liberty, netlist, ngspice

BUILD = Path("build")


class FlowError(Exception):
    pass


def pin_capacitance(result, edge):
    """Charge over swing on the input edge, at the table point nearest its centre."""
    slew = result.slews[len(result.slews) // 2]
    load = result.loads[len(result.loads) // 2]
    row = result.rows[(slew, load)]
    return abs(row[f"input_{edge}_charge"]) / row["vdd"]


def job(kind, *arguments):
    """One arc or one leakage deck, with its own wall time (one thread, so its CPU time too)."""
    started = time.time()
    if kind == "arc":
        result = characterise.characterise_arc(*arguments)
    else:
        result = characterise.leakage(*arguments)
    return result, time.time() - started


def build(corner_name, cell_names, generator="python -m iffy lib"):
    corner = kit.corner(corner_name)
    threshold = kit.thresholds(kit.shipped_liberty("tt"))
    run_root = BUILD / "runs" / corner.name
    if run_root.exists():
        shutil.rmtree(run_root)
    paths = netlist.write(cell_names, BUILD / "netlists")
    started = time.time()

    # every arc and every leakage deck is one job of the pool
    jobs = []
    for name in cell_names:
        spec, found = cells.spec(name), netlist.extract(name)
        for arc in spec.arcs:
            jobs.append(("arc", characterise.Setup(spec, arc, corner, found, paths[name], threshold, run_root)))
        jobs.append(("leakage", spec, corner, found, paths[name], run_root))
    results = iter(ngspice.pool_map(job, jobs))

    written, report = [], {"corner": corner.name, "cells": {}, "left_out": []}
    for name in cell_names:
        spec, found = cells.spec(name), netlist.extract(name)
        timed = [next(results) for _ in spec.arcs]
        arcs = [result for result, _ in timed]
        leakage, leakage_seconds = next(results)
        entry = {"arcs": {}, "leakage_seconds": round(leakage_seconds, 1)}
        for result, seconds in timed:
            worst_step = max(item[-1] for item in result.convergence)
            entry["arcs"][result.arc.name] = {
                "slews": len(result.slews), "loads": len(result.loads), "points": len(result.rows),
                "midpoints_checked": result.midpoint_checked,
                "midpoint_ratio": round(result.midpoint_error, 4),
                "tmax_ratio": round(worst_step, 4),
                "seconds": round(seconds, 1),
            }
            if worst_step > 1.0:
                raise FlowError(f"{name} {result.arc.name} at {corner.name}: delay or slew moved by "
                                f"{worst_step:.2f} times the allowance between tmax and tmax / 4")

        # An arc whose table misses the arc limit between points is left out.
        kept = [result for result in arcs if result.midpoint_error <= characterise.ARC_LIMIT_RATIO]
        for result in arcs:
            if result not in kept:
                report["left_out"].append({"cell": name, "arc": result.arc.name, "corner": corner.name,
                                           "midpoint_ratio_to_half_limit": round(result.midpoint_error, 3)})
        if not kept:
            report["cells"][name] = entry
            continue

        rise = {pin: pin_capacitance(next(a for a in arcs if a.arc.related == pin), "rise") for pin in spec.inputs}
        fall = {pin: pin_capacitance(next(a for a in arcs if a.arc.related == pin), "fall") for pin in spec.inputs}
        entry["leakage_nW"] = {liberty.when(spec.inputs, state): round(value / liberty.NW, 6)
                               for state, value in sorted(leakage.items())}
        entry["rise_capacitance_fF"] = {pin: round(value * 1e15, 4) for pin, value in rise.items()}
        entry["fall_capacitance_fF"] = {pin: round(value * 1e15, 4) for pin, value in fall.items()}
        report["cells"][name] = entry
        written.append(liberty.CellData(spec, found.supplies, kit.cell_area(name), rise, fall, leakage, kept))

    path = BUILD / "lib" / corner.name / f"iffy_lpflow_{corner.name}.lib"
    liberty.write(path, corner, threshold, written, generator)
    report["seconds"] = round(time.time() - started, 1)
    (BUILD / "reports").mkdir(parents=True, exist_ok=True)
    (BUILD / "reports" / f"characterise_{corner.name}.json").write_text(json.dumps(report, indent=2) + "\n")
    return path, report
