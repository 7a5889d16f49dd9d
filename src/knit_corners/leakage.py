import re
from dataclasses import dataclass

from . import kit
from .cells import input_states, when_string
from .setup import CharacterisationError
from .spice import Deck, render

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

    @property
    def terminals(self):
        return (("drain", self.drain), ("gate", self.gate), ("source", self.source), ("bulk", self.bulk))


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
        for terminal, node in device.terminals:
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
    gmin: float = None      # the deck's gmin where None


def cell_nodes(cell, device_list, own):
    """(node, ngspice name) of every device node that no source holds: the cell's inner nodes, inside
    xdut, and its outputs, in the order the devices name them."""
    held = {node for node, _ in own.supplies} | set(cell.inputs)
    found = {}
    for device in device_list:
        for _, node in device.terminals:
            if node not in held and node not in found:
                found[node] = node if node in cell.ports else f"xdut.{node}"
    return list(found.items())


def dissipated(device_list, parts, volts):
    """Power that the devices dissipate: the current into each terminal times its node's voltage, summed.

    At femtowatt leakage the supply sources' currents carry the solver's residual, up to 4.3 times the
    devices' own current (design review R77). A residual at a node that an on device ties to a rail
    moves that device's current, but it moves its drain and source alike, whose voltages differ by
    less than a picovolt, so it adds nothing here.
    """
    total = 0.0
    for device in device_list:
        for terminal, node in device.terminals:
            if node not in volts:
                raise LeakageError(f"no voltage of node {node} of {device.name}")
            total += volts[node] * sum(parts[device.name][terminal].values())
    return total


def gmin_power(device_list, volts, gmin):
    """Power of gmin across every junction of the devices. BSIM4 puts gmin beside each junction; PSP is
    taken alike, and the gmin proof decides on both."""
    return gmin * sum((volts[device.bulk] - volts[device.drain]) ** 2 + (volts[device.bulk] - volts[device.source]) ** 2
                      for device in device_list)


@dataclass
class LeakPoint:
    temp: float
    levels: dict
    power: float            # W
    supplies: dict          # node -> current delivered, A
    split: dict = None      # node -> part -> A
    kcl: dict = None        # node -> (terminals, delivered) past the KCL bound
    inputs: dict = None     # input pin -> current its source delivers into the cell, A (gate current)
    volts: dict = None      # node -> V of every device node, with nodes
    dissipated: float = None    # W that the devices dissipate, with nodes
    gmin_power: float = None    # W of gmin across the junctions, with nodes
    gmin: float = None
    held: dict = None           # nodes held at a rail, with where the solution had left them

    @property
    def when(self):
        return when_string(self.levels)


def leak_deck(setup, cell, runs, split=True, gmin=GMIN, nodes=False, title="leak", bare=False, held=None):
    """One operating point a run; with nodes, also every device node's voltage, which needs split.
    With bare, the devices' drain and source series resistance is set to zero (Kit.without_series_resistance);
    held maps inner nodes to the voltage that a source holds them at."""
    device_list = devices(cell.subcircuit, setup.kit) if split or nodes else []
    quantities = DEVICE_QUANTITIES[setup.kit.device_law]
    sources = deck_sources(setup, cell)
    named = cell_nodes(cell, device_list, setup.kit) if nodes else []
    rendered, expects = [], {}
    for number, run in enumerate(runs):
        key = f"r{number}"
        point = f"{when_string(run.levels)} at {run.temp:g} C"
        rendered.append({"key": key, "temp": f"{run.temp:.10g}", "levels": run.levels, "when": when_string(run.levels),
                         "gmin": run.gmin})
        expects |= point_expects(key, point, sources, device_list, quantities, named)
    values = {**setup.common(cell), "temp": runs[0].temp}
    if bare:
        values["subcircuit"] = setup.kit.without_series_resistance(cell.subcircuit)
    text = render("leak.sp", **values, process=setup.corner.process, inputs=cell.inputs, runs=rendered,
                  sources=sources, devices=[{"key": device.key, "path": device.path} for device in device_list],
                  device_quantities=quantities, split=bool(device_list), gmin=gmin, abstol=setup.kit.leakage_abstol,
                  nodes=[{"key": f"n{number}", "name": name} for number, (_, name) in enumerate(named)],
                  held=[(f"vheld{number}", dict(named)[node], f"{volts:.10g}")
                        for number, (node, volts) in enumerate((held or {}).items())])
    if title != "leak":
        # the title keeps char's and the check's runs apart in the cache; the leak study's decks stay as they were
        text = text.replace(f"* {cell.name} leakage", f"* {cell.name} {title}", 1)
    return Deck(text, setup.models, f"{cell.name} {title}", expects, cell=cell.name)


def deck_sources(setup, cell):
    """value name -> source of every supply and input."""
    return dict(source_names(setup.kit).values()) | {f"in_{pin.lower()}": f"vin_{pin.lower()}" for pin in cell.inputs}


def point_expects(key, point, sources, device_list, quantities, named):
    expects = {f"{key}_{source}_current": point for source in sources}
    for device in device_list:
        for quantity in quantities:
            expects[f"{key}_{device.key}_{quantity}"] = f"{device.name} {quantity}, {point}"
    for number, (node, _) in enumerate(named):
        expects[f"{key}_n{number}"] = f"voltage of {node}, {point}"
    return expects


def read_leak(setup, cell, runs, values, split=True, nodes=False):
    """Power, supply and input currents and, with split, the terminal split and its KCL misses of every
    run; with nodes, also the node voltages, the devices' dissipated power and gmin's share of it."""
    return [read_point(setup, cell, run, lambda name, key=f"r{number}": values[f"{key}_{name}"], split, nodes)
            for number, run in enumerate(runs)]


def read_point(setup, cell, run, read, split=True, nodes=False):
    device_list = devices(cell.subcircuit, setup.kit) if split or nodes else []
    quantities = DEVICE_QUANTITIES[setup.kit.device_law]
    names = source_names(setup.kit)
    delivered = {node: -read(f"{name}_current") for node, (name, _) in names.items()}
    power = setup.vdd * sum(delivered[node] for node in setup.kit.supply_nodes("vdd"))
    inputs = {pin: -read(f"in_{pin.lower()}_current") for pin in cell.inputs}
    for pin in cell.inputs:
        power += run.levels[pin] * setup.vdd * inputs[pin]
    point = LeakPoint(run.temp, run.levels, power, delivered, inputs=inputs, gmin=run.gmin)
    if device_list:
        parts = {device.name: terminal_parts(device, {quantity: read(f"{device.key}_{quantity}")
                                                      for quantity in quantities})
                 for device in device_list}
        point.split = node_split(device_list, parts, list(names))
        point.kcl = kcl_misses(point.split, delivered)
    if nodes:
        volts = {node: (setup.vdd if level == "vdd" else 0.0) for node, level in setup.kit.supplies}
        volts |= {pin: run.levels[pin] * setup.vdd for pin in cell.inputs}
        for number, (node, _) in enumerate(cell_nodes(cell, device_list, setup.kit)):
            volts[node] = read(f"n{number}")
        if run.gmin is None:
            raise LeakageError("a run read with its node voltages needs its own gmin")
        point.volts = volts
        point.dissipated = dissipated(device_list, parts, volts)
        point.gmin_power = gmin_power(device_list, volts, run.gmin)
    return point


# STATE FIGURES (design review R74, R76, R77)

# A state whose gmin junction power passes this share of its figure runs again at a tenth of its gmin,
# so that the gmin proof's 1% keeps a margin; on the kit netlists no state comes near it
GMIN_SHARE_PERCENT = 0.5
GMIN_LEAST = 1e-22
# The operating points that a settling transient may start from, the first that Newton reaches
START_TEMPS = (25.0, 85.0)
# A settling transient runs to the first stop and, not settled there, to the next; its output steps are
# a thousandth of the stop. At ss_n40C_1v28 the extracted a221oi_1's stack nodes carry about 1e-18 A
# through about 1e-16 S, a time constant of some 10 s; at ff_n40C_1v95 its !A1&!A2&B1&B2&C1 still moved
# 1.02% of the supply over the last decade to 10000 s and 0.017% to 100000 s
SETTLE_STOPS = (1e3, 1e4, 1e5)
SETTLE_STEPS = 1000
# Newton's voltage test at each step of the settling transient; ngspice's 1 uV took 27 iterations a step
# on a221oi_1's all-high state at ss_n40C_1v28, 100 uV took 9 and let floating stack nodes wander 81 mV past
# the rail; 10 uV held them within it
SETTLE_VNTOL = 1e-5
# Settled: over the last decade of time every node moves by less than this share of the supply, and
# the figure by less than this percentage
SETTLE_NODE_SHARE = 1e-3
SETTLE_FIGURE_PERCENT = 0.1
# No method's solution holds a node outside the rails by this share of the supply or more. Every device
# here passes current from the higher terminal to the lower, so at DC none can; Newton stops wherever a
# floating node's current rounds to zero, which left a221oi_1's a_109_297# 67 mV above the 1.28 V supply
# at ss_n40C_1v28 (A1&A2&!B1&!B2&C1), and mux2i_1's a_27_297# likewise. A Newton point past it is
# taken only held at the rails (held_at_rails), and a settling transient past it has not settled (design
# review K3)
RAILS_SHARE = 1e-3


@dataclass
class StateFigure:
    levels: dict
    point: LeakPoint
    method: str             # "newton", "newton_no_rs" (without series resistance) or "settled"
    settling: dict = None   # the settling transient's start, stop and moves over its last decade

    @property
    def when(self):
        return when_string(self.levels)

    @property
    def power(self):
        return self.point.dissipated

    @property
    def gmin_share(self):
        return self.point.gmin_power / self.point.dissipated

    def record(self):
        found = {"method": self.method, "gmin": self.point.gmin, "power_watt": self.power,
                 "source_power_watt": self.point.power, "gmin_share_percent": round(100 * self.gmin_share, 4)}
        if self.settling:
            found["settling"] = self.settling
        if self.point.held:
            found["held_at_rails"] = self.point.held
        return found


def check_figure(cell, point, vdd):
    """The sources' power held to the devices' within the terminal split's KCL bound, in current."""
    if point.dissipated <= 0:
        raise LeakageError(f"{cell.name} leakage {point.when}: the devices dissipate {point.dissipated:g} W, "
                           f"not a positive power")
    apart = abs(point.power - point.dissipated) / vdd
    bound = max(point.dissipated / vdd * KCL_PERCENT / 100, KCL_FLOOR)
    if apart > bound:
        raise LeakageError(f"{cell.name} leakage {point.when}: the sources deliver {point.power:.4e} W and the "
                           f"devices dissipate {point.dissipated:.4e} W, {apart:.3e} A apart, past {KCL_PERCENT:g}% "
                           f"or {KCL_FLOOR:g} A")


def fallen_runs(fallbacks, count):
    """Numbers of the runs whose operating point came from the transient-op fallback."""
    fallen = set()
    for name in fallbacks:
        if name is None:
            fallen.add(count - 1)
            continue
        match = re.match(r"r(\d+)_", name)
        if not match or int(match[1]) >= count:
            raise LeakageError(f"a fallback charged to {name}, which is no run's value")
        fallen.add(int(match[1]))
    return fallen


def outside_rails(volts, vdd):
    """The node farthest outside the rails, and how far as a share of the supply (0 inside them)."""
    node = max(volts, key=lambda name: max(volts[name] - vdd, -volts[name]))
    return node, max(volts[node] - vdd, -volts[node], 0.0) / vdd


def newton_points(setup, runner, cell, runs, title="leakage", bare=False):
    """LeakPoint of every run, None where Newton fell back to the transient op; with bare, of the cell
    without its devices' series resistance. A point that leaves a node outside the rails goes to
    held_at_rails."""
    deck = leak_deck(setup, cell, runs, nodes=True, title=title, bare=bare)
    values, fallbacks = runner.require_points(deck)
    fallen = fallen_runs(fallbacks, len(runs))
    points = []
    for number, run in enumerate(runs):
        if number in fallen:
            points.append(None)
            continue
        point = read_point(setup, cell, run, lambda name, key=f"r{number}": values[f"{key}_{name}"], nodes=True)
        if outside_rails(point.volts, setup.vdd)[1] >= RAILS_SHARE:
            point = held_at_rails(setup, runner, cell, run, point, title, bare)
        points.append(point)
    return points


def held_at_rails(setup, runner, cell, run, point, title, bare):
    """The point again with every node that lies outside the rails by RAILS_SHARE held at the nearer rail,
    where Newton solves that and the figure moves by less than SETTLE_FIGURE_PERCENT; otherwise None.

    Newton stops wherever a floating node's current rounds to zero. Without the series resistance,
    nor4b_2's a_27_297# in A&!B&C&!D_N at ss_n40C_1v28 stopped 2.2 mV above the supply, and held
    there and 20 mV either side its source read at most 2.4e-19 A, in steps of 2.7e-20 A, while the
    figure moved by less than 1e-7 of its 25.8 fW (design review K3).
    """
    held = {node: (setup.vdd if volts > setup.vdd else 0.0) for node, volts in point.volts.items()
            if max(volts - setup.vdd, -volts) / setup.vdd >= RAILS_SHARE}
    deck = leak_deck(setup, cell, [run], nodes=True, title=title, bare=bare, held=held)
    values, fallbacks = runner.require_points(deck)
    if fallbacks:
        return None
    again = read_point(setup, cell, run, lambda name: values[f"r0_{name}"], nodes=True)
    moved = abs(again.dissipated - point.dissipated) / abs(point.dissipated) * 100
    if moved >= SETTLE_FIGURE_PERCENT:
        return None
    again.held = {"nodes": {node: point.volts[node] for node in held}, "figure_moved_percent": moved}
    return again


def settle_deck(setup, cell, levels, gmin, start, stop, title="leakage"):
    """A transient at the corner from the start point's node voltages; its values at a tenth of the stop
    (a_) and at the stop (b_)."""
    device_list = devices(cell.subcircuit, setup.kit)
    quantities = DEVICE_QUANTITIES[setup.kit.device_law]
    sources = deck_sources(setup, cell)
    named = cell_nodes(cell, device_list, setup.kit)
    when = when_string(levels)
    times = [{"key": "a", "time": stop / 10}, {"key": "b", "time": stop}]
    expects = {}
    for at in times:
        expects |= point_expects(at["key"], f"{when} at {at['time']:g} s of settling", sources, device_list,
                                 quantities, named)
    text = render("leak_settle.sp", **setup.common(cell), inputs=cell.inputs, levels=levels, when=when,
                  sources=sources, devices=[{"key": device.key, "path": device.path} for device in device_list],
                  device_quantities=quantities, gmin=gmin, abstol=setup.kit.leakage_abstol,
                  start_temp=f"{start.temp:g}", step=stop / SETTLE_STEPS, stop=stop, times=times, vntol=SETTLE_VNTOL,
                  nodes=[{"key": f"n{number}", "name": name, "start": f"{start.volts[node]:.9g}"}
                         for number, (node, name) in enumerate(named)])
    text = text.replace(f"* {cell.name} leakage", f"* {cell.name} {title}", 1)
    return Deck(text, setup.models, f"{cell.name} {title} settling {when}", expects, transients=1, cell=cell.name)


def settling_moves(early, late, vdd):
    """The largest node move over the last decade as a share of the supply, with its node, the figure's
    move in percent, and the farthest that a node lies outside the rails at the end, as a share of the
    supply. A transient that ends outside them (RAILS_SHARE) has not settled, however slowly it moves
    (at reltol 1e-4 a221oi_1's all-high state at ss_n40C_1v28 held a stack node at 1.36 V on a 1.28 V
    supply from 1000 s to 20000 s)."""
    node = max(late.volts, key=lambda name: abs(late.volts[name] - early.volts[name]))
    outside, share = outside_rails(late.volts, vdd)
    return {"node": node, "node_share": abs(late.volts[node] - early.volts[node]) / vdd,
            "figure_percent": abs(late.dissipated - early.dissipated) / abs(late.dissipated) * 100,
            "outside_node": outside, "outside_share": share}


def is_settled(moves):
    return (moves["node_share"] < SETTLE_NODE_SHARE and moves["figure_percent"] < SETTLE_FIGURE_PERCENT
            and moves["outside_share"] < RAILS_SHARE)


def settle(setup, runner, cell, levels, gmin, title="leakage", stops=SETTLE_STOPS):
    """(LeakPoint, record) of a state by a settling transient at the corner, or (None, reason)."""
    starts = [temp for temp in START_TEMPS if temp != setup.corner.temp]
    start = None
    for temp in starts:
        (found,) = newton_points(setup, runner, cell, [LeakRun(temp, levels, gmin)], title=f"{title} start")
        if found is not None:
            start = found
            break
    if start is None:
        return None, (f"Newton fell back or left a node outside the rails at the corner, without the series "
                      f"resistance where the kit allows, and at {' and '.join(f'{temp:g} C' for temp in starts)}")
    moves = None
    for stop in stops:
        deck = settle_deck(setup, cell, levels, gmin, start, stop, title)
        values = runner.require(deck)
        run = LeakRun(setup.corner.temp, levels, gmin)
        early, late = (read_point(setup, cell, run, lambda name, key=key: values[f"{key}_{name}"], nodes=True)
                       for key in ("a", "b"))
        moves = settling_moves(early, late, setup.vdd)
        if is_settled(moves):
            return late, {"start_temp": start.temp, "stop_s": stop, **moves}
    return None, (f"not settled at {stops[-1]:g} s: over its last decade {moves['node']} moved "
                  f"{moves['node_share']:.2e} of the supply (under {SETTLE_NODE_SHARE:g} needed) and the figure "
                  f"{moves['figure_percent']:.3f}% (under {SETTLE_FIGURE_PERCENT:g}% needed), and "
                  f"{moves['outside_node']} ends {moves['outside_share']:.2e} of the supply outside the rails "
                  f"(under {RAILS_SHARE:g} needed)")


def solve(setup, runner, cell, states, gmin=GMIN, lower=True, title="leakage", parallel=True):
    """StateFigure of every state that a method solves, in the order given, and {when: reason} of the rest.

    Newton first, with ngspice's transient-op fallback taken as a failure; where it falls back,
    Newton on the cell without its devices' series resistance, on a kit whose devices take it
    (design review K3); where that falls back too, a settling transient at the corner, the fallen
    states side by side on the runner's workers where parallel is set (not from inside a worker).
    A Newton point that leaves a node outside the rails stands only as held_at_rails allows.
    A state whose gmin junction power passes GMIN_SHARE_PERCENT runs again at a tenth of its gmin,
    down to GMIN_LEAST, where lower is set.
    """
    figures, unsolved = {}, {}
    waiting = {when_string(levels): levels for levels in states}
    level = gmin
    while waiting:
        runs = [LeakRun(setup.corner.temp, levels, level) for levels in waiting.values()]
        found = dict(zip(waiting, newton_points(setup, runner, cell, runs, title)))
        fallen = [when for when, point in found.items() if point is None]
        bare = {}
        if fallen and setup.kit.series_resistance:
            runs = [LeakRun(setup.corner.temp, waiting[when], level) for when in fallen]
            bare = {when: point for when, point in zip(fallen, newton_points(setup, runner, cell, runs, title, True))
                    if point is not None}
        fallen = [when for when in fallen if when not in bare]

        def settled(when, level=level):
            return settle(setup, runner, cell, waiting[when], level, title)
        settlings = dict(zip(fallen, (runner.executor.map if parallel else map)(settled, fallen)))
        still = {}
        for when, point in found.items():
            method, settling = "newton", None
            if when in bare:
                point, method = bare[when], "newton_no_rs"
            elif point is None:
                point, settling = settlings[when]
                if point is None:
                    # unsolved at this gmin, so its figure at a higher one does not stand either
                    figures.pop(when, None)
                    unsolved[when] = settling
                    continue
                method = "settled"
            check_figure(cell, point, setup.vdd)
            figures[when] = StateFigure(waiting[when], point, method, settling)
            if lower and figures[when].gmin_share * 100 > GMIN_SHARE_PERCENT:
                still[when] = waiting[when]
        waiting = still
        level /= 10
        if waiting and level < GMIN_LEAST * (1 - 1e-9):
            for when in waiting:
                unsolved[when] = (f"gmin's junction power is still {100 * figures.pop(when).gmin_share:.2f}% of "
                                  f"the figure at gmin {level * 10:g}, past {GMIN_SHARE_PERCENT:g}%")
            break
    order = [when_string(levels) for levels in states]
    return [figures[when] for when in order if when in figures], unsolved


def measure(setup, runner, cell):
    """StateFigure of every input state that a method solves, and {when: reason} of the rest."""
    return solve(setup, runner, cell, list(input_states(cell.inputs)))


def leakage_record(figures, unsolved):
    """How each state was solved, for char.json."""
    return {"states": {figure.when: figure.record() for figure in figures}, "unsolved": unsolved}


def prove_gmin(setup, runner, cell, figures):
    """The least-leaking state again at a tenth of its gmin, by the method that solves it there, must move
    by less than 1%."""
    least = min(figures, key=lambda figure: figure.power)
    again, unsolved = solve(setup, runner, cell, [least.levels], gmin=least.point.gmin / 10, lower=False)
    if unsolved:
        raise CharacterisationError(f"{cell.name} leakage {least.when}: the gmin proof at "
                                    f"{least.point.gmin / 10:g} found no solution: {unsolved[least.when]}")
    moved = abs(again[0].power - least.power) / least.power * 100
    if moved >= GMIN_RERUN_PERCENT:
        raise CharacterisationError(f"{cell.name} leakage {least.when} moves {moved:.2f}% with gmin ten "
                                    f"times lower, so the solver floor sets it")
    return {"cell": cell.name, "state": least.when, "gmin": least.point.gmin, "method": again[0].method,
            "moved_percent": moved}
