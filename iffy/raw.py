# ------------------------------------------------------------------------------
#  raw.py    ngspice binary raw file reader
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    pass


def read(path, names=None):
    """Traces of one raw file as float arrays, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file missing: {path}")
    try:
        # Name the traces to read: with none named, spicelib holds every trace
        # of the file in memory, several GB for a large tree deck.
        available = {name.lower(): name for name in RawRead(str(path), traces_to_read=[], verbose=False)
                     .get_trace_names()}
        if not available:
            raise RawError(f"{path}: header lists no trace")
        wanted = list(available) if names is None else [name.lower() for name in names]
        missing = [key for key in wanted if key not in available]
        if missing:
            raise RawError(f"{path}: no trace {', '.join(missing)}; it holds {', '.join(sorted(available))}")
        raw = RawRead(str(path), traces_to_read=[available[key] for key in wanted], verbose=False)
        traces = {key: np.asarray(raw.get_trace(available[key]).get_wave(), dtype=float) for key in wanted}
    except RawError:
        raise
    except Exception as error:
        raise RawError(f"{path}: unreadable raw file: {error}") from error

    if "time" in traces:
        time = traces["time"]
        if time.size < 2 or np.any(np.diff(time) <= 0.0):
            raise RawError(f"{path}: time axis is not strictly increasing")
    return traces


def join(records):
    """Transients of one point read as one record, each placed on the time axis after the one
    before. Every record must hold the same traces, with time first at zero; the first sample
    of a later record coincides with the end of the one before and is dropped."""
    if not records:
        raise RawError("no record to join")
    names = set(records[0])
    if "time" not in names:
        raise RawError("a record to join has no time axis")
    for record in records[1:]:
        if set(record) != names:
            raise RawError(f"records to join hold different traces: {sorted(names ^ set(record))}")
        if record["time"][0] != 0.0:
            raise RawError(f"a record to join starts at {record['time'][0]:.4g} s, not at zero")
    joined = {name: [np.asarray(records[0][name], dtype=float)] for name in names}
    offset = float(records[0]["time"][-1])
    for record in records[1:]:
        for name in names:
            trace = np.asarray(record[name], dtype=float)[1:]
            joined[name].append(trace + offset if name == "time" else trace)
        offset += float(record["time"][-1])
    return {name: np.concatenate(parts) for name, parts in joined.items()}
