import json
import math
from pathlib import Path

import pytest

from knit_corners import characterize, grid
from knit_corners.cells import combinational_arcs
from knit_corners.delay import Job
from knit_corners.setup import CellFacts

CASES = Path(__file__).parent / "cases"
A221OI = "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"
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


def recorded_case(monkeypatch):
    """a221oi_1 A1 to Y at tt_n40C_1v40 on one interval of its grid source, replayed from ngspice values."""
    record = json.loads((CASES / "state_change_values.json").read_text())

    def point_of(key):
        slew, load = key.split(",")
        return float(slew), float(load)

    refined = {when: {point_of(key): values for key, values in points.items()}
               for when, points in record["refined"].items()}
    probes = {when: {point_of(key): values for key, values in points.items()}
              for when, points in record["probes"].items()}

    def replay(setup, runner, jobs):
        for job in jobs:
            for point in job.points:
                job.results[point] = dict(refined[job.state.when(job.cell.inputs)][point])

    monkeypatch.setattr(characterize, "run_jobs", replay)
    inputs = ["A1", "A2", "B1", "B2", "C1"]
    cell = CellFacts(record["cell"], inputs, {"Y": A221OI}, [], [], "", 1.0, record["slews"], {"Y": record["loads"]})
    (arc,) = [arc for arc in combinational_arcs(A221OI, inputs, "Y") if arc.label == record["arc"]]
    jobs = [Job(cell, arc, state, []) for state in arc.states]
    return record, jobs, probes


def test_a_real_change_of_slowest_state_refines_to_the_bound(monkeypatch):
    record, jobs, probes = recorded_case(monkeypatch)
    (model,) = characterize.characterise_arcs(None, None, [jobs])
    assert [model.slews, model.loads] == record["grid"]
    assert model.remaining == []
    assert model.worst_centre["bound_ratio"] <= 0.5

    # the slowest state for the falling edge changes inside the interval
    points = list(probes[next(iter(probes))])
    assert len({max(probes, key=lambda when: probes[when][point]["cell_fall"]) for point in points}) == 2

    # off the refinement points, every table is within the specification's 5% or 2 ps of the largest state
    for point in points:
        for name, table in model.tables.items():
            largest = max(values[point][name] for values in probes.values())
            interpolated = grid.bilinear(model.slews, model.loads, table, *point)
            assert not grid.misses(largest, interpolated, percent=grid.SPEC_PERCENT, picoseconds=grid.SPEC_PS)


def test_the_slowest_state_s_own_slew_misses_there(monkeypatch):
    # the table that this project wrote before, the slowest state's delay with that state's slew,
    # is past the specification's bound at a probe of the same interval
    record, jobs, probes = recorded_case(monkeypatch)
    characterize.characterise_arcs(None, None, [jobs])
    ratios = []
    for point in probes[next(iter(probes))]:
        slowest_state = max(probes, key=lambda when: probes[when][point]["cell_fall"])
        largest = max(values[point]["fall_transition"] for values in probes.values())
        ratios.append(grid.miss_ratio(largest, probes[slowest_state][point]["fall_transition"],
                                      grid.SPEC_PERCENT, grid.SPEC_PS))
    assert max(ratios) > 1


# A DISABLE GROUP LEFT OUT

def test_an_ambiguous_disable_point_stops_its_group_only(monkeypatch):
    from knit_corners.cells import three_state_arcs

    def fake_run_jobs(setup, runner, jobs):
        for job in jobs:
            for slew, load in job.points:
                if job.arc.timing_type == "combinational":
                    value = bend(10.0, 1.0)(slew, load)
                    job.results[(slew, load)] = {name: value for name in ("cell_rise", "cell_fall",
                                                                           "rise_transition", "fall_transition")}
                    continue
                job.results[(slew, load)] = {"cell_fall" if job.state.positive else "cell_rise": 0.05}
                if job.state.positive and slew == 1.0:
                    # the larger gap at the first load, in both orders of the loads
                    gap = 3.0 if load == LOADS[0] else 2.0
                    job.ambiguous[(slew, load)] = {"why": "ambiguous", "edge": "1 to Z", "slew": slew, "load": load,
                                                   "first_ps": 40.0, "last_ps": 115.0, "gap_ratio": gap}

    monkeypatch.setattr(characterize, "run_jobs", fake_run_jobs)
    cell = CellFacts("nokit_ebufn_1", ["A", "TE_B"], {"Z": "(A)"}, [], [], "", 1.0, SLEWS, {"Z": LOADS},
                     three_state={"Z": "(TE_B)"})
    arcs = [arc for arc in three_state_arcs("(A)", "(TE_B)", ["A", "TE_B"], "Z")
            if arc.timing_type == "three_state_disable"]
    arcs += combinational_arcs("(A)", ["A", "TE_B"], "Z", "(TE_B)")
    jobs = [[Job(cell, arc, state, []) for state in arc.states] for arc in arcs]
    disabled, driven = characterize.characterise_arcs(None, None, jobs, limit=4)
    assert disabled.arc.timing_type == "three_state_disable"
    assert disabled.slews == SLEWS and disabled.refinement == []
    assert disabled.left_out["gap_ratio"] == 3.0 and disabled.left_out["load"] == LOADS[0]
    assert len(disabled.ambiguous) == 2
    assert driven.slews == [0.0, 1.0, 1.5, 2.0] and driven.left_out is None


@pytest.mark.parametrize("ratio, left_out", [(1.001, True), (0.999, False)])
def test_a_disable_miss_past_the_bound_leaves_out_the_group_not_the_cell(ratio, left_out):
    from knit_corners.cells import three_state_arcs

    (arc,) = [arc for arc in three_state_arcs("(A)", "(TE_B)", ["A", "TE_B"], "Z")
              if arc.timing_type == "three_state_disable"]
    miss = {"arc": arc.label, "table": "cell_fall", "slew": 1.5, "load": 0.1, "simulated": 1.0,
            "interpolated": 1.0, "bound_ratio": ratio}
    model = characterize.ArcModel(arc, SLEWS, LOADS, {}, [], [miss])
    cell = characterize.CellModel(None, [model], {}, [], {})
    assert cell.past_bound == []
    assert bool(model.left_out) is left_out
    assert cell.written_arcs == ([] if left_out else [model])
    if left_out:
        assert model.left_out["why"] == "past bound" and model.left_out["bound_ratio"] == ratio


# LEFT-OUT STATES

def test_proof_centres_of_a_grid():
    slews, loads = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.1, 0.2, 0.3]
    centres = {(round(slew, 9), round(load, 9)) for slew, load in characterize.proof_centres(slews, loads)}
    assert centres == {(slew, load) for slew in (0.5, 1.5, 3.5) for load in (0.05, 0.15, 0.25)}
    grid_points = {(slew, load) for slew in slews for load in loads}
    assert not grid_points & set(centres)


def edge_jobs(monkeypatch, functions, simulated):
    """Two states of one arc whose rise delay and slew follow functions[k]; a job gives the
    tables of its own edges only, as the decks do."""
    def fake_run_jobs(setup, runner, jobs):
        for job in jobs:
            k = job.state.values["B"]
            for slew, load in job.points:
                simulated.append((k, job.edges, (slew, load)))
                value = functions[k](slew, load)
                found = {}
                if "rise" in job.edges:
                    found.update({"cell_rise": value, "rise_transition": 2 * value})
                if "fall" in job.edges:
                    found.update({"cell_fall": 1.0, "fall_transition": 1.0})
                job.results[(slew, load)] = found
    monkeypatch.setattr(characterize, "run_jobs", fake_run_jobs)
    (jobs,) = two_state_jobs(monkeypatch, functions, [])
    monkeypatch.setattr(characterize, "run_jobs", fake_run_jobs)
    return jobs


def linear(slew, load):
    return 1.0 + slew + load


@pytest.mark.parametrize("bump, returns", [(0.0125, False), (0.0140, True)])
def test_left_out_state_returns_only_past_a_quarter_of_the_bound(monkeypatch, bump, returns):
    # a quarter of 2% of the bumped value at (1.5, 0.15), about 2.66 ns, is about 0.0133 ns
    simulated = []
    centre = (1.5, 0.15)
    bumped = lambda slew, load: linear(slew, load) + (bump if (slew, load) == pytest.approx(centre) else -0.001)
    gridded, left = edge_jobs(monkeypatch, [linear, bumped], simulated)
    gridded.edges = ("rise", "fall")
    kept, lefts = [[gridded]], [{"rise": [left]}]
    models = characterize.characterise_arcs(None, None, kept)
    models, record = characterize.prove_left_out(None, None, kept, lefts, models)
    (found,) = record
    assert found["left_out"] == {"rise": [left.state.when(left.cell.inputs)]}
    proof_runs = [point for k, edges, point in simulated if k == 1 and edges == ("rise",)]
    assert sorted(proof_runs[:2]) == [(0.5, pytest.approx(0.15)), (1.5, pytest.approx(0.15))]
    if returns:
        (entry,) = found["returned"]["rise"]
        assert entry["excess_share"] > 1 and entry["table"] == "cell_rise"
        assert left in kept[0] and left.edges == ("rise",)
        assert found["largest_excess_share"] is None
        # gridded for rise only: its screening fall values stay out of the fall tables
        assert all(set(values) <= {"cell_rise", "rise_transition"} for values in left.results.values())
    else:
        assert found["returned"] == {}
        assert left not in kept[0]
        assert 0.9 < found["largest_excess_share"] <= 1


def test_a_state_kept_for_one_edge_returns_for_the_other(monkeypatch):
    simulated = []
    gridded, left = edge_jobs(monkeypatch, [linear, lambda slew, load: linear(slew, load) + 0.5], simulated)
    gridded.edges, left.edges = ("rise", "fall"), ("fall",)
    kept, lefts = [[gridded, left]], [{"rise": [left]}]
    models = characterize.characterise_arcs(None, None, [[gridded]])
    left.results = {point: {"cell_fall": 1.0, "fall_transition": 1.0} for point in gridded.results}
    models, record = characterize.prove_left_out(None, None, kept, lefts, models)
    assert left.edges == ("rise", "fall")
    assert record[0]["returned"]["rise"][0]["state"] == left.state.when(left.cell.inputs)
    assert models[0].tables["cell_rise"][0][0] == pytest.approx(linear(0.0, 0.1) + 0.5)


def test_excess_without_a_gridded_value_fails():
    with pytest.raises(ValueError, match="no gridded state has cell_rise"):
        characterize.excess_shares({(0.5, 0.15): {"cell_rise": 1.0}}, [{(0.5, 0.15): {"cell_fall": 1.0}}])
