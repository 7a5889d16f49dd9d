import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .corner import Corner, CornerError

LIBRARY = "sky130_fd_sc_hd"
BUFFER = f"{LIBRARY}__buf_1"        # ABC maps onto no library without these two (design review R54)
NAND2 = f"{LIBRARY}__nand2_1"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"no sky130A under PDK_ROOT ({root})")
    return path


# MODELS

def model_files(process, root=None):
    """Model files from libs.tech/combined that one process of the 1.8 V devices needs."""
    root = Path(root) if root else pdk_root()
    continuous = root / "libs.tech" / "combined" / "continuous"
    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / "parameters_res_nom.spice",
        continuous / "parameters_cap_nom.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
    ]
    for path in files:
        if not path.is_file():
            raise KitError(f"model file {path} is missing")
    return files


# These are the .param lines of the .lib section that the continuous files expect
MODEL_PARAMETERS = {
    "MC_MM_SWITCH": 0,
    "MC_PR_SWITCH": 0,
    "corner_factor": 1,
    "process_mc_factor": 1,
    "mismatch_factor": 1,
}


# CELLS

def cell_netlist_file(root=None):
    root = Path(root) if root else pdk_root()
    return root / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"


def cell_subcircuit(cell, netlist=None):
    """Text of one .subckt and its port order; a netlist path may name the cell as {cell}."""
    netlist = Path(str(netlist).format(cell=cell)) if netlist else cell_netlist_file()
    if not netlist.is_file():
        raise KitError(f"the netlist {netlist} of {cell} is missing")
    lines = []
    ports = None
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            ports = words[2:]
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n", ports
    raise KitError(f"cell {cell} is not in {netlist}")


def cell_area(cell, root=None):
    root = Path(root) if root else pdk_root()
    lef = root / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    inside = False
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            return round(float(words[1]) * float(words[3]), 6)
        elif inside and words[:2] == ["END", cell]:
            break
    raise KitError(f"cell {cell} has no SIZE in {lef}")


# SHIPPED LIBERTY

@dataclass(frozen=True)
class ShippedCorner:
    path: Path
    corner: Corner


def shipped_libraries(library=LIBRARY, root=None):
    root = Path(root) if root else pdk_root()
    folder = root / "libs.ref" / library / "lib"
    found = []
    for path in sorted(folder.glob(f"{library}__*.lib")):
        name = path.stem.split("__", 1)[1]
        try:
            from .corner import parse_corner_name
            corner = parse_corner_name(name)
        except CornerError:
            # ccsnoise variants and other suffixes carry the same tables
            continue
        found.append(ShippedCorner(path, corner))
    if not found:
        raise KitError(f"no Liberty files in {folder}")
    return found


def nearest_shipped(corner, shipped, same_process=False):
    """Shipped corner nearest in voltage, then temperature; the same process wins a tie."""
    candidates = [entry for entry in shipped if not same_process or entry.corner.process == corner.process]
    if not candidates:
        raise KitError(f"no shipped corner of process {corner.process}")

    def distance(entry):
        return (round(abs(entry.corner.vdd - corner.vdd), 6),
                abs(entry.corner.temp - corner.temp),
                entry.corner.process != corner.process)

    return min(candidates, key=distance)


def header_text(path):
    """Library text up to the first cell group."""
    text = Path(path).read_text()
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    if not match:
        raise KitError(f"{path} has no cell group")
    return text[:match.start()]


def cell_text(path, cell):
    """Text of one cell group of a shipped library, found by matching braces."""
    text = Path(path).read_text()
    match = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text, re.M)
    if not match:
        raise KitError(f"cell {cell} is not in {path}")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise KitError(f"cell {cell} in {path} is not closed")


# PROCESS STATISTICS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PROCESS_LINE = re.compile(r"^\.param\s+(?P<name>\w+)\s*=\s*\{(?P<nominal>[^}]*)\}\s*\+\s*"
                           r"process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*(?P<term>.+?)\s*$", re.I)
_NOMINAL = re.compile(rf"^\s*(?P<base>{NUMBER})\s*\+\s*corner_factor\s*\*\s*(?P<shift>{NUMBER})\s*$")
_SPREAD = rf"\(\s*0\s*,\s*(?P<spread>{NUMBER})\s*,\s*(?P<sigmas>{NUMBER})\s*\)"
_TERMS = {
    "absolute": re.compile(rf"^AGAUSS{_SPREAD}$", re.I),
    "lognormal": re.compile(rf"^EXP\(\s*AGAUSS{_SPREAD}\s*\)$", re.I),
    "relative": re.compile(rf"^GAUSS{_SPREAD}$", re.I),
}
_VARY = re.compile(rf"^\*\s*vary\s+(?P<name>\w+)\s+dist=(?P<dist>gauss|lnorm)\s+std=(?P<std>{NUMBER})"
                   rf"\s*\*\s*process_mc_factor(?P<percent>\s+percent=yes)?\s*$", re.I)
_MC_VALUE = re.compile(rf"^\+\s*(?P<name>\w+_mc)\s*=\s*(?P<value>{NUMBER})\s*$")


@dataclass(frozen=True)
class ProcessParameter:
    name: str
    nominal: float
    sigma: float            # absolute, or a share of the nominal (relative), or of its logarithm (lognormal)
    law: str                # absolute, relative or lognormal
    source: str             # file and line

    def value(self, z):
        """The parameter at z standard deviations."""
        if self.law == "absolute":
            return self.nominal + self.sigma * z
        if self.law == "relative":
            return self.nominal * (1 + self.sigma * z)
        return self.nominal * math.exp(self.sigma * z)


def parameter_files(process, root=None):
    """The model files that hold the process parameters, and the global one that states their statistics."""
    files = model_files(process, root)
    return [path for path in files if path.name.startswith("parameters_")], \
        next(path for path in files if path.name == "models_global.spice")


def _nominal(text, where):
    match = _NOMINAL.match(text)
    if not match:
        raise KitError(f"{where}: cannot read the nominal value {{{text}}}")
    return float(match["base"]) + MODEL_PARAMETERS["corner_factor"] * float(match["shift"])


def read_parameter_file(path):
    """(process parameters, the file's lines) of one parameter file; a statement with a Monte Carlo
    term that does not read as one of the three laws is an error."""
    found = []
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if "MC_PR_SWITCH" not in line.upper() and "GAUSS" not in line.upper():
            continue
        match = _PROCESS_LINE.match(line.strip())
        term = next(((law, pattern.match(match["term"])) for law, pattern in _TERMS.items()
                     if match and pattern.match(match["term"])), None)
        if not term:
            raise KitError(f"{where}: cannot read the process statement {line.strip()!r}")
        law, spread = term
        sigma = float(spread["spread"]) / float(spread["sigmas"])
        found.append(ProcessParameter(match["name"], _nominal(match["nominal"], where), sigma, law, where))
    return found, lines


def read_statistics(path):
    """The process block of the global model file: {name: (law, sigma)} of its vary statements, and
    the die-level parameters (those named *_mc) with their nominal values."""
    stated, nominals = {}, {}
    inside = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.strip().lstrip("*").split()
        if words[:1] == ["process{"]:
            inside = True
            continue
        if inside and words[:1] == ["}"]:
            inside = False
        if inside and words[:1] == ["vary"]:
            match = _VARY.match(line.strip())
            if not match:
                raise KitError(f"{path}:{number}: cannot read the statistics statement {line.strip()!r}")
            law = "lognormal" if match["dist"].lower() == "lnorm" else "relative" if match["percent"] else "absolute"
            sigma = float(match["std"]) / (100 if match["percent"] else 1)
            stated[match["name"]] = (law, sigma, f"{path}:{number}")
        match = _MC_VALUE.match(line.strip())
        if match:
            nominals[match["name"]] = (float(match["value"]), f"{path}:{number}")
    if not stated:
        raise KitError(f"{path} states no process statistics")
    return stated, nominals


def process_parameters(process, root=None):
    """Every process parameter of the kit's files with its law and spread.

    The parameter files' own terms give most of them; the *_mc parameters, which those files leave
    at zero, take theirs from the statistics block. Where both state a spread they must agree, and
    every parameter that the block names must be one that the files define.
    """
    files, statistics = parameter_files(process, root)
    stated, nominals = read_statistics(statistics)
    found = {}
    for path in files:
        for parameter in read_parameter_file(path)[0]:
            found[parameter.name] = parameter
    for name, (law, sigma, where) in stated.items():
        if name in found:
            parameter = found[name]
            if parameter.law != law or not math.isclose(parameter.sigma, sigma, rel_tol=1e-9):
                raise KitError(f"the kit states two spreads for {name}: {parameter.law} {parameter.sigma:g} at "
                               f"{parameter.source}, {law} {sigma:g} at {where}")
        elif name in nominals:
            found[name] = ProcessParameter(name, nominals[name][0], sigma, law, where)
        else:
            raise KitError(f"{where}: {name} is defined in none of {', '.join(str(path) for path in files)} "
                           f"and {statistics}")
    missing = sorted(set(nominals) - set(stated))
    if missing:
        raise KitError(f"{statistics} states no spread for {', '.join(missing)}")
    return [found[name] for name in sorted(found)]
