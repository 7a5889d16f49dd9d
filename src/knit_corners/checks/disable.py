import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import read_liberty, table_arrays, text
from .. import capacitance, grid, tristate
from ..characterize import cell_arcs, own_capacitance_index
from ..corner import parse_corner_name
from ..delay import Job, combine_states, drive_estimates, prove_disable_step, run_jobs
from ..pending import PendingError, group_rows, pending_cells, read_rows
from ..setup import make_setup
from ..spice import Deck, render
from .standin import OFF_GRID_SHARE, StandInError, configured_netlist, library_units, read_configuration

PERCENT = grid.SPEC_PERCENT
PICOSECONDS = grid.SPEC_PS
# Both decks run one definition on the same models, so they differ by solver noise only; a swap of
# the two edges or a factor of 2 lies far outside this
INDEPENDENT_PERCENT = 2.0
INDEPENDENT_HALVINGS = 40    # the window halved far below a femtosecond
INDEPENDENT_STEP = 1e-12     # s; the largest step at any slew
EDGE_NAMES = {"cell_rise": "0 to Z", "cell_fall": "1 to Z"}


class DisableCheckError(RuntimeError):
    pass


@dataclass
class DisableTable:
    cell: str
    corner: str
    related: str
    pin: str
    name: str                # cell_rise or cell_fall
    slews: list
    loads: list
    values: list
    points: list = field(default_factory=list)     # (slew, load, origin)


# INPUTS

def configured_cells(configuration):
    try:
        own = tomllib.loads(Path(configuration).read_text())
        return list(own["library"]["cells"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DisableCheckError(f"cannot read the cells of {configuration}: {error}") from None


def disable_tables(path, library, cell, corner, arcs, named=()):
    """Both tables of every disable arc of one cell in one library; a missing or garbled one fails.

    named holds the arcs whose group a pending row leaves out: such a group must be absent, and is skipped.
    """
    found = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if len(found) != 1:
        raise DisableCheckError(f"{path}: {cell} is {'missing' if not found else 'there more than once'}")
    tables = []
    for arc in arcs:
        pins = [pin for pin in found[0].get_groups("pin") if text(pin.args[0]) == arc.pin]
        groups = [timing for pin in pins for timing in pin.get_groups("timing")
                  if text(timing["related_pin"]) == arc.related_pin
                  and text(timing["timing_type"]) == "three_state_disable"]
        if arc in named:
            if groups:
                raise DisableCheckError(f"{path}: a pending row leaves out {cell}'s three_state_disable group from "
                                        f"{arc.related_pin} to {arc.pin}, but the library holds it; drop the row "
                                        f"if the group now passes")
            continue
        if len(groups) != 1:
            raise DisableCheckError(f"{path}: {cell} has {len(groups)} three_state_disable groups from "
                                    f"{arc.related_pin} to {arc.pin}, not one, and no pending row leaves it out")
        for name in EDGE_NAMES:
            table = groups[0].get_groups(name)
            if len(table) != 1:
                raise DisableCheckError(f"{path}: {cell} {arc.label} has no {name} table")
            slews, loads, values = table_arrays(table[0], DisableCheckError, f"{path}: {cell} {arc.label} {name}")
            tables.append(DisableTable(cell, corner, arc.related_pin, arc.pin, name, slews, loads, values))
    return tables


def own_points(slews, loads):
    """Three slews that no table used, each at the first and the last load."""
    chosen = [((slews[-2] + slews[-1]) / 2, "middle of the last interval"),
              (slews[0] + OFF_GRID_SHARE * (slews[1] - slews[0]), "inside the first interval")]
    middle = (len(slews) - 1) // 2
    chosen.append((slews[middle] + OFF_GRID_SHARE * (slews[middle + 1] - slews[middle]), "inside a middle interval"))
    return [(slew, load, f"{origin}, {place} load") for slew, origin in chosen
            for load, place in ((loads[0], "first"), (loads[-1], "last"))]


# SIMULATION

def simulate(runner, setup, facts, arcs, tables, offset):
    """Every point of the tables by the char deck, each edge from its own state."""
    points = sorted({(slew, load) for table in tables for slew, load, _ in table.points})
    jobs = [Job(facts, arc, state, points, load_offset=offset[arc.pin]) for arc in arcs for state in arc.states]
    drive_estimates(setup, runner, jobs)
    # the step proven at the check's own points, apart from the one that char proved
    prove_disable_step(setup, runner, jobs, points)
    run_jobs(setup, runner, jobs)
    for job in jobs:
        for found in job.ambiguous.values():
            raise DisableCheckError(f"{setup.corner.name} {facts.name}: the direct run is ambiguous, "
                                    f"{tristate.describe(found)}")
    found = {}
    for arc in arcs:
        combined = combine_states([job for job in jobs if job.arc is arc], points)
        for name in EDGE_NAMES:
            found[(arc.related_pin, arc.pin, name)] = combined.get(name, {})
    return found


def independent_window(setup, slew):
    """Start of the related pin's ramp and end of the measured window, in seconds."""
    start = 20e-12
    return start, start + setup.ramp(slew) + tristate.HORIZON


def independent_deck(setup, facts, arc, state, slew, load_farad, smallest_farad):
    """The disable delay of one state by a deck of its own: the whole model library, its own measurement.

    smallest_farad, the first load of the library's own Z index, sets the charge level.
    """
    # Liberty's own reading, apart from the char deck's: a positive_unate disable acts on the
    # related pin's rise, and cell_rise is 0 to Z
    related_edge = "rise" if arc.timing_sense == "positive_unate" else "fall"
    name = "cell_fall" if state.positive else "cell_rise"
    vdd = setup.vdd
    ramp = setup.ramp(slew)
    start, stop = independent_window(setup, slew)
    low, high = (0.0, vdd) if related_edge == "rise" else (vdd, 0.0)
    library, files = setup.kit.whole_library(setup.corner.process)
    deck_text = render("disable_independent.sp", cell=facts.name, related=arc.related_pin, output=arc.pin,
                   corner=setup.corner.name, library=library, supplies=setup.supplies(),
                   subcircuit=facts.subcircuit, temp=setup.corner.temp, vdd=vdd, levels=state.values,
                   low=low, high=high, start=start, ramp=ramp, ports=facts.ports, load_farad=load_farad,
                   hold=tristate.HOLD_SHARE * vdd, level=tristate.charge_level(vdd, smallest_farad),
                   threshold=setup.thresholds[f"input_threshold_pct_{related_edge}"] / 100 * vdd,
                   related_edge=related_edge, step=min(ramp / 50, INDEPENDENT_STEP), stop=stop,
                   halvings=INDEPENDENT_HALVINGS)
    expects = {"before": f"hold current before the edge, {EDGE_NAMES[name]}",
               "moment": f"the bisection's end, {EDGE_NAMES[name]} at slew {slew:g}",
               "delay": f"disable delay, {EDGE_NAMES[name]} at slew {slew:g}"}
    return Deck(deck_text, [*files, *setup.models], f"{facts.name} {arc.label} independent deck with "
                f"{state.when(facts.inputs)}", expects, transients=1, cell=facts.name), name


def independent_point(runner, setup, facts, arc, slew, load, offset, smallest, time_unit):
    """Both edges of an arc at one point by the independent deck, in the library's time unit."""
    found = {}
    for state in arc.states:
        deck, name = independent_deck(setup, facts, arc, state, slew, (load - offset) * setup.units["capacitance"],
                                      smallest * setup.units["capacitance"])
        values = runner.require(deck)
        if (values["before"] > 0) != state.positive:
            raise DisableCheckError(f"{deck.label}: the hold current before the edge is {values['before']:g} A, "
                                    f"so Z is not driven to {'1' if state.positive else '0'}")
        # a bisection that ends at either end of the window never bracketed the level
        start, stop = independent_window(setup, slew)
        if not start * (1 + 1e-5) < values["moment"] < stop * (1 - 1e-5):
            raise DisableCheckError(f"{deck.label}: the charge still to come never crossed its level inside the "
                                    f"window ({start:g} s to {stop:g} s), the bisection ended at {values['moment']:g} s")
        found[name] = values["delay"] / time_unit
    return found


# JUDGING

def judge_table(table, values, time_unit, log):
    """One table's interpolated values against the direct runs at its points, and its spread over loads."""
    rows, misses = [], 0
    for slew, load, origin in table.points:
        if (slew, load) not in values:
            raise DisableCheckError(f"{table.corner} {table.cell} {table.name}: no state gives a value at slew "
                                    f"{slew:g}, load {load:g}")
        interpolated = grid.bilinear(table.slews, table.loads, table.values, slew, load)
        share = grid.miss_ratio(values[(slew, load)], interpolated, PERCENT, PICOSECONDS, time_unit)
        rows.append({"slew": slew, "load": load, "origin": origin, "table": interpolated,
                     "simulated": values[(slew, load)], "ratio": round(share, 4)})
        if share > 1:
            misses += 1
            log(f"MISS {table.corner} {table.cell} {table.related}-{table.pin} {EDGE_NAMES[table.name]} at slew "
                f"{slew:g}, load {load:g} ({origin}): table {interpolated:g}, ngspice {values[(slew, load)]:g}, "
                f"{share:.2f} times {PERCENT:g}% or {PICOSECONDS:g} ps")
    spread, _ = tristate.load_spread(table.values, time_unit)
    if spread > tristate.LOAD_SPREAD_PS:
        misses += 1
        log(f"MISS {table.corner} {table.cell} {EDGE_NAMES[table.name]}: the table's loads of one slew lie "
            f"{spread:.3f} ps apart, past {tristate.LOAD_SPREAD_PS:g} ps")
    record = {"cell": table.cell, "arc": f"{table.related}-{table.pin}", "table": table.name,
              "edge": EDGE_NAMES[table.name], "load_spread_ps": round(spread, 4), "points": rows}
    return record, misses


def judge_independent(corner, cell, slew, load, direct, independent, log):
    """The char deck against the independent deck at one point, edge by edge, within 2%."""
    rows, misses = [], 0
    for name in EDGE_NAMES:
        if name not in direct or name not in independent:
            raise DisableCheckError(f"{corner} {cell}: no {EDGE_NAMES[name]} figure from "
                                    f"{'the char deck' if name not in direct else 'the independent deck'}")
        ours, other = direct[name], independent[name]
        apart = abs(other - ours) / abs(ours) * 100 if ours else math.inf
        passed = apart <= INDEPENDENT_PERCENT
        rows.append({"table": name, "edge": EDGE_NAMES[name], "slew": slew, "load": load, "char_deck": ours,
                     "independent": other, "apart_percent": round(apart, 3), "passed": passed})
        log(f"{corner} {cell} {EDGE_NAMES[name]} at slew {slew:g}, load {load:g}: char deck {ours:g}, independent "
            f"deck {other:g}, {apart:.2f}% apart" + ("" if passed else f"; MISS, past {INDEPENDENT_PERCENT:g}%"))
        misses += not passed
    return rows, misses


# CHECK

def judge_corner(runner, corner, cells, libraries, netlist, log, rows=()):
    """One corner's disable tables against direct runs; returns its record and its misses.

    A group that a knit:left_out row names is skipped, and must be absent from the library.
    """
    setup = make_setup(parse_corner_name(corner), netlist)
    try:
        time_unit, _ = library_units(libraries)
    except StandInError as error:
        raise DisableCheckError(f"{corner}: {error}") from None
    kind = "extracted" if netlist else "kit"
    record, misses = {"tables": [], "independent": [], "left_out": [], "misses": []}, 0

    def judged(line):
        # the judges' lines, each miss's also kept: make grid gives it as the reason that it drops the corner
        if line.startswith("MISS ") or "; MISS, " in line:
            record["misses"].append(line)
        log(line)
    for cell in cells:
        facts = setup.facts(cell, netlist)
        arcs = [arc for arc in cell_arcs(facts) if arc.timing_type == "three_state_disable"]
        if not arcs:
            continue
        holding = [(path, library) for path, library in libraries
                   if any(text(group.args[0]) == cell for group in library.get_groups("cell"))]
        if len(holding) != 1:
            raise DisableCheckError(f"{corner}: {cell} is in {len(holding)} of the corner's libraries, not one")
        named = [arc for arc in arcs if group_rows(rows, kind, cell, corner, arc)]
        tables = disable_tables(*holding[0], cell, corner, arcs, named)
        for arc in named:
            (key, reason), *_ = group_rows(rows, kind, cell, corner, arc)
            record["left_out"].append({"cell": cell, "arc": f"{arc.related_pin}-{arc.pin}", "row": key})
            log(f"{corner}: {cell} {arc.label} is left out under {key}, so it was not judged: {reason}")
        arcs = [arc for arc in arcs if arc not in named]
        if not arcs:
            continue
        for table in tables:
            table.points = own_points(table.slews, table.loads)
        # Z's own capacitance from this corner's own run, never from the file under test, and the
        # index rebuilt on it as char does, since its first load sets the charge level
        outputs = capacitance.measure_outputs(setup, runner, facts)
        own_capacitance_index(facts, outputs)
        offset = {arc.pin: outputs[arc.pin]["capacitance"] for arc in arcs}
        direct = simulate(runner, setup, facts, arcs, tables, offset)
        for table in tables:
            found, table_misses = judge_table(table, direct[(table.related, table.pin, table.name)], time_unit, judged)
            record["tables"].append(found)
            misses += table_misses
        # the largest slew, where the two edges lie farthest apart, at the first load
        slew, load, _ = tables[0].points[0]
        for arc in arcs:
            smallest = next(table.loads[0] for table in tables if table.related == arc.related_pin)
            independent = independent_point(runner, setup, facts, arc, slew, load, offset[arc.pin], smallest,
                                            time_unit)
            ours = {name: direct[(arc.related_pin, arc.pin, name)][(slew, load)] for name in EDGE_NAMES
                    if (slew, load) in direct[(arc.related_pin, arc.pin, name)]}
            rows, independent_misses = judge_independent(corner, cell, slew, load, ours, independent, judged)
            record["independent"] += rows
            misses += independent_misses
    if not record["tables"] and not record["left_out"]:
        raise DisableCheckError(f"{corner}: no configured cell has a disable arc, so nothing was judged")
    if not record["tables"]:
        record["worst_ratio"] = None
        log(f"{corner}: every disable group is left out under a pending row, so no table was judged")
        return record, misses
    worst = max(row["ratio"] for table in record["tables"] for row in table["points"])
    record["worst_ratio"] = worst
    log(f"{corner}: {len(record['tables'])} disable tables at "
        f"{sum(len(table['points']) for table in record['tables'])} points, worst {worst:.3f} of {PERCENT:g}% or "
        f"{PICOSECONDS:g} ps")
    return record, misses


def check(runner, configuration, pending, log=print, only=None):
    """Every configured corner's disable tables, or the one named by only; a corner without a library is logged."""
    name, corners, dropped = read_configuration(configuration)
    if only is not None:
        if only not in corners:
            raise DisableCheckError(f"{configuration} names no library at corner {only}")
        corners = {only: corners[only]}
    for corner in dropped:
        log(f"{corner}: the configuration names no library here, so nothing was run")
    try:
        rows = read_rows(pending)
    except PendingError as error:
        raise DisableCheckError(str(error)) from None
    netlist = configured_netlist(configuration)
    cells = configured_cells(configuration)
    results = {"configuration": name, "corners": {}, "dropped_corners": dropped}
    misses = 0
    for corner, paths in corners.items():
        libraries = [(path, read_liberty(path, DisableCheckError)) for path in paths]
        left_out = pending_cells(rows, [name], corner, cells)
        for cell in left_out:
            log(f"{corner}: {cell} is left out of the library under a pending row, so it was not judged")
        record, corner_misses = judge_corner(runner, corner, [cell for cell in cells if cell not in left_out],
                                             libraries, netlist, log, rows)
        results["corners"][corner] = record
        misses += corner_misses
    results["passed"] = misses == 0
    return results


def run(runner, configurations, pending, record, log=print, only=None):
    """The check over each configuration, and its record; returns whether every one passed."""
    found = {}
    for configuration in configurations:
        try:
            found[str(configuration)] = check(runner, configuration, pending, log, only)
        except StandInError as error:
            raise DisableCheckError(str(error)) from None
    passed = all(result["passed"] for result in found.values())
    Path(record).parent.mkdir(parents=True, exist_ok=True)
    Path(record).write_text(json.dumps({"passed": passed, "configurations": found}, indent=1) + "\n")
    log(f"disable check: {'pass' if passed else 'FAIL'}, {len(found)} configurations; record in {record}")
    return passed
