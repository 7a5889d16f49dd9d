import fnmatch
import glob
import json
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import read_liberty, table_arrays, text
from .. import capacitance, grid, kit
from ..characterize import cell_arcs, own_capacitance_index
from ..corner import CornerError, parse_corner_name
from ..delay import Job, combine_states, drive_estimates, run_jobs
from ..liberty.header import HeaderError, parse_header, units
from ..pending import PendingError, read_rows, report_digest
from ..setup import make_setup

PERCENT = grid.SPEC_PERCENT
PICOSECONDS = grid.SPEC_PS
# signoff's figure is ngspice too, so the same deck with the same load agrees to its solver noise
SIGNOFF_AGREEMENT_PERCENT = 1.0
OFF_GRID_SHARE = 1 / 3          # how far into an interval the off-grid points lie, in both axes

_ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<related>[^/-]+)-(?P<pin>[^/~]+)"
                   r"(?:~(?P<sense>pos|neg))?/(?P<edge>rise|fall)(?:/between)?$")
_POINT = re.compile(r"the table gives (?P<table>[-\d.e+]+) ps at slew (?P<slew>[\d.e+]+) ps \(.*?\), "
                    r"load (?P<load>[\d.e+]+) fF")
TABLE_NAMES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
               ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
SENSES = {"pos": "positive_unate", "neg": "negative_unate"}


class StandInError(RuntimeError):
    pass


# INPUTS

@dataclass
class Item:
    key: str                 # NAME:arcs:ITEM, as a pending row names it
    name: str
    cell: str
    corner: str
    table: str               # Liberty table name
    related: str
    pin: str
    sense: str               # positive_unate, negative_unate or None
    slew: float              # library units
    load: float
    signoff: float           # signoff's slowest ngspice figure, library time unit


@dataclass
class Table:
    cell: str
    corner: str
    related: str
    pin: str
    sense: str
    timing_type: str
    name: str
    slews: list
    loads: list
    values: list
    items: list = field(default_factory=list)
    points: list = field(default_factory=list)     # (slew, load, origin)


def read_configuration(path):
    """Name, corners with their library files, and corners with no lib, of a configuration and its include.

    A corner with no lib key is one that the configuration drops, as the grid's does for a corner
    with no library (it stands in the pending list as present); a lib that matches no file fails.
    """
    path = Path(path)
    try:
        own = tomllib.loads(path.read_text())
        included = tomllib.loads(Path(own["include"]).read_text()) if "include" in own else {}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandInError(f"cannot read the configuration {path}: {error}") from None
    name = own.get("name", path.stem)
    limits = {corner["name"]: corner for corner in included.get("corner", [])}
    corners, dropped = {}, []
    for corner in own.get("corner", []):
        if "lib" not in corner:
            dropped.append(corner["name"])
            continue
        libraries = [found for pattern in corner.get("lib", []) for found in sorted(glob.glob(pattern))]
        if not libraries:
            raise StandInError(f"{path}: corner {corner['name']} has no Liberty file ({corner.get('lib')})")
        try:
            parsed = parse_corner_name(corner["name"])
        except CornerError as error:
            raise StandInError(f"{path}: {error}") from None
        stated = limits.get(corner["name"], corner)
        for key, value in (("vdd", parsed.vdd), ("temp", parsed.temp), ("process", parsed.process)):
            if key in stated and stated[key] != value:
                raise StandInError(f"{path}: corner {corner['name']} states {key} {stated[key]}, not {value}")
        corners[corner["name"]] = libraries
    if not corners:
        raise StandInError(f"{path} names no corner with a library")
    return name, corners, dropped


def configured_netlist(path):
    """The configuration's extracted netlists, as a path naming the cell as {cell}, or None for the kit's."""
    try:
        own = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandInError(f"cannot read the configuration {path}: {error}") from None
    return own.get("library", {}).get("extracted")


def tool_rows(pending, name):
    """The 'tool:' rows of the pending list on arcs items of this configuration."""
    try:
        rows = read_rows(pending)
    except PendingError as error:
        raise StandInError(str(error)) from None
    found = []
    for key, reason in rows:
        parts = key.split(":", 2)
        if len(parts) == 3 and parts[1] == "arcs" and fnmatch.fnmatchcase(name, parts[0]):
            if not reason.startswith("tool:"):
                raise StandInError(f"{key} covers an arcs item without a 'tool:' reason")
            found.append(key)
    return found


def read_items(report, name, rows, time_scale, load_scale):
    """Every arcs item of the report under one of the rows, and the rows that match none."""
    try:
        data = json.loads(Path(report).read_text())
        items = data["checks"]["arcs"]["items"]
    except OSError as error:
        raise StandInError(f"cannot read signoff's report {report}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise StandInError(f"signoff's report {report} has no arcs items ({error})") from None
    found, unmatched = [], []
    for row in rows:
        row_items = [item for item in items if fnmatch.fnmatchcase(f"{name}:arcs:{item.get('name', '')}", row)]
        if not row_items:
            unmatched.append(row)
        found += [item for item in row_items if item not in found]
    return [_item(item, name, time_scale, load_scale) for item in found], unmatched


def _item(item, name, time_scale, load_scale):
    match = _ITEM.match(item["name"])
    point = _POINT.search(item.get("text", ""))
    figures = item.get("ngspice_ps")
    if not match or not point or not isinstance(figures, list) or not figures \
            or not all(isinstance(value, (int, float)) for value in figures):
        raise StandInError(f"cannot read the arcs item {item.get('name')!r} of signoff's report")
    return Item(f"{name}:arcs:{item['name']}", item["name"], match["cell"], match["corner"],
                TABLE_NAMES[(match["kind"], match["edge"])], match["related"], match["pin"],
                SENSES.get(match["sense"]), float(point["slew"]) * 1e-12 / time_scale,
                float(point["load"]) * 1e-15 / load_scale, max(figures) * 1e-12 / time_scale)


def find_table(libraries, item):
    """The table of an item in the corner's libraries, with its timing group's facts."""
    for path, library in libraries:
        for cell in library.get_groups("cell"):
            if text(cell.args[0]) != item.cell:
                continue
            pins = [pin for pin in cell.get_groups("pin") if text(pin.args[0]) == item.pin]
            timings = [timing for pin in pins for timing in pin.get_groups("timing")
                       if text(timing["related_pin"]) == item.related
                       and text(timing["timing_type"]) != "three_state_disable"
                       and (item.sense is None or text(timing["timing_sense"]) == item.sense)]
            if len(timings) != 1:
                raise StandInError(f"{path}: {item.cell} has {len(timings)} timing groups for {item.name}, not one")
            tables = timings[0].get_groups(item.table)
            if len(tables) != 1:
                raise StandInError(f"{path}: {item.cell} has no {item.table} table for {item.name}")
            slews, loads, values = table_arrays(tables[0], StandInError,
                                                f"{path}: {item.cell} {item.table} of {item.name}")
            sense = text(timings[0]["timing_sense"]) if item.sense else None
            return Table(item.cell, item.corner, item.related, item.pin, sense, text(timings[0]["timing_type"]),
                         item.table, slews, loads, values)
    raise StandInError(f"{item.cell} is not in the library of {item.corner}")


def tables_under_rows(libraries, name, rows, corner):
    """Every delay and slew table of one corner's libraries whose item name a row matches.

    An item is named CELL/CORNER/KIND/RELATED-PIN/EDGE, with ~pos or ~neg after the pin where
    the pin has two timing groups for one related pin, as in signoff's report. The disable
    group has no delay or slew item of its own (the disable check judges it), but it counts.
    """
    suffixes = {sense: suffix for suffix, sense in SENSES.items()}
    wanted = []
    for _, library in libraries:
        for cell in library.get_groups("cell"):
            cell_name = text(cell.args[0])
            for pin in cell.get_groups("pin"):
                pin_name = text(pin.args[0])
                timings = pin.get_groups("timing")
                for timing in timings:
                    if text(timing["timing_type"]) == "three_state_disable":
                        continue
                    related = text(timing["related_pin"])
                    sense = text(timing["timing_sense"])
                    # signoff counts the disable group too, so TE_B's enable items read TE_B-Z~neg
                    both = sum(text(other["related_pin"]) == related for other in timings) > 1
                    arc = f"{related}-{pin_name}" + (f"~{suffixes[sense]}" if both else "")
                    for (kind, edge), table_name in TABLE_NAMES.items():
                        item = f"{cell_name}/{corner}/{kind}/{arc}/{edge}"
                        if timing.get_groups(table_name) and \
                                any(fnmatch.fnmatchcase(f"{name}:arcs:{item}", row) for row in rows):
                            wanted.append(Item(f"{name}:arcs:{item}", item, cell_name, corner, table_name, related,
                                               pin_name, sense if both else None, None, None, None))
    if not wanted:
        raise StandInError(f"no table of corner {corner} lies under the rows {', '.join(rows)}")
    return [find_table(libraries, item) for item in wanted]


# POINTS

def own_points(slews, loads):
    """Points that no table used: the last interval's middle, and off the grid in the first and a middle interval."""
    if len(slews) < 2 or len(loads) < 2:
        raise StandInError("a table needs two points in each index")
    last = ((slews[-2] + slews[-1]) / 2, (loads[-2] + loads[-1]) / 2, "middle of the last interval")
    found = [last]
    for i, j, origin in ((0, 0, "inside the first interval"),
                         ((len(slews) - 1) // 2, (len(loads) - 1) // 2, "inside a middle interval")):
        found.append((slews[i] + OFF_GRID_SHARE * (slews[i + 1] - slews[i]),
                      loads[j] + OFF_GRID_SHARE * (loads[j + 1] - loads[j]), origin))
    return found


def ratio(simulated, table_value, time_unit):
    """Difference over 5% or 2 ps, whichever is larger; above 1 is a miss."""
    return grid.miss_ratio(simulated, table_value, PERCENT, PICOSECONDS, time_unit)


# SIMULATION

def _arc(facts, table):
    sense = table.sense
    found = [arc for arc in cell_arcs(facts) if arc.related_pin == table.related and arc.pin == table.pin
             and arc.timing_type == table.timing_type and (sense is None or arc.timing_sense == sense)]
    if len(found) != 1:
        raise StandInError(f"{table.cell}: {len(found)} arcs of the netlist fit {table.related} to {table.pin} "
                           f"{table.timing_type} {sense or ''}")
    return found[0]


def second_item(tables, offsets):
    """(table, item) of signoff's item of least load on a combinational arc into a pin with its own capacitance.

    Our enable run holds Z at the far rail until TE_B moves, and signoff's starts it in its own
    way, so an enable item cannot show the load convention alone: at six tt grid corners
    signoff's enable figure lay 1.8% to 17% from our enable run at the bare index (design review R49).
    """
    loaded = [(item.load, item.name, table, item) for table in tables
              if offsets[id(table)] and table.timing_type == "combinational" for item in table.items]
    return min(loaded, key=lambda entry: entry[:2])[2:] if loaded else None


def simulate(runner, corner, tables, log, netlist=None):
    """Every side state of each table's arc at its points, with the project's load convention.

    Returns the largest value of each table at each of its points, keyed by (id(table),
    convention), and the (table, item) of second_item(), which is also run with the bare index as
    the load, as signoff's re-simulation takes it.
    """
    setup = make_setup(parse_corner_name(corner), netlist)
    facts, own = {}, {}
    for table in tables:
        if table.cell not in facts:
            facts[table.cell] = setup.facts(table.cell, netlist)
            # the pin's own capacitance from this corner's own run, never from the file under test
            own[table.cell] = capacitance.measure_outputs(setup, runner, facts[table.cell])
            own_capacitance_index(facts[table.cell], own[table.cell])
            for pin, found in own[table.cell].items():
                log(f"{corner} {table.cell} {pin}: own capacitance {found['capacitance']:g} from its run here")
    offsets = {id(table): own[table.cell].get(table.pin, {}).get("capacitance", 0.0) for table in tables}
    second = second_item(tables, offsets)

    groups = {}
    for table in tables:
        key = (table.cell, table.related, table.pin, table.sense, table.timing_type)
        group = groups.setdefault(key, {"tables": [], "ours": set(), "bare": set()})
        group["tables"].append(table)
        group["ours"].update((slew, load) for slew, load, _ in table.points)
        if second and second[0] is table:
            group["bare"].add((second[1].slew, second[1].load))
    runs = []
    for key, group in groups.items():
        table = group["tables"][0]
        cell = facts[table.cell]
        arc = _arc(cell, table)
        for convention, offset in (("ours", offsets[id(table)]), ("bare", 0.0)):
            if group[convention]:
                jobs = [Job(cell, arc, state, sorted(group[convention]), load_offset=offset) for state in arc.states]
                runs.append((key, convention, jobs))
    every = [job for _, _, jobs in runs for job in jobs]
    drive_estimates(setup, runner, every)
    run_jobs(setup, runner, every)

    found = {}
    for key, convention, jobs in runs:
        points = jobs[0].points
        combined = combine_states(jobs, points)
        for table in groups[key]["tables"]:
            values = combined.get(table.name, {})
            missing = [point for point in points if point not in values]
            if missing:
                raise StandInError(f"{corner} {table.cell} {table.name}: no state gives a value at slew "
                                   f"{missing[0][0]:g}, load {missing[0][1]:g}")
            found[(id(table), convention)] = values
    return found, second


def second_simulation(second, simulated, corner, log, time_unit, load_unit):
    """At signoff's item of least load, the bare index must give signoff's figure and ours must not.

    Where the kit ships the corner, its own table is read at the same point and both runs are set
    against it: its values follow the bare index, though its index holds the pin's capacitance
    (design review R91).
    """
    if second is None:
        log(f"{corner}: no combinational table under a 'tool:' row has a pin capacitance in its index, so the "
            f"bare-index comparison with signoff's figure was not run")
        return {"passed": None, "reason": "no combinational table under a 'tool:' row has a pin capacitance in its "
                                          "index"}
    table, item = second
    bare = simulated[(id(table), "bare")][(item.slew, item.load)]
    ours = simulated[(id(table), "ours")][(item.slew, item.load)]
    bare_apart = abs(bare - item.signoff) / abs(item.signoff) * 100
    ours_apart = abs(ours - item.signoff) / abs(item.signoff) * 100
    passed = bare_apart <= SIGNOFF_AGREEMENT_PERCENT < ours_apart
    log(f"{corner} {item.name}: signoff {item.signoff:g}, the bare index {bare:g} ({bare_apart:.2f}% apart), "
        f"the index less the pin's capacitance {ours:g} ({ours_apart:.2f}% apart)"
        + ("" if passed else f"; MISS, the bare index must agree within {SIGNOFF_AGREEMENT_PERCENT:g}% "
                             f"and ours must not"))
    return {"item": item.name, "signoff": item.signoff, "bare_index": bare, "ours": ours,
            "bare_apart_percent": round(bare_apart, 3), "ours_apart_percent": round(ours_apart, 3),
            "kit": kit_comparison(corner, table, item, bare, ours, time_unit, load_unit, log), "passed": passed}


# THE KIT'S OWN TABLE

def shipped_library(corner):
    """The kit's Liberty file of exactly this corner, or None where the kit does not ship it."""
    wanted = parse_corner_name(corner)
    try:
        shipped = kit.get(wanted.kit).shipped_libraries()
    except kit.KitError as error:
        raise StandInError(str(error)) from None
    return next((entry.path for entry in shipped if entry.corner == wanted), None)


def kit_value(path, table, item, time_unit, load_unit):
    """The kit's own table of the item's arc, read at the item's slew and load, in the library's time unit."""
    try:
        shipped = parse_header(kit.header_text(path))
        kit_time, kit_load = units(shipped)["time"], units(shipped)["capacitance"]
        library = parse_liberty("library (shipped) {\n" + kit.cell_text(path, item.cell) + "\n}\n")
    except kit.KitError as error:
        raise StandInError(str(error)) from None
    except HeaderError as error:
        raise StandInError(f"{path}: {error}") from None
    except Exception as error:      # the parser raises its own kinds for every syntax fault
        raise StandInError(f"cannot parse {item.cell} in {path}: {error}") from None
    own = find_table([(path, library)], Item(item.key, item.name, item.cell, item.corner, table.name, table.related,
                                             table.pin, table.sense, None, None, None))
    slew, load = item.slew * time_unit / kit_time, item.load * load_unit / kit_load
    return grid.bilinear(own.slews, own.loads, own.values, slew, load) * kit_time / time_unit


def kit_comparison(corner, table, item, bare, ours, time_unit, load_unit, log):
    """Both runs at the item's point against the kit's table there, signed, where the kit ships the corner."""
    path = shipped_library(corner)
    if path is None:
        log(f"{corner}: the kit does not ship this corner, so its table was not read")
        return {"shipped": False}
    value = kit_value(path, table, item, time_unit, load_unit)
    if not value:
        raise StandInError(f"{path}: {item.cell} {table.name} of {item.name} gives {value!r} at slew {item.slew:g}, "
                           f"load {item.load:g}")
    found = {"shipped": True, "library": Path(path).name, "table": value,
             "bare_index_percent": round((bare - value) / value * 100, 3),
             "ours_percent": round((ours - value) / value * 100, 3)}
    log(f"{corner} {item.name}: the kit's table gives {value:g} there, the bare index "
        f"{found['bare_index_percent']:+.2f}% and ours {found['ours_percent']:+.2f}% from it")
    return found


# CHECK

def library_units(libraries):
    """The time and capacitance units that every (path, library) pair shares."""
    scales = set()
    for path, library in libraries:
        try:
            found = units(library)
        except HeaderError as error:
            raise StandInError(f"{path}: {error}") from None
        scales.add((found["time"], found["capacitance"]))
    if len(scales) != 1:
        raise StandInError("the libraries of the configuration use different units")
    return next(iter(scales))


def check(runner, configuration, pending, report, log=print):
    """Each table under a 'tool:' arcs row, at signoff's points and at points no table used."""
    name, corners, dropped = read_configuration(configuration)
    for corner in dropped:
        log(f"{corner}: the configuration names no library here, so nothing was run")
    rows = tool_rows(pending, name)
    if not rows:
        raise StandInError(f"{pending} holds no 'tool:' row on arcs items of {name}; nothing stands in")
    libraries = {corner: [(path, read_liberty(path, StandInError)) for path in paths] for corner, paths in corners.items()}
    time_unit, load_unit = library_units([pair for read in libraries.values() for pair in read])
    items, unmatched = read_items(report, name, rows, time_unit, load_unit)
    if unmatched:
        raise StandInError(f"the 'tool:' row {unmatched[0]} matches no arcs item of {report}")

    tables = {}
    for item in items:
        if item.corner not in libraries:
            raise StandInError(f"{item.name} is at a corner that {configuration} does not list")
        table = find_table(libraries[item.corner], item)
        key = (table.cell, table.corner, table.related, table.pin, table.sense, table.timing_type, table.name)
        table = tables.setdefault(key, table)
        table.items.append(item)
    # a row must find items at every configured corner that it names, so that an unread corner fails
    for row in rows:
        named = row.split(":", 2)[2].split("/")
        for corner in corners:
            if len(named) > 1 and fnmatch.fnmatchcase(corner, named[1]) \
                    and not any(fnmatch.fnmatchcase(item.key, row) for item in items if item.corner == corner):
                raise StandInError(f"the 'tool:' row {row} covers no item of corner {corner} in {report}")
    for table in tables.values():
        table.points = [(item.slew, item.load, f"signoff's {item.name}") for item in table.items]
        table.points += own_points(table.slews, table.loads)

    results = {"configuration": name, "report": str(report), "report_sha256": report_digest(report), "rows": rows,
               "corners": {}, "dropped_corners": dropped, "tables": []}
    misses = 0
    for corner in corners:
        own = [table for table in tables.values() if table.corner == corner]
        if not own:
            log(f"{corner}: no 'tool:' row names a table here, so nothing was run")
            results["corners"][corner] = {"tables": 0}
            continue
        found, tables_out, corner_misses = judge_corner(runner, corner, own, time_unit, load_unit, log,
                                                        netlist=configured_netlist(configuration))
        results["corners"][corner] = found
        results["tables"] += tables_out
        misses += corner_misses
    results["passed"] = misses == 0
    return results


def judge_corner(runner, corner, own, time_unit, load_unit, log, second=True, netlist=None):
    """One corner's tables at their points; returns its figures, its tables' rows and its misses."""
    simulated, chosen = simulate(runner, corner, own, log, netlist)
    worst, misses, tables_out = None, 0, []
    for table in own:
        ours = simulated[(id(table), "ours")]
        rows_out = []
        for slew, load, origin in table.points:
            value = grid.bilinear(table.slews, table.loads, table.values, slew, load)
            share = ratio(ours[(slew, load)], value, time_unit)
            rows_out.append({"slew": slew, "load": load, "origin": origin, "table": value,
                             "simulated": ours[(slew, load)], "ratio": round(share, 4)})
            worst = share if worst is None else max(worst, share)
            if share > 1:
                misses += 1
                log(f"MISS {corner} {table.cell} {table.related}-{table.pin} {table.name} at slew {slew:g}, "
                    f"load {load:g} ({origin}): table {value:g}, ngspice {ours[(slew, load)]:g}, "
                    f"{share:.2f} times {PERCENT:g}% or {PICOSECONDS:g} ps")
        tables_out.append({"cell": table.cell, "corner": corner, "arc": f"{table.related}-{table.pin}",
                           "sense": table.sense, "timing_type": table.timing_type, "table": table.name,
                           "points": rows_out})
    log(f"{corner}: {len(own)} tables, {sum(len(table.points) for table in own)} points, worst "
        f"{worst:.3f} of {PERCENT:g}% or {PICOSECONDS:g} ps")
    found = {"tables": len(own), "worst_ratio": round(worst, 4)}
    if second:
        found["second_simulation"] = second_simulation(chosen, simulated, corner, log, time_unit, load_unit)
        if found["second_simulation"]["passed"] is False:
            misses += 1
    return found, tables_out, misses


def own_points_check(runner, configuration, pending, corner, log=print):
    """One corner's tables under the 'tool:' rows at their own points only, found from the library.

    This reads no signoff report, so it runs where none exists yet, as in a fault's copy. It
    judges no point of signoff's and runs no bare-index comparison, and writes no record, so
    the pending list's gate never takes it for the whole check. Returns whether it passed.
    """
    name, corners, _ = read_configuration(configuration)
    if corner not in corners:
        raise StandInError(f"{configuration} does not list corner {corner}")
    rows = tool_rows(pending, name)
    if not rows:
        raise StandInError(f"{pending} holds no 'tool:' row on arcs items of {name}; nothing stands in")
    libraries = [(path, read_liberty(path, StandInError)) for path in corners[corner]]
    time_unit, load_unit = library_units(libraries)
    tables = tables_under_rows(libraries, name, rows, corner)
    for table in tables:
        table.points = own_points(table.slews, table.loads)
    log(f"{corner}: signoff's points and the bare-index comparison need signoff's report and were not run")
    _, _, misses = judge_corner(runner, corner, tables, time_unit, load_unit, log, second=False,
                                netlist=configured_netlist(configuration))
    log(f"stand-in table check at own points: {'pass' if not misses else 'FAIL'}, {misses} misses in "
        f"{len(tables)} tables of {corner} under {len(rows)} 'tool:' rows")
    return not misses


def run(runner, configuration, pending, report, record, log=print):
    """The check and its record, which the pending list's gate reads; returns whether it passed."""
    results = check(runner, configuration, pending, report, log)
    Path(record).parent.mkdir(parents=True, exist_ok=True)
    Path(record).write_text(json.dumps(results, indent=1) + "\n")
    log(f"stand-in table check: {'pass' if results['passed'] else 'FAIL'}, "
        f"{sum(len(table['points']) for table in results['tables'])} points in {len(results['tables'])} tables "
        f"under {len(results['rows'])} 'tool:' rows; record in {record}")
    return results["passed"]
