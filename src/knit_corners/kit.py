import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import corner as corners
from .corner import Corner, CornerError

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class KitError(RuntimeError):
    pass


# These are the .param lines of the .lib section that sky130's continuous files expect
MODEL_PARAMETERS = {
    "MC_MM_SWITCH": 0,
    "MC_PR_SWITCH": 0,
    "corner_factor": 1,
    "process_mc_factor": 1,
    "mismatch_factor": 1,
}

# Corner names: temperature first (tt_n40C_1v40) or supply first (typ_1p08V_m40C)
_NAMES = {
    "temperature_first": re.compile(r"^(?P<process>[a-z]{2})_(?P<temp>n\d{2}|\d{3})C_(?P<volts>\d)v"
                                    r"(?P<fraction>\d{2,6})$"),
    "supply_first": re.compile(r"^(?P<process>[a-z]+)_(?P<volts>\d)p(?P<fraction>\d{2,6})V_(?P<temp>m?\d+)C$"),
}


def _fraction_text(corner):
    """Volts and the fraction's digits of a supply: two at least, more off the kit's 10 mV steps (1v325)."""
    if abs(round(corner.vdd, 6) - corner.vdd) > 1e-9:
        raise CornerError(f"supply {corner.vdd!r} V has no corner name; use steps of 1 uV")
    volts, fraction = f"{corner.vdd:.6f}".split(".")
    return volts, fraction.rstrip("0").ljust(2, "0")


def _whole_temperature(corner):
    temp = round(corner.temp)
    if temp != corner.temp:
        raise CornerError(f"temperature {corner.temp:g} C has no corner name; use whole degrees")
    return temp


@dataclass(frozen=True)
class Kit:
    name: str                   # as signoff names it
    folder: str                 # under $PDK_ROOT
    library: str                # the standard-cell library
    cell_prefix: str
    liberty_separator: str      # between the library and the corner in the Liberty file names
    supplies: tuple             # (node, level) of the cells' supply and bulk ports; level "vdd" or 0
    buffer: str                 # ABC maps onto no library without these three (design review R54, R87)
    nand2: str
    inverter: str
    mapping_cells: tuple        # the complex cells that the mapping check must see used
    sections: dict              # process -> the model section, and the word of the kit's corner names
    naming: str                 # temperature_first or supply_first, as _NAMES gives them
    models: str                 # the model folder under libs.tech
    model_files_of: tuple       # files that a process reads there, {process} filled in; the first is the entry
    model_style: str            # include: parameter switches and .include lines; section: .lib FILE SECTION
    transistor: str             # pattern of the transistor subcircuits in the cell netlist
    device_law: str             # how the terminal split reads a device's operating point: bsim4 or psp
    vth_devices: tuple = ()
    osdi: tuple = ()            # compiled models that every run folder loads, under libs.tech/ngspice/osdi
    voltage_map: bool = True    # the Liberty headers map their supplies by voltage_map
    grid_supplies: str = "1.2,1.4,1.6,1.8"      # gaps' and the grid's default points, in V
    # the leakage decks' abstol: on sky130 1e-18 sent inv_8 into failed steppings and 1e-16 is still
    # 0.7% of the least current at -40 C (design review R25); on sg13g2 Newton failed at 1e-16 on
    # sg13g2_nor4_2 at 1.2 V (A&!B&C&D at -40 C, A&B&!C&D at 49.4 C) and converged at 1e-15, which is
    # 0.012% of the least current there (9.2 pW at typ_1p08V_m40C), design review R86
    leakage_abstol: float = 1e-16
    unnamed: tuple = ()         # (file, why) of Liberty files that the kit ships with no corner in the name
    # instance parameters of the transistor subcircuits that scale the drain and source series
    # resistance, which without_series_resistance sets to 0; none where the subcircuits take none
    series_resistance: tuple = ()
    whole_library_file: str = None      # the kit's own entry to all its models, where it differs from the first

    def __str__(self):
        return self.name

    def without_series_resistance(self, subcircuit):
        """The cell subcircuit with every transistor's drain and source series resistance set to zero.

        On sky130 each device's drain and source lie behind rsh times nrd or nrs, some hundred ohms,
        and a node's current is found as that conductance times a voltage difference, so it is
        resolved to about 1e-18 A; a stack node between two off devices carries less than that at
        ss_n40C_1v28, and Newton does not converge on it (design review K3).
        """
        if not self.series_resistance:
            raise KitError(f"the transistors of {self.name} take no series resistance parameter")
        joined = []
        for line in subcircuit.splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line)
        names = {name.lower() for name in self.series_resistance}
        out, count = [], 0
        for line in joined:
            words = line.split()
            if words and words[0][0].upper() == "X" and len(words) > 5 and re.match(self.transistor, words[5]):
                words = [word for word in words if word.split("=", 1)[0].lower() not in names]
                line = " ".join(words + [f"{name}=0" for name in self.series_resistance])
                count += 1
            out.append(line)
        if not count:
            raise KitError(f"no transistor of {self.name} in the subcircuit")
        return "\n".join(out) + "\n"

    # PATHS

    def root(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        path = Path(root) / self.folder
        if not path.is_dir():
            raise KitError(f"no {self.folder} under PDK_ROOT ({root})")
        return path

    # CORNERS

    def corner(self, process, vdd, temp):
        return Corner(process, vdd, temp, self.name)

    def corner_name(self, corner):
        """The corner named as the kit names its own: tt_n40C_1v40 on sky130, typ_1p08V_m40C on sg13g2."""
        temp = _whole_temperature(corner)
        volts, fraction = _fraction_text(corner)
        word = self.sections.get(corner.process)
        if word is None:
            raise CornerError(f"process {corner.process} has no model section on {self.name} "
                              f"(it has {', '.join(self.sections)})")
        if self.naming == "temperature_first":
            temp_text = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
            return f"{word[1]}_{temp_text}C_{volts}v{fraction}"
        temp_text = f"m{-temp}" if temp < 0 else f"{temp}"
        return f"{word[1]}_{volts}p{fraction}V_{temp_text}C"

    def parse_corner_name(self, name):
        example = self.corner_name(Corner("tt", float(self.grid_supplies.split(",")[0]), -40, self.name))
        match = _NAMES[self.naming].match(name)
        process = self.process_words().get(match["process"]) if match else None
        if not match or process is None:
            raise CornerError(f"corner name {name!r} is not of the form {example}")
        temp = -float(match["temp"][1:]) if match["temp"][0] in "nm" else float(match["temp"])
        vdd = round(int(match["volts"]) + int(match["fraction"]) / 10 ** len(match["fraction"]), 6)
        return Corner(process, vdd, temp, self.name)

    # MODELS

    def models_folder(self, root=None):
        root = Path(root) if root else self.root()
        return root / "libs.tech" / self.models

    def model_files(self, process, root=None):
        """The model files that one process's decks read, for the cache key: on sky130 those of the 1.8 V
        devices in libs.tech/combined, on sg13g2 the low-voltage corner file and what its section includes."""
        self.section(process)
        folder = self.models_folder(root)
        files = [folder / name.format(process=process) for name in self.model_files_of]
        for path in files:
            if not path.is_file():
                raise KitError(f"model file {path} is missing")
        return files + self.osdi_files(root)

    def section(self, process):
        if process not in self.sections:
            raise KitError(f"process {process} has no model section on {self.name} (it has "
                           f"{', '.join(self.sections)})")
        return self.sections[process][0]

    def model_lines(self, process, root=None, parameters=None):
        """The deck lines that load one process's models; parameters replace sky130's switches."""
        if self.model_style == "include":
            values = dict(MODEL_PARAMETERS, **(parameters or {}))
            return [f".param {name}={value}" for name, value in values.items()] + \
                [f'.include "{path}"' for path in self.model_files(process, root) if path.suffix == ".spice"]
        if parameters:
            raise KitError(f"{self.name} takes no model parameters")
        corner_file = self.model_files(process, root)[0]
        return [f'.lib "{corner_file}" {self.section(process)}']

    def whole_library(self, process, root=None):
        """(deck lines, files) of the kit's own entry to its models, as a second deck uses it."""
        if self.whole_library_file is None:
            return self.model_lines(process, root), []
        library = self.models_folder(root) / self.whole_library_file
        if not library.is_file():
            raise KitError(f"model file {library} is missing")
        return [f'.lib "{library}" {self.section(process)}'], [library]

    def osdi_files(self, root=None):
        root = Path(root) if root else self.root()
        files = [root / "libs.tech" / "ngspice" / "osdi" / name for name in self.osdi]
        for path in files:
            if not path.is_file():
                raise KitError(f"compiled model {path} is missing")
        return files

    def spiceinit(self, root=None):
        """The run folders' .spiceinit: one thread a run, and the kit's compiled models."""
        return SPICEINIT + "".join(f"osdi '{path}'\n" for path in self.osdi_files(root))

    # CELLS

    def netlist_file(self, root=None):
        root = Path(root) if root else self.root()
        return root / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    def cell_subcircuit(self, cell, netlist=None):
        """Text of one .subckt and its port order; a netlist path may name the cell as {cell}."""
        netlist = Path(str(netlist).format(cell=cell)) if netlist else self.netlist_file()
        return subcircuit_in(cell, netlist)

    def cell_area(self, cell, root=None):
        root = Path(root) if root else self.root()
        lef = root / "libs.ref" / self.library / "lef" / f"{self.library}.lef"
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

    def supply_nodes(self, level):
        """The supply ports at the supply ("vdd") or at ground (0)."""
        return [node for node, at in self.supplies if at == level]

    def process_words(self):
        """The kit's word for each process in its corner and file names -> the process."""
        return {word: process for process, (_, word) in self.sections.items()}

    # LIBERTY

    def liberty_name(self, corner_name):
        """The library group's name and, with .lib, the file's: sky130_fd_sc_hd__tt_025C_1v80."""
        return f"{self.library}{self.liberty_separator}{corner_name}"

    def shipped_libraries(self, root=None):
        root = Path(root) if root else self.root()
        folder = root / "libs.ref" / self.library / "lib"
        found = []
        for path in sorted(folder.glob(f"{self.library}{self.liberty_separator}*.lib")):
            name = path.stem[len(self.library) + len(self.liberty_separator):]
            try:
                corner = self.parse_corner_name(name)
            except CornerError:
                # ccsnoise variants and other suffixes carry the same tables
                continue
            found.append(ShippedCorner(path, corner))
        if not found:
            raise KitError(f"no Liberty files in {folder}")
        return found


SKY130HD = Kit(
    name="sky130hd", folder="sky130A", library="sky130_fd_sc_hd", cell_prefix="sky130_fd_sc_hd__",
    liberty_separator="__", supplies=(("VPWR", "vdd"), ("VPB", "vdd"), ("VGND", 0), ("VNB", 0)),
    buffer="sky130_fd_sc_hd__buf_1", nand2="sky130_fd_sc_hd__nand2_1", inverter="sky130_fd_sc_hd__inv_8",
    mapping_cells=tuple(f"sky130_fd_sc_hd__{name}" for name in ("a221oi_1", "mux2i_1", "nor4b_2", "inv_8")),
    sections={process: (process, process) for process in ("tt", "ss", "ff", "sf", "fs")},
    naming="temperature_first", models="combined", model_style="include",
    model_files_of=("continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
                    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                    "continuous/models_fet.spice"),
    whole_library_file="sky130.lib.spice",
    transistor=r"^sky130_fd_pr__(?P<kind>[np])fet_\w+$", device_law="bsim4",
    vth_devices=("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"),
    series_resistance=("nrd", "nrs"))

SG13G2 = Kit(
    name="ihp-sg13g2", folder="ihp-sg13g2", library="sg13g2_stdcell", cell_prefix="sg13g2_",
    liberty_separator="_", supplies=(("VDD", "vdd"), ("VSS", 0)),
    buffer="sg13g2_buf_1", nand2="sg13g2_nand2_1", inverter="sg13g2_inv_8",
    mapping_cells=("sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_nor4_2", "sg13g2_inv_8"),
    sections={"tt": ("mos_tt", "typ"), "ss": ("mos_ss", "slow"), "ff": ("mos_ff", "fast")},
    naming="supply_first", models="ngspice/models", model_style="section",
    model_files_of=("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"),
    transistor=r"^sg13_(?:lv|hv)_(?P<kind>[np])mos$", device_law="psp",
    vth_devices=("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"),
    osdi=("psp103.osdi", "psp103_nqs.osdi"), voltage_map=False, leakage_abstol=1e-15,
    grid_supplies="1.08,1.2,1.32,1.5",
    unnamed=(("sg13g2_io_dummy.lib", "the IO library's dummy file, whose name gives no process, supply or "
                                     "temperature"),))

KITS = corners.KITS
KITS.update((kit.name, kit) for kit in (SKY130HD, SG13G2))
DEFAULT = SKY130HD.name


def get(name):
    """The kit of that name; another name fails with the list of kits."""
    if isinstance(name, Kit):
        return name
    if name not in KITS:
        raise KitError(f"kit {name!r} is not one of {', '.join(KITS)}")
    return KITS[name]


def subcircuit_in(cell, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise KitError(f"the netlist {netlist} of {cell} is missing")
    lines = []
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


# SHIPPED LIBERTY

@dataclass(frozen=True)
class ShippedCorner:
    path: Path
    corner: Corner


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
    """sky130's model files that hold the process parameters, and the global one that states their statistics."""
    files = SKY130HD.model_files(process, root)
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
