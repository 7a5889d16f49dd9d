import json
import math
from pathlib import Path

import pytest

from knit_corners import kit, leakage
from knit_corners.cli import _negative_values, parser
from knit_corners.corner import CornerError, parse_temperatures
from knit_corners.leakage import Device, LeakageError
from knit_corners.spice import SimulationError
from knit_corners.studies.leak import (BISECTION_C, CONFIRM_C, Crossing, decided, least_states, order,
                                       order_changes, search)

CASES = Path(__file__).parent / "cases"


# TEMPERATURES

def test_leak_command_of_the_specification():
    args = parser().parse_args(_negative_values(["leak", "--cell", "sky130_fd_sc_hd__nor4b_2", "--temps",
                                                 "-40:125:5"]))
    assert args.cell == "sky130_fd_sc_hd__nor4b_2"
    assert (args.vdd, args.process) == (1.8, "tt")
    temps = parse_temperatures(args.temps)
    assert (temps[0], temps[-1], len(temps)) == (-40, 125, 34)


@pytest.mark.parametrize("text", ["-40:125:5", "-40,125", "125", "-40"])
def test_range_ends_accepted(text):
    parse_temperatures(text)


@pytest.mark.parametrize("text", ["-40.1:125:5", "-40:125.1:5", "-40.1,25", "25,125.1"])
def test_past_the_range_refused(text):
    with pytest.raises(CornerError, match="outside"):
        parse_temperatures(text)


@pytest.mark.parametrize("text", ["", "-40:125", "-40:125:0", "125:-40:5", "a:b:c", "-40;125", "25,25", "25,0"])
def test_garbled_temperatures_refused(text):
    with pytest.raises(CornerError):
        parse_temperatures(text)


# LEAST STATE AND TIES

def test_least_state_either_order():
    assert least_states({"A": 2.0, "!A": 1.0}) == ("!A", [])
    assert least_states({"A": 1.0, "!A": 2.0}) == ("A", [])


def test_tie_just_inside_and_just_outside_the_resolution():
    assert least_states({"A": 1.0, "!A": 1.0099}) == ("A", ["!A"])
    assert least_states({"A": 1.0, "!A": 1.0102}) == ("A", [])
    assert order(1.0099, 1.0) == 0 and order(1.0, 1.0099) == 0
    assert order(1.0102, 1.0) == 1 and order(1.0, 1.0102) == -1


def test_no_states_fails():
    with pytest.raises(LeakageError):
        least_states({})


# CROSSOVERS

def linear_pair(crossing, slope=0.01):
    """Powers of two states whose ratio moves by slope per degree and is one at crossing."""
    return lambda temp: (1e-11, 1e-11 * (1 + slope * (temp - crossing)))


def powers_of(pair):
    return lambda asks: [pair(temp) for temp, _, _ in asks]


def crossings_of(pair, temps):
    first = [pair(temp)[0] for temp in temps]
    second = [pair(temp)[1] for temp in temps]
    return [Crossing("a", "b", start, end, before) for start, end, before, _ in order_changes(temps, first, second)]


def test_bisection_finds_a_known_crossing():
    pair = linear_pair(55.3)
    (crossing,) = search(crossings_of(pair, parse_temperatures("-40:125:5")), powers_of(pair))
    assert abs(crossing.temperature - 55.3) <= BISECTION_C / 2
    assert crossing.confirmed and crossing.reach == pytest.approx(CONFIRM_C)
    # 55 C is within the resolution, so the bracket is 50 to 60 C
    assert (crossing.start, crossing.end, crossing.steps) == (50, 60, 8)


def test_crossing_through_a_tie_is_found():
    # design review R22: a ratio that halves over the range and is one at 55 C
    def pair(temp):
        return 1e-11, 1e-11 * 2 ** (-(temp - 55) / 165)
    temps = parse_temperatures("-40:125:5")
    assert order(*pair(55)) == 0
    (crossing,) = search(crossings_of(pair, temps), powers_of(pair))
    assert (crossing.start, crossing.end) == (50, 60)
    assert abs(crossing.temperature - 55) <= BISECTION_C / 2 and crossing.confirmed


@pytest.mark.parametrize("found, clamped", [(-39.95, -40.0), (124.95, 125.0)])
def test_crossing_next_to_each_end(found, clamped):
    pair = linear_pair(found, slope=0.5)
    (crossing,) = search(crossings_of(pair, parse_temperatures("-40:125:5")), powers_of(pair))
    assert abs(crossing.temperature - found) <= BISECTION_C / 2
    assert clamped in [temp for temp, _, _ in crossing.confirmation.values()]
    assert crossing.confirmed


def test_bracket_with_no_crossing():
    def pair(temp):
        return 1e-11, 1e-11 * (1.05 + 0.049 * math.sin(temp / 20))
    assert crossings_of(pair, parse_temperatures("-40:125:5")) == []


def test_confirmation_fails_where_the_order_turns_back_within_its_reach():
    # negative only from 22.5 to 22.55 C and again above 24 C, so the bisection lands on a sliver
    def pair(temp):
        return (1e-11 if temp < 22.5 or 22.55 <= temp < 24 else 0.9e-11), 1e-11 * 0.95
    crossing = Crossing("a", "b", 20.0, 25.0, 1)
    search([crossing], powers_of(pair))
    assert crossing.settled and abs(crossing.temperature - 22.5) < BISECTION_C
    assert crossing.reach == pytest.approx(CONFIRM_C)
    assert crossing.status == "contradicted"


def test_difference_floor_just_inside_and_just_past():
    assert not decided(5e-12 + 1.9e-15, 5e-12) and not decided(5e-12, 5e-12 + 1.9e-15)
    assert decided(5e-12 + 2.1e-15, 5e-12) and decided(5e-12, 5e-12 + 2.1e-15)
    # at 1 nW the share of the larger state binds: 1e-5 of it is 10 fW
    assert not decided(1e-9 + 9e-15, 1e-9) and decided(1e-9 + 11e-15, 1e-9)


def test_slow_crossing_confirmed_further_out():
    # design review R36: 1.6 fW per degree, so 0.1 C either side is within the floor
    def pair(temp):
        return 4.4e-12 + 1.6e-15 * (temp - 38.5), 4.4e-12
    crossing = Crossing("a", "b", -10.0, 70.0, -1)
    search([crossing], powers_of(pair))
    assert crossing.confirmed
    # 2 fW needs 1.25 C, so the distance doubles from 0.1 C to 1.6 C
    assert crossing.reach == pytest.approx(1.6, abs=BISECTION_C)
    assert abs(crossing.temperature - 38.5) <= BISECTION_C / 2


def test_flat_difference_is_undecided_up_to_the_bracket_ends():
    def pair(temp):
        if temp <= 20.0 or temp >= 25.0:
            return (1e-11, 0.9e-11) if temp <= 20.0 else (0.9e-11, 1e-11)
        return 1e-11 + (1e-16 if temp < 22.5 else -1e-16), 1e-11
    crossing = Crossing("a", "b", 20.0, 25.0, 1)
    search([crossing], powers_of(pair))
    assert {temp for temp, _, _ in crossing.confirmation.values()} == {20.0, 25.0}
    assert crossing.status == "undecided"


# TERMINAL SPLIT

def recorded():
    return json.loads((CASES / "leak_values.json").read_text())["cases"]


def split_of(case, values=None):
    subcircuit, _ = kit.SKY130HD.cell_subcircuit(case["cell"])
    devices = leakage.devices(subcircuit)
    values = values or case["values"]
    parts = {device.name: leakage.terminal_parts(device, {
        quantity: values[f"r0_{device.key}_{quantity}"] for quantity in leakage.DEVICE_QUANTITIES["bsim4"]})
        for device in devices}
    names = leakage.source_names(kit.SKY130HD)
    supplies = {node: -values[f"r0_{name}_current"] for node, (name, _) in names.items()}
    return leakage.node_split(devices, parts, list(names)), supplies


@pytest.mark.parametrize("index", [0, 1, 2])
def test_kcl_on_recorded_states(index):
    # inv_8 with A low and high, and nor4b_2 with a partly open pull-up stack
    split, supplies = split_of(recorded()[index])
    assert leakage.kcl_misses(split, supplies) == {}
    # each supply carries current that the split accounts for
    assert sum(abs(current) for current in supplies.values()) > 1e-12


def test_kcl_miss_found_when_one_device_is_dropped():
    case = recorded()[1]          # inv_8, A high: GIDL of the off p-channel devices carries VPB's current
    values = dict(case["values"])
    assert values["r0_x1_igisl"] > 0.1 * -values["r0_vpb_current"]
    values["r0_x1_igisl"] = 0.0
    split, supplies = split_of(case, values)
    assert "VPB" in leakage.kcl_misses(split, supplies)


def test_kcl_bound_just_inside_and_just_past():
    nodes = ("VPWR", "VPB", "VGND", "VNB")
    split = {node: dict.fromkeys(leakage.PARTS, 0.0) for node in nodes}
    supplies = dict.fromkeys(nodes, 0.0)
    split["VPWR"]["channel"] = 1e-12 * 1.0099
    supplies["VPWR"] = 1e-12
    split["VGND"]["channel"] = 1.9e-15           # no source current, within the floor
    assert leakage.kcl_misses(split, supplies) == {}
    split["VPWR"]["channel"] = 1e-12 * 1.0101
    split["VGND"]["channel"] = 2.1e-15
    assert set(leakage.kcl_misses(split, supplies)) == {"VPWR", "VGND"}


def quantities(**given):
    values = dict.fromkeys(leakage.DEVICE_QUANTITIES["bsim4"], 0.0)
    values.update(given)
    return values


def test_terminal_currents_by_hand():
    nfet = Device("X0", "sky130_fd_pr__nfet_01v8", "D", "G", "S", "B")
    pfet = Device("X1", "sky130_fd_pr__pfet_01v8_hvt", "D", "G", "S", "B", kind="p")
    # forward: 1 pA from drain to source, 2 fA out of the drain junction, 3 fA GIDL into the bulk
    forward = leakage.terminal_currents(nfet, quantities(id=1e-12, vds=0.5, ibd=-2e-15, igidl=3e-15))
    assert forward == pytest.approx({"drain": 1e-12 + 2e-15 + 3e-15, "gate": 0.0, "source": -1e-12,
                                     "bulk": -2e-15 - 3e-15}, abs=1e-24)
    # reverse: the model's channel current runs from the source terminal to the drain
    reverse = leakage.terminal_currents(nfet, quantities(id=1e-12, vds=-0.5, isub=1e-15))
    assert reverse == pytest.approx({"drain": -1e-12, "gate": 0.0, "source": 1e-12 + 1e-15, "bulk": -1e-15},
                                    abs=1e-24)
    # a p-channel device's currents flow the other way
    assert leakage.terminal_currents(pfet, quantities(id=1e-12, vds=0.5))["drain"] == pytest.approx(-1e-12, rel=1e-6, abs=0)


# An sg13_lv_nmos and an sg13_lv_pmos at 85 C, W 1 um, L 0.13 um, two fingers, each terminal on its own
# source (d 1.2 V, g 0.05 V, s 0.1 V, b 0; and d 0.1 V, g 1.15 V, s 1.2 V, b 1.2 V): the operating-point
# values and the current each source delivered into its terminal, from one ngspice run of 2026-12-24
PSP_PROBES = [
    ("n", {"ids": 5.909598e-11, "idb": 6.737214e-14, "isb": 1.095841e-14, "igs": -9.79307e-16,
           "igd": -1.55125e-12, "igb": -5.33130e-28},
     {"drain": 6.07157e-11, "gate": -1.552226e-12, "source": -5.908515e-11, "bulk": -7.833055e-14}),
    ("p", {"ids": 1.636575e-09, "idb": 5.660330e-12, "isb": 0.0, "igs": 2.775328e-14,
           "igd": -9.39507e-13, "igb": 9.372166e-27},
     {"drain": -1.643176e-09, "gate": 9.11743e-13, "source": 1.63660e-09, "bulk": 5.66033e-12}),
]


@pytest.mark.parametrize("kind, values, sources", PSP_PROBES)
def test_psp_terminals_against_the_sources(kind, values, sources):
    device = Device("XN0", f"sg13_lv_{kind}mos", "D", "G", "S", "B", kind=kind, law="psp")
    found = leakage.terminal_currents(device, values)
    for terminal, delivered in sources.items():
        assert abs(found[terminal] - delivered) <= max(1e-4 * abs(delivered), 2e-15), terminal
    # the n-channel drain's parts against the sum ids + idb - igd
    if kind == "n":
        parts = leakage.terminal_parts(device, values)["drain"]
        assert parts["channel"] == values["ids"]
        assert parts["gate"] == -values["igd"]
        assert parts["junction"] == values["idb"]
        assert sum(parts.values()) == pytest.approx(5.909598e-11 + 6.737214e-14 + 1.55125e-12, rel=1e-12, abs=0)


def test_psp_split_misses_a_dropped_device():
    # two n-channel devices in parallel from VDD to VSS: each source sees both, so dropping one misses KCL
    values = PSP_PROBES[0][1]
    pair = [Device(name, "sg13_lv_nmos", "VDD", "A", "VSS", "VSS", kind="n", law="psp") for name in ("XN0", "XN1")]
    parts = {device.name: leakage.terminal_parts(device, values) for device in pair}
    both = leakage.node_split(pair, parts, ["VDD", "VSS"])
    # the sources deliver what both devices draw: twice the drain's current into VDD
    supplies = {"VDD": 2 * PSP_PROBES[0][2]["drain"], "VSS": sum(both["VSS"].values())}
    assert supplies["VDD"] == pytest.approx(sum(both["VDD"].values()), rel=1e-4, abs=0)
    assert leakage.kcl_misses(both, supplies) == {}
    assert set(leakage.kcl_misses(leakage.node_split(pair[:1], parts, ["VDD", "VSS"]), supplies)) == {"VDD", "VSS"}


def test_psp_split_missing_value_fails():
    device = Device("XN0", "sg13_lv_nmos", "D", "G", "S", "B", kind="n", law="psp")
    values = dict(PSP_PROBES[0][1])
    del values["igd"]
    with pytest.raises(KeyError):
        leakage.terminal_parts(device, values)


def test_gate_current_refused():
    nfet = Device("X0", "sky130_fd_pr__nfet_01v8", "D", "G", "S", "B")
    with pytest.raises(LeakageError, match="gate current"):
        leakage.terminal_currents(nfet, quantities(igb=1e-18))


def test_devices_of_a_subcircuit():
    text = (".subckt cell A VGND VNB VPB VPWR Y\n"
            "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X1 Y A VPWR VPB\n+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            "C0 Y VGND 1f\n.ends\n")
    found = leakage.devices(text)
    assert [(device.name, device.drain, device.source, device.polarity) for device in found] == [
        ("X0", "Y", "VGND", 1), ("X1", "Y", "VPWR", -1)]
    assert found[1].path == "m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt"


@pytest.mark.parametrize("line", ["R0 Y VGND 1k", "X2 Y A VGND VNB nokit_nfet w=1u l=1u"])
def test_element_the_split_cannot_take_refused(line):
    text = f".subckt cell A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n{line}\n.ends\n"
    with pytest.raises(LeakageError, match="not"):
        leakage.devices(text)


def test_subcircuit_without_transistors_refused():
    with pytest.raises(LeakageError, match="no transistor"):
        leakage.devices(".subckt cell A Y\nC0 A Y 1f\n.ends\n")


# LEAK DECK

def test_leak_deck_solver_options_and_temperatures(tmp_path):
    from knit_corners.corner import parse_corner
    from knit_corners.setup import CellFacts, Setup

    models = tmp_path / "models.spice"
    models.write_text("* model cards\n")
    setup = Setup(parse_corner("tt:1.40V:25C"), "", {}, {"power": 1e-9}, [models], Path("grid.lib"),
                  Path("header.lib"))
    subcircuit = ".subckt nokit_inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n.ends\n"
    cell = CellFacts("nokit_inv", ["A"], {"Y": "!A"}, [], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], subcircuit,
                     1.0, [0.01], {"Y": [0.001]})
    runs = [leakage.LeakRun(-40.0, {"A": 1}), leakage.LeakRun(124.95, {"A": 0})]
    deck = leakage.leak_deck(setup, cell, runs)
    assert ".option gmin=1e-18 abstol=1e-16 reltol=1e-6" in deck.text
    assert "option temp=-40\n" in deck.text and "option temp=124.95\n" in deck.text
    assert "alter vin_a dc = 1.4\n" in deck.text and "alter vin_a dc = 0.0\n" in deck.text
    assert "@m.xdut.x0.msky130_fd_pr__nfet_01v8[ibs]" in deck.text
    assert "r1_ground_current" in deck.expects and "r1_x0_igidl" in deck.expects
    # power is the supply times the current that VPWR and VPB deliver, plus each input's share
    values = dict.fromkeys(deck.expects, 0.0)
    values.update({"r0_vpwr_current": -2e-12, "r0_vpb_current": -1e-12, "r0_in_a_current": -0.5e-12})
    first = leakage.read_leak(setup, cell, runs, values, split=False)[0]
    assert first.power == pytest.approx(1.4 * 3e-12 + 1.4 * 0.5e-12, rel=1e-6, abs=0)
    assert first.supplies["VPWR"] == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_recorded_crossover_confirmed_either_side():
    # nor4b_2's !A&!B&!C&!D_N and !A&!B&!C&D_N, which the study put at 21.816 C, run again 0.1 C either side
    crossover = json.loads((CASES / "leak_values.json").read_text())["crossover"]
    powers = {(round(temp, 3), when): power for temp, when, power in crossover["powers"]}

    def pair(temp):
        return powers[(round(temp, 3), "!A&!B&!C&!D_N")], powers[(round(temp, 3), "!A&!B&!C&D_N")]
    below, above = pair(crossover["found"] - CONFIRM_C), pair(crossover["found"] + CONFIRM_C)
    assert decided(*below) and decided(*above)
    assert below[0] > below[1] and above[0] < above[1]


def test_psp_leak_output_with_a_garbled_value_fails():
    from knit_corners.spice import Deck, parse_output
    deck = Deck("", [], "sg13g2_nor4_2 leak", {"r0_xn0_igd": "XN0 igd, !A at 25 C"})
    with pytest.raises(SimulationError, match="garbled value"):
        parse_output("r0_xn0_igd = 1.2e-1x2\n", deck)
