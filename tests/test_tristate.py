from pathlib import Path

import pytest

from knit_corners import capacitance, tristate
from knit_corners.cells import combinational_arcs, three_state_arcs
from knit_corners.corner import parse_corner
from knit_corners.delay import Job, read_point
from knit_corners.setup import CellFacts, CharacterisationError, Setup
from knit_corners.spice import SimulationError

THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
    "slew_derate_from_library": 1.0,
}
SETUP = Setup(parse_corner("tt:1.80V:25C"), "", THRESHOLDS, {"time": 1e-9, "capacitance": 1e-12, "power": 1e-9},
              [], Path("grid.lib"), Path("header.lib"))
CELL = CellFacts("sky130_fd_sc_hd__ebufn_2", ["A", "TE_B"], {"Z": "(A)"}, [], [], "", 11.26, [0.01, 1.5],
                 {"Z": [0.003, 0.128]}, {"Z": "(TE_B)"}, {"Z": 0.0027537})
BIASES = [1.8 * k / 8 for k in range(9)]


# Z CAPACITANCE WITH THE DRIVER OFF

def charge_and_ac(charge_ff, ac_ff):
    values = {"q_rise": -charge_ff * 1e-15 * 1.8, "q_fall": charge_ff * 1e-15 * 1.8}
    values.update({f"c_{k}": ac_ff * 1e-15 for k in range(len(BIASES))})
    return values


def test_charge_and_admittance_agree():
    found = capacitance.output_capacitance(SETUP, CELL, "Z", charge_and_ac(2.533, 2.539), BIASES)
    assert found["capacitance"] == pytest.approx(0.002533)
    assert found["ac_capacitance"] == pytest.approx(0.002539)


def test_admittance_is_the_mean_over_the_swing():
    # C falls linearly from 3 fF to 2 fF across the swing, so the charge over the swing is 2.5 fF
    values = charge_and_ac(2.5, 0.0)
    values.update({f"c_{k}": (3.0 - k / 8) * 1e-15 for k in range(9)})
    found = capacitance.output_capacitance(SETUP, CELL, "Z", values, BIASES)
    assert found["ac_capacitance"] == pytest.approx(0.0025)


@pytest.mark.parametrize("ac_ff, passes", [(2.5 / 1.0499, True), (2.5 / 1.0501, False), (1.25, False),
                                           (5.0, False)])
def test_agreement_bound(ac_ff, passes):
    values = charge_and_ac(2.5, ac_ff)
    if passes:
        capacitance.output_capacitance(SETUP, CELL, "Z", values, BIASES)
    else:
        with pytest.raises(CharacterisationError, match="apart"):
            capacitance.output_capacitance(SETUP, CELL, "Z", values, BIASES)


def test_charge_of_the_wrong_sign_fails():
    values = charge_and_ac(2.5, 2.5)
    values["q_rise"] = -values["q_rise"]
    with pytest.raises(SimulationError, match="wrong sign"):
        capacitance.output_capacitance(SETUP, CELL, "Z", values, BIASES)


def test_disabled_levels():
    assert capacitance.disabled_levels(CELL, "Z") == {"A": 0, "TE_B": 1}


# ENABLE AND DISABLE POINTS

def job_of(timing_type, high):
    arc = next(arc for arc in three_state_arcs("(A)", "(TE_B)", CELL.inputs, "Z") if arc.timing_type == timing_type)
    state = next(state for state in arc.states if state.positive == high)
    return Job(CELL, arc, state, [])


def test_enable_to_high_reads_rise():
    found = read_point(SETUP, job_of("three_state_enable", True), {"z0": 0.0, "d": 4e-11, "s": 3e-11, "e": 1.79})
    assert found == pytest.approx({"cell_rise": 0.04, "rise_transition": 0.03})


def test_enable_to_low_reads_fall():
    found = read_point(SETUP, job_of("three_state_enable", False), {"z0": 1.8, "d": 4e-11, "s": 3e-11, "e": 0.01})
    assert found == pytest.approx({"cell_fall": 0.04, "fall_transition": 0.03})


@pytest.mark.parametrize("held", [0.9, 0.037])
def test_enable_from_an_unheld_output_fails(held):
    with pytest.raises(SimulationError, match="far rail"):
        read_point(SETUP, job_of("three_state_enable", True), {"z0": held, "d": 4e-11, "s": 3e-11, "e": 1.79})


def test_enable_not_settled_runs_again():
    assert read_point(SETUP, job_of("three_state_enable", True),
                      {"z0": 0.0, "d": 4e-11, "s": 3e-11, "e": 1.7}) is None


def test_disable_from_high_is_one_to_z_fall():
    found = read_point(SETUP, job_of("three_state_disable", True), {"z0": 1.64, "d": 2e-11, "e": 0.2})
    assert found == pytest.approx({"cell_fall": 0.02})


def test_disable_from_low_is_zero_to_z_rise():
    found = read_point(SETUP, job_of("three_state_disable", False), {"z0": 0.16, "d": 2e-11, "e": 1.6})
    assert found == pytest.approx({"cell_rise": 0.02})


def test_disable_that_moved_less_than_a_tenth_runs_again():
    assert read_point(SETUP, job_of("three_state_disable", True), {"z0": 1.64, "d": 2e-11, "e": 1.4601}) is None


def test_disable_from_an_undriven_output_fails():
    with pytest.raises(SimulationError, match="not driven"):
        read_point(SETUP, job_of("three_state_disable", True), {"z0": 0.32, "d": 2e-11, "e": 0.1})


# DISABLE AGAINST THE KIT

KIT = {"cell_rise": 0.0467, "cell_fall": 0.0374}


@pytest.mark.parametrize("scale, within", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False),
                                           (0.5, False), (2.0, False)])
def test_disable_kit_bound(scale, within):
    errors = tristate.compare_disable({name: value * scale for name, value in KIT.items()}, KIT)
    assert all(abs(error) <= tristate.KIT_PERCENT for error in errors.values()) is within


def test_disable_without_an_edge_fails():
    with pytest.raises(CharacterisationError, match="cell_fall"):
        tristate.compare_disable({"cell_rise": 0.0467}, KIT)


@pytest.mark.xfail(strict=True, reason="listed miss: the kit's two disable edges at its first point are only "
                                       "25% apart, so a swap stays within the 25% bound there")
def test_swapped_disable_edges_caught():
    errors = tristate.compare_disable({"cell_rise": KIT["cell_fall"], "cell_fall": KIT["cell_rise"]}, KIT)
    assert any(abs(error) > tristate.KIT_PERCENT for error in errors.values())


def test_combinational_arc_of_a_three_state_output_is_enabled_only():
    (arc,) = combinational_arcs("(A)", CELL.inputs, "Z", CELL.three_state["Z"])
    assert [state.values for state in arc.states] == [{"TE_B": 0}]


CASES = Path(__file__).parent / "cases"


def test_kit_disable_point_takes_the_first_entry_less_the_pin_capacitance():
    point = tristate.kit_disable_point("nokit_ebufn_1", "Z", CASES / "three_state.lib")
    assert point["slew"] == 0.01
    assert point["external_load"] == pytest.approx(0.0005)
    assert point["kit"] == {"cell_rise": 0.05, "cell_fall": 0.04}


@pytest.mark.parametrize("cell, message", [("nokit_ebufn_no_rise", "no cell_rise"),
                                           ("nokit_buf_1", "no three_state_disable")])
def test_kit_disable_point_without_its_tables_fails(cell, message):
    with pytest.raises(CharacterisationError, match=message):
        tristate.kit_disable_point(cell, "Z", CASES / "three_state.lib")
