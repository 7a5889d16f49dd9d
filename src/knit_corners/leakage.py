import re
from dataclasses import dataclass

from . import kit
from .cells import input_states, when_string
from .setup import CharacterisationError
from .spice import Deck, SimulationError, render

GMIN = 1e-18
GMIN_RERUN_PERCENT = 1.0


def leakage_deck(setup, cell, states, gmin=GMIN):
    rendered = []
    expects = {}
    for number, levels in enumerate(states):
        key = f"s{number}"
        rendered.append({"key": key, "levels": levels, "when": when_string(levels)})
        expects[f"{key}_power"] = when_string(levels)
    text = render("leakage.sp", **setup.common(cell), inputs=cell.inputs, states=rendered, gmin=gmin,
                  abstol=setup.kit.leakage_abstol)
    return Deck(text, setup.models, f"{cell.name} leakage", expects, cell=cell.name)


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


# TERMINAL SPLIT

PARTS = ("channel", "gate", "junction")
KCL_PERCENT = 1.0
# Below this a supply's current is rounding: on nodes where 1% is less, sources and terminals
# differed by at most 1.0 fA over the six cells at 1.2, 1.4 and 1.8 V (design review R35)
KCL_FLOOR = 2e-15
GATE_QUANTITIES = ("igs", "igd", "igb", "igcs", "igcd")
# Operating-point values by model law. BSIM4 (sky130): channel current in the device's own forward
# sense (id), junction currents from the bulk (ibd, ibs), impact ionisation (isub), GIDL and GISL,
# and vds for that sense. PSP 103 (sg13g2): channel current drain to source (ids), drain and source
# to bulk (idb, isb: junction, GIDL and GISL together), and gate to source, drain and bulk (igs, igd,
# igb); a probe of one sg13_lv_nmos and one sg13_lv_pmos at 85 C gave each source's current from
# these within 1.2 fA (its figures are a case of tests/test_leak.py)
DEVICE_QUANTITIES = {
    "bsim4": ("id", "vds", "ibd", "ibs", "isub", "igidl", "igisl") + GATE_QUANTITIES,
    "psp": ("ids", "idb", "isb", "igs", "igd", "igb"),
}
# the instance inside the kit's device subcircuit, named after the model: m.xdut.x0.msky130_fd_pr__nfet_01v8
INSTANCE_PREFIX = {"bsim4": "m", "psp": "n"}


class LeakageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str = "n"             # n or p
    law: str = "bsim4"

    @property
    def key(self):
        return re.sub(r"[^a-z0-9]", "_", self.name.lower())

    @property
    def path(self):
        prefix = INSTANCE_PREFIX[self.law]
        return f"{prefix}.xdut.{self.name.lower()}.{prefix}{self.model}"

    @property
    def polarity(self):
        return 1 if self.kind == "n" else -1


def devices(subcircuit, own=None):
    """Transistors of a cell subcircuit of kit own; any other element that can carry DC current is refused."""
    own = kit.get(own or kit.DEFAULT)
    lines = []
    for line in subcircuit.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines[1:]:
        words = line.split()
        kind = words[0][0].upper()
        if words[0].lower() == ".ends":
            break
        if kind == "C":
            continue            # no DC current
        model = words[5] if len(words) > 5 else ""
        match = re.match(own.transistor, model)
        if kind != "X" or not match:
            raise LeakageError(f"the terminal split takes only the kit's transistors, not {line.strip()!r}")
        found.append(Device(words[0], model, *words[1:5], kind=match["kind"], law=own.device_law))
    if not found:
        raise LeakageError("the subcircuit has no transistor")
    return found


def terminal_parts(device, values):
    """DC current into the drain, gate, source and bulk of one device, in amperes, each as channel,
    gate and junction parts (GIDL, GISL and impact ionisation go with the junction part)."""
    if device.law == "psp":
        ids, idb, isb, igs, igd, igb = (values[name] for name in DEVICE_QUANTITIES["psp"])
        parts = {"drain": {"channel": ids, "gate": -igd, "junction": idb},
                 "source": {"channel": -ids, "gate": -igs, "junction": isb},
                 "gate": {"gate": igs + igd + igb},
                 "bulk": {"gate": -igb, "junction": -idb - isb}}
    else:
        gate = [name for name in GATE_QUANTITIES if values[name] != 0]
        if gate:
            raise LeakageError(f"{device.name} has gate current ({', '.join(gate)}); the BSIM4 split does not "
                               f"share gate current between drain and source, so it is not built for such models")
        forward = values["vds"] >= 0
        channel = values["id"]
        parts = {"drain": {"channel": channel + values["isub"] if forward else -channel,
                           "junction": values["igidl"] - values["ibd"]},
                 "source": {"channel": -channel if forward else channel + values["isub"],
                            "junction": values["igisl"] - values["ibs"]},
                 "gate": {},
                 "bulk": {"junction": values["ibd"] + values["ibs"] - values["isub"] - values["igidl"]
                          - values["igisl"]}}
    # the models work in the n-channel sense; a p-channel device's currents flow the other way
    sign = device.polarity
    return {terminal: {part: sign * found.get(part, 0.0) for part in PARTS} for terminal, found in parts.items()}


def terminal_currents(device, values):
    """DC current into the drain, gate, source and bulk of one device, in amperes."""
    return {terminal: sum(parts.values()) for terminal, parts in terminal_parts(device, values).items()}


def node_split(device_list, parts, nodes):
    """Current drawn from each supply node by device terminals, as channel, gate and junction parts.

    parts: device name -> terminal parts of terminal_parts().
    """
    split = {node: dict.fromkeys(PARTS, 0.0) for node in nodes}
    for device in device_list:
        into = parts[device.name]
        for terminal, node in (("drain", device.drain), ("source", device.source), ("gate", device.gate),
                               ("bulk", device.bulk)):
            if node in split:
                for part, value in into[terminal].items():
                    split[node][part] += value
    return split


def kcl_misses(split, supplies):
    """Nodes whose device terminals and supply source differ by more than KCL_PERCENT or KCL_FLOOR.

    supplies: node -> current the source delivers into the node.
    """
    misses = {}
    for node, delivered in supplies.items():
        terminals = sum(split[node].values())
        if abs(terminals - delivered) > max(abs(delivered) * KCL_PERCENT / 100, KCL_FLOOR):
            misses[node] = (terminals, delivered)
    return misses


# LEAK DECK

def source_names(own):
    """node -> (value name, source) of each supply; echo drops the spaces around = in a line that
    holds "gnd", so no value name holds it."""
    return {node: ("ground" if "gnd" in node.lower() else node.lower(), f"vv{node.lower()}") for node, _ in own.supplies}


@dataclass
class LeakRun:
    temp: float
    levels: dict


@dataclass
class LeakPoint:
    temp: float
    levels: dict
    power: float            # W
    supplies: dict          # node -> current delivered, A
    split: dict = None      # node -> part -> A
    kcl: dict = None        # node -> (terminals, delivered) past the KCL bound
    inputs: dict = None     # input pin -> current its source delivers into the cell, A (gate current)

    @property
    def when(self):
        return when_string(self.levels)


def leak_deck(setup, cell, runs, split=True, gmin=GMIN):
    device_list = devices(cell.subcircuit, setup.kit) if split else []
    quantities = DEVICE_QUANTITIES[setup.kit.device_law]
    sources = dict(source_names(setup.kit).values()) | {f"in_{pin.lower()}": f"vin_{pin.lower()}"
                                                        for pin in cell.inputs}
    rendered, expects = [], {}
    for number, run in enumerate(runs):
        key = f"r{number}"
        point = f"{when_string(run.levels)} at {run.temp:g} C"
        rendered.append({"key": key, "temp": f"{run.temp:.10g}", "levels": run.levels, "when": when_string(run.levels)})
        for source in sources:
            expects[f"{key}_{source}_current"] = point
        for device in device_list:
            for quantity in quantities:
                expects[f"{key}_{device.key}_{quantity}"] = f"{device.name} {quantity}, {point}"
    values = {**setup.common(cell), "temp": runs[0].temp}
    text = render("leak.sp", **values, process=setup.corner.process, inputs=cell.inputs, runs=rendered,
                  sources=sources, devices=[{"key": device.key, "path": device.path} for device in device_list],
                  device_quantities=quantities, split=split, gmin=gmin, abstol=setup.kit.leakage_abstol)
    return Deck(text, setup.models, f"{cell.name} leak", expects, cell=cell.name)


def read_leak(setup, cell, runs, values, split=True):
    """Power, supply and input currents and, with split, the terminal split and its KCL misses of every run."""
    device_list = devices(cell.subcircuit, setup.kit) if split else []
    quantities = DEVICE_QUANTITIES[setup.kit.device_law]
    names = source_names(setup.kit)
    powered = setup.kit.supply_nodes("vdd")
    points = []
    for number, run in enumerate(runs):
        key = f"r{number}"
        delivered = {node: -values[f"{key}_{name}_current"] for node, (name, _) in names.items()}
        power = setup.vdd * sum(delivered[node] for node in powered)
        inputs = {pin: -values[f"{key}_in_{pin.lower()}_current"] for pin in cell.inputs}
        for pin in cell.inputs:
            power += run.levels[pin] * setup.vdd * inputs[pin]
        point = LeakPoint(run.temp, run.levels, power, delivered, inputs=inputs)
        if split:
            parts = {device.name: terminal_parts(device, {
                quantity: values[f"{key}_{device.key}_{quantity}"] for quantity in quantities})
                for device in device_list}
            point.split = node_split(device_list, parts, list(names))
            point.kcl = kcl_misses(point.split, delivered)
        points.append(point)
    return points
