import re
from pathlib import Path

_TEMPLATE = re.compile(r'^[ \t]*lu_table_template \("del_1_\d+_\d+"\) \{\n(?:.*\n)*?[ \t]*\}\n', re.M)
_CELL = re.compile(r"^\s*cell\s*\(", re.M)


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


def merge(paths):
    """One library from per-cell files of one corner: one header, every template, every cell."""
    if not paths:
        raise MergeError("no Liberty files to merge")
    header = None
    templates = {}
    cells = []
    for path in sorted(Path(p) for p in paths):
        head, body = split(path.read_text(), path)
        for template in _TEMPLATE.findall(head):
            templates.setdefault(re.search(r'"(del_1_\d+_\d+)"', template)[1], template)
        bare = _TEMPLATE.sub("", head)
        if header is None:
            header = bare
        elif bare != header:
            raise MergeError(f"{path} has another header than the files before it")
        cells.append(body)
    text = header.rstrip() + "\n" + "".join(templates[name] for name in sorted(templates))
    return text + "\n" + "\n".join(cells) + "}\n"
