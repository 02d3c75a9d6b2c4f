"""NLDM table lookup"""

import math
import numbers
from bisect import bisect_right


class InterpolationError(ValueError):
    pass


def _axis(values, label):
    if values is None or len(values) == 0:
        raise InterpolationError(f"{label} is empty")
    axis = [float(v) for v in values]
    if not all(math.isfinite(v) for v in axis):
        raise InterpolationError(f"{label} holds a non-finite value")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise InterpolationError(f"{label} must be strictly rising")
    return axis


def _coordinate(value, label):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise InterpolationError(f"{label} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise InterpolationError(f"{label} = {value} is not finite")
    return value


def _segment(axis, x):
    """Lower index and fraction of the interval used for X, as OpenSTA picks it."""
    if len(axis) == 1:
        return 0, 0.0

    # use the first or last interval outside the axis, so the lookup extrapolates
    if x <= axis[0]:
        low = 0
    elif x >= axis[-1]:
        low = len(axis) - 2
    else:
        low = bisect_right(axis, x) - 1
    return low, (x - axis[low]) / (axis[low + 1] - axis[low])


def lookup(index_1, index_2, values, x1, x2=None):
    """Value of an NLDM table at (X1, X2), with VALUES[i][j] at INDEX_1[i], INDEX_2[j].

    A one-dimensional table has INDEX_2 None and a flat VALUES list.
    """
    axis_1 = _axis(index_1, "index_1")
    x1 = _coordinate(x1, "first coordinate")

    # look up a one-dimensional table
    if index_2 is None:
        if x2 is not None:
            raise InterpolationError("a one-dimensional table takes one coordinate")
        row = [float(v) for v in values]
        if len(row) != len(axis_1):
            raise InterpolationError(f"table has {len(row)} values for {len(axis_1)} index points")
        low, fraction = _segment(axis_1, x1)
        high = min(low + 1, len(row) - 1)
        result = (1 - fraction) * row[low] + fraction * row[high]
        if not math.isfinite(result):
            raise InterpolationError("the table holds a non-finite value near the point")
        return result

    # check the two-dimensional shape
    axis_2 = _axis(index_2, "index_2")
    x2 = _coordinate(x2, "second coordinate")
    grid = [[float(v) for v in row] for row in values]
    if len(grid) != len(axis_1) or any(len(row) != len(axis_2) for row in grid):
        shape = f"{len(grid)} rows of {sorted({len(row) for row in grid})}"
        raise InterpolationError(f"table is {shape}, index is {len(axis_1)} by {len(axis_2)}")

    # weight the four corners of the chosen cell
    low_1, dx1 = _segment(axis_1, x1)
    low_2, dx2 = _segment(axis_2, x2)
    high_1 = min(low_1 + 1, len(axis_1) - 1)
    high_2 = min(low_2 + 1, len(axis_2) - 1)
    result = (
        (1 - dx1) * (1 - dx2) * grid[low_1][low_2]
        + dx1 * (1 - dx2) * grid[high_1][low_2]
        + dx1 * dx2 * grid[high_1][high_2]
        + (1 - dx1) * dx2 * grid[low_1][high_2]
    )
    if not math.isfinite(result):
        raise InterpolationError("the table holds a non-finite value near the point")
    return result


def arc_value(arc, table, **by_variable):
    """Value of TABLE of a results-store ARC at coordinates named by template variable."""
    variables = [arc.get("variable_1")]
    if arc.get("variable_2") is not None:
        variables.append(arc["variable_2"])
    if variables[0] is None:
        raise InterpolationError("arc has no variable_1")
    if len(set(variables)) != len(variables):
        raise InterpolationError(f"arc names {variables[0]} on both axes")

    # match coordinates to axes by name
    unknown = sorted(set(by_variable) - set(variables))
    missing = [name for name in variables if name not in by_variable]
    if unknown:
        raise InterpolationError(f"arc has no axis {', '.join(unknown)} (axes: {', '.join(variables)})")
    if missing:
        raise InterpolationError(f"no coordinate given for {', '.join(missing)}")

    try:
        values = arc["tables"][table]
    except (KeyError, TypeError) as error:
        raise InterpolationError(f"arc has no table {table!r}") from error
    if len(variables) == 1:
        return lookup(arc.get("index_1"), None, values, by_variable[variables[0]])
    return lookup(
        arc.get("index_1"),
        arc.get("index_2"),
        values,
        by_variable[variables[0]],
        by_variable[variables[1]],
    )
