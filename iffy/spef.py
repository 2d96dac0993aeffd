# ------------------------------------------------------------------------------
#  spef.py    SPEF and Verilog of cells driving RC trees
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from iffy import cell_tree, cells, kit, netlist, tree

SETS            = ("fit", "gate", "unseen")
DEFAULT_FOLDER  = Path("build/spef")
PROGRAM         = "python -m iffy spef"
# The date is left empty, so the same cases always give the same file. The
# version is that of the file's layout.
DATE            = ""
VERSION         = "1.0"
UNITS           = {
    "*T_UNIT": ("1", "NS"),
    "*C_UNIT": ("1", "FF"),
    "*R_UNIT": ("1", "OHM"),
    "*L_UNIT": ("1", "HENRY"),
}
HEADER_KEYS     = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
                   "*DELIMITER", "*BUS_DELIMITER", *UNITS)
FF              = 1e-15
DIGITS          = 12
# Totals are written from the same values as the *CAP lines, so only the
# printing of twelve digits can part them.
TOTAL_TOLERANCE = 1e-9
NODE_INDEX      = re.compile(r"n(0|[1-9]\d*)")


class SpefError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Names
# ------------------------------------------------------------------------------

def short_name(cell):
    return netlist.full_name(cell).removeprefix(netlist.PREFIX)


def module_name(cell, set_name):
    return f"iffy_{short_name(cell)}_{set_name}"


def dut_name(case):
    return f"dut_{case.name}"


def sink_name(case, node):
    return f"sink_{case.name}_{node}"


def pins(cell, related=None):
    """The cell's related input, its other inputs and its output, from its netlist."""
    spec = cells.spec(netlist.full_name(cell))
    signals = netlist.extract(spec.name).signals
    related = related or spec.arcs[0].related
    if spec.output not in signals or related not in signals:
        raise SpefError(f"{spec.name}: pins {related} and {spec.output} are not both in its netlist")
    others = [pin for pin in signals if pin not in (related, spec.output)]
    return related, others, spec.output


def node_names(case, output):
    """SPEF name of every tree node: the driver pin at the root, the sink pin at each sink,
    and NET:INDEX elsewhere. OpenSTA leaves out an inner node named any other way (its
    warning 1654) and the net is then partly annotated. A node nK keeps K, and any other
    is numbered after the largest K."""
    graph = case.graph
    names = {tree.ROOT: f"{dut_name(case)}:{output}"}
    for node, _ in graph.graph["sinks"]:
        names[node] = f"{sink_name(case, node)}:A"
    inner = [node for node in graph.nodes if node not in names]
    taken = [int(match.group(1)) for node in inner if (match := NODE_INDEX.fullmatch(node))]
    following = max(taken, default=0) + 1
    for node in inner:
        match = NODE_INDEX.fullmatch(node)
        if match:
            names[node] = f"{case.name}:{int(match.group(1))}"
        else:
            names[node] = f"{case.name}:{following}"
            following += 1
    return names


def number(value):
    return f"{value:.{DIGITS}g}"


# ------------------------------------------------------------------------------
#  Writer
# ------------------------------------------------------------------------------

def verilog(cell, cases, set_name, related=None):
    """One module: an instance of the cell on each case's net with the case's sink inverters
    on it, every related input on the port in, every other input on a port of its own."""
    name = netlist.full_name(cell)
    related, others, output = pins(name, related)
    inputs, outputs, body = ["in"], [], []
    for case in cases:
        connections = [f".{related}(in)"]
        for pin in others:
            inputs.append(f"{pin}_{case.name}")
            connections.append(f".{pin}({pin}_{case.name})")
        connections.append(f".{output}({case.name})")
        body.append(f"  {name} {dut_name(case)} ({', '.join(connections)});")
        for node, sink in case.sinks:
            port = f"y_{case.name}_{node}"
            outputs.append(port)
            body.append(f"  {sink} {sink_name(case, node)} (.A({case.name}), .Y({port}));")

    module = module_name(name, set_name)
    lines = [f"// {name} driving the {set_name} trees, written by {PROGRAM}", f"module {module} ("]
    lines += [f"  {port}," for port in inputs + outputs]
    lines[-1] = lines[-1].rstrip(",")
    lines.append(");")
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines += [f"  wire {case.name};" for case in cases]
    lines += ["", *body, "endmodule"]
    return "\n".join(lines) + "\n"


def d_net(case, cell, output):
    """One *D_NET: the case's tree between the driver's output and its sink pins."""
    graph = case.graph
    names = node_names(case, output)
    capacitance = [(names[node], graph.nodes[node]["capacitance"] / FF)
                   for node in graph.nodes if node != tree.ROOT]
    lines = [f"*D_NET {case.name} {number(sum(value for _, value in capacitance))}", "", "*CONN",
             f"*I {names[tree.ROOT]} O *D {cell}"]
    lines += [f"*I {names[node]} I *D {sink}" for node, sink in case.sinks]
    lines += ["", "*CAP"]
    lines += [f"{index} {node} {number(value)}" for index, (node, value) in enumerate(capacitance, start=1)]
    lines += ["", "*RES"]
    lines += [f"{index} {names[parent]} {names[child]} {number(data['resistance'])}"
              for index, (parent, child, data) in enumerate(graph.edges(data=True), start=1)]
    lines.append("*END")
    return lines


def header(design):
    values = {
        "*SPEF":          '"IEEE 1481-1998"',
        "*DESIGN":        f'"{design}"',
        "*DATE":          f'"{DATE}"',
        "*VENDOR":        '"iffy-bounds"',
        "*PROGRAM":       f'"{PROGRAM}"',
        "*VERSION":       f'"{VERSION}"',
        "*DESIGN_FLOW":   '"NETLIST_TYPE_VERILOG"',
        "*DIVIDER":       "/",
        "*DELIMITER":     ":",
        "*BUS_DELIMITER": "[ ]",
        **{key: " ".join(value) for key, value in UNITS.items()},
    }
    return [f"{key} {values[key]}" for key in HEADER_KEYS]


def spef(cell, cases, set_name, related=None):
    """The SPEF of verilog(cell, cases, set_name): one *D_NET a case, in fF and ohm."""
    name = netlist.full_name(cell)
    _, _, output = pins(name, related)
    lines = header(module_name(name, set_name))
    for case in cases:
        lines += ["", *d_net(case, name, output)]
    return "\n".join(lines) + "\n"


def texts(cell, set_name, cases, folder=DEFAULT_FOLDER):
    """{path: text} of folder/SHORT/SET.spef and SET.v for one cell."""
    target = Path(folder) / short_name(cell)
    return {target / f"{set_name}.spef": spef(cell, cases, set_name),
            target / f"{set_name}.v": verilog(cell, cases, set_name)}


# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

@dataclass
class Net:
    """One *D_NET in SI units: total and node capacitance (F), resistors (ohm), and the
    direction of each connected pin."""
    name:        str
    total:       float
    capacitance: dict = field(default_factory=dict)
    resistors:   list = field(default_factory=list)
    connections: dict = field(default_factory=dict)


def value_of(text, number, what):
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"line {number}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpefError(f"line {number}: {what} {text!r} is not finite")
    return value


def source_text(text_or_path):
    """A Path, or a str without a line break, names a file; any other str is the text."""
    if isinstance(text_or_path, Path) or "\n" not in text_or_path:
        path = Path(text_or_path)
        if not path.is_file():
            raise SpefError(f"{path}: no such SPEF file")
        return path.read_text()
    return text_or_path


def check_total(net, number):
    total = sum(net.capacitance.values())
    if not math.isclose(net.total, total, rel_tol=TOTAL_TOLERANCE, abs_tol=TOTAL_TOLERANCE * FF):
        raise SpefError(f"line {number}: *D_NET {net.name} gives a total of {number_text(net.total)} fF, "
                        f"but its *CAP lines sum to {number_text(total)} fF")


def number_text(farads):
    return f"{farads / FF:.{DIGITS}g}"


def read(text_or_path):
    """Every *D_NET of a SPEF written by spef(): {net: Net}."""
    lines = source_text(text_or_path).splitlines()
    nets, header = {}, {}
    net, section, opened = None, None, 0

    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("//"):
            continue
        keyword = fields[0]

        # header
        if keyword in UNITS:
            if tuple(fields[1:]) != UNITS[keyword]:
                raise SpefError(f"line {number}: {keyword} {' '.join(fields[1:])}, "
                                f"where this reader takes only {' '.join(UNITS[keyword])}")
            header[keyword] = fields[1:]
            continue
        if keyword in HEADER_KEYS:
            if net is not None:
                raise SpefError(f"line {number}: header line {keyword} inside *D_NET {net.name}")
            header[keyword] = fields[1:]
            continue

        # nets
        if keyword == "*D_NET":
            if net is not None:
                raise SpefError(f"line {opened}: missing *END of *D_NET {net.name}, "
                                f"as another *D_NET begins at line {number}")
            if len(fields) != 3:
                raise SpefError(f"line {number}: {line.strip()!r} does not parse, "
                                f"as *D_NET needs a net and its total capacitance")
            if fields[1] in nets:
                raise SpefError(f"line {number}: *D_NET {fields[1]} given twice")
            net = Net(fields[1], value_of(fields[2], number, "total capacitance") * FF)
            section, opened = None, number
            continue
        if keyword in ("*CONN", "*CAP", "*RES", "*END"):
            if net is None:
                raise SpefError(f"line {number}: {keyword} outside a *D_NET")
            if keyword == "*END":
                check_total(net, opened)
                nets[net.name] = net
                net, section = None, None
            else:
                section = keyword
            continue
        if keyword.startswith("*") and not (section == "*CONN" and keyword in ("*I", "*P")):
            raise SpefError(f"line {number}: unknown section {keyword}")

        # section lines
        if section == "*CONN":
            if keyword not in ("*I", "*P") or len(fields) < 3 or fields[2] not in ("I", "O", "B"):
                raise SpefError(f"line {number}: {line.strip()!r} does not parse, "
                                f"as *CONN needs *I or *P, a pin and its direction I, O or B")
            net.connections[fields[1]] = fields[2]
        elif section == "*CAP":
            if len(fields) != 3:
                raise SpefError(f"line {number}: {line.strip()!r} does not parse, "
                                f"as *CAP needs an index, a node and a value")
            if fields[1] in net.capacitance:
                raise SpefError(f"line {number}: node {fields[1]} has a second *CAP")
            net.capacitance[fields[1]] = value_of(fields[2], number, "capacitance") * FF
        elif section == "*RES":
            if len(fields) != 4:
                raise SpefError(f"line {number}: {line.strip()!r} does not parse, "
                                f"as *RES needs an index, two nodes and a value")
            for node in fields[1:3]:
                if node not in net.connections and node not in net.capacitance:
                    raise SpefError(f"line {number}: resistor {fields[0]} of {net.name} goes to unknown node "
                                    f"{node}, in neither *CONN nor *CAP")
            net.resistors.append((fields[1], fields[2], value_of(fields[3], number, "resistance")))
        else:
            raise SpefError(f"line {number}: {line.strip()!r} does not parse outside *CONN, *CAP and *RES")

    if net is not None:
        raise SpefError(f"line {opened}: missing *END of *D_NET {net.name} before the end of the file")
    missing = [key for key in UNITS if key not in header]
    if missing:
        raise SpefError(f"line {len(lines)}: no {', '.join(missing)} in the header")
    return nets


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="iffy spef",
                                     description="SPEF and Verilog of each cell driving the tree cases.")
    parser.add_argument("--cell", action="append", help="cell name, repeated; default every cell of the table")
    parser.add_argument("--set", action="append", help="tree set, repeated; default fit, gate and unseen")
    parser.add_argument("--cases", default=str(tree.DEFAULT_FOLDER), help="tree case folder")
    parser.add_argument("--out", default=str(DEFAULT_FOLDER), help="output folder")
    args = parser.parse_args(argv)

    # every text made before the first file is written
    try:
        given = args.cell or list(cells.CELLS)
        unknown = [name for name in given if netlist.full_name(name) not in cells.CELLS]
        if unknown:
            table = ", ".join(short_name(name) for name in cells.CELLS)
            raise SpefError(f"unknown cell {', '.join(unknown)}; the cell table holds {table}")
        names = [netlist.full_name(name) for name in given]
        for set_name in args.set or ():
            if set_name not in SETS:
                known = "has no sinks" if set_name in tree.SETS else "is not a tree set"
                raise SpefError(f"set {set_name} {known}; the sets with sinks are {', '.join(SETS)}")
        found = {set_name: cell_tree.load_cases(set_name, folder=args.cases) for set_name in args.set or SETS}
        written = {}
        for name in names:
            for set_name, cases in found.items():
                written.update(texts(name, set_name, cases, args.out))
        for path, text in written.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    except (SpefError, cell_tree.CellTreeError, tree.TreeError, netlist.NetlistError, kit.KitError,
            OSError) as error:
        print(f"iffy spef: {' '.join(str(error).splitlines())}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0
