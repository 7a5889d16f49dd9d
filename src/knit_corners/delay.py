import math
from dataclasses import dataclass, field

from .setup import CharacterisationError
from .spice import Deck, SimulationError, render

SETTLE_SHARE = 0.02        # output within 2% of the swing from its rail before the next edge
WIDTH_DOUBLINGS = 4
POINTS_PER_DECK = 24
DRIVE_GUESS_OHM = 30e3     # pessimistic drive for the first run of each arc
START = 10e-12
MARGIN = 200e-12
STEP_PROOF_PERCENT = 0.5   # design review R19
STEP_PROOF_ROUNDS = 3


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

    @property
    def label(self):
        return (f"{self.cell.name} {self.arc.related_pin} to {self.arc.pin} "
                f"with {self.state.when(self.cell.inputs) or 'no side inputs'}")


def _point_timing(setup, job, slew, load, doublings):
    ramp = setup.ramp(slew)
    load_farad = load * setup.units["capacitance"]
    tau = job.drive_ohm * load_farad
    width = (ramp + 10 * tau + MARGIN) * 2 ** doublings
    stop = START + ramp + width
    step = (ramp + tau) / (job.divisor or setup.divisor)
    # the run goes two steps past the last measurement, which ngspice refuses at the very end
    return {"slew": slew, "load": load, "load_farad": load_farad, "ramp": ramp, "start": START,
            "width": width, "stop": stop, "end": stop + 2 * step, "step": step}


def delay_deck(setup, job, points, doublings):
    thresholds = setup.thresholds
    vdd = setup.vdd
    first, second = ("rise", "fall") if job.state.positive else ("fall", "rise")
    lower = thresholds["slew_lower_threshold_pct_rise"] / 100 * vdd
    upper = thresholds["slew_upper_threshold_pct_rise"] / 100 * vdd
    rendered = []
    expects = {}
    for number, (slew, load) in enumerate(points):
        point = _point_timing(setup, job, slew, load, doublings.get((slew, load), 0))
        point["key"] = f"p{number}"
        rendered.append(point)
        for suffix in ("d1", "s1", "e1", "d2", "s2", "e2"):
            expects[f"p{number}_{suffix}"] = f"slew {slew:g}, load {load:g}"
    text = render(
        "delay.sp", **setup.common(job.cell),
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
    return Deck(text, setup.models, label, expects, transients=2 * len(rendered), points=len(rendered)), rendered


def _settled(value, rail, vdd):
    return value is not None and abs(value - rail) <= SETTLE_SHARE * vdd


def run_jobs(setup, runner, jobs):
    """Delay and slew of every job's points; unsettled points rerun with longer pulses."""
    doublings = [dict() for _ in jobs]
    pending = [list(job.points) for job in jobs]
    for attempt in range(WIDTH_DOUBLINGS + 1):
        batch = [(index, *delay_deck(setup, jobs[index], pending[index][start:start + POINTS_PER_DECK],
                                     doublings[index]))
                 for index in range(len(jobs)) if pending[index]
                 for start in range(0, len(pending[index]), POINTS_PER_DECK)]
        if not batch:
            return
        results = runner.run_many([deck for _, deck, _ in batch])
        again = {index: [] for index in range(len(jobs))}
        for (index, deck, rendered), result in zip(batch, results):
            job = jobs[index]
            vdd = setup.vdd
            first_rail = vdd if job.state.positive else 0.0
            for point in rendered:
                key = point["key"]
                values = {suffix: result.values.get(f"{key}_{suffix}") for suffix in ("d1", "s1", "e1", "d2", "s2", "e2")}
                complete = all(values[suffix] is not None for suffix in ("d1", "s1", "d2", "s2"))
                if complete and _settled(values["e1"], first_rail, vdd) and _settled(values["e2"], vdd - first_rail, vdd):
                    job.results[(point["slew"], point["load"])] = _to_library(setup, values, job.state.positive)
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


def _to_library(setup, values, positive):
    """Delays and transitions in the library's time unit, keyed by output edge."""
    unit = setup.units["time"]
    derate = setup.thresholds["slew_derate_from_library"]
    first, second = ("rise", "fall") if positive else ("fall", "rise")
    return {
        f"cell_{first}": values["d1"] / unit,
        f"{first}_transition": values["s1"] / unit / derate,
        f"cell_{second}": values["d2"] / unit,
        f"{second}_transition": values["s2"] / unit / derate,
    }


# DRIVE ESTIMATE

def drive_estimates(setup, runner, jobs):
    """Output time constant at the largest load and smallest slew, from a first run."""
    probes = []
    for job in jobs:
        loads = job.cell.loads[job.arc.pin]
        probes.append(Job(job.cell, job.arc, job.state, [(job.cell.slews[0], loads[-1])]))
    run_jobs(setup, runner, probes)
    lower = setup.thresholds["slew_lower_threshold_pct_rise"] / 100
    upper = setup.thresholds["slew_upper_threshold_pct_rise"] / 100
    spread = math.log((1 - lower) / (1 - upper))
    for job, probe in zip(jobs, probes):
        (point, values), = probe.results.items()
        slowest_edge = max(values["rise_transition"], values["fall_transition"]) * setup.units["time"]
        job.drive_ohm = slowest_edge / spread / (point[1] * setup.units["capacitance"])


# STEP PROOF

def prove_step(setup, runner, job):
    """Halving the largest step must move no grid-corner delay or slew by more than 0.5%."""
    slews, loads = job.cell.slews, job.cell.loads[job.arc.pin]
    corners = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]
    report = []
    for round_number in range(STEP_PROOF_ROUNDS + 1):
        coarse = Job(job.cell, job.arc, job.state, corners, job.drive_ohm, setup.divisor)
        fine = Job(job.cell, job.arc, job.state, corners, job.drive_ohm, 2 * setup.divisor)
        run_jobs(setup, runner, [coarse, fine])
        worst = 0.0
        for point in corners:
            for name, value in coarse.results[point].items():
                reference = fine.results[point][name]
                worst = max(worst, abs(value - reference) / abs(reference) * 100)
        report.append({"divisor": setup.divisor, "worst_percent": worst})
        if worst <= STEP_PROOF_PERCENT:
            return report
        setup.divisor *= 2
    raise CharacterisationError(f"{job.label}: halving the step still moves a grid-corner value by "
                                f"{worst:.2f}% after {STEP_PROOF_ROUNDS} halvings")
