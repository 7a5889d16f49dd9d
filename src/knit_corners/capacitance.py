import numpy as np

from .cells import evaluate, input_states, parse_function, when_string
from .delay import DRIVE_GUESS_OHM, MARGIN, START
from .setup import CharacterisationError
from .spice import Deck, SimulationError, render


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
    return Deck(text, setup.models, f"{cell.name} pin capacitance", expects, transients=len(probes),
                cell=cell.name)


def pin_capacitances(setup, cell, values):
    """Rise and fall capacitance of each input in library units: charge drawn over the swing."""
    scale = setup.vdd * setup.units["capacitance"]
    found = {}
    for number, pin in enumerate(cell.inputs):
        found[pin] = _swing(cell, pin, values[f"c{number}_qr"], values[f"c{number}_qf"], scale)
    return found


def _swing(cell, pin, charge_rise, charge_fall, scale):
    """Rise, fall and mean capacitance from the charge a source delivers on each ramp."""
    rise = -charge_rise / scale
    fall = charge_fall / scale
    if rise <= 0 or fall <= 0:
        raise SimulationError(f"{cell.name} pin {pin}: charge of the wrong sign (rise {rise:g}, fall {fall:g})")
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}


def measure(setup, runner, cell, arcs):
    deck = capacitance_deck(setup, cell, arcs)
    return pin_capacitances(setup, cell, runner.require(deck))


# THREE-STATE OUTPUTS

AC_FREQUENCY = 1e8
AC_BIASES = 9
# The mean of the small-signal capacitance over the swing is the charge over the swing, so the
# two methods agree to the ramp's own dynamics; a factor of 2 or a lost device is far outside this
AC_AGREEMENT_PERCENT = 5.0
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
    charge = found["capacitance"]
    apart = abs(charge - admittance) / admittance * 100
    if apart > AC_AGREEMENT_PERCENT:
        raise CharacterisationError(f"{cell.name} pin {pin}: charge gives {charge:g} and the AC admittance "
                                    f"{admittance:g}, {apart:.1f}% apart (at most {AC_AGREEMENT_PERCENT:g}%)")
    return {**found, "ac_capacitance": admittance, "apart_percent": apart}


def measure_outputs(setup, runner, cell):
    found = {}
    for pin in cell.three_state:
        deck, biases = output_capacitance_deck(setup, cell, pin)
        found[pin] = output_capacitance(setup, cell, pin, runner.require(deck), biases)
    return found
