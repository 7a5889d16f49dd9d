"""Each state's leakage figure from the device terminals, and how a state is solved (design review R74,
R76, R77): Newton's method, a settling transient where Newton falls back, gmin lowered where its
junction share shows, and a cell left out where no method solves a state."""
import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from knit_corners import kit, leakage
from knit_corners.characterize import CellModel
from knit_corners.cli import write_libraries
from knit_corners.corner import parse_corner
from knit_corners.leakage import LeakageError, LeakRun
from knit_corners.setup import CellFacts, CharacterisationError, Setup, make_setup
from knit_corners.spice import Deck, Runner, SimulationError

FAKE = str(Path(__file__).parent / "cases" / "fake_ngspice")
VDD = 1.8
INVERTER = (".subckt nokit_inv A VGND VNB VPB VPWR Y\n"
            "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            "C0 Y VGND 1f\n.ends\n")


@pytest.fixture
def setup(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text("* model cards\n")
    return Setup(parse_corner("tt:1.80V:-40C"), "", {}, {"power": 1e-9}, [models], Path("grid.lib"),
                 Path("header.lib"))


@pytest.fixture
def cell():
    return CellFacts("nokit_inv", ["A"], {"Y": "!A"}, [], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], INVERTER, 1.0,
                     [0.01], {"Y": [0.001]})


def state_values(key, current, output, supplied=None):
    """Values of one run of the inverter with A low: current I from VPWR through the on p-channel device
    into Y and through the off n-channel device to VGND, Y at output; the sources deliver supplied."""
    supplied = current if supplied is None else supplied
    values = {f"{key}_{name}": 0.0 for name in ("vpb_current", "vnb_current", "in_a_current")}
    values |= {f"{key}_vpwr_current": -supplied, f"{key}_ground_current": supplied, f"{key}_n0": output}
    for device, vds in (("x0", output), ("x1", VDD - output)):
        for quantity in leakage.DEVICE_QUANTITIES["bsim4"]:
            values[f"{key}_{device}_{quantity}"] = 0.0
        values[f"{key}_{device}_id"] = current
        values[f"{key}_{device}_vds"] = vds
    return values


class FakeRunner:
    """Answers each deck from answer(deck) -> (values by run key prefix, fallen run keys)."""

    def __init__(self, answer):
        self.answer = answer
        self.decks = []
        self.executor = SimpleNamespace(map=map)

    def values(self, deck):
        self.decks.append(deck)
        found, fallen = self.answer(deck)
        values = {}
        for key, (current, output, *supplied) in found.items():
            values |= state_values(key, current, output, *supplied)
        assert set(values) == set(deck.expects), deck.label
        return values, [f"{key}_vpwr_current" for key in fallen]

    def require_points(self, deck):
        return self.values(deck)

    def require(self, deck):
        values, fallen = self.values(deck)
        assert not fallen
        return values


def gmin_of(deck):
    return float(re.findall(r"option gmin=(\S+)", deck.text)[-1])


# THE FIGURE

def test_dissipated_power_against_a_hand_sum(setup, cell):
    # two devices that do not balance at Y: 3 pA into X0's drain, 1 pA out of X1's, 2 fA into X1's bulk
    nfet, pfet = leakage.devices(INVERTER, setup.kit)
    parts = {"X0": {"drain": {"channel": 3e-12}, "source": {"channel": -3e-12}, "gate": {}, "bulk": {}},
             "X1": {"drain": {"channel": -1e-12}, "source": {"channel": 1e-12}, "gate": {},
                    "bulk": {"junction": 2e-15}}}
    volts = {"Y": 1.7, "A": 0.0, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    hand = 1.7 * 3e-12 + 1.7 * -1e-12 + 1.8 * 1e-12 + 1.8 * 2e-15
    assert leakage.dissipated([nfet, pfet], parts, volts) == pytest.approx(hand, rel=1e-12, abs=0)
    # gmin across each junction: X0's drain 1.7 V from its bulk, X1's drain 0.1 V
    assert leakage.gmin_power([nfet, pfet], volts, 1e-18) == pytest.approx(1e-18 * (1.7 ** 2 + 0.1 ** 2), rel=1e-12,
                                                                           abs=0)
    del volts["Y"]
    with pytest.raises(LeakageError, match="no voltage of node Y"):
        leakage.dissipated([nfet, pfet], parts, volts)


def test_point_read_from_the_leak_deck(setup, cell):
    runs = [LeakRun(-40.0, {"A": 0}, 1e-19)]
    deck = leakage.leak_deck(setup, cell, runs, nodes=True)
    assert "option gmin=1e-19" in deck.text and "let r0_n0 = v(Y)" in deck.text
    # a run without its own gmin takes the deck's, not the one before it
    two = leakage.leak_deck(setup, cell, runs + [LeakRun(-40.0, {"A": 1})], nodes=True)
    assert two.text.count("option gmin=1e-19\n") == 1 and two.text.count("option gmin=1e-18\n") == 1
    (point,) = leakage.read_leak(setup, cell, runs, state_values("r0", 2e-15, 1.8 - 1e-9), nodes=True)
    assert point.dissipated == pytest.approx(1.8 * 2e-15, rel=1e-6, abs=0)
    assert point.power == pytest.approx(1.8 * 2e-15, rel=1e-12, abs=0)
    assert point.volts["Y"] == 1.8 - 1e-9 and point.gmin == 1e-19


def test_node_voltages_need_a_gmin_of_their_own(setup, cell):
    runs = [LeakRun(-40.0, {"A": 0})]
    with pytest.raises(LeakageError, match="its own gmin"):
        leakage.read_leak(setup, cell, runs, state_values("r0", 2e-15, 1.8), nodes=True)


@pytest.mark.parametrize("answer, message", [
    ("drop", r"no value for r0_n0 \(voltage of Y, !A at -40 C\)"),
    ("nan", r"r0_x1_id"),
])
def test_missing_or_garbled_terminal_value_fails(tmp_path, monkeypatch, setup, cell, answer, message):
    deck = leakage.leak_deck(setup, cell, [LeakRun(-40.0, {"A": 0}, 1e-18)], nodes=True)
    values = state_values("r0", 2e-15, 1.8)
    if answer == "drop":
        del values["r0_n0"]
    text = "".join(f"{name} = {value:g}\n" for name, value in values.items())
    if answer == "nan":
        text = text.replace("r0_x1_id = 2e-15", "r0_x1_id = nan")
    (tmp_path / "output.txt").write_text(text)
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(tmp_path / "output.txt"))
    runner = Runner(tmp_path / "build", workers=1, ngspice=FAKE)
    with pytest.raises(SimulationError, match=message):
        runner.require_points(deck)


def figure_point(setup, power, dissipated):
    point = leakage.LeakPoint(-40.0, {"A": 0}, power, {}, gmin=1e-18)
    point.dissipated = dissipated
    return point


def test_source_sum_within_and_past_the_kcl_floor(setup, cell):
    floor_watt = leakage.KCL_FLOOR * VDD
    leakage.check_figure(cell, figure_point(setup, 1e-17 + 0.99 * floor_watt, 1e-17), VDD)
    leakage.check_figure(cell, figure_point(setup, 1e-17, 1e-17 + 0.99 * floor_watt), VDD)
    for power, dissipated in ((1e-17 + 1.01 * floor_watt, 1e-17), (1e-17, 1e-17 + 1.01 * floor_watt)):
        with pytest.raises(LeakageError, match="apart, past 1% or 2e-15 A"):
            leakage.check_figure(cell, figure_point(setup, power, dissipated), VDD)
    # above the floor the bound is 1% of the devices' current
    leakage.check_figure(cell, figure_point(setup, 1.0099e-12, 1e-12), VDD)
    with pytest.raises(LeakageError, match="past 1%"):
        leakage.check_figure(cell, figure_point(setup, 1.0101e-12, 1e-12), VDD)


@pytest.mark.parametrize("dissipated", [0.0, -1e-18])
def test_figure_that_is_not_positive_fails(setup, cell, dissipated):
    with pytest.raises(LeakageError, match="not a positive power"):
        leakage.check_figure(cell, figure_point(setup, 0.0, dissipated), VDD)


# SOLVING

def newton_everywhere(current=1e-15):
    def answer(deck):
        return {key: (current, VDD - 1e-9) for key in {name.split("_")[0] for name in deck.expects}}, []
    return answer


def test_newton_figures_by_the_device_terminals(setup, cell):
    runner = FakeRunner(newton_everywhere())
    figures, unsolved = leakage.measure(setup, runner, cell)
    assert unsolved == {}
    assert [(figure.when, figure.method) for figure in figures] == [("!A", "newton"), ("A", "newton")]
    assert figures[0].power == pytest.approx(VDD * 1e-15, rel=1e-6, abs=0)
    # gmin's junction share: 1e-18 S across 1.8 V over 1.8 fW
    assert figures[0].gmin_share == pytest.approx(1e-18 * VDD ** 2 / (VDD * 1e-15), rel=1e-3)
    record = leakage.leakage_record(figures, unsolved)
    assert record["states"]["!A"]["method"] == "newton" and record["unsolved"] == {}


def test_gmin_lowered_where_its_share_shows(setup, cell):
    # at 0.1 fA gmin 1e-18 S across 1.8 V is 1.8% of the figure, past 0.5%; at 1e-19 S it is 0.18%
    runner = FakeRunner(newton_everywhere(1e-16))
    figures, unsolved = leakage.measure(setup, runner, cell)
    assert unsolved == {}
    assert [figure.point.gmin for figure in figures] == pytest.approx([1e-19, 1e-19], rel=1e-9, abs=0)
    assert [gmin_of(deck) for deck in runner.decks] == pytest.approx([1e-18, 1e-19], rel=1e-9, abs=0)


def test_gmin_share_still_past_at_the_least_gmin_leaves_the_state_unsolved(setup, cell):
    runner = FakeRunner(newton_everywhere(1e-21))
    figures, unsolved = leakage.measure(setup, runner, cell)
    assert figures == []
    assert set(unsolved) == {"!A", "A"}
    assert "gmin's junction power is still" in unsolved["!A"]
    assert gmin_of(runner.decks[-1]) == pytest.approx(leakage.GMIN_LEAST, rel=1e-9, abs=0)



def test_state_unsolved_at_a_lowered_gmin_keeps_no_figure(setup, cell):
    # 0.1 fA puts gmin's share past 0.5% at 1e-18 S; at 1e-19 S Newton falls back for !A and the
    # settling transient never settles
    def answer(deck):
        keys = sorted({name.split("_")[0] for name in deck.expects})
        if "settling" in deck.label:
            return {"a": (1e-16, VDD - 1e-9 - 2e-3), "b": (1e-16, VDD - 1e-9)}, []
        lowered = gmin_of(deck) < 1e-18 and "start" not in deck.label
        return {key: (1e-16, VDD - 1e-9) for key in keys}, ["r0"] if lowered else []
    figures, unsolved = leakage.measure(setup, FakeRunner(answer), cell)
    assert [figure.when for figure in figures] == ["A"]
    assert list(unsolved) == ["!A"]
    assert leakage.leakage_record(figures, unsolved)["states"].keys() == {"A"}

def fallback_at_the_corner(settled_by):
    """Newton falls back for !A at the corner; the settling transient answers as settled_by(stop) gives."""
    def answer(deck):
        keys = sorted({name.split("_")[0] for name in deck.expects})
        if "settling" in deck.label:
            return settled_by(deck), []
        if "start" in deck.label:
            return {key: (5e-13, VDD - 1e-6) for key in keys}, []
        fallen = ["r0"] if "option temp=-40" in deck.text and "alter vin_a dc = 0.0" in deck.text else []
        return {key: (1e-15, VDD - 1e-9) for key in keys}, fallen
    return answer


def settling(moves):
    """a_ and b_ values of a settling transient whose Y moves by moves over its last decade."""
    def answer(deck):
        return {"a": (1e-15, VDD - 1e-9 - moves), "b": (1e-15, VDD - 1e-9)}
    return answer


def test_settling_transient_where_newton_falls_back(setup, cell):
    runner = FakeRunner(fallback_at_the_corner(settling(1e-6)))
    figures, unsolved = leakage.measure(setup, runner, cell)
    assert unsolved == {}
    assert [(figure.when, figure.method) for figure in figures] == [("!A", "settled"), ("A", "newton")]
    settled = figures[0]
    assert settled.settling["start_temp"] == 25.0 and settled.settling["stop_s"] == leakage.SETTLE_STOPS[0]
    assert settled.power == pytest.approx(VDD * 1e-15, rel=1e-6, abs=0)
    deck = next(deck for deck in runner.decks if "settling" in deck.label)
    assert "+ v(Y)=1.799999" in deck.text and "method=gear" in deck.text and " uic" not in deck.text


def test_settling_transient_not_settled_leaves_the_state_unsolved(setup, cell):
    # Y moves 2 mV over the last decade at every stop: past a thousandth of 1.8 V
    runner = FakeRunner(fallback_at_the_corner(settling(2e-3)))
    figures, unsolved = leakage.measure(setup, runner, cell)
    assert [figure.when for figure in figures] == ["A"]
    assert unsolved["!A"].startswith(f"not settled at {leakage.SETTLE_STOPS[-1]:g} s: over its last decade Y moved")
    assert sum("settling" in deck.label for deck in runner.decks) == len(leakage.SETTLE_STOPS)


def test_fallback_at_the_corner_and_at_every_start_leaves_the_state_unsolved(setup, cell):
    def answer(deck):
        keys = sorted({name.split("_")[0] for name in deck.expects})
        fallen = keys if "start" in deck.label else ["r0"]
        return {key: (1e-15, VDD - 1e-9) for key in keys}, fallen
    figures, unsolved = leakage.measure(setup, FakeRunner(answer), cell)
    assert [figure.when for figure in figures] == ["A"]
    assert unsolved == {"!A": "Newton fell back or left a node outside the rails at the corner, without the series "
                              "resistance where the kit allows, and at 25 C and 85 C"}


@pytest.mark.parametrize("node_share, figure_percent, outside_share, settled", [
    (0.99e-3, 0.099, 0.99e-3, True), (1.01e-3, 0.099, 0.0, False), (0.99e-3, 0.101, 0.0, False),
    (0.0, 0.0, 1.01e-3, False)])
def test_settled_just_inside_and_just_past(node_share, figure_percent, outside_share, settled):
    moves = {"node_share": node_share, "figure_percent": figure_percent, "outside_share": outside_share}
    assert leakage.is_settled(moves) is settled


@pytest.mark.parametrize("end, outside", [(1.85, 0.05 / 1.8), (-0.02, 0.02 / 1.8), (0.9, 0.0)])
def test_node_outside_the_rails_at_either_side(end, outside):
    early = leakage.LeakPoint(-40.0, {}, 0.0, {}, volts={"P": end, "Q": 0.5})
    late = leakage.LeakPoint(-40.0, {}, 0.0, {}, volts={"P": end, "Q": 0.5})
    early.dissipated = late.dissipated = 1e-15
    moves = leakage.settling_moves(early, late, VDD)
    assert moves["outside_share"] == pytest.approx(outside, rel=1e-9, abs=1e-15)
    if outside:
        assert moves["outside_node"] == "P" and not leakage.is_settled(moves)


def test_settling_transient_ending_above_the_rail_is_not_settled(setup, cell):
    # Y still, but 80 mV above the supply, as a221oi_1's stack node at reltol 1e-4
    def above(deck):
        return {"a": (1e-15, VDD + 0.08), "b": (1e-15, VDD + 0.08)}
    figures, unsolved = leakage.measure(setup, FakeRunner(fallback_at_the_corner(above)), cell)
    assert "Y ends 4.44e-02 of the supply outside the rails" in unsolved["!A"]


def test_settling_moves_pick_the_largest_node_either_order():
    def point(volts, dissipated):
        found = leakage.LeakPoint(-40.0, {}, 0.0, {}, volts=volts)
        found.dissipated = dissipated
        return found
    for first, second in (("P", "Q"), ("Q", "P")):
        early = point({first: 0.100, second: 0.500}, 1.0e-15)
        late = point({first: 0.101, second: 0.503}, 1.002e-15)
        moves = leakage.settling_moves(early, late, VDD)
        assert moves["node"] == second
        assert moves["node_share"] == pytest.approx(0.003 / VDD, rel=1e-6)
        assert moves["figure_percent"] == pytest.approx(0.2 / 1.002, rel=1e-6)


def test_gmin_proof_moves_and_fails(setup, cell):
    def answer(deck):
        keys = sorted({name.split("_")[0] for name in deck.expects})
        # the proof's run at a tenth of the gmin gives 1.5% more current
        current = 1.015e-15 if gmin_of(deck) < 1e-18 else 1e-15
        return {key: (current, VDD - 1e-9) for key in keys}, []
    runner = FakeRunner(answer)
    figures, _ = leakage.measure(setup, runner, cell)
    with pytest.raises(CharacterisationError, match="moves 1.50% with gmin ten times lower"):
        leakage.prove_gmin(setup, runner, cell, figures)
    proof = leakage.prove_gmin(setup, FakeRunner(newton_everywhere()), cell, figures)
    assert proof["moved_percent"] < 1e-6 and proof["gmin"] == 1e-18


def test_gmin_proof_without_a_solution_fails(setup, cell):
    figures, _ = leakage.measure(setup, FakeRunner(newton_everywhere()), cell)

    def answer(deck):
        keys = sorted({name.split("_")[0] for name in deck.expects})
        return {key: (1e-15, VDD - 1e-9) for key in keys}, keys
    with pytest.raises(CharacterisationError, match="the gmin proof at 1e-19 found no solution"):
        leakage.prove_gmin(setup, FakeRunner(answer), cell, figures)


# A CELL LEFT OUT

def test_unsolved_state_leaves_its_cell_out(tmp_path, cell):
    pin = {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}
    solved = CellModel(cell, [], {"A": pin}, [("!A", 1.8e-6), ("A", 2.0e-6)], {"Y": 0.1})
    unsolved = CellModel(CellFacts("nokit_nand", ["A", "B"], {"Y": "!(A&B)"}, [], [], "", 1.0, [0.01],
                                   {"Y": [0.001]}), [], {}, [], {},
                         leakage_unsolved={"!A&!B": "Newton fell back at the corner and at 25 C and 85 C"})
    (tmp_path / "nokit_nand.lib").write_text("an earlier run's file\n")
    written, left_out = write_libraries(tmp_path, "", [unsolved, solved])
    assert written == ["nokit_inv"]
    assert left_out == {"nokit_nand": [{"leakage": "!A&!B",
                                        "reason": "Newton fell back at the corner and at 25 C and 85 C"}]}
    assert not (tmp_path / "nokit_nand.lib").exists()


# WITHOUT THE DEVICES' SERIES RESISTANCE (design review K3)

def fallback_unless_bare(deck):
    """Newton falls back for !A at the corner unless the devices' series resistance is removed."""
    keys = sorted({name.split("_")[0] for name in deck.expects})
    fallen = ["r0"] if "nrd=0 nrs=0" not in deck.text and "alter vin_a dc = 0.0" in deck.text else []
    return {key: (1e-15, VDD - 1e-9) for key in keys}, fallen


def test_newton_without_series_resistance_where_newton_falls_back(setup, cell):
    runner = FakeRunner(fallback_unless_bare)
    figures, unsolved = leakage.measure(setup, runner, cell)
    assert unsolved == {}
    assert [(figure.when, figure.method) for figure in figures] == [("!A", "newton_no_rs"), ("A", "newton")]
    assert figures[0].power == pytest.approx(VDD * 1e-15, rel=1e-6, abs=0)
    bare = [deck for deck in runner.decks if "nrd=0 nrs=0" in deck.text]
    # one deck, of the fallen state alone, and no settling transient
    assert len(bare) == 1 and "alter vin_a dc = 0.0" in bare[0].text and "alter vin_a dc = 1.8" not in bare[0].text
    assert not any("settling" in deck.label for deck in runner.decks)


def test_kit_without_series_resistance_goes_to_the_settling_transient(monkeypatch, setup, cell):
    monkeypatch.setattr(type(setup), "kit", property(lambda own: dataclasses.replace(kit.SKY130HD,
                                                                                     series_resistance=())))
    runner = FakeRunner(fallback_at_the_corner(settling(1e-6)))
    figures, unsolved = leakage.measure(setup, runner, cell)
    assert [(figure.when, figure.method) for figure in figures] == [("!A", "settled"), ("A", "newton")]
    assert not any("nrd=0" in deck.text for deck in runner.decks)


EXTRACTED = str(Path(__file__).parent / "cases" / "extracted" / "{cell}.spice")


def test_extracted_stack_node_solved_without_series_resistance(tmp_path):
    # a221oi_1's A1&A2&B1&B2&!C1 at ss_n40C_1v28 on its extracted netlist: stack node a_193_297# lies
    # between two pairs of off p-channel devices, and Newton falls back with the series resistance
    corner = make_setup(parse_corner("ss:1.28V:-40C"), EXTRACTED)
    facts = corner.facts("sky130_fd_sc_hd__a221oi_1", EXTRACTED)
    runner = Runner(tmp_path, workers=1)
    levels = {"A1": 1, "A2": 1, "B1": 1, "B2": 1, "C1": 0}
    run = LeakRun(-40.0, levels, leakage.GMIN)
    assert leakage.newton_points(corner, runner, facts, [run]) == [None]
    (bare,) = leakage.newton_points(corner, runner, facts, [run], bare=True)
    assert bare is not None
    # second simulation: the cell as the kit gives it, the stack node held at that solution's voltage.
    # The holding source reads no more than the rounding of a current through the series resistance
    # (3.5e-18 A here, which as power would be 19% of the figure), and the devices' terminals give the figure
    node = bare.volts["a_193_297#"]
    deck = leakage.leak_deck(corner, facts, [run], nodes=True)
    text = deck.text.replace("\nxdut ", f"\nvhold xdut.a_193_297# 0 {node:.9g}\nxdut ", 1)
    text = text.replace('\nlet r0_vpwr_current', '\nlet r0_hold_current = i(vhold)\necho "r0_hold_current = '
                        '$&r0_hold_current"\nlet r0_vpwr_current', 1)
    held = Deck(text, deck.includes, "held", {**deck.expects, "r0_hold_current": "held node"}, cell=deck.cell)
    values = runner.require(held)
    point = leakage.read_point(corner, facts, run, lambda name: values[f"r0_{name}"], nodes=True)
    assert abs(values["r0_hold_current"]) < 1e-17
    assert point.dissipated == pytest.approx(bare.dissipated, rel=1e-3, abs=0)
    assert 1e-17 < bare.dissipated < 1e-16


def outside_then_held(outside, moved, held_falls_back=False):
    """Newton leaves Y of !A outside the rails by outside, a share of the supply, with the series
    resistance; held at the rail, !A's figure moves by moved, a share. state_values' figure is
    (2 Y - VDD) times the current."""
    above = VDD * (1 + outside)

    def answer(deck):
        keys = sorted({name.split("_")[0] for name in deck.expects})
        if "vheld0 Y 0 1.8" in deck.text:
            current = 1e-15 * (2 * above - VDD) / VDD * (1 + moved)
            return {"r0": (current, VDD)}, ["r0"] if held_falls_back else []
        fallen_here = "nrd=0 nrs=0" not in deck.text and "alter vin_a dc = 0.0" in deck.text
        return {key: (1e-15, above if fallen_here and key == "r0" else VDD - 1e-9) for key in keys}, []
    return answer


@pytest.mark.parametrize("outside, moved, method, held", [(0.99e-3, 0.0, "newton", False),
                                                         (1.01e-3, 0.99e-3, "newton", True),
                                                         (1.01e-3, 1.01e-3, "newton_no_rs", False)])
def test_newton_leaving_a_node_outside_the_rails_is_held_at_the_rail(setup, cell, outside, moved, method, held):
    # as a221oi_1's a_109_297#, 67 mV above the 1.28 V supply where Newton stopped at ss_n40C_1v28: held at
    # the rail, a figure that moves by less than 0.1% stands, and one that moves more goes to the next method
    runner = FakeRunner(outside_then_held(outside, moved))
    figures, unsolved = leakage.measure(setup, runner, cell)
    assert unsolved == {}
    assert [(figure.when, figure.method) for figure in figures] == [("!A", method), ("A", "newton")]
    record = figures[0].record()
    assert ("held_at_rails" in record) is held
    if held:
        assert record["held_at_rails"]["nodes"] == {"Y": pytest.approx(VDD * (1 + outside), rel=1e-12, abs=0)}
        assert record["held_at_rails"]["figure_moved_percent"] == pytest.approx(0.099, rel=1e-6, abs=0)
        assert figures[0].point.volts["Y"] == VDD
    assert any("vheld0 Y 0 1.8" in deck.text for deck in runner.decks) is (outside > 1e-3)


def test_held_at_the_rail_falling_back_goes_to_the_next_method(setup, cell):
    runner = FakeRunner(outside_then_held(2e-3, 0.0, held_falls_back=True))
    figures, unsolved = leakage.measure(setup, runner, cell)
    assert [(figure.when, figure.method) for figure in figures] == [("!A", "newton_no_rs"), ("A", "newton")]


@pytest.mark.parametrize("volts, node, share", [({"P": 1.9, "Q": -0.01}, "P", 0.1 / 1.8),
                                                ({"P": -0.2, "Q": 1.85}, "P", 0.2 / 1.8),
                                                ({"P": 0.5, "Q": 1.8}, "P", 0.0)])
def test_farthest_node_outside_the_rails_either_order(volts, node, share):
    found, found_share = leakage.outside_rails(volts, VDD)
    assert found_share == pytest.approx(share, rel=1e-9, abs=1e-15)
    if share:
        assert found == node
