import numpy as np
import pytest

from knit_corners import grid
from knit_corners.checks import disable
from knit_corners.checks.disable import DisableCheckError
from test_standin import CELL, CORNER, LOADS, SLEWS, ebufn_library

# flat with load, every slew its own value, and the two edges far apart at slow slews
DISABLE = {"cell_rise": [0.025, 0.05, 0.066, 0.041], "cell_fall": [0.021, 0.0, -0.09, -0.25]}


def disable_rows(name, spread=0.0):
    return np.array([[value + spread * k / (len(LOADS) - 1) for k in range(len(LOADS))] for value in DISABLE[name]])


def write_library(path, disable_tables=("cell_rise", "cell_fall"), spread=0.0, swapped=False):
    names = {"cell_rise": "cell_fall", "cell_fall": "cell_rise"} if swapped else {name: name for name in DISABLE}
    ebufn_library(path, {name: disable_rows(names[name], spread) for name in disable_tables})


def true_delay(name, slew):
    """The definition's value that the direct runs give: linear in slew through DISABLE's points."""
    return float(np.interp(slew, SLEWS, DISABLE[name]))


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "lib").mkdir()
    write_library(tmp_path / "lib" / "corner.lib")
    (tmp_path / "signoff" / "limits.toml").write_text(
        'kind = "models"\nkit = "sky130hd"\n[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\n'
        'temp = 25\n')
    (tmp_path / "signoff" / "sky130hd.toml").write_text(
        'include = "signoff/limits.toml"\n[[corner]]\nname = "tt_025C_1v80"\nlib = ["lib/corner.lib"]\n'
        f'[library]\ncells = ["{CELL}", "sky130_fd_sc_hd__inv_8"]\n')
    (tmp_path / "pending").write_text("knit:unbuilt:vth  not built yet\n")
    monkeypatch.setattr(disable.capacitance, "measure_outputs",
                        lambda setup, runner, facts: {"Z": {"capacitance": 0.0025}})
    return tmp_path


def fake_runs(monkeypatch, scale=1.0, independent=None):
    """Direct runs of the definition times scale; the independent deck as given, else equal to them."""
    def simulate(runner, setup, facts, arcs, tables, offset):
        points = {(slew, load) for table in tables for slew, load, _ in table.points}
        return {("TE_B", "Z", name): {point: scale * true_delay(name, point[0]) for point in points}
                for name in DISABLE}

    def independent_point(runner, setup, facts, arc, slew, load, offset, smallest, time_unit):
        found = {name: scale * true_delay(name, slew) for name in DISABLE}
        return independent(found) if independent else found

    monkeypatch.setattr(disable, "simulate", simulate)
    monkeypatch.setattr(disable, "independent_point", independent_point)


def run_check():
    return disable.check(None, "signoff/sky130hd.toml", "pending", log=lambda text: None)


# POINTS

def test_own_points_are_three_slews_off_the_grid_at_the_first_and_last_load():
    points = disable.own_points(SLEWS, LOADS)
    slews = sorted({slew for slew, _, _ in points})
    assert slews == pytest.approx([0.01 + 0.09 / 3, 0.1 + 0.4 / 3, (0.5 + 1.5) / 2], rel=1e-12, abs=0)
    assert {load for _, load, _ in points} == {LOADS[0], LOADS[-1]}
    assert not set(slews) & set(SLEWS)
    assert points[0][:2] == ((0.5 + 1.5) / 2, LOADS[0])


# THE CHECK

def test_tables_of_the_definition_pass_in_the_last_interval_too(project, monkeypatch):
    # the direct runs are linear in slew, so the table's bilinear value is exact at every point
    fake_runs(monkeypatch)
    results = run_check()
    assert results["passed"]
    record = results["corners"][CORNER]
    assert len(record["tables"]) == 2 and all(len(table["points"]) == 6 for table in record["tables"])
    assert record["worst_ratio"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale, passes", [(1.0526, True), (1.0527, False), (0.9524, True), (0.9523, False)])
def test_direct_runs_just_within_and_just_past_five_percent(project, monkeypatch, scale, passes):
    # in the last interval the tables give 53.5 ps and -170 ps, where 5% binds
    fake_runs(monkeypatch, scale)
    results = run_check()
    assert results["passed"] is passes
    assert results["corners"][CORNER]["worst_ratio"] == pytest.approx(abs(scale - 1) / scale / 0.05, rel=1e-3)


def test_two_picoseconds_bind_near_zero():
    table = disable.DisableTable(CELL, CORNER, "TE_B", "Z", "cell_rise", SLEWS, LOADS,
                                 [[0.0] * len(LOADS)] * len(SLEWS), [(0.3, LOADS[0], "a point")])
    for simulated, misses in ((0.00199, 0), (0.00201, 1), (-0.00199, 0), (-0.00201, 1)):
        _, found = disable.judge_table(table, {(0.3, LOADS[0]): simulated}, 1e-9, lambda text: None)
        assert found == misses


@pytest.mark.parametrize("spread, passes", [(0.00049, True), (0.00051, False)])
def test_a_table_that_moves_with_load_past_half_a_picosecond_fails(tmp_path, project, monkeypatch, spread, passes):
    write_library(tmp_path / "lib" / "corner.lib", spread=spread)
    fake_runs(monkeypatch)
    assert run_check()["passed"] is passes


def test_swapped_edges_in_the_library_fail(project, monkeypatch, tmp_path):
    write_library(tmp_path / "lib" / "corner.lib", swapped=True)
    fake_runs(monkeypatch)
    assert not run_check()["passed"]


@pytest.mark.parametrize("independent", [
    lambda found: {"cell_rise": found["cell_fall"], "cell_fall": found["cell_rise"]},     # edges swapped
    lambda found: {name: 2 * value for name, value in found.items()},                     # a factor of 2
    lambda found: {**found, "cell_rise": found["cell_rise"] * 1.021},                     # just past 2%
])
def test_independent_deck_past_two_percent_fails(project, monkeypatch, independent):
    fake_runs(monkeypatch, independent=independent)
    assert not run_check()["passed"]


def test_record_names_each_miss_and_none_where_it_passes(project, monkeypatch):
    # make grid drops a corner on the first of these lines (design review K5)
    fake_runs(monkeypatch, independent=lambda found: {**found, "cell_rise": found["cell_rise"] * 1.021})
    record = run_check()["corners"][CORNER]
    assert len(record["misses"]) == 1 and "0 to Z" in record["misses"][0]
    assert record["misses"][0].endswith("; MISS, past 2%")
    fake_runs(monkeypatch)
    assert run_check()["corners"][CORNER]["misses"] == []


@pytest.mark.parametrize("share", [1.019, 0.981])
def test_independent_deck_just_within_two_percent_passes(project, monkeypatch, share):
    fake_runs(monkeypatch, independent=lambda found: {**found, "cell_fall": found["cell_fall"] * share})
    results = run_check()
    assert results["passed"]
    (row,) = [row for row in results["corners"][CORNER]["independent"] if row["table"] == "cell_fall"]
    assert row["apart_percent"] == pytest.approx(abs(share - 1) * 100, rel=1e-3)


def test_independent_deck_without_an_edge_fails(project, monkeypatch):
    fake_runs(monkeypatch, independent=lambda found: {"cell_rise": found["cell_rise"]})
    with pytest.raises(DisableCheckError, match="1 to Z figure from the independent deck"):
        run_check()


# MISSING AND GARBLED INPUTS

def test_missing_library_fails(project, monkeypatch):
    (project / "lib" / "corner.lib").unlink()
    fake_runs(monkeypatch)
    with pytest.raises(Exception, match="no Liberty file"):
        run_check()


def test_garbled_library_fails(project, monkeypatch):
    path = project / "lib" / "corner.lib"
    path.write_text(path.read_text()[:-200])
    fake_runs(monkeypatch)
    with pytest.raises(DisableCheckError, match="cannot parse"):
        run_check()


def test_missing_cell_fails(project, monkeypatch):
    path = project / "lib" / "corner.lib"
    path.write_text(path.read_text().replace(CELL, "sky130_fd_sc_hd__ebufn_1"))
    fake_runs(monkeypatch)
    with pytest.raises(DisableCheckError, match="in 0 of the corner's libraries"):
        run_check()


def test_a_cell_left_out_under_a_pending_row_is_not_judged(project, monkeypatch):
    path = project / "lib" / "corner.lib"
    path.write_text(path.read_text().replace(CELL, "sky130_fd_sc_hd__ebufn_1"))
    (project / "pending").write_text(f"sky130hd:liberty:{CELL}/*/present  misses by 6%\n")
    fake_runs(monkeypatch)
    with pytest.raises(DisableCheckError, match="nothing was judged"):
        run_check()


def test_missing_disable_group_fails(project, monkeypatch):
    path = project / "lib" / "corner.lib"
    path.write_text(path.read_text().replace('timing_type : "three_state_disable"',
                                             'timing_type : "three_state_enable"'))
    fake_runs(monkeypatch)
    with pytest.raises(DisableCheckError, match="0 three_state_disable groups .* no pending row leaves it out"):
        run_check()


ROW = f"knit:left_out:kit/{CELL}/{CORNER}/TE_B-Z/three_state_disable"


def drop_disable_group(path):
    text = path.read_text()
    end = text.index('timing_type : "three_state_disable"')
    start = text.rindex("timing ()", 0, end)
    path.write_text(text[:start] + "timing () {" + text[text.index("}", end):])


@pytest.mark.parametrize("row", [ROW, f"knit:left_out:kit/*ebufn_2/{CORNER}/*/three_state_disable"])
def test_a_group_that_a_row_leaves_out_is_skipped(project, monkeypatch, row):
    drop_disable_group(project / "lib" / "corner.lib")
    (project / "pending").write_text(f"{row}  ambiguous at slew 0.111, 23.3 times 5% or 2 ps\n")
    fake_runs(monkeypatch)
    results = run_check()
    assert results["passed"]
    assert results["corners"][CORNER]["left_out"] == [{"cell": CELL, "arc": "TE_B-Z", "row": row}]
    assert results["corners"][CORNER]["tables"] == []


@pytest.mark.parametrize("row", [
    f"knit:left_out:extracted/{CELL}/{CORNER}/TE_B-Z/three_state_disable",        # the other netlists
    f"knit:left_out:kit/{CELL}/tt_n40C_1v20/TE_B-Z/three_state_disable",          # another corner
    f"knit:left_out:kit/{CELL}/{CORNER}/A-Z/three_state_disable",                  # another arc
])
def test_a_missing_group_that_no_row_names_fails(project, monkeypatch, row):
    drop_disable_group(project / "lib" / "corner.lib")
    (project / "pending").write_text(f"{row}  a reason\n")
    fake_runs(monkeypatch)
    with pytest.raises(DisableCheckError, match="no pending row leaves it out"):
        run_check()


def test_a_row_whose_group_is_present_fails(project, monkeypatch):
    (project / "pending").write_text(f"{ROW}  ambiguous once\n")
    fake_runs(monkeypatch)
    with pytest.raises(DisableCheckError, match="but the library holds it"):
        run_check()


def test_an_ambiguous_direct_run_fails(project, monkeypatch):
    def ambiguous_runs(setup, runner, jobs):
        for job in jobs:
            for point in job.points:
                job.results[point] = {"cell_fall" if job.state.positive else "cell_rise": 0.05}
                job.ambiguous[point] = {"why": "ambiguous", "edge": "1 to Z", "slew": point[0], "load": point[1],
                                        "first_ps": 40.0, "last_ps": 115.0, "gap_ratio": 37.5}

    monkeypatch.setattr(disable, "drive_estimates", lambda setup, runner, jobs: None)
    monkeypatch.setattr(disable, "prove_disable_step", lambda setup, runner, jobs, points: None)
    monkeypatch.setattr(disable, "run_jobs", ambiguous_runs)
    setup, facts, arc = ebufn_disable()
    with pytest.raises(DisableCheckError, match="the direct run is ambiguous, 1 to Z at slew"):
        table = disable.DisableTable(CELL, CORNER, "TE_B", "Z", "cell_fall", SLEWS, LOADS, [],
                                     [(0.3, LOADS[0], "a point")])
        disable.simulate(None, setup, facts, [arc], [table], {"Z": 0.0025})


def test_missing_edge_table_fails(project, monkeypatch):
    write_library(project / "lib" / "corner.lib", disable_tables=("cell_rise",))
    fake_runs(monkeypatch)
    with pytest.raises(DisableCheckError, match="no cell_fall table"):
        run_check()


def test_garbled_table_fails(project, monkeypatch):
    path = project / "lib" / "corner.lib"
    text = path.read_text()
    end = text.index('timing_type : "three_state_disable"')
    start = text.rindex("timing ()", 0, end)
    path.write_text(text[:start] + text[start:end].replace("-0.25", "nan", 1) + text[end:])
    fake_runs(monkeypatch)
    with pytest.raises(DisableCheckError, match="garbled"):
        run_check()


def test_configuration_without_cells_fails(project, monkeypatch):
    (project / "signoff" / "sky130hd.toml").write_text(
        'include = "signoff/limits.toml"\n[[corner]]\nname = "tt_025C_1v80"\nlib = ["lib/corner.lib"]\n')
    fake_runs(monkeypatch)
    with pytest.raises(DisableCheckError, match="cells"):
        run_check()


def test_interpolation_of_the_check_is_the_library_lookup():
    # off the grid in slew, on the first and last load, and in the last interval
    values = [[0.01 * (i + 1) + 0.001 * j for j in range(len(LOADS))] for i in range(len(SLEWS))]
    table = disable.DisableTable(CELL, CORNER, "TE_B", "Z", "cell_rise", SLEWS, LOADS, values)
    table.points = disable.own_points(SLEWS, LOADS)
    direct = {(slew, load): grid.bilinear(SLEWS, LOADS, values, slew, load) for slew, load, _ in table.points}
    record, misses = disable.judge_table(table, direct, 1e-9, lambda text: None)
    assert misses == 1          # its loads lie 3 ps apart
    assert all(row["ratio"] == pytest.approx(0.0, abs=1e-12) for row in record["points"])
    last = next(row for row in record["points"] if row["origin"].startswith("middle of the last interval, last"))
    assert last["table"] == pytest.approx((0.03 + 0.04) / 2 + 0.003, rel=1e-12)


# THE INDEPENDENT DECK

def ebufn_disable(corner="tt:1.80V:25C"):
    from knit_corners.characterize import cell_arcs
    from knit_corners.corner import parse_corner
    from knit_corners.setup import make_setup, read_facts

    setup = make_setup(parse_corner(corner))
    facts = read_facts(CELL, setup.grid_source)
    (arc,) = [arc for arc in cell_arcs(facts) if arc.timing_type == "three_state_disable"]
    return setup, facts, arc


def test_independent_deck_names_its_edges_by_liberty_and_loads_the_whole_library():
    setup, facts, arc = ebufn_disable()
    for state in arc.states:
        deck, name = disable.independent_deck(setup, facts, arc, state, 1.0, 0.5e-15, 3e-15)
        assert name == ("cell_fall" if state.values["A"] else "cell_rise")
        assert 'libs.tech/combined/sky130.lib.spice" tt' in deck.text
        assert f"vlevel_a A 0 {1.8 if state.values['A'] else 0.0}" in deck.text
        assert "venable TE_B 0 pulse(0.0 1.8 " in deck.text
        # its own integral, from each trial time to the end, against a tenth of 1.8 V on 3 fF
        assert "meas tran tail integ i(vz) from=$&middle" in deck.text
        assert "if rest > 5.4e-16" in deck.text


class FakeRunner:
    def __init__(self, before, moment=1e-9):
        self.before, self.moment = before, moment

    def require(self, deck):
        return {"before": self.before * (1 if "vlevel_a A 0 1.8" in deck.text else -1), "delay": 5e-11,
                "moment": self.moment}


@pytest.mark.parametrize("sign, passes", [(1, True), (-1, False)])
def test_independent_hold_current_of_the_wrong_sign_fails(sign, passes):
    setup, facts, arc = ebufn_disable()
    runner = FakeRunner(sign * 1e-4)
    if passes:
        found = disable.independent_point(runner, setup, facts, arc, 1.0, 0.003, 0.0025, 0.003, 1e-9)
        assert found == {"cell_rise": pytest.approx(0.05, rel=1e-12), "cell_fall": pytest.approx(0.05, rel=1e-12)}
    else:
        with pytest.raises(DisableCheckError, match="not driven"):
            disable.independent_point(runner, setup, facts, arc, 1.0, 0.003, 0.0025, 0.003, 1e-9)


def test_one_corner_that_the_configuration_does_not_name_fails(project, monkeypatch):
    fake_runs(monkeypatch)
    assert disable.check(None, "signoff/sky130hd.toml", "pending", log=lambda text: None, only=CORNER)["passed"]
    with pytest.raises(DisableCheckError, match="no library at corner tt_n40C_1v40"):
        disable.check(None, "signoff/sky130hd.toml", "pending", log=lambda text: None, only="tt_n40C_1v40")


@pytest.mark.parametrize("moment, passes", [(2e-11, False), (2.001e-11, True), (1e-9, True), (None, False)])
def test_an_independent_bisection_stuck_at_an_end_of_its_window_fails(moment, passes):
    setup, facts, arc = ebufn_disable()
    _, stop = disable.independent_window(setup, 1.0)
    runner = FakeRunner(1e-4, stop if moment is None else moment)
    if passes:
        disable.independent_point(runner, setup, facts, arc, 1.0, 0.003, 0.0025, 0.003, 1e-9)
    else:
        with pytest.raises(DisableCheckError, match="never crossed its level"):
            disable.independent_point(runner, setup, facts, arc, 1.0, 0.003, 0.0025, 0.003, 1e-9)
