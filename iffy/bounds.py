# ------------------------------------------------------------------------------
#  bounds.py    RC tree step and ramp response bounds
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import networkx as nx
import numpy as np

from iffy.tree import ROOT

BISECTION_STEPS  = 100
BRACKET_DOUBLING = 64
ORDER_TOLERANCE  = 1e-9


class BoundsError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Time constants
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Constants:
    driver_resistance: float
    t_p: float
    path_resistance: dict
    elmore: dict
    t_r: dict

    def bound(self, node):
        return StepBound(self.elmore[node], self.t_r[node], self.t_p)


def _check_tree(tree, root, driver_resistance):
    if not isinstance(tree, nx.DiGraph) or root not in tree:
        raise BoundsError(f"tree has no node {root!r}")
    if not math.isfinite(driver_resistance) or driver_resistance < 0.0:
        raise BoundsError(f"driver resistance {driver_resistance} is not a finite value >= 0")
    if tree.number_of_nodes() < 2 or not nx.is_arborescence(tree) or tree.in_degree(root):
        raise BoundsError(f"graph is not a tree rooted at {root!r}")
    for node, data in tree.nodes(data=True):
        if node == root:
            continue
        value = data.get("capacitance")
        if value is None:
            raise BoundsError(f"node {node!r} has no capacitance")
        if not (math.isfinite(value) and value > 0.0):
            raise BoundsError(f"node {node!r} has capacitance {value}")
    for parent, child, data in tree.edges(data=True):
        value = data.get("resistance")
        if value is None:
            raise BoundsError(f"edge {parent!r}-{child!r} has no resistance")
        if not (math.isfinite(value) and value > 0.0):
            raise BoundsError(f"edge {parent!r}-{child!r} has resistance {value}")


def constants(tree, driver_resistance=0.0, root=ROOT):
    """R_ii, T_Di, T_Ri of every node and the network's T_P, in linear time.

    The driver resistance sits between the ideal source and the root, and
    the root itself is reported only when it is nonzero.
    """
    driver_resistance = float(driver_resistance)
    _check_tree(tree, root, driver_resistance)
    order = list(nx.dfs_preorder_nodes(tree, root))
    parent_of = {child: parent for parent, child in tree.edges}

    # leaf to root
    c_down = {node: tree.nodes[node]["capacitance"] for node in order[1:]}
    c_down[root] = 0.0
    t_p = 0.0
    for node in reversed(order[1:]):
        parent = parent_of[node]
        c_down[parent] += c_down[node]
        t_p += tree.edges[parent, node]["resistance"] * c_down[node]
    t_p += driver_resistance * c_down[root]

    # root to leaf
    r_path = {root: driver_resistance}
    elmore = {root: driver_resistance * c_down[root]}
    second = {root: driver_resistance**2 * c_down[root]}
    for node in order[1:]:
        parent = parent_of[node]
        edge = tree.edges[parent, node]["resistance"]
        r_path[node] = r_path[parent] + edge
        elmore[node] = elmore[parent] + edge * c_down[node]
        second[node] = second[parent] + (r_path[node]**2 - r_path[parent]**2) * c_down[node]

    if driver_resistance == 0.0:
        for table in (r_path, elmore, second):
            del table[root]
    t_r = {node: second[node] / r_path[node] for node in r_path}
    return Constants(driver_resistance, t_p, r_path, elmore, t_r)


# ------------------------------------------------------------------------------
#  Step and ramp bounds of one node
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class StepBound:
    t_d: float
    t_r: float
    t_p: float

    def __post_init__(self):
        t_d, t_r, t_p = self.t_d, self.t_r, self.t_p
        if not all(math.isfinite(x) and x > 0.0 for x in (t_d, t_r, t_p)):
            raise BoundsError(f"time constants must be positive: T_D {t_d}, T_R {t_r}, T_P {t_p}")
        if t_r > t_d * (1.0 + ORDER_TOLERANCE) or t_d > t_p * (1.0 + ORDER_TOLERANCE):
            raise BoundsError(f"time constants out of order: T_R {t_r}, T_D {t_d}, T_P {t_p}")

        # Rounding can put T_R a few ulps above T_D, which would move the
        # knee below zero, so the three are clamped into order.
        object.__setattr__(self, "t_d", min(t_d, t_p))
        object.__setattr__(self, "t_r", min(t_r, self.t_d))

    # knees
    @property
    def upper_knee(self):
        return self.t_d - self.t_r

    @property
    def lower_knees(self):
        return self.t_d - self.t_r, self.t_p - self.t_r

    # unit step at t = 0
    def step_lower(self, t):
        a, r, p = self.t_d, self.t_r, self.t_p
        x = np.asarray(t, dtype=float)
        start, knee = self.lower_knees
        hyperbola = 1.0 - a / (np.clip(x, start, knee) + r)
        tail = 1.0 - (a / p) * np.exp(-(np.maximum(x, knee) - knee) / p)
        return np.where(x < start, 0.0, np.where(x < knee, hyperbola, tail))

    def step_upper(self, t):
        a, r, p = self.t_d, self.t_r, self.t_p
        x = np.asarray(t, dtype=float)
        knee = self.upper_knee
        line = 1.0 - (a - np.clip(x, 0.0, knee)) / p
        tail = 1.0 - (r / p) * np.exp(-(np.maximum(x, knee) - knee) / r)
        return np.where(x < 0.0, 0.0, np.where(x < knee, line, tail))

    # areas under the step bounds over a window ending at a given time
    def area_lower(self, end, width):
        a, r, p = self.t_d, self.t_r, self.t_p
        start, knee = self.lower_knees
        after_start = _share(end, width, start)
        after_knee = _share(end, width, knee)
        hyperbola_width = after_start - after_knee
        hyperbola_begin = np.maximum(end - width, start)
        tail_offset = np.maximum(end - knee - width, 0.0)
        hyperbola = hyperbola_width - a * np.log1p(hyperbola_width / (hyperbola_begin + r))
        tail = after_knee + a * np.exp(-tail_offset / p) * np.expm1(-after_knee / p)
        return hyperbola + tail

    def area_upper(self, end, width):
        a, r, p = self.t_d, self.t_r, self.t_p
        knee = self.upper_knee
        after_zero = _share(end, width, 0.0)
        after_knee = _share(end, width, knee)
        line_width = after_zero - after_knee
        line_begin = np.maximum(end - width, 0.0)
        tail_offset = np.maximum(end - knee - width, 0.0)
        line = line_width * (1.0 - (a - line_begin - 0.5 * line_width) / p)
        tail = after_knee + (r * r / p) * np.exp(-tail_offset / r) * np.expm1(-after_knee / r)
        return line + tail

    # saturated ramp from start over duration
    def _ramp(self, step, area, t, start, duration):
        if duration < 0.0 or not math.isfinite(duration):
            raise BoundsError(f"ramp duration {duration} is not a finite value >= 0")
        x = np.asarray(t, dtype=float) - start
        if duration == 0.0:
            return step(x)
        return area(x, duration) / duration

    def lower(self, t, start=0.0, duration=0.0, edge="rise"):
        if edge == "rise":
            return self._ramp(self.step_lower, self.area_lower, t, start, duration)
        if edge == "fall":
            return 1.0 - self._ramp(self.step_upper, self.area_upper, t, start, duration)
        raise BoundsError(f"edge must be rise or fall, not {edge!r}")

    def upper(self, t, start=0.0, duration=0.0, edge="rise"):
        if edge == "rise":
            return self._ramp(self.step_upper, self.area_upper, t, start, duration)
        if edge == "fall":
            return 1.0 - self._ramp(self.step_lower, self.area_lower, t, start, duration)
        raise BoundsError(f"edge must be rise or fall, not {edge!r}")

    # crossing window
    def crossing(self, level, start=0.0, duration=0.0, edge="rise"):
        """Earliest and latest time at which the response can cross a level.

        A falling edge reaches level L when the rising response reaches 1 - L.
        """
        level = np.asarray(level, dtype=float)
        if np.any(~np.isfinite(level)) or np.any(level <= 0.0) or np.any(level >= 1.0):
            raise BoundsError(f"crossing levels must lie strictly between 0 and 1: {level}")
        if edge not in ("rise", "fall"):
            raise BoundsError(f"edge must be rise or fall, not {edge!r}")
        rise_level = level if edge == "rise" else 1.0 - level

        def upper(t):
            return self.upper(t, start, duration)

        def lower(t):
            return self.lower(t, start, duration)

        earliest = _first_reach(upper, rise_level, start, duration + self.t_p)[0]
        latest = _first_reach(lower, rise_level, start, duration + self.t_p)[1]
        if level.ndim == 0:
            return float(earliest), float(latest)
        return earliest, latest


def _share(end, width, edge):
    """Part of the window [end - width, end] that lies after an edge.

    Piece widths are differences of these shares, so they add up to the
    window width even when the window is far shorter than its end time.
    """
    return np.clip(end - edge, 0.0, width)


def _first_reach(bound, level, start, span):
    """Bracket of the first time a nondecreasing bound reaches a level.

    Returns (below, above): the bound is under the level at 'below' (or
    'below' is the start, where it already reaches it) and at or over it at
    'above'.
    """
    level = np.asarray(level, dtype=float)
    low = np.full(level.shape, float(start))
    high = np.full(level.shape, float(start) + span)

    # bracket
    for _ in range(BRACKET_DOUBLING):
        short = bound(high) < level
        if not np.any(short):
            break
        high = np.where(short, start + 2.0 * (high - start), high)
    else:
        raise BoundsError(f"bound never reaches level {level} within {BRACKET_DOUBLING} doublings")

    # bisection
    already = bound(low) >= level
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        reached = bound(middle) >= level
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    high = np.where(already, low, high)
    return low, high
