import bisect
from dataclasses import dataclass

# the share of the 5% arc bound that table interpolation may take, with the 2 ps floor in the same proportion
TOLERANCE_FRACTION = 0.02
TOLERANCE_FLOOR = 0.8e-12
MAX_ROUNDS = 6
MAX_POINTS = 16
# both axes gain a point where their bends lie within this ratio
BOTH_RATIO = 1.25


class GridError(ValueError):
    pass


def check_axis(axis, what):
    if len(axis) < 2:
        raise GridError(f"{what} has {len(axis)} points, and a table needs two at least")
    if any(not later > earlier for earlier, later in zip(axis, axis[1:])):
        raise GridError(f"{what} {list(axis)} does not rise strictly")
    if axis[0] < 0:
        raise GridError(f"{what} starts below zero")


def _interval(axis, value):
    """Index of the interval that holds the value, the end intervals serving outside the axis."""
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def interpolate(first_axis, second_axis, table, first, second):
    """Bilinear interpolation of a two-axis table, extrapolating from the end intervals as OpenSTA does."""
    check_axis(first_axis, "first axis")
    check_axis(second_axis, "second axis")
    if len(table) != len(first_axis) or any(len(row) != len(second_axis) for row in table):
        raise GridError(f"a table of {len(table)} rows does not fit axes of {len(first_axis)} and "
                        f"{len(second_axis)} points")
    i, j = _interval(first_axis, first), _interval(second_axis, second)
    x0, x1 = first_axis[i], first_axis[i + 1]
    y0, y1 = second_axis[j], second_axis[j + 1]
    u = (first - x0) / (x1 - x0)
    v = (second - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def tolerance(value):
    return max(TOLERANCE_FRACTION * abs(value), TOLERANCE_FLOOR)


def centres(axis):
    return [(axis[index] + axis[index + 1]) / 2 for index in range(len(axis) - 1)]


@dataclass(frozen=True)
class Miss:
    table: str
    slew: float
    load: float
    simulated: float
    interpolated: float

    @property
    def error(self):
        return self.interpolated - self.simulated

    @property
    def of_tolerance(self):
        return abs(self.error) / tolerance(self.simulated)


def misses(slews, loads, tables, centre_values):
    """Every grid-cell centre where a table's interpolation misses the simulated value by more than the
    tolerance. tables maps a table name to its grid values [slew][load]; centre_values the same for the
    centres, one row and column fewer."""
    found = []
    for name, table in tables.items():
        centre_table = centre_values[name]
        for i, slew in enumerate(centres(slews)):
            for j, load in enumerate(centres(loads)):
                simulated = centre_table[i][j]
                interpolated = interpolate(slews, loads, table, slew, load)
                if abs(interpolated - simulated) > tolerance(simulated):
                    found.append(Miss(name, slew, load, simulated, interpolated))
    return found


def worst(slews, loads, tables, centre_values):
    """The centre whose interpolation error, over its tolerance, is largest."""
    best = None
    for name, table in tables.items():
        for i, slew in enumerate(centres(slews)):
            for j, load in enumerate(centres(loads)):
                simulated = centre_values[name][i][j]
                candidate = Miss(name, slew, load, simulated, interpolate(slews, loads, table, slew, load))
                if best is None or candidate.of_tolerance > best.of_tolerance:
                    best = candidate
    return best


def _bend(axis, values, index):
    """Estimated error of linear interpolation at the middle of interval index, from the quadratic through it
    and its nearest neighbour point."""
    if len(axis) < 3:
        return float("inf")
    low = index - 1 if index > 0 else index
    points = [low, low + 1, low + 2] if low + 2 < len(axis) else [len(axis) - 3, len(axis) - 2, len(axis) - 1]
    (x0, x1, x2), (y0, y1, y2) = [axis[k] for k in points], [values[k] for k in points]
    middle = (axis[index] + axis[index + 1]) / 2

    def quadratic(x):
        return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))

    linear = (values[index] + values[index + 1]) / 2
    return abs(quadratic(middle) - linear)


def refine(slews, loads, tables, found):
    """Axes with the middle of an interval added wherever a centre missed: on the axis whose interval bends
    more in the grid values, or on both where they bend about equally."""
    new_slews, new_loads = set(), set()
    for miss in found:
        table = tables[miss.table]
        i = _interval(slews, miss.slew)
        j = _interval(loads, miss.load)
        along_slew = max(_bend(slews, [row[k] for row in table], i) for k in (j, j + 1))
        along_load = max(_bend(loads, table[k], j) for k in (i, i + 1))
        if along_slew >= along_load / BOTH_RATIO:
            new_slews.add((slews[i] + slews[i + 1]) / 2)
        if along_load >= along_slew / BOTH_RATIO:
            new_loads.add((loads[j] + loads[j + 1]) / 2)
    return sorted(set(slews) | new_slews), sorted(set(loads) | new_loads)
