# ------------------------------------------------------------------------------
#  test_bounds_arrays.py    array constants and crossing windows
# ------------------------------------------------------------------------------

import networkx as nx
import numpy as np
import pytest

from iffy import bounds, tree

CASES = tree.DEFAULT_FOLDER
LEVELS = np.array([0.1, 0.2, 0.5, 0.8, 0.9])
DURATIONS = [0.0, 1e-15, 1e-12, 1e-10, 1e-9, 1e-8]
DRIVERS = [0.0, 300.0]
AGREEMENT = 1e-15


def all_cases():
    return [path for name in tree.SETS for path in tree.set_files(name, CASES)]


def chain(resistances, capacitances):
    graph = nx.DiGraph()
    parent = tree.ROOT
    for k, (r, c) in enumerate(zip(resistances, capacitances), start=1):
        graph.add_edge(parent, f"n{k}", resistance=r)
        graph.nodes[f"n{k}"]["capacitance"] = c
        parent = f"n{k}"
    return graph


def stacked_bound(constants, names):
    """The existing StepBound with one row of constants a node.

    Its crossing then runs the old bracket and bisection on every node at
    once. __post_init__ takes only scalars, so its clamping is repeated here.
    """
    bound = object.__new__(bounds.StepBound)
    t_d = np.minimum([constants.elmore[n] for n in names], constants.t_p)[:, None]
    t_r = np.minimum([constants.t_r[n] for n in names], t_d[:, 0])[:, None]
    for field, value in (("t_d", t_d), ("t_r", t_r), ("t_p", constants.t_p)):
        object.__setattr__(bound, field, value)
    return bound


@pytest.fixture(scope="module")
def trees():
    return {path.stem: tree.read(path) for path in all_cases()}


# ------------------------------------------------------------------------------
#  Constants
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("driver_resistance", [0.0, 50.0, 300.0, 2000.0])
def test_constants_equal_the_graph_walk(trees, driver_resistance):
    for name, graph in trees.items():
        old = bounds.constants(graph, driver_resistance)
        new = bounds.TreeArrays(graph).constants(driver_resistance)
        assert sorted(new.names) == sorted(old.elmore), name
        for field in ("path_resistance", "elmore", "t_r"):
            expected = [getattr(old, field)[node] for node in new.names]
            np.testing.assert_allclose(getattr(new, field), expected, rtol=1e-12, atol=0,
                                       err_msg=f"{name} {field}")
        np.testing.assert_allclose(new.t_p, old.t_p, rtol=1e-12, atol=0, err_msg=name)


def test_arrays_hold_the_tree_in_preorder():
    graph = chain([80.0, 150.0], [3e-15, 2e-15])
    graph.add_edge("n1", "n9", resistance=40.0)
    graph.nodes["n9"]["capacitance"] = 7e-15
    arrays = bounds.TreeArrays(graph)
    assert arrays.names == [tree.ROOT, "n1", "n2", "n9"]
    assert list(arrays.parent) == [-1, 0, 1, 1]
    assert list(arrays.resistance) == [0.0, 80.0, 150.0, 40.0]
    assert list(arrays.capacitance) == [0.0, 3e-15, 2e-15, 7e-15]


def test_deep_chain_constants():
    rng = np.random.default_rng(7)
    count = 300
    graph = chain(rng.uniform(10.0, 500.0, count), rng.uniform(0.5e-15, 5e-15, count))
    old = bounds.constants(graph, 120.0)
    new = bounds.TreeArrays(graph).constants(120.0)
    np.testing.assert_allclose(new.elmore, [old.elmore[n] for n in new.names], rtol=1e-12, atol=0)
    np.testing.assert_allclose(new.t_r, [old.t_r[n] for n in new.names], rtol=1e-12, atol=0)


# ------------------------------------------------------------------------------
#  Windows against the bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("driver_resistance", DRIVERS)
@pytest.mark.parametrize("duration", DURATIONS)
def test_window_equals_the_bisection(trees, driver_resistance, duration):
    start = 5e-12
    for name, graph in trees.items():
        old = bounds.constants(graph, driver_resistance)
        new = bounds.TreeArrays(graph).constants(driver_resistance)
        reference = stacked_bound(old, new.names)
        for edge in ("rise", "fall"):
            earliest, latest = new.window(LEVELS, start, duration, edge)
            assert earliest.shape == latest.shape == (len(new.names), len(LEVELS))
            old_earliest, old_latest = reference.crossing(LEVELS, start, duration, edge)
            where = f"{name} {edge}"
            np.testing.assert_allclose(earliest, old_earliest, rtol=0, atol=AGREEMENT, err_msg=where)
            np.testing.assert_allclose(latest, old_latest, rtol=0, atol=AGREEMENT, err_msg=where)


@pytest.mark.parametrize("case", ["fit_1", "fit_2", "step_201", "unseen_124"])
@pytest.mark.parametrize("duration", [0.0, 1e-12, 1e-9])
def test_window_equals_the_crossing_of_each_node(trees, case, duration):
    old = bounds.constants(trees[case], 300.0)
    new = bounds.TreeArrays(trees[case]).constants(300.0)
    reference = stacked_bound(old, new.names)
    for edge in ("rise", "fall"):
        earliest, latest = new.window(LEVELS, 0.0, duration, edge)
        stacked_earliest, stacked_latest = reference.crossing(LEVELS, 0.0, duration, edge)
        for index, node in enumerate(new.names):
            old_earliest, old_latest = old.bound(node).crossing(LEVELS, 0.0, duration, edge)
            np.testing.assert_allclose(earliest[index], old_earliest, rtol=0, atol=AGREEMENT)
            np.testing.assert_allclose(latest[index], old_latest, rtol=0, atol=AGREEMENT)
            np.testing.assert_allclose(stacked_earliest[index], old_earliest, rtol=0, atol=1e-22)
            np.testing.assert_allclose(stacked_latest[index], old_latest, rtol=0, atol=1e-22)


@pytest.mark.parametrize("duration", DURATIONS)
def test_earliest_never_after_latest(trees, duration):
    levels = np.linspace(0.01, 0.99, 99)
    for name, graph in trees.items():
        constants = bounds.TreeArrays(graph).constants(300.0)
        for edge in ("rise", "fall"):
            earliest, latest = constants.window(levels, 0.0, duration, edge)
            assert np.all(earliest <= latest), (name, edge)
            assert np.all(earliest >= 0.0), (name, edge)


def test_step_window_in_closed_form():
    # one RC section: both bounds are 1 - exp(-t / RC)
    tau = 120.0 * 4e-15
    constants = bounds.TreeArrays(chain([120.0], [4e-15])).constants()
    earliest, latest = constants.window([0.5], start=1e-12)
    expected = 1e-12 + tau * np.log(2.0)
    assert earliest[0, 0] == pytest.approx(expected, rel=1e-14, abs=0)
    assert latest[0, 0] == pytest.approx(expected, rel=1e-14, abs=0)


def test_ramp_crossing_lies_within_a_duration_of_the_step(trees):
    constants = bounds.TreeArrays(trees["fit_2"]).constants(300.0)
    duration = 1e-10
    step = constants.window(LEVELS)
    ramp = constants.window(LEVELS, 0.0, duration)
    for step_time, ramp_time in zip(step, ramp):
        assert np.all(ramp_time >= step_time)
        assert np.all(ramp_time <= step_time + duration)


# ------------------------------------------------------------------------------
#  Garbled input
# ------------------------------------------------------------------------------

def test_missing_capacitance_fails():
    graph = chain([100.0, 20.0], [1e-15, 1e-15])
    del graph.nodes["n2"]["capacitance"]
    with pytest.raises(bounds.BoundsError, match="n2.*no capacitance"):
        bounds.TreeArrays(graph)


def test_bad_values_fail():
    graph = chain([100.0, -20.0], [1e-15, 1e-15])
    with pytest.raises(bounds.BoundsError, match="n1.*n2.*resistance -20"):
        bounds.TreeArrays(graph)

    graph = chain([100.0, 20.0], [1e-15, float("nan")])
    with pytest.raises(bounds.BoundsError, match="n2.*capacitance nan"):
        bounds.TreeArrays(graph)

    graph = chain([100.0, 20.0], [1e-15, 1e-15])
    del graph.edges["n1", "n2"]["resistance"]
    with pytest.raises(bounds.BoundsError, match="no resistance"):
        bounds.TreeArrays(graph)


def test_graphs_that_are_not_trees_fail():
    island = chain([100.0], [1e-15])
    island.add_node("n9", capacitance=1e-15)
    loop = chain([100.0, 20.0, 30.0], [1e-15] * 3)
    loop.add_edge("n3", "n2", resistance=10.0)
    ring = chain([100.0], [1e-15])
    ring.add_edge("n7", "n8", resistance=10.0)
    ring.add_edge("n8", "n7", resistance=10.0)
    into_root = chain([100.0], [1e-15])
    into_root.add_edge("n1", tree.ROOT, resistance=10.0)
    for graph in (island, loop, ring, into_root, nx.DiGraph([(tree.ROOT, "n1")]).subgraph([tree.ROOT]),
                  chain([100.0], [1e-15]).to_undirected()):
        with pytest.raises(bounds.BoundsError, match="not a tree|has no node"):
            bounds.TreeArrays(graph)
    with pytest.raises(bounds.BoundsError, match="has no node"):
        bounds.TreeArrays(chain([100.0], [1e-15]), root="top")


def test_bad_driver_levels_and_ramps_fail():
    constants = bounds.TreeArrays(chain([100.0, 20.0], [1e-15, 1e-15])).constants()
    with pytest.raises(bounds.BoundsError, match="driver"):
        bounds.TreeArrays(chain([100.0], [1e-15])).constants(-5.0)
    for level in (0.0, 1.0, float("nan"), [0.5, 1.0], [0.0, 0.5]):
        with pytest.raises(bounds.BoundsError, match="levels"):
            constants.window(level)
    with pytest.raises(bounds.BoundsError, match="duration"):
        constants.window(0.5, 0.0, -1e-12)
    with pytest.raises(bounds.BoundsError, match="edge"):
        constants.window(0.5, edge="both")
