from pathlib import Path

from liberty.parser import parse_liberty


def text(value):
    """A Liberty attribute or group argument without its quotes."""
    return str(value).strip().strip('"')


def read_liberty(path, error):
    """A written Liberty file, parsed; a missing or garbled file raises the check's own error."""
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as found:
        raise error(f"cannot read {path}: {found.strerror}") from None
    except Exception as found:      # the parser raises its own kinds for every syntax fault
        raise error(f"cannot parse {path}: {found}") from None
