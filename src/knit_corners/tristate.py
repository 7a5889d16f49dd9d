import math

from . import grid
from .setup import CharacterisationError
from .spice import SimulationError

# DISABLE DEFINITION

HOLD_SHARE = 0.5           # Z held at half the supply by an ideal source through the edge
CUT_OFF_SHARE = 0.2        # disabled once the hold current falls to this share of its value before the edge
# The window must end with the hold current well inside the cut-off, so that the last crossing in
# it is the last one there is
SETTLED_SHARE = 0.05
AMBIGUOUS_PERCENT = 5.0    # first and last crossing at most 5% or 2 ps apart
AMBIGUOUS_PS = 2.0
LOAD_SPREAD_PS = 0.5       # the loads of one slew agree within this


def disable_delay(values, driven_high):
    """Disable delay in seconds from one point's measurements, or None where the window ended too early.

    values: i0, the hold current at the start of the related pin's ramp; ti, its threshold
    crossing; tf and tl, the first falling crossing of the cut-off share after the ramp starts
    and the last one in the window; se, the share at the end of the window. Feed-through from
    the related pin can lift the current above i0 at fast slews or turn it over briefly, and a
    first crossing that the last one does not confirm leaves the delay ambiguous, which fails.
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
    first, end = values.get("tf"), values.get("se")
    if first is None or end is None or abs(end) > SETTLED_SHARE:
        return None
    last = values.get("tl")
    if last is None:
        raise SimulationError("the hold current has a first crossing of the cut-off but no last one")
    delay, later = first - values["ti"], last - values["ti"]
    if grid.miss_ratio(delay, later, AMBIGUOUS_PERCENT, AMBIGUOUS_PS, time_unit=1.0) > 1:
        raise SimulationError(f"the hold current first falls to {CUT_OFF_SHARE:g} of its value {delay * 1e12:.2f} ps "
                              f"after the threshold and last at {later * 1e12:.2f} ps, more than "
                              f"{AMBIGUOUS_PERCENT:g}% or {AMBIGUOUS_PS:g} ps apart, so the disable delay is ambiguous")
    return delay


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
