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
    if kind == "arc":
        return characterise.characterise_arc(*arguments)
    return characterise.leakage(*arguments)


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

    written, report = [], {"corner": corner.name, "cells": {}}
    for name in cell_names:
        spec, found = cells.spec(name), netlist.extract(name)
        arcs = [next(results) for _ in spec.arcs]
        leakage = next(results)
        entry = {"arcs": {}}
        for result in arcs:
            worst_step = max(item[-1] for item in result.convergence)
            entry["arcs"][result.arc.name] = {
                "slews": len(result.slews), "loads": len(result.loads), "points": len(result.rows),
                "midpoints_checked": result.midpoint_checked,
                "midpoint_ratio": round(result.midpoint_error, 4),
                "tmax_ratio": round(worst_step, 4),
            }
            if worst_step > 1.0:
                raise FlowError(f"{name} {result.arc.name} at {corner.name}: delay or slew moved by "
                                f"{worst_step:.2f} times the allowance between tmax and tmax / 4")

        rise = {pin: pin_capacitance(next(a for a in arcs if a.arc.related == pin), "rise") for pin in spec.inputs}
        fall = {pin: pin_capacitance(next(a for a in arcs if a.arc.related == pin), "fall") for pin in spec.inputs}
        entry["leakage_nW"] = {liberty.when(spec.inputs, state): round(value / liberty.NW, 6)
                               for state, value in sorted(leakage.items())}
        entry["rise_capacitance_fF"] = {pin: round(value * 1e15, 4) for pin, value in rise.items()}
        entry["fall_capacitance_fF"] = {pin: round(value * 1e15, 4) for pin, value in fall.items()}
        report["cells"][name] = entry
        written.append(liberty.CellData(spec, found.supplies, kit.cell_area(name), rise, fall, leakage, arcs))

    path = BUILD / "lib" / corner.name / f"iffy_lpflow_{corner.name}.lib"
    liberty.write(path, corner, threshold, written, generator)
    report["seconds"] = round(time.time() - started, 1)
    (BUILD / "reports").mkdir(parents=True, exist_ok=True)
    (BUILD / "reports" / f"characterise_{corner.name}.json").write_text(json.dumps(report, indent=2) + "\n")
    return path, report
