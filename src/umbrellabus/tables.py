import numpy as np


class TableError(Exception):
    pass


def _interval(index, value):
    if len(index) < 2:
        raise TableError("an axis needs at least two points")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise TableError("an axis must rise strictly")
    # points beyond the ends use the end interval, as OpenSTA extrapolates
    position = int(np.searchsorted(index, value, side="right")) - 1
    return min(max(position, 0), len(index) - 2)


def bilinear(slews, loads, values, slew, load):
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(slews), len(loads)):
        raise TableError(f"values are {values.shape}, the index is {len(slews)} by {len(loads)}")
    if not np.all(np.isfinite(values)):
        raise TableError("the table has a missing entry")
    i = _interval(slews, slew)
    j = _interval(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def error(model, reference, percent, floor):
    difference = model - reference
    allowed = max(abs(reference) * percent / 100.0, floor)
    return difference, abs(difference) <= allowed
