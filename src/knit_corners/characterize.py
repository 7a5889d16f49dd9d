from dataclasses import dataclass, field

import numpy as np

from . import capacitance, grid, leakage
from .cells import combinational_arcs, slowest
from .delay import Job, drive_estimates, prove_step, run_jobs
from .setup import read_facts

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


# TABLES

def combine_states(jobs, points):
    """At each point, the delay of the slowest side state for each output edge and that state's slew."""
    tables = {}
    for point in points:
        for edge, (delay, transition) in EDGE_TABLES.items():
            delays = [job.results[point][delay] for job in jobs]
            pick = slowest(delays)
            tables.setdefault(delay, {})[point] = delays[pick]
            tables.setdefault(transition, {})[point] = jobs[pick].results[point][transition]
    return tables


def as_arrays(tables, slews, loads):
    return {name: np.array([[values[(s, l)] for l in loads] for s in slews]) for name, values in tables.items()}


@dataclass
class ArcModel:
    arc: object
    slews: list
    loads: list
    tables: dict                     # name -> 2-D array
    refinement: list = field(default_factory=list)
    remaining: list = field(default_factory=list)    # centre misses left when an index reached its cap

    @property
    def past_bound(self):
        return [miss for miss in self.remaining if miss["bound_ratio"] > 1]


# REFINEMENT

def _grid_points(slews, loads):
    return [(s, l) for s in slews for l in loads]


def _centre_points(slews, loads):
    return {(i, j): ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)}


def _simulate(setup, runner, wanted):
    """Run the given points of every job that lacks them; wanted is a list of (jobs, points)."""
    batch = []
    for jobs, points in wanted:
        todo = sorted({point for point in points if point not in jobs[0].results})
        if todo:
            for job in jobs:
                job.points = todo
            batch.extend(jobs)
    run_jobs(setup, runner, batch)


def characterise_arcs(setup, runner, cell, arc_jobs, limit=None):
    """Full grids, then middles of intervals inserted where bilinear interpolation misses.

    A missed interval centre is split only along the axis whose edge middles miss, because
    splitting both axes for every miss doubled the tables while adding little accuracy.
    """
    limit = limit or grid.MAX_INDEX
    grids = {id(jobs): (list(cell.slews), list(cell.loads[jobs[0].arc.pin])) for jobs in arc_jobs}
    _simulate(setup, runner, [(jobs, _grid_points(*grids[id(jobs)])) for jobs in arc_jobs])

    history = {id(jobs): [] for jobs in arc_jobs}
    remaining = {id(jobs): [] for jobs in arc_jobs}
    active = list(arc_jobs)
    while active:
        _simulate(setup, runner, [(jobs, _centre_points(*grids[id(jobs)]).values()) for jobs in active])

        # CENTRE MISSES
        found = {}
        for jobs in active:
            slews, loads = grids[id(jobs)]
            centre_points = _centre_points(slews, loads)
            tables = as_arrays(combine_states(jobs, _grid_points(slews, loads)), slews, loads)
            simulated = combine_states(jobs, list(centre_points.values()))
            centres = {ij: {name: simulated[name][point] for name in tables} for ij, point in centre_points.items()}
            misses = grid.interval_misses(slews, loads, tables, centres)
            edges = sorted({point for _, i, j, *_ in misses
                            for points in grid.edge_middles(slews, loads, i, j).values() for point in points})
            found[id(jobs)] = (tables, centre_points, misses, edges)

        # EDGE MIDDLES OF THE MISSED INTERVALS
        _simulate(setup, runner, [(jobs, found[id(jobs)][3]) for jobs in active])

        still = []
        for jobs in active:
            slews, loads = grids[id(jobs)]
            tables, centre_points, misses, edges = found[id(jobs)]
            if not misses:
                continue
            edge_values = combine_states(jobs, edges)
            simulated = {point: {name: edge_values[name][point] for name in tables} for point in edges}
            split_1, split_2 = grid.split_by_axis(slews, loads, tables, misses, simulated)
            new_slews, added_1 = grid.insert_middles(slews, split_1, limit)
            new_loads, added_2 = grid.insert_middles(loads, split_2, limit)
            ratio, i, j, name, simulated_value, interpolated = misses[0]
            history[id(jobs)].append({
                "slew_middles": added_1, "load_middles": added_2, "missed_centres": len(misses),
                "worst": {"table": name, "slew": centre_points[(i, j)][0], "load": centre_points[(i, j)][1],
                          "simulated": simulated_value, "interpolated": interpolated,
                          "refine_ratio": round(ratio, 3)}})
            if added_1 or added_2:
                grids[id(jobs)] = (new_slews, new_loads)
                still.append(jobs)
            else:
                remaining[id(jobs)] = [_remaining(jobs[0].arc, centre_points[(i, j)], name, value, interpolated)
                                       for _, i, j, name, value, interpolated in misses]
        _simulate(setup, runner, [(jobs, _grid_points(*grids[id(jobs)])) for jobs in still])
        active = still

    models = []
    for jobs in arc_jobs:
        slews, loads = grids[id(jobs)]
        tables = as_arrays(combine_states(jobs, _grid_points(slews, loads)), slews, loads)
        models.append(ArcModel(jobs[0].arc, slews, loads, tables, history[id(jobs)], remaining[id(jobs)]))
    return models


def _remaining(arc, point, name, simulated, interpolated):
    return {"arc": f"{arc.related_pin}->{arc.pin}", "table": name, "slew": point[0], "load": point[1],
            "simulated": simulated, "interpolated": interpolated,
            "bound_ratio": grid.miss_ratio(simulated, interpolated, grid.SPEC_PERCENT, grid.SPEC_PS)}


# CELL

@dataclass
class CellModel:
    facts: object
    arcs: list
    capacitance: dict
    leakage: list
    max_capacitance: dict

    @property
    def remaining(self):
        return [miss for arc in self.arcs for miss in arc.remaining]

    @property
    def past_bound(self):
        return [miss for arc in self.arcs for miss in arc.past_bound]


def characterise(setup, runner, cells, log=print):
    """Models of the listed cells at one corner."""
    facts = [read_facts(name, setup.grid_source, setup.netlist) for name in cells]
    arcs = {cell.name: [arc for output, function in cell.outputs.items()
                        for arc in combinational_arcs(function, cell.inputs, output)] for cell in facts}
    arc_jobs = {cell.name: [[Job(cell, arc, state, []) for state in arc.states] for arc in arcs[cell.name]]
                for cell in facts}
    all_jobs = [job for cell in facts for jobs in arc_jobs[cell.name] for job in jobs]
    drive_estimates(setup, runner, all_jobs)
    log(f"{setup.corner.name}: drive estimated for {len(all_jobs)} arc states")

    first = arc_jobs[facts[0].name][0][0]
    proof = prove_step(setup, runner, first)
    log(f"{setup.corner.name}: step proof on {first.label}: " +
        ", ".join(f"divisor {row['divisor']:g} moves {row['worst_percent']:.3f}%" for row in proof))

    models = []
    for cell in facts:
        arc_models = characterise_arcs(setup, runner, cell, arc_jobs[cell.name])
        pins = capacitance.measure(setup, runner, cell, arcs[cell.name])
        leak = leakage.measure(setup, runner, cell)
        limits = {}
        for output in cell.loads:
            limits[output] = min(_output_limit(model, cell.slews[-1]) for model in arc_models if model.arc.pin == output)
        model = CellModel(cell, arc_models, pins, leak, limits)
        models.append(model)
        log(f"{setup.corner.name}: {cell.name} done, " +
            ", ".join(f"{m.arc.related_pin}->{m.arc.pin} {len(m.slews)}x{len(m.loads)}" for m in arc_models))
        for miss in model.remaining:
            log(f"{setup.corner.name}: {cell.name} {miss['arc']} {miss['table']} reached the index cap of "
                f"{grid.MAX_INDEX} still missing at slew {miss['slew']:g}, load {miss['load']:g}: "
                f"simulated {miss['simulated']:g}, interpolated {miss['interpolated']:g}, "
                f"{miss['bound_ratio']:.2f} times the specification's bound")
    gmin = leakage.prove_gmin(setup, runner, facts[0], models[0].leakage)
    return models, {"step_proof": proof, "gmin_rerun": gmin}


def _output_limit(model, last_slew):
    worst = np.maximum(model.tables["rise_transition"], model.tables["fall_transition"])
    return grid.max_capacitance(model.loads, worst, last_slew)
