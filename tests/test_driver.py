# ------------------------------------------------------------------------------
#  test_driver.py    ramp driver match, tables and report
# ------------------------------------------------------------------------------

import json
import math
import re

import numpy as np
import pytest

from iffy import characterise, driver, measure

PS, FF = 1e-12, 1e-15


# ------------------------------------------------------------------------------
#  Response of a ramp through R into C
# ------------------------------------------------------------------------------

def test_step_response_is_one_rc_section():
    tau = 20 * PS
    assert driver.ramp_response(tau, 0.0, tau) == pytest.approx(1.0 - math.exp(-1.0), rel=1e-15)


def test_ramp_response_by_hand():
    # 80 ps ramp into tau = 20 ps: at 20 ps the integral of 1 - exp(-t / tau) is
    # 20 ps exp(-1), over the ramp's 80 ps
    assert driver.ramp_response(20 * PS, 80 * PS, 20 * PS) == pytest.approx(math.exp(-1.0) / 4.0, rel=1e-12)
    # after the ramp the response is the step's, averaged over the ramp
    late = (math.exp(-(200 - 80) / 20) - math.exp(-200 / 20)) * 20 / 80
    assert driver.ramp_response(200 * PS, 80 * PS, 20 * PS) == pytest.approx(1.0 - late, rel=1e-12)


@pytest.mark.parametrize("level", measure.DRIVER_LEVELS)
def test_crossing_inverts_the_response(level):
    for dt, tau in ((0.0, 20 * PS), (80 * PS, 20 * PS), (2e-9, 1 * PS)):
        when = driver.ramp_crossing(level, dt, tau)
        assert driver.ramp_response(when, dt, tau) == pytest.approx(level, abs=1e-12)


# ------------------------------------------------------------------------------
#  Match at the thresholds
# ------------------------------------------------------------------------------

# a cell's crossings at 10, 20, 50, 80 and 90 % into 10 fF, whose edge speeds up after 50 %
CELL_CROSSINGS = [4.0 * PS, 7.0 * PS, 15.0 * PS, 21.0 * PS, 24.5 * PS]


@pytest.mark.parametrize("r_d", [500.0, 1000.0])
def test_match_reproduces_the_middle_and_the_span(r_d):
    found = driver.match(CELL_CROSSINGS, 10 * FF, r_d)
    model = driver.model_crossings(found["t0"], found["dt"], found["r_d"], 10 * FF)
    assert found["r_d"] == r_d
    assert abs(model[2] - CELL_CROSSINGS[2]) <= 1e-15
    assert abs((model[3] - model[1]) - (CELL_CROSSINGS[3] - CELL_CROSSINGS[1])) <= 1e-15
    assert found["dt"] > 0.0


@pytest.mark.parametrize("t0, dt, r_d, load", [
    (5 * PS, 80 * PS, 2000.0, 10 * FF),
    (-30 * PS, 500 * PS, 800.0, 100 * FF),
    (50 * PS, 2e-9, 3000.0, 200 * FF),
])
def test_match_recovers_a_ramp_through_its_own_r_into_c(t0, dt, r_d, load):
    found = driver.match(driver.model_crossings(t0, dt, r_d, load), load, r_d)
    assert found["t0"] == pytest.approx(t0, rel=1e-9, abs=1e-21)
    assert found["dt"] == pytest.approx(dt, rel=1e-9, abs=0)
    assert found["residual"] < 1e-18


def test_residual_against_the_closed_form():
    # behind 1 kohm into 10 fF (tau 10 ps) the ramp that matches CELL_CROSSINGS crosses
    # each level where (I(u) - I(u - dt)) / dt reaches it, I(x) = x - tau (1 - exp(-x / tau));
    # the residual is the worst of the five misses
    tau = 10 * PS
    found = driver.match(CELL_CROSSINGS, 10 * FF, 1000.0)
    t0, dt = found["t0"], found["dt"]

    def response(u):
        def integral(x):
            return x - tau * (1.0 - math.exp(-x / tau)) if x > 0.0 else 0.0
        return (integral(u) - integral(u - dt)) / dt

    misses = []
    for share, measured in zip(measure.DRIVER_LEVELS, CELL_CROSSINGS, strict=True):
        low, high = 0.0, dt + 10 * tau
        for _ in range(200):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if response(middle) < share else (low, middle)
        misses.append(abs(t0 + low - measured))
    assert misses[2] < 1e-17
    assert misses[1] == pytest.approx(misses[3], rel=1e-9, abs=1e-18)
    assert found["residual"] == pytest.approx(max(misses), rel=0, abs=1e-17)
    assert found["residual"] > 0.1 * PS


def test_a_span_past_the_ramps_reach_fails():
    # a step behind 1 kohm into 10 fF spans 20 to 80 % in tau ln 4 = 13.86 ps
    tight = [8 * PS, 9 * PS, 15 * PS, 22.8 * PS, 24 * PS]
    with pytest.raises(driver.DriverError, match="inv_1 A_Y rise at slew 1e-11 s and load 1e-14 F: the 20 to 80 % "
                                                 "span of 13.8 ps is not above the 13.86 ps of a step"):
        driver.match(tight, 10 * FF, 1000.0, "inv_1 A_Y rise at slew 1e-11 s and load 1e-14 F")
    wide = [*tight[:3], 22.9 * PS, 24 * PS]
    assert driver.match(wide, 10 * FF, 1000.0)["dt"] > 0.0


def test_delay_slopes_by_hand_on_unequal_load_steps():
    # loads 1, 3 and 10 fF with delays 10, 14 and 35 ps
    slopes = driver.delay_slopes([10 * PS, 14 * PS, 35 * PS], [1 * FF, 3 * FF, 10 * FF])
    assert slopes == pytest.approx([4 / 2 * 1000.0, 25 / 9 * 1000.0, 21 / 7 * 1000.0], rel=1e-12)
    with pytest.raises(driver.DriverError, match="2 delays for 3 loads"):
        driver.delay_slopes([1 * PS, 2 * PS], [1 * FF, 3 * FF, 10 * FF])


@pytest.mark.parametrize("crossings, message", [
    ([1, 2, 2, 4, 5], "not in order"),
    ([1, 3, 2, 4, 5], "not in order"),
    ([1, 2, 3, 4], "not 5 finite times"),
    ([1, 2, float("nan"), 4, 5], "not 5 finite times"),
])
def test_crossings_out_of_order_or_garbled_fail(crossings, message):
    with pytest.raises(driver.DriverError, match=message):
        driver.match([value * PS for value in crossings], 10 * FF, 1000.0, "inv_1 A_Y rise at slew 1e-11 s")


@pytest.mark.parametrize("load, r_d, message", [(0.0, 1000.0, "load 0.0 is not a positive value"),
                                                (10 * FF, -5.0, "R_d -5.0 ohm is not a positive value"),
                                                (10 * FF, math.nan, "R_d nan ohm is not a positive value")])
def test_match_needs_a_load_and_a_resistance(load, r_d, message):
    with pytest.raises(driver.DriverError, match=message):
        driver.match(CELL_CROSSINGS, load, r_d)


@pytest.mark.parametrize("first, second", [(2 * PS, 1 * PS), (1 * PS, 2 * PS)])
def test_worst_residual_in_either_order(first, second):
    entries = [{"residual": first, "slew": 1}, {"residual": second, "slew": 2}]
    assert driver.worst(entries)["residual"] == 2 * PS
    with pytest.raises(driver.DriverError, match="no driver points"):
        driver.worst([])


# ------------------------------------------------------------------------------
#  Tables and their file
# ------------------------------------------------------------------------------

def fake_result():
    slews, loads = [10 * PS, 100 * PS], [1 * FF, 10 * FF, 100 * FF]
    rows = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            rows[(slew, load)] = {
                "rise_crossings": list(driver.model_crossings((5 + i) * PS, (30 + 20 * i) * PS, 2000.0 + j, load)),
                "fall_crossings": list(driver.model_crossings((6 + i) * PS, (40 + 20 * i) * PS, 1500.0 + j, load)),
            }
    return characterise.ArcResult(None, slews, loads, rows)


SINKS = {"sky130_fd_sc_hd__inv_1": {"rise": [1.4 * FF, 2.3 * FF], "fall": [1.3 * FF, 2.1 * FF]}}


def written(tmp_path):
    tables = {**driver.arc_tables(fake_result(), "inv_1 A_Y at tt"), "margin": 0.5 * PS}
    return driver.write(tmp_path / "tt" / "drivers.json", "tt", {"sky130_fd_sc_hd__inv_1": {"A_Y": tables}}, "pytest",
                        SINKS)


def test_tables_round_trip(tmp_path):
    data = driver.load(written(tmp_path), "tt")
    tables = data["cells"]["sky130_fd_sc_hd__inv_1"]["A_Y"]
    result = fake_result()
    slew, loads = result.slews[1], result.loads
    delays = [result.rows[(slew, load)]["rise_crossings"][2] for load in loads]

    # R_d from the delay's slope over load: one-sided at the last load, over both
    # neighbours at the middle one
    assert tables["rise"]["r_d"][1][2] == pytest.approx(math.log(2.0) * (delays[2] - delays[1]) /
                                                        (loads[2] - loads[1]), rel=1e-6)
    assert tables["rise"]["r_d"][1][1] == pytest.approx(math.log(2.0) * (delays[2] - delays[0]) /
                                                        (loads[2] - loads[0]), rel=1e-6)
    assert tables["rise"]["r_d"][1][0] == pytest.approx(math.log(2.0) * (delays[1] - delays[0]) /
                                                        (loads[1] - loads[0]), rel=1e-6)
    found = driver.model_crossings(tables["fall"]["t0"][1][0], tables["fall"]["dt"][1][0],
                                   tables["fall"]["r_d"][1][0], loads[0])
    measured = result.rows[(slew, loads[0])]["fall_crossings"]
    assert found[2] == pytest.approx(measured[2], rel=1e-6, abs=0)
    assert found[3] - found[1] == pytest.approx(measured[3] - measured[1], rel=1e-6, abs=0)
    assert tables["margin"] == pytest.approx(0.5 * PS, rel=1e-6, abs=0)
    assert data["sinks"]["sky130_fd_sc_hd__inv_1"]["fall"] == pytest.approx([1.3 * FF, 2.1 * FF], rel=1e-6, abs=0)


def test_a_point_past_the_ramps_reach_stops_the_tables_with_its_name():
    # the rising edge at 100 ps and 10 fF spans 20 to 80 % in 0.1 ps, far below tau ln 4
    result = fake_result()
    point = result.rows[(100 * PS, 10 * FF)]
    crossings = point["rise_crossings"]
    point["rise_crossings"] = [crossings[2] - 2 * PS, crossings[2] - 0.05 * PS, crossings[2],
                               crossings[2] + 0.05 * PS, crossings[2] + 2 * PS]
    with pytest.raises(driver.DriverError, match="inv_1 A_Y at tt rise at slew 1e-10 s and load 1e-14 F: the "
                                                 "20 to 80 % span of 0.1 ps is not above"):
        driver.arc_tables(result, "inv_1 A_Y at tt")


def test_a_delay_that_falls_with_load_stops_the_tables():
    result = fake_result()
    for load in result.loads:
        point = result.rows[(10 * PS, load)]
        point["fall_crossings"] = list(driver.model_crossings(-load * 1e4, 40 * PS, 1500.0, load))
    with pytest.raises(driver.DriverError, match="inv_1 A_Y at tt fall at slew 1e-11 s and load 1e-15 F: the "
                                                 "delay falls with load"):
        driver.arc_tables(result, "inv_1 A_Y at tt")


def test_missing_driver_tables_fail(tmp_path):
    with pytest.raises(driver.DriverError, match="no driver tables"):
        driver.load(tmp_path / "ss" / "drivers.json", "ss")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:-40], "not JSON"),
    (lambda text: text.replace('"levels"', '"level"'), "no 'levels'"),
    (lambda text: json.dumps({**json.loads(text), "levels": [0.1, 0.5, 0.9]}), "levels"),
    (lambda text: text.replace('"r_d": [', '"r_d": [[1.0], ', 1), "r_d is not a finite 2 by 3 table"),
    (lambda text: text.replace('"dt": [\n', '"dt": [\n[-1.0, 1.0, 1.0],\n', 1), "dt is not a finite"),
])
def test_garbled_driver_tables_fail(tmp_path, garble, message):
    path = written(tmp_path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(driver.DriverError, match=message):
        driver.load(path, "tt")


def test_negative_resistance_fails(tmp_path):
    path = written(tmp_path)
    data = json.loads(path.read_text())
    data["cells"]["sky130_fd_sc_hd__inv_1"]["A_Y"]["rise"]["r_d"][0][0] = -5.0
    path.write_text(json.dumps(data))
    with pytest.raises(driver.DriverError, match="r_d holds a value that is not positive"):
        driver.load(path, "tt")


def garbled(tmp_path, change):
    """The written tables with one change made to the parsed JSON."""
    path = written(tmp_path)
    data = json.loads(path.read_text())
    change(data["cells"]["sky130_fd_sc_hd__inv_1"]["A_Y"])
    path.write_text(json.dumps(data))
    return path


def set_residual(value):
    def change(tables):
        tables["fall"]["residual"][1][2] = value
    return change


def set_axis(name, values):
    def change(tables):
        tables[name] = values
    return change


@pytest.mark.parametrize("change, message", [
    (set_residual(-1e-30),                          "inv_1 A_Y fall residual holds a negative value"),
    (set_residual(-2 * PS),                         "inv_1 A_Y fall residual holds a negative value"),
    (set_residual(float("nan")),                    "inv_1 A_Y fall residual is not a finite 2 by 3 table"),
    (set_residual(float("inf")),                    "inv_1 A_Y fall residual is not a finite 2 by 3 table"),
    (set_axis("slews", [100e-12, 10e-12]),          r"inv_1 A_Y slews \[1e-10, 1e-11\] are not strictly increasing"),
    (set_axis("slews", [10e-12, 10e-12]),           r"inv_1 A_Y slews .* are not strictly increasing"),
    (set_axis("loads", [1e-15, 100e-15, 10e-15]),   r"inv_1 A_Y loads .* are not strictly increasing"),
    (set_axis("loads", [1e-15, 10e-15, 10e-15]),    r"inv_1 A_Y loads .* are not strictly increasing"),
    (set_axis("loads", [0.0, 10e-15, 100e-15]),     r"inv_1 A_Y loads .* are not two or more finite positive values"),
    (set_axis("slews", [float("nan"), 100e-12]),    r"inv_1 A_Y slews .* are not two or more finite positive values"),
    (set_axis("slews", [10e-12]),                   r"inv_1 A_Y slews .* are not two or more finite positive values"),
    (set_axis("loads", "1f 10f 100f"),              r"inv_1 A_Y loads .* are not two or more finite positive values"),
], ids=["residual just below zero", "negative residual", "nan residual", "infinite residual",
        "slews falling", "slews equal", "loads out of order", "loads equal", "zero load", "nan slew", "one slew",
        "loads as text"])
def test_garbled_driver_values_fail(tmp_path, change, message):
    path = garbled(tmp_path, change)
    with pytest.raises(driver.DriverError, match=message) as caught:
        driver.load(path, "tt")
    assert "\n" not in str(caught.value)
    assert str(caught.value).startswith(f"{path}: ")


@pytest.mark.parametrize("residual", [0.0, 5e-324, 1e-30])
def test_zero_and_tiny_residuals_pass(tmp_path, residual):
    data = driver.load(garbled(tmp_path, set_residual(residual)), "tt")
    assert data["cells"]["sky130_fd_sc_hd__inv_1"]["A_Y"]["fall"]["residual"][1][2] == residual


def test_file_of_another_corner_fails(tmp_path):
    tables = {**driver.arc_tables(fake_result(), "inv_1 A_Y at ff"), "margin": 0.5 * PS}
    ff = driver.write(tmp_path / "ff" / "drivers.json", "ff", {"sky130_fd_sc_hd__inv_1": {"A_Y": tables}}, "pytest",
                      SINKS)
    assert driver.load(ff, "ff")["corner"] == "ff"

    ss = tmp_path / "ss" / "drivers.json"
    ss.parent.mkdir()
    ss.write_text(ff.read_text())
    with pytest.raises(driver.DriverError, match=f"^{re.escape(str(ss))}: tables of corner 'ff', not 'ss'$"):
        driver.load(ss, "ss")


def test_negated_residuals_of_the_committed_tables_fail(tmp_path):
    from pathlib import Path

    # every residual of clkinvkapwr_1 times -0.2, as in the narrowed window of unseen_101
    committed = Path(__file__).parent.parent / "models" / "tt" / "drivers.json"
    data = json.loads(committed.read_text())
    for tables in data["cells"]["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"].values():
        for edge in driver.EDGES:
            tables[edge]["residual"] = [[-0.2 * value for value in row] for row in tables[edge]["residual"]]
    path = tmp_path / "tt" / "drivers.json"
    path.parent.mkdir()
    path.write_text(json.dumps(data))
    with pytest.raises(driver.DriverError, match="lpflow_clkinvkapwr_1 A_Y rise residual holds a negative value"):
        driver.load(path, "tt")


@pytest.mark.parametrize("text, message", [
    ("[1, 2, 3]\n",                                     "not a JSON object"),
    ('{"corner": "tt", "levels": [0.1, 0.2, 0.5, 0.8, 0.9], "sinks": {}, "cells": []}\n',
     "cells are not a table of cells"),
    ('{"corner": "tt", "levels": [0.1, 0.2, 0.5, 0.8, 0.9], "sinks": {}, "cells": {"inv_1": {"A_Y": 3}}}\n',
     "cells are not a table of cells"),
    ('{"corner": "tt", "levels": 5, "sinks": {}, "cells": {}}\n', "levels 5 are not"),
    ('{"corner": "tt", "levels": [0.1, 0.2, 0.5, 0.8, 0.9], "sinks": [], "cells": {}}\n',
     "sinks are not a table of cells"),
], ids=["list", "cells a list", "tables a number", "levels a number", "sinks a list"])
def test_driver_file_of_the_wrong_shape_fails(tmp_path, text, message):
    path = tmp_path / "tt" / "drivers.json"
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(driver.DriverError, match=message):
        driver.load(path, "tt")


def test_report_names_the_worst_point(tmp_path):
    path = written(tmp_path)
    data = json.loads(path.read_text())
    data["cells"]["sky130_fd_sc_hd__inv_1"]["A_Y"]["fall"]["residual"][1][1] = 500e-12
    path.write_text(json.dumps(data))
    text = driver.report({"tt": path}, "the test's own build")
    assert "| tt | inv_1 | A_Y | fall | 500.000 | 0.1 | 10 |" in text
    assert "the test's own build" in text


# ------------------------------------------------------------------------------
#  One matched point against a second simulation
# ------------------------------------------------------------------------------

RC_DECK = """* matched driver into its load
vs src 0 pwl(0 0 {start} 0 {end} 1)
rd src out {r_d}
cl out 0 {load}
.control
set filetype=binary
tran {step} {stop}
write rc.raw
quit
.endc
.end
"""


def test_matched_driver_against_ngspice(tmp_path, clkinv_rows):
    from iffy import ngspice, raw

    # the tt row of tests/conftest.py: clkinvkapwr_1 at 0.1 ns and 10 fF, behind 2 kohm
    row = clkinv_rows["tt"]
    assert (row["slew"], row["load"]) == (0.1e-9, pytest.approx(10 * FF))

    # The output falls on the input's rise and rises on its fall; each edge is matched alone.
    for edge in ("rise", "fall"):
        crossings = row[f"{edge}_crossings"]
        found = driver.match(crossings, 10 * FF, 2000.0, edge)
        shift = 1e-9
        start, end = shift + found["t0"], shift + found["t0"] + found["dt"]
        text = RC_DECK.format(start=f"{start:.9e}", end=f"{end:.9e}", r_d=f"{found['r_d']:.9e}", load="10f",
                              step="0.05p", stop=f"{end + 20 * found['r_d'] * 10 * FF:.6e}")
        traces = raw.read(ngspice.run(text, tmp_path / f"rc_{edge}", [("rc.raw", None)])[0])
        simulated = measure.levels(traces["time"], traces["v(out)"], True, 1.0, {True: (0.0, traces["time"][-1])})
        simulated = np.array(simulated) - shift

        # ngspice's ramp crosses 50 % where the cell does and spans 20 to 80 % as it does, and
        # every level lies within the residual of the cell's
        np.testing.assert_allclose(simulated, driver.model_crossings(found["t0"], found["dt"], found["r_d"], 10 * FF),
                                   rtol=0, atol=0.05 * PS)
        assert simulated[2] == pytest.approx(crossings[2], rel=0, abs=0.05 * PS)
        assert simulated[3] - simulated[1] == pytest.approx(crossings[3] - crossings[1], rel=0, abs=0.05 * PS)
        assert np.max(np.abs(simulated - np.array(crossings))) <= found["residual"] + 0.05 * PS

    # a swapped edge would not match: the fall of this point is its own
    assert driver.match(row["rise_crossings"], 10 * FF, 2000.0)["t0"] != pytest.approx(
        driver.match(row["fall_crossings"], 10 * FF, 2000.0)["t0"], rel=0.05, abs=0)


# ------------------------------------------------------------------------------
#  Lookup between grid points
# ------------------------------------------------------------------------------

def corner_tables():
    """Two slews by three loads, every entry its own value."""
    slews, loads = [10 * PS, 100 * PS], [1 * FF, 10 * FF, 100 * FF]
    t0 = [[1 * PS, 2 * PS, 4 * PS], [3 * PS, 5 * PS, 11 * PS]]
    dt = [[10 * PS, 20 * PS, 70 * PS], [30 * PS, 50 * PS, 130 * PS]]
    r_d = [[1000.0, 1100.0, 1300.0], [1700.0, 2300.0, 2900.0]]
    edge = {"t0": t0, "dt": dt, "r_d": r_d, "residual": [[0.0] * 3] * 2}
    return {"slews": slews, "loads": loads, "rise": edge, "fall": edge}


def test_lookup_off_the_grid_in_both_axes():
    # a quarter of the way in slew, 4 fF is a third of the first load interval
    u, w = 0.25, 1.0 / 3.0
    t0, dt, r_d = driver.lookup(corner_tables(), "rise", 32.5 * PS, 4 * FF)
    assert r_d == pytest.approx((1 - u) * (1 - w) * 1000 + u * (1 - w) * 1700 + (1 - u) * w * 1100
                                + u * w * 2300, rel=1e-12)
    assert t0 == pytest.approx(((1 - u) * (1 - w) * 1 + u * (1 - w) * 3 + (1 - u) * w * 2 + u * w * 5) * PS,
                               rel=1e-12, abs=0)


def test_lookup_in_the_last_interval():
    # half way in slew, 55 fF is half way along the last load interval
    t0, dt, r_d = driver.lookup(corner_tables(), "fall", 55 * PS, 55 * FF)
    assert dt == pytest.approx(0.25 * (20 + 70 + 50 + 130) * PS, rel=1e-12, abs=0)
    assert r_d == pytest.approx(0.25 * (1100 + 1300 + 2300 + 2900), rel=1e-12)


def test_source_is_a_function_of_load():
    at = driver.source(corner_tables(), "rise", 10 * PS)
    assert at(10 * FF) == (pytest.approx(2 * PS, abs=0), pytest.approx(20 * PS, abs=0), pytest.approx(1100.0))
    with pytest.raises(driver.DriverError, match="edge must be rise or fall"):
        driver.lookup(corner_tables(), "up", 10 * PS, 10 * FF)


# ------------------------------------------------------------------------------
#  Effective capacitance on the committed tables
# ------------------------------------------------------------------------------

def test_effective_capacitance_converges_on_every_tree_case():
    from pathlib import Path

    from iffy import reduce, tree

    root = Path(__file__).parent.parent
    tables = driver.load(root / "models" / "tt" / "drivers.json", "tt")["cells"][
        "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"]["A_Y"]
    cases = sorted((root / "tests" / "cases" / "trees").glob("fit_*.sp")) + \
        sorted((root / "tests" / "cases" / "trees").glob("unseen_*.sp"))
    assert len(cases) == 48
    for path in cases:
        case = tree.read(path)
        load = reduce.pi_load(case, {leaf: 2.5 * FF for leaf in tree.leaves(case)}, path.stem)
        for edge in driver.EDGES:
            for slew in (tables["slews"][0], tables["slews"][-1]):
                ceff, steps = reduce.solve_ceff(load, driver.source(tables, edge, slew), path.stem)
                assert load.c_near < ceff <= load.total * (1 + 1e-9), (path.stem, edge, slew)
                assert steps <= reduce.CEFF_STEPS
