"""Which load signoff's re-simulation of ebufn_2 puts on Z: the index, or the index less Z's capacitance.

Run from the project root after `signoff run signoff/sky130hd.toml`:
    PYTHONPATH=src .venv/bin/python doc/runs/z_convention.py
"""
import json
import re

from knit_corners import capacitance, characterize
from knit_corners.corner import parse_corner
from knit_corners.delay import Job, drive_estimates, run_jobs
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Runner

CELL = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_025C_1v80"
ITEM = re.compile(r"at slew ([\d.]+) ps .*?, load ([\d.]+) fF")

report = json.load(open("build/signoff/sky130hd/report.json"))
items = [item for item in report["checks"]["arcs"]["items"]
         if item["name"].startswith(f"{CELL}/{CORNER}/") and "/A-Z/" in item["name"]
         and not item["name"].endswith("between")]
if not items:
    raise SystemExit(f"report.json has no {CELL} A-Z items at {CORNER}")

setup = make_setup(parse_corner("tt:1.80V:25C"))
runner = Runner("build/probe", workers=4)
cell = read_facts(CELL, setup.grid_source)
own = capacitance.measure_outputs(setup, runner, cell)["Z"]["capacitance"]
(arc,) = [arc for arc in characterize.cell_arcs(cell) if arc.timing_type == "combinational"]
print(f"{CELL} at {CORNER}: Z capacitance {own * 1000:.4f} fF")
print(f"{'item':32} {'signoff':>9} {'index less Z':>13} {'bare index':>11}")
for item in items:
    slew_ps, load_ff = (float(x) for x in ITEM.search(item["text"]).groups())
    kind, edge = item["name"].split("/")[2], item["name"].split("/")[-1]
    name = f"cell_{edge}" if kind == "delay" else f"{edge}_transition"
    point = (slew_ps / 1000, load_ff / 1000)
    found = []
    for offset in (own, 0.0):
        job = Job(cell, arc, arc.states[0], [point], load_offset=offset)
        drive_estimates(setup, runner, [job])
        job.points = [point]
        run_jobs(setup, runner, [job])
        found.append(job.results[point][name] * 1000)
    print(f"{kind + ' ' + edge + f' at {load_ff:g} fF':32} {item['ngspice_ps'][0]:9.2f} {found[0]:13.2f} {found[1]:11.2f}")
