# ------------------------------------------------------------------------------
#  flow.py    library build for one corner
# ------------------------------------------------------------------------------

import json
import shutil
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

import numpy as np

from iffy import cells, characterise, constraint, driver, kit, liberty, netlist, ngspice, tree, window

BUILD = Path("build")


class FlowError(Exception):
    pass


def pin_capacitance(result, edge, threshold):
    """Charge that the input draws over its edge, between the edge's slew thresholds, over
    the share of the swing between them, at the table point nearest the grid's centre."""
    slew = result.slews[len(result.slews) // 2]
    load = result.loads[len(result.loads) // 2]
    row = result.rows[(slew, load)]
    share = (threshold.slew_high_rise - threshold.slew_low_rise if edge == "rise"
             else threshold.slew_high_fall - threshold.slew_low_fall)
    return abs(row[f"input_{edge}_edge_charge"]) / (share * row["vdd"])


def receiver_capacitance(result, edge, threshold):
    """The two pieces of a receiver for one input edge at every point of the arc's grid, as
    Liberty's receiver_capacitance1 and receiver_capacitance2 tables take them: the charge
    that the input draws from the edge's first slew threshold to its 50 % crossing over that
    share of the swing, and from there to its last slew threshold over the rest of the span.
    Returns both pieces, each by slew and load."""
    if edge == "rise":
        first, middle, last = threshold.slew_low_rise, threshold.input_rise, threshold.slew_high_rise
    else:
        first, middle, last = threshold.slew_high_fall, threshold.input_fall, threshold.slew_low_fall
    if not min(first, last) < middle < max(first, last):
        raise FlowError(f"input {edge}: the input threshold {middle:.0%} does not lie between the slew thresholds "
                        f"{first:.0%} and {last:.0%}, so the receiver has no two pieces")
    before = result.values(f"input_{edge}_first_charge") / (abs(middle - first) * result.values("vdd"))
    after = result.values(f"input_{edge}_second_charge") / (abs(last - middle) * result.values("vdd"))
    return np.abs(before), np.abs(after)


def pin_receiver(result, threshold):
    """A pin's receiver pieces for each input edge at the middle load of the arc's grid, as
    its own receiver_capacitance tables take them: {edge: (slews, C1s, C2s)}."""
    middle = len(result.loads) // 2
    return {edge: (tuple(result.slews), *(tuple(piece[:, middle]) for piece in result.receivers[edge]))
            for edge in ("rise", "fall")}


def job(kind, *arguments):
    """One arc, leakage deck, sink-pin deck or window margin, with its own wall time (one
    thread, so its CPU time too)."""
    started = time.time()
    if kind == "arc":
        result = characterise.characterise_arc(*arguments)
        setup = arguments[0]
        result.drivers = driver.arc_tables(result, f"{setup.netlist.name} {setup.arc.name} at {setup.corner.name}")
    elif kind == "leakage":
        result = characterise.leakage(*arguments)
    elif kind == "sinks":
        result = window.sink_capacitance(*arguments)
    elif kind == "margin":
        result = window.fit_margin(*arguments)
    else:
        raise FlowError(f"unknown job kind {kind!r}")
    return result, time.time() - started


def run_pool(jobs, follow):
    """Run keyed jobs, one run folder a worker; follow(key, results) gives the keyed jobs that
    a finished one makes ready. Returns every job's result by key."""
    results = {}
    count = max(1, ngspice.workers())
    if count == 1:
        queue = list(jobs.items())
        while queue:
            key, arguments = queue.pop(0)
            results[key] = job(*arguments)
            queue += list(follow(key, results))
        return results
    with ProcessPoolExecutor(max_workers=count) as executor:
        waiting = {executor.submit(job, *arguments): key for key, arguments in jobs.items()}
        while waiting:
            done, _ = wait(waiting, return_when=FIRST_COMPLETED)
            for future in done:
                key = waiting.pop(future)
                results[key] = future.result()
                for new_key, arguments in follow(key, results):
                    waiting[executor.submit(job, *arguments)] = new_key
    return results


def arc_entry(result, seconds):
    return {
        "side_state": liberty.when(result.state),
        "slews": len(result.slews), "loads": len(result.loads), "points": len(result.rows),
        "midpoints_checked": result.midpoint_checked,
        "stretched": result.stretched,
        "midpoint_ratio": round(result.midpoint_error, 4),
        "tmax_ratio": round(max(item[-1] for item in result.convergence), 4),
        "seconds": round(seconds, 1),
    }


def constraints(spec, corner, found, path, threshold, run_root):
    """Setup, hold and pulse-width tables of a latch, and those that missed their check."""
    latch = spec.latch
    result = constraint.characterise(found, path, corner, threshold, run_root / "constraints",
                                     data=latch.data, enable=latch.enable, output=spec.output)
    missed = {name for name, *_ in result.failures}
    kept = [table for table in result.tables if table.name not in missed]
    left_out = [{"cell": spec.name, "arc": name.replace(" ", "_"), "corner": corner.name, "index": list(index),
                 "value_ps": round(value * 1e12, 2), "passed_at_value": at_value, "failed_when_moved": when_moved}
                for name, index, value, at_value, when_moved in result.failures]
    return kept, left_out, result.report


def build(corner_name, cell_names, generator="python -m iffy lib"):
    return build_corners([corner_name], cell_names, lambda name: generator)[0]


def build_corners(corner_names, cell_names, generator=lambda name: f"python -m iffy lib --corner {name}"):
    """One library a corner, with the arcs and leakage decks of every corner in one pool."""
    corners = [kit.corner(name) for name in corner_names]
    threshold = kit.thresholds(kit.shipped_liberty("tt"))
    for corner in corners:
        run_root = BUILD / "runs" / corner.name
        if run_root.exists():
            shutil.rmtree(run_root)
    paths = netlist.write(list(dict.fromkeys([*cell_names, *tree.SINK_CELLS])), BUILD / "netlists")
    started = time.time()

    # Every arc, leakage deck and sink-pin deck is one job of the pool, with one
    # leakage deck a corner for all its cells. An arc's window margin follows
    # once the arc and its corner's sink pins are done.
    jobs = {}
    specs = {name: cells.spec(name) for name in cell_names}
    extracted = {name: netlist.extract(name) for name in cell_names}
    for corner in corners:
        run_root = BUILD / "runs" / corner.name
        jobs[("sinks", corner.name)] = ("sinks", corner, paths, run_root / "sinks")
        jobs[("leakage", corner.name)] = ("leakage", specs, corner, extracted,
                                          {name: paths[name] for name in cell_names}, run_root)
    for corner in corners:
        run_root = BUILD / "runs" / corner.name
        for name in cell_names:
            for arc in specs[name].arcs:
                setup = characterise.Setup(specs[name], arc, corner, extracted[name], paths[name], threshold,
                                           run_root)
                jobs[("arc", corner.name, name, arc.name)] = ("arc", setup)

    def follow(key, results):
        ready = []
        if key[0] == "arc" and ("sinks", key[1]) in results:
            ready = [key]
        elif key[0] == "sinks":
            ready = [done for done in results if done[0] == "arc" and done[1] == key[1]]
        for arc_key in ready:
            setup = jobs[arc_key][1]
            result, _ = results[arc_key]
            sinks, _ = results[("sinks", arc_key[1])]
            yield ("margin", *arc_key[1:]), ("margin", setup, paths, result.drivers, sinks,
                                             setup.run_root / "margins" / f"{setup.netlist.name}.{setup.arc.name}")

    results = run_pool(jobs, follow)
    pooled = time.time() - started

    built = []
    for corner in corners:
        path, report = assemble(corner, cell_names, results, paths, threshold, generator(corner.name))
        report["pool"] = {"corners": [item.name for item in corners], "seconds": round(pooled, 1)}
        report["seconds"] = round(time.time() - started, 1)
        (BUILD / "reports" / f"characterise_{corner.name}.json").write_text(json.dumps(report, indent=2) + "\n")
        built.append((path, report))
    return built


def assemble(corner, cell_names, results, paths, threshold, generator):
    """A corner's library from its pool results, with the latch constraints searched here."""
    run_root = BUILD / "runs" / corner.name
    written, report, drivers = [], {"corner": corner.name, "cells": {}, "left_out": []}, {}
    sinks, sinks_seconds = results[("sinks", corner.name)]
    leakages, leakage_seconds = results[("leakage", corner.name)]
    report["leakage_seconds"] = round(leakage_seconds, 1)
    report["sinks"] = {"capacitance_fF": {cell: {edge: [round(value * 1e15, 4) for value in pair]
                                                 for edge, pair in edges.items()}
                                          for cell, edges in sinks.items()},
                       "seconds": round(sinks_seconds, 1)}
    for name in cell_names:
        spec, found = cells.spec(name), netlist.extract(name)
        timed = [results[("arc", corner.name, name, arc.name)] for arc in spec.arcs]
        arcs = [result for result, _ in timed]
        leakage = leakages[name]
        entry = {"arcs": {result.arc.name: arc_entry(result, seconds) for result, seconds in timed}}
        for result in arcs:
            margin, margin_seconds = results[("margin", corner.name, name, result.arc.name)]
            result.drivers["margin"] = margin
            entry["arcs"][result.arc.name]["window_margin_ps"] = round(margin * 1e12, 3)
            entry["arcs"][result.arc.name]["margin_seconds"] = round(margin_seconds, 1)
        for result in arcs:
            worst_step = entry["arcs"][result.arc.name]["tmax_ratio"]
            if worst_step > 1.0:
                raise FlowError(f"{name} {result.arc.name} at {corner.name}: delay or slew moved by "
                                f"{worst_step:.2f} times the allowance between tmax and tmax / 4")
        report["cells"][name] = entry

        # An arc whose table misses the arc limit between points is left out.
        kept = [result for result in arcs if result.midpoint_error <= characterise.ARC_LIMIT_RATIO]
        for result in arcs:
            if result not in kept:
                report["left_out"].append({"cell": name, "arc": result.arc.name, "corner": corner.name,
                                           "midpoint_ratio_to_half_limit": round(result.midpoint_error, 3)})
        if not kept:
            continue

        tables = []
        if spec.latch:
            started_constraints = time.time()
            tables, left_out, entry["constraints"] = constraints(spec, corner, found, paths[name], threshold,
                                                                 run_root)
            entry["constraints"]["seconds"] = round(time.time() - started_constraints, 1)
            report["left_out"] += left_out

        rise = {pin: pin_capacitance(next(a for a in arcs if a.arc.related == pin), "rise", threshold)
                for pin in spec.inputs}
        fall = {pin: pin_capacitance(next(a for a in arcs if a.arc.related == pin), "fall", threshold)
                for pin in spec.inputs}
        for result in arcs:
            result.receivers = {edge: receiver_capacitance(result, edge, threshold) for edge in ("rise", "fall")}
        receiver = {pin: pin_receiver(next(a for a in arcs if a.arc.related == pin), threshold) for pin in spec.inputs}
        entry["leakage_nW"] = {liberty.when(pairs): round(value / liberty.NW, 6)
                               for pairs, value in sorted(leakage.items())}
        entry["rise_capacitance_fF"] = {pin: round(value * 1e15, 4) for pin, value in rise.items()}
        entry["fall_capacitance_fF"] = {pin: round(value * 1e15, 4) for pin, value in fall.items()}
        entry["receiver_capacitance_fF"] = {pin: {edge: [[round(value * 1e15, 4) for value in piece]
                                                         for piece in pieces[1:]]
                                                  for edge, pieces in edges.items()}
                                            for pin, edges in receiver.items()}
        drivers[name] = {result.arc.name: result.drivers for result in kept}
        written.append(liberty.CellData(spec, found.supplies, kit.cell_area(name), rise, fall, leakage, kept,
                                        tables, receiver))

    path = BUILD / "lib" / corner.name / f"iffy_lpflow_{corner.name}.lib"
    liberty.write(path, corner, threshold, written, generator)
    driver.write(BUILD / "models" / corner.name / "drivers.json", corner.name, drivers, generator, sinks)
    (BUILD / "reports").mkdir(parents=True, exist_ok=True)
    return path, report
