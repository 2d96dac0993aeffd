# ------------------------------------------------------------------------------
#  playback.py    pi load and Thevenin driver against the full tree
# ------------------------------------------------------------------------------

import math
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from iffy import cells, characterise, deck, driver, kit, measure, ngspice, reduce, table, tree
from iffy.deck import spice_number

TEMPLATE        = "playback.sp"
EDGES           = ("rise", "fall")
LEVELS          = measure.DRIVER_LEVELS
ERROR_PCT       = 5.0
ERROR_PS        = 2.0
STEPS_PER_EDGE  = 100
SPLIT_UNIT      = 1e-15     # the unit capacitor of a split capacitor's second piece
SETTLE_LEVEL    = 0.99
SETTLE_MARGIN   = 1.5
SLEW_PASSES     = 20
SLEW_TOLERANCE  = 1e-3


class PlaybackError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Loads
# ------------------------------------------------------------------------------

def sink_capacitance(liberty_path, names, load):
    """Liberty receiver capacitance of pin A of each sink cell on its arc to the output, with
    load on that output (at_load): {cell: {"rise": (slews, C1s, C2s), ...}}, piece 1 before
    the pin's 50 % crossing and piece 2 after it."""
    found = {}
    for cell in names:
        tables = kit.arc_receiver_capacitance(liberty_path, cell, "A", cells.spec(cell).output)
        found[cell] = {edge: at_load(entry, load, f"{cell} receiver {edge}") for edge, entry in tables.items()}
    return found


def at_load(entry, load, where="receiver"):
    """Receiver pieces (slews, loads, C1, C2), each by slew and load, at one load: linear in
    load between the two grid loads around it, (slews, C1s, C2s). A load off the grid fails."""
    slews, loads, first, second = entry
    if not (math.isfinite(load) and loads[0] <= load <= loads[-1]):
        raise PlaybackError(f"{where}: load {load:.4g} F lies outside the grid's {loads[0]:.4g} to {loads[-1]:.4g} F")
    try:
        return (tuple(slews), *(tuple(table.linear(loads, row, load) for row in np.asarray(piece))
                                for piece in (first, second)))
    except table.TableError as error:
        raise PlaybackError(f"{where}: {error}") from None


def receiver_pieces(capacitance, cell, edge, slew):
    """Both receiver pieces of a sink cell's pin for one edge at its input slew, linear in
    slew between the table's points and held at its ends."""
    if cell not in capacitance:
        raise PlaybackError(f"no Liberty capacitance of sink cell {cell}")
    slews, first, second = capacitance[cell][edge]
    try:
        return table.linear(slews, first, slew), table.linear(slews, second, slew)
    except table.TableError as error:
        raise PlaybackError(f"{cell} receiver {edge}: {error}") from None


def liberty_pins(graph, capacitance, edge, slews, piece):
    """Each sink node's receiver capacitance for one output edge at the sink's input slew
    (slews maps each sink node to it): piece 0 before the pin's 50 % crossing, piece 1 after
    it, and None for the mean of the two."""
    if piece not in (0, 1, None):
        raise PlaybackError(f"receiver piece {piece!r} is neither 0, 1 nor None")
    pins = {}
    for node, cell in graph.graph["sinks"]:
        if node not in slews:
            raise PlaybackError(f"no input slew of sink {node}")
        pieces = receiver_pieces(capacitance, cell, edge, slews[node])
        pins[node] = 0.5 * (pieces[0] + pieces[1]) if piece is None else pieces[piece]
    return pins


@dataclass(frozen=True)
class SplitPi:
    """The pi load of a tree whose sink pins take their first receiver piece (before) until
    they cross 50 % and their second (after) from there. Each capacitor of the pi takes
    before's value until its own voltage crosses the break and after's from there, so its
    charge is continuous; the resistor is before's, which holds up to the root's 50 %
    crossing."""
    before: reduce.Pi
    after:  reduce.Pi

    @property
    def r_pi(self):
        return self.before.r_pi


@dataclass(frozen=True)
class Load:
    """The pi load of one tree for one edge at one slew, its effective capacitance behind the
    arc's driver, the driver point (t0, dt, R_d) there, and the input slew of each sink that
    set its receiver pieces."""
    pi:    SplitPi
    ceff:  float
    point: tuple
    sink_slews: dict


def split_pi(graph, capacitance, edge, slews, name="tree"):
    """The SplitPi of a tree for one edge, with Liberty receiver pins at each sink's slew."""
    return SplitPi(*(reduce.pi_load(graph, liberty_pins(graph, capacitance, edge, slews, piece), name)
                     for piece in (0, 1)))


def sink_slews(graph, capacitance, edge, slews, root_span, threshold, name="tree"):
    """Table slew at every sink from the root's span between the slew thresholds (PERI): the
    root span and the tree's own step span added in quadrature. The step span is that of a
    single pole at the sink's Elmore delay from the root, with each pin at the mean of its
    pieces at the slews given, as the span holds an equal share of the swing on each side of
    50 %."""
    _, first, last = measure.threshold_shares(edge == "rise", threshold)
    found = reduce.elmore(graph, 0.0, liberty_pins(graph, capacitance, edge, slews, None), name)
    spread = math.log((1.0 - first) / (1.0 - last))
    return {node: threshold.table_slew(math.hypot(root_span, spread * found.delay[node]))
            for node, _ in graph.graph["sinks"]}


def load(graph, tables, edge, slew_index, capacitance, threshold, name="tree"):
    """The Load of a tree for one edge at one grid slew. Up to the root's 50 % crossing every
    capacitor of the pi holds its first piece, so the effective capacitance is before's. The
    sink slews start at the arc's input slew and are taken again from the driver into the
    effective capacitance (sink_slews) until no sink's slew moves by SLEW_TOLERANCE of itself,
    within SLEW_PASSES passes."""
    slew = tables["slews"][slew_index]
    source = driver.source(tables, edge, slew)
    _, first, last = measure.threshold_shares(edge == "rise", threshold)
    slews = {node: slew for node, _ in graph.graph["sinks"]}
    for _ in range(SLEW_PASSES):
        pi = split_pi(graph, capacitance, edge, slews, name)
        ceff, _ = reduce.solve_ceff(pi.before, source, name)
        try:
            point = driver.at_load(tables, edge, slew_index, ceff)
        except driver.DriverError as error:
            raise PlaybackError(f"{name} {edge}: {error}") from None
        start, end = driver.model_crossings(*point, ceff, shares=(first, last))
        found = sink_slews(graph, capacitance, edge, slews, end - start, threshold, name)
        moved = max((abs(found[node] - slews[node]) / found[node] for node in found), default=0.0)
        if moved <= SLEW_TOLERANCE:
            return Load(pi, ceff, point, slews)
        slews = found
    raise PlaybackError(f"{name} {edge}: sink slews still moved by {moved:.2%} after {SLEW_PASSES} passes")


PI_KEYS = ("r_pi", "near_low", "near_gain", "far_low", "far_gain")


def split_values(pi, rising):
    """The values of a SplitPi's elements for one edge: the near and far capacitors below the
    break and the gains that add their rise above it (gain), and the resistor. A rising edge
    is below the break before its 50 % crossing, a falling one above it."""
    first, second = (pi.before, pi.after) if rising else (pi.after, pi.before)
    return {"near_low": first.c_near, "near_gain": gain(first.c_near, second.c_near),
            "far_low": first.c_far, "far_gain": gain(first.c_far, second.c_far), "r_pi": pi.r_pi}


def gain(low, high):
    """The gain of a split capacitor's source that adds high - low above the break, over the
    unit capacitor."""
    return (high - low) / SPLIT_UNIT


def param_names(label):
    """Deck parameters that hold a split pi's element values, by PI_KEYS."""
    return {key: f"pi_{label}_{key}" for key in PI_KEYS}


def param_values(label, pi, rising):
    """The deck parameters of a SplitPi on one edge, by name."""
    names = param_names(label)
    return {names[key]: value for key, value in split_values(pi, rising).items()}


def param_lines(values):
    return [f".param {name}={spice_number(value)}" for name, value in values.items()]


def split_capacitor(label, net, low, scale, level):
    """A capacitor on net whose charge grows by low per volt below level and by low plus scale
    unit capacitors above it: a linear capacitor of low, and a unit capacitor on
    max(v - level, 0), whose current a current-controlled source of gain scale draws from net.
    The values are deck expressions."""
    return [f"c{label} {net} 0 '{low}'",
            f"b{label} {net}_{label}_u 0 v=max(v({net})-{{{level}}},0)",
            f"v{label} {net}_{label}_u {net}_{label}_w 0",
            f"c{label}_unit {net}_{label}_w 0 {spice_number(SPLIT_UNIT)}",
            f"f{label} {net} 0 v{label} '{scale}'"]


def split_lines(label, net, values, level):
    """Elements of a split pi on net, values mapping each of PI_KEYS to a deck expression and
    the break at level volts. The near capacitor stands even where it is zero, as its value
    is a parameter that other points set."""
    lines = [f"rpi_{label} {net} {net}_far '{values['r_pi']}'"]
    lines += split_capacitor(f"far_{label}", f"{net}_far", values["far_low"], values["far_gain"], level)
    lines += split_capacitor(f"near_{label}", net, values["near_low"], values["near_gain"], level)
    return lines


# ------------------------------------------------------------------------------
#  Driver into the pi load
# ------------------------------------------------------------------------------

def render(case_name, corner, loads, threshold):
    """The playback deck of one tree; loads maps each edge to the SplitPi of the first point,
    whose values every point sets again (make_point), the break at the sink pins' input
    threshold."""
    levels = {"rise": threshold.input_rise * corner.vdd, "fall": threshold.input_fall * corner.vdd}
    return deck.render(
        TEMPLATE, case=case_name, corner=corner.name, vdd=spice_number(corner.vdd),
        lead=spice_number(characterise.START_TIME), placeholder=spice_number(characterise.PLACEHOLDER["ramp"]),
        **{f"pi_{edge}": "\n".join(param_lines(param_values(edge, loads[edge], edge == "rise"))
                                   + split_lines(edge, f"root_{edge}", param_names(edge),
                                                 spice_number(levels[edge])))
           for edge in EDGES},
        **characterise.SIMULATOR)


def settle_time(entry):
    """Time after the ramp's start by which the far end of the pi load has settled, from the
    single-pole estimate of its Elmore time constant."""
    t0, dt, r_d = entry.point
    constant = max(r_d * piece.total + entry.pi.r_pi * piece.c_far for piece in (entry.pi.before, entry.pi.after))
    return max(t0, 0.0) + dt - math.log(1.0 - SETTLE_LEVEL) * constant


def make_point(name, slew, entries, vdd):
    """One slew of one tree: both edges' drivers, each into its own pi load, in one transient.
    The step is a STEPS_PER_EDGE-th of the quicker modelled 20 to 80 % span."""
    lead = characterise.START_TIME + max(0.0, *(-entries[edge].point[0] for edge in EDGES))
    spans, settle = [], 0.0
    for edge in EDGES:
        entry = entries[edge]
        found = driver.model_crossings(*entry.point, entry.ceff)
        spans.append(found[3] - found[1])
        settle = max(settle, SETTLE_MARGIN * settle_time(entry))
    quick = min(spans)
    if not (math.isfinite(quick) and quick > 0.0):
        raise PlaybackError(f"{name}: the driver gives no 20 to 80 % span")
    params = {"slew": slew, "lead": lead, "vdd": vdd, "tmax": quick / STEPS_PER_EDGE,
              "pi": {key: value for edge in EDGES
                     for key, value in param_values(edge, entries[edge].pi, edge == "rise").items()}}
    for edge in EDGES:
        params.update({f"t0_{edge}": entries[edge].point[0], f"dt_{edge}": entries[edge].point[1],
                       f"rd_{edge}": entries[edge].point[2]})
    return ngspice.Point(name, lead + settle, params)


def commands(deck_path, points):
    """Load the playback circuit into the running session, run every point, and remove it."""
    lines = [f"source {deck_path}"]
    for point in points:
        for key in ("lead", *(f"{figure}_{edge}" for edge in EDGES for figure in ("t0", "dt", "rd"))):
            lines.append(f"alterparam {key}={spice_number(point.params[key])}")
        lines += [f"alterparam {key}={spice_number(value)}" for key, value in point.params["pi"].items()]
        lines += ["reset",
                  f"tran {spice_number(point.params['tmax'])} {spice_number(point.stop)} 0 "
                  f"{spice_number(point.params['tmax'])}",
                  f"write {point.raws[0]}", "destroy all"]
    lines.append("remcirc")
    return lines


def reduce_point(point, traces):
    """Both roots' crossings at LEVELS, from the input's 50 % crossing, which the driver
    point's t0 counts from."""
    p = point.params
    time, vdd, lead = traces["time"], p["vdd"], p["lead"]
    found = {}
    for edge in EDGES:
        rising = edge == "rise"
        signal = traces[f"v(root_{edge})"]
        ok, value = measure.settled(time, signal, vdd if rising else 0.0, vdd, time[-1])
        if not ok:
            raise PlaybackError(f"pi root {edge} at {value:.4g} V at the end of the run, not within 1 % of its rail")
        try:
            times = measure.levels(time, signal, rising, vdd, {rising: (0.0, time[-1])})
        except measure.MeasureError as error:
            raise PlaybackError(f"pi root {edge}: {error}") from None
        found[edge] = [when - lead for when in times]
    return found


def run(session, case_name, corner, entries, run_dir, threshold):
    """The driver playback of one tree at every slew, in a running ngspice session; entries
    holds, at each slew, the slew and each edge's Load. Returns each slew's crossings by edge."""
    folder = Path(run_dir)
    path = folder / f"playback_{case_name}.sp"
    path.write_text(render(case_name, corner, {edge: entries[0][1][edge].pi for edge in EDGES}, threshold))
    points = [make_point(f"{case_name}_playback{k}", slew, loads, corner.vdd)
              for k, (slew, loads) in enumerate(entries)]
    return session.run_points(commands(path.resolve(), points), points, reduce_point)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def root_figures(crossings, rising, threshold):
    """Delay and table slew of an edge from its crossings at LEVELS."""
    if len(crossings) != len(LEVELS) or not all(math.isfinite(value) for value in crossings):
        raise PlaybackError(f"crossings {crossings} are not {len(LEVELS)} finite times")
    index = {share: k for k, share in enumerate(LEVELS)}
    middle, first, last = measure.threshold_shares(rising, threshold)
    missing = [share for share in (middle, first, last) if share not in index]
    if missing:
        raise PlaybackError(f"no crossing at {missing[0]:.0%} of the swing among {LEVELS}")
    return crossings[index[middle]], threshold.table_slew(crossings[index[last]] - crossings[index[first]])


def error_limit(value):
    return max(ERROR_PCT / 100.0 * abs(value), ERROR_PS * 1e-12)


@dataclass(frozen=True)
class Error:
    """The worse of the delay and slew errors of one edge, as a share of its limit."""
    ratio:  float
    found:  float
    reference: float
    where:  tuple


def edge_error(crossings, reference, rising, threshold, where=()):
    """Error of one edge's delay and slew against the reference edge's, the worse of the two."""
    worst = None
    for quantity, found, expected in zip(("delay", "slew"), root_figures(crossings, rising, threshold),
                                         root_figures(reference, rising, threshold)):
        ratio = abs(found - expected) / error_limit(expected)
        if worst is None or ratio > worst.ratio:
            worst = Error(ratio, found, expected, (*where, quantity))
    return worst


def worst_error(errors):
    """The greatest error; the first of a tie."""
    errors = list(errors)
    if not errors:
        raise PlaybackError("no playback error to pick the worst from")
    return max(errors, key=lambda item: item.ratio)


def compare(rows, reference_key, threshold, where=()):
    """Error of every tree and edge of a model's crossings (rows' reference_key entry) at the
    root against the transistor run into the full tree, at every slew."""
    errors = []
    for row in rows:
        found = row.get(reference_key)
        if not found:
            raise PlaybackError(f"no {reference_key} crossings at slew {row['slew']:.4g} s")
        for (case, edge), crossings in found.items():
            reference = row["crossings"].get((case, tree.ROOT, edge))
            if reference is None:
                raise PlaybackError(f"no crossings of {case} root {edge} to compare the {reference_key} with")
            errors.append(edge_error(crossings, reference, edge == "rise", threshold,
                                     (*where, row["slew"], case, edge)))
    return errors


def elmore_delays(graph, entry, capacitance, edge):
    """Elmore delay of every sink from the input's 50 % crossing: the driver ramp's 50 % time
    plus ln 2 T_Di behind R_d, with each sink pin's first receiver piece at its own input
    slew, which it draws up to its own 50 % crossing."""
    t0, dt, r_d = entry.point
    found = reduce.elmore(graph, r_d, liberty_pins(graph, capacitance, edge, entry.sink_slews, 0))
    sinks = [node for node, _ in graph.graph["sinks"]]
    return {node: t0 + 0.5 * dt + found.sink_delay[node] for node in sinks}


def elmore_errors(rows, indices, cases, loads, capacitance):
    """Elmore sink delay against the transistor run's 50 % crossing, in % of the latter, for
    every sink whose delay is positive, and the count of sinks left out. rows are the runs at
    the grid slews of indices, and loads maps (index, case, edge) to its Load."""
    middle = LEVELS.index(0.5)
    found, left_out = [], 0
    for index, row in zip(indices, rows, strict=True):
        for case in cases:
            for edge in EDGES:
                delays = elmore_delays(case.graph, loads[(index, case.name, edge)], capacitance, edge)
                for node, delay in delays.items():
                    measured = row["crossings"][(case.name, node, edge)][middle]
                    if measured <= 0.0:
                        left_out += 1
                        continue
                    found.append(100.0 * (delay - measured) / measured)
    return found, left_out


def summary(errors):
    """Worst and median of a list of % errors, by magnitude; None for an empty list."""
    if not errors:
        return None
    values = np.abs(np.asarray(errors, dtype=float))
    return {"worst_pct": float(np.max(values)), "median_pct": float(statistics.median(values))}
