"""Both sense groups of fa_1 A to SUM and mux2i_1 S to Y against direct runs of each input edge.

Run from the project root after `make libs`, with the libraries of an earlier landing (one
non_unate group a pin) given as the first argument if they are to be compared too:
    PYTHONPATH=src .venv/bin/python doc/runs/sense_groups.py [OLD_LIB]
"""
import sys

from liberty.parser import parse_liberty

from knit_corners import characterize, grid
from knit_corners.corner import parse_corner
from knit_corners.delay import Job, drive_estimates, run_jobs
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Runner

CORNER = "tt:1.40V:-40C"
LIBRARY = "build/kit/lib/sky130_fd_sc_hd__tt_n40C_1v40.lib"
PINS = [("sky130_fd_sc_hd__fa_1", "A", "SUM"), ("sky130_fd_sc_hd__mux2i_1", "S", "Y")]
# off the grid in both axes, well inside the tables
POINT = (0.0794, 0.00699)
# the output edge that each input edge gives in each group
EDGES = {("positive_unate", "rise"): "cell_rise", ("positive_unate", "fall"): "cell_fall",
         ("negative_unate", "rise"): "cell_fall", ("negative_unate", "fall"): "cell_rise"}


def text(value):
    return str(value).strip().strip('"')


def tables(path, cell, related, pin):
    library = parse_liberty(open(path).read())
    (group,) = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    (output,) = [found for found in group.get_groups("pin") if text(found.args[0]) == pin]
    found = {}
    for timing in output.get_groups("timing"):
        if text(timing["related_pin"]) != related:
            continue
        for name in ("cell_rise", "cell_fall"):
            (table,) = timing.get_groups(name)
            found[(text(timing["timing_sense"]), name)] = grid.bilinear(
                table.get_array("index_1").flatten(), table.get_array("index_2").flatten(),
                table.get_array("values"), *POINT)
    return found


def main(old=None):
    setup = make_setup(parse_corner(CORNER))
    runner = Runner("build/probe", workers=4)
    print(f"{CORNER}, slew {POINT[0] * 1000:g} ps, load {POINT[1] * 1000:g} fF; delays in ps")
    for cell_name, related, pin in PINS:
        cell = read_facts(cell_name, setup.grid_source)
        written = tables(LIBRARY, cell_name, related, pin)
        before = tables(old, cell_name, related, pin) if old else {}
        for arc in characterize.cell_arcs(cell):
            if arc.related_pin != related or arc.pin != pin:
                continue
            jobs = [Job(cell, arc, state, [POINT]) for state in arc.states]
            drive_estimates(setup, runner, jobs)
            run_jobs(setup, runner, jobs)
            for edge in ("rise", "fall"):
                name = EDGES[(arc.timing_sense, edge)]
                direct = {job.state.when(cell.inputs): job.results[POINT][name] * 1000 for job in jobs}
                table = written[(arc.timing_sense, name)] * 1000
                largest = max(direct.values())
                runs = ", ".join(f"{when} {value:.1f}" for when, value in direct.items())
                old_value = before.get(("non_unate", name))
                old_text = f"; one non_unate group gave {old_value * 1000:.1f}" if old_value else ""
                print(f"{cell_name} {arc.label} {related} {edge}: {name} table {table:.1f}, direct runs {runs}, "
                      f"table against the largest {100 * (table - largest) / largest:+.2f}%{old_text}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else None)
