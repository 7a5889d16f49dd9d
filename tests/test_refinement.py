import math

import pytest

from knit_corners import characterize
from knit_corners.cells import combinational_arcs
from knit_corners.delay import Job
from knit_corners.setup import CellFacts

SLEWS = [0.0, 1.0, 2.0]
LOADS = [0.1, 0.2]


def arc_jobs(monkeypatch, function):
    def fake_run_jobs(setup, runner, jobs):
        for job in jobs:
            for slew, load in job.points:
                value = function(slew, load)
                job.results[(slew, load)] = {"cell_rise": value, "cell_fall": value,
                                             "rise_transition": value, "fall_transition": value}
    monkeypatch.setattr(characterize, "run_jobs", fake_run_jobs)
    cell = CellFacts("sky130_fd_sc_hd__inv_8", ["A"], {"Y": "!A"}, [], [], "", 1.0, SLEWS, {"Y": LOADS})
    (arc,) = combinational_arcs("!A", ["A"], "Y")
    return cell, [[Job(cell, arc, state, []) for state in arc.states]]


def bend(base, scale):
    # straight up to slew 1, then a parabola: only the last slew interval misses
    return lambda slew, load: base + scale * max(0.0, slew - 1.0) ** 2


def test_one_point_short_of_the_cap_refines(monkeypatch):
    cell, jobs = arc_jobs(monkeypatch, bend(10.0, 1.0))
    (model,) = characterize.characterise_arcs(None, None, jobs, limit=4)
    assert model.slews == [0.0, 1.0, 1.5, 2.0]
    assert model.loads == LOADS
    assert model.remaining == []


def test_at_the_cap_reports_a_miss_within_the_bound(monkeypatch):
    cell, jobs = arc_jobs(monkeypatch, bend(10.0, 1.0))
    (model,) = characterize.characterise_arcs(None, None, jobs, limit=3)
    assert model.slews == SLEWS
    assert {miss["table"] for miss in model.remaining} == {"cell_rise", "cell_fall", "rise_transition",
                                                           "fall_transition"}
    miss = model.remaining[0]
    assert (miss["slew"], miss["load"]) == pytest.approx((1.5, 0.15))
    assert (miss["simulated"], miss["interpolated"]) == (10.25, 10.5)
    assert miss["bound_ratio"] == pytest.approx(0.25 / (0.05 * 10.25), abs=1e-4)
    assert model.past_bound == []


# value at the centre 10 + k/4, interpolated 10 + k/2: 5.01%, 5.0001% and 4.99% of the simulated value
@pytest.mark.parametrize("scale, left_out", [(0.501 / (0.25 * 0.9499), True), (0.50001 / (0.25 * 0.949999), True),
                                             (0.499 / (0.25 * 0.9501), False)])
def test_percent_bound_at_the_cap(monkeypatch, scale, left_out):
    cell, jobs = arc_jobs(monkeypatch, bend(10.0, scale))
    (model,) = characterize.characterise_arcs(None, None, jobs, limit=3)
    assert bool(model.past_bound) == left_out
    cell_model = characterize.CellModel(cell, [model], {}, [], {})
    assert bool(cell_model.past_bound) == left_out


# 0.01 ns base, where the 2 ps floor binds: the miss is a quarter of the scale
@pytest.mark.parametrize("scale, left_out", [(0.00804, True), (0.00796, False)])
def test_picosecond_floor_at_the_cap(monkeypatch, scale, left_out):
    cell, jobs = arc_jobs(monkeypatch, bend(0.01, scale))
    (model,) = characterize.characterise_arcs(None, None, jobs, limit=3)
    assert model.remaining
    assert bool(model.past_bound) == left_out


def test_load_bend_grows_the_load_axis_only(monkeypatch):
    cell, jobs = arc_jobs(monkeypatch, lambda slew, load: 1.0 + slew + 400.0 * (load - 0.1) ** 2)
    (model,) = characterize.characterise_arcs(None, None, jobs, limit=25)
    assert model.slews == SLEWS
    assert len(model.loads) > len(LOADS)
    assert model.remaining == []


def two_state_jobs(monkeypatch, functions, simulated):
    """An arc of two states whose delays follow functions[k]; simulated collects (state, point) runs."""
    def fake_run_jobs(setup, runner, jobs):
        for job in jobs:
            k = job.state.values["B"]
            for slew, load in job.points:
                simulated.append((k, (slew, load)))
                value = functions[k](slew, load)
                job.results[(slew, load)] = {"cell_rise": value, "rise_transition": value,
                                             "cell_fall": 1.0, "fall_transition": 1.0}
    monkeypatch.setattr(characterize, "run_jobs", fake_run_jobs)
    cell = CellFacts("sky130_fd_sc_hd__mux2i_1", ["A", "B"], {"Y": "!(A&B) & !(A&!B)"}, [], [], "", 1.0,
                     [0.0, 1.0, 2.0], {"Y": [0.1, 0.2]})
    (arc,) = combinational_arcs("(!A&B) | (!A&!B)", ["A", "B"], "Y")
    return [[Job(cell, arc, state, []) for state in arc.states]]


def test_refinement_sees_the_bend_of_a_state_tied_at_the_grid_points(monkeypatch):
    # the two states agree at every grid point, and state 1 bows 2 ns above its neighbours at
    # each slew interval's middle, which only its own centre runs can show
    simulated = []
    bowed = lambda slew, load: 10.0 + slew + 2.0 * math.sin(math.pi * slew) ** 2
    jobs = two_state_jobs(monkeypatch, [lambda slew, load: 10.0 + slew, bowed], simulated)
    (model,) = characterize.characterise_arcs(None, None, jobs, limit=4)
    assert len(model.slews) == 4
    centres = {(k, slew) for k, (slew, load) in simulated if load == (0.1 + 0.2) / 2}
    assert {(0, 0.5), (1, 0.5), (0, 1.5), (1, 1.5)} <= centres


def test_a_change_of_slowest_state_is_reported_not_split(monkeypatch):
    # two flat states whose delays cross at slew 1.5 and whose slews differ by half: each state's
    # own table interpolates exactly, and only the table's choice of state changes
    simulated = []
    jobs = two_state_jobs(monkeypatch, [lambda slew, load: 10.0, lambda slew, load: 10.0], simulated)

    def fake_run_jobs(setup, runner, batch):
        for job in batch:
            k = job.state.values["B"]
            for slew, load in job.points:
                delay = 10.0 + (0.01 if (slew > 1.5) == bool(k) else 0.0) + 0.001 * slew
                job.results[(slew, load)] = {"cell_rise": delay, "rise_transition": 4.0 + 2.0 * k,
                                             "cell_fall": 1.0, "fall_transition": 1.0}
    monkeypatch.setattr(characterize, "run_jobs", fake_run_jobs)
    (model,) = characterize.characterise_arcs(None, None, jobs, limit=25)
    assert model.slews == [0.0, 1.0, 2.0]
    assert {miss["table"] for miss in model.state_changes} == {"rise_transition"}
    assert model.remaining == []
