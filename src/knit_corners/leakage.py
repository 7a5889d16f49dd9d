from .cells import input_states, when_string
from .setup import CharacterisationError
from .spice import Deck, SimulationError, render

GMIN = 1e-18
# abstol 1e-18 sent the kit's inv_8 into failed steppings; 1e-16 is still 0.7% of the least
# current at -40 C (design review R25)
ABSTOL = 1e-16
GMIN_RERUN_PERCENT = 1.0


def leakage_deck(setup, cell, states, gmin=GMIN):
    rendered = []
    expects = {}
    for number, levels in enumerate(states):
        key = f"s{number}"
        rendered.append({"key": key, "levels": levels, "when": when_string(levels)})
        expects[f"{key}_power"] = when_string(levels)
    text = render("leakage.sp", **setup.common(cell), inputs=cell.inputs, states=rendered, gmin=gmin, abstol=ABSTOL)
    return Deck(text, setup.models, f"{cell.name} leakage", expects)


def measure(setup, runner, cell):
    """(when, power in library units) of every input state."""
    states = list(input_states(cell.inputs))
    deck = leakage_deck(setup, cell, states)
    values = runner.require(deck)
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
    deck = leakage_deck(setup, cell, [levels], gmin=GMIN / 10)
    power = runner.require(deck)["s0_power"] / setup.units["power"]
    moved = abs(power - found[least][1]) / found[least][1] * 100
    if moved >= GMIN_RERUN_PERCENT:
        raise CharacterisationError(f"{cell.name} leakage {found[least][0]} moves {moved:.2f}% with gmin ten "
                                    f"times lower, so the solver floor sets it")
    return {"cell": cell.name, "state": found[least][0], "moved_percent": moved}
