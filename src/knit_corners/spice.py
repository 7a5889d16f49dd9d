import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

DECKS = Path(__file__).parent / "decks"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

_VALUE_LINE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = ?(?P<value>.*)$")
_FATAL = re.compile(r"(fatal error|timestep too small|singular matrix|no convergence|could not find|"
                    r"cannot open|can't find|unknown subckt|undefined parameter)", re.I)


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
    points: int = 0                 # table points, each a rising and a falling input edge


@dataclass
class Result:
    values: dict
    missing: list
    cached: bool
    seconds: float = 0.0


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
    """Values printed as 'name = number'; a garbled value of an expected name is an error."""
    values = {}
    for line in text.splitlines():
        match = _VALUE_LINE.match(line.strip())
        if not match or match["name"] not in deck.expects:
            continue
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
    missing = [name for name in deck.expects if name not in values]
    return values, missing


class Runner:
    def __init__(self, build, workers=None, ngspice="ngspice", executor=None):
        self.build = Path(build)
        self.cache = self.build / "cache"
        self.cache.mkdir(parents=True, exist_ok=True)
        self.ngspice = ngspice
        self.version = ngspice_version(ngspice)
        self.workers = workers or os.cpu_count() or 1
        self.executor = executor or ThreadPoolExecutor(self.workers)
        self.folders = queue.Queue()
        for index in range(self.workers):
            folder = self.build / "run" / f"w{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            self.folders.put(folder)
        self._file_hashes = {}
        self.stats = {"processes": 0, "cached": 0, "transients": 0, "points": 0, "seconds": 0.0}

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
        digest.update(deck.text.encode())
        for path in deck.includes:
            digest.update(self.file_hash(path).encode())
        return digest.hexdigest()

    def run(self, deck):
        try:
            key = self.key(deck)
        except SimulationError as error:
            raise SimulationError(f"{deck.label}: {error}") from None
        cached = self.cache / f"{key}.json"
        if cached.is_file():
            self.stats["cached"] += 1
            return Result(json.loads(cached.read_text()), [], True)

        folder = self.folders.get()
        try:
            (folder / "deck.sp").write_text(deck.text)
            start = time.monotonic()
            done = subprocess.run([self.ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
            seconds = time.monotonic() - start
        finally:
            self.folders.put(folder)
        self.stats["processes"] += 1
        self.stats["transients"] += deck.transients
        self.stats["points"] += deck.points
        self.stats["seconds"] += seconds
        output = done.stdout + done.stderr
        fatal = _FATAL.search(output)
        if done.returncode != 0 or fatal:
            reason = fatal.group(0) if fatal else f"exit code {done.returncode}"
            tail = "\n".join(output.strip().splitlines()[-5:])
            raise SimulationError(f"{deck.label}: ngspice failed ({reason})\n{tail}")
        values, missing = parse_output(output, deck)
        if not missing:
            cached.write_text(json.dumps(values))
        return Result(values, missing, False, seconds)

    def run_many(self, decks):
        return list(self.executor.map(self.run, decks))


def require(deck, result):
    """Every expected value, or an error naming the first missing one's point."""
    if result.missing:
        name = result.missing[0]
        more = f" and {len(result.missing) - 1} more" if len(result.missing) > 1 else ""
        raise SimulationError(f"{deck.label}: no value for {name} ({deck.expects[name]}){more}")
    return result.values
