import datetime
import re

from liberty.parser import parse_liberty

from .. import __version__, kit

THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNIT_KEYS = ("time_unit", "voltage_unit", "leakage_power_unit", "capacitive_load_unit")


class HeaderError(ValueError):
    pass


def parse_header(text):
    try:
        return parse_liberty(text + "\n}\n")
    except Exception as error:
        raise HeaderError(f"cannot parse Liberty header: {error}") from None


def thresholds(library):
    found = {}
    for key in THRESHOLD_KEYS:
        value = library.get(key)
        if value is None:
            raise HeaderError(f"Liberty header has no {key}")
        found[key] = float(value)
    return found


def units(library):
    """Scale factors to seconds, volts, watts and farads."""
    time = str(library.get("time_unit")).strip('"')
    power = str(library.get("leakage_power_unit")).strip('"')
    load = library.get_attributes("capacitive_load_unit")
    prefixes = {"1ns": 1e-9, "1ps": 1e-12, "1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6, "pf": 1e-12, "ff": 1e-15}
    try:
        scale_load = float(load[0][0]) * prefixes[str(load[0][1]).strip('"').lower()]
        return {"time": prefixes[time], "power": prefixes[power], "capacitance": scale_load}
    except (KeyError, IndexError, TypeError, ValueError):
        raise HeaderError(f"unknown units: time {time}, power {power}, load {load}") from None


def _number(value):
    return f"{value:.10g}"


def _replace(text, pattern, replacement, name, count=1):
    text, found = re.subn(pattern, replacement, text, count=count, flags=re.M)
    if not found:
        raise HeaderError(f"Liberty header has no {name}")
    return text


def _drop_group(text, name):
    """Remove every group of this name, with its braces."""
    while True:
        match = re.search(r"^[ \t]*%s\s*\([^)]*\)\s*\{" % name, text, re.M)
        if not match:
            return text
        depth = 0
        for position in range(match.end() - 1, len(text)):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
                if depth == 0:
                    end = text.find("\n", position)
                    text = text[:match.start()] + text[end + 1:]
                    break
        else:
            raise HeaderError(f"group {name} is not closed")


def driver_waveform(slews, scale):
    """The straight ramp that the decks drive, over this corner's slew index."""
    lines = [
        '    normalized_driver_waveform ("driver_waveform_template") {',
        '        index_1("%s");' % ", ".join(_number(slew) for slew in slews),
        '        index_2("0.0000000000, 0.5000000000, 1.0000000000");',
        '        driver_waveform_name : "ramp";',
    ]
    rows = ['"%s"' % ", ".join(_number(x) for x in (0.0, 0.5 * slew * scale, slew * scale)) for slew in slews]
    lines.append("        values(" + ", \\\n            ".join(rows) + ");")
    lines.append("    }")
    return "\n".join(lines) + "\n"


REVISION = f"knit-corners {__version__}"
_STAMP = r'^[ \t]*{name}\s*:\s*(?:"[^"]*"|[^;"\n]*)\s*;[ \t]*\n'


def stamp(text, date):
    """Our own date and revision in place of the kit's, each after the library line where it has none."""
    for name, value in (("revision", REVISION), ("date", date)):
        text, found = re.subn(_STAMP.format(name=name), "", text, flags=re.M)
        if found > 1:
            raise HeaderError(f"Liberty header has {found} {name} attributes")
        text = _replace(text, r'^(library\s*\("?[^")]*"?\)\s*\{[ \t]*\n)', rf'\g<1>    {name} : "{value}";\n',
                        "library group")
    return text


def rewrite_header(text, corner, slews, ramp_scale, date=None):
    """Shipped header renamed for a new corner: names, conditions, supplies and limits follow it, and the
    date (today's, in UTC, unless given) and revision are ours."""
    own = kit.get(corner.kit)
    name = corner.name
    text = _replace(text, r'^library\s*\("?[^")]*"?\)', f'library ("{own.liberty_name(name)}")', "library name")
    text = stamp(text, date or datetime.datetime.now(datetime.timezone.utc).date().isoformat())
    text = _replace(text, r'(default_operating_conditions\s*:\s*)"?[^";]*"?\s*;', rf'\g<1>"{name}";',
                    "default_operating_conditions")
    text = _replace(text, r'(operating_conditions\s*\()"?[^")]*"?\)', rf'\g<1>"{name}")', "operating_conditions")
    text = _replace(text, r"(^\s*voltage\s*:\s*)[-0-9.eE+]+", rf"\g<1>{_number(corner.vdd)}", "voltage")
    text = _replace(text, r"(^\s*temperature\s*:\s*)[-0-9.eE+]+", rf"\g<1>{_number(corner.temp)}", "temperature")
    text = _replace(text, r"(^\s*nom_voltage\s*:\s*)[-0-9.eE+]+", rf"\g<1>{_number(corner.vdd)}", "nom_voltage")
    text = _replace(text, r"(^\s*nom_temperature\s*:\s*)[-0-9.eE+]+", rf"\g<1>{_number(corner.temp)}",
                    "nom_temperature")
    text = _replace(text, r"(^\s*default_max_transition\s*:\s*)[-0-9.eE+]+", rf"\g<1>{_number(slews[-1])}",
                    "default_max_transition")

    def supply(match):
        level = float(match[2])
        return f'{match[1]}{_number(corner.vdd) if level != 0 else _number(0.0)});'

    text, found = re.subn(r'(voltage_map\s*\(\s*"?\w+"?\s*,\s*)([-0-9.eE+]+)\s*\)\s*;', supply, text)
    if not found and own.voltage_map:
        raise HeaderError("Liberty header has no voltage_map")
    if found and not own.voltage_map:
        raise HeaderError(f"Liberty header has a voltage_map, which {own.name}'s headers do not have")

    # Without wire loads OpenSTA times nets by pin capacitance alone
    text = _drop_group(text, "wire_load")
    text = _drop_group(text, "wire_load_selection")
    text = re.sub(r"^\s*default_wire_load(_mode|_selection)?\s*:.*\n", "", text, flags=re.M)
    text = re.sub(r"^\s*/\* Wire load tables \*/\s*\n", "", text, flags=re.M)

    waveform = re.search(r"^[ \t]*normalized_driver_waveform\s*\(", text, re.M)
    if waveform:
        stripped = _drop_group(text, "normalized_driver_waveform")
        text = stripped[:waveform.start()] + driver_waveform(slews, ramp_scale) + stripped[waveform.start():]
    return text.rstrip() + "\n"
