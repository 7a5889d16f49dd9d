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
    return Deck(text, setup.models, f"{cell.name} pin capacitance", expects, transients=len(probes))


def pin_capacitances(setup, cell, values):
    """Rise and fall capacitance of each input in library units: charge drawn over the swing."""
    scale = setup.vdd * setup.units["capacitance"]
    found = {}
    for number, pin in enumerate(cell.inputs):
        rise = -values[f"c{number}_qr"] / scale
        fall = values[f"c{number}_qf"] / scale
        if rise <= 0 or fall <= 0:
            raise SimulationError(f"{cell.name} pin {pin}: charge of the wrong sign (rise {rise:g}, fall {fall:g})")
        found[pin] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
    return found


def measure(setup, runner, cell, arcs):
    deck = capacitance_deck(setup, cell, arcs)
    return pin_capacitances(setup, cell, runner.require(deck))
