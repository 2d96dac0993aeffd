# ------------------------------------------------------------------------------
#  liberty.py    NLDM Liberty writer
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from iffy import cells

NS = 1e-9
PF = 1e-12
PJ = 1e-12
NW = 1e-9

CONSTRAINT_TEMPLATE = "iffy_constraint_{}x{}"
PULSE_TEMPLATE      = "iffy_pulse_{}"
RECEIVER_TEMPLATE   = "iffy_receiver_{}"


class LibertyError(ValueError):
    pass


@dataclass
class CellData:
    spec:      cells.CellSpec
    supplies:  tuple
    area:      float
    rise_capacitance: dict
    fall_capacitance: dict
    leakage:   dict
    arcs:      list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    # {pin: {"rise": (slews, C1s, C2s), "fall": (slews, C1s, C2s)}}, the receiver's pieces
    # before and after the pin's 50 % crossing at each input slew
    receiver_capacitance: dict = field(default_factory=dict)


def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"{value} is not a finite number")
    return f"{value:.7g}"


def row(values, scale):
    return '"' + ", ".join(number(value / scale) for value in values) + '"'


def ordinals(count):
    return '"' + ", ".join(str(index + 1) for index in range(count)) + '"'


def when(pairs):
    """A `when` string from (pin, level) pairs."""
    return "&".join(pin if level else "!" + pin for pin, level in pairs)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("  " * self.depth + text if text else "")

    def attribute(self, name, value, quote=False):
        self.line(f'{name} : "{value}";' if quote else f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def values(self, rows):
        self.line("values ( \\")
        for index, text in enumerate(rows):
            self.line(f"  {text}{', \\' if index < len(rows) - 1 else ' \\'}")
        self.line(");")

    def table(self, name, template, index_1, index_2, values, scale, index_2_scale=PF):
        self.open(f'{name} ("{template}")')
        self.line(f"index_1 ({row(index_1, NS)});")
        if index_2 is None:
            self.line(f"values ({row(values, scale)});")
        else:
            self.line(f"index_2 ({row(index_2, index_2_scale)});")
            self.values([row(values[index], scale) for index in range(len(index_1))])
        self.close()

    def template(self, kind, name, variables, sizes):
        self.open(f'{kind} ("{name}")')
        for number_, variable in enumerate(variables, 1):
            self.attribute(f"variable_{number_}", variable)
        for number_, size in enumerate(sizes, 1):
            self.line(f"index_{number_} ({ordinals(size)});")
        self.close()


def receiver_tables(cell, pin, receiver):
    """The pin's receiver pieces checked: {edge: (slews, C1s, C2s)}, each piece a positive
    value at every slew of a strictly increasing index."""
    pieces = receiver.get(pin)
    if not pieces:
        raise LibertyError(f"{cell} pin {pin} has no receiver capacitance")
    for edge in ("rise", "fall"):
        entry = pieces.get(edge)
        if entry is None or len(entry) != 3:
            raise LibertyError(f"{cell} pin {pin} has no two receiver pieces for {edge}")
        slews = [float(value) for value in entry[0]]
        if len(slews) < 2 or any(not math.isfinite(value) or value <= 0.0 for value in slews) \
                or any(b <= a for a, b in zip(slews, slews[1:])):
            raise LibertyError(f"{cell} pin {pin} receiver slews for {edge} are not two or more increasing times")
        for piece in (1, 2):
            values = [float(value) for value in entry[piece]]
            if len(values) != len(slews):
                raise LibertyError(f"{cell} pin {pin} receiver_capacitance{piece}_{edge} holds {len(values)} "
                                   f"values for {len(slews)} slews")
            bad = [value for value in values if not (math.isfinite(value) and value > 0.0)]
            if bad:
                raise LibertyError(f"{cell} pin {pin} receiver_capacitance{piece}_{edge} {bad[0]} is not positive")
    return pieces


def write_receiver(out, cell, pin, receiver):
    """The pin's receiver_capacitance group: piece 1 up to the pin's 50 % crossing and piece 2
    after it, for each edge, indexed by the input slew."""
    pieces = receiver_tables(cell, pin, receiver)
    out.open("receiver_capacitance ()")
    for piece in (1, 2):
        for edge in ("rise", "fall"):
            slews, values = pieces[edge][0], pieces[edge][piece]
            out.table(f"receiver_capacitance{piece}_{edge}", RECEIVER_TEMPLATE.format(len(slews)), slews, None,
                      values, PF)
    out.close()


def write_arc_receiver(out, cell, arc, shape):
    """The arc's receiver_capacitance tables in its timing group: the related pin's pieces by
    its own slew and the load on the output."""
    for piece in (1, 2):
        for edge in ("rise", "fall"):
            pair = arc.receivers.get(edge)
            if pair is None or len(pair) != 2:
                raise LibertyError(f"{cell} {arc.arc.name} has no two receiver pieces for {edge}")
            values = np.asarray(pair[piece - 1], dtype=float)
            if values.shape != (len(arc.slews), len(arc.loads)):
                raise LibertyError(f"{cell} {arc.arc.name} receiver_capacitance{piece}_{edge} is {values.shape}, "
                                   f"not {len(arc.slews)} by {len(arc.loads)}")
            if not np.all(np.isfinite(values) & (values > 0.0)):
                raise LibertyError(f"{cell} {arc.arc.name} receiver_capacitance{piece}_{edge} holds a value that "
                                   f"is not positive")
            out.table(f"receiver_capacitance{piece}_{edge}", f"iffy_delay_{shape}", arc.slews, arc.loads, values, PF)


# ------------------------------------------------------------------------------
#  Library
# ------------------------------------------------------------------------------

def write(path, corner, threshold, cell_data, generator):
    name = f"iffy_lpflow_{corner.name}"
    condition = corner.reference
    out = Writer()
    out.line(f"/* {name}: written by {generator} from the project's own ngspice runs. */")
    out.open(f'library ("{name}")')
    out.line("technology (cmos);")
    out.attribute("delay_model", "table_lookup")
    out.attribute("time_unit", "1ns", quote=True)
    out.attribute("voltage_unit", "1V", quote=True)
    out.attribute("current_unit", "1mA", quote=True)
    out.attribute("leakage_power_unit", "1nW", quote=True)
    out.attribute("pulling_resistance_unit", "1kohm", quote=True)
    out.line("capacitive_load_unit (1, pf);")
    out.line()

    thresholds = [
        ("input_threshold_pct_rise",      threshold.input_rise),
        ("input_threshold_pct_fall",      threshold.input_fall),
        ("output_threshold_pct_rise",     threshold.output_rise),
        ("output_threshold_pct_fall",     threshold.output_fall),
        ("slew_lower_threshold_pct_rise", threshold.slew_low_rise),
        ("slew_upper_threshold_pct_rise", threshold.slew_high_rise),
        ("slew_lower_threshold_pct_fall", threshold.slew_low_fall),
        ("slew_upper_threshold_pct_fall", threshold.slew_high_fall),
    ]
    for key, value in thresholds:
        out.attribute(key, number(value * 100.0))
    out.attribute("slew_derate_from_library", number(threshold.slew_derate))
    out.line()

    # Every pin carries its own capacitance and every cell its leakage, so the
    # defaults below are never used for a cell of this library.
    slews = [slew for data in cell_data for arc in data.arcs for slew in arc.slews]
    out.attribute("in_place_swap_mode", "match_footprint")
    out.attribute("default_cell_leakage_power", "0")
    out.attribute("default_fanout_load", "1")
    out.attribute("default_inout_pin_cap", "0")
    out.attribute("default_input_pin_cap", "0")
    out.attribute("default_output_pin_cap", "0")
    out.attribute("default_leakage_power_density", "0")
    if slews:
        out.attribute("default_max_transition", number(max(slews) / NS))
    out.line()

    out.attribute("nom_process", "1")
    out.attribute("nom_voltage", number(corner.vdd))
    out.attribute("nom_temperature", number(corner.temp))
    out.open(f'operating_conditions ("{condition}")')
    out.attribute("process", "1")
    out.attribute("voltage", number(corner.vdd))
    out.attribute("temperature", number(corner.temp))
    out.close()
    out.attribute("default_operating_conditions", condition, quote=True)
    out.line()

    rails = sorted({port for data in cell_data for port in data.supplies})
    for port in rails:
        level = corner.vdd if cells.RAILS[port] == "vdd" else 0.0
        out.line(f"voltage_map ({port}, {number(level)});")
    out.line()

    shapes = sorted({(len(arc.slews), len(arc.loads)) for data in cell_data for arc in data.arcs})
    for slew_count, load_count in shapes:
        out.template("lu_table_template", f"iffy_delay_{slew_count}x{load_count}",
                     ("input_net_transition", "total_output_net_capacitance"), (slew_count, load_count))
        out.template("power_lut_template", f"iffy_energy_{slew_count}x{load_count}",
                     ("input_transition_time", "total_output_net_capacitance"), (slew_count, load_count))
    constraint_shapes = sorted({(len(table.related_slews), len(table.constrained_slews))
                                for data in cell_data for table in data.constraints})
    for related, constrained in constraint_shapes:
        if constrained:
            out.template("lu_table_template", CONSTRAINT_TEMPLATE.format(related, constrained),
                         ("related_pin_transition", "constrained_pin_transition"), (related, constrained))
        else:
            out.template("lu_table_template", PULSE_TEMPLATE.format(related),
                         ("related_pin_transition",), (related,))

    receiver_sizes = sorted({len(receiver_tables(data.spec.name, pin, data.receiver_capacitance)[edge][0])
                             for data in cell_data for pin in data.spec.inputs for edge in ("rise", "fall")})
    for size in receiver_sizes:
        out.template("lu_table_template", RECEIVER_TEMPLATE.format(size), ("input_net_transition",), (size,))

    for data in cell_data:
        out.line()
        write_cell(out, data)

    out.close()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out.lines) + "\n")


# ------------------------------------------------------------------------------
#  Cell
# ------------------------------------------------------------------------------

def write_constraints(out, tables, pin):
    """Setup, hold and pulse-width groups of one constrained pin, a group a timing type."""
    groups = {}
    for table in tables:
        if table.pin == pin:
            groups.setdefault((table.timing_type, table.related_pin), []).append(table)
    for (timing_type, related), members in groups.items():
        out.open("timing ()")
        out.attribute("related_pin", related, quote=True)
        out.attribute("timing_type", timing_type)
        for table in sorted(members, key=lambda item: item.edge, reverse=True):
            if table.constrained_slews:
                template = CONSTRAINT_TEMPLATE.format(len(table.related_slews), len(table.constrained_slews))
                out.table(f"{table.edge}_constraint", template, table.related_slews, table.constrained_slews,
                          table.values, NS, index_2_scale=NS)
            else:
                out.table(f"{table.edge}_constraint", PULSE_TEMPLATE.format(len(table.related_slews)),
                          table.related_slews, None, table.values, NS)
        out.close()


def write_cell(out, data):
    spec = data.spec
    power = "KAPWR" if "KAPWR" in data.supplies else "VPWR"
    out.open(f'cell ("{spec.name}")')
    out.attribute("area", number(data.area))
    out.attribute("cell_footprint", spec.footprint, quote=True)
    if power == "KAPWR":
        out.attribute("always_on", "true")
    for key, value in spec.attributes.items():
        out.attribute(key, value)

    for port in data.supplies:
        out.open(f'pg_pin ("{port}")')
        out.attribute("voltage_name", port, quote=True)
        out.attribute("pg_type", cells.PG_TYPES[port])
        if cells.PG_TYPES[port] in ("nwell", "pwell"):
            out.attribute("physical_connection", "device_layer")
        out.close()

    for pairs, watts in sorted(data.leakage.items()):
        out.open("leakage_power ()")
        out.attribute("when", when(pairs), quote=True)
        out.attribute("value", number(watts / NW))
        out.close()
    out.attribute("cell_leakage_power", number(sum(data.leakage.values()) / len(data.leakage) / NW))

    if spec.latch:
        out.open(f'latch ("{spec.latch.state}", "{spec.latch.state}_N")')
        out.attribute("data_in", spec.latch.data, quote=True)
        out.attribute("enable", spec.latch.enable, quote=True)
        out.close()

    for pin in spec.inputs:
        rise, fall = data.rise_capacitance[pin], data.fall_capacitance[pin]
        slews = [slew for arc in data.arcs if arc.arc.related == pin for slew in arc.slews]
        out.open(f'pin ("{pin}")')
        out.attribute("direction", "input")
        for key, value in spec.pin_attributes.get(pin, {}).items():
            out.attribute(key, value)
        out.attribute("capacitance", number((rise + fall) / 2.0 / PF))
        out.attribute("rise_capacitance", number(rise / PF))
        out.attribute("fall_capacitance", number(fall / PF))
        write_receiver(out, spec.name, pin, data.receiver_capacitance)
        if slews:
            out.attribute("max_transition", number(max(slews) / NS))
        out.attribute("related_power_pin", power, quote=True)
        out.attribute("related_ground_pin", "VGND", quote=True)
        write_constraints(out, data.constraints, pin)
        out.close()

    out.open(f'pin ("{spec.output}")')
    out.attribute("direction", "output")
    out.attribute("function", spec.function, quote=True)
    out.attribute("power_down_function", f"!{power}+VGND", quote=True)
    out.attribute("related_power_pin", power, quote=True)
    out.attribute("related_ground_pin", "VGND", quote=True)
    if data.arcs:
        out.attribute("max_capacitance", number(min(max(arc.loads) for arc in data.arcs) / PF))
        transitions = [value for arc in data.arcs for quantity in ("rise_transition", "fall_transition")
                       for value in arc.values(quantity).flatten()]
        out.attribute("max_transition", number(max(transitions) / NS))
    for arc in data.arcs:
        shape = f"{len(arc.slews)}x{len(arc.loads)}"
        out.open("timing ()")
        out.attribute("related_pin", arc.arc.related, quote=True)
        out.attribute("timing_sense", arc.arc.sense)
        out.attribute("timing_type", arc.arc.timing_type)
        if arc.arc.side:
            out.attribute("when", arc.arc.when, quote=True)
            out.attribute("sdf_cond", arc.arc.when, quote=True)
        for quantity in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            out.table(quantity, f"iffy_delay_{shape}", arc.slews, arc.loads, arc.values(quantity), NS)
        write_arc_receiver(out, spec.name, arc, shape)
        out.close()

        out.open("internal_power ()")
        out.attribute("related_pin", arc.arc.related, quote=True)
        if arc.arc.side:
            out.attribute("when", arc.arc.when, quote=True)
        out.table("rise_power", f"iffy_energy_{shape}", arc.slews, arc.loads, arc.values("rise_energy"), PJ)
        out.table("fall_power", f"iffy_energy_{shape}", arc.slews, arc.loads, arc.values("fall_energy"), PJ)
        out.close()
    out.close()
    out.close()
