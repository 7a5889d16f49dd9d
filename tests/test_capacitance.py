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
    assert admittance == pytest.approx(2.350e-3, rel=1e-3)
    assert capacitance.compare_methods("CIN", recorded_charge(), admittance, UNIT) == pytest.approx(2.32, abs=0.01)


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

    def __init__(self, tail_shares, admittance):
        self.tail_shares = tail_shares    # share of the charge left in the last quarter, one a run
        self.admittance = admittance      # farad, from pin and bias
        self.charge_decks = 0

        class Executor:
            map = staticmethod(lambda function, items: [function(item) for item in items])
        self.executor = Executor()

    def require(self, deck):
        if "pin capacitance" in deck.label:
            share = self.tail_shares[min(self.charge_decks, len(self.tail_shares) - 1)]
            self.charge_decks += 1
            q = 2e-15 * 1.8
            return {name: {"qr": -q, "qf": q}.get(name[-2:], share * q) for name in deck.expects}
        found = {}
        for name, where in deck.expects.items():
            pin, bias = re.match(r"(\S+) at (\S+) V", where).groups()
            found[name] = self.admittance(pin, float(bias))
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
