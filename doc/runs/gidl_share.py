"""Share of nor4b_2's VPB current that the p-channel devices' GIDL and GISL carry, least over its states."""
import sys

from knit_corners import leakage
from knit_corners.cells import input_states
from knit_corners.corner import Corner
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Runner


def main(build):
    setup = make_setup(Corner("tt", 1.8, 25))
    runner = Runner(build)
    cell = read_facts("sky130_fd_sc_hd__nor4b_2", setup.grid_source)
    devices = [device for device in leakage.devices(cell.subcircuit) if device.bulk == "VPB"]
    for temp in (-40, 25, 125):
        runs = [leakage.LeakRun(temp, levels) for levels in input_states(cell.inputs)]
        values = runner.require(leakage.leak_deck(setup, cell, runs))
        shares = []
        for number in range(len(runs)):
            gidl = sum(values[f"r{number}_{device.key}_{name}"] for device in devices for name in ("igidl", "igisl"))
            shares.append(gidl / -values[f"r{number}_vpb_current"])
        print(f"{temp:g} C: GIDL and GISL carry {min(shares):.1%} to {max(shares):.1%} of VPB's current")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
