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
    states = [arc.states[k % len(arc.states)] for k in range(len(delays))]
    jobs = []
    for state, table in zip(states, delays):
        job = Job(CELL, arc, state, [])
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


def test_screening_points_are_corners_and_centre():
    assert POINTS == sorted({(0.01, 0.001), (0.01, 0.1), (1.0, 0.001), (1.0, 0.1), (0.1, 0.01)})


FAR = {p: (0.5, 0.5) for p in POINTS}     # a third state outside the bound everywhere


def kept_edges(jobs):
    return {id(job): edges for job, edges in screen(jobs, POINTS)}


@pytest.mark.parametrize("order", [0, 1])
def test_within_two_percent_at_one_point_is_kept(order):
    point = POINTS[2]
    slow = {p: (1.0, 1.0) for p in POINTS}
    near = {p: (0.9, 0.9) for p in POINTS}
    near[point] = (0.981, 0.9)
    jobs = jobs_with(slow, near, FAR) if order == 0 else jobs_with(near, slow, FAR)
    kept = kept_edges(jobs)
    assert kept[id(jobs[1 - order])] == ("rise",)
    assert kept[id(jobs[order])] == ("rise", "fall")
    assert id(jobs[2]) not in kept


@pytest.mark.parametrize("order", [0, 1])
def test_two_point_one_percent_everywhere_is_dropped(order):
    slow = {p: (1.0, 1.0) for p in POINTS}
    near = {p: (0.979, 0.979) for p in POINTS}
    jobs = jobs_with(slow, near, FAR) if order == 0 else jobs_with(near, slow, FAR)
    ((job, edges),) = screen(jobs, POINTS)
    assert job.results[POINTS[0]]["cell_rise"] == 1.0 and edges == ("rise", "fall")


def test_mirror_states_tie():
    same = {p: (0.5, 0.4) for p in POINTS}
    far = {p: (0.3, 0.3) for p in POINTS}
    assert len(screen(jobs_with(same, dict(same), far), POINTS)) == 2


@pytest.mark.parametrize("order", [0, 1])
def test_where_every_state_is_within_the_bound_the_slowest_alone_is_kept(order):
    slow = {p: (1.0, 1.0) for p in POINTS}
    near = {p: (0.99, 0.99) for p in POINTS}
    jobs = jobs_with(slow, near) if order == 0 else jobs_with(near, slow)
    ((job, _),) = screen(jobs, POINTS)
    assert job is jobs[order]


@pytest.mark.parametrize("other, kept", [(0.0191, 2), (0.0189, 1)])
def test_picosecond_floor(other, kept):
    slow = {p: (0.020, 0.020) for p in POINTS}
    fast = {p: (other, other) for p in POINTS}
    far = {p: (0.010, 0.010) for p in POINTS}
    assert len(screen(jobs_with(slow, fast, far), POINTS)) == kept


def test_slowest_in_fall_only_is_kept_for_fall():
    rise_slow = {p: (1.0, 0.5) for p in POINTS}
    fall_slow = {p: (0.5, 1.0) for p in POINTS}
    jobs = jobs_with(rise_slow, fall_slow)
    assert [edges for _, edges in screen(jobs, POINTS)] == [("rise",), ("fall",)]


def test_missing_screening_point_fails():
    jobs = jobs_with({}, {})
    del jobs[1].results[POINTS[3]]
    with pytest.raises(ValueError, match="no screening value"):
        screen(jobs, POINTS)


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
@pytest.mark.parametrize("delay, slew, kept", [
    (0.979, 1.0, True),       # 2.1% below the largest delay, with the largest slew
    (0.981, 0.5, True),       # 1.9% below the largest delay, with a far smaller slew
    (0.979, 0.979, False),    # 2.1% below in both
    (0.5, 0.981, True),       # a far smaller delay, 1.9% below the largest slew
])
def test_kept_near_the_largest_delay_or_the_largest_slew(order, delay, slew, kept):
    slow = {p: (1.0, 1.0) for p in POINTS}
    other = {p: (delay, delay) for p in POINTS}
    jobs = jobs_with(slow, other, FAR)
    set_slews(jobs[0], 1.0, 1.0)
    set_slews(jobs[1], slew, slew)
    set_slews(jobs[2], 0.5, 0.5)
    for point in POINTS:
        jobs[2].results[point].update({"cell_rise": 0.5, "cell_fall": 0.5})
    other_job = jobs[1]
    if order:
        jobs[0], jobs[1] = jobs[1], jobs[0]
    found = kept_edges(jobs)
    assert (id(other_job) in found) is kept
    assert id(jobs[2]) not in found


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
    ((job, edges),) = screen(jobs, POINTS)
    assert job is jobs[order] and edges == ("rise", "fall")


def test_a_tie_with_slews_apart_keeps_every_near_state():
    slow = {p: (1.0, 1.0) for p in POINTS}
    near = {p: (0.99, 0.99) for p in POINTS}
    jobs = jobs_with(slow, near)
    for point in POINTS:
        jobs[1].results[point]["fall_transition"] = 2 * 0.99 * 1.05
    assert [edges for _, edges in screen(jobs, POINTS)] == [("rise", "fall"), ("fall",)]


@pytest.mark.parametrize("gap, stands_in", [(0.0049, True), (0.0051, False)])
def test_a_kept_state_stands_in_for_a_tie_only_within_a_quarter_of_the_bound(gap, stands_in):
    rise_kept = {p: (1.0, 1.0 - gap) for p in POINTS}
    other = {p: (0.5, 1.0) for p in POINTS}
    jobs = jobs_with(rise_kept, other)
    kept = dict((id(job), edges) for job, edges in screen(jobs, POINTS))
    assert (kept[id(jobs[0])] == ("rise", "fall")) is stands_in
    assert (id(jobs[1]) in kept) is not stands_in
