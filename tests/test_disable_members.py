import math

import numpy as np
import pytest

from knit_corners.studies import disable_members
from knit_corners.studies.disable_members import MEMBERS, continuity, judge_corner, judge_run

PS = 1e-12


def wave(points, threshold_ps, step_ps=0.01):
    """A hold current through straight segments between (ps, amps) points, sampled at every corner too."""
    times = np.array([time for time, _ in points]) * PS
    grid = np.union1d(np.arange(0.0, times[-1] + step_ps * PS / 2, step_ps * PS), times)
    return grid, np.interp(grid, times, [amps for _, amps in points]), threshold_ps * PS


def both_falls(first_ps, last_ps):
    """1 A falling through a fifth at first_ps, back up to 0.4 A and through a fifth again at last_ps."""
    middle = (first_ps + last_ps) / 2
    return [(0, 1.0), (first_ps - 0.8, 1.0), (first_ps + 0.2, 0.0), (middle, 0.4), (2 * last_ps - middle, 0.0),
            (600, 0.0)]


# THE CHARGE MEMBER

@pytest.mark.parametrize("amps", [1e-3, -2e-3])
def test_charge_member_against_the_hand_figure_of_an_exponential(amps):
    # amps until 60 ps, then falling with 20 ps: amps * 20 ps * exp(-(t - 60 ps) / 20 ps) still to come,
    # which reaches 0.5 fC at 60 ps + 20 ps * ln(|amps| * 20 ps / 0.5 fC); the other sign is 0 to Z
    time = np.arange(0.0, 600.0, 0.01) * PS
    current = amps * np.where(time < 60 * PS, 1.0, np.exp(-(time - 60 * PS) / (20 * PS)))
    run = (time, current, 60 * PS)
    delay, unique, meaning = judge_run("charge", {"charge": run, "landed": run}, 0.5e-15)
    assert delay == pytest.approx(20 * PS * math.log(abs(amps) * 20 * PS / 0.5e-15), rel=1e-4, abs=0)
    assert unique == 0.0
    # the current left at the moment, of the current before it, is the level over |amps| * 20 ps
    assert meaning == pytest.approx(0.5e-15 / (abs(amps) * 20 * PS) / 0.2, rel=1e-3)


def test_a_run_with_no_crossing_fails_its_member():
    run = wave([(0, 1.0), (600, 1.0)], 40)
    assert judge_run("landed", {"landed": run}, 1.0) is None
    waves = {(member, slew, level): run for member in MEMBERS for slew in (0.1, 0.2, 0.4) for level in (0, 1)}
    found = judge_corner([0.1, 0.2, 0.4], waves, 1.0)
    assert all(not result["passes"] and result["no_crossing"] == 6 for result in found.values())


# UNIQUE

# 2 ps binds on a delay of 8 ps, 5% on one of 100 ps
@pytest.mark.parametrize("first, threshold, gap, passes", [
    (50, 42, 1.99, True), (50, 42, 2.01, False), (150, 50, 4.99, True), (150, 50, 5.01, False),
])
def test_first_and_last_crossing_just_within_and_just_past(first, threshold, gap, passes):
    run = wave(both_falls(first, first + gap), threshold)
    delay, unique, _ = judge_run("landed", {"landed": run}, 1e-9)
    assert delay == pytest.approx((first - threshold) * PS, rel=1e-6, abs=0)
    assert bool(unique <= 1) is passes
    last, _, _ = judge_run("last crossing", {"last crossing": run, "landed": run}, 1e-9)
    assert last == pytest.approx((first + gap - threshold) * PS, rel=1e-6, abs=0)


# CONTINUOUS

# the line through 10 ps at slew 1 and 30 ps at slew 4 gives 20 ps at slew 2, where 2 ps binds
@pytest.mark.parametrize("middle, passes", [(21.99, True), (22.01, False), (18.01, True), (17.99, False)])
def test_continuity_just_within_and_just_past(middle, passes):
    ((share, slew),) = continuity([1.0, 2.0, 4.0], [10 * PS, middle * PS, 30 * PS])
    assert slew == 2.0
    assert bool(share <= 1) is passes


def test_continuity_skips_a_slew_without_a_delay():
    assert continuity([1.0, 2.0, 4.0, 8.0], [10 * PS, None, 30 * PS, 40 * PS]) == []


# MEANING

@pytest.mark.parametrize("bump, passes", [(0.1998, True), (0.2002, False)])
def test_current_after_the_moment_just_within_and_just_past_a_fifth(bump, passes):
    # the first fall through a fifth at 50 ps, then a bump; a charge level of nothing leaves the share to judge
    run = wave([(0, 1.0), (49.2, 1.0), (50.2, 0.0), (55, 0.0), (56, bump), (57, 0.0), (600, 0.0)], 40)
    _, _, meaning = judge_run("landed", {"landed": run}, 1e-30)
    assert meaning == pytest.approx(bump / 0.2, rel=1e-9)
    assert bool(meaning <= 1) is passes


@pytest.mark.parametrize("total, passes", [(0.998, True), (1.002, False)])
def test_charge_after_the_moment_just_within_and_just_past_its_level(total, passes):
    # after the fall through a fifth at 50 ps: 0.02 A ps in the rest of that fall, then 0.5 A for
    # width ps with edges of 1 fs (0.0005 A ps), so total A ps in all against a level of 1 A ps
    width = (total - 0.02 - 0.0005) / 0.5
    run = wave([(0, 1.0), (49.2, 1.0), (50.2, 0.0), (55, 0.0), (55.001, 0.5), (55.001 + width, 0.5),
                (55.002 + width, 0.0), (600, 0.0)], 40, step_ps=0.0005)
    _, _, meaning = judge_run("landed", {"landed": run}, 1.0 * PS)
    assert meaning == pytest.approx(total, rel=2e-4)
    assert bool(meaning <= 1) is passes


def test_meaning_of_a_member_is_judged_on_the_half_supply_run():
    # the near-rail run falls through half at 50 ps, while the half-supply run still carries 0.6875 A there
    # against 0.9375 A when the ramp starts at 10 ps
    near = wave([(0, 1.0), (49.5, 1.0), (50.5, 0.0), (600, 0.0)], 40)
    half = wave([(0, 1.0), (80, 0.5), (100, 0.0), (600, 0.0)], 40)
    _, _, meaning = judge_run("near rail", {"near rail": near, "landed": half}, 1e-30)
    assert meaning == pytest.approx(0.6875 / 0.9375 / 0.2, rel=1e-4)


# WORST OVER EDGES

@pytest.mark.parametrize("gaps, edge", [((3.0, 1.0), "0 to Z"), ((1.0, 3.0), "1 to Z")])
def test_worst_uniqueness_is_taken_over_both_edges_in_either_order(gaps, edge):
    slews = [0.1, 0.2, 0.4]
    runs = {level: wave(both_falls(50, 50 + gap), 42) for level, gap in zip((0, 1), gaps)}
    waves = {(member, slew, level): runs[level] for member in MEMBERS for slew in slews for level in (0, 1)}
    found = judge_corner(slews, waves, 1e-9)["landed"]
    share, where = found["worst"]["unique"]
    assert share == pytest.approx(1.5, rel=1e-3) and where.startswith(edge)
    assert not found["passes"]


def test_members_hold_their_levels():
    assert disable_members.MEMBERS["charge"][0] == (0.5, 0.5)
    assert disable_members.MEMBERS["near rail"][0] == (0.1, 0.9)
