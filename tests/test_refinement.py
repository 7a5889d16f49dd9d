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
    (model,) = characterize.characterise_arcs(None, None, cell, jobs, limit=4)
    assert model.slews == [0.0, 1.0, 1.5, 2.0]
    assert model.loads == LOADS
    assert model.remaining == []


def test_at_the_cap_reports_a_miss_within_the_bound(monkeypatch):
    cell, jobs = arc_jobs(monkeypatch, bend(10.0, 1.0))
    (model,) = characterize.characterise_arcs(None, None, cell, jobs, limit=3)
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
    (model,) = characterize.characterise_arcs(None, None, cell, jobs, limit=3)
    assert bool(model.past_bound) == left_out
    cell_model = characterize.CellModel(cell, [model], {}, [], {})
    assert bool(cell_model.past_bound) == left_out


# 0.01 ns base, where the 2 ps floor binds: the miss is a quarter of the scale
@pytest.mark.parametrize("scale, left_out", [(0.00804, True), (0.00796, False)])
def test_picosecond_floor_at_the_cap(monkeypatch, scale, left_out):
    cell, jobs = arc_jobs(monkeypatch, bend(0.01, scale))
    (model,) = characterize.characterise_arcs(None, None, cell, jobs, limit=3)
    assert model.remaining
    assert bool(model.past_bound) == left_out


def test_load_bend_grows_the_load_axis_only(monkeypatch):
    cell, jobs = arc_jobs(monkeypatch, lambda slew, load: 1.0 + slew + 400.0 * (load - 0.1) ** 2)
    (model,) = characterize.characterise_arcs(None, None, cell, jobs, limit=25)
    assert model.slews == SLEWS
    assert len(model.loads) > len(LOADS)
    assert model.remaining == []
