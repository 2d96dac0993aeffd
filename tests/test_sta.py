# ------------------------------------------------------------------------------
#  test_sta.py    OpenSTA delay calculation against the transistor run
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from iffy import cell_tree, cells, characterise, kit, netlist, sta

PS         = 1e-12
CELL       = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
LIBERTY    = Path(__file__).parent.parent / "lib" / "tt" / "iffy_lpflow_tt.lib"
GOOD       = """Library: iffy_lpflow_tt
@ slew 0.01
@ pin dut_t/Y 0.05 0.06 0.02 0.03
@ pin sink_t_n1/A 0.051 0.061 0.021 0.031
@ done
"""


def setup_of(cell, arc_name):
    spec = cells.spec(cell)
    arc = next(arc for arc in spec.arcs if arc.name == arc_name)
    threshold = kit.thresholds(kit.shipped_liberty("tt"))
    return characterise.Setup(spec, arc, kit.corner("tt"), netlist.extract(cell), None, threshold, Path("unused"))


# ------------------------------------------------------------------------------
#  Reading dcalc.tcl
# ------------------------------------------------------------------------------

def test_parse_reads_each_pin_in_seconds():
    (found,) = sta.parse(GOOD, [10 * PS], 1e-9)
    assert found["sink_t_n1/A"]["fall"] == pytest.approx(61 * PS, rel=1e-12)
    assert found["dut_t/Y"]["rise_slew"] == pytest.approx(20 * PS, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("Library", "Warning: 1654 node dropped\nLibrary"), "OpenSTA said"),
    (GOOD.replace("Library", "Error: 1398 no module\nLibrary"), "OpenSTA said"),
    (GOOD.replace("@ done\n", ""), "did not reach its end"),
    (GOOD.replace(" 0.031", ""), "is not a pin"),
    (GOOD.replace("0.031", "INF"), "not finite"),
    (GOOD.replace("0.031", "x"), "not a number"),
    (GOOD.replace("@ slew 0.01\n", ""), "is not a pin"),
])
def test_parse_fails_on_a_warning_or_a_garbled_run(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.parse(text, [10 * PS], 1e-9)


def test_parse_fails_on_a_missing_slew():
    with pytest.raises(sta.StaError, match="1 slews reported for 2 asked"):
        sta.parse(GOOD, [10 * PS, 20 * PS], 1e-9)


def test_a_missing_sink_fails():
    (found,) = sta.parse(GOOD, [10 * PS], 1e-9)
    sta.check_pins([found], ["dut_t/Y", "sink_t_n1/A"])
    with pytest.raises(sta.StaError, match="no figures of sink_t_n2/A"):
        sta.check_pins([found], ["dut_t/Y", "sink_t_n1/A", "sink_t_n2/A"])


def test_unknown_calculator_fails():
    with pytest.raises(sta.StaError, match="unknown delay calculator 'nokit'"):
        sta.run(setup_of(CELL, "A_Y"), [], LIBERTY, Path("unused"), [10 * PS], "nokit")


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def sink(found, reference=200 * PS, earliest=150 * PS, latest=250 * PS, where=("x",)):
    return sta.Sink(found, reference, earliest, latest, where)


def test_error_just_inside_and_just_past_its_limit():
    # 5 % of 200 ps is 10 ps
    assert sink(209.9 * PS).ratio == pytest.approx(0.99, rel=1e-9)
    assert sink(210.1 * PS).ratio == pytest.approx(1.01, rel=1e-9)
    # 2 ps under a 20 ps reference
    assert sink(22.02 * PS, 20 * PS, 0.0, 1.0).ratio == pytest.approx(1.01, rel=1e-9)


def test_a_sink_just_outside_its_window_counts():
    assert not sink(150 * PS).outside and not sink(250 * PS).outside
    assert sink(149.99 * PS).outside and sink(250.01 * PS).outside


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_sink_is_picked_in_either_order(order):
    found = [sink(205 * PS, where=("a",)), sink(190 * PS, where=("b",))]
    if order == "worse last":
        found.reverse()
    assert sta.worst(found).where == ("b",)
    with pytest.raises(sta.StaError, match="no sink"):
        sta.worst([])


# ------------------------------------------------------------------------------
#  OpenSTA
# ------------------------------------------------------------------------------

SUM_SCRIPT = """read_liberty {liberty}
read_verilog trees.v
link_design {top}
read_spef trees.spef
set_input_transition 0.01 [get_ports in]
report_dcalc -from dut_gate_303/A -to dut_gate_303/Y -digits 9
report_checks -unconstrained -to [get_ports y_gate_303_n13] -fields {{input_pin}} -digits 9
"""


def test_sink_arrival_is_the_cell_delay_and_the_wire_delay(tmp_path):
    setup = setup_of(CELL, "A_Y")
    cases = cell_tree.load_cases("gate", (303,))
    (found,) = sta.run(setup, cases, LIBERTY, tmp_path, [10 * PS], sta.GATED)
    arrival = found["sink_gate_303_n13/A"]["fall"]

    # a second session: report_dcalc's cell delay of A rise to Y fall and the wire delay to the sink
    script = tmp_path / "sum.tcl"
    script.write_text(SUM_SCRIPT.format(liberty=LIBERTY.resolve(), top="iffy_lpflow_clkinvkapwr_1_gate"))
    text = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True, check=True).stdout
    cell_delay = float(re.search(r"A \^ -> Y v.*?Delay = ([0-9.]+)", text, re.S)[1]) * 1e-9
    wire = float(re.search(r"^\s*([0-9.]+)\s+[0-9.]+ v sink_gate_303_n13/A", text, re.M)[1]) * 1e-9
    # the arrival is printed to 6 digits of 1 ns, so it is rounded by up to 0.5 fs; the
    # second session prints its two figures to 9 digits
    assert arrival == pytest.approx(cell_delay + wire, abs=1e-15)
    assert abs(arrival - 2 * cell_delay - wire) > 0.1 * arrival
    assert 0.0 < wire < 0.1 * cell_delay


@pytest.mark.parametrize("calculator", sta.CALCULATORS)
def test_no_calculator_reads_the_receiver_capacitance(tmp_path, calculator):
    # the committed library with every receiver piece ten times larger: OpenSTA reads it with
    # no warning, and each calculator gives the same arrivals, as it takes the single pin
    # capacitance alone; ten times the pin capacitance of the sinks moves them
    text = LIBERTY.read_text()
    assert text.count("receiver_capacitance1_rise") >= 8

    def scaled(pattern, factor):
        return re.sub(pattern, lambda match: f'{match[1]}{float(match[2]) * factor:.7g}', text)

    def receiver_tables(match):
        rows = re.sub(r"[0-9.]+(?:e-?[0-9]+)?", lambda number: f"{float(number[0]) * 10.0:.7g}", match[2])
        return f"{match[1]}{rows}"

    # every value of a pin's own tables and of its arcs' tables
    receivers = tmp_path / "receivers.lib"
    pattern = (r'(receiver_capacitance[12]_(?:rise|fall) \("iffy_\w+"\) \{\s*index_1 \("[^"]*"\);\s*'
               r'(?:index_2 \("[^"]*"\);\s*)?values \([\s\\]*")([^)]*?)(?="[\s\\]*\);)')
    receivers.write_text(re.sub(pattern, receiver_tables, text))
    assert len(re.findall(pattern, text)) == text.count("receiver_capacitance1_rise") * 4
    assert len(re.findall(r"[0-9.]+e?-?[0-9]*", receivers.read_text())) == len(re.findall(r"[0-9.]+e?-?[0-9]*", text))
    pins = tmp_path / "pins.lib"
    pins.write_text(scaled(r'((?:rise|fall)_capacitance : )([0-9.eE+-]+)', 10.0))
    setup = setup_of(CELL, "A_Y")
    cases = cell_tree.load_cases("gate", (303,))
    found = {name: sta.run(setup, cases, path, tmp_path / name, [10 * PS], calculator)[0]
             for name, path in (("committed", LIBERTY), ("receivers", receivers), ("pins", pins))}
    sink = "sink_gate_303_n13/A"
    assert found["receivers"] == found["committed"]
    assert found["pins"][sink]["fall"] > 1.2 * found["committed"][sink]["fall"]


def test_a_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run(setup_of(CELL, "A_Y"), cell_tree.load_cases("gate", (303,)), LIBERTY, tmp_path, [10 * PS],
                sta.GATED)


def test_case_analysis_holds_side_pins_and_leaves_a_latch_enable_free():
    cases = cell_tree.load_cases("gate", (301, 302))
    assert sta.case_analysis(setup_of("sky130_fd_sc_hd__lpflow_isobufsrc_4", "A_X"), cases) == \
        [("SLEEP_gate_301", 0), ("SLEEP_gate_302", 0)]
    assert sta.case_analysis(setup_of("sky130_fd_sc_hd__lpflow_inputisolatch_1", "D_Q"), cases) == []


def test_each_arc_takes_its_clocking():
    assert sta.clocking(setup_of(CELL, "A_Y")) == "0"
    assert sta.clocking(setup_of("sky130_fd_sc_hd__lpflow_inputisolatch_1", "SLEEP_B_Q")) == "1"
    assert sta.clocking(setup_of("sky130_fd_sc_hd__lpflow_inputisolatch_1", "D_Q")) == "data"
    assert sta.enable_ports(setup_of("sky130_fd_sc_hd__lpflow_inputisolatch_1", "D_Q")) == "SLEEP_B_*"
    assert sta.enable_ports(setup_of(CELL, "A_Y")) == ""


def test_latch_data_arc_through_an_open_latch_is_its_cell_delay(tmp_path):
    setup = setup_of("sky130_fd_sc_hd__lpflow_inputisolatch_1", "D_Q")
    cases = cell_tree.load_cases("gate", (301,))
    (found,) = sta.run(setup, cases, LIBERTY, tmp_path, [10 * PS], sta.GATED)

    # report_dcalc's D to Q delays of the same session, rise then fall
    text = (tmp_path / f"{sta.GATED}.log").read_text()
    rise = float(re.search(r"D \^ -> Q \^.*?Delay = ([0-9.]+)", text, re.S)[1]) * 1e-9
    fall = float(re.search(r"D v -> Q v.*?Delay = ([0-9.]+)", text, re.S)[1]) * 1e-9
    assert rise != pytest.approx(fall, rel=0.05)
    assert found["dut_gate_301/Q"]["rise"] == pytest.approx(rise, abs=0.02 * PS)
    assert found["dut_gate_301/Q"]["fall"] == pytest.approx(fall, abs=0.02 * PS)
    assert found["sink_gate_301_n2/A"]["fall"] > found["dut_gate_301/Q"]["fall"]
