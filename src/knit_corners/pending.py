import argparse
import fnmatch
import hashlib
import json
import re
import sys
from pathlib import Path

ACCURACY = re.compile(r"(:arcs(:|$)|:reference(:|$)|^knit:accuracy:)")
_ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")
GROUP_PREFIX = "knit:left_out:"


class PendingError(RuntimeError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line.strip())
        if not match or ":" not in match["key"]:
            raise PendingError(f"{path}:{number}: cannot read the row {line.strip()!r}")
        rows.append((match["key"], match["reason"]))
    return rows


def pending_cells(rows, configurations, corner, cells):
    """Cells that a pending row NAME:liberty:CELL/CORNER/present leaves out of the corner's library.

    NAME and the item may hold signoff's wildcard *, as in sky130hd*:liberty:*ebufn_2/*/present.
    """
    found = []
    for key, _ in rows:
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "liberty" or parts[2].count("/") != 2:
            continue
        if not any(fnmatch.fnmatchcase(name, parts[0]) for name in configurations):
            continue
        found += [cell for cell in cells if cell not in found
                  and fnmatch.fnmatchcase(f"{cell}/{corner}/present", parts[2])]
    return found


def group_key(netlist, cell, corner, arc):
    """The row that names a timing group left out of one corner's library of one netlist kind."""
    return f"{GROUP_PREFIX}{netlist}/{cell}/{corner}/{arc.related_pin}-{arc.pin}/{arc.timing_type}"


def group_rows(rows, netlist, cell, corner, arc):
    """The rows that name this group, with signoff's wildcard * honoured in the item."""
    key = group_key(netlist, cell, corner, arc)
    return [(row, reason) for row, reason in rows
            if row.startswith(GROUP_PREFIX) and fnmatch.fnmatchcase(key, row)]


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if ACCURACY.search(key)]


def report_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def stand_in(record, report):
    """(rows, configuration) of the stand-in check's record if it passed on this very report, else
    (None, the reason it does not count); a record that names no configuration serves every one."""
    if record is None or report is None:
        return None, "no stand-in check record and signoff report were given"
    try:
        found = json.loads(Path(record).read_text())
        digest = report_digest(report)
        passed, judged, rows = found["passed"], found["report_sha256"], found["rows"]
        configuration = found.get("configuration")
    except OSError as error:
        return None, f"cannot read {error.filename}: {error.strerror}"
    except (ValueError, KeyError, TypeError) as error:
        return None, f"the stand-in record {record} is garbled ({error})"
    if judged != digest:
        return None, f"the stand-in record {record} judged another signoff report than {report}"
    if passed is not True:
        return None, f"the stand-in check of {record} did not pass"
    return (rows, configuration), None


def gate(rows, record=None, report=None):
    """Errors for accuracy rows that may not stand.

    The only one allowed is a 'tool:' row on arcs items that the stand-in table check judged and
    passed on this run's signoff report. record and report may be lists, one pair a configuration,
    and then every pair whose configuration the row's NAME matches must cover the row, and one
    such pair at least must be given.
    """
    records = record if isinstance(record, list) else [record]
    reports = report if isinstance(report, list) else [report]
    if len(records) != len(reports):
        return [f"{len(records)} stand-in records for {len(reports)} signoff reports"]
    judged = [stand_in(one, other) for one, other in zip(records, reports)]
    errors = []
    for key, reason in accuracy_rows(rows):
        parts = key.split(":", 2)
        if len(parts) != 3 or parts[1] != "arcs" or not reason.startswith("tool:"):
            errors.append(f"{key} names an accuracy check, which must pass and never be pending")
            continue
        matched = 0
        for (found, why), one in zip(judged, records):
            if found is None:
                errors.append(f"{key} is a 'tool:' row on arcs items, but {why}")
                continue
            covered, configuration = found
            if configuration is not None and not fnmatch.fnmatchcase(configuration, parts[0]):
                continue
            matched += 1
            if key not in covered:
                errors.append(f"{key} is a 'tool:' row on arcs items that the stand-in check of {one} did not judge")
        if matched == 0 and all(found is not None for found, _ in judged):
            errors.append(f"{key} is a 'tool:' row on arcs items, but no stand-in check record of a configuration "
                          f"that it names was given")
    return errors


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="pending", description="print the pending list and gate its rows")
    arguments.add_argument("path", nargs="?", default="signoff/pending")
    arguments.add_argument("--standin", action="append", default=[],
                           help="a stand-in table check's record of this run, one a configuration")
    arguments.add_argument("--report", action="append", default=[],
                           help="the signoff report.json that that stand-in check judged, in the same order")
    args = arguments.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        rows = read_rows(args.path)
    except PendingError as error:
        print(f"pending: error: {error}", file=sys.stderr)
        return 1
    print(f"{args.path}: {len(rows)} open rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    errors = gate(rows, args.standin or None, args.report or None)
    for error in errors:
        print(f"pending: error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
