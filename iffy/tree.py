# ------------------------------------------------------------------------------
#  tree.py    RC tree case generator and parser
# ------------------------------------------------------------------------------

import argparse
import math
import re
from pathlib import Path

import networkx as nx
import numpy as np

# ------------------------------------------------------------------------------
#  Case sets and draw ranges
# ------------------------------------------------------------------------------

SETS = {
    "fit":    range(1, 25),
    "unseen": range(101, 125),
    "step":   range(201, 213),
    "gate":   range(301, 325),
}

SINK_CELLS = (
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__inv_2",
    "sky130_fd_sc_hd__inv_4",
)

MIN_NODES          = 3
MAX_NODES          = 40
MAX_SINKS          = 8
RESISTANCE_OHM     = (5.0, 400.0)
CAPACITANCE_FF     = (0.2, 8.0)
WIRE_CAP_LIMIT_FF  = 80.0
DEFAULT_FOLDER     = Path("tests/cases/trees")
ROOT               = "root"
GROUND             = "0"


class TreeError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Generator
# ------------------------------------------------------------------------------

def _round6(value):
    return float(f"{value:.6g}")


def _floor6(value):
    exponent = math.floor(math.log10(value)) - 5
    return math.floor(value / 10.0**exponent) * 10.0**exponent


def generate(set_name, seed, nodes=None, sinks=None):
    """Return the text of one tree case.

    The node and sink counts are always drawn, so that giving them on the
    command line leaves every later draw of the seed unchanged.
    """
    rng = np.random.default_rng(seed)

    # counts and topology
    drawn_nodes = int(rng.integers(MIN_NODES, MAX_NODES + 1))
    nodes = drawn_nodes if nodes is None else int(nodes)
    if not MIN_NODES <= nodes <= MAX_NODES:
        raise TreeError(f"{nodes} nodes is outside {MIN_NODES} to {MAX_NODES}")
    parents = [0] + [int(rng.integers(1, k)) for k in range(2, nodes + 1)]

    # element values
    log_r = rng.uniform(math.log(RESISTANCE_OHM[0]), math.log(RESISTANCE_OHM[1]), nodes)
    log_c = rng.uniform(math.log(CAPACITANCE_FF[0]), math.log(CAPACITANCE_FF[1]), nodes)
    resistance = [_round6(math.exp(x)) for x in log_r]
    raw_cap = [math.exp(x) for x in log_c]
    capacitance = [_round6(c) for c in raw_cap]

    # wire capacitance limit
    scale = None
    if sum(capacitance) > WIRE_CAP_LIMIT_FF:
        scale = _floor6(WIRE_CAP_LIMIT_FF / sum(raw_cap) * (1.0 - 1e-5))
        capacitance = [_round6(c * scale) for c in raw_cap]

    # sinks at distinct leaves
    has_child = set(parents[1:])
    leaves = [k for k in range(1, nodes + 1) if k not in has_child]
    drawn_sinks = int(rng.integers(1, min(MAX_SINKS, len(leaves)) + 1))
    sinks = drawn_sinks if sinks is None else int(sinks)
    if not 1 <= sinks <= min(MAX_SINKS, len(leaves)):
        raise TreeError(f"{sinks} sinks do not fit {len(leaves)} leaves "
                        f"(at most {MAX_SINKS})")
    sink_nodes = sorted(int(k) for k in rng.choice(leaves, size=sinks, replace=False))
    sink_cells = [SINK_CELLS[int(i)] for i in rng.integers(0, len(SINK_CELLS), size=sinks)]

    # text
    title = f"* iffy tree --set {set_name} --seed {seed} --nodes {nodes} --sinks {sinks}"
    if scale is not None:
        title += f" (capacitance scaled by {scale:.6g})"
    lines = [title]
    lines += [f"* sink n{k} {cell}" for k, cell in zip(sink_nodes, sink_cells)]
    ports = " ".join([ROOT] + [f"n{k}" for k in sink_nodes])
    lines.append(f".subckt {subckt_name(set_name, seed)} {ports}")
    for k in range(1, nodes + 1):
        parent = ROOT if k == 1 else f"n{parents[k - 1]}"
        lines.append(f"R{k} {parent} n{k} {resistance[k - 1]:.6g}")
        lines.append(f"C{k} n{k} {GROUND} {capacitance[k - 1]:.6g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def subckt_name(set_name, seed):
    return f"iffy_tree_{set_name}_{seed}"


def case_path(set_name, seed, folder=DEFAULT_FOLDER):
    return Path(folder) / f"{set_name}_{seed}.sp"


def fixed_nodes(set_name, seed):
    """Node count fixed by the seed's place in its set, or None to draw it."""
    position = list(SETS[set_name]).index(seed)
    return {0: MIN_NODES, 1: MAX_NODES}.get(position)


def write_sets(folder=DEFAULT_FOLDER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for set_name, seeds in SETS.items():
        for seed in seeds:
            path = case_path(set_name, seed, folder)
            path.write_text(generate(set_name, seed, nodes=fixed_nodes(set_name, seed)))
            written.append(path)
    return written


def set_files(set_name, folder=DEFAULT_FOLDER):
    if set_name not in SETS:
        raise TreeError(f"unknown tree set {set_name!r}")
    paths = [case_path(set_name, seed, folder) for seed in SETS[set_name]]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise TreeError(f"missing tree files: {', '.join(missing)}")
    return paths


# ------------------------------------------------------------------------------
#  Parser
# ------------------------------------------------------------------------------

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)
_NODE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def parse_value(text):
    match = _NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = _SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read(path):
    """Read a tree case into a DiGraph rooted at 'root'.

    Edges carry 'resistance' (ohm) and nodes 'capacitance' (F). The graph
    attributes hold the subcircuit name, the title line, the file and the
    sinks as (node, cell) pairs in port order.
    """
    path = Path(path)
    if not path.is_file():
        raise TreeError(f"{path}: no such tree file")
    lines = path.read_text().splitlines()

    def fail(number, message):
        raise TreeError(f"{path}:{number}: {message}")

    tree = nx.DiGraph(name=None, title=lines[0] if lines else "", source=str(path))
    tree.add_node(ROOT)
    sinks = []
    sink_line = {}
    ports = None
    subckt_line = None
    node_line = {}
    ended = False

    # element lines
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            if not fields[0].startswith("*"):
                fail(number, f"text after .ends: {line.strip()!r}")
            continue
        if fields[0] == "*" and len(fields) > 1 and fields[1] == "sink":
            if len(fields) != 4:
                fail(number, f"sink line needs a node and a cell: {line.strip()!r}")
            if fields[2] in sink_line:
                fail(number, f"sink {fields[2]} listed twice")
            sinks.append((fields[2], fields[3]))
            sink_line[fields[2]] = number
            continue
        if fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if subckt_line is not None:
                fail(number, "second .subckt")
            if len(fields) < 3 or fields[2] != ROOT:
                fail(number, f"the first port must be {ROOT}")
            tree.graph["name"] = fields[1]
            ports = fields[3:]
            subckt_line = number
            continue
        if keyword == ".ends":
            if subckt_line is None:
                fail(number, ".ends without .subckt")
            ended = True
            continue
        if subckt_line is None or keyword[0] not in "rc" or len(fields) != 4:
            fail(number, f"unparsed line: {line.strip()!r}")

        try:
            value = parse_value(fields[3])
        except ValueError as error:
            fail(number, str(error))
        if not value > 0.0:
            fail(number, f"{fields[0]} has a non-positive value {fields[3]}")
        for node in fields[1:3]:
            if not _NODE.fullmatch(node) and node != GROUND:
                fail(number, f"bad node name {node!r}")

        if keyword[0] == "r":
            parent, child = fields[1], fields[2]
            if GROUND in (parent, child):
                fail(number, f"{fields[0]} connects to ground")
            if child == ROOT:
                fail(number, f"{fields[0]} gives {ROOT} a parent")
            if parent == child:
                fail(number, f"{fields[0]} connects {child} to itself")
            if child in tree and tree.in_degree(child) > 0:
                fail(number, f"node {child} has two parents")
            tree.add_edge(parent, child, resistance=value, element=fields[0])
            node_line.setdefault(child, number)
            node_line.setdefault(parent, number)
        else:
            node, other = fields[1], fields[2]
            if other != GROUND:
                fail(number, f"{fields[0]} must go from a node to ground {GROUND}")
            if node == ROOT:
                fail(number, f"{fields[0]} loads {ROOT}, which carries no capacitance")
            if "capacitance" in tree.nodes.get(node, {}):
                fail(number, f"node {node} has a second capacitor")
            tree.add_node(node, capacitance=value)
            node_line.setdefault(node, number)

    if subckt_line is None:
        fail(len(lines), "no .subckt")
    if not ended:
        fail(len(lines), "no .ends")

    # structure
    try:
        cycle = nx.find_cycle(tree)
    except nx.NetworkXNoCycle:
        cycle = None
    if cycle:
        node = cycle[0][1]
        fail(node_line[node], "cycle through " + " ".join(edge[0] for edge in cycle))
    reached = nx.descendants(tree, ROOT) | {ROOT}
    for node in tree.nodes:
        if node not in reached:
            fail(node_line[node], f"node {node} is not connected to {ROOT}")
        if node != ROOT and "capacitance" not in tree.nodes[node]:
            fail(node_line[node], f"node {node} has no capacitor")
    if tree.number_of_nodes() < 2:
        fail(subckt_line, "tree has no nodes")

    # sinks and ports
    for node, cell in sinks:
        if node not in tree or node == ROOT:
            fail(sink_line[node], f"sink {node} is not a node of the tree")
    if ports != [node for node, _ in sinks]:
        fail(subckt_line, "ports after root must be the sink nodes in sink order")
    tree.graph["sinks"] = sinks
    return tree


def leaves(tree):
    return [n for n in tree.nodes if n != ROOT and tree.out_degree(n) == 0]


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="iffy tree",
                                     description="Write the RC tree cases.")
    parser.add_argument("--out", default=str(DEFAULT_FOLDER), help="case folder")
    parser.add_argument("--set", choices=sorted(SETS), help="write one tree of this set")
    parser.add_argument("--seed", type=int, help="seed of the one tree")
    parser.add_argument("--nodes", type=int, help="node count of the one tree")
    parser.add_argument("--sinks", type=int, help="sink count of the one tree")
    args = parser.parse_args(argv)

    if args.set is None:
        if args.seed is not None or args.nodes is not None or args.sinks is not None:
            parser.error("--seed, --nodes and --sinks need --set")
        for path in write_sets(args.out):
            print(path)
        return 0

    if args.seed is None:
        parser.error("--set needs --seed")
    try:
        if args.seed < 0:
            raise TreeError(f"seed {args.seed} is negative")
        text = generate(args.set, args.seed, nodes=args.nodes, sinks=args.sinks)
    except TreeError as error:
        parser.exit(1, f"iffy tree: {error}\n")
    path = case_path(args.set, args.seed, args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(path)
    return 0
