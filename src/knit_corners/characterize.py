import itertools
import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import capacitance, grid, leakage, tristate
from .cells import combinational_arcs, three_state_arcs
from .delay import (EDGE_TABLES, Job, combine_states, drive_estimates, grid_corners, prove_disable_step,
                    prove_step, run_jobs)


# SCREENING

SCREEN_PERCENT = 2.0      # design review R6
SCREEN_PS = 1.0
COVER_SHARE = 0.25        # a kept state covers a near one that it trails by at most this share of the bound


def screening_points(slews, loads):
    """The four corners and the centre of a grid, all of them grid points."""
    return sorted({(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
                   (slews[len(slews) // 2], loads[len(loads) // 2])})


def screen_bound(value, time_unit=1e-9):
    """2% of a value or 1 ps, whichever is larger, in the library's time unit."""
    return max(abs(value) * SCREEN_PERCENT / 100, SCREEN_PS * 1e-12 / time_unit)


def covers(first, second, time_unit=1e-9):
    """Whether one state's values, a {(point, name): value} each, are at every entry of the other at
    least the other's less a quarter of the screening bound."""
    return all(entry in first and first[entry] >= value - COVER_SHARE * screen_bound(value, time_unit)
               for entry, value in second.items())


def fewest_cover(near, values, time_unit=1e-9, preferred=()):
    """The fewest of the near states, given in a fixed order, that cover every near state.

    Among covers of that size the one closest to the largest value at each entry wins, then the one
    with more preferred states (those already gridded for the other edge), and then the first in
    the given order, so the choice never depends on the order of the jobs.
    """
    largest = {}
    for k in near:
        for entry, value in values[k].items():
            largest[entry] = max(largest.get(entry, value), value)
    for size in range(1, len(near) + 1):
        found = []
        for chosen in itertools.combinations(near, size):
            if all(any(covers(values[s], values[t], time_unit) for s in chosen) for t in near):
                closeness = sum((max(values[s].get(entry, -math.inf) for s in chosen) - value)
                                / screen_bound(value, time_unit) for entry, value in largest.items())
                found.append(((round(closeness, 9), sum(s in preferred for s in chosen)), chosen))
        if found:
            best = max(rank for rank, _ in found)
            return list(next(chosen for rank, chosen in found if rank == best))
    return []


def screen(jobs, points, time_unit=1e-9):
    """The kept states with the output edges for which they are gridded, and the near states left out.

    At each screening point and edge, a state is near where its delay comes within 2% or 1 ps of
    the largest delay, or its slew within that of the largest slew, since the tables hold both
    largest values. A near state is left to a kept one that covers it: at every screening point,
    for delay and slew alike, the kept state's value is at least the near state's less a quarter
    of that bound (design review R64). The kept states are the fewest that cover every near state.

    Returns [(job, edges)] in the order of jobs, and {edge: [(left-out job, its cover)]}.
    """
    keys = [job.state.when(job.cell.inputs) for job in jobs]
    order = sorted(range(len(jobs)), key=lambda k: keys[k])
    for point in points:
        for job in jobs:
            if point not in job.results:
                raise ValueError(f"{job.label} has no screening value at slew {point[0]:g}, load {point[1]:g}")
            bad = [name for name, value in job.results[point].items() if not math.isfinite(value)]
            if bad:
                raise ValueError(f"{job.label} has a screening {bad[0]} of {job.results[point][bad[0]]} at slew "
                                 f"{point[0]:g}, load {point[1]:g}")

    kept = [set() for _ in jobs]
    left = {}
    for edge, names in EDGE_TABLES.items():
        giving = [k for k in order if any(names[0] in jobs[k].results[point] for point in points)]
        if not giving:
            continue
        # a disable group has delays alone
        given = [name for name in names if any(name in jobs[k].results[point] for k in giving for point in points)]
        values = {}
        for k in giving:
            values[k] = {}
            for point in points:
                for name in given:
                    if name not in jobs[k].results[point]:
                        raise ValueError(f"{jobs[k].label} has no screening {name} at slew {point[0]:g}, "
                                         f"load {point[1]:g}")
                    values[k][(point, name)] = jobs[k].results[point][name]
        near = []
        for k in giving:
            for entry, value in values[k].items():
                largest = max(values[other][entry] for other in giving)
                if largest - value <= screen_bound(largest, time_unit):
                    near.append(k)
                    break
        chosen = fewest_cover(near, values, time_unit, {k for k in giving if kept[k]})
        for k in chosen:
            kept[k].add(edge)
        left[edge] = [(jobs[k], jobs[next(s for s in chosen if covers(values[s], values[k], time_unit))])
                      for k in near if k not in chosen]
    chosen = [(job, tuple(edge for edge in EDGE_TABLES if edge in kept[k])) for k, job in enumerate(jobs) if kept[k]]
    return chosen, left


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
    worst_centre: dict = None        # the final grid's centre farthest from interpolation
    ambiguous: list = field(default_factory=list)    # disable points whose two crossings lie apart
    covering: dict = None            # the states left out by edge, those that returned, the largest excess

    @property
    def past_bound(self):
        return [miss for miss in self.remaining if miss["bound_ratio"] > 1]

    @property
    def left_out(self):
        """Why a disable group stays out of the library, or None.

        Only the group goes, so that one point never costs the cell or the corner (design review R67).
        """
        if self.arc.timing_type != "three_state_disable":
            return None
        if self.ambiguous:
            return max(self.ambiguous, key=lambda found: found["gap_ratio"])
        if self.past_bound:
            return {"why": "past bound", **max(self.past_bound, key=lambda miss: miss["bound_ratio"])}
        return None


# REFINEMENT

def _grid_points(slews, loads):
    return [(s, l) for s in slews for l in loads]


def _centre_points(slews, loads):
    return {(i, j): ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)}


def _simulate(setup, runner, wanted):
    """Run the given points of every job that lacks them; wanted is a list of (jobs, points)."""
    missing = {}
    for jobs, points in wanted:
        for job in jobs:
            missing.setdefault(id(job), (job, set()))[1].update(point for point in points if point not in job.results)
    batch = []
    for job, points in missing.values():
        if points:
            job.points = sorted(points)
            batch.append(job)
    run_jobs(setup, runner, batch)


def characterise_arcs(setup, runner, arc_jobs, limit=None, start=None):
    """Full grids, then middles of intervals inserted where bilinear interpolation misses.

    A missed interval centre is split only along the axis whose edge middles miss, because
    splitting both axes for every miss doubled the tables while adding little accuracy. start
    gives an arc's grid to begin from, by id of its job list, in place of the cell's own.
    """
    limit = limit or grid.MAX_INDEX
    start = start or {}
    grids = {id(jobs): tuple(list(axis) for axis in start[id(jobs)]) if id(jobs) in start else
             (list(jobs[0].cell.slews), list(jobs[0].cell.loads[jobs[0].arc.pin])) for jobs in arc_jobs}
    _simulate(setup, runner, [(jobs, _grid_points(*grids[id(jobs)])) for jobs in arc_jobs])

    history = {id(jobs): [] for jobs in arc_jobs}
    remaining = {id(jobs): [] for jobs in arc_jobs}
    worst = {id(jobs): None for jobs in arc_jobs}
    active = list(arc_jobs)
    while active:
        # an ambiguous disable point leaves its group out, so that group is refined no further
        active = [jobs for jobs in active if not any(job.ambiguous for job in jobs)]
        if not active:
            break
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
            farthest = grid.worst_centre(slews, loads, tables, centres)
            if farthest:
                ratio, i, j, name, value, interpolated = farthest
                worst[id(jobs)] = {"table": name, "slew": centre_points[(i, j)][0], "load": centre_points[(i, j)][1],
                                   "simulated": value, "interpolated": interpolated, "bound_ratio": round(ratio, 3)}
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
        ambiguous = sorted((found for job in jobs for found in job.ambiguous.values()),
                           key=lambda found: (found["edge"], found["slew"], found["load"]))
        models.append(ArcModel(jobs[0].arc, slews, loads, tables, history[id(jobs)], remaining[id(jobs)],
                               worst[id(jobs)], ambiguous))
    return models


def _remaining(arc, point, name, simulated, interpolated):
    return {"arc": arc.label, "table": name, "slew": point[0], "load": point[1],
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
    leakage_figures: list = field(default_factory=list)     # leakage.StateFigure of every solved state
    leakage_unsolved: dict = field(default_factory=dict)    # when -> reason of each state no method solves

    @property
    def remaining(self):
        return [miss for arc in self.arcs for miss in arc.remaining]

    @property
    def past_bound(self):
        """Misses that leave the whole cell out; a disable group's own leave only the group out."""
        return [miss for arc in self.arcs if arc.arc.timing_type != "three_state_disable" for miss in arc.past_bound]

    @property
    def left_out_groups(self):
        return [arc for arc in self.arcs if arc.left_out]

    @property
    def written_arcs(self):
        return [arc for arc in self.arcs if not arc.left_out]


def cell_arcs(cell):
    arcs = []
    for output, function in cell.outputs.items():
        three_state = cell.three_state.get(output)
        arcs += combinational_arcs(function, cell.inputs, output, three_state)
        if three_state:
            arcs += three_state_arcs(function, three_state, cell.inputs, output)
    return arcs


def own_capacitance_index(cell, pins):
    """Load indexes of three-state outputs rebuilt on their own capacitance at this corner.

    The source's index holds its own pin capacitance, which OpenSTA adds to the net (design review R11).
    """
    loads = dict(cell.loads)
    for pin, found in pins.items():
        loads[pin] = [load - cell.source_capacitance[pin] + found["capacitance"] for load in cell.loads[pin]]
    cell.loads = loads


def screen_states(setup, runner, arc_jobs):
    """Each arc's states cut to the fewest that cover those near the slowest at the screening
    points, each for its own edges, and for each arc the near states left out by edge."""
    def points(jobs):
        return screening_points(jobs[0].cell.slews, jobs[0].cell.loads[jobs[0].arc.pin])

    _simulate(setup, runner, [(jobs, points(jobs)) for jobs in arc_jobs if len(jobs) > 1])
    kept, lefts, report = [], [], {}
    for jobs in arc_jobs:
        if len(jobs) > 1:
            chosen, left = screen(jobs, points(jobs), setup.units["time"])
        else:
            chosen, left = [(jobs[0], jobs[0].edges)], {}
        for job, edges in chosen:
            job.edges = edges
            wanted = {name for edge in edges for name in EDGE_TABLES[edge]}
            for point, values in job.results.items():
                job.results[point] = {name: value for name, value in values.items() if name in wanted}
        cell = jobs[0].cell
        report.setdefault(cell.name, {})[jobs[0].arc.label] = {
            "states": len(jobs),
            "kept": {_when(job): list(edges) for job, edges in chosen},
            "covered": {edge: {_when(job): _when(cover) for job, cover in found} for edge, found in left.items()
                        if found}}
        kept.append([job for job, _ in chosen])
        lefts.append({edge: [job for job, _ in found] for edge, found in left.items() if found})
    return kept, lefts, report


def _when(job):
    return job.state.when(job.cell.inputs) or "no side inputs"


# LEFT-OUT STATES

def proof_centres(slews, loads):
    """Centres of the four corner intervals, the middle one and the four edge-middle ones."""
    rows = sorted({0, (len(slews) - 2) // 2, len(slews) - 2})
    columns = sorted({0, (len(loads) - 2) // 2, len(loads) - 2})
    return [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2) for i in rows for j in columns]


def _edge_copy(job, edge):
    """The job for one output edge alone, with results of its own, so that a state left out for
    that edge never enters the edge's tables."""
    return replace(job, edges=(edge,), points=[], results={}, ambiguous={})


def excess_shares(left_values, gridded, time_unit=1e-9):
    """Largest excess of a left-out state over the largest gridded state, as a share of a quarter of
    the screening bound, with its point and table.

    left_values: {point: {name: value}}; gridded: [{point: {name: value}}], one a gridded state.
    """
    worst = None
    for point, values in left_values.items():
        for name, value in values.items():
            found = [results[point][name] for results in gridded if name in results.get(point, {})]
            if not found:
                raise ValueError(f"no gridded state has {name} at slew {point[0]:g}, load {point[1]:g}")
            largest = max(found)
            share = (value - largest) / (COVER_SHARE * screen_bound(value, time_unit))
            if worst is None or share > worst[0]:
                worst = (share, point, name, value, largest)
    return worst


def prove_left_out(setup, runner, kept, lefts, models):
    """Each left-out state at nine interval centres of its arc's final grid against the largest
    gridded state there (design review R72). One that lies above by more than a quarter of the
    screening bound is gridded and its arc refined again, until none returns.

    Returns the models, refined again where a state returned, and a record for every arc.
    """
    time_unit = setup.units["time"] if setup else 1e-9
    record = [{"left_out": {edge: [_when(job) for job in jobs] for edge, jobs in left.items()},
               "returned": {}, "largest_excess_share": None} for left in lefts]
    open_arcs = [a for a, left in enumerate(lefts) if left]
    while open_arcs:
        checks = [(a, edge, job, _edge_copy(job, edge)) for a in open_arcs for edge, jobs in lefts[a].items()
                  for job in jobs]
        _simulate(setup, runner, [([copy], proof_centres(models[a].slews, models[a].loads))
                                  for a, _, _, copy in checks])
        returned = {}
        for a, edge, job, copy in checks:
            worst = excess_shares(copy.results, [gridded.results for gridded in kept[a]], time_unit)
            share = round(worst[0], 4)
            previous = record[a]["largest_excess_share"]
            if share > 1:
                returned.setdefault(a, []).append((edge, job, worst))
            elif previous is None or share > previous:
                record[a]["largest_excess_share"] = share

        for a, found in returned.items():
            for edge, job, (share, point, name, value, largest) in found:
                lefts[a][edge].remove(job)
                record[a]["returned"].setdefault(edge, []).append(
                    {"state": _when(job), "excess_share": round(share, 4), "table": name, "slew": point[0],
                     "load": point[1], "value": value, "largest_gridded": largest})
                _grid_edge(setup, runner, job, edge, models[a], kept[a])
            lefts[a] = {edge: jobs for edge, jobs in lefts[a].items() if jobs}
        if returned:
            again = characterise_arcs(setup, runner, [kept[a] for a in returned],
                                      start={id(kept[a]): (models[a].slews, models[a].loads) for a in returned})
            for a, model in zip(returned, again):
                model.refinement = models[a].refinement + model.refinement
                models[a] = model
                record[a]["largest_excess_share"] = None
        open_arcs = [a for a in returned if lefts[a]]
    return models, record


def _grid_edge(setup, runner, job, edge, model, jobs):
    """A returning state gridded for one more edge: its values of that edge at every point of the
    arc's grid and centres, and the state among the arc's gridded ones."""
    copy = _edge_copy(job, edge)
    points = _grid_points(model.slews, model.loads) + list(_centre_points(model.slews, model.loads).values())
    _simulate(setup, runner, [([copy], points)])
    if not any(gridded is job for gridded in jobs):
        # its screening values of an edge that stays left out must not enter the tables
        job.edges = ()
        job.results = {}
        jobs.append(job)
    for point, values in copy.results.items():
        job.results.setdefault(point, {}).update(values)
    job.edges = tuple(known for known in EDGE_TABLES if known in job.edges + (edge,))


def characterise(setup, runner, cells, log=print):
    """Models of the listed cells at one corner."""
    facts = [setup.facts(name, setup.netlist) for name in cells]
    arcs = {cell.name: cell_arcs(cell) for cell in facts}
    inputs = capacitance.measure_inputs(setup, runner, facts, arcs)
    worst = max(((cell, pin, found) for cell, pins in inputs.items() for pin, found in pins.items()),
                key=lambda entry: entry[2]["apart_percent"])
    log(f"{setup.corner.name}: input capacitance of {sum(len(pins) for pins in inputs.values())} pins by charge "
        f"and by AC admittance, farthest apart {worst[0]} {worst[1]} at {worst[2]['apart_percent']:.2f}% "
        f"(at most {capacitance.AGREEMENT_PERCENT:g}%)")
    outputs = {}
    for cell in facts:
        outputs[cell.name] = capacitance.measure_outputs(setup, runner, cell)
        own_capacitance_index(cell, outputs[cell.name])
    arc_jobs = []
    for cell in facts:
        for arc in arcs[cell.name]:
            offset = outputs[cell.name].get(arc.pin, {}).get("capacitance", 0.0)
            arc_jobs.append([Job(cell, arc, state, [], load_offset=offset) for state in arc.states])
    all_jobs = [job for jobs in arc_jobs for job in jobs]
    drive_estimates(setup, runner, all_jobs)
    log(f"{setup.corner.name}: drive estimated for {len(all_jobs)} arc states")

    first = arc_jobs[0][0]
    proof = prove_step(setup, runner, first)
    log(f"{setup.corner.name}: step proof on {first.label}: " +
        ", ".join(f"divisor {row['divisor']:g} moves {row['worst_percent']:.3f}%" for row in proof))

    disable_proofs = {}
    for jobs in arc_jobs:
        if jobs[0].arc.timing_type == "three_state_disable":
            cell = jobs[0].cell
            found = prove_disable_step(setup, runner, jobs, grid_corners(cell.slews, cell.loads[jobs[0].arc.pin]))
            disable_proofs[f"{cell.name} {jobs[0].arc.label}"] = found
            log(f"{setup.corner.name}: disable step proof on {cell.name} {jobs[0].arc.label}: " +
                ", ".join(f"divisor {row['divisor']:g} moves {row['worst_share']:.3f} of 0.5% or 0.2 ps"
                          for row in found))

    kept, lefts, screening = screen_states(setup, runner, arc_jobs)
    left_count = sum(len(jobs) for left in lefts for jobs in left.values())
    log(f"{setup.corner.name}: screening kept {sum(len(job.edges) for jobs in kept for job in jobs)} state edges "
        f"of {len(all_jobs)} arc states, {left_count} near state edges left to a kept one")
    arc_models = characterise_arcs(setup, runner, kept)
    arc_models, covering = prove_left_out(setup, runner, kept, lefts, arc_models)
    returned = [(model, edge, entry) for model, found in zip(arc_models, covering)
                for edge, entries in found["returned"].items() for entry in entries]
    shares = [found["largest_excess_share"] for found in covering if found["largest_excess_share"] is not None]
    log(f"{setup.corner.name}: left-out states at nine centres of the final grids: {len(returned)} of "
        f"{left_count} returned" + (f", the rest at most {max(shares):.2f} of a quarter of the screening bound"
                                    if shares else ""))
    for model, edge, entry in returned:
        log(f"{setup.corner.name}: {model.arc.label} {edge} with {entry['state']} returned, {entry['table']} at "
            f"slew {entry['slew']:g}, load {entry['load']:g} {entry['excess_share']:.2f} of the quarter above")
    for model, found in zip(arc_models, covering):
        model.covering = found

    models = []
    for cell in facts:
        own = [model for model in arc_models if any(model.arc is arc for arc in arcs[cell.name])]
        for arc_model in own:
            if arc_model.arc.timing_type == "three_state_disable" and not arc_model.left_out:
                tristate.check_load_spread(cell.name, arc_model, setup.units["time"])
        pins = {**inputs[cell.name], **outputs[cell.name]}
        figures, unsolved = leakage.measure(setup, runner, cell)
        leak = [(figure.when, figure.power / setup.units["power"]) for figure in figures]
        limits = {}
        for output in cell.loads:
            limits[output] = min(_output_limit(model, cell.slews[-1]) for model in own
                                 if model.arc.pin == output and _transitions(model))
        model = CellModel(cell, own, pins, leak, limits, figures, unsolved)
        models.append(model)
        log(f"{setup.corner.name}: {cell.name} done, " +
            ", ".join(f"{m.arc.label} {len(m.slews)}x{len(m.loads)}" for m in own))
        for miss in model.remaining:
            log(f"{setup.corner.name}: {cell.name} {miss['arc']} {miss['table']} reached the index cap of "
                f"{grid.MAX_INDEX} still missing at slew {miss['slew']:g}, load {miss['load']:g}: "
                f"simulated {miss['simulated']:g}, interpolated {miss['interpolated']:g}, "
                f"{miss['bound_ratio']:.2f} times the specification's bound")
    gmin = [leakage.prove_gmin(setup, runner, model.facts, model.leakage_figures) for model in models
            if not model.leakage_unsolved]
    solved = [figure for model in models for figure in model.leakage_figures]
    methods = {method: sum(figure.method == method for figure in solved)
               for method in ("newton", "newton_no_rs", "settled")}
    lowered = sum(figure.point.gmin < leakage.GMIN for figure in solved)
    unsolved = sum(len(model.leakage_unsolved) for model in models)
    log(f"{setup.corner.name}: leakage of {len(solved) + unsolved} states, {methods['newton']} by Newton, "
        f"{methods['newton_no_rs']} by Newton without the devices' series resistance and {methods['settled']} "
        f"by a settling transient, {lowered} at a gmin below {leakage.GMIN:g}, "
        f"{unsolved} that no method solves")
    return models, {"step_proof": proof, "disable_step_proof": disable_proofs, "gmin_rerun": gmin,
                    "screening": screening}


def _transitions(model):
    return [model.tables[name] for name in ("rise_transition", "fall_transition") if name in model.tables]


def _output_limit(model, last_slew):
    worst = np.maximum.reduce(_transitions(model))
    return grid.max_capacitance(model.loads, worst, last_slew)
