# ------------------------------------------------------------------------------
#  reduce.py    Pi load and effective capacitance of RC trees
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import networkx as nx
import numpy as np

from iffy import bounds
from iffy.tree import ROOT, leaves

CEFF_TOLERANCE   = 0.01
CEFF_STEPS       = 20
NEAR_CAP_FLOOR   = 1e-9
BRACKET_DOUBLING = 64
BISECTION_STEPS  = 200
BISECTION_SPAN   = 1e-15
SERIES_LIMIT     = 1e-3


class ReduceError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Input checks
# ------------------------------------------------------------------------------

def _tree_name(tree, name):
    if name is not None:
        return name
    if isinstance(tree, nx.DiGraph) and tree.graph.get("name"):
        return tree.graph["name"]
    return "tree"


def _check(tree, name, driver_resistance=0.0, pins=None):
    try:
        bounds._check_tree(tree, ROOT, driver_resistance)
    except bounds.BoundsError as error:
        raise ReduceError(f"{name}: {error}") from None

    pins = dict(pins or {})
    for node, value in pins.items():
        if node == ROOT or node not in tree:
            raise ReduceError(f"{name}: pin capacitance on {node!r}, which is not a node of the tree")
        pins[node] = _positive(value, f"pin capacitance on {node!r}", name)
    return pins


def _number(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return math.nan


def _positive(value, what, name):
    number = _number(value)
    if not (math.isfinite(number) and number > 0.0):
        raise ReduceError(f"{name}: {what} {value!r} is not a positive value")
    return number


# ------------------------------------------------------------------------------
#  Elmore delay
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Elmore:
    delay: dict
    sink_delay: dict


def elmore(tree, driver_resistance=0.0, pins=None, name=None):
    """T_Di of every node behind R_d, and ln 2 T_Di at every leaf.

    The root appears only when R_d is nonzero, as in bounds.constants.
    """
    name = _tree_name(tree, name)
    driver_resistance = float(driver_resistance)
    pins = _check(tree, name, driver_resistance, pins)

    loaded = tree.copy()
    for node, value in pins.items():
        loaded.nodes[node]["capacitance"] += value
    delay = bounds.constants(loaded, driver_resistance).elmore
    sink_delay = {node: math.log(2.0) * delay[node] for node in leaves(tree)}
    return Elmore(delay, sink_delay)


# ------------------------------------------------------------------------------
#  Admittance moments and pi load
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Moments:
    y1: float
    y2: float
    y3: float


@dataclass(frozen=True)
class Pi:
    c_near: float
    r_pi: float
    c_far: float

    @property
    def total(self):
        return self.c_near + self.c_far


def moments(tree, pins=None, name=None):
    """y1, y2, y3 of the driving-point admittance at the root, in one leaf-to-root pass."""
    name = _tree_name(tree, name)
    pins = _check(tree, name, 0.0, pins)
    order = list(nx.dfs_preorder_nodes(tree, ROOT))
    parent_of = {child: parent for parent, child in tree.edges}

    # own capacitance
    admittance = {node: [tree.nodes[node]["capacitance"] + pins.get(node, 0.0), 0.0, 0.0]
                  for node in order[1:]}
    admittance[ROOT] = [0.0, 0.0, 0.0]

    # through each series resistor into the parent
    for node in reversed(order[1:]):
        parent = parent_of[node]
        r = tree.edges[parent, node]["resistance"]
        y1, y2, y3 = admittance[node]
        total = admittance[parent]
        total[0] += y1
        total[1] += y2 - r * y1 * y1
        total[2] += y3 - 2.0 * r * y1 * y2 + r * r * y1**3

    return Moments(*admittance[ROOT])


def pi_model(moments, name="pi load"):
    y1, y2, y3 = moments.y1, moments.y2, moments.y3
    if not (math.isfinite(y1) and math.isfinite(y2) and math.isfinite(y3)
            and y1 > 0.0 and y2 < 0.0 and y3 > 0.0):
        raise ReduceError(f"{name}: moments y1 {y1}, y2 {y2}, y3 {y3} do not have the signs of an RC tree")

    c_far = y2 * y2 / y3
    c_near = y1 - c_far
    r_pi = -y3 * y3 / y2**3

    # A single section leaves C_near at rounding level, of either sign, so
    # it is set to zero and the whole capacitance is placed far.
    if c_near < -NEAR_CAP_FLOOR * y1:
        raise ReduceError(f"{name}: near capacitance {c_near} is negative")
    if c_near < NEAR_CAP_FLOOR * y1:
        c_near, c_far = 0.0, y1
    return Pi(c_near, r_pi, c_far)


def pi_load(tree, pins=None, name=None):
    name = _tree_name(tree, name)
    return pi_model(moments(tree, pins, name), name)


# ------------------------------------------------------------------------------
#  Linear responses to a saturated ramp
# ------------------------------------------------------------------------------

def _first_order(rate, elapsed, duration):
    """Response of dz/dt = rate (u - z) from rest to a 0 to 1 ramp of the given duration."""
    if elapsed <= 0.0:
        return 0.0
    x = rate * elapsed
    if duration == 0.0:
        return -math.expm1(-x)
    if elapsed < duration:
        if x < SERIES_LIMIT:
            ramp = x * x * (0.5 - x * (1.0 / 6.0 - x * (1.0 / 24.0 - x / 120.0)))
        else:
            ramp = x + math.expm1(-x)
        return ramp / (rate * duration)
    y = rate * duration
    return 1.0 - math.exp(-(x - y)) * -math.expm1(-y) / y


def _source(elapsed, duration):
    if elapsed <= 0.0:
        return 0.0
    if elapsed >= duration:
        return 1.0
    return elapsed / duration


class _PiResponse:
    """Root voltage and stored charge of a pi load behind r_d, by its two modes.

    The state matrix C^-1 G is symmetrised with C^1/2 before the
    decomposition, so both rates come out real and positive.
    """

    def __init__(self, load, r_d, duration):
        self.duration = duration
        if load.c_near == 0.0:
            self.rates = [1.0 / ((r_d + load.r_pi) * load.c_far)]
            self.charge_weights = [load.c_far]
            self.root_weights = [r_d / (r_d + load.r_pi)]
            self.source_weight = load.r_pi / (r_d + load.r_pi)
            return

        g_near = 1.0 / r_d + 1.0 / load.r_pi
        g_pi = 1.0 / load.r_pi
        conductance = np.array([[g_near, -g_pi], [-g_pi, g_pi]])
        root = np.sqrt([load.c_near, load.c_far])
        rates, vectors = np.linalg.eigh(conductance / np.outer(root, root))

        drive = vectors.T @ (np.array([1.0 / r_d, 0.0]) / root)
        weights = (vectors / root[:, None]) * (drive / rates)
        self.rates = [float(rate) for rate in rates]
        self.root_weights = [float(w) for w in weights[0]]
        self.charge_weights = [float(w) for w in load.c_near * weights[0] + load.c_far * weights[1]]
        self.source_weight = 0.0

    def _sum(self, weights, elapsed):
        return sum(w * _first_order(rate, elapsed, self.duration)
                   for w, rate in zip(weights, self.rates))

    def root(self, elapsed):
        return self.source_weight * _source(elapsed, self.duration) + self._sum(self.root_weights, elapsed)

    def charge(self, elapsed):
        return self._sum(self.charge_weights, elapsed)


def _bisect(function, low, high, what, name):
    """Zero of a nondecreasing function that is negative at low, bracket grown upwards."""
    for _ in range(BRACKET_DOUBLING):
        if function(high) >= 0.0:
            break
        low, high = high, 2.0 * high
    else:
        raise ReduceError(f"{name}: no bracket for the {what} within {BRACKET_DOUBLING} doublings")

    for _ in range(BISECTION_STEPS):
        if high - low <= BISECTION_SPAN * high:
            break
        middle = 0.5 * (low + high)
        if function(middle) >= 0.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
#  Effective capacitance
# ------------------------------------------------------------------------------

def _check_pi(load, name):
    if not isinstance(load, Pi):
        raise ReduceError(f"{name}: load {load!r} is not a pi load")
    _positive(load.r_pi, "pi resistance", name)
    _positive(load.c_far, "far capacitance", name)
    if not (math.isfinite(_number(load.c_near)) and load.c_near >= 0.0):
        raise ReduceError(f"{name}: near capacitance {load.c_near!r} is not a value >= 0")


def _check_point(point, name, where):
    try:
        values = tuple(point)
    except TypeError:
        values = ()
    if len(values) != 3:
        raise ReduceError(f"{name}: {where} gave {point!r}, not (t0, dt, r_d)")
    t0, dt, r_d = (_number(value) for value in values)
    if not math.isfinite(t0):
        raise ReduceError(f"{name}: {where} gave start t0 {values[0]!r}, not a finite time")
    if not (math.isfinite(dt) and dt >= 0.0):
        raise ReduceError(f"{name}: {where} gave ramp duration dt {values[1]!r}, not a finite value >= 0")
    if not (math.isfinite(r_d) and r_d > 0.0):
        raise ReduceError(f"{name}: {where} gave driver resistance r_d {values[2]!r}, not a positive value")
    return t0, dt, r_d


def effective_capacitance(load, t0, dt, r_d, name="pi load"):
    """Lumped capacitance drawing the pi load's charge until its root crosses 50 %.

    Both circuits start from rest at t0, so t0 drops out of the result.
    """
    _check_pi(load, name)
    t0, dt, r_d = _check_point((t0, dt, r_d), name, "driver point")

    # 50 % crossing of the root under the pi load
    pi = _PiResponse(load, r_d, dt)
    if dt == 0.0 and pi.source_weight >= 0.5:
        raise ReduceError(f"{name}: a step behind {r_d:.6g} ohm lifts the root past 50 % at once, "
                          f"so no charge is drawn before the crossing")
    span = dt + (r_d + load.r_pi) * load.total
    crossing = _bisect(lambda t: pi.root(t) - 0.5, 0.0, span, "50 % crossing", name)
    charge = pi.charge(crossing)
    if not charge > 0.0:
        raise ReduceError(f"{name}: pi load draws no charge before its 50 % crossing")

    # lumped load with the same charge at that time
    def excess(capacitance):
        if capacitance <= 0.0:
            return -charge
        return capacitance * _first_order(1.0 / (r_d * capacitance), crossing, dt) - charge

    value = _bisect(excess, 0.0, load.total, "effective capacitance", name)
    if not (math.isfinite(value) and value > 0.0):
        raise ReduceError(f"{name}: effective capacitance {value} is not a positive value")
    return value


def solve_ceff(load, driver, name):
    """Fixed point of C -> Ceff(driver(C)) from the total capacitance.

    Returns the converged value and the number of steps taken.
    """
    _check_pi(load, name)
    values = [load.total]
    for step in range(1, CEFF_STEPS + 1):
        point = _check_point(driver(values[-1]), name, f"driver at {values[-1]:.6g} F")
        values.append(effective_capacitance(load, *point, name=name))
        if abs(values[-1] - values[-2]) < CEFF_TOLERANCE * values[-2]:
            return values[-1], step

    raise ReduceError(f"{name}: effective capacitance did not converge in {CEFF_STEPS} steps, "
                      f"last two values {values[-2] * 1e15:.6g} fF and {values[-1] * 1e15:.6g} fF")
