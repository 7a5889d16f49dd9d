from pathlib import Path

import pytest

from knit_corners import leakage
from knit_corners.cells import combinational_arcs
from knit_corners.delay import Job, delay_deck, run_jobs
from knit_corners.setup import CellFacts, Setup
from knit_corners.corner import parse_corner
from knit_corners.spice import Deck, Runner, SimulationError

FAKE = str(Path(__file__).parent / "cases" / "fake_ngspice")
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
SETTLED = "p0_d1 = 2e-11\np0_s1 = 3e-11\np0_e1 = 0.001\np0_d2 = 2.5e-11\np0_s2 = 3.5e-11\np0_e2 = 1.799\n"


@pytest.fixture
def models(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text("* model cards\n")
    return path


@pytest.fixture
def runner(tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(tmp_path / "output.txt"))
    return Runner(tmp_path / "build", workers=1, ngspice=FAKE)


def answer(tmp_path, text):
    (tmp_path / "output.txt").write_text(text)


def inverter_job(models):
    setup = Setup(parse_corner("tt:1.80V:25C"), "", THRESHOLDS, {"time": 1e-9, "capacitance": 1e-12, "power": 1e-9},
                  [models], Path("grid.lib"), Path("header.lib"))
    cell = CellFacts("sky130_fd_sc_hd__inv_8", ["A"], {"Y": "!A"}, [], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                     ".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n.ends\n", 10.0, [0.01, 1.5],
                     {"Y": [0.0005, 0.2]})
    (arc,) = combinational_arcs("!A", ["A"], "Y")
    return setup, Job(cell, arc, arc.states[0], [(0.01, 0.2)])


def test_settled_point_read_in_library_units(tmp_path, runner, models):
    answer(tmp_path, SETTLED)
    setup, job = inverter_job(models)
    run_jobs(setup, runner, [job])
    assert job.results[(0.01, 0.2)] == pytest.approx(
        {"cell_fall": 0.02, "fall_transition": 0.03, "cell_rise": 0.025, "rise_transition": 0.035})


def test_failed_measure_names_cell_arc_and_point(tmp_path, runner, models):
    answer(tmp_path, SETTLED.replace("p0_d2 = 2.5e-11", "p0_d2 = "))
    setup, job = inverter_job(models)
    with pytest.raises(SimulationError, match=r"sky130_fd_sc_hd__inv_8 A to Y .*slew 0.01, load 0.2"):
        run_jobs(setup, runner, [job])
    assert not list((runner.cache).iterdir())


def test_missing_measure_fails(tmp_path, runner, models):
    answer(tmp_path, SETTLED.replace("p0_s1 = 3e-11\n", ""))
    setup, job = inverter_job(models)
    with pytest.raises(SimulationError, match=r"sky130_fd_sc_hd__inv_8 A to Y .*slew 0.01, load 0.2"):
        run_jobs(setup, runner, [job])


def test_unsettled_output_fails(tmp_path, runner, models):
    answer(tmp_path, SETTLED.replace("p0_e2 = 1.799", "p0_e2 = 1.7"))
    setup, job = inverter_job(models)
    with pytest.raises(SimulationError, match=r"did not cross or settle at slew 0.01, load 0.2 .* kept in .*failed"):
        run_jobs(setup, runner, [job])


@pytest.mark.parametrize("value", ["1.2.3e-11", "nan", "inf"])
def test_garbled_value_fails(tmp_path, runner, models, value):
    answer(tmp_path, SETTLED.replace("p0_d1 = 2e-11", f"p0_d1 = {value}"))
    setup, job = inverter_job(models)
    with pytest.raises(SimulationError, match=r"sky130_fd_sc_hd__inv_8 A to Y .*p0_d1.* \(slew 0.01, load 0.2\)"):
        run_jobs(setup, runner, [job])


def test_ngspice_error_fails(tmp_path, runner, models, monkeypatch):
    answer(tmp_path, "doAnalyses: TRAN:  Timestep too small\n")
    monkeypatch.setenv("FAKE_NGSPICE_EXIT", "1")
    setup, job = inverter_job(models)
    with pytest.raises(SimulationError, match=r"inv_8 A to Y .*slew 0.01, load 0.2: ngspice failed"):
        run_jobs(setup, runner, [job])


def test_missing_model_file_fails(tmp_path, runner, models):
    answer(tmp_path, SETTLED)
    setup, job = inverter_job(models)
    models.unlink()
    with pytest.raises(SimulationError, match=r"inv_8 A to Y .*slew 0.01, load 0.2: included file .* is missing"):
        run_jobs(setup, runner, [job])


def test_cache_key_follows_included_files(runner, models):
    deck = Deck("* deck\n.end\n", [models], "test deck")
    before = runner.key(deck)
    assert runner.key(deck) == before
    models.write_text("* model cards, changed\n")
    assert runner.key(deck) != before


def test_settled_run_cached(tmp_path, runner, models):
    answer(tmp_path, SETTLED)
    setup, job = inverter_job(models)
    deck, _ = delay_deck(setup, job, job.points, {})
    assert not runner.run(deck).cached
    assert runner.run(deck).cached
    # a cached run costs the cell nothing
    assert runner.by_cell == {"sky130_fd_sc_hd__inv_8": {"runs": 1, "transients": 2, "points": 1,
                                                         "ngspice_seconds": pytest.approx(0.0, abs=5.0)}}


# OPERATING POINTS

def inverter_leakage(setup, job):
    """The plain leakage deck of inv_8's two states, s0_power and s1_power."""
    return leakage.leakage_deck(setup, job.cell, [{"A": 0}, {"A": 1}])


STEPPINGS_FAILED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                    "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n")
FALLBACK = ("Note: Starting source stepping\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")


def test_fallback_operating_point_fails_naming_the_state(tmp_path, runner, models):
    setup, job = inverter_job(models)
    answer(tmp_path, "s0_power = 1.773e-12\n" + STEPPINGS_FAILED + FALLBACK + "s1_power = 1.0e-07\n")
    with pytest.raises(SimulationError, match=r"inv_8 leakage: the operating point of A was reached only by "
                                              r"ngspice's transient-op fallback"):
        runner.require(inverter_leakage(setup, job))
    answer(tmp_path, STEPPINGS_FAILED + FALLBACK + "s0_power = 1.773e-12\ns1_power = 2.18e-11\n")
    with pytest.raises(SimulationError, match=r"operating point of !A was reached only"):
        runner.require(inverter_leakage(setup, job))
    assert not list(runner.cache.iterdir())


def test_fallback_after_the_last_value_fails(tmp_path, runner, models):
    setup, job = inverter_job(models)
    answer(tmp_path, "s0_power = 1.773e-12\ns1_power = 2.18e-11\n" + FALLBACK)
    with pytest.raises(SimulationError, match=r"operating point of the last analysis"):
        runner.require(inverter_leakage(setup, job))


def test_source_stepping_after_failed_gmin_steppings_passes(tmp_path, runner, models):
    setup, job = inverter_job(models)
    answer(tmp_path, STEPPINGS_FAILED + "Note: Starting source stepping\nNote: Source stepping completed\n"
                     "s0_power = 1.773e-12\ns1_power = 2.18e-11\n")
    assert runner.require(inverter_leakage(setup, job)) == {"s0_power": 1.773e-12, "s1_power": 2.18e-11}


def test_fallback_returned_to_a_caller_that_takes_it_and_not_cached(tmp_path, runner, models):
    setup, job = inverter_job(models)
    answer(tmp_path, "s0_power = 1.773e-12\n" + STEPPINGS_FAILED + FALLBACK + "s1_power = 1.0e-07\n")
    values, fallbacks = runner.require_points(inverter_leakage(setup, job))
    assert values == {"s0_power": 1.773e-12, "s1_power": 1.0e-07}
    assert fallbacks == ["s1_power"]
    assert not list(runner.cache.iterdir())
    # a missing value still fails
    answer(tmp_path, "s0_power = 1.773e-12\n" + FALLBACK)
    with pytest.raises(SimulationError, match=r"no value for s1_power"):
        runner.require_points(inverter_leakage(setup, job))



SINGULAR = "Warning: singular matrix:  check nodes xdut.a_193_47# and xdut.a_27_47#\n\n"


def test_singular_matrix_on_the_way_to_a_fallback_is_that_fallback(tmp_path, runner, models):
    # as mux2i_1's !A0&A1&!S on the extracted netlist at ss_n40C_1v28, gmin 1e-19
    setup, job = inverter_job(models)
    answer(tmp_path, "s0_power = 1.773e-12\n" + STEPPINGS_FAILED + "Note: Starting source stepping\n" + SINGULAR +
           "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
           "s1_power = 1.0e-07\n")
    values, fallbacks = runner.require_points(inverter_leakage(setup, job))
    assert fallbacks == ["s1_power"]
    # a caller that takes no fallback still fails, on the fallback
    with pytest.raises(SimulationError, match=r"operating point of A was reached only|singular matrix"):
        runner.require(inverter_leakage(setup, job))


def test_two_singular_matrices_on_the_way_to_one_fallback_are_that_fallback(tmp_path, runner, models):
    # as fa_1's admittance on the extracted netlist at ss_n40C_1v28, gmin 1e-19: one in Newton's first
    # try and one in dynamic gmin stepping
    setup, job = inverter_job(models)
    answer(tmp_path, "s0_power = 1.773e-12\n" + SINGULAR + "Note: Starting dynamic gmin stepping\n" + SINGULAR +
           "Warning: Dynamic gmin stepping failed\nNote: Transient op started\nNote: Transient op finished "
           "successfully\ns1_power = 1.0e-07\n")
    values, fallbacks = runner.require_points(inverter_leakage(setup, job))
    assert fallbacks == ["s1_power"]


def test_singular_matrix_without_a_fallback_fails(tmp_path, runner, models):
    setup, job = inverter_job(models)
    answer(tmp_path, "s0_power = 1.773e-12\n" + SINGULAR + "s1_power = 2.18e-11\n" + FALLBACK)
    with pytest.raises(SimulationError, match=r"ngspice failed \(singular matrix\)"):
        runner.require_points(inverter_leakage(setup, job))

# CACHE AND KEPT DECKS

@pytest.mark.parametrize("broken", ['{"p0_d1": 2e-11, "p0_s1"', '{"p0_d1": 2e-11}', '[]'])
def test_broken_cache_entry_is_run_again(tmp_path, runner, models, broken):
    answer(tmp_path, SETTLED)
    setup, job = inverter_job(models)
    deck, _ = delay_deck(setup, job, job.points, {})
    runner.run(deck)
    (entry,) = runner.cache.iterdir()
    assert entry.suffix == ".json"
    entry.write_text(broken)
    result = runner.run(deck)
    assert not result.cached
    assert result.values["p0_d1"] == 2e-11
    assert runner.run(deck).cached
    assert [path.name for path in runner.cache.iterdir()] == [entry.name]


def test_failing_deck_is_kept(tmp_path, runner, models, monkeypatch):
    answer(tmp_path, "doAnalyses: TRAN:  Timestep too small\n")
    monkeypatch.setenv("FAKE_NGSPICE_EXIT", "1")
    setup, job = inverter_job(models)
    deck, _ = delay_deck(setup, job, job.points, {})
    with pytest.raises(SimulationError, match=r"kept in \S*failed/[0-9a-f]{64}\.sp") as error:
        runner.run(deck)
    kept = Path(str(error.value).split("kept in ")[1].split()[0])
    assert kept.read_text() == deck.text
    assert "Timestep too small" in kept.with_suffix(".out").read_text()


def test_missing_value_keeps_nothing_until_it_fails(tmp_path, runner, models):
    answer(tmp_path, "s0_power = 1.773e-12\n")
    setup, job = inverter_job(models)
    deck = leakage.leakage_deck(setup, job.cell, [{"A": 0}, {"A": 1}])
    assert runner.run(deck).missing == ["s1_power"]
    assert not (runner.build / "failed").exists()


def test_deck_with_a_missing_value_is_kept_and_named(tmp_path, runner, models):
    answer(tmp_path, "s0_power = 1.773e-12\n")
    setup, job = inverter_job(models)
    with pytest.raises(SimulationError, match=r"no value for s1_power \(A\); deck and output kept in .*failed"):
        runner.require(inverter_leakage(setup, job))
