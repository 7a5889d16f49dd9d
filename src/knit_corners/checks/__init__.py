import math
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


def table_arrays(table, error, where):
    """Slew index, load index and values of one written table; a garbled one raises the check's error."""
    from .. import grid

    try:
        slews = [float(x) for x in table.get_array("index_1").flatten()]
        loads = [float(x) for x in table.get_array("index_2").flatten()]
        values = table.get_array("values").tolist()
        grid.bilinear(slews, loads, values, slews[0], loads[0])
        if len(slews) < 2 or len(loads) < 2 or not all(math.isfinite(value) for row in values for value in row):
            raise ValueError("a table needs two finite points in each index")
    except (ValueError, TypeError, KeyError) as found:
        raise error(f"{where} is garbled: {found}") from None
    return slews, loads, values
