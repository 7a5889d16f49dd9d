import re
import sys
from pathlib import Path

ACCURACY = re.compile(r"(:arcs(:|$)|:reference(:|$)|^knit:accuracy:)")
_ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")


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


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if ACCURACY.search(key)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read_rows(path)
    except PendingError as error:
        print(f"pending: error: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} open rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    gates = accuracy_rows(rows)
    for key, _ in gates:
        print(f"pending: error: {key} names an accuracy check, which must pass and never be pending",
              file=sys.stderr)
    return 1 if gates else 0


if __name__ == "__main__":
    sys.exit(main())
