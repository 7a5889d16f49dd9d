import math

from . import grid
from .setup import CharacterisationError
from .spice import SimulationError

# DISABLE DEFINITION

HOLD_SHARE = 0.5           # Z held at half the supply by an ideal source through the edge
# The driver is off once the charge that it still delivers into the hold source, less the current
# at the window's end, could move the smallest load of Z's index by no more than this share of the supply
CHARGE_SHARE = 0.1
# The window ends this long after the related pin's ramp. It is part of the definition: at cold an
# inner node of the driver drains into Z for 100 ns and more at a few nA, about the whole charge
# level, so a window that grows until that tail ends moves the moment by up to 1.5 ns
HORIZON = 3e-9
# The hold current at the window's end at most this share of its value before the edge
SETTLED_SHARE = 0.05
AMBIGUOUS_PERCENT = 5.0    # first and last crossing at most 5% or 2 ps apart
AMBIGUOUS_PS = 2.0
LOAD_SPREAD_PS = 0.5       # the loads of one slew agree within this


def charge_level(vdd, smallest_load):
    """The charge in coulomb that marks the driver off: a tenth of the supply on the smallest load in farad."""
    return CHARGE_SHARE * vdd * smallest_load


def disable_delay(values, driven_high):
    """Disable delay in seconds from one point's measurements, with the first moment and their gap.

    values: i0, the hold current at the start of the related pin's ramp; ti, its threshold
    crossing; tf and tl, the first and the last time after the ramp starts at which the charge
    still to come falls to the charge level; se, the current's share of i0 at the end of the
    window. The delay is the last moment's. Returns the delay, the first moment's delay and their
    gap as a share of 5% or 2 ps; past 1 the delay is ambiguous.
    """
    current = values.get("i0")
    if current is None or not math.isfinite(current) or current == 0:
        raise SimulationError(f"no hold current before the disable edge ({current!r})")
    # ngspice counts a source's current from its + node through it, so a driver holding Z high
    # pushes a positive current into the hold source
    if (current > 0) != driven_high:
        raise SimulationError(f"the hold current before the disable edge is {current:g} A, so the output is driven "
                              f"{'high' if current > 0 else 'low'}, not {'high' if driven_high else 'low'}")
    if values.get("ti") is None:
        raise SimulationError("the enable pin never crossed its threshold")
    end = values.get("se")
    if end is None or abs(end) > SETTLED_SHARE:
        raise SimulationError(f"the hold current is {end!r} of its value before the edge {HORIZON * 1e9:g} ns after "
                              f"the ramp, not within {SETTLED_SHARE:g}")
    first, last = values.get("tf"), values.get("tl")
    if first is None or last is None:
        raise SimulationError("the charge still to come never falls to its level after the ramp starts")
    delay, earlier = last - values["ti"], first - values["ti"]
    return delay, earlier, grid.miss_ratio(delay, earlier, AMBIGUOUS_PERCENT, AMBIGUOUS_PS, time_unit=1.0)


def ambiguity(point, driven_high, delay, earlier, gap):
    """The record of an ambiguous point, in the library's units and picoseconds."""
    return {"why": "ambiguous", "edge": "1 to Z" if driven_high else "0 to Z", "slew": point[0], "load": point[1],
            "first_ps": round(earlier * 1e12, 3), "last_ps": round(delay * 1e12, 3), "gap_ratio": round(gap, 3)}


def describe(found):
    """One line on why a disable group was left out."""
    if found["why"] == "ambiguous":
        return (f"{found['edge']} at slew {found['slew']:g}, load {found['load']:g}: the charge still to come first "
                f"falls to {CHARGE_SHARE:g} of the supply on the smallest load {found['first_ps']:.2f} ps after the "
                f"threshold and last at {found['last_ps']:.2f} ps, {found['gap_ratio']:.2f} times "
                f"{AMBIGUOUS_PERCENT:g}% or {AMBIGUOUS_PS:g} ps, so the disable delay is ambiguous")
    return (f"{found['table']} at slew {found['slew']:g}, load {found['load']:g} still misses interpolation by "
            f"{found['bound_ratio']:.2f} times the specification's 5% or 2 ps at the index cap")


def load_spread(table, time_unit):
    """The largest spread over the loads of one slew of a table (slew by load), in ps, and that slew's index."""
    return max(((max(row) - min(row)) * time_unit * 1e12, k) for k, row in enumerate(table))


def check_load_spread(cell, model, time_unit):
    """Every disable table flat with load: the loads of each slew within 0.5 ps, or char fails."""
    for name, table in model.tables.items():
        spread, k = load_spread(table, time_unit)
        if spread > LOAD_SPREAD_PS:
            row = table[k]
            raise CharacterisationError(
                f"{cell} {model.arc.label} {name} at slew {model.slews[k]:g}: the loads give {min(row):g} to "
                f"{max(row):g}, {spread:.3f} ps apart (at most {LOAD_SPREAD_PS:g} ps), though the hold source "
                f"fixes the output")
