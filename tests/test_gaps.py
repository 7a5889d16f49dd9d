import shutil
from pathlib import Path

import pytest

from knit_corners import gaps
from knit_corners.cli import main
from knit_corners.corner import CornerError, parse_supplies, parse_temperatures
from knit_corners.gaps import GapsError

CASES = Path(__file__).parent / "cases"
TREE = CASES / "gaps"
HD = TREE / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def copy_tree(tmp_path):
    root = tmp_path / "sky130A"
    shutil.copytree(TREE, root)
    return root


def headers_of(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return gaps.read_header(path, "sky130_fd_sc_hd")


# READING HEADERS

def test_two_hd_corners_and_an_io_header_with_two_supplies():
    found = gaps.shipped_headers(TREE)
    assert list(found) == ["nokit_io", "sky130_fd_sc_hd"]
    hd = {(header.process, header.vdd, header.temp) for header in found["sky130_fd_sc_hd"]}
    assert hd == {("tt", 1.8, 25.0), ("ss", 1.4, -40.0)}
    (io,) = found["nokit_io"]
    # the operating_conditions in use give the corner; the stale nom_voltage is named
    assert (io.process, io.vdd, io.temp, io.conditions) == ("ff_ss", 1.95, 100.0, "ff_ss_1.95_5.50_100")
    assert io.differs == ("nom_voltage 1.8",)


def test_broken_header_fails_with_its_file_and_line():
    with pytest.raises(GapsError, match=r"gaps_broken/.*sky130_fd_sc_hd__tt_025C_1v80.lib: a group opened at line "
                                        r"6 is not closed"):
        gaps.shipped_headers(CASES / "gaps_broken")


def test_garbled_line_fails_with_its_line(tmp_path):
    path = copy_tree(tmp_path) / HD.relative_to(TREE)
    with pytest.raises(GapsError, match=r"cannot parse the header at line 5: '\?\? delay_model"):
        headers_of(path, 'delay_model : "table_lookup";', '?? delay_model : "table_lookup";')


@pytest.mark.parametrize("old, new, message", [
    ('    nom_voltage : 1.8000000000;\n', "", "the library has no nom_voltage"),
    ("        voltage : 1.8000000000;", "        voltage : high;", "operating_conditions tt_025C_1v80 gives voltage as 'high'"),
    ('operating_conditions ("tt_025C_1v80")', 'operating_conditions_x ("tt_025C_1v80")',
     "no operating_conditions group"),
    ('default_operating_conditions : "tt_025C_1v80";', 'default_operating_conditions : "tt_100C_1v80";',
     "names no operating_conditions group"),
    ('library ("sky130_fd_sc_hd__tt_025C_1v80") {', 'libraries {', "no library group"),
])
def test_faulty_header_fails(tmp_path, old, new, message):
    path = copy_tree(tmp_path) / HD.relative_to(TREE)
    with pytest.raises(GapsError, match=message):
        headers_of(path, old, new)


def test_two_conditions_and_no_default_fail(tmp_path):
    path = copy_tree(tmp_path) / HD.relative_to(TREE)
    text = path.read_text().replace('    default_operating_conditions : "tt_025C_1v80";\n', "")
    text = text.replace("    lu_table_template", '    operating_conditions ("other") {\n        voltage : 1.6;\n'
                                                  '        temperature : 25;\n    }\n    lu_table_template', 1)
    path.write_text(text)
    with pytest.raises(GapsError, match="2 operating_conditions groups and no default_operating_conditions"):
        gaps.read_header(path, "sky130_fd_sc_hd")


def test_library_folder_with_no_liberty_fails(tmp_path):
    root = copy_tree(tmp_path)
    (root / "libs.ref" / "nokit_empty" / "lib").mkdir(parents=True)
    with pytest.raises(GapsError, match="nokit_empty/lib holds no Liberty file"):
        gaps.shipped_headers(root)


def test_tree_with_no_library_folder_fails(tmp_path):
    with pytest.raises(GapsError, match="no libs.ref/\\*/lib folder"):
        gaps.shipped_headers(tmp_path)


def test_process_from_the_file_name():
    assert gaps.file_process("sky130_fd_sc_hd__tt_025C_1v80.lib") == "tt"
    assert gaps.file_process("nokit_io__pad_ff_ss_100C_1v95_5v50.lib") == "ff_ss"
    assert gaps.file_process("sram_1rw1r_32_256_8_sky130_TT_1p8V_25C.lib") == "tt"
    with pytest.raises(GapsError, match="names no process"):
        gaps.file_process("nokit_pad_025C_1v80.lib")


# MISSING POINTS

def test_missing_points_of_a_grid_with_one_shipped_point():
    found = gaps.shipped_headers(TREE)
    missing = gaps.missing_points(found["sky130_fd_sc_hd"], "tt", [1.6, 1.8], [25.0, 125.0])
    assert [corner.name for corner in missing] == ["tt_025C_1v60", "tt_125C_1v60", "tt_125C_1v80"]


def test_missing_points_of_a_grid_with_none_shipped():
    found = gaps.shipped_headers(TREE)
    missing = gaps.missing_points(found["sky130_fd_sc_hd"], "tt", [1.2, 1.4], [-40.0])
    assert [corner.name for corner in missing] == ["tt_n40C_1v20", "tt_n40C_1v40"]
    # ss_n40C_1v40 is shipped, but not of the asked process
    assert gaps.missing_points(found["sky130_fd_sc_hd"], "ss", [1.4], [-40.0]) == []


def test_command_prints_the_shipped_corners_then_the_missing_points(capsys):
    assert main(["gaps", "--root", str(TREE), "--vdd", "1.4,1.8", "--temps", "-40,25"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1:3] == ["nokit_io: 1 files",
                        "  ff_ss   1.95 V  100.0 C  nokit_io__pad_ff_ss_100C_1v95_5v50.lib  (nom_voltage 1.8)"]
    assert out[-4:] == ["sky130_fd_sc_hd ships 1 of the 4 points of the tt grid (1.4, 1.8 V by -40, 25 C); it lacks 3:",
                        "  tt_n40C_1v40  tt:1.40V:-40C", "  tt_025C_1v40  tt:1.40V:25C",
                        "  tt_n40C_1v80  tt:1.80V:-40C"]


def test_command_of_a_library_with_no_folder_fails(capsys):
    assert main(["gaps", "--root", str(TREE), "--library", "nokit"]) == 1
    assert "no Liberty folder for library nokit" in capsys.readouterr().err


def test_command_of_a_broken_header_fails_in_one_line(capsys):
    assert main(["gaps", "--root", str(CASES / "gaps_broken")]) == 1
    err = capsys.readouterr().err
    assert err.startswith("knit-corners: error: ") and "sky130_fd_sc_hd__tt_025C_1v80.lib" in err
    assert err.count("\n") == 1


# GRID LISTS

def test_grid_lists_accepted():
    assert parse_supplies("1.2,1.4") == [1.2, 1.4]
    assert parse_temperatures("-40,125") == [-40.0, 125.0]


@pytest.mark.parametrize("words", [["--temps", "-40.1"], ["--vdd", "0.99"], ["--vdd", "1.96"], ["--temps", "125.1"],
                                   ["--vdd", "1.2,,1.4"], ["--vdd", "1.4,1.2"], ["--temps", "-40;25"],
                                   ["--process", "nokit"]])
def test_grid_lists_refused(words, capsys):
    assert main(["gaps", "--root", str(TREE), *words]) == 1
    assert capsys.readouterr().err.startswith("knit-corners: error: ")


def test_supply_list_garbled_is_refused():
    with pytest.raises(CornerError, match="not a list of volts"):
        parse_supplies("1.2,x")


def test_the_kit_on_this_machine(capsys):
    # every header under $PDK_ROOT/sky130A/libs.ref reads: IO cells with two and three supplies,
    # headers cut off from their licence comment, and SRAM macros named in their own style
    assert main(["gaps"]) == 0
    out = capsys.readouterr().out.splitlines()
    counts = {line.split(":")[0]: int(line.split()[1]) for line in out if line.endswith(" files")}
    assert counts == {"sky130_fd_io": 627, "sky130_fd_sc_hd": 18, "sky130_sram_macros": 10}
    assert out[-16].startswith("sky130_fd_sc_hd ships 1 of the 16 points of the tt grid")
    assert "  tt_n40C_1v20  tt:1.20V:-40C" in out[-15:] and "  tt_025C_1v80  tt:1.80V:25C" not in out


def test_process_named_by_the_kits_own_word():
    names = {"typ": "tt", "slow": "ss", "fast": "ff"}
    assert gaps.file_process("sg13g2_stdcell_typ_1p20V_25C.lib", names) == "tt"
    assert gaps.file_process("sg13g2_io_slow_1p08V_3p0V_125C.lib", names) == "ss"
    with pytest.raises(GapsError, match="names no process"):
        gaps.file_process("sg13g2_io_dummy.lib", names)
    with pytest.raises(GapsError, match="names no process"):
        gaps.file_process("sg13g2_stdcell_typ_1p20V_25C.lib")
