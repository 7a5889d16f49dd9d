import json
import os
import re
import subprocess
from pathlib import Path

from . import read_liberty, text
from .. import kit
from ..corner import parse_corner_name
from .paths import PathError, targets

_YOSYS_WARNING = re.compile(r"^Warning:.*$", re.M)
_STA_WARNING = re.compile(r"^(?:Warning|Error)\b.*$", re.M)
_ARRIVAL = re.compile(r"^\s*(?P<time>-?\d+\.\d+)\s+data arrival time\s*$", re.M)
_ENDPOINTS = re.compile(r"^Startpoint: (?P<start>\S+).*?^Endpoint: (?P<end>\S+)", re.M | re.S)


class MappingError(RuntimeError):
    pass


def library_cells(path):
    library = read_liberty(path, MappingError)
    return {text(group.args[0]) for group in library.get_groups("cell")}


def cell_counts(path, top):
    """Cells of the mapped top module by type, from Yosys's `stat -json`."""
    try:
        data = json.loads(Path(path).read_text())
        counts = data["modules"][f"\\{top}"]["num_cells_by_type"]
    except OSError as error:
        raise MappingError(f"cannot read Yosys's cell counts {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MappingError(f"Yosys's cell counts {path} are garbled: {error}") from None
    if not isinstance(counts, dict) or not all(isinstance(value, int) and value > 0 for value in counts.values()):
        raise MappingError(f"Yosys's cell counts {path} are garbled")
    return counts


def judge_cells(counts, cells, complex_cells):
    """What is wrong with a mapped netlist's cells against the library's: a list of faults, empty if none.

    complex_cells: the kit's cells of the design's four complex functions, of which one at least must be used.
    """
    faults = [] if counts else ["the mapped netlist holds no cell"]
    foreign = sorted(name for name in counts if name not in cells)
    if foreign:
        faults.append("cells that the library lacks: " + ", ".join(f"{name} ({counts[name]})" for name in foreign))
    if not any(name in counts for name in complex_cells):
        faults.append("none of " + ", ".join(complex_cells) + " is used")
    return faults


def yosys_faults(output):
    """Yosys's own warnings; ABC's notes, which Yosys prints with an 'ABC:' prefix, are not among them."""
    return _YOSYS_WARNING.findall(output)


def worst_path(output):
    """Start, end and arrival of OpenSTA's worst path, or an error where it warned or timed nothing."""
    warned = _STA_WARNING.search(output)
    if warned:
        raise MappingError(f"OpenSTA warned: {warned.group(0)}")
    arrival = _ARRIVAL.search(output)
    ends = _ENDPOINTS.search(output)
    if not arrival or not ends:
        raise MappingError("the OpenSTA report has no timed path")
    return {"start": ends["start"], "end": ends["end"], "arrival": float(arrival["time"])}


def _run(command, folder, values, log_name):
    environment = {**os.environ, **{name: str(value) for name, value in values.items()}}
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise MappingError(f"{command[0]} is not installed") from None
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    return done.returncode, output


def _yosys(script, folder, values, log_name, library):
    code, output = _run(["yosys", "-c", str(Path(script).resolve())], folder, values, log_name)
    if code != 0:
        last = [line for line in output.splitlines() if line.startswith("ERROR")]
        raise MappingError(f"Yosys failed on {library}: {last[-1] if last else f'exit code {code}'}; "
                           f"log in {folder / log_name}")
    warnings = yosys_faults(output)
    if warnings:
        raise MappingError(f"Yosys warned on {library}: {warnings[0]}")
    return output


def prove_equivalent(design, top, library, netlist, script, folder):
    """The mapped netlist against the RTL by Yosys's equiv_simple, which must prove every output."""
    values = {"DESIGN": Path(design).resolve(), "TOP": top, "LIBERTY": Path(library).resolve(),
              "NETLIST": Path(netlist).resolve()}
    output = _yosys(script, folder, values, "equiv.txt", library)
    if "Equivalence successfully proven!" not in output:
        raise MappingError(f"Yosys did not prove the mapped netlist equivalent; log in {folder / 'equiv.txt'}")


def map_library(library, design, top, scripts, folder, own):
    """Cell counts, faults and OpenSTA's worst path of the design mapped onto one library of kit own."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = library_cells(library)
    missing = [name for name in (own.buffer, own.nand2, own.inverter) if name not in cells]
    if missing:
        raise MappingError(f"{library} lacks {', '.join(missing)}, without which ABC cannot map")
    netlist = folder / "mapped.v"
    values = {"DESIGN": Path(design).resolve(), "TOP": top, "LIBERTY": Path(library).resolve(),
              "CELLS": (folder / "cells.json").resolve(), "NETLIST": netlist.resolve()}
    _yosys(scripts["map"], folder, values, "yosys.txt", library)
    prove_equivalent(design, top, library, netlist, scripts["equiv"], folder)
    counts = cell_counts(folder / "cells.json", top)
    faults = judge_cells(counts, cells, own.mapping_cells)
    code, output = _run(["sta", "-no_init", "-no_splash", "-exit", str(Path(scripts["sta"]).resolve())], folder,
                        {"LIBERTY": values["LIBERTY"], "NETLIST": values["NETLIST"], "TOP": top}, "sta.txt")
    if code != 0:
        raise MappingError(f"OpenSTA failed on the mapped netlist with exit code {code}; log in {folder / 'sta.txt'}")
    return {"counts": counts, "faults": faults, "worst": worst_path(output)}


def run(configurations, design, top, scripts, out, record, log=print):
    results = []
    try:
        found = targets(configurations)
    except PathError as error:
        raise MappingError(str(error)) from None
    for target in found:
        folder = Path(out) / target.configuration / target.corner
        own = kit.get(parse_corner_name(target.corner).kit)
        result = map_library(target.library_path, design, top, scripts, folder, own)
        results.append({"configuration": target.configuration, "corner": target.corner,
                        "library": str(target.library_path), **result})
        counts = ", ".join(f"{name.removeprefix(own.cell_prefix)} {count}"
                           for name, count in sorted(result["counts"].items()))
        worst = result["worst"]
        log(f"{target.configuration} {target.corner}: {counts}; equivalent to the RTL; worst path "
            f"{worst['start']} to {worst['end']} {worst['arrival']:g}" +
            ("".join(f"; FAIL: {fault}" for fault in result["faults"])))
    passed = not any(result["faults"] for result in results)
    Path(record).parent.mkdir(parents=True, exist_ok=True)
    Path(record).write_text(json.dumps({"passed": passed, "libraries": results}, indent=1) + "\n")
    log(f"mapping check: {'pass' if passed else 'FAIL'}, {len(results)} libraries; record in {record}")
    return passed
