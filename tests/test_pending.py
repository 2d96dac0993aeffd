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
