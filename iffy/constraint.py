# ------------------------------------------------------------------------------
#  constraint.py    latch setup, hold and pulse-width search
# ------------------------------------------------------------------------------

import itertools
import math
import resource
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from iffy import deck, kit, measure, netlist, ngspice
from iffy.characterise import SIMULATOR, START_TIME, STEPS_PER_EDGE, supply_lines
from iffy.deck import spice_number

GRID_POINTS       = 3
WINDOW_RAMPS      = 2.0
DOUBLINGS         = 6
TOLERANCE_PS      = 1.0
TOLERANCE_SHARE   = 0.005
DELAY_SHARE       = 0.10
GLITCH_SHARE      = 0.10
VERIFY_SHARE      = 0.30
VERIFY_TOLERANCES = 2.0
REFERENCE_SETTLE  = 2e-9
REFERENCE_QUIET   = 1e-9
QUIET_SETTLES     = 2.0
CLOSE_SHARE       = 0.9
PAD_TIME          = 1e-9
DATA_POINTS       = 5
ENABLE_POINTS     = 7

# timing_type, edge, kind, level Q must end at
TABLES = (
    ("setup_falling",   "rise", "setup", 1),
    ("setup_falling",   "fall", "setup", 0),
    ("hold_falling",    "rise", "hold",  0),
    ("hold_falling",    "fall", "hold",  1),
    ("min_pulse_width", "rise", "pulse", None),
)


class ConstraintError(Exception):
    pass


@dataclass
class ConstraintTable:
    timing_type:       str
    pin:               str
    related_pin:       str
    edge:              str
    related_slews:     list
    constrained_slews: list
    values:            np.ndarray

    @property
    def name(self):
        return f"{self.timing_type} {self.edge}_constraint"


@dataclass
class ConstraintResult:
    tables:   list
    failures: list
    report:   dict


@dataclass(frozen=True)
class Search:
    kind:        str
    edge:        str
    level:       int
    related:     float
    constrained: float
    index:       tuple = ()

    @property
    def label(self):
        return (f"{self.kind} {self.edge} (Q to {self.level}) at related slew {self.related * 1e9:.4g} ns, "
                f"constrained slew {self.constrained * 1e9:.4g} ns")


@dataclass
class Bench:
    cell:      netlist.Cell
    path:      Path
    corner:    kit.Corner
    threshold: kit.Thresholds
    run_root:  Path
    load:      float
    slews:     list
    data:      str = "D"
    enable:    str = "SLEEP_B"
    output:    str = "Q"
    sessions:  dict = field(default_factory=dict, compare=False, repr=False)

    def run_dir(self, k):
        return Path(self.run_root) / f"{self.cell.name}.constraint.{self.corner.name}.{k:02d}"

    def session(self, k, points):
        """Worker k's ngspice session, started on its first chunk."""
        if k not in self.sessions:
            self.sessions[k] = ngspice.Session(trial_deck(self, points), self.run_dir(k))
        return self.sessions[k]

    def close(self, check=True):
        codes = {session.deck: session.close() for session in self.sessions.values()}
        self.sessions.clear()
        failed = [f"{deck} ({code})" for deck, code in codes.items() if code != 0]
        if check and failed:
            raise ConstraintError(f"ngspice exited with an error: {', '.join(failed)}")


@dataclass
class Outcome:
    passed:     bool
    reason:     str = ""
    delay:      float | None = None
    settle:     float | None = None
    transition: float | None = None
    margin:     float | None = None
    deck:       Path | None = None


@dataclass
class Trial:
    search:     Search
    offset:     float
    quiet:      float
    transition: float
    reference:  float | None = None
    role:       str = "search"


# ------------------------------------------------------------------------------
#  Kit figures
# ------------------------------------------------------------------------------

def kit_slews(corner_name, cell):
    """Least and greatest index of the kit's constraint tables of the cell, in s."""
    group = kit.cell_group(corner_name, cell)
    time_unit, _ = kit.units(kit.shipped_liberty(corner_name))
    values = []
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for kind in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(kind):
                    for index in ("index_1", "index_2"):
                        if table[index] is not None:
                            values += [float(value) for value in table.get_array(index).flatten()]
    if not values:
        raise ConstraintError(f"{cell}: the kit's {corner_name} Liberty holds no constraint table")
    return min(values) * time_unit, max(values) * time_unit


def kit_load(corner_name, cell, output):
    """Least load index of the kit's timing tables on the output pin, in F."""
    group = kit.cell_group(corner_name, cell)
    _, capacitance_unit = kit.units(kit.shipped_liberty(corner_name))
    loads = []
    for pin in group.get_groups("pin"):
        if pin.args[0] != output:
            continue
        for timing in pin.get_groups("timing"):
            for table in timing.get_groups("cell_rise") + timing.get_groups("cell_fall"):
                loads += [float(value) for value in table.get_array("index_2").flatten()]
    if not loads:
        raise ConstraintError(f"{cell}: the kit's {corner_name} Liberty has no load index on pin {output}")
    return min(loads) * capacitance_unit


# ------------------------------------------------------------------------------
#  Plan
# ------------------------------------------------------------------------------

def ramps(bench, search):
    return bench.threshold.full_ramp(search.related), bench.threshold.full_ramp(search.constrained)


def window(bench, search):
    related, constrained = ramps(bench, search)
    return WINDOW_RAMPS * (related + constrained)


def tolerance(bench, search):
    related, constrained = ramps(bench, search)
    return max(TOLERANCE_PS * 1e-12, TOLERANCE_SHARE * (related + constrained))


def plan(bench):
    """Every search of the corner; the pulse width has one search a new level."""
    searches = []
    for timing_type, edge, kind, level in TABLES:
        if kind == "pulse":
            for i, related in enumerate(bench.slews):
                searches += [Search(kind, edge, new, related, related, (i,)) for new in (0, 1)]
            continue
        for (i, related), (j, constrained) in itertools.product(enumerate(bench.slews), repeat=2):
            searches.append(Search(kind, edge, level, related, constrained, (i, j)))
    return searches


def reference_key(bench, search):
    """Unconstrained trial that gives a search its delay and time scale.

    Q has settled before SLEEP_B starts to fall, so one setup reference at the
    least related slew serves every related slew. Hold trials take the setup
    reference of the same edge.
    """
    if search.kind == "pulse":
        return Search("pulse", search.edge, search.level, search.related, search.related)
    level = 1 if search.edge == "rise" else 0
    return Search("setup", search.edge, level, bench.slews[0], search.constrained)


# ------------------------------------------------------------------------------
#  Trial layout
# ------------------------------------------------------------------------------

def lead(duration, rising, threshold):
    """Time from the start of a rail-to-rail ramp to its input-threshold crossing."""
    return (threshold.input_rise if rising else 1.0 - threshold.input_fall) * duration


def narrowest(duration, threshold):
    """Width at and below which a pulse misses one of its own input thresholds."""
    return abs(threshold.input_rise - threshold.input_fall) * duration


def layout(search, offset, quiet, related, constrained, threshold, fast):
    """Data and enable breakpoints in units of VDD, the trial's marks and its stop time.

    Edges that are not measured ramp in the time of the fastest edge of the
    trial, which the time step already resolves, so that they cost no more
    steps than needed.
    """
    r, c, f = related, constrained, fast
    data_rising = search.edge == "rise"
    close_lead = lead(r, False, threshold)

    if search.kind == "setup":
        new, old = search.level, 1 - search.level
        close = START_TIME + max(close_lead, offset + lead(c, data_rising, threshold))
        close_start, data = close - close_lead, close - offset
        data_start = data - lead(c, data_rising, threshold)
        back_start = max(close_start + r, data_start + c) + quiet
        stop = back_start + f + quiet
        data_wave = [(0.0, old), (data_start, old), (data_start + c, new), (back_start, new),
                     (back_start + f, old)]
        enable_wave = [(0.0, 1), (close_start, 1), (close_start + r, 0)]
        marks = {"close": close, "close_start": close_start, "data": data, "last": back_start}

    elif search.kind == "hold":
        captured, other = search.level, 1 - search.level
        close = START_TIME + max(close_lead, -offset + lead(c, data_rising, threshold))
        close_start, data = close - close_lead, close + offset
        data_start = data - lead(c, data_rising, threshold)
        stop = max(close_start + r, data_start + c) + quiet
        data_wave = [(0.0, captured), (data_start, captured), (data_start + c, other)]
        enable_wave = [(0.0, 1), (close_start, 1), (close_start + r, 0)]
        marks = {"close": close, "data": data, "last": max(close_start, data_start)}

    elif search.kind == "pulse":
        if offset <= narrowest(r, threshold):
            raise ConstraintError(f"{search.label}: a pulse of {offset:.4g} s is no pulse")
        new, old = search.level, 1 - search.level
        close = START_TIME + lead(f, False, threshold)
        close_start = START_TIME
        data_start = close_start + f + quiet
        open_start = data_start + f + quiet
        opened = open_start + lead(r, True, threshold)
        shut = opened + offset
        shut_end = shut - lead(r, False, threshold) + r
        back_start = shut_end + quiet
        stop = back_start + f + quiet
        data_wave = [(0.0, old), (data_start, old), (data_start + f, new), (back_start, new),
                     (back_start + f, old)]

        # A pulse too narrow to reach the rail is a triangle with the ramps' own
        # slopes. Its second top point then sits on the falling slope, so the
        # source keeps its seven breakpoints.
        top_start, top_end = open_start + r, shut_end - r
        if top_start < top_end:
            top = [(top_start, 1), (top_end, 1)]
        else:
            peak_time = (open_start + shut_end) / 2
            peak = (peak_time - open_start) / r
            top = [(peak_time, peak), ((peak_time + shut_end) / 2, peak / 2)]
        enable_wave = [(0.0, 1), (close_start, 1), (close_start + f, 0), (open_start, 0), *top, (shut_end, 0)]
        marks = {"close": close, "close_end": close_start + f, "open": opened, "open_start": open_start,
                 "top": top[0][0], "shut": shut, "shut_start": top[1][0] if top_start < top_end else top[0][0],
                 "last": back_start}

    else:
        raise ConstraintError(f"unknown constraint kind {search.kind!r}")
    return data_wave, enable_wave, marks, float(spice_number(stop))


def padded(wave, count):
    if len(wave) > count:
        raise ConstraintError(f"waveform of {len(wave)} breakpoints where the deck holds {count}")
    last_time, last_level = wave[-1]
    return wave + [(last_time + (k + 1) * PAD_TIME, last_level) for k in range(count - len(wave))]


def breakpoints(data_wave, enable_wave, vdd):
    values = {}
    for prefix, wave, count in (("data", data_wave, DATA_POINTS), ("enable", enable_wave, ENABLE_POINTS)):
        for k, (when, level) in enumerate(padded(wave, count)):
            values[f"{prefix}_t{k}"] = when
            values[f"{prefix}_v{k}"] = level * vdd
    return values


def trial_point(bench, trial, name):
    # The time step resolves Q's own transition. The input edges are PWL
    # breakpoints that ngspice lands on, and a 17 ps ramp setting the step of
    # trials up to 15 ns long took about half the steps of the search at ss.
    related, constrained = ramps(bench, trial.search)
    fast = trial.transition
    data_wave, enable_wave, marks, stop = layout(trial.search, trial.offset, trial.quiet, related, constrained,
                                                 bench.threshold, fast)
    tmax = fast / STEPS_PER_EDGE
    return ngspice.Point(name, stop, dict(
        search=trial.search, offset=trial.offset, role=trial.role, reference=trial.reference,
        slew=(trial.search.related, trial.search.constrained), related=related, constrained=constrained,
        marks=marks, tmax=tmax, vdd=bench.corner.vdd, threshold=bench.threshold,
        breakpoints=breakpoints(data_wave, enable_wave, bench.corner.vdd)))


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def port_nodes(bench):
    names = {bench.data: "data", bench.enable: "enable", bench.output: "out"}
    nodes = []
    for port in bench.cell.ports:
        if port in bench.cell.supplies:
            nodes.append(port.lower())
        elif port in names:
            nodes.append(names[port])
        else:
            raise ConstraintError(f"{bench.cell.name}: port {port} is neither supply, data, enable nor output")
    missing = set(names) - set(bench.cell.ports)
    if missing:
        raise ConstraintError(f"{bench.cell.name}: no port {', '.join(sorted(missing))}")
    return " ".join(nodes)


def wave_text(prefix, count):
    return " ".join(f"'{prefix}_t{k}' '{prefix}_v{k}'" for k in range(count))


def control_block(points):
    lines = []
    for point in points:
        for name, value in point.params["breakpoints"].items():
            lines.append(f"alterparam {name}={spice_number(value)}")
        tmax = spice_number(point.params["tmax"])
        lines += ["reset", f"tran {tmax} {spice_number(point.stop)} 0 {tmax}", f"write {point.name}.raw",
                  "destroy all"]
    return lines


def trial_deck(bench, points):
    """The session deck; its breakpoints are the first point's, and every point sets its own."""
    first = points[0].params["breakpoints"]
    return deck.render(
        "constraint.sp",
        cell=bench.cell.name, data=bench.data, enable=bench.enable, output=bench.output,
        corner=bench.corner.name, models=kit.model_section(bench.corner.process),
        netlist=Path(bench.path).resolve(), temp=spice_number(bench.corner.temp),
        vdd=spice_number(bench.corner.vdd), load=spice_number(bench.load),
        breakpoints=" ".join(f"{name}={spice_number(value)}" for name, value in first.items()),
        supplies=supply_lines(bench.cell), data_wave=wave_text("data", DATA_POINTS),
        enable_wave=wave_text("enable", ENABLE_POINTS), ports=port_nodes(bench),
        **SIMULATOR)


# ------------------------------------------------------------------------------
#  Pass rule
# ------------------------------------------------------------------------------

TRACES = ("time", "v(data)", "v(enable)", "v(out)")


def excursion(time, signal, rail, start, stop):
    """Greatest distance from the rail over [start, stop]."""
    inside = (time > start) & (time <= stop)
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return float(np.max(np.abs(values - rail)))


def settle_time(time, signal, rail, vdd, start, stop):
    """Last time in [start, stop] at which the signal enters the 1 % band of its rail."""
    found = measure.crossings(time, np.abs(signal - rail), measure.SETTLE_SHARE * vdd, start, stop)
    return found[-1][0] if found else None


def log_ratio(figure, limit):
    """Log of a pass-rule figure over its limit, above zero where it fails; None for no figure."""
    return math.log(figure / limit) if figure > 0.0 else None


def judge(params, traces):
    """Pass or fail of one trial, with the reason and, for a reference, its time scale."""
    missing = [name for name in TRACES if name not in traces]
    if missing:
        raise ConstraintError(f"raw file holds no trace {', '.join(missing)}")
    time = np.asarray(traces["time"], dtype=float)
    data, enable, out = (np.asarray(traces[name], dtype=float) for name in TRACES[1:])
    search, marks = params["search"], params["marks"]
    vdd, threshold = params["vdd"], params["threshold"]
    stop = float(time[-1])
    if stop < marks["last"]:
        raise ConstraintError(f"trace ends at {stop:.4g} s, before the trial's last edge")

    if search.kind == "hold":
        return judge_hold(time, data, enable, out, search, vdd, threshold, stop)

    # input edge that Q answers
    rising = search.level == 1
    rail = vdd * search.level
    if search.kind == "setup":
        level = (threshold.input_rise if rising else threshold.input_fall) * vdd
        t_in = measure.crossing(time, data, level, rising, 0.0, marks["last"])
        earliest, quiet_end = 0.0, marks["close_start"]
    else:
        t_in = measure.crossing(time, enable, threshold.input_rise * vdd, True, marks["close_end"], marks["top"])
        earliest, quiet_end = marks["open_start"], marks["shut_start"]

    # one output crossing, settled at the end
    way = "rising" if rising else "falling"
    out_level = (threshold.output_rise if rising else threshold.output_fall) * vdd
    found = measure.crossings(time, out, out_level, 0.0, stop)
    if not found:
        return Outcome(False, f"Q never crosses {out_level:.4g} V")
    if len(found) != 1 or found[0][1] != rising:
        return Outcome(False, f"Q crosses {out_level:.4g} V {len(found)} times, where exactly one {way} "
                              f"crossing belongs")
    t_out = found[0][0]
    if t_out < earliest:
        return Outcome(False, f"Q moves at {t_out:.4g} s, before the enable pulse")
    ok, value = measure.settled(time, out, rail, vdd, stop)
    if not ok:
        return Outcome(False, f"Q ends at {value:.4g} V, not within 1 % of VDD of {rail:.4g} V")

    # time scale of an unconstrained trial
    delay = t_out - t_in
    reference = params["reference"]
    if params["role"] == "reference":
        settled = settle_time(time, out, rail, vdd, t_in, quiet_end)
        ok, value = measure.settled(time, out, rail, vdd, quiet_end)
        if settled is None or not ok:
            return Outcome(False, f"unconstrained Q at {value:.4g} V at {quiet_end:.4g} s, not yet settled",
                           delay=delay)
        _, transition, _ = measure.edge(time, out, rising, vdd, threshold, {rising: (0.0, stop)})
        return Outcome(True, "", delay=delay, settle=settled - t_in, transition=transition)

    # delay against the unconstrained trial
    if reference is None:
        raise ConstraintError(f"{search.label}: trial has no unconstrained delay to compare with")
    margin = log_ratio(delay - reference, DELAY_SHARE * abs(reference))
    if abs(delay - reference) > DELAY_SHARE * abs(reference):
        return Outcome(False, f"delay {delay * 1e12:.2f} ps is {delay / reference:.3f} times the unconstrained "
                              f"{reference * 1e12:.2f} ps, past 10 %", delay=delay, margin=margin)
    return Outcome(True, "", delay=delay, margin=margin)


def judge_hold(time, data, enable, out, search, vdd, threshold, stop):
    rising = search.level == 0
    level = (threshold.input_rise if rising else threshold.input_fall) * vdd
    measure.crossing(time, data, level, rising, 0.0, stop)
    close = measure.crossing(time, enable, threshold.input_fall * vdd, False, 0.0, stop)
    rail = vdd * search.level

    # A Q that flips to the other rail carries no margin, because its
    # excursion stays at VDD however far the data edge moves.
    moved = excursion(time, out, rail, close, stop)
    ok, value = measure.settled(time, out, rail, vdd, stop)
    margin = log_ratio(moved, GLITCH_SHARE * vdd) if ok else None
    if moved > GLITCH_SHARE * vdd:
        return Outcome(False, f"Q moves {100 * moved / vdd:.2f} % of VDD from {rail:.4g} V after the close, "
                              f"past 10 %", margin=margin)
    if not ok:
        return Outcome(False, f"Q ends at {value:.4g} V, not within 1 % of VDD of {rail:.4g} V")
    return Outcome(True, margin=margin)


def reduce_trial(point, traces):
    return judge(point.params, traces)


# ------------------------------------------------------------------------------
#  Steps
# ------------------------------------------------------------------------------

def run_chunk(bench, k, tag, points):
    """One step's chunk in worker k's session; the point names carry the step's tag."""
    return bench.session(k, points).run_points(control_block(points), points, reduce_trial)


def split(points, count):
    """Greedy split by time steps, the longest point first."""
    count = max(1, min(count, len(points)))
    chunks, loads = [[] for _ in range(count)], [0.0] * count
    for point in sorted(points, key=lambda point: -point.stop / point.params["tmax"]):
        k = loads.index(min(loads))
        chunks[k].append(point)
        loads[k] += point.stop / point.params["tmax"]
    return [sorted(chunk, key=lambda point: point.name) for chunk in chunks if chunk]


def run_step(bench, trials, tag):
    """One step's trials, split over the workers' sessions; outcomes in trial order."""
    if not trials:
        return []
    points = [trial_point(bench, trial, f"{tag}_t{index:03d}") for index, trial in enumerate(trials)]
    chunks = split(points, ngspice.workers())
    results = ngspice.thread_map(run_chunk, [(bench, k, tag, chunk) for k, chunk in enumerate(chunks)])

    outcomes = {}
    for k, (chunk, rows) in enumerate(zip(chunks, results)):
        for point, outcome in zip(chunk, rows):
            outcome.deck = bench.run_dir(k) / "deck.sp"
            outcomes[point.name] = outcome
    return [outcomes[point.name] for point in points]


# ------------------------------------------------------------------------------
#  Search
# ------------------------------------------------------------------------------

@dataclass
class State:
    search:       Search
    window:       float
    tolerance:    float
    low:          float | None = None
    high:         float | None = None
    low_margin:   float | None = None
    high_margin:  float | None = None
    low_weight:   float = 1.0
    high_weight:  float = 1.0
    low_before:   tuple = (None, None)
    high_before:  tuple = (None, None)
    doublings:    int = 0
    trials:       int = 0
    interpolated: int = 0
    deck:         Path | None = None
    history:      list = field(default_factory=list)
    bracket:      tuple | None = None
    step:         str = ""
    kept:         str = ""
    bisect_next:  bool = False

    @property
    def done(self):
        return self.low is not None and self.high is not None and self.high - self.low <= self.tolerance

    def estimate(self):
        """Root of the margin between the ends, or None where it cannot be placed inside them."""
        failing, passing = self.low_margin, self.high_margin
        if failing is not None and passing is not None:
            failing, passing = failing * self.low_weight, passing * self.high_weight
            if failing <= 0.0 or passing > 0.0:
                return None
            return self.low + (self.high - self.low) * failing / (failing - passing)

        # One end without a margin: a secant through that end's last two
        # points on the other side, kept only when it lands inside the bracket.
        if passing is not None:
            (x0, m0), (x1, m1) = (self.high, passing), self.high_before
        elif failing is not None:
            (x0, m0), (x1, m1) = (self.low, failing), self.low_before
        else:
            return None
        if x1 is None or m1 is None or m1 == m0:
            return None
        point = x0 - m0 * (x1 - x0) / (m1 - m0)
        return point if self.low < point < self.high else None

    def halvings(self):
        """Midpoint steps still needed to close the bracket, or None before it is complete."""
        if self.low is None or self.high is None:
            return None
        return max(0, math.ceil(math.log2((self.high - self.low) / self.tolerance)))

    def offsets(self, horizon=None):
        """Offsets to try in the next step: window ends, an interpolated point or the midpoint."""
        self.bracket, self.step = None, ""
        if self.done:
            return []

        # A window step also tries the middle of the span it adds, which the
        # first midpoint step would try next, so a bracket found here comes
        # halved at no extra step.
        if self.low is None and self.high is None:
            return [-self.window, 0.0, self.window]
        if self.high is None:
            return [(self.low + self.window) / 2, self.window]
        if self.low is None:
            return [-self.window, (self.high - self.window) / 2]

        # A bracket of two tolerances or less closes at its midpoint.
        self.bracket = (self.low, self.high)
        width = self.high - self.low
        point = None if self.bisect_next or width <= 2 * self.tolerance else self.estimate()
        if point is None:
            self.step = "bisect"
            return [(self.low + self.high) / 2]

        # An estimate within a tolerance of an end moves to just inside one
        # tolerance from it, so that a trial on the far side of the boundary
        # closes the bracket in this step.
        self.step = "interpolate"
        if point - self.low < self.tolerance:
            point = self.low + CLOSE_SHARE * self.tolerance
        elif self.high - point < self.tolerance:
            point = self.high - CLOSE_SHARE * self.tolerance

        # A search that sets the number of steps left takes the midpoint as
        # well, so that a poor estimate cannot add a step to the lockstep.
        middle = (self.low + self.high) / 2
        if horizon is not None and self.halvings() >= horizon and abs(point - middle) > self.tolerance / 2:
            self.step = "both"
            return sorted([point, middle])
        return [point]

    def record(self, offset, outcome):
        self.history.append((offset, outcome.passed, outcome.reason))
        if outcome.deck is not None:
            self.deck = outcome.deck
        if outcome.margin is not None and not math.isfinite(outcome.margin):
            raise ConstraintError(f"{self.deck}: {self.search.label}: trial at {offset:.4g} s has margin "
                                  f"{outcome.margin}")

        # Each end keeps the next point on its own side for the secant.
        point = (offset, outcome.margin)
        if outcome.passed:
            if self.high is None or offset < self.high:
                self.high_before = (self.high, self.high_margin)
                self.high, self.high_margin, self.high_weight = offset, outcome.margin, 1.0
            elif self.high_before[0] is None or offset < self.high_before[0]:
                self.high_before = point
        else:
            if self.low is None or offset > self.low:
                self.low_before = (self.low, self.low_margin)
                self.low, self.low_margin, self.low_weight = offset, outcome.margin, 1.0
            elif self.low_before[0] is None or offset > self.low_before[0]:
                self.low_before = point

    def advance(self):
        """Check the bracket after a step, doubling the window while it holds no boundary."""
        if self.low is not None and self.high is not None and self.low >= self.high:
            raise ConstraintError(f"{self.deck}: {self.search.label}: fails at {self.low:.4g} s but passes at "
                                  f"{self.high:.4g} s, so the pass rule is not monotone here")
        if self.low is None or self.high is None:
            if self.doublings == DOUBLINGS:
                raise ConstraintError(f"{self.deck}: {self.search.label}: no boundary in +-{self.window:.4g} s "
                                      f"after {DOUBLINGS} doublings of the window")
            self.window *= 2.0
            self.doublings += 1
            return
        if self.bracket is None:
            return

        # Illinois rule: an end kept over two interpolated steps in a row has
        # its margin halved, so that the next estimate moves towards it. An
        # interpolated step that leaves over half the bracket is followed by a
        # midpoint.
        low, high = self.bracket
        kept = ("low" if self.low == low else "high") if self.step == "interpolate" else ""
        if self.low != low and self.high != high:
            kept = ""
        if kept and kept == self.kept:
            if kept == "low":
                self.low_weight /= 2.0
            else:
                self.high_weight /= 2.0
        self.kept = kept
        self.interpolated += self.step in ("interpolate", "both")
        self.bisect_next = self.step == "interpolate" and self.high - self.low > (high - low) / 2

    @property
    def value(self):
        if not self.done:
            raise ConstraintError(f"{self.deck}: {self.search.label}: search has not converged")
        return self.high


def fixed_outcome(bench, trial):
    """A pulse of zero width or less is no pulse, so it fails without a run."""
    if trial.search.kind == "pulse" and trial.offset <= narrowest(ramps(bench, trial.search)[0], bench.threshold):
        return Outcome(False, "no pulse")
    return None


def run_trials(bench, trials, tag):
    """run_step on the trials that need a simulation; outcomes in trial order."""
    outcomes = [fixed_outcome(bench, trial) for trial in trials]
    simulated = [trial for trial, outcome in zip(trials, outcomes) if outcome is None]
    results = iter(run_step(bench, simulated, tag))
    return [outcome if outcome is not None else next(results) for outcome in outcomes], len(simulated)


def references(bench, searches, tag="step01"):
    """Unconstrained trials, one for each reference key of the searches."""
    keys = list(dict.fromkeys(reference_key(bench, search) for search in searches))
    trials = []
    for key in keys:
        related, constrained = ramps(bench, key)
        offset = related + REFERENCE_SETTLE + (constrained if key.kind == "setup" else 0.0)

        # The offset is the window Q's time scale is measured in. Q does not
        # move in the quiet intervals, so those are kept short. Q's transition
        # is not known before its reference has run, so the reference takes the
        # least table slew as its expected transition.
        trials.append(Trial(key, offset, REFERENCE_QUIET, bench.slews[0], role="reference"))
    outcomes, count = run_trials(bench, trials, tag)

    found = {}
    for key, trial, outcome in zip(keys, trials, outcomes):
        if not outcome.passed:
            raise ConstraintError(f"{outcome.deck}: unconstrained {key.label} fails: {outcome.reason}")
        if outcome.transition < trial.transition:
            raise ConstraintError(f"{outcome.deck}: unconstrained {key.label}: Q transition "
                                  f"{outcome.transition:.4g} s is shorter than the {trial.transition:.4g} s "
                                  f"that set its time step")
        found[key] = outcome
    return found, count


def timing(reference):
    """Quiet interval and expected Q transition of a search's trials, from its reference."""
    return QUIET_SETTLES * reference.settle, reference.transition


def make_trial(bench, search, offset, reference, role="search"):
    quiet, transition = timing(reference)
    delay = None if search.kind == "hold" else reference.delay
    return Trial(search, offset, quiet, transition, delay, role)


def search(bench, searches):
    """Lockstep bisection of every search; states by search, with the step counts."""
    started = clock.time()
    found, simulated = references(bench, searches)
    states = {s: State(s, window(bench, s), tolerance(bench, s)) for s in searches}
    for state in states.values():
        if state.search.kind == "pulse":
            state.low = 0.0

    steps = 1
    while not all(state.done for state in states.values()):
        steps += 1
        horizon = max((state.halvings() or 0 for state in states.values()), default=0)
        wanted = [(state, offset) for state in states.values() for offset in state.offsets(horizon)]
        trials = [make_trial(bench, state.search, offset, found[reference_key(bench, state.search)])
                  for state, offset in wanted]
        outcomes, count = run_trials(bench, trials, f"step{steps:02d}")
        simulated += count
        for (state, offset), outcome in zip(wanted, outcomes):
            state.trials += 1
            state.record(offset, outcome)
        for state in {state.search: state for state, _ in wanted}.values():
            state.advance()

    report = {"steps": steps, "trials": simulated, "seconds": clock.time() - started,
              "interpolated": sum(state.interpolated for state in states.values()),
              "doublings": sum(state.doublings for state in states.values()),
              "most_doublings": max((state.doublings for state in states.values()), default=0)}
    return states, found, report


# ------------------------------------------------------------------------------
#  Tables and verification
# ------------------------------------------------------------------------------

def tables(bench, states):
    """The five tables from the searched values; the pulse width takes the greater level."""
    written = []
    size = len(bench.slews)
    for timing_type, edge, kind, _ in TABLES:
        if kind == "pulse":
            values = np.full(size, np.nan)
            for i in range(size):
                values[i] = pick_width([state.value for state in states.values()
                                        if state.search.kind == "pulse" and state.search.index == (i,)])
            written.append(ConstraintTable(timing_type, bench.enable, bench.enable, edge, list(bench.slews), [],
                                           values))
            continue
        values = np.full((size, size), np.nan)
        for state in states.values():
            if state.search.kind == kind and state.search.edge == edge:
                values[state.search.index] = state.value
        written.append(ConstraintTable(timing_type, bench.data, bench.enable, edge, list(bench.slews),
                                       list(bench.slews), values))
    for table in written:
        if not np.all(np.isfinite(table.values)):
            raise ConstraintError(f"{table.name}: table has an entry that no search filled")
    return written


def pick_width(widths):
    if len(widths) != 2:
        raise ConstraintError(f"pulse width needs both new levels, got {len(widths)} values")
    return max(widths)


def moved(value, step):
    """The offset 30 % of its magnitude towards violation, at least two tolerances."""
    return value - max(VERIFY_SHARE * abs(value), VERIFY_TOLERANCES * step)


def verify(bench, written, states, found, tag="verify"):
    """Each written value again, where it must pass and, moved towards violation, fail."""
    kinds = {(timing_type, edge): kind for timing_type, edge, kind, _ in TABLES}
    entries, trials = [], []
    for table in written:
        kind = kinds[(table.timing_type, table.edge)]
        for index in np.ndindex(table.values.shape):
            value = float(table.values[index])
            group = [state.search for state in states.values()
                     if state.search.kind == kind and state.search.edge == table.edge and state.search.index == index]
            if not group:
                raise ConstraintError(f"{table.name} {index}: no search wrote this value")
            shift = moved(value, states[group[0]].tolerance)
            start = len(trials)
            for member in group:
                reference = found[reference_key(bench, member)]
                trials.append(make_trial(bench, member, value, reference, "verify"))
                trials.append(make_trial(bench, member, shift, reference, "verify"))
            entries.append((table, index, value, start, len(trials)))

    outcomes, count = run_trials(bench, trials, tag)
    failures = []
    for table, index, value, start, end in entries:
        at_value = all(outcome.passed for outcome in outcomes[start:end:2])
        when_moved = not all(outcome.passed for outcome in outcomes[start + 1:end:2])
        if not (at_value and when_moved):
            failures.append((table.name, tuple(int(i) for i in index), value, at_value, when_moved))
    return failures, count


# ------------------------------------------------------------------------------
#  Corner
# ------------------------------------------------------------------------------

def make_bench(netlist_cell, path, corner, threshold, run_root, data="D", enable="SLEEP_B", output="Q"):
    low, high = kit_slews(corner.name, netlist_cell.name)
    slews = [float(value) for value in np.geomspace(low, high, GRID_POINTS)]
    load = kit_load(corner.name, netlist_cell.name, output)
    return Bench(netlist_cell, Path(path), corner, threshold, Path(run_root), load, slews, data, enable, output)


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise(netlist_cell, path, corner, threshold, run_root, data="D", enable="SLEEP_B", output="Q"):
    """Setup, hold and pulse-width tables of the latch at one corner, each value checked again."""
    started, cpu = clock.time(), cpu_seconds()
    bench = make_bench(netlist_cell, path, corner, threshold, run_root, data, enable, output)
    try:
        states, found, report = search(bench, plan(bench))
        written = tables(bench, states)
        failures, checked = verify(bench, written, states, found)
    except BaseException:
        bench.close(check=False)
        raise
    bench.close()

    report.update({
        "corner": corner.name, "cell": netlist_cell.name, "workers": ngspice.workers(),
        "slews": bench.slews, "load": bench.load, "verification_trials": checked,
        "verification_failures": len(failures), "seconds": clock.time() - started,
        "cpu_seconds": cpu_seconds() - cpu,
        "references": [{"kind": key.kind, "edge": key.edge, "level": key.level, "related": key.related,
                        "constrained": key.constrained, "delay": outcome.delay, "settle": outcome.settle,
                        "transition": outcome.transition} for key, outcome in found.items()],
        "searches": [{"kind": s.kind, "edge": s.edge, "level": s.level, "index": list(s.index),
                      "value": state.value, "trials": state.trials, "interpolated": state.interpolated,
                      "doublings": state.doublings}
                     for s, state in states.items()],
    })
    return ConstraintResult(written, failures, report)
