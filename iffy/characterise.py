# ------------------------------------------------------------------------------
#  characterise.py    NLDM delay, slew, energy and leakage sweeps
# ------------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from iffy import cells, deck, kit, measure, netlist, ngspice, table
from iffy.deck import spice_number

GRID_POINTS     = 8
REFINE_PCT      = 2.5
REFINE_PS       = 1.0
REFINE_ROUNDS   = 3
ARC_LIMIT_RATIO = 2.0
MAX_AXIS_POINTS = 16
STEPS_PER_EDGE  = 30
SETTLE_WIDTHS   = 8
START_TIME      = 20e-12
CALIBRATE_WIDTH = 2e-9
CALIBRATE_TRIES = 6
SIMULATOR       = {"method": "gear", "reltol": "1e-4", "options": ""}
QUANTITIES      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RAIL            = {0: "0", 1: "'vdd'"}


class CharacteriseError(Exception):
    pass


@dataclass
class Setup:
    cell:      cells.CellSpec
    arc:       cells.Arc
    corner:    kit.Corner
    netlist:   netlist.Cell
    path:      Path
    threshold: kit.Thresholds
    run_root:  Path


@dataclass
class ArcResult:
    arc:      cells.Arc
    slews:    list
    loads:    list
    rows:     dict
    midpoint_error: float = 0.0
    midpoint_where: tuple = ()
    midpoint_checked: int = 0
    convergence: list = field(default_factory=list)

    def values(self, quantity):
        return np.array([[self.rows[(s, l)][quantity] for l in self.loads] for s in self.slews])


# ------------------------------------------------------------------------------
#  Deck lines
# ------------------------------------------------------------------------------

def supply_lines(cell):
    lines = []
    for port in cell.supplies:
        rail = "'vdd'" if cells.RAILS[port] == "vdd" else "0"
        lines.append(f"v{port.lower()} {port.lower()} 0 {rail}")
    return "\n".join(lines)


def port_nodes(cell, related, output, side):
    nodes = []
    for port in cell.ports:
        if port in cell.supplies:
            nodes.append(port.lower())
        elif port == related:
            nodes.append("in")
        elif port == output:
            nodes.append("out")
        elif port in side:
            nodes.append(f"side_{port.lower()}")
        else:
            raise CharacteriseError(f"{cell.name}: port {port} is neither supply, arc pin nor side pin")
    return " ".join(nodes)


def supply_saves(cell):
    return " ".join(f"i(v{port.lower()})" for port in cell.supplies)


def control_block(points):
    lines = []
    for point in points:
        for name in ("ramp", "width", "load"):
            lines.append(f"alterparam {name}={spice_number(point.params[name])}")
        lines.append("reset")
        lines.append(f"tran {spice_number(point.params['tmax'])} {spice_number(point.stop)} 0 "
                     f"{spice_number(point.params['tmax'])}")
        lines.append(f"write {point.name}.raw")
        lines.append("destroy all")
    return "\n".join(lines)


def load_deck(setup, points):
    side = dict(setup.arc.side)
    side_lines = "\n".join(f"vside_{pin.lower()} side_{pin.lower()} 0 {RAIL[level]}" for pin, level in setup.arc.side)
    first = points[0].params
    return deck.render(
        "cell_load.sp",
        cell=setup.netlist.name, related=setup.arc.related, output=setup.arc.output,
        corner=setup.corner.name, models=kit.model_library(), process=setup.corner.process,
        netlist=setup.path.resolve(), temp=spice_number(setup.corner.temp),
        vdd=spice_number(setup.corner.vdd), t0=spice_number(START_TIME),
        ramp=spice_number(first["ramp"]), width=spice_number(first["width"]),
        load=spice_number(first["load"]), supplies=supply_lines(setup.netlist),
        side=side_lines or "* none", ports=port_nodes(setup.netlist, setup.arc.related, setup.arc.output, side),
        saves=supply_saves(setup.netlist), points=control_block(points), **SIMULATOR)


# ------------------------------------------------------------------------------
#  Points
# ------------------------------------------------------------------------------

def make_point(setup, name, slew, load, transition, tmax_divisor=1.0):
    ramp = setup.threshold.full_ramp(slew)
    width = ramp + SETTLE_WIDTHS * transition + START_TIME
    tmax = min(ramp, transition) / STEPS_PER_EDGE / tmax_divisor
    first_rising = setup.arc.sense == "positive_unate"
    stop = float(spice_number(START_TIME + 2.0 * (ramp + width)))
    return ngspice.Point(name, stop, dict(
        slew=slew, load=load, ramp=ramp, width=width, tmax=tmax, vdd=setup.corner.vdd,
        first_rising=first_rising, threshold=setup.threshold, supplies=setup.netlist.supplies))


def reduce_point(point, traces):
    """Delays, slews, energies and input charge of one full pulse."""
    p = point.params
    vdd, threshold = p["vdd"], p["threshold"]
    time, vin, vout = traces["time"], traces["v(in)"], traces["v(out)"]
    middle = START_TIME + p["ramp"] + p["width"]
    end = min(point.stop, time[-1])
    halves = ((START_TIME, middle, True, p["first_rising"]),
              (middle, end, False, not p["first_rising"]))

    row = {"slew": p["slew"], "load": p["load"], "vdd": vdd}
    for start, stop, input_rising, output_rising in halves:
        t_in = measure.crossing(time, vin, threshold.input_rise * vdd if input_rising else threshold.input_fall * vdd,
                                input_rising, start, stop)
        t_out, slew = measure.edge(time, vout, output_rising, vdd, threshold, start, stop)
        rail = vdd if output_rising else 0.0
        ok, value = measure.settled(time, vout, rail, vdd, stop)
        if not ok:
            raise measure.MeasureError(f"output at {value:.4g} V at {stop:.4g} s, not within 1 % of {rail} V")

        # Leakage is taken as the settled supply current at the end of the half.
        powered = [traces[f"i(v{port.lower()})"] for port in p["supplies"] if cells.RAILS[port] == "vdd"]
        supply = sum(-measure.charge(time, current, start, stop) for current in powered)
        static = sum(-float(np.interp(stop, time, current)) for current in powered)
        energy = (supply - static * (stop - start)) * vdd - (p["load"] * vdd ** 2 if output_rising else 0.0)
        input_charge = -measure.charge(time, traces["i(vin)"], start, stop)

        edge = "rise" if output_rising else "fall"
        row[f"cell_{edge}"] = t_out - t_in
        row[f"{edge}_transition"] = slew
        row[f"{edge}_energy"] = energy
        row[f"input_{'rise' if input_rising else 'fall'}_charge"] = input_charge
    return row


def simulate(setup, specs, estimate, tag):
    """One ngspice process for a list of (slew, load, tmax divisor); rows by that triple."""
    specs = list(dict.fromkeys(specs))
    if not specs:
        return {}
    points = [make_point(setup, f"p{index:03d}", slew, load, estimate(load), divisor)
              for index, (slew, load, divisor) in enumerate(specs)]
    run_dir = setup.run_root / f"{setup.netlist.name}.{setup.arc.name}.{tag}"
    rows = ngspice.run_points(load_deck(setup, points), run_dir, points, reduce_point)
    return dict(zip(specs, rows))


# ------------------------------------------------------------------------------
#  Calibration
# ------------------------------------------------------------------------------

def calibrate(setup, slews, loads):
    """Output transition against load, from two long points at the least slew."""
    width = CALIBRATE_WIDTH
    picks = [(slews[0], loads[0], 1.0), (slews[0], loads[-1], 1.0)]
    for _ in range(CALIBRATE_TRIES + 1):
        try:
            rows = simulate(setup, picks, lambda load: width / SETTLE_WIDTHS, "calibrate")
            break
        except ngspice.SimulationError as error:
            if "not within 1 %" not in str(error):
                raise
            width *= 2.0
    else:
        raise CharacteriseError(f"{setup.netlist.name} {setup.arc.name}: output never settled in "
                                f"{width:.3g} s of calibration window")
    small, large = (max(rows[pick]["rise_transition"], rows[pick]["fall_transition"]) for pick in picks)
    slope = (large - small) / (loads[-1] - loads[0])
    return lambda load: small + slope * max(load - loads[0], 0.0)


# ------------------------------------------------------------------------------
#  Grid and refinement
# ------------------------------------------------------------------------------

def limit(value):
    return max(REFINE_PCT / 100.0 * abs(value), REFINE_PS * 1e-12)


def centre(cell):
    return (cell[0] + cell[1]) / 2, (cell[2] + cell[3]) / 2


def grid_cells(slews, loads):
    return [(s0, s1, l0, l1) for s0, s1 in zip(slews, slews[1:]) for l0, l1 in zip(loads, loads[1:])]


def midpoint_errors(result, centres):
    """Worst error of bilinear lookup at each cell centre, as a share of its limit."""
    worst = {}
    for cell, row in centres.items():
        ratio = 0.0
        for quantity in QUANTITIES:
            guess = table.bilinear(result.slews, result.loads, result.values(quantity), row["slew"], row["load"])
            ratio = max(ratio, abs(guess - row[quantity]) / limit(row[quantity]))
        worst[cell] = ratio
    return worst


def characterise_arc(setup):
    """Delay, slew and energy tables of one arc at one corner, one process a round."""
    (s_low, s_high), (l_low, l_high) = kit.index_range(setup.corner.name, setup.netlist.name,
                                                       setup.arc.output, setup.arc.related)
    slews = list(np.geomspace(s_low, s_high, GRID_POINTS))
    loads = list(np.geomspace(l_low, l_high, GRID_POINTS))
    estimate = calibrate(setup, slews, loads)

    # The table's corners stay grid points through refinement, and so does the
    # first grid's centre, so the tmax / 4 repeats go into the first round.
    repeats = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]),
               (slews[-1], loads[-1]), (slews[GRID_POINTS // 2], loads[GRID_POINTS // 2])]
    result = ArcResult(setup.arc, slews, loads, {})
    simulated, checked = {}, {}
    pending = grid_cells(slews, loads)
    specs = [(s, l, 1.0) for s, l in itertools.product(slews, loads)]
    specs += [(*centre(cell), 1.0) for cell in pending] + [(s, l, 4.0) for s, l in repeats]

    for round_number in range(REFINE_ROUNDS + 1):
        rows = simulate(setup, specs, estimate, f"round{round_number}")
        simulated.update({(s, l): row for (s, l, divisor), row in rows.items() if divisor == 1.0})
        result.rows = {pair: simulated[pair] for pair in itertools.product(result.slews, result.loads)}
        if round_number == 0:
            result.convergence = convergence_report(result, {(s, l): rows[(s, l, 4.0)] for s, l in repeats})

        checked.update(midpoint_errors(result, {cell: simulated[centre(cell)] for cell in pending}))
        failing = [cell for cell in grid_cells(result.slews, result.loads) if checked[cell] > 1.0]
        new_slews = sorted({centre(cell)[0] for cell in failing} - set(result.slews))
        new_loads = sorted({centre(cell)[1] for cell in failing} - set(result.loads))
        if not failing or round_number == REFINE_ROUNDS or len(result.slews) + len(new_slews) > MAX_AXIS_POINTS \
                or len(result.loads) + len(new_loads) > MAX_AXIS_POINTS:
            break

        result.slews = sorted(result.slews + new_slews)
        result.loads = sorted(result.loads + new_loads)
        pending = [cell for cell in grid_cells(result.slews, result.loads) if cell not in checked]
        specs = [(s, l, 1.0) for s, l in itertools.product(result.slews, result.loads) if (s, l) not in simulated]
        specs += [(*centre(cell), 1.0) for cell in pending]

    final = {cell: checked[cell] for cell in grid_cells(result.slews, result.loads)}
    result.midpoint_where = max(final, key=final.get)
    result.midpoint_error = final[result.midpoint_where]
    result.midpoint_checked = len(checked)
    return result


# ------------------------------------------------------------------------------
#  Time-step check
# ------------------------------------------------------------------------------

def convergence_report(result, fine):
    """Gap between tmax and tmax / 4 runs, as a share of the allowance, point by point."""
    report = []
    for pair, precise_row in fine.items():
        for quantity in QUANTITIES:
            coarse, precise = result.rows[pair][quantity], precise_row[quantity]
            report.append((pair, quantity, coarse, precise,
                           abs(coarse - precise) / measure.convergence_limit(precise)))
    return report


# ------------------------------------------------------------------------------
#  Static states
# ------------------------------------------------------------------------------

def leakage(cell_spec, corner, netlist_cell, path, run_root):
    """Supply power in W for every input state, from an operating point each."""
    states = list(itertools.product((0, 1), repeat=len(cell_spec.inputs)))
    params = " ".join(f"in_{pin.lower()}=0" for pin in cell_spec.inputs)
    inputs = "\n".join(f"vin_{pin.lower()} {pin.lower()}_node 0 'in_{pin.lower()}'" for pin in cell_spec.inputs)
    nodes = []
    for port in netlist_cell.ports:
        if port in netlist_cell.supplies:
            nodes.append(port.lower())
        elif port in cell_spec.inputs:
            nodes.append(f"{port.lower()}_node")
        else:
            nodes.append("out")

    points, lines = [], []
    for index, state in enumerate(states):
        name = f"s{index:02d}"
        for pin, level in zip(cell_spec.inputs, state):
            lines.append(f"alterparam in_{pin.lower()}={spice_number(level * corner.vdd)}")
        lines += ["reset", "op", f"write {name}.raw", "destroy all"]
        points.append(ngspice.Point(name, None, {"state": state}))

    # gmin sits across every junction, and at its default of 1e-12 S it carries
    # more current than the off devices do, so leakage is taken at 1e-15 S.
    simulator = dict(SIMULATOR, options="gmin=1e-15")
    text = deck.render(
        "cell_leakage.sp", cell=netlist_cell.name, corner=corner.name, models=kit.model_library(),
        process=corner.process, netlist=path.resolve(), temp=spice_number(corner.temp),
        vdd=spice_number(corner.vdd), state_params=params, supplies=supply_lines(netlist_cell),
        inputs=inputs, ports=" ".join(nodes), saves=supply_saves(netlist_cell) + " v(out)",
        points="\n".join(lines), **simulator)

    def reduce(point, traces):
        current = sum(-float(traces[f"i(v{port.lower()})"][0])
                      for port in netlist_cell.supplies if cells.RAILS[port] == "vdd")
        return point.params["state"], current * corner.vdd

    run_dir = run_root / f"{netlist_cell.name}.leakage.{corner.name}"
    return dict(ngspice.run_points(text, run_dir, points, reduce))
