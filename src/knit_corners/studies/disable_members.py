import numpy as np

from .. import grid, tristate

START = 10e-12             # the related pin's ramp starts here in the sweep's runs
MEANING_SHARE = 0.2        # the hold current after the declared moment, of its value before the edge
CHARGE_SHARE = tristate.CHARGE_SHARE

# MEMBERS: name, hold level as a share of the supply from ground for 0 to Z and for 1 to Z, what is
# timed, its share, and which crossing declares the moment
MEMBERS = {
    "landed": ((0.5, 0.5), "current", 0.2, "first"),
    "last crossing": ((0.5, 0.5), "current", 0.2, "last"),
    "near rail": ((0.1, 0.9), "current", 0.5, "first"),
    "charge": ((0.5, 0.5), "charge", CHARGE_SHARE, "last"),
}


# CURVES

def remaining_charge(time, current):
    """Charge still to come after each time point, less the settled current, in the sense of the current before the edge."""
    sense = np.sign(np.interp(START, time, current))
    excess = sense * (current - current[-1])
    steps = np.diff(time) * (excess[1:] + excess[:-1]) / 2
    return np.concatenate([np.cumsum(steps[::-1])[::-1], [0.0]])


def falls(time, curve, level):
    """Times after the ramp starts at which curve falls through level."""
    after = time >= START
    time, curve = time[after], curve[after] - level
    found = np.where((curve[:-1] > 0) & (curve[1:] <= 0))[0]
    return [time[j] + curve[j] / (curve[j] - curve[j + 1]) * (time[j + 1] - time[j]) for j in found]


def timed_curve(member, time, current, charge_level):
    _, kind, share, _ = MEMBERS[member]
    if kind == "current":
        return current / np.interp(START, time, current), share
    return remaining_charge(time, current), charge_level


# CRITERIA

def judge_run(member, runs, charge_level):
    """One slew and edge: the member's delay, its uniqueness share and its meaning share, or None without a crossing.

    runs maps the member and "landed" (the run with Z at half the supply) to (time, current, threshold).
    """
    _, _, _, which = MEMBERS[member]
    time, current, threshold = runs[member]
    curve, level = timed_curve(member, time, current, charge_level)
    found = falls(time, curve, level)
    if not found:
        return None
    first, last = found[0] - threshold, found[-1] - threshold
    delay = first if which == "first" else last
    unique = grid.miss_ratio(first, last, tristate.AMBIGUOUS_PERCENT, tristate.AMBIGUOUS_PS, 1.0)

    # meaning on the run with Z at half the supply, whatever the member holds
    time, current, threshold = runs["landed"]
    moment = threshold + delay
    after = time > moment
    share = np.abs(current[after]).max() / abs(np.interp(START, time, current)) if after.any() else 0.0
    charge = float(np.interp(moment, time, remaining_charge(time, current)))
    # at the declared moment itself a member of either kind sits on its own bound, so rounding is dropped
    meaning = round(min(share / MEANING_SHARE, max(charge, 0.0) / charge_level), 6)
    return delay, unique, meaning


def continuity(slews, delays):
    """Each inner delay against the line through its neighbours in log slew, as a share of 5% or 2 ps."""
    shares = []
    for k in range(1, len(slews) - 1):
        if None in (delays[k - 1], delays[k], delays[k + 1]):
            continue
        a, b, c = np.log(slews[k - 1]), np.log(slews[k]), np.log(slews[k + 1])
        line = delays[k - 1] + (delays[k + 1] - delays[k - 1]) * (b - a) / (c - a)
        shares.append((grid.miss_ratio(delays[k], line, tristate.AMBIGUOUS_PERCENT, tristate.AMBIGUOUS_PS, 1.0),
                       slews[k]))
    return shares


def judge_corner(slews, waves, charge_level):
    """Each member's worst share of each criterion over both edges, with where it lies.

    waves maps (member, slew, A's level) to (time, current, threshold); a run with no crossing fails the member.
    """
    found = {}
    for member in MEMBERS:
        worst = {"unique": (0.0, ""), "continuous": (0.0, ""), "meaning": (0.0, "")}
        missing = 0
        for level in (0, 1):
            edge = "1 to Z" if level else "0 to Z"
            delays = []
            for slew in slews:
                judged = judge_run(member, {name: waves[(name, slew, level)] for name in ("landed", member)},
                                   charge_level)
                if judged is None:
                    missing += 1
                    delays.append(None)
                    continue
                delay, unique, meaning = judged
                delays.append(delay)
                where = f"{edge}, slew {slew:.3g} ns, {delay * 1e12:.1f} ps"
                for name, value in (("unique", unique), ("meaning", meaning)):
                    if value > worst[name][0]:
                        worst[name] = (value, where)
            for value, slew in continuity(slews, delays):
                if value > worst["continuous"][0]:
                    worst["continuous"] = (value, f"{edge}, slew {slew:.3g} ns")
        found[member] = {"worst": {name: [round(value, 3), where] for name, (value, where) in worst.items()},
                         "no_crossing": missing,
                         "passes": missing == 0 and all(value <= 1 for value, _ in worst.values())}
    return found
