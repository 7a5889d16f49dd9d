"""Writes leak_values.json: the leak deck's values for the terminal-split tests, from ngspice."""
import json
import sys
from pathlib import Path

from knit_corners import leakage
from knit_corners.corner import Corner
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Runner

CASES = [
    ("sky130_fd_sc_hd__inv_8", {"A": 0}),
    ("sky130_fd_sc_hd__inv_8", {"A": 1}),
    # C's pull-up device is off with A and B on above it, so the stack's inner nodes float up
    ("sky130_fd_sc_hd__nor4b_2", {"A": 0, "B": 0, "C": 1, "D_N": 0}),
]
TEMP = 25.0
# a crossover that the leak study found at 21.816 C, run again 0.1 C either side of it
CROSSOVER = ("sky130_fd_sc_hd__nor4b_2", {"A": 0, "B": 0, "C": 0, "D_N": 0}, {"A": 0, "B": 0, "C": 0, "D_N": 1},
             21.816)


def main(build):
    setup = make_setup(Corner("tt", 1.8, TEMP))
    runner = Runner(build, workers=1)
    cases = []
    for name, levels in CASES:
        cell = read_facts(name, setup.grid_source)
        runs = [leakage.LeakRun(TEMP, levels)]
        values = runner.require(leakage.leak_deck(setup, cell, runs))
        cases.append({"cell": name, "levels": levels, "values": values})
    name, first, second, found = CROSSOVER
    cell = read_facts(name, setup.grid_source)
    runs = [leakage.LeakRun(temp, levels) for temp in (found - 0.1, found + 0.1) for levels in (first, second)]
    points = leakage.read_leak(setup, cell, runs, runner.require(leakage.leak_deck(setup, cell, runs, split=False)),
                               split=False)
    crossover = {"cell": name, "first": first, "second": second, "found": found,
                 "powers": [[point.temp, point.when, point.power] for point in points]}
    record = {"generator": "tests/cases/leak_values.py", "ngspice": runner.version, "corner": "tt 1.80 V 25 C",
              "cases": cases, "crossover": crossover}
    (Path(__file__).parent / "leak_values.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
