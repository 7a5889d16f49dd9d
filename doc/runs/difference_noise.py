"""Scatter of the leakage difference of nor4b_2 state pairs over 21 runs 0.02 C apart."""
import sys

import numpy as np

from knit_corners import leakage
from knit_corners.cells import input_states, when_string
from knit_corners.corner import Corner
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Runner

# pairs and the crossovers that the leak study found for them at tt 1.80 V
PAIRS = [("!A&!B&C&D_N", "!A&B&!C&D_N", 38.535), ("!A&!B&!C&D_N", "A&!B&!C&D_N", -3.066),
         ("!A&!B&!C&D_N", "!A&B&!C&D_N", -8.887), ("!A&!B&!C&!D_N", "!A&!B&!C&D_N", 21.816)]


def main(build):
    setup = make_setup(Corner("tt", 1.8, 25))
    runner = Runner(build)
    cell = read_facts("sky130_fd_sc_hd__nor4b_2", setup.grid_source)
    states = {when_string(levels): levels for levels in input_states(cell.inputs)}
    for first, second, centre in PAIRS:
        temps = [centre + step * 0.02 for step in range(-10, 11)]
        runs = [[leakage.LeakRun(temp, states[first]), leakage.LeakRun(temp, states[second])] for temp in temps]
        decks = [leakage.leak_deck(setup, cell, pair, split=False) for pair in runs]
        differences = []
        for deck, pair in zip(decks, runs):
            one, other = leakage.read_leak(setup, cell, pair, runner.require(deck), split=False)
            differences.append(one.power - other.power)
        line = np.polyfit(temps, differences, 1)
        scatter = np.asarray(differences) - np.polyval(line, temps)
        print(f"{first} against {second} near {centre:g} C: {line[0]:.3g} W per C, zero at "
              f"{-line[1] / line[0]:.3f} C, scatter rms {scatter.std():.2g} W, largest {abs(scatter).max():.2g} W")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
