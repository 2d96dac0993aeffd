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
