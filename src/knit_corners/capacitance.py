import math
from functools import partial

import numpy as np

from .cells import evaluate, input_states, parse_function, when_string
from .delay import DRIVE_GUESS_OHM, MARGIN, START
from .setup import CharacterisationError
from .spice import Deck, SimulationError, render


# Two methods must give the same mean capacitance over the swing: charge over the ramps and the
# small-signal admittance at DC points. A factor of 2 or a lost device is far outside this
AGREEMENT_PERCENT = 5.0


def _input_probes(cell, arcs):
    """Each input with the side levels of the first state of an arc it drives."""
    probes = []
    for number, pin in enumerate(cell.inputs):
        arc = next((arc for arc in arcs if arc.related_pin == pin), None)
        if arc is None:
            raise CharacterisationError(f"{cell.name} input {pin} has no arc to any output")
        probes.append({"key": f"c{number}", "pin": pin, "levels": dict(arc.states[0].values),
                       "state": arc.states[0].when(cell.inputs)})
    return probes


def _output_load(setup, cell):
    """The middle load of the largest output index, on every output, in farad."""
    return max(loads[len(loads) // 2] for loads in cell.loads.values()) * setup.units["capacitance"]


# Charge still flowing in the last quarter of a window, as a share of the window's charge. At
# tt_n40C_1v20 the first window of nor4b_2 ended with C's fall capacitance 11% short (design review R45)
SETTLE_SHARE = 0.002
MAX_STRETCHES = 6          # doublings of the settling time at most
SWEEP_INTERVAL = 0.01      # V, at most, between the static current's sweep points


def sweep_biases(vdd):
    """The static current's sweep points, both ends included."""
    count = math.ceil(vdd / SWEEP_INTERVAL - 1e-9)
    return [vdd * k / count for k in range(count + 1)]


def capacitance_deck(setup, cell, arcs, stretch=1):
    """Each input ramped up and down with the side levels of its first arc state, then swept at DC with
    the same levels; stretch scales the settling."""
    slew = cell.slews[0]
    load = _output_load(setup, cell)
    ramp = setup.ramp(slew)
    width = ramp + stretch * (10 * DRIVE_GUESS_OHM * load + MARGIN)
    second = START + ramp + width
    stop = second + ramp + width
    step = (ramp + DRIVE_GUESS_OHM * load) / setup.divisor
    biases = sweep_biases(setup.vdd)
    probes = _input_probes(cell, arcs)
    expects = {}
    for probe in probes:
        key, pin = probe["key"], probe["pin"]
        expects[f"{key}_qr"] = f"{pin} rising"
        expects[f"{key}_qf"] = f"{pin} falling"
        expects[f"{key}_tr"] = f"{pin} rising, the last quarter of its window"
        expects[f"{key}_tf"] = f"{pin} falling, the last quarter of its window"
        expects[f"{key}_count"] = f"{pin}'s static sweep, its count of points"
        expects[f"{key}_last"] = f"{pin}'s static sweep, its last level"
        expects.update({f"{key}_i{k}": f"{pin} static at {bias:.6g} V" for k, bias in enumerate(biases)})
    text = render("capacitance.sp", **setup.common(cell), inputs=cell.inputs, outputs=list(cell.outputs),
                  load_farad=load, probes=probes, start=START, ramp=ramp, width=width, second=second, stop=stop,
                  tail=width / 4, end=stop + 2 * step, step=step, sweep_end=setup.vdd,
                  sweep_step=setup.vdd / (len(biases) - 1), sweep_points=len(biases))
    timing = {"ramp": ramp, "width": width, "tail": width / 4}
    return Deck(text, setup.models, f"{cell.name} pin capacitance", expects, transients=len(probes),
                cell=cell.name), timing


def static_charges(where, values, key, biases, timing):
    """Charge that the static input current carries over each window and its last quarter, in coulomb.

    The current follows the input along its waveform: a ramp over the swing, then the level held
    for the rest of the window, so each window's charge is the ramp time over the swing times the
    current's integral over the swing, plus the held level's current times the hold.
    """
    names = [f"{key}_count", f"{key}_last"] + [f"{key}_i{k}" for k in range(len(biases))]
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{where}: the static sweep gave no {missing[0]}")
    count, last = values[f"{key}_count"], values[f"{key}_last"]
    if count != len(biases) or not math.isclose(last, biases[-1], rel_tol=1e-6, abs_tol=1e-9):
        raise SimulationError(f"{where}: the static sweep ran {count:g} points to {last:.6g} V, not "
                              f"{len(biases)} to {biases[-1]:.6g} V")
    currents = [values[f"{key}_i{k}"] for k in range(len(biases))]
    over_swing = float(np.trapezoid(currents, biases)) * timing["ramp"] / (biases[-1] - biases[0])
    low, high = currents[0], currents[-1]
    return {"qr": over_swing + high * timing["width"], "qf": over_swing + low * timing["width"],
            "tr": high * timing["tail"], "tf": low * timing["tail"], "current_low": low, "current_high": high}


def corrected_charges(setup, cell, values, timing):
    """Each input's window charges less what its static current carries, with that correction."""
    biases = sweep_biases(setup.vdd)
    found = {}
    for number, pin in enumerate(cell.inputs):
        key = f"c{number}"
        static = static_charges(f"{cell.name} input {pin} at {setup.corner.name}", values, key, biases, timing)
        found[pin] = ({name: values[f"{key}_{name}"] - static[name] for name in ("qr", "qf", "tr", "tf")}, static)
    return found


def tail_shares(cell, charges):
    """Each input's largest share of its charge drawn in the last quarter of the rise or fall window."""
    shares = {}
    for pin in cell.inputs:
        own = charges[pin]
        shares[pin] = max(abs(own[f"t{edge}"]) / abs(own[f"q{edge}"]) if own[f"q{edge}"] else math.inf
                          for edge in "rf")
    return shares


def pin_capacitances(setup, cell, charges):
    """Rise and fall capacitance of each input in library units: charge drawn over the swing."""
    scale = setup.vdd * setup.units["capacitance"]
    return {pin: _swing(cell, pin, charges[pin]["qr"], charges[pin]["qf"], scale) for pin in cell.inputs}


def static_record(raw, static, scale):
    """The static correction of one pin for char.json: the charge taken off each edge, also as capacitance."""
    record = {"current_low_amp": static["current_low"], "current_high_amp": static["current_high"]}
    for edge, name in (("r", "rise"), ("f", "fall")):
        record[f"{name}_coulomb"] = static[f"q{edge}"]
        record[f"{name}_capacitance"] = abs(static[f"q{edge}"]) / scale
        record[f"{name}_percent"] = round(100 * abs(static[f"q{edge}"]) / abs(raw[f"q{edge}"]), 6) \
            if raw[f"q{edge}"] else math.inf
    return record


def measure_charges(setup, runner, cells, arcs):
    """Charge figures of every input, each cell's settling doubled until its windows end settled.

    The static input current (gate tunnelling on sg13g2) is taken off before the settling test,
    because over a doubling window it adds charge without end (design review R90).
    """
    stretch = {cell.name: 1 for cell in cells}
    found, waiting = {}, list(cells)
    scale = setup.vdd * setup.units["capacitance"]
    for _ in range(MAX_STRETCHES + 1):
        decks = [capacitance_deck(setup, cell, arcs[cell.name], stretch[cell.name]) for cell in waiting]
        still = []
        results = runner.executor.map(runner.require, [deck for deck, _ in decks])
        for cell, (_, timing), values in zip(waiting, decks, results):
            charges = corrected_charges(setup, cell, values, timing)
            corrected = {pin: charge for pin, (charge, _) in charges.items()}
            shares = tail_shares(cell, corrected)
            if max(shares.values()) > SETTLE_SHARE:
                still.append(cell)
                continue
            found[cell.name] = pin_capacitances(setup, cell, corrected)
            for number, pin in enumerate(cell.inputs):
                raw = {name: values[f"c{number}_{name}"] for name in ("qr", "qf")}
                record = static_record(raw, charges[pin][1], scale)
                found[cell.name][pin].update({"settling_stretch": stretch[cell.name],
                                              "tail_percent": round(100 * shares[pin], 4),
                                              "static_correction": record})
        waiting = still
        if not waiting:
            return found
        for cell in waiting:
            stretch[cell.name] *= 2
    cell = waiting[0]
    raise CharacterisationError(f"{setup.corner.name}: {cell.name} input charge still flowing at the end of a "
                                f"window {stretch[cell.name] // 2} times the first settling time "
                                f"({MAX_STRETCHES} doublings), past {100 * SETTLE_SHARE:g}% in its last quarter "
                                f"after the static input current is taken off")


def _swing(cell, pin, charge_rise, charge_fall, scale):
    """Rise, fall and mean capacitance from the charge a source delivers on each ramp."""
    rise = -charge_rise / scale
    fall = charge_fall / scale
    if rise <= 0 or fall <= 0:
        raise SimulationError(f"{cell.name} pin {pin}: charge of the wrong sign (rise {rise:g}, fall {fall:g})")
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}


def compare_methods(where, charge, admittance, unit):
    """Percent apart of the charge and admittance figures, relative to the admittance; past 5% fails."""
    if not (math.isfinite(charge) and math.isfinite(admittance)) or admittance <= 0:
        raise CharacterisationError(f"{where}: no usable AC admittance ({admittance!r}) against the charge "
                                    f"{charge!r}")
    apart = abs(charge - admittance) / admittance * 100
    if apart > AGREEMENT_PERCENT:
        raise CharacterisationError(f"{where}: the charge over the swing gives {charge * unit * 1e15:.4g} fF and "
                                    f"the mean AC admittance {admittance * unit * 1e15:.4g} fF, {apart:.1f}% apart "
                                    f"(at most {AGREEMENT_PERCENT:g}%)")
    return apart


# INPUT PINS BY SMALL-SIGNAL ADMITTANCE

# The output must follow the input as at DC, so that the Miller charge counts as in the
# transient. 10 kHz did not at tt_n40C_1v40, nor 1 kHz at ss_n40C_1v20, where fa_1's CIN lay
# 0.54% from its 100 Hz mean (design review R44, R59, R73)
INPUT_AC_FREQUENCY = 10.0
# ngspice's default of 1e-12 S set the low-frequency plateau: fa_1's CIN at ss_n40C_1v20 lay 0.5%
# above its mean at 1e-15 and 1e-18 S, which agree from 10 Hz to 0.1 Hz (design review R78)
INPUT_AC_GMIN = 1e-18
FIRST_INTERVAL = 0.02      # V; the first biases are 10 mV apart, both ends included
# Quadrature error allowed, a share of the integral; a twenty-fifth of the agreement bound
ERROR_SHARE = 0.002
MAX_HALVINGS = 12          # 20 mV halved 12 times is 5 uV
MAX_POINTS = 2000          # AC points of one pin at most; fa_1's CIN took 309 at tt_025C_1v80
# Both fixed, not a tenth of the working value, so that a working value moved up meets the same
# reference: at 1 MHz, fa_1's CIN at tt_025C_1v80 lay 0.40% from its mean at 100 kHz but 2.88%
# from its mean at 1 kHz
QUASI_STATIC_FREQUENCY = 1.0   # Hz; a decade or more below INPUT_AC_FREQUENCY
QUASI_STATIC_GMIN = 1e-19      # S; ten times or more below INPUT_AC_GMIN
QUASI_STATIC_PERCENT = 0.5      # a pin's working mean and each proof's mean at most this far apart


def first_biases(vdd):
    pairs = math.ceil(vdd / FIRST_INTERVAL - 1e-9)
    return [vdd * k / (2 * pairs) for k in range(2 * pairs + 1)]


class AdmittanceCurve:
    """Small-signal capacitance of one pin across the swing, integrated where it moves most.

    Each interval holds its two ends and its middle. The difference between the trapezoid over
    the ends and the two trapezoids over the halves estimates the error of the coarser of the
    two; the integral takes the finer, so the estimate overstates its error. While the sum of
    these differences is past ERROR_SHARE of the integral, every interval with more than its
    equal share of that allowance is halved, which puts points where the curve turns sharply
    (the switching of fa_1's inner nodes).
    """

    def __init__(self, biases):
        if len(biases) < 3 or len(biases) % 2 == 0:
            raise ValueError("an admittance curve needs an odd number of biases, at least 3")
        self.low, self.high = biases[0], biases[-1]
        self.values = {}
        self.intervals = [tuple(biases[k:k + 3]) for k in range(0, len(biases) - 2, 2)]
        self.wanted = list(biases)
        self.halvings = 0
        self.bare = False           # some points from the cell without its devices' series resistance

    def same_biases(self):
        """An empty curve over this one's intervals, wanting every bias that this one holds."""
        other = AdmittanceCurve([self.low, (self.low + self.high) / 2, self.high])
        other.intervals = list(self.intervals)
        other.wanted = sorted(self.values)
        return other

    def add(self, found):
        """Values at the wanted biases, in farad; a missing one fails."""
        missing = [bias for bias in self.wanted if bias not in found]
        if missing:
            raise SimulationError(f"no AC admittance at {missing[0]:.6g} V")
        for bias in self.wanted:
            value = found[bias]
            if not math.isfinite(value):
                raise SimulationError(f"AC admittance {value!r} at {bias:.6g} V")
            self.values[bias] = value
        self.wanted = []

    def _terms(self, interval):
        a, m, b = interval
        ca, cm, cb = self.values[a], self.values[m], self.values[b]
        coarse = (b - a) * (ca + cb) / 2
        fine = (b - a) * (ca + 2 * cm + cb) / 4
        return fine, abs(fine - coarse)

    def estimate(self):
        """Integral over the swing and its error bound, in farad times volt."""
        terms = [self._terms(interval) for interval in self.intervals]
        return sum(fine for fine, _ in terms), sum(error for _, error in terms)

    @property
    def mean(self):
        return self.estimate()[0] / (self.high - self.low)

    @property
    def error_share(self):
        integral, error = self.estimate()
        return error / abs(integral) if integral else math.inf

    def halve(self):
        """The biases to run next: the middles of both halves of every interval past its equal share."""
        share = ERROR_SHARE * abs(self.estimate()[0]) / len(self.intervals)
        split = []
        for interval in self.intervals:
            a, m, b = interval
            if self._terms(interval)[1] > share:
                split += [(a, (a + m) / 2, m), (m, (m + b) / 2, b)]
                self.wanted += [(a + m) / 2, (m + b) / 2]
            else:
                split.append(interval)
        self.intervals = sorted(split)
        self.halvings += 1
        return self.wanted

    def advance(self, where):
        """The next biases after a round; a halving past the last one or past the point cap fails."""
        if self.error_share <= ERROR_SHARE:
            return []
        error, done, points = self.error_share, self.halvings, len(self.values)
        if self.halvings < MAX_HALVINGS:
            wanted = self.halve()
            if len(self.values) + len(wanted) <= MAX_POINTS:
                return wanted
        raise CharacterisationError(f"{where}: the AC admittance curve still has an estimated error of "
                                    f"{100 * error:.2f}% after {done} halvings and {points} points "
                                    f"(at most {MAX_HALVINGS} halvings, {MAX_POINTS} points, "
                                    f"{100 * ERROR_SHARE:g}%)")


def input_admittance_deck(setup, cell, probes, wanted, frequency=INPUT_AC_FREQUENCY, gmin=INPUT_AC_GMIN, bare=False):
    """One AC point at each wanted bias of each probed pin, the side inputs held at the probe's levels;
    with bare, of the cell without its devices' series resistance (Kit.without_series_resistance)."""
    expects, keys = {}, {}
    probes = [{**probe, "biases": wanted[probe["pin"]]} for probe in probes]
    for probe in probes:
        for k, bias in enumerate(probe["biases"]):
            expects[f"{probe['key']}_{k}"] = f"{probe['pin']} at {bias:.6g} V"
            keys[f"{probe['key']}_{k}"] = (probe["pin"], bias)
    values = setup.common(cell)
    if bare:
        values["subcircuit"] = setup.kit.without_series_resistance(cell.subcircuit)
    text = render("input_admittance.sp", **values, inputs=cell.inputs, outputs=list(cell.outputs),
                  load_farad=_output_load(setup, cell), probes=probes, frequency=frequency, gmin=gmin)
    label = f"{cell.name} input admittance at {_condition(frequency, gmin)}"
    if bare:
        label += " without series resistance"
    return Deck(text, setup.models, label, expects, cell=cell.name), keys


def bare_admittance_deck(setup, cell, probes, wanted, frequency, gmin):
    """The same AC points of the cell without its devices' series resistance."""
    return input_admittance_deck(setup, cell, probes, wanted, frequency, gmin, bare=True)[0]


def admittance_values(setup, runner, deck, bare_deck):
    """The deck's values and False; where an operating point of it is reached only by ngspice's
    transient-op fallback, the values of bare_deck(), the same points without the devices' series
    resistance, and True (design review K2). On a kit whose devices take no series resistance, or
    where that deck falls back too, the run fails."""
    values, fallen = runner.require_points(deck)
    if not fallen:
        return values, False
    if not setup.kit.series_resistance:
        where = deck.expects[fallen[0]] if fallen[0] else "the last analysis"
        raise SimulationError(f"{deck.label}: the operating point of {where} was reached only by ngspice's "
                              f"transient-op fallback, and the devices of {setup.kit.name} take no series "
                              f"resistance to remove")
    return runner.require(bare_deck()), True


def run_curves(setup, runner, cells, probes, runs, halving=True):
    """Every curve of the runs to its end, one deck a cell and run each round, all side by side.

    Each run is (frequency, gmin, curves by cell name and pin); without halving, one round.
    """
    for _ in range(MAX_HALVINGS + 1):
        decks = []
        for frequency, gmin, curves in runs:
            for cell in cells:
                wanted = {pin: curves[(cell.name, pin)].wanted for pin in cell.inputs
                          if (cell.name, pin) in curves and curves[(cell.name, pin)].wanted}
                if wanted:
                    chosen = [probe for probe in probes[cell.name] if probe["pin"] in wanted]
                    deck, keys = input_admittance_deck(setup, cell, chosen, wanted, frequency, gmin)
                    bare_deck = partial(bare_admittance_deck, setup, cell, chosen, wanted, frequency, gmin)
                    decks.append((deck, keys, cell, frequency, gmin, curves, bare_deck))
        if not decks:
            return
        results = runner.executor.map(lambda item: admittance_values(setup, runner, item[0], item[-1]), decks)
        for (deck, keys, cell, frequency, gmin, curves, _), (values, bare) in zip(decks, results):
            by_pin = {pin: {} for pin, _ in keys.values()}
            for key, (pin, bias) in keys.items():
                if key in values:
                    by_pin[pin][bias] = values[key]
            for pin, points in by_pin.items():
                curve = curves[(cell.name, pin)]
                curve.bare = curve.bare or bare
                where = f"{cell.name} input {pin} at {setup.corner.name} ({_condition(frequency, gmin)})"
                try:
                    curve.add(points)
                except SimulationError as error:
                    raise SimulationError(f"{where}: {error}") from None
                if halving:
                    curve.advance(where)


def measure_inputs(setup, runner, cells, arcs):
    """Input capacitance of every cell by charge over the swing, each pin also by its mean AC admittance.

    The two must agree within 5% (AGREEMENT_PERCENT), and each pin's final curve must hold a
    decade lower in frequency and at ten times lower gmin. A pin whose proof fails is measured
    again a decade lower, where all three must hold. The cells run side by side, one deck a
    cell each round of halving.
    """
    check_decades()
    found = measure_charges(setup, runner, cells, arcs)
    probes = {cell.name: _input_probes(cell, arcs[cell.name]) for cell in cells}
    (first, first_proof), (fallback, fallback_proof) = frequency_pairs()

    curves = {(cell.name, pin): AdmittanceCurve(first_biases(setup.vdd)) for cell in cells for pin in cell.inputs}
    run_curves(setup, runner, cells, probes, [(first, INPUT_AC_GMIN, curves)])
    compare_inputs(setup, cells, found, curves)
    tries = prove_quasi_static(setup, runner, cells, probes, found, curves, first, first_proof)

    # A new working curve a decade lower, halved and proved on its own. Setting the two proofs'
    # frequencies against each other passed the 1 MHz fault, as 1 Hz and 0.1 Hz agree (design review R75)
    failed = {key: AdmittanceCurve(first_biases(setup.vdd)) for key, (_, _, held) in tries.items() if not held}
    run_curves(setup, runner, cells, probes, [(fallback, INPUT_AC_GMIN, failed)])
    retries = prove_quasi_static(setup, runner, cells, probes, found, failed, fallback, fallback_proof)

    failures = []
    for (name, pin), (record, pairs, held) in tries.items():
        entry = found[name][pin]
        if held:
            entry.update(record)
            continue
        retry, retry_pairs, retry_held = retries[(name, pin)]
        if retry_held:
            entry.update(retry, first_working=record)
            continue
        failures.append(f"{name} input {pin} at {setup.corner.name}: the mean AC admittance is not quasi-static "
                        f"at {_hertz(first)} nor at {_hertz(fallback)}: " + "; ".join(pairs + retry_pairs))
    if failures:
        raise CharacterisationError("; ".join(failures))
    return found


def compare_inputs(setup, cells, found, curves):
    """Every input's curve finished, and every pin whose two methods differ past 5% named."""
    unit = setup.units["capacitance"]
    failures = []
    for cell in cells:
        for pin in cell.inputs:
            curve = curves.get((cell.name, pin))
            if curve is None or curve.wanted or not curve.values:
                raise CharacterisationError(f"{setup.corner.name}: {cell.name} input {pin} has no AC admittance")
            where = f"{cell.name} input {pin} at {setup.corner.name}"
            try:
                compare_methods(where, found[cell.name][pin]["capacitance"], curve.mean / unit, unit)
            except CharacterisationError as error:
                failures.append(str(error))
    if failures:
        raise CharacterisationError("; ".join(failures))


# QUASI-STATIC PROOF

def _hertz(frequency):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def _condition(frequency, gmin):
    return f"{_hertz(frequency)}, gmin {gmin:g} S"


def _usable(value):
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def frequency_pairs():
    """Working and proof frequency of the first try and of the fallback a decade lower."""
    return [(INPUT_AC_FREQUENCY, QUASI_STATIC_FREQUENCY), (INPUT_AC_FREQUENCY / 10, QUASI_STATIC_FREQUENCY / 10)]


def check_decades():
    for working, proof in frequency_pairs():
        if not proof * 10 <= working:
            raise CharacterisationError(f"the quasi-static proof at {_hertz(proof)} is not a decade below the AC "
                                        f"points at {_hertz(working)}")
    if not QUASI_STATIC_GMIN <= INPUT_AC_GMIN / 10:
        raise CharacterisationError(f"the quasi-static proof at gmin {QUASI_STATIC_GMIN:g} S is not ten times below "
                                    f"the AC points' {INPUT_AC_GMIN:g} S")


def proof_apart(where, admittance, proof, working_condition, proof_condition):
    """Percent apart of a pin's working mean and a proof's mean, relative to the proof's; an unusable mean fails."""
    if not (_usable(admittance) and _usable(proof)):
        raise CharacterisationError(f"{where}: no usable mean AC admittance to compare, {admittance!r} at "
                                    f"{working_condition} and {proof!r} at {proof_condition}")
    return abs(admittance - proof) / proof * 100


def judge_try(where, charge, unit, working, proofs):
    """One pin's figures at one working frequency, each pair compared as text, and whether every pair held.

    working and each of proofs (by kind) are (frequency, gmin, curve); charge is in library units.
    """
    frequency, gmin, curve = working
    admittance = curve.mean / unit
    if not (math.isfinite(charge) and _usable(admittance)):
        raise CharacterisationError(f"{where}: no usable AC admittance ({admittance!r}) against the charge "
                                    f"{charge!r}")
    apart = abs(charge - admittance) / admittance * 100
    held = apart <= AGREEMENT_PERCENT
    femto = unit * 1e15
    record = {"ac_frequency_hz": frequency, "ac_gmin": gmin, "ac_capacitance": admittance,
              "apart_percent": round(apart, 3), "ac_points": len(curve.values),
              "ac_error_percent": round(100 * curve.error_share, 4), "quasi_static": {}}
    if curve.bare:
        record["ac_without_series_resistance"] = True
    pairs = [f"charge {charge * femto:.5g} fF against {admittance * femto:.5g} fF "
             f"({_condition(frequency, gmin)}), {apart:.2f}% apart (at most {AGREEMENT_PERCENT:g}%)"]

    for kind, (proof_frequency, proof_gmin, proof_curve) in proofs.items():
        mean = proof_curve.mean / unit
        condition = _condition(proof_frequency, proof_gmin)
        moved = proof_apart(where, admittance, mean, _condition(frequency, gmin), condition)
        held = held and moved <= QUASI_STATIC_PERCENT
        record["quasi_static"][kind] = {"frequency_hz": proof_frequency, "gmin": proof_gmin, "ac_capacitance": mean,
                                        "apart_percent": round(moved, 3), "ac_points": len(proof_curve.values)}
        if proof_curve.bare:
            record["quasi_static"][kind]["without_series_resistance"] = True
        pairs.append(f"{admittance * femto:.5g} fF ({_condition(frequency, gmin)}) against {mean * femto:.5g} fF "
                     f"({condition}), {moved:.3f}% apart (at most {QUASI_STATIC_PERCENT:g}%)")
    return record, pairs, held


def prove_quasi_static(setup, runner, cells, probes, found, curves, frequency, proof_frequency):
    """Each pin's final curve again at proof_frequency and again at QUASI_STATIC_GMIN, every pin judged.

    Every pin, not one: with the AC points moved to 1 MHz, the one pin proved, fa_1's B, lay
    0.36% from its 100 Hz mean while CIN moved from 2.64% to 4.31% from its charge figure
    (design review R63).
    """
    lower = {key: curve.same_biases() for key, curve in curves.items()}
    finer = {key: curve.same_biases() for key, curve in curves.items()}
    run_curves(setup, runner, cells, probes, [(proof_frequency, INPUT_AC_GMIN, lower),
                                               (frequency, QUASI_STATIC_GMIN, finer)], halving=False)
    unit = setup.units["capacitance"]
    judged = {}
    for (name, pin), curve in curves.items():
        proofs = {"frequency": (proof_frequency, INPUT_AC_GMIN, lower[(name, pin)]),
                  "gmin": (frequency, QUASI_STATIC_GMIN, finer[(name, pin)])}
        judged[(name, pin)] = judge_try(f"{name} input {pin} at {setup.corner.name}", found[name][pin]["capacitance"],
                                        unit, (frequency, INPUT_AC_GMIN, curve), proofs)
    return judged


# THREE-STATE OUTPUTS

AC_FREQUENCY = 1e8
AC_BIASES = 9
# A 50 ps wait left 2% of the charge on the rise and 7% on the fall at tt_n40C_1v40
OUTPUT_SETTLE = 500e-12


def disabled_levels(cell, pin):
    """Input levels that disable a three-state output: the first state where its enable is false."""
    disabled = parse_function(cell.three_state[pin])
    for levels in input_states(cell.inputs):
        if evaluate(disabled, levels):
            return levels
    raise CharacterisationError(f"{cell.name} {pin} is never disabled by {cell.three_state[pin]}")


def output_capacitance_deck(setup, cell, pin):
    levels = disabled_levels(cell, pin)
    ramp = setup.ramp(cell.slews[0])
    width = ramp + OUTPUT_SETTLE
    second = START + ramp + width
    stop = second + ramp + width
    step = ramp / setup.divisor
    biases = [setup.vdd * k / (AC_BIASES - 1) for k in range(AC_BIASES)]
    expects = {"q_rise": f"{pin} ramped up", "q_fall": f"{pin} ramped down"}
    expects.update({f"c_{k}": f"{pin} at {bias:.4g} V" for k, bias in enumerate(biases)})
    text = render("output_capacitance.sp", **setup.common(cell), pin=pin, levels=levels,
                  state=when_string(levels), start=START, ramp=ramp, width=width, second=second, stop=stop,
                  end=stop + 2 * step, step=step, biases=biases, frequency=AC_FREQUENCY)
    return Deck(text, setup.models, f"{cell.name} {pin} capacitance with the driver off", expects,
                transients=1, cell=cell.name), biases


def output_capacitance(setup, cell, pin, values, biases):
    """Charge and AC figures of a disabled output in library units; the two must agree."""
    found = _swing(cell, pin, values["q_rise"], values["q_fall"], setup.vdd * setup.units["capacitance"])
    curve = [values[f"c_{k}"] / setup.units["capacitance"] for k in range(len(biases))]
    admittance = float(np.trapezoid(curve, biases)) / (biases[-1] - biases[0])
    apart = compare_methods(f"{cell.name} output {pin} with its driver off at {setup.corner.name}",
                            found["capacitance"], admittance, setup.units["capacitance"])
    return {**found, "ac_capacitance": admittance, "apart_percent": apart}


def measure_outputs(setup, runner, cell):
    found = {}
    for pin in cell.three_state:
        deck, biases = output_capacitance_deck(setup, cell, pin)
        found[pin] = output_capacitance(setup, cell, pin, runner.require(deck), biases)
    return found
