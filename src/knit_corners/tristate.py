from liberty.parser import parse_liberty

from . import capacitance, kit
from .corner import parse_corner
from .delay import Job, combine_states, drive_estimates, run_jobs
from .setup import CharacterisationError, make_setup, read_facts

REFERENCE_CORNER = "tt:1.80V:25C"
# The specification holds the kit comparison of plain netlists to 25%, and the one disable point is
# held to the same figure. It catches a factor of 2, but not a swap of the kit's two edges, which
# are only 25% apart at that point
KIT_PERCENT = 25.0
KIT_EDGES = {"cell_rise": "0 to Z", "cell_fall": "1 to Z"}


def kit_disable_point(cell, pin, path):
    """The kit's disable delays at its smallest slew and load, with that load less the pin's own capacitance."""
    library = parse_liberty("library (shipped) {\n" + kit.cell_text(path, cell) + "\n}\n")
    group = library.get_groups("cell")[0]
    for pin_group in group.get_groups("pin"):
        if str(pin_group.args[0]).strip('"') != pin:
            continue
        for timing in pin_group.get_groups("timing"):
            if str(timing["timing_type"]).strip('"') != "three_state_disable":
                continue
            found = {}
            for name in KIT_EDGES:
                table = timing.get_groups(name)
                if not table:
                    raise CharacterisationError(f"{cell} {pin} has no {name} disable table in {path}")
                found[name] = float(table[0].get_array("values")[0][0])
                slew = float(table[0].get_array("index_1")[0][0])
                load = float(table[0].get_array("index_2")[0][0])
            return {"slew": slew, "external_load": load - float(pin_group["capacitance"]), "kit": found}
    raise CharacterisationError(f"{cell} {pin} has no three_state_disable group in {path}")


def compare_disable(ours, kit_values):
    """Percent error of each disable edge against the kit; a missing edge is an error."""
    errors = {}
    for name in KIT_EDGES:
        if name not in ours:
            raise CharacterisationError(f"no {name} disable delay to compare with the kit")
        errors[name] = (ours[name] - kit_values[name]) / abs(kit_values[name]) * 100
    return errors


def check_disable(runner, cell_name, arcs, netlist=None):
    """Disable delays at the kit's first point of tt_025C_1v80, simulated afresh and compared."""
    setup = make_setup(parse_corner(REFERENCE_CORNER), netlist)
    shipped = next(entry.path for entry in kit.shipped_libraries() if entry.corner == setup.corner)
    cell = read_facts(cell_name, shipped, netlist)
    outputs = capacitance.measure_outputs(setup, runner, cell)
    report = {}
    for arc in arcs:
        own = outputs[arc.pin]["capacitance"]
        point = kit_disable_point(cell_name, arc.pin, shipped)
        load = point["external_load"] + own
        jobs = [Job(cell, arc, state, [(point["slew"], load)], load_offset=own) for state in arc.states]
        drive_estimates(setup, runner, jobs)
        run_jobs(setup, runner, jobs)
        # each state gives one edge; where two give the same edge the table takes the slowest
        ours = {name: values[(point["slew"], load)]
                for name, values in combine_states(jobs, [(point["slew"], load)]).items()}
        errors = compare_disable(ours, point["kit"])
        report[arc.label] = {
            "slew": point["slew"], "external_load": point["external_load"], "ours": ours, "kit": point["kit"],
            "error_percent": errors, "bound_percent": KIT_PERCENT,
            "passed": all(abs(error) <= KIT_PERCENT for error in errors.values())}
    return report
