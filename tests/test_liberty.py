# ------------------------------------------------------------------------------
#  test_liberty.py    Liberty writer read back with liberty-parser, sta and ABC
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from iffy import cells, characterise, constraint, kit, liberty

ROOT = Path(__file__).resolve().parent.parent
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
KAPWR_SUPPLIES = ("KAPWR", "VGND", "VNB", "VPB", "VPWR")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SLEWS = [0.01e-9, 0.1e-9]
LOADS = [0.5e-15, 5e-15, 50e-15]
CONSTRAINT_SLEWS = [0.01e-9, 0.12e-9, 1.5e-9]
OFFSETS = {"cell_rise": 1, "cell_fall": 2, "rise_transition": 3, "fall_transition": 4,
           "rise_energy": 5, "fall_energy": 6}


def value(quantity, i, j, cell=0):
    """A distinct made-up entry: ps for times, fJ for energies."""
    return (OFFSETS[quantity] * 100 + i * 10 + j + cell * 1000) * (1e-15 if quantity.endswith("energy") else 1e-12)


def arc_receivers(cell=0):
    """Made-up receiver pieces in fF by slew and load: 1.i j (rise) and 2.i j (fall) for
    piece 1, and 0.1 fF more for piece 2, plus the cell's own share."""
    grid = np.array([[0.1 * i + 0.01 * j for j in range(len(LOADS))] for i in range(len(SLEWS))]) + 0.001 * cell
    return {"rise": ((1.0 + grid) * 1e-15, (1.1 + grid) * 1e-15), "fall": ((2.0 + grid) * 1e-15, (2.1 + grid) * 1e-15)}


def arc_result(arc, cell=0):
    rows = {(s, l): {quantity: value(quantity, i, j, cell) for quantity in OFFSETS}
            for i, s in enumerate(SLEWS) for j, l in enumerate(LOADS)}
    result = characteriser_result(arc, rows)
    result.receivers = arc_receivers(cell)
    return result


def characteriser_result(arc, rows):
    return characterise.ArcResult(arc, SLEWS, LOADS, rows)


def constraint_tables():
    """Made-up signed values in ps: setup 100 + 10 i + j, hold -(200 + 10 i + j), pulse 300 + 10 i."""
    grid = np.array([[10 * i + j for j in range(3)] for i in range(3)], dtype=float)
    tables = []
    for edge, shift in (("rise", 0), ("fall", 50)):
        tables.append(constraint.ConstraintTable("setup_falling", "D", "SLEEP_B", edge, CONSTRAINT_SLEWS,
                                                 CONSTRAINT_SLEWS, (100 + shift + grid) * 1e-12))
        tables.append(constraint.ConstraintTable("hold_falling", "D", "SLEEP_B", edge, CONSTRAINT_SLEWS,
                                                 CONSTRAINT_SLEWS, -(200 + shift + grid) * 1e-12))
    tables.append(constraint.ConstraintTable("min_pulse_width", "SLEEP_B", "SLEEP_B", "rise", CONSTRAINT_SLEWS,
                                             [], np.array([300.0, 310.0, 320.0]) * 1e-12))
    return tables


RECEIVER_SLEWS = (10e-12, 100e-12, 1.5e-9)


def receiver(*pins, base=2.0e-15):
    """Receiver pieces at three slews that differ for every pin, edge, piece and slew."""
    def grow(value):
        return tuple(value + step * 1e-17 for step in (0, 3, 7))

    return {pin: {"rise": (RECEIVER_SLEWS, grow(base + k * 1e-16), grow(base + 1e-15 + k * 1e-16)),
                  "fall": (RECEIVER_SLEWS, grow(base - 2e-16 + k * 1e-16), grow(base + 8e-16 + k * 1e-16))}
            for k, pin in enumerate(pins)}


def library_data():
    clkinv, isobuf, latch = cells.spec(CLKINV), cells.spec(ISOBUF), cells.spec(LATCH)
    return [
        liberty.CellData(clkinv, KAPWR_SUPPLIES, 3.7536, {"A": 3.2e-15}, {"A": 2.8e-15},
                         {(("A", 0),): 0.25e-9, (("A", 1),): 2.75e-9}, [arc_result(clkinv.arcs[0])],
                         receiver_capacitance=receiver("A")),
        liberty.CellData(isobuf, SUPPLIES, 13.7632, {"A": 2.4e-15, "SLEEP": 9.1e-15}, {"A": 2.2e-15, "SLEEP": 8.3e-15},
                         {pairs: 1e-9 for pairs, _ in characterise.leakage_states(isobuf)},
                         [arc_result(arc, 1 + index) for index, arc in enumerate(isobuf.arcs)],
                         receiver_capacitance=receiver("A", "SLEEP", base=2.2e-15)),
        liberty.CellData(latch, SUPPLIES, 13.7632, {"D": 1.7e-15, "SLEEP_B": 1.7e-15},
                         {"D": 1.6e-15, "SLEEP_B": 1.6e-15},
                         {pairs: 2e-9 for pairs, _ in characterise.leakage_states(latch)},
                         [arc_result(arc, 3 + index) for index, arc in enumerate(latch.arcs)], constraint_tables(),
                         receiver_capacitance=receiver("D", "SLEEP_B", base=1.5e-15)),
    ]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "iffy_lpflow_tt.lib"
    liberty.write(path, kit.corner("tt"), kit.thresholds(kit.shipped_liberty("tt")), library_data(), "pytest")
    return path


@pytest.fixture(scope="module")
def library(written):
    return parse_liberty(written.read_text())


def cell(library, name):
    return next(group for group in library.get_groups("cell") if group.args[0] == name)


def pin(group, name):
    return next(item for item in group.get_groups("pin") if item.args[0] == name)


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


def test_defaults_for_downstream_tools(library):
    assert library["in_place_swap_mode"] == "match_footprint"
    assert library["default_max_transition"] == pytest.approx(0.1)
    for key in ("default_cell_leakage_power", "default_inout_pin_cap", "default_input_pin_cap",
                "default_output_pin_cap", "default_leakage_power_density"):
        assert library[key] == 0
    assert library["default_fanout_load"] == 1


def test_operating_conditions_and_voltage_map(library):
    conditions = library.get_groups("operating_conditions")[0]
    assert conditions.args[0] == "tt_025C_1v80"
    assert conditions["voltage"] == pytest.approx(1.8)
    assert conditions["temperature"] == pytest.approx(25)
    levels = {str(name): float(level) for name, level in library.get_attributes("voltage_map")}
    assert levels == {"KAPWR": 1.8, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}


def test_every_template_carries_its_indices(library):
    templates = {group.args[0].value: group for group in library.get_groups("lu_table_template")}
    templates.update({group.args[0].value: group for group in library.get_groups("power_lut_template")})
    assert set(templates) == {"iffy_delay_2x3", "iffy_energy_2x3", "iffy_constraint_3x3", "iffy_pulse_3",
                              "iffy_receiver_3"}
    for name, group in templates.items():
        sizes = [int(size) for size in re.findall(r"\d+", name.rsplit("_", 1)[1])]
        for number, size in enumerate(sizes, 1):
            assert group.get_array(f"index_{number}").flatten() == pytest.approx(range(1, size + 1)), name
    assert templates["iffy_constraint_3x3"]["variable_1"] == "related_pin_transition"
    assert templates["iffy_constraint_3x3"]["variable_2"] == "constrained_pin_transition"
    assert templates["iffy_pulse_3"]["variable_1"] == "related_pin_transition"


def test_number_refuses_values_that_are_not_finite():
    assert liberty.number(1.5) == "1.5"
    for bad in (float("nan"), float("inf"), -float("inf")):
        with pytest.raises(liberty.LibertyError, match="not a finite number"):
            liberty.number(bad)


def test_a_table_entry_that_is_not_finite_stops_the_write(tmp_path):
    data = library_data()
    data[0].arcs[0].rows[(SLEWS[1], LOADS[2])]["fall_energy"] = float("nan")
    with pytest.raises(liberty.LibertyError, match="nan is not a finite number"):
        liberty.write(tmp_path / "bad.lib", kit.corner("tt"), kit.thresholds(kit.shipped_liberty("tt")), data, "pytest")


# ------------------------------------------------------------------------------
#  Cells and pins
# ------------------------------------------------------------------------------

def test_pg_pins_follow_each_cell(library):
    kinds = {"KAPWR": "backup_power", "VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    for name, supplies in ((CLKINV, KAPWR_SUPPLIES), (ISOBUF, SUPPLIES), (LATCH, SUPPLIES)):
        types = {group.args[0].value: str(group["pg_type"]) for group in cell(library, name).get_groups("pg_pin")}
        assert types == {port: kinds[port] for port in supplies}


@pytest.mark.parametrize("name, power", [(CLKINV, "KAPWR"), (ISOBUF, "VPWR"), (LATCH, "VPWR")])
def test_related_power_pin_is_kapwr_only_where_the_cell_has_it(library, name, power):
    group = cell(library, name)
    for item in group.get_groups("pin"):
        assert item["related_power_pin"] == power
        assert item["related_ground_pin"] == "VGND"
    output = pin(group, cells.spec(name).output)
    assert output["power_down_function"] == f"!{power}+VGND"
    assert (group["always_on"] == "true") is (power == "KAPWR")


def test_footprints(library):
    assert cell(library, CLKINV)["cell_footprint"] == "sky130_fd_sc_hd__lpflow_clkinvkapwr"
    assert cell(library, ISOBUF)["cell_footprint"] == "sky130_fd_sc_hd__lpflow_isobufsrc"
    assert cells.CellSpec("sky130_fd_sc_hd__probe", (), "Y", "", ()).footprint == "sky130_fd_sc_hd__probe"


def test_input_pin(library):
    a = pin(cell(library, CLKINV), "A")
    assert a["direction"] == "input"
    assert a["rise_capacitance"] == pytest.approx(0.0032)
    assert a["fall_capacitance"] == pytest.approx(0.0028)
    assert a["capacitance"] == pytest.approx(0.003)
    assert a["max_transition"] == pytest.approx(0.1)


def test_isolation_cell_attributes(library):
    group = cell(library, ISOBUF)
    assert group["is_isolation_cell"] == "true"
    assert pin(group, "A")["isolation_cell_data_pin"] == "true"
    assert pin(group, "SLEEP")["isolation_cell_enable_pin"] == "true"
    assert pin(group, "A")["isolation_cell_enable_pin"] is None
    assert cell(library, CLKINV)["is_isolation_cell"] is None


def test_output_pin_and_arcs(library):
    x = pin(cell(library, ISOBUF), "X")
    assert x["function"] == "A&!SLEEP"
    assert x["max_capacitance"] == pytest.approx(0.05)

    # greatest transition of the two arcs: fall_transition of the second, 400 + 10 + 2 + 2000 ps
    assert x["max_transition"] == pytest.approx(2.412)
    found = {(group["related_pin"], group["timing_sense"], group["when"]) for group in x.get_groups("timing")}
    assert found == {("A", "positive_unate", "!SLEEP"), ("SLEEP", "negative_unate", "A")}
    for group in x.get_groups("timing"):
        assert group["timing_type"] == "combinational"
        assert group["sdf_cond"] == group["when"]


def test_leakage_in_nanowatts(library):
    found = {group["when"].value: group["value"] for group in cell(library, CLKINV).get_groups("leakage_power")}
    assert found == {"!A": pytest.approx(0.25), "A": pytest.approx(2.75)}
    assert cell(library, CLKINV)["cell_leakage_power"] == pytest.approx(1.5)


# ------------------------------------------------------------------------------
#  Latch
# ------------------------------------------------------------------------------

def test_latch_group_and_arcs(library):
    group = cell(library, LATCH)
    latch = group.get_groups("latch")[0]
    assert [arg.value for arg in latch.args] == ["IQ", "IQ_N"]
    assert latch["data_in"] == "D"
    assert latch["enable"] == "SLEEP_B"
    q = pin(group, "Q")
    assert q["function"] == "IQ"
    found = {(item["related_pin"], item["timing_sense"], item["timing_type"], item["when"])
             for item in q.get_groups("timing")}
    assert found == {("D", "positive_unate", "combinational", "SLEEP_B"),
                     ("SLEEP_B", "non_unate", "rising_edge", None)}
    assert pin(group, "SLEEP_B")["clock"] == "true"
    states = {item["when"].value for item in group.get_groups("leakage_power")}
    assert states == {"!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B&!Q", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q",
                      "D&SLEEP_B&Q"}


@pytest.mark.parametrize("timing_type, edge, base", [
    ("setup_falling", "rise", 100), ("setup_falling", "fall", 150),
    ("hold_falling", "rise", -200), ("hold_falling", "fall", -250),
])
def test_setup_and_hold_tables_in_ns(library, timing_type, edge, base):
    d = pin(cell(library, LATCH), "D")
    group = next(item for item in d.get_groups("timing") if item["timing_type"] == timing_type)
    assert group["related_pin"] == "SLEEP_B"
    table = group.get_groups(f"{edge}_constraint")[0]
    assert table.args[0] == "iffy_constraint_3x3"
    assert table.get_array("index_1").flatten() == pytest.approx([0.01, 0.12, 1.5])
    assert table.get_array("index_2").flatten() == pytest.approx([0.01, 0.12, 1.5])
    sign = 1 if base > 0 else -1
    expected = np.array([[(base + sign * (10 * i + j)) * 1e-3 for j in range(3)] for i in range(3)])
    assert table.get_array("values") == pytest.approx(expected)


def test_min_pulse_width_table(library):
    group = pin(cell(library, LATCH), "SLEEP_B").get_groups("timing")[0]
    assert group["timing_type"] == "min_pulse_width"
    assert group["related_pin"] == "SLEEP_B"
    table = group.get_groups("rise_constraint")[0]
    assert table.args[0] == "iffy_pulse_3"
    assert table.get_array("values").flatten() == pytest.approx([0.3, 0.31, 0.32])


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("quantity", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_delay_tables_in_ns_and_pf(library, quantity):
    group = pin(cell(library, CLKINV), "Y").get_groups("timing")[0].get_groups(quantity)[0]
    assert group.get_array("index_1").flatten() == pytest.approx([0.01, 0.1])
    assert group.get_array("index_2").flatten() == pytest.approx([0.0005, 0.005, 0.05])

    # made-up entries are (100 k + 10 i + j) ps, so 0.1 k + 0.01 i + 0.001 j ns
    expected = np.array([[OFFSETS[quantity] * 0.1 + i * 0.01 + j * 0.001 for j in range(3)] for i in range(2)])
    assert group.get_array("values") == pytest.approx(expected)


@pytest.mark.parametrize("table, quantity", [("rise_power", "rise_energy"), ("fall_power", "fall_energy")])
def test_energy_tables_in_pj(library, table, quantity):
    power = pin(cell(library, CLKINV), "Y").get_groups("internal_power")[0]
    assert power["related_pin"] == "A"
    group = power.get_groups(table)[0]

    # made-up entries are (100 k + 10 i + j) fJ, so 1e-3 of that in pJ
    expected = np.array([[(OFFSETS[quantity] * 100 + i * 10 + j) * 1e-3 for j in range(3)] for i in range(2)])
    assert group.get_array("values") == pytest.approx(expected)
    assert group.get_array("index_2").flatten() == pytest.approx([0.0005, 0.005, 0.05])


def test_table_rows_continue_with_a_comma_but_the_last(written):
    text = written.read_text()
    block = text[text.index('cell_rise ("iffy_delay_2x3")'):]
    block = block[block.index("values ("):]
    block = block[:block.index(");")]
    rows = [line.strip() for line in block.splitlines() if line.strip().startswith('"')]
    assert rows == ['"0.1, 0.101, 0.102", \\', '"0.11, 0.111, 0.112" \\']


# ------------------------------------------------------------------------------
#  Downstream readers
# ------------------------------------------------------------------------------

def committed_and_written(written):
    return [written] + sorted((ROOT / "lib").glob("*/*.lib"))


def test_sta_reads_every_written_library_without_a_warning(written, tmp_path):
    assert shutil.which("sta"), "sta not found on PATH"
    for path in committed_and_written(written):
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nputs \"read {path.name}\"\nexit\n")
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                             text=True, stdin=subprocess.DEVNULL)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert f"read {path.name}" in output, output
        assert not re.search(r"warning|error", output, re.IGNORECASE), output


def test_abc_reads_every_written_library_without_a_crash(written):
    assert shutil.which("yosys-abc"), "yosys-abc not found on PATH"
    for path in committed_and_written(written):
        run = subprocess.run(["yosys-abc", "-c", f"read_lib -v {path}"], capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
        output = run.stdout + run.stderr
        assert run.returncode == 0, f"{path}: exit {run.returncode}\n{output}"
        assert not re.search(r"warning|error|segmentation", output, re.IGNORECASE), output


# ------------------------------------------------------------------------------
#  Receiver capacitance
# ------------------------------------------------------------------------------

def test_receiver_pieces_are_written_in_pf_by_piece_edge_and_slew(written, library):
    # isobufsrc_4 pin SLEEP is its second pin: 2.3 fF and 3.3 fF rising, 2.1 and 3.1 fF falling at 10 ps
    found = kit.receiver_capacitance(written, ISOBUF, "SLEEP")
    assert found["rise"][0] == pytest.approx(RECEIVER_SLEWS)
    assert found["rise"][1:] == (pytest.approx((2.3e-15, 2.33e-15, 2.37e-15)), pytest.approx((3.3e-15, 3.33e-15, 3.37e-15)))
    assert found["fall"][1:] == (pytest.approx((2.1e-15, 2.13e-15, 2.17e-15)), pytest.approx((3.1e-15, 3.13e-15, 3.17e-15)))
    assert kit.receiver_capacitance(written, CLKINV, "A")["fall"][1] == pytest.approx((1.8e-15, 1.83e-15, 1.87e-15))

    # one template of the slew count, on the input's own transition
    (template,) = [group for group in library.get_groups("lu_table_template") if group.args[0] == "iffy_receiver_3"]
    assert template["variable_1"] == "input_net_transition"
    table = pin(cell(library, ISOBUF), "SLEEP").get_groups("receiver_capacitance")[0].get_groups(
        "receiver_capacitance2_fall")[0]
    assert table.args[0] == "iffy_receiver_3"
    assert [float(value) for value in table.get_array("index_1").flatten()] == pytest.approx((0.01, 0.1, 1.5))


@pytest.mark.parametrize("pieces, message", [
    ({}, "has no receiver capacitance"),
    ({"A": {"rise": ((1e-11, 1e-10), (1e-15, 2e-15), (1e-15, 2e-15))}}, "no two receiver pieces for fall"),
    ({"A": {"rise": ((1e-11, 1e-10), (1e-15, 2e-15), (1e-15, 2e-15)),
            "fall": ((1e-11, 1e-10), (1e-15, 2e-15), (1e-15, 0.0))}}, "receiver_capacitance2_fall 0.0 is not positive"),
    ({"A": {"rise": ((1e-11, 1e-10), (1e-15, 2e-15), (1e-15, 2e-15)),
            "fall": ((1e-11, 1e-10), (math.nan, 2e-15), (1e-15, 2e-15))}}, "receiver_capacitance1_fall nan is not positive"),
    ({"A": {"rise": ((1e-11, 1e-10), (1e-15, 2e-15), (1e-15,)),
            "fall": ((1e-11, 1e-10), (1e-15, 2e-15), (1e-15, 2e-15))}}, "receiver_capacitance2_rise holds 1 values for 2"),
    ({"A": {"rise": ((1e-10, 1e-11), (1e-15, 2e-15), (1e-15, 2e-15)),
            "fall": ((1e-11, 1e-10), (1e-15, 2e-15), (1e-15, 2e-15))}}, "not two or more increasing times"),
    ({"A": {"rise": ((1e-11,), (1e-15,), (1e-15,)),
            "fall": ((1e-11, 1e-10), (1e-15, 2e-15), (1e-15, 2e-15))}}, "not two or more increasing times"),
])
def test_a_missing_or_garbled_receiver_fails_the_writer(tmp_path, pieces, message):
    data = library_data()[0]
    data.receiver_capacitance = pieces
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write(tmp_path / "x.lib", kit.corner("tt"), kit.thresholds(kit.shipped_liberty("tt")), [data], "pytest")


RECEIVER_1_RISE = r'(receiver_capacitance1_rise \("iffy_receiver_3"\) \{\s*index_1 \(")'


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("receiver_capacitance2_fall", "receiver_capacitance3_fall"),
     "0 receiver_capacitance2_fall groups"),
    (lambda text: text.replace("receiver_capacitance () {", "receiver_capacitance_x () {"),
     "0 receiver_capacitance groups"),
    (lambda text: re.sub(RECEIVER_1_RISE + r'([^"]*"\);\s*values \(")[^,]*', r"\1\2-0.002", text),
     "receiver_capacitance1_rise is not positive on increasing indices"),
    (lambda text: re.sub(RECEIVER_1_RISE + r'([^"]*"\);\s*values \(")[^,]*', r"\1\2x", text),
     "no indices and values that read as numbers"),
    (lambda text: re.sub(RECEIVER_1_RISE + r'[^,]*', r"\g<1>0.2", text),
     "receiver_capacitance1_rise is not positive on increasing indices"),
    (lambda text: re.sub(RECEIVER_1_RISE.replace("1_rise", "2_rise") + r'[^,]*', r"\g<1>0.005", text),
     "receiver pieces of rise lie on unlike indices"),
    (lambda text: re.sub(RECEIVER_1_RISE.replace("1_rise", "2_fall") + r'([^"]*"\);\s*values \("[^,]*),[^,]*',
                         r"\1\2", text),
     "receiver_capacitance2_fall holds 2 values on 3 slews"),
])
def test_a_missing_or_garbled_receiver_fails_the_reader(written, tmp_path, garble, message):
    path = tmp_path / "garbled.lib"
    path.write_text(garble(written.read_text()))
    with pytest.raises(kit.KitError, match=message):
        kit.receiver_capacitance(path, CLKINV, "A")


def test_arc_receiver_pieces_are_written_in_pf_by_slew_and_load(written):
    # the second arc of isobufsrc_4 is cell 2 of library_data, with 0.002 fF of its own
    arc = cells.spec(ISOBUF).arcs[1]
    found = kit.arc_receiver_capacitance(written, ISOBUF, arc.related, arc.output)
    assert found["rise"][:2] == (pytest.approx(SLEWS), pytest.approx(LOADS))
    expected = arc_receivers(2)
    for edge in ("rise", "fall"):
        for piece in (0, 1):
            assert np.allclose(found[edge][2 + piece], expected[edge][piece], rtol=1e-6, atol=0.0), (edge, piece)
    # slew down the rows and load along them: 1.102 fF at the second slew and first load
    assert found["rise"][2][1][0] == pytest.approx(1.102e-15)


ARC_RECEIVER = (r'(timing \(\) \{\s*related_pin : "A";(?:(?!timing \(\)).)*?receiver_capacitance2_fall '
                r'\("iffy_delay_2x3"\) \{\s*index_1 \("[^"]*"\);\s*index_2 \("[^"]*"\);\s*values \( \\\s*")')


@pytest.mark.parametrize("garble, message", [
    (lambda text: re.sub(ARC_RECEIVER + r'[^,]*', r"\g<1>-0.001", text, flags=re.S),
     "arc A to Y receiver_capacitance2_fall is not positive on increasing indices"),
    (lambda text: re.sub(ARC_RECEIVER + r'[^,]*,', r"\1", text, flags=re.S),
     "arc A to Y receiver_capacitance2_fall has no indices and values that read as numbers"),
    (lambda text: text.replace('related_pin : "A";', 'related_pin : "B";'), "0 timing groups from A to Y"),
])
def test_a_garbled_arc_receiver_fails_the_reader(written, tmp_path, garble, message):
    path = tmp_path / "garbled.lib"
    text = garble(written.read_text())
    assert text != written.read_text()
    path.write_text(text)
    with pytest.raises(kit.KitError, match=message):
        kit.arc_receiver_capacitance(path, CLKINV, "A", "Y")


@pytest.mark.parametrize("receivers, message", [
    ({}, "A_Y has no two receiver pieces for rise"),
    ({"rise": (np.ones((2, 3)) * 1e-15, np.ones((2, 3)) * 1e-15), "fall": (np.ones((2, 3)) * 1e-15,)},
     "A_Y has no two receiver pieces for fall"),
    ({"rise": (np.ones((2, 3)) * 1e-15, np.ones((3, 2)) * 1e-15), "fall": (np.ones((2, 3)) * 1e-15,) * 2},
     r"receiver_capacitance2_rise is \(3, 2\), not 2 by 3"),
    ({"rise": (np.ones((2, 3)) * 1e-15,) * 2, "fall": (np.ones((2, 3)) * 1e-15, np.zeros((2, 3)))},
     "receiver_capacitance2_fall holds a value that is not positive"),
])
def test_a_missing_or_garbled_arc_receiver_fails_the_writer(tmp_path, receivers, message):
    data = library_data()[0]
    data.arcs[0].receivers = receivers
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write(tmp_path / "x.lib", kit.corner("tt"), kit.thresholds(kit.shipped_liberty("tt")), [data], "pytest")
