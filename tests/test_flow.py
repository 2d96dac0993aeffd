# ------------------------------------------------------------------------------
#  test_flow.py    library build with a synthetic characteriser
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest
from liberty.parser import parse_liberty

from iffy import characterise, driver, flow, kit, pending, tree, window

CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
INV = "sky130_fd_sc_hd__inv_1"
VDD = 1.8
PS = 1e-12
FF = 1e-15
SLEWS = [0.01e-9, 0.1e-9, 1.0e-9]
LOADS = [0.5e-15, 5e-15, 50e-15]


def fake_arc(midpoint=0.5, tmax_ratio=0.3):
    def characterise_arc(setup):
        rows = {}
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                rows[(slew, load)] = {
                    "slew": slew, "load": load, "vdd": VDD,
                    "cell_rise": (30 + i + j) * PS, "cell_fall": (20 + i + j) * PS,
                    "rise_transition": (40 + i + j) * PS, "fall_transition": (35 + i + j) * PS,
                    "rise_energy": 5e-15, "fall_energy": 4e-15,
                    "input_rise_charge": (2.0 + i + j) * 1e-15 * VDD,
                    "input_fall_charge": -(1.5 + i + j) * 1e-15 * VDD,
                    "input_rise_edge_charge": (1.6 + i + j) * 1e-15 * 0.6 * VDD,
                    "input_fall_edge_charge": -(1.2 + i + j) * 1e-15 * 0.6 * VDD,
                    "input_rise_first_charge": (0.8 + i + j) * 1e-15 * 0.3 * VDD,
                    "input_rise_second_charge": (1.1 + i + j) * 1e-15 * 0.3 * VDD,
                    "input_fall_first_charge": -(0.6 + i + j) * 1e-15 * 0.3 * VDD,
                    "input_fall_second_charge": -(1.4 + i + j) * 1e-15 * 0.3 * VDD,
                    "rise_crossings": list(driver.model_crossings((5 + i) * PS, (20 + 10 * i) * PS, 3000.0, load)),
                    "fall_crossings": list(driver.model_crossings((4 + i) * PS, (25 + 10 * i) * PS, 2500.0, load)),
                }
        result = characterise.ArcResult(setup.arc, list(SLEWS), list(LOADS), rows, state=setup.side)
        result.midpoint_error = midpoint
        result.midpoint_where = (SLEWS[0], SLEWS[1], LOADS[0], LOADS[1])
        result.midpoint_checked = 4
        result.convergence = [((SLEWS[0], LOADS[0]), "cell_rise", 30 * PS, 30 * PS, 0.1),
                              ((SLEWS[2], LOADS[2]), "cell_fall", 24 * PS, 24 * PS, tmax_ratio)]
        return result
    return characterise_arc


def fake_leakage(specs, corner, found, paths, run_root):
    assert specs.keys() == found.keys() == paths.keys()
    return {name: {pairs: 1e-12 * (index + 1) for index, (pairs, _) in enumerate(characterise.leakage_states(spec))}
            for name, spec in specs.items()}


SINKS = {cell: {"rise": [1.0e-15, 2.0e-15], "fall": [1.1e-15, 1.9e-15]} for cell in tree.SINK_CELLS}
MARGINS = {CLKINV: 0.7 * PS, INV: 0.2 * PS}


def fake_sinks(corner, paths, run_dir):
    return SINKS


def fake_margin(setup, paths, tables, sinks, run_dir):
    assert sinks is SINKS and tables["slews"] == SLEWS
    return MARGINS[setup.netlist.name]


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setenv("IFFY_WORKERS", "1")
    monkeypatch.setattr(flow, "BUILD", tmp_path / "build")
    monkeypatch.setattr(characterise, "leakage", fake_leakage)
    monkeypatch.setattr(window, "sink_capacitance", fake_sinks)
    monkeypatch.setattr(window, "fit_margin", fake_margin)
    return tmp_path


def build(monkeypatch, midpoint=0.5, tmax_ratio=0.3, names=(CLKINV,)):
    monkeypatch.setattr(characterise, "characterise_arc", fake_arc(midpoint, tmax_ratio))
    return flow.build("tt", list(names), "pytest")


# ------------------------------------------------------------------------------
#  Time-step stop
# ------------------------------------------------------------------------------

def test_build_passes_at_the_time_step_limit(project, monkeypatch):
    path, report = build(monkeypatch, tmax_ratio=1.0)
    assert report["cells"][CLKINV]["arcs"]["A_Y"]["tmax_ratio"] == 1.0
    assert path.is_file()


def test_build_stops_just_past_the_time_step_limit(project, monkeypatch):
    with pytest.raises(flow.FlowError, match="A_Y at tt: delay or slew moved by 1.01 times the allowance"):
        build(monkeypatch, tmax_ratio=1.01)
    assert not (project / "build" / "lib" / "tt" / "iffy_lpflow_tt.lib").exists()


# ------------------------------------------------------------------------------
#  Arc left out between grid points
# ------------------------------------------------------------------------------

def cells_in(path):
    return {group.args[0].value for group in parse_liberty(path.read_text()).get_groups("cell")}


def test_arc_at_its_limit_is_kept(project, monkeypatch):
    path, report = build(monkeypatch, midpoint=characterise.ARC_LIMIT_RATIO)
    assert report["left_out"] == []
    assert cells_in(path) == {CLKINV}


def open_list(project, rows):
    config = project / "lpflow.toml"
    config.write_text(f'kind = "models"\n[[corner]]\nname = "tt"\nlib = ["{project}/build/lib/tt/x.lib"]\n')
    listed = project / "pending"
    listed.write_text(rows)
    return pending.main(["--pending", str(listed), "--config", str(config),
                         "--reports", str(project / "build" / "reports")])


def test_arc_just_past_its_limit_is_left_out_and_must_be_listed(project, monkeypatch):
    path, report = build(monkeypatch, midpoint=characterise.ARC_LIMIT_RATIO + 0.01)
    assert report["left_out"] == [{"cell": CLKINV, "arc": "A_Y", "corner": "tt",
                                   "midpoint_ratio_to_half_limit": 2.01}]
    assert cells_in(path) == set()
    written = json.loads((project / "build" / "reports" / "characterise_tt.json").read_text())
    assert written["left_out"] == report["left_out"]

    # the open list must name the arc that was left out
    assert open_list(project, "") == 1
    assert open_list(project, "iffy:arc:lpflow_clkinvkapwr_1/A_Y/tt   misses by 2.01 times\n") == 0


def test_left_out_cell_leaves_the_others(project, monkeypatch):
    arcs = {CLKINV: fake_arc(midpoint=2.5), INV: fake_arc(midpoint=0.5)}
    monkeypatch.setattr(characterise, "characterise_arc", lambda setup: arcs[setup.cell.name](setup))
    path, report = flow.build("tt", [CLKINV, INV], "pytest")
    assert cells_in(path) == {INV}
    assert [entry["cell"] for entry in report["left_out"]] == [CLKINV]


# ------------------------------------------------------------------------------
#  Pin capacitance and leakage
# ------------------------------------------------------------------------------

def test_pin_capacitance_is_the_charge_over_the_edge_at_the_centre(project, monkeypatch):
    path, report = build(monkeypatch)

    # centre point (i, j) = (1, 1): 3.6 fF of rise charge and 3.2 fF of fall charge over
    # the 60 % of VDD between the slew thresholds; the whole swing's 4 and 3.5 fF, or the
    # same charge over all of VDD (2.16 and 1.92 fF), would be wrong
    assert report["cells"][CLKINV]["rise_capacitance_fF"] == {"A": pytest.approx(3.6)}
    assert report["cells"][CLKINV]["fall_capacitance_fF"] == {"A": pytest.approx(3.2)}
    pin = parse_liberty(path.read_text()).get_groups("cell")[0].get_groups("pin")[0]
    assert pin["rise_capacitance"] == pytest.approx(0.0036)
    assert pin["fall_capacitance"] == pytest.approx(0.0032)
    assert report["cells"][CLKINV]["leakage_nW"] == {"!A": pytest.approx(0.001), "A": pytest.approx(0.002)}


def test_receiver_pieces_are_the_charge_before_and_after_the_50_percent_crossing(project, monkeypatch):
    path, report = build(monkeypatch)

    # middle load, slews 0 to 2: 1.8, 2.8 and 3.8 fF of charge per unit of swing from the
    # rising input's 20 % to its 50 % crossing and 2.1, 3.1 and 4.1 fF from there to 80 %,
    # each over 30 % of VDD; falling, 1.6, 2.6 and 3.6 fF from 80 % to 50 % and 2.4, 3.4
    # and 4.4 fF on to 20 %. Swapped pieces, edges or axes, or the charge over half of VDD,
    # would give other values.
    assert report["cells"][CLKINV]["receiver_capacitance_fF"] == {
        "A": {"rise": [pytest.approx([1.8, 2.8, 3.8]), pytest.approx([2.1, 3.1, 4.1])],
              "fall": [pytest.approx([1.6, 2.6, 3.6]), pytest.approx([2.4, 3.4, 4.4])]}}
    pin = parse_liberty(path.read_text()).get_groups("cell")[0].get_groups("pin")[0]
    (group,) = pin.get_groups("receiver_capacitance")
    found = {name: [float(value) for value in group.get_groups(name)[0].get_array("values").flatten()]
             for name in ("receiver_capacitance1_rise", "receiver_capacitance2_rise", "receiver_capacitance1_fall",
                          "receiver_capacitance2_fall")}
    assert found == {"receiver_capacitance1_rise": pytest.approx([0.0018, 0.0028, 0.0038]),
                     "receiver_capacitance2_rise": pytest.approx([0.0021, 0.0031, 0.0041]),
                     "receiver_capacitance1_fall": pytest.approx([0.0016, 0.0026, 0.0036]),
                     "receiver_capacitance2_fall": pytest.approx([0.0024, 0.0034, 0.0044])}
    read = kit.receiver_capacitance(path, CLKINV, "A")
    assert read["rise"][0] == pytest.approx(SLEWS)
    assert read["fall"][1:] == (pytest.approx((1.6 * FF, 2.6 * FF, 3.6 * FF)), pytest.approx((2.4 * FF, 3.4 * FF, 4.4 * FF)))

    # the arc's own tables hold every load: 0.8 + i + j fF for the rising first piece and
    # 1.4 + i + j fF for the falling second, slews down the rows
    arc = kit.arc_receiver_capacitance(path, CLKINV, "A", "Y")
    assert arc["rise"][:2] == (pytest.approx(SLEWS), pytest.approx(LOADS))
    grid = np.add.outer(np.arange(3.0), np.arange(3.0))
    assert np.allclose(arc["rise"][2], (0.8 + grid) * FF) and np.allclose(arc["fall"][3], (1.4 + grid) * FF)
    assert arc["rise"][2][2][0] == pytest.approx(2.8 * FF)


def test_receiver_pieces_need_their_rows_and_a_middle_between_the_slew_thresholds():
    rows = {(1 * PS, 1 * FF): {"vdd": VDD, "input_rise_first_charge": 1e-15}}
    result = characterise.ArcResult(None, [1 * PS], [1 * FF], rows)
    threshold = kit.thresholds(kit.shipped_liberty("tt"))
    with pytest.raises(KeyError):
        flow.receiver_capacitance(result, "rise", threshold)
    rows[(1 * PS, 1 * FF)]["input_rise_second_charge"] = 1e-15
    first, second = flow.receiver_capacitance(result, "rise", threshold)
    assert (first[0][0], second[0][0]) == pytest.approx((1e-15 / (0.3 * VDD),) * 2)
    outside = kit.Thresholds(0.85, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    with pytest.raises(flow.FlowError, match="does not lie between the slew thresholds"):
        flow.receiver_capacitance(result, "rise", outside)


# ------------------------------------------------------------------------------
#  Driver tables
# ------------------------------------------------------------------------------

def test_build_writes_the_driver_tables_of_kept_arcs(project, monkeypatch):
    build(monkeypatch, names=(CLKINV, INV))
    data = driver.load(project / "build" / "models" / "tt" / "drivers.json", "tt")
    assert data["corner"] == "tt"
    assert set(data["cells"]) == {CLKINV, INV}
    tables = data["cells"][CLKINV]["A_Y"]
    assert tables["rise"]["r_d"][0][0] == pytest.approx(3000.0, rel=1e-6)
    assert tables["fall"]["dt"][2][1] == pytest.approx(45 * PS, rel=1e-6, abs=0)


def test_left_out_arc_has_no_driver_table(project, monkeypatch):
    build(monkeypatch, midpoint=characterise.ARC_LIMIT_RATIO * 1.01, names=(CLKINV, INV))
    data = driver.load(project / "build" / "models" / "tt" / "drivers.json", "tt")
    assert data["cells"] == {}


# ------------------------------------------------------------------------------
#  Window margins and sink pins
# ------------------------------------------------------------------------------

def test_margins_and_sink_pins_go_with_the_driver_tables(project, monkeypatch):
    arcs = {CLKINV: fake_arc(), INV: fake_arc()}
    monkeypatch.setattr(characterise, "characterise_arc", lambda setup: arcs[setup.cell.name](setup))
    path, report = flow.build("tt", [CLKINV, INV], "pytest")
    data = driver.load(project / "build" / "models" / "tt" / "drivers.json", "tt")
    assert data["cells"][CLKINV]["A_Y"]["margin"] == pytest.approx(0.7 * PS, rel=1e-6, abs=0)
    assert data["cells"][INV]["A_Y"]["margin"] == pytest.approx(0.2 * PS, rel=1e-6, abs=0)
    assert data["sinks"] == SINKS
    assert report["cells"][CLKINV]["arcs"]["A_Y"]["window_margin_ps"] == 0.7


@pytest.mark.parametrize("misses", [(0.4, 0.9), (0.9, 0.4)], ids=["greater at ss", "greater at tt"])
def test_margin_is_the_fit_miss_of_its_own_corner(project, monkeypatch, misses):
    by_corner = dict(zip(("tt", "ss"), misses))
    monkeypatch.setattr(characterise, "characterise_arc", fake_arc())
    monkeypatch.setattr(window, "fit_margin",
                        lambda setup, paths, tables, sinks, run_dir: by_corner[setup.corner.name] * PS)
    built = flow.build_corners(["tt", "ss"], [CLKINV])
    for corner, (path, report) in zip(("tt", "ss"), built):
        data = driver.load(project / "build" / "models" / corner / "drivers.json", corner)
        assert data["cells"][CLKINV]["A_Y"]["margin"] == pytest.approx(by_corner[corner] * PS, rel=1e-6, abs=0)
        assert report["cells"][CLKINV]["arcs"]["A_Y"]["window_margin_ps"] == by_corner[corner]


def test_failed_margin_stops_the_build(project, monkeypatch):
    def failing(setup, paths, tables, sinks, run_dir):
        raise window.WindowError("fit_2 node n4 rise: no crossings")

    monkeypatch.setattr(window, "fit_margin", failing)
    with pytest.raises(window.WindowError, match="fit_2 node n4"):
        build(monkeypatch)
    assert not (project / "build" / "models" / "tt" / "drivers.json").exists()

