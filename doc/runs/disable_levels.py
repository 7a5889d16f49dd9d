"""Members of the disable definition judged on ebufn_2's hold current over a fine slew sweep.

For each corner it runs TE_B rising at COUNT slews spaced evenly in log from the corner's first
to its last slew index, with A low (0 to Z) and high (1 to Z), once with Z held at half the supply
and once near the driven rail, and judges each member of the definition by three criteria, each
as a share of its bound (above 1 fails):

- unique: the member's first and last crossing after the ramp starts, within 5% or 2 ps;
- continuous: its delay against the line through its two neighbours in log slew, within 5% or 2 ps;
- meaning: on the run with Z at half the supply, after the declared moment, the hold current at
  most a fifth of its value before the edge, or the charge still to come (less the settled
  current) at most a tenth of the supply times the smallest load of Z's index.

Waveforms are read and deleted at once; each corner's figures are kept under BUILD. Run from the
project root:
    PYTHONPATH=src .venv/bin/python doc/runs/disable_levels.py COUNT WORKERS CORNER... [--extracted]
for example 200 6 tt:1.80V:25C tt:1.20V:-40C
"""
import json
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from knit_corners import capacitance, tristate
from knit_corners.corner import parse_corner
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import SPICEINIT, Runner, render
from knit_corners.studies.disable_members import CHARGE_SHARE, MEMBERS, START, judge_corner

CELL = "sky130_fd_sc_hd__ebufn_2"
BUILD = Path("build/disable_levels")


# WAVEFORMS

def waveform(setup, cell, slew, level, hold, folder):
    """Time, hold current and TE_B's threshold crossing of one run; the run's files are deleted."""
    vdd = setup.vdd
    ramp = setup.ramp(slew)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(f"""* {CELL} hold current, slew {slew:g}, A {level}, Z at {hold:g} VDD, {setup.corner.name}
{render("_common.sp", **setup.common(cell))}
va A 0 {level * vdd}
vte TE_B 0 pwl(0 0 {START} 0 {START + ramp} {vdd} 1 {vdd})
xdut {' '.join(cell.ports)} {CELL}
vzhold Z 0 {hold * vdd}
.option reltol=1e-5 chgtol=1e-18 trtol=1
.control
tran {ramp / 100} {START + ramp + tristate.HORIZON} 0 {min(ramp / 100, 2e-12)}
wrdata hold.txt i(vzhold) v(TE_B)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True)
    data = np.loadtxt(folder / "hold.txt")
    shutil.rmtree(folder)
    time, current, enable = data[:, 0], data[:, 1], data[:, 3]
    k = int(np.argmax(enable >= vdd / 2))
    threshold = time[k - 1] + (vdd / 2 - enable[k - 1]) / (enable[k] - enable[k - 1]) * (time[k] - time[k - 1])
    return time, current, threshold


# RUNS

def hold_level(member, level):
    return MEMBERS[member][0][level]


def sweep(name, count, workers, extracted):
    netlist = "build/extracted/{cell}.spice" if extracted else None
    setup = make_setup(parse_corner(name), netlist)
    cell = read_facts(CELL, setup.grid_source, netlist)
    tag = setup.corner.name + ("_extracted" if extracted else "")
    record = BUILD / f"{tag}_{count}.json"
    if record.exists():
        return json.loads(record.read_text())

    # the smallest load of Z's index, rebuilt on Z's own capacitance at this corner as char does
    own = capacitance.measure_outputs(setup, Runner(Path("build"), workers=1), cell)["Z"]["capacitance"]
    smallest = (cell.loads["Z"][0] - cell.source_capacitance["Z"] + own) * setup.units["capacitance"]
    charge_level = CHARGE_SHARE * setup.vdd * smallest

    slews = [float(slew) for slew in np.geomspace(cell.slews[0], cell.slews[-1], count)]
    holds = sorted({hold_level(member, level) for member in MEMBERS for level in (0, 1)})
    runs = [(slew, level, hold) for level in (0, 1) for slew in slews for hold in holds
            if any(hold_level(member, level) == hold for member in MEMBERS)]
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(lambda run: waveform(setup, cell, *run, BUILD / tag / f"{run[1]}_{run[2]:g}_{run[0]:.6g}"),
                             runs))
    by_run = dict(zip(runs, done))
    for slew, level, hold in runs:
        time, current, _ = by_run[(slew, level, hold)]
        if abs(current[-1] / np.interp(START, time, current)) > tristate.SETTLED_SHARE:
            raise RuntimeError(f"{tag}: the hold current at {hold:g} VDD has not settled at the window's end, "
                               f"slew {slew:g}, A {level}")
    waves = {(member, slew, level): by_run[(slew, level, hold_level(member, level))]
             for member in MEMBERS for slew in slews for level in (0, 1)}
    result = {"corner": setup.corner.name, "netlist": "extracted" if extracted else "kit", "slews": count,
              "charge_level_C": charge_level, "smallest_load_pF": smallest / setup.units["capacitance"],
              "members": judge_corner(slews, waves, charge_level)}
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(count, workers, *corners):
    extracted = "--extracted" in corners
    corners = [corner for corner in corners if corner != "--extracted"]
    print("| Corner | Netlist | Member | Unique | Continuous | Meaning | Passes |")
    print("|---|---|---|---|---|---|---|")
    for name in corners:
        result = sweep(name, int(count), int(workers), extracted)
        for member, found in result["members"].items():
            worst = found["worst"]
            cells = [f"{worst[key][0]:.3f}" + (f" ({worst[key][1]})" if worst[key][0] > 1 else "")
                     for key in ("unique", "continuous", "meaning")]
            if found["no_crossing"]:
                cells[0] += f", {found['no_crossing']} runs with no crossing"
            print(f"| {result['corner']} | {result['netlist']} | {member} | " + " | ".join(cells) +
                  f" | {'yes' if found['passes'] else 'no'} |", flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
