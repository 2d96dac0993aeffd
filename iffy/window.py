# ------------------------------------------------------------------------------
#  window.py    bounds window of a cell driving an RC tree, and its bench
# ------------------------------------------------------------------------------

import argparse
import fnmatch
import json
import math
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from iffy import (bounds, cell_tree, cells, characterise, deck, driver, kit, measure, netlist, ngspice, pending,
                  playback, reduce, spef, sta, tree)

LEVELS          = measure.DRIVER_LEVELS
SLOPE_STEP      = 0.005
LIMIT_PCT_VDD   = 0.5
EDGES           = ("rise", "fall")
# The margin is taken on the fit trees that set the worst miss of some arc and
# corner when the whole fit set was run (reports/window_fit.md): fit_1, the
# 3-node tree, and fit_7, whose root sees the least of its capacitance. The
# gates run the first six trees of the gate set and three that the first six
# leave out: gate_312, a 3-node tree lighter than any of them, and gate_314
# and gate_321, whose load is mostly sink pins. The unseen sample holds the
# trees that shaped the window (unseen_108, 111 and 112) and stays a design
# case. `--all` runs a whole set.
FIT_SAMPLE      = (1, 7)
SAMPLES         = {
    "gate":   (301, 302, 303, 304, 305, 306, 312, 314, 321),
    "unseen": (101, 102, 108, 111, 112, 121),
    "fit":    FIT_SAMPLE,
}
SINK_RAMPS      = (5e-12, 50e-12, 500e-12, 5e-9)
SINK_WIDTH      = 200e-12
SINK_STEPS      = 800
# The input current builds up over the first steps after an ideal ramp's corner,
# as ngspice restarts its integration there. No node of a tree has such a
# corner, so the first 2 % of each ramp's swing is not read.
SINK_SKIP_SHARE = 0.02


class WindowError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Sink pin capacitance
# ------------------------------------------------------------------------------

def sink_deck(corner, paths):
    """Each sink inverter on its own ideal pulse, its output loaded as in the trees."""
    found = {name: netlist.extract(name) for name in tree.SINK_CELLS}
    ramp = "pwl(0 0 't0' 0 't0+ramp' 'vdd' 't0+ramp+width' 'vdd' 't0+2*ramp+width' 0)"
    instances, saves = [], []
    for k, (name, cell) in enumerate(found.items()):
        output = next(port for port in cell.signals if port != "A")
        instances.append(f"vsrc{k} a{k} 0 {ramp}")
        instances.append(f"xsink{k} {cell_tree.ports(cell, {'A': f'a{k}', output: f'y{k}'})} {name}")
        instances.append(f"cy{k} y{k} 0 {deck.spice_number(cell_tree.SINK_LOAD)}")
        saves += [f"i(vsrc{k})", f"v(y{k})"]
    return deck.render(
        "sink_pins.sp", cells=" ".join(found), corner=corner.name, models=kit.model_section(corner.process),
        netlists="\n".join(f'.include "{Path(paths[name]).resolve()}"' for name in found),
        temp=deck.spice_number(corner.temp), vdd=deck.spice_number(corner.vdd),
        t0=deck.spice_number(characterise.START_TIME), ramp=deck.spice_number(SINK_RAMPS[0]),
        width=deck.spice_number(SINK_WIDTH), supplies=characterise.supply_lines(*found.values()),
        instances="\n".join(instances), saves=" ".join(saves), **characterise.SIMULATOR), list(found)


def incremental_capacitance(time, current, start, ramp, vdd, rising):
    """dQ/dv of one input edge on an ideal ramp, sample by sample: the current that the pin
    draws over the ramp's slope, from SINK_SKIP_SHARE of the swing to its end. current is the
    source's, which flows into it."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start + SINK_SKIP_SHARE * ramp) & (time <= start + ramp)
    if np.count_nonzero(inside) < SINK_STEPS // 2:
        raise WindowError(f"{np.count_nonzero(inside)} samples on the {'rising' if rising else 'falling'} "
                          f"ramp of {ramp:.4g} s, under {SINK_STEPS // 2}")
    drawn = -current[inside] if rising else current[inside]
    values = drawn * ramp / vdd
    if not np.all(np.isfinite(values)) or np.any(values <= 0.0):
        worst = int(np.argmin(np.where(np.isfinite(values), values, -np.inf)))
        raise WindowError(f"input current on the {'rising' if rising else 'falling'} ramp of {ramp:.4g} s gives "
                          f"{values[worst]:.4g} F at {time[inside][worst]:.4g} s, not a positive capacitance")
    return values


def sink_capacitance(corner, paths, run_dir):
    """Least and greatest incremental capacitance dQ/dv of each sink inverter's input over the
    whole swing of each edge, on every ramp of SINK_RAMPS:
    {cell: {"rise": [low, high], "fall": [low, high]}}."""
    text, names = sink_deck(corner, paths)
    points, commands = [], []
    for index, ramp in enumerate(SINK_RAMPS):
        stop = characterise.START_TIME + 2.0 * (ramp + SINK_WIDTH)
        tmax = ramp / SINK_STEPS
        points.append(ngspice.Point(f"ramp{index}", stop, {"ramp": ramp, "tmax": tmax}))
        commands += [f"alterparam ramp={deck.spice_number(ramp)}", "reset",
                     f"tran {deck.spice_number(tmax)} {deck.spice_number(stop)} 0 {deck.spice_number(tmax)}",
                     f"write ramp{index}.raw", "destroy all"]

    def reduce_ramp(point, traces):
        ramp, start = point.params["ramp"], characterise.START_TIME
        time = traces["time"]
        row = {}
        for k, name in enumerate(names):
            # each output must sit at its rail before the next edge
            for rail, at in ((0.0, start + ramp + SINK_WIDTH), (corner.vdd, point.stop)):
                ok, value = measure.settled(time, traces[f"v(y{k})"], rail, corner.vdd, at)
                if not ok:
                    raise WindowError(f"{name} output at {value:.4g} V at {at:.4g} s, not within 1 % of {rail:.4g} V")
            current = traces[f"i(vsrc{k})"]
            row[name] = {edge: incremental_capacitance(time, current, begin, ramp, corner.vdd, rising)
                         for edge, begin, rising in (("rise", start, True),
                                                     ("fall", start + ramp + SINK_WIDTH, False))}
        return {name: {edge: (float(np.min(values)), float(np.max(values))) for edge, values in edges.items()}
                for name, edges in row.items()}

    with ngspice.Session(text, run_dir) as session:
        rows = session.run_points(commands, points, reduce_ramp)
    return {name: {edge: [min(row[name][edge][0] for row in rows), max(row[name][edge][1] for row in rows)]
                   for edge in EDGES} for name in names}


# ------------------------------------------------------------------------------
#  Windows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bound:
    """Earliest and latest time of one node at each level, from the input's 50 % crossing,
    with the bound's slope (share of VDD a second) at each."""
    earliest:  np.ndarray
    latest:    np.ndarray
    early_slope: np.ndarray
    late_slope:  np.ndarray


def with_pins(graph, pins):
    """A copy of the tree with each sink pin's capacitance added to its node."""
    loaded = graph.copy()
    for node, value in pins.items():
        if node not in loaded or node == tree.ROOT:
            raise WindowError(f"pin capacitance on {node!r}, which is not a sink of the tree")
        loaded.nodes[node]["capacitance"] = loaded.nodes[node]["capacitance"] + value
    return loaded


def sink_pins(graph, sinks, edge, side):
    """Each sink's bracketing pin capacitance: side 0 the smallest, 1 the largest."""
    pins = {}
    for node, cell in graph.graph["sinks"]:
        if cell not in sinks:
            raise WindowError(f"no pin capacitance of sink cell {cell}")
        pins[node] = sinks[cell][edge][side]
    return pins


def neighbours(loads, low, high):
    """Indices of the grid loads around [low, high]: from the last at or below low to the
    first at or above high, clamped to the grid."""
    loads = np.asarray(loads, dtype=float)
    first = max(int(np.searchsorted(loads, low, side="right")) - 1, 0)
    last = min(int(np.searchsorted(loads, high, side="left")), loads.size - 1)
    return list(range(first, max(last, first) + 1))


def effective_loads(graph, tables, edge, slew, sinks, name):
    """Effective capacitance of the tree with the smallest and with the largest sink pins."""
    found = []
    for side in (0, 1):
        pins = sink_pins(graph, sinks, edge, side)
        load = reduce.pi_load(graph, pins, name)
        found.append(reduce.solve_ceff(load, driver.source(tables, edge, slew), name)[0])
    return found


def bound_times(graph, pins, point, edge, levels):
    """Earliest and latest crossings of every node at each level behind one driver point."""
    t0, dt, r_d = point
    constants = bounds.TreeArrays(with_pins(graph, pins)).constants(r_d)
    earliest, latest = constants.window(levels, t0, dt, edge)
    return constants.names, earliest, latest


def point_bounds(graph, pins, point, edge, levels=LEVELS, name="tree"):
    """Earliest and latest crossing of every node behind one driver point (t0, dt, R_d), with
    the smallest sink pins (pins[0]) for the earliest and the largest (pins[1]) for the latest,
    and the bound's slope at each: names and four arrays, a row a node and a column a level."""
    levels = np.asarray(levels, dtype=float)
    count = levels.size
    # levels are shares of the swing; the bounds take a falling edge's levels as voltages
    asked = np.concatenate((levels, levels - SLOPE_STEP, levels + SLOPE_STEP))
    asked = asked if edge == "rise" else 1.0 - asked
    names, earliest, _ = bound_times(graph, pins[0], point, edge, asked)
    names_high, _, latest = bound_times(graph, pins[1], point, edge, asked)
    if names_high != names:
        raise WindowError(f"{name}: node order differs between the two sink brackets")
    early_slope = 2.0 * SLOPE_STEP / (earliest[:, 2 * count:] - earliest[:, count:2 * count])
    late_slope = 2.0 * SLOPE_STEP / (latest[:, 2 * count:] - latest[:, count:2 * count])
    return names, earliest[:, :count], latest[:, :count], early_slope, late_slope


def window(graph, tables, edge, slew_index, sinks, margin, name="tree", levels=LEVELS, loads=None):
    """Window of every node of a tree driven at one grid slew: {node: Bound}.

    Each load point around the effective capacitance drives the linear tree with its own
    (t0, dt, R_d); no figure of one point is mixed with another's. The earliest time is the
    least upper-bound crossing with the smallest sink pins, less that point's residual; the
    latest the greatest lower-bound crossing with the largest, plus its residual. The arc's
    margin widens both. loads are the two effective capacitances, found here when not given.
    """
    if not (math.isfinite(margin) and margin >= 0.0):
        raise WindowError(f"{name}: margin {margin} is not a finite value >= 0")
    slew = tables["slews"][slew_index]
    low, high = sorted(loads or effective_loads(graph, tables, edge, slew, sinks, name))
    figures = tables[edge]
    pins = [sink_pins(graph, sinks, edge, side) for side in (0, 1)]

    best = None
    for j in neighbours(tables["loads"], low, high):
        point = tuple(figures[key][slew_index][j] for key in ("t0", "dt", "r_d"))
        residual = figures["residual"][slew_index][j]
        names, earliest, latest, early_slope, late_slope = point_bounds(graph, pins, point, edge, levels, name)
        earliest = earliest - residual - margin
        latest = latest + residual + margin
        if best is None:
            best = [names, earliest, latest, early_slope, late_slope]
            continue
        sooner = earliest < best[1]
        later = latest > best[2]
        best[1] = np.where(sooner, earliest, best[1])
        best[3] = np.where(sooner, early_slope, best[3])
        best[2] = np.where(later, latest, best[2])
        best[4] = np.where(later, late_slope, best[4])
    names = best[0]
    if np.any(best[1] > best[2]):
        raise WindowError(f"{name}: a window's earliest comes after its latest")
    return {node: Bound(best[1][k], best[2][k], best[3][k], best[4][k]) for k, node in enumerate(names)}


# ------------------------------------------------------------------------------
#  Judge
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Miss:
    """One crossing against its window: the time and the share of VDD beyond it (negative
    inside, by the nearer end), and where it lies."""
    seconds:  float
    pct_vdd:  float
    where:    tuple


def miss(time, bound, k):
    """Distance of a crossing beyond its window at level k, in time and as % of VDD along the
    bound's slope; both are negative when it lies inside."""
    early = bound.earliest[k] - time
    late = time - bound.latest[k]
    if early >= late:
        return early, 100.0 * early * bound.early_slope[k]
    return late, 100.0 * late * bound.late_slope[k]


def judge(crossings, windows, where=()):
    """Worst crossing against its window over every node, edge and level.

    crossings maps (case, node, edge) to the five crossing times; windows maps (case, edge) to
    the {node: Bound} of that case's saved nodes. A crossing with no window, or a window with
    no crossing, fails.
    """
    expected = {(case, node, edge) for (case, edge), nodes in windows.items() for node in nodes}
    lacking = sorted(expected - crossings.keys())
    if lacking:
        raise WindowError(f"no crossings of {lacking[0][0]} node {lacking[0][1]} {lacking[0][2]}")
    worst = None
    for (case, node, edge), times in crossings.items():
        if (case, node, edge) not in expected:
            raise WindowError(f"{case} node {node} {edge}: no window")
        if len(times) != len(LEVELS) or not all(math.isfinite(t) for t in times):
            raise WindowError(f"{case} node {node} {edge}: crossings {times} are not {len(LEVELS)} finite times")
        bound = windows[(case, edge)][node]
        for k, time in enumerate(times):
            seconds, pct = miss(time, bound, k)
            if worst is None or pct > worst.pct_vdd:
                worst = Miss(seconds, pct, (*where, case, node, edge, LEVELS[k]))
    if worst is None:
        raise WindowError("no crossing to judge")
    return worst


def widths(crossings, windows):
    """Width of each sink's 50 % window as a share of its sink delay, in %, and the count of
    sinks left out because their delay is not positive (the output crossed 50 % before the
    input did), for which no share can be given."""
    middle = LEVELS.index(0.5)
    found, left_out = [], 0
    for (case, node, edge), times in crossings.items():
        if node == tree.ROOT:
            continue
        bound = windows[(case, edge)][node]
        if times[middle] <= 0.0:
            left_out += 1
            continue
        found.append(100.0 * (bound.latest[middle] - bound.earliest[middle]) / times[middle])
    return found, left_out


def worst_of(misses):
    """The miss that lies furthest beyond its window; the first of a tie."""
    if not misses:
        raise WindowError("no miss to pick the worst from")
    return max(misses, key=lambda item: item.pct_vdd)


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def slew_indices(tables):
    """Smallest, middle and largest slew of the arc's grid."""
    count = len(tables["slews"])
    if count < 3:
        raise WindowError(f"the arc's grid has {count} slews, under three")
    return [0, count // 2, count - 1]


def settle_time(graph, tables, edge, slew_index, sinks, load):
    """Time from the input's 50 % crossing by which every node of the tree has settled, as the
    single-pole estimate t0 + dt + ln(1 / (1 - SETTLE_LEVEL)) T_D of the slowest node behind
    each load point from the smaller effective capacitance up, with the largest sink pins."""
    figures = tables[edge]
    loaded = bounds.TreeArrays(with_pins(graph, sink_pins(graph, sinks, edge, 1)))
    ln = -math.log(1.0 - cell_tree.SETTLE_LEVEL)
    found = 0.0
    for j in neighbours(tables["loads"], load, float(np.sum(loaded.capacitance))):
        t0, dt, r_d = (figures[key][slew_index][j] for key in ("t0", "dt", "r_d"))
        found = max(found, t0 + dt + ln * float(np.max(loaded.constants(r_d).elmore)))
    return found


def cell_switching(tables, slew, threshold):
    """Where the cell itself switches at one slew, from its driver into the smallest load of
    its grid: its quicker 20 to 80 % span of the two edges, and the span after the input
    ramp's start from two 10 to 90 % spans ahead of the input's 50 % crossing, or of the
    earlier 10 % crossing when that comes first, but not before the ramp's start, to one
    10 to 90 % span after the later 90 % crossing. The 10 to 90 % span is the one from the
    earlier 10 % crossing to the later 90 % crossing of the two edges."""
    half = 0.5 * threshold.full_ramp(slew)
    low = tables["loads"][0]
    crossings = [driver.model_crossings(*driver.lookup(tables, edge, slew, low), low) for edge in EDGES]
    quick = min(found[3] - found[1] for found in crossings)
    first, last = min(found[0] for found in crossings), max(found[-1] for found in crossings)
    if not (quick > 0.0 and last > first):
        raise WindowError(f"at slew {slew:.4g} s the driver gives no edge into its smallest load")
    span = last - first
    begin = max(0.0, half + min(0.0, first) - 2.0 * span)
    return quick, begin, half + last + span


def plan(cases, tables, sinks, margin, threshold):
    """Windows of the saved nodes of every case, edge and slew, and each case's own
    cell_tree.Schedule at each slew: the quicker 20 to 80 % span of the driver's two edges
    into the case's smaller effective capacitance, for its time step, the time after the
    input ramp's start by which every node has settled (settle_time), for the simulated
    window, and the cell's own switching (cell_switching), for the ticks."""
    windows, schedule = {}, {}
    for index in slew_indices(tables):
        slew = tables["slews"][index]
        ramp = threshold.full_ramp(slew)
        quick, begin, end = cell_switching(tables, slew, threshold)
        for case in cases:
            fast, settle = math.inf, 0.0
            for edge in EDGES:
                loads = effective_loads(case.graph, tables, edge, slew, sinks, case.name)
                found = window(case.graph, tables, edge, index, sinks, margin, case.name, loads=loads)
                windows[(index, case.name, edge)] = {node: found[node] for node in case.nodes}
                low = min(loads)
                modelled = driver.model_crossings(*driver.lookup(tables, edge, slew, low), low)
                fast = min(fast, modelled[3] - modelled[1])
                settle = max(settle, settle_time(case.graph, tables, edge, index, sinks, low))
            if not fast > 0.0:
                raise WindowError(f"{case.name} at slew {slew:.4g} s: the driver gives no 20 to 80 % span")
            schedule.setdefault(case.name, []).append(
                cell_tree.Schedule(slew, fast, 0.5 * ramp + settle, quick, begin, end))
    return windows, schedule


def playback_loads(cases, tables, capacitance, threshold):
    """Each case's playback.Load of both edges at each slew of slew_indices, with Liberty
    sink pins: {case: [{edge: Load}]}."""
    return {case.name: [{edge: playback.load(case.graph, tables, edge, index, capacitance, threshold, case.name)
                         for edge in EDGES} for index in slew_indices(tables)]
            for case in cases}


def run_arc(setup, cases, paths, tables, sinks, margin, run_dir, fine_cases=(), capacitance=None, liberty=None):
    """Every crossing of the arc into the cases at three slews against its windows, and the
    repeat of fine_cases at tmax / 4. Given the Liberty capacitance of the sink cells, the
    run of the cases also plays their pi loads and the driver back (playback). Given a
    Liberty file, OpenSTA's sink arrivals of every calculator are set against the same run."""
    planned = list({case.name: case for case in [*cases, *fine_cases]}.values())
    windows, schedule = plan(planned, tables, sinks, margin, setup.threshold)
    loads = playback_loads(cases, tables, capacitance, setup.threshold) if capacitance is not None else None
    jobs = [(setup, cases, paths, schedule, Path(run_dir) / "tmax", 1, None, loads)]
    if fine_cases:
        jobs.append((setup, fine_cases, paths, schedule, Path(run_dir) / "tmax4", cell_tree.FINE_DIVISOR))
    results = ngspice.thread_map(cell_tree.run, jobs)
    rows = results[0]
    misses, width, negative, overshoot = [], [], 0, 0.0
    for index, row in zip(slew_indices(tables), rows, strict=True):
        limits = {(case.name, edge): windows[(index, case.name, edge)] for case in cases for edge in EDGES}
        misses.append(judge(row["crossings"], limits, (setup.netlist.name, setup.arc.name, row["slew"])))
        shares, left_out = widths(row["crossings"], limits)
        width += shares
        negative += left_out
        overshoot = max(overshoot, row["overshoot_pct_vdd"])
    step_check = None
    if fine_cases:
        step_check = cell_tree.convergence(cell_tree.sink_rows(rows, fine_cases),
                                           cell_tree.sink_rows(results[1], fine_cases))
    result = {"worst": worst_of(misses), "widths": width, "negative_delays": negative,
              "overshoot_pct_vdd": overshoot, "step": step_check,
              "rows": rows, "windows": windows}
    if loads is not None:
        where = (setup.netlist.name, setup.arc.name)
        result["pi"] = playback.worst_error(playback.compare(rows, "pi", setup.threshold, where))
        result["driver"] = playback.worst_error(playback.compare(rows, "driver", setup.threshold, where))
        by_slew = {(index, case, edge): entries[k][edge] for case, entries in loads.items()
                   for k, index in enumerate(slew_indices(tables)) for edge in EDGES}
        result["elmore"] = playback.elmore_errors(rows, slew_indices(tables), cases, by_slew, capacitance)
    if liberty is not None:
        slews = [tables["slews"][index] for index in slew_indices(tables)]
        result["sta"] = {}
        for calculator in sta.CALCULATORS:
            found = sta.run(setup, cases, liberty, Path(run_dir) / "sta" / calculator, slews, calculator)
            compared = sta.sinks(found, rows, windows, slew_indices(tables), cases,
                                 (setup.netlist.name, setup.arc.name))
            slews_found = sta.sink_slews(found, rows, setup.threshold, cases, (setup.netlist.name, setup.arc.name))
            result["sta"][calculator] = {"sinks": compared, "slews": slews_found}
    return result


# ------------------------------------------------------------------------------
#  Margin on the fit set
# ------------------------------------------------------------------------------

def worst_seconds(crossings, windows):
    """Greatest time by which any crossing lies beyond its window; negative when all lie inside."""
    judge(crossings, windows)
    return max(miss(time, windows[(case, edge)][node], k)[0]
               for (case, node, edge), times in crossings.items() for k, time in enumerate(times))


def fit_margin(setup, paths, tables, sinks, run_dir, folder=tree.DEFAULT_FOLDER):
    """The arc's margin at one corner: its worst miss over the fit sample at three slews, with
    no margin, and zero when every crossing lies inside."""
    cases = cell_tree.load_cases("fit", FIT_SAMPLE, folder)
    windows, schedule = plan(cases, tables, sinks, 0.0, setup.threshold)
    rows = cell_tree.run(setup, cases, paths, schedule, run_dir)
    worst = max(worst_seconds(row["crossings"], {(case.name, edge): windows[(index, case.name, edge)]
                                                 for case in cases for edge in EDGES})
                for index, row in zip(slew_indices(tables), rows, strict=True))
    return max(worst, 0.0)


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

def summary(results):
    """The bench's figures over its arcs: the worst miss, the median sink width (None when no
    sink delay is positive), the sinks left out of it, the greatest overshoot, and the worst
    time-step check with where it lies."""
    if not results:
        raise WindowError("no arc result to sum up")
    shares = [share for result in results for share in result["widths"]]
    found = {"worst": worst_of([result["worst"] for result in results]),
             "width_pct": statistics.median(shares) if shares else None,
             "negative_delays": sum(result["negative_delays"] for result in results),
             "overshoot_pct_vdd": max(result["overshoot_pct_vdd"] for result in results),
             "step": max((result["step"] for result in results), key=lambda item: item[0])}
    if any("pi" in result for result in results):
        if not all("pi" in result for result in results):
            raise WindowError("some arcs hold no playback figures")
        found["elmore"] = playback.summary([error for result in results for error in result["elmore"][0]])
        found["elmore_left_out"] = sum(result["elmore"][1] for result in results)
    if any("sta" in result for result in results):
        if not all("sta" in result for result in results):
            raise WindowError("some arcs hold no OpenSTA figures")
        found["sta"] = {}
        for calculator in sta.CALCULATORS:
            compared = [sink for result in results for sink in result["sta"][calculator]["sinks"]]
            slews = [entry for result in results for entry in result["sta"][calculator]["slews"]]
            found["sta"][calculator] = {"worst": sta.worst(compared),
                                        "outside": sum(sink.outside for sink in compared),
                                        "slew_worst_pct": sta.slew_worst_pct(slews)}
    return found


GATED_MODELS    = ("pi", "driver", "sta")


MEASURED_ON     = {"on the gate sample": "sample", "on the whole gate set": "whole"}


def measured_on(key, reason):
    """The gate trees that a left-out row's figure was measured on, which its reason names:
    'sample' or 'whole'. A row that names neither, or both, fails."""
    found = {word for phrase, word in MEASURED_ON.items() if phrase in (reason or "")}
    if len(found) != 1:
        raise WindowError(f"open-list row {key} must say whether it was measured "
                          f"{' or '.join(repr(phrase) for phrase in MEASURED_ON)}")
    return found.pop()


def left_out(rows, short, corner, arcs):
    """Arcs whose model the open list leaves out at this corner, by rows keyed
    iffy:MODEL:CELL/ARC/CORNER for MODEL pi, driver or sta, * allowed in each part, each
    with the gate trees its figure was measured on (measured_on): {model: {arc: trees}}. A
    row of this cell and corner that names none of its arcs fails. Where two rows name an
    arc, one measured on the sample holds it to the sample."""
    found = {model: {} for model in GATED_MODELS}
    for key, reason in rows:
        name, check, item = pending.split_key(key)
        if name != pending.OWN_NAME or check not in found:
            continue
        parts = (item or "").split("/")
        if len(parts) != 3 or not all(parts):
            raise WindowError(f"open-list key {key} is not iffy:{check}:CELL/ARC/CORNER")
        trees = measured_on(key, reason)
        cell, arc, at = parts
        if not (fnmatch.fnmatchcase(short, cell) and fnmatch.fnmatchcase(corner, at)):
            continue
        named = {name for name in arcs if fnmatch.fnmatchcase(name, arc)}
        if not named:
            raise WindowError(f"open-list key {key} names no arc of {short}")
        for arc_name in named:
            if found[check].get(arc_name) != "sample":
                found[check][arc_name] = trees
    return found


def arc_ratio(result, model):
    """An arc's worst error ratio of one model: pi, driver or OpenSTA's gated calculator."""
    if model == "sta":
        return sta.worst(result["sta"][sta.GATED]["sinks"]).ratio
    return result[model].ratio


def covered(set_name, whole):
    """The rows of measured_on that a run holds to their miss: every run holds those
    measured on the sample, and a run of the whole gate set those measured on it too."""
    return {"sample", "whole"} if set_name == "gate" and whole else {"sample"}


def gated(arcs, results, left, covers=frozenset({"sample"})):
    """The worst error of each model over the arcs that the open list does not leave out,
    None where it leaves out every arc. An arc left out whose error meets its limit fails,
    since its row no longer holds, where the run covers (covered) the trees its row was
    measured on: a row measured on the whole gate set is held to its miss by a run of the
    whole set, and not by one of the sample, where the arc may pass."""
    found = {}
    for model in GATED_MODELS:
        kept = []
        for arc, result in zip(arcs, results, strict=True):
            if arc.name not in left[model]:
                kept.append(result)
                continue
            ratio = arc_ratio(result, model)
            if ratio <= 1.0 and left[model][arc.name] in covers:
                raise WindowError(f"the open list leaves {arc.name} out of {model}, but its error is {ratio:.4g} "
                                  f"of its limit; take its row off")
        if not kept:
            found[model] = None
        elif model == "sta":
            found[model] = sta.worst([sink for result in kept for sink in result["sta"][sta.GATED]["sinks"]])
        else:
            found[model] = playback.worst_error(result[model] for result in kept)
    return found


# ------------------------------------------------------------------------------
#  Held pi cases
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Held:
    """One case of the pi load held to its limit whatever the open list leaves out: an arc,
    corner, grid slew, output edge and gate tree."""
    arc:    str
    corner: str
    slew:   float
    edge:   str
    case:   str

    @property
    def seed(self):
        return int(self.case.rsplit("_", 1)[1])


def parse_held(text, set_name="gate"):
    """A Held from ARC/CORNER/SLEWps/EDGE/TREE, such as A_X/ss/10ps/rise/gate_312."""
    parts = text.split("/")
    if len(parts) != 5 or not all(parts):
        raise WindowError(f"held case {text!r} is not ARC/CORNER/SLEWps/EDGE/TREE")
    arc, corner, slew, edge, case = parts
    if corner not in kit.CORNERS:
        raise WindowError(f"held case {text!r}: no corner {corner!r}")
    if edge not in EDGES:
        raise WindowError(f"held case {text!r}: edge {edge!r} is neither rise nor fall")
    try:
        picoseconds = float(slew.removesuffix("ps")) if slew.endswith("ps") else math.nan
    except ValueError:
        picoseconds = math.nan
    if not (math.isfinite(picoseconds) and picoseconds > 0.0):
        raise WindowError(f"held case {text!r}: slew {slew!r} is not a positive time in ps")
    prefix, _, seed = case.rpartition("_")
    if prefix != set_name or not seed.isdigit() or int(seed) not in tree.SETS[set_name]:
        raise WindowError(f"held case {text!r}: {case} is no tree of the {set_name} set")
    return Held(arc, corner, picoseconds * 1e-12, edge, case)


HELD_CHECK      = "pi_held"


def held_left_out(rows, short, holds, set_name="gate"):
    """Held cases of this cell that the open list leaves out, by rows keyed
    iffy:pi_held:CELL/ARC/CORNER/SLEWps/EDGE/TREE. A row of this cell that names no case of
    holds fails."""
    found = []
    for key, _ in rows:
        name, check, item = pending.split_key(key)
        if name != pending.OWN_NAME or check != HELD_CHECK:
            continue
        cell, _, case = (item or "").partition("/")
        if not (cell and case):
            raise WindowError(f"open-list key {key} is not iffy:{HELD_CHECK}:CELL/ARC/CORNER/SLEWps/EDGE/TREE")
        if cell != short:
            continue
        held = parse_held(case, set_name)
        if held not in holds:
            raise WindowError(f"open-list key {key} names no held case of the bench")
        found.append(held)
    return found


def held_error(holds, arcs, results, threshold, cell):
    """The worst pi error over the held cases of this run's corner, each looked up by arc,
    slew, tree and edge in the run's rows; None where no case is held at the corner. A held
    case that the run does not hold fails."""
    if not holds:
        return None
    by_arc = {arc.name: result for arc, result in zip(arcs, results, strict=True)}
    errors = []
    for case in holds:
        if case.arc not in by_arc:
            raise WindowError(f"held case {case.arc}: {cell} has no such arc")
        rows = [row for row in by_arc[case.arc]["rows"] if math.isclose(row["slew"], case.slew, rel_tol=1e-6)]
        if len(rows) != 1:
            raise WindowError(f"held case {case.arc}: the run holds no slew of {case.slew * 1e12:.4g} ps")
        found = rows[0].get("pi", {}).get((case.case, case.edge))
        reference = rows[0]["crossings"].get((case.case, tree.ROOT, case.edge))
        if found is None or reference is None:
            raise WindowError(f"held case {case.arc}: the run holds no pi load of {case.case} {case.edge}")
        errors.append(playback.edge_error(found, reference, case.edge == "rise", threshold,
                                          (cell, case.arc, case.slew, case.case, case.edge)))
    return playback.worst_error(errors)


def held_figures(holds, listed, arcs, results, threshold, cell):
    """The worst error of the held cases that the open list keeps (held_error), the error of
    each one it leaves out, and those of the latter that meet their limit, since their rows
    no longer hold. The bench prints how many meet it as a figure of its own, which its row
    holds to 0, so that such a run still gives every other figure."""
    found = [held_error([case], arcs, results, threshold, cell) for case in holds if case in listed]
    met = [error for error in found if error.ratio <= 1.0]
    return held_error([case for case in holds if case not in listed], arcs, results, threshold, cell), found, met


def write_errors(path, cell, corner, arcs, results, threshold):
    """Every error of the run that the histograms read: OpenSTA's sink delays and slews of
    every calculator, and the pi load's and the driver's delay and slew at the root."""
    records = []

    def record(model, calculator, arc, slew, case, node, edge, quantity, found, reference):
        records.append({"model": model, "calculator": calculator, "arc": arc, "edge": edge, "slew": slew,
                        "case": case, "node": node, "quantity": quantity, "found": found, "reference": reference})

    for arc, result in zip(arcs, results, strict=True):
        for calculator, entry in result["sta"].items():
            for sink in entry["sinks"]:
                _, _, slew, case, node, edge = sink.where
                record("sta", calculator, arc.name, slew, case, node, edge, "delay", sink.found, sink.reference)
            for found, reference, where in entry["slews"]:
                _, _, slew, case, node, edge = where
                record("sta", calculator, arc.name, slew, case, node, edge, "slew", found, reference)
        for row in result["rows"]:
            for model in ("pi", "driver"):
                for (case, edge), crossings in row[model].items():
                    rising = edge == "rise"
                    found = playback.root_figures(crossings, rising, threshold)
                    reference = playback.root_figures(row["crossings"][(case, tree.ROOT, edge)], rising, threshold)
                    for quantity, value, expected in zip(("delay", "slew"), found, reference):
                        record(model, None, arc.name, row["slew"], case, tree.ROOT, edge, quantity, value, expected)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generator": "python -m iffy trees", "cell": cell, "corner": corner,
                                "errors": records}, indent=1) + "\n")


def step_trees(set_name):
    """The 3-node and the 40-node tree of a set, its first two seeds, which are run again at
    tmax / 4."""
    return tuple(tree.SETS[set_name])[:2]


def cell_tables(data, cell):
    """The committed driver tables of every arc of a cell, which must all be there."""
    spec = cells.spec(cell)
    found = data["cells"].get(spec.name)
    if not found:
        raise WindowError(f"no driver tables of {spec.name} at {data['corner']}")
    missing = [arc.name for arc in spec.arcs if arc.name not in found]
    if missing:
        raise WindowError(f"no driver tables of {spec.name} {', '.join(missing)} at {data['corner']}")
    return spec, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iffy trees",
                                     description="A cell into RC trees against their bounds windows, pi loads "
                                                 "and driver playback.")
    parser.add_argument("--cell", required=True, help="cell name, with or without the sky130_fd_sc_hd__ prefix")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner; default $SIGNOFF_CORNER")
    parser.add_argument("--models", default="models", help="folder holding the committed CORNER/drivers.json")
    parser.add_argument("--lib", default="lib", help="folder holding the committed CORNER/iffy_lpflow_CORNER.lib")
    parser.add_argument("--cases", default=str(tree.DEFAULT_FOLDER), help="tree case folder")
    parser.add_argument("--set", default="gate", choices=sorted(SAMPLES), help="tree set; default gate")
    parser.add_argument("--all", action="store_true", help="every tree of the set, not its fixed sample")
    parser.add_argument("--run-dir", default=None, help="run folder; default $SIGNOFF_DIR/trees or build/runs")
    parser.add_argument("--pending", default="signoff/pending", help="open list, whose rows leave arcs out")
    parser.add_argument("--hold", action="append", default=[],
                        help="ARC/CORNER/SLEWps/EDGE/TREE, a pi case held to its limit whatever the open list "
                             "leaves out, run at its own corner; repeated")
    args = parser.parse_args(argv)
    if not args.corner:
        print("trees: no corner: give --corner or set SIGNOFF_CORNER", file=sys.stderr)
        return 2
    name = netlist.full_name(args.cell)
    short = name.removeprefix(netlist.PREFIX)
    run_dir = Path(args.run_dir or (Path(os.environ["SIGNOFF_DIR"]) / "trees" if os.environ.get("SIGNOFF_DIR")
                                    else Path("build/runs/trees") / args.corner / short))

    try:
        corner = kit.corner(args.corner)
        data = driver.load(Path(args.models) / corner.name / "drivers.json", corner.name)
        spec, found = cell_tables(data, name)
        left = left_out(pending.read(args.pending), short, corner.name, [arc.name for arc in spec.arcs])
        threshold = kit.thresholds(kit.shipped_liberty("tt"))
        liberty = Path(args.lib) / corner.name / f"iffy_lpflow_{corner.name}.lib"
        capacitance = playback.sink_capacitance(liberty, tree.SINK_CELLS, cell_tree.SINK_LOAD)
        paths = netlist.write([name, *tree.SINK_CELLS], run_dir / "netlists")
        every_hold = [parse_held(text, args.set) for text in args.hold]
        listed = held_left_out(pending.read(args.pending), short, every_hold, args.set)
        holds = [case for case in every_hold if case.corner == corner.name]
        unknown = sorted({case.arc for case in holds} - {arc.name for arc in spec.arcs})
        if unknown:
            raise WindowError(f"held case of {short}: no arc {', '.join(unknown)}")
        seeds = None if args.all else sorted({*SAMPLES[args.set], *step_trees(args.set),
                                              *(case.seed for case in holds)})
        cases = cell_tree.load_cases(args.set, seeds, args.cases)
        fine = cell_tree.load_cases(args.set, step_trees(args.set), args.cases)
        jobs = []
        for arc in spec.arcs:
            setup = characterise.Setup(spec, arc, corner, netlist.extract(name), paths[name], threshold, run_dir)
            jobs.append((setup, cases, paths, found[arc.name], data["sinks"], found[arc.name]["margin"],
                         run_dir / arc.name, fine, capacitance, liberty))
        with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), ngspice.workers() // 2))) as executor:
            results = list(executor.map(lambda job: run_arc(*job), jobs))
    except (WindowError, cell_tree.CellTreeError, driver.DriverError, reduce.ReduceError, bounds.BoundsError,
            tree.TreeError, kit.KitError, netlist.NetlistError, deck.DeckError, ngspice.SimulationError,
            playback.PlaybackError, sta.StaError, spef.SpefError, pending.PendingError, KeyError) as error:
        print(f"trees: {error}", file=sys.stderr)
        return 1

    try:
        figures = summary(results)
        kept = gated(spec.arcs, results, left, covered(args.set, args.all))
        held, listed_errors, listed_met = held_figures(holds, listed, spec.arcs, results, threshold, name)
        write_errors(run_dir / "errors.json", spec.name, corner.name, spec.arcs, results, threshold)
    except (WindowError, playback.PlaybackError, sta.StaError, OSError) as error:
        print(f"trees: {error}", file=sys.stderr)
        return 1
    worst, negative = figures["worst"], figures["negative_delays"]
    step, step_where = figures["step"]
    print(f"excursion_pct_vdd = {max(worst.pct_vdd, 0.0):.4f}")
    if figures["width_pct"] is not None:
        print(f"width_pct = {figures['width_pct']:.4f}")
    print(f"overshoot_pct_vdd = {figures['overshoot_pct_vdd']:.4f}")
    print(f"tmax_check_ratio = {step:.4f}")
    outside = figures["sta"][sta.GATED]["outside"]
    print(f"sta_outside_window = {outside}")
    for label, figure in (("sta", "sta_error_ratio"), ("pi", "pi_error_ratio"), ("driver", "driver_error_ratio")):
        if kept[label] is not None:
            print(f"{figure} = {kept[label].ratio:.4f}")
    if held is not None:
        print(f"pi_held_ratio = {held.ratio:.4f}")
    if every_hold:
        print(f"pi_held_listed_met = {len(listed_met)}")
    for calculator in sta.CALCULATORS:
        if calculator != sta.GATED:
            print(f"sta_{calculator}_error_ratio = {figures['sta'][calculator]['worst'].ratio:.4f}")
    for calculator in sta.CALCULATORS:
        print(f"sta_{calculator}_slew_worst_pct = {figures['sta'][calculator]['slew_worst_pct']:.4f}")
    if figures["elmore"] is not None:
        print(f"elmore_worst_pct = {figures['elmore']['worst_pct']:.4f}")
        print(f"elmore_median_pct = {figures['elmore']['median_pct']:.4f}")
    cell, arc, slew, case, node, edge, level = worst.where
    side = "outside" if worst.pct_vdd > 0.0 else "inside"
    print(f"worst crossing: {short} {arc} at slew {slew * 1e12:.4g} ps, {case} node {node} {edge} "
          f"{level:.0%} level, {abs(worst.seconds) * 1e12:.4g} ps and {abs(worst.pct_vdd):.4g} % of VDD {side} "
          f"its window")
    for label in GATED_MODELS:
        if kept[label] is None:
            print(f"{label}: the open list leaves every arc of {short} out at {corner.name}")
            continue
        error = kept[label]
        if label == "sta":
            _, arc, slew, case, node, edge = error.where
            print(f"worst sta: {short} {arc} at slew {slew * 1e12:.4g} ps, {case} node {node} {edge} "
                  f"{error.found * 1e12:.4g} ps against {error.reference * 1e12:.4g} ps, window "
                  f"{error.earliest * 1e12:.4g} to {error.latest * 1e12:.4g} ps")
        else:
            _, arc, slew, case, edge, quantity = error.where
            print(f"worst {label}: {short} {arc} at slew {slew * 1e12:.4g} ps, {case} root {edge} {quantity} "
                  f"{error.found * 1e12:.4g} ps against {error.reference * 1e12:.4g} ps")
    for label, error in [("worst held pi case", held)] + [("held pi case on the open list", item)
                                                          for item in listed_errors]:
        if error is None:
            continue
        _, arc, slew, case, edge, quantity = error.where
        print(f"{label}: {short} {arc} at slew {slew * 1e12:.4g} ps, {case} root {edge} {quantity} "
              f"{error.found * 1e12:.4g} ps against {error.reference * 1e12:.4g} ps, ratio {error.ratio:.4g}"
              + ("; it meets its limit, so take its row off" if error in listed_met else ""))
    for arc, result in zip(spec.arcs, results):
        out = [label for label in GATED_MODELS if arc.name in left[label]]
        print(f"arc {arc.name}: margin {found[arc.name]['margin'] * 1e12:.4g} ps, worst "
              f"{result['worst'].pct_vdd:.4g} % of VDD, {len(result['widths'])} sink windows, "
              f"pi {result['pi'].ratio:.4g}, driver {result['driver'].ratio:.4g}, "
              f"sta {arc_ratio(result, 'sta'):.4g}" + (f", left out of {' and '.join(out)}" if out else ""))
    if figures["elmore_left_out"]:
        print(f"elmore: {figures['elmore_left_out']} sink crossings at 50 % came before the input's, and have "
              f"no share of a delay")
    if negative:
        print(f"width: {negative} sink crossings at 50 % came before the input's, and have no share of a delay")
    # A missed time-step check is a figure that the tmax_check rows judge, so that a fault
    # that moves it still leaves the bench's other figures for signoff to read.
    if step > 1.0:
        print(f"tmax check: sink crossing of {step_where} moves by {step:.3g} times its allowance "
              f"between tmax and tmax / 4")
    return 0
