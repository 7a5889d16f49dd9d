import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import grid, kit
from .cells import combinational_arcs, input_states, slowest, when_string
from .liberty import header as liberty_header
from .spice import Deck, SimulationError, render, require

STEP_DIVISOR = 5           # largest time step = (input ramp + load time constant) / divisor
STEP_PROOF_PERCENT = 0.5   # design review R19
STEP_PROOF_ROUNDS = 3
SETTLE_SHARE = 0.02        # output within 2% of the swing from its rail before the next edge
WIDTH_DOUBLINGS = 4
POINTS_PER_DECK = 24
DRIVE_GUESS_OHM = 30e3     # pessimistic drive for the first run of each arc
START = 10e-12
MARGIN = 200e-12
LEAKAGE_GMIN = 1e-18
GMIN_RERUN_PERCENT = 1.0


class CharacterisationError(RuntimeError):
    pass


# CELL FACTS

@dataclass
class CellFacts:
    name: str
    inputs: list
    outputs: dict            # output pin -> function
    pg_pins: list            # (name, pg_type, voltage_name)
    ports: list
    subcircuit: str
    area: float
    slews: list              # library time unit
    loads: dict              # output pin -> load index, library capacitance unit


def _unquote(value):
    return str(value).strip().strip('"')


def read_facts(cell, grid_source, netlist=None):
    """Pin directions, functions and index grids of one cell from a shipped library."""
    library = parse_liberty("library (shipped) {\n" + kit.cell_text(grid_source, cell) + "\n}\n")
    group = library.get_groups("cell")[0]
    inputs, outputs, loads, slews = [], {}, {}, None
    for pin in group.get_groups("pin"):
        name = _unquote(pin.args[0])
        direction = _unquote(pin["direction"])
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            if pin.get("three_state") is not None:
                raise CharacterisationError(f"{cell} pin {name} is three-state, which char does not build yet")
            function = pin.get("function")
            if function is None:
                raise CharacterisationError(f"{cell} output {name} has no function")
            outputs[name] = _unquote(function)
            timing = pin.get_groups("timing")
            if not timing:
                raise CharacterisationError(f"{cell} output {name} has no timing group in {grid_source}")
            table = timing[0].get_groups("cell_rise")[0]
            index_1 = [float(x) for x in table.get_array("index_1").flatten()]
            loads[name] = [float(x) for x in table.get_array("index_2").flatten()]
            if slews is None:
                slews = index_1
            elif index_1 != slews:
                raise CharacterisationError(f"{cell} has tables on different slew indexes")
        else:
            raise CharacterisationError(f"{cell} pin {name} is {direction}, which char does not build yet")
    pg_pins = [(_unquote(pg.args[0]), _unquote(pg["pg_type"]), _unquote(pg["voltage_name"]))
               for pg in group.get_groups("pg_pin")]
    subcircuit, ports = kit.cell_subcircuit(cell, netlist)
    missing = set(inputs) | set(outputs) | {pg[0] for pg in pg_pins}
    missing -= set(ports)
    if missing:
        raise CharacterisationError(f"{cell} netlist lacks ports {', '.join(sorted(missing))}")
    return CellFacts(cell, inputs, outputs, pg_pins, ports, subcircuit, kit.cell_area(cell), slews, loads)


# CORNER SET-UP

@dataclass
class Setup:
    corner: object
    header: str
    thresholds: dict
    units: dict
    models: list
    grid_source: Path
    header_source: Path
    divisor: float = STEP_DIVISOR
    netlist: Path = None

    @property
    def vdd(self):
        return self.corner.vdd

    def ramp(self, slew):
        """Full 0 to 100% ramp time in seconds of a table slew."""
        share = (self.thresholds["slew_upper_threshold_pct_rise"]
                 - self.thresholds["slew_lower_threshold_pct_rise"]) / 100
        return slew * self.units["time"] * self.thresholds["slew_derate_from_library"] / share

    def common(self, cell):
        return {
            "cell": cell.name,
            "corner": self.corner.name,
            "model_parameters": kit.MODEL_PARAMETERS,
            "models": [str(path) for path in self.models],
            "subcircuit": cell.subcircuit,
            "ports": cell.ports,
            "temp": self.corner.temp,
            "vdd": self.corner.vdd,
        }


def make_setup(corner, netlist=None):
    shipped = kit.shipped_libraries()
    grid_source = kit.nearest_shipped(corner, shipped)
    header_source = kit.nearest_shipped(corner, shipped, same_process=True)
    text = kit.header_text(header_source.path)
    library = liberty_header.parse_header(text)
    thresholds = liberty_header.thresholds(library)
    for kind in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        if thresholds[f"{kind}_rise"] != thresholds[f"{kind}_fall"]:
            raise CharacterisationError(f"{kind} differs between rise and fall, which the decks do not model")
    return Setup(corner, text, thresholds, liberty_header.units(library), kit.model_files(corner.process),
                 grid_source.path, header_source.path, netlist=netlist)


# DELAY POINTS

@dataclass
class Job:
    cell: CellFacts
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
                    again[index].append((point["slew"], point["load"]))
        for index, points in again.items():
            if points and attempt == WIDTH_DOUBLINGS:
                slew, load = points[0]
                raise SimulationError(f"{jobs[index].label}: output did not cross or settle at slew {slew:g}, "
                                      f"load {load:g} after {WIDTH_DOUBLINGS} doublings of the pulse width")
            for point in points:
                doublings[index][point] = doublings[index].get(point, 0) + 1
            pending[index] = points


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


# TABLES

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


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


def characterise_arcs(setup, runner, cell, arc_jobs):
    """Full grids, then middles of intervals inserted where bilinear interpolation misses."""
    models = []
    grids = {id(jobs): (list(cell.slews), list(cell.loads[jobs[0].arc.pin])) for jobs in arc_jobs}
    tested = {id(jobs): None for jobs in arc_jobs}
    for jobs in arc_jobs:
        slews, loads = grids[id(jobs)]
        for job in jobs:
            job.points = [(s, l) for s in slews for l in loads]
    run_jobs(setup, runner, [job for jobs in arc_jobs for job in jobs])

    active = list(arc_jobs)
    history = {id(jobs): [] for jobs in arc_jobs}
    while active:
        # simulate every untested interval centre of the active arcs
        centre_jobs = []
        for jobs in active:
            slews, loads = grids[id(jobs)]
            centres = [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
                       for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
            todo = [c for c in centres if c not in jobs[0].results]
            for job in jobs:
                job.points = todo
            centre_jobs.extend(jobs)
        run_jobs(setup, runner, centre_jobs)

        still = []
        new_points = []
        for jobs in active:
            slews, loads = grids[id(jobs)]
            points = [(s, l) for s in slews for l in loads]
            tables = as_arrays(combine_states(jobs, points), slews, loads)
            centre_points = {(i, j): ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
                             for i in range(len(slews) - 1) for j in range(len(loads) - 1)}
            simulated = combine_states(jobs, list(centre_points.values()))
            centres = {ij: {name: simulated[name][point] for name in tables} for ij, point in centre_points.items()}
            found = grid.interval_misses(slews, loads, tables, centres)
            split_1, split_2 = grid.intervals_to_split(found)
            new_slews, added_1 = grid.insert_middles(slews, split_1)
            new_loads, added_2 = grid.insert_middles(loads, split_2)
            if found:
                ratio, i, j, name, simulated_value, interpolated = found[0]
                history[id(jobs)].append({
                    "slew_middles": added_1, "load_middles": added_2,
                    "missed_centres": len(found),
                    "worst": {"table": name, "slew": centre_points[(i, j)][0], "load": centre_points[(i, j)][1],
                              "simulated": simulated_value, "interpolated": interpolated,
                              "bound_ratio": round(ratio, 3)}})
            if added_1 or added_2:
                grids[id(jobs)] = (new_slews, new_loads)
                todo = [(s, l) for s in new_slews for l in new_loads if (s, l) not in jobs[0].results]
                for job in jobs:
                    job.points = todo
                new_points.extend(jobs)
                still.append(jobs)
        run_jobs(setup, runner, new_points)
        active = still

    for jobs in arc_jobs:
        slews, loads = grids[id(jobs)]
        points = [(s, l) for s in slews for l in loads]
        tables = as_arrays(combine_states(jobs, points), slews, loads)
        models.append(ArcModel(jobs[0].arc, slews, loads, tables, history[id(jobs)]))
    return models


# PIN CAPACITANCE

def capacitance_deck(setup, cell, arcs):
    slew = cell.slews[0]
    output_loads = {pin: loads[len(loads) // 2] for pin, loads in cell.loads.items()}
    load = max(output_loads.values()) * setup.units["capacitance"]
    ramp = setup.ramp(slew)
    width = ramp + 10 * DRIVE_GUESS_OHM * load + MARGIN
    second = START + ramp + width
    stop = second + ramp + width
    step = (ramp + DRIVE_GUESS_OHM * load) / setup.divisor
    probes = []
    expects = {}
    for number, pin in enumerate(cell.inputs):
        arc = next((arc for arc in arcs if arc.related_pin == pin), None)
        if arc is None:
            raise CharacterisationError(f"{cell.name} input {pin} has no arc to any output")
        levels = dict(arc.states[0].values)
        key = f"c{number}"
        probes.append({"key": key, "pin": pin, "levels": levels, "state": arc.states[0].when(cell.inputs)})
        expects[f"{key}_qr"] = f"{pin} rising"
        expects[f"{key}_qf"] = f"{pin} falling"
    text = render("capacitance.sp", **setup.common(cell), inputs=cell.inputs, outputs=list(cell.outputs),
                  load_farad=load, probes=probes, start=START, ramp=ramp, width=width, second=second, stop=stop,
                  end=stop + 2 * step, step=step)
    return Deck(text, setup.models, f"{cell.name} pin capacitance", expects, transients=len(probes))


def pin_capacitances(setup, cell, values):
    scale = setup.vdd * setup.units["capacitance"]
    found = {}
    for number, pin in enumerate(cell.inputs):
        rise = -values[f"c{number}_qr"] / scale
        fall = values[f"c{number}_qf"] / scale
        if rise <= 0 or fall <= 0:
            raise SimulationError(f"{cell.name} pin {pin}: charge of the wrong sign (rise {rise:g}, fall {fall:g})")
        found[pin] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
    return found


# LEAKAGE

def leakage_deck(setup, cell, states, gmin=LEAKAGE_GMIN):
    rendered = []
    expects = {}
    for number, levels in enumerate(states):
        key = f"s{number}"
        rendered.append({"key": key, "levels": levels, "when": when_string(levels)})
        expects[f"{key}_power"] = when_string(levels)
    text = render("leakage.sp", **setup.common(cell), inputs=cell.inputs, states=rendered, gmin=gmin)
    return Deck(text, setup.models, f"{cell.name} leakage", expects)


def leakage(setup, runner, cell):
    states = list(input_states(cell.inputs))
    deck = leakage_deck(setup, cell, states)
    values = require(deck, runner.run(deck))
    unit = setup.units["power"]
    found = []
    for number, levels in enumerate(states):
        power = values[f"s{number}_power"]
        if power <= 0:
            raise SimulationError(f"{cell.name} leakage {when_string(levels)}: power {power:g} W is not positive")
        found.append((when_string(levels), power / unit))
    return found


def prove_gmin(setup, runner, cell, found):
    """The least-leaking state again with gmin ten times lower must move by less than 1%."""
    least = min(range(len(found)), key=lambda k: found[k][1])
    levels = list(input_states(cell.inputs))[least]
    deck = leakage_deck(setup, cell, [levels], gmin=LEAKAGE_GMIN / 10)
    power = require(deck, runner.run(deck))["s0_power"] / setup.units["power"]
    moved = abs(power - found[least][1]) / found[least][1] * 100
    if moved >= GMIN_RERUN_PERCENT:
        raise CharacterisationError(f"{cell.name} leakage {found[least][0]} moves {moved:.2f}% with gmin ten "
                                    f"times lower, so the solver floor sets it")
    return {"cell": cell.name, "state": found[least][0], "moved_percent": moved}


# CELL

@dataclass
class CellModel:
    facts: CellFacts
    arcs: list
    capacitance: dict
    leakage: list
    max_capacitance: dict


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
        cap_deck = capacitance_deck(setup, cell, arcs[cell.name])
        capacitance = pin_capacitances(setup, cell, require(cap_deck, runner.run(cap_deck)))
        leak = leakage(setup, runner, cell)
        limits = {}
        for output, loads in cell.loads.items():
            limits[output] = min(_output_limit(model, cell.slews[-1]) for model in arc_models if model.arc.pin == output)
        models.append(CellModel(cell, arc_models, capacitance, leak, limits))
        log(f"{setup.corner.name}: {cell.name} done, " +
            ", ".join(f"{m.arc.related_pin}->{m.arc.pin} {len(m.slews)}x{len(m.loads)}" for m in arc_models))
    gmin = prove_gmin(setup, runner, facts[0], models[0].leakage)
    return models, {"step_proof": proof, "gmin_rerun": gmin}


def _output_limit(model, last_slew):
    worst = np.maximum(model.tables["rise_transition"], model.tables["fall_transition"])
    return grid.max_capacitance(model.loads, worst, last_slew)
