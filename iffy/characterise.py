# ------------------------------------------------------------------------------
#  characterise.py    NLDM delay, slew, energy and leakage sweeps
# ------------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from iffy import cells, deck, kit, measure, netlist, ngspice, table
from iffy.deck import spice_number

GRID_POINTS       = 8
REFINE_PCT        = 2.5
REFINE_PS         = 1.0
REFINE_ROUNDS     = 6
ARC_LIMIT_RATIO   = 2.0
MAX_AXIS_POINTS   = 20
STEPS_PER_EDGE    = 30
SETTLE_WIDTHS     = 8
OUTPUT_SETTLE     = 0.005
SET_RAMP          = 50e-12
START_TIME        = 20e-12
CALIBRATE_WIDTH   = 2e-9
CALIBRATE_TRIES   = 6
CALIBRATE_STEPS   = 6000
SETTLE_STRETCHES  = 3
SIMULATOR         = {"method": "gear", "reltol": "1e-4", "options": ""}
LATCH_STATE_SHARE = 0.1
LATCH_SETTLE      = 20e-9
SUPPLY_SHARE      = 0.01
SETTLE_MARGIN     = 1.25
SUPPLY_FLOOR      = 1e-17
QUANTITIES        = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RAIL              = {0: "0", 1: "'vdd'"}
PLACEHOLDER       = {"ramp": 1e-10, "width": 1e-9, "load": 1e-15}


class CharacteriseError(Exception):
    pass


@dataclass
class Setup:
    cell:      cells.CellSpec
    arc:       cells.Arc
    corner:    kit.Corner
    netlist:   netlist.Cell
    path:      Path
    threshold: kit.Thresholds
    run_root:  Path
    state:     tuple = None

    @property
    def side(self):
        return self.arc.side if self.state is None else self.state


@dataclass(frozen=True)
class Window:
    start:        float
    stop:         float
    input_rising: bool
    output_high:  bool
    moves:        bool = True


@dataclass
class ArcResult:
    arc:      cells.Arc
    slews:    list
    loads:    list
    rows:     dict
    midpoint_error: float = 0.0
    midpoint_where: tuple = ()
    midpoint_checked: int = 0
    convergence: list = field(default_factory=list)
    state:    tuple = ()
    stretched: int = 0
    drivers:  dict = field(default_factory=dict)
    # {edge: (C1, C2)}, the receiver pieces of the related pin by slew and load
    receivers: dict = field(default_factory=dict)

    def values(self, quantity):
        return np.array([[self.rows[(s, l)][quantity] for l in self.loads] for s in self.slews])


# ------------------------------------------------------------------------------
#  Deck lines
# ------------------------------------------------------------------------------

def supply_lines(*found):
    """One source for each supply port of the given cells, each port once."""
    lines = []
    for port in dict.fromkeys(port for cell in found for port in cell.supplies):
        rail = "'vdd'" if cells.RAILS[port] == "vdd" else "0"
        lines.append(f"v{port.lower()} {port.lower()} 0 {rail}")
    return "\n".join(lines)


def port_nodes(cell, related, output, driven):
    nodes = []
    for port in cell.ports:
        if port in cell.supplies:
            nodes.append(port.lower())
        elif port == related:
            nodes.append("in")
        elif port == output:
            nodes.append("out")
        elif port in driven:
            nodes.append(f"side_{port.lower()}")
        else:
            raise CharacteriseError(f"{cell.name}: port {port} is neither supply, arc pin nor side pin")
    return " ".join(nodes)


def pwl(points):
    return "pwl(" + " ".join(f"{time} {level}" for time, level in points) + ")"


# Enable stimulus: the latch opens at 0 s with the data pin low, closes, the
# data pin rises, the enable rises (output rises), the latch closes again,
# the data pin falls, and the enable rises once more (output falls). Only the
# two enable rises take the point's ramp; the closing edges and the data moves
# take SET_RAMP, which keeps the time step from crawling over four more long
# ramps. Every quiet interval is one width long.
ENABLE_RISES = ("t0+2*edge+2*width", "t0+4*edge+5*width+ramp")


def input_lines(setup):
    """Sources of the related pin and of every side pin, as PWL or DC lines. A pulse starts at
    the level of the deck parameter initial (0 or 1), so one deck runs an edge from either."""
    lines = []
    if setup.arc.stimulus == "pulse":
        low, high = "'initial*vdd'", "'(1-initial)*vdd'"
        lines.append(".param initial=0")
        lines.append("vin in 0 " + pwl([(0, low), ("'t0'", low), ("'t0+ramp'", high),
                                        ("'t0+ramp+width'", high), ("'t0+2*ramp+width'", low)]))
    else:
        first, second = ENABLE_RISES
        lines.append("vin in 0 " + pwl([
            (0, "'vdd'"), ("'t0'", "'vdd'"), ("'t0+edge'", 0),
            (f"'{first}'", 0), (f"'{first}+ramp'", "'vdd'"), (f"'{first}+ramp+width'", "'vdd'"),
            (f"'{first}+ramp+width+edge'", 0), (f"'{second}'", 0), (f"'{second}+ramp'", "'vdd'")]))
        data = setup.arc.data.lower()
        lines.append(f"vside_{data} side_{data} 0 " + pwl([
            (0, 0), ("'t0+edge+width'", 0), ("'t0+2*edge+width'", "'vdd'"),
            (f"'{first}+ramp+2*width+edge'", "'vdd'"), (f"'{first}+ramp+2*width+2*edge'", 0)]))
    for pin, level in setup.side:
        lines.append(f"vside_{pin.lower()} side_{pin.lower()} 0 {RAIL[level]}")
    return "\n".join(lines)


def driven_pins(setup):
    return {pin for pin, _ in setup.side} | ({setup.arc.data} if setup.arc.data else set())


def supply_saves(cell):
    return " ".join(f"i(v{port.lower()})" for port in cell.supplies)


def control_block(points, names=("ramp", "width", "load")):
    """Each point's deck parameters, the width taken from its quiet time, then one transient a
    run, each run of a pulse from the input level that the deck parameter initial gives it."""
    lines = []
    for point in points:
        for name in names:
            value = point.params["quiet" if name == "width" else name]
            lines.append(f"alterparam {name}={spice_number(value)}")
        for index, raw_name in enumerate(point.raws):
            if point.runs > 1:
                lines.append(f"alterparam initial={index}")
            lines.append("reset")
            lines.append(f"tran {spice_number(point.params['tmax'])} {spice_number(point.stop)} 0 "
                         f"{spice_number(point.params['tmax'])}")
            lines.append(f"write {raw_name}")
            lines.append("destroy all")
    return lines


def load_deck(setup):
    """The arc's deck for a session; ramp, width and load are set again by every point."""
    return deck.render(
        "cell_load.sp",
        cell=setup.netlist.name, related=setup.arc.related, output=setup.arc.output,
        corner=setup.corner.name, models=kit.model_section(setup.corner.process),
        netlist=setup.path.resolve(), temp=spice_number(setup.corner.temp),
        vdd=spice_number(setup.corner.vdd), t0=spice_number(START_TIME), edge=spice_number(SET_RAMP),
        ramp=spice_number(PLACEHOLDER["ramp"]), width=spice_number(PLACEHOLDER["width"]),
        load=spice_number(PLACEHOLDER["load"]), supplies=supply_lines(setup.netlist),
        inputs=input_lines(setup),
        ports=port_nodes(setup.netlist, setup.arc.related, setup.arc.output, driven_pins(setup)),
        saves=supply_saves(setup.netlist), **SIMULATOR)


def state_tag(side):
    return "_".join(f"{pin.lower()}{level}" for pin, level in side) or "alone"


class Sessions:
    """The ngspice sessions of one arc, one for each side state it simulates."""

    def __init__(self):
        self.open = {}
        self.stretched = 0

    def get(self, setup):
        if setup.side not in self.open:
            run_dir = setup.run_root / f"{setup.netlist.name}.{setup.arc.name}.{state_tag(setup.side)}"
            self.open[setup.side] = ngspice.Session(load_deck(setup), run_dir)
        return self.open[setup.side]

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        codes = {session.deck: session.close() for session in self.open.values()}
        failed = [f"{deck} ({code})" for deck, code in codes.items() if code != 0]
        if kind is None and failed:
            raise ngspice.SimulationError(f"ngspice exited with an error: {', '.join(failed)}")


# ------------------------------------------------------------------------------
#  Points
# ------------------------------------------------------------------------------

def windows(stimulus, ramp, width, first_rising, edge=None):
    """Measurement windows of one point, each ending where the output must have settled. The
    two edges of a pulse are two runs (runs_of), read as one record with the second run after
    the first."""
    edge = SET_RAMP if edge is None else edge
    if stimulus == "pulse":
        middle = START_TIME + ramp + width
        return [Window(START_TIME, middle, True, first_rising),
                Window(middle + START_TIME, 2.0 * middle, False, not first_rising)]
    if stimulus == "enable":
        first = START_TIME + 2.0 * edge + 2.0 * width
        second = first + ramp + 3.0 * width + 2.0 * edge
        return [Window(first, first + ramp + width, True, True),
                Window(first + ramp + width, second, False, True, moves=False),
                Window(second, second + ramp + width, True, False)]
    raise CharacteriseError(f"unknown stimulus {stimulus!r}")


def make_point(setup, name, slew, load, expected, tmax_divisor=1.0):
    """One point; expected holds the faster output transition and the settling time after a ramp."""
    fast, settle = expected
    ramp = setup.threshold.full_ramp(slew)
    width = SETTLE_MARGIN * settle + START_TIME
    tmax = fast / STEPS_PER_EDGE / tmax_divisor
    first_rising = setup.arc.sense == "positive_unate"
    parts = windows(setup.arc.stimulus, ramp, width, first_rising)
    runs, stop, quiet = runs_of(setup.arc.stimulus, parts, width)
    return ngspice.Point(name, stop, dict(
        slew=slew, load=load, ramp=ramp, width=width, quiet=quiet, tmax=tmax, vdd=setup.corner.vdd,
        windows=parts, threshold=setup.threshold, supplies=setup.netlist.supplies), runs)


def runs_of(stimulus, parts, width):
    """Transients of a point, the stop time of each and the deck's quiet time.

    A pulse is two runs, one for each input edge, each from the operating point
    at the input's level before it. A node that only leakage holds otherwise
    keeps the state that the first edge left: isobufsrc_4 SLEEP to X at ss
    rose 9 ps early after a falling X. The enable sequence of the latch is one
    run.
    """
    if stimulus != "pulse":
        return 1, float(spice_number(parts[-1].stop)), width

    # A run stops where the pulse's second ramp would start, and ngspice fails
    # with a time step too small on a PWL corner that rounding puts just ahead
    # of the stop, so the deck's quiet time is twice the width.
    return 2, float(spice_number(parts[0].stop)), 2.0 * width


def edge_spans(parts, end):
    """Where each moving output edge of a point lies, by its way, for the edge reader."""
    return {window.output_high: (window.start, min(window.stop, end)) for window in parts if window.moves}


def reduce_point(point, traces):
    """Delays, slews, energies and input charge of every window of one point."""
    p = point.params
    vdd, threshold = p["vdd"], p["threshold"]
    time, vin, vout = traces["time"], traces["v(in)"], traces["v(out)"]
    powered = [traces[f"i(v{port.lower()})"] for port in p["supplies"] if cells.RAILS[port] == "vdd"]

    row = {"slew": p["slew"], "load": p["load"], "vdd": vdd}
    spans = edge_spans(p["windows"], time[-1])
    switched = {}
    for window in p["windows"]:
        start, stop = window.start, min(window.stop, time[-1])
        input_edge = "rise" if window.input_rising else "fall"
        level = (threshold.input_rise if window.input_rising else threshold.input_fall) * vdd
        t_in = measure.crossing(time, vin, level, window.input_rising, start, stop)
        charge = -measure.charge(time, traces["i(vin)"], start, stop)
        row.setdefault(f"input_{input_edge}_charge", charge)

        # the charge over the input edge as the tables time it, between its slew thresholds
        first, last = ((threshold.slew_low_rise, threshold.slew_high_rise) if window.input_rising
                       else (threshold.slew_high_fall, threshold.slew_low_fall))
        t_first, t_last = (measure.crossing(time, vin, share * vdd, window.input_rising, start, stop)
                           for share in (first, last))
        row.setdefault(f"input_{input_edge}_edge_charge", -measure.charge(time, traces["i(vin)"], t_first, t_last))

        # the same span cut at the input's 50 % crossing, for the two pieces of a receiver pin
        row.setdefault(f"input_{input_edge}_first_charge", -measure.charge(time, traces["i(vin)"], t_first, t_in))
        row.setdefault(f"input_{input_edge}_second_charge", -measure.charge(time, traces["i(vin)"], t_in, t_last))

        rail = vdd if window.output_high else 0.0
        ok, value = measure.settled(time, vout, rail, vdd, stop)
        if not ok:
            raise measure.MeasureError(f"output at {value:.4g} V at {stop:.4g} s, not within 1 % of {rail} V")
        if not window.moves:
            middle = (threshold.output_rise if window.output_high else threshold.output_fall) * vdd
            found = measure.crossings(time, vout, middle, start, stop)
            if found:
                raise measure.MeasureError(f"output crosses {middle:.4g} V at {found[0][0]:.4g} s "
                                           f"in {start:.4g} to {stop:.4g} s, where it must hold")
            continue

        t_out, slew, shares = measure.edge(time, vout, window.output_high, vdd, threshold, spans,
                                           measure.DRIVER_LEVELS)
        late = measure.crossings(time, np.abs(vout - rail), OUTPUT_SETTLE * vdd, start, stop)

        # Leakage is taken as the settled supply current at the end of the window.
        supply = sum(-measure.charge(time, current, start, stop) for current in powered)
        static = sum(-float(np.interp(stop, time, current)) for current in powered)
        dynamic = supply - static * (stop - start)
        energy = dynamic * vdd - (p["load"] * vdd ** 2 if window.output_high else 0.0)

        edge = "rise" if window.output_high else "fall"
        row[f"cell_{edge}"] = t_out - t_in
        row[f"{edge}_transition"] = slew
        row[f"{edge}_energy"] = energy
        row[f"{edge}_output_settle"] = late[-1][0] - start if late else 0.0
        row[f"{edge}_crossings"] = [when - t_in for when in shares]
        switched[edge] = (start, stop, dynamic)

    # Internal nodes can draw supply current long after the output has settled,
    # so every window must also outlast the supply.
    limit = SUPPLY_SHARE * max(abs(dynamic) for _, _, dynamic in switched.values()) + SUPPLY_FLOOR
    for edge, (start, stop, _) in switched.items():
        row[f"{edge}_settle"] = supply_settle(time, -sum(powered), start, stop, limit)
    return row


def supply_settle(time, supply, start, stop, limit):
    """Time from the window start after which the supply current has settled.

    The current left at the window's end, over the window's length, must stay
    under the limit, 1 % of the point's greater switching charge plus 0.01 fC.
    The time returned is the earliest end for which that holds with half the
    margin, for sizing the windows.
    """
    final = float(np.interp(stop, time, supply))
    if abs(final) * (stop - start) > limit:
        raise measure.MeasureError(f"supply current {final:.4g} A at {stop:.4g} s has not settled: over the "
                                   f"window it carries {abs(final) * (stop - start):.4g} C, past the "
                                   f"{limit:.4g} C allowed")
    inside = (time > start) & (time < stop)
    late = np.abs(supply[inside] - final) * (time[inside] - start) > limit / 2.0
    if not np.any(late):
        return 0.0
    return float(time[inside][np.flatnonzero(late)[-1]] - start)


@dataclass(frozen=True)
class Unsettled:
    reason: str


def reduce_settled(point, traces):
    """reduce_point, with a point whose window ends before the output or the supply has settled
    kept as Unsettled."""
    try:
        return reduce_point(point, traces)
    except measure.MeasureError as error:
        if "not within 1 %" in str(error) or "has not settled" in str(error):
            return Unsettled(str(error))
        raise


def simulate(setup, specs, estimate, tag, sessions=None, stretches=SETTLE_STRETCHES):
    """One batch of (slew, load, tmax divisor) points in the arc's session; rows by that triple.

    The settling time is interpolated between four calibrated corners, so a
    point inside the grid may need more. Such a point is simulated again with
    its settling time doubled, at most stretches times, and fails after that.
    """
    specs = list(dict.fromkeys(specs))
    if not specs:
        return {}
    if sessions is None:
        with Sessions() as own:
            return simulate(setup, specs, estimate, tag, own, stretches)

    session, found, waiting = sessions.get(setup), {}, specs
    for stretch in range(stretches + 1):
        points = []
        for index, (slew, load, divisor) in enumerate(waiting):
            fast, settle = estimate(slew, load)
            name = f"{tag}_p{index:03d}" if stretch == 0 else f"{tag}_s{stretch}_p{index:03d}"
            points.append(make_point(setup, name, slew, load, (fast, settle * 2 ** stretch), divisor))
        rows = session.run_points(control_block(points), points, reduce_settled)
        found.update((spec, row) for spec, row in zip(waiting, rows))
        waiting = [spec for spec in waiting if isinstance(found[spec], Unsettled)]
        if not waiting:
            break
        if stretch == stretches:
            spec = waiting[0]
            raise ngspice.SimulationError(f"{session.deck}: point {tag} at slew {spec[0]:.4g} s and load "
                                          f"{spec[1]:.4g} F, after {stretches} doublings of its window: "
                                          f"{found[spec].reason}")
        sessions.stretched += len(waiting)
    return {spec: found[spec] for spec in specs}


# ------------------------------------------------------------------------------
#  Calibration
# ------------------------------------------------------------------------------

def long_window(setup, width):
    """Expected figures that give a point a window of the given width.

    The time step comes from an eighth of the window or the input ramp, but
    stays above the window over CALIBRATE_STEPS, because a 17 ps ramp would
    otherwise set a step under a picosecond over a window of tens of
    nanoseconds.
    """
    def expected(slew, load):
        fast = max(min(setup.threshold.full_ramp(slew), width / SETTLE_WIDTHS),
                   STEPS_PER_EDGE * width / CALIBRATE_STEPS)
        return fast, (width - START_TIME) / SETTLE_MARGIN
    return expected


def calibrate(setup, slews, loads, sessions=None):
    """Faster output transition and settling time over the grid, from a long point at each of its corners.

    The faster edge sets tmax. The window after each input ramp must hold the
    output's settling into 0.5 % of its rail and the supply's settling, and
    never less than the slower transition. Both figures are interpolated
    bilinearly between the corners.
    """
    # Each corner doubles its own window until it settles, because the
    # largest load needs windows many times those of the least.
    picks = [(slew, load, 1.0) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]
    rows = {}
    for index, pick in enumerate(picks):
        width = CALIBRATE_WIDTH
        for attempt in range(CALIBRATE_TRIES + 1):
            try:
                rows.update(simulate(setup, [pick], long_window(setup, width), f"calibrate{index}_{attempt}",
                                     sessions, stretches=0))
                break
            except ngspice.SimulationError as error:
                if "not within 1 %" not in str(error) and "has not settled" not in str(error):
                    raise
                width *= 2.0
        else:
            raise CharacteriseError(f"{setup.netlist.name} {setup.arc.name}: output never settled in "
                                    f"{width / 2.0:.3g} s of calibration window at slew {pick[0]:.3g} s "
                                    f"and load {pick[1]:.3g} F")

    def fast(row):
        return min(row["rise_transition"], row["fall_transition"])

    def settle(row):
        ramp = setup.threshold.full_ramp(row["slew"])
        late = max(row[f"{edge}_{kind}"] for edge in ("rise", "fall") for kind in ("settle", "output_settle"))
        return max(late - ramp, row["rise_transition"], row["fall_transition"])

    edges = ([slews[0], slews[-1]], [loads[0], loads[-1]])
    corners = [np.array([[pick(rows[(slew, load, 1.0)]) for load in edges[1]] for slew in edges[0]])
               for pick in (fast, settle)]
    return lambda slew, load: tuple(table.bilinear(*edges, values, slew, load) for values in corners)


# ------------------------------------------------------------------------------
#  Grid and refinement
# ------------------------------------------------------------------------------

def limit(value):
    return max(REFINE_PCT / 100.0 * abs(value), REFINE_PS * 1e-12)


def centre(cell):
    return (cell[0] + cell[1]) / 2, (cell[2] + cell[3]) / 2


def grid_cells(slews, loads):
    return [(s0, s1, l0, l1) for s0, s1 in zip(slews, slews[1:]) for l0, l1 in zip(loads, loads[1:])]


def midpoint_errors(result, centres):
    """Worst error of bilinear lookup at each cell centre, as a share of its limit."""
    worst = {}
    for cell, row in centres.items():
        ratio = 0.0
        for quantity in QUANTITIES:
            guess = table.bilinear(result.slews, result.loads, result.values(quantity), row["slew"], row["load"])
            ratio = max(ratio, abs(guess - row[quantity]) / limit(row[quantity]))
        worst[cell] = ratio
    return worst


def choose_state(setup, slews, loads, sessions=None):
    """The setup at the slowest side state its `when` allows, probed at the grid centre."""
    states = setup.arc.states
    if len(states) == 1:
        return replace(setup, state=states[0])
    probe = (slews[GRID_POINTS // 2], loads[GRID_POINTS // 2], 1.0)

    def delay(state):
        tag = "state_" + state_tag(state)
        row = simulate(replace(setup, state=state), [probe], long_window(setup, CALIBRATE_WIDTH), tag, sessions)
        return max(row[probe]["cell_rise"], row[probe]["cell_fall"])

    return replace(setup, state=cells.slowest_state(states, delay))


def curvature_ratio(axis, values, index, value_limits):
    """Error of linear lookup at the middle of interval index, from the second differences beside it.

    values holds every quantity along the axis at one point of the other axis;
    the greater estimate of the two neighbouring triples is kept, as a share of
    the limit at the interval's centre.
    """
    width = axis[index + 1] - axis[index]
    worst = 0.0
    for first in (index - 1, index):
        if first < 0 or first + 2 >= len(axis):
            continue
        x0, x1, x2 = axis[first:first + 3]
        for quantity, series in values.items():
            f0, f1, f2 = series[first:first + 3]
            second = 2.0 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)
            worst = max(worst, width ** 2 / 8.0 * abs(second) / value_limits[quantity])
    return worst


def split_axes(result, cell, row):
    """Which axes of a failing cell to split: the one whose curvature is the greater,
    and the other as well when its own estimate is past the target."""
    s0, s1, l0, l1 = cell
    i, j = result.slews.index(s0), result.loads.index(l0)
    limits = {quantity: limit(row[quantity]) for quantity in QUANTITIES}
    along_slew = max(curvature_ratio(result.slews, {q: result.values(q)[:, k] for q in QUANTITIES}, i, limits)
                     for k in (j, j + 1))
    along_load = max(curvature_ratio(result.loads, {q: result.values(q)[k, :] for q in QUANTITIES}, j, limits)
                     for k in (i, i + 1))
    return along_slew >= along_load or along_slew > 1.0, along_load >= along_slew or along_load > 1.0


def refinement(result, failing, checked, simulated):
    """New slews and loads for the failing cells, the worst first, within MAX_AXIS_POINTS an axis."""
    new_slews, new_loads = [], []
    for cell in sorted(failing, key=lambda cell: -checked[cell]):
        split_slew, split_load = split_axes(result, cell, simulated[centre(cell)])
        middle_slew, middle_load = centre(cell)
        if split_slew and middle_slew not in new_slews and \
                len(result.slews) + len(new_slews) < MAX_AXIS_POINTS:
            new_slews.append(middle_slew)
        if split_load and middle_load not in new_loads and \
                len(result.loads) + len(new_loads) < MAX_AXIS_POINTS:
            new_loads.append(middle_load)
    return sorted(new_slews), sorted(new_loads)


def characterise_arc(setup):
    """Delay, slew and energy tables of one arc at one corner, in one ngspice session a side state."""
    with Sessions() as sessions:
        return refine_arc(setup, sessions)


def refine_arc(setup, sessions):
    (s_low, s_high), (l_low, l_high) = kit.index_range(setup.corner.name, setup.netlist.name,
                                                       setup.arc.output, setup.arc.related)
    slews = list(np.geomspace(s_low, s_high, GRID_POINTS))
    loads = list(np.geomspace(l_low, l_high, GRID_POINTS))
    setup = choose_state(setup, slews, loads, sessions)
    estimate = calibrate(setup, slews, loads, sessions)

    # The table's corners stay grid points through refinement, and so does the
    # first grid's centre, so the tmax / 4 repeats go into the first round.
    repeats = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]),
               (slews[-1], loads[-1]), (slews[GRID_POINTS // 2], loads[GRID_POINTS // 2])]
    result = ArcResult(setup.arc, slews, loads, {}, state=setup.side)
    simulated, checked = {}, {}
    pending = grid_cells(slews, loads)
    specs = [(s, l, 1.0) for s, l in itertools.product(slews, loads)]
    specs += [(*centre(cell), 1.0) for cell in pending] + [(s, l, 4.0) for s, l in repeats]

    for round_number in range(REFINE_ROUNDS + 1):
        rows = simulate(setup, specs, estimate, f"round{round_number}", sessions)
        simulated.update({(s, l): row for (s, l, divisor), row in rows.items() if divisor == 1.0})
        result.rows = {pair: simulated[pair] for pair in itertools.product(result.slews, result.loads)}
        if round_number == 0:
            result.convergence = convergence_report(result, {(s, l): rows[(s, l, 4.0)] for s, l in repeats})

        checked.update(midpoint_errors(result, {cell: simulated[centre(cell)] for cell in pending}))
        failing = [cell for cell in grid_cells(result.slews, result.loads) if checked[cell] > 1.0]
        if not failing or round_number == REFINE_ROUNDS:
            break
        new_slews, new_loads = refinement(result, failing, checked, simulated)
        if not new_slews and not new_loads:
            break

        result.slews = sorted(result.slews + new_slews)
        result.loads = sorted(result.loads + new_loads)
        pending = [cell for cell in grid_cells(result.slews, result.loads) if cell not in checked]
        specs = [(s, l, 1.0) for s, l in itertools.product(result.slews, result.loads) if (s, l) not in simulated]
        specs += [(*centre(cell), 1.0) for cell in pending]

    final = {cell: checked[cell] for cell in grid_cells(result.slews, result.loads)}
    result.stretched = sessions.stretched
    result.midpoint_where = max(final, key=final.get)
    result.midpoint_error = final[result.midpoint_where]
    result.midpoint_checked = len(checked)
    return result


# ------------------------------------------------------------------------------
#  Time-step check
# ------------------------------------------------------------------------------

def convergence_report(result, fine):
    """Gap between tmax and tmax / 4 runs, as a share of the allowance, point by point."""
    report = []
    for pair, precise_row in fine.items():
        for quantity in QUANTITIES:
            coarse, precise = result.rows[pair][quantity], precise_row[quantity]
            report.append((pair, quantity, coarse, precise,
                           abs(coarse - precise) / measure.convergence_limit(precise)))
    return report


# ------------------------------------------------------------------------------
#  Static states
# ------------------------------------------------------------------------------

def leakage_states(cell_spec):
    """Every static state as (pin, level) pairs, with the level a latch stores or None.

    A closed latch is listed once for each level it can hold, and an open one
    with the level of its data pin.
    """
    states = []
    for levels in itertools.product((0, 1), repeat=len(cell_spec.inputs)):
        pairs = tuple(zip(cell_spec.inputs, levels))
        latch = cell_spec.latch
        if latch is None:
            states.append((pairs, None))
            continue
        held = (dict(pairs)[latch.data],) if dict(pairs)[latch.enable] else (0, 1)
        states += [(pairs + ((cell_spec.output, level),), level) for level in held]
    return states


def leakage(specs, corner, found, paths, run_root):
    """Supply power in W for every static state of every cell of the corner, from an operating
    point each, by cell name. specs, found and paths map each cell's name to its CellSpec, its
    netlist.Cell and its netlist file.

    Every cell stands in one deck with supplies and inputs of its own, so the
    corner loads the kit's models once for all its cells, and each operating
    point holds every cell in one of its states. A closed latch has two
    operating points. Its states are first reached by a transient in a deck of
    its own (open on the stored level, close, move the data pin), and every
    node's voltage at the transient's end becomes a nodeset of that state's
    operating point, which then settles in the right one.
    """
    names = list(specs)
    if not names:
        raise CharacteriseError(f"no cell for the leakage deck at {corner.name}")
    states = {name: leakage_states(specs[name]) for name in names}

    # gmin sits across every junction, and at its default of 1e-12 S it carries
    # more current than the off devices do, so leakage is taken at 1e-15 S.
    simulator = dict(SIMULATOR, options="gmin=1e-15")

    def render(members, params, nodeset, saves, lines, waves=None):
        return deck.render(
            "cell_leakage.sp", cells=" ".join(members), corner=corner.name, models=kit.model_section(corner.process),
            includes="\n".join(f'.include "{paths[name].resolve()}"' for name in members),
            temp=spice_number(corner.temp), vdd=spice_number(corner.vdd), state_params=params,
            circuit="\n\n".join(leakage_circuit(k, specs[name], found[name], waves) for k, name in enumerate(names)
                                 if name in members),
            nodeset=nodeset, saves=saves, points="\n".join(lines), **simulator)

    guesses, nodesets = {}, []
    for k, name in enumerate(names):
        latch = specs[name].latch
        if latch is None:
            guesses[name] = [{} for _ in states[name]]
            continue
        guesses[name], nodeset = latch_guesses(k, latch, specs[name].inputs, states[name],
                                               lambda *args, name=name: render([name], *args),
                                               run_root / f"{name}.leakage.settle.{corner.name}")
        nodesets.append(nodeset)

    params, saves = [], []
    for k, name in enumerate(names):
        params += [f"in_{k}_{pin.lower()}=0" for pin in specs[name].inputs]
        params += [f"guess_{k}_{index}=0" for index in range(len(guesses[name][0]))]
        saves += [f"i(v{port.lower()}_{k})" for port in found[name].supplies] + [f"v(out_{k})"]

    # Point j holds each cell in its state j, or in its last state once it has
    # no more; a cell's row is read only from the points of its own states.
    points, lines = [], []
    for j in range(max(len(listed) for listed in states.values())):
        name_j = f"s{j:02d}"
        for k, name in enumerate(names):
            index = min(j, len(states[name]) - 1)
            pairs, _ = states[name][index]
            lines += [f"alterparam in_{k}_{pin.lower()}={spice_number(level * corner.vdd)}"
                      for pin, level in pairs if pin in specs[name].inputs]
            lines += [f"alterparam guess_{k}_{i}={spice_number(value)}"
                      for i, value in enumerate(guesses[name][index].values())]
        lines += ["reset", "op", f"write {name_j}.raw", "destroy all"]
        points.append(ngspice.Point(name_j, None, {"state": j}))

    def reduce(point, traces):
        j, row = point.params["state"], {}
        for k, name in enumerate(names):
            if j >= len(states[name]):
                continue
            pairs, stored = states[name][j]
            if stored is not None:
                output = float(traces[f"v(out_{k})"][0])
                if abs(output - stored * corner.vdd) > LATCH_STATE_SHARE * corner.vdd:
                    raise CharacteriseError(f"{name}: operating point of {pairs} holds the output at "
                                            f"{output:.4g} V, not at the stored level {stored}")
            current = sum(-float(traces[f"i(v{port.lower()}_{k})"][0])
                          for port in found[name].supplies if cells.RAILS[port] == "vdd")
            row[name] = (pairs, current * corner.vdd)
        return row

    text = render(names, " ".join(params), "\n".join(nodesets) or "* none", " ".join(saves), lines)
    rows = ngspice.run_points(text, run_root / f"leakage.{corner.name}", points, reduce)
    return {name: dict(row[name] for row in rows if name in row) for name in names}


def leakage_circuit(k, cell_spec, netlist_cell, waves=None):
    """Supplies, input sources and instance of the k-th cell of a leakage deck, every node and
    source name ending in _k, the instance named xdutk and its output out_k. An input is held at
    the deck parameter in_k_PIN, or driven by its entry of waves, by lower-case pin name."""
    nodes, lines = [], []
    for port in netlist_cell.ports:
        if port in netlist_cell.supplies:
            nodes.append(f"{port.lower()}_{k}")
        elif port in cell_spec.inputs:
            nodes.append(f"{port.lower()}_node_{k}")
        else:
            nodes.append(f"out_{k}")
    for port in netlist_cell.supplies:
        rail = "'vdd'" if cells.RAILS[port] == "vdd" else "0"
        lines.append(f"v{port.lower()}_{k} {port.lower()}_{k} 0 {rail}")
    for pin in (pin.lower() for pin in cell_spec.inputs):
        held = f"'in_{k}_{pin}'"
        lines.append(f"vin_{k}_{pin} {pin}_node_{k} 0 {(waves or {}).get(pin, held)}")
    lines.append(f"xdut{k} {' '.join(nodes)} {netlist_cell.name}")
    return "\n".join(lines)


def latch_guesses(k, latch, inputs, states, render, run_dir):
    """Node voltages at the end of a transient into each state of the leakage deck's k-th cell,
    a latch, and their nodeset lines."""
    data, enable = latch.data.lower(), latch.enable.lower()
    # the other inputs stay at their deck parameters, which this deck sets to 0
    params = " ".join(["level_stored=0 level_data=0 level_enable=0"] +
                      [f"in_{k}_{pin.lower()}=0" for pin in inputs if pin.lower() not in (data, enable)])
    drives = {
        enable: f"pwl(0 'vdd' {spice_number(LATCH_SETTLE / 20)} 'vdd' {spice_number(LATCH_SETTLE / 10)} "
                f"'level_enable*vdd')",
        data: f"pwl(0 'level_stored*vdd' {spice_number(LATCH_SETTLE / 5)} 'level_stored*vdd' "
              f"{spice_number(LATCH_SETTLE / 4)} 'level_data*vdd')"}
    points, lines = [], []
    for pairs, stored in states:
        levels = dict(pairs)
        name = f"s{len(points):02d}"
        lines += [f"alterparam level_stored={stored}", f"alterparam level_data={levels[latch.data]}",
                  f"alterparam level_enable={levels[latch.enable]}", "reset",
                  f"tran {spice_number(LATCH_SETTLE / 2000)} {spice_number(LATCH_SETTLE)}",
                  f"write {name}.raw", "destroy all"]
        points.append(ngspice.Point(name, LATCH_SETTLE, {"state": pairs}))

    def reduce(point, traces):
        return {name: float(trace[-1]) for name, trace in traces.items()
                if name.startswith(f"v(xdut{k}.") or name == f"v(out_{k})"}

    guesses = ngspice.run_points(render(params, "* none", "all", lines, drives), run_dir, points, reduce)
    if not guesses or not any(name.startswith(f"v(xdut{k}.") for name in guesses[0]):
        raise CharacteriseError(f"{run_dir}: the settling transient saved no internal node")
    if any(guess.keys() != guesses[0].keys() for guess in guesses):
        raise CharacteriseError(f"{run_dir}: the settling transients saved different nodes")
    nodeset = ".nodeset " + " ".join(f"{name}='guess_{k}_{index}'" for index, name in enumerate(guesses[0]))
    return guesses, nodeset
