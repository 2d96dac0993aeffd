# ------------------------------------------------------------------------------
#  test_reduce.py    pi load and effective capacitance tests
# ------------------------------------------------------------------------------

import math

import networkx as nx
import numpy as np
import pytest

from iffy import bounds, reduce, tree

CASES = sorted(tree.DEFAULT_FOLDER.glob("*.sp"))
F = 1e-15
PS = 1e-12

# a shielded pi load and a ramp used by the iteration tests
SHIELDED = reduce.Pi(2 * F, 1000.0, 10 * F)
RAMP = 20 * PS


def chain(resistances, capacitances):
    graph = nx.DiGraph(name="chain")
    parent = tree.ROOT
    for k, (r, c) in enumerate(zip(resistances, capacitances), start=1):
        graph.add_edge(parent, f"n{k}", resistance=r)
        graph.nodes[f"n{k}"]["capacitance"] = c
        parent = f"n{k}"
    return graph


# ------------------------------------------------------------------------------
#  Moments and pi values
# ------------------------------------------------------------------------------

def test_two_node_moments_by_hand():
    # R1 = 100 from root to a with C1 = 2 fF, R2 = 200 from a to b with C2 = 3 fF.
    #   b alone                 y = (3f, 0, 0)
    #   behind R2               y1 = 3f
    #                           y2 = -200 (3f)^2              = -1.8e-27
    #                           y3 = 200^2 (3f)^3             =  1.08e-39
    #   with C1 at a            y1 = 5f
    #   behind R1               y2 = -1.8e-27 - 100 (5f)^2    = -4.3e-27
    #                           y3 = 1.08e-39 - 2 100 5f (-1.8e-27) + 100^2 (5f)^3
    #                              = 1.08e-39 + 1.8e-39 + 1.25e-39 = 4.13e-39
    #   C_far = 4.3^2 / 4.13 fF          = 4.47700 fF
    #   C_near = 5 fF - C_far            = 0.52300 fF
    #   R_pi = 4.13^2 / 4.3^3 * 1000 ohm = 214.533 ohm
    graph = nx.DiGraph(name="hand")
    graph.add_edge(tree.ROOT, "a", resistance=100.0)
    graph.add_edge("a", "b", resistance=200.0)
    graph.nodes["a"]["capacitance"] = 2 * F
    graph.nodes["b"]["capacitance"] = 3 * F

    moments = reduce.moments(graph)
    assert moments.y1 == pytest.approx(5e-15, rel=1e-14, abs=0)
    assert moments.y2 == pytest.approx(-4.3e-27, rel=1e-14, abs=0)
    assert moments.y3 == pytest.approx(4.13e-39, rel=1e-14, abs=0)

    load = reduce.pi_load(graph)
    assert load.c_far == pytest.approx(4.3**2 / 4.13 * F, rel=1e-13, abs=0)
    assert load.c_near == pytest.approx(5 * F - 4.3**2 / 4.13 * F, rel=1e-12, abs=0)
    assert load.r_pi == pytest.approx(4.13**2 / 4.3**3 * 1000.0, rel=1e-13, abs=0)
    assert (load.c_far, load.c_near, load.r_pi) == pytest.approx(
        (4.47700 * F, 0.52300 * F, 214.533), rel=1e-5, abs=0)


def test_pin_capacitance_adds_to_its_node():
    pinned = reduce.moments(chain([100.0, 200.0], [2 * F, 3 * F]), pins={"n2": 1.5 * F})
    merged = reduce.moments(chain([100.0, 200.0], [2 * F, 4.5 * F]))
    assert (pinned.y1, pinned.y2, pinned.y3) == pytest.approx(
        (merged.y1, merged.y2, merged.y3), rel=1e-14, abs=0)


@pytest.mark.parametrize("resistance, capacitance", [(250.0, 7 * F), (3.3, 0.2 * F), (4e4, 80 * F)])
def test_single_section_pi_is_exact(resistance, capacitance):
    load = reduce.pi_load(chain([resistance], [capacitance]))
    assert load.c_near == 0.0
    assert load.c_far == pytest.approx(capacitance, rel=1e-14, abs=0)
    assert load.r_pi == pytest.approx(resistance, rel=1e-13, abs=0)


def dense_moments(graph):
    nodes = [n for n in graph if n != tree.ROOT]
    index = {n: i for i, n in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for parent, child, data in graph.edges(data=True):
        g = 1.0 / data["resistance"]
        j = index[child]
        conductance[j, j] += g
        if parent != tree.ROOT:
            i = index[parent]
            conductance[i, i] += g
            conductance[i, j] -= g
            conductance[j, i] -= g
    cap = np.array([graph.nodes[n]["capacitance"] for n in nodes])
    first = np.linalg.solve(conductance, cap)
    return cap.sum(), -cap @ first, first @ (cap * first)


@pytest.mark.parametrize("path", CASES, ids=lambda p: p.stem)
def test_moments_match_the_nodal_matrix(path):
    # With the root grounded, V(s) = 1 - s G^-1 C 1 + ..., so y2 = -C^T G^-1 C
    # and y3 = (G^-1 C)^T diag(C) (G^-1 C).
    graph = tree.read(path)
    moments = reduce.moments(graph)
    assert (moments.y1, moments.y2, moments.y3) == pytest.approx(dense_moments(graph), rel=1e-10, abs=0)

    load = reduce.pi_load(graph)
    assert load.c_near > 0.0 and load.c_far > 0.0 and load.r_pi > 0.0
    assert load.total == pytest.approx(moments.y1, rel=1e-14, abs=0)


# ------------------------------------------------------------------------------
#  Elmore delay
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("driver_resistance", [0.0, 50.0])
@pytest.mark.parametrize("path", CASES, ids=lambda p: p.stem)
def test_elmore_matches_the_bounds_engine(path, driver_resistance):
    graph = tree.read(path)
    result = reduce.elmore(graph, driver_resistance)
    expected = bounds.constants(graph, driver_resistance).elmore
    assert result.delay.keys() == expected.keys()
    for node, value in expected.items():
        assert result.delay[node] == pytest.approx(value, rel=1e-14, abs=0)

    assert sorted(result.sink_delay) == sorted(tree.leaves(graph))
    for node, value in result.sink_delay.items():
        assert value == pytest.approx(math.log(2.0) * expected[node], rel=1e-14, abs=0)


def test_elmore_with_pin_capacitance():
    graph = tree.read(tree.DEFAULT_FOLDER / "fit_1.sp")
    pins = {node: 1.7 * F for node, _ in graph.graph["sinks"]}
    loaded = graph.copy()
    for node, value in pins.items():
        loaded.nodes[node]["capacitance"] += value

    result = reduce.elmore(graph, 30.0, pins)
    expected = bounds.constants(loaded, 30.0).elmore
    for node, value in expected.items():
        assert result.delay[node] == pytest.approx(value, rel=1e-14, abs=0)
    assert graph.nodes["n3"]["capacitance"] == pytest.approx(4.23701 * F, rel=1e-14, abs=0)


# ------------------------------------------------------------------------------
#  Effective capacitance of one driver point
# ------------------------------------------------------------------------------

def test_lumped_load_gives_its_own_capacitance():
    load = reduce.pi_load(chain([1e-3], [5 * F]))
    for dt in (0.0, RAMP):
        assert reduce.effective_capacitance(load, 0.0, dt, 500.0) == pytest.approx(5 * F, rel=1e-5, abs=0)


def test_far_capacitance_is_shielded():
    load = reduce.pi_load(chain([20.0, 5000.0], [1 * F, 50 * F]))
    value = reduce.effective_capacitance(load, 0.0, RAMP, 300.0)
    assert 1 * F < value < 0.5 * load.total


def test_start_time_drops_out_and_a_short_ramp_meets_the_step():
    reference = reduce.effective_capacitance(SHIELDED, 0.0, RAMP, 800.0)
    assert reduce.effective_capacitance(SHIELDED, 1e-9, RAMP, 800.0) == pytest.approx(
        reference, rel=1e-9, abs=0)
    step = reduce.effective_capacitance(SHIELDED, 0.0, 0.0, 800.0)
    assert reduce.effective_capacitance(SHIELDED, 0.0, 1e-19, 800.0) == pytest.approx(
        step, rel=1e-5, abs=0)


def trapezoid_pi(load, t0, dt, r_d, steps_per_ramp=4000):
    """50 % time of the root and the charge then, by fixed-step trapezoidal integration."""
    h = dt / steps_per_ramp
    g_near = 1.0 / r_d + 1.0 / load.r_pi
    g_pi = 1.0 / load.r_pi
    a = np.array([[-g_near / load.c_near, g_pi / load.c_near],
                  [g_pi / load.c_far, -g_pi / load.c_far]])
    b = np.array([1.0 / (r_d * load.c_near), 0.0])
    left = np.linalg.inv(np.eye(2) - 0.5 * h * a)
    advance = (left @ (np.eye(2) + 0.5 * h * a)).tolist()
    drive = (left @ (0.5 * h * b)).tolist()

    def source(t):
        return min(max((t - t0) / dt, 0.0), 1.0)

    v1, v2, t = 0.0, 0.0, t0
    while True:
        u = source(t) + source(t + h)
        n1 = advance[0][0] * v1 + advance[0][1] * v2 + drive[0] * u
        n2 = advance[1][0] * v1 + advance[1][1] * v2 + drive[1] * u
        if n1 >= 0.5:
            share = (0.5 - v1) / (n1 - v1)
            crossing = t + share * h
            charge = load.c_near * 0.5 + load.c_far * (v2 + share * (n2 - v2))
            return crossing, charge
        v1, v2, t = n1, n2, t + h


def trapezoid_rc(capacitance, t0, dt, r_d, stop, steps_per_ramp=4000):
    h = dt / steps_per_ramp
    a = 0.5 * h / (r_d * capacitance)

    def source(t):
        return min(max((t - t0) / dt, 0.0), 1.0)

    v, t = 0.0, t0
    while t + h < stop:
        v = ((1.0 - a) * v + a * (source(t) + source(t + h))) / (1.0 + a)
        t += h
    last = stop - t
    a = 0.5 * last / (r_d * capacitance)
    v = ((1.0 - a) * v + a * (source(t) + source(stop))) / (1.0 + a)
    return capacitance * v


def test_effective_capacitance_against_trapezoidal_integration():
    t0, dt, r_d = 3 * PS, RAMP, 800.0
    crossing, charge = trapezoid_pi(SHIELDED, t0, dt, r_d)

    low, high = 0.0, SHIELDED.total
    for _ in range(40):
        middle = 0.5 * (low + high)
        if trapezoid_rc(middle, t0, dt, r_d, crossing) < charge:
            low = middle
        else:
            high = middle

    value = reduce.effective_capacitance(SHIELDED, t0, dt, r_d)
    assert value == pytest.approx(0.5 * (low + high), rel=1e-3, abs=0)
    assert 0.3 * SHIELDED.total < value < 0.9 * SHIELDED.total


# ------------------------------------------------------------------------------
#  Fixed-point iteration
# ------------------------------------------------------------------------------

def resistance_for(target, dt=RAMP):
    """Driver resistance at which the shielded load has a given Ceff."""
    low, high = math.log(1000.0), math.log(1e4)
    assert reduce.effective_capacitance(SHIELDED, 0.0, dt, math.exp(low)) < target
    assert reduce.effective_capacitance(SHIELDED, 0.0, dt, math.exp(high)) > target
    for _ in range(80):
        middle = 0.5 * (low + high)
        if reduce.effective_capacitance(SHIELDED, 0.0, dt, math.exp(middle)) < target:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


class ScriptedDriver:
    """Returns the k-th resistance on the k-th call, then repeats the last."""

    def __init__(self, resistances):
        self.resistances = resistances
        self.loads = []

    def __call__(self, load):
        self.loads.append(load)
        k = min(len(self.loads), len(self.resistances)) - 1
        return 0.0, RAMP, self.resistances[k]


def test_iteration_converges_in_exactly_three_steps():
    targets = [10 * F, 9 * F, 8.95 * F]
    driver = ScriptedDriver([resistance_for(c) for c in targets])
    value, steps = reduce.solve_ceff(SHIELDED, driver, "three")
    assert steps == 3
    assert value == pytest.approx(8.95 * F, rel=1e-9, abs=0)
    assert driver.loads == pytest.approx([SHIELDED.total, 10 * F, 9 * F], rel=1e-9, abs=0)


@pytest.mark.parametrize("move, steps", [(0.0101, 3), (0.0099, 2)])
def test_one_percent_rule(move, steps):
    targets = [10 * F, 10 * F * (1.0 - move)]
    driver = ScriptedDriver([resistance_for(c) for c in targets])
    value, taken = reduce.solve_ceff(SHIELDED, driver, "edge")
    assert taken == steps
    assert value == pytest.approx(targets[-1], rel=1e-9, abs=0)


def test_oscillating_driver_fails_after_twenty_steps():
    calls = []

    def driver(load):
        calls.append(load)
        return 0.0, RAMP, 100.0 if len(calls) % 2 else 20000.0

    with pytest.raises(reduce.ReduceError) as failure:
        reduce.solve_ceff(SHIELDED, driver, "iffy_tree_osc")
    assert len(calls) == 20

    odd = reduce.effective_capacitance(SHIELDED, 0.0, RAMP, 100.0)
    even = reduce.effective_capacitance(SHIELDED, 0.0, RAMP, 20000.0)
    message = str(failure.value)
    assert message.startswith("iffy_tree_osc:")
    assert "did not converge in 20 steps" in message
    assert f"{odd * 1e15:.6g} fF and {even * 1e15:.6g} fF" in message


# ------------------------------------------------------------------------------
#  Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("point, match", [
    ((0.0, RAMP, math.nan),  "r_d"),
    ((0.0, RAMP, math.inf),  "r_d"),
    ((0.0, RAMP, 0.0),       "r_d"),
    ((0.0, RAMP, -50.0),     "r_d"),
    ((0.0, -1 * PS, 500.0),  "dt"),
    ((0.0, math.inf, 500.0), "dt"),
    ((math.nan, RAMP, 500.0), "t0"),
    ((RAMP, 500.0),          "not \\(t0, dt, r_d\\)"),
    (None,                   "not \\(t0, dt, r_d\\)"),
])
def test_bad_driver_points_fail(point, match):
    with pytest.raises(reduce.ReduceError, match=f"bad_driver: .*{match}"):
        reduce.solve_ceff(SHIELDED, lambda load: point, "bad_driver")


def test_bad_trees_fail():
    two_parents = chain([100.0, 200.0], [2 * F, 3 * F])
    two_parents.add_edge(tree.ROOT, "n2", resistance=50.0)
    with pytest.raises(reduce.ReduceError, match="chain: .*not a tree"):
        reduce.moments(two_parents)

    missing = chain([100.0, 200.0], [2 * F, 3 * F])
    del missing.nodes["n2"]["capacitance"]
    with pytest.raises(reduce.ReduceError, match="n2.*no capacitance"):
        reduce.pi_load(missing)

    for resistances, capacitances in (([100.0, -5.0], [2 * F, 3 * F]),
                                      ([100.0, 200.0], [0.0, 3 * F]),
                                      ([100.0, math.nan], [2 * F, 3 * F])):
        with pytest.raises(reduce.ReduceError, match="chain: "):
            reduce.elmore(chain(resistances, capacitances))

    with pytest.raises(reduce.ReduceError, match="driver resistance"):
        reduce.elmore(chain([100.0], [2 * F]), -1.0)


def test_bad_pins_and_pi_values_fail():
    graph = chain([100.0, 200.0], [2 * F, 3 * F])
    with pytest.raises(reduce.ReduceError, match="'n7', which is not a node"):
        reduce.moments(graph, pins={"n7": 1 * F})
    with pytest.raises(reduce.ReduceError, match="'root', which is not a node"):
        reduce.moments(graph, pins={tree.ROOT: 1 * F})
    for value in (0.0, -1 * F, math.nan):
        with pytest.raises(reduce.ReduceError, match="pin capacitance on 'n2'"):
            reduce.elmore(graph, 10.0, pins={"n2": value})

    with pytest.raises(reduce.ReduceError, match="signs of an RC tree"):
        reduce.pi_model(reduce.Moments(5 * F, 4.3e-27, 4.13e-39))
    for load in (reduce.Pi(-1 * F, 100.0, 3 * F), reduce.Pi(1 * F, 0.0, 3 * F),
                 reduce.Pi(1 * F, 100.0, math.nan)):
        with pytest.raises(reduce.ReduceError, match="capacitance|resistance"):
            reduce.effective_capacitance(load, 0.0, RAMP, 500.0)


def test_step_into_a_bare_far_capacitor_fails():
    # With no near capacitance a step lifts the root to R_pi / (r_d + R_pi) at once.
    load = reduce.pi_load(chain([1000.0], [5 * F]))
    with pytest.raises(reduce.ReduceError, match="past 50 %"):
        reduce.effective_capacitance(load, 0.0, 0.0, 200.0)
    assert reduce.effective_capacitance(load, 0.0, RAMP, 200.0) > 0.0


def test_load_too_small_to_bisect_fails():
    # At 1e-323 F the Ceff bisection halves down to a capacitance of zero.
    # The 1e300 ohm driver keeps the load's time constant a normal number, so
    # the run gets that far.
    load = reduce.Pi(0.0, 1e-3, 1e-323)
    with pytest.raises(reduce.ReduceError, match="effective capacitance 0.0 is not a positive value"):
        reduce.effective_capacitance(load, 0.0, RAMP, 1e300)


# ------------------------------------------------------------------------------
#  Bisection span
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("root", [5 * F, 7.3 * F, 37 * F], ids=lambda root: f"{root / F:g}fF")
def test_bisection_closes_to_its_span(root):
    tried = []

    def above(value):
        tried.append(value)
        return value - root

    value = reduce._bisect(above, 0.0, 10 * F, "root", "span")
    low = max([0.0] + [x for x in tried if x < root])
    high = min(x for x in tried if x >= root)
    assert high - low <= reduce.BISECTION_SPAN * high
    assert low <= value <= high
    assert len(tried) < reduce.BISECTION_STEPS
