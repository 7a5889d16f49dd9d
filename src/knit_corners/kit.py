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
