# ------------------------------------------------------------------------------
#  cli.py    iffy command line
# ------------------------------------------------------------------------------

import argparse
import sys

from iffy import cells


def fail(command, error):
    """One line on stderr naming the cause, and exit status 1."""
    print(f"iffy {command}: {' '.join(str(error).splitlines())}", file=sys.stderr)
    return 1


def lib(argv):
    from iffy import (bounds, cell_tree, characterise, constraint, deck, driver, flow, kit, liberty, measure,
                      netlist, ngspice, raw, reduce, table)
    from iffy import tree as cases
    from iffy import window as bench

    parser = argparse.ArgumentParser(prog="iffy lib")
    parser.add_argument("--corner", action="append", help="corner name, repeated; default tt")
    parser.add_argument("--cell", action="append", help="cell name, repeated; default every cell of the table")
    arguments = parser.parse_args(argv)

    # names and corners checked before the build clears or writes anything
    given = arguments.cell or list(cells.CELLS)
    names = [netlist.full_name(name) for name in given]
    unknown = [name for name, full in zip(given, names) if full not in cells.CELLS]
    if unknown:
        table_names = ", ".join(name.removeprefix(netlist.PREFIX) for name in cells.CELLS)
        return fail("lib", f"unknown cell {', '.join(unknown)}; the cell table holds {table_names}")
    corners = arguments.corner or ["tt"]
    try:
        for name in corners:
            kit.corner(name)
        for path, report in flow.build_corners(corners, names):
            print(f"{path}: {len(names)} cells in {report['seconds']} s")
    except (flow.FlowError, kit.KitError, netlist.NetlistError, characterise.CharacteriseError,
            constraint.ConstraintError, driver.DriverError, liberty.LibertyError, ngspice.SimulationError,
            bench.WindowError, cell_tree.CellTreeError, measure.MeasureError, deck.DeckError, raw.RawError,
            reduce.ReduceError, bounds.BoundsError, table.TableError, cases.TreeError) as error:
        return fail("lib", error)
    return 0


def drivers(argv):
    from pathlib import Path

    from iffy import driver, kit

    parser = argparse.ArgumentParser(prog="iffy drivers")
    parser.add_argument("--models", default="models", help="folder holding CORNER/drivers.json")
    parser.add_argument("--run", required=True, help="the run that fitted the tables, named in the report")
    parser.add_argument("--out", default="reports/drivers.md")
    arguments = parser.parse_args(argv)
    paths = {corner: Path(arguments.models) / corner / "drivers.json" for corner in kit.CORNERS}
    out = Path(arguments.out)
    try:
        text = driver.report(paths, arguments.run)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (driver.DriverError, OSError) as error:
        return fail("drivers", error)
    print(out)
    return 0


def netlists(argv):
    from iffy import kit, netlist

    parser = argparse.ArgumentParser(prog="iffy netlist")
    parser.add_argument("--out", default="build/netlists")
    arguments = parser.parse_args(argv)
    try:
        written = netlist.write(list(cells.CELLS), arguments.out)
    except (kit.KitError, netlist.NetlistError, OSError) as error:
        return fail("netlist", error)
    for path in written.values():
        print(path)
    return 0


def tree(argv):
    from iffy import tree as generator
    return generator.main(argv)


def steps(argv):
    from iffy import steps as bench
    return bench.main(argv)


def trees(argv):
    from iffy import window as bench
    return bench.main(argv)


def spef(argv):
    from iffy import spef as parasitics
    return parasitics.main(argv)


def histograms(argv):
    from iffy import histograms as report
    return report.main(argv)


def pending(argv):
    from iffy import pending as open_list
    return open_list.main(argv)


COMMANDS = {"lib": lib, "drivers": drivers, "netlist": netlists, "tree": tree, "steps": steps, "trees": trees,
            "spef": spef, "pending": pending, "histograms": histograms}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python -m iffy {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:]) or 0
