import re
from pathlib import Path

_TEMPLATE = re.compile(r'^[ \t]*lu_table_template \("del_1_\d+_\d+"\) \{\n(?:.*\n)*?[ \t]*\}\n', re.M)
_CELL = re.compile(r"^\s*cell\s*\(", re.M)
_DATE = re.compile(r'^([ \t]*date\s*:\s*)"(?P<date>[^"]*)"\s*;', re.M)


class MergeError(ValueError):
    pass


def split(text, path):
    match = _CELL.search(text)
    if not match:
        raise MergeError(f"{path} has no cell group")
    body = text[match.start():].rstrip()
    if not body.endswith("}"):
        raise MergeError(f"{path} does not end its library group")
    return text[:match.start()], body[:-1].rstrip() + "\n"


def _closing(text, start):
    """The index just past the brace that closes the group whose opening brace is at start."""
    depth = 0
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return index + 1
    raise MergeError("a group is not closed")


def _groups(text, opening):
    """(start, end) of every group whose header matches opening, the line it starts on included."""
    found = []
    for match in re.finditer(opening, text):
        start = text.rfind("\n", 0, match.start()) + 1
        found.append((start, _closing(text, match.end() - 1) + 1))
    return found


def strip_group(body, cell, pin, related_pin, timing_type):
    """A cell group with one timing group of one pin taken out; a cell without it is returned as it is."""
    pins = _groups(body, rf'pin \("{re.escape(pin)}"\) \{{')
    if len(pins) != 1:
        raise MergeError(f"{cell} has {len(pins)} pin groups named {pin}, not one")
    start, end = pins[0]
    group = body[start:end]
    kept = group
    for first, last in reversed(_groups(group, r"timing \(\) \{")):
        timing = group[first:last]
        if f'related_pin : "{related_pin}";' in timing and f'timing_type : "{timing_type}";' in timing:
            kept = kept[:first] + kept[last:]
    return body[:start] + kept + body[end:]


def merge(paths, groups=None):
    """One library from per-cell files of one corner: one header, every template, every cell.

    groups maps a cell to the (pin, related pin, timing type) of timing groups left out of it.
    """
    groups = groups or {}
    if not paths:
        raise MergeError("no Liberty files to merge")
    header = None
    templates = {}
    cells = []
    dates = []
    for path in sorted(Path(p) for p in paths):
        head, body = split(path.read_text(), path)
        for template in _TEMPLATE.findall(head):
            templates.setdefault(re.search(r'"(del_1_\d+_\d+)"', template)[1], template)
        # a cell written again on a later day, as a fault's rebuild can be, differs only in its date
        dates += [match["date"] for match in _DATE.finditer(head)]
        bare = _DATE.sub(r'\g<1>"";', _TEMPLATE.sub("", head))
        if header is None:
            header = bare
        elif bare != header:
            raise MergeError(f"{path} has another header than the files before it")
        cell = path.name.removesuffix(".lib")
        for pin, related_pin, timing_type in groups.get(cell, []):
            body = strip_group(body, cell, pin, related_pin, timing_type)
        cells.append(body)
    if dates:
        header = _DATE.sub(rf'\g<1>"{max(dates)}";', header)
    text = header.rstrip() + "\n" + "".join(templates[name] for name in sorted(templates))
    return text + "\n" + "\n".join(cells) + "}\n"
