# ------------------------------------------------------------------------------
#  driver.py    Thevenin ramp driver tables fitted to crossings
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from iffy import measure, table

EDGES          = ("rise", "fall")
FIT_STEPS      = 200
FIT_TOLERANCE  = 1e-12
SOLVE_STEPS    = 200
SOLVE_TOLERANCE = 1e-15
LEVEL_TOLERANCE = 1e-15
FIGURES        = ("t0", "dt", "r_d", "residual")


class DriverError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Ramp through R into C
# ------------------------------------------------------------------------------

def ramp_response(u, dt, tau):
    """Normalised voltage on C behind R (tau = R C) at time u after a 0 to 1 ramp of duration dt starts."""
    if dt == 0.0:
        return step_response(u, tau)
    return (ramp_integral(u, tau) - ramp_integral(u - dt, tau)) / dt


def step_response(u, tau):
    return -math.expm1(-u / tau) if u > 0.0 else 0.0


def ramp_integral(u, tau):
    return u + tau * math.expm1(-u / tau) if u > 0.0 else 0.0


def ramp_crossing(level, dt, tau):
    """Time after the ramp's start at which the response reaches a level, by safeguarded Newton."""
    if not 0.0 < level < 1.0:
        raise DriverError(f"level {level} does not lie strictly between 0 and 1")
    low, high = 0.0, dt - tau * math.log1p(-level)
    guess = 0.5 * (low + high)
    for _ in range(SOLVE_STEPS):
        value = ramp_response(guess, dt, tau) - level
        if abs(value) <= LEVEL_TOLERANCE:
            return guess
        if value > 0.0:
            high = guess
        else:
            low = guess
        if high - low <= SOLVE_TOLERANCE * high:
            return 0.5 * (low + high)
        if dt > 0.0:
            slope = (step_response(guess, tau) - step_response(guess - dt, tau)) / dt
        else:
            slope = math.exp(-guess / tau) / tau
        step = guess - value / slope if slope > 0.0 else low
        guess = step if low < step < high else 0.5 * (low + high)
    raise DriverError(f"no crossing of {level} found in {SOLVE_STEPS} steps for dt {dt:.4g} s and tau {tau:.4g} s")


def model_crossings(t0, dt, r_d, load, shares=measure.DRIVER_LEVELS):
    tau = r_d * load
    return np.array([t0 + ramp_crossing(share, dt, tau) for share in shares])


# ------------------------------------------------------------------------------
#  Fit
# ------------------------------------------------------------------------------

def check_crossings(crossings, where=""):
    times = np.asarray(crossings, dtype=float)
    if times.shape != (len(measure.DRIVER_LEVELS),) or not np.all(np.isfinite(times)):
        raise DriverError(f"{where}: crossings {crossings} are not {len(measure.DRIVER_LEVELS)} finite times")
    if np.any(np.diff(times) <= 0.0):
        raise DriverError(f"{where}: crossings {crossings} at {measure.DRIVER_LEVELS} of the swing are not in order")
    return times


def fit(crossings, load, where=""):
    """Start t0, duration dt and R_d of a ramp behind R_d into load whose crossings at the
    driver levels best match the measured ones, and the worst residual in seconds.

    Levenberg-Marquardt in t0, log dt and log tau keeps both durations positive.
    """
    times = check_crossings(crossings, where)
    if not (math.isfinite(load) and load > 0.0):
        raise DriverError(f"{where}: load {load} is not a positive value")

    # start from half ramp and half RC over the 20 to 80 % span
    span = times[3] - times[1]
    parameters = np.array([0.0, math.log(0.5 * span / 0.6), math.log(0.5 * span / math.log(4.0))])
    parameters[0] = times[2] - ramp_crossing(0.5, math.exp(parameters[1]), math.exp(parameters[2]))

    def residuals(p):
        # a step that takes dt or tau past the range of a float is a step that fails
        try:
            t0, dt, tau = p[0], math.exp(p[1]), math.exp(p[2])
        except OverflowError:
            return np.full(len(times), np.inf)
        return np.array([t0 + ramp_crossing(share, dt, tau) for share in measure.DRIVER_LEVELS]) - times

    damping = 1e-3
    current = residuals(parameters)
    cost = float(current @ current)
    for _ in range(FIT_STEPS):
        jacobian = np.empty((len(times), 3))
        for k in range(3):
            step = 1e-7 * max(abs(parameters[k]), 1.0) if k else 1e-7 * max(span, 1e-15)
            moved = parameters.copy()
            moved[k] += step
            jacobian[:, k] = (residuals(moved) - current) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-300), -gradient)
            trial = parameters + change
            trial_residual = residuals(trial)
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost <= cost:
                damping = max(damping / 10.0, 1e-12)
                break
            damping *= 10.0
            if damping > 1e12:
                break
        if trial_cost > cost:
            break
        improvement = cost - trial_cost
        parameters, current, cost = trial, trial_residual, trial_cost
        if improvement <= FIT_TOLERANCE * max(cost, span * span * 1e-12) and \
                np.max(np.abs(change[1:])) < 1e-10 and abs(change[0]) < 1e-10 * span:
            break

    t0, dt, tau = parameters[0], math.exp(parameters[1]), math.exp(parameters[2])
    return {"t0": float(t0), "dt": float(dt), "r_d": float(tau / load),
            "residual": float(np.max(np.abs(current)))}


def worst(entries):
    """The entry with the greatest residual; the first of a tie."""
    if not entries:
        raise DriverError("no driver points to pick the worst residual from")
    return max(entries, key=lambda entry: entry["residual"])


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def reach_residual(entry, crossings, loads, index):
    """Worst miss of one grid point's driver, at its own load and at the grid loads either
    side of it on the same slew, over the five levels. A window drives a tree whose
    effective capacitance lies between grid loads with each neighbouring point's own
    driver, so the point's residual covers its miss off its own load too."""
    worst = 0.0
    for k in range(max(index - 1, 0), min(index + 2, len(loads))):
        model = model_crossings(entry["t0"], entry["dt"], entry["r_d"], loads[k])
        worst = max(worst, float(np.max(np.abs(model - crossings[k]))))
    return worst


def arc_tables(result, where=""):
    """Driver tables of one characterised arc, both output edges over its grid: a fit at
    each point, whose residual is its reach_residual."""
    tables = {"slews": [float(s) for s in result.slews], "loads": [float(l) for l in result.loads]}
    for edge in EDGES:
        fits = []
        for slew in result.slews:
            named = [f"{where} {edge} at slew {slew:.4g} s and load {load:.4g} F" for load in result.loads]
            crossings = [check_crossings(result.rows[(slew, load)][f"{edge}_crossings"], name)
                         for load, name in zip(result.loads, named)]
            row = [fit(times, load, name) for times, load, name in zip(crossings, result.loads, named)]
            for index, entry in enumerate(row):
                entry["residual"] = reach_residual(entry, crossings, result.loads, index)
            fits.append(row)
        tables[edge] = {figure: [[entry[figure] for entry in row] for row in fits] for figure in FIGURES}
    return tables


def number(value):
    return float(f"{value:.7g}")


def rounded(tables):
    out = {"slews": [number(s) for s in tables["slews"]], "loads": [number(l) for l in tables["loads"]]}
    for edge in EDGES:
        out[edge] = {figure: [[number(v) for v in row] for row in tables[edge][figure]] for figure in FIGURES}
    out["margin"] = number(tables["margin"])
    return out


def write(path, corner, arcs, generator, sinks):
    """models/CORNER/drivers.json: the sink pins' capacitance brackets, then cell, arc, the tables
    of both edges and the arc's window margin."""
    data = {"generator": generator, "corner": corner, "levels": list(measure.DRIVER_LEVELS),
            "units": {"time": "s", "resistance": "ohm", "load": "F", "capacitance": "F"},
            "sinks": {cell: {edge: [number(v) for v in sinks[cell][edge]] for edge in EDGES}
                      for cell in sorted(sinks)},
            "cells": {cell: {arc: rounded(tables) for arc, tables in sorted(entries.items())}
                      for cell, entries in sorted(arcs.items())}}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def axis(values, name, where):
    """A table index: at least two finite, positive values, strictly increasing."""
    try:
        points = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        points = np.full(1, np.nan)
    if points.ndim != 1 or points.size < 2 or not np.all(np.isfinite(points)) or np.any(points <= 0.0):
        raise DriverError(f"{where} {name} {values!r} are not two or more finite positive values")
    if np.any(np.diff(points) <= 0.0):
        raise DriverError(f"{where} {name} {values!r} are not strictly increasing")
    return points


def load(path, corner):
    """Read and check the drivers.json of one corner; every table must match its axes and hold
    finite values."""
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"{path}: no driver tables")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DriverError(f"{path}: not JSON: {error}") from error
    if not isinstance(data, dict):
        raise DriverError(f"{path}: not a JSON object")
    for key in ("corner", "levels", "cells", "sinks"):
        if key not in data:
            raise DriverError(f"{path}: no {key!r}")
    if data["corner"] != corner:
        raise DriverError(f"{path}: tables of corner {data['corner']!r}, not {corner!r}")
    if not isinstance(data["levels"], list) or tuple(data["levels"]) != measure.DRIVER_LEVELS:
        raise DriverError(f"{path}: levels {data['levels']} are not {list(measure.DRIVER_LEVELS)}")
    if not isinstance(data["sinks"], dict):
        raise DriverError(f"{path}: sinks are not a table of cells")
    for cell, edges in data["sinks"].items():
        for edge in EDGES:
            pair = edges.get(edge) if isinstance(edges, dict) else None
            if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(v, (int, float)) for v in pair)
                    and all(math.isfinite(v) and v > 0.0 for v in pair) and pair[0] <= pair[1]):
                raise DriverError(f"{path}: sink {cell} {edge} capacitance {pair!r} is not a bracket of two "
                                  f"positive values, least first")
    if not isinstance(data["cells"], dict) or \
            not all(isinstance(arcs, dict) and all(isinstance(tables, dict) for tables in arcs.values())
                    for arcs in data["cells"].values()):
        raise DriverError(f"{path}: cells are not a table of cells, arcs and their tables")

    for cell, arcs in data["cells"].items():
        for arc, tables in arcs.items():
            where = f"{path}: {cell} {arc}"
            margin = tables.get("margin")
            if not (isinstance(margin, (int, float)) and math.isfinite(margin) and margin >= 0.0):
                raise DriverError(f"{where} window margin {margin!r} is not a finite value >= 0")
            shape = (axis(tables.get("slews"), "slews", where).size, axis(tables.get("loads"), "loads", where).size)
            for edge in EDGES:
                figures = tables.get(edge)
                for figure in FIGURES:
                    try:
                        values = np.asarray(figures.get(figure, []), dtype=float)
                    except (AttributeError, TypeError, ValueError):
                        values = np.full(1, np.nan)
                    if values.shape != shape or not np.all(np.isfinite(values)):
                        raise DriverError(f"{where} {edge} {figure} is not a finite {shape[0]} by {shape[1]} table")
                    if figure in ("dt", "r_d") and np.any(values <= 0.0):
                        raise DriverError(f"{where} {edge} {figure} holds a value that is not positive")

                    # a residual is the size of a miss, so it is never below zero
                    if figure == "residual" and np.any(values < 0.0):
                        raise DriverError(f"{where} {edge} residual holds a negative value")
    return data


def lookup(tables, edge, slew, load):
    """(t0, dt, r_d) of one edge, each looked up bilinearly in slew and load."""
    if edge not in EDGES:
        raise DriverError(f"edge must be rise or fall, not {edge!r}")
    return tuple(table.bilinear(tables["slews"], tables["loads"], tables[edge][figure], slew, load)
                 for figure in ("t0", "dt", "r_d"))


def at_load(tables, edge, slew_index, load):
    """(t0, dt, r_d) of one edge at a grid slew, each interpolated linearly in load between the
    two grid loads around it. A load off the grid's ends has no neighbours and fails."""
    if edge not in EDGES:
        raise DriverError(f"edge must be rise or fall, not {edge!r}")
    loads = np.asarray(tables["loads"], dtype=float)
    if not (math.isfinite(load) and loads[0] <= load <= loads[-1]):
        raise DriverError(f"load {load:.4g} F lies outside the grid's {loads[0]:.4g} to {loads[-1]:.4g} F")
    j = min(int(np.searchsorted(loads, load, side="right")) - 1, loads.size - 2)
    share = (load - loads[j]) / (loads[j + 1] - loads[j])
    found = []
    for figure in ("t0", "dt", "r_d"):
        row = tables[edge][figure][slew_index]
        found.append(float((1.0 - share) * row[j] + share * row[j + 1]))
    return tuple(found)


def source(tables, edge, slew):
    """The driver of one edge at one slew as a function of load, for the effective capacitance."""
    return lambda load: lookup(tables, edge, slew, load)


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def worst_points(data):
    """Worst residual of every arc and edge, with its slew and load."""
    rows = []
    for cell, arcs in data["cells"].items():
        for arc, tables in arcs.items():
            for edge in EDGES:
                entries = [{"residual": tables[edge]["residual"][i][j], "slew": slew, "load": load}
                           for i, slew in enumerate(tables["slews"]) for j, load in enumerate(tables["loads"])]
                rows.append({"cell": cell, "arc": arc, "edge": edge, **worst(entries)})
    return rows


def report(paths, run):
    """reports/drivers.md from the corners' drivers.json files, paths mapping each corner to its file."""
    lines = ["# Driver fit residuals", "",
             "This report is written by `python -m iffy drivers` from models/CORNER/drivers.json.",
             f"The tables were fitted in {run}.",
             "Each output edge of every grid point is a saturated ramp (start t0, duration dt) behind",
             "R_d into the point's load, fitted by least squares to the output's 10, 20, 50, 80 and 90 %",
             "crossings. The residual is the worst difference between the fitted ramp's and the measured",
             "crossing times at the five levels, on the point's own load and on the grid loads either side",
             "of it at the same slew, where the window also uses the point. It is a figure of the model,",
             "not a limit.", "",
             "The worst residual of every arc, edge and corner is listed below with the grid point where it falls.",
             "",
             "| corner | cell | arc | edge | worst residual (ps) | slew (ns) | load (fF) |",
             "|--------|------|-----|------|---------------------|-----------|-----------|"]
    for corner, path in paths.items():
        data = load(path, corner)
        for row in worst_points(data):
            lines.append(f"| {data['corner']} | {row['cell'].removeprefix('sky130_fd_sc_hd__')} | "
                         f"{row['arc']} | "
                         f"{row['edge']} | {row['residual'] * 1e12:.3f} | {row['slew'] * 1e9:.4g} | "
                         f"{row['load'] * 1e15:.4g} |")
    return "\n".join(lines) + "\n"
