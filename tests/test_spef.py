# ------------------------------------------------------------------------------
#  test_spef.py    SPEF of cells driving RC trees, and OpenSTA reading it
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from iffy import cell_tree, netlist, spef, tree

ROOT        = Path(__file__).parent.parent
CASES       = ROOT / tree.DEFAULT_FOLDER
CELL        = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
CORNERS     = ("tt", "ss", "ff")
STA_VERSION = "3.1.0"
STA_TIMEOUT = 120

# three nodes: root R1 n1, then n1 R2 n2 and n1 R3 n3, the sinks at n2 and n3
THREE_NODES = """\
* iffy tree --set fit --seed 1 --nodes 3 --sinks 2
* sink n2 sky130_fd_sc_hd__inv_1
* sink n3 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_fit_1 root n2 n3
R1 root n1 100
C1 n1 0 1.5f
R2 n1 n2 250.5
C2 n2 0 2.25f
R3 n1 n3 40
C3 n3 0 0.125f
.ends
"""


def three_nodes(folder):
    path = folder / "three.sp"
    path.write_text(THREE_NODES)
    return cell_tree.Case("three", path, tree.read(path))


# ------------------------------------------------------------------------------
#  Writer and reader
# ------------------------------------------------------------------------------

def test_three_node_tree_names_values_and_total(tmp_path):
    case = three_nodes(tmp_path)
    text = spef.spef(CELL, [case], "fit")
    lines = text.splitlines()
    start = lines.index("*D_NET three 3.875")
    assert lines[start:] == [
        "*D_NET three 3.875", "",
        "*CONN",
        f"*I dut_three:Y O *D {CELL}",
        "*I sink_three_n2:A I *D sky130_fd_sc_hd__inv_1",
        "*I sink_three_n3:A I *D sky130_fd_sc_hd__inv_4", "",
        "*CAP",
        "1 three:1 1.5",
        "2 sink_three_n2:A 2.25",
        "3 sink_three_n3:A 0.125", "",
        "*RES",
        "1 dut_three:Y three:1 100",
        "2 three:1 sink_three_n2:A 250.5",
        "3 three:1 sink_three_n3:A 40",
        "*END",
    ]
    for line in ("*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF",
                 "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", f'*PROGRAM "{spef.PROGRAM}"'):
        assert line in lines

    net = spef.read(text)["three"]
    names = spef.node_names(case, "Y")
    assert math.isclose(net.total, 3.875e-15, rel_tol=1e-12)
    assert net.capacitance.keys() == {names[node] for node in ("n1", "n2", "n3")}
    for node in ("n1", "n2", "n3"):
        assert math.isclose(net.capacitance[names[node]], case.graph.nodes[node]["capacitance"], rel_tol=1e-12)
    assert [(first, second) for first, second, _ in net.resistors] == [(names[a], names[b])
                                                                       for a, b in case.graph.edges]
    for (_, _, value), (_, _, data) in zip(net.resistors, case.graph.edges(data=True)):
        assert math.isclose(value, data["resistance"], rel_tol=1e-12)


def test_inner_node_not_named_nK_is_numbered_after_the_largest_K(tmp_path):
    path = tmp_path / "mid.sp"
    path.write_text("* sink n2 sky130_fd_sc_hd__inv_1\n.subckt iffy_tree_fit_1 root n2\n"
                    "R1 root mid 10\nC1 mid 0 1f\nR2 mid n7 10\nC2 n7 0 1f\nR3 n7 n2 10\nC3 n2 0 1f\n.ends\n")
    case = cell_tree.Case("mid", path, tree.read(path))
    assert spef.node_names(case, "Y") == {"root": "dut_mid:Y", "mid": "mid:8", "n7": "mid:7", "n2": "sink_mid_n2:A"}


def test_verilog_puts_related_pin_on_in_and_side_pin_on_own_port(tmp_path):
    text = spef.verilog("lpflow_isobufsrc_4", [three_nodes(tmp_path)], "fit")
    assert "module iffy_lpflow_isobufsrc_4_fit (" in text
    assert ("  sky130_fd_sc_hd__lpflow_isobufsrc_4 dut_three (.A(in), .SLEEP(SLEEP_three), .X(three));"
            in text.splitlines())
    assert "  sky130_fd_sc_hd__inv_4 sink_three_n3 (.A(three), .Y(y_three_n3));" in text.splitlines()
    assert "VPWR" not in text and "VGND" not in text


def test_every_case_value_comes_back_from_written_spef(tmp_path):
    for set_name in spef.SETS:
        cases = cell_tree.load_cases(set_name, folder=CASES)
        nets = spef.read(spef.spef(CELL, cases, set_name))
        assert list(nets) == [case.name for case in cases]
        for case in cases:
            names = spef.node_names(case, "Y")
            got = nets[case.name].capacitance
            assert all(got[names[node]] == pytest.approx(data["capacitance"], rel=1e-12)
                       for node, data in case.graph.nodes(data=True) if node != tree.ROOT)


# ------------------------------------------------------------------------------
#  Garbled input
# ------------------------------------------------------------------------------

# each fault: the line replaced, its replacement, the line the message must name and a
# piece of the message
FAULTS = {
    "unknown_section":   ("*RES", "*INDUC", "*INDUC", "unknown section *INDUC"),
    "unparsed_line":     ("1 three:1 1.5", "1 three:1", "1 three:1", "does not parse"),
    "unknown_node":      ("3 three:1 sink_three_n3:A 40", "3 three:1 three:9 40", "3 three:1 three:9 40",
                          "unknown node three:9"),
    "missing_end":       ("*END", "", "*D_NET three 3.875", "missing *END"),
    "wrong_total":       ("*D_NET three 3.875", "*D_NET three 3.9", "*D_NET three 3.9", "sum to 3.875 fF"),
    "other_unit":        ("*C_UNIT 1 FF", "*C_UNIT 1 PF", "*C_UNIT 1 PF", "*C_UNIT 1 PF"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_garbled_spef_fails_naming_line_and_fault(tmp_path, fault):
    old, new, at, message = FAULTS[fault]
    lines = spef.spef(CELL, [three_nodes(tmp_path)], "fit").splitlines()
    lines[lines.index(old)] = new
    with pytest.raises(spef.SpefError) as error:
        spef.read("\n".join(lines) + "\n")
    assert str(error.value).startswith(f"line {lines.index(at) + 1}: ")
    assert message in str(error.value)


def test_missing_spef_file_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="no such SPEF file"):
        spef.read(tmp_path / "none.spef")


# ------------------------------------------------------------------------------
#  OpenSTA
# ------------------------------------------------------------------------------

def unannotated(cell, cases):
    """Drivers that carry no tree: the input ports and every sink inverter's output."""
    _, others, _ = spef.pins(cell)
    return ({"in"} | {f"{pin}_{case.name}" for case in cases for pin in others}
            | {f"{spef.sink_name(case, node)}/Y" for case in cases for node, _ in case.sinks})


def sta_reports(script):
    """Each design's unannotated drivers and partly annotated count, by module."""
    found, module = {}, None
    for line in script.splitlines():
        if line.startswith("design "):
            module = line.split()[1]
            found[module] = {"unannotated": set(), "partial": None}
        elif match := re.fullmatch(r"Found (\d+) partially unannotated drivers\.", line):
            found[module]["partial"] = int(match.group(1))
        elif line.startswith(" "):
            found[module]["unannotated"].add(line.strip())
    return found


def test_opensta_annotates_every_tree_net_of_every_spef_at_every_corner(tmp_path, capsys):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    version = subprocess.run([sta, "-version"], capture_output=True, text=True, timeout=STA_TIMEOUT)
    assert version.stdout.strip() == STA_VERSION

    assert spef.main(["--cases", str(CASES), "--out", str(tmp_path / "spef")]) == 0
    cases = {set_name: cell_tree.load_cases(set_name, folder=CASES) for set_name in spef.SETS}
    written = sorted(Path(line) for line in capsys.readouterr().out.split() if line.endswith(".spef"))
    designs = {}
    for path in written:
        cell = netlist.full_name(path.parent.name)
        expected = unannotated(cell, cases[path.stem])
        designs[spef.module_name(cell, path.stem)] = (path, path.with_suffix(".v"), expected)
    assert len(designs) == 8 * len(spef.SETS)

    # one sta a corner, linking each design in turn before its own SPEF is read
    def run(corner):
        lines = [f"read_liberty {ROOT / 'lib' / corner / f'iffy_lpflow_{corner}.lib'}"]
        for module, (parasitics, verilog, _) in designs.items():
            lines += [f'puts "design {module}"', f"read_verilog {verilog}", f"link_design {module}",
                      f"read_spef {parasitics}", "report_parasitic_annotation -report_unannotated"]
        script = tmp_path / f"{corner}.tcl"
        script.write_text("\n".join(lines) + "\n")
        return subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=STA_TIMEOUT)

    with ThreadPoolExecutor(len(CORNERS)) as executor:
        results = dict(zip(CORNERS, executor.map(run, CORNERS)))
    for corner, result in results.items():
        output = result.stdout + result.stderr
        assert result.returncode == 0, output
        assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
        reports = sta_reports(result.stdout)
        assert reports.keys() == designs.keys()
        for module, (_, _, expected) in designs.items():
            assert reports[module]["partial"] == 0, (corner, module)
            assert reports[module]["unannotated"] == expected, (corner, module)
