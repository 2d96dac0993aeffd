# ------------------------------------------------------------------------------
#  test_playback.py    pi load and driver playback against the full tree
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import networkx as nx
import numpy as np
import pytest

from iffy import cell_tree, cells, characterise, driver, kit, measure, ngspice, playback, reduce, sta, tree, window
from iffy.deck import spice_number

PS, FF     = 1e-12, 1e-15
LEVELS     = measure.DRIVER_LEVELS
CELL       = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
ROOT       = Path(__file__).parent.parent
THRESHOLDS = kit.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
# receiver pieces before and after the pin's 50 % crossing at three input slews, all different
SINK_SLEWS  = (10 * PS, 100 * PS, 1000 * PS)
CAPACITANCE = {"sky130_fd_sc_hd__inv_1": {"rise": (SINK_SLEWS, (2.0 * FF, 2.2 * FF, 2.5 * FF), (2.6 * FF, 2.7 * FF, 2.9 * FF)),
                                          "fall": (SINK_SLEWS, (2.1 * FF, 2.3 * FF, 2.4 * FF), (1.7 * FF, 1.8 * FF, 2.0 * FF))},
               "sky130_fd_sc_hd__inv_2": {"rise": (SINK_SLEWS, (4.0 * FF, 4.3 * FF, 4.9 * FF), (5.0 * FF, 5.2 * FF, 5.6 * FF)),
                                          "fall": (SINK_SLEWS, (4.2 * FF, 4.5 * FF, 4.7 * FF), (3.3 * FF, 3.5 * FF, 3.9 * FF))}}
AT_10PS     = {"n2": 10 * PS, "n3": 10 * PS}


def three_node():
    """root -100 ohm- n1 (3 fF) with n2 (1 fF, inv_1) behind 200 ohm and n3 (2 fF, inv_2) behind 300 ohm."""
    graph = nx.DiGraph(name="three", sinks=[("n2", "sky130_fd_sc_hd__inv_1"), ("n3", "sky130_fd_sc_hd__inv_2")])
    graph.add_node(tree.ROOT, capacitance=0.0)
    for node, value in (("n1", 3 * FF), ("n2", 1 * FF), ("n3", 2 * FF)):
        graph.add_node(node, capacitance=value)
    graph.add_edge(tree.ROOT, "n1", resistance=100.0)
    graph.add_edge("n1", "n2", resistance=200.0)
    graph.add_edge("n1", "n3", resistance=300.0)
    return graph


def distinct_tables():
    """Driver tables of two slews and three loads whose entries all differ."""
    slews, loads = [10 * PS, 100 * PS], [1 * FF, 10 * FF, 100 * FF]
    figures = {"t0": [[1 * PS, 3 * PS, 8 * PS], [20 * PS, 23 * PS, 29 * PS]],
               "dt": [[5 * PS, 9 * PS, 40 * PS], [60 * PS, 66 * PS, 90 * PS]],
               "r_d": [[1000.0, 1100.0, 1300.0], [1500.0, 1650.0, 1900.0]],
               "residual": [[0.0] * 3, [0.0] * 3]}
    return {"slews": slews, "loads": loads, "rise": figures,
            "fall": {key: [[value * 1.5 for value in row] for row in rows] for key, rows in figures.items()}}


# ------------------------------------------------------------------------------
#  Driver in load
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge, scale", [("rise", 1.0), ("fall", 1.5)])
def test_driver_interpolates_in_load_between_its_two_neighbours(edge, scale):
    tables = distinct_tables()

    # off the grid in the first interval, at each slew
    t0, dt, r_d = driver.at_load(tables, edge, 0, 4 * FF)
    share = 3.0 / 9.0
    assert t0 == pytest.approx(scale * ((1 - share) * 1 * PS + share * 3 * PS), rel=1e-12)
    assert dt == pytest.approx(scale * ((1 - share) * 5 * PS + share * 9 * PS), rel=1e-12)
    assert r_d == pytest.approx(scale * ((1 - share) * 1000.0 + share * 1100.0), rel=1e-12)
    t0, _, _ = driver.at_load(tables, edge, 1, 4 * FF)
    assert t0 == pytest.approx(scale * ((1 - share) * 20 * PS + share * 23 * PS), rel=1e-12)

    # in the last interval, and on its end
    share = 45.0 / 90.0
    _, dt, r_d = driver.at_load(tables, edge, 1, 55 * FF)
    assert dt == pytest.approx(scale * ((1 - share) * 66 * PS + share * 90 * PS), rel=1e-12)
    assert r_d == pytest.approx(scale * ((1 - share) * 1650.0 + share * 1900.0), rel=1e-12)
    assert driver.at_load(tables, edge, 1, 100 * FF)[2] == pytest.approx(scale * 1900.0, rel=1e-12)


@pytest.mark.parametrize("load", [0.99 * FF, 101 * FF, math.nan])
def test_driver_refuses_a_load_off_the_grid(load):
    with pytest.raises(driver.DriverError, match="outside the grid"):
        driver.at_load(distinct_tables(), "rise", 0, load)


def test_driver_refuses_an_unknown_edge():
    with pytest.raises(driver.DriverError, match="rise or fall"):
        driver.at_load(distinct_tables(), "nokit", 0, 5 * FF)


# ------------------------------------------------------------------------------
#  Loads
# ------------------------------------------------------------------------------

def test_receiver_pieces_interpolate_in_slew_and_hold_past_the_ends():
    inv_1 = "sky130_fd_sc_hd__inv_1"
    assert playback.receiver_pieces(CAPACITANCE, inv_1, "rise", 100 * PS) == pytest.approx((2.2 * FF, 2.7 * FF))
    # off the grid in the first interval and in the last, on either edge
    assert playback.receiver_pieces(CAPACITANCE, inv_1, "rise", 55 * PS) == pytest.approx((2.1 * FF, 2.65 * FF))
    assert playback.receiver_pieces(CAPACITANCE, inv_1, "fall", 700 * PS) == \
        pytest.approx((2.3 * FF + 2 / 3 * 0.1 * FF, 1.8 * FF + 2 / 3 * 0.2 * FF))
    # held at the ends
    assert playback.receiver_pieces(CAPACITANCE, inv_1, "rise", 1 * PS) == pytest.approx((2.0 * FF, 2.6 * FF))
    assert playback.receiver_pieces(CAPACITANCE, inv_1, "fall", 5e-9) == pytest.approx((2.4 * FF, 2.0 * FF))
    with pytest.raises(playback.PlaybackError, match="not a finite point"):
        playback.receiver_pieces(CAPACITANCE, inv_1, "rise", math.nan)
    with pytest.raises(playback.PlaybackError, match="2 values for 3 index points"):
        playback.receiver_pieces({inv_1: {"rise": (SINK_SLEWS, (1 * FF, 2 * FF), (1 * FF, 2 * FF, 3 * FF))}},
                                 inv_1, "rise", 50 * PS)


def test_receiver_pieces_at_a_load_off_the_grid_in_both_axes():
    # pieces by slew (rows) and load (columns) whose corners all differ
    slews, loads = (10 * PS, 100 * PS, 1000 * PS), (1 * FF, 2 * FF, 6 * FF)
    first = np.array([[1.0, 1.2, 1.7], [1.1, 1.4, 2.0], [1.3, 1.9, 2.6]]) * FF
    second = first + 0.5 * FF
    found = playback.at_load((slews, loads, first, second), 5 * FF)
    assert found[0] == slews
    # three quarters of the last load interval, then in slew off the grid in the last interval
    expected = [row[1] + 0.75 * (row[2] - row[1]) for row in first]
    assert found[1] == pytest.approx(expected, rel=1e-12)
    assert found[2] == pytest.approx([value + 0.5 * FF for value in expected], rel=1e-12)
    capacitance = {"sky130_fd_sc_hd__inv_1": {"rise": found}}
    at = playback.receiver_pieces(capacitance, "sky130_fd_sc_hd__inv_1", "rise", 700 * PS)
    assert at[0] == pytest.approx(expected[1] + 6 / 9 * (expected[2] - expected[1]), rel=1e-12)
    # in the first load interval, a quarter of the way
    assert playback.at_load((slews, loads, first, second), 1.25 * FF)[1][0] == pytest.approx(1.05 * FF, rel=1e-12)
    for load in (0.9 * FF, 6.1 * FF, math.nan):
        with pytest.raises(playback.PlaybackError, match="outside the grid"):
            playback.at_load((slews, loads, first, second), load)


def test_liberty_pins_take_each_sink_cells_edge_piece_and_slew():
    graph = three_node()
    assert playback.liberty_pins(graph, CAPACITANCE, "rise", AT_10PS, 0) == {"n2": 2.0 * FF, "n3": 4.0 * FF}
    assert playback.liberty_pins(graph, CAPACITANCE, "rise", AT_10PS, 1) == {"n2": 2.6 * FF, "n3": 5.0 * FF}
    assert playback.liberty_pins(graph, CAPACITANCE, "fall", AT_10PS, 0) == {"n2": 2.1 * FF, "n3": 4.2 * FF}
    assert playback.liberty_pins(graph, CAPACITANCE, "fall", AT_10PS, 1) == {"n2": 1.7 * FF, "n3": 3.3 * FF}
    # each sink at its own slew, and the mean of the pieces
    slews = {"n2": 1000 * PS, "n3": 100 * PS}
    assert playback.liberty_pins(graph, CAPACITANCE, "rise", slews, 0) == pytest.approx({"n2": 2.5 * FF, "n3": 4.3 * FF})
    assert playback.liberty_pins(graph, CAPACITANCE, "rise", slews, None) == \
        pytest.approx({"n2": 2.7 * FF, "n3": 4.75 * FF})
    with pytest.raises(playback.PlaybackError, match="piece 2 is neither"):
        playback.liberty_pins(graph, CAPACITANCE, "rise", AT_10PS, 2)
    with pytest.raises(playback.PlaybackError, match="no input slew of sink n3"):
        playback.liberty_pins(graph, CAPACITANCE, "rise", {"n2": 10 * PS}, 0)


def test_liberty_pins_fail_without_a_sink_cell():
    with pytest.raises(playback.PlaybackError, match="inv_2"):
        playback.liberty_pins(three_node(), {"sky130_fd_sc_hd__inv_1": CAPACITANCE["sky130_fd_sc_hd__inv_1"]}, "rise",
                              AT_10PS, 0)


def test_sink_slews_by_hand():
    graph = three_node()
    slews = {"n2": 1000 * PS, "n3": 100 * PS}
    found = playback.sink_slews(graph, CAPACITANCE, "rise", slews, 50 * PS, THRESHOLDS)

    # no R_d; each pin at the mean of its pieces, 2.7 fF at n2 and 4.75 fF at n3
    total = 3 * FF + (1 + 2.7) * FF + (2 + 4.75) * FF
    n2 = 100.0 * total + 200.0 * 3.7 * FF
    n3 = 100.0 * total + 300.0 * 6.75 * FF
    assert found["n2"] == pytest.approx(math.hypot(50 * PS, math.log(4.0) * n2), rel=1e-9)
    assert found["n3"] == pytest.approx(math.hypot(50 * PS, math.log(4.0) * n3), rel=1e-9)

    # a derated table slew, and the thresholds of a falling edge
    derated = kit.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 0.8)
    fall = playback.sink_slews(graph, CAPACITANCE, "fall", slews, 50 * PS, derated)
    total = 3 * FF + (1 + 2.2) * FF + (2 + 4.1) * FF
    n2 = 100.0 * total + 200.0 * 3.2 * FF
    assert fall["n2"] == pytest.approx(math.hypot(50 * PS, math.log(9.0) * n2) / 0.8, rel=1e-9)


def test_a_load_holds_the_sink_slews_that_its_driver_gives_back():
    graph, tables = three_node(), distinct_tables()
    for edge in playback.EDGES:
        entry = playback.load(graph, tables, edge, 1, CAPACITANCE, THRESHOLDS, "three")
        assert entry.pi == playback.split_pi(graph, CAPACITANCE, edge, entry.sink_slews, "three")
        ceff, _ = reduce.solve_ceff(entry.pi.before, driver.source(tables, edge, 100 * PS), "three")
        assert entry.ceff == pytest.approx(ceff, rel=1e-12)
        assert entry.point == pytest.approx(driver.at_load(tables, edge, 1, ceff), rel=1e-12)

        # the root span of the driver into ceff gives the same sink slews back
        _, first, last = measure.threshold_shares(edge == "rise", THRESHOLDS)
        start, end = driver.model_crossings(*entry.point, entry.ceff, shares=(first, last))
        again = playback.sink_slews(graph, CAPACITANCE, edge, entry.sink_slews, end - start, THRESHOLDS)
        for node, slew in entry.sink_slews.items():
            assert again[node] == pytest.approx(slew, rel=playback.SLEW_TOLERANCE), (edge, node)
            assert slew > end - start


def test_a_load_whose_sink_slews_still_move_fails(monkeypatch):
    monkeypatch.setattr(playback, "SLEW_PASSES", 1)
    with pytest.raises(playback.PlaybackError, match="three rise: sink slews still moved by .* after 1 passes"):
        playback.load(three_node(), distinct_tables(), "rise", 1, CAPACITANCE, THRESHOLDS, "three")


def test_sink_capacitance_reads_the_committed_liberty():
    path = ROOT / "lib" / "tt" / "iffy_lpflow_tt.lib"
    found = playback.sink_capacitance(path, tree.SINK_CELLS, cell_tree.SINK_LOAD)
    assert set(found) == set(tree.SINK_CELLS)
    # inv_4 has four times the input of inv_1: both pieces together within 15 % at each of
    # inv_1's slews. On the same 2 fF load inv_4's output moves sooner against its input,
    # so its charge shifts between the pieces, and each piece alone lies within 3.2 to 5.
    for edge in playback.EDGES:
        slews = found["sky130_fd_sc_hd__inv_1"][edge][0]
        assert len(slews) >= 5
        for slew in slews:
            small = playback.receiver_pieces(found, "sky130_fd_sc_hd__inv_1", edge, slew)
            large = playback.receiver_pieces(found, "sky130_fd_sc_hd__inv_4", edge, slew)
            assert 3.4 < sum(large) / sum(small) < 4.6, (edge, slew)
            for piece in (0, 1):
                assert 3.2 < large[piece] / small[piece] < 5.0, (edge, slew, piece)
    assert all(0.5 * FF < value < 20 * FF for edges in found.values() for entry in edges.values()
               for piece in entry[1:] for value in piece)
    # at the middle slew the two pieces average to the whole swing's charge, which lies near
    # the pin capacitance
    pins = kit.pin_capacitance(path, "sky130_fd_sc_hd__inv_1", "A")
    for edge in playback.EDGES:
        slews = found["sky130_fd_sc_hd__inv_1"][edge][0]
        whole = sum(playback.receiver_pieces(found, "sky130_fd_sc_hd__inv_1", edge, slews[len(slews) // 2])) / 2.0
        assert 0.8 < whole / pins[edge] < 1.25, edge


def test_sink_capacitance_fails_on_a_missing_cell_file_or_load(tmp_path):
    path = ROOT / "lib" / "tt" / "iffy_lpflow_tt.lib"
    with pytest.raises(KeyError, match="not in the library's cell table"):
        playback.sink_capacitance(path, ["sky130_fd_sc_hd__nokit"], 2 * FF)
    with pytest.raises(kit.KitError, match="missing"):
        playback.sink_capacitance(tmp_path / "none.lib", tree.SINK_CELLS, 2 * FF)
    with pytest.raises(playback.PlaybackError, match="inv_1 receiver rise: load 1e-09 F lies outside the grid"):
        playback.sink_capacitance(path, tree.SINK_CELLS, 1e-9)


SPLIT = playback.SplitPi(reduce.Pi(1 * FF, 50.0, 3 * FF), reduce.Pi(2 * FF, 70.0, 5 * FF))


def test_split_lines_take_each_value_from_its_expression():
    lines = playback.split_lines("a", "x", playback.param_names("a"), "0.9")
    assert lines == ["rpi_a x x_far 'pi_a_r_pi'",
                     "cfar_a x_far 0 'pi_a_far_low'", "bfar_a x_far_far_a_u 0 v=max(v(x_far)-{0.9},0)",
                     "vfar_a x_far_far_a_u x_far_far_a_w 0", "cfar_a_unit x_far_far_a_w 0 1e-15",
                     "ffar_a x_far 0 vfar_a 'pi_a_far_gain'",
                     "cnear_a x 0 'pi_a_near_low'", "bnear_a x_near_a_u 0 v=max(v(x)-{0.9},0)",
                     "vnear_a x_near_a_u x_near_a_w 0", "cnear_a_unit x_near_a_w 0 1e-15",
                     "fnear_a x 0 vnear_a 'pi_a_near_gain'"]
    values = playback.param_values("a", playback.SplitPi(reduce.Pi(0.0, 50.0, 3 * FF), reduce.Pi(1 * FF, 60.0, 3 * FF)),
                                   True)
    assert values == pytest.approx({"pi_a_r_pi": 50.0, "pi_a_near_low": 0.0, "pi_a_near_gain": 1.0,
                                    "pi_a_far_low": 3 * FF, "pi_a_far_gain": 0.0})
    assert playback.param_lines({"pi_a_r_pi": 50.0, "pi_a_far_low": 3 * FF}) == [".param pi_a_r_pi=50",
                                                                               ".param pi_a_far_low=3e-15"]


@pytest.mark.parametrize("rising, low, high", [(True, 0, 1), (False, 1, 0)])
def test_split_values_take_the_first_piece_before_the_break_on_either_edge(rising, low, high):
    # a rising edge lies below the break before its 50 % crossing, a falling one above it
    pieces = (SPLIT.before, SPLIT.after)
    values = playback.split_values(SPLIT, rising)
    assert values["far_low"] == pieces[low].c_far
    assert values["near_low"] == pieces[low].c_near
    assert values["far_gain"] == pytest.approx((pieces[high].c_far - pieces[low].c_far) / playback.SPLIT_UNIT)
    assert values["near_gain"] == pytest.approx((pieces[high].c_near - pieces[low].c_near) / playback.SPLIT_UNIT)
    # the resistor is the first piece's on either edge
    assert values["r_pi"] == 50.0


def split_rc_crossing(r, low, high, level, vdd, share, rising):
    """Time at which a step through r into a split capacitor (low below level, high above)
    reaches a share of the swing, from rest at the other rail: two first-order segments."""
    target = share * vdd if rising else (1.0 - share) * vdd
    # distances to the final value at the start, at the break and at the target
    start, at_break, final = (vdd, vdd - level, vdd - target) if rising else (vdd, level, target)
    first, second = (low, high) if rising else (high, low)
    if final >= at_break:
        return r * first * math.log(start / final)
    return r * first * math.log(start / at_break) + r * second * math.log(at_break / final)


@pytest.mark.parametrize("rising", [True, False])
def test_a_split_capacitor_behind_one_resistor_against_its_two_segments(tmp_path, rising):
    vdd, level, r, low, high = 1.8, 0.9, 1000.0, 1 * FF, 3 * FF
    pi = playback.SplitPi(reduce.Pi(0.0, 1e-3, low if rising else high), reduce.Pi(0.0, 1e-3, high if rising else low))
    values = {key: spice_number(value) for key, value in playback.split_values(pi, rising).items()}
    lines = playback.split_lines("s", "n", values, spice_number(level))
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    deck = "\n".join(["* split capacitor behind one resistor",
                      f"vstep drive 0 pwl(0 {start} 1e-12 {start} 1.001e-12 {end})", f"rstep drive n {r}", *lines,
                      ".end", ""])
    stop = 20 * r * high
    point = ngspice.Point("step", stop, {"tmax": 0.01 * r * low})
    commands = [f"tran {0.01 * r * low:.6g} {stop:.6g} 0 {0.01 * r * low:.6g}", "write step.raw", "destroy all"]

    def reduce_step(point, traces):
        return measure.levels(traces["time"], traces["v(n_far)"], rising, vdd, {rising: (0.0, stop)})

    with ngspice.Session(deck, tmp_path / "split") as session:
        (found,) = session.run_points(commands, [point], reduce_step)
    for share, when in zip(LEVELS, found):
        expected = 1.001e-12 + split_rc_crossing(r, low, high, level, vdd, share, rising)
        assert when == pytest.approx(expected, rel=2e-3), share
    # the capacitor of the other edge's pieces would move the 80 % crossing by far more
    other = 1.001e-12 + split_rc_crossing(r, high, low, level, vdd, 0.8, rising)
    assert abs(found[LEVELS.index(0.8)] - other) > 0.05 * other


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def crossings(delay, slew):
    """Five crossings of an edge with the given delay and 20 to 80 % span."""
    return [delay - slew, delay - slew / 2, delay, delay + slew / 2, delay + slew]


def test_root_figures_take_the_delay_and_slew_thresholds():
    assert playback.root_figures(crossings(100 * PS, 40 * PS), True, THRESHOLDS) == \
        pytest.approx((100 * PS, 40 * PS), rel=1e-12)
    with pytest.raises(playback.PlaybackError, match="finite"):
        playback.root_figures([1 * PS, 2 * PS, math.nan, 4 * PS, 5 * PS], True, THRESHOLDS)
    with pytest.raises(playback.PlaybackError, match="finite"):
        playback.root_figures([1 * PS, 2 * PS, 3 * PS], True, THRESHOLDS)


@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_error_just_inside_and_just_past_the_limit(quantity):
    reference = crossings(200 * PS, 100 * PS)
    for share, passes in ((0.99, True), (1.01, False)):
        # 5 % of 200 ps and of 100 ps
        moved = crossings(200 * PS + (share * 10 * PS if quantity == "delay" else 0.0),
                          100 * PS + (share * 5 * PS if quantity == "slew" else 0.0))
        error = playback.edge_error(moved, reference, True, THRESHOLDS, ("x",))
        assert error.ratio == pytest.approx(share, rel=1e-6)
        assert (error.ratio <= 1.0) == passes
        assert error.where == ("x", quantity)


def test_error_floor_is_two_picoseconds():
    reference = crossings(10 * PS, 10 * PS)
    for moved, ratio in ((1.98 * PS, 0.99), (2.02 * PS, 1.01)):
        error = playback.edge_error(crossings(10 * PS + moved, 10 * PS), reference, False, THRESHOLDS)
        assert error.ratio == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_error_is_picked_in_either_order(order):
    errors = [playback.Error(0.7, 1.0, 1.0, ("a",)), playback.Error(1.3, 1.0, 1.0, ("b",))]
    if order == "worse last":
        errors.reverse()
    assert playback.worst_error(errors).where == ("b",)
    with pytest.raises(playback.PlaybackError, match="no playback error"):
        playback.worst_error([])


def test_compare_fails_on_a_missing_pi_crossing():
    row = {"slew": 10 * PS, "crossings": {("t", tree.ROOT, "rise"): crossings(50 * PS, 20 * PS)},
           "pi": {("t", "rise"): crossings(51 * PS, 20 * PS)}}
    # 1 ps against 5 % of 50 ps
    (error,) = playback.compare([row], "pi", THRESHOLDS)
    assert error.ratio == pytest.approx(0.4, rel=1e-6)
    with pytest.raises(playback.PlaybackError, match="no driver crossings"):
        playback.compare([row], "driver", THRESHOLDS)
    row["pi"][("u", "fall")] = crossings(51 * PS, 20 * PS)
    with pytest.raises(playback.PlaybackError, match="no crossings of u root fall"):
        playback.compare([row], "pi", THRESHOLDS)


def test_elmore_sink_delay_by_hand():
    graph = three_node()
    entry = playback.Load(playback.SplitPi(reduce.Pi(0.0, 1.0, 1.0), reduce.Pi(0.0, 1.0, 1.0)), 1.0,
                          (5 * PS, 30 * PS, 1000.0), {"n2": 1000 * PS, "n3": 100 * PS})
    found = playback.elmore_delays(graph, entry, CAPACITANCE, "rise")

    # R_d with every capacitance, then each branch's own, the sinks at their first piece at
    # their own slews
    total = 3 * FF + (1 + 2.5) * FF + (2 + 4.3) * FF
    n1 = (1000.0 + 100.0) * total
    n2 = n1 + 200.0 * 3.5 * FF
    n3 = n1 + 300.0 * 6.3 * FF
    assert found["n2"] == pytest.approx(5 * PS + 15 * PS + math.log(2.0) * n2, rel=1e-9)
    assert found["n3"] == pytest.approx(5 * PS + 15 * PS + math.log(2.0) * n3, rel=1e-9)


# ------------------------------------------------------------------------------
#  Driver playback against the closed form
# ------------------------------------------------------------------------------

def closed_form_crossing(load, point, share):
    """Time from the input's 50 % crossing at which the pi root behind the driver ramp reaches a
    share of the swing, from reduce's two-mode response."""
    t0, dt, r_d = point
    response = reduce._PiResponse(load, r_d, dt)
    low, high = 0.0, 20.0 * (dt + (r_d + load.r_pi) * load.total)
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if response.root(middle) < share else (low, middle)
    return t0 + 0.5 * (low + high)


def test_driver_playback_against_the_closed_form_at_each_point(tmp_path):
    corner = kit.corner("tt")
    # two points whose pi loads and drivers all differ, so that each point must set its own
    pis = [{"rise": reduce.Pi(2 * FF, 300.0, 10 * FF), "fall": reduce.Pi(0.0, 500.0, 6 * FF)},
           {"rise": reduce.Pi(1 * FF, 900.0, 4 * FF), "fall": reduce.Pi(3 * FF, 200.0, 12 * FF)}]
    points = [{"rise": (30 * PS, 40 * PS, 2000.0), "fall": (-5 * PS, 80 * PS, 1500.0)},
              {"rise": (45 * PS, 70 * PS, 2500.0), "fall": (10 * PS, 60 * PS, 1200.0)}]
    # a split pi whose pieces are equal is the linear pi
    entries = [(slew, {edge: playback.Load(playback.SplitPi(pi[edge], pi[edge]), pi[edge].total, point[edge], {})
                       for edge in playback.EDGES})
               for slew, pi, point in zip((50 * PS, 200 * PS), pis, points)]
    with ngspice.Session("* idle circuit\nr1 a 0 1k\n.end\n", tmp_path / "session") as session:
        found = playback.run(session, "three", corner, entries, tmp_path / "session", THRESHOLDS)

    for at, pi, point in zip(found, pis, points):
        for edge in playback.EDGES:
            for k, share in enumerate(LEVELS):
                expected = closed_form_crossing(pi[edge], point[edge], share)
                assert at[edge][k] == pytest.approx(expected, abs=0.05 * PS, rel=1e-3), (edge, share)

    # a factor of 2 in R_d, or the first point's pi load at the second, moves the 50 %
    # crossing by far more than that
    moved = closed_form_crossing(pis[0]["rise"], (30 * PS, 40 * PS, 4000.0), 0.5)
    assert abs(moved - found[0]["rise"][2]) > 10 * PS
    stale = closed_form_crossing(pis[0]["rise"], points[1]["rise"], 0.5)
    assert abs(stale - found[1]["rise"][2]) > 10 * PS


# ------------------------------------------------------------------------------
#  Pi loads in the tree deck
# ------------------------------------------------------------------------------

def arc_setup(cell, arc_name):
    spec = cells.spec(cell)
    arc = next(arc for arc in spec.arcs if arc.name == arc_name)
    return characterise.Setup(spec, arc, kit.corner("tt"), None, None, THRESHOLDS, Path("unused"))


def evaluate(expression, initial, params=None):
    return eval(expression.strip("'"), {"initial": initial, **(params or {})})


LOADS = {"rise": playback.SplitPi(reduce.Pi(1 * FF, 100.0, 5 * FF), reduce.Pi(1.5 * FF, 120.0, 6 * FF)),
         "fall": playback.SplitPi(reduce.Pi(2 * FF, 300.0, 7 * FF), reduce.Pi(1.6 * FF, 280.0, 6.5 * FF))}


@pytest.mark.parametrize("cell, arc_name, first", [(CELL, "A_Y", "fall"),
                                                   ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8", "A_X", "rise")])
def test_a_pulse_switches_its_pi_load_to_each_runs_edge(cell, arc_name, first):
    setup = arc_setup(cell, arc_name)
    (case,) = cell_tree.load_cases("gate", (301,))
    ((net, lines),) = cell_tree.pi_elements(setup, case, LOADS)
    assert net == "gate_301_pi"
    params = {line.split()[1].split("=")[0]: float(line.split("=")[1]) for line in lines if line.startswith(".param")}
    assert params == pytest.approx(cell_tree.pi_params(case, LOADS), rel=1e-9)
    values = {line.split()[0]: line.split()[-1] for line in lines}
    for initial, edge in enumerate(cell_tree.pulse_edges(setup)):
        assert edge == (first if initial == 0 else {"rise": "fall", "fall": "rise"}[first])
        expected = playback.split_values(LOADS[edge], edge == "rise")
        for kind in ("near", "far"):
            assert evaluate(values[f"c{kind}_gate_301"], initial, params) == pytest.approx(expected[f"{kind}_low"],
                                                                                           rel=1e-9)
            assert evaluate(values[f"f{kind}_gate_301"], initial, params) == pytest.approx(expected[f"{kind}_gain"],
                                                                                           rel=1e-9)
        assert evaluate(values["rpi_gate_301"], initial, params) == pytest.approx(LOADS[edge].r_pi, rel=1e-9)
        (source,) = [line for line in lines if line.startswith("bfar_gate_301 ")]
        level = source.split("-{")[1].split("}")[0]
        assert evaluate(level, initial, params) == pytest.approx(0.5 * setup.corner.vdd, rel=1e-9)


def test_the_latch_drives_a_pi_load_for_each_edge():
    setup = arc_setup("sky130_fd_sc_hd__lpflow_inputisolatch_1", "SLEEP_B_Q")
    (case,) = cell_tree.load_cases("gate", (301,))
    found = dict(cell_tree.pi_elements(setup, case, LOADS))
    assert set(found) == {"gate_301_pi_rise", "gate_301_pi_fall"}
    assert "cfar_gate_301_fall gate_301_pi_fall_far 0 'pi_gate_301_fall_far_low'" in found["gate_301_pi_fall"]
    assert "cfar_gate_301_rise gate_301_pi_rise_far 0 'pi_gate_301_rise_far_low'" in found["gate_301_pi_rise"]
    # a falling edge lies below the break after its 50 % crossing, so with the second piece
    params = cell_tree.pi_params(case, LOADS)
    assert params["pi_gate_301_fall_far_low"] == 6.5 * FF and params["pi_gate_301_rise_far_low"] == 5 * FF
    declared = [line for lines in found.values() for line in lines if line.startswith(".param")]
    assert sorted(declared) == sorted(playback.param_lines(params))


def test_each_point_of_a_tree_deck_sets_its_own_pi_loads():
    (case,) = cell_tree.load_cases("gate", (301,))
    other = {edge: playback.SplitPi(pi.after, pi.before) for edge, pi in LOADS.items()}
    points = [ngspice.Point(f"slew{k}", 1e-9, {"ramp": 1e-11, "quiet": 1e-9, "lead": 0.0, "tick": 1e-12,
                                                "tmax": 1e-12, "pi": cell_tree.pi_params(case, loads)})
              for k, loads in enumerate((LOADS, other))]
    lines = cell_tree.control_block(points)
    first_tran = next(k for k, line in enumerate(lines) if line.startswith("tran"))
    before = [line for line in lines[:first_tran] if line.startswith("alterparam pi_")]
    after = [line for line in lines[first_tran:] if line.startswith("alterparam pi_")]
    assert before == [f"alterparam {name}={spice_number(value)}" for name, value in cell_tree.pi_params(case, LOADS).items()]
    assert after == [f"alterparam {name}={spice_number(value)}" for name, value in cell_tree.pi_params(case, other).items()]
    assert before != after


# ------------------------------------------------------------------------------
#  Arcs that the open list leaves out
# ------------------------------------------------------------------------------

ARCS = ["A_X", "SLEEP_X"]


SAMPLE, WHOLE = "ratio 1.5 on the gate sample", "ratio 1.2 on the whole gate set"


def test_open_list_rows_leave_arcs_out_by_cell_arc_and_corner():
    rows = [("iffy:pi:isobufsrc_4/SLEEP_X/*", SAMPLE), ("iffy:driver:isobufsrc_4/*/tt", WHOLE),
            ("iffy:sta:inv_1/A_Y/tt", SAMPLE), ("iffy:pi:isobufsrc_4/A_X/ff", WHOLE),
            ("iffy:part:paths", "not built"), ("lpflow:spec", "signoff's own")]
    found = window.left_out(rows, "isobufsrc_4", "tt", ARCS)
    assert found == {"pi": {"SLEEP_X": "sample"}, "driver": {"A_X": "whole", "SLEEP_X": "whole"}, "sta": {}}


@pytest.mark.parametrize("order", ["sample first", "sample last"])
def test_a_row_measured_on_the_sample_holds_the_arc_to_it_in_either_order(order):
    rows = [("iffy:pi:isobufsrc_4/*/tt", WHOLE), ("iffy:pi:isobufsrc_4/A_X/tt", SAMPLE)]
    if order == "sample first":
        rows.reverse()
    found = window.left_out(rows, "isobufsrc_4", "tt", ARCS)
    assert found["pi"] == {"A_X": "sample", "SLEEP_X": "whole"}


@pytest.mark.parametrize("key, message", [("iffy:pi:isobufsrc_4/SLEEP_X", "is not iffy:pi:CELL/ARC/CORNER"),
                                          ("iffy:sta:isobufsrc_4//tt", "is not iffy:sta:CELL/ARC/CORNER"),
                                          ("iffy:pi:isobufsrc_4/nokit/tt", "names no arc")])
def test_a_garbled_left_out_row_fails(key, message):
    with pytest.raises(window.WindowError, match=message):
        window.left_out([(key, SAMPLE)], "isobufsrc_4", "tt", ARCS)


@pytest.mark.parametrize("reason", ["measured", "", None, "ratio 1.5 on the gate sample and on the whole gate set",
                                    "ratio 1.5 on the gate  sample"])
def test_a_left_out_row_that_names_no_single_set_fails(reason):
    with pytest.raises(window.WindowError, match="must say whether it was measured 'on the gate sample' or "
                                                 "'on the whole gate set'"):
        window.left_out([("iffy:pi:isobufsrc_4/A_X/tt", reason)], "isobufsrc_4", "tt", ARCS)


class Arc:
    def __init__(self, name):
        self.name = name


def results_of(pi, driver, sta_ratio):
    """One arc's results with the given error ratios, the OpenSTA one as one sink."""
    sink = sta.Sink(200 * PS + sta_ratio * 10 * PS, 200 * PS, 0.0, 1.0, ("x", "arc", 1e-11, "t", "n1", "rise"))
    return {"pi": playback.Error(pi, 1.0, 1.0, ("pi",)), "driver": playback.Error(driver, 1.0, 1.0, ("driver",)),
            "sta": {sta.GATED: {"sinks": [sink]}}}


@pytest.mark.parametrize("order", ["kept first", "kept last"])
def test_gated_figures_take_the_worst_of_the_kept_arcs(order):
    arcs, results = [Arc("A_X"), Arc("SLEEP_X")], [results_of(0.8, 1.7, 0.4), results_of(1.6, 3.8, 1.5)]
    if order == "kept last":
        arcs.reverse()
        results.reverse()
    left = {"pi": {"SLEEP_X": "sample"}, "driver": {"A_X": "sample", "SLEEP_X": "sample"}, "sta": {"SLEEP_X": "whole"}}
    found = window.gated(arcs, results, left)
    assert found["pi"].ratio == pytest.approx(0.8)
    assert found["driver"] is None
    assert found["sta"].ratio == pytest.approx(0.4)

    # with nothing left out the worse arc is taken, in either order
    found = window.gated(arcs, results, {"pi": {}, "driver": {}, "sta": {}})
    assert (found["pi"].ratio, found["driver"].ratio, found["sta"].ratio) == pytest.approx((1.6, 3.8, 1.5))


def test_an_arc_left_out_that_meets_its_limit_fails():
    arcs, results = [Arc("A_X")], [results_of(0.99, 1.01, 1.01)]
    with pytest.raises(window.WindowError, match="leaves A_X out of pi, but its error is 0.99"):
        window.gated(arcs, results, {"pi": {"A_X": "sample"}, "driver": {}, "sta": {}})
    found = window.gated(arcs, results, {"pi": {}, "driver": {"A_X": "sample"}, "sta": {"A_X": "sample"}})
    assert found["pi"].ratio == pytest.approx(0.99) and found["driver"] is None and found["sta"] is None


def test_a_row_of_the_whole_set_is_held_to_its_miss_by_a_run_of_the_whole_set_only():
    arcs, results = [Arc("A_X")], [results_of(0.99, 1.01, 1.01)]
    left = {"pi": {"A_X": "whole"}, "driver": {}, "sta": {}}

    # the sample may pass an arc that misses on the whole set
    assert window.gated(arcs, results, left, window.covered("gate", False))["pi"] is None
    with pytest.raises(window.WindowError, match="leaves A_X out of pi, but its error is 0.99"):
        window.gated(arcs, results, left, window.covered("gate", True))

    # a run of another set, whole or not, holds the sample's rows alone, as the gate sample does
    assert window.covered("fit", True) == window.covered("unseen", False) == {"sample"}
    assert window.covered("gate", False) == {"sample"}
    assert window.gated(arcs, results, left, window.covered("fit", True))["pi"] is None
    with pytest.raises(window.WindowError, match="leaves A_X out of pi"):
        window.gated(arcs, results, {**left, "pi": {"A_X": "sample"}}, window.covered("fit", True))


# ------------------------------------------------------------------------------
#  Held pi cases
# ------------------------------------------------------------------------------

def test_a_held_case_reads_arc_corner_slew_edge_and_tree():
    assert window.parse_held("A_X/ss/10ps/rise/gate_312") == window.Held("A_X", "ss", 10 * PS, "rise", "gate_312")
    held = window.parse_held("SLEEP_X/ff/1500ps/fall/gate_321")
    assert (held.slew, held.seed) == (pytest.approx(1.5e-9), 321)


@pytest.mark.parametrize("text, message", [("A_X/ss/10ps/rise", "is not ARC/CORNER/SLEWps/EDGE/TREE"),
                                           ("A_X/ss//rise/gate_312", "is not ARC/CORNER/SLEWps/EDGE/TREE"),
                                           ("A_X/nokit/10ps/rise/gate_312", "no corner 'nokit'"),
                                           ("A_X/ss/10ps/up/gate_312", "neither rise nor fall"),
                                           ("A_X/ss/10/rise/gate_312", "not a positive time in ps"),
                                           ("A_X/ss/-10ps/rise/gate_312", "not a positive time in ps"),
                                           ("A_X/ss/xps/rise/gate_312", "not a positive time in ps"),
                                           ("A_X/ss/10ps/rise/fit_7", "no tree of the gate set"),
                                           ("A_X/ss/10ps/rise/gate_399", "no tree of the gate set")])
def test_a_garbled_held_case_fails(text, message):
    with pytest.raises(window.WindowError, match=message):
        window.parse_held(text)


def held_rows(delays):
    """One arc's rows at 10 ps: the full tree's root rising at 1000 ps with a 200 ps slew, and
    the pi load's of each tree at the delay given, with the same slew."""
    def crossings(delay):
        return [delay - 100 * PS, delay - 100 * PS, delay, delay + 100 * PS, delay + 120 * PS]
    return [{"slew": 10 * PS,
             "crossings": {(case, tree.ROOT, "rise"): crossings(1000 * PS) for case in delays},
             "pi": {(case, "rise"): crossings(delay) for case, delay in delays.items()}}]


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_held_cases_give_their_worst_error_just_inside_and_just_past_the_limit(order):
    arcs = [Arc("A_X"), Arc("SLEEP_X")]
    results = [{"rows": held_rows({"gate_312": 1049.5 * PS, "gate_321": 1080 * PS})},
               {"rows": held_rows({"gate_312": 1050.5 * PS})}]
    holds = [window.Held("A_X", "ss", 10 * PS, "rise", "gate_312"),
             window.Held("SLEEP_X", "ss", 10 * PS, "rise", "gate_312")]
    if order == "worse last":
        holds.reverse()
    found = window.held_error(holds, arcs, results, THRESHOLDS, CELL)
    assert found.ratio == pytest.approx(1.01, abs=1e-9)
    assert found.where == (CELL, "SLEEP_X", 10 * PS, "gate_312", "rise", "delay")
    inside = window.held_error(holds[:1] if order == "worse first" else holds[1:], arcs, results, THRESHOLDS, CELL)
    assert inside.ratio == pytest.approx(0.99, abs=1e-9)
    assert window.held_error([], arcs, results, THRESHOLDS, CELL) is None


@pytest.mark.parametrize("held, message", [
    (window.Held("D_Q", "ss", 10 * PS, "rise", "gate_312"), "has no such arc"),
    (window.Held("A_X", "ss", 20 * PS, "rise", "gate_312"), "no slew of 20 ps"),
    (window.Held("A_X", "ss", 10 * PS, "fall", "gate_312"), "no pi load of gate_312 fall"),
    (window.Held("A_X", "ss", 10 * PS, "rise", "gate_315"), "no pi load of gate_315 rise")])
def test_a_held_case_that_the_run_does_not_hold_fails(held, message):
    results = [{"rows": held_rows({"gate_312": 1000 * PS})}]
    with pytest.raises(window.WindowError, match=message):
        window.held_error([held], [Arc("A_X")], results, THRESHOLDS, CELL)


HELD = [window.Held("A_X", "ss", 10 * PS, "rise", "gate_312"), window.Held("SLEEP_X", "ss", 10 * PS, "rise", "gate_312")]


def test_open_list_rows_leave_held_cases_out_by_cell():
    rows = [("iffy:pi_held:isobufsrc_4/SLEEP_X/ss/10ps/rise/gate_312", "misses at 1.2"),
            ("iffy:pi_held:inv_1/A_Y/tt/10ps/rise/gate_315", "another cell's"),
            ("iffy:pi:isobufsrc_4/A_X/ss", WHOLE)]
    assert window.held_left_out(rows, "isobufsrc_4", HELD) == [HELD[1]]
    assert window.held_left_out(rows, "isobufsrc_4", HELD[:1] + [HELD[1]]) == [HELD[1]]


@pytest.mark.parametrize("key, message", [
    ("iffy:pi_held:isobufsrc_4", "is not iffy:pi_held:CELL/ARC/CORNER/SLEWps/EDGE/TREE"),
    ("iffy:pi_held:isobufsrc_4/A_X/ss/10ps/rise", "is not ARC/CORNER/SLEWps/EDGE/TREE"),
    ("iffy:pi_held:isobufsrc_4/A_X/ss/20ps/rise/gate_312", "names no held case of the bench")])
def test_a_garbled_held_row_fails(key, message):
    with pytest.raises(window.WindowError, match=message):
        window.held_left_out([(key, "reason")], "isobufsrc_4", HELD)


@pytest.mark.parametrize("order", ["listed first", "listed last"])
def test_a_held_case_on_the_open_list_leaves_the_figure_and_is_counted_once_it_holds(order):
    arcs = [Arc("A_X"), Arc("SLEEP_X")]
    results = [{"rows": held_rows({"gate_312": 1049.5 * PS})}, {"rows": held_rows({"gate_312": 1080 * PS})}]
    holds = HELD if order == "listed last" else HELD[::-1]
    held, listed, met = window.held_figures(holds, [HELD[1]], arcs, results, THRESHOLDS, CELL)
    assert held.ratio == pytest.approx(0.99, abs=1e-9)
    assert [error.ratio for error in listed] == pytest.approx([1.6])
    assert met == []

    # every held case listed leaves no figure; a listed case just past its limit is not
    # counted, and one just inside it is
    held, listed, met = window.held_figures(holds, HELD, arcs, [{"rows": held_rows({"gate_312": 1050.5 * PS})},
                                                                results[1]], THRESHOLDS, CELL)
    assert held is None
    assert sorted(error.ratio for error in listed) == pytest.approx([1.01, 1.6])
    assert met == []
    held, listed, met = window.held_figures(holds, HELD, arcs, results, THRESHOLDS, CELL)
    assert held is None
    assert [error.ratio for error in met] == pytest.approx([0.99])
    assert met[0].where == (CELL, "A_X", 10 * PS, "gate_312", "rise", "delay")
