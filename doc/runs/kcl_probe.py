"""Largest gap between each supply source and the sum of the device terminals on its node."""
import sys

from knit_corners import leakage
from knit_corners.cells import input_states
from knit_corners.corner import Corner
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Runner

CELLS = ["sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__fa_1",
         "sky130_fd_sc_hd__nor4b_2", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_8"]
SUPPLIES = [1.2, 1.4, 1.8]
TEMPS = [-40, 25, 125]


def main(build):
    runner = Runner(build)
    gaps = []
    for vdd in SUPPLIES:
        setup = make_setup(Corner("tt", vdd, 25))
        jobs = []
        for name in CELLS:
            cell = read_facts(name, setup.grid_source)
            for temp in TEMPS:
                runs = [leakage.LeakRun(temp, levels) for levels in input_states(cell.inputs)]
                jobs.append((cell, runs, leakage.leak_deck(setup, cell, runs)))
        for cell, runs, deck in jobs:
            for point in leakage.read_leak(setup, cell, runs, runner.require(deck)):
                for node in leakage.SUPPLIES:
                    gap = abs(sum(point.split[node].values()) - point.supplies[node])
                    gaps.append((gap, abs(point.supplies[node]), cell.name, vdd, point.temp, point.when, node))
    gaps.sort(reverse=True)
    print(f"{len(gaps)} supply nodes; largest gaps between source and terminals:")
    for gap, source, name, vdd, temp, when, node in gaps[:5]:
        print(f"  {gap:.3g} A against {source:.3g} A: {name} {vdd:g} V {temp:g} C {when} {node}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
