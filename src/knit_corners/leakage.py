import re
from dataclasses import dataclass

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

SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")
PARTS = ("channel", "gate", "bulk")
KCL_PERCENT = 1.0
# Below this a supply's current is rounding: on nodes where 1% is less, sources and terminals
# differed by at most 1.0 fA over the six cells at 1.2, 1.4 and 1.8 V (design review R35)
KCL_FLOOR = 2e-15
GATE_QUANTITIES = ("igs", "igd", "igb", "igcs", "igcd")
# BSIM4 operating-point values: channel current in the device's own forward sense (id), junction
# currents from the bulk (ibd, ibs), impact ionisation (isub), GIDL and GISL, and vds for that sense
DEVICE_QUANTITIES = ("id", "vds", "ibd", "ibs", "isub", "igidl", "igisl") + GATE_QUANTITIES
_FET = re.compile(r"^sky130_fd_pr__(?P<kind>[np])fet_\w+$")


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

    @property
    def key(self):
        return re.sub(r"[^a-z0-9]", "_", self.name.lower())

    @property
    def path(self):
        # the kit wraps each device in a subcircuit whose BSIM4 instance is named after the model
        return f"m.xdut.{self.name.lower()}.m{self.model}"

    @property
    def polarity(self):
        return 1 if _FET.match(self.model)["kind"] == "n" else -1


def devices(subcircuit):
    """Transistors of a cell subcircuit; any other element that can carry DC current is refused."""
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
        if kind != "X" or not _FET.match(model):
            raise LeakageError(f"the terminal split takes only the kit's transistors, not {line.strip()!r}")
        found.append(Device(words[0], model, *words[1:5]))
    if not found:
        raise LeakageError("the subcircuit has no transistor")
    return found


def terminal_currents(device, values):
    """DC current into the drain, gate, source and bulk of one device, in amperes."""
    gate = [name for name in GATE_QUANTITIES if values[name] != 0]
    if gate:
        raise LeakageError(f"{device.name} has gate current ({', '.join(gate)}); the split does not share "
                           f"gate current between drain and source, so it is not built for such models")
    forward = values["vds"] >= 0
    channel = values["id"]
    drain = (channel + values["isub"] if forward else -channel) + values["igidl"] - values["ibd"]
    source = (-channel if forward else channel + values["isub"]) + values["igisl"] - values["ibs"]
    bulk = values["ibd"] + values["ibs"] - values["isub"] - values["igidl"] - values["igisl"]
    # the model works in the n-channel sense; a p-channel device's currents flow the other way
    sign = device.polarity
    return {"drain": sign * drain, "gate": 0.0, "source": sign * source, "bulk": sign * bulk}


def node_split(device_list, currents):
    """Current drawn from each supply node by device terminals, as channel, gate and bulk parts.

    currents: device name -> terminal currents of terminal_currents().
    """
    split = {node: dict.fromkeys(PARTS, 0.0) for node in SUPPLIES}
    for device in device_list:
        into = currents[device.name]
        for terminal, node, part in (("drain", device.drain, "channel"), ("source", device.source, "channel"),
                                     ("gate", device.gate, "gate"), ("bulk", device.bulk, "bulk")):
            if node in split:
                split[node][part] += into[terminal]
    return split


def kcl_misses(split, supplies):
    """Nodes whose device terminals and supply source differ by more than KCL_PERCENT or KCL_FLOOR.

    supplies: node -> current the source delivers into the node.
    """
    misses = {}
    for node in SUPPLIES:
        terminals = sum(split[node].values())
        delivered = supplies[node]
        if abs(terminals - delivered) > max(abs(delivered) * KCL_PERCENT / 100, KCL_FLOOR):
            misses[node] = (terminals, delivered)
    return misses


# LEAK DECK

# Value names per supply source. echo drops the spaces around = in a line that holds "gnd"
SOURCES = {"VPWR": ("vpwr", "vvpwr"), "VPB": ("vpb", "vvpb"), "VGND": ("ground", "vvgnd"), "VNB": ("vnb", "vvnb")}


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

    @property
    def when(self):
        return when_string(self.levels)


def leak_deck(setup, cell, runs, split=True, gmin=GMIN):
    device_list = devices(cell.subcircuit) if split else []
    sources = dict(SOURCES.values()) | {f"in_{pin.lower()}": f"vin_{pin.lower()}" for pin in cell.inputs}
    rendered, expects = [], {}
    for number, run in enumerate(runs):
        key = f"r{number}"
        point = f"{when_string(run.levels)} at {run.temp:g} C"
        rendered.append({"key": key, "temp": f"{run.temp:.10g}", "levels": run.levels, "when": when_string(run.levels)})
        for source in sources:
            expects[f"{key}_{source}_current"] = point
        for device in device_list:
            for quantity in DEVICE_QUANTITIES:
                expects[f"{key}_{device.key}_{quantity}"] = f"{device.name} {quantity}, {point}"
    values = {**setup.common(cell), "temp": runs[0].temp}
    text = render("leak.sp", **values, process=setup.corner.process, inputs=cell.inputs, runs=rendered,
                  sources=sources, devices=[{"key": device.key, "path": device.path} for device in device_list],
                  device_quantities=DEVICE_QUANTITIES, split=split, gmin=gmin, abstol=ABSTOL)
    return Deck(text, setup.models, f"{cell.name} leak", expects, cell=cell.name)


def read_leak(setup, cell, runs, values, split=True):
    """Power, supply currents and, with split, the terminal split and its KCL misses of every run."""
    device_list = devices(cell.subcircuit) if split else []
    points = []
    for number, run in enumerate(runs):
        key = f"r{number}"
        delivered = {node: -values[f"{key}_{name}_current"] for node, (name, _) in SOURCES.items()}
        power = setup.vdd * (delivered["VPWR"] + delivered["VPB"])
        for pin in cell.inputs:
            power -= run.levels[pin] * setup.vdd * values[f"{key}_in_{pin.lower()}_current"]
        point = LeakPoint(run.temp, run.levels, power, delivered)
        if split:
            currents = {device.name: terminal_currents(device, {
                quantity: values[f"{key}_{device.key}_{quantity}"] for quantity in DEVICE_QUANTITIES})
                for device in device_list}
            point.split = node_split(device_list, currents)
            point.kcl = kcl_misses(point.split, delivered)
        points.append(point)
    return points
