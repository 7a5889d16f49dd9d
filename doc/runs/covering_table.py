"""Prints the before-and-after table of doc/refinement.rst from the char.json files of two builds."""
import json
import sys
from pathlib import Path

PREFIX = "sky130_fd_sc_hd__"
CORNERS = ["tt_025C_1v80", "tt_n40C_1v40", "tt_125C_1v80"]
COLUMNS = ["transients", "points", "ngspice_seconds"]


def cells_of(build, corner):
    record = json.loads((Path(build) / "kit" / corner / "char.json").read_text())
    if "by_cell" not in record:
        raise SystemExit(f"{build}: the char.json of {corner} has no by_cell counts")
    return record["by_cell"], record["cpu_seconds"], record["runs"]


def main(before, after):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Cell",
             "     - Transients, before", "     - Transients, after",
             "     - Simulated points, before", "     - Simulated points, after",
             "     - ngspice seconds, before", "     - ngspice seconds, after"]
    totals = []
    for corner in CORNERS:
        (first, first_cpu, first_runs), (second, second_cpu, second_runs) = cells_of(before, corner), \
            cells_of(after, corner)
        for cell in first:
            lines.append(f"   * - {corner}")
            lines.append(f"     - {cell.removeprefix(PREFIX)}")
            for column in COLUMNS:
                for counts in (first, second):
                    value = counts[cell][column]
                    lines.append(f"     - {value:.0f}")
        totals.append((corner, first_runs["transients"], second_runs["transients"],
                       first_cpu["ngspice"] + first_cpu["python"], second_cpu["ngspice"] + second_cpu["python"]))
    print("\n".join(lines))
    print()
    for corner, transients_before, transients_after, seconds_before, seconds_after in totals:
        print(f"{corner}: {transients_before} transients before, {transients_after} after "
              f"({transients_after / transients_before:.1%}); {seconds_before:.0f} core-seconds before, "
              f"{seconds_after:.0f} after ({seconds_after / seconds_before:.1%})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: covering_table.py BEFORE_BUILD AFTER_BUILD")
    main(*sys.argv[1:])
