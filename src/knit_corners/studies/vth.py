"""Threshold voltage against temperature, the linear law's fit, and inv_8 leakage played back at held-out temperatures.

The law is equation 3 of the footed-domino leakage paper (Temperature and Process Variations
Aware Dual Threshold Voltage Footed Domino Circuits Leakage Management, section 2.1):
Vt(T) = Vt(T0) + K (T/T0 - 1), with T in kelvin and T0 at 25 C. The leakage model is
I(T) = A (T/T0)^m exp(-q Vt(T) / (n k T)), with Vt(T) from the fit of the device that is off.
"""
import csv
import math
from dataclasses import dataclass, field

import numpy as np

from .. import kit, leakage
from ..cells import when_string
from ..corner import Corner, check_temperature
from ..leakage import LeakRun
from ..setup import make_setup
from ..spice import Deck, render

KELVIN = 273.15
T0_C = 25.0
Q_OVER_K = 1.602176634e-19 / 1.380649e-23
# Each device at an explicit size, at its own minimum length (pfet_01v8_lvt has no model below 0.35 um)
DEVICES = {
    "nfet_01v8": (1, 1.0, 0.15),
    "nfet_01v8_lvt": (1, 1.0, 0.15),
    "pfet_01v8": (-1, 1.0, 0.15),
    "pfet_01v8_lvt": (-1, 1.0, 0.35),
    "pfet_01v8_hvt": (-1, 1.0, 0.15),
}
ABSENT = {"nfet_01v8_hvt": "the kit has no nfet_01v8_hvt model"}
TRAINING = [-40.0, 0.0, 25.0, 50.0, 75.0, 85.0, 125.0]
HELD_OUT = [95.0, 105.0, 115.0]
CURRENT_PER_SQUARE = 100e-9     # A times W/L at the threshold
VDS = 0.05
SWEEP_END = 1.8
SWEEP_STEP = 0.005
SECOND_TEMPS = (-40.0, 125.0)   # the model's own threshold, for the slope's second simulation
# The constant-current threshold also moves with the mobility and the subthreshold swing, so its
# slope differs from the model's own by a share; a factor of 2 or a wrong sign lies outside this
SLOPE_RATIO = (0.6, 1.6)
LAW_CHECK_C = 105.0             # simulated, read by no fit
LAW_CHECK_BOUND = 10e-3         # V, law against the direct threshold
PLAYBACK_PERCENT = 5.0
PLAYBACK_FLOOR = 20e-12         # A
CELL = "sky130_fd_sc_hd__inv_8"
VDD = 1.8


class VthError(RuntimeError):
    pass


def kelvin(celsius):
    return celsius + KELVIN


# THRESHOLD

def threshold(gate, current, target):
    """Gate voltage magnitude where |Id| first reaches target, by linear interpolation of log |Id|."""
    if len(gate) != len(current) or len(gate) < 2:
        raise VthError("a threshold needs a current at each of two gate voltages or more")
    for k in range(1, len(gate)):
        low, high = abs(current[k - 1]), abs(current[k])
        if low < target <= high:
            if low <= 0:
                return abs(gate[k])
            share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
            return abs(gate[k - 1]) + share * (abs(gate[k]) - abs(gate[k - 1]))
    raise VthError(f"the sweep never reaches {target:.4g} A (largest {max(abs(value) for value in current):.4g} A)")


def check_temperatures(training, held_out):
    for temp in [*training, *held_out]:
        check_temperature(temp)
    mixed = sorted(set(training) & set(held_out))
    if mixed:
        raise VthError(f"the training temperatures hold held-out ones: {', '.join(f'{t:g}' for t in mixed)} C")


# FIT

@dataclass
class LinearFit:
    vt0: float          # V at T0
    k: float            # V
    residual: float     # largest, V

    @property
    def slope_mv_per_k(self):
        return self.k / kelvin(T0_C) * 1000

    def at(self, celsius):
        return self.vt0 + self.k * (kelvin(celsius) / kelvin(T0_C) - 1)


def fit_linear(temps, thresholds, held_out=HELD_OUT):
    """Equation 3 by least squares on the training temperatures only."""
    check_temperatures(temps, held_out)
    if len(temps) < 3:
        raise VthError("the fit needs three training temperatures or more")
    x = np.array([kelvin(t) / kelvin(T0_C) - 1 for t in temps])
    y = np.array(thresholds)
    k, vt0 = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (vt0 + k * x))))
    return LinearFit(float(vt0), float(k), residual)


@dataclass
class LeakageFit:
    log_a: float
    m: float
    n: float

    def at(self, celsius, vt):
        t = kelvin(celsius)
        return math.exp(self.log_a + self.m * math.log(t / kelvin(T0_C)) - Q_OVER_K * vt / (self.n * t))


def fit_leakage(temps, currents, vt_fit, held_out=HELD_OUT):
    """A, m and n of I(T) = A (T/T0)^m exp(-q Vt(T) / (n k T)) on the training temperatures only."""
    check_temperatures(temps, held_out)
    if len(temps) < 4:
        raise VthError("the leakage fit needs four training temperatures or more")
    if min(currents) <= 0:
        raise VthError("a leakage current is not positive")
    rows = [[1.0, math.log(kelvin(t) / kelvin(T0_C)), -Q_OVER_K * vt_fit.at(t) / kelvin(t)] for t in temps]
    solution, *_ = np.linalg.lstsq(np.array(rows), np.log(np.array(currents)), rcond=None)
    log_a, m, inverse_n = (float(value) for value in solution)
    if inverse_n <= 0:
        raise VthError(f"the leakage fit gives a swing factor 1/n of {inverse_n:g}, not positive")
    return LeakageFit(log_a, m, 1 / inverse_n)


def playback_miss(predicted, direct):
    """Difference over 5% or 20 pA, whichever is larger; above 1 is a miss."""
    return abs(predicted - direct) / max(abs(direct) * PLAYBACK_PERCENT / 100, PLAYBACK_FLOOR)


# DEVICE RUNS

def device_deck(device, temps, models):
    if device in ABSENT:
        raise VthError(f"{device}: {ABSENT[device]}")
    if device not in DEVICES:
        raise VthError(f"{device} is not a device of this study ({', '.join(DEVICES)})")
    polarity, width, length = DEVICES[device]
    points = round(SWEEP_END / SWEEP_STEP) + 1
    runs = [{"key": f"t{number}", "temp": f"{temp:.10g}"} for number, temp in enumerate(temps)]
    expects = {}
    for run, temp in zip(runs, temps):
        for k in range(points):
            expects[f"{run['key']}_{k}"] = f"{device} at {temp:g} C, gate {k * SWEEP_STEP:.3f} V"
        expects[f"{run['key']}_vth"] = f"{device} model threshold at {temp:g} C"
    text = render("vth.sp", device=device, w=width, l=length, vds=VDS, polarity=polarity, runs=runs,
                  points=points, sweep_end=SWEEP_END, sweep_step=SWEEP_STEP,
                  model_parameters=kit.MODEL_PARAMETERS, models=[str(path) for path in models])
    return Deck(text, models, f"{device} threshold sweep", expects)


def read_device(device, temps, values):
    """Constant-current threshold and model threshold at each temperature."""
    _, width, length = DEVICES[device]
    points = round(SWEEP_END / SWEEP_STEP) + 1
    gate = [k * SWEEP_STEP for k in range(points)]
    target = CURRENT_PER_SQUARE * width / length
    found = {}
    for number, temp in enumerate(temps):
        current = [values[f"t{number}_{k}"] for k in range(points)]
        try:
            found[temp] = (threshold(gate, current, target), abs(values[f"t{number}_vth"]))
        except VthError as error:
            raise VthError(f"{device} at {temp:g} C: {error}") from None
    return found


@dataclass
class DeviceResult:
    device: str
    width: float
    length: float
    thresholds: dict                      # temp -> constant-current threshold, V
    model_thresholds: dict                # temp -> the model's own, V
    fit: LinearFit = None
    model_slope: float = None             # mV/K between SECOND_TEMPS
    ratio: float = None
    law: float = None                     # the fit's value at LAW_CHECK_C, V
    direct: float = None                  # the constant-current threshold at LAW_CHECK_C, V

    @property
    def slope_agrees(self):
        return SLOPE_RATIO[0] <= self.ratio <= SLOPE_RATIO[1]

    @property
    def law_agrees(self):
        return law_agrees(self.law, self.direct)


def slope_ratio(fitted, model):
    """Fitted slope over the model's own; a wrong sign gives a negative ratio."""
    if model == 0:
        raise VthError("the model's own threshold does not move with temperature")
    return fitted / model


def law_check(fit, thresholds, training, celsius=LAW_CHECK_C):
    """The law's value and the constant-current threshold at a temperature the fit does not read, V."""
    if celsius in training:
        raise VthError(f"{celsius:g} C is a training temperature, so the fit reads it")
    direct = thresholds.get(celsius)
    if direct is None or not math.isfinite(direct):
        raise VthError(f"no finite constant-current threshold at {celsius:g} C (found {direct})")
    law = fit.at(celsius)
    if not math.isfinite(law):
        raise VthError(f"the law's value at {celsius:g} C is {law}")
    return law, direct


def law_agrees(law, direct):
    return abs(law - direct) <= LAW_CHECK_BOUND


def measure_devices(runner, devices, training=TRAINING, held_out=HELD_OUT):
    check_temperatures(training, held_out)
    temps = sorted({*training, *held_out, *SECOND_TEMPS, LAW_CHECK_C})
    models = kit.get(kit.DEFAULT).model_files("tt")
    decks = [device_deck(device, temps, models) for device in devices]
    results = []
    for device, values in zip(devices, runner.executor.map(runner.require, decks)):
        found = read_device(device, temps, values)
        _, width, length = DEVICES[device]
        result = DeviceResult(device, width, length, {t: found[t][0] for t in temps},
                              {t: found[t][1] for t in temps})
        result.fit = fit_linear(training, [result.thresholds[t] for t in training], held_out)
        cold, hot = SECOND_TEMPS
        result.model_slope = (result.model_thresholds[hot] - result.model_thresholds[cold]) / (hot - cold) * 1000
        result.ratio = slope_ratio(result.fit.slope_mv_per_k, result.model_slope)
        try:
            result.law, result.direct = law_check(result.fit, result.thresholds, training)
        except VthError as error:
            raise VthError(f"{device}: {error}") from None
        results.append(result)
    return results


# INV_8 LEAKAGE

def off_devices(facts, levels):
    """The transistors that are off in an input state (gate on an input at the level that turns them off)."""
    found = [device for device in leakage.devices(facts.subcircuit)
             if device.gate in levels and levels[device.gate] != (1 if device.polarity > 0 else 0)]
    models = {device.model.removeprefix("sky130_fd_pr__") for device in found}
    if len(models) != 1:
        raise VthError(f"{facts.name} with {when_string(levels)}: the devices off are of {len(models)} models, "
                       f"not one")
    return found, models.pop()


@dataclass
class StateResult:
    when: str
    device: str
    channel: dict = field(default_factory=dict)      # temp -> A through the off devices' channels
    total: dict = field(default_factory=dict)        # temp -> A that the supplies deliver
    fit: LeakageFit = None
    predicted: dict = field(default_factory=dict)    # held-out temp -> A
    misses: dict = field(default_factory=dict)       # held-out temp -> share of the bound


def channel_current(values, key, off):
    """Current through the channels of the off devices, from their drain currents in one leak run."""
    return sum(abs(values[f"{key}_{device.key}_id"]) for device in off)


def measure_leakage(runner, device_fits, training=TRAINING, held_out=HELD_OUT):
    """inv_8's subthreshold current per input state from the leak deck, fitted on training, played back on held-out.

    The law is of the subthreshold current (equation 1 of the paper), so it is fitted to, and
    played back against, the current through the off devices' channels, from the leak deck's
    own operating point. The supplies' total adds the junction current, which the law has no
    term for; it is reported beside it.
    """
    check_temperatures(training, held_out)
    temps = sorted({*training, *held_out})
    setup = make_setup(Corner("tt", VDD, T0_C))
    facts = setup.facts(CELL)
    states = [{"A": 0}, {"A": 1}]
    runs = [LeakRun(temp, levels) for levels in states for temp in temps]
    values = runner.require(leakage.leak_deck(setup, facts, runs, split=True))
    points = leakage.read_leak(setup, facts, runs, values, split=True)
    results = []
    for levels in states:
        off, device = off_devices(facts, levels)
        if device not in device_fits:
            raise VthError(f"no threshold fit of {device}, which is off in inv_8 with {when_string(levels)}")
        state = StateResult(when_string(levels), device)
        for number, (run, point) in enumerate(zip(runs, points)):
            if run.levels == levels:
                state.channel[run.temp] = channel_current(values, f"r{number}", off)
                state.total[run.temp] = point.power / VDD
        state.fit = fit_leakage(training, [state.channel[t] for t in training], device_fits[device], held_out)
        for temp in held_out:
            state.predicted[temp] = state.fit.at(temp, device_fits[device].at(temp))
            state.misses[temp] = playback_miss(state.predicted[temp], state.channel[temp])
        results.append(state)
    return results


# OUTPUT

def table_lines(devices, states):
    lines = [f"constant-current threshold: |Id| = {CURRENT_PER_SQUARE * 1e9:g} nA times W/L at |Vds| = "
             f"{VDS * 1000:g} mV; fit of Vt(T) = Vt(T0) + K (T/T0 - 1) on {', '.join(f'{t:g}' for t in TRAINING)} C"]
    for result in devices:
        lines.append(f"{result.device} (W {result.width:g} um, L {result.length:g} um): Vt(25 C) "
                     f"{result.fit.vt0 * 1000:.1f} mV, K {result.fit.k * 1000:+.1f} mV, slope "
                     f"{result.fit.slope_mv_per_k:+.3f} mV/K, largest residual {result.fit.residual * 1000:.2f} mV; "
                     f"the model's own threshold {result.model_slope:+.3f} mV/K from {SECOND_TEMPS[0]:g} C to "
                     f"{SECOND_TEMPS[1]:g} C, ratio {result.ratio:.2f} "
                     f"({'within' if result.slope_agrees else 'OUTSIDE'} {SLOPE_RATIO[0]:g} to {SLOPE_RATIO[1]:g})")
        lines.append(f"{result.device} at {LAW_CHECK_C:g} C: law {result.law * 1000:.2f} mV, constant-current "
                     f"threshold {result.direct * 1000:.2f} mV, {(result.law - result.direct) * 1000:+.2f} mV "
                     f"({'within' if result.law_agrees else 'OUTSIDE'} {LAW_CHECK_BOUND * 1000:g} mV)")
    for name, reason in ABSENT.items():
        lines.append(f"{name}: not run, {reason}")
    for state in states:
        lines.append(f"inv_8 {state.when} ({state.device} off), channel current of the off devices: A "
                     f"{math.exp(state.fit.log_a):.4g} A, m {state.fit.m:.3f}, n {state.fit.n:.3f}; " + "; ".join(
                         f"{temp:g} C predicted {state.predicted[temp] * 1e12:.2f} pA, direct "
                         f"{state.channel[temp] * 1e12:.2f} pA, "
                         f"{100 * (state.predicted[temp] / state.channel[temp] - 1):+.2f}% "
                         f"({state.misses[temp]:.3f} of {PLAYBACK_PERCENT:g}% or {PLAYBACK_FLOOR * 1e12:g} pA), "
                         f"supplies' total {state.total[temp] * 1e12:.2f} pA"
                         for temp in sorted(state.predicted)))
    return lines


def write_csv(folder, devices, states):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "thresholds.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "width_um", "length_um", "temp", "role", "vt_cc_v", "vt_model_v", "vt_fit_v"])
        for result in devices:
            for temp in sorted(result.thresholds):
                role = "training" if temp in TRAINING else "held out" if temp in HELD_OUT else "second simulation"
                writer.writerow([result.device, result.width, result.length, temp, role,
                                 f"{result.thresholds[temp]:.6f}", f"{result.model_thresholds[temp]:.6f}",
                                 f"{result.fit.at(temp):.6f}"])
    with open(folder / "inv_8_leakage.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "device_off", "temp", "role", "channel_a", "predicted_a", "total_a"])
        for state in states:
            for temp in sorted(state.channel):
                role = "held out" if temp in HELD_OUT else "training"
                writer.writerow([state.when, state.device, temp, role, f"{state.channel[temp]:.6e}",
                                 f"{state.predicted[temp]:.6e}" if temp in state.predicted else "",
                                 f"{state.total[temp]:.6e}"])


def plot(path, devices, states, device_fits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(12, 5))
    grid = np.linspace(-40, 125, 67)
    for result in devices:
        temps = sorted(result.thresholds)
        line, = left.plot(temps, [result.thresholds[t] * 1000 for t in temps], "o", label=result.device)
        left.plot(grid, [result.fit.at(t) * 1000 for t in grid], "-", color=line.get_color())
    left.set_xlabel("temperature (C)")
    left.set_ylabel("constant-current threshold (mV)")
    left.legend(fontsize=8)
    for state in states:
        training = [t for t in sorted(state.channel) if t not in HELD_OUT]
        line, = right.semilogy(training, [state.channel[t] for t in training], "o", label=f"{state.when} training")
        right.semilogy(HELD_OUT, [state.channel[t] for t in HELD_OUT], "s", color=line.get_color(),
                       label=f"{state.when} held out")
        fit = device_fits[state.device]
        right.semilogy(grid, [state.fit.at(t, fit.at(t)) for t in grid], "-", color=line.get_color(),
                       label=f"{state.when} predicted")
    right.set_xlabel("temperature (C)")
    right.set_ylabel("inv_8 current through the off channels (A)")
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
