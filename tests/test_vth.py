import math

import pytest

from knit_corners.cli import main
from knit_corners.corner import Corner, CornerError
from knit_corners.setup import make_setup, read_facts
from knit_corners.studies import vth
from knit_corners.studies.vth import VthError

# THRESHOLD


def exponential(gate, at, slope_mv=80.0, current=1e-6):
    """A subthreshold curve through current at gate voltage at, a decade each slope_mv."""
    return [current * 10 ** ((value - at) / (slope_mv / 1000)) for value in gate]


def test_threshold_between_two_sweep_points():
    gate = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
    assert vth.threshold(gate, exponential(gate, 0.2371), 1e-6) == pytest.approx(0.2371, abs=1e-9)


def test_threshold_of_a_p_channel_sweep_is_its_magnitude():
    gate = [0.0, -0.1, -0.2, -0.3, -0.4]
    current = [-value for value in exponential([-value for value in gate], 0.3333)]
    assert vth.threshold(gate, current, 1e-6) == pytest.approx(0.3333, abs=1e-9)


def test_sweep_that_never_reaches_the_current_fails():
    gate = [0.0, 0.1, 0.2]
    with pytest.raises(VthError, match="never reaches 1e-06 A"):
        vth.threshold(gate, exponential(gate, 0.9), 1e-6)


def test_sweep_of_one_point_fails():
    with pytest.raises(VthError, match="two gate voltages"):
        vth.threshold([0.0], [1e-6], 1e-6)


# THE LINEAR LAW

def test_law_against_a_hand_calculation():
    # vt0 = 0.7 V and K = -0.2 V. At 25 C, T/T0 - 1 = 0, so Vt = vt0 exactly. At 125 C,
    # T/T0 - 1 = 398.15 / 298.15 - 1 = 100 / 298.15 = 0.3354016, so Vt = 0.7 - 0.2 * 0.3354016
    # = 0.6329197 V. A flipped K gives 0.7670803 V and a doubled K 0.5658393 V.
    fit = vth.LinearFit(0.7, -0.2, 0.0)
    assert fit.at(25.0) == 0.7
    assert fit.at(125.0) == pytest.approx(0.6329197, abs=1e-7)
    assert fit.at(125.0) == pytest.approx(0.7 - 0.2 * 100 / 298.15, rel=1e-12)


def test_fit_of_linear_data_with_a_known_slope():
    # Vt(T) = 0.5 V - 0.3 V (T/T0 - 1): -1.006 mV/K at T0 = 298.15 K
    temps = vth.TRAINING
    values = [0.5 - 0.3 * (vth.kelvin(t) / vth.kelvin(25) - 1) for t in temps]
    fit = vth.fit_linear(temps, values)
    assert fit.vt0 == pytest.approx(0.5)
    assert fit.k == pytest.approx(-0.3)
    assert fit.slope_mv_per_k == pytest.approx(-0.3 / 298.15 * 1000)
    assert fit.residual < 1e-12


def test_fit_residual_is_the_largest_either_side():
    temps = vth.TRAINING
    base = [0.5 - 0.3 * (vth.kelvin(t) / vth.kelvin(25) - 1) for t in temps]
    for bump in (0.004, -0.004):
        values = list(base)
        values[3] += bump
        assert vth.fit_linear(temps, values).residual == pytest.approx(abs(bump) * (1 - 1 / 7), rel=0.2)


def test_training_set_holding_a_held_out_temperature_fails():
    with pytest.raises(VthError, match="hold held-out ones: 95 C"):
        vth.fit_linear([-40, 25, 95, 125], [0.6, 0.55, 0.5, 0.48])


@pytest.mark.parametrize("temps", [[-40.1, 25, 125], [-40, 25, 125.1]])
def test_temperatures_outside_the_range_fail(temps):
    with pytest.raises(CornerError, match="outside"):
        vth.fit_linear(temps, [0.6, 0.55, 0.5])


def test_leakage_fit_recovers_its_law():
    fit = vth.LinearFit(0.7, -0.2, 0.0)
    law = vth.LeakageFit(math.log(2e-5), -0.4, 1.55)
    currents = [law.at(t, fit.at(t)) for t in vth.TRAINING]
    found = vth.fit_leakage(vth.TRAINING, currents, fit)
    assert found.m == pytest.approx(-0.4, abs=1e-6)
    assert found.n == pytest.approx(1.55, rel=1e-6)
    assert found.at(105, fit.at(105)) == pytest.approx(law.at(105, fit.at(105)), rel=1e-6)


def test_leakage_fit_of_a_current_that_is_not_positive_fails():
    with pytest.raises(VthError, match="not positive"):
        vth.fit_leakage(vth.TRAINING, [1e-12, 0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12], vth.LinearFit(0.7, -0.2, 0))


# THE PLAYBACK BOUND

@pytest.mark.parametrize("predicted, miss", [(1.0499e-9, False), (1.0501e-9, True), (0.9501e-9, False),
                                             (0.9499e-9, True)])
def test_playback_five_percent_either_side(predicted, miss):
    # 5% of 1 nA is 50 pA, above the 20 pA floor
    assert (vth.playback_miss(predicted, 1e-9) > 1) is miss


@pytest.mark.parametrize("predicted, miss", [(69.9e-12, False), (70.1e-12, True), (30.1e-12, False),
                                             (29.9e-12, True)])
def test_playback_twenty_picoamp_floor(predicted, miss):
    # 5% of 50 pA is 2.5 pA, so the 20 pA floor binds
    assert (vth.playback_miss(predicted, 50e-12) > 1) is miss


# THE SECOND SIMULATION'S BOUND

@pytest.mark.parametrize("fitted, agrees", [(-1.0, True), (-0.61, True), (-0.59, False), (-1.59, True),
                                            (-1.61, False), (-2.0, False), (-0.5, False), (1.0, False)])
def test_slope_against_the_model_catches_a_factor_of_2_and_a_wrong_sign(fitted, agrees):
    result = vth.DeviceResult("nfet_01v8", 1.0, 0.15, {}, {}, ratio=vth.slope_ratio(fitted, -1.0))
    assert result.slope_agrees is agrees


def test_model_threshold_that_does_not_move_fails():
    with pytest.raises(VthError, match="does not move"):
        vth.slope_ratio(-1.0, 0.0)


# THE LAW AGAINST THE 105 C THRESHOLD

LAW = vth.LinearFit(0.7, -0.2, 0.0)


@pytest.mark.parametrize("offset, agrees", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_law_within_10_mv_of_the_direct_threshold_either_side(offset, agrees):
    # offset is the law less the direct threshold, in V
    law, direct = vth.law_check(LAW, {105.0: LAW.at(105.0) - offset}, vth.TRAINING)
    assert law == pytest.approx(0.7 - 0.2 * 80 / 298.15, rel=1e-12)
    assert law - direct == pytest.approx(offset, rel=1e-9)
    assert vth.law_agrees(law, direct) is agrees


def test_flipped_k_is_outside_the_bound():
    flipped = vth.LinearFit(0.7, 0.2, 0.0)
    law, direct = vth.law_check(flipped, {105.0: LAW.at(105.0)}, vth.TRAINING)
    assert law - direct == pytest.approx(2 * 0.2 * 80 / 298.15, rel=1e-12)
    assert not vth.law_agrees(law, direct)


@pytest.mark.parametrize("thresholds", [{}, {95.0: 0.65, 115.0: 0.64}, {105.0: math.nan}, {105.0: None},
                                        {105.0: math.inf}])
def test_missing_or_not_finite_105_c_threshold_fails(thresholds):
    with pytest.raises(VthError, match="no finite constant-current threshold at 105 C"):
        vth.law_check(LAW, thresholds, vth.TRAINING)


@pytest.mark.parametrize("celsius", vth.TRAINING)
def test_training_temperature_refused_as_the_comparison(celsius):
    with pytest.raises(VthError, match=f"{celsius:g} C is a training temperature"):
        vth.law_check(LAW, {celsius: LAW.at(celsius)}, vth.TRAINING, celsius)


def test_device_result_past_the_bound_does_not_agree():
    result = vth.DeviceResult("nfet_01v8", 1.0, 0.15, {}, {}, law=0.6463, direct=0.6463 - 0.0101)
    assert not result.law_agrees


# DEVICES

@pytest.mark.parametrize("device, message", [("nokit_nfet", "nokit_nfet: not a device of this study"),
                                              ("nfet_01v8_hvt", "nfet_01v8_hvt: the kit has no nfet_01v8_hvt model")])
def test_device_the_study_does_not_have_is_refused_by_name(device, message, tmp_path, capsys):
    assert main(["vth", "--devices", device, "--out", str(tmp_path), "--build", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("words", [["--training", "-40,x,25"], ["--held-out", "95;105"], ["--training", "-40.1,25,125"],
                                   ["--held-out", "125.1"]])
def test_garbled_or_outside_temperatures_refused(words, tmp_path, capsys):
    assert main(["vth", "--devices", "nfet_01v8", "--out", str(tmp_path), "--build", str(tmp_path), *words]) == 1
    assert capsys.readouterr().err.startswith("knit-corners: error: ")


def test_deck_of_an_absent_device_is_refused():
    with pytest.raises(VthError, match="the kit has no nfet_01v8_hvt"):
        vth.device_deck("nfet_01v8_hvt", [25.0], [])


def test_the_off_devices_of_inv_8():
    setup = make_setup(Corner("tt", 1.8, 25))
    facts = read_facts(vth.CELL, setup.grid_source)
    off, model = vth.off_devices(facts, {"A": 0})
    assert model == "nfet_01v8" and len(off) == 8
    off, model = vth.off_devices(facts, {"A": 1})
    assert model == "pfet_01v8_hvt" and len(off) == 8
