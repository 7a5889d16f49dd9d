import json
from dataclasses import dataclass
from pathlib import Path

from . import read_liberty, text
from .. import leakage
from ..cells import FunctionError, input_states, parse_when, when_string
from ..corner import parse_corner_name
from ..leakage import LeakageError
from ..liberty.header import units
from ..setup import make_setup

PERCENT = 5.0
FLOOR = 20e-12          # A, so the power floor is this times the supply


@dataclass
class Group:
    cell: str
    when: str
    levels: dict
    value: float            # W, from the library
    simulated: float = None

    def bound(self, vdd):
        return max(abs(self.simulated) * PERCENT / 100, FLOOR * vdd)

    def error_percent(self):
        return (self.value - self.simulated) / self.simulated * 100

    def share(self, vdd):
        """Difference over the bound; above 1 is a miss."""
        return abs(self.value - self.simulated) / self.bound(vdd)

    def relative(self):
        """Difference over the leak deck's figure, whatever the bound."""
        return abs(self.value - self.simulated) / abs(self.simulated)


def floor_summary(groups, vdd):
    """What the floor leaves unjudged among one corner's groups (design review R46).

    A group whose leak deck figure is below the floor (20 pA times the supply) passes at any value
    from none to twice its own; below 20 times the floor, the floor is wider than 5%.
    """
    floor = FLOOR * vdd
    if not groups:
        raise LeakageError("no leakage_power group to summarise")
    return {"groups": len(groups), "floor_watt": floor,
            "below_floor": sum(abs(group.simulated) < floor for group in groups),
            "floor_binds": sum(abs(group.simulated) * PERCENT / 100 < floor for group in groups),
            "largest": max(groups, key=lambda group: group.relative())}


def read_library(path):
    """Corner, supply and leakage groups of every cell of one written Liberty file."""
    path = Path(path)
    library = read_liberty(path, LeakageError)
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise LeakageError(f"{path} has {len(conditions)} operating_conditions groups, not one")
    corner = parse_corner_name(text(conditions[0].args[0]))
    for name, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if library.get(name) is None or abs(float(library[name]) - value) > 1e-9:
            raise LeakageError(f"{path}: {name} is {library.get(name)}, but the corner is {corner.name}")
    scale = units(library)["power"]
    cells = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        inputs = [text(pin.args[0]) for pin in cell.get_groups("pin") if text(pin["direction"]) == "input"]
        groups = []
        for group in cell.get_groups("leakage_power"):
            if group.get("when") is None or group.get("value") is None:
                raise LeakageError(f"{path}: {name} has a leakage_power group without when or value")
            when = text(group["when"])
            try:
                levels = parse_when(when, inputs)
            except FunctionError as error:
                raise LeakageError(f"{path}: {name}: {error}") from None
            groups.append(Group(name, when, levels, float(group["value"]) * scale))
        _check_states(path, name, inputs, groups)
        cells[name] = groups
    if not cells:
        raise LeakageError(f"{path} holds no cell")
    return corner, cells


def _check_states(path, cell, inputs, groups):
    found = [when_string(group.levels) for group in groups]
    wanted = [when_string(levels) for levels in input_states(inputs)]
    duplicated = sorted({when for when in found if found.count(when) > 1})
    missing = [when for when in wanted if when not in found]
    if duplicated or missing:
        raise LeakageError(f"{path}: {cell} leakage_power groups must give every input state once; "
                           f"missing {', '.join(missing) or 'none'}, repeated {', '.join(duplicated) or 'none'}")


def libraries(paths):
    """Liberty files of the arguments: a char.json names the files that char wrote beside it."""
    found = []
    for path in map(Path, paths):
        if path.suffix == ".json":
            try:
                written = json.loads(path.read_text())["written"]
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise LeakageError(f"cannot read the written cells from {path}: {error}") from None
            if not written:
                raise LeakageError(f"{path} names no written cell")
            found += [path.parent / f"{cell}.lib" for cell in written]
        else:
            found.append(path)
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise LeakageError(f"missing Liberty files: {', '.join(missing)}")
    return found


def simulate(runner, libraries, netlist=None):
    """The figure of every group of (corner, cells) pairs by char's method in runs of its own, one cell a
    task, side by side."""
    setups, order = {}, []
    for corner, cells in libraries:
        if corner not in setups:
            setups[corner] = make_setup(corner, netlist)
        setup = setups[corner]
        for name, groups in cells.items():
            facts = setup.facts(name, netlist)
            if set(facts.inputs) != set(groups[0].levels):
                raise LeakageError(f"{name}: the library's inputs differ from the netlist's "
                                   f"({', '.join(facts.inputs)})")
            order.append((setup, facts, groups))

    def solved(item):
        setup, facts, groups = item
        # its own title keeps these runs apart from char's in the cache
        return leakage.solve(setup, runner, facts, [group.levels for group in groups], title="leakage check",
                             parallel=False)

    for (figures, unsolved), (setup, facts, groups) in zip(runner.executor.map(solved, order), order):
        if unsolved:
            when, reason = next(iter(unsolved.items()))
            raise LeakageError(f"{setup.corner.name} {facts.name}: the check found no solution for {when}: {reason}")
        for group, figure in zip(groups, figures):
            group.simulated = figure.power


def check(runner, paths, netlist=None, log=print):
    """Every leakage_power group of the files against the leak deck; returns the misses."""
    read = [(path, *read_library(path)) for path in libraries(paths)]
    simulate(runner, [(corner, cells) for _, corner, cells in read], netlist)
    misses, checked = [], 0
    for path, corner, cells in read:
        for name, groups in cells.items():
            worst = max(groups, key=lambda group: group.share(corner.vdd))
            log(f"{corner.name} {name}: {len(groups)} states, nearest the bound {worst.when} at "
                f"{worst.error_percent():+.3f}% ({worst.share(corner.vdd):.3f} of {PERCENT:g}% or "
                f"{FLOOR * 1e12:g} pA)")
            for group in groups:
                checked += 1
                if group.share(corner.vdd) > 1:
                    misses.append((corner, path, group))
    by_corner = {}
    for _, corner, cells in read:
        by_corner.setdefault(corner.name, (corner, []))[1].extend(group for groups in cells.values() for group in groups)
    for corner, groups in by_corner.values():
        found = floor_summary(groups, corner.vdd)
        largest = found["largest"]
        log(f"{corner.name}: {found['below_floor']} of {found['groups']} groups leak less than the floor of "
            f"{found['floor_watt'] * 1e12:.3g} pW ({FLOOR * 1e12:g} pA times {corner.vdd:g} V), which passes them "
            f"at any value from none to twice their own; the floor is wider than {PERCENT:g}% for "
            f"{found['floor_binds']}; the largest relative difference is {largest.error_percent():+.3f}% "
            f"({largest.cell} {largest.when})")
    for corner, path, group in misses:
        log(f"MISS {corner.name} {group.cell} {group.when}: library {group.value:.4e} W, leak deck "
            f"{group.simulated:.4e} W, {group.error_percent():+.1f}% ({path})")
    if misses:
        log(f"leakage check: FAIL, {len(misses)} of {checked} leakage_power groups past {PERCENT:g}% or "
            f"{FLOOR * 1e12:g} pA")
    else:
        log(f"leakage check: pass, {checked} leakage_power groups within {PERCENT:g}% or {FLOOR * 1e12:g} pA")
    return misses
