"""The acceptance runs of the leakage method on the extracted netlists (design review R74, R76, R77).

Solves every input state of each cell at ss_n40C_1v28, ff_n40C_1v95 and ss_100C_1v60 by char's
method (Newton; where it falls back, Newton without the devices' series resistance; where that falls
back too, a settling transient; gmin lowered where its junction share shows) with the project's
.spiceinit, and runs the least state's gmin proof. Where Newton solves a state at gmin 1e-18, Newton
without the series resistance is run on it as well, on every such state, and the settling transient
on the first COMPARED such states of each cell in input order, and each figure is compared with
Newton's. Writes a JSON record and a Markdown report, and exits 1 where a state is left unsolved or a
gmin proof fails, so that `make` shows it.
Run from the project root after `make extract`:
    PYTHONPATH=src .venv/bin/python doc/runs/leak_settle.py BUILD RECORD REPORT JOBS CELL...
"""
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from knit_corners import leakage
from knit_corners.cells import input_states
from knit_corners.corner import parse_corner
from knit_corners.setup import CharacterisationError, make_setup
from knit_corners.spice import Runner

CORNERS = ("ss:1.28V:-40C", "ff:1.95V:-40C", "ss:1.60V:100C")
COMPARED = 8
# the comparison's transients stop at 10000 s: at 100000 s one runs up to an hour
COMPARED_STOPS = leakage.SETTLE_STOPS[:2]
BARE_SHOWN = 8      # rows of the largest differences without the series resistance


def run_cell(runner, setup, netlist, name):
    facts = setup.facts(name, netlist)
    figures, unsolved = leakage.solve(setup, runner, facts, list(input_states(facts.inputs)))
    proof = None
    if not unsolved:
        try:
            proof = leakage.prove_gmin(setup, runner, facts, figures)
        except CharacterisationError as error:
            proof = {"failed": str(error)}
    compared = []
    newton = [figure for figure in figures if figure.method == "newton" and figure.point.gmin == leakage.GMIN]
    bare = []
    # every state that Newton solves, at the gmin of its figure
    for gmin in sorted({figure.point.gmin for figure in figures if figure.method == "newton"}, reverse=True):
        solved = [figure for figure in figures if figure.method == "newton" and figure.point.gmin == gmin]
        runs = [leakage.LeakRun(setup.corner.temp, figure.levels, gmin) for figure in solved]
        for figure, point in zip(solved, leakage.newton_points(setup, runner, facts, runs, bare=True)):
            found = {"when": figure.when, "gmin": gmin, "newton_watt": figure.power}
            if point is None:
                found["fell_back"] = True
            else:
                found |= {"bare_watt": point.dissipated,
                          "apart_percent": (point.dissipated - figure.power) / figure.power * 100}
            bare.append(found)
    for figure in newton[:COMPARED]:
        settled, record = leakage.settle(setup, runner, facts, figure.levels, figure.point.gmin,
                                         stops=COMPARED_STOPS)
        found = {"when": figure.when, "newton_watt": figure.power}
        if settled is None:
            found["unsettled"] = record
        else:
            found |= {"settled_watt": settled.dissipated, "stop_s": record["stop_s"],
                      "apart_percent": (settled.dissipated - figure.power) / figure.power * 100}
        compared.append(found)
    return {"cell": name, "record": leakage.leakage_record(figures, unsolved), "gmin_proof": proof,
            "compared": compared, "bare": bare}


def main(build, record_path, report_path, jobs, *cells):
    build = Path(build)
    netlist = str(build / "extracted" / "{cell}.spice")
    runner = Runner(build, workers=int(jobs))
    start = time.monotonic()
    tasks = [(make_setup(parse_corner(text), netlist), name) for text in CORNERS for name in cells]
    # the cells side by side on a pool of their own, so that each cell's settling transients can share
    # the runner's workers; at most twice JOBS ngspice processes run at once
    with ThreadPoolExecutor(int(jobs)) as cells_pool:
        results = list(cells_pool.map(lambda task: run_cell(runner, task[0], netlist, task[1]), tasks))
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    record = {"corners": {}, "wall_seconds": round(time.monotonic() - start, 1), "ngspice": dict(runner.stats),
              "revision": revision or "unknown", "stops": list(leakage.SETTLE_STOPS), "date": time.strftime("%Y-%m-%d", time.gmtime()), "jobs": int(jobs)}
    for (setup, _), result in zip(tasks, results):
        record["corners"].setdefault(setup.corner.name, []).append(result)
    Path(record_path).write_text(json.dumps(record, indent=1) + "\n")
    Path(report_path).write_text(report(record))
    failed = [(corner, result["cell"]) for corner, found in record["corners"].items() for result in found
              if result["record"]["unsolved"] or (result["gmin_proof"] or {}).get("failed")]
    for corner, cell in failed:
        print(f"{corner} {cell}: a state unsolved or the gmin proof failed; see {report_path}")
    return 1 if failed else 0


def report(record):
    lines = ["# Leakage on the extracted netlists at the cold and hot report corners", "",
             f"Generated by `doc/runs/leak_settle.py` (`make leak-settle`) from its run on {record['revision']} "
             f"({record['date']}, {record['jobs']} workers), which took {record['wall_seconds']:.0f} s for "
             f"{record['ngspice']['processes']} ngspice runs, {record['ngspice']['cached']} decks more read from the "
             "cache of earlier runs; the settling "
             f"transient stopping at {record['stops'][-1]:g} s, and at {COMPARED_STOPS[-1]:g} s where it is run "
             "against Newton. Each state's method (Newton; Newton without "
             "the devices' series resistance where Newton falls back; a settling transient where both fall "
             "back), the states that no method solved, the gmin proof of each cell's least state, and both "
             "other methods against Newton on states that Newton solves.", "",
             "| Corner | Cell | States | Newton | Without series R | Settled | Lowered gmin | Unsolved | gmin proof |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, found in record["corners"].items():
        for result in found:
            unsolved = result["record"]["unsolved"]
            states = [state for when, state in result["record"]["states"].items() if when not in unsolved]
            proof = result["gmin_proof"]
            shown = ("not run" if proof is None else proof["failed"] if "failed" in proof
                     else f"{proof['moved_percent']:.3f}% ({proof['method']})")
            lines.append(f"| {corner} | {result['cell'].split('__')[-1]} | "
                         f"{len(states) + len(unsolved)} | "
                         f"{sum(state['method'] == 'newton' for state in states)} | "
                         f"{sum(state['method'] == 'newton_no_rs' for state in states)} | "
                         f"{sum(state['method'] == 'settled' for state in states)} | "
                         f"{sum(state['gmin'] < leakage.GMIN for state in states)} | "
                         f"{len(unsolved)} | {shown} |")
    lines += ["", "## States that no method solved", ""]
    unsolved = [(corner, result["cell"], when, reason) for corner, found in record["corners"].items()
                for result in found for when, reason in result["record"]["unsolved"].items()]
    lines += [f"- {corner} {cell.split('__')[-1]} {when}: {reason}" for corner, cell, when, reason in unsolved] or ["None."]
    lines += ["", "## Held at the rails", "",
              "States whose Newton point left a node outside the rails by a thousandth of the supply, solved "
              "again with those nodes held at the nearer rail; the figure stands where it moved by less than 0.1%.", ""]
    held = [(corner, result["cell"], when, state) for corner, found in record["corners"].items() for result in found
            for when, state in result["record"]["states"].items() if "held_at_rails" in state]
    lines += [f"- {corner} {cell.split('__')[-1]} {when} ({state['method']}, gmin {state['gmin']:g} S): "
              + ", ".join(f"{node} at {volts:.6g} V" for node, volts in state["held_at_rails"]["nodes"].items())
              + f"; the figure moved {state['held_at_rails']['figure_moved_percent']:.2e}%"
              for corner, cell, when, state in held] or ["None."]
    lines += ["", "## Without series resistance against Newton", ""]
    bare = [(corner, result["cell"], found) for corner, results in record["corners"].items()
            for result in results for found in result["bare"]]
    apart = [item for item in bare if "apart_percent" in item[2]]
    if apart:
        lines.append(f"{len(apart)} states compared; on {len(bare) - len(apart)} more, Newton without the series "
                     "resistance fell back or left a node outside the rails. The largest differences:")
        lines.append("")
        lines += ["| Corner | Cell | State | gmin, S | Newton, W | Without series R, W | Apart |",
                  "|---|---|---|---|---|---|---|"]
        for corner, cell, found in sorted(apart, key=lambda item: -abs(item[2]["apart_percent"]))[:BARE_SHOWN]:
            lines.append(f"| {corner} | {cell.split('__')[-1]} | {found['when']} | {found['gmin']:g} | "
                         f"{found['newton_watt']:.5e} | {found['bare_watt']:.5e} | {found['apart_percent']:+.3f}% |")
        at_floor = [item for item in apart if item[2]["gmin"] == leakage.GMIN]
        corner, cell, worst = max(at_floor or apart, key=lambda item: abs(item[2]["apart_percent"]))
        lines += ["", f"At gmin {leakage.GMIN:g} S, where {len(at_floor)} of them were compared, the largest "
                      f"difference was {worst['apart_percent']:+.3f}% ({corner} {cell.split('__')[-1]} {worst['when']})."]
    else:
        lines.append(f"{len(bare)} states compared; on none did Newton without the series resistance give a "
                     "solution within the rails.")
    lines += ["", "## Settled against Newton", ""]
    compared = [(corner, result["cell"], found) for corner, results in record["corners"].items()
                for result in results for found in result["compared"]]
    apart = [item for item in compared if "apart_percent" in item[2]]
    if apart:
        corner, cell, worst = max(apart, key=lambda item: abs(item[2]["apart_percent"]))
        lines.append(f"{len(apart)} states compared, {len(compared) - len(apart)} not settled. The largest "
                     f"difference was {worst['apart_percent']:+.3f}% ({corner} {cell.split('__')[-1]} "
                     f"{worst['when']}: Newton {worst['newton_watt']:.4e} W, settled {worst['settled_watt']:.4e} W).")
    else:
        lines.append(f"{len(compared)} states compared, none settled.")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
