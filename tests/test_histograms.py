# ------------------------------------------------------------------------------
#  test_histograms.py    error histograms per arc class
# ------------------------------------------------------------------------------

import json
import math
import shutil
from pathlib import Path

import pytest

from iffy import histograms

CASES   = Path(__file__).parent / "cases" / "histograms"
LATCH   = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CLKINV  = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
ISOBUF  = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
HEADER  = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
TREES   = Path("spec/trees_lpflow_inputisolatch_1/tt/trees/errors.json")

REFERENCE = {
    "tt": HEADER + "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,11.0,10.0\n"
                   "sky130_fd_sc_hd__inv_1,A-Y,combinational,rise_transition,0 1,9.5,10.0\n"
                   f"{LATCH},SLEEP_B-D,setup_falling,rise_constraint,0 0,-90.0,-100.0\n"
                   f"{LATCH},SLEEP_B-SLEEP_B,min_pulse_width,rise_constraint,0,150.0,200.0\n"
                   f"{LATCH},SLEEP_B-Q,rising_edge,cell_rise,0 0,30.0,40.0\n",
    "ss": HEADER + f"{LATCH},D-Q@SLEEP_B,combinational,fall_transition,1 2,101.5,100.0\n",
    "ff": HEADER,
}


@pytest.fixture
def signoff(tmp_path):
    """A sign-off folder of the committed report.json and errors.json, and three small reference CSVs."""
    folder = tmp_path / "signoff"
    (folder / "models").mkdir(parents=True)
    shutil.copy(CASES / "report.json", folder / "report.json")
    for corner, text in REFERENCE.items():
        (folder / "models" / f"reference.{corner}.csv").write_text(text)
    (folder / TREES).parent.mkdir(parents=True)
    shutil.copy(CASES / "errors.json", folder / TREES)
    return folder


def run(folder, out):
    return histograms.main(["--signoff", str(folder), "--out", str(out / "histograms.md"),
                            "--png", str(out / "histograms.png"), "--run", "pytest run 7"])


# ------------------------------------------------------------------------------
#  Bins and classes
# ------------------------------------------------------------------------------

def test_bins_do_not_depend_on_the_order_of_the_errors():
    values = [-40.0, -7.5, -3.0, -0.5, 0.25, 0.75, 1.5, 3.0, 7.0, 12.0, 250.0]
    expected = [1, 1, 1, 0, 1, 2, 1, 1, 1, 2]
    assert histograms.bin_counts(values) == expected
    assert histograms.bin_counts(list(reversed(values))) == expected


@pytest.mark.parametrize("value, label", [
    (-10.0, "-10 to -5"), (-1.0, "-1 to 0"), (0.0, "0 to 1"), (1.0, "1 to 2"), (10.0, "10 and above"),
    (-10.000001, "below -10"),
])
def test_a_value_on_a_bin_edge_goes_to_the_bin_above(value, label):
    assert histograms.bin_label(histograms.bin_index(value)) == label


@pytest.mark.parametrize("cell, arc, quantity, kind", [
    (CLKINV, "A-Y", "delay", "combinational delay"),
    (CLKINV, "A_Y", "slew", "combinational slew"),
    (ISOBUF, "SLEEP-X@A", "delay", "combinational delay"),
    (LATCH, "D-Q@SLEEP_B", "delay", "latch D to Q"),
    (LATCH, "D_Q", "slew", "latch D to Q"),
    (LATCH, "SLEEP_B-Q", "delay", "latch SLEEP_B to Q"),
    (LATCH, "SLEEP_B_Q", "slew", "latch SLEEP_B to Q"),
    (LATCH, "SLEEP_B-D", "setup", "constraints"),
    (LATCH, "SLEEP_B-D", "hold", "constraints"),
    (LATCH, "SLEEP_B-SLEEP_B", "pulse", "constraints"),
])
def test_class_of_each_arc_name(cell, arc, quantity, kind):
    assert histograms.arc_class(cell, arc, quantity) == kind


@pytest.mark.parametrize("cell, arc, quantity, message", [
    (CLKINV, "B-Y", "delay", f"{CLKINV} has no arc B-Y"),
    ("sky130_fd_sc_hd__nokit_1", "A-Y", "delay", "unknown cell sky130_fd_sc_hd__nokit_1"),
    (CLKINV, "A-Y", "power", "quantity 'power' is none of"),
])
def test_an_unknown_cell_arc_or_quantity_has_no_class(cell, arc, quantity, message):
    with pytest.raises(histograms.HistogramError, match=message):
        histograms.arc_class(cell, arc, quantity)


def test_worst_is_the_largest_in_size_and_positive_on_a_tie():
    assert histograms.summary([-5.0, 1.0, 5.0, 2.0]) == (4, 1.5, 5.0)
    assert histograms.summary([]) == (0, None, None)


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def test_each_error_ends_in_its_table(signoff):
    errors, read = histograms.collect(signoff)
    expected = {
        ("grid", "combinational delay", "tt"):     [10.0],
        ("grid", "combinational delay", "ss"):     [0.0],
        ("grid", "latch D to Q", "tt"):            [-20.0],
        ("between", "combinational slew", "tt"):   [-3.0],
        ("between", "latch SLEEP_B to Q", "ff"):   [1.5],
        ("kit", "combinational delay", "tt"):      [10.0],
        ("kit", "combinational slew", "tt"):       [-5.0],
        ("kit", "constraints", "tt"):              [10.0, -25.0],
        ("kit", "latch SLEEP_B to Q", "tt"):       [-25.0],
        ("kit", "latch D to Q", "ss"):             [1.5],
        ("sta", "latch D to Q", "tt"):             [3.0],
        ("pi", "latch SLEEP_B to Q", "tt"):        [-3.0],
        ("driver", "latch D to Q", "tt"):          [0.0],
    }
    for key, values in errors.items():
        assert values == pytest.approx(expected.get(key, [])), key
    assert read == {"constraint_items": 2, "tree_files": 1}


def test_report_names_the_run_and_writes_no_entries(signoff, tmp_path):
    assert run(signoff, tmp_path / "out") == 0
    lines = (tmp_path / "out" / "histograms.md").read_text().splitlines()
    assert lines[0] == "# Timing error histograms"
    assert lines[2] == f"Written by `python -m iffy histograms` for the run pytest run 7, from {signoff}."

    # kit table of the latch D to Q arc, whose only entry is at ss
    start = lines.index("### 3.3 Latch D to Q")
    assert lines[start + 2] == "The latch D to Q errors of the own tables against the kit's fall in these bins."
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:5]]
            for line in lines[start + 4:start + 19]}
    assert rows["1 to 2"] == ["", "1 ##############################", ""]
    assert rows["count"] == ["no entries", "1", "no entries"]
    assert rows["median (%)"] == ["", "+1.500", ""]
    assert rows["worst (%)"] == ["", "+1.500", ""]
    assert sum(line.count("no entries") for line in lines) == 6 * 5 * 3 - 13


def test_png_is_written_and_is_the_same_twice(signoff, tmp_path):
    assert run(signoff, tmp_path / "first") == 0
    assert run(signoff, tmp_path / "second") == 0
    first = (tmp_path / "first" / "histograms.png").read_bytes()
    assert first.startswith(b"\x89PNG\r\n\x1a\n")
    assert first == (tmp_path / "second" / "histograms.png").read_bytes()


def test_other_calculators_are_read_and_not_binned(signoff):
    def add(data):
        other = dict(data["errors"][0], calculator="arnoldi", found=2e-10)
        data["errors"].append(other)
    edit_json(signoff / TREES, add)
    errors, _ = histograms.collect(signoff)
    assert errors[("sta", "latch D to Q", "tt")] == pytest.approx([3.0])

    edit_json(signoff / TREES, lambda data: data["errors"][-1].update(found=math.nan))
    with pytest.raises(histograms.HistogramError, match="found"):
        histograms.collect(signoff)


# ------------------------------------------------------------------------------
#  Faults
# ------------------------------------------------------------------------------

def edit_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def no_report(folder):
    (folder / "report.json").unlink()


def garbled_report(folder):
    (folder / "report.json").write_text('{"checks": {"arcs": ')


def report_as_folder(folder):
    (folder / "report.json").unlink()
    (folder / "report.json").mkdir()


def report_without_items(folder):
    edit_json(folder / "report.json", lambda data: data["checks"]["arcs"].pop("items"))


def report_with_nan(folder):
    edit_json(folder / "report.json", lambda data: data["checks"]["arcs"]["items"][1].update(
        ngspice_ps=[100.0, math.nan]))


def report_without_table(folder):
    edit_json(folder / "report.json", lambda data: data["checks"]["arcs"]["items"][2].pop("table_ps"))


def report_with_zero(folder):
    edit_json(folder / "report.json", lambda data: data["checks"]["arcs"]["items"][1].update(ngspice_ps=[0.0]))


def edit_csv(folder, corner, old, new):
    path = folder / "models" / f"reference.{corner}.csv"
    path.write_text(path.read_text().replace(old, new))


def garbled_csv(folder):
    edit_csv(folder, "tt", "9.5,10.0", "9.5;10.0")


def csv_with_text(folder):
    edit_csv(folder, "tt", "9.5,10.0", "9.5,ten")


def csv_without_header(folder):
    edit_csv(folder, "ss", HEADER, "")


def csv_missing(folder):
    (folder / "models" / "reference.ff.csv").unlink()


def csv_with_zero(folder):
    edit_csv(folder, "tt", "9.5,10.0", "9.5,0")


def csv_with_infinity(folder):
    edit_csv(folder, "tt", "9.5,10.0", "inf,10.0")


def trees_by_another_generator(folder):
    edit_json(folder / TREES, lambda data: data.update(generator="python -m iffy window"))


def trees_without_found(folder):
    edit_json(folder / TREES, lambda data: data["errors"][1].pop("found"))


def trees_without_cell(folder):
    edit_json(folder / TREES, lambda data: data.pop("cell"))


def trees_with_nan(folder):
    edit_json(folder / TREES, lambda data: data["errors"][0].update(reference=math.nan))


def trees_with_zero(folder):
    edit_json(folder / TREES, lambda data: data["errors"][2].update(reference=0.0))


def trees_of_nokit(folder):
    edit_json(folder / TREES, lambda data: data.update(cell="sky130_fd_sc_hd__nokit_1"))


def trees_in_nokit_corner(folder):
    target = folder / "spec/trees_lpflow_inputisolatch_1/nokit/trees"
    (folder / TREES).parent.parent.rename(target.parent)


def trees_of_another_corner(folder):
    edit_json(folder / TREES, lambda data: data.update(corner="ss"))


def trees_with_another_calculator(folder):
    edit_json(folder / TREES, lambda data: data["errors"][0].update(calculator="nokit"))


def no_trees(folder):
    shutil.rmtree(folder / "spec")


@pytest.mark.parametrize("fault, message", [
    (no_report, "signoff/report.json: missing"),
    (garbled_report, "signoff/report.json: not JSON"),
    (report_as_folder, "signoff/report.json: unreadable"),
    (report_without_items, "signoff/report.json: no checks.arcs.items"),
    (report_with_nan, f"{CLKINV}/tt/delay/A-Y/fall: ngspice_ps is not finite (nan)"),
    (report_without_table, f"{CLKINV}/tt/slew/A-Y/fall/between: no field table_ps"),
    (report_with_zero, f"{CLKINV}/tt/delay/A-Y/fall: reference of zero"),
    (garbled_csv, "reference.tt.csv:3: garbled line; 6 fields, not 7"),
    (csv_with_text, "reference.tt.csv:3: garbled line (could not convert string to float: 'ten')"),
    (csv_without_header, "reference.ss.csv:1: garbled line; the header must be cell,arc,timing_type"),
    (csv_missing, "models/reference.ff.csv: missing"),
    (csv_with_zero, "reference.tt.csv:3: reference of zero"),
    (csv_with_infinity, "reference.tt.csv:3: own_ps is not finite (inf)"),
    (trees_by_another_generator, "errors.json: generator 'python -m iffy window', not 'python -m iffy trees'"),
    (trees_without_found, "errors.json: errors[1]: no field found"),
    (trees_without_cell, "errors.json: no field cell"),
    (trees_with_nan, "errors.json: errors[0]: reference is not finite (nan)"),
    (trees_with_zero, "errors.json: errors[2]: reference of zero"),
    (trees_of_nokit, "errors.json: unknown cell sky130_fd_sc_hd__nokit_1"),
    (trees_in_nokit_corner, "nokit/trees/errors.json: unknown corner 'nokit'"),
    (trees_of_another_corner, "errors.json: corner 'ss' in the folder of tt"),
    (trees_with_another_calculator, "errors.json: errors[0]: calculator 'nokit' with model sta"),
    (no_trees, "signoff: no tree bench errors; spec/trees_*/*/trees/errors.json matches no file"),
], ids=lambda value: value.__name__ if callable(value) else None)
def test_each_fault_fails_with_its_message(signoff, tmp_path, capsys, fault, message):
    fault(signoff)
    assert run(signoff, tmp_path / "out") == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("iffy histograms: ")
    assert message in lines[0]
    assert not (tmp_path / "out").exists()
