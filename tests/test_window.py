# ------------------------------------------------------------------------------
#  test_window.py    bounds windows of a cell driving RC trees
# ------------------------------------------------------------------------------

import json
import math
import re
import subprocess
from pathlib import Path

import networkx as nx
import numpy as np
import pytest

from iffy import cell_tree, cells, characterise, driver, kit, measure, netlist, ngspice, playback, raw, tree, window

PS, FF    = 1e-12, 1e-15
VDD       = 1.8
LEVELS    = measure.DRIVER_LEVELS
CELL      = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
DRIVERS   = Path(__file__).parent.parent / "models" / "tt" / "drivers.json"
THRESHOLDS = kit.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)

# one window: times in seconds from the input's 50 % crossing, slopes in share of VDD a second
BOUND = window.Bound(earliest=np.array([10.0, 20.0, 50.0, 80.0, 90.0]) * PS,
                     latest=np.array([30.0, 45.0, 90.0, 130.0, 150.0]) * PS,
                     early_slope=np.array([4e9, 5e9, 6e9, 5e9, 3e9]),
                     late_slope=np.array([3e9, 4e9, 5e9, 4e9, 2e9]))


def inside(bound):
    """Crossings halfway through the window at every level."""
    return list(0.5 * (bound.earliest + bound.latest))


def beyond(bound, k, side, pct):
    """A crossing pct % of VDD before the window's earliest or after its latest at level k."""
    if side == "early":
        return bound.earliest[k] - pct / 100.0 / bound.early_slope[k]
    return bound.latest[k] + pct / 100.0 / bound.late_slope[k]


def committed():
    """The committed tables of the cell's arc and the committed sink brackets."""
    data = driver.load(DRIVERS, "tt")
    return data["cells"][CELL]["A_Y"], data["sinks"]


# ------------------------------------------------------------------------------
#  Judge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["early", "late"])
def test_judge_limit_just_inside_and_just_past(side):
    for k in range(len(LEVELS)):
        for pct in (0.49, 0.51):
            times = inside(BOUND)
            times[k] = beyond(BOUND, k, side, pct)
            seconds, found = window.miss(times[k], BOUND, k)
            slope = BOUND.early_slope[k] if side == "early" else BOUND.late_slope[k]
            assert found == pytest.approx(pct, rel=1e-9)
            assert seconds == pytest.approx(pct / 100.0 / slope, rel=1e-9, abs=0)

            worst = window.judge({("tiny", "root", "rise"): times}, {("tiny", "rise"): {"root": BOUND}})
            assert worst.pct_vdd == pytest.approx(pct, rel=1e-9)
            assert (worst.pct_vdd > window.LIMIT_PCT_VDD) == (pct > 0.5)
            assert worst.where == ("tiny", "root", "rise", LEVELS[k])


def test_crossing_inside_has_negative_miss():
    seconds, pct = window.miss(BOUND.earliest[2] + 10 * PS, BOUND, 2)
    assert seconds == pytest.approx(-10 * PS, rel=1e-9, abs=0)
    assert pct == pytest.approx(-100.0 * 10 * PS * BOUND.early_slope[2], rel=1e-9)


# ------------------------------------------------------------------------------
#  Worst pick
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_of_picks_the_larger_share(order):
    # the smaller share lies further out in time, so a pick by seconds would fail
    big = window.Miss(2 * PS, 0.7, ("a", "root", "rise", 0.2))
    small = window.Miss(5 * PS, 0.3, ("b", "n3", "fall", 0.9))
    misses = [big, small] if order == "worst first" else [small, big]
    assert window.worst_of(misses) is big


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_judge_names_the_worse_crossing(order):
    big_times, small_times = inside(BOUND), inside(BOUND)
    big_times[1] = beyond(BOUND, 1, "late", 0.7)
    small_times[4] = beyond(BOUND, 4, "early", 0.3)
    crossings = {("case_a", "root", "rise"): big_times, ("case_b", "n3", "fall"): small_times}
    windows = {("case_a", "rise"): {"root": BOUND}, ("case_b", "fall"): {"n3": BOUND}}
    if order == "worst last":
        crossings = dict(reversed(crossings.items()))
        windows = dict(reversed(windows.items()))

    worst = window.judge(crossings, windows, ("cell", "A_Y", 10 * PS))
    assert worst.pct_vdd == pytest.approx(0.7, rel=1e-9)
    assert worst.where == ("cell", "A_Y", 10 * PS, "case_a", "root", "rise", 0.2)


# ------------------------------------------------------------------------------
#  Margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_margin_is_the_greatest_time_outside(order):
    # 3 ps early at 20 % and 2 ps late at 90 %; the late one lies further out in VDD
    early, late = inside(BOUND), inside(BOUND)
    early[1] = BOUND.earliest[1] - 3 * PS
    late[4] = BOUND.latest[4] + 2 * PS
    crossings = {("case_a", "root", "rise"): early, ("case_b", "n3", "rise"): late}
    windows = {("case_a", "rise"): {"root": BOUND}, ("case_b", "rise"): {"n3": BOUND}}
    if order == "worst last":
        crossings = dict(reversed(crossings.items()))
    assert window.worst_seconds(crossings, windows) == pytest.approx(3 * PS, rel=1e-9, abs=0)


class Stop(Exception):
    pass


def test_the_margin_reads_fit_trees_alone(monkeypatch):
    tables, sinks = committed()
    read, run = [], []
    real_read = tree.read

    def recording_read(path):
        read.append(Path(path).name)
        return real_read(path)

    def stopping_run(setup, cases, paths, plan, run_dir, tmax_divisor=1):
        run.extend(case.name for case in cases)
        raise Stop

    monkeypatch.setattr(tree, "read", recording_read)
    monkeypatch.setattr(cell_tree, "run", stopping_run)
    spec = cells.spec(CELL)
    setup = characterise.Setup(spec, spec.arcs[0], kit.corner("tt"), None, None, THRESHOLDS, Path("unused"))
    with pytest.raises(Stop):
        window.fit_margin(setup, {}, tables, sinks, Path("unused"))
    assert sorted(read) == sorted(f"fit_{seed}.sp" for seed in window.FIT_SAMPLE)
    assert sorted(run) == sorted(f"fit_{seed}" for seed in window.FIT_SAMPLE)


def test_margin_is_negative_when_every_crossing_lies_inside():
    crossings = {("case_a", "root", "rise"): inside(BOUND)}
    found = window.worst_seconds(crossings, {("case_a", "rise"): {"root": BOUND}})
    assert found == pytest.approx(-min(0.5 * (BOUND.latest - BOUND.earliest)), rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
#  Bench figures over the arcs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_summary_takes_the_greatest_figure_of_any_arc(order):
    first = {"worst": window.Miss(2 * PS, 0.3, ("cell", "A_X", 10 * PS, "gate_301", "n2", "rise", 0.5)),
             "widths": [40.0, 50.0], "negative_delays": 1, "overshoot_pct_vdd": 21.5,
             "step": (0.9, ("gate_302", "n7"))}
    second = {"worst": window.Miss(5 * PS, -0.2, ("cell", "SLEEP_X", 10 * PS, "gate_302", "n7", "fall", 0.1)),
              "widths": [60.0], "negative_delays": 0, "overshoot_pct_vdd": 3.0,
              "step": (0.4, ("gate_301", "n2"))}
    results = [first, second] if order == "worst first" else [second, first]
    figures = window.summary(results)
    assert figures["worst"] is first["worst"]
    assert figures["width_pct"] == 50.0
    assert figures["negative_delays"] == 1
    assert figures["overshoot_pct_vdd"] == 21.5
    assert figures["step"] == (0.9, ("gate_302", "n7"))


def test_summary_needs_a_result_and_leaves_out_an_empty_width():
    with pytest.raises(window.WindowError, match="no arc result"):
        window.summary([])
    alone = {"worst": window.Miss(0.0, -1.0, ()), "widths": [], "negative_delays": 3, "overshoot_pct_vdd": 0.0,
             "step": (0.1, ())}
    assert window.summary([alone])["width_pct"] is None


# ------------------------------------------------------------------------------
#  Missing or garbled input
# ------------------------------------------------------------------------------

def test_judge_fails_on_missing_or_garbled_crossings():
    windows = {("tiny", "rise"): {"root": BOUND, "n1": BOUND}}
    good = {("tiny", "root", "rise"): inside(BOUND), ("tiny", "n1", "rise"): inside(BOUND)}
    assert window.judge(good, windows).pct_vdd < 0.0

    # a sink with no crossing
    with pytest.raises(window.WindowError, match="no crossings of tiny node n1 rise"):
        window.judge({("tiny", "root", "rise"): inside(BOUND)}, windows)

    # a crossing with no window
    with pytest.raises(window.WindowError, match="tiny node n2 rise: no window"):
        window.judge({**good, ("tiny", "n2", "rise"): inside(BOUND)}, windows)

    # not five finite times
    for times in (inside(BOUND)[:4], inside(BOUND)[:2] + [math.nan] + inside(BOUND)[3:]):
        with pytest.raises(window.WindowError, match="not 5 finite times"):
            window.judge({**good, ("tiny", "n1", "rise"): times}, windows)

    with pytest.raises(window.WindowError, match="no crossing to judge"):
        window.judge({}, {})
    with pytest.raises(window.WindowError, match="no miss"):
        window.worst_of([])


def pulse_point():
    """An inverter's point of two runs of 1.12 ns: the input rises 20 ps into the first and
    falls 20 ps into the second, over 100 ps each, at 1.14 ns of the record."""
    ramp, width = 100 * PS, 1e-9
    parts = characterise.windows("pulse", ramp, width, False)
    params = dict(slew=60 * PS, ramp=ramp, width=width, quiet=2 * width, vdd=VDD, threshold=THRESHOLDS,
                  windows=parts)
    return ngspice.Point("slew0", parts[0].stop, params, runs=2)


def tiny_case():
    """A one-sink case, the time axis of pulse_point in 1 ps steps, and its traces from
    corners in ps."""
    graph = nx.DiGraph(name="tiny")
    graph.graph["sinks"] = [("n1", "sky130_fd_sc_hd__inv_1")]
    time = np.arange(0.0, 2240.5, 1.0) * PS

    def trace(corners):
        at, value = zip(*corners)
        return np.interp(time, np.array(at) * PS, value)

    return cell_tree.Case("tiny", Path("tiny.sp"), graph), time, trace


def test_reducer_fails_on_a_sink_that_never_crosses():
    case, time, trace = tiny_case()
    point = pulse_point()

    # the output falls 50 to 250 ps and rises 1170 to 1370 ps
    traces = {"time": time,
              "v(in)": trace([(0, 0), (20, 0), (120, VDD), (1140, VDD), (1240, 0), (2240, 0)]),
              "v(tiny_root)": trace([(0, VDD), (50, VDD), (250, 0), (1170, 0), (1370, VDD), (2240, VDD)])}
    reduce = cell_tree.reducer([case])

    # a sink that follows the root
    traces["v(tiny_n1)"] = traces["v(tiny_root)"]
    row = reduce(point, traces)
    assert set(row["crossings"]) == {("tiny", node, edge) for node in ("root", "n1") for edge in ("rise", "fall")}
    # input 50 % at 70 ps, root 50 % at 150 ps
    assert row["crossings"][("tiny", "root", "fall")][2] == pytest.approx(80 * PS, rel=1e-9, abs=0)

    # the root lifted 0.1 V past VDD before it falls gives 0.1 / 1.8 of VDD
    assert row["overshoot_pct_vdd"] == pytest.approx(0.0, abs=1e-9)
    lifted = dict(traces)
    lifted["v(tiny_root)"] = trace([(0, VDD), (30, VDD + 0.1), (50, VDD), (250, 0), (1170, 0), (1370, VDD),
                                    (2240, VDD)])
    assert reduce(point, lifted)["overshoot_pct_vdd"] == pytest.approx(100.0 * 0.1 / VDD, rel=1e-9)

    # a sink already low when the output's falling edge begins
    traces["v(tiny_n1)"] = trace([(0, 0), (1170, 0), (1370, VDD), (2240, VDD)])
    with pytest.raises(cell_tree.CellTreeError, match="tiny node n1 fall: 0 crossings"):
        reduce(point, traces)


def test_reducer_reads_each_pi_edge_and_fails_without_its_trace():
    case, time, trace = tiny_case()
    point = pulse_point()

    # the pi root falls 10 ps after the tree's root and rises 20 ps after it
    root = trace([(0, VDD), (50, VDD), (250, 0), (1170, 0), (1370, VDD), (2240, VDD)])
    traces = {"time": time, "v(in)": trace([(0, 0), (20, 0), (120, VDD), (1140, VDD), (1240, 0), (2240, 0)]),
              "v(tiny_root)": root, "v(tiny_n1)": root,
              "v(tiny_pi)": trace([(0, VDD), (60, VDD), (260, 0), (1190, 0), (1390, VDD), (2240, VDD)])}
    reduce = cell_tree.reducer([case], {("tiny", "rise"): "tiny_pi", ("tiny", "fall"): "tiny_pi"})
    row = reduce(point, traces)
    assert row["pi"][("tiny", "fall")][2] - row["crossings"][("tiny", "root", "fall")][2] == \
        pytest.approx(10 * PS, rel=1e-6)
    assert row["pi"][("tiny", "rise")][2] - row["crossings"][("tiny", "root", "rise")][2] == \
        pytest.approx(20 * PS, rel=1e-6)

    del traces["v(tiny_pi)"]
    with pytest.raises(cell_tree.CellTreeError, match="no trace v\\(tiny_pi\\) for the pi load of tiny"):
        reduce(point, traces)


def test_cell_tables_fail_without_the_cell_or_its_arc():
    assert window.cell_tables({"corner": "tt", "cells": {CELL: {"A_Y": {"margin": 0.0}}}}, CELL)[1] == \
        {"A_Y": {"margin": 0.0}}
    with pytest.raises(window.WindowError, match=f"no driver tables of {CELL} at tt"):
        window.cell_tables({"corner": "tt", "cells": {}}, CELL)
    with pytest.raises(window.WindowError, match=f"no driver tables of {CELL} A_Y at tt"):
        window.cell_tables({"corner": "tt", "cells": {CELL: {"B_Y": {"margin": 0.0}}}}, CELL)


def small_tables():
    figures = {"t0": 1 * PS, "dt": 20 * PS, "r_d": 1000.0, "residual": 0.1 * PS}
    edge = {figure: [[value, value], [value, value]] for figure, value in figures.items()}
    return {"slews": [10 * PS, 100 * PS], "loads": [1 * FF, 10 * FF], "rise": edge, "fall": edge, "margin": 1 * PS}


def drop_sinks(data):
    del data["sinks"]


def swap_bracket(data):
    data["sinks"]["sky130_fd_sc_hd__inv_1"]["rise"] = [3 * FF, 2 * FF]


def drop_margin(data):
    del data["cells"][CELL]["A_Y"]["margin"]


@pytest.mark.parametrize("garble, message", [
    (drop_sinks,   "no 'sinks'"),
    (swap_bracket, "sink sky130_fd_sc_hd__inv_1 rise capacitance .* is not a bracket"),
    (drop_margin,  f"{CELL} A_Y window margin None is not a finite value"),
])
def test_garbled_driver_file_fails(tmp_path, garble, message):
    path = driver.write(tmp_path / "tt" / "drivers.json", "tt", {CELL: {"A_Y": small_tables()}}, "pytest",
                        {"sky130_fd_sc_hd__inv_1": {"rise": [1 * FF, 2 * FF], "fall": [1 * FF, 2 * FF]}})
    loaded = driver.load(path, "tt")
    assert loaded["cells"][CELL]["A_Y"]["margin"] == pytest.approx(1 * PS, rel=1e-6, abs=0)

    data = json.loads(path.read_text())
    garble(data)
    path.write_text(json.dumps(data))
    with pytest.raises(driver.DriverError, match=message):
        driver.load(path, "tt")


# ------------------------------------------------------------------------------
#  Window order on every tree case
# ------------------------------------------------------------------------------

def test_window_order_on_every_tree_case():
    tables, sinks = committed()
    paths = tree.set_files("fit") + tree.set_files("unseen") + tree.set_files("gate")
    assert len(paths) == 72
    for path in paths:
        graph = tree.read(path)
        for edge in window.EDGES:
            for index in window.slew_indices(tables):
                found = window.window(graph, tables, edge, index, sinks, tables["margin"], path.stem)
                assert set(found) == set(graph.nodes)
                for node, bound in found.items():
                    where = (path.stem, edge, index, node)
                    assert np.all(bound.earliest < bound.latest), where
                    # a falling edge's levels count from VDD down, so its times rise with the level too
                    assert np.all(np.diff(bound.earliest) > 0.0), where


# ------------------------------------------------------------------------------
#  Grid neighbours and window widths
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, indices", [
    (2 * FF,   4 * FF,   [1, 2]),
    (3 * FF,   5 * FF,   [1, 2, 3]),
    (2 * FF,   2 * FF,   [1]),
    (0.5 * FF, 1.5 * FF, [0, 1]),
    (0.2 * FF, 0.5 * FF, [0]),
    (9 * FF,   12 * FF,  [3]),
    (6 * FF,   12 * FF,  [2, 3]),
    (0.5 * FF, 12 * FF,  [0, 1, 2, 3]),
])
def test_neighbours_on_and_off_the_grid(low, high, indices):
    assert window.neighbours([1 * FF, 2 * FF, 4 * FF, 8 * FF], low, high) == indices


def test_widths_leave_out_non_positive_delays():
    windows = {("tiny", "rise"): {"root": BOUND, "n1": BOUND, "n2": BOUND, "n3": BOUND}}
    early, late = inside(BOUND), inside(BOUND)
    early[2], late[2] = -3 * PS, 60 * PS
    at_zero = inside(BOUND)
    at_zero[2] = 0.0
    crossings = {("tiny", "root", "rise"): inside(BOUND), ("tiny", "n1", "rise"): early,
                 ("tiny", "n2", "rise"): late, ("tiny", "n3", "rise"): at_zero}

    shares, left_out = window.widths(crossings, windows)
    assert left_out == 2
    assert shares == [pytest.approx(100.0 * (90 - 50) / 60, rel=1e-9)]


# ------------------------------------------------------------------------------
#  Time step of a tree
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fast, step", [
    (1e-9,      10.0 * PS),
    (250 * PS,  10.0 * PS),
    (249 * PS,  5.0 * PS),
    (125 * PS,  5.0 * PS),
    (124 * PS,  2.5 * PS),
    (20 * PS,   0.625 * PS),
])
def test_tree_step_is_a_share_of_the_edge_capped_and_rounded_down(fast, step):
    found = cell_tree.tree_step(fast)
    assert found == pytest.approx(step, rel=1e-12, abs=0)
    assert found <= fast / cell_tree.STEPS_PER_EDGE * (1.0 + 1e-12)
    assert found <= cell_tree.TMAX_CAP


@pytest.mark.parametrize("fast", [0.0, -1 * PS, math.nan, math.inf])
def test_tree_step_refuses_a_garbled_edge(fast):
    with pytest.raises(cell_tree.CellTreeError, match="is not a positive time"):
        cell_tree.tree_step(fast)


def fake_case(name):
    graph = nx.DiGraph(name=name)
    graph.graph["sinks"] = []
    return cell_tree.Case(name, Path(f"{name}.sp"), graph)


def entry(slew, fast, settle):
    return cell_tree.Schedule(slew, fast, settle, 10 * PS, 0.0, 100 * PS)


@pytest.mark.parametrize("order", ["light first", "heavy first"])
def test_groups_share_a_session_only_on_equal_steps(order):
    # light and other_light take 0.625 ps at the smallest slew, heavy 5 ps
    plan = {"light": [entry(10 * PS, 20 * PS, 1e-9), entry(1e-9, 600 * PS, 2e-9)],
            "other_light": [entry(10 * PS, 22 * PS, 3e-9), entry(1e-9, 700 * PS, 4e-9)],
            "heavy": [entry(10 * PS, 200 * PS, 5e-9), entry(1e-9, 900 * PS, 6e-9)]}
    cases = [fake_case(name) for name in (plan if order == "light first" else reversed(plan))]
    found = cell_tree.groups(cases, plan)
    assert [steps for steps, _ in found] == [(5 * PS, 10 * PS), (0.625 * PS, 10 * PS)]
    assert [case.name for case in found[0][1]] == ["heavy"]
    assert {case.name for case in found[1][1]} == {"light", "other_light"}

    with pytest.raises(cell_tree.CellTreeError, match="no plan for unknown"):
        cell_tree.groups([*cases, fake_case("unknown")], plan)


def test_plan_steps_each_tree_from_its_own_edges():
    tables, sinks = committed()
    light, heavy = cell_tree.load_cases("unseen", (101, 102))
    _, alone = window.plan([light], tables, sinks, 0.0, THRESHOLDS)
    _, together = window.plan([light, heavy], tables, sinks, 0.0, THRESHOLDS)
    assert together[light.name] == alone[light.name]

    # the driver's edge into the 40-node tree is slower than into the 3-node tree at every
    # slew; the cell's own switching is the same for both
    for heavy_entry, light_entry, index in zip(together[heavy.name], together[light.name],
                                               window.slew_indices(tables)):
        assert heavy_entry.slew == light_entry.slew == tables["slews"][index]
        assert heavy_entry.fast > light_entry.fast > 0.0
        assert (heavy_entry.quick, heavy_entry.begin, heavy_entry.end) == \
            (light_entry.quick, light_entry.begin, light_entry.end) == \
            window.cell_switching(tables, heavy_entry.slew, THRESHOLDS)


# ------------------------------------------------------------------------------
#  Ticks where the cell moves
# ------------------------------------------------------------------------------

TICK_PARAMS = {"t0": 20 * PS, "ramp": 100 * PS, "width": 2e-9, "edge": 50 * PS, "lead": 30 * PS, "tick": 2 * PS}


def evaluate(expression):
    for name, value in TICK_PARAMS.items():
        expression = re.sub(rf"\b{name}\b", repr(value), expression)
    assert re.fullmatch(r"[0-9.e+\-*/ ]+", expression), expression
    return eval(expression)


def tick_times(line, source):
    """Times of one tick source's PWL corners at TICK_PARAMS."""
    body = re.fullmatch(rf"{source} \w+ 0 pwl\((.*)\)", line).group(1)
    fields = re.findall(r"'[^']*'|\S+", body)
    assert all(float(level) == 0.0 for level in fields[1::2])
    return np.array([evaluate(field.strip("'")) for field in fields[0::2]])


def arc_setup(cell, arc_name):
    spec = cells.spec(cell)
    arc = next(arc for arc in spec.arcs if arc.name == arc_name)
    return characterise.Setup(spec, arc, kit.corner("ss"), None, None, THRESHOLDS, Path("unused"))


@pytest.mark.parametrize("cell, arc_name", [(CELL, "A_Y"), ("sky130_fd_sc_hd__lpflow_inputisolatch_1", "SLEEP_B_Q")])
@pytest.mark.parametrize("divisor", [1, 4])
def test_ticks_cut_every_input_ramp_and_the_cells_switching(cell, arc_name, divisor):
    setup = arc_setup(cell, arc_name)
    count = 7 * divisor
    ramp_line, cell_line = cell_tree.ticks(setup, count, divisor).splitlines()
    on_ramp, on_cell = tick_times(ramp_line, "vtick_ramp"), tick_times(cell_line, "vtick_cell")
    assert np.all(np.diff(on_ramp) >= 0.0) and np.all(np.diff(on_cell) >= 0.0)
    span = (THRESHOLDS.slew_high_rise - THRESHOLDS.slew_low_rise) * TICK_PARAMS["ramp"]
    limit = span / cell_tree.STEPS_PER_EDGE / divisor
    for start in cell_tree.ramp_starts(setup.arc.stimulus):
        begin = evaluate(start)
        inner = on_ramp[(on_ramp >= begin - 1e-18) & (on_ramp <= begin + TICK_PARAMS["ramp"] + 1e-18)]
        assert inner[0] == pytest.approx(begin, abs=1e-18)
        assert inner[-1] == pytest.approx(begin + TICK_PARAMS["ramp"], abs=1e-18)
        assert np.max(np.diff(inner)) <= limit * (1.0 + 1e-9)
        # not much finer than needed: the whole ramp in under 1.1 times the parts it needs
        assert len(inner) - 1 <= 1.1 * TICK_PARAMS["ramp"] / limit
        # count + 1 cell ticks, tick apart, from lead after the ramp's start
        first = begin + TICK_PARAMS["lead"]
        found = on_cell[(on_cell >= first - 1e-18) & (on_cell <= first + count * TICK_PARAMS["tick"] + 1e-18)]
        assert len(found) == count + 1
        assert np.allclose(np.diff(found), TICK_PARAMS["tick"], rtol=1e-9, atol=0)


@pytest.mark.parametrize("count, divisor", [(0, 1), (-1, 1), (1.5, 1), (4.0, 1), (3, 0), (3, 2.0)])
def test_ticks_refuse_a_count_or_divisor_that_is_not_whole(count, divisor):
    with pytest.raises(cell_tree.CellTreeError, match="is not a whole number"):
        cell_tree.ticks(arc_setup(CELL, "A_Y"), count, divisor)


def test_ramp_starts_refuse_an_unknown_stimulus():
    with pytest.raises(cell_tree.CellTreeError, match="unknown stimulus 'nokit'"):
        cell_tree.ramp_starts("nokit")


@pytest.mark.parametrize("order", ["slow first", "quick first"])
def test_tick_count_covers_the_slew_that_needs_most(order):
    # ticks 1.8 times a 25th of the quick edge apart: 100 ps over 3.6 ps ticks needs 28 at
    # the first slew, 300 ps over 18 ps ticks 17 at the second
    assert cell_tree.tick_spacing(50 * PS) == pytest.approx(3.6 * PS, rel=1e-12)
    entries = [cell_tree.Schedule(10 * PS, 1.0, 1.0, 50 * PS, 20 * PS, 120 * PS),
               cell_tree.Schedule(1e-9, 1.0, 1.0, 250 * PS, 0.0, 300 * PS)]
    if order == "quick first":
        entries.reverse()
    assert cell_tree.tick_count(entries) == 28
    assert cell_tree.tick_count(entries, 4) == 112
    # at a whole number of ticks, and just past it
    at = 0 if order == "slow first" else 1
    entries[at] = cell_tree.Schedule(10 * PS, 1.0, 1.0, 50 * PS, 20 * PS, 20 * PS + 28 * 3.6 * PS)
    assert cell_tree.tick_count(entries) == 28
    entries[at] = cell_tree.Schedule(10 * PS, 1.0, 1.0, 50 * PS, 20 * PS, 20.01 * PS + 28 * 3.6 * PS)
    assert cell_tree.tick_count(entries) == 29


def test_cell_switching_by_hand():
    tables, _ = committed()
    slew = tables["slews"][0]
    low = tables["loads"][0]
    rise = driver.model_crossings(*driver.lookup(tables, "rise", slew, low), low)
    fall = driver.model_crossings(*driver.lookup(tables, "fall", slew, low), low)
    quick, begin, end = window.cell_switching(tables, slew, THRESHOLDS)
    assert quick == pytest.approx(min(rise[3] - rise[1], fall[3] - fall[1]), rel=1e-12)
    half = 0.5 * THRESHOLDS.full_ramp(slew)
    span = max(rise[-1], fall[-1]) - min(rise[0], fall[0])
    assert end == pytest.approx(half + max(rise[-1], fall[-1]) + span, rel=1e-12)
    assert begin == pytest.approx(max(0.0, half + min(0.0, rise[0], fall[0]) - 2.0 * span), abs=1e-18)
    assert 0.0 <= begin < half < end

    # the same with the edges swapped, and at the largest slew, where the switching starts
    # well after the ramp's start
    swapped = {**tables, "rise": tables["fall"], "fall": tables["rise"]}
    assert window.cell_switching(swapped, slew, THRESHOLDS) == pytest.approx((quick, begin, end), rel=1e-12)
    quick, begin, end = window.cell_switching(tables, tables["slews"][-1], THRESHOLDS)
    assert 0.0 < begin < 0.5 * THRESHOLDS.full_ramp(tables["slews"][-1]) < end


def test_cell_switching_refuses_a_garbled_driver():
    tables, _ = committed()
    garbled = {**tables, "rise": {**tables["rise"], "dt": [[-1.0] * len(row) for row in tables["rise"]["dt"]]}}
    with pytest.raises((window.WindowError, driver.DriverError, ValueError)):
        window.cell_switching(garbled, tables["slews"][0], THRESHOLDS)


# ------------------------------------------------------------------------------
#  Incremental capacitance of a sink pin
# ------------------------------------------------------------------------------

def ramp_current(capacitance, rising, ramp=100 * PS, start=20 * PS, samples=2001):
    """The current into an ideal source whose ramp charges a pin of capacitance C(v)."""
    time = np.linspace(0.0, start + 2 * ramp, samples)
    share = np.clip((time - start) / ramp, 0.0, 1.0)
    moving = (time > start) & (time < start + ramp)
    slope = VDD / ramp
    voltage = share * VDD if rising else (1.0 - share) * VDD
    drawn = np.where(moving, capacitance(voltage) * slope, 0.0)
    return time, (-drawn if rising else drawn)


@pytest.mark.parametrize("rising", [True, False])
def test_incremental_capacitance_reads_the_peak_a_secant_misses(rising):
    # 2 fF with a 6 fF bump between 45 and 55 % of VDD, as at a Miller peak
    def capacitance(voltage):
        return np.where(np.abs(voltage / VDD - 0.5) < 0.05, 8 * FF, 2 * FF)

    time, current = ramp_current(capacitance, rising)
    values = window.incremental_capacitance(time, current, 20 * PS, 100 * PS, VDD, rising)
    assert values.min() == pytest.approx(2 * FF, rel=1e-9)
    assert values.max() == pytest.approx(8 * FF, rel=1e-9)

    # the secant up to any level of 10 to 100 % reaches 3 fF at most
    share = np.linspace(0.1, 1.0, 10)
    secant = 2 * FF + 6 * FF * np.clip(share - 0.45, 0.0, 0.1) / share
    assert secant.max() == pytest.approx(3 * FF, rel=1e-9)


def test_incremental_capacitance_leaves_out_the_ramp_corner():
    # the first 2 % of the swing reads half the current, as after ngspice restarts at the corner
    def capacitance(voltage):
        return np.where(voltage / VDD < 0.019, 1 * FF, 2 * FF)

    time, current = ramp_current(capacitance, True)
    values = window.incremental_capacitance(time, current, 20 * PS, 100 * PS, VDD, True)
    assert values.min() == pytest.approx(2 * FF, rel=1e-9)

    def wider(voltage):
        return np.where(voltage / VDD < 0.021, 1 * FF, 2 * FF)

    time, current = ramp_current(wider, True)
    assert window.incremental_capacitance(time, current, 20 * PS, 100 * PS, VDD, True).min() == \
        pytest.approx(1 * FF, rel=1e-9)


def test_incremental_capacitance_refuses_a_garbled_trace():
    time, current = ramp_current(lambda voltage: np.full_like(voltage, 2 * FF), True)

    # the edge of the wrong way draws a negative capacitance
    with pytest.raises(window.WindowError, match="not a positive capacitance"):
        window.incremental_capacitance(time, current, 20 * PS, 100 * PS, VDD, False)

    # a sample that is not finite
    broken = current.copy()
    broken[len(broken) // 4] = math.nan
    with pytest.raises(window.WindowError, match="not a positive capacitance"):
        window.incremental_capacitance(time, broken, 20 * PS, 100 * PS, VDD, True)

    # too few samples on the ramp
    coarse = slice(None, None, 40)
    with pytest.raises(window.WindowError, match="samples on the rising ramp"):
        window.incremental_capacitance(time[coarse], current[coarse], 20 * PS, 100 * PS, VDD, True)


# ------------------------------------------------------------------------------
#  The one edge reader
# ------------------------------------------------------------------------------

def test_edge_times_read_each_edge_of_a_pulse():
    # rises over 1 to 2 ns, falls over 3 to 5 ns
    time = np.array([0.0, 1.0, 2.0, 3.0, 5.0, 6.0]) * 1e-9
    signal = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])
    spans = {True: (0.0, 2.5e-9), False: (2.5e-9, 6e-9)}

    rising = measure.edge_times(time, signal, True, VDD, spans, LEVELS)
    falling = measure.edge_times(time, signal, False, VDD, spans, LEVELS)
    for share, up, down in zip(LEVELS, rising, falling, strict=True):
        assert up == pytest.approx((1.0 + share) * 1e-9, rel=1e-12, abs=0)
        assert down == pytest.approx((3.0 + 2.0 * share) * 1e-9, rel=1e-12, abs=0)
    assert measure.levels(time, signal, False, VDD, spans) == falling

    with pytest.raises(measure.MeasureError, match="no span is given for the falling edge"):
        measure.edge_times(time, signal, False, VDD, {True: spans[True]}, LEVELS)
    with pytest.raises(measure.MeasureError, match="no span is given for the rising edge"):
        measure.edge_times(time, signal, True, VDD, {False: spans[False]}, LEVELS)


# ------------------------------------------------------------------------------
#  Against ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The cell's arc at tt with netlists of the cell and every sink cell."""
    folder = tmp_path_factory.mktemp("window")
    spec = cells.spec(CELL)
    threshold = kit.thresholds(kit.shipped_liberty("tt"))
    paths = netlist.write([CELL, *tree.SINK_CELLS], folder / "netlists")
    setup = characterise.Setup(spec, spec.arcs[0], kit.corner("tt"), netlist.extract(CELL), paths[CELL],
                               threshold, folder)
    return setup, paths, folder


MEAS_DECK = """* {cell} into {case}: one sink delay by .meas
.lib "{models}" {process}
{includes}
.temp {temp}
.param vdd={vdd} t0={t0} ramp={ramp} width={width} lead={lead} tick={tick} initial=1
.options method=gear reltol=1e-4

{sources}

{instances}

.tran {tmax} {stop} 0 {tmax}
.meas tran delay trig v(in) val={half} fall=1 targ v({sink}) val={half} rise=1
.end
"""


def run_meas(folder, text, names):
    """Run a plain deck in ngspice batch mode and read the named .meas results."""
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(kit.model_init().read_text())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=ngspice.environment())
    values = {name: float(value) for name, value in
              re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M) if name in names}
    assert set(values) == set(names), result.stdout[-2000:] + result.stderr[-2000:]
    return values


def instance(name, cell, nodes):
    """An instance line with each signal port from nodes and each supply on its own rail net."""
    ports = [nodes.get(port, port.lower()) for port in netlist.extract(cell).ports]
    return f"{name} {' '.join(ports)} {cell}"


def test_sink_delay_against_a_meas_deck(bench):
    setup, paths, folder = bench
    (case,) = cell_tree.load_cases("unseen", (111,))
    slew, fast, settle = 1e-11, 20e-12, 2e-9
    tables, _ = committed()
    entry = cell_tree.Schedule(slew, fast, settle, *window.cell_switching(tables, slew, setup.threshold))
    run_dir = folder / "tree"
    (row,) = cell_tree.run(setup, [case], paths, {case.name: [entry]}, run_dir)
    sink = "n13"
    bench_delay = row["crossings"][(case.name, sink, "rise")][2]

    # the input and supply sources exactly as rendered, at this point's ramp and quiet time,
    # with the input falling from its operating point as in the bench's second run
    rendered = (run_dir / "group0" / "deck.sp").read_text().splitlines()
    sources = [line for line in rendered if line.startswith("v")]
    assert any(line.startswith("vin in 0 pwl(") for line in sources)
    point = cell_tree.make_point(setup, "slew0", slew, cell_tree.tree_step(fast), settle, entry.begin,
                                 cell_tree.tick_spacing(entry.quick))

    # the cell, the tree and its sinks
    lines = [instance("xdut", CELL, {"A": "in", "Y": case.net(tree.ROOT)}),
             f"xtree {' '.join(case.net(node) for node in case.nodes)} {case.graph.graph['name']}"]
    for node, cell in case.sinks:
        lines.append(instance(f"xsink_{node}", cell, {"A": case.net(node), "Y": f"{node}_y"}))
        lines.append(f"cy_{node} {node}_y 0 2f")
    names = [CELL, *sorted({cell for _, cell in case.sinks})]
    includes = [f'.include "{Path(paths[name]).resolve()}"' for name in names]
    includes.append(f'.include "{case.path}"')

    text = MEAS_DECK.format(cell=CELL, case=case.name, models=kit.model_library(), process=setup.corner.process,
                            includes="\n".join(includes), temp=setup.corner.temp, vdd=setup.corner.vdd,
                            t0=characterise.START_TIME, ramp=f"{point.params['ramp']:.9g}",
                            width=f"{point.params['quiet']:.9g}", lead=f"{point.params['lead']:.9g}",
                            tick=f"{point.params['tick']:.9g}", sources="\n".join(sources),
                            instances="\n".join(lines), tmax=f"{point.params['tmax']:.9g}",
                            stop=f"{point.stop:.9g}", half=0.5 * setup.corner.vdd, sink=case.net(sink))
    values = run_meas(folder / "meas", text, ["delay"])
    measured = values["delay"]

    # within 1 ps and 2 %; the same sink's falling edge lies outside that, so a swapped edge fails
    assert abs(bench_delay - measured) <= 1 * PS
    assert abs(bench_delay - measured) <= 0.02 * measured
    assert abs(row["crossings"][(case.name, sink, "fall")][2] - measured) > 0.02 * measured


def test_pi_load_delay_against_a_meas_deck(bench):
    setup, paths, folder = bench
    (case,) = cell_tree.load_cases("unseen", (111,))
    tables, _ = committed()
    slew, fast, settle = tables["slews"][0], 20e-12, 2e-9
    entry = cell_tree.Schedule(slew, fast, settle, *window.cell_switching(tables, slew, setup.threshold))
    capacitance = playback.sink_capacitance(DRIVERS.parent.parent.parent / "lib" / "tt" / "iffy_lpflow_tt.lib",
                                            tree.SINK_CELLS, cell_tree.SINK_LOAD)
    loads = {case.name: [{edge: playback.load(case.graph, tables, edge, 0, capacitance, setup.threshold, case.name)
                          for edge in playback.EDGES}]}
    run_dir = folder / "pi"
    (row,) = cell_tree.run(setup, [case], paths, {case.name: [entry]}, run_dir, loads=loads)
    bench_delay = row["pi"][(case.name, "rise")][2]

    # the input and supply sources as rendered, the input falling from its operating point
    rendered = (run_dir / "group0" / "deck.sp").read_text().splitlines()
    sources = [line for line in rendered if line.startswith("v") and not line.startswith(("vnear_", "vfar_"))]
    point = cell_tree.make_point(setup, "slew0", slew, cell_tree.tree_step(fast), settle, entry.begin,
                                 cell_tree.tick_spacing(entry.quick))
    # Up to the root's 50 % crossing every capacitor of the split pi holds its first piece,
    # so the delay is that of the linear pi of the first pieces.
    pi = loads[case.name][0]["rise"].pi.before
    lines = [instance("xdut", CELL, {"A": "in", "Y": "near"}), f"rpi near far {pi.r_pi:.9g}",
             f"cnear near 0 {pi.c_near:.9g}", f"cfar far 0 {pi.c_far:.9g}"]
    text = MEAS_DECK.format(cell=CELL, case=case.name, models=kit.model_library(), process=setup.corner.process,
                            includes=f'.include "{Path(paths[CELL]).resolve()}"', temp=setup.corner.temp,
                            vdd=setup.corner.vdd, t0=characterise.START_TIME, ramp=f"{point.params['ramp']:.9g}",
                            width=f"{point.params['quiet']:.9g}", lead=f"{point.params['lead']:.9g}",
                            tick=f"{point.params['tick']:.9g}", sources="\n".join(sources),
                            instances="\n".join(lines), tmax=f"{point.params['tmax']:.9g}",
                            stop=f"{point.stop:.9g}", half=0.5 * setup.corner.vdd, sink="near")
    measured = run_meas(folder / "pi_meas", text, ["delay"])["delay"]

    # within 0.5 ps and 1 %; the falling edge lies outside that, so a swapped edge fails
    assert abs(bench_delay - measured) <= 0.5 * PS
    assert abs(bench_delay - measured) <= 0.01 * measured
    assert abs(row["pi"][(case.name, "fall")][2] - measured) > 0.02 * measured

    # the same cell into the full tree with each sink a linear capacitor of its first
    # receiver piece at its own slew: the pi load stands for the tree to 0.2 %
    lines = [instance("xdut", CELL, {"A": "in", "Y": case.net(tree.ROOT)}),
             f"xtree {' '.join(case.net(node) for node in case.nodes)} {case.graph.graph['name']}"]
    pins = playback.liberty_pins(case.graph, capacitance, "rise", loads[case.name][0]["rise"].sink_slews, 0)
    lines += [f"cpin_{node} {case.net(node)} 0 {pins[node]:.9g}" for node, _ in case.sinks]
    text = MEAS_DECK.format(cell=CELL, case=case.name, models=kit.model_library(), process=setup.corner.process,
                            includes=f'.include "{Path(paths[CELL]).resolve()}"\n.include "{case.path}"',
                            temp=setup.corner.temp, vdd=setup.corner.vdd, t0=characterise.START_TIME,
                            ramp=f"{point.params['ramp']:.9g}", width=f"{point.params['quiet']:.9g}",
                            lead=f"{point.params['lead']:.9g}", tick=f"{point.params['tick']:.9g}",
                            sources="\n".join(sources), instances="\n".join(lines),
                            tmax=f"{point.params['tmax']:.9g}", stop=f"{point.stop:.9g}",
                            half=0.5 * setup.corner.vdd, sink=case.net(tree.ROOT))
    linear = run_meas(folder / "linear_meas", text, ["delay"])["delay"]
    assert abs(measured - linear) <= 0.002 * linear, (measured, linear)


def test_w1_root_fall_inside_its_window(bench):
    setup, paths, folder = bench
    tables, sinks = committed()
    cases = cell_tree.load_cases("unseen", (111,))
    result = window.run_arc(setup, cases, paths, tables, sinks, tables["margin"], folder / "w1")

    smallest = window.slew_indices(tables)[0]
    bound = result["windows"][(smallest, "unseen_111", "fall")][tree.ROOT]
    crossing = result["rows"][0]["crossings"][("unseen_111", tree.ROOT, "fall")][LEVELS.index(0.5)]
    assert result["rows"][0]["slew"] == tables["slews"][smallest]
    assert bound.earliest[2] <= crossing <= bound.latest[2]
    assert window.miss(crossing, bound, 2)[1] <= window.LIMIT_PCT_VDD
    assert result["worst"].pct_vdd <= window.LIMIT_PCT_VDD, result["worst"]


# ------------------------------------------------------------------------------
#  Sink pins against .meas
# ------------------------------------------------------------------------------

PINS_DECK = """* inv_1 input current by .meas
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.options method=gear reltol=1e-4
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vsrc a 0 pwl(0 0 {t0} 0 {top} {vdd} {fall} {vdd} {bottom} 0)
xsink {ports} sky130_fd_sc_hd__inv_1
cy y 0 2f
.tran {tmax} {stop} 0 {tmax}
{meas}
.end
"""


def test_sink_pins_against_a_meas_deck(bench, monkeypatch):
    setup, paths, folder = bench
    ramp = 500 * PS
    monkeypatch.setattr(window, "SINK_RAMPS", (ramp,))
    found = window.sink_capacitance(setup.corner, paths, folder / "pins")["sky130_fd_sc_hd__inv_1"]

    # The least and greatest input current on each ramp past its first 2 %, by
    # ngspice itself at a tenth of the product's time step. The rising edge's
    # bracket lies about 5 % from the falling edge's, so a swapped edge fails.
    vdd, t0, width = setup.corner.vdd, characterise.START_TIME, window.SINK_WIDTH
    fall = t0 + ramp + width
    meas = []
    for name, begin in (("r", t0), ("f", fall)):
        window_text = f"from={begin + window.SINK_SKIP_SHARE * ramp:.9g} to={begin + ramp:.9g}"
        meas.append(f".meas tran {name}low min i(vsrc) {window_text}")
        meas.append(f".meas tran {name}high max i(vsrc) {window_text}")
    ports = " ".join({"A": "a", "Y": "y"}.get(port, port.lower()) for port in netlist.extract(
        "sky130_fd_sc_hd__inv_1").ports)
    text = PINS_DECK.format(models=kit.model_library(), process=setup.corner.process,
                            netlist=Path(paths["sky130_fd_sc_hd__inv_1"]).resolve(), temp=setup.corner.temp, vdd=vdd,
                            t0=f"{t0:.9g}", top=f"{t0 + ramp:.9g}", fall=f"{fall:.9g}",
                            bottom=f"{fall + ramp:.9g}", ports=ports, tmax=f"{ramp / window.SINK_STEPS / 10:.9g}",
                            stop=f"{t0 + 2 * (ramp + width):.9g}", meas="\n".join(meas))
    values = run_meas(folder / "pins_meas", text, ["rlow", "rhigh", "flow", "fhigh"])

    # the source's current flows into it, so a rising edge draws minus that current
    slope = vdd / ramp
    rise = [-values["rhigh"] / slope, -values["rlow"] / slope]
    fall_bracket = [values["flow"] / slope, values["fhigh"] / slope]
    assert found["rise"] == pytest.approx(rise, rel=0.01, abs=0)
    assert found["fall"] == pytest.approx(fall_bracket, rel=0.01, abs=0)
    assert abs(found["rise"][1] - fall_bracket[1]) > 0.02 * fall_bracket[1]


# ------------------------------------------------------------------------------
#  A single line into inv_4 (design review W6)
# ------------------------------------------------------------------------------

LINE_RAMP    = 1.5e-9
LINE_START   = 100 * PS
LINE_OHMS    = (2e3, 10e3, 30e3)
# the secant Q(v) / dV bracket of inv_4's rising input that the window used
# before, from models/tt/drivers.json of commit 78b9c3c
SECANT_INV_4 = (5.15 * FF, 9.81 * FF)
LINE_DECK = """* inv_4 behind a resistor on an ideal ramp
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options method=gear reltol=1e-4
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vsrc src 0 pwl(0 0 {start:.9g} 0 {top:.9g} {vdd})
{lines}
.tran 0.5p 4n 0 0.5p
{meas}
.end
"""


def line_graph(resistance):
    """The single line: one node behind the resistance, with no wire capacitance, and inv_4 at it."""
    graph = nx.DiGraph(name="line")
    graph.add_edge(tree.ROOT, "n1", resistance=resistance)
    graph.nodes["n1"]["capacitance"] = 0.0
    graph.graph["sinks"] = [("n1", "sky130_fd_sc_hd__inv_4")]
    return graph


def line_bounds(resistance, bracket):
    """Earliest and latest crossings of the line's node from the input's 50 % crossing."""
    pins = [{"n1": bracket[0]}, {"n1": bracket[1]}]
    names, earliest, latest, early_slope, late_slope = window.point_bounds(
        line_graph(resistance), pins, (-0.5 * LINE_RAMP, LINE_RAMP, 0.0), "rise")
    k = names.index("n1")
    return window.Bound(earliest[k], latest[k], early_slope[k], late_slope[k])


@pytest.fixture(scope="module")
def line_crossings(bench):
    """Crossings of each line's node at the five levels, from the input's 50 % crossing."""
    setup, paths, folder = bench
    vdd = setup.corner.vdd
    lines, meas = [], []
    for k, resistance in enumerate(LINE_OHMS):
        ports = " ".join({"A": f"a{k}", "Y": f"y{k}"}.get(port, port.lower())
                         for port in netlist.extract("sky130_fd_sc_hd__inv_4").ports)
        lines += [f"r{k} src a{k} {resistance:.9g}", f"x{k} {ports} sky130_fd_sc_hd__inv_4", f"cy{k} y{k} 0 2f"]
        meas += [f".meas tran t{k}_{j} when v(a{k})={share * vdd:.9g} rise=1" for j, share in enumerate(LEVELS)]
    text = LINE_DECK.format(models=kit.model_library(), netlist=Path(paths["sky130_fd_sc_hd__inv_4"]).resolve(),
                            vdd=vdd, start=LINE_START, top=LINE_START + LINE_RAMP, lines="\n".join(lines),
                            meas="\n".join(meas))
    names = [f"t{k}_{j}" for k in range(len(LINE_OHMS)) for j in range(len(LEVELS))]
    values = run_meas(folder / "line", text, names)
    middle = LINE_START + 0.5 * LINE_RAMP
    return {resistance: [values[f"t{k}_{j}"] - middle for j in range(len(LEVELS))]
            for k, resistance in enumerate(LINE_OHMS)}


@pytest.mark.parametrize("resistance", LINE_OHMS)
def test_single_line_into_inv_4_lies_in_its_window(line_crossings, resistance):
    _, sinks = committed()
    bound = line_bounds(resistance, sinks["sky130_fd_sc_hd__inv_4"]["rise"])
    for k, time in enumerate(line_crossings[resistance]):
        assert bound.earliest[k] <= time <= bound.latest[k], (resistance, LEVELS[k], time, bound)


def test_secant_bracket_misses_the_single_line(line_crossings):
    # at 10 kohm the node crosses 50 % about 45 ps after the secant window's latest
    bound = line_bounds(10e3, SECANT_INV_4)
    middle = LEVELS.index(0.5)
    seconds, pct = window.miss(line_crossings[10e3][middle], bound, middle)
    assert seconds > 30 * PS
    assert pct > window.LIMIT_PCT_VDD


# ------------------------------------------------------------------------------
#  A tree alone and beside others (design review W8)
# ------------------------------------------------------------------------------

def test_the_cell_moves_on_the_ticks_step_and_the_rest_on_the_trees(bench):
    setup, paths, folder = bench
    (case,) = cell_tree.load_cases("unseen", (111,))
    tables, _ = committed()
    slew, fast, settle = tables["slews"][-1], 1e-9, 4e-9
    entry = cell_tree.Schedule(slew, fast, settle, *window.cell_switching(tables, slew, setup.threshold))
    seen = []
    cell_tree.run(setup, [case], paths, {case.name: [entry]}, folder / "ticks", times=seen)
    ((point, time),) = seen
    # the ticks lie TICK_SPREAD times the step bound apart, and no step passes the bound
    step, bound = cell_tree.tree_step(fast), entry.quick / cell_tree.STEPS_PER_EDGE
    assert entry.begin > 10 * step and cell_tree.tick_spacing(entry.quick) < step
    ramp = setup.threshold.full_ramp(slew)
    part = ramp / cell_tree.RAMP_TICKS
    # the pulse's two runs, read as one record: each input ramp starts START_TIME into its run
    for window_of_run in point.params["windows"]:
        start = window_of_run.start
        gaps = np.diff(time[(time >= start) & (time <= start + ramp)])
        assert np.max(gaps) <= min(part, step) * (1.0 + 1e-6)
        cell = time[(time >= start + entry.begin) & (time <= start + entry.end)]
        assert np.max(np.diff(cell)) <= bound * (1.0 + 1e-6)
        # before the cell switches and long after, the tree's own step is reached
        before = time[(time > start) & (time < start + entry.begin)]
        assert np.max(np.diff(before)) == pytest.approx(step, rel=1e-6)
        later = time[(time > start + ramp + entry.end) & (time < window_of_run.stop)]
        assert np.max(np.diff(later)) == pytest.approx(step, rel=1e-6)


def test_tree_gives_the_same_crossings_alone_as_beside_others(bench):
    setup, paths, folder = bench
    tables, sinks = committed()
    cases = cell_tree.load_cases("unseen", (101, 102, 108))
    heavy = next(case for case in cases if case.name == "unseen_102")

    # the largest slew, where the light trees take a finer step than the 40-node tree
    _, schedule = window.plan(cases, tables, sinks, 0.0, setup.threshold)
    last = {name: entries[-1:] for name, entries in schedule.items()}
    steps = {name: cell_tree.tree_step(entries[0].fast) for name, entries in last.items()}
    assert steps["unseen_102"] > min(steps["unseen_101"], steps["unseen_108"])

    (alone,) = cell_tree.run(setup, [heavy], paths, last, folder / "alone")
    (beside,) = cell_tree.run(setup, cases, paths, last, folder / "beside")
    compared = 0
    for key, times in alone["crossings"].items():
        for a, b in zip(times, beside["crossings"][key], strict=True):
            assert abs(a - b) <= measure.convergence_limit(b), (key, a, b)
            compared += 1
    assert compared == 2 * len(heavy.nodes) * len(LEVELS)
