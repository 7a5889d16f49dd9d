import json
from pathlib import Path

import pytest

from knit_corners.checks import leakage as check
from knit_corners.leakage import LeakageError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def group(value, simulated):
    return check.Group("nokit_nand2", "A&B", {"A": 1, "B": 1}, value, simulated)


# BOUND

@pytest.mark.parametrize("value, past", [(1.0499e-9, False), (1.0501e-9, True),
                                         (0.9501e-9, False), (0.9499e-9, True)])
def test_five_percent_either_side(value, past):
    assert (group(value, 1e-9).share(VDD) > 1) == past


@pytest.mark.parametrize("offset, past", [(35.9e-12, False), (36.1e-12, True), (-35.9e-12, False), (-36.1e-12, True)])
def test_twenty_picoamp_floor(offset, past):
    # 10 pW at 1.8 V: 5% is 0.5 pW, so 20 pA times the supply (36 pW) binds
    assert (group(10e-12 + offset, 10e-12).share(VDD) > 1) == past


# READING THE LIBRARY

def library(tmp_path, old=None, new=None):
    text = (CASES / "leakage_groups.lib").read_text()
    if old:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "cell.lib"
    path.write_text(text)
    return path


def test_groups_read_in_watts(tmp_path):
    corner, cells = check.read_library(library(tmp_path))
    assert corner.name == "tt_125C_1v80"
    groups = cells["nokit_nand2"]
    assert [(g.when, g.levels) for g in groups][1] == ("!A&B", {"A": 0, "B": 1})
    assert groups[3].value == pytest.approx(0.44e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ('when : "A&!B"', 'when : "A&&B"', "cannot read when"),
    ('when : "A&!B"', 'when : "A&!C"', "names 'C'"),
    ('when : "A&!B"', 'when : "A&B"', "repeated A&B"),
    ('value : 0.33;', '', "without when or value"),
    ("nom_temperature : 125", "nom_temperature : 25", "nom_temperature"),
    ('operating_conditions ("tt_125C_1v80")', 'operating_conditions ("typical")', "corner name"),
])
def test_faulty_library_fails(tmp_path, old, new, message):
    with pytest.raises((LeakageError, ValueError), match=message):
        check.read_library(library(tmp_path, old, new))


def test_missing_state_fails(tmp_path):
    text = library(tmp_path).read_text()
    start = text.index("        leakage_power () {\n            value : 0.44;")
    end = text.index("}", start) + 2
    path = tmp_path / "short.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LeakageError, match="missing A&B"):
        check.read_library(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text('library ("x") {\n    cell ("y") {\n')
    with pytest.raises(LeakageError, match="cannot parse"):
        check.read_library(path)


def test_record_names_missing_file(tmp_path):
    record = tmp_path / "char.json"
    record.write_text(json.dumps({"written": ["nokit_nand2"]}))
    with pytest.raises(LeakageError, match="missing Liberty files"):
        check.libraries([record])
    record.write_text("{")
    with pytest.raises(LeakageError, match="cannot read"):
        check.libraries([record])


# THE CHECK

def fake_simulate(simulated):
    """Leak deck figures by when string."""
    def fake(runner, libraries, netlist=None):
        for _, cells in libraries:
            for groups in cells.values():
                for item in groups:
                    item.simulated = simulated[item.when]
    return fake


def test_group_past_the_bound_is_a_miss(tmp_path, monkeypatch):
    simulated = {"!A&!B": 0.11e-9, "!A&B": 0.22e-9, "A&!B": 0.33e-9 / 1.2, "A&B": 0.44e-9 * 1.04}
    monkeypatch.setattr(check, "simulate", fake_simulate(simulated))
    lines = []
    misses = check.check(None, [library(tmp_path)], log=lines.append)
    assert [item.when for _, _, item in misses] == ["A&!B"]
    assert lines[-1] == "leakage check: FAIL, 1 of 4 leakage_power groups past 5% or 20 pA"


# WHAT THE FLOOR HIDES

@pytest.mark.parametrize("simulated, below", [(35.9e-12, True), (36.1e-12, False)])
def test_below_the_floor_just_within_and_past(simulated, below):
    # the floor is 36 pW at 1.8 V
    found = check.floor_summary([group(simulated, simulated)], VDD)
    assert found["below_floor"] == int(below)
    assert found["floor_binds"] == 1


@pytest.mark.parametrize("simulated, binds", [(719e-12, True), (721e-12, False)])
def test_floor_wider_than_five_percent_just_within_and_past(simulated, binds):
    # 5% of 720 pW is the 36 pW floor
    assert check.floor_summary([group(simulated, simulated)], VDD)["floor_binds"] == int(binds)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_relative_difference_in_both_orders(order):
    # 3% high on a large group, 40% low on one below the floor: the 40% is the largest
    groups = [group(1.03e-9, 1e-9), group(6e-13, 1e-12)][::order]
    largest = check.floor_summary(groups, VDD)["largest"]
    assert largest.simulated == 1e-12
    assert largest.error_percent() == pytest.approx(-40.0)


def test_summary_of_no_group_fails():
    with pytest.raises(LeakageError, match="no leakage_power group"):
        check.floor_summary([], VDD)


def test_check_prints_the_floor_summary(tmp_path, monkeypatch):
    # at 125 C and 1.8 V the floor is 36 pW: 0.11 nW and 0.22 nW are above it, and below 720 pW
    simulated = {"!A&!B": 0.11e-9, "!A&B": 0.22e-9, "A&!B": 0.33e-9, "A&B": 0.44e-9 * 1.04}
    monkeypatch.setattr(check, "simulate", fake_simulate(simulated))
    lines = []
    check.check(None, [library(tmp_path)], log=lines.append)
    assert ("tt_125C_1v80: 0 of 4 groups leak less than the floor of 36 pW (20 pA times 1.8 V), which passes "
            "them at any value from none to twice their own; the floor is wider than 5% for 4; the largest relative "
            "difference is -3.846% (nokit_nand2 A&B)") in lines
