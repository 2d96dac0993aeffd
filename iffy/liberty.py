# ------------------------------------------------------------------------------
#  liberty.py    NLDM Liberty writer
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from iffy import cells

NS = 1e-9
PF = 1e-12
PJ = 1e-12
NW = 1e-9


@dataclass
class CellData:
    spec:      cells.CellSpec
    supplies:  tuple
    area:      float
    rise_capacitance: dict
    fall_capacitance: dict
    leakage:   dict
    arcs:      list = field(default_factory=list)


def number(value):
    return f"{value:.7g}"


def row(values, scale):
    return '"' + ", ".join(number(value / scale) for value in values) + '"'


def when(pins, state):
    return "&".join(pin if level else "!" + pin for pin, level in zip(pins, state))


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

    def table(self, name, template, slews, loads, values, scale):
        self.open(f'{name} ("{template}")')
        self.line(f"index_1 ({row(slews, NS)});")
        self.line(f"index_2 ({row(loads, PF)});")
        rows = [row(values[index], scale) for index in range(len(slews))]
        self.line("values ( \\")
        for index, text in enumerate(rows):
            self.line(f"  {text}{', \\' if index < len(rows) - 1 else ' \\'}")
        self.line(");")
        self.close()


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
    for slews, loads in shapes:
        out.open(f'lu_table_template ("iffy_delay_{slews}x{loads}")')
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.close()
        out.open(f'power_lut_template ("iffy_energy_{slews}x{loads}")')
        out.attribute("variable_1", "input_transition_time")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.close()

    for data in cell_data:
        out.line()
        write_cell(out, data, corner)

    out.close()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out.lines) + "\n")


# ------------------------------------------------------------------------------
#  Cell
# ------------------------------------------------------------------------------

def write_cell(out, data, corner):
    spec = data.spec
    power = "KAPWR" if "KAPWR" in data.supplies else "VPWR"
    out.open(f'cell ("{spec.name}")')
    out.attribute("area", number(data.area))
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

    for state, watts in sorted(data.leakage.items()):
        out.open("leakage_power ()")
        out.attribute("when", when(spec.inputs, state), quote=True)
        out.attribute("value", number(watts / NW))
        out.close()
    out.attribute("cell_leakage_power", number(sum(data.leakage.values()) / len(data.leakage) / NW))

    for pin in spec.inputs:
        rise, fall = data.rise_capacitance[pin], data.fall_capacitance[pin]
        slews = [slew for arc in data.arcs if arc.arc.related == pin for slew in arc.slews]
        out.open(f'pin ("{pin}")')
        out.attribute("direction", "input")
        out.attribute("capacitance", number((rise + fall) / 2.0 / PF))
        out.attribute("rise_capacitance", number(rise / PF))
        out.attribute("fall_capacitance", number(fall / PF))
        if slews:
            out.attribute("max_transition", number(max(slews) / NS))
        out.attribute("related_power_pin", power, quote=True)
        out.attribute("related_ground_pin", "VGND", quote=True)
        out.close()

    out.open(f'pin ("{spec.output}")')
    out.attribute("direction", "output")
    out.attribute("function", spec.function, quote=True)
    out.attribute("power_down_function", f"!{power}+VGND", quote=True)
    out.attribute("related_power_pin", power, quote=True)
    out.attribute("related_ground_pin", "VGND", quote=True)
    if data.arcs:
        out.attribute("max_capacitance", number(min(max(arc.loads) for arc in data.arcs) / PF))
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
