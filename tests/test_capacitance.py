import json
import math
import re
from pathlib import Path

import pytest

from knit_corners import capacitance
from knit_corners.cells import combinational_arcs
from knit_corners.setup import CellFacts, CharacterisationError
from knit_corners.spice import SimulationError
from test_tristate import SETUP

RECORDED = json.loads((Path(__file__).parent / "cases" / "input_admittance_values.json").read_text())
CELL = CellFacts("sky130_fd_sc_hd__nand2_1", ["A", "B"], {"Y": "!(A&B)"}, [], [], ".subckt nand2 A B Y\n.ends",
                 4.0, [0.01, 1.5], {"Y": [0.0005, 0.01, 0.1]})
ARCS = {CELL.name: combinational_arcs("!(A&B)", ["A", "B"], "Y")}
UNIT = 1e-12


# THE TWO METHODS COMPARED

@pytest.mark.parametrize("charge, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_agreement_bound_in_both_orders(charge, passes):
    # the charge figure above the admittance, then below it
    if passes:
        assert capacitance.compare_methods("A", charge * 2e-3, 2e-3, UNIT) == pytest.approx(abs(charge - 1) * 100)
    else:
        with pytest.raises(CharacterisationError, match=r"A: the charge over the swing gives .* fF and the mean "
                                                        r"AC admittance 2 fF, 5.0% apart \(at most 5%\)"):
            capacitance.compare_methods("A", charge * 2e-3, 2e-3, UNIT)


@pytest.mark.parametrize("admittance", [math.nan, 0.0, -1e-3])
def test_unusable_admittance_fails(admittance):
    with pytest.raises(CharacterisationError, match="no usable AC admittance"):
        capacitance.compare_methods("A", 2e-3, admittance, UNIT)


def replay(recorded, drop=None):
    """The halving of the recorded curve, fed from the recorded ngspice values."""
    points = {float(bias): value for bias, value in recorded["admittance_farad"].items()}
    if drop is not None:
        points.pop(drop)
    curve = capacitance.AdmittanceCurve(capacitance.first_biases(recorded["vdd"]))
    while curve.wanted:
        curve.add({bias: points[bias] for bias in curve.wanted if bias in points})
        curve.advance("fa_1 CIN")
    return curve


def recorded_charge():
    charge = RECORDED["charge_coulomb"]
    scale = RECORDED["vdd"] * RECORDED["capacitance_unit_farad"]
    return (-charge["qr"] / scale + charge["qf"] / scale) / 2


def test_recorded_curve_agrees_with_its_charge():
    # fa_1 CIN at tt_025C_1v80: the halving asks for exactly the biases that the generator ran
    curve = replay(RECORDED)
    admittance = curve.mean / RECORDED["capacitance_unit_farad"]
    assert len(curve.values) == len(RECORDED["admittance_farad"])
    assert curve.error_share <= capacitance.ERROR_SHARE
    assert admittance == pytest.approx(2.339e-3, rel=1e-3)
    assert capacitance.compare_methods("CIN", recorded_charge(), admittance, UNIT) == pytest.approx(2.81, abs=0.01)


@pytest.mark.parametrize("scale, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False),
                                           (1 / 1.25, False)])
def test_recorded_curve_against_a_charge_just_past_and_within(scale, passes):
    # 1 / 1.25 is the charge figure of the pin_cap_low fault
    admittance = replay(RECORDED).mean / RECORDED["capacitance_unit_farad"]
    if passes:
        capacitance.compare_methods("CIN", scale * admittance, admittance, UNIT)
    else:
        with pytest.raises(CharacterisationError, match="apart"):
            capacitance.compare_methods("CIN", scale * admittance, admittance, UNIT)


def test_missing_recorded_admittance_fails():
    bias = sorted(float(key) for key in RECORDED["admittance_farad"])[100]
    with pytest.raises(SimulationError, match="no AC admittance at"):
        replay(RECORDED, drop=bias)


def test_garbled_admittance_fails():
    curve = capacitance.AdmittanceCurve(capacitance.first_biases(1.8))
    with pytest.raises(SimulationError, match="AC admittance nan"):
        curve.add({bias: math.nan for bias in curve.wanted})


# THE HALVING

def run_curve(function, vdd=1.8):
    curve = capacitance.AdmittanceCurve(capacitance.first_biases(vdd))
    while curve.wanted:
        curve.add({bias: function(bias) for bias in curve.wanted})
        curve.advance("test pin")
    return curve


def lorentzian(width=1e-3, depth=50e-15, centre=0.7731):
    """2 fF with a dip of depth and half width at half depth; its area is depth * pi * width."""
    return lambda bias: 2e-15 - depth / (1 + ((bias - centre) / width) ** 2)


def lorentzian_mean(width=1e-3, depth=50e-15, centre=0.7731, vdd=1.8):
    area = depth * width * (math.atan((vdd - centre) / width) + math.atan(centre / width))
    return 2e-15 - area / vdd


def test_halving_finds_a_narrow_dip():
    # 1 mV wide between two of the first biases, as fa_1's CIN dips where its inner nodes switch;
    # the dip takes 4.4% off the mean, which the first biases alone miss by a quarter of that
    curve = run_curve(lorentzian())
    exact = lorentzian_mean()
    assert curve.mean * 1e15 == pytest.approx(exact * 1e15, rel=capacitance.ERROR_SHARE)
    assert curve.halvings >= 3
    assert len(curve.values) < 400
    first = capacitance.first_biases(1.8)
    values = [lorentzian()(bias) for bias in first]
    uniform = (sum(values) - (values[0] + values[-1]) / 2) * (first[1] - first[0]) / 1.8
    assert abs(uniform - exact) > 0.01 * exact


def test_smooth_curve_needs_no_halving_past_the_first():
    curve = run_curve(lambda bias: (3 - bias / 1.8) * 1e-15)
    assert curve.mean * 1e15 == pytest.approx(2.5)
    assert curve.halvings == 0


def test_halving_count_just_within_and_just_past(monkeypatch):
    needed = run_curve(lorentzian()).halvings
    monkeypatch.setattr(capacitance, "MAX_HALVINGS", needed)
    assert run_curve(lorentzian()).halvings == needed
    monkeypatch.setattr(capacitance, "MAX_HALVINGS", needed - 1)
    with pytest.raises(CharacterisationError, match=rf"still has an estimated error of .* after {needed - 1} "
                                                    rf"halvings"):
        run_curve(lorentzian())


def test_point_count_just_within_and_just_past(monkeypatch):
    needed = len(run_curve(lorentzian()).values)
    monkeypatch.setattr(capacitance, "MAX_POINTS", needed)
    assert len(run_curve(lorentzian()).values) == needed
    monkeypatch.setattr(capacitance, "MAX_POINTS", needed - 1)
    with pytest.raises(CharacterisationError, match=r"points \(at most"):
        run_curve(lorentzian())


def test_curve_that_never_settles_fails_by_count():
    # a curve with a new swing at every scale keeps its error past the share
    with pytest.raises(CharacterisationError, match="still has an estimated error"):
        run_curve(lambda bias: 2e-15 * (1 + 0.5 * math.sin(1e7 * bias)))


@pytest.mark.xfail(strict=True, reason="listed miss: a dip narrower than the first biases' 10 mV that lies "
                                       "wholly between two of them is not seen by the halving; the comparison "
                                       "with the charge figure is what catches it (design review R44)")
def test_dip_between_the_first_biases_is_seen():
    width, depth, centre = 0.2e-3, 50e-15, 0.7751

    def function(bias):
        return 2e-15 - depth * math.exp(-((bias - centre) / width) ** 2 / 2)

    exact = 2e-15 - depth * width * math.sqrt(2 * math.pi) / 1.8
    assert run_curve(function).mean * 1e15 == pytest.approx(exact * 1e15, rel=capacitance.ERROR_SHARE)


def test_curve_needs_an_odd_count_of_biases():
    with pytest.raises(ValueError):
        capacitance.AdmittanceCurve([0.0, 0.9, 1.2, 1.8])


def test_first_biases_are_10_mV_apart_with_both_ends():
    biases = capacitance.first_biases(1.8)
    assert len(biases) == 181 and biases[0] == 0 and biases[-1] == pytest.approx(1.8)
    assert len(capacitance.first_biases(1.4)) == 141


# SETTLING OF THE CHARGE WINDOWS

def charge_values(tails, charge=2e-15 * 1.8):
    """Charge deck values of CELL's two inputs; tails maps a value name to its share of the charge."""
    values = {}
    for number in range(2):
        values[f"c{number}_qr"] = -charge
        values[f"c{number}_qf"] = charge
        for edge in "rf":
            values[f"c{number}_t{edge}"] = tails.get(f"c{number}_t{edge}", 0.0) * charge
    return values


@pytest.mark.parametrize("rise, fall", [(0.0021, 0.0), (0.0, 0.0021)])
def test_tail_share_takes_the_worse_edge_in_both_orders(rise, fall):
    shares = capacitance.tail_shares(CELL, charge_values({"c1_tr": rise, "c1_tf": fall}))
    assert shares["A"] == 0.0
    assert shares["B"] == pytest.approx(0.0021)


class FakeRunner:
    """Values of charge and admittance decks: the tail share from the count of charge decks run so far."""

    def __init__(self, tail_shares, admittance, lower=None):
        self.tail_shares = tail_shares    # share of the charge left in the last quarter, one a run
        self.admittance = admittance      # farad, from pin and bias
        self.lower = lower or admittance  # the same below INPUT_AC_FREQUENCY
        self.charge_decks = 0
        self.lower_points = []            # pin and bias of each point run below INPUT_AC_FREQUENCY

        class Executor:
            map = staticmethod(lambda function, items: [function(item) for item in items])
        self.executor = Executor()

    def require(self, deck):
        if "pin capacitance" in deck.label:
            share = self.tail_shares[min(self.charge_decks, len(self.tail_shares) - 1)]
            self.charge_decks += 1
            q = 2e-15 * 1.8
            return {name: {"qr": -q, "qf": q}.get(name[-2:], share * q) for name in deck.expects}
        frequency = float(re.search(r"^ac lin 1 (\S+)", deck.text, re.M).group(1))
        admittance = self.admittance if frequency == capacitance.INPUT_AC_FREQUENCY else self.lower
        found = {}
        for name, where in deck.expects.items():
            pin, bias = re.match(r"(\S+) at (\S+) V", where).groups()
            if frequency != capacitance.INPUT_AC_FREQUENCY:
                self.lower_points.append((pin, float(bias)))
            value = admittance(pin, float(bias))
            if value is not None:
                found[name] = value
        return found


def settle_time(deck):
    """The high time of the pulse after its ramp."""
    return float(re.search(r"\[ 0 1\.8 \S+ \S+ \S+ (\S+)", deck.text).group(1))


@pytest.mark.parametrize("shares, stretch", [([0.0019], 1), ([0.00201, 0.0019], 2), ([0.008, 0.004, 0.002], 4)])
def test_window_doubles_while_the_tail_is_past_its_share(shares, stretch):
    runner = FakeRunner(shares, lambda pin, bias: 2e-15)
    found = capacitance.measure_charges(SETUP, runner, [CELL], ARCS)
    assert found[CELL.name]["A"]["settling_stretch"] == stretch
    assert runner.charge_decks == len(shares)


def test_stretch_doubles_the_settling_after_the_ramp():
    ramp = SETUP.ramp(CELL.slews[0])
    first, doubled = (settle_time(capacitance.capacitance_deck(SETUP, CELL, ARCS[CELL.name], stretch))
                      for stretch in (1, 2))
    assert doubled - ramp == pytest.approx(2 * (first - ramp), rel=1e-5)


def test_window_that_never_settles_fails_by_count():
    runner = FakeRunner([0.01], lambda pin, bias: 2e-15)
    with pytest.raises(CharacterisationError, match=r"still flowing .* \(6 doublings\)"):
        capacitance.measure_charges(SETUP, runner, [CELL], ARCS)
    assert runner.charge_decks == capacitance.MAX_STRETCHES + 1


def test_inputs_past_the_bound_fail_char_with_pin_corner_and_both_values():
    # B's admittance is 6% above its charge figure, A's the same
    runner = FakeRunner([0.0], lambda pin, bias: 2e-15 * (1.06 if pin == "B" else 1.0))
    with pytest.raises(CharacterisationError) as caught:
        capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)
    assert str(caught.value) == ("sky130_fd_sc_hd__nand2_1 input B at tt_025C_1v80: the charge over the swing "
                                 "gives 2 fF and the mean AC admittance 2.12 fF, 5.7% apart (at most 5%)")


def test_inputs_within_the_bound_record_both_figures():
    runner = FakeRunner([0.0], lambda pin, bias: 2e-15 * (1.04 if pin == "B" else 1.0))
    found = capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)[CELL.name]
    assert found["A"]["capacitance"] == pytest.approx(2e-3)
    assert found["A"]["ac_capacitance"] == pytest.approx(2e-3)
    assert found["B"]["ac_capacitance"] == pytest.approx(2.08e-3)
    assert found["B"]["apart_percent"] == pytest.approx(3.846, abs=1e-3)
    assert found["B"]["ac_points"] == 181


# QUASI-STATIC PROOF

WHERE = "sky130_fd_sc_hd__nand2_1 input B at tt_025C_1v80"


@pytest.mark.parametrize("ratio, passes", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_quasi_static_bound_in_both_orders(ratio, passes):
    # the mean at 1 kHz above the mean at 100 Hz, then below it
    if passes:
        apart = capacitance.compare_frequencies(WHERE, ratio * 2e-3, 2e-3, UNIT)
        assert apart == pytest.approx(abs(ratio - 1) * 100, rel=1e-6, abs=0)
    else:
        with pytest.raises(CharacterisationError, match=rf"^{WHERE}: the mean AC admittance is .* fF at 1 kHz "
                                                        r"and 2 fF at 100 Hz, 0.50% apart \(at most 0.5%\)"):
            capacitance.compare_frequencies(WHERE, ratio * 2e-3, 2e-3, UNIT)


@pytest.mark.parametrize("lower", [None, math.nan, math.inf, 0.0, -2e-3])
def test_unusable_low_frequency_mean_fails(lower):
    with pytest.raises(CharacterisationError, match=rf"^{WHERE}: no usable mean AC admittance"):
        capacitance.compare_frequencies(WHERE, 2e-3, lower, UNIT)


@pytest.mark.parametrize("admittance", [None, math.nan, 0.0])
def test_unusable_mean_at_the_working_frequency_fails(admittance):
    with pytest.raises(CharacterisationError, match="no usable mean AC admittance"):
        capacitance.compare_frequencies(WHERE, admittance, 2e-3, UNIT)


OTHER = CellFacts("sky130_fd_sc_hd__inv_1", ["A"], {"Y": "!A"}, [], [], ".subckt inv A Y\n.ends", 2.0,
                  [0.01, 1.5], {"Y": [0.0005, 0.01, 0.1]})


def entries(points, apart):
    """Found entries of CELL's A and B and OTHER's A, from their AC point counts and percents apart."""
    pins = [(CELL.name, "A"), (CELL.name, "B"), (OTHER.name, "A")]
    found = {}
    for (cell, pin), count, percent in zip(pins, points, apart):
        found.setdefault(cell, {})[pin] = {"ac_points": count, "apart_percent": percent}
    return found


@pytest.mark.parametrize("points, chosen", [((181, 309, 181), (CELL.name, "B")), ((309, 181, 181), (CELL.name, "A")),
                                            ((181, 181, 309), (OTHER.name, "A"))])
def test_quasi_static_pin_has_the_most_points_even_when_nearer(points, chosen):
    # the pin of most points is the nearest of the three
    apart = [0.1 if count == 309 else 2.5 for count in points]
    assert capacitance.quasi_static_pin([CELL, OTHER], entries(points, apart)) == chosen


@pytest.mark.parametrize("apart, chosen", [((0.2, 1.7, 0.9), (CELL.name, "B")), ((1.7, 0.2, 0.9), (CELL.name, "A")),
                                           ((0.2, 0.9, 1.7), (OTHER.name, "A"))])
def test_quasi_static_pin_of_equal_points_is_the_farthest_apart(apart, chosen):
    assert capacitance.quasi_static_pin([CELL, OTHER], entries((181, 181, 181), apart)) == chosen


def test_quasi_static_tie_goes_to_the_first_listed():
    assert capacitance.quasi_static_pin([CELL, OTHER], entries((181, 181, 181), (1.2, 1.2, 1.2))) == (CELL.name, "A")


def test_curve_of_more_points_is_run_at_low_frequency():
    # A is 1.045 times a curve with a dip that takes 4.4% off 2 fF, within 0.1% of its charge figure
    # but on more than the 181 first points; B is 3.8% from its charge figure on those 181
    function = lorentzian()
    runner = FakeRunner([0.0], lambda pin, bias: function(bias) * 1.045 if pin == "A" else 2.08e-15)
    found = capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)[CELL.name]
    assert found["A"]["ac_points"] > found["B"]["ac_points"] == 181
    assert found["A"]["apart_percent"] < found["B"]["apart_percent"]
    assert "quasi_static" in found["A"] and "quasi_static" not in found["B"]
    assert {pin for pin, _ in runner.lower_points} == {"A"}


@pytest.mark.parametrize("farther", ["A", "B"])
def test_one_low_frequency_deck_at_the_final_biases_of_the_farthest_pin(farther):
    # both curves take the same points; the dip takes 4.4% off the mean, so the farther pin's AC
    # figure is 3.2% above its charge figure and the other's 0.6% below it
    scales = {"A": 1.04, "B": 1.08} if farther == "B" else {"A": 1.08, "B": 1.04}
    function = lorentzian()
    runner = FakeRunner([0.0], lambda pin, bias: function(bias) * scales[pin])
    found = capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)[CELL.name]
    entry = found[farther]
    assert found["A"]["ac_points"] == found["B"]["ac_points"]
    assert "quasi_static" not in found["A" if farther == "B" else "B"]
    assert {pin for pin, _ in runner.lower_points} == {farther}
    assert entry["ac_points"] > 181
    assert len(runner.lower_points) == entry["ac_points"] == entry["quasi_static"]["ac_points"]
    assert entry["quasi_static"]["frequency_hz"] == 1e2
    assert entry["quasi_static"]["ac_capacitance"] == pytest.approx(entry["ac_capacitance"], rel=1e-12, abs=0)
    assert entry["quasi_static"]["apart_percent"] == 0


@pytest.mark.parametrize("ratio, passes", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_low_frequency_mean_just_within_and_just_past_fails_char(ratio, passes):
    # both curves take the 181 first points and B's AC figure is 4% above its charge figure, A's on
    # it, so B is the pin run at 100 Hz; ratio is B's mean at 1 kHz over its mean at 100 Hz
    def admittance(pin, bias):
        return 2e-15 * (1.04 if pin == "B" else 1.0)

    runner = FakeRunner([0.0], admittance, lambda pin, bias: admittance(pin, bias) / ratio)
    if passes:
        found = capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)[CELL.name]
        record = found["B"]["quasi_static"]
        assert record["ac_capacitance"] == pytest.approx(2.08e-3 / ratio, rel=1e-9, abs=0)
        assert record["apart_percent"] == pytest.approx(abs(ratio - 1) * 100, rel=1e-3, abs=0)
    else:
        with pytest.raises(CharacterisationError) as caught:
            capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)
        assert str(caught.value) == (f"{WHERE}: the mean AC admittance is 2.08 fF at 1 kHz and "
                                     f"{2.08 / ratio:.5g} fF at 100 Hz, 0.50% apart (at most 0.5%), so it is not "
                                     f"quasi-static")


def test_missing_low_frequency_value_fails():
    def lower(pin, bias):
        return None if bias == capacitance.first_biases(1.8)[90] else 2e-15

    runner = FakeRunner([0.0], lambda pin, bias: 2e-15 * (1.04 if pin == "B" else 1.0), lower)
    with pytest.raises(SimulationError, match=rf"^{WHERE} at 100 Hz: no AC admittance at 0.9 V"):
        capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)


@pytest.mark.parametrize("value, error, message", [(math.nan, SimulationError, "AC admittance nan at 0.9 V"),
                                                   (-2e-15, CharacterisationError, "no usable mean AC admittance")])
def test_garbled_low_frequency_value_fails(value, error, message):
    # a NaN at one bias, or a curve below zero throughout
    def lower(pin, bias):
        return value if value < 0 or bias == capacitance.first_biases(1.8)[90] else 2e-15

    runner = FakeRunner([0.0], lambda pin, bias: 2e-15 * (1.04 if pin == "B" else 1.0), lower)
    with pytest.raises(error, match=rf"^{WHERE}.*{message}"):
        capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)


@pytest.mark.parametrize("frequency, passes", [(1e2, True), (1.001e2, False)])
def test_low_frequency_a_decade_below_or_it_fails(monkeypatch, frequency, passes):
    monkeypatch.setattr(capacitance, "QUASI_STATIC_FREQUENCY", frequency)
    runner = FakeRunner([0.0], lambda pin, bias: 2e-15)
    if passes:
        capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)
    else:
        with pytest.raises(CharacterisationError, match=r"proof at 100.1 Hz is not a decade below the AC points "
                                                        r"at 1 kHz"):
            capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)
        assert runner.lower_points == []
