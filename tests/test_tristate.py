from pathlib import Path

import numpy as np
import pytest

from knit_corners import capacitance, tristate
from knit_corners.cells import combinational_arcs, three_state_arcs
from knit_corners.characterize import ArcModel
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


# DISABLE BY THE CHARGE STILL TO COME

def disable_values(last=2.6e-11, first=None, current=1e-4, end=0.01, threshold=1e-11):
    return {"i0": current, "ti": threshold, "tf": last if first is None else first, "tl": last, "se": end}


def test_disable_from_high_is_one_to_z_fall():
    found = read_point(SETUP, job_of("three_state_disable", True), disable_values())
    assert found == pytest.approx({"cell_fall": 0.016}, rel=1e-9, abs=0)


def test_disable_from_low_is_zero_to_z_rise():
    found = read_point(SETUP, job_of("three_state_disable", False), disable_values(current=-3e-4))
    assert found == pytest.approx({"cell_rise": 0.016}, rel=1e-9, abs=0)


@pytest.mark.parametrize("high, current", [(True, -1e-4), (False, 3e-4)])
def test_disable_from_an_output_driven_the_other_way_fails(high, current):
    with pytest.raises(SimulationError, match="driven " + ("low" if high else "high")):
        read_point(SETUP, job_of("three_state_disable", high), disable_values(current=current))


@pytest.mark.parametrize("current", [None, 0.0, float("nan")])
def test_disable_without_a_hold_current_fails(current):
    with pytest.raises(SimulationError, match="no hold current"):
        tristate.disable_delay(disable_values(current=current), True)


def test_disable_without_a_threshold_crossing_fails():
    values = disable_values()
    del values["ti"]
    with pytest.raises(SimulationError, match="threshold"):
        tristate.disable_delay(values, True)


@pytest.mark.parametrize("end, settled", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_window_must_end_with_the_current_settled(end, settled):
    if settled:
        tristate.disable_delay(disable_values(end=end), True)
    else:
        with pytest.raises(SimulationError, match="3 ns after the ramp, not within 0.05"):
            tristate.disable_delay(disable_values(end=end), True)


@pytest.mark.parametrize("name, error", [("tl", "never falls"), ("tf", "never falls"), ("se", "None of its value")])
def test_a_missing_moment_or_end_fails(name, error):
    values = disable_values()
    del values[name]
    with pytest.raises(SimulationError, match=error):
        tristate.disable_delay(values, True)


# 5% binds at 100 ps and 2 ps at 20 ps; the first crossing after the last one only if the
# measurement is broken, and it is judged the same way
@pytest.mark.parametrize("delay, gap, passes", [
    (100e-12, 4.99e-12, True), (100e-12, 5.01e-12, False),
    (20e-12, 1.99e-12, True), (20e-12, 2.01e-12, False),
    (20e-12, -1.99e-12, True), (20e-12, -2.01e-12, False),
])
def test_first_and_last_crossing_just_within_and_just_past(delay, gap, passes):
    values = disable_values(last=1e-11 + delay, first=1e-11 + delay - gap)
    found, earlier, share = tristate.disable_delay(values, True)
    assert found == pytest.approx(delay, rel=1e-9, abs=0)
    assert earlier == pytest.approx(delay - gap, rel=1e-9, abs=0)
    assert (share <= 1) is passes
    point = read_point(SETUP, job_of("three_state_disable", True), values)
    assert point["cell_fall"] == pytest.approx(delay * 1e9, rel=1e-9, abs=0)
    assert ("ambiguous" in point) is not passes


def test_charge_level_is_a_tenth_of_the_supply_on_the_smallest_load():
    assert tristate.charge_level(1.8, 3e-15) == pytest.approx(5.4e-16, rel=1e-12, abs=0)


def disable_model(rows):
    arc = next(arc for arc in three_state_arcs("(A)", "(TE_B)", CELL.inputs, "Z")
               if arc.timing_type == "three_state_disable")
    return ArcModel(arc, [0.01, 1.5][:len(rows)], [0.003, 0.128], {"cell_rise": np.array(rows)})


@pytest.mark.parametrize("rows, passes", [
    ([[0.0500, 0.05049], [0.1, 0.1]], True), ([[0.05049, 0.0500], [0.1, 0.1]], True),
    ([[0.0500, 0.05051], [0.1, 0.1]], False), ([[0.1, 0.1], [0.05051, 0.0500]], False),
])
def test_loads_of_one_slew_agree_within_half_a_picosecond(rows, passes):
    if passes:
        tristate.check_load_spread(CELL.name, disable_model(rows), 1e-9)
    else:
        with pytest.raises(CharacterisationError, match="ps apart"):
            tristate.check_load_spread(CELL.name, disable_model(rows), 1e-9)


def test_disable_deck_holds_z_at_half_the_supply_and_times_the_charge_still_to_come():
    from knit_corners.delay import tristate_deck
    job = job_of("three_state_disable", True)
    deck, _ = tristate_deck(SETUP, job, [(0.01, 0.003)], {})
    assert "vzhold Z 0 0.9" in deck.text
    # the first index load, 3 fF, at a tenth of 1.8 V
    assert "/ 5.4e-16" in deck.text
    assert "meas tran p0_tf when p0_rest=1 fall=1 td=1e-11" in deck.text
    assert "meas tran p0_tl when p0_rest=1 fall=last" in deck.text
    # the window ends 3 ns after a ramp of 12.5 ps that starts at 10 ps
    assert "meas tran p0_se find p0_share at=3.0225e-09" in deck.text
    assert set(deck.expects) == {f"p0_{name}" for name in ("i0", "ti", "tf", "tl", "se")}


# THE MEASUREMENT ON A SYNTHETIC HOLD CURRENT

SYNTHETIC = """* synthetic hold current
{% from "_disable_measure.sp" import disable_measure %}
ven en 0 pwl(0 0 10p 0 110p 1)
ren en 0 1k
vzhold z 0 0.9
iz 0 z {{ current }}
.control
tran 0.1p 600p 0 0.1p
{{ disable_measure("p0", "vzhold", "en", 0.5, "rise", 10e-12, 590e-12, 0.5e-15) }}
{% for suffix in ("i0", "ti", "tf", "tl", "se") %}
echo "p0_{{ suffix }} = ${{ '&' }}p0_{{ suffix }}"
{% endfor %}
.endc
.end
"""


def measure_synthetic(tmp_path, current):
    import jinja2

    from knit_corners.spice import DECKS, Deck, Runner
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), trim_blocks=True, lstrip_blocks=True)
    environment.filters["si"] = lambda value: f"{value:.6g}"
    if not isinstance(current, str):
        current = "pwl(" + " ".join(f"{time_ps}p {amps:g}" for time_ps, amps in current) + ")"
    text = environment.from_string(SYNTHETIC).render(current=current)
    runner = Runner(tmp_path, workers=1)
    expects = {f"p0_{name}": name for name in ("i0", "ti", "tf", "tl", "se")}
    values = runner.require(Deck(text, [], "synthetic hold current", expects))
    return {name.removeprefix("p0_"): value for name, value in values.items()}


@pytest.mark.parametrize("amps", [1e-3, -2e-3])
def test_measurement_of_an_exponential_against_the_hand_figure(tmp_path, amps):
    # i falls from amps with 20 ps from 60 ps, so the charge still to come is amps * 20 ps * exp(-(t - 60 ps) / 20 ps)
    # and reaches 0.5 fC at 60 ps + 20 ps * ln(|amps| * 20 ps / 0.5 fC): 133.78 ps for 1 mA, 147.64 ps
    # for 2 mA of the other sign, 0 to Z
    import math
    found = measure_synthetic(tmp_path, f"exp({amps:g} 0 60p 20p 1 1)")
    moment = 60e-12 + 20e-12 * math.log(abs(amps) * 20e-12 / 0.5e-15)
    assert found["tl"] == pytest.approx(moment, rel=2e-4, abs=0)
    assert found["tf"] == pytest.approx(moment, rel=2e-4, abs=0)
    delay, _, gap = tristate.disable_delay(found, amps > 0)
    assert delay == pytest.approx(moment - 60e-12, rel=5e-4, abs=0)
    assert gap == pytest.approx(0.0, abs=1e-3)


def test_measurement_through_feed_through_is_unique(tmp_path):
    # 1 mA before the ramp, lifted to 1.3 mA by feed-through, then down to nothing from 110 ps to
    # 150 ps; the charge from 110 ps on is 20 fC, so 0.5 fC is left at 150 ps - 40 ps * sqrt(0.5 / 20)
    found = measure_synthetic(tmp_path, [(0, 1e-3), (10, 1e-3), (40, 1.3e-3), (110, 1e-3), (150, 0.0), (600, 0.0)])
    moment = 150e-12 - 40e-12 * (0.5 / 20) ** 0.5
    assert found["i0"] == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert found["ti"] == pytest.approx(60e-12, rel=1e-4, abs=0)
    assert found["tl"] == pytest.approx(moment, rel=1e-4, abs=0)
    assert tristate.disable_delay(found, True)[2] < 1e-3


def test_measurement_of_a_current_that_turns_over_is_ambiguous(tmp_path):
    # the driver lets go by 40 ps, then pulls back 2 fC from 60 ps to 80 ps and pushes 2 fC from
    # 100 ps to 120 ps: the charge still to come first falls to 0.5 fC near 40 ps, rises to 2 fC
    # and falls to 0.5 fC again at 115 ps
    found = measure_synthetic(tmp_path, [(0, 1e-3), (30, 1e-3), (40, 0.0), (60, 0.0), (60.1, -0.1e-3), (80, -0.1e-3),
                                         (80.1, 0.0), (100, 0.0), (100.1, 0.1e-3), (120, 0.1e-3), (120.1, 0.0),
                                         (600, 0.0)])
    assert found["tl"] == pytest.approx(115e-12, rel=1e-3, abs=0)
    assert found["tf"] < 40e-12
    delay, earlier, gap = tristate.disable_delay(found, True)
    assert gap > 1
    point = read_point(SETUP, job_of("three_state_disable", True), found)
    assert point["ambiguous"] == (delay, earlier, gap)


def test_combinational_arc_of_a_three_state_output_is_enabled_only():
    (arc,) = combinational_arcs("(A)", CELL.inputs, "Z", CELL.three_state["Z"])
    assert [state.values for state in arc.states] == [{"TE_B": 0}]


# THE DISABLE STEP PROOF

def proof_runs(monkeypatch, values):
    """Fake runs whose 1 to Z delay in ns at each divisor comes from values."""
    from knit_corners import delay

    def fake_run_jobs(setup, runner, jobs):
        for job in jobs:
            for point in job.points:
                job.results[point] = {"cell_fall" if job.state.positive else "cell_rise": values(job.divisor)}
    monkeypatch.setattr(delay, "run_jobs", fake_run_jobs)


# 0.5% binds at 100 ps and 0.2 ps at 20 ps
@pytest.mark.parametrize("fine, coarse, passes", [
    (0.1, 0.1 * 1.00499, True), (0.1, 0.1 * 1.00501, False), (0.1, 0.1 * 0.99501, True),
    (0.02, 0.02 + 0.000199, True), (0.02, 0.02 + 0.000201, False), (0.02, 0.02 - 0.000201, False),
])
def test_disable_step_proof_just_within_and_just_past(monkeypatch, fine, coarse, passes):
    from knit_corners.delay import prove_disable_step
    proof_runs(monkeypatch, lambda divisor: coarse if divisor == 5 else fine)
    setup = Setup(SETUP.corner, "", THRESHOLDS, SETUP.units, [], Path("grid.lib"), Path("header.lib"), divisor=5)
    jobs = [job_of("three_state_disable", True), job_of("three_state_disable", False)]
    report = prove_disable_step(setup, None, jobs, [(0.01, 0.003), (1.5, 0.128)])
    assert [row["divisor"] for row in report] == ([5] if passes else [5, 10])
    assert all(job.divisor == report[-1]["divisor"] for job in jobs)
    assert setup.divisor == 5


def test_disable_step_proof_that_never_settles_fails(monkeypatch):
    from knit_corners.delay import prove_disable_step
    proof_runs(monkeypatch, lambda divisor: 0.1 * (1 + 0.01 * (divisor % 3)))
    setup = Setup(SETUP.corner, "", THRESHOLDS, SETUP.units, [], Path("grid.lib"), Path("header.lib"), divisor=5)
    with pytest.raises(CharacterisationError, match="after 7 doublings"):
        prove_disable_step(setup, None, [job_of("three_state_disable", True)], [(0.01, 0.003)])
