# ------------------------------------------------------------------------------
#  netlist.py    cell netlists copied out of the kit SPICE
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from iffy import kit

PREFIX = "sky130_fd_sc_hd__"
POWER_PORTS = ("KAPWR", "VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")
# A transistor line carries four nodes, a kit model and at least its w and l.
DEVICE_LINE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S+"
                         r"(?=.*\sw=\S)(?=.*\sl=\S)(\s+\w+=\S+)+\s*$")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name:  str
    ports: tuple
    text:  str

    @property
    def supplies(self):
        return tuple(port for port in self.ports if port in POWER_PORTS + GROUND_PORTS)

    @property
    def signals(self):
        return tuple(port for port in self.ports if port not in self.supplies)


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def extract(cell, source=None):
    """The .subckt of one cell, checked line by line."""
    name = full_name(cell)
    source = Path(source) if source else kit.cell_spice()
    if not source.is_file():
        raise NetlistError(f"cell netlist missing: {source}")
    lines = source.read_text().splitlines()

    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise NetlistError(f"{source}: no .subckt {name}")
    ports = tuple(lines[start].split()[2:])
    if not ports:
        raise NetlistError(f"{source}:{start + 1}: .subckt {name} has no ports")

    body = []
    for number, line in enumerate(lines[start + 1:], start + 2):
        if line.split()[:1] == [".ends"]:
            break
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if not DEVICE_LINE.match(line):
            raise NetlistError(f"{source}:{number}: unparsed line in {name}: {line.strip()!r}")
        body.append(line)
    else:
        raise NetlistError(f"{source}: .subckt {name} has no .ends")
    if not body:
        raise NetlistError(f"{source}: .subckt {name} holds no device")

    used = {node for line in body for node in line.split()[1:5]}
    for port in ports:
        if port not in used and port not in POWER_PORTS + GROUND_PORTS:
            raise NetlistError(f"{source}: port {port} of {name} reaches no device")

    text = "\n".join([lines[start], *body, ".ends"]) + "\n"
    return Cell(name, ports, text)


def write(cells, folder, source=None):
    """Write each cell's netlist into folder as CELL.sp and return the paths."""
    # every cell is read before the folder is made, so a bad kit or cell leaves nothing behind
    found = [extract(cell, source) for cell in cells]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for extracted in found:
        path = folder / f"{extracted.name}.sp"
        path.write_text(f"* {extracted.name} from {source or kit.cell_spice()}\n" + extracted.text)
        paths[extracted.name] = path
    return paths
