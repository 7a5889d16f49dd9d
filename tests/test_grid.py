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


def test_split_worst_interval_first():
    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 1.0]
    table = np.array([[1.0, 2.0], [2.0, 3.0], [3.0, 4.0]])
    centres = {(0, 0): {"cell_rise": 2.0 * 1.05}, (1, 0): {"cell_rise": 3.0 * 1.10}}
    split_1, split_2 = grid.intervals_to_split(grid.interval_misses(index_1, index_2, {"cell_rise": table}, centres))
    assert split_1 == [1, 0] and split_2 == [0]
    centres = {(0, 0): {"cell_rise": 2.0 * 1.10}, (1, 0): {"cell_rise": 3.0 * 1.05}}
    split_1, _ = grid.intervals_to_split(grid.interval_misses(index_1, index_2, {"cell_rise": table}, centres))
    assert split_1 == [0, 1]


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
