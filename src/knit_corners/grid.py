import bisect
import numpy as np

REFINE_PERCENT = 2.0      # half the specification's 5% bound
REFINE_PS = 1.0           # half its 2 ps floor
SPEC_PERCENT = 5.0
SPEC_PS = 2.0
MAX_INDEX = 25


def bilinear(index_1, index_2, values, x, y):
    """Liberty table lookup: bilinear inside, linear extrapolation from the edge intervals outside."""
    index_1 = np.asarray(index_1, float)
    index_2 = np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table of shape {values.shape} does not fit index {len(index_1)} by {len(index_2)}")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def miss_ratio(simulated, interpolated, percent=REFINE_PERCENT, picoseconds=REFINE_PS, time_unit=1e-9):
    """Interpolation error over the larger of the percentage and the absolute floor; above 1 is a miss."""
    allowed = max(abs(simulated) * percent / 100, picoseconds * 1e-12 / time_unit)
    return abs(interpolated - simulated) / allowed


def misses(simulated, interpolated, **bound):
    return miss_ratio(simulated, interpolated, **bound) > 1


def _centre_ratios(index_1, index_2, tables, centres, percent, picoseconds):
    for (i, j), simulated in centres.items():
        x = (index_1[i] + index_1[i + 1]) / 2
        y = (index_2[j] + index_2[j + 1]) / 2
        for name, table in tables.items():
            interpolated = bilinear(index_1, index_2, table, x, y)
            yield (miss_ratio(simulated[name], interpolated, percent, picoseconds), i, j, name, simulated[name],
                   interpolated)


def interval_misses(index_1, index_2, tables, centres):
    """Every table value at an interval centre that misses bilinear interpolation, worst first.

    tables: name -> 2-D array on the grid; centres: (i, j) -> name -> simulated value at the
    middle of slew interval i and load interval j. Each miss is (ratio, i, j, name, simulated,
    interpolated).
    """
    found = [miss for miss in _centre_ratios(index_1, index_2, tables, centres, REFINE_PERCENT, REFINE_PS)
             if miss[0] > 1]
    return sorted(found, key=lambda miss: (-miss[0], miss[1], miss[2], miss[3]))


def worst_centre(index_1, index_2, tables, centres):
    """The interval centre farthest from bilinear interpolation, as a share of the specification's bound.

    Returns (ratio, i, j, name, simulated, interpolated), or None for a table with no interval.
    """
    return max(_centre_ratios(index_1, index_2, tables, centres, SPEC_PERCENT, SPEC_PS),
               key=lambda miss: miss[0], default=None)


def edge_middles(index_1, index_2, i, j):
    """Middles of the edges of interval (i, j): axis 1 on its two load lines, axis 2 on its two slew lines."""
    middle_1 = (index_1[i] + index_1[i + 1]) / 2
    middle_2 = (index_2[j] + index_2[j + 1]) / 2
    return {1: [(middle_1, index_2[j]), (middle_1, index_2[j + 1])],
            2: [(index_1[i], middle_2), (index_1[i + 1], middle_2)]}


def axis_ratios(index_1, index_2, tables, i, j, simulated):
    """Worst miss ratio at the edge middles of interval (i, j), by axis.

    simulated: point -> name -> value at each edge middle.
    """
    ratios = {}
    for axis, points in edge_middles(index_1, index_2, i, j).items():
        ratios[axis] = max(miss_ratio(simulated[point][name], bilinear(index_1, index_2, table, *point))
                           for point in points for name, table in tables.items())
    return ratios


def axes_to_split(ratios):
    """Each axis whose edge middles miss; if neither does, the one that comes nearer (axis 1 on a tie)."""
    over = [axis for axis in (1, 2) if ratios[axis] > 1]
    if over:
        return over
    return [1] if ratios[1] >= ratios[2] else [2]


def split_by_axis(index_1, index_2, tables, found, simulated):
    """Slew and load intervals to split for the misses of interval_misses, worst first."""
    split = {1: [], 2: []}
    for _, i, j, _, _, _ in found:
        for axis in axes_to_split(axis_ratios(index_1, index_2, tables, i, j, simulated)):
            interval = i if axis == 1 else j
            if interval not in split[axis]:
                split[axis].append(interval)
    return split[1], split[2]


def insert_middles(index, intervals, limit=MAX_INDEX):
    """Index with the middles of the given intervals added, at most up to limit points."""
    added = []
    for k in intervals:
        if len(index) + len(added) >= limit:
            break
        added.append((index[k] + index[k + 1]) / 2)
    return sorted(set(index) | set(added)), added


def max_capacitance(loads, transitions, last_slew):
    """Largest load at which no output transition exceeds the last slew index.

    transitions: 2-D array (slew by load) of the worst output transition over arcs and edges.
    Between loads the transition is taken as linear, as a table lookup would give it.
    """
    transitions = np.asarray(transitions, float)
    worst = transitions.max(axis=0)
    if len(worst) != len(loads):
        raise ValueError("transition table does not fit the load index")
    if worst[0] > last_slew:
        raise ValueError(f"output transition {worst[0]:g} exceeds the last slew index {last_slew:g} "
                         f"already at the smallest load {loads[0]:g}")
    for k in range(1, len(loads)):
        if worst[k] > last_slew:
            share = (last_slew - worst[k - 1]) / (worst[k] - worst[k - 1])
            return loads[k - 1] + share * (loads[k] - loads[k - 1])
    return loads[-1]
