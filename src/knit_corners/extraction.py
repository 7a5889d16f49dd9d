"""Magic-extracted netlists put in the kit netlist's port order, and their devices and parasitics counted."""
import re
from pathlib import Path

from . import kit


class ExtractionError(RuntimeError):
    pass


def _subckt(lines, cell):
    """Index of the .subckt line, its ports, its parameters and the index after its continuation lines."""
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            end = index + 1
            while end < len(lines) and lines[end].startswith("+"):
                words += lines[end][1:].split()
                end += 1
            ports = [word for word in words[2:] if "=" not in word]
            parameters = [word for word in words[2:] if "=" in word]
            return index, ports, parameters, end
    raise ExtractionError(f"{cell}: the netlist has no .subckt {cell}")


def reorder_ports(text, cell, order):
    """The netlist with its .subckt line in the given port order; another set of ports fails by name."""
    lines = text.splitlines()
    start, ports, parameters, end = _subckt(lines, cell)
    missing = [port for port in order if port not in ports]
    extra = [port for port in ports if port not in order]
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if missing or extra or repeated:
        problems = [f"{kind} {' '.join(names)}" for kind, names in
                    (("missing", missing), ("extra", extra), ("repeated", repeated)) if names]
        raise ExtractionError(f"{cell}: the extracted ports differ from the kit netlist's: {'; '.join(problems)}")
    lines[start:end] = [" ".join([".subckt", cell, *order, *parameters])]
    return "\n".join(lines) + "\n"


def fix_ports(path, netlist=None):
    """Rewrites an extracted CELL.spice in the kit's port order."""
    path = Path(path)
    cell = path.stem
    _, order = kit.get(kit.DEFAULT).cell_subcircuit(cell, netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None
    path.write_text(reorder_ports(text, cell, order))
    return order


_CAPACITOR = re.compile(r"^C\S*\s+\S+\s+\S+\s+(?P<value>[\d.eE+-]+)(?P<unit>[afpnu]?)", re.I)
_UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def summary(text):
    """Device count, capacitor count and total capacitance in farad of one subcircuit's text."""
    devices, capacitors, total = 0, 0, 0.0
    for line in text.splitlines():
        if line[:1].upper() == "X":
            devices += 1
        match = _CAPACITOR.match(line)
        if match:
            capacitors += 1
            total += float(match["value"]) * _UNITS[match["unit"].lower()]
    return devices, capacitors, total
