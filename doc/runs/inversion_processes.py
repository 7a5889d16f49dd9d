"""The inversion study at ss and ff beside tt, as a section of doc/inversion.md.

Reads the delays.csv and flips.csv that `knit-corners inversion --process P` wrote for each process and
replaces the part of doc/inversion.md after the marker line with: per process and supply, how many arc
edges are faster when hot, and every flip with its supply. Run from the project root after
`make inversion` and `make inversion-ssff`:
    PYTHONPATH=src .venv/bin/python doc/runs/inversion_processes.py REVISION DATE tt=build/inversion ss=... ff=...
"""
import csv
import sys
from pathlib import Path

from knit_corners.studies.inversion import RESOLUTION_PERCENT, sign
from process_sections import read_runs, write_section

MARKER = "<!-- doc/runs/inversion_processes.py writes the section below from the runs that it names, and writes it again on each run. -->"


def read(folder):
    folder = Path(folder)
    delays = {}
    with open(folder / "delays.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            key = (row["cell"].removeprefix("sky130_fd_sc_hd__"), row["arc"], row["edge"])
            delays.setdefault(key, {})[(float(row["vdd"]), float(row["temp"]))] = float(row["delay_ps"])
    with open(folder / "flips.csv", newline="") as handle:
        flips = list(csv.DictReader(handle))
    if not delays:
        raise SystemExit(f"{folder} holds no delays")
    return delays, flips


def section(revision, date, runs):
    first = next(iter(runs.values()))[0]
    temperatures = sorted({temp for values in first.values() for _, temp in values})
    supplies = sorted(vdd for vdd in {vdd for values in first.values() for vdd, _ in values}
                      if all((vdd, temp) in values for values in first.values() for temp in temperatures))
    cold, hot = temperatures[0], temperatures[-1]
    lines = [MARKER, "", "## ss and ff beside tt", "",
             f"From `knit-corners inversion --process P --vdd {','.join(f'{v:g}' for v in supplies)} --temps "
             f"{','.join(f'{t:g}' for t in temperatures)} --cells cells.txt` at each process (`make inversion` and "
             f"`make inversion-ssff`), run on {revision} on {date}, every process at the same slew and load, the "
             f"middle of each cell's table in the shipped tt_025C_1v80 file. An arc edge is faster when hot where "
             f"delay({hot:g} C) lies more than {RESOLUTION_PERCENT:g}% below delay({cold:g} C).", "",
             "| Process | Arc edges | " + " | ".join(f"Faster when hot at {v:g} V" for v in supplies) + " | Flips |",
             "|---|---|" + "---|" * (len(supplies) + 1)]
    for process, (delays, flips) in runs.items():
        faster = [sum(sign(values[(v, cold)], values[(v, hot)]) < 0 for values in delays.values()) for v in supplies]
        found = [flip for flip in flips if flip["flip_vdd"]]
        lines.append(f"| {process} | {len(delays)} | " + " | ".join(str(count) for count in faster) +
                     f" | {len(found)} ({sum(flip['confirmed'] == 'True' for flip in found)} confirmed) |")
    lines += ["", "| Process | Arc edge | Between | Flip supply | Confirmed |", "|---|---|---|---|---|"]
    for process, (_, flips) in runs.items():
        for flip in flips:
            edge = f"{flip['cell'].removeprefix('sky130_fd_sc_hd__')} {flip['arc']} {flip['edge']}"
            supply = f"{float(flip['flip_vdd']):.4f} V" if flip["flip_vdd"] else "none: the raw difference keeps its sign"
            lines.append(f"| {process} | {edge} | {flip['low_vdd']} V to {flip['high_vdd']} V | {supply} | "
                         f"{flip['confirmed']} |")
    return "\n".join(lines) + "\n"


def main(revision, date, *pairs):
    write_section("doc/inversion.md", MARKER, section(revision, date, read_runs(pairs, read)))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
