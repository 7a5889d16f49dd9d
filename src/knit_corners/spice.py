import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

DECKS = Path(__file__).parent / "decks"

_VALUE_LINE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = ?(?P<value>.*)$")
_FATAL = re.compile(r"(fatal error|timestep too small|singular matrix|no convergence|could not find|"
                    r"cannot open|can't find|unknown subckt|undefined parameter)", re.I)
# ngspice's last resort after gmin and source stepping fail; its point is no DC solution
_FALLBACK = re.compile(r"Transient op started", re.I)
# a singular matrix met by source stepping on its way to that fallback, with no value printed between
_STEPPING_SINGULAR = re.compile(r"^Warning: singular matrix:[^\n]*\n((?:(?![a-z][a-z0-9_]* = )[^\n]*\n)*?)"
                                r"(?=Note: Transient op started)", re.I | re.M)
CELL_COUNTS = ("runs", "transients", "points", "ngspice_seconds")


def without_stepping_singulars(output):
    """ngspice's output less every singular matrix met on the way to a transient-op fallback. One
    match ends at its fallback and keeps the lines between, so it runs until none is left: fa_1's
    admittance at ss_n40C_1v28 met two on the way to one fallback."""
    while True:
        fewer = _STEPPING_SINGULAR.sub(r"\1", output)
        if fewer == output:
            return output
        output = fewer


class SimulationError(RuntimeError):
    pass


# DECKS

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(DECKS),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)
_environment.filters["si"] = lambda value: f"{value:.6g}"


def render(template, **values):
    return _environment.get_template(template).render(**values)


@dataclass
class Deck:
    text: str
    includes: list                  # files that the deck's .include lines read
    label: str                      # cell, arc and state, for messages
    expects: dict = field(default_factory=dict)   # value name -> description of its point
    transients: int = 0
    points: int = 0                 # table points simulated
    cell: str = None                # for the transient count of each cell


@dataclass
class Result:
    values: dict
    missing: list
    cached: bool
    seconds: float = 0.0
    key: str = None
    output: str = None              # ngspice's output, for keeping the deck of a later failure
    fallbacks: list = field(default_factory=list)   # values charged to a transient-op fallback


# RUNNER

def ngspice_version(ngspice="ngspice"):
    try:
        done = subprocess.run([ngspice, "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise SimulationError(f"{ngspice} is not installed") from None
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SimulationError(f"cannot read the version of {ngspice}")


def parse_output(text, deck):
    """Values printed as 'name = number', and the values whose operating point came from the fallback.

    A garbled value of an expected name is an error. A fallback note is charged to the next
    expected value printed after it, or to the deck as a whole (None) if none follows.
    """
    values = {}
    fallbacks = []
    fallback_open = False
    for line in text.splitlines():
        if _FALLBACK.search(line):
            fallback_open = True
            continue
        match = _VALUE_LINE.match(line.strip())
        if not match or match["name"] not in deck.expects:
            continue
        if fallback_open:
            fallbacks.append(match["name"])
            fallback_open = False
        raw = match["value"].strip()
        if raw == "":
            continue            # failed measurement, reported as missing
        try:
            value = float(raw)
        except ValueError:
            raise SimulationError(f"{deck.label}: garbled value {raw!r} for {match['name']} "
                                  f"({deck.expects[match['name']]})") from None
        if not math.isfinite(value):
            raise SimulationError(f"{deck.label}: {match['name']} is {raw} ({deck.expects[match['name']]})")
        values[match["name"]] = value
    if fallback_open:
        fallbacks.append(None)
    missing = [name for name in deck.expects if name not in values]
    return values, missing, fallbacks


class Runner:
    """ngspice runs side by side, one folder and one thread each, with a cache keyed by the deck, the
    files it reads and the folders' .spiceinit, which loads the kit's compiled models."""

    def __init__(self, build, workers=None, ngspice="ngspice", executor=None, kit_name=None):
        from . import kit
        own = kit.get(kit_name or kit.DEFAULT)
        self.build = Path(build)
        self.cache = self.build / "cache"
        self.cache.mkdir(parents=True, exist_ok=True)
        self.ngspice = ngspice
        self.version = ngspice_version(ngspice)
        if shutil.which("stdbuf") is None:
            raise SimulationError("stdbuf (coreutils) is not installed; the runner needs it to keep ngspice's "
                                  "notes in order")
        self.workers = workers or os.cpu_count() or 1
        self.executor = executor or ThreadPoolExecutor(self.workers)
        self.kit = own
        self.spiceinit = own.spiceinit()
        self.osdi = {str(path) for path in own.osdi_files()}
        self.other_kits = []
        for other in kit.KITS.values():
            if other is not own:
                try:
                    self.other_kits.append((other.name, other.root().resolve()))
                except kit.KitError:
                    continue        # a kit that is not installed has no files to include
        self.folders = queue.Queue()
        for index in range(self.workers):
            # a folder of its own for each process too, so that corners can run side by side
            folder = self.build / "run" / f"{os.getpid()}-w{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(self.spiceinit)
            self.folders.put(folder)
        self._file_hashes = {}
        self.stats = {"processes": 0, "cached": 0, "transients": 0, "points": 0, "seconds": 0.0}
        self.by_cell = {}           # cell -> runs, transients, points and ngspice seconds

    def file_hash(self, path):
        path = Path(path)
        if not path.is_file():
            raise SimulationError(f"included file {path} is missing")
        stamp = (str(path), path.stat().st_mtime_ns, path.stat().st_size)
        if stamp not in self._file_hashes:
            self._file_hashes[stamp] = hashlib.sha256(path.read_bytes()).hexdigest()
        return self._file_hashes[stamp]

    def key(self, deck):
        digest = hashlib.sha256()
        digest.update(self.version.encode())
        digest.update(self.spiceinit.encode())
        digest.update(deck.text.encode())
        for path in deck.includes:
            digest.update(self.file_hash(path).encode())
        return digest.hexdigest()

    def _cached_values(self, path, deck):
        # A run killed while writing can leave a broken entry; it is run again
        try:
            values = json.loads(path.read_text())
        except (OSError, ValueError):
            return None
        if not isinstance(values, dict) or set(values) != set(deck.expects) \
                or not all(isinstance(value, (int, float)) for value in values.values()):
            return None
        return values

    def keep(self, key, deck, output):
        """Deck and ngspice output of a failed run under build/failed/, named by the cache key."""
        folder = self.build / "failed"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{key}.sp").write_text(deck.text)
        (folder / f"{key}.out").write_text(output)
        return folder / f"{key}.sp"

    def run(self, deck, fallbacks=False):
        """The deck's values; a transient-op fallback fails it, or with fallbacks is returned uncached."""
        unloaded = [str(path) for path in deck.includes if Path(path).suffix == ".osdi" and str(path) not in self.osdi]
        if unloaded:
            raise SimulationError(f"{deck.label}: the deck's models need {unloaded[0]}, which this runner's "
                                  f".spiceinit does not load (a runner serves one kit)")
        foreign = [(name, path) for path in deck.includes for name, root in self.other_kits
                   if Path(path).resolve().is_relative_to(root)]
        if foreign:
            name, path = foreign[0]
            raise SimulationError(f"{deck.label}: the deck reads {path} of {name}, and this runner serves "
                                  f"{self.kit.name} (a runner serves one kit)")
        try:
            key = self.key(deck)
        except SimulationError as error:
            raise SimulationError(f"{deck.label}: {error}") from None
        cached = self.cache / f"{key}.json"
        values = self._cached_values(cached, deck) if cached.exists() else None
        if values is not None:
            self.stats["cached"] += 1
            return Result(values, [], True, key=key, output="values read from the cache\n")

        folder = self.folders.get()
        try:
            (folder / "deck.sp").write_text(deck.text)
            start = time.monotonic()
            # stdout line-buffered into the same pipe as stderr, so that solver notes stay in order
            done = subprocess.run(["stdbuf", "-oL", self.ngspice, "-b", "deck.sp"], cwd=folder,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            seconds = time.monotonic() - start
        finally:
            self.folders.put(folder)
        self.stats["processes"] += 1
        self.stats["transients"] += deck.transients
        own = self.by_cell.setdefault(deck.cell, dict.fromkeys(CELL_COUNTS, 0))
        for name, value in zip(CELL_COUNTS, (1, deck.transients, deck.points, seconds)):
            own[name] += value
        self.stats["points"] += deck.points
        self.stats["seconds"] += seconds
        output = done.stdout

        # where the caller takes fallbacks, a singular matrix that led to one is part of that fallback
        fatal = _FATAL.search(without_stepping_singulars(output) if fallbacks else output)
        if done.returncode != 0 or fatal:
            reason = fatal.group(0) if fatal else f"exit code {done.returncode}"
            tail = "\n".join(output.strip().splitlines()[-5:])
            kept = self.keep(key, deck, output)
            raise SimulationError(f"{deck.label}: ngspice failed ({reason}); deck and output kept in {kept}\n{tail}")
        try:
            values, missing, fell = parse_output(output, deck)
        except SimulationError as error:
            raise SimulationError(f"{error}; deck and output kept in {self.keep(key, deck, output)}") from None
        if fell and not fallbacks:
            where = deck.expects[fell[0]] if fell[0] else "the last analysis"
            raise SimulationError(f"{deck.label}: the operating point of {where} was reached only by ngspice's "
                                  f"transient-op fallback, not by Newton's method; deck and output kept in "
                                  f"{self.keep(key, deck, output)}")
        if missing or fell:
            return Result(values, missing, False, seconds, key, output, fell)
        partial = cached.with_name(f"{cached.name}.{os.getpid()}.{threading.get_ident()}.part")
        partial.write_text(json.dumps(values))
        os.replace(partial, cached)
        return Result(values, missing, False, seconds, key, output)

    def require(self, deck):
        """Every expected value of a deck, or an error naming the first missing one's point."""
        return self._whole(self.run(deck), deck).values

    def require_points(self, deck):
        """Every expected value of an operating-point deck, and the values charged to ngspice's
        transient-op fallback, which the caller must not take as solutions."""
        result = self._whole(self.run(deck, fallbacks=True), deck)
        return result.values, result.fallbacks

    def _whole(self, result, deck):
        if result.missing:
            name = result.missing[0]
            more = f" and {len(result.missing) - 1} more" if len(result.missing) > 1 else ""
            raise SimulationError(f"{deck.label}: no value for {name} ({deck.expects[name]}){more}; deck and "
                                  f"output kept in {self.keep(result.key, deck, result.output)}")
        return result

    def run_many(self, decks):
        return list(self.executor.map(self.run, decks))
