import dataclasses
import json
import math
import re
from pathlib import Path

import pytest

from knit_corners import capacitance, kit
from knit_corners.cells import combinational_arcs
from knit_corners.setup import CellFacts, CharacterisationError
from knit_corners.spice import SimulationError
from knit_corners.corner import parse_corner as parse_corner_text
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

def sweep_values(key, current=lambda bias: 0.0, vdd=1.8):
    """A static sweep's values for one probe: its count, last level and the current at each point."""
    biases = capacitance.sweep_biases(vdd)
    values = {f"{key}_count": len(biases), f"{key}_last": biases[-1]}
    values.update({f"{key}_i{k}": current(bias) for k, bias in enumerate(biases)})
    return values


def charge_values(tails, charge=2e-15 * 1.8):
    """Charge deck values of CELL's two inputs; tails maps a value name to its share of the charge."""
    values = {}
    for number in range(2):
        values[f"c{number}_qr"] = -charge
        values[f"c{number}_qf"] = charge
        for edge in "rf":
            values[f"c{number}_t{edge}"] = tails.get(f"c{number}_t{edge}", 0.0) * charge
        values.update(sweep_values(f"c{number}"))
    return values


def corrected(values, timing=None):
    timing = timing or {"ramp": 1e-10, "width": 1e-9, "tail": 2.5e-10}
    return {pin: charge for pin, (charge, _) in capacitance.corrected_charges(SETUP, CELL, values, timing).items()}


@pytest.mark.parametrize("rise, fall", [(0.0021, 0.0), (0.0, 0.0021)])
def test_tail_share_takes_the_worse_edge_in_both_orders(rise, fall):
    shares = capacitance.tail_shares(CELL, corrected(charge_values({"c1_tr": rise, "c1_tf": fall})))
    assert shares["A"] == 0.0
    assert shares["B"] == pytest.approx(0.0021)


# STATIC INPUT CURRENT

TIMING = {"ramp": 2e-10, "width": 3e-9, "tail": 7.5e-10}


def test_static_charge_of_a_current_that_bends_in_closed_form():
    # I(V) = 1 nA + 2 nA (V / 1.8 V)^2 over the swing: its mean over the swing is 1 + 2/3 nA, so the
    # rise window carries 1.6667 nA * 0.2 ns + 3 nA * 3 ns and the fall window 1.6667 nA * 0.2 ns + 1 nA * 3 ns.
    # A straight line between the ends would give 2 nA for the mean
    values = sweep_values("c0", lambda bias: 1e-9 + 2e-9 * (bias / 1.8) ** 2)
    static = capacitance.static_charges("A", values, "c0", capacitance.sweep_biases(1.8), TIMING)
    assert static["qr"] == pytest.approx(5 / 3 * 1e-9 * 2e-10 + 3e-9 * 3e-9, rel=1e-4)
    assert static["qf"] == pytest.approx(5 / 3 * 1e-9 * 2e-10 + 1e-9 * 3e-9, rel=1e-4)
    assert (static["tr"], static["tf"]) == (pytest.approx(3e-9 * 7.5e-10), pytest.approx(1e-9 * 7.5e-10))
    assert (static["current_low"], static["current_high"]) == (pytest.approx(1e-9), pytest.approx(3e-9))


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_takes_the_static_charge_off_each_edge_in_both_directions(sign):
    # 2 fF over 1.8 V with a resistor's current of sign * V / 1 Mohm beside it
    def current(bias):
        return sign * bias / 1e6

    values = charge_values({})
    values.update(sweep_values("c1", current))
    static = current(1.8) * (TIMING["ramp"] / 2 + TIMING["width"])
    values["c1_qr"] += static
    values["c1_tr"] += current(1.8) * TIMING["tail"]
    charges = corrected(values, TIMING)
    assert charges["B"]["qr"] == pytest.approx(-2e-15 * 1.8, rel=1e-9)
    assert charges["B"]["tr"] == pytest.approx(0, abs=1e-30)
    assert charges["B"]["qf"] == pytest.approx(2e-15 * 1.8, rel=1e-9)


@pytest.mark.parametrize("count, last, message", [(180, 1.8, "ran 180 points to 1.8 V, not 181 to 1.8 V"),
                                                  (181, 1.79, "ran 181 points to 1.79 V, not 181 to 1.8 V")])
def test_short_static_sweep_fails(count, last, message):
    values = sweep_values("c0")
    values.update({"c0_count": count, "c0_last": last})
    with pytest.raises(SimulationError, match=rf"^A: the static sweep {message}"):
        capacitance.static_charges("A", values, "c0", capacitance.sweep_biases(1.8), TIMING)


def test_missing_static_point_fails():
    values = sweep_values("c0")
    del values["c0_i90"]
    with pytest.raises(SimulationError, match="^A: the static sweep gave no c0_i90$"):
        capacitance.static_charges("A", values, "c0", capacitance.sweep_biases(1.8), TIMING)


def test_sweep_points_at_most_10_mV_apart_with_both_ends():
    biases = capacitance.sweep_biases(1.65)
    assert len(biases) == 166 and biases[0] == 0 and biases[-1] == 1.65
    assert max(b - a for a, b in zip(biases, biases[1:])) <= capacitance.SWEEP_INTERVAL + 1e-12


class FakeRunner:
    """Values of charge and admittance decks: the tail share from the count of charge decks run so far."""

    def __init__(self, tail_shares, admittance, fallback=None):
        self.tail_shares = tail_shares    # share of the charge left in the last quarter, one a run
        self.admittance = admittance      # farad, from pin, bias, frequency and gmin; None leaves it out
        self.fallback = fallback          # from pin and bias, whether the point falls back with series resistance
        self.charge_decks = 0
        self.points = []                  # pin, bias, frequency and gmin of each AC point run
        self.bare_decks = []              # the AC decks run without series resistance

        class Executor:
            map = staticmethod(lambda function, items: [function(item) for item in items])
        self.executor = Executor()

    def require(self, deck):
        if "pin capacitance" in deck.label:
            share = self.tail_shares[min(self.charge_decks, len(self.tail_shares) - 1)]
            self.charge_decks += 1
            q = 2e-15 * 1.8
            values = {name: {"qr": -q, "qf": q}.get(name[-2:], share * q) for name in deck.expects
                      if name.endswith(("_qr", "_qf", "_tr", "_tf"))}
            for key in {name.split("_")[0] for name in deck.expects}:
                values.update(sweep_values(key))
            return values
        if "nrd=0 nrs=0" in deck.text:
            self.bare_decks.append(deck)
        frequency = float(re.search(r"^ac lin 1 (\S+)", deck.text, re.M).group(1))
        gmin = float(re.search(r"^\.option gmin=(\S+)", deck.text, re.M).group(1))
        found = {}
        for name, where in deck.expects.items():
            pin, bias = re.match(r"(\S+) at (\S+) V", where).groups()
            self.points.append((pin, float(bias), frequency, gmin))
            value = self.admittance(pin, float(bias), frequency, gmin)
            if value is not None:
                found[name] = value
        return found

    def require_points(self, deck):
        """The AC deck's values, and those charged to the transient-op fallback by fallback."""
        values = self.require(deck)
        fallen = []
        for name, where in deck.expects.items():
            pin, bias = re.match(r"(\S+) at (\S+) V", where).groups()
            if self.fallback and self.fallback(pin, float(bias)) and "nrd=0 nrs=0" not in deck.text:
                fallen.append(name)
        return values, fallen

    def biases(self, pin, frequency, gmin):
        return sorted(bias for name, bias, f, g in self.points if (name, f, g) == (pin, frequency, gmin))


def steady(scales=None):
    """2 fF times each pin's scale, at every bias, frequency and gmin."""
    return lambda pin, bias, frequency, gmin: 2e-15 * (scales or {}).get(pin, 1.0)


def settle_time(deck):
    """The high time of the pulse after its ramp."""
    return float(re.search(r"\[ 0 1\.8 \S+ \S+ \S+ (\S+)", deck.text).group(1))


@pytest.mark.parametrize("shares, stretch", [([0.0019], 1), ([0.00201, 0.0019], 2), ([0.008, 0.004, 0.002], 4)])
def test_window_doubles_while_the_tail_is_past_its_share(shares, stretch):
    runner = FakeRunner(shares, steady())
    found = capacitance.measure_charges(SETUP, runner, [CELL], ARCS)
    assert found[CELL.name]["A"]["settling_stretch"] == stretch
    assert runner.charge_decks == len(shares)


def test_stretch_doubles_the_settling_after_the_ramp():
    ramp = SETUP.ramp(CELL.slews[0])
    first, doubled = (settle_time(capacitance.capacitance_deck(SETUP, CELL, ARCS[CELL.name], stretch)[0])
                      for stretch in (1, 2))
    assert doubled - ramp == pytest.approx(2 * (first - ramp), rel=1e-5)


def test_window_that_never_settles_fails_by_count():
    runner = FakeRunner([0.01], steady())
    with pytest.raises(CharacterisationError, match=r"still flowing .* \(6 doublings\)"):
        capacitance.measure_charges(SETUP, runner, [CELL], ARCS)
    assert runner.charge_decks == capacitance.MAX_STRETCHES + 1


def test_inputs_past_the_bound_fail_char_with_pin_corner_and_both_values():
    # B's admittance is 6% above its charge figure, A's the same
    runner = FakeRunner([0.0], steady({"B": 1.06}))
    with pytest.raises(CharacterisationError) as caught:
        capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)
    assert str(caught.value) == ("sky130_fd_sc_hd__nand2_1 input B at tt_025C_1v80: the charge over the swing "
                                 "gives 2 fF and the mean AC admittance 2.12 fF, 5.7% apart (at most 5%)")


def test_inputs_within_the_bound_record_both_figures():
    runner = FakeRunner([0.0], steady({"B": 1.04}))
    found = capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)[CELL.name]
    assert found["A"]["capacitance"] == pytest.approx(2e-3)
    assert found["A"]["ac_capacitance"] == pytest.approx(2e-3)
    assert found["B"]["ac_capacitance"] == pytest.approx(2.08e-3)
    assert found["B"]["apart_percent"] == pytest.approx(3.846, abs=1e-3)
    assert found["B"]["ac_points"] == 181


# AN OPERATING POINT THAT NEWTON DOES NOT REACH (design review K3)

NAND2 = (".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n"
         "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
         "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u\n+ l=150000u\n"
         "X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
         "X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends")


def at_half_supply(pin, bias):
    return pin == "B" and abs(bias - 0.9) < 1e-9


def test_a_fallen_point_takes_the_deck_without_series_resistance():
    cell = dataclasses.replace(CELL, subcircuit=NAND2)
    runner = FakeRunner([0.0], steady(), fallback=at_half_supply)
    found = capacitance.measure_inputs(SETUP, runner, [cell], ARCS)[cell.name]
    # the cell's deck of that round holds both pins, so both curves take its points
    assert found["B"]["ac_without_series_resistance"] is True and found["A"]["ac_without_series_resistance"] is True
    assert found["B"]["quasi_static"]["frequency"]["without_series_resistance"] is True
    assert found["B"]["ac_capacitance"] == pytest.approx(2e-3)
    first = runner.bare_decks[0]
    devices = [line for line in first.text.splitlines() if line.startswith("X")]
    assert len(devices) == 4 and all(line.endswith(" nrd=0 nrs=0") for line in devices)
    assert first.label.endswith("without series resistance")


def test_no_fallback_leaves_the_series_resistance():
    cell = dataclasses.replace(CELL, subcircuit=NAND2)
    runner = FakeRunner([0.0], steady(), fallback=lambda pin, bias: False)
    found = capacitance.measure_inputs(SETUP, runner, [cell], ARCS)[cell.name]
    assert runner.bare_decks == [] and "ac_without_series_resistance" not in found["B"]


def test_a_fallen_point_on_a_kit_without_series_resistance_fails(monkeypatch):
    cell = dataclasses.replace(CELL, subcircuit=NAND2)
    monkeypatch.setattr(type(SETUP), "kit", property(lambda setup: dataclasses.replace(kit.SKY130HD,
                                                                                       series_resistance=())))
    runner = FakeRunner([0.0], steady(), fallback=at_half_supply)
    with pytest.raises(SimulationError, match=r"the operating point of B at 0\.9 V was reached only by ngspice's "
                                              r"transient-op fallback, and the devices of sky130hd take no series"):
        capacitance.measure_inputs(SETUP, runner, [cell], ARCS)


# QUASI-STATIC PROOF

WHERE = "sky130_fd_sc_hd__nand2_1 input B at tt_025C_1v80"


def measure_failing(runner):
    with pytest.raises(CharacterisationError) as caught:
        capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)
    return str(caught.value)


@pytest.mark.parametrize("working, proof", [(None, 2e-3), (math.nan, 2e-3), (0.0, 2e-3), (2e-3, None),
                                            (2e-3, math.inf), (2e-3, 0.0), (2e-3, -2e-3)])
def test_unusable_mean_fails(working, proof):
    with pytest.raises(CharacterisationError, match=rf"^{WHERE}: no usable mean AC admittance"):
        capacitance.proof_apart(WHERE, working, proof, "10 Hz", "1 Hz")


def test_every_input_is_proved_at_its_final_biases():
    # A's dip takes its curve past the 181 first points, B stays on them
    function = lorentzian()
    runner = FakeRunner([0.0], lambda pin, bias, frequency, gmin: function(bias) * 1.045 if pin == "A" else 2.08e-15)
    found = capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)[CELL.name]
    assert found["A"]["ac_points"] > found["B"]["ac_points"] == 181
    for pin, entry in found.items():
        assert (entry["ac_frequency_hz"], entry["ac_gmin"]) == (10, 1e-18)
        for kind, frequency, gmin in (("frequency", 1, 1e-18), ("gmin", 10, 1e-19)):
            assert entry["quasi_static"][kind] == {"frequency_hz": frequency, "gmin": gmin, "apart_percent": 0,
                                                   "ac_capacitance": pytest.approx(entry["ac_capacitance"]),
                                                   "ac_points": entry["ac_points"]}
            assert runner.biases(pin, frequency, gmin) == runner.biases(pin, 10, 1e-18)
        assert "first_working" not in entry


@pytest.mark.parametrize("ratio, passes", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_frequency_proof_of_the_second_pin_just_within_and_just_past(ratio, passes):
    # A is steady; B's mean is ratio times higher each decade up, so a decade lower fails the same way
    def admittance(pin, bias, frequency, gmin):
        return 2e-15 * (ratio ** math.log10(frequency) if pin == "B" else 1.0)

    runner = FakeRunner([0.0], admittance)
    if passes:
        entry = capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)[CELL.name]["B"]
        assert entry["quasi_static"]["frequency"]["apart_percent"] == pytest.approx(0.499, abs=1e-9)
        assert entry["ac_frequency_hz"] == 10 and "first_working" not in entry
        return
    message = measure_failing(runner)
    assert message.startswith(f"{WHERE}: the mean AC admittance is not quasi-static at 10 Hz nor at 1 Hz: charge ")
    assert (f"{2 * ratio:.5g} fF (10 Hz, gmin 1e-18 S) against 2 fF (1 Hz, gmin 1e-18 S), 0.501% apart (at most "
            f"0.5%)") in message
    assert f"2 fF (1 Hz, gmin 1e-18 S) against {2 / ratio:.5g} fF (0.1 Hz, gmin 1e-18 S), 0.501% apart" in message
    assert "input A" not in message


@pytest.mark.parametrize("ratio, passes", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_gmin_proof_just_within_and_just_past(ratio, passes):
    # B's mean is ratio times its mean at a tenth of the gmin, at every frequency
    runner = FakeRunner([0.0], lambda pin, bias, frequency, gmin: 2e-15 * (ratio if pin == "B" and gmin > 5e-19
                                                                           else 1.0))
    if passes:
        entry = capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)[CELL.name]["B"]
        assert entry["quasi_static"]["gmin"]["apart_percent"] == pytest.approx(0.499, abs=1e-9)
        assert entry["quasi_static"]["frequency"]["apart_percent"] == 0
        return
    message = measure_failing(runner)
    assert f"{2 * ratio:.5g} fF (10 Hz, gmin 1e-18 S) against 2 fF (10 Hz, gmin 1e-19 S), 0.501% apart" in message
    assert f"{2 * ratio:.5g} fF (1 Hz, gmin 1e-18 S) against 2 fF (1 Hz, gmin 1e-19 S), 0.501% apart" in message


def test_pin_that_holds_only_a_decade_lower_keeps_both_frequencies():
    # B is 0.6% high at 10 Hz and steady from 1 Hz down; A is steady throughout
    runner = FakeRunner([0.0], lambda pin, bias, frequency, gmin: 2e-15 * (1.006 if pin == "B" and frequency > 1
                                                                           else 1.0))
    found = capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)[CELL.name]
    entry, first = found["B"], found["B"]["first_working"]
    assert (entry["ac_frequency_hz"], first["ac_frequency_hz"]) == (1, 10)
    assert entry["ac_capacitance"] == pytest.approx(2e-3) and entry["apart_percent"] == 0
    assert first["ac_capacitance"] == pytest.approx(2.012e-3)
    assert first["quasi_static"]["frequency"]["apart_percent"] == pytest.approx(0.6)
    assert entry["quasi_static"]["frequency"]["frequency_hz"] == 0.1
    assert (entry["quasi_static"]["gmin"]["frequency_hz"], entry["quasi_static"]["gmin"]["gmin"]) == (1, 1e-19)
    assert "first_working" not in found["A"]
    assert runner.biases("A", 1, 1e-19) == []


def test_fallback_curve_off_its_proof_fails_where_the_two_lowest_frequencies_agree(monkeypatch):
    # The 1 MHz fault: B is 4% high at 1 MHz, 2.5% high at 100 kHz, a decade lower, and steady at
    # 1 Hz and 0.1 Hz, so only the new working curve set against its proof catches it (design review R75)
    monkeypatch.setattr(capacitance, "INPUT_AC_FREQUENCY", 1e6)
    scales = {1e6: 1.04, 1e5: 1.025}
    runner = FakeRunner([0.0], lambda pin, bias, frequency, gmin: 2e-15 * (scales.get(frequency, 1.0) if pin == "B"
                                                                           else 1.0))
    message = measure_failing(runner)
    assert message.startswith(f"{WHERE}: the mean AC admittance is not quasi-static at 1 MHz nor at 100 kHz: ")
    assert "charge 2 fF against 2.05 fF (100 kHz, gmin 1e-18 S), 2.44% apart (at most 5%)" in message
    assert "2.05 fF (100 kHz, gmin 1e-18 S) against 2 fF (0.1 Hz, gmin 1e-18 S), 2.500% apart" in message


@pytest.mark.parametrize("scale, passes", [(0.9501, True), (0.9499, False)])
def test_fallback_curve_against_its_charge_just_within_and_just_past(scale, passes):
    # B is 4% high at 10 Hz and its charge figure over scale from 1 Hz down
    runner = FakeRunner([0.0], lambda pin, bias, frequency, gmin: 2e-15 * ((1.04 if frequency > 1 else 1 / scale)
                                                                           if pin == "B" else 1.0))
    if passes:
        entry = capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)[CELL.name]["B"]
        assert entry["ac_frequency_hz"] == 1 and entry["apart_percent"] == pytest.approx(4.99)
        return
    assert f"charge 2 fF against {2 / scale:.5g} fF (1 Hz, gmin 1e-18 S), 5.01% apart" in measure_failing(runner)


@pytest.mark.parametrize("kind", [(1, 1e-18), (10, 1e-19)])
@pytest.mark.parametrize("value, error, message", [(None, SimulationError, "no AC admittance at 0.9 V"),
                                                   (math.nan, SimulationError, "AC admittance nan at 0.9 V"),
                                                   (math.inf, SimulationError, "AC admittance inf at 0.9 V"),
                                                   (-2e-15, CharacterisationError, "no usable mean AC admittance")])
def test_missing_or_garbled_proof_value_fails(kind, value, error, message):
    # one bias of B's proof run, or the whole of that run below zero
    def admittance(pin, bias, frequency, gmin):
        hit = pin == "B" and (frequency, gmin) == kind and (bias == 0.9 or value is not None and value < 0)
        return value if hit else 2e-15

    runner = FakeRunner([0.0], admittance)
    with pytest.raises(error, match=rf"^{WHERE}.*{message}"):
        capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)
    assert runner.biases("B", 1, 1e-19) == []


@pytest.mark.parametrize("name, value, message", [("QUASI_STATIC_FREQUENCY", 1.0, None),
                                                   ("QUASI_STATIC_FREQUENCY", 1.001, "1.001 Hz is not a decade "
                                                                                     "below the AC points at 10 Hz"),
                                                   ("QUASI_STATIC_GMIN", 1e-19, None),
                                                   ("QUASI_STATIC_GMIN", 1.001e-19, "gmin 1.001e-19 S is not ten "
                                                                                    "times below")])
def test_proof_a_decade_below_or_it_fails(monkeypatch, name, value, message):
    monkeypatch.setattr(capacitance, name, value)
    runner = FakeRunner([0.0], steady())
    if message is None:
        capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)
    else:
        with pytest.raises(CharacterisationError, match=rf"^the quasi-static proof at {message}"):
            capacitance.measure_inputs(SETUP, runner, [CELL], ARCS)
        assert runner.points == [] and runner.charge_decks == 0


# STATIC INPUT CURRENT IN NGSPICE

RC_PORTS = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]


def rc_cell(rail):
    """2 fF on A with 1 Mohm from A to a rail beside it, and a small load on Y."""
    subcircuit = (".subckt rc_cell A Y VPWR VGND VPB VNB\nc1 A VGND 2f\nr1 A " + rail + " 1meg\n"
                  "r2 Y VGND 1k\n.ends\n")
    return CellFacts("rc_cell", ["A"], {"Y": "A"}, [], RC_PORTS, subcircuit, 1.0, [0.01, 1.5], {"Y": [0.0005, 0.01]})


@pytest.mark.parametrize("rail", ["VGND", "VPWR"])
def test_capacitor_beside_a_resistor_gives_the_capacitor(tmp_path, rail):
    # 1.8 uA through the resistor at one end of the swing, the other way round with the resistor on VPWR
    from knit_corners.spice import Runner

    cell = rc_cell(rail)
    arcs = {cell.name: combinational_arcs("A", ["A"], "Y")}
    runner = Runner(tmp_path, workers=1)
    found = capacitance.measure_charges(SETUP, runner, [cell], arcs)["rc_cell"]["A"]
    assert found["rise_capacitance"] == pytest.approx(2e-3, rel=0.005)
    assert found["fall_capacitance"] == pytest.approx(2e-3, rel=0.005)
    assert found["settling_stretch"] == 1
    static = found["static_correction"]
    held = static["current_high_amp"] if rail == "VGND" else static["current_low_amp"]
    # ngspice counts a source's current into its positive node: negative where it feeds the resistor
    assert held == pytest.approx(-1.8e-6 if rail == "VGND" else 1.8e-6, rel=1e-4)

    # without the subtraction the last quarter of the longest window carries far past its share
    deck, _ = capacitance.capacitance_deck(SETUP, cell, arcs[cell.name], 2 ** capacitance.MAX_STRETCHES)
    values = runner.require(deck)
    raw = {"A": {name: values[f"c0_{name}"] for name in ("qr", "qf", "tr", "tf")}}
    assert capacitance.tail_shares(cell, raw)["A"] > 10 * capacitance.SETTLE_SHARE


def test_static_correction_is_at_the_solver_floor_on_a_sky130_pin(tmp_path):
    # sky130's models give no gate current, so the sweep reads the solver's floor (ngspice's abstol,
    # which the charge deck keeps at its default of 1 pA) at every point
    from knit_corners.characterize import cell_arcs
    from knit_corners.setup import make_setup, read_facts
    from knit_corners.spice import Runner

    setup = make_setup(parse_corner_text("tt:1.80V:25C"))
    cell = read_facts("sky130_fd_sc_hd__nand2_1", setup.grid_source)
    runner = Runner(tmp_path, workers=1)
    found = capacitance.measure_charges(setup, runner, [cell], {cell.name: cell_arcs(cell)})[cell.name]
    for pin in cell.inputs:
        static = found[pin]["static_correction"]
        assert abs(static["current_low_amp"]) <= 1e-12 and abs(static["current_high_amp"]) <= 1e-12
        assert static["rise_percent"] <= 1e-3 and static["fall_percent"] <= 1e-3
