import numpy as np
import pytest

from knit_corners import grid

SLEWS = [0.1, 0.5, 1.5]
LOADS = [0.01, 0.05, 0.2]
# every corner of every interval differs
TABLE = np.array([[10.0, 20.0, 50.0],
                  [14.0, 27.0, 61.0],
                  [30.0, 45.0, 90.0]])


def hand_bilinear(x0, x1, y0, y1, q00, q10, q01, q11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return q00 * (1 - u) * (1 - v) + q10 * u * (1 - v) + q01 * (1 - u) * v + q11 * u * v


def test_on_grid():
    for i, s in enumerate(SLEWS):
        for j, l in enumerate(LOADS):
            assert grid.bilinear(SLEWS, LOADS, TABLE, s, l) == pytest.approx(TABLE[i, j])


def test_off_grid_both_axes_first_interval():
    x, y = 0.3, 0.02
    expected = hand_bilinear(0.1, 0.5, 0.01, 0.05, 10.0, 14.0, 20.0, 27.0, x, y)
    assert grid.bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(expected)


def test_off_grid_last_interval_both_axes():
    x, y = 1.2, 0.15
    expected = hand_bilinear(0.5, 1.5, 0.05, 0.2, 27.0, 45.0, 61.0, 90.0, x, y)
    assert grid.bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(expected)
    # a swapped axis gives another value
    assert grid.bilinear(SLEWS, LOADS, TABLE.T, x, y) != pytest.approx(expected)


def test_last_interval_one_axis_each():
    assert grid.bilinear(SLEWS, LOADS, TABLE, 1.0, 0.01) == pytest.approx(22.0)
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.1, 0.125) == pytest.approx(35.0)


def test_table_of_wrong_shape_fails():
    with pytest.raises(ValueError):
        grid.bilinear(SLEWS, LOADS[:2], TABLE, 0.3, 0.02)


def test_miss_bound_percent_and_floor():
    # 2% of 1 ns is 20 ps; the 1 ps floor binds below 50 ps
    assert not grid.misses(1.0, 1.0199)
    assert grid.misses(1.0, 1.0201)
    assert not grid.misses(0.010, 0.0109)
    assert grid.misses(0.010, 0.0111)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_centre_picks_the_farther_of_two_misses(order):
    # the centres of the first and last intervals miss interpolation by 3% and 7% of the simulated value
    first = hand_bilinear(0.1, 0.5, 0.01, 0.05, 10.0, 14.0, 20.0, 27.0, 0.3, 0.03)
    last = hand_bilinear(0.5, 1.5, 0.05, 0.2, 27.0, 45.0, 61.0, 90.0, 1.0, 0.125)
    misses = [(first / 1.03, last / 1.07), (first / 1.07, last / 1.03)][order]
    centres = {(i, j): {"cell_rise": hand_bilinear(SLEWS[i], SLEWS[i + 1], LOADS[j], LOADS[j + 1], TABLE[i, j],
                                                   TABLE[i + 1, j], TABLE[i, j + 1], TABLE[i + 1, j + 1],
                                                   (SLEWS[i] + SLEWS[i + 1]) / 2, (LOADS[j] + LOADS[j + 1]) / 2)}
               for i in range(2) for j in range(2)}
    centres[(0, 0)]["cell_rise"], centres[(1, 1)]["cell_rise"] = misses
    ratio, i, j, name, simulated, interpolated = grid.worst_centre(SLEWS, LOADS, {"cell_rise": TABLE}, centres)
    assert (i, j) == [(1, 1), (0, 0)][order]
    assert ratio == pytest.approx(0.07 / 0.05, rel=1e-9)
    assert interpolated == pytest.approx([last, first][order])


def test_worst_centre_of_no_interval_is_none():
    assert grid.worst_centre([0.1], [0.01], {"cell_rise": np.array([[1.0]])}, {}) is None


def _split(index_1, index_2, table, centres, function):
    tables = {"cell_rise": table}
    found = grid.interval_misses(index_1, index_2, tables, centres)
    simulated = {point: {"cell_rise": function(*point)}
                 for _, i, j, *_ in found for points in grid.edge_middles(index_1, index_2, i, j).values()
                 for point in points}
    return grid.split_by_axis(index_1, index_2, tables, found, simulated)


def _sampled(function, index_1, index_2):
    table = np.array([[function(x, y) for y in index_2] for x in index_1])
    centres = {(i, j): {"cell_rise": function((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2)}
               for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)}
    return table, centres


def test_slew_curvature_splits_the_slew_axis_only():
    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]

    def function(x, y):
        return 1.0 + 0.5 * x * x + 0.1 * y
    assert _split(index_1, index_2, *_sampled(function, index_1, index_2), function) == ([0, 1], [])


def test_load_curvature_splits_the_load_axis_only():
    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]

    def function(x, y):
        return 1.0 + 0.1 * x + 0.5 * y * y
    assert _split(index_1, index_2, *_sampled(function, index_1, index_2), function) == ([], [0, 1])


def test_curvature_on_both_axes_splits_both():
    index_1, index_2 = [0.0, 2.0], [0.0, 2.0]

    def function(x, y):
        return 1.0 + x * x + y * y
    assert _split(index_1, index_2, *_sampled(function, index_1, index_2), function) == ([0], [0])


def test_split_worst_interval_first():
    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 1.0]
    table = np.array([[1.0, 2.0], [2.0, 3.0], [3.0, 4.0]])
    # edge middles on the grid's bilinear surface, so that neither axis misses there
    def edges(i, j):
        return {point: {"cell_rise": grid.bilinear(index_1, index_2, table, *point)}
                for points in grid.edge_middles(index_1, index_2, i, j).values() for point in points}
    for worse, better, order in (((1, 0), (0, 0), [1, 0]), ((0, 0), (1, 0), [0, 1])):
        centres = {worse: {"cell_rise": (2.0 + worse[0]) * 1.10}, better: {"cell_rise": (2.0 + better[0]) * 1.05}}
        found = grid.interval_misses(index_1, index_2, {"cell_rise": table}, centres)
        simulated = {**edges(0, 0), **edges(1, 0)}
        assert grid.split_by_axis(index_1, index_2, {"cell_rise": table}, found, simulated)[0] == order


@pytest.mark.parametrize("ratios, axes", [({1: 1.2, 2: 0.4}, [1]), ({1: 0.4, 2: 1.2}, [2]),
                                          ({1: 0.9, 2: 0.3}, [1]), ({1: 0.3, 2: 0.9}, [2]),
                                          ({1: 1.01, 2: 1.5}, [1, 2]), ({1: 0.5, 2: 0.5}, [1])])
def test_axes_to_split(ratios, axes):
    assert grid.axes_to_split(ratios) == axes


def test_axis_ratio_just_past_the_refinement_bound():
    index_1, index_2 = [0.0, 2.0], [0.0, 1.0]
    table = np.array([[1.0, 1.0], [3.0, 3.0]])
    tables = {"cell_rise": table}
    inside = {(1.0, 0.0): {"cell_rise": 2.0 / 1.0199}, (1.0, 1.0): {"cell_rise": 2.0},
              (0.0, 0.5): {"cell_rise": 1.0}, (2.0, 0.5): {"cell_rise": 3.0}}
    assert grid.axis_ratios(index_1, index_2, tables, 0, 0, inside)[1] < 1
    past = {**inside, (1.0, 0.0): {"cell_rise": 2.0 / 1.0201}}
    assert grid.axis_ratios(index_1, index_2, tables, 0, 0, past)[1] > 1


def test_insert_middles_respects_limit():
    index, added = grid.insert_middles([0.0, 1.0, 2.0, 4.0], [2, 0], limit=5)
    assert added == [3.0]
    assert index == [0.0, 1.0, 2.0, 3.0, 4.0]


LOADS_R7 = [0.01, 0.1, 0.2]


def test_max_capacitance_kept_when_last_transition_fits():
    transitions = np.array([[0.1, 0.8, 1.5], [0.2, 0.9, 1.4]])
    assert grid.max_capacitance(LOADS_R7, transitions, 1.5) == 0.2


def test_max_capacitance_lowered_just_past():
    transitions = np.array([[0.1, 0.8, 1.5001], [0.2, 0.9, 1.4]])
    limit = grid.max_capacitance(LOADS_R7, transitions, 1.5)
    assert limit < 0.2
    assert limit == pytest.approx(0.1 + (1.5 - 0.9) / (1.5001 - 0.9) * 0.1)


def test_max_capacitance_worst_row_either_order():
    high_first = np.array([[0.1, 1.0, 2.0], [0.1, 0.5, 1.0]])
    assert grid.max_capacitance(LOADS_R7, high_first, 1.5) == pytest.approx(0.15)
    assert grid.max_capacitance(LOADS_R7, high_first[::-1], 1.5) == pytest.approx(0.15)


def test_max_capacitance_fails_at_smallest_load():
    with pytest.raises(ValueError, match="smallest load"):
        grid.max_capacitance(LOADS_R7, np.array([[1.6, 2.0, 3.0]]), 1.5)
