"""Writes doc/grid.md, the report of the `make grid` runs, from what they left in the build folder: a
section for each configuration that the runs file names (the tt grid in signoff/sky130hd_grid.toml, ss
and ff in signoff/sky130hd_grid_ssff.toml), with the date, cores, wall time and tree of its run.

Per corner: the grid source, the table points and largest grid, transients and CPU-seconds
(ngspice's and Python's, `cpu_seconds`) from char.json, the largest delay or slew error of signoff's
arcs items, and the release verdict. Then inv_8 and nor4b_2 A to Y delays over the grid at one fixed
point, the middle index values of each cell's table in the shipped tt_025C_1v80 file, interpolated
in each corner's library.
Run from the project root after `make grid`:
    PYTHONPATH=src .venv/bin/python doc/runs/grid_report.py BUILD doc/runs/grid_runs.json
"""
import fnmatch
import json
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from knit_corners import grid, kit, release
from knit_corners.corner import Corner
from knit_corners.pending import read_rows

SUPPLIES = [1.2, 1.4, 1.6, 1.8]
TEMPERATURES = [-40, 25, 85, 125]
CELLS = [("sky130_fd_sc_hd__inv_8", "A", "Y"), ("sky130_fd_sc_hd__nor4b_2", "A", "Y")]


def text(value):
    return str(value).strip().strip('"')


def timing_table(cell, pin, related, name):
    for found in cell.get_groups("pin"):
        if text(found.args[0]) != pin:
            continue
        for timing in found.get_groups("timing"):
            if text(timing["related_pin"]) == related:
                (table,) = timing.get_groups(name)
                return ([float(x) for x in table.get_array("index_1").flatten()],
                        [float(x) for x in table.get_array("index_2").flatten()], table.get_array("values").tolist())
    raise ValueError(f"no {name} table of {related} to {pin}")


def cell_group(library, name):
    (cell,) = [cell for cell in library.get_groups("cell") if text(cell.args[0]) == name]
    return cell


def reference_points():
    """Middle slew and load of each cell's kit table at tt_025C_1v80."""
    shipped = [entry for entry in kit.get(kit.DEFAULT).shipped_libraries() if entry.corner.name == "tt_025C_1v80"][0].path
    points = {}
    for name, related, pin in CELLS:
        library = parse_liberty(kit.header_text(shipped) + kit.cell_text(shipped, name) + "\n}\n")
        slews, loads, _ = timing_table(cell_group(library, name), pin, related, "cell_rise")
        points[name] = (slews[len(slews) // 2], loads[len(loads) // 2])
    return points


def arc_errors(report, corner):
    """Largest delay or slew error of the corner's arcs items that passed, and of those that did not.

    The error is the table's figure against signoff's slowest side state, as signoff judges it.
    """
    worst = {"pass": None, "other": None}
    for item in release.corner_items(report, corner)["arcs"]:
        kind = item["name"].split("/")[2]
        if kind not in ("delay", "slew") or "table_ps" not in item or not item.get("ngspice_ps"):
            continue
        slowest = max(item["ngspice_ps"])
        error = (item["table_ps"] - slowest) / abs(slowest) * 100
        key = "pass" if item["status"] == "pass" else "other"
        if worst[key] is None or abs(error) > abs(worst[key][0]):
            worst[key] = (error, item["name"])
    return worst


def corner_lines(build, configuration, processes, run):
    """One configuration's section: each corner's figures, the totals and each corner's release."""
    corners = [Corner(process, vdd, temp).name for process in processes for vdd in SUPPLIES for temp in TEMPERATURES]
    report = release.read_report(build / "signoff" / configuration / "report.json")
    configured = release.configured_corners(f"signoff/{configuration}.toml")
    verdicts = release.verdicts(report, configured)
    lines = [f"## {' and '.join(processes)}", "",
             f"From the `make grid` run of {run['date']} on {run['cores']}, which took {run['minutes']} minutes, on "
             f"{run['where']}. Figures are of that run's ngspice runs, its signoff report on "
             f"`signoff/{configuration}.toml` and the stand-in table check's record in "
             f"`build/standin/{configuration}.json`.", "",
             "| Corner | Grid source | Table points | Largest grid | Transients | CPU-seconds | Largest passed arc error "
             "| Largest open arc error | Released |", "|---|---|---|---|---|---|---|---|---|"]
    total = 0.0
    for corner in corners:
        record_path = build / "kit" / corner / "char.json"
        if not record_path.exists():
            lines.append(f"| {corner} | no char.json | | | | | | | no |")
            continue
        record = json.loads(record_path.read_text())
        grids = [arc["grid"] for cell in record["cells"].values() for arc in cell["arcs"].values()]
        seconds = record["cpu_seconds"]["ngspice"] + record["cpu_seconds"]["python"]
        total += seconds
        largest = max(grids, key=lambda size: size[0] * size[1])
        errors = arc_errors(report, corner) if corner in configured else {"pass": None, "other": None}
        shown = {key: f"{value[0]:+.1f}% ({value[1].split('/')[0].removeprefix('sky130_fd_sc_hd__')} "
                      f"{'/'.join(value[1].split('/')[2:])})" if value else "none"
                 for key, value in errors.items()}
        released = verdicts.get(corner, (False, "not in the configuration"))
        lines.append(f"| {corner} | {record['grid_source'].removeprefix('sky130_fd_sc_hd__')} | "
                     f"{sum(a * b for a, b in grids)} | {largest[0]}x{largest[1]} | {record['runs']['transients']} | "
                     f"{seconds:.0f} | {shown['pass']} | {shown['other']} | "
                     f"{'yes' if released[0] else 'no'} |")
    pending = read_rows("signoff/pending")
    rows = [key for key, reason in pending if reason.startswith("tool:")]
    present = {key: reason for key, reason in pending}
    standin = json.loads((build / "standin" / f"{configuration}.json").read_text())
    lines += ["", f"CPU-seconds over these corners: {total:.0f}. signoff's verdict on `signoff/{configuration}.toml` "
              f"was SIGNOFF {report['verdict']}.", "", f"### Release, {' and '.join(processes)}", ""]
    for corner in corners:
        passed, why = verdicts.get(corner, (False, "not in the configuration; see signoff/pending"))
        if corner not in configured:
            reason = present.get(f"{configuration}:liberty:{corner}/present", "no row in signoff/pending")
            lines.append(f"- {corner}: not released. It has no library in the configuration: {reason}.")
            continue
        failed = [item for check, items in release.corner_items(report, corner).items() for item in items
                  if item["status"] != "pass"]
        under = sum(any(fnmatch.fnmatchcase(f"{configuration}:arcs:{item['name']}", row) for row in rows)
                    for item in failed)
        corner_standin = standin["corners"].get(corner, {})
        second = corner_standin.get("second_simulation", {})
        lines.append(f"- {corner}: {'released' if passed else 'not released'}. {len(failed)} items did not pass, "
                     f"{under} of them under the 'tool:' rows. The stand-in table check's worst point was "
                     f"{corner_standin.get('worst_ratio', float('nan')):.3f} of the bound, and at "
                     f"{second.get('item', 'no item')} the bare index gave signoff's figure within "
                     f"{second.get('bare_apart_percent', float('nan')):.2f}%.")
    return corners, lines + [""]


def main(build, runs):
    """doc/grid.md from the build and the description of each configuration's run in the runs file."""
    build = Path(build)
    described = json.loads(Path(runs).read_text())
    points = reference_points()
    lines = ["# The grid", "",
             f"Generated by `doc/runs/grid_report.py` from the build folder of the `make grid` runs that "
             f"`{runs}` names, one section a configuration.", ""]
    every = []
    for run in described:
        corners, section = corner_lines(build, run["configuration"], run["processes"], run)
        every += corners
        lines += section
    lines += ["## inv_8 and nor4b_2 delay over the grid", "",
              "A to Y, in ps, at the middle index values of each cell's table in the shipped tt_025C_1v80 file "
              "(" + "; ".join(f"{name.removeprefix('sky130_fd_sc_hd__')}: slew {slew * 1000:g} ps, load "
                              f"{load * 1000:g} fF" for name, (slew, load) in points.items()) +
              "), interpolated in each corner's merged library.", "",
              "| Corner | " + " | ".join(f"{name.removeprefix('sky130_fd_sc_hd__')} {edge}" for name, _, _ in CELLS
                                       for edge in ("rise", "fall")) + " |",
              "|---|" + "---|" * (2 * len(CELLS))]
    for corner in every:
        path = build / "kit" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
        if not path.exists():
            lines.append(f"| {corner} |" + " no library |" * (2 * len(CELLS)))
            continue
        library = parse_liberty(path.read_text())
        row = []
        for name, related, pin in CELLS:
            for edge in ("rise", "fall"):
                slews, loads, values = timing_table(cell_group(library, name), pin, related, f"cell_{edge}")
                row.append(f"{1000 * grid.bilinear(slews, loads, values, *points[name]):.1f}")
        lines.append(f"| {corner} | " + " | ".join(row) + " |")
    Path("doc/grid.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
