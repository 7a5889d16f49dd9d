import json
import math
import shutil
from pathlib import Path

import jinja2
import pytest

from knit_corners import kit
from knit_corners.cli import main
from knit_corners.corner import Corner
from knit_corners.setup import make_setup, read_facts
from knit_corners.spice import Deck, Runner, SimulationError
from knit_corners.studies import mc
from knit_corners.studies.mc import MonteCarloError, Spread

CASES = Path(__file__).parent / "cases" / "mc"
FAKE_KIT = CASES / "kit"
NOR4B = "sky130_fd_sc_hd__nor4b_2"


# KIT STATISTICS

def test_parameters_of_a_kit_in_the_sky130_form():
    found = {parameter.name: parameter for parameter in kit.process_parameters("tt", FAKE_KIT)}
    assert sorted(found) == ["sw_nldd", "sw_nw_rs_mult", "sw_polycd", "sw_pw_rs_mc", "sw_tox_lv_mc",
                             "sw_vth0_sky130_fd_pr__nfet_01v8_mc"]
    assert (found["sw_polycd"].law, found["sw_polycd"].nominal, found["sw_polycd"].sigma) == ("absolute", 0.0, 1.5e-9)
    # GAUSS(0,0.05,2) on a nominal of 1.0 + 1 * 0.25
    assert (found["sw_nldd"].law, found["sw_nldd"].nominal, found["sw_nldd"].sigma) == ("relative", 1.25, 0.025)
    assert found["sw_nw_rs_mult"].law == "lognormal"
    assert (found["sw_pw_rs_mc"].law, found["sw_pw_rs_mc"].nominal) == ("relative", 1.0)
    assert found["sw_pw_rs_mc"].sigma == pytest.approx(0.066)


def test_values_of_the_three_laws_by_hand():
    assert kit.ProcessParameter("a", 1e-9, 2e-9, "absolute", "").value(-1.5) == pytest.approx(-2e-9)
    assert kit.ProcessParameter("r", 1.25, 0.025, "relative", "").value(2.0) == pytest.approx(1.3125)
    assert kit.ProcessParameter("l", 4.5, 0.26, "lognormal", "").value(1.0) == pytest.approx(4.5 * 1.2969300866657718)


def copy_kit(tmp_path):
    root = tmp_path / "kit"
    shutil.copytree(FAKE_KIT, root)
    return root, root / "libs.tech" / "combined" / "continuous"


@pytest.mark.parametrize("line", [
    ".param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09)",
    ".param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*UNIFORM(0,1.5e-09,1)",
    ".param sw_polycd = {0.0*corner_factor} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)",
])
def test_garbled_parameter_line_refused(tmp_path, line):
    root, folder = copy_kit(tmp_path)
    path = folder / "parameters_fet_tt.spice"
    path.write_text(path.read_text().replace(path.read_text().splitlines()[2], line))
    with pytest.raises(kit.KitError, match="parameters_fet_tt.spice:3"):
        kit.process_parameters("tt", root)


@pytest.mark.parametrize("old, new, reason", [
    ("dist=lnorm   std=0.12", "dist=lnorm   std=twelve", "cannot read the statistics statement"),
    ("std=1.5e-9", "std=1.6e-9", "two spreads for sw_polycd"),
    ("+ sw_pw_rs_mc = 1", "+ sw_pw_rs_mc = 1\n+ sw_extra_mc = 0", "no spread for sw_extra_mc"),
])
def test_statistics_that_do_not_read_or_disagree_refused(tmp_path, old, new, reason):
    root, folder = copy_kit(tmp_path)
    path = folder / "models_global.spice"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(kit.KitError, match=reason):
        kit.process_parameters("tt", root)


def test_every_statement_of_the_installed_kit_reads():
    found = kit.process_parameters("tt")
    names = {parameter.name for parameter in found}
    assert {"sw_polycd", "sw_activecd", "sw_vth0_sky130_fd_pr__nfet_01v8_mc",
            "sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc"} <= names
    assert all(parameter.sigma > 0 for parameter in found)


# DRAWS AND DECKS

def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    parameters = kit.process_parameters("tt", FAKE_KIT)
    first = mc.draw_samples(parameters, 3, 7, "both")
    assert first == mc.draw_samples(parameters, 3, 7, "both")
    assert first != mc.draw_samples(parameters, 3, 8, "both")
    assert first[0].process != first[1].process


def test_both_pairs_the_process_draw_and_the_mismatch_seed():
    parameters = kit.process_parameters("tt", FAKE_KIT)
    process, mismatch, both = (mc.draw_samples(parameters, 4, 3, variation) for variation in mc.VARIATIONS)
    assert [sample.process for sample in both] == [sample.process for sample in process]
    assert [sample.ngspice_seed for sample in both] == [sample.ngspice_seed for sample in mismatch]
    assert all(sample.process is None for sample in mismatch)


def test_unknown_variation_refused():
    with pytest.raises(MonteCarloError, match="not one of"):
        mc.draw_samples([], 2, 1, "global")


def test_draw_written_in_place_of_the_statements():
    parameters = kit.process_parameters("tt", FAKE_KIT)
    draw = {parameter.name: parameter.value(1.0) for parameter in parameters}
    blocks = mc.model_blocks("tt", parameters, draw, FAKE_KIT)
    written = [block for block in blocks if block["path"] is None]
    text = "\n".join(line for block in written for line in block["lines"])
    assert "MC_PR_SWITCH" not in text
    assert f".param sw_polycd = {1.5e-9:.17g}" in text
    assert ".param sw_tox_lv_corner = {4.148e-09+corner_factor*0.0}" in text
    # the die-level parameters come after the global file, whose own values they replace
    paths = [Path(block["path"]).name if block["path"] else block["source"] for block in blocks]
    assert paths.index("the *_mc parameters of models_global.spice") == paths.index("models_global.spice") + 1
    assert paths[-1] == "models_fet.spice"


def test_mismatch_alone_includes_the_kit_files_unchanged():
    parameters = kit.process_parameters("tt", FAKE_KIT)
    blocks = mc.model_blocks("tt", parameters, None, FAKE_KIT)
    assert all(block["path"] for block in blocks)


def test_probe_size_of_a_cell_and_a_cell_without_nfet():
    subcircuit, _ = kit.SKY130HD.cell_subcircuit(NOR4B)
    assert mc.probe_size(subcircuit) == "w=650000u l=150000u"
    with pytest.raises(MonteCarloError, match="no sky130_fd_pr__nfet_01v8"):
        mc.probe_size(".subckt x A Y VPB\nX0 Y A VPB VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n")


def two_device_values(runner, variation, sample):
    parameters = kit.process_parameters("tt")
    template = jinja2.Template((CASES / "two_devices.sp").read_text(), trim_blocks=True, lstrip_blocks=True)
    blocks = mc.model_blocks("tt", parameters, sample.process)
    text = template.render(variation=variation, model_blocks=blocks, seed=sample.ngspice_seed,
                           model_parameters=dict(kit.MODEL_PARAMETERS, MC_MM_SWITCH=int(variation == "mismatch")))
    expects = {"first_current": "first device", "second_current": "second device"}
    values = runner.require(Deck(text, [block["path"] for block in blocks if block["path"]], "two devices",
                                 expects))
    return values["first_current"], values["second_current"]


def test_two_devices_share_a_process_draw_and_differ_under_mismatch(tmp_path):
    runner = Runner(tmp_path, workers=1)
    parameters = kit.process_parameters("tt")
    first, second = mc.draw_samples(parameters, 2, 3, "process")
    one = two_device_values(runner, "process", first)
    other = two_device_values(runner, "process", second)
    assert one[0] == one[1]
    assert other[0] == other[1]
    assert abs(one[0] - other[0]) > 0.01 * one[0]
    sample = mc.draw_samples(parameters, 1, 3, "mismatch")[0]
    mismatched = two_device_values(runner, "mismatch", sample)
    assert abs(mismatched[0] - mismatched[1]) > 0.01 * mismatched[0]


# STATISTICS

def test_u_and_interval_by_hand():
    # 1 to 10: mean 5.5, standard deviation 3.02765, U 0.550482; chi-square of 9 degrees at 97.5%
    # and 2.5% from the tables, 19.0228 and 2.70039
    mean, std, u = mc.uncertainty([float(value) for value in range(1, 11)])
    assert (mean, std, u) == (5.5, pytest.approx(3.027650), pytest.approx(0.550482, rel=1e-5))
    low, high = mc.interval(u, 10)
    assert low == pytest.approx(0.550482 / math.sqrt(1.10228 * u * u + 19.0228 / 9), rel=1e-4)
    assert low == pytest.approx(0.351858, rel=1e-4)
    assert high == pytest.approx(1.474124, rel=1e-4)


def test_interval_narrows_to_the_chi_square_one_for_small_u():
    low, high = mc.interval(1e-4, 50)
    lower, upper = mc.std_ratio_bounds(50)
    assert (low / 1e-4, high / 1e-4) == (pytest.approx(1 / upper, rel=1e-6), pytest.approx(1 / lower, rel=1e-6))


def test_interval_unbounded_above_where_the_count_cannot_bound_it():
    # with 50 samples the upper bracket turns negative a little below U = 1.4
    assert math.isfinite(mc.interval(1.3, 50)[1])
    assert mc.interval(1.5, 50)[1] == math.inf


@pytest.mark.parametrize("values, reason", [([1.0], "no standard deviation"), ([1.0, math.nan], "not finite"),
                                            ([-1.0, 0.5], "not positive")])
def test_values_that_give_no_u_refused(values, reason):
    with pytest.raises(MonteCarloError, match=reason):
        mc.uncertainty(values)


def spread(when, values, temp=25.0):
    return Spread(when, temp, values)


def test_least_u_in_both_orders():
    steady = spread("A", [1.0, 1.01, 0.99, 1.0] * 15)
    loose = spread("B", [1.0, 2.0, 0.5, 1.5] * 15)
    for order in ([steady, loose], [loose, steady]):
        least, overlapping = mc.least_uncertain(order)
        assert least is steady and overlapping == []


def test_overlapping_intervals_named_and_a_gap_not():
    least = spread("A", [1.0, 1.2, 0.8, 1.0] * 15)
    near = spread("B", [1.0, 1.21, 0.79, 1.0] * 15)
    far = spread("C", [1.0, 1.6, 0.4, 1.0] * 15)
    picked, overlapping = mc.least_uncertain([far, near, least])
    assert picked is least and overlapping == [near]
    assert far.low > least.high


def test_least_of_no_states_fails():
    with pytest.raises(MonteCarloError, match="no states"):
        mc.least_uncertain([])


def test_most_robust_in_both_orders():
    cool = [spread("A", [1.0, 1.1, 0.9, 1.0] * 15), spread("B", [1.0, 1.3, 0.7, 1.0] * 15)]
    hot = [spread("A", [1.0, 1.5, 0.5, 1.0] * 15, 110.0), spread("B", [1.0, 1.4, 0.6, 1.0] * 15, 110.0)]
    assert mc.most_robust({25.0: cool, 110.0: hot}) == ("B", False)
    assert mc.most_robust({110.0: hot[::-1], 25.0: cool[::-1]}) == ("B", False)
    assert mc.most_robust({25.0: cool}) == ("A", True)


# SECOND METHODS

def test_u_variance_of_a_normal_sample_by_hand():
    # skewness 0 and kurtosis 3 give the textbook u**4 + u**2 / 2
    assert mc.u_variance(0.2, 0.0, 3.0) == pytest.approx(0.2 ** 4 + 0.2 ** 2 / 2)


def test_shape_of_a_symmetric_two_point_sample():
    assert mc.shape([1.0, 3.0] * 10) == (pytest.approx(0.0), pytest.approx(1.0))


def signoff_case(difference):
    ours = spread("!A&!B&!C&D_N", [1.0, 1.1, 0.9, 1.0] * 13)
    skewness, kurtosis = mc.shape(ours.values)
    bound = 1.959964 * math.sqrt(mc.u_variance(ours.u, skewness, kurtosis) * (1 / 52 + 1 / 30))
    return ours, bound


@pytest.mark.parametrize("sign", [1, -1])
def test_signoff_comparison_just_inside_and_just_past_the_bound(sign):
    ours, bound = signoff_case(0)
    assert mc.compare_with_signoff(ours, ours.u - sign * bound * 0.99, 30).passed
    assert not mc.compare_with_signoff(ours, ours.u - sign * bound * 1.01, 30).passed


def test_signoff_comparison_catches_a_factor_of_two():
    ours, _ = signoff_case(0)
    assert not mc.compare_with_signoff(ours, ours.u * 2, 30).passed
    assert not mc.compare_with_signoff(ours, ours.u / 2, 30).passed


def test_expected_threshold_sigma_by_hand():
    parameters = [kit.ProcessParameter("a", 0.0, 1.0, "absolute", ""), kit.ProcessParameter("b", 0.0, 1.0,
                                                                                                "absolute", "")]
    values = {"nominal_vth": 0.5, "p0_high_vth": 0.52, "p0_low_vth": 0.48, "p1_high_vth": 0.49, "p1_low_vth": 0.5}
    # a: slope 0.02, no curve; b: slope -0.005, curve -0.005
    sigma, shares = mc.expected_threshold_sigma(values, parameters)
    assert shares == {"a": pytest.approx(4e-4), "b": pytest.approx(2.5e-5 + 2 * 2.5e-5)}
    assert sigma == pytest.approx(math.sqrt(4e-4 + 7.5e-5))


def thresholds_with_std(std, count=50):
    base = [(-1) ** k * (1 + (k % 5)) for k in range(count)]
    mean = sum(base) / count
    scale = math.sqrt(sum((value - mean) ** 2 for value in base) / (count - 1))
    return [0.7 + std * (value - mean) / scale for value in base]


@pytest.mark.parametrize("end", [0, 1])
def test_threshold_comparison_just_inside_and_just_past_each_end(end):
    bounds = mc.std_ratio_bounds(50)
    inside = bounds[end] * (1.001 if end == 0 else 0.999)
    outside = bounds[end] * (0.999 if end == 0 else 1.001)
    assert mc.compare_threshold(thresholds_with_std(0.02 * inside), 0.02).passed
    assert not mc.compare_threshold(thresholds_with_std(0.02 * outside), 0.02).passed


def test_signoff_row_and_figure():
    assert mc.signoff_row(CASES / "signoff.toml", "leak_u") == (30, 25.0, 1.8)
    assert mc.signoff_figure(CASES / "report.json", "leak_u") == 0.1061


@pytest.mark.parametrize("row, reason", [("leak_mean", "not a sigma/mean row"),
                                         ("leak_sd", r"has 0 \[\[spec\]\] rows")])
def test_signoff_row_of_another_kind_or_missing_refused(row, reason):
    with pytest.raises(MonteCarloError, match=reason):
        mc.signoff_row(CASES / "signoff.toml", row)


@pytest.mark.parametrize("report, reason", [("report_garbled.json", "gives 'n/a'"), ("absent.json", "missing")])
def test_signoff_figure_garbled_or_missing_refused(report, reason):
    with pytest.raises(MonteCarloError, match=reason):
        mc.signoff_figure(CASES / report, "leak_u")


def test_signoff_figure_of_another_row_refused():
    with pytest.raises(MonteCarloError, match="no figure for spec row leak_sd"):
        mc.signoff_figure(CASES / "report.json", "leak_sd")


# RUNS

class FailingRunner:
    def __init__(self, failing):
        from concurrent.futures import ThreadPoolExecutor
        self.failing = failing
        self.executor = ThreadPoolExecutor(1)

    def require(self, deck):
        if f"sample {self.failing} " in deck.label:
            raise SimulationError(f"{deck.label}: the operating point was reached only by the transient-op fallback")
        return {name: 1e-12 for name in deck.expects}


def test_failed_sample_fails_the_run_with_its_number_and_seed():
    setup = make_setup(Corner("tt", 1.8, 25))
    cell = read_facts("sky130_fd_sc_hd__inv_8", setup.grid_source)
    with pytest.raises(MonteCarloError, match=r"sample 2 of seed 5 \(ngspice seed \d+\) failed: .*fallback"):
        mc.run(setup, FailingRunner(2), cell, 3, 5, [25.0], "mismatch")


def test_same_seed_same_figures_bit_for_bit(tmp_path):
    setup = make_setup(Corner("tt", 1.8, 25))
    cell = read_facts("sky130_fd_sc_hd__inv_8", setup.grid_source)
    first = mc.run(setup, Runner(tmp_path / "one", workers=1), cell, 2, 11, [25.0], "both")
    second = mc.run(setup, Runner(tmp_path / "two", workers=1), cell, 2, 11, [25.0], "both")
    assert [spread.values for spread in first.spreads[25.0]] == [spread.values for spread in second.spreads[25.0]]
    assert first.thresholds == second.thresholds
    assert first.spreads[25.0][0].values[0] != first.spreads[25.0][0].values[1]


# COMMAND

@pytest.mark.parametrize("extra, reason", [
    (["--samples", "49"], "49 samples is outside 50 to 200"),
    (["--samples", "201"], "201 samples is outside 50 to 200"),
    (["--temps", "-40.1,25"], "outside"),
    (["--temps", "25;110"], "neither"),
    (["--cell", "sky130_fd_sc_hd__nokit_1"], "not in"),
    (["--variation", "global"], "not one of"),
    (["--signoff-row", "leak_u"], "go together"),
])
def test_command_refuses_in_one_line(tmp_path, capsys, extra, reason):
    arguments = {"--cell": NOR4B, "--samples": "50", "--seed": "1", "--temps": "25,110"}
    for flag, value in zip(extra[::2], extra[1::2]):
        arguments[flag] = value
    argv = ["mc", *[word for pair in arguments.items() for word in pair], "--out", str(tmp_path),
            "--build", str(tmp_path)]
    assert main(argv) == 1
    error = capsys.readouterr().err.strip()
    assert reason in error and len(error.splitlines()) == 1


def test_command_without_the_pdk_refuses_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["mc", "--cell", NOR4B, "--samples", "50", "--seed", "1", "--temps", "25"]) == 1
    error = capsys.readouterr().err.strip()
    assert "no sky130A under PDK_ROOT" in error and len(error.splitlines()) == 1


def test_command_refuses_a_signoff_row_at_a_temperature_it_does_not_run(tmp_path, capsys):
    argv = ["mc", "--cell", NOR4B, "--samples", "50", "--seed", "1", "--temps", "110", "--variation", "mismatch",
            "--signoff-config", str(CASES / "signoff.toml"), "--signoff-row", "leak_u",
            "--signoff-state", "!A&!B&!C&D_N", "--build", str(tmp_path)]
    assert main(argv) == 1
    assert "does not simulate" in capsys.readouterr().err


def test_report_written(tmp_path):
    values = [1.0 + 0.1 * (k % 7) for k in range(50)]
    report = mc.Report("cell", "both", 1, 1.8, [25.0, 110.0], mc.draw_samples([], 50, 1, "mismatch"))
    report.spreads = {25.0: [spread("A", values), spread("B", [value * value for value in values])],
                      110.0: [spread("A", values, 110.0), spread("B", values[::-1], 110.0)]}
    report.thresholds = {25.0: values, 110.0: values}
    summary, samples = mc.write_csv(report, tmp_path)
    rows = summary.read_text().splitlines()
    assert rows[0].startswith("state,temp_c,samples,mean_w,std_w,u,u_low,u_high")
    assert len(rows) == 5 and len(samples.read_text().splitlines()) == 1 + 4 * 50 + 2 * 50
    assert mc.plot(report, tmp_path).is_file()
    assert json.dumps(mc.table_lines(report))
