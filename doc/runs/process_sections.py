"""What doc/runs/leak_processes.py and doc/runs/inversion_processes.py share: the process=FOLDER
arguments read, and the section of a document after its marker line written again."""
from pathlib import Path


def read_runs(pairs, read):
    """process -> read(folder) for each PROCESS=FOLDER argument."""
    runs = {}
    for pair in pairs:
        process, equals, folder = pair.partition("=")
        if not equals or not process or not folder:
            raise SystemExit(f"{pair!r} is not of the form PROCESS=FOLDER")
        runs[process] = read(folder)
    return runs


def write_section(path, marker, section):
    """The document at path up to its marker line, then section, which starts with that line."""
    path = Path(path)
    kept = path.read_text().split(marker)[0].rstrip("\n") + "\n\n"
    path.write_text(kept + section)
    print(f"wrote {path}")
