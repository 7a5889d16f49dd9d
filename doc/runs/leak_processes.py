"""The leak study of nor4b_2 at ss and ff beside tt, as a section of doc/leak.md.

Reads the CSV files that `knit-corners leak --process P` wrote for each process and replaces the part of
doc/leak.md after the marker line with: per process, the least-leakage state at the coldest, a middle and
the hottest temperature, the span of the states there, and the count of crossovers by status. Run from the
project root after `make leak` and `make leak-ssff`:
    PYTHONPATH=src .venv/bin/python doc/runs/leak_processes.py REVISION DATE tt=build/leak ss=build/leak_ss ...
"""
import csv
import sys
from pathlib import Path

from process_sections import read_runs, write_section

MARKER = "<!-- doc/runs/leak_processes.py writes the section below from the runs that it names, and writes it again on each run. -->"
CELL = "sky130_fd_sc_hd__nor4b_2"
SHOWN = (-40.0, 25.0, 125.0)


def read(folder):
    folder = Path(folder)
    leakage = {}
    with open(folder / f"{CELL}_leak.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            leakage.setdefault(float(row["temperature_C"]), {})[row["state"]] = float(row["leakage_W"])
    with open(folder / f"{CELL}_crossovers.csv", newline="") as handle:
        crossovers = list(csv.DictReader(handle))
    if not leakage:
        raise SystemExit(f"{folder} holds no leakage rows")
    return leakage, crossovers


def pico(watt):
    return f"{watt * 1e12:.3g} pW"


def section(revision, date, runs):
    lines = [MARKER, "", "## ss and ff beside tt, 1.8 V", "",
             f"From `knit-corners leak --process P --cell {CELL} --temps -40:125:5` at each process (`make leak` and "
             f"`make leak-ssff`), run on {revision} on {date}. The least-leakage state is the least of all 16; the "
             "span is that of the 16 states.", "",
             "| Process | Temperature | Least-leakage state | Leakage | Span of the states |",
             "|---|---|---|---|---|"]
    for process, (leakage, _) in runs.items():
        for temp in SHOWN:
            if temp not in leakage:
                raise SystemExit(f"{process}: no run at {temp:g} C")
            states = leakage[temp]
            least = min(states, key=states.get)
            lines.append(f"| {process} | {temp:g} C | {least} | {pico(states[least])} | "
                         f"{pico(min(states.values()))} to {pico(max(states.values()))} |")
    lines += ["", "| Process | Crossovers | Confirmed | Lowest | Highest |", "|---|---|---|---|---|"]
    for process, (_, crossovers) in runs.items():
        found = [float(row["crossover_C"]) for row in crossovers if row["crossover_C"]]
        confirmed = sum(row["status"] == "confirmed" for row in crossovers)
        lines.append(f"| {process} | {len(crossovers)} | {confirmed} | "
                     f"{f'{min(found):.1f} C' if found else 'none'} | {f'{max(found):.1f} C' if found else 'none'} |")
    return "\n".join(lines) + "\n"


def main(revision, date, *pairs):
    write_section("doc/leak.md", MARKER, section(revision, date, read_runs(pairs, read)))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
