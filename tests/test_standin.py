import hashlib
import json
from pathlib import Path

import numpy as np
import pytest

from knit_corners import grid
from knit_corners.cells import combinational_arcs, input_states, three_state_arcs, when_string
from knit_corners.characterize import ArcModel, CellModel
from knit_corners.checks import standin
from knit_corners.checks.standin import StandInError
from knit_corners.corner import parse_corner
from knit_corners.liberty.header import rewrite_header
from knit_corners.liberty.writer import library_text
from knit_corners.pending import gate
from knit_corners.setup import CellFacts

SHIPPED = (Path(__file__).parent / "cases" / "header_tt.lib").read_text()
CELL = "sky130_fd_sc_hd__ebufn_2"
CORNER = "tt_025C_1v80"
SLEWS = [0.01, 0.1, 0.5, 1.5]
LOADS = [0.003, 0.01, 0.05, 0.2]
TABLES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
PG_PINS = [("VGND", "primary_ground", "VGND"), ("VPWR", "primary_power", "VPWR")]
ROW = "sky130hd*:arcs:sky130_fd_sc_hd__ebufn_2/*/delay/*-Z*/*"
Z_CAPACITANCE = 0.0025


def table_values(offset):
    # every corner of every table differs
    return offset + np.outer(np.arange(1.0, 5.0), np.arange(1.0, 5.0) ** 1.5) / 10


def write_library(path):
    facts = CellFacts(CELL, ["A", "TE_B"], {"Z": "(A)"}, PG_PINS, [], "", 10.0, SLEWS, {"Z": LOADS},
                      three_state={"Z": "(TE_B)"})
    (arc,) = combinational_arcs("(A)", ["A", "TE_B"], "Z", three_state="(TE_B)")
    tables = {name: table_values(0.1 * k) for k, name in enumerate(TABLES)}
    pins = {pin: {"rise_capacitance": 0.0017, "fall_capacitance": 0.0018, "capacitance": 0.00175}
            for pin in ("A", "TE_B")}
    pins["Z"] = {"rise_capacitance": 0.0024, "fall_capacitance": 0.0026, "capacitance": Z_CAPACITANCE}
    leakage = [(when_string(levels), 0.001 * (k + 1)) for k, levels in enumerate(input_states(["A", "TE_B"]))]
    model = CellModel(facts, [ArcModel(arc, SLEWS, LOADS, tables, [])], pins, leakage, {"Z": 0.2})
    header = rewrite_header(SHIPPED, parse_corner("tt:1.80V:25C"), SLEWS, 1 / 0.6)
    path.write_text(library_text(header, [model]))
    return tables


def item(name, slew_ps, load_ff, table_ps, ngspice_ps):
    return {"name": name, "status": "fail",
            "text": f"the table gives {table_ps} ps at slew {slew_ps} ps (a straight ramp), load {load_ff} fF; "
                    f"ngspice {ngspice_ps} ps (-17.6%, allowed 6.29 ps) from A=0 TE_B=0",
            "table_ps": table_ps, "ngspice_ps": [ngspice_ps, ngspice_ps]}


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "lib").mkdir()
    tables = write_library(tmp_path / "lib" / "corner.lib")
    (tmp_path / "signoff" / "limits.toml").write_text(
        'kind = "models"\nkit = "sky130hd"\n[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\n'
        'temp = 25\n')
    (tmp_path / "signoff" / "sky130hd.toml").write_text(
        'include = "signoff/limits.toml"\n[[corner]]\nname = "tt_025C_1v80"\nlib = ["lib/corner.lib"]\n')
    (tmp_path / "pending").write_text(f"{ROW}  tool: the bare index\nknit:unbuilt:vth  not built yet\n")
    report = {"checks": {"arcs": {"items": [
        item(f"{CELL}/{CORNER}/delay/A-Z/rise", 122.5, 3.799, 103.7, 125.8),
        item(f"{CELL}/{CORNER}/delay/A-Z/rise/between", 863.1, 80.79, 216.8, 239.4),
        item(f"{CELL}/{CORNER}/capacitance/A", 1, 1, 1, 1)]}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    return tmp_path, tables


def fake_simulate(scale=1.0, bare_agrees=True):
    """Direct runs that give the table times scale, and at the bare index signoff's own figure."""
    def simulate(runner, corner, tables, log, netlist=None):
        found, second = {}, None
        for table in tables:
            found[(id(table), "ours")] = {(slew, load): scale * grid.bilinear(table.slews, table.loads,
                                                                               table.values, slew, load)
                                          for slew, load, _ in table.points}
            item = min(table.items, key=lambda entry: entry.load)
            second = (table, item)
            bare = item.signoff if bare_agrees else found[(id(table), "ours")][(item.slew, item.load)]
            found[(id(table), "bare")] = {(item.slew, item.load): bare}
        return found, second
    return simulate


def run_check(monkeypatch, **fake):
    monkeypatch.setattr(standin, "simulate", fake_simulate(**fake))
    return standin.check(None, "signoff/sky130hd.toml", "pending", "report.json", log=lambda text: None)


# BOUNDS

@pytest.mark.parametrize("simulated, table, passes", [
    (1.0, 1.0499, True), (1.0, 1.0501, False),        # 5% binds at 1 ns
    (1.0, 0.9501, True), (1.0, 0.9499, False),
    (0.02, 0.0219, True), (0.02, 0.0221, False),      # 2 ps binds at 20 ps
    (0.02, 0.0181, True), (0.02, 0.0179, False),
])
def test_bound_just_within_and_just_past(simulated, table, passes):
    assert (standin.ratio(simulated, table, 1e-9) <= 1) is passes


def test_own_points_lie_off_the_grid_in_both_axes():
    points = standin.own_points(SLEWS, LOADS)
    assert [origin for *_, origin in points] == ["middle of the last interval", "inside the first interval",
                                                 "inside a middle interval"]
    assert points[0][:2] == ((0.5 + 1.5) / 2, (0.05 + 0.2) / 2)
    for slew, load, _ in points:
        assert slew not in SLEWS and load not in LOADS
    assert SLEWS[0] < points[1][0] < SLEWS[1] and LOADS[0] < points[1][1] < LOADS[1]
    assert SLEWS[1] < points[2][0] < SLEWS[2] and LOADS[1] < points[2][1] < LOADS[2]


# THE CHECK

def test_tables_that_agree_pass(project, monkeypatch):
    results = run_check(monkeypatch)
    assert results["passed"]
    (table,) = results["tables"]
    assert (table["arc"], table["table"]) == ("A-Z", "cell_rise")
    assert len(table["points"]) == 5
    assert results["corners"][CORNER]["second_simulation"]["passed"]


@pytest.mark.parametrize("scale, passes", [(1 / 1.0499, True), (1 / 1.0501, False), (1 / 0.9501, True),
                                           (1 / 0.9499, False)])
def test_a_point_just_past_five_percent_fails(project, monkeypatch, scale, passes):
    assert run_check(monkeypatch, scale=scale)["passed"] is passes


def test_table_values_are_read_off_the_grid(project, monkeypatch):
    _, tables = project
    results = run_check(monkeypatch)
    (table,) = results["tables"]
    last = table["points"][2]
    assert last["table"] == pytest.approx(grid.bilinear(SLEWS, LOADS, tables["cell_rise"], last["slew"], last["load"]))
    corners = tables["cell_rise"][2:, 2:]
    assert corners.min() < last["table"] < corners.max()


def test_bare_index_off_signoff_fails(project, monkeypatch):
    # the two conventions give the same figure, as a writer at the bare index would
    results = run_check(monkeypatch, bare_agrees=False)
    assert results["corners"][CORNER]["second_simulation"]["passed"] is False
    assert not results["passed"]


def second(simulated, table, point, corner=CORNER):
    return standin.second_simulation((table, point), simulated, corner, lambda text: None, 1e-9, 1e-12)


def test_second_simulation_both_conventions(monkeypatch):
    monkeypatch.setattr(standin, "shipped_library", lambda corner: None)
    table = standin.Table(CELL, CORNER, "A", "Z", None, "combinational", "cell_rise", SLEWS, LOADS, [])
    point = standin.Item("k", "n", CELL, CORNER, "cell_rise", "A", "Z", None, 0.1225, 0.0038, 0.1258)
    simulated = {(id(table), "bare"): {(0.1225, 0.0038): 0.1258 * 1.009},
                 (id(table), "ours"): {(0.1225, 0.0038): 0.1037}}
    assert second(simulated, table, point)["passed"]
    simulated[(id(table), "bare")][(0.1225, 0.0038)] = 0.1258 * 1.011
    assert not second(simulated, table, point)["passed"]
    simulated[(id(table), "bare")][(0.1225, 0.0038)] = 0.1258
    simulated[(id(table), "ours")][(0.1225, 0.0038)] = 0.1258 * 0.995
    assert not second(simulated, table, point)["passed"]


# THE KIT'S OWN TABLE AT THE BARE-INDEX POINT

def kit_case(tmp_path, edit=None):
    """A library in the kit's form holding ebufn_2, with the table and the item of its A to Z rise."""
    path = tmp_path / "kit.lib"
    write_library(path)
    if edit:
        path.write_text(edit(path.read_text()))
    table = standin.Table(CELL, CORNER, "A", "Z", None, "combinational", "cell_rise", SLEWS, LOADS, [])
    # in the last interval of both axes, a quarter into the slew interval and 0.6 into the load one
    point = standin.Item("k", f"{CELL}/{CORNER}/delay/A-Z/rise", CELL, CORNER, "cell_rise", "A", "Z", None,
                         0.75, 0.14, 2.4)
    return path, table, point


def test_kit_value_against_a_hand_bilinear_lookup(tmp_path):
    # cell_rise is 0.1 + i j^1.5 / 10 over the indexes' points i, j = 1..4, so the last interval's
    # corners are 1.65885, 2.5, 2.17846 and 3.3 ns
    path, table, point = kit_case(tmp_path)
    corners = [0.1 + 3 * 3 ** 1.5 / 10, 0.1 + 3 * 8 / 10, 0.1 + 4 * 3 ** 1.5 / 10, 0.1 + 4 * 8 / 10]
    by_hand = 0.75 * 0.4 * corners[0] + 0.75 * 0.6 * corners[1] + 0.25 * 0.4 * corners[2] + 0.25 * 0.6 * corners[3]
    assert by_hand == pytest.approx(2.33550, abs=1e-5)
    assert standin.kit_value(path, table, point, 1e-9, 1e-12) == pytest.approx(by_hand, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_kit_comparison_is_signed_both_ways(tmp_path, monkeypatch, sign):
    path, table, point = kit_case(tmp_path)
    monkeypatch.setattr(standin, "shipped_library", lambda corner: path)
    value = standin.kit_value(path, table, point, 1e-9, 1e-12)
    found = standin.kit_comparison(CORNER, table, point, value * (1 + sign * 0.01), value * (1 - sign * 0.25),
                                   1e-9, 1e-12, lambda text: None)
    assert (found["bare_index_percent"], found["ours_percent"]) == (pytest.approx(sign * 1.0), pytest.approx(-sign * 25.0))


def test_unshipped_corner_reads_no_kit_table(monkeypatch):
    logged = []
    table = standin.Table(CELL, "tt_n40C_1v40", "A", "Z", None, "combinational", "cell_rise", SLEWS, LOADS, [])
    point = standin.Item("k", "n", CELL, "tt_n40C_1v40", "cell_rise", "A", "Z", None, 0.1, 0.01, 0.1)
    assert standin.kit_comparison("tt_n40C_1v40", table, point, 0.1, 0.09, 1e-9, 1e-12, logged.append) == \
        {"shipped": False}
    assert logged == ["tt_n40C_1v40: the kit does not ship this corner, so its table was not read"]


def test_the_kit_ships_its_own_corner_only():
    assert standin.shipped_library("tt_025C_1v80").name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert standin.shipped_library("tt_n40C_1v40") is None


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(CELL, "sky130_fd_sc_hd__other_2"), "cell sky130_fd_sc_hd__ebufn_2 is not in"),
    (lambda text: text.replace("cell_rise", "cell_rose"), "has no cell_rise table"),
    (lambda text: text.replace('values("0.2, 0.3828427125', 'values("0.2, x.3828427125', 1), "garbled"),
])
def test_missing_or_garbled_kit_table_fails(tmp_path, edit, message):
    path, table, point = kit_case(tmp_path)
    original = path.read_text()
    edited = edit(original)
    assert edited is not None and edited != original
    path.write_text(edited)
    with pytest.raises(StandInError, match=message):
        standin.kit_value(path, table, point, 1e-9, 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_second_item_is_the_combinational_one_of_least_load(order):
    # the enable table holds the least load, but its run starts Z otherwise than signoff's
    def table(timing_type, loads):
        found = standin.Table(CELL, CORNER, "A" if timing_type == "combinational" else "TE_B", "Z", None,
                              timing_type, "cell_rise", SLEWS, LOADS, [])
        found.items = [standin.Item(f"k{load}", f"{timing_type}/{load}", CELL, CORNER, "cell_rise", found.related,
                                    "Z", None, 0.1, load, 0.1) for load in loads]
        return found
    tables = [table("three_state_enable", [0.003, 0.01]), table("combinational", [0.05, 0.004])][::order]
    chosen, item = standin.second_item(tables, {id(found): Z_CAPACITANCE for found in tables})
    assert chosen.timing_type == "combinational" and item.load == 0.004
    assert standin.second_item(tables, {id(found): 0.0 for found in tables}) is None


def test_extracted_netlists_of_the_configuration_are_the_ones_simulated(project, monkeypatch):
    configuration = project[0] / "signoff" / "sky130hd.toml"
    configuration.write_text(configuration.read_text() + '[library]\nextracted = "build/extracted/{cell}.spice"\n')
    seen = []
    fake = fake_simulate()

    def simulate(runner, corner, tables, log, netlist=None):
        seen.append(netlist)
        return fake(runner, corner, tables, log)
    monkeypatch.setattr(standin, "simulate", simulate)
    assert standin.check(None, "signoff/sky130hd.toml", "pending", "report.json", log=lambda text: None)["passed"]
    assert seen == ["build/extracted/{cell}.spice"]


def test_missing_report_fails(project, monkeypatch):
    (project[0] / "report.json").unlink()
    with pytest.raises(StandInError, match="cannot read signoff's report"):
        run_check(monkeypatch)


def test_report_without_arcs_fails(project, monkeypatch):
    (project[0] / "report.json").write_text('{"checks": {"liberty": {}}}')
    with pytest.raises(StandInError, match="no arcs items"):
        run_check(monkeypatch)


def test_row_that_matches_no_item_fails(project, monkeypatch):
    (project[0] / "pending").write_text(f"{ROW}  tool: the bare index\n"
                                        f"sky130hd:arcs:{CELL}/*/slew/*-Z/*  tool: the bare index\n")
    with pytest.raises(StandInError, match="matches no arcs item"):
        run_check(monkeypatch)


def test_missing_item_of_a_corner_fails(project, monkeypatch):
    report = json.loads((project[0] / "report.json").read_text())
    for entry in report["checks"]["arcs"]["items"]:
        entry["name"] = entry["name"].replace(CORNER, "tt_100C_1v80")
    (project[0] / "report.json").write_text(json.dumps(report))
    with pytest.raises(StandInError, match="does not list"):
        run_check(monkeypatch)


def test_a_configured_corner_with_no_item_fails(project, monkeypatch):
    configuration = project[0] / "signoff" / "sky130hd.toml"
    configuration.write_text(configuration.read_text() + '[[corner]]\nname = "tt_125C_1v80"\nlib = ["lib/corner.lib"]\n')
    with pytest.raises(StandInError, match="covers no item of corner tt_125C_1v80"):
        run_check(monkeypatch)


def test_a_row_of_one_corner_needs_items_of_that_corner_only(project, monkeypatch):
    configuration = project[0] / "signoff" / "sky130hd.toml"
    configuration.write_text(configuration.read_text() + '[[corner]]\nname = "tt_125C_1v80"\nlib = ["lib/corner.lib"]\n')
    (project[0] / "pending").write_text(f"sky130hd:arcs:{CELL}/{CORNER}/delay/A-Z/rise  tool: a sampled state\n")
    assert run_check(monkeypatch)["passed"]


def test_garbled_item_fails(project, monkeypatch):
    report = json.loads((project[0] / "report.json").read_text())
    report["checks"]["arcs"]["items"][0]["text"] = "the table gives some ps"
    (project[0] / "report.json").write_text(json.dumps(report))
    with pytest.raises(StandInError, match="cannot read the arcs item"):
        run_check(monkeypatch)


def test_garbled_library_fails(project, monkeypatch):
    path = project[0] / "lib" / "corner.lib"
    path.write_text(path.read_text().replace("values(", "values((", 1))
    with pytest.raises(StandInError, match="cannot parse"):
        run_check(monkeypatch)


def test_missing_table_fails(project, monkeypatch):
    path = project[0] / "lib" / "corner.lib"
    text = path.read_text()
    path.write_text(text.replace('cell_rise ("', 'cell_rose ("'))
    with pytest.raises(StandInError, match="no cell_rise table"):
        run_check(monkeypatch)


def test_missing_library_fails(project, monkeypatch):
    (project[0] / "lib" / "corner.lib").unlink()
    with pytest.raises(StandInError, match="has no Liberty file"):
        run_check(monkeypatch)


def test_plain_reason_on_arcs_fails(project, monkeypatch):
    (project[0] / "pending").write_text(f"{ROW}  a plain reason\n")
    with pytest.raises(StandInError, match="without a 'tool:' reason"):
        run_check(monkeypatch)


# ONE CORNER AT ITS OWN POINTS

def fake_own_simulate(scale=1.0):
    """Direct runs that give the table times scale at the own points; no item, so no bare run."""
    def simulate(runner, corner, tables, log, netlist=None):
        found = {(id(table), "ours"): {(slew, load): scale * grid.bilinear(table.slews, table.loads, table.values,
                                                                            slew, load)
                                       for slew, load, _ in table.points} for table in tables}
        assert all(not table.items for table in tables)
        return found, None
    return simulate


def run_own(monkeypatch, scale=1.0, corner=CORNER):
    monkeypatch.setattr(standin, "simulate", fake_own_simulate(scale))
    lines = []
    passed = standin.own_points_check(None, "signoff/sky130hd.toml", "pending", corner, log=lines.append)
    return passed, lines


def test_own_points_find_the_tables_under_the_rows_without_a_report(project, monkeypatch):
    (project[0] / "report.json").unlink()
    passed, lines = run_own(monkeypatch)
    assert passed
    # the row names delay items, so of the four tables only cell_rise and cell_fall
    assert f"{CORNER}: 2 tables, 6 points, worst 0.000 of 5% or 2 ps" in lines
    assert lines[-1] == (f"stand-in table check at own points: pass, 0 misses in 2 tables of {CORNER} under 1 "
                         f"'tool:' rows")
    assert any("need signoff's report and were not run" in line for line in lines)


@pytest.mark.parametrize("scale, passes", [(1 / 1.0499, True), (1 / 1.0501, False)])
def test_own_points_just_within_and_just_past(project, monkeypatch, scale, passes):
    passed, lines = run_own(monkeypatch, scale)
    assert passed is passes
    assert lines[-1].startswith("stand-in table check at own points: " + ("pass" if passes else "FAIL, 6 misses"))


def test_own_points_of_an_unlisted_corner_fail(project, monkeypatch):
    with pytest.raises(StandInError, match="does not list corner tt_125C_1v80"):
        run_own(monkeypatch, corner="tt_125C_1v80")


def test_own_points_with_no_table_under_the_rows_fail(project, monkeypatch):
    (project[0] / "pending").write_text(f"sky130hd:arcs:{CELL}/*/delay/*-X/*  tool: the bare index\n")
    with pytest.raises(StandInError, match="no table of corner tt_025C_1v80 lies under the rows"):
        run_own(monkeypatch)


def test_sense_groups_are_named_as_signoff_names_them(tmp_path):
    # S drives Y in both senses, so its two groups are S-Y~pos and S-Y~neg; A0 and A1 have one each
    facts = CellFacts("nokit_mux2", ["A0", "A1", "S"], {"Y": "(A0&!S) | (A1&S)"}, PG_PINS, [], "", 10.0, SLEWS,
                      {"Y": LOADS})
    arcs = combinational_arcs("(A0&!S) | (A1&S)", ["A0", "A1", "S"], "Y")
    tables = {name: table_values(0.1 * k) for k, name in enumerate(TABLES)}
    pins = {pin: {"rise_capacitance": 0.0017, "fall_capacitance": 0.0018, "capacitance": 0.00175}
            for pin in ("A0", "A1", "S")}
    leakage = [(when_string(levels), 0.001 * (k + 1)) for k, levels in enumerate(input_states(["A0", "A1", "S"]))]
    model = CellModel(facts, [ArcModel(arc, SLEWS, LOADS, tables, []) for arc in arcs], pins, leakage, {"Y": 0.2})
    header = rewrite_header(SHIPPED, parse_corner("tt:1.80V:25C"), SLEWS, 1 / 0.6)
    path = tmp_path / "mux.lib"
    path.write_text(library_text(header, [model]))
    libraries = [(path, standin.read_liberty(path, StandInError))]
    found = standin.tables_under_rows(libraries, "sky130hd", ["sky130hd:arcs:nokit_mux2/*/slew/*/rise"], CORNER)
    assert sorted((table.related, table.sense) for table in found) == [
        ("A0", None), ("A1", None), ("S", "negative_unate"), ("S", "positive_unate")]
    (positive,) = standin.tables_under_rows(libraries, "sky130hd", ["sky130hd:arcs:nokit_mux2/*/delay/S-Y~pos/fall"],
                                            CORNER)
    assert (positive.name, positive.sense) == ("cell_fall", "positive_unate")


def ebufn_library(path, disable=None):
    """ebufn_2 with its A to Z group, TE_B's enable group and TE_B's disable group, whose tables disable gives."""
    facts = CellFacts(CELL, ["A", "TE_B"], {"Z": "(A)"}, PG_PINS, [], "", 10.0, SLEWS, {"Z": LOADS},
                      three_state={"Z": "(TE_B)"})
    arcs = combinational_arcs("(A)", ["A", "TE_B"], "Z", three_state="(TE_B)")
    arcs += three_state_arcs("(A)", "(TE_B)", ["A", "TE_B"], "Z")
    models = []
    for number, arc in enumerate(arcs):
        names = ("cell_fall", "cell_rise") if arc.timing_type == "three_state_disable" else TABLES
        tables = {name: table_values(number + 0.1 * k) for k, name in enumerate(names)}
        if arc.timing_type == "three_state_disable" and disable is not None:
            tables = disable
        models.append(ArcModel(arc, SLEWS, LOADS, tables, []))
    pins = {pin: {"rise_capacitance": 0.0017, "fall_capacitance": 0.0018, "capacitance": 0.00175}
            for pin in ("A", "TE_B")}
    pins["Z"] = {"rise_capacitance": 0.0024, "fall_capacitance": 0.0026, "capacitance": Z_CAPACITANCE}
    leakage = [(when_string(levels), 0.001 * (k + 1)) for k, levels in enumerate(input_states(["A", "TE_B"]))]
    header = rewrite_header(SHIPPED, parse_corner("tt:1.80V:25C"), SLEWS, 1 / 0.6)
    path.write_text(library_text(header, [CellModel(facts, models, pins, leakage, {"Z": 0.2})]))
    return [(path, standin.read_liberty(path, StandInError))]


def test_enable_items_beside_a_disable_group_are_named_as_signoff_names_them(tmp_path):
    # TE_B has an enable and a disable group to Z, so signoff names the enable items TE_B-Z~neg
    libraries = ebufn_library(tmp_path / "ebufn.lib")
    rows = [f"sky130hd*:arcs:{CELL}/*/delay/*-Z*/*", f"sky130hd*:arcs:{CELL}/*/slew/*-Z*/*"]
    found = standin.tables_under_rows(libraries, "sky130hd", rows, CORNER)
    named = sorted(f"{table.related}-{table.pin}" + ({"negative_unate": "~neg", "positive_unate": "~pos"}[table.sense]
                                                     if table.sense else "") + f" {table.timing_type} {table.name}"
                   for table in found)
    assert named == [f"A-Z combinational {name}" for name in sorted(TABLES)] + \
        [f"TE_B-Z~neg three_state_enable {name}" for name in sorted(TABLES)]
    (enable,) = standin.tables_under_rows(libraries, "sky130hd", [f"sky130hd:arcs:{CELL}/*/delay/TE_B-Z~neg/rise"],
                                          CORNER)
    assert (enable.timing_type, enable.name, enable.sense) == ("three_state_enable", "cell_rise", "negative_unate")


def test_the_old_keys_miss_the_renamed_enable_items(tmp_path):
    libraries = ebufn_library(tmp_path / "ebufn.lib")
    found = standin.tables_under_rows(libraries, "sky130hd", [f"sky130hd*:arcs:{CELL}/*/delay/*-Z/*"], CORNER)
    assert {table.related for table in found} == {"A"}


def test_an_enable_item_finds_its_group_and_not_the_disable_one(tmp_path):
    libraries = ebufn_library(tmp_path / "ebufn.lib")
    found = standin.find_table(libraries, standin._item(
        item(f"{CELL}/{CORNER}/delay/TE_B-Z~neg/fall", 31.6, 2.9, 40.0, 41.0), "sky130hd", 1e-9, 1e-12))
    assert (found.timing_type, found.name, found.sense) == ("three_state_enable", "cell_fall", "negative_unate")


# THE PENDING GATE

def record(tmp_path, passed=True, rows=(ROW,), report="report.json"):
    path = tmp_path / "standin.json"
    digest = hashlib.sha256((tmp_path / report).read_bytes()).hexdigest()
    path.write_text(json.dumps({"passed": passed, "report_sha256": digest, "rows": list(rows)}))
    return path


def test_gate_lets_a_judged_tool_row_stand(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    assert gate([(ROW, "tool: the bare index")], record(tmp_path), tmp_path / "report.json") == []


@pytest.mark.parametrize("case", ["failed", "other report", "not judged", "plain reason", "no record", "garbled"])
def test_gate_refuses(tmp_path, case):
    (tmp_path / "report.json").write_text("{}")
    (tmp_path / "other.json").write_text("{ }")
    reason = "a plain reason" if case == "plain reason" else "tool: the bare index"
    path = record(tmp_path, passed=case != "failed", rows=() if case == "not judged" else (ROW,),
                  report="other.json" if case == "other report" else "report.json")
    if case == "garbled":
        path.write_text("{passed")
    given = None if case == "no record" else path
    (error,) = gate([(ROW, reason)], given, tmp_path / "report.json")
    assert ROW in error


def test_gate_of_two_configurations_needs_both_records(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    kit = record(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    (other / "report.json").write_text('{"other": 1}')
    extracted = record(other, rows=())
    rows = [(ROW, "tool: the bare index")]
    assert gate(rows, [kit, kit], [tmp_path / "report.json"] * 2) == []
    (error,) = gate(rows, [kit, extracted], [tmp_path / "report.json", other / "report.json"])
    assert error.endswith(f"that the stand-in check of {extracted} did not judge")
    assert gate(rows, [kit], [tmp_path / "report.json"] * 2) == ["1 stand-in records for 2 signoff reports"]


def configured_record(folder, configuration, rows):
    folder.mkdir(exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"name": configuration}))
    path = folder / "standin.json"
    digest = hashlib.sha256((folder / "report.json").read_bytes()).hexdigest()
    path.write_text(json.dumps({"configuration": configuration, "passed": True, "report_sha256": digest,
                                "rows": list(rows)}))
    return path, folder / "report.json"


def test_gate_matches_each_row_to_the_records_of_its_configurations(tmp_path):
    sky130 = "sky130hd*:arcs:sky130_fd_sc_hd__ebufn_2/*/delay/*-Z*/*"
    sg13g2 = "sg13g2*:arcs:sg13g2_ebufn_2/*/delay/*-Z*/*"
    rows = [(sky130, "tool: the bare index"), (sg13g2, "tool: the bare index")]
    pairs = [configured_record(tmp_path / "a", "sky130hd", [sky130]),
             configured_record(tmp_path / "b", "sky130hd_extracted", [sky130]),
             configured_record(tmp_path / "c", "sg13g2", [sg13g2])]
    records, reports = [pair[0] for pair in pairs], [pair[1] for pair in pairs]
    assert gate(rows, records, reports) == []
    # the sg13g2 record not given: its row has no record of a configuration that it names
    (error,) = gate(rows, records[:2], reports[:2])
    assert error.startswith(sg13g2) and "no stand-in check record of a configuration" in error
    # a record of a matching configuration that did not judge the row still fails it
    pairs[1] = configured_record(tmp_path / "b", "sky130hd_extracted", [])
    (error,) = gate(rows, [pair[0] for pair in pairs], [pair[1] for pair in pairs])
    assert error.startswith(sky130) and "did not judge" in error
