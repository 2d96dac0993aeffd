# ------------------------------------------------------------------------------
#  histograms.py    timing error histograms per arc class
# ------------------------------------------------------------------------------

import argparse
import bisect
import csv
import json
import math
import statistics
import sys
from pathlib import Path

from iffy import cells, kit, sta

GENERATOR      = "python -m iffy histograms"
TREE_GENERATOR = "python -m iffy trees"
TREE_FILES     = "spec/trees_*/*/trees/errors.json"
CALCULATOR     = sta.GATED
CORNERS        = tuple(kit.CORNERS)
BAR_WIDTH      = 30

# A value on an edge is counted in the bin above it, so 0 falls in 0 to 1 and
# -1 in -1 to 0.
EDGES = (-math.inf, -10.0, -5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0, 10.0, math.inf)

CLASSES = ("combinational delay", "combinational slew", "latch D to Q", "latch SLEEP_B to Q", "constraints")
LATCH_CLASSES = {"D_Q": "latch D to Q", "SLEEP_B_Q": "latch SLEEP_B to Q"}
NOUNS         = {"constraints": "constraint"}
CONSTRAINTS   = ("setup", "hold", "pulse")
QUANTITIES    = ("delay", "slew", *CONSTRAINTS)

# title, and what is set against what
SOURCES = {
    "grid":    ("Liberty against ngspice on grid points", "the Liberty tables against ngspice on grid points"),
    "between": ("Liberty against ngspice between grid points",
                "the Liberty tables against ngspice between grid points"),
    "kit":     ("Own tables against the kit", "the own tables against the kit's"),
    "sta":     (f"STA {CALCULATOR} on trees", f"STA with {CALCULATOR} against the tree references"),
    "pi":      ("Pi playback on trees", "the pi load playback against the tree references"),
    "driver":  ("Driver playback on trees", "the driver playback against the tree references"),
}
TREE_SOURCES = {"sta": CALCULATOR, "pi": None, "driver": None}

REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES  = {"setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold",
                     "hold_falling": "hold", "min_pulse_width": "pulse"}
TREE_FIELDS = ("model", "calculator", "arc", "edge", "slew", "case", "node", "quantity", "found", "reference")


class HistogramError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Classes and bins
# ------------------------------------------------------------------------------

def arc_class(cell, arc, quantity):
    """The class of an arc of a cell. The arc is written A-Y as in report.json and the
    reference CSV, with any @when, or A_Y as in errors.json."""
    if cell not in cells.CELLS:
        raise HistogramError(f"unknown cell {cell}")
    if quantity not in QUANTITIES:
        raise HistogramError(f"quantity {quantity!r} is none of {', '.join(QUANTITIES)}")
    if quantity in CONSTRAINTS:
        return "constraints"

    spec = cells.CELLS[cell]
    name = arc.split("@")[0].replace("-", "_")
    if name not in {built.name for built in spec.arcs}:
        raise HistogramError(f"{cell} has no arc {arc}")
    if spec.latch:
        return LATCH_CLASSES[name]
    return f"combinational {quantity}"


def bin_index(value):
    """The bin of a finite value, counting a value on an edge in the bin above it."""
    return bisect.bisect_right(EDGES, value) - 1


def bin_counts(values):
    counts = [0] * (len(EDGES) - 1)
    for value in values:
        counts[bin_index(value)] += 1
    return counts


def bin_label(index):
    low, high = EDGES[index], EDGES[index + 1]
    if low == -math.inf:
        return f"below {high:g}"
    if high == math.inf:
        return f"{low:g} and above"
    return f"{low:g} to {high:g}"


def summary(values):
    """Count, median and worst (the largest in size, the positive one of a tie)."""
    if not values:
        return 0, None, None
    return len(values), statistics.median(values), max(values, key=lambda value: (abs(value), value))


# ------------------------------------------------------------------------------
#  Errors
# ------------------------------------------------------------------------------

def number(value, where, field):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HistogramError(f"{where}: {field} is not a number ({value!r})")
    if not math.isfinite(value):
        raise HistogramError(f"{where}: {field} is not finite ({value})")
    return float(value)


def percent(found, reference, where):
    """Signed error in %, over the size of the reference so that a positive error is
    always a found value above its reference."""
    if reference == 0.0:
        raise HistogramError(f"{where}: reference of zero")
    return 100.0 * (found - reference) / abs(reference)


def field_of(entry, name, where):
    if not isinstance(entry, dict) or name not in entry:
        raise HistogramError(f"{where}: no field {name}")
    return entry[name]


def read_json(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise HistogramError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise HistogramError(f"{path}: unreadable ({error})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise HistogramError(f"{path}: not JSON ({error})") from None


def read_report(path):
    """Errors of report.json's timing items, as (source, class, corner, %), and the number of
    constraint items that carry no figures."""
    data = read_json(path)
    checks = data.get("checks") if isinstance(data, dict) else None
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    items = arcs.get("items") if isinstance(arcs, dict) else None
    if not isinstance(items, list):
        raise HistogramError(f"{path}: no checks.arcs.items")

    errors, bare = [], 0
    for position, item in enumerate(items):
        name = field_of(item, "name", f"{path}: checks.arcs.items[{position}]")
        where = f"{path}: {name}"
        parts = str(name).split("/")
        if len(parts) < 3 or parts[2] not in QUANTITIES:
            continue
        if len(parts) not in (5, 6) or (len(parts) == 6 and parts[5] != "between"):
            raise HistogramError(f"{where}: name is not CELL/CORNER/KIND/ARC/EDGE[/between]")
        cell, corner, quantity, arc = parts[:4]
        if corner not in CORNERS:
            raise HistogramError(f"{where}: unknown corner {corner!r}")

        # constraint items carry only a sentence
        if quantity in CONSTRAINTS and not ("table_ps" in item or "ngspice_ps" in item):
            bare += 1
            continue
        liberty = number(field_of(item, "table_ps", where), where, "table_ps")
        runs = field_of(item, "ngspice_ps", where)
        if not isinstance(runs, list) or not runs:
            raise HistogramError(f"{where}: ngspice_ps is not a list of values")
        ngspice = [number(value, where, "ngspice_ps") for value in runs]
        try:
            kind = arc_class(cell, arc, quantity)
        except HistogramError as error:
            raise HistogramError(f"{where}: {error}") from None
        source = "between" if len(parts) == 6 else "grid"
        errors.append((source, kind, corner, percent(liberty, ngspice[0], where)))
    return errors, bare


def reference_quantity(timing_type, table):
    if table in TABLES:
        return TABLES[table]
    if table in CONSTRAINT_TABLES and timing_type in CONSTRAINT_TYPES:
        return CONSTRAINT_TYPES[timing_type]
    raise HistogramError(f"table {table} of timing type {timing_type} is neither a delay, a slew nor a constraint")


def read_reference(path, corner):
    """Errors of the own tables against the kit's at one corner."""
    try:
        with path.open(newline="") as handle:
            rows = list(enumerate(csv.reader(handle), 1))
    except FileNotFoundError:
        raise HistogramError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise HistogramError(f"{path}: unreadable ({error})") from None
    if not rows or rows[0][1] != REFERENCE_COLUMNS:
        raise HistogramError(f"{path}:1: garbled line; the header must be {','.join(REFERENCE_COLUMNS)}")

    errors = []
    for line, row in rows[1:]:
        where = f"{path}:{line}"
        if len(row) != len(REFERENCE_COLUMNS):
            raise HistogramError(f"{where}: garbled line; {len(row)} fields, not {len(REFERENCE_COLUMNS)}")
        cell, arc, timing_type, table, index, own, reference = row
        try:
            own, reference = float(own), float(reference)
            if not index.split() or not all(part.isdigit() for part in index.split()):
                raise ValueError(f"index {index!r} is not grid indices")
            kind = arc_class(cell, arc, reference_quantity(timing_type, table))
        except (ValueError, HistogramError) as error:
            raise HistogramError(f"{where}: garbled line ({error})") from None
        own = number(own, where, "own_ps")
        reference = number(reference, where, "kit_ps")
        errors.append(("kit", kind, corner, percent(own, reference, where)))
    return errors


def read_trees(path):
    """Errors of one tree bench's errors.json, whose corner is that of its folder."""
    corner = path.parent.parent.name
    if corner not in CORNERS:
        raise HistogramError(f"{path}: unknown corner {corner!r}")
    data = read_json(path)
    generator = field_of(data, "generator", str(path))
    if generator != TREE_GENERATOR:
        raise HistogramError(f"{path}: generator {generator!r}, not {TREE_GENERATOR!r}")
    cell = field_of(data, "cell", str(path))
    if cell not in cells.CELLS:
        raise HistogramError(f"{path}: unknown cell {cell}")
    if field_of(data, "corner", str(path)) != corner:
        raise HistogramError(f"{path}: corner {data['corner']!r} in the folder of {corner}")
    entries = field_of(data, "errors", str(path))
    if not isinstance(entries, list):
        raise HistogramError(f"{path}: errors is not a list")

    errors = []
    for position, entry in enumerate(entries):
        where = f"{path}: errors[{position}]"
        for name in TREE_FIELDS:
            field_of(entry, name, where)
        model = entry["model"]
        if model not in TREE_SOURCES:
            raise HistogramError(f"{where}: model {model!r} is none of {', '.join(TREE_SOURCES)}")
        # every calculator of OpenSTA is read, and the gated one is binned
        calculator = entry["calculator"]
        known = sta.CALCULATORS if model == "sta" else (None,)
        if calculator not in known:
            raise HistogramError(f"{where}: calculator {calculator!r} with model {model}")
        if entry["edge"] not in ("rise", "fall"):
            raise HistogramError(f"{where}: edge {entry['edge']!r} is neither rise nor fall")
        if entry["quantity"] not in ("delay", "slew"):
            raise HistogramError(f"{where}: quantity {entry['quantity']!r} is neither delay nor slew")
        number(entry["slew"], where, "slew")
        found = number(entry["found"], where, "found")
        reference = number(entry["reference"], where, "reference")
        try:
            kind = arc_class(cell, str(entry["arc"]), entry["quantity"])
        except HistogramError as error:
            raise HistogramError(f"{where}: {error}") from None
        if calculator == TREE_SOURCES[model]:
            errors.append((model, kind, corner, percent(found, reference, where)))
    return errors


def collect(signoff):
    """Every error of a sign-off folder, by (source, class, corner), and what was read."""
    signoff = Path(signoff)
    found, bare = read_report(signoff / "report.json")
    for corner in CORNERS:
        found += read_reference(signoff / "models" / f"reference.{corner}.csv", corner)
    tree_files = sorted(signoff.glob(TREE_FILES))
    if not tree_files:
        raise HistogramError(f"{signoff}: no tree bench errors; {TREE_FILES} matches no file")
    for path in tree_files:
        found += read_trees(path)

    errors = {(source, kind, corner): [] for source in SOURCES for kind in CLASSES for corner in CORNERS}
    for source, kind, corner, value in found:
        errors[source, kind, corner].append(value)
    return errors, {"constraint_items": bare, "tree_files": len(tree_files)}


# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

def aligned(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |" for row in rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return lines


def table(errors, source, kind):
    """Counts per bin with bars at every corner, then count, median and worst."""
    counts = {corner: bin_counts(errors[source, kind, corner]) for corner in CORNERS}
    largest = max(max(row) for row in counts.values())
    rows = [["error (%)", *CORNERS]]
    for index in range(len(EDGES) - 1):
        row = [bin_label(index)]
        for corner in CORNERS:
            count = counts[corner][index]
            bar = "#" * max(1, round(BAR_WIDTH * count / largest)) if count else ""
            row.append(f"{count} {bar}".rstrip() if errors[source, kind, corner] else "")
        rows.append(row)

    figures = {corner: summary(errors[source, kind, corner]) for corner in CORNERS}
    rows.append(["count", *(str(figures[corner][0]) if figures[corner][0] else "no entries" for corner in CORNERS)])
    rows.append(["median (%)", *(f"{figures[corner][1]:+.3f}" if figures[corner][0] else "" for corner in CORNERS)])
    rows.append(["worst (%)", *(f"{figures[corner][2]:+.3f}" if figures[corner][0] else "" for corner in CORNERS)])
    return aligned(rows)


def markdown(errors, read, run, signoff):
    edges = ", ".join(f"{edge:g}" for edge in EDGES[1:-1])
    files = f"{read['tree_files']} errors.json file" + ("s" if read["tree_files"] != 1 else "")
    lines = ["# Timing error histograms", "",
             f"Written by `{GENERATOR}` for the run {run}, from {signoff}.", "",
             "Each error is the found value less its reference, over the size of the reference, in %.",
             "A positive error is a found value above its reference. The bins have edges at",
             f"{edges} %, and a value on an edge is counted in the bin above it.",
             "The bars are scaled to the largest count of their table. These figures gate nothing.", "",
             f"The tree figures are read from {files}."]
    if read["constraint_items"]:
        lines += [f"The {read['constraint_items']} setup, hold and pulse items of report.json carry no table_ps",
                  "or ngspice_ps, so the constraints have no ngspice entries."]
    lines.append("")

    for section, (source, (title, against)) in enumerate(SOURCES.items(), 1):
        lines += [f"## {section}. {title}", ""]
        for position, kind in enumerate(CLASSES, 1):
            lines += [f"### {section}.{position} {kind[0].upper()}{kind[1:]}", "",
                      f"The {NOUNS.get(kind, kind)} errors of {against} fall in these bins.", ""]
            lines += table(errors, source, kind) + [""]
    return "\n".join(lines)


def draw(errors, path):
    """One panel a source, the classes as bar series over the bins, corners together."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    figure = Figure(figsize=(14, 12), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots(3, 2).flatten()
    positions = range(len(EDGES) - 1)
    width = 0.8 / len(CLASSES)
    for panel, (source, (title, _)) in zip(axes, SOURCES.items()):
        total = 0
        for series, kind in enumerate(CLASSES):
            values = [value for corner in CORNERS for value in errors[source, kind, corner]]
            total += len(values)
            offset = (series - (len(CLASSES) - 1) / 2) * width
            panel.bar([position + offset for position in positions], bin_counts(values), width, label=kind)
        panel.set_title(title)
        panel.set_xticks(list(positions), [bin_label(index) for index in positions], rotation=45, ha="right",
                         fontsize=8)
        panel.set_ylabel("count, tt ss ff")
        panel.yaxis.set_major_locator(MaxNLocator(integer=True))
        if not total:
            panel.text(0.5, 0.5, "no entries", transform=panel.transAxes, ha="center", va="center")
    axes[0].legend(fontsize=8)
    figure.suptitle("Timing error in % of the reference")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png", metadata={"Software": None})


# ------------------------------------------------------------------------------
#  Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="iffy histograms",
                                     description="Timing error histograms per arc class, corner and source.")
    parser.add_argument("--signoff", default="build/signoff/lpflow", help="sign-off run folder")
    parser.add_argument("--out", default="reports/histograms.md")
    parser.add_argument("--png", default="reports/histograms.png")
    parser.add_argument("--run", required=True, help="the run, named in the report")
    args = parser.parse_args(argv)

    try:
        errors, read = collect(args.signoff)
        text = markdown(errors, read, args.run, args.signoff)
        draw(errors, Path(args.png))
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (HistogramError, OSError) as error:
        print(f"iffy histograms: {' '.join(str(error).splitlines())}", file=sys.stderr)
        return 1
    print(args.out)
    print(args.png)
    return 0
