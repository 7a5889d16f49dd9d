from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from knit_corners import kit
from knit_corners.setup import CharacterisationError, _index_capacitance, make_setup
from knit_corners.cli import main
from knit_corners.corner import Corner, CornerError, parse_corner, parse_corner_name
from knit_corners.liberty.header import HeaderError, parse_header, rewrite_header, thresholds, units
from knit_corners.spice import Deck, Runner, SimulationError

CASES = Path(__file__).parent / "cases"
SG13G2_HEADER = (CASES / "header_sg13g2.lib").read_text()


# THE KITS

def test_both_kits_and_their_facts():
    assert set(kit.KITS) == {"sky130hd", "ihp-sg13g2"}
    assert kit.get("sky130hd").buffer == "sky130_fd_sc_hd__buf_1"
    assert kit.get("sky130hd").nand2 == "sky130_fd_sc_hd__nand2_1"
    sg13g2 = kit.get("ihp-sg13g2")
    assert (sg13g2.buffer, sg13g2.nand2) == ("sg13g2_buf_1", "sg13g2_nand2_1")
    assert sg13g2.supply_nodes("vdd") == ["VDD"] and sg13g2.supply_nodes(0) == ["VSS"]
    assert kit.get("sky130hd").supply_nodes("vdd") == ["VPWR", "VPB"]
    assert sg13g2.section("ss") == "mos_ss"
    with pytest.raises(kit.KitError, match="no model section"):
        sg13g2.section("sf")


def test_an_unknown_kit_fails_with_the_list():
    with pytest.raises(kit.KitError, match="'nokit' is not one of sky130hd, ihp-sg13g2"):
        kit.get("nokit")
    with pytest.raises(CornerError, match="kit 'nokit' is not one of sky130hd, ihp-sg13g2"):
        Corner("tt", 1.2, 25, "nokit")


def test_an_unknown_kit_on_the_command_line_fails(capsys):
    assert main(["gaps", "--kit", "nokit"]) == 1
    assert "kit 'nokit' is not one of sky130hd, ihp-sg13g2" in capsys.readouterr().err


# CORNER NAMES

@pytest.mark.parametrize("text, kit_name, name", [
    ("tt:1.20V:25C", "ihp-sg13g2", "typ_1p20V_25C"),
    ("tt:1.08V:-40C", "ihp-sg13g2", "typ_1p08V_m40C"),
    ("tt:1.20V:125C", "ihp-sg13g2", "typ_1p20V_125C"),
    ("ss:1.08V:125C", "ihp-sg13g2", "slow_1p08V_125C"),
    ("ff:1.65V:-40C", "ihp-sg13g2", "fast_1p65V_m40C"),
    ("tt:1.325V:25C", "ihp-sg13g2", "typ_1p325V_25C"),
    ("tt:1.40V:-40C", "sky130hd", "tt_n40C_1v40"),
    ("ss:1.60V:100C", "sky130hd", "ss_100C_1v60"),
])
def test_corner_names_both_ways(text, kit_name, name):
    corner = parse_corner(text, kit_name)
    assert corner.name == name
    assert parse_corner_name(name) == corner
    assert kit.get(kit_name).parse_corner_name(name) == corner


@pytest.mark.parametrize("name", ["typ_1p2V_25C", "typ_1v20_25C", "tt_1p20V_25C", "typ_1p20V_-40C", "typ_1p20V_25",
                                  "nokit_1p20V_25C", "tt_025C_1p80", ""])
def test_garbled_corner_names_fail(name):
    with pytest.raises(CornerError):
        parse_corner_name(name)


def test_a_name_in_the_other_kits_style_fails_there():
    with pytest.raises(CornerError, match="typ_1p08V_m40C"):
        kit.get("ihp-sg13g2").parse_corner_name("tt_025C_1v80")
    with pytest.raises(CornerError, match="tt_n40C_1v20"):
        kit.get("sky130hd").parse_corner_name("typ_1p20V_25C")


def test_a_process_without_models_on_the_kit_fails():
    with pytest.raises(CornerError, match="no model section"):
        parse_corner("sf:1.20V:25C", "ihp-sg13g2")


# MODELS AND RUN FOLDERS

def test_model_lines_of_each_kit():
    sg13g2 = kit.get("ihp-sg13g2")
    (line,) = sg13g2.model_lines("ff")
    assert line.startswith('.lib "') and line.endswith('cornerMOSlv.lib" mos_ff')
    files = sg13g2.model_files("tt")
    assert [path.name for path in files] == ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib",
                                             "psp103.osdi", "psp103_nqs.osdi"]
    lines = kit.get("sky130hd").model_lines("tt")
    assert ".param MC_MM_SWITCH=0" in lines
    assert any(line.endswith('combined/continuous/parameters_fet_tt.spice"') for line in lines)


def test_run_folders_load_the_kits_osdi(tmp_path):
    runner = Runner(tmp_path / "sg13g2", workers=2, kit_name="ihp-sg13g2")
    for folder in sorted((tmp_path / "sg13g2" / "run").iterdir()):
        lines = (folder / ".spiceinit").read_text().splitlines()
        osdi = [line for line in lines if line.startswith("osdi ")]
        assert [Path(line.split("'")[1]).name for line in osdi] == ["psp103.osdi", "psp103_nqs.osdi"]
        assert "set num_threads=1" in lines
    plain = Runner(tmp_path / "sky130", workers=1)
    (folder,) = (tmp_path / "sky130" / "run").iterdir()
    assert "osdi" not in (folder / ".spiceinit").read_text()
    # the cache key follows the .spiceinit, so one deck under two kits has two keys
    deck = Deck("* deck\n", [], "deck")
    assert runner.key(deck) != plain.key(deck)


def test_a_runner_refuses_a_deck_whose_models_it_does_not_load(tmp_path):
    runner = Runner(tmp_path / "sky130", workers=1)
    deck = Deck("* deck\n", kit.get("ihp-sg13g2").model_files("tt"), "sg13g2 deck")
    with pytest.raises(SimulationError, match="psp103.osdi, which this runner's .spiceinit does not load"):
        runner.run(deck)


def test_an_sg13g2_runner_refuses_a_sky130_deck(tmp_path):
    runner = Runner(tmp_path / "sg13g2", workers=1, kit_name="ihp-sg13g2")
    deck = Deck("* deck\n", kit.get("sky130hd").model_files("tt"), "sky130 deck")
    with pytest.raises(SimulationError, match=r"^sky130 deck: the deck reads .*parameters_fet_tt.spice of sky130hd, "
                                              r"and this runner serves ihp-sg13g2"):
        runner.run(deck)
    assert runner.stats["processes"] == 0


# THE SG13G2 HEADER

def test_sg13g2_header_with_its_leading_comment_is_read():
    library = parse_header(SG13G2_HEADER)
    assert thresholds(library)["slew_upper_threshold_pct_rise"] == 80
    assert units(library) == {"time": 1e-9, "power": 1e-12, "capacitance": 1e-12}


def test_sg13g2_header_rewritten_for_a_new_corner():
    corner = parse_corner("tt:1.08V:-40C", "ihp-sg13g2")
    text = rewrite_header(SG13G2_HEADER, corner, [0.0186, 2.5074], 1 / 0.6)
    assert 'library ("sg13g2_stdcell_typ_1p08V_m40C")' in text
    assert 'default_operating_conditions : "typ_1p08V_m40C";' in text
    assert "wire_load" not in text[text.index("library ("):]
    assert text.lstrip().startswith("/*")
    conditions = parse_header(text[text.index("library ("):]).get_groups("operating_conditions")[0]
    assert (float(conditions["voltage"]), float(conditions["temperature"])) == (1.08, -40)


def test_a_voltage_map_where_the_kit_has_none_fails():
    text = SG13G2_HEADER.replace("  delay_model", '  voltage_map ("VDD", 1.2);\n  delay_model')
    with pytest.raises(HeaderError, match="voltage_map"):
        rewrite_header(text, parse_corner("tt:1.08V:-40C", "ihp-sg13g2"), [0.0186, 2.5074], 1 / 0.6)


# THE THREE-STATE INDEX PER EDGE (design review R70)

def z_pin(cell):
    library = parse_liberty((CASES / "three_state_edges.lib").read_text())
    group = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell)
    return next(pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == "Z")


def test_each_edge_less_its_own_capacitance_gives_one_bare_index():
    found = _index_capacitance("nokit_ebufn_edges", "Z", z_pin("nokit_ebufn_edges"), "case")
    assert found == pytest.approx(0.0044993, rel=1e-12)
    # the bare first load from the rise index: 0.001, where the mean capacitance would leave -0.45 fF
    assert 0.0054993 - found == pytest.approx(0.001, rel=1e-9)
    assert 0.0054993 - 0.0059515 < 0


def test_edges_that_come_to_two_bare_indexes_fail():
    with pytest.raises(CharacterisationError, match="no one bare load index"):
        _index_capacitance("nokit_ebufn_apart", "Z", z_pin("nokit_ebufn_apart"), "case")


# DEVICES WITHOUT THEIR SERIES RESISTANCE (design review K3)

SERIES = (".subckt nokit_cell A VGND VNB VPB VPWR Y\n"
          "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 nrd=0.5 w=0.65 l=0.15\n"
          "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1\n+ l=0.15 NRS=0.3\n"
          "C0 Y VGND 0.1f\n"
          ".ends\n")


def test_series_resistance_set_to_zero_on_every_transistor():
    text = kit.SKY130HD.without_series_resistance(SERIES)
    lines = text.splitlines()
    assert lines[1] == "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 w=0.65 l=0.15 nrd=0 nrs=0"
    # a continuation joined, and the kit's own value, in either case, replaced
    assert lines[2] == "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nrd=0 nrs=0"
    assert lines[0] == SERIES.splitlines()[0] and lines[3] == "C0 Y VGND 0.1f" and lines[4] == ".ends"


def test_series_resistance_on_a_subcircuit_without_transistors_fails():
    with pytest.raises(kit.KitError, match="no transistor of sky130hd"):
        kit.SKY130HD.without_series_resistance(".subckt nokit_cap A B\nC0 A B 1f\n.ends\n")


def test_series_resistance_on_a_kit_whose_devices_take_none_fails():
    with pytest.raises(kit.KitError, match="the transistors of ihp-sg13g2 take no series resistance parameter"):
        kit.SG13G2.without_series_resistance(SERIES)


# THE GRID SOURCE AND HEADER OF SS AND FF CORNERS

@pytest.mark.parametrize("text, grid, header", [
    ("ss:1.20V:-40C", "ss_n40C_1v28", "ss_n40C_1v28"),      # not shipped: the nearest ss file
    ("ff:1.80V:125C", "ff_n40C_1v76", "ff_n40C_1v76"),      # not shipped: nearest in voltage, not tt's 1.80 V
    ("ss:1.60V:100C", "ss_100C_1v60", "ss_100C_1v60"),      # shipped: its own file
    ("ff:1.95V:-40C", "ff_n40C_1v95", "ff_n40C_1v95"),
    ("tt:1.20V:-40C", "ss_n40C_1v28", "tt_025C_1v80")])     # tt: the grid from the nearest of any process
def test_grid_source_and_header_of_the_same_process(text, grid, header):
    setup = make_setup(parse_corner(text))
    assert setup.grid_source.name == f"sky130_fd_sc_hd__{grid}.lib"
    assert setup.header_source.name == f"sky130_fd_sc_hd__{header}.lib"


def test_a_process_that_no_kit_has_fails():
    with pytest.raises(CornerError, match="process 'xx' is not one of tt, ss, ff, sf, fs"):
        parse_corner("xx:1.20V:-40C")
    made_up = SimpleNamespace(process="xx", vdd=1.2, temp=-40.0)
    with pytest.raises(kit.KitError, match="no shipped corner of process xx"):
        kit.nearest_shipped(made_up, kit.SKY130HD.shipped_libraries(), same_process=True)
