import math
import re
from dataclasses import dataclass

TEMP_MIN = -40.0
TEMP_MAX = 125.0
VDD_MIN = 1.0
VDD_MAX = 1.95
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# kit.py enters each kit here as it defines it, the default first, so that this module imports
# nothing of it and names no kit
KITS = {}

_ARGUMENT = re.compile(r"^(?P<process>[a-z]{2}):(?P<vdd>\d+(?:\.\d+)?)V:(?P<temp>-?\d+(?:\.\d+)?)C$")
_NUMBER = r"-?\d+(?:\.\d+)?"
_RANGE = re.compile(rf"^(?P<first>{_NUMBER}):(?P<last>{_NUMBER}):(?P<step>\d+(?:\.\d+)?)$")
_LIST = re.compile(rf"^{_NUMBER}(?:,{_NUMBER})*$")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    kit: str = None             # the kit whose models it takes and whose style names it; None is the default

    def __post_init__(self):
        if self.kit is None:
            object.__setattr__(self, "kit", next(iter(KITS), None))
        if self.kit not in KITS:
            raise CornerError(f"kit {self.kit!r} is not one of {', '.join(KITS)}")
        if self.process not in PROCESSES:
            raise CornerError(f"process {self.process!r} is not one of {', '.join(PROCESSES)}")
        check_temperature(self.temp)
        check_supply(self.vdd)

    @property
    def name(self):
        """Named as the kit names its own corners, e.g. tt_n40C_1v40 or typ_1p08V_m40C."""
        return KITS[self.kit].corner_name(self)

    def __str__(self):
        return f"{self.process}:{self.vdd:.2f}V:{self.temp:g}C"


def check_temperature(temp):
    if not TEMP_MIN <= temp <= TEMP_MAX:
        raise CornerError(f"temperature {temp:g} C is outside {TEMP_MIN:g} C to {TEMP_MAX:g} C")
    return temp


def parse_temperatures(text):
    """Temperatures of FIRST:LAST:STEP (LAST included where a step lands on it) or of a list T1,T2,..."""
    text = text.strip()
    match = _RANGE.match(text)
    if match:
        first, last, step = float(match["first"]), float(match["last"]), float(match["step"])
        check_temperature(first)
        check_temperature(last)
        if step <= 0 or last < first:
            raise CornerError(f"temperatures {text!r} need a positive step from the lower to the higher end")
        count = math.floor((last - first) / step + 1e-9) + 1
        return [round(first + k * step, 9) for k in range(count)]
    if not _LIST.match(text):
        raise CornerError(f"temperatures {text!r} are neither FIRST:LAST:STEP (e.g. -40:125:5) nor a list "
                          f"(e.g. -40,25,125)")
    temps = [check_temperature(float(word)) for word in text.split(",")]
    if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
        raise CornerError(f"temperatures {text!r} must rise from one to the next")
    return temps


def check_supply(vdd):
    if not VDD_MIN <= vdd <= VDD_MAX:
        raise CornerError(f"supply {vdd:g} V is outside {VDD_MIN:g} V to {VDD_MAX:g} V")
    return vdd


def parse_supplies(text):
    """Supplies of a list V1,V2,... in volts, rising from one to the next."""
    text = text.strip()
    if not _LIST.match(text):
        raise CornerError(f"supplies {text!r} are not a list of volts (e.g. 1.2,1.4,1.6,1.8)")
    supplies = [check_supply(float(word)) for word in text.split(",")]
    if any(later <= earlier for earlier, later in zip(supplies, supplies[1:])):
        raise CornerError(f"supplies {text!r} must rise from one to the next")
    return supplies


def parse_corner(text, kit=None):
    match = _ARGUMENT.match(text.strip())
    if not match:
        raise CornerError(f"corner {text!r} is not of the form PROCESS:VDDV:TEMPC, e.g. tt:1.40V:-40C")
    corner = Corner(match["process"], float(match["vdd"]), float(match["temp"]), kit)
    corner.name         # a process that the kit has no models for fails here
    return corner


def parse_corner_name(name):
    """The corner of a name in any kit's style (tt_n40C_1v40, typ_1p08V_m40C), with its kit; a name of no
    kit's style fails."""
    for candidate in KITS.values():
        try:
            return candidate.parse_corner_name(name)
        except CornerError:
            continue
    examples = ", ".join(candidate.corner_name(Corner("tt", 1.2, -40, candidate.name)) for candidate in KITS.values())
    raise CornerError(f"corner name {name!r} is in no kit's style ({examples})")
