from pathlib import Path
from types import SimpleNamespace

import pytest

from knit_corners import grid
from knit_corners.cells import SideState
from knit_corners.checks import paths
from knit_corners.checks.paths import Chain, PathError, Stage

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "paths"
SCRIPT = ROOT / "sta" / "path.tcl"

# the case library's two cells, as the chain writers read a cell
FACTS = {"case_inv": SimpleNamespace(inputs=["A"], outputs={"Y": "(!A)"}),
         "case_nand2": SimpleNamespace(inputs=["A", "B"], outputs={"Y": "(!(A&B))"})}


def case_chain():
    # slews and loads that fall between grid points in both axes, the last stage in the last interval of each
    return Chain("case_chain", 0.3, 0.03, [
        Stage("case_inv", "A", "Y", 0.002), Stage("case_nand2", "A", "Y", 0.004),
        Stage("case_inv", "A", "Y", 0.03), Stage("case_inv", "A", "Y")])


# BOUND

@pytest.mark.parametrize("error, passed", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_path_bound_both_directions(error, passed):
    assert paths.judge(error) is passed


def test_error_sign_follows_opensta():
    assert paths.error_percent(110.0, 100.0) == pytest.approx(10.0)
    assert paths.error_percent(90.0, 100.0) == pytest.approx(-10.0)
    with pytest.raises(PathError):
        paths.error_percent(1.0, 0.0)


# STATES

def test_slowest_state_in_both_orders():
    fast, slow = SideState({"B": 0}, True), SideState({"B": 1}, True)
    assert paths.pick_state([fast, slow], [0.1, 0.2]) == {"B": 1}
    assert paths.pick_state([slow, fast], [0.2, 0.1]) == {"B": 1}
    with pytest.raises(PathError):
        paths.pick_state([fast, slow], [0.1])


# CHAINS

def test_committed_chains():
    chains = paths.read_chains(ROOT / "tests" / "cases" / "paths.toml")
    through = {(stage.cell.split("__")[1], stage.pin, stage.output, stage.sense)
               for chain in chains for stage in chain.stages}
    for wanted in [("fa_1", "A", "SUM", "positive_unate"), ("fa_1", "CIN", "SUM", "negative_unate"),
                   ("mux2i_1", "S", "Y", "positive_unate"), ("mux2i_1", "S", "Y", "negative_unate"),
                   ("fa_1", "CIN", "COUT", None), ("nor4b_2", "D_N", "Y", None)]:
        assert wanted in through
    assert any(chain.stages[-1].cell.endswith("ebufn_2") and chain.stages[-1].output == "Z" for chain in chains)
    for chain in chains:
        assert 4 <= len(chain.stages) <= 6
    cells = {stage.cell for chain in chains for stage in chain.stages}
    assert {"sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1"} <= cells


CHAIN = ('[[chain]]\nname = "c"\ntransition = 0.1\nload = 0.01\nstages = [\n'
         '{cell = "case_inv", pin = "A", output = "Y", net = 0.002},\n'
         '{cell = "case_inv", pin = "A", output = "Y", net = 0.002},\n'
         '{cell = "case_inv", pin = "A", output = "Y", net = 0.002},\n'
         '{cell = "case_inv", pin = "A", output = "Y"},\n]\n')


@pytest.mark.parametrize("text", [
    "",                                                             # no chain
    CHAIN.replace('{cell = "case_inv", pin = "A", output = "Y"},\n', ""),        # three stages
    CHAIN.replace("net = 0.002},\n{cell", "net = -0.002},\n{cell", 1),          # negative capacitance
    CHAIN.replace('output = "Y"},\n]', 'output = "Y", net = 0.001},\n]'),        # a net on the last stage
    CHAIN.replace('name = "c"', 'name = "c d"'),
    CHAIN.replace("load = 0.01", "load = 0.01\nlength = 3"),
    CHAIN.replace('pin = "A", output = "Y"},\n]', 'pin = "A", output = "Y", sense = "non_unate"},\n]'),
    CHAIN + CHAIN,                                                  # a name twice
    "[[chain]\nname =",                                             # not TOML
])
def test_garbled_chains_fail(tmp_path, text):
    (tmp_path / "chains.toml").write_text(text)
    with pytest.raises(PathError):
        paths.read_chains(tmp_path / "chains.toml")


def test_missing_chains_fail(tmp_path):
    with pytest.raises(PathError):
        paths.read_chains(tmp_path / "none.toml")


def test_chain_netlist_and_parasitics():
    chain = case_chain()
    text = paths.verilog(chain, FACTS)
    assert "module case_chain (in, out, s2_B);" in text
    assert "case_nand2 s2 (.A(n1), .B(s2_B), .Y(n2));" in text
    assert "case_inv s4 (.A(n3), .Y(out));" in text
    parasitics = paths.spef(chain, {"capacitance_name": "PF"})
    assert "*D_NET n2 0.004\n*CONN\n*I s2:Y O\n*I s3:A I\n*CAP\n1 s2:Y 0.004\n*RES\n1 s2:Y s3:A 0\n*END" in parasitics
    assert "*D_NET out" not in parasitics


# OPENSTA REPORTS

REPORT = """Startpoint: in (input port clocked by virtual)
Endpoint: out (output port clocked by virtual)

          Cap          Slew         Delay          Time   Description
-----------------------------------------------------------------------------------------------
                 0.00000000    0.00000000    0.00000000   clock virtual (rise edge)
                               0.00000000    0.00000000   clock network delay (ideal)
                               0.00000000    0.00000000 ^ input external delay
   0.00400000    0.10000000    0.00000000    0.00000000 ^ in (in)
                 0.10000000    0.00000000    0.00000000 ^ s1/A (case_inv)
   0.00600000    0.05000000    0.04000000    0.04000000 v s1/Y (case_inv)
                 0.05000000    0.00000000    0.04000000 v s2/A (case_inv)
   0.01000000    0.07000000    0.06000000    0.10000000 ^ s2/Y (case_inv)
                 0.07000000    0.00000000    0.10000000 ^ out (out)
                                             0.10000000   data arrival time
"""
TWO = Chain("two", 0.1, 0.01, [Stage("case_inv", "A", "Y", 0.002), Stage("case_inv", "A", "Y")])


def test_report_read():
    pins = paths.sta_report(REPORT, TWO, ["rise", "fall", "rise"])
    stages, path = paths.stage_points(pins, TWO)
    assert path == pytest.approx(0.1)
    assert stages[1] == pytest.approx({"slew": 0.05, "load": 0.01, "delay": 0.06, "transition": 0.07})


@pytest.mark.parametrize("report", [
    REPORT.replace("   0.00600000    0.05000000", "   0.0060000x    0.05000000"),    # an unread line
    REPORT.replace("data arrival time", "arrival"),                                  # no section end
    REPORT.replace("-" * 95, ""),                                                    # no header rule
    "Warning: case.lib line 3, unknown attribute.\n" + REPORT,
    "No paths found.\n",
    REPORT.replace("s2/A (case_inv)", "s3/A (case_inv)"),                            # not the chain
    REPORT.replace("^ s2/Y", "v s2/Y"),                                              # the wrong edge
    "",
])
def test_garbled_report_fails(report):
    with pytest.raises(PathError):
        paths.sta_report(report, TWO, ["rise", "fall", "rise"])


# OPENSTA ON THE CASE LIBRARY

def _values(tmp_path, chain, **changes):
    values = {"LIBERTY": CASES / "case.lib", "NETLIST": tmp_path / "chain.v", "TOP": chain.name,
              "SPEF": tmp_path / "chain.spef", "SDF_IN": "", "SDF_OUT": "", "CASES": "s2_B 1", "DISABLE": "s2 B Y",
              "TRANSITION": chain.transition, "LOAD": chain.load, "FROM_EDGE": "rise", "TO_EDGE": "rise",
              "STEP": "timed"}
    values.update(changes)
    return values


def _write_chain(tmp_path, chain):
    (tmp_path / "chain.v").write_text(paths.verilog(chain, FACTS))
    (tmp_path / "chain.spef").write_text(paths.spef(chain, {"capacitance_name": "PF"}))


def test_opensta_stage_is_our_lookup(tmp_path):
    chain = case_chain()
    _write_chain(tmp_path, chain)
    edges = ["rise", "fall", "rise", "fall", "rise"]
    output = paths.run_sta(SCRIPT, tmp_path / "run", _values(tmp_path, chain))
    stages, _ = paths.stage_points(paths.sta_report(output, chain, edges), chain)
    library = paths.read_liberty(CASES / "case.lib", PathError)
    for number, (stage, point) in enumerate(zip(chain.stages, stages), 1):
        edge = edges[number]
        tables = paths.library_tables(library, stage.cell, stage.pin, stage.output, None, edge)
        own = paths.own_lookup(tables, edge, point["slew"], point["load"])
        point["lookup"] = {"delay": own[f"cell_{edge}"], "transition": own[f"{edge}_transition"]}
        paths.check_lookup(point, f"stage {number}")
        paths.check_load(point, paths.expected_load(library, chain, number, edge), f"stage {number}")
        assert point["transition"] == pytest.approx(point["lookup"]["transition"], rel=1e-3)
    # the last stage lies in the last interval of both axes, and off the grid in both
    last = stages[-1]
    slews, loads, _ = tables[f"cell_{edges[-1]}"]
    assert slews[-2] < last["slew"] < slews[-1] and loads[-2] < last["load"] < loads[-1]
    # swapped axes or a capacitance unit slip would not pass
    swapped = grid.bilinear(loads, slews, list(map(list, zip(*tables[f"cell_{edges[-1]}"][2]))),
                            last["slew"], last["load"])
    slipped = grid.bilinear(*tables[f"cell_{edges[-1]}"], last["slew"], last["load"] * 1000)
    for wrong in (swapped, slipped):
        with pytest.raises(PathError):
            paths.check_lookup({**last, "lookup": {"delay": wrong}}, "wrong")
    # a net whose stated capacitance OpenSTA left out
    with pytest.raises(PathError):
        paths.check_load({**stages[0], "load": stages[0]["load"] - chain.stages[0].net}, stages[0]["load"], "lost")


def test_sdf_read_back(tmp_path):
    chain = case_chain()
    _write_chain(tmp_path, chain)
    edges = ["rise", "fall", "rise", "fall", "rise"]
    sdf = tmp_path / "chain.sdf"
    written = paths.sta_report(paths.run_sta(SCRIPT, tmp_path / "a", _values(tmp_path, chain, SDF_OUT=sdf)),
                               chain, edges)
    read = paths.sta_report(paths.run_sta(SCRIPT, tmp_path / "b", _values(tmp_path, chain, SDF_IN=sdf, STEP="sdf")),
                            chain, edges)
    assert abs(read[-1]["arrival"] - written[-1]["arrival"]) * 1000 <= paths.SDF_PS
    sdf.write_text(sdf.read_text().replace("(IOPATH", "(IOPATHX", 1))
    with pytest.raises(PathError):
        paths.sta_report(paths.run_sta(SCRIPT, tmp_path / "c", _values(tmp_path, chain, SDF_IN=sdf, STEP="sdf")),
                         chain, edges)
    with pytest.raises(PathError):
        paths.sta_report(paths.run_sta(SCRIPT, tmp_path / "d", _values(tmp_path, chain, SDF_IN=tmp_path / "none.sdf",
                                                                         STEP="sdf")), chain, edges)


@pytest.mark.parametrize("change", ["garbled", "missing"])
def test_bad_parasitics_fail(tmp_path, change):
    chain = case_chain()
    _write_chain(tmp_path, chain)
    if change == "garbled":
        (tmp_path / "chain.spef").write_text(paths.spef(chain, {"capacitance_name": "PF"}).replace("*I s2:Y O",
                                                                                                     "*I s9:Y O"))
    else:
        (tmp_path / "chain.spef").unlink()
    with pytest.raises(PathError):
        paths.sta_report(paths.run_sta(SCRIPT, tmp_path / "run", _values(tmp_path, chain)), chain,
                         ["rise", "fall", "rise", "fall", "rise"])


@pytest.mark.parametrize("text", [None, "library (case) {\n  cell (case_inv) {\n"])
def test_bad_library_fails(tmp_path, text):
    chain = case_chain()
    _write_chain(tmp_path, chain)
    library = tmp_path / "case.lib"
    if text is not None:
        library.write_text(text)
    with pytest.raises(PathError):
        paths.read_liberty(library, PathError)
    with pytest.raises(PathError):
        paths.sta_report(paths.run_sta(SCRIPT, tmp_path / "run", _values(tmp_path, chain, LIBERTY=library)), chain,
                         ["rise", "fall", "rise", "fall", "rise"])


# NGSPICE RESULTS

def _setup():
    thresholds = {"slew_derate_from_library": 1.0}
    return SimpleNamespace(units={"time": 1e-9}, thresholds=thresholds, vdd=1.8)


VALUES = {"a_t0": 1e-11, "a_w0": 5e-11, "a_e0": 1.8, "a_t1": 6e-11, "a_w1": 4e-11, "a_e1": 0.0,
          "a_t2": 1.4e-10, "a_w2": 6e-11, "a_e2": 1.8}


def test_chain_run_read():
    found = paths.read_chain_run(_setup(), TWO, ["rise", "fall", "rise"], VALUES, "a")
    assert found["path"] == pytest.approx(0.13)
    assert found["stages"][0] == pytest.approx({"delay": 0.05, "transition": 0.04})


@pytest.mark.parametrize("change", [{"a_t2": None}, {"a_w1": None}, {"a_e2": 1.0}, {"a_e1": None}])
def test_chain_run_missing_or_unsettled(change):
    values = {name: value for name, value in {**VALUES, **change}.items() if value is not None}
    assert paths.read_chain_run(_setup(), TWO, ["rise", "fall", "rise"], values, "a") is None


def test_chain_run_that_never_settles_fails(monkeypatch):
    deck = SimpleNamespace(label="two at tt_025C_1v80, input rise")
    runner = SimpleNamespace(run_many=lambda decks: [SimpleNamespace(values={}, key="k", output="")] * len(decks),
                             keep=lambda key, deck, output: "build/failed/k.sp")
    monkeypatch.setattr(paths, "chain_deck", lambda *args: (deck, None))
    path = {"chain": TWO, "arcs": [], "ties": [{}, {}], "edge": "rise", "edges": ["rise", "fall", "rise"],
            "timed": {"path": 0.1, "stages": []}}
    with pytest.raises(PathError, match="did not cross or settle"):
        paths.simulate_chains(runner, SimpleNamespace(setup=_setup(), facts={}), [path])


# GATE

@pytest.mark.parametrize("error, sdf_ps, passed", [(9.99, 0.0, True), (-10.01, 0.0, False), (1.0, 0.11, False)])
def test_gate_over_paths(tmp_path, monkeypatch, error, sdf_ps, passed):
    entry = {"configuration": "sky130hd", "corner": "tt_025C_1v80", "chain": "c", "edge": "rise",
             "error_percent": error, "passed": paths.judge(error), "sdf_apart_ps": sdf_ps,
             "sdf_passed": sdf_ps <= paths.SDF_PS}
    good = {**entry, "error_percent": 0.5, "passed": True, "sdf_apart_ps": 0.0, "sdf_passed": True}
    monkeypatch.setattr(paths, "read_chains", lambda path: [])
    monkeypatch.setattr(paths, "targets", lambda configurations, only: [SimpleNamespace(configuration="sky130hd",
                                                                                        corner="tt_025C_1v80")])
    monkeypatch.setattr(paths, "timed_chains", lambda target, chains, log: ([], []))
    monkeypatch.setattr(paths, "check_target", lambda *args: [good, entry])
    record = tmp_path / "check.json"
    assert paths.run(None, ["signoff/sky130hd.toml"], "chains.toml", SCRIPT, tmp_path, record, log=lambda line: None) \
        is passed
    assert paths.json.loads(record.read_text())["passed"] is passed


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_farthest_path_in_both_orders(tmp_path, monkeypatch, order):
    base = {"configuration": "sky130hd", "corner": "tt_025C_1v80", "edge": "rise", "passed": True,
            "sdf_apart_ps": 0.0, "sdf_passed": True}
    found = [{**base, "chain": "near", "error_percent": 3.0}, {**base, "chain": "far", "error_percent": -4.0}]
    monkeypatch.setattr(paths, "read_chains", lambda path: [])
    monkeypatch.setattr(paths, "targets", lambda configurations, only: [None])
    monkeypatch.setattr(paths, "timed_chains", lambda target, chains, log: ([], []))
    monkeypatch.setattr(paths, "check_target", lambda *args: found[::order])
    lines = []
    paths.run(None, ["signoff/sky130hd.toml"], "chains.toml", SCRIPT, tmp_path, tmp_path / "check.json",
              log=lines.append)
    assert "worst tt_025C_1v80 far input rise -4.00%" in lines[-1]


# CHAINS A LIBRARY HOLDS

def test_only_chains_whose_cells_the_library_holds_are_timed():
    chains = paths.read_chains(ROOT / "tests" / "cases" / "paths.toml")
    prefix = "sky130_fd_sc_hd__"
    held = tuple(prefix + name for name in ("mux2i_1", "nor4b_2", "ebufn_2", "inv_8", "buf_1", "nand2_1"))
    target = paths.Target("sky130hd_extracted", "tt_025C_1v80", Path("lib"), cells=held)
    said = []
    timed, skipped = paths.timed_chains(target, chains, said.append)
    assert [chain.name for chain in timed] == ["select_positive", "select_negative", "nor_inverted_input"]
    assert set(skipped) == {chain.name for chain in chains} - {chain.name for chain in timed} and len(skipped) == 4
    assert len(said) == 4 and any("carry: not timed" in line and "fa_1" in line and "a221oi_1" in line
                                  for line in said)
    with pytest.raises(PathError, match="holds the cells of none of the chains"):
        paths.timed_chains(paths.Target("small", "tt_025C_1v80", Path("lib"), cells=(prefix + "inv_8",)), chains,
                           said.append)


def test_a_target_holds_the_cells_of_its_library(tmp_path, monkeypatch):
    # the configuration lists two cells, while its library holds ebufn_2 alone
    from test_standin import write_library

    monkeypatch.chdir(tmp_path)
    (tmp_path / "lib").mkdir()
    write_library(tmp_path / "lib" / "corner.lib")
    (tmp_path / "limits.toml").write_text('kind = "models"\nkit = "sky130hd"\n')
    (tmp_path / "sky130hd.toml").write_text(
        'include = "limits.toml"\n[library]\ncells = ["sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_8"]\n'
        '[[corner]]\nname = "tt_025C_1v80"\nlib = ["lib/corner.lib"]\n')
    (target,) = paths.targets(["sky130hd.toml"])
    assert target.cells == ("sky130_fd_sc_hd__ebufn_2",) and target.library is not None
