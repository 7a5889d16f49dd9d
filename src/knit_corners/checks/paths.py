import datetime
import json
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import read_liberty, table_arrays, text
from .. import grid
from ..cells import FunctionError, slowest
from ..characterize import cell_arcs
from ..corner import parse_corner_name
from ..delay import SETTLE_SHARE, START, STEP_PROOF_PERCENT, STEP_PROOF_ROUNDS, Job, run_jobs
from ..setup import STEP_DIVISOR, make_setup
from ..spice import Deck, SimulationError, render
from .standin import StandInError, configured_netlist, read_configuration

PATH_PERCENT = 10.0          # the specification's bound on a whole path against ngspice
SDF_PS = 0.1                 # the path read back from the SDF file against the one that wrote it
TABLE_PERCENT = 0.1          # OpenSTA's stage figures against our own lookup of the same table
STAGES = (4, 6)
WINDOW_PATHS = 4             # the run lasts this many of OpenSTA's path delays past the ramp
WINDOW_DOUBLINGS = 2
SENSES = ("positive_unate", "negative_unate")
FLIP = {"rise": "fall", "fall": "rise"}
MARK = {"rise": "^", "fall": "v"}

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_PIN_LINE = re.compile(r"^\s*(?:(?P<cap>-?\d+\.\d+)\s+)?(?P<slew>-?\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+"
                       r"(?P<time>-?\d+\.\d+)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
# lines of the path section that name no pin of the path
_OTHER_LINES = re.compile(r"^\s*(?:-?\d+\.\d+\s+)*(?:[\^v]\s+)?(?:clock virtual \((?:rise|fall) edge\)|"
                          r"clock network delay \(ideal\)|input external delay)\s*$")
_WARNING = re.compile(r"^(Warning|Error)\b", re.M)


class PathError(RuntimeError):
    pass


# CHAINS

@dataclass
class Stage:
    cell: str
    pin: str
    output: str
    net: float = None            # stated capacitance of the output net, library units; none on the last
    sense: str = None            # the sense group, where the pin has one of each


@dataclass
class Chain:
    name: str
    transition: float            # input port's slew, library units
    load: float                  # at the port out
    stages: list

    def net(self, number):
        """Net driven by stage number (1-based); 0 is the input port."""
        if number == 0:
            return "in"
        return "out" if number == len(self.stages) else f"n{number}"


def read_chains(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"cannot read the chains {path}: {error}") from None
    chains = []
    for entry in data.get("chain", []):
        try:
            chains.append(_chain(entry))
        except (KeyError, TypeError, ValueError) as error:
            raise PathError(f"{path}: chain {entry.get('name', len(chains) + 1)!r} is garbled: {error}") from None
    if not chains:
        raise PathError(f"{path} holds no chain")
    names = [chain.name for chain in chains]
    if len(set(names)) != len(names):
        raise PathError(f"{path} names a chain twice")
    return chains


def _chain(entry):
    unknown = set(entry) - {"name", "transition", "load", "stages"}
    if unknown:
        raise ValueError(f"unknown keys {', '.join(sorted(unknown))}")
    name = entry["name"]
    if not isinstance(name, str) or not _NAME.match(name):
        raise ValueError("a name is lower case letters, digits and underscores")
    transition, load = float(entry["transition"]), float(entry["load"])
    if not transition > 0 or not load > 0:
        raise ValueError("transition and load must be above zero")
    stages = []
    for number, stage in enumerate(entry["stages"], 1):
        unknown = set(stage) - {"cell", "pin", "output", "net", "sense"}
        if unknown:
            raise ValueError(f"stage {number} has unknown keys {', '.join(sorted(unknown))}")
        last = number == len(entry["stages"])
        if last and "net" in stage:
            raise ValueError("the last stage drives the port out, whose capacitance is the load")
        net = None if last else float(stage["net"])
        if net is not None and not net > 0:
            raise ValueError(f"stage {number}'s net capacitance must be above zero")
        sense = stage.get("sense")
        if sense is not None and sense not in SENSES:
            raise ValueError(f"stage {number}'s sense {sense!r} is not one of {', '.join(SENSES)}")
        stages.append(Stage(str(stage["cell"]), str(stage["pin"]), str(stage["output"]), net, sense))
    if not STAGES[0] <= len(stages) <= STAGES[1]:
        raise ValueError(f"{len(stages)} stages, not {STAGES[0]} to {STAGES[1]}")
    return Chain(name, transition, load, stages)


def tie_port(number, pin):
    return f"s{number}_{pin}"


def verilog(chain, facts):
    """Structural netlist of a chain; every side input is a port of its own, for set_case_analysis."""
    ties = [tie_port(number, pin) for number, stage in enumerate(chain.stages, 1)
            for pin in facts[stage.cell].inputs if pin != stage.pin]
    lines = [f"module {chain.name} ({', '.join(['in', 'out'] + ties)});",
             f"  input {', '.join(['in'] + ties)};", "  output out;"]
    if len(chain.stages) > 1:
        lines.append("  wire " + ", ".join(chain.net(number) for number in range(1, len(chain.stages))) + ";")
    for number, stage in enumerate(chain.stages, 1):
        cell = facts[stage.cell]
        connections = []
        for pin in cell.inputs:
            connections.append(f".{pin}({chain.net(number - 1) if pin == stage.pin else tie_port(number, pin)})")
        for pin in cell.outputs:
            connections.append(f".{pin}({chain.net(number)})" if pin == stage.output else f".{pin}()")
        lines.append(f"  {stage.cell} s{number} ({', '.join(connections)});")
    return "\n".join(lines + ["endmodule"]) + "\n"


def spef(chain, units):
    """Each internal net as one node with its stated capacitance, joined to its pins by 0 ohm.

    OpenSTA counts a net's capacitance only where the network joins its driver to every load pin;
    a lone capacitor leaves the loads 'partially unannotated' and the capacitance out.
    """
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{chain.name}"', '*DATE ""', '*VENDOR "knit-corners"',
             '*PROGRAM "knit-corners paths"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS",
             f"*C_UNIT 1 {units['capacitance_name']}", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    for number, stage in enumerate(chain.stages[:-1], 1):
        driver = f"s{number}:{stage.output}"
        load = f"s{number + 1}:{chain.stages[number].pin}"
        lines += [f"*D_NET {chain.net(number)} {stage.net:.10g}", "*CONN", f"*I {driver} O", f"*I {load} I",
                  "*CAP", f"1 {driver} {stage.net:.10g}", "*RES", f"1 {driver} {load} 0", "*END", ""]
    return "\n".join(lines)


# OPENSTA

def sta_report(text, chain, edges):
    """Arrival, slew and load of each pin of the chain's path in an OpenSTA report, in order.

    Every line between the header rule and the data arrival time must be read; the pins and their
    edges must be exactly the chain's.
    """
    found = _WARNING.search(text)
    if found:
        line = text[found.start():].splitlines()[0]
        raise PathError(f"OpenSTA warned: {line}")
    if "No paths found" in text:
        raise PathError("OpenSTA found no path from in to out with these edges")
    lines = text.splitlines()
    try:
        first = next(k for k, line in enumerate(lines) if line.startswith("-----")) + 1
        last = next(k for k in range(first, len(lines)) if lines[k].strip().endswith("data arrival time"))
    except StopIteration:
        raise PathError("the OpenSTA report has no path section") from None
    pins = []
    for line in lines[first:last]:
        if not line.strip() or _OTHER_LINES.match(line):
            continue
        match = _PIN_LINE.match(line)
        if not match:
            raise PathError(f"cannot read the OpenSTA line {line.strip()!r}")
        pins.append({"pin": match["pin"], "edge": "rise" if match["edge"] == "^" else "fall",
                     "arrival": float(match["time"]), "slew": float(match["slew"]),
                     "cap": float(match["cap"]) if match["cap"] else None})
    wanted = [("in", edges[0])]
    for number, stage in enumerate(chain.stages, 1):
        wanted += [(f"s{number}/{stage.pin}", edges[number - 1]), (f"s{number}/{stage.output}", edges[number])]
    wanted.append(("out", edges[-1]))
    if [(pin["pin"], pin["edge"]) for pin in pins] != wanted:
        raise PathError("the OpenSTA path is not the chain's: " +
                        " ".join(f"{pin['pin']}{MARK[pin['edge']]}" for pin in pins))
    if any(pin["cap"] is None for pin in pins[2:-1:2]):
        raise PathError("the OpenSTA report gives no load at a stage output")
    return pins


def stage_points(pins, chain):
    """Input slew, load, delay and output slew of each stage, and the path delay, from sta_report."""
    stages = []
    for number in range(1, len(chain.stages) + 1):
        into, out = pins[2 * number - 1], pins[2 * number]
        stages.append({"slew": into["slew"], "load": out["cap"], "delay": out["arrival"] - into["arrival"],
                       "transition": out["slew"]})
    return stages, pins[-1]["arrival"]


def run_sta(script, folder, values):
    """One OpenSTA run of the path script; its output, or an error where it failed or warned."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, **{name: str(value) for name, value in values.items()}}
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(script).resolve())],
                              cwd=folder, env=environment, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise PathError("OpenSTA (sta) is not installed") from None
    output = done.stdout + done.stderr
    (folder / f"sta_{values['STEP']}.txt").write_text(output)
    if done.returncode != 0:
        raise PathError(f"OpenSTA failed with exit code {done.returncode}; output in {folder}")
    return output


# TABLES

def library_tables(library, cell, related, pin, sense, edge):
    """Delay and transition tables of one arc and output edge of a written library."""
    groups = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if len(groups) != 1:
        raise PathError(f"the library holds {cell} {len(groups)} times, not once")
    timings = [timing for out in groups[0].get_groups("pin") if text(out.args[0]) == pin
               for timing in out.get_groups("timing")
               if text(timing["related_pin"]) == related
               and text(timing.get("timing_type", "combinational")) == "combinational"
               and (sense is None or text(timing["timing_sense"]) == sense)]
    if len(timings) != 1:
        raise PathError(f"{cell} has {len(timings)} timing groups from {related} to {pin} of sense {sense}")
    found = {}
    for name in (f"cell_{edge}", f"{edge}_transition"):
        tables = timings[0].get_groups(name)
        if len(tables) != 1:
            raise PathError(f"{cell} {related} to {pin} has no {name} table")
        found[name] = table_arrays(tables[0], PathError, f"{cell} {related} to {pin} {name}")
    return found


def check_lookup(point, where):
    """OpenSTA's stage delay must be our own bilinear lookup of its table at OpenSTA's slew and load.

    The output slew is not held to it, because OpenSTA gives a pin the largest slew of every arc
    into it, the other sense group's among them.
    """
    own = point["lookup"]["delay"]
    if abs(point["delay"] - own) > abs(own) * TABLE_PERCENT / 100:
        raise PathError(f"{where}: OpenSTA's delay {point['delay']:.8g} is not the table's {own:.8g} at slew "
                        f"{point['slew']:.8g}, load {point['load']:.8g}")


def own_lookup(tables, edge, slew, load):
    return {name: grid.bilinear(*tables[name], slew, load) for name in (f"cell_{edge}", f"{edge}_transition")}


def expected_load(library, chain, number, edge):
    """A stage's load as OpenSTA must count it: the net's stated capacitance, the next pin's and the driver's own."""
    stage = chain.stages[number - 1]
    load = stage.net if stage.net is not None else chain.load
    if number < len(chain.stages):
        following = chain.stages[number]
        load += pin_capacitance(library, following.cell, following.pin, edge)
    return load + output_capacitance(library, stage.cell, stage.output, edge)


def pin_capacitance(library, cell, pin, edge):
    group = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    found = [entry for entry in group[0].get_groups("pin") if text(entry.args[0]) == pin] if len(group) == 1 else []
    if len(found) != 1:
        raise PathError(f"the library has no single pin {pin} of {cell}")
    value = found[0].get(f"{edge}_capacitance", found[0].get("capacitance"))
    if value is None:
        raise PathError(f"{cell} pin {pin} has no capacitance")
    return float(value)


def check_load(point, expected, where):
    if abs(point["load"] - expected) > expected * TABLE_PERCENT / 100:
        raise PathError(f"{where}: OpenSTA's load {point['load']:.8g} is not the stated net and pins' {expected:.8g}")


def output_capacitance(library, cell, pin, edge):
    """The output pin's own capacitance, which OpenSTA adds to the net it drives, or 0 where it has none."""
    group = next(group for group in library.get_groups("cell") if text(group.args[0]) == cell)
    found = next(out for out in group.get_groups("pin") if text(out.args[0]) == pin)
    value = found.get(f"{edge}_capacitance", found.get("capacitance"))
    return float(value) if value is not None else 0.0


# NGSPICE

def chain_deck(setup, chain, facts, arcs, ties, edge, points, window, divisor):
    """The chain's transistor netlists with the same ties and capacitors, driven by a straight ramp."""
    thresholds = setup.thresholds
    vdd = setup.vdd
    for kind in ("rise", "fall"):
        if thresholds[f"input_threshold_pct_{kind}"] != thresholds[f"output_threshold_pct_{kind}"]:
            raise PathError("the input and output thresholds differ, and a net is one stage's output and the "
                            "next one's input")
    unit, farad = setup.units["time"], setup.units["capacitance"]
    lower = thresholds["slew_lower_threshold_pct_rise"] / 100 * vdd
    upper = thresholds["slew_upper_threshold_pct_rise"] / 100 * vdd
    edges = path_edges(chain, arcs, edge)

    stages, nets, levels = [], [], {}
    for number, stage in enumerate(chain.stages, 1):
        cell = facts[stage.cell]
        nodes = []
        for port in cell.ports:
            if port == stage.pin:
                nodes.append(chain.net(number - 1))
            elif port in cell.inputs:
                nodes.append(tie_port(number, port))
                levels[tie_port(number, port)] = ties[number - 1][port]
            elif port == stage.output:
                nodes.append(chain.net(number))
            elif port in cell.outputs:
                nodes.append(f"s{number}_{port}")
            else:
                nodes.append(port)
        net_farad = (stage.net if stage.net is not None else chain.load) * farad
        stages.append({"instance": f"xs{number}", "nodes": nodes, "cell": stage.cell, "net": chain.net(number),
                       "net_farad": net_farad})
    for number in range(len(chain.stages) + 1):
        kind = edges[number]
        nets.append({"index": number, "name": chain.net(number), "edge": kind,
                     "threshold": thresholds[f"output_threshold_pct_{kind}"] / 100 * vdd,
                     "slew_points": (lower, upper) if kind == "rise" else (upper, lower)})

    ramp = setup.ramp(chain.transition)
    slowest_edge = max([ramp] + [setup.ramp(point["transition"]) for point in points["stages"]])
    fastest_edge = min([ramp] + [setup.ramp(point["transition"]) for point in points["stages"]])
    settle = START + ramp + window * (WINDOW_PATHS * points["path"] * unit + 4 * slowest_edge)
    runs = []
    for key, share in (("a", 1), ("b", 2)):
        step = fastest_edge / (divisor * share)
        runs.append({"key": key, "step": step, "settle": settle, "stop": settle + 2 * step})
    subcircuits = "\n".join(facts[name].subcircuit for name in dict.fromkeys(stage.cell for stage in chain.stages))
    deck_text = render("path.sp", **setup.deck_values(), cell=chain.name, edge=edge, subcircuit=subcircuits, ties=levels,
                       start_level=0 if edge == "rise" else vdd, end_level=vdd if edge == "rise" else 0,
                       start=START, ramp=ramp, stages=stages, nets=nets, runs=runs)
    expects = {f"{run['key']}_{suffix}{net['index']}": f"{net['name']} {net['edge']}, step {run['step']:.3g} s"
               for run in runs for net in nets for suffix in ("t", "w", "e")}
    return Deck(deck_text, setup.models, f"{chain.name} at {setup.corner.name}, input {edge}", expects,
                transients=len(runs), points=1, cell=chain.name), edges


def read_chain_run(setup, chain, edges, values, key):
    """Path delay, stage delays and output slews of one run, in library units; None where a net did not settle."""
    unit = setup.units["time"]
    derate = setup.thresholds["slew_derate_from_library"]
    vdd = setup.vdd
    for number, kind in enumerate(edges):
        level = values.get(f"{key}_e{number}")
        rail = vdd if kind == "rise" else 0.0
        if level is None or abs(level - rail) > SETTLE_SHARE * vdd:
            return None
        if values.get(f"{key}_t{number}") is None or values.get(f"{key}_w{number}") is None:
            return None
    times = [values[f"{key}_t{number}"] for number in range(len(edges))]
    stages = [{"delay": (times[number] - times[number - 1]) / unit,
               "transition": values[f"{key}_w{number}"] / unit / derate} for number in range(1, len(edges))]
    return {"path": (times[-1] - times[0]) / unit, "stages": stages}


def path_edges(chain, arcs, edge):
    edges = [edge]
    for arc in arcs:
        edges.append(edges[-1] if arc.timing_sense == "positive_unate" else FLIP[edges[-1]])
    return edges


def stage_arc(facts, stage):
    arcs = [arc for arc in cell_arcs(facts) if arc.related_pin == stage.pin and arc.pin == stage.output
            and arc.timing_type == "combinational"]
    if stage.sense:
        arcs = [arc for arc in arcs if arc.timing_sense == stage.sense]
    elif len(arcs) > 1:
        raise PathError(f"{stage.cell} {stage.pin} to {stage.output} has a group of each sense; the chain must "
                        f"name one")
    if len(arcs) != 1:
        raise PathError(f"{stage.cell} has no arc from {stage.pin} to {stage.output}" +
                        (f" of sense {stage.sense}" if stage.sense else ""))
    return arcs[0]


def error_percent(timed, simulated):
    if not simulated > 0:
        raise PathError(f"ngspice gives a path delay of {simulated:g}, which no error can be taken against")
    return (timed - simulated) / simulated * 100


def judge(error, bound=PATH_PERCENT):
    return abs(error) <= bound


# ONE LIBRARY

@dataclass
class Target:
    configuration: str
    corner: str
    library_path: Path
    netlist: str = None
    library: object = None
    setup: object = None
    facts: dict = field(default_factory=dict)
    cells: tuple = ()                  # the cells that its library holds


def targets(configurations, only=None):
    found = []
    for configuration in configurations:
        try:
            name, corners, dropped = read_configuration(configuration)
            netlist = configured_netlist(configuration)
        except StandInError as error:
            raise PathError(str(error)) from None
        if dropped:
            raise PathError(f"{configuration} names corners with no library ({', '.join(dropped)}), which the "
                            f"timed-path check cannot time")
        for corner, paths in corners.items():
            if only and corner != only:
                continue
            if len(paths) != 1:
                raise PathError(f"{configuration}: corner {corner} has {len(paths)} Liberty files, not the one "
                                f"merged library")
            library = read_liberty(paths[0], PathError)
            cells = tuple(text(cell.args[0]) for cell in library.get_groups("cell"))
            found.append(Target(name, corner, Path(paths[0]), netlist, library=library, cells=cells))
    if not found:
        raise PathError("no configured corner to time")
    return found


def timed_chains(target, chains, log=print):
    """(chains whose cells the target's library holds, names of the others); the others are logged, and
    none left fails."""
    timed, skipped = [], []
    for chain in chains:
        missing = sorted({stage.cell for stage in chain.stages} - set(target.cells))
        if not missing:
            timed.append(chain)
            continue
        skipped.append(chain.name)
        log(f"{target.configuration} {target.corner} {chain.name}: not timed, since the library holds no "
            f"{', '.join(missing)}")
    if not timed:
        raise PathError(f"the library of {target.configuration} at {target.corner} holds the cells of none of the "
                        f"chains")
    return timed, skipped


def check_target(runner, target, chains, script, out, log=print):
    """Every chain at both input edges on one library; a record of each path."""
    if target.library is None:
        target.library = read_liberty(target.library_path, PathError)
    target.setup = make_setup(parse_corner_name(target.corner), target.netlist)
    units = {"capacitance_name": _capacitance_name(target.setup.units["capacitance"])}
    cells = sorted({stage.cell for chain in chains for stage in chain.stages})
    target.facts = {cell: target.setup.facts(cell, target.netlist) for cell in cells}
    folder = Path(out) / target.configuration / target.corner

    paths = []
    for chain in chains:
        arcs = [stage_arc(target.facts[stage.cell], stage) for stage in chain.stages]
        chain_folder = folder / chain.name
        chain_folder.mkdir(parents=True, exist_ok=True)
        (chain_folder / "chain.v").write_text(verilog(chain, target.facts))
        (chain_folder / "chain.spef").write_text(spef(chain, units))
        for edge in ("rise", "fall"):
            paths.append({"chain": chain, "arcs": arcs, "edge": edge, "edges": path_edges(chain, arcs, edge),
                          "folder": chain_folder / edge})

    # FIRST TIMING, WITH THE FIRST STATE OF EACH ARC
    for path in paths:
        path["ties"] = [dict(arc.states[0].values) for arc in path["arcs"]]
    _time_all(runner, target, paths, script, "points")

    # TIES BY DIRECT RUNS AT OPENSTA'S POINTS
    choose_ties(runner, target, paths)

    # TIMING WITH THE CHOSEN TIES, AND ITS SDF FILE READ BACK
    _time_all(runner, target, paths, script, "timed")
    _time_all(runner, target, paths, script, "sdf")

    # TABLE LOOKUP
    for path in paths:
        for number, (stage, arc) in enumerate(zip(path["chain"].stages, path["arcs"]), 1):
            point = path["timed"]["stages"][number - 1]
            tables = library_tables(target.library, stage.cell, stage.pin, stage.output,
                                    arc.timing_sense if arc.sense_group else None, path["edges"][number])
            own = own_lookup(tables, path["edges"][number], point["slew"], point["load"])
            point["lookup"] = {"delay": own[f"cell_{path['edges'][number]}"],
                               "transition": own[f"{path['edges'][number]}_transition"]}
            where = f"{target.corner} {path['chain'].name} stage {number}"
            check_lookup(point, where)
            check_load(point, expected_load(target.library, path["chain"], number, path["edges"][number]), where)

    # NGSPICE
    simulate_chains(runner, target, paths)

    records = []
    unit = target.setup.units["time"]
    for path in paths:
        chain, timed, simulated = path["chain"], path["timed"], path["simulated"]
        error = error_percent(timed["path"], simulated["path"])
        stages = []
        for number, (stage, point, direct) in enumerate(zip(chain.stages, timed["stages"], simulated["stages"]), 1):
            stages.append({"stage": number, "cell": stage.cell, "arc": f"{stage.pin} to {stage.output}",
                           "edge": path["edges"][number], "ties": path["ties"][number - 1],
                           "slew": point["slew"], "load": point["load"],
                           "sta_delay": point["delay"], "spice_delay": direct["delay"],
                           "delay_apart_ps": (point["delay"] - direct["delay"]) * unit / 1e-12,
                           "table_delay": point["lookup"]["delay"],
                           "sta_transition": point["transition"], "spice_transition": direct["transition"],
                           "transition_apart_ps": (point["transition"] - direct["transition"]) * unit / 1e-12,
                           "table_transition": point["lookup"]["transition"],
                           "state_delays": path["state_delays"].get(number, {})})
        sdf_apart = abs(path["sdf"]["path"] - timed["path"]) * unit / 1e-12
        record = {"configuration": target.configuration, "corner": target.corner, "chain": chain.name,
                  "edge": path["edge"], "sta_path": timed["path"], "spice_path": simulated["path"],
                  "error_percent": error, "passed": judge(error), "sdf_path": path["sdf"]["path"],
                  "sdf_apart_ps": sdf_apart, "sdf_passed": sdf_apart <= SDF_PS,
                  "step_proof_percent": simulated["step_percent"], "stages": stages}
        records.append(record)
        worst = max(stages, key=lambda entry: abs(entry["delay_apart_ps"]))
        log(f"{target.configuration} {target.corner} {chain.name} input {path['edge']}: OpenSTA "
            f"{timed['path'] * unit / 1e-12:.1f} ps, ngspice {simulated['path'] * unit / 1e-12:.1f} ps, "
            f"{error:+.2f}% ({'pass' if record['passed'] else 'FAIL'}); SDF {sdf_apart:.4f} ps apart; farthest stage "
            f"{worst['stage']} ({worst['cell'].removeprefix(target.setup.kit.cell_prefix)}) {worst['delay_apart_ps']:+.1f} ps")
    return records


def _capacitance_name(farad):
    names = {1e-12: "PF", 1e-15: "FF"}
    for value, name in names.items():
        if abs(farad - value) <= value * 1e-9:
            return name
    raise PathError(f"no SPEF unit for a capacitance unit of {farad:g} F")


def _time_all(runner, target, paths, script, step):
    def one(path):
        chain = path["chain"]
        folder = path["folder"]
        cases = " ".join(f"{tie_port(number, pin)} {level}" for number, ties in enumerate(path["ties"], 1)
                         for pin, level in ties.items())
        disable = " ".join(f"s{number} {pin} {stage.output}" for number, (stage, ties)
                           in enumerate(zip(chain.stages, path["ties"]), 1) for pin in ties)
        values = {"LIBERTY": target.library_path.resolve(), "NETLIST": (folder.parent / "chain.v").resolve(),
                  "TOP": chain.name, "SPEF": (folder.parent / "chain.spef").resolve(), "SDF_IN": "",
                  "SDF_OUT": "", "CASES": cases, "DISABLE": disable, "TRANSITION": f"{chain.transition:.10g}",
                  "LOAD": f"{chain.load:.10g}", "FROM_EDGE": path["edge"], "TO_EDGE": path["edges"][-1],
                  "STEP": step}
        if step == "timed":
            values["SDF_OUT"] = (folder / "chain.sdf").resolve()
        if step == "sdf":
            values["SDF_IN"] = (folder / "chain.sdf").resolve()
        try:
            pins = sta_report(run_sta(script, folder, values), chain, path["edges"])
        except PathError as error:
            raise PathError(f"{target.configuration} {target.corner} {chain.name} input {path['edge']}, "
                            f"{step}: {error}") from None
        stages, delay = stage_points(pins, chain)
        if not delay > 0:
            raise PathError(f"{target.corner} {chain.name}: OpenSTA gives a path delay of {delay:g}")
        path[step] = {"stages": stages, "path": delay}

    with ThreadPoolExecutor(runner.workers) as pool:
        list(pool.map(one, paths))


def choose_ties(runner, target, paths):
    """Each stage's side inputs at the state whose delay sets its table at that stage's point."""
    setup = target.setup
    jobs = {}
    for k, path in enumerate(paths):
        for number, (stage, arc) in enumerate(zip(path["chain"].stages, path["arcs"]), 1):
            if len(arc.states) == 1:
                continue
            point = path["points"]["stages"][number - 1]
            edge = path["edges"][number]
            offset = output_capacitance(target.library, stage.cell, stage.output, edge)
            jobs[(k, number)] = [Job(target.facts[stage.cell], arc, state, [(point["slew"], point["load"])],
                                     load_offset=offset, edges=(edge,)) for state in arc.states]
    run_jobs(setup, runner, [job for group in jobs.values() for job in group])
    for k, path in enumerate(paths):
        path["state_delays"] = {}
        for number, arc in enumerate(path["arcs"], 1):
            if (k, number) not in jobs:
                continue
            group = jobs[(k, number)]
            name = f"cell_{path['edges'][number]}"
            delays = [next(iter(job.results.values()))[name] for job in group]
            path["ties"][number - 1] = pick_state([job.state for job in group], delays)
            path["state_delays"][number] = {job.state.when(job.cell.inputs): delay for job, delay in zip(group, delays)}


def pick_state(states, delays):
    """Side-input levels of the slowest state; the first wins a tie."""
    if len(states) != len(delays):
        raise PathError(f"{len(delays)} delays for {len(states)} states")
    return dict(states[slowest(delays)].values)


def simulate_chains(runner, target, paths):
    """Each path's transistor-level run, the step halved until it moves the path by at most 0.5%."""
    setup = target.setup
    pending = list(paths)
    divisors = {id(path): float(STEP_DIVISOR) for path in paths}
    windows = {id(path): 1 for path in paths}
    for _ in range(STEP_PROOF_ROUNDS + WINDOW_DOUBLINGS + 1):
        if not pending:
            return
        decks = []
        for path in pending:
            facts = target.facts
            deck, _ = chain_deck(setup, path["chain"], facts, path["arcs"], path["ties"], path["edge"],
                                 path["timed"], windows[id(path)], divisors[id(path)])
            decks.append(deck)
        results = runner.run_many(decks)
        again = []
        for path, deck, result in zip(pending, decks, results):
            coarse = read_chain_run(setup, path["chain"], path["edges"], result.values, "a")
            fine = read_chain_run(setup, path["chain"], path["edges"], result.values, "b")
            if coarse is None or fine is None:
                if windows[id(path)] >= 2 ** WINDOW_DOUBLINGS:
                    raise PathError(f"{deck.label}: a net did not cross or settle after {WINDOW_DOUBLINGS} "
                                    f"doublings of the window; deck and output kept in "
                                    f"{runner.keep(result.key, deck, result.output)}")
                windows[id(path)] *= 2
                again.append(path)
                continue
            moved = abs(coarse["path"] - fine["path"]) / fine["path"] * 100
            if moved > STEP_PROOF_PERCENT:
                if divisors[id(path)] >= STEP_DIVISOR * 2 ** STEP_PROOF_ROUNDS:
                    raise PathError(f"{deck.label}: halving the step still moves the path by {moved:.3f}% "
                                    f"after {STEP_PROOF_ROUNDS} halvings")
                divisors[id(path)] *= 2
                again.append(path)
                continue
            path["simulated"] = {**fine, "step_percent": moved}
        pending = again
    if pending:
        raise PathError(f"{len(pending)} chain runs neither settled nor proved their step")


# WHOLE CHECK

def _commit():
    """The checked-out commit, which the record names; None outside a git checkout."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=False)
    return done.stdout.strip() if done.returncode == 0 else None


def run(runner, configurations, chains_path, script, out, record, log=print, only=None):
    """The check over every configured library; returns whether every path and SDF file passed."""
    chains = read_chains(chains_path)
    records, not_timed = [], {}
    for target in targets(configurations, only):
        timed, skipped = timed_chains(target, chains, log)
        if skipped:
            not_timed[f"{target.configuration} {target.corner}"] = skipped
        try:
            records += check_target(runner, target, timed, script, out, log)
        except (SimulationError, FunctionError) as error:
            raise PathError(f"{target.configuration} {target.corner}: {error}") from None
    failed = [entry for entry in records if not entry["passed"]]
    unread = [entry for entry in records if not entry["sdf_passed"]]
    passed = not failed and not unread
    Path(record).parent.mkdir(parents=True, exist_ok=True)
    run_facts = {"date": datetime.date.today().isoformat(), "commit": _commit(),
                 "configurations": [str(path) for path in configurations], "chains": str(chains_path)}
    Path(record).write_text(json.dumps({"passed": passed, "bound_percent": PATH_PERCENT, "run": run_facts,
                                        "not_timed": not_timed, "paths": records}, indent=1) + "\n")
    worst = max(records, key=lambda entry: abs(entry["error_percent"]))
    log(f"timed-path check: {'pass' if passed else 'FAIL'}, {len(records)} paths, worst {worst['corner']} "
        f"{worst['chain']} input {worst['edge']} {worst['error_percent']:+.2f}% (at most {PATH_PERCENT:g}%)"
        + (f"; {len(failed)} past the bound" if failed else "")
        + (f"; {len(unread)} SDF files read back more than {SDF_PS:g} ps apart" if unread else "")
        + f"; record in {record}")
    return passed
