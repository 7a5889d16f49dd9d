"""Leakage of every input state at two abstol values, and the solver notes that each run printed."""
import itertools
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from knit_corners import leakage
from knit_corners.cells import input_states
from knit_corners.corner import Corner
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import SPICEINIT

CELLS = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nor4b_2", "sky130_fd_sc_hd__a221oi_1",
         "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__fa_1"]
SUPPLIES = [1.2, 1.4, 1.6, 1.8]
TEMPS = [-40, 25, 85, 125]
NOTES = re.compile(r"(stepping failed|Transient op started)")


def run(text, folder):
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, check=True)
    values = dict(re.findall(r"^(s\d+_power) = (\S+)$", done.stdout, re.M))
    return {name: float(value) for name, value in values.items()}, len(NOTES.findall(done.stdout))


def main():
    folder = Path(tempfile.mkdtemp())
    (folder / ".spiceinit").write_text(SPICEINIT)
    worst = (0.0, None)
    notes = {}
    for vdd, temp in itertools.product(SUPPLIES, TEMPS):
        setup = make_setup(Corner("tt", vdd, temp))
        for name in CELLS:
            cell = read_facts(name, setup.grid_source)
            states = list(input_states(cell.inputs))
            found = {}
            for abstol in (1e-18, 1e-16):
                leakage.ABSTOL = abstol
                found[abstol], notes[(abstol, name, vdd, temp)] = run(leakage.leakage_deck(setup, cell, states).text,
                                                                     folder)
            for key, value in found[1e-16].items():
                moved = abs(value / found[1e-18][key] - 1) * 100
                if moved > worst[0]:
                    worst = (moved, f"{name} state {key} at {setup.corner.name}")
            least = min(found[1e-16].values())
            print(f"{setup.corner.name} {name}: least state {least:.3e} W, abstol 1e-16 is "
                  f"{1e-16 * vdd / least * 100:.2f}% of it as power; notes at 1e-18: "
                  f"{notes[(1e-18, name, vdd, temp)]}, at 1e-16: {notes[(1e-16, name, vdd, temp)]}", flush=True)
    print(f"largest move from abstol 1e-18 to 1e-16: {worst[0]:.3f}% ({worst[1]})")
    print(f"runs with failed stepping or fallback notes: abstol 1e-18 "
          f"{sum(1 for key, count in notes.items() if key[0] == 1e-18 and count)}, abstol 1e-16 "
          f"{sum(1 for key, count in notes.items() if key[0] == 1e-16 and count)} of {len(notes) // 2}")


if __name__ == "__main__":
    sys.exit(main())
