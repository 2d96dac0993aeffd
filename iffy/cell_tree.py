# ------------------------------------------------------------------------------
#  cell_tree.py    one arc of a cell into RC trees with transistor-level sinks
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from iffy import characterise, deck, kit, measure, netlist, ngspice, playback, tree
from iffy.deck import spice_number

TEMPLATE        = "cell_tree.sp"
SINK_LOAD       = 2e-15
STEPS_PER_EDGE  = 25
# ngspice ends a time step on every PWL corner and starts the next one at a
# tenth of the gap, so with corners t apart over the cell's switching the
# longest step was 0.53 t at every slew (reports/budget.md section 4.4).
# Corners TICK_SPREAD times the step bound apart keep every step within it.
TICK_SPREAD     = 1.8
RAMP_TICKS      = 42    # parts of an input ramp, a 25th of its 20 to 80 % span or less
TMAX_CAP        = 10e-12
SETTLE_LEVEL    = 0.99
SETTLE_MARGIN   = 1.5
FINE_DIVISOR    = 4
EDGES           = {True: "rise", False: "fall"}


class CellTreeError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name:  str
    path:  Path
    graph: object

    @property
    def sinks(self):
        return self.graph.graph["sinks"]

    @property
    def nodes(self):
        """The saved nodes: the root, then every sink in the file's order."""
        return [tree.ROOT] + [node for node, _ in self.sinks]

    def net(self, node):
        return f"{self.name}_{node}"


def load_cases(set_name, seeds=None, folder=tree.DEFAULT_FOLDER):
    """Tree cases of a set, or of the given seeds of it, in seed order."""
    paths = tree.set_files(set_name, folder)
    if seeds is not None:
        wanted = {tree.case_path(set_name, seed, folder) for seed in seeds}
        unknown = wanted - set(paths)
        if unknown:
            raise CellTreeError(f"seeds outside the {set_name} set: {', '.join(sorted(map(str, unknown)))}")
        paths = [path for path in paths if path in wanted]
    return [Case(path.stem, path.resolve(), tree.read(path)) for path in paths]


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def ports(cell, nodes):
    """Port list of an instance, each port mapped by nodes or, for a supply, its own rail net."""
    out = []
    for port in cell.ports:
        if port in cell.supplies:
            out.append(port.lower())
        elif port in nodes:
            out.append(nodes[port])
        else:
            raise CellTreeError(f"{cell.name}: port {port} is not connected")
    return " ".join(out)


def pulse_edges(setup):
    """Output edge of each run of a pulse: the first rises when the arc is positive unate."""
    first = "rise" if setup.arc.sense == "positive_unate" else "fall"
    return (first, "fall" if first == "rise" else "rise")


def pi_net(setup, case, edge):
    """Output net of the cell instance that drives a case's pi load on one edge. A pulse runs
    each edge alone, so one instance serves both, its load switched with the deck parameter
    initial. The latch's enable sequence moves both edges in one run, so each has its own."""
    if setup.arc.stimulus == "pulse":
        return f"{case.name}_pi"
    return f"{case.name}_pi_{edge}"


def pi_params(case, loads):
    """The deck parameters of a case's pi loads at one point, loads holding the
    playback.SplitPi of each edge, by name."""
    return {name: value for edge, pi in loads.items()
            for name, value in playback.param_values(f"{case.name}_{edge}", pi, edge == "rise").items()}


def pi_elements(setup, case, loads):
    """Nets and element lines of a case's pi loads, loads holding the playback.SplitPi of each
    edge at the first point, each capacitor's break at the sink pins' input threshold for the
    edge. The values are deck parameters (pi_params), which every point sets."""
    vdd = setup.corner.vdd
    levels = {"rise": setup.threshold.input_rise * vdd, "fall": setup.threshold.input_fall * vdd}
    names = {edge: playback.param_names(f"{case.name}_{edge}") for edge in loads}
    declared = playback.param_lines(pi_params(case, loads))
    if setup.arc.stimulus != "pulse":
        nets = {edge: pi_net(setup, case, edge) for edge in loads}
        return [(nets[edge], (declared if k == 0 else [])
                 + playback.split_lines(f"{case.name}_{edge}", nets[edge], names[edge], spice_number(levels[edge])))
                for k, edge in enumerate(loads)]
    # one instance serves both runs of a pulse, each value switched with the parameter initial
    first, second = pulse_edges(setup)
    values = {key: f"{names[first][key]}+initial*({names[second][key]}-{names[first][key]})"
              for key in playback.PI_KEYS}
    a, b = spice_number(levels[first]), spice_number(levels[second])
    net = pi_net(setup, case, None)
    return [(net, declared + playback.split_lines(case.name, net, values, f"{a}+initial*({b}-{a})"))]


def ramp_starts(stimulus):
    """Where each ramp of the related input starts, as deck expressions."""
    if stimulus == "pulse":
        return ("t0", "t0+ramp+width")
    if stimulus == "enable":
        return characterise.ENABLE_RISES
    raise CellTreeError(f"unknown stimulus {stimulus!r}")


def ticks(setup, count, divisor=1):
    """Two sources on nodes of their own whose PWL corners cut the run where the cell moves:
    RAMP_TICKS times divisor equal parts of each ramp of the related input, and count + 1
    corners the deck parameter tick apart from the deck parameter lead after each ramp's
    start, over the cell's own switching. ngspice ends a time step on every corner, so the
    input ramp and the cell's switching take the steps their quickest edges need while the
    rest of the run takes the tree's (Schedule)."""
    for name, value in (("tick count", count), ("divisor", divisor)):
        if not (isinstance(value, int) and value >= 1):
            raise CellTreeError(f"{name} {value!r} is not a whole number of at least 1")
    parts = RAMP_TICKS * divisor
    starts = ramp_starts(setup.arc.stimulus)
    ramp = [(0, 0)] + [(f"'{start}+{k}*ramp/{parts}'", 0) for start in starts for k in range(parts + 1)]
    switch = [(0, 0)] + [(f"'{start}+lead+{k}*tick'", 0) for start in starts for k in range(count + 1)]
    return "\n".join(["vtick_ramp tick_ramp 0 " + characterise.pwl(ramp),
                      "vtick_cell tick_cell 0 " + characterise.pwl(switch)])


def render(setup, cases, paths, count=1, divisor=1, pi_loads=None):
    """The arc's tree deck: every case behind its own cell instance, on the arc's stimulus,
    with ticks(setup, count, divisor). pi_loads maps a case's name to the playback.SplitPi of
    each output edge at the first point, which a cell instance of its own drives beside the
    case."""
    sink_names = sorted({cell for case in cases for _, cell in case.sinks})
    sink_cells = {name: netlist.extract(name) for name in sink_names}
    missing = [name for name in [setup.netlist.name, *sink_names] if name not in paths]
    if missing:
        raise CellTreeError(f"no netlist file for {', '.join(missing)}")

    driven = characterise.driven_pins(setup)
    pins = {setup.arc.related: "in", **{pin: f"side_{pin.lower()}" for pin in driven}}
    instances, saves = [], ["v(in)"]
    for case in cases:
        dut = ports(setup.netlist, {**pins, setup.arc.output: case.net(tree.ROOT)})
        instances.append(f"xdut_{case.name} {dut} {setup.netlist.name}")
        instances.append(f"x{case.name} {' '.join(case.net(node) for node in case.nodes)} "
                         f"{case.graph.graph['name']}")
        for node, cell in case.sinks:
            sink = sink_cells[cell]
            output = next(port for port in sink.signals if port != "A")
            instances.append(f"xsink_{case.name}_{node} "
                             f"{ports(sink, {'A': case.net(node), output: case.net(node) + '_y'})} {cell}")
            instances.append(f"cy_{case.name}_{node} {case.net(node)}_y 0 {spice_number(SINK_LOAD)}")
        saves += [f"v({case.net(node)})" for node in case.nodes]
        if case.name in (pi_loads or {}):
            for net, lines in pi_elements(setup, case, pi_loads[case.name]):
                dut = ports(setup.netlist, {**pins, setup.arc.output: net})
                instances.append(f"xdut_{net} {dut} {setup.netlist.name}")
                instances += lines
                saves.append(f"v({net})")

    corner = setup.corner
    placeholder = characterise.PLACEHOLDER
    return deck.render(
        TEMPLATE,
        cell=setup.netlist.name, related=setup.arc.related, output=setup.arc.output, corner=corner.name,
        models=kit.model_section(corner.process),
        netlists="\n".join(f'.include "{Path(paths[name]).resolve()}"'
                           for name in dict.fromkeys([setup.netlist.name, *sink_names])),
        trees="\n".join(f'.include "{case.path}"' for case in cases),
        temp=spice_number(corner.temp), vdd=spice_number(corner.vdd),
        t0=spice_number(characterise.START_TIME), edge=spice_number(characterise.SET_RAMP),
        ramp=spice_number(placeholder["ramp"]), width=spice_number(placeholder["width"]),
        lead=0, tick=spice_number(placeholder["ramp"]),
        supplies=characterise.supply_lines(setup.netlist, *sink_cells.values()),
        inputs=characterise.input_lines(setup) + "\n" + ticks(setup, count, divisor),
        instances="\n".join(instances), saves=" ".join(saves),
        **characterise.SIMULATOR)


# ------------------------------------------------------------------------------
#  Points
# ------------------------------------------------------------------------------

def tree_step(fast):
    """Time step of a tree whose quickest expected edge takes fast: a STEPS_PER_EDGE-th of
    it, at most TMAX_CAP, rounded down to TMAX_CAP over a power of two. The rounding puts
    trees of like weight on one step, so they can share a session."""
    if not (math.isfinite(fast) and fast > 0.0):
        raise CellTreeError(f"expected transition {fast} s is not a positive time")
    halvings = max(0, math.ceil(math.log2(TMAX_CAP * STEPS_PER_EDGE / fast) - 1e-9))
    return TMAX_CAP / 2 ** halvings


def make_point(setup, name, slew, step, settle, lead, tick, tmax_divisor=1):
    """One slew of the arc at the time step given, its cell ticks tick apart from lead after
    each input ramp's start; settle is the time after an input ramp's start by which every
    node has settled."""
    if not (step > 0.0 and settle > 0.0 and tick > 0.0 and lead >= 0.0):
        raise CellTreeError(f"{name}: time step {step} s, tick {tick} s and settling time {settle} s "
                            f"must be positive and lead {lead} s not negative")
    ramp = setup.threshold.full_ramp(slew)
    width = SETTLE_MARGIN * settle + characterise.START_TIME
    first_rising = setup.arc.sense == "positive_unate"
    parts = characterise.windows(setup.arc.stimulus, ramp, width, first_rising)
    runs, stop, quiet = characterise.runs_of(setup.arc.stimulus, parts, width)
    return ngspice.Point(name, stop, dict(
        slew=slew, ramp=ramp, width=width, quiet=quiet, tmax=step / tmax_divisor, lead=lead,
        tick=tick / tmax_divisor, vdd=setup.corner.vdd, windows=parts, threshold=setup.threshold), runs)


def control_block(points):
    """Each point's deck parameters, its pi loads' among them, then its runs."""
    lines = []
    for point in points:
        lines += [f"alterparam {name}={spice_number(value)}" for name, value in point.params.get("pi", {}).items()]
        lines += characterise.control_block([point], names=("ramp", "width", "lead", "tick"))
    return lines


def reducer(cases, pi_nets=None):
    """Reduce one point's raw file to its crossings, read through the one edge reader, and
    the crossings of each pi load on its own edge; pi_nets maps (case, edge) to the net."""

    def reduce(point, traces):
        p = point.params
        vdd, threshold = p["vdd"], p["threshold"]
        time, vin = traces["time"], traces["v(in)"]
        moving = [window for window in p["windows"] if window.moves]
        spans = characterise.edge_spans(p["windows"], time[-1])

        # input 50 % crossing of each output edge's window
        t_in = {}
        for window in moving:
            level = (threshold.input_rise if window.input_rising else threshold.input_fall) * vdd
            t_in[window.output_high] = measure.crossing(time, vin, level, window.input_rising,
                                                        window.start, min(window.stop, time[-1]))

        def settled_trace(net, what):
            """The trace of a net, which must lie within 1 % of its rail at the end of every window."""
            name = f"v({net})"
            if name not in traces:
                raise CellTreeError(f"no trace {name} for {what}")
            signal = traces[name]
            for window in p["windows"]:
                rail = vdd if window.output_high else 0.0
                ok, value = measure.settled(time, signal, rail, vdd, min(window.stop, time[-1]))
                if not ok:
                    raise CellTreeError(f"{what} at {value:.4g} V at the end of a window, "
                                        f"not within 1 % of {rail:.4g} V")
            return signal

        crossings, overshoot = {}, 0.0
        for case in cases:
            for node in case.nodes:
                signal = settled_trace(case.net(node), f"{case.name} node {node}")
                for rising in spans:
                    try:
                        times = measure.levels(time, signal, rising, vdd, spans)
                    except measure.MeasureError as error:
                        raise CellTreeError(f"{case.name} node {node} {EDGES[rising]}: {error}") from None
                    crossings[(case.name, node, EDGES[rising])] = [when - t_in[rising] for when in times]
                overshoot = max(overshoot, float(np.max(signal)) - vdd, -float(np.min(signal)))

        pi = {}
        for (case, edge), net in (pi_nets or {}).items():
            rising = edge == "rise"
            signal = settled_trace(net, f"the pi load of {case}")
            try:
                times = measure.levels(time, signal, rising, vdd, spans)
            except measure.MeasureError as error:
                raise CellTreeError(f"{case} pi load {edge}: {error}") from None
            pi[(case, edge)] = [when - t_in[rising] for when in times]
        row = {"slew": p["slew"], "crossings": crossings, "overshoot_pct_vdd": 100.0 * overshoot / vdd}
        if pi_nets:
            row["pi"] = pi
        return row

    return reduce


@dataclass(frozen=True)
class Schedule:
    """One slew of one tree. fast is the tree's quickest expected edge, for its time step, and
    settle the time after the input ramp's start by which every node has settled. The cell
    switches from begin to end after the ramp's start, where its quickest edge takes quick,
    for the ticks."""
    slew:   float
    fast:   float
    settle: float
    quick:  float
    begin:  float
    end:    float


def groups(cases, plan):
    """Cases by their time steps at every slew, the coarsest steps first. plan maps each case's
    name to its Schedule at each slew of the arc."""
    found = {}
    for case in cases:
        if case.name not in plan:
            raise CellTreeError(f"no plan for {case.name}")
        steps = tuple(tree_step(entry.fast) for entry in plan[case.name])
        found.setdefault(steps, []).append(case)
    return sorted(found.items(), key=lambda item: item[0], reverse=True)


def tick_spacing(quick):
    """Spacing of the cell ticks where the cell's quickest edge takes quick: TICK_SPREAD times
    the step bound, a STEPS_PER_EDGE-th of that edge."""
    return TICK_SPREAD * quick / STEPS_PER_EDGE


def tick_count(entries, tmax_divisor=1):
    """Cell ticks a deck needs after each input ramp's start, each TICK_SPREAD times a
    STEPS_PER_EDGE-th of the cell's quickest edge apart (tick_spacing), to cover its
    switching at every slew of entries."""
    count = max(math.ceil((entry.end - entry.begin) / tick_spacing(entry.quick) - 1e-9)
                for entry in entries)
    return max(1, count) * tmax_divisor


def run(setup, cases, paths, plan, run_dir, tmax_divisor=1, times=None, loads=None):
    """Run the arc into every case at each slew of the plan. Cases whose time steps agree at
    every slew share one ngspice session; no case takes its step from another. A list given
    as times takes each point with its time axis, for the checks of the steps taken.

    loads maps each case's name to its playback.Load of each edge at each slew of the plan.
    The cell then also drives each case's pi load (pi_elements), and the session plays the
    driver back into the same pi loads after the cell's points."""
    if not cases:
        raise CellTreeError("no tree case to run")
    slews = {tuple(entry.slew for entry in plan.get(case.name, ())) for case in cases}
    if len(slews) != 1:
        raise CellTreeError("the cases of one run must share their slews")
    slews = next(iter(slews))

    rows = None
    for index, (steps, members) in enumerate(groups(cases, plan)):
        points, entries = [], []
        for k, (slew, step) in enumerate(zip(slews, steps)):
            at_slew = [plan[case.name][k] for case in members]
            entry = Schedule(slew, min(item.fast for item in at_slew), max(item.settle for item in at_slew),
                             min(item.quick for item in at_slew), min(item.begin for item in at_slew),
                             max(item.end for item in at_slew))
            entries.append(entry)
            points.append(make_point(setup, f"slew{k}", slew, step, entry.settle, entry.begin,
                                     tick_spacing(entry.quick), tmax_divisor))
        pi_loads = None
        if loads is not None:
            missing = [case.name for case in members if case.name not in loads]
            if missing:
                raise CellTreeError(f"no pi load of {', '.join(missing)}")
            pi_loads = {case.name: [{edge: entry[edge].pi for edge in playback.EDGES} for entry in loads[case.name]]
                        for case in members}
            if any(len(by_slew) != len(points) for by_slew in pi_loads.values()):
                raise CellTreeError(f"the pi loads of a group do not hold its {len(points)} slews")
            for k, point in enumerate(points):
                point.params["pi"] = {name: value for case in members
                                      for name, value in pi_params(case, pi_loads[case.name][k]).items()}
        deck_text = render(setup, members, paths, tick_count(entries, tmax_divisor), tmax_divisor,
                           {name: by_slew[0] for name, by_slew in pi_loads.items()} if pi_loads else None)
        pi_nets = {(case.name, edge): pi_net(setup, case, edge) for case in members
                   for edge in playback.EDGES} if pi_loads else None
        reduce = reducer(members, pi_nets)
        if times is not None:
            reduce = timed(reduce, times)
        folder = Path(run_dir) / f"group{index}"
        with ngspice.Session(deck_text, folder) as session:
            found = session.run_points(control_block(points), points, reduce)
            for case in members if loads is not None else ():
                played = playback.run(session, case.name, setup.corner, list(zip(slews, loads[case.name])),
                                      folder, setup.threshold)
                for row, edges in zip(found, played, strict=True):
                    row.setdefault("driver", {}).update({(case.name, edge): value for edge, value in edges.items()})
        rows = found if rows is None else [merge(old, new) for old, new in zip(rows, found, strict=True)]
    return rows


def merge(old, new):
    """Two groups' rows of one slew as one."""
    row = {"slew": old["slew"], "crossings": {**old["crossings"], **new["crossings"]},
           "overshoot_pct_vdd": max(old["overshoot_pct_vdd"], new["overshoot_pct_vdd"])}
    for key in ("pi", "driver"):
        if key in old or key in new:
            row[key] = {**old.get(key, {}), **new.get(key, {})}
    return row


def timed(reduce, times):
    """reduce, which also appends each point and its time axis to times."""

    def record(point, traces):
        times.append((point, traces["time"]))
        return reduce(point, traces)

    return record


def convergence(coarse, fine):
    """Worst sink crossing difference between a run and its repeat at tmax / 4, as a share of
    the allowance (0.25 % or 0.25 ps, whichever is larger), with its key."""
    worst, where = None, None
    for row_coarse, row_fine in zip(coarse, fine, strict=True):
        for key, reference in row_fine["crossings"].items():
            if key not in row_coarse["crossings"]:
                raise CellTreeError(f"the tmax run holds no crossings of {key}")
            for share, a, b in zip(measure.DRIVER_LEVELS, row_coarse["crossings"][key], reference, strict=True):
                ratio = abs(a - b) / measure.convergence_limit(b)
                if worst is None or ratio > worst:
                    worst, where = ratio, (row_fine["slew"], *key, share)
    if worst is None:
        raise CellTreeError("no sink crossing to compare between tmax and tmax / 4")
    return worst, where


def sink_rows(rows, cases):
    """The rows with only the sinks' crossings, for the time-step check."""
    names = {(case.name, node) for case in cases for node, _ in case.sinks}
    return [{**row, "crossings": {key: value for key, value in row["crossings"].items() if key[:2] in names}}
            for row in rows]
