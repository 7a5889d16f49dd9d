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
    assert groups[3].value == pytest.approx(0.44e-9)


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

def test_group_past_the_bound_is_a_miss(tmp_path, monkeypatch):
    simulated = {"!A&!B": 0.11e-9, "!A&B": 0.22e-9, "A&!B": 0.33e-9 / 1.2, "A&B": 0.44e-9 * 1.04}

    def fake(runner, libraries, netlist=None):
        for _, cells in libraries:
            for groups in cells.values():
                for item in groups:
                    item.simulated = simulated[item.when]
    monkeypatch.setattr(check, "simulate", fake)
    lines = []
    misses = check.check(None, [library(tmp_path)], log=lines.append)
    assert [item.when for _, _, item in misses] == ["A&!B"]
    assert lines[-1] == "leakage check: FAIL, 1 of 4 leakage_power groups past 5% or 20 pA"
