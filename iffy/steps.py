# ------------------------------------------------------------------------------
#  steps.py    step bench for the RC tree bounds
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from iffy import bounds, deck, ngspice, raw, tree

# ------------------------------------------------------------------------------
#  Bench settings
# ------------------------------------------------------------------------------

# Keep the source resistor at or below 100 ohm. Behind a much larger one the
# driver dominates every T_Di, and a T_Di summed with R_kk slips under 0.5 %.
TEMPLATE            = "step_tree.sp"
VDD                 = 1.8
SOURCE_RESISTANCE   = 50.0
STOP_PER_T_P        = 10.0
TMAX_PER_T_R        = 0.1
FINE_TMAX_DIVISOR   = 4
CROSSING_LEVEL      = 0.5
CONVERGENCE_PCT     = 0.25
CONVERGENCE_PS      = 0.25
SETTLED_PCT_VDD     = 1.0
DEFAULT_RUN_DIR     = Path("build/runs/steps")

# A single section has T_D = T_R = T_P at its node, so both bounds equal the
# exact response and any ramp or delay in the deck's step shows up in full.
SINGLE_SECTION = """\
* single RC section beside the step trees
* sink n1 sky130_fd_sc_hd__inv_1
.subckt iffy_single_rc root n1
R1 root n1 100
C1 n1 0 10f
.ends
"""


class StepsError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    path: Path
    graph: object
    constants: bounds.Constants
    vectors: dict


@dataclass(frozen=True)
class Excursion:
    pct_vdd: float
    margin_pct_vdd: float
    case: str
    node: str
    time: float


# ------------------------------------------------------------------------------
#  Cases and deck
# ------------------------------------------------------------------------------

def vector_names(graph, prefix):
    """Raw vector of every node: ports by their outside net, others by path."""
    outside = {tree.ROOT: f"{prefix}_root"}
    outside.update({node: f"{prefix}_{node}" for node, _ in graph.graph["sinks"]})
    return {node: f"v({outside[node]})" if node in outside else f"v(x{prefix}.{node})"
            for node in graph.nodes}


def load_case(path):
    graph = tree.read(path)
    constants = bounds.constants(graph, SOURCE_RESISTANCE)
    return Case(path.stem, path.resolve(), graph, constants, vector_names(graph, path.stem))


def load_cases(folder, run_dir):
    single = Path(run_dir) / "single_rc.sp"
    single.parent.mkdir(parents=True, exist_ok=True)
    single.write_text(SINGLE_SECTION)
    return [load_case(path) for path in tree.set_files("step", folder)] + [load_case(single)]


def timing(cases):
    stop = STOP_PER_T_P * max(case.constants.t_p for case in cases)
    tmax = TMAX_PER_T_R * min(min(case.constants.t_r.values()) for case in cases)
    return stop, tmax


def render(cases, tmax, stop, raw_name):
    includes, instances, initial, vectors = [], [], [], []
    for case in cases:
        graph = case.graph
        ports = [f"{case.name}_root"] + [f"{case.name}_{node}" for node, _ in graph.graph["sinks"]]
        includes.append(f".include {case.path}")
        instances.append(f"Rsource_{case.name} supply {ports[0]} {deck.spice_number(SOURCE_RESISTANCE)}")
        instances.append(f"X{case.name} {' '.join(ports)} {graph.graph['name']}")
        nodes = [case.vectors[node] for node in graph.nodes if node != tree.ROOT]
        initial.append(".ic " + " ".join(f"{name}=0" for name in nodes))
        vectors += [case.vectors[node] for node in graph.nodes]
    return deck.render(
        TEMPLATE,
        vdd=deck.spice_number(VDD),
        includes="\n".join(includes),
        instances="\n".join(instances),
        initial="\n".join(initial),
        tmax=deck.spice_number(tmax),
        stop=deck.spice_number(stop),
        raw=raw_name,
        vectors=" ".join(vectors),
    )


# ------------------------------------------------------------------------------
#  Judges
# ------------------------------------------------------------------------------

def excursion(time, traces, cases, vdd):
    """Worst distance of any sample outside its node's bounds, in % of VDD.

    The figure is clipped at zero. The margin keeps the sign, so the
    closest node is named even when every sample lies inside.
    """
    time = np.asarray(time, dtype=float)
    worst = None
    for case in cases:
        for node, name in case.vectors.items():
            if node not in case.constants.elmore:
                continue
            if name not in traces:
                raise StepsError(f"no trace {name} for {case.name} node {node}")
            voltage = np.asarray(traces[name], dtype=float) / vdd
            if voltage.shape != time.shape or not np.all(np.isfinite(voltage)):
                raise StepsError(f"trace {name} of {case.name} is not a finite waveform on the time axis")
            bound = case.constants.bound(node)
            outside = 100.0 * np.maximum(bound.lower(time) - voltage, voltage - bound.upper(time))
            index = int(np.argmax(outside))
            if worst is None or outside[index] > worst.margin_pct_vdd:
                worst = Excursion(max(float(outside[index]), 0.0), float(outside[index]),
                                  case.name, node, float(time[index]))
    if worst is None:
        raise StepsError("no node to judge")
    return worst


def crossing(time, voltage, level):
    """Time of the single rising crossing of a level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(voltage, dtype=float) >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if above[0] or changes.size != 1:
        raise StepsError(f"waveform crosses {level:.6g} V {changes.size} times "
                         f"and starts {'above' if above[0] else 'below'} it")
    i = int(changes[0])
    v0, v1 = voltage[i], voltage[i + 1]
    return float(time[i] + (level - v0) * (time[i + 1] - time[i]) / (v1 - v0))


def sink_crossings(time, traces, cases, vdd):
    times = {}
    for case in cases:
        for node, _ in case.graph.graph["sinks"]:
            name = case.vectors[node]
            if name not in traces:
                raise StepsError(f"no trace {name} for sink {node} of {case.name}")
            try:
                times[(case.name, node)] = crossing(time, traces[name], CROSSING_LEVEL * vdd)
            except StepsError as error:
                raise StepsError(f"{case.name} sink {node}: {error}") from error
    return times


def convergence(coarse, fine):
    """Worst crossing difference between two tmax runs and its limit ratio."""
    if coarse.keys() != fine.keys() or not coarse:
        raise StepsError("the two runs do not hold the same sinks")
    worst_difference, worst_ratio, worst_key = 0.0, 0.0, None
    for key, reference in fine.items():
        difference = abs(coarse[key] - reference)
        limit = max(CONVERGENCE_PCT / 100.0 * abs(reference), CONVERGENCE_PS * 1e-12)
        if worst_key is None or difference / limit > worst_ratio:
            worst_ratio, worst_key = difference / limit, key
        worst_difference = max(worst_difference, difference)
    return worst_difference, worst_ratio, worst_key


def settled(traces, cases, vdd):
    for case in cases:
        for node, name in case.vectors.items():
            final = traces[name][-1]
            if abs(final - vdd) > SETTLED_PCT_VDD / 100.0 * vdd:
                raise StepsError(f"{case.name} node {node} ends at {final:.6g} V, "
                                 f"not within {SETTLED_PCT_VDD} % of {vdd} V")


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def read_run(path, cases):
    names = ["time"] + [name for case in cases for name in case.vectors.values()]
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"raw file missing: {path}")
    traces = raw.read(path, names)
    return traces["time"], traces


def simulate(cases, run_dir, tmax, stop, label):
    raw_name = f"steps_{label}.raw"
    text = render(cases, tmax, stop, raw_name)
    paths = ngspice.run(text, Path(run_dir) / label, [(raw_name, stop)])
    if len(paths) != 1:
        raise StepsError(f"{label} run returned {len(paths)} raw files, not one")
    time, traces = read_run(paths[0], cases)
    paths[0].unlink()
    return time, traces


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iffy steps",
                                     description="Step bench of the RC tree bounds.")
    parser.add_argument("--cases", default=str(tree.DEFAULT_FOLDER), help="tree case folder")
    # under signoff every run has its own folder
    run_dir = Path(os.environ["SIGNOFF_DIR"]) / "steps" if os.environ.get("SIGNOFF_DIR") else DEFAULT_RUN_DIR
    parser.add_argument("--run-dir", default=str(run_dir), help="run folder")
    args = parser.parse_args(argv)

    try:
        cases = load_cases(args.cases, args.run_dir)
        stop, tmax = timing(cases)

        # two tmax settings
        results = {}
        for label, step in (("coarse", tmax), ("fine", tmax / FINE_TMAX_DIVISOR)):
            time, traces = simulate(cases, args.run_dir, step, stop, label)
            settled(traces, cases, VDD)
            results[label] = (excursion(time, traces, cases, VDD),
                              sink_crossings(time, traces, cases, VDD))

        # figures
        label = max(results, key=lambda name: results[name][0].margin_pct_vdd)
        worst = results[label][0]
        difference, ratio, key = convergence(results["coarse"][1], results["fine"][1])
    except (StepsError, tree.TreeError, bounds.BoundsError, deck.DeckError,
            ngspice.SimulationError, raw.RawError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    print(f"excursion_pct_vdd = {worst.pct_vdd:.4f}")
    print(f"tmax_check_ps = {difference * 1e12:.4f}")
    side = "outside" if worst.margin_pct_vdd > 0.0 else "inside"
    print(f"worst tree: {worst.case} node {worst.node} at {worst.time * 1e12:.4g} ps "
          f"of the {label} run, {abs(worst.margin_pct_vdd):.4g} % of VDD {side} its bounds")
    print(f"tmax: {tmax * 1e12:.4g} ps and {tmax / FINE_TMAX_DIVISOR * 1e12:.4g} ps, "
          f"stop {stop * 1e12:.4g} ps")
    if ratio > 1.0:
        print(f"steps: 50 % crossing of {key[0]} sink {key[1]} moves by "
              f"{ratio:.3g} times its limit between the two tmax runs", file=sys.stderr)
        return 1
    return 0
