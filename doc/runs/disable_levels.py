"""Where the disable definition is ambiguous: ebufn_2's hold current over a fine slew sweep, by cut-off share.

For each corner it runs TE_B rising at COUNT slews spaced evenly in log from the corner's first
to its last slew index, with A low (0 to Z) and high (1 to Z) and Z held at half the supply, and
writes each hold current out. For each cut-off share it takes the first falling crossing after the
ramp starts and the last one, as char does, and prints the largest gap between the two as a share
of 5% or 2 ps; above 1, char fails at that slew. Waveforms stay under BUILD. Run from the project
root:
    PYTHONPATH=src .venv/bin/python doc/runs/disable_levels.py COUNT WORKERS SHARES CORNER... [--extracted]
for example 100 4 0.1,0.15,0.2 tt:1.80V:25C tt:1.40V:-40C
"""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from knit_corners import grid, tristate
from knit_corners.corner import parse_corner
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import SPICEINIT, render

CELL = "sky130_fd_sc_hd__ebufn_2"
BUILD = Path("build/disable_levels")
START = 10e-12


def waveform(setup, cell, slew, level, folder):
    vdd = setup.vdd
    ramp = setup.ramp(slew)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(f"""* {CELL} hold current, slew {slew:g}, A {level}, {setup.corner.name}
{render("_common.sp", **setup.common(cell))}
va A 0 {level * vdd}
vte TE_B 0 pwl(0 0 {START} 0 {START + ramp} {vdd} 1 {vdd})
xdut {' '.join(cell.ports)} {CELL}
vzhold Z 0 {tristate.HOLD_SHARE * vdd}
.option reltol=1e-5 chgtol=1e-18 trtol=1
.control
tran {ramp / 100} {START + ramp + 3e-9} 0 {min(ramp / 100, 2e-12)}
wrdata hold.txt i(vzhold) v(TE_B)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True)
    data = np.loadtxt(folder / "hold.txt")
    time, current, enable = data[:, 0], data[:, 1], data[:, 3]
    share = current / np.interp(START, time, current)
    k = int(np.argmax(enable >= vdd / 2))
    threshold = time[k - 1] + (vdd / 2 - enable[k - 1]) / (enable[k] - enable[k - 1]) * (time[k] - time[k - 1])
    return time, share, threshold


def crossings(time, share, threshold, cut_off):
    after = time >= START
    time, share = time[after], share[after] - cut_off
    falls = np.where((share[:-1] > 0) & (share[1:] <= 0))[0]
    found = [time[j] + share[j] / (share[j] - share[j + 1]) * (time[j + 1] - time[j]) - threshold for j in falls]
    return (found[0], found[-1]) if found else None


def main(count, workers, shares, *corners):
    extracted = "--extracted" in corners
    corners = [corner for corner in corners if corner != "--extracted"]
    netlist = "build/extracted/{cell}.spice" if extracted else None
    shares = [float(share) for share in shares.split(",")]
    print("| Corner | Netlist | " + " | ".join(f"Share {share:g}" for share in shares) + " |")
    print("|---|---|" + "---|" * len(shares))
    for name in corners:
        setup = make_setup(parse_corner(name), netlist)
        cell = read_facts(CELL, setup.grid_source, netlist)
        slews = np.geomspace(cell.slews[0], cell.slews[-1], int(count))
        runs = [(float(slew), level) for level in (0, 1) for slew in slews]
        tag = setup.corner.name + ("_extracted" if extracted else "")
        with ThreadPoolExecutor(int(workers)) as pool:
            waves = list(pool.map(lambda run: waveform(setup, cell, *run, BUILD / tag / f"{run[1]}_{run[0]:.6g}"),
                                  runs))
        cells = []
        for share in shares:
            worst, where = 0.0, ""
            for (slew, level), wave in zip(runs, waves):
                found = crossings(*wave, share)
                if found is None:
                    continue
                gap = grid.miss_ratio(found[0], found[1], tristate.AMBIGUOUS_PERCENT, tristate.AMBIGUOUS_PS, 1.0)
                if gap > worst:
                    worst, where = gap, (f" ({'1' if level else '0'} to Z, slew {slew:.3g} ns, "
                                         f"{found[0] * 1e12:.1f} and {found[1] * 1e12:.1f} ps)")
            cells.append(f"{worst:.2f}{where if worst > 1 else ''}")
        print(f"| {setup.corner.name} | {'extracted' if extracted else 'kit'} | " + " | ".join(cells) + " |",
              flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
