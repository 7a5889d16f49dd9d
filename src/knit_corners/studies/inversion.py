"""The inversion study: the sign of each arc's delay change with temperature at each supply, and where it flips.

Every arc edge is measured at one slew and load for the whole study, the middle index values of
its cell's table in the shipped tt_025C_1v80 file, since each corner's grid source has its own
middle and that shift alone can reverse a sign (design review R27). At each point the delay is
that of the slowest side state, as the tables hold it.
"""
import csv
from dataclasses import dataclass, field

from .. import capacitance, kit
from ..cells import slowest
from ..characterize import cell_arcs, own_capacitance_index
from ..corner import Corner
from ..delay import Job, drive_estimates, edges as arc_edge, prove_disable_step, run_jobs
from ..liberty.header import parse_header
from ..setup import make_setup

REFERENCE_CORNER = "tt_025C_1v80"
# The step proof lets a delay move by 0.5% between step sizes, so a smaller change is not resolved
RESOLUTION_PERCENT = 0.5
BISECTION_V = 0.005
BISECTION_STEPS = 10
CONFIRM_V = 0.010


class InversionError(RuntimeError):
    pass


@dataclass
class ArcEdge:
    cell: str
    arc: str                 # the arc's label, e.g. S->Y~pos or TE_B->Z enable
    edge: str                # output edge: rise or fall
    slew: float              # library units, fixed for the study
    load: float
    delays: dict = field(default_factory=dict)     # (vdd, temp) -> delay, library time unit

    @property
    def label(self):
        return f"{self.cell.removeprefix('sky130_fd_sc_hd__')} {self.arc} {self.edge}"


# SIGN AND SHAPE

def sign(cold, hot, resolution=RESOLUTION_PERCENT):
    """+1 slower when hot, -1 faster when hot, 0 where the change is within the resolution of the cold delay."""
    if abs(hot - cold) <= abs(cold) * resolution / 100:
        return 0
    return 1 if hot > cold else -1


def shape(temperatures, delays, resolution=RESOLUTION_PERCENT):
    """(monotonic, extreme): extreme is (kind, temperature) of an inner peak or dip, else None.

    Steps between neighbouring temperatures within the resolution count as flat, so that solver
    noise does not make a flat curve non-monotonic.
    """
    if len(temperatures) != len(delays) or len(delays) < 2:
        raise InversionError("a shape needs a delay at each of two temperatures or more")
    steps = [sign(first, second, resolution) for first, second in zip(delays, delays[1:])]
    resolved = [step for step in steps if step]
    if all(step == resolved[0] for step in resolved):
        return True, None
    peak = max(range(len(delays)), key=lambda k: delays[k])
    dip = min(range(len(delays)), key=lambda k: delays[k])
    if 0 < peak < len(delays) - 1:
        return False, ("peak", temperatures[peak])
    return False, ("dip", temperatures[dip])


def bisect(low, high, difference, step=BISECTION_V, limit=BISECTION_STEPS):
    """Supply where the raw sign of difference(vdd) changes between low and high, and the steps taken.

    difference is called on the supplies it needs; None when both ends have the same raw sign.
    """
    at_low, at_high = difference(low), difference(high)
    if (at_low > 0) == (at_high > 0) or at_low == 0 or at_high == 0:
        return None, 0
    steps = 0
    while high - low > step and steps < limit:
        middle = round((low + high) / 2, 6)
        at_middle = difference(middle)
        steps += 1
        if (at_middle > 0) == (at_low > 0) and at_middle != 0:
            low, at_low = middle, at_middle
        else:
            high, at_high = middle, at_middle
    return round((low + high) / 2, 6), steps


# REFERENCE POINTS

def reference_point(cell, root=None):
    """Middle slew and load of the cell's first delay table in the shipped tt_025C_1v80 file."""
    shipped = [entry for entry in kit.get(kit.DEFAULT).shipped_libraries(root=root) if entry.corner.name == REFERENCE_CORNER]
    if not shipped:
        raise InversionError(f"the kit ships no {REFERENCE_CORNER} file")
    path = shipped[0].path
    library = parse_header(kit.header_text(path) + kit.cell_text(path, cell))
    for group in library.get_groups("cell"):
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.get_groups("cell_rise"):
                    slews = [float(x) for x in table.get_array("index_1").flatten()]
                    loads = [float(x) for x in table.get_array("index_2").flatten()]
                    return slews[len(slews) // 2], loads[len(loads) // 2]
    raise InversionError(f"{cell} has no cell_rise table in {path}")


# MEASUREMENT

def arc_edges(cells, points):
    """Every arc and output edge of the cells, each at its cell's reference point."""
    setup = make_setup(Corner("tt", 1.8, 25))
    found = []
    for cell in cells:
        facts = setup.facts(cell)
        for arc in cell_arcs(facts):
            edges = {"rise", "fall"} if arc.timing_type == "combinational" else \
                {arc_edge(arc, state)[1] for state in arc.states}
            for edge in ("rise", "fall"):
                if edge in edges:
                    found.append(ArcEdge(cell, arc.label, edge, *points[cell]))
    return found


def measure(runner, wanted, process="tt"):
    """Delays of the slowest side state; wanted maps (vdd, temp) to the ArcEdges to run there, at process."""
    for (vdd, temp), edges in wanted.items():
        edges = [edge for edge in edges if (vdd, temp) not in edge.delays]
        if not edges:
            continue
        setup = make_setup(Corner(process, vdd, temp))
        jobs = {}
        for cell in sorted({edge.cell for edge in edges}):
            facts = setup.facts(cell)
            outputs = capacitance.measure_outputs(setup, runner, facts)
            own_capacitance_index(facts, outputs)
            labels = {edge.arc for edge in edges if edge.cell == cell}
            for arc in cell_arcs(facts):
                if arc.label in labels:
                    point = next(edge for edge in edges if edge.cell == cell and edge.arc == arc.label)
                    offset = outputs.get(arc.pin, {}).get("capacitance", 0.0)
                    jobs[(cell, arc.label)] = [Job(facts, arc, state, [(point.slew, point.load)], load_offset=offset)
                                               for state in arc.states]
        every = [job for states in jobs.values() for job in states]
        drive_estimates(setup, runner, every)
        for states in jobs.values():
            if states[0].arc.timing_type == "three_state_disable":
                prove_disable_step(setup, runner, states, states[0].points)
        run_jobs(setup, runner, every)
        for edge in edges:
            states = jobs.get((edge.cell, edge.arc))
            if not states:
                raise InversionError(f"{edge.label}: no such arc at {setup.corner.name}")
            values = [job.results[(edge.slew, edge.load)].get(f"cell_{edge.edge}") for job in states]
            values = [value for value in values if value is not None]
            if not values:
                raise InversionError(f"{edge.label}: no state gives a delay at {setup.corner.name}")
            edge.delays[(vdd, temp)] = values[slowest(values)]


# THE STUDY

@dataclass
class Flip:
    edge: ArcEdge
    low: float               # the neighbouring supplies whose signs differ
    high: float
    supply: float = None     # None where the raw difference keeps its sign in the bracket
    steps: int = 0
    confirmed: bool = False
    either_side: tuple = ()  # raw differences 10 mV below and above


def study(runner, cells, supplies, temperatures, log=print, process="tt"):
    """Delays over the grid at process, each arc edge's signs and shapes, and its flips, bisected and
    confirmed; every process at the same reference points, those of the tt corner that the kit ships."""
    if len(temperatures) < 2:
        raise InversionError("the study needs two temperatures or more")
    points = {cell: reference_point(cell) for cell in cells}
    for cell, (slew, load) in points.items():
        log(f"{cell}: reference slew {slew:g}, load {load:g} (the middle of its {REFERENCE_CORNER} table)")
    edges = arc_edges(cells, points)
    measure(runner, {(vdd, temp): edges for vdd in supplies for temp in temperatures}, process)
    cold, hot = temperatures[0], temperatures[-1]

    def difference_of(edge):
        def difference(vdd):
            measure(runner, {(vdd, cold): [edge], (vdd, hot): [edge]}, process)
            return edge.delays[(vdd, hot)] - edge.delays[(vdd, cold)]
        return difference

    flips = []
    for edge in edges:
        signs = [sign(edge.delays[(vdd, cold)], edge.delays[(vdd, hot)]) for vdd in supplies]
        for (low, first), (high, second) in zip(zip(supplies, signs), zip(supplies[1:], signs[1:])):
            if first == second:
                continue
            flip = Flip(edge, low, high)
            flip.supply, flip.steps = bisect(low, high, difference_of(edge))
            if flip.supply is not None:
                below = max(supplies[0] - CONFIRM_V, round(flip.supply - CONFIRM_V, 6))
                above = min(supplies[-1] + CONFIRM_V, round(flip.supply + CONFIRM_V, 6))
                flip.either_side = (difference_of(edge)(below), difference_of(edge)(above))
                flip.confirmed = (flip.either_side[0] > 0) != (flip.either_side[1] > 0) \
                    and 0 not in flip.either_side
            flips.append(flip)
    return edges, flips


# OUTPUT

def table_lines(edges, flips, supplies, temperatures, unit):
    cold, hot = temperatures[0], temperatures[-1]
    lines = [f"sign of delay({hot:g} C) - delay({cold:g} C): + slower when hot, - faster when hot, 0 within "
             f"{RESOLUTION_PERCENT:g}%; delays in ps at {', '.join(f'{t:g}' for t in temperatures)} C"]
    for edge in edges:
        cells = []
        for vdd in supplies:
            delays = [edge.delays[(vdd, temp)] for temp in temperatures]
            mark = "+-0"[[1, -1, 0].index(sign(delays[0], delays[-1]))]
            monotonic, extreme = shape(temperatures, delays)
            note = "" if monotonic else f" non-monotonic, {extreme[0]} at {extreme[1]:g} C"
            cells.append(f"{vdd:g} V {mark} [{' '.join(f'{d * unit * 1e12:.1f}' for d in delays)}]{note}")
        lines.append(f"{edge.label} (slew {edge.slew:g}, load {edge.load:g}): " + "; ".join(cells))
    for flip in flips:
        if flip.supply is None:
            lines.append(f"{flip.edge.label}: the sign changes between {flip.low:g} V and {flip.high:g} V, but the "
                         f"raw difference keeps its sign there, so there is no flip to bisect")
        else:
            lines.append(f"{flip.edge.label}: flips at {flip.supply:.4f} V between {flip.low:g} V and {flip.high:g} V "
                         f"({flip.steps} steps), {'confirmed' if flip.confirmed else 'UNCONFIRMED'} by runs "
                         f"{CONFIRM_V * 1000:g} mV either side ({flip.either_side[0] * unit * 1e12:+.2f} ps, "
                         f"{flip.either_side[1] * unit * 1e12:+.2f} ps)")
    return lines


def write_csv(folder, edges, flips, supplies, temperatures, unit):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "delays.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "arc", "edge", "slew", "load", "vdd", "temp", "delay_ps"])
        for edge in edges:
            for (vdd, temp), delay in sorted(edge.delays.items()):
                writer.writerow([edge.cell, edge.arc, edge.edge, edge.slew, edge.load, vdd, temp,
                                 f"{delay * unit * 1e12:.4f}"])
    with open(folder / "flips.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "arc", "edge", "low_vdd", "high_vdd", "flip_vdd", "steps", "confirmed"])
        for flip in flips:
            writer.writerow([flip.edge.cell, flip.edge.arc, flip.edge.edge, flip.low, flip.high,
                             "" if flip.supply is None else f"{flip.supply:.4f}", flip.steps, flip.confirmed])


def plot(path, edges, supplies, temperatures, unit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = min(4, len(edges))
    rows = -(-len(edges) // columns)
    figure, axes = plt.subplots(rows, columns, figsize=(4 * columns, 3 * rows), squeeze=False)
    for axis, edge in zip(axes.flat, edges):
        for vdd in supplies:
            axis.plot(temperatures, [edge.delays[(vdd, temp)] * unit * 1e12 for temp in temperatures], marker="o",
                      label=f"{vdd:g} V")
        axis.set_title(edge.label, fontsize=8)
        axis.set_xlabel("temperature (C)", fontsize=7)
        axis.set_ylabel("delay (ps)", fontsize=7)
        # a disable delay can be negative, where the driver lets go before its enable's threshold
        if all(delay > 0 for delay in edge.delays.values()):
            axis.set_yscale("log")
        axis.tick_params(labelsize=6)
    for axis in list(axes.flat)[len(edges):]:
        axis.set_visible(False)
    axes.flat[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
