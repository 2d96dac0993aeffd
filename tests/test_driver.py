# ------------------------------------------------------------------------------
#  test_driver.py    ramp driver fit, tables and report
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
#  Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("t0, dt, r_d, load", [
    (5 * PS, 80 * PS, 2000.0, 10 * FF),
    (-30 * PS, 500 * PS, 800.0, 100 * FF),
    (50 * PS, 2e-9, 3000.0, 200 * FF),
])
def test_fit_recovers_a_ramp_through_r_into_c(t0, dt, r_d, load):
    crossings = driver.model_crossings(t0, dt, r_d, load)
    found = driver.fit(crossings, load)
    assert found["t0"] == pytest.approx(t0, rel=1e-6, abs=0)
    assert found["dt"] == pytest.approx(dt, rel=1e-6, abs=0)
    assert found["r_d"] == pytest.approx(r_d, rel=1e-6, abs=0)
    assert found["residual"] < 1e-18


def test_fit_crossings_by_hand():
    # a step behind 1 kohm into 10 fF crosses L at -tau ln(1 - L) after its start
    tau = 10 * PS
    crossings = [2 * PS - tau * math.log1p(-share) for share in measure.DRIVER_LEVELS]
    found = driver.fit(crossings, 10 * FF)
    assert found["residual"] < 1e-16
    assert found["r_d"] * 10 * FF + 0.5 * found["dt"] / 1.0 > 0.0
    np.testing.assert_allclose(driver.model_crossings(found["t0"], found["dt"], found["r_d"], 10 * FF), crossings,
                               rtol=0, atol=1e-16)


def test_residual_is_the_worst_crossing_miss():
    crossings = list(driver.model_crossings(5 * PS, 80 * PS, 2000.0, 10 * FF))
    crossings[2] += 3 * PS
    found = driver.fit(crossings, 10 * FF)
    fitted = driver.model_crossings(found["t0"], found["dt"], found["r_d"], 10 * FF)
    assert found["residual"] == pytest.approx(np.max(np.abs(fitted - np.array(crossings))), rel=1e-9, abs=0)
    assert 0.5 * PS < found["residual"] < 3 * PS


def test_fit_stops_once_both_durations_have_settled(monkeypatch):
    # Crossings close to a straight ramp set tau only weakly, so dt settles many
    # steps before tau does. Stopping on dt alone leaves r_d 2.5 % short.
    crossings = [2.2 * PS, 3.8 * PS, 10.2 * PS, 16.0 * PS, 17.8 * PS]
    found = driver.fit(crossings, 10 * FF)

    # the same fit run on until no step lowers the cost at all
    monkeypatch.setattr(driver, "FIT_TOLERANCE", 0.0)
    settled = driver.fit(crossings, 10 * FF)
    for figure in driver.FIGURES:
        assert found[figure] == pytest.approx(settled[figure], rel=1e-6, abs=0), figure
    assert found["r_d"] * 10 * FF < 0.01 * found["dt"]


@pytest.mark.parametrize("crossings, message", [
    ([1, 2, 2, 4, 5], "not in order"),
    ([1, 3, 2, 4, 5], "not in order"),
    ([1, 2, 3, 4], "not 5 finite times"),
    ([1, 2, float("nan"), 4, 5], "not 5 finite times"),
])
def test_crossings_out_of_order_or_garbled_fail(crossings, message):
    with pytest.raises(driver.DriverError, match=message):
        driver.fit([value * PS for value in crossings], 10 * FF, "inv_1 A_Y rise at slew 1e-11 s")


def test_fit_needs_a_load():
    with pytest.raises(driver.DriverError, match="load 0.0 is not a positive value"):
        driver.fit(driver.model_crossings(5 * PS, 80 * PS, 2000.0, 10 * FF), 0.0)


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
    assert tables["rise"]["r_d"][1][2] == pytest.approx(2002.0, rel=1e-6)
    assert tables["fall"]["dt"][1][0] == pytest.approx(60 * PS, rel=1e-6, abs=0)
    assert tables["rise"]["t0"][0][1] == pytest.approx(5 * PS, rel=1e-6, abs=0)
    assert tables["margin"] == pytest.approx(0.5 * PS, rel=1e-6, abs=0)
    assert data["sinks"]["sky130_fd_sc_hd__inv_1"]["fall"] == pytest.approx([1.3 * FF, 2.1 * FF], rel=1e-6, abs=0)

    # each residual is the point's worst miss at its own load and its neighbours': the
    # rising point at 100 ps and 10 fF (R_d 2001) misses the 100 fF point's crossings,
    # which came from 2002 ohm, by 1 ohm times 100 fF times at most ln 10 at the 90 % level
    result = fake_result()
    own = [driver.model_crossings(tables["rise"]["t0"][1][1], tables["rise"]["dt"][1][1], tables["rise"]["r_d"][1][1],
                                  load) for load in result.loads]
    misses = [float(np.max(np.abs(model - result.rows[(100 * PS, load)]["rise_crossings"])))
              for model, load in zip(own, result.loads)]
    assert tables["rise"]["residual"][1][1] == pytest.approx(max(misses), rel=1e-6, abs=1e-21)
    assert misses[2] > misses[0] > misses[1]
    assert 0.0 < tables["rise"]["residual"][1][1] <= math.log(10.0) * 0.1 * PS


def crossings_of(r_d_values, loads):
    return [driver.model_crossings(5 * PS, 80 * PS, r_d, load) for r_d, load in zip(r_d_values, loads)]


@pytest.mark.parametrize("r_d_values, worst", [((1000.0, 2000.0, 3000.0), 2), ((3000.0, 2000.0, 1000.0), 2),
                                               ((2000.0, 2000.0, 5000.0), 2), ((5000.0, 2000.0, 2000.0), 0)])
def test_reach_residual_is_the_worst_of_the_point_and_its_neighbours(r_d_values, worst):
    loads = [1 * FF, 10 * FF, 30 * FF]
    crossings = crossings_of(r_d_values, loads)
    entry = driver.fit(crossings[1], loads[1])
    expected = [float(np.max(np.abs(driver.model_crossings(entry["t0"], entry["dt"], entry["r_d"], load) - times)))
                for load, times in zip(loads, crossings)]
    found = driver.reach_residual(entry, crossings, loads, 1)
    assert found == pytest.approx(max(expected), rel=1e-9)
    assert max(expected) == pytest.approx(expected[worst], rel=1e-9)
    # a 1 kohm step in R_d over 20 fF moves a crossing by picoseconds
    assert found > 1 * PS


def test_reach_residual_at_the_grid_ends_takes_its_one_neighbour():
    loads = [1 * FF, 10 * FF, 30 * FF]
    crossings = crossings_of((2000.0, 2000.0, 9000.0), loads)
    first = driver.fit(crossings[0], loads[0])
    last = driver.fit(crossings[2], loads[2])
    # the first point reaches 10 fF, whose crossings it matches, and not 30 fF
    assert driver.reach_residual(first, crossings, loads, 0) < 1e-16
    # the last point reaches 10 fF, where 9 kohm is far too slow
    assert driver.reach_residual(last, crossings, loads, 2) > 10 * PS


def test_a_fit_step_past_the_range_of_a_float_is_refused():
    # a steep middle and long tails, which no ramp behind R_d makes; the fit ends on a
    # finite driver with a large residual, and raises no overflow
    crossings = [8 * PS, 9.95 * PS, 10 * PS, 10.05 * PS, 12 * PS]
    found = driver.fit(crossings, 10 * FF)
    assert all(math.isfinite(found[figure]) for figure in driver.FIGURES)
    assert found["residual"] > 0.1 * PS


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
    data["cells"]["sky130_fd_sc_hd__inv_1"]["A_Y"]["fall"]["residual"][1][1] = 2.5e-12
    path.write_text(json.dumps(data))
    text = driver.report({"tt": path}, "the test's own build")
    assert "| tt | inv_1 | A_Y | fall | 2.500 | 0.1 | 10 |" in text
    assert "the test's own build" in text


# ------------------------------------------------------------------------------
#  One fitted point against a second simulation
# ------------------------------------------------------------------------------

RC_DECK = """* fitted driver into its load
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


def test_fitted_driver_against_ngspice(tmp_path, clkinv_rows):
    from iffy import ngspice, raw

    # the tt row of tests/conftest.py: clkinvkapwr_1 at 0.1 ns and 10 fF
    row = clkinv_rows["tt"]
    assert (row["slew"], row["load"]) == (0.1e-9, pytest.approx(10 * FF))

    # The output falls on the input's rise and rises on its fall; each edge gets its own fit.
    for edge in ("rise", "fall"):
        crossings = row[f"{edge}_crossings"]
        found = driver.fit(crossings, 10 * FF, edge)
        shift = 1e-9
        start, end = shift + found["t0"], shift + found["t0"] + found["dt"]
        text = RC_DECK.format(start=f"{start:.9e}", end=f"{end:.9e}", r_d=f"{found['r_d']:.9e}", load="10f",
                              step="0.05p", stop=f"{end + 20 * found['r_d'] * 10 * FF:.6e}")
        traces = raw.read(ngspice.run(text, tmp_path / f"rc_{edge}", [("rc.raw", None)])[0])
        simulated = measure.levels(traces["time"], traces["v(out)"], True, 1.0, {True: (0.0, traces["time"][-1])})
        simulated = np.array(simulated) - shift

        # the closed form agrees with ngspice to a small part of a picosecond, and the
        # cell's own crossings lie within the fit's residual of it
        np.testing.assert_allclose(simulated, driver.model_crossings(found["t0"], found["dt"], found["r_d"], 10 * FF),
                                   rtol=0, atol=0.05 * PS)
        assert np.max(np.abs(simulated - np.array(crossings))) <= found["residual"] + 0.05 * PS
        assert found["residual"] < 0.2 * (crossings[3] - crossings[1])

    # a swapped edge would not fit: the fall of this point is its own
    assert driver.fit(row["rise_crossings"], 10 * FF)["t0"] != pytest.approx(
        driver.fit(row["fall_crossings"], 10 * FF)["t0"], rel=0.05, abs=0)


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
