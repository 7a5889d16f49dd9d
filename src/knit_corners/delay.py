import math
from dataclasses import dataclass, field

from . import grid, tristate
from .cells import slowest
from .setup import CharacterisationError
from .spice import Deck, SimulationError, render

SETTLE_SHARE = 0.02        # output within 2% of the swing from its rail before the next edge
WIDTH_DOUBLINGS = 4
POINTS_PER_DECK = 40
DRIVE_GUESS_OHM = 30e3     # pessimistic drive for the first run of each arc
PROBE_LAG = 200e-12        # and a pessimistic delay inside the cell
START = 10e-12
MARGIN = 50e-12
SETTLE_TAUS = 6            # a single pole is within 0.25% of its rail after six time constants
STEP_PROOF_PERCENT = 0.5   # design review R19
STEP_PROOF_ROUNDS = 3
DISABLE_PROOF_PS = 0.2     # a tenth of 2 ps, as STEP_PROOF_PERCENT is a tenth of 5%
DISABLE_PROOF_ROUNDS = 7
RELEASE = 1e-12            # the hold on a disabled output opens over this time, ending at the edge
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


# POINTS

@dataclass
class Job:
    cell: object
    arc: object
    state: object
    points: list                       # (slew, load) in library units
    drive_ohm: float = DRIVE_GUESS_OHM
    divisor: float = None
    results: dict = field(default_factory=dict)
    load_offset: float = 0.0           # the output pin's own capacitance, which the index includes
    edges: tuple = ("rise", "fall")    # output edges to simulate
    lag: float = 0.0                   # delay inside the cell before its output stage moves, seconds
    ambiguous: dict = field(default_factory=dict)   # disable points whose two crossings lie apart, by point

    @property
    def label(self):
        kind = "" if self.arc.timing_type == "combinational" else f" {self.arc.timing_type}"
        return (f"{self.cell.name} {self.arc.related_pin} to {self.arc.pin}{kind} "
                f"with {self.state.when(self.cell.inputs) or 'no side inputs'}")


def _point_timing(setup, job, slew, load, doublings):
    ramp = setup.ramp(slew)
    load_farad = (load - job.load_offset) * setup.units["capacitance"]
    if load_farad <= 0:
        raise CharacterisationError(f"{job.label}: load {load:g} is not above the pin's own capacitance "
                                    f"{job.load_offset:g}")
    tau = job.drive_ohm * load_farad
    width = (ramp + SETTLE_TAUS * tau + MARGIN + 2 * job.lag) * 2 ** doublings
    scale = ramp + tau
    if job.arc.timing_type == "three_state_disable":
        # the definition's own window, and a step that follows the cell's lag after the ramp
        width, scale = tristate.HORIZON, ramp + job.lag
    stop = START + ramp + width
    step = scale / (job.divisor or setup.divisor)
    # the run goes two steps past the last measurement, which ngspice refuses at the very end
    return {"slew": slew, "load": load, "load_farad": load_farad, "ramp": ramp, "start": START,
            "width": width, "stop": stop, "end": stop + 2 * step, "step": step}


def _points(setup, job, points, doublings, suffixes):
    rendered, expects = [], {}
    for number, (slew, load) in enumerate(points):
        point = _point_timing(setup, job, slew, load, doublings.get((slew, load), 0))
        point["key"] = f"p{number}"
        rendered.append(point)
        for suffix in suffixes:
            expects[f"p{number}_{suffix}"] = f"slew {slew:g}, load {load:g}"
    return rendered, expects


def deck_for(setup, job, points, doublings):
    if job.arc.timing_type == "combinational":
        return delay_deck(setup, job, points, doublings)
    return tristate_deck(setup, job, points, doublings)


def delay_deck(setup, job, points, doublings):
    thresholds = setup.thresholds
    vdd = setup.vdd
    first, second = ("rise", "fall") if job.state.positive else ("fall", "rise")
    lower = thresholds["slew_lower_threshold_pct_rise"] / 100 * vdd
    upper = thresholds["slew_upper_threshold_pct_rise"] / 100 * vdd
    runs = combinational_runs(job)
    rendered, expects = _points(setup, job, points, doublings,
                                [f"{name}{run}" for run in runs for name in ("d", "s", "e")])
    text = render(
        "delay.sp", **setup.common(job.cell), runs=runs,
        related=job.arc.related_pin, output=job.arc.pin, state=job.state.when(job.cell.inputs) or "no side inputs",
        side=job.state.values, points=rendered,
        in_rise=thresholds["input_threshold_pct_rise"] / 100 * vdd,
        in_fall=thresholds["input_threshold_pct_fall"] / 100 * vdd,
        first=first, second=second,
        out_first=thresholds[f"output_threshold_pct_{first}"] / 100 * vdd,
        out_second=thresholds[f"output_threshold_pct_{second}"] / 100 * vdd,
        slew_first=(lower, upper) if first == "rise" else (upper, lower),
        slew_second=(lower, upper) if second == "rise" else (upper, lower),
    )
    label = f"{job.label}, {len(points)} points from slew {points[0][0]:g}, load {points[0][1]:g}"
    return Deck(text, setup.models, label, expects, transients=len(runs) * len(rendered),
                points=len(rendered), cell=job.cell.name), rendered


def combinational_runs(job):
    """Runs of a point, 1 for the rising input and 2 for the falling one, that give the wanted output edges."""
    first = "rise" if job.state.positive else "fall"
    runs = [run for run, edge in ((1, first), (2, "fall" if first == "rise" else "rise")) if edge in job.edges]
    if not runs:
        raise CharacterisationError(f"{job.label}: no output edge to simulate")
    return runs


ENABLE_VALUES = ("z0", "d", "s", "e")
DISABLE_VALUES = ("i0", "ti", "tf", "tl", "se")


def edges(arc, state):
    """Edge of the related pin and of the output in a three-state arc's run."""
    related = "rise" if arc.enable_sense == "positive_unate" else "fall"
    if arc.timing_type == "three_state_enable":
        return related, "rise" if state.positive else "fall"
    return related, "fall" if state.positive else "rise"


def tristate_deck(setup, job, points, doublings):
    thresholds = setup.thresholds
    vdd = setup.vdd
    kind = job.arc.timing_type.removeprefix("three_state_")
    related_edge, output_edge = edges(job.arc, job.state)
    suffixes = ENABLE_VALUES if kind == "enable" else DISABLE_VALUES
    rendered, expects = _points(setup, job, points, doublings, suffixes)
    lower = thresholds["slew_lower_threshold_pct_rise"] / 100 * vdd
    upper = thresholds["slew_upper_threshold_pct_rise"] / 100 * vdd
    text = render(
        "tristate.sp", **setup.common(job.cell),
        related=job.arc.related_pin, output=job.arc.pin, kind=kind,
        state=job.state.when(job.cell.inputs) or "no side inputs", side=job.state.values, points=rendered,
        rail_high=job.state.positive, start_level=1 if related_edge == "fall" else 0,
        related_edge=related_edge, output_edge=output_edge,
        in_threshold=thresholds[f"input_threshold_pct_{related_edge}"] / 100 * vdd,
        out_threshold=thresholds[f"output_threshold_pct_{output_edge}"] / 100 * vdd,
        slew_points=(lower, upper) if output_edge == "rise" else (upper, lower),
        hold_level=tristate.HOLD_SHARE * vdd, release=RELEASE, suffixes=suffixes,
        level=tristate.charge_level(vdd, job.cell.loads[job.arc.pin][0] * setup.units["capacitance"]),
    )
    label = f"{job.label}, {len(points)} points from slew {points[0][0]:g}, load {points[0][1]:g}"
    return Deck(text, setup.models, label, expects, transients=len(rendered), points=len(rendered),
                cell=job.cell.name), rendered


def _settled(value, rail, vdd):
    return value is not None and abs(value - rail) <= SETTLE_SHARE * vdd


def read_point(setup, job, values):
    """Library values of one point, or None when the output did not cross or settle in time."""
    vdd = setup.vdd
    kind = job.arc.timing_type
    if kind == "combinational":
        rails = {1: vdd if job.state.positive else 0.0, 2: 0.0 if job.state.positive else vdd}
        runs = combinational_runs(job)
        for run in runs:
            if values.get(f"d{run}") is None or values.get(f"s{run}") is None \
                    or not _settled(values.get(f"e{run}"), rails[run], vdd):
                return None
        return _to_library(setup, values, job.state.positive, runs)

    driven = vdd if job.state.positive else 0.0
    unit = setup.units["time"]
    _, output_edge = edges(job.arc, job.state)
    if kind == "three_state_enable":
        if values.get("z0") is None or not _settled(values["z0"], vdd - driven, vdd):
            raise SimulationError(f"{job.label}: the held output was at {values.get('z0')} V, not at the "
                                  f"far rail, when the enable edge began")
        if values.get("d") is None or values.get("s") is None or not _settled(values.get("e"), driven, vdd):
            return None
        return _edge_values(setup, output_edge, values["d"], values["s"])

    try:
        found = tristate.disable_delay(values, job.state.positive)
    except SimulationError as error:
        raise SimulationError(f"{job.label}: {error}") from None
    delay, _, gap = found
    # an ambiguous point keeps its value, and its group is then left out of the library
    return {f"cell_{output_edge}": delay / unit, **({"ambiguous": found} if gap > 1 else {})}


def run_jobs(setup, runner, jobs):
    """Delay and slew of every job's points; unsettled points rerun with longer pulses."""
    doublings = [dict() for _ in jobs]
    pending = [list(job.points) for job in jobs]
    for attempt in range(WIDTH_DOUBLINGS + 1):
        batch = [(index, *deck_for(setup, jobs[index], pending[index][start:start + POINTS_PER_DECK],
                                   doublings[index]))
                 for index in range(len(jobs)) if pending[index]
                 for start in range(0, len(pending[index]), POINTS_PER_DECK)]
        if not batch:
            return
        results = runner.run_many([deck for _, deck, _ in batch])
        again = {index: [] for index in range(len(jobs))}
        for (index, deck, rendered), result in zip(batch, results):
            job = jobs[index]
            for point in rendered:
                key = point["key"]
                values = {name.removeprefix(f"{key}_"): value for name, value in result.values.items()
                          if name.startswith(f"{key}_")}
                try:
                    found = read_point(setup, job, values)
                except SimulationError as error:
                    raise SimulationError(f"{error} at slew {point['slew']:g}, load {point['load']:g}; deck and "
                                          f"output kept in {runner.keep(result.key, deck, result.output)}") from None
                if found is not None:
                    where = (point["slew"], point["load"])
                    if "ambiguous" in found:
                        job.ambiguous[where] = tristate.ambiguity(where, job.state.positive, *found.pop("ambiguous"))
                    job.results[where] = found
                else:
                    again[index].append(((point["slew"], point["load"]), deck, result))
        for index, points in again.items():
            if points and attempt == WIDTH_DOUBLINGS:
                (slew, load), deck, result = points[0]
                raise SimulationError(f"{jobs[index].label}: output did not cross or settle at slew {slew:g}, "
                                      f"load {load:g} after {WIDTH_DOUBLINGS} doublings of the pulse width; deck "
                                      f"and output kept in {runner.keep(result.key, deck, result.output)}")
            for point, _, _ in points:
                doublings[index][point] = doublings[index].get(point, 0) + 1
            pending[index] = [point for point, _, _ in points]


def _edge_values(setup, edge, delay, transition):
    """Delay and transition of one output edge in the library's time unit, the slew derated back."""
    unit = setup.units["time"]
    return {f"cell_{edge}": delay / unit,
            f"{edge}_transition": transition / unit / setup.thresholds["slew_derate_from_library"]}


def _to_library(setup, values, positive, runs=(1, 2)):
    """Delays and transitions of the simulated runs, keyed by output edge."""
    first, second = ("rise", "fall") if positive else ("fall", "rise")
    found = {}
    for run, edge in ((1, first), (2, second)):
        if run in runs:
            found.update(_edge_values(setup, edge, values[f"d{run}"], values[f"s{run}"]))
    return found


# TABLES

def combine_states(jobs, points):
    """At each point and output edge, the largest delay and, table by table, the largest slew of the states.

    A default arc is built from its conditional ones in this way, and each table stays continuous
    where the slowest state changes, so interpolation can meet the bound there (design review
    R38). Only the states simulated for an edge are compared for it, as in a three-state arc
    whose states each give one edge.
    """
    tables = {}
    for point in points:
        for names in EDGE_TABLES.values():
            for name in names:
                giving = [job.results[point][name] for job in jobs if name in job.results.get(point, {})]
                if giving:
                    tables.setdefault(name, {})[point] = giving[slowest(giving)]
    return tables


# DRIVE ESTIMATE

def drive_estimates(setup, runner, jobs):
    """Output time constant at the largest load and smallest slew, from a first run.

    A disable run holds the output with an ideal source, so no load sets a time constant there,
    and its window covers the ramp and a pessimistic delay inside the cell.
    """
    probes, probed = [], []
    for job in jobs:
        if job.arc.timing_type == "three_state_disable":
            job.drive_ohm, job.lag = 0.0, PROBE_LAG
            continue
        loads = job.cell.loads[job.arc.pin]
        probes.append(Job(job.cell, job.arc, job.state, [(job.cell.slews[0], loads[-1])],
                          load_offset=job.load_offset, lag=PROBE_LAG))
        probed.append(job)
    run_jobs(setup, runner, probes)
    lower = setup.thresholds["slew_lower_threshold_pct_rise"] / 100
    upper = setup.thresholds["slew_upper_threshold_pct_rise"] / 100
    spread = math.log((1 - lower) / (1 - upper))
    for job, probe in zip(probed, probes):
        (point, values), = probe.results.items()
        edges = [edge for edge in ("rise", "fall") if f"{edge}_transition" in values]
        slowest_edge = max(values[f"{edge}_transition"] for edge in edges) * setup.units["time"]
        job.drive_ohm = slowest_edge / spread / ((point[1] - job.load_offset) * setup.units["capacitance"])
        # what the delay holds beyond the output stage's own RC, as in fa_1's carry path
        job.lag = max(0.0, max((values[f"cell_{edge}"] - math.log(2) / spread * values[f"{edge}_transition"])
                               * setup.units["time"] for edge in edges))


# STEP PROOF

def grid_corners(slews, loads):
    return [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]


def _halving_moves(setup, runner, jobs, points, divisor, share):
    """The largest share(fine, coarse) over the jobs' values at the points, run at divisor and at twice it."""
    runs = [[Job(job.cell, job.arc, job.state, points, job.drive_ohm, value, load_offset=job.load_offset,
                 lag=job.lag) for job in jobs] for value in (divisor, 2 * divisor)]
    run_jobs(setup, runner, runs[0] + runs[1])
    return max(share(fine.results[point][name], value) for coarse, fine in zip(*runs) for point in points
               for name, value in coarse.results[point].items())


def prove_step(setup, runner, job):
    """Halving the largest step must move no grid-corner delay or slew by more than 0.5%."""
    corners = grid_corners(job.cell.slews, job.cell.loads[job.arc.pin])
    report = []
    for round_number in range(STEP_PROOF_ROUNDS + 1):
        worst = _halving_moves(setup, runner, [job], corners, setup.divisor,
                               lambda reference, value: abs(value - reference) / abs(reference) * 100)
        report.append({"divisor": setup.divisor, "worst_percent": worst})
        if worst <= STEP_PROOF_PERCENT:
            return report
        setup.divisor *= 2
    raise CharacterisationError(f"{job.label}: halving the step still moves a grid-corner value by "
                                f"{worst:.2f}% after {STEP_PROOF_ROUNDS} halvings")


def prove_disable_step(setup, runner, jobs, points):
    """The divisor for disable runs at which halving the step moves no delay at the points past a tenth of the bound.

    The disable runs' step follows the ramp and the cell's lag rather than a load's time
    constant, so the corner's proof on a combinational arc does not cover it. Every job gets the
    proven divisor; the rounds go in the report.
    """
    def share(reference, value):
        return grid.miss_ratio(reference, value, STEP_PROOF_PERCENT, DISABLE_PROOF_PS, setup.units["time"])

    divisor = setup.divisor
    report = []
    for _ in range(DISABLE_PROOF_ROUNDS + 1):
        worst = _halving_moves(setup, runner, jobs, points, divisor, share)
        report.append({"divisor": divisor, "worst_share": round(worst, 4)})
        if worst <= 1:
            for job in jobs:
                job.divisor = divisor
            return report
        divisor *= 2
    raise CharacterisationError(f"{jobs[0].label}: halving the step still moves a disable delay by "
                                f"{worst:.2f} times {STEP_PROOF_PERCENT:g}% or {DISABLE_PROOF_PS:g} ps at divisor "
                                f"{divisor // 2:g}, after {DISABLE_PROOF_ROUNDS} doublings")
