from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import kit
from .liberty import header as liberty_header

STEP_DIVISOR = 5           # largest time step = (input ramp + load time constant) / divisor
# the two edges' bare load indexes of a three-state output agree within this share (sg13g2 writes six digits)
BARE_INDEX_TOLERANCE = 1e-4
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


class CharacterisationError(RuntimeError):
    pass


# CELL FACTS

@dataclass
class CellFacts:
    name: str
    inputs: list
    outputs: dict            # output pin -> function
    pg_pins: list            # (name, pg_type, voltage_name)
    ports: list
    subcircuit: str
    area: float
    slews: list              # library time unit
    loads: dict              # output pin -> load index, library capacitance unit
    three_state: dict = field(default_factory=dict)         # output -> expression true when disabled
    source_capacitance: dict = field(default_factory=dict)  # three-state output -> its grid source's value


def _unquote(value):
    return str(value).strip().strip('"')


def read_facts(cell, grid_source, netlist=None, kit_name=kit.DEFAULT):
    """Pin directions, functions and index grids of one cell from a shipped library."""
    own = kit.get(kit_name)
    library = parse_liberty("library (shipped) {\n" + kit.cell_text(grid_source, cell) + "\n}\n")
    group = library.get_groups("cell")[0]
    for kind in SEQUENTIAL_GROUPS:
        if group.get_groups(kind):
            raise CharacterisationError(f"{cell} is not combinational (it has a {kind} group)")
    inputs, outputs, loads, slews = [], {}, {}, None
    three_state, source_capacitance = {}, {}
    for pin in group.get_groups("pin"):
        name = _unquote(pin.args[0])
        direction = _unquote(pin["direction"])
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            if pin.get("three_state") is not None:
                three_state[name] = _unquote(pin["three_state"])
                source_capacitance[name] = _index_capacitance(cell, name, pin, grid_source)
            function = pin.get("function")
            if function is None:
                raise CharacterisationError(f"{cell} output {name} has no function")
            outputs[name] = _unquote(function)
            timing = pin.get_groups("timing")
            if not timing:
                raise CharacterisationError(f"{cell} output {name} has no timing group in {grid_source}")
            table = timing[0].get_groups("cell_rise")[0]
            index_1 = [float(x) for x in table.get_array("index_1").flatten()]
            loads[name] = [float(x) for x in table.get_array("index_2").flatten()]
            if slews is None:
                slews = index_1
            elif index_1 != slews:
                raise CharacterisationError(f"{cell} has tables on different slew indexes")
        else:
            raise CharacterisationError(f"{cell} pin {name} is {direction}, which char does not build yet")
    if not outputs:
        raise CharacterisationError(f"{cell} has no output pin")
    pg_pins = [(_unquote(pg.args[0]), _unquote(pg["pg_type"]), _unquote(pg["voltage_name"]))
               for pg in group.get_groups("pg_pin")]
    subcircuit, ports = own.cell_subcircuit(cell, netlist)
    missing = set(inputs) | set(outputs) | {pg[0] for pg in pg_pins}
    missing -= set(ports)
    if missing:
        raise CharacterisationError(f"{cell} netlist lacks ports {', '.join(sorted(missing))}")
    return CellFacts(cell, inputs, outputs, pg_pins, ports, subcircuit, own.cell_area(cell), slews, loads,
                     three_state, source_capacitance)


def _edge_capacitance(pin, edge):
    value = pin.get(f"{edge}_capacitance")
    value = pin.get("capacitance") if value is None else value
    return None if value is None else float(value)


def _index_capacitance(cell, name, pin, grid_source):
    """The capacitance of a three-state output that its load index holds beyond the bare load.

    The kit's index is the bare load plus the pin's own capacitance of that edge, and on sg13g2 the
    rise and fall capacitances differ, so each edge's index has its own (design review R70). Both
    edges must come to one bare index; the capacitance returned is that of the rise index, which
    the tables' load index is read from.
    """
    rise, fall = _edge_capacitance(pin, "rise"), _edge_capacitance(pin, "fall")
    if rise is None or fall is None:
        raise CharacterisationError(f"{cell} three-state pin {name} has no capacitance in {grid_source}")
    for timing in pin.get_groups("timing"):
        tables = {kind: timing.get_groups(kind) for kind in ("cell_rise", "cell_fall")}
        if not all(tables.values()):
            continue
        rises, falls = ([float(x) for x in tables[kind][0].get_array("index_2").flatten()]
                        for kind in ("cell_rise", "cell_fall"))
        bare_rise, bare_fall = [x - rise for x in rises], [x - fall for x in falls]
        if len(rises) != len(falls) or any(abs(a - b) > BARE_INDEX_TOLERANCE * max(abs(a), abs(b), 1e-3)
                                           for a, b in zip(bare_rise, bare_fall)):
            raise CharacterisationError(
                f"{cell} three-state pin {name}: the rise index less the rise capacitance {rise:g} and the fall "
                f"index less the fall capacitance {fall:g} differ ({bare_rise[0]:g} against {bare_fall[0]:g} "
                f"first), so no one bare load index underlies both in {grid_source}")
        return rise
    raise CharacterisationError(f"{cell} three-state pin {name} has no timing group with cell_rise and cell_fall "
                                f"in {grid_source}")


# CORNER SET-UP

@dataclass
class Setup:
    corner: object
    header: str
    thresholds: dict
    units: dict
    models: list                # files that the decks read, for the cache key
    grid_source: Path
    header_source: Path
    divisor: float = STEP_DIVISOR
    netlist: Path = None

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def kit(self):
        return kit.get(self.corner.kit)

    def ramp(self, slew):
        """Full 0 to 100% ramp time in seconds of a table slew."""
        share = (self.thresholds["slew_upper_threshold_pct_rise"]
                 - self.thresholds["slew_lower_threshold_pct_rise"]) / 100
        return slew * self.units["time"] * self.thresholds["slew_derate_from_library"] / share

    def facts(self, cell, netlist=None):
        return read_facts(cell, self.grid_source, netlist or self.netlist, self.corner.kit)

    def supplies(self):
        """(source, node, volts) of each supply port of the kit's cells."""
        return [(f"vv{node.lower()}", node, self.vdd if level == "vdd" else 0) for node, level in self.kit.supplies]

    def deck_values(self):
        """What every deck that includes _common.sp needs besides its cells."""
        return {
            "corner": self.corner.name,
            "model_lines": self.kit.model_lines(self.corner.process),
            "supplies": self.supplies(),
            "power_sources": [f"vv{node.lower()}" for node in self.kit.supply_nodes("vdd")],
            "temp": self.corner.temp,
            "vdd": self.corner.vdd,
        }

    def common(self, cell):
        return {**self.deck_values(), "cell": cell.name, "subcircuit": cell.subcircuit, "ports": cell.ports}


def make_setup(corner, netlist=None):
    own = kit.get(corner.kit)
    shipped = own.shipped_libraries()
    # an ss or ff corner takes its grid from the nearest file of its own process, whose index spans
    # that process's delays; a tt corner from the nearest of any, since the kit ships tt at 1.8 V only
    grid_source = kit.nearest_shipped(corner, shipped, same_process=corner.process != "tt")
    header_source = kit.nearest_shipped(corner, shipped, same_process=True)
    text = kit.header_text(header_source.path)
    library = liberty_header.parse_header(text)
    thresholds = liberty_header.thresholds(library)
    for kind in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        if thresholds[f"{kind}_rise"] != thresholds[f"{kind}_fall"]:
            raise CharacterisationError(f"{kind} differs between rise and fall, which the decks do not model")
    return Setup(corner, text, thresholds, liberty_header.units(library), own.model_files(corner.process),
                 grid_source.path, header_source.path, netlist=netlist)
