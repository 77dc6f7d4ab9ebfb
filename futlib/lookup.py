"""NLDM table lookup"""

import bisect
import math
import numbers


class TableError(LookupError):
    """A table or query that can't be looked up."""


def _number(what, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TableError(f"{what} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise TableError(f"{what} is not finite ({value})")
    return value


def _axis(name, index):
    try:
        points = [_number(f"{name}[{position}]", value) for position, value in enumerate(index)]
    except TypeError:
        raise TableError(f"{name} is not a list ({index!r})") from None
    if not points:
        raise TableError(f"{name} is empty")
    for position in range(1, len(points)):
        if points[position] <= points[position - 1]:
            raise TableError(f"{name} is not increasing at {position} "
                             f"({points[position - 1]}, {points[position]})")
    return points


def _grid(rows, columns, values):
    try:
        grid = [list(row) for row in values]
    except TypeError:
        raise TableError("values is not a list of rows") from None
    if len(grid) != rows:
        raise TableError(f"values has {len(grid)} rows, index_1 has {rows} points")
    for i, row in enumerate(grid):
        if len(row) != columns:
            raise TableError(f"values row {i} has {len(row)} columns, index_2 has {columns} points")
        grid[i] = [_number(f"values[{i}][{j}]", value) for j, value in enumerate(row)]
    return grid


def _segment(points, value):
    """Interval used for value, with the first or last interval outside the grid."""
    if value <= points[0]:
        return 0
    if value >= points[-1]:
        return len(points) - 2
    return bisect.bisect_right(points, value) - 1


def _fraction(points, position, value):
    return (value - points[position]) / (points[position + 1] - points[position])


def interpolate(index_1, index_2, values, slew, load):
    """Value of a slew-by-load table at (slew, load), as OpenSTA's table model gives it.

    Inside the grid the four corners of the enclosing cell are blended bilinearly.
    Outside it the first or last interval of each axis is extended linearly, with no
    clamping, and an axis with one point leaves the value constant along it.
    OpenSTA holds table entries in single precision, so its figures can differ from
    these in the seventh digit. It also clips a negative output transition to zero
    after the lookup, which is left to the caller here.
    """
    slews = _axis("index_1", index_1)
    loads = _axis("index_2", index_2)
    grid = _grid(len(slews), len(loads), values)
    slew = _number("slew", slew)
    load = _number("load", load)

    # Reduce one-point axes to a line or a constant
    if len(slews) == 1 and len(loads) == 1:
        return grid[0][0]
    if len(slews) == 1:
        j = _segment(loads, load)
        dx2 = _fraction(loads, j, load)
        return (1 - dx2) * grid[0][j] + dx2 * grid[0][j + 1]
    if len(loads) == 1:
        i = _segment(slews, slew)
        dx1 = _fraction(slews, i, slew)
        return (1 - dx1) * grid[i][0] + dx1 * grid[i + 1][0]

    # Blend the enclosing cell
    i = _segment(slews, slew)
    j = _segment(loads, load)
    dx1 = _fraction(slews, i, slew)
    dx2 = _fraction(loads, j, load)
    return ((1 - dx1) * (1 - dx2) * grid[i][j]
            + dx1 * (1 - dx2) * grid[i + 1][j]
            + dx1 * dx2 * grid[i + 1][j + 1]
            + (1 - dx1) * dx2 * grid[i][j + 1])


def interpolate_table(table, slew, load):
    """interpolate() on a table in the {"index_1", "index_2", "values"} form."""
    try:
        index_1, index_2, values = table["index_1"], table["index_2"], table["values"]
    except KeyError as missing:
        raise TableError(f"table has no {missing.args[0]}") from None
    except TypeError:
        raise TableError(f"not a table ({type(table).__name__})") from None
    return interpolate(index_1, index_2, values, slew, load)
