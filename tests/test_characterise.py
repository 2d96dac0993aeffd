# ------------------------------------------------------------------------------
#  test_characterise.py    sweep points, reduction, refinement and a .meas check
# ------------------------------------------------------------------------------

import itertools
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from iffy import cells, characterise, kit, liberty, measure, netlist, ngspice, raw
from iffy.characterise import QUANTITIES, START_TIME

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
VDD = 1.8
PS = 1e-12


def approx(value, rel=1e-6):
    """pytest.approx with no absolute floor, which at 1e-12 would hide every ps and fJ."""
    return pytest.approx(value, rel=rel, abs=0)


def make_setup(folder):
    spec = cells.spec(CELL)
    path = netlist.write([CELL], folder / "netlists")[CELL]
    return characterise.Setup(spec, spec.arcs[0], kit.corner("tt"), netlist.extract(CELL), path,
                              kit.thresholds(kit.shipped_liberty("tt")), folder / "runs")


@pytest.fixture
def setup(tmp_path):
    return make_setup(tmp_path)


# ------------------------------------------------------------------------------
#  Refinement limit
# ------------------------------------------------------------------------------

def square(centres):
    """A 2 by 2 table whose corners differ and average to centres, plus its one cell."""
    slews, loads = [1e-10, 3e-10], [1e-15, 3e-15]
    spread = [[-3 * PS, -1 * PS], [1 * PS, 3 * PS]]
    rows = {(s, l): {quantity: centres[quantity] + spread[i][j] for quantity in QUANTITIES}
            for i, s in enumerate(slews) for j, l in enumerate(loads)}
    result = characterise.ArcResult(cells.spec(CELL).arcs[0], slews, loads, rows)
    return result, (slews[0], slews[1], loads[0], loads[1])


def midpoint_ratio(guess, simulated):
    """Ratio for one cell whose bilinear centre is guess and whose simulated centre differs."""
    result, cell = square({quantity: guess[quantity] for quantity in QUANTITIES})
    row = {"slew": 2e-10, "load": 2e-15, **simulated}
    return characterise.midpoint_errors(result, {cell: row})[cell]


@pytest.mark.parametrize("centre, gap, past", [
    (100 * PS, 2.49 * PS, False),    # 2.5 % of 100 ps is 2.5 ps
    (100 * PS, 2.51 * PS, True),
    (20 * PS,  0.99 * PS, False),    # 2.5 % of 20 ps is 0.5 ps, so 1 ps holds
    (20 * PS,  1.01 * PS, True),
])
def test_midpoint_limit_in_both_regimes(centre, gap, past):
    assert characterise.limit(centre) == approx(max(0.025 * centre, 1 * PS))
    guess = dict.fromkeys(QUANTITIES, centre - gap)
    ratio = midpoint_ratio(guess, dict.fromkeys(QUANTITIES, centre))
    assert (ratio > 1.0) is past


@pytest.mark.parametrize("first, second", [("cell_rise", "fall_transition"), ("fall_transition", "cell_rise")])
def test_midpoint_error_takes_the_worst_quantity(first, second):
    simulated = dict.fromkeys(QUANTITIES, 200 * PS)
    guess = dict(simulated)
    guess[first] = 200 * PS - 0.9 * 5 * PS
    guess[second] = 200 * PS + 0.4 * 5 * PS
    assert midpoint_ratio(guess, simulated) == approx(0.9)


def test_midpoint_errors_are_kept_per_cell():
    result, cell = square(dict.fromkeys(QUANTITIES, 100 * PS))
    other = (cell[0], cell[1], cell[2], cell[3] * 2)
    near = {"slew": 2e-10, "load": 2e-15, **dict.fromkeys(QUANTITIES, 101 * PS)}
    far = {"slew": 2e-10, "load": 2e-15, **dict.fromkeys(QUANTITIES, 102 * PS)}
    errors = characterise.midpoint_errors(result, {cell: near, other: far})
    assert errors[cell] == approx(1 * PS / (0.025 * 101 * PS))
    assert errors[other] == approx(2 * PS / (0.025 * 102 * PS))


# ------------------------------------------------------------------------------
#  Refinement loop with a synthetic simulator
# ------------------------------------------------------------------------------

def base(slew, load):
    """Exactly bilinear in slew and load, so only planted bumps show."""
    return 20 * PS + 0.5 * slew + 2e3 * load + 1e11 * slew * load


def bump(value, share):
    """Rise that puts value at share of the limit taken from the raised value."""
    rise = share * characterise.REFINE_PS * PS
    if characterise.limit(value + rise) == characterise.REFINE_PS * PS:
        return rise
    fraction = share * characterise.REFINE_PCT / 100.0
    return fraction * value / (1.0 - fraction)


def run_arc(setup, monkeypatch, bumps):
    """characterise_arc with each cell centre in bumps raised to that share of its limit."""
    slews = list(np.geomspace(1e-11, 1.5e-9, characterise.GRID_POINTS))
    loads = list(np.geomspace(5e-16, 1.9e-13, characterise.GRID_POINTS))
    grid = characterise.grid_cells(slews, loads)
    raised = {characterise.centre(grid[index]): share for index, share in bumps.items()}

    def simulate(setup, specs, estimate, tag, sessions=None, stretches=None):
        rows = {}
        for s, l, divisor in specs:
            value = base(s, l)
            value += bump(value, raised.get((s, l), 0.0))
            rows[(s, l, divisor)] = {"slew": s, "load": l, **dict.fromkeys(QUANTITIES, value)}
        return rows

    monkeypatch.setattr(characterise.kit, "index_range",
                        lambda *args: ((slews[0], slews[-1]), (loads[0], loads[-1])))
    monkeypatch.setattr(characterise, "calibrate", lambda *args: (lambda slew, load: (1e-10, 1e-10)))
    monkeypatch.setattr(characterise, "simulate", simulate)
    return characterise.characterise_arc(setup), grid


@pytest.mark.parametrize("worst, other", [(0, 48), (48, 0)])
def test_arc_reports_its_worst_midpoint(setup, monkeypatch, worst, other):
    result, grid = run_arc(setup, monkeypatch, {worst: 0.9, other: 0.3})
    assert len(result.slews) == len(result.loads) == characterise.GRID_POINTS
    assert result.midpoint_where == grid[worst]
    assert result.midpoint_error == approx(0.9)
    assert result.midpoint_checked == len(grid)


# A bump at one centre leaves no curvature on the grid, so exactly one axis
# gains a point, whichever rounding favours.
@pytest.mark.parametrize("cell, share, points", [
    (0,  0.99, 16),    # centre near 29 ps, limit 1 ps
    (0,  1.01, 17),
    (20, 0.99, 16),    # centre near 324 ps, limit 2.5 %
    (20, 1.01, 17),
])
def test_arc_refines_just_past_its_limit(setup, monkeypatch, cell, share, points):
    result, grid = run_arc(setup, monkeypatch, {cell: share})
    assert len(result.slews) + len(result.loads) == points


def curved(slew_bend, load_bend):
    """A 7 by 7 result on unit axes whose middle-of-interval error along each axis is that share of
    the 2.5 ps target at 100 ps."""
    axis = [float(k) for k in range(7)]
    rows = {}
    for s, l in itertools.product(axis, axis):
        value = 100 * PS + 10 * PS * (slew_bend * s * s + load_bend * l * l)
        rows[(s, l)] = {"slew": s, "load": l, **dict.fromkeys(QUANTITIES, value)}
    return characterise.ArcResult(None, axis, list(axis), rows)


@pytest.mark.parametrize("slew_bend, load_bend, split", [
    (1.0, 0.0, (True, False)),
    (0.0, 1.0, (False, True)),
    (1.0, 0.9, (True, False)),
    (0.9, 1.0, (False, True)),
    (0.99, 1.01, (False, True)),
    (1.01, 0.99, (True, False)),
    (1.2, 1.1, (True, True)),
    (1.1, 1.2, (True, True)),
])
def test_split_axes_follows_the_curvature(slew_bend, load_bend, split):
    result = curved(slew_bend, load_bend)
    cell = (2.0, 3.0, 2.0, 3.0)
    row = {quantity: 100 * PS for quantity in QUANTITIES}
    assert characterise.split_axes(result, cell, row) == split


def test_curvature_ratio_at_the_edge_of_the_axis():
    axis = [0.0, 1.0, 2.0, 4.0]
    values = {"cell_rise": [0.0, 1.0 * PS, 4.0 * PS, 16.0 * PS]}
    limits = {"cell_rise": 1.0 * PS}
    # first interval: one triple, second difference 2 ps, width 1
    assert characterise.curvature_ratio(axis, values, 0, limits) == approx(2.0 / 8.0)
    # last interval: one triple, width 2
    assert characterise.curvature_ratio(axis, values, 2, limits) == approx(4.0 * 2.0 / 8.0)


@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_refinement_takes_the_worst_cell_first_at_the_axis_limit(monkeypatch, first, second):
    result = curved(1.0, 0.0)
    result.slews = [float(k) for k in range(characterise.MAX_AXIS_POINTS - 1)]
    for s, l in itertools.product(result.slews, result.loads):
        result.rows[(s, l)] = {"slew": s, "load": l, **dict.fromkeys(QUANTITIES, 100 * PS + 4 * PS * s * s)}
    cells = [(1.0, 2.0, 0.0, 1.0), (4.0, 5.0, 0.0, 1.0)]
    checked = {cells[0]: first, cells[1]: second}
    simulated = {characterise.centre(cell): {q: 100 * PS for q in QUANTITIES} for cell in cells}
    new_slews, new_loads = characterise.refinement(result, cells, checked, simulated)
    worst = cells[0] if first > second else cells[1]
    assert new_slews == [characterise.centre(worst)[0]]
    assert new_loads == []


def test_convergence_report_ratios(setup, monkeypatch):
    result, _ = run_arc(setup, monkeypatch, {})
    assert len(result.convergence) == 5 * len(QUANTITIES)
    assert max(item[-1] for item in result.convergence) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
#  Points and deck text
# ------------------------------------------------------------------------------

STEPS = characterise.STEPS_PER_EDGE


@pytest.mark.parametrize("fast, settle, divisor, tmax", [
    (50 * PS,  50 * PS,  1.0, 50 * PS / STEPS),
    (50 * PS,  250 * PS, 4.0, 50 * PS / (4 * STEPS)),
    (300 * PS, 300 * PS, 1.0, 300 * PS / STEPS),
])
def test_make_point(setup, fast, settle, divisor, tmax):
    point = characterise.make_point(setup, "p000", 0.1e-9, 10e-15, (fast, settle), divisor)
    ramp = 0.1e-9 / 0.6
    width = 1.25 * settle + 20 * PS
    p = point.params
    assert p["ramp"] == approx(ramp)
    assert p["width"] == approx(width)
    assert p["tmax"] == approx(tmax)
    assert point.stop == approx(20 * PS + ramp + width)
    assert point.runs == 2
    assert point.raws == ["p000_run0.raw", "p000_run1.raw"]
    assert [window.output_high for window in p["windows"]] == [False, True]
    assert [window.input_rising for window in p["windows"]] == [True, False]

    # the second run follows the first on the record's time axis
    assert [(window.start, window.stop) for window in p["windows"]] == \
        [(approx(20 * PS), approx(point.stop)), (approx(point.stop + 20 * PS), approx(2 * point.stop))]

    # the deck's quiet time puts the pulse's second ramp a whole width past the stop
    assert p["quiet"] == approx(2 * width)
    assert p["supplies"] == ("KAPWR", "VGND", "VNB", "VPB", "VPWR")


def test_latch_point_keeps_one_run(tmp_path):
    setup = other_setup(tmp_path, "sky130_fd_sc_hd__lpflow_inputisolatch_1", 1)
    point = characterise.make_point(setup, "p000", 0.1e-9, 10e-15, (50 * PS, 250 * PS))
    width = 1.25 * 250 * PS + 20 * PS
    assert (point.runs, point.raws) == (1, ["p000.raw"])
    assert point.params["quiet"] == approx(width)
    assert point.stop == approx(point.params["windows"][-1].stop)


def test_enable_windows_follow_the_two_pulses():
    ramp, width = 100 * PS, 1000 * PS
    first, hold, second = characterise.windows("enable", ramp, width, True, edge=ramp)
    assert (first.start, first.stop) == (approx(2220 * PS), approx(3320 * PS))
    assert (first.input_rising, first.output_high, first.moves) == (True, True, True)
    assert (hold.start, hold.stop) == (approx(3320 * PS), approx(5520 * PS))
    assert (hold.input_rising, hold.output_high, hold.moves) == (False, True, False)
    assert (second.start, second.stop) == (approx(5520 * PS), approx(6620 * PS))
    assert (second.input_rising, second.output_high) == (True, False)
    with pytest.raises(characterise.CharacteriseError, match="unknown stimulus 'step'"):
        characterise.windows("step", ramp, width, True)


def test_enable_windows_close_and_move_the_data_on_short_ramps():
    ramp, width = 1000 * PS, 1000 * PS
    first, hold, second = characterise.windows("enable", ramp, width, True)
    # close, data rise, close and data fall each take 50 ps
    assert first.start == approx(20 * PS + 2 * 50 * PS + 2 * width)
    assert hold.stop - hold.start == approx(2 * width + 2 * 50 * PS)
    assert second.stop - second.start == approx(ramp + width)


def test_control_block_text():
    points = [ngspice.Point("p000", 1.22e-9, {"ramp": 2e-10, "width": 1e-9, "quiet": 2e-9, "load": 1e-14,
                                              "tmax": 5e-12}, runs=2),
              ngspice.Point("p001", 4.5e-9, {"ramp": 5e-10, "width": 1.5e-9, "quiet": 1.5e-9, "load": 2.5e-15,
                                             "tmax": 1.25e-12})]
    assert characterise.control_block(points) == [
        "alterparam ramp=2e-10", "alterparam width=2e-09", "alterparam load=1e-14",
        "alterparam initial=0", "reset", "tran 5e-12 1.22e-09 0 5e-12", "write p000_run0.raw", "destroy all",
        "alterparam initial=1", "reset", "tran 5e-12 1.22e-09 0 5e-12", "write p000_run1.raw", "destroy all",
        "alterparam ramp=5e-10", "alterparam width=1.5e-09", "alterparam load=2.5e-15", "reset",
        "tran 1.25e-12 4.5e-09 0 1.25e-12", "write p001.raw", "destroy all",
    ]


def test_load_deck_ties_every_supply(setup):
    text = characterise.load_deck(setup)
    assert "xdut in kapwr vgnd vnb vpb vpwr out sky130_fd_sc_hd__lpflow_clkinvkapwr_1" in text
    for line in ("vkapwr kapwr 0 'vdd'", "vvpwr vpwr 0 'vdd'", "vvpb vpb 0 'vdd'", "vvgnd vgnd 0 0", "vvnb vnb 0 0"):
        assert line in text
    assert ".param vdd=1.8 " in text
    assert ".param initial=0\n" in text
    assert ("vin in 0 pwl(0 'initial*vdd' 't0' 'initial*vdd' 't0+ramp' '(1-initial)*vdd' "
            "'t0+ramp+width' '(1-initial)*vdd' 't0+2*ramp+width' 'initial*vdd')") in text


def other_setup(folder, name, arc_index):
    spec = cells.spec(name)
    path = netlist.write([name], folder / "netlists")[name]
    return characterise.Setup(spec, spec.arcs[arc_index], kit.corner("tt"), netlist.extract(name), path,
                              kit.thresholds(kit.shipped_liberty("tt")), folder / "runs")


def test_load_deck_holds_the_side_pin(tmp_path):
    setup = other_setup(tmp_path, "sky130_fd_sc_hd__lpflow_isobufsrc_4", 1)
    text = characterise.load_deck(setup)
    assert "xdut side_a in vgnd vnb vpb vpwr out sky130_fd_sc_hd__lpflow_isobufsrc_4" in text
    assert "vside_a side_a 0 'vdd'" in text


def test_load_deck_moves_the_latch_data_while_closed(tmp_path):
    setup = other_setup(tmp_path, "sky130_fd_sc_hd__lpflow_inputisolatch_1", 1)
    text = characterise.load_deck(setup)
    assert "xdut side_d in vgnd vnb vpb vpwr out sky130_fd_sc_hd__lpflow_inputisolatch_1" in text
    enable = next(line for line in text.splitlines() if line.startswith("vin "))
    data = next(line for line in text.splitlines() if line.startswith("vside_d "))

    # the latch opens at 0 s, and the data pin moves only between a close and the next rise
    assert enable.startswith("vin in 0 pwl(0 'vdd' 't0' 'vdd' 't0+edge' 0 ")
    assert "'t0+2*edge+2*width' 0 't0+2*edge+2*width+ramp' 'vdd'" in enable
    assert enable.endswith("'t0+4*edge+5*width+ramp' 0 't0+4*edge+5*width+ramp+ramp' 'vdd')")
    assert data == ("vside_d side_d 0 pwl(0 0 't0+edge+width' 0 't0+2*edge+width' 'vdd' "
                    "'t0+2*edge+2*width+ramp+2*width+edge' 'vdd' 't0+2*edge+2*width+ramp+2*width+2*edge' 0)")
    assert ".param vdd=1.8 t0=2e-11 edge=5e-11 " in text


def test_garbled_port_fails(tmp_path):
    setup = other_setup(tmp_path, "sky130_fd_sc_hd__lpflow_isobufsrc_4", 1)
    setup = characterise.Setup(setup.cell, setup.arc, setup.corner, setup.netlist, setup.path, setup.threshold,
                               setup.run_root, state=())
    with pytest.raises(characterise.CharacteriseError, match="port A is neither supply, arc pin nor side pin"):
        characterise.load_deck(setup)


# ------------------------------------------------------------------------------
#  Side states
# ------------------------------------------------------------------------------

def test_every_arc_names_one_state():
    for spec in cells.CELLS.values():
        for arc in spec.arcs:
            assert len(arc.states) == 1, (spec.name, arc.name)


@pytest.mark.parametrize("delays, slower", [((210 * PS, 180 * PS), 0), ((180 * PS, 210 * PS), 1)])
def test_slowest_side_state_is_kept(setup, monkeypatch, delays, slower):
    arc = cells.Arc("A", "Y", "positive_unate", side=(("B", 1),), free=("C",))
    assert arc.states == [(("B", 1), ("C", 0)), (("B", 1), ("C", 1))]
    probed = []

    def simulate(setup, specs, estimate, tag, sessions=None, stretches=None):
        probed.append(setup.state)
        delay = delays[setup.state[1][1]]
        return {spec: {"cell_rise": delay, "cell_fall": delay - 20 * PS} for spec in specs}

    monkeypatch.setattr(characterise, "simulate", simulate)
    chosen = characterise.choose_state(characterise.replace(setup, arc=arc), [1e-10] * 8, [1e-15] * 8)
    assert probed == arc.states
    assert chosen.state == arc.states[slower]
    assert chosen.arc.when == "B"


def test_slowest_state_keeps_the_first_of_a_tie_and_needs_a_state():
    assert cells.slowest_state(["x", "y"], lambda state: 1.0) == "x"
    with pytest.raises(ValueError, match="no side state"):
        cells.slowest_state([], lambda state: 1.0)


def test_leakage_states_of_a_latch_hold_either_level_only_when_closed():
    states = characterise.leakage_states(cells.spec("sky130_fd_sc_hd__lpflow_inputisolatch_1"))
    assert [(liberty.when(pairs), stored) for pairs, stored in states] == [
        ("!D&!SLEEP_B&!Q", 0), ("!D&!SLEEP_B&Q", 1), ("!D&SLEEP_B&!Q", 0),
        ("D&!SLEEP_B&!Q", 0), ("D&!SLEEP_B&Q", 1), ("D&SLEEP_B&Q", 1)]
    plain = characterise.leakage_states(cells.spec("sky130_fd_sc_hd__lpflow_isobufsrc_4"))
    assert [(liberty.when(pairs), stored) for pairs, stored in plain] == [
        ("!A&!SLEEP", None), ("!A&SLEEP", None), ("A&!SLEEP", None), ("A&SLEEP", None)]


# ------------------------------------------------------------------------------
#  Reduction of one synthetic pulse
# ------------------------------------------------------------------------------

# A point is two runs of 1120 ps, read as one record. The input rises over
# 20..120 ps of the first and falls over 20..120 ps of the second, which are
# 1140..1240 ps of the record.
RAMP, WIDTH, STOP = 100 * PS, 1000 * PS, 1120 * PS
LOAD = 10e-15

# Rise and fall thresholds differ, so a rise measured with fall thresholds,
# or the reverse, moves every figure.
SKEWED = kit.Thresholds(0.4, 0.6, 0.45, 0.55, 0.1, 0.9, 0.15, 0.95, 1.0)
MIRROR = kit.Thresholds(0.6, 0.4, 0.55, 0.45, 0.15, 0.95, 0.1, 0.9, 1.0)


def waveform(corners, time):
    times, values = zip(*corners)
    return np.interp(time, np.array(times) * PS, values)


def split(traces):
    """A pulse drawn on one axis as the two runs of a point: the pulse up to 1120 ps, and the
    pulse from 1100 ps on, moved to start at zero, so its input edge lies 20 ps in."""
    time = traces["time"]
    first = {name: trace[time <= 1120.5 * PS] for name, trace in traces.items()}
    later = time >= 1099.5 * PS
    second = {name: trace[later] for name, trace in traces.items()}
    second["time"] = time[later] - 1100 * PS
    return [first, second]


def pulse(settle=0.0, glitch=False):
    """A point's record, drawn as one pulse whose input falls over 1120..1220 ps and output
    rises over 1180..1300 ps, then split into the two runs. Times below are the drawing's."""
    time = np.arange(0.0, 2220.5, 1.0) * PS
    low, high = settle * VDD, VDD - settle * VDD
    output = [(0, VDD), (50, VDD), (250, low), (1180, low), (1300, high), (2220, high)]
    if glitch:
        output[3:3] = [(400, low), (410, 1.2), (420, low)]
    return raw.join(split({
        "time":     time,
        "v(in)":    waveform([(0, 0), (20, 0), (120, VDD), (1120, VDD), (1220, 0), (2220, 0)], time),
        "v(out)":   waveform(output, time),
        "i(vin)":   waveform([(20, 0), (70, -0.1e-3), (120, 0), (1120, 0), (1170, 0.06e-3), (1220, 0)], time),
        "i(vkapwr)": waveform([(0, 0), (50, 0), (150, -0.05e-3), (250, 0), (1180, 0), (1240, -0.4e-3),
                               (1300, 0), (2220, 0)], time),
        "i(vvpwr)": np.full(time.size, -1e-9),
        "i(vvpb)":  np.zeros(time.size),
        "i(vvgnd)": np.full(time.size, 5e-4),
        "i(vvnb)":  np.zeros(time.size),
    }))


def pulse_point(threshold=None):
    params = dict(slew=0.6 * RAMP, load=LOAD, ramp=RAMP, width=WIDTH, quiet=2 * WIDTH, tmax=1 * PS, vdd=VDD,
                  windows=characterise.windows("pulse", RAMP, WIDTH, False),
                  threshold=threshold or kit.thresholds(kit.shipped_liberty("tt")),
                  supplies=("KAPWR", "VGND", "VNB", "VPB", "VPWR"))
    assert START_TIME + RAMP + WIDTH == approx(STOP)
    return ngspice.Point("p000", STOP, params, runs=2)


def test_second_run_follows_the_first():
    record = pulse()
    assert record["time"][-1] == approx(2 * STOP)
    assert np.all(np.diff(record["time"]) > 0.0)
    rising, falling = (measure.crossing(record["time"], record["v(in)"], 0.5 * VDD, way, start, stop)
                       for way, start, stop in ((True, 0.0, STOP), (False, STOP, 2 * STOP)))
    assert (rising, falling) == (approx(70 * PS), approx(1190 * PS))
    assert [window.start for window in pulse_point().params["windows"]] == [approx(20 * PS), approx(1140 * PS)]


def test_reduce_point_delays_and_slews():
    row = characterise.reduce_point(pulse_point(), pulse())

    # output falls over 50..250 ps and rises over 1180..1300 ps
    assert row["cell_fall"] == approx((50 + 0.5 * 200) * PS - 70 * PS)
    assert row["fall_transition"] == approx((0.8 - 0.2) * 200 * PS)
    assert row["cell_rise"] == approx((1180 + 0.5 * 120) * PS - 1170 * PS)
    assert row["rise_transition"] == approx((0.8 - 0.2) * 120 * PS)


@pytest.mark.parametrize("threshold", [SKEWED, MIRROR], ids=["skewed", "mirror"])
def test_reduce_point_takes_each_edge_with_its_own_thresholds(threshold):
    row = characterise.reduce_point(pulse_point(threshold), pulse())
    th = threshold

    # input crosses level L at 20 + 100 L ps rising and 1120 + 100 (1 - L) falling;
    # output at 50 + 200 (1 - L) falling and 1180 + 120 L rising
    assert row["cell_fall"] == approx((50 + 200 * (1 - th.output_fall) - 20 - 100 * th.input_rise) * PS)
    assert row["cell_rise"] == approx((1180 + 120 * th.output_rise - 1120 - 100 * (1 - th.input_fall)) * PS)
    assert row["fall_transition"] == approx(200 * (th.slew_high_fall - th.slew_low_fall) * PS)
    assert row["rise_transition"] == approx(120 * (th.slew_high_rise - th.slew_low_rise) * PS)


def test_reduce_point_energy_and_charge():
    row = characterise.reduce_point(pulse_point(), pulse())

    # Triangles of base times height over two. VPWR draws 1 nA throughout, which
    # is the settled supply current at the end of each 1100 ps window, so it is
    # taken off as leakage.
    assert row["fall_energy"] == approx(0.5 * 200 * PS * 0.05e-3 * VDD)
    assert row["rise_energy"] == approx(0.5 * 120 * PS * 0.4e-3 * VDD - LOAD * VDD ** 2)
    assert row["input_rise_charge"] == approx(0.5 * 100 * PS * 0.1e-3)
    assert row["input_fall_charge"] == approx(-0.5 * 100 * PS * 0.06e-3)

    # Over the edge, between its slew thresholds: the rising input crosses 20 and 80 % at
    # 40 and 100 ps, the falling one 80 and 20 % at 1140 and 1200 ps, and each current is
    # a triangle whose first and last 20 ps are left out, where it is 0.4 of its peak
    assert row["input_rise_edge_charge"] == approx((0.5 * 100 * 0.1e-3 - 2 * 0.5 * 20 * 0.04e-3) * PS)
    assert row["input_fall_edge_charge"] == approx(-(0.5 * 100 * 0.06e-3 - 2 * 0.5 * 20 * 0.024e-3) * PS)


@pytest.mark.parametrize("threshold", [SKEWED, MIRROR], ids=["skewed", "mirror"])
def test_edge_charge_lies_between_each_edges_own_slew_thresholds(threshold):
    row = characterise.reduce_point(pulse_point(threshold), pulse())

    # the rising input crosses share L at 20 + 100 L ps and the falling one at
    # 1120 + 100 (1 - L) ps; each current is a triangle over the 100 ps ramp, so the part
    # left out before a crossing a share s of the ramp in is 0.5 (100 s) (peak s / 0.5)
    def outside(peak, lead, trail):
        return 0.5 * 100 * lead * peak * lead / 0.5 + 0.5 * 100 * trail * peak * trail / 0.5

    rise_out = outside(0.1e-3, threshold.slew_low_rise, 1 - threshold.slew_high_rise)
    fall_out = outside(0.06e-3, 1 - threshold.slew_high_fall, threshold.slew_low_fall)
    assert row["input_rise_edge_charge"] == approx((0.5 * 100 * 0.1e-3 - rise_out) * PS)
    assert row["input_fall_edge_charge"] == approx(-(0.5 * 100 * 0.06e-3 - fall_out) * PS)


@pytest.mark.parametrize("threshold", [SKEWED, MIRROR], ids=["skewed", "mirror"])
def test_receiver_charges_split_the_slew_span_at_each_edges_own_input_threshold(threshold):
    row = characterise.reduce_point(pulse_point(threshold), pulse())

    # the triangle's charge up to a share s of its 100 ps ramp, counted from the rail that
    # the input leaves: 100 peak s^2 ps up to the peak at half, and the whole less the
    # same of 1 - s after it
    def upto(peak, share):
        if share <= 0.5:
            return 100 * peak * share * share
        return 50 * peak - 100 * peak * (1 - share) ** 2

    th = threshold
    rise = [th.slew_low_rise, th.input_rise, th.slew_high_rise]
    fall = [1 - th.slew_high_fall, 1 - th.input_fall, 1 - th.slew_low_fall]
    assert row["input_rise_first_charge"] == approx((upto(0.1e-3, rise[1]) - upto(0.1e-3, rise[0])) * PS)
    assert row["input_rise_second_charge"] == approx((upto(0.1e-3, rise[2]) - upto(0.1e-3, rise[1])) * PS)
    assert row["input_fall_first_charge"] == approx(-(upto(0.06e-3, fall[1]) - upto(0.06e-3, fall[0])) * PS)
    assert row["input_fall_second_charge"] == approx(-(upto(0.06e-3, fall[2]) - upto(0.06e-3, fall[1])) * PS)
    # the two pieces make up the charge between the slew thresholds
    assert row["input_rise_first_charge"] + row["input_rise_second_charge"] == approx(row["input_rise_edge_charge"])
    # the other edge's input threshold would cut the span elsewhere
    assert row["input_rise_first_charge"] != approx((upto(0.1e-3, 1 - rise[1]) - upto(0.1e-3, rise[0])) * PS)


def test_reduce_point_takes_leakage_over_the_window_length():
    traces = pulse()
    traces["i(vvpwr)"] = np.full(traces["time"].size, -5e-9)
    row = characterise.reduce_point(pulse_point(), traces)

    # 5 nA of leakage for the 1100 ps of each window cancels whole, wherever
    # the window starts
    assert row["fall_energy"] == approx(0.5 * 200 * PS * 0.05e-3 * VDD)
    assert row["rise_energy"] == approx(0.5 * 120 * PS * 0.4e-3 * VDD - LOAD * VDD ** 2)


# The rise window switches 24 fC, so the limit of both windows is 1 % of that
# plus 0.01 fC, and a current left at the end of either may carry at most
# 0.25 fC over its 1100 ps.
@pytest.mark.parametrize("left, ok", [(2.27e-7, True), (2.28e-7, False)])
def test_reduce_point_needs_the_supply_settled(left, ok):
    traces = pulse()
    traces["i(vvpwr)"] = np.full(traces["time"].size, -left)
    if ok:
        row = characterise.reduce_point(pulse_point(), traces)
        assert row["fall_energy"] == approx(0.5 * 200 * PS * 0.05e-3 * VDD)
    else:
        with pytest.raises(measure.MeasureError, match="supply current 2.28e-07 A at 1.12e-09 s has not settled"):
            characterise.reduce_point(pulse_point(), traces)


def test_supply_settle_time():
    row = characterise.reduce_point(pulse_point(), pulse())

    # KAPWR falls back from 50 uA to 0 over 150..250 ps; 2 ps before its end it
    # still carries 1 uA, which over 228 ps is above half the 0.25 fC limit
    assert row["fall_settle"] == approx(228 * PS)
    assert row["rise_settle"] == approx((1299 - 1120) * PS)


def test_output_settle_time():
    row = characterise.reduce_point(pulse_point(), pulse())

    # the output enters the 0.5 % band 1 ps before the end of its 200 ps fall,
    # and 0.6 ps before the end of its 120 ps rise
    assert row["fall_output_settle"] == approx((249 - 20) * PS)
    assert row["rise_output_settle"] == approx((1299.4 - 1120) * PS)


def calibration_row(slew, load, **figures):
    row = {"slew": slew, "load": load, "rise_transition": 40 * PS, "fall_transition": 30 * PS,
           "rise_settle": 0.0, "fall_settle": 0.0, "rise_output_settle": 0.0, "fall_output_settle": 0.0}
    row.update(figures)
    return row


@pytest.mark.parametrize("figure", ["rise_settle", "fall_settle", "rise_output_settle", "fall_output_settle"])
def test_calibration_waits_for_the_latest_settling(setup, monkeypatch, figure):
    slews, loads = [1e-11, 1e-10, 1e-9], [1e-15, 1e-14, 1e-13]

    other = "rise_output_settle" if figure == "fall_settle" else "fall_settle"

    def simulate(setup, specs, estimate, tag, sessions=None, stretches=None):
        return {spec: calibration_row(spec[0], spec[1], **{other: 500 * PS, figure: 900 * PS}) for spec in specs}

    monkeypatch.setattr(characterise, "simulate", simulate)
    estimate = characterise.calibrate(setup, slews, loads)
    ramp = setup.threshold.full_ramp(slews[0])
    fast, settle = estimate(slews[0], loads[0])
    assert fast == approx(30 * PS)
    assert settle == approx(900 * PS - ramp)


def test_calibration_doubles_the_window_of_each_corner_alone(setup, monkeypatch):
    slews, loads = [1e-11, 1e-9], [1e-15, 1e-13]
    widths = []

    def simulate(setup, specs, estimate, tag, sessions=None, stretches=None):
        (slew, load, _), = specs
        width = characterise.SETTLE_MARGIN * estimate(slew, load)[1] + START_TIME
        widths.append((slew, load, round(width / characterise.CALIBRATE_WIDTH)))
        if load > 1e-14 and width < 4 * characterise.CALIBRATE_WIDTH:
            raise ngspice.SimulationError("point p000: output at 0.9 V at 2e-09 s, not within 1 % of 1.8 V")
        return {specs[0]: calibration_row(slew, load)}

    monkeypatch.setattr(characterise, "simulate", simulate)
    characterise.calibrate(setup, slews, loads)
    assert widths == [(1e-11, 1e-15, 1), (1e-11, 1e-13, 1), (1e-11, 1e-13, 2), (1e-11, 1e-13, 4),
                      (1e-9, 1e-15, 1), (1e-9, 1e-13, 1), (1e-9, 1e-13, 2), (1e-9, 1e-13, 4)]


def test_calibration_that_never_settles_names_its_corner(setup, monkeypatch):
    def simulate(setup, specs, estimate, tag, sessions=None, stretches=None):
        if specs[0][1] > 1e-14:
            raise ngspice.SimulationError("point p000: supply current 1e-06 A at 2e-09 s has not settled")
        return {specs[0]: calibration_row(*specs[0][:2])}

    monkeypatch.setattr(characterise, "simulate", simulate)
    with pytest.raises(characterise.CharacteriseError,
                       match=r"never settled in 1\.28e-07 s of calibration window at slew 1e-11 s and load 1e-13 F"):
        characterise.calibrate(setup, [1e-11, 1e-9], [1e-15, 1e-13])


def test_calibration_stops_on_any_other_failure(setup, monkeypatch):
    def simulate(setup, specs, estimate, tag, sessions=None, stretches=None):
        raise ngspice.SimulationError("deck.sp: ngspice log says 'timestep too small'")

    monkeypatch.setattr(characterise, "simulate", simulate)
    with pytest.raises(ngspice.SimulationError, match="timestep too small"):
        characterise.calibrate(setup, [1e-11, 1e-9], [1e-15, 1e-13])


def test_calibration_settles_for_no_less_than_the_slower_transition(setup, monkeypatch):
    slews, loads = [1e-11, 1e-9], [1e-15, 1e-13]

    def simulate(setup, specs, estimate, tag, sessions=None, stretches=None):
        return {spec: calibration_row(spec[0], spec[1], rise_settle=setup.threshold.full_ramp(spec[0]) + 10 * PS)
                for spec in specs}

    monkeypatch.setattr(characterise, "simulate", simulate)
    estimate = characterise.calibrate(setup, slews, loads)
    assert estimate(slews[-1], loads[-1]) == (approx(30 * PS), approx(40 * PS))


def test_calibration_interpolates_between_its_corners(setup, monkeypatch):
    slews, loads = [1e-10, 3e-10], [1e-15, 3e-15]
    late = {(1e-10, 1e-15): 300, (1e-10, 3e-15): 500, (3e-10, 1e-15): 700, (3e-10, 3e-15): 1300}

    def simulate(setup, specs, estimate, tag, sessions=None, stretches=None):
        return {spec: calibration_row(spec[0], spec[1], fall_settle=setup.threshold.full_ramp(spec[0])
                                      + late[spec[:2]] * PS) for spec in specs}

    monkeypatch.setattr(characterise, "simulate", simulate)
    estimate = characterise.calibrate(setup, slews, loads)
    # a quarter of the way along the slew and three quarters along the load
    expected = (0.75 * 0.25 * 300 + 0.75 * 0.75 * 500 + 0.25 * 0.25 * 700 + 0.25 * 0.75 * 1300) * PS
    assert estimate(1.5e-10, 2.5e-15)[1] == approx(expected)


@pytest.mark.parametrize("settle, ok", [(0.0099, True), (0.0101, False)])
def test_reduce_point_settle_limit(settle, ok):
    if ok:
        assert characterise.reduce_point(pulse_point(), pulse(settle))["cell_fall"] > 0
    else:
        with pytest.raises(measure.MeasureError, match="not within 1 %"):
            characterise.reduce_point(pulse_point(), pulse(settle))


def test_reduce_point_rejects_a_glitch():
    with pytest.raises(measure.MeasureError, match="3 crossings"):
        characterise.reduce_point(pulse_point(), pulse(glitch=True))


def test_reduce_point_needs_every_supply_trace():
    traces = pulse()
    del traces["i(vvpb)"]
    with pytest.raises(KeyError, match="i\\(vvpb\\)"):
        characterise.reduce_point(pulse_point(), traces)


def test_reduce_point_fails_on_a_value_that_is_not_finite():
    traces = pulse()
    traces["i(vkapwr)"][300] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        characterise.reduce_point(pulse_point(), traces)


# ------------------------------------------------------------------------------
#  Reduction of the latch's enable sequence
# ------------------------------------------------------------------------------

def enable_traces(disturb=0.0):
    """Enable rises at 220..320 ps and 5520..5620 ps with ramp 100 ps and width 1000 ps."""
    time = np.arange(0.0, 6620.5, 1.0) * PS
    first, second = 2220, 5520
    enable = [(0, VDD), (20, VDD), (120, 0), (first, 0), (first + 100, VDD), (first + 1100, VDD),
              (first + 1200, 0), (second, 0), (second + 100, VDD), (6620, VDD)]
    output = [(0, 0), (first + 80, 0), (first + 280, VDD), (first + 2900, VDD), (first + 2950, VDD - disturb),
              (first + 3000, VDD), (second + 80, VDD), (second + 230, 0), (6620, 0)]
    return {
        "time": time, "v(in)": waveform(enable, time), "v(out)": waveform(output, time),
        "i(vin)": waveform([(first, 0), (first + 50, -0.08e-3), (first + 100, 0), (first + 1100, 0),
                            (first + 1150, 0.02e-3), (first + 1200, 0)], time),
        "i(vvpwr)": waveform([(first + 80, 0), (first + 180, -0.3e-3), (first + 280, 0)], time),
        "i(vvpb)": np.zeros(time.size), "i(vvgnd)": np.zeros(time.size), "i(vvnb)": np.zeros(time.size),
    }


def enable_point():
    params = dict(slew=0.06e-9, load=LOAD, ramp=RAMP, width=WIDTH, tmax=1 * PS, vdd=VDD,
                  windows=characterise.windows("enable", RAMP, WIDTH, False, edge=RAMP), threshold=SKEWED,
                  supplies=("VGND", "VNB", "VPB", "VPWR"))
    return ngspice.Point("p000", 6620 * PS, params)


def test_reduce_enable_sequence():
    row = characterise.reduce_point(enable_point(), enable_traces())

    # enable rises cross 0.4 VDD at 2260 and 5560 ps; Q rises 2300..2500 and falls 5600..5750 ps
    assert row["cell_rise"] == approx((2300 + 200 * 0.45 - 2260) * PS)
    assert row["cell_fall"] == approx((5600 + 150 * (1 - 0.55) - 5560) * PS)
    assert row["rise_transition"] == approx(200 * 0.8 * PS)
    assert row["fall_transition"] == approx(150 * 0.8 * PS)
    assert row["rise_energy"] == approx(0.5 * 200 * PS * 0.3e-3 * VDD - LOAD * VDD ** 2)
    assert row["input_rise_charge"] == approx(0.5 * 100 * PS * 0.08e-3)
    assert row["input_fall_charge"] == approx(-0.5 * 100 * PS * 0.02e-3)


@pytest.mark.parametrize("disturb, ok", [(0.4 * VDD, True), (0.6 * VDD, False)])
def test_reduce_enable_sequence_holds_while_closed(disturb, ok):
    # the hold window's level is 0.45 VDD (output rise threshold of a high output)
    if ok:
        characterise.reduce_point(enable_point(), enable_traces(disturb))
    else:
        with pytest.raises(measure.MeasureError, match="where it must hold"):
            characterise.reduce_point(enable_point(), enable_traces(disturb))


# ------------------------------------------------------------------------------
#  Flow delay against an ngspice .meas
# ------------------------------------------------------------------------------

MEAS_DECK = """\
* clkinvkapwr_1 A to Y, 50 % delays by .meas
.lib "{models}" tt
.include "{netlist}"
.temp 25

vkapwr kapwr 0 1.8
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
vin in 0 pwl(0 0 20p 0 {rise_end} 1.8 {fall_start} 1.8 {fall_end} 0)
xdut in kapwr vgnd vnb vpb vpwr out sky130_fd_sc_hd__lpflow_clkinvkapwr_1
cload out 0 10f

.tran 0.5p {stop} 0 0.5p
.meas tran fall_delay TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
.meas tran rise_delay TRIG v(in) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1
.end
"""


def test_flow_delay_matches_ngspice_meas(setup, tmp_path, clkinv_rows):
    # the tt row of tests/conftest.py, the same point that test_corners reads
    slew, load = 0.1e-9, 10e-15
    flow = clkinv_rows["tt"]
    assert (flow["slew"], flow["load"]) == (slew, load)

    # own deck: rail-to-rail ramp of slew / 0.6, 1 ns high, same models and netlist
    assert setup.netlist.ports == ("A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y")
    ramp = slew / 0.6
    folder = tmp_path / "meas"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    (folder / "deck.sp").write_text(MEAS_DECK.format(
        models=kit.model_library(), netlist=setup.path.resolve(), rise_end=f"{20e-12 + ramp:.6e}",
        fall_start=f"{20e-12 + ramp + 1e-9:.6e}", fall_end=f"{20e-12 + 2 * ramp + 1e-9:.6e}", stop="2.5n"))
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, env=ngspice.environment()).stdout
    meas = {name: float(value) for name, value in re.findall(r"^(rise_delay|fall_delay)\s*=\s*(\S+)", log, re.M)}
    assert set(meas) == {"rise_delay", "fall_delay"}, log[-2000:]

    # Rise and fall lie about 1.5 % apart at this point, so 1 % alone cannot tell
    # a swapped edge; the tmax allowance of 0.25 % or 0.25 ps can.
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        value, reference, swapped = flow[f"cell_{edge}"], meas[f"{edge}_delay"], meas[f"{other}_delay"]
        assert value == approx(reference, rel=0.01), meas
        assert abs(value - reference) <= measure.convergence_limit(reference), meas
        if abs(reference - swapped) > 2 * measure.convergence_limit(reference):
            assert abs(value - reference) < abs(value - swapped), meas


# ------------------------------------------------------------------------------
#  isobufsrc_4 SLEEP to X grid points at ss against a .meas deck
# ------------------------------------------------------------------------------

ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"

ISOBUF_DECK = """\
* isobufsrc_4 SLEEP to X at ss, every edge from its operating point
.lib "{models}" ss
.include "{netlist}"
.temp 100

vvpwr vpwr 0 1.6
vvpb vpb 0 1.6
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 1.6
{instances}

.tran 0.5p {stop} 0 0.5p
{measures}
.end
"""

# slew (s) and load (F) of table grid points, the first the one of the issue
ISOBUF_POINTS = [(1.452353e-9, 1.354038e-15), (2.057799e-9, 1.354038e-15), (0.1434503e-9, 9.930081e-15)]


def isobuf_meas(folder):
    """Delays and 20 to 80 % slews of X by .meas, from the kit's own netlist, models and spinit.

    Each point and edge has its own instance and SLEEP source, a straight rail
    to rail ramp of slew / 0.6 from 100 ps, so every edge starts from the
    operating point at the level SLEEP holds before it.
    """
    root = os.environ["PDK_ROOT"]
    spice = f"{root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    header = re.search(rf"^\.subckt {ISOBUF} (.*)$", open(spice).read(), re.M | re.I)
    assert header and header.group(1).split() == ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]

    instances, measures = [], []
    for index, (slew, load) in enumerate(ISOBUF_POINTS):
        end = 100e-12 + slew / 0.6
        for edge, before, after, into, out in (("rise", 1.6, 0, "FALL", "RISE"), ("fall", 0, 1.6, "RISE", "FALL")):
            name = f"{edge}{index}"
            instances += [f"vs{name} s{name} 0 pwl(0 {before} 100p {before} {end:.6e} {after})",
                          f"x{name} a s{name} vgnd vnb vpb vpwr x{name} {ISOBUF}",
                          f"c{name} x{name} 0 {load:.6e}"]
            first, last = (0.32, 1.28) if edge == "rise" else (1.28, 0.32)
            measures += [f".meas tran delay_{name} TRIG v(s{name}) VAL=0.8 {into}=1 TARG v(x{name}) VAL=0.8 {out}=1",
                         f".meas tran slew_{name} TRIG v(x{name}) VAL={first} {out}=1 "
                         f"TARG v(x{name}) VAL={last} {out}=1"]
    stop = 100e-12 + max(slew for slew, _ in ISOBUF_POINTS) / 0.6 + 6e-9

    folder.mkdir()
    shutil.copy(f"{root}/sky130A/libs.tech/combined/spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(ISOBUF_DECK.format(
        models=f"{root}/sky130A/libs.tech/combined/sky130.lib.spice", netlist=spice,
        instances="\n".join(instances), measures="\n".join(measures), stop=f"{stop:.6e}"))
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, env=ngspice.environment()).stdout
    found = {name: float(value) for name, value in re.findall(r"^((?:delay|slew)_\w+)\s*=\s*(\S+)", log, re.M)}
    assert len(found) == 4 * len(ISOBUF_POINTS), log[-2000:]
    return found


# The allowance is the project's own for a time-step change, 0.25 % or 0.25 ps,
# plus 0.05 ps for the step error of the deck, which runs at 0.5 ps. The same
# deck at 1 ps and at 0.25 ps differed at the first point by 0.004 ps in the
# delay and 0.018 ps in the slew.
def test_isobufsrc_sleep_grid_points_match_ngspice_meas(tmp_path):
    corner = kit.corner("ss")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.6, 100)
    spec = cells.spec(ISOBUF)
    arc = spec.arcs[1]
    assert (arc.related, arc.output, arc.side) == ("SLEEP", "X", (("A", 1),))
    path = netlist.write([ISOBUF], tmp_path / "netlists")[ISOBUF]
    setup = characterise.Setup(spec, arc, corner, netlist.extract(ISOBUF), path,
                               kit.thresholds(kit.shipped_liberty("ss")), tmp_path / "runs", state=arc.side)
    assert setup.threshold == kit.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)

    # close to the build's estimate at the first point, 103.6 ps and 0.90 ns
    specs = [(slew, load, 1.0) for slew, load in ISOBUF_POINTS]
    rows = characterise.simulate(setup, specs, lambda slew, load: (100 * PS, 0.9e-9), "grid")
    meas = isobuf_meas(tmp_path / "meas")

    misses = []
    for index, spec in enumerate(specs):
        for quantity, name in (("cell_rise", "delay_rise"), ("rise_transition", "slew_rise"),
                               ("cell_fall", "delay_fall"), ("fall_transition", "slew_fall")):
            value, reference = rows[spec][quantity], meas[f"{name}{index}"]
            if abs(value - reference) > measure.convergence_limit(reference) + 0.05 * PS:
                misses.append(f"{quantity} at {spec[0]:.4g} s, {spec[1]:.4g} F: "
                              f"{value / PS:.3f} ps against {reference / PS:.3f} ps")
    assert not misses, misses


# ------------------------------------------------------------------------------
#  Output ahead of its input at transistor level (design review R1)
# ------------------------------------------------------------------------------

def test_inv_4_falls_before_its_slow_input(tmp_path):
    setup = other_setup(tmp_path, "sky130_fd_sc_hd__inv_4", 0)
    slew, load = 1.5e-9, 0.5e-15
    row = characterise.simulate(setup, [(slew, load, 1.0)], lambda slew, load: (0.1e-9, 0.55e-9), "r1")[(slew, load, 1.0)]

    # A 2.5 ns input ramp turns the inverter over well before mid-rail, so the
    # output's 50 % fall comes first and the delay is kept negative.
    assert row["cell_fall"] < -10 * PS
    assert row["cell_rise"] > -setup.threshold.full_ramp(slew) / 2
    assert row["fall_transition"] > 0 and row["rise_transition"] > 0


# ------------------------------------------------------------------------------
#  Leakage of a closed latch at transistor level
# ------------------------------------------------------------------------------

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"


def leakage_of(names, folder):
    paths = netlist.write(names, folder / "netlists")
    return characterise.leakage({name: cells.spec(name) for name in names}, kit.corner("tt"),
                                {name: netlist.extract(name) for name in names}, paths, folder / "runs")


@pytest.fixture(scope="module")
def latch_leakage(tmp_path_factory):
    """The latch alone, and beside isobufsrc_4 (listed first) in one leakage deck, at tt."""
    return (leakage_of([LATCH], tmp_path_factory.mktemp("alone")),
            leakage_of([ISOBUF, LATCH], tmp_path_factory.mktemp("beside")))


def test_latch_leakage_holds_each_stored_level(latch_leakage):
    found = latch_leakage[0][LATCH]

    # every state was reached with Q at its stored level, or leakage() raises;
    # the two closed states with D low differ only in what the latch holds
    assert {liberty.when(pairs) for pairs in found} == {
        "!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B&!Q", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&SLEEP_B&Q"}
    held = {liberty.when(pairs): watts for pairs, watts in found.items()}
    assert held["!D&!SLEEP_B&Q"] != held["!D&!SLEEP_B&!Q"]
    assert all(0 < watts < 1e-9 for watts in found.values())


def test_leakage_of_a_cell_beside_another_is_its_own(latch_leakage):
    alone, beside = latch_leakage

    # the latch, second in its deck with six states against isobufsrc_4's four,
    # keeps its own figures within 0.1 %
    assert beside[LATCH].keys() == alone[LATCH].keys()
    for pairs, watts in alone[LATCH].items():
        assert beside[LATCH][pairs] == approx(watts, rel=1e-3)

    # isobufsrc_4, whose last state fills the latch's last two points, has its
    # four states, each with a figure of its own
    assert {liberty.when(pairs) for pairs in beside[ISOBUF]} == {"!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"}
    assert len(set(beside[ISOBUF].values())) == 4


def test_leakage_of_no_cell_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no cell for the leakage deck at tt"):
        characterise.leakage({}, kit.corner("tt"), {}, {}, tmp_path / "runs")


# ------------------------------------------------------------------------------
#  Windows stretched for a point that has not settled
# ------------------------------------------------------------------------------

class NeedsWidth:
    """A session in which a point settles once its width reaches needed(slew, load)."""

    def __init__(self, needed):
        self.needed, self.widths, self.deck = needed, [], "runs/arc/deck.sp"

    def run_points(self, commands, points, reduce):
        rows = []
        for point in points:
            p = point.params
            self.widths.append((p["slew"], p["load"], p["width"]))
            if p["width"] < self.needed(p["slew"], p["load"]):
                rows.append(characterise.Unsettled("output at 0.9 V at 2e-09 s, not within 1 % of 1.8 V"))
            else:
                rows.append({"slew": p["slew"], "load": p["load"], "width": p["width"]})
        return rows


class OneSession:
    def __init__(self, session):
        self.session, self.stretched = session, 0

    def get(self, setup):
        return self.session


def stretch_width(settle):
    return characterise.SETTLE_MARGIN * settle + START_TIME


def test_unsettled_point_doubles_its_own_window(setup):
    settle = 100 * PS
    session = NeedsWidth(lambda slew, load: stretch_width(4 * settle) if load > 1e-14 else 0.0)
    sessions = OneSession(session)
    specs = [(1e-10, 1e-15, 1.0), (1e-10, 1e-13, 1.0)]
    rows = characterise.simulate(setup, specs, lambda slew, load: (30 * PS, settle), "round0", sessions)
    assert rows[specs[0]]["width"] == approx(stretch_width(settle))
    assert rows[specs[1]]["width"] == approx(stretch_width(4 * settle))
    assert [load for _, load, _ in session.widths] == [1e-15, 1e-13, 1e-13, 1e-13]
    assert sessions.stretched == 2


@pytest.mark.parametrize("doublings, ok", [(3, True), (4, False)])
def test_point_that_never_settles_fails_after_three_doublings(setup, doublings, ok):
    settle = 100 * PS
    sessions = OneSession(NeedsWidth(lambda slew, load: stretch_width(2 ** doublings * settle)))
    specs = [(1e-10, 1e-13, 1.0)]
    if ok:
        characterise.simulate(setup, specs, lambda slew, load: (30 * PS, settle), "round1", sessions)
    else:
        with pytest.raises(ngspice.SimulationError,
                           match=r"deck\.sp: point round1 at slew 1e-10 s and load 1e-13 F, after 3 "
                                 r"doublings of its window: output at 0\.9 V"):
            characterise.simulate(setup, specs, lambda slew, load: (30 * PS, settle), "round1", sessions)


def test_reduce_settled_keeps_other_failures(monkeypatch):
    def glitch(point, traces):
        raise measure.MeasureError("3 crossings of 0.9 V")

    monkeypatch.setattr(characterise, "reduce_point", glitch)
    with pytest.raises(measure.MeasureError, match="3 crossings"):
        characterise.reduce_settled(None, {})


def test_reduce_settled_marks_a_short_window():
    row = characterise.reduce_settled(pulse_point(), pulse(0.0101))
    assert isinstance(row, characterise.Unsettled)
    assert "not within 1 %" in row.reason
