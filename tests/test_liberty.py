# ------------------------------------------------------------------------------
#  test_liberty.py    Liberty writer read back with liberty-parser
# ------------------------------------------------------------------------------

import numpy as np
import pytest
from liberty.parser import parse_liberty

from iffy import cells, characterise, kit, liberty

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
SUPPLIES = ("KAPWR", "VGND", "VNB", "VPB", "VPWR")
SLEWS = [0.01e-9, 0.1e-9]
LOADS = [0.5e-15, 5e-15, 50e-15]
OFFSETS = {"cell_rise": 1, "cell_fall": 2, "rise_transition": 3, "fall_transition": 4,
           "rise_energy": 5, "fall_energy": 6}


def value(quantity, i, j):
    """A distinct made-up entry: ps for times, fJ for energies."""
    return (OFFSETS[quantity] * 100 + i * 10 + j) * (1e-15 if quantity.endswith("energy") else 1e-12)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    spec = cells.spec(CELL)
    rows = {(s, l): {quantity: value(quantity, i, j) for quantity in OFFSETS}
            for i, s in enumerate(SLEWS) for j, l in enumerate(LOADS)}
    arc = characterise.ArcResult(spec.arcs[0], SLEWS, LOADS, rows)
    data = liberty.CellData(spec, SUPPLIES, 3.7536, {"A": 3.2e-15}, {"A": 2.8e-15},
                            {(0,): 0.25e-9, (1,): 2.75e-9}, [arc])
    path = tmp_path_factory.mktemp("lib") / "iffy_lpflow_tt.lib"
    liberty.write(path, kit.corner("tt"), kit.thresholds(kit.shipped_liberty("tt")), [data], "pytest")
    return path


@pytest.fixture(scope="module")
def library(written):
    return parse_liberty(written.read_text())


@pytest.fixture(scope="module")
def cell(library):
    return library.get_groups("cell")[0]


def pin(cell, name):
    return next(group for group in cell.get_groups("pin") if group.args[0] == name)


# ------------------------------------------------------------------------------
#  Header
# ------------------------------------------------------------------------------

def test_library_name_and_units(library, written):
    assert library.args[0] == "iffy_lpflow_tt"
    assert library["time_unit"] == "1ns"
    assert library["leakage_power_unit"] == "1nW"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert kit.units(written) == (pytest.approx(1e-9), pytest.approx(1e-12))


def test_thresholds_match_the_kit_header(library, written):
    assert library["input_threshold_pct_rise"] == 50
    assert library["output_threshold_pct_fall"] == 50
    assert library["slew_lower_threshold_pct_rise"] == 20
    assert library["slew_upper_threshold_pct_fall"] == 80
    assert library["slew_derate_from_library"] == 1
    assert kit.thresholds(written) == kit.thresholds(kit.shipped_liberty("tt"))


def test_operating_conditions_and_voltage_map(library):
    conditions = library.get_groups("operating_conditions")[0]
    assert conditions.args[0] == "tt_025C_1v80"
    assert conditions["voltage"] == pytest.approx(1.8)
    assert conditions["temperature"] == pytest.approx(25)
    levels = {str(name): float(level) for name, level in library.get_attributes("voltage_map")}
    assert levels == {"KAPWR": 1.8, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}


# ------------------------------------------------------------------------------
#  Cell and pins
# ------------------------------------------------------------------------------

def test_pg_pins(cell):
    types = {group.args[0].value: str(group["pg_type"]) for group in cell.get_groups("pg_pin")}
    assert types == {"KAPWR": "backup_power", "VGND": "primary_ground", "VNB": "pwell",
                     "VPB": "nwell", "VPWR": "primary_power"}
    assert all(group["voltage_name"] == group.args[0] for group in cell.get_groups("pg_pin"))


def test_input_pin(cell):
    a = pin(cell, "A")
    assert a["direction"] == "input"
    assert a["related_power_pin"] == "KAPWR"
    assert a["related_ground_pin"] == "VGND"
    assert a["rise_capacitance"] == pytest.approx(0.0032)
    assert a["fall_capacitance"] == pytest.approx(0.0028)
    assert a["capacitance"] == pytest.approx(0.003)
    assert a["max_transition"] == pytest.approx(0.1)


def test_output_pin_and_arc(cell):
    y = pin(cell, "Y")
    assert y["function"] == "!A"
    assert y["related_power_pin"] == "KAPWR"
    assert y["max_capacitance"] == pytest.approx(0.05)
    timing = y.get_groups("timing")[0]
    assert timing["related_pin"] == "A"
    assert timing["timing_sense"] == "negative_unate"
    assert timing["timing_type"] == "combinational"


def test_leakage_in_nanowatts(cell):
    found = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    assert found == {"!A": pytest.approx(0.25), "A": pytest.approx(2.75)}
    assert cell["cell_leakage_power"] == pytest.approx(1.5)


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("quantity", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_delay_tables_in_ns_and_pf(cell, quantity):
    group = pin(cell, "Y").get_groups("timing")[0].get_groups(quantity)[0]
    assert group.get_array("index_1").flatten() == pytest.approx([0.01, 0.1])
    assert group.get_array("index_2").flatten() == pytest.approx([0.0005, 0.005, 0.05])

    # made-up entries are (100 k + 10 i + j) ps, so 0.1 k + 0.01 i + 0.001 j ns
    expected = np.array([[OFFSETS[quantity] * 0.1 + i * 0.01 + j * 0.001 for j in range(3)] for i in range(2)])
    assert group.get_array("values") == pytest.approx(expected)


@pytest.mark.parametrize("table, quantity", [("rise_power", "rise_energy"), ("fall_power", "fall_energy")])
def test_energy_tables_in_pj(cell, table, quantity):
    power = pin(cell, "Y").get_groups("internal_power")[0]
    assert power["related_pin"] == "A"
    group = power.get_groups(table)[0]

    # made-up entries are (100 k + 10 i + j) fJ, so 1e-3 of that in pJ
    expected = np.array([[(OFFSETS[quantity] * 100 + i * 10 + j) * 1e-3 for j in range(3)] for i in range(2)])
    assert group.get_array("values") == pytest.approx(expected)
    assert group.get_array("index_2").flatten() == pytest.approx([0.0005, 0.005, 0.05])
