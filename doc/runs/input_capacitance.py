"""Input capacitance of the six cells by charge over the swing and by mean AC admittance, over corners.

First the AC frequency: nor4b_2 at tt_n40C_1v40 on a uniform grid of 257 biases at four
frequencies, against the settled charge figure. Then every input pin of the six cells at each
corner given, as `char` measures it, with the settling stretch and the count of AC points, and
the figures of the first window where it was stretched. Run
from the project root:
    PYTHONPATH=src .venv/bin/python doc/runs/input_capacitance.py [CORNER ...]
"""
import sys

import numpy as np

from knit_corners import capacitance
from knit_corners.characterize import cell_arcs
from knit_corners.corner import parse_corner
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Runner

CELLS = ["sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__fa_1",
         "sky130_fd_sc_hd__nor4b_2", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_8"]
CORNERS = ["tt:1.40V:-40C", "tt:1.80V:25C", "tt:1.80V:125C", "tt:1.20V:-40C", "tt:1.20V:125C"]
FREQUENCIES = [1e3, 1e4, 1e6, 1e8]
UNIFORM = 257


def frequencies(runner):
    setup = make_setup(parse_corner("tt:1.40V:-40C"))
    cell = read_facts("sky130_fd_sc_hd__nor4b_2", setup.grid_source)
    arcs = {cell.name: cell_arcs(cell)}
    charge = capacitance.measure_charges(setup, runner, [cell], arcs)[cell.name]
    probes = capacitance._input_probes(cell, arcs[cell.name])
    biases = [setup.vdd * k / (UNIFORM - 1) for k in range(UNIFORM)]
    print(f"nor4b_2 at {setup.corner.name}, {UNIFORM} uniform biases: percent from the charge figure")
    for frequency in FREQUENCIES:
        deck, keys = capacitance.input_admittance_deck(setup, cell, probes, {pin: biases for pin in cell.inputs},
                                                       frequency)
        values = runner.require(deck)
        row = []
        for pin in cell.inputs:
            curve = [values[key] for key, (name, _) in keys.items() if name == pin]
            mean = float(np.trapezoid(curve, biases)) / setup.vdd / setup.units["capacitance"]
            row.append(f"{pin} {100 * (mean - charge[pin]['capacitance']) / charge[pin]['capacitance']:+.2f}%")
        print(f"  {frequency:8.0e} Hz: " + ", ".join(row))


def corners(runner, names):
    for name in names:
        setup = make_setup(parse_corner(name))
        cells = [read_facts(cell, setup.grid_source) for cell in CELLS]
        arcs = {cell.name: cell_arcs(cell) for cell in cells}
        found = capacitance.measure_inputs(setup, runner, cells, arcs)
        worst = max(((cell, pin, entry) for cell, pins in found.items() for pin, entry in pins.items()),
                    key=lambda item: item[2]["apart_percent"])
        print(f"{setup.corner.name}: farthest apart {worst[0]} {worst[1]} at {worst[2]['apart_percent']:.2f}%")
        for cell in cells:
            if found[cell.name][cell.inputs[0]]["settling_stretch"] > 1:
                deck, timing = capacitance.capacitance_deck(setup, cell, arcs[cell.name])
                first = capacitance.corrected_charges(setup, cell, runner.require(deck), timing)
                first = {pin: charge for pin, (charge, _) in first.items()}
                print(f"  {cell.name.removeprefix('sky130_fd_sc_hd__')} in its first window: " + ", ".join(
                    f"{pin} {entry['rise_capacitance'] * 1e3:.3f}/{entry['fall_capacitance'] * 1e3:.3f} fF"
                    for pin, entry in capacitance.pin_capacitances(setup, cell, first).items()))
        for cell, pins in found.items():
            print(f"  {cell.removeprefix('sky130_fd_sc_hd__')}: " + "; ".join(
                f"{pin} {entry['rise_capacitance'] * 1e3:.3f}/{entry['fall_capacitance'] * 1e3:.3f} fF, AC "
                f"{entry['ac_capacitance'] * 1e3:.3f} fF, {entry['apart_percent']:.2f}% apart, settling x"
                f"{entry['settling_stretch']}, {entry['ac_points']} points" for pin, entry in pins.items()))


def main(names):
    runner = Runner("build/doc_runs", workers=4)
    frequencies(runner)
    corners(runner, names or CORNERS)


if __name__ == "__main__":
    main(sys.argv[1:])
