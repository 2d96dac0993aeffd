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


# ------------------------------------------------------------------------------
#  Array form of a tree
# ------------------------------------------------------------------------------

NEWTON_STEPS     = 100
NEWTON_TOLERANCE = 1e-18
NEWTON_RELATIVE  = 1e-15


class TreeArrays:
    """A tree held as arrays in preorder, the root at index 0.

    Edge resistance and capacitance are stored against the child node, so
    the root carries zeros.
    """

    def __init__(self, tree, root=ROOT):
        if not isinstance(tree, nx.DiGraph) or root not in tree:
            raise BoundsError(f"tree has no node {root!r}")
        not_a_tree = BoundsError(f"graph is not a tree rooted at {root!r}")

        # parents and edges
        parent_of, children, edges = {}, {}, {}
        for parent, neighbours in tree.adjacency():
            children[parent] = neighbours
            for child, data in neighbours.items():
                if child in parent_of:
                    raise not_a_tree
                parent_of[child] = parent
                edges[child] = data.get("resistance")
        if root in parent_of or len(children) < 2:
            raise not_a_tree

        # preorder and depth
        names, depth, parent_index = [], [], []
        stack = [(root, -1, 0)]
        while stack:
            node, parent, level = stack.pop()
            index = len(names)
            names.append(node)
            depth.append(level)
            parent_index.append(parent)
            stack.extend((child, index, level + 1) for child in reversed(children[node]))
        if len(names) != len(children):
            raise not_a_tree

        # element values
        capacitance = dict(tree.nodes(data="capacitance"))
        capacitance = [capacitance[node] for node in names[1:]]
        resistance = [edges[node] for node in names[1:]]
        if None in capacitance:
            node = names[1 + capacitance.index(None)]
            raise BoundsError(f"node {node!r} has no capacitance")
        if None in resistance:
            node = names[1 + resistance.index(None)]
            raise BoundsError(f"edge {parent_of[node]!r}-{node!r} has no resistance")
        self.capacitance = np.array([0.0] + capacitance, dtype=float)
        self.resistance = np.array([0.0] + resistance, dtype=float)
        for values, what in ((self.capacitance, "capacitance"), (self.resistance, "resistance")):
            bad = np.flatnonzero(~(np.isfinite(values[1:]) & (values[1:] > 0.0)))
            if bad.size:
                node = names[1 + bad[0]]
                where = f"node {node!r}" if what == "capacitance" else f"edge {parent_of[node]!r}-{node!r}"
                raise BoundsError(f"{where} has {what} {values[1 + bad[0]]}")

        size = len(names)
        self.root = root
        self.names = names
        self.parent = np.array(parent_index)

        # subtree ends
        subtree = [1] * size
        for index in range(size - 1, 0, -1):
            subtree[parent_index[index]] += subtree[index]
        order = np.arange(size)
        self._subtrees = np.stack((order, order + subtree), axis=1).ravel()

        # ancestor jumps of 1, 2, 4 ... generations, the root pointing at a zero pad
        ancestor = np.append(np.where(self.parent < 0, size, self.parent), size)
        self._jumps = [ancestor]
        while 2 ** len(self._jumps) <= max(depth):
            ancestor = ancestor[ancestor]
            self._jumps.append(ancestor)

    def __len__(self):
        return len(self.names)

    def _path_sums(self, weights):
        """Sum of the weights of every node and its ancestors, on the last axis."""
        total = np.concatenate((weights, np.zeros(weights.shape[:-1] + (1,))), axis=-1)
        for ancestor in self._jumps:
            total = total + total[..., ancestor]
        return total[..., :-1]

    def constants(self, driver_resistance=0.0):
        driver_resistance = float(driver_resistance)
        if not math.isfinite(driver_resistance) or driver_resistance < 0.0:
            raise BoundsError(f"driver resistance {driver_resistance} is not a finite value >= 0")

        # leaf to root
        padded = np.append(self.capacitance, 0.0)
        c_down = np.add.reduceat(padded, self._subtrees)[::2]
        t_p = float(np.dot(self.resistance[1:], c_down[1:])) + driver_resistance * c_down[0]

        # root to leaf
        r_path = driver_resistance + self._path_sums(self.resistance)
        r_parent = r_path[np.maximum(self.parent, 0)]
        steps = np.stack((self.resistance * c_down, (r_path**2 - r_parent**2) * c_down))
        steps[:, 0] = driver_resistance * c_down[0], driver_resistance**2 * c_down[0]
        elmore, second = self._path_sums(steps)

        first = 0 if driver_resistance > 0.0 else 1
        return ArrayConstants(driver_resistance, t_p, self.names[first:], r_path[first:],
                              elmore[first:], second[first:] / r_path[first:])


@dataclass(frozen=True, eq=False)
class ArrayConstants:
    driver_resistance: float
    t_p: float
    names: list
    path_resistance: np.ndarray
    elmore: np.ndarray
    t_r: np.ndarray

    def window(self, levels, start=0.0, duration=0.0, edge="rise"):
        """Earliest and latest crossing of every node (rows) at every level (columns).

        The earliest time is where the upper bound first reaches the level and
        the latest where the lower bound does, as in StepBound.crossing.
        """
        levels = np.atleast_1d(np.asarray(levels, dtype=float))
        if levels.ndim != 1 or np.any(~np.isfinite(levels)) or np.any(levels <= 0.0) or np.any(levels >= 1.0):
            raise BoundsError(f"crossing levels must lie strictly between 0 and 1: {levels}")
        if edge not in ("rise", "fall"):
            raise BoundsError(f"edge must be rise or fall, not {edge!r}")
        duration, start = float(duration), float(start)
        if duration < 0.0 or not math.isfinite(duration):
            raise BoundsError(f"ramp duration {duration} is not a finite value >= 0")
        if not math.isfinite(start):
            raise BoundsError(f"ramp start {start} is not finite")
        rise_level = levels if edge == "rise" else 1.0 - levels

        pieces = _Pieces(self.elmore, self.t_r, self.t_p)
        step = pieces.step_inverse(rise_level)
        if duration > 0.0:
            step = pieces.ramp_inverse(rise_level, step, duration)
        return start + step[0], start + step[1]


# ------------------------------------------------------------------------------
#  Piecewise bounds of many nodes
# ------------------------------------------------------------------------------

class _Pieces:
    """Upper (index 0) and lower (index 1) step bounds of every node.

    Each bound is 0 before its begin, a line (upper) or a hyperbola (lower)
    up to its knee, and 1 - amplitude exp(-(t - knee) / tau) after it.
    """

    def __init__(self, elmore, t_r, t_p):
        a = np.minimum(elmore, t_p)[:, None]
        r = np.minimum(t_r, a[:, 0])[:, None]
        p = np.full_like(a, t_p)
        self.a, self.r, self.p = a, r, p
        self.begin = np.stack((np.zeros_like(a), a - r))
        self.knee = np.stack((a - r, p - r))
        self.amplitude = np.stack((r / p, a / p))
        self.tau = np.stack((r, p))
        self.charge = self.amplitude * self.tau

    # distance 1 - v of the step bounds from their final value
    def distance(self, x):
        a, r, p = self.a, self.r, self.p
        inner = np.minimum(np.maximum(x, self.begin), self.knee)
        piece = np.empty(np.broadcast_shapes(x.shape, inner.shape))
        piece[..., 0, :, :] = (a - inner[..., 0, :, :]) / p
        piece[..., 1, :, :] = a / (inner[..., 1, :, :] + r)
        tail = self.amplitude * np.exp((self.knee - np.maximum(x, self.knee)) / self.tau)
        return np.where(x < self.begin, 1.0, np.where(x < self.knee, piece, tail))

    # area under the step bounds over the window [x - width, x]
    def area(self, x, width):
        a, r, p = self.a, self.r, self.p
        after_begin = np.minimum(np.maximum(x - self.begin, 0.0), width)
        after_knee = np.minimum(np.maximum(x - self.knee, 0.0), width)
        piece_width = after_begin - after_knee
        piece_begin = np.maximum(x - width, self.begin)
        piece = np.empty_like(piece_width)
        piece[0] = piece_width[0] * (a - piece_begin[0] - 0.5 * piece_width[0]) / p
        piece[1] = a * np.log1p(piece_width[1] / (piece_begin[1] + r))
        tail = (self.charge * np.exp((self.knee - np.maximum(x - width, self.knee)) / self.tau)
                * -np.expm1(-after_knee / self.tau))
        return after_begin - piece - tail

    def step_inverse(self, level):
        """First time each step bound reaches each level, in closed form."""
        a, r, p = self.a, self.r, self.p
        remaining = 1.0 - level
        jump = 1.0 - a / p
        line = a - p * remaining
        upper_tail = (a - r) + r * np.log(r / (p * remaining))
        upper = np.where(level <= jump, 0.0, np.where(level < 1.0 - r / p, line, upper_tail))
        hyperbola = a / remaining - r
        lower_tail = (p - r) + p * np.log(a / (p * remaining))
        lower = np.where(level < jump, hyperbola, lower_tail)
        return np.stack((upper, lower))

    def ramp_inverse(self, level, step, duration):
        """First time each ramp bound reaches each level.

        The ramp bound averages the step bound over the ramp, so it crosses
        within one duration after the step bound does. Newton steps that leave
        that bracket are replaced by bisection.
        """
        low, high = step, step + duration
        x = step + 0.5 * duration
        target = level * duration
        with np.errstate(divide="ignore", invalid="ignore"):
            for _ in range(NEWTON_STEPS):
                excess = self.area(x, duration) - target
                reached = excess >= 0.0
                low = np.where(reached, low, x)
                high = np.where(reached, x, high)
                ends = self.distance(np.stack((x - duration, x)))
                newton = x - excess / (ends[0] - ends[1])
                inside = (newton >= low) & (newton <= high)
                following = np.where(inside, newton, 0.5 * (low + high))
                change = np.abs(following - x)
                x = following
                if np.all(change <= np.maximum(NEWTON_TOLERANCE, NEWTON_RELATIVE * np.abs(x))):
                    return x
        raise BoundsError(f"ramp crossing did not converge in {NEWTON_STEPS} steps")
