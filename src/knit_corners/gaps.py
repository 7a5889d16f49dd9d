"""Shipped corners of the kit's Liberty files, read from their headers, and the grid points that one library lacks."""
import re
from dataclasses import dataclass
from pathlib import Path

from .corner import PROCESSES, Corner, CornerError

_CELL = re.compile(r"^\s*cell\s*\(")
_LIBRARY = re.compile(r'\blibrary\s*\(\s*"?(?P<name>[^")]*?)"?\s*\)\s*\{')
_QUOTED = r'"(?:[^"\\]|\\.)*"'
# a simple attribute ends at its semicolon, or at the end of its line where the kit left that out
_SIMPLE = re.compile(rf'(?P<name>\w+)\s*:\s*(?P<value>{_QUOTED}|[^;{{}}"\n]*?)[ \t]*(?:;|\n|$)')
_COMPLEX = re.compile(rf'(?P<name>\w+)\s*\((?P<args>(?:{_QUOTED}|[^()"])*)\)\s*(?P<end>[;{{]|(?=\s*\w)|(?=\s*}}))')
_SPACE = re.compile(r"\s*")


class GapsError(RuntimeError):
    pass


@dataclass(frozen=True)
class ShippedHeader:
    library: str         # the folder under libs.ref
    path: Path
    process: str         # as the file name gives it, e.g. tt, or ff_ss for two supplies
    conditions: str      # the operating_conditions group in use
    vdd: float           # of the operating_conditions in use
    temp: float
    differs: tuple = ()  # nom_* attributes that give another value, e.g. "nom_voltage 1.8"


# READING ONE HEADER

def header_text(path):
    """The file's text from its library group up to its first cell group, and the line where it starts.

    A preamble before the library group is not read: some kit files leave lines of their licence
    comment outside it.
    """
    lines = []
    try:
        with open(path, errors="replace") as handle:
            for line in handle:
                if _CELL.match(line):
                    break
                lines.append(line)
    except OSError as error:
        raise GapsError(f"cannot read {path}: {error.strerror}") from None
    text = "".join(lines)
    match = _LIBRARY.search(text)
    if not match:
        raise GapsError(f"{path}: no library group before the first cell group")
    return text[match.start():], text.count("\n", 0, match.start()) + 1


def _skip_group(text, start, path, line):
    """Index after the brace that closes the group whose body starts at start; text starts at file line line."""
    depth, position = 1, start
    while position < len(text):
        char = text[position]
        if char == '"':
            end = re.compile(_QUOTED).match(text, position)
            if not end:
                raise GapsError(f"{path}: unclosed string at line {line + text.count(chr(10), 0, position)}")
            position = end.end()
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return position + 1
        position += 1
    raise GapsError(f"{path}: a group opened at line {line + text.count(chr(10), 0, start)} is not closed")


def statements(text, path, line=1, closed=False):
    """Simple attributes and groups of one group's body: ({name: value}, [(name, args, body, line)]).

    text starts at file line line. The body of a library cut at its first cell group has no
    closing brace; any other body has. Text that is none of a simple attribute, a complex
    attribute or a group fails.
    """
    # comments keep their line breaks, so that an error names the file's line
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = text.replace("\\\n", " ")
    attributes, groups = {}, []
    position = 0
    while True:
        position = _SPACE.match(text, position).end()
        if position >= len(text):
            if closed:
                raise GapsError(f"{path}: a group is not closed before the first cell group")
            return attributes, groups
        if text[position] == "}":
            if not closed:
                raise GapsError(f"{path}: a brace closes the library before its first cell group "
                                f"(line {line + text.count(chr(10), 0, position)})")
            return attributes, groups
        simple = _SIMPLE.match(text, position)
        if simple:
            attributes[simple["name"]] = simple["value"].strip('"')
            position = simple.end()
            continue
        complex_ = _COMPLEX.match(text, position)
        if complex_:
            if complex_["end"] == "{":
                end = _skip_group(text, complex_.end(), path, line)
                groups.append((complex_["name"], complex_["args"].strip().strip('"'), text[complex_.end():end - 1],
                               line + text.count("\n", 0, complex_.end())))
                position = end
            else:
                position = complex_.end()
            continue
        raise GapsError(f"{path}: cannot parse the header at line {line + text.count(chr(10), 0, position)}: "
                        f"{text[position:position + 40].splitlines()[0]!r}")


def _number(attributes, name, path, where):
    if name not in attributes:
        raise GapsError(f"{path}: {where} has no {name}")
    try:
        return float(attributes[name])
    except ValueError:
        raise GapsError(f"{path}: {where} gives {name} as {attributes[name]!r}, not a number") from None


def file_process(path, names=None):
    """Process codes as the file name gives them: the first run of tt, ss, ff, sf or fs words, or of
    the kit's own words for them (names: word -> process, e.g. typ -> tt on sg13g2)."""
    names = {**{process: process for process in PROCESSES}, **(names or {})}
    words = Path(path).stem.lower().replace("__", "_").split("_")
    for start, word in enumerate(words):
        if word in names:
            run = [names[word]]
            for later in words[start + 1:]:
                if later not in names:
                    break
                run.append(names[later])
            return "_".join(run)
    raise GapsError(f"{path}: the file name names no process ({', '.join(names)})")


def read_header(path, library, names=None):
    """Process, supply and temperature of one shipped file, from its name, nom_* and operating_conditions."""
    text, line = header_text(path)
    start = _LIBRARY.search(text).end()
    attributes, groups = statements(text[start:], path, line + text.count("\n", 0, start))
    vdd = _number(attributes, "nom_voltage", path, "the library")
    temp = _number(attributes, "nom_temperature", path, "the library")
    conditions = {args: statements(inner + "}", path, inner_line, closed=True)[0]
                  for name, args, inner, inner_line in groups if name == "operating_conditions"}
    if not conditions:
        raise GapsError(f"{path}: the header has no operating_conditions group")
    chosen = attributes.get("default_operating_conditions")
    if chosen is None:
        if len(conditions) != 1:
            raise GapsError(f"{path}: {len(conditions)} operating_conditions groups and no "
                            f"default_operating_conditions")
        (chosen,) = conditions
    if chosen not in conditions:
        raise GapsError(f"{path}: default_operating_conditions {chosen} names no operating_conditions group")
    where = f"operating_conditions {chosen}"
    given = {name: _number(conditions[chosen], name, path, where) for name in ("voltage", "temperature")}
    differs = tuple(f"nom_{name} {nominal:g}" for name, nominal in (("voltage", vdd), ("temperature", temp))
                    if abs(given[name] - nominal) > 1e-9)
    return ShippedHeader(library, Path(path), file_process(path, names), chosen, given["voltage"], given["temperature"],
                         differs)


# THE KIT

def shipped_headers(root, names=None, unnamed=None):
    """Every Liberty header under root/libs.ref/*/lib, by library folder, but the files that the kit
    ships with no corner (unnamed: file name -> why); names: the kit's words for the processes."""
    folders = sorted(path for path in (Path(root) / "libs.ref").glob("*/lib") if path.is_dir())
    if not folders:
        raise GapsError(f"no libs.ref/*/lib folder under {root}")
    found = {}
    for folder in folders:
        files = sorted(path for path in folder.glob("*.lib") if path.name not in (unnamed or {}))
        if not files:
            raise GapsError(f"{folder} holds no Liberty file")
        found[folder.parent.name] = [read_header(path, folder.parent.name, names) for path in files]
    return found


def missing_points(headers, process, supplies, temperatures, kit_name=None):
    """Grid corners that no header of the library ships, in grid order, named in the kit's style."""
    missing = []
    for vdd in supplies:
        for temp in temperatures:
            corner = Corner(process, vdd, temp, kit_name) if kit_name else Corner(process, vdd, temp)
            if not any(header.process == process and abs(header.vdd - vdd) < 1e-6 and abs(header.temp - temp) < 1e-6
                       for header in headers):
                missing.append(corner)
    return missing


def report(found, library, process, supplies, temperatures, out=print, kit_name=None, unnamed=None):
    """The shipped corners grouped by library, then the grid's missing points; returns the missing corners."""
    if library not in found:
        raise GapsError(f"no Liberty folder for library {library} (found {', '.join(found)})")
    try:
        missing = missing_points(found[library], process, supplies, temperatures, kit_name)
        names = [corner.name for corner in missing]
    except CornerError as error:
        raise GapsError(str(error)) from None
    out("Shipped corners: process from the file name, supply and temperature from the operating_conditions in "
        "use, and the nom_* attributes where they give other values")
    for name, headers in found.items():
        out(f"{name}: {len(headers)} files")
        for header in headers:
            note = f"  ({', '.join(header.differs)})" if header.differs else ""
            out(f"  {header.process:<6} {header.vdd:5.2f} V {header.temp:6.1f} C  {header.path.name}{note}")
    for name, why in (unnamed or {}).items():
        out(f"Not read: {name}, {why}")
    grid = len(supplies) * len(temperatures)
    out(f"{library} ships {grid - len(missing)} of the {grid} points of the {process} grid "
        f"({', '.join(f'{vdd:g}' for vdd in supplies)} V by {', '.join(f'{temp:g}' for temp in temperatures)} C); "
        f"it lacks {len(missing)}:")
    for corner, name in zip(missing, names):
        out(f"  {name}  {corner}")
    return missing
