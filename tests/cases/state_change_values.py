"""Writes state_change_values.json: ngspice values of a221oi_1 A1 to Y where its slowest side state changes.

Run from the project root: PYTHONPATH=src .venv/bin/python tests/cases/state_change_values.py [build]
"""
import bisect
import json
import sys
from pathlib import Path

from knit_corners import characterize
from knit_corners.corner import parse_corner
from knit_corners.delay import Job, drive_estimates, run_jobs
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Runner

CELL = "sky130_fd_sc_hd__a221oi_1"
ARC = "A1->Y"
CORNER = "tt:1.40V:-40C"
# a random probe found the old table's fall slew 9.6% above the slowest state's here
POINT = (0.0204, 0.000928)
PROBE_SHARES = (0.2, 0.45, 0.7, 0.95)


def key(point):
    return f"{point[0]!r},{point[1]!r}"


def main(build):
    setup = make_setup(parse_corner(CORNER))
    runner = Runner(build, workers=4)
    cell = read_facts(CELL, setup.grid_source)
    (arc,) = [arc for arc in characterize.cell_arcs(cell) if arc.label == ARC]

    # the grid source's interval that holds the probe's point
    i = bisect.bisect_right(cell.slews, POINT[0]) - 1
    j = bisect.bisect_right(cell.loads["Y"], POINT[1]) - 1
    cell.slews = cell.slews[i:i + 2]
    cell.loads = {"Y": cell.loads["Y"][j:j + 2]}
    jobs = [Job(cell, arc, state, []) for state in arc.states]
    drive_estimates(setup, runner, jobs)

    # every point that refinement asks for, state by state
    recorded = {job.state.when(cell.inputs): {} for job in jobs}

    def recording(setup, runner, batch):
        run_jobs(setup, runner, batch)
        for job in batch:
            for point in job.points:
                recorded[job.state.when(cell.inputs)][key(point)] = job.results[point]

    characterize.run_jobs = recording
    (model,) = characterize.characterise_arcs(setup, runner, [jobs])

    # off-grid points inside the interval, none of them a refinement point
    slews, loads = cell.slews, cell.loads["Y"]
    probes = [(slews[0] + a * (slews[1] - slews[0]), loads[0] + b * (loads[1] - loads[0]))
              for a in PROBE_SHARES for b in PROBE_SHARES]
    checks = [Job(cell, arc, job.state, probes, job.drive_ohm, lag=job.lag) for job in jobs]
    run_jobs(setup, runner, checks)
    record = {
        "generator": "tests/cases/state_change_values.py", "ngspice": runner.version, "corner": CORNER,
        "cell": CELL, "arc": ARC, "slews": slews, "loads": loads,
        "grid": [model.slews, model.loads],
        "refined": recorded,
        "probes": {job.state.when(cell.inputs): {key(point): job.results[point] for point in probes}
                   for job in checks},
    }
    (Path(__file__).parent / "state_change_values.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{CELL} {ARC}: grid {len(model.slews)}x{len(model.loads)}, "
          f"{sum(len(points) for points in recorded.values())} state points recorded")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
