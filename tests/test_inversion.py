import pytest

from knit_corners.characterize import cell_arcs
from knit_corners.cli import main
from knit_corners.corner import Corner, CornerError, parse_corner_name
from knit_corners.delay import Job, delay_deck, read_point
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Runner
from knit_corners.studies import inversion
from knit_corners.studies.inversion import ArcEdge, InversionError

# SIGN


@pytest.mark.parametrize("cold, hot, expected", [(100.0, 120.0, 1), (120.0, 100.0, -1)])
def test_sign_of_unequal_delays_in_both_orders(cold, hot, expected):
    assert inversion.sign(cold, hot) == expected


@pytest.mark.parametrize("hot, expected", [(100.49, 0), (100.51, 1), (99.51, 0), (99.49, -1)])
def test_sign_just_inside_and_past_the_resolution(hot, expected):
    # 0.5% of the cold delay of 100
    assert inversion.sign(100.0, hot) == expected


# SHAPE

TEMPS = [-40, 25, 85, 125]


def test_delay_that_peaks_in_the_middle():
    assert inversion.shape(TEMPS, [100, 110, 104, 101]) == (False, ("peak", 25))


def test_delay_that_dips_in_the_middle():
    assert inversion.shape(TEMPS, [100, 96, 92, 101]) == (False, ("dip", 85))


@pytest.mark.parametrize("delays", [[100, 101, 103, 110], [110, 103, 101, 100], [100, 100.2, 100.1, 105]])
def test_monotonic_delays(delays):
    # the last has a step back of 0.1%, within the resolution
    assert inversion.shape(TEMPS, delays) == (True, None)


def test_shape_of_one_temperature_fails():
    with pytest.raises(InversionError, match="two temperatures"):
        inversion.shape([25], [100])


# BISECTION

def crossing_at(root):
    calls = []

    def difference(vdd):
        calls.append(vdd)
        return vdd - root
    return difference, calls


@pytest.mark.parametrize("root", [1.5317, 1.2021, 1.7979])
def test_bisection_finds_a_sign_change_within_5_mV(root):
    # the last two lie next to each end of the bracket
    difference, calls = crossing_at(root)
    supply, steps = inversion.bisect(1.2, 1.8, difference)
    assert abs(supply - root) <= inversion.BISECTION_V / 2
    assert steps == 7 and len(calls) == 9


def test_bisection_stops_at_its_step_limit():
    difference, _ = crossing_at(1.5317)
    supply, steps = inversion.bisect(1.2, 1.8, difference, step=1e-6, limit=10)
    assert steps == 10
    assert abs(supply - 1.5317) < 0.6 / 2 ** 10


def test_bracket_with_no_change_reports_none():
    difference, calls = crossing_at(1.0)
    assert inversion.bisect(1.2, 1.8, difference) == (None, 0)
    assert calls == [1.2, 1.8]


# SUPPLIES OFF THE KIT'S STEPS

@pytest.mark.parametrize("vdd, name", [(1.325, "tt_025C_1v325"), (1.203125, "tt_025C_1v203125"), (1.4, "tt_025C_1v40")])
def test_bisection_supplies_have_names(vdd, name):
    corner = Corner("tt", vdd, 25)
    assert corner.name == name
    assert parse_corner_name(name) == corner


def test_supply_finer_than_a_microvolt_has_no_name():
    with pytest.raises(CornerError, match="no corner name"):
        Corner("tt", 1.2031251, 25).name


# THE COMMAND'S LISTS

@pytest.mark.parametrize("words", [["--vdd", "0.99"], ["--temps", "125.1"], ["--vdd", "1.2,x"], ["--temps", "-40;125"],
                                   ["--vdd", "1.8,1.2"]])
def test_lists_refused(words, tmp_path, capsys):
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__inv_8\n")
    assert main(["inversion", "--cells", str(cells), "--out", str(tmp_path), "--build", str(tmp_path), *words]) == 1
    assert capsys.readouterr().err.startswith("knit-corners: error: ")


def test_one_temperature_refused(tmp_path):
    with pytest.raises(InversionError, match="two temperatures"):
        inversion.study(None, ["sky130_fd_sc_hd__inv_8"], [1.8], [25.0])


# ONE SIGN AGAINST A SECOND SIMULATION

def direct_fall_delay(runner, vdd, temp, slew, load, process="tt"):
    """inv_8's falling output from its own delay deck, built here and run alone."""
    setup = make_setup(Corner(process, vdd, temp))
    facts = read_facts("sky130_fd_sc_hd__inv_8", setup.grid_source)
    (arc,) = cell_arcs(facts)
    (state,) = arc.states
    job = Job(facts, arc, state, [(slew, load)], drive_ohm=5e3, edges=("fall",))
    deck, rendered = delay_deck(setup, job, [(slew, load)], {})
    values = runner.require(deck)
    found = read_point(setup, job, {name.removeprefix("p0_"): value for name, value in values.items()})
    return found["cell_fall"]


def test_study_sign_against_direct_runs(tmp_path):
    # inv_8's falling output at 1.2 V is faster when hot in the study; the direct runs must give
    # the same two delays within 1%, which a swapped edge (rise is 2.7 times fall here) or a
    # swapped temperature (4% apart) would break
    runner = Runner(tmp_path, workers=2)
    slew, load = inversion.reference_point("sky130_fd_sc_hd__inv_8")
    edge = ArcEdge("sky130_fd_sc_hd__inv_8", "A->Y", "fall", slew, load)
    inversion.measure(runner, {(1.2, -40.0): [edge], (1.2, 125.0): [edge]})
    cold, hot = edge.delays[(1.2, -40.0)], edge.delays[(1.2, 125.0)]
    direct = [direct_fall_delay(runner, 1.2, temp, slew, load) for temp in (-40.0, 125.0)]
    assert inversion.sign(cold, hot) == inversion.sign(*direct) == -1
    assert cold == pytest.approx(direct[0], rel=0.01)
    assert hot == pytest.approx(direct[1], rel=0.01)


def test_study_at_ss_against_a_direct_run(tmp_path):
    # the same point at ss: the study's delay is the direct ss run's within 1%, and slower than tt's
    runner = Runner(tmp_path, workers=2)
    slew, load = inversion.reference_point("sky130_fd_sc_hd__inv_8")
    slow, typical = (ArcEdge("sky130_fd_sc_hd__inv_8", "A->Y", "fall", slew, load) for _ in range(2))
    inversion.measure(runner, {(1.2, -40.0): [slow]}, "ss")
    inversion.measure(runner, {(1.2, -40.0): [typical]})
    direct = direct_fall_delay(runner, 1.2, -40.0, slew, load, "ss")
    assert slow.delays[(1.2, -40.0)] == pytest.approx(direct, rel=0.01)
    assert slow.delays[(1.2, -40.0)] > 1.1 * typical.delays[(1.2, -40.0)]


def test_disable_arcs_are_studied_with_their_own_edges():
    edges = inversion.arc_edges(["sky130_fd_sc_hd__ebufn_2"], {"sky130_fd_sc_hd__ebufn_2": (0.1, 0.01)})
    assert sorted(edge.label for edge in edges) == [
        "ebufn_2 A->Z fall", "ebufn_2 A->Z rise", "ebufn_2 TE_B->Z disable fall", "ebufn_2 TE_B->Z disable rise",
        "ebufn_2 TE_B->Z enable fall", "ebufn_2 TE_B->Z enable rise"]
