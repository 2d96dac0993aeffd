# ------------------------------------------------------------------------------
#  test_pending.py    open list rules
# ------------------------------------------------------------------------------

import json

import pytest

from iffy import pending

LIMITS = """\
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
"""

CONFIG = """\
include = "{limits}"
[[corner]]
name = "tt"
lib = ["build/lib/tt/x.lib"]
[[spec]]
name = "step_bounds"
figure = "steps.excursion_pct_vdd"
max = 0.5
"""


@pytest.fixture
def project(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "lpflow.toml"
    config.write_text(CONFIG.format(limits=limits))
    reports = tmp_path / "reports"
    reports.mkdir()
    (reports / "characterise_tt.json").write_text(json.dumps({"left_out": []}))
    return tmp_path, config, reports


def run(tmp_path, config, reports, rows):
    path = tmp_path / "pending"
    path.write_text(rows)
    return pending.main(["--pending", str(path), "--config", str(config), "--reports", str(reports)])


SS_ROW = "lpflow:liberty:ss/present   tool: ss has no lib yet\n"


def test_clean_list_passes(project):
    assert run(*project, SS_ROW + "iffy:part:drift   the drift bench is not built\n") == 0


def test_built_accuracy_gate_may_not_stand(project):
    assert run(*project, SS_ROW + "lpflow:spec:step_bounds   figure not met yet\n") == 1
    assert run(*project, SS_ROW + "iffy:gate:step_bounds   figure not met yet\n") == 1


@pytest.mark.parametrize("key", [
    "lpflow:spec",
    "lpflow:spec:*",
    "lpflow:spec:step_*",
    "lpflow:spec:step_bounds/tt",
    "lp*:spec:step_bounds",
    "lpflow-tt:spec:step_bounds",
    "*:spec",
    "iffy:gate",
    "iffy:gate:*",
    "iffy:gate:step_*",
])
def test_pattern_or_two_part_key_over_a_built_gate_may_not_stand(project, capsys, key):
    assert run(*project, SS_ROW + f"{key}   figure not met yet\n") == 1
    assert f"{key} covers the accuracy gate step_bounds" in capsys.readouterr().err


@pytest.mark.parametrize("key", [
    "lpflow:spec:window_*",
    "lpflow:spec:ordering",
    "iffy:gate:pi_*",
    "other:spec:step_bounds",
])
def test_pattern_over_no_built_gate_may_stand(project, key):
    assert run(*project, SS_ROW + f"{key}   comes with its bench\n") == 0


@pytest.mark.parametrize("key", [
    "lpflow:reference",
    "lpflow:reference:*",
    "lpflow:reference:sky130_fd_sc_hd__lpflow_clkinvkapwr_1/tt",
])
def test_kit_median_gate_may_not_stand(project, capsys, key):
    assert run(*project, SS_ROW + f"{key}   median error over 25 %\n") == 1
    assert "kit-median accuracy gate" in capsys.readouterr().err


@pytest.mark.parametrize("key", [
    "lpflow:arcs",
    "lpflow:arcs:*",
    "lpflow:arcs:sky130_fd_sc_hd__lpflow_clkinvkapwr_1/*",
])
def test_arcs_gate_as_a_whole_or_a_pattern_may_not_stand(project, capsys, key):
    assert run(*project, SS_ROW + f"{key}   off-grid delay over 5 %\n") == 1
    assert "arcs accuracy gate" in capsys.readouterr().err


def test_single_named_arcs_item_may_stand(project):
    row = "lpflow:arcs:sky130_fd_sc_hd__lpflow_clkinvkapwr_1/leakage_A0   leakage state over its bar\n"
    assert run(*project, SS_ROW + row) == 0


def test_left_out_cell_and_corner_rows_may_stand(project):
    rows = (SS_ROW + "lpflow:liberty:sky130_fd_sc_hd__lpflow_clkbufkapwr_8/tt/present   left out, 3.1 times\n"
            + "iffy:arc:lpflow_clkinvkapwr_1/A_Y/tt   misses by 2.3 times\n")
    assert run(*project, rows) == 0


def test_key_parts():
    assert pending.split_key("lpflow:spec") == ("lpflow", "spec", None)
    assert pending.split_key("lpflow:liberty:ss/present") == ("lpflow", "liberty", "ss/present")
    assert pending.split_key("iffy:arc:x/A_Y/tt") == ("iffy", "arc", "x/A_Y/tt")


def test_accuracy_gate_of_a_part_not_built_may_stand(project):
    assert run(*project, SS_ROW + "iffy:gate:pi_model   comes with the playback bench\n") == 0
    assert run(*project, SS_ROW + "iffy:gate:window_CELL   comes with the window bench\n") == 0


def test_gate_that_is_not_an_accuracy_gate(project):
    assert not pending.accuracy_gate("ordering")
    assert pending.accuracy_gate("window_lpflow_clkinvkapwr_1")
    assert pending.accuracy_gate("tmax_check_lpflow_clkinvkapwr_1")
    assert not pending.accuracy_gate("tmax_lpflow_clkinvkapwr_1")


def test_corner_without_lib_needs_its_row(project):
    assert run(*project, "iffy:part:drift   the drift bench is not built\n") == 1


def test_left_out_arc_needs_its_row(project):
    tmp_path, config, reports = project
    (reports / "characterise_tt.json").write_text(json.dumps({"left_out": [
        {"cell": "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "arc": "A_Y", "corner": "tt"}]}))
    assert run(*project, SS_ROW) == 1
    assert run(*project, SS_ROW + "iffy:arc:lpflow_clkinvkapwr_1/A_Y/tt   misses by 2.3 times\n") == 0


def test_garbled_row_fails(project):
    assert run(*project, SS_ROW + "iffy:part:drift\n") == 1


def test_missing_list_config_or_report_fails(project):
    tmp_path, config, reports = project
    assert pending.main(["--pending", str(tmp_path / "none"), "--config", str(config),
                         "--reports", str(reports)]) == 1
    assert run(tmp_path, tmp_path / "none.toml", reports, SS_ROW) == 1
    (reports / "characterise_tt.json").unlink()
    assert run(*project, SS_ROW) == 1


def test_garbled_report_fails(project):
    tmp_path, config, reports = project
    (reports / "characterise_tt.json").write_text("{")
    assert run(*project, SS_ROW) == 1


# ------------------------------------------------------------------------------
#  Driver rows against the earlier driver tables
# ------------------------------------------------------------------------------

def driver_row(key, now, before):
    return (f"{key}   misses, ratios {now} against {before} with the driver tables of e9bea20 on the same "
            f"pi loads\n")


@pytest.mark.parametrize("now, before, passes", [
    ("1.10, 2.00, 3.00", "1.00, 2.00, 3.00", True),        # a tenth exactly
    ("1.11, 2.00, 3.00", "1.00, 2.00, 3.00", False),       # just past it at tt
    ("1.00, 2.00, 3.31", "1.00, 2.00, 3.00", False),       # just past it at ff
    ("0.50, 1.00, 1.00", "1.00, 2.00, 3.00", True),        # every figure fell
])
def test_a_driver_figure_may_not_grow_past_the_earlier_tables_by_a_tenth(project, now, before, passes):
    assert run(*project, SS_ROW + driver_row("iffy:driver:inv_1/A_Y/*", now, before)) == (0 if passes else 1)


@pytest.mark.parametrize("first, second", [("2.21", "2.00"), ("2.00", "2.21")])
def test_growth_is_found_on_either_of_two_rows(project, first, second):
    rows = (driver_row("iffy:driver:inv_1/A_Y/ss", first, "2.00") + driver_row("iffy:driver:inv_2/A_Y/ss", second, "2.00"))
    assert run(*project, SS_ROW + rows) == 1
    found = pending.driver_growth(pending.read(project[0] / "pending"))
    assert [(key.split(":")[2], corner) for key, corner, _, _ in found] == \
        [("inv_1/A_Y/ss" if first == "2.21" else "inv_2/A_Y/ss", "ss")]


@pytest.mark.parametrize("row, message", [
    ("iffy:driver:inv_1/A_Y/*   misses, ratios 2.40, 2.15, 2.33\n", "gives its ratios against"),
    ("iffy:driver:inv_1/A_Y/*   misses, ratios 2.40, 2.15 against 2.00, 2.00 with the driver tables of e9bea20\n",
     "2 ratios against 2 earlier ones for 3 corners"),
    ("iffy:driver:inv_1/A_Y/ss   misses, ratios 2.40, 2.15 against 2.00, 2.00 with the driver tables of e9bea20\n",
     "2 ratios against 2 earlier ones for 1 corners"),
    ("iffy:driver:inv_1/A_Y/xx   misses, ratio 2.40 against 2.00 with the driver tables of e9bea20\n",
     "corner 'xx' is neither"),
])
def test_a_driver_row_without_its_earlier_figures_fails(project, capsys, row, message):
    assert run(*project, SS_ROW + row) == 1
    assert message in capsys.readouterr().err
