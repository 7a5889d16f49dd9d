import csv
import json
import math
import random
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from scipy import stats

from .. import kit
from ..cells import input_states, when_string
from ..leakage import GMIN
from ..spice import Deck, SimulationError, render

SAMPLES = (50, 200)
VARIATIONS = ("process", "mismatch", "both")
CONFIDENCE = 0.95
PROBE_MODEL = "sky130_fd_pr__nfet_01v8"


class MonteCarloError(RuntimeError):
    pass


def check_samples(count):
    if not SAMPLES[0] <= count <= SAMPLES[1]:
        raise MonteCarloError(f"{count} samples is outside {SAMPLES[0]} to {SAMPLES[1]}")
    return count


# DRAWS

@dataclass
class Sample:
    number: int                 # from 1
    ngspice_seed: int
    process: dict = None        # parameter name -> value, or None where the process is not drawn


def draw_samples(parameters, count, seed, variation):
    """Every sample's process draw and ngspice seed.

    Each variation reads the same two streams, so sample k of both holds the process draw of
    sample k of process and the ngspice seed (so the mismatch) of sample k of mismatch.
    """
    if variation not in VARIATIONS:
        raise MonteCarloError(f"variation {variation!r} is not one of {', '.join(VARIATIONS)}")
    process_stream = random.Random(f"process {seed}")
    mismatch_stream = random.Random(f"mismatch {seed}")
    samples = []
    for number in range(1, count + 1):
        draw = {parameter.name: parameter.value(process_stream.gauss(0.0, 1.0)) for parameter in parameters}
        samples.append(Sample(number, mismatch_stream.randrange(1, 2**31 - 1),
                              draw if variation in ("process", "both") else None))
    return samples


def _constant(name, value):
    return f".param {name} = {value:.17g}"


def model_blocks(process, parameters, draw, root=None):
    """The model files as the deck takes them: the parameter files written out with the draw's
    constants in place of the kit's Monte Carlo statements, and the die-level *_mc parameters
    set after the global file.

    ngspice evaluates a parameter that holds AGAUSS again at each use, and a later .param of the
    same name does not replace it, so the statement itself is written as a constant.
    """
    files, statistics = kit.parameter_files(process, root)
    blocks = []
    written = set()
    for path in kit.get(kit.DEFAULT).model_files(process, root):
        if path in files and draw is not None:
            found, lines = kit.read_parameter_file(path)
            constants = {parameter.source: parameter.name for parameter in found}
            text = [_constant(constants[f"{path}:{number}"], draw[constants[f"{path}:{number}"]])
                    if f"{path}:{number}" in constants else line for number, line in enumerate(lines, 1)]
            written |= set(constants.values())
            blocks.append({"path": None, "source": path.name, "lines": text})
        else:
            blocks.append({"path": str(path), "source": path.name, "lines": []})
        if path == statistics and draw is not None:
            # plain parameters: the last definition stands
            global_names = [parameter.name for parameter in parameters if parameter.name not in written]
            blocks.append({"path": None, "source": f"the *_mc parameters of {path.name}",
                           "lines": [_constant(name, draw[name]) for name in global_names]})
            written |= set(global_names)
    if draw is not None and written != set(draw):
        raise MonteCarloError(f"the draw names parameters that no model file holds: "
                              f"{', '.join(sorted(set(draw) - written))}")
    return blocks


def probe_size(subcircuit):
    """W and L of the cell's first nfet_01v8, as the netlist writes them."""
    for line in subcircuit.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:1].upper() == "X" and words[5] == PROBE_MODEL:
            size = [word for word in words[6:] if word.lower().startswith(("w=", "l="))]
            if len(size) == 2:
                return " ".join(size)
    raise MonteCarloError(f"the cell has no {PROBE_MODEL} with its W and L to size the threshold probe")


# DECKS

def sample_deck(setup, cell, states, temps, sample, seed, variation, parameters):
    keys = [f"s{number}" for number in range(len(states))]
    expects = {}
    for t, temp in enumerate(temps):
        for key, levels in zip(keys, states):
            expects[f"t{t}_{key}_power"] = f"{when_string(levels)} at {temp:g} C, sample {sample.number}"
        expects[f"t{t}_vth"] = f"the probe's threshold at {temp:g} C, sample {sample.number}"
    model_parameters = dict(kit.MODEL_PARAMETERS, MC_MM_SWITCH=int(variation in ("mismatch", "both")))
    blocks = model_blocks(setup.corner.process, parameters, sample.process)
    text = render("mc.sp", cell=cell.name, variation=variation, sample=sample.number, seed=seed,
                  process=setup.corner.process, vdd=setup.vdd, model_parameters=model_parameters,
                  model_blocks=blocks, subcircuit=cell.subcircuit, temps=[f"{temp:.10g}" for temp in temps],
                  ngspice_seed=sample.ngspice_seed, inputs=cell.inputs, ports=cell.ports,
                  probe_size=probe_size(cell.subcircuit),
                  states=[{"key": key, "levels": levels, "when": when_string(levels)}
                          for key, levels in zip(keys, states)],
                  gmin=GMIN, abstol=setup.kit.leakage_abstol)
    includes = [block["path"] for block in blocks if block["path"]]
    return Deck(text, includes, f"{cell.name} {variation} sample {sample.number} of seed {seed}", expects,
                cell=cell.name)


def threshold_deck(setup, cell, parameters, temp):
    rendered = [{"key": f"p{number}", "name": parameter.name, "nominal": f"{parameter.nominal:.17g}",
                 "high": f"{parameter.value(1.0):.17g}", "low": f"{parameter.value(-1.0):.17g}"}
                for number, parameter in enumerate(parameters)]
    expects = {"nominal_vth": "the probe's threshold at the nominal values"}
    for entry in rendered:
        for side in ("high", "low"):
            expects[f"{entry['key']}_{side}_vth"] = f"the probe's threshold with {entry['name']} one sigma {side}"
    nominal = {parameter.name: parameter.nominal for parameter in parameters}
    blocks = model_blocks(setup.corner.process, parameters, nominal)
    text = render("mc_threshold.sp", process=setup.corner.process, vdd=setup.vdd, temp=f"{temp:.10g}",
                  model_parameters=kit.MODEL_PARAMETERS, model_blocks=blocks, parameters=rendered,
                  probe_size=probe_size(cell.subcircuit), gmin=GMIN, abstol=setup.kit.leakage_abstol)
    includes = [block["path"] for block in blocks if block["path"]]
    return Deck(text, includes, f"{PROBE_MODEL} threshold sensitivities at {temp:g} C", expects)


# STATISTICS

@dataclass
class Spread:
    when: str
    temp: float
    values: list            # W, one a sample
    mean: float = 0.0
    std: float = 0.0
    u: float = 0.0
    low: float = 0.0
    high: float = 0.0

    def __post_init__(self):
        self.mean, self.std, self.u = uncertainty(self.values)
        self.low, self.high = interval(self.u, len(self.values))


def uncertainty(values):
    """Mean, sample standard deviation and U = standard deviation over mean."""
    count = len(values)
    if count < 2:
        raise MonteCarloError(f"{count} values give no standard deviation")
    if not all(math.isfinite(value) for value in values):
        raise MonteCarloError("a value is not finite")
    mean = math.fsum(values) / count
    if mean <= 0:
        raise MonteCarloError(f"the mean {mean:g} is not positive, so U has no meaning")
    std = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, std, std / mean


def interval(u, count, confidence=CONFIDENCE):
    """Confidence interval of a coefficient of variation from the sample count, by Vangel's
    modification of McKay's interval; the upper end is infinite where the count cannot bound it."""
    degrees = count - 1
    ends = []
    for quantile in ((1 + confidence) / 2, (1 - confidence) / 2):
        chi = stats.chi2.ppf(quantile, degrees)
        bracket = ((chi + 2) / count - 1) * u * u + chi / degrees
        ends.append(u / math.sqrt(bracket) if bracket > 0 else math.inf)
    return ends[0], ends[1]


def least_uncertain(spreads):
    """The state of least U, and the states whose intervals overlap its interval, least U first."""
    if not spreads:
        raise MonteCarloError("no states to pick the least uncertain one from")
    least = min(spreads, key=lambda spread: spread.u)
    overlapping = sorted((spread for spread in spreads if spread is not least and spread.low <= least.high),
                         key=lambda spread: spread.u)
    return least, overlapping


def most_robust(by_temp):
    """(state, least at every temperature) of {temp: [Spread]}: the state whose largest U over the
    temperatures is least."""
    whens = [spread.when for spread in next(iter(by_temp.values()))]
    largest = {when: max(spread.u for spreads in by_temp.values() for spread in spreads if spread.when == when)
               for when in whens}
    robust = min(whens, key=largest.get)
    everywhere = all(least_uncertain(spreads)[0].when == robust for spreads in by_temp.values())
    return robust, everywhere


def shape(values):
    """Skewness and kurtosis (not excess) of a sample, by its central moments."""
    count = len(values)
    mean = math.fsum(values) / count
    second = math.fsum((value - mean) ** 2 for value in values) / count
    third = math.fsum((value - mean) ** 3 for value in values) / count
    fourth = math.fsum((value - mean) ** 4 for value in values) / count
    return third / second ** 1.5, fourth / second ** 2


def u_variance(u, skewness, kurtosis):
    """Count times the variance of a sample's U, by the delta method on mean and variance."""
    return u ** 4 - skewness * u ** 3 + u * u * (kurtosis - 1) / 4


def std_ratio_bounds(count, confidence=CONFIDENCE):
    """Range of sample standard deviation over the true one that a normal sample of this count
    falls within at the confidence."""
    degrees = count - 1
    return tuple(math.sqrt(stats.chi2.ppf(quantile, degrees) / degrees)
                 for quantile in ((1 - confidence) / 2, (1 + confidence) / 2))


# SECOND METHODS

@dataclass
class Comparison:
    label: str
    ours: float
    theirs: float
    bound: float            # largest allowed |ours - theirs|, or a ratio range below
    passed: bool
    text: str


def compare_with_signoff(spread, signoff_u, signoff_count, confidence=CONFIDENCE):
    """Our U of one state against signoff's sigma/mean of the same state.

    The bound is the difference that two independent samples of these counts reach at the
    confidence, with the skewness and kurtosis of our own sample in place of a normal one's, since
    leakage is skewed.
    """
    skewness, kurtosis = shape(spread.values)
    variance = u_variance(spread.u, skewness, kurtosis)
    if variance <= 0:
        raise MonteCarloError(f"the variance of U comes out as {variance:g}, so no bound can be set")
    z = stats.norm.ppf((1 + confidence) / 2)
    bound = z * math.sqrt(variance * (1 / len(spread.values) + 1 / signoff_count))
    difference = spread.u - signoff_u
    passed = abs(difference) <= bound
    text = (f"mismatch U of {spread.when} at {spread.temp:g} C: {spread.u:.4f} from {len(spread.values)} samples, "
            f"signoff {signoff_u:.4f} from {signoff_count}, difference {difference:+.4f} against a bound of "
            f"{bound:.4f}: {'pass' if passed else 'FAIL'}")
    return Comparison("signoff", spread.u, signoff_u, bound, passed, text)


def expected_threshold_sigma(values, parameters):
    """The probe threshold's standard deviation that the kit's spreads give, to second order in
    each parameter: a**2 + 2 b**2 from the runs at plus and minus one sigma."""
    nominal = values["nominal_vth"]
    total = 0.0
    shares = {}
    for number, parameter in enumerate(parameters):
        high, low = values[f"p{number}_high_vth"], values[f"p{number}_low_vth"]
        slope, curve = (high - low) / 2, (high + low - 2 * nominal) / 2
        shares[parameter.name] = slope * slope + 2 * curve * curve
        total += shares[parameter.name]
    return math.sqrt(total), shares


def compare_threshold(thresholds, expected, confidence=CONFIDENCE):
    """The probe threshold's sample standard deviation against the kit's spread."""
    count = len(thresholds)
    mean = math.fsum(thresholds) / count
    std = math.sqrt(math.fsum((value - mean) ** 2 for value in thresholds) / (count - 1))
    lower, upper = std_ratio_bounds(count, confidence)
    ratio = std / expected
    passed = lower <= ratio <= upper
    text = (f"process: {PROBE_MODEL} threshold sigma {std * 1000:.3f} mV over {count} samples against "
            f"{expected * 1000:.3f} mV from the kit's spreads, ratio {ratio:.3f} within {lower:.3f} to {upper:.3f}: "
            f"{'pass' if passed else 'FAIL'}")
    return Comparison("threshold", std, expected, (lower, upper), passed, text)


def signoff_row(configuration, row):
    """(samples, temperature, supply) of a Monte Carlo row of a signoff configuration."""
    path = Path(configuration)
    if not path.is_file():
        raise MonteCarloError(f"the signoff configuration {path} is missing")
    try:
        text = tomllib.loads(path.read_text())
        corners = list(text.get("corner", []))
        if "include" in text:
            corners += tomllib.loads(Path(text["include"]).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"cannot read {path}: {error}") from None
    found = [spec for spec in text.get("spec", []) if spec.get("name") == row]
    if len(found) != 1:
        raise MonteCarloError(f"{path} has {len(found)} [[spec]] rows named {row}")
    spec = found[0]
    if spec.get("statistic") != "sigma/mean" or not isinstance(spec.get("samples"), int):
        raise MonteCarloError(f"row {row} of {path} is not a sigma/mean row with a sample count")
    names = spec.get("corners", [])
    if len(names) != 1:
        raise MonteCarloError(f"row {row} of {path} must name one corner, not {names}")
    corner = {}
    for entry in corners:
        if entry.get("name") == names[0]:
            corner |= entry
    if "temp" not in corner or "vdd" not in corner:
        raise MonteCarloError(f"corner {names[0]} of {path} has no temperature and supply")
    return spec["samples"], float(corner["temp"]), float(corner["vdd"])


def signoff_figure(report, row):
    """The value of a spec row in signoff's report.json."""
    path = Path(report)
    if not path.is_file():
        raise MonteCarloError(f"signoff's report {path} is missing; run signoff on the configuration first")
    try:
        checks = json.loads(path.read_text())["checks"]
        figure = checks["spec"]["figures"][f"spec.{row}"]["value"]
    except (ValueError, KeyError, TypeError) as error:
        raise MonteCarloError(f"{path} has no figure for spec row {row} ({error})") from None
    if not isinstance(figure, (int, float)) or not math.isfinite(figure) or figure <= 0:
        raise MonteCarloError(f"{path} gives {figure!r} for spec row {row}")
    return float(figure)


# RUN

@dataclass
class Report:
    cell: str
    variation: str
    seed: int
    vdd: float
    temps: list
    samples: list
    spreads: dict = field(default_factory=dict)     # temp -> [Spread] in state order
    thresholds: dict = field(default_factory=dict)  # temp -> [V] one a sample
    comparisons: list = field(default_factory=list)


def run(setup, runner, cell, count, seed, temps, variation):
    """Every sample's deck; a failed sample fails the run with its number and seed."""
    parameters = kit.process_parameters(setup.corner.process)
    states = list(input_states(cell.inputs))
    samples = draw_samples(parameters, count, seed, variation)
    decks = [sample_deck(setup, cell, states, temps, sample, seed, variation, parameters) for sample in samples]

    def simulate(pair):
        sample, deck = pair
        try:
            return runner.require(deck)
        except SimulationError as error:
            raise MonteCarloError(f"sample {sample.number} of seed {seed} (ngspice seed {sample.ngspice_seed}) "
                                  f"failed: {error}") from None

    results = list(runner.executor.map(simulate, zip(samples, decks)))
    report = Report(cell.name, variation, seed, setup.vdd, list(temps), samples)
    for t, temp in enumerate(temps):
        report.spreads[temp] = []
        for number, levels in enumerate(states):
            values = [result[f"t{t}_s{number}_power"] for result in results]
            low = min(range(count), key=lambda k: values[k])
            if values[low] <= 0:
                raise MonteCarloError(f"sample {low + 1} of seed {seed}: {when_string(levels)} at {temp:g} C "
                                      f"leaks {values[low]:g} W, which is not positive")
            report.spreads[temp].append(Spread(when_string(levels), temp, values))
        report.thresholds[temp] = [result[f"t{t}_vth"] for result in results]
    return report


def check_threshold(setup, runner, cell, report):
    """The process draw's threshold spread at the first temperature against the kit's."""
    parameters = kit.process_parameters(setup.corner.process)
    temp = report.temps[0]
    values = runner.require(threshold_deck(setup, cell, parameters, temp))
    expected, _ = expected_threshold_sigma(values, parameters)
    return compare_threshold(report.thresholds[temp], expected)


def spread_of(report, when, temp):
    for spread in report.spreads.get(temp, []):
        if spread.when == when:
            return spread
    raise MonteCarloError(f"the run has no state {when} at {temp:g} C")


# OUTPUT

def table_lines(report):
    lines = [f"{report.cell}, {report.variation}, {len(report.samples)} samples, seed {report.seed}, "
             f"{report.vdd:g} V"]
    for temp, spreads in report.spreads.items():
        least, overlapping = least_uncertain(spreads)
        lines.append(f"{temp:g} C: state, mean leakage (pW), U, 95% interval of U")
        for spread in spreads:
            mark = " least" if spread is least else " overlaps" if spread in overlapping else ""
            lines.append(f"  {spread.when:<24} {spread.mean * 1e12:12.4f} {spread.u:8.4f} "
                         f"{spread.low:8.4f} to {spread.high:.4f}{mark}")
        lines.append(f"  least U: {least.when} ({least.u:.4f}), overlapping it: "
                     f"{', '.join(spread.when for spread in overlapping) or 'none'}")
    robust, everywhere = most_robust(report.spreads)
    lines.append(f"most robust over {', '.join(f'{temp:g}' for temp in report.spreads)} C: {robust}"
                 + ("" if everywhere else " (no state has the least U at every temperature; this one has the "
                                          "least largest U)"))
    return lines


def write_csv(report, out):
    out.mkdir(parents=True, exist_ok=True)
    stem = f"{report.cell}_{report.variation}"
    summary = out / f"{stem}_uncertainty.csv"
    with summary.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "temp_c", "samples", "mean_w", "std_w", "u", "u_low", "u_high", "least",
                         "overlaps_least"])
        for temp, spreads in report.spreads.items():
            least, overlapping = least_uncertain(spreads)
            for spread in spreads:
                writer.writerow([spread.when, f"{temp:g}", len(spread.values), f"{spread.mean:.6e}",
                                 f"{spread.std:.6e}", f"{spread.u:.6f}", f"{spread.low:.6f}", f"{spread.high:.6f}",
                                 int(spread is least), int(spread in overlapping)])
    samples = out / f"{stem}_samples.csv"
    with samples.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "ngspice_seed", "temp_c", "state", "power_w"])
        for temp, spreads in report.spreads.items():
            for spread in spreads:
                for sample, value in zip(report.samples, spread.values):
                    writer.writerow([sample.number, sample.ngspice_seed, f"{temp:g}", spread.when, f"{value:.9e}"])
            for sample, value in zip(report.samples, report.thresholds[temp]):
                writer.writerow([sample.number, sample.ngspice_seed, f"{temp:g}", f"{PROBE_MODEL} vth",
                                 f"{value:.9e}"])
    return [summary, samples]


def plot(report, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    temps = list(report.spreads)
    figure, axes = pyplot.subplots(1, len(temps), figsize=(5 * len(temps), 4.5), sharey=True, squeeze=False)
    for axis, temp in zip(axes[0], temps):
        spreads = report.spreads[temp]
        positions = range(len(spreads))
        # an interval that the count cannot bound above is drawn to twice U and marked
        highs = [spread.high if math.isfinite(spread.high) else 2 * spread.u for spread in spreads]
        axis.errorbar(positions, [spread.u for spread in spreads],
                      yerr=[[spread.u - spread.low for spread in spreads],
                            [high - spread.u for spread, high in zip(spreads, highs)]], fmt="o", capsize=3)
        for position, spread, high in zip(positions, spreads, highs):
            if not math.isfinite(spread.high):
                axis.annotate("unbounded", (position, high), fontsize=6, ha="center", va="bottom")
        axis.set_xticks(list(positions), [spread.when for spread in spreads], rotation=90, fontsize=7)
        axis.set_title(f"{temp:g} C")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("U = standard deviation / mean")
    figure.suptitle(f"{report.cell} leakage, {report.variation}, {len(report.samples)} samples, seed {report.seed}")
    figure.tight_layout()
    path = out / f"{report.cell}_{report.variation}_uncertainty.png"
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


_WHEN = re.compile(r"^!?[A-Za-z_]\w*(&!?[A-Za-z_]\w*)*$")


def check_when(text):
    if not _WHEN.match(text):
        raise MonteCarloError(f"cannot read the state {text!r}")
    return text
