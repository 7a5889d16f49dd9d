from pathlib import Path

import pytest

from knit_corners.cells import combinational_arcs
from knit_corners.characterize import CellFacts, Job, Setup, delay_deck, run_jobs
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
    with pytest.raises(SimulationError, match="did not cross or settle at slew 0.01, load 0.2"):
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
