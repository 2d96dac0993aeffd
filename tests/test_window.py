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

from iffy import cell_tree, cells, characterise, driver, kit, measure, netlist, ngspice, tree, window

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
    data = driver.load(DRIVERS)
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


def test_margin_is_negative_when_every_crossing_lies_inside():
    crossings = {("case_a", "root", "rise"): inside(BOUND)}
    found = window.worst_seconds(crossings, {("case_a", "rise"): {"root": BOUND}})
    assert found == pytest.approx(-min(0.5 * (BOUND.latest - BOUND.earliest)), rel=1e-9, abs=0)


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
    """An inverter's point: input rises at 20 ps and falls at 1.12 ns, over 100 ps each."""
    ramp, width = 100 * PS, 1e-9
    parts = characterise.windows("pulse", ramp, width, False)
    params = dict(slew=60 * PS, ramp=ramp, width=width, vdd=VDD, threshold=THRESHOLDS, windows=parts)
    return ngspice.Point("slew0", parts[-1].stop, params)


def test_reducer_fails_on_a_sink_that_never_crosses():
    graph = nx.DiGraph(name="tiny")
    graph.graph["sinks"] = [("n1", "sky130_fd_sc_hd__inv_1")]
    case = cell_tree.Case("tiny", Path("tiny.sp"), graph)
    point = pulse_point()
    time = np.linspace(0.0, point.stop, 2221)

    # corners of each trace in ps; the output falls 50 to 250 ps and rises 1150 to 1350 ps
    def trace(corners):
        at, value = zip(*corners)
        return np.interp(time, np.array(at) * PS, value)

    traces = {"time": time,
              "v(in)": trace([(0, 0), (20, 0), (120, VDD), (1120, VDD), (1220, 0), (2220, 0)]),
              "v(tiny_root)": trace([(0, VDD), (50, VDD), (250, 0), (1150, 0), (1350, VDD), (2220, VDD)])}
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
    lifted["v(tiny_root)"] = trace([(0, VDD), (30, VDD + 0.1), (50, VDD), (250, 0), (1150, 0), (1350, VDD),
                                    (2220, VDD)])
    assert reduce(point, lifted)["overshoot_pct_vdd"] == pytest.approx(100.0 * 0.1 / VDD, rel=1e-9)

    # a sink already low when the output's falling edge begins
    traces["v(tiny_n1)"] = trace([(0, 0), (1150, 0), (1350, VDD), (2220, VDD)])
    with pytest.raises(cell_tree.CellTreeError, match="tiny node n1 fall: 0 crossings"):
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
    loaded = driver.load(path)
    assert loaded["cells"][CELL]["A_Y"]["margin"] == pytest.approx(1 * PS, rel=1e-6, abs=0)

    data = json.loads(path.read_text())
    garble(data)
    path.write_text(json.dumps(data))
    with pytest.raises(driver.DriverError, match=message):
        driver.load(path)


# ------------------------------------------------------------------------------
#  Window order on every tree case
# ------------------------------------------------------------------------------

def test_window_order_on_every_tree_case():
    tables, sinks = committed()
    paths = tree.set_files("fit") + tree.set_files("unseen")
    assert len(paths) == 48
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
.param vdd={vdd} t0={t0} ramp={ramp} width={width}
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
    run_dir = folder / "tree"
    (row,) = cell_tree.run(setup, [case], paths, [(slew, fast, settle)], run_dir)
    sink = "n13"
    bench_delay = row["crossings"][(case.name, sink, "rise")][2]

    # the input and supply sources exactly as rendered, at this point's ramp and width
    rendered = (run_dir / "deck.sp").read_text().splitlines()
    sources = [line for line in rendered if line.startswith("v")]
    assert any(line.startswith("vin in 0 pwl(") for line in sources)
    point = cell_tree.make_point(setup, "slew0", slew, fast, settle)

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
                            width=f"{point.params['width']:.9g}", sources="\n".join(sources),
                            instances="\n".join(lines), tmax=f"{point.params['tmax']:.9g}",
                            stop=f"{point.stop:.9g}", half=0.5 * setup.corner.vdd, sink=case.net(sink))
    values = run_meas(folder / "meas", text, ["delay"])
    measured = values["delay"]

    # within 1 ps and 2 %; the same sink's falling edge lies outside that, so a swapped edge fails
    assert abs(bench_delay - measured) <= 1 * PS
    assert abs(bench_delay - measured) <= 0.02 * measured
    assert abs(row["crossings"][(case.name, sink, "fall")][2] - measured) > 0.02 * measured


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

PINS_DECK = """* inv_1 input charge by .meas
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
    ramp = 50 * PS
    monkeypatch.setattr(window, "SINK_RAMPS", (ramp,))
    found = window.sink_capacitance(setup.corner, paths, folder / "pins")["sky130_fd_sc_hd__inv_1"]

    # The charge up to each level of both edges, integrated by ngspice itself
    # at a tenth of the product's time step. At the product's own step, .meas
    # put the 10 % level of the fall, 5 ps into the ramp, 1.7 % below the finer
    # run, where the product's reading lies 0.3 % from it.
    vdd, t0, width = setup.corner.vdd, characterise.START_TIME, window.SINK_WIDTH
    fall = t0 + ramp + width
    meas = []
    for k, share in enumerate(LEVELS):
        meas.append(f".meas tran qr{k} integ i(vsrc) from={t0:.9g} to={t0 + share * ramp:.9g}")
        meas.append(f".meas tran qf{k} integ i(vsrc) from={fall:.9g} to={fall + share * ramp:.9g}")
    ports = " ".join({"A": "a", "Y": "y"}.get(port, port.lower()) for port in netlist.extract(
        "sky130_fd_sc_hd__inv_1").ports)
    text = PINS_DECK.format(models=kit.model_library(), process=setup.corner.process,
                            netlist=Path(paths["sky130_fd_sc_hd__inv_1"]).resolve(), temp=setup.corner.temp, vdd=vdd,
                            t0=f"{t0:.9g}", top=f"{t0 + ramp:.9g}", fall=f"{fall:.9g}",
                            bottom=f"{fall + ramp:.9g}", ports=ports, tmax=f"{ramp / window.SINK_STEPS / 10:.9g}",
                            stop=f"{t0 + 2 * (ramp + width):.9g}", meas="\n".join(meas))
    values = run_meas(folder / "pins_meas", text,
                      [f"q{edge}{k}" for edge in "rf" for k in range(len(LEVELS))])

    # the source's current flows into it, so the pin draws minus its integral
    rise = [-values[f"qr{k}"] / (share * vdd) for k, share in enumerate(LEVELS)]
    fall = [values[f"qf{k}"] / (share * vdd) for k, share in enumerate(LEVELS)]
    assert found["rise"] == pytest.approx([min(rise), max(rise)], rel=0.01, abs=0)
    assert found["fall"] == pytest.approx([min(fall), max(fall)], rel=0.01, abs=0)

