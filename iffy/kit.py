# ------------------------------------------------------------------------------
#  kit.py    process kit paths, corner table, Liberty header
# ------------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty


class KitError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Kits and corners
# ------------------------------------------------------------------------------

KITS = {"sky130A": "sky130_fd_sc_hd"}


@dataclass(frozen=True)
class Corner:
    name:      str
    process:   str
    vdd:       float
    temp:      float
    reference: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.80,  25, "tt_025C_1v80"),
    "ss": Corner("ss", "ss", 1.60, 100, "ss_100C_1v60"),
    "ff": Corner("ff", "ff", 1.95, -40, "ff_n40C_1v95"),
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; the corner table holds {', '.join(CORNERS)}")
    return CORNERS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; set it to the folder that holds sky130A")
    return Path(root)


def library_name(kit="sky130A"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; this bench serves {', '.join(KITS)}")
    return KITS[kit]


def kit_dir(kit="sky130A"):
    library_name(kit)
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} not found at {path}")
    return path


def model_library(kit="sky130A"):
    return _existing(kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice")


# The kit's library file holds 19 sections, every one of which includes the
# whole model set, and ngspice reads the files of every section before it
# keeps the one named: 5.05 s for one operating point of inv_1 at tt, against
# 0.45 s with the tt section's own lines in the deck (2026-12-21, jemalloc
# preloaded). The decks therefore hold the named section's lines, each
# include made absolute.
SECTION_LINE = re.compile(r"^\.(param|include|inc)\b", re.IGNORECASE)


def model_section(process, kit="sky130A"):
    """The lines of one section of the kit's model library, for a deck in place of its .lib
    line: every .param line as it stands and every .include with its path made absolute."""
    path = model_library(kit)
    lines, inside, found = [], False, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not inside:
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == process:
                inside = found = True
            continue
        if len(words) == 2 and words[0].lower() == ".endl" and words[1] == process:
            inside = False
            break
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not SECTION_LINE.match(stripped):
            raise KitError(f"{path}:{number}: section {process} holds {stripped!r}, neither .param nor .include")
        if stripped.lower().startswith(".inc"):
            target = stripped.split(None, 1)[1].strip().strip("'\"")
            included = Path(os.path.normpath(path.parent / target))
            if not included.is_file():
                raise KitError(f"{path}:{number}: section {process} includes {included}, which is not a file")
            lines.append(f'.include "{included}"')
        else:
            lines.append(stripped)
    if not found:
        raise KitError(f"{path} has no section {process!r}")
    if inside:
        raise KitError(f"{path}: section {process} has no .endl")
    return "\n".join([f"* section {process} of {path}", *lines])


def model_init(kit="sky130A"):
    return _existing(kit_dir(kit) / "libs.tech" / "combined" / "spinit")


def cell_spice(kit="sky130A"):
    library = library_name(kit)
    return _existing(kit_dir(kit) / "libs.ref" / library / "spice" / f"{library}.spice")


def shipped_liberty(corner_name, kit="sky130A"):
    library = library_name(kit)
    reference = corner(corner_name).reference
    return _existing(kit_dir(kit) / "libs.ref" / library / "lib" / f"{library}__{reference}.lib")


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


# ------------------------------------------------------------------------------
#  Liberty header
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    input_rise:  float
    input_fall:  float
    output_rise: float
    output_fall: float
    slew_low_rise:  float
    slew_high_rise: float
    slew_low_fall:  float
    slew_high_fall: float
    slew_derate: float

    def full_ramp(self, slew):
        """Rail-to-rail duration of a straight ramp whose table slew is slew."""
        return slew * self.slew_derate / (self.slew_high_rise - self.slew_low_rise)

    def table_slew(self, low_to_high):
        """Table slew of an edge whose threshold-to-threshold time is given."""
        return low_to_high / self.slew_derate


HEADER_KEYS = {
    "input_rise":     "input_threshold_pct_rise",
    "input_fall":     "input_threshold_pct_fall",
    "output_rise":    "output_threshold_pct_rise",
    "output_fall":    "output_threshold_pct_fall",
    "slew_low_rise":  "slew_lower_threshold_pct_rise",
    "slew_high_rise": "slew_upper_threshold_pct_rise",
    "slew_low_fall":  "slew_lower_threshold_pct_fall",
    "slew_high_fall": "slew_upper_threshold_pct_fall",
    "slew_derate":    "slew_derate_from_library",
}


def read_header(path):
    """Library-level attributes of a Liberty file, cells left out."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file missing: {path}")
    text = path.read_text()

    # The shipped files run to 13 MB, so only the text ahead of the first
    # cell group goes through the parser.
    start = text.find("\n    cell (")
    if start < 0:
        start = text.find("cell (")
    if start < 0:
        raise KitError(f"{path}: no cell group, so the header has no end")
    try:
        return parse_liberty(text[:start] + "\n}\n")
    except Exception as error:
        raise KitError(f"{path}: header does not parse: {error}") from error


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def units(path):
    """Time and capacitance units of a Liberty header, in s and F."""
    time_text = _attribute_text(path, "time_unit").strip(' :"').lower()
    match = re.fullmatch(r"(1|10|100)([fpnum]?)s", time_text)
    if not match:
        raise KitError(f"{path}: time_unit {time_text!r} not understood")
    time_unit = float(match[1]) * SCALE[match[2]]

    load_text = _attribute_text(path, "capacitive_load_unit")
    match = re.fullmatch(r'\(\s*([0-9.eE+-]+)\s*,\s*"?([fpnum]?)f"?\s*\)', load_text.strip().lower())
    if not match:
        raise KitError(f"{path}: capacitive_load_unit {load_text!r} not understood")
    return time_unit, float(match[1]) * SCALE[match[2]]


def _attribute_text(path, name):
    for line in Path(path).open():
        words = line.strip()
        if words.startswith(name):
            return words[len(name):].rstrip(" ;")
        if words.startswith("cell ("):
            break
    raise KitError(f"{path}: header has no {name}")


def thresholds(path):
    header = read_header(path)
    values = {}
    for field, key in HEADER_KEYS.items():
        value = header[key]
        if value is None:
            raise KitError(f"{path}: header has no {key}")
        try:
            values[field] = float(value)
        except (TypeError, ValueError):
            raise KitError(f"{path}: {key} is {value!r}, not a number") from None
    for field, value in values.items():
        if field != "slew_derate" and not 0.0 < value < 100.0:
            raise KitError(f"{path}: {HEADER_KEYS[field]} = {value} lies outside 0 to 100 %")
    for low, high in (("slew_low_rise", "slew_high_rise"), ("slew_low_fall", "slew_high_fall")):
        if not values[low] < values[high]:
            raise KitError(f"{path}: {HEADER_KEYS[low]} = {values[low]} is not below "
                           f"{HEADER_KEYS[high]} = {values[high]}")
    if values["slew_high_rise"] - values["slew_low_rise"] != values["slew_high_fall"] - values["slew_low_fall"]:
        raise KitError(f"{path}: rise and fall slew spans differ")
    if values["slew_derate"] <= 0.0:
        raise KitError(f"{path}: slew_derate_from_library must be positive")
    return Thresholds(**{field: value / 100.0 if field != "slew_derate" else value
                         for field, value in values.items()})


# ------------------------------------------------------------------------------
#  Cell views
# ------------------------------------------------------------------------------

def cell_area(cell, kit_name="sky130A"):
    """Cell area in um2 from the SIZE line of the kit's LEF."""
    library = library_name(kit_name)
    lef = _existing(kit_dir(kit_name) / "libs.ref" / library / "lef" / f"{library}.lef")
    inside = False
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            if len(words) < 4 or words[2] != "BY":
                raise KitError(f"{lef}: unparsed SIZE line of {cell}: {line.strip()!r}")
            return float(words[1]) * float(words[3])
        elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
            break
    raise KitError(f"{lef}: no SIZE for {cell}")


def cell_group(corner_name, cell, kit_name="sky130A"):
    """The parsed cell group of the shipped Liberty, for its index ranges."""
    return liberty_cell(shipped_liberty(corner_name, kit_name), cell)


def liberty_cell(path, cell):
    """The parsed group of one cell of a Liberty file."""
    path = Path(path)
    text = _existing(path).read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise KitError(f"{path}: no cell {cell}")
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                break
    else:
        raise KitError(f"{path}: cell {cell} has no closing brace")
    try:
        return parse_liberty("library (kit) {\n" + text[start:index + 1] + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        raise KitError(f"{path}: cell {cell} does not parse: {error}") from error


def pin_capacitance(path, cell, pin):
    """rise_capacitance and fall_capacitance of one input pin of a Liberty cell, in F."""
    group = liberty_cell(path, cell)
    _, unit = units(path)
    for pin_group in group.get_groups("pin"):
        if pin_group.args[0] != pin:
            continue
        found = {}
        for edge in ("rise", "fall"):
            value = pin_group[f"{edge}_capacitance"]
            try:
                found[edge] = float(value) * unit
            except (TypeError, ValueError):
                raise KitError(f"{path}: {cell} pin {pin} has no {edge}_capacitance") from None
            if not (math.isfinite(found[edge]) and found[edge] > 0.0):
                raise KitError(f"{path}: {cell} pin {pin} {edge}_capacitance {value} is not a positive value")
        return found
    raise KitError(f"{path}: {cell} has no pin {pin}")


def _receiver_pieces(path, where, group, loaded):
    """Both receiver pieces of each edge in a Liberty group that holds them, in s and F:
    {edge: (slews, loads, C1, C2)}, loads empty and each piece a row of values where the
    tables are not loaded, else each piece by slew and load."""
    time_unit, unit = units(path)

    def piece_table(name):
        tables = group.get_groups(name)
        if len(tables) != 1:
            raise KitError(f"{path}: {where} has {len(tables)} {name} groups, not one")
        try:
            slews = tuple(float(value) * time_unit for value in tables[0].get_array("index_1").flatten())
            loads = tuple(float(value) * unit for value in tables[0].get_array("index_2").flatten()) if loaded else ()
            values = np.array(tables[0].get_array("values"), dtype=float) * unit
        except Exception:
            raise KitError(f"{path}: {where} {name} has no indices and values that read as numbers") from None
        shape = (len(slews), len(loads)) if loaded else (1, len(slews))
        if len(slews) < 2 or (loaded and len(loads) < 2) or values.shape != shape:
            raise KitError(f"{path}: {where} {name} holds {values.size} values on {len(slews)} slews"
                           + (f" and {len(loads)} loads" if loaded else "") + ", not one a point on two or more")
        if not (np.all(np.isfinite(values) & (values > 0.0)) and all(value > 0.0 for value in (*slews, *loads))
                and all(b > a for axis in (slews, loads) for a, b in zip(axis, axis[1:]))):
            raise KitError(f"{path}: {where} {name} is not positive on increasing indices")
        return slews, loads, values if loaded else values[0]

    found = {}
    for edge in ("rise", "fall"):
        (slews, loads, first), others = (piece_table(f"receiver_capacitance{piece}_{edge}") for piece in (1, 2))
        if others[:2] != (slews, loads):
            raise KitError(f"{path}: {where} receiver pieces of {edge} lie on unlike indices")
        found[edge] = (slews, loads, first, others[2])
    return found


def receiver_capacitance(path, cell, pin):
    """The receiver_capacitance tables of one input pin of a Liberty cell, in s and F:
    {"rise": (slews, C1s, C2s), "fall": ...}, piece 1 before the pin's 50 % crossing and
    piece 2 after it, on one index of input slews."""
    group = liberty_cell(path, cell)
    for pin_group in group.get_groups("pin"):
        if pin_group.args[0] != pin:
            continue
        receivers = pin_group.get_groups("receiver_capacitance")
        if len(receivers) != 1:
            raise KitError(f"{path}: {cell} pin {pin} has {len(receivers)} receiver_capacitance groups, not one")
        found = _receiver_pieces(path, f"{cell} pin {pin}", receivers[0], loaded=False)
        return {edge: (slews, tuple(first), tuple(second)) for edge, (slews, _, first, second) in found.items()}
    raise KitError(f"{path}: {cell} has no pin {pin}")


def arc_receiver_capacitance(path, cell, pin, output):
    """The receiver_capacitance tables in the timing group of one arc from pin to output, in
    s and F: {"rise": (slews, loads, C1, C2), "fall": ...}, each piece by the pin's slew and
    the output's load."""
    group = liberty_cell(path, cell)
    for pin_group in group.get_groups("pin"):
        if pin_group.args[0] != output:
            continue
        timings = [timing for timing in pin_group.get_groups("timing") if timing["related_pin"] == pin]
        if len(timings) != 1:
            raise KitError(f"{path}: {cell} has {len(timings)} timing groups from {pin} to {output}, not one")
        return _receiver_pieces(path, f"{cell} arc {pin} to {output}", timings[0], loaded=True)
    raise KitError(f"{path}: {cell} has no pin {output}")


def index_range(corner_name, cell, pin, related_pin, kit_name="sky130A"):
    """Least and greatest slew and load indices of one kit timing arc, in s and F."""
    group = cell_group(corner_name, cell, kit_name)
    for pin_group in group.get_groups("pin"):
        if pin_group.args[0] != pin:
            continue
        for timing in pin_group.get_groups("timing"):
            if timing["related_pin"] != related_pin:
                continue
            table = timing.get_groups("cell_rise")[0]
            slews = [float(value) for value in table.get_array("index_1").flatten()]
            loads = [float(value) for value in table.get_array("index_2").flatten()]
            time_unit, capacitance_unit = units(shipped_liberty(corner_name, kit_name))
            return ((min(slews) * time_unit, max(slews) * time_unit),
                    (min(loads) * capacitance_unit, max(loads) * capacitance_unit))
    raise KitError(f"{cell}: no kit arc {related_pin} to {pin} at {corner_name}")
