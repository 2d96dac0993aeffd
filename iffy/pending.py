# ------------------------------------------------------------------------------
#  pending.py    open list printout and accuracy-gate rule
# ------------------------------------------------------------------------------

import argparse
import fnmatch
import json
import re
import sys
import tomllib
from pathlib import Path

from iffy import netlist

ACCURACY_ROWS = ("step_bounds", "window_*", "pi_*", "driver_*", "timed_paths", "sta_*", "tmax_check_*")
OWN_NAME      = "iffy"
GATE_CHECKS   = ("spec", "gate")
ROW = re.compile(r"^(?P<key>[A-Za-z0-9_.*:/!+-]+)\s+(?P<reason>\S.*)$")


class PendingError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"open list missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise PendingError(f"{path}:{number}: a row is a key and its reason: {line.strip()!r}")
        rows.append((match["key"], match["reason"]))
    return rows


def load(config):
    """A configuration with its included files, lists joined as signoff adds them up."""
    config = Path(config)
    if not config.is_file():
        raise PendingError(f"configuration missing: {config}")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{config}: {error}") from error
    include = data.pop("include", None)
    for name in [include] if isinstance(include, str) else include or []:
        for key, value in load(name).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data


def built_rows(data):
    return {row["name"] for row in data.get("spec", [])}


def bare_corners(data, name="lpflow"):
    """Corners that no [[corner]] entry gives a lib, each with its expected open-list key."""
    with_lib = {corner["name"] for corner in data.get("corner", []) if corner.get("lib")}
    names = [corner["name"] for corner in data.get("corner", [])]
    return {f"{name}:liberty:{corner}/present" for corner in names if corner not in with_lib}


def accuracy_gate(name):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in ACCURACY_ROWS)


def run_names(config, data):
    """Names that a signoff key may carry for this configuration."""
    names = {Path(config).stem}
    if isinstance(data.get("name"), str):
        names.add(data["name"])
    return names


def split_key(key):
    """NAME, CHECK and ITEM of an open-list key; ITEM is None for a two-part key."""
    name, _, rest = key.partition(":")
    check, _, item = rest.partition(":")
    return name, check, item or None


def names_match(pattern, names):
    # A variant key (NAME-VARIANT) is taken as covering its file, to stay on
    # the safe side of a configuration that gains variants.
    return any(fnmatch.fnmatchcase(name, pattern) or pattern.startswith(name + "-") for name in names)


def covered_gates(item, built):
    """Built accuracy rows that an item, or a two-part key with none, covers."""
    gates = sorted(name for name in built if accuracy_gate(name))
    if item is None:
        return gates
    head = item.split("/")[0]
    return [name for name in gates if fnmatch.fnmatchcase(name, item) or fnmatch.fnmatchcase(name, head)]


def violations(rows, built, names):
    """Rows that cover an accuracy gate of a built part, each with the cause."""
    found = []
    for key, _ in rows:
        name, check, item = split_key(key)
        signoff_key = names_match(name, names)
        if not signoff_key and not names_match(name, {OWN_NAME}):
            continue

        if check in GATE_CHECKS:
            gates = covered_gates(item, built)
            if gates:
                found.append((key, f"covers the accuracy gate {', '.join(gates)} of a built part"))
        elif signoff_key and check == "reference":
            found.append((key, "covers the kit-median accuracy gate of signoff reference"))
        elif signoff_key and check == "arcs" and (item is None or "*" in item):
            found.append((key, "covers the arcs accuracy gate on and between grid points; "
                               "only a single named item may stand"))
    return found


# A driver row gives its figure at each corner of its key against those of the earlier
# driver tables on the same pi loads; no figure may grow past that by more than a tenth.
DRIVER_CHECK  = "driver"
CORNERS       = ("tt", "ss", "ff")
GROWTH_LIMIT  = 1.1
DRIVER_FIGURES = re.compile(r"\bratios? (?P<now>[0-9.]+(?:, [0-9.]+)*) against (?P<before>[0-9.]+(?:, [0-9.]+)*) "
                            r"with the driver tables of (?P<commit>[0-9a-f]{7,40})\b")


def driver_figures(key, reason):
    """Each corner of a driver row with its figure now and with the earlier tables."""
    corner = key.rsplit("/", 1)[-1]
    corners = CORNERS if corner == "*" else (corner,)
    if corner != "*" and corner not in CORNERS:
        raise PendingError(f"{key}: corner {corner!r} is neither one of {', '.join(CORNERS)} nor *")
    match = DRIVER_FIGURES.search(reason)
    if not match:
        raise PendingError(f"{key}: a driver row gives its ratios against those of the earlier driver tables "
                           f"(\"ratios A, B, C against D, E, F with the driver tables of COMMIT\")")
    now, before = ([float(value) for value in match[part].split(", ")] for part in ("now", "before"))
    if not len(now) == len(before) == len(corners):
        raise PendingError(f"{key}: {len(now)} ratios against {len(before)} earlier ones for "
                           f"{len(corners)} corners")
    return list(zip(corners, now, before))


def driver_growth(rows):
    """Driver rows whose figure at some corner exceeds the earlier tables' by more than a
    tenth: (key, corner, now, before)."""
    found = []
    for key, reason in rows:
        _, check, _ = split_key(key)
        if check != DRIVER_CHECK:
            continue
        for corner, now, before in driver_figures(key, reason):
            if now > GROWTH_LIMIT * before:
                found.append((key, corner, now, before))
    return found


def left_out_keys(data, reports):
    """Open-list keys of the arcs that the build left out, from each corner's report."""
    keys = set()
    for corner in data.get("corner", []):
        if not corner.get("lib"):
            continue
        path = Path(reports) / f"characterise_{corner['name']}.json"
        if not path.is_file():
            raise PendingError(f"characterisation report missing: {path}")
        try:
            entries = json.loads(path.read_text())["left_out"]
            keys |= {f"iffy:arc:{entry['cell'].removeprefix(netlist.PREFIX)}/{entry['arc']}/{entry['corner']}"
                     for entry in entries}
        except (ValueError, KeyError, TypeError) as error:
            raise PendingError(f"{path}: unreadable report: {error!r}") from error
    return keys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iffy pending")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/lpflow.toml")
    parser.add_argument("--reports", default="build/reports")
    arguments = parser.parse_args(argv)
    try:
        rows = read(arguments.pending)
        data = load(arguments.config)
        dropped = left_out_keys(data, arguments.reports)
        grown = driver_growth(rows)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1

    print(f"open list {arguments.pending}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:45s} {reason}")
    bad = violations(rows, built_rows(data), run_names(arguments.config, data))
    for key, cause in bad:
        print(f"pending: {key} {cause} and may not stand on the open list", file=sys.stderr)
    keys = {key for key, _ in rows}
    unlisted = sorted(bare_corners(data) - keys)
    for key in unlisted:
        print(f"pending: corner {key.split(':')[2].split('/')[0]} has no lib and no row {key}", file=sys.stderr)
    for key in sorted(dropped - keys):
        print(f"pending: the build left out an arc with no row {key}", file=sys.stderr)
    for key, corner, now, before in grown:
        print(f"pending: {key} at {corner}: the driver's ratio {now:.2f} exceeds {before:.2f} of the earlier "
              f"driver tables by more than a tenth", file=sys.stderr)
    return 1 if bad or unlisted or dropped - keys or grown else 0
