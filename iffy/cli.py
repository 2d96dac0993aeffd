# ------------------------------------------------------------------------------
#  cli.py    iffy command line
# ------------------------------------------------------------------------------

import argparse
import sys

from iffy import cells


def lib(argv):
    from iffy import flow

    parser = argparse.ArgumentParser(prog="iffy lib")
    parser.add_argument("--corner", action="append", help="corner name, repeated; default tt")
    parser.add_argument("--cell", action="append", help="full cell name; default every cell of the table")
    arguments = parser.parse_args(argv)
    names = arguments.cell or list(cells.CELLS)
    for path, report in flow.build_corners(arguments.corner or ["tt"], names):
        print(f"{path}: {len(names)} cells in {report['seconds']} s")
    return 0


def drivers(argv):
    from pathlib import Path

    from iffy import driver

    parser = argparse.ArgumentParser(prog="iffy drivers")
    parser.add_argument("--models", default="models", help="folder holding CORNER/drivers.json")
    parser.add_argument("--run", required=True, help="the run that fitted the tables, named in the report")
    parser.add_argument("--out", default="reports/drivers.md")
    arguments = parser.parse_args(argv)
    paths = [Path(arguments.models) / corner / "drivers.json" for corner in ("tt", "ss", "ff")]
    Path(arguments.out).write_text(driver.report(paths, arguments.run))
    print(arguments.out)
    return 0


def netlists(argv):
    from iffy import netlist

    parser = argparse.ArgumentParser(prog="iffy netlist")
    parser.add_argument("--out", default="build/netlists")
    arguments = parser.parse_args(argv)
    for path in netlist.write(list(cells.CELLS), arguments.out).values():
        print(path)
    return 0


def tree(argv):
    from iffy import tree as generator
    return generator.main(argv)


def steps(argv):
    from iffy import steps as bench
    return bench.main(argv)


def window(argv):
    from iffy import window as bench
    return bench.main(argv)


def pending(argv):
    from iffy import pending as open_list
    return open_list.main(argv)


COMMANDS = {"lib": lib, "drivers": drivers, "netlist": netlists, "tree": tree, "steps": steps, "window": window,
            "pending": pending}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python -m iffy {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:]) or 0
