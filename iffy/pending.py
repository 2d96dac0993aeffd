# ------------------------------------------------------------------------------
#  pending.py    open list printout and accuracy-gate rule
# ------------------------------------------------------------------------------

import argparse
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

ACCURACY_ROWS = ("step_bounds", "window_*", "pi_model", "driver_playback", "timed_paths", "sta_window")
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


def built_rows(config):
    config = Path(config)
    if not config.is_file():
        raise PendingError(f"configuration missing: {config}")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{config}: {error}") from error
    return {row["name"] for row in data.get("spec", [])}


def accuracy_gate(name):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in ACCURACY_ROWS)


def violations(rows, built):
    """Rows that hold an accuracy gate whose spec row is already in the configuration."""
    found = []
    for key, reason in rows:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] in ("spec", "gate"):
            name = parts[2].split("/")[0]
            if accuracy_gate(name) and name in built:
                found.append((key, reason))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iffy pending")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/lpflow.toml")
    arguments = parser.parse_args(argv)
    try:
        rows = read(arguments.pending)
        built = built_rows(arguments.config)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1

    print(f"open list {arguments.pending}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:45s} {reason}")
    bad = violations(rows, built)
    for key, _ in bad:
        print(f"pending: {key} is an accuracy gate of a built part and may not stand on the open list",
              file=sys.stderr)
    return 1 if bad else 0
