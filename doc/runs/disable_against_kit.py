"""Writes doc/disable.md: ebufn_2's disable delays against the kit's tables at three shipped corners.

It characterises ebufn_2 at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 with `knit-corners char`
into its own build folder, reads our cell_rise (0 to Z) and cell_fall (1 to Z) disable tables
and the kit's, and compares them at every slew of the kit's first load column. The kit's tables
follow a definition that it does not state, so this is a report, not a bound. Run from the
project root:
    PYTHONPATH=src .venv/bin/python doc/runs/disable_against_kit.py RUN_DATE CORES SWEEP_DATE [BUILD]

SWEEP_DATE is the date of the `doc/runs/disable_levels.py` run whose records under
build/disable_levels give the section on the definition's members.
"""
import json
import statistics
import subprocess
import sys
import time
from pathlib import Path

from liberty.parser import parse_liberty

from knit_corners import grid, kit, tristate
from knit_corners.corner import parse_corner, parse_corner_name

CELL = "sky130_fd_sc_hd__ebufn_2"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
EDGES = {"cell_rise": "0 to Z", "cell_fall": "1 to Z"}


def text(value):
    return str(value).strip().strip('"')


def disable_tables(library_text):
    library = parse_liberty(library_text)
    for cell in library.get_groups("cell"):
        if text(cell.args[0]) != CELL:
            continue
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if text(timing["timing_type"]) == "three_state_disable":
                    found = {}
                    for name in EDGES:
                        (table,) = timing.get_groups(name)
                        found[name] = ([float(x) for x in table.get_array("index_1").flatten()],
                                       [float(x) for x in table.get_array("index_2").flatten()],
                                       table.get_array("values").tolist())
                    return found
    raise SystemExit(f"{CELL} has no three_state_disable group")


def corner_text(name):
    corner = parse_corner_name(name)
    return f"{corner.process}:{corner.vdd:.2f}V:{corner.temp:g}C"


SWEEP = Path("build/disable_levels")
SWEEP_CORNERS = ["tt:1.20V:-40C", "tt:1.20V:25C", "tt:1.20V:85C", "tt:1.20V:125C", "tt:1.40V:-40C", "tt:1.40V:25C",
                 "tt:1.40V:85C", "tt:1.40V:125C", "tt:1.60V:-40C", "tt:1.60V:25C", "tt:1.60V:85C", "tt:1.60V:125C",
                 "tt:1.80V:-40C", "tt:1.80V:25C", "tt:1.80V:85C", "tt:1.80V:125C", "ss:1.60V:100C", "ff:1.95V:-40C",
                 "ss:1.20V:-40C", "ff:1.80V:125C", "ss:1.28V:-40C"]
SWEEP_COUNT = 200


def sweep_section(date):
    """The members' worst share of each criterion at each swept corner, from the sweep's records."""
    command = (f"PYTHONPATH=src .venv/bin/python doc/runs/disable_levels.py {SWEEP_COUNT} 6 "
               f"{' '.join(SWEEP_CORNERS)}")
    lines = ["## The definition's members", "",
             f"`{command}` and the same with `tt:1.80V:25C --extracted` ran on {date}. Each corner takes "
             f"{SWEEP_COUNT} slews evenly in log from its first to its last slew index, both edges, with Z held at "
             "half the supply and near the driven rail (0.1 of the supply for 0 to Z, 0.9 for 1 to Z), each run "
             f"ending {tristate.HORIZON * 1e9:g} ns after the ramp as the char deck's window does. A member "
             "is judged by three criteria, each given as its worst share of its bound over both edges (above 1 "
             "fails):", "",
             "- unique: its first and last crossing after the ramp starts within 5% or 2 ps;",
             "- continuous: its delay within 5% or 2 ps of the line through its two neighbouring slews in log "
             "slew;",
             "- meaning: on the run with Z at half the supply, after the declared moment, the hold current at "
             "most a fifth of its value before the edge, or the charge still to come (less the settled current) "
             "at most a tenth of the supply on the smallest load of Z's index.", "",
             "The members are the landed one (Z at half the supply, the first fall of the hold current to a "
             "fifth), its last crossing, the near-rail one (Z at 0.1 or 0.9 of the supply, the first fall to "
             "half), and the charge member (Z at half the supply, the last time at which the charge still to "
             "come is at least the level). Shares are rounded to three places, so a member on its own bound "
             "shows 1.000; the verdict takes the unrounded share.", "",
             "| Corner | Netlist | Landed | Last crossing | Near rail | Charge |", "|---|---|---|---|---|---|"]
    records = [SWEEP / f"{parse_corner(text).name}_{SWEEP_COUNT}.json" for text in SWEEP_CORNERS]
    records.append(SWEEP / f"tt_025C_1v80_extracted_{SWEEP_COUNT}.json")
    for path in records:
        record = json.loads(path.read_text())
        cells = []
        for member in ("landed", "last crossing", "near rail", "charge"):
            found = record["members"][member]
            worst = found["worst"]
            cells.append(" / ".join(f"{worst[key][0]:.3f}" for key in ("unique", "continuous", "meaning")) +
                         (" pass" if found["passes"] else " FAIL"))
        lines.append(f"| {record['corner']} | {record['netlist']} | " + " | ".join(cells) + " |")
    lines += ["", "Each cell gives unique / continuous / meaning. The charge member passes all three at every "
              "corner, and it is the definition that `char` uses.", ""]
    return lines


def main(run_date, cores, sweep_date, build="build/disable_kit"):
    shipped = {entry.corner.name: entry.path for entry in kit.shipped_libraries()}
    cells = Path(build) / "cells.txt"
    cells.parent.mkdir(parents=True, exist_ok=True)
    cells.write_text(CELL + "\n")
    command = ["knit-corners", "char", *[word for name in CORNERS for word in ("--corner", corner_text(name))],
               "--cells", str(cells), "--out", build, "-j", str(cores)]
    start = time.monotonic()
    subprocess.run([sys.executable, "-m", "knit_corners.cli", *command[1:]], check=True)
    minutes = (time.monotonic() - start) / 60

    lines = ["# ebufn_2's disable arcs", "",
             f"Generated by `doc/runs/disable_against_kit.py` on {run_date} from one run of "
             f"`{' '.join(command)}` on {cores} cores, which took {minutes:.1f} minutes.", "",
             "Our disable delay runs from TE_B's threshold crossing to the last moment after TE_B's ramp starts at "
             f"which the charge that an ideal source holding Z at {tristate.HOLD_SHARE:g} of the supply still takes "
             f"from the driver before the window ends {tristate.HORIZON * 1e9:g} ns after the ramp, less the current "
             f"there, is at least {tristate.CHARGE_SHARE:g} of the supply on the smallest load of Z's index (design "
             "review R66, R79). `cell_rise` is 0 to Z (A low) and "
             "`cell_fall` is 1 to Z (A high). The kit does not say how it measured its disable tables, and no "
             "stated definition that we tried reproduces both of its edges (design review R58, R60, R66). The tables "
             "below are therefore a comparison of two definitions. No bound is held here. Our tables are judged "
             "against direct runs of our own definition by `make disable-check`.", ""]
    lines += sweep_section(sweep_date)
    lines += ["## Against the kit", "",
             "Each row is one slew of the kit's first load column. Our value is our table interpolated at that "
             "slew and the kit's load, which is flat with load by construction. The percentage is of the kit's "
             "value, so it is large where the kit's value is near zero.", ""]
    summary = []
    for name in CORNERS:
        kit_tables = disable_tables("library (kit) {\n" + kit.cell_text(shipped[name], CELL) + "\n}\n")
        ours = disable_tables((Path(build) / "kit" / name / f"{CELL}.lib").read_text())
        lines += [f"### {name}", "", "| Edge | Slew (ns) | Kit (ps) | Ours (ps) | Ours less kit (ps) | Of the kit |",
                  "|---|---|---|---|---|---|"]
        for table, edge in EDGES.items():
            slews, loads, values = kit_tables[table]
            differences, percents = [], []
            for slew, row in zip(slews, values):
                kit_value = row[0] * 1000
                our_value = grid.bilinear(*ours[table], slew, loads[0]) * 1000
                differences.append(our_value - kit_value)
                percents.append((our_value - kit_value) / abs(kit_value) * 100)
                lines.append(f"| {edge} | {slew:g} | {kit_value:.1f} | {our_value:.1f} | {our_value - kit_value:+.1f} "
                             f"| {percents[-1]:+.0f}% |")
            summary.append((name, edge, max(differences, key=abs), statistics.median(differences),
                            max(percents, key=abs), statistics.median(percents)))
        lines.append("")
    lines += ["### Summary", "", "| Corner | Edge | Largest difference (ps) | Median difference (ps) | "
              "Largest of the kit | Median of the kit |", "|---|---|---|---|---|---|"]
    for name, edge, largest, median, largest_percent, median_percent in summary:
        lines.append(f"| {name} | {edge} | {largest:+.1f} | {median:+.1f} | {largest_percent:+.0f}% | "
                     f"{median_percent:+.0f}% |")
    Path("doc/disable.md").write_text("\n".join(lines) + "\n")
    print("wrote doc/disable.md")


if __name__ == "__main__":
    main(*sys.argv[1:])
