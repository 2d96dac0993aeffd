# ------------------------------------------------------------------------------
#  test_cli.py    command line failures as a user meets them
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT        = Path(__file__).parent.parent
RUN_TIMEOUT = 120


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def run(folder, arguments, **environment):
    """python -m iffy in folder; an environment value of None removes that variable."""
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    for name, value in environment.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return subprocess.run([sys.executable, "-m", "iffy", *arguments], cwd=folder, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=RUN_TIMEOUT)


def fails_cleanly(folder, arguments, message, **environment):
    """Exit 1, one line on stderr that holds message, no traceback, nothing written."""
    before = listing(folder)
    result = run(folder, arguments, **environment)
    assert result.returncode == 1, result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert message in lines[0]
    assert listing(folder) == before
    return lines[0]


# ------------------------------------------------------------------------------
#  Kit
# ------------------------------------------------------------------------------

def test_netlist_with_a_missing_kit_folder(tmp_path):
    missing = tmp_path / "nokit"
    fails_cleanly(tmp_path, ["netlist"], f"iffy netlist: kit sky130A not found at {missing}/sky130A",
                  PDK_ROOT=str(missing))


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_netlist_without_pdk_root(tmp_path, value):
    fails_cleanly(tmp_path, ["netlist", "--out", "netlists"], "iffy netlist: PDK_ROOT is not set", PDK_ROOT=value)


# ------------------------------------------------------------------------------
#  Driver tables
# ------------------------------------------------------------------------------

def committed_models(folder):
    models = folder / "models"
    for corner in ("tt", "ss", "ff"):
        (models / corner).mkdir(parents=True)
        shutil.copy(ROOT / "models" / corner / "drivers.json", models / corner / "drivers.json")
    return models


def test_drivers_on_a_corrupt_file(tmp_path):
    models = committed_models(tmp_path)
    text = (models / "ss" / "drivers.json").read_text()
    (models / "ss" / "drivers.json").write_text(text[:len(text) // 2])
    fails_cleanly(tmp_path, ["drivers", "--models", "models", "--run", "pytest"],
                  "iffy drivers: models/ss/drivers.json: not JSON")


def test_drivers_on_the_ff_file_copied_to_ss(tmp_path):
    models = committed_models(tmp_path)
    shutil.copy(models / "ff" / "drivers.json", models / "ss" / "drivers.json")
    fails_cleanly(tmp_path, ["drivers", "--models", "models", "--run", "pytest"],
                  "iffy drivers: models/ss/drivers.json: tables of corner 'ff', not 'ss'")


def test_drivers_on_the_committed_files_writes_the_report(tmp_path):
    committed_models(tmp_path)
    result = run(tmp_path, ["drivers", "--models", "models", "--run", "pytest"])
    assert result.returncode == 0, result.stderr
    assert "| ss | lpflow_clkinvkapwr_1 | A_Y | rise |" in (tmp_path / "reports" / "drivers.md").read_text()


# ------------------------------------------------------------------------------
#  Library build
# ------------------------------------------------------------------------------

# Every case fails before the build starts, so no simulation runs.
@pytest.mark.parametrize("arguments, message", [
    (["--cell", "nokit_cell"], "iffy lib: unknown cell nokit_cell; the cell table holds lpflow_clkinvkapwr_1, "),
    (["--cell", "inv_1", "--cell", "sky130_fd_sc_hd__nokit_cell"],
     "iffy lib: unknown cell sky130_fd_sc_hd__nokit_cell; the cell table holds "),
    (["--corner", "tt", "--corner", "nokit", "--cell", "inv_1"], "iffy lib: unknown corner 'nokit'"),
], ids=["unknown cell", "one unknown cell of two", "unknown corner"])
def test_lib_with_a_bad_cell_or_corner(tmp_path, arguments, message):
    fails_cleanly(tmp_path, ["lib", *arguments], message)



# ------------------------------------------------------------------------------
#  Tree cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--nodes", "-3"], "iffy tree: -3 nodes is outside 3 to 40"),
    (["--nodes", "2"],  "iffy tree: 2 nodes is outside 3 to 40"),
    (["--nodes", "41"], "iffy tree: 41 nodes is outside 3 to 40"),
    (["--sinks", "99"], "iffy tree: 99 sinks do not fit"),
    (["--sinks", "0"],  "iffy tree: 0 sinks do not fit"),
], ids=["negative nodes", "nodes below", "nodes above", "too many sinks", "no sinks"])
def test_tree_with_a_bad_count(tmp_path, arguments, message):
    fails_cleanly(tmp_path, ["tree", "--set", "fit", "--seed", "1", *arguments], message)


def test_tree_with_a_negative_seed(tmp_path):
    fails_cleanly(tmp_path, ["tree", "--set", "fit", "--seed", "-1", "--out", "trees"], "iffy tree: seed -1 is negative")


def test_tree_at_the_node_limits_writes_one_case(tmp_path):
    for nodes in ("3", "40"):
        result = run(tmp_path, ["tree", "--set", "fit", "--seed", "1", "--nodes", nodes, "--out", "trees"])
        assert result.returncode == 0, result.stderr
        assert (tmp_path / "trees" / "fit_1.sp").read_text().startswith(f"* iffy tree --set fit --seed 1 --nodes {nodes}")


# ------------------------------------------------------------------------------
#  SPEF
# ------------------------------------------------------------------------------

# Every case fails before the first file is written.
@pytest.mark.parametrize("arguments, message", [
    (["--cell", "nokit_cell"], "iffy spef: unknown cell nokit_cell; the cell table holds lpflow_clkinvkapwr_1, "),
    (["--set", "step"], "iffy spef: set step has no sinks; the sets with sinks are fit, gate, unseen"),
    (["--set", "fit", "--cases", "trees"], "iffy spef: missing tree files: trees/fit_1.sp"),
], ids=["unknown cell", "step set", "no case folder"])
def test_spef_with_a_bad_cell_set_or_case_folder(tmp_path, arguments, message):
    fails_cleanly(tmp_path, ["spef", *arguments], message)


def test_spef_of_one_cell_and_set_prints_both_paths(tmp_path):
    result = run(tmp_path, ["spef", "--cell", "inv_1", "--set", "fit", "--cases", str(ROOT / "tests/cases/trees"),
                            "--out", "out"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["out/inv_1/fit.spef", "out/inv_1/fit.v"]


# ------------------------------------------------------------------------------
#  Histograms
# ------------------------------------------------------------------------------

def test_histograms_without_a_signoff_run(tmp_path):
    fails_cleanly(tmp_path, ["histograms", "--run", "pytest"],
                  "iffy histograms: build/signoff/lpflow/report.json: missing")
