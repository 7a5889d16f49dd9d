import math

import pytest

from knit_corners.cells import combinational_arcs
from knit_corners.characterize import combine_states, screen, screening_points
from knit_corners.delay import Job
from knit_corners.setup import CellFacts

CELL = CellFacts("sky130_fd_sc_hd__mux2i_1", ["A0", "A1", "S"], {"Y": "(!A0&!S) | (!A1&S)"}, [], [], "", 1.0,
                 [0.01, 0.1, 1.0], {"Y": [0.001, 0.01, 0.1]})
POINTS = screening_points(CELL.slews, CELL.loads["Y"])


def jobs_with(*delays):
    """One job a state; delays[k] maps a point to (cell_rise, cell_fall), every other point to 0.1 ns.

    Each slew is twice its delay unless set apart.
    """
    (arc,) = [arc for arc in combinational_arcs(CELL.outputs["Y"], CELL.inputs, "Y") if arc.related_pin == "A0"]
    return screened_jobs(CELL, arc, [arc.states[k % len(arc.states)] for k in range(len(delays))], delays)


def screened_jobs(cell, arc, states, delays):
    jobs = []
    for state, table in zip(states, delays):
        job = Job(cell, arc, state, [])
        for point in POINTS:
            rise, fall = table.get(point, (0.1, 0.1))
            job.results[point] = {"cell_rise": rise, "cell_fall": fall,
                                  "rise_transition": 2 * rise, "fall_transition": 2 * fall}
        jobs.append(job)
    return jobs


def set_slews(job, rise, fall):
    for point in POINTS:
        job.results[point]["rise_transition"] = rise
        job.results[point]["fall_transition"] = fall


A221OI = CellFacts("sky130_fd_sc_hd__a221oi_1", ["A1", "A2", "B1", "B2", "C1"],
                   {"Y": "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"}, [], [], "", 1.0,
                   [0.01, 0.1, 1.0], {"Y": [0.001, 0.01, 0.1]})


def c1_jobs(*delays):
    """As jobs_with, on a221oi_1's C1 arc, whose nine states are all apart."""
    (arc,) = [arc for arc in combinational_arcs(A221OI.outputs["Y"], A221OI.inputs, "Y") if arc.related_pin == "C1"]
    return screened_jobs(A221OI, arc, arc.states, delays)


def test_screening_points_are_corners_and_centre():
    assert POINTS == sorted({(0.01, 0.001), (0.01, 0.1), (1.0, 0.001), (1.0, 0.1), (0.1, 0.01)})


FAR = {p: (0.5, 0.5) for p in POINTS}     # a third state outside the bound everywhere


def kept_edges(jobs):
    return {id(job): edges for job, edges in screen(jobs, POINTS)[0]}


def left_out(jobs):
    """{edge: [(index of the left-out job, index of its cover)]}"""
    return {edge: [(jobs.index(job), jobs.index(cover)) for job, cover in found]
            for edge, found in screen(jobs, POINTS)[1].items() if found}


@pytest.mark.parametrize("order", [0, 1])
def test_near_at_one_point_and_below_everywhere_is_left_to_the_slowest(order):
    point = POINTS[2]
    slow = {p: (1.0, 1.0) for p in POINTS}
    near = {p: (0.9, 0.9) for p in POINTS}
    near[point] = (0.981, 0.9)
    jobs = jobs_with(slow, near, FAR) if order == 0 else jobs_with(near, slow, FAR)
    kept = kept_edges(jobs)
    assert kept == {id(jobs[order]): ("rise", "fall")}
    assert left_out(jobs) == {"rise": [(1 - order, order)]}


@pytest.mark.parametrize("order", [0, 1])
def test_two_point_one_percent_everywhere_is_dropped(order):
    slow = {p: (1.0, 1.0) for p in POINTS}
    near = {p: (0.979, 0.979) for p in POINTS}
    jobs = jobs_with(slow, near, FAR) if order == 0 else jobs_with(near, slow, FAR)
    ((job, edges),), left = screen(jobs, POINTS)
    assert job.results[POINTS[0]]["cell_rise"] == 1.0 and edges == ("rise", "fall")
    assert left == {"rise": [], "fall": []}


@pytest.mark.parametrize("order", [0, 1])
def test_mirror_states_cover_each_other(order):
    same = {p: (0.5, 0.4) for p in POINTS}
    far = {p: (0.3, 0.3) for p in POINTS}
    jobs = jobs_with(same, dict(same), far)
    first = jobs[0]
    if order:
        jobs[0], jobs[1] = jobs[1], jobs[0]
    (kept,) = screen(jobs, POINTS)[0]
    assert kept[0] is first and kept[1] == ("rise", "fall")


@pytest.mark.parametrize("order", [0, 1])
def test_where_every_state_is_within_the_bound_the_slowest_alone_is_kept(order):
    slow = {p: (1.0, 1.0) for p in POINTS}
    near = {p: (0.99, 0.99) for p in POINTS}
    jobs = jobs_with(slow, near) if order == 0 else jobs_with(near, slow)
    ((job, _),), _ = screen(jobs, POINTS)
    assert job is jobs[order]


@pytest.mark.parametrize("other, near", [(0.0191, True), (0.0189, False)])
def test_picosecond_floor(other, near):
    slow = {p: (0.020, 0.020) for p in POINTS}
    fast = {p: (other, other) for p in POINTS}
    far = {p: (0.010, 0.010) for p in POINTS}
    jobs = jobs_with(slow, fast, far)
    assert len(screen(jobs, POINTS)[0]) == 1
    assert left_out(jobs) == ({"rise": [(1, 0)], "fall": [(1, 0)]} if near else {})


def test_slowest_in_fall_only_is_kept_for_fall():
    rise_slow = {p: (1.0, 0.5) for p in POINTS}
    fall_slow = {p: (0.5, 1.0) for p in POINTS}
    jobs = jobs_with(rise_slow, fall_slow)
    assert [edges for _, edges in screen(jobs, POINTS)[0]] == [("rise",), ("fall",)]


def test_missing_screening_point_fails():
    jobs = jobs_with({}, {})
    del jobs[1].results[POINTS[3]]
    with pytest.raises(ValueError, match="no screening value"):
        screen(jobs, POINTS)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_screening_value_fails(value):
    jobs = jobs_with({}, {})
    jobs[1].results[POINTS[2]]["fall_transition"] = value
    with pytest.raises(ValueError, match="screening fall_transition"):
        screen(jobs, POINTS)


def test_screening_value_missing_from_one_table_fails():
    jobs = jobs_with({}, {})
    del jobs[0].results[POINTS[1]]["rise_transition"]
    with pytest.raises(ValueError, match="no screening rise_transition"):
        screen(jobs, POINTS)


# COVERING

def test_one_kept_state_covers_two_near_states():
    slow = {p: (1.0, 1.0) for p in POINTS}
    first = {p: (0.99, 0.9) for p in POINTS}
    second = {p: (0.9, 0.99) for p in POINTS}
    jobs = c1_jobs(first, slow, second, FAR)
    assert kept_edges(jobs) == {id(jobs[1]): ("rise", "fall")}
    assert left_out(jobs) == {"rise": [(0, 1)], "fall": [(2, 1)]}


def two_states(delay_gap, slew_gap):
    """A slow state, and a near one that lies above it at the centre by the gaps in delay and in slew
    (ns, at a delay of 1 ns and a slew of 2 ns) and 1% below it everywhere else."""
    centre = POINTS[2]
    slow = {p: (1.0, 1.0) for p in POINTS}
    near = {p: (0.99, 0.99) for p in POINTS}
    near[centre] = (1.0 + delay_gap, 1.0 + delay_gap)
    jobs = c1_jobs(slow, near, FAR)
    for job, gap in ((jobs[0], 0.0), (jobs[1], slew_gap)):
        job.results[centre]["rise_transition"] = 2.0 + gap
        job.results[centre]["fall_transition"] = 2.0 + gap
    return jobs


# a quarter of 2% of the near state's own value: 0.005 ns on the delay and about 0.01 ns on the slew;
# the near state never covers the slow one, which lies 1% above it at the other points
@pytest.mark.parametrize("delay_gap, slew_gap, covered", [
    (0.0049, 0.0, True),
    (0.0051, 0.0, False),         # in delay only
    (0.0, 0.0099, True),
    (0.0, 0.0101, False),         # in slew only
])
def test_covering_just_inside_and_just_past_a_quarter_of_the_bound(delay_gap, slew_gap, covered):
    jobs = two_states(delay_gap, slew_gap)
    kept = kept_edges(jobs)
    assert (id(jobs[1]) not in kept) is covered
    assert (left_out(jobs) == {"rise": [(1, 0)], "fall": [(1, 0)]}) is covered


@pytest.mark.parametrize("gap, covered", [(0.00024, True), (0.00026, False)])
def test_covering_at_the_picosecond_floor(gap, covered):
    # at 20 ps the bound is the 1 ps floor, so a quarter of it is 0.25 ps
    slow = {p: (0.020, 0.020) for p in POINTS}
    near = {p: (0.0195, 0.0195) for p in POINTS}
    near[POINTS[0]] = (0.020 + gap, 0.020 + gap)
    jobs = c1_jobs(slow, near)
    for point in POINTS:
        for job in jobs:
            job.results[point]["rise_transition"] = job.results[point]["fall_transition"] = 0.02
    assert (len(screen(jobs, POINTS)[0]) == 1) is covered


@pytest.mark.parametrize("permutation", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1), (1, 3, 0, 2)])
def test_covering_does_not_depend_on_the_order_of_the_states(permutation):
    # three equal states cover each other, and the first by its condition is kept for them all
    equal = {p: (1.0, 1.0) for p in POINTS}
    base = c1_jobs(dict(equal), dict(equal), dict(equal), FAR)
    whens = [job.state.when(job.cell.inputs) for job in base]
    jobs = [base[k] for k in permutation]
    kept, left = screen(jobs, POINTS)
    first = min(whens[:3])
    assert [(job.state.when(job.cell.inputs), edges) for job, edges in kept] == [(first, ("rise", "fall"))]
    for edge in ("rise", "fall"):
        assert sorted((job.state.when(job.cell.inputs), cover.state.when(job.cell.inputs))
                      for job, cover in left[edge]) == sorted((when, first) for when in whens[:3] if when != first)


@pytest.mark.parametrize("order", [0, 1])
def test_table_takes_the_largest_delay_and_the_largest_slew_apart(order):
    # the slower state has the faster edge, so the two tables come from different states
    point = POINTS[0]
    jobs = jobs_with({point: (1.0, 0.5)}, {point: (0.9, 1.0)})
    jobs[0].results[point].update({"rise_transition": 0.3, "fall_transition": 0.7})
    jobs[1].results[point].update({"rise_transition": 0.4, "fall_transition": 0.6})
    if order:
        jobs.reverse()
    tables = combine_states(jobs, [point])
    assert tables["cell_rise"][point] == 1.0 and tables["rise_transition"][point] == 0.4
    assert tables["cell_fall"][point] == 1.0 and tables["fall_transition"][point] == 0.7


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("delay, slew, near", [
    (0.979, 1.0, True),       # 2.1% below the largest delay, with the largest slew
    (0.981, 0.5, True),       # 1.9% below the largest delay, with a far smaller slew
    (0.979, 0.979, False),    # 2.1% below in both
    (0.5, 0.981, True),       # a far smaller delay, 1.9% below the largest slew
])
def test_near_the_largest_delay_or_the_largest_slew(order, delay, slew, near):
    slow = {p: (1.0, 1.0) for p in POINTS}
    other = {p: (delay, delay) for p in POINTS}
    jobs = c1_jobs(slow, other, FAR)
    set_slews(jobs[0], 1.0, 1.0)
    set_slews(jobs[1], slew, slew)
    set_slews(jobs[2], 0.5, 0.5)
    for point in POINTS:
        jobs[2].results[point].update({"cell_rise": 0.5, "cell_fall": 0.5})
    other_job, slow_job = jobs[1], jobs[0]
    if order:
        jobs[0], jobs[1] = jobs[1], jobs[0]
    kept, left = screen(jobs, POINTS)
    assert [job for job, _ in kept] == [slow_job]
    assert (left["rise"] == [(other_job, slow_job)]) is near


def test_three_state_edges_come_from_the_states_that_give_them():
    point = POINTS[0]
    jobs = jobs_with({}, {})
    jobs[0].results[point] = {"cell_rise": 0.3}
    jobs[1].results[point] = {"cell_fall": 0.2}
    assert combine_states(jobs, [point]) == {"cell_rise": {point: 0.3}, "cell_fall": {point: 0.2}}


@pytest.mark.parametrize("order", [0, 1])
def test_a_tie_goes_to_a_state_already_kept(order):
    slow_rise = {p: (1.0, 0.5) for p in POINTS}
    fast_rise = {p: (0.8, 0.5) for p in POINTS}
    jobs = jobs_with(slow_rise, fast_rise) if order == 0 else jobs_with(fast_rise, slow_rise)
    ((job, edges),), _ = screen(jobs, POINTS)
    assert job is jobs[order] and edges == ("rise", "fall")


def test_a_tie_with_slews_apart_keeps_every_near_state():
    slow = {p: (1.0, 1.0) for p in POINTS}
    near = {p: (0.99, 0.99) for p in POINTS}
    jobs = jobs_with(slow, near)
    for point in POINTS:
        jobs[1].results[point]["fall_transition"] = 2 * 0.99 * 1.05
    assert [edges for _, edges in screen(jobs, POINTS)[0]] == [("rise", "fall"), ("fall",)]


@pytest.mark.parametrize("gap, first_kept_for_fall", [(0.0049, False), (0.0051, False), (0.0, True)])
def test_the_cover_nearest_the_largest_values_wins_over_a_state_already_kept(gap, first_kept_for_fall):
    # the first state, kept for rise, covers the other's fall within a quarter of the bound only at
    # gap 0.0049, but the other is the largest there and wins; at no gap they tie and the kept one wins
    rise_kept = {p: (1.0, 1.0 - gap) for p in POINTS}
    other = {p: (0.5, 1.0) for p in POINTS}
    jobs = c1_jobs(rise_kept, other)
    kept = dict((id(job), edges) for job, edges in screen(jobs, POINTS)[0])
    assert (kept[id(jobs[0])] == ("rise", "fall")) is first_kept_for_fall
    assert (id(jobs[1]) in kept) is not first_kept_for_fall


def test_a_disable_group_is_screened_on_its_delays_alone():
    jobs = c1_jobs({}, {p: (0.2, 0.2) for p in POINTS})
    for job in jobs:
        for point in POINTS:
            del job.results[point]["rise_transition"], job.results[point]["fall_transition"]
    kept, left = screen(jobs, POINTS)
    assert [(job, edges) for job, edges in kept] == [(jobs[1], ("rise", "fall"))]
