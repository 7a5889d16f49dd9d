import csv
import math
from dataclasses import dataclass, field

from .. import leakage
from ..cells import input_states, when_string
from ..leakage import LeakageError, LeakRun

RESOLUTION_PERCENT = 1.0    # two states closer than this are tied; reltol is 1e-6
BISECTION_C = 0.05
BISECTION_STEPS = 20
CONFIRM_C = 0.1


# ORDER OF STATES

def order(first, second, resolution=RESOLUTION_PERCENT):
    """+1 where the first state leaks more, -1 where it leaks less, 0 where they are tied."""
    if abs(first - second) <= max(abs(first), abs(second)) * resolution / 100:
        return 0
    return 1 if first > second else -1


def least_states(powers):
    """The least-leaking state of {when: power} and the states tied with it, least first."""
    if not powers:
        raise LeakageError("no states to pick the least-leaking one from")
    least = min(powers, key=powers.get)
    tied = sorted((when for when in powers if when != least and order(powers[when], powers[least]) == 0),
                  key=powers.get)
    return least, tied


def order_changes(temps, first, second):
    """(from, to, order there, order here) wherever the resolved order differs from the last resolved one.

    Ties are skipped, so a pair that passes through a tie still shows its change of order.
    """
    changes = []
    last = None
    for temp, one, other in zip(temps, first, second):
        resolved = order(one, other)
        if resolved == 0:
            continue
        if last and resolved != last[1]:
            changes.append((last[0], temp, last[1], resolved))
        last = (temp, resolved)
    return changes


def _sign(value):
    return (value > 0) - (value < 0)


# CROSSOVER SEARCH

# Runs of one pair 0.02 C apart scatter about a straight line by up to 0.9 fW (design review
# R36), so a raw difference shows the order only beyond this
DIFFERENCE_FLOOR = 2e-15        # W
DIFFERENCE_SHARE = 1e-5         # of the larger state, ten times reltol
CONFIRM_DOUBLINGS = 11          # 0.1 C doubled past the widest bracket of the range


def decided(first, second):
    """Whether the raw difference of two states' leakage is beyond the solver's scatter."""
    return abs(first - second) > max(DIFFERENCE_FLOOR, DIFFERENCE_SHARE * max(abs(first), abs(second)))


@dataclass
class Crossing:
    first: str
    second: str
    start: float             # bracket from the sweep
    end: float
    sign_before: int         # sign of first - second at start
    low: float = None
    high: float = None
    steps: int = 0
    distance: dict = field(default_factory=lambda: {-1: CONFIRM_C, 1: CONFIRM_C})
    confirmation: dict = field(default_factory=dict)    # -1 or 1 -> (temperature, difference, decided)

    def __post_init__(self):
        self.low, self.high = self.start, self.end

    @property
    def midpoint(self):
        return (self.low + self.high) / 2

    @property
    def settled(self):
        return self.high - self.low <= BISECTION_C + 1e-9

    def take(self, difference):
        """Halve the bracket on the sign of the raw difference at its midpoint."""
        if _sign(difference) == self.sign_before:
            self.low = self.midpoint
        else:
            self.high = self.midpoint
        self.steps += 1

    @property
    def temperature(self):
        return self.midpoint if self.settled else None

    def confirmation_temp(self, direction):
        """The next confirming point on one side, held within the bracket (so within the range)."""
        temp = self.temperature + direction * self.distance[direction]
        return max(temp, self.start) if direction < 0 else min(temp, self.end)

    def side_open(self, direction):
        if direction not in self.confirmation:
            return True
        temp, _, sure = self.confirmation[direction]
        return not sure and temp not in (self.start, self.end)

    def record(self, direction, temp, first, second):
        sure = decided(first, second)
        self.confirmation[direction] = (temp, first - second, sure)
        if not sure:
            self.distance[direction] *= 2

    @property
    def status(self):
        """confirmed, contradicted (the order either side is the wrong one) or undecided."""
        sides = [self.confirmation.get(direction) for direction in (-1, 1)]
        if not self.settled or None in sides or not all(sure for _, _, sure in sides):
            return "undecided"
        if all(temp in (self.start, self.end) for temp, _, _ in sides):
            return "undecided"      # the bracket ends alone, which the sweep already resolved
        (_, below, _), (_, above, _) = sides
        if _sign(below) == self.sign_before and _sign(above) == -self.sign_before:
            return "confirmed"
        return "contradicted"

    @property
    def confirmed(self):
        return self.status == "confirmed"

    @property
    def reach(self):
        """Largest distance from the found temperature to a confirming point."""
        return max(abs(temp - self.temperature) for temp, _, _ in self.confirmation.values())


def search(crossings, powers):
    """Bisect every crossing, each step batched over all of them, then confirm each either side.

    powers: list of (temperature, first, second) -> list of (first's, second's) leakage in watts.
    A confirming point whose difference is within the solver's scatter moves twice as far out.
    """
    for _ in range(BISECTION_STEPS):
        open_ = [crossing for crossing in crossings if not crossing.settled]
        if not open_:
            break
        found = powers([(crossing.midpoint, crossing.first, crossing.second) for crossing in open_])
        for crossing, (first, second) in zip(open_, found):
            crossing.take(first - second)
    settled = [crossing for crossing in crossings if crossing.settled]
    for _ in range(CONFIRM_DOUBLINGS + 1):
        asks = [(crossing, direction, crossing.confirmation_temp(direction)) for crossing in settled
                for direction in (-1, 1) if crossing.side_open(direction)]
        if not asks:
            break
        found = powers([(temp, crossing.first, crossing.second) for crossing, _, temp in asks])
        for (crossing, direction, temp), (first, second) in zip(asks, found):
            crossing.record(direction, temp, first, second)
    return crossings


# SIMULATION

class Study:
    def __init__(self, setup, runner, cell):
        self.setup = setup
        self.runner = runner
        self.cell = cell
        self.states = {when_string(levels): levels for levels in input_states(cell.inputs)}

    def run(self, wanted, split):
        """LeakPoints of (temperature, when) pairs, one deck per temperature."""
        by_temp = {}
        for temp, when in wanted:
            by_temp.setdefault(temp, [])
            if when not in by_temp[temp]:
                by_temp[temp].append(when)
        decks, runs = [], []
        for temp, whens in by_temp.items():
            runs.append([LeakRun(temp, self.states[when]) for when in whens])
            decks.append(leakage.leak_deck(self.setup, self.cell, runs[-1], split=split))
        found = {}
        for values, temp_runs in zip(self.runner.executor.map(self.runner.require, decks), runs):
            for point in leakage.read_leak(self.setup, self.cell, temp_runs, values, split=split):
                found[(point.temp, point.when)] = point
        return found

    def powers(self, asks):
        points = self.run([(temp, when) for temp, first, second in asks for when in (first, second)], split=False)
        return [(points[(temp, first)].power, points[(temp, second)].power) for temp, first, second in asks]


@dataclass
class LeakReport:
    cell: str
    process: str
    vdd: float
    temps: list
    points: dict             # (temperature, when) -> LeakPoint
    least: dict              # temperature -> (when, tied whens)
    crossings: list

    @property
    def kcl_misses(self):
        return [(key, node, found) for key, point in self.points.items() for node, found in point.kcl.items()]

    def kcl_worst(self):
        """(share of the bound, temperature, when, node) of the node nearest its KCL bound."""
        worst = None
        for (temp, when), point in self.points.items():
            for node, delivered in point.supplies.items():
                share = abs(sum(point.split[node].values()) - delivered) / max(
                    abs(delivered) * leakage.KCL_PERCENT / 100, leakage.KCL_FLOOR)
                if worst is None or share > worst[0]:
                    worst = (share, temp, when, node)
        return worst


def leak_study(setup, runner, cell, temps):
    study = Study(setup, runner, cell)
    whens = list(study.states)
    points = study.run([(temp, when) for temp in temps for when in whens], split=True)
    least = {temp: least_states({when: points[(temp, when)].power for when in whens}) for temp in temps}

    crossings = []
    for number, first in enumerate(whens):
        for second in whens[number + 1:]:
            series = [[points[(temp, when)].power for temp in temps] for when in (first, second)]
            for start, end, before, _ in order_changes(temps, *series):
                crossings.append(Crossing(first, second, start, end, before))
    search(crossings, study.powers)
    return LeakReport(cell.name, setup.corner.process, setup.vdd, temps, points, least, crossings)


# REPORT

def write_csv(report, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{report.cell}_leak.csv"
    nodes = list(next(iter(report.points.values())).supplies)
    pins = list(next(iter(report.points.values())).inputs)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["temperature_C", "state", "leakage_W"] +
                        [f"{node}_{part}_A" for node in nodes for part in leakage.PARTS] +
                        [f"{node}_source_A" for node in nodes] + [f"{pin}_source_A" for pin in pins] + ["kcl"])
        for (temp, when), point in report.points.items():
            writer.writerow([f"{temp:g}", when, f"{point.power:.6e}"] +
                            [f"{point.split[node][part]:.6e}" for node in nodes for part in leakage.PARTS] +
                            [f"{point.supplies[node]:.6e}" for node in nodes] +
                            [f"{point.inputs[pin]:.6e}" for pin in pins] +
                            ["miss " + " ".join(point.kcl) if point.kcl else "ok"])
    crossings = folder / f"{report.cell}_crossovers.csv"
    with crossings.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["first", "second", "bracket_from_C", "bracket_to_C", "crossover_C", "steps",
                         "below_C", "difference_below_W", "above_C", "difference_above_W", "status"])
        for crossing in report.crossings:
            row = [crossing.first, crossing.second, f"{crossing.start:g}", f"{crossing.end:g}",
                   f"{crossing.temperature:.3f}" if crossing.settled else "", crossing.steps]
            for direction in (-1, 1):
                temp, difference, _ = crossing.confirmation.get(direction, (math.nan, math.nan, False))
                row += [f"{temp:.3f}", f"{difference:.4e}"]
            writer.writerow(row + [crossing.status])
    return path, crossings


def plot(report, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(9, 6))
    whens = list(dict.fromkeys(when for _, when in report.points))
    colours = pyplot.get_cmap("tab20")
    for number, when in enumerate(whens):
        axes.plot(report.temps, [report.points[(temp, when)].power * 1e12 for temp in report.temps], label=when,
                  color=colours(number % 20), linestyle=("-", "--")[number // 20 % 2])
    for crossing in report.crossings:
        if crossing.confirmed:
            axes.axvline(crossing.temperature, color="grey", linewidth=0.5)
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("leakage (pW)")
    axes.set_title(f"{report.cell}, {report.process} {report.vdd:.2f} V")
    axes.legend(fontsize=6, ncol=2)
    path = folder / f"{report.cell}_leak.png"
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def gate_share(report):
    """(share, temperature, when) of the point where the gate part of the supplies' current is largest."""
    worst = None
    for (temp, when), point in report.points.items():
        total = sum(abs(sum(parts.values())) for parts in point.split.values())
        gate = sum(abs(parts["gate"]) for parts in point.split.values())
        share = gate / total if total else 0.0
        if worst is None or share > worst[0]:
            worst = (share, temp, when)
    return worst


def gate_line(report):
    share, temp, when = gate_share(report)
    if share == 0:
        # the BSIM4 split refuses any device with gate current, so a finished study there has none
        return ("Gate current: the models give no gate current (every gate quantity is zero in every device, "
                "state and temperature)")
    return (f"Gate current: at most {100 * share:.2f}% of the current at the supply nodes flows through gates "
            f"({when} at {temp:g} C); the inputs' own sources carry it in from the pins")


def table(report):
    lines = [f"{report.cell} at {report.process} {report.vdd:.2f} V, {len(report.points) // len(report.temps)} "
             f"states at {len(report.temps)} temperatures from {report.temps[0]:g} C to {report.temps[-1]:g} C"]
    lines.append(gate_line(report))
    share, temp, when, node = report.kcl_worst()
    misses = report.kcl_misses
    lines.append(f"KCL: device terminals against each supply source within {leakage.KCL_PERCENT:g}% or "
                 f"{leakage.KCL_FLOOR * 1e15:g} fA; {len(misses)} misses, nearest the bound {node} of {when} at "
                 f"{temp:g} C at {share:.2f} of it")
    lines.append(f"Ties: states within {RESOLUTION_PERCENT:g}% of each other are not ordered")
    lines.append("")
    lines.append(f"{'temp C':>7}  {'least-leakage state':24} {'pW':>9}  tied within the resolution")
    for temp in report.temps:
        when, tied = report.least[temp]
        power = report.points[(temp, when)].power * 1e12
        lines.append(f"{temp:7g}  {when:24} {power:9.4f}  {', '.join(tied) if tied else '-'}")
    lines.append("")
    if not report.crossings:
        lines.append("Crossovers: no pair of states changes its resolved order")
    else:
        lines.append(f"Crossovers ({len(report.crossings)}), bisected to {BISECTION_C:g} C and confirmed by the "
                     f"order either side, {CONFIRM_C:g} C out or further where the difference is within "
                     f"{DIFFERENCE_FLOOR * 1e15:g} fW:")
        for crossing in report.crossings:
            found = f"{crossing.temperature:7.2f} C" if crossing.settled else "undecided"
            status = crossing.status if crossing.status != "confirmed" else f"confirmed within {crossing.reach:g} C"
            lines.append(f"  {crossing.first} / {crossing.second}: {found} in {crossing.start:g} to "
                         f"{crossing.end:g} C, {status}")
    return "\n".join(lines)
