# ------------------------------------------------------------------------------
#  table.py    NLDM table lookup
# ------------------------------------------------------------------------------

import numpy as np


class TableError(Exception):
    pass


def bilinear(index_1, index_2, values, x, y):
    """Bilinear lookup as OpenSTA does it, extrapolating past the last interval."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise TableError(f"table is {values.shape}, indices are {index_1.size} by {index_2.size}")
    if index_1.size < 2 or index_2.size < 2:
        raise TableError("each index needs two points")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise TableError("indices must be strictly increasing")

    i = int(np.clip(np.searchsorted(index_1, x, side="right") - 1, 0, index_1.size - 2))
    j = int(np.clip(np.searchsorted(index_2, y, side="right") - 1, 0, index_2.size - 2))
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    w = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - w) * values[i, j] + u * (1 - w) * values[i + 1, j]
                 + (1 - u) * w * values[i, j + 1] + u * w * values[i + 1, j + 1])


def linear(index_1, values, x):
    """Linear lookup in a one-index table, holding the end values past either end."""
    index_1 = np.asarray(index_1, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != index_1.shape or index_1.ndim != 1:
        raise TableError(f"table holds {values.size} values for {index_1.size} index points")
    if index_1.size < 2:
        raise TableError("the index needs two points")
    if np.any(np.diff(index_1) <= 0):
        raise TableError("the index must be strictly increasing")
    if not np.isfinite(x):
        raise TableError(f"lookup at {x} is not a finite point")
    return float(np.interp(x, index_1, values))
