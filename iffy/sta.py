# ------------------------------------------------------------------------------
#  sta.py    OpenSTA delay calculation on the tree cases
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from iffy import kit, measure, playback, spef

SCRIPT          = Path(__file__).resolve().parent.parent / "sta" / "dcalc.tcl"
CALCULATORS     = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima")
GATED           = "dmp_ceff_elmore"
PROPERTIES      = ("rise", "fall", "rise_slew", "fall_slew")
TROUBLE         = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
FIGURE          = re.compile(r"^@ (slew|pin|done)\b ?(.*)$")


class StaError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Design
# ------------------------------------------------------------------------------

def write_design(setup, cases, folder):
    """The Verilog and SPEF of the arc into the cases, in folder: the paths and the top module."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = setup.netlist.name
    related = setup.arc.related
    verilog = folder / "trees.v"
    parasitics = folder / "trees.spef"
    try:
        verilog.write_text(spef.verilog(name, cases, "gate", related=related))
        parasitics.write_text(spef.spef(name, cases, "gate", related=related))
    except spef.SpefError as error:
        raise StaError(f"{name} {setup.arc.name}: {error}") from None
    return verilog, parasitics, spef.module_name(name, "gate")


def case_analysis(setup, cases):
    """Each side port of the design at the level that makes the arc's when true. A latch's
    enable is left free: OpenSTA gives D to Q no arrival under a constant enable, and
    dcalc.tcl clocks the enable to hold the latch open (clocking)."""
    latch = setup.cell.latch
    held = [(pin, level) for pin, level in setup.side if not (latch and pin == latch.enable)]
    return [(f"{pin}_{case.name}", level) for case in cases for pin, level in held]


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

def environment(setup, cases, liberty, design, calculator, slews, time_unit):
    """The variables that dcalc.tcl reads; design holds the Verilog, the SPEF and the top."""
    verilog, parasitics, top = design
    case = " ".join(f"{port} {level}" for port, level in case_analysis(setup, cases))
    return {**os.environ, "IFFY_LIB": str(Path(liberty).resolve()), "IFFY_VERILOG": str(verilog.resolve()),
            "IFFY_TOP": top, "IFFY_SPEF": str(parasitics.resolve()), "IFFY_CALCULATOR": calculator,
            "IFFY_RELATED": setup.arc.related, "IFFY_OUTPUT": setup.arc.output,
            "IFFY_CLOCKED": clocking(setup), "IFFY_ENABLE": enable_ports(setup), "IFFY_CASE": case,
            "IFFY_SLEWS": " ".join(f"{slew / time_unit:.9g}" for slew in slews)}


def clocking(setup):
    """How dcalc.tcl clocks the arc: 1 when its related pin is a latch enable, data when it
    is a latch's data pin, which passes only while a clock on the enable holds it open, and
    0 for a combinational arc."""
    latch = setup.cell.latch
    if setup.arc.stimulus == "enable":
        return "1"
    if latch and setup.arc.related == latch.data:
        return "data"
    return "0"


def enable_ports(setup):
    """The design's ports of the latch enables, as a pattern, for the data arc."""
    latch = setup.cell.latch
    return f"{latch.enable}_*" if latch else ""


def parse(text, slews, time_unit, where="sta"):
    """The figures of a dcalc.tcl run: one {pin: {property: seconds}} a slew. Any line that
    holds a warning or an error, a figure line that does not parse, a missing slew or a
    run that does not reach its end fails."""
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise StaError(f"{where}: OpenSTA said {line.strip()!r}")
    found, current, done = [], None, False
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        kind, rest = match.groups()
        fields = rest.split()
        if kind == "done":
            done = True
        elif kind == "slew":
            current = {}
            found.append(current)
        elif current is None or len(fields) != 1 + len(PROPERTIES):
            raise StaError(f"{where}: line {number} is not a pin and its {len(PROPERTIES)} figures: {line!r}")
        else:
            try:
                values = [float(value) * time_unit for value in fields[1:]]
            except ValueError:
                raise StaError(f"{where}: line {number} holds a figure that is not a number: {line!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise StaError(f"{where}: line {number} holds a figure that is not finite: {line!r}")
            current[fields[0]] = dict(zip(PROPERTIES, values))
    if not done:
        raise StaError(f"{where}: the run did not reach its end")
    if len(found) != len(slews):
        raise StaError(f"{where}: {len(found)} slews reported for {len(slews)} asked")
    return found


def run(setup, cases, liberty, folder, slews, calculator):
    """One fresh sta process of one calculator: every dut output and sink pin at each slew."""
    if calculator not in CALCULATORS:
        raise StaError(f"unknown delay calculator {calculator!r}")
    time_unit, _ = kit.units(liberty)
    folder = Path(folder)
    env = environment(setup, cases, liberty, write_design(setup, cases, folder), calculator, slews, time_unit)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=env,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise StaError("OpenSTA (sta) is not on PATH") from None
    (folder / f"{calculator}.log").write_text(result.stdout + result.stderr)
    where = f"{setup.netlist.name} {setup.arc.name} {calculator}"
    if result.returncode != 0:
        raise StaError(f"{where}: sta exited with {result.returncode}")
    found = parse(result.stdout + result.stderr, slews, time_unit, where)
    check_pins(found, expected_pins(setup, cases), where)
    return found


def expected_pins(setup, cases):
    pins = [f"{spef.dut_name(case)}/{setup.arc.output}" for case in cases]
    return pins + [f"{spef.sink_name(case, node)}/A" for case in cases for node, _ in case.sinks]


def check_pins(found, expected, where="sta"):
    """Every expected pin at every slew."""
    for index, figures in enumerate(found):
        missing = [pin for pin in expected if pin not in figures]
        if missing:
            raise StaError(f"{where}: OpenSTA reported no figures of {', '.join(missing[:3])} at slew {index}")


# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sink:
    """One sink's 50 % crossing in OpenSTA and in the transistor run, and its window."""
    found:     float
    reference: float
    earliest:  float
    latest:    float
    where:     tuple

    @property
    def ratio(self):
        return abs(self.found - self.reference) / playback.error_limit(self.reference)

    @property
    def outside(self):
        return not (self.earliest <= self.found <= self.latest)


def sinks(found, rows, windows, indices, cases, where=()):
    """Every sink of every case, edge and slew: OpenSTA's arrival against the transistor
    run's 50 % crossing, both from the input's 50 % crossing, with the sink's window."""
    middle = measure.DRIVER_LEVELS.index(0.5)
    compared = []
    for figures, row, index in zip(found, rows, indices, strict=True):
        for case in cases:
            for node, _ in case.sinks:
                pin = f"{spef.sink_name(case, node)}/A"
                for edge in playback.EDGES:
                    key = (case.name, node, edge)
                    if key not in row["crossings"]:
                        raise StaError(f"no transistor crossings of {case.name} node {node} {edge}")
                    bound = windows[(index, case.name, edge)][node]
                    compared.append(Sink(figures[pin][edge], row["crossings"][key][middle], bound.earliest[middle],
                                         bound.latest[middle], (*where, row["slew"], case.name, node, edge)))
    if not compared:
        raise StaError("no sink to compare")
    return compared


def worst(compared):
    """The sink with the greatest error; the first of a tie."""
    if not compared:
        raise StaError("no sink to pick the worst from")
    return max(compared, key=lambda sink: sink.ratio)


def sink_slews(found, rows, threshold, cases, where=()):
    """Each sink's OpenSTA slew and the transistor run's table slew: (found, reference, where)."""
    compared = []
    for figures, row in zip(found, rows, strict=True):
        for case in cases:
            for node, _ in case.sinks:
                pin = f"{spef.sink_name(case, node)}/A"
                for edge in playback.EDGES:
                    _, reference = playback.root_figures(row["crossings"][(case.name, node, edge)], edge == "rise",
                                                         threshold)
                    compared.append((figures[pin][f"{edge}_slew"], reference,
                                     (*where, row["slew"], case.name, node, edge)))
    return compared


def slew_worst_pct(compared):
    """The greatest slew error by magnitude, in % of the transistor run's."""
    if not compared:
        raise StaError("no sink slew to compare")
    return max(100.0 * abs(found - reference) / reference for found, reference, _ in compared)
